# Quadrature error by device group

The quadrature error over mismatch is the sum of many small differences between the I and Q halves of the oscillator and its loads. To find which devices set it, each group was shifted alone by one standard deviation of its I-minus-Q difference, with everything else at nominal, and the band 0 I-kick run of the quad testbench was repeated once for each group. The change of the output error against the unshifted run is the group's error per sigma.

## Method

Every run is the deck that benches/quad.py writes for band 0 from the I kick at tt (1.2 V, 27 C), with the kit's nominal sections and no seed. The shift is applied to the I half alone (the I core, the div2 on the I tank or the I buffer), through a renamed copy of the cell, so that the Q half stays nominal. The size of each shift comes from the kit's mismatch parameters (sg13g2_moslv_mismatch.lib, capacitors_mod_mismatch.lib, resistors_mod_mismatch.lib):

| parameter | sigma of one instance |
|---|---|
| transistor length | 2 nm, whatever the size |
| sg13_lv_nmos threshold | 3.9 mV over the square root of W x L in um2 |
| sg13_lv_pmos threshold | 2.2 mV over the square root of W x L in um2 |
| cap_cmim | 1% over the square root of the area in um2 |
| rppd | 1.5% over the square root of the area in um2, with 0.01 um on each of w and l |

A group of N instances in one half has a mean with a sigma of the instance sigma over the square root of N, and the difference of the two halves has the square root of 2 times that. Each shift is therefore the instance sigma times the square root of 2/N. A length shift is made on the instances' l, a capacitor or resistor shift on w or l, and a threshold shift by a DC source in series with the group's gates, in the direction that weakens the device. The width draw (4 nm) and the mobility factor (0.5% over the square root of the area) were not run, because on these widths they move the current by a quarter or less of the threshold draw. The coil is a pi model of ideal elements and has no mismatch.

## Results

The runs used ip/qvco.sp as of commit 57114fa (md5 d529b656f96ded42b590eba8bcc371f1, m of about 0.14). The unshifted run gave +0.026 degrees at the outputs and 5.4255 GHz. Each run took 122 to 160 CPU seconds.

| group | devices shifted in the I half | shift | degrees per sigma |
|---|---|---|---|
| PMOS pair, length | xpp0 to xpn3 | +1.0 nm | -1.418 |
| coupling-lag resistors | xrcp, xrcn | +1.29% | -0.478 |
| fixed tank capacitor | xpad | +0.10% | -0.455 |
| NMOS cross pair, length | xnp0 to xnn3 | +1.0 nm | -0.410 |
| NMOS cross pair, threshold | xnp0 to xnn3 | +1.59 mV | +0.247 |
| varactors, length | xvp0 to xvn3 | +1.0 nm | -0.213 |
| tails, length | xt1, xt2 | +2.0 nm | +0.193 |
| coupling pair, threshold | xcp0 to xcn1 | +2.06 mV | -0.189 |
| tails, threshold | xt1, xt2 | +1.40 mV | +0.144 |
| PMOS pair, threshold | xpp0 to xpn3 | +0.45 mV | +0.106 |
| coupling pair, length | xcp0 to xcn1 | +1.41 nm | -0.096 |
| varactors, threshold | xvp0 to xvn3 | +0.47 mV | -0.067 |
| buffer load resistors | xrp, xrn of the I lobuf | +0.36% | -0.067 |
| div2 clock devices and coupling capacitors | clock devices +0.71 nm, xccp and xccn +0.11% | | -0.057 |
| tail gate coupling and bias | xcc1, xcc2 +0.10%, xrb1, xrb2 +1.29% | | +0.057 |
| varactor feeds | xccp, xccn +0.04%, xrvp, xrvn +2.1%, xrvar +1.8% | | -0.027 |
| bank, all bits clear | unit capacitors +0.07%, switches +0.76 nm | | -0.010 |
| buffer input pairs, threshold of both sides | xinp and xinn of the I lobuf | +1.45 mV | +0.001 |

Summed as independent terms, the groups give 1.69 degrees per sigma. The PMOS pair's length alone is 71% of that variance, and the next three (the coupling-lag resistors, the fixed tank capacitor and the NMOS cross pair's length) together are 21%. Mismatch sample 2 at 2.84 degrees (quadrature error over mismatch note) is then a 1.7 sigma sample, and the worst of 20 samples is expected near 3 to 3.5 degrees. The buffers add under 0.07 degrees per sigma here, far less than their 0.30 ps of delay spread (lobuf i/q skew note), because an offset between the two sides of a buffer moves its rising and falling crossings in opposite directions and the testbench averages the two.

The tank terms scale as 1/m, and a length shift of the PMOS pair moves the error by 1.42 degrees for a change of about 0.07% in the tank's capacitance. The coupling-lag resistors set the phase of the coupling path directly and do not fall with m. Both points set the redesign in the QVCO coupling ratio note.

## Runs

The decks, the shifted copies and the run logs are in build/work/split/run0, one folder a group. They were written by a scratch script from the cells of a `signoff sim signoff/driqo.toml quad --corner tt` start and run with plain `ngspice -b` under signoff's start-up file, three at a time. The script is not part of the project.
