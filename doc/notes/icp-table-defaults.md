# Icp table defaults after the coupling change

The register block's Icp table defaults (`ICP_DEFAULTS`, 16'hFFAA) were chosen as 200 uA times 290 MHz/V over each band's middle-span gain at tt, when that gain ran from 280 MHz/V in band 0 to 240 MHz/V in band 7. With the coupling ratio raised to about 0.55 the qvco bench at tt gives 367 MHz/V in band 0 to 307 MHz/V in band 7 (QVCO coupling ratio note), so the same rule now gives code 1 (150 uA) in bands 0 to 4 and code 2 (200 uA) in bands 5 to 7, 16'hA955.

## Symptom

With 16'hA955 the logic bench (`signoff sim signoff/driqo.toml logic --out build/work/logic_icp`, on main with the retimed MMD) fails one of its 185 checks. The lower pump current in the model widens the spread of the fdiv edges in lock from 0.593 to 1.814 ns after the reference edge to 0.419 to 2.011 ns, so the capture lead that keeps the modulus word 1.5 ns from every capture edge narrows to 1.011 to 1.419 ns, and the word margin with the ff interface delays falls to 1.468 ns against 1.5 ns. With 16'hFFAA the same bench gives 0 failures and 1.665 ns at ff (build/work/logic_base).

## State

The defaults stay at 16'hFFAA, which is 30 to 50% more loop gain than the table's rule intends in every band. No transistor bench reads the table: the loop, spur and model benches run the pump at code 2. The model bench's margin_min row at code 2 covers the loop's stability at the new gain. The mismatch between the table and the rule stands in `signoff/pending` as icp_table_defaults until the word timing window is widened or the table is chosen with it.
