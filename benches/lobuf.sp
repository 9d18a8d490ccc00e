lobuf testbench at the top of the tuning range into a mixer load

.options method=trap

.param fin=5.38e9
.param tstart={20.5/fin} tstop={40.5/fin}

* tank-like source
* The tank's own L and C resonate at the drive frequency, so the 100 Ohm source sets the amplitude.
.subckt tank inp inn fin=5e9 amp=0.6
vcm cm 0 {vdd/2}
vp sp cm sin(0 {amp/2} {fin})
vn sn cm sin(0 {-amp/2} {fin})
rp sp inp 100
rn sn inn 100
lp inp cm {1/(39.478*fin*fin*2e-12)}
ln inn cm {1/(39.478*fin*fin*2e-12)}
ctankp inp cm 2p
ctankn inn cm 2p
.ends tank

* mixer switching pair with its wiring
* The pair steers a 1 mA stand-in for the rf transconductor into 200 Ohm loads.
.subckt mixer lop lon
cwirep lop 0 50f
cwiren lon 0 50f
xswp ifn lop tail 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xswn ifp lon tail 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
irf tail 0 1m
vif vif 0 {vdd}
rifp vif ifp 200
rifn vif ifn 200
.ends mixer

* buffer under test
.subckt trial vdd en fin=5e9 amp=0.6
xtank inp inn tank fin={fin} amp={amp}
ibias vdd vbias 20u
xdut vdd 0 inp inn outp outn vbias en lobuf
xload outp outn mixer
bdin din 0 v={v(inp)-v(inn)}
bdout dout 0 v={v(outp)-v(outn)}
.ends trial

* supplies and controls
vlogic vlogic 0 {vdd}
venable enable_in 0 {vdd}
xenbuf en enable_in vlogic 0 sg13g2_buf_1
vdisable disable_in 0 0
xdisbuf en_off disable_in vlogic 0 sg13g2_buf_1

* least and largest tank swing, a second buffer as the q side, and a disabled copy
vsupsmall vdd_small 0 {vdd}
vsupbig vdd_big 0 {vdd}
vsupquad vdd_quad 0 {vdd}
vsupoff vdd_off 0 {vdd}
xsmall vdd_small en trial fin={fin} amp=0.6
xbig vdd_big en trial fin={fin} amp=1.0
xquad vdd_quad en trial fin={fin} amp=0.6
xoff vdd_off en_off trial fin={fin} amp=1.0

.tran {1/(50*fin)} {tstop} 0 {1/(50*fin)}

* swing
.meas tran small_max max v(xsmall.dout) from={tstart} to={tstop}
.meas tran small_min min v(xsmall.dout) from={tstart} to={tstop}
.meas tran big_max max v(xbig.dout) from={tstart} to={tstop}
.meas tran big_min min v(xbig.dout) from={tstart} to={tstop}
.meas tran lobuf_swing_mv param='(small_max-small_min)/2*1e3'
.meas tran lobuf_swing_big_mv param='(big_max-big_min)/2*1e3'
.meas tran out_high max v(xsmall.outp) from={tstart} to={tstop}
.meas tran out_low min v(xsmall.outp) from={tstart} to={tstop}

* delay from the tank to the mixer gates
* Both searches start half a period before an input rising crossing, so a lag under half a period is found.
.meas tran small_delay trig v(xsmall.din) val=0 rise=1 td={tstart} targ v(xsmall.dout) val=0 rise=1 td={tstart}
.meas tran big_delay trig v(xbig.din) val=0 rise=1 td={tstart} targ v(xbig.dout) val=0 rise=1 td={tstart}
.meas tran quad_delay trig v(xquad.din) val=0 rise=1 td={tstart} targ v(xquad.dout) val=0 rise=1 td={tstart}
.meas tran lobuf_delay_ps param='small_delay*1e12'
.meas tran lobuf_skew_ps param='(small_delay-quad_delay)*1e12'
.meas tran lobuf_delay_swing_ps param='(small_delay-big_delay)*1e12'

* power
.meas tran small_supply avg i(vsupsmall) from={tstart} to={tstop}
.meas tran big_supply avg i(vsupbig) from={tstart} to={tstop}
.meas tran off_supply avg i(vsupoff) from={tstart} to={tstop}
.meas tran lobuf_power_mw param='-small_supply*vdd*1e3'
.meas tran lobuf_power_big_mw param='-big_supply*vdd*1e3'
.meas tran lobuf_off_ua param='-off_supply*1e6'

.end
