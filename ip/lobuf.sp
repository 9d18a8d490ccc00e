.subckt lobuf vdd vss inp inn outp outn vbias en

* enable
xeninvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ logic inverter
xeninvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ logic inverter

* bias mirror
* The mirror runs at l = 1.2 um because the tail current sets the buffer delay (about 0.25 ps per 10 %),
* and a 1 um by 0.3 um diode alone spread the i and q delays by 0.2 ps rms in mismatch runs.
xbiasdiode vbias vbias vss vss sg13_lv_nmos w=4u l=1.2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 20 uA, matched to the tail
xbiaspass vbias en bias_gate vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ carries no dc current
xbiasoff bias_gate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ pulls the tail off
xbiasdecap bias_gate vss cap_cmim w=8u l=8u $ 96 fF holds the tail gate against the 2f ripple
xtail tail bias_gate vss vss sg13_lv_nmos w=528u l=1.2u ng=48 ad=100.32p as=103.62p pd=546.24u ps=568.84u $ 132x mirror, about 3.1 mA

* input bias replica
* The input is capacitively coupled and biased from a replica of one input device on a resistor.
* With the gates at the tank common mode (vdd/2) the tail sat at 0.09 V and the ss swing fell to 0.38 V.
xrefn ref_p bias_gate vss vss sg13_lv_nmos w=8u l=1.2u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ 2x mirror, 40 uA
xrefpd ref_p ref_p vdd vdd sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 40 uA at low overdrive
xrefps vb ref_p vdd vdd sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ matches xrefpd
xreplica vb vb rep_s vss sg13_lv_nmos w=1.3u l=0.15u ad=0.442p as=0.442p pd=3.28u ps=3.28u $ input device density at balance
xrepres rep_s vss vss rppd w=0.5u l=7u $ 3.7 kOhm, puts about 0.2 V across the tail
xvbdecap vb vss cap_cmim w=12u l=12u $ 216 fF, ac ground for the gate resistors

* input coupling
* Each tank node sees about 46 fF and 3.4 kOhm in parallel (small signal at 4.7 to 5.9 GHz, tt, mixer load).
xccp inp gp cap_cmim w=15u l=15u $ 340 fF, about 4x the gate load
xccn inn gn cap_cmim w=15u l=15u $ 340 fF, about 4x the gate load
xrgp gp vb vss rppd w=0.5u l=19u $ 9.8 kOhm, corner 40 MHz with the coupling cap
xrgn gn vb vss rppd w=0.5u l=19u $ 9.8 kOhm, corner 40 MHz with the coupling cap

* input pair
xinp0 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ tank load, 12 repeated at l above minimum, area sets the i/q skew
xinp1 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinp2 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinp3 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinp4 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinp5 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinp6 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinp7 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinp8 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinp9 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinp10 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinp11 outn gp tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn0 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ tank load, 12 repeated at l above minimum, area sets the i/q skew
xinn1 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn2 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn3 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn4 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn5 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn6 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn7 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn8 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn9 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn10 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinn11 outp gn tail vss sg13_lv_nmos w=4u l=0.15u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xrp vdd outp vss rppd w=8u l=4.4u $ 150 Ohm, output pole near 7 GHz with the mixer, wide for matching
xrn vdd outn vss rppd w=8u l=4.4u $ 150 Ohm, output pole near 7 GHz with the mixer, wide for matching

* wire loads
cwinp inp vss 4f $ wire est. 30 um from the tank
cwinn inn vss 4f $ wire est. 30 um from the tank
cwtail tail vss 8f $ wire est. 50 um across the input pair
.ends lobuf
