# Settled QVCO runs

The qvco and quad testbenches take a figure only from a run whose oscillator has settled. The rule is kept in lib/settle.py and applies to every run of both benches, the mismatch samples of the quad bench included.

## The rule

The swing of a run is the peak amplitude of the differential tank voltage (v(ip) - v(in), and v(qp) - v(qn) for Q) in each whole cycle of the measured window, between successive rising zero crossings, averaged over the window. Each peak is read from a parabola through the extreme sample and its neighbours, so 50 steps a cycle read it within 0.02%. The smaller of the I and Q swings is the run's swing. Its change is the slope of a line fitted through the cycle amplitudes, taken over the window's length and divided by the swing, and the side with the larger change sets it.

A run counts when its swing is at least 0.4 V, the least tank swing from which div2 is shown to divide, and its change is under 2%. Otherwise the same deck is run again with its settling length doubled, up to a cap of 200 cycles at 5.25 GHz (38 ns), the last run at the cap itself. A run from either kick took about 20 ns to settle at ss, so the cap allows twice the slowest start seen at a corner. A run that has not settled at the cap fails the bench, and the message gives the swing and change seen.

Two cases end the search early, because running longer cannot raise the swing to the floor:

- a swing below the floor that changes by less than 2% (settled low),
- a swing below the floor that falls while the run already ends with I leading, so no change of mode is still to come.

A Q-kick run that falls below the floor while its first mode dies is not stopped, since the wanted mode grows only after it.

A record that ends before its stop time, starts after the window, holds fewer than four whole cycles on a side or holds a value that is not a number fails the run. The existing checks stay: the oscillator must show 80% of its measured cycles, and every run must end with I leading.

| figure | bench | meaning |
|---|---|---|
| swing_min_v | qvco, quad | least swing over every run of the corner, row qvco_swing (qvco) |
| reruns | qvco, quad | runs that had to be repeated with a longer settling length |
| settle_cycles_max | qvco | longest settling length used |

A note line names the run with the least swing and every run that went on.

## The slow, cold case

At the ss corner the qvco bench also runs the slow, cold crossing (ss transistors, -40 C, 1.14 V, slow passives) on a header of its own, the corner's header with its temperature and supply replaced. It runs band 7 at the bottom of the window and band 0 at its top, from both kicks, at 50 steps a cycle. The window ends are those of the ss corner itself (comparators at 105 C), as a note line says, because the window of the filter is what the loop holds in service at that process.

The case does not stop the bench when its runs fail to settle. Its figures are printed, and its rows fail instead, so the ss corner's own figures stay judged:

| figure | row | bound |
|---|---|---|
| cold_swing_min_v | qvco_cold_swing | at least 0.4 V, over every run of the case, settled or not |
| cold_unsettled_runs | qvco_cold_settle | 0 runs |
| cold_coupling_ratio_min, cold_coupling_ratio_max | qvco_cold_coupling_low, qvco_cold_coupling_high | 0.5 to 0.6, from the settled runs only |
| cold_mode_errors | qvco_cold_mode | 0 runs |
| cold_cpu_minutes | none | CPU of the case |

When no run of the case settles, no coupling ratio is printed, so both coupling rows fail as not measured. A simulation that fails still fails the bench.

## Runs

Both corners ran at commit 3135a40 with QVCO_JOBS=2, `signoff sim signoff/driqo.toml qvco --corner C -j 1`. That commit stops a search early only for a swing that is settled low. The early stop for a falling swing in the wanted mode came after, and its effect on the cold case below was read from the same run's records, not from a new run.

| figure | tt | ss |
|---|---|---|
| swing_min_v | 0.8943 (band 7 at 0.3793 V, I kick) | 0.5746 (band 7 at 0.5042 V, I kick) |
| reruns | 0 | 37 |
| settle_cycles_max | 46 | 92 |
| largest change of a counted run | 0.18% | 1.90% (band 0 at 0.5042 V, I kick, 16 cycles) |
| cpu_minutes | 31.9 | 82.9, of which 13.4 in the cold case |
| run folder | build/work/settle_qvco_tt | build/work/settle_qvco_ss |

At tt every run settled on its first length. At ss 13 of the 50 runs settled on their first length, all in bands 0 to 3 and most at the window's top. The other 37 still grew by 2.1 to 29% across the window of their first length and settled on the second (32 cycles from the I kick, 92 from the Q kick), none on a third. The corner's figures barely moved against the CI run of 94a4286: the band 7 bottom read 4.8855 GHz (4.8834), the overlap 75.32 MHz (78.48), gain_spread 1.4408 (1.538), coupling_ratio_max 0.5153 (0.524), and the other qvco rows at ss and every qvco row at tt are unchanged to the printed digit.

The tt run used the same 50 decks at the same lengths as the CI run, so its CPU of 31.9 minutes against 24.7 in CI comes from the host, which carried five to seven other simulations. At ss the 38 repeated runs add about 60% to the main schedule.

## The slow, cold case at ss

| run | swing | change | settling | mode | m |
|---|---|---|---|---|---|
| band 7 at 0.3749 V, I kick | 0.0508 V | -6.2% | 200 cycles, 5 runs | I leading | 0.605 (not counted) |
| band 7 at 0.3749 V, Q kick | 0.0050 V | +22% | 200 cycles, 4 runs | I leading | 0.609 (not counted) |
| band 0 at 0.7628 V, I kick | 0.8382 V | +1.6% | 16 cycles | I leading | 0.4701 |
| band 0 at 0.7628 V, Q kick | 0.8435 V | +0.02% | 92 cycles, 2 runs | I leading | 0.4715 |

cold_swing_min_v 0.0050, cold_unsettled_runs 2, cold_coupling_ratio_min 0.4701 (missed), cold_coupling_ratio_max 0.4716, cold_mode_errors 0, cold_cpu_minutes 13.4 (build/work/settle_qvco_ss, qvco_cold.csv).

Band 7 does not sustain oscillation at this crossing. The I-kick run fell from 0.220 V at 16 cycles to 0.187, 0.139, 0.077 and 0.051 V at 32, 64, 128 and 200 cycles, always with I leading, and the Q-kick run sat at 9, 8, 5 and 5 mV at 46, 92, 184 and 200 cycles. The window fit of the Q-kick run reads growth because a 5 mV record is dominated by the dividers' switching, while its swing falls from one length to the next. The band 0 runs settle near 0.84 V with m at 0.47, below the 0.5 of the row. This is the headroom failure of the core at the slow, cold crossing (design review, fourth round, F4), and it is left to the redesign of the core.

With the early stop for a falling swing in the wanted mode, the I-kick run of band 7 ends on its first length (0.2201 V, falling 8.5%, I leading) and gives the same verdict, so cold_swing_min_v stays 0.0050 V from the Q-kick run. Counted in cycles, the case then costs about 8.4 CPU minutes instead of 13.4, over the 5 minutes allowed for it. Almost all of it is the Q-kick run of band 7, which goes on to the cap. A core that settles on the first or second length of each run brings the case to about 2 to 4 CPU minutes.

## Quad bench at ss

The quad bench applies the same rule to its six corner runs and its mismatch samples and prints swing_min_v and reruns, with no row. Its first lengths are 30 cycles (I kick) and 70 (Q kick).

At ss (commit 3135a40, `signoff sim signoff/driqo.toml quad --corner ss --samples 0 -j 1`, build/work/settle_quad_ss) five runs settled on their first length. The Q-kick run of band 7 grew by 4.1% across its window at 70 cycles (0.567 V) and settled at 140 cycles (0.5883 V, 0.00%). swing_min_v is 0.5805 V (band 7, I kick, +1.5%), reruns 1, iq_error_deg 0.0036 (band 3, I kick), against 0.0044 in the CI run of 94a4286, and mode_errors 0. The bench took 19.4 CPU minutes against 10.3 in that CI run, with the longer run of band 7 and a loaded host. The mismatch samples and the tt and ff corners of the quad bench were not run.
