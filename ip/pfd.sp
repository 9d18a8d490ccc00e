.subckt pfd vdd vss ref div en up upb dn dnb win_up win_dn

* input squaring
* both inputs get the same buffer and the same load, so up and dn differ only by the edge rates that arrive.
xrefbuf refclk ref vdd vss sg13g2_buf_2 $ small first stage on the 75 ohm source, drives a clock pin and the window latch
xdivbuf divclk div vdd vss sg13g2_buf_2 $ twin of the reference buffer

* phase flip-flops
* D is taken from en in place of a tie cell. en is high whenever rstn can be high, so the flops see the same input.
xffup qup qupn refclk en rstn vdd vss sg13g2_dfrbp_1
xffdn qdn qdnn divclk en rstn vdd vss sg13g2_dfrbp_1

* reset path
* nand, two inverters and the enable gate add about 160 ps at tt to the 240 ps reset-to-q of the flip-flops.
xboth both qup qdn vdd vss sg13g2_nand2_1
xrd1 bothd1 both vdd vss sg13g2_inv_1
xrd2 bothd2 bothd1 vdd vss sg13g2_inv_1
xrstn rstn bothd2 en vdd vss sg13g2_and2_1

* output drivers
* q_n switches 35 ps ahead of q, so each output pair has a cross-coupled inverter pair that brings the crossings within 17 ps.
xupdrv up qupn vdd vss sg13g2_inv_2 $ pump gates and 50 um of wire
xupbdrv upb qup vdd vss sg13g2_inv_2 $ as up
xupk1 up upb vdd vss sg13g2_inv_1 $ weaker than the drivers
xupk2 upb up vdd vss sg13g2_inv_1 $ weaker than the drivers
xdndrv dn qdnn vdd vss sg13g2_inv_2 $ pump gates and 50 um of wire
xdnbdrv dnb qdn vdd vss sg13g2_inv_2 $ as dn
xdnk1 dn dnb vdd vss sg13g2_inv_1 $ weaker than the drivers
xdnk2 dnb dn vdd vss sg13g2_inv_1 $ weaker than the drivers
cwup up vss 8f $ wire est. 50 um to the pump
cwupb upb vss 8f $ wire est. 50 um to the pump
cwdn dn vss 8f $ wire est. 50 um to the pump
cwdnb dnb vss 8f $ wire est. 50 um to the pump

* up window
* the latch keeps the ramp discharging from the reference edge until the sample clock has risen, so the sample
* does not move with the reference duty cycle. the ramp delay follows rppd and cap_cmim, not the gate corner.
xwuset wuset wuset wuclkn refclk vdd vss sg13g2_a21o_1
xwureset wuramp wuset vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ ramp back at vdd well before the next edge at ss
xwusink wutail wuset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 0.7 kohm, small against the resistor
xwures wuramp wutail vss rppd w=0.5u l=72.5u $ 37 kohm, sets the window with the capacitor
xwucap wuramp vss cap_cmim w=8u l=8u $ 97 ff, large against the inverter gate
xwusq wuclk wuramp vdd vss sg13g2_inv_1
xwuback wuclkn wuclk vdd vss sg13g2_inv_1
xwinup win_up wuclk up en vdd vss sg13g2_dfrbpq_1

* dn window
* in lock dn only lasts the reset pulse. the two long inverters put the sample just past its end and track the reset
* path over corners. the same latch holds the chain input until the sample, so a narrow div pulse is never lost in it.
xwdset wdset wdset wd3 divclk vdd vss sg13g2_a21o_1
xwd1 wd1 wdset vdd vss sg13g2_inv_1
* the long inverters gain more speed at -40 c than the kit reset path. at 1.15 um the sample keeps about 0.3 ns to
* the end of the dn pulse at ss, -40 c and 1.14 v, and about 0.3 ns to the 1 ns lead at ss, 105 c with fast passives.
xwd2p wd2 wd1 vdd vdd sg13_lv_pmos w=1u l=1.15u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ length sets the dn sample
xwd2n wd2 wd1 vss vss sg13_lv_nmos w=0.42u l=1.15u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ as above
xwd3p wd3 wd2 vdd vdd sg13_lv_pmos w=1u l=1.15u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as above
xwd3n wd3 wd2 vss vss sg13_lv_nmos w=0.42u l=1.15u ng=1 ad=0.1428p as=0.1428p pd=1.52u ps=1.52u $ as above
xwd4 wdclk wd3 vdd vss sg13g2_inv_1
xwindn win_dn wdclk dn en vdd vss sg13g2_dfrbpq_1

cwwinup win_up vss 15f $ wire est. 100 um to the logic
cwwindn win_dn vss 15f $ wire est. 100 um to the logic
.ends
