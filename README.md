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

Every analog block is a hand-written SPICE subcircuit in `ip/`, one block a file, with the reasons for its sizes beside the devices, junction areas on every transistor and estimated wire loads.

| block | file | function |
|---|---|---|
| qvco | ip/qvco.sp | two complementary LC cores, parallel NMOS coupling, quadrature-switched tails with a filtered bias and a standby footer, 3-bit cap_cmim bank with its open switches at about vdd/2, sg13_lv_pmos varactors on their own well, AC-coupled to the tank and biased from a filtered level |
| coil | ip/coil.sp | pi model of the tank coil, Q = 10 at 5.25 GHz |
| div2 | ip/div2.sp | static CML master-slave divide-by-2, one on each tank |
| lobuf | ip/lobuf.sp | CML LO buffer into a mixer-sized load, one for I and one for Q |
| mmd | ip/mmd.sp | four 2/3 cells with range extension (8 to 31), a capture register that takes the presented word at the release from reset, en that cuts every tail, and mmd_dummy |
| pfd | ip/pfd.sp | tri-state PFD of kit flip-flops with a delay in its reset, reference buffer, window flags |
| cp | ip/cp.sp | current-steering pump, Icp 100 to 250 uA, offset sink of 0 to 3/16 of Icp, tri-state |
| lf | ip/lf.sp | third-order filter in rppd and cap_cmim, a pair of thick-oxide switches under C1 with the middle node held at vss in hold and a keeper, cal to vmid, window comparators |
| bias | ip/bias.sp | sub-1 V bandgap with start-up, 20 uA outputs, vmid |

## Logic

The logic is synthesisable SystemVerilog in `rtl/`, clocked by the reference. The top, `driqo_logic`, holds the register block, the 20-bit MASH 1-1-1 with zero-mean LSB dither, the bank search, the sequencer (start-up, band step, standby and wake), the lock detector and the Gray-coded fdiv counter. Its ports and registers are in doc/notes/logic-design.md. In the transistor loop the modulator runs in ngspice through d_cosim (`rtl/loop_logic.sv`), and each output enters the analog blocks through a kit buffer on transistors.

The logic keeps these rules, which came from cases found by reading the plan:

- A word_load starts a bank search unless hold bank is set, and a word loaded in standby starts it after wake.
- The band step acts on a window comparator that stays set for 64 cycles whenever the loop has been closed for 256 cycles, locked or not. A step followed by the opposite comparator, or a comparator at the end of the bank, sets cal_fail instead of stepping again.
- lock needs 128 clear cycles of both window flags with both vtune comparators clear, and counts only with the loop closed. lock clears, and the slip count takes a new reference, at standby entry, word_load, every bank search, every band step and wake. lost_lock sets only from lock with no commanded change pending.
- At wake the logic presents the first modulus, lengthened by the locked phase offset in input cycles, while the MMD is still held in reset, and enables the PFD and pump at the following falling reference edge.
- The register accepts only the offset-current code 3/16, the one code that keeps the pump one-sided on every fractional channel with the pump's present weights. A write to an unused address or of a refused value changes nothing and sets the sticky reg_error.

The modulus word must change at least 1.5 ns from every capture edge over 40 to 60% reference duty. On the falling edge it changes 0.686 ns after the latest capture edge at 40% duty, so the word register's clock must be delayed by 0.81 to 1.55 ns in the logic's layout flow, which is not built. The logic bench counts this as its one failing check.

## Loop model

`model/` holds an edge-by-edge model of the loop: the filter is solved exactly between events, the oscillator phase is integrated through the measured tuning table, and the PFD reset, the pump's switching and offset, the divider delays, leakage and seeded noise sequences follow the block benches. Each bench that uses it measures the blocks at its own corner in the same command and fits it there (doc/notes/model-loop.md). The logic bench drives the RTL under cocotb with the model as its analog side. The model, relock and loop benches run the model with their own copy of the modulator (held bit-exact to `rtl/mash.sv` by a test) and of the wake sequence.

## Results

Every figure below comes from one sign-off run, `bash .ci/run` on a clean clone of commit 897918e (`signoff run signoff/driqo.toml`, verdict SIGNOFF OPEN, CI wall time 4746 s on 8 cores). Every block is simulated from its SPICE schematic with estimated wire loads, and no layout is extracted yet. No figure here comes from the loop model, which is not built yet.

### Rows of the specification

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| tuning_low | at most 5.12 GHz | 4.9839 | 4.9420 | 5.0141 | qvco bench, schematic |
| tuning_high | at least 5.38 GHz | 5.5512 | 5.5194 | 5.5596 | qvco bench, schematic |
| band_overlap | at least 0 MHz | 64.92 | 31.10 | 93.74 | qvco bench, schematic |
| divider_count | 0 cycles | 0 | 0 | 0 | mmd bench, schematic |
| lock_typical | at most 50 kHz | -8.500 | | | loop bench settling run, schematic |
| lock_corners | at most 50 kHz | -8.500 | 10.387 | -9.487 | loop bench settling run, schematic |
| lock_count | 0 cycles | 0 | 0 | 0 | loop bench, ten cycles on transistors |
| lock_sign | 0 cycles | 0 | 0 | 0 | loop bench, ten cycles on transistors |

The qvco bench measures every band between the window comparators' trip points at the corner, moved inward by three sigma of 20 fixed-seed mismatch samples: 0.3736 to 0.8189 V at tt, 0.3702 to 0.7600 V at ss and 0.3806 to 0.8752 V at ff. The mode was I leading from both kicks in every run. The settling run carries the transistor PFD, pump, filter and bias with the oscillator and dividers fitted on transistors at the corner, because the whole deck costs about 23 CPU seconds a nanosecond. Its lock transient at tt is drawn in doc/plots/lock_transient.png.

The rows for quadrature, phase noise, jitter, both spurs, relock, power, the model's agreement and the logic are not measured, because their benches are not built. They stand in `signoff/pending` with the stretch rows.

### Loop bench detail

| figure | tt | ss | ff |
|---|---|---|---|
| bank | 4 | 3 | 4 |
| oscillator gain fitted between 0.5 and 0.7 V (MHz/V) | 311.7 | 243.9 | 344.8 |
| vtune at lock (V) | 0.638 | 0.491 | 0.610 |
| start phase error of the settling run (ns) | 0.197 | 0.200 | 0.200 |
| start error of the locked run (ns) | -0.085 | -0.075 | -0.099 |
| CPU of the ten cycles on transistors (s) | 1946 | 1401 | 2194 |
| CPU of the settling run (s) | 979 | 911 | 1074 |

`make lock-full`, the whole transistor deck settling for 2 us, has not been run. The ten-cycle run at tt simulates 83 ns in 1946 CPU seconds, so the 2 us run needs about 12 to 13 CPU hours on one core.

### Project rows of the block benches

Each block bench has rows of the project's own configuration, so that a regression in a block fails the run. The bounds and their reasons are in the configuration.

| bench | figure | bound | tt | ss | ff |
|---|---|---|---|---|---|
| mmd | release_errors | 0 | 0 | 0 | 0 |
| div2 | div2_swing_mv | at least 280 | 361.6 | 299.1 | 389.6 |
| div2 | div2_power_mw | at most 3.6 | 2.29 | 1.87 | 2.58 |
| lobuf | lobuf_swing_mv | at least 350 | 462.5 | 468.0 | 446.7 |
| lobuf | lobuf_power_big_mw | at most 5 | 4.16 | 3.81 | 4.55 |
| lf | vt_low_trip_v | 0.33 to 0.37 | 0.3464 | 0.3415 | 0.3542 |
| lf | vt_high_headroom_v | 0.33 to 0.37 | 0.3499 | 0.3464 | 0.3551 |
| lf | c1_wake_mv | -10 to 10 | 0.39 | 0.28 | 0.58 |
| bias | ib_rppd_error_pct | -12.5 to 12.5 | 1.31 | 1.67 | 1.19 |
| bias | vmid_error_mv | -10 to 10 | 0.31 | -1.96 | 2.56 |
| pfd | reset_pulse_ps | at least 200 | 443 | 625 | 326 |
| pfd | window_errors | 0 | 0 | 0 | 0 |
| cp | icp_up_ua | 175 to 225 | 202.5 | 194.2 | 213.5 |
| cp | tristate_na | -1.25 to 1.25 | 0.010 | 0.248 | 0.024 |
| cp | ioff_code3_pct | 12.3 to 21.3 | 18.56 | 18.44 | 18.65 |
| mash_cosim | mean_modulus | 16.1719 to 16.2031 | 16.1875 | 16.1875 | 16.1875 |

The div2_divides, lobuf, bias start-up, pfd disabled-output, cp mismatch and modulator range rows were met at every corner as well.

## Running

The sign-off needs the `signoff` command on the PATH (the project's sign-off tool, which it does not carry), ngspice with d_cosim, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. The logic bench uses cocotb with Icarus, pinned in `requirements.txt`. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the sign-off run from a fresh clone:

```
signoff run signoff/driqo.toml
```

The tests (measurement code, the model, the modulator against its bit-exact Python reference, the logic's measurement helpers, and the Icarus builds of the logic):

```
make test
```

`bash .ci/run` installs the Python packages of `requirements.txt`, runs both and prints `signoff/pending`.

Longer runs are make targets, outside CI: `make quad` (the quad bench over its 20 mismatch samples at tt, about 26 CPU minutes a sample), `make lock-full` (the whole transistor deck settling for 2 us, about 8 CPU hours, not run yet) and `make swaps` (the settling run with the stand-ins replaced one block at a time, recorded in doc/notes/loop-swaps.md). `make plots` redraws the tuning curves and the lock transient from the last sign-off run. The crossings of the corners were run once outside CI (doc/notes/crossings.md).
