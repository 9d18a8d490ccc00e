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

It runs on one core (FLOW_CORES sets the flow's threads), about 17 minutes in the CI run below. The flow's `make lvs` is left out, because it fails as installed. The constraints, settings and the RTL changes that closed timing are in doc/notes/logic-flow.md.

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_ns, worst of slow and fast | 0.2102 (slow) |
| hold_slack_ns, worst of slow and fast | 0.0814 (fast) |
| area_um2, standard cells | 72615.9 |
| cell_count | 4804 |
| runtime_s, wall time of the flow | 997 |

These come from the flow bench in the CI run of 9d20c78 (Results below), where it ran beside the other benches on one core token; the CI run of 94a4286 printed the same slacks, area and cell count, with 1183 s of flow. The delay from the falling reference edge to p (p_delay_ns) is 1.5896 ns at the slow corner, well over the 0.321 ns that the modulus word margin allows, and stays open in `signoff/pending`.

## Loop model

`model/` holds an edge-by-edge model of the loop: the filter is solved exactly between events, the oscillator phase is integrated through the measured tuning table, and the PFD reset, the pump's switching and offset, the divider delays, leakage and seeded noise sequences follow the block benches. Each bench that uses it measures the blocks at its own corner in the same command and fits it there (doc/notes/model-loop.md). The logic bench drives the RTL under cocotb with the model as its analog side, and so does the relock bench through standby and wake. The model and loop benches run the model with its own copy of the modulator, which a test holds bit-exact to `rtl/mash.sv` on every channel of the list. The model bench fits the tuning of each band that a channel uses at five points.

## Results

The QVCO was redesigned for ss, -40 C and 1.14 V, the MMD's first cell for 105 C with fast passives, and the PFD's window flags and the pump's mirrors for the crossings (Blocks above, crossings note). Every figure below comes from `bash .ci/run` on a clean clone of commit 9d20c78, run here on 8 cores from 15:39 (`signoff run -j 12 signoff/driqo.toml` beside `signoff/div2.toml` and the tests, with every simulator holding one of 8 core tokens), called below the CI run of 9d20c78. Only light processes of two other work trees (single pytest files and Icarus runs) shared the host. That run ended with exit 0 after 7288 s and 770.4 CPU minutes: signoff/driqo.toml SIGNOFF OPEN (66 of 67 spec items passed in 6740 s, model_agreement in `signoff/pending` the only failure, the three planted faults caught in 543 s), signoff/div2.toml SIGNOFF PASS and 602 tests passed. Its 374 values are those of the run of 436f9ea, which had no core tokens and ended after 8549 s, to the last printed digit (CI time note). The divide-by-2 is simulated in every bench that holds it from its drawn layout: Magic's extraction, with each multi-finger device's gate stripes written back as one device (div2 layout note). Every other block is simulated from its SPICE schematic. Each figure names its run: a transistor bench, the loop bench's behavioural settling run (oscillator and dividers fitted on transistors at the corner, in the phase domain), or the loop model fitted at the corner by the bench that prints it. Phase noise and jitter are estimates from simulated sensitivities and device noise. The datasheet (doc/datasheet.md) still holds the specification table and prose of the CI run of 94a4286, on the former QVCO, and is not yet rewritten from this run.

### Rows of the specification

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| tuning_low | at most 5.12 GHz | 4.9946 | 4.9465 | 5.0299 | qvco bench, transistors, 9d20c78 |
| tuning_high | at least 5.38 GHz | 5.5173 | 5.4988 | 5.5228 | qvco bench, transistors, 9d20c78 |
| band_overlap | at least 0 MHz | 84.93 | 75.43 | 100.66 | qvco bench, transistors, 9d20c78 |
| quadrature_error | at most 2 deg | 0.6383 (worst of 20 samples) |  |  | quad bench, 20 fixed-seed mismatch samples at tt, band 0 from the I kick, transistors, 9d20c78 |
| quadrature_corners | at most 2 deg | 0.0120 | 0.0035 | 0.0125 | quad bench, bands 0, 3 and 7 from both kicks, transistors, 9d20c78 |
| phase_noise | at most -108 dBc/Hz | -114.62 | -113.39 | -115.26 | pnoise bench, estimate from the checked ISF and .noise on transistors, 9d20c78 |
| jitter | at most 1.5 ps | 1.1974 | 1.2820 | 1.1932 | model bench, estimate, model fitted at the corner, 9d20c78 |
| fractional_spur | at most -40 dBc | -70.80 | -71.74 | -69.83 | model bench, model fitted at the corner, 9d20c78 |
| relock | at most 4 us | 1.925 | 2.900 | 1.825 | relock bench, model around driqo_logic under cocotb, droop from a transistor hold, MMD latency and delay fitted to transistor releases at the corner, 9d20c78 |
| reference_spur | at most -42 dBc | -66.01 | -67.83 | -62.75 | spur bench, transistors, 9d20c78 |
| power | at most 90 mW | 27.78 |  |  | power bench, whole transistor deck in lock, 9d20c78 |
| divider_count | 0 cycles | 0 | 0 | 0 | mmd bench, transistors, 9d20c78 |
| lock_typical, lock_corners | at most 50 kHz | 1.866 | 6.176 | 9.344 | loop bench, settling run in the phase domain, 9d20c78 |
| lock_count | 0 cycles | 0 | 0 | 0 | loop bench, 16 cycles on transistors, 9d20c78 |
| lock_sign | 0 cycles | 0 | 0 | 0 | loop bench, 16 cycles on transistors, 9d20c78 |
| model_agreement | at most 20% | 75.27 | 98.18 | 41.22 | loop bench, model against the transistor run, 9d20c78 |

The 20 mismatch samples of quadrature_error in the CI run of 9d20c78 reach 0.6383 deg at their worst (tt sample 12, then sample 20 at 0.5864), so the stretch goal of 1 deg is met too. The quad bench runs at 50 steps a cycle, where the worst sample moved by 0.0029 deg from 200 steps (quad cost note), and its one-run shortcut was checked against all six runs on one sample (doc/notes/quad-error.md). The logic rows come from the logic bench at design values with no transistor corner: logic_reset 0 unknown outputs, logic_bench 0 failing cases, with the MMD's early capture delays at ss and ff. The flow rows come from the flow bench in the same run: logic_routed 0 route violations, logic_setup 0.2102 ns and logic_hold 0.0814 ns (Logic flow above).

step_error_pct is the largest difference between the loop model and the transistor run started in lock in the per-cycle output frequency deviation over the 16 reference cycles after a 0.3 ns phase step, as a share of the peak of the transistor response. On the redesigned QVCO it misses at every corner in the CI run of 9d20c78, whose spec check ended SIGNOFF OPEN with 66 of 67 items passed and model_agreement, in `signoff/pending`, its only failure (doc/notes/loop-model-agreement.md, seven attempts on the former core).

### The drawn divider

signoff/div2.toml, in the CI run of 9d20c78 (SIGNOFF PASS, area 3328 um2, DRC clean, LVS matched, the planted layout fault caught by LVS; the run of 436f9ea printed the same figures). The last column is the same bench on Magic's stripes in the CI run of b23caa4, tt / ss / ff.

| row | bound | tt | ss | ff | Magic's stripes, b23caa4 |
|---|---|---|---|---|---|
| div2_divides (div2_ok) | at least 1 pass | 1 | 1 | 1 | 1 / 1 / 1 |
| div2_swing (div2_swing_mv) | at least 280 mV | 379.7 | 309.1 | 410.9 | 386.7 / 295.8 / 435.2 |
| div2_power (div2_power_mw) | at most 3.6 mW | 2.68 | 2.11 | 3.11 | 2.65 / 2.07 / 3.10 |

### Project rows

| bench | row | bound | tt | ss | ff |
|---|---|---|---|---|---|
| qvco | qvco_gain_spread (gain_spread) | at most 2 ratio | 1.216 | 1.283 | 1.227 |
| qvco | qvco_oxide (oxide_ratio) | at most 1.1 of vdd | 1.019 | 1.019 | 1.017 |
| qvco | qvco_mode (mode_errors) | at most 0 runs | 0 | 0 | 0 |
| qvco | qvco_coupling_low (coupling_ratio_min) | at least 0.5 ratio | 0.552 | 0.534 | 0.571 |
| qvco | qvco_coupling_high (coupling_ratio_max) | at most 0.6 ratio | 0.557 | 0.539 | 0.576 |
| qvco | qvco_swing (swing_min_v) | at least 0.4 V | 0.776 | 0.601 | 0.844 |
| qvco | qvco_cold_swing (cold_swing_min_v), at -40 C and 1.14 V | at least 0.4 V |  | 0.758 |  |
| qvco | qvco_cold_settle (cold_unsettled_runs) | at most 0 runs |  | 0 |  |
| qvco | qvco_cold_mode (cold_mode_errors) | at most 0 runs |  | 0 |  |
| qvco | qvco_cold_coupling_low, qvco_cold_coupling_high (cold_coupling_ratio_min, _max) | 0.5 to 0.6 ratio |  | 0.509, 0.510 |  |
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
| model | margin_min (margin_min_deg) | at least 45 deg | 51.39 | 51.48 | 50.64 |
| model | model_tuning_fit (tuning_gain_error_pct) | at most 10 % | 3.96 | 3.42 | 6.47 |

Every row above comes from the CI run of 9d20c78. The bias_start rows take 20 fixed-seed mismatch samples at each corner, each ramped from 0 V in 10 ns and in 100 us. The lf bench prints the drawn filter's bandwidth and margin at its design point (290 MHz/V, 202.5 uA, N 32.75) as design figures, not measurements: 0.995 MHz and 50.7 deg at tt. The model bench measures them at every channel's lock point: margin_min above.

### Loop bench detail

From the CI run of 9d20c78.

| figure | tt | ss | ff |
|---|---|---|---|
| bank | 4 | 3 | 4 |
| signed frequency error of the settling run (kHz) | -1.866 | -6.176 | -9.344 |
| start error of the locked run (ns) | -0.080 | -0.069 | 0.283 |
| judged late and early cycles | 4, 10 | 5, 10 | 10, 3 |
| distinct moduli in the 16 cycles | 6 | 6 | 6 |
| CPU of the settling run (s) | 1014 | 899 | 1110 |
| CPU of the locked run (s) | 1780 | 1239 | 2162 |

`make lock-full`, the whole transistor deck settling for 2 us, has not been run. The locked run at tt of the sign-off run of 7655288 simulated about 119 ns in about 1700 CPU seconds (14.3 CPU seconds a nanosecond), so the 2 us run needs about 8 CPU hours on one core.

### CPU time by bench

CPU minutes of the simulators and the bench's own process, as each bench printed them in the CI run of 9d20c78, beside those of the run of 436f9ea, which ran the same decks without core tokens at a load of 12 to 17 on the 8 cores. The whole CI run of 9d20c78 took 770.4 CPU minutes (`.ci/run` prints it), against the plan's budget of 500.

| bench | tt | ss | ff | run of 436f9ea, tt / ss / ff |
|---|---|---|---|---|
| qvco | 25.2 | 23.7 (2.6 of it the slow, cold case) | 27.9 | 34.6 / 32.9 / 39.2 |
| quad, corner (six runs) | 11.2 | 9.1 | 12.8 | 14.6 / 12.0 / 16.8 |
| pnoise | 22.8 | 21.5 | 22.4 | 32.5 / 31.7 / 33.0 |
| model | 22.9 | 17.5 | 23.7 | 34.4 / 27.2 / 35.1 |
| loop | 59.1 | 45.8 | 66.3 | 76.1 / 59.9 / 85.6 |
| relock | 13.7 | 12.5 | 15.1 | 21.8 / 20.4 / 23.8 |
| spur (gain and lock runs) | 10.8 | 10.7 | 12.4 | 15.8 / 16.0 / 17.7 |
| power (its fit and locked deck) | 16.8 |  |  | 22.9 |
| mmd | 35.5 | 52.0 (18.1 of it the crossing case) | 35.8 | 45.9 / 67.4 / 49.8 |
| logic | 0.9 |  |  |  |

The droop and block benches print no CPU figure, and the flow ran for 997 s on one core. The loop benches started 40 to 42 minutes after the start, and the one at ff ended the spec check after 6740 s: its first deck, the blocks' operating point, waited for a token behind the mmd benches' decks until past 68 minutes in, and its locked run started 76 minutes in. That deck now takes its token at the fits' priority, a change made after this run (CI time note).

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
