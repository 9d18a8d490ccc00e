# MMD bench time

The mmd bench runs two transients at every corner and a third at ss, each at a fixed step of a twentieth of the tank period (8.47 ps), and an operating point for standby. The walk and release decks run side by side, and at ss the crossing case runs in a third simulator (mmd-hot-fast-passives note).

| deck | corners | simulated (ns) | contents |
|---|---|---|---|
| walk | every | 426.7 | 50 ns of enable settling, the release with 16, the walk of 64 transitions among moduli 13 to 20 |
| release | every | 403.4 | 50 ns of enable settling, the release with 16, 19 release cases (first moduli 13 to 31) |
| crossing case | ss | 442.9 | the walk deck at 105 C and 1.14 V with fast passives, and one release case |
| standby | every | operating point | |

No row, walk transition, release case, step or settling length was changed in this work.

## Where the time goes

A 10 ns cut of the walk deck at tt with `.options acct` (build/work/prof/base10) took 1194 time points, none rejected, at 3.6 Newton iterations each. Loading the devices took 90% of the analysis time and the factor and solve of the default sparse solver 8%. A sampled profile of an 8 ns cut (`perf record`, build/work/prof/perf8) put 61% of the run in the PSP model's evaluation (psp103.osdi) and 16% in the math library that it calls, 0.5% in the rppd model and 16% in ngspice itself. The bench's CPU is therefore close to the number of MOS devices times the time points, and the time points are set by the step and the simulated length.

| instance | MOS devices before | after |
|---|---|---|
| mmd | 714 | 714 |
| div2 | 35 | 35 |
| fdiv load (sg13g2_dfrbp_1) | 34 | 34 |
| bias | 31 | 31 |
| word drivers | 60 (five sg13g2_mux2_1) | 20 (five sg13g2_buf_1) |
| enable and reset buffers | 12 | 12 |
| tank drive | 2 | 2 |
| total | 888 | 848 |

The MMD holds 84% of the devices after the change, so no further cut outside it is worth more than a few percent.

## Changes

| change | effect |
|---|---|
| word drivers: the five multiplexers replaced by a digital select (XSPICE gates at 1 ps) ahead of the DAC bridge, which feeds five sg13g2_buf_1 | 40 MOS devices fewer (4.5%) |
| each deck's CPU printed | walk_cpu_minutes, release_cpu_minutes and standby_cpu_minutes beside hot_fast_cpu_minutes and cpu_minutes |
| the crossing case's header written by lib/spice.py's crossing_header with bcs passives | the same header text as before, compared on the ss header of the run before |

The buffer sg13g2_buf_1 has the output stage of sg13g2_mux2_1 (1.12 um PMOS, 0.74 um NMOS), so p is driven as before. In 75 ns cuts at tt (build/work/prof/oldw75 and newkw75, p recorded) the word at the MMD's pins changed 1131 to 1136 ps after the fdiv rising edge, against 1148 to 1183 ps through the multiplexers, whose rise and fall differed. That is 20 to 50 ps earlier, about 2.1 ns after the capture before it and 2.3 ns ahead of the next capture at the shortest division, which is still near the middle of the window. In an 85 ns cut of the release deck with the buffers and KLU (build/work/prof/old85 and newk85) every fdiv edge, capture edge and input edge fell within 0.1 ps of the run before.

## KLU, tried and withdrawn

KLU in place of the default sparse solver took the same time points and Newton iterations on the 10 ns cut, and its factor and solve took 1.37 s against 2.35 s (build/work/prof/klu10 and base10), about 3% of the run. Under KLU, however, the operating point's gmin stepping printed a singular matrix before it converged, which the bench counts as a failure.

| attempt | run | result |
|---|---|---|
| 1 | KLU, tt (build/work/mmdcut_tt_singular, commit 4988102) | singular matrix at an internal node of the level shift's resistor and at a PSP noise node in both decks |
| 2 | KLU and 1 Tohm shunts on every node (rshunt), tt (build/work/mmdcut_tt, commit cec49cd) | passed, every figure as before |
| 3 | as attempt 2, ss (build/work/mmdcut_ss_klu) | singular matrix at a PSP noise node in the bias block (walk and release decks) and at an HBT base node (crossing case) |

The records of all three runs reached their end, and the bench's judge, run on them afterwards, gives every figure of the runs before (the ss records differ only in fdiv_delay_spread_ps, 4.4 against 4.3). A gmin stepping that passes through singular matrices at one corner and not at the next is no sound base for CI, so the bench keeps the default solver, and the shunts went with KLU. The operating points of the final walk and release decks at tt and ss and of the crossing case (0.2 ns cuts, build/work/prof/op_tt, op_ss and op_hot) print no singular matrix.

## CPU

Paired cuts, the deck before and the deck with the buffers and KLU run side by side on the same host, CPU seconds of ngspice (`/usr/bin/time`, user):

| cut | before | buffers and KLU | change |
|---|---|---|---|
| release deck, first 85 ns at tt (prof/old85, prof/newk85) | 199.4 | 175.7 | -11.9% |
| walk deck, first 75 ns at tt (prof/oldw75, prof/newkw75) | 177.7 | 166.7 | -6.2% |

Other runs shared the host (load average 2 to 8), and two 10 ns cuts of the same deck differed by about 20% in CPU, so the gain lies near the 8% that the device count and KLU give together, and no closer figure was obtained. The device count alone should give about 5%, which was not measured on its own.

Whole runs, `signoff sim` at one corner, in CPU minutes as the bench printed them. The runs before are those of the MMD's netlist of commit c5ce727 (ip/mmd.sp md5 1ede4e6476dc4cf31df93ff916b6d7ff), which is also the netlist of the runs after.

| corner | before | after |
|---|---|---|
| tt, whole bench | 45.1 (mmd-hot-fast-passives note, loaded host) | 29.1: walk 14.8, release 14.0, standby 0.25 (build/work/mmdcut_tt, commit cec49cd, with KLU) |
| ss, whole bench | 67.5 (same note) | 52.4: walk 16.6, release 15.8, crossing case 19.8, standby 0.12 (build/work/mmdcut_ss, commit f9a430f) |

The whole runs before and after ran on hosts of different load, so the difference between them is mostly the host's. The CI runs give about 38 CPU minutes a corner for the walk and release decks (CI time note), and the change without KLU takes about 5% of that. The ss run was made through a scratch configuration (build/work/mmdpool) that runs the bench's own code with two simulators at a time in place of three, so the crossing case started when the first of the other decks ended. The tt bench was not run again on the final commit (f9a430f), whose decks differ from those of cec49cd only in the solver and the shunts. Its walk deck alone was run on f9a430f with the bench's build and judge (build/work/tt_walk_final) beside the ss crossing case: no wrong division, 67 cycles checked, 3.144 mW, fdiv delay 19.6 ps (spread 6.3), tank swing 0.762 V, capture lead 977.1 ps (spread 3.0), every figure as in the runs before, in 20.0 CPU minutes against 14.8 for the same deck with KLU on a quieter host, which shows how far the host's load moves these figures.

## Figures

Every figure printed by the bench, before (build/work/mmd_tt and mmd_ss of the mmd-hot-fast-passives note, commit c5ce727) and after (build/work/mmdcut_tt and mmdcut_ss). Every row's figure is unchanged. The capture lead's spread at tt moved by 0.1 ps and the fdiv delay's spread at ss by 0.1 ps, the size of the numerical differences between the two word sources' time points, and the CPU figures follow the host's load.

| figure | tt before | tt after (cec49cd, with KLU) | ss before | ss after (f9a430f) |
|---|---|---|---|---|
| count_errors | 0 | 0 | 0 | 0 |
| release_errors | 0 | 0 | 0 | 0 |
| cycles_checked | 107 | 107 | 107 | 107 |
| release_latency_cycles | 3 | 3 | 4 | 4 |
| release_step_phase | 0.449 | 0.449 | 0.282 | 0.282 |
| power_mw | 3.144 | 3.144 | 2.546 | 2.546 |
| standby_ua | 0.223 | 0.223 | 1.184 | 1.184 |
| fdiv_delay_ps | 19.6 | 19.6 | 264.5 | 264.5 |
| fdiv_delay_spread_ps | 6.3 | 6.3 | 4.3 | 4.4 |
| tank_swing_v | 0.762 | 0.762 | 0.768 | 0.768 |
| capture_advance_ps | 977.1 | 977.1 | 1068.1 | 1068.1 |
| capture_advance_spread_ps | 3.1 | 3 | 2.2 | 2.2 |
| capture_excess_ps | 299.2 | 299.2 | 390.1 | 390.1 |
| hot_fast_count_errors |  |  | 0 | 0 |
| hot_fast_release_errors |  |  | 0 | 0 |
| hot_fast_cycles_checked |  |  | 69 | 69 |
| hot_fast_release_latency_cycles |  |  | 4 | 4 |
| hot_fast_power_mw |  |  | 2.962 | 2.962 |
| hot_fast_tank_swing_v |  |  | 0.451 | 0.451 |
| hot_fast_cpu_minutes |  |  | 27.3 | 19.8 |
| cpu_minutes | 45.1 | 29.1 | 67.5 | 52.4 |
| walk_cpu_minutes |  | 14.8 |  | 16.6 |
| release_cpu_minutes |  | 14 |  | 15.8 |
| standby_cpu_minutes |  | 0.25 |  | 0.12 |

## Candidates not made

Release schedule closed on fdiv. Each case reasserts rst_n 1 ns after its second division would end with six cycles of latency, while the latency found is 3 or 4 cycles at tt and 4 or 5 at ss. Over the 19 cases the unused latency comes to 47 input cycles at tt and 24 at ss (the runs before), or 15.9 and 8.1 ns. A reassertion about 0.3 ns after the second fdiv edge would save those and about 0.7 ns a case more, 29 ns at tt and 21 ns at ss of the 403 ns release deck, or about 3.5% and 1.7% of the corner. The releases lie at fixed phases of the input cycle on the deck's absolute time grid, so a reassertion that follows fdiv needs a release computed at run time as the next instant of that phase after the hold. XSPICE's gates and state machines cannot compute that, and a d_cosim source for it was not built.

One deck in place of the walk and release decks. The release deck repeats the 50 ns of enable settling and the release with 16 (64.3 ns), 7.7% of the two decks at tt. Joining them saves that CPU but doubles the bench's wall time, and the bench already ends last in the CI runs, so the decks stay apart.

The fdiv load. Its clock pin is one inverter of sg13g2_dfrbp_1, and the other 32 devices are the flip-flop's own. A reduced load would no longer be a kit flip-flop's pin, so the flip-flop stays.

The bench remains about six times the plan's 5 CPU minutes a corner, and its crossing case (19.8 CPU minutes in the run above) about three times its budget. At this step and length, a case within budget needs fewer devices in the MMD or fewer simulated cycles, and neither was made.
