# Relock bench

The relock bench (benches/relock.py) puts the loop model through 1 ms of standby and a wake at each corner and prints the time to come back within 50 kHz as relock_us. Three runs feed it, all in the bench's own folder:

| step | run |
|---|---|
| C1 droop | `c1_droop_mv` of benches/droop.py, the filter held for 1 ms at 105 C and 1.14 V at the corner's process with the keeper offset forced to three sigma of either sign. The largest magnitude is kept |
| release | the release deck of benches/mmd.py for first words 13 to 18, the MMD on transistors at the corner, released over its input cycle (see MMD latency and delay). The six releases run as two decks of three side by side, each release at the phase and with the following word that it has in the one deck, and the release after enable, which both decks begin with, is counted once |
| fit | model/fit.py without the noise runs: pump currents, PFD reset, and the tuning of the band that the search keeps for 5260 MHz at the window ends and vmid |
| model | the cases below, noise-free |

## Cases

Two lock points are taken in that band, 12 mV inside each comparator trip (vt_low_trip + 12 mV and vdd - vt_high_headroom - 12 mV), so that a droop of the full 10 mV budget cannot trip a comparator. Each is rounded to the nearest fraction word. driqo_logic is reset with the word loaded, hold bank set and the band written as the manual bank, and the loop runs 2400 cycles from reset into lock. A survey then follows 512 locked cycles and reads the sequencer's phase register and its first-word sum (seq's `locked`) at each of them. Four kept states are chosen from them: the largest and smallest phase, and the largest and smallest remainder that the first word's truncation drops. Each is replayed from reset with standby driven three edges before the chosen cycle, because the two synchroniser flops and the entry edge pass before the modulator freezes, and the replay fails unless the frozen phase equals the surveyed one. Each state is run with the droop applied both ways, so every corner has 16 cases and relock_us is the longest.

## Logic under cocotb

The bench builds driqo_logic with Icarus under cocotb (tests/logic/relock_cases.py) and uses the logic bench's loop (tests/logic/logic_cases.py), with the model noise-free. The RTL keeps its own RELEASE_LATENCY of 3, so the first division at wake (lengthened by the locked phase offset from the Ioff code and the kept phase), the enables of the PFD and pump at the falling edge after release, and the modulator state are the RTL's. The reference clock runs in the simulator (cocotb's GPI clock). Standby is held for 160,000 reference cycles (1 ms). Once the RTL shows standby_ack with the oscillator off, the bench waits on a Timer for the rest of it, and the model carries the held filter over the same cycles in one exact step (`Synthesizer.rest`). Any change of an analog control during that Timer fails the case. The C1 droop enters as a leakage current that moves C1 by exactly the droop over the 1 ms.

A case also fails when the word on p at release differs from the sequencer's sum, when the pump comes on other than one cycle after the release edge, or when the bank changes, lost_lock or cal_fail sets after wake. The cocotb part costs about 90 CPU seconds a corner.

## MMD latency and delay

The model's MMD releases with the latency and delay fitted to the transistors at the bench's corner. The bench runs the mmd bench's deck with the modulus walk left out (en, a release with 16 presented, then six releases with 13 to 18 presented over the input cycle, on div2 and the mmd bench's tank at 2.95 GHz input). For each release the phase in its input cycle is taken from the rising input edge, and the length is the time from the rise of rst_n to the first fdiv edge in input periods less the presented word. The model counts from its first input edge after release, so its length is 1 - f + K + d for a release at phase f of its own cycle. The model's edges are placed at the transistors' step phase, midway in the gap of release phases that makes length plus phase most nearly constant, and K and d are the whole and fractional parts of that sum less one (`release_fit`). The step is known only to half a gap, 1/14 of an input cycle (24 ps), and d carries that error. A spread of the sum over 0.15 input cycles, or a division of the wrong length, fails the bench. K is kept in cycles and d in seconds when the model runs at the channel's input frequency (about 2.6 GHz), which assumes that the whole cycles come from the retiming on the input clock and the remainder from CMOS delay after it.

## Measurement

The frequency error of each reference cycle is the count of oscillator cycles in it times f_ref, less the channel. relock_us is the time from the first wake cycle to the end of the first 32-cycle window after which every window's mean error is within 50 kHz. The record runs about 10 us past the wake, and a run whose last window is outside 50 kHz fails rather than giving a figure. The lock before standby must pass the same test. tests/test_relock.py holds the measurement to known answers.

## Results

`signoff sim signoff/driqo.toml relock --corner C -j 1 --out build/work/relock_C` on commit c2cb55a (netlist digest 4ee18239cf52):

| corner | C1 droop (mV) | staircase K | model K | model delay (ps) | spread (cycles) | band | lock points (MHz) | worst case | worst landing (ps) | relock (us) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.654 | 3 | 3 | 29.8 | 0.005 | 3 | 5176.02, 5320.66 | high end, smallest truncation, C1 down | 409.9 | 1.837 | 619 (release 341, cocotb 88) |
| ss | 0.167 | 4 | 3 | 297.8 | 0.003 | 1 | 5205.95, 5354.82 | low end, smallest truncation, C1 down | 579.0 | 1.794 | 556 (release 317, cocotb 90) |
| ff | 2.690 | 2 | 2 | 133.4 | 0.007 | 5 | 5164.63, 5313.32 | low end, smallest phase, C1 down | 498.3 | 4.112 | 728 (release 466, cocotb 90) |

The ss staircase reads 4 from the edges that the mmd bench counts on, and the fit gives 3 cycles and 298 ps from the rising edges, the same total of 3.88 input cycles.

### Miss at ff

The row is missed at ff. Every case at the low end of band 5 settles within 50 kHz by about 300 cycles after wake (1.9 us), and every one of them then shows the same excursion of -60.3 kHz in a 32-cycle mean between 3.2 and 3.9 us after wake, at a place that moves with the kept state. That is the modulator's own pattern in lock at that channel, not the wake. The RTL's Icp table (16'hFFAA) gives band 5 code 3 (250 uA), where the earlier bench ran every band at code 2, so the loop is wider at ff and passes more of the modulator's noise into a 32-cycle mean. The survey's 512 locked cycles before standby peak at 40.0 kHz.

| attempt | change | run | result |
|---|---|---|---|
| 1 | the bench as above | build/work/relock_ff, commit c2cb55a | relock_us 4.112 (low end, smallest phase) |
| 2 | diagnosis only, not kept: the same plan with icp code 3 taken as 200 uA, low end alone | build/work/ff_icp2 (script build/work/ff_icp2.py on the plan of attempt 1) | longest case 1.888 us |

### With the Icp table at its rule

The Icp table's defaults then moved to the rule of the Icp table defaults note (16'hA955: code 1, 150 uA, in bands 0 to 4 and code 2 in bands 5 to 7), with the logic bench's word margin met at both interface corners. The same bench on that logic, `signoff sim signoff/driqo.toml relock --corner C -j 1 --out build/work/relock_m_C` on commit d345110 with the five-point model fit of the model tuning points note merged, gave:

| corner | band | Icp code | relock (us) | CPU (s) |
|---|---|---|---|---|
| tt | 3 | 1 | 2.269 | 642 (release 337, cocotb 93) |
| ss | 1 | 1 | 2.244 | 598 (release 343, cocotb 92) |
| ff | 5 | 2 | 1.887 | 648 (release 372, cocotb 91) |

The row is met at every corner. At ff band 5 runs at code 2 as attempt 2 above did, and gives its figure. At tt and ss the loop at 150 uA is about a quarter slower than at code 2, and the wake settles later by about 0.43 us.
