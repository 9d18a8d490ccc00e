# Loop model

The loop model (model/loop.py) follows the synthesizer edge by edge, one reference period a call. The filter state is the C1 voltage, cpout and vtune, and between events it is solved exactly as a linear RC network. dx/dt = A x + B u holds with u constant in every segment, and A is diagonalised once for each filter mode (tracking, hold, cal). In modal coordinates every state then moves as exp(λt) z + (exp(λt) - 1)/λ β, with the limit t at the zero rate of the floating network. The varactors' capacitance is counted with C3 on vtune. The oscillator phase is the integral of f(vtune)/2 in MMD input cycles. Its rate is taken at six Gauss nodes of the segment, fitted by a polynomial and integrated in closed form, so the crossing of a division boundary is found by Newton steps on that polynomial. A segment that holds a crossing is cut at the fdiv edge, so the pump switches at the edge.

Events are the reference rising edge (up set), the falling edge (the new word placed on p), the fdiv edges (the word on p captured, dn set), the PFD reset (both cleared after the reset delay once both are set) and the window samples. The pump gives Icp while up is set and Icp at the measured down current while dn is set, and the offset sink is on whenever cp_en is. Each current is read from the measured table at the cpout level of the segment's start. The tuning curve of each band is a polynomial of degree up to three fitted to the measured points (a parabola through three, a least-squares cubic over five), continued as a straight line beyond the window.

## Interface

`Synthesizer(params, seed)` builds the model from a `Params` (model/params.py, `Params.load(path)` from TOML). `Synthesizer.cycle(controls)` advances from one reference rising edge to the next and returns `Outputs`.

| control | meaning in the model |
|---|---|
| vco_en | low stops the oscillator and holds the MMD. The phase restarts from zero |
| div_en, div_rst_n | either low holds the MMD with no fdiv edges |
| pfd_en | low holds both PFD flip-flops and both window flags in reset |
| cp_en | low tri-states the pump, the offset sink included |
| lf_hold | C1 is isolated and discharged by c1_leakage, and the keeper pulls cpout to C1 through keeper_conductance |
| lf_cal | cpout is tied to vmid through cal_resistance with C1 connected, so vtune and C1 settle to vmid. Overrides lf_hold |
| bank, icp, ioff | band of the tuning table, pump and offset codes |
| modulus | word placed on p at this cycle's falling reference edge |

| output | meaning |
|---|---|
| fdiv_edges | times of fdiv rising edges inside the cycle, from its reference edge (s) |
| win_up, win_dn | window flag registers at the end of the cycle |
| vt_low, vt_high | vtune below vt_low_trip or above vdd less vt_high_headroom |
| bias_ok | always set |
| vtune, f_out | at the end of the cycle. f_out is zero with vco_en low |
| vco_cycles, cpout, c1_voltage | oscillator cycles counted in the cycle, and the other filter nodes |

An fdiv edge captures the word on p at its own time. An edge before the falling edge therefore takes the previous cycle's word, as in the circuit. The MMD is released at the rising edge of the first cycle in which div_en, div_rst_n and vco_en are all set. Its first boundary comes W + K input cycles after the next input edge, where W is the word on p at release and K is release_latency, so the first fdiv edge lies between W + K and W + K + 1 input cycles after release, plus mmd_delay.

win_up samples up at the reference edge plus win_up_lead plus pfd_reset, and win_dn samples dn at the fdiv edge plus win_dn_lead plus pfd_reset. A flag is therefore set when the reference leads by more than win_up_lead or the divider leads by more than win_dn_lead.

`step_response(params, start, moduli, cycles)` gives the output frequency deviation of each reference cycle in Hz, noise-free. start is (vtune, C1 voltage, phase error) or the same with cpout added. The phase error is the time from the first reference edge to the first fdiv edge, positive when the reference leads. moduli[k] is the division started by the k-th fdiv edge, so cycles + 1 words are needed. Without cpout, the pump's ripple at a reference edge in integer-N lock near the start vtune is placed on cpout. The deviation is taken from 2 f_ref times the mean of the moduli used, unless channel_hz is given. `locked_state(params, bank, word)` gives the C1 voltage, cpout, vtune and fdiv lag of integer-N lock.

`Synthesizer.rest(cycles, controls)` carries a standby of whole reference periods in one exact step of the filter. It refuses controls with the oscillator, PFD or pump on, and a model with noise.

## Noise

Noise sources are seeded, one random stream for each source, so a run with one source on draws the same sequence for it as a run with all on. Each is white noise held constant over each segment, with a mean square of S / (2 T_seg) for a one-sided density S. The sources are:

| source | density | when |
|---|---|---|
| pump | pump_noise_on while up or dn is set, plus pump_noise_offset | cp_en |
| r1 | 4kT/R1 across R1 | not in hold |
| r3 | 4kT/R3 across R3 | always |
| vco | white FM from vco_noise_dbc at vco_noise_offset, added to the phase once a cycle | vco_en, when given |

The model bench leaves the vco source off and adds the QVCO estimate through the loop's transfer instead, because that estimate holds flicker as well as white FM.

The pump densities are taken at 1 MHz. Below about 100 kHz the pump's flicker noise is higher than this value and is left out, which makes the low end of the jitter band optimistic. The model gives an estimate from simulated sensitivities and device noise, because ngspice devices are silent in transient.

## Fitting at a corner

model/fit.py measures the blocks at the corner of the signoff environment. The model bench and the relock bench each run it in their own folder, and nothing is cached or shared between benches.

| quantity | run |
|---|---|
| bias operating point | the bias and PFD alone (`block_nodeset` of the loop deck), whose bias nodes are given as a .nodeset to every pump deck, because at ss and 105 C the pump decks find no operating point from zero |
| pump up, down and offset currents | ip/cp.sp fed from ip/bias.sp through kit buffers and inverters, into ip/lf.sp, with cpout held at 0.35 V, vmid and vdd - 0.35 V (operating points, icp code 2, ioff code 3) |
| pump noise | .noise with the sparse solver, input-referred to a test current into cpout, with the pump off, idle and with up and dn held. The differences give the densities |
| PFD reset | dn pulse width with the divider lagging 1.17 ns, PFD loaded by the pump and filter |
| reference buffer | a dc sweep of the reference pin through 75 ohm finds the level at which the PFD's internal refclk crosses vdd/2, and .noise there gives the input-referred density |
| tuning | the qvco bench's testbench at 50 steps a cycle: bands at vmid from code 4 outward until the channel list is bracketed, then the window ends (0.35 V and vdd - 0.35 V) in the band nearest each channel |

The model bench runs every band that a channel uses at five points (the window ends, vmid and the two points halfway between), so its cubic follows the varactors' C-V curve over the window. The relock bench keeps three points for its one band. A band whose five frequencies do not rise with vtune fails the fit. The filter elements keep their drawn values, and the resistor densities are 4kT/R at the corner temperature. The MMD delay and release latency keep their tt values from the mmd bench, and C1 leakage keeps the budget value (the relock bench takes its own from the droop bench). A band that is not measured gets a straight line through its vmid frequency at the mean slope. No channel is locked in it.

The reference buffer's edge jitter is the input-referred noise integrated up to 1/(2 t_r) for the 0.5 ns source edge, divided by that edge's slope (vdd / 0.5 ns). Only noise faster than the edge moves the crossing, so this bandwidth stands for the averaging over one edge.

## Model bench

benches/model.py fits the model and then, at every channel from 5180 to 5320 MHz in 20 MHz steps, takes the lock point in the band that the search at vmid would keep. After the fit it prints, for each band that a channel uses, the measured local gain of each span and how far the fitted cubic lies from the points (tuning_bandN_residual_mhz) and from each span's slope at the span's middle (tuning_bandN_gain_error_pct), and the worst of both over the bands (tuning_residual_mhz, tuning_gain_error_pct). At each lock point it prints the local gain and the open loop's crossover and phase margin from model/filter.py with the measured pump current. Each channel is run for 3000 settling cycles and a record of 32768 cycles with the modulator of model/mash.py, which tests/test_mash.py holds equal to rtl/mash.sv. The output phase is sampled at the reference edges. The fractional spur is the largest bin at a multiple of the channel's spur spacing (f_ref times the fraction reduced to lowest terms) in a Hann-windowed record of the noise-free run. The bin holds the noise in it as well, so the figure is an upper bound.

Jitter is integrated from 10 kHz to 20 MHz at the channels of highest and lowest local gain and at the worst spur. The sources are taken separately and added in quadrature:

| source | how |
|---|---|
| mash | the noise-free record, Hann segments of 16384 cycles |
| pump, r1, r3 | the model with that source alone, less the modulator in quadrature |
| vco | the QVCO estimate of the pnoise bench (benches/pnoise.py: impulse sensitivity and .noise) at vmid in the band of the highest-gain channel, every group except vtune and low-frequency nodes, through 1/(1 + G) |
| refbuf | white edge jitter of the reference buffer, counted twice for the divider-side twin with the same load, flat to f_ref/2 and through G/(1 + G) |

G is the continuous-time open loop at the channel's lock point with the measured gain and pump current. The vtune group of the QVCO estimate is left out because the model carries the filter's own resistors and the pump. The bench also prints jitter_loop_NNNN_ps, the model with the three device sources together, as a check on the quadrature sum. jitter_ps is the largest total over the three channels. Both jitter and spur are estimates from simulated sensitivities and device noise, because ngspice devices are silent in transient.

`python3 benches/model.py loop` runs everything except the QVCO estimate and prints no total jitter. `python3 benches/model.py plot RUN LOG...` draws doc/plots/jitter_by_source.png from the printed figures of complete runs, with RUN, the run that printed them, in its title. The committed plot is drawn from the model bench's logs at tt, ss and ff of the CI run of 6c3cfbf, the runs of the README's table.

## Results

The runs below were made with `signoff sim` of a work configuration holding the bench, on the uncommitted working tree over commit bfc48da. The pump schematic changed twice during them, so each run names the digest of its netlist as the bench prints it (comment lines left out). 3b75f6f99b20 holds a pump with thick-oxide mirrors, and f2a7ff1065fc the pump as it stands now. The QVCO is the same in both. Only the ss run is complete. The tt run was stopped by the 40 minute time-out in the QVCO estimate, and ff was run without that estimate (bench mode `loop`) because a full run could not finish in the time left, so neither has a total jitter.

| corner | run folder | netlist | mode | CPU (s) |
|---|---|---|---|---|
| ss | build/work/model_ss | 3b75f6f99b20 | model, complete | 1526 (fit 230, model 483, QVCO estimate 813) |
| tt | build/work/model_tt_timeout | f2a7ff1065fc | model, stopped in the QVCO estimate | not printed |
| ff | build/work/model_ff_loop | f2a7ff1065fc | loop, no QVCO estimate | 854 (fit 373, model 482) |

### Loop at each channel's lock point

| corner | pfd reset (ps) | pump up at vmid (uA) | local gain (MHz/V) | bandwidth (MHz) | least margin (deg) |
|---|---|---|---|---|---|
| tt | 441.8 | 206.71 | 234.0 to 259.1 | 0.852 to 0.914 | 51.62 (5240 MHz) |
| ss | 619.9 | 175.77 | 274.5 to 291.6 | 0.854 to 0.879 | 51.63 (5240 MHz) |
| ff | 326.9 | 241.95 | 211.7 to 247.5 | 0.901 to 1.002 | 51.83 (5180 MHz) |

The gain spread over the channel list is at most 1.17 (ff), and the margin stays within 0.4 deg over all channels and corners. The crossover lies 0 to 15% below the specification's 1 MHz loop bandwidth. No row reads it.

### Fractional spur

| corner | worst (dBc) | channel (MHz) | at highest gain (dBc) | at lowest gain (dBc) |
|---|---|---|---|---|
| tt | -73.88 | 5260 | -79.29 (5300 MHz) | -87.51 (5180 MHz) |
| ss | -74.13 | 5260 | -81.98 (5320 MHz) | -87.50 (5180 MHz) |
| ff | -73.49 | 5260 | -80.64 (5320 MHz) | -87.01 (5180 MHz) |

### Jitter

At ss the QVCO estimate was made in band 1 at vmid. Its groups other than vtune give -103.97 dBc/Hz at 1 MHz.

| source (ps rms) | ss 5180 MHz | ss 5260 MHz | ss 5320 MHz | ff 5180 MHz | ff 5260 MHz | ff 5320 MHz |
|---|---|---|---|---|---|---|
| mash | 0.2571 | 0.2899 | 0.1650 | 0.2736 | 0.3131 | 0.1941 |
| pump | 1.0105 | 1.0351 | 1.0600 | 0.8361 | 0.8361 | 0.8779 |
| r1 | 0.1072 | 0.1078 | 0.1054 | 0.0628 | 0.0631 | 0.0631 |
| r3 | 0.1717 | 0.1758 | 0.1777 | 0.1005 | 0.1046 | 0.1059 |
| vco | 0.4467 | 0.4351 | 0.4277 | not run | not run | not run |
| refbuf | 0.0443 | 0.0446 | 0.0448 | 0.0224 | 0.0227 | 0.0236 |
| total | 1.1531 | 1.1787 | 1.1741 | none | none | none |
| model with pump, r1 and r3 together | 1.0668 | 1.0930 | 1.0772 | 0.8566 | 0.8994 | 0.8657 |

model.jitter_ps at ss is 1.1787 ps (5260 MHz, the worst spur), against 1.5 ps. The pump is the largest source, about four times the architecture's 0.25 ps for pump and resistors together. Its measured noise at 1 MHz is 29.4 pA/rtHz while a source is on and 11.8 pA/rtHz from the offset sink alone (ss). The modulator and device shares added in quadrature are within 5% of the model run with the three device sources together. Before its time-out, tt reached 0.919 to 0.945 ps with the three device sources and the modulator. The plot of that run was since redrawn from a later run (see above).
