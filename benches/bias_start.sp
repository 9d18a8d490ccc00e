bias start-up bench: the block powered from 0 v by a fast and a slow supply ramp

.param tramp=10n

vramp vdd 0 pwl(0 0 {tramp} {vdd})
xbias vdd 0 r1 r2 r3 r4 r5 r6 r7 r8 r9 vmid ok bias

* every output into its receiver's diode
* the current is read from each receiver's channel, which the next block copies, because the
* current in a meter at the diode carries trap's step-to-step ringing of its gate charge
xd1 r1 r1 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xd2 r2 r2 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xd3 r3 r3 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xd4 r4 r4 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xd5 r5 r5 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xd6 r6 r6 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xd7 r7 r7 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xd8 r8 r8 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
xd9 r9 r9 0 0 sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u
cok ok 0 5f

* rppd sample at the drawn r1 of the filter, for the current's tracking
vrsample rsample 0 1
xrsample rsample 0 0 rppd w=1u l=118u

.save v(vdd) v(vmid) v(ok) v(xbias.kick)
.save i(vrsample) @n.xd1.nsg13_lv_nmos[ids] @n.xd2.nsg13_lv_nmos[ids] @n.xd3.nsg13_lv_nmos[ids] @n.xd4.nsg13_lv_nmos[ids] @n.xd5.nsg13_lv_nmos[ids] @n.xd6.nsg13_lv_nmos[ids] @n.xd7.nsg13_lv_nmos[ids] @n.xd8.nsg13_lv_nmos[ids] @n.xd9.nsg13_lv_nmos[ids]

* at the default reltol, and at 1e-4, trap stalls the time step in the npn13G2 models of some mismatch
* samples while the start-up holds the core at low supply
.options reltol=1e-5

.control
set wr_singlescale
option numdgt=10

* the slow ramp reuses the same instance through alterparam and reset, so both ramps see one mismatch draw
tran 20n 40u
wrdata ramp_fast.txt v(vdd) v(vmid) v(ok) v(xbias.kick) i(vrsample) @n.xd1.nsg13_lv_nmos[ids] @n.xd2.nsg13_lv_nmos[ids] @n.xd3.nsg13_lv_nmos[ids] @n.xd4.nsg13_lv_nmos[ids] @n.xd5.nsg13_lv_nmos[ids] @n.xd6.nsg13_lv_nmos[ids] @n.xd7.nsg13_lv_nmos[ids] @n.xd8.nsg13_lv_nmos[ids] @n.xd9.nsg13_lv_nmos[ids]

alterparam tramp=100u
reset
tran 100n 140u
wrdata ramp_slow.txt v(vdd) v(vmid) v(ok) v(xbias.kick) i(vrsample) @n.xd1.nsg13_lv_nmos[ids] @n.xd2.nsg13_lv_nmos[ids] @n.xd3.nsg13_lv_nmos[ids] @n.xd4.nsg13_lv_nmos[ids] @n.xd5.nsg13_lv_nmos[ids] @n.xd6.nsg13_lv_nmos[ids] @n.xd7.nsg13_lv_nmos[ids] @n.xd8.nsg13_lv_nmos[ids] @n.xd9.nsg13_lv_nmos[ids]
.endc
.end
