"""Loop parameters measured on the blocks at one corner of the signoff environment."""

import hashlib
import importlib.util
import math
from pathlib import Path

import numpy as np

from lib import spice
from lib import tuning as tuning_lib
from lib.measure import crossings
from model.params import Params

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23
NOISE_FREQUENCY = 1e6

BIAS = """xbias vdd 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok bias
rsink_vco ib_vco 0 30k
rsink_bufi ib_bufi 0 30k
rsink_bufq ib_bufq 0 30k
rsink_divi ib_divi 0 30k
rsink_divq ib_divq 0 30k
rsink_mmd ib_mmd 0 30k
rsink_dmy ib_dmy 0 30k"""

PUMP_DECK = """pump currents and noise for the loop model
.include {header}
.include {netlist}
{cells}

vdd vdd 0 {vdd}
vddcp vddcp 0 {vdd}

* bias block
{bias}

* codes and enable through kit buffers, icp code 2, ioff code 3
vicp0 icp0src 0 dc 0
vicp1 icp1src 0 dc {vdd}
vioff0 ioff0src 0 dc {vdd}
vioff1 ioff1src 0 dc {vdd}
ven ensrc 0 dc {enable}
xbuficp0 icp0 icp0src vdd 0 sg13g2_buf_1
xbuficp1 icp1 icp1src vdd 0 sg13g2_buf_1
xbufioff0 ioff0 ioff0src vdd 0 sg13g2_buf_1
xbufioff1 ioff1 ioff1src vdd 0 sg13g2_buf_1
xbufen en ensrc vdd 0 sg13g2_buf_1

* up and dn held through the pfd's output inverters
vupn upn 0 dc {upn}
vupp upp 0 dc {upp}
vdnn dnn 0 dc {dnn}
vdnp dnp 0 dc {dnp}
xdrvup up upn vdd 0 sg13g2_inv_2
xdrvupb upb upp vdd 0 sg13g2_inv_2
xdrvdn dn dnn vdd 0 sg13g2_inv_2
xdrvdnb dnb dnp vdd 0 sg13g2_inv_2

xdut vddcp 0 up upb dn dnb cpout en icp0 icp1 ioff0 ioff1 ib_cp cp

* drawn filter tracking, cpout held at the level through {force_ohm} ohm
vhold holdsrc 0 dc 0
vcal calsrc 0 dc 0
xbufhold hold holdsrc vdd 0 sg13g2_buf_1
xbufcal cal calsrc vdd 0 sg13g2_buf_1
vsense cpout load 0
xlf vdd 0 load vtune hold cal vmid vt_low vt_high ib_lf lf
cvaractor vtune 0 0.67p
clow vt_low 0 5f
chigh vt_high 0 5f
rforce load force {force_ohm}
vforce force 0 dc {level}
itest 0 load dc 0 ac 1

.options {options}
{nodeset}
.control
{analysis}
.endc
.end
"""

DC_ANALYSIS = """op
print i(vsense)
"""

NOISE_ANALYSIS = """noise v(load) itest dec 20 {low} {high}
setplot noise1
set wr_singlescale
wrdata {data} inoise_spectrum
"""

PFD_DECK = """pfd reset pulse for the loop model
.include {header}
.include {netlist}
{cells}

vddpfd vddpfd 0 {vdd}
vddcp vddcp 0 {vdd}
vdd vdd 0 {vdd}

* reference through 75 ohm, divider from a kit buffer lagging by the locked offset
vrefsrc refsrc 0 pulse(0 {vdd} 2.75n 0.5n 0.5n 2.625n 6.25n)
rref refsrc ref 75
vdivsrc divsrc 0 pulse(0 {vdd} {div_start}n 0.1n 0.1n 3n 6.25n)
xdivbuf div divsrc vdd 0 sg13g2_buf_1
ven ensrc 0 dc {vdd}
xenbuf en ensrc vdd 0 sg13g2_buf_1

xdut vddpfd 0 ref div en up upb dn dnb win_up win_dn pfd

* pump and drawn filter as the load
{bias}
vicp0 icp0src 0 dc 0
vicp1 icp1src 0 dc {vdd}
vioff0 ioff0src 0 dc {vdd}
vioff1 ioff1src 0 dc {vdd}
xbuficp0 icp0 icp0src vdd 0 sg13g2_buf_1
xbuficp1 icp1 icp1src vdd 0 sg13g2_buf_1
xbufioff0 ioff0 ioff0src vdd 0 sg13g2_buf_1
xbufioff1 ioff1 ioff1src vdd 0 sg13g2_buf_1
xcp vddcp 0 up upb dn dnb cpout en icp0 icp1 ioff0 ioff1 ib_cp cp
vhold holdsrc 0 dc 0
vcal calsrc 0 dc 0
xbufhold hold holdsrc vdd 0 sg13g2_buf_1
xbufcal cal calsrc vdd 0 sg13g2_buf_1
xlf vdd 0 cpout vtune hold cal vmid vt_low vt_high ib_lf lf
cvaractor vtune 0 0.67p
cwup win_up 0 5f
cwdn win_dn 0 5f
.ic v(cpout)=0.6 v(vtune)=0.6 v(xlf.c1t)=0.6 v(xlf.c1b)=0

* the pump's self-cascoded reference chain finds no operating point at ss without the 1 tohm shunt
.options method=trap rshunt=1e12
.tran 5p {stop}n 0 20p
.control
run
set wr_singlescale
wrdata {data} v(up) v(dn)
.endc
.end
"""

PFD_CYCLES = 6

REFBUF_DECK = """reference input buffer at its trip point for the loop model
.include {header}
.include {netlist}
{cells}

vdd vdd 0 {vdd}
vrefsrc refsrc 0 dc {level} ac 1
rref refsrc ref 75
vdivsrc divsrc 0 dc 0
xdivbuf div divsrc vdd 0 sg13g2_buf_1
ven ensrc 0 dc {vdd}
xenbuf en ensrc vdd 0 sg13g2_buf_1
xdut vdd 0 ref div en up upb dn dnb win_up win_dn pfd
cwup win_up 0 5f
cwdn win_dn 0 5f

.options {options}
.control
{analysis}
.endc
.end
"""

REFBUF_SWEEP = """dc vrefsrc 0 {vdd} 1m
set wr_singlescale
wrdata {data} v(xdut.refclk)
"""

REFBUF_NOISE = """noise v(xdut.refclk) vrefsrc dec 20 1e3 1e11
setplot noise1
set wr_singlescale
wrdata {data} inoise_spectrum
"""

# source edge of the reference (0 to vdd), as in the pfd deck
REF_EDGE = 0.5e-9


def netlist_digest(netlist):
    """Short digest of the corner netlist, so that a figure names the schematic it came from."""
    # comment lines are left out, because the first names the bench
    lines = [line for line in Path(netlist).read_text().splitlines() if not line.lstrip().startswith("*")]
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:12]


def write_and_run(work, name, text):
    deck = Path(work) / f"{name}.sp"
    deck.write_text(text)
    return spice.run(deck, Path(work) / f"{name}.log")


def kit_cells(netlist):
    return spice.kit_cells(netlist, ["sg13g2_buf_1", "sg13g2_inv_2"])


# pump
def bias_nodeset(corner, work):
    """.nodeset of the bias block's own nodes, because at ss and 105 C the pump decks find no operating point
    from zero."""
    from benches.loop import loopdeck

    return spice.bias_part(loopdeck.block_nodeset(corner.header, corner.netlist, work))


def pump_deck(corner, level, state, analysis, force_ohm, options, nodeset=""):
    vdd = corner.vdd
    up = state in ("up", "both")
    dn = state in ("dn", "both")
    return PUMP_DECK.format(
        header=corner.header, netlist=corner.netlist, cells=kit_cells(corner.netlist), vdd=vdd, bias=BIAS,
        enable=0 if state == "off" else vdd, upn=0 if up else vdd, upp=vdd if up else 0,
        dnn=0 if dn else vdd, dnp=vdd if dn else 0, level=level, force_ohm=force_ohm,
        options=options, analysis=analysis, nodeset=nodeset)


def pump_current(corner, work, level, state, nodeset=""):
    name = f"pump_{state}_{level:.3f}"
    text = write_and_run(work, name, pump_deck(corner, level, state, DC_ANALYSIS, "1m", "reltol=1e-5", nodeset))
    found = [line for line in text.splitlines() if line.strip().lower().startswith("i(vsense)")]
    if not found:
        raise spice.SimulationError(f"{name} printed no pump current")
    # vsense carries the current from cpout into the filter and the forcing source
    return float(found[-1].split("=")[1])


def pump_currents(corner, work, levels, nodeset=""):
    up, down, offset = [], [], []
    for level in levels:
        idle = pump_current(corner, work, level, "idle", nodeset)
        up.append(pump_current(corner, work, level, "up", nodeset) - idle)
        down.append(idle - pump_current(corner, work, level, "dn", nodeset))
        offset.append(-idle)
    for name, values in (("up", up), ("down", down), ("offset", offset)):
        if min(values) <= 0:
            raise spice.SimulationError(f"pump {name} current is not positive at every level: {values}")
    return up, down, offset


def input_noise(corner, work, level, state, nodeset=""):
    name = f"pump_noise_{state}"
    data = Path(work) / f"{name}.txt"
    analysis = NOISE_ANALYSIS.format(low=1e4, high=1e8, data=data)
    # the sparse solver, because KLU gives wrong .noise results here
    write_and_run(work, name, pump_deck(corner, level, state, analysis, "10k", "sparse", nodeset))
    table = np.loadtxt(data, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 10:
        raise spice.SimulationError(f"{data} holds no noise spectrum")
    frequency, density = table[:, 0], table[:, 1]
    if frequency[0] > NOISE_FREQUENCY or frequency[-1] < NOISE_FREQUENCY:
        raise spice.SimulationError(f"{data} does not reach {NOISE_FREQUENCY:.0f} Hz")
    return float(np.interp(math.log10(NOISE_FREQUENCY), np.log10(frequency), density ** 2))


def pump_noise(corner, work, level, nodeset=""):
    """Pump output noise current densities (A^2/Hz at 1 MHz), with both sources on and with the offset alone."""
    off = input_noise(corner, work, level, "off", nodeset)
    idle = input_noise(corner, work, level, "idle", nodeset)
    both = input_noise(corner, work, level, "both", nodeset)
    if not both > idle > off:
        raise spice.SimulationError(f"pump noise does not grow with the sources on: {off} {idle} {both}")
    return both - idle, idle - off


# pfd
def pfd_reset(corner, work, lag=1.17e-9):
    start = 2.75 + 0.25 + lag * 1e9
    stop = 2.75 + PFD_CYCLES * 6.25
    data = Path(work) / "pfd_reset.txt"
    write_and_run(work, "pfd_reset", PFD_DECK.format(
        header=corner.header, netlist=corner.netlist, cells=kit_cells(corner.netlist), vdd=corner.vdd,
        bias=BIAS, div_start=start - 0.05, stop=stop, data=data))
    time, columns = spice.read_table(data, ["up", "dn"], stop * 1e-9, 20e-12)
    half = corner.vdd / 2
    rises = crossings(time, columns["dn"], half, "rise")
    falls = crossings(time, columns["dn"], half, "fall")
    spice.check_count(rises.size, PFD_CYCLES - 1, "dn pulses", data)
    widths = [falls[falls > r][0] - r for r in rises[1:] if np.any(falls > r)]
    spice.check_count(len(widths), PFD_CYCLES - 2, "complete dn pulses", data)
    return float(np.mean(widths))


# reference buffer
def trip_level(level, output, vdd):
    """Input level at which a noninverting buffer's output crosses vdd / 2 on a dc sweep."""
    level, output = np.asarray(level, dtype=float), np.asarray(output, dtype=float)
    if level.size < 10 or output.size != level.size:
        raise spice.SimulationError("the buffer sweep holds too few points")
    if not (output[0] < 0.1 * vdd and output[-1] > 0.9 * vdd):
        raise spice.SimulationError(f"the buffer does not switch over the sweep ({output[0]:.3f} to "
                                    f"{output[-1]:.3f} V)")
    found = crossings(level, output, vdd / 2, "rise")
    if found.size != 1:
        raise spice.SimulationError(f"the buffer output crosses vdd / 2 {found.size} times on the sweep")
    return float(found[0])


def edge_jitter(frequency, density, slew, edge):
    """rms time error of one edge from the input-referred density (V^2/Hz) seen over the edge's rise.

    The input passes the trip point once, so only noise faster than the edge's own rise moves it. The
    density is integrated up to 1 / (2 edge), the noise bandwidth of an average over one edge.
    """
    frequency, density = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    top = 1 / (2 * edge)
    if frequency.size < 10 or frequency[0] > top / 100 or frequency[-1] < top:
        raise spice.SimulationError("the noise spectrum does not cover the edge's band")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise spice.SimulationError("the noise spectrum holds a density that is not a positive number")
    inside = frequency <= top
    grid = np.append(frequency[inside], top)
    values = np.append(density[inside], np.interp(top, frequency, density))
    return math.sqrt(np.trapezoid(values, grid)) / slew


def reference_jitter(corner, work):
    """rms time error that the PFD's reference buffer adds to each reference edge (s)."""
    cells = spice.kit_cells(corner.netlist, ["sg13g2_buf_1"])
    sweep = Path(work) / "refbuf_sweep.txt"
    write_and_run(work, "refbuf_sweep", REFBUF_DECK.format(
        header=corner.header, netlist=corner.netlist, cells=cells, vdd=corner.vdd, level=0,
        options="reltol=1e-5", analysis=REFBUF_SWEEP.format(vdd=corner.vdd, data=sweep)))
    table = np.loadtxt(sweep, ndmin=2)
    if table.shape[1] != 2:
        raise spice.SimulationError(f"{sweep} holds no sweep")
    level = trip_level(table[:, 0], table[:, 1], corner.vdd)

    data = Path(work) / "refbuf_noise.txt"
    # the sparse solver, because KLU gives wrong .noise results here
    write_and_run(work, "refbuf_noise", REFBUF_DECK.format(
        header=corner.header, netlist=corner.netlist, cells=cells, vdd=corner.vdd, level=level,
        options="sparse", analysis=REFBUF_NOISE.format(data=data)))
    table = np.loadtxt(data, ndmin=2)
    if table.shape[1] != 2 or table.shape[0] < 10:
        raise spice.SimulationError(f"{data} holds no noise spectrum")
    return edge_jitter(table[:, 0], table[:, 1] ** 2, corner.vdd / REF_EDGE, REF_EDGE), level


# oscillator
def qvco_testbench(corner, work):
    spec = importlib.util.spec_from_file_location("qvco_bench", ROOT / "benches" / "qvco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.Testbench(corner.header, corner.netlist, str(work), corner.vdd)


def tuning_rows(testbench, bands, points, known, steps=50):
    """Frequency at every point of each band; known holds (vtune, frequency) pairs already run."""
    rows = {}
    for band in bands:
        row = []
        for v in points:
            done = [f for level, f in known.get(band, []) if math.isclose(level, v, abs_tol=1e-9)]
            row.append(done[0] if done else testbench.run(band, float(v), "i", steps)["f_ghz"] * 1e9)
        rows[band] = row
    return rows


def bracketing_bands(frequency_of, channels, centre, first=4):
    """Bands run at vmid, from the middle code outward only on the side that still lacks a band beyond the
    channel list. Frequency falls with the code."""
    band = first
    centre[band] = frequency_of(band)
    yield band
    low, high = band, band
    while centre[low] < max(channels) and low > 0:
        low -= 1
        centre[low] = frequency_of(low)
        yield low
    while centre[high] > min(channels) and high < 7:
        high += 1
        centre[high] = frequency_of(high)
        yield high
    if centre[low] < max(channels) or centre[high] > min(channels):
        raise spice.SimulationError("the bands at vmid do not bracket the channel list")


def channel_bands(centre, channels):
    """Band the search would keep for each channel: the one whose vmid frequency is nearest."""
    return {channel: min(centre, key=lambda band: abs(centre[band] - channel)) for channel in channels}


def measure(corner, work, channels, points=5, log=print, noise=True):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    vdd = corner.vdd
    params = Params.load(ROOT / "tests" / "cases" / "logic_analog.toml")
    low, high = params.vt_low_trip, vdd - params.vt_high_headroom
    vtune = [float(v) for v in np.linspace(low, high, points)]
    vmid = vdd / 2

    levels = [low, vmid, high]
    nodeset = bias_nodeset(corner, work)
    up, down, offset = pump_currents(corner, work, levels, nodeset)
    noise_on, noise_offset = pump_noise(corner, work, vmid, nodeset) if noise else (0.0, 0.0)
    reset = pfd_reset(corner, work)
    log(f"pump at {vmid:.2f} V: up {up[1] * 1e6:.2f} uA, dn {down[1] * 1e6:.2f} uA, offset {offset[1] * 1e6:.2f} uA")

    testbench = qvco_testbench(corner, work)
    # bands at vmid outward from the middle code until the channel list is bracketed
    centre = {}
    for band in bracketing_bands(lambda code: testbench.run(code, vmid, "i", 50)["f_ghz"] * 1e9, channels, centre):
        log(f"band {band} at vmid: {centre[band] / 1e6:.1f} MHz")
    needed = sorted(set(channel_bands(centre, channels).values()))
    rows = tuning_rows(testbench, needed, vtune, {band: [(vmid, f)] for band, f in centre.items()})
    for band in needed:
        log(f"band {band}: " + " ".join(f"{f / 1e6:.1f}" for f in rows[band]) + " MHz")
        try:
            tuning_lib.band_gains(vtune, rows[band], points)
        except tuning_lib.TuningError as error:
            raise spice.SimulationError(f"band {band}: {error}") from error


    # bands that were not measured keep a straight line through their vmid frequency, so that the
    # table stays indexed by band code; no channel locks in them
    slope = np.mean([np.polyfit(vtune, rows[b], 1)[0] for b in needed])
    table = []
    for band in range(8):
        if band in rows:
            table.append(rows[band])
        else:
            nearest = min(centre, key=lambda known: abs(known - band))
            at_vmid = centre.get(band, centre[nearest] - (band - nearest) * 60e6)
            table.append([at_vmid + slope * (v - vmid) for v in vtune])

    kelvin = corner.temp + 273.15
    measured = params.with_values(
        corner=corner.name, temperature=corner.temp, vdd=vdd, vmid=vmid,
        pump_levels=levels, pump_up=up, pump_down=down, pump_offset=offset,
        icp_codes=[code / 2 * up[1] for code in (1.0, 1.5, 2.0, 2.5)],
        pump_noise_on=noise_on, pump_noise_offset=noise_offset,
        r1_noise=4 * BOLTZMANN * kelvin / params.r1, r3_noise=4 * BOLTZMANN * kelvin / params.r3,
        pfd_reset=reset, tuning_vtune=vtune, tuning_hz=table)
    measured.check()
    return measured, {"bands": needed, "centre": centre}
