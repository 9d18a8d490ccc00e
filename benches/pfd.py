#!/usr/bin/env python3
import re
import resource
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loopdeck  # noqa: E402
from lib import spice  # noqa: E402

DECK = Template("""pfd bench: pulse widths, reset pulse, up and dn skew and window flags, loaded by the pump
$header
.param period=6.25n
.param t0=3n
.param edge=0.1n
.param width=1n
.param narrow=0.25n
.param lag=1n
.param lead=-1n
.param lagmax=1.94n

* the flip-flops' operating point needs the 1 tohm shunt at ss and -40 c, and the bandgap needs the nodeset of the
* bias block alone at ss and 105 c with fast passives
.options method=trap rshunt=1e12
$nodeset

vddpfd vddpfd 0 {vdd}
vddcp vddcp 0 {vdd}
vdd vdd 0 {vdd}

* reference, 0.5 ns edges through 75 ohm
vrefsrc refsrc 0 pulse(0 {vdd} {t0-0.25n} 0.5n 0.5n {period/2-0.5n} {period})
rref refsrc ref 75

* divider output through a kit buffer
vdivsrc divsrc 0 pwl(0 0
* lag 1 ns
+ {t0+0*period+lag-edge/2} 0 {t0+0*period+lag+edge/2} {vdd} {t0+0*period+lag+width-edge/2} {vdd} {t0+0*period+lag+width+edge/2} 0
+ {t0+1*period+lag-edge/2} 0 {t0+1*period+lag+edge/2} {vdd} {t0+1*period+lag+width-edge/2} {vdd} {t0+1*period+lag+width+edge/2} 0
+ {t0+2*period+lag-edge/2} 0 {t0+2*period+lag+edge/2} {vdd} {t0+2*period+lag+width-edge/2} {vdd} {t0+2*period+lag+width+edge/2} 0
* lead 1 ns, the first div pulse narrow
+ {t0+3*period+lead-edge/2} 0 {t0+3*period+lead+edge/2} {vdd} {t0+3*period+lead+narrow-edge/2} {vdd} {t0+3*period+lead+narrow+edge/2} 0
+ {t0+4*period+lead-edge/2} 0 {t0+4*period+lead+edge/2} {vdd} {t0+4*period+lead+width-edge/2} {vdd} {t0+4*period+lead+width+edge/2} 0
+ {t0+5*period+lead-edge/2} 0 {t0+5*period+lead+edge/2} {vdd} {t0+5*period+lead+width-edge/2} {vdd} {t0+5*period+lead+width+edge/2} 0
* aligned
+ {t0+6*period-edge/2} 0 {t0+6*period+edge/2} {vdd} {t0+6*period+width-edge/2} {vdd} {t0+6*period+width+edge/2} 0
+ {t0+7*period-edge/2} 0 {t0+7*period+edge/2} {vdd} {t0+7*period+width-edge/2} {vdd} {t0+7*period+width+edge/2} 0
+ {t0+8*period-edge/2} 0 {t0+8*period+edge/2} {vdd} {t0+8*period+width-edge/2} {vdd} {t0+8*period+width+edge/2} 0
* modulator extreme
+ {t0+9*period+lagmax-edge/2} 0 {t0+9*period+lagmax+edge/2} {vdd} {t0+9*period+lagmax+width-edge/2} {vdd} {t0+9*period+lagmax+width+edge/2} 0
+ {t0+10*period+lagmax-edge/2} 0 {t0+10*period+lagmax+edge/2} {vdd} {t0+10*period+lagmax+width-edge/2} {vdd} {t0+10*period+lagmax+width+edge/2} 0
+ {t0+11*period+lagmax-edge/2} 0 {t0+11*period+lagmax+edge/2} {vdd} {t0+11*period+lagmax+width-edge/2} {vdd} {t0+11*period+lagmax+width+edge/2} 0
* div edge missing in cycle 12
+ {t0+13*period+lag-edge/2} 0 {t0+13*period+lag+edge/2} {vdd} {t0+13*period+lag+width-edge/2} {vdd} {t0+13*period+lag+width+edge/2} 0
* disabled from the middle of the first cycle
+ {t0+14*period+lag-edge/2} 0 {t0+14*period+lag+edge/2} {vdd} {t0+14*period+lag+width-edge/2} {vdd} {t0+14*period+lag+width+edge/2} 0
+ {t0+15*period+lag-edge/2} 0 {t0+15*period+lag+edge/2} {vdd} {t0+15*period+lag+width-edge/2} {vdd} {t0+15*period+lag+width+edge/2} 0
+ )
xdivbuf div divsrc vdd 0 sg13g2_buf_1

* enable, low from the middle of cycle 14
venable ensrc 0 pwl(0 {vdd} {t0+14*period+2.5n} {vdd} {t0+14*period+2.6n} 0)
xenbuf en ensrc vdd 0 sg13g2_buf_1

xdut vddpfd 0 ref div en up upb dn dnb win_up win_dn pfd

* pump and drawn filter as the load, fed from the bias block
xbias vdd 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok bias
rsink_vco ib_vco 0 30k
rsink_bufi ib_bufi 0 30k
rsink_bufq ib_bufq 0 30k
rsink_divi ib_divi 0 30k
rsink_divq ib_divq 0 30k
rsink_mmd ib_mmd 0 30k
rsink_dmy ib_dmy 0 30k
vhigh highsrc 0 {vdd}
vlow lowsrc 0 0
xbufhigh high highsrc vdd 0 sg13g2_buf_1
xbuflow low lowsrc vdd 0 sg13g2_buf_1
xcp vddcp 0 up upb dn dnb cpout high low high high high ib_cp cp
xlf vdd 0 cpout vtune low low vmid vt_low vt_high ib_lf lf
cvaractor vtune 0 0.67p
clow vt_low 0 5f
chigh vt_high 0 5f
.ic v(cpout)=0.6 v(vtune)=0.6 v(xlf.c1t)=0.6 v(xlf.c1b)=0

* lock detector inputs
xwinupload winupq win_up vdd 0 sg13g2_buf_1
xwindnload windnq win_dn vdd 0 sg13g2_buf_1

.tran 10p {t0+16*period+0.5n} 0 20p

* lag 1 ns, cycle 1
.meas tran up_lag trig v(up) val={vdd/2} rise=1 td={t0+period-0.5n} targ v(up) val={vdd/2} fall=1 td={t0+period-0.5n}
.meas tran dn_lag trig v(dn) val={vdd/2} rise=1 td={t0+period-0.5n} targ v(dn) val={vdd/2} fall=1 td={t0+period-0.5n}
.meas tran up_fall_to_sample trig v(up) val={vdd/2} fall=1 td={t0+period-0.5n} targ v(xdut.wuclk) val={vdd/2} rise=1 td={t0+period}
.meas tran dn_fall_to_sample trig v(dn) val={vdd/2} fall=1 td={t0+period-0.5n} targ v(xdut.wdclk) val={vdd/2} rise=1 td={t0+period}

* lead 1 ns, cycle 4
.meas tran up_lead trig v(up) val={vdd/2} rise=1 td={t0+4*period-1.5n} targ v(up) val={vdd/2} fall=1 td={t0+4*period-1.5n}
.meas tran dn_lead trig v(dn) val={vdd/2} rise=1 td={t0+4*period-1.5n} targ v(dn) val={vdd/2} fall=1 td={t0+4*period-1.5n}

* aligned, cycle 7
.meas tran up_aligned trig v(up) val={vdd/2} rise=1 td={t0+7*period-1.5n} targ v(up) val={vdd/2} fall=1 td={t0+7*period-1.5n}
.meas tran dn_aligned trig v(dn) val={vdd/2} rise=1 td={t0+7*period-1.5n} targ v(dn) val={vdd/2} fall=1 td={t0+7*period-1.5n}
.meas tran ref_to_up trig v(ref) val={vdd/2} rise=1 td={t0+7*period-1.5n} targ v(up) val={vdd/2} rise=1 td={t0+7*period-1.5n}
.meas tran div_to_dn trig v(div) val={vdd/2} rise=1 td={t0+7*period-1.5n} targ v(dn) val={vdd/2} rise=1 td={t0+7*period-1.5n}
.meas tran upb_skew trig v(up) val={vdd/2} rise=1 td={t0+7*period-1.5n} targ v(upb) val={vdd/2} fall=1 td={t0+7*period-1.5n}
.meas tran dnb_skew trig v(dn) val={vdd/2} rise=1 td={t0+7*period-1.5n} targ v(dnb) val={vdd/2} fall=1 td={t0+7*period-1.5n}
.meas tran pfd_current avg i(vddpfd) from={t0+6*period} to={t0+9*period}

* window flags, read after the cycle they sample
.meas tran win_up_lag1_v find v(win_up) at={t0+3*period+1.5n}
.meas tran win_dn_lag1_v find v(win_dn) at={t0+2*period+3n}
.meas tran win_dn_narrow_v find v(win_dn) at={t0+3*period+3n}
.meas tran win_dn_lead1_v find v(win_dn) at={t0+5*period+3n}
.meas tran win_up_lead1_v find v(win_up) at={t0+6*period+1.5n}
.meas tran win_dn_aligned_v find v(win_dn) at={t0+8*period+3n}
.meas tran win_up_extreme_v find v(win_up) at={t0+12*period+1.5n}
.meas tran win_dn_extreme_v find v(win_dn) at={t0+11*period+lagmax+3n}
.meas tran win_up_missing_v find v(win_up) at={t0+13*period+1.5n}
.meas tran up_disabled_v max v(up) from={t0+15*period-1.5n} to={t0+16*period}
.meas tran dn_disabled_v max v(dn) from={t0+15*period-1.5n} to={t0+16*period}
.meas tran win_up_disabled_v find v(win_up) at={t0+16*period}

* figures
.meas tran up_width_ns param='up_lag*1e9'
.meas tran dn_width_ns param='dn_lead*1e9'
.meas tran reset_pulse_ps param='min(up_aligned, dn_aligned)*1e12'
.meas tran width_skew_ps param='(up_aligned - dn_aligned)*1e12'
.meas tran updn_skew_ps param='(ref_to_up - div_to_dn)*1e12'
.meas tran up_delay_ps param='ref_to_up*1e12'
.meas tran dn_delay_ps param='div_to_dn*1e12'
.meas tran pfd_gain param='((up_lag - dn_lag) + (dn_lead - up_lead))/(lag - lead)'
.meas tran upb_skew_ps param='upb_skew*1e12'
.meas tran dnb_skew_ps param='dnb_skew*1e12'
.meas tran win_up_threshold_ns param='(lag + up_fall_to_sample)*1e9'
.meas tran win_dn_threshold_ns param='dn_fall_to_sample*1e9'
.meas tran win_up_inlock param='(win_up_lag1_v + win_up_lead1_v + win_up_extreme_v)/vdd'
.meas tran win_dn_inlock param='(win_dn_lag1_v + win_dn_aligned_v + win_dn_extreme_v)/vdd'
.meas tran win_up_late param='win_up_missing_v/vdd'
.meas tran win_dn_early param='min(win_dn_narrow_v, win_dn_lead1_v)/vdd'
.meas tran window_errors param='(win_up_inlock > 0.1 ? 1 : 0) + (win_dn_inlock > 0.1 ? 1 : 0) + (win_up_late < 0.9 ? 1 : 0) + (win_dn_early < 0.9 ? 1 : 0)'
.meas tran disabled_pulses param='max(max(up_disabled_v, dn_disabled_v), win_up_disabled_v)/vdd'
.meas tran pfd_power_uw param='-pfd_current*vdd*1e6'
.end
""")

# every measure of the deck, printed in this order
FIGURES = re.findall(r"^\.meas tran (\w+)", DECK.template, re.M)
# ss transistors at 105 C and 1.14 V with fast passives, a case of the ss corner
FAST_PASSIVES_CORNER = "ss"
FAST_PASSIVES_TEMP = 105.0
FAST_PASSIVES_VDD = 1.14
FAST_PASSIVES_FIGURES = ("reset_pulse_ps", "window_errors", "disabled_pulses", "win_up_threshold_ns",
                         "win_dn_threshold_ns")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figures(text, where):
    """Each measure's value from a batch log, in deck order; a measure that is missing or not a number fails."""
    values = {}
    for name in FIGURES:
        found = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise spice.SimulationError(f"{where} gives no value for {name}")
        if not re.fullmatch(NUMBER, found.group(1)):
            raise spice.SimulationError(f"{where} gives '{found.group(1)}' for {name}")
        values[name] = float(found.group(1))
    return values


def deck_text(header, nodeset):
    return DECK.substitute(header=header, nodeset=nodeset)


def measure(corner, header_path, folder):
    text = Path(corner.netlist).read_text()
    for name in ("pfd", "cp", "lf", "bias"):
        if not spice.subckt_defined(text, name):
            raise spice.SimulationError(f"cell {name} is missing from the netlist")
    folder.mkdir(parents=True, exist_ok=True)
    nodeset = spice.bias_part(loopdeck.block_nodeset(str(header_path), corner.netlist, folder))
    header = loopdeck.header_lines(str(header_path), corner.netlist)
    deck = folder / "pfd.sp"
    deck.write_text(deck_text(header, nodeset))
    log = spice.run(deck, folder / "pfd.log")
    return figures(log, deck.with_suffix(".log"))


def fast_passives(corner):
    """The ss corner's crossing with fast passives, the one where the bandgap needs the nodeset; a crossing run of
    the ss corner at another temperature or supply leaves it out."""
    return corner.name == FAST_PASSIVES_CORNER and corner.temp == FAST_PASSIVES_TEMP and corner.vdd == FAST_PASSIVES_VDD


def main():
    start = cpu_seconds()
    corner = spice.corner()
    for name, value in measure(corner, corner.header, corner.folder).items():
        print(f"{name} = {value:.6g}")

    if fast_passives(corner):
        folder = corner.folder / "fast_passives"
        folder.mkdir(exist_ok=True)
        header = folder / "header.spice"
        header.write_text(spice.crossing_header(Path(corner.header).read_text(), FAST_PASSIVES_TEMP,
                                                FAST_PASSIVES_VDD, "bcs"))
        crossing = measure(corner, header, folder)
        for name in FAST_PASSIVES_FIGURES:
            print(f"fast_passives_{name} = {crossing[name]:.6g}")
    print(f"pfd_cpu_s = {cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, OSError, ValueError) as error:
        print(f"pfd bench: {error}", file=sys.stderr)
        sys.exit(1)
