# Loop filter hold switch pair

C1 is isolated in standby by two thick-oxide NMOS switches in series under its bottom plate. xswa connects c1b to the middle node swm and xswb connects swm to vss. Both gates are driven by pon, which is low only in hold without cal. In hold a thin-oxide NMOS (xswc, gate on kon) ties swm to vss, and the keeper, a current-mirror OTA with a thick-oxide PMOS input pair, compares c1b with vss and drives cpout through a transmission gate until c1b is back at vss. The keeper holds vtune and C2 at the voltage stored on C1. The outer switch then has only the keeper's offset across it and the inner switch has none, and the loop's own swing never reaches either switch.

| device | size | role |
|---|---|---|
| xswa | sg13_hv_nmos 80 um / 0.5 um, ng 8 | outer switch, keeper offset across it in hold |
| xswb | sg13_hv_nmos 80 um / 0.5 um, ng 8 | inner switch, no voltage across it in hold |
| xswc | sg13_lv_nmos 1 um / 0.13 um | holds swm at vss in hold, carries only the outer switch's leakage |

kon rises one inverter delay after pon falls, so the clamp closes only after both switches have opened.

R1 was shortened from 27.63 um to 27.12 um of rppd (66 ohm) to make room for the second switch. The lf bench reads the pair's resistance from c1b during a 10 uA pump step (pair_ohm), and with it the branch resistance stays within 3% of the 3.67 k design value.

| corner | pair_ohm | R1 change against tt |
|---|---|---|
| tt | 124 | 0 |
| ss | 208 | +2.3% |
| ff | 74 | -1.4% |

In normal operation c1b moves by the branch current times the pair's resistance, about 50 mV at ss with the full 250 uA of the pump.

## Results

`signoff sim signoff/driqo.toml lf --corner CORNER` on the schematic, run folders build/work/lfspur_lf3_tt, _ss and _ff. The bench holds the filter at about 0.7 V for 10 us with 20 nA of pump leakage on cpout.

| figure | tt | ss | ff |
|---|---|---|---|
| vt_low trip, row lf_low_trip (V) | 0.3464 | 0.3415 | 0.3542 |
| vdd less vt_high trip, row lf_high_trip (V) | 0.3499 | 0.3464 | 0.3551 |
| C1 error after wake, row lf_hold (mV) | 0.415 | 0.309 | 0.601 |
| C1 step at hold entry (mV) | 0.395 | 0.312 | 0.536 |
| vtune step at hold entry (mV) | 0.553 | -0.117 | 1.355 |
| leakage into c1b while held (pA) | 0.005 | 0.237 | 0.0002 |
| CPU (s) | 18 | 17 | 23 |

Every row holds at the three corners. The step at hold entry comes as the switches turn off and stays through wake, and it is smaller than the droop budget by more than ten times. The droop over a 1 ms hold at 105 C and 1.14 V is given in the droop bench note.

## Placement at the top plate

The Driqo architecture (Blocks, lf row) first placed the pair between R1 and the top plate of C1, with the keeper driving the middle node. That placement was run in device sweeps at the corners and failed on two counts.

| run | result |
|---|---|
| transmission gate 10 um NMOS / 20 um PMOS at L = 0.2 um, on-resistance swept 0.25 to 0.95 V | peak 0.78 kohm at ss 105 C 1.14 V and 1.85 kohm at ss -40 C 1.14 V, near mid-rail where both devices are weak |
| lv NMOS, 4 um wide, off current per mV of drain voltage at 105 C | L = 0.13 um: 4 pA (ss), 135 pA (ff at 1.14 V); L = 0.4 um: 85 pA (ss), 1170 pA (ff at 1.14 V) |
| lv PMOS 20 um / 2 um keeper input with its gate at 0 V and source at 0.5 V | gate current 69 pA (tt 105 C) and 247 pA (ff 105 C 1.14 V) |

Two such gates in series would add up to 3.7 kohm to R1 at the slow cold crossing unless made about ten times wider, and wider gates leak in proportion. The lv devices leak more per micron at longer length in this kit, so a longer switch does not help. The thin-oxide keeper input alone would have used a fifth of the 1.25 nA budget at ff 105 C. On the ground side the switches run at full gate drive near 0 V.

## Middle node left open

The first loop's note recorded a pair on the ground side with swm left open in hold. It doubled the C1 step at hold entry (0.80 mV at tt, 1.13 mV at ff), and at ff 105 C 1.14 V swm sat at +0.18 V after entry and +0.07 V nine microseconds later, so the inner device leaked 436 pA and the outer one saw far more than the keeper offset. The clamp xswc holds swm at vss to avoid both effects, and the entry step above is within 0.04 mV of the single switch's (0.36, 0.28 and 0.51 mV in that note).

## Keeper offset

The keeper's offset depends on the held voltage, because its output stage has a gain of only about 48 in this kit. The first loop's open-loop dc run of the keeper alone at tt gave +9.8 mV at 0.3 V, +2.9 mV at 0.6 V, 0 mV at 0.75 V and -2.8 mV at 0.9 V, and twenty fixed-seed mismatch samples at tt (held at 0.6 V) gave 3.2 mV mean and 1.6 mV standard deviation. The worst held level plus three sigma is about 15 mV, which the droop bench forces. The keeper is unchanged by the pair, so no new mismatch samples were run.
