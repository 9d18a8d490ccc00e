.subckt qvco_core vdd vss p n cp cn tp tn vtune b0 b1 b2 bb0 bb1 bb2 vb enb

* tank
* In oscillation the tank common mode sits near 0.65 V at tt and each node swings from about 0.1 V to vdd.
xcoil p n ct coil
xpad p n cap_cmim w=14u l=14u $ 296 fF across the tank, centres the bands

* pmos pair
xpp0 p n vdd vdd sg13_lv_pmos w=40u l=0.15u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u $ 160u a side keeps the common mode high for the varactors
xpp1 p n vdd vdd sg13_lv_pmos w=40u l=0.15u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u $ tank load, 4 repeated at l above minimum
xpp2 p n vdd vdd sg13_lv_pmos w=40u l=0.15u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u $ tank load, 4 repeated at l above minimum
xpp3 p n vdd vdd sg13_lv_pmos w=40u l=0.15u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u $ tank load, 4 repeated at l above minimum
xpn0 n p vdd vdd sg13_lv_pmos w=40u l=0.15u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u $ 160u a side keeps the common mode high for the varactors
xpn1 n p vdd vdd sg13_lv_pmos w=40u l=0.15u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u $ tank load, 4 repeated at l above minimum
xpn2 n p vdd vdd sg13_lv_pmos w=40u l=0.15u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u $ tank load, 4 repeated at l above minimum
xpn3 n p vdd vdd sg13_lv_pmos w=40u l=0.15u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u $ tank load, 4 repeated at l above minimum

* nmos pair
xnp0 p n tail vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 40u a side, starts at ss with all bank switches on
xnp1 p n tail vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ tank load, 4 repeated at l above minimum
xnp2 p n tail vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ tank load, 4 repeated at l above minimum
xnp3 p n tail vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ tank load, 4 repeated at l above minimum
xnn0 n p tail vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ 40u a side, starts at ss with all bank switches on
xnn1 n p tail vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ tank load, 4 repeated at l above minimum
xnn2 n p tail vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ tank load, 4 repeated at l above minimum
xnn3 n p tail vss sg13_lv_nmos w=10u l=0.15u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u $ tank load, 4 repeated at l above minimum

* coupling pair
* The series resistors delay the coupling gates by about 50 degrees (49 at tt, band 3).
* That lag gives the i-leading mode more gain than the q-leading one, so only i leading survives.
* With 50 Ohm in their place, a q-leading start stayed q leading through a 14 ns run at tt.
xrcp cp gcp vss rppd w=1u l=3.5u $ about 1 kOhm, sets the lag
xrcn cn gcn vss rppd w=1u l=3.5u $ about 1 kOhm, sets the lag
xcp0 p gcp tail vss sg13_lv_nmos w=12u l=0.15u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ m = 24u / 40u = 0.6
xcp1 p gcp tail vss sg13_lv_nmos w=12u l=0.15u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ tank load, 2 repeated at l above minimum
xcn0 n gcn tail vss sg13_lv_nmos w=12u l=0.15u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ m = 24u / 40u = 0.6
xcn1 n gcn tail vss sg13_lv_nmos w=12u l=0.15u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ tank load, 2 repeated at l above minimum

* tails switched by the other core
xt1 tail tg1 vss vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u $ 60x the bias diode, near 0.1 V across it
xt2 tail tg2 vss vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u $ 60x the bias diode, near 0.1 V across it
xcc1 tp tg1 cap_cmim w=10u l=10u $ 152 fF, passes about 2/3 of the swing to the tail gate
xcc2 tn tg2 cap_cmim w=10u l=10u $ 152 fF, passes about 2/3 of the swing to the tail gate
xrb1 vb tg1 vss rppd w=0.5u l=20u $ 10 kOhm, corner near 65 MHz with the coupling cap
xrb2 vb tg2 vss rppd w=0.5u l=20u $ 10 kOhm, corner near 65 MHz with the coupling cap
xoff1 tg1 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the tail off when disabled
xoff2 tg2 enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds the tail off when disabled

* varactors
* The gate cannot rise far above vdd, so above about vtune = 0.7 V the varactor stays depleted
* for the whole cycle and the gain falls toward the top of the window.
xvp0 vtune p vtune vss sg13_lv_nmos w=26u l=0.3u ng=13 ad=5.24p as=5.24p pd=33.24u ps=33.24u rfmode=1 $ 104u a side sets the band span
xvp1 vtune p vtune vss sg13_lv_nmos w=26u l=0.3u ng=13 ad=5.24p as=5.24p pd=33.24u ps=33.24u rfmode=1 $ tank load, 4 repeated at l above minimum
xvp2 vtune p vtune vss sg13_lv_nmos w=26u l=0.3u ng=13 ad=5.24p as=5.24p pd=33.24u ps=33.24u rfmode=1 $ tank load, 4 repeated at l above minimum
xvp3 vtune p vtune vss sg13_lv_nmos w=26u l=0.3u ng=13 ad=5.24p as=5.24p pd=33.24u ps=33.24u rfmode=1 $ tank load, 4 repeated at l above minimum
xvn0 vtune n vtune vss sg13_lv_nmos w=26u l=0.3u ng=13 ad=5.24p as=5.24p pd=33.24u ps=33.24u rfmode=1 $ 104u a side sets the band span
xvn1 vtune n vtune vss sg13_lv_nmos w=26u l=0.3u ng=13 ad=5.24p as=5.24p pd=33.24u ps=33.24u rfmode=1 $ tank load, 4 repeated at l above minimum
xvn2 vtune n vtune vss sg13_lv_nmos w=26u l=0.3u ng=13 ad=5.24p as=5.24p pd=33.24u ps=33.24u rfmode=1 $ tank load, 4 repeated at l above minimum
xvn3 vtune n vtune vss sg13_lv_nmos w=26u l=0.3u ng=13 ad=5.24p as=5.24p pd=33.24u ps=33.24u rfmode=1 $ tank load, 4 repeated at l above minimum

* capacitor bank, binary in repeated units
* The switch ends are pulled to the inverted bit, so an open switch sits with its junctions reverse biased.
xcbp0 p x0 cap_cmim w=6u l=6u $ 55 fF unit, steps the band by about 60 MHz
xcbn0 n y0 cap_cmim w=6u l=6u $ 55 fF unit, steps the band by about 60 MHz
xsw0 x0 b0 y0 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ unit q of 40 at tt, 27 at ss
xrx0 x0 bb0 vss rppd w=0.5u l=10u $ 5 kOhm bias feed
xry0 y0 bb0 vss rppd w=0.5u l=10u $ 5 kOhm bias feed

xcbp1a p x1 cap_cmim w=6u l=6u $ unit
xcbp1b p x1 cap_cmim w=6u l=6u $ unit
xcbn1a n y1 cap_cmim w=6u l=6u $ unit
xcbn1b n y1 cap_cmim w=6u l=6u $ unit
xsw1a x1 b1 y1 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xsw1b x1 b1 y1 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xrx1 x1 bb1 vss rppd w=0.5u l=10u $ 5 kOhm bias feed
xry1 y1 bb1 vss rppd w=0.5u l=10u $ 5 kOhm bias feed

xcbp2a p x2 cap_cmim w=6u l=6u $ unit
xcbp2b p x2 cap_cmim w=6u l=6u $ unit
xcbp2c p x2 cap_cmim w=6u l=6u $ unit
xcbp2d p x2 cap_cmim w=6u l=6u $ unit
xcbn2a n y2 cap_cmim w=6u l=6u $ unit
xcbn2b n y2 cap_cmim w=6u l=6u $ unit
xcbn2c n y2 cap_cmim w=6u l=6u $ unit
xcbn2d n y2 cap_cmim w=6u l=6u $ unit
xsw2a x2 b2 y2 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xsw2b x2 b2 y2 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xsw2c x2 b2 y2 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xsw2d x2 b2 y2 vss sg13_lv_nmos w=24u l=0.15u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ one switch a unit
xrx2 x2 bb2 vss rppd w=0.5u l=10u $ 5 kOhm bias feed
xry2 y2 bb2 vss rppd w=0.5u l=10u $ 5 kOhm bias feed

* wire loads
cwp p vss 20f $ wire est. 150 um of tank bus
cwn n vss 20f $ wire est. 150 um of tank bus
cwtail tail vss 10f $ wire est. 60 um across the pairs and tails
.ends qvco_core

.subckt qvco vdd vss ip in qp qn vtune bank0 bank1 bank2 vbtail en

* tail bias
xdiode vbtail vbtail vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ about 0.6 V at 20 uA, below vdd - 0.3 V

* enable and bank inverters
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter
xbank0p bankb0 bank0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xbank0n bankb0 bank0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter
xbank1p bankb1 bank1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xbank1n bankb1 bank1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter
xbank2p bankb2 bank2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xbank2n bankb2 bank2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter

* cores
* The i core is coupled from q and the q core from -i, which puts i ahead of q.
* Each core's tails are switched by the other core's outputs.
xcorei vdd vss ip in qp qn qp qn vtune bank0 bank1 bank2 bankb0 bankb1 bankb2 vbtail enb qvco_core
xcoreq vdd vss qp qn in ip ip in vtune bank0 bank1 bank2 bankb0 bankb1 bankb2 vbtail enb qvco_core

* wire loads
cwvtune vtune vss 20f $ wire est. 150 um to both varactor groups
cwvbtail vbtail vss 10f $ wire est. 80 um to both cores
cwbank0 bank0 vss 5f $ wire est. 40 um to both banks
cwbank1 bank1 vss 5f $ wire est. 40 um to both banks
cwbank2 bank2 vss 5f $ wire est. 40 um to both banks
.ends qvco
