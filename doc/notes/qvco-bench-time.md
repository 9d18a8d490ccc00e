# QVCO testbench run time

The qvco testbench must finish a corner in about 25 CPU minutes. Its schedule has 32 I-kick runs (four vtune points in each band), 14 Q-kick runs at the band edges, and both kicks at 200 steps a cycle at the two range ends. The window sweeps and the varactor C-V add about a minute.

## Cause

With the gain points and a capacitance step added, the testbench ran 46 runs of 54 cycles at 50 steps a cycle, four of 54 cycles at 200 steps and a separate capacitance run. Each 50-step run took 54 to 70 CPU seconds at tt with the mmd and mmd_dummy on the two div2 copies (the first runs of build/work/qvco_tt, before the host filled up), so a corner needed 55 to 65 CPU minutes. That tt run, on the design before the filtered tail bias, stopped at the sign-off configuration's 40-minute limit with 16 of its 51 runs done and gave no figure.

## Fix

| change | saving |
|---|---|
| mmd_dummy on both div2 copies | a 2 ns run fell from 22.4 to 14.5 CPU seconds (tt, band 3) |
| I-kick runs settle for 16 cycles instead of 46 | 24 cycles a run instead of 54 |
| capacitance on vtune from the recorded runs | no separate run |

mmd_dummy holds the mmd's clock input, its first 2/3 cell and the level shift, so each div2 drives the same load as in the loop. Only the mmd's counting logic is left out, and it does not load the tank.

An I-kick run starts in the right mode, so only its frequency has to settle. At tt, band 3, vtune 0.6 V (build/work/qvco_k) the I-kick frequency was 0.7 to 1.0 MHz above its value at 46 cycles after 16 to 24 cycles, and a Q-kick run needs about 44 cycles to come within 0.1 MHz. At the band edges the testbench takes the worse of the two kicks, so a reading that has not settled can only make a band edge look worse. The local gains come from I-kick runs of the same length, so their common offset cancels.

## Varactor capacitance

The first capacitance method stepped vtune by 10 mV in oscillation and integrated its current. The well nodes (vvarp, vvarn) relax back to their DC level through about 7 kOhm and 1.9 pF, a time constant near 13 ns, so a record of 20 cycles after the step read a value between the high-frequency and the low-frequency capacitance. At loop rates the wells stay at their DC level, so vtune sees the varactor capacitance averaged over the cycle. The testbench now takes each varactor's C-V from .ac at 1 MHz at 53 gate-to-well levels from -1.8 to 0.8 V, and averages it over the recorded vtune and well waveforms of every run.

A first C-V from a slow gate ramp (1 V/us) failed. The rfmode=1 device drew 30 to 70 uA at the gate throughout the ramp, where 76 fF draws 76 nA, while an rfmode=0 device and a 50 fF capacitor in the same deck read correctly (66 fF and 50 fF). .ac at each level gives 29.5 fF at 0 V and 76 fF in inversion for one 18 um / 0.3 um varactor, and the 50 fF capacitor reads exactly, so .ac is used.

## Result

With these changes a corner took 18.8 CPU minutes at tt, 17.9 at ss and 24.7 at ff (build/work/qvco_tt2, qvco_ss and qvco_ff), with the ss and ff runs sharing the host with about a dozen other simulations. The ff run needed close to 40 minutes of wall time, the limit of the qvco bench in the sign-off configuration, so that limit leaves no margin on a loaded host.
