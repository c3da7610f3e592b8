* ==============================================================================
* rx_phase.sp  one phase of the unrolled DFE
* ==============================================================================
* The set-reset latches keep q and q_b complementary through precharge, so a
* slicer shows no completion at its ports. The hold reset is therefore timed
* from the slicer clock by a skewed chain. It passes the rising slicer clock
* slowly, so that the reset starts after the slowest 5 mV decision, and its
* falling edge quickly, so that late_b is high again well before the next hold
* edge. The reset ends as soon as ck rises to start the next track.

.subckt rx_phase in_p in_n ck ck_b sel p0 p1 p2 p3 p4 p5 p6 p7
+ n0 n1 n2 n3 n4 n5 n6 n7 d d_b vdd vss

* track-and-hold
xth in_p in_n ck ck_b reset hold_p hold_n vdd vss rx_th

* slicer clock, ck_b through two inverters
* The second drives about 114 gate fins of the two slicers, the mux and the
* delay chain (fanout 4.1), and the rising trim plates through the slicers'
* transmission gates. At ss with wire loads doubled its 20-80 % rise takes 41
* to 45 ps, and it crosses vdd/2 29 ps after ck_b.
xslicer_ck_b ck_b        slicer_ck_b vdd vss rx_phase_inverter fins_n=3  fins_p=4   $ fanout 4
xslicer_ck   slicer_ck_b slicer_ck   vdd vss rx_phase_inverter fins_n=12 fins_p=16  $ fanout 4.1

* mux latch clock, ck through two inverters matched to the slicer clock's
* first; the second drives the mux latch alone
xmux_ck_b ck       mux_ck_b vdd vss rx_phase_inverter fins_n=3 fins_p=4
xmux_ck   mux_ck_b mux_ck   vdd vss rx_phase_inverter fins_n=3 fins_p=4

* speculative slicers
xsp hold_p hold_n slicer_ck p0 p1 p2 p3 p4 p5 p6 p7 qp qp_b vdd vss rx_slicer
xsn hold_p hold_n slicer_ck n0 n1 n2 n3 n4 n5 n6 n7 qn qn_b vdd vss rx_slicer

* select and latch
xmux qp qn sel mux_ck slicer_ck d d_b vdd vss rx_dfe_mux

* hold reset delay, two skewed stages and a sharp inverter from the slicer clock
* The 36-fin gates are the loads that set the delay, and they outweigh the
* wire loads, so the delay follows the slicer's decision time across corners
* and wire loads. late_b falls through the strong NMOS of xlate_b, and the
* reset reaches vdd/2 7.6 ps after late_b falls at ss with wire loads doubled.
* That is only 2.8 ps before ck rises and ends the reset, and with 0.45 fF wire
* loads at ss the reset no longer reaches vdd/2.
xdelay1 slicer_ck delay1 vdd vss rx_phase_slow_fall fins=4   $ 4 fins: light slicer clock load
xdelay2 delay1    delay2 vdd vss rx_phase_slow_rise fins=36  $ 36 fins: load of delay1

* 36-fin NMOS: load of delay2 and the sharp fall of late_b; 4-fin PMOS: late_b
* high again 24.8 ps after the slicer clock falls at ss with wire loads doubled
xlate_b delay2 late_b vdd vss rx_phase_inverter fins_n=36 fins_p=4

* reset = not ck and not late_b, high from the end of the delay until ck rises
* The 4-fin PMOS pair drives the reset switches and the 2-fin NMOS releases
* reset within 5 ps of ck. The NMOS on late_b has 1 fin, because the reset
* release at the chain end is not timed.
Nreset_ck_p   reset_stack ck     vdd         vdd pmos_lvt l=20n nfin=4
Nreset_late_p reset       late_b reset_stack vdd pmos_lvt l=20n nfin=4
Nreset_ck_n   reset       ck     vss         vss nmos_lvt l=20n nfin=2
Nreset_late_n reset       late_b vss         vss nmos_lvt l=20n nfin=1

* wire loads
Cw_slicer_ck_b slicer_ck_b vss {cwire*cscale}
Cw_slicer_ck   slicer_ck   vss {cwire*cscale}
Cw_mux_ck_b    mux_ck_b    vss {cwire*cscale}
Cw_mux_ck      mux_ck      vss {cwire*cscale}
Cw_delay1      delay1      vss {cwire*cscale}
Cw_delay2      delay2      vss {cwire*cscale}
Cw_late_b      late_b      vss {cwire*cscale}
Cw_reset_stack reset_stack vss {cwire*cscale}
Cw_reset       reset       vss {cwire*cscale}

.ends rx_phase

* Inverter of fins_n and fins_p fins
.subckt rx_phase_inverter in out vdd vss params: fins_n=1 fins_p=1
Nup   out in vdd vdd pmos_lvt l=20n nfin={fins_p}
Ndown out in vss vss nmos_lvt l=20n nfin={fins_n}
.ends rx_phase_inverter

* Delay stage with a slow falling output
.subckt rx_phase_slow_fall in out vdd vss params: fins=1
Nup   out in vdd vdd pmos_lvt  l=20n nfin={fins}
Ndown out in vss vss nmos_slvt l=20n nfin=1  $ 1 fin SLVT: slow edge, least corner spread
.ends rx_phase_slow_fall

* Delay stage with a slow rising output
.subckt rx_phase_slow_rise in out vdd vss params: fins=1
Nup   out in vdd vdd pmos_slvt l=20n nfin=1  $ 1 fin SLVT: slow edge, least corner spread
Ndown out in vss vss nmos_lvt  l=20n nfin={fins}
.ends rx_phase_slow_rise
