# Settling run of the loop bench

The settling run closes the loop with the transistor PFD, pump, filter and bias block around a behavioural oscillator and divider fitted on transistors at the corner. Both work in the phase domain, as the note on the settling run in the phase domain describes. It starts at channel 5240 MHz with vtune preset 1 MHz above the lock point and the divider 0.2 ns late, runs 2 us, and judges the mean output frequency error over the last 32 reference cycles. The row lock_typical (tt) and lock_corners (every corner) hold that error to 50 kHz.

## Varactor capacitance on vtune

The oscillator stand-in draws no current from vtune, while the varactors load it with about 0.7 pF that the filter's C3 was sized to include. The fit run therefore measures that capacitance at the corner from the charge that vtune takes through its 1 kohm on the step nearest the lock point, and the settling deck places it on vtune as a square cap_cmim (xcvaractor) sized with the corner's own cap_cmim density.

| corner | bank | Kvco at lock (MHz/V) | vtune at lock (V) | vtune capacitance (pF) |
|---|---|---|---|---|
| tt | 4 | 229.42 | 0.7393 | 0.743 |
| ss | 3 | 254.71 | 0.6689 | 0.712 |

The fit at ss stepped from bank 4 to bank 3, because bank 4 put the lock point above vdd - 0.45 V. The vtune capacitance is within 11% of the 0.67 pF counted in C3 at both corners. Note that the lock point at tt lies 39 mV beyond the last fit point, where the parabola reads about 4 MHz low (loop-model-agreement note). The stand-in is the straight line through the fitted lock point, so the settling run locks at that point, while the transistor oscillator would lock about 17 mV lower at the same gain. Its settling from the 1 MHz offset is set by the local gain, which the parabola gives at its own lock point.

## Figures

freq_error_khz is the magnitude of the error, which the rows read. The figures below were made with the former counting model (a d_osc at the half rate and a divider counting its edges), and those of the phase-domain model are in the note named above. freq_error_signed_khz keeps its sign (positive when the output is above the channel), and start_phase_error_ns is the phase error measured at the first judged reference edge, against the 0.2 ns asked.

| corner | freq_error_signed_khz | start_phase_error_ns | CPU of the settling run | run folder |
|---|---|---|---|---|
| tt | +8.289 | 0.1995 | 1179 s | build/work/loop_tt |
| ss | not measured | | over 850 s, stopped | build/work/loop_ss |
| ff | not run | | | |

At tt the loop locked within 8.3 kHz, so lock_typical and lock_corners are met there (doc/plots/lock_transient.png). The run at ss ran the two simulations one after the other (DRIQO_LOOP_JOBS=1) on a machine loaded to about twice its cores, and signoff stopped the bench at its 90 minute limit during the settling run (loop-bench note). ff was not started, because it could not have finished in the time left.
