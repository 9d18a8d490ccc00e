# Settling run in the phase domain

The settling run of the loop bench closes the loop with the transistor PFD, pump, filter and bias block around a behavioural oscillator and divider fitted at the corner. The oscillator and divider now work in the phase domain. The half-rate phase of the oscillator is integrated on a node from vtune through the fitted line, and the divider compares that phase with targets held in the Verilog image as whole half-rate cycles, so nothing in the deck switches at the oscillator's rate. The preset (codes, vtune 1 MHz above the lock point, the divider 0.2 ns late), the modulator (loop_logic through d_cosim), the 2 us run, the varactors' capacitance on vtune and the measurement (mean output frequency error of the last 32 reference cycles) are those of the counting model it replaces.

## Oscillator phase

A B-source current of 1 mA per GHz of half-rate frequency charges 1 mF on node phase, so v(phase) reads the half-rate phase in cycles from 0 at time zero. The frequency is the straight line through the fitted lock point that the d_osc of the counting model took as its table, without the rounding to seven digits that the table's printing gave (under 1 kHz of output frequency, which moves the lock point by a few microvolts). The capacitor is large so that the 1 Tohm shunt of the deck options takes no measurable share of the current (about 2e-15 of it at 5000 cycles). The node draws nothing from vtune, which keeps the measured varactor capacitance as its only load beyond the filter.

## Divider

The Verilog image (benches/loop/divider_model.sv inside settle_top) holds two targets in half-rate cycles, 14 bits each, which the deck sums from their dac_bridge outputs. Two B-source comparisons with a tanh edge give rise, which goes high once the phase passes the rise target, and fdiv_a, which is rise while the phase is below the fall target. fdiv_a drives the kit buffer into fdiv as the bridge of the counting model did.

| step | event seen by the image | action |
|---|---|---|
| rising edge | fdiv_seen rises | the word on p becomes the modulus, and the fall target freezes |
| falling edge | fdiv_seen falls | the rise target steps by the modulus |
| rise cleared | rise_seen falls | the fall target becomes the rise target plus half the word on p |

Each target moves only while the other comparison holds fdiv low, and every bit of a target ramps at the same time and rate, so the summed target moves monotonically and no intermediate value can make an edge. The image sees the comparisons through adc_bridges, whose timing only orders these steps, while the edges themselves come from the phase. The d_cosim delay is 100 ps, above the 50 ps largest step, because a 10 ps delay stopped the first alignment run (build/work/ph_ss1) with a time reversal in the Icarus shim, as the loop-bench note describes for the former divider delay.

The counting model released its divider at modulus 16 and counted 16 input edges from release. The phase-domain divider holds its rise target in reset at a fixed phase, 16 cycles past the phase at release at the preset vtune, so the first edge comes within one input cycle of where the counting model put it. The run places the reference from the first fdiv edge of its own alignment run, as before.

## The fdiv edge

The rise comparison is centred at the fitted MMD delay plus 25 ps past the whole target, where the counting model's 50 ps bridge ramp was centred. The ramp is 800 ps wide in place of 50 ps. A 50 ps edge built from the phase has no breakpoints, and the 20 to 50 ps steps left it 3.5 ps rms of timing noise against the phase at the fdiv pin, against 0.09 ps for the bridge edge of the counting model. At 800 ps the noise is 0.19 ps rms (150 ns cuts at ss, below). The buffer's output edge, which the PFD sees, has a 20 to 80% rise of 148 ps against 144 ps, and the buffer adds about 136 ps more delay to the slower input at ss. A constant delay in the divider moves only the phase at which the loop locks, and the run places its reference from the edge it measures, so the settling figures do not depend on it.

## Measurement

The half-rate edges are the times at which v(phase) passes each half cycle, interpolated between the saved points, and they go into the same 32-cycle least-squares frequency of the counting model's half-rate clock. Every division between successive fdiv edges must be a whole count of the phase record within 0.01 cycles and lie between 13 and 20, or the run fails. In the bench runs the departures were 0.49, 0.20 and 0.43 ps rms at tt, ss and ff, 1.4 ps at most.

## Why not a d_osc at the divided rate

A d_osc whose control is the half-rate frequency divided by the modulus would give fdiv directly. The d_osc of ngspice 45 does not integrate its control: it takes each half period from one sample of the control, taken at the first call past 75% of the half period. At the half rate that half period is 190 ps and follows vtune closely, but at the divided rate it is 3 ns, and a vtune ramp of 3 mV/ns gave divisions 1e-3 to 4e-3 cycles off the integrated phase in a deck of the d_osc alone (build/work/phase_micro). A modulus switched through a bridge also lags the wrap by at least the bridge's 1 ps. The lag lengthens each division by the lag times (M(k+1)/M(k) - 1), whose mean over the modulator's sequence at 5240 MHz is 0.0097, so 1 ps would bias the settled frequency by about 8 kHz. The phase node integrates, so the phase-domain route was taken.

## Runs

The bench runs below are `signoff sim signoff/driqo.toml loop --corner C -j 1 --out build/work/loopph_C`, at tt on commit bc26088 and at ss and ff on commit c62f2c6, whose decks are the same. The counting model's figures at ss are those of build/work/int_loop_ss2 in the integration worktree, a run of the decks of 3ecc008. At ff that worktree's run (int_loop_ff) was stopped during its settling run, so its settling deck was run again with ngspice alone in build/work/oldsettle_ff and measured with the bench's own code. At tt the counting model's settling run was made in build/work/oldsettle_tt from the bench code of 3ecc008 with the fit of loopph_tt, beside the phase-domain run at ff. Every run shared the host with other simulations, so CPU seconds compare only roughly, best between runs made at the same time.

| figure | tt, counting | tt, phase domain | ss, counting | ss, phase domain | ff, counting | ff, phase domain |
|---|---|---|---|---|---|---|
| bank, kvco (MHz/V), lock point (V) | 4, 342.23, 0.6874 | 4, 342.23, 0.6874 | 3, 380.41, 0.5847 | 3, 380.41, 0.5847 | 4, 337.07, 0.6595 | 4, 337.07, 0.6595 |
| MMD delay (ps), vtune capacitance (pF) | 301.9, 0.870 | 301.9, 0.870 | 158.9, 0.872 | 158.9, 0.872 | 134.6, 0.928 | 134.6, 0.928 |
| freq_error_signed_khz | +5.173 | -1.866 | +0.269 | -6.176 | -7.975 | -9.344 |
| start_phase_error_ns | 0.2026 | 0.1994 | 0.1998 | 0.1999 | 0.1999 | 0.2005 |
| settle_cpu_s | 1157 | 927 | 1365 | 751 | about 1090 (ps) | 1116 |
| time points | 108453 | 76431 | 101945 | 68241 | 115475 | 81393 |

Every lock row was met at every corner (lock_typical and lock_corners on freq_error_khz, lock_count and lock_sign at 0). The locked run is unchanged, and at ss it gave the figures of int_loop_ss2 (5 late and 10 early judged cycles, start error -0.069 ns). model_agreement was missed at tt (75.27%), ss (98.18%, as in int_loop_ss2) and ff (41.22%), which this change does not touch.

## Agreement with the counting model

Both models integrate the same fitted line from the same vtune. The counting model's d_osc takes each 190 ps half period from one sample of vtune, so the two differ by vtune's change within 190 ps, which is far below the figures' resolution. Both divide by the word on p at the edge that starts a division, and both drive fdiv through the same kit buffer. The differences are the fdiv edge above, and the first division, which both runs measure and align to.

From the same preset at ss the two runs follow the same transient (8-cycle means of the output frequency from the first judged reference edge, build/work/int_loop_ss2 and build/work/loopph_ss):

| reference cycle | 0 | 8 | 16 | 32 | 64 | 96 | 128 | 192 | 288 |
|---|---|---|---|---|---|---|---|---|---|
| counting (kHz) | +1138.3 | +16.4 | -2336.5 | -2843.5 | -399.2 | +222.6 | +77.0 | +15.2 | +7.4 |
| phase domain (kHz) | +1158.2 | +62.7 | -2288.2 | -2797.3 | -398.7 | +214.0 | +71.2 | +4.6 | +12.0 |

During the first 48 cycles the phase-domain run lies up to 51 kHz above, about 2% of the 2.9 MHz undershoot, and its vtune is 0.05 to 0.13 mV higher. At tt the early difference is -34 to +6 kHz, where the counting run started 3.2 ps later in phase (0.2026 ns), and at ff up to +29 kHz. Those are the sizes that a few ps of start phase or a slightly different fdiv edge at the PFD would give, but the cause was not separated. From cycle 64 on the two stay within 13 kHz of each other at every corner (build/work/oldsettle_tt and oldsettle_ff against loopph_tt and loopph_ff).

The 32-cycle mean that the rows read wanders from one window to the next, so the figures are compared against that wander: the range of the mean over the windows ending 0 to 32 reference cycles before the end of each record.

| run | freq_error_signed_khz | range over the last 33 windows (kHz) |
|---|---|---|
| tt, counting | +5.173 | -1.1 to 13.6 |
| tt, phase domain | -1.866 | -7.8 to 6.5 |
| ss, counting | +0.269 | -3.3 to 7.0 |
| ss, phase domain | -6.176 | -6.2 to 19.3 |
| ff, counting | -7.975 | -13.8 to 3.6 |
| ff, phase domain | -9.344 | -10.1 to 5.7 |

The phase-domain figures differ from the counting model's by -7.0, -6.4 and -1.4 kHz at tt, ss and ff, and every counting figure lies inside the range of the phase-domain run at its corner. Close here means a difference within that wander, about 10 kHz, which is also the size by which trtol moved the counting model's figure (ci-time note, trtol in the settling run). A division one cycle off in every reference cycle would move the settled frequency by about 300 MHz, and a single lost or extra edge gives a phase step that the transient would show, and the division check stops the run on either.

## Cost

The aim was under 3 CPU minutes of settling run a corner, and it is not met. The phase-domain run took 751 to 1116 CPU s, and at tt 927 s against 1157 s for the counting model run at about the same time, a saving of about a fifth. At ff (1116 s) no saving shows against the counting run of the same deck made earlier in the day. The oscillator no longer sets the step. Over a 150 ns cut at ss (build/work/ph_probe, w800r) ngspice took 4982 time points and rejected 1229, with 23638 Newton iterations at 2.4 ms each, about 90% of it in loading the matrix of the transistor PFD, pump, filter and bias block and the kit buffers. Between the edges of a reference cycle the step is held near 30 ps (median 27 ps in build/work/ph_ss1) by the truncation error of those blocks at trtol 1, which the XSPICE devices impose. About 230 iterations a reference cycle would meet the aim, against about 1070 now.

Each attempt below is a copy of the settling deck at ss, with the fit of int_loop_ss2, run with ngspice alone (user CPU from /usr/bin/time, or from ps where marked). The 150 ns cuts hold the start and about 21 reference cycles.

| attempt | run folder | CPU | time points (accepted, rejected) | fdiv timing noise against the phase (ps rms) | result |
|---|---|---|---|---|---|
| 50 ps edge, 50 ps largest step, whole 2 us | build/work/ph_ss1 | about 820 s (ps) | 68236 | 3.5 | +21.049 kHz, division check failed at 0.028 cycles |
| 50 ps edge, 250 ps largest step, whole 2 us | build/work/ph_ss_step | stopped at 862 s (ps), unfinished | | | slower than 50 ps |
| 50 ps edge, 50 ps step, 150 ns cut | build/work/ph_probe, a | 81 s | 4992 | 3.8 | |
| as above with trtol 7 | build/work/ph_probe, b | 52 s | 3578 | 4.8 | trtol 7 moves the settled figure (ci-time note) |
| trtol 7, 250 ps and 500 ps steps | build/work/ph_probe, c and d | 44 s, 47 s | 2065 and 450, 2022 and 467 | 131 | "XSPICE time is behind vtime", divisions lost |
| 200 ps edge | build/work/ph_probe, w200 | 74 s | 4958 | 0.69 | |
| 400 ps edge | build/work/ph_probe, w400 | 71 s | 4971 | 0.39 | |
| 800 ps edge (kept) | build/work/ph_probe, w800r | 64 s | 4982 and 1229 | 0.19 | |
| 800 ps edge, 100 ps step | build/work/ph_probe, m100 | 66 s | 4462 and 1468 | 1.09 | no gain |

The largest step stays at 50 ps and trtol at 1. Candidates not tried here: the settling deck still carries the kit buffers of six controls (vco_en, div_en, buf_en, bank0 to bank2) and of the five word bits, which drive nothing without the transistor oscillator and MMD, about a tenth of the devices.
