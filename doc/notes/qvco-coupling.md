# QVCO coupling ratio

Each core is complementary. The PMOS pair switches the whole core current into the tank, and the NMOS side splits the same current between the NMOS cross pair and the coupling pair. In current switching each pair's fundamental follows its mean current, so the coupling ratio is

    m = I_coupling / (I_pmos + I_nmos)

with each I the mean drain current of a pair over whole cycles. Because I_pmos = I_nmos + I_coupling, m = 0.5 needs the coupling pair to carry two thirds of the NMOS side and m = 0.6 three quarters. The tank terms of the quadrature error scale as 1/m (quadrature error by device group note).

## Measurement

The qvco testbench simulates a copy of the QVCO whose qvco_core has a 0 V source between each tank node and the drains of each pair on it. The pairs are found from the netlist: a PMOS or NMOS with its drain on p or n and its gate on the other tank node is a cross pair device, and any other NMOS with its drain on the tank and its gate off the tank and the supplies is a coupling device. Each source's current is averaged over the whole cycles between the first and last rising zero crossing of the measured window, which removes the capacitive parts of the terminal currents, and both sides are summed. m is taken for each core in every run of the testbench, and the testbench prints the least and the largest as coupling_ratio_min and coupling_ratio_max. A PMOS mean that is not negative, or an NMOS mean that is not positive, fails the run.

The design before this change counted m as the coupling width over the NMOS cross width (24u over 40u). Measured this way it gave m = 0.138 at tt, band 0, 0.6 V, with 1.6 mA in the PMOS pair of a side (build/work/m/cur/tt, qvco.sp md5 d529b656).

## Design

| element | before | now | reason |
|---|---|---|---|
| PMOS pair | 4 x 40u / 0.15u a side | 8 x 20u / 0.15u a side | the per-instance length draw of this pair was 71% of the quadrature variance, and twice the instances halve its variance |
| NMOS cross pair | 4 x 10u / 0.15u a side | 6 x 4.4u / 0.15u a side | leaves the coupling pair about 70% of the NMOS side |
| coupling pair | 2 x 12u / 0.15u a side | 6 x 12u / 0.15u a side | |
| coupling-lag resistors | rppd 1u x 3.5u | rppd 6u x 3.5u | half the former RC on three times the gate, and six times the area for the resistors' own share of the error |
| tails | 2 x 60u / 0.13u | 2 x 70u / 0.13u | start-up and swing at ss |
| varactors | 4 x 18u / 0.3u a side | 5 x 18u / 0.3u a side | tuning range, see below |
| bank unit | cap_cmim 5.4u x 5.4u | cap_cmim 5.8u x 5.8u | tuning range |
| fixed tank capacitor | cap_cmim 14.15u x 14.15u | cap_cmim 14.2u x 14.2u | centres the bands |

The coupling pushes each tank off resonance by an amount that grows with m, and m itself differs by corner (lowest at ss, highest at ff), so the bands move further apart between ss and ff than before. The wider varactor and bank units restore the span between band 0 at ss and band 7 at ff.

## Attempts

Each attempt was run with the qvco testbench's own deck and measurement (Testbench.write and measure of benches/qvco.py) through a scratch script, one run a line, 50 steps a cycle with 16 settling cycles for an I kick and 46 for a Q kick unless marked. Run folders are build/work/m/TAG/CORNER (the 80-cycle runs of D under V1), and md5 is that of the candidate qvco.sp.

| tag, md5 | change from the line above | corner, band, vtune, kick | f (GHz) | swing (V) | m | power (mW) |
|---|---|---|---|---|---|---|
| A c483b07c | NMOS cross 4 x 4u, coupling 6 x 12u, lag rppd 3u x 3.5u | tt, 0, 0.60, I | 5.5524 | 0.857 | 0.518 | 8.66 |
| B 48ac1d61 | PMOS 8 x 20u at l = 0.18u | tt, 0, 0.8216, I | 5.5073 | 0.823 | 0.514 | 8.22 |
| D 07677270 | B with xpad 14.35u | ss, 0, 0.7628, I, 80 cycles | 5.4053 | 0.299 | 0.641 | 3.83 |
| D 07677270 | | ss, 7, 0.3749, I, 80 cycles | 4.9036 | 0.050 | 0.716 | 3.33 |
| E b6685c95 | D with PMOS at l = 0.15u | ss, 7, 0.3749, Q | 4.9817 | 0.024 | 0.717 | 3.38 |
| V2 da0918e6 | D with tails 2 x 80u | ss, 7, 0.3749, I, 80 cycles | 4.8965 | 0.312 | 0.643 | 4.33 |
| V3 a354a902 | D with lag rppd 2u x 3.5u | ss, 7, 0.3749, I, 80 cycles | 4.9866 | 0.006 | 0.718 | 3.32 |
| F2 dc82514f | D with lag rppd 6u x 3.5u, NMOS cross 5 x 4u, tails 2 x 70u | ss, 7, 0.3749, I, 80 cycles | 4.9360 | 0.461 | 0.596 | 5.07 |
| G3 cfac180f | F2 with PMOS at l = 0.15u | ss, 7, 0.3749, I, 80 cycles | 5.0113 | 0.592 | 0.584 | 6.03 |
| G3 cfac180f | | tt, 0, 0.8216, I | 5.5762 | 0.931 | 0.609 | 10.55 |
| H 7d28e002 | G3 with NMOS cross 6 x 4u, xpad 14.95u | ss, 0, 0.7628, I | 5.3683 | 0.713 | 0.533 | 6.76 |
| H 7d28e002 | | ff, 7, 0.3875, Q | 5.1306 | 1.031 | 0.619 | 14.83 |
| I ad39af2f | H with NMOS cross 7 x 4u, 5 varactors a side, xpad 14.65u | ss, 0, 0.7628, I, 200 steps | 5.3525 | 0.717 | 0.498 | 6.87 |
| I ad39af2f | | ff, 7, 0.3875, I, 200 steps | 5.0835 | 1.031 | 0.589 | 14.96 |
| J 1c93eb88 | I with NMOS cross 6 x 4.5u, bank unit 5.8u, xpad 14.3u | ss, 0, 0.7628, I, 200 steps | 5.4047 | 0.720 | 0.500 | 6.86 |
| J 1c93eb88 | | ff, 7, 0.3875, I, 200 steps | 5.0716 | 1.027 | 0.592 | 14.92 |
| J 1c93eb88 | | ff, 105 C, 1.14 V, 7, 0.38, I, 200 steps | 5.0664 | 0.762 | 0.573 | 9.35 |
| K 8075a408 | J with NMOS cross 6 x 4.4u, xpad 14.2u | ss, 0, 0.7628, I | 5.4166 | 0.718 | 0.506 | 6.84 |
| K 8075a408 | | ss, 7, 0.3749, Q | 4.8737 | 0.509 | 0.521 | 5.39 |
| K 8075a408 | | tt, 0, 0.8216, I | 5.4933 | 0.935 | 0.548 | 10.73 |
| K 8075a408 | | ff, 7, 0.3875, I | 5.0799 | 1.027 | 0.597 | 14.92 |

The first attempts moved current from the NMOS cross pair into the coupling pair at the former lag. At tt that gave m near 0.52, but at ss the core settled at 0.3 V of swing in band 0 and 0.05 V in band 7, with its power falling to 3.3 mW, because the coupling gates take only about a third of the other tank's swing through the lag and so add far less negative conductance than the cross pair that they replaced. A longer PMOS (l = 0.18u) or a longer lag made it worse, and more tail current alone was not enough. Halving the lag's RC raised the coupling gates' swing, and with 70u tails and the PMOS at l = 0.15u the ss corner oscillates at 0.5 to 0.7 V. K is the design in ip/qvco.sp (md5 c61f26ff after comments and the tails' junction areas).

m still spreads by about 0.09 between ss and ff, at the least in band 0 at ss and at the most in band 7 at ff, so the row's 0.5 to 0.6 is met with only a few thousandths at each end. The spread follows the coupling path's resistance (rppd wcs and bcs) and the tail current (6.8 mW at ss, 14.9 mW at ff), and narrowing it would need a lag that depends less on the resistor's corner.

## Phase noise at ss

`signoff sim signoff/driqo.toml pnoise --corner ss -j 1 --out build/work/pnoise_ss` on K (qvco.sp md5 c61f26ff, 25.6 CPU minutes) printed pn_1mhz_dbc = -53.35, which is not a measurement. All of it is the coupling group in band 0, where the impulse sensitivity of the coupling gates reads 549 rms (0.169 in band 7 of the same run), the failure that the sign-off run of 7655288 showed at ff in band 7. The other groups of band 0 and the whole of band 7 read as usual:

| group at 1 MHz (dBc/Hz) | band 0 | band 7 |
|---|---|---|
| tank and coil loss | -125.77 | -124.71 |
| cross-coupled pairs | -118.66 | -119.56 |
| coupling pair | -53.35, failed kick | -122.20 |
| tails | -114.10 | -127.43 |
| varactor bias | -116.59 | -114.02 |
| bank switch ends | -123.07 | -118.33 |
| sum | not measured | -111.15 |

Band 0 without the coupling group sums to -110.8 dBc/Hz, and -110.5 with the coupling group at its band 7 value, against -112.44 in band 0 for the design with m near 0.14. phase_noise at ss therefore rests on a repaired kick measurement. The filter's own noise on vtune (pn_vtune_filter_dbc, not in the row) rose to -104.5 dBc/Hz with the higher gain.

## Result

K passes every row of the qvco testbench at tt, ss and ff, with m from 0.505 (ss) to 0.597 (ff); the figures are in the note QVCO tuning range. Its comments were later fitted to the sizes (md5 b6ae877d75495132b9a3a64f4efa96c7), with every device line unchanged. At ss, -40 C and 1.14 V m falls to 0.453 to 0.476 wherever the swing is large (crossings note).
