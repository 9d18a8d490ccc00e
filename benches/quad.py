#!/usr/bin/env python3
import argparse
import re
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lib import measure, quadrature, settle, spice  # noqa: E402

BANDS = (0, 3, 7)
KICKS = ("i", "q")
# a mismatch sample runs band 0 from the i kick alone. the error moves by about 0.2 deg over the bands and
# 0.04 deg between kicks, and the qvco bench's mode row covers the q kick at every band edge.
SAMPLE_RUNS = ((0, "i"),)
# I and Q share every time step, so the step's phase error cancels in their difference. at tt the error
# moved by at most 0.0012 deg between 200 and 50 steps a cycle (quad cost note)
STEPS_PER_CYCLE = 50
F_NOMINAL = 5.25e9
# an i-kick run starts in its own mode and is within 0.03 deg of its end value after 30 cycles at tt.
# a q-kick run must first turn over and then relaxes with a time constant near 1.7 ns (tt, band 7),
# which after 46 cycles still left 1.1 deg in the measured cycles.
SETTLE_CYCLES = {"i": 30, "q": 70}
MEASURE_CYCLES = 8
KICK_MA = 15
KICK_START_PS = 100
QUARTER_PS = 48
MMD_RELEASE = 1e-9
WORD = 16

# nets by port name, so that a change of a port list needs no change here
MMD_NETS = {"vdd": "vdd", "vss": "0", "inp": "di_p", "inn": "di_n", "p0": "p0", "p1": "p1", "p2": "p2",
            "p3": "p3", "p4": "p4", "fdiv": "fdiv", "rst_n": "mmd_rstn", "en": "div_en", "vbias": "ib_mmd"}
MMD_DUMMY_NETS = {"vdd": "vdd", "vss": "0", "inp": "dq_p", "inn": "dq_n", "en": "div_en", "vbias": "ib_dmy"}
LF_NETS = {"vdd": "vdd", "vss": "0", "cpout": "cpout", "vtune": "vtune", "hold": "lf_hold", "cal": "lf_cal",
           "vmid": "vmid", "vt_low": "vt_low", "vt_high": "vt_high", "ibias": "ib_lf"}
BIAS_NETS = {"vdd": "vdd", "vss": "0", "ib_vco": "ib_vco", "ib_bufi": "ib_bufi", "ib_bufq": "ib_bufq",
             "ib_divi": "ib_divi", "ib_divq": "ib_divq", "ib_mmd": "ib_mmd", "ib_dmy": "ib_dmy", "ib_cp": "ib_cp",
             "ib_lf": "ib_lf", "vmid": "vmid", "bias_ok": "bias_ok"}
DIV2_NETS = {side: {"vdd": "vdd", "vss": "0", "clkp": f"{side}p", "clkn": f"{side}n", "outp": f"d{side}_p",
                    "outn": f"d{side}_n", "vbias": f"ib_div{side}", "en": "div_en"} for side in ("i", "q")}
LOBUF_NETS = {side: {"vdd": "vdd", "vss": "0", "inp": f"{side}p", "inn": f"{side}n", "outp": f"lo{side}_p",
                     "outn": f"lo{side}_n", "vbias": f"ib_buf{side}", "en": "buf_en"} for side in ("i", "q")}
QVCO_NETS = {"vdd": "vdd", "vss": "0", "ip": "ip", "in": "in", "qp": "qp", "qn": "qn", "vtune": "vtune",
             "bank0": "bank0", "bank1": "bank1", "bank2": "bank2", "vbtail": "ib_vco", "en": "vco_en"}

CELLS = ("qvco", "coil", "div2", "lobuf", "mmd", "mmd_dummy", "lf", "bias")

MIXER = """cwmix{side}p lo{side}_p 0 50f
cwmix{side}n lo{side}_n 0 50f
xmix{side}p if{side}_n lo{side}_p mix{side} 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xmix{side}n if{side}_p lo{side}_n mix{side} 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
irf{side} mix{side} 0 1m
rif{side}p vdd if{side}_p 200
rif{side}n vdd if{side}_n 200"""

DECK = """quadrature run, band {band}, {kick} kick
.include {header}
.include {netlist}
{kit_cells}
* a 1 Tohm shunt on every node lets the operating point converge at ss and 105 C with the bandgap in the deck
.options method=trap rshunt=1e12

vsupply vdd 0 {{vdd}}

* bias block
{bias_line}
rsink_cp ib_cp 0 30k

* filter in calibration, so vtune sits at vmid as in the bank search
{lf_line}
xflag_low flag_low vt_low vdd 0 sg13g2_buf_1
xflag_high flag_high vt_high vdd 0 sg13g2_buf_1

* oscillator and its loads
{qvco_line}
{load_lines}
{mixers}

* start kick
ikicki in ip pulse(0 {kick_ma}m {t_i}p 10p 10p 10p 1)
ikickq qn qp pulse(0 {kick_ma}m {t_q}p 10p 10p 10p 1)

* controls
{controls}

{nodeset}
.save v(ip) v(in) v(qp) v(qn) v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(vtune)
.control
tran {step:.4e} {stop:.6e} 0 {step:.4e}
set wr_singlescale
wrdata {data} v(ip) v(in) v(qp) v(qn) v(loi_p) v(loi_n) v(loq_p) v(loq_n) v(vtune)
.endc
.end
"""

COLUMNS = ("ip", "in", "qp", "qn", "loi_p", "loi_n", "loq_p", "loq_n", "vtune")

# xbias is the first instance here and in the quad deck, so a seed draws the same bias block in both
BIAS_OP = """bias block operating point
.include {header}
.include {netlist}
.options rshunt=1e12
vsupply vdd 0 {{vdd}}
{bias_line}
{loads}
.control
op
print all
.endc
.end
"""


def stop_time(cycles):
    return (cycles + MEASURE_CYCLES) / F_NOMINAL


# highest frequency of each band at any corner, with margin; a run above it fails the step check
def step_bound_ghz(band):
    return 5.8 - 0.08 * band


def check_mismatch(text, seed):
    sections = re.findall(r"(?im)^\.lib\s+\S+\s+(\w+)\s*$", text)
    drawn = [name for name in sections if name.lower().endswith("_mismatch")]
    if seed is not None and not drawn:
        raise spice.SimulationError(f"SIGNOFF_SEED is {seed} but the header loads no mismatch section")
    if seed is None and drawn:
        raise spice.SimulationError("the header loads mismatch sections but SIGNOFF_SEED is not set")


def instance(netlist, cell, name, nets):
    found = re.search(rf"(?im)^\s*\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", netlist)
    if not found:
        raise spice.SimulationError(f"cell {cell} is missing from the netlist")
    ports = [port for port in found[1].replace("\n+", " ").split() if "=" not in port]
    missing = [port for port in ports if port not in nets]
    if missing:
        raise spice.SimulationError(f"the bench has no net for port {', '.join(missing)} of {cell}")
    return " ".join([name, *(nets[port] for port in ports), cell])


def control_lines(band):
    # every control from a source through 1 kOhm into a kit buffer, as the logic drives it
    levels = {"vco_en": 1, "div_en": 1, "buf_en": 1, "lf_cal": 1, "lf_hold": 0,
              "bank0": band & 1, "bank1": band >> 1 & 1, "bank2": band >> 2 & 1}
    levels.update({f"p{bit}": WORD >> bit & 1 for bit in range(5)})
    lines = [f"v{name} {name}_source 0 {'{vdd}' if level else '0'}" for name, level in levels.items()]
    lines.append(f"vmmd_rstn mmd_rstn_source 0 pwl(0 0 {MMD_RELEASE:.4e} 0 {MMD_RELEASE + 0.2e-9:.4e} {{vdd}})")
    for name in [*levels, "mmd_rstn"]:
        lines.append(f"r{name} {name}_source {name}_drive 1k")
        lines.append(f"xbuf_{name} {name} {name}_drive vdd 0 sg13g2_buf_1")
    return "\n".join(lines)


def bias_operating_point(corner):
    # the whole deck's own operating point stalls in the npn13g2 models of some mismatch samples (seed 9 at
    # tt), so the bias block alone, at the same corner and seed, seeds the solver. the state is still the
    # whole deck's own, and a failed operating point still fails the run.
    netlist = Path(corner.netlist).read_text()
    loads = "\n".join(f"rload_{net} {net} 0 30k" for port, net in BIAS_NETS.items() if port.startswith("ib_"))
    deck = corner.folder / "bias_op.sp"
    deck.write_text(BIAS_OP.format(header=corner.header, netlist=corner.netlist, loads=loads,
                                   bias_line=instance(netlist, "bias", "xbias", BIAS_NETS)))
    return spice.bias_nodeset(spice.run(deck, deck.with_suffix(".log")))


def write_deck(corner, band, kick, cycles, nodeset=""):
    name = f"quad_band{band}_{kick}_{cycles}"
    stop = stop_time(cycles)
    step = 1 / (STEPS_PER_CYCLE * step_bound_ghz(band) * 1e9)
    first, second = KICK_START_PS, KICK_START_PS + QUARTER_PS
    t_i, t_q = (first, second) if kick == "i" else (second, first)
    netlist = Path(corner.netlist).read_text()
    loads = [instance(netlist, "div2", f"xdiv{side}", DIV2_NETS[side]) for side in ("i", "q")]
    loads += [instance(netlist, "mmd", "xmmd", MMD_NETS), instance(netlist, "mmd_dummy", "xdummy", MMD_DUMMY_NETS),
              "cwfdiv fdiv 0 20f"]
    loads += [instance(netlist, "lobuf", f"xbuf{side}", LOBUF_NETS[side]) for side in ("i", "q")]
    mixers = "\n".join(MIXER.format(side=side) for side in ("i", "q"))
    deck = corner.folder / f"{name}.sp"
    data = corner.folder / f"{name}.txt"
    deck.write_text(DECK.format(
        band=band, kick=kick, header=corner.header, netlist=corner.netlist,
        kit_cells=spice.kit_cells(corner.netlist, ["sg13g2_buf_1"]), lf_line=instance(netlist, "lf", "xlf", LF_NETS),
        qvco_line=instance(netlist, "qvco", "xqvco", QVCO_NETS), bias_line=instance(netlist, "bias", "xbias", BIAS_NETS),
        load_lines="\n".join(loads), mixers=mixers, kick_ma=KICK_MA, t_i=t_i, t_q=t_q,
        controls=control_lines(band), nodeset=nodeset, step=step, stop=stop, data=data.name))
    return deck, data, stop, step


def differential(table, positive, negative):
    return table[positive] - table[negative]


def measure_run(data, stop, step, band, kick):
    time, table = spice.read_table(data, COLUMNS, stop, step)
    start = stop - MEASURE_CYCLES / F_NOMINAL
    window = time >= start
    t = time[window]
    tank_i, tank_q = differential(table, "ip", "in")[window], differential(table, "qp", "qn")[window]
    out_i, out_q = differential(table, "loi_p", "loi_n")[window], differential(table, "loq_p", "loq_n")[window]
    least = int(MEASURE_CYCLES * 0.8)

    frequency = measure.frequency_from_crossings(measure.crossings(t, out_i, 0.0, "rise"))
    if frequency > step_bound_ghz(band) * 1e9:
        raise spice.SimulationError(f"band {band}, {kick} kick ran at {frequency / 1e9:.4f} GHz, "
                                    f"above the step bound of the band")

    swing = settle.window_swing(time, differential(table, "ip", "in"), differential(table, "qp", "qn"),
                                start, stop, step)

    # the two halves of the window show how far a run is still turning
    half = t < t[0] + (t[-1] - t[0]) / 2
    early = quadrature.iq_lead_deg(t[half], out_i[half], out_q[half], least // 2)
    late = quadrature.iq_lead_deg(t[~half], out_i[~half], out_q[~half], least // 2)

    return {
        "band": band, "kick": kick, "f_ghz": frequency / 1e9, "vtune": float(table["vtune"][window].mean()),
        "mode": quadrature.iq_mode(t, out_i, out_q, least),
        "tank_mode": quadrature.iq_mode(t, tank_i, tank_q, least),
        "error": quadrature.quadrature_error_deg(quadrature.iq_lead_deg(t, out_i, out_q, least)),
        "tank_error": quadrature.quadrature_error_deg(quadrature.iq_lead_deg(t, tank_i, tank_q, least)),
        "drift": quadrature.quadrature_error_deg(late) - quadrature.quadrature_error_deg(early),
        "swing": swing,
    }


def attempt(corner, band, kick, cycles, nodeset):
    deck, data, stop, step = write_deck(corner, band, kick, cycles, nodeset)
    spice.run(deck, deck.with_suffix(".log"), spice.RUN_FAILURES)
    result = measure_run(data, stop, step, band, kick)
    return result, result.pop("swing"), result["tank_mode"] == 1


def run(corner, band, kick, nodeset=""):
    result, swing, cycles, tries = settle.until_settled(
        lambda cycles: attempt(corner, band, kick, cycles, nodeset), SETTLE_CYCLES[kick])
    return {**result, "swing": swing, "settle_cycles": cycles, "tries": tries}


def run_text(run):
    state = "settled" if run["swing"].settled else "not settled"
    return (f"band {run['band']} from the {run['kick']} kick, {state} at {run['swing'].describe()}, "
            f"after {run['settle_cycles']} cycles of settling in {run['tries']} runs")


def swing_report(runs):
    unsettled = [r for r in runs if not r["swing"].settled]
    if unsettled:
        raise spice.SimulationError(f"{len(unsettled)} runs did not reach a settled swing of at least "
                                    f"{settle.SWING_FLOOR_V} V within {settle.SETTLE_CAP_CYCLES} cycles: "
                                    + "; ".join(run_text(r) for r in unsettled))
    least = min(runs, key=lambda r: r["swing"].volts)
    lines = [f"swing_min_v = {least['swing'].volts:.4f}",
             f"reruns = {sum(r['tries'] - 1 for r in runs)}",
             f"note: least swing {run_text(least)}"]
    lines += [f"note: went on: {run_text(r)}" for r in runs if r["tries"] > 1]
    return lines


def report(runs):
    worst_key, worst = quadrature.worst_error({(r["band"], r["kick"]): r["error"] for r in runs})
    worst_run = next(r for r in runs if (r["band"], r["kick"]) == worst_key)
    lines = [f"iq_error_deg = {abs(worst):.4f}",
             f"iq_error_signed_deg = {worst:.4f}",
             f"tank_error_deg = {worst_run['tank_error']:.4f}",
             f"buffer_error_deg = {worst - worst_run['tank_error']:.4f}",
             f"worst_band = {worst_key[0]}",
             f"worst_kick_q = {int(worst_key[1] == 'q')}",
             f"drift_deg = {max(abs(r['drift']) for r in runs):.4f}"]
    for r in runs:
        tag = f"band{r['band']}_{r['kick']}"
        lines += [f"error_{tag}_deg = {r['error']:.4f}",
                  f"tank_error_{tag}_deg = {r['tank_error']:.4f}",
                  f"drift_{tag}_deg = {r['drift']:.4f}",
                  f"f_{tag}_ghz = {r['f_ghz']:.5f}"]
    lines += [f"vtune_v = {min(r['vtune'] for r in runs):.4f}",
              f"mode = {min(min(r['mode'], r['tank_mode']) for r in runs)}",
              f"mode_errors = {sum(r['mode'] != 1 or r['tank_mode'] != 1 for r in runs)}"]
    return lines


def schedule(seed, all_runs=False):
    if seed is None or all_runs:
        return [(band, kick) for band in BANDS for kick in KICKS]
    return list(SAMPLE_RUNS)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--all-runs", action="store_true", help="all six runs on a mismatch sample too")
    options = parser.parse_args()
    corner = spice.corner()
    check_mismatch(Path(corner.header).read_text(), corner.seed)
    netlist = Path(corner.netlist).read_text()
    for cell in CELLS:
        if not spice.subckt_defined(netlist, cell):
            raise spice.SimulationError(f"cell {cell} is missing from the netlist")

    nodeset = bias_operating_point(corner)
    runs = [run(corner, band, kick, nodeset) for band, kick in schedule(corner.seed, options.all_runs)]
    swing = swing_report(runs)
    for line in report(runs) + swing:
        print(line)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {used.ru_utime + used.ru_stime:.1f}")

    wrong = [f"band {r['band']} from the {r['kick']} kick" for r in runs if r["mode"] != 1 or r["tank_mode"] != 1]
    if wrong:
        raise spice.SimulationError(f"{len(wrong)} runs did not end with I leading: {', '.join(wrong)}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"quad bench: {error}", file=sys.stderr)
        sys.exit(1)
