# Driqo

Driqo is a fractional-N quadrature LO synthesizer IP for the 5 GHz 802.11a transceiver of a WLAN chip, on IHP SG13G2 at 1.2 V (1.14 to 1.26 V) from -40 to 105 C. A quadrature-coupled LC VCO with quadrature-switched tails gives I and Q directly across the lower UNII channels, 5.18 to 5.32 GHz. It is locked to a 160 MHz reference through a CML divide-by-2 and a 2/3-chain multi-modulus divider steered by a dithered MASH 1-1-1 modulator, so f_out = 2 x 160 MHz x (16 + F/2^20) and one fraction step is 305 Hz.

Each core's tail transistors are gated by the other core's outputs through coupling capacitors, so the tail's common-drain node moves in phase with the swing, and a phase shift in the parallel NMOS coupling leaves only the I-leading mode with enough gain.

```
ref ──► pfd (ref buffer, window flags) ──► cp (Icp, Ioff) ──► lf (R1 C1 C2, R3 C3) ──► vtune
          ▲ fdiv                                                ▲ hold, cal             │
          │                                    bias (bandgap) ──┴── vmid, 20 uA each    ▼
        mmd 8..31 ◄── div2 ◄── I tank ┐                                         qvco (I and Q cores,
          ▲ p[4:0]                     ├─ lobuf I, lobuf Q ──► mixer loads        coil pi models,
          │                 Q tank ────┘── div2 copy ──► mmd_dummy               3-bit cmim bank)
        logic (ref): mash, through kit buffers
```

## Blocks

Every analog block is a hand-written SPICE subcircuit in `ip/`, one block a file, with the reasons for its sizes beside the devices and junction areas on every transistor. The divide-by-2 is drawn, and every bench simulates its extracted netlist. The other blocks carry estimated wire loads.

| block | file | function |
|---|---|---|
| qvco | ip/qvco.sp | two complementary LC cores, parallel NMOS coupling, quadrature-switched tails with a filtered bias and a standby footer, 3-bit cap_cmim bank with its open switches at about vdd/2, sg13_lv_pmos varactors on their own well, AC-coupled to the tank and biased from a filtered level |
| coil | ip/coil.sp | pi model of the tank coil, Q = 10 at 5.25 GHz |
| div2 | ip/div2.sp | static CML master-slave divide-by-2, one on each tank |
| lobuf | ip/lobuf.sp | CML LO buffer into a mixer-sized load, one for I and one for Q |
| mmd | ip/mmd.sp | four 2/3 cells with range extension (8 to 31), the first cell and the retiming pair clocked straight from div2's outputs, a word register clocked two input cycles ahead of fdiv that takes the presented word while held in reset, a CML retiming pair that releases the cells on an input edge, en that cuts every tail, and mmd_dummy |
| pfd | ip/pfd.sp | tri-state PFD of kit flip-flops with a delay in its reset, reference buffer, window flags sampled by inverters at l = 1.15 um that track the reset path from -40 to 105 C |
| cp | ip/cp.sp | current-steering pump, Icp 100 to 250 uA, offset sink of 0 to 3/16 of Icp, tri-state, self-cascoded reference mirrors so that Icp holds over the corners and crossings |
| lf | ip/lf.sp | third-order filter in rppd and cap_cmim, a pair of thick-oxide switches under C1 with the middle node held at vss in hold and a keeper, cal to vmid, window comparators |
| bias | ip/bias.sp | sub-1 V bandgap with start-up, 20 uA outputs, vmid |

## Layout

`layout/div2.py` draws the divide-by-2 with the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd, cap_cmim, ptap1, ntap1) and plain wires, 50 by 67 um. The master latch is the mirror image of the slave about the cell's centre line, and each latch stacks its tail, its clock pair and its four latch devices above the bias row. The clkp and clkn rails on Metal4 run from their coupling capacitors at the two sides across both latches, mirror images of each other, and the four cross-coupling rails between the latches are one length with vdd shields beyond the outer two. Both copies (I and Q) are the same cell. Ports are labelled on metal in the top cell: clkp and clkn on the coupling capacitors' TopMetal1 plates, outp and outn on Metal4, vdd, vss, en and vbias on Metal2. The coils stay pi models outside the drawn cell. Substrate ties (ptap1) sit under the vss rail, and three tie columns run from it to the top of the latch rows, on the centre line and outside each latch. No part of the N+ active then lies farther than 11.2 um from a tie, against the 20 um of the kit's rule LU.b.

![div2 layout](doc/plots/div2_layout.png)

Magic writes each gate stripe of a multi-finger PCell as a transistor of its own. `layout/merge_fingers.py` writes the stripes back as the schematic's devices, with their widths, diffusion areas and perimeters summed, and keeps Magic's wiring capacitors. signoff/div2.toml checks that netlist against the schematic and against Magic's capacitance, and both configurations simulate it. The kit's model divides a device's outer fringe capacitance by its finger count, so the separate stripes had carried about 11 fF more on each tail's drain than the ten-finger device that is drawn, and they cost twice the device evaluations. The divider's own rows, with the figures of the stripes in the CI run of b23caa4 beside them, are under Results (doc/notes/div2-layout.md).

The divider's rows are judged in signoff/div2.toml alone, so its bench runs once in CI. The kit's KLayout deck, which the sign-off runs, passes LU.b for an N+ area of which any part lies within 20 um of a tie, while the rule asks it of every part, so tests/test_div2_layout.py checks every part of the drawn cell. The planted layout fault (tests/faults/div2_slave_clock.patch, the slave's hold pair drawn onto the ckn rail) is caught by LVS.

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, clocked by the reference. The top, `driqo_logic`, holds the register block, the 20-bit MASH 1-1-1 with zero-mean LSB dither, the bank search, the sequencer (start-up, band step, standby and wake), the lock detector and the Gray-coded fdiv counter. Its ports and registers are in doc/notes/logic-design.md. In the transistor loop the modulator runs in ngspice through d_cosim (`rtl/loop_logic.sv`), and each output enters the analog blocks through a kit buffer on transistors.

The logic keeps these rules, which came from cases found by reading the plan:

- A word_load starts a bank search unless hold bank is set, and a word loaded in standby starts it after wake.
- The band step acts on a window comparator that stays set for 64 cycles whenever the loop has been closed for 256 cycles, locked or not. A step followed by the opposite comparator, or a comparator at the end of the bank, sets cal_fail instead of stepping again.
- lock needs 128 clear cycles of both window flags with both vtune comparators clear, and counts only with the loop closed. lock clears, and the slip count takes a new reference, at standby entry, word_load, every bank search, every band step and wake. lost_lock sets only from lock with no commanded change pending.
- At wake the logic presents the first modulus, lengthened by the locked phase offset in input cycles, while the MMD is still held in reset, and enables the PFD and pump at the following falling reference edge.
- The register accepts only the offset-current code 3/16, the one code that keeps the pump one-sided on every fractional channel with the pump's present weights. A write to an unused address or of a refused value changes nothing and sets the sticky reg_error.

The Icp table's defaults (16'hA955) give each band 200 uA times 290 MHz/V over its middle-span gain from the qvco bench at tt, rounded to the nearer pump code.

The modulus word must change at least 1.5 ns from every capture edge over 40 to 60% reference duty. The MMD takes the word into a register clocked two of its input cycles ahead of the fdiv edge and hands it to the cells at that edge, so the margin is made in the divider at every corner, and the logic bench checks it with the early capture's delays at ss and ff (doc/notes/mmd-word-timing.md).

## Logic flow

The logic goes through the kit's stock OpenROAD-flow-scripts for ihp-sg13g2 (`$FLOW_HOME`) from the design configuration in `flow/`, with Yosys reading the SystemVerilog through read_slang. ref_clk is timed at 160 MHz and fdiv at 400 MHz, the two asynchronous to each other, with a 5% early and late derate, and the flow repairs the kit's slow and fast Liberty corners. The flow bench (benches/flow.py) runs the flow to its finish stage in its own run folder and then times 6_final.odb with each corner's Liberty loaded alone. `signoff run` runs it with the other benches, and it runs alone with:

```
make flow
```

It runs on one core (FLOW_CORES sets the flow's threads), 13 minutes in the CI run below. The flow's `make lvs` is left out, because it fails as installed. The constraints, settings and the RTL changes that closed timing are in doc/notes/logic-flow.md.

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_ns, worst of slow and fast | 0.2102 (slow) |
| hold_slack_ns, worst of slow and fast | 0.0814 (fast) |
| area_um2, standard cells | 72615.9 |
| cell_count | 4804 |
| runtime_s, wall time of the flow | 780 |

These come from the flow bench in the CI run of eab6657 (Results below), where it ran beside the other benches on one core token. The CI runs of 9d20c78 and 94a4286 printed the same slacks, area and cell count, with 997 s and 1183 s of flow. The delay from the falling reference edge to p (p_delay_ns) is 1.5896 ns at the slow corner, well over the 0.321 ns that the modulus word margin allows, and stays open in `signoff/pending`.

## Loop model

`model/` holds an edge-by-edge model of the loop: the filter is solved exactly between events, the oscillator phase is integrated through the measured tuning table, and the PFD reset, the pump's switching and offset, the divider delays, leakage and seeded noise sequences follow the block benches. Each bench that uses it measures the blocks at its own corner in the same command and fits it there (doc/notes/model-loop.md). The logic bench drives the RTL under cocotb with the model as its analog side, and so does the relock bench through standby and wake. The model and loop benches run the model with its own copy of the modulator, which a test holds bit-exact to `rtl/mash.sv` on every channel of the list. The model bench fits the tuning of each band that a channel uses at five points.

## Results

The QVCO was redesigned for ss, -40 C and 1.14 V and its bank re-centred for the passive crossings, the MMD's first cell for 105 C with fast passives, and the PFD's window flags and the pump's mirrors for the crossings (Blocks above, crossings note). Every figure below comes from `bash .ci/run` on a clean clone of commit eab6657 with an empty HOME, run here on 8 cores from 07:37 (`signoff run -j 12 signoff/driqo.toml` beside `signoff/div2.toml` and the tests, with every simulator holding one of 8 core tokens), called below the CI run of eab6657. Apart from two KLayout runs of a few seconds in its first minute, nothing else ran on the host. That run ended with exit 0 after 6388 s and 776.3 CPU minutes: signoff/driqo.toml SIGNOFF OPEN (68 of 69 spec items passed in 5977 s, model_agreement in `signoff/pending` the only failure, the three planted faults caught in 405 s), signoff/div2.toml SIGNOFF PASS and 611 tests passed. The divide-by-2 is simulated in every bench that holds it from its drawn layout: Magic's extraction, with each multi-finger device's gate stripes written back as one device (div2 layout note). Every other block is simulated from its SPICE schematic. Each figure names its run: a transistor bench, the loop bench's behavioural settling run (oscillator and dividers fitted on transistors at the corner, in the phase domain), or the loop model fitted at the corner by the bench that prints it. Phase noise and jitter are estimates from simulated sensitivities and device noise. The datasheet (doc/datasheet.md) still holds the specification table and prose of the CI run of 94a4286, on the former QVCO, and is not yet rewritten from this run.

### Rows of the specification

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| tuning_low | at most 5.12 GHz | 4.9296 | 4.8768 | 4.9702 | qvco bench, transistors, eab6657 |
| tuning_high | at least 5.38 GHz | 5.6310 | 5.6249 | 5.6235 | qvco bench, transistors, eab6657 |
| band_overlap | at least 0 MHz | 62.74 | 54.56 | 78.99 | qvco bench, transistors, eab6657 |
| quadrature_error | at most 2 deg | 0.6531 (worst of 20 samples) |  |  | quad bench, 20 fixed-seed mismatch samples at tt, band 0 from the I kick, transistors, eab6657 |
| quadrature_corners | at most 2 deg | 0.0139 | 0.0045 | 0.0165 | quad bench, bands 0, 3 and 7 from both kicks, transistors, eab6657 |
| phase_noise | at most -108 dBc/Hz | -114.29 | -113.06 | -115.01 | pnoise bench, estimate from the checked ISF and .noise on transistors, eab6657 |
| jitter | at most 1.5 ps | 1.2073 | 1.3395 | 1.1670 | model bench, estimate, model fitted at the corner, eab6657 |
| fractional_spur | at most -40 dBc | -70.69 | -70.75 | -70.14 | model bench, model fitted at the corner, eab6657 |
| relock | at most 4 us | 2.537 | 2.731 | 1.837 | relock bench, model around driqo_logic under cocotb, droop from a transistor hold, MMD latency and delay fitted to transistor releases at the corner, eab6657 |
| reference_spur | at most -42 dBc | -65.89 | -67.58 | -62.74 | spur bench, transistors, eab6657 |
| power | at most 90 mW | 27.72 |  |  | power bench, whole transistor deck in lock, eab6657 |
| divider_count | 0 cycles | 0 | 0 | 0 | mmd bench, transistors, eab6657 |
| lock_typical, lock_corners | at most 50 kHz | 1.085 | 2.986 | 8.727 | loop bench, settling run in the phase domain, eab6657 |
| lock_count | 0 cycles | 0 | 0 | 0 | loop bench, 16 cycles on transistors, eab6657 |
| lock_sign | 0 cycles | 0 | 0 | 0 | loop bench, 16 cycles on transistors, eab6657 |
| model_agreement | at most 20% | 75.78 | 107.78 | 41.71 | loop bench, model against the transistor run, eab6657 |

The 20 mismatch samples of quadrature_error in the CI run of eab6657 reach 0.6531 deg at their worst (tt sample 12, then sample 20 at 0.5899), so the stretch goal of 1 deg is met too. The quad bench runs at 50 steps a cycle, where the worst sample moved by 0.0029 deg from 200 steps (quad cost note), and its one-run shortcut was checked against all six runs on one sample (doc/notes/quad-error.md). The logic rows come from the logic bench at design values with no transistor corner: logic_reset 0 unknown outputs, logic_bench 0 failing cases, with the MMD's early capture delays at ss and ff. The flow rows come from the flow bench in the same run: logic_routed 0 route violations, logic_setup 0.2102 ns and logic_hold 0.0814 ns (Logic flow above).

step_error_pct is the largest difference between the loop model and the transistor run started in lock in the per-cycle output frequency deviation over the 16 reference cycles after a 0.3 ns phase step, as a share of the peak of the transistor response. On the redesigned QVCO it misses at every corner in the CI run of eab6657, whose spec check ended SIGNOFF OPEN with 68 of 69 items passed and model_agreement, in `signoff/pending`, its only failure (doc/notes/loop-model-agreement.md, seven attempts on the former core).

### The drawn divider

signoff/div2.toml, in the CI run of eab6657 (SIGNOFF PASS, area 3328 um2, DRC clean, LVS matched, the planted layout fault caught by LVS). The last column is the same bench on Magic's stripes in the CI run of b23caa4, tt / ss / ff.

| row | bound | tt | ss | ff | Magic's stripes, b23caa4 |
|---|---|---|---|---|---|
| div2_divides (div2_ok) | at least 1 pass | 1 | 1 | 1 | 1 / 1 / 1 |
| div2_swing (div2_swing_mv) | at least 280 mV | 379.7 | 309.0 | 410.9 | 386.7 / 295.8 / 435.2 |
| div2_power (div2_power_mw) | at most 3.6 mW | 2.68 | 2.11 | 3.11 | 2.65 / 2.07 / 3.10 |

### Project rows

| bench | row | bound | tt | ss | ff |
|---|---|---|---|---|---|
| qvco | qvco_gain_spread (gain_spread) | at most 2 ratio | 1.218 | 1.332 | 1.226 |
| qvco | qvco_oxide (oxide_ratio) | at most 1.1 of vdd | 1.023 | 1.023 | 1.020 |
| qvco | qvco_mode (mode_errors) | at most 0 runs | 0 | 0 | 0 |
| qvco | qvco_coupling_low (coupling_ratio_min) | at least 0.5 ratio | 0.549 | 0.533 | 0.568 |
| qvco | qvco_coupling_high (coupling_ratio_max) | at most 0.6 ratio | 0.556 | 0.541 | 0.575 |
| qvco | qvco_swing (swing_min_v) | at least 0.4 V | 0.754 | 0.548 | 0.832 |
| qvco | qvco_cold_swing (cold_swing_min_v), at -40 C and 1.14 V | at least 0.4 V |  | 0.714 |  |
| qvco | qvco_cold_settle (cold_unsettled_runs) | at most 0 runs |  | 0 |  |
| qvco | qvco_cold_mode (cold_mode_errors) | at most 0 runs |  | 0 |  |
| qvco | qvco_cold_coupling_low, qvco_cold_coupling_high (cold_coupling_ratio_min, _max) | 0.5 to 0.6 ratio |  | 0.5065, 0.5090 |  |
| qvco | qvco_fast_passives_low (f_low of band 7 at 105 C, 1.14 V, fast passives) | at most 5.12 GHz |  | 5.0887 |  |
| qvco | qvco_slow_passives_high (f_high of band 0 at -40 C, 1.26 V, slow passives) | at least 5.38 GHz |  |  | 5.4930 |
| mmd | mmd_release (release_errors) | at most 0 releases | 0 | 0 | 0 |
| mmd | mmd_standby (standby_ua) | at most 5 uA | 0.223 | 1.184 | 0.046 |
| mmd | mmd_hot_fast_passives (hot_fast_count_errors at 105 C, 1.14 V, fast passives) | at most 0 cycles |  | 0 |  |
| lobuf | lobuf_swing (lobuf_swing_mv) | at least 350 mV | 462.5 | 468.0 | 446.7 |
| lobuf | lobuf_power (lobuf_power_big_mw) | at most 5 mW | 4.16 | 3.81 | 4.55 |
| lf | lf_low_trip (vt_low_trip_v) | 0.33 to 0.37 V | 0.3464 | 0.3415 | 0.3542 |
| lf | lf_high_trip (vt_high_headroom_v) | 0.33 to 0.37 V | 0.3499 | 0.3464 | 0.3551 |
| lf | lf_hold (c1_wake_mv) | -10 to 10 mV | 0.4152 | 0.3085 | 0.6006 |
| bias | bias_startup (start_error_pct) | -5 to 5 % | 0.37 | 0.21 | 0.54 |
| bias | bias_current (ib_rppd_error_pct) | -12.5 to 12.5 % | 1.31 | 1.67 | 1.19 |
| bias | bias_vmid (vmid_error_mv) | -10 to 10 mV | 0.31 | -1.96 | 2.56 |
| bias_start | bias_start_state (state_errors), worst of 20 samples | at most 0 ramps | 0 | 0 | 0 |
| bias_start | bias_start_current (start_current_pct), worst of 20 samples | -12.5 to 12.5 % | 9.20 | 10.78 | 8.05 |
| bias_start | bias_start_vmid (start_vmid_mv), worst of 20 samples | -10 to 10 mV | -7.37 | -9.69 | 8.07 |
| pfd | pfd_reset_pulse (reset_pulse_ps) | at least 200 ps | 443.4 | 625.0 | 325.7 |
| pfd | pfd_window_flags (window_errors) | at most 0 cases | 0 | 0 | 0 |
| pfd | pfd_disabled (disabled_pulses) | at most 0.1 fraction of vdd | 0.00025 | 0.00021 | 0.00025 |
| pfd | pfd_window_flags_slow_cold (window_errors at -40 C and 1.14 V) | at most 0 cases |  | 0 |  |
| pfd | pfd_fast_passives_reset_pulse, _window_flags, _disabled (at 105 C, 1.14 V, fast passives) | as the rows above |  | 625.0 ps, 0, 0.00021 |  |
| cp | cp_current (icp_up_ua) | 175 to 225 uA | 197.82 | 176.05 | 224.09 |
| cp | cp_current_slow_cold, cp_current_fast_hot (icp_up_ua at ss, -40 C and at ff, 105 C, 1.14 V) | 175 to 225 uA |  | 178.56 | 217.95 |
| cp | cp_mismatch (icp_mismatch_pct) | at most 5 % | 0.23 | 0.14 | 0.85 |
| cp | cp_tristate_leakage (tristate_na) | -1.25 to 1.25 nA | 0.01 | 0.53 | 0.03 |
| cp | cp_offset (ioff_code3_pct) | 12.3 to 21.3 % | 18.56 | 18.46 | 18.65 |
| mash_cosim | mash_mean_modulus (mean_modulus) | 16.1719 to 16.2031 modulus | 16.1875 | 16.1875 | 16.1875 |
| mash_cosim | mash_sum_excess (sum_excess) | -4 to 4 cycles | 0 | 0 | 0 |
| mash_cosim | mash_low_modulus (modulus_low) | at least 13 modulus | 14 | 14 | 14 |
| mash_cosim | mash_high_modulus (modulus_high) | at most 20 modulus | 18 | 18 | 18 |
| droop | droop_hold (c1_droop_mv) | at most 10 mV | 0.654 | 0.167 | 2.690 |
| model | margin_min (margin_min_deg) | at least 45 deg | 51.42 | 51.39 | 50.70 |
| model | model_tuning_fit (tuning_gain_error_pct) | at most 10 % | 4.06 | 3.62 | 6.52 |

Every row above comes from the CI run of eab6657. The bias_start rows take 20 fixed-seed mismatch samples at each corner, each ramped from 0 V in 10 ns and in 100 us. The lf bench prints the drawn filter's bandwidth and margin at its design point (290 MHz/V, 202.5 uA, N 32.75) as design figures, not measurements: 0.995 MHz and 50.7 deg at tt. The model bench measures them at every channel's lock point: margin_min above.

### Loop bench detail

From the CI run of eab6657.

| figure | tt | ss | ff |
|---|---|---|---|
| bank | 4 | 3 | 4 |
| signed frequency error of the settling run (kHz) | -1.085 | -2.986 | -8.727 |
| start error of the locked run (ns) | -0.079 | -0.068 | 0.283 |
| judged late and early cycles | 4, 10 | 5, 10 | 10, 3 |
| distinct moduli in the 16 cycles | 6 | 6 | 6 |
| CPU of the settling run (s) | 1057 | 979 | 1107 |
| CPU of the locked run (s) | 1631 | 1152 | 1953 |

`make lock-full`, the whole transistor deck settling for 2 us, has not been run. The locked run at tt of the sign-off run of 7655288 simulated about 119 ns in about 1700 CPU seconds (14.3 CPU seconds a nanosecond), so the 2 us run needs about 8 CPU hours on one core.

### CPU time by bench

CPU minutes of the simulators and the bench's own process, as each bench printed them in the CI run of eab6657, beside those of the CI run of 9d20c78. The whole CI run of eab6657 took 776.3 CPU minutes (`.ci/run` prints it), against the plan's budget of 500.

| bench | tt | ss | ff | CI run of 9d20c78, tt / ss / ff |
|---|---|---|---|---|
| qvco | 29.3 | 32.7 (3.4 of it the slow, cold case and 3.1 the fast passives) | 37.1 (2.6 of it the slow passives) | 25.2 / 23.7 / 27.9 |
| quad, corner (six runs) | 14.5 | 12.8 | 17.3 | 11.2 / 9.1 / 12.8 |
| pnoise | 32.5 | 28.5 | 29.5 | 22.8 / 21.5 / 22.4 |
| model | 19.8 | 17.6 | 20.9 | 22.9 / 17.5 / 23.7 |
| loop | 55.8 | 43.4 | 62.3 | 59.1 / 45.8 / 66.3 |
| relock | 14.7 | 12.3 | 14.5 | 13.7 / 12.5 / 15.1 |
| spur (gain and lock runs) | 10.1 | 9.5 | 11.1 | 10.8 / 10.7 / 12.4 |
| power (its fit and locked deck) | 15.2 |  |  | 16.8 |
| mmd | 30.4 | 46.1 (16.3 of it the crossing case) | 35.5 | 35.5 / 52.0 / 35.8 |
| logic | 0.6 |  |  | 0.9 |

The droop and block benches print no CPU figure, and the flow ran for 780 s on one core. The loop benches wrote their commands 44 to 49 minutes after the CI start and ended 96 to 99 minutes in, the last benches of the spec check, which ended after 5977 s.

## Running

The sign-off needs the `signoff` command on the PATH (the project's sign-off tool, which it does not carry), ngspice with d_cosim, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. The logic bench uses cocotb with Icarus, pinned in `requirements.txt`. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job is the sign-off run from a fresh clone, one command:

```
make signoff
```

It installs the Python packages of `requirements.txt`, builds the logic images and draws the divider, because both configurations read its layout, then runs `signoff run signoff/div2.toml` and `signoff run -j 12 signoff/driqo.toml`. `make layout` runs `layout/div2.py` in KLayout with the kit's PCells and writes build/layout/div2.gds, then takes Magic's extraction through `signoff extract` and writes it back with each multi-finger device as one instance (`layout/merge_fingers.py`, build/layout/div2.spice). Neither file is committed. signoff/div2.toml signs off the drawn divider alone (DRC, LVS, extraction, its three rows at tt, ss and ff, and the planted layout fault), and signoff/driqo.toml simulates the same extracted cell in every bench that holds div2.

signoff/driqo.toml plants three faults of its own in copies of the project: the band step from lock in the wrong direction (tests/faults/seq_band_step.patch, caught by logic_bench), the pump's replica sink one finger short (cp_replica_finger.patch, caught by cp_mismatch) and the bias block's pump output at a quarter of its size (bias_pump_output.patch, caught by relock). The sign-off applies each patch to a copy of the project and reruns the named row there, and the CI run under Results caught all three. Their figures are in doc/notes/planted-faults.md.

The tests (measurement code, the model, the modulator against its bit-exact Python reference, the logic's measurement helpers, the flow bench's report parsing, the core tokens, and the Icarus builds of the logic), which install the packages of `requirements.txt` first:

```
make test
```

`bash .ci/run` installs the Python packages of `requirements.txt`, builds the logic images and draws the layout, then runs the tests and both sign-off configurations side by side and prints the test log, the divider's sign-off and `signoff/pending`. signoff/driqo.toml runs on twelve slots, so that the loop benches start with the mmd benches and each planted fault gets four, and every simulator of the benches holds one of the run's core tokens while it runs (lib/cores.py), so that no more simulators run than the host has cores; the loop benches' locked runs, which end the sign-off, take them first (doc/notes/ci-time.md).

Longer runs are make targets, outside CI: `make lock-full` (the whole transistor deck settling for 2 us, about 8 CPU hours, not run yet) and `make swaps` (the settling run with the stand-ins replaced one block at a time, recorded in doc/notes/loop-swaps.md). `make plots` redraws the tuning curves and the lock transient from the last sign-off run, and the divider's layout (doc/plots/div2_layout.png) from layout/div2.py. `make datasheet RUN=...` writes the datasheet's specification table from a run's values. The quad bench's six-run check of one mismatch sample (the quad_full bench, which no row reads) and the crossings of the corners were run by hand outside CI (doc/notes/quad-error.md, doc/notes/crossings.md).
