# Quadrature error at the buffered outputs

The quad testbench (benches/quad.py) runs the QVCO with every load it has in the synthesizer. The real div2 and MMD load the I tank, and the div2 copy with mmd_dummy loads the Q tank. Both lobuf drive a mixer switching pair of 32 um / 0.13 um a side with 50 fF of wire on each output. Every bias current comes from the bias block. vtune comes from the drawn filter with cal asserted, so the filter holds vtune at vmid as it does in the bank search, and the window flags drive kit buffers. The enables, bank bits, divider word (modulus 16), cal, hold and the MMD reset enter through kit buffers from 1 kOhm sources. The MMD is released at 1 ns, so it divides through the measured cycles. Nothing is trimmed, and every instance of the project's cells is built from the port list in the netlist.

At a corner, bands 0, 3 and 7 are run, each twice: once from an I-leading kick and once from a Q-leading kick (15 mA for 10 ps into each tank, the second a quarter period after the first). A mismatch sample (SIGNOFF_SEED set) runs band 0 from the I kick alone, because the error of a sample moves little over the bands and between the kicks, and the qvco testbench's mode row covers the Q kick at every band edge and corner. The time step is 1/200 of a cycle of the band's highest frequency. A run that does not end with I leading, at the tanks and at the buffer outputs, fails the testbench.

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

The ss invocation of the present testbench (`signoff sim build/cfg/quad.toml quad --corner ss --samples 0`, run folder build/work/quad_ss, qvco.sp md5 f3b5df5831418d731d6e5712f7fa63f8) was stopped by its 40 minute time-out during the band 7 Q-kick run, on a host running about 15 processes on 8 cores. It printed no figure, so the five finished runs below were measured from their records with the testbench's own measure_run. The band 7 Q-kick run was then run alone with the same deck and cells through a scratch command bench at ss (build/work/quad_ss7). The ff invocation (build/work/quad_ff) was stopped by hand during its second run to free a core for the mismatch sample. Its band 0 I-kick run gave 0.012 degrees with I leading, and ff has no other figure. The tt row is the earlier run with 46 settling cycles for both kicks.

| run | tt (46 cycles) | ss |
|---|---|---|
| band 0, I kick | 0.024 | 0.047 |
| band 0, Q kick | 0.356 | 0.539 |
| band 3, I kick | -0.014 | -0.030 |
| band 3, Q kick | 0.577 | 0.410 |
| band 7, I kick | -0.097 | -0.125 |
| band 7, Q kick | 1.138 | 0.429 |
| iq_error_deg | 1.138 | 0.539 |

Every finished run ended with I leading at the tanks and at the outputs. The ss figure covers all six runs but comes from two invocations, so signoff has not yet printed quadrature_corners at ss or ff for the present testbench. At ss the Q-kick runs turn later and then overshoot. The band 0 Q-kick error, averaged over 0.76 ns windows, went from -33 degrees at 4.2 ns to -1.17 at 9.0 ns, 0.05 at 10.6 ns and 0.54 at 13.8 ns, so about 0.5 degrees of the ss figure is start-up residue, and drift_deg reads small there only because the measured cycles sit near the top of the overshoot. The steady error at ss, from the I-kick runs, is below 0.13 degrees.

## Mismatch

The 20 fixed-seed samples at tt were run on ip/qvco.sp with m near 0.55 (md5 c61f26ff9ac0eb638b5c715aed39d868), one band 0 I-kick run each, by `signoff sim signoff/driqo.toml quad --corner tt --samples 20 -j 2 --out build/work/quad_mc20`. Errors are in degrees. The draws differ from those of the same seeds on the earlier qvco.sp, because the kit draws each instance's parameters in netlist order and the QVCO now has more instances, so seed 2 here is not the sample of 2.835 degrees.

| seed | output error | tank error | buffers' share | CPU (s) |
|---|---|---|---|---|
| 1 | -0.090 | -0.071 | -0.019 | 185 |
| 2 | -0.325 | +0.042 | -0.367 | 180 |
| 3 | +0.091 | -0.287 | +0.378 | 198 |
| 4 | -0.136 | -0.156 | +0.021 | 207 |
| 5 | +0.443 | +0.261 | +0.182 | 162 |
| 6 | -0.173 | -0.168 | -0.005 | 160 |
| 7 | +0.070 | +0.118 | -0.049 | 170 |
| 8 | -0.499 | -0.225 | -0.274 | 181 |
| 10 | +0.050 | -0.049 | +0.099 | 175 |
| 11 | +0.092 | +0.299 | -0.207 | 168 |
| 12 | -0.339 | -0.185 | -0.153 | 170 |
| 13 | +0.555 | +0.192 | +0.363 | 166 |
| 14 | -0.074 | +0.214 | -0.288 | 183 |
| 15 | -0.223 | -0.118 | -0.105 | 200 |
| 16 | -0.317 | +0.031 | -0.348 | 159 |
| 17 | +0.264 | +0.009 | +0.255 | 177 |
| 18 | +0.305 | -0.033 | +0.338 | 183 |
| 19 | +0.310 | -0.056 | +0.366 | 191 |
| 20 | +0.042 | +0.325 | -0.283 | 177 |
| 9 | no figure | | | |

Seed 9 gave no figure. Its operating point failed in the bias block (gmin and source stepping fail, then the transient stops with timestep too small at xbias.xq1), the failure of the bias block's start-up over mismatch that the QVCO tuning window note records for other seeds. signoff therefore prints quadrature_error and quadrature_error_stretch as not measured. Over the 19 samples with a figure the worst is 0.556 degrees (seed 13), with a standard deviation of 0.29 degrees, 0.18 of it at the tanks and 0.26 in the buffers. The tanks' share is below the roughly 0.4 degrees that the split by device group gives when its tank terms are scaled by 0.14/0.55 for m, the PMOS pair's by a further square root of one half for its doubled instances, and the lag resistors' by the square root of 1/6 for their area, so that estimate is conservative. The buffers now carry the larger part of the error.

## Buffer skew

The buffers carry their own mismatch in every sample, so iq_error_deg already contains their skew. Over the 19 samples above their share has a standard deviation of 0.26 degrees, with 0.38 degrees at the most, because the testbench averages the rising and falling crossings and so cancels an offset between the two sides of a buffer. The lobuf testbench gave 0.30 ps rms between two buffers over 32 samples, with a worst sample of 0.97 ps. At 5.1 to 5.43 GHz (bands 7 to 0) that is 0.55 to 0.59 degrees rms, and the worst sample would be 1.78 to 1.89 degrees on its own. The tank error and the buffer skew come from different devices and add as independent terms, so the buffers alone use about a third of the 2 degree limit in rms terms, and a sample like the lobuf worst case leaves almost nothing for the tanks. buffer_error_deg gives the buffers' share of each sample directly.

## One run for a sample

On mismatch sample 2 (seed 2 at tt, qvco.sp md5 f3b5df5831418d731d6e5712f7fa63f8) the six runs gave -2.835, -2.829, -2.801, -2.764, -2.755 and -2.645 degrees (table in the quadrature error over mismatch note, run folder build/work/quad_mc/spec/quad/tt_sample_2). The band 0 I-kick run is the worst of the six, so the one-run figure of that sample equals the six-run figure exactly, and the other five lie within 0.19 degrees of it. The comparison has not been repeated on the present qvco.sp.

## Cost

Seed 2 took 1550 CPU seconds for its six runs. A sample now takes one band 0 I-kick run, 122 to 160 CPU seconds at tt (quad testbench CPU time note).
