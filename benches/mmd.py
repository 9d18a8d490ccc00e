#!/usr/bin/env python3
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lib import spice  # noqa: E402
from lib.measure import count_errors, crossings, cycle_lengths, release_errors  # noqa: E402

F_IN = 2.95e9
MODULI = range(13, 21)
RESET_NS = 2.0
WORD_DELAY_NS = 3.0
STEPS_PER_CYCLE = 50
SPARE_CYCLES = 40

# release cases: the modulator's 13 to 20 plus up to 3 ns of locked phase offset
FIRST_MODULI = range(13, 32)
LOAD_NS = 1.0
HOLD_NS = 2.5
FOLLOW_NS = 2.0
REASSERT_NS = 2.0
# release to first fdiv edge beyond the word, for scheduling only
LATENCY_CYCLES = 3

DECK = """mmd divider count at {fin_ghz} GHz
.include {header}
.include {netlist}
{extra_cells}
.options method=trap

* supplies, the mmd on its own
vmmd vdd_mmd 0 {{vdd}}
vbench vdd 0 {{vdd}}
ibias vdd vbias 20u

* div2 stand-in: a cml pair with the divider's 760 Ohm rppd loads and 0.4 V swing
vdrp gp 0 sin({{vdd/2}} {{vdd/2+0.3}} {fin})
vdrn gn 0 sin({{vdd/2}} {{-vdd/2-0.3}} {fin})
xdrp inn gp drive_tail 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
xdrn inp gn drive_tail 0 sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
idrive drive_tail 0 {drive_ma}m
xrdp vdd inp 0 rppd w=1.5u l=4.1u
xrdn vdd inn 0 rppd w=1.5u l=4.1u
cwdp inp 0 10f
cwdn inn 0 10f

* reset from the logic
vrst rst_in 0 pwl({reset_points})
xbrst rst_n rst_in vdd 0 sg13g2_buf_1

* modulus word, stepped a fixed time after each fdiv rising edge
vzero zero 0 0
azero [zero] [zero_d] word_adc
afdiv [fdiv] [fdiv_d] word_adc
.model word_adc adc_bridge(in_low={half} in_high={half} rise_delay=1p fall_delay=1p)
aword [zero_d] fdiv_d zero_d [w0 w1 w2 w3 w4] word_state
.model word_state d_state(clk_delay={word_delay}n reset_delay=1p state_file="{state_file}" reset_state=0)
adac [w0 w1 w2 w3 w4] [p0_walk p1_walk p2_walk p3_walk p4_walk] word_dac
.model word_dac dac_bridge(out_low=0 out_high={vdd_value} out_undef={half} t_rise=100p t_fall=100p)

* release cases: words on a timed schedule, selected once the walk is done
{case_sources}
xbp0 p0 p0_walk p0_case select vdd 0 sg13g2_mux2_1
xbp1 p1 p1_walk p1_case select vdd 0 sg13g2_mux2_1
xbp2 p2 p2_walk p2_case select vdd 0 sg13g2_mux2_1
xbp3 p3 p3_walk p3_case select vdd 0 sg13g2_mux2_1
xbp4 p4 p4_walk p4_case select vdd 0 sg13g2_mux2_1

xdut vdd_mmd 0 inp inn p0 p1 p2 p3 p4 fdiv rst_n vbias mmd

* fdiv load: a flip-flop clock pin and 20 fF of wire
xload load_q load_qn fdiv load_q vdd vdd 0 sg13g2_dfrbp_1
cwfdiv fdiv 0 20f

.tran {step:.5g} {stop:.5g} 0 {step:.5g}
.control
run
wrdata {data} v(inp) v(inn) v(fdiv) i(vmmd) v(rst_n)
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


subckt_defined = spice.subckt_defined
kit_cell = spice.kit_cell


def simulate(deck_path, log_path):
    try:
        spice.run(deck_path, log_path, spice.RUN_FAILURES)
    except spice.SimulationError as failure:
        fail(str(failure))


def following_word(index, first):
    following = MODULI[(3 * index + 1) % len(MODULI)]
    if following == first:
        following = MODULI[(3 * index + 2) % len(MODULI)]
    return following


def release_cases(start, firsts, period):
    """Reset pulses after the walk, one for each first modulus.

    The word changes to the first modulus while rst_n is low, and to the following word after
    release. Releases are spread evenly over the input cycle, because the release is asynchronous.
    """
    cases = []
    time = start
    for index, first in enumerate(firsts):
        phase = (index + 0.5) / len(firsts)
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


def build(work, header, netlist, vdd, walk_moduli, firsts):
    walk = de_bruijn_walk(list(walk_moduli))
    pairs = {(a, b) for a, b in zip(walk, walk[1:])}
    if len(pairs) != len(walk_moduli) ** 2:
        fail("the modulus walk misses a transition")

    # one division at 16, the power-up word, then the walk
    words = [16] + walk
    period = 1.0 / F_IN
    walk_end = (RESET_NS + 0.1) * 1e-9 + (sum(words) + SPARE_CYCLES) * period
    cases, stop = release_cases(walk_end, list(firsts), period)
    step = period / STEPS_PER_CYCLE

    state_file = os.path.join(work, "mmd_words.txt")
    write_state_file(state_file, words)
    reset_points, sources = case_sources(cases, words[-1])

    netlist_text = open(netlist).read()
    extra = "\n".join(kit_cell(cell) for cell in ("sg13g2_buf_1", "sg13g2_mux2_1", "sg13g2_dfrbp_1")
                      if not subckt_defined(netlist_text, cell))

    deck_path = os.path.join(work, "mmd_count.sp")
    data_path = os.path.join(work, "mmd_count.txt")
    with open(deck_path, "w") as deck:
        deck.write(DECK.format(
            fin_ghz=F_IN / 1e9, header=header, netlist=netlist, extra_cells=extra,
            fin=F_IN, drive_ma=0.4 / 760 * 1e3, reset_points=reset_points, case_sources=sources,
            half=vdd / 2, vdd_value=vdd, word_delay=WORD_DELAY_NS, state_file=state_file,
            step=step, stop=stop, data=data_path))
    return deck_path, data_path, words, cases


def judge(data_path, vdd, words, cases):
    try:
        table = np.loadtxt(data_path)
        t = table[:, 0]
        differential = table[:, 1] - table[:, 3]
        fdiv = table[:, 5]
        supply = -table[:, 7]
        reset = table[:, 9]
    except (OSError, ValueError, IndexError) as broken:
        fail(f"cannot read {data_path}: {broken}")

    period = 1.0 / F_IN
    rising = crossings(t, differential, 0.0, "rise")
    falling = crossings(t, differential, 0.0, "fall")
    output_edges = crossings(t, fdiv, vdd / 2, "rise")
    releases = crossings(t, reset, vdd / 2, "rise")
    asserts = crossings(t, reset, vdd / 2, "fall")
    if releases.size != len(cases) + 1 or asserts.size != len(cases):
        fail(f"rst_n rose {releases.size} and fell {asserts.size} times, {len(cases) + 1} releases planned")

    # walk: the first fdiv edge ends the division that started at release, and word k sets the division after edge k
    walk_edges = output_edges[(output_edges > releases[0]) & (output_edges < asserts[0])]
    if walk_edges.size < len(words) + 1:
        fail(f"{walk_edges.size} fdiv edges in the walk, {len(words) + 1} needed")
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

    # release cases: the first division from release and the one after it
    phases, excess, following_errors = [], [], 0
    ends = np.append(asserts[1:], t[-1])
    for case, release, end in zip(cases, releases[1:], ends):
        found = output_edges[(output_edges > release) & (output_edges < end)]
        if found.size < 2:
            fail(f"release at {release * 1e9:.2f} ns with word {case['first']} gave {found.size} fdiv edges")
        first, following = cycle_lengths(input_edges, np.concatenate(([release], found[:2])))
        before = np.searchsorted(input_edges, release) - 1
        phases.append((release - input_edges[before]) / (input_edges[before + 1] - input_edges[before]))
        excess.append(first - case["first"])
        if following != case["following"]:
            following_errors += 1
            print(f"mmd bench: division after release with word {case['first']} lasted {following}, "
                  f"word {case['following']}", file=sys.stderr)
    releases_wrong, latency = release_errors(phases, excess)
    for case, cycle_phase, extra in zip(cases, phases, excess):
        print(f"mmd bench: release at phase {cycle_phase:.2f}, word {case['first']}, "
              f"{case['first'] + extra} cycles to the first fdiv edge", file=sys.stderr)

    # delay from the last input rising edge before each fdiv rising edge
    offset = (edges - rising[0]) * F_IN
    delay_ps = (phase + (offset - phase + 0.5) % 1.0 - 0.5) * period * 1e12

    window = (t >= edges[0]) & (t <= edges[-1])
    power_mw = np.trapezoid(supply[window], t[window]) / (edges[-1] - edges[0]) * vdd * 1e3

    return {"count_errors": walk_errors + following_errors + releases_wrong,
            "release_errors": releases_wrong,
            "cycles_checked": lengths.size + 2 * len(cases),
            "release_latency_cycles": latency,
            "power_mw": power_mw,
            "delay_ps": delay_ps,
            "reset_to_fdiv_cycles": (edges[0] - releases[0]) * F_IN}


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = os.environ["SIGNOFF_DIR"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        fail(f"signoff environment incomplete: {missing}")

    deck_path, data_path, words, cases = build(work, header, netlist, vdd, MODULI, FIRST_MODULI)
    simulate(deck_path, os.path.join(work, "mmd_count.log"))
    try:
        result = judge(data_path, vdd, words, cases)
    except (ValueError, spice.SimulationError) as broken:
        fail(str(broken))

    print(f"count_errors = {result['count_errors']}")
    print(f"release_errors = {result['release_errors']}")
    print(f"cycles_checked = {result['cycles_checked']}")
    print(f"release_latency_cycles = {result['release_latency_cycles']}")
    print(f"power_mw = {result['power_mw']:.3f}")
    print(f"fdiv_delay_ps = {np.mean(result['delay_ps']):.1f}")
    print(f"fdiv_delay_spread_ps = {np.ptp(result['delay_ps']):.1f}")
    print(f"reset_to_fdiv_cycles = {result['reset_to_fdiv_cycles']:.2f}")


if __name__ == "__main__":
    main()
