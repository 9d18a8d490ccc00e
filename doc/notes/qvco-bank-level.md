# QVCO bank switch levels

Each bank unit is a pair of 44 fF cap_cmim from the tank nodes to the ends of a 24 um sg13_lv_nmos switch, whose ends are biased through 5 kOhm rppd from a level line (off0 to off2). The line is driven by a small inverter from the bank bit: 0 V when the bit is set, so the closed switch has the full vdd on its gate, and vbank_off (vdd/2 from the divider described in the note QVCO varactor bias) when the bit is clear. The inverter's PMOS has its source and nwell at vbank_off and carries no DC current.

## Off-state level

The first design pulled the switch ends of a clear bit to vdd through the inverted bit. An open switch then sat at vdd with the swing coupled through the unit capacitor on top (about 0.45 V), so gate to drain and drain to bulk saw about 1.65 V, 1.37 x vdd. At vdd/2 the same swing runs from about 0.15 V to 1.05 V. The gate at 0 V stays below the source by more than a threshold at the lowest point, so the switch stays open, and no junction is forward biased.

## Terminal voltages

The qvco bench takes every sg13_lv_nmos and sg13_lv_pmos under the qvco instance (87 devices in both cores and the level logic), reads all four terminals over the measured cycles of every run, and prints the largest terminal-to-terminal voltage as worst_terminal_v and its ratio to the corner's vdd as oxide_ratio. A note line names the device and the terminal pair.

The results by corner are in the table of the note QVCO tuning range. At every corner the worst device is a closed bank switch, gate to drain, with its gate at vdd and its drain swinging a little below 0 V (1.279 V at ff, 1.015 x vdd). Every other device, the open switches included, stays below that.

## Noise of the off level

In band 0 every bit is clear and each off line hangs on vbank_off through the inverter's PMOS, which carries no DC current and has only vbank_off less a threshold of gate drive. Its channel noise and the noise of the vbank_off divider (1 pF, corner near 6 MHz) reached the switch ends unfiltered and set -105.5 dBc/Hz at 1 MHz at ss (pnoise-row-attempts note). Each off line now has 10 pF to vss, the PMOS is 4 um wide, and vbank_off holds 40 pF. A line that switches from 0 V back to the off level then shares charge with vbank_off, by hand estimate about 0.12 V of dip that recovers through the divider in about 1 us, well inside a 1024-cycle count of the bank search. The recovery was not simulated.
