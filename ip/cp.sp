.subckt cp vdd vss up upb dn dnb out en icp0 icp1 ioff0 ioff1 ibias

* bias input
* Each mirror of the reference chain is a self-cascode, a long device under a wide one with the same gate, on both the
* diode and the output side. The long devices then sit at the same drain voltage whatever the output's drain, because
* the thin-oxide nmos here moves by about 4% for 0.1 V of drain at l=1u. Without them the chain's gain spanned 183 to
* 215 uA per 20 uA of bias over the corners and crossings.
xmbias ibm ibias vss vss sg13_lv_nmos w=3.15u l=1u ng=3 ad=0.756p as=0.756p pd=5.64u ps=5.64u $ 20 uA at 0.5 V (tt), well under vdd - 0.3
xmbiasc ibias ibias ibm vss sg13_lv_nmos w=63u l=2u ng=3 ad=15.12p as=15.12p pd=85.44u ps=85.44u $ 20 times the width of the long device

* icp code legs
* The legs sum to icp/8 (12.5 to 31.25 uA). Fingers are 1 um like the bias diode, which is 5% wider.
xmleg0 leg0b ibias vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two fingers, always on, 100 uA of icp
xmleg0c leg0 ibias leg0b vss sg13_lv_nmos w=40u l=2u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ as the bias input's
xsleg0 nref vdd leg0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the drop of the coded switches
xmleg1 leg1b ibias vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one finger, 50 uA of icp
xmleg1c leg1 ibias leg1b vss sg13_lv_nmos w=20u l=2u ng=1 ad=6.8p as=6.8p pd=40.68u ps=40.68u $ as the bias input's
xsleg1 nref icp0 leg1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum length, 12 uA at most
xmleg2 leg2b ibias vss vss sg13_lv_nmos w=2u l=1u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two fingers, 100 uA of icp
xmleg2c leg2 ibias leg2b vss sg13_lv_nmos w=40u l=2u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u $ as the bias input's
xsleg2 nref icp1 leg2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ minimum length, 12 uA at most

* reference current to the sink gate
xmpref nrefs nref vdd vdd sg13_lv_pmos w=30u l=2u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ about 1 uA/um, low overdrive
xmprefc nref nref nrefs vdd sg13_lv_pmos w=120u l=2u ng=6 ad=22.8p as=28.8p pd=122.3u ps=162.9u $ four times the width
xmpcopy vbns nref vdd vdd sg13_lv_pmos w=30u l=2u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ same as its diode
xmpcopyc vbn nref vbns vdd sg13_lv_pmos w=120u l=2u ng=6 ad=22.8p as=28.8p pd=122.3u ps=162.9u $ same as its diode
* The thin-oxide top holds the sink diode's drain near 0.45 V, between the 0.39 and 0.54 V of the sink drains at 0.6 V
* out over the corners, in place of the 0.7 to 0.85 V of its gate.
xmndiode vbnd vbn vss vss sg13_hv_nmos w=31.44u l=2u ng=6 ad=5.974p as=7.546p pd=33.72u ps=44.8u $ six fingers, 5% wider than an eighth of the sink, so code 2 gives about 193 uA from 20 uA of bias (tt)
xmndiodec vbn vbn vbnd vss sg13_lv_nmos w=60u l=0.3u ng=6 ad=11.4p as=14.4p pd=62.28u ps=82.88u $ weak inversion, low gate to source

* amplifier bias
xmpbleg vpb ibias vss vss sg13_lv_nmos w=3u l=1u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u $ 19 uA into the pmos bias diode
xmpbias vpb vpb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same size as the amplifier tails

* source and sink
* A thin-oxide nmos changes its current by 14% between 0.25 and 0.85 V of drain even at l=4u, so the sink is a thick-oxide device.
* The source gate follows the replica loop.
xmup ps vbp vdd vdd sg13_lv_pmos w=360u l=2u ng=48 ad=68.4p as=70.65p pd=378.2u ps=393.8u $ 0.7 uA/um at 250 uA for a low saturation voltage
xmdn ns vbn vss vss sg13_hv_nmos w=240u l=2u ng=48 ad=45.6p as=47.1p pd=258.2u ps=268.8u $ 48 fingers against 6 in the diode
cwps ps vss 5f $ wire est. 30 um across the source
cwns ns vss 5f $ wire est. 30 um across the sink

* steering switches
xmsupout out gupout ps vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 55 mV at code 3, ss, out at vdd - 0.3
xmsupdum dummy gupdum ps vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ twin of the out switch
xmsdnout out gdnout ns vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ 0.3 V out leaves the sink its own 0.25 V
xmsdndum dummy gdndum ns vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.9p as=2.65p pd=11.52u ps=17.12u $ twin of the out switch

* switch drive with enable
xinven enb en vdd vss sg13g2_inv_1
xgupout gupout up en vdd vss sg13g2_nand2_1
xgupdum gupdum upb enb vdd vss sg13g2_nor2_1
xgdnout gdnout dnb enb vdd vss sg13g2_nor2_1
xgdndum gdndum dn en vdd vss sg13g2_nand2_1

* replica at out
xmrup rp vbp vdd vdd sg13_lv_pmos w=45u l=2u ng=6 ad=8.55p as=10.8p pd=47.28u ps=62.88u $ one eighth of the source
xmrsp rx vss rp vdd sg13_lv_pmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ one eighth of the switch, always on
xmrsn rx vdd rn vss sg13_lv_nmos w=1.25u l=0.13u ng=1 ad=0.425p as=0.425p pd=3.18u ps=3.18u $ one eighth of the switch, always on
xmrdn rn vbn vss vss sg13_hv_nmos w=30u l=2u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ one eighth of the sink

* replica loop
* The amplifier runs on tails under 1 uA and vbp carries 4 pF more than the source gates. rx is a high-impedance node, so the
* amplifier transconductance is kept low to bring the loop crossover below the pole at rx.
xamatch vdd vss rx out vbp ibias vpb cp_ota_slow
xcbp vbp vdd cap_cmim w=52u l=52u $ 4 pF, dominant pole and hold against switching kicks

* dummy held at out
xabuf vdd vss out dummy dummy ibias vpb cp_ota
xcdummy dummy vss cap_cmim w=52u l=52u $ 4 pF carries the dummy through an up pulse

* offset sink
* Thick-oxide switches, because thin-oxide ones sank 10 nA in tri-state at ff and 105 C. These leave 0.04 nA there and 0.25 nA at ss.
xgoff0 on0 ioff0 en vdd vss sg13g2_and2_1
xgoff1 on1 ioff1 en vdd vss sg13g2_and2_1
xmoff0 noff0 vbn vss vss sg13_hv_nmos w=15u l=2u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u $ three fingers, icp/16
xsoff0 out on0 noff0 vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ drop close to the steering switch
xmoff1 noff1 vbn vss vss sg13_hv_nmos w=30u l=2u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ six fingers, icp/8
xsoff1 out on1 noff1 vss sg13_hv_nmos w=8u l=0.45u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ as the other offset switch

* offset returned into the dummy
* In lock the up pulse takes ioff x period out of the dummy each cycle, and these legs put it back, so the buffer carries no average current.
xgcomp0 comp0n ioff0 en vdd vss sg13g2_nand2_1
xgcomp1 comp1n ioff1 en vdd vss sg13g2_nand2_1
xmcomp0 pcomp0 vbp vdd vdd sg13_lv_pmos w=22.5u l=2u ng=3 ad=5.4p as=5.4p pd=31.44u ps=31.44u $ three fingers, icp/16
xscomp0 dummy comp0n pcomp0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum length, 16 uA at most
xmcomp1 pcomp1 vbp vdd vdd sg13_lv_pmos w=45u l=2u ng=6 ad=8.55p as=10.8p pd=47.28u ps=62.88u $ six fingers, icp/8
xscomp1 dummy comp1n pcomp1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ minimum length, 31 uA at most

cwout out vss 15f $ wire est. 100 um to the loop filter
.ends

.subckt cp_ota vdd vss inp inn out nbias pbias
* nmos and pmos pairs
* Their outputs are tied so that one pair still works at each end of 0.3 V to vdd - 0.3 V.
xmnt nt nbias vss vss sg13_lv_nmos w=3.15u l=1u ng=3 ad=0.756p as=0.756p pd=5.64u ps=5.64u $ copy of the bias diode, 20 uA
xmn1 nd1 inp nt vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 1 uA/um, low vgs for the low end
xmn2 out inn nt vss sg13_lv_nmos w=10u l=0.5u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ as its pair
xmp3 nd1 nd1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirror load
xmp4 out nd1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirror load
xmpt pt pbias vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ copy of the pmos bias diode, 19 uA
xmp5 pd5 inp pt vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ 0.5 uA/um, low vsg for the high end
xmp6 out inn pt vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u $ as its pair
xmn7 pd5 pd5 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
xmn8 out pd5 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load
.ends

.subckt cp_ota_slow vdd vss inp inn out nbias pbias
* nmos and pmos pairs on starved tails
xmnt nt nbias vss vss sg13_lv_nmos w=0.2u l=2u ng=1 ad=0.068p as=0.068p pd=1.08u ps=1.08u $ narrow and long, about 0.5 uA
xmn1 nd1 inp nt vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ weak inversion, low vgs
xmn2 out inn nt vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as its pair
xmp3 nd1 nd1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xmp4 out nd1 vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xmpt pt pbias vdd vdd sg13_lv_pmos w=0.25u l=2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u $ narrow and long, about 0.7 uA
xmp5 pd5 inp pt vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ weak inversion, low vsg
xmp6 out inn pt vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as its pair
xmn7 pd5 pd5 vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
xmn8 out pd5 vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ mirror load
.ends
