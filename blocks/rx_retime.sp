* ==============================================================================
* rx_retime.sp  latch staircase aligning four decisions to ck0
* ==============================================================================
* Static clocked-CMOS latches, each transparent while the clock on its
* clocked NMOS is high. Bit k passes 3 - k latches, the first closing
* 187.5 ps after its sample edge and each further one a UI later, then an
* output latch transparent while ck0 is low. r0..r3 change after ck0 falls,
* r3 last as it follows d3, and hold until ck0 falls again.
.subckt rx_retime d0 d1 d2 d3 ck0 ck90 ck180 ck270 r0 r1 r2 r3 vdd vss
* bit 0, closes on ck270, ck0 and ck90 falling
N1 d0_hold1_bar_up d0 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N2 d0_hold1_bar ck90 d0_hold1_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N3 d0_hold1_bar ck270 d0_hold1_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N4 d0_hold1_bar_down d0 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N5 d0_hold1 d0_hold1_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N6 d0_hold1 d0_hold1_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N7 d0_hold1_bar_keep_up d0_hold1 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N8 d0_hold1_bar ck270 d0_hold1_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N9 d0_hold1_bar ck90 d0_hold1_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N10 d0_hold1_bar_keep_down d0_hold1 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N11 d0_hold2_bar_up d0_hold1 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N12 d0_hold2_bar ck180 d0_hold2_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N13 d0_hold2_bar ck0 d0_hold2_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N14 d0_hold2_bar_down d0_hold1 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N15 d0_hold2 d0_hold2_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N16 d0_hold2 d0_hold2_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N17 d0_hold2_bar_keep_up d0_hold2 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N18 d0_hold2_bar ck0 d0_hold2_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N19 d0_hold2_bar ck180 d0_hold2_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N20 d0_hold2_bar_keep_down d0_hold2 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N21 d0_hold3_bar_up d0_hold2 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N22 d0_hold3_bar ck270 d0_hold3_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N23 d0_hold3_bar ck90 d0_hold3_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N24 d0_hold3_bar_down d0_hold2 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N25 d0_hold3 d0_hold3_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N26 d0_hold3 d0_hold3_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N27 d0_hold3_bar_keep_up d0_hold3 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N28 d0_hold3_bar ck90 d0_hold3_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N29 d0_hold3_bar ck270 d0_hold3_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N30 d0_hold3_bar_keep_down d0_hold3 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
* bit 1, closes on ck0 and ck90 falling
N31 d1_hold1_bar_up d1 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N32 d1_hold1_bar ck180 d1_hold1_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N33 d1_hold1_bar ck0 d1_hold1_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N34 d1_hold1_bar_down d1 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N35 d1_hold1 d1_hold1_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N36 d1_hold1 d1_hold1_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N37 d1_hold1_bar_keep_up d1_hold1 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N38 d1_hold1_bar ck0 d1_hold1_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N39 d1_hold1_bar ck180 d1_hold1_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N40 d1_hold1_bar_keep_down d1_hold1 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N41 d1_hold2_bar_up d1_hold1 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N42 d1_hold2_bar ck270 d1_hold2_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N43 d1_hold2_bar ck90 d1_hold2_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N44 d1_hold2_bar_down d1_hold1 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N45 d1_hold2 d1_hold2_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N46 d1_hold2 d1_hold2_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N47 d1_hold2_bar_keep_up d1_hold2 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N48 d1_hold2_bar ck90 d1_hold2_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N49 d1_hold2_bar ck270 d1_hold2_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N50 d1_hold2_bar_keep_down d1_hold2 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
* bit 2, closes on ck90 falling
N51 d2_hold1_bar_up d2 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N52 d2_hold1_bar ck270 d2_hold1_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N53 d2_hold1_bar ck90 d2_hold1_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N54 d2_hold1_bar_down d2 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N55 d2_hold1 d2_hold1_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N56 d2_hold1 d2_hold1_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N57 d2_hold1_bar_keep_up d2_hold1 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N58 d2_hold1_bar ck90 d2_hold1_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N59 d2_hold1_bar ck270 d2_hold1_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N60 d2_hold1_bar_keep_down d2_hold1 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
* output latches, transparent while ck0 is low
N61 r0_bar_up d0_hold3 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N62 r0_bar ck0 r0_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N63 r0_bar ck180 r0_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N64 r0_bar_down d0_hold3 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N65 r0 r0_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the demux and the output wire
N66 r0 r0_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the demux and the output wire
N67 r0_bar_keep_up r0 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N68 r0_bar ck180 r0_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N69 r0_bar ck0 r0_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N70 r0_bar_keep_down r0 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N71 r1_bar_up d1_hold2 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N72 r1_bar ck0 r1_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N73 r1_bar ck180 r1_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N74 r1_bar_down d1_hold2 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N75 r1 r1_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the demux and the output wire
N76 r1 r1_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the demux and the output wire
N77 r1_bar_keep_up r1 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N78 r1_bar ck180 r1_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N79 r1_bar ck0 r1_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N80 r1_bar_keep_down r1 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N81 r2_bar_up d2_hold1 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N82 r2_bar ck0 r2_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N83 r2_bar ck180 r2_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N84 r2_bar_down d2_hold1 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N85 r2 r2_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the demux and the output wire
N86 r2 r2_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the demux and the output wire
N87 r2_bar_keep_up r2 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N88 r2_bar ck180 r2_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N89 r2_bar ck0 r2_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N90 r2_bar_keep_down r2 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N91 r3_bar_up d3 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N92 r3_bar ck0 r3_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N93 r3_bar ck180 r3_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N94 r3_bar_down d3 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N95 r3 r3_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the demux and the output wire
N96 r3 r3_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the demux and the output wire
N97 r3_bar_keep_up r3 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N98 r3_bar ck180 r3_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N99 r3_bar ck0 r3_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N100 r3_bar_keep_down r3 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
* wire loads
Cw_d0_hold1_bar_up d0_hold1_bar_up vss {cwire*cscale}
Cw_d0_hold1_bar_down d0_hold1_bar_down vss {cwire*cscale}
Cw_d0_hold1_bar d0_hold1_bar vss {cwire*cscale}
Cw_d0_hold1 d0_hold1 vss {cwire*cscale}
Cw_d0_hold1_bar_keep_up d0_hold1_bar_keep_up vss {cwire*cscale}
Cw_d0_hold1_bar_keep_down d0_hold1_bar_keep_down vss {cwire*cscale}
Cw_d0_hold2_bar_up d0_hold2_bar_up vss {cwire*cscale}
Cw_d0_hold2_bar_down d0_hold2_bar_down vss {cwire*cscale}
Cw_d0_hold2_bar d0_hold2_bar vss {cwire*cscale}
Cw_d0_hold2 d0_hold2 vss {cwire*cscale}
Cw_d0_hold2_bar_keep_up d0_hold2_bar_keep_up vss {cwire*cscale}
Cw_d0_hold2_bar_keep_down d0_hold2_bar_keep_down vss {cwire*cscale}
Cw_d0_hold3_bar_up d0_hold3_bar_up vss {cwire*cscale}
Cw_d0_hold3_bar_down d0_hold3_bar_down vss {cwire*cscale}
Cw_d0_hold3_bar d0_hold3_bar vss {cwire*cscale}
Cw_d0_hold3 d0_hold3 vss {cwire*cscale}
Cw_d0_hold3_bar_keep_up d0_hold3_bar_keep_up vss {cwire*cscale}
Cw_d0_hold3_bar_keep_down d0_hold3_bar_keep_down vss {cwire*cscale}
Cw_d1_hold1_bar_up d1_hold1_bar_up vss {cwire*cscale}
Cw_d1_hold1_bar_down d1_hold1_bar_down vss {cwire*cscale}
Cw_d1_hold1_bar d1_hold1_bar vss {cwire*cscale}
Cw_d1_hold1 d1_hold1 vss {cwire*cscale}
Cw_d1_hold1_bar_keep_up d1_hold1_bar_keep_up vss {cwire*cscale}
Cw_d1_hold1_bar_keep_down d1_hold1_bar_keep_down vss {cwire*cscale}
Cw_d1_hold2_bar_up d1_hold2_bar_up vss {cwire*cscale}
Cw_d1_hold2_bar_down d1_hold2_bar_down vss {cwire*cscale}
Cw_d1_hold2_bar d1_hold2_bar vss {cwire*cscale}
Cw_d1_hold2 d1_hold2 vss {cwire*cscale}
Cw_d1_hold2_bar_keep_up d1_hold2_bar_keep_up vss {cwire*cscale}
Cw_d1_hold2_bar_keep_down d1_hold2_bar_keep_down vss {cwire*cscale}
Cw_d2_hold1_bar_up d2_hold1_bar_up vss {cwire*cscale}
Cw_d2_hold1_bar_down d2_hold1_bar_down vss {cwire*cscale}
Cw_d2_hold1_bar d2_hold1_bar vss {cwire*cscale}
Cw_d2_hold1 d2_hold1 vss {cwire*cscale}
Cw_d2_hold1_bar_keep_up d2_hold1_bar_keep_up vss {cwire*cscale}
Cw_d2_hold1_bar_keep_down d2_hold1_bar_keep_down vss {cwire*cscale}
Cw_r0_bar_up r0_bar_up vss {cwire*cscale}
Cw_r0_bar_down r0_bar_down vss {cwire*cscale}
Cw_r0_bar r0_bar vss {cwire*cscale}
Cw_r0 r0 vss {cwire*cscale}
Cw_r0_bar_keep_up r0_bar_keep_up vss {cwire*cscale}
Cw_r0_bar_keep_down r0_bar_keep_down vss {cwire*cscale}
Cw_r1_bar_up r1_bar_up vss {cwire*cscale}
Cw_r1_bar_down r1_bar_down vss {cwire*cscale}
Cw_r1_bar r1_bar vss {cwire*cscale}
Cw_r1 r1 vss {cwire*cscale}
Cw_r1_bar_keep_up r1_bar_keep_up vss {cwire*cscale}
Cw_r1_bar_keep_down r1_bar_keep_down vss {cwire*cscale}
Cw_r2_bar_up r2_bar_up vss {cwire*cscale}
Cw_r2_bar_down r2_bar_down vss {cwire*cscale}
Cw_r2_bar r2_bar vss {cwire*cscale}
Cw_r2 r2 vss {cwire*cscale}
Cw_r2_bar_keep_up r2_bar_keep_up vss {cwire*cscale}
Cw_r2_bar_keep_down r2_bar_keep_down vss {cwire*cscale}
Cw_r3_bar_up r3_bar_up vss {cwire*cscale}
Cw_r3_bar_down r3_bar_down vss {cwire*cscale}
Cw_r3_bar r3_bar vss {cwire*cscale}
Cw_r3 r3 vss {cwire*cscale}
Cw_r3_bar_keep_up r3_bar_keep_up vss {cwire*cscale}
Cw_r3_bar_keep_down r3_bar_keep_down vss {cwire*cscale}
.ends rx_retime
