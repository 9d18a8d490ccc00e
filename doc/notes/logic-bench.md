# Logic bench

The logic bench (benches/logic.py) runs the Icarus reset test and then the cocotb cases of tests/logic/logic_cases.py on driqo_logic, with the loop model (model/loop.py at the design values of tests/cases/logic_analog.toml) as the analog side. It is a command bench with no corner, because no transistor is simulated. It prints failures (checks missed) and unknown_outputs, and exits non-zero when the reset test or any case does not run to its end.

## Loop around the model

At every rising reference edge the bench reads the RTL's outputs and runs one model cycle with the controls of the cycle before and the word that the RTL placed on p at its falling edge. The model's fdiv edges are driven into the RTL at their times within the next cycle, and its window flags, comparators and bias_ok just after the edge. The counter, the lock detector and the comparators therefore see one more cycle of delay than in silicon, while the PFD, pump and filter act on the RTL's controls in the same cycle. The RTL is built with the model's release latency (3). Case lengths and limits are counted in reference cycles.

## Reset test

tests/logic/reset_tb.sv drives every input from time zero, asserts rst_n, and runs 12000 cycles through bad writes, calibration, a word load, standby, wake and a word load with hold bank. fdiv runs whenever the divider is enabled and released, and the window flags and comparators follow a fixed pattern. Every output is checked at both clock edges and at each fdiv edge from the assertion of reset on, and any output that is ever X or Z is counted once.

## Cases

| case | what is checked |
|---|---|
| cold_start_channels | reset and cold start at 5180 to 5320 MHz in 20 MHz steps: lock within 8000 cycles (50 us), the nearest band at vmid, cal_done, mean frequency over 256 cycles within 50 kHz, no window flag and no lost_lock in lock |
| word_timing | the MMD's capture instant of every locked cycle of those channels (the fdiv edge less two input periods less the excess that the mmd bench measured at ss and at ff) against the word change at 40% and 60% duty |
| calibration_fails | 5600 MHz (above every band) and 5565 MHz (past the top of band 0): cal_fail set, cal_done clear, lock never set, PFD and pump off, bank held, vtune parked inside the window, no lost_lock |
| word_change_across_band | 5180 to 5320 MHz in lock: search starts, lock and cal_done clear, relock in the nearest band. With hold bank, a load of 5300 MHz keeps the bank, starts no search, clears lock and relocks |
| word_loaded_in_standby | a word loaded in standby starts no search and no VCO, and the search follows wake |
| standby_and_wake | two rounds: standby in two cycles with the pump off first, lock clear through standby, release 16 cycles after the VCO, PFD and pump enabled after the release edge, lock from 128 to 200 cycles after the release, first fdiv edge within one input period of the locked phase, no lost_lock. A phase hit of 8 input periods then sets lost_lock, which stays set after relock until a control write |
| ioff_codes | at 5180 and 5300 MHz, every Ioff code is written. Only code 3 is accepted, and lock holds through the writes |
| band_overlap | manual bank 5 at 5300 MHz with hold bank: one step to band 4 and no step back. Locked at 5300 MHz in band 4, every band drifting down 1 MHz each 20 cycles: one step to band 3 from lock, relock, no lost_lock and no cal_fail. Bands narrowed to 145 MHz/V (a 10 MHz overlap): a channel in the overlap locks with no step. Bands of 100 MHz/V (a gap): one step, the opposite comparator, cal_fail, vtune parked |
| bad_writes | unused addresses, reserved control bits, refused Ioff codes and a bank above 7 each set reg_error and change nothing, and a control write clears it |

## Model bands

The model takes the design values of tests/cases/logic_analog.toml, whose bands are straight lines at 290 MHz/V. The bench turns each band about its frequency at vmid to the local gain that the qvco bench measured at tt (367 MHz/V in band 0 to 307 MHz/V in band 7, QVCO tuning range note), because the Icp table's defaults are taken from those gains and the loop runs at the intended gain only with both. The centres, and so the band that the search finds, are unchanged. calibration_fails keeps the 290 MHz/V lines, because at 367 MHz/V band 0 reaches 92 MHz above its centre, past the search's 80 MHz, and no channel would be found in band 0 and then run off its top. The band_overlap cases that narrow the bands start from the same centres.

## Results

The figures come from `signoff sim signoff/driqo.toml logic --out build/work/logic_D`, the RTL as in rtl/ with ICP_DEFAULTS at 16'hA955 (regs.sv md5 498214aa). The bench took 81 CPU seconds. The RTL of ac5d45e, with the registers that the logic flow needed, gave the same figures and 0 failures of 185 checks (build/work/logic_tt, 117 CPU seconds).

| figure | value |
|---|---|
| unknown_outputs | 0 |
| failures | 0 of 185 checks |
| fdiv edges in lock after the rising edge | 0.471 to 1.870 ns |
| lead of the capture ahead of fdiv that gives 1.5 ns | 0.870 to 1.471 ns |
| captures in lock after the rising edge, ss delays | -0.679 to 0.733 ns |
| captures in lock after the rising edge, ff delays | -0.521 to 0.892 ns |
| word margin, worst of 40% and 60% duty, ss delays | 1.767 ns |
| word margin, worst of 40% and 60% duty, ff delays | 1.609 ns |

With the former defaults (16'hFFAA) and bands at 290 MHz/V the same bench gave 0 failures, fdiv edges from 0.593 to 1.814 ns and margins of 1.837 and 1.668 ns (build/work/logic_run). The attempts with 16'hA955 are in the Icp table defaults note.

An earlier run (build/work/logic_final) missed one check of 184, because the word was then taken at the fdiv edge itself and changed only 0.686 ns after the latest one at 40% duty. The MMD's word register now takes it ahead of fdiv (mmd-word-timing note).

## Failures on the way

The first run of the finished bench (run folder build/work/logic_try1) had eight misses, three from the design and five from the bench. The fix for the double step caused three more misses in the next run (build/work/logic_try2), and one more fault of the bench showed in the run after that (build/work/logic_try3).

| miss | cause | fix |
|---|---|---|
| cal_done stayed set with cal_fail at 5565 MHz | FAIL set cal_fail without clearing cal_done | cal_done clears when FAIL is entered |
| manual bank 5 at 5300 MHz stepped twice (5, 4, 3) | the relock from vmid in band 4 overshot to 0.876 V, past the 0.85 V comparator for more than 64 cycles, although band 4 holds the channel at 0.817 V | comparators count only after 256 closed cycles |
| lock set briefly at 5565 MHz and with the gap bands, then cal_fail | with that wait, the model locked past the window (it has no pump compliance) before the step was refused | lock also needs both vtune comparators clear |
| first fdiv edge at wake 0.44 ns from its aim, and a spread of 1.9 ns in the locked offset | the bench paired each edge with the phase of one edge before, where the sequencer's phase belongs two edges before (spread 1.2 ps) | bench pairs with two edges before, and allows for the MMD delay |
| lock not held at code 3 | the window of 900 cycles reached back before the first lock | window taken from the first write |
| two bank changes where one step was expected | the count included the change from the reset bank 4 to the manual bank 5 | changes counted from band 5 |

Without the 256-cycle wait (LOOP_SETTLE_CYCLES = 1, a copy of the RTL run on the band_overlap case alone in build/work/logic_dbg), the channel in the 10 MHz overlap stepped from band 3 to band 4, met the opposite comparator, and ended in cal_fail 31 MHz off frequency. With the wait it locks in band 3 with no step.

A phase hit is used for the lost_lock check because a 0.15 V kick on C1 and vtune (vtune settled 0.1 V up, about 30 MHz) moved the fdiv edge only 0.35 ns ahead of the reference, inside the dn window, and set no flag.

## Not covered

The bench runs only the design values at tt, with the bands turned to the qvco bench's gains. Corner parameters, noise and the pump's compliance are not in the model as used here. The timing of the RTL in gates is judged by the logic flow (logic flow note). The logic's own delay from the falling reference edge to p is taken as zero, although the flow gives 1.5896 ns at the kit's slow Liberty.
