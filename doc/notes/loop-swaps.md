# Closing the loop one block at a time

The loop was first closed on stand-ins (benches/loop/stand_ins.sp and the behavioural oscillator and divider of benches/loop), and the stand-ins were then replaced by the transistor blocks one at a time. Every stage is the settling run of the loop bench: the channel 5240 MHz preset 1 MHz high and 0.2 ns late, 2 us, with the modulator in the loop through d_cosim. The oscillator stand-in has the plan's 230 MHz/V here, so that the stages differ only in the block swapped. The figures are from `make swaps` (`signoff sim signoff/driqo.toml loop_swaps --corner tt`), run once at tt with the filter values of the loop-filter note.

| stage | blocks on transistors | freq_error_khz | CPU of the run |
|---|---|---|---|
| stand-ins | none | -2.9 | 105 s |
| filter | lf | -3.3 | 159 s |
| pump | lf, cp | -9.8 | 312 s |
| phase detector | lf, cp, pfd | +7.3 | 793 s |
| bias | lf, cp, pfd, bias | +7.4 | 922 s |

Each swap left the loop locked. The error at 2 us moves by a few kHz between stages, which is the size of the residual wander that the modulator's noise leaves in a 200 ns mean (about 1 ps of output phase over the window in an early stand-in run). The pump's 1.5 fC of static charge a cycle (cp bench, tt) and the PFD's 0.44 ns reset overlap shift the locked phase but not the settling.

The CPU time grows mostly with the PFD. In the first version its two window-flag chains of kit delay cells made it three quarters of the settling run's CPU time (a 150 ns profile: 178 s with the transistor PFD against 44.5 s with the stand-in). The flags were redrawn with rppd and cap_cmim ramps (pfd-windows note), which took the PFD from 298 to 200 transistors.

The last swap, the oscillator and dividers on transistors, is the whole deck of `make lock-full`, which has not been run (about 12 to 13 CPU hours at tt). Its two-run stand-in, the settling run and the ten cycles on transistors, is in the README's results.


## Gain of the oscillator stand-in

The swaps run the oscillator stand-in at the plan's 230 MHz/V at every corner, with no varactor capacitance on vtune, unless DRIQO_SWAP_GAIN=fitted is set in the environment, which runs the transistor fit at the corner first and uses its gain and capacitance. The output names the gain that was used (swap_kvco_design_mhz_per_v or swap_kvco_fitted_mhz_per_v) and prints swap_vtune_cap_pf, so a swap figure is never read as one taken at the fitted gain. The table above is at the design gain. Note that the fit at tt happens to give 229 MHz/V at the channel (loop bench, tt), so at tt the two differ mainly in the 0.74 pF on vtune.
