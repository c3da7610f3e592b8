* ==============================================================================
* tx_mux84.sp  eight 2 Gb/s streams to four retimed 4 Gb/s streams
* ==============================================================================
* t0..t3 are captured on the falling edge of clk2 and t4..t7 on its next
* rising edge. Stream k takes the first half while its select is low and the
* second half while it is high, and is retimed on the rising edge of
* ck_(k+2), half a 4 GHz period ahead of its serialiser window. Streams 0 and
* 1 select on clk2 and streams 2 and 3 on clk2_late (clk2 retimed on ck_2),
* so that every select edge falls well clear of the sampling edges on either
* side. The flops are dynamic C2MOS and every node is refreshed within 250 ps.
* Each flop inverts, so the captured and selected halves are complements and
* the retiming flop restores the true stream.

.subckt tx_mux84 t0 t1 t2 t3 t4 t5 t6 t7 clk2 clk2_b ck_0 ck_1 ck_2 ck_3 s0 s1 s2 s3 vdd vss

* clk2 retimed on ck_2
xlate clk2 clk2_late_b ck_0 ck_2 vdd vss tx_mux84_flop fins_n=2 fins_p=3  $ two muxes and clk2_late

* clk2_late buffer
Nlate_n clk2_late clk2_late_b vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives two muxes
Nlate_p clk2_late clk2_late_b vdd vdd pmos_lvt l=20n nfin=3  $ 3 fins: rise matches fall

* first half of the word on clk2 falling
xfirst0 t0 first0_b clk2 clk2_b vdd vss tx_mux84_flop fins_n=2 fins_p=2  $ drives one mux input
xfirst1 t1 first1_b clk2 clk2_b vdd vss tx_mux84_flop fins_n=2 fins_p=2  $ as xfirst0
xfirst2 t2 first2_b clk2 clk2_b vdd vss tx_mux84_flop fins_n=2 fins_p=2  $ as xfirst0
xfirst3 t3 first3_b clk2 clk2_b vdd vss tx_mux84_flop fins_n=2 fins_p=2  $ as xfirst0

* second half of the word on clk2 rising
* These flops share the launching edge of the RTL flops, so they take the
* word launched one edge before. Their hold margin is the launch delay of t4..t7.
xsecond0 t4 second0_b clk2_b clk2 vdd vss tx_mux84_flop fins_n=2 fins_p=2  $ as xfirst0
xsecond1 t5 second1_b clk2_b clk2 vdd vss tx_mux84_flop fins_n=2 fins_p=2  $ as xfirst0
xsecond2 t6 second2_b clk2_b clk2 vdd vss tx_mux84_flop fins_n=2 fins_p=2  $ as xfirst0
xsecond3 t7 second3_b clk2_b clk2 vdd vss tx_mux84_flop fins_n=2 fins_p=2  $ as xfirst0

* half-word select
xpick0 first0_b second0_b pick0_b clk2      clk2_b      vdd vss tx_mux84_select
xpick1 first1_b second1_b pick1_b clk2      clk2_b      vdd vss tx_mux84_select
xpick2 first2_b second2_b pick2_b clk2_late clk2_late_b vdd vss tx_mux84_select
xpick3 first3_b second3_b pick3_b clk2_late clk2_late_b vdd vss tx_mux84_select

* stream retiming on the rising edge of ck_(k+2)
xstream0 pick0_b s0 ck_0 ck_2 vdd vss tx_mux84_flop fins_n=3 fins_p=4  $ drives a serialiser branch
xstream1 pick1_b s1 ck_1 ck_3 vdd vss tx_mux84_flop fins_n=3 fins_p=4  $ as xstream0
xstream2 pick2_b s2 ck_2 ck_0 vdd vss tx_mux84_flop fins_n=3 fins_p=4  $ as xstream0
xstream3 pick3_b s3 ck_3 ck_1 vdd vss tx_mux84_flop fins_n=3 fins_p=4  $ as xstream0

* wire loads
Cw_clk2_late_b clk2_late_b vss {cwire*cscale}
Cw_clk2_late   clk2_late   vss {cwire*cscale}
Cw_first0_b    first0_b    vss {cwire*cscale}
Cw_first1_b    first1_b    vss {cwire*cscale}
Cw_first2_b    first2_b    vss {cwire*cscale}
Cw_first3_b    first3_b    vss {cwire*cscale}
Cw_second0_b   second0_b   vss {cwire*cscale}
Cw_second1_b   second1_b   vss {cwire*cscale}
Cw_second2_b   second2_b   vss {cwire*cscale}
Cw_second3_b   second3_b   vss {cwire*cscale}
Cw_pick0_b     pick0_b     vss {cwire*cscale}
Cw_pick1_b     pick1_b     vss {cwire*cscale}
Cw_pick2_b     pick2_b     vss {cwire*cscale}
Cw_pick3_b     pick3_b     vss {cwire*cscale}
Cw_s0          s0          vss {cwire*cscale}
Cw_s1          s1          vss {cwire*cscale}
Cw_s2          s2          vss {cwire*cscale}
Cw_s3          s3          vss {cwire*cscale}

.ends tx_mux84

* One C2MOS flop taking in on the falling edge of ck, output inverted. Its
* output inverter has fins_n and fins_p fins, whose rise matches its fall.
.subckt tx_mux84_flop in out ck ck_b vdd vss params: fins_n=2 fins_p=2

* master clocked inverter, 2 fins: dynamic node
Nmaster_input_p master_p in   vdd      vdd pmos_lvt l=20n nfin=2
Nmaster_clock_p master   ck_b master_p vdd pmos_lvt l=20n nfin=2
Nmaster_clock_n master   ck   master_n vss nmos_lvt l=20n nfin=2
Nmaster_input_n master_n in   vss      vss nmos_lvt l=20n nfin=2

* slave clocked inverter, 2 fins: dynamic node
Nslave_input_p slave_p master vdd     vdd pmos_lvt l=20n nfin=2
Nslave_clock_p slave   ck     slave_p vdd pmos_lvt l=20n nfin=2
Nslave_clock_n slave   ck_b   slave_n vss nmos_lvt l=20n nfin=2
Nslave_input_n slave_n master vss     vss nmos_lvt l=20n nfin=2

* output inverter
Noutput_n out slave vss vss nmos_lvt l=20n nfin={fins_n}
Noutput_p out slave vdd vdd pmos_lvt l=20n nfin={fins_p}

* wire loads
Cw_master_p master_p vss {cwire*cscale}
Cw_master   master   vss {cwire*cscale}
Cw_master_n master_n vss {cwire*cscale}
Cw_slave_p  slave_p  vss {cwire*cscale}
Cw_slave    slave    vss {cwire*cscale}
Cw_slave_n  slave_n  vss {cwire*cscale}

.ends tx_mux84_flop

* Two transmission gates, first to out while sel is low, second while it is high
.subckt tx_mux84_select first second out sel sel_b vdd vss
Nfirst_n  out sel_b first  vss nmos_lvt l=20n nfin=2  $ 2 fins: one flop input
Nfirst_p  out sel   first  vdd pmos_lvt l=20n nfin=2  $ 2 fins: one flop input
Nsecond_n out sel   second vss nmos_lvt l=20n nfin=2  $ matches Nfirst_n
Nsecond_p out sel_b second vdd pmos_lvt l=20n nfin=2  $ matches Nfirst_p
.ends tx_mux84_select
