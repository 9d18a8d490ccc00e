# QVCO tuning range

Each core has a 1.0 nH differential coil (Q = 10 at 5.25 GHz), a 163 fF cap_cmim across the tank, five sg13_lv_pmos varactors a side (18 um / 0.3 um, rfmode = 1) coupled to the tank through 1.2 pF with their wells biased from vvar_ref, and a binary bank of 70 fF cap_cmim units with 24 um sg13_lv_nmos switches. The bank and the capacitor across the tank are sized for the passive crossings, and the present figures at the corners and crossings are in the note QVCO at the passive crossings. The Results below come from earlier designs of the core. The pairs and the coupling ratio are described in the note QVCO coupling ratio. The varactors are described in the note QVCO varactor bias, the level of an open switch in the note QVCO bank switch levels, and the tail bias in the note QVCO tail bias.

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

The figures below come from `signoff sim signoff/driqo.toml qvco --corner C -j 1 --out build/work/qvco_C` on ip/qvco.sp with m near 0.55 (md5 c61f26ff9ac0eb638b5c715aed39d868). The run folders are build/work/qvco_tt (tt, 1.2 V, 27 C), build/work/qvco_ss (ss, 1.14 V, 105 C) and build/work/qvco_ff (ff, 1.26 V, -40 C). Band 0 reaches above 5.40 GHz at ss as the tuning budget asks (Driqo architecture, Budgets).

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| window_low_v | 0.3793 | 0.3749 | 0.3875 |  |
| window_high_v | 0.8216 | 0.7628 | 0.8780 |  |
| f_low_ghz | 4.9878 | 4.8820 | 5.0858 | at most 5.12 |
| f_high_ghz | 5.4991 | 5.4225 | 5.5734 | at least 5.38 |
| overlap_mhz | 77.3 | 78.6 | 89.3 | at least 0 |
| kvco_mhz_per_v | 308 | 352 | 294 |  |
| kvco_min_mhz_v | 263 | 265 | 249 |  |
| kvco_max_mhz_v | 367 | 426 | 357 |  |
| gain_spread | 1.170 | 1.542 | 1.213 | at most 2 |
| c_vtune_pf | 1.093 | 1.063 | 1.154 |  |
| worst_terminal_v | 1.228 | 1.162 | 1.291 |  |
| oxide_ratio | 1.0233 | 1.0196 | 1.0246 | at most 1.1 |
| mode_errors | 0 | 0 | 0 | 0 |
| coupling_ratio_min | 0.5473 | 0.5050 | 0.5917 | at least 0.5 |
| coupling_ratio_max | 0.5525 | 0.5207 | 0.5970 | at most 0.6 |
| power_mw | 10.77 | 6.85 | 15.02 |  |
| cpu_minutes | 23.9 | 18.2 | 25.7 |  |

The tt and ss invocations loaded the configuration before the two coupling rows were written, so signoff judged the coupling rows at ff alone, and the tt and ss coupling figures above are the testbench's own printout. m lies within 0.5 to 0.6 at every corner, with 0.005 to spare at ss and 0.003 at ff. The QVCO draws 15.0 mW at ff, the top of its 7.5 to 15 mW budget, and 6.8 mW at ss, below it.

The local gain of the middle span (MHz/V) sets the defaults of the Icp table:

| band | tt | ss | ff |
|---|---|---|---|
| 0 | 367 | 426 | 357 |
| 1 | 356 | 416 | 347 |
| 2 | 347 | 413 | 338 |
| 3 | 338 | 403 | 328 |
| 4 | 332 | 413 | 324 |
| 5 | 323 | 408 | 316 |
| 6 | 316 | 414 | 309 |
| 7 | 307 | 408 | 301 |

The gain is about 30% higher than with m near 0.14 (280 to 324 MHz/V at ss), because the fifth varactor a side and the wider bank were needed to keep the range, and at ss it lies above the budget's 175 to 300 MHz/V. The loop's Icp table and the model's margin must be taken again from these figures.

The design with m near 0.14 (commit 57114fa) gave f_low_ghz of 5.0397, 4.9862 and 5.0747, f_high_ghz of 5.4772, 5.4547 and 5.4808 and overlap_mhz of 58.7, 56.2 and 67.9 at tt, ss and ff in the sign-off run of 7655288.

doc/plots/qvco_tuning.png is drawn by `python3 benches/qvco_plot.py TABLE RUN` from the qvco bench's tt table (qvco_tuning.csv) of the CI run of 6c3cfbf, the design with m near 0.55.

## Crossings

The testbench was run once at two crossings outside the sign-off corners on the design with m near 0.14 (qvco.sp md5 f3b5df58 with the bank filter), with `signoff sim ... --at`: ss at -40 C and 1.14 V (build/work/qvco_sscold) and ff at 105 C and 1.14 V (build/work/qvco_ffhot). The table below is that design's. The present design was run through the whole testbench at both crossings, and its figures are in the crossings note: every row is met at ff, 105 C and 1.14 V (tuning_low 5.0804 GHz), while at ss and -40 C the core is short of headroom and misses qvco_gain_spread and both coupling rows.

| figure | ss, -40 C | ff, 105 C, 1.14 V | limit |
|---|---|---|---|
| f_low_ghz | 4.9768 | 5.1211 | at most 5.12 |
| f_high_ghz | 5.4547 | 5.5214 | at least 5.38 |
| overlap_mhz | 53.6 | 56.2 | at least 0 |
| gain_spread | 2.057, not settled | 1.210 | at most 2 |
| oxide_ratio | 1.0170 | 1.0166 | at most 1.1 |
| mode_errors | 0 | 0 | 0 |
| cpu_minutes | 18.4 | 18.1 | |

At ff, 105 C and 1.14 V the bottom of band 7 is 5.1211 GHz from the I kick and 5.1203 GHz from the Q kick (both at 200 steps a cycle), so tuning_low is missed there by about 1 MHz. Lowering the whole range by about 20 MHz would cover it, for example 8 fF more across each tank (302 to 310 fF, about 0.4% of the tank capacitance), which leaves band 0 at ss near 5.43 GHz. In the redesign for m near 0.55 the range was widened and centred again instead (QVCO coupling ratio note). A single I-kick run of band 7 at 0.38 V, 200 steps a cycle, at ff, 105 C and 1.14 V gave 5.0664 GHz on attempt J of that note, 14 MHz below the ff corner's own band 7 bottom on the same design, so the crossing now lies below the -40 C corner rather than above it.

At ss and -40 C the oscillator starts slowly at the bottom of the window in the lower bands. The I-kick runs of bands 5 to 7 at the window bottom were still growing after 16 cycles (0.63 to 0.79 V against about 0.82 V settled), and the Q-kick runs at the window bottom were at 0.09 to 0.28 V after 46 cycles. A 100-cycle run of band 7 at 0.376 V (build/work/qvco_k) settled to 4.9847 GHz with the I kick, 14 MHz above the 16-cycle reading, while the Q kick fell to 0.03 V and grew back I leading with a time constant near 5 ns, reaching 0.33 V after 17 ns. The gain spread read at this crossing comes from the unsettled low points and is not a measured figure. The start-up time at this crossing matters for wake, which waits 100 ns.

## Open points

At ss the bands span 124 MHz (band 7) to 154 MHz (band 0) of the window, above the budget's 120 MHz.

The gain at ss in every band is above the budget's range of 175 to 300 MHz/V, and the loop filter's starting values assume 230 MHz/V. The Icp table must be set from the table above.

The estimates of the low-frequency noise (notes QVCO varactor bias and QVCO tail bias) come to about -115 dBc/Hz at 1 MHz at ss, band 0, short of the -117 dBc/Hz budget for all low-frequency nodes. The pnoise bench's figure governs.

At ff the corner took 24.7 CPU minutes and close to 40 minutes of wall time on a loaded host, which is the bench's limit in the sign-off configuration.
