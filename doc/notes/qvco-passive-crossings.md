# QVCO at the passive crossings

Nearly all of the tank's capacitance is cap_cmim: the capacitor across the tank (xpad), the bank units and the varactors' coupling capacitors. The kit's cap_cmim corners move its area capacitance by 10% either way (cap_bcs at 0.9 and cap_wcs at 1.1 of typical), while the coil is fixed, so the passive corner shifts every band by about 100 MHz either way. The three sign-off corners pair slow transistors with slow passives and fast with fast, and there the passive shift partly cancels the transistors' own. At the crossings the two add. Band 7's bottom is highest at ss transistors, 105 C and 1.14 V with fast passives, and band 0's top is lowest at ff transistors, -40 C and 1.26 V with slow passives.

The bank's units are therefore cap_cmim 6.8 um square (70 fF at typical) and the capacitor across the tank 10.36 um square (163 fF). The larger units widen the range, and the capacitor across the tank gives back what band 4's four units gain, so band 4, in which the loop locks 5240 MHz at tt and ff, stays within 3 MHz of its former frequency (at the four vtune points of the qvco testbench at ss and ff, and at 0.75 V at tt), and the range widens at both ends around the channels. The switches are unchanged (24 um), so each unit's Q falls in proportion to its capacitance, to about 31 at tt and 23 at ss.

## Rows

The qvco testbench runs each crossing as a case of the corner whose transistors it shares, with the rppd, cap_cmim and hbt sections of the other passive corner and at the crossing's own temperature and supply, which are the corner's in CI:

| row | case | runs | limit |
|---|---|---|---|
| qvco_fast_passives_low | ss bench, passives at bcs | band 7 at the window's bottom, I and Q kicks, 200 steps a cycle, the higher of the two | at most 5.12 GHz |
| qvco_slow_passives_high | ff bench, passives at wcs | band 0 at the window's top, I and Q kicks, 200 steps a cycle, the lower of the two | at least 5.38 GHz |

The window's ends are the crossing's own comparator trip points, from one sweep of the window deck with the crossing's header, moved inward by three of the corner's mismatch sigmas. The comparators trip at 0.3368 V (vt_low) at ss with fast passives and at 0.8974 V (vt_high) at ff with slow passives, which gives 0.3684 V and 0.8727 V. A run that does not settle or does not end with I leading gives no figure, so its row fails. Each case costs about 3 CPU minutes. The cases first took the corner's temperature and supply, so the ff bench run at 105 C and 1.14 V ran its case at ff transistors, 105 C and 1.14 V with slow passives, where the bandgap's npn found no operating point in the case's deck (build/work/x_qvco_a1_fasthot). That combination is not one of the crossings, and each case now sets its own.

## The failure

On the QVCO of commit 1070bae (ip/qvco.sp md5 5d887d37) both cases missed (`signoff sim signoff/driqo.toml qvco --corner C -j 1`, run folders build/work/qvco_base_ss and build/work/qvco_base_ff):

| row | I kick | Q kick | figure | limit |
|---|---|---|---|---|
| qvco_fast_passives_low | 5.1507 | 5.1526 | 5.15265 GHz | at most 5.12 |
| qvco_slow_passives_high | 5.3766 | 5.3795 | 5.37663 GHz | at least 5.38 |

The corner figures of both runs (range ends, overlap, gain spread, m, least swing and the slow, cold case) equal those of the CI run of 9d20c78 to the digits that the README gives. The range had been centred on the three sign-off corners, and the qvco testbench had been run at the two transistor crossings only.

## Attempts

The trials ran single I-kick runs through a scratch copy of the testbench's deck and measurement (Testbench.settled_run of benches/qvco.py), on the cells of the ss run folder above with qvco_core and qvco taken from the candidate. The range ends ran at 200 steps a cycle, at 0.361 V and 0.872 V for v0 to v2 and at the case windows (0.3684 V and 0.8727 V) for v3 to v6, and the band 4 points at 50. Run folders are build/scratch/TAG, and build/scratch/v0b for the band 4 points of v0.

| tag | units, capacitor across the tank | band 7, ss, fast passives (GHz) | band 0, ff, slow passives (GHz) | band 4 at ff, 0.65 V (MHz) | band 4 at tt, 0.75 V (MHz) |
|---|---|---|---|---|---|
| v0 | 5.8 um, 11.5 um | 5.1487 | 5.3764 | 5241.1 | 5259.6 |
| v1 | 6.2 um, 11.5 um | 5.0914 | 5.3735 | | |
| v2 | 6.6 um, 11 um | 5.0700 | 5.4255 | | |
| v3 | 6.8 um, 10.56 um | 5.0729 | 5.4718 | 5223.1 | 5241.0 |
| v5 | 6.8 um, 10.36 um | 5.0871 | 5.4931 | 5238.3 | 5258.1 |
| v6 | 6.8 um, 10.45 um | 5.0807 | 5.4835 | 5231.5 | 5250.5 |

Larger units alone (v1) lower band 7 and leave band 0 nearly where it was, because an open switch holds only a small junction in series with each unit.

| attempt | design (ip/qvco.sp md5) | fast_passives_f_low_ghz | slow_passives_f_high_ghz | model_agreement tt, ss, ff (%) | outcome |
|---|---|---|---|---|---|
| before | 5.8 um, 11.5 um (5d887d37) | 5.15265 | 5.37663 | 75.27, 98.18, 41.22 | both rows missed |
| 1 | v2, 6.6 um, 11 um (6c03a2c6) | 5.07352 | 5.42575 | 72.40, 96.14, 71.06 | left out |
| 2 | v5, 6.8 um, 10.36 um (abcff579) | 5.08874 | 5.49308 | 75.89, 107.78, 41.70 | kept |

Attempt 1 met every row of the qvco testbench at the corners and at all four crossings (run folders build/work/qvco_a1_C and x_qvco_a1_CROSSING), and quad, pnoise, model and loop met their rows. It was left out because it worsened model_agreement at ff, a listed miss, from 41.22% to 71.06% (loop bench at ff, build/work/loop_a1_ff). Band 4 had fallen by about 33 MHz (5229.9 MHz at 0.7145 V in the qvco testbench at ff, build/work/qvco_a1_ff, against 5262.8 MHz before), so the loop locked 5240 MHz at ff at 0.7537 V in band 4, beyond the last of the three points (0.5, 0.6 and 0.7 V) from which the loop bench takes its lock point and preset, and the transistor run started about 7 MHz further from the channel (step_deviation 11.9 MHz in the first cycle against 4.5 MHz in the model). At tt and ss the loop stepped to band 3 and locked inside the fit points.

Attempt 2 widens the bank about band 4 instead (v5), so every corner's lock point lies where it lay before or nearer the middle of the fit points: band 4 at 0.6915 V at tt (0.739 V before), band 3 at 0.5192 V at ss, and band 4 at 0.6670 V at ff (loop benches in build/work/loop_a2_C). model_agreement moves by +0.8%, +9.8% and +1.2% of its figure at tt, ss and ff, inside the tenth by which a listed miss may move. The price is a smaller margin at the bottom of the window with fast passives, 31 MHz against 113 MHz at the top with slow passives.

## Results

Attempt 2 through the whole qvco testbench, `signoff sim signoff/driqo.toml qvco --corner C -j 1 --out build/work/qvco_a2_C` for tt, ss and ff, and at the crossings `--corner ff --at temp=105 --at vdd=1.14` (build/work/x_qvco_a2_fasthot) and the corners ss_cold, ss_fastpassives and ff_slowpassives of the scratch configuration build/crossings.toml, which includes `signoff/driqo.toml` (build/work/x_qvco_a2_slowcold, x_qvco_a2_ss_fastpassives, x_qvco_a2_ff_slowpassives).

| condition | window (V) | f_low_ghz | f_high_ghz | overlap_mhz | gain_spread | m | least swing (V) | run folder |
|---|---|---|---|---|---|---|---|---|
| tt | 0.3793 to 0.8216 | 4.9296 | 5.6310 | 62.74 | 1.219 | 0.549 to 0.556 | 0.754 | qvco_a2_tt |
| ss | 0.3749 to 0.7628 | 4.8768 | 5.6250 | 54.57 | 1.332 | 0.533 to 0.541 | 0.548 | qvco_a2_ss |
| ff | 0.3875 to 0.8780 | 4.9703 | 5.6235 | 78.99 | 1.226 | 0.568 to 0.575 | 0.832 | qvco_a2_ff |
| ss, -40 C, 1.14 V | 0.3764 to 0.7623 | 4.8878 | 5.6215 | 37.25 | 1.589 | 0.504 to 0.510 | 0.714 | x_qvco_a2_slowcold |
| ff, 105 C, 1.14 V | 0.3793 to 0.7624 | 4.9886 | 5.6187 | 57.19 | 1.503 | 0.581 to 0.586 | 0.650 | x_qvco_a2_fasthot |
| ss, fast passives | 0.3679 to 0.7685 | 5.0886 | 5.7594 | 60.72 | 1.274 | 0.555 to 0.560 | 0.681 | x_qvco_a2_ss_fastpassives |
| ff, slow passives | 0.3950 to 0.8729 | 4.7725 | 5.4932 | 66.16 | 1.218 | 0.542 to 0.547 | 0.772 | x_qvco_a2_ff_slowpassives |

Every run ended with I leading, and the largest terminal voltage of a thin-oxide device was 1.0260 of vdd (slow and cold). At the passive crossings the whole testbench takes its window from twenty mismatch samples of the crossing's own comparators, and its range ends (5.08860 and 5.49315 GHz) agree with the cases of the ss and ff runs (5.08874 and 5.49308 GHz) within 0.2 MHz. Band 0 reaches 5.7594 GHz at ss with fast passives, 41 MHz below the testbench's step bound for band 0 (5.8 GHz), which that crossing alone comes near. In the ss run the slow, cold case gave a least swing of 0.7138 V (0.7578 V before) and m of 0.5065 to 0.5090 (0.5094 to 0.5104 before).

The same figures before the change, from the CI run of 9d20c78 at the corners and from the crossings note at the transistor crossings:

| condition | f_low_ghz | f_high_ghz | overlap_mhz | gain_spread | m | least swing (V) |
|---|---|---|---|---|---|---|
| tt | 4.9946 | 5.5173 | 84.93 | 1.216 | 0.552 to 0.557 | 0.776 |
| ss | 4.9465 | 5.4988 | 75.43 | 1.283 | 0.534 to 0.539 | 0.601 |
| ff | 5.0299 | 5.5228 | 100.66 | 1.227 | 0.571 to 0.576 | 0.844 |
| ss, -40 C, 1.14 V | 4.9594 | 5.4963 | 58.50 | 1.468 | 0.503 to 0.512 | 0.753 |
| ff, 105 C, 1.14 V | 5.0481 | 5.5179 | 78.44 | 1.457 | 0.583 to 0.587 | 0.666 |

The bands now step by 62 MHz (band 7 to 6) to 87 MHz (band 1 to 0) at tt, and the overlap narrows by 21 to 22 MHz at the three corners and at both transistor crossings. Its least figure, 37.25 MHz at slow and cold, stays above the 30 MHz by which a band's span must exceed its step, so that half a band's reach covers half a step plus 5 MHz of count error and 10 MHz of drift. The least tank swing, band 7 in the middle of the window at ss, falls from 0.601 V to 0.548 V with the bank's lower Q. The local gains of the middle span (MHz/V) rise by 5 to 6% in band 0 and move by under 2.5% in band 7. At tt they were 392 in band 0 to 331 in band 7 before the change (note QVCO at slow, cold and low supply).

| band | tt | ss before | ss | ff before | ff |
|---|---|---|---|---|---|
| 0 | 413.0 | 429.4 | 453.6 | 388.3 | 407.1 |
| 1 | 395.6 | 416.5 | 435.8 | 377.1 | 390.7 |
| 2 | 383.3 | 408.7 | 425.3 | 369.2 | 378.5 |
| 3 | 368.0 | 397.2 | 409.9 | 358.9 | 364.3 |
| 4 | 361.1 | 395.7 | 408.2 | 354.1 | 356.4 |
| 5 | 347.8 | 385.2 | 395.3 | 344.6 | 343.5 |
| 6 | 338.6 | 379.7 | 388.1 | 337.9 | 334.2 |
| 7 | 326.6 | 369.1 | 377.8 | 329.3 | 322.6 |

The Icp table rule (note Icp table defaults) gives the same codes from these gains as from the former ones, code 1 in bands 0 to 6 and code 2 in band 7, and the table's defaults stay open in `signoff/pending` as before.

## Other benches on the new bank

The benches that hold the QVCO were run on attempt 2 at the corner where each had its least margin or its reference figure, with `signoff sim signoff/driqo.toml BENCH --corner C -j 1 --out build/work/BENCH_a2_C`. Before is the CI run of 9d20c78.

| bench, corner | row | before | attempt 2 |
|---|---|---|---|
| quad, tt (20 samples) | quadrature_error (deg) | 0.6383 | 0.6531 |
| quad, tt | quadrature_corners (deg) | 0.0120 | 0.0142 |
| pnoise, ss | phase_noise (dBc/Hz) | -113.39 | -113.06 |
| model, ss | jitter (ps) | 1.2820 | 1.3395 |
| model, ss | fractional_spur (dBc) | -71.74 | -70.75 |
| loop, tt | lock_typical (kHz) | 1.866 | 3.455 |
| loop, ss | lock_corners (kHz) | 6.176 | 4.472 |
| loop, ff | lock_corners (kHz) | 9.344 | 5.429 |
| loop, tt, ss, ff | lock_count, lock_sign (cycles) | 0, 0 | 0, 0 |
| loop, tt, ss, ff | model_agreement (%) | 75.27, 98.18, 41.22 | 75.89, 107.78, 41.70 |

Every row is met as before. jitter at ss rises by 0.058 ps and keeps 0.16 ps of margin, and the cause of the rise was not traced. The spur, relock and power benches were not run on attempt 2 outside the CI run.
