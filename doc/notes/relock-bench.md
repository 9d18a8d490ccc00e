# Relock bench

The relock bench (benches/relock.py) puts the loop model through 1 ms of standby and a wake at each corner and prints the time to come back within 50 kHz as relock_us. Three runs feed it, all in the bench's own folder:

| step | run |
|---|---|
| C1 droop | `c1_droop_mv` of benches/droop.py, the filter held for 1 ms at 105 C and 1.14 V at the corner's process with the keeper offset forced to three sigma of either sign. The largest magnitude is kept |
| release | `release_latency` of benches/mmd.py, the MMD on transistors at the corner, released over its input cycle (see Release latency) |
| fit | model/fit.py without the noise runs: pump currents, PFD reset, and the tuning of the band that the search keeps for 5260 MHz at the window ends and vmid |
| model | the cases below, noise-free |

## Cases

Two lock points are taken in that band, 12 mV inside each comparator trip (vt_low_trip + 12 mV and vdd - vt_high_headroom - 12 mV), so that a droop of the full 10 mV budget cannot trip a comparator. Each is rounded to the nearest fraction word. The model locks for 3000 cycles with the modulator of model/mash.py and is then followed for 512 more, each of which is a possible standby entry. Four kept modulator states are taken from them: the largest and smallest lag that the next fdiv edge would have, and the largest and smallest remainder that the first word's truncation drops. Each of these eight states is run with the droop applied both ways, so every corner has 16 cases and relock_us is the longest.

The C1 droop enters as a leakage current that moves C1 by exactly the droop over the standby. The standby itself is carried in one exact filter step (`Synthesizer.rest`).

## Wake sequence

The bench writes the architecture's sequence as controls of the model. It does not run the RTL under cocotb.

| reference cycles | controls |
|---|---|
| 1 | pump and PFD off, pair open, modulator frozen |
| 1 ms less one cycle | oscillator, dividers, pump and PFD off, pair open |
| 16 | oscillator on, MMD held with the first word on p, pair open |
| 1 | MMD released, pair closed, the kept word on p |
| 1600 | PFD and pump on, modulator running from its kept state |

The first word is floor(N + (lag - mmd_delay) f_in) less the logic's release latency. N is the channel's ratio, f_in the MMD input frequency and lag the model's own prediction of the next fdiv edge's lag at standby entry. The RTL computes the same length from the Ioff code and its modulator phase register, so the bench does not test that arithmetic. The PFD and pump come on at the falling edge after release in the architecture. The model switches them at the next rising edge, which leaves out the offset current over the second half of the release cycle (0.12 pC). The oscillator restarts at the same phase at every wake and has no amplitude start-up, and the MMD delay keeps its design value, which cancels between the locked lag and the first word.

## Release latency

The logic subtracts one constant, RELEASE_LATENCY (3, the value the mmd bench measured at tt), from the first word. The MMD's own latency is the whole input cycles from the rise of rst_n to the first fdiv edge beyond the presented word, and it holds the CMOS delays of the release buffer and the fdiv path, so it moves with the process (4 at ss and 2 at ff in the runs of the mmd-release note). A wake at such a corner lands one input cycle late or early, and the bench must show what that costs.

The bench therefore measures the latency on transistors in the same command. It runs the mmd bench's deck with the modulus walk left out: en, a release with 16 presented, then six releases with 13 to 18 presented, spread evenly over the input cycle, on div2 and the mmd bench's tank at the corner. The lower count of the staircase is printed as release_latency_cycles and its step as release_step_phase. A division of the wrong length in that run fails the bench, because a latency read from a faulty release means nothing. The model's MMD then releases with the measured latency, while the first word keeps the logic's constant (printed as logic_release_latency_cycles), so the landing error of a corner whose latency differs from the logic's appears in landing_worst_ps and in relock_us. The release run costs about 450 to 490 CPU seconds, more than the rest of the bench.

## Measurement

The frequency error of each reference cycle is the count of oscillator cycles in it times f_ref, less the channel. relock_us is the time from the first wake cycle to the end of the first 32-cycle window after which every window's mean error is within 50 kHz. The record runs about 10 us past the wake, and a run whose last window is outside 50 kHz fails rather than giving a figure. The lock before standby must pass the same test. tests/test_relock.py holds the measurement to known answers.

## Results

Each corner was run with `signoff sim` of a work configuration holding the bench, on the uncommitted working tree over commit bfc48da. The pump schematic was changed and changed back during these runs, so each run names the digest of its netlist as the bench prints it (comment lines left out). f2a7ff1065fc holds the pump as it stands now, and 3b75f6f99b20 a pump with thick-oxide mirrors. The QVCO is the same in both.

| corner | run folder | netlist | C1 droop (mV) | band | lock points (MHz) | worst case | relock (us) | CPU (s) |
|---|---|---|---|---|---|---|---|---|
| tt | build/work/relock_tt | f2a7ff1065fc | 0.654 | 3 | 5205.11, 5322.34 | high end, smallest truncation, C1 down | 1.875 | 214 |
| ss | build/work/relock_ss | f2a7ff1065fc | 0.167 | 2 | 5221.46, 5339.91 | high end, smallest lag | 1.850 | 186 |
| ff | build/work/relock_ff | f2a7ff1065fc | 2.690 | 4 | 5179.61, 5303.22 | high end, smallest truncation, C1 down | 1.844 | 222 |
| tt | build/work/relock_tt_3b75 | 3b75f6f99b20 | 0.654 | 3 | 5205.11, 5322.34 | high end, smallest truncation, C1 down | 1.931 | 256 |
| ss | build/work/relock_ss_3b75 | 3b75f6f99b20 | 0.167 | 2 | 5221.46, 5339.91 | high end, smallest lag, C1 down | 1.856 | 194 |

Every case of every run relocks within 4 us. The first fdiv edge lands up to 335 ps (tt), 373 ps (ss) and 377 ps (ff) from the locked lag, about one MMD input period, and this landing error sets most of the relock time. The droop's sign moves a case by less than 0.01 us at tt and by up to 0.23 us at ss. The ff droop is the largest (2.69 mV, about 0.7 MHz at wake) because leakage grows with the fast process, and its sign moves a case by up to 0.73 us, as it adds to or cancels the landing error. No case at ff takes longer than 1.844 us.

### With the release latency measured

`signoff sim signoff/driqo.toml relock --corner C -j 1` on commit 9d70ff3 (netlist digest 4ee18239cf52), run folders build/work/relock_tt, relock_ss and relock_ff:

| corner | MMD latency (cycles) | logic latency (cycles) | C1 droop (mV) | band | lock points (MHz) | worst case | worst landing (ps) | relock (us) | release run CPU (s) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 3 | 0.654 | 3 | 5176.02, 5320.66 | low end, largest lag, C1 down | 366.7 | 1.762 | 488 | 736 |
| ss | 4 | 3 | 0.167 | 1 | 5205.95, 5354.82 | high end, smallest truncation, C1 down | 655.3 | 1.844 | 449 | 646 |
| ff | 2 | 3 | 2.690 | 5 | 5164.63, 5313.32 | high end, smallest lag, C1 down | 694.5 | 1.894 | 484 | 725 |

At ss and ff the first fdiv edge lands up to about 0.3 ns further from the locked lag than at tt, one input cycle more, and the relock still ends within 1.9 us of the wake at every corner. The bands and lock points differ from the runs above because the QVCO changed between them.
