# MMD CML latches at 1.14 V

## Stacking window

The first and second 2/3 cells are CML latches with the clock pair under the data pair and a mirrored tail below both. At 1.14 V this leaves a narrow window for the clock common mode. Too low, and the tail falls into triode and the current drops. Too high, and the clock pair loses its drain-source voltage because the data pair source sits only one gate-source drop below vdd.

The window was measured on the first cell alone, divide-by-2, with an ideal 2.95 GHz sine of 0.14 V amplitude per side on the clock pair and the clock common mode swept in 50 mV steps (5 ns per point). The output swing stayed near full in these ranges:

| corner | working clock common mode |
|---|---|
| ss, 1.14 V, 105 C | 0.65 to 0.90 V |
| tt, 1.2 V, 27 C | 0.60 to 1.00 V |
| ff, 1.26 V, -40 C | 0.55 to 1.00 V |

The first cell's clock is therefore AC coupled through cap_cmim and biased 0.34 V below vdd from a 20 uA mirror into an rppd, which lands inside the window at all three corners. The second cell is clocked through a CML buffer whose common resistor shifts its output down for the same reason.

## Failures met on the way

With the cross-coupled pair at 2.5 um against a 4 um data pair, the first cell sat near its balance point (its two outputs within 80 mV of each other) in a 30 ns transient at modulus 16 and tt, and gave no output. Equal widths in the data and hold pairs fixed it.

In the same kind of sweep at 1.475 GHz, a second cell built from 2 um devices at 80 uA reached only 0.16 V of swing at tt and failed at ss at every common mode, while 4 um devices at the same current gave 0.28 V at tt. Every CML device in the divider is now at least 4 um wide.

The series branch of an AND latch degenerates its upper device, so a small CML swing at its input steers the tail only partly. A DC operating point at ss with 0.3 V on the upper input and 160 uA gave 0.41 V of output with equal 4 um devices, and 0.55 V with the upper device at 6 um and the lower at 12 um. The lower device is therefore always driven by a CMOS level or a wide CML swing, and the upper device is 1.5 times the data width. The lower one is twice the data width (see the note on end-of-cycle timing for why not three times).
