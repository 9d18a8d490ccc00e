#!/usr/bin/env python3
import csv
import math
import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lib import settle, spice, tuning  # noqa: E402
from lib.measure import crossings, frequency_from_crossings, phase_lead_deg, quadrature_mode  # noqa: E402

CODES = range(8)
F_NOMINAL = 5.25e9
# a q-leading start at ss, band 7, takes about 9 ns to turn and settle. an i-leading start is within
# about 2 MHz of its final frequency after 16 cycles, and each band edge takes the worse kick.
SETTLE_CYCLES = {"i": 16, "q": 46}
MEASURE_CYCLES = 8
KICK_MA = 15
KICK_START_PS = 100
QUARTER_PS = 48

# slow and cold crossing, run inside the ss corner's bench: the lowest band at the window's bottom and
# the highest at its top, from both kicks
COLD_CORNER = "ss"
COLD_TEMP = -40
COLD_VDD = 1.14
COLD_STEPS = 50

# passive crossings, each run inside the corner whose transistors it shares, at its own temperature and
# supply. the fast passives lift the whole range at ss and the slow ones lower it at ff, so each case runs
# the range end that its shift moves toward the specification's edge, from both kicks
PASSIVE_CASES = {"ss": ("fast_passives", "bcs", "low", 105, 1.14), "ff": ("slow_passives", "wcs", "high", -40, 1.26)}
PASSIVE_STEPS = 200

# four vtune points a band give three local gains, the middle one centred on the window
GAIN_POINTS = 4
GAIN_SPANS = ("low", "mid", "high")

# c-v of one varactor from .ac at each gate-to-well level
CV_START = -1.8
CV_STEP = 0.05
CV_POINTS = 53
CV_HZ = 1e6

# tuning window from the filter's comparators
WINDOW_SIGMAS = 3
MISMATCH_SEEDS = range(1, 21)
SWEEP_END = 0.2
SWEEP_STEP = 0.5e-3
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

QVCO_NETS = ["vdd_vco", "0", "ip", "in", "qp", "qn", "vtune", "bank0", "bank1", "bank2", "vbtail", "en"]

# both div2 copies drive mmd_dummy, which holds the mmd's clock input and first cell, so each div2 sees
# the load that it has in the loop. the mmd's counting logic took about a third of every run's cpu.
MMD_DUMMY_NETS = {"i": {"vdd": "vdd", "vss": "0", "inp": "divi_p", "inn": "divi_n", "en": "en", "vbias": "vbmmd"},
                  "q": {"vdd": "vdd", "vss": "0", "inp": "divq_p", "inn": "divq_n", "en": "en", "vbias": "vbdummy"}}

DECK = """qvco tuning run
.include {header}
.include {netlist}
{kit_cells}
* a 1 Tohm shunt on every node lets the operating point converge at ss and 105 C with the bandgap in the deck
.options method=trap rshunt=1e12

* supplies, the qvco on its own
vvco vdd_vco 0 {{vdd}}
vsupply vdd 0 {{vdd}}

* bias block
xbias vdd 0 vbtail vbbufi vbbufq vbdivi vbdivq vbmmd vbdummy ib_cp ib_lf vmid bias_ok bias
rsink_cp ib_cp 0 30k
rsink_lf ib_lf 0 30k

* controls from the logic
{controls}
vtune tune_in 0 {vtune}
rtune tune_in vtune 1k

xvco vdd_vco 0 ip in qp qn vtune bank0 bank1 bank2 vbtail en qvco

* dividers into the mmd input stage
xdivi vdd 0 ip in divi_p divi_n vbdivi en div2
xdivq vdd 0 qp qn divq_p divq_n vbdivq en div2
{mmd_lines}

* lo buffers into mixer switching pairs
xbufi vdd 0 ip in loi_p loi_n vbbufi en lobuf
xbufq vdd 0 qp qn loq_p loq_n vbbufq en lobuf
{mixers}

* start kicks
ikicki in ip pulse(0 {kick}m {t_i}p 10p 10p 10p 1)
ikickq qn qp pulse(0 {kick}m {t_q}p 10p 10p 10p 1)

.control
tran {step:.5g} {stop:.5g} 0 {step:.5g}
set wr_singlescale
wrdata {data} {vectors}
.endc
.end
"""

MIXER = """cwmix{side}p lo{side}_p 0 50f
cwmix{side}n lo{side}_n 0 50f
xmix{side}p if{side}_n lo{side}_p mix{side} 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
xmix{side}n if{side}_p lo{side}_n mix{side} 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.08p as=7.28p pd=35.04u ps=43.64u
irf{side} mix{side} 0 1m
rif{side}p vdd if{side}_p 200
rif{side}n vdd if{side}_n 200"""

OUTPUTS = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vvco)", "v(vtune)"]

# the pairs' currents come from a copy of the core with a 0 V source in each pair's drains
CORE = "qvco_core"
CORES = {"i": "xvco.xcorei", "q": "xvco.xcoreq"}
TANK = ("p", "n")
PROBES = {(core, pair, node): f"i(v.{path}.vprobe_{pair}_{node})"
          for core, path in CORES.items() for pair in tuning.PAIRS for node in TANK}

CV_DECK = """qvco varactor c-v
.include {header}
vwell well 0 0
{gates}
{devices}
.control
let volts = vector({points}) * {step} + {start}
{vectors}
let k = 0
while k < {points}
  let level = volts[k]
{alters}
  ac lin 1 {hz} {hz}
{reads}
  let k = k + 1
end
set width=400
set nobreak
print volts {names} > {data}
.endc
.end
"""

WINDOW_DECK = """qvco window comparators
.include {header}
.include {netlist}

vsup vdd 0 {{vdd}}

* bias block, the other outputs into fixed levels
xbias vdd 0 o1 o2 o3 o4 o5 o6 o7 o8 ibias vmid bias_ok bias
vo1 o1 0 0.6
vo2 o2 0 0.6
vo3 o3 0 0.6
vo4 o4 0 0.6
vo5 o5 0 0.6
vo6 o6 0 0.6
vo7 o7 0 0.6
vo8 o8 0 0.6

* filter tracking, vtune forced
xlf vdd 0 cpout vtune 0 0 vmid vt_low vt_high ibias lf
vsweep vtune 0 {bottom}

* one sweep through both trip points from one operating point. operating points solved again at
* mid-window or at 1.0 v failed, or found another bias state, in some mismatch samples.
.control
dc vsweep {bottom} {top} {step}
wrdata {data} v(vt_low) v(vt_high)
.endc
.end
"""


BenchError = spice.SimulationError
RUN_FAILURES = spice.RUN_FAILURES
SWEEP_FAILURES = spice.FAILURES
subckt_defined = spice.subckt_defined
kit_cell = spice.kit_cell


def run_ngspice(deck_path, log_path, failures=RUN_FAILURES):
    spice.run(deck_path, log_path, failures)


# highest frequency of each band at any corner, with margin; a run above it fails the step check
def step_bound_ghz(code):
    return 5.8 - 0.08 * code


def subckt_ports(text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text, re.I | re.M)
    if not found:
        raise BenchError(f"cell {cell} is missing from the netlist")
    return [word for word in found.group(1).replace("\n+", " ").split() if "=" not in word]


def instance(text, cell, name, nets):
    ports = subckt_ports(text, cell)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise BenchError(f"{cell} has ports {' '.join(unknown)} that the qvco bench does not connect")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def control_lines(levels):
    # each control from a source through 1 kOhm into a kit buffer
    lines = []
    for name, level in levels.items():
        lines += [f"v{name} {name}_source 0 {{vdd}}" if level else f"v{name} {name}_source 0 0",
                  f"r{name} {name}_source {name}_drive 1k",
                  f"xbuf_{name} {name} {name}_drive vdd 0 sg13g2_buf_1"]
    return "\n".join(lines)


def cv_deck(varactors, header, data):
    # one of each kind, gate on its own source, the rest on the well
    kinds = sorted({(model, parameters) for _, _, model, parameters in varactors})
    count = range(len(kinds))
    text = CV_DECK.format(
        header=header, points=CV_POINTS, step=CV_STEP, start=CV_START, hz=CV_HZ, data=data,
        gates="\n".join(f"vgate{k} gate{k} 0 dc 0 ac 1" for k in count),
        devices="\n".join(f"xvar{k} well gate{k} well well {model} {parameters}"
                          for k, (model, parameters) in enumerate(kinds)),
        vectors="\n".join(f"let farads{k} = vector({CV_POINTS})" for k in count),
        alters="\n".join(f"  alter vgate{k} dc = $&level" for k in count),
        reads="\n".join(f"  let farads{k}[k] = -imag(i(vgate{k})) / (2 * pi * {CV_HZ})" for k in count),
        names=" ".join(f"farads{k}" for k in count))
    return kinds, text


def read_cv(path, kinds):
    # the print table: index, volts, then one column of farads a kind
    rows = []
    for line in open(path):
        words = line.split()
        if words and words[0].isdigit():
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise BenchError(f"{path}: cannot read the line {line.strip()}")
    if len(rows) != CV_POINTS or any(len(row) != len(kinds) + 1 for row in rows):
        raise BenchError(f"{path} has {len(rows)} rows, not {CV_POINTS} of {len(kinds) + 1} numbers")
    table = np.array(rows)
    return {kind: tuning.cv_curve(table[:, 0], table[:, k + 1]) for k, kind in enumerate(kinds)}


class Testbench:
    def __init__(self, header, netlist, work, vdd):
        self.header, self.netlist, self.work, self.vdd = header, netlist, work, vdd
        cells = open(netlist).read()
        for name in ("qvco", "coil", "div2", "lobuf", "mmd_dummy", "bias"):
            if not subckt_defined(cells, name):
                raise BenchError(f"cell {name} is missing from the netlist")
        self.kit = spice.kit_cells(netlist, ["sg13g2_buf_1"])
        self.probed = os.path.join(work, "qvco_probed.spice")
        with open(self.probed, "w") as copy:
            copy.write(tuning.probe_cell(cells, CORE, TANK))
        self.mmd_lines = "\n".join(instance(cells, "mmd_dummy", f"xdummy{side}", nets)
                                   for side, nets in MMD_DUMMY_NETS.items())
        self.mixers = "\n".join(MIXER.format(side=side) for side in ("i", "q"))
        self.devices = tuning.thin_oxide_devices(cells, "qvco", "xvco", QVCO_NETS)
        self.varactors = tuning.varactors(cells, "qvco", "xvco", QVCO_NETS, "vtune")
        self.nets = sorted({net for _, terminals in self.devices for net in terminals.values()} - {"0"})
        self.columns = OUTPUTS + list(PROBES.values())
        self.columns += [tuning.vector(net) for net in self.nets if tuning.vector(net) not in self.columns]
        self.curves = None

    def write(self, name, code, vtune, kick, step, stop, header=None):
        deck_path = os.path.join(self.work, f"qvco_{name}.sp")
        data_path = os.path.join(self.work, f"qvco_{name}.txt")
        first, second = KICK_START_PS, KICK_START_PS + QUARTER_PS
        t_i, t_q = (first, second) if kick == "i" else (second, first)
        levels = {"en": 1, "bank0": code & 1, "bank1": code >> 1 & 1, "bank2": code >> 2 & 1}
        with open(deck_path, "w") as deck:
            deck.write(DECK.format(
                header=header or self.header, netlist=self.probed, kit_cells=self.kit, controls=control_lines(levels),
                vtune=vtune, mmd_lines=self.mmd_lines, mixers=self.mixers, kick=KICK_MA, t_i=t_i, t_q=t_q,
                step=step, stop=stop, data=data_path, vectors=" ".join(self.columns)))
        run_ngspice(deck_path, os.path.join(self.work, f"qvco_{name}.log"))
        return data_path

    def attempt(self, code, vtune, kick, steps, cycles, header=None, prefix=""):
        name = f"{prefix}code{code}_{vtune:.4f}_{kick}_{steps}_{cycles}"
        step = 1 / (steps * step_bound_ghz(code) * 1e9)
        stop = run_length(cycles)
        data_path = self.write(name, code, vtune, kick, step, stop, header)
        result = measure(data_path, self.columns, stop, step, self.vdd)
        if 1 / (result["f_ghz"] * 1e9 * step) < steps:
            raise BenchError(f"{name} ran at {result['f_ghz']:.4f} GHz, above the step bound of its code")
        return result, result["swing"], result["mode"] == 1

    def settled_run(self, code, vtune, kick, steps, header=None, prefix=""):
        result, swing, cycles, tries = settle.until_settled(
            lambda cycles: self.attempt(code, vtune, kick, steps, cycles, header, prefix), SETTLE_CYCLES[kick])
        del result["swing"]
        row = {"code": code, "vtune": vtune, "kick": kick, "steps": steps, "settle_cycles": cycles, "tries": tries,
               "settled": swing.settled, "swing_v": swing.volts, "swing_change": swing.change, **result}
        return row, swing

    def run(self, code, vtune, kick, steps):
        row, _ = self.settled_run(code, vtune, kick, steps)
        if row["settled"]:
            waves = row.pop("waves")
            row.update(terminal_stress(waves, self.devices))
            row["c_vtune_pf"] = self.vtune_capacitance(waves) * 1e12
        else:
            del row["waves"]
        return row

    def crossing_run(self, code, vtune, kick, steps, header, prefix):
        row, _ = self.settled_run(code, vtune, kick, steps, header, prefix)
        del row["waves"]
        return row

    def capacitance_curves(self):
        # a slow gate ramp drew tens of ua in the rfmode=1 model, so the c-v comes from .ac
        deck_path = os.path.join(self.work, "varactor_cv.sp")
        data_path = os.path.join(self.work, "varactor_cv.txt")
        kinds, text = cv_deck(self.varactors, self.header, data_path)
        with open(deck_path, "w") as deck:
            deck.write(text)
        run_ngspice(deck_path, os.path.join(self.work, "varactor_cv.log"))
        return read_cv(data_path, kinds)

    def vtune_capacitance(self, waves):
        # at loop rates each well stays at its dc level, so vtune sees the mean of c over the cycle
        if self.curves is None:
            self.curves = self.capacitance_curves()
        nets = {name[2:-1]: wave for name, wave in waves.items() if name.startswith("v(")}
        total = 0.0
        for device, well, model, parameters in self.varactors:
            if well not in nets:
                raise BenchError(f"no record of {well}, the well of {device}")
            total += tuning.mean_capacitance(self.curves[(model, parameters)], nets["vtune"], nets[well])
        return total


def run_length(cycles):
    return (cycles + MEASURE_CYCLES) / F_NOMINAL


def measure(data_path, columns, stop, step, vdd):
    time, waves = spice.read_table(data_path, columns, stop, step)
    v_i = waves["v(ip)"] - waves["v(in)"]
    v_q = waves["v(qp)"] - waves["v(qn)"]

    start = stop - MEASURE_CYCLES / F_NOMINAL
    window = time >= start
    i_edges = crossings(time[window], v_i[window], 0.0, "rise")
    q_edges = crossings(time[window], v_q[window], 0.0, "rise")
    if min(i_edges.size, q_edges.size) < MEASURE_CYCLES * 0.8:
        raise BenchError(f"{data_path}: the oscillator is not running "
                         f"({i_edges.size} I and {q_edges.size} Q edges)")
    swing = settle.window_swing(time, v_i, v_q, start, stop, step)

    ratios = {}
    if all(column in waves for column in PROBES.values()):
        for core in CORES:
            edges = i_edges if core == "i" else q_edges
            means = {pair: sum(tuning.whole_cycle_mean(time[window], waves[PROBES[core, pair, node]][window], edges)
                               for node in TANK) for pair in tuning.PAIRS}
            ratios[core] = tuning.coupling_ratio(means)

    return {
        "f_ghz": frequency_from_crossings(i_edges) / 1e9,
        "m_i": ratios.get("i"),
        "m_q": ratios.get("q"),
        "lead_deg": phase_lead_deg(i_edges, q_edges),
        "mode": quadrature_mode(i_edges, q_edges),
        "amp_v": (v_i[window].max() - v_i[window].min()) / 2,
        "swing": swing,
        "power_mw": -np.mean(waves["i(vvco)"][window]) * vdd * 1e3,
        "waves": {name: wave[window] for name, wave in waves.items()},
    }


def terminal_stress(waves, devices):
    nets = {name[2:-1]: wave for name, wave in waves.items() if name.startswith("v(")}
    volts, device, pair = tuning.worst_terminal(devices, nets)
    return {"terminal_v": volts, "terminal_device": device, "terminal_pair": "-".join(pair)}


def cold_header(text):
    """The corner's header with its temperature and supply replaced by those of the slow, cold crossing."""
    return spice.crossing_header(text, COLD_TEMP, COLD_VDD)


def cold_schedule(low, high):
    return [(code, vtune, kick) for code, vtune in ((CODES[-1], low), (CODES[0], high)) for kick in "iq"]


def run_label(row):
    return f"code {row['code']} at {row['vtune']} V from the {row['kick']} kick"


def swing_text(row):
    state = "settled" if row["settled"] else "not settled"
    return (f"{state} at {row['swing_v']:.4f} V, changing {row['swing_change'] * 100:+.2f}% across the window, "
            f"after {row['settle_cycles']} cycles of settling in {row['tries']} runs")


def settle_figures(rows):
    unsettled = [r for r in rows if not r["settled"]]
    if unsettled:
        raise BenchError(f"{len(unsettled)} runs did not reach a settled swing of at least {settle.SWING_FLOOR_V} V "
                         f"within {settle.SETTLE_CAP_CYCLES} cycles: "
                         + "; ".join(f"{run_label(r)}, {r['steps']} steps, {swing_text(r)}" for r in unsettled))
    least = min(rows, key=lambda r: r["swing_v"])
    longer = [r for r in rows if r["tries"] > 1]
    lines = [f"swing_min_v = {least['swing_v']:.4f}",
             f"reruns = {sum(r['tries'] - 1 for r in rows)}",
             f"settle_cycles_max = {max(r['settle_cycles'] for r in rows)}",
             f"note: least swing {run_label(least)}, {least['steps']} steps, {swing_text(least)}"]
    lines += [f"note: went on: {run_label(r)}, {r['steps']} steps, {swing_text(r)}" for r in longer]
    return lines


def cold_figures(rows, low, high):
    """Figures of the slow, cold case. Coupling ratios come only from settled runs, the swing and the mode
    from every run, so a run that did not settle fails the swing row rather than the bench."""
    if not rows:
        raise BenchError("the cold case has no run")
    least = min(rows, key=lambda r: r["swing_v"])
    settled = [r for r in rows if r["settled"]]
    lines = [f"cold_swing_min_v = {least['swing_v']:.4f}",
             f"cold_unsettled_runs = {len(rows) - len(settled)}",
             f"cold_mode_errors = {sum(r['mode'] != 1 for r in rows)}"]
    if settled:
        ratios = [r[key] for r in settled for key in ("m_i", "m_q")]
        lines += [f"cold_coupling_ratio_min = {min(ratios):.4f}", f"cold_coupling_ratio_max = {max(ratios):.4f}"]
    else:
        lines.append("note: no run of the cold case settled, so it gives no coupling ratio")
    lines.append(f"note: cold case at {COLD_TEMP} C and {COLD_VDD} V on the corner's own passives and window "
                 f"({low} to {high} V, from the comparators at the corner's temperature), {COLD_STEPS} steps a cycle")
    for r in rows:
        counted = "" if r["settled"] else ", coupling ratio not counted"
        lines.append(f"note: cold {run_label(r)}: {swing_text(r)}, {r['f_ghz']:.4f} GHz, mode {r['mode']}, "
                     f"m {r['m_i']:.4f} and {r['m_q']:.4f}{counted}")
    return lines


def passives_schedule(end, low, high):
    code, vtune = (CODES[-1], low) if end == "low" else (CODES[0], high)
    return [(code, vtune, kick) for kick in "iq"]


def passives_figures(name, end, rows, window):
    """Figures of a passive crossing: the range end as the worse of its two kicks, given only when both
    runs settled and ended with I leading, so that its row fails otherwise."""
    if len(rows) != 2:
        raise BenchError(f"the {name} case has {len(rows)} runs, not one from each kick")
    low, high = window
    least = min(rows, key=lambda r: r["swing_v"])
    lines = [f"{name}_window_{end}_v = {low if end == 'low' else high:.4f}",
             f"{name}_swing_min_v = {least['swing_v']:.4f}"]
    failed = [r for r in rows if not r["settled"] or r["mode"] != 1]
    if failed:
        lines += [f"note: {name} {run_label(r)} gives no range end: {swing_text(r)}, mode {r['mode']}"
                  for r in failed]
    else:
        edge = max(r["f_ghz"] for r in rows) if end == "low" else min(r["f_ghz"] for r in rows)
        lines.append(f"{name}_f_{end}_ghz = {edge:.5f}")
    for r in rows:
        lines.append(f"note: {name} {run_label(r)}: {swing_text(r)}, {r['f_ghz']:.4f} GHz, mode {r['mode']}, "
                     f"m {r['m_i']:.4f} and {r['m_q']:.4f}")
    return lines


def passives_window(trips, window):
    """The crossing's own comparator trips, moved inward by the corner's mismatch sigmas."""
    return tuning_window(*trips, window["trip_sigma_low_mv"] / 1e3, window["trip_sigma_high_mv"] / 1e3)


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def write_rows(path, rows):
    fields = list(dict.fromkeys(key for row in rows for key in row))
    with open(path, "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=fields, restval="")
        writer.writeheader()
        writer.writerows(rows)


def mismatch_header(text, seed):
    lines, found = [], set()
    for line in text.splitlines():
        library = re.match(r"(\.lib\s+\S*?(corner\w+\.lib)\s+)(\w+)\s*$", line, re.I)
        if library and library[2] in MISMATCH_LIBRARIES:
            section = library[3] if library[3].endswith("_mismatch") else library[3] + "_mismatch"
            line = library[1] + section
            found.add(library[2])
        lines.append(re.sub(r"(?i)\bseed\s*=\s*\d+", f"seed={seed}", line))
    if found != set(MISMATCH_LIBRARIES):
        missing = ", ".join(sorted(set(MISMATCH_LIBRARIES) - found))
        raise BenchError(f"the corner header has no section from {missing}")
    if not any(re.search(r"(?i)\bseed\s*=", line) for line in lines):
        lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def read_sweep(path, start, stop):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 4 or table.shape[0] < 2:
        raise BenchError(f"{path} has shape {table.shape}, not two columns of sweep and flag")
    sweep = table[:, 0]
    if not np.array_equal(sweep, table[:, 2]):
        raise BenchError(f"{path}: the two flags were not written against the same sweep")
    steps = np.diff(sweep) * np.sign(stop - start)
    if not np.all(steps > 0) or not np.allclose([sweep[0], sweep[-1]], [start, stop], atol=1e-6):
        raise BenchError(f"{path} sweeps {sweep[0]:.4f} to {sweep[-1]:.4f} V, not {start:.4f} to {stop:.4f} V")
    return sweep, table[:, 1], table[:, 3]


def trip_point(sweep, flag, vdd, edge):
    # edge is the flag's direction as vtune rises, whichever way the sweep ran
    sweep, flag = np.asarray(sweep, dtype=float), np.asarray(flag, dtype=float)
    if sweep.size > 1 and sweep[0] > sweep[-1]:
        sweep, flag = sweep[::-1], flag[::-1]
    other = {"rise": "fall", "fall": "rise"}[edge]
    try:
        wanted = crossings(sweep, flag, vdd / 2, edge)
        unwanted = crossings(sweep, flag, vdd / 2, other)
    except ValueError as error:
        raise BenchError(f"comparator sweep: {error}")
    if wanted.size != 1 or unwanted.size:
        raise BenchError(f"the flag crosses vdd/2 {wanted.size} times on the {edge} and {unwanted.size} times "
                         f"on the {other} as vtune rises, not once on the {edge}")
    return float(wanted[0])


def comparator_trips(sweep, vdd):
    vtune, low_flag, high_flag = sweep
    low = trip_point(vtune, low_flag, vdd, "fall")
    high = trip_point(vtune, high_flag, vdd, "rise")
    if low >= high:
        raise BenchError(f"vt_low trips at {low:.4f} V, not below vt_high at {high:.4f} V")
    return low, high


def trip_sigma(trips):
    trips = np.asarray(trips, dtype=float)
    if trips.size != len(MISMATCH_SEEDS) or not np.all(np.isfinite(trips)):
        raise BenchError(f"{trips.size} mismatch trip points, not {len(MISMATCH_SEEDS)} finite ones")
    if np.ptp(trips) == 0:
        raise BenchError("every mismatch sample trips at the same point, so mismatch did not act")
    return float(np.std(trips, ddof=1))


def tuning_window(low_trip, high_trip, low_sigma, high_sigma):
    # ends rounded inward to 0.1 mV
    low = math.ceil(round((low_trip + WINDOW_SIGMAS * low_sigma) * 1e4, 6)) / 1e4
    high = math.floor(round((high_trip - WINDOW_SIGMAS * high_sigma) * 1e4, 6)) / 1e4
    if low >= high:
        raise BenchError(f"the window closes: {low:.4f} V to {high:.4f} V")
    return low, high


def window_figures(corner, samples):
    low_trip, high_trip = corner
    low_sigma = trip_sigma([low for low, _ in samples])
    high_sigma = trip_sigma([high for _, high in samples])
    low, high = tuning_window(low_trip, high_trip, low_sigma, high_sigma)
    return {"trip_low_v": low_trip, "trip_high_v": high_trip, "trip_sigma_low_mv": low_sigma * 1e3,
            "trip_sigma_high_mv": high_sigma * 1e3, "window_low_v": low, "window_high_v": high}


class Window:
    def __init__(self, header, netlist, work, vdd):
        self.header, self.netlist, self.work, self.vdd = header, netlist, work, vdd
        cells = open(netlist).read()
        for name in ("lf", "bias"):
            if not subckt_defined(cells, name):
                raise BenchError(f"cell {name} is missing from the netlist")

    def trips(self, name, header):
        deck_path = os.path.join(self.work, f"window_{name}.sp")
        data_path = os.path.join(self.work, f"window_{name}.txt")
        top = round(self.vdd - SWEEP_END, 4)
        with open(deck_path, "w") as deck:
            deck.write(WINDOW_DECK.format(header=header, netlist=self.netlist, bottom=SWEEP_END, top=top,
                                          step=SWEEP_STEP, data=data_path))
        run_ngspice(deck_path, os.path.join(self.work, f"window_{name}.log"), SWEEP_FAILURES)
        return comparator_trips(read_sweep(data_path, SWEEP_END, top), self.vdd)

    def measure(self):
        low_trip, high_trip = self.trips("corner", self.header)

        # fixed seeds, each its own run, because ngspice draws agauss once at parse time
        samples = []
        corner_header = open(self.header).read()
        for seed in MISMATCH_SEEDS:
            header = os.path.join(self.work, f"window_seed{seed}.spice")
            open(header, "w").write(mismatch_header(corner_header, seed))
            samples.append((seed, *self.trips(f"seed{seed}", header)))
        with open(os.path.join(self.work, "qvco_window.csv"), "w", newline="") as table:
            writer = csv.writer(table)
            writer.writerow(["seed", "low_trip_v", "high_trip_v"])
            writer.writerows(samples)

        return window_figures((low_trip, high_trip), [(low, high) for _, low, high in samples])


def band_edges(rows, low, high):
    # worst of the two kicks at each edge, at 200 steps a cycle at the range ends
    bottom, top = {}, {}
    for code in CODES:
        low_steps = 200 if code == CODES[-1] else 50
        high_steps = 200 if code == CODES[0] else 50
        lows = [r["f_ghz"] for r in rows if (r["code"], r["vtune"], r["steps"]) == (code, low, low_steps)]
        highs = [r["f_ghz"] for r in rows if (r["code"], r["vtune"], r["steps"]) == (code, high, high_steps)]
        if len(lows) != 2 or len(highs) != 2:
            raise BenchError(f"code {code} has {len(lows)} runs at {low} V and {len(highs)} at {high} V, not 2 each")
        bottom[code], top[code] = max(lows), min(highs)
    return bottom, top


def overlap_mhz(bottom, top):
    # band k + 1 is the lower one, so its top must reach the bottom of band k
    return min(top[c + 1] - bottom[c] for c in CODES[:-1]) * 1e3


def gain_points(low, high):
    return [round(low + (high - low) * k / (GAIN_POINTS - 1), 4) for k in range(GAIN_POINTS)]


def gain_table(rows, points):
    # local gain in MHz/V from the i-kick runs at 50 steps a cycle
    table = {}
    for code in CODES:
        found = {r["vtune"]: r["f_ghz"] for r in rows if r["code"] == code and r["kick"] == "i" and r["steps"] == 50}
        missing = [v for v in points if v not in found]
        if missing:
            raise BenchError(f"code {code} has no run at {missing} V for its local gain")
        _, gains = tuning.local_gains(points, [found[v] * 1e3 for v in points])
        table[code] = gains
    return table


def schedule(low, high):
    runs = []
    for code in CODES:
        for vtune in gain_points(low, high):
            runs.append((code, vtune, "i", 50))
            range_end = (code == CODES[-1] and vtune == low) or (code == CODES[0] and vtune == high)
            if vtune in (low, high) and not range_end:
                runs.append((code, vtune, "q", 50))
        runs += [(CODES[-1], low, kick, 200) for kick in "iq"] if code == CODES[-1] else []
        runs += [(CODES[0], high, kick, 200) for kick in "iq"] if code == CODES[0] else []
    return runs


def middle_capacitance(rows, points):
    # pF at the window middle, halfway between the two central gain points of each band
    if len(points) % 2:
        raise BenchError(f"{len(points)} gain points have a point, not a span, at the window middle")
    centre = points[len(points) // 2 - 1:len(points) // 2 + 1]
    table = {}
    for code in CODES:
        found = {r["vtune"]: r["c_vtune_pf"] for r in rows if r["code"] == code and r["kick"] == "i" and r["steps"] == 50}
        missing = [v for v in centre if v not in found]
        if missing:
            raise BenchError(f"code {code} has no run at {missing} V for its capacitance")
        table[code] = (found[centre[0]] + found[centre[1]]) / 2
    return table


def main():
    corner = spice.corner()
    work, vdd = str(corner.folder), corner.vdd

    bench = Testbench(corner.header, corner.netlist, work, vdd)
    window = Window(corner.header, corner.netlist, work, vdd).measure()
    for name, value in window.items():
        print(f"{name} = {value:.5f}")
    low, high = window["window_low_v"], window["window_high_v"]

    # QVCO_JOBS = 2 runs two ngspice processes at once while designing; signoff runs one
    jobs = int(os.environ.get("QVCO_JOBS", "1"))
    bench.curves = bench.capacitance_curves()
    with ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(lambda run: bench.run(*run), schedule(low, high)))
    write_rows(os.path.join(work, "qvco_tuning.csv"), rows)
    settled = settle_figures(rows)

    points = gain_points(low, high)
    bottom, top = band_edges(rows, low, high)
    overlap = overlap_mhz(bottom, top)
    kvco = np.mean([(top[c] - bottom[c]) * 1e3 / (high - low) for c in (3, 4)])
    gains = gain_table(rows, points)
    spread, spread_code = tuning.gain_spread(gains, GAIN_POINTS)
    every_gain = np.concatenate(list(gains.values()))
    capacitance = middle_capacitance(rows, points)
    with open(os.path.join(work, "qvco_gain.csv"), "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["code"] + [f"{span}_mhz_v" for span in GAIN_SPANS] + ["c_vtune_middle_pf"])
        writer.writerows([code] + [f"{g:.2f}" for g in gains[code]] + [f"{capacitance[code]:.4f}"] for code in CODES)

    unmeasured = [r for r in rows if r["m_i"] is None or r["m_q"] is None]
    if unmeasured:
        raise BenchError(f"{len(unmeasured)} runs recorded no pair currents")
    ratios = [r[key] for r in rows for key in ("m_i", "m_q")]
    worst = max(rows, key=lambda r: r["terminal_v"])
    mode_errors = sum(r["mode"] != 1 for r in rows)
    middle = GAIN_SPANS.index("mid")

    print(f"f_low_ghz = {bottom[CODES[-1]]:.5f}")
    print(f"f_high_ghz = {top[CODES[0]]:.5f}")
    print(f"overlap_mhz = {overlap:.2f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")
    print(f"gain_spread = {spread:.4f}")
    print(f"kvco_min_mhz_v = {every_gain.min():.1f}")
    print(f"kvco_max_mhz_v = {every_gain.max():.1f}")
    print(f"c_vtune_pf = {max(capacitance.values()):.4f}")
    print(f"worst_terminal_v = {worst['terminal_v']:.4f}")
    print(f"oxide_ratio = {worst['terminal_v'] / vdd:.4f}")
    print(f"mode_errors = {mode_errors}")
    print(f"coupling_ratio_min = {min(ratios):.4f}")
    print(f"coupling_ratio_max = {max(ratios):.4f}")
    print(f"power_mw = {max(r['power_mw'] for r in rows):.3f}")
    for line in settled:
        print(line)
    for c in CODES:
        print(f"f_code{c}_low_ghz = {bottom[c]:.5f}")
        print(f"f_code{c}_high_ghz = {top[c]:.5f}")
    for c in CODES:
        print(f"kvco_band{c}_mhz_per_v = {gains[c][middle]:.1f}")
    for c in CODES:
        print(f"c_vtune_band{c}_pf = {capacitance[c]:.4f}")
    print(f"note: local gain between neighbours of {GAIN_POINTS} vtune points a band "
          f"({', '.join(map(str, points))} V), I kick, 50 steps a cycle; kvco_band is the middle span, "
          f"and the widest spread is in band {spread_code}")
    print("note: c_vtune is the varactors' gate capacitance averaged over the cycle with each well at its "
          "recorded waveform, from an .ac c-v of the device, largest over the bands at the window middle; "
          "wire and the filter's own capacitors are not included")
    print("note: coupling_ratio is the coupling pair's mean current over the sum of the PMOS pair's and the NMOS "
          "cross pair's, both sides, each core and every run, over the measured cycles")
    print(f"note: worst terminal voltage {worst['terminal_v']:.4f} V across {worst['terminal_device']} "
          f"({worst['terminal_pair']}), code {worst['code']} at {worst['vtune']} V, {worst['kick']} kick, "
          f"over the {MEASURE_CYCLES} measured cycles of every run and {len(bench.devices)} thin-oxide devices")

    # the crossing's rows read these figures at this corner alone, so a run that does not settle
    # here fails its rows and leaves the corner's own figures standing
    if corner.name == COLD_CORNER:
        header = os.path.join(work, "qvco_cold_header.spice")
        with open(header, "w") as text:
            text.write(cold_header(open(corner.header).read()))
        start = cpu_seconds()
        with ThreadPoolExecutor(jobs) as pool:
            cold = list(pool.map(lambda run: bench.crossing_run(*run, COLD_STEPS, header, "cold_"),
                                 cold_schedule(low, high)))
        write_rows(os.path.join(work, "qvco_cold.csv"), cold)
        for line in cold_figures(cold, low, high):
            print(line)
        print(f"cold_cpu_minutes = {(cpu_seconds() - start) / 60:.1f}")

    if corner.name in PASSIVE_CASES:
        name, passives, end, case_temp, case_vdd = PASSIVE_CASES[corner.name]
        header = os.path.join(work, f"qvco_{name}_header.spice")
        with open(header, "w") as text:
            text.write(spice.crossing_header(open(corner.header).read(), case_temp, case_vdd, passives))
        start = cpu_seconds()
        trips = Window(corner.header, corner.netlist, work, case_vdd).trips(name, header)
        case_window = passives_window(trips, window)
        with ThreadPoolExecutor(jobs) as pool:
            case = list(pool.map(lambda run: bench.crossing_run(*run, PASSIVE_STEPS, header, f"{name}_"),
                                 passives_schedule(end, *case_window)))
        write_rows(os.path.join(work, f"qvco_{name}.csv"), case)
        print(f"{name}_trip_low_v = {trips[0]:.5f}")
        print(f"{name}_trip_high_v = {trips[1]:.5f}")
        for line in passives_figures(name, end, case, case_window):
            print(line)
        print(f"note: {name} case at {case_temp:g} C and {case_vdd:g} V with rppd, cap_cmim and hbt at "
              f"{passives}, window from the crossing's comparator trips and the corner's mismatch sigmas, "
              f"{PASSIVE_STEPS} steps a cycle")
        print(f"{name}_cpu_minutes = {(cpu_seconds() - start) / 60:.1f}")
    print(f"cpu_minutes = {cpu_seconds() / 60:.1f}")

    if mode_errors:
        wrong = ", ".join(f"code {r['code']} at {r['vtune']} V from the {r['kick']} kick"
                          for r in rows if r["mode"] != 1)
        raise BenchError(f"{mode_errors} runs did not end with I leading: {wrong}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"qvco bench: {error}", file=sys.stderr)
        sys.exit(1)
