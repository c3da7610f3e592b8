* ==============================================================================
* rx_th.sp  differential transmission-gate track-and-hold
* ==============================================================================

.subckt rx_th inp inn clk clkb rst outp outn vdd vss

* track switches
* The PMOS carries the bandwidth because the NMOS has only about 0.2 V of
* gate drive at a 0.45 V common mode on the slow corner.
Nswpn outp clk  inp vss nmos_slvt l=20n nfin=8  $ 8 fins: helps at ff and at the top of the swing
Nswpp outp clkb inp vdd pmos_slvt l=20n nfin=16  $ 16 fins: about 0.9 kohm at ss, 0.45 V common mode
Nswnn outn clk  inn vss nmos_slvt l=20n nfin=8  $ matches Nswpn
Nswnp outn clkb inn vdd pmos_slvt l=20n nfin=16  $ matches Nswpp

* half-size dummies
* Each dummy returns its source to the hold node through a 1 ohm strap,
* because a device with drain and source on one net leaves a singular
* internal node in the OSDI model and stops the operating point of a deck
* with four phases.
Ndmpn outp clkb strappn vss nmos_slvt l=20n nfin=4  $ half of Nswpn
Ndmpp outp clk  strappp vdd pmos_slvt l=20n nfin=8  $ half of Nswpp
Ndmnn outn clkb strapnn vss nmos_slvt l=20n nfin=4  $ half of Nswnn
Ndmnp outn clk  strapnp vdd pmos_slvt l=20n nfin=8  $ half of Nswnp
Rstrappn strappn outp {1*rscale}
Rstrappp strappp outp {1*rscale}
Rstrapnn strapnn outn {1*rscale}
Rstrapnp strapnp outn {1*rscale}

* hold capacitors
Chp outp vss {5e-15*cscale}
Chn outn vss {5e-15*cscale}

* reset short across the hold pair
Nrstinvp rstb rst vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: rstb edge within 5 ps
Nrstinvn rstb rst vss vss nmos_lvt l=20n nfin=2  $ 2 fins: pairs with Nrstinvp
Nrstn outp rst  outn vss nmos_slvt l=20n nfin=2  $ 2 fins: little drive at 0.45 V, small injection
Nrstp outp rstb outn vdd pmos_slvt l=20n nfin=6  $ 6 fins: short time constant about 8 ps at ss

* wire loads
Cw_outp outp vss {cwire*cscale}
Cw_outn outn vss {cwire*cscale}
Cw_rstb rstb vss {cwire*cscale}
Cw_strappn strappn vss {cwire*cscale}
Cw_strappp strappp vss {cwire*cscale}
Cw_strapnn strapnn vss {cwire*cscale}
Cw_strapnp strapnp vss {cwire*cscale}

.ends rx_th
