# div2 latch gain

## Symptom

The first cut of the divider had 330 Ohm rppd loads, 1.1 to 1.6 mA in each latch, data pairs of 16 um and latch pairs of 20 um. Driven by 0.4 V peak differential from the tank-like source, its outputs moved by only 0.1 V and ran at 3.3 to 4.5 GHz instead of half the input, at tt and ss for both 4.7 and 5.9 GHz. Only ff at 5.9 GHz divided. The same cut divided at tt with 0.8 V at 5.3 GHz. Raising the loads to 460 and 500 Ohm was not enough: at 4.7 GHz the outputs still ran at 3.1 to 3.7 GHz with 0.25 to 0.4 V of clock.

## Cause

The pairs ran at 70 to 100 uA/um, where gm/Id of the SG13G2 low-voltage NMOS at l = 0.13 um is only 5 to 6 per volt. With 0.4 V of swing the latch gain gm R at balance was near 1.1. The master-slave ring then ran near 4 GHz at its output, far above the 2.35 to 2.95 GHz it must follow, and a small clock could neither pull it nor make the latches regenerate.

## Fix

Each latch now carries about 0.9 mA into 760 Ohm loads, with data pairs of 24 um and latch pairs of 16 um at 20 to 30 uA/um (gm/Id near 10 per volt, latch gain near 3). With no clock the output free-runs at 2.3 to 3.0 GHz into the first mmd cell (2.5 to 3.2 GHz into 15 fF) over the corners and crossings, so the 4.7 to 5.9 GHz input lies close to twice that frequency. The loads were set at 760 Ohm rather than 690 Ohm because 690 Ohm needed 0.3 V at 4.7 GHz in the ss transistor and bcs passive crossing, while 830 Ohm stopped dividing 0.1 V at 5.9 GHz in the cold crossings.

## Runs

Plain ngspice on the divider alone with the tank-like source and 15 fF loads, output frequency over 10 cycles, at tt, ss and ff, 4.7 and 5.9 GHz, 0.25, 0.4 and 1.0 V. The final figures come from the div2 testbench (`signoff sim signoff/driqo.toml div2 --corner tt`, ss, ff).
