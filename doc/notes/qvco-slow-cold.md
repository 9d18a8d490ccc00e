# QVCO at slow transistors, -40 C and 1.14 V

The QVCO core must keep its full swing, and m within 0.5 to 0.6, at ss transistors, -40 C and 1.14 V (the ss corner at -40 C), because the specification's ranges allow that condition. The core as landed (ip/qvco.sp md5 b6ae877d) did not oscillate there in band 7 at the bottom of the window. The redesign widens the PMOS pair for headroom, shortens the coupling lag and cuts the tail gate coupling to narrow m's spread over the corners and to hold the current at ff, and lowers the varactor level so that the local gain stays within 2:1 at ff, 105 C and 1.14 V.

## Design

| element | before | now | reason |
|---|---|---|---|
| PMOS pair | 8 x 20u / 0.15u a side | 8 x 30u / 0.15u a side (ng 6) | less source-to-gate voltage for the same current, so the stack fits 1.14 V at -40 C |
| NMOS cross pair | 6 x 4.4u / 0.15u a side | 6 x 4.6u / 0.15u a side | centres m |
| coupling pair | 6 x 12u / 0.15u a side | 6 x 13u / 0.15u a side | centres m |
| coupling-lag resistors | rppd 6u x 3.5u, 0.16 kOhm | rppd 8u x 3.5u, 0.12 kOhm | narrows m's spread over the corners |
| tail gate coupling (xcc1, xcc2) | cap_cmim 10u x 10u, 152 fF | cap_cmim 6u x 6u, 55 fF | less class-C tail current at ff, which also lowers m there |
| fixed tank capacitor (xpad) | cap_cmim 14.2u x 14.2u, 305 fF | cap_cmim 11.5u x 11.5u, 200 fF | re-centres the bands after the wider PMOS pair |
| varactor level divider (xrd1, xrd2, xrd3) | 13, 37 and 50 kOhm, vvar_ref at 0.87 of vdd | 18.5, 31.5 and 50 kOhm, vvar_ref at 0.815 of vdd | places the C-V step inside the window at fast transistors and 105 C; vbank_off stays at half of vdd |

The tails (2 x 70u / 0.13u), the footer (120u / 0.13u), the varactors, the bank and the tail bias filter are unchanged. The footer stays in the current path. It drops about 17 mV at -40 C with the present pair, and the core then settles at 0.75 to 0.84 V of swing there, so the footer is sized for that corner and standby keeps the tail gates at their filtered level (QVCO tail bias note).

## Cause

The landed core was rerun with the qvco testbench's deck and measurement (Testbench.write and measure of benches/qvco.py) through a scratch script that runs one band at one vtune from one kick for a given number of cycles at 50 steps a cycle. The header is the ss corner's header from the testbench's own run folder with .temp set to -40. The netlist is that run folder's cells.spice (md5 8d624ea9, the drawn div2 and the present MMD dummy) with qvco_core and qvco taken from the candidate. Run folders are build/work/flow/runs/TAG/RUN. Swing is half the peak-to-peak of v(ip) - v(in) over a cycle, and m and power are taken over the last 8 cycles as in the testbench.

| run | swing along the run (V) | f (GHz) | m | power (mW) |
|---|---|---|---|---|
| band 7, 0.3764 V, I kick, 200 cycles | 0.220 at 3.8 ns, 0.098 at 19 ns, 0.051 at 38 ns, still falling | 4.8025 | 0.605 | 2.00 |
| band 7, 0.3764 V, Q kick, 200 cycles | 0.005 to 0.008, not growing | 4.8006 | 0.609 | 1.96 |
| band 0, 0.7623 V, I kick, 200 cycles | 0.844, settled | 5.4209 | 0.472 | 7.34 |

With the present cells the core is worse than the 0.15 V recorded in the crossings note (run there on cells.spice md5 7af77016, before the drawn div2): band 7 at the window bottom does not sustain oscillation at all. At the end of the I-kick run the tail node sits at 30 mV and the footer's drain at 5 mV, so the tails work in triode and the PMOS pair and NMOS pairs take the whole supply between them. The loop gain at small swing is then below one, and the tails, gated by the other core's small swing, carry only a third of their mirrored current.

## Attempts

Each line is one candidate (the md5 is that of the candidate qvco.sp, its first 8 digits). Band 7 runs are at the window bottom and band 0 runs at the window top of their condition (sscold is ss, -40 C, 1.14 V; ffhot is ff, 105 C, 1.14 V). Runs are 40 to 200 cycles long, and every swing given settled (under 0.1% change across the last 8 cycles) unless marked.

| tag, md5 | change | run | f (GHz) | swing (V) | m | power (mW) |
|---|---|---|---|---|---|---|
| c1 85f45a45 | footer shorted (probe of the headroom only) | sscold, 7, I | 4.8943 | 0.856 | 0.494 | 8.25 |
| | | sscold, 7, Q, 200 cycles | 4.8058 | 0.080 at 38 ns, growing with a 13 ns time constant | 0.599 | 2.15 |
| | | ff, 7, I | 5.1026 | 1.103 | 0.621 | 17.34 |
| c2 b0d4fabd | tails 2 x 140u with the bias diode 2u (ratio kept) | sscold, 7, I | 4.7862 | 0.124, falling | 0.585 | 2.18 |
| c4 5ed8e3f3 | footer 240u | sscold, 7, I | 4.8273 | 0.241, falling | 0.543 | 2.82 |
| c3 e2432995 | PMOS pair 8 x 30u | sscold, 7, I | 4.6881 | 0.829 | 0.499 | 8.29 |
| | | sscold, 7, Q, 200 cycles | 4.6888 | 0.829, settled by 19 ns | 0.499 | 8.26 |
| | | sscold, 0, I | 5.1375 | 0.890 | 0.494 | 8.43 |
| | | ff, 7, I | 4.8177 | 0.998 | 0.598 | 15.58 |
| s1 e18b2514 | c3 with lag rppd 12u (82 Ohm) | sscold, 0, I | 5.1658 | 0.927 | 0.598 | 9.65 |
| | | ff, 7, I | 4.8611 | 0.980 | 0.670 | 16.20 |
| s2 ff0d10b8 | c3 with lag rppd 9u (109 Ohm) | sscold, 0, I | 5.1543 | 0.915 | 0.564 | 9.23 |
| | | ff, 7, I | 4.8469 | 0.986 | 0.646 | 16.07 |
| s3 a17ba3f7 | c3 with xcc 8u (97 fF) | sscold, 0, I | 5.1472 | 0.855 | 0.484 | 7.83 |
| | | ff, 7, I | 4.8120 | 0.925 | 0.573 | 13.19 |
| u1 0bdec2ad | s1 with xcc 8u, cross 6 x 6u, coupling 6 x 11u, xpad 11.5u | ff, 0, Q | 4.9537 | 0.744 | 0.630 | 12.08, **Q leading** |
| u2 d66995b0 | u1 with xcc 10u | ff, 0, Q | 4.8840 | 0.789 | 0.663 | 14.28, **Q leading** |
| u3 e77f4733 | u1 with lag rppd 9u | ff, 0, Q | 4.9696 | 0.696 | 0.614 | 11.64, **Q leading** |
| u4 ca630b5f | u1 with lag rppd 6u (0.16 kOhm) | ff, 0, Q | 5.4500 | 1.000 | 0.520 | 13.82 |
| v1 c53b59bf | c3 with xcc 6u (55 fF), xpad 11.5u | sscold, 0, I | 5.4889 | 0.830 | 0.462 | 7.00 |
| | | ff, 7, I | 5.0172 | 0.861 | 0.543 | 10.64 |
| | | ff, 0, Q | 5.5033 | 0.889 | 0.539 | 10.76 |
| v2 c9a11ec8 | v1 with xcc 7u | sscold, 0, I | 5.4768 | 0.863 | 0.472 | 7.48 |
| | | ff, 7, I | 5.0171 | 0.904 | 0.559 | 11.94 |
| w1 a4530d7b | v1 with cross 6 x 4.2u, coupling 6 x 14u | sscold, 0, I | 5.4866 | 0.799 | 0.479 | 6.84 |
| | | ff, 7, I | 5.0127 | 0.843 | 0.566 | 10.56 |
| x1 7fb88073 | w1 with PMOS pair 8 x 40u, xpad 8u | sscold, 0, I | 5.5220 | 0.828 | 0.483 | 7.26 |
| | | ff, 7, I | 4.9640 | 0.830 | 0.565 | 10.58 |
| x3 e358fa28 | w1 with cross 6 x 8.4u at l = 0.3u | sscold, 0, I | 5.2261 | 0.835 | 0.287 | 7.47 |
| x4 8682de79 | w1 with lag rppd 7u (137 Ohm) | sscold, 0, I | 5.4894 | 0.806 | 0.512 | 7.04 |
| | | sscold, 7, Q, 120 cycles | 4.9393 | 0.723, settled by 11 ns | 0.522 | 6.64 |
| | | ss, 0, I | 5.4875 | 0.672 | 0.552 | 6.32 |
| | | tt, 0, Q | 5.5060 | 0.806 | 0.565 | 8.65 |
| | | ff, 7, I | 5.0198 | 0.837 | 0.585 | 10.60 |
| | | ff, 0, Q | 5.5084 | 0.861 | 0.582 | 10.73 |
| | | ffhot, 7, I | 5.0402 | 0.660 | **0.607** | 7.75 |
| y1 bb5572b0 | x4 with tails 2 x 90u | sscold, 0, I / ffhot, 7, I | | 0.877 / 0.734 | 0.521 / **0.621** | 7.94 / 9.11 |
| y3 e89d4475 | x4 with xcc 7u | sscold, 0, I / ffhot, 7, I | | 0.843 / 0.681 | 0.522 / **0.613** | 7.58 / 8.22 |
| z1 8b075b7c | v1 with cross 6 x 5u, coupling 6 x 12u, lag rppd 9u | sscold, 0, I | 5.4674 | 0.853 | 0.502 | 7.50 |
| | | ffhot, 7, I | 5.0257 | 0.679 | 0.561 | 7.84 |
| | | ff, 0, Q | 5.0151 | 0.600 | 0.608 | 9.62, **Q leading** |
| z2 d1150889 | v1 with cross 6 x 4.6u, coupling 6 x 13u, lag rppd 8u (122 Ohm) | sscold, 0, I | 5.4776 | 0.831 | 0.510 | 7.28 |
| | | ffhot, 7, I | 5.0335 | 0.669 | 0.586 | 7.79 |
| | | ff, 0, Q | 5.5000 | 0.868, I leading from 2.9 ns | 0.574 | 10.83 |

The footer alone (c1) restored the swing at -40 C but left the small-signal gain at one (the Q kick grew with a 13 ns time constant) and raised the current at ff by 16%. A wider PMOS pair (c3) gave the core gain at -40 C, with the Q kick grown to full swing in 19 ns, and kept the footer. Wider tails with the mirror ratio kept (c2) did nothing, because the wider diode lowers the gate level by as much as the width adds.

m spreads over the corners by about 0.1, highest where the transistors are strong (ff, and 105 C) and lowest at ss and -40 C, so at the 0.16 kOhm lag no width ratio holds both ends. The spread narrows as the lag shortens (s1, s2) and as the tail gate coupling falls (s3, v1, v2), and it barely moves with the PMOS width (x1). A lag of 109 Ohm or less let the Q-leading mode settle at ff in band 0 (u1, u3, z1), while 122 Ohm and more ended I leading. The resistor corner alone moves m by about 0.03 each way (x4 with rppd at wcs in place of bcs at ffhot gave 0.580 against 0.607, and with bcs in place of wcs at sscold gave 0.548 against 0.512, build/work/flow/runs/x4R), because both the lag and the bias block's reference current follow rppd. z2 was committed (bdc0654, ip/qvco.sp md5 24f055b0) and run through the whole qvco testbench at both transistor crossings and at ss (run folders build/work/z2_x_qvco_slowcold, z2_x_qvco_fasthot and z2_qvco_ss). Every row was met at ss and at slow and cold, but at ff, 105 C and 1.14 V qvco_gain_spread was 2.1242. In every band the gain of the lowest span there was about half that of the highest (band 7: 172.2, 329.9 and 365.8 MHz/V), where the landed core gave 1.6045. The tank swing at that crossing fell from about 0.77 V to 0.67 V with the smaller tail gate coupling, and the swing coupled onto the varactor wells no longer spreads the C-V step over the window. The varactor's step lies where vtune is a threshold below vvar, so it sits highest in the window where the PMOS threshold is smallest (ff, 105 C) and lowest at ss, -40 C, where the gain falls with vtune instead.

The attempts at that miss were run on band 7 at ff, 105 C and 1.14 V at the testbench's four vtune points (0.3793, 0.5070, 0.6347 and 0.7624 V), 40 cycles each from the I kick, with the gain spread taken as the testbench takes it:

| tag, md5 | change from z2 | local gains (MHz/V) | gain spread | swing (V) | m | power (mW) |
|---|---|---|---|---|---|---|
| k0 b6ae877d | the landed core, for reference | 210.2, 335.1, 339.9 | 1.617 | 0.760 to 0.766 | 0.577 to 0.579 | 9.39 |
| a1 911dc741 | tails 2 x 80u | 184.4, 326.5, 347.6 | 1.885 | 0.706 to 0.710 | 0.593 to 0.594 | 8.54 |
| a2 573a2eb0 | xcc 7u | 181.8, 329.3, 354.7 | 1.951 | 0.688 to 0.692 | 0.591 to 0.593 | 8.31 |
| b2 347a44cf | vvar_ref at 0.83 of vdd | 232.3, 361.0, 349.3 | 1.554 | 0.666 to 0.672 | 0.584 to 0.585 | 7.81 |
| b1 08bd94d4 | vvar_ref at 0.80 of vdd | 276.9, 369.9, 331.6 | 1.336 | 0.666 to 0.673 | 0.584 to 0.586 | 7.81 |
| z3 5d887d37 | vvar_ref at 0.815 of vdd | 254.9, 366.9, 341.0 | 1.439 | 0.666 to 0.672 | 0.584 to 0.585 | 7.80 |

More current (a1, a2) restores swing slowly and raises m towards its limit, while the varactor level moves the step itself without touching the current or m. Lowering the level raises the spread at ss, -40 C, where the gain already falls with vtune: band 3 there gave 377.9, 332.7 and 252.0 MHz/V (1.50) with b1, and band 0 gave 414.0, 371.4 and 292.5 MHz/V (1.415) with z3, against 1.262 over all bands with z2. z3 balances the two crossings and is the design in ip/qvco.sp (commit 9bee757, md5 5d887d37). Its runs are in build/work/flow/runs/z3.

## Results

The qvco testbench was run on ip/qvco.sp md5 5d887d37 (commit 9bee757) at the three sign-off corners and at both transistor crossings, with `signoff sim signoff/driqo.toml qvco --corner C -j 1 --out build/work/qvco_C` (tt, ss, ff) and the crossing commands of the crossings note (build/work/x_qvco_slowcold and build/work/x_qvco_fasthot). Every run folder holds cells.spice md5 9fd38002. The testbench does not yet judge settling, so the swing at the start and at the end of each run's measured window was read from its record (v(ip) - v(in), half the peak-to-peak of the first and of the last whole cycle of the 8 measured cycles).

| figure | tt | ss | ff | ss, -40 C | ff, 105 C, 1.14 V | limit |
|---|---|---|---|---|---|---|
| window_low_v | 0.3793 | 0.3749 | 0.3875 | 0.3764 | 0.3793 | |
| window_high_v | 0.8216 | 0.7628 | 0.8780 | 0.7623 | 0.7624 | |
| f_low_ghz | 4.9949 | 4.9468 | 5.0302 | 4.9594 | 5.0481 | at most 5.12 |
| f_high_ghz | 5.5176 | 5.4991 | 5.5232 | 5.4963 | 5.5179 | at least 5.38 |
| overlap_mhz | 84.97 | 75.48 | 100.71 | 58.50 | 78.44 | at least 0 |
| kvco_min_mhz_v | 272.5 | 287.7 | 268.5 | 236.6 | 252.4 | |
| kvco_max_mhz_v | 392.3 | 429.4 | 388.5 | 411.1 | 436.7 | |
| gain_spread | 1.2159 | 1.2836 | 1.2274 | 1.4676 | 1.4571 | at most 2 |
| oxide_ratio | 1.0187 | 1.0187 | 1.0167 | 1.0217 | 1.0149 | at most 1.1 |
| mode_errors | 0 | 0 | 0 | 0 | 0 | 0 |
| coupling_ratio_min | 0.5523 | 0.5340 | 0.5705 | 0.5034 | 0.5832 | at least 0.5 |
| coupling_ratio_max | 0.5570 | 0.5394 | 0.5758 | 0.5122 | 0.5869 | at most 0.6 |
| power_mw | 8.801 | 6.484 | 10.858 | 7.309 | 7.883 | |
| least swing at the window's end (V) | 0.775 | 0.601 | 0.843 | 0.753 | 0.666 | |
| largest change across the window | 0.13% | 0.45% | 0.10% | 6.26% | 0.11% | |
| cpu_minutes | 30.7 | 38.0 | 38.1 | 38.8 | 38.2 | |

Every row is met at every corner and at both crossings. At ss, -40 C the Q-kick runs of bands 4 to 7 at the window bottom were still growing across the window at the testbench's fixed length, and 150-cycle runs of band 7 there settle at 0.757 V from both kicks with m at 0.510 (crossings note). Band 0 reaches 5.499 GHz at ss at the window top, and at ss every band spans at least 122 MHz of the window (band 7, 4.9468 to 5.0687 GHz).

The QVCO now draws at most 10.858 mW at ff against 15.02 mW before, inside its 15 mW budget, and 6.5 to 7.9 mW at ss and at the crossings. m lies within 0.503 to 0.587 over the corners and crossings. Its margin to the lower limit at ss, -40 C (0.003 in the testbench's still-growing runs, 0.010 settled) is the smallest of any row here. The local gain at ss (287.7 to 429.4 MHz/V) stays above the budget's 175 to 300 MHz/V, as before the redesign, so the Icp table defaults must be taken again from these figures.

`signoff sim signoff/driqo.toml quad --corner ss --samples 0 -j 1 --out build/work/quad_ss` gave quadrature_corners 0.0036 deg (at most 2) from bands 0, 3 and 7 at mid vtune from both kicks (677 CPU seconds). Its six runs end at 0.606 to 0.680 V of swing, each changing by under 0.12% over its last 8 cycles. The 20 mismatch samples of quadrature_error were not run on this design.

The pnoise testbench was run at ss and ff (`signoff sim signoff/driqo.toml pnoise --corner C -j 1 --out build/work/pnoise_C`). At ff it gave phase_noise -114.19 dBc/Hz (at most -108), band 0 the worse (band 7 -115.81), with the coupling group at -120.36, the cross-coupled pairs at -120.59 and the filter's noise on vtune, which the row leaves out, at -106.98 (22.1 CPU minutes). At ss the testbench stopped in band 0 with no figure: its gate kicks of twice the charge gave 1.307 times the fitted shift per charge, beyond the 0.25 that its linearity check allows (pnoise kick placement note), after about 8.5 CPU minutes. At ff the same check read -0.030 in band 0 and 0.149 in band 7, with a gate sensitivity of 0.26 rms in both bands. phase_noise at ss is therefore not measured on this design, and the -111 dBc/Hz target there is not shown.

The kick spacing was then changed (pnoise kick spacing note), after which the testbench gave -107.28 dBc/Hz at ss (build/work/pnoise_ss, commit 299ecac), a miss that came from the step probes of the low-frequency nodes, which put 36 to 57 MHz/V on the bank switch ends. With the probes as current doublets fitted in their own windows (phase noise low-frequency sensitivities note), the testbench gave -114.62, -113.39 and -115.26 dBc/Hz at tt, ss and ff (build/work/pnoiseC_C, commit 61083da), band 0 the worse at each.

## Standby and other notes

The footer, the tail bias filter and standby are unchanged (QVCO tail bias note). The note on the QVCO varactor bias gives vvar_ref at 0.87 of vdd, which this design moves to 0.815. The feed and filter resistors keep their values, so that note's noise estimate for the bias network stands, scaled by the gain. The QVCO coupling ratio note's attempt table and the QVCO tuning range note's results describe the design before this one.
