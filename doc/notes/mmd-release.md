# MMD release from reset

## Held state

While rst_n is low, the cells are held in the state they pass through at an fdiv rising edge, which is the start of a division. The capture register clock (ckr) is held low by the foot of its own NAND of q23 and q24, which is driven from rst_n through a buffer (run). When rst_n rises, ckr rises and the register takes the word on p, before the first cell has moved. The cells leave reset at the same rise. The first division after release is therefore the word presented while rst_n was low, counted like any division from an fdiv edge. The register resets to 16 only while en is low, which covers power-up.

| latch | held value | held by |
|---|---|---|
| q1, q3 of cells 1 and 2 | 0 | reset devices |
| q2, q4 of cells 1 and 2 | 0 | follow q1 and q3 (cell 1 clock runs, cell 2 clock sits low) |
| q13 | 1 | set (mmd_cmos_latch_set) |
| q23 | 1 | follows q13, no reset |
| q33, q43 | 0 | reset |
| q14, q44 | 0 | reset |
| q24 | 1 | set (mmd_cmos_latch_set) |
| q34 | 1 | follows q24, no reset |

In this state q23 and q24 are high, so the end-of-cycle signal and fd are high while the divider is held. An enable latch (sg13g2_dllr_1, cleared by rst_n and opened while fd is low) keeps the fdiv pin low until fd first falls after release. The pin therefore shows no edge when reset is asserted or released, and its first rising edge ends the first division.

The word on p must be stable from the register's setup time before rst_n rises until its hold time after. It may change at any time after that, and the word present at the first fdiv edge sets the second division.

## Release timing

The reset lifts at every cell at once, but only the first cell sees the input clock. Its q1 latch takes the release on the first track phase after the reset devices turn off, and every later cell first moves on an edge of the first cell's q2. The release is therefore retimed to an input edge by the first cell's own latches, and from that edge on the whole chain runs in input cycles. No delay cell lies between rst_n and the cells.

The first fdiv edge comes W + K input cycles after the rise of rst_n, where W is the word presented while held. K is counted from the rise of rst_n to the first fdiv edge in whole input cycles, so it includes the fdiv delay. Because rst_n is asynchronous to the input, K takes two adjacent values over the input cycle, with one step between them. The mmd bench prints the lower value as release_latency_cycles and the phase of the step as release_step_phase (0 to 1, from the input edge on which the bench counts).

| corner | K | K + 1 from release phase | run |
|---|---|---|---|
| tt | 2 | 0.49 | mmd bench, every first modulus 13 to 31 and 16 after enable |

The logic and the loop model should take the first fdiv edge as W + K input cycles after the rise of rst_n, with one more cycle for releases past the step. A wake that must land the first edge at the locked phase presents W as the modulator's word plus the phase offset in input cycles, because the K cycles belong to every release at that corner and are already in the locked phase. Every W from 13 to 31 gives its own length with the same K. The earlier design had K = 3, 5 and 2 at tt, ss and ff with a delay cell of 0.35 ns in the release path. The corner spread of the new design has been measured at tt only (see Results).

## Failing case

A short variant of the mmd bench was run at tt on the netlist before this change: one division at 16 in place of the modulus walk, then two releases from reset with 16 and 19 presented while rst_n was low. Both gave 14 input cycles from the rise of rst_n to the first fdiv edge (releases at 0.23 and 0.73 of the input cycle), so the word presented at release had no effect. The divisions after the first edge followed the words captured there.

## Cause

The register reset to 16 was only part of the fault. The cells were reset to all zeros, which is a point partway through a division. The extra cycles of a division are swallowed just after the fdiv edge that starts it, from the word captured at that edge. From the all-zero state the cells counted a fixed 14 input cycles to the next end of cycle with no swallow, and the register's content was first used in the division after that edge.

## Fix

A zero-delay model of the latch chain was stepped from every state that the running chain passes through, looking for a state from which the first fdiv edge comes W + K input cycles later for every W from 8 to 31, with one K and correct divisions after it. Four states passed, all of them inside the end-of-cycle phase with fd high. The one with both CML cells at zero was chosen, so the CML reset devices are unchanged. Only the CMOS cells changed: q13 and q24 are set instead of cleared, and q23 and q34 lose their reset.

The same model showed that the register may settle up to 3.5 input cycles after the cells' release without changing any division, because the first cell reads p0 only about four cycles into a division. The register's clock to output is well inside that at every corner.

| attempt | change | run | result |
|---|---|---|---|
| 1 | register loaded by a pulse at the rise of rst_n, cells released one delay cell later, cells still reset to zero | short variant at tt | 15 input cycles to the first edge for both 16 and 19 |
| 2 | cells held at an fdiv edge, register without reset, load edge at the rise of rst_n, no delay cell | mmd bench at tt, then ss | tt passed (count_errors = 0, release_errors = 0). At ss gmin stepping failed with a singular matrix before source stepping found the operating point, because the register's slave latches had no defined state, and the bench stops on a singular matrix |
| 3 | register reset restored, load edge and cells' release one delay cell after rst_n, register clock from a NOR of fdb and the delayed reset | mmd bench at ss | release_errors = 0, but count_errors = 13: every odd word in the walk and after release lost its extra cycle (13 read as 12, 19 as 18), the capture timing fault of the note on end-of-cycle timing. The NOR's series pull-up and the pin gates on fdb had made the register clock slower than the inverter it replaced |
| 4 | register clock from its own NAND of q23 and q24 with the delayed reset at the foot (mmd_enable_nand), then an inv_2 as before, with the pin gates on a separate nand2_1 | mmd bench at every corner | see the results below |

A later revision retimed the release in the first cell and moved the register's reset to en (see Release timing). A synchronizer of kit flip-flops on the input clock was not used, because a kit flip-flop's clock to output at the slow corner (about 0.24 ns in the kit's Liberty at 1.08 V) and its minimum pulse width (about 0.18 ns) leave no room in a 0.34 ns input cycle.

## Bench

The mmd bench drives the MMD from div2 on a tank of the coil cell and a cap_cmim (20.6 um square), swung near 5.9 GHz by a driven NMOS pair at 3.6 mA, so the MMD input runs at 2.95 GHz. The bench fails if the tank's differential peak lies outside 0.4 to 1 V. At 2.4 mA the peak was 0.52 V at tt and 0.54 V at ss but 0.32 V at ff, where the bench stopped on it (build/work/mmd_ff, first run), so the drive was raised. div2 and the MMD take their bias from the bias block. en rises 0.5 ns into the run and rst_n 49.5 ns later, and the first division after that release (16 presented) is checked. The walk through every transition among 13 to 20 follows.

After the walk, the bench asserts rst_n once for every first modulus from 13 to 31, in the same transient. The word changes to the first modulus 1 ns after rst_n falls, rst_n rises 1.5 ns or more after it falls, at a phase that steps through the input cycle from one release to the next, and the word changes to a following word between 13 and 20 (never the first modulus) 2 ns after release. The first division is counted from the rise of rst_n and checked against the presented word with release_errors in lib/measure.py, which counts the releases that miss the best one-step staircase of K over release phase. The release after enable is judged with them. The following division is checked against its word. Wrong lengths of both kinds are added to count_errors, and the wrong first divisions alone are printed as release_errors. The record is read through lib/spice.py, which fails a record that ends short of its stop time.

A second deck finds the operating point in standby: both div2 copies, the MMD and mmd_dummy with en low, rst_n low, and the bias block up. standby_ua is the current of the MMD's and the dummy's supplies plus the current into both vbias pins.

## Results

| corner | tank drive | count_errors | release_errors | release_latency_cycles | release_step_phase | power_mw | standby_ua | tank_swing_v | run folder |
|---|---|---|---|---|---|---|---|---|---|
| tt | 2.4 mA | 0 | 0 | 2 | 0.49 | 2.928 | 0.208 | 0.52 | earlier run of the same netlist, CPU 1518 s |
| ss | 2.4 mA | 2 | 1 | 3 | none | 2.331 | not reached | 0.54 | build/work/mmd_ss_drive24 |
| ff | 2.4 mA | no figure | | | | | | 0.32 | build/work/mmd_ff, first run, stopped on the tank swing |
| tt | 3.6 mA | 1 | 1 | 2 | none | 2.931 | 0.208 | 0.757 | build/work/mmd_tt |
| ss | 3.6 mA | 1 | 1 | 3 | none | 2.334 | 1.112 | 0.768 | build/work/mmd_ss |
| ff | 3.6 mA | 0 | 0 | 1 | 0.144 | 3.633 | 0.038 | 0.476 | build/work/mmd_ff |

Every row comes from the mmd bench through `signoff sim` on the schematic. The ss row at 2.4 mA was judged again from its record with the bench's present judge, after the first version of the judge stopped on the missing second edge described below, so its standby deck did not run. With no step phase found, release_step_phase prints nan. The fdiv delay is taken modulo the input period and from the div2 output, so it is not comparable with the earlier figures, which came from a stand-in driver.

## Release near the step phase

A release that falls next to the step phase can miss the staircase by more than one cycle, and the same netlist fails at tt and ss once the drive moves the step:

| corner, drive | release phase | word | input cycles to the first fdiv edge | staircase gives |
|---|---|---|---|---|
| ss, 2.4 mA | 0.798 | 18 | 25 | 21 or 22 |
| tt, 3.6 mA | 0.518 | 22 | 23 | 24 or 25 |
| ss, 3.6 mA | 0.299 | 18 | 19 | 21 or 22 |

In the first case the second fdiv edge fell after the next assertion of rst_n, and the first version of the bench stopped there with no figure. The bench now counts such a release as wrong (release_errors and count_errors) and goes on. Four extra input cycles match one period of the second cell's clock, which fits the first cell leaving reset on one input edge while the second cell, which moves on q2 of the first, missed that q2 edge and counted from the next one. The short cases fit the opposite race. This reading comes from the fdiv and rst_n records alone, and the cells' inner nodes were not probed.

The likely cause is the release that the first cell's own latches retime: near the step phase the reset devices turn off while the first cell's clock is in transition, and nothing holds the later cells until the first cell has made a clean first edge. A fix must release the cells from a signal that is already retimed to the input clock (a retiming latch pair on the input clock in CML, ahead of every cell's reset) so that every cell sees the release on the same input edge. It is not built, and divider_count and mmd_release stand in `signoff/pending` with this case.

## Loop bench

The oscillator fit ties p to 16, and in the locked and settling runs the logic holds p at its reset value of 16 until the first falling reference edge after its own release, which comes after the MMD's release. Every loop deck therefore presents 16 while mmd_rstn is low, and the first division after release is 16 + K. The fit measures that count and the fdiv delay on transistors, and the locked run places the reference from them. In the locked run at tt, for example, the logic is released at 8.3 ns, the MMD at 10.2 ns and the first falling reference edge after the logic's release comes at about 13.4 ns. The behavioural divider of the settling run (benches/loop/divider_model.sv) now takes p while held, like the capture register, which changes nothing while p is 16.

`signoff sim signoff/driqo.toml loop --corner tt` on the final netlist printed:

| figure | value |
|---|---|
| freq_error_khz | -8.5 |
| count_errors | 0 |
| sign_errors | 0 |
| locked_start_error_ns | -0.085 |
| start_phase_error_ns | 0.1972 |
| mmd_delay_ps | 293.6 |
| locked_cpu_s | 1804 |
| settle_cpu_s | 1131 |
| bench_cpu_s | 3074 |

The loop bench was run at tt only.
