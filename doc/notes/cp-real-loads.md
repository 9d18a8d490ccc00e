# Pump and PFD benches on the drawn filter and the bias block

The cp and pfd benches load the pump with the drawn filter (ip/lf.sp, hold and cal low through kit buffers, 0.67 pF of varactor on vtune) and feed the pump and the filter from the bias block (ip/bias.sp, ib_cp and ib_lf, vmid to the filter). The bias outputs that no block here uses end in 30 kohm, the drop of their receivers' diodes. In the cp bench a zero-volt source between ib_cp and the pump's bias pin reads the current that the pump receives, and the dc sweeps still force cpout through 1 mohm, so the filter adds only its own leakage at cpout to the dc figures.

## Results

`signoff sim signoff/driqo.toml cp --corner CORNER` and the same for pfd, on the schematic with the pump as drawn (ip/cp.sp unchanged). Run folders build/work/lfspur_cp_tt, _ss and _ff for cp, and build/work/lfspur_pfd_tt, _ss and _ff for pfd.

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

## cp_current misses at ff

The bias core holds a flat voltage over rppd, so the current that it gives the pump follows 1/rppd, from 18.36 uA at ss to 22.94 uA at ff. The row's bounds are 1.286 apart and the bias alone takes 1.25 of that, so the pump's own gain must hold within about 3% over the corners. As drawn it moves by 7.7%, and with the ideal 20 uA source gone the up current at ff is 241.65 uA.

An operating-point probe of the pump alone (up held, cpout at 0.6 V, a deck outside the project under build/work/lfspur_probe) put nearly all of that spread in the first mirror. Its thin-oxide legs sit one switch drop below the PMOS diode, near vdd - 0.5 V, while the input diode sits at 0.45 V, and the kit's thin-oxide NMOS has a low output resistance even at long channels (cp compliance note). The leg ratio was 1.260 at ss and 1.344 at ff against 1.270 drawn. Four changes of that mirror were tried.

| attempt | change | up current at ss | up current at ff | run |
|---|---|---|---|---|
| 1 | thin-oxide mirror at l=4u in place of 1u, same ratio | 177.70 uA | 233.62 uA, missed | probe, build/work/lfspur_probe1_ss and _ff |
| 2 | thick-oxide mirror at l=2u (diode 16.09 um, 5 um leg fingers) | 170.74 uA, missed | 216.86 uA | probe, build/work/lfspur_probe2_ss and _ff |
| 3 | as 2 with the diode at 15.6 um | 175.87 uA | 223.37 uA | cp bench, build/work/lfspur_cp5_ss and lfspur_cp3_ff |
| 4 | thin-oxide mirror as drawn, thick-oxide leg switches (2 um / 0.45 um) to pull the leg drains down | 164.62 uA, missed | 229.59 uA, missed | probe, build/work/lfspur_probe4_ss and _ff |

The thick-oxide legs held their ratio within 0.8% between ss and ff, and attempt 3 met the row at both ends with 0.5% and 0.7% of margin (197.10 uA at tt, build/work/lfspur_cp4_tt). It moved the input diode to 0.81 V, where the bias block delivers about 2% less into it (18.03 against 18.36 uA at ss). Attempt 3 was not kept, for two reasons found in its runs:

- The cp bench's operating point failed at ss and 105 C at the bandgap's npn (build/work/lfspur_cp3_ss), also with rshunt=1e12 (lfspur_cp4_ss). A .nodeset of the bias core at its ss levels mended ss (lfspur_cp5_ss) but broke the first dc sweep point at tt (lfspur_cpf_tt), and so did levels that follow vdd (lfspur_cpg_tt).
- In the spur bench at tt (build/work/lfspur_spurf_tt) the tight-reltol ripple run settled to about 50 fC of net charge a cycle, although search runs at lags on either side of its own gave about -2 fC and +7 fC, so the lock search failed. The cause was not found.

In attempt 4 the leg drains fell to 0.24 V at ss and stayed at 0.44 V at ff, the leg ratio fell to 1.152 at ss against 1.276 at ff, and the spread grew. ip/cp.sp therefore stays as drawn, and cp_current stands unmet at ff with 241.65 uA. The fix to finish is attempt 3 with an operating point that converges at every corner. Note that the loop gain follows Icp times R1, and R1 is rppd too, so the gain moves far less than Icp over the corners.

At the crossings the row misses at both ends, with 173.05 uA at ss, -40 C and 1.14 V and 233.58 uA at ff, 105 C and 1.14 V. The pump's gain from 20 uA falls to 183.4 uA at the slow cold crossing, so a mend of the first mirror must be run there as well (crossings note, filter, pump and PFD at the crossings).

## Tri-state at ss

The tri-state figure at ss is 0.54 nA with the drawn filter on cpout, against 0.25 nA with the stand-in. The difference is the filter's own leakage at cpout (the cal switches with vmid 30 mV below the forced 0.6 V, and the keeper's transmission gate) at 105 C. In hold the keeper supplies that current through cpout, so it does not reach C1 (droop bench note).
