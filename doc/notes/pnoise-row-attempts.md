# Phase noise row at ss

The phase_noise row (at most -108 dBc/Hz at 1 MHz, every corner) is missed at ss in band 0, where every bank bit is clear. Each run below is a `signoff sim` of the pnoise testbench. The QVCO schematic of each run is named by the md5 sum of ip/qvco.sp when the run started.

## Runs

| run | testbench | qvco | ss, band 0 | ss, band 7 | largest low-frequency source |
|---|---|---|---|---|---|
| build/work/pnoise_tt1, band 0 only, stopped | probes 8 cycles apart, I core's nodes alone in the fit | d70711a5, no tail filter | tt: -106.3 | not run | tail bias -107.3 (xvco.xdiode and the bias block) |
| build/work/pnoise_ss2 | as above | f3b5df58, tail bias filtered | -105.5 | -115.1 | bank ends -106.9 (xvco.xbank2p -109.2) |
| build/work/pnoise_ss4, stopped by the time-out in band 7 | probes 12 cycles apart, both cores' nodes in the fit | f3b5df58 | -106.8 | not finished | bank ends -108.3 (xvco.xbank2p -110.5) |

The tt1 and ss4 figures were read from the stopped runs' band 0 files by the same analysis code. tt1 ran on the QVCO before its tail filter (xrtf, xctf) and shows the step that the filter made: the tail bias group fell from -107.3 dBc/Hz to -118.6 at ss (ss2) and -123.3 at tt (tt4).

## Cause

In band 0 every bank end sits on its off line (off0 to off2), which is driven from vbank_off through a 1 um / 0.13 um PMOS of the level inverter. That PMOS carries no DC current and its gate overdrive is only vbank_off less its threshold, so its channel resistance, and with it its thermal noise, is expected to be high. vbank_off itself comes from the divider xrd2 and xrd3 (37 and 50 kOhm) with 1 pF, whose corner lies near 6 MHz, so its noise reaches the off lines unfiltered at 1 MHz. The bank ends' sensitivity at ss is 46 MHz/V for each node of bank 2 (ss4), and the four ends of bank 2 (x2 and y2 in each core) share one off line.

| source in ss4, band 0 | dBc/Hz at 1 MHz |
|---|---|
| xvco.xbank2p | -110.5 |
| xvco.xrd3 | -117.1 |
| xvco.xrd2 | -118.0 |
| xvco.xbank1p | -118.4 |
| each varactor feed (xrvp, xrvn of each core) | -122.6 |

Without the bank ends, the ss band 0 sum would be -112.0 dBc/Hz, with the varactor bias (-114.6) and the cross-coupled pairs (-121.7) next.

## Fix for the QVCO

Each off line now carries 10 pF of cap_cmim to vss, the level inverters' PMOS is 4 um wide instead of 1 um, and vbank_off holds 40 pF instead of 1 pF, which puts the divider's corner near 190 kHz. Because the x and y ends of a switch swing in opposite phase, an off line is a virtual ground for the tank's differential mode, so the capacitors load the tank only in common mode, and the tuning rows at ss came out as before (qvco bench at ss with the fix, every row met, f_low 4.9862 GHz, f_high 5.4548 GHz, overlap 56.2 MHz, run build/work/qvco_ss of a scratch copy of the tree).

| run | testbench | qvco | ss, band 0 | ss, band 7 | bank ends, band 0 |
|---|---|---|---|---|---|
| build/work/pn_ss of a scratch copy of the tree, complete, 23.8 CPU min | final | off lines filtered | -112.44 | -114.15 | -116.03 (xvco.xbank2p -117.5) |

The row is met at ss with this change. The sensitivities of the bank ends still carry standard errors of 11 to 23 MHz/V on values of 3.5 to 49 MHz/V, so their share is uncertain by a few dB, and the largest single source at 1 MHz is now the cross-coupled pairs and the varactor bias near -121.5 dBc/Hz. The low-frequency nodes other than vtune (tail bias -122.3, varactor bias -121.3, bank ends -116.0) together come to about -114.2 dBc/Hz, short of the plan's -117 for them.

## Failed kick measurement at ff

In the sign-off run of 7655288 the pnoise bench printed -84.95 dBc/Hz at ff, all of it from the coupling group in band 7, while band 0 at ff gave -116.23. The coupling gates' kicks had been placed by the band's nominal frequency, so at ff, where band 7 runs 2.9% faster, they fell within a fifth of the cycle, and the third-harmonic fit over them swung to a gamma_rms of 69.1. The kicks are now placed by a measured period, and a fit whose kicks leave a gap in the cycle or depart from kicks of twice the charge fails the bench. The cause, the checks and the runs at every corner are in the note Phase noise kick placement.

## Redesigned core

On the QVCO redesigned for ss, -40 C and 1.14 V (ip/qvco.sp md5 5d887d37), the pnoise testbench with kicks 10 cycles apart and of alternating sign (note Phase noise kick spacing, commit 299ecac) gives phase_noise -107.28 dBc/Hz at ss in band 0 (build/work/pnoise_ss), which misses the row's -108. The ISF groups are not the cause (pairs -117.88, coupling -121.91, tank -124.76). The low-frequency nodes other than vtune come to -107.99 dBc/Hz together (band0_lf_oscillator_correlated_1mhz_dbc), against -115.33 at tt:

| source, ss band 0 | dBc/Hz at 1 MHz |
|---|---|
| bank switch ends (group) | -109.66 |
| xvco.xbank0p | -113.23 |
| varactor bias (group) | -113.44 |
| xvco.xbank2p | -115.21 |
| xvco.xbank1p | -119.50 |
| each varactor feed (xrvp, xrvn of each core) | -121.43 |

The bank ends' sensitivities are the suspect part. The fit gives -60.8, 36.2 and 56.9 MHz/V for banks 0 to 2 (standard errors 15.7, 18.2 and 38.3), of mixed sign where physics expects one sign in proportion 1:2:4, and the probe fit's rms residual is 2.18 mrad at ss against 0.68 mrad at tt, mostly after the bank 2 and varactor bias probes. Bank 0's sensitivity at ss is larger in size than bank 2's, which makes xbank0p the largest single source. The stored probe section of the run that stopped on the failed check (kicks 4 cycles apart, one sign) gives the same sensitivities, so the estimate did not move with the kicks' change. No attempt at the row itself was run. The next steps are probes that switch off again or one family to a run (note QVCO phase noise estimate, Accuracy), which would show whether the bank ends are really at -109.7 dBc/Hz on this core, and, if they are, more filtering of the off lines.
