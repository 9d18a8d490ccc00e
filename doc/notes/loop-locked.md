# Locked run of the loop bench

The locked run is the whole transistor deck (QVCO, dividers, buffers, MMD, PFD, pump, filter, bias and the modulator through d_cosim) started from the locked preset. The reference is placed 0.3 ns early, so the first fdiv edge lags its locked position by about 0.3 ns, and the run continues for 16 judged reference cycles. One run gives the cycle counts, the pump signs and the loop's response to the phase step. It runs beside the settling run, one ngspice process each.

## Expected moduli

The expected moduli come from the bit-exact modulator model (model/mash.py) started from reset, and never from the modulus pins of the same run. The logic is released from reset 0.35 reference periods before a rising edge and presents its n-th word at the n-th falling edge of its clock after release, with the reset word 16 before the first. The MMD takes the word on p at each fdiv edge and applies it to the division that starts at that edge (capture latency 0, loop-bench note). `lib/loop_measure.expected_moduli` applies this rule, and tests/test_loop_measure.py checks it against the modulator's own sequence, including the one-division-late reading of the capture-latency note. A capture within 0.5 ns of a word update is refused, because the word is changing there. The bench also checks that the word on p at the MMD's release is 16, the modulus at which the fit measured the release count.

## Pass conditions

Besides the rows lock_count and lock_sign (no wrong cycle length, no pump correction of the wrong sign), the run fails with a message on stderr in any of these cases:

| figure | condition | reason |
|---|---|---|
| judged_late_cycles, judged_early_cycles | both at least 1 | a pump that always pushes one way passes a one-sided record |
| distinct_moduli | at least 2 over the judged cycles | a single modulus does not exercise the capture register |
| start_error_ns | within 0.4 ns of zero | see below |

A cycle is judged when its phase error (fdiv less reference less the 1.17 ns offset) exceeds 0.05 ns. start_error_ns is the first phase error less the 0.3 ns asked. The reference is placed from the release count and delay of the fit run, and the MMD's release is retimed to an input edge whose phase differs between the two runs, so the first fdiv edge is known only to about one divider input period (0.38 ns at 2.62 GHz). A larger error means the placement itself is wrong.

## Step response and step_error_pct

The response is the output frequency deviation in each judged reference cycle: between successive reference edges, twice the frequency of the divided clock from its first to its last crossing inside the cycle, less 5240 MHz (`lib/loop_measure.cycle_frequency_deviation`). The bench prints it as step_deviation_cNN_mhz.

The model (model/loop.py) is fitted at the same corner by its own block runs (model/fit.py) and started from the run's state at the first judged reference edge: vtune, the voltage across C1, cpout and the lag of the first fdiv edge behind that reference edge. It takes the same moduli. step_error_pct is the largest difference between the model's and the transistor run's per-cycle deviation over the judged cycles, as a share of the peak magnitude of the transistor response (`lib/loop_measure.step_error_pct`). The row model_agreement requires at most 20%.

The model's fit measures the tuning curve only in the bands nearest the channel at vmid and continues every other band as a straight line through its vmid point. At tt the channel is nearest band 3 at vmid, while the loop locks in band 4 at 0.74 V, so band 4 would be a line with band 3's slope. The bench therefore puts the parabola of its own fit run (three points in the locking band, real loads) into the model's table for the locking band when the model's fit did not measure it, and also hands over the MMD delay and the vtune capacitance of that run, which the model's fit does not measure. All of these come from the same corner. The model's parameters are written to model_params.json in the run folder.

## Running on a loaded machine

The transistor run and the settling run go side by side. With DRIQO_LOOP_JOBS=1 they run one after the other, the settling run and the model's block runs first, and the settling figures are printed as soon as that run ends. With DRIQO_LOOP_REREAD=1 the bench measures the records already in its run folder instead of simulating again. Every deck is rebuilt and must equal the one on disk, every log is checked as after a new run, and only the model's block runs are made again.

## Results

Loop bench, run folders build/work/loop_tt and build/work/loop_ss, on the schematics as the runs started (their cells.spice, the same at both corners). The bench at ss was stopped at its time limit during the settling run (loop-bench note), so its locked figures were measured from the record with DRIQO_LOOP_REREAD=1, and its CPU time is taken from samples of the process. The ff corner was not run.

| figure | tt | ss |
|---|---|---|
| count_errors | 0 | 0 |
| sign_errors | 0 | 0 |
| judged_late_cycles, judged_early_cycles | 13, 2 | 5, 10 |
| distinct_moduli | 6 | 6 |
| start_phase_ns | 0.604 | 0.242 |
| start_error_ns | 0.304 | -0.058 |
| locked_cpu_s (119 to 120 ns of whole deck) | 1700 | about 1300 |

At tt the divider lengths matched the modulator model in all 16 judged cycles (16, 16, 16, 17, 16, 17, 16, 16, 16, 18, 14, 19, 15, 16, 17, 17), and every judged pump charge had the sign of its phase error. The start error of 0.304 ns is within the bound, but it is most of one divider input period and of the same sign as the step, so the run started 0.60 ns late rather than 0.3 ns. The whole deck also ran about 9 MHz above the channel at the first judged edge (step_deviation_c00_mhz = 9.317), because the oscillator of the whole deck runs faster than the oscillator of the fit run at the same vtune (loop-model-agreement note). The run is therefore a phase step on top of a frequency step. At ss the lengths and signs were right in all 16 cycles as well, the start error was -0.058 ns, and the deck started 8.0 MHz above the channel.
