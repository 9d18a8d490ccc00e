mash_cosim: modulator in the loop through d_cosim, channel 5180 MHz

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.options method=trap

vsupply vdd 0 {vdd}

* reference, 0.3 ns edges from 50 ohm
vref ref_source 0 pulse(0 {vdd} 0 0.3n 0.3n 2.825n 6.25n)
rref ref_source ref_pin 50
cpad ref_pin 0 100f
xrefbuf ref_clk ref_pin vdd 0 sg13g2_buf_1
cwref ref_clk 0 10f $ wire est. 100 um clock spine

* reset released between a falling and a rising edge
vreset reset_source 0 pwl(0 0 16n 0 16.3n {vdd})
rreset reset_source reset_pin 1k

* analog to logic
* Both thresholds sit at mid-supply, because an unknown level on the clock
* would reach Icarus as 0-x-1, which is two rising edges.
abridge_in [ref_clk reset_pin] [ref_d reset_d] logic_input
.model logic_input adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

atie_high one tie_high
atie_low zero tie_low
.model tie_high d_pullup
.model tie_low d_pulldown

* run, dither_en, n_int = 16, n_frac = 0x30000
* The output delay is kept above the largest time step. A shorter one lets
* d_cosim cut a step back after Icarus has run past it, which ngspice reports
* as a time reversal error.
alogic [ref_d reset_d one one
+ one zero zero zero zero
+ zero zero one one zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero zero]
+ [p4_d p3_d p2_d p1_d p0_d] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/loop_logic.vvp"] delay=100p

* logic to analog, each bit through a kit buffer
abridge_out [p4_d p3_d p2_d p1_d p0_d] [p4_a p3_a p2_a p1_a p0_a] logic_output
.model logic_output dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

xbuf4 p4 p4_a vdd 0 sg13g2_buf_1
xbuf3 p3 p3_a vdd 0 sg13g2_buf_1
xbuf2 p2 p2_a vdd 0 sg13g2_buf_1
xbuf1 p1 p1_a vdd 0 sg13g2_buf_1
xbuf0 p0 p0_a vdd 0 sg13g2_buf_1

* capture register load
xcapture4 q4 q4_n ref_clk p4 vdd vdd 0 sg13g2_dfrbp_1
xcapture3 q3 q3_n ref_clk p3 vdd vdd 0 sg13g2_dfrbp_1
xcapture2 q2 q2_n ref_clk p2 vdd vdd 0 sg13g2_dfrbp_1
xcapture1 q1 q1_n ref_clk p1 vdd vdd 0 sg13g2_dfrbp_1
xcapture0 q0 q0_n ref_clk p0 vdd vdd 0 sg13g2_dfrbp_1
cw4 p4 0 8f $ wire est. 80 um
cw3 p3 0 8f $ wire est. 80 um
cw2 p2 0 8f $ wire est. 80 um
cw1 p1 0 8f $ wire est. 80 um
cw0 p0 0 8f $ wire est. 80 um

.control
save v(p0) v(p1) v(p2) v(p3) v(p4) v(vdd)
tran 6.25n 1.71875u 0 50p

* one sample a reference period, at the rising edge of the source
* Samples 20 to 275 follow reset by 16 cycles. Their sum must lie within 4
* of 256 x 16.1875 for a third-order modulator.
linearize v(p0) v(p1) v(p2) v(p3) v(p4) v(vdd)
let level = (v(p0) + 2*v(p1) + 4*v(p2) + 8*v(p3) + 16*v(p4)) / v(vdd)
let modulus = floor(level + 0.5)
let window = modulus[20,275]
let worst_level = vecmax(abs(level[20,275] - window))

let cycles = length(window)
let mean_modulus = mean(window)
let mean_error = mean_modulus - 16.1875
let sum_excess = mean_error * cycles
let lowest = vecmin(window)
let highest = vecmax(window)
let mean_ok = abs(sum_excess) lt 4 and lowest ge 13 and highest le 20

echo "cycles = $&cycles"
echo "mean_modulus = $&mean_modulus"
echo "sum_excess = $&sum_excess"
echo "modulus_low = $&lowest"
echo "modulus_high = $&highest"
echo "sample_level_error = $&worst_level"
echo "mean_ok = $&mean_ok"
.endc

.end
