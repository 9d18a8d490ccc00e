#!/usr/bin/env python3
import dataclasses
import os
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lib import cores, spice  # noqa: E402
from lib.divider import capture_advance, latency_step, tank_swing  # noqa: E402
from lib.measure import count_errors, crossings, cycle_lengths, release_errors  # noqa: E402

F_TANK = 5.9e9
F_IN = F_TANK / 2
MODULI = range(13, 21)
STEPS_PER_TANK_CYCLE = 20
SPARE_CYCLES = 4

# the word register takes p two input cycles and the fdiv delay ahead of each fdiv edge, about 1.1 ns, so the word
# changes 1 ns after the edge, midway between two captures at the shortest division
WORD_DELAY_NS = 1.0
CAPTURE_CYCLES = 2

# enable, then the first release once the clock and tail bias have settled
ENABLE_NS = 0.5
RESET_NS = 50.0

# tank: the coil at resonance near 5.9 GHz, swung by a driven pair
TANK_CAP_UM = 20.6
DRIVE_MA = 3.6
SWING_LIMITS_V = (0.4, 1.0)

# release cases: the modulator's 13 to 20 plus the locked phase offset, which wake adds to the first word
FIRST_MODULI = range(13, 32)
LOAD_NS = 1.0
HOLD_NS = 1.5
FOLLOW_NS = 2.0
REASSERT_NS = 1.0
# release to first fdiv edge beyond the word, for scheduling only
LATENCY_CYCLES = 6
# releases alone, for a bench that needs the corner's release latency
LATENCY_FIRSTS = range(13, 19)

# crossing case, run with the ss corner: 105 C and 1.14 V with the passives' fast sections, where div2 gives
# the least clock; the walk and one release, beside the corner's own decks
HOT_FAST_CORNER = "ss"
HOT_FAST_TEMP = 105.0
HOT_FAST_VDD = 1.14
HOT_FAST_PASSIVES = "bcs"
HOT_FAST_FIRST = 20

KIT_CELLS = ("sg13g2_buf_1", "sg13g2_dfrbp_1")
COLUMNS = ["inp", "inn", "fdiv", "supply", "rst_n", "clkp", "clkn", "capture"]

SUPPLIES = """* supplies: the mmd on its own, the dividers and the bias block on the bench supply
vmmd vdd_mmd 0 {{vdd}}
vbench vdd 0 {{vdd}}
xbias vdd 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok bias
rsink_vco ib_vco 0 30k
rsink_bufi ib_bufi 0 30k
rsink_bufq ib_bufq 0 30k
rsink_cp ib_cp 0 30k
rsink_lf ib_lf 0 30k
"""

TANK = """* tank and its drive
xcoil clkp clkn vdd coil
xtank clkp clkn cap_cmim w={cap_um}u l={cap_um}u
vgp gp 0 sin(0.65 0.35 {fin_tank})
vgn gn 0 sin(0.65 -0.35 {fin_tank})
xdrp clkn gp drive_tail 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xdrn clkp gn drive_tail 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
idrive drive_tail 0 {drive_ma}m
"""

DECK = """mmd divider count at {fin_ghz} GHz
.include {header}
.include {netlist}
{extra_cells}
* klu would take about 3% off, but its gmin stepping meets a singular matrix at the operating point, also
* with 1 Tohm shunts at ss, so the default solver stays
.options method=trap

""" + SUPPLIES + """
""" + TANK + """
* divide-by-2 on the tank, enabled throughout
vdiven div_en_in 0 {{vdd}}
xbdiven div_en div_en_in vdd 0 sg13g2_buf_1
xdiv vdd 0 clkp clkn inp inn ib_divi div_en div2
.ic v(xdiv.mp)={{vdd-0.1}}

* enable and reset from the logic
ven en_in 0 pwl(0 0 {enable_on:.6e} 0 {enable_done:.6e} {{vdd}})
xben en en_in vdd 0 sg13g2_buf_1
vrst rst_in 0 pwl({reset_points})
xbrst rst_n rst_in vdd 0 sg13g2_buf_1

* modulus word, stepped a fixed time after each fdiv rising edge
vzero zero 0 0
azero [zero] [zero_d] word_adc
afdiv [fdiv] [fdiv_d] word_adc
.model word_adc adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
aword [zero_d] fdiv_d zero_d [w0 w1 w2 w3 w4] word_state
.model word_state d_state(clk_delay={word_delay}n reset_delay=1p state_file="{state_file}" reset_state=0)

* release cases: words on a timed schedule, selected once the walk is done
{case_sources}
acase [p0_case p1_case p2_case p3_case p4_case select] [c0 c1 c2 c3 c4 chosen] word_adc
anot chosen walking word_not
aw0 [w0 walking] wm0 word_and
aw1 [w1 walking] wm1 word_and
aw2 [w2 walking] wm2 word_and
aw3 [w3 walking] wm3 word_and
aw4 [w4 walking] wm4 word_and
ac0 [c0 chosen] cm0 word_and
ac1 [c1 chosen] cm1 word_and
ac2 [c2 chosen] cm2 word_and
ac3 [c3 chosen] cm3 word_and
ac4 [c4 chosen] cm4 word_and
ao0 [wm0 cm0] d0 word_or
ao1 [wm1 cm1] d1 word_or
ao2 [wm2 cm2] d2 word_or
ao3 [wm3 cm3] d3 word_or
ao4 [wm4 cm4] d4 word_or
.model word_not d_inverter(rise_delay=1p fall_delay=1p)
.model word_and d_and(rise_delay=1p fall_delay=1p)
.model word_or d_or(rise_delay=1p fall_delay=1p)

* the word at the mmd's pins, through kit buffers
adac [d0 d1 d2 d3 d4] [p0_in p1_in p2_in p3_in p4_in] word_dac
.model word_dac dac_bridge(out_low=0 out_high={vdd_value} out_undef={half} t_rise=100p t_fall=100p)
xbp0 p0 p0_in vdd 0 sg13g2_buf_1
xbp1 p1 p1_in vdd 0 sg13g2_buf_1
xbp2 p2 p2_in vdd 0 sg13g2_buf_1
xbp3 p3 p3_in vdd 0 sg13g2_buf_1
xbp4 p4 p4_in vdd 0 sg13g2_buf_1

xdut vdd_mmd 0 inp inn p0 p1 p2 p3 p4 fdiv rst_n en ib_mmd mmd
rsink_divq ib_divq 0 30k
rsink_dmy ib_dmy 0 30k

* fdiv load: a flip-flop clock pin and 20 fF of wire
xload load_q load_qn fdiv load_q vdd vdd 0 sg13g2_dfrbp_1
cwfdiv fdiv 0 20f

.save v(inp) v(inn) v(fdiv) i(vmmd) v(rst_n) v(clkp) v(clkn) v(xdut.cke)
.tran {step:.5g} {stop:.5g} 0 {step:.5g}
.control
set wr_singlescale
* the word source's bridges would cut trtol to 1, under which about one step in six is rejected and
* retaken. The fixed step already bounds the error, so the default of 7 is kept
set xtrtol=7
run
wrdata {data} v(inp) v(inn) v(fdiv) i(vmmd) v(rst_n) v(clkp) v(clkn) v(xdut.cke)
.endc
.end
"""

# standby: every divider disabled and the mmd held, the bias block up
STANDBY = """mmd standby current
.include {header}
.include {netlist}
{extra_cells}

""" + SUPPLIES + """vdmy vdd_dmy 0 {{vdd}}
vprobe_mmd ib_mmd pin_mmd 0
vprobe_dmy ib_dmy pin_dmy 0

xcoil clkp clkn vdd coil
vlow low_in 0 0
xblow low low_in vdd 0 sg13g2_buf_1
vword word_in 0 0
xbword word word_in vdd 0 sg13g2_buf_1
vhigh high_in 0 {{vdd}}
xbhigh high high_in vdd 0 sg13g2_buf_1
xdivi vdd 0 clkp clkn di_p di_n ib_divi low div2
xdivq vdd 0 clkp clkn dq_p dq_n ib_divq low div2
xdut vdd_mmd 0 di_p di_n word word word word high fdiv low low pin_mmd mmd
xdmy vdd_dmy 0 dq_p dq_n low pin_dmy mmd_dummy
cwfdiv fdiv 0 20f

* with every tail off, the first cell's clock gates on div2's idle outputs left gmin stepping without a
* solution and source stepping passed a singular matrix; the 1 Tohm shunts add about 1 nA to the figure
.options rshunt=1e12

.control
op
print i(vmmd) i(vdmy) i(vprobe_mmd) i(vprobe_dmy) > {data}
.endc
.end
"""


def fail(message):
    print(f"mmd bench: {message}", file=sys.stderr)
    sys.exit(1)


def de_bruijn_walk(symbols):
    # every ordered pair once, self-loops included: a de Bruijn sequence of order 2, closed on its first symbol
    k = len(symbols)
    sequence = []
    word = [0, 0, 0]

    def extend(t, p):
        if t > 2:
            if 2 % p == 0:
                sequence.extend(word[1:p + 1])
            return
        word[t] = word[t - p]
        extend(t + 1, p)
        for j in range(word[t - p] + 1, k):
            word[t] = j
            extend(t + 1, t)

    extend(1, 1)
    walk = [symbols[i] for i in sequence]
    return walk + walk[:1]


def write_state_file(path, words):
    with open(path, "w") as out:
        for state, modulus in enumerate(words):
            bits = " ".join("1s" if (modulus >> bit) & 1 else "0s" for bit in range(5))
            following = min(state + 1, len(words) - 1)
            for level in ("0", "1"):
                out.write(f"{state} {bits} {level} -> {following}\n")


def following_word(index, first):
    following = MODULI[(3 * index + 1) % len(MODULI)]
    if following == first:
        following = MODULI[(3 * index + 2) % len(MODULI)]
    return following


def release_cases(start, firsts, period, part=None):
    # releases spread evenly over the input cycle, because rst_n is asynchronous to it
    offset, total = part or (0, len(firsts))
    cases = []
    time = start
    for index, first in enumerate(firsts, start=offset):
        phase = (index + 0.5) / total
        release = (np.ceil((time + HOLD_NS * 1e-9) / period - phase) + phase) * period
        following = following_word(index, first)
        cases.append({"assert": time, "load": time + LOAD_NS * 1e-9, "release": release,
                      "follow": release + FOLLOW_NS * 1e-9, "first": first, "following": following})
        time = release + (first + following + LATENCY_CYCLES) * period + REASSERT_NS * 1e-9
    return cases, time


def pwl_text(points):
    return " ".join(f"{time:.6e} {value}" for time, value in points)


def ramp(points, time, value):
    points += [(time, points[-1][1]), (time + 0.1e-9, value)]


def level(word, bit):
    return "{vdd}" if (word >> bit) & 1 else "0"


def case_sources(cases, last_word):
    reset = [(0.0, "0")]
    ramp(reset, RESET_NS * 1e-9, "{vdd}")
    select = [(0.0, "0")]
    if cases:
        ramp(select, cases[0]["assert"], "{vdd}")
    lines = []
    for case in cases:
        ramp(reset, case["assert"], "0")
        ramp(reset, case["release"], "{vdd}")
    for bit in range(5):
        points = [(0.0, level(last_word, bit))]
        for case in cases:
            ramp(points, case["load"], level(case["first"], bit))
            ramp(points, case["follow"], level(case["following"], bit))
        lines.append(f"vcase{bit} p{bit}_case 0 pwl({pwl_text(points)})")
    lines.append(f"vselect select 0 pwl({pwl_text(select)})")
    return pwl_text(reset), "\n".join(lines)


def build(corner, walk_moduli, firsts, work=None, part=None):
    """The deck of a walk and releases; part = (index of the first release, releases in all) places
    these releases as that slice of a longer list, at the same phases and following words."""
    walk = de_bruijn_walk(list(walk_moduli)) if walk_moduli else []
    pairs = {(a, b) for a, b in zip(walk, walk[1:])}
    if walk and len(pairs) != len(walk_moduli) ** 2:
        raise ValueError("the modulus walk misses a transition")

    # the first division from release at 16, the power-up word, then 16 again and the walk
    words = [16] + walk
    period = 1.0 / F_IN
    walk_end = (RESET_NS + 0.1) * 1e-9 + (words[0] + LATENCY_CYCLES + sum(words) + SPARE_CYCLES) * period
    cases, stop = release_cases(walk_end, list(firsts), period, part)
    step = 1.0 / (F_TANK * STEPS_PER_TANK_CYCLE)

    work = str(work or corner.folder)
    os.makedirs(work, exist_ok=True)
    state_file = os.path.join(work, "mmd_words.txt")
    write_state_file(state_file, words)
    reset_points, sources = case_sources(cases, words[-1])

    deck_path = os.path.join(work, "mmd_count.sp")
    data_path = os.path.join(work, "mmd_count.txt")
    with open(deck_path, "w") as deck:
        deck.write(DECK.format(
            fin_ghz=F_IN / 1e9, header=corner.header, netlist=corner.netlist,
            extra_cells=spice.kit_cells(corner.netlist, KIT_CELLS), cap_um=TANK_CAP_UM, fin_tank=F_TANK,
            drive_ma=DRIVE_MA, enable_on=ENABLE_NS * 1e-9, enable_done=(ENABLE_NS + 0.1) * 1e-9,
            reset_points=reset_points, case_sources=sources, half=corner.vdd / 2, vdd_value=corner.vdd,
            word_delay=WORD_DELAY_NS, state_file=state_file, step=step, stop=stop, data=data_path))
    return deck_path, data_path, words, cases, stop, step


def build_standby(corner):
    work = str(corner.folder)
    deck_path = os.path.join(work, "mmd_standby.sp")
    data_path = os.path.join(work, "mmd_standby.txt")
    with open(deck_path, "w") as deck:
        deck.write(STANDBY.format(header=corner.header, netlist=corner.netlist,
                                  extra_cells=spice.kit_cells(corner.netlist, KIT_CELLS), data=data_path))
    return deck_path, data_path


def read_standby(data_path):
    # supplies deliver negative current, the bias pins take positive current
    signs = {"i(vmmd)": -1, "i(vdmy)": -1, "i(vprobe_mmd)": 1, "i(vprobe_dmy)": 1}
    found = {}
    try:
        with open(data_path) as record:
            for line in record:
                name, _, value = line.partition("=")
                if name.strip().lower() in signs:
                    found[name.strip().lower()] = float(value)
    except (OSError, ValueError) as broken:
        raise spice.SimulationError(f"cannot read {data_path}: {broken}") from broken
    if set(found) != set(signs) or not np.all(np.isfinite(list(found.values()))):
        raise spice.SimulationError(f"{data_path} holds {sorted(found)}, expected {sorted(signs)}")
    return sum(signs[name] * value for name, value in found.items()) * 1e6


def judge(data_path, vdd, words, cases, stop, step):
    t, wave = spice.read_table(data_path, COLUMNS, stop, step)
    differential = wave["inp"] - wave["inn"]
    supply = -wave["supply"]

    period = 1.0 / F_IN
    rising = crossings(t, differential, 0.0, "rise")
    falling = crossings(t, differential, 0.0, "fall")
    output_edges = crossings(t, wave["fdiv"], vdd / 2, "rise")
    releases = crossings(t, wave["rst_n"], vdd / 2, "rise")
    asserts = crossings(t, wave["rst_n"], vdd / 2, "fall")
    if releases.size != len(cases) + 1 or asserts.size != len(cases):
        raise spice.SimulationError(f"rst_n rose {releases.size} and fell {asserts.size} times, "
                                    f"{len(cases) + 1} releases planned")

    # walk: the first fdiv edge ends the division that started at release, and word k sets the division after edge k
    walk_end = asserts[0] if asserts.size else t[-1]
    walk_edges = output_edges[(output_edges > releases[0]) & (output_edges < walk_end)]
    spice.check_count(walk_edges.size, len(words) + 1, "fdiv edges in the walk", data_path)
    edges = walk_edges[:len(words) + 1]

    # fdiv phase against the rising input edges; cycles are counted on whichever input edge lies further from fdiv
    phase = np.angle(np.mean(np.exp(2j * np.pi * (edges - rising[0]) * F_IN))) / (2 * np.pi) % 1.0
    input_edges = rising if 0.25 <= phase <= 0.75 else falling
    lengths = cycle_lengths(input_edges, edges)
    walk_errors = count_errors(lengths, words)
    for k, (got, want) in enumerate(zip(lengths, words)):
        if got != want:
            print(f"mmd bench: division {k} after {words[k - 1] if k else 'reset'} lasted {got}, word {want}",
                  file=sys.stderr)

    window = (t >= edges[0]) & (t <= edges[-1])
    swing = tank_swing(t[window], wave["clkp"][window] - wave["clkn"][window])
    if not SWING_LIMITS_V[0] <= swing <= SWING_LIMITS_V[1]:
        raise spice.SimulationError(f"tank swing {swing:.3f} V lies outside {SWING_LIMITS_V[0]} to "
                                    f"{SWING_LIMITS_V[1]} V")

    # releases: the one after enable with 16 presented, then one for every first modulus
    firsts = [16] + [case["first"] for case in cases]
    followings = [None] + [case["following"] for case in cases]
    ends = np.append(asserts, t[-1])
    phases, excess, following_errors = [], [], 0
    for first, following, release, end in zip(firsts, followings, releases, ends):
        found = output_edges[(output_edges > release) & (output_edges < end)]
        if found.size == 0:
            raise spice.SimulationError(f"{data_path}: no fdiv edge after the release at {release * 1e9:.2f} ns")

        # a first division too long to leave room for the second is judged, not dropped
        counted = cycle_lengths(input_edges, np.concatenate(([release], found[:2])))
        before = np.searchsorted(input_edges, release) - 1
        phases.append((release - input_edges[before]) / (input_edges[before + 1] - input_edges[before]))
        excess.append(counted[0] - first)
        if following is not None and found.size < 2:
            following_errors += 1
            print(f"mmd bench: release with word {first} gave no second fdiv edge before the next reset",
                  file=sys.stderr)
        elif following is not None and counted[1] != following:
            following_errors += 1
            print(f"mmd bench: division after release with word {first} lasted {counted[1]}, word {following}",
                  file=sys.stderr)
    releases_wrong, latency = release_errors(phases, excess)
    for first, cycle_phase, extra in zip(firsts, phases, excess):
        print(f"mmd bench: release at phase {cycle_phase:.3f}, word {first}, {first + extra} cycles to the "
              f"first fdiv edge", file=sys.stderr)
    step_phase = latency_step(phases, excess, latency) if releases_wrong == 0 else float("nan")

    # capture instant: the last rise of the word register's clock before each fdiv edge of the walk
    advance = capture_advance(crossings(t, wave["capture"], vdd / 2, "rise"), edges)

    # delay from the last input rising edge before each fdiv rising edge
    offset = (edges - rising[0]) * F_IN
    delay_ps = (phase + (offset - phase + 0.5) % 1.0 - 0.5) * period * 1e12

    power_mw = np.trapezoid(supply[window], t[window]) / (edges[-1] - edges[0]) * vdd * 1e3

    return {"count_errors": walk_errors + following_errors + releases_wrong,
            "walk_errors": walk_errors,
            "release_errors": releases_wrong,
            "cycles_checked": lengths.size + 2 * len(cases) + 1,
            "release_latency_cycles": latency,
            "release_step_phase": step_phase,
            "release_phases": phases,
            "release_excess": excess,
            "power_mw": power_mw,
            "delay_ps": delay_ps,
            "advance_ps": advance * 1e12,
            "tank_swing_v": swing}


def run_timed(deck_path, log_path):
    """spice.run that also returns the simulator's CPU seconds, for a deck that runs beside others."""
    deck_path = Path(deck_path)
    with cores.core(), open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                                   cwd=deck_path.parent)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode != 0:
        raise spice.SimulationError(f"ngspice exited {process.returncode} on {deck_path}, see {log_path}")
    spice.check_log(Path(log_path).read_text(errors="replace"), log_path, spice.RUN_FAILURES)
    return usage.ru_utime + usage.ru_stime


def hot_fast_run(corner, work):
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    header = work / "header.spice"
    header.write_text(spice.crossing_header(Path(corner.header).read_text(), HOT_FAST_TEMP, HOT_FAST_VDD,
                                            HOT_FAST_PASSIVES))
    hot = dataclasses.replace(corner, header=str(header), vdd=HOT_FAST_VDD, temp=HOT_FAST_TEMP)
    deck_path, data_path, words, cases, stop, step = build(hot, MODULI, (HOT_FAST_FIRST,), work)
    cpu_s = run_timed(deck_path, work / "mmd_count.log")
    result = judge(data_path, hot.vdd, words, cases, stop, step)
    result["cpu_minutes"] = cpu_s / 60
    return result


def release_latency(corner, work):
    """Release latency and step phase of the MMD at the corner, from a run of releases with no walk.

    Any division of the wrong length fails the run, because a latency read from a faulty release means nothing.
    """
    deck_path, data_path, words, cases, stop, step = build(corner, (), LATENCY_FIRSTS, work)
    spice.run(deck_path, os.path.join(str(work), "mmd_count.log"), spice.RUN_FAILURES)
    result = judge(data_path, corner.vdd, words, cases, stop, step)
    if result["count_errors"]:
        raise spice.SimulationError(f"the release run in {work} counted {result['count_errors']} divisions wrong")
    return result["release_latency_cycles"], result["release_step_phase"]


def count_run(corner, walk_moduli, firsts, work):
    deck_path, data_path, words, cases, stop, step = build(corner, walk_moduli, firsts, work)
    cpu_s = run_timed(deck_path, os.path.join(str(work), "mmd_count.log"))
    result = judge(data_path, corner.vdd, words, cases, stop, step)
    result["cpu_minutes"] = cpu_s / 60
    return result


def main():
    try:
        corner = spice.corner()

        # the walk, the releases and at ss the crossing case are decks of their own, run side by side, so the
        # crossing adds no wall time to the ss bench, which ends near the end of the sign-off
        with ThreadPoolExecutor(3) as pool:
            walk_job = pool.submit(count_run, corner, MODULI, (), corner.folder / "walk")
            release_job = pool.submit(count_run, corner, (), FIRST_MODULI, corner.folder / "release")
            hot_job = None
            if corner.name == HOT_FAST_CORNER:
                hot_job = pool.submit(hot_fast_run, corner, corner.folder / "hot_fast")
            walk, releases = walk_job.result(), release_job.result()
            hot = hot_job.result() if hot_job else None
        result = dict(walk)
        result["count_errors"] = walk["walk_errors"] + releases["count_errors"]
        result["cycles_checked"] = walk["cycles_checked"] + releases["cycles_checked"]
        for key in ("release_errors", "release_latency_cycles", "release_step_phase"):
            result[key] = releases[key]

        standby_path, standby_data = build_standby(corner)
        standby_cpu_s = run_timed(standby_path, corner.folder / "mmd_standby.log")
        standby_ua = read_standby(standby_data)
    except (ValueError, spice.SimulationError) as broken:
        fail(str(broken))

    print(f"count_errors = {result['count_errors']}")
    print(f"release_errors = {result['release_errors']}")
    print(f"cycles_checked = {result['cycles_checked']}")
    print(f"release_latency_cycles = {result['release_latency_cycles']}")
    print(f"release_step_phase = {result['release_step_phase']:.3f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"standby_ua = {standby_ua:.3f}")
    print(f"fdiv_delay_ps = {np.mean(result['delay_ps']):.1f}")
    print(f"fdiv_delay_spread_ps = {np.ptp(result['delay_ps']):.1f}")
    print(f"tank_swing_v = {result['tank_swing_v']:.3f}")

    # the capture leads fdiv by whole input cycles plus a delay, which the logic bench takes at lock
    advance = result["advance_ps"]
    print(f"capture_advance_ps = {np.mean(advance):.1f}")
    print(f"capture_advance_spread_ps = {np.ptp(advance):.1f}")
    print(f"capture_excess_ps = {np.mean(advance) - CAPTURE_CYCLES * 1e12 / F_IN:.1f}")

    # wrong cycles of the walk and the two releases at the crossing, with the releases off one staircase
    if hot:
        print(f"hot_fast_count_errors = {hot['count_errors']}")
        print(f"hot_fast_release_errors = {hot['release_errors']}")
        print(f"hot_fast_cycles_checked = {hot['cycles_checked']}")
        print(f"hot_fast_release_latency_cycles = {hot['release_latency_cycles']}")
        print(f"hot_fast_power_mw = {hot['power_mw']:.3f}")
        print(f"hot_fast_tank_swing_v = {hot['tank_swing_v']:.3f}")
        print(f"hot_fast_cpu_minutes = {hot['cpu_minutes']:.1f}")

    print(f"walk_cpu_minutes = {walk['cpu_minutes']:.1f}")
    print(f"release_cpu_minutes = {releases['cpu_minutes']:.1f}")
    print(f"standby_cpu_minutes = {standby_cpu_s / 60:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")


if __name__ == "__main__":
    main()
