# Model agreement on the locked run

step_error_pct compares the loop model with the transistor run started in lock (loop-locked note). Both give the output frequency deviation from 5240 MHz in each of the 16 judged reference cycles after the 0.3 ns phase step, and step_error_pct is the largest difference between the two as a share of the peak magnitude of the transistor response. The row model_agreement allows 20%. The row is missed.

## Attempts

| attempt | what changed | corner | step_error_pct | run folder |
|---|---|---|---|---|
| 1 | model fitted by model/fit.py alone. Band 4, where the loop locks, is a straight line through its vmid point with the slope of band 3 | tt | 31.14 | build/work/loop_tt |
| 2 | band 4 of the model from the parabola of the loop bench's fit run, with that run's MMD delay (288 ps) and vtune capacitance (0.743 pF) | tt | 53.31 | build/work/loop_tt, records reread (DRIQO_LOOP_REREAD=1), model's block runs made again |
| 3 | band 4 of the model from a parabola through three constant-vtune runs of the fit deck at 0.70, 0.7393 and 0.78 V, each measured between 20 and 28 ns (5235.0, 5243.6 and 5252.2 MHz), the rest as attempt 2 | tt | 25.71 | model run on the records of build/work/loop_tt, oscillator runs in build/work/loop_diag_tt |
| 4 | as attempt 2, where the model's own fit had measured band 3, in which the loop locks at ss, so its table was kept | ss | 60.62 | build/work/loop_ss, records reread, model's block runs made again |

In attempts 1 and 2 at tt the transistor deck starts 9.3 MHz above the channel and the model starts 12.2 MHz (attempt 1) or 2.8 MHz (attempt 2) above it. The difference between the two responses is almost constant over the 16 cycles (6.5 MHz falling to 3.4 MHz in attempt 2), while the step itself moves the transistor output by only about 3 MHz. The miss is therefore set by the oscillator's frequency at the start vtune, not by the loop dynamics of the model. In attempt 3 the model starts 6.2 MHz above the channel and follows the transistor response about 3 MHz below it, rising by 3.8 MHz over the first nine cycles against 3.0 MHz for the transistors. At ss the transistor deck starts 8.0 MHz above the channel and the model 5.0 MHz above it, and both fall over the 16 cycles (to 5.1 and 0.9 MHz).

## Cause

The lock point comes from a parabola through three points of the fit run (0.5, 0.6 and 0.7 V, each measured 3 ns after its step), and at tt the lock point of 0.739 V lies beyond the last point. Two constant-vtune runs of the same fit deck at 0.7393 V (build/work/loop_diag_tt, diagnostic decks run outside signoff) gave 5243.6 MHz between 20 and 28 ns without a capacitor on vtune, and 5243.9 MHz with the filter's C3 (a cap_cmim of 34.72 um) on vtune, against the 5240 MHz that the parabola predicts. C3 is therefore not the cause. The parabola reads about 4 MHz low at the lock point, and the oscillator still drifts by about 0.5 MHz between 12 and 28 ns. Even the settled points leave the whole deck about 3 MHz faster than the fit deck at the same vtune. The whole deck of the locked run with the loop open (PFD and pump disabled, same preset, build/work/loop_diag_tt/diag_open.sp) ran at 5248.8 MHz between 20 and 28 ns with vtune at 0.751 V, about 2.7 MHz above the fit deck at the same vtune. The offset is therefore in the deck around the oscillator, where the fit deck has resistors in place of the pump and filter on the bias block and no filter on vtune, and not in the loop. The same open-loop run shows why vtune starts high: with no source on vtune, the varactors move it from the 0.739 V preset to 0.754 V while the oscillator starts, and it relaxes through R3 only slowly. In the locked run it stood at 0.751 V at the first judged edge, which adds 2.6 MHz at 229 MHz/V.

## Fix

The fit should be made on the whole deck with the loop open, vtune driven through the drawn filter from a source on cpout, with points that bracket the lock point and are measured on a settled oscillator, and the model's table for the locking band should come from those points. The preset of the locked run must then put the whole deck within a few hundred kHz of the channel, which can be checked in the run itself (step_deviation_c00_mhz). The model's own fit should measure the band that the loop locks in, its MMD delay and the vtune capacitance at the corner, so that the bench needs to hand nothing over.

## Attempts on a preset from the whole deck, not kept

Attempts 5 to 7 changed the loop bench so that the locking band's table and the locked run's preset came from the whole deck with the loop open, vtune held through the drawn filter, and the run withheld step_error_pct when its first judged cycle lay more than 0.3 MHz from the channel. They were built on a branch of the loop bench that was not merged, so the loop bench in CI is still the one of attempts 1 to 4. Their run folders are in the work tree of that branch (build/signoff/NAME.sim.loop/spec/loop/CORNER). Attempts 5 and 6 ran on the QVCO with m near 0.14, attempt 7 on the QVCO with m near 0.55 and the MMD before its balanced AND latches.

| attempt | what changed | corner | first judged cycle from the channel (MHz) | step_error_pct | run folder |
|---|---|---|---|---|---|
| 5 | the locking band's line through two open-loop points of the whole deck, measured over the locked run's first judged cycle, and the preset at their lock point less the measured start lift of vtune | tt | -0.222 | 14.37 | driqo.sim.loop |
| 5 | as above | ss | -1.013 | 67.64 | loop_ss.sim.loop |
| 5 | as above | ff | +0.442 | 68.14 | loop_ff.sim.loop |
| 6 | the divider released at 40 ns instead of 10 ns, so the first judged cycle falls on a settled oscillator | ss | -0.782 | 14.49 | loop6_ss.sim.loop |
| 6 | as above | ff | -0.109 | 53.36 | loop6_ff.sim.loop |
| 7 | the two start points are the locked run's own deck with cpout and C1 at trial levels, stopped after the first judged cycle, so that the preset is measured rather than predicted | tt | +0.049 | 39.57 | loop7_tt.sim.loop |
| 7 | as above | ss | -0.416 | 14.94, withheld | loop7_ss.sim.loop |

Attempt 7 at ff was stopped by hand after its fit run, when the session ended. Cycle counts and pump signs were right in every judged cycle of every run above.

Attempt 7 at tt is the first run that starts within 0.05 MHz of the channel, and there the model misses by 39.57%. Once the preset is right, the difference is therefore in the loop's dynamics as the model has them, not only in where the run starts. The open-loop gain of the whole deck at the lock point read 346.81 MHz/V at tt and 404.41 at ss in that attempt, against the model's table from the qvco bench's deck; which of the gain, the pump's current at the lock point or the filter's values carries the rest was not found. The variant also raised the loop bench's CPU to 4595 s at tt and 3684 s at ss, against 2754 s at ss in the sign-off run of 7655288, which CI could not carry beside the quad bench. It was therefore not kept, and model_agreement stays in the pending list with the figures of the last CI run.
