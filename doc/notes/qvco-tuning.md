# QVCO tuning range

Each core has a 1.0 nH differential coil (Q = 10 at 5.25 GHz), a 302 fF cap_cmim across the tank, four sg13_lv_pmos varactors a side (18 um / 0.3 um, rfmode = 1) coupled to the tank through 1.2 pF with their wells biased from vvar_ref, and a binary bank of 44 fF cap_cmim units with 24 um sg13_lv_nmos switches. The varactors are described in the note QVCO varactor bias, the level of an open switch in the note QVCO bank switch levels, and the tail bias in the note QVCO tail bias.

The qvco testbench feeds the QVCO from the bias block and loads each tank with its div2 copy (each driving mmd_dummy), its lobuf and a mixer switching pair. It measures every band inside the tuning window that it takes at each corner from the loop filter's comparators, moved inward by three sigma of their mismatch (note QVCO tuning window).

## Measurement

Each band is run at four vtune points spread evenly from the bottom to the top of the window. Every point is started from an I-leading kick, and the two window ends are also started from a Q-leading kick. Every run must end with I leading. A band edge is the worse of its two kicks. The range ends (band 7 at the bottom, band 0 at the top) are run at 200 steps a cycle and the rest at 50. I-kick runs settle for 16 cycles and Q-kick runs for 46, and the last 8 cycles are measured (note on the testbench run time).

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz | bottom of band 7 and top of band 0 |
| overlap_mhz | least over adjacent bands of the lower band's top less the upper band's bottom |
| kvco_mhz_per_v | mean slope over the window of bands 3 and 4 |
| gain_spread | largest over the bands of the highest local gain over the lowest, each local gain taken between neighbouring vtune points |
| kvco_band0_mhz_per_v to kvco_band7_mhz_per_v | local gain of the middle span, which is centred on the window middle |
| c_vtune_pf | varactor capacitance on vtune at the window middle, largest over the bands |
| oxide_ratio | largest voltage between any two terminals of any thin-oxide device under the qvco instance, over the measured cycles of every run, divided by the corner's vdd |
| mode_errors | runs that did not end with I leading |
| power_mw | the QVCO's own supply, largest over the runs |

At loop rates each varactor well stays at its DC level, so the loop filter sees the varactors' small-signal gate capacitance averaged over the cycle. The testbench takes the C-V of one varactor from .ac at 1 MHz at the corner and averages it over the recorded vtune and well waveforms of each run. The value at the window middle is the mean of the two central points. It does not include the 20 fF of wire on vtune. Over the whole window it runs from 0.69 pF (ss, bottom) to 1.10 pF (ff, top).

## Results

The figures below come from `signoff sim signoff/driqo.toml qvco` at each corner on ip/qvco.sp with the filtered tail bias and the footer, which has not changed since 14:46 UTC on 22 December. The run folders are build/work/qvco_tt2 (tt, 1.2 V, 27 C), build/work/qvco_ss (ss, 1.14 V, 105 C) and build/work/qvco_ff (ff, 1.26 V, -40 C). All three rows are met at every corner, and band 0 reaches above 5.40 GHz at ss as the tuning budget asks (Driqo architecture, Budgets).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| window_low_v | 0.3793 | 0.3749 | 0.3875 |  |
| window_high_v | 0.8216 | 0.7628 | 0.8780 |  |
| f_low_ghz | 5.0397 | 4.9862 | 5.0747 | at most 5.12 |
| f_high_ghz | 5.4773 | 5.4551 | 5.4806 | at least 5.38 |
| overlap_mhz | 58.7 | 56.2 | 67.9 | at least 0 |
| kvco_mhz_per_v | 247 | 280 | 232 |  |
| kvco_min_mhz_v | 210 | 250 | 189 |  |
| kvco_max_mhz_v | 283 | 324 | 282 |  |
| gain_spread | 1.152 | 1.150 | 1.287 | at most 2 |
| c_vtune_pf | 0.876 | 0.846 | 0.925 |  |
| worst_terminal_v | 1.219 | 1.160 | 1.279 |  |
| oxide_ratio | 1.0158 | 1.0177 | 1.0151 | at most 1.1 |
| mode_errors | 0 | 0 | 0 | 0 |
| power_mw | 8.80 | 5.99 | 11.97 |  |
| cpu_minutes | 18.8 | 17.9 | 24.7 | about 25 |

The local gain of the middle span (MHz/V) sets the defaults of the Icp table:

| band | tt | ss | ff |
|---|---|---|---|
| 0 | 280 | 324 | 268 |
| 1 | 273 | 316 | 260 |
| 2 | 267 | 311 | 256 |
| 3 | 261 | 304 | 250 |
| 4 | 257 | 304 | 246 |
| 5 | 250 | 296 | 240 |
| 6 | 246 | 294 | 235 |
| 7 | 240 | 287 | 230 |

The landed design (commit 897918e, varactor gates on the tank) gave f_low_ghz of 4.9839, 4.9420 and 5.0141, f_high_ghz of 5.5512, 5.5194 and 5.5596 and overlap_mhz of 64.9, 31.1 and 93.7 at tt, ss and ff, with a local gain that fell about sevenfold from the bottom of the window to the top.

doc/plots/qvco_tuning.png is drawn by benches/qvco_plot.py from build/work/qvco_tt2/spec/qvco/tt/qvco_tuning.csv.


The tt and ff figures above were measured before the off lines of the bank got their filter capacitors (note QVCO bank switch levels). The same bench at ss with the filter moved no figure by more than 0.3 MHz or 0.001 (f_low 4.9862 GHz, f_high 5.4548 GHz, overlap 56.2 MHz, gain spread 1.150, oxide ratio 1.017, run build/work/qvco_ss of a scratch copy of the tree), because an off line is a virtual ground for the tank's differential mode.

## Crossings

The testbench was also run once at two crossings outside the sign-off corners, with `signoff sim ... --at`: ss at -40 C and 1.14 V (build/work/qvco_sscold) and ff at 105 C and 1.14 V (build/work/qvco_ffhot).

| figure | ss, -40 C | ff, 105 C, 1.14 V | limit |
|---|---|---|---|
| f_low_ghz | 4.9768 | 5.1211 | at most 5.12 |
| f_high_ghz | 5.4547 | 5.5214 | at least 5.38 |
| overlap_mhz | 53.6 | 56.2 | at least 0 |
| gain_spread | 2.057, not settled | 1.210 | at most 2 |
| oxide_ratio | 1.0170 | 1.0166 | at most 1.1 |
| mode_errors | 0 | 0 | 0 |
| cpu_minutes | 18.4 | 18.1 | |

At ff, 105 C and 1.14 V the bottom of band 7 is 5.1211 GHz from the I kick and 5.1203 GHz from the Q kick (both at 200 steps a cycle), so tuning_low is missed there by about 1 MHz. Lowering the whole range by about 20 MHz would cover it, for example 8 fF more across each tank (302 to 310 fF, about 0.4% of the tank capacitance), which leaves band 0 at ss near 5.43 GHz. That change was not made or run, because every corner would have had to be run again after the low-frequency noise runs had started on this design. This run is the only attempt at the crossing so far.

At ss and -40 C the oscillator starts slowly at the bottom of the window in the lower bands. The I-kick runs of bands 5 to 7 at the window bottom were still growing after 16 cycles (0.63 to 0.79 V against about 0.82 V settled), and the Q-kick runs at the window bottom were at 0.09 to 0.28 V after 46 cycles. A 100-cycle run of band 7 at 0.376 V (build/work/qvco_k) settled to 4.9847 GHz with the I kick, 14 MHz above the 16-cycle reading, while the Q kick fell to 0.03 V and grew back I leading with a time constant near 5 ns, reaching 0.33 V after 17 ns. The gain spread read at this crossing comes from the unsettled low points and is not a measured figure. The start-up time at this crossing matters for wake, which waits 100 ns.

## Open points

At ss the bands span 97 MHz (band 7) to 121 MHz (band 0) of the window, short of the budget's 120 MHz in bands 1 to 7. Half of the narrowest band (48 MHz) still exceeds half the largest bank step at ss (27 MHz) plus 5 MHz of count error and 10 MHz of drift.

The gain at ss in bands 0 to 4 is above the budget's range of 175 to 300 MHz/V, and the loop filter's starting values assume 230 MHz/V. The Icp table must be set from the table above.

The estimates of the low-frequency noise (notes QVCO varactor bias and QVCO tail bias) come to about -115 dBc/Hz at 1 MHz at ss, band 0, short of the -117 dBc/Hz budget for all low-frequency nodes. The pnoise bench's figure governs.

At ff the corner took 24.7 CPU minutes and close to 40 minutes of wall time on a loaded host, which is the bench's limit in the sign-off configuration.
