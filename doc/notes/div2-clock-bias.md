# div2 and lobuf clock bias

## Symptom

With the clock gates tied straight to the tank nodes and 0.4 V of clock, the divider's tails sat at 0.03 to 0.04 V. At tt the latch current fell to about half and the output swing at 0.4 V of clock was 0.25 V. At ss (1.14 V, 105 C) the supply current fell to 0.67 mA, the outputs moved by 0.05 to 0.13 V, and at 5.9 GHz the output ran at 2.6 GHz instead of 2.95 GHz. The buffer showed the same problem: its tail sat at 0.09 V at ss, the current fell from 3.1 to 2.0 mA, and the swing into the mixer fell to 0.38 V.

## Cause

The QVCO tanks sit near vdd/2, and the SG13G2 low-voltage NMOS needs about 0.7 V of gate drive at these current densities. Under the load, the data pair and the clock pair, no headroom is left for the tail.

## Fix

Both blocks take the tank through a cap_cmim of about four times their gate load and bias the gates from a replica. The replica is one input device at the same current density, stacked on an rppd resistor that sets the tail voltage, and fed with 40 uA from a PMOS copy of the bias mirror. The tails now sit at 0.08 to 0.16 V in the divider and 0.18 to 0.25 V in the buffer. The coupling caps cost some swing: the gates see 0.78 (divider) and 0.76 (buffer) of the tank's peak-to-peak voltage at tt.

## Runs

Plain ngspice with the coupling caps replaced by 1 Ohm and the gate resistors removed, the tank-like source of the testbenches, tt and ss, 4.7 to 5.9 GHz, 0.4 and 1.0 V peak differential for the divider, 0.6 V at 5.38 GHz for the buffer.
