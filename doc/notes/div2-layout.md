# div2 layout

The divider is drawn by `layout/div2.py` with the kit's PCells and plain wires. The slave latch is drawn for x > 0 and the master is the same code through a mirror about x = 0, so the two latches are exact mirror images. Each half stacks, from the bias row upward, its tail, its clock pair (track and hold, four 2 um fingers each), the latch row and the two rppd loads under the vdd rail. The clock rails run on Metal4 from each coupling capacitor at the cell's side across both latches. The ckp rail reaches the master's track pair and the slave's hold pair, and the ckn rail is its mirror image. The four rails that cross between the latches (mp, mn, outn, outp) are one length, 26 um, with a vdd shield beyond each outer rail. The bias row (enable, tail mirror, clock replica), its two decoupling capacitors and the replica resistor sit below the vss rail. Substrate ties sit under the vss rail, and three tie columns 0.5 um wide rise from it to the top of the data pairs (y = 20 um), one on the centre line and one beside the outer data device of each latch. Every part of the N+ active lies within 11.2 um of a tie, against the 20 um of the kit's rule LU.b, and the farthest parts are in the bias row. The kit's KLayout deck passes LU.b for an N+ area when any part of it lies within 20 um of a tie, so tests/test_div2_layout.py grows the ties by 20 um in the deck's 0.5 um octagon steps and asks that no part of the N+ active is left outside.

signoff/div2.toml signs off the cell alone: the kit's KLayout deck finds no violation, LVS matches 46 devices and 8 ports, and the rows div2_divides, div2_swing and div2_power are simulated on the extracted netlist (capacitance only) at tt, ss and ff. signoff/driqo.toml reads the same extracted netlist, so every bench that holds div2 simulates the drawn cell for both copies.

## Extracted wiring

Magic's capacitance on the divider's nets, from `signoff extract signoff/div2.toml div2` on each cut. The estimates are the wire loads that the schematic carried before the layout existed.

| net | estimate (fF) | first cut (fF) | drawn cell (fF) |
|---|---|---|---|
| mp, mn | 3 | 17.9, 17.2 | 13.5, 13.7 |
| outp, outn | 6 | 18.1, 17.1 | 13.8, 13.6 |
| ckp, ckn | | 8.9, 9.1 | 8.9, 9.2 |
| clkp, clkn | 4 | 2.0, 2.0 | 2.0, 2.0 |
| m_track, s_track | | 9.2, 9.2 | 11.2, 11.2 |
| m_hold, s_hold | | 7.2, 7.2 | 8.0, 8.0 |

The output estimate of 6 fF stood for 40 um of wire to the MMD, and the clock estimate for 30 um from the tank. Those wires lie outside the drawn cell, so no bench carries them now. At the tank they are about 4 fF against the tank's own capacitance of about 2 pF, and at the MMD input they are near 5% of the node's capacitance.

## Output swing at ss after extraction

### Symptom

The first drawn cut, on the sizes of the schematic, gave div2_swing 325.2, 245.9 and 363.1 mV at tt, ss and ff against at least 280 mV (runs build/work/div2x_tt, div2x_ss, div2x_ff, `signoff sim signoff/div2.toml div2 --corner C`). The schematic with its estimated loads gave 349.3, 286.9 and 378.6 mV in the CI run of c9862f3. At ss the divider followed 5.9 GHz only down to 300 mV of tank swing.

### Cause

Each latch node carried 17 to 18 fF of wire against the estimated 3 to 6 fF. The X and Y straps of a latch ran side by side over its whole row, the two drain risers of a latch ran 0.3 um apart, and the cross rails sat at a 0.9 um pitch. At ss, 5.9 GHz and 0.4 V of tank swing the clock pair steers only part of the tail current, so the swing there falls with any added capacitance.

### Attempts

Each attempt ran the div2 bench at ss on the extracted cell, on working copies that were not committed (run folders under build/work).

| attempt | change | div2_swing at ss (mV) | smallest tank swing divided at 5.9 GHz, ss (mV) | run |
|---|---|---|---|---|
| 1 | cross rails at 1.3 um pitch and 0.3 um wide, shields beside them, latch order data p, latch p, latch n, data n from the centre so each drain strap covers half the row, drain risers 1.5 um apart: 13.5 to 13.8 fF a node | 259.1 | 300 | v1_ss |
| 2 | attempt 1 with 725 Ohm loads (l = 3.9 um) | 261.2 | 200 | v3_ss |
| 3 | attempt 1 with 690 Ohm loads (l = 3.7 um) | 261.9 | 150 | v2_ss |
| 4 | attempt 1 with 60 um tails in ten fingers (1.2 mA a latch, 25% more) and a 0.64 um replica, so the clock pair keeps the replica's current density | 295.8 | 300 | v4_ss |

Lower loads bought only the small-signal margin at 5.9 GHz, not swing. The tail current sets the swing, so attempt 4 is kept, with the 760 Ohm loads whose reasons stand in the div2-latch-gain note. At tt and ff it gave 386.7 and 435.2 mV (v4_tt, v4_ff), and div2_power 2.65, 2.07 and 3.10 mW against at most 3.6. div2_divides holds at all three corners.

## Crossings

The div2 bench was run once on the kept cell, on Magic's stripes before they were merged, at each crossing of the crossings note, with `-j 1 --out build/work/xd_CROSSING`. The passive crossings are extra corners of a scratch copy of signoff/div2.toml (build/work/xdiv2.toml).

| crossing | div2_ok | div2_swing (mV) | smallest tank swing divided at 4.7 and 5.9 GHz (mV) | div2_power (mW) | run |
|---|---|---|---|---|---|
| ss, -40 C, 1.14 V | 1 | 343.1 | 50, 200 | 2.18 | xd_slowcold |
| ff, 105 C, 1.14 V | 1 | 328.6 | 100, 100 | 2.37 | xd_fasthot |
| ss transistors, fast passives | 1 | 297.1 | 100, 100 | 2.13 | xd_ssfastpass |
| ff transistors, slow passives | 1 | 446.8 | 50, 200 | 3.08 | xd_ffslowpass |

The schematic had missed div2_swing by 2.1 mV at ss transistors with fast passives (crossings note). The drawn cell meets it there with 17.1 mV to spare.

## The synthesizer with the drawn divider

`bash .ci/run` on a clean clone of b23caa4 (the drawn divider, 60 um tails) against the CI run of c9862f3 (the schematic with its estimated wire loads and 48 um tails). That run had not ended when this note was written: it was still in its mmd and loop benches 138 minutes after its start, so the figures below are the benches that had ended, read from their logs under build/signoff/driqo/spec of the clone.

| row | c9862f3, tt / ss / ff | b23caa4, tt / ss / ff | 2240aae, tt / ss / ff |
|---|---|---|---|
| tuning_low (GHz) | 4.9878 / 4.8819 / 5.0857 | 4.9884 / 4.8827 / 5.0866 | 4.9890 / 4.8834 / 5.0872 |
| tuning_high (GHz) | 5.4991 / 5.4224 / 5.5734 | 5.4997 / 5.4230 / 5.5743 | 5.5005 / 5.4238 / 5.5751 |
| band_overlap (MHz) | 77.31 / 78.64 / 89.25 | 77.22 / 78.34 / 89.15 | 77.29 / 78.48 / 89.26 |
| quadrature_error, worst of 20 samples (deg) | 0.5622 | 0.4905 | 0.5967 |
| quadrature_corners (deg) | 0.0035 / 0.0035 / 0.0048 | 0.0033 / 0.0037 / 0.0045 | 0.0035 / 0.0041 / 0.0042 |
| phase_noise (dBc/Hz) | -113.76 / -112.36 / -115.50 | -113.75 / -112.34 / not ended | -113.74 / -112.29 / -115.51 |
| jitter (ps) | 1.1351 / 1.3326 / 1.0704 | 1.1353 / 1.3243 / 1.0718 | 1.1361 / 1.3248 / 1.0684 |
| fractional_spur (dBc) | -71.14 / -70.70 / -70.44 | -71.14 / -70.73 / -70.43 | -71.13 / -70.75 / -70.40 |
| reference_spur (dBc) | -66.42 / -67.59 / -63.52 | -66.44 / -67.61 / -63.53 | -66.43 / -67.58 / -63.52 |
| power at tt (mW) | 29.22 | 29.94 | 30.11 |
| margin_min (deg) | 51.54 / 51.30 / 51.01 | 51.54 / 51.31 / 51.02 | 51.54 / 51.31 / 51.02 |
| relock (us) | 2.269 / 2.244 / 1.887 | 1.900 / 2.306 / 1.887 | 2.450 / 2.425 / 1.825 |
| divider_count, mmd_release, mmd_standby at tt | 0, 0, 0.224 uA | 0, 0, 0.224 uA | 0, 0, 0.224 uA |
| div2_divides in signoff/div2.toml | | 1 / 1 / 1 (SIGNOFF PASS) | 1 / 1 / 1 (SIGNOFF PASS) |
| lock_typical, lock_corners (kHz) | 3.926 / 2.498 / 26.740 | not ended | 7.814 / 0.510 / 26.784 |
| lock_count, lock_sign | 0 and 0 at every corner | not ended | 0 and 0 at every corner |
| model_agreement (%) | 10.51 / 30.21 / 78.95 | not ended | 9.45 / 36.13 / 105.07 |

The tuning range moved by less than 1 MHz at each end, because the tank sees the divider through its 123 fF coupling capacitors and the drawn clock wires add about 2 fF on clkp and clkn. The bank was therefore not re-centred. The lock rows come from the loop bench, which had started only 119 minutes into the run, and the mmd bench had ended only at tt. The power at tt rose by 0.72 mW, which is the two dividers' 25% more tail current.

The column of 2240aae is the CI run that ended (6915 s): the divider on its merged stripes, and the pnoise bench's decks with mmd_dummy on both dividers (pnoise estimate note). The tuning range stayed within 1.7 MHz of c9862f3 at every end, so the bank was not re-centred. Every met row stayed met. relock at tt moved from 2.269 us (schematic divider) to 1.900 (Magic's stripes) and 2.450 (merged), with its MMD latency and delay fitted to transistor releases that run on the divider; it stays 1.55 us inside its 4 us. lock_typical moved from 3.926 to 7.814 kHz of its 50. model_agreement moved at ss and ff, where it was already missed, and stays met at tt with 9.45%.

## Extracted netlist in the benches

Magic writes every gate stripe of a multi-finger PCell as a transistor of its own, so the drawn divider came out with 77 MOS devices against the schematic's 35 (the tails are ten stripes each, the data and latch pairs four). Each is a full PSP evaluation. `make layout` therefore runs `signoff extract` for Magic's netlist and `layout/merge_fingers.py`, which writes the stripes that share gate, bulk, length, model and both diffusion nets back as the schematic's devices on those nets: a device of ng fingers takes ng stripes, with their widths, diffusion areas and perimeters summed on the net each sits on. The clock pairs, which the schematic draws as four repeated 2 um devices, stay four devices. The wiring capacitors and every other line are Magic's. Both configurations name the result as the cell's `extracted` netlist, so signoff/div2.toml checks it against the schematic (LVS) and against Magic's capacitance (pex) before any bench reads it.

Stripes and devices are the same circuit up to the kit's model card, which scales the fringe capacitance by 1/ng. Merging the repeated clock devices into one of ng = 4 therefore moved the oscillator, and they are left repeated as the schematic has them. On a copy of the qvco bench's deck at tt (band 0, vtune 0.5267 V, 3 ns from the kick, with the netlists of the stopped CI run of a86d054 in the CI-time note; scratch copies, not kept), with the same 913 time points and about 2,765 Newton iterations in each run:

| divider netlist | MOS devices in each copy | transient load time (s) | frequency over 1.5 to 3 ns (MHz) |
|---|---|---|---|
| schematic, estimated wire loads removed | 35 | 6.70 | 5400.75 |
| Magic's extraction | 77 | 7.48, 7.55 | 5395.89 |
| stripes merged as the schematic's devices (kept) | 35 | 6.85 | 5396.65 |
| every parallel group merged, clock devices as ng = 4 | 23 | 7.48 | 5401.49 |

The load times are from ngspice's own accounting with four to six other simulators on the host, so they carry about a tenth of scatter. The same deck with Magic's extraction took 12.69 s of load time while the host carried nine to twelve processes on its eight cores, against 7.87 s for the schematic at the same moment, so CPU times from runs on a loaded host cannot be compared with each other.

The kit's model card divides the outer fringe capacitance CFRW by ng, because the fingers of one device share their diffusions and only its outer edges carry that fringe. Magic's stripes therefore carried the outer fringe once per stripe. One 60 um tail at tt, 0.6 V on the gate and 0.4 V on the drain, measured by .ac at 1 GHz (scratch deck, not kept): as one device of ten fingers 34.7 fF at the drain and 140.2 fF at the gate, as ten stripes 45.6 fF and 161.8 fF, with the same drain current of 2.440 mA. The divider's latch and output nodes carry the drains of four-finger devices, so the swing moved more than the cost figures above suggest:

| row, signoff/div2.toml | Magic's stripes, CI run of b23caa4, tt / ss / ff | stripes merged, CI run of 2240aae, tt / ss / ff |
|---|---|---|
| div2_swing (mV) | 386.7 / 295.8 / 435.2 | 445.1 / 367.7 / 482.4 |
| div2_power (mW) | 2.65 / 2.07 / 3.10 | 2.71 / 2.14 / 3.12 |
| div2_divides | 1 / 1 / 1 | 1 / 1 / 1 |

The attempts on the swing at ss above, and the choice of 60 um tails, were all made on Magic's stripes, so part of the shortfall that they answered was the stripes' extra fringe and not the wiring. The tails were left at 60 um.

The fault tests/faults/div2_slave_clock.patch remakes only the GDS (`make build/layout/div2.gds`), because `signoff extract` refuses a layout that does not match its schematic and the project's extraction cannot be written for it. signoff/div2.toml's lvs check then reads the faulted GDS and fails, as it did before the merge.

