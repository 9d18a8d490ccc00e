# Loop filter window thresholds

The window comparators compare vtune with two references made from the 20 uA on ibias. A PMOS copy of 8 uA into 41.8 kohm of rppd gives 0.35 V for vt_low, and an NMOS copy of 8 uA through the same resistance from vdd gives vdd - 0.35 V for vt_high. The bias core sets its current as a flat voltage over rppd, so the product of the two does not move with the sheet resistance. Each comparator is a differential pair (PMOS for the low one, NMOS for the high one) followed by a common-source stage of twice the load device against a copy of the tail current, so it trips where the pair balances.

## First cut

The first cut used a 2 um NMOS copy from a 10 um diode, L = 1 um mirrors, and an inverter straight after each pair. The lf bench at tt tripped at 0.280 V and 0.800 V against targets of 0.35 V and 0.85 V. Three causes were found by dc runs at tt.

| cause | run | size of the error |
|---|---|---|
| unequal finger widths | 2 um mirror from a 10 um diode, both L = 1 um | 3.14 uA instead of 4 uA |
| drain conductance of short NMOS | 4 uA mirror with its drain at 0.82 V, 0.3 to 0.5 V above its diode | +23% at L = 1 um, +7% at L = 4 um, +3.4% at L = 8 um |
| inverter threshold after a single stage | dc sweep of vtune with the references probed | +11 mV (low) and -27 mV (high) against the references |

The fix uses one finger width for every device of a mirror, L = 8 um for every NMOS copy of ibias, and the matched common-source stage in place of the first inverter. After that the comparators trip within 0.5 mV of their references, and the resistors were set to the 8.4 uA that the copies give.

## Results

Trip points from `signoff sim signoff/driqo.toml lf --corner CORNER`, with vtune ramped at 15 mV/us, and from the same deck at the crossings. The flag asserts about 2 mV past the static point at that ramp rate, and clears about 2 mV on the other side.

| corner | vt_low asserts (V) | vt_high asserts (V) | vdd - vt_high (V) |
|---|---|---|---|
| tt 1.2 V 27 C | 0.347 | 0.850 | 0.350 |
| ss 1.14 V 105 C | 0.342 | 0.794 | 0.346 |
| ff 1.26 V -40 C | 0.354 | 0.905 | 0.355 |
| ss 1.14 V -40 C | 0.343 | 0.788 | 0.352 |
| ff 1.14 V 105 C | 0.346 | 0.794 | 0.346 |
| ss transistors, bcs passives, 1.14 V 105 C | 0.334 | 0.800 | 0.340 |
| ff transistors, wcs passives, 1.26 V -40 C | 0.361 | 0.899 | 0.361 |

Twenty fixed-seed mismatch samples of a static dc sweep at tt gave standard deviations of 8.4 mV (low) and 9.8 mV (high).
