# MMD release from reset

## Held state

While rst_n is low, the cells are held in the state they pass through at an fdiv rising edge, which is the start of a division. The capture register is reset to 16 and its clock (ckr) is held low by an enable at the foot of its own NAND of q23 and q24. The rise of rst_n lifts the register's reset at once. One delay cell later (sg13g2_dlygate4sd3_1, 0.35 ns at tt), ckr rises and the register takes the word on p, and the cells leave reset at the same moment. The first division after release is therefore the presented word, counted like any division from an fdiv edge.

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

The delay cell covers the register's recovery time, which the kit's Liberty gives as up to 0.4 ns at the slow corner. The word must be stable on p from the rise of rst_n until the load edge.

## Release latency

The first fdiv edge comes W + K input cycles after the rise of rst_n, where W is the presented word. K depends on where the release falls in the input cycle, because the release is asynchronous. Over one input cycle K takes two adjacent values with a single step between them, and the mmd bench prints the lower one as release_latency_cycles. The table gives it at 2.95 GHz, with reset_to_fdiv_cycles (input cycles from the first release, with 16 presented, to the first fdiv edge, which includes the fdiv delay).

| corner | K | release phase of the step | reset_to_fdiv_cycles |
|---|---|---|---|
| tt | 3 | 0.40 | 19.69 |
| ss | 5 | 0.72 | 21.23 |
| ff | 2 | 0.33 | 18.33 |

From ff to ss the latency grows by about one nanosecond, of which the delay cell accounts for about 0.4 ns in the kit's Liberty. A first word computed from the typical K therefore lands up to about half a nanosecond from the locked phase at the process corners, on top of the one input cycle that the asynchronous release costs.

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

The release is not retimed to an input edge. The oscillator runs free against the reference at wake, so the first fdiv edge can only be placed to within one input cycle of the locked phase, and a synchronizer on the input clock would move that uncertainty into itself without removing it. It would also need a CML flip-flop and a CML to CMOS converter at the full input rate. The bench instead sweeps the release over the input cycle, and every corner shows one step in K and no other departure.

## Bench

After the transitions among 13 to 20, the mmd bench asserts rst_n once for every first modulus from 13 to 31, in the same transient. The word changes to the first modulus 1 ns after rst_n falls, rst_n rises 2.5 ns or more after it falls, at a phase that steps through the input cycle from one release to the next, and the word changes to a following word between 13 and 20 (never the first modulus) 2 ns after release. The first division is counted from the rise of rst_n and checked against the presented word with release_errors in lib/measure.py, which counts the releases that miss the best one-step staircase of K over release phase. The following division is checked against its word. Wrong lengths of both kinds are added to count_errors, and the wrong first divisions alone are printed as release_errors.

## Results

| corner | count_errors | release_errors | cycles_checked | release_latency_cycles | power_mw | fdiv_delay_ps |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 104 | 3 | 2.855 | 43.2 |
| ss | 0 | 0 | 104 | 5 | 2.407 | 270.1 |
| ff | 0 | 0 | 104 | 2 | 3.303 | 226.9 |

Each row was made by `signoff sim signoff/driqo.toml mmd --corner CORNER` on the final netlist, one corner at a time. At tt the fdiv delay rose from 35 ps (the short variant on the netlist before this change) to 43 ps, because the pin is now driven through a NOR gate with the enable. The fdiv delay is taken modulo the input period, as before.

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
