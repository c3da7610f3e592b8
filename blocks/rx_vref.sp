* ==============================================================================
* rx_vref.sp  5-bit resistor-string Vref DAC
* ==============================================================================
* The string runs from 0.68 to 0.76 of vddq in 31 equal steps of about 1.8 mV.
* A binary tree of transmission gates, v0 nearest the string, picks one tap,
* so the output is monotonic by construction. vref draws no DC current; the
* tree and the string only set how fast the decap settles after a code change.

.subckt rx_vref vref vddq vss v0 v1 v2 v3 v4

* code inverters, static code, so their drive is not timed
xcode0 v0 v0_b vddq vss rx_vref_inverter
xcode1 v1 v1_b vddq vss rx_vref_inverter
xcode2 v2 v2_b vddq vss rx_vref_inverter
xcode3 v3 v3_b vddq vss rx_vref_inverter
xcode4 v4 v4_b vddq vss rx_vref_inverter

* string, each step 0.08/31 of it and one code step
Rbottom vss   tap0  {13600*rscale}  $ 0.68 of the 20 kohm string
Rstep1  tap0  tap1  {51.613*rscale}
Rstep2  tap1  tap2  {51.613*rscale}
Rstep3  tap2  tap3  {51.613*rscale}
Rstep4  tap3  tap4  {51.613*rscale}
Rstep5  tap4  tap5  {51.613*rscale}
Rstep6  tap5  tap6  {51.613*rscale}
Rstep7  tap6  tap7  {51.613*rscale}
Rstep8  tap7  tap8  {51.613*rscale}
Rstep9  tap8  tap9  {51.613*rscale}
Rstep10 tap9  tap10 {51.613*rscale}
Rstep11 tap10 tap11 {51.613*rscale}
Rstep12 tap11 tap12 {51.613*rscale}
Rstep13 tap12 tap13 {51.613*rscale}
Rstep14 tap13 tap14 {51.613*rscale}
Rstep15 tap14 tap15 {51.613*rscale}
Rstep16 tap15 tap16 {51.613*rscale}
Rstep17 tap16 tap17 {51.613*rscale}
Rstep18 tap17 tap18 {51.613*rscale}
Rstep19 tap18 tap19 {51.613*rscale}
Rstep20 tap19 tap20 {51.613*rscale}
Rstep21 tap20 tap21 {51.613*rscale}
Rstep22 tap21 tap22 {51.613*rscale}
Rstep23 tap22 tap23 {51.613*rscale}
Rstep24 tap23 tap24 {51.613*rscale}
Rstep25 tap24 tap25 {51.613*rscale}
Rstep26 tap25 tap26 {51.613*rscale}
Rstep27 tap26 tap27 {51.613*rscale}
Rstep28 tap27 tap28 {51.613*rscale}
Rstep29 tap28 tap29 {51.613*rscale}
Rstep30 tap29 tap30 {51.613*rscale}
Rstep31 tap30 tap31 {51.613*rscale}
Rtop    tap31 vddq  {4800*rscale}   $ 0.24 of the string

* tree level 1, bit v0
xpair0  tap0  tap1  pair0  v0 v0_b vddq vss rx_vref_switch
xpair1  tap2  tap3  pair1  v0 v0_b vddq vss rx_vref_switch
xpair2  tap4  tap5  pair2  v0 v0_b vddq vss rx_vref_switch
xpair3  tap6  tap7  pair3  v0 v0_b vddq vss rx_vref_switch
xpair4  tap8  tap9  pair4  v0 v0_b vddq vss rx_vref_switch
xpair5  tap10 tap11 pair5  v0 v0_b vddq vss rx_vref_switch
xpair6  tap12 tap13 pair6  v0 v0_b vddq vss rx_vref_switch
xpair7  tap14 tap15 pair7  v0 v0_b vddq vss rx_vref_switch
xpair8  tap16 tap17 pair8  v0 v0_b vddq vss rx_vref_switch
xpair9  tap18 tap19 pair9  v0 v0_b vddq vss rx_vref_switch
xpair10 tap20 tap21 pair10 v0 v0_b vddq vss rx_vref_switch
xpair11 tap22 tap23 pair11 v0 v0_b vddq vss rx_vref_switch
xpair12 tap24 tap25 pair12 v0 v0_b vddq vss rx_vref_switch
xpair13 tap26 tap27 pair13 v0 v0_b vddq vss rx_vref_switch
xpair14 tap28 tap29 pair14 v0 v0_b vddq vss rx_vref_switch
xpair15 tap30 tap31 pair15 v0 v0_b vddq vss rx_vref_switch

* tree level 2, bit v1
xquad0 pair0  pair1  quad0 v1 v1_b vddq vss rx_vref_switch
xquad1 pair2  pair3  quad1 v1 v1_b vddq vss rx_vref_switch
xquad2 pair4  pair5  quad2 v1 v1_b vddq vss rx_vref_switch
xquad3 pair6  pair7  quad3 v1 v1_b vddq vss rx_vref_switch
xquad4 pair8  pair9  quad4 v1 v1_b vddq vss rx_vref_switch
xquad5 pair10 pair11 quad5 v1 v1_b vddq vss rx_vref_switch
xquad6 pair12 pair13 quad6 v1 v1_b vddq vss rx_vref_switch
xquad7 pair14 pair15 quad7 v1 v1_b vddq vss rx_vref_switch

* tree level 3, bit v2
xoctet0 quad0 quad1 octet0 v2 v2_b vddq vss rx_vref_switch
xoctet1 quad2 quad3 octet1 v2 v2_b vddq vss rx_vref_switch
xoctet2 quad4 quad5 octet2 v2 v2_b vddq vss rx_vref_switch
xoctet3 quad6 quad7 octet3 v2 v2_b vddq vss rx_vref_switch

* tree level 4, bit v3
xhalf0 octet0 octet1 half0 v3 v3_b vddq vss rx_vref_switch
xhalf1 octet2 octet3 half1 v3 v3_b vddq vss rx_vref_switch

* tree level 5, bit v4
xvref half0 half1 vref v4 v4_b vddq vss rx_vref_switch

* decap
Cdecap vref vss {200e-15*cscale}  $ holds vref against CTLE gate kickback

* wire loads
Cw_v0_b   v0_b   vss {cwire*cscale}
Cw_v1_b   v1_b   vss {cwire*cscale}
Cw_v2_b   v2_b   vss {cwire*cscale}
Cw_v3_b   v3_b   vss {cwire*cscale}
Cw_v4_b   v4_b   vss {cwire*cscale}
Cw_tap0   tap0   vss {cwire*cscale}
Cw_tap1   tap1   vss {cwire*cscale}
Cw_tap2   tap2   vss {cwire*cscale}
Cw_tap3   tap3   vss {cwire*cscale}
Cw_tap4   tap4   vss {cwire*cscale}
Cw_tap5   tap5   vss {cwire*cscale}
Cw_tap6   tap6   vss {cwire*cscale}
Cw_tap7   tap7   vss {cwire*cscale}
Cw_tap8   tap8   vss {cwire*cscale}
Cw_tap9   tap9   vss {cwire*cscale}
Cw_tap10  tap10  vss {cwire*cscale}
Cw_tap11  tap11  vss {cwire*cscale}
Cw_tap12  tap12  vss {cwire*cscale}
Cw_tap13  tap13  vss {cwire*cscale}
Cw_tap14  tap14  vss {cwire*cscale}
Cw_tap15  tap15  vss {cwire*cscale}
Cw_tap16  tap16  vss {cwire*cscale}
Cw_tap17  tap17  vss {cwire*cscale}
Cw_tap18  tap18  vss {cwire*cscale}
Cw_tap19  tap19  vss {cwire*cscale}
Cw_tap20  tap20  vss {cwire*cscale}
Cw_tap21  tap21  vss {cwire*cscale}
Cw_tap22  tap22  vss {cwire*cscale}
Cw_tap23  tap23  vss {cwire*cscale}
Cw_tap24  tap24  vss {cwire*cscale}
Cw_tap25  tap25  vss {cwire*cscale}
Cw_tap26  tap26  vss {cwire*cscale}
Cw_tap27  tap27  vss {cwire*cscale}
Cw_tap28  tap28  vss {cwire*cscale}
Cw_tap29  tap29  vss {cwire*cscale}
Cw_tap30  tap30  vss {cwire*cscale}
Cw_tap31  tap31  vss {cwire*cscale}
Cw_pair0  pair0  vss {cwire*cscale}
Cw_pair1  pair1  vss {cwire*cscale}
Cw_pair2  pair2  vss {cwire*cscale}
Cw_pair3  pair3  vss {cwire*cscale}
Cw_pair4  pair4  vss {cwire*cscale}
Cw_pair5  pair5  vss {cwire*cscale}
Cw_pair6  pair6  vss {cwire*cscale}
Cw_pair7  pair7  vss {cwire*cscale}
Cw_pair8  pair8  vss {cwire*cscale}
Cw_pair9  pair9  vss {cwire*cscale}
Cw_pair10 pair10 vss {cwire*cscale}
Cw_pair11 pair11 vss {cwire*cscale}
Cw_pair12 pair12 vss {cwire*cscale}
Cw_pair13 pair13 vss {cwire*cscale}
Cw_pair14 pair14 vss {cwire*cscale}
Cw_pair15 pair15 vss {cwire*cscale}
Cw_quad0  quad0  vss {cwire*cscale}
Cw_quad1  quad1  vss {cwire*cscale}
Cw_quad2  quad2  vss {cwire*cscale}
Cw_quad3  quad3  vss {cwire*cscale}
Cw_quad4  quad4  vss {cwire*cscale}
Cw_quad5  quad5  vss {cwire*cscale}
Cw_quad6  quad6  vss {cwire*cscale}
Cw_quad7  quad7  vss {cwire*cscale}
Cw_octet0 octet0 vss {cwire*cscale}
Cw_octet1 octet1 vss {cwire*cscale}
Cw_octet2 octet2 vss {cwire*cscale}
Cw_octet3 octet3 vss {cwire*cscale}
Cw_half0  half0  vss {cwire*cscale}
Cw_half1  half1  vss {cwire*cscale}
Cw_vref   vref   vss {cwire*cscale}

.ends rx_vref

* One node of the tree: low to out while bit is low, high to out while it is
* high. 4 fins a device: a full-scale step settles in 21 ns at ss.
.subckt rx_vref_switch low high out bit bit_b vddq vss
Nlow_n  low  bit_b out vss  nmos_lvt l=20n nfin=4
Nlow_p  low  bit   out vddq pmos_lvt l=20n nfin=4
Nhigh_n high bit   out vss  nmos_lvt l=20n nfin=4
Nhigh_p high bit_b out vddq pmos_lvt l=20n nfin=4
.ends rx_vref_switch

* Code inverter on vddq, 2 fins a device
.subckt rx_vref_inverter in out vddq vss
Nup   out in vddq vddq pmos_lvt l=20n nfin=2
Ndown out in vss  vss  nmos_lvt l=20n nfin=2
.ends rx_vref_inverter
