# Loop bench: failures met while closing the loop

## Two Icarus images in one ngspice run

The first settling deck gave the behavioural divider its own d_cosim instance beside the modulator's. ngspice stopped at once with "This VVP simulation has already run and can not be reused" (stand-in deck, tt). Icarus can run only one image in a process, so the settling run now compiles one image, benches/loop/settle_top.sv, which holds the loop logic and the behavioural divider together.

## A delay inside the Icarus image

The behavioural divider's delay was first an `assign #` inside that image. The settling run then stopped at 94 ns with "time reversal ... in Icarus Shim VPI" and "XSPICE time is behind vtime", because Icarus had already run ahead to the delayed event when ngspice rejected a step and went back. The delay is now the d_cosim output delay, which XSPICE schedules itself, and it is larger than the settling run's largest step of 50 ps.

## Reference phase of the preset

The first settling run reported a start phase error of 0.045 ns against the 0.2 ns asked. The bench placed the reference source's start where the reference edge should be, but the pin crosses mid-supply half of its 0.3 ns rise, plus the source's rc, later. The source now starts 0.155 ns early, and the next run measured 0.1999 ns.

## Capture latency in the locked run

The first ten-cycle run on transistors (tt, provisional oscillator) reported count_errors = 5. The lengths read 16, 16, 16, 17, 16, 17, 16, 16, 16, 18 against an expected 16, 16, 16, 16, 17, 16, 17, 16, 16, 16, which is the same sequence one division late. The bench had assumed that the word taken at an fdiv edge sets the division after next, but the MMD's capture register takes the word at the fdiv edge and applies it to the division that starts at that edge, as the mmd bench also shows. With that latency the same record gives no wrong cycle.

## Start of the locked run

The same run began 1.09 ns away from the locked phase. The reference had been placed from a guess of 16.5 input periods and 0.5 ns of divider delay from release to the first fdiv edge, while the divider counted 15 edges and added 0.29 ns. The oscillator fit now releases the real MMD at modulus 16 and measures both numbers at the corner, and the locked run's reference is placed from them, within half an input period.
