# Phase noise low-frequency sensitivities

The pnoise testbench multiplies the .noise of the QVCO's low-frequency nodes (vtune, the tail gates, the bank switch ends and the varactor wells) by each node's frequency sensitivity K (note QVCO phase noise estimate, Low-frequency nodes). K is measured by probes after the charge kicks of the two kicked transients. Each family now gets a current doublet of its own, PROBE_HOLD (5) cycles of one sign and as long of the other with edges of one cycle, PROBE_SLOT (14) cycles apart, and is fitted over its own window.

| family | probed node | current | peak voltage at ss, band 0 |
|---|---|---|---|
| vtune | vtune | 10 uA | 3 mV |
| tail_gate | xcorei.tg1 | 10 uA | 10 mV |
| bank0, bank1, bank2 | xcorei.x0, x1, x2 | 40 uA | 200, 150 and 95 mV (sum of the four ends) |
| varactor_bias | xcorei.vvarp | 20 uA | 12 mV (sum of the four wells) |

In each window, from a cycle before the family's probe to a cycle before the next one, the common phase is fitted as a line of the window's own, plus 2 pi K times the integral of the family's voltage change (summed over its nodes in both cores) and G times that change. The line takes up what earlier windows leave behind (the kicks' last relaxation and the slow nodes' tails). G takes the charge that the probe couples into the tank through the bank units and the varactors, which moves the phase in proportion to the voltage, and the first-order lag of the oscillator's response. vtune and the varactor wells are tied by the varactors' capacitance, which .noise carries as well, so each of the two K also acts in the other's window. Every other response inside a window, such as the mean shift of the wells and bank ends when the tail current moves the swing, is counted with the probed family, because .noise at the operating point does not hold it.

A family counts only when its standard error is at most a quarter of its K or under 1 MHz/V, or the testbench fails with the family's name and no figure. A quarter of K is about 2 dB of that family's share. At 1 MHz/V, four nodes that all carry the bank off line's 10.6 nV/rtHz give under -140 dBc/Hz. The standard error is scaled by sqrt((1 + r) / (1 - r)) for a lag-one correlation r of the fit's residual, because the residual is a deterministic misfit that runs over several cycles and not independent scatter. The fit's rms residual is printed as probe_residual_mrad.

## Failure at ss

On the redesigned core the testbench gave phase_noise -107.28 dBc/Hz at ss (build/work/pnoise_ss, commit 299ecac), with the bank switch ends at -109.66 dBc/Hz. Their sensitivities were -60.8, 36.2 and 56.9 MHz/V for banks 0 to 2, with standard errors of 15.7, 18.2 and 38.3 MHz/V and a residual of 2.18 mrad.

An open bank switch's drain has about 7 fF of junction at 0 V, changing by about 3 fF/V. In series with its 70 fF unit, that moves one tank node by about 2.5 fF/V, and with about 1.7 pF on each tank node at 5.44 GHz a single tank would shift by about +2 MHz/V for each x0 node. The two cores are locked, so a shift of one core's tank moves their common frequency by about half of it, about +1 MHz/V for each x0 node on the common phase, with banks 1 and 2 at two and four times that. Every bank should have the same sign.

The probes were steps that stayed on, 12 cycles apart. A step of 2 uA into x0 raised it by about 10 mV through its 5 kOhm feed, whose expected shift of 10 to 40 kHz adds about 0.02 to 0.05 mrad a cycle, well under the residual. vtune and the varactor wells took 40 fC in 10 ps. The varactor well's charge is coupled to the tank through 1.2 pF, so that probe was a tank kick of about 6 mrad at whatever point of the cycle it fell, and vtune's kept a ramp of about 4 mrad a cycle running under every later family. The stored transients of build/work/pnoise_ss show all three: after the well's probe the phase jumped by 6.1 mrad in one cycle, and the residual of the last two windows was 3.3 and 3.1 mrad rms against 0.5 to 1.2 mrad in the others. With one set of K for every window, the small bank families took up whatever the fit left, so their signs were arbitrary.

## Probe runs at ss

Each deck below is the band 0 transient of build/work/pnoise_ss (ip/qvco.sp md5 5d887d37, cells.spice md5 20948dd4) without kicks, with the doublets from cycle 24 in a slot of 14 cycles, in build/work/lfsens. The plus and minus runs took 174 CPU seconds (d1) and 157 (d05) together.

| fit of the same runs | vtune | tail gate | bank0 | bank1 | bank2 | varactor bias | residual (mrad) |
|---|---|---|---|---|---|---|---|
| one set of K, constant (the former fit) | 362.5 +- 35.5 | -36.0 +- 15.4 | 1.13 +- 0.66 | 2.53 +- 0.75 | 3.85 +- 0.96 | -91.9 +- 7.3 | 1.33 |
| one set of K with G and a line | 398.4 +- 13.6 | -30.3 +- 6.4 | 2.26 +- 0.29 | 4.42 +- 0.46 | 7.35 +- 0.72 | -77.8 +- 4.5 | 0.46 |
| own windows, every family's K in every window | 419.1 +- 21.8 | 7.7 +- 3.3 | 2.07 +- 0.18 | 3.46 +- 0.30 | 6.68 +- 0.58 | -76.9 +- 4.1 | 0.116 |
| own windows, vtune and wells coupled (the testbench) | 418.7 +- 23.6 | 32.5 +- 2.9 | 1.24 +- 0.19 | 2.04 +- 0.32 | 4.19 +- 0.59 | -85.9 +- 4.0 | 0.113 |

Values are MHz/V for one node of the family, with the scaled standard error for the own-window fits and the plain one for the others. The probes at half the current (d05) gave the same K to within 0.1% in every fit and half the residual, so the response is linear at a bank end's 200 mV. Even with doublets, one set of K for the whole section leaves a misfit of 0.46 mrad, four times that of the own-window fits, because the tail probe moves the wells' and bank ends' mean by as much as its own 10 mV does to the tail gates, and that swing-driven shift does not act on the frequency as a bias change of the same size does. How such a response is counted sets the tail gate's K (32.5 against 7.7 MHz/V) and the banks' (by about 60%), and the testbench counts it with the probed family, as the noise of that family's nodes would drive it. The bank ends come out positive at 1.24, 2.04 and 4.19 MHz/V, near the hand estimate of 1, 2 and 4. bank1 and bank2 read low against bank0 because their ends, with two and four units, settle in about 4 and 8 cycles against the probe's 5.

## Testbench runs

`signoff sim signoff/driqo.toml pnoise --corner C -j 1 --out build/work/pnoiseC_C` on commit 61083da (ip/qvco.sp md5 5d887d37) met the row at every corner. The bank ends fell by 27 dB or more at ss against the step probes' figure, and the low-frequency nodes other than vtune now meet the plan's -117 dBc/Hz for them in band 0, by 0.19 dB at ss.

| corner | phase_noise (dBc/Hz) | worst band | bank ends, band 0 | varactor bias, band 0 | tail bias, band 0 | low-frequency nodes without vtune, band 0 | CPU (min) |
|---|---|---|---|---|---|---|---|
| tt | -114.62 | 0 | -142.16 | -119.03 | -130.28 | -118.56 | 23.5 |
| ss | -113.39 | 0 | -137.24 | -117.46 | -131.88 | -117.19 | 21.6 |
| ff | -115.26 | 0 | -145.54 | -119.93 | -127.39 | -118.99 | 23.9 |

At ss the bank ends' K in band 0 came out at 0.96, 2.13 and 4.22 MHz/V (standard errors 0.23, 0.31 and 0.60), the tail gate's at 33.2 and the varactor wells' at -88.2, with a probe residual of 0.115 mrad. The runs shared the host with up to eight other simulators.
