# MMD enable and standby

## Design

en gates the tail bias of the MMD and of mmd_dummy. The vbias pin reaches the bias diode through an NMOS switch that is on while en is high, so the switch drop lies outside the mirror. While en is low the switch opens and a small NMOS holds the internal bias node (vb) at vss, which turns off every CML tail, the clock common-mode mirror and the converters. The bias block's output then rises to vdd and carries no current. The CMOS cells hold static levels, because every CML output sits at vdd. The release retiming pair hangs on the same vb, so it is off too. en low also resets the word and division registers to 16.

| port | function |
|---|---|
| en | high to run, low cuts every tail and resets the register to 16 |
| vbias | 20 uA from the bias block, taken only while en is high |

## Settling after en

The tail bias node carries the gates of every tail, so it settles slowly after en rises. A probe run at tt showed vb at 0.39 V 20 ns after en and 0.398 V after 40 ns, and the clock common mode at 0.91 V after 20 ns and 0.77 V after 60 ns. A release 9.5 ns after en gave a first division of 41 input cycles for a word of 16, because the cells did not divide until about 20 ns. The mmd bench therefore releases rst_n about 50 ns after en. The wake sequence waits 16 reference cycles (100 ns) for the oscillator before it releases the MMD, which covers this.

## Standby current

| corner | standby_ua | run |
|---|---|---|
| tt | 0.224 | mmd bench, operating point with en and rst_n low (build/work/mmd_tt, commit 9d70ff3) |
| ss | 1.195 | the same (build/work/mmd_ss, commit 9d70ff3) |
| ff | 0.045 | the same (build/work/mmd_ff, commit 9d70ff3) |

In an earlier run at tt, before the retiming pair, 0.208 uA was drawn, of which 0.146 uA flowed in the MMD supply, 0.061 uA in the dummy's supply and 0.13 nA in the two vbias pins. Before en was added the two drew about 3.5 mW in standby. The figure is leakage and is largest at ss (105 C).
