.subckt lf vdd vss cpout vtune hold cal vmid vt_low vt_high ibias

* filter
* values for the measured kvco of 290 mhz/v at the lock point of 5240 mhz (band 4, tt), icp 202.5 ua,
* n 32.75, 1 mhz and 52 deg
* rppd gives 129.6 ohm per um at w=2u and 258.4 at w=1u plus about 20 ohm of heads, and cap_cmim 1.5 ff/um2
xc2 cpout vss cap_cmim w=64.8u l=64.8u $ c2 6.4 pf less the pump's drains and wire
xr1 cpout c1t vss rppd w=2u l=27.12u $ r1 3.67 k less the two hold switches, 66 ohm each
xc1 c1t c1b cap_cmim w=286.4u l=286.4u $ c1 123 pf
xr3 cpout vtune vss rppd w=1u l=33.93u $ r3 8.79 k
xc3 vtune vss cap_cmim w=34.72u l=34.72u $ c3 2.54 pf less 0.67 pf of varactors and the wire

* hold switch pair
* the pair is on the ground side of c1, so it works near 0 v with full gate drive and never sees the loop's swing.
* in hold the keeper moves cpout until c1b is back at vss and xswc ties the middle node to vss, so the outer switch
* has only the keeper offset across it and the inner one has none.
xswa c1b pon swm vss sg13_hv_nmos w=80u l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ thick oxide, far less leakage per siemens than lv, 66 ohm typ
xswb swm pon vss vss sg13_hv_nmos w=80u l=0.5u ng=8 ad=15.2p as=18.2p pd=83.04u ps=103.64u $ as xswa
xswc swm kon vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ carries only the outer switch's leakage

* mode decode
xncal calb cal vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic, min length
xpcal calb cal vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos for the weaker pmos
xnp1 pon hold np vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives both switch gates, closed unless hold without cal
xnp2 np calb vss vss sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xnp1
xpp1 pon hold vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xnp1
xpp2 pon calb vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xnp1
xnkon kon pon vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic, min length
xpkon kon pon vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos for the weaker pmos

* cal switch to vmid
xcn cpout cal vmid vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 0.5 k at vmid typ, sets only the cal speed
xcp cpout calb vmid vdd sg13_lv_pmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.68u ps=40.68u $ twice xcn for the weaker pmos

* bias from ibias
xnd ibias ibias vss vss sg13_lv_nmos w=10u l=8u ng=5 ad=2.2p as=2.2p pd=14.2u ps=14.2u $ 20 ua in five 4 ua units, l=8u because short nmos mirrors run 7% high
xnpb pb ibias vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one unit, 4 ua
xppb pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 4 ua in two 2u fingers

* keeper
xkt ks pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 4 ua tail
xka da c1b ks ks sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u $ thick oxide so no gate current reaches c1, input at 0 v
xkb db vss ks ks sg13_hv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u $ as xka
xkda da da vss vss sg13_lv_nmos w=16u l=8u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ l=8u, short nmos drain conductance would add offset
xkdb db db vss vss sg13_lv_nmos w=16u l=8u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ as xkda
xksn kout db vss vss sg13_lv_nmos w=16u l=8u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ as xkda
xkma pm da vss vss sg13_lv_nmos w=16u l=8u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ as xkda
xkpd pm pm vdd vdd sg13_lv_pmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ long l, same current as xkda
xkps kout pm vdd vdd sg13_lv_pmos w=16u l=4u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ as xkpd
xkgn cpout kon kout vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ carries only leakage
xkgp cpout pon kout vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ carries only leakage

* window thresholds
xtl vlo pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u $ two pb units, 8 ua
xrl vlo vss vss rppd w=1u l=161.7u $ 41.8 k for 0.35 v at the 8.4 ua the mirrors give, same rppd as the bias core
xth vhi ibias vss vss sg13_lv_nmos w=4u l=8u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ two units, 8 ua
xrh vdd vhi vss rppd w=1u l=161.7u $ as xrl
xcl vlo vss cap_cmim w=18u l=18u $ 0.5 pf against pickup
xch vhi vdd cap_cmim w=18u l=18u $ as xcl

* low comparator
xlt ls pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 4 ua tail
xla la vtune ls ls sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ pmos pair for a 0.35 v input
xlb lo vlo ls ls sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xla
xlda la la vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2 ua load
xldb lo la vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xlda
xl2 l2 lo vss vss sg13_lv_nmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ twice the load against a 4 ua source, so it trips where the pair balances
xl2p l2 pb vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u $ 4 ua
xnl3 l3 l2 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic, min length
xpl3 l3 l2 vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the nmos for the weaker pmos
xnl4 vt_low l3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the logic's buffer
xpl4 vt_low l3 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the nmos for the weaker pmos

* high comparator
xht hs ibias vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one unit, 4 ua tail
xha ha vtune hs vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ nmos pair for a vdd - 0.35 v input
xhb ho vhi hs vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xha
xhpa ha ha vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 2 ua load
xhpb ho ha vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xhpa
xh2 h2 ho vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ twice the load against a 4 ua sink, so it trips where the pair balances
xh2n h2 ibias vss vss sg13_lv_nmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one unit, 4 ua
xnh3 vt_high h2 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the logic's buffer
xph3 vt_high h2 vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the nmos for the weaker pmos

* wire est.
cwcp cpout vss 30f $ 200 um from the pump
cwvt vtune vss 60f $ 400 um to the varactors
cwc1 c1b vss 15f $ 100 um under c1
cwsw swm vss 5f $ 30 um between the switches
cwvm vmid vss 15f $ 100 um inside the block

.ends lf
