# lobuf i/q skew

## Symptom

The I and Q buffers must add less than 0.16 ps of delay difference to the quadrature budget. The first cut (input pair of 6 x 4 um at l = 0.15 um per side, a 1 um by 0.3 um bias diode mirrored into a 132 um tail, 150 Ohm loads of 4 um by 2.2 um) spread the delay of two identical buffers by 0.375 ps rms over 10 mismatch samples of the lobuf testbench at tt.

## Cause

Runs with mismatch enabled in one group of devices at a time split the spread as follows.

| group | delay difference, ps rms (12 samples) |
|---|---|
| input pair | 0.24 |
| bias diode and tail | 0.20 |
| load resistors | 0.12 |
| mixer load devices | 0.03 |
| coupling capacitors and gate resistors | below 0.01 |

The input pair offset moves the zero crossing by its offset over the gate slope (about 15 mV/ps with 0.6 V at the tank). The tail current moves the delay by about 0.25 ps for every 10 % of current, and the supply current of one buffer varied by 6 % rms in the same 10 samples.

## Fix

The input pair was doubled to 12 x 4 um per side, the loads were drawn at 8 um by 4.4 um, and the mirror was moved to l = 1.2 um (4 um diode, 528 um tail), which keeps the tail headroom because the current per square is unchanged. Over 24 samples the groups then gave 0.19 ps (input pair), 0.07 ps (mirror), 0.06 ps (loads), 0.04 ps (replica, coupling and switches) and 0.03 ps (mixer devices), and all devices together gave 0.30 ps rms over 32 samples, with a worst sample of 0.97 ps.

## Open

The buffer spread still exceeds the 0.16 ps allowance. The input pair dominates, and halving its share needs four times its area. Scaled from the 25 fF and 46 fF measured with 6 and 12 devices per side, that would put about 170 fF on each tank node.

## Runs

`signoff sim signoff/driqo.toml lobuf --corner tt --samples 10` for the first figure. The group split used plain ngspice on the lobuf testbench deck with the kit's mismatch libraries, 0.6 V at 5.38 GHz, mismatch switched off with mm_ok=0 on every device outside the group, seeds 1 to 12 for the first cut and 101 to 132 for the final one.
