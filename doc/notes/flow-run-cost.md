# gisdq_logic: flow run cost

The flow bench was planned at 10 CPU minutes, since its fault reruns it. The logic maps to 7,863 asap7 cells (1,280 flip-flops), and the stock flow on it costs far more, mostly in the detailed router.

| Run | Settings | Flow CPU | Detailed routing | Result |
|---|---|---|---|---|
| build/flow-before-9ed7d9d | utilisation 40 %, density 0.60, M2-M7, two threads | 90.7 min | most of it | setup -1953.9 ps on the h1 search score path |
| build/flow | the same, on the registered RTL of commit 9ed7d9d | 86.3 min | 68.0 min | met, 0 violations |
| build/lead-flow-u25 | utilisation 25 %, density 0.45, four threads | stopped | over 39 min inside its first pass | 1,908 violations in the first pass against 2,105 at 40 % |

Synthesis, floorplan and placement take about 4 CPU minutes, the clock tree 2 to 4, and global routing with its repair about 10. The router's first pass leaves about 2,000 violations, and it needs seven passes to clear them. Lower utilisation did not shorten the first pass, so the cost lies in pin access and the rules of the kit's cells rather than in congestion. The cost is kept in signoff/pending (flow_cpu), with the effect on the CI run (ci_cpu).

The fault flow_script_slip stops the detailed router after its first optimisation pass, so it reruns everything before detailed routing; in the CI run of commit 551f0d1 it cost 75.4 CPU minutes and the flow bench 101, and the whole run 318.2 CPU minutes. A die too small for the cells stopped global placement after 118 CPU seconds in a trial, but a fault must make the bench print a failing figure, not stop it, so the router cap stands.
