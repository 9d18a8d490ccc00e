# Phase noise kick spacing

The pnoise testbench reads the impulse sensitivity of the QVCO from 43 charge kicks in one transient (note QVCO phase noise estimate, Impulse sensitivity). Each kick is now 10 cycles after the one before, its sign is the opposite of that kick's, and its phase shift is read from the crossings between 7 cycles after it and a third of a cycle before the next kick. The check of the kicks (twice the charge, a gain within 0.25 of one) and the kick counts are unchanged.

## Failure at ss

On the redesigned core (ip/qvco.sp md5 5d887d37, commit 9bee757) the testbench stopped at ss in band 0 with no figure, because the coupling gate's check kicks gave 1.307 times the fitted shift per charge (the run of the note QVCO at slow transistors, -40 C and 1.14 V, Results). The kicks were then 4 cycles apart, all of one sign in each run, and each shift was the mean phase from 1.5 cycles after the kick to a third of a cycle before the next.

## Cause

The oscillator had settled before and across the kicks. In band 0 the swing was 0.671 V (the smaller of I and Q, half the differential peak-to-peak), changing by -0.15% across the kicks and by +1.7% over the 12 cycles before the first kick, and the frequency moved from 5.435 to 5.444 GHz over the whole transient. The settled-run rule (at least 0.4 V, changing under 2%) was therefore met, and longer settling would not have changed the result.

The common phase of the two cores keeps moving for about 12 cycles after a kick at ss, while the differential phase between the cores rings back towards quadrature and the amplitudes recover. After the first tank kick it read -2.47, -1.53, -0.94 and -0.58 mrad at the next four crossings, against -1.60, -0.46, -0.17 and -0.02 mrad at ff. With kicks 4 cycles apart, each shift was read in the middle of its own relaxation, and the rest of that relaxation was added to the shift of the next kick, which belongs to another group. The coupling gate's kicks (2 fC, about 1 mrad) follow the tail kicks and are the smallest steps of the three groups, so they were hurt most.

A second, slower error came from the sign of the kicks. Every kick of the positive run injected positive charge, and part of that charge stayed on vtune (held by the filter in cal) and on the varactor wells. The two runs then drifted apart in frequency by about 0.02 to 0.045 mrad a cycle across the kicks (about 20 to 40 kHz at 5.44 GHz), growing as the charge built up, and every window added that ramp to its kick's shift.

The response itself is linear. A transient of the same deck with 24 kicks 24 cycles apart (build/work/exp_sparse_ss: 16 coupling-gate kicks at the failed run's phases, three of them at 4 fC, and four tank and four tail kicks, cells.spice md5 5af34510, 476 and 502 CPU seconds for the two signs) gave each kick's final shift from lines fitted to the last 12 cycles before and after it. At 0.31 of the cycle the gate's shift per charge was 5.53e11 rad/C at 2 fC and 5.59e11 rad/C at 4 fC, 1% apart. Against those final shifts the failed run's fits read 0.85 (gate), 1.32 (tank) and 0.79 (tail) times the value, with an rms difference of 0.33 to 0.47 of each group's rms sensitivity. So the failed measurement was wrong in every group, and the check caught it only where the error was largest against the step.

## Attempts

Each attempt was judged against the final shifts of build/work/exp_sparse_ss: the failed run's or the new run's band 0 fit was evaluated at the sparse kicks' phases, and the gain and rms difference are given as a share of the group's rms sensitivity. The first two attempts were tried on the stored transients of the failed run, without new simulation.

| attempt | change | check gains (tank, tail, gate) | against the final shifts (gain, rms difference) |
|---|---|---|---|
| failed run | kicks 4 cycles apart, one sign, read from 1.5 cycles | 0.941, 0.883, 1.307 | tank 1.32, 0.40; tail 0.79, 0.47; gate 0.85, 0.33 |
| 1 | a line through each window's crossings from 1 cycle on, extrapolated back to the kick | 0.986, 0.964, 1.046 | tank 1.14, 0.42; tail 0.46, 0.91; gate 1.13, 0.38 |
| 2 | the part of the relaxation linear in the measured differential phase and the two cores' amplitude changes taken out | 1.010, 0.998, 0.918 | tank 1.26, 0.32; tail 0.89, 0.34; gate 0.96, 0.27 |
| 3, build/work/pnoise_ss_spacing (commit bd71cc7) | kicks 10 cycles apart, read over the last 1.65 cycles, one sign | 0.990, 0.982, 1.051 | tank 0.985, 0.022; tail 0.82, 0.32; gate 0.80, 0.28 |
| 4, build/work/pnoise_ss (commit 299ecac) | as 3, signs alternating, read from 7 cycles | 0.993, 0.961, 1.043 | tank 1.006, 0.018; tail 0.993, 0.29; gate 1.032, 0.12 |

Attempts 1 and 2 pass the check but not the comparison, which shows that the check alone does not prove the measurement. The line of attempt 1 reads the jump in the middle of the relaxation, and attempt 2 leaves out the states that the two amplitudes and the differential phase do not hold (the tail and gate nodes, the varactor wells). Superposing the sparse run's measured kick responses at other spacings, with the shift read over the last two cycles before the next kick, gave rms errors of 13% (gate), 17% (tank) and 59% (tail) at 4 cycles, 2.6%, 4.0% and 18% at 8 cycles, 1.0%, 1.6% and 7.7% at 10 cycles, and 0.6%, 0.5% and 2.4% at 12 cycles. 10 cycles was taken as the cost limit. The tail group has the smallest sensitivity and the largest relaxation against it, so it keeps the largest error.

In attempt 3 the tank group matched the final shifts, while the tail and gate groups carried an offset of about 0.27e11 and 1.1e11 rad/C at every phase. Both are the same 0.2 to 0.3 mrad per 10-cycle window, the frequency ramp of the charge held on vtune, divided by each group's charge (10 fC and 2 fC). The band 7 run of attempt 3 also stopped, because a window from 8 cycles could fall between two crossings when the next kick came 9 cycles on. Attempt 4 reverses every other kick's sign, so that the held charge no longer builds up, and reads from 7 cycles, so that every window spans at least 1.65 cycles. It is the present testbench. Its tank and gate fits match the final shifts within 2% and 12% rms, and the tail fit has the right gain but a scatter of 0.29 of its rms sensitivity. The tail kicks follow the tank kicks, whose relaxation at some phases still moves the common phase by about 0.1 mrad a cycle at 9 cycles, a tenth of a tail kick's step. The tail node reaches the figure through the tails group and the NMOS pairs' source, and at ss the tails group is -130.6 dBc/Hz against a total of -107.3, so that scatter moves the total by far less than 0.1 dB.

## Settled runs

The free-running run that measures the period must now show a settled swing over its last 12 cycles, or it is rerun with twice the settling length up to the 200 cycles of the settled-run rule, and the kicks start after the length that settled. Each kicked run must hold the rule across its kicks. Both checks cost no simulation when the first run has settled, as in every run below.

## Runs

Each run below is `signoff sim signoff/driqo.toml pnoise --corner C -j 1 --out build/work/RUN` on ip/qvco.sp md5 5d887d37, with cells.spice md5 20948dd4 in every run folder. The failed run and build/work/exp_sparse_ss used cells.spice md5 5af34510, whose mmd_dummy still held the AC-coupled clock input (mmd_clock_input) that the present tree does not, so the comparisons above carry that small difference in the dividers' load. Figures are estimates in dBc/Hz at 1 MHz. The swing is the smaller of the two kicked runs' across the kicks, and every free run settled within its first 20 cycles.

| run, commit | corner | phase_noise (worse band) | band 0 | band 7 | vtune filter apart | swing across the kicks, band 0 / 7 (V) | CPU minutes |
|---|---|---|---|---|---|---|---|
| build/work/pnoise_ss, 299ecac | ss | -107.28 | -107.28 | -111.74 | -103.55 | 0.673 / 0.597 | 29.2 |
| build/work/pnoise_tt, 299ecac | tt | -112.91 | -112.91 | -114.17 | -105.64 | 0.805 / 0.772 | 29.8 |
| build/work/pnoise_ff, 299ecac | ff | -114.34 | -114.34 | -115.94 | -107.07 | 0.861 / 0.843 | 26.3 |
| build/work/pnoise_tt_spacing, bd71cc7 (attempt 3) | tt | -112.58 | -112.58 | -113.89 | -105.62 | 0.805 / 0.772 | 31.4 |
| build/work/pnoise_ss_spacing, bd71cc7 (attempt 3) | ss | stopped in band 7 (an empty window) | | | | 0.671 / | |

Every check passed in the runs of 299ecac, with gains of the check kicks from 0.898 (tail, tt, band 0) to 1.117 (gate, ff, band 7) and gaps of 0.13 to 0.22 cycles.

| band 0 at ss, build/work/pnoise_ss | tank | tail | gate |
|---|---|---|---|
| gamma_rms | 0.1470 | 0.0462 | 0.1946 |
| gain of the check kicks | 0.993 | 0.961 | 1.043 |
| check scatter | 0.019 | 0.049 | 0.084 |

| group, band 0, dBc/Hz at 1 MHz | ss | tt |
|---|---|---|
| bank switch ends | -109.66 | -118.91 |
| varactor bias | -113.44 | -118.33 |
| cross-coupled pairs | -117.88 | -119.08 |
| coupling pair | -121.91 | -122.23 |
| tail bias | -121.87 | -125.90 |
| tank and coil loss | -124.76 | -127.39 |
| tails | -130.63 | -131.06 |

phase_noise at ss is now measured and misses its limit: -107.28 dBc/Hz against at most -108 (design target -111). The ISF groups (tank, pairs, coupling, tails and varactor feeds) sum to -115.7 dBc/Hz there, and the miss comes from the low-frequency nodes, the bank switch ends above all. Their sensitivities are fitted from the probes after the kicks, and at ss the fit is poor: 470.7, -105.2, -60.8, 36.2, 56.9 and -140.2 MHz/V for vtune, the tail gates, banks 0 to 2 and the varactor bias, with standard errors of 15 to 38 MHz/V and an rms residual of 2.18 mrad, against 0.68 mrad at tt, most of it after the bank 2 and varactor bias probes. The banks again come out with mixed signs, where physics expects one sign in proportion 1:2:4. The probe section of the failed run (kicks 4 cycles apart, one sign) gives the same values from its stored transients (bank 0 to 2 at -60.4, 39.2 and 46.5 MHz/V, residual 2.15 mrad), so this estimate belongs to the redesigned core at ss and not to the change of the kicks. The earlier failure at ss hid it. The row's failure and the next step are in the note Phase noise row at ss.

The model bench takes its oscillator noise through the same code. `signoff sim signoff/driqo.toml model --corner ss -j 1 --out build/work/model_ss` at commit 6d1f681 (299ecac with the main line merged, whose loop model's PFD reset deck takes the 1 Tohm shunt that it needs at ss) passed every check. Its estimate in band 2 gave -108.80 dBc/Hz, again with the low-frequency nodes near the limit.

| row, ss | build/work/model_ss | CI run of 94a4286 | limit |
|---|---|---|---|
| jitter | 1.2927 ps | 1.3248 | at most 1.5 |
| fractional_spur | -71.74 dBc | -70.75 | at most -40 |
| margin_min | 51.48 deg | 51.31 | at least 45 |
| model_tuning_fit | 3.42 % | 3.68 | at most 10 |

The same command at 299ecac alone stopped in the PFD reset deck at ss (the bias block found no operating point, build/work/model_ss_before_merge) before it reached the oscillator.

## Cost

A kicked transient now runs 540 cycles instead of 282, and it took about 7 CPU minutes at ss against about 4 before. The kick signs and the settled-run checks cost nothing.

| corner | CI run of 94a4286, former core and testbench | former testbench on the redesigned core | present testbench (commit 299ecac) |
|---|---|---|---|
| tt | 15.2 | not run | 29.8 (build/work/pnoise_tt) |
| ss | 14.1 | stopped after about 8.5 | 29.2 (build/work/pnoise_ss) |
| ff | 19.6 | 22.1 | 26.3 (build/work/pnoise_ff) |

The model bench runs the same estimate in one band. At ss it took 20.5 CPU minutes (build/work/model_ss, commit 6d1f681, its estimate in band 2 746 CPU seconds) against 16.9 in the CI run of 94a4286. Together the change adds about 45 to 50 CPU minutes to CI, whose run of 94a4286 took 99 of its 120 minutes of wall time, so the CI time note's budget must be taken again before the change lands. Spacing of 8 cycles would save about a fifth of the increase at the price of about two and a half times the error (see Attempts).
