# Bias start-up over mismatch

The bias block has a zero-current state, in which the PMOS gate line (pg) sits at vdd and the amplifier's tail, taken from nb, carries nothing. The start-up (note Bias start-up sense at -40 C) senses the current of xq1 and pulls pg down through xst until xq1 conducts. Its start from 0 V is shown by the bias_start testbench, over 20 fixed-seed mismatch samples at tt, ss and ff, from the transient alone with no .ic or .nodeset.

## Testbench

benches/bias_start.sp powers one instance of the block from 0 V twice, with a supply ramp of 10 ns and then one of 100 us. The second run follows alterparam and reset, so both ramps act on the same mismatch draw. Every output drives its receiver's diode (sg13_lv_nmos 10 um / 8 um, as in the bias testbench), and the current is read from each receiver's channel. The current in a meter at the diode carries trap's ringing of the gate charge, which alternated by up to 5% from step to step at the 20 ns step. benches/bias_start.py reads the end of each record.

| ramp | supply | run | step |
|---|---|---|---|
| fast | 0 to vdd in 10 ns | 40 us | 20 ns |
| slow | 0 to vdd in 100 us | 140 us | 100 ns |

A ramp is in error unless, at its end, the start-up gate (kick) is below 5% of vdd, bias_ok is above 90% of vdd, and the mean output current and vmid have moved by no more than 0.1% and 0.5 mV over the last 10 us. The two ramps are one more error if their end currents differ by more than 0.5% or their vmid by more than 1 mV. One state gives equal figures to the solver's tolerance, and the second state that an operating point found at ff (note QVCO tuning window) carried 5% more current. A record that ends short of its stop time, or a missing column or value, fails the run.

| row | figure | bound |
|---|---|---|
| bias_start_state | state_errors | at most 0 ramps |
| bias_start_current | start_current_pct, mean output current times an rppd sample against 20 uA in 30.5 kohm, worse ramp | -12.5 to 12.5 % (as bias_current) |
| bias_start_vmid | start_vmid_mv, vmid against vdd/2, worse ramp | -10 to 10 mV (as bias_vmid) |

## Results

`signoff sim signoff/driqo.toml bias_start -j 1 --out build/signoff/bias_start_all`, ip/bias.sp md5 bb37bf7ce05d71bb3ff8d13455693780, 20 samples (seeds 1 to 20) at each corner. Every ramp of the 60 samples ends in the intended state, and the two ramps of each sample end within 5e-6 % and 1e-6 mV of each other.

| corner | state_errors | start_current_pct | start_vmid_mv | start_fast_us | start_slow_us | peak current (uA) |
|---|---|---|---|---|---|---|
| tt 1.2 V 27 C | 0 | -1.76 to 9.20 | -7.37 to 5.56 | 0.74 to 0.90 | 74.7 to 83.3 | 51.3 |
| ss 1.14 V 105 C | 0 | -1.76 to 10.78 | -9.69 to 3.01 | 1.01 to 1.25 | 73.5 to 81.1 | 31.9 |
| ff 1.26 V -40 C | 0 | -1.85 to 8.05 | -5.11 to 8.07 | 0.53 to 0.62 | 83.1 to 84.9 | 78.6 |

The start times are the last instant at which the mean output current lay more than 1% from its end value. The peak current is the largest mean output current during either ramp, reached in the fast ramp before the core loop takes pg back from the start-up device.

The same testbench was run outside CI over 80 seeds at each corner (`signoff sim signoff/driqo.toml bias_start --corner C --samples 80 -j 1`, run folders build/signoff/bias_start_80_C, the same deck and block). state_errors was 0 in all 240 samples, including seeds 22, 35 and 61 at tt, whose operating point could not be found, and seed 12 at ff, where an operating point found 5% more current. xbias is the first instance in this deck and in the qvco testbench's window deck, but whether a seed draws the same bias block in both was not checked. The failed operating points are a solver matter: gmin and source stepping stall in the npn13G2 models, while a transient from 0 V passes through to the one state.

The testbench costs about 3.2 CPU seconds a sample in ngspice, and 3.6 s with the post-processing and signoff's own work (218 CPU seconds for the 60 samples above, on one core).

The testbench was checked against two faults planted in a copy of the block (tt, seed 1, build/work/attempts/nostart and strongpull). With the drain of xst cut, both ramps stay at zero current (start_current_pct -100, state_errors 3). With the pull-down on x widened to 1 um / 2 um, the start-up device stays on (kick at 0.40 of vdd) and the outputs carry six times their current (state_errors 2).

## Time step in the npn13G2 models

With trap at the default reltol, 8 of the 60 samples stopped with "timestep too small" in xq1 or xqs, in 5 fast ramps between 55 and 118 ns, during the start-up's overshoot, and in 4 slow ramps between 55 and 61 us, at a supply of 0.63 to 0.73 V. In the slow ramps the supply is too low for the core's own loop. The PMOS mirrors have less than 0.15 V across them, xqs is saturated with its collector (sc) 0.2 to 0.3 V below its base, and x passes through the threshold of the kick inverter. The testbench therefore sets reltol=1e-5.

| attempt | setting | samples stopped, of 60 | run |
|---|---|---|---|
| 1 | trap, default reltol | 8 samples: tt 1, 14 and 16 (slow), ss 1, 2 and 8 (fast), ss 20 (both), ff 8 (fast) | deck md5 01e9e973e0a390d1edb209bcef7a3356 |
| 2 | trap, reltol=1e-4 | 1 sample: tt 1 (slow, at 59.8 us) | deck md5 d55e5c925096c6ef872fca50374322b3 |
| 3 | trap, reltol=1e-5 | 0 | deck md5 b4763e067aafdf06a6c8110b4c37da5c, as committed |

Attempts 1 and 2 are the committed deck with the .options line removed or changed, run outside signoff by build/work/attempts/sweep.sh over seeds 1 to 20 at each corner, with the corner's header as signoff writes it. Gear at the default reltol (deck md5 6a3aebc0b7fe2e4a1364db613731be5a) also ran all 60 samples, with end figures within 4e-6 % and 1e-6 mV of attempt 3 and 2.1 CPU seconds a sample against 3.2. Trap was kept to follow the project's benches.

## Behaviour at low supply

bias_ok follows the supply from about 0.67 V, before the core has the headroom to hold its current. In the slow ramp at tt seed 1 (build/work/attempts/probe/tt_1, the committed deck with more nodes saved, md5 f5b176a1bcc3c8985f984a6ca91dc361) the output current falls from 27.4 uA at 0.65 V to 13.7 uA at 0.77 V with bias_ok high, and comes within 1% of its end value of 21.3 uA only at about 0.93 V. The testbench prints the time from bias_ok rising through half the supply to the current settling as ok_lead_us.

| corner | ok_lead_us over seeds 1 to 20 |
|---|---|
| tt | 11.9 to 28.6 |
| ss | 19.5 to 29.6 |
| ff | 17.7 to 25.0 |

These leads all come from the slow ramp, and the fast ramp's are below 1.2 us. bias_ok is therefore a valid start signal only once the supply is within its range, and the logic must be held in reset by the chip's power-on reset until then.

## vmid over more samples

vmid's mismatch spread is 3.4 to 3.8 mV (sigma) at every corner. It comes from the follower's pair and loads and the rhigh divider, whose shares were not separated. Over seeds 1 to 20 the worst sample is -9.69 mV at ss (seed 5). Over 80 seeds, seed 39 at ss gives -10.34 mV, outside the 10 mV of bias_vmid, and seed 28 at ff gives 9.93 mV. The row bias_start_vmid holds at its 20 samples, but with a sigma of 3.6 mV about one sample in a hundred can be expected to miss. Larger follower devices would reduce the spread. This has not been tried, because it moves the follower's pole against its 1 pF and the cal load.
