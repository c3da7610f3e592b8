* ==============================================================================
* clk_div2.sp  TSPC divide-by-two with synchronised reset release
* ==============================================================================
* State toggles on every rising edge of ck. rstb low forces reset high at once
* and holds state, and so clk2, low. Release passes two TSPC flops on ck, so
* reset falls early in a ck high phase and the first clk2 pulse is full width.
* A TSPC stage does not regenerate, so a release close to a ck edge can leave
* one flop at a mid level for a whole phase; the second flop amplifies it
* before it reaches the divider.
.subckt clk_div2 ck rstb clk2 clk2b vdd vss
* first retiming flop, sync_first = not rstb sampled
N1 sync_first_pre_stack rstb vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: has the whole ck low phase to charge
N2 sync_first_pre ck sync_first_pre_stack vdd pmos_lvt l=20n nfin=1  $ 1 fin: least load on ck
N3 sync_first_pre rstb vss vss nmos_lvt l=20n nfin=1          $ 1 fin: has the whole ck low phase to discharge
N4 sync_first_eval ck vdd vdd pmos_lvt l=20n nfin=1            $ 1 fin: least load on ck
N5 sync_first_eval sync_first_pre sync_first_eval_stack vss nmos_lvt l=20n nfin=2  $ 2 fins: discharges well before ck falls
N6 sync_first_eval_stack ck vss vss nmos_lvt l=20n nfin=1      $ 1 fin: least load on ck
N7 sync_first sync_first_eval vdd vdd pmos_lvt l=20n nfin=1    $ 1 fin: drives one flop input
N8 sync_first ck sync_first_stack vss nmos_lvt l=20n nfin=1    $ 1 fin: least load on ck
N9 sync_first_stack sync_first_eval vss vss nmos_lvt l=20n nfin=1  $ 1 fin: drives one flop input
N10 sync_first rstb vdd vdd pmos_lvt l=20n nfin=1   $ 1 fin: holds sync_first high in reset, no ck needed
* second retiming flop, sync_second = rstb sampled twice
N11 sync_second_pre_stack sync_first vdd vdd pmos_lvt l=20n nfin=1  $ 1 fin: has the whole ck low phase to charge
N12 sync_second_pre ck sync_second_pre_stack vdd pmos_lvt l=20n nfin=1  $ 1 fin: least load on ck
N13 sync_second_pre sync_first vss vss nmos_lvt l=20n nfin=1       $ 1 fin: has the whole ck low phase to discharge
N14 sync_second_eval ck vdd vdd pmos_lvt l=20n nfin=1               $ 1 fin: least load on ck
N15 sync_second_eval sync_second_pre sync_second_eval_stack vss nmos_lvt l=20n nfin=2  $ 2 fins: discharges well before ck falls
N16 sync_second_eval_stack ck vss vss nmos_lvt l=20n nfin=1         $ 1 fin: least load on ck
N17 sync_second sync_second_eval vdd vdd pmos_lvt l=20n nfin=2      $ 2 fins: drives the reset gate
N18 sync_second ck sync_second_stack vss nmos_lvt l=20n nfin=1      $ 1 fin: least load on ck
N19 sync_second_stack sync_second_eval vss vss nmos_lvt l=20n nfin=1  $ 1 fin: falls only under reset
N20 sync_second sync_first vss vss nmos_lvt l=20n nfin=1  $ 1 fin: holds sync_second low in reset, off before it rises
* reset gate, high while rstb or the retimed rstb is low
N21 reset rstb reset_stack vss nmos_lvt l=20n nfin=2        $ 2 fins: reset falls early in the ck high phase
N22 reset_stack sync_second vss vss nmos_lvt l=20n nfin=2    $ 2 fins: reset falls early in the ck high phase
N23 reset rstb vdd vdd pmos_lvt l=20n nfin=2                $ 2 fins: reset rises as soon as rstb falls
N24 reset sync_second vdd vdd pmos_lvt l=20n nfin=2          $ 2 fins: reset rises as soon as rstb falls
* divider precharge stage, pre = not(state or reset) while ck is low
N25 pre_top reset vdd vdd pmos_lvt l=20n nfin=3          $ 3 fins: the three-high stack charges pre within the ck low phase
N26 pre_stack state pre_top vdd pmos_lvt l=20n nfin=3    $ 3 fins: the three-high stack charges pre within the ck low phase
N27 pre ck pre_stack vdd pmos_lvt l=20n nfin=3           $ 3 fins: the three-high stack charges pre within the ck low phase
N28 pre state vss vss nmos_lvt l=20n nfin=2              $ 2 fins: pre falls after eval has discharged
N29 pre reset vss vss nmos_lvt l=20n nfin=1              $ 1 fin: holds pre low in reset
* divider evaluate stage
N30 eval ck vdd vdd pmos_lvt l=20n nfin=2                $ 2 fins: precharges eval well within the ck low phase
N31 eval pre eval_stack vss nmos_lvt l=20n nfin=4        $ 4 fins: eval low before pre collapses
N32 eval_stack ck vss vss nmos_lvt l=20n nfin=4          $ 4 fins: eval low before pre collapses
* divider output stage, state = not eval while ck is high
N33 state_top reset vdd vdd pmos_lvt l=20n nfin=6         $ 6 fins: state rises through two PMOS as fast as it falls
N34 state eval state_top vdd pmos_lvt l=20n nfin=6        $ 6 fins: state rises through two PMOS as fast as it falls
N35 state ck state_stack vss nmos_lvt l=20n nfin=3        $ 3 fins: state fall matches its rise
N36 state_stack eval vss vss nmos_lvt l=20n nfin=3        $ 3 fins: state fall matches its rise
N37 state reset vss vss nmos_lvt l=20n nfin=1             $ 1 fin: holds state low in reset
* true output, two inverters
N38 state_bar state vss vss nmos_lvt l=20n nfin=3  $ 3 fins: fanout 4 into the clk2 driver
N39 state_bar state vdd vdd pmos_lvt l=20n nfin=4  $ 4 fins: equal rise and fall
N40 clk2 state_bar vss vss nmos_lvt l=20n nfin=12  $ 12 fins: demux and eight RTL clock pins
N41 clk2 state_bar vdd vdd pmos_lvt l=20n nfin=15  $ 15 fins: equal rise and fall
* complement output, pass gate then inverter to match the true path
N42 state_pass vdd state vss nmos_lvt l=20n nfin=1  $ 1 fin: delay of the state_bar inverter
N43 state_pass vss state vdd pmos_lvt l=20n nfin=2  $ 2 fins: pairs with N42
N44 clk2b state_pass vss vss nmos_lvt l=20n nfin=8  $ 8 fins: demux alone, within 3 ps of clk2
N45 clk2b state_pass vdd vdd pmos_lvt l=20n nfin=10  $ 10 fins: equal rise and fall
* wire loads
Cw_sync_first_pre_stack sync_first_pre_stack vss {cwire*cscale}
Cw_sync_first_pre sync_first_pre vss {cwire*cscale}
Cw_sync_first_eval sync_first_eval vss {cwire*cscale}
Cw_sync_first_eval_stack sync_first_eval_stack vss {cwire*cscale}
Cw_sync_first sync_first vss {cwire*cscale}
Cw_sync_first_stack sync_first_stack vss {cwire*cscale}
Cw_sync_second_pre_stack sync_second_pre_stack vss {cwire*cscale}
Cw_sync_second_pre sync_second_pre vss {cwire*cscale}
Cw_sync_second_eval sync_second_eval vss {cwire*cscale}
Cw_sync_second_eval_stack sync_second_eval_stack vss {cwire*cscale}
Cw_sync_second sync_second vss {cwire*cscale}
Cw_sync_second_stack sync_second_stack vss {cwire*cscale}
Cw_reset reset vss {cwire*cscale}
Cw_reset_stack reset_stack vss {cwire*cscale}
Cw_pre_top pre_top vss {cwire*cscale}
Cw_pre_stack pre_stack vss {cwire*cscale}
Cw_pre pre vss {cwire*cscale}
Cw_eval eval vss {cwire*cscale}
Cw_eval_stack eval_stack vss {cwire*cscale}
Cw_state_top state_top vss {cwire*cscale}
Cw_state state vss {cwire*cscale}
Cw_state_stack state_stack vss {cwire*cscale}
Cw_state_bar state_bar vss {cwire*cscale}
Cw_state_pass state_pass vss {cwire*cscale}
Cw_clk2 clk2 vss {cwire*cscale}
Cw_clk2b clk2b vss {cwire*cscale}
.ends clk_div2
