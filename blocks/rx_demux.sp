* ==============================================================================
* rx_demux.sp  1:2 demux of four streams to eight at 2 GHz
* ==============================================================================
* Static clocked-CMOS latches, each transparent while the clock on its
* clocked NMOS is high. q0..q3 take the group held at the rising edge of
* clk2 and q4..q7 the next group, held at the falling edge. All eight change
* together about 25 ps after clk2 falls, so a flip-flop on the next rising
* edge of clk2 sees over 200 ps of setup and of hold.
.subckt rx_demux r0 r1 r2 r3 clk2 clk2b q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
* first group, captured at clk2 rising
N1 q0_capture_bar_up r0 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N2 q0_capture_bar clk2 q0_capture_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N3 q0_capture_bar clk2b q0_capture_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N4 q0_capture_bar_down r0 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N5 q0_capture q0_capture_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N6 q0_capture q0_capture_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N7 q0_capture_bar_keep_up q0_capture vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N8 q0_capture_bar clk2b q0_capture_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N9 q0_capture_bar clk2 q0_capture_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N10 q0_capture_bar_keep_down q0_capture vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N11 q1_capture_bar_up r1 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N12 q1_capture_bar clk2 q1_capture_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N13 q1_capture_bar clk2b q1_capture_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N14 q1_capture_bar_down r1 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N15 q1_capture q1_capture_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N16 q1_capture q1_capture_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N17 q1_capture_bar_keep_up q1_capture vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N18 q1_capture_bar clk2b q1_capture_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N19 q1_capture_bar clk2 q1_capture_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N20 q1_capture_bar_keep_down q1_capture vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N21 q2_capture_bar_up r2 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N22 q2_capture_bar clk2 q2_capture_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N23 q2_capture_bar clk2b q2_capture_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N24 q2_capture_bar_down r2 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N25 q2_capture q2_capture_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N26 q2_capture q2_capture_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N27 q2_capture_bar_keep_up q2_capture vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N28 q2_capture_bar clk2b q2_capture_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N29 q2_capture_bar clk2 q2_capture_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N30 q2_capture_bar_keep_down q2_capture vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N31 q3_capture_bar_up r3 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N32 q3_capture_bar clk2 q3_capture_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N33 q3_capture_bar clk2b q3_capture_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N34 q3_capture_bar_down r3 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N35 q3_capture q3_capture_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N36 q3_capture q3_capture_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N37 q3_capture_bar_keep_up q3_capture vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N38 q3_capture_bar clk2b q3_capture_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N39 q3_capture_bar clk2 q3_capture_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N40 q3_capture_bar_keep_down q3_capture vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N41 q0_delay_bar_up q0_capture vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N42 q0_delay_bar clk2b q0_delay_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N43 q0_delay_bar clk2 q0_delay_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N44 q0_delay_bar_down q0_capture vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N45 q0_delay q0_delay_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N46 q0_delay q0_delay_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N47 q0_delay_bar_keep_up q0_delay vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N48 q0_delay_bar clk2 q0_delay_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N49 q0_delay_bar clk2b q0_delay_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N50 q0_delay_bar_keep_down q0_delay vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N51 q1_delay_bar_up q1_capture vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N52 q1_delay_bar clk2b q1_delay_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N53 q1_delay_bar clk2 q1_delay_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N54 q1_delay_bar_down q1_capture vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N55 q1_delay q1_delay_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N56 q1_delay q1_delay_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N57 q1_delay_bar_keep_up q1_delay vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N58 q1_delay_bar clk2 q1_delay_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N59 q1_delay_bar clk2b q1_delay_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N60 q1_delay_bar_keep_down q1_delay vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N61 q2_delay_bar_up q2_capture vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N62 q2_delay_bar clk2b q2_delay_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N63 q2_delay_bar clk2 q2_delay_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N64 q2_delay_bar_down q2_capture vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N65 q2_delay q2_delay_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N66 q2_delay q2_delay_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N67 q2_delay_bar_keep_up q2_delay vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N68 q2_delay_bar clk2 q2_delay_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N69 q2_delay_bar clk2b q2_delay_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N70 q2_delay_bar_keep_down q2_delay vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N71 q3_delay_bar_up q3_capture vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N72 q3_delay_bar clk2b q3_delay_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N73 q3_delay_bar clk2 q3_delay_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N74 q3_delay_bar_down q3_capture vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N75 q3_delay q3_delay_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N76 q3_delay q3_delay_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N77 q3_delay_bar_keep_up q3_delay vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N78 q3_delay_bar clk2 q3_delay_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N79 q3_delay_bar clk2b q3_delay_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N80 q3_delay_bar_keep_down q3_delay vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
* second group, captured at clk2 falling
N81 q4_capture_bar_up r0 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N82 q4_capture_bar clk2b q4_capture_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N83 q4_capture_bar clk2 q4_capture_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N84 q4_capture_bar_down r0 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N85 q4_capture q4_capture_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N86 q4_capture q4_capture_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N87 q4_capture_bar_keep_up q4_capture vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N88 q4_capture_bar clk2 q4_capture_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N89 q4_capture_bar clk2b q4_capture_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N90 q4_capture_bar_keep_down q4_capture vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N91 q5_capture_bar_up r1 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N92 q5_capture_bar clk2b q5_capture_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N93 q5_capture_bar clk2 q5_capture_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N94 q5_capture_bar_down r1 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N95 q5_capture q5_capture_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N96 q5_capture q5_capture_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N97 q5_capture_bar_keep_up q5_capture vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N98 q5_capture_bar clk2 q5_capture_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N99 q5_capture_bar clk2b q5_capture_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N100 q5_capture_bar_keep_down q5_capture vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N101 q6_capture_bar_up r2 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N102 q6_capture_bar clk2b q6_capture_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N103 q6_capture_bar clk2 q6_capture_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N104 q6_capture_bar_down r2 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N105 q6_capture q6_capture_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N106 q6_capture q6_capture_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N107 q6_capture_bar_keep_up q6_capture vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N108 q6_capture_bar clk2 q6_capture_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N109 q6_capture_bar clk2b q6_capture_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N110 q6_capture_bar_keep_down q6_capture vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N111 q7_capture_bar_up r3 vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N112 q7_capture_bar clk2b q7_capture_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N113 q7_capture_bar clk2 q7_capture_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N114 q7_capture_bar_down r3 vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N115 q7_capture q7_capture_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N116 q7_capture q7_capture_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the next latch
N117 q7_capture_bar_keep_up q7_capture vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N118 q7_capture_bar clk2 q7_capture_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N119 q7_capture_bar clk2b q7_capture_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N120 q7_capture_bar_keep_down q7_capture vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
* output latches, transparent while clk2 is low
N121 q0_bar_up q0_delay vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N122 q0_bar clk2 q0_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N123 q0_bar clk2b q0_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N124 q0_bar_down q0_delay vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N125 q0 q0_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N126 q0 q0_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N127 q0_bar_keep_up q0 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N128 q0_bar clk2b q0_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N129 q0_bar clk2 q0_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N130 q0_bar_keep_down q0 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N131 q1_bar_up q1_delay vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N132 q1_bar clk2 q1_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N133 q1_bar clk2b q1_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N134 q1_bar_down q1_delay vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N135 q1 q1_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N136 q1 q1_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N137 q1_bar_keep_up q1 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N138 q1_bar clk2b q1_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N139 q1_bar clk2 q1_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N140 q1_bar_keep_down q1 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N141 q2_bar_up q2_delay vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N142 q2_bar clk2 q2_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N143 q2_bar clk2b q2_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N144 q2_bar_down q2_delay vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N145 q2 q2_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N146 q2 q2_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N147 q2_bar_keep_up q2 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N148 q2_bar clk2b q2_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N149 q2_bar clk2 q2_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N150 q2_bar_keep_down q2 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N151 q3_bar_up q3_delay vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N152 q3_bar clk2 q3_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N153 q3_bar clk2b q3_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N154 q3_bar_down q3_delay vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N155 q3 q3_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N156 q3 q3_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N157 q3_bar_keep_up q3 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N158 q3_bar clk2b q3_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N159 q3_bar clk2 q3_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N160 q3_bar_keep_down q3 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N161 q4_bar_up q4_capture vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N162 q4_bar clk2 q4_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N163 q4_bar clk2b q4_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N164 q4_bar_down q4_capture vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N165 q4 q4_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N166 q4 q4_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N167 q4_bar_keep_up q4 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N168 q4_bar clk2b q4_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N169 q4_bar clk2 q4_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N170 q4_bar_keep_down q4 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N171 q5_bar_up q5_capture vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N172 q5_bar clk2 q5_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N173 q5_bar clk2b q5_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N174 q5_bar_down q5_capture vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N175 q5 q5_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N176 q5 q5_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N177 q5_bar_keep_up q5 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N178 q5_bar clk2b q5_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N179 q5_bar clk2 q5_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N180 q5_bar_keep_down q5 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N181 q6_bar_up q6_capture vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N182 q6_bar clk2 q6_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N183 q6_bar clk2b q6_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N184 q6_bar_down q6_capture vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N185 q6 q6_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N186 q6 q6_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N187 q6_bar_keep_up q6 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N188 q6_bar clk2b q6_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N189 q6_bar clk2 q6_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N190 q6_bar_keep_down q6 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N191 q7_bar_up q7_capture vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N192 q7_bar clk2 q7_bar_up vdd pmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N193 q7_bar clk2b q7_bar_down vss nmos_lvt l=20n nfin=2  $ 2 fins: clocked half of the input stage
N194 q7_bar_down q7_capture vss vss nmos_lvt l=20n nfin=2  $ 2 fins: input stage, clock to output under 20 ps at ss
N195 q7 q7_bar vss vss nmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N196 q7 q7_bar vdd vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives one flip-flop D pin and wire
N197 q7_bar_keep_up q7 vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
N198 q7_bar clk2b q7_bar_keep_up vdd pmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N199 q7_bar clk2 q7_bar_keep_down vss nmos_lvt l=20n nfin=1  $ 1 fin: keeper off while transparent
N200 q7_bar_keep_down q7 vss vss nmos_lvt l=20n nfin=1  $ 1 fin: weak keeper, the input stage overrides it
* wire loads
Cw_q0_capture_bar_up q0_capture_bar_up vss {cwire*cscale}
Cw_q0_capture_bar_down q0_capture_bar_down vss {cwire*cscale}
Cw_q0_capture_bar q0_capture_bar vss {cwire*cscale}
Cw_q0_capture q0_capture vss {cwire*cscale}
Cw_q0_capture_bar_keep_up q0_capture_bar_keep_up vss {cwire*cscale}
Cw_q0_capture_bar_keep_down q0_capture_bar_keep_down vss {cwire*cscale}
Cw_q1_capture_bar_up q1_capture_bar_up vss {cwire*cscale}
Cw_q1_capture_bar_down q1_capture_bar_down vss {cwire*cscale}
Cw_q1_capture_bar q1_capture_bar vss {cwire*cscale}
Cw_q1_capture q1_capture vss {cwire*cscale}
Cw_q1_capture_bar_keep_up q1_capture_bar_keep_up vss {cwire*cscale}
Cw_q1_capture_bar_keep_down q1_capture_bar_keep_down vss {cwire*cscale}
Cw_q2_capture_bar_up q2_capture_bar_up vss {cwire*cscale}
Cw_q2_capture_bar_down q2_capture_bar_down vss {cwire*cscale}
Cw_q2_capture_bar q2_capture_bar vss {cwire*cscale}
Cw_q2_capture q2_capture vss {cwire*cscale}
Cw_q2_capture_bar_keep_up q2_capture_bar_keep_up vss {cwire*cscale}
Cw_q2_capture_bar_keep_down q2_capture_bar_keep_down vss {cwire*cscale}
Cw_q3_capture_bar_up q3_capture_bar_up vss {cwire*cscale}
Cw_q3_capture_bar_down q3_capture_bar_down vss {cwire*cscale}
Cw_q3_capture_bar q3_capture_bar vss {cwire*cscale}
Cw_q3_capture q3_capture vss {cwire*cscale}
Cw_q3_capture_bar_keep_up q3_capture_bar_keep_up vss {cwire*cscale}
Cw_q3_capture_bar_keep_down q3_capture_bar_keep_down vss {cwire*cscale}
Cw_q0_delay_bar_up q0_delay_bar_up vss {cwire*cscale}
Cw_q0_delay_bar_down q0_delay_bar_down vss {cwire*cscale}
Cw_q0_delay_bar q0_delay_bar vss {cwire*cscale}
Cw_q0_delay q0_delay vss {cwire*cscale}
Cw_q0_delay_bar_keep_up q0_delay_bar_keep_up vss {cwire*cscale}
Cw_q0_delay_bar_keep_down q0_delay_bar_keep_down vss {cwire*cscale}
Cw_q1_delay_bar_up q1_delay_bar_up vss {cwire*cscale}
Cw_q1_delay_bar_down q1_delay_bar_down vss {cwire*cscale}
Cw_q1_delay_bar q1_delay_bar vss {cwire*cscale}
Cw_q1_delay q1_delay vss {cwire*cscale}
Cw_q1_delay_bar_keep_up q1_delay_bar_keep_up vss {cwire*cscale}
Cw_q1_delay_bar_keep_down q1_delay_bar_keep_down vss {cwire*cscale}
Cw_q2_delay_bar_up q2_delay_bar_up vss {cwire*cscale}
Cw_q2_delay_bar_down q2_delay_bar_down vss {cwire*cscale}
Cw_q2_delay_bar q2_delay_bar vss {cwire*cscale}
Cw_q2_delay q2_delay vss {cwire*cscale}
Cw_q2_delay_bar_keep_up q2_delay_bar_keep_up vss {cwire*cscale}
Cw_q2_delay_bar_keep_down q2_delay_bar_keep_down vss {cwire*cscale}
Cw_q3_delay_bar_up q3_delay_bar_up vss {cwire*cscale}
Cw_q3_delay_bar_down q3_delay_bar_down vss {cwire*cscale}
Cw_q3_delay_bar q3_delay_bar vss {cwire*cscale}
Cw_q3_delay q3_delay vss {cwire*cscale}
Cw_q3_delay_bar_keep_up q3_delay_bar_keep_up vss {cwire*cscale}
Cw_q3_delay_bar_keep_down q3_delay_bar_keep_down vss {cwire*cscale}
Cw_q4_capture_bar_up q4_capture_bar_up vss {cwire*cscale}
Cw_q4_capture_bar_down q4_capture_bar_down vss {cwire*cscale}
Cw_q4_capture_bar q4_capture_bar vss {cwire*cscale}
Cw_q4_capture q4_capture vss {cwire*cscale}
Cw_q4_capture_bar_keep_up q4_capture_bar_keep_up vss {cwire*cscale}
Cw_q4_capture_bar_keep_down q4_capture_bar_keep_down vss {cwire*cscale}
Cw_q5_capture_bar_up q5_capture_bar_up vss {cwire*cscale}
Cw_q5_capture_bar_down q5_capture_bar_down vss {cwire*cscale}
Cw_q5_capture_bar q5_capture_bar vss {cwire*cscale}
Cw_q5_capture q5_capture vss {cwire*cscale}
Cw_q5_capture_bar_keep_up q5_capture_bar_keep_up vss {cwire*cscale}
Cw_q5_capture_bar_keep_down q5_capture_bar_keep_down vss {cwire*cscale}
Cw_q6_capture_bar_up q6_capture_bar_up vss {cwire*cscale}
Cw_q6_capture_bar_down q6_capture_bar_down vss {cwire*cscale}
Cw_q6_capture_bar q6_capture_bar vss {cwire*cscale}
Cw_q6_capture q6_capture vss {cwire*cscale}
Cw_q6_capture_bar_keep_up q6_capture_bar_keep_up vss {cwire*cscale}
Cw_q6_capture_bar_keep_down q6_capture_bar_keep_down vss {cwire*cscale}
Cw_q7_capture_bar_up q7_capture_bar_up vss {cwire*cscale}
Cw_q7_capture_bar_down q7_capture_bar_down vss {cwire*cscale}
Cw_q7_capture_bar q7_capture_bar vss {cwire*cscale}
Cw_q7_capture q7_capture vss {cwire*cscale}
Cw_q7_capture_bar_keep_up q7_capture_bar_keep_up vss {cwire*cscale}
Cw_q7_capture_bar_keep_down q7_capture_bar_keep_down vss {cwire*cscale}
Cw_q0_bar_up q0_bar_up vss {cwire*cscale}
Cw_q0_bar_down q0_bar_down vss {cwire*cscale}
Cw_q0_bar q0_bar vss {cwire*cscale}
Cw_q0 q0 vss {cwire*cscale}
Cw_q0_bar_keep_up q0_bar_keep_up vss {cwire*cscale}
Cw_q0_bar_keep_down q0_bar_keep_down vss {cwire*cscale}
Cw_q1_bar_up q1_bar_up vss {cwire*cscale}
Cw_q1_bar_down q1_bar_down vss {cwire*cscale}
Cw_q1_bar q1_bar vss {cwire*cscale}
Cw_q1 q1 vss {cwire*cscale}
Cw_q1_bar_keep_up q1_bar_keep_up vss {cwire*cscale}
Cw_q1_bar_keep_down q1_bar_keep_down vss {cwire*cscale}
Cw_q2_bar_up q2_bar_up vss {cwire*cscale}
Cw_q2_bar_down q2_bar_down vss {cwire*cscale}
Cw_q2_bar q2_bar vss {cwire*cscale}
Cw_q2 q2 vss {cwire*cscale}
Cw_q2_bar_keep_up q2_bar_keep_up vss {cwire*cscale}
Cw_q2_bar_keep_down q2_bar_keep_down vss {cwire*cscale}
Cw_q3_bar_up q3_bar_up vss {cwire*cscale}
Cw_q3_bar_down q3_bar_down vss {cwire*cscale}
Cw_q3_bar q3_bar vss {cwire*cscale}
Cw_q3 q3 vss {cwire*cscale}
Cw_q3_bar_keep_up q3_bar_keep_up vss {cwire*cscale}
Cw_q3_bar_keep_down q3_bar_keep_down vss {cwire*cscale}
Cw_q4_bar_up q4_bar_up vss {cwire*cscale}
Cw_q4_bar_down q4_bar_down vss {cwire*cscale}
Cw_q4_bar q4_bar vss {cwire*cscale}
Cw_q4 q4 vss {cwire*cscale}
Cw_q4_bar_keep_up q4_bar_keep_up vss {cwire*cscale}
Cw_q4_bar_keep_down q4_bar_keep_down vss {cwire*cscale}
Cw_q5_bar_up q5_bar_up vss {cwire*cscale}
Cw_q5_bar_down q5_bar_down vss {cwire*cscale}
Cw_q5_bar q5_bar vss {cwire*cscale}
Cw_q5 q5 vss {cwire*cscale}
Cw_q5_bar_keep_up q5_bar_keep_up vss {cwire*cscale}
Cw_q5_bar_keep_down q5_bar_keep_down vss {cwire*cscale}
Cw_q6_bar_up q6_bar_up vss {cwire*cscale}
Cw_q6_bar_down q6_bar_down vss {cwire*cscale}
Cw_q6_bar q6_bar vss {cwire*cscale}
Cw_q6 q6 vss {cwire*cscale}
Cw_q6_bar_keep_up q6_bar_keep_up vss {cwire*cscale}
Cw_q6_bar_keep_down q6_bar_keep_down vss {cwire*cscale}
Cw_q7_bar_up q7_bar_up vss {cwire*cscale}
Cw_q7_bar_down q7_bar_down vss {cwire*cscale}
Cw_q7_bar q7_bar vss {cwire*cscale}
Cw_q7 q7 vss {cwire*cscale}
Cw_q7_bar_keep_up q7_bar_keep_up vss {cwire*cscale}
Cw_q7_bar_keep_down q7_bar_keep_down vss {cwire*cscale}
.ends rx_demux
