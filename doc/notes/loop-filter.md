# Loop filter from the measured oscillator gain

The filter was first drawn with the plan's starting values (R1 4.5 k, C1 125 pF, C2 10 pF, R3 10 k, C3 2 pF), which assume 230 MHz/V. The lf bench with those values and the plan's gain gave a 0.85 to 0.95 MHz crossover and only 43 to 47 deg of margin over the corners, because C2 at 10 pF sits too close to C1's zero and the varactors add to C3.

## First recomputation

The qvco bench at tt measured band 3 from 5.157 GHz at vtune 0.35 V to 5.289 GHz at 0.85 V, 262 MHz/V, and the filter was recomputed for that gain (R1 4.06 k, C1 111 pF, C2 5.78 pF, R3 9.73 k, C3 2.29 pF). The oscillator fit of the loop bench then showed that the window average is the wrong figure. The tuning curve is steep at the bottom of the window and flat at the top, and the loop sees only the slope at its lock point: 361 MHz/V between 0.45 V and 0.75 V in band 3 (provisional oscillator, tt), and 405 MHz/V between 0.40 V and 0.55 V with the final one, where 5240 MHz locks at 0.46 V.

## Values drawn

5240 MHz is held at mid-window by band 4, where the search at vmid would also land: the fit between 0.55 V and 0.70 V gave 290 MHz/V and a lock point of 0.633 V (tt, final oscillator). The pump bench gave 202.5 uA at code 2, and an ac run of the oscillator at its operating point put 0.67 pF of varactor on vtune. The values come from `model/filter.py` for 1 MHz and 52 deg, with T3 = 0.3 T1:

```
python3 -c "from model import filter as f; print(f.design(290e6, 202.5e-6, 32.75, 1e6, 52, 0.3))"
```

| element | value | drawn |
|---|---|---|
| R1 | 3.67 k | 3.53 k, the hold switch pair (124 ohm at tt) makes up the rest |
| C1 | 123 pF | 123 pF |
| C2 | 6.40 pF | 6.30 pF, the pump's drains and wire make up the rest |
| R3 | 8.79 k | 8.79 k |
| C3 | 2.54 pF | 1.81 pF, the varactors and wire make up the rest |

With these values the open loop crosses at 0.73 MHz with 50.6 deg at 200 MHz/V, 1.0 MHz with 52 deg at 290 MHz/V and 1.33 MHz with 50.7 deg at 405 MHz/V. The lf bench prints the crossover and margin from its own ac run at this design point (202.5 uA, 290 MHz/V, N = 32.75) as design_bw_mhz_at_290 and design_pm_deg_at_290. They are design figures at the drawn point, not the loop's bandwidth at a measured gain.

| corner | design_bw_mhz_at_290 | design_pm_deg_at_290 |
|---|---|---|
| tt | 0.995 | 50.7 |
| ss | 1.073 | 49.6 |
| ff | 0.931 | 49.2 |

These come from `signoff sim signoff/driqo.toml lf --corner CORNER` on the schematic with the switch pair in place (run folders build/work/lfspur_lf3_tt, _ss and _ff).

The pump's icp code is left at its default in every run here. Trimming it against the measured gain at each band is left to the logic.

## Gain at the current oscillator

The spur bench measures the oscillator's local gain in the same command. At tt (run folder build/work/lfspur_spur_tt) 5240 MHz now locks in band 4 at 0.747 V, where the gain is 213 MHz/V, and the gain is 199 MHz/V at 0.45 V and 225 MHz/V at 0.60 V. That is well below the 290 MHz/V for which the filter was drawn, and by the design figures above the loop would cross near 0.75 MHz at the default icp code. The filter has not been recomputed for it, because the oscillator is still changing.
