cp bench: pump currents over the compliance range and charge per cycle in lock
.include ../ip/cp.sp
.include ../ip/lf.sp
.include ../ip/bias.sp
.param vdd=1.2
.param period=6.25n
.param tlead=1.171875n
.param treset=0.45n
.param tedge=50p
.param t0=2n

vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}

* bias block, the other outputs into their receivers' diodes
xbias vdd 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok bias
rsink_vco ib_vco 0 30k
rsink_bufi ib_bufi 0 30k
rsink_bufq ib_bufq 0 30k
rsink_divi ib_divi 0 30k
rsink_divq ib_divq 0 30k
rsink_mmd ib_mmd 0 30k
rsink_dmy ib_dmy 0 30k
vibias ib_cp ibias 0

* controls: icp code 2, ioff code 3, enabled
vicp0 icp0src 0 dc 0
vicp1 icp1src 0 dc {vdd}
vioff0 ioff0src 0 dc {vdd}
vioff1 ioff1src 0 dc {vdd}
ven ensrc 0 dc {vdd}
xbuficp0 icp0 icp0src vdd 0 sg13g2_buf_1
xbuficp1 icp1 icp1src vdd 0 sg13g2_buf_1
xbufioff0 ioff0 ioff0src vdd 0 sg13g2_buf_1
xbufioff1 ioff1 ioff1src vdd 0 sg13g2_buf_1
xbufen en ensrc vdd 0 sg13g2_buf_1

* pulses as in lock, up ahead by ioff/icp of a period, then both for the reset
vupn upn 0 dc {vdd} pulse({vdd} 0 {t0} {tedge} {tedge} {tlead+treset} {period})
vupp upp 0 dc 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tlead+treset} {period})
vdnn dnn 0 dc {vdd} pulse({vdd} 0 {t0+tlead} {tedge} {tedge} {treset} {period})
vdnp dnp 0 dc 0 pulse(0 {vdd} {t0+tlead} {tedge} {tedge} {treset} {period})
xdrvup up upn vdd 0 sg13g2_inv_2
xdrvupb upb upp vdd 0 sg13g2_inv_2
xdrvdn dn dnn vdd 0 sg13g2_inv_2
xdrvdnb dnb dnp vdd 0 sg13g2_inv_2

xdut vddcp 0 up upb dn dnb cpout en icp0 icp1 ioff0 ioff1 ibias cp

* drawn filter, tracking, forced for the dc sweeps
vhold holdsrc 0 dc 0
vcal calsrc 0 dc 0
xbufhold hold holdsrc vdd 0 sg13g2_buf_1
xbufcal cal calsrc vdd 0 sg13g2_buf_1
vsense cpout load 0
xlf vdd 0 load vtune hold cal vmid vt_low vt_high ib_lf lf
cvaractor vtune 0 0.67p
clow vt_low 0 5f
chigh vt_high 0 5f
rforce load force 1m
vforce force 0 dc 0.6
.ic v(load)=0.6 v(vtune)=0.6 v(xlf.c1t)=0.6 v(xlf.c1b)=0
.csparam tstop={t0 + 30*period}
.csparam tfrom={t0 + 10*period - 0.5n}
.csparam tto={t0 + 30*period - 0.5n}

* The operating point at ss and -40 C failed to converge without rshunt, which adds 1 pA at 1 V to each node.
.options method=trap reltol=1e-4 rshunt=1e12
.control
op
let vsupply = v(vdd)
let vtop = v(vdd) - 0.3
set vs = "$&vsupply"
set vt = "$&vtop"

* idle, up held, dn held
dc vforce 0.3 $vt 0.02
alter vupn dc = 0
alter vupp dc = $vs
dc vforce 0.3 $vt 0.02
alter vupn dc = $vs
alter vupp dc = 0
alter vdnn dc = 0
alter vdnp dc = $vs
dc vforce 0.3 $vt 0.02
alter vdnn dc = $vs
alter vdnp dc = 0

let vout = v(force)
let iup = 1e6 * (dc2.i(vforce) - dc1.i(vforce))
let idn = 1e6 * (dc1.i(vforce) - dc3.i(vforce))
let ioff = -1e6 * dc1.i(vforce)
let mismatch = abs(200 * (iup - idn) / (iup + idn))
meas dc icp_up_ua find iup at=0.6
let ibcp = 1e6 * i(vibias)
meas dc bias_ua find ibcp at=0.6
let icp_at_20ua = 20 * icp_up_ua / bias_ua
echo "icp_up_at_20ua_ua = $&icp_at_20ua"
meas dc icp_dn_ua find idn at=0.6
meas dc ioff_ua find ioff at=0.6
meas dc ioff_low_ua find ioff at=0.3
meas dc ioff_high_ua find ioff at=$vt
meas dc icp_up_low_ua find iup at=0.3
meas dc icp_dn_low_ua find idn at=0.3
meas dc icp_up_high_ua find iup at=$vt
meas dc icp_dn_high_ua find idn at=$vt
meas dc icp_mismatch_pct max mismatch
let up_spread = 100 * (vecmax(iup) - vecmin(iup)) / mean(iup)
let dn_spread = 100 * (vecmax(idn) - vecmin(idn)) / mean(idn)
let icp_mid = icp_up_ua
echo "icp_up_spread_pct = $&up_spread"
echo "icp_dn_spread_pct = $&dn_spread"

* codes at 0.6 V, up held, then idle for the offset
alter vforce dc = 0.6
alter vupn dc = 0
alter vupp dc = $vs
alter vioff0 dc = 0
alter vioff1 dc = 0
alter vicp1 dc = 0
op
let icp_code0 = 1e6 * i(vforce)
echo "icp_code0_ua = $&icp_code0"
alter vicp0 dc = $vs
op
let icp_code1 = 1e6 * i(vforce)
echo "icp_code1_ua = $&icp_code1"
alter vicp0 dc = 0
alter vicp1 dc = $vs
op
let icp_code2 = 1e6 * i(vforce)
echo "icp_code2_ua = $&icp_code2"
alter vicp0 dc = $vs
op
let icp_code3 = 1e6 * i(vforce)
echo "icp_code3_ua = $&icp_code3"

* enable low with up held gives the tri-state leakage
alter ven dc = 0
alter vioff0 dc = $vs
alter vioff1 dc = $vs
op
let tristate = 1e9 * i(vforce)
echo "tristate_na = $&tristate"
alter ven dc = $vs
alter vupn dc = $vs
alter vupp dc = 0
alter vicp0 dc = 0

* offset ratio at each code, idle
alter vioff1 dc = 0
op
let ioff_code1 = -100 * 1e6 * i(vforce) / dc3.icp_mid
echo "ioff_code1_pct = $&ioff_code1"
alter vioff0 dc = 0
alter vioff1 dc = $vs
op
let ioff_code2 = -100 * 1e6 * i(vforce) / dc3.icp_mid
echo "ioff_code2_pct = $&ioff_code2"
alter vioff0 dc = $vs
op
let ioff_code3 = -100 * 1e6 * i(vforce) / dc3.icp_mid
echo "ioff_code3_pct = $&ioff_code3"

* lock transient into the filter
alter rforce = 1e12
tran 10p $&tstop 0 20p
meas tran charge integ i(vsense) from=$&tfrom to=$&tto
meas tran dummy_avg avg v(xdut.dummy) from=$&tfrom to=$&tto
meas tran out_avg avg v(cpout) from=$&tfrom to=$&tto
meas tran cp_current avg i(vddcp) from=$&tfrom to=$&tto
let charge_fc = charge * 1e15 / 20
let offset_ps = charge_fc / dc3.icp_mid * 1e3
let dummy_mv = 1000 * (dummy_avg - out_avg)
echo "charge_per_cycle_fc = $&charge_fc"
echo "charge_offset_ps = $&offset_ps"
echo "dummy_offset_mv = $&dummy_mv"
let cp_power = -1e6 * cp_current * $vs
echo "cp_power_uw = $&cp_power"
.endc
.end
