#!/usr/bin/env python3
"""Closed-loop runs of the synthesizer at one corner, at the fraction of channel 5240 MHz.

    python3 benches/loop/run.py loop    the loop bench: the oscillator fitted on transistors, ten reference
                                 cycles on transistors started in lock, and the settling run with the
                                 behavioural oscillator and dividers
    python3 benches/loop/run.py full    the whole transistor deck settling from its preset (make lock-full)
    python3 benches/loop/run.py swaps   the settling run with the stand-ins replaced one block at a time

The corner comes from signoff: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD.
"""

import json
import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import loopdeck as deck  # noqa: E402
from lib import measure  # noqa: E402
from model.mash import channel_fraction  # noqa: E402

CHANNEL = 5240e6
FIRST_BANK = 4
START_PHASE_ERROR = 0.2e-9
START_OFFSET_HZ = 1e6
SETTLE_TIME = 2e-6
LOCKED_CYCLES = 10

# whole-deck timeline: kick at 0.1 ns, amplitude settled by the divider's release
MMD_RELEASE = 10e-9
# oscillator fit: vtune steps between two points, each measured once the tank has settled
TUNING_POINTS = (0.5, 0.7)
FIT_STEP = 12e-9
FIT_END = 20e-9
FIT_SETTLE = 3e-9

# the pin crosses mid-supply half a rise time, and its rc, after the source starts
REF_CROSSING = 0.155e-9
# divisions between the fdiv edge that takes a word and the division that word sets
CAPTURE_LATENCY = 0

TRANSISTOR_STEP = {"step": 2e-12, "max": 3.6e-12}
BEHAVIOURAL_STEP = {"step": 10e-12, "max": 50e-12}

LOGIC = [deck.ROOT / "rtl/mash.sv", deck.ROOT / "rtl/loop_logic.sv"]
SETTLE = [deck.ROOT / "benches/loop/settle_top.sv", deck.ROOT / "benches/loop/divider_model.sv"] + LOGIC
STAND_INS = deck.ROOT / "benches/loop/stand_ins.sp"

TRANSISTOR = {"pfd": "pfd", "cp": "cp", "lf": "lf", "bias": "bias"}
BEHAVIOURAL = {"pfd": "pfd_model", "cp": "cp_model", "lf": "lf_model", "bias": "bias_model"}


class Corner:
    def __init__(self):
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.logic_image = deck.compile_image(LOGIC, "loop_logic", self.folder / "loop_logic.vvp")
        self.settle_image = deck.compile_image(SETTLE, "settle_top", self.folder / "settle_top.vvp")
        self.fraction = channel_fraction(CHANNEL)
        self.bank = FIRST_BANK
        self.nodeset = deck.block_nodeset(self.header, self.netlist, self.folder)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Timeline:
    """Enables and releases around the first reference edge that pairs with the first fdiv edge."""

    def __init__(self, first_fdiv, phase_error):
        offset = deck.IOFF_FRACTION * deck.T_REF
        self.first_ref = first_fdiv - offset - phase_error
        cycles = int(np.floor(self.first_ref / deck.T_REF))
        self.ref_delay = self.first_ref - cycles * deck.T_REF - REF_CROSSING
        if self.ref_delay < 0:
            self.ref_delay += deck.T_REF
        self.pfd_enable = self.first_ref - 0.45 * deck.T_REF
        self.logic_release = self.first_ref - 1.35 * deck.T_REF
        if self.logic_release < 1e-9:
            raise RuntimeError("the first fdiv edge comes too early to start the modulator before it")


def controls(corner, timeline, release):
    static = {"vco_en": 1, "div_en": 1, "buf_en": 1, "hold": 0, "cal": 0,
              "icp0": 0, "icp1": 1, "ioff0": 1, "ioff1": 1}
    static.update(bank0=corner.bank & 1, bank1=(corner.bank >> 1) & 1, bank2=(corner.bank >> 2) & 1)
    edges = {"mmd_rstn": [(release, 1)]}
    if timeline is None:
        static.update(pfd_en=0, cp_en=0, logic_rstn=0)
    else:
        edges["pfd_en"] = [(timeline.pfd_enable, 1)]
        edges["cp_en"] = [(timeline.pfd_enable, 1)]
        edges["logic_rstn"] = [(timeline.logic_release, 1)]
    return deck.control_lines(static, edges)


def lf_presets(blocks, vtune):
    """The filter's inner nodes at the preset: C1's top plate at vtune, its switched bottom plate at vss."""
    if blocks["lf"] != "lf":
        return [f"v(xlf.mid)={vtune:.5f}"]
    return [f"v(xlf.c1t)={vtune:.5f}", "v(xlf.c1b)=0"]


def loop_deck(corner, name, *, fit, blocks, vtune, timeline, end, saves, release=MMD_RELEASE):
    """The closed loop; fit None puts the oscillator and dividers on transistors."""
    if fit is None:
        image, inputs, outputs, delay = corner.logic_image, "", "", "10p"
        oscillator = deck.OSCILLATOR + deck.QVCO_KICK
        step = TRANSISTOR_STEP
    else:
        # one Icarus image a process, so the behavioural divider shares the logic's
        image, inputs, outputs = corner.settle_image, " vco2_d mmd_rstn_d", " fdiv_d"
        delay = f"{fit['mmd_delay']:.4e}"
        oscillator = deck.BEHAVIOURAL_OSCILLATOR.format(
            control=" ".join(f"{v:.4f}" for v in fit["control"]),
            frequency=" ".join(f"{f / 2:.6e}" for f in fit["frequency"]))
        step = BEHAVIOURAL_STEP
    ref_delay = timeline.ref_delay if timeline else 0.0
    body = deck.COMMON.format(ref_delay=f"{ref_delay:.6e}", n_int_bits=deck.bits(16, 5),
                              n_frac_bits=deck.bits(corner.fraction, 20), logic_image=image,
                              divider_inputs=inputs, divider_outputs=outputs, logic_delay=delay,
                              word_buffers=deck.word_buffers(), **blocks)
    initial = [f"v(vtune)={vtune:.5f}", f"v(cpout)={vtune:.5f}"] + lf_presets(blocks, vtune)
    text = "\n".join([
        f"{name} at {corner.name}",
        deck.header_lines(corner.header, corner.netlist),
        f".include {STAND_INS}" if any(v.endswith("_model") for v in blocks.values()) else "",
        deck.OPTIONS,
        body,
        oscillator,
        controls(corner, timeline, release),
        ".ic " + " ".join(initial),
        corner.nodeset if blocks["bias"] == "bias" and blocks["pfd"] == "pfd" else "",
        deck.transient(name, step, end, saves),
    ])
    return deck.write_deck(corner.folder, name, text)


def simulate(corner, name, text_path, saves):
    """One run; its record must reach the stop time of its tran line within one step."""
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", Path(text_path).read_text(), re.M)
    if not tran:
        raise RuntimeError(f"{text_path} has no tran line")
    deck.run_ngspice(text_path, corner.folder / f"{name}.log")
    return deck.read_table(corner.folder / f"{name}.txt", saves, float(tran.group(2)), float(tran.group(3)))


def fit_oscillator(corner):
    """Frequency against vtune around the channel, at the corner, from one transistor run.

    The oscillator carries its real loads: both dividers, the MMD on I and mmd_dummy on Q, the
    buffers and the mixer loads. The MMD, released at 16, gives its delay and its first count.
    """
    for attempt in range(4):
        name = f"fit_bank{corner.bank}"
        saves = ["v(di_p)", "v(di_n)", "v(ip)", "v(in)", "v(qp)", "v(qn)", "v(fdiv)"]
        text = deck.fit_deck(corner.header, corner.netlist, corner.bank, TUNING_POINTS, FIT_STEP, MMD_RELEASE,
                             deck.transient(name, TRANSISTOR_STEP, FIT_END, saves), corner.nodeset)
        path = deck.write_deck(corner.folder, name, text)
        time_axis, waves = simulate(corner, name, path, saves)
        divided = deck.differential_edges(time_axis, waves["v(di_p)"], waves["v(di_n)"])
        first = divided[(divided > FIT_STEP - 4e-9) & (divided < FIT_STEP)]
        second = divided[(divided > FIT_STEP + FIT_SETTLE) & (divided < FIT_END)]
        if first.size < 8 or second.size < 8:
            raise RuntimeError(f"{name}: the divided oscillator has too few edges")
        i_edges = deck.differential_edges(time_axis, waves["v(ip)"], waves["v(in)"])
        q_edges = deck.differential_edges(time_axis, waves["v(qp)"], waves["v(qn)"])
        if measure.quadrature_mode(i_edges[i_edges > FIT_STEP - 4e-9], q_edges[q_edges > FIT_STEP - 4e-9]) != 1:
            raise RuntimeError(f"{name}: the oscillator did not run with I leading Q")

        fdiv = deck.edges(time_axis, waves["v(fdiv)"], corner.vdd)
        fdiv = fdiv[fdiv > MMD_RELEASE]
        if fdiv.size < 1:
            raise RuntimeError(f"{name}: no fdiv edge after release")
        counted = divided[(divided > MMD_RELEASE) & (divided < fdiv[0])]
        delay = float(fdiv[0] - counted[-1])

        f_a = 2 * measure.frequency_from_crossings(first)
        f_b = 2 * measure.frequency_from_crossings(second)
        kvco = (f_b - f_a) / (TUNING_POINTS[1] - TUNING_POINTS[0])
        if kvco <= 0:
            raise RuntimeError(f"{name}: frequency does not rise with vtune")
        v_lock = TUNING_POINTS[0] + (CHANNEL - f_a) / kvco

        # bank step toward the window's centre, as the logic's band step would
        if v_lock > corner.vdd - 0.45:
            corner.bank -= 1
        elif v_lock < 0.45:
            corner.bank += 1
        else:
            control = [0.0, corner.vdd]
            frequency = [f_a + kvco * (v - TUNING_POINTS[0]) for v in control]
            return {"kvco": kvco, "v_lock": v_lock, "control": control, "frequency": frequency,
                    "mmd_delay": delay, "first_count": int(counted.size)}
        if not 0 <= corner.bank <= 7:
            break
    raise RuntimeError(f"no bank holds {CHANNEL / 1e6:.0f} MHz inside the window")


def first_fdiv_guess(fit):
    """First fdiv edge after release at the locked vtune, within half a divider input cycle.

    The fit run counts the divided edges from release to the first fdiv edge; the first of them comes
    anywhere in the first input period, so half a period is taken for it.
    """
    period = 2 / (fit["frequency"][0] + fit["kvco"] * fit["v_lock"])
    return MMD_RELEASE + (fit["first_count"] - 0.5) * period + fit["mmd_delay"]


def transistor_prerun(corner, vtune, name):
    """The whole deck with the loop open, up to the first fdiv edge after release."""
    saves = ["v(di_p)", "v(di_n)", "v(fdiv)"]
    end = MMD_RELEASE + 9e-9
    path = loop_deck(corner, name, fit=None, blocks=TRANSISTOR, vtune=vtune, timeline=None, end=end,
                     saves=saves)
    time_axis, waves = simulate(corner, name, path, saves)
    fdiv = deck.edges(time_axis, waves["v(fdiv)"], corner.vdd)
    fdiv = fdiv[fdiv > MMD_RELEASE]
    if fdiv.size < 1:
        raise RuntimeError(f"{name}: no fdiv edge after release")
    return float(fdiv[0])


def output_edges(fit, corner, time_axis, waves):
    if fit is not None:
        return deck.edges(time_axis, waves["v(vco2)"], corner.vdd)
    return deck.differential_edges(time_axis, waves["v(di_p)"], waves["v(di_n)"])


def settle(corner, fit, blocks, name, transistor_fit=None):
    """Preset 1 MHz high and 0.2 ns late, run 2 us, and take the mean error of the last 32 cycles."""
    gain = transistor_fit or fit
    v_start = gain["v_lock"] + START_OFFSET_HZ / gain["kvco"]
    if fit is None:
        first = transistor_prerun(corner, v_start, f"{name}_align")
    else:
        path = loop_deck(corner, f"{name}_align", fit=fit, blocks=blocks, vtune=v_start, timeline=None,
                         end=MMD_RELEASE + 12e-9, saves=["v(fdiv)"])
        time_axis, waves = simulate(corner, f"{name}_align", path, ["v(fdiv)"])
        first = deck.edges(time_axis, waves["v(fdiv)"], corner.vdd)
        first = float(first[first > MMD_RELEASE][0])
    timeline = Timeline(first, START_PHASE_ERROR)

    saves = (["v(vco2)"] if fit is not None else ["v(di_p)", "v(di_n)"]) + ["v(ref_pin)", "v(fdiv)", "v(vtune)"]
    before = cpu_seconds()
    path = loop_deck(corner, name, fit=fit, blocks=blocks, vtune=v_start, timeline=timeline,
                     end=timeline.first_ref + SETTLE_TIME + 0.5 * deck.T_REF, saves=saves)
    time_axis, waves = simulate(corner, name, path, saves)
    cpu = cpu_seconds() - before

    ref = deck.edges(time_axis, waves["v(ref_pin)"], corner.vdd)
    ref = ref[ref >= timeline.first_ref - 1e-9]
    fdiv = deck.edges(time_axis, waves["v(fdiv)"], corner.vdd)
    start_error = fdiv[fdiv > MMD_RELEASE][0] - ref[0] - deck.IOFF_FRACTION * deck.T_REF
    divided = output_edges(fit, corner, time_axis, waves)
    error = 2 * measure.freq_error_khz(divided, ref, CHANNEL / 2)
    trace = transient_trace(time_axis, waves, ref, divided)
    (corner.folder / f"{name}_trace.json").write_text(json.dumps(trace))
    return {"freq_error_khz": error, "start_error_ns": start_error * 1e9, "cpu_s": cpu}


def transient_trace(time_axis, waves, ref, divided):
    """Output frequency averaged over each reference cycle, and vtune, for the lock plot."""
    points = []
    for start, stop in zip(ref[:-1], ref[1:]):
        inside = divided[(divided >= start) & (divided < stop)]
        if inside.size >= 3:
            points.append([float(start), float(2 * measure.frequency_from_crossings(inside)),
                           float(np.interp(start, time_axis, waves["v(vtune)"]))])
    return points


def locked_cycles(corner, fit):
    """Ten reference cycles on transistors from the locked preset: cycle lengths and pump signs."""
    timeline = Timeline(first_fdiv_guess(fit), 0.0)
    saves = ["v(di_p)", "v(di_n)", "v(ref_pin)", "v(fdiv)", "i(vpump)",
             "v(p0)", "v(p1)", "v(p2)", "v(p3)", "v(p4)"]
    end = timeline.first_ref + (LOCKED_CYCLES + 0.6) * deck.T_REF
    before = cpu_seconds()
    path = loop_deck(corner, "locked", fit=None, blocks=TRANSISTOR, vtune=fit["v_lock"], timeline=timeline,
                     end=end, saves=saves)
    time_axis, waves = simulate(corner, "locked", path, saves)
    cpu = cpu_seconds() - before

    divided = deck.differential_edges(time_axis, waves["v(di_p)"], waves["v(di_n)"])
    fdiv = deck.edges(time_axis, waves["v(fdiv)"], corner.vdd)
    fdiv = fdiv[fdiv > MMD_RELEASE]
    ref = deck.edges(time_axis, waves["v(ref_pin)"], corner.vdd)
    ref = ref[ref >= timeline.first_ref - 0.5 * deck.T_REF][:LOCKED_CYCLES]
    if fdiv.size < LOCKED_CYCLES + 1 or ref.size < LOCKED_CYCLES:
        raise RuntimeError(f"{fdiv.size} fdiv and {ref.size} reference edges in the locked run")
    delay = float(fdiv[0] - divided[divided < fdiv[0]][-1])

    # each fdiv edge takes the word on the pins, which sets a later division
    words = [sum(int(round(np.interp(t, time_axis, waves[f"v(p{bit})"]) / corner.vdd)) << bit
                 for bit in range(5)) for t in fdiv]
    lengths = measure.cycle_lengths(divided, fdiv[:LOCKED_CYCLES + 1])
    expected = ([16] * CAPTURE_LATENCY + words)[:LOCKED_CYCLES]
    count = measure.count_errors(lengths, expected)

    bounds = np.concatenate((ref - 0.25 * deck.T_REF, [ref[-1] + 0.75 * deck.T_REF]))
    charge = measure.cycle_charges(time_axis, waves["i(vpump)"], bounds)
    signs = measure.sign_errors(ref, fdiv[:LOCKED_CYCLES], charge, deck.IOFF_FRACTION * deck.T_REF * 1e9,
                                deadband_ns=0.05)
    start_error = fdiv[0] - ref[0] - deck.IOFF_FRACTION * deck.T_REF
    return {"count_errors": count, "sign_errors": signs, "lengths": lengths.tolist(), "expected": expected,
            "charges_fc": (charge * 1e15).tolist(), "phase_ns": ((fdiv[:LOCKED_CYCLES] - ref) * 1e9).tolist(),
            "mmd_delay": delay, "start_error_ns": start_error * 1e9, "cpu_s": cpu}


def swap_stages():
    """Stand-ins first, then the filter, pump, phase detector and bias on transistors in turn."""
    blocks = dict(BEHAVIOURAL)
    stages = [("stand_ins", dict(blocks))]
    for block in ("lf", "cp", "pfd", "bias"):
        blocks[block] = TRANSISTOR[block]
        stages.append((block, dict(blocks)))
    return stages


# oscillator stand-in for the swaps, at the plan's gain
NOMINAL_FIT = {"kvco": 230e6, "v_lock": 0.6, "control": [0.0, 1.2],
               "frequency": [CHANNEL - 0.6 * 230e6, CHANNEL + 0.6 * 230e6], "mmd_delay": 290e-12}


def main(mode):
    corner = Corner()
    started = cpu_seconds()
    if mode == "swaps":
        only = os.environ.get("DRIQO_STAGE")
        for label, stage in swap_stages():
            if only and label != only:
                continue
            result = settle(corner, NOMINAL_FIT, stage, f"swap_{label}")
            print(f"swap_{label}_freq_error_khz = {result['freq_error_khz']:.3f}")
            print(f"swap_{label}_cpu_s = {result['cpu_s']:.0f}")
        return

    fit = fit_oscillator(corner)
    print(f"bank = {corner.bank}")
    print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.2f}")
    print(f"vtune_lock_v = {fit['v_lock']:.4f}")
    print(f"mmd_delay_ps = {fit['mmd_delay'] * 1e12:.1f}")
    if mode == "loop":
        locked = locked_cycles(corner, fit)
        (corner.folder / "locked.json").write_text(json.dumps(locked))
        print(f"count_errors = {locked['count_errors']}")
        print(f"sign_errors = {locked['sign_errors']}")
        print(f"locked_start_error_ns = {locked['start_error_ns']:.3f}")
        print(f"locked_cpu_s = {locked['cpu_s']:.0f}")

        result = settle(corner, fit, TRANSISTOR, "settle")
        print(f"freq_error_khz = {result['freq_error_khz']:.3f}")
        print(f"start_phase_error_ns = {result['start_error_ns']:.4f}")
        print(f"settle_cpu_s = {result['cpu_s']:.0f}")
    elif mode == "full":
        result = settle(corner, None, TRANSISTOR, "full", transistor_fit=fit)
        print(f"freq_error_khz = {result['freq_error_khz']:.3f}")
        print(f"start_phase_error_ns = {result['start_error_ns']:.4f}")
        print(f"full_cpu_s = {result['cpu_s']:.0f}")
    else:
        raise SystemExit(f"unknown mode {mode}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.0f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "loop")
