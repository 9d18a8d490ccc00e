# MMD modulus word timing

The logic changes the modulus word on p at the falling reference edge, and the word must be still for at least 1.5 ns either side of the instant at which the MMD takes it, over a reference duty of 40 to 60%. In lock the fdiv edges lie 0.55 to 1.81 ns after the rising reference edge (logic bench at the design values), so a register clocked by fdiv would see the word change only 0.69 ns after its latest edge at 40% duty. The margin is made inside the MMD by taking the word earlier in its own cycle.

## Design

Two registers of kit flip-flops hold the word. The word register (xe0 to xe4) takes p on cke, a clock that rises two input cycles ahead of the ck3 fall that raises fd. The division register (xf0 to xf4) takes the word register at every fdiv edge, as the old capture register took p, so the cells see the word at the same point of their cycle as before. While the MMD is held, the division register's selectors pass p instead, so the first division after release is still the word presented while rst_n was low (mmd-release note).

cke is ck3 AND d31 AND d42. In the last ck3 period of every division d31 (the q13 latch's input) and d42 (the q24 latch's input) are both high, and in no other ck3 period of any division from 8 to 31. Both change only after a ck3 fall, through one CMOS latch and a gate, and ck3 stays low for the next two input cycles, so cke has no glitch and exactly one rising edge per division. A zero-delay model of the latch chain checked this over 300 random sequences of words from 8 to 31 and for the first division after release.

The capture leads the fdiv pin edge by two input periods plus the delay from the ck3 fall to the fdiv pin, less the delay of the AND gate. The mmd bench prints the whole lead as capture_advance_ps and the part beyond two input periods as capture_excess_ps. The logic bench places every capture of its locked runs at the fdiv edge less two of that division's input periods less the excess, with the excess measured at ss and at ff.

| figure | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| capture_advance_ps at 2.95 GHz | | 977.4 | 1063.6 | 905.3 | mmd bench, build/work/mmd_tt, mmd_ss and mmd_ff, commit 9d70ff3 |
| capture_advance_spread_ps | | 3.1 | 1.7 | 2.9 | the same |
| capture_excess_ps | | 299.4 | 385.6 | 227.4 | the same |
| captures in lock, after the rising reference edge | | | -0.556 to 0.677 ns | -0.398 to 0.835 ns | logic bench, build/work/logic_run |
| word margin, worst of 40% and 60% duty | at least 1.5 ns | | 1.823 ns | 1.665 ns | logic bench, build/work/logic_run |

The fdiv edges of the locked runs lie 0.593 to 1.814 ns after the rising edge, so any lead from 0.814 to 1.593 ns meets the margin. On commit 942f184 the ss spread was 188.8 ps, from one capture 0.895 ns ahead of the walk's second division after release. That division was counted wrong by the first cell (mmd-release note), so the capture's lead was measured against an edge in the wrong place, and the capture itself was on time.

The bench changes the word 1 ns after every fdiv edge, midway between two captures at the shortest division, so every division of the walk and every division after a release depends on the new capture.

## Attempts

| attempt | change | run | result |
|---|---|---|---|
| 1 | word register clocked by q1 of the second cell (converted to CMOS at 40 uA) AND d31 AND q24, three input cycles ahead of fdiv | short mmd bench at tt (walk of 13, 16 and 20, eight releases), build/work/q_tt, netlist not kept | the walk divided correctly, but the capture followed q24, which settles 150 to 260 ps after q1 of the second cell, so the lead was 1.210 ns with a spread of 112 ps. Clocked by q1 alone it would lead by about 1.4 ns at 2.95 GHz and 1.5 ns in lock, at the top of the window |
| 2 | ck3 AND d31 AND d42, two input cycles ahead, no converter | short mmd bench at tt, build/work/q_tt2 (circuit of commit c1b9331) | counts met, lead 0.980 ns with a spread of 2.5 ps |
| 3 | as 2 with the final release stage (commit 942f184) | mmd bench at ss and ff, logic bench | lead 1077.8 ps (ss) and 908.2 ps (ff), excess 399.8 and 230.2 ps, word margin 1.837 and 1.668 ns |
| 4 | as 3 with the balanced AND latches of the mmd-release note (commit 9d70ff3) | mmd bench at tt, ss and ff, then `signoff sim signoff/driqo.toml logic` with those excesses | the figures above |
