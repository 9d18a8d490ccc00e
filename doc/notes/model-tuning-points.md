# Model tuning fit at five points a band

The model bench runs every band that a channel of the list uses at five vtune points: the comparators' trip points at the window ends (0.35 V and vdd - 0.35 V), vmid and the two points halfway between. The vmid run of each band is the one that the bracketing search at vmid has already made, so each band adds four qvco runs. The model fits a cubic to the five frequencies by least squares (Loop model note, Fitting at a corner). Bands that no channel uses keep a straight line through their vmid point, and no channel locks in them.

## Why three points were not enough

The varactors' C-V transition lies inside the window, so each band's local gain peaks near vmid and falls towards both ends. A parabola through the window ends and vmid has a gain that changes linearly across the window and cannot follow that peak. Taken on the same points of the runs below, the parabola's gain at the middle of each span reads 6 to 13% low in the two inner spans, where every channel locks, and 7 to 18% high in the outer spans. The cubic over five points is within 3.7% of every span's slope at tt and ss and within 4.5% at ff.

| corner, band | measured slope of each span (MHz/V) | cubic over five points | parabola through three |
|---|---|---|---|
| tt, band 2 | 288.3, 352.5, 330.8, 281.5 | 294.7, 346.5, 341.5, 279.6 | 324.0, 316.8, 309.6, 302.4 |
| ss, band 0 | 304.9, 421.3, 410.2, 340.6 | 313.1, 415.5, 424.2, 339.2 | 359.5, 365.9, 372.3, 378.6 |

The parabola's figures are computed from the five printed frequencies of the runs below, taking only the window ends and vmid, which is what the three-point fit ran. The gain at each channel's lock point therefore rises by about 11% at tt, 16% at ss and 14% at ff against the CI run of 6c3cfbf, and the loop's crossover with it.

## Figures

`signoff sim signoff/driqo.toml model --corner C -j 1 --out build/work/model_C` at commit ee4c5ce, netlist digest 4ee18239cf52 as printed by the bench (the same schematic as the CI run of 6c3cfbf). The run folders are build/work/model_tt, build/work/model_ss and build/work/model_ff. The CI run of 6c3cfbf fitted three points a band.

| figure | tt, 5 points | tt, CI 6c3cfbf | ss, 5 points | ss, CI 6c3cfbf | ff, 5 points | ff, CI 6c3cfbf |
|---|---|---|---|---|---|---|
| tuning_residual_mhz | 0.626 | | 0.660 | | 0.919 | |
| tuning_gain_error_pct | 3.33 | | 3.67 | | 4.49 | |
| local gain at the lock points (MHz/V) | 324.5 to 351.3 | 294.5 to 317.8 | 400.5 to 421.0 | 345.1 to 365.8 | 311.3 to 331.8 | 269.9 to 294.7 |
| bandwidth (MHz) | 1.125 to 1.187 | 1.036 to 1.089 | 1.202 to 1.236 | 1.054 to 1.083 | 1.236 to 1.286 | 1.103 to 1.161 |
| margin_min_deg | 51.54 | 51.88 | 51.30 | 51.89 | 51.01 | 51.65 |
| frac_spur_dbc | -71.14 | -72.14 | -70.70 | -71.99 | -70.44 | -71.59 |
| jitter_ps | 1.1351 | 1.0864 | 1.3326 | 1.2143 | 1.0704 | 1.0142 |
| jitter channel (MHz) | 5260 | 5280 | 5260 | 5320 | 5260 | 5260 |
| CPU of the bench (min) | 30.1 (fit 5.9) | 36.6 (fit 5.5) | 28.3 (fit 4.7) | 34.0 (fit 4.3) | 31.4 (fit 7.0) | 34.4 (fit 6.1) |

The worst fractional spur stays at 5260 MHz at every corner and rises by about 1 dB, and the margin falls by 0.3 to 0.6 deg, because the measured gain is higher. The crossover now lies 13 to 29% above the specification's 1 MHz loop bandwidth. No row reads it, but the Icp table's defaults come from the gain, and the model bench runs every channel at icp code 2 (note on the Icp table defaults).

The jitter rises with the gain, most at ss (1.2143 to 1.3326 ps, 0.17 ps under the specification's 1.5 ps), because the wider loop passes more of the shaped modulator noise and of the pump's noise. By source at the worst channel (ps rms):

| source | tt | ss | ff |
|---|---|---|---|
| mash | 0.4151 (0.2894) | 0.4373 (0.2140) | 0.4518 (0.3930) |
| pump | 1.0321 (1.0243) | 1.2248 (1.1624) | 0.9539 (0.9179) |
| r1 | 0.0962 (0.0833) | 0.1284 (0.1172) | 0.0747 (0.0702) |
| r3 | 0.1628 (0.1563) | 0.2122 (0.1945) | 0.1257 (0.1224) |
| vco | 0.1179 (0.1217) | 0.1424 (0.1536) | 0.0981 (0.1049) |
| refbuf | 0.0356 (0.0345) | 0.0521 (0.0494) | 0.0261 (0.0247) |

The figures in parentheses are those of the CI run of 6c3cfbf, at its own worst channel (5280, 5320 and 5260 MHz). The oscillator estimate was made in band 2 at tt, band 1 at ss and band 3 at ff, the bands of the highest-gain channel (-114.04, -112.18 and -115.41 dBc/Hz at 1 MHz without the vtune group).

The project row model_tuning_fit holds tuning_gain_error_pct to at most 10%, about twice the worst figure above, so a fit that no longer follows the measured slopes fails CI. It was written after these runs had started, so signoff did not judge it in them.

## Cost

In the CI run of 6c3cfbf each qvco run of the fit took about 24 s at tt, 16 s at ss and 21 s at ff. Five points add four runs to every band a channel uses, which is three bands at tt (6 runs more than the three-point fit) and four at ss and ff (8 more each). The CPU figures above are what the bench printed. The runs here were faster than the CI run in every part of the bench, the pnoise estimate included (1019, 984 and 1050 s against 1327, 1257 and 1269 s), on a host under a different load, so the totals cannot be compared directly. Counted at the CI run's own rate for a qvco run, the added runs cost about 2.4, 2.1 and 2.8 CPU minutes, which puts the bench at about 39.0, 36.1 and 37.2 CPU minutes a corner in CI, 7.3 minutes more for the three corners.

The fit's runs were checked for work that is done twice. The vmid run of each band serves both the search and the fit, and only the bands that the search at vmid keeps for a channel get the further points. The runs that serve only to bracket the list (bands 1 and 5 at tt, band 4 at ss, band 7 at ff) decide the band of the channel at each end of the list, because the search keeps the band nearest at vmid, and cannot be dropped without guessing the band spacing. Each qvco run also computes the thin-oxide stress and the varactor capacitance of the qvco bench, which the fit does not use. That is Python work on the record, a small share of a run next to the transient. No run was removed.
