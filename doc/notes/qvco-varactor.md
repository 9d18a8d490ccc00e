# QVCO varactor bias

Each side of each core carries four sg13_lv_pmos varactors (18 um / 0.3 um, ng = 9, rfmode = 1). The gate is on vtune, and source, drain and the varactor's own nwell are tied together at vvarp (or vvarn). That node is coupled to the tank through a 1.2 pF cap_cmim and fed with its DC level through a 5 kOhm rppd from the core's node vvar, which takes the filtered level vvar_ref through 1 kOhm. The varactor capacitance is high while vvarp stands more than a threshold above vtune, so the frequency rises with vtune as before.

With vvar_ref at 0.87 x vdd the C-V step falls inside the tuning window. The tank swing coupled onto vvarp (about 0.4 V) sweeps the step through the cycle, which spreads the gain over the whole window instead of concentrating it at one end. In the qvco testbench the largest local gain in a band is at most 1.29 times the smallest at every corner (table in the note QVCO tuning range), against about 7 in the first design with the gate on the tank.

## Levels

vvar_ref and the off level of the bank switches (vbank_off) come from one rppd divider across the QVCO supply. The values below are from the sheet resistance of rppd (about 517 ohm per um at w = 0.5 um).

| element | value | role |
|---|---|---|
| xrd1 | 13.4 kOhm | vdd to vvar_tap |
| xrd2 | 38.2 kOhm | vvar_tap to vbank_off |
| xrd3 | 51.7 kOhm | vbank_off to vss, 11.6 uA through the chain at 1.2 V |
| xrf, xcf | 207 kOhm, 20 pF | filter from vvar_tap to vvar_ref, corner 38 kHz |
| xcb | 1 pF | holds vbank_off while a bank bit switches |
| xrvar | 0.92 kOhm | vvar_ref to each core's vvar |
| xrvp, xrvn | 5.2 kOhm | vvar to vvarp and vvarn |

The divider is not switched by en, so both levels are settled when the QVCO wakes (the filter needs about 20 us from a cold start). Because vvar_ref follows vdd, a supply step moves the varactor bias by 0.87 of the step. That pushing was not simulated.

## Noise of the bias network

The resistors are thermal sources at the varactor nodes. Each 5.2 kOhm feed is 10.4 nV/rtHz at 105 C. At 1 MHz the node capacitance (1.2 pF to the tank and the varactor to vtune) is about 60 kOhm, far above the feed, so the whole noise voltage reaches vvarp. The 0.92 kOhm feed to vvar gives 4.4 nV/rtHz, common to both sides of a core. The filter on vvar_ref leaves 2.5 nV/rtHz of its own resistor at 1 MHz and 0.6 nV/rtHz of the divider, common to all four nodes.

A shift of one side node moves a quarter of the varactors, so its frequency sensitivity is about K/4, where K is the gain on vtune. vvar moves half of them (K/2) and vvar_ref all of them (K). Summed without correlation between the sources, this is equivalent to 6.6 nV/rtHz on vtune:

    L(1 MHz) = 10 log10( K^2 x 43.3e-18 V^2/Hz / (2 x (1 MHz)^2) )

With the largest local gain at the window middle, 324 MHz/V (ss, band 0, build/work/qvco_ss), the bias network gives about -116.4 dBc/Hz at 1 MHz. That alone exceeds the -117 dBc/Hz that all low-frequency nodes together may take. The resistor with 80 kOhm considered in the design review gave -110.6 dBc/Hz. These figures are estimates by hand from 4kTR and the symmetry of the cores, and the pnoise bench's figure governs. That bench probes xvco.xcorei.vvar, xvco.xcoreq.vvar, vvar_ref and the four side nodes (xvco.xcorei.vvarp, and so on). The symmetry was checked once: moving the level of one core's wells by plus and minus 10 mV (ss, band 0, vtune 0.634 V, 24-cycle runs in build/work/qvco_k) moved the frequency by -167 MHz/V, half the local gain on vtune.

The side feeds carry most of it (27 of the 43.3e-18 V^2/Hz). A network that would reach about -120 dBc/Hz at the same gain was not built, because every corner would have had to be run again:

| element | now | proposed | effect |
|---|---|---|---|
| xrvp, xrvn | 5.2 kOhm | 2.6 kOhm | tank loading from about 2% to 4% |
| xrvar | 0.92 kOhm | 0.26 kOhm | none at the carrier, vvar sees no fundamental |
| xcf | 20 pF | 40 pF | filter corner 19 kHz |

## Loading and stress

The feed resistors load the tank by about 2% (5.2 kOhm seen through the coupling capacitor against about 165 ohm of tank on each side). Every varactor terminal stays within the 1.1 x vdd bound because the gate is at vtune and the nwell is tied to the channel terminals. The nwell to substrate junction is not a terminal of the kit's model and is carried as an estimated 40 fF on each side node.
