#!/usr/bin/env python3
"""Closed-loop runs of the synthesizer at one corner, at the fraction of channel 5240 MHz.

    python3 benches/loop/run.py loop    the loop bench: the oscillator fitted on transistors, then side by side
                                 a phase step on the whole transistor deck started in lock, and the
                                 settling run with the behavioural oscillator and dividers
    python3 benches/loop/run.py full    the whole transistor deck settling from its preset (make lock-full)
    python3 benches/loop/run.py swaps   the settling run with the stand-ins replaced one block at a time

The corner comes from signoff: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD.
DRIQO_LOOP_JOBS=1 runs the two loop runs one after the other, DRIQO_LOOP_REREAD=1 measures the records
already in $SIGNOFF_DIR, and DRIQO_SWAP_GAIN=fitted runs the swaps at the fitted gain.
"""

import dataclasses
import importlib.util
import json
import multiprocessing
import os
import re
import resource
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

import loopdeck as deck  # noqa: E402
from lib import cores, loop_measure, measure, spice  # noqa: E402
from model.mash import RESET_MODULUS, Mash, channel_fraction  # noqa: E402

CHANNEL = 5240e6
FIRST_BANK = 4
START_PHASE_ERROR = 0.2e-9
START_OFFSET_HZ = 1e6
SETTLE_TIME = 2e-6

# the locked run starts with the divider this much late and judges this many reference cycles
STEP_PHASE = 0.3e-9
LOCKED_CYCLES = 16
DEADBAND_NS = 0.05
# The reference is placed from the fit's release count and delay. The release is retimed to an input
# edge whose phase differs between the two runs, so the first fdiv edge is fixed only to about one
# divider input period (0.38 ns at 2.62 GHz), and a larger start error means the placement is wrong.
START_ERROR_BOUND = 0.4e-9
# a word update this close to a capture edge leaves the expected modulus in doubt
CAPTURE_GUARD = 0.5e-9


# whole-deck timeline: kick at 0.1 ns, amplitude settled by the divider's release
MMD_RELEASE = 10e-9
# oscillator fit: vtune steps through three points, each measured once the tank has settled
TUNING_POINTS = (0.5, 0.6, 0.7)
FIT_STEPS = (12e-9, 20e-9)
FIT_END = 28e-9
FIT_SETTLE = 3e-9

# the pin crosses mid-supply half a rise time, and its rc, after the source starts
REF_CROSSING = 0.155e-9
# divisions between the fdiv edge that takes a word and the division that word sets
CAPTURE_LATENCY = 0

# The settling run's divisions are whole half-rate counts of its phase record to within 4 ps at the
# fdiv pin (0.2 ps rms at ss), and lie in the modulator's range.
DIVISION_TOLERANCE = 0.01
MODULI = (13, 20)

# core-token priorities (lib/cores.py), below every other bench's 5
LOCKED_PRIORITY = 0
FIT_PRIORITY = 1

TRANSISTOR_STEP = {"step": 2e-12, "max": 3.6e-12}
BEHAVIOURAL_STEP = {"step": 10e-12, "max": 50e-12}

LOGIC = [deck.ROOT / "rtl/mash.sv", deck.ROOT / "rtl/loop_logic.sv"]
SETTLE = [deck.ROOT / "benches/loop/settle_top.sv", deck.ROOT / "benches/loop/divider_model.sv"] + LOGIC
STAND_INS = deck.ROOT / "benches/loop/stand_ins.sp"

TRANSISTOR = {"pfd": "pfd", "cp": "cp", "lf": "lf", "bias": "bias"}
BEHAVIOURAL = {"pfd": "pfd_model", "cp": "cp_model", "lf": "lf_model", "bias": "bias_model"}


class Corner:
    def __init__(self):
        found = spice.corner()
        self.header, self.netlist, self.folder = found.header, found.netlist, found.folder
        self.vdd, self.name = found.vdd, found.name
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


def controls(corner, timeline, release, supply=deck.SHARED_SUPPLY):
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
    return deck.control_lines(static, edges, supply=supply["logic"])


def lf_presets(blocks, vtune):
    """The filter's inner nodes at the preset: C1's top plate at vtune, its switched bottom plate at vss."""
    if blocks["lf"] != "lf":
        return [f"v(xlf.mid)={vtune:.5f}"]
    return [f"v(xlf.c1t)={vtune:.5f}", "v(xlf.c1b)=0"]


def first_division(fit, vtune, release):
    """Phase target of the first fdiv edge: RESET_MODULUS half-rate cycles after release at the preset vtune.

    The counting divider it replaces counted from the first input edge after release, so its first edge
    fell within a cycle of this one. The settling run places the reference from the edge itself.
    """
    offset, gain = deck.half_rate_line(fit["control"], fit["frequency"])
    return int(np.ceil((offset + gain * vtune) * release)) + RESET_MODULUS


def loop_deck(corner, name, *, fit, blocks, vtune, timeline, end, saves, release=MMD_RELEASE,
              supply=deck.SHARED_SUPPLY, keep_trtol=False):
    """The closed loop; fit None puts the oscillator and dividers on transistors."""
    if fit is None:
        image, inputs, outputs, delay = corner.logic_image, "", "", "10p"
        oscillator = deck.oscillator(corner.netlist, supply) + deck.QVCO_KICK
        step = TRANSISTOR_STEP
    else:
        # one Icarus image a process, so the behavioural divider shares the logic's
        # a d_cosim delay below the largest step lets Icarus run past a step that ngspice then rejects
        image, delay = corner.settle_image, "100p"
        inputs = " fdiv_seen rise_seen mmd_rstn_d " + deck.bits(first_division(fit, vtune, release), deck.TARGET_BITS)
        outputs = " " + " ".join(deck.target_nets("rt", "_d") + deck.target_nets("ft", "_d"))
        oscillator = deck.phase_oscillator(fit, supply["logic"], CHANNEL)
        if fit.get("vtune_cap"):
            oscillator += deck.vtune_varactor(fit["vtune_cap"], corner.header) + "\n"
        step = BEHAVIOURAL_STEP
    ref_delay = timeline.ref_delay if timeline else 0.0
    body = deck.COMMON.format(ref_delay=f"{ref_delay:.6e}", n_int_bits=deck.bits(16, 5),
                              n_frac_bits=deck.bits(corner.fraction, 20), logic_image=image,
                              divider_inputs=inputs, divider_outputs=outputs, logic_delay=delay,
                              word_buffers=deck.word_buffers(supply["logic"]),
                              supply_sources=deck.supply_sources(supply),
                              **{f"supply_{block}": net for block, net in supply.items()}, **blocks)
    initial = [f"v(vtune)={vtune:.5f}", f"v(cpout)={vtune:.5f}"] + lf_presets(blocks, vtune)
    if fit is not None:
        initial.append("v(phase)=0")
    text = "\n".join([
        f"{name} at {corner.name}",
        deck.header_lines(corner.header, corner.netlist),
        f".include {STAND_INS}" if any(v.endswith("_model") for v in blocks.values()) else "",
        deck.OPTIONS,
        body,
        oscillator,
        controls(corner, timeline, release, supply),
        ".ic " + " ".join(initial),
        corner.nodeset if blocks["bias"] == "bias" and blocks["pfd"] == "pfd" else "",
        deck.transient(name, step, end, saves, keep_trtol),
    ])
    return deck.write_deck(corner.folder, name, text)


def simulate(corner, name, text_path, saves):
    """One run; its record must reach the stop time of its tran line within one step."""
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", Path(text_path).read_text(), re.M)
    if not tran:
        raise RuntimeError(f"{text_path} has no tran line")
    deck.run_ngspice(text_path, corner.folder / f"{name}.log")
    return spice.read_table(corner.folder / f"{name}.txt", saves, float(tran.group(2)), float(tran.group(3)))


def bank_fit(corner, bank):
    """One transistor run of the oscillator at one bank, with the lock point that its parabola gives.

    The oscillator carries its real loads: both dividers, the MMD on I and mmd_dummy on Q, the
    buffers and the mixer loads. A parabola through the three points gives the lock point and the
    local gain there, because the tuning curve bends too much for a chord. The MMD, released at 16,
    gives its delay and its first count, and the charge that vtune takes through its 1 kohm on the
    step nearest the lock point gives the varactors' capacitance.
    """
    name = f"fit_bank{bank}"
    saves = ["v(di_p)", "v(di_n)", "v(ip)", "v(in)", "v(qp)", "v(qn)", "v(fdiv)", "v(tune_source)", "v(vtune)"]
    text = deck.fit_deck(corner.header, corner.netlist, bank, TUNING_POINTS, FIT_STEPS, MMD_RELEASE,
                         deck.transient(name, TRANSISTOR_STEP, FIT_END, saves), corner.nodeset)
    path = deck.write_deck(corner.folder, name, text)
    time_axis, waves = simulate(corner, name, path, saves)
    divided = deck.differential_edges(time_axis, waves["v(di_p)"], waves["v(di_n)"])
    windows = [(FIT_STEPS[0] - 4e-9, FIT_STEPS[0])]
    windows += [(step + FIT_SETTLE, stop) for step, stop in zip(FIT_STEPS, FIT_STEPS[1:] + (FIT_END,))]
    frequency = []
    for start, stop in windows:
        inside = divided[(divided > start) & (divided < stop)]
        spice.check_count(inside.size, 8, f"divided edges between {start * 1e9:.0f} and {stop * 1e9:.0f} ns", name)
        frequency.append(2 * measure.frequency_from_crossings(inside))
    i_edges = deck.differential_edges(time_axis, waves["v(ip)"], waves["v(in)"])
    q_edges = deck.differential_edges(time_axis, waves["v(qp)"], waves["v(qn)"])
    if measure.quadrature_mode(i_edges[i_edges > windows[0][0]], q_edges[q_edges > windows[0][0]]) != 1:
        raise RuntimeError(f"{name}: the oscillator did not run with I leading Q")

    fdiv = deck.edges(time_axis, waves["v(fdiv)"], corner.vdd)
    fdiv = fdiv[fdiv > MMD_RELEASE]
    spice.check_count(fdiv.size, 1, "fdiv edges after release", name)
    counted = divided[(divided > MMD_RELEASE) & (divided < fdiv[0])]
    delay = float(fdiv[0] - counted[-1])

    if np.any(np.diff(frequency) <= 0):
        raise RuntimeError(f"{name}: frequency does not rise with vtune")
    curve = np.polyfit(TUNING_POINTS, frequency, 2)
    roots = np.roots(curve - np.array([0, 0, CHANNEL]))
    real = roots[np.isreal(roots)].real
    slope = np.polyder(curve)
    # the root on the rising side of the parabola, nearest the fit points
    rising = real[np.polyval(slope, real) > 0] if real.size else real
    if rising.size:
        v_lock = float(rising[np.argmin(np.abs(rising - TUNING_POINTS[1]))])
    else:
        v_lock = TUNING_POINTS[0] + (CHANNEL - frequency[0]) * (TUNING_POINTS[2] - TUNING_POINTS[0]) / (
            frequency[2] - frequency[0])
    if not 0.45 <= v_lock <= corner.vdd - 0.45:
        return {"v_lock": v_lock}

    kvco = float(np.polyval(slope, v_lock))
    control = [0.0, corner.vdd]
    line = [CHANNEL + kvco * (v - v_lock) for v in control]
    nearest = int(np.argmin([abs((a + b) / 2 - v_lock) for a, b in zip(TUNING_POINTS, TUNING_POINTS[1:])]))
    capacitance = loop_measure.charge_capacitance(
        time_axis, waves["v(tune_source)"], waves["v(vtune)"], 1e3, FIT_STEPS[nearest] - 1e-9,
        FIT_STEPS[nearest + 1] if nearest + 1 < len(FIT_STEPS) else FIT_END)
    return {"kvco": kvco, "v_lock": v_lock, "control": control, "frequency": line,
            "points_hz": frequency, "mmd_delay": delay, "first_count": int(counted.size),
            "vtune_cap": capacitance}


def fit_oscillator(corner):
    """The first bank from corner.bank whose lock point lies inside the window, as the logic's band step
    would reach it one code at a time, with that bank's fit.

    The first bank runs beside the bank below it, because the channel lies above the first bank's window
    at tt and ss and inside it at ff, so the chain needs one round of simulation where it takes one step.
    A later bank runs alone. Every bank's run is the one that a run after run search would make, so the
    chosen bank and its fit are the same.
    """
    jobs = int(os.environ.get("DRIQO_FIT_JOBS", "2"))
    fits = {}
    direction = 0
    for _ in range(4):
        if not 0 <= corner.bank <= 7:
            break
        if corner.bank not in fits:
            wanted = [corner.bank] if direction else [corner.bank, corner.bank - 1]
            wanted = [bank for bank in wanted if 0 <= bank <= 7 and bank not in fits][:jobs]
            with ProcessPoolExecutor(max_workers=len(wanted), mp_context=multiprocessing.get_context("fork")) as pool:
                runs = {bank: pool.submit(bank_fit, corner, bank) for bank in wanted}
                # a run that fails stops the search only if the chain reaches its bank
                for bank, job in runs.items():
                    try:
                        fits[bank] = job.result()
                    except (RuntimeError, spice.SimulationError) as error:
                        fits[bank] = error
        fit = fits[corner.bank]
        if isinstance(fit, Exception):
            raise fit
        # bank step toward the window's centre, as the logic's band step would
        if fit["v_lock"] > corner.vdd - 0.45:
            direction = -1
        elif fit["v_lock"] < 0.45:
            direction = 1
        else:
            return fit
        corner.bank += direction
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
    spice.check_count(fdiv.size, 1, "fdiv edges after release", name)
    return float(fdiv[0])


def output_edges(fit, time_axis, waves, fdiv):
    """The divider input's rising edges: on transistors the I divider's, in the settling run the phase's.

    The settling run's divisions must each be a whole number of half-rate cycles of its phase record.
    """
    if fit is None:
        return deck.differential_edges(time_axis, waves["v(di_p)"], waves["v(di_n)"])
    counts, departure = deck.division_counts(time_axis, waves["v(phase)"], fdiv)
    if departure > DIVISION_TOLERANCE or counts.min() < MODULI[0] or counts.max() > MODULI[1]:
        raise RuntimeError(f"settling run: divisions of {counts.min()} to {counts.max()} half-rate cycles, "
                           f"{departure:.2e} cycles from whole counts")
    return deck.phase_edges(time_axis, waves["v(phase)"])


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
        first = first[first > MMD_RELEASE]
        spice.check_count(first.size, 1, "fdiv edges after release", f"{name}_align")
        first = float(first[0])
    timeline = Timeline(first, START_PHASE_ERROR)

    saves = (["v(phase)"] if fit is not None else ["v(di_p)", "v(di_n)"]) + ["v(ref_pin)", "v(fdiv)", "v(vtune)"]
    before = cpu_seconds()
    path = loop_deck(corner, name, fit=fit, blocks=blocks, vtune=v_start, timeline=timeline,
                     end=timeline.first_ref + SETTLE_TIME + 0.5 * deck.T_REF, saves=saves)
    time_axis, waves = simulate(corner, name, path, saves)
    cpu = cpu_seconds() - before

    ref = deck.edges(time_axis, waves["v(ref_pin)"], corner.vdd)
    ref = ref[ref >= timeline.first_ref - 1e-9]
    spice.check_count(ref.size, int(SETTLE_TIME * deck.F_REF), "reference edges", name)
    fdiv = deck.edges(time_axis, waves["v(fdiv)"], corner.vdd)
    fdiv = fdiv[fdiv > MMD_RELEASE]
    spice.check_count(fdiv.size, int(SETTLE_TIME * deck.F_REF), "fdiv edges", name)
    start_error = fdiv[0] - ref[0] - deck.IOFF_FRACTION * deck.T_REF
    divided = output_edges(fit, time_axis, waves, fdiv)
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


def modulator_sequence(corner, count):
    """The modulator's words from reset at the channel, from the bit-exact model of rtl/mash.sv."""
    return Mash(16, corner.fraction, True).run(count)


def locked_cycles(corner, fit):
    """The whole transistor deck started in lock with the divider STEP_PHASE late.

    Cycle lengths are checked against the modulator model from reset, pump signs against each
    cycle's phase error, and the output frequency of every reference cycle is the step response.
    """
    timeline = Timeline(first_fdiv_guess(fit), STEP_PHASE)
    saves = ["v(di_p)", "v(di_n)", "v(ref_pin)", "v(fdiv)", "i(vpump)", "v(vtune)", "v(cpout)",
             "v(xlf.c1t)", "v(xlf.c1b)"]
    end = timeline.first_ref + (LOCKED_CYCLES + 0.6) * deck.T_REF
    before = cpu_seconds()
    path = loop_deck(corner, "locked", fit=None, blocks=TRANSISTOR, vtune=fit["v_lock"], timeline=timeline,
                     end=end, saves=saves)
    time_axis, waves = simulate(corner, "locked", path, saves)
    cpu = cpu_seconds() - before

    divided = deck.differential_edges(time_axis, waves["v(di_p)"], waves["v(di_n)"])
    fdiv = deck.edges(time_axis, waves["v(fdiv)"], corner.vdd)
    fdiv = fdiv[fdiv > MMD_RELEASE]
    spice.check_count(fdiv.size, LOCKED_CYCLES + 1, "fdiv edges after release", "locked")
    fdiv = fdiv[:LOCKED_CYCLES + 1]
    rising = deck.edges(time_axis, waves["v(ref_pin)"], corner.vdd)
    falling = deck.edges(time_axis, waves["v(ref_pin)"], corner.vdd, "fall")
    ref = rising[rising >= timeline.first_ref - 0.5 * deck.T_REF]
    spice.check_count(ref.size, LOCKED_CYCLES + 1, "reference edges", "locked")
    ref = ref[:LOCKED_CYCLES + 1]
    delay = float(fdiv[0] - divided[divided < fdiv[0]][-1])

    # the logic presents a new word at every falling edge of its clock after its release
    release = timeline.logic_release + 0.1e-9
    sequence = modulator_sequence(corner, LOCKED_CYCLES + 8)
    at_release = loop_measure.expected_moduli([MMD_RELEASE + 0.1e-9], falling, release, sequence,
                                              guard=CAPTURE_GUARD)
    if at_release[0] != RESET_MODULUS:
        raise RuntimeError(f"the mmd is released on word {at_release[0]}, the fit placed the reference for 16")
    moduli = loop_measure.expected_moduli(fdiv, falling, release, sequence, latency=CAPTURE_LATENCY,
                                          guard=CAPTURE_GUARD)
    expected = moduli[:LOCKED_CYCLES]
    lengths = measure.cycle_lengths(divided, fdiv)
    count = measure.count_errors(lengths, expected)

    offset_ns = deck.IOFF_FRACTION * deck.T_REF * 1e9
    judged = ref[:LOCKED_CYCLES]
    bounds = np.concatenate((judged - 0.25 * deck.T_REF, [judged[-1] + 0.75 * deck.T_REF]))
    charge = measure.cycle_charges(time_axis, waves["i(vpump)"], bounds)
    signs = measure.sign_errors(judged, fdiv[:LOCKED_CYCLES], charge, offset_ns, deadband_ns=DEADBAND_NS)
    late, early = loop_measure.judged_signs(judged, fdiv[:LOCKED_CYCLES], offset_ns, DEADBAND_NS)
    start_phase = fdiv[0] - ref[0] - offset_ns * 1e-9
    response = loop_measure.cycle_frequency_deviation(divided, ref, CHANNEL)
    return {"count_errors": count, "sign_errors": signs, "judged_late": late, "judged_early": early,
            "distinct_moduli": len(set(expected.tolist())), "lengths": lengths.tolist(),
            "expected": expected.tolist(), "charges_fc": (charge * 1e15).tolist(),
            "phase_ns": ((fdiv[:LOCKED_CYCLES] - judged) * 1e9).tolist(), "mmd_delay": delay,
            "start_phase_ns": start_phase * 1e9, "start_error_ns": (start_phase - STEP_PHASE) * 1e9,
            "lag_s": float(fdiv[0] - ref[0]), "moduli": moduli.tolist(),
            "vtune_start_v": float(np.interp(ref[0], time_axis, waves["v(vtune)"])),
            "cpout_start_v": float(np.interp(ref[0], time_axis, waves["v(cpout)"])),
            "c1_start_v": float(np.interp(ref[0], time_axis, waves["v(xlf.c1t)"] - waves["v(xlf.c1b)"])),
            "vtune_preset_v": float(fit["v_lock"]), "response_hz": response.tolist(),
            "vtune_v": np.interp(ref, time_axis, waves["v(vtune)"]).tolist(), "cpu_s": cpu}


def model_available():
    return importlib.util.find_spec("model.loop") is not None and importlib.util.find_spec("model.fit") is not None


def model_fit_runs(folder):
    """The model's own block runs at this corner (pump, PFD and tuning table), or None without the model."""
    if not model_available():
        return None
    from model import fit as model_fit

    with open(folder / "model_fit.txt", "w") as log:
        return model_fit.measure(spice.corner(), folder, [CHANNEL], log=lambda text: print(text, file=log))


def model_params(corner, fit, measured):
    """The loop model's parameters at this corner, or None without the model.

    The model's fit measures only the bands nearest the channel at vmid and runs each band as a
    straight line through its vmid point otherwise, so the band of the locked run takes the parabola
    of this bench's fit run instead, with the MMD delay and vtune capacitance measured there, all at
    the same corner.
    """
    if measured is None:
        return None
    params, found = measured
    return with_loop_fit(params, corner.bank, fit, measured_bands=found["bands"])


def with_loop_fit(params, bank, fit, measured_bands=()):
    curve = np.polyfit(TUNING_POINTS, fit["points_hz"], 2)
    table = [list(row) for row in params.tuning_hz]
    if bank not in measured_bands:
        table[bank] = [float(np.polyval(curve, v)) for v in params.tuning_vtune]
    return params.with_values(tuning_hz=table, mmd_delay=fit["mmd_delay"], c_varactor=fit["vtune_cap"])


def model_step_response(corner, params, locked):
    """The model's per-cycle output frequency deviation, started from the locked run's state.

    The state is the run's vtune, C1 voltage and cpout at the first judged reference edge and the
    lag of the first fdiv edge behind it, and the moduli are the same modulator sequence.
    """
    from model import loop as model_loop

    start = (locked["vtune_start_v"], locked["c1_start_v"], locked["lag_s"], locked["cpout_start_v"])
    return np.asarray(model_loop.step_response(params, start, locked["moduli"], LOCKED_CYCLES, bank=corner.bank,
                                               icp=2, ioff=3, channel_hz=CHANNEL), dtype=float)


def locked_failures(locked):
    """Conditions without which the locked run checks too little; each fails the bench."""
    failures = []
    if locked["judged_late"] == 0 or locked["judged_early"] == 0:
        failures.append(f"judged cycles of one sign only ({locked['judged_late']} late, {locked['judged_early']} early)")
    if locked["distinct_moduli"] < 2:
        failures.append("the judged cycles hold a single modulus")
    if abs(locked["start_error_ns"]) > START_ERROR_BOUND * 1e9:
        failures.append(f"start error {locked['start_error_ns']:.3f} ns beyond {START_ERROR_BOUND * 1e9:.2f} ns")
    return failures


def stage(function, *arguments):
    """One stage in a worker process, with the CPU time of the simulators it started."""
    before = cpu_seconds()
    result = function(*arguments)
    return result, cpu_seconds() - before


def ranked_stage(rank, function, *arguments):
    """stage, with its simulators at this priority for the run's core tokens (lib/cores.py)."""
    with cores.ranked(rank):
        return stage(function, *arguments)


def swap_stages():
    """Stand-ins first, then the filter, pump, phase detector and bias on transistors in turn."""
    blocks = dict(BEHAVIOURAL)
    stages = [("stand_ins", dict(blocks))]
    for block in ("lf", "cp", "pfd", "bias"):
        blocks[block] = TRANSISTOR[block]
        stages.append((block, dict(blocks)))
    return stages


# oscillator stand-in for the swaps at the plan's design gain, with no varactor capacitance on vtune
NOMINAL_FIT = {"kvco": 230e6, "v_lock": 0.6, "control": [0.0, 1.2],
               "frequency": [CHANNEL - 0.6 * 230e6, CHANNEL + 0.6 * 230e6], "mmd_delay": 290e-12}


def print_fit(corner, fit):
    print(f"bank = {corner.bank}")
    print(f"kvco_mhz_per_v = {fit['kvco'] / 1e6:.2f}")
    print(f"vtune_lock_v = {fit['v_lock']:.4f}")
    print(f"mmd_delay_ps = {fit['mmd_delay'] * 1e12:.1f}")
    print(f"vtune_cap_pf = {fit['vtune_cap'] * 1e12:.3f}")


def print_settle(result, prefix=""):
    print(f"{prefix}freq_error_khz = {abs(result['freq_error_khz']):.3f}")
    print(f"{prefix}freq_error_signed_khz = {result['freq_error_khz']:.3f}")
    print(f"{prefix}start_phase_error_ns = {result['start_error_ns']:.4f}")


def swaps(corner):
    gain = os.environ.get("DRIQO_SWAP_GAIN", "design")
    if gain == "design":
        fit = NOMINAL_FIT
    elif gain == "fitted":
        fit = fit_oscillator(corner)
        print_fit(corner, fit)
    else:
        raise SystemExit(f"DRIQO_SWAP_GAIN must be design or fitted, not {gain}")
    print(f"swap_kvco_{gain}_mhz_per_v = {fit['kvco'] / 1e6:.2f}")
    print(f"swap_vtune_cap_pf = {fit.get('vtune_cap', 0.0) * 1e12:.3f}")
    only = os.environ.get("DRIQO_STAGE")
    for label, blocks in swap_stages():
        if only and label != only:
            continue
        result = settle(corner, fit, blocks, f"swap_{label}")
        print(f"swap_{label}_freq_error_khz = {result['freq_error_khz']:.3f}")
        print(f"swap_{label}_cpu_s = {result['cpu_s']:.0f}")


def loop(corner):
    # the model's own block runs need no bank, so they run beside the bank fits
    fork = multiprocessing.get_context("fork")
    # The locked run, the longest single run of the sign-off, starts last in the row order, so it and the
    # fits it waits for take the core tokens ahead of the other benches' runs; the settling run takes its turn.
    with ProcessPoolExecutor(max_workers=1, mp_context=fork) as side:
        model_job = side.submit(ranked_stage, FIT_PRIORITY, model_fit_runs, corner.folder)
        before = cpu_seconds()
        with cores.ranked(FIT_PRIORITY):
            fit = fit_oscillator(corner)
        print_fit(corner, fit)
        print(f"fit_cpu_s = {cpu_seconds() - before:.0f}")

        # The transistor run and the settling run go side by side, one simulator each. DRIQO_LOOP_JOBS=1
        # runs them one after the other on a loaded machine, the settling run first because it is the shorter.
        jobs = int(os.environ.get("DRIQO_LOOP_JOBS", "2"))
        with ProcessPoolExecutor(max_workers=jobs, mp_context=fork) as pool:
            settle_job = pool.submit(stage, settle, corner, fit, TRANSISTOR, "settle")
            locked_job = pool.submit(ranked_stage, LOCKED_PRIORITY, locked_cycles, corner, fit)
            measured, model_stage_cpu = model_job.result()
            print(f"model_fit_stage_cpu_s = {model_stage_cpu:.0f}")
            params = model_params(corner, fit, measured)
            if params is not None:
                (corner.folder / "model_params.json").write_text(json.dumps(dataclasses.asdict(params)))
            result, settle_stage_cpu = settle_job.result()
            print_settle(result)
            print(f"settle_cpu_s = {result['cpu_s']:.0f}")
            print(f"settle_stage_cpu_s = {settle_stage_cpu:.0f}")
            locked, locked_stage_cpu = locked_job.result()

    (corner.folder / "locked.json").write_text(json.dumps(locked))
    print(f"count_errors = {locked['count_errors']}")
    print(f"sign_errors = {locked['sign_errors']}")
    print(f"judged_late_cycles = {locked['judged_late']}")
    print(f"judged_early_cycles = {locked['judged_early']}")
    print(f"distinct_moduli = {locked['distinct_moduli']}")
    print(f"start_phase_ns = {locked['start_phase_ns']:.3f}")
    print(f"start_error_ns = {locked['start_error_ns']:.3f}")
    for cycle, deviation in enumerate(locked["response_hz"]):
        print(f"step_deviation_c{cycle:02d}_mhz = {deviation / 1e6:.3f}")
    if params is not None:
        response = model_step_response(corner, params, locked)
        for cycle, deviation in enumerate(response):
            print(f"model_deviation_c{cycle:02d}_mhz = {deviation / 1e6:.3f}")
        print(f"step_error_pct = {loop_measure.step_error_pct(locked['response_hz'], response):.2f}")
    print(f"locked_cpu_s = {locked['cpu_s']:.0f}")
    print(f"locked_stage_cpu_s = {locked_stage_cpu:.0f}")
    return locked_failures(locked)


def main(mode):
    # figures reach the log as each run ends, so a run stopped later still leaves the earlier ones
    sys.stdout.reconfigure(line_buffering=True)
    # the blocks' operating point comes first, before the fits
    with cores.ranked(FIT_PRIORITY):
        corner = Corner()
    started, wall = cpu_seconds(), time.monotonic()
    failures = []
    if mode == "swaps":
        swaps(corner)
        return
    if mode == "loop":
        failures = loop(corner)
    elif mode == "full":
        fit = fit_oscillator(corner)
        print_fit(corner, fit)
        result = settle(corner, None, TRANSISTOR, "full", transistor_fit=fit)
        print_settle(result)
        print(f"full_cpu_s = {result['cpu_s']:.0f}")
    else:
        raise SystemExit(f"unknown mode {mode}")
    print(f"bench_cpu_s = {cpu_seconds() - started:.0f}")
    print(f"bench_wall_s = {time.monotonic() - wall:.0f}")
    if failures:
        for failure in failures:
            print(f"locked run: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "loop")
