#!/usr/bin/env python3
import csv
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lib import spice  # noqa: E402
from lib.measure import crossings, frequency_from_crossings, phase_lead_deg, quadrature_mode  # noqa: E402

CODES = range(8)
F_NOMINAL = 5.25e9
# a q-leading start at ss, band 7, takes about 9 ns to turn and settle
SETTLE_CYCLES = 46
MEASURE_CYCLES = 8
KICK_MA = 15
KICK_START_PS = 100
QUARTER_PS = 48

# tuning window from the filter's comparators
WINDOW_SIGMAS = 3
MISMATCH_SEEDS = range(1, 21)
SWEEP_END = 0.2
SWEEP_STEP = 0.5e-3
MISMATCH_LIBRARIES = ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib")

DECK = """qvco tuning run
.include {header}
.include {netlist}
{extra_cells}
.options method=trap

* supplies, the qvco on its own
vvco vdd_vco 0 {{vdd}}
vloads vdd 0 {{vdd}}

* bias block stand-in
ibvco vdd vbtail 20u
ibdivi vdd vbdivi 20u
ibdivq vdd vbdivq 20u
ibbufi vdd vbbufi 20u
ibbufq vdd vbbufq 20u
ibmmdi vdd vbmmdi 20u
ibmmdq vdd vbmmdq 20u

* controls from the logic
ven enable_in 0 {{vdd}}
xbufen en enable_in vdd 0 sg13g2_buf_1
vbank0 bank0_in 0 {bank0}
xbufb0 bank0 bank0_in vdd 0 sg13g2_buf_1
vbank1 bank1_in 0 {bank1}
xbufb1 bank1 bank1_in vdd 0 sg13g2_buf_1
vbank2 bank2_in 0 {bank2}
xbufb2 bank2 bank2_in vdd 0 sg13g2_buf_1
vtune tune_in 0 {vtune}
rtune tune_in vtune 1k

xvco vdd_vco 0 ip in qp qn vtune bank0 bank1 bank2 vbtail en qvco

* dividers, the q copy into a dummy first cell
xdivi vdd 0 ip in divi_p divi_n vbdivi en div2
xdivq vdd 0 qp qn divq_p divq_n vbdivq en div2
{mmd_loads}

* lo buffers into mixer switching pairs
xbufi vdd 0 ip in loi_p loi_n vbbufi en lobuf
xbufq vdd 0 qp qn loq_p loq_n vbbufq en lobuf
{mixers}

* start kicks
ikicki in ip pulse(0 {kick}m {t_i}p 10p 10p 10p 1)
ikickq qn qp pulse(0 {kick}m {t_q}p 10p 10p 10p 1)

.tran {step:.5g} {stop:.5g} 0 {step:.5g}
.control
run
wrdata {data} v(ip) v(in) v(qp) v(qn) i(vvco)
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

MMD_REAL = """xmmdi vdd 0 divi_p divi_n vbmmdi mmd_dummy
xmmdq vdd 0 divq_p divq_n vbmmdq mmd_dummy"""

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


class Testbench:
    def __init__(self, header, netlist, work, vdd):
        self.header, self.netlist, self.work, self.vdd = header, netlist, work, vdd
        cells = open(netlist).read()
        for name in ("qvco", "coil", "div2", "lobuf", "mmd_dummy"):
            if not subckt_defined(cells, name):
                raise BenchError(f"cell {name} is missing from the netlist")
        self.extra = "" if subckt_defined(cells, "sg13g2_buf_1") else kit_cell("sg13g2_buf_1")
        self.mmd_loads = MMD_REAL
        self.mixers = "\n".join(MIXER.format(side=side) for side in ("i", "q"))
        self.stop = (SETTLE_CYCLES + MEASURE_CYCLES) / F_NOMINAL

    def run(self, code, vtune, kick, steps):
        name = f"code{code}_{vtune:.4f}_{kick}_{steps}"
        deck_path = os.path.join(self.work, f"qvco_{name}.sp")
        data_path = os.path.join(self.work, f"qvco_{name}.txt")
        log_path = os.path.join(self.work, f"qvco_{name}.log")
        step = 1 / (steps * step_bound_ghz(code) * 1e9)
        first, second = KICK_START_PS, KICK_START_PS + QUARTER_PS
        t_i, t_q = (first, second) if kick == "i" else (second, first)
        with open(deck_path, "w") as deck:
            deck.write(DECK.format(
                header=self.header, netlist=self.netlist, extra_cells=self.extra,
                bank0=self.vdd * (code & 1), bank1=self.vdd * (code >> 1 & 1), bank2=self.vdd * (code >> 2 & 1),
                vtune=vtune, mmd_loads=self.mmd_loads, mixers=self.mixers,
                kick=KICK_MA, t_i=t_i, t_q=t_q, step=step, stop=self.stop, data=data_path))

        run_ngspice(deck_path, log_path)

        result = measure(data_path, self.stop, self.vdd)
        if 1 / (result["f_ghz"] * 1e9 * step) < steps:
            raise BenchError(f"{name} ran at {result['f_ghz']:.4f} GHz, above the step bound of its code")
        return {"code": code, "vtune": vtune, "kick": kick, "steps": steps, **result}


def measure(data_path, stop, vdd):
    table = np.loadtxt(data_path, ndmin=2)
    if table.shape[1] != 10:
        raise BenchError(f"{data_path} has {table.shape[1]} columns, not 10")
    t = table[:, 0]
    v_i = table[:, 1] - table[:, 3]
    v_q = table[:, 5] - table[:, 7]
    supply = table[:, 9]

    window = t >= stop - MEASURE_CYCLES / F_NOMINAL
    i_edges = crossings(t[window], v_i[window], 0.0, "rise")
    q_edges = crossings(t[window], v_q[window], 0.0, "rise")
    if min(i_edges.size, q_edges.size) < MEASURE_CYCLES * 0.8:
        raise BenchError(f"{data_path}: the oscillator is not running "
                         f"({i_edges.size} I and {q_edges.size} Q edges)")

    return {
        "f_ghz": frequency_from_crossings(i_edges) / 1e9,
        "lead_deg": phase_lead_deg(i_edges, q_edges),
        "mode": quadrature_mode(i_edges, q_edges),
        "amp_v": (v_i[window].max() - v_i[window].min()) / 2,
        "power_mw": -np.mean(supply[window]) * vdd * 1e3,
    }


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
    # worst of the two kicks at each edge
    bottom, top = {}, {}
    for code in CODES:
        lows = [r["f_ghz"] for r in rows if r["code"] == code and r["vtune"] == low]
        highs = [r["f_ghz"] for r in rows if r["code"] == code and r["vtune"] == high]
        if len(lows) != 2 or len(highs) != 2:
            raise BenchError(f"code {code} has {len(lows)} runs at {low} V and {len(highs)} at {high} V, not 2 each")
        bottom[code], top[code] = max(lows), min(highs)
    return bottom, top


def overlap_mhz(bottom, top):
    # band k + 1 is the lower one, so its top must reach the bottom of band k
    return min(top[c + 1] - bottom[c] for c in CODES[:-1]) * 1e3


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        raise BenchError(f"{missing} is not set")

    bench = Testbench(header, netlist, work, vdd)
    window = Window(header, netlist, work, vdd).measure()
    for name, value in window.items():
        print(f"{name} = {value:.5f}")
    low, high = window["window_low_v"], window["window_high_v"]

    rows = []
    for code in CODES:
        for vtune in (low, high):
            range_end = (code == 7 and vtune == low) or (code == 0 and vtune == high)
            for kick in ("i", "q"):
                rows.append(bench.run(code, vtune, kick, 200 if range_end else 50))

    with open(os.path.join(work, "qvco_tuning.csv"), "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    bottom, top = band_edges(rows, low, high)
    overlap = overlap_mhz(bottom, top)
    kvco = np.mean([(top[c] - bottom[c]) * 1e3 / (high - low) for c in (3, 4)])
    mode_errors = sum(r["mode"] != 1 for r in rows)

    print(f"f_low_ghz = {bottom[7]:.5f}")
    print(f"f_high_ghz = {top[0]:.5f}")
    print(f"overlap_mhz = {overlap:.2f}")
    print(f"kvco_mhz_per_v = {kvco:.1f}")
    print(f"mode_errors = {mode_errors}")
    print(f"power_mw = {max(r['power_mw'] for r in rows):.3f}")
    for c in CODES:
        print(f"f_code{c}_low_ghz = {bottom[c]:.5f}")
        print(f"f_code{c}_high_ghz = {top[c]:.5f}")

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
