# QVCO mode selection and settling

## Coupling without a phase shift

The I core is coupled from Q and the Q core from -I through parallel NMOS pairs at m = 0.6. With the coupling gates tied straight to the other tank, the Q-leading mode is stable as well. A run at tt with 50 Ohm rppd resistors in the coupling gate path, started from a Q-leading kick, stayed Q leading (Q 90 degrees ahead of I) for the whole 14 ns at band 0 (5.23 GHz) and band 7 (4.84 GHz), with the div2, lobuf, mixer and mmd_dummy loads in place.

The fix is a 1 kOhm rppd resistor (w = 1 um, l = 3.5 um) in series with each coupling gate. It delays the coupling gate by 49 degrees at tt, band 3, which gives the I-leading mode, the upper of the two, more gain than the Q-leading one. With the resistors, a Q-leading start at ss, band 7 (the slowest case found) turns to I leading within about 5 ns and settles to within 1 degree of 90 by about 10 ns.

Resistors from about 0.55 to 1.1 kOhm were tried at ss, band 7, on an earlier sizing. All of them flipped the Q-leading start. The longer ones flip more smoothly but settle no sooner, and each 100 Ohm lowers the frequency by about 4 MHz, so 1 kOhm was kept.

## Settling time of the testbench

The first full ss run of the qvco testbench let each run settle for 36 cycles at 5.25 GHz (6.9 ns). Every run ended I leading, but the Q-kick runs of bands 6 and 7 at the low window end were still 10 to 15 degrees short of 90 (lead 75.2 and 79.8 degrees), and their frequencies were 24 and 16 MHz above the I-kick runs. Because the testbench takes the worse of the two kicks at each band edge, overlap_mhz read 13.8 MHz.

A Q-kick run of band 7 at ss tracked over 20 ns showed the cause: the phase flips at about 4.5 ns and then relaxes to 90 degrees with a time constant near 2 ns. The kick size changes little (4 mA and 40 mA kicks gave the same picture). Settling was raised to 46 cycles (8.8 ns) with 8 measured cycles. In the ss run that followed, the Q-kick runs ended within 1.6 degrees of 90 and within 2 MHz of the I-kick runs, and overlap_mhz read 40.9 MHz.

To keep a corner within its CPU budget, the I-kick runs were later shortened to 16 settling cycles, while the Q-kick runs keep 46 (note on the testbench run time). With the footer and the filtered tail bias (note on the QVCO tail bias) every run ended I leading at tt, ss and ff. The Q-kick runs ended within 2.6 degrees of 90 at ss and within 0.1 degree at ff. At the band edges the Q-kick runs read 1.6 MHz below to 3.1 MHz above the I-kick runs at ss (build/work/qvco_ss) and 1.6 to 2.3 MHz below them at ff (build/work/qvco_ff).

At ss and -40 C, outside the sign-off corners, the Q-kick runs at the bottom of the window had not settled after 46 cycles (build/work/qvco_sscold). In band 7 at 0.376 V a Q-leading start decays to about 0.03 V and the I-leading mode grows back with a time constant near 5 ns (note QVCO tuning range, Crossings). They all ended I leading.

## Start-up from a small kick

A Q-leading kick of 0.05 mA (2.5 mV on the tank) at ss, band 7, vtune 0.35 V grew to full swing in about 7 ns and ended I leading, so the tails carry enough current at start-up at the slow corner.
