* ==============================================================================
* clk_div2.sp  TSPC divide-by-two with synchronised reset release
* ==============================================================================
* State toggles on every rising edge of ck. rst_b low forces reset high at once
* and holds state, and so clk2, low. Release passes two TSPC flops on ck, so
* reset falls early in a ck high phase and the first clk2 pulse is full width.
* A TSPC stage does not regenerate, so a release close to a ck edge can leave
* one flop at a mid level for a whole phase; the second flop amplifies it
* before it reaches the divider.

.subckt clk_div2 ck rst_b clk2 clk2_b vdd vss

* first retiming flop, sync_first = not rst_b sampled
xfirst rst_b sync_first ck vdd vss clk_div2_flop fins_p=1  $ drives one flop input

* 1 fin: holds sync_first high in reset, no ck needed
Nfirst_reset sync_first rst_b vdd vdd pmos_lvt l=20n nfin=1

* second retiming flop, sync_second = rst_b sampled twice
xsecond sync_first sync_second ck vdd vss clk_div2_flop fins_p=2  $ drives the reset gate

* 1 fin: holds sync_second low in reset
Nsecond_reset sync_second sync_first vss vss nmos_lvt l=20n nfin=1

* reset gate, high while rst_b or the retimed rst_b is low, 2 fins a device:
* reset rises as soon as rst_b falls and falls early in the ck high phase
Nreset_n      reset       rst_b       reset_stack vss nmos_lvt l=20n nfin=2
Nreset_sync_n reset_stack sync_second vss         vss nmos_lvt l=20n nfin=2
Nreset_p      reset       rst_b       vdd         vdd pmos_lvt l=20n nfin=2
Nreset_sync_p reset       sync_second vdd         vdd pmos_lvt l=20n nfin=2

* divider precharge stage, precharge = not(state or reset) while ck is low
* The three-high PMOS stack has 3 fins a device to charge precharge within the
* ck low phase. The 2-fin NMOS lets precharge fall after evaluate has
* discharged, and the 1-fin NMOS holds it low in reset.
Nprecharge_reset_p precharge_top   reset vdd             vdd pmos_lvt l=20n nfin=3
Nprecharge_state_p precharge_stack state precharge_top   vdd pmos_lvt l=20n nfin=3
Nprecharge_clock   precharge       ck    precharge_stack vdd pmos_lvt l=20n nfin=3
Nprecharge_state_n precharge       state vss             vss nmos_lvt l=20n nfin=2
Nprecharge_reset_n precharge       reset vss             vss nmos_lvt l=20n nfin=1

* divider evaluate stage, 2 fins up: evaluate precharged within the ck low
* phase; 4 fins down: evaluate low before precharge collapses
Nevaluate_clock_p evaluate       ck        vdd            vdd pmos_lvt l=20n nfin=2
Nevaluate_input   evaluate       precharge evaluate_stack vss nmos_lvt l=20n nfin=4
Nevaluate_clock_n evaluate_stack ck        vss            vss nmos_lvt l=20n nfin=4

* divider output stage, state = not evaluate while ck is high
* 6 fins up: state rises through two PMOS as fast as it falls. 3 fins down:
* its fall matches its rise. The 1-fin NMOS holds state low in reset.
Nstate_reset_p state_top   reset    vdd         vdd pmos_lvt l=20n nfin=6
Nstate_p       state       evaluate state_top   vdd pmos_lvt l=20n nfin=6
Nstate_clock   state       ck       state_stack vss nmos_lvt l=20n nfin=3
Nstate_n       state_stack evaluate vss         vss nmos_lvt l=20n nfin=3
Nstate_reset_n state       reset    vss         vss nmos_lvt l=20n nfin=1

* true output, two inverters; the second drives the demux and eight RTL clock pins
xstate_b state   state_b vdd vss clk_div2_inverter fins_n=3  fins_p=4  $ fanout 4
xclk2    state_b clk2    vdd vss clk_div2_inverter fins_n=12 fins_p=15  $ within 2.7 ps of clk2_b

* complement output, pass gate then inverter to match the true path
* The 1/2-fin pass gate has the delay of the xstate_b inverter, and xclk2_b
* drives the demux alone, within 3 ps of clk2.
Npass_n state_pass vdd state vss nmos_lvt l=20n nfin=1
Npass_p state_pass vss state vdd pmos_lvt l=20n nfin=2

xclk2_b state_pass clk2_b vdd vss clk_div2_inverter fins_n=8 fins_p=10

* wire loads
Cw_sync_first      sync_first      vss {cwire*cscale}
Cw_sync_second     sync_second     vss {cwire*cscale}
Cw_reset           reset           vss {cwire*cscale}
Cw_reset_stack     reset_stack     vss {cwire*cscale}
Cw_precharge_top   precharge_top   vss {cwire*cscale}
Cw_precharge_stack precharge_stack vss {cwire*cscale}
Cw_precharge       precharge       vss {cwire*cscale}
Cw_evaluate        evaluate        vss {cwire*cscale}
Cw_evaluate_stack  evaluate_stack  vss {cwire*cscale}
Cw_state_top       state_top       vss {cwire*cscale}
Cw_state           state           vss {cwire*cscale}
Cw_state_stack     state_stack     vss {cwire*cscale}
Cw_state_b         state_b         vss {cwire*cscale}
Cw_state_pass      state_pass      vss {cwire*cscale}
Cw_clk2            clk2            vss {cwire*cscale}
Cw_clk2_b          clk2_b          vss {cwire*cscale}

.ends clk_div2

* One TSPC flop taking in on the rising edge of ck, output inverted. Devices
* on ck have 1 fin for the least load on it. The precharge stage has the
* whole ck low phase to charge or discharge and takes 1 fin, and the 2-fin
* evaluate device discharges well before ck falls. The 1-fin output NMOS
* drives one flop input, or falls only in reset.
.subckt clk_div2_flop in out ck vdd vss params: fins_p=1
Nprecharge_input  precharge_stack in        vdd             vdd pmos_lvt l=20n nfin=1
Nprecharge_clock  precharge       ck        precharge_stack vdd pmos_lvt l=20n nfin=1
Nprecharge_n      precharge       in        vss             vss nmos_lvt l=20n nfin=1
Nevaluate_clock_p evaluate        ck        vdd             vdd pmos_lvt l=20n nfin=1
Nevaluate_input   evaluate        precharge evaluate_stack  vss nmos_lvt l=20n nfin=2
Nevaluate_clock_n evaluate_stack  ck        vss             vss nmos_lvt l=20n nfin=1
Noutput_p         out             evaluate  vdd             vdd pmos_lvt l=20n nfin={fins_p}
Noutput_clock     out             ck        output_stack    vss nmos_lvt l=20n nfin=1
Noutput_n         output_stack    evaluate  vss             vss nmos_lvt l=20n nfin=1

* wire loads
Cw_precharge_stack precharge_stack vss {cwire*cscale}
Cw_precharge       precharge       vss {cwire*cscale}
Cw_evaluate        evaluate        vss {cwire*cscale}
Cw_evaluate_stack  evaluate_stack  vss {cwire*cscale}
Cw_output_stack    output_stack    vss {cwire*cscale}

.ends clk_div2_flop

* Inverter; each PMOS is sized for equal rise and fall
.subckt clk_div2_inverter in out vdd vss params: fins_n=1 fins_p=1
Ndown out in vss vss nmos_lvt l=20n nfin={fins_n}
Nup   out in vdd vdd pmos_lvt l=20n nfin={fins_p}
.ends clk_div2_inverter
