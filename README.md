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
| qvco | ip/qvco.sp | two complementary LC cores, parallel NMOS coupling, quadrature-switched tails, 3-bit cap_cmim bank, sg13_lv_nmos varactors |
| coil | ip/coil.sp | pi model of the tank coil, Q = 10 at 5.25 GHz |
| div2 | ip/div2.sp | static CML master-slave divide-by-2, one on each tank |
| lobuf | ip/lobuf.sp | CML LO buffer into a mixer-sized load, one for I and one for Q |
| mmd | ip/mmd.sp | four 2/3 cells with range extension (8 to 31), a capture register that takes the presented word at release from reset, and mmd_dummy |
| pfd | ip/pfd.sp | tri-state PFD of kit flip-flops with a delay in its reset, reference buffer, window flags |
| cp | ip/cp.sp | current-steering pump, Icp 100 to 250 uA, offset sink of 0 to 3/16 of Icp, tri-state |
| lf | ip/lf.sp | third-order filter in rppd and cap_cmim, C1 hold switch with keeper, cal to vmid, window comparators |
| bias | ip/bias.sp | sub-1 V bandgap with start-up, 20 uA outputs, vmid |

The logic is SystemVerilog in `rtl/`. `rtl/mash.sv` is the 20-bit MASH 1-1-1 with zero-mean LSB dither and its output register on the falling edge of the reference. In the loop it runs in ngspice through d_cosim, and each output enters the analog blocks through a kit buffer on transistors.

## Logic still to be built

Only the modulator and its wrapper for the loop are built. The register block, the sequencer, the bank search, the lock detector, the Gray-coded fdiv counter and the standby controller are not, and stand in `signoff/pending`. They must keep these rules, which come from cases found by reading the plan:

- A word_load starts a bank search unless hold bank is set, and a word loaded in standby starts it after wake.
- The band step acts on a window comparator that stays set for 64 cycles whenever the loop is closed, locked or not. A step followed by the opposite comparator, or a comparator at the end of the bank, sets cal_fail instead of stepping again.
- lock clears, and the slip count takes a new reference, at standby entry, word_load, every bank search, every band step and wake, and lock then needs 128 clear cycles again. lost_lock sets only from lock with no commanded change pending.
- At wake the logic presents the first modulus, lengthened by the locked phase offset in input cycles, while the MMD is still held in reset.
- The register accepts only offset-current codes that keep the pump one-sided on every fractional channel. With the pump's present weights that is 3/16 alone, because 0 and 1/16 let the divider lead by up to 0.77 ns and 0.38 ns, past the PFD's dn window, and 1/8 leaves 9 ps of margin.

## Results

RESULTS

## Running

The sign-off needs the `signoff` command on the PATH, ngspice with d_cosim, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

The main job, the sign-off run from a fresh clone:

```
signoff run signoff/driqo.toml
```

The tests (measurement code, the modulator against its bit-exact Python reference, and the modulator's Icarus testbench):

```
make test
```

`bash .ci/run` installs the Python packages of `requirements.txt`, runs both and prints `signoff/pending`.

Longer runs are make targets: `make lock-full` (the whole transistor deck settling for 2 us) and `make swaps` (the settling run with the stand-ins replaced one block at a time).
