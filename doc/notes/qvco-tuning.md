# QVCO tuning range

Each core has a 1.0 nH differential coil (Q = 10 at 5.25 GHz), a 296 fF cap_cmim across the tank, four 26 um / 0.3 um NMOS varactors a side (rfmode = 1, gate on the tank, source and drain on vtune) and a binary bank of 55 fF cap_cmim units with 24 um switches. Every band is measured at the ends of the tuning window, which the testbench takes at each corner from the loop filter's window comparators, moved inward by three sigma of their mismatch (qvco-window.md). The tuning figures come from the qvco testbench, with both div2 copies, mmd_dummy on each, both lobuf and their mixer loads.

## Varactor and tank common mode

A varactor with its gate on the tank only tunes while the gate rises above vtune plus its threshold for part of the cycle. The complementary core puts the tank common mode at vdd less the PMOS gate voltage, about 0.62 V at tt in the first cut, so the varactors were in inversion only at the bottom of the window. That sizing gave 65 MHz over the window in band 0 and 15 MHz in band 7 (tt, 40 fF stand-in loads, 6 ns runs). Widening the PMOS pair to 160 um a side moved the common mode to about 0.65 V in oscillation and, with larger varactors, gave usable bands. The tuning gain still falls toward the top of the window, because the tank node cannot rise much above vdd. In step 5 below, vtune from 0.6 V to 0.79 V moved band 7 by only 14 MHz at ss.

## Attempts

Runs marked stand-in used 40 fF on each tank node in place of the loads. Frequencies are for the I-leading mode. Overlap is f_top(code k+1) - f_bottom(code k), least over the bands.

| step | change | result | run |
|---|---|---|---|
| 1 | first cut, no padding capacitor | 10.1 GHz in band 0 | tt, stand-in, 10 ns |
| 2 | 550 fF padding across the tank | 4.99 to 5.71 GHz, band 7 amplitude 0.19 V, 2.4 to 4.3 mW | tt, stand-in, 6 ns, window ends of bands 0 and 7 |
| 3 | PMOS 4 x 32 um a side, varactors doubled | band 0 spans 203 MHz, band 7 146 MHz; at ss band 7 amplitude fell to 0.16 V at 2.1 mW | tt and ss, stand-in |
| 4 | NMOS 4 x 8 um, tails 2 x 50 um, 70 fF units | ss amplitude 0.70 V in band 7; ss overlap 4 to 14 MHz | ss, stand-in, all bands |
| 5 | PMOS 4 x 40 um, NMOS 4 x 10 um, tails 2 x 60 um | tt 4.936 to 5.635 GHz; ss overlap 15 MHz (bands 6, 7); ss top 5.595 GHz; ff bottom 4.985 GHz | tt, ss, ff, stand-in |
| 6 | 55 fF units | ss overlap 35 MHz; ff bottom 5.096 GHz, too close to 5.12 | tt, ss, ff, stand-in |
| 7 | real loads, four varactors of 24 um a side | tt 4.943 to 5.493 GHz, overlap 64 MHz, kvco 258 MHz/V; the revised lobuf input had lowered the range | full testbench, tt |
| 8 | 26 um varactors, 58 fF units, 36 settling cycles | ss overlap 13.8 MHz, read from unsettled Q-kick runs | full testbench, ss |
| 9 | 30 um varactors, 55 fF units, m = 0.6, 1 kOhm coupling resistors, 46 settling cycles | tt 4.955 to 5.555 GHz, overlap 96 MHz, kvco 333 MHz/V | full testbench, tt |
| 10 | 26 um varactors, 296 fF padding | ss 4.933 to 5.521 GHz, overlap 40.9 MHz, kvco 260 MHz/V | full testbench, ss |

Step 8 is described in the note on mode selection. Step 10 is the design in ip/qvco.sp. Its results at every corner are below.

## Results

Window-end frequencies from the sign-off run of commit 897918e (`signoff run signoff/driqo.toml` on a clean clone), worst of the two kicks at each edge. kvco_mhz_per_v is the mean slope over the window of bands 3 and 4, and power_mw is the QVCO's own supply, largest over the runs. Separate `signoff sim` runs at tt and ss before that commit gave the same figures, and took 14.4 and 16.9 CPU minutes on a loaded host, of which the window took under one.

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| window_low_v | 0.3736 | 0.3702 | 0.3806 | |
| window_high_v | 0.8189 | 0.7600 | 0.8752 | |
| f_low_ghz | 4.9839 | 4.9420 | 5.0141 | at most 5.12 |
| f_high_ghz | 5.5512 | 5.5194 | 5.5596 | at least 5.38 |
| overlap_mhz | 64.9 | 31.1 | 93.7 | at least 0 |
| kvco_mhz_per_v | 298 | 267 | 317 | |
| mode_errors | 0 | 0 | 0 | 0 |
| power_mw | 9.65 | 6.94 | 12.91 | |

With the fixed window of 0.35 V to vdd - 0.35 V the testbench gave the figures below, from `signoff sim` of the testbench as it was, on the earlier cell list. The tt and ss columns were rerun on the present design just before the change, and the ff column was not rerun.

| figure | tt | ss | ff |
|---|---|---|---|
| f_low_ghz | 4.9741 | 4.9332 | 5.0018 |
| f_high_ghz | 5.5528 | 5.5207 | 5.5623 |
| overlap_mhz | 76.0 | 40.9 | 108.3 |
| kvco_mhz_per_v | 289 | 260 | 308 |
| mode_errors | 0 | 0 | 0 |
| power_mw | 9.71 | 6.94 | 13.0 |

## Open points

The corner shift of the range is small (band 0 top 0.6% lower at ss, band 7 bottom 0.6% higher at ff), far below the 3.5% assumed in the design review (R3), so the tt range was centred at 4.97 to 5.55 GHz rather than 4.90 to 5.63 GHz. In the measured window this keeps 139 MHz above 5.38 GHz at ss, and the fixed-window run left 118 MHz below 5.12 GHz at ff.

In the measured window at ss the bands span 84 MHz (band 7) to 126 MHz (band 0), short of the 120 MHz target for every band but band 0, because the top of the window tunes little. The overlap at ss is 31.1 MHz (bands 6 and 7), only just above the 30 MHz that half a step, the count error and drift need.

The mean gain over the measured window in bands 3 and 4 is 298 MHz/V at tt and 267 MHz/V at ss. The finer sweep at tt (benches/qvco_plot.py, seven vtune points a band, drawn in doc/plots/qvco_tuning.png) gives a local gain of about 1.5 times the band's mean between 0.35 V and 0.43 V, and about a fifth of it between 0.77 V and 0.85 V. At vtune = 0.6 V it is about 365 MHz/V in band 0 and 290 MHz/V in band 7, above the 300 MHz/V target in the upper bands. The loop filter must be set from the measured gain at the locking point.
