# CI time

CI must end within 120 minutes on 8 cores. The CI run of 6c3cfbf (`bash .ci/run` on a clean clone) took 7126 s, 74 s under that bound, which leaves no margin for a slower host. One simulator of another run (the pnoise bench at ff, build/work/pn_ff) shared the host for the first 8 minutes of it; nothing else ran beside it.

## Where the time goes

signoff starts one run a bench and corner (or sample) on a pool of 8, in the order of the rows of the limits file, and the loop bench runs two simulators at once. Start and end are the minutes after the CI start at which signoff wrote each run's command and its last log line in that run; CPU is what each bench printed.

| bench | start, tt to ff (min) | end, tt to ff (min) | CPU a corner (min) | plan's CPU a corner (min) |
|---|---|---|---|---|
| qvco | 0 | 22 to 29 | 21.5 to 28.7 | 15 |
| quad, corners | 16 to 17 | 51 to 55 | 34.5 to 38.3 | not given |
| quad, 20 samples at tt | 0 to 51 | | 3.8 to 4.7 a sample | 3 a sample |
| pnoise | 17 to 22 | 47 to 63 | 41.2 to 45.7 | 15 |
| model | 28 to 51 | 63 to 86 | 34.0 to 36.6 | 25 |
| relock | 51 to 61 | 63 to 72 | 9.7 to 11.6 | 5 |
| spur | 63 | 77 to 82 | 13.3 to 18.7 | 5 |
| power | 65 | 83 | 11.7 | 5 |
| mmd | 65 to 72 | 106 to 118 | no figure; 39 to 45 minutes of wall time, one transient | 5 |
| loop | 77 to 82 | 114 to 118 | 46.3 to 54.7 | 35 to 50 |

The sum is about 950 CPU minutes against the plan's 400 (architecture, Benches and runs), and the end is set by the last benches in the row order: the mmd and loop benches start after about 65 and 77 minutes and end together at 118. The pnoise bench grew the most in this change: it went from about 27 to about 44 CPU minutes a corner with its period run and check kicks (pnoise-kick-placement note), and the model bench, which runs the same estimate in one band, from about 27 to about 35.

## What would shorten it

Not done in this change, and each needs its own run:

- The mmd bench: one 768 ns transient a corner at 8.5 ps steps, eight times the plan. The walk and the releases are independent and could run as two decks side by side, which shortens its wall time but not its CPU.
- The pnoise and model benches: their kicked transients take about 8 CPU minutes each, two a band. The model bench repeats the estimate of one band, the same deck as the pnoise bench's band 0 at ss.
- The quad bench's corner runs, about 36 CPU minutes a corner at 200 steps a cycle.

No row, sample count, step or settling length was changed to make time.
