* ==============================================================================
* clk_buf.sp  two-stage non-inverting clock phase buffer
* ==============================================================================
.subckt clk_buf in out vdd vss
* input stage
N1 mid in vss vss nmos_lvt l=20n nfin=8    $ 8 fins: drives the 72-fin output stage at fanout 4
N2 mid in vdd vdd pmos_lvt l=20n nfin=11   $ 11 fins: equal rise and fall delay at tt
* output stage
N3 out mid vss vss nmos_lvt l=20n nfin=32  $ 32 fins: 20-80 % edge about 9 ps into 20 fF
N4 out mid vdd vdd pmos_lvt l=20n nfin=40  $ 40 fins: matches the fall edge of N3
* wire loads
Cw_mid mid vss {cwire*cscale}
Cw_out out vss {cwire*cscale}
.ends clk_buf
