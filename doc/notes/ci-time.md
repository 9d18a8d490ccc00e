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
- The loop bench's locked and settling runs and the power bench's deck also hold XSPICE devices (the modulator through d_cosim and its bridges), so ngspice runs them at trtol 1 as it ran the mmd bench. Together they took about 3400 CPU seconds a corner in the CI run of 6c3cfbf. The mmd bench's 16% from `xtrtol=7` suggests several CPU minutes a corner there, but the loop bench's rows read single edges of the transistor run, so the change needs the loop bench at every corner against its present figures before it is kept. It was not run.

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
