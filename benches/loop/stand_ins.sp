* behavioural stand-ins for the loop bench, same ports as the blocks in ip/

.subckt pfd_model vdd vss ref div en up upb dn dnb win_up win_dn
abridge_in [ref div en] [ref_d div_d en_d] pfd_input
.model pfd_input adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
atie high pfd_high
.model pfd_high d_pullup
atie_low low pfd_low
.model pfd_low d_pulldown
aup high ref_d low clear up_d upb_d pfd_flop
adn high div_d low clear dn_d dnb_d pfd_flop
.model pfd_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p
* 200 ps in the reset, as in the transistor pfd
aboth [up_d dn_d] both_d pfd_and
.model pfd_and d_and rise_delay=200p fall_delay=1p
aen en_d en_n pfd_inv
.model pfd_inv d_inverter rise_delay=1p fall_delay=1p
aclear [both_d en_n] clear pfd_clear
.model pfd_clear d_or rise_delay=1p fall_delay=1p
abridge_out [up_d upb_d dn_d dnb_d low low] [up upb dn dnb win_up win_dn] pfd_output
.model pfd_output dac_bridge out_low=0 out_high=1.2 t_rise=30p t_fall=30p
.ends

.subckt cp_model vdd vss up upb dn dnb out en icp0 icp1 ioff0 ioff1 ibias
* 200 uA, offset sink 3/16 of it, switched by smooth steps
bpump vss out i = 200u * 0.5 * (1 + tanh(30 * (v(en) - 0.6))) *
+ (0.5 * (1 + tanh(30 * (v(up) - 0.6))) - 0.5 * (1 + tanh(30 * (v(dn) - 0.6))) - 0.1875)
rbias ibias vss 30k
.ends

.subckt lf_model vdd vss cpout vtune hold cal vmid vt_low vt_high ibias r1=3.67k c1=123p c2=6.4p r3=8.79k c3=2.54p
c2 cpout vss {c2}
r1 cpout mid {r1}
c1 mid vss {c1}
r3 cpout vtune {r3}
c3 vtune vss {c3}
rlow vt_low vss 100k
rhigh vt_high vss 100k
rbias ibias vss 30k
.ends

.subckt bias_model vdd vss ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok
i1 vdd ib_vco 20u
i2 vdd ib_bufi 20u
i3 vdd ib_bufq 20u
i4 vdd ib_divi 20u
i5 vdd ib_divq 20u
i6 vdd ib_mmd 20u
i7 vdd ib_dmy 20u
i8 vdd ib_cp 20u
i9 vdd ib_lf 20u
rtop vdd vmid 10k
rbottom vmid vss 10k
rok vdd bias_ok 1k
.ends
