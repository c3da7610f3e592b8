* ==============================================================================
* rx_vref.sp  5-bit resistor-string Vref DAC
* ==============================================================================
* The string runs from 0.68 to 0.76 of vddq in 31 equal steps of about 1.8 mV.
* A binary tree of transmission gates, v0 nearest the string, picks one tap,
* so the output is monotonic by construction. vref draws no DC current; the
* tree and the string only set how fast the decap settles after a code change.

.subckt rx_vref vref vddq vss v0 v1 v2 v3 v4

* code inverters
N1 v0b v0 vss vss nmos_lvt l=20n nfin=2          $ static code, minimum drive
N2 v0b v0 vddq vddq pmos_lvt l=20n nfin=2        $ static code, minimum drive
N3 v1b v1 vss vss nmos_lvt l=20n nfin=2          $ static code, minimum drive
N4 v1b v1 vddq vddq pmos_lvt l=20n nfin=2        $ static code, minimum drive
N5 v2b v2 vss vss nmos_lvt l=20n nfin=2          $ static code, minimum drive
N6 v2b v2 vddq vddq pmos_lvt l=20n nfin=2        $ static code, minimum drive
N7 v3b v3 vss vss nmos_lvt l=20n nfin=2          $ static code, minimum drive
N8 v3b v3 vddq vddq pmos_lvt l=20n nfin=2        $ static code, minimum drive
N9 v4b v4 vss vss nmos_lvt l=20n nfin=2          $ static code, minimum drive
N10 v4b v4 vddq vddq pmos_lvt l=20n nfin=2       $ static code, minimum drive

* string
R0 vss tap0 {13600*rscale}                       $ 0.68 of the 20 kohm string
R1 tap0 tap1 {51.613*rscale}                     $ 0.08/31 of the string, one code step
R2 tap1 tap2 {51.613*rscale}                     $ 0.08/31 of the string, one code step
R3 tap2 tap3 {51.613*rscale}                     $ 0.08/31 of the string, one code step
R4 tap3 tap4 {51.613*rscale}                     $ 0.08/31 of the string, one code step
R5 tap4 tap5 {51.613*rscale}                     $ 0.08/31 of the string, one code step
R6 tap5 tap6 {51.613*rscale}                     $ 0.08/31 of the string, one code step
R7 tap6 tap7 {51.613*rscale}                     $ 0.08/31 of the string, one code step
R8 tap7 tap8 {51.613*rscale}                     $ 0.08/31 of the string, one code step
R9 tap8 tap9 {51.613*rscale}                     $ 0.08/31 of the string, one code step
R10 tap9 tap10 {51.613*rscale}                   $ 0.08/31 of the string, one code step
R11 tap10 tap11 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R12 tap11 tap12 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R13 tap12 tap13 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R14 tap13 tap14 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R15 tap14 tap15 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R16 tap15 tap16 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R17 tap16 tap17 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R18 tap17 tap18 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R19 tap18 tap19 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R20 tap19 tap20 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R21 tap20 tap21 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R22 tap21 tap22 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R23 tap22 tap23 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R24 tap23 tap24 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R25 tap24 tap25 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R26 tap25 tap26 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R27 tap26 tap27 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R28 tap27 tap28 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R29 tap28 tap29 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R30 tap29 tap30 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R31 tap30 tap31 {51.613*rscale}                  $ 0.08/31 of the string, one code step
R32 tap31 vddq {4800*rscale}                     $ 0.24 of the string

* tree level 1, bit v0
N11 tap0 v0b pair0 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N12 tap0 v0 pair0 vddq pmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N13 tap1 v0 pair0 vss nmos_lvt l=20n nfin=4      $ 4 fins: full-scale step settles in 21 ns at ss
N14 tap1 v0b pair0 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N15 tap2 v0b pair1 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N16 tap2 v0 pair1 vddq pmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N17 tap3 v0 pair1 vss nmos_lvt l=20n nfin=4      $ 4 fins: full-scale step settles in 21 ns at ss
N18 tap3 v0b pair1 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N19 tap4 v0b pair2 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N20 tap4 v0 pair2 vddq pmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N21 tap5 v0 pair2 vss nmos_lvt l=20n nfin=4      $ 4 fins: full-scale step settles in 21 ns at ss
N22 tap5 v0b pair2 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N23 tap6 v0b pair3 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N24 tap6 v0 pair3 vddq pmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N25 tap7 v0 pair3 vss nmos_lvt l=20n nfin=4      $ 4 fins: full-scale step settles in 21 ns at ss
N26 tap7 v0b pair3 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N27 tap8 v0b pair4 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N28 tap8 v0 pair4 vddq pmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N29 tap9 v0 pair4 vss nmos_lvt l=20n nfin=4      $ 4 fins: full-scale step settles in 21 ns at ss
N30 tap9 v0b pair4 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N31 tap10 v0b pair5 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N32 tap10 v0 pair5 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N33 tap11 v0 pair5 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N34 tap11 v0b pair5 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N35 tap12 v0b pair6 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N36 tap12 v0 pair6 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N37 tap13 v0 pair6 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N38 tap13 v0b pair6 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N39 tap14 v0b pair7 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N40 tap14 v0 pair7 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N41 tap15 v0 pair7 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N42 tap15 v0b pair7 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N43 tap16 v0b pair8 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N44 tap16 v0 pair8 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N45 tap17 v0 pair8 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N46 tap17 v0b pair8 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N47 tap18 v0b pair9 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N48 tap18 v0 pair9 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N49 tap19 v0 pair9 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N50 tap19 v0b pair9 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N51 tap20 v0b pair10 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N52 tap20 v0 pair10 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N53 tap21 v0 pair10 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N54 tap21 v0b pair10 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N55 tap22 v0b pair11 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N56 tap22 v0 pair11 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N57 tap23 v0 pair11 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N58 tap23 v0b pair11 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N59 tap24 v0b pair12 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N60 tap24 v0 pair12 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N61 tap25 v0 pair12 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N62 tap25 v0b pair12 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N63 tap26 v0b pair13 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N64 tap26 v0 pair13 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N65 tap27 v0 pair13 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N66 tap27 v0b pair13 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N67 tap28 v0b pair14 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N68 tap28 v0 pair14 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N69 tap29 v0 pair14 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N70 tap29 v0b pair14 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N71 tap30 v0b pair15 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N72 tap30 v0 pair15 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N73 tap31 v0 pair15 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N74 tap31 v0b pair15 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss

* tree level 2, bit v1
N75 pair0 v1b quad0 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N76 pair0 v1 quad0 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N77 pair1 v1 quad0 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N78 pair1 v1b quad0 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N79 pair2 v1b quad1 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N80 pair2 v1 quad1 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N81 pair3 v1 quad1 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N82 pair3 v1b quad1 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N83 pair4 v1b quad2 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N84 pair4 v1 quad2 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N85 pair5 v1 quad2 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N86 pair5 v1b quad2 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N87 pair6 v1b quad3 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N88 pair6 v1 quad3 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N89 pair7 v1 quad3 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N90 pair7 v1b quad3 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N91 pair8 v1b quad4 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N92 pair8 v1 quad4 vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N93 pair9 v1 quad4 vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N94 pair9 v1b quad4 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N95 pair10 v1b quad5 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N96 pair10 v1 quad5 vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N97 pair11 v1 quad5 vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N98 pair11 v1b quad5 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N99 pair12 v1b quad6 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N100 pair12 v1 quad6 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N101 pair13 v1 quad6 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N102 pair13 v1b quad6 vddq pmos_lvt l=20n nfin=4 $ 4 fins: full-scale step settles in 21 ns at ss
N103 pair14 v1b quad7 vss nmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N104 pair14 v1 quad7 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N105 pair15 v1 quad7 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N106 pair15 v1b quad7 vddq pmos_lvt l=20n nfin=4 $ 4 fins: full-scale step settles in 21 ns at ss

* tree level 3, bit v2
N107 quad0 v2b octet0 vss nmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N108 quad0 v2 octet0 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N109 quad1 v2 octet0 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N110 quad1 v2b octet0 vddq pmos_lvt l=20n nfin=4 $ 4 fins: full-scale step settles in 21 ns at ss
N111 quad2 v2b octet1 vss nmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N112 quad2 v2 octet1 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N113 quad3 v2 octet1 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N114 quad3 v2b octet1 vddq pmos_lvt l=20n nfin=4 $ 4 fins: full-scale step settles in 21 ns at ss
N115 quad4 v2b octet2 vss nmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N116 quad4 v2 octet2 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N117 quad5 v2 octet2 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N118 quad5 v2b octet2 vddq pmos_lvt l=20n nfin=4 $ 4 fins: full-scale step settles in 21 ns at ss
N119 quad6 v2b octet3 vss nmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N120 quad6 v2 octet3 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N121 quad7 v2 octet3 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N122 quad7 v2b octet3 vddq pmos_lvt l=20n nfin=4 $ 4 fins: full-scale step settles in 21 ns at ss

* tree level 4, bit v3
N123 octet0 v3b half0 vss nmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N124 octet0 v3 half0 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N125 octet1 v3 half0 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N126 octet1 v3b half0 vddq pmos_lvt l=20n nfin=4 $ 4 fins: full-scale step settles in 21 ns at ss
N127 octet2 v3b half1 vss nmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N128 octet2 v3 half1 vddq pmos_lvt l=20n nfin=4  $ 4 fins: full-scale step settles in 21 ns at ss
N129 octet3 v3 half1 vss nmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss
N130 octet3 v3b half1 vddq pmos_lvt l=20n nfin=4 $ 4 fins: full-scale step settles in 21 ns at ss

* tree level 5, bit v4
N131 half0 v4b vref vss nmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N132 half0 v4 vref vddq pmos_lvt l=20n nfin=4    $ 4 fins: full-scale step settles in 21 ns at ss
N133 half1 v4 vref vss nmos_lvt l=20n nfin=4     $ 4 fins: full-scale step settles in 21 ns at ss
N134 half1 v4b vref vddq pmos_lvt l=20n nfin=4   $ 4 fins: full-scale step settles in 21 ns at ss

* decap
C1 vref vss {200e-15*cscale}                     $ holds vref against CTLE gate kickback

* wire loads
Cw_v0b v0b vss {cwire*cscale}
Cw_v1b v1b vss {cwire*cscale}
Cw_v2b v2b vss {cwire*cscale}
Cw_v3b v3b vss {cwire*cscale}
Cw_v4b v4b vss {cwire*cscale}
Cw_tap0 tap0 vss {cwire*cscale}
Cw_tap1 tap1 vss {cwire*cscale}
Cw_tap2 tap2 vss {cwire*cscale}
Cw_tap3 tap3 vss {cwire*cscale}
Cw_tap4 tap4 vss {cwire*cscale}
Cw_tap5 tap5 vss {cwire*cscale}
Cw_tap6 tap6 vss {cwire*cscale}
Cw_tap7 tap7 vss {cwire*cscale}
Cw_tap8 tap8 vss {cwire*cscale}
Cw_tap9 tap9 vss {cwire*cscale}
Cw_tap10 tap10 vss {cwire*cscale}
Cw_tap11 tap11 vss {cwire*cscale}
Cw_tap12 tap12 vss {cwire*cscale}
Cw_tap13 tap13 vss {cwire*cscale}
Cw_tap14 tap14 vss {cwire*cscale}
Cw_tap15 tap15 vss {cwire*cscale}
Cw_tap16 tap16 vss {cwire*cscale}
Cw_tap17 tap17 vss {cwire*cscale}
Cw_tap18 tap18 vss {cwire*cscale}
Cw_tap19 tap19 vss {cwire*cscale}
Cw_tap20 tap20 vss {cwire*cscale}
Cw_tap21 tap21 vss {cwire*cscale}
Cw_tap22 tap22 vss {cwire*cscale}
Cw_tap23 tap23 vss {cwire*cscale}
Cw_tap24 tap24 vss {cwire*cscale}
Cw_tap25 tap25 vss {cwire*cscale}
Cw_tap26 tap26 vss {cwire*cscale}
Cw_tap27 tap27 vss {cwire*cscale}
Cw_tap28 tap28 vss {cwire*cscale}
Cw_tap29 tap29 vss {cwire*cscale}
Cw_tap30 tap30 vss {cwire*cscale}
Cw_tap31 tap31 vss {cwire*cscale}
Cw_pair0 pair0 vss {cwire*cscale}
Cw_pair1 pair1 vss {cwire*cscale}
Cw_pair2 pair2 vss {cwire*cscale}
Cw_pair3 pair3 vss {cwire*cscale}
Cw_pair4 pair4 vss {cwire*cscale}
Cw_pair5 pair5 vss {cwire*cscale}
Cw_pair6 pair6 vss {cwire*cscale}
Cw_pair7 pair7 vss {cwire*cscale}
Cw_pair8 pair8 vss {cwire*cscale}
Cw_pair9 pair9 vss {cwire*cscale}
Cw_pair10 pair10 vss {cwire*cscale}
Cw_pair11 pair11 vss {cwire*cscale}
Cw_pair12 pair12 vss {cwire*cscale}
Cw_pair13 pair13 vss {cwire*cscale}
Cw_pair14 pair14 vss {cwire*cscale}
Cw_pair15 pair15 vss {cwire*cscale}
Cw_quad0 quad0 vss {cwire*cscale}
Cw_quad1 quad1 vss {cwire*cscale}
Cw_quad2 quad2 vss {cwire*cscale}
Cw_quad3 quad3 vss {cwire*cscale}
Cw_quad4 quad4 vss {cwire*cscale}
Cw_quad5 quad5 vss {cwire*cscale}
Cw_quad6 quad6 vss {cwire*cscale}
Cw_quad7 quad7 vss {cwire*cscale}
Cw_octet0 octet0 vss {cwire*cscale}
Cw_octet1 octet1 vss {cwire*cscale}
Cw_octet2 octet2 vss {cwire*cscale}
Cw_octet3 octet3 vss {cwire*cscale}
Cw_half0 half0 vss {cwire*cscale}
Cw_half1 half1 vss {cwire*cscale}
Cw_vref vref vss {cwire*cscale}
.ends rx_vref

