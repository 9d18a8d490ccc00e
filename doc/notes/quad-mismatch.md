# Quadrature error over mismatch

## Symptom

Mismatch sample 2 at tt (seed 2) gives iq_error_deg = 2.835 at the buffered outputs, against the specification's limit of 2 degrees for every sample. The error has nearly the same size in every band and from both kicks, and almost all of it is at the tanks.

| band | kick | output error (deg) | tank error (deg) |
|---|---|---|---|
| 0 | I | -2.835 | -2.875 |
| 0 | Q | -2.829 | -2.866 |
| 3 | I | -2.801 | -2.840 |
| 3 | Q | -2.764 | -2.800 |
| 7 | I | -2.755 | -2.793 |
| 7 | Q | -2.645 | -2.680 |

The figures were printed by the testbench in `signoff sim build/cfg/quad.toml quad --corner tt --samples 2 -j 1` (run folder build/work/quad_mc/spec/quad/tt_sample_2, qvco.sp md5 f3b5df5831418d731d6e5712f7fa63f8, 1550 CPU seconds). Every run ended with I leading, and the largest drift was 0.02 degrees, so the runs had settled. The invocation was stopped by hand before seed 1 had finished its first run, so signoff itself printed no row. Seeds 1 and 3 to 20 were not run.

## Cause

The split by device group (quadrature error by device group note) shows the cause. The coupling ratio m was about 0.14, not the 0.6 counted from the widths, and the tank terms of the error scale as 1/m. The per-instance length draw of the PMOS pair then gives 1.42 degrees per sigma, 71% of a total of 1.69 degrees per sigma, so sample 2 at 2.84 degrees is a 1.7 sigma case. The earlier reading below is kept because its mm_ok runs were other draws and cannot serve as a split.

The error does not grow from band 7 to band 0, so it does not come from the switched bank capacitance. The buffers add 0.04 degrees, so it is a difference between the two cores or their loads.

Two more runs of band 0 with the I kick and the same seed kept mismatch in one part of the deck and set mm_ok=0 on every kit device elsewhere (run folder build/work/quad_groups, not the testbench itself). With mismatch only in the qvco the error was +0.555 degrees, and with mismatch only outside it (dividers, MMD and dummy, buffers, bias block, filter, control buffers, mixer pairs) it was +0.253 degrees at the outputs and +0.533 at the tanks. Neither reproduces -2.84, and the two do not add up to it. If ngspice skips the random draw of a device with mm_ok=0, every later device gets other values, and the two runs are other draws rather than a split of seed 2. That was not checked, so the cause is not found. A split of the spread needs about ten samples for each group, as in the lobuf i/q skew note, at about 3 CPU minutes a run.

## Fix

m was raised to about 0.55, the PMOS pair was split into twice as many instances, and the coupling-lag resistors were given six times the area (QVCO coupling ratio note). Over the 20 samples at tt the worst error is now 0.556 degrees (quadrature error note).
