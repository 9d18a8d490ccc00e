# Quadrature error at the buffered outputs

The quad testbench (benches/quad.py) runs the QVCO with every load it has in the synthesizer. The real div2 and MMD load the I tank, and the div2 copy with mmd_dummy loads the Q tank. Both lobuf drive a mixer switching pair of 32 um / 0.13 um a side with 50 fF of wire on each output. Every bias current comes from the bias block. vtune comes from the drawn filter with cal asserted, so the filter holds vtune at vmid as it does in the bank search, and the window flags drive kit buffers. The enables, bank bits, divider word (modulus 16), cal, hold and the MMD reset enter through kit buffers from 1 kOhm sources. The MMD is released at 1 ns, so it divides through the measured cycles. Nothing is trimmed, and every instance of the project's cells is built from the port list in the netlist.

At a corner, bands 0, 3 and 7 are run, each twice: once from an I-leading kick and once from a Q-leading kick (15 mA for 10 ps into each tank, the second a quarter period after the first). A mismatch sample (SIGNOFF_SEED set) runs band 0 from the I kick alone, because the error of a sample moves little over the bands and between the kicks, and the qvco testbench's mode row covers the Q kick at every band edge and corner. The time step is 1/200 of a cycle of the band's highest frequency. A run that does not end with I leading, at the tanks and at the buffer outputs, fails the testbench. With --all-runs (the quad_full testbench, which no row reads) a sample runs all six. Before the runs the testbench finds the operating point of the bias block alone at the same corner and seed, and gives its node voltages to every deck as a .nodeset (quad testbench operating point note).

| kick | settling cycles | measured cycles | run length at 5.25 GHz |
|---|---|---|---|
| I | 30 | 8 | 7.24 ns |
| Q | 70 | 8 | 14.86 ns |

## Measurement

The error is taken from the differential lobuf outputs at the mixer gates over the measured cycles. The I-to-Q lead is found on the rising and on the falling zero crossings and the two are averaged, so a duty-cycle error on one side does not read as a phase error. The error of a run is its lead less 90 degrees (positive when I leads by more than 90), and iq_error_deg is the largest magnitude over the runs of the invocation. The same error is taken at the tank nodes, and the output error less the tank error of the worst run is the buffers' share.

| figure | meaning |
|---|---|
| iq_error_deg | largest magnitude of the output error over bands and kicks |
| tank_error_deg, buffer_error_deg | tank error of the worst run, and output error less tank error |
| error_band{B}_{K}_deg | signed output error of band B from kick K |
| drift_deg | largest change of the error from the first to the second half of the measured cycles |
| mode, mode_errors | 1 when every run ends with I leading, and the count of runs that do not |
| cpu_s | CPU time of the ngspice runs |

drift_deg shows how far a run is from its end value, but it reads small near the top of an overshoot. An I-kick run starts at 90 degrees and reaches the steady error from zero, so it reads at most a few percent low. A Q-kick run can still carry start-up residue of either sign, and the larger magnitude of the two kicks is taken, so the residue can raise the figure but never hide the steady error.

## Settling of the Q-kick runs

With the earlier length of 46 settling cycles for both kicks, the tt run put the whole figure on the Q-kick runs, which had not finished turning. The I-kick runs give the steady error of the circuit.

| band | I kick | Q kick | Q kick, drift |
|---|---|---|---|
| 0 | 0.024 | 0.356 | -0.159 |
| 3 | -0.014 | 0.577 | -0.249 |
| 7 | -0.097 | 1.138 | -0.456 |

Figures are in degrees, from `signoff sim build/cfg/quad.toml quad --corner tt --samples 0` in build/work/quad_tt (qvco.sp md5 f3b5df5831418d731d6e5712f7fa63f8, 1138 CPU seconds). The error of the band 7 Q-kick run, averaged over 0.76 ns windows of the same record, fell from 13.7 degrees at 5.0 ns to 3.09 at 7.4 ns and 1.21 at 9.0 ns, a time constant near 1.7 ns. The Q-kick runs were therefore lengthened to 70 settling cycles, which leaves about 0.08 degrees at tt, band 7. The I-kick runs were cut to 30 settling cycles, since the band 0 I-kick error was within 0.03 degrees of its final value by then.

## Results at the corners

The six-run invocations on the QVCO with m near 0.55 (ip/qvco.sp md5 c61f26ff9ac0eb638b5c715aed39d868, benches/quad.py of commit 5b7627f) were run side by side with `signoff sim signoff/driqo.toml quad --corner C --samples 0 -j 1 --out build/work/quad_C`, and signoff printed quadrature_corners as met at each corner. Errors are in degrees.

| run | tt error | tt drift | ss error | ss drift | ff error | ff drift |
|---|---|---|---|---|---|---|
| band 0, I kick | -0.0010 | -0.0001 | -0.0001 | 0.0001 | -0.0010 | -0.0000 |
| band 0, Q kick | -0.0034 | 0.0002 | 0.0005 | -0.0002 | -0.0022 | 0.0002 |
| band 3, I kick | -0.0020 | 0.0003 | -0.0026 | 0.0002 | -0.0017 | 0.0001 |
| band 3, Q kick | -0.0030 | -0.0001 | -0.0014 | 0.0001 | -0.0039 | 0.0002 |
| band 7, I kick | -0.0033 | 0.0004 | -0.0032 | 0.0002 | -0.0023 | 0.0002 |
| band 7, Q kick | -0.0030 | 0.0003 | -0.0022 | -0.0001 | -0.0048 | 0.0002 |
| quadrature_corners (iq_error_deg) | 0.0034 | | 0.0032 | | 0.0048 | |
| CPU seconds | 1494 | | 1585 | | 1652 | |

Every run ended with I leading at the tanks and at the outputs. Without mismatch the two halves are equal, so the error at a corner is only what the settling leaves, and with m near 0.55 the Q-kick runs turn and settle within their 70 cycles to a few thousandths of a degree. The runs took 35 to 45 minutes of wall time each, four at once with other work on a host with 8 cores. The figures of the design with m near 0.14 (1.138 degrees at tt with 46 settling cycles, 0.539 at ss from two invocations) are in the history of this note.

## Mismatch

The 20 fixed-seed samples at tt were run on ip/qvco.sp with m near 0.55 (md5 c61f26ff9ac0eb638b5c715aed39d868) and benches/quad.py of commit 5b7627f, one band 0 I-kick run each, by `signoff sim signoff/driqo.toml quad --corner tt --samples 20 -j 2 --out build/work/quad_mc20` (cells.spice md5 2dea48d37eb4deef0360ea37cdb2f419). Errors are in degrees. The draws differ from those of the same seeds on the design with m near 0.14, because the kit draws each instance's parameters in netlist order and the QVCO now has more instances, so seed 2 here is not the sample of 2.835 degrees.

| seed | output error | tank error | buffers' share | CPU (s) |
|---|---|---|---|---|
| 1 | -0.090 | -0.071 | -0.019 | 174 |
| 2 | -0.325 | +0.042 | -0.367 | 183 |
| 3 | +0.091 | -0.287 | +0.378 | 210 |
| 4 | -0.136 | -0.156 | +0.021 | 192 |
| 5 | +0.443 | +0.261 | +0.182 | 159 |
| 6 | -0.173 | -0.168 | -0.005 | 189 |
| 7 | +0.070 | +0.118 | -0.049 | 157 |
| 8 | -0.499 | -0.225 | -0.274 | 170 |
| 9 | -0.444 | -0.264 | -0.179 | 181 |
| 10 | +0.050 | -0.049 | +0.099 | 187 |
| 11 | +0.092 | +0.299 | -0.207 | 151 |
| 12 | -0.339 | -0.185 | -0.153 | 155 |
| 13 | +0.555 | +0.192 | +0.363 | 183 |
| 14 | -0.074 | +0.214 | -0.288 | 168 |
| 15 | -0.223 | -0.118 | -0.105 | 163 |
| 16 | -0.317 | +0.031 | -0.348 | 148 |
| 17 | +0.264 | +0.009 | +0.255 | 167 |
| 18 | +0.305 | -0.033 | +0.338 | 175 |
| 19 | +0.310 | -0.056 | +0.366 | 181 |
| 20 | +0.042 | +0.325 | -0.283 | 178 |

Every sample ended with I leading at the tanks and at the outputs, with a drift of at most 0.0023 degrees. The worst is 0.556 degrees (seed 13), with 0.192 at the tanks and 0.363 in the buffers. The standard deviation over the 20 samples is 0.296 degrees at the outputs, 0.189 at the tanks and 0.255 in the buffers. signoff printed quadrature_error and quadrature_error_stretch as met at 0.5555 degrees (tt sample 13), with 1.44 degrees to spare on the limit and 0.44 on the stretch goal. The same invocation also ran the six-run corner at tt, which repeated the 0.0034 degrees of build/work/quad_tt.

Seed 9, whose operating point had failed in the first run of these samples, now gives -0.444 degrees (the quad testbench operating point note), and the other 19 seeds repeat their first figures to the last printed digit. The same seed 9 run, made by hand before the invocation with the same command and header (build/work/quad_s9, 205 CPU seconds), gave the same -0.4439 degrees.

The tanks' share is below the roughly 0.4 degrees that the split by device group gives when its tank terms are scaled by 0.14/0.55 for m, the PMOS pair's by a further square root of one half for its doubled instances, and the lag resistors' by the square root of 1/6 for their area, so that estimate is conservative. The buffers now carry the larger part of the error.

## Buffer skew

The buffers carry their own mismatch in every sample, so iq_error_deg already contains their skew. Over the 20 samples above their share has a standard deviation of 0.255 degrees, with 0.378 degrees at the most, because the testbench averages the rising and falling crossings and so cancels an offset between the two sides of a buffer. The lobuf testbench gave 0.30 ps rms between two buffers over 32 samples, with a worst sample of 0.97 ps. At 5.1 to 5.43 GHz (bands 7 to 0) that is 0.55 to 0.59 degrees rms, and the worst sample would be 1.78 to 1.89 degrees on its own. The tank error and the buffer skew come from different devices and add as independent terms, so the buffers alone use about a third of the 2 degree limit in rms terms, and a sample like the lobuf worst case leaves almost nothing for the tanks. buffer_error_deg gives the buffers' share of each sample directly.

## One run for a sample

A mismatch sample runs band 0 from the I kick alone. To check that this one run gives the sample's figure, the worst sample of the 20 (seed 13) was also run with all six runs by the quad_full testbench, which is benches/quad.py with --all-runs and which no row reads. `signoff sim` draws only the samples 1 to N, so the command `python3 benches/quad.py --all-runs` was run by hand in build/work/quad_full_s13 with the environment that signoff gives sample 13 at tt (its header with the mismatch sections and seed 13, and the cells of the quad testbench, cells.spice md5 2dea48d37eb4deef0360ea37cdb2f419), commit 5b7627f, 1637 CPU seconds.

| run | output error | tank error | drift |
|---|---|---|---|
| band 0, I kick | 0.5555 | 0.1921 | 0.0000 |
| band 0, Q kick | 0.5541 | 0.1843 | 0.0008 |
| band 3, I kick | 0.5650 | 0.2132 | -0.0001 |
| band 3, Q kick | 0.5642 | 0.2072 | 0.0005 |
| band 7, I kick | 0.5240 | 0.1915 | 0.0000 |
| band 7, Q kick | 0.5248 | 0.1879 | 0.0006 |

The six-run figure is 0.5650 degrees (band 3, I kick), and the one-run figure of the same sample is 0.5555 degrees, 0.0095 degrees lower, inside the 0.05 degrees asked of the shortcut. The kicks agree within 0.002 degrees in every band, and the bands within 0.041 degrees. The band 0 I-kick run here gave the same figure as the sample's own run in the mismatch invocation.

## Cost

Seed 2 took 1550 CPU seconds for its six runs. A sample now takes one band 0 I-kick run, 122 to 160 CPU seconds at tt (quad testbench CPU time note).

## In CI, on the balanced MMD

The CI run of 6c3cfbf (`bash .ci/run` on a clean clone, the MMD with balanced AND latches and the pnoise bench's 1 Gohm shunt) judged both rows. quadrature_error: 20 samples from 0.0002 to 0.5622 degrees, the worst tt sample 14 (0.1239 at the tanks, 0.4383 in the buffers), mean 0.266 and standard deviation 0.180 degrees, 225 to 284 CPU seconds a sample on the loaded host. quadrature_corners: 0.0035 at tt, 0.0035 at ss, 0.0048 at ff, 2111, 2069 and 2299 CPU seconds. The draws differ from those above, because the MMD's instances changed and the kit draws each instance's parameters in netlist order, so sample 14 here is not seed 14 above. The six-run check of the shortcut was made on seed 13 of the earlier netlist and was not repeated on sample 14 of this one.
