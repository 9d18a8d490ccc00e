# Driqo datasheet

Driqo is a fractional-N quadrature LO synthesizer IP for the 5 GHz 802.11a transceiver of a WLAN chip, on IHP SG13G2 at 1.2 V (1.14 to 1.26 V) from -40 to 105 C. It gives differential I and Q directly from a quadrature-coupled LC VCO across the lower UNII channels and is locked to a 160 MHz reference. The IP contains the analog blocks in hand-written SPICE, with the divide-by-2 drawn, and the control logic in synthesisable SystemVerilog clocked by the reference.

Every measured figure stands in the specification table, which is written from the CI run of commit 94a4286, and the prose refers to that table by row name.

## Description

### Frequency plan

The output frequency is

    f_out = 2 x 160 MHz x (n_int + n_frac / 2^20)

so one step of n_frac is 305 Hz at the output. The oscillator drives a CML divide-by-2 and a multi-modulus divider (MMD) of four 2/3 cells with range extension, modulus 8 to 31. A MASH 1-1-1 modulator with zero-mean LSB dither sets the modulus in every reference cycle, between 13 and 20 in lock. The channels are exact fractions:

| channel (MHz) | n_int | n_frac |
|---|---|---|
| 5180 | 16 | 0x30000 |
| 5200 | 16 | 0x40000 |
| 5220 | 16 | 0x50000 |
| 5240 | 16 | 0x60000 |
| 5260 | 16 | 0x70000 |
| 5280 | 16 | 0x80000 |
| 5300 | 16 | 0x90000 |
| 5320 | 16 | 0xA0000 |

The specification asks for a tuning window of 5.12 to 5.38 GHz with adjacent bands overlapping. The VCO has eight bands set by a 3-bit capacitor bank, and a higher bank code is a lower band. The measured window ends and the least band overlap are rows tuning_low, tuning_high and band_overlap of the specification table.

### Features

- I and Q from two complementary LC cores with parallel NMOS coupling and quadrature-switched tails, with I leading Q from either start-up.
- Bank search at start-up and on every word load, and a band step toward the window centre in closed loop.
- 20-bit fraction with a dithered MASH 1-1-1, so every channel keeps its exact average.
- Charge pump with a current for each band from a register table and an offset sink of 3/16 of Icp that keeps the pump one-sided on every fractional channel.
- Lock from the PFD's window flags and the vtune comparators, with a sticky loss-of-lock flag.
- Standby that keeps the bank code, the frequency word and the modulator state, isolates the filter's C1 through a switch pair, and wakes with the first division lengthened to the locked phase.

## Block diagram

```
ref ──► pfd (ref buffer, window flags) ──► cp (Icp, Ioff) ──► lf (R1 C1 C2, R3 C3) ──► vtune
          ▲ fdiv                                                ▲ hold, cal             │
          │                                    bias (bandgap) ──┴── vmid, 20 uA each    ▼
        mmd 8..31 ◄── div2 ◄── I tank ┐                                         qvco (I and Q cores,
          ▲ p[4:0]                     ├─ lobuf I, lobuf Q ──► mixer loads        coil pi models,
          │                 Q tank ────┘── div2 copy ──► mmd_dummy               3-bit cmim bank)
        logic (ref): mash, through kit buffers
```

| block | function |
|---|---|
| qvco | two complementary LC cores, parallel NMOS coupling, quadrature-switched tails, 3-bit cap_cmim bank, AC-coupled PMOS varactors |
| coil | pi model of each tank coil, outside any drawn cell |
| div2 | static CML master-slave divide-by-2, one on each tank, drawn |
| lobuf | CML LO buffer into a mixer-sized load, one for I and one for Q |
| mmd | four 2/3 cells with range extension, a word register clocked two input cycles ahead of fdiv, a retiming pair that releases the cells on an input edge |
| mmd_dummy | first MMD cell on the Q divider, so both tanks carry the same load |
| pfd | tri-state PFD with a delay in its reset, reference buffer, window flags |
| cp | current-steering pump, Icp 100 to 250 uA in four codes, offset sink, tri-state when disabled |
| lf | third-order filter, hold switch pair under C1 with a keeper, cal switch to vmid, vtune window comparators |
| bias | bandgap with start-up, 20 uA outputs for every block, vmid at vdd/2, bias_ok |
| driqo_logic | registers, modulator, bank search, sequencer, lock detector, fdiv counter |

driqo_logic goes through the kit's stock OpenROAD flow for ihp-sg13g2 to 72615.9 um2 of standard cells in 4804 cells, with no route violation and positive setup and hold slack at the kit's slow and fast Liberty (rows logic_routed, logic_setup and logic_hold, flow bench in the CI run of 94a4286).

## Pins

The IP has no top-level subcircuit yet. The analog pins below are the nets of the closed-loop transistor deck (benches/loop/loopdeck.py), where the reference input is called ref_pin.

### Analog pins

| name | direction | domain | description |
|---|---|---|---|
| vdd | supply | | 1.2 V (1.14 to 1.26 V) for every analog block and the logic |
| vss | supply | | ground |
| ref | in | reference | 160 MHz reference, rail to rail, 40 to 60% duty. It feeds the PFD's reference buffer, and ref_clk of the logic through a kit buffer. The testbenches drive it through 50 Ohm with 0.3 ns edges |
| loi_p, loi_n | out | LO | I output of lobuf I, differential CML. The testbenches load each side with a mixer-sized sg13_lv_nmos (32 um / 0.13 um) and 50 fF of wire |
| loq_p, loq_n | out | LO | Q output of lobuf Q, lagging I by 90 degrees, loaded as the I output |

### Logic ports

The ports of driqo_logic. The port ref_clk carries the reference, because ref is a SystemVerilog keyword. Every logic output enters the analog blocks through a kit buffer (sg13g2_buf_1).

| name | direction | domain | description |
|---|---|---|---|
| ref_clk | in | clock | reference clock, from ref through a kit buffer |
| rst_n | in | asynchronous | active-low reset. The logic has no reset synchroniser, so rst_n must be released away from a rising edge of ref_clk |
| n_int[4:0], n_frac[19:0] | in | ref_clk rising | frequency word |
| word_load | in | ref_clk rising | takes the frequency word at a rising edge and starts a bank search unless hold bank is set |
| wr_en, wr_addr[2:0], wr_data[15:0] | in | ref_clk rising | register write port |
| standby | in | asynchronous, two-flop synchroniser | standby request, the only source of standby |
| lock | out | ref_clk rising | loop locked |
| cal_done | out | ref_clk rising | bank search found a band, or the manual bank is in use |
| cal_fail | out | ref_clk rising | the search missed, or a band step was refused |
| lost_lock | out | ref_clk rising | sticky, lock was lost with no commanded change pending. A valid control write clears it |
| reg_error | out | ref_clk rising | sticky, a write was refused. A valid control write clears it |
| standby_ack | out | ref_clk rising | high while the blocks are off in standby and during wake |
| fdiv | in | fdiv | MMD output (mmd fdiv through a kit buffer), counted in its own domain and read in Gray code |
| win_up, win_dn | in | asynchronous, two-flop synchroniser | PFD window flags (pfd win_up, win_dn) |
| vt_low, vt_high | in | asynchronous, two-flop synchroniser | vtune window comparators (lf vt_low, vt_high) |
| bias_ok | in | asynchronous, two-flop synchroniser | bias block ready (bias bias_ok) |
| vco_en | out | ref_clk rising | qvco en |
| div_en | out | ref_clk rising | en of both div2, mmd and mmd_dummy |
| buf_en | out | ref_clk rising | en of both lobuf |
| div_rst_n | out | ref_clk rising | mmd rst_n, low holds the MMD in reset with the word on p loaded |
| pfd_en, cp_en | out | set at ref_clk falling, cleared at ref_clk rising | pfd en and cp en |
| lf_hold | out | ref_clk rising | lf hold, opens the switch pair under C1 |
| lf_cal | out | ref_clk rising | lf cal, forces vtune and C1 to vmid |
| bank[2:0] | out | ref_clk rising | qvco bank0 to bank2 |
| p[4:0] | out | ref_clk falling | modulus word, mmd p0 to p4 |
| icp[1:0] | out | ref_clk rising | cp icp0 and icp1, the Icp table entry of the present bank |
| ioff[1:0] | out | ref_clk rising | cp ioff0 and ioff1 |

## Registers

The registers are written through the write port and cannot be read back. A write is taken at a rising edge of ref_clk while wr_en is high. A write to an unused address, or of a value that is not accepted, changes nothing and sets reg_error. A valid write to the control register clears reg_error and lost_lock.

| address | field | bits | reset | meaning |
|---|---|---|---|---|
| 0 | enable | 0 | 1 | runs the sequencer. Cleared, every block but the bias is turned off and vtune is held at vmid |
| 0 | dither | 1 | 1 | zero-mean LSB dither of the modulator, dropped at a zero fraction |
| 0 | hold bank | 2 | 0 | a search is replaced by the manual bank and a centring of vtune, and word_load starts nothing |
| 0 | restart calibration | 3 | 0 | starts a bank search, or a centring with hold bank set. It acts once and does not stay set |
| 0 | | 15:4 | 0 | must be written as zero |
| 1 | ioff | 1:0 | 3 | offset sink in sixteenths of Icp. Only code 3 (3/16) is accepted, because the lower codes leave the pump two-sided on some fractional channel |
| 1 | | 15:2 | 0 | must be written as zero |
| 2 | icp table | 15:0 | 0xA955 | pump code of each band, band b in bits 2b+1 to 2b. Codes 0 to 3 give 100, 150, 200 and 250 uA. Every value is accepted |
| 3 | manual bank | 2:0 | 4 | bank used with hold bank set |
| 3 | | 15:3 | 0 | must be written as zero |
| 4 to 7 | | | | unused, every write is refused |

The Icp table's reset value holds code 1 (150 uA) in bands 0 to 4 and code 2 (200 uA) in bands 5 to 7. Each band's code is 200 uA times 290 MHz/V over the band's middle-span gain from the qvco bench at tt, rounded to the nearer code, which keeps the loop gain near the filter's design value in every band (Icp table defaults note).

## Operating modes

After reset, enable is set, so the sequencer starts as soon as bias_ok is high. The bias block is never switched by the logic and stays on in every mode, standby included.

| mode (seq state) | qvco, div2, lobuf | mmd | pfd and cp | lf | modulator | lock detector |
|---|---|---|---|---|---|---|
| off (IDLE) | off | off, in reset | off | vtune at vmid | stopped | cleared |
| start-up (START) | on | in reset | off | vtune at vmid | stopped | cleared |
| bank search (SEARCH) | on | modulus 16 | off | vtune at vmid | stopped | cleared |
| centring (CENTRE) | on | modulus 16 | off | vtune at vmid | stopped | cleared |
| closed loop (CLOSED) | on | modulator's word | on | loop | running | counting |
| failed (FAIL) | on | modulus 16 | off | vtune at vmid | stopped | cleared |
| standby entry (STANDBY_HOLD) | on | modulator's last word | off | C1 held | frozen | cleared |
| standby (STANDBY) | off | off, in reset | off | C1 held | frozen | cleared |
| wake (WAKE) | on | in reset, first word presented | off | C1 held | frozen | cleared |

### Start-up

With enable set and bias_ok high, the VCO, both dividers and both buffers are enabled while the MMD is held in reset and vtune is forced to vmid. The MMD is released after the VCO's settling time and the bank search begins.

### Bank search

The search keeps vtune at vmid and the modulus at 16. It finds the three bank bits by successive approximation and then compares the two codes either side of the target, keeping the nearer. Each compare counts fdiv edges over 1024 reference cycles after 16 cycles of settling, so one count is 5 MHz at the output. A result more than 16 counts (80 MHz) from the target is a miss, and the sequencer enters FAIL with cal_fail set. Otherwise the bank is kept, cal_done is set and the loop is closed.

A search starts at start-up, on the restart bit, and on every word_load unless hold bank is set. With hold bank set, the manual bank is applied and vtune is centred at vmid for 256 cycles before the loop is closed. A word loaded in standby starts its search after wake.

### Lock

In closed loop the modulator runs, the filter is released, and the PFD and pump are enabled at the falling reference edge that follows the closing edge, so that the first up pulse cannot start before the first fdiv edge. lock is set after 128 cycles in a row with both window flags and both vtune comparators clear, counted only in closed loop. lock clears, and the slip reference is taken again, at standby entry, word_load, every search, every band step and wake.

Once locked, any of these clears lock and sets lost_lock, unless a commanded change is pending (word_load, restart, standby, a band step that is due, or enable cleared):

- the running count of reference cycles less the fdiv count moves by more than one from its value at lock,
- a window flag is set for 4 cycles in a row,
- a count of fdiv edges over 256 reference cycles is more than 4 from 256.

### Band step

Once the loop has been closed for 256 cycles, a vtune comparator that stays set for 64 cycles in a row steps the bank by one toward the channel (vt_low to the next higher code, which is a lower band). vtune is then centred at vmid for 256 cycles and the loop is closed again. A step is refused, and FAIL entered with cal_fail set, at either end of the bank or when the comparator is the opposite of the last step's. This covers a channel that drifts out of its band over temperature. FAIL is left only by restart, word_load, standby or a cleared enable.

### Standby

Standby is entered in two reference cycles from any running mode. At the first edge the PFD and pump are disabled, the switch pair under C1 is opened and the modulator is frozen. At the second edge the VCO, the dividers and the buffers are turned off, the MMD is reset and standby_ack is set. The bias block stays on. The bank code, the frequency word, the modulator state and the sequencer's phase sum are kept. Standby is ignored in IDLE and START and takes effect once the search has begun.

### Wake

When standby is released, the VCO, dividers and buffers are enabled while the MMD is held in reset. During that time p carries the first division, lengthened by the locked phase offset in input cycles (from the Ioff code and the kept modulator phase) and shortened by the MMD's release latency. The MMD is released at a rising reference edge, the loop closes at the same edge, and the PFD and pump follow at the next falling edge. The first fdiv edge then lands within one input period of the locked phase at tt and ff, and up to two input periods late at ss, where the MMD's release latency is 4 input cycles against the logic's 3. Row relock includes this landing error. A search that standby interrupted, or one that a word load in standby requested, starts after wake instead. The relock time after up to 1 ms of standby is row relock of the specification table.

## Timing

Every figure below is counted from the RTL (rtl/seq.sv, rtl/cal.sv and rtl/lockdet.sv at the parameters of rtl/driqo_logic.sv), not simulated. One reference cycle is 6.25 ns. The synchronised inputs (standby, bias_ok, the window flags and the comparators) pass two flip-flops, so a sequence started by one of them begins at the third rising edge after the input changes, 2 to 3 cycles after it.

| sequence | reference cycles | time | parameter |
|---|---|---|---|
| bias_ok to VCO enable | 2 to 3 | 12.5 to 18.75 ns | synchroniser |
| VCO enable to MMD release at start-up | 16 | 100 ns | VCO_SETTLE_CYCLES |
| one compare of the bank search (settle, count, decide) | 16 + 1024 + 1 = 1041 | 6.51 us | SETTLE_CYCLES, COUNT_CYCLES |
| bank search, from its start to the loop closing (four compares) | 4166 | 26.0 us | |
| centring of vtune with hold bank or after a band step | 256 | 1.6 us | CENTRE_CYCLES |
| loop closing to the first cycle that counts for a band step | 256 | 1.6 us | LOOP_SETTLE_CYCLES |
| comparator run for a band step | 64 | 400 ns | STEP_CYCLES |
| loop closing to lock, at the earliest | 130 (128 clear cycles) | 812.5 ns | LOCK_CYCLES |
| window flag run for loss of lock | 4 | 25 ns | OUT_OF_WINDOW_CYCLES |
| fdiv count window for gross loss | 256, more than 4 off | 1.6 us | GROSS_CYCLES, GROSS_TOLERANCE |
| standby pin to PFD and pump off, C1 held, modulator frozen | 2 to 3 | 12.5 to 18.75 ns | synchroniser |
| first standby edge to VCO, dividers and buffers off, standby_ack | 1 | 6.25 ns | |
| standby release to VCO enable | 2 to 3 | 12.5 to 18.75 ns | synchroniser |
| VCO enable to MMD release at wake | 16 | 100 ns | WAKE_CYCLES |
| MMD release to PFD and pump on | the next falling edge | 2.5 to 3.75 ns over 40 to 60% duty | |
| MMD release to lock, at the earliest | 130 | 812.5 ns | LOCK_CYCLES |

A search ends after three compares when the count is still high at code 7. A cold start therefore takes 4314 to 4315 cycles (27.0 us) from bias_ok to the earliest lock, plus the time that the loop needs to settle from vmid. The logic bench requires lock within 8000 cycles (50 us) at every channel, and lock between 128 and 200 cycles after the release at wake, on the RTL around the loop model at design values.

## Specification

The table below is written by doc/datasheet_table.py from the figures (values.csv) of a sign-off run of both configurations, signoff/driqo.toml with the specification's rows and the project's own, and signoff/div2.toml for the drawn divider. The run that wrote them is named above the table. Each row is judged at every corner that it names:

| corner | process | vdd | temperature | resistors, capacitors, bipolars |
|---|---|---|---|---|
| tt | tt | 1.2 V | 27 C | typical |
| ss | ss | 1.14 V | 105 C | wcs |
| ff | ff | 1.26 V | -40 C | bcs |

A row with mismatch samples gives its worst sample at each corner where it runs. The least margin is the smallest distance to the limit over every corner and sample, in the row's unit, and is negative for a missed limit. The source is the model for the model, relock and logic benches, the schematic with estimated wire loads for the benches that hold no drawn block, "schematic, div2 extracted" for the benches that hold the divider, which they simulate from its extracted netlist, and extracted for the divider's own rows. Stretch rows are printed and gate nothing. The status column compares each figure with its limit. The verdict of the run is the sign-off tool's, and every row that it failed stands in signoff/pending. Phase noise and jitter are estimates from simulated sensitivities and device noise.

<!-- spec table: written by doc/datasheet_table.py, do not edit -->

Run: CI run of 94a4286.

That run was on the former QVCO, pump and PFD. The README's Results give the figures of the shipped circuit (CI run of eab6657).

### Rows of the specification

| row | limit | tt | ss | ff | least margin | source | status |
|---|---|---|---|---|---|---|---|
| tuning_low | at most 5.12 GHz | 4.989 | 4.8834 | 5.08716 | 0.03284 GHz | schematic, div2 extracted | met |
| tuning_high | at least 5.38 GHz | 5.50048 | 5.42377 | 5.57508 | 0.04377 GHz | schematic, div2 extracted | met |
| band_overlap | at least 0 MHz | 77.29 | 78.48 | 89.26 | 77.29 MHz | schematic, div2 extracted | met |
| quadrature_error | at most 2 deg | 0.5938 (worst of 20 samples) |  |  | 1.406 deg | schematic, div2 extracted | met |
| quadrature_corners | at most 2 deg | 0.004 | 0.0044 | 0.0042 | 1.996 deg | schematic, div2 extracted | met |
| quadrature_error_stretch (stretch) | at most 1 deg | 0.5938 (worst of 20 samples) |  |  | 0.4062 deg | schematic, div2 extracted | met |
| phase_noise | at most -108 dBc/Hz | -113.74 | -112.29 | -115.51 | 4.29 dBc/Hz | schematic, div2 extracted | met |
| jitter | at most 1.5 ps | 1.1361 | 1.3248 | 1.0684 | 0.1752 ps | model | met |
| fractional_spur | at most -40 dBc | -71.13 | -70.75 | -70.4 | 30.4 dBc | model | met |
| fractional_spur_stretch (stretch) | at most -50 dBc | -71.13 | -70.75 | -70.4 | 20.4 dBc | model | met |
| relock | at most 4 us | 2.45 | 2.425 | 1.825 | 1.55 us | model | met |
| reference_spur | at most -42 dBc | -66.433 | -67.581 | -63.517 | 21.52 dBc | schematic, div2 extracted | met |
| power | at most 90 mW | 30.109 |  |  | 59.89 mW | schematic, div2 extracted | met |
| divider_count | at most 0 cycles | 0 | 0 | 0 | 0 cycles | schematic, div2 extracted | met |
| lock_typical | at most 50 kHz | 7.814 |  |  | 42.19 kHz | schematic, div2 extracted | met |
| lock_corners | at most 50 kHz | 7.814 | 0.51 | 26.784 | 23.22 kHz | schematic, div2 extracted | met |
| lock_count | at most 0 cycles | 0 | 0 | 0 | 0 cycles | schematic, div2 extracted | met |
| lock_sign | at most 0 cycles | 0 | 0 | 0 | 0 cycles | schematic, div2 extracted | met |
| model_agreement | at most 20 % | 9.45 | 36.13 | 105.07 | -85.07 % | schematic, div2 extracted | not met |
| logic_bench | at most 0 cases | 0 |  |  | 0 cases | model | met |
| logic_reset | at most 0 outputs | 0 |  |  | 0 outputs | model | met |
| logic_routed | at most 0 violations | 0 |  |  | 0 violations | stock OpenROAD flow | met |
| logic_setup | at least 0 ns | 0.2102 |  |  | 0.2102 ns | stock OpenROAD flow | met |
| logic_hold | at least 0 ns | 0.0814 |  |  | 0.0814 ns | stock OpenROAD flow | met |

### Project rows

| row | limit | tt | ss | ff | least margin | source | status |
|---|---|---|---|---|---|---|---|
| qvco_gain_spread | at most 2 ratio | 1.1693 | 1.5376 | 1.2133 | 0.4624 ratio | schematic, div2 extracted | met |
| qvco_oxide | at most 1.1 of vdd | 1.0234 | 1.0197 | 1.0246 | 0.0754 of vdd | schematic, div2 extracted | met |
| qvco_mode | at most 0 runs | 0 | 0 | 0 | 0 runs | schematic, div2 extracted | met |
| qvco_coupling_low | at least 0.5 ratio | 0.5474 | 0.5051 | 0.5918 | 0.0051 ratio | schematic, div2 extracted | met |
| qvco_coupling_high | at most 0.6 ratio | 0.5526 | 0.5241 | 0.597 | 0.003 ratio | schematic, div2 extracted | met |
| mmd_release | at most 0 releases | 0 | 0 | 0 | 0 releases | schematic, div2 extracted | met |
| mmd_standby | at most 5 uA | 0.224 | 1.195 | 0.045 | 3.805 uA | schematic, div2 extracted | met |
| lobuf_swing | at least 350 mV | 462.489 | 467.953 | 446.698 | 96.7 mV | schematic | met |
| lobuf_power | at most 5 mW | 4.15555 | 3.81273 | 4.54628 | 0.4537 mW | schematic | met |
| lf_low_trip | 0.33 to 0.37 V | 0.34644 | 0.341451 | 0.354225 | 0.01145 V | schematic | met |
| lf_high_trip | 0.33 to 0.37 V | 0.349901 | 0.346426 | 0.355107 | 0.01489 V | schematic | met |
| lf_hold | -10 to 10 mV | 0.4152 | 0.3085 | 0.6006 | 9.399 mV | schematic | met |
| bias_startup | -5 to 5 % | 0.373036 | 0.213127 | 0.538005 | 4.462 % | schematic | met |
| bias_current | -12.5 to 12.5 % | 1.31013 | 1.66578 | 1.18623 | 10.83 % | schematic | met |
| bias_vmid | -10 to 10 mV | 0.307728 | -1.95573 | 2.55995 | 7.44 mV | schematic | met |
| bias_start_state | at most 0 ramps | 0 (worst of 20 samples) | 0 (worst of 20 samples) | 0 (worst of 20 samples) | 0 ramps | schematic | met |
| bias_start_current | -12.5 to 12.5 % | 9.20233 (worst of 20 samples) | 10.775 (worst of 20 samples) | 8.05328 (worst of 20 samples) | 1.725 % | schematic | met |
| bias_start_vmid | -10 to 10 mV | -7.37486 (worst of 20 samples) | -9.6905 (worst of 20 samples) | 8.06806 (worst of 20 samples) | 0.3095 mV | schematic | met |
| pfd_reset_pulse | at least 200 ps | 443.369 | 624.973 | 325.656 | 125.7 ps | schematic | met |
| pfd_window_flags | at most 0 cases | 0 | 0 | 0 | 0 cases | schematic | met |
| pfd_disabled | at most 0.1 fraction of vdd | 0.000371928 | 0.000213978 | 0.000283287 | 0.09963 fraction of vdd | schematic | met |
| cp_current | 175 to 225 uA | 206.713 | 179.64 | 241.654 | -16.65 uA | schematic | not met |
| cp_mismatch | at most 5 % | 0.217618 | 0.151279 | 0.801673 | 4.198 % | schematic | met |
| cp_tristate_leakage | -1.25 to 1.25 nA | 0.0156888 | 0.536829 | 0.037403 | 0.7132 nA | schematic | met |
| cp_offset | 12.3 to 21.3 % | 18.5612 | 18.4544 | 18.6516 | 2.648 % | schematic | met |
| mash_mean_modulus | 16.171875 to 16.203125 modulus | 16.1875 | 16.1875 | 16.1875 | 0.01562 modulus | schematic | met |
| mash_sum_excess | -4 to 4 cycles | 0 | 0 | 0 | 4 cycles | schematic | met |
| mash_low_modulus | at least 13 modulus | 14 | 14 | 14 | 1 modulus | schematic | met |
| mash_high_modulus | at most 20 modulus | 18 | 18 | 18 | 2 modulus | schematic | met |
| droop_hold | at most 10 mV | 0.65428 | 0.16701 | 2.69007 | 7.31 mV | schematic | met |
| margin_min | at least 45 deg | 51.54 | 51.31 | 51.02 | 6.02 deg | model | met |
| model_tuning_fit | at most 10 % | 3.34 | 3.68 | 4.56 | 5.44 % | model | met |
| div2_divides | at least 1 pass | 1 | 1 | 1 | 0 pass | extracted | met |
| div2_swing | at least 280 mV | 445.148 | 367.717 | 482.362 | 87.72 mV | extracted | met |
| div2_power | at most 3.6 mW | 2.70999 | 2.14129 | 3.12482 | 0.4752 mW | extracted | met |

<!-- end of spec table -->

## Plots

Every plot except the layout is drawn from the tables and logs of the CI run of 94a4286, in which every bench that holds the divide-by-2 simulates its extracted netlist.

![QVCO tuning](plots/qvco_tuning.png)

The tuning curves and local gain of the eight bands in the measured window at tt, drawn by benches/qvco_plot.py from the qvco bench's table.

![Lock transient](plots/lock_transient.png)

Output frequency and vtune of the loop bench's settling run at tt and 5240 MHz (behavioural oscillator and dividers fitted on transistors), drawn by benches/loop/plot_lock.py.

![Phase noise](plots/phase_noise.png)

Phase noise by source at the worst corner and band, an estimate from the impulse sensitivity function and .noise, drawn by benches/pnoise.py from the pnoise bench's tables at tt, ss and ff.

![Jitter by source](plots/jitter_by_source.png)

Integrated jitter from 10 kHz to 20 MHz by source, a loop model estimate, drawn by benches/model.py from the model bench's logs at tt, ss and ff.

![Reference spur](plots/reference_spur.png)

Reference sidebands from the ripple on vtune at three vtune levels, the spur bench's own plot at tt (benches/spur.py).

![div2 layout](plots/div2_layout.png)

The drawn divide-by-2, drawn by layout/plot.py from the GDS that layout/div2.py writes.

## What was not run

- The IP has no top-level subcircuit, and the logic has no drawn layout beyond the stock flow's placement and routing of driqo_logic. The flow's own LVS is left out, because it fails as installed.
- The delay from the falling reference edge to p through the routed logic is 1.59 ns at the kit's slow Liberty (flow bench), longer than the 0.321 ns for which the logic bench's word margin at ss was shown. The logic bench still takes that delay as zero, and the item stays open in signoff/pending.
- The whole transistor deck settling for 2 us (`make lock-full`) has not been run, because it needs about 8 CPU hours. Lock on transistors rests on the settling run with behavioural oscillator and dividers and on 16 cycles of the whole deck started in lock.
- The model, spur and loop benches run the pump at code 2 in every band, not at the Icp table's code for the channel's band, and their figures at the table's codes have not been run.
- Each block's shortest bench was run once outside CI at the crossings of the corners (slow and cold, fast and hot at low supply, passives against transistors). There mmd_standby is missed at ff, 105 C and 1.14 V, with 18.389 uA against at most 5, and stays open in signoff/pending. The QVCO's range ends at the two passive crossings are rows of the qvco bench at ss and ff (qvco_fast_passives_low and qvco_slow_passives_high), met with band 7's bottom at 5.08874 GHz with fast passives and band 0's top at 5.49308 GHz with slow passives (note QVCO at the passive crossings).
- The low-frequency nodes of the QVCO other than vtune come to more phase noise at ss than the design's own budget for them, although row phase_noise is met.

- `signoff run signoff/driqo.toml --release`, the sign-off's release bars, has not been run. With model_agreement missed and the items above open in signoff/pending, it cannot pass.

Rows that the run missed show as not met in the table. Every row missed on the shipped circuit stands in signoff/pending with its reason, and model_agreement is the one row of the specification among them.
