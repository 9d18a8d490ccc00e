div2 testbench at both ends of the input range

.options method=trap

.param flow=4.7e9 fhigh=5.9e9
* The mmd input bias settles over the first 8 ns and moves the divider delay, so the windows start at 10 ns.
.param tstart=10n wlow={32/flow} whigh={32/fhigh}
.param tstop={tstart+2*wlow}

* tank-like clock source
* The tank's own L and C resonate at the drive frequency, so the 100 Ohm source sets the amplitude
* and the capacitor takes the divider's harmonic kickback.
.subckt tank clkp clkn fin=5e9 amp=0.4
vcm cm 0 {vdd/2}
vp sp cm sin(0 {amp/2} {fin})
vn sn cm sin(0 {-amp/2} {fin})
rp sp clkp 100
rn sn clkn 100
lp clkp cm {1/(39.478*fin*fin*2e-12)}
ln clkn cm {1/(39.478*fin*fin*2e-12)}
ctankp clkp cm 2p
ctankn clkn cm 2p
.ends tank

* divider loaded by the first mmd cell, with output correlators
* c and s are the output times a unit cosine and sine at half the drive frequency.
.include ip/mmd.sp
.subckt trial vdd vdd_mmd en refc refs fin=5e9 amp=0.4
xtank clkp clkn tank fin={fin} amp={amp}
ibias vdd vbias 20u
xdut vdd 0 clkp clkn outp outn vbias en div2
ibiasmmd vdd_mmd vbias_mmd 20u
xmmd vdd_mmd 0 outp outn en vbias_mmd mmd_dummy
bd d 0 v={v(outp)-v(outn)}
bc c 0 v={(v(outp)-v(outn))*v(refc)}
bs s 0 v={(v(outp)-v(outn))*v(refs)}
.ends trial

* supplies and controls
vsupply vdd 0 {vdd}
vsupmmd vdd_mmd 0 {vdd}
vlogic vlogic 0 {vdd}
venable enable_in 0 {vdd}
xenbuf en enable_in vlogic 0 sg13g2_buf_1
vdisable disable_in 0 0
xdisbuf en_off disable_in vlogic 0 sg13g2_buf_1
vrefcl refc_low 0 sin(0 1 {flow/2} 0 0 90)
vrefsl refs_low 0 sin(0 1 {flow/2})
vrefch refc_high 0 sin(0 1 {fhigh/2} 0 0 90)
vrefsh refs_high 0 sin(0 1 {fhigh/2})

* range ends at the design amplitude and at the largest tank swing
vsuplow vdd_low 0 {vdd}
vsuphigh vdd_high 0 {vdd}
xlow vdd_low vdd_mmd en refc_low refs_low trial fin={flow} amp=0.4
xhigh vdd_high vdd_mmd en refc_high refs_high trial fin={fhigh} amp=0.4
xlowbig vdd vdd_mmd en refc_low refs_low trial fin={flow} amp=1.0
xhighbig vdd vdd_mmd en refc_high refs_high trial fin={fhigh} amp=1.0

* amplitude ladders
xl050 vdd vdd_mmd en refc_low refs_low trial fin={flow} amp=0.05
xl100 vdd vdd_mmd en refc_low refs_low trial fin={flow} amp=0.10
xl150 vdd vdd_mmd en refc_low refs_low trial fin={flow} amp=0.15
xl200 vdd vdd_mmd en refc_low refs_low trial fin={flow} amp=0.20
xl300 vdd vdd_mmd en refc_low refs_low trial fin={flow} amp=0.30
xh050 vdd vdd_mmd en refc_high refs_high trial fin={fhigh} amp=0.05
xh100 vdd vdd_mmd en refc_high refs_high trial fin={fhigh} amp=0.10
xh150 vdd vdd_mmd en refc_high refs_high trial fin={fhigh} amp=0.15
xh200 vdd vdd_mmd en refc_high refs_high trial fin={fhigh} amp=0.20
xh300 vdd vdd_mmd en refc_high refs_high trial fin={fhigh} amp=0.30

* disabled copy
vsupoff vdd_off 0 {vdd}
xoff vdd_off vdd_mmd en_off refc_high refs_high trial fin={fhigh} amp=1.0

* A real divider leaves its balanced state on noise, so each copy starts from a small master offset.
.ic v(xlow.xdut.mp)={vdd-0.1} v(xhigh.xdut.mp)={vdd-0.1} v(xlowbig.xdut.mp)={vdd-0.1} v(xhighbig.xdut.mp)={vdd-0.1}
.ic v(xl050.xdut.mp)={vdd-0.1} v(xl100.xdut.mp)={vdd-0.1} v(xl150.xdut.mp)={vdd-0.1} v(xl200.xdut.mp)={vdd-0.1} v(xl300.xdut.mp)={vdd-0.1}
.ic v(xh050.xdut.mp)={vdd-0.1} v(xh100.xdut.mp)={vdd-0.1} v(xh150.xdut.mp)={vdd-0.1} v(xh200.xdut.mp)={vdd-0.1} v(xh300.xdut.mp)={vdd-0.1}

.tran {1/(50*fhigh)} {tstop} 0 {1/(50*fhigh)}

* output frequency over 16 output cycles
.meas tran low_t1 when v(xlow.d)=0 rise=1 td={tstart}
.meas tran low_t2 when v(xlow.d)=0 rise=17 td={tstart}
.meas tran high_t1 when v(xhigh.d)=0 rise=1 td={tstart}
.meas tran high_t2 when v(xhigh.d)=0 rise=17 td={tstart}
.meas tran div2_fout_low_ghz param='16/(low_t2-low_t1)/1e9'
.meas tran div2_fout_high_ghz param='16/(high_t2-high_t1)/1e9'

* phase lock to half the input, two windows of 16 output cycles
.meas tran low_c1 avg v(xlow.c) from={tstart} to={tstart+wlow}
.meas tran low_s1 avg v(xlow.s) from={tstart} to={tstart+wlow}
.meas tran low_c2 avg v(xlow.c) from={tstart+wlow} to={tstart+2*wlow}
.meas tran low_s2 avg v(xlow.s) from={tstart+wlow} to={tstart+2*wlow}
.meas tran high_c1 avg v(xhigh.c) from={tstart} to={tstart+whigh}
.meas tran high_s1 avg v(xhigh.s) from={tstart} to={tstart+whigh}
.meas tran high_c2 avg v(xhigh.c) from={tstart+whigh} to={tstart+2*whigh}
.meas tran high_s2 avg v(xhigh.s) from={tstart+whigh} to={tstart+2*whigh}
.meas tran lowbig_c1 avg v(xlowbig.c) from={tstart} to={tstart+wlow}
.meas tran lowbig_s1 avg v(xlowbig.s) from={tstart} to={tstart+wlow}
.meas tran lowbig_c2 avg v(xlowbig.c) from={tstart+wlow} to={tstart+2*wlow}
.meas tran lowbig_s2 avg v(xlowbig.s) from={tstart+wlow} to={tstart+2*wlow}
.meas tran highbig_c1 avg v(xhighbig.c) from={tstart} to={tstart+whigh}
.meas tran highbig_s1 avg v(xhighbig.s) from={tstart} to={tstart+whigh}
.meas tran highbig_c2 avg v(xhighbig.c) from={tstart+whigh} to={tstart+2*whigh}
.meas tran highbig_s2 avg v(xhighbig.s) from={tstart+whigh} to={tstart+2*whigh}
.meas tran l050_c1 avg v(xl050.c) from={tstart} to={tstart+wlow}
.meas tran l050_s1 avg v(xl050.s) from={tstart} to={tstart+wlow}
.meas tran l050_c2 avg v(xl050.c) from={tstart+wlow} to={tstart+2*wlow}
.meas tran l050_s2 avg v(xl050.s) from={tstart+wlow} to={tstart+2*wlow}
.meas tran l100_c1 avg v(xl100.c) from={tstart} to={tstart+wlow}
.meas tran l100_s1 avg v(xl100.s) from={tstart} to={tstart+wlow}
.meas tran l100_c2 avg v(xl100.c) from={tstart+wlow} to={tstart+2*wlow}
.meas tran l100_s2 avg v(xl100.s) from={tstart+wlow} to={tstart+2*wlow}
.meas tran l150_c1 avg v(xl150.c) from={tstart} to={tstart+wlow}
.meas tran l150_s1 avg v(xl150.s) from={tstart} to={tstart+wlow}
.meas tran l150_c2 avg v(xl150.c) from={tstart+wlow} to={tstart+2*wlow}
.meas tran l150_s2 avg v(xl150.s) from={tstart+wlow} to={tstart+2*wlow}
.meas tran l200_c1 avg v(xl200.c) from={tstart} to={tstart+wlow}
.meas tran l200_s1 avg v(xl200.s) from={tstart} to={tstart+wlow}
.meas tran l200_c2 avg v(xl200.c) from={tstart+wlow} to={tstart+2*wlow}
.meas tran l200_s2 avg v(xl200.s) from={tstart+wlow} to={tstart+2*wlow}
.meas tran l300_c1 avg v(xl300.c) from={tstart} to={tstart+wlow}
.meas tran l300_s1 avg v(xl300.s) from={tstart} to={tstart+wlow}
.meas tran l300_c2 avg v(xl300.c) from={tstart+wlow} to={tstart+2*wlow}
.meas tran l300_s2 avg v(xl300.s) from={tstart+wlow} to={tstart+2*wlow}
.meas tran h050_c1 avg v(xh050.c) from={tstart} to={tstart+whigh}
.meas tran h050_s1 avg v(xh050.s) from={tstart} to={tstart+whigh}
.meas tran h050_c2 avg v(xh050.c) from={tstart+whigh} to={tstart+2*whigh}
.meas tran h050_s2 avg v(xh050.s) from={tstart+whigh} to={tstart+2*whigh}
.meas tran h100_c1 avg v(xh100.c) from={tstart} to={tstart+whigh}
.meas tran h100_s1 avg v(xh100.s) from={tstart} to={tstart+whigh}
.meas tran h100_c2 avg v(xh100.c) from={tstart+whigh} to={tstart+2*whigh}
.meas tran h100_s2 avg v(xh100.s) from={tstart+whigh} to={tstart+2*whigh}
.meas tran h150_c1 avg v(xh150.c) from={tstart} to={tstart+whigh}
.meas tran h150_s1 avg v(xh150.s) from={tstart} to={tstart+whigh}
.meas tran h150_c2 avg v(xh150.c) from={tstart+whigh} to={tstart+2*whigh}
.meas tran h150_s2 avg v(xh150.s) from={tstart+whigh} to={tstart+2*whigh}
.meas tran h200_c1 avg v(xh200.c) from={tstart} to={tstart+whigh}
.meas tran h200_s1 avg v(xh200.s) from={tstart} to={tstart+whigh}
.meas tran h200_c2 avg v(xh200.c) from={tstart+whigh} to={tstart+2*whigh}
.meas tran h200_s2 avg v(xh200.s) from={tstart+whigh} to={tstart+2*whigh}
.meas tran h300_c1 avg v(xh300.c) from={tstart} to={tstart+whigh}
.meas tran h300_s1 avg v(xh300.s) from={tstart} to={tstart+whigh}
.meas tran h300_c2 avg v(xh300.c) from={tstart+whigh} to={tstart+2*whigh}
.meas tran h300_s2 avg v(xh300.s) from={tstart+whigh} to={tstart+2*whigh}

* locked when both windows hold over 0.05 V of half-rate output at the same phase within 2.6 degrees
.meas tran low_lock param='(low_c1*low_c2+low_s1*low_s2)/(sqrt(low_c1^2+low_s1^2)*sqrt(low_c2^2+low_s2^2)+1e-12) > 0.999 && min(sqrt(low_c1^2+low_s1^2), sqrt(low_c2^2+low_s2^2)) > 0.05 ? 1 : 0'
.meas tran high_lock param='(high_c1*high_c2+high_s1*high_s2)/(sqrt(high_c1^2+high_s1^2)*sqrt(high_c2^2+high_s2^2)+1e-12) > 0.999 && min(sqrt(high_c1^2+high_s1^2), sqrt(high_c2^2+high_s2^2)) > 0.05 ? 1 : 0'
.meas tran lowbig_lock param='(lowbig_c1*lowbig_c2+lowbig_s1*lowbig_s2)/(sqrt(lowbig_c1^2+lowbig_s1^2)*sqrt(lowbig_c2^2+lowbig_s2^2)+1e-12) > 0.999 && min(sqrt(lowbig_c1^2+lowbig_s1^2), sqrt(lowbig_c2^2+lowbig_s2^2)) > 0.05 ? 1 : 0'
.meas tran highbig_lock param='(highbig_c1*highbig_c2+highbig_s1*highbig_s2)/(sqrt(highbig_c1^2+highbig_s1^2)*sqrt(highbig_c2^2+highbig_s2^2)+1e-12) > 0.999 && min(sqrt(highbig_c1^2+highbig_s1^2), sqrt(highbig_c2^2+highbig_s2^2)) > 0.05 ? 1 : 0'
.meas tran l050_lock param='(l050_c1*l050_c2+l050_s1*l050_s2)/(sqrt(l050_c1^2+l050_s1^2)*sqrt(l050_c2^2+l050_s2^2)+1e-12) > 0.999 && min(sqrt(l050_c1^2+l050_s1^2), sqrt(l050_c2^2+l050_s2^2)) > 0.05 ? 1 : 0'
.meas tran l100_lock param='(l100_c1*l100_c2+l100_s1*l100_s2)/(sqrt(l100_c1^2+l100_s1^2)*sqrt(l100_c2^2+l100_s2^2)+1e-12) > 0.999 && min(sqrt(l100_c1^2+l100_s1^2), sqrt(l100_c2^2+l100_s2^2)) > 0.05 ? 1 : 0'
.meas tran l150_lock param='(l150_c1*l150_c2+l150_s1*l150_s2)/(sqrt(l150_c1^2+l150_s1^2)*sqrt(l150_c2^2+l150_s2^2)+1e-12) > 0.999 && min(sqrt(l150_c1^2+l150_s1^2), sqrt(l150_c2^2+l150_s2^2)) > 0.05 ? 1 : 0'
.meas tran l200_lock param='(l200_c1*l200_c2+l200_s1*l200_s2)/(sqrt(l200_c1^2+l200_s1^2)*sqrt(l200_c2^2+l200_s2^2)+1e-12) > 0.999 && min(sqrt(l200_c1^2+l200_s1^2), sqrt(l200_c2^2+l200_s2^2)) > 0.05 ? 1 : 0'
.meas tran l300_lock param='(l300_c1*l300_c2+l300_s1*l300_s2)/(sqrt(l300_c1^2+l300_s1^2)*sqrt(l300_c2^2+l300_s2^2)+1e-12) > 0.999 && min(sqrt(l300_c1^2+l300_s1^2), sqrt(l300_c2^2+l300_s2^2)) > 0.05 ? 1 : 0'
.meas tran h050_lock param='(h050_c1*h050_c2+h050_s1*h050_s2)/(sqrt(h050_c1^2+h050_s1^2)*sqrt(h050_c2^2+h050_s2^2)+1e-12) > 0.999 && min(sqrt(h050_c1^2+h050_s1^2), sqrt(h050_c2^2+h050_s2^2)) > 0.05 ? 1 : 0'
.meas tran h100_lock param='(h100_c1*h100_c2+h100_s1*h100_s2)/(sqrt(h100_c1^2+h100_s1^2)*sqrt(h100_c2^2+h100_s2^2)+1e-12) > 0.999 && min(sqrt(h100_c1^2+h100_s1^2), sqrt(h100_c2^2+h100_s2^2)) > 0.05 ? 1 : 0'
.meas tran h150_lock param='(h150_c1*h150_c2+h150_s1*h150_s2)/(sqrt(h150_c1^2+h150_s1^2)*sqrt(h150_c2^2+h150_s2^2)+1e-12) > 0.999 && min(sqrt(h150_c1^2+h150_s1^2), sqrt(h150_c2^2+h150_s2^2)) > 0.05 ? 1 : 0'
.meas tran h200_lock param='(h200_c1*h200_c2+h200_s1*h200_s2)/(sqrt(h200_c1^2+h200_s1^2)*sqrt(h200_c2^2+h200_s2^2)+1e-12) > 0.999 && min(sqrt(h200_c1^2+h200_s1^2), sqrt(h200_c2^2+h200_s2^2)) > 0.05 ? 1 : 0'
.meas tran h300_lock param='(h300_c1*h300_c2+h300_s1*h300_s2)/(sqrt(h300_c1^2+h300_s1^2)*sqrt(h300_c2^2+h300_s2^2)+1e-12) > 0.999 && min(sqrt(h300_c1^2+h300_s1^2), sqrt(h300_c2^2+h300_s2^2)) > 0.05 ? 1 : 0'

* results
.meas tran div2_ok param='abs(div2_fout_low_ghz*2e9/flow-1) < 1e-3 && abs(div2_fout_high_ghz*2e9/fhigh-1) < 1e-3 && low_lock && high_lock && lowbig_lock && highbig_lock ? 1 : 0'
.meas tran div2_min_amp_low_mv param='low_lock ? (l300_lock ? (l200_lock ? (l150_lock ? (l100_lock ? (l050_lock ? 50 : 100) : 150) : 200) : 300) : 400) : 1000'
.meas tran div2_min_amp_high_mv param='high_lock ? (h300_lock ? (h200_lock ? (h150_lock ? (h100_lock ? (h050_lock ? 50 : 100) : 150) : 200) : 300) : 400) : 1000'
.meas tran high_supply avg i(vsuphigh) from={tstart} to={tstart+2*whigh}
.meas tran div2_power_mw param='-high_supply*vdd*1e3'
.meas tran high_outmax max v(xhigh.outp) from={tstart} to={tstart+2*whigh}
.meas tran high_outmin min v(xhigh.outp) from={tstart} to={tstart+2*whigh}
.meas tran div2_swing_mv param='(high_outmax-high_outmin)*1e3'
.meas tran highbig_outmax max v(xhighbig.outp) from={tstart} to={tstart+2*whigh}
.meas tran highbig_outmin min v(xhighbig.outp) from={tstart} to={tstart+2*whigh}
.meas tran div2_swing_big_mv param='(highbig_outmax-highbig_outmin)*1e3'
.meas tran off_supply avg i(vsupoff) from={tstart} to={tstart+2*whigh}
.meas tran div2_off_ua param='-off_supply*1e6'

.end
