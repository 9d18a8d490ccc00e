# quad testbench CPU time

## Symptom

The fixed-seed mismatch row runs the quad testbench once for each of 20 samples at tt. The architecture (Benches and runs) budgets 3 CPU minutes a sample, and a sample takes about 26. The tt invocation with 46 settling cycles for both kicks took 1138 CPU seconds (build/work/quad_tt), and mismatch sample 2 with the present lengths (38 cycles for an I-kick run, 78 for a Q-kick run) took 1550 CPU seconds (build/work/quad_mc). The 20 samples then need about 520 CPU minutes and the three corner rows about 75 more.

On a host running about 15 processes on 8 cores, an invocation took about 40 minutes of wall time. The ss corner was stopped by the 40 minute time-out during its last run (build/work/quad_ss), and sample 2 finished just inside it.

## Cause

An invocation is six transient runs (bands 0, 3 and 7, each from an I-leading and a Q-leading kick) at 200 steps a cycle of the band's highest frequency, about 8,400 time steps for an I-kick run and 17,200 for a Q-kick run. A time step costs about 15 ms, because every block is on transistors (two cores, both div2 copies, the MMD and its dummy, both lobuf with their mixer pairs, the bias block, the filter and the control buffers). The operating point takes about 9 s of each run.

The Q-kick runs cannot be made shorter. After the turn their error decays with a time constant near 1.7 ns at tt and overshoots at ss, and 78 cycles still leave about 0.5 degrees at ss (quadrature error note).

## Attempts

| change | result | run |
|---|---|---|
| KLU in place of Sparse 1.3 | 50.1 s against 48.8 s for a 1.9 ns run of band 3 at tt, and KLU reports a singular matrix at node xmmd.q14 on its first operating point attempt, so it was not kept | scratch probe, folder since emptied |
| I-kick runs cut from 54 to 38 cycles | about 15% less CPU on the I-kick runs, with the band 0 error within 0.03 deg of its value at 54 cycles (tt) | build/work/quad_tt |
| 50 steps a cycle in place of 200, with I and Q on the same steps | worst of the 20 samples 0.5938 deg against 0.5967, no sample moved by more than 0.0074 deg, 0.0044 deg at ss against 0.0041; the samples took 1695 CPU seconds against 6745 (CI-time note, Flow, faults and the cuts that make room for them) | build/work/quad50_tt, quad50_ss |

## Fix

No change inside the testbench brings the six runs near 3 to 5 CPU minutes while it keeps every block on transistors, all three bands, both kicks and 200 steps a cycle. A mismatch sample therefore runs band 0 from the I kick alone, and only the corner runs keep all six. On the worst of the 20 samples the band 0 I-kick run lies 0.0095 degrees below the worst of the six (quadrature error note, One run for a sample).

| invocation | runs | CPU |
|---|---|---|
| mismatch sample, tt | band 0, I kick | 148 to 210 s, 3471 s for the 20 samples (build/work/quad_mc20) |
| corner | bands 0, 3 and 7, both kicks | 1494 s at tt, 1585 s at ss, 1652 s at ff (build/work/quad_tt, quad_ss, quad_ff) |

The 20 samples cost 58 CPU minutes and the three corners 79, 137 CPU minutes in all, which run side by side with the other benches. An invocation at tt with samples also runs the six-run corner at tt, because the corner row reads the same bench. The quad bench in signoff/driqo.toml has a 90 minute time-out, because the six runs of a corner took 35 to 45 minutes of wall time on a loaded host.

Since the cut to 50 steps a cycle, the last row of the attempts above, a sample takes 65 to 116 CPU seconds and the six runs of a corner about 9 minutes (543 s at ss).
