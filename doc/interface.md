# gisdq logic boundary timing

## 1. Boundary

The slice hands the routed logic eight 2 Gb/s read streams and takes eight write streams from it. Each direction runs on the 2 GHz clock of its own clk_div2, which leaves the slice as rx_clk2 or tx_clk2 and enters the logic as its serial clock. The ports at the boundary are listed below.

| Slice port | Logic port | Direction | Timing at the slice |
|---|---|---|---|
| q0..q7 | rx_stream_i | slice to logic | change after rx_clk2 falls, captured on the next rising edge |
| rx_clk2 | clk_rx_serial_i | slice to logic | divided from ck0 of the read clock |
| t0..t7 | tx_stream_o | logic to slice | launched on the rising edge of tx_clk2; tx_mux84 takes t0..t3 on the falling edge and t4..t7 on the next rising edge |
| tx_clk2 | clk_tx_serial_i | slice to logic | divided from ck0 of the write clock |

## 2. Measurement

The interface bench (benches/interface.py, `signoff sim signoff/gisdq.toml interface --corner C --out build/interface-C`) measures both windows on the schematic at the corner it runs at. Every time is taken at vdd/2 on the ports of section 1.

On the read side, rx_retime, clk_div2 and rx_demux run behind the four clk_buf with the real clock sources and the wire loads of rx_top. d0..d3 come from kit buffers, q0..q7 drive the D pins of eight DFFHQNx1 flip-flops, and rx_clk2 drives one BUFx2 as the root of the logic's clock tree. Every q toggles once a clk2 period, half of them rising while the others fall, and each change is timed from the falling edge before it.

On the write side, tx_top drives the bench DRAM input, t0..t7 come from kit buffers and tx_clk2 drives one BUFx2. In each tx_clk2 period every t line moves once against its capture edge. A trial passes when the serialiser stream carries the bit halfway through its slot, behind the retiming flop, so a late or unsettled capture fails as well as a wrong one. A coarse sweep from -48 to +16 ps in 8 ps steps brackets the setup and the hold of each line, each offset with a rising and then a falling edge. A fine run fills each bracket in 2 ps steps, and the walk from the passing end stops at the first failure. Setup and hold are the worst of both edge directions and of the four lines of each half word, so they are resolved to one fine step and err towards the larger window.

## 3. Windows

The windows measured at each corner are listed below. All figures are schematic, from the runs build/interface-tt, build/interface-ss and build/interface-ff. Delays count from the rising edge of clk2 before the falling edge that launches the change, and a negative hold allows a change before the edge.

| Figure | tt | ss | ff | Unit |
|---|---|---|---|---|
| rx_clk2 high time | 247.5 | 245.7 | 248.5 | ps |
| q0..q7 change after rx_clk2 falls, earliest | 14.0 | 19.5 | 10.8 | ps |
| q0..q7 change after rx_clk2 falls, latest | 14.8 | 19.8 | 11.7 | ps |
| q0..q7 delay from the rising edge, min | 261.5 | 265.2 | 259.3 | ps |
| q0..q7 delay from the rising edge, max | 262.4 | 265.8 | 260.2 | ps |
| q0..q7 setup left to the capture edge | 237.6 | 234.5 | 239.8 | ps |
| tx_clk2 high time | 247.4 | 245.5 | 248.5 | ps |
| t0..t3 setup to the falling edge | 14.1 | 20.1 | 12.0 | ps |
| t0..t3 hold from the falling edge | -8.1 | -11.7 | -5.6 | ps |
| t4..t7 setup to the rising edge | 12.5 | 17.8 | 10.3 | ps |
| t4..t7 hold from the rising edge | -10.2 | -14.1 | -8.1 | ps |
| t0..t7 stable from, before the rising edge | 266.7 | 274.7 | 263.5 | ps |
| t0..t7 stable until, after the rising edge | -10.2 | -14.1 | -8.1 | ps |
| Trials of each t line | 24 | 30 | 30 | |
| CPU time of the bench | 186 | 203 | 269 | s |

The q changes come 5 ps or more earlier than the 25 ps of the plan. At ss a falling edge on t0..t3 needs about 6 ps more setup than a rising one (doc/notes/interface-edge-direction.md).

## 4. Flow constraints

`make interface` runs the bench at ss and ff and then scripts/write_interface_sdc.py, which writes flow/interface_timing.sdc. flow/gisdq_logic.sdc sources that file and defines rx_clk2 and tx_clk2 on the logic's clock ports, so the propagated latency of the logic's clock tree is timed against the delays. Each max is the larger of the two runs and each min the smaller. The delays written from the runs of section 3 are listed below.

| Constraint | Port | Value | Run |
|---|---|---|---|
| set_input_delay -max, against rx_clk2 | rx_stream_i[*] | 265.8 ps | build/interface-ss |
| set_input_delay -min, against rx_clk2 | rx_stream_i[*] | 259.3 ps | build/interface-ff |
| set_output_delay -max, against tx_clk2 | tx_stream_o[*] | 274.7 ps | build/interface-ss |
| set_output_delay -min, against tx_clk2 | tx_stream_o[*] | 8.1 ps | build/interface-ff |

The output delay holds both halves of the word in one window around the rising edge. Its max is the low time of tx_clk2 plus the setup of t0..t3, and its min is the hold of t4..t7 with its sign turned. The logic therefore has 225 ps at ss from the rising edge of tx_clk2, less its clock-tree delay, to launch t0..t7 through its flip-flops and buffers.

## 5. Lane at the same timing

The lane (benches/lane.py) launches t0..t7 from eight DFFHQNx1 flip-flops, each followed by a BUFx2, and captures q0..q7 in eight more. Each group is clocked from its clk2 port through a chain of three BUFx2, the last driving all eight flops, in place of the routed clock tree. The routed logic reports an insertion delay of 59 to 78 ps at its slow corner and 30 to 39 ps at its fast corner on rx_clk2 and tx_clk2 (build/flow/clock_latency.txt, routed logic, from `make flow`). The chain's delays in the lane runs are listed below, with the lane's figures at the boundary, all schematic.

| Figure | tt | ss | Unit |
|---|---|---|---|
| Launch chain delay, rising and falling | 54.4, 55.4 | 74.5, 78.6 | ps |
| Capture chain delay, rising and falling | 53.1, 57.2 | 72.4, 81.0 | ps |
| Read errors in bits compared | 0 in 144 | 0 in 144 | |
| Write errors in bits compared | 0 in 137 | 0 in 136 | |
| Write launch margin at the launch flops | 106.8 | 75.8 | ps |
| Write eye height at the DRAM input | 55.4 | 29.4 | mV |
| Write eye width at the DRAM input | 0.511 | 0.403 | UI |
| CPU time of the lane | 987 | 949 | s |

The runs are build/interface-lane-tt and build/interface-lane-ss (`signoff sim signoff/gisdq.toml lane --corner C --out build/interface-lane-C`). The lane was not run at ff with the chain. At tt q0..q7 change 208 ps after the rising clock edge at the capture flops and 291 ps before the next one, from the delays of section 3 and the capture chain's rising delay. The D changes of the launch flops follow their clock by the chain's tt delay, so at ss the launch margin loses the 21 ps by which the chain is slower.
