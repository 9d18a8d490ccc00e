# Logic flow

driqo_logic is taken from RTL to a routed layout by the kit's stock OpenROAD-flow-scripts for ihp-sg13g2. The design configuration is flow/config.mk with the constraints in flow/constraint.sdc, and the flow bench (benches/flow.py) runs the flow up to its finish stage in the run folder, never in the repository or in $FLOW_HOME. Yosys reads the SystemVerilog of LOGIC_SOURCES (rtl/logic.mk) through its built-in read_slang front end (SYNTH_HDL_FRONTEND = slang).

## Constraints

| item | value |
|---|---|
| ref_clk | 160 MHz (6.25 ns) |
| fdiv | 400 MHz (2.5 ns), the top of the MMD output's range |
| input delay, every input but the clocks | at most 1.25 ns (20% of the ref_clk period), at least 0.1 ns, driven by sg13g2_buf_4 |
| output delay, every output | at most 1.25 ns, at least 0, 10 fF load |
| derate | set_timing_derate -early 0.95 -late 1.05, on cells and nets |
| fdiv to ref_clk | at most 2.5 ns with clock latency ignored, no hold check |
| ref_clk to fdiv | false path |

The neighbours of the logic are taken as registers on ref_clk, so the port delays leave 20% of the period on each side. The two clocks are asynchronous to each other. The only path from fdiv to ref_clk is the Gray count into the first synchroniser stage, and every bit must arrive within one fdiv period so that a sample sees at most one bit in change. The only path from ref_clk to fdiv is the release of rst_n into the counter's reset pins. Reset holds div_rst_n low, so the MMD is held and fdiv is still when rst_n is released.

## Flow settings

| variable | value | reason |
|---|---|---|
| CORNERS | slow fast | the stock flow repairs one corner unless given both |
| SLOW_LIB_FILES, FAST_LIB_FILES | the kit's sg13g2_stdcell_slow_1p08V_125C.lib and sg13g2_stdcell_fast_1p32V_m40C.lib | |
| LIB_FILES | the slow Liberty | synthesis maps at the slow corner |
| ABC_CLOCK_PERIOD_IN_PS | 2500 | the fdiv period, the shortest in the design |
| CORE_UTILIZATION, PLACE_DENSITY | 40%, 0.60 | |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.05 ns | |
| DETAILED_ROUTE_END_ITERATION | 64 | routing stops after a count of passes, and what is left is counted |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | no decap cells |

The flow runs with NUM_CORES = 1 unless FLOW_CORES is set. The flow's `make lvs` is left out, because it fails as installed.

## Figures

The bench reads the detailed router's DRC count and its antenna count from the route metrics, and fails unless the DRC report holds as many markers and the last antenna check in the route log finds as many nets. route_violations is their sum. Timing is not taken from the flow's own reports, which time both corners in one session. The bench runs OpenROAD once for each corner on 6_final.odb with that corner's Liberty loaded alone, the committed SDC (with its derate), propagated clocks and the flow's extraction (6_final.spef, one set of parasitics for both corners). setup_slack_ns and hold_slack_ns are the worst of the two corners, and include recovery and removal. area_um2 and cell_count are the standard cells at finish, fill left out, and runtime_s is the wall time of the flow. A missing report, an unread line, a slack that no path sets, or a failing flow or timing run makes the bench exit non-zero.

## Results

The run is `signoff sim signoff/driqo.toml flow --corner tt -j 1 --out build/work/flow_tt` at commit ac5d45e, on one core while another sign-off run used the other seven (load average about 8.5).

| figure | slow | fast | worst |
|---|---|---|---|
| setup_slack_ns | 0.2102 | 1.1731 | 0.2102 |
| hold_slack_ns | 0.2152 | 0.0814 | 0.0814 |
| p_delay_ns, the longest | 1.5896 | 0.7019 | 1.5896 |

| figure | value |
|---|---|
| route_violations (DRC and antenna) | 0 |
| area_um2 (standard cells) | 72615.9 |
| cell_count | 4804 |
| die area | 196794 um2, 44% of the core in cells |
| runtime_s | 1003 |

Detailed routing ended clean after five passes (1348, 494, 413, 18 and 0 violations) and took 790 s of the flow's 967 s of steps. The same commit's logic gave the same figures in build/work/flow_try4 in 762 s on a less loaded host. The worst setup path at the slow corner is the modulator's half-period path from its carries to the falling-edge register of p. The flow's own report, with both corners in one session, gives a hold slack of 0.0911 ns against 0.0814 ns with the fast Liberty alone.

## Failures on the way

The RTL of a86d054 missed setup at the slow corner, and four paths were moved into more registers. Each change keeps every output of the logic bench, which passed after the last of them with 0 failures of 185 checks and the same word margins as before (build/work/logic_tt, the RTL of ac5d45e).

| run | RTL | result | cause | change |
|---|---|---|---|---|
| flow_scratch | a86d054 | setup -0.9814 ns at slow, routed clean | the wake sum (ratio x Ioff, ratio + offset + phase, the first word's limits) into override_next in one period | offset and sum registered in turn |
| flow_tt, first | 73b2f72 | setup -0.2382 ns at slow (timing run by hand, the bench stopped on a misnamed script) | phase summed mash_p, which leaves a falling-edge register, in half a period | phase sums the modulator's next word (p_next) over a whole period |
| flow_try2 | | -0.85 ns at override_next after global routing, stopped | with only the offset registered, the sum and the limits still take over a period | the sum registered as locked_sample |
| flow_try3 | | -0.218 ns at lost_lock after global routing, stopped | the fdiv count's Gray decode ahead of the lock detector's slip arithmetic | fdiv_counter registers the decoded count |
| flow_try4 | ac5d45e | met, figures as above | | |

A sum of phase delayed by one edge was tried before p_next and dropped. The logic bench then missed two checks of standby_and_wake, because it pairs each fdiv edge with the phase register of a fixed edge before, and the relock bench replays the kept phase with the same alignment. p_next keeps phase exactly as it was, because the modulator's register takes p_next in every cycle in which phase sums. locked stays a wire of the same value for the relock bench, and only the first word reads the registered copy. The fdiv count now lags one more reference cycle. Its readers (the bank search and the lock detector) take differences, so the lag cancels. The relock bench has not been run on the changed RTL.

In flow_scratch one Metal3 spacing marker between ref_clk and VDD at the die's right edge stayed from the fourth pass to the twenty-sixth, and the router cleared it at the twenty-seventh. The flows of ac5d45e did not meet it. Only the folders build/work/flow_tt and build/work/flow_try4 are kept.

## Open point

The logic bench takes the logic's delay from the falling reference edge to p as zero, and the word margin holds at ss for up to 0.321 ns of it (Icp table defaults note). The flow gives 1.5896 ns at the slow Liberty and 0.7019 ns at the fast one, from the ref_clk port through the clock tree, the falling-edge register and the p mux to the port. Even the fast figure is twice the bound. The flow bench prints it as p_delay_ns, and no row holds it yet.
