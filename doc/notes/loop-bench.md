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

## Varactor capacitance at the corners

The settling run carries the varactors' capacitance on vtune as a square cap_cmim, sized from the charge that vtune takes through its 1 kohm in the fit run. The first sizing used the typical area density of 1.5 fF/um2 at every corner. The kit scales that density by 1.1 at ss (cap_wcs) and 0.9 at ff (cap_bcs), so the capacitor would have been 10% off the measured value there. The density is now read from the capacitor section that the corner's header selects (`lib/loop_measure.cmim_density`), and a header with no capacitor section or an unknown one fails the run.

## The power bench and benches/model.py

benches/power.py imports the loop bench, which imports the modulator model from model/. Run as a script, its own folder comes first on the path, and benches/model.py then shadows the model folder, which has no `__init__.py`, so the import stopped with a circular import. The script now drops its own folder from the front of the path before that import.

## The bench at ss stopped at its time limit

The first loop bench at ss (build/work/loop_ss) was run with DRIQO_LOOP_JOBS=1, so that the fit, the locked run, the settling run and the model's block runs went one after the other, on a machine where other work kept the load near twice the number of cores and each simulator got about half a core. signoff stopped the bench at its 90 minute limit, which is wall time, during the settling run, and the bench printed nothing after its fit. The fit and the locked run had finished, and their records were measured afterwards with DRIQO_LOOP_REREAD=1, which rebuilds every deck, requires it to equal the one on disk and measures the record without simulating. The settling run at ss has no record. The bench now prints the settling figures as soon as that run ends and runs it first when the runs go one after the other. In CI the two runs go side by side, which at tt took 68 minutes of wall time on the same loaded machine (3241 CPU s in all).
