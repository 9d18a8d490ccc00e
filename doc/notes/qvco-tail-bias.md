# QVCO tail bias

Each core's two tail transistors (xt1, xt2) take their DC gate level from vbtail_f through their own 0.92 kOhm rppd (xrb1, xrb2), and the swing of the other core through 152 fF. vbtail_f is the bias diode's node vbtail filtered inside the QVCO by 207 kOhm rppd (xrtf) and a 40 pF cap_cmim (xctf), a corner near 19 kHz. In standby the tail gates stay at their level, and a footer NMOS under both tails of each core (xoff1, 120 um / 0.13 um) cuts the current. The footer is driven from en through two inverters (enb, then on).

| element | value | role |
|---|---|---|
| xrtf, xctf | 207 kOhm, 40 pF | filter on the bias diode node |
| xrb1, xrb2 | 0.92 kOhm each | feed from vbtail_f to each tail gate |
| xoff1 | 120 um / 0.13 um, about 5 Ohm | footer, off in standby |
| xonp, xonn | 4 um and 2 um | inverter driving both footers |

## Cause

The first design fed each tail gate from vbtail through 10 kOhm and held the tails off by pulling the gates to vss. The tail gate sets the tail current and so the swing, and the swing moves the frequency through the varactors. Moving all four tail gates together by plus and minus 10 mV gave -305 MHz/V (tt, band 3, vtune 0.527 V, 54-cycle runs in build/work/qvco_k, on the varactor design before this change). In a reduced .noise deck at the operating point (bias block, bias diode, one 10 kOhm feed and 230 fF of gate node, tt models at 105 C), vbtail carries 48 nV/rtHz at 1 MHz, most of it flicker of the 1 um / 0.13 um diode and the bias mirror, and each 10 kOhm feed adds 14.4 nV/rtHz. With L(fm) = (K vn)^2 / (2 fm^2), the vbtail noise alone gives about -100 dBc/Hz at 1 MHz, against the -117 dBc/Hz that all low-frequency nodes together may take (Driqo architecture, Budgets). Runs of the pnoise method on the landed design gave -105.4 dBc/Hz for the same network.

## Fix

The filter takes the diode and mirror noise out at the tail gates, and the small feeds keep each gate's own resistor noise low. The same reduced deck with the new network gives 1.5 nV/rtHz at vbtail_f at 1 MHz, common to all four gates, and 4.7 nV/rtHz at each gate. With -305 MHz/V for the four gates together and a quarter of it for each gate, this is about -124.6 dBc/Hz at 1 MHz. At ss (band 0, vtune 0.634 V, 24-cycle runs in build/work/qvco_k, this design) the four gates together give -493 MHz/V, and the same densities give about -120.5 dBc/Hz, of which the feeds make -122.1 and vbtail_f -125.5. These figures are hand estimates from that deck and the two measured sensitivities, with densities taken at tt models. The phase noise figure is the pnoise bench's, which probes the tail gates on the design as it stands.

Together with the varactor bias network (about -116.4 dBc/Hz at ss, note on the QVCO varactor bias) the low-frequency nodes come to about -115 dBc/Hz by these estimates, short of -117. A smaller feed would lower the tail share, but it also advances the tail drive further (about 23 degrees at 0.3 kOhm) and needs the mode selection checked again at every corner, so it was not tried.

The 0.92 kOhm feed advances the tail gate drive by about 7 degrees at 5.25 GHz (its conductance over omega is 33 fF against about 230 fF at the gate), where 10 kOhm gave under 1 degree. The qvco bench's Q kicks check the mode at every band edge and corner.

## Standby and start-up

The gates are not pulled low in standby because the filter cannot recover quickly. Discharged gates would take vbtail_f down with them, and the filter needs 8.3 us for each time constant. Recharging four gates of about 0.23 pF each from 40 pF would also drop vbtail_f by about 13 mV (4 MHz at -305 MHz/V), which would decay over 8 us while the loop relocks. With the footer the gates hold their level, so the oscillator should restart at its locked current. Standby and wake were not simulated with this design.

At power-up vbtail_f needs about 40 us (five time constants) to settle after the bias block is up. The bank search must not start earlier, or its first counts are taken at a low tail current.

The footer drops 10 to 28 mV over the cycle (tt, band 3, vtune 0.6 V). The differential amplitude at tt, band 3, fell from about 1.07 V (vtune 0.527 V, before the change) to 1.00 V (vtune 0.6 V, after it), and the QVCO's supply from 9.3 to 8.7 mW. The qvco testbench ended every run I leading at tt, ss and ff (results in the note QVCO tuning range).
