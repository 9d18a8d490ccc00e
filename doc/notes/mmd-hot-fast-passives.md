# MMD at 105 C and 1.14 V with fast passives

## Design

The first 2/3 cell and the release retiming pair are clocked straight from div2's outputs (mmd ports inp and inn). div2's CML outputs sit half their swing below vdd, 0.76 to 0.80 V at 1.14 V and 105 C in the short decks below, which lies inside the 0.65 to 0.90 V window of the first cell's clock pairs at ss (MMD CML latches at 1.14 V). div2's tails take their current from the bias block, which follows 1/rppd, and its loads are rppd, so the clock that the first cell receives keeps div2's own I x R over the passives' corners. mmd_dummy takes the same clock load, so both tanks still see the same divider load. The coupling capacitors, the 22 kOhm bias resistors and the 20 uA common-mode mirror of the earlier clock input are gone.

## Failure

At ss transistors, 105 C and 1.14 V with rppd, cap_cmim and hbt at bcs, the MMD gave no fdiv edge, and at ff transistors at the same temperature and supply it gave fdiv edges only after two of the releases (crossings note, MMD at the crossings). A short deck at the crossing (the mmd bench's deck with a walk of 13 and 16 only, the first cell's and second cell's nodes recorded) showed where the chain stopped on the netlist of commit d9bf955 (ip/mmd.sp md5 09d59b643f6d73bbf2992dff0e8922b4). Swings are differential peaks after the release at 50 ns:

| node | ss corner (wcs passives) | ss with fast passives |
|---|---|---|
| div2 output, MMD input | 0.42 V, common mode 0.77 V | 0.38 V, common mode 0.80 V |
| first cell clock, behind the coupling capacitors | 0.245 V, common mode 0.726 V | 0.20 V, common mode 0.735 V |
| q1 of the first cell | 0.29 V | 0.22 V, divides |
| q2 of the first cell (q21) | 0.24 V | 0.19 V, divides |
| q2 of the second cell (q22) | 0.25 V, divides | 0.012 V, follows its clock, no division |
| fdiv edges | 7 | 0 |

Run folders build/work/p0_ss and build/work/p0_ssfp, about 4.5 CPU minutes each. In this deck the first cell still divided by two at the crossing, with a smaller swing, and the second cell, clocked through the level shift from q21, no longer latched. The crossings note's probe saw q1 itself stay within 16 mV of zero, so at the crossing the chain sits at the edge of failing at the first or the second cell, depending on the deck.

## Cause

The coupling capacitors (80 fF of cap_cmim) fed a load of about 35 fF of clock-pair gates and wiring, and so passed 0.53 of div2's swing at the crossing against 0.58 at the ss corner, because cap_cmim is at its smallest with bcs. div2 itself delivered 10% less at the crossing. The first cell's clock pairs, at 0.2 V of differential clock, steered only part of their tail, so every latch of the first cell swung less than in the ss corner, and the second cell received too small a clock through the level shift. The latch loads and tails themselves keep their I x R over the passives' corners, because the bias block's current follows 1/rppd.

## Fix

The first cell's clock pairs and the retiming pair now take div2's outputs directly. The clock then carries the whole of div2's swing, without a capacitive divider that depends on cap_cmim. The gates load div2 with an estimated 20 fF more on each output than the series capacitor did, so div2's own swing falls (0.38 to 0.32 V of differential peak at the crossing), but the first cell's clock rises from 0.20 to 0.32 V.

## Attempts

| attempt | change | run | first cell clock (differential peak) | q1, q21, q22 | divides |
|---|---|---|---|---|---|
| 0 | none, netlist of commit d9bf955 | short deck at ss with fast passives, build/work/p0_ssfp | 0.20 V | 0.22, 0.19, 0.012 V | no |
| 1 | first cell and retiming pair clocked straight from div2 (ip/mmd.sp md5 80bf93ad7550eafdebaa82c184426f6d, the committed circuit with the ports named ckp and ckn) | short deck at ss with fast passives, build/work/p1_ssfp | 0.32 V, common mode 0.80 V | 0.31, 0.27, 0.24 V | yes, no wrong division |
| 1 | as above | short deck at ff, 105 C, 1.14 V, build/work/p1_ffhot | 0.36 V, common mode 0.76 V | 0.42, 0.43, 0.41 V | yes, no wrong division |

The short decks were run through a scratch configuration (build/crossings.toml, which includes signoff/driqo.toml and adds the corners ss_fastpassives and ff_slowpassives) and a scratch script that calls the mmd bench's build with a walk of 13 and 16 and records the inner nodes.

## Crossing case in the mmd bench

With its ss corner the mmd bench runs a third deck, the crossing case. It writes its own header from the corner's, with the rppd, cap_cmim and hbt library sections at bcs, the temperature at 105 C and the supply at 1.14 V, and fails unless the header holds exactly one line of each. At ss only the passives change. A crossing run of the ss corner (`--at temp=-40`) runs the same case at 105 C, as the droop bench does with its hold. The deck is the bench's walk deck (enable, release with 16 presented, every transition among moduli 13 to 20) with one release case after the walk (first modulus 20, at half an input cycle), judged by the bench's own judge. hot_fast_count_errors counts the walk's wrong divisions, a wrong division after the release, and the releases (the one after enable and the case) that miss one staircase. The row mmd_hot_fast_passives holds it at 0, at ss only. The deck runs in a third simulator beside the walk and release decks, so it adds no wall time to the ss bench, and its own CPU is printed as hot_fast_cpu_minutes.

The case's CPU is far above the 5 minutes it was budgeted. The 64 transitions need at least 832 input cycles (282 ns) at 2.95 GHz, and with the 50 ns for the tail bias to settle after en (mmd-standby note) and the release the deck runs 443 ns at the bench's step of 8.5 ps. On this host, loaded by other runs, it took 27.3 CPU minutes, about 3.7 CPU seconds a nanosecond. At the 1.9 CPU seconds a nanosecond of the bench's decks in the quieter CI run of c9862f3 (CI time note) it would take about 14 minutes. A case within 5 minutes would need fewer transitions or a coarser step, and neither was made. The word drivers of the MMD bench time note take about 5% off it, and that note gives the case's CPU after the change.

## Results

Every figure below comes from `signoff sim signoff/driqo.toml mmd --corner C -j 1 --out build/work/mmd_C` on commit c5ce727 (ip/mmd.sp md5 1ede4e6476dc4cf31df93ff916b6d7ff), unless the row says otherwise. The last column is the run of the netlist before this change (commit 9d70ff3, mmd-release, mmd-word-timing and mmd-standby notes, and the README's Results).

| figure | tt | ss | ff | before, tt / ss / ff |
|---|---|---|---|---|
| count_errors (divider_count) | 0 | 0 | 0 | 0 / 0 / 0 |
| release_errors (mmd_release) | 0 | 0 | 0 | 0 / 0 / 0 |
| hot_fast_count_errors (mmd_hot_fast_passives) | | 0 | | no fdiv edge at the crossing |
| standby_ua (mmd_standby) | 0.223 | 1.184 | 0.046 | 0.224 / 1.195 / 0.045 |
| cycles_checked | 107 | 107 | 107 | 107 |
| release_latency_cycles | 3 | 4 | 2 | 3 / 4 / 2 |
| release_step_phase | 0.449 | 0.282 | 0.102 | 0.489 / 0.770 / 0.089 |
| power_mw | 3.144 | 2.546 | 3.875 | 3.131 / 2.493 / 3.882 |
| fdiv_delay_ps | 19.6 | 264.5 | 184.7 | 17.2 / 246.6 / 185.0 |
| fdiv_delay_spread_ps | 6.3 | 4.3 | 6.3 | |
| tank_swing_v | 0.762 | 0.768 | 0.480 | 0.764 / 0.764 / 0.483 |
| capture_advance_ps | 977.1 | 1068.1 | 904.7 | 977.4 / 1063.6 / 905.4 |
| capture_advance_spread_ps | 3.1 | 2.2 | 3.0 | 3.1 / 1.7 / 2.9 |
| capture_excess_ps | 299.2 | 390.1 | 226.8 | 299.4 / 385.6 / 227.4 |
| hot_fast_release_errors | | 0 | | |
| hot_fast_cycles_checked | | 69 | | |
| hot_fast_release_latency_cycles | | 4 | | |
| hot_fast_power_mw | | 2.962 | | |
| hot_fast_tank_swing_v | | 0.451 | | |
| hot_fast_cpu_minutes | | 27.3 | | |
| cpu_minutes | 45.1 | 67.5 | not printed | 24.6 / 23.7 / 25.2 (commit 717e7b1) |

The ff run (build/work/mmd_ff, commit 53bef17, the same ip/mmd.sp) ended on its standby deck, whose operating point passed a singular matrix in source stepping after gmin stepping had failed (see below). Its count, release, power, delay and capture figures were taken from that run's walk and release records with the bench's own build and judge, and standby_ua from the standby deck of commit c5ce727 on that run's netlist and header (build/work/mmd_ff_standby). The run stopped before it printed its CPU.

`signoff sim` judges every row of the bench at the corner it is given, so the tt and ff runs list mmd_hot_fast_passives as not measured. `signoff run` judges that row at ss alone, as its corners say.

The step phase moved at ss from 0.770 to 0.282 of an input cycle, because the release pair's clock now comes from div2 without the coupling network's phase, and K is unchanged at every corner. The capture lead moved by at most 4.5 ps (ss), so the logic bench's excesses change from 385.6 to 390.1 ps at ss and from 227.4 to 226.8 ps at ff. Against the word margin of 1.823 ns at ss (mmd-word-timing note) the 4.5 ps are not worth a new logic run, which was not made. The MMD's power at tt rose by 0.013 mW (0.4%) in the mmd bench, although the 20 uA common-mode mirror is gone. The cause was not separated.

## Standby operating point

With the clock gates on div2's idle outputs, the standby deck's operating point at ff failed dynamic and true gmin stepping and passed a singular matrix at the level shift's common node during source stepping, which the bench counts as a failure. The netlist before this change failed gmin stepping in the same deck too, but source stepping then raised no warning (a copy of the deck on that netlist, run by hand). The standby deck now sets rshunt to 1 Tohm, with which dynamic gmin stepping converges. The shunts add about 1 nA to standby_ua (0.0362 against 0.0355 uA in the MMD's supply at ff).

## div2 on the new load

div2's testbench loads the divider with mmd_dummy, so its rows move with this change. `signoff sim signoff/div2.toml div2 --corner C -j 1 --out build/work/div2_C`, on the drawn divider as extracted:

| row | bound | tt | ss | ff | before (CI run of 94a4286) |
|---|---|---|---|---|---|
| div2_divides | at least 1 | 1 | 1 | 1 | 1 / 1 / 1 |
| div2_swing (mV) | at least 280 | 379.7 | 309.1 | 410.9 | 445.1 / 367.7 / 482.4 |
| div2_power (mW) | at most 3.6 | 2.684 | 2.114 | 3.109 | 2.71 / 2.14 / 3.12 |

The direct gate load costs div2 about 15% of its swing, and div2_swing at ss keeps 29 mV of margin. The row's bound was set for the first cell's clock behind the coupling capacitors (0.14 V a side). The first cell now receives the whole of that swing.

## Not run

The benches that hold div2 and the MMD together (qvco, quad, pnoise, model, relock, power and loop) were not run on this change. Each of them sees div2 on its new load, with about 15% less swing at div2's outputs, and the relock and loop benches fit the MMD's release latency and delay on transistors at their own corner. The logic bench was not run with the new capture excesses.
