# Phase noise kick placement

The pnoise testbench places its charge kicks at new points of the oscillator cycle and fits each group's shifts with a Fourier series to the third harmonic (note QVCO phase noise estimate, Impulse sensitivity). The kicks are now placed by the period of a free-running run, and a group whose kicks leave part of the cycle uncovered, or whose kicks of twice the charge depart from the fit, fails the testbench with no figure.

## Failure at ff

In the sign-off run of 7655288 the testbench printed -84.95 dBc/Hz at ff, all of it from the coupling group in band 7, where the coupling gates' gamma_rms read 69.1 against 0.39 at ss. The two kicked transients of band 7 at ff were repeated on the same testbench and netlist (run folder build/work/dbg_ff, ip/qvco.sp md5 d529b656, 542 CPU seconds) and gave the same 69.08.

The kicks were placed by the band's nominal frequency, 5.4 GHz less 60 MHz a band, which is 4.98 GHz for band 7. At ff band 7 runs at 5.124 GHz, 2.9% faster. A group's kicks are 12 cycles apart (three groups in turn, 4 cycles each), so each kick landed 0.35 of a cycle further on than planned, and with the golden-ratio step of 0.618 cycles the gate kicks moved back by about 0.03 cycles each time. The eight gate kicks fell within 1.3 rad, a fifth of the cycle. The seven terms of the fit were left almost free over the rest of the cycle, and the fitted ISF swung to 69 rms. The shifts themselves were ordinary (gamma from 0.34 to 0.86 across those 1.3 rad, rising smoothly with the phase), so the fault was in the placement and the fit, not in the circuit's response. Eight kicks for seven terms left the residual check one degree of freedom, so it read 0.004 and passed. The tail group's kicks left 0.29 of the cycle uncovered in the same run, and its figure (0.076) was only luckily near the other corners'.

## Fix

A free-running transient of the same deck without kicks, 28 nominal cycles long, gives the period over its last four cycles, just after the point where the first kick will fall (cycle 20). The kicks and probes are placed by that period. The frequency drifts on by about 0.1% over the kicks at ff in band 7, which moves a group's kick by about 0.01 cycles from the plan, and each kick's phase is still taken from the kicked run's own crossings.

## Checks

Each group's fit must pass two checks, or the testbench stops with the group's name and no figure. The model bench takes its oscillator noise through the same code, so it fails too.

| check | bound | reason |
|---|---|---|
| largest part of the cycle with no fitted kick | 0.25 cycles | golden-ratio steps give 0.146 cycles for 8 to 12 kicks, the failed gate kicks left 0.79 |
| largest departure of a check kick (twice the charge, at a new point of the cycle) from the fit | 0.1 of the rms sensitivity | see below |

The testbench takes half the difference of two runs kicked with opposite signs, so even orders of the response cancel and the leading error of a response a1 q + a3 q^3 is a3 q^2. A kick of twice the charge departs from the fit by 3 a3 q^2, so a departure of 0.1 of the rms sensitivity keeps the fitted kicks within about 3%, 0.3 dB in L. The departure also holds the fit's error between its own kicks, so a fit that does not hold over the cycle fails the same bound. Each group has three check kicks, after all fitted kicks so that a large response cannot disturb them. The tank group went from 16 fitted kicks to 12 and the gate group from 8 to 10, so the transient grew from 36 kicks to 43.

Kicks of both signs alone cannot make the check. Each sign's own shift needs a free-running reference, and in the repeated run at ff the free-running frequency moved from 5.1295 GHz at cycle 16 to 5.1224 GHz at cycle 256, about 7 MHz. Against the grid of the cycles before the first kick, that drift adds more phase between two kicks than a gate kick's own step (about 1 mrad), so no bound on the sign's difference could be set.

## Runs
