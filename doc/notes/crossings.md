# Crossings of the corners

The three sign-off corners pair slow transistors with hot, low-supply and slow passives, and fast transistors with cold, high-supply and fast passives. The specification's ranges also allow the crossings below, and each block's shortest bench was run once at each of them, outside CI, with the schematic of the blocks as committed with this note. The two passive crossings are extra corners of a scratch configuration that includes `signoff/driqo.toml`:

| crossing | process | vdd | temp | rppd, cap_cmim, hbt | command |
|---|---|---|---|---|---|
| slow and cold | ss | 1.14 V | -40 C | wcs | `signoff sim signoff/driqo.toml BENCH --corner ss --at temp=-40` |
| fast and hot at low supply | ff | 1.14 V | 105 C | bcs | `--corner ff --at temp=105 --at vdd=1.14` |
| slow transistors, fast passives | ss | 1.14 V | 105 C | bcs | extra corner ss_fastpassives |
| fast transistors, slow passives | ff | 1.26 V | -40 C | wcs | extra corner ff_slowpassives |

## Results

| bench | row | slow and cold | fast and hot, 1.14 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|
| div2 | div2_divides (pass) | 1 | 1 | 1 | 1 |
| div2 | div2_swing (at least 280 mV) | 347.2 | 296.5 | **277.9** | 417.0 |
| div2 | div2_power (at most 3.6 mW) | 2.015 | 2.018 | 1.865 | 2.628 |
| lobuf | lobuf_swing (at least 350 mV) | 513.2 | 406.5 | 406.4 | 515.9 |
| lobuf | lobuf_power (at most 5 mW) | 4.082 | 3.835 | 3.838 | 4.578 |
| bias | bias_startup (within 5%) | 0.43 | 0.36 | 0.06 | 0.65 |
| bias | bias_current (within 12.5%) | 1.88 | 1.28 | 0.50 | 1.91 |
| bias | bias_vmid (within 10 mV) | -1.93 | 1.24 | -3.30 | 3.33 |

Every figure comes from the run folder build/work/x_BENCH_CROSSING of that run (schematic, estimated wire loads).

## The miss

div2_swing misses by 2.1 mV at slow transistors with fast passives. The rppd loads are low there while the slow, hot switching pair at 5.9 GHz and 0.4 V of tank swing steers its tail current only in part. The loads sit at 760 ohm between two failures found earlier (div2-latch-gain note): 690 ohm needed 0.3 V of tank swing at 4.7 GHz at this same crossing, and 830 ohm stopped dividing 0.1 V at 5.9 GHz in the cold crossings, so a larger load buys swing here at the cost of the cold margin. Whether the first mmd cell divides at 277.9 mV was not simulated at this crossing. The drawn divider, with 25% more tail current, meets the row at every crossing (div2 layout note).

## QVCO at the crossings

The qvco testbench was run whole at all four crossings on the QVCO with its bank sized for the passive crossings (ip/qvco.sp md5 abcff579, note QVCO at the passive crossings): `signoff sim signoff/driqo.toml qvco --corner ff --at temp=105 --at vdd=1.14 -j 1 --out build/work/x_qvco_a2_fasthot`, and the corners ss_cold, ss_fastpassives and ff_slowpassives of the scratch configuration build/crossings.toml with `--out build/work/x_qvco_a2_slowcold`, `x_qvco_a2_ss_fastpassives` and `x_qvco_a2_ff_slowpassives`. Every row of the testbench is met at each.

| row | limit | slow and cold | fast and hot, 1.14 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|
| tuning_low (GHz) | at most 5.12 | 4.8878 | 4.9886 | 5.0886 | 4.7725 |
| tuning_high (GHz) | at least 5.38 | 5.6215 | 5.6187 | 5.7594 | 5.4932 |
| band_overlap (MHz) | at least 0 | 37.25 | 57.19 | 60.72 | 66.16 |
| qvco_gain_spread | at most 2 | 1.5891 | 1.5032 | 1.2742 | 1.2179 |
| qvco_oxide (of vdd) | at most 1.1 | 1.0260 | 1.0187 | 1.0226 | 1.0217 |
| qvco_mode (runs) | at most 0 | 0 | 0 | 0 | 0 |
| qvco_coupling_low | at least 0.5 | 0.5039 | 0.5807 | 0.5546 | 0.5416 |
| qvco_coupling_high | at most 0.6 | 0.5101 | 0.5859 | 0.5598 | 0.5474 |
| qvco_swing (V) | at least 0.4 | 0.7138 | 0.6501 | 0.6807 | 0.7723 |
| cpu_minutes | | 32.1 | 25.3 | 22.4 | 21.3 |

Three of the crossings are also cases of the corner benches in CI. The ss bench runs the slow, cold case (band 7 at the window's bottom and band 0 at its top, from both kicks) and the case of fast passives (row qvco_fast_passives_low), and the ff bench runs the case of slow passives (row qvco_slow_passives_high).

The margin of m to its lower limit stays small at slow and cold. The spread of m over the corners and crossings, from 0.504 there to 0.586 at ff, 105 C and 1.14 V, is set by the lag's resistor corner and the transistors' strength, and a shorter lag, which would narrow it, let the Q-leading mode hold at ff.

## The QVCO at slow and cold

The core as first landed did not keep its swing at ss, -40 C and 1.14 V. The testbench's I-kick runs of bands 4 to 7 at the window bottom ended at 0.23 to 0.28 V, its Q-kick runs fell to about 0.01 V, and m ran from 0.453 (full swing) to 0.611 (small signal), so qvco_gain_spread (2.6548) and both coupling rows were missed (cells.spice md5 7af77016). Longer runs of band 7 at 0.3764 V with the testbench's deck then settled near 0.15 V with the tails at about 30 mV, in triode. With the drawn div2 and the present MMD dummy the same core does not oscillate there at all: from the I kick the swing fell from 0.22 V to 0.05 V in 38 ns, and from the Q kick it stayed near 0.005 V (build/work/flow/runs/base).

The redesigned core (note on the QVCO at slow transistors, -40 C and 1.14 V) widens the PMOS pair to 8 x 30u a side, so the stack of PMOS pair, NMOS pair, tail and footer fits 1.14 V at -40 C, shortens the coupling lag and cuts the tail gate coupling, so m spreads less over the corners, and lowers the varactor level to keep the gain spread within 2 at fast and hot. The footer stays in the current path and drops about 17 mV there. The present figures at this crossing are in the table above.

## Loop filter, pump and PFD at the crossings

The pfd and cp benches were run at tt, ss, ff and the four crossings on the PFD with its dn sample inverters at l = 1.15 um and the pump with its self-cascode reference chain (PFD window flags note, length of the sample inverters, and pump and PFD benches note, the pump's reference chain), with `-j 1 --out build/work/RUN` added to the commands of the first table. The passive crossings come from a scratch configuration, build/crossings.toml, that includes `signoff/driqo.toml` and adds the corners ss_fastpassives and ff_slowpassives. The pfd bench is now a command (benches/pfd.py) that takes the .nodeset of the bias block's own operating point, and the cp bench sets rshunt=1e12.

| source | md5 |
|---|---|
| ip/pfd.sp | f496c90c918d350ac970123ea2c629ed |
| ip/cp.sp | 640dad96fb660689e18d7166210d20cd (committed with one comment changed, 6b4d5992cf193b229d24afe2b63c6485) |
| ip/bias.sp | bb37bf7ce05d71bb3ff8d13455693780 |
| ip/lf.sp | 3d41615d3025b9001cd118b534a20ad7 |
| benches/pfd.py | 8200e68c5b252d3a11d40e78296623c4 |
| benches/cp.sp | d18d16f3307c67722812a1602d312620 |

| row | bound | tt | ss | ff | slow and cold | fast and hot, 1.14 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|---|---|
| pfd_reset_pulse (ps) | at least 200 | 443.4 | 625.0 | 325.7 | 605.1 | 413.3 | 625.0 | 325.7 |
| pfd_window_flags (cases) | at most 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| pfd_disabled (fraction of vdd) | at most 0.1 | 0.00025 | 0.00021 | 0.00025 | 0.00024 | 0.00030 | 0.00021 | 0.00025 |
| cp_current (uA) | 175 to 225 | 197.82 | 176.05 | 224.09 | 178.56 | 217.95 | 211.36 | 185.64 |
| cp_mismatch (%) | at most 5 | 0.23 | 0.14 | 0.85 | 0.19 | 1.41 | 0.19 | 1.06 |
| cp_tristate_leakage (nA) | -1.25 to 1.25 | 0.005 | 0.526 | 0.027 | -0.008 | 0.387 | 0.526 | 0.026 |
| cp_offset (%) | 12.3 to 21.3 | 18.56 | 18.46 | 18.65 | 18.41 | 18.60 | 18.41 | 18.65 |

| figure | tt | ss | ff | slow and cold | fast and hot, 1.14 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|---|
| win_up threshold, ref lead (ns) | 2.578 | 3.105 | 2.098 | 3.283 | 2.063 | 1.980 | 3.156 |
| win_dn threshold, div lead (ns) | 0.530 | 0.731 | 0.403 | 0.307 | 0.761 | 0.731 | 0.403 |
| bias current received by the pump (uA) | 20.45 | 18.36 | 22.94 | 18.86 | 22.40 | 22.15 | 18.93 |
| icp_up_at_20ua_ua | 193.45 | 191.80 | 195.41 | 189.34 | 194.60 | 190.85 | 196.18 |
| charge_per_cycle_fc | 0.70 | 1.94 | -1.39 | 4.09 | -1.50 | 2.77 | -0.72 |
| pfd run folder | pfd_tt | pfd_ss | pfd_ff | x_pfd_slowcold | x_pfd_fasthot | x_pfd_ssfastpass | x_pfd_ffslowpass |
| cp run folder | cp_tt | cp_ss | cp_ff | x_cp_slowcold | x_cp_fasthot | x_cp_ssfastpass | x_cp_ffslowpass |
| CPU of pfd, cp (s) | 65, 73 | 74, 53 | 66, 140 | 69, 62 | 60, 52 | 70, 57 | 64, 136 |

Every row of both benches is met at every corner and crossing. The least margins are cp_current at ss (0.6%) and at ff (0.4%), and win_dn at fast and hot, whose threshold lies 0.24 ns below the 1 ns lead that must set the flag. win_up at ss with fast passives sets above a reference lead of 1.980 ns, 40 ps above the 1.94 ns of the locked lead plus the modulator span, which leaves out the flip-flop's aperture (see pfd at ss with fast passives below). That ramp is not changed here.

Three crossing cases are rows of the project's own configuration, each at one corner with its temperature and supply: pfd_window_flags_slow_cold and cp_current_slow_cold (ss at -40 C), and cp_current_fast_hot (ff at 105 C and 1.14 V). They add one pfd run and two cp runs to the sign-off, about 70, 62 and 52 CPU seconds by the runs above.

Two earlier sets of runs belong to this round. The first pfd set (build/work/first_pfd_tt, first_pfd_ss, first_pfd_ff and first_x_pfd_CROSSING) ran the same PFD with the pump before its mend (ip/cp.sp md5 4d1b84bd03383bd79958ffda750aa9f8) and gave the same pfd figures to four digits, at 44 to 61 CPU seconds a run. The first cp set on the mended pump (build/work/first_cp_tt, first_cp_ss, first_cp_ff and first_x_cp_CROSSING), with the cp bench before rshunt (benches/cp.sp md5 3e9a01c77377d5274730e6889faccf8f), gave the figures above at six corners, but at slow and cold its first operating point failed and the sweeps that followed read 386.51 uA, 23217 nA of tri-state and 8.51% of offset.

### The first runs, before the mends

The lf, cp and pfd benches were run once at each crossing on the schematic of commit 04de7ed, with `-j 1 --out build/work/x_BENCH_CROSSING` added to the commands of the first table (CROSSING is slowcold, fasthot, ssfastpass or ffslowpass). The passive crossings come from a scratch configuration, build/crossings.toml, that includes `signoff/driqo.toml` and adds the corners ss_fastpassives and ff_slowpassives. Every run folder holds the same netlists.

| source | md5 | netlist in the run folders | md5 |
|---|---|---|---|
| ip/lf.sp | 3d41615d3025b9001cd118b534a20ad7 | lf.schematic.spice | 1f59332c5199dec61e44fc7ab4b22164 |
| ip/cp.sp | 4d1b84bd03383bd79958ffda750aa9f8 | cp.schematic.spice | f09c8c4b9e116134dec885485588b791 |
| ip/pfd.sp | b8aa85e91e95a511fd2c21c8add943b2 | pfd.schematic.spice | 2a41fef5d8f478e8bcef2c7b865a541d |
| ip/bias.sp | bb37bf7ce05d71bb3ff8d13455693780 | bias.schematic.spice | 25782f78358a5871eeaa992c7a93c106 |

Bold figures miss their row.

| bench | row | bound | slow and cold | fast and hot, 1.14 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|
| lf | lf_low_trip (V) | 0.33 to 0.37 | 0.3433 | 0.3454 | 0.3344 | 0.3608 |
| lf | lf_high_trip (V) | 0.33 to 0.37 | 0.3515 | 0.3464 | 0.3404 | 0.3606 |
| lf | lf_hold (mV) | -10 to 10 | 0.278 | 0.494 | 0.336 | 0.531 |
| cp | cp_current (uA) | 175 to 225 | **173.05** | **233.58** | 213.11 | 203.15 |
| cp | cp_mismatch (%) | at most 5 | 0.19 | 1.42 | 0.20 | 1.00 |
| cp | cp_tristate_leakage (nA) | -1.25 to 1.25 | 0.0026 | 0.398 | 0.537 | 0.036 |
| cp | cp_offset (%) | 12.3 to 21.3 | 18.41 | 18.60 | 18.41 | 18.65 |
| pfd | pfd_reset_pulse (ps) | at least 200 | 605.1 | 413.3 | **no operating point** | 325.7 |
| pfd | pfd_window_flags (cases) | at most 0 | **1** | 0 | **no operating point** | 0 |
| pfd | pfd_disabled (fraction of vdd) | at most 0.1 | 0.00019 | 0.00030 | **no operating point** | 0.00028 |
| droop | droop_hold (mV) | at most 10 | the ss run | the ff run | 0.204 | 2.202 |

| figure | slow and cold | fast and hot, 1.14 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|
| bias current received by the pump (uA) | 18.87 | 22.41 | 22.16 | 18.93 |
| icp_up_at_20ua_ua | 183.39 | 208.50 | 192.35 | 214.60 |
| charge_per_cycle_fc | 4.00 | -1.36 | 3.08 | -0.56 |
| win_up threshold, ref lead (ns) | 3.283 | 2.063 | 1.980 (scratch run below) | 3.156 |
| win_dn threshold, div lead (ns) | 0.124 | 0.528 | 0.460 (scratch run below) | 0.258 |
| CPU of lf, cp, pfd (s) | 15, 38, 34 | 16, 32, 33 | 16, 32, 8 | 16, 81, 38 |

The droop bench writes its own header at 105 C and 1.14 V and keeps the corner's process and passives, so at slow and cold it runs the deck of its ss corner and at fast and hot the deck of its ff corner. It was run only at the two passive crossings (run folders build/work/x_droop_ssfastpass and x_droop_ffslowpass, 54 s and 60 s of CPU). Both stay below the 2.690 mV of the ff corner in the note C1 droop over a 1 ms hold.

Every lf row holds. The least margin is lf_low_trip at ss with fast passives, 4.4 mV inside the bound.

### cp_current at the transistor crossings

With the first pump the row missed at both ends. At fast and hot the cause is the one given for the ff corner in the note Pump and PFD benches on the drawn filter and the bias block (cp_current misses at ff), with 22.41 uA of bias and a pump gain of 208.5 uA per 20 uA. At slow and cold the bias gives 18.87 uA, and the pump's own gain falls to 183.39 uA per 20 uA, against 195.64 at ss and 192.35 at ss with fast passives, both at 105 C.

Operating points of the cp bench's deck with up held and cpout at 0.6 V (build/work/diag/cp_op_slowcold and cp_op_ssfastpass, the bench's run.sp with its control block replaced by one op, deck md5 57fc8d02 and 673c9f05) place the loss in all three mirrors of the chain:

| mirror | drawn | ratio at ss, -40 C | ratio at ss, 105 C (fast passives) | output against diode at -40 C |
|---|---|---|---|---|
| code legs over the input diode (code 2) | 1.270 | 1.2434 | 1.2647 | leg drains 0.467 V, diode 0.505 V (0.497 V and 0.500 V at 105 C) |
| PMOS copy over its diode | 1 | 0.9828 | 0.9915 | source to drain 0.29 V against 0.53 V (0.36 V at 105 C) |
| up source over the PMOS copy, through the replica sink and source | 8 | 7.751 | 7.849 | replica sink drain 0.440 V, its diode 0.850 V (0.461 V and 0.784 V at 105 C) |

With cold, slow thresholds every output sits further below its diode's drain voltage, and each mirror loses 1% to 2%, so the up current per microampere of bias falls by 3.8% between 105 C and -40 C. Over the corners and crossings the pump's gain spans 183.4 to 214.6 uA per 20 uA and the bias 18.36 to 22.94 uA, against a row whose bounds are only 1.286 apart. The mend is the one left open in that note, mirrors whose outputs sit at their diodes' drain voltage, with the PMOS copy and the source included. It is now in ip/cp.sp as self-cascodes on the first two mirrors and a thin-oxide top on the sink diode (that note, attempt 5), and gives 178.56 uA at slow and cold and 217.95 uA at fast and hot (table above).

One probe was run at both transistor crossings with the code legs and the input diode changed to thick-oxide devices at l = 2 um (diode 15.6 um, 5 um leg fingers, cells.spice md5 acd8737d, build/work/diag/cp_a3_slowcold and cp_a3_fasthot). It gave 170.34 uA at slow and cold and 221.01 uA at fast and hot, with 16.1% of mismatch at 0.84 V at fast and hot. The probe is not that note's attempt 3. The amplifiers' thin-oxide tails and xmpbleg still take their gate from ibias, which then sat at the thick-oxide diode's voltage, so the replica loop was mis-biased. It shows only that the bias block delivers less current into the higher diode (18.24 uA at slow and cold).

### pfd_window_flags at slow and cold

win_dn is set with aligned inputs (win_dn_aligned_v 1.14 V), so window_errors is 1. The dn sample comes only 0.124 ns after the end of the dn pulse of the 1 ns lag case, against 0.46 ns at ss. With aligned inputs the dn pulse is 37 ps longer (641 ps against 604 ps), and the flip-flop samples it high. The two inverters at l = 1.02 um that place the sample gain more speed at -40 C than the reset path of the kit flip-flops, whose pulse shrinks only from 625 ps (ss) to 605 ps. In lock div lags by at least 0.4 ns and dn lasts only the reset pulse, so the flag stays clear there, but with 124 ps less the flip-flop's aperture.

Two scratch runs of the pfd deck with the sample inverters lengthened, each a copy of the run folder's cells.spice with one change and none in ip/pfd.sp:

| attempt | change | win_dn threshold at ss, -40 C | same at ss, 105 C, fast passives | window_errors at both | cells.spice md5, run folders |
|---|---|---|---|---|---|
| 1 | xwd2 and xwd3 at l = 1.3 um | 0.543 ns | 1.073 ns | 0 | 87eb14fd, build/work/diag/pfd_l13_slowcold and _ssfp |
| 2 | xwd2 and xwd3 at l = 1.15 um | 0.307 ns | 0.731 ns | 0 | 0b95a506, build/work/diag/pfd_l115_slowcold and _ssfp |

At l = 1.3 um the threshold at ss and 105 C exceeds the 1 ns lead that must set win_dn, although the flag still set there. At l = 1.15 um both crossings keep a margin near 0.3 ns on either side. Attempt 2 is now in ip/pfd.sp, and the pfd bench on it met every row at tt, ss, ff and the four crossings with the same thresholds (table above). The wider window also reaches the loop, where win_dn is sampled later after a leading div edge, and the loop benches were not run on it.

### pfd at ss with fast passives

The pfd bench finds no operating point at this crossing. Gmin and source stepping fail at the bandgap's npn (xbias.xq1) at 105 C, the failure that the droop and loop benches avoid with a .nodeset from an operating point of the bias block alone. A copy of the deck with that .nodeset, taken from the droop bench's own bias operating point at this crossing (build/work/diag/pfd_ssfp, deck md5 7b3b204a, 31 s of CPU), met every row: reset pulse 625.0 ps, window_errors 0, disabled 0.00021 of vdd. The bench is now a command that takes the same .nodeset from an operating point of the bias block and the PFD alone (loop deck's block_nodeset, bias nodes kept), and at this crossing it met every row (build/work/x_pfd_ssfastpass). In the scratch run win_up sets above a reference lead of 1.980 ns, 40 ps above the 1.94 ns of the locked lead plus the modulator span, and below the 2.10 ns that bounds cp_offset. The flag stayed clear at 1.94 ns, but the margin leaves out the flip-flop's aperture.

## MMD at the crossings

On the MMD of commit 9d70ff3 (ip/mmd.sp md5 09d59b643f6d73bbf2992dff0e8922b4, the bench of commit 717e7b1) neither crossing with fast passives at 105 C and 1.14 V divided. At ss transistors neither fdiv nor the word register's clock ever rose (build/work/x_mmd_ssfastpassives of that run, div2 at 0.31 V of differential peak), and at ff transistors only the first divisions after two releases ended in an fdiv edge (build/work/x_mmd_fasthot of that run, div2 at 0.34 V). The bench stopped at the first missing fdiv edge of the walk, so neither run printed a figure. The runs at slow and cold and at ff with slow passives were stopped before their end. The MMD now clocks its first cell straight from div2, without coupling capacitors (note MMD at 105 C and 1.14 V with fast passives, which gives the failure, its cause and the attempts).

The mmd bench was run once at each crossing on the MMD of ip/mmd.sp md5 1ede4e6476dc4cf31df93ff916b6d7ff, with the bench of commit c5ce727 (fast and hot, ss with fast passives) or 92db7be (the other two), which differ only in the crossing case that these corners do not run. Fast and hot came from `signoff sim signoff/driqo.toml mmd --corner ff --at temp=105 --at vdd=1.14 -j 1 --out build/work/x_mmd_fasthot`. The other three came from extra corners of the scratch configuration build/crossings.toml, which includes `signoff/driqo.toml`: ss_fastpassives, ff_slowpassives, and ss_cold for slow and cold (ss, 1.14 V, -40 C, wcs). ss_cold stands in for `--corner ss --at temp=-40` because under the ss corner's name the bench also runs its crossing case at 105 C, which that crossing does not need. Bold figures miss their row.

| figure | slow and cold | fast and hot, 1.14 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|
| count_errors (divider_count, 0) | 0 | 0 | 0 | 0 |
| release_errors (mmd_release, 0) | 0 | 0 | 0 | 0 |
| standby_ua (mmd_standby, at most 5) | 0.002 | **18.389** | 1.184 | 0.046 |
| release_latency_cycles, release_step_phase | 4, 0.282 | 3, 0.525 | 4, 0.803 | 3, 0.580 |
| power_mw | 2.382 | 3.328 | 2.962 | 3.317 |
| fdiv_delay_ps | 254.9 | 281.3 | 186.4 | 259.1 |
| capture_advance_ps, capture_excess_ps | 1060.8, 382.8 | 953.0, 275.0 | 1045.8, 367.8 | 913.7, 235.7 |
| tank_swing_v | 0.815 | 0.462 | 0.451 | 0.820 |
| cpu_minutes | 74.0 | 47.1 | 45.4 | 46.2 |
| run folder | build/work/x_mmd_slowcold | build/work/x_mmd_fasthot | build/work/x_mmd_ssfastpassives | build/work/x_mmd_ffslowpassives |

At slow and cold the MMD and mmd_dummy draw 1.7 nA in standby, of which up to about 1 nA may flow into the standby deck's 1 Tohm shunts (0.7 nA at ff), and `signoff sim` marks mmd_standby as not measured because 0.002 uA looks like a figure in the wrong unit. The figure is right, and in CI the row reads at least 0.046 uA at every corner. This crossing took 74 CPU minutes against 45 to 47 at the others, on the same loaded host. Every row is met at the four crossings except mmd_standby at fast and hot.

The mmd bench's own crossing case (walk and one release at ss, 105 C, 1.14 V and fast passives) gave hot_fast_count_errors 0 in the ss run of commit c5ce727 (build/work/mmd_ss). `signoff sim` judges every row of the bench at the corner it is given, so these runs also list mmd_hot_fast_passives as not measured, which `signoff run` judges at ss alone.

### mmd_standby at fast and hot

At ff transistors, 105 C and 1.14 V the MMD and mmd_dummy draw 18.4 uA in standby (12.78 uA in the MMD's supply, 5.59 uA in the dummy's), against 5 uA for the row. The figure is leakage of fast transistors at 105 C. The netlist before this change draws 18.57 uA in the same standby deck (a copy of the run folder's deck on that netlist, build/work/diag_standby_fasthot_old), so the miss is not caused by the new clock input. It could not be seen before, because the old run stopped before its standby deck. It is a design miss of the MMD's standby at a crossing, and it is not mended here. A mend cuts the supply of the CML cells and the registers in standby, or uses devices of lower leakage there, and then every mmd row must be run again.

### div2 at ss with fast passives

The divider's own testbench was run on the drawn divider at the same crossing, with `signoff sim build/div2_crossings.toml div2 --corner ss_fastpassives -j 1 --out build/work/x_div2_ssfastpassives`, where build/div2_crossings.toml includes `signoff/div2.toml` and adds the corner ss_fastpassives (ss, 1.14 V, 105 C, bcs). It loads the divider with mmd_dummy of the same commit: div2_divides 1, div2_swing 286.2 mV (at least 280), div2_power 2.156 mW.

## Not run

The quad testbench, the pnoise testbench and the loop benches were not run at the crossings. mmd_standby at fast and hot stands in `signoff/pending` as crossing_mmd_standby.
