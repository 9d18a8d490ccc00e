# PFD window flags

Each flag is a kit flip-flop (sg13g2_dfrbpq_1) that is reset by en and samples its output once a cycle. win_up samples up on wuclk, which an RC ramp started by the buffered reference edge gives. win_dn samples dn on wdclk, which two long inverters give after the buffered divider edge. Each sample clock starts from a set latch (sg13g2_a21o_1) that the input edge sets and the sample clock clears, so neither window depends on the reference duty cycle or on the width of the div pulse. Every sample overwrites the flag, so a flag set in one cycle is cleared by the next clear cycle.

The pfd bench reports where each flag sets as a phase error, taken as the sampling instant less the end of the pulse. This figure leaves out the aperture of the sampling flip-flop. The swept column comes from runs with one lag a cycle in 25 ps steps, outside the bench, and gives the lead at which win_up actually changes. The win_dn column is for the dn sample inverters at l = 1.15 um (pfd bench runs build/work/pfd_tt, pfd_ss and pfd_ff, ip/pfd.sp md5 f496c90c918d350ac970123ea2c629ed); the other columns come from the earlier runs at l = 1.02 um, which the inverters do not touch (their figures are the same to the printed digit in both sets).

| corner | reset pulse | win_up sets above a ref lead of | same, swept | win_dn sets above a div lead of | up to dn delay skew | up to upb | dn to dnb |
|---|---|---|---|---|---|---|---|
| tt | 443 ps | 2.58 ns | 2.63 to 2.65 ns | 0.53 ns | 90 ps | 12 ps | 12 ps |
| ss | 625 ps | 3.11 ns | 3.18 to 3.20 ns | 0.73 ns | 99 ps | 17 ps | 17 ps |
| ff | 326 ps | 2.10 ns | 2.15 to 2.18 ns | 0.40 ns | 75 ps | 10 ps | 10 ps |

The up to dn delay skew comes from the bench's inputs (0.5 ns reference edges through 75 ohm against a div from a kit buffer), not from the PFD. The reset pulse and the skews are within 1.2 ps of the gate-chain version below, and both input delays grew by 5 ps with the load of the window latches. In lock the reference leads by at most 1.94 ns (the 1.17 ns offset plus the 0.77 ns span of the modulator), so win_up stays clear there with 0.21 ns to spare at ff.

win_up changes 3.0 ns (ff), 3.8 ns (tt) and 4.8 ns (ss) after the reference edge, which is before the next edge at every corner. wdclk rises 0.8 to 1.5 ns after the divider edge. win_dn follows the divider, so both flags must still pass a two-flop synchroniser in the logic.

## The up window

refclk sets the latch, whose output turns on an NMOS in series with a 37 kohm rppd, and this discharges a 97 fF cap_cmim from vdd. A kit inverter squares the ramp at mid-supply, so the delay is about RC ln 2 (2.3 ns at ff, 2.9 ns at tt and 3.5 ns at ss from the latch output to the crossing). Its spread comes from rppd (+/-10%) and cap_cmim (+/-10%) instead of the gate corner. The latch lets go after wuclk has risen and refclk has fallen, and a 3 um PMOS then recharges the ramp to vdd well before the next edge.

A sweep at ss found win_up set for every lead from its threshold to 5.0 ns. At 5.1 ns the reset of one cycle still held the flip-flops at the next reference edge (the blind time described at the end), the PFD slipped a cycle with neither flag set in it, and from 5.2 ns on win_dn was set instead. At ff win_up stayed set up to the 5.8 ns end of the sweep.

Runs at ff and ss with the reference high for 1.0 ns and for 5.0 ns of each 6.25 ns cycle moved the swept threshold by 25 ps or less.

The ramp was first sized with a 1 um recharge PMOS. At ss the ramp was then still 20 mV below vdd at the next reference edge, so the window depended on how much of the cycle was left for the recharge. The PMOS was widened to 3 um, and the resistor was shortened from 75 um to 72.5 um to restore the ff margin.

## The dn window

The Driqo architecture (Blocks, pfd row) gives the dn window as dn still high at div + 0.3 ns. With kit flip-flops this cannot hold. dn rises 0.22 to 0.43 ns after the div edge and, when div is the later input, lasts for the reset pulse of 0.33 to 0.63 ns (pfd bench, tt, ss and ff). A sample at 0.3 ns would find dn high in every locked cycle. The dn sample is therefore placed past the end of the reset-only pulse, and the delay is made of gates (the latch, two kit inverters and two inverters at l = 1.15 um), so the margin tracks the corners. The flag sets when div leads the reference by more than 0.40 to 0.73 ns at the corners. In lock div lags by 0.4 to 1.94 ns, so the flag stays clear there, and the 1 ns lead of the bench sets it.

The bench gives the first leading div pulse a width of only 0.25 ns, and win_dn must set in that cycle. A chain of the same kind at l = 1.1 um without the latch lost div pulses of 0.6 and 0.8 ns at ss (1.0 ns passed), because a long inverter swallows a pulse shorter than its own delay. The latch holds the chain input until the sample, which removed the limit.

### Length of the sample inverters

The long inverters gain more speed at -40 C than the reset path of the kit flip-flops. With the inverters at l = 1.02 um the dn sample came only 88 ps after the end of the reset-only pulse in aligned cycles at ss, -40 C and 1.14 V, inside the sampling flip-flop's setup time (124 ps with div lagging by 1 ns was enough), so win_dn was set with aligned inputs and pfd_window_flags was missed there. A longer inverter moves the threshold at every corner, and at ss and 105 C with fast passives the threshold must stay below the 1 ns lead that must set the flag. At l = 1.3 um it reached 1.073 ns there, and l = 1.15 um keeps about 0.3 ns on both sides (crossings note, filter, pump and PFD at the crossings):

| condition | win_dn sets above a div lead of |
|---|---|
| ss, -40 C, 1.14 V, slow passives | 0.307 ns |
| ss, 105 C, 1.14 V, fast passives | 0.731 ns |
| ff, 105 C, 1.14 V, fast passives | 0.761 ns |
| ff, -40 C, 1.26 V, slow passives | 0.403 ns |

The dn sample inverters are at 1.15 um, and pfd_window_flags is 0 at tt, ss, ff and the four crossings. The least margin to the 1 ns lead is 0.24 ns at ff, 105 C and 1.14 V.

## Cost in simulation

The speed run drives the PFD alone at 160 MHz, the reference with 0.5 ns edges through 75 ohm and div through a kit buffer lagging by 1.2 ns, with 10 fF on each output. It runs 150 ns at tt with trap, a 10 ps step and a 50 ps maximum step. The machine was shared, so the CPU time varied by up to 50% between identical runs.

| netlist | transistors | transient iterations | time points | analysis time, 5 to 8 runs |
|---|---|---|---|---|
| gate-chain windows | 298 | 17488 | 3695 | 32 to 48 s |
| ramp and latch windows | 200 | 15837 | 3791 | 20 to 27 s |

The flip-flops take their D input from en instead of a tie cell, which saves four transistors. A speed run without the output keeper inverters took as long as one with them, so they were kept.

## Gate-chain windows

The first version sampled win_up at the end of twelve sg13g2_dlygate4sd3_1 cells and win_dn at the end of three, all clocked from the buffered input edges, with sg13g2_dfrbp_1 flags.

| corner | reset pulse | win_up sets above a ref lead of | same, swept | win_dn sets above a div lead of |
|---|---|---|---|---|
| tt | 442 ps | 3.47 ns | 3.38 to 3.40 ns | 0.35 ns |
| ss | 626 ps | 4.82 ns | 4.70 to 4.73 ns | 0.49 ns |
| ff | 325 ps | 2.54 ns | 2.50 to 2.53 ns | 0.26 ns |

A gate chain changes its delay by a factor of 1.9 between ff and ss. The chain was sized so that win_up stayed clear at a 1.94 ns lead at ff, and at ss the flag then needed a lead of 4.8 ns and changed 6.3 ns after the reference edge, after the next one. The fifteen delay cells held 120 of the PFD's 298 transistors, and a 150 ns closed-loop profile with the behavioural oscillator took 178 s with this PFD against 44.5 s with the behavioural one. The dn chain also lost div pulses of 0.25 ns at ss (pfd bench with the 0.25 ns pulse, win_dn_early = 0), while 0.4 ns pulses passed in a sweep. The ramp and latch windows above replaced both chains.

## Failure of the first flag test

The first version of the bench checked win_up with div lagging by 5.5 ns. The flag stayed clear at tt and ss (pfd bench, first run). The waveform showed that the div edge at 5.5 ns started a reset that was still asserted when the next reference edge arrived 0.75 ns later, so the PFD ignored that reference edge and up never rose in the cycle that was sampled. This is the blind time of any PFD with a reset path, and it lasts for the reset pulse after the later edge. The bench now drops one divider edge instead, which keeps up high for a whole cycle. win_up is set by that cycle at every corner.
