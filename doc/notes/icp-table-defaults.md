# Icp table defaults

The register block's Icp table defaults (`ICP_DEFAULTS`) follow one rule: 200 uA times 290 MHz/V over each band's middle-span gain from the qvco bench at tt, rounded to the nearer pump code. The rule keeps the product of pump current and oscillator gain near the loop filter's design value of 200 uA at 290 MHz/V in every band.

| band | gain at tt (MHz/V) | rule (uA) | code |
|---|---|---|---|
| 0 | 367 | 158 | 1 (150 uA) |
| 1 | 356 | 163 | 1 |
| 2 | 347 | 167 | 1 |
| 3 | 338 | 172 | 1 |
| 4 | 332 | 175 | 1 |
| 5 | 323 | 180 | 2 (200 uA) |
| 6 | 316 | 184 | 2 |
| 7 | 307 | 189 | 2 |

The gains are those of the QVCO tuning range note (qvco.sp md5 c61f26ff). The table is 16'hA955. Band 4 lies within 1 uA of the midpoint between codes 1 and 2. The former defaults, 16'hFFAA, came from the gains before the coupling change (280 MHz/V in band 0 to 240 MHz/V in band 7) and gave 30 to 50% more loop gain than the rule with the present oscillator.

## Modulus word margin

With 16'hA955 the logic bench missed one check. The fdiv edges in lock spread from 0.419 to 2.011 ns after the reference edge, and the modulus word margin with the ff interface delays fell to 1.468 ns against 1.5 ns.

The cause lay in the bench, not in the logic. The bench's model took its bands from the design values, straight lines at 290 MHz/V, while the table is taken from the qvco bench's 307 to 367 MHz/V. Code 1 therefore ran the model's loop at 150 uA times 290 MHz/V, a quarter below the product that the rule aims at, and the slower loop let the modulator's phase reach further. The bench now turns each band of the design values about its frequency at vmid to the qvco bench's gain at tt (logic bench note), so the table is judged with the gains that it was taken from. With the loop at its intended gain the fdiv edges lie 0.471 to 1.870 ns after the reference edge and the margin is met at both interface corners.

The launch of the word was not moved. The logic has only the two reference edges. The captures of the failing run lay from -0.730 ns (ss) to 1.032 ns (ff) about the rising edge, so the word had to change between 0.032 and 0.270 ns after the falling edge to keep 1.5 ns at both 40% and 60% duty. A register clocked by fdiv would launch the word only about 1.1 ns after the capture that precedes it, and the fdiv falling edge follows its rising edge by one third-cell period, which depends on the word. Neither can hold 1.5 ns without a delay element.

## Attempts

Every run was `signoff sim signoff/driqo.toml logic --out build/work/RUN` with ICP_DEFAULTS at 16'hA955 (regs.sv md5 498214aa, driqo_logic.sv md5 d2b65172), on the branch after commit 04de7ed.

| run | change | word margin ss | word margin ff | failures |
|---|---|---|---|---|
| logic_A | none, bands at 290 MHz/V | 1.626 ns | 1.468 ns | 1 of 185 |
| logic_B | every band at its qvco gain | 1.767 ns | 1.609 ns | 4 of 185 |
| logic_C | calibration_fails kept on the 290 MHz/V lines | 1.767 ns | 1.609 ns | 0 of 185 |
| logic_D | as logic_C, with the turning moved into the tested measurement code | 1.767 ns | 1.609 ns | 0 of 185 |

The four misses of logic_B were all in the end-of-bank case of calibration_fails. At 367 MHz/V band 0 reaches 92 MHz above its vmid frequency, past the search's 80 MHz reach, so 5565 MHz locked in band 0 instead of running off its top. No channel can now be found in band 0 and then run off its top, so that case keeps the 290 MHz/V lines.

## Open points

The bench takes the logic's own delay from the falling reference edge to p as zero. With the captures of logic_D the margin holds at ss for any delay up to 0.321 ns. The kit's Liberty gives sg13g2_dfrbp_1 a clock to output delay of 0.27 to 0.29 ns at 1 fF and 0.35 to 0.39 ns at 23 fF in the slow library (1.08 V, 125 C), before the clock inverter of a falling-edge register and the clock insertion. The layout flow for the logic must bound that path. The flow is not built.

The model, spur and loop benches run the pump at code 2 in every band, which with the present gains is 6 to 27% more loop gain than the table gives in bands 0 to 4. Their figures have not been run at the table's codes. A linear estimate with the crossover function of model/filter.py, at the design filter values with the varactor added to C3 and N = 5250/160, gives a phase margin of 51.7 to 52.0 degrees in every band at both the table's code and code 2, and a crossover of 0.87 to 1.08 MHz at the table's codes against 1.04 to 1.21 MHz at code 2. The filter's margin is flat over that range, so the change of code moves the bandwidth and leaves the margin. This estimate is not a bench figure.

In the failing run (16'hA955 on the 290 MHz/V lines, build/work/logic_C of an earlier branch) the extremes of the fdiv edges all fell in the first 100 cycles of lock. The loop closes from vmid, and C1 must then move to the channel's level (69 mV at 5320 MHz in band 3). At 150 uA that takes a phase lag of up to 0.45 ns, decaying over about 100 cycles, while lock is set after 128 clear cycles. From 150 cycles after lock the edges lay 0.612 to 1.750 ns after the rising edge at every channel. A copy of the bench that wrote every locked fdiv edge with the sequencer's phase showed this (scratch copy, edges in build/work/edges_a955.txt). The word margin is therefore set by the settling after lock rather than by the modulator, and a loop slower than the table intends narrows it first.
