# Bias start-up sense at -40 C

The start-up of the bias block senses the current of the diode-connected npn13G2 (xq1) with a second npn13G2 on the same base. Its collector current is copied by a PMOS mirror onto node x against a weak NMOS pull-down. While the core is dead, x is low and xst pulls the PMOS gate line down. Once xq1 conducts, x goes high, xst turns off and bias_ok rises. The diode current is sensed rather than the branch current, because a core that carries current only through its two 211 kohm resistors has none in xq1.

## Failure

The first pull-down was 0.5 um / 20 um. In a dc run of the block at tt -40 C with the outputs held at 0.6 V, x sat at 0.495 V, halfway up, because the cold pull-down drew about as much as the PMOS copy of the xq1 current could supply. The start-up device stayed partly on and the outputs gave 24.35 uA instead of about 22.4 uA.

## Fix

The pull-down was made 0.3 um / 40 um, about 1 uA. In the same run x sat at 1.15 V at -40 C and 1.18 V at 105 C, and the output current no longer depends on the start-up. A dc sweep of the supply from 0 to 1.3 V and back at ss -40 C, outputs held at 0.3 V, gave the same currents in both directions. bias_ok is high from 0.85 V, and the outputs sit at 19 uA from 1.0 V. Below 0.8 V the start-up device is on and the outputs overshoot, up to 67 uA at 0.75 V, while bias_ok is still low.
