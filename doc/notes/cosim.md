# Logic in the loop through d_cosim

The logic runs inside ngspice as an Icarus Verilog image, loaded by the XSPICE model d_cosim with `simulation="ivlng"`. The top is `loop_logic` (rtl/loop_logic.sv), which holds the modulator. benches/mash_cosim.sp is the working example: the 160 MHz reference comes from a pulse source with 0.3 ns edges through 50 ohm and a kit buffer, enters the logic through an adc_bridge, and every modulus bit leaves through a dac_bridge and a kit buffer (sg13g2_buf_1) into a kit flip-flop that stands for the divider's capture register.

## Build

The image is compiled from the project root into build/:

```
make -f rtl/logic.mk logic
# which runs
iverilog -g2012 -Wall -s loop_logic -o build/loop_logic.vvp rtl/mash.sv rtl/loop_logic.sv
```

Every source needs a `` `timescale `` of 1ps/1ps, and `-s loop_logic` keeps a single top module, which is the one whose ports d_cosim connects.

## Deck

```
alogic [ref_d reset_d one one one zero ...] [p4_d p3_d p2_d p1_d p0_d] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/loop_logic.vvp"] delay=100p
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
```

signoff replaces `$ROOT` with the project root, checks that the file exists, copies it into the run folder and points sim_args at the copy. Plain ngspice hands the path to Icarus as it stands, so a hand run uses an absolute path. The shim library /usr/local/lib/ngspice/ivlng.so and its VPI module ivlng.vpi are found without lib_args.

Icarus hands the top's ports to d_cosim in declaration order, inputs first, then outputs, and each vector most significant bit first. The deck therefore lists `ref_clk rst_n run dither_en n_int[4:0] n_frac[19:0]` as inputs and `p[4:0]` as outputs. Constant inputs are digital nodes driven by d_pullup and d_pulldown instances, which cost no analog nodes.

The kit standard cells are included as `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice`. signoff replaces that line with the netlists of the cells used.

## Results

The deck samples the buffered modulus at each rising edge of the reference source and averages 256 cycles after 16 cycles of settling, for channel 5180 MHz (n_frac = 0x30000, dither on). The ideal mean is 16.1875, and the sum over the window must lie within 4 of its ideal.

| corner | mean modulus | sum excess | modulus range | CPU, 275 cycles |
|---|---|---|---|---|
| tt | 16.1875 | 0 | 14 to 18 | 150 s and 178 s (two runs) |
| ss | 16.1875 | 0 | 14 to 18 | 154 s |
| ff | 16.1875 | 0 | 14 to 18 | 208 s |

A copy of the deck without transistors wrote its sampled moduli to a file, and the sequence equals model/mash.py for all 497 cycles after reset.

## Cost

The cost of the co-simulation was taken from a copy of the deck without transistors, run once with d_cosim and once with a d_source that replays the same sequence, so both carry the same events. d_cosim runs Icarus at every accepted time step, and the cost follows the step count, at 9 to 10 us a step.

| largest step | steps per reference cycle | added CPU per reference cycle |
|---|---|---|
| 50 ps | 153 | 1.5 ms |
| 20 ps | 333 | 3.0 ms |
| 2 ps | 3150 | 27 ms |

The demonstration deck itself takes about 0.55 s a reference cycle at tt, set by the eleven kit cells on PSP103, so the logic adds less than 1%.

## Traps

| symptom | cause | fix |
|---|---|---|
| mean modulus 16.3646 instead of 16.1875 | adc_bridge with in_low = 0.4 vdd and in_high = 0.6 vdd gives an unknown level during each clock edge, and Icarus takes 0-x-1 as two rising edges | both thresholds at vdd/2 |
| 27 `Error: time reversal ... in Icarus Shim VPI!` in 40 cycles at ss with 50 ps steps | with delay=10p a step can end more than the delay after an output, and d_cosim then shortens a step that Icarus has already run to its end. signoff voids a run on any such error | d_cosim delay above the largest time step (100p with 50 ps steps) |
| modulus stays 0 for the whole run, no message | the image was compiled without a timescale, so its time unit is 1 s and Icarus never advances | `` `timescale 1ps / 1ps `` in every source |
| iverilog stops with a syntax error on a port named `ref` | `ref` is a SystemVerilog keyword | the clock port is ref_clk |

The double-clocking and timescale cases were run at tt on a copy of the deck without transistors, and the time reversal at ss on the full deck shortened to 40 cycles. With every fix in place the full deck ran at tt, ss and ff with no error.
