# Pump leakage in tri-state

With en low the steering switches point both currents into the dummy branch, which the buffer holds at the output voltage, so they see almost no voltage. The offset sink is cut by its series switches, which see the whole output voltage.

## Failure

With thin-oxide switches (2 um / 0.13 um) the cp bench measured a 10 nA sink at the output in tri-state at ff, 105 C and 1.14 V, almost all of it through the two offset switches. Switches of 4 um / 0.4 um raised it to 160 nA. The thin-oxide NMOS of this kit has a lower threshold at longer channels: a 1 um wide device with 0.6 V on its drain and its gate at 0 V leaked 2.2 nA at l=0.13u and 16 nA at l=0.4u at ff and 105 C.

## Fix

The offset switches are thick-oxide NMOS (8 um / 0.45 um), driven from the full supply. The same run gave 0.04 nA at ff, 105 C and 1.14 V, and 0.25 nA at ss, 105 C. Their wider channel keeps the drop close to that of the steering switch, and the offset at code 3 came to 18.4 to 18.7% of Icp over the corners against 18.75% by design.
