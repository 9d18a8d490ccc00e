* cml latch, transparent while trk is high
.subckt mmd_latch vdd vss trk hld dp dn qp qn vb w_data=4u w_clock=6u w_tail=32u l_load=4u
xd1 qn dp st vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ 40 uA/um keeps vgs low under 1.14 V
xd2 qp dn st vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ 40 uA/um keeps vgs low under 1.14 V
xh1 qn qp sh vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ as wide as the data pair, a narrower one left the ring at balance
xh2 qp qn sh vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ as wide as the data pair, a narrower one left the ring at balance

xc1 st trk tail vss sg13_lv_nmos w={w_clock} l=0.13u ng=1 ad={w_clock*0.34e-6} as={w_clock*0.34e-6} pd={2*(w_clock+0.34e-6)} ps={2*(w_clock+0.34e-6)} $ wider than the data pair for drain-source room
xc2 sh hld tail vss sg13_lv_nmos w={w_clock} l=0.13u ng=1 ad={w_clock*0.34e-6} as={w_clock*0.34e-6} pd={2*(w_clock+0.34e-6)} ps={2*(w_clock+0.34e-6)} $ wider than the data pair for drain-source room
xt tail vb vss vss sg13_lv_nmos w={w_tail} l=0.3u ng=4 ad={w_tail*0.19e-6} as={w_tail*0.265e-6} pd={w_tail+1.52e-6} ps={1.5*w_tail+2.12e-6} $ mirror of the 5 uA/um diode, low vdsat

xl1 vdd qp vss rppd w=0.5u l={l_load} $ 0.35 V swing at 160 uA
xl2 vdd qn vss rppd w=0.5u l={l_load} $ 0.35 V swing at 160 uA
cw1 qp vss 1f $ wire est. 10 um
cw2 qn vss 1f $ wire est. 10 um
.ends

* cml latch holding a and b, transparent while trk is high
* b sits at the bottom of the series branch and must swing wide
.subckt mmd_and_latch vdd vss trk hld ap an bp bn qp qn vb w_data=4u w_clock=6u w_tail=32u l_load=4u
xa1 qn ap mid vss sg13_lv_nmos w={1.5*w_data} l=0.13u ng=1 ad={w_data*0.51e-6} as={w_data*0.51e-6} pd={3*w_data+0.68e-6} ps={3*w_data+0.68e-6} $ a pair on the switch, wider for its extra stack
xa2 mid bp st vss sg13_lv_nmos w={2*w_data} l=0.13u ng=2 ad={w_data*0.38e-6} as={w_data*0.68e-6} pd={2*w_data+0.76e-6} ps={4*w_data+1.36e-6} $ switch, small drop
xa3 qp an mid vss sg13_lv_nmos w={1.5*w_data} l=0.13u ng=1 ad={w_data*0.51e-6} as={w_data*0.51e-6} pd={3*w_data+0.68e-6} ps={3*w_data+0.68e-6} $ on mid like xa1, so the 0.2 V a swing at ss is not eaten by the switch drop
xa4 qp bn st vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ data width
xh1 qn qp sh vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ as wide as the data pair
xh2 qp qn sh vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ as wide as the data pair

xc1 st trk tail vss sg13_lv_nmos w={w_clock} l=0.13u ng=1 ad={w_clock*0.34e-6} as={w_clock*0.34e-6} pd={2*(w_clock+0.34e-6)} ps={2*(w_clock+0.34e-6)} $ drain-source room
xc2 sh hld tail vss sg13_lv_nmos w={w_clock} l=0.13u ng=1 ad={w_clock*0.34e-6} as={w_clock*0.34e-6} pd={2*(w_clock+0.34e-6)} ps={2*(w_clock+0.34e-6)} $ drain-source room
xt tail vb vss vss sg13_lv_nmos w={w_tail} l=0.3u ng=4 ad={w_tail*0.19e-6} as={w_tail*0.265e-6} pd={w_tail+1.52e-6} ps={1.5*w_tail+2.12e-6} $ mirror, low vdsat

xl1 vdd qp vss rppd w=0.5u l={l_load} $ sets the swing with the tail
xl2 vdd qn vss rppd w=0.5u l={l_load} $ sets the swing with the tail
cw1 qp vss 1f $ wire est. 10 um
cw2 qn vss 1f $ wire est. 10 um
.ends

* the same with a reset that pulls qp low in either phase
.subckt mmd_and_latch_reset vdd vss trk hld ap an bp bn qp qn vb rst w_data=4u w_clock=6u w_tail=32u l_load=4u
xa1 qn ap mid vss sg13_lv_nmos w={1.5*w_data} l=0.13u ng=1 ad={w_data*0.51e-6} as={w_data*0.51e-6} pd={3*w_data+0.68e-6} ps={3*w_data+0.68e-6} $ a pair on the switch, wider for its extra stack
xa2 mid bp st vss sg13_lv_nmos w={2*w_data} l=0.13u ng=2 ad={w_data*0.38e-6} as={w_data*0.68e-6} pd={2*w_data+0.76e-6} ps={4*w_data+1.36e-6} $ switch, small drop
xa3 qp an mid vss sg13_lv_nmos w={1.5*w_data} l=0.13u ng=1 ad={w_data*0.51e-6} as={w_data*0.51e-6} pd={3*w_data+0.68e-6} ps={3*w_data+0.68e-6} $ on mid like xa1, so the 0.2 V a swing at ss is not eaten by the switch drop
xa4 qp bn st vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ data width
xh1 qn qp sh vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ as wide as the data pair
xh2 qp qn sh vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ as wide as the data pair
xr1 qp rst st vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ outpulls the series branch
xr2 qp rst sh vss sg13_lv_nmos w={w_data} l=0.13u ng=1 ad={w_data*0.34e-6} as={w_data*0.34e-6} pd={2*(w_data+0.34e-6)} ps={2*(w_data+0.34e-6)} $ flips a held one against the hold pair

xc1 st trk tail vss sg13_lv_nmos w={w_clock} l=0.13u ng=1 ad={w_clock*0.34e-6} as={w_clock*0.34e-6} pd={2*(w_clock+0.34e-6)} ps={2*(w_clock+0.34e-6)} $ drain-source room
xc2 sh hld tail vss sg13_lv_nmos w={w_clock} l=0.13u ng=1 ad={w_clock*0.34e-6} as={w_clock*0.34e-6} pd={2*(w_clock+0.34e-6)} ps={2*(w_clock+0.34e-6)} $ drain-source room
xt tail vb vss vss sg13_lv_nmos w={w_tail} l=0.3u ng=4 ad={w_tail*0.19e-6} as={w_tail*0.265e-6} pd={w_tail+1.52e-6} ps={1.5*w_tail+2.12e-6} $ mirror, low vdsat

xl1 vdd qp vss rppd w=0.5u l={l_load} $ sets the swing with the tail
xl2 vdd qn vss rppd w=0.5u l={l_load} $ sets the swing with the tail
cw1 qp vss 1f $ wire est. 10 um
cw2 qn vss 1f $ wire est. 10 um
.ends

* 2/3 cell: q1 = nor(q2, q4) and q3 = q2 and mod while the clock is high, q2 = q1 and q4 = q3 and prog while it is low
* reset clears q1 and q3, and q2 and q4 follow even with the clock stopped low
.subckt mmd_cml_cell vdd vss ckp ckn modp modn prog progb q2p q2n vb rst rst3 w_data=4u w_clock=6u w_tail=32u l_load=4u w_tail_wide=32u l_wide=6.3u
xl1 vdd vss ckp ckn q2n q2p q4n q4p q1p q1n vb rst mmd_and_latch_reset w_data={w_data} w_clock={w_clock} w_tail={w_tail} l_load={l_load}
xl2 vdd vss ckn ckp q1p q1n q2p q2n vb mmd_latch w_data={w_data} w_clock={w_clock} w_tail={w_tail} l_load={l_load}
xl3 vdd vss ckp ckn q2p q2n modp modn q3p q3n vb rst3 mmd_and_latch_reset w_data={w_data} w_clock={w_clock} w_tail={w_tail} l_load={l_load}
xl4 vdd vss ckn ckp q3p q3n prog progb q4p q4n vb mmd_and_latch w_data={w_data} w_clock={w_clock} w_tail={w_tail_wide} l_load={l_wide} $ 0.55 V, q4 drives the bottom of the q1 series branch
.ends

* cml and gate, b full swing at the bottom of the series branch
.subckt mmd_and_gate vdd vss ap an bp bn qp qn vb
xa1 qn ap mid vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ a pair on the switch
xa2 mid bp st vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ switch, small drop
xa3 qp an mid vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ on mid like xa1, a balanced pair
xa4 qp bn st vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 60 uA/um at full current, b is full swing
xt st vb vss vss sg13_lv_nmos w=48u l=0.3u ng=4 ad=9.12p as=12.72p pd=49.52u ps=74.12u $ 240 uA, no clock pair above it
xl1 vdd qp vss rppd w=0.5u l=4.2u $ 0.55 V swing for the latch switch it drives
xl2 vdd qn vss rppd w=0.5u l=4.2u $ 0.55 V swing for the latch switch it drives
cw1 qp vss 2f $ wire est. 20 um
cw2 qn vss 2f $ wire est. 20 um
.ends

* static cmos latch, transparent while g is high, reset clears q
.subckt mmd_cmos_latch vdd vss d g gb q rst w_up=2u w_down=0.7u
xpi1 pi d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the nmos
xpi2 x gb pi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the nmos
xni2 x g ni vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small input load
xni1 ni d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small input load

* keeper, on while g is low
xpk1 pk q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, never fights the input
xpk2 x g pk vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, never fights the input
xnk2 x gb nk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, never fights the input
xnk1 nk q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, never fights the input

* output nor with the reset
xpo1 po x vdd vdd sg13_lv_pmos w={w_up} l=0.13u ng=1 ad={w_up*0.34e-6} as={w_up*0.34e-6} pd={2*(w_up+0.34e-6)} ps={2*(w_up+0.34e-6)} $ two in series, about three times the nmos
xpo2 q rst po vdd sg13_lv_pmos w={w_up} l=0.13u ng=1 ad={w_up*0.34e-6} as={w_up*0.34e-6} pd={2*(w_up+0.34e-6)} ps={2*(w_up+0.34e-6)} $ two in series, about three times the nmos
xno1 q x vss vss sg13_lv_nmos w={w_down} l=0.13u ng=1 ad={w_down*0.34e-6} as={w_down*0.34e-6} pd={2*(w_down+0.34e-6)} ps={2*(w_down+0.34e-6)} $ sets the fall with the load
xno2 q rst vss vss sg13_lv_nmos w={w_down} l=0.13u ng=1 ad={w_down*0.34e-6} as={w_down*0.34e-6} pd={2*(w_down+0.34e-6)} ps={2*(w_down+0.34e-6)} $ sets the fall with the load
.ends

* the same latch with an active-low set in place of the reset
.subckt mmd_cmos_latch_set vdd vss d g gb q setb w_up=1u w_down=1.4u
xpi1 pi d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the nmos
xpi2 x gb pi vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ two in series, twice the nmos
xni2 x g ni vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small input load
xni1 ni d vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ small input load

* keeper, on while g is low
xpk1 pk q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, never fights the input
xpk2 x g pk vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, never fights the input
xnk2 x gb nk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, never fights the input
xnk1 nk q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, never fights the input

* output nand with the set
xpo1 q x vdd vdd sg13_lv_pmos w={w_up} l=0.13u ng=1 ad={w_up*0.34e-6} as={w_up*0.34e-6} pd={2*(w_up+0.34e-6)} ps={2*(w_up+0.34e-6)} $ parallel, same rise as the nor version
xpo2 q setb vdd vdd sg13_lv_pmos w={w_up} l=0.13u ng=1 ad={w_up*0.34e-6} as={w_up*0.34e-6} pd={2*(w_up+0.34e-6)} ps={2*(w_up+0.34e-6)} $ parallel, same rise as the nor version
xno1 q x no vss sg13_lv_nmos w={w_down} l=0.13u ng=1 ad={w_down*0.34e-6} as={w_down*0.34e-6} pd={2*(w_down+0.34e-6)} ps={2*(w_down+0.34e-6)} $ two in series, twice the nor version
xno2 no setb vss vss sg13_lv_nmos w={w_down} l=0.13u ng=1 ad={w_down*0.34e-6} as={w_down*0.34e-6} pd={2*(w_down+0.34e-6)} ps={2*(w_down+0.34e-6)} $ two in series, twice the nor version
.ends

* nand of a and b with an enable at the foot, high while en is low
* en is static in operation, so the wide foot device adds little to the fall
.subckt mmd_enable_nand vdd vss a b en y
xna y a n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stack of three still falls faster than a nand2_1
xnb n1 b n2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ stack of three still falls faster than a nand2_1
xne n2 en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ on in operation, wide for a small drop
xpa y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u $ as in a nand2_1
xpb y b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.381p as=0.381p pd=2.92u ps=2.92u $ as in a nand2_1
xpe y en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ only holds y high in reset
cwn1 n1 vss 0.2f $ wire est. 2 um
cwn2 n2 vss 0.2f $ wire est. 2 um
.ends

* cml buffer whose output sits lower, for the second cell's clock pairs
.subckt mmd_level_shift vdd vss inp inn outp outn vb
xd1 outn inp tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 40 uA/um like the latches
xd2 outp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 40 uA/um like the latches
xt tail vb vss vss sg13_lv_nmos w=32u l=0.3u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ 160 uA
xrc vdd top vss rppd w=0.5u l=2.3u $ 1.25 kOhm carries the whole tail, 0.2 V of shift
xr1 top outp vss rppd w=0.5u l=3.45u $ 0.3 V swing
xr2 top outn vss rppd w=0.5u l=3.45u $ 0.3 V swing
cwp outp vss 3f $ wire est. 30 um to the second cell
cwn outn vss 3f $ wire est. 30 um to the second cell
.ends

* cml to cmos converter, both polarities
.subckt mmd_to_cmos vdd vss inp inn out outb vb
xd1 a inp tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 40 uA/um like the latches
xd2 b inn tail vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 40 uA/um like the latches
xp1 a a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirror load, low vgs
xp2 b a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirror load, low vgs
xt tail vb vss vss sg13_lv_nmos w=32u l=0.3u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u $ 160 uA, slews the inverter input fast
xi1 outb b vdd vss sg13g2_inv_2
xi2 out outb vdd vss sg13g2_inv_4
.ends

.subckt mmd vdd vss inp inn p0 p1 p2 p3 p4 fdiv rst_n en vbias
* bias, cut while en is low
xeni enb en vdd vss sg13g2_inv_1
xbs vbias en vb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ahead of the diode, so its drop stays out of the mirror
xmb vb vb vss vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 5 uA/um, near 0.4 V
xbo vb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds every tail off in standby
xcb vb vss cap_cmim w=10u l=10u $ 150 fF against the tails' switching kick
cwb vb vss 5f $ wire est. 50 um across the block
cwbp vbias vss 1f $ wire est. 10 um

* reset of the later cells, q3 of the first and the register, straight from the pin
* none of these can move before the first cell's first q2 edge, so an early release is harmless
xrb run rst_n vdd vss sg13g2_buf_2
cwrb run vss 5f $ wire est. 50 um to the set latches
xri rst run vdd vss sg13g2_inv_4
cwr rst vss 5f $ wire est. 50 um across the block
cwrn rst_n vss 3f $ wire est. 30 um to the pin latch

* retimed release of the first cell's q1 latch
* the pair samples run at the fall of inp, and q1's reset lifts while that latch holds, so the release
* lands on one input edge whatever the phase of rst_n; q3 needs no retiming, as q2 holds it at zero
xra vdd vss inp inn run rst ra_p ra_n vb mmd_latch w_data=2u w_clock=3u w_tail=16u l_load=8u $ 80 uA into 4.4 kOhm, about 40 ps on its light load, so a late run still settles inside the phase
xrr vdd vss inn inp ra_p ra_n rb_p rstc vb mmd_latch w_data=2u w_clock=3u w_tail=16u l_load=12.6u $ 80 uA, 0.55 V so the low level leaves the reset pair off at ss
cwrc rstc vss 2f $ wire est. 20 um to the reset pair

* first cell, clocked straight from div2
* div2's outputs sit half their swing below vdd, inside the clock pairs' window at every corner; coupling
* capacitors into the gates' load took half the clock at fast passives, where the divider then stopped
cwk1 inp vss 6f $ wire est. 30 um from the divider and 30 um over four clock pairs
cwk2 inn vss 6f $ wire est. 30 um from the divider and 30 um over four clock pairs
xc1 vdd vss inp inn modp modn p0q p0b q21p q21n vb rstc rst mmd_cml_cell w_data=4u w_clock=6u w_tail=32u l_load=4u w_tail_wide=48u l_wide=4.2u $ q4 at 240 uA, at 160 uA it settled after the q1 window at ss
xp0b p0b p0q vdd vss sg13g2_inv_1

* second cell
xls vdd vss q21p q21n ck2p ck2n vb mmd_level_shift
xc2 vdd vss ck2p ck2n mod3 mod3b p1q p1b q22p q22n vb rst rst mmd_cml_cell w_data=4u w_clock=6u w_tail=32u l_load=4u l_wide=6.3u
xp1b p1b p1q vdd vss sg13g2_inv_1

* the first cell takes its mod from the end-of-cycle signal and the second cell output directly,
* because through the second cell's q3 latch it would arrive after the first cell's window
xg1 vdd vss q22p q22n mod3 mod3b modp modn vb mmd_and_gate

* reset holds the cells as they stand at an fdiv edge: q13, q23, q24 and q34 high, every other latch low
* q23 and q34 have no reset because they follow q13 and q24 while held

* third cell
xcv vdd vss q22p q22n ck3 ck3b vb mmd_to_cmos
cwc3 ck3 vss 5f $ wire est. 50 um over four latches
xn31 d31 q23 q43 vdd vss sg13g2_nor2_1
xl31 vdd vss d31 ck3 ck3b q13 run mmd_cmos_latch_set
xl32 vdd vss q13 ck3b ck3 q23 vss mmd_cmos_latch w_up=4u w_down=1.4u $ doubled, q23 clocks the fourth cell and starts fdiv
xl33 vdd vss mod3 ck3 ck3b q33 rst mmd_cmos_latch
xa34 d34 q33 p2q vdd vss sg13g2_and2_1
xl34 vdd vss d34 ck3b ck3 q43 rst mmd_cmos_latch

* fourth cell, held at its end-of-cycle state while p4 is low
xq23b q23b q23 vdd vss sg13g2_inv_1
xn41 d41 q24 q44 vdd vss sg13g2_nor2_1
xl41 vdd vss d41 q23 q23b q14 rst mmd_cmos_latch
xo42 d42 q14 hold vdd vss sg13g2_or2_1
xl42 vdd vss d42 q23b q23 q24 run mmd_cmos_latch_set
xl43 vdd vss q24 q23 q23b q34 vss mmd_cmos_latch
xa44 d44 q34 p3q p4q vdd vss sg13g2_and3_1
xl44 vdd vss d44 q23b q23 q44 rst mmd_cmos_latch

* end of cycle
* q2 of the third cell and q2 of the fourth cell take the place of the mod latches of the third and fourth cells
xm3n mod3b q23 q24 vdd vss sg13g2_nand2_2
xm3p mod3 mod3b vdd vss sg13g2_inv_4
cwm3 mod3 vss 5f $ wire est. 50 um to the first two cells

* output
xfn fdb q23 q24 vdd vss sg13g2_nand2_1
xfi fd fdb vdd vss sg13g2_inv_1
cwfd fd vss 1f $ wire est. 10 um

* pin enable, cleared by reset and set once fd has fallen
* the cells are held at an fdiv edge, so without it the pin would rise at reset
xpin pin_on pin_off vdd fd rst_n vdd vss sg13g2_dllr_1
cwpin pin_off vss 1f $ wire est. 10 um
xfp fdo fdb pin_off vdd vss sg13g2_nor2_2 $ as strong as the inverter it replaced
cwfo fdo vss 1f $ wire est. 10 um to the pin buffer
xfo fdiv fdo vdd vss sg13g2_buf_4
cwf fdiv vss 10f $ wire est. 100 um to the pin

* register clock, held low in reset and raised by the rise of rst_n
* it has its own nand so that the pin's enable gate does not load it
xfr vdd vss q23 q24 run fdr mmd_enable_nand
cwfr fdr vss 1f $ wire est. 10 um
xfc ckr fdr vdd vss sg13g2_inv_2
cwck ckr vss 5f $ wire est. 50 um over the capture register

* capture clock, two input cycles ahead of each fdiv edge
* ck3 rises two input cycles before the ck3 fall that raises fd, in the one ck3 period of a division
* that has d31 and d42 high; both settle after a ck3 fall, while ck3 is low
xce cke ck3 d31 d42 vdd vss sg13g2_and3_2
cwce cke vss 5f $ wire est. 50 um over the word register

* word register, takes p at the capture clock
* the logic's word must be still for 1.5 ns each side of this instant, not of fdiv
xe0 e0 e0n cke p0 en vdd vss sg13g2_dfrbp_1
xe1 e1 e1n cke p1 en vdd vss sg13g2_dfrbp_1
xe2 e2 e2n cke p2 en vdd vss sg13g2_dfrbp_1
xe3 e3 e3n cke p3 en vdd vss sg13g2_dfrbp_1
xe4 e4 e4n cke p4 en vdd vss sg13g2_dfrbp_1

* the division register takes the word register at every fdiv edge, and p itself at the rise of rst_n,
* so the first division is the word presented while held; select turns over at the first fd fall
xsb select pin_on vdd vss sg13g2_buf_1
cwsel select vss 3f $ wire est. 30 um over the selectors
xi4 p4b p4 vdd vss sg13g2_inv_1
xm0 d0 p0 e0 select vdd vss sg13g2_mux2_1
xm1 d1 p1 e1 select vdd vss sg13g2_mux2_1
xm2 d2 p2 e2 select vdd vss sg13g2_mux2_1
xm3 d3 p3 e3 select vdd vss sg13g2_mux2_1
xm4 d4 p4b e4n select vdd vss sg13g2_mux2_1

* division register, resets to 16 only while en is low
xf0 p0q f0n ckr d0 en vdd vss sg13g2_dfrbp_1
xf1 p1q f1n ckr d1 en vdd vss sg13g2_dfrbp_1
xf2 p2q f2n ckr d2 en vdd vss sg13g2_dfrbp_1
xf3 p3q f3n ckr d3 en vdd vss sg13g2_dfrbp_1
xf4 hold p4q ckr d4 en vdd vss sg13g2_dfrbp_1
cwen en vss 3f $ wire est. 30 um to the registers and the bias switch
.ends

.subckt mmd_dummy vdd vss inp inn en vbias
xeni enb en vdd vss sg13g2_inv_1
xbs vbias en vb vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as in mmd
xmb vb vb vss vss sg13_lv_nmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as in mmd
xbo vb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as in mmd
xcb vb vss cap_cmim w=10u l=10u $ as in mmd
cwb vb vss 5f $ wire est. 50 um
cwbp vbias vss 1f $ wire est. 10 um
cwk1 inp vss 6f $ wire est. 30 um from the divider and 30 um over four clock pairs
cwk2 inn vss 6f $ wire est. 30 um from the divider and 30 um over four clock pairs

* mod, prog and reset tied off, so it divides by 2
xc1 vdd vss inp inn vss vdd vss vdd q21p q21n vb vss vss mmd_cml_cell w_data=4u w_clock=6u w_tail=32u l_load=4u w_tail_wide=48u l_wide=4.2u
xls vdd vss q21p q21n ck2p ck2n vb mmd_level_shift

* retimer, as in mmd, so both tanks see the same clock load
xra vdd vss inp inn vss vdd ra_p ra_n vb mmd_latch w_data=2u w_clock=3u w_tail=16u l_load=8u $ as in mmd
xrr vdd vss inn inp ra_p ra_n rb_p rb_n vb mmd_latch w_data=2u w_clock=3u w_tail=16u l_load=12.6u $ as in mmd
.ends
