#!/usr/bin/env python3
import argparse
import csv
import math
import os
import re
import resource
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lib import measure, pnoise, settle, spice  # noqa: E402


# nodes of the bench, core-relative names resolve through the qvco and qvco_core subcircuits
CORE = "xvco.xcorei"
MIRROR = "xvco.xcoreq"
KICKS = {
    # name: (node, charge in C, fitted kicks in the transient)
    "tank": ("ip", 20e-15, 12),
    "tail": (f"{CORE}.tail", 10e-15, 12),
    "gate": (f"{CORE}.gcp", 2e-15, 10),
}
# check kicks of each group, at twice its charge and after its fitted kicks
CHECK_KICKS = 3
CHECK_SCALE = 2
# node of each sensitivity on the core's own names, with the half-cycle twin of each tank-side node
NODE_SENSITIVITY = {"p": ("tank", 0.0), "n": ("tank", 0.5), "gcp": ("gate", 0.0), "gcn": ("gate", 0.5),
                    "tail": ("tail", 0.0), "cp": ("tank", -0.25), "cn": ("tank", 0.25),
                    "vvarp": ("tank", 0.0), "vvarn": ("tank", 0.5)}
# nodes coupled to the tank through a capacitor pass only the noise near the carrier's harmonics
HIGH_PASS = {"vvarp", "vvarn"}
SUPPLY_NODES = {"vdd", "vss", "0"}

# low-frequency nodes that move the frequency directly: family, source group, probed node, members on
# the core's names (both cores carry them) or top-level names, and the probe current. vvar, vvar_ref,
# vbtail and the bank off levels reach the frequency only through these, so their noise is counted
# in the members' .noise and named by device in the source breakdown.
# probe sizes: about 3 mV on vtune, 10 mV on the tail gate, 200 mV on a bank end and 10 mV on a varactor
# well. Half these currents gave the same sensitivities within 0.1% at ss.
VTUNE_GROUP = pnoise.VTUNE_GROUP
LOW_FREQUENCY = [
    ("vtune", VTUNE_GROUP, "vtune", ["vtune"], 10e-6),
    ("tail_gate", "tail bias", f"{CORE}.tg1", ["core:tg1", "core:tg2"], 10e-6),
    ("bank0", "bank switch ends", f"{CORE}.x0", ["core:x0", "core:y0"], 40e-6),
    ("bank1", "bank switch ends", f"{CORE}.x1", ["core:x1", "core:y1"], 40e-6),
    ("bank2", "bank switch ends", f"{CORE}.x2", ["core:x2", "core:y2"], 40e-6),
    ("varactor_bias", "varactor bias", f"{CORE}.vvarp", ["core:vvarp", "core:vvarn"], 20e-6),
]
# the varactors tie vtune to the wells by capacitance, which .noise carries too, so each of the two
# families' K also acts in the other's window. Every other response in a window, such as the wells'
# and bank ends' mean shift when the tail current moves the swing, belongs to the probed family.
COUPLED = [{"vtune", "varactor_bias"}]

# source groups by instance name in qvco_core
GROUPS = [
    (r"^xp[pn]\d", "cross-coupled pairs"),
    (r"^xn[pn]\d", "cross-coupled pairs"),
    (r"^xc[pn]\d", "coupling pair"),
    (r"^xrc[pn]", "coupling pair"),
    (r"^x(t|off|rb)\d", "tails"),
    (r"^x(v|rv|cv)", "varactors and their feeds"),
    (r"^x(sw|rx|ry|cb)", "bank switches"),
]
SOURCE_GROUPS = ["tank and coil loss", "cross-coupled pairs", "coupling pair", "tails", "varactors and their feeds",
                 "bank switches", "tail bias", "varactor bias", "bank switch ends", VTUNE_GROUP]

OFFSETS_HZ = np.logspace(4, math.log10(20e6), 25)
SNAPSHOTS = 16
BOLTZMANN = 1.380649e-23


# netlist reading

@dataclass
class Device:
    name: str
    kind: str
    nodes: list
    parameters: str
    count: int = 1
    group: str = ""


def subckt_body(text, name):
    found = re.search(rf"^\s*\.subckt\s+{name}\s+(.*?)$(.*?)^\s*\.ends", text, re.I | re.M | re.S)
    if not found:
        raise pnoise.PhaseNoiseError(f"subcircuit {name} is not in the netlist")
    ports = found.group(1).split()
    lines = []
    for line in found.group(2).splitlines():
        line = line.split("$")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return [port for port in ports if "=" not in port], lines


def group_of(name):
    for pattern, group in GROUPS:
        if re.match(pattern, name, re.I):
            return group
    return ""


def core_devices(netlist_text):
    """Transistors and rppd resistors of qvco_core with a channel between two different nodes."""
    _, lines = subckt_body(netlist_text, "qvco_core")
    found = {}
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((word for word in words[1:] if word in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd")), None)
        if model is None:
            continue
        index = words.index(model)
        nodes = words[1:index]
        parameters = " ".join(words[index + 1:])
        if model == "rppd":
            nodes = nodes[:2]
        elif len(nodes) != 4:
            raise pnoise.PhaseNoiseError(f"{words[0]} has {len(nodes)} terminals")
        channel = (nodes[0], nodes[-2] if model != "rppd" else nodes[1])
        if channel[0] == channel[1]:
            continue
        key = (model, tuple(nodes), parameters)
        if key in found:
            found[key].count += 1
        else:
            found[key] = Device(words[0], model, nodes, parameters, 1, group_of(words[0]))
    if not found:
        raise pnoise.PhaseNoiseError("qvco_core holds no transistor or resistor")
    return list(found.values())


def core_nets(netlist_text, instance_line):
    """Bench name of every net of the I core, through the qvco and qvco_core port lists."""
    qvco_ports, qvco_lines = subckt_body(netlist_text, "qvco")
    core_ports, _ = subckt_body(netlist_text, "qvco_core")
    bench = instance_line.split()[1:-1]
    if len(bench) != len(qvco_ports):
        raise pnoise.PhaseNoiseError("the bench's qvco instance does not match the subcircuit's ports")
    top = dict(zip(qvco_ports, bench))
    core = next((line for line in qvco_lines if line.split()[0].lower() == CORE.split(".")[1]), None)
    if core is None:
        raise pnoise.PhaseNoiseError(f"qvco has no instance {CORE.split('.')[1]}")
    words = core.split()[1:-1]
    nets = {}
    for port, net in zip(core_ports, words):
        nets[port] = top.get(net, f"xvco.{net}")
    return nets


def coil_loss(netlist_text):
    """Series resistance and inductance of each half winding of the coil."""
    _, lines = subckt_body(netlist_text, "coil")
    resistors = [spice_value(line.split()[3]) for line in lines if line[0] in "rR"]
    inductors = [spice_value(line.split()[3]) for line in lines if line[0] in "lL"]
    if len(resistors) != 2 or len(inductors) != 2:
        raise pnoise.PhaseNoiseError("the coil model is not two windings, each an inductor and a resistor")
    return resistors, inductors


def spice_value(text):
    found = re.match(r"^([-+0-9.eE]+)(meg|[fpnumk])?", text, re.I)
    if not found:
        raise pnoise.PhaseNoiseError(f"{text} is not a value")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(found.group(1)) * scale[found.group(2).lower() if found.group(2) else None]


# decks

# the dc operating point stalls in the bandgap's npn13g2 models at ss with the qvco at m near 0.55 and the
# balanced mmd latches, through gmin and source stepping alike, with a 1 tohm shunt on every node. a 1 gohm
# shunt lets source stepping finish. its current noise, 4.6 fa/rthz at 105 c, is 36.8 db under that of the
# largest resistor in the qvco and the bias block (211 kohm), and its dc current at most about 1 na.
# every deck of the bench takes the same shunt, so the transients and the .noise runs share one point.
OPTIONS = ".options method=trap rshunt=1e9"
# KLU gives wrong .noise results here, so every noise deck asks for Sparse
NOISE_OPTIONS = ".options sparse rshunt=1e9"
STEPS_PER_CYCLE = 50
SETTLE_CYCLES = 20
# a kick's phase keeps relaxing for about 12 cycles at ss (quadrature and amplitude modes), so each shift
# is read over the last cycles before the next kick. The next kick can come 9 cycles on, and the window
# from 7 cycles to a third of a cycle before it always holds a crossing.
KICK_SPACING = 10
KICK_SETTLE = 7
# cycles of the free run over which its swing must hold
SWING_WINDOW = 12
# each probe is a current of one sign and then the other, so its window ends with no net charge on the
# slow nodes (vtune, the wells, the off lines, vbtail_f). The edges take a cycle, so the probe does not
# kick the tank.
PROBE_GAP = 6
PROBE_HOLD = 5
PROBE_SLOT = 14
KICK_WIDTH = 10e-12
PERIOD_CYCLES = 4

BENCH = """
vsupply vdd 0 dc {{vdd}} ac 1
xbias vdd 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok bias
rsink_cp ib_cp 0 30k
xlf vdd 0 cpout vtune hold cal {level} vt_low vt_high ib_lf lf
cwflags vt_low 0 5f
cwflags2 vt_high 0 5f
{instance}
xdivi vdd 0 ip in di_p di_n ib_divi div_en div2
xdivq vdd 0 qp qn dq_p dq_n ib_divq div_en div2
{dividers}
xbufi vdd 0 ip in loi_p loi_n ib_bufi buf_en lobuf
xbufq vdd 0 qp qn loq_p loq_n ib_bufq buf_en lobuf
{mixers}
{controls}
"""
QVCO_NETS = {"vdd": "vdd", "vss": "0", "ip": "ip", "in": "in", "qp": "qp", "qn": "qn", "vtune": "vtune",
             "bank0": "bank0", "bank1": "bank1", "bank2": "bank2", "vbtail": "ib_vco", "en": "vco_en"}

# I-leading start, as in the qvco bench
START_KICK = """ikicki in ip pulse(0 15m 100p 10p 10p 10p 1)
ikickq qn qp pulse(0 15m 148p 10p 10p 10p 1)"""


BIAS_OUTPUTS = ("ib_vco", "ib_bufi", "ib_bufq", "ib_divi", "ib_divq", "ib_mmd", "ib_dmy", "ib_cp", "ib_lf")
BIAS_OP = """bias block operating point
.include {header}
.include {netlist}
.options rshunt=1e12
vsupply vdd 0 {{vdd}}
xbias vdd 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok bias
{loads}
.control
op
print all
.endc
.end
"""


def nominal_frequency(band):
    return 5.4e9 - 0.06e9 * band


@dataclass
class Schedule:
    period: float
    kicks: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    probe_start: float = 0.0
    stop: float = 0.0


def schedule(period, families, settle_cycles=SETTLE_CYCLES):
    """Kick times KICK_SPACING cycles apart from settle_cycles on, each at a new point of the cycle (golden-ratio
    steps), then the probes.

    Each kick is (group, time, scale). The check kicks of every group come after all fitted kicks, at
    CHECK_SCALE times the charge, so that their larger steps cannot spill into a fitted kick.
    """
    order = []
    for scale, counts in ((1, {name: count for name, (_, _, count) in KICKS.items()}),
                          (CHECK_SCALE, {name: CHECK_KICKS for name in KICKS})):
        while any(counts.values()):
            for name in KICKS:
                if counts[name]:
                    order.append((name, scale))
                    counts[name] -= 1
    plan = Schedule(period)
    golden = (math.sqrt(5) - 1) / 2
    # fitted kicks take the first golden-ratio steps of their group, and check kicks the next ones
    seen = {(name, kind): 0 for name in KICKS for kind in (True, False)}
    for index, (name, scale) in enumerate(order):
        fitted = scale == 1
        step = seen[name, fitted] + (0 if fitted else KICKS[name][2])
        seen[name, fitted] += 1
        position = (step * golden + list(KICKS).index(name) / len(KICKS)) % 1
        start = (settle_cycles + KICK_SPACING * index + position) * period
        plan.kicks.append((name, start, scale))
    first = settle_cycles + KICK_SPACING * len(order) + PROBE_GAP
    plan.probe_start = first * period
    for index, family in enumerate(families):
        plan.probes.append((family, (first + PROBE_SLOT * index) * period))
    plan.stop = (first + PROBE_SLOT * len(families) + 1) * period
    return plan


def probe_windows(plan, names):
    """Span of the crossings that each family's probe owns, from a cycle before it to a cycle before the next."""
    bounds = [start - plan.period for _, start in plan.probes] + [plan.stop]
    return {name: (bounds[index], bounds[index + 1]) for index, name in enumerate(names)}


def period_of(edges, settle_cycles, cycles):
    """Mean period over the last cycles of a free run, which must hold more than settle_cycles + cycles crossings."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < settle_cycles + cycles + 1:
        raise pnoise.PhaseNoiseError(f"the free-running run gave {edges.size} crossings, fewer than "
                                     f"{settle_cycles + cycles + 1}")
    window = edges[-(cycles + 1):]
    return float((window[-1] - window[0]) / cycles)


def polarity(index):
    """Sign of each kick in the positive run. Kicks of one sign left their net charge on vtune and the
    varactor wells, whose frequency offset then grew across the kicks, so the signs alternate."""
    return 1 if index % 2 == 0 else -1


def pulse(node, start, charge, name):
    level = charge / KICK_WIDTH
    return (f"i{name} 0 {node} pwl(0 0 {start:.6e} 0 {start + KICK_WIDTH / 4:.6e} {level:.6e} "
            f"{start + KICK_WIDTH * 3 / 4:.6e} {level:.6e} {start + KICK_WIDTH:.6e} 0)")


def doublet(node, start, current, period, name):
    """Current into node for PROBE_HOLD cycles and the opposite current for as long, so the net charge is zero."""
    hold = PROBE_HOLD * period
    points = [(0, 0), (start, 0), (start + period, current), (start + hold, current),
              (start + hold + 2 * period, -current), (start + 2 * hold + period, -current),
              (start + 2 * hold + 2 * period, 0)]
    return f"i{name} 0 {node} pwl(" + " ".join(f"{time:.6e} {value:.6e}" for time, value in points) + ")"


class Bench:
    """The QVCO in the bench at one corner, band and vtune, with the decks of the estimate."""

    def __init__(self, corner, band, vtune=None, folder=None):
        self.corner, self.band, self.vtune = corner, band, vtune
        self.folder = Path(folder or corner.folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.text = Path(corner.netlist).read_text()
        for name in ("qvco", "qvco_core", "coil", "div2", "lobuf", "mmd_dummy", "lf", "bias"):
            if not spice.subckt_defined(self.text, name):
                raise pnoise.PhaseNoiseError(f"cell {name} is missing from the netlist")
        from benches.loop import loopdeck
        self.instance = loopdeck.instance(corner.netlist, "qvco", "xvco", QVCO_NETS)
        self.nets = core_nets(self.text, self.instance)
        self.devices = core_devices(self.text)
        missing = [family[2] for family in LOW_FREQUENCY if not self.has_node(family[2])]
        if missing:
            raise pnoise.PhaseNoiseError(f"the qvco has no node {', '.join(missing)} to probe")
        self.families = LOW_FREQUENCY
        self.plan = None
        self.swings = {}
        self.tag = f"band{band}"
        self._nodeset = None

    def has_node(self, node):
        _, lines = subckt_body(self.text, "qvco_core")
        _, top_lines = subckt_body(self.text, "qvco")
        local = node.split(".")[-1]
        words = {word for line in lines for word in line.split()[1:]}
        top_words = {word for line in top_lines for word in line.split()[1:]}
        if node.startswith(CORE):
            return local in words
        return local in top_words or node in ("vtune",)

    def member_nodes(self, members, core=CORE):
        nodes = []
        for member in members:
            if member.startswith("core:"):
                local = member[5:]
                nodes.append(self.nets.get(local, f"{core}.{local}") if core == CORE else f"{core}.{local}")
            else:
                nodes.append(member)
        return nodes

    def header(self):
        return "\n".join([f".include {self.corner.header}", f".include {self.corner.netlist}",
                          spice.kit_cells(self.corner.netlist, ["sg13g2_buf_1"])])

    def body(self):
        from benches.loop import loopdeck
        levels = {"vco_en": 1, "div_en": 1, "buf_en": 1, "hold": 0, "cal": 1,
                  "bank0": self.band & 1, "bank1": (self.band >> 1) & 1, "bank2": (self.band >> 2) & 1}
        level = "vmid"
        extra = ""
        if self.vtune is not None:
            level = "tune_level"
            extra = f"\nvlevel tune_level 0 {self.vtune:.4f}\nrvmid vmid 0 1meg"
        controls = loopdeck.control_lines(levels, {}, names=list(levels))
        # the mmd's counting logic never reaches the tank, so mmd_dummy loads each copy (qvco bench time note)
        dividers = loopdeck.mmd_lines(self.corner.netlist, loopdeck.SHARED_SUPPLY, mmd=False)
        return BENCH.format(level=level, instance=self.instance, dividers=dividers, mixers=loopdeck.MIXERS,
                            controls=controls) + extra + "\n" + self.nodeset()

    def nodeset(self):
        # the whole deck finds no bandgap state from zero at ss and 105 C, so an operating point of the
        # bias block alone seeds its nodes
        if self._nodeset is None:
            loads = "\n".join(f"r{pin} {pin} 0 30k" for pin in BIAS_OUTPUTS)
            deck = self.folder / "bias_op.sp"
            deck.write_text(BIAS_OP.format(header=self.corner.header, netlist=self.corner.netlist, loads=loads))
            text = spice.run(deck, self.folder / "bias_op.log")
            self._nodeset = spice.bias_nodeset(text)
        return self._nodeset

    def saved_nodes(self):
        nodes = ["ip", "in", "qp", "qn"]
        for device in self.devices:
            for node in device.nodes:
                net = self.nets.get(node, f"{CORE}.{node}")
                if net not in ("0", "vdd") and net not in nodes:
                    nodes.append(net)
        for family in self.families:
            for net in self.family_nodes(family):
                if net not in nodes:
                    nodes.append(net)
        return nodes

    def family_nodes(self, family):
        """Every node of a family, the mirror core's included."""
        nodes = self.member_nodes(family[3])
        if any(member.startswith("core:") for member in family[3]):
            nodes += self.member_nodes(family[3], MIRROR)
        return nodes

    def transient_deck(self, sign):
        plan = self.plan
        lines = [f"qvco kicked transient, band {self.band}, sign {sign:+d}", self.header(), OPTIONS, self.body(),
                 START_KICK]
        for index, (name, start, scale) in enumerate(plan.kicks):
            node, charge, _ = KICKS[name]
            lines.append(pulse(node, start, sign * polarity(index) * scale * charge, f"kick{index}"))
        for index, (family, start) in enumerate(plan.probes):
            lines.append(doublet(family[2], start, sign * family[4], plan.period, f"probe{index}"))
        saves = [f"v({node})" for node in self.saved_nodes()]
        time_step = plan.period / STEPS_PER_CYCLE
        data = self.folder / f"pnoise_{self.tag}_{'plus' if sign > 0 else 'minus'}.txt"
        lines += [".save " + " ".join(saves), ".control", "set wr_singlescale",
                  f"tran {time_step:.4e} {plan.stop:.6e} 0 {time_step:.4e}",
                  f"wrdata {data} " + " ".join(saves), ".endc", ".end"]
        return "\n".join(lines) + "\n", data, saves

    def free_running_period(self):
        """Period and settling length of a run without kicks, lengthened until its swing has settled.

        The kicks are placed by the measured period because a band can run a few percent from its
        nominal frequency, and then the golden-ratio steps of a group no longer spread over the cycle.
        """
        def attempt(cycles):
            record = self.free_run(cycles)
            swing = self.swing(record, record[0][-1] - SWING_WINDOW * self.nominal_period(), record[0][-1])
            return record, swing, True

        record, swing, cycles, _ = settle.until_settled(attempt, SETTLE_CYCLES)
        pnoise.require_settled(swing, f"band {self.band}, free run of {cycles} cycles")
        return period_of(self.crossings(record, "ip", "in"), cycles, PERIOD_CYCLES), cycles

    def nominal_period(self):
        return 1 / nominal_frequency(self.band)

    def free_run(self, cycles):
        nominal = self.nominal_period()
        stop = (cycles + PERIOD_CYCLES + 4) * nominal
        time_step = nominal / STEPS_PER_CYCLE
        data = self.folder / f"period_{self.tag}.txt"
        saves = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]
        lines = [f"qvco free-running period, band {self.band}", self.header(), OPTIONS, self.body(), START_KICK,
                 ".save " + " ".join(saves), ".control", "set wr_singlescale",
                 f"tran {time_step:.4e} {stop:.6e} 0 {time_step:.4e}",
                 f"wrdata {data} " + " ".join(saves), ".endc", ".end"]
        deck = self.folder / f"period_{self.tag}.sp"
        deck.write_text("\n".join(lines) + "\n")
        spice.run(deck, self.folder / f"period_{self.tag}.log")
        return spice.read_table(data, saves, stop, time_step)

    def swing(self, record, start, stop):
        time, columns = record
        keep = time <= stop
        return settle.window_swing(time[keep], (columns["v(ip)"] - columns["v(in)"])[keep],
                                   (columns["v(qp)"] - columns["v(qn)"])[keep], start, stop,
                                   self.nominal_period() / STEPS_PER_CYCLE)

    def run_transients(self):
        period, cycles = self.free_running_period()
        self.plan = schedule(period, self.families, cycles)
        records = {}
        for sign in (1, -1):
            text, data, saves = self.transient_deck(sign)
            name = f"pnoise_{self.tag}_{'plus' if sign > 0 else 'minus'}"
            deck = self.folder / f"{name}.sp"
            deck.write_text(text)
            spice.run(deck, self.folder / f"{name}.log")
            time_step = self.plan.period / STEPS_PER_CYCLE
            records[sign] = spice.read_table(data, saves, self.plan.stop, time_step)
            # the kicks are small, so the swing across them must hold as in a settled run
            swing = self.swing(records[sign], self.plan.kicks[0][1], self.plan.probe_start)
            pnoise.require_settled(swing, f"band {self.band}, {name} across the kicks")
            self.swings[sign] = swing
        return records

    def crossings(self, record, positive, negative):
        time, columns = record
        return measure.crossings(time, columns[f"v({positive})"] - columns[f"v({negative})"], 0.0, "rise")

    def isf(self, records):
        plus, minus = records[1], records[-1]
        i_plus, i_minus = self.crossings(plus, "ip", "in"), self.crossings(minus, "ip", "in")
        q_plus, q_minus = self.crossings(plus, "qp", "qn"), self.crossings(minus, "qp", "qn")
        spice.check_count(min(i_plus.size, i_minus.size), int(self.plan.stop / self.plan.period * 0.8),
                          "I crossings", f"band {self.band}")
        times, phase, period = pnoise.common_phase(i_plus, i_minus, q_plus, q_minus)
        names = np.array([name for name, _, _ in self.plan.kicks])
        scales = np.array([scale for _, _, scale in self.plan.kicks])
        kicks = np.array([start for _, start, _ in self.plan.kicks]) + KICK_WIDTH / 2
        charges = np.array([KICKS[name][1] * polarity(index) for index, name in enumerate(names)]) * scales
        positions, shifts = pnoise.kick_response(times, phase, times, kicks, charges, KICK_SETTLE * period,
                                                 self.plan.probe_start)
        result = {"period": period, "times": times, "phase": phase, "kicks": {}}
        for name in KICKS:
            fitted = (names == name) & (scales == 1)
            checks = (names == name) & (scales != 1)
            coefficients, figures = pnoise.checked_fit(f"band {self.band}, {name} kicks", positions[fitted],
                                                       shifts[fitted], positions[checks], shifts[checks])
            result["kicks"][name] = {"positions": positions[fitted], "shifts": shifts[fitted],
                                     "coefficients": coefficients, **figures}
        return result

    def q_max(self, records, period):
        time, columns = records[1]
        resistors, inductors = coil_loss(self.text)
        window = (time > self.plan.kicks[0][1] - 3 * period) & (time < self.plan.kicks[0][1])
        swing = columns["v(ip)"][window]
        capacitance = 2 / ((2 * math.pi / period) ** 2 * sum(inductors))
        return capacitance * (swing.max() - swing.min()) / 2

    def snapshots(self, records, isf):
        """Terminal voltages of the I core over one cycle ending two crossings before the first kick."""
        time, columns = records[1]
        reference = isf["times"]
        before = reference[reference < self.plan.kicks[0][1]]
        if before.size < 3:
            raise pnoise.PhaseNoiseError("too few cycles before the first kick")
        start, stop = before[-3], before[-2]
        instants = start + (stop - start) * np.arange(SNAPSHOTS) / SNAPSHOTS
        voltages = {"0": np.zeros(SNAPSHOTS), "vdd": np.full(SNAPSHOTS, self.corner.vdd)}
        for key, values in columns.items():
            voltages[key[2:-1]] = np.interp(instants, time, values)
        return 2 * math.pi * np.arange(SNAPSHOTS) / SNAPSHOTS, voltages

    def net(self, local):
        return self.nets.get(local, f"{CORE}.{local}")

    def device_noise(self, voltages):
        """Drain (or resistor) noise current density of every device at every snapshot, A^2/Hz."""
        lines = [f"device noise at the cycle's bias points, band {self.band}", f".include {self.corner.header}",
                 NOISE_OPTIONS]
        commands = []
        for index, device in enumerate(self.devices):
            for point in range(SNAPSHOTS):
                tag = f"d{index}s{point}"
                level = {local: voltages[self.net(local)][point] for local in device.nodes}
                if device.kind == "rppd":
                    first, second = device.nodes
                    lines += [f"va{tag} a{tag} 0 dc {level[first] - level[second]:.6f} ac 1",
                              f"x{tag} a{tag} b{tag} 0 rppd {device.parameters}",
                              f"vs{tag} b{tag} 0 0", f"h{tag} o{tag} 0 vs{tag} 1"]
                    source = f"va{tag}"
                else:
                    drain, gate, source_node, bulk = device.nodes
                    lines += [f"vd{tag} n{tag} 0 dc {level[drain]:.6f}", f"vs{tag} n{tag} dd{tag} 0",
                              f"vg{tag} g{tag} 0 dc {level[gate]:.6f} ac 1",
                              f"vsrc{tag} s{tag} 0 dc {level[source_node]:.6f}",
                              f"vb{tag} b{tag} 0 dc {level[bulk]:.6f}",
                              f"x{tag} dd{tag} g{tag} s{tag} b{tag} {device.kind} {device.parameters}",
                              f"h{tag} o{tag} 0 vs{tag} 1"]
                    source = f"vg{tag}"
                commands.append((tag, source))
        control = [".control"]
        for count, (tag, source) in enumerate(commands):
            control += [f"noise v(o{tag}) {source} dec 4 1e4 2e9", f"setplot noise{2 * count + 1}",
                        f"wrdata {self.folder / f'devnoise_{self.tag}_{tag}.txt'} onoise_spectrum"]
        lines += control + [".endc", ".end"]
        deck = self.folder / f"devnoise_{self.tag}.sp"
        deck.write_text("\n".join(lines) + "\n")
        spice.run(deck, self.folder / f"devnoise_{self.tag}.log")
        densities = []
        for index, device in enumerate(self.devices):
            rows = []
            for point in range(SNAPSHOTS):
                frequency, density = pnoise.read_noise(self.folder / f"devnoise_{self.tag}_d{index}s{point}.txt")
                rows.append(density)
            densities.append((frequency, np.array(rows)))
        return densities

    def node_sensitivity(self, local, isf, positions):
        if local in ("vdd", "vss") or self.net(local) in ("0", "vdd"):
            return np.zeros_like(positions)
        if local not in NODE_SENSITIVITY:
            return None
        name, shift = NODE_SENSITIVITY[local]
        return pnoise.fourier_value(isf["kicks"][name]["coefficients"], positions + 2 * math.pi * shift)

    def isf_sources(self, isf, positions, densities):
        """L(fm) of every device of both cores through the ISF, and of the coil loss."""
        by_group = {}
        for device, (frequency, density) in zip(self.devices, densities):
            first = device.nodes[0]
            second = device.nodes[1] if device.kind == "rppd" else device.nodes[2]
            s_first = self.node_sensitivity(first, isf, positions)
            s_second = self.node_sensitivity(second, isf, positions)
            if s_first is None and s_second is None:
                continue
            sensitivity = (s_first if s_first is not None else 0) - (s_second if s_second is not None else 0)
            white = density[:, -1]
            total = np.exp(np.array([np.interp(np.log(OFFSETS_HZ), np.log(frequency), np.log(row))
                                     for row in density]))
            if HIGH_PASS & {first, second}:
                total = np.zeros_like(total)
            noise = 2 * device.count * pnoise.isf_phase_noise(sensitivity, white, total, OFFSETS_HZ)
            by_group[device.group] = by_group.get(device.group, 0) + noise

        resistors, inductors = coil_loss(self.text)
        omega = 2 * math.pi / isf["period"]
        temperature = self.corner.temp + 273.15
        coil = np.zeros_like(OFFSETS_HZ)
        for local, resistance, inductance in zip(("p", "n"), resistors, inductors):
            density = 4 * BOLTZMANN * temperature * resistance / (resistance ** 2 + (omega * inductance) ** 2)
            sensitivity = self.node_sensitivity(local, isf, positions)
            coil += 2 * (np.mean(sensitivity ** 2) - np.mean(sensitivity) ** 2) * density \
                / (2 * (2 * math.pi * OFFSETS_HZ) ** 2)
        by_group["tank and coil loss"] = coil
        return by_group

    def cycle_means(self, record, node):
        time, columns = record
        return pnoise.level_at_crossings(self.crossings(record, "ip", "in"), time, columns[f"v({node})"])

    def frequency_sensitivities(self, records, isf):
        """K of every low-frequency family (Hz/V) with its standard error, from the probes after the kicks.

        A family that the probe does not resolve fails the bench (lib.pnoise.require_resolved).
        """
        times, phase = isf["times"], isf["phase"]
        start = self.plan.probe_start - self.plan.period
        integrals, levels = {}, {}
        # the mirror core's nodes count too, because a probe also moves the levels that both cores share
        for family in self.families:
            total = np.zeros(times.size)
            for node in self.family_nodes(family):
                plus, minus = self.cycle_means(records[1], node), self.cycle_means(records[-1], node)
                if min(plus.size, minus.size) < times.size:
                    raise pnoise.PhaseNoiseError(f"band {self.band}: {node} has fewer cycles than the phase")
                total += (plus[:times.size] - minus[:times.size]) / 2
            level = np.where(times >= start, total, 0.0)
            steps = np.diff(times) * level[1:]
            integrals[family[0]] = np.concatenate(([0.0], np.cumsum(steps)))
            levels[family[0]] = level
        names = [family[0] for family in self.families]
        values, errors, residual = pnoise.sensitivity_fit(times, phase, probe_windows(self.plan, names), integrals,
                                                          levels, COUPLED)
        pnoise.require_resolved(values, errors, f"band {self.band} probes")
        return values, errors, residual

    def low_frequency_noise(self, sensitivities):
        """L(fm) of each group's low-frequency nodes from .noise at the bench's operating point.

        Besides the groups, the chain 'oscillator' holds every node but vtune and 'all' every node, each
        with its correlations. The sources of 'oscillator' and of the vtune group come back by device,
        as frequency noise at 1 MHz (Hz^2/Hz).
        """
        chains = {}
        for family in self.families:
            for node in self.family_nodes(family):
                chains.setdefault(family[1], []).append((node, sensitivities[family[0]]))
        groups = list(chains)
        chains["oscillator"] = [item for group in groups if group != VTUNE_GROUP for item in chains[group]]
        chains["all"] = [item for group in groups for item in chains[group]]
        broken_down = {"oscillator", VTUNE_GROUP}

        lines = [f"low-frequency nodes, band {self.band}", self.header(), NOISE_OPTIONS, self.body()]
        control = [".control", "set filetype=ascii"]
        for count, (group, members) in enumerate(chains.items()):
            if not members:
                continue
            previous = "0"
            for index, (node, sensitivity) in enumerate(members):
                output = f"fm{count}_{index}"
                lines.append(f"efm{count}_{index} {output} {previous} {node} 0 {sensitivity:.6e}")
                previous = output
            summary = " 1" if group in broken_down else ""
            control += [f"noise v({previous}) vsupply dec 5 1e4 2e7{summary}", f"setplot noise{2 * count + 1}",
                        f"wrdata {self.folder / f'lfnoise_{self.tag}_{count}.txt'} onoise_spectrum"]
            if summary:
                control.append(f"write {self.folder / f'lfnoise_{self.tag}_{count}.raw'}")
        lines += control + [".endc", ".end"]
        deck = self.folder / f"lfnoise_{self.tag}.sp"
        deck.write_text("\n".join(lines) + "\n")
        spice.run(deck, self.folder / f"lfnoise_{self.tag}.log")

        result, sources = {}, {}
        for count, group in enumerate(chains):
            if not chains[group]:
                continue
            frequency, density = pnoise.read_noise(self.folder / f"lfnoise_{self.tag}_{count}.txt")
            spectrum = np.exp(np.interp(np.log(OFFSETS_HZ), np.log(frequency), np.log(np.sqrt(density))))
            result[group] = pnoise.fm_phase_noise(spectrum, OFFSETS_HZ)
            if group in broken_down:
                sources[group] = pnoise.noise_sources(pnoise.read_raw(self.folder / f"lfnoise_{self.tag}_{count}.raw"), 1e6)
        return result, sources


@dataclass
class Estimate:
    band: int
    frequency: float
    offsets: np.ndarray
    by_source: dict
    figures: dict
    devices: dict = field(default_factory=dict)


def estimate(corner, band, vtune=None, folder=None):
    """Phase noise of the QVCO by source group (linear, 1/Hz) at one band, with the ISF figures.

    devices holds, for the chains 'oscillator' and the vtune group, L at 1 MHz (linear) of every device
    that feeds the low-frequency nodes, by instance path.
    """
    bench = Bench(corner, band, vtune, folder)
    records = bench.run_transients()
    isf = bench.isf(records)
    positions, voltages = bench.snapshots(records, isf)
    densities = bench.device_noise(voltages)
    by_source = bench.isf_sources(isf, positions, densities)
    sensitivities, errors, probe_residual = bench.frequency_sensitivities(records, isf)
    low, sources = bench.low_frequency_noise(sensitivities)
    for group, noise in low.items():
        if group not in ("oscillator", "all"):
            by_source[group] = by_source.get(group, 0) + noise

    q_max = bench.q_max(records, isf["period"])
    figures = {"f_ghz": 1e-9 / isf["period"], "q_max_fc": q_max * 1e15,
               "settle_cycles": bench.plan.kicks[0][1] / bench.plan.period // 1,
               "kick_swing_v": min(swing.volts for swing in bench.swings.values()),
               "kick_swing_change_percent": 100 * max((swing.change for swing in bench.swings.values()), key=abs)}
    for name, kick in isf["kicks"].items():
        values = pnoise.isf_figures(kick["coefficients"], q_max)
        figures[f"gamma_rms_{name}"] = values["gamma_rms"]
        figures[f"gamma_dc_{name}"] = values["gamma_dc"]
        figures[f"isf_residual_{name}"] = kick["residual"] * q_max
        figures[f"isf_gap_{name}_cycles"] = kick["gap_cycles"]
        figures[f"isf_gain_error_{name}"] = kick["gain_error"]
        figures[f"isf_check_scatter_{name}"] = kick["check_scatter"]
    for name, value in sensitivities.items():
        figures[f"k_{name}_mhz_per_v"] = value / 1e6
        figures[f"k_{name}_error_mhz_per_v"] = errors[name] / 1e6
    figures["probe_residual_mrad"] = probe_residual * 1e3
    for chain in ("oscillator", "all"):
        figures[f"lf_{chain}_correlated_1mhz_dbc"] = pnoise.at_offset(OFFSETS_HZ, low[chain])
    devices = {chain: {name: power / (2 * 1e6 ** 2) for name, power in powers.items()}
               for chain, powers in sources.items()}
    return Estimate(band, 1 / isf["period"], OFFSETS_HZ, by_source, figures, devices)


def vco_phase_noise(corner, band, vtune=None, folder=None, with_vtune=False):
    """Offsets (Hz) and the QVCO's phase noise (dBc/Hz) by source group at a corner, band and vtune.

    corner is a lib.spice.Corner, whose netlist must hold every cell of the pnoise bench. vtune None
    leaves the filter in cal at vmid. The groups add up to the pnoise bench's pn figure. The vtune group
    is the filter's noise, which a loop model counts with the filter, so it is returned only with
    with_vtune. Every figure is an estimate from the impulse sensitivity function and .noise.
    """
    result = estimate(corner, band, vtune, folder)
    return result.offsets, {group: pnoise.dbc(noise) for group, noise in result.by_source.items()
                            if with_vtune or group != VTUNE_GROUP}


BANDS = (0, 7)
PLOT = os.path.join(ROOT, "doc/plots/phase_noise.png")

# figure names of the source groups
SHORT = {
    "tank and coil loss": "tank",
    "cross-coupled pairs": "pairs",
    "coupling pair": "coupling",
    "tails": "tails",
    "varactors and their feeds": "varactors",
    "bank switches": "bank",
    "tail bias": "tail_bias",
    "varactor bias": "varactor_bias",
    "bank switch ends": "bank_ends",
    VTUNE_GROUP: "vtune_filter",
}
DEVICES_SHOWN = 8


def spectrum_rows(corner, result):
    rows = []
    spectra = dict(result.by_source)
    spectra["total"] = pnoise.total(result.by_source)
    for source, noise in spectra.items():
        for offset, value in zip(result.offsets, pnoise.dbc(noise)):
            rows.append({"corner": corner, "band": result.band, "source": source, "offset_hz": f"{offset:.6e}",
                         "dbc_hz": f"{value:.3f}"})
    return rows


def figure_name(path):
    return re.sub(r"\W", "_", path)


def main():
    corner = spice.corner()
    results = {band: estimate(corner, band) for band in BANDS}

    def worst_of(values):
        return values[pnoise.worst(values)]

    at_1mhz = {band: pnoise.at_offset(result.offsets, pnoise.total(result.by_source))
               for band, result in results.items()}
    with_vtune = {band: pnoise.at_offset(result.offsets, pnoise.total(result.by_source, with_vtune=True))
                  for band, result in results.items()}
    vtune = {band: pnoise.at_offset(result.offsets, result.by_source[VTUNE_GROUP])
             for band, result in results.items()}
    worst = pnoise.worst(at_1mhz)
    print(f"pn_1mhz_dbc = {at_1mhz[worst]:.2f}")
    print(f"pn_vtune_filter_dbc = {worst_of(vtune):.2f}")
    print(f"pn_with_vtune_1mhz_dbc = {worst_of(with_vtune):.2f}")
    print(f"worst_band = {worst}")
    for band, result in results.items():
        print(f"pn_band{band}_1mhz_dbc = {at_1mhz[band]:.2f}")
        for group in SOURCE_GROUPS:
            if group in result.by_source:
                value = pnoise.at_offset(result.offsets, result.by_source[group])
                print(f"band{band}_{SHORT[group]}_1mhz_dbc = {value:.2f}")
        for name, value in result.figures.items():
            print(f"band{band}_{name} = {value:.5g}")
        for chain, prefix in (("oscillator", "lf_device"), (VTUNE_GROUP, "vtune_device")):
            shown = sorted(result.devices[chain].items(), key=lambda item: -item[1])[:DEVICES_SHOWN]
            for path, linear in shown:
                print(f"band{band}_{prefix}_{figure_name(path)}_1mhz_dbc = {float(pnoise.dbc(linear)):.2f}")

    with open(corner.folder / "pnoise_spectrum.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=["corner", "band", "source", "offset_hz", "dbc_hz"])
        writer.writeheader()
        for result in results.values():
            writer.writerows(spectrum_rows(corner.name, result))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")
    print("note: phase noise is an estimate from the impulse sensitivity function (charge kicks in a "
          "transient), .noise at the cycle's bias points, and the low-frequency nodes' .noise times their "
          "measured frequency sensitivity; ngspice has no periodic noise analysis")
    print(f"note: pn_1mhz_dbc counts the QVCO's devices, the coil loss, the tail bias from the bias block, "
          f"the varactor bias network and the bank switch ends; vtune is driven by the filter in cal at vmid, "
          f"and its noise, which belongs to the loop, is given apart as pn_vtune_filter_dbc")


def plot(paths, run=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spectra = {}
    for path in paths:
        with open(path) as table:
            for row in csv.DictReader(table):
                key = (row["corner"], int(row["band"]))
                spectra.setdefault(key, {}).setdefault(row["source"], []).append(
                    (float(row["offset_hz"]), float(row["dbc_hz"])))
    if not spectra:
        raise pnoise.PhaseNoiseError("no spectrum to draw")

    # worst corner and band at 1 MHz
    def at_1mhz(key):
        offsets, values = np.array(spectra[key]["total"]).T
        return np.interp(6.0, np.log10(offsets), values)

    key = max(spectra, key=at_1mhz)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for source, points in sorted(spectra[key].items(), key=lambda item: item[0] != "total"):
        offsets, values = np.array(points).T
        style, label = {"linewidth": 1}, source
        if source == "total":
            style, label = {"color": "black", "linewidth": 2}, "total, vtune apart"
        elif source == VTUNE_GROUP:
            style = {"color": "grey", "linewidth": 1, "linestyle": ":"}
        axes.semilogx(offsets, values, label=label, **style)
    axes.axvline(1e6, color="grey", linewidth=0.5)
    axes.axhline(-108, color="red", linewidth=0.5, linestyle="--")
    axes.set_xlim(1e4, 20e6)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    title = f"QVCO phase noise by source, ISF and .noise estimate, {key[0]}, band {key[1]}"
    axes.set_title(title + (f"\n{run}" if run else ""), fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", nargs="+", metavar="CSV", help="draw the worst spectrum of the given bench tables")
    parser.add_argument("--run", help="the run that wrote the tables, named in the plot's title")
    arguments = parser.parse_args()
    try:
        plot(arguments.plot, arguments.run) if arguments.plot else main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"pnoise bench: {error}", file=sys.stderr)
        sys.exit(1)
