* ==============================================================================
* tx_ser41.sp  4:1 serialiser from quarter-rate clock windows
* ==============================================================================
* Branch k is a tristate inverter onto the shared node merge, enabled while
* ck_k is high and ck_(k+1) is low (ck_(k+3) high). The edges that end window
* k are the same two that open window k+1, and in either order of skew only
* pull-downs or only pull-ups overlap, so branches never fight. ser leads serb
* by one inverter; tx_sst takes one stage more from din to match.
.subckt tx_ser41 s0 s1 s2 s3 ck0 ck90 ck180 ck270 ser serb vdd vss
* branch 0, ck0 and not ck90
N1 merge ck0 down0a vss nmos_lvt l=20n nfin=4      $ 4 fins: three in series drive merge and its eight drains
N2 down0a ck270 down0b vss nmos_lvt l=20n nfin=4   $ 4 fins: same as the enable device
N3 down0b s0 vss vss nmos_lvt l=20n nfin=4         $ 4 fins: same as the enable device
N4 merge ck180 up0a vdd pmos_lvt l=20n nfin=5      $ 5 fins: rise matches fall of the 3-stack
N5 up0a ck90 up0b vdd pmos_lvt l=20n nfin=5        $ 5 fins: same as the enable device
N6 up0b s0 vdd vdd pmos_lvt l=20n nfin=5           $ 5 fins: same as the enable device

* branch 1, ck90 and not ck180
N7 merge ck90 down1a vss nmos_lvt l=20n nfin=4     $ 4 fins: as branch 0
N8 down1a ck0 down1b vss nmos_lvt l=20n nfin=4     $ 4 fins: as branch 0
N9 down1b s1 vss vss nmos_lvt l=20n nfin=4         $ 4 fins: as branch 0
N10 merge ck270 up1a vdd pmos_lvt l=20n nfin=5     $ 5 fins: as branch 0
N11 up1a ck180 up1b vdd pmos_lvt l=20n nfin=5      $ 5 fins: as branch 0
N12 up1b s1 vdd vdd pmos_lvt l=20n nfin=5          $ 5 fins: as branch 0

* branch 2, ck180 and not ck270
N13 merge ck180 down2a vss nmos_lvt l=20n nfin=4   $ 4 fins: as branch 0
N14 down2a ck90 down2b vss nmos_lvt l=20n nfin=4   $ 4 fins: as branch 0
N15 down2b s2 vss vss nmos_lvt l=20n nfin=4        $ 4 fins: as branch 0
N16 merge ck0 up2a vdd pmos_lvt l=20n nfin=5       $ 5 fins: as branch 0
N17 up2a ck270 up2b vdd pmos_lvt l=20n nfin=5      $ 5 fins: as branch 0
N18 up2b s2 vdd vdd pmos_lvt l=20n nfin=5          $ 5 fins: as branch 0

* branch 3, ck270 and not ck0
N19 merge ck270 down3a vss nmos_lvt l=20n nfin=4   $ 4 fins: as branch 0
N20 down3a ck180 down3b vss nmos_lvt l=20n nfin=4  $ 4 fins: as branch 0
N21 down3b s3 vss vss nmos_lvt l=20n nfin=4        $ 4 fins: as branch 0
N22 merge ck90 up3a vdd pmos_lvt l=20n nfin=5      $ 5 fins: as branch 0
N23 up3a ck0 up3b vdd pmos_lvt l=20n nfin=5        $ 5 fins: as branch 0
N24 up3b s3 vdd vdd pmos_lvt l=20n nfin=5          $ 5 fins: as branch 0

* complementary outputs
N25 ser merge vss vss nmos_lvt l=20n nfin=3        $ 3 fins: fanout 2 into serb and the pull-up pre-driver
N26 ser merge vdd vdd pmos_lvt l=20n nfin=4        $ 4 fins: rise matches fall
N27 serb ser vss vss nmos_lvt l=20n nfin=4         $ 4 fins: fanout 2 into the pull-down pre-driver
N28 serb ser vdd vdd pmos_lvt l=20n nfin=5         $ 5 fins: rise matches fall

* wire loads
Cw_merge merge vss {cwire*cscale}
Cw_down0a down0a vss {cwire*cscale}
Cw_down0b down0b vss {cwire*cscale}
Cw_up0a up0a vss {cwire*cscale}
Cw_up0b up0b vss {cwire*cscale}
Cw_down1a down1a vss {cwire*cscale}
Cw_down1b down1b vss {cwire*cscale}
Cw_up1a up1a vss {cwire*cscale}
Cw_up1b up1b vss {cwire*cscale}
Cw_down2a down2a vss {cwire*cscale}
Cw_down2b down2b vss {cwire*cscale}
Cw_up2a up2a vss {cwire*cscale}
Cw_up2b up2b vss {cwire*cscale}
Cw_down3a down3a vss {cwire*cscale}
Cw_down3b down3b vss {cwire*cscale}
Cw_up3a up3a vss {cwire*cscale}
Cw_up3b up3b vss {cwire*cscale}
Cw_ser ser vss {cwire*cscale}
Cw_serb serb vss {cwire*cscale}
.ends tx_ser41
