# Icp table defaults after the coupling change

The register block's Icp table defaults (`ICP_DEFAULTS`, 16'hFFAA) were chosen as 200 uA times 290 MHz/V over each band's middle-span gain at tt, when that gain ran from 280 MHz/V in band 0 to 240 MHz/V in band 7. With the coupling ratio raised to about 0.55 the qvco bench at tt gives 367 MHz/V in band 0 to 307 MHz/V in band 7 (QVCO coupling ratio note), so the same rule now gives code 1 (150 uA) in bands 0 to 4 and code 2 (200 uA) in bands 5 to 7, 16'hA955.

## Symptom

With 16'hA955 the logic bench fails one of its 185 checks, the word margin with the ff interface delays. With 16'hFFAA the same bench gives 0 failures and 1.665 ns at ff (build/work/logic_base).

| figure | 16'hFFAA | 16'hA955 |
|---|---|---|
| fdiv edges in lock, after the rising reference edge | 0.593 to 1.814 ns | 0.419 to 2.011 ns |
| lead window that keeps 1.5 ns at 40% and 60% duty | 0.814 to 1.593 ns | 1.011 to 1.419 ns |
| captures in lock, ss delays | -0.556 to 0.677 ns | -0.730 to 0.874 ns |
| captures in lock, ff delays | -0.398 to 0.835 ns | -0.572 to 1.032 ns |
| word margin, worst of 40% and 60% duty, ss delays | 1.823 ns | 1.626 ns |
| word margin, worst of 40% and 60% duty, ff delays | 1.665 ns | 1.468 ns (missed) |

The 16'hA955 column comes from `signoff sim signoff/driqo.toml logic --out build/work/logic_C` (80 CPU seconds), with the RTL of commit 1977a36 and only the parameter changed in rtl/regs.sv and rtl/driqo_logic.sv.

## Cause

The logic bench runs the model at its design values, 290 MHz/V in every band, so code 1 gives that bench 25% less loop gain than code 2, where in silicon the rule keeps Icp times the gain near 58 uA GHz/V in every band. The wider spread is not the modulator's. A copy of the bench that wrote every locked fdiv edge with the sequencer's phase (scratch copy build/work/dbg, edges in build/work/edges_a955.txt) shows that the edge less the phase in input periods is constant to within 30 ps from about 120 cycles after lock, and that the fdiv edges from 150 cycles after lock lie 0.612 to 1.750 ns after the rising edge at every channel. The extremes fall in the first 100 cycles of lock. The loop closes from vmid, and C1 must then move to the channel's level (69 mV at 5320 MHz in band 3). With 150 uA that charge takes a phase lag of up to 0.45 ns, decaying over about 100 cycles, and lock is set after 128 clear cycles while it is still decaying. At 5320 MHz the fdiv edge of the first locked cycles lies 1.60 ns plus the modulator's phase after the rising edge, against 1.13 ns once settled. At 5240 MHz C1 moves down, and the edges start 0.25 ns early.

The word changes at the falling reference edge, 2.5 to 3.75 ns after the rising edge, so the captures must lie within 1.0 ns either side of the rising edge. That window is 2.0 ns wide and the union of the ss and ff captures is 1.76 ns wide with 16'hA955, but it sits 0.15 ns late, and the settling lag adds to its late end.

## Attempts

| attempt | change | figure | run |
|---|---|---|---|
| 1 | defaults 16'hA955, word launched at the falling reference edge | 1.468 ns at ff (40% duty), 1.626 ns at ss | build/work/logic_C, RTL md5 of rtl/*.sv 0a27821d (sum of the per-file sums) |
| 2 | word launched at the rising fdiv edge, by analysis of the edges of attempt 1 | the word changes only the capture lead after its own capture, 0.979 ns at ff and 1.137 ns at ss | build/work/edges_a955.txt, hand calculation |
| 3 | falling-edge launch with the launch flop's own clock-to-output delay, sg13g2_dfrbp_1 at its lightest load from the kit's Liberty (0.127 ns fast, 0.293 ns slow), by analysis of the same edges | 1.596 ns at ff and 40% duty, but 1.477 ns at ss and 60% duty | the same, hand calculation |

No launch open to the logic holds 1.5 ns both sides. The rising reference edge lies inside the capture spread. The rising fdiv edge comes one capture lead (0.98 to 1.16 ns) after the capture. The falling fdiv edge comes one ck3 period after the rise, which is 4 to 7 input cycles with the word's low bits, so it can pass within 1.5 ns of the next capture at modulus 13. The falling reference edge would need a delay of 0.03 to 0.27 ns that holds over the corners, which is the kind of clock delay that the third design round ruled out, and attempt 3 shows that even the launch flop's own delay at ss is too long for the 60% side.

A lead of 1.011 to 1.419 ns at every corner would meet the margin with 16'hA955. The MMD's lead in lock is 0.979 to 1.000 ns at ff and 1.137 to 1.158 ns at ss, so about 0.1 ns more delay between fd and the fdiv pin, inside the MMD, would centre it. That is a change of the MMD and of its mmd bench figures, not of the logic.

## State

The defaults stay at 16'hFFAA, which is 30 to 50% more loop gain than the table's rule intends in every band. No transistor bench reads the table: the loop, spur and model benches run the pump at code 2. With the rule's table they should take the code of the channel's band, so that each bench runs the loop gain that the logic sets. The model bench's margin_min row at code 2 covers the loop's stability at the new gain. The mismatch between the table and the rule stands in `signoff/pending` as icp_table_defaults until the capture lead is moved or the table is chosen with it.

The logic bench takes the logic's own delay from the falling reference edge to p as zero. The kit's Liberty gives sg13g2_dfrbp_1 a clock-to-output delay of at least 0.127 ns (fast, 1.32 V, -40 C) and 0.293 ns (slow, 1.08 V, 125 C). With 16'hFFAA and the ss capture delays the 60% margin is 1.944 ns less that delay, so it holds there, but the zero-delay figure is optimistic on the 60% side.
