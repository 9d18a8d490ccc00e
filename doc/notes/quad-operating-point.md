# quad testbench operating point over mismatch

## Symptom

In the run of 20 mismatch samples at tt on the QVCO with m near 0.55, seed 9 gave no figure. The operating point of the whole quad deck failed: dynamic and true gmin stepping and source stepping all failed, and the transient operating point stopped with "timestep too small" in xbias.xq1. Just before, ngspice reported that the temperature limiting function of the npn13G2 model had received NaN, and the last node voltages of every node of the bias block read NaN.

## Cause

The bias block itself starts in every sample. The bias_start testbench brings seed 9 and every other seed from 1 to 80 at tt, ss and ff to the one intended state from a supply ramp (bias start-up over mismatch note), and an operating point of the bias block alone at tt, seed 9, converges to that state (kick low, vmid 0.5944 V) by true gmin stepping. The whole deck's solver starts every node at zero, and in this draw the Newton steps through the HBTs' self-heating nodes diverge before gmin or source stepping can carry the bandgap to its state.

## Fix

The testbench now solves the bias block alone first, at the same corner and seed, with 30 kOhm on each output, and passes every node voltage inside the block (its own nets and the HBTs' internal and thermal nodes) and vmid to the quad decks as a .nodeset. A nodeset only sets the solver's first guess, so the state is still the whole deck's own, and a failed operating point of either deck still fails the run. xbias is the first instance in both decks, so both draw the same bias block: at seed 9 an operating point of the whole deck with the nodeset gave vtune (held at vmid by the filter in calibration) within 4 uV of the bias block's own vmid, while vmid spreads by several mV over the samples.

A nodeset of the block's own nets alone (13 nodes, without the HBTs' internal nodes) did not help: the whole deck still failed after 225 CPU seconds of stepping, again with NaN in the thermal nodes. With the internal nodes added, gmin stepping still failed but source stepping completed in 35 CPU seconds.

| attempt | nodeset | operating point of the whole deck at tt, seed 9 |
|---|---|---|
| none | | failed, timestep too small in xbias.xq1 (run folder build/work/quad_mc20 of the previous step) |
| 1 | 13 nets of the bias block and vmid | failed, timestep too small in xbias.xq1 |
| 2 | every node inside the bias block and vmid | converged by source stepping |

Attempts 1 and 2 were run by hand in build/work/s9 on the deck that the testbench wrote for seed 9 (quad_ns_op.sp and quad_ns2_op.sp). Attempt 2 is what benches/quad.py does, and its run of seed 9 is in the quadrature error note.
