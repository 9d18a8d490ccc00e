.subckt bias vdd vss ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok

* core mirror
xpa va pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ 5 ua, 4u fingers shared by every mirror on pg
xpb vb pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ as xpa

* current-mode core
* r2/r1 is set so that i times an rppd stays flat over temperature, which keeps the lf window thresholds at 0.35 v.
* the output current itself then follows rppd, about -3% from -40 to 105 c and -10 to +12% over the corners.
xq1 va va vss vss npn13G2 Nx=1 $ 1.9 ua, low density keeps vbe under 0.8 v cold
xr2a va vss vss rppd w=1u l=816u $ 211 k, ctat share
xr1 vb ve vss rppd w=1u l=118u $ 30.5 k, ptat share vt ln8 over r1
xq2a ve ve vss vss npn13G2 Nx=1 $ eight units against xq1
xq2b ve ve vss vss npn13G2 Nx=1
xq2c ve ve vss vss npn13G2 Nx=1
xq2d ve ve vss vss npn13G2 Nx=1
xq2e ve ve vss vss npn13G2 Nx=1
xq2f ve ve vss vss npn13G2 Nx=1
xq2g ve ve vss vss npn13G2 Nx=1
xq2h ve ve vss vss npn13G2 Nx=1
xr2b vb vss vss rppd w=1u l=816u $ as xr2a

* error amplifier
xna od vb tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ nmos pair, inputs sit at vbe
xnb pg va tail vss sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xna
xla od od vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 1.2 ua load
xlb pg od vdd vdd sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ as xla
xnt tail nb vss vss sg13_lv_nmos w=2.5u l=1u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ one nb unit, 2.5 ua
xcc pg vdd cap_cmim w=36u l=36u $ 2 pf, dominant pole of the core loop

* nmos bias from the core
xpn nb pg vdd vdd sg13_lv_pmos w=8u l=2u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u $ as xpa
xnd nb nb vss vss sg13_lv_nmos w=5u l=1u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.36u $ two 2.5 ua units

* outputs
xo1 ib_vco pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ four core units, 20 ua, l=2u holds +-1% from 0.4 to 0.8 v
xo2 ib_bufi pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ as xo1
xo3 ib_bufq pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ as xo1
xo4 ib_divi pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ as xo1
xo5 ib_divq pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ as xo1
xo6 ib_mmd pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ as xo1
xo7 ib_dmy pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ as xo1
xo8 ib_cp pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ as xo1
xo9 ib_lf pg vdd vdd sg13_lv_pmos w=32u l=2u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u $ as xo1

* start-up and bias_ok
xqs sc va vss vss npn13G2 Nx=1 $ copies the xq1 current, zero while the core is dead
xps sc sc vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror of xqs
xpx x sc vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice xps, about 4 ua up
xnx x vdd vss vss sg13_lv_nmos w=0.3u l=40u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ about 1 ua down, so x goes high once xq1 carries a third of its current
xnk kick x vss vss sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ slow input, long l
xpk kick x vdd vdd sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ as the nmos
xst pg kick vss vss sg13_lv_nmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pulls the gate line while x is low
xno1 bias_ok kick vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the logic's buffer
xpo1 bias_ok kick vdd vdd sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ twice the nmos for the weaker pmos

* vmid divider and follower
xrd1 vdd tap vss rhigh w=1u l=84u $ 120 k, 5 ua
xrd2 tap vss vss rhigh w=1u l=84u $ as xrd1
xma bd tap bt vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 10 ua each side
xmb vmid vmid bt vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ as xma
xmc bd bd vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ load
xmd vmid bd vdd vdd sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ as xmc
xmt bt nb vss vss sg13_lv_nmos w=20u l=1u ng=8 ad=3.8p as=4.55p pd=23.04u ps=28.64u $ eight nb units, 20 ua slews 125 pf by 0.6 v in 4 us
xcm vmid vss cap_cmim w=26u l=26u $ 1 pf keeps the follower damped when unloaded

* wire est.
cwpg pg vdd 40f $ 300 um gate line along the output mirrors
cwib_vco ib_vco vss 75f $ 500 um to the block
cwib_bufi ib_bufi vss 75f $ 500 um to the block
cwib_bufq ib_bufq vss 75f $ 500 um to the block
cwib_divi ib_divi vss 75f $ 500 um to the block
cwib_divq ib_divq vss 75f $ 500 um to the block
cwib_mmd ib_mmd vss 75f $ 500 um to the block
cwib_dmy ib_dmy vss 75f $ 500 um to the block
cwib_cp ib_cp vss 75f $ 500 um to the block
cwib_lf ib_lf vss 75f $ 500 um to the block
cwvmid vmid vss 75f $ 500 um to the loop filter

.ends bias
