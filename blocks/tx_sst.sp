* ==============================================================================
* tx_sst.sp  source-series-terminated pad driver with pre-driver
* ==============================================================================
* The pull-up gate is three inverters from din and the pull-down gate two from
* dinb. The serialiser launches dinb one inverter after din, so both output
* devices switch together.
.subckt tx_sst din dinb pad vddq vdd vss
* pull-up pre-driver
N1 up1 din vss vss nmos_lvt l=20n nfin=2      $ 2 fins: light load on ser
N2 up1 din vdd vdd pmos_lvt l=20n nfin=3      $ 3 fins: rise matches fall
N3 up2 up1 vss vss nmos_lvt l=20n nfin=11     $ 11 fins: fanout 4.6 into the last stage
N4 up2 up1 vdd vdd pmos_lvt l=20n nfin=14     $ 14 fins: rise matches fall
N5 pgate up2 vss vss nmos_lvt l=20n nfin=50   $ 50 fins: fanout 4.4 into the output PMOS
N6 pgate up2 vdd vdd pmos_lvt l=20n nfin=64   $ 64 fins: rise matches fall

* pull-down pre-driver
N7 down1 dinb vss vss nmos_lvt l=20n nfin=8   $ 8 fins: fanout 4.3 into the last stage
N8 down1 dinb vdd vdd pmos_lvt l=20n nfin=10  $ 10 fins: rise matches fall
N9 ngate down1 vss vss nmos_lvt l=20n nfin=34 $ 34 fins: fanout 4.2 into the output NMOS
N10 ngate down1 vdd vdd pmos_lvt l=20n nfin=44 $ 44 fins: rise matches fall

* output stage
* The output PMOS body goes to vddq, its source, so that the device sees no
* body bias when vddq and vdd part.
N11 updrain pgate vddq vddq pmos_lvt l=20n nfin=500 $ 500 fins: 16 ohm of the 50 ohm pull-up at tt
N12 downdrain ngate vss vss nmos_lvt l=20n nfin=330 $ 330 fins: 18 ohm of the 50 ohm pull-down at tt
Rup updrain pad {34*rscale}
Rdown downdrain pad {32*rscale}

* wire loads
Cw_up1 up1 vss {cwire*cscale}
Cw_up2 up2 vss {cwire*cscale}
Cw_pgate pgate vss {cwire*cscale}
Cw_down1 down1 vss {cwire*cscale}
Cw_ngate ngate vss {cwire*cscale}
Cw_updrain updrain vss {cwire*cscale}
Cw_downdrain downdrain vss {cwire*cscale}
Cw_pad pad vss {cwire*cscale}
.ends tx_sst
