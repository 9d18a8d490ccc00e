.subckt qvco_core vdd vss p n cp cn tp tn vtune b0 b1 b2 off0 off1 off2 vb on vvar_ref

* tank
* In oscillation the tank common mode sits near 0.65 V at tt and each node swings from about 0.1 V to vdd.
xcoil p n ct coil
xpad p n cap_cmim w=10.36u l=10.36u $ 163 fF across the tank, centres the bands

* pmos pair
xpp0 p n vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ 240u a side, the stack's headroom at ss, -40 C and 1.14 V
xpp1 p n vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ 8 repeated, because the per-instance length draw of this pair set the quadrature error
xpp2 p n vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpp3 p n vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpp4 p n vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpp5 p n vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpp6 p n vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpp7 p n vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpn0 n p vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ 240u a side, the stack's headroom at ss, -40 C and 1.14 V
xpn1 n p vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ 8 repeated, because the per-instance length draw of this pair set the quadrature error
xpn2 n p vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpn3 n p vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpn4 n p vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpn5 n p vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpn6 n p vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum
xpn7 n p vdd vdd sg13_lv_pmos w=30u l=0.15u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u $ tank load, 8 repeated at l above minimum

* nmos pair
xnp0 p n tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ 27.6u a side against 78u in the coupling pair
xnp1 p n tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ tank load, 6 repeated at l above minimum
xnp2 p n tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ tank load, 6 repeated at l above minimum
xnp3 p n tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ tank load, 6 repeated at l above minimum
xnp4 p n tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ tank load, 6 repeated at l above minimum
xnp5 p n tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ tank load, 6 repeated at l above minimum
xnn0 n p tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ 27.6u a side against 78u in the coupling pair
xnn1 n p tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ tank load, 6 repeated at l above minimum
xnn2 n p tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ tank load, 6 repeated at l above minimum
xnn3 n p tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ tank load, 6 repeated at l above minimum
xnn4 n p tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ tank load, 6 repeated at l above minimum
xnn5 n p tail vss sg13_lv_nmos w=4.6u l=0.15u ng=1 ad=1.56p as=1.56p pd=9.88u ps=9.88u $ tank load, 6 repeated at l above minimum

* coupling pair
* m, the coupling pair's mean current over the pmos pair's and the nmos cross pair's, is about 0.55 at tt.
* The pmos pair carries the whole core current, so the coupling pair must take about 70% of the nmos side.
* The series resistors delay the coupling gates, which gives the i-leading mode more gain than the
* q-leading one, so only i leading survives. A shorter lag narrows m's spread over the corners, but
* at 0.11 kOhm the q-leading mode held at ff in band 0, so 0.12 kOhm is kept.
xrcp cp gcp vss rppd w=8u l=3.5u $ 0.12 kOhm on 78u of gate, sets the lag
xrcn cn gcn vss rppd w=8u l=3.5u $ 0.12 kOhm on 78u of gate, sets the lag
xcp0 p gcp tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ 78u a side against 27.6u in the nmos cross pair
xcp1 p gcp tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ tank load, 6 repeated at l above minimum
xcp2 p gcp tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ tank load, 6 repeated at l above minimum
xcp3 p gcp tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ tank load, 6 repeated at l above minimum
xcp4 p gcp tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ tank load, 6 repeated at l above minimum
xcp5 p gcp tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ tank load, 6 repeated at l above minimum
xcn0 n gcn tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ 78u a side against 27.6u in the nmos cross pair
xcn1 n gcn tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ tank load, 6 repeated at l above minimum
xcn2 n gcn tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ tank load, 6 repeated at l above minimum
xcn3 n gcn tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ tank load, 6 repeated at l above minimum
xcn4 n gcn tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ tank load, 6 repeated at l above minimum
xcn5 n gcn tail vss sg13_lv_nmos w=13u l=0.15u ng=2 ad=2.47p as=4.42p pd=13.76u ps=27.36u $ tank load, 6 repeated at l above minimum

* tails switched by the other core
* The tail gates stay biased in standby and the footer cuts the current instead. Pulling the gates
* low would drain the filtered bias, which then needs several microseconds to recover at wake.
xt1 tail tg1 foot vss sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u $ 70x the bias diode
xt2 tail tg2 foot vss sg13_lv_nmos w=70u l=0.13u ng=14 ad=13.3p as=14.8p pd=75.32u ps=85.92u $ 70x the bias diode
xcc1 tp tg1 cap_cmim w=6u l=6u $ 55 fF, holds the tail current at ff
xcc2 tn tg2 cap_cmim w=6u l=6u $ 55 fF, holds the tail current at ff
xrb1 vb tg1 vss rppd w=1u l=3.5u $ 0.98 kOhm, 4.5 nV/rtHz at 105 C, leads the gate drive by about 7 degrees
xrb2 vb tg2 vss rppd w=1u l=3.5u $ 0.98 kOhm, 4.5 nV/rtHz at 105 C, leads the gate drive by about 7 degrees
xoff1 foot on vss vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=25.8p pd=129.1u ps=150.3u $ footer, about 5 Ohm and 20 mV at the core's 4 mA

* varactors
* The pmos varactors take vtune on the gate and sit on their own nwell at vvarp and vvarn, which are
* ac-coupled to the tank and biased from vvar. Their c-v step then falls inside the tuning window, and
* the swing on vvarp smooths it, so the local gain stays within 2:1. The nwell sees no junction swing.
xccp p vvarp cap_cmim w=28u l=28u $ 1.2 pF, about 3x the varactor
xccn n vvarn cap_cmim w=28u l=28u $ 1.2 pF, about 3x the varactor
xvp0 vvarp vtune vvarp vvarp sg13_lv_pmos w=18u l=0.3u ng=9 ad=3.64p as=3.64p pd=23.1u ps=23.1u rfmode=1 $ 90u a side sets the gain
xvp1 vvarp vtune vvarp vvarp sg13_lv_pmos w=18u l=0.3u ng=9 ad=3.64p as=3.64p pd=23.1u ps=23.1u rfmode=1 $ tank load, 5 repeated at l above minimum
xvp2 vvarp vtune vvarp vvarp sg13_lv_pmos w=18u l=0.3u ng=9 ad=3.64p as=3.64p pd=23.1u ps=23.1u rfmode=1 $ tank load, 5 repeated at l above minimum
xvp3 vvarp vtune vvarp vvarp sg13_lv_pmos w=18u l=0.3u ng=9 ad=3.64p as=3.64p pd=23.1u ps=23.1u rfmode=1 $ tank load, 5 repeated at l above minimum
xvp4 vvarp vtune vvarp vvarp sg13_lv_pmos w=18u l=0.3u ng=9 ad=3.64p as=3.64p pd=23.1u ps=23.1u rfmode=1 $ tank load, 5 repeated at l above minimum
xvn0 vvarn vtune vvarn vvarn sg13_lv_pmos w=18u l=0.3u ng=9 ad=3.64p as=3.64p pd=23.1u ps=23.1u rfmode=1 $ 90u a side sets the gain
xvn1 vvarn vtune vvarn vvarn sg13_lv_pmos w=18u l=0.3u ng=9 ad=3.64p as=3.64p pd=23.1u ps=23.1u rfmode=1 $ tank load, 5 repeated at l above minimum
xvn2 vvarn vtune vvarn vvarn sg13_lv_pmos w=18u l=0.3u ng=9 ad=3.64p as=3.64p pd=23.1u ps=23.1u rfmode=1 $ tank load, 5 repeated at l above minimum
xvn3 vvarn vtune vvarn vvarn sg13_lv_pmos w=18u l=0.3u ng=9 ad=3.64p as=3.64p pd=23.1u ps=23.1u rfmode=1 $ tank load, 5 repeated at l above minimum
xvn4 vvarn vtune vvarn vvarn sg13_lv_pmos w=18u l=0.3u ng=9 ad=3.64p as=3.64p pd=23.1u ps=23.1u rfmode=1 $ tank load, 5 repeated at l above minimum
* 5 kOhm loads the tank by about 2% and adds about 10 nV/rtHz at 105 C on each side
xrvp vvarp vvar vss rppd w=0.5u l=10u $ 5 kOhm dc feed
xrvn vvarn vvar vss rppd w=0.5u l=10u $ 5 kOhm dc feed
xrvar vvar_ref vvar vss rppd w=1u l=3.5u $ 1 kOhm, each core its own dc node
cwnwp vvarp vss 40f $ nwell to substrate est. 1000 um2 of varactor well
cwnwn vvarn vss 40f $ nwell to substrate est. 1000 um2 of varactor well

* capacitor bank, binary in repeated units
* The switch ends are pulled to 0 V when the bit is set and to vbank_off, about vdd/2, when it is clear.
* At vdd an open switch would see about 1.65 V from gate to drain with the coupled swing on top.
xcbp0 p x0 cap_cmim w=6.8u l=6.8u $ 70 fF unit, sized so the bands cover 5.12 to 5.38 GHz with either passive corner
xcbn0 n y0 cap_cmim w=6.8u l=6.8u $ 70 fF unit, sized so the bands cover 5.12 to 5.38 GHz with either passive corner
xsw0 x0 b0 y0 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ unit q of about 31 at tt and 23 at ss
xrx0 x0 off0 vss rppd w=0.5u l=10u $ 5 kOhm bias feed
xry0 y0 off0 vss rppd w=0.5u l=10u $ 5 kOhm bias feed

xcbp1a p x1 cap_cmim w=6.8u l=6.8u $ unit
xcbp1b p x1 cap_cmim w=6.8u l=6.8u $ unit
xcbn1a n y1 cap_cmim w=6.8u l=6.8u $ unit
xcbn1b n y1 cap_cmim w=6.8u l=6.8u $ unit
xsw1a x1 b1 y1 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xsw1b x1 b1 y1 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xrx1 x1 off1 vss rppd w=0.5u l=10u $ 5 kOhm bias feed
xry1 y1 off1 vss rppd w=0.5u l=10u $ 5 kOhm bias feed

xcbp2a p x2 cap_cmim w=6.8u l=6.8u $ unit
xcbp2b p x2 cap_cmim w=6.8u l=6.8u $ unit
xcbp2c p x2 cap_cmim w=6.8u l=6.8u $ unit
xcbp2d p x2 cap_cmim w=6.8u l=6.8u $ unit
xcbn2a n y2 cap_cmim w=6.8u l=6.8u $ unit
xcbn2b n y2 cap_cmim w=6.8u l=6.8u $ unit
xcbn2c n y2 cap_cmim w=6.8u l=6.8u $ unit
xcbn2d n y2 cap_cmim w=6.8u l=6.8u $ unit
xsw2a x2 b2 y2 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xsw2b x2 b2 y2 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xsw2c x2 b2 y2 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xsw2d x2 b2 y2 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xrx2 x2 off2 vss rppd w=0.5u l=10u $ 5 kOhm bias feed
xry2 y2 off2 vss rppd w=0.5u l=10u $ 5 kOhm bias feed

* wire loads
cwp p vss 20f $ wire est. 150 um of tank bus
cwn n vss 20f $ wire est. 150 um of tank bus
cwtail tail vss 10f $ wire est. 60 um across the pairs and tails
cwfoot foot vss 10f $ wire est. 60 um from the tails to the footer
.ends qvco_core

.subckt qvco vdd vss ip in qp qn vtune bank0 bank1 bank2 vbtail en

* tail bias
* The diode node carries about 48 nV/rtHz at 1 MHz (tt, 105 C), mostly flicker of the diode and the
* bias mirror. The 203 kOhm and 40 pF filter (20 kHz) leaves about 1 nV/rtHz of it and 1.3 nV/rtHz of
* its own resistor at the tail gates. It takes about 40 us to settle from a cold start.
xdiode vbtail vbtail vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 0.6 V at 20 uA, below vdd - 0.3 V
xrtf vbtail vbtail_f vss rppd w=0.5u l=400u $ 203 kOhm, carries no dc
xctf vbtail_f vss cap_cmim w=163u l=163u $ 40 pF

* enable and bank levels
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter
xonp on enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=8.68u $ drives both footers, about 0.6 pF
xonn on enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives both footers, about 0.6 pF
xbank0p off0 bank0 vbank_off vbank_off sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ off level, own nwell at vbank_off, wide for a low channel resistance
xcoff0 off0 vss cap_cmim w=81u l=81u $ 10 pF, shorts the level's noise at 1 MHz
xbank0n off0 bank0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ on level
xbank1p off1 bank1 vbank_off vbank_off sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ off level, own nwell at vbank_off, wide for a low channel resistance
xcoff1 off1 vss cap_cmim w=81u l=81u $ 10 pF, shorts the level's noise at 1 MHz
xbank1n off1 bank1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ on level
xbank2p off2 bank2 vbank_off vbank_off sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ off level, own nwell at vbank_off, wide for a low channel resistance
xcoff2 off2 vss cap_cmim w=81u l=81u $ 10 pF, shorts the level's noise at 1 MHz
xbank2n off2 bank2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ on level

* varactor and bank levels
* The divider runs while the qvco is disabled, so both levels are settled at wake.
* Its 200 kOhm and 20 pF corner at 40 kHz keep the divider's noise off the varactors.
xrd1 vdd vvar_tap vss rppd w=0.5u l=37u $ 18.5 kOhm, vvar_ref at 0.815 x vdd
xrd2 vvar_tap vbank_off vss rppd w=0.5u l=63u $ 31.5 kOhm
xrd3 vbank_off vss vss rppd w=0.5u l=100u $ 50 kOhm, 12 uA through the chain
xrf vvar_tap vvar_ref vss rppd w=0.5u l=400u $ 200 kOhm filter, carries no dc
xcf vvar_ref vss cap_cmim w=115u l=115u $ 20 pF
xcb vbank_off vss cap_cmim w=163u l=163u $ 40 pF, corner near 160 kHz with the divider, holds the level while a bank bit switches

* cores
* The i core is coupled from q and the q core from -i, which puts i ahead of q.
* Each core's tails are switched by the other core's outputs.
xcorei vdd vss ip in qp qn qp qn vtune bank0 bank1 bank2 off0 off1 off2 vbtail_f on vvar_ref qvco_core
xcoreq vdd vss qp qn in ip ip in vtune bank0 bank1 bank2 off0 off1 off2 vbtail_f on vvar_ref qvco_core

* wire loads
cwvtune vtune vss 20f $ wire est. 150 um to both varactor groups
cwvbtail vbtail_f vss 10f $ wire est. 80 um to both cores
cwbank0 bank0 vss 5f $ wire est. 40 um to both banks
cwbank1 bank1 vss 5f $ wire est. 40 um to both banks
cwbank2 bank2 vss 5f $ wire est. 40 um to both banks
.ends qvco
