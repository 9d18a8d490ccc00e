# MMD release from reset

## Held state

While rst_n is low, the cells are held in the state they pass through at an fdiv rising edge, which is the start of a division. The division register clock (ckr) is held low by the foot of its own NAND of q23 and q24, which is driven from rst_n through a buffer (run). When rst_n rises, ckr rises and the division register takes the word on p through its selectors, before the first cell has moved. The first division after release is therefore the word presented while rst_n was low, counted like any division from an fdiv edge. Both registers reset to 16 only while en is low, which covers power-up.

| latch | held value | held by |
|---|---|---|
| q1 of cell 1 | 0 | reset devices, driven by the retiming pair (rstc) |
| q3 of cell 1, q1 and q3 of cell 2 | 0 | reset devices, driven from rst_n (rst) |
| q2, q4 of cells 1 and 2 | 0 | follow q1 and q3 (cell 1 clock runs, cell 2 clock sits low) |
| q13 | 1 | set (mmd_cmos_latch_set) |
| q23 | 1 | follows q13, no reset |
| q33, q43 | 0 | reset |
| q14, q44 | 0 | reset |
| q24 | 1 | set (mmd_cmos_latch_set) |
| q34 | 1 | follows q24, no reset |

In this state q23 and q24 are high, so the end-of-cycle signal and fd are high while the divider is held. An enable latch (sg13g2_dllr_1, cleared by rst_n and opened while fd is low) keeps the fdiv pin low until fd first falls after release. The pin therefore shows no edge when reset is asserted or released, and its first rising edge ends the first division. The same latch output (pin_on) turns the division register's selectors from p to the word register.

The word on p must be stable from the register's setup time before rst_n rises until its hold time after. The word for the second division is taken by the word register two input cycles ahead of the first fdiv edge (mmd-word-timing note).

## Release timing

Only q1 of the first cell decides when the divider starts. Its reset is lifted by a pair of CML latches on the first cell's own clock (xra transparent while ckp is high, xrr while ckn is high), which take run and give rstc. The pair passes a rise of run at the fall of ckp, and rstc falls while the q1 latch holds, so q1 first tracks on the next rise of ckp whatever the phase of rst_n. Every later cell, q3 of the first cell and the registers leave reset at the rise of run itself. None of them can move before the first q2 edge of the first cell, which comes at least one input cycle after the pair has switched, and q3 stays at zero while q2 is low.

The pair runs all the time (80 uA each, about 0.19 mW), because a version that cut its supply after release upset the cells' tail bias for about 10 ns at ss (see attempts). rstc swings 0.55 V from vdd, so its low level leaves the reset devices off at ss.

The first fdiv edge comes W + K input cycles after the rise of rst_n, where W is the word presented while held. K is counted from the rise of rst_n to the first fdiv edge in whole input cycles, so it includes the fdiv delay. Because rst_n is asynchronous to the input, K takes two adjacent values over the input cycle, with one step between them. The mmd bench prints the lower value as release_latency_cycles and the phase of the step as release_step_phase (0 to 1, from the input edge on which the bench counts).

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
| 5 | CML pair at 80 uA with 2 um clock pairs into a wide-swing buffer that drove both reset pairs of the first cell, the pair and buffer on a supply cut at the first fd fall | short mmd bench at tt (walk of 13, 16 and 20, eight releases), build/work/q_tt, netlist not kept | the buffer was underdriven, so rstc reached only 0.98 V and q1 of the first cell was not held in reset, and rstc fell over 400 ps. Three of nine releases left the staircase |
| 6 | the pair at 160 uA each, the second into 0.53 V, supply switch at 16 um | short bench at tt, build/work/q_tt2 (circuit of commit c1b9331) | count_errors 0, release_errors 0, K = 3, step at 0.485 |
| 7 | as 6 | mmd bench at ss, build/work/mmd_ss (first run, since overwritten; netlist md5 489c331bdca61dc8af6548cd88bbe1b0) | release_errors 1, count_errors 11: the division after the first or second fdiv edge after a release lost the extra cycle of an odd word (13 read as 12, 17 as 16). The failures lay within about 12 ns of release, and the walk further on was clean |
| 8 | as 7 with the pair's tails on their own bias node (20 kOhm and 150 fF from vb) | short bench at ss, build/work/q_ss3 | vb moved by at most 2.5 mV, but the walk's second division after release still read 13 as 12, and one release gave no second edge. Cutting the supply also stepped the clock common mode down by 22 mV. The cause was not separated further |
| 9 | the pair runs all the time (40 and 80 uA, 8.75 and 6.9 kOhm), drives only the reset pair of q1, no buffer or switch | short bench at ss, build/work/q_ss4 | the divisions after release were right, but the release at phase 0.071 took 35 input cycles for a word of 20 against 24 or 25: with 8.75 kOhm the first latch settled too slowly for a rise of run late in the ckp phase |
| 10 | first latch at 80 uA into 4.4 kOhm (commit 942f184, md5 fede08ac0771173e6321de1451c0f3bc) | mmd bench at ss and ff, not at tt | ff met, ss misses divider_count by 5 (see Results) |

A later revision retimed the release in the first cell's own latches and moved the register's reset to en. That release failed next to the step phase (see below), and the retiming pair described under Release timing replaced it. A synchronizer of kit flip-flops on the input clock was not used, because a kit flip-flop's clock to output at the slow corner (about 0.24 ns in the kit's Liberty at 1.08 V) and its minimum pulse width (about 0.18 ns) leave no room in a 0.34 ns input cycle.

## Bench

The mmd bench drives the MMD from div2 on a tank of the coil cell and a cap_cmim (20.6 um square), swung near 5.9 GHz by a driven NMOS pair at 3.6 mA, so the MMD input runs at 2.95 GHz. The bench fails if the tank's differential peak lies outside 0.4 to 1 V. At 2.4 mA the peak was 0.52 V at tt and 0.54 V at ss but 0.32 V at ff, where the bench stopped on it (build/work/mmd_ff, first run), so the drive was raised. div2 and the MMD take their bias from the bias block. en rises 0.5 ns into the run and rst_n 49.5 ns later, and the first division after that release (16 presented) is checked. The walk through every transition among 13 to 20 follows, with the word changed 1 ns after every fdiv edge, so each division's word is taken by the word register ahead of the edge that starts it (mmd-word-timing note).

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
| ss | retiming pair (attempt 10) | 5 | 0 | 4 | 0.271 | 2.506 | 1.197 | 0.768 | build/work/mmd_ss, commit 942f184, 2242 CPU s |
| ff | retiming pair (attempt 10) | 0 | 0 | 2 | 0.09 | 3.894 | 0.045 | 0.476 | build/work/mmd_ff, commit 942f184, 2726 CPU s |
| tt | balanced AND (attempt 13) | 0 | 0 | 3 | 0.49 | 3.131 | 0.224 | 0.757 | build/work/mmd_tt, commit 9d70ff3, 1925 CPU s |
| ss | balanced AND (attempt 13) | 0 | 0 | 4 | 0.771 | 2.493 | 1.195 | 0.768 | build/work/mmd_ss, commit 9d70ff3, 1848 CPU s |
| ff | balanced AND (attempt 13) | 0 | 0 | 2 | 0.09 | 3.882 | 0.045 | 0.476 | build/work/mmd_ff, commit 9d70ff3, 2240 CPU s |

Every row comes from the mmd bench through `signoff sim signoff/driqo.toml mmd --corner C -j 1` on the schematic. The rows before attempt 10 were run on earlier netlists. With attempt 13 every row of the mmd bench is met at every corner. Its power is that of attempt 10 within 0.02 mW, because no current changed, so the MMD stays above the plan's 3 mW at tt (3.131 mW) and ff (3.882 mW). Attempt 10 was not run at tt, where the nearest figures are those of attempt 6 (short bench, K = 3, step at 0.485, power 2.992 mW). The ss row at 2.4 mA was judged again from its record with the bench's present judge, after the first version of the judge stopped on the missing second edge described below, so its standby deck did not run. With no step phase found, release_step_phase prints nan. The fdiv delay is taken modulo the input period and from the div2 output, so it is not comparable with the earlier figures, which came from a stand-in driver.

## Release near the step phase

A release that falls next to the step phase can miss the staircase by more than one cycle, and the same netlist fails at tt and ss once the drive moves the step:

| corner, drive | release phase | word | input cycles to the first fdiv edge | staircase gives |
|---|---|---|---|---|
| ss, 2.4 mA | 0.798 | 18 | 25 | 21 or 22 |
| tt, 3.6 mA | 0.518 | 22 | 23 | 24 or 25 |
| ss, 3.6 mA | 0.299 | 18 | 19 | 21 or 22 |

In the first case the second fdiv edge fell after the next assertion of rst_n, and the first version of the bench stopped there with no figure. The bench now counts such a release as wrong (release_errors and count_errors) and goes on. Four extra input cycles match one period of the second cell's clock, which fits the first cell leaving reset on one input edge while the second cell, which moves on q2 of the first, missed that q2 edge and counted from the next one. The short cases fit the opposite race. This reading comes from the fdiv and rst_n records alone, and the cells' inner nodes were not probed.

The likely cause was the release that the first cell's own latches retimed: near the step phase the reset devices turned off while the first cell's clock was in transition. The retiming pair now lifts q1's reset only while that latch holds, and at ss every release of attempt 10 lands on one staircase (release_errors 0, K = 4, step at 0.271).

## Divisions after release at ss

Attempt 10 missed divider_count at ss by five divisions, all within the first two divisions after a release: the walk's second division after the enable release read 13 as 16, the divisions after releases with 18, 26 and 30 read 13 as 15, 13 as 14 and 17 as 16, and the release with 22 ran past the next assertion of rst_n. In every one of them the word's p0 went from 0 to 1.

A short run at ss with the inner nodes recorded (walk of 13 and 16, releases with 18, 13, 26 and 17, build/work/p1_ss, netlist of commit 942f184) repeated the walk's failure. The word register and the division register took every word correctly. The capture clock that led the failing division by 0.895 ns was a result of the wrong count, not its cause. The fault lay in the first cell. A division with p0 set swallows one input cycle in the window just after its fdiv edge, through q3 (q2 AND mod, tracking while ckp is high) and q4 (q3 AND p0, tracking while ckn is high). At ss and 2.95 GHz the first cell's latches swing only about 0.2 V differential, because they do not settle in a half period. In the AND latch, xa1 sat on the b switch (node mid) and xa3 on st, so the switch's drop came straight off that small a swing and the a pair split the tail current. By the end of their tracking phases q3 reached only +0.07 V and q4 -0.01 to +0.08 V, in the failing division and in a passing division of the same transition later in the walk alike. Every swallow of p0 at ss rested on that margin. Why the divisions just after a release lost it and later ones did not was not separated (the two differed by about 25 mV on q3 a quarter period later).

xa3 now sits on mid and is as wide as xa1, in both AND latches and in the mod gate, so the a pair is a balanced pair above the b switch, the usual two-level CML AND. The tail currents, the swings and the clock load are unchanged.

| attempt | change | run | result |
|---|---|---|---|
| 11 | coupling capacitors of the first cell's clock 80 to 120 fF (9 um square), for more clock swing | short run at ss as above, build/work/vC_ss | every division right, but q3 reached +0.08 to +0.09 V and q4 +0.05 to +0.13 V. Not kept, because it also loads div2, whose bench drives mmd_dummy |
| 12 | xa3 on mid, as wide as xa1, in both AND latches | short run at ss, build/work/vA_ss | every division right, q3 +0.12 V, q4 +0.18 to +0.20 V |
| 13 | as 12, and the same in the mod gate (xg1) | short run at ss, build/work/vAG_ss, then the mmd bench at tt, ss and ff | short run: every division right, q3 +0.16 to +0.17 V, q4 +0.21 to +0.22 V. The mmd bench figures are under Results |

The short runs used `signoff sim` of a work configuration whose script called the mmd bench's build and judge with the shorter lists and recorded the inner nodes, and it is not kept in the project. The netlists of attempts 11 to 13 were the run folder's netlist of commit 942f184 with the devices changed by a script in the run, and attempt 13's devices are those of the committed netlist (md5 09d59b643f6d73bbf2992dff0e8922b4). The q3 and q4 figures are differential, at the end of each latch's tracking phase in the walk's first and last division from 16 to 13.

## Loop bench

The oscillator fit ties p to 16, and in the locked and settling runs the logic holds p at its reset value of 16 until the first falling reference edge after its own release, which comes after the MMD's release. Every loop deck therefore presents 16 while mmd_rstn is low, and the first division after release is 16 + K. The fit measures that count and the fdiv delay on transistors, and the locked run places the reference from them. In the locked run at tt, for example, the logic is released at 8.3 ns, the MMD at 10.2 ns and the first falling reference edge after the logic's release comes at about 13.4 ns. The behavioural divider of the settling run (benches/loop/divider_model.sv) now takes p while held, like the capture register, which changes nothing while p is 16.

`signoff sim signoff/driqo.toml loop --corner tt` on the netlist of commit 942f184 printed:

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

The loop bench was run at tt only, on commit 942f184, and has not been run on the netlist of attempt 13.

## Latency over the corners

With attempt 13, K is 3 at tt (step at 0.49), 4 at ss (step at 0.771) and 2 at ff (step at 0.09). The time from the rise of rst_n to the first fdiv edge, less W input periods and averaged over the 20 releases of each run under Results, is 3.61 input periods (1.224 ns) at tt, 4.47 (1.514 ns) at ss and 2.97 (1.007 ns) at ff. The 0.51 ns between ss and ff, 1.5 input periods, lies in the CMOS part of the path: the buffer from rst_n to the retiming pair, and the converter, latch and gates from the ck3 fall to the fdiv pin. The retiming removes the race, not that spread, so one value of K at every corner would need the fdiv path itself retimed on the input clock, with a delay after the retiming that spreads by well under one input period. That was not built.

The logic keeps the tt value (3). The relock bench releases its model MMD with the K that it measures on transistors at its own corner and keeps the logic's constant in the first word, so a wake at ss or ff lands one input cycle off in its figure (relock-bench note).
