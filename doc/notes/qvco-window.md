# QVCO tuning window

The logic keeps a band while vtune lies between the trip points of the loop filter's window comparators (vt_low and vt_high in ip/lf.sp) and steps the band when either flag is asserted. The qvco testbench therefore measures every band at the ends of a window taken from those comparators at the same corner, moved inward by three standard deviations of their mismatch. The tuning rows (tuning_low, tuning_high, band_overlap) then hold at voltages where the logic keeps the band.

The testbench used to measure at a fixed 0.35 V and vdd - 0.35 V (design review, case S4). The comparators trip between 0.342 and 0.354 V and between vdd - 0.346 and vdd - 0.355 V over the corners, with a mismatch sigma near 9 mV on each, so a band could pass the rows at a voltage where the logic had already left it, and a channel in a small overlap would make the band step oscillate.

## Measurement

Each corner run of the qvco testbench (benches/qvco.py) first simulates lf with the bias block from ip/bias.sp, which supplies ibias and vmid as in the lf testbench. Hold and cal are low, the other bias outputs sit at 0.6 V, and vtune is forced by a source. One dc sweep in 0.5 mV steps runs from 0.2 V to vdd - 0.2 V, and each trip point is where its flag crosses vdd/2, interpolated between steps. A flag that crosses more than once or in the wrong direction, or a sweep that stops short of its end, fails the run.

The same deck then runs with the kit's mismatch sections in place of the corner's own (mos, res, cap and hbt, each with the _mismatch suffix) at seeds 1 to 20, one ngspice run and one thread per seed. These are the seeds that signoff draws for a row with samples = 20. The window ends are

    window_low_v  = trip_low_v  + 3 x trip_sigma_low
    window_high_v = trip_high_v - 3 x trip_sigma_high

with each sigma the sample standard deviation of its comparator's 20 trip points and each end rounded inward to 0.1 mV. All 8 codes are measured at these two voltages, with 200 steps a cycle at the range ends and an I and a Q kick at each, and at two points between them for the local gain. The window part adds under a minute of CPU to a corner run.

A static trip point lies inside the point at which a flag is asserted on a ramp (about 2 mV further out at 15 mV/us in the lf testbench), so the dc figure errs toward a narrower window.

## Results

The tt and ss rows were printed by `signoff sim` of the qvco bench with lf and bias in its cell list, with an earlier form of the deck that swept each flag outward from mid-window. The present deck, run alone at tt and ss, gives the same figures to the digits shown. The ff row comes from the same Window class run alone with the kit's ff sections (mos_ff, res_bcs, cap_bcs, hbt_bcs) at 1.26 V and -40 C, outside signoff. The sign-off run of commit 897918e printed the same trip points, sigmas and window ends at all three corners.

| corner | trip_low_v | sigma low (mV) | window_low_v | trip_high_v | sigma high (mV) | window_high_v | vdd - window_high_v |
|---|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 0.3483 | 8.43 | 0.3736 | 0.8482 | 9.78 | 0.8189 | 0.3811 |
| ss 1.14 V 105 C | 0.3433 | 8.98 | 0.3702 | 0.7917 | 10.58 | 0.7600 | 0.3800 |
| ff 1.26 V -40 C | 0.3563 | 8.09 | 0.3806 | 0.9028 | 9.18 | 0.8752 | 0.3848 |

At tt the sigmas agree with the 8.4 mV and 9.8 mV of the lf note.

## Limits of the estimate

Twenty samples give each sigma to about 16%. The testbench's deck, run outside it at tt for seeds 1 to 80, converged in 77 of them and gave 10.3 mV (vt_low) and 10.0 mV (vt_high). The 20-seed figure for vt_low is therefore at the low end of its spread, and with the larger draw the low end of the tt window would move up by about 6 mV.

The mean of the samples also sits inside the nominal trip point, by 4.8 mV (vt_low) and 3.3 mV (vt_high) over seeds 1 to 20 at tt, and by 2.8 mV and 1.8 mV over the 77. The shift is consistent with the square law of the reference mirrors, whose mean current rises with threshold spread, but it was not traced further. The window is taken from the nominal trip point, so it is wider than the mean plus three sigma by that amount.

## Operating point of the bias block

The mismatch runs depend on the bias core finding its operating point from zero. At tt, seeds 22, 35 and 61 find none with vtune at 0.2 V, because gmin and source stepping fail at xbias.xq1, and seed 22 finds none at mid-window either. Solved again within the same run, or started from a .nodeset of the corner's solution, the operating point failed in other samples (tt seeds 9 and 35), and at ff seed 12 it settled at a reference current 5% higher (vlo 0.379 V against 0.360 V), which moved the vt_low trip by 18 mV. The testbench therefore solves one operating point at the bottom of the sweep and sweeps through both trip points. Seeds 1 to 20 converge at tt, ss and ff. A sample that does not converge fails the run instead of being dropped.

The tuning figures at this window are in the Results of the note QVCO tuning range.
