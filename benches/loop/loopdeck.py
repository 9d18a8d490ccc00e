"""Decks of the closed loop: the analog blocks, the logic through d_cosim, and the bench around them."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from lib import loop_measure, measure, spice

ROOT = Path(__file__).resolve().parents[2]

F_REF = 160e6
T_REF = 1 / F_REF
IOFF_FRACTION = 3 / 16

# A 1 Tohm shunt on every node lets the operating point converge at ss and 105 C, where the
# bandgap's npn otherwise stops gmin and source stepping in the whole deck. It adds 1 pA at 1 V.
OPTIONS = ".options method=trap rshunt=1e12"

# every logic output enters the analog blocks through a kit buffer
CONTROLS = ["vco_en", "div_en", "buf_en", "mmd_rstn", "pfd_en", "cp_en", "hold", "cal",
            "bank0", "bank1", "bank2", "icp0", "icp1", "ioff0", "ioff1"]

MIXERS = """
* mixer-sized loads on each lo output
xmixip mix_i loi_p mix_cm 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=6.12p pd=36.08u ps=40.16u
xmixin mix_i loi_n mix_cm 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=6.12p pd=36.08u ps=40.16u
xmixqp mix_q loq_p mix_cm 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=6.12p pd=36.08u ps=40.16u
xmixqn mix_q loq_n mix_cm 0 sg13_lv_nmos w=32u l=0.13u ng=8 ad=5.44p as=6.12p pd=36.08u ps=40.16u
rmixi vdd mix_i 200
rmixq vdd mix_q 200
rmixcm mix_cm 0 400
cwloip loi_p 0 50f
cwloin loi_n 0 50f
cwloqp loq_p 0 50f
cwloqn loq_n 0 50f
"""

OSCILLATOR = """
xqvco {qvco} 0 ip in qp qn vtune bank0 bank1 bank2 ib_vco vco_en qvco
xdivi {divi} 0 ip in di_p di_n ib_divi div_en div2
xdivq {divq} 0 qp qn dq_p dq_n ib_divq div_en div2
xbufi {bufi} 0 ip in loi_p loi_n ib_bufi buf_en lobuf
xbufq {bufq} 0 qp qn loq_p loq_n ib_bufq buf_en lobuf
{mmd_lines}
cwfdiv fdiv 0 20f
""" + MIXERS

# nets of the mmd and its dummy by port name, so a change of their port lists needs only these
MMD_NETS = {"vss": "0", "inp": "di_p", "inn": "di_n", "p0": "p0", "p1": "p1", "p2": "p2", "p3": "p3",
            "p4": "p4", "fdiv": "fdiv", "rst_n": "mmd_rstn", "en": "div_en", "vbias": "ib_mmd"}
MMD_DUMMY_NETS = {"vss": "0", "inp": "dq_p", "inn": "dq_n", "en": "div_en", "vbias": "ib_dmy"}

# supply net of each block; the power mode gives every block its own source
BLOCKS = ["qvco", "divi", "divq", "bufi", "bufq", "mmd", "dummy", "pfd", "cp", "lf", "bias", "logic"]
SHARED_SUPPLY = {block: "vdd" for block in BLOCKS}
OWN_SUPPLY = {block: f"vdd_{block}" for block in BLOCKS}


def subckt_ports(netlist, cell):
    text = Path(netlist).read_text()
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*(?:\n\+.*)*)", text, re.I | re.M)
    if not found:
        raise RuntimeError(f"{netlist} defines no subcircuit {cell}")
    words = found.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def instance(netlist, cell, name, nets):
    ports = subckt_ports(netlist, cell)
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise RuntimeError(f"{cell} has ports {' '.join(unknown)} that the loop deck does not connect")
    return f"{name} " + " ".join(nets[port] for port in ports) + f" {cell}"


def mmd_lines(netlist, supply, mmd=True):
    # without the mmd, the I divider drives an mmd_dummy: the mmd's clock input, first cell and level shift
    first = (instance(netlist, "mmd", "xmmd", {"vdd": supply["mmd"], **MMD_NETS}) if mmd else
             instance(netlist, "mmd_dummy", "xdummyi", {"vdd": supply["mmd"], **MMD_DUMMY_NETS,
                                                        "inp": "di_p", "inn": "di_n", "vbias": "ib_mmd"}))
    return "\n".join([first, instance(netlist, "mmd_dummy", "xdummy", {"vdd": supply["dummy"], **MMD_DUMMY_NETS})])


def oscillator(netlist, supply=SHARED_SUPPLY, mmd=True):
    return OSCILLATOR.format(mmd_lines=mmd_lines(netlist, supply, mmd), **supply)


def supply_sources(supply):
    return "\n".join(f"vsup_{block} {net} 0 {{vdd}}" for block, net in supply.items() if net != "vdd")


def vtune_varactor(capacitance, header):
    """The varactors' measured capacitance on vtune as a square cap_cmim, sized at the header's corner."""
    density = loop_measure.cmim_density(Path(header).read_text())
    side = loop_measure.cmim_side_um(capacitance, area_density=density)
    return f"xcvaractor vtune 0 cap_cmim w={side:.3f}u l={side:.3f}u"


# current kicks a quarter cycle apart, I first, as in the qvco bench
QVCO_KICK = """
ikicki in ip pulse(0 15m 100p 10p 10p 10p 1)
ikickq qn qp pulse(0 15m 148p 10p 10p 10p 1)
"""

FIT = """
vsupply vdd 0 {{vdd}}
xbias vdd 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok bias
rsink_cp ib_cp 0 30k
rsink_lf ib_lf 0 30k
{oscillator}
vtune_source tune_source 0 pwl({tune})
rtune tune_source vtune 1k
{kick}
{controls}
"""

# behavioural oscillator and dividers, fitted at the corner, for the settling run only
TARGET_BITS = 14
# The comparison's edge is centred where the former bridge's 50 ps ramp was, and is 800 ps wide, because
# a 50 ps edge is sampled by the 20 to 50 ps steps and left 3.5 ps rms of timing noise on fdiv. The fdiv
# buffer's output edge stays within 3% of its former rise time, and its delay grows by about 0.14 ns at ss.
FDIV_RAMP = 50e-12
FDIV_EDGE = 800e-12

PHASE_OSCILLATOR = """
* half-rate phase in cycles, on a capacitor large enough that the 1 Tohm shunt takes no measurable share
cphase phase 0 1m
bphase 0 phase i=1m*({offset_hz:.9e}+{gain_hz:.9e}*v(vtune))

* the divider's comparisons: fdiv rises past the rise target and falls past the fall target
brise rise 0 v={{vdd}}*0.5*(1+tanh(2*(v(phase)-{rise}-{lag:.6f})/{width:.6f}))
bfdiv fdiv_a 0 v=v(rise)*0.5*(1-tanh(2*(v(phase)-{fall}-{lag:.6f})/{width:.6f}))
abridge_seen [fdiv_a rise mmd_rstn] [fdiv_seen rise_seen mmd_rstn_d] logic_input
abridge_targets [{target_digital}] [{target_analog}] target_output
.model target_output dac_bridge out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p
xfdivbuf fdiv fdiv_a {logic} 0 sg13g2_buf_1
cwfdiv fdiv 0 20f

* the oscillator's bias currents end in their receivers' diodes
rsink_vco ib_vco 0 30k
rsink_bufi ib_bufi 0 30k
rsink_bufq ib_bufq 0 30k
rsink_divi ib_divi 0 30k
rsink_divq ib_divq 0 30k
rsink_mmd ib_mmd 0 30k
rsink_dmy ib_dmy 0 30k
"""


def target_nets(name, suffix=""):
    return [f"{name}{bit}{suffix}" for bit in reversed(range(TARGET_BITS))]


def target_sum(name):
    """A target in half-rate cycles from its bits' voltages, linear so that a change ramps monotonically."""
    return "((" + "+".join(f"{1 << bit}*v({name}{bit})" for bit in reversed(range(TARGET_BITS))) + ")/{vdd})"


def half_rate_line(control, frequency):
    """Offset and gain of the half-rate frequency against vtune, from the fitted table of output frequencies."""
    if len(control) != 2 or len(frequency) != 2 or control[1] <= control[0]:
        raise ValueError("the fitted table must be two points in rising vtune")
    gain = (frequency[1] - frequency[0]) / 2 / (control[1] - control[0])
    return frequency[0] / 2 - gain * control[0], gain


def phase_oscillator(fit, logic_supply, lock_hz):
    """The phase-domain oscillator and divider, with the fdiv delay and edge as phase at the lock frequency."""
    offset, gain = half_rate_line(fit["control"], fit["frequency"])
    half_rate = lock_hz / 2
    width = half_rate * FDIV_EDGE
    return PHASE_OSCILLATOR.format(
        offset_hz=offset, gain_hz=gain, rise=target_sum("rt"), fall=target_sum("ft"),
        lag=half_rate * (fit["mmd_delay"] + FDIV_RAMP / 2), width=width, logic=logic_supply,
        target_digital=" ".join(target_nets("rt", "_d") + target_nets("ft", "_d")),
        target_analog=" ".join(target_nets("rt") + target_nets("ft")))


def phase_edges(time, phase):
    """Times at which the half-rate phase passes each half cycle, the rising edges of a half-rate clock."""
    time = np.asarray(time, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if time.ndim != 1 or time.shape != phase.shape or time.size < 2:
        raise ValueError("phase record must be two equal series of at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(phase))):
        raise ValueError("phase record holds a value that is not a number")
    if np.any(np.diff(time) <= 0) or np.any(np.diff(phase) < 0):
        raise ValueError("phase record must rise in time and never fall in phase")
    levels = np.arange(np.ceil(phase[0] - 0.5), np.floor(phase[-1] - 0.5) + 1) + 0.5
    index = np.clip(np.searchsorted(phase, levels, side="left"), 1, phase.size - 1)
    before, after = phase[index - 1], phase[index]
    fraction = (levels - before) / (after - before)
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def division_counts(time, phase, fdiv_edges):
    """Half-rate cycles between successive fdiv edges, and the largest departure from a whole count."""
    edges = np.asarray(fdiv_edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ValueError("at least two rising fdiv edges are needed")
    time = np.asarray(time, dtype=float)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise ValueError("fdiv edges lie outside the phase record")
    cycles = np.diff(np.interp(edges, time, phase))
    counts = np.rint(cycles)
    return counts.astype(int), float(np.max(np.abs(cycles - counts)))


COMMON = """
vsupply vdd 0 {{vdd}}
{supply_sources}

* reference with real edges through its source resistance
vref ref_source 0 pulse(0 {{vdd}} {ref_delay} 0.3n 0.3n 2.825n 6.25n)
rref ref_source ref_pin 50
cpad ref_pin 0 100f

xbias {supply_bias} 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok {bias}
xpfd {supply_pfd} 0 ref_pin fdiv pfd_en up upb dn dnb win_up win_dn {pfd}
xcp {supply_cp} 0 up upb dn dnb cp_out cp_en icp0 icp1 ioff0 ioff1 ib_cp {cp}
* zero-volt ammeter, a wire, gives the pump current for the sign check
vpump cp_out cpout 0
xlf {supply_lf} 0 cpout vtune hold cal vmid vt_low vt_high ib_lf {lf}
cwflags win_up 0 5f
cwflags2 win_dn 0 5f
cwlow vt_low 0 5f
cwhigh vt_high 0 5f

* modulator, clocked from the reference pin by a kit buffer
xlogicclk ref_logic ref_pin {supply_logic} 0 sg13g2_buf_1
cwlogicclk ref_logic 0 20f
abridge_in [ref_logic logic_rstn] [ref_d rstn_d] logic_input
.model logic_input adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
atie_high one tie_high
atie_low zero tie_low
.model tie_high d_pullup
.model tie_low d_pulldown
alogic [ref_d rstn_d one one {n_int_bits} {n_frac_bits}{divider_inputs}] [p4_d p3_d p2_d p1_d p0_d{divider_outputs}] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["{logic_image}"] delay={logic_delay}
abridge_out [p4_d p3_d p2_d p1_d p0_d] [p4_a p3_a p2_a p1_a p0_a] logic_output
.model logic_output dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=50p t_fall=50p
{word_buffers}
"""


def fit_deck(header, netlist, bank, points, step_times, release, transient_lines, nodeset=""):
    """The oscillator with its loads, vtune stepped through the fit points at the step times.

    The divider is released at modulus 16 before the first step, which gives its delay and its first count.
    A release of None leaves the mmd out and loads the I divider with an mmd_dummy.
    """
    levels = {"vco_en": 1, "div_en": 1, "buf_en": 1,
              "bank0": bank & 1, "bank1": (bank >> 1) & 1, "bank2": (bank >> 2) & 1}
    edges = {}
    if release is not None:
        levels.update({"p0": 0, "p1": 0, "p2": 0, "p3": 0, "p4": 1})
        edges = {"mmd_rstn": [(release, 1)]}
    corners = ["0", f"{points[0]}"]
    for level, time in zip(points[1:], step_times):
        corners += [f"{time:.4e}", corners[-1], f"{time + 0.2e-9:.4e}", f"{level}"]
    body = FIT.format(oscillator=oscillator(netlist, mmd=release is not None), tune=" ".join(corners),
                      kick=QVCO_KICK, controls=control_lines(levels, edges, names=list(levels) + list(edges)))
    return "\n".join([f"oscillator fit, bank {bank}", header_lines(header, netlist), OPTIONS,
                       body, nodeset, transient_lines])


BLOCKS_OP = """bias and phase detector operating point
{header}
.options rshunt=1e12
vsupply vdd 0 {{vdd}}
xbias vdd 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok bias
{loads}
xpfd vdd 0 ref_pin fdiv pfd_en up upb dn dnb win_up win_dn pfd
vref ref_pin 0 0
vdiv fdiv 0 0
ven pfd_en 0 0
.control
op
print all
.endc
.end
"""


def block_nodeset(header, netlist, folder):
    """.nodeset of the bandgap's and the phase detector's own nodes, from an operating point of the two alone.

    At ss and 105 C the whole deck's operating point finds neither the bandgap's state nor a state of
    the PFD's latches from zero, and gmin and source stepping both fail.
    """
    loads = "\n".join(f"r{pin} {pin} 0 30k" for pin in
                      ("ib_vco", "ib_bufi", "ib_bufq", "ib_divi", "ib_divq", "ib_mmd", "ib_dmy", "ib_cp", "ib_lf"))
    path = write_deck(folder, "blocks_op", BLOCKS_OP.format(header=header_lines(header, netlist), loads=loads))
    text = run_ngspice(path, Path(folder) / "blocks_op.log")
    return spice.nodeset(text, r"(?:xbias|xpfd)\.[a-z0-9_.]+|vmid|ib_[a-z]+|up|upb|dn|dnb|win_up|win_dn", 20)


def transient(name, step, end, saves, keep_trtol=False):
    return "\n".join([
        ".save " + " ".join(saves),
        ".control",
        # d_cosim and its bridges cut trtol to 1 for the whole deck. Only the power deck keeps 7, because at 7
        # the locked run's step response moves by about 1 MHz a cycle and two of its rows change.
        *(["set xtrtol=7"] if keep_trtol else []),
        f"tran {step['step']:.3e} {end:.6e} 0 {step['max']:.3e}",
        "set wr_singlescale",
        f"wrdata {name}.txt " + " ".join(saves),
        ".endc",
        ".end",
    ])


def rereading():
    return os.environ.get("DRIQO_LOOP_REREAD") == "1"


def write_deck(folder, name, text):
    """Write a deck; when rereading, check that the deck on disk is the one that made its record."""
    path = Path(folder) / f"{name}.sp"
    if rereading():
        if not path.exists() or path.read_text() != text + "\n":
            raise RuntimeError(f"{path} is not the deck that this bench builds, so its record cannot be reread")
        return path
    path.write_text(text + "\n")
    return path


def bits(value, width):
    return " ".join("one" if (value >> bit) & 1 else "zero" for bit in reversed(range(width)))


def control_lines(levels, edges, names=None, supply="vdd"):
    """Each control from a source through 1 kOhm into a kit buffer.

    levels: name -> 0/1 for static controls; edges: name -> list of (time, level) steps.
    """
    lines = []
    for name in names or CONTROLS + ["logic_rstn"]:
        if name in edges:
            points = ["0", "0" if edges[name][0][1] == 1 else "{vdd}"]
            level = points[1]
            for time, value in edges[name]:
                target = "{vdd}" if value else "0"
                points += [f"{time:.6e}", level, f"{time + 0.2e-9:.6e}", target]
                level = target
            source = "pwl(" + " ".join(points) + ")"
        else:
            source = "{vdd}" if levels[name] else "0"
        lines.append(f"v{name} {name}_source 0 {source}")
        lines.append(f"r{name} {name}_source {name}_drive 1k")
        lines.append(f"xbuf_{name} {name} {name}_drive {supply} 0 sg13g2_buf_1")
    return "\n".join(lines)


def word_buffers(supply="vdd"):
    lines = []
    for bit in range(5):
        lines.append(f"xbufp{bit} p{bit} p{bit}_a {supply} 0 sg13g2_buf_1")
        lines.append(f"cwp{bit} p{bit} 0 10f")
    return "\n".join(lines)


def compile_image(sources, top, image, options=()):
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, *options, "-o", str(image)]
                   + [str(s) for s in sources], check=True)
    return image


def header_lines(header, netlist, kit_cells=("sg13g2_buf_1",)):
    """Corner header, the cells under test, and the kit cells the bench itself uses."""
    return "\n".join([f".include {header}", f".include {netlist}", spice.kit_cells(netlist, kit_cells)])


def run_ngspice(deck_path, log_path):
    """One ngspice run, or with DRIQO_LOOP_REREAD=1 the log of the run already made, checked as a new one."""
    if rereading():
        text = Path(log_path).read_text(errors="replace")
        spice.check_log(text, log_path)
        return text
    return spice.run(deck_path, log_path)


def read_table(path, names, stop=None, step=None):
    return spice.read_table(path, names, stop, step)


def edges(time, wave, vdd, edge="rise"):
    return measure.crossings(time, wave, vdd / 2, edge)


def differential_edges(time, positive, negative, edge="rise"):
    return measure.crossings(time, positive - negative, 0.0, edge)
