bias bench: start-up from a supply ramp, output currents, vmid and power
.include ../ip/bias.sp

* start-up: supply ramps in 10 us, every pin into a receiver's diode
vramp vddr 0 pwl(0 0 10u {vdd})
xstart vddr 0 r1 r2 r3 r4 r5 r6 r7 r8 r9 vmidr okr bias
vm1 r1 d1 0
xd1 d1 d1 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
vm2 r2 d2 0
xd2 d2 d2 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
vm3 r3 d3 0
xd3 d3 d3 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
vm4 r4 d4 0
xd4 d4 d4 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
vm5 r5 d5 0
xd5 d5 d5 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
vm6 r6 d6 0
xd6 d6 d6 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
vm7 r7 d7 0
xd7 d7 d7 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
vm8 r8 d8 0
xd8 d8 d8 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
vm9 r9 d9 0
xd9 d9 d9 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
cokr okr 0 5f

* steady supply, every pin held at 0.6 v
vsup vdd 0 {vdd}
xbias vdd 0 p1 p2 p3 p4 p5 p6 p7 p8 p9 vmid ok bias
vp1 p1 0 0.6
vp2 p2 0 0.6
vp3 p3 0 0.6
vp4 p4 0 0.6
vp5 p5 0 0.6
vp6 p6 0 0.6
vp7 p7 0 0.6
vp8 p8 0 0.6
vp9 p9 0 0.6
cok ok 0 5f

* rppd sample at the drawn r1, for the current's tracking
vrsample rsample 0 1
xrsample rsample 0 0 rppd w=1u l=118u

* vmid load: the filter's cal switch closes at 20 us onto c2 and r1 with c1, all discharged
scal vmid cpout calon 0 calswitch
.model calswitch sw vt=0.6 vh=0.1 ron=600 roff=1t
vcalon calon 0 pwl(0 0 20u 0 20.05u 1.2)
cfilter2 cpout 0 10p
rfilter1 cpout c1top 4.5k
cfilter1 c1top 0 125p
.ic v(cpout)=0 v(c1top)=0

.control
set wr_singlescale
op
let ib = vector(9)
let ib[0] = i(vp1)
let ib[1] = i(vp2)
let ib[2] = i(vp3)
let ib[3] = i(vp4)
let ib[4] = i(vp5)
let ib[5] = i(vp6)
let ib[6] = i(vp7)
let ib[7] = i(vp8)
let ib[8] = i(vp9)
let ib_ua_min = vecmin(ib)*1e6
let ib_ua_max = vecmax(ib)*1e6
let vmid_v = v(vmid)
let vmid_error_mv = (v(vmid)-v(vdd)/2)*1e3
let bias_ok_v = v(ok)
let power_uw = -i(vsup)*v(vdd)*1e6
print ib_ua_min ib_ua_max vmid_v vmid_error_mv bias_ok_v power_uw
* the loop gain follows icp times r1, so the current is judged against 20 ua in 30.5 kohm of rppd
let ib_rppd_error_pct = 100*(mean(ib)/(-i(vrsample))/(20e-6*30.5e3)-1)
let ib_steady_ua = mean(ib)*1e6
print ib_rppd_error_pct

dc vp1 0.4 0.8 0.4
let ib_ua_0v4 = i(vp1)[0]*1e6
let ib_ua_0v8 = i(vp1)[1]*1e6
print ib_ua_0v4 ib_ua_0v8

tran 10n 60u
meas tran tok when v(okr)=0.6 rise=1
meas tran iend find i(vm1) at=60u
let ierr = abs(i(vm1)/iend-1)
meas tran tib when ierr=0.05 fall=last
meas tran vfinal find v(vmid) at=60u
let c1err = abs(v(c1top)-vfinal)
meas tran tcal when c1err=5m fall=last from=20u to=60u
let startup_ok_us = tok*1e6
let startup_ib_us = tib*1e6
let start_ib_ua = iend*1e6
let vmid_settle_us = (tcal-20u)*1e6
let start_error_pct = 100*(iend/op1.ib_steady_ua*1e6-1)
print startup_ok_us startup_ib_us start_ib_ua vmid_settle_us start_error_pct
.endc
.end
