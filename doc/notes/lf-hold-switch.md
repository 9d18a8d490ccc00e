# Loop filter hold switch

The switch that isolates C1 in standby is a single thick-oxide NMOS (sg13_hv_nmos, 80 um / 0.5 um in eight fingers) between the bottom plate of C1 and vss. In hold it opens, and the keeper, a current-mirror OTA with a thick-oxide PMOS input pair, compares the bottom plate (c1b) with vss and drives cpout through a transmission gate until c1b is back at vss. The keeper holds vtune and C2 at the voltage stored on C1, and the open switch sees only the keeper's offset across it. The loop's own swing never reaches the switch. In normal operation c1b moves only by the branch current times the switch resistance, under 30 mV even with the full 250 uA of the pump.

## Why the pair at the top plate was dropped

The Driqo specification states that the integrating capacitor is isolated by a switch pair in standby, and the Driqo architecture (Blocks, lf row) places that pair between R1 and the top plate of C1, with the keeper driving the middle node. That placement was tried first in device runs at the corners and failed on two counts.

| run | result |
|---|---|
| transmission gate 10 um NMOS / 20 um PMOS at L = 0.2 um, on-resistance swept 0.25 to 0.95 V | peak 0.78 kohm at ss 105 C 1.14 V and 1.85 kohm at ss -40 C 1.14 V, near mid-rail where both devices are weak |
| lv NMOS, 4 um wide, off current per mV of drain voltage at 105 C | L = 0.13 um: 4 pA (ss), 135 pA (ff at 1.14 V); L = 0.4 um: 85 pA (ss), 1170 pA (ff at 1.14 V) |
| lv PMOS 20 um / 2 um keeper input with its gate at 0 V and source at 0.5 V | gate current 69 pA (tt 105 C) and 247 pA (ff 105 C 1.14 V) |

Two such gates in series would add up to 3.7 kohm to R1 at the slow cold crossing unless made about ten times wider, and wider gates leak in proportion. The lv devices leak more per micron at longer length in this kit, so a longer switch does not help. The thin-oxide keeper input alone would have used a fifth of the 1.25 nA budget at ff 105 C.

Moving the switch to the ground side of C1 lets it run at full gate drive near 0 V, so one device is enough. A pair of the same devices in series on the ground side, with the middle node left open in hold, was also run through the lf bench. It doubled the C1 step at hold entry (0.80 mV at tt, 1.13 mV at ff), and at ff 105 C 1.14 V the middle node sat at +0.18 V after entry and +0.07 V nine microseconds later, so the inner device leaked 436 pA. Holding that node at vss instead leaves the outer device with nothing to do, so the single switch was kept. This departs from the pair that both documents name. The thick-oxide switch at 80 um / 0.5 um measured 66 ohm (tt), 111 ohm (ss), 40 ohm (ff), 76 ohm (ss -40 C 1.14 V) and 80 ohm (ff 105 C 1.14 V). Its off current per mV at 105 C is 0.9 pA (ss), 3.3 pA (tt) and 12 pA (ff at 1.14 V). The hv PMOS model carries no gate current, and at 0.7 V across a thick oxide none is expected.

## Keeper offset and leakage

The offset of the keeper depends on the held voltage because its output stage has a gain of only about 48 in this kit. An open-loop dc run of the keeper alone at tt gave +9.8 mV at 0.3 V, +2.9 mV at 0.6 V, 0 mV at 0.75 V and -2.8 mV at 0.9 V. Twenty fixed-seed mismatch samples at tt (mos_tt_mismatch and the other mismatch sections, seeds 1 to 20, held at 0.6 V) gave 3.2 mV mean and 1.6 mV standard deviation. The worst held level plus three sigma is about 15 mV. With 17 mV forced across the open switch it leaked 57 pA at tt 105 C, 16 pA at ss 105 C and 211 pA at ff 105 C 1.14 V (94, 26 and 349 pA at -17 mV). The worst of these is 2.8 mV of C1 droop in 1 ms, within the 10 mV allowed.

## Results

`signoff sim signoff/driqo.toml lf --corner tt` (also ss and ff) holds the filter at about 0.7 V for 10 us with 20 nA of pump leakage on cpout.

| figure | tt | ss | ff |
|---|---|---|---|
| C1 step at hold entry (mV) | 0.36 | 0.28 | 0.51 |
| C1 change over the hold, after entry (mV) | 0.0001 | 0.0002 | 0.0000 |
| C1 error after wake (mV) | 0.40 | 0.28 | 0.60 |
| vtune step at hold entry (mV) | 0.48 | -0.22 | 1.37 |
| leakage into c1b while held (pA) | 0.007 | 0.13 | 0.0002 |

The step at hold entry comes as the switch turns off and stays through wake. It is smaller than the droop budget by more than ten times.
