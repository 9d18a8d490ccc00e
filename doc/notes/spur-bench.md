# Reference spur bench

The spur bench (benches/spur.py) takes the reference spur from the ripple on vtune in lock and the oscillator's local gain, both measured in the same command at the corner. The PFD (ip/pfd.sp), the pump (ip/cp.sp, icp code 2, ioff code 3, the 3/16 default) and the drawn filter (ip/lf.sp, tracking) are fed from the bias block, with 0.67 pF of varactor capacitance on vtune. The reference reaches the PFD through 50 ohm with 0.3 ns edges, and the divider edge comes through a kit buffer. The spur is the narrowband FM sideband of the 160 MHz component of vtune:

spur = 20 log10(Kvco x A / (2 x 160 MHz))

where A is the peak amplitude of that component and Kvco the local gain at the same vtune.

## Lock

Each of the three vtune levels (0.45, 0.60 and 0.75 V) starts from C1, C2 and C3 charged to that level. The divider's lag behind the reference is searched by secant steps until the pump's net charge per cycle, averaged from the sixth to the fourteenth cycle, is under 1 fC, so the filter holds its level. The search runs use reltol 1e-4. The run that gives the figure uses reltol 1e-5 and 10 ps steps at most, because the ripple is about 0.5 mV on 0.6 V. The ripple is the 160 MHz bin of the last eight cycles, with a straight line fitted and taken out first so that the slow settling of C2 and C3 does not leak into the bin.

## Local gain

The QVCO with its dividers, buffers, the mixer loads and the MMD held in reset is run once with vtune stepped through each level less and plus 40 mV, 3 ns to settle and 3 ns counted at each point, at 2 to 3.6 ps steps. The band is the one that holds 5240 MHz inside the window (0.45 V to vdd - 0.45 V), starting from band 4 and stepping one code at a time as the band step does, through every code if need be. The oscillator must run with I leading Q. The gain at each level is the slope between its two points.

## Results

`signoff sim CONFIG spur --corner CORNER` on the schematic, where CONFIG includes signoff/driqo.toml and adds the spur bench, with ip/qvco.sp as it stood at the time of the runs. Run folders build/work/lfspur_spur_tt, _ss and _ff. The row reference_spur (at most -42 dBc) is met at the three corners.

| figure | tt | ss | ff |
|---|---|---|---|
| band holding 5240 MHz | 4 | 3 | 4 |
| vtune at 5240 MHz (V) | 0.747 | 0.620 | 0.649 |
| Kvco at 0.45 / 0.60 / 0.75 V (MHz/V) | 199 / 225 / 213 | 265 / 293 / 261 | 193 / 232 / 218 |
| ripple at 0.45 / 0.60 / 0.75 V (mV) | 0.478 / 0.491 / 0.503 | 0.331 / 0.340 / 0.329 | 0.731 / 0.731 / 0.733 |
| spur at 0.45 / 0.60 / 0.75 V (dBc) | -70.5 / -69.2 / -69.5 | -71.2 / -70.1 / -71.4 | -67.1 / -65.5 / -66.0 |
| ref_spur_dbc, the worst level | -69.2 | -70.1 | -65.5 |
| CPU of the gain runs (s) | 218 | 386 | 219 |
| CPU of the lock runs (s) | 470 | 436 | 592 |
| CPU in all (s) | 691 | 823 | 815 |

At ss the channel lay outside the window in band 4, so a second gain run was made in band 3. The ripple follows the pump current, which is largest at ff (cp real loads note).

Up to the fifth harmonic the sidebands fall by 12 to 19 dB an order, and the spectrum at tt is in doc/plots/reference_spur.png (redrawn from the run's spectrum.csv by the bench's own plotting function). Below about -125 dBc the lines no longer fall with order, which marks the resolution of the run rather than the circuit.

## Limits

vtune is held by the filter's own charge, not by an oscillator in the loop, and the divider edge is a clocked source through a kit buffer in place of the MMD. The ripple therefore carries no modulator noise, and the fractional spurs are the model's. The varactors are a fixed capacitor at their operating point.

## Band walk at ss with the new QVCO

With the QVCO at m near 0.55 the bench at ss stopped in the CI run of the previous submission, which did not land: 5240 MHz lay above the window top in band 4 and above the highest gain point (0.79 V) in band 3, and the walk allowed two bands. The walk now goes on one code a run until a band holds the channel or the end of the bank is reached. At ss it went 4, 3, 2 and locked in band 2 at 0.6451 V, reference_spur -67.59 dBc, with a local gain of 392.38 MHz/V at the middle level (`signoff sim signoff/driqo.toml spur --corner ss`, run folder build/work/spur_ss).
