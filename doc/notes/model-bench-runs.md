# Model and relock bench failures

Each failure of the model and relock benches on the way to their first full runs is listed here with its cause and fix. None of them was a failure of the design.

| run | failure | cause | fix |
|---|---|---|---|
| model, tt, first run | stopped at 5280 MHz with no spur candidate | the channel's spur spacing is 80 MHz, f_ref/2, and the search stopped below f_ref/2 | the search includes f_ref/2, where the tone is taken at half its bin (test in tests/test_model_bench.py) |
| model, tt, build/work/model_tt (first start) | ngspice exited 1 on refbuf_noise.sp | the reference source of the buffer's .noise deck had no ac value | the source carries `ac 1` |
| model, ss, build/work/model_ss (first start) | pump_noise_both.sp found no operating point ("Transient op failed, timestep too small") | at ss and 105 C the bias block does not find its state from zero with the pump held on | every pump deck gets a .nodeset of the bias nodes from an operating point of the bias and PFD alone |
| model, tt and ss, second start (build/work/model_tt_timeout for tt) | both stopped by signoff's 40 minute time-out in the qvco phase-noise estimate, after every figure but the oscillator's share and the totals | the estimate runs two kicked transients and the .noise sets of lib/pnoise.py, about 20 minutes of wall time on the shared machine, on top of about 20 minutes of fit and model | the bench's minutes go to 80 in the work configuration and 60 in the proposed row |

The model bench was also too slow for its budget as first written. Each qvco run at 50 steps a cycle takes 73 CPU s at tt, and five tuning points in four bands plus the bracketing runs came to about 25 CPU minutes before the pnoise estimate. The bands at vmid are now run outward from code 4 only on the side that still lacks a band beyond the channel list, and each needed band got its window ends and vmid (three points, a parabola). The qvco runs later fell to about 24 s each at tt, and each needed band now gets five points (model-tuning-points note).
