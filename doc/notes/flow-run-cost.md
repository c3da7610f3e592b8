# gisdq_logic: flow run cost

## 1. What was run

The flow bench was planned at 10 CPU minutes and its fault within 5. On the logic of commit 9ed7d9d (7,863 cells after synthesis, 1,280 flops with asynchronous resets) the stock flow took 86.3 CPU minutes in build/flow and 101 in the CI run of 551f0d1, 68 of them in detailed routing; its first pass left 2,105 violations and each whole-design pass cost 19 to 20 CPU minutes on eight threads. A utilisation of 25 % instead of 40 % (build/lead-flow-u25) left 1,908 violations in the first pass and was no shorter.

The runs below came after that. Each ran flow/run_flow.sh one stage at a time in a git worktree under build/, so that the RTL could not change under it, and gives the CPU time (user and system) of each make target. All are routed layouts with OR_SEED 1.

| Run | RTL | Settings | Threads |
|---|---|---|---|
| build/flow-tree/build/trial1, trial2 | 9ed7d9d | stock settings, routing with -no_pin_access | 3 |
| build/flow-new/build/n1 | b90b23d | stock settings, routing with -no_pin_access | 3 |
| build/flow-pad/build/pad1 | b90b23d | as n1, one site of padding beside each cell | 3 |
| build/flow-var/build/var1 | b90b23d | as n1, global-routing adjustment 0.5 on M2 | 3 |
| build/flow-var/build/padvar | b90b23d | padding and the M2 adjustment together | 3 |
| build/flow-final | 8672a65 | as padvar, the committed settings | 4 |
| build/flow-m2/build/m2 | 8672a65 | as flow-final, adjustment 0.7 on M2 | 3 |

## 2. Results

The stage times of the two whole runs on the same RTL are given below in CPU minutes.

| Stage | n1 | padvar |
|---|---|---|
| synth | 0.59 | 0.68 |
| floorplan | 0.60 | 0.75 |
| place | 1.77 | 1.86 |
| cts | 2.42 | 4.60 |
| global route (5_1_grt) | 8.87 | 4.59 |
| detailed route (5_2_route) | 42.40 | 35.20 |
| route stage in all | 51.51 | 40.03 |
| finish | 1.35 | 1.17 |
| Flow | 58.25 | 49.10 |

The detailed router's passes are listed next, as violations left and CPU minutes of each pass.

| Pass | n1 | padvar |
|---|---|---|
| 0 | 1,597 in 10.4 | 1,818 in 11.5 |
| 1 | 269 in 15.5 | 211 in 13.7 |
| 2 | 195 in 9.9 | 158 in 6.4 |
| 3 | 4 in 5.8 | 3 in 2.9 |
| 4 | 0 in 0.2 | 0 in 0.0 |

The first pass of each single change, stopped after that pass, is compared in the table below.

| Run | Global routing | Pin access (wall) | Pass 0 |
|---|---|---|---|
| n1 | 8.9 CPU min | 108 s | 1,597 in 10.4 CPU min |
| pad1 | 3.7 CPU min | 13 s | 1,872 in 10.2 CPU min |
| var1 | 10.1 CPU min | 106 s | 1,472 in 11.4 CPU min |
| padvar | 4.6 CPU min | 19 s | 1,818 in 11.5 CPU min |

## 3. Findings

- Global routing runs the router's pin access before it routes, about 5.7 CPU minutes, and stores the access points with the design. The detailed router computed them a second time, 6 to 7 CPU minutes. With -no_pin_access it takes the stored ones: on the RTL of 9ed7d9d its first pass then left 2,105 violations, the count of the run without the flag (trial2).
- One site of padding beside each cell cut global routing's pin access from 108 to 13 s of wall time, since no cell then touches another. The longer wires cost the clock-tree step's repair 1.2 to 2.2 CPU minutes more, and the first pass left 17 % more violations.
- The M2 adjustment of 0.5 moved about a sixth of the M2 demand onto M4 and left 8 % fewer violations after the first pass, at 1.2 CPU minutes more in global routing and 1.0 more in that pass.
- Together, the passes after the first ran 8.3 CPU minutes shorter than without them, and the flow took 49.1 CPU minutes against 58.3. Most violations of the first pass lie on M2 (1,224 of 1,597 in n1, 723 of them end-of-line keep-out).
- The router's CPU time grows with its thread count: its first pass on 9ed7d9d took 14.7 CPU minutes on three threads against 19 to 20 on eight. run_flow.sh therefore takes four threads unless FLOW_CORES says otherwise.
- FASTROUTE_TCL is read at the floorplan step and kept with the design, so a change to it takes effect only in a run from the floorplan on.
- The four whole-design passes of the detailed router are most of the cost in every run. A cheaper flow needs a first pass with few violations or a smaller design, and neither utilisation, padding nor the layer adjustment made the first pass clean.

## 4. Fault

The fault that the flow bench carried before, flow_script_slip, stopped the router after its first passes and cost 75.4 CPU minutes in CI, since it reruns everything before detailed routing. Its successor, flow_clock_period, types the receive serial clock's period as 5000 ps. The bench reads the clocks after synthesis, finds serial_clock_ghz at 0.2, prints it and stops: 0.62 CPU minutes of flow in build/flow-fault/build/fault1 on the RTL of 9ed7d9d.

## 5. Final run

The bench on the committed settings, build/flow-final (`FLOW_CORES=4 signoff sim signoff/gisdq.toml flow --corner tt` on the RTL of 8672a65, 1,026 flops, 6,655 cells), met every flow row and took 38.73 CPU minutes: synth 0.55, floorplan 0.59, place 1.84, cts 0.87, global routing 1.69, detailed routing 31.66, finish 1.30. The router's passes left 1,406 (11.0 CPU minutes), 130 (12.6), 71 (4.2), 2 (0.7) and 0 (2.5) violations. The whole signoff command took 38.8 CPU minutes in 13.8 minutes of wall time. The fault, on a worktree of commit c40e315 with the patch applied, stopped after synthesis in 0.64 CPU minutes of flow (build/flow-fault2/build/flow-fault-final), 0.68 for the whole command.

A stronger M2 adjustment of 0.7 (build/flow-m2/build/m2, three threads, same RTL) moved another 5,000 units of demand off M2, most of it onto M4, and left 1,242 violations after the first pass against 1,406, but the two first passes cost 11.9 and 13.8 CPU minutes, more on three threads than those of flow-final on four. The router took 30.3 CPU minutes and the flow 38.27, no clear saving, so the committed adjustment stays at 0.5.

The goal of 30 CPU minutes is missed by 8.7. The two first passes of the router, 23.6 CPU minutes, are more than the rest of the flow together.

## 6. Thread count and wait policy

After the CI run of b7e2655, in which the bench took 43.5 CPU minutes beside the other benches, two more settings were tried on the same RTL and committed settings. The bench on two threads (build/flow-2threads, FLOW_CORES=2, beside the energy bench's three runs) took 2,447 CPU seconds in routing against 2,014 for build/flow-final on four. Two benches run side by side on four threads each, one with the default OpenMP wait policy (build/ab-default) and one with OMP_WAIT_POLICY=PASSIVE, so that idle router threads sleep instead of spinning (build/ab-passive), took 52.6 and 52.4 CPU minutes with the same figures (setup 36.89 ps, hold 28.54 ps, no violation, 6,655 cells). Neither saves time, so run_flow.sh keeps four threads and the default policy. The same bench cost 38.7, 43.5 and 52.6 CPU minutes on a lightly loaded machine, in CI and beside a second flow, so its CPU time grows with the load of the machine as well as with its own threads.

## 7. Placement density and area-driven mapping

Three more settings were tried on the committed RTL and settings, each in a worktree of commit 5d2367a with one variable changed (build/flow-area, `FLOW_CORES=4 signoff sim signoff/gisdq.toml flow`), beside three to seven ngspice runs of other benches. The router's passes are given as violations left and CPU minutes.

| Run | Change | Passes | Detailed routing |
|---|---|---|---|
| build/flow-final | none (section 5) | 1,406 in 11.0, 130 in 12.6, 71 in 4.2, 2 in 0.7, 0 | 31.7 CPU minutes |
| d45 | PLACE_DENSITY 0.45 | 1,580 in 16.0, 145 in 17.8, 58 in 6.5, 0 in 1.1 | 41.5 |
| d70 | PLACE_DENSITY 0.70 | 1,399 in 15.3, 176 in 19.9, 115 in 8.4, 4 in 3.6, 1, 0 | 47.5 |

ABC_AREA = 1 mapped the logic to 7,084 cells against 6,954 with the default speed mapping (synthesis reports of build/flow-area/build/a1 and build/flow-final), 2 % fewer, and that run was stopped after placement. Neither density shortened the router: the sparser placement left more violations after the first pass on longer wires, and the denser one more in the later passes. d70 met every row (setup 37.2 ps, hold 28.5 ps, no violation, 6,641 cells). The CPU minutes of both runs were inflated by the machine's load, as section 6 describes, but their pass counts show no gain either, so the committed density stays at 0.60.

## 8. Wait policy on a crowded machine

In the CI run of 240ee29 the bench took 49.4 CPU minutes, 41 of them in routing, against 43.5 in the CI run of b7e2655: beside the lanes, offset and dac benches the machine runs more threads than it has cores. Section 6 compared the wait policies with two flows alone on the machine, so the comparison was run again with the machine crowded: two flows on four threads each, one with the default policy and one with OMP_WAIT_POLICY=PASSIVE (worktrees of 240ee29, build/ab2-default and build/ab2-passive, since removed), beside four lane decks at tt, twelve threads on eight cores. The router's first pass took 12.8 and 12.3 CPU minutes and its second 17.6 and 17.8 (1,406 and 130 violations in both), against 11.0 and 12.6 on the lightly loaded machine of build/flow-final. Placement took 194 and 117 CPU seconds, but placement is a small part of the flow. The runs were stopped after the second pass. The policy does not change the router's cost, which grows with the load because its threads run slower, not because they wait, so run_flow.sh keeps the default.
