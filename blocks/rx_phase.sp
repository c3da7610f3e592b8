* ==============================================================================
* rx_phase.sp  one phase of the unrolled DFE
* ==============================================================================
* The set-reset latches keep q and qb complementary through precharge, so a
* slicer shows no completion at its ports. The hold reset is therefore timed
* from the slicer clock by a delay chain that is longer than the slowest 5 mV
* decision, and it ends as soon as clk rises to start the next track.

.subckt rx_phase inp inn clk clkb sel p0 p1 p2 p3 p4 p5 p6 p7
+ n0 n1 n2 n3 n4 n5 n6 n7 d db vdd vss

* track-and-hold
xth inp inn clk clkb reset holdp holdn vdd vss rx_th

* slicer clock, clkb through two inverters
Nsckap slicerclkb clkb       vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: fanout 4 into the second stage
Nsckan slicerclkb clkb       vss vss nmos_lvt l=20n nfin=3   $ 3 fins: pairs with Nsckap
Nsckbp slicerclk  slicerclkb vdd vdd pmos_lvt l=20n nfin=16  $ 16 fins: two slicers, the mux and the delay chain
Nsckbn slicerclk  slicerclkb vss vss nmos_lvt l=20n nfin=12  $ 12 fins: pairs with Nsckbp

* mux latch clock, clk through two matched inverters
Nmckap muxclkb clk     vdd vdd pmos_lvt l=20n nfin=4   $ matches Nsckap
Nmckan muxclkb clk     vss vss nmos_lvt l=20n nfin=3   $ matches Nsckan
Nmckbp muxclk  muxclkb vdd vdd pmos_lvt l=20n nfin=4   $ 4 fins: the mux latch alone
Nmckbn muxclk  muxclkb vss vss nmos_lvt l=20n nfin=3   $ 3 fins: pairs with Nmckbp

* speculative slicers
xsp holdp holdn slicerclk p0 p1 p2 p3 p4 p5 p6 p7 qp qpb vdd vss rx_slicer
xsn holdp holdn slicerclk n0 n1 n2 n3 n4 n5 n6 n7 qn qnb vdd vss rx_slicer

* select and latch
xmux qp qn sel muxclk slicerclk d db vdd vss rx_dfe_mux

* hold reset delay, nine inverters from the slicer clock
Ndly1p delay1 slicerclk vdd vdd pmos_rvt l=20n nfin=1  $ 1 fin rvt: slow stage
Ndly1n delay1 slicerclk vss vss nmos_rvt l=20n nfin=1  $ 1 fin rvt: slow stage
Ndly2p delay2 delay1 vdd vdd pmos_rvt l=20n nfin=1  $ matches Ndly1p
Ndly2n delay2 delay1 vss vss nmos_rvt l=20n nfin=1  $ matches Ndly1n
Ndly3p delay3 delay2 vdd vdd pmos_rvt l=20n nfin=1  $ matches Ndly1p
Ndly3n delay3 delay2 vss vss nmos_rvt l=20n nfin=1  $ matches Ndly1n
Ndly4p delay4 delay3 vdd vdd pmos_rvt l=20n nfin=1  $ matches Ndly1p
Ndly4n delay4 delay3 vss vss nmos_rvt l=20n nfin=1  $ matches Ndly1n
Ndly5p delay5 delay4 vdd vdd pmos_rvt l=20n nfin=1  $ matches Ndly1p
Ndly5n delay5 delay4 vss vss nmos_rvt l=20n nfin=1  $ matches Ndly1n
Ndly6p delay6 delay5 vdd vdd pmos_rvt l=20n nfin=1  $ matches Ndly1p
Ndly6n delay6 delay5 vss vss nmos_rvt l=20n nfin=1  $ matches Ndly1n
Ndly7p delay7 delay6 vdd vdd pmos_rvt l=20n nfin=1  $ matches Ndly1p
Ndly7n delay7 delay6 vss vss nmos_rvt l=20n nfin=1  $ matches Ndly1n
Ndly8p delay8 delay7 vdd vdd pmos_rvt l=20n nfin=1  $ matches Ndly1p
Ndly8n delay8 delay7 vss vss nmos_rvt l=20n nfin=1  $ matches Ndly1n
Ndly9p lateb  delay8 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: drives the reset gate
Ndly9n lateb  delay8 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: drives the reset gate

* reset = not clk and not lateb, high from the end of the delay until clk rises
Nrstpa resetstack clk   vdd        vdd pmos_lvt l=20n nfin=4  $ 4 fins: series pair, drives the reset switches
Nrstpb reset      lateb resetstack vdd pmos_lvt l=20n nfin=4  $ 4 fins: series pair, drives the reset switches
Nrstna reset      clk   vss        vss nmos_lvt l=20n nfin=2  $ 2 fins: releases reset within 5 ps of clk
Nrstnb reset      lateb vss        vss nmos_lvt l=20n nfin=1  $ 1 fin: reset release at the chain end is not timed

* wire loads
Cw_slicerclkb  slicerclkb  vss {cwire*cscale}
Cw_slicerclk   slicerclk   vss {cwire*cscale}
Cw_muxclkb     muxclkb     vss {cwire*cscale}
Cw_muxclk      muxclk      vss {cwire*cscale}
Cw_delay1      delay1      vss {cwire*cscale}
Cw_delay2      delay2      vss {cwire*cscale}
Cw_delay3      delay3      vss {cwire*cscale}
Cw_delay4      delay4      vss {cwire*cscale}
Cw_delay5      delay5      vss {cwire*cscale}
Cw_delay6      delay6      vss {cwire*cscale}
Cw_delay7      delay7      vss {cwire*cscale}
Cw_delay8      delay8      vss {cwire*cscale}
Cw_lateb       lateb       vss {cwire*cscale}
Cw_resetstack  resetstack  vss {cwire*cscale}
Cw_reset       reset       vss {cwire*cscale}

.ends rx_phase
