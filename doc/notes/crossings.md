# Crossings of the corners

The three sign-off corners pair slow transistors with hot, low-supply and slow passives, and fast transistors with cold, high-supply and fast passives. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them, outside CI, with the schematic of the blocks as committed with this note. The two passive crossings are extra corners of a scratch configuration that includes `signoff/driqo.toml`:

| crossing | process | vdd | temp | rppd, cap_cmim, hbt | command |
|---|---|---|---|---|---|
| slow and cold | ss | 1.14 V | -40 C | wcs | `signoff sim signoff/driqo.toml BENCH --corner ss --at temp=-40` |
| fast and hot at low supply | ff | 1.14 V | 105 C | bcs | `--corner ff --at temp=105 --at vdd=1.14` |
| slow transistors, fast passives | ss | 1.14 V | 105 C | bcs | extra corner ss_fastpassives |
| fast transistors, slow passives | ff | 1.26 V | -40 C | wcs | extra corner ff_slowpassives |

## Results

| bench | row | slow and cold | fast and hot, 1.14 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|
| div2 | div2_divides (pass) | 1 | 1 | 1 | 1 |
| div2 | div2_swing (at least 280 mV) | 347.2 | 296.5 | **277.9** | 417.0 |
| div2 | div2_power (at most 3.6 mW) | 2.015 | 2.018 | 1.865 | 2.628 |
| lobuf | lobuf_swing (at least 350 mV) | 513.2 | 406.5 | 406.4 | 515.9 |
| lobuf | lobuf_power (at most 5 mW) | 4.082 | 3.835 | 3.838 | 4.578 |
| bias | bias_startup (within 5%) | 0.43 | 0.36 | 0.06 | 0.65 |
| bias | bias_current (within 12.5%) | 1.88 | 1.28 | 0.50 | 1.91 |
| bias | bias_vmid (within 10 mV) | -1.93 | 1.24 | -3.30 | 3.33 |

Every figure comes from the run folder build/work/x_BENCH_CROSSING of that run (schematic, estimated wire loads).

## The miss

div2_swing misses by 2.1 mV at slow transistors with fast passives. The rppd loads are low there while the slow, hot switching pair at 5.9 GHz and 0.4 V of tank swing steers its tail current only in part. The loads sit at 760 ohm between two failures found earlier (div2-latch-gain note): 690 ohm needed 0.3 V of tank swing at 4.7 GHz at this same crossing, and 830 ohm stopped dividing 0.1 V at 5.9 GHz in the cold crossings, so a larger load buys swing here at the cost of the cold margin. The divider is redrawn as a layout with its own configuration, and its loads are chosen again there against the extracted wires, so the case stands in `signoff/pending` as crossing_div2_swing until then. Whether the first mmd cell divides at 277.9 mV was not simulated at this crossing.

## Not run

The qvco, mmd, lf, cp and pfd benches were not run at the crossings with their present designs, because those blocks changed in the same revision (varactor bias, MMD enable and release, the hold switch pair, and the qvco's coupling ratio). They stand in `signoff/pending` as crossings_changed_blocks.

The qvco with m near 0.14 missed tuning_low at fast and hot at low supply (5.1211 GHz, note QVCO tuning range). On the design with m near 0.55 one band 7 run at the window bottom gave 5.0664 GHz there (attempt J of the QVCO coupling ratio note), and the whole testbench has not been run at either crossing.
