* ==============================================================================
* rx_th.sp  differential transmission-gate track-and-hold
* ==============================================================================

.subckt rx_th in_p in_n ck ck_b reset hold_p hold_n vdd vss

* track switches with their dummies and hold capacitors
xtrack_p in_p hold_p ck ck_b vdd vss rx_th_track
xtrack_n in_n hold_n ck ck_b vdd vss rx_th_track

* reset short across the hold pair
Ninvert_p reset_b reset   vdd    vdd pmos_lvt  l=20n nfin=2  $ 2 fins: reset_b edge within 5 ps
Ninvert_n reset_b reset   vss    vss nmos_lvt  l=20n nfin=2  $ 2 fins: pairs with Ninvert_p
Nshort_n  hold_p  reset   hold_n vss nmos_slvt l=20n nfin=2  $ 2 fins: weak at 0.45 V, low injection
Nshort_p  hold_p  reset_b hold_n vdd pmos_slvt l=20n nfin=6  $ 6 fins: time constant 8 ps at ss

* wire loads
Cw_hold_p  hold_p  vss {cwire*cscale}
Cw_hold_n  hold_n  vss {cwire*cscale}
Cw_reset_b reset_b vss {cwire*cscale}

.ends rx_th

* One side: track switch, half-size dummies and hold capacitor.
* The PMOS carries the bandwidth because the NMOS has only about 0.2 V of
* gate drive at a 0.45 V common mode on the slow corner.
.subckt rx_th_track in hold ck ck_b vdd vss
Ntrack_n hold ck   in vss nmos_slvt l=20n nfin=8   $ 8 fins: helps at ff and at the top of the swing
Ntrack_p hold ck_b in vdd pmos_slvt l=20n nfin=16  $ 16 fins: 0.9 kohm at ss, 0.45 V common mode

* Each dummy returns its source to the hold node through a 1 ohm strap,
* because a device with drain and source on one net leaves a singular
* internal node in the OSDI model and stops the operating point of a deck
* with four phases.
Ndummy_n hold    ck_b strap_n    vss nmos_slvt l=20n nfin=4  $ half of Ntrack_n
Ndummy_p hold    ck   strap_p    vdd pmos_slvt l=20n nfin=8  $ half of Ntrack_p
Rstrap_n strap_n hold {1*rscale}
Rstrap_p strap_p hold {1*rscale}

* hold capacitor, 5 fF: kickback 1.7 mV at ss against 3 mV allowed with the
* neutralised slicers, reconnect dip 5.8 % of the step at ss, tracking bandwidth
* 35 GHz at tt; less would raise the kick, more would deepen the dip
Chold hold vss {5e-15*cscale}

* wire loads
Cw_strap_n strap_n vss {cwire*cscale}
Cw_strap_p strap_p vss {cwire*cscale}

.ends rx_th_track
