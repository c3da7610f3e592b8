* ==============================================================================
* rx_slicer.sp  StrongARM slicer with charge-kick threshold trim
* ==============================================================================
* Each trim bit has one plate a side, and its capacitor weight is 2^b units of
* 4.8 aF. A plate follows the plate clock rise or fall when evaluation starts.
* The kick trim steepens towards the end codes, most where slow devices at 0 C
* give it its widest range. 4.8 aF units hold every end step within 3.8 mV
* at every crossing of supply and temperature, and keep about 205 mV of range
* either side at ff, 105 C and 0.665 V (doc/notes/sampler-trim-end-step.md).
* A set bit lifts integration_p and drops integration_n, so codes above 128
* raise the threshold. rise passes ck through an always-on transmission gate
* and fall inverts it, so rising and falling plates move together and the
* integration nodes see no common-mode kick at any code.

.subckt rx_slicer in_p in_n ck c0 c1 c2 c3 c4 c5 c6 c7 q q_b vdd vss

* input pair and clocked tail
Ntail    tail          ck   vss  vss nmos_lvt  l=20n nfin=12  $ 12 fins: 5 mV in 69 ps, ss 0.3 fF
Ninput_p integration_p in_p tail vss nmos_slvt l=20n nfin=3   $ 3 fins: kickback within 3 mV at ss
Ninput_n integration_n in_n tail vss nmos_slvt l=20n nfin=3   $ matches Ninput_p

* The neutralising pair couples each integration node onto the opposite
* input as the input pair's drain-gate capacitance couples it onto its own,
* so that a partner slicer's decision moves the held difference less.
Cneutral_p integration_p in_n {0.075e-15*cscale}  $ kickback 1.7 mV at ss, 3 mV allowed
Cneutral_n integration_n in_p {0.075e-15*cscale}  $ matches Cneutral_p

* cross-coupled latch, 3 fins a device: the 5 mV decision 2 ps faster at ss with wire loads doubled
Nlatch_p_down latch_p latch_n integration_p vss nmos_lvt l=20n nfin=3
Nlatch_n_down latch_n latch_p integration_n vss nmos_lvt l=20n nfin=3
Nlatch_p_up   latch_p latch_n vdd           vdd pmos_lvt l=20n nfin=3
Nlatch_n_up   latch_n latch_p vdd           vdd pmos_lvt l=20n nfin=3

* precharge while ck is low, at ss with wire loads doubled: 2 fins bring the latch nodes
* within 10 % of vdd in 42 ps of the 127 ps low phase, 4 fins the integration nodes in 56 ps
Nprecharge_latch_p       latch_p       ck vdd vdd pmos_lvt l=20n nfin=2
Nprecharge_latch_n       latch_n       ck vdd vdd pmos_lvt l=20n nfin=2
Nprecharge_integration_p integration_p ck vdd vdd pmos_lvt l=20n nfin=4
Nprecharge_integration_n integration_n ck vdd vdd pmos_lvt l=20n nfin=4

* set-reset latch, q high when latch_p falls
* latch_p and latch_n drive the lower NMOS of each stack so that their load
* does not depend on the stored state, which would otherwise show as hysteresis.
Nset_drive    q         latch_p vdd       vdd pmos_lvt l=20n nfin=2  $ 2 fins: drives the mux input
Nset_hold     q         q_b     vdd       vdd pmos_lvt l=20n nfin=1  $ 1 fin: holding only
Nset_top      q         q_b     q_stack   vss nmos_lvt l=20n nfin=2  $ 2 fins: stack of two
Nset_bottom   q_stack   latch_p vss       vss nmos_lvt l=20n nfin=2  $ 2 fins: stack of two
Nreset_drive  q_b       latch_n vdd       vdd pmos_lvt l=20n nfin=2  $ matches Nset_drive
Nreset_hold   q_b       q       vdd       vdd pmos_lvt l=20n nfin=1  $ matches Nset_hold
Nreset_top    q_b       q       q_b_stack vss nmos_lvt l=20n nfin=2  $ matches Nset_top
Nreset_bottom q_b_stack latch_n vss       vss nmos_lvt l=20n nfin=2  $ matches Nset_bottom

* plate clocks
* The inverter's 16-fin PMOS drives one plate a bit, and its NMOS pairs with
* it. The gate on rise is sized with that PMOS, so both plate clocks move together.
* With 8 fins the plates were still moving when the latch engaged, so doubled
* wire loads took a quarter of the trim range. With 16 fins and 4.8 aF units
* doubled wire loads leave 182 to 193 mV.
xfall ck fall vdd vss rx_slicer_inverter fins_n=12 fins_p=16

Nrise_n rise vdd ck vss nmos_lvt l=20n nfin=16
Nrise_p rise vss ck vdd pmos_lvt l=20n nfin=16

* code complements, static
xcode0 c0 code0_b vdd vss rx_slicer_inverter
xcode1 c1 code1_b vdd vss rx_slicer_inverter
xcode2 c2 code2_b vdd vss rx_slicer_inverter
xcode3 c3 code3_b vdd vss rx_slicer_inverter
xcode4 c4 code4_b vdd vss rx_slicer_inverter
xcode5 c5 code5_b vdd vss rx_slicer_inverter
xcode6 c6 code6_b vdd vss rx_slicer_inverter
xcode7 c7 code7_b vdd vss rx_slicer_inverter

* trim plates on integration_p, rising with a set bit
xplate_p0 integration_p rise fall c0 code0_b vdd vss rx_slicer_plate fins=1 trim=4.8e-18    pad=148.8e-18
xplate_p1 integration_p rise fall c1 code1_b vdd vss rx_slicer_plate fins=1 trim=9.6e-18    pad=144e-18
xplate_p2 integration_p rise fall c2 code2_b vdd vss rx_slicer_plate fins=1 trim=19.2e-18   pad=134.4e-18
xplate_p3 integration_p rise fall c3 code3_b vdd vss rx_slicer_plate fins=1 trim=38.4e-18   pad=115.2e-18
xplate_p4 integration_p rise fall c4 code4_b vdd vss rx_slicer_plate fins=1 trim=76.8e-18   pad=76.8e-18
xplate_p5 integration_p rise fall c5 code5_b vdd vss rx_slicer_plate fins=1 trim=153.6e-18  pad=0
xplate_p6 integration_p rise fall c6 code6_b vdd vss rx_slicer_plate fins=2 trim=307.2e-18  pad=0
xplate_p7 integration_p rise fall c7 code7_b vdd vss rx_slicer_plate fins=4 trim=614.4e-18  pad=0

* trim plates on integration_n, falling with a set bit
xplate_n0 integration_n rise fall code0_b c0 vdd vss rx_slicer_plate fins=1 trim=4.8e-18    pad=148.8e-18
xplate_n1 integration_n rise fall code1_b c1 vdd vss rx_slicer_plate fins=1 trim=9.6e-18    pad=144e-18
xplate_n2 integration_n rise fall code2_b c2 vdd vss rx_slicer_plate fins=1 trim=19.2e-18   pad=134.4e-18
xplate_n3 integration_n rise fall code3_b c3 vdd vss rx_slicer_plate fins=1 trim=38.4e-18   pad=115.2e-18
xplate_n4 integration_n rise fall code4_b c4 vdd vss rx_slicer_plate fins=1 trim=76.8e-18   pad=76.8e-18
xplate_n5 integration_n rise fall code5_b c5 vdd vss rx_slicer_plate fins=1 trim=153.6e-18  pad=0
xplate_n6 integration_n rise fall code6_b c6 vdd vss rx_slicer_plate fins=2 trim=307.2e-18  pad=0
xplate_n7 integration_n rise fall code7_b c7 vdd vss rx_slicer_plate fins=4 trim=614.4e-18  pad=0

* wire loads
Cw_tail          tail          vss {cwire*cscale}
Cw_integration_p integration_p vss {cwire*cscale}
Cw_integration_n integration_n vss {cwire*cscale}
Cw_latch_p       latch_p       vss {cwire*cscale}
Cw_latch_n       latch_n       vss {cwire*cscale}
Cw_q             q             vss {cwire*cscale}
Cw_q_b           q_b           vss {cwire*cscale}
Cw_q_stack       q_stack       vss {cwire*cscale}
Cw_q_b_stack     q_b_stack     vss {cwire*cscale}
Cw_fall          fall          vss {cwire*cscale}
Cw_rise          rise          vss {cwire*cscale}
Cw_code0_b       code0_b       vss {cwire*cscale}
Cw_code1_b       code1_b       vss {cwire*cscale}
Cw_code2_b       code2_b       vss {cwire*cscale}
Cw_code3_b       code3_b       vss {cwire*cscale}
Cw_code4_b       code4_b       vss {cwire*cscale}
Cw_code5_b       code5_b       vss {cwire*cscale}
Cw_code6_b       code6_b       vss {cwire*cscale}
Cw_code7_b       code7_b       vss {cwire*cscale}

.ends rx_slicer

* One trim plate and its capacitor. The plate follows rise while up is high,
* else fall. Every plate carries 153.6 aF of trim and pad a fin, and the wire
* load of cwire a fin on top, so that all plates move with one waveform and a
* bit's kick is set by its capacitor alone; the (fins - 1) extra wire loads
* keep that true when cwire changes.
.subckt rx_slicer_plate node rise fall up up_b vdd vss params: fins=1 trim=4.8e-18 pad=0
Nrise_n plate up   rise vss nmos_lvt l=20n nfin={fins}  $ 1 fin a 153.6 aF: one time constant for all
Nrise_p plate up_b rise vdd pmos_lvt l=20n nfin={fins}  $ as Nrise_n
Nfall_n plate up_b fall vss nmos_lvt l=20n nfin={fins}  $ as Nrise_n
Nfall_p plate up   fall vdd pmos_lvt l=20n nfin={fins}  $ as Nrise_n

Ctrim    node  plate {trim*cscale}
Cpad     plate vss   {(pad + (fins - 1)*cwire)*cscale}
Cw_plate plate vss   {cwire*cscale}
.ends rx_slicer_plate

* Inverter, 1 fin a side unless given: the code complements are static, so
* their drive is not timed
.subckt rx_slicer_inverter in out vdd vss params: fins_n=1 fins_p=1
Nup   out in vdd vdd pmos_lvt l=20n nfin={fins_p}
Ndown out in vss vss nmos_lvt l=20n nfin={fins_n}
.ends rx_slicer_inverter
