# Planted faults

Three faults of signoff/driqo.toml check that the benches catch a designer's slip. Each is a patch under tests/faults/ that the sign-off applies with `patch -p1` to a copy of the project, and each names the one row that must fail on that copy at some corner while it passes on the design as committed. The first lines of every patch say that it is a deliberate test bug. None needs a build step, because the logic and block benches read rtl/ and ip/ directly.

| fault | patch | slip | bench | row |
|---|---|---|---|---|
| fault_logic | tests/faults/seq_band_step.patch | the band step from lock in rtl/seq.sv goes to the next higher code on a high vtune and the next lower code on a low vtune | logic | logic_bench |
| fault_circuit | tests/faults/cp_replica_finger.patch | the pump's replica sink (xmrdn in ip/cp.sp) has five fingers, where one eighth of the 48-finger output sink is six | cp | cp_mismatch |
| fault_circuit_model | tests/faults/bias_pump_output.patch | the bias block's pump output (xo8 in ip/bias.sp) is drawn as one core unit (8 um in two fingers), where every output is four (32 um in eight) | relock | relock |

The logic and cp benches take about 2 and 0.3 CPU minutes a run, and the relock bench about 13 at each of the three corners, so the faults add about 42 CPU minutes to a full sign-off run.

## Band step in the wrong direction

A higher bank code is a lower band, so the sequencer steps to the next higher code when vt_low has been set for 64 cycles and to the next lower code on vt_high. The patch swaps the two, as if a higher code were a higher band. The cases of tests/logic/logic_cases.py were read first: band_overlap starts in band 5 at 5300 MHz with hold bank set and expects one step to band 4, and its drift case expects one step from band 4 to band 3 while locked. Both fail under the patch.

| run | failures | checks | cases |
|---|---|---|---|
| design as committed, CI run of 2240aae (the logic and its bench as at a86d054) | 0 | 185 | 21 |
| a86d054 with the patch, run folder build/work/fault_logic_tt | 13 | 185 | 21 |

The 13 misses are all in band_overlap. From band 5 the loop stepped to 6, 7 and 0 and ended in cal_fail 187.7 MHz off the channel, and in the drift case the step after 24 MHz of drift did not go to band 3, and the loop ended in cal_fail 163.7 MHz off. In the gap case it made four steps where one is expected before cal_fail. Every case ran to its end, so the row fails on a count and not on a stopped run.

## Replica sink one finger short

The replica loop sets the pump's source gate so that the replica's source and sink carry the same current, and the output source copies that at eight times. With five fingers in the replica sink, the loop sets the source to five sixths of the output sink.

| figure | tt | ss | ff |
|---|---|---|---|
| icp_mismatch_pct, CI run of 2240aae (%) | 0.218 | 0.151 | 0.802 |
| icp_mismatch_pct with the patch (%) | 18.165 | 18.174 | 18.152 |
| icp_up_ua at 0.6 V, CI run of 2240aae | 206.71 | 179.64 | 241.65 |
| icp_up_ua at 0.6 V with the patch | 172.46 | 149.89 | 201.58 |
| icp_dn_ua at 0.6 V with the patch | 206.86 | 179.83 | 241.73 |

The patched runs are `signoff sim signoff/driqo.toml cp --corner C -j 1 --out build/work/fault_circuit_C` on a86d054 with the patch applied. The row's limit is 5%, so it fails at every corner. cp_offset fails as well at every corner and cp_current at tt and ss, but the fault names cp_mismatch alone.

## Pump bias at a quarter

The relock bench fits the loop model to the pump at its corner (pump_up_mid_ua) and runs the wake from standby on that model. The settling after wake is set by the loop gain, Icp times the tuning gain, because the filter values are the design's. The slip feeds the pump a quarter of its 20 uA. The fit then finds Icp at 0.29 of the committed pump at each corner, and every corner misses the row.

| figure | tt | ss | ff |
|---|---|---|---|
| relock_us, design as committed | 1.900 | 2.306 | 1.887 |
| relock_us with the patch | 6.644 | 6.631 | 5.481 |
| pump_up_mid_ua, design as committed | 206.71 | 179.55 | 241.95 |
| pump_up_mid_ua with the patch | 59.65 | 51.59 | 70.60 |
| band kept at the low and high lock points with the patch | 4, 2 | 2, 0 | 5, 5 |

The committed relock figures at tt and ff are those of the CI run of b23caa4 (the same netlists as a86d054, div2 layout note), and the one at ss is `signoff sim signoff/driqo.toml relock --corner ss -j 1 --out build/work/clean_relock_ss` on a86d054. The committed pump currents at tt and ff come from the CI run of 2240aae, whose pump and bias block are those of a86d054 and whose ss figure is the same 179.55 uA. That run, which reads Magic's extraction of div2, gave relock figures of 2.450, 2.425 and 1.825 us. The patched runs are `signoff sim signoff/driqo.toml relock --corner C -j 1 --out build/work/fault_circuit_model_C` on a86d054 with the patch applied, and took 761 to 867 CPU seconds each.

At tt and ss the band stepped once before standby, toward the lower band at the low lock point and the higher band at the high one. That is what the comparators do when the slow first lock from vmid keeps vtune past a trip 12 mV away for longer than the sequencer's 256 settling cycles. The relock cases then run in the band the sequencer kept, as the design would, and the bench gives its figure with no error. At ff the loop keeps band 5.

## Attempts at the model fault

The relock bench reads a C1 droop of 0.65 mV (tt), 0.17 mV (ss) and 2.69 mV (ff) from the hold switch pair, so a slip in that pair was tried first, in the model alone. The cases of the relock bench were rerun under cocotb on the plans that the CI run of 2240aae wrote (build/signoff/driqo/spec/relock/C/cosim/relock_plan.json), with the droop or the pump currents scaled, by the script build/work/relock_droop_sweep.py, which is not committed.

| change to the tt plan | longest relock (us) | cases that changed band after wake |
|---|---|---|
| none (the CI run's own figure) | 2.450 | 0 |
| C1 droop 200 mV | 2.831 | 0 |
| C1 droop 600 mV | 3.787 (of the 15 cases that kept their band) | 1 of 16 |

The relock grows only with the logarithm of the C1 error, because the error decays with the loop's own time constant. Already at 600 mV, still short of 4 us, one case steps the band after wake, which the bench refuses as a run error and not as a missed row. No slip of the hold switch pair was therefore planted for this row. A leaky pair is a matter for droop_hold (limit 10 mV), which was not made a fault here.

The loop gain moves the relock far more. The same sweep with every pump current scaled gave the following.

| pump scale | tt plan of 2240aae (us) | ss plan of 2240aae (us) | ff plan of 2240aae (us) | ss plan of a86d054 (us) |
|---|---|---|---|---|
| 0.5 | 3.900 | 4.787 | 3.188 | |
| 0.4 | 5.250, bands stepped before standby | | | 5.412, bands stepped |
| 0.33 | 6.075, bands stepped | | | 6.100, bands stepped |
| 0.25 | 7.206, bands stepped | | 7.094, bands stepped | 8.300, bands stepped |

A half-size pump output in the bias block (16 um in four fingers, 10 uA) was then run on the transistors at a86d054 (copy of the project with that patch, run folders build/work/fault_circuit_model_tt and _ss). It gave pump_up_mid_ua of 110.53 at tt and 95.82 at ss, and relock_us of 3.775 and 3.725, so the row was met and the fault was not caught. The quarter-size output above replaced it.

## Sign-off run

`signoff run signoff/driqo.toml --only faults -j 3` was started once from the worktree at a86d054 with these entries. Beside the three patched copies it began a clean copy of the whole specification (the qvco bench at tt and ss first), so it was stopped after about five minutes and gave no verdict. Before it was stopped, its own patched copies had given 13 failures for fault_logic and icp_mismatch_pct of 18.165, 18.174 and 18.152% for fault_circuit at tt, ss and ff, the figures above. In the CI run of 2240aae the div2 configuration's fault ran with no clean copy beside it, so a full run is expected to judge the faults against its own rows.
