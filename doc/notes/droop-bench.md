# C1 droop over a 1 ms hold

The droop bench (benches/droop.py) holds C1 at 0.6 V for 1 ms and reports how far the voltage across it moves. Every run is made at 105 C and 1.14 V whatever the corner's own temperature and supply, because the bench writes its own copy of the corner header with those two lines replaced. The process corner is the corner's. The filter is fed from the bias block, the pump of ip/cp.sp is tri-stated (en low, icp code 2, ioff code 3) and the PFD of ip/pfd.sp is held with en low and both inputs low, so the pump, the switch pair, the keeper and the window comparators all leak as drawn. Hold rises at 2 us, and the 1 ms hold is measured from 20 us after entry.

## Keeper offset

The keeper's reference gate is tied to vss inside lf, so the bench writes a copy of lf from the netlist (lf_offset) in which only the reference gate of xkb is brought out as a port. A source on that port is a source in series with the keeper's reference input, and it stays in the bench, never in the product. The copy with 0 V on the port is run against lf as drawn, and the two must agree within 2 uV in the offset and in the C1 change, or the bench fails. The source is set from the natural offset and corrected once from a short run, because the keeper passes only about 98% of it, so that the open outer switch sees 15 mV of either sign. That is the worst held level plus three sigma of the keeper's mismatch, as given in the hold switch pair note.

## Figures

| figure | meaning |
|---|---|
| c1_droop_mv | largest magnitude of the C1 change over 1 ms, of the two offset signs |
| droop_current_na | the same as a current on the drawn 123 pF |
| c1_change_pos_mv, c1_change_neg_mv | signed C1 change with +15 mV and -15 mV across the outer switch |
| switch_leak_pos_na, switch_leak_neg_na | outer switch drain current averaged over the hold |
| keeper_natural_offset_mv | offset across the outer switch with no source |
| copy_mismatch_uv | the copy with 0 V against lf as drawn |

`c1_droop_mv(work_dir)` runs the same measurement at the corner given by the SIGNOFF_* environment and returns c1_droop_mv, so the relock bench can take the droop from its own run.

## Results

`signoff sim CONFIG droop --corner CORNER` on the schematic, where CONFIG includes signoff/driqo.toml and adds the droop bench. Run folders build/work/lfspur_droop_tt, lfspur_droop_ss2 and lfspur_droop_ff. The budget is 10 mV in 1 ms (1.25 nA on 125 pF).

| figure at 105 C, 1.14 V | tt | ss | ff |
|---|---|---|---|
| keeper_natural_offset_mv | 2.67 | 1.93 | 3.41 |
| c1_change_pos_mv | 0.420 | 0.107 | 1.730 |
| c1_change_neg_mv | -0.654 | -0.167 | -2.690 |
| switch_leak_neg_na | 0.080 | 0.023 | 0.298 |
| c1_droop_mv | 0.654 | 0.167 | 2.690 |
| droop_current_na | 0.080 | 0.021 | 0.331 |
| copy_mismatch_uv | 0.004 | 0.002 | 0.001 |
| CPU (s) | 68 | 65 | 64 |

The negative offset leaks more, because the drain junction of xswa is then slightly forward biased. The worst case uses 27% of the budget, at ff. At tt the droop equals the outer switch's current over 123 pF within 0.1%, so the pump and the comparators reach C1 only through the keeper, which supplies their current at cpout. At ss and ff the two differ by about 10%, the shift of cap_cmim at those corners. droop_current_na always uses the drawn 123 pF.

## Operating point at 105 C

The bandgap's npn stops gmin and source stepping at 105 C in the deck with the pump and the lf copy. The bench therefore takes a .nodeset of the bias block's and the PFD's nodes from an operating point of those two alone at the hold's temperature and supply, as the loop bench does, together with rshunt=1e12. The shunt adds 0.6 pA at C1's top plate, 5 uV over the hold.

## Limits

The held level is 0.6 V only. The worst held level enters through the 15 mV offset, not through a run at 0.37 V or 0.82 V. The oscillator's varactors are a 0.67 pF capacitor on vtune, which the keeper drives and which does not reach C1.
