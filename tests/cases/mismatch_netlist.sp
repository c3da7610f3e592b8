* mismatch_netlist.sp  two-level netlist for the mismatch path tests
.subckt inverter a y vdd vss
Npull y a vdd vdd pmos_lvt l=20n nfin=2  $ pull-up
Npush y a vss vss nmos_lvt l=20n nfin=2
.ends inverter

.subckt buffer a y vdd vss
xfirst a middle vdd vss inverter
xsecond middle y
+ vdd vss inverter
Cw_middle middle vss {cwire*cscale}
Rkeep middle vss 1e9
.ends buffer
