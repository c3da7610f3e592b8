* ==============================================================================
* tx_mux84.sp  eight 2 Gb/s streams to four retimed 4 Gb/s streams
* ==============================================================================
* t0..t3 are captured on the falling edge of clk2 and t4..t7 on its next
* rising edge. Stream k takes the first half while its select is low and the
* second half while it is high, and is retimed on the rising edge of
* ck_(k+2), half a 4 GHz period ahead of its serialiser window. Streams 0 and
* 1 select on clk2 and streams 2 and 3 on clk2_late (clk2 retimed on ck180),
* so that every select edge falls well clear of the sampling edges on either
* side. The flops are dynamic C2MOS and every node is refreshed within 250 ps.
.subckt tx_mux84 t0 t1 t2 t3 t4 t5 t6 t7 clk2 clk2b ck0 ck90 ck180 ck270 s0 s1 s2 s3 vdd vss
* clk2 retimed on ck180
N1 late_mup clk2 vdd vdd pmos_lvt l=20n nfin=2                       $ 2 fins: master clocked inverter, dynamic node
N2 late_master ck180 late_mup vdd pmos_lvt l=20n nfin=2              $ 2 fins: master clocked inverter, dynamic node
N3 late_master ck0 late_mdown vss nmos_lvt l=20n nfin=2              $ 2 fins: master clocked inverter, dynamic node
N4 late_mdown clk2 vss vss nmos_lvt l=20n nfin=2                     $ 2 fins: master clocked inverter, dynamic node
N5 late_sup late_master vdd vdd pmos_lvt l=20n nfin=2                $ 2 fins: slave clocked inverter, dynamic node
N6 late_slave ck0 late_sup vdd pmos_lvt l=20n nfin=2                 $ 2 fins: slave clocked inverter, dynamic node
N7 late_slave ck180 late_sdown vss nmos_lvt l=20n nfin=2             $ 2 fins: slave clocked inverter, dynamic node
N8 late_sdown late_master vss vss nmos_lvt l=20n nfin=2              $ 2 fins: slave clocked inverter, dynamic node
N9 clk2_lateb late_slave vss vss nmos_lvt l=20n nfin=2               $ 2 fins: drives two muxes and clk2_late
N10 clk2_lateb late_slave vdd vdd pmos_lvt l=20n nfin=3              $ 3 fins: rise matches fall
N11 clk2_late clk2_lateb vss vss nmos_lvt l=20n nfin=2               $ 2 fins: drives two muxes
N12 clk2_late clk2_lateb vdd vdd pmos_lvt l=20n nfin=3               $ 3 fins: rise matches fall

* first half of the word on clk2 falling
N13 first0_mup t0 vdd vdd pmos_lvt l=20n nfin=2                      $ 2 fins: master clocked inverter, dynamic node
N14 first0_master clk2b first0_mup vdd pmos_lvt l=20n nfin=2         $ 2 fins: master clocked inverter, dynamic node
N15 first0_master clk2 first0_mdown vss nmos_lvt l=20n nfin=2        $ 2 fins: master clocked inverter, dynamic node
N16 first0_mdown t0 vss vss nmos_lvt l=20n nfin=2                    $ 2 fins: master clocked inverter, dynamic node
N17 first0_sup first0_master vdd vdd pmos_lvt l=20n nfin=2           $ 2 fins: slave clocked inverter, dynamic node
N18 first0_slave clk2 first0_sup vdd pmos_lvt l=20n nfin=2           $ 2 fins: slave clocked inverter, dynamic node
N19 first0_slave clk2b first0_sdown vss nmos_lvt l=20n nfin=2        $ 2 fins: slave clocked inverter, dynamic node
N20 first0_sdown first0_master vss vss nmos_lvt l=20n nfin=2         $ 2 fins: slave clocked inverter, dynamic node
N21 first0_out first0_slave vss vss nmos_lvt l=20n nfin=2            $ 2 fins: drives one mux input
N22 first0_out first0_slave vdd vdd pmos_lvt l=20n nfin=2            $ 2 fins: rise matches fall

N23 first1_mup t1 vdd vdd pmos_lvt l=20n nfin=2                      $ 2 fins: as first0
N24 first1_master clk2b first1_mup vdd pmos_lvt l=20n nfin=2         $ 2 fins: as first0
N25 first1_master clk2 first1_mdown vss nmos_lvt l=20n nfin=2        $ 2 fins: as first0
N26 first1_mdown t1 vss vss nmos_lvt l=20n nfin=2                    $ 2 fins: as first0
N27 first1_sup first1_master vdd vdd pmos_lvt l=20n nfin=2           $ 2 fins: as first0
N28 first1_slave clk2 first1_sup vdd pmos_lvt l=20n nfin=2           $ 2 fins: as first0
N29 first1_slave clk2b first1_sdown vss nmos_lvt l=20n nfin=2        $ 2 fins: as first0
N30 first1_sdown first1_master vss vss nmos_lvt l=20n nfin=2         $ 2 fins: as first0
N31 first1_out first1_slave vss vss nmos_lvt l=20n nfin=2            $ 2 fins: as first0
N32 first1_out first1_slave vdd vdd pmos_lvt l=20n nfin=2            $ 2 fins: as first0

N33 first2_mup t2 vdd vdd pmos_lvt l=20n nfin=2                      $ 2 fins: as first0
N34 first2_master clk2b first2_mup vdd pmos_lvt l=20n nfin=2         $ 2 fins: as first0
N35 first2_master clk2 first2_mdown vss nmos_lvt l=20n nfin=2        $ 2 fins: as first0
N36 first2_mdown t2 vss vss nmos_lvt l=20n nfin=2                    $ 2 fins: as first0
N37 first2_sup first2_master vdd vdd pmos_lvt l=20n nfin=2           $ 2 fins: as first0
N38 first2_slave clk2 first2_sup vdd pmos_lvt l=20n nfin=2           $ 2 fins: as first0
N39 first2_slave clk2b first2_sdown vss nmos_lvt l=20n nfin=2        $ 2 fins: as first0
N40 first2_sdown first2_master vss vss nmos_lvt l=20n nfin=2         $ 2 fins: as first0
N41 first2_out first2_slave vss vss nmos_lvt l=20n nfin=2            $ 2 fins: as first0
N42 first2_out first2_slave vdd vdd pmos_lvt l=20n nfin=2            $ 2 fins: as first0

N43 first3_mup t3 vdd vdd pmos_lvt l=20n nfin=2                      $ 2 fins: as first0
N44 first3_master clk2b first3_mup vdd pmos_lvt l=20n nfin=2         $ 2 fins: as first0
N45 first3_master clk2 first3_mdown vss nmos_lvt l=20n nfin=2        $ 2 fins: as first0
N46 first3_mdown t3 vss vss nmos_lvt l=20n nfin=2                    $ 2 fins: as first0
N47 first3_sup first3_master vdd vdd pmos_lvt l=20n nfin=2           $ 2 fins: as first0
N48 first3_slave clk2 first3_sup vdd pmos_lvt l=20n nfin=2           $ 2 fins: as first0
N49 first3_slave clk2b first3_sdown vss nmos_lvt l=20n nfin=2        $ 2 fins: as first0
N50 first3_sdown first3_master vss vss nmos_lvt l=20n nfin=2         $ 2 fins: as first0
N51 first3_out first3_slave vss vss nmos_lvt l=20n nfin=2            $ 2 fins: as first0
N52 first3_out first3_slave vdd vdd pmos_lvt l=20n nfin=2            $ 2 fins: as first0

* second half of the word on clk2 rising
* These flops share the launching edge of the RTL flops, so they take the
* word launched one edge before. Their hold margin is the launch delay of t4..t7.
N53 second0_mup t4 vdd vdd pmos_lvt l=20n nfin=2                     $ 2 fins: as first0
N54 second0_master clk2 second0_mup vdd pmos_lvt l=20n nfin=2        $ 2 fins: as first0
N55 second0_master clk2b second0_mdown vss nmos_lvt l=20n nfin=2     $ 2 fins: as first0
N56 second0_mdown t4 vss vss nmos_lvt l=20n nfin=2                   $ 2 fins: as first0
N57 second0_sup second0_master vdd vdd pmos_lvt l=20n nfin=2         $ 2 fins: as first0
N58 second0_slave clk2b second0_sup vdd pmos_lvt l=20n nfin=2        $ 2 fins: as first0
N59 second0_slave clk2 second0_sdown vss nmos_lvt l=20n nfin=2       $ 2 fins: as first0
N60 second0_sdown second0_master vss vss nmos_lvt l=20n nfin=2       $ 2 fins: as first0
N61 second0_out second0_slave vss vss nmos_lvt l=20n nfin=2          $ 2 fins: as first0
N62 second0_out second0_slave vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: as first0

N63 second1_mup t5 vdd vdd pmos_lvt l=20n nfin=2                     $ 2 fins: as first0
N64 second1_master clk2 second1_mup vdd pmos_lvt l=20n nfin=2        $ 2 fins: as first0
N65 second1_master clk2b second1_mdown vss nmos_lvt l=20n nfin=2     $ 2 fins: as first0
N66 second1_mdown t5 vss vss nmos_lvt l=20n nfin=2                   $ 2 fins: as first0
N67 second1_sup second1_master vdd vdd pmos_lvt l=20n nfin=2         $ 2 fins: as first0
N68 second1_slave clk2b second1_sup vdd pmos_lvt l=20n nfin=2        $ 2 fins: as first0
N69 second1_slave clk2 second1_sdown vss nmos_lvt l=20n nfin=2       $ 2 fins: as first0
N70 second1_sdown second1_master vss vss nmos_lvt l=20n nfin=2       $ 2 fins: as first0
N71 second1_out second1_slave vss vss nmos_lvt l=20n nfin=2          $ 2 fins: as first0
N72 second1_out second1_slave vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: as first0

N73 second2_mup t6 vdd vdd pmos_lvt l=20n nfin=2                     $ 2 fins: as first0
N74 second2_master clk2 second2_mup vdd pmos_lvt l=20n nfin=2        $ 2 fins: as first0
N75 second2_master clk2b second2_mdown vss nmos_lvt l=20n nfin=2     $ 2 fins: as first0
N76 second2_mdown t6 vss vss nmos_lvt l=20n nfin=2                   $ 2 fins: as first0
N77 second2_sup second2_master vdd vdd pmos_lvt l=20n nfin=2         $ 2 fins: as first0
N78 second2_slave clk2b second2_sup vdd pmos_lvt l=20n nfin=2        $ 2 fins: as first0
N79 second2_slave clk2 second2_sdown vss nmos_lvt l=20n nfin=2       $ 2 fins: as first0
N80 second2_sdown second2_master vss vss nmos_lvt l=20n nfin=2       $ 2 fins: as first0
N81 second2_out second2_slave vss vss nmos_lvt l=20n nfin=2          $ 2 fins: as first0
N82 second2_out second2_slave vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: as first0

N83 second3_mup t7 vdd vdd pmos_lvt l=20n nfin=2                     $ 2 fins: as first0
N84 second3_master clk2 second3_mup vdd pmos_lvt l=20n nfin=2        $ 2 fins: as first0
N85 second3_master clk2b second3_mdown vss nmos_lvt l=20n nfin=2     $ 2 fins: as first0
N86 second3_mdown t7 vss vss nmos_lvt l=20n nfin=2                   $ 2 fins: as first0
N87 second3_sup second3_master vdd vdd pmos_lvt l=20n nfin=2         $ 2 fins: as first0
N88 second3_slave clk2b second3_sup vdd pmos_lvt l=20n nfin=2        $ 2 fins: as first0
N89 second3_slave clk2 second3_sdown vss nmos_lvt l=20n nfin=2       $ 2 fins: as first0
N90 second3_sdown second3_master vss vss nmos_lvt l=20n nfin=2       $ 2 fins: as first0
N91 second3_out second3_slave vss vss nmos_lvt l=20n nfin=2          $ 2 fins: as first0
N92 second3_out second3_slave vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: as first0

* half-word select
N93 pick0 clk2b first0_out vss nmos_lvt l=20n nfin=2                 $ 2 fins: one flop input
N94 pick0 clk2 first0_out vdd pmos_lvt l=20n nfin=2                  $ 2 fins: one flop input
N95 pick0 clk2 second0_out vss nmos_lvt l=20n nfin=2                 $ 2 fins: one flop input
N96 pick0 clk2b second0_out vdd pmos_lvt l=20n nfin=2                $ 2 fins: one flop input

N97 pick1 clk2b first1_out vss nmos_lvt l=20n nfin=2                 $ 2 fins: as pick0
N98 pick1 clk2 first1_out vdd pmos_lvt l=20n nfin=2                  $ 2 fins: as pick0
N99 pick1 clk2 second1_out vss nmos_lvt l=20n nfin=2                 $ 2 fins: as pick0
N100 pick1 clk2b second1_out vdd pmos_lvt l=20n nfin=2               $ 2 fins: as pick0

N101 pick2 clk2_lateb first2_out vss nmos_lvt l=20n nfin=2           $ 2 fins: as pick0
N102 pick2 clk2_late first2_out vdd pmos_lvt l=20n nfin=2            $ 2 fins: as pick0
N103 pick2 clk2_late second2_out vss nmos_lvt l=20n nfin=2           $ 2 fins: as pick0
N104 pick2 clk2_lateb second2_out vdd pmos_lvt l=20n nfin=2          $ 2 fins: as pick0

N105 pick3 clk2_lateb first3_out vss nmos_lvt l=20n nfin=2           $ 2 fins: as pick0
N106 pick3 clk2_late first3_out vdd pmos_lvt l=20n nfin=2            $ 2 fins: as pick0
N107 pick3 clk2_late second3_out vss nmos_lvt l=20n nfin=2           $ 2 fins: as pick0
N108 pick3 clk2_lateb second3_out vdd pmos_lvt l=20n nfin=2          $ 2 fins: as pick0

* stream retiming on the rising edge of ck_(k+2)
N109 stream0_mup pick0 vdd vdd pmos_lvt l=20n nfin=2                 $ 2 fins: master clocked inverter, dynamic node
N110 stream0_master ck180 stream0_mup vdd pmos_lvt l=20n nfin=2      $ 2 fins: master clocked inverter, dynamic node
N111 stream0_master ck0 stream0_mdown vss nmos_lvt l=20n nfin=2      $ 2 fins: master clocked inverter, dynamic node
N112 stream0_mdown pick0 vss vss nmos_lvt l=20n nfin=2               $ 2 fins: master clocked inverter, dynamic node
N113 stream0_sup stream0_master vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins: slave clocked inverter, dynamic node
N114 stream0_slave ck0 stream0_sup vdd pmos_lvt l=20n nfin=2         $ 2 fins: slave clocked inverter, dynamic node
N115 stream0_slave ck180 stream0_sdown vss nmos_lvt l=20n nfin=2     $ 2 fins: slave clocked inverter, dynamic node
N116 stream0_sdown stream0_master vss vss nmos_lvt l=20n nfin=2      $ 2 fins: slave clocked inverter, dynamic node
N117 s0 stream0_slave vss vss nmos_lvt l=20n nfin=3                  $ 3 fins: drives one serialiser branch
N118 s0 stream0_slave vdd vdd pmos_lvt l=20n nfin=4                  $ 4 fins: rise matches fall

N119 stream1_mup pick1 vdd vdd pmos_lvt l=20n nfin=2                 $ 2 fins: as stream0
N120 stream1_master ck270 stream1_mup vdd pmos_lvt l=20n nfin=2      $ 2 fins: as stream0
N121 stream1_master ck90 stream1_mdown vss nmos_lvt l=20n nfin=2     $ 2 fins: as stream0
N122 stream1_mdown pick1 vss vss nmos_lvt l=20n nfin=2               $ 2 fins: as stream0
N123 stream1_sup stream1_master vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins: as stream0
N124 stream1_slave ck90 stream1_sup vdd pmos_lvt l=20n nfin=2        $ 2 fins: as stream0
N125 stream1_slave ck270 stream1_sdown vss nmos_lvt l=20n nfin=2     $ 2 fins: as stream0
N126 stream1_sdown stream1_master vss vss nmos_lvt l=20n nfin=2      $ 2 fins: as stream0
N127 s1 stream1_slave vss vss nmos_lvt l=20n nfin=3                  $ 3 fins: as stream0
N128 s1 stream1_slave vdd vdd pmos_lvt l=20n nfin=4                  $ 4 fins: as stream0

N129 stream2_mup pick2 vdd vdd pmos_lvt l=20n nfin=2                 $ 2 fins: as stream0
N130 stream2_master ck0 stream2_mup vdd pmos_lvt l=20n nfin=2        $ 2 fins: as stream0
N131 stream2_master ck180 stream2_mdown vss nmos_lvt l=20n nfin=2    $ 2 fins: as stream0
N132 stream2_mdown pick2 vss vss nmos_lvt l=20n nfin=2               $ 2 fins: as stream0
N133 stream2_sup stream2_master vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins: as stream0
N134 stream2_slave ck180 stream2_sup vdd pmos_lvt l=20n nfin=2       $ 2 fins: as stream0
N135 stream2_slave ck0 stream2_sdown vss nmos_lvt l=20n nfin=2       $ 2 fins: as stream0
N136 stream2_sdown stream2_master vss vss nmos_lvt l=20n nfin=2      $ 2 fins: as stream0
N137 s2 stream2_slave vss vss nmos_lvt l=20n nfin=3                  $ 3 fins: as stream0
N138 s2 stream2_slave vdd vdd pmos_lvt l=20n nfin=4                  $ 4 fins: as stream0

N139 stream3_mup pick3 vdd vdd pmos_lvt l=20n nfin=2                 $ 2 fins: as stream0
N140 stream3_master ck90 stream3_mup vdd pmos_lvt l=20n nfin=2       $ 2 fins: as stream0
N141 stream3_master ck270 stream3_mdown vss nmos_lvt l=20n nfin=2    $ 2 fins: as stream0
N142 stream3_mdown pick3 vss vss nmos_lvt l=20n nfin=2               $ 2 fins: as stream0
N143 stream3_sup stream3_master vdd vdd pmos_lvt l=20n nfin=2        $ 2 fins: as stream0
N144 stream3_slave ck270 stream3_sup vdd pmos_lvt l=20n nfin=2       $ 2 fins: as stream0
N145 stream3_slave ck90 stream3_sdown vss nmos_lvt l=20n nfin=2      $ 2 fins: as stream0
N146 stream3_sdown stream3_master vss vss nmos_lvt l=20n nfin=2      $ 2 fins: as stream0
N147 s3 stream3_slave vss vss nmos_lvt l=20n nfin=3                  $ 3 fins: as stream0
N148 s3 stream3_slave vdd vdd pmos_lvt l=20n nfin=4                  $ 4 fins: as stream0

* wire loads
Cw_late_mup late_mup vss {cwire*cscale}
Cw_late_master late_master vss {cwire*cscale}
Cw_late_mdown late_mdown vss {cwire*cscale}
Cw_late_sup late_sup vss {cwire*cscale}
Cw_late_slave late_slave vss {cwire*cscale}
Cw_late_sdown late_sdown vss {cwire*cscale}
Cw_clk2_lateb clk2_lateb vss {cwire*cscale}
Cw_clk2_late clk2_late vss {cwire*cscale}
Cw_first0_mup first0_mup vss {cwire*cscale}
Cw_first0_master first0_master vss {cwire*cscale}
Cw_first0_mdown first0_mdown vss {cwire*cscale}
Cw_first0_sup first0_sup vss {cwire*cscale}
Cw_first0_slave first0_slave vss {cwire*cscale}
Cw_first0_sdown first0_sdown vss {cwire*cscale}
Cw_first0_out first0_out vss {cwire*cscale}
Cw_first1_mup first1_mup vss {cwire*cscale}
Cw_first1_master first1_master vss {cwire*cscale}
Cw_first1_mdown first1_mdown vss {cwire*cscale}
Cw_first1_sup first1_sup vss {cwire*cscale}
Cw_first1_slave first1_slave vss {cwire*cscale}
Cw_first1_sdown first1_sdown vss {cwire*cscale}
Cw_first1_out first1_out vss {cwire*cscale}
Cw_first2_mup first2_mup vss {cwire*cscale}
Cw_first2_master first2_master vss {cwire*cscale}
Cw_first2_mdown first2_mdown vss {cwire*cscale}
Cw_first2_sup first2_sup vss {cwire*cscale}
Cw_first2_slave first2_slave vss {cwire*cscale}
Cw_first2_sdown first2_sdown vss {cwire*cscale}
Cw_first2_out first2_out vss {cwire*cscale}
Cw_first3_mup first3_mup vss {cwire*cscale}
Cw_first3_master first3_master vss {cwire*cscale}
Cw_first3_mdown first3_mdown vss {cwire*cscale}
Cw_first3_sup first3_sup vss {cwire*cscale}
Cw_first3_slave first3_slave vss {cwire*cscale}
Cw_first3_sdown first3_sdown vss {cwire*cscale}
Cw_first3_out first3_out vss {cwire*cscale}
Cw_second0_mup second0_mup vss {cwire*cscale}
Cw_second0_master second0_master vss {cwire*cscale}
Cw_second0_mdown second0_mdown vss {cwire*cscale}
Cw_second0_sup second0_sup vss {cwire*cscale}
Cw_second0_slave second0_slave vss {cwire*cscale}
Cw_second0_sdown second0_sdown vss {cwire*cscale}
Cw_second0_out second0_out vss {cwire*cscale}
Cw_second1_mup second1_mup vss {cwire*cscale}
Cw_second1_master second1_master vss {cwire*cscale}
Cw_second1_mdown second1_mdown vss {cwire*cscale}
Cw_second1_sup second1_sup vss {cwire*cscale}
Cw_second1_slave second1_slave vss {cwire*cscale}
Cw_second1_sdown second1_sdown vss {cwire*cscale}
Cw_second1_out second1_out vss {cwire*cscale}
Cw_second2_mup second2_mup vss {cwire*cscale}
Cw_second2_master second2_master vss {cwire*cscale}
Cw_second2_mdown second2_mdown vss {cwire*cscale}
Cw_second2_sup second2_sup vss {cwire*cscale}
Cw_second2_slave second2_slave vss {cwire*cscale}
Cw_second2_sdown second2_sdown vss {cwire*cscale}
Cw_second2_out second2_out vss {cwire*cscale}
Cw_second3_mup second3_mup vss {cwire*cscale}
Cw_second3_master second3_master vss {cwire*cscale}
Cw_second3_mdown second3_mdown vss {cwire*cscale}
Cw_second3_sup second3_sup vss {cwire*cscale}
Cw_second3_slave second3_slave vss {cwire*cscale}
Cw_second3_sdown second3_sdown vss {cwire*cscale}
Cw_second3_out second3_out vss {cwire*cscale}
Cw_pick0 pick0 vss {cwire*cscale}
Cw_pick1 pick1 vss {cwire*cscale}
Cw_pick2 pick2 vss {cwire*cscale}
Cw_pick3 pick3 vss {cwire*cscale}
Cw_stream0_mup stream0_mup vss {cwire*cscale}
Cw_stream0_master stream0_master vss {cwire*cscale}
Cw_stream0_mdown stream0_mdown vss {cwire*cscale}
Cw_stream0_sup stream0_sup vss {cwire*cscale}
Cw_stream0_slave stream0_slave vss {cwire*cscale}
Cw_stream0_sdown stream0_sdown vss {cwire*cscale}
Cw_s0 s0 vss {cwire*cscale}
Cw_stream1_mup stream1_mup vss {cwire*cscale}
Cw_stream1_master stream1_master vss {cwire*cscale}
Cw_stream1_mdown stream1_mdown vss {cwire*cscale}
Cw_stream1_sup stream1_sup vss {cwire*cscale}
Cw_stream1_slave stream1_slave vss {cwire*cscale}
Cw_stream1_sdown stream1_sdown vss {cwire*cscale}
Cw_s1 s1 vss {cwire*cscale}
Cw_stream2_mup stream2_mup vss {cwire*cscale}
Cw_stream2_master stream2_master vss {cwire*cscale}
Cw_stream2_mdown stream2_mdown vss {cwire*cscale}
Cw_stream2_sup stream2_sup vss {cwire*cscale}
Cw_stream2_slave stream2_slave vss {cwire*cscale}
Cw_stream2_sdown stream2_sdown vss {cwire*cscale}
Cw_s2 s2 vss {cwire*cscale}
Cw_stream3_mup stream3_mup vss {cwire*cscale}
Cw_stream3_master stream3_master vss {cwire*cscale}
Cw_stream3_mdown stream3_mdown vss {cwire*cscale}
Cw_stream3_sup stream3_sup vss {cwire*cscale}
Cw_stream3_slave stream3_slave vss {cwire*cscale}
Cw_stream3_sdown stream3_sdown vss {cwire*cscale}
Cw_s3 s3 vss {cwire*cscale}
.ends tx_mux84
