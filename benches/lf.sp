lf bench: transimpedance, cal, hold and window trip points
.include ../ip/bias.sp
.include ../ip/lf.sp

vsup vdd 0 {vdd}
vlfsup vddlf 0 {vdd}

* bias block as the ibias and vmid source
xbias vdd 0 o1 o2 o3 o4 o5 o6 o7 o8 ibias vmid bias_ok bias
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6
vo4 o4 0 0.6
vo5 o5 0 0.6
vo6 o6 0 0.6
vo7 o7 0 0.6
vo8 o8 0 0.6

* filter under test
xlf vddlf 0 cpout vtune hold cal vmid vt_low vt_high ibias lf

* loads: the vco's varactors and the logic's buffers, estimated
cvaractor vtune 0 1p
clow vt_low 0 5f
chigh vt_high 0 5f

* pump stand-in: cal from 0.25 v, a step to about 0.7 v, 20 na of tri-state leakage while held,
* then down to 0.2 v and a slow ramp up to 1.05 v and back for the comparators
ipump 0 cpout dc 0 ac 1 pwl(0 0 22u 0 22.01u 10u 23.4u 10u 23.41u 0 26u 0 26.01u -20n 36u -20n 36.01u 0
+ 40u 0 40.01u -8u 49.5u -8u 49.51u 2u 108u 2u 108.01u -2u 166u -2u 166.01u 0)

* a gigaohm gives cpout a dc level for the ac run and leaks under 1 na in the transient
rdc cpout vdc 1g
vdc vdc 0 0.6

* controls from kit buffers, 200 ohm and 50 ps edges
vcal calsrc 0 pwl(0 0 1u 0 1.05u {vdd} 21u {vdd} 21.05u 0)
rcal calsrc cal 200
vhold holdsrc 0 pwl(0 0 26u 0 26.05u {vdd} 36u {vdd} 36.05u 0)
rhold holdsrc hold 200

.ic v(cpout)=0.25 v(vtune)=0.25 v(xlf.c1t)=0.25

.control
set wr_singlescale

op
let lf_power_uw = -i(vlfsup)*v(vddlf)*1e6
print lf_power_uw

* transimpedance to vtune
* fz is where c1 takes half the branch voltage. fp2 follows from the phase of s*z(cpout) at 1 mhz once fz is known.
* bandwidth and margin are design figures at the drawn point: icp 202.5 ua, kvco 290 mhz/v, n 32.75.
ac dec 40 1k 100meg
let w = 2*pi*frequency
let zc1 = (v(xlf.c1t)-v(xlf.c1b))/v(cpout)
let pz = cph(zc1)
meas ac fz when pz=-0.7853982
let szc = v(cpout)*j(w)
let psz = cph(szc)
meas ac phi find psz at=1e6
let pt = cph(v(vtune)/v(cpout))
meas ac fp3 when pt=-0.7853982
meas ac zlow find vm(vtune) at=10e3
let loop = 202.5e-6*290e6*v(vtune)/(j(w)*32.75)
let lmag = mag(loop)
meas ac fc when lmag=1
let lph = cph(loop)
meas ac phase find lph when lmag=1
let fz_khz = fz/1e3
let fp2_mhz = 1/tan(atan(1e6/fz)-phi)
let fp3_mhz = fp3/1e6
let z10k_kohm = zlow/1e3
let design_bw_mhz_at_290 = fc/1e6
let design_pm_deg_at_290 = 180+phase*180/pi
print fz_khz fp2_mhz fp3_mhz z10k_kohm design_bw_mhz_at_290 design_pm_deg_at_290

* cal, hold and window sweep
* the leakage into c1b is read from the outer switch drain and the keeper gate while held
save all @n.xlf.xswa.nsg13_hv_nmos[ide] @n.xlf.xka.nsg13_hv_pmos[ige]
tran 10n 170u
let c1v = v(xlf.c1t)-v(xlf.c1b)
meas tran iswitch find @n.xlf.xswa.nsg13_hv_nmos[ide] at=35u
meas tran igate find @n.xlf.xka.nsg13_hv_pmos[ige] at=35u
let c1_leak_pa = (abs(iswitch)+abs(igate))*1e12
* the 10 ua step has all gone into the c1 branch by 23.3 us, so c1b then reads the pair's resistance
meas tran c1b_base find v(xlf.c1b) at=21.9u
meas tran c1b_step find v(xlf.c1b) at=23.3u
let pair_ohm = (c1b_step-c1b_base)/10u
let calerr = abs(c1v-v(vmid))
meas tran tcal when calerr=5m fall=last from=1u to=21u
let cal_settle_us = (tcal-1u)*1e6
meas tran vset find v(vtune) at=25.9u
meas tran ventry find v(vtune) at=27u
meas tran vend find v(vtune) at=36u
meas tran vwake find v(vtune) at=39u
meas tran cset find c1v at=25.9u
meas tran centry find c1v at=27u
meas tran cend find c1v at=36u
meas tran cwake find c1v at=39u
let hold_step_mv = (ventry-vset)*1e3
let vtune_change_10us_mv = (vend-ventry)*1e3
let c1_entry_mv = (centry-cset)*1e3
let c1_change_10us_mv = (cend-centry)*1e3
let c1_wake_mv = (cwake-cset)*1e3
let wake_error_mv = (vwake-vset)*1e3
let low = v(vt_low)/v(vddlf)
let high = v(vt_high)/v(vddlf)
meas tran vt_low_trip_v find v(vtune) when low=0.5 rise=last
meas tran vt_low_clear_v find v(vtune) when low=0.5 fall=last
meas tran vt_high_trip_v find v(vtune) when high=0.5 rise=1
meas tran vt_high_clear_v find v(vtune) when high=0.5 fall=1
let vt_high_headroom_v = v(vddlf)[0]-vt_high_trip_v
print c1_leak_pa cal_settle_us hold_step_mv vtune_change_10us_mv c1_entry_mv c1_change_10us_mv c1_wake_mv wake_error_mv
print vt_high_headroom_v pair_ohm
.endc
.end
