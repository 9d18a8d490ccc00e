# Rows for the block benches

`signoff run` runs a bench only when some row reads it, so each block bench (div2, lobuf, lf, bias, pfd, cp, mash_cosim) has rows of the project's configuration on the figures that show the block doing what its neighbours need. The rows are at every corner. Each bound comes from a neighbouring block or from the loop, and the row's about gives the reason.

## Deck changes

Three decks print one new figure each, and no circuit under ip/ was changed.

| deck | figure | what it is |
|---|---|---|
| benches/lf.sp | vt_high_headroom_v | vdd less the vt_high trip point, so that one bound holds at every supply |
| benches/bias.sp | ib_rppd_error_pct | output current times an rppd sample (w = 1 um, l = 118 um, drawn as r1) against 20 uA in 30.5 kohm |
| benches/bias.sp | start_error_pct | current 50 us after the supply ramp against the steady current of the first operating point |
| benches/pfd.py | window_errors | count of the four flag cases that are wrong (either flag set in lock, win_up clear after a missing div edge, win_dn clear for a leading div) |

The bias current is judged as a product with rppd because the core holds a flat voltage over rppd. The current itself moves from 18.3 uA (ss) to 22.8 uA (ff), and R1 of the filter moves the other way, so the loop gain, which follows Icp times R1, stays put.

## Bounds that were derived here

The lobuf bound comes from dc sweeps of the mixer switching pair alone (32 um / 0.13 um a side, 1 mA tail, 200 ohm loads), run in plain ngspice with each corner's header from the lobuf bench and the common mode that the bench gives at the buffer outputs. The pair steers 99% of its current at 0.319 V (tt), 0.348 V (ss) and 0.294 V (ff) of differential drive, so the row asks for 350 mV.

The window comparator bounds follow from the band overlap at ss in the qvco note (40.9 MHz against the 30 MHz needed). Moving both ends of the window inward by 20 mV costs about 20 mV x (390 + 52) MHz/V, or 8.8 MHz, with the local gain at the bottom and top of the window taken as 1.5 times and a fifth of the 260 MHz/V mean. The lower bound is the pump's 0.3 V compliance plus three sigma of the comparator mismatch (25 mV and 29 mV).

The vmid bound uses the band figures at ss. The narrowest band spans 94 MHz and the least overlap is 40.9 MHz, so the step is about 53 MHz, and half the reach exceeds half a step plus the 15 MHz of count error and drift by about 5.5 MHz. A 10 mV error of vmid at 365 MHz/V takes 3.7 MHz of it.

The pump's offset ratio is bounded below by 0.77 ns / 6.25 ns (12.3%), where the pump stops being one-sided, and above by (2.10 - 0.77) ns / 6.25 ns (21.3%), where win_up would set in lock at ff. Its mismatch acts only during the reset overlap, so 5% at the 0.63 ns pulse of ss moves the locked offset by 32 ps.

## Results

Every figure comes from `signoff sim signoff/driqo.toml BENCH --corner CORNER`, run from the project root with the decks as changed above, one bench at a time and at most two at once. CPU is the user time of that command, which is almost all ngspice. The row bounds were checked with `signoff validate signoff/driqo.toml` on a clone with the rows appended. `signoff run` was not run, because `--only spec` would also run the loop bench.

| bench | row | bound | tt | ss | ff | CPU per run (tt, ss, ff) |
|---|---|---|---|---|---|---|
| div2 | div2_divides (div2_ok) | at least 1 | 1 | 1 | 1 | 159 s, 166 s, 183 s |
| div2 | div2_swing (div2_swing_mv) | at least 280 mV, the 0.14 V a side that the first mmd cell was run with | 361.6 | 299.1 | 389.6 | |
| div2 | div2_power (div2_power_mw) | at most 3.6 mW, the budget | 2.29 | 1.87 | 2.58 | |
| lobuf | lobuf_swing (lobuf_swing_mv) | at least 350 mV, full steering of the mixer pair | 462.5 | 468.0 | 446.7 | 5.5 s, 5.2 s, 5.2 s |
| lobuf | lobuf_power (lobuf_power_big_mw) | at most 5 mW, the budget | 4.16 | 3.81 | 4.55 | |
| lf | lf_low_trip (vt_low_trip_v) | 0.33 to 0.37 V | 0.3464 | 0.3415 | 0.3542 | 16.4 s, 16.5 s, 19.3 s |
| lf | lf_high_trip (vt_high_headroom_v) | 0.33 to 0.37 V | 0.3499 | 0.3464 | 0.3551 | |
| lf | lf_hold (c1_wake_mv) | -10 to 10 mV, the relock budget for C1 | 0.391 | 0.282 | 0.579 | |
| bias | bias_startup (start_error_pct) | -5 to 5%, start-up device released | 0.37 | 0.21 | 0.54 | 6.7 s, 6.8 s, 9.8 s |
| bias | bias_current (ib_rppd_error_pct) | -12.5 to 12.5%, half an Icp code step | 1.31 | 1.67 | 1.19 | |
| bias | bias_vmid (vmid_error_mv) | -10 to 10 mV | 0.31 | -1.96 | 2.56 | |
| pfd | pfd_reset_pulse (reset_pulse_ps) | at least 200 ps, the reset delay | 443.4 | 625.0 | 325.7 | 28.7 s, 29.6 s, 29.9 s |
| pfd | pfd_window_flags (window_errors) | at most 0 cases | 0 | 0 | 0 | |
| pfd | pfd_disabled (disabled_pulses) | at most 0.1 of vdd | 0.00037 | 0.00021 | 0.00028 | |
| cp | cp_current (icp_up_ua) | 175 to 225 uA, half a code step | 202.5 | 194.2 | 213.5 | 19.8 s, 20.1 s, 19.8 s |
| cp | cp_mismatch (icp_mismatch_pct) | at most 5% | 0.23 | 0.17 | 0.94 | |
| cp | cp_tristate_leakage (tristate_na) | -1.25 to 1.25 nA, the held filter's budget | 0.0097 | 0.248 | 0.024 | |
| cp | cp_offset (ioff_code3_pct) | 12.3 to 21.3% | 18.56 | 18.44 | 18.65 | |
| mash_cosim | mash_mean_modulus (mean_modulus) | 16.1875 +/- 4/256 | 16.1875 | 16.1875 | 16.1875 | 128 s, 115 s, 139 s |
| mash_cosim | mash_sum_excess (sum_excess) | -4 to 4 cycles | 0 | 0 | 0 | |
| mash_cosim | mash_low_modulus (modulus_low) | at least 13 | 14 | 14 | 14 | |
| mash_cosim | mash_high_modulus (modulus_high) | at most 20 | 18 | 18 | 18 | |

Every row holds at all three corners. The seven benches take about 1130 CPU seconds over the three corners, and the longest single run is div2 at ff (183 s). No run printed an ngspice error.

## Limits of these rows

The corners are those of the limits file, so the pump's tri-state leakage is judged at 105 C only with ss devices, and the lf and bias rows see no crossing. The pfd figures at tt come from a second run after window_errors was added, and the lf and bias figures at all three corners come from second runs after their new lines. The other figures are from the first run of each bench.
