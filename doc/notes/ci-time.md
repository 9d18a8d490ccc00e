# CI time

CI must end within 120 minutes on 8 cores. The CI run of 6c3cfbf (`bash .ci/run` on a clean clone) took 7126 s, 74 s under that bound, which leaves no margin for a slower host. One simulator of another run (the pnoise bench at ff, build/work/pn_ff) shared the host for the first 8 minutes of it; nothing else ran beside it.

## Where the time goes

signoff starts one run a bench and corner (or sample) on a pool of 8, in the order of the rows of the limits file, and the loop bench runs two simulators at once. Start and end are the minutes after the CI start at which signoff wrote each run's command and its last log line in that run; CPU is what each bench printed.

| bench | start, tt to ff (min) | end, tt to ff (min) | CPU a corner (min) | plan's CPU a corner (min) |
|---|---|---|---|---|
| qvco | 0 | 22 to 29 | 21.5 to 28.7 | 15 |
| quad, corners | 16 to 17 | 51 to 55 | 34.5 to 38.3 | not given |
| quad, 20 samples at tt | 0 to 51 | | 3.8 to 4.7 a sample | 3 a sample |
| pnoise | 17 to 22 | 47 to 63 | 41.2 to 45.7 | 15 |
| model | 28 to 51 | 63 to 86 | 34.0 to 36.6 | 25 |
| relock | 51 to 61 | 63 to 72 | 9.7 to 11.6 | 5 |
| spur | 63 | 77 to 82 | 13.3 to 18.7 | 5 |
| power | 65 | 83 | 11.7 | 5 |
| mmd | 65 to 72 | 106 to 118 | no figure; 39 to 45 minutes of wall time, one transient | 5 |
| loop | 77 to 82 | 114 to 118 | 46.3 to 54.7 | 35 to 50 |

The sum is about 950 CPU minutes against the plan's 400 (architecture, Benches and runs), and the end is set by the last benches in the row order: the mmd and loop benches start after about 65 and 77 minutes and end together at 118. The pnoise bench grew the most in this change: it went from about 27 to about 44 CPU minutes a corner with its period run and check kicks (pnoise-kick-placement note), and the model bench, which runs the same estimate in one band, from about 27 to about 35.

## What would shorten it

Not done in this change, and each needs its own run:

- The mmd bench: one 768 ns transient a corner at 8.5 ps steps, eight times the plan. The walk and the releases are independent and could run as two decks side by side, which shortens its wall time but not its CPU.
- The pnoise and model benches: their kicked transients take about 8 CPU minutes each, two a band. The model bench repeats the estimate of one band, the same deck as the pnoise bench's band 0 at ss.
- The quad bench's corner runs, about 36 CPU minutes a corner at 200 steps a cycle.
- The loop bench's locked run and the power bench's deck hold XSPICE devices (the modulator through d_cosim and its bridges), so ngspice runs them at trtol 1 as it ran the mmd bench. The trtol cut was tried on both (Trtol in the loop and power decks, below). It holds the power bench's figures but moves two loop rows, and neither deck carries it now.

No row, sample count, step or settling length was changed to make time.

## MMD bench

The mmd bench is one transient of about 766 ns a corner on the MMD, div2, the bias block and the driven tank, at a fixed step of a twentieth of the tank period (8.47 ps). The enable settling takes 50 ns, the walk of 64 transitions about 370 ns and the 19 releases about 340 ns, of which about 290 ns are the first and following divisions themselves. The rest is the release schedule's slack (six cycles of latency against a K of 2 to 4), the 1.5 ns reset of each case and the 1 ns before each reassertion.

A 20 ns and a 70 ns cut of the CI deck of 6c3cfbf at tt were run with `.options acct` (build/work/prof, netlist md5 67ad45654185452a73f5682cf080ea95, the same in every run below). Device evaluation takes 88% of the analysis time, and the matrix factor and solve 9%. The MMD holds 711 of the deck's 882 MOS devices (338 in the ten kit flip-flops of its two registers), the word source's five kit multiplexers 59, div2 34, the fdiv load flip-flop 33 and the bias block 31. Every step therefore costs about the same from enable to the last release, and no part of the deck outside the MMD is worth more than a few percent.

The bridges of the word source made ngspice lower trtol from 7 to 1 for the whole circuit. Under that setting 15% of the time points of the 70 ns cut were rejected by the truncation error test and retaken (1507 of 10324), with about 3.6 Newton iterations each. With trtol kept at 7 (`set xtrtol=7`) the 20 ns cut rejected none, took every step at the fixed step and spent 16% less time in the transient (36.9 s against 43.9 s, build/work/prof, a20 and t20). The step is set by the fixed step in both cases, so the sampling of every edge is the same.

| change | effect |
|---|---|
| trtol 7 under the bridges | 16% of the transient's CPU, measured on the 20 ns cut |
| spare cycles after the walk cut from 10 to 4 | 2 ns of the transient |
| only the eight recorded vectors saved | no measurable CPU on the 20 ns cut |
| cpu_minutes printed | |

No walk transition, release case, row, step, drive or load changed. The runs below were made with `signoff sim signoff/driqo.toml mmd --corner C -j 1 --out build/work/mmd_C` on commit 717e7b1, with the host loaded by 7 to 11 runs on its 8 cores for most of them.

| corner | CPU before (s) | CPU after (s) | time points, before and after | count_errors | release_errors | release_latency_cycles | release_step_phase | standby_ua | capture_advance_ps | fdiv_delay_ps | tank_swing_v |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2439 (CI run of 6c3cfbf), 1925 (commit 9d70ff3) | 1476 | 97027, 91025 | 0 | 0 | 3 | 0.489 | 0.224 | 977.4 | 17.2 | 0.764 |
| ss | 1848 (commit 9d70ff3) | 1422 | 96584, 91025 | 0 | 0 | 4 | 0.770 | 1.195 | 1063.6 | 246.6 | 0.764 |
| ff | 2240 (commit 9d70ff3) | 1512 | 103316, 91025 | 0 | 0 | 2 | 0.089 | 0.045 | 905.4 | 185.0 | 0.483 |

The CI run printed no CPU time at ss and ff (39.8 and 45.4 minutes of wall time). Against the runs of commit 9d70ff3 the bench takes 23 to 33% less CPU, but those ran on a host of unknown load, so only the paired cut of 16% is a like-for-like figure. Against the runs of commit 9d70ff3 (mmd-release and mmd-word-timing notes) the rows, K and power are unchanged, the step phase moved by at most 0.001 of a cycle, the capture advance by at most 0.1 ps and the fdiv delay at tt by 0.3 ps. The tank swing moved from 0.757, 0.768 and 0.476 V to 0.764, 0.764 and 0.483 V, and the cause of that 1% was not separated. Its bounds of 0.4 to 1 V are far away. The bench's time-out is 60 minutes.

At about 24 CPU minutes a corner the bench stays five times the plan's 5 minutes. About 650 of its 766 ns are divisions that the rows need, on a deck whose cost is the MMD's own devices, so a cut to the plan's figure would need fewer walk transitions or release cases. Two further cuts of a few percent each were not made: a release schedule that reasserts rst_n a fixed time after the second fdiv edge (closed on fdiv like the word source) in place of six cycles of latency, and kit buffers fed from the bridges in place of the five multiplexers.

## CI run of c9862f3

With the mmd bench's change above and the five-point model fit, `bash .ci/run` on a clean clone of c9862f3 took 6185 s on 8 cores, with nothing else on the host, and ended SIGNOFF OPEN with exit 0. The mmd benches started 57 to 64 minutes after the start and the loop benches 69 to 74 minutes after it, about 8 minutes earlier than in the run of 6c3cfbf, and the loop bench at tt ended last. CPU a corner, as the benches printed it, in minutes:

| bench | tt | ss | ff |
|---|---|---|---|
| qvco | 21.4 | 16.6 | 22.4 |
| quad, corner | 28.8 | 28.3 | 31.3 |
| quad, 20 samples at tt | 65.8 | | |
| pnoise | 39.4 | 36.3 | 39.7 |
| model | 34.7 | 32.4 | 36.3 |
| relock | 11.4 | 10.4 | 11.0 |
| spur | 16.8 | 18.4 | 13.2 |
| power | 18.6 (fit and locked deck) | | |
| mmd | 27.3 | 26.5 | 27.8 |
| loop | 46.9 | 40.0 | 43.8 |

Every bench but the mmd bench took less CPU than in the run of 6c3cfbf on unchanged decks, by up to a fifth, so part of the 941 s gained comes from the quieter host rather than from the benches.

## Trtol in the loop and power decks

The transistor decks of the loop and power benches step at 2 ps with a maximum of 3.6 ps, about 53 steps a QVCO cycle, and d_cosim and its bridges made ngspice lower trtol from 7 to 1 for the whole deck. `set xtrtol=7` was placed before the tran line of the loop bench's transistor decks (the locked run, and the prerun and settling deck of `make lock-full`) and of the power bench's deck, the way the mmd bench sets it. The behavioural settling run was left at trtol 1, because its step runs free between 10 and 50 ps and trtol sets it there. The runs below were made on commit ecf9b28 with `signoff sim signoff/driqo.toml BENCH --corner C -j 1 --out build/work/BENCH_C`. Every log of a deck with the setting prints "Override trtol to 7 for xspice 'A' devices" in place of "Reducing trtol to 1", and the settling run's log still prints the latter. No log reports a failure.

For a paired reference at tt, the locked deck and the power deck of those runs were run again with only the `set xtrtol=7` line removed (build/work/base_tt and build/work/base_power_tt, ngspice called directly) and measured by the benches' own code. Both reproduce the figures of the CI run of c9862f3 (step_error_pct 10.51, start_error_ns -0.080, power 29.22 mW), so they stand for the decks as landed. Unlike the mmd bench, the step is not the same in the two settings. At trtol 1 more than half of the steps are shortened below the 3.6 ps maximum, while at trtol 7 all but a few hundred steps are the maximum. The mean step is about 3.0 ps at trtol 1 and 3.56 ps at trtol 7.

| deck at tt | time points, trtol 1 and 7 | steps under 3.5 ps, trtol 1 and 7 | CPU, trtol 1 and 7 (s) |
|---|---|---|---|
| loop, locked run | 40089, 33664 | 22391, 534 | 2051, 1764 |
| power | 15977, 13355 | 8933, 249 | 1078, 757 |

The paired runs were not made at the same time, and the host carried from 3 to about 12 other simulators during them, so only the drop of 16% in time points is a like-for-like figure. CPU against the CI run cannot be compared either. The settling run, whose deck did not change and whose figures are identical to the CI run's, took 1724, 1470 and 1473 s here against 907, 840 and 940 s in CI.

### Loop bench

| figure | tt, c9862f3 | tt, trtol 7 | ss, c9862f3 | ss, trtol 7 | ff, c9862f3 | ff, trtol 7 |
|---|---|---|---|---|---|---|
| freq_error_khz (settling run) | 3.926 | 3.926 | 2.498 | 2.498 | 26.740 | 26.740 |
| count_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| sign_errors | 0 | 0 | 0 | 0 | 0 | 1 |
| distinct_moduli | 6 | 6 | 6 | 6 | 6 | 6 |
| start_error_ns | -0.080 | -0.075 | -0.069 | -0.068 | 0.141 | 0.143 |
| step_error_pct | 10.51 | 21.57 | 30.21 | 29.79 | 78.95 | 133.12 |
| locked_cpu_s | 1341 | 1764 | 915 | 1553 | 1289 | 1592 |
| bench CPU (min) | 46.9 | 73.3 | 40.0 | 68.3 | 43.8 | 61.4 |

The figures of c9862f3 are those of its CI run, and at tt also those of build/work/base_tt. The settling run's frequency errors, which the lock rows read, are the CI run's to the last digit. The fit figures and the settling run's start phase were not compared with the CI run. The judged late and early cycles (5 and 10 at tt and ss, 12 and 3 at ff with trtol 7) were compared at tt only, where they are the same in build/work/base_tt.

The change was not kept on the loop bench. With trtol 7, lock_sign at ff fails with one sign error, and model_agreement at tt rises from 10.51 to 21.57%, above its 20%. At tt the transistor run's per-cycle deviation falls by 0.78 to 1.47 MHz in every one of the 16 cycles (10.514 to 9.043 MHz in the first, 1.897 to 1.119 in the last), while the model's, started from the run's state, moves by -0.63 to +0.18 MHz. The cause was not separated. A shift of about 1 MHz in 5240 MHz of the QVCO's simulated frequency is of the size by which trap's phase error changes between the two mean steps, and the fit run, which holds no XSPICE device and so runs at trtol 7 in both cases, sets the preset. That is an integration error, but it moves a row that holds at ff and a row that is met at tt, so the locked run stays at trtol 1. It also shows that the transistor run's response, and step_error_pct with it, carries an integration error of about a tenth of its peak at the present step. Every deck of the loop bench, those of `make lock-full` among them, is again the deck of c9862f3, so its CI figures stay those above. In build/work/loop_tt the model fit's log (model_fit.txt) and its first pump deck and log (pump_idle_0.350) were overwritten by a later reread of that folder, and no longer belong to the run. Its printed figures are intact.

### Power bench

| figure | tt, trtol 1 | tt, trtol 7 | ss, trtol 7 | ff, trtol 7 |
|---|---|---|---|---|
| qvco_mw | 10.728 | 10.734 | 6.664 | 14.900 |
| div2_i_mw | 2.413 | 2.414 | 1.803 | 3.034 |
| div2_q_mw | 2.414 | 2.414 | 1.803 | 3.035 |
| lobuf_i_mw | 4.109 | 4.111 | 3.345 | 5.010 |
| lobuf_q_mw | 4.111 | 4.112 | 3.345 | 5.011 |
| mmd_mw | 3.072 | 3.072 | 2.441 | 3.830 |
| mmd_dummy_mw | 1.424 | 1.424 | 1.116 | 1.791 |
| pfd_mw | 0.132 | 0.132 | 0.116 | 0.152 |
| cp_mw | 0.480 | 0.480 | 0.394 | 0.594 |
| lf_mw | 0.056 | 0.056 | 0.046 | 0.067 |
| bias_mw | 0.276 | 0.276 | 0.235 | 0.326 |
| logic_buffers_mw | 0.009 | 0.009 | 0.008 | 0.010 |
| total_mw | 29.224 | 29.232 | 21.316 | 37.760 |
| lock_lag_max_ns | 0.937 | 0.943 | 0.948 | 1.173 |
| power_cpu_s | 1078 | 757 | 632 | 624 |

The trtol 1 column at tt is build/work/base_power_tt, and the CI run of c9862f3 printed 29.22 mW and 11.9 CPU minutes for the locked deck at tt. The ss and ff runs have no reference at trtol 1, and the power row is met at every corner. At tt the total moved by 0.008 mW (0.03%), no block by more than 0.006 mW, and the four fdiv lags by 6 to 11 ps, all well inside the 0.8 ns lock tolerance. The power deck can therefore take trtol 7. The change (commit 5838fbf, a keep_trtol keyword of loop_deck that only benches/power.py sets) was taken out again in the commit after its merge, because it came after the CI run of the drawn divider had started and must land with a CI run of its own. Because the power row runs at tt only, the gain in CI is a few CPU minutes of the power bench, which does not set the end of the run.

## CI run of b23caa4: over the bound

The CI run of b23caa4, the first with the drawn divider, was started on a clean clone at 19:26 and had not ended 114 minutes later: the mmd benches had started after 98 minutes, against 57 to 64 in the run of c9862f3, and the loop benches had not started. It runs signoff/div2.toml beside signoff/driqo.toml, and signoff/div2.toml passed in its first 23 minutes (its three div2 runs took 826 s). The CPU of every bench that had ended rose by half or more:

| bench | c9862f3, tt / ss / ff (CPU min) | b23caa4, tt / ss / ff (CPU min) |
|---|---|---|
| qvco | 21.4 / 16.6 / 22.4 | 36.2 / 32.4 / 41.3 |
| quad corners | 28.8 / 28.3 / 31.3 | 44.8 / 41.7 / 48.3 |
| pnoise | 39.4 / 36.3 / 39.7 | 57.4 / 54.1 / not ended |
| model | 34.7 / 32.4 / 36.3 | 51.3 / 51.1 / 63.7 |
| relock | 11.4 / 10.4 / 11.0 | 19.6 / 17.8 / 21.1 |
| mmd | 27.3 / 26.5 / 27.8 | 48.4 / not ended / not ended |

Part of this is the divider itself. On a copy of the qvco bench's deck at tt (band 0, vtune 0.3793 V, the CI run's own netlists), 2 ns more of transient cost 6.7 CPU s with the extracted divider and 5.85 s with the schematic, 15% more. The extracted netlist writes each finger as its own transistor, but merging the fingers into multi-finger instances, which matched the schematic's junction areas exactly, gave the same 6.75 s, so the cost lies in the 178 wiring capacitors and their nets and not in the device count. The merge was not kept. The relock bench holds the divider only in the MMD release runs of its fit, and it rose by 70% all the same, so most of the rise comes from the host. That was not separated: the runs above shared the host with the CI run, and no bench was run on an idle host with both netlists.

Candidates, none run yet: the div2 bench runs in both configurations on the same netlist (about 40 CPU minutes of CI) and the power deck can keep trtol 7 (above). Neither reaches the loop benches, which set the end of the run, so the run's order and the loop benches' own cost must be looked at on an idle host first.

## CI run of a86d054: stopped

a86d054 judged the divider's rows in signoff/div2.toml alone (the div2 bench had run in both configurations) and put the power deck at trtol 7. Its CI run on a clean clone started at 00:17 and was stopped by hand 43 minutes in, because it was on course for about two hours. The qvco benches had ended after 31 to 41 minutes (23.6, 26.8 and 32.6 CPU minutes), the 20 quad samples after 23 minutes (259 CPU seconds a sample on average, 65.8 minutes in all in the run of c9862f3 against 86.5 here), and the model bench at tt had started 34.5 minutes in, against about 28 in the run of c9862f3. The host was not quiet: signoff/div2.toml's three runs shared it for the first 14 minutes, another tool process for the whole time and a few short probe runs for about 5 minutes.

Two causes were then measured on copies of the qvco bench's deck (div2 layout note): Magic's extraction wrote the divider as 77 transistors against the schematic's 35, and CPU time on this host rises steeply with its load, so that the same deck took 12.69 s of load time beside nine to twelve processes and 7.5 s beside four to six. The extraction is now written back as the schematic's devices (layout/merge_fingers.py), which takes the deck to within about 2% of the schematic's cost.

The pnoise bench's transients were the next largest cost. Its decks held the whole MMD on the I divider, 715 transistors of which only the clock input, the first cell and the level shift load the divider, and that part is what mmd_dummy holds. The qvco bench has loaded both copies with mmd_dummy since the qvco bench time note, and the pnoise bench (with the model bench's oscillator estimate, which runs the same decks) now does the same. At tt the first kicked transient took 3.0 minutes with mmd_dummy on both copies against 8.2 minutes with the MMD, both started together on the same host (build/work/pn_dummy_tt and a scratch copy of the commit before, build/work/pn_mmd_tt).

## CI run of 2240aae

`bash .ci/run` on a clean clone of 2240aae took 6915 s on 8 cores and ended with exit 0: signoff/div2.toml SIGNOFF PASS, signoff/driqo.toml SIGNOFF OPEN (49 of 54 spec items, every failure in signoff/pending). Nothing else ran on the host after its first 25 minutes, during which one other tool process and two probe runs of a few minutes shared it. Start and end are minutes after the CI start, read from the run folders' files as in the table of 6c3cfbf above.

| bench | start, tt to ff (min) | end, tt to ff (min) | CPU a corner (min) |
|---|---|---|---|
| qvco | 1 | 36 to 43 | 31.0 / 29.1 / 35.6 |
| quad, 20 samples at tt | 1 to 25 | 10 to 30 | 4.6 to 6.3 a sample, 112.4 in all |
| quad, corners | 29 | 64 to 67 | 34.9 / 34.7 / 37.3 |
| pnoise | 29 to 36 | 45 to 54 | 14.7 / 13.9 / 17.5 |
| model | 38 to 45 | 59 to 71 | 21.1 / 21.1 / 26.6 |
| relock | 45 to 57 | 57 to 69 | 11.9 / 11.4 / 12.7 |
| spur | 59 to 64 | 78 to 86 | 18.4 / 21.0 / 15.1 |
| power | 64 | 80 | 15.6 |
| mmd | 66 to 69 | 102 to 108 | 33.5 / 31.2 / 34.2 |
| loop | 71 to 79 | 114 to 115 | 61.5 / 53.5 / 56.6 |

The pnoise bench fell from 36 to 40 CPU minutes a corner to 14 to 18 with mmd_dummy on both dividers, and the model bench's oscillator estimate from about 35 to 7 to 9. Every bench that holds no transistor divider ran slower than in the CI run of c9862f3 on unchanged decks: the loop bench's behavioural settling run took 1169, 1181 and 1269 CPU seconds against 907, 840 and 940, and the logic bench 99 against 84. The host was therefore 18 to 30% slower on this day, which also explains why the qvco and quad benches, whose divider now costs what the schematic did, took more CPU than in that run.

The end is set by the loop benches, which start after the mmd benches in the order of the rows. The loop bench at ss ran three bank fits one after the other (banks 4, 3 and 2, 592 CPU seconds) before its locked and settling runs, and at tt two. The run ended 285 s inside the 7200 s bound, so it has no margin for a slower host. Not done in this change, and each needs its own runs:

- The loop bench's bank fits run side by side with their neighbours, taking the same steps from the results, so a corner waits for one round of fits in place of up to three (the power bench uses the same search).
- The spur bench's gain runs never release the MMD, so they can load the I divider with mmd_dummy as the qvco and pnoise benches do (about 6 to 14 CPU minutes a corner).

### Bank fits side by side and the spur bench's gain runs

Both cuts above were written after the CI run of 2240aae and checked one bench at a time on that commit's netlists (`signoff sim ... -j 1`, build/work/loop_ss and build/work/spur_tt of commit 0a62b75), with other simulators sharing the host:

| figure | CI run of 2240aae | this change |
|---|---|---|
| loop at ss: bank, kvco (MHz/V), lock point (V), MMD delay (ps), vtune capacitance (pF) | 2, 377.13, 0.6362, 150.0, 0.843 | the same |
| loop at ss: freq_error_khz, start_error_ns, step_error_pct, count and sign errors | 0.510, -0.267, 36.13, 0 and 0 | the same |
| loop at ss: fit CPU (s), bench wall time (s) | 592, 2234 | 1298, 1992 |
| spur at tt: ref_spur_dbc, kvco_high_mhz_per_v | -66.433, 297.94 | -66.433, 297.95 |
| spur at tt: gain runs' CPU (s) | 577.2 | 248.2 |

The bank search at ss ran banks 3, 4 and 5, then 2, 1 and 0, and reached bank 2 after two rounds of about 4.5 minutes in place of three. The second round's two banks beyond the step cost 700 CPU seconds that the chain did not need, so a second round now runs the current bank and the next one only.

## Loop model arithmetic

In the CI run of 2240aae the model bench at tt spent 490 CPU seconds in the loop model alone (model_cpu_s), nearly all of it in `Synthesizer.cycle`: a corner takes 20 phase records of 35768 reference cycles, and each cycle carries the filter and the oscillator phase over about six segments. Every segment worked on numpy arrays of three to six elements (the filter's modes, the six Gauss nodes, the pump tables), so numpy's call overhead set the cost. model/loop.py now does that arithmetic on Python floats:

- each filter mode keeps its rates and its modal matrices as tuples of floats beside the numpy arrays, and the modal state, drive, node rates and new state are plain sums of products,
- the pump tables are clipped with min and max and interpolated by np.interp's own formula,
- the tuning cubic's coefficients are floats, and a single vtune takes a scalar path (`Tuning.frequency_at`),
- the next event of a cycle is found without building a list of times.

The equations, the order of every noise source's draws and the interface used by the benches and tests are unchanged, and the array forms (`Network.growth`, `Tuning.frequency` on arrays) are kept for their callers.

The model bench was run once at tt on commit 1a5b5a6 (`signoff sim signoff/driqo.toml model --corner tt -j 1 --out build/work/model_tt`) with the CI run's netlists (netlist digest 892e2bc4b20a in both logs). Every printed figure other than the CPU lines is the CI run's to the last digit, among them jitter_ps 1.1361, frac_spur_dbc -71.13, margin_min_deg 51.54 and every frac_spur_* and jitter_* line.

| figure | CI run of 2240aae | build/work/model_tt |
|---|---|---|
| model_cpu_s | 490 | 156 |
| fit_cpu_s | 341 | 375 |
| pnoise_cpu_s | 435 | 418 |
| cpu_s | 1265 | 949 |

The two runs were made on differently loaded hosts, so the model's CPU was also timed on one host with a script outside the repository that runs `phase_record` of the model bench on the code of be108fa and of 1a5b5a6. It used the parameters of the test cases with curved tuning rows, the pump tables and pump noise of the CI run's fit at tt, channel 5260 MHz in band 3, without noise sources and with pump, r1 and r3 at seed 11.

| measurement | be108fa | 1a5b5a6 |
|---|---|---|
| full record without noise, one after the other (CPU s) | 29.9 | 6.8 |
| full record with noise, one after the other (CPU s) | 30.3 | 9.7 |
| 1000 cycles without noise, interleaved, least of 8 (µs a cycle) | 555 | 180 |
| 1000 cycles with noise, interleaved, least of 8 (µs a cycle) | 700 | 234 |

The records are not bit-identical, because numpy's matrix-vector products run in OpenBLAS, whose kernels round differently from a plain sum. The largest difference was 5.9e-9 rad without noise and 8.8e-9 rad with noise, or 1.3e-7 and 5.6e-8 of the record's peak. The code of be108fa differs from itself by the same amount when OpenBLAS is made to use its generic kernel (OPENBLAS_CORETYPE=Prescott): 5.9e-9 and 8.8e-9 rad. Both are a few units in the last place of the oscillator's phase accumulator, which holds about 6e5 cycles by the end of a record, so agreement to 1e-9 of the record's peak cannot be had without bit-identical sums. The jitter and spur of the script's records agree to six decimals.

## Flow, faults and the cuts that make room for them

The CI run of 2240aae ended 285 s inside the bound on the host where it ran, and the same commit did not end within 7200 s where CI runs. The flow bench (about 13 CPU minutes on one core) and the three planted faults, which signoff runs after every other check, add to that run: the relock fault reruns the relock bench at three corners, about 12 minutes of wall time at the end. Three further cuts were made for them, each checked on one bench at one corner against the CI run of 2240aae.

The quad bench runs at 50 steps a cycle in place of 200. I and Q are integrated on the same time steps, so trap's phase error, which lowers the frequency by about 0.1% at 50 steps, is common to both and cancels in their difference. Scratch copies of three of the CI run's decks with only the step changed gave:

| run (tt) | 200 steps (CI) | 100 steps | 50 steps |
|---|---|---|---|
| band 0, I kick | -0.0010 deg | -0.0011 deg | -0.0013 deg |
| band 7, Q kick | -0.0029 deg | not run to its end | -0.0033 deg |
| mismatch sample 1, band 0, I kick | 0.1893 deg | 0.1891 deg | 0.1903 deg |

The bench at 50 steps (build/work/quad50_tt with its 20 samples, build/work/quad50_ss without) gave a worst sample of 0.5938 deg against 0.5967 in CI (sample 14 in both), no sample moving by more than 0.0074 deg, and 0.0044 deg at ss against 0.0041. The 20 samples took 1695 CPU seconds (65 to 116 s each) against 6745 in CI, and the six runs at ss 543 s against 2084. The limit is 2 deg.

The mmd bench runs its modulus walk and its releases as two decks side by side, each in its own folder under the corner's run folder. Each deck keeps the 50 ns from enable to the first release that the tail bias needs (mmd standby note), so the pair costs about 50 ns more simulation than the one deck did. At tt (build/work/mmd_split_tt) every figure is the CI run's except release_step_phase, 0.456 against 0.455, and cycles_checked, 107 against 105, because each deck counts its own first release. The bench took 18 minutes of wall time against 38 in CI, and 34.3 CPU minutes against 33.5.

The relock bench runs its droop, its transistor MMD releases and its model fit side by side before the cosimulation, which needs all three. At tt (build/work/relock_par_tt) every figure is the CI run's, relock_us 2.450 among them, and the bench took 529 s of wall time. It prints the CPU of the three together (droop_release_fit_cpu_s), because they overlap.

## CI run of 13df324

`bash .ci/run` on a clean clone of 13df324 took 6268 s and failed. The power bench stopped at once with a pickling error: the loop bench's bank fits now run in worker processes, which look bank_fit up by its module's name, and the power bench loads benches/loop/run.py under the name loop_run without entering it in sys.modules. The fix enters it there, and a test pickles bank_fit through the power bench's loader. `signoff sim signoff/driqo.toml power --corner tt -j 1 --out build/work/power_tt` on the fix gave 30.109 mW, as in the CI run of 2240aae.

Every other row gave its figure. The spec check ended after 5197 s, and the three planted faults were each caught, in 1020 s. The end was set twice by slots, not by CPU:

- The loop benches at ss and ff started 46 minutes in, 9 minutes after the one at tt, because with eight slots they waited for the spur benches to end, and the loop bench at ff ended last, at about 86 minutes. The host was near idle for its last 10 minutes.
- signoff gives each fault an eighth of the slots divided by the number of faults, two here, so the relock fault ran tt and ss together and ff after them (8 and 9 minutes).

.ci/run therefore gives signoff/driqo.toml ten slots on the 8 cores (`signoff run -j 10`). All three loop benches then start with the mmd benches, and each fault gets three slots, so the relock fault's three corners run together. The benches' time-outs hold at a quarter more load: the longest bench against its time-out in this run was the spur bench, 17 minutes of its 40.

## CI run of 4ab155b

`bash .ci/run` on a clean clone of 4ab155b, with ten slots, ended with exit 0 in 6791 s: signoff/driqo.toml SIGNOFF OPEN (52 of 54 spec items, both failures in signoff/pending), signoff/div2.toml SIGNOFF PASS. The faults took 587 s against 1020, as expected from three slots each. The spec check took 6154 s against 5197 in the run of 13df324, so ten slots did not start the loop benches earlier: the earlier benches ran slower on the shared cores, the loop benches started 44, 45 and 55 minutes in against 37, 46 and 46, and their locked runs ended the spec check. The run is about 7 minutes inside the bound here, which is not enough for a slower host. The next cut must shorten the loop bench's locked run or its start, and eight slots with three-slot faults is not something signoff offers.

## Cuts after the CI run of 4ab155b

The last CI run on record where CI runs had not ended within 7200 s. Its test run printed 437 passed in 83.45 s, and the same tests on a checkout of 52b05ea took 75.1 s here at a load average of about 2.5, so that host is about a tenth to a fifth slower than this one. A run here must therefore end well under 6000 s. Five changes were made, none of which changes a deck that a row reads except the relock bench's release decks.

| change | why | check |
|---|---|---|
| signoff/driqo.toml on signoff's default eight slots, in place of ten | the spec check took 5197 s on eight slots (13df324, whose power bench stopped at once) against 6154 s on ten (4ab155b), and at ten the loop and mmd benches took 20 to 30% more CPU. More simulators than cores cost CPU on this host: the relock bench's three stages at tt took 496 CPU s at a load average of about 4 and 776 s at about 11, of which about 120 s is the split below | CI run below |
| the tests run beside the sign-off, after the logic images and the layout | about 40 s off the start of the run | CI run below |
| the loop bench's first round of bank fits runs the first bank and the one below it, and a later round one bank | the chain stepped down from bank 4 at tt and ss and stayed there at ff in every run so far, so the bank above was never used. Fits a corner fall from 3, 5 and 3 to 2, 3 and 2, and the power bench's search at tt from 3 to 2. The banks and their fit decks are the same | loop bench at ss and ff below |
| the loop model's block runs (pump, PFD and the channel's band) run beside the bank fits, not after the settling run | they need no bank, and at ss the settling run and the model's runs one after the other took longer than the locked run | loop bench at ss and ff below |
| the relock bench's six transistor releases run as two decks of three side by side | the release deck set the bench's wall time (5.3 of its 7 minutes at tt on a quiet host), and the relock fault reruns the bench at three corners on two slots after every other check. Each release keeps the phase and the following word that it has in the one deck, and the release after enable, which both decks begin with, is counted once. Each deck repeats the 50 ns enable and the first division, so the releases take about 40% more simulation | relock bench at every corner below |

`signoff sim signoff/driqo.toml loop --corner C -j 1 --out build/work/loop_C` on commit a9157b5 gave every printed figure of the CI run of 4ab155b at ss and ff: bank 2 and 4, freq_error_signed_khz 0.510 and -26.784, start_error_ns -0.267 and 0.134, step_error_pct 36.13 and 105.07, late and early cycles 1 and 13, 11 and 3, no count or sign error. At tt the settling run gave -7.814 kHz as in CI, and the locked run was stopped before its end to free the host for the CI run. The bank fits took 393, 636 and 453 CPU seconds (2, 4 and 2 fits; the single later round of 0639bf0 leaves 3 at ss) and the model's block runs 149, 135 and 208.

`signoff sim signoff/driqo.toml relock --corner C -j 1 --out build/work/relock2_C` on the two-deck bench gave relock_us 2.450, 2.425 and 1.825 us, the figures of the CI run of 4ab155b. At tt the one-deck bench of 9775f75 (build/work/relock_tt) gave an MMD delay of 23.5 ps, latency 3 and spread 0.005 cycles, and the two decks 23.0 ps, latency 3 and spread 0.002 cycles.

### Trtol in the settling run: not kept

The loop bench's behavioural settling run runs at trtol 1 because of its XSPICE devices. Copies of the settling decks of build/work/loop_C with `set xtrtol=7` (scratch folder outside the repository, run with ngspice directly and measured with the bench's own code, which reproduced the bench's figures on the trtol 1 records to the printed digit) took 18 to 25% fewer time points, but moved the settled error by up to 12 kHz:

| corner | freq_error_signed_khz, trtol 1 | trtol 7 | start_phase_error_ns, trtol 1 | trtol 7 | time points, trtol 1 | trtol 7 |
|---|---|---|---|---|---|---|
| tt | -7.814 | -0.121 | 0.2021 | 0.2041 | 109609 | 83744 |
| ss | 0.510 | -11.676 | 0.2009 | 0.2021 | 101943 | 83335 |
| ff | -26.784 | -33.155 | 0.1998 | 0.1998 | 115744 | 86483 |

The 32-cycle mean that the lock rows read wanders by about 10 kHz from one window to the next in both settings, ending 0 to 32 reference cycles before the end of the record, and the two settings take different paths through it. A change of that size in a row's figure is not a like-for-like cut, so the settling run stays at trtol 1.

## CI run of 0639bf0

`bash .ci/run` on a clean clone of 0639bf0 (eight slots) was started at 15:30 with nothing else on the host. The spec check ended SIGNOFF OPEN with 52 of 54 items, every failure in signoff/pending and every figure of the CI run of 4ab155b, after 5602 s. The run was then stopped in its fault phase, so that the change below could have its own run in the time left, and it has no wall time or fault result.

| bench | start, tt / ss / ff (min) | CPU, tt / ss / ff (min) |
|---|---|---|
| qvco | 0 | 22.7 / 21.5 / 28.0 |
| quad, 20 samples at tt | 0 | 30.3 in all, 72 to 113 s each |
| quad, corners | 8 | 9.6 / 9.2 / 12.9 |
| pnoise | 8 / 9 / 17 | 13.2 / 12.4 / 17.8 |
| model | 18 / 21 / 22 | 16.0 / 17.0 / 22.9 |
| relock | 22 / 25 / 26 | 15.6 / 14.6 / 16.5 |
| spur | 32 / 33 / 34 | 14.1 / 14.5 / 13.7 |
| power | 36 | 18.4 |
| mmd | 37 / 40 / 42 | 38.4 / 35.6 / 39.6 |
| loop | 50 / 53 / 53 | 59.0 / 51.4 / 58.4 |
| flow | 56 | about 21 (1260 s of wall time) |

The loop benches started 50 to 53 minutes in, against 44 to 55 in the run of 4ab155b, and the one at tt, whose locked run is the longest (1742 CPU s), ended the spec check at 93 minutes. From about 58 to 78 minutes the three locked runs and the three settling runs shared the host with the six simulators of the mmd benches, the flow and the block benches at a load average of 11 to 17, each simulator getting 0.55 to 0.65 of a core. After the mmd benches ended the load fell to 6 and then 3, so for the last 15 minutes of the spec check five cores stood idle while the locked runs caught up. The benches that print their CPU used about 645 CPU minutes in all, 81 minutes of the 8 cores, so the idle tail added about a tenth to the spec check.

The mmd bench now runs at nice 5 (`nice -n 5` in its command), so that its simulators yield the cores to the loop benches and take up the idle cores after the settling runs end. Its figures do not depend on its priority. Its time-out rises from 60 to 80 minutes, because it may now take longer in wall time. signoff/driqo.toml runs on nine slots, which gives each of the three planted faults three, so that the relock fault runs its three corners at once in place of two rounds.

## CI run of 94a4286

`bash .ci/run` on a clean clone of 94a4286 (nine slots, the mmd bench at nice 5), started at 17:07 with nothing else on the host, ended with exit 0 in 5943 s: signoff/driqo.toml SIGNOFF OPEN (52 of 54 spec items, both failures in signoff/pending, every figure that of the CI runs of 0639bf0 and 4ab155b), the three planted faults caught in 494 s, and signoff/div2.toml SIGNOFF PASS. The spec check took 5443 s against 5602 s in the run of 0639bf0. The loop benches started 43, 49 and 50 minutes in, and the mmd benches, which yielded them the cores, ran their simulators at about a quarter of a core each until the settling runs ended and then filled the idle cores, ending last. CPU a corner, tt / ss / ff, in minutes: qvco 24.7 / 23.3 / 30.3, quad corners 11.2 / 10.3 / 14.2, quad samples 28.9 in all, pnoise 15.2 / 14.1 / 19.6, model 17.5 / 16.9 / 22.6, relock 16.7 / 15.8 / 17.0, spur 13.3 / 13.2 / 12.5, power 16.2, mmd 39.6 / 37.8 / 39.8, loop 62.5 / 54.7 / 64.4, logic 1.1, and the flow took 1183 s of wall time.

The run is 848 s shorter than that of 4ab155b. With the host where CI runs about a tenth to a fifth slower (above), it comes to about 6500 to 7100 s there, which still leaves little margin. The spec check is now close to the CPU of its benches spread over the 8 cores, so a further cut must take CPU out of the benches themselves. The largest are the loop bench (about 180 CPU minutes over the three corners, its locked runs about 80), the mmd bench (about 117) and the qvco bench (about 78).

## CI run of 3ecc008: over the bound

The CI run of 3ecc008, with the redesigned QVCO, the settled-run check, the crossing cases of the qvco, mmd and pfd benches and the pnoise bench's wider kick spacing, did not end within 7200 s where CI runs: its spec check alone took 7162 s, and the planted faults had not run. The kick spacing had taken the pnoise bench from about 15 to about 29 CPU minutes a corner (pnoise kick spacing note), and the crossing cases added about 20 CPU minutes.

Three changes followed, each checked on its own bench at one or more corners before it was merged:

| change | CPU before | CPU after | figures | note |
|---|---|---|---|---|
| pnoise bench: low-frequency probes as current doublets fitted in their own windows | 29.2 and 29.8 min at ss and tt | 21.6, 23.5 and 23.9 min at ss, tt and ff | phase_noise -113.39 dBc/Hz at ss against -107.28 with the step probes, whose bank-end sensitivities were not resolved | phase noise low-frequency sensitivities |
| loop bench: the settling run's oscillator and divider in the phase domain | settling run 1157 s at tt, 1365 s at ss, about 1090 s at ff | 927, 751 and 1116 s | settled error -1.866, -6.176 and -9.344 kHz against +5.173, +0.269 and -7.975, inside the 32-cycle mean's own wander at each corner | loop phase domain |
| mmd bench: the word through kit buffers behind a digital select in place of five multiplexers (888 to 848 MOS devices) | paired cuts: 199.4 s (release deck), 177.7 s (walk deck) | 175.7 s and 166.7 s with KLU, about 5% from the devices alone | every figure at tt and ss and in the crossing case unchanged | MMD bench time |

The phase-domain settling run saves less than planned, because the transistor PFD, pump, filter and bias, not the oscillator, set its step at trtol 1. The qvco bench was profiled as well (build/work/qvcobefore_ss on commit 3ecc008, 25.5 CPU minutes at ss, 81% of each run in device evaluation): its runs are set by the rows, the kicks, the step and the settling lengths, so nothing was cut there. A staged ngspice session that continues a run instead of rerunning it saved 1.3 CPU minutes in the slow, cold case at ss, and was not merged, because the model and loop benches' fits share its run function and were not rerun with it.

## Run of 436f9ea

`bash .ci/run` on a clean clone of 436f9ea was started here at 09:20 on 8 cores with nothing else on the host, after the three cuts above. The benches started and ended at these minutes after the start, with the CPU that each printed:

| bench | start, tt / ss / ff (min) | end (min) | CPU, tt / ss / ff (min) |
|---|---|---|---|
| qvco | 0 | 41 / 39 / 49 | 34.6 / 32.9 / 39.2 |
| quad, 20 samples at tt | 0 | 10 | |
| quad, corners | 7 | 24 / 21 / 27 | 14.6 / 12.0 / 16.8 |
| pnoise | 7 to 9 | 48 / 48 / 51 | 32.5 / 31.7 / 33.0 |
| model | 21 / 24 / 27 | 65 / 59 / 74 | 34.4 / 27.2 / 35.1 |
| relock | 39 / 41 / 48 | 54 / 56 / 62 | 21.8 / 20.4 / 23.8 |
| spur | 48 / 49 / 51 | 69 / 70 / 75 | 15.8 / 16.0 / 17.7 (lock and gain runs) |
| power | 54 | 78 | 22.9 (fit and locked deck) |
| mmd | 56 / 59 / 62 | 120 / 121 / 123 | 45.9 / 67.4 / 49.8 (the ss figure with the crossing case) |
| loop | 70 / 71 / 71 | 118 / 109 / 131 | 76.1 / 59.9 / 85.6 |
| flow | 71 | 100 | no figure |

The load stood at 12 to 17 from about 20 minutes in. The same decks took about a third more CPU than on a quieter host (qvco at ss 25.5 CPU minutes in build/work/qvcobefore_ss of the QVCO bench time runs, pnoise at ss 21.6 in build/work/pnoiseC_ss), and the qvco and pnoise benches took 35 to 100% more than in the CI run of 94a4286, on the same 117 QVCO instances. The loop benches started 70 minutes in, where the run of 94a4286 started them after 43 to 50, so the spec check alone took 7858 s (SIGNOFF OPEN, 66 of 67 items, model_agreement the only failure), and the CPU cut to 500 minutes of the plan (Benches and runs) must come before the next landing.

The run ended with exit 0 after 8549 s: signoff/driqo.toml SIGNOFF OPEN (66 of 67 spec items, model_agreement in `signoff/pending` the only failure, the three planted faults caught in 685 s), signoff/div2.toml SIGNOFF PASS and 592 tests passed. That is 1349 s over the bound on this host.

## Core tokens: no more simulators than cores

In the run of 436f9ea the load stood at 12 to 17 on 8 cores: signoff's nine slots, plus the second and third simulators that the loop, relock and mmd benches start beside their first. One deck of the qvco bench (code 3 at 0.5267 V from the I kick, tt, copied from that run's qvco folder into a scratch folder outside the repository, run with ngspice directly and timed by /usr/bin/time) gave:

| copies run at once | mean user CPU a copy (s) | mean wall time a copy (s) |
|---|---|---|
| 1 | 22.66 | 22.74 |
| 8 | 23.25 | 23.36 |
| 16 | 31.90 | 62.69 |

At twice as many simulators as cores each deck took 41% more CPU, and the sixteen took 63 s against the 47 s of two rounds of eight. That matches the third more CPU that the benches printed in the run of 436f9ea against quieter hosts.

Every simulator of the benches now holds a core token while it runs (lib/cores.py): one of as many lock files under build/cores as the process may use cores, taken in order of a priority, then of the time the bench started, then of arrival (Priorities and twelve slots, below), the way make's jobserver bounds its jobs. ngspice through lib/spice.py and the mmd bench's own runner, and the flow's single-core make, take one each; the benches' Python between runs and the decks that signoff runs itself (lobuf, lf, bias, bias_start, cp, mash_cosim) take none. The mmd bench's nice 5 is gone, since the tokens keep its simulators from crowding the loop bench. Tokens change only when a deck starts, never what it computes: the pfd bench at tt through the tokens (build/work/pfd_tok) printed the figures of the run of 436f9ea to the last digit. `.ci/run` prints the number of tokens and, at its end, the user and system time of all its children in CPU minutes.

### First try: every run in turn, nine slots

`bash .ci/run` on a clean clone of 59e8054 (every run at one priority but the loop bench's locked run, nine slots) was started here at 13:58 and stopped after 70 minutes, when the change below was ready. The load stood at 8 to 9 throughout. CPU a corner, tt / ss / ff, in minutes, against the run of 436f9ea:

| bench | run of 436f9ea | 59e8054 with tokens |
|---|---|---|
| qvco | 34.6 / 32.9 / 39.2 | 26.9 / 25.8 / 30.0 |
| quad, corners | 14.6 / 12.0 / 16.8 | 11.6 / 9.2 / 13.5 |
| pnoise | 32.5 / 31.7 / 33.0 | 24.8 / 24.1 / 24.9 |
| model | 34.4 / 27.2 / 35.1 | 25.5 / 19.6 / 25.0 |
| relock | 21.8 / 20.4 / 23.8 | 14.9 / 13.9 / 16.4 |
| mmd | 45.9 / 67.4 / 49.8 | 32.8 / 48.0 / 34.2 |

Every bench took about a quarter less CPU, and the whole run had used 530 CPU minutes when it was stopped, 95% of the 8 cores. The loop benches at ss and ff still started only 63 minutes in: the nine slots were held by benches that waited for tokens, because the six decks of the mmd benches, about 17 minutes each, and the loop bench at tt held most of the tokens from about 46 minutes on. The spur bench at tt waited 15 minutes for one deck and took 32 minutes of its 40-minute time-out.

### Priorities and twelve slots

signoff/driqo.toml now runs on twelve slots, so that the loop benches start with the mmd benches, and the tokens go by priority:

| priority | runs |
|---|---|
| 0 | the loop bench's locked run, the longest single run, which ends the sign-off |
| 1 | the loop bench's bank fits and the model's block runs, which the locked run waits for |
| 2 | the pfd and droop benches (short runs that start after the long ones in the row order) and the flow (one wait before about 25 minutes of flow, against a 40-minute time-out) |
| 5 | every other run, the loop bench's settling run among them |

A second try on a clean clone of 0f96517, with these priorities and every run of one priority in order of arrival, was started at 15:09 and stopped after 29 minutes. The twelve slots started the loop, mmd and flow benches 29 minutes in, against 46 to 63 in the first try, but the qvco bench, which runs one deck at a time, got only its share of the tokens among twelve benches: at 29 minutes it had written 48, 52 and 47 of its 73, 79 and 73 logs at tt, ss and ff, about one a minute, so at ss it would have come within minutes of its 60-minute time-out.

Among runs of one priority the tokens therefore go to the bench that started first, and then in order of arrival, so a bench waits only for the benches started before it, as it did for signoff's slots. The loop benches' fits hold at most nine tokens for about 8 minutes, and their locked runs three. A bench's time-out counts its waits, so the qvco bench's time-out rises from 60 to 90 minutes, the spur and power benches' from 40 to 60 and the relock bench's from 30 to 45. No row, deck or figure changes with the tokens or the slots.

## CI run of 9d20c78

`bash .ci/run` on a clean clone of 9d20c78 (core tokens in order of priority, bench start and arrival, twelve slots) was started here at 15:39 on 8 cores. Light processes of two other work trees (single pytest files and Icarus runs, no simulator) shared the host. It ended with exit 0 after 7288 s and 770.4 CPU minutes: signoff/driqo.toml SIGNOFF OPEN (66 of 67 spec items in 6740 s, model_agreement in `signoff/pending` the only failure, the three planted faults caught in 543 s), signoff/div2.toml SIGNOFF PASS and 602 tests passed. Its 374 values are those of the run of 436f9ea to the last printed digit.

| bench | start, tt / ss / ff (min) | end (min) | CPU, tt / ss / ff (min) |
|---|---|---|---|
| qvco | 0 | 32 / 29 / 32 | 25.2 / 23.7 / 27.9 |
| quad, corners | 6 | 20 / 17 / 21 | 11.2 / 9.1 / 12.8 |
| pnoise | 7 | 33 / 31 / 34 | 22.8 / 21.5 / 22.4 |
| model | 7 / 8 / 8 | 46 / 42 / 57 | 22.9 / 17.5 / 23.7 |
| relock | 17 / 20 / 21 | 34 / 40 / 42 | 13.7 / 12.5 / 15.1 |
| spur | 29 / 31 / 32 | 50 / 50 / 55 | 10.8 / 10.7 / 12.4 |
| power | 32 | 54 | 16.8 |
| mmd | 33 / 34 / 36 | 63 / 76 / 77 | 35.5 / 52.0 / 35.8 |
| loop | 40 / 42 / 42 | 97 / 89 / 112 | 59.1 / 45.8 / 66.3 |
| flow | 47 | 64 | 997 s of wall time on one token |

The load stood at 8 to 9 throughout. The loop benches started 40 to 42 minutes in, against 70 in the run of 436f9ea, but their first deck, the blocks' operating point, ran in the bench's main process at the common priority, so at ss and ff it waited behind the mmd benches' decks, which had started first (at ff it was still waiting 68 minutes in), and the locked run at ff started only 76 minutes in and ended the spec check. That deck now takes its token at the fits' priority (commit after 9d20c78, checked by starting the loop bench at tt and stopping it once its fits ran, build/work/loop_rank_tt). The mmd bench's crossing case at ss took 18.1 CPU minutes, against the 5 minutes that the crossing's budget gives it.

At 7288 s the run is 88 s over the 120 minutes on this host. The host where CI runs took 0.85 of this host's time for the same spec check in the CI runs of 62fcf9b (6665 s there, 7858 s here for the same decks), which puts this run at about 6200 s there. The total of 770 CPU minutes is still half again the plan's 500, so the cut of the benches' own CPU remains open.
