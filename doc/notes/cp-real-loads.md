# Pump and PFD benches on the drawn filter and the bias block

The cp and pfd benches load the pump with the drawn filter (ip/lf.sp, hold and cal low through kit buffers, 0.67 pF of varactor on vtune) and feed the pump and the filter from the bias block (ip/bias.sp, ib_cp and ib_lf, vmid to the filter). The bias outputs that no block here uses end in 30 kohm, the drop of their receivers' diodes. In the cp bench a zero-volt source between ib_cp and the pump's bias pin reads the current that the pump receives, and the dc sweeps still force cpout through 1 mohm, so the filter adds only its own leakage at cpout to the dc figures.

## The pump's reference chain

The bias current reaches the pump's sink gate through three mirrors: the thin-oxide input diode and its code legs, the PMOS diode and its copy, and the thick-oxide sink diode with the sinks and their replica. The bias itself follows 1/rppd, from 18.36 uA at ss to 22.94 uA at ff, and the row's bounds (175 to 225 uA) are only 1.286 apart, so the chain's gain must hold within about 3% over the corners, centred near 9.67 uA of up current per uA of bias.

Each of the first two mirrors is a self-cascode on both its diode side and its output side: a long device under a wide one with the same gate. The long devices of a mirror then sit at the same drain voltage whatever the output's own drain, which removes most of the drain dependence of the kit's thin-oxide devices (about 4% for 0.1 V of drain at l = 1 um for the NMOS).

| mirror | long device | wide device above it |
|---|---|---|
| input diode and code legs | as before, 1 um fingers at l = 1 um | 20 times the width at l = 2 um |
| PMOS diode and copy | as before, 30 um at l = 2 um | 120 um at l = 2 um |
| sink diode | thick oxide, 31.44 um at l = 2 um | thin oxide, 60 um at l = 0.3 um |

The sink diode's thin-oxide top holds its drain near 0.45 V, between the 0.39 and 0.54 V at which the sinks and the replica sink sit with cpout at 0.6 V over the corners and crossings, in place of the 0.69 to 0.85 V of its gate. The sinks are not cascoded, because that would take the low end of the compliance range. The sink diode is 5% wider than an eighth of the sink, which centres the up current between the ss and ff bounds (193.45 uA at code 2 from 20 uA of bias at tt). The offset sinks and the replica keep their ratios to the sink.

The cp bench now sets rshunt=1e12, because its first operating point failed to converge at ss and -40 C with this chain (build/work/first_x_cp_slowcold read 386.5 uA after the failed operating point). The shunt adds 1 pA at 1 V to each node.

## Results

`signoff sim signoff/driqo.toml cp --corner CORNER -j 1 --out build/work/RUN`, and the crossings as in the crossings note, on ip/cp.sp md5 640dad96fb660689e18d7166210d20cd (the committed file differs from it only in the comment on xmndiode, md5 6b4d5992cf193b229d24afe2b63c6485) and benches/cp.sp md5 d18d16f3307c67722812a1602d312620. Run folders build/work/cp_tt, cp_ss, cp_ff, x_cp_slowcold, x_cp_fasthot, x_cp_ssfastpass and x_cp_ffslowpass.

| figure | row bound | tt | ss | ff | ss, -40 C | ff, 105 C, 1.14 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|---|---|
| bias current received (uA) | | 20.45 | 18.36 | 22.94 | 18.86 | 22.40 | 22.15 | 18.93 |
| icp_up_ua, row cp_current | 175 to 225 | 197.82 | 176.05 | 224.09 | 178.56 | 217.95 | 211.36 | 185.64 |
| icp_up_at_20ua_ua | | 193.45 | 191.80 | 195.41 | 189.34 | 194.60 | 190.85 | 196.18 |
| icp_mismatch_pct, row cp_mismatch | at most 5 | 0.23 | 0.14 | 0.85 | 0.19 | 1.41 | 0.19 | 1.06 |
| tristate_na, row cp_tristate_leakage | -1.25 to 1.25 | 0.005 | 0.526 | 0.027 | -0.008 | 0.387 | 0.526 | 0.026 |
| ioff_code3_pct, row cp_offset | 12.3 to 21.3 | 18.56 | 18.46 | 18.65 | 18.41 | 18.60 | 18.41 | 18.65 |
| charge_per_cycle_fc | | 0.70 | 1.94 | -1.39 | 4.09 | -1.50 | 2.77 | -0.72 |
| icp_code0_ua to icp_code3_ua | | 100.0, 149.1, 197.8, 246.3 | 89.0, 132.8, 176.0, 218.9 | 113.3, 168.9, 224.1, 279.0 | | | | |
| CPU (s) | | 73 | 53 | 140 | 62 | 52 | 57 | 136 |

Every row is met at every corner and crossing. The least margins are 0.6% at ss (176.05 against 175) and 0.4% at ff (224.09 against 225). The CPU of the bench rose from 48, 35 and 83 s at tt, ss and ff with the first pump to 73, 53 and 140 s.

An operating-point probe of the pump with up held and cpout at 0.6 V (build/work/diag/probe.py and decomp.py, run folder build/work/diag/final1) gives each mirror's ratio of output to input current:

| mirror | drawn | tt | ss | ff | ss, -40 C | ff, 105 C, 1.14 V | ss, fast passives | ff, slow passives |
|---|---|---|---|---|---|---|---|---|
| code legs over input diode (code 2) | 1.270 | 1.2681 | 1.2641 | 1.2727 | 1.2583 | 1.2746 | 1.2630 | 1.2736 |
| PMOS copy over its diode | 1 | 0.9974 | 0.9966 | 0.9989 | 0.9914 | 0.9990 | 0.9951 | 0.9996 |
| replica sink over the sink diode | 0.954 | 0.9559 | 0.9516 | 0.9607 | 0.9486 | 0.9551 | 0.9491 | 0.9630 |

Against the first pump (section below), the legs' spread over the seven conditions fell from 12% to 1.3% and the copy's from 2.4% to 0.8%. The rest of the spread between ss and ff (1.9% in all) comes about equally from the legs and from the sink mirror, whose sinks follow cpout less one switch drop (0.43 V at ss, 0.53 V at ff) while the diode's drain stays near 0.45 V.

The planted fault of the replica sink (one finger short) still unbalances the pump: the operating-point probe gives 165.04 uA up against 197.96 uA down at tt (build/work/diag/fault), well past cp_mismatch. The spur, droop, relock, loop and model benches, which also carry the pump, were not run on the mended chain.

## The first pump

`signoff sim signoff/driqo.toml cp --corner CORNER` and the same for pfd, on the schematic with the first pump (ip/cp.sp md5 4d1b84bd03383bd79958ffda750aa9f8). Run folders build/work/lfspur_cp_tt, _ss and _ff for cp, and build/work/lfspur_pfd_tt, _ss and _ff for pfd.

| bench | figure | row bound | tt | ss | ff |
|---|---|---|---|---|---|
| cp | bias current received (uA) | | 20.46 | 18.36 | 22.94 |
| cp | icp_up_ua, row cp_current | 175 to 225 | 206.71 | 179.64 | 241.65, missed |
| cp | icp_up_at_20ua_ua | | 202.07 | 195.64 | 210.64 |
| cp | icp_mismatch_pct, row cp_mismatch | at most 5 | 0.22 | 0.15 | 0.80 |
| cp | tristate_na, row cp_tristate_leakage | -1.25 to 1.25 | 0.016 | 0.537 | 0.037 |
| cp | ioff_code3_pct, row cp_offset | 12.3 to 21.3 | 18.56 | 18.45 | 18.65 |
| cp | charge_per_cycle_fc | | 0.91 | 1.98 | -1.33 |
| cp | CPU (s) | | 48 | 35 | 83 |
| pfd | reset_pulse_ps, row pfd_reset_pulse | at least 200 | 443.4 | 625.0 | 325.7 |
| pfd | window_errors, row pfd_window_flags | at most 0 | 0 | 0 | 0 |
| pfd | disabled_pulses, row pfd_disabled | at most 0.1 | 0.00037 | 0.00021 | 0.00028 |
| pfd | CPU (s) | | 44 | 36 | 48 |

icp_up_at_20ua_ua is the up current scaled to 20 uA of received bias, the pump's own gain. Every row is met at the three corners except cp_current at ff.

### cp_current misses at ff

The bias core holds a flat voltage over rppd, so the current that it gives the pump follows 1/rppd, from 18.36 uA at ss to 22.94 uA at ff. The row's bounds are 1.286 apart and the bias alone takes 1.25 of that, so the pump's own gain must hold within about 3% over the corners. As drawn it moves by 7.7%, and with the ideal 20 uA source gone the up current at ff is 241.65 uA.

An operating-point probe of the pump alone (up held, cpout at 0.6 V, a deck outside the project under build/work/lfspur_probe) put nearly all of that spread in the first mirror. Its thin-oxide legs sit one switch drop below the PMOS diode, near vdd - 0.5 V, while the input diode sits at 0.45 V, and the kit's thin-oxide NMOS has a low output resistance even at long channels (cp compliance note). The leg ratio was 1.260 at ss and 1.344 at ff against 1.270 drawn. Four changes of that mirror were tried before the present chain.

| attempt | change | up current at ss | up current at ff | run |
|---|---|---|---|---|
| 1 | thin-oxide mirror at l=4u in place of 1u, same ratio | 177.70 uA | 233.62 uA, missed | probe, build/work/lfspur_probe1_ss and _ff |
| 2 | thick-oxide mirror at l=2u (diode 16.09 um, 5 um leg fingers) | 170.74 uA, missed | 216.86 uA | probe, build/work/lfspur_probe2_ss and _ff |
| 3 | as 2 with the diode at 15.6 um | 175.87 uA | 223.37 uA | cp bench, build/work/lfspur_cp5_ss and lfspur_cp3_ff |
| 4 | thin-oxide mirror as drawn, thick-oxide leg switches (2 um / 0.45 um) to pull the leg drains down | 164.62 uA, missed | 229.59 uA, missed | probe, build/work/lfspur_probe4_ss and _ff |
| 5 | self-cascodes on the first two mirrors, thin-oxide top on the sink diode, sink diode 5% wider (the present pump) | 176.05 uA | 224.09 uA | cp bench, build/work/cp_ss and cp_ff, and the crossings |

The thick-oxide legs held their ratio within 0.8% between ss and ff, and attempt 3 met the row at both ends with 0.5% and 0.7% of margin (197.10 uA at tt, build/work/lfspur_cp4_tt). It moved the input diode to 0.81 V, where the bias block delivers about 2% less into it (18.03 against 18.36 uA at ss). Attempt 3 was not kept, for two reasons found in its runs:

- The cp bench's operating point failed at ss and 105 C at the bandgap's npn (build/work/lfspur_cp3_ss), also with rshunt=1e12 (lfspur_cp4_ss). A .nodeset of the bias core at its ss levels mended ss (lfspur_cp5_ss) but broke the first dc sweep point at tt (lfspur_cpf_tt), and so did levels that follow vdd (lfspur_cpg_tt).
- In the spur bench at tt (build/work/lfspur_spurf_tt) the tight-reltol ripple run settled to about 50 fC of net charge a cycle, although search runs at lags on either side of its own gave about -2 fC and +7 fC, so the lock search failed. The cause was not found.

In attempt 4 the leg drains fell to 0.24 V at ss and stayed at 0.44 V at ff, the leg ratio fell to 1.152 at ss against 1.276 at ff, and the spread grew. None of the four was kept. Attempt 5 keeps the thin-oxide input at 0.41 to 0.52 V, where the bias block delivers its full current, and mends the copy and the sink mirror as well. Note that the loop gain follows Icp times R1, and R1 is rppd too, so the gain moves far less than Icp over the corners.

At the crossings the first pump missed the row at both ends, with 173.05 uA at ss, -40 C and 1.14 V and 233.58 uA at ff, 105 C and 1.14 V, because at -40 C every mirror of the chain lost 1% to 4% (crossings note, filter, pump and PFD at the crossings). Attempt 5 gives 178.56 uA and 217.95 uA there.

## Tri-state at ss

The tri-state figure at ss is 0.54 nA with the drawn filter on cpout, against 0.25 nA with the stand-in. The difference is the filter's own leakage at cpout (the cal switches with vmid 30 mV below the forced 0.6 V, and the keeper's transmission gate) at 105 C. In hold the keeper supplies that current through cpout, so it does not reach C1 (droop bench note).
