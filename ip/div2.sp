.subckt div2 vdd vss clkp clkn outp outn vbias en

* enable
xeninvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xeninvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter

* bias mirror
xbiasdiode vbias vbias vss vss sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 20 uA at 20 uA/um, same l as the tails
xbiaspass vbias en bias_gate vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ carries no dc current
xbiasoff bias_gate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pulls the tails off
xbiasdecap bias_gate vss cap_cmim w=8u l=8u $ 96 fF holds the tail gates against clock kick
xtailm tail_m bias_gate vss vss sg13_lv_nmos w=60u l=0.3u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u $ 60x mirror, about 1.2 mA, for the swing at ss after extraction
xtails tail_s bias_gate vss vss sg13_lv_nmos w=60u l=0.3u ng=10 ad=11.4p as=13.2p pd=63.8u ps=76.4u $ 60x mirror, about 1.2 mA, for the swing at ss after extraction

* clock bias replica
* The clock is capacitively coupled and its gates are biased from a replica of one clock device on a resistor.
* With the gates at the tank common mode (vdd/2) the tails sat at 0.03 V and ss lost 5.9 GHz at 0.4 V of clock.
xrefn ref_p bias_gate vss vss sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ 2x mirror, 40 uA
xrefpd ref_p ref_p vdd vdd sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 40 uA at low overdrive
xrefps vb ref_p vdd vdd sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xrefpd
xreplica vb vb rep_s vss sg13_lv_nmos w=0.64u l=0.15u ad=0.2176p as=0.2176p pd=1.96u ps=1.96u $ clock device density at balance, 78 uA/um
xrepres rep_s vss vss rppd w=0.5u l=8u $ 4.2 kOhm, tail headroom
xvbdecap vb vss cap_cmim w=12u l=12u $ 216 fF, ac ground for the gate resistors

* clock coupling
* Each tank node sees about 17 fF and 23 kOhm in parallel (small signal at 4.7 to 5.9 GHz, tt).
* The tank is assumed to swing 0.6 to 1.0 V peak differential around a common mode near vdd/2, and the
* divider follows 0.15 V at 4.7 and 5.9 GHz, into the first mmd cell, at every corner and crossing run.
xccp clkp ckp cap_cmim w=9u l=9u $ 123 fF, about 4x the gate load
xccn clkn ckn cap_cmim w=9u l=9u $ 123 fF, about 4x the gate load
xrgp ckp vb vss rppd w=0.5u l=19u $ 9.8 kOhm, corner 110 MHz with the coupling cap
xrgn ckn vb vss rppd w=0.5u l=19u $ 9.8 kOhm, corner 110 MHz with the coupling cap

* master clock pair
xmckt0 m_track ckp tail_m vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tank load, four repeated at l above minimum
xmckt1 m_track ckp tail_m vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmckt2 m_track ckp tail_m vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmckt3 m_track ckp tail_m vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmckh0 m_hold ckn tail_m vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tank load, four repeated at l above minimum
xmckh1 m_hold ckn tail_m vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmckh2 m_hold ckn tail_m vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmckh3 m_hold ckn tail_m vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* slave clock pair
xsckt0 s_track ckn tail_s vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tank load, four repeated at l above minimum
xsckt1 s_track ckn tail_s vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsckt2 s_track ckn tail_s vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsckt3 s_track ckn tail_s vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsckh0 s_hold ckp tail_s vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ tank load, four repeated at l above minimum
xsckh1 s_hold ckp tail_s vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsckh2 s_hold ckp tail_s vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsckh3 s_hold ckp tail_s vss sg13_lv_nmos w=2u l=0.15u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* master latch
xmdatap mn outn m_track vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ 20 uA/um, low vgs for the stack
xmdatan mp outp m_track vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ 20 uA/um, low vgs for the stack
xmlatchp mn mp m_hold vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ latch gain near 3 at balance
xmlatchn mp mn m_hold vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ latch gain near 3 at balance
xrmp vdd mp vss rppd w=1.5u l=4.1u $ 760 Ohm, free-running output 2.3 to 3.0 GHz into the mmd
xrmn vdd mn vss rppd w=1.5u l=4.1u $ 760 Ohm, free-running output 2.3 to 3.0 GHz into the mmd

* slave latch
xsdatap outn mp s_track vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ 20 uA/um, low vgs for the stack
xsdatan outp mn s_track vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ 20 uA/um, low vgs for the stack
xslatchp outn outp s_hold vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ latch gain near 3 at balance
xslatchn outp outn s_hold vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u $ latch gain near 3 at balance
xrsp vdd outp vss rppd w=1.5u l=4.1u $ 760 Ohm, free-running output 2.3 to 3.0 GHz into the mmd
xrsn vdd outn vss rppd w=1.5u l=4.1u $ 760 Ohm, free-running output 2.3 to 3.0 GHz into the mmd

.ends div2
