#!/usr/bin/env python3
import importlib.util
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# this script's own folder would shadow the model package with this file
sys.path[0] = ROOT

from lib import spice  # noqa: E402
from lib.divider import latency_step  # noqa: E402
from lib.measure import crossings, release_errors  # noqa: E402
from model import fit  # noqa: E402
from model.loop import Synthesizer  # noqa: E402
from model.mash import MODULUS  # noqa: E402

LIMIT_HZ = 50e3
AVERAGE_CYCLES = 32
STANDBY_CYCLES = 160000
PREFIX_CYCLES = 2400
CANDIDATE_CYCLES = 512
RUN_CYCLES = 1600
# the sequencer freezes the phase it holds three edges after standby is driven: two synchroniser flops and the
# edge that enters STANDBY_HOLD
ENTRY_EDGES = 3
# lock points this far inside the comparator trips, so a droop of the budget's 10 mV cannot trip them
INSIDE = 0.012
MIDDLE_CHANNEL = 5260e6
N_INT = 16
# the rtl's own constant, from its default
LOGIC_LATENCY = 3
# sum of phase and length that a consistent release run keeps within, in input cycles
RELEASE_SPREAD = 0.15
SOURCES = ["rtl/mash.sv", "rtl/regs.sv", "rtl/fdiv_counter.sv", "rtl/cal.sv", "rtl/lockdet.sv",
           "rtl/seq.sv", "rtl/driqo_logic.sv"]


def settle_time(deviation, period, limit=LIMIT_HZ, window=AVERAGE_CYCLES):
    """Time from the start of the record to the end of the first window after which every window's mean
    frequency error stays within the limit."""
    deviation = np.asarray(deviation, dtype=float)
    if deviation.ndim != 1 or deviation.size < 2 * window:
        raise ValueError(f"a record of {deviation.size} cycles is too short for windows of {window}")
    if not np.all(np.isfinite(deviation)):
        raise ValueError("the frequency record holds a value that is not a number")
    means = np.convolve(deviation, np.ones(window) / window, mode="valid")
    outside = np.flatnonzero(np.abs(means) > limit)
    if outside.size and outside[-1] >= means.size - window:
        raise spice.SimulationError(f"the loop is still {abs(means[-1]) / 1e3:.1f} kHz away at the end of the run")
    first = 0 if outside.size == 0 else outside[-1] + 1
    return (first + window) * period


def worst_case(results):
    """Key of the longest relock among the cases."""
    if not results:
        raise ValueError("no relock case was run")
    times = {key: float(value) for key, value in results.items()}
    if not all(math.isfinite(value) for value in times.values()):
        raise ValueError("a relock time is not a number")
    return max(times, key=times.get)


def exact_word(frequency, f_ref):
    fraction = round((frequency / (2 * f_ref) - N_INT) * MODULUS)
    return fraction, 2 * f_ref * (N_INT + fraction / MODULUS)


def release_fit(phases, lengths):
    """Release latency and fdiv delay of the model's MMD from releases on transistors.

    phases are where each release falls in its input cycle, from the rising input edge, and lengths the time
    from release to the first fdiv edge less the presented word, both in input cycles. The model counts
    from the first of its own input edges after release, so a release at phase f of the model's cycle gives
    1 - f + K + d. The model's edges sit at the transistors' step phase, taken midway in the gap of release
    phases that makes that sum most nearly constant. Returns K, d in input cycles within [0, 1), the step
    and the spread of the sum over the releases.
    """
    phases = np.asarray(phases, dtype=float)
    lengths = np.asarray(lengths, dtype=float)
    if phases.ndim != 1 or phases.shape != lengths.shape or phases.size < 3:
        raise ValueError(f"{phases.size} release phases against {lengths.size} lengths, three or more needed")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(lengths))):
        raise ValueError("a release phase or length is not a number")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("release phases must lie in [0, 1)")
    ordered = np.sort(phases)
    steps = (ordered + np.roll(ordered, -1) + np.append(np.zeros(ordered.size - 1), 1.0)) / 2 % 1.0
    best = None
    for step in steps:
        total = lengths + (phases - step) % 1.0
        if best is None or np.ptp(total) < best[0]:
            best = (float(np.ptp(total)), float(step), float(np.mean(total)))
    spread, step, total = best
    latency = math.floor(total - 1)
    return latency, total - 1 - latency, step, spread


def load_bench(name, function=None):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if function is None:
        return module
    if not hasattr(module, function):
        raise spice.SimulationError(f"benches/{name}.py offers no {function}")
    return getattr(module, function)


def release_part(corner, work, mmd, firsts, part):
    """One deck of releases: the staircase's phases and excess, and each release's phase and length."""
    work.mkdir(parents=True, exist_ok=True)
    deck_path, data_path, words, cases, stop, step = mmd.build(corner, (), firsts, work, part)
    spice.run(deck_path, work / "mmd_count.log", spice.RUN_FAILURES)
    judged = mmd.judge(data_path, corner.vdd, words, cases, stop, step)
    if judged["count_errors"]:
        raise spice.SimulationError(f"the release run in {work} counted {judged['count_errors']} divisions wrong")

    t, wave = spice.read_table(data_path, mmd.COLUMNS, stop, step)
    rising = crossings(t, wave["inp"] - wave["inn"], 0.0, "rise")
    output_edges = crossings(t, wave["fdiv"], corner.vdd / 2, "rise")
    releases = crossings(t, wave["rst_n"], corner.vdd / 2, "rise")
    asserts = np.append(crossings(t, wave["rst_n"], corner.vdd / 2, "fall"), t[-1])
    firsts = [words[0]] + [case["first"] for case in cases]
    period = float(np.median(np.diff(rising)))
    phases, lengths = [], []
    for first, release, end in zip(firsts, releases, asserts):
        found = output_edges[(output_edges > release) & (output_edges < end)]
        before = np.searchsorted(rising, release) - 1
        if found.size == 0 or before < 0 or before + 1 >= rising.size:
            raise spice.SimulationError(f"{data_path}: the release at {release * 1e9:.2f} ns has no first edge")
        phases.append((release - rising[before]) / (rising[before + 1] - rising[before]))
        lengths.append((found[0] - release) / period - first)
    return {"staircase_phases": judged["release_phases"], "staircase_excess": judged["release_excess"],
            "phases": phases, "lengths": lengths, "period": period}


def release_run(corner, work):
    """The mmd bench's releases alone on transistors at the corner: its staircase, and the model's K and delay.

    The releases run as two decks side by side, each placing its cases at the phases and with the
    following words that they would have in one deck of all six. Both decks begin with the release
    after enable, which is counted once.
    """
    mmd = load_bench("mmd")
    work = Path(work)
    firsts = list(mmd.LATENCY_FIRSTS)
    half = len(firsts) // 2
    slices = [(firsts[:half], (0, len(firsts))), (firsts[half:], (half, len(firsts)))]
    with ThreadPoolExecutor(len(slices)) as pool:
        parts = list(pool.map(lambda job: release_part(corner, work / f"part{job[0]}", mmd, *job[1]),
                              enumerate(slices)))

    def merged(key):
        # every part begins with the release after enable
        return parts[0][key] + [value for part in parts[1:] for value in part[key][1:]]

    staircase_phases, staircase_excess = merged("staircase_phases"), merged("staircase_excess")
    wrong, staircase_latency = release_errors(staircase_phases, staircase_excess)
    if wrong:
        raise spice.SimulationError(f"{wrong} releases in {work} lie off the staircase")
    staircase_step = latency_step(staircase_phases, staircase_excess, staircase_latency)

    phases, lengths = merged("phases"), merged("lengths")
    period = float(np.mean([part["period"] for part in parts]))
    latency, delay, step_phase, spread = release_fit(phases, lengths)
    if spread > RELEASE_SPREAD:
        raise spice.SimulationError(f"the releases in {work} do not fit one latency and delay: spread {spread:.3f} "
                                    f"input cycles")
    return {"staircase_latency": staircase_latency, "staircase_step": staircase_step,
            "latency": latency, "delay": delay * period, "step": step_phase, "spread": spread, "period": period}


def cocotb_relock(work, plan):
    """The relock cases on driqo_logic with the model as its analog side, under cocotb with Icarus."""
    from cocotb_tools.runner import get_runner

    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    plan_path, output = work / "relock_plan.json", work / "relock_output.jsonl"
    plan_path.write_text(json.dumps(plan))
    output.unlink(missing_ok=True)
    (work / "results.xml").unlink(missing_ok=True)
    runner = get_runner("icarus")
    # the rtl keeps its own release latency, whatever the mmd does at this corner
    runner.build(sources=[Path(ROOT) / s for s in SOURCES], hdl_toplevel="driqo_logic", build_dir=work / "sim",
                 timescale=("1ps", "1ps"), build_args=["-Wall"], always=True, log_file=work / "build.log")
    environment = {"LOGIC_ROOT": ROOT, "LOGIC_RESULTS": str(work / "logic_results.jsonl"),
                   "RELOCK_PLAN": str(plan_path), "RELOCK_OUTPUT": str(output)}
    saved = list(sys.path)
    sys.path[:0] = [os.path.join(ROOT, "tests", "logic")]
    try:
        runner.test(test_module="relock_cases", hdl_toplevel="driqo_logic", build_dir=work / "sim",
                    test_dir=work, testcase=["relock_cases"], seed=1, extra_env=environment,
                    results_xml=str(work / "results.xml"), log_file=work / "cases.log")
    finally:
        sys.path[:] = saved
    report = (work / "results.xml").read_text() if (work / "results.xml").exists() else ""
    return read_output(output.read_text() if output.exists() else "", report, plan)


def read_output(text, report, plan):
    """Surveys and cases of a cocotb run, after checking that the test passed and every case is there."""
    if "<testcase" not in report or any(tag in report for tag in ("<failure", "<error", "<skipped")):
        raise spice.SimulationError("the cocotb relock test did not pass to its end")
    entries = [json.loads(line) for line in text.splitlines() if line.strip()]
    surveys = {e["end"]: e["survey"] for e in entries if "survey" in e}
    cases = [e for e in entries if "case" in e]
    expected = len(plan["ends"]) * 4 * len(plan["droops"])
    if sorted(surveys) != sorted(end["name"] for end in plan["ends"]) or len(cases) != expected:
        raise spice.SimulationError(f"the cocotb run gave {len(surveys)} surveys and {len(cases)} cases, "
                                    f"expected {len(plan['ends'])} and {expected}")
    return surveys, cases


def check_survey(cycles, period):
    """The loop before standby: one fdiv edge a cycle, no window flag, locked and settled."""
    if not cycles or any(c["edges"] != 1 or c["flags"] or not c["cp_en"] for c in cycles):
        raise spice.SimulationError("the loop is not in lock over the candidate stretch")
    settle_time([c["deviation"] for c in cycles], period)


def judge_case(case, period):
    """Relock time of one case, after the checks that make it a wake of the kind intended."""
    problems = []
    if not case["kept_ok"]:
        problems.append("the kept phase is not the surveyed one")
    if case["first_word"] != case["rtl_first_word"]:
        problems.append(f"p at release {case['first_word']} differs from the sequencer's {case['rtl_first_word']}")
    if case["landing"] is None:
        problems.append("no landing")
    # the pfd and pump come on at the falling edge after the release edge, so the rtl shows them a cycle later
    if case["pump_after_release"] != case["release_cycle"] + 1:
        problems.append(f"pump enabled {case['pump_after_release']} cycles into wake, release at {case['release_cycle']}")
    if len(case["banks"]) != 1 or case["lost_lock"] or case["cal_fail"]:
        problems.append(f"banks {case['banks']}, lost_lock {case['lost_lock']}, cal_fail {case['cal_fail']}")
    if problems:
        raise spice.SimulationError(f"{case['end']} {case['case']}: {'; '.join(problems)}")
    return settle_time(case["deviation"], period)


def cpu_seconds():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def main():
    start = cpu_seconds()
    corner = spice.corner()
    print("# relock of the loop model around driqo_logic under cocotb, standby and wake from the rtl")

    # droop, the transistor mmd's releases and the model fit are independent, so they run side by side
    fit_log = []
    with ThreadPoolExecutor(3) as pool:
        droop_job = pool.submit(load_bench("droop", "c1_droop_mv"), corner.folder / "droop")
        release_job = pool.submit(release_run, corner, corner.folder / "release")
        fit_job = pool.submit(fit.measure, corner, corner.folder / "fit", [MIDDLE_CHANNEL], points=3, noise=False,
                              log=fit_log.append)
        droop_mv, release, (params, found) = droop_job.result(), release_job.result(), fit_job.result()
    print(f"c1_droop_mv = {droop_mv:.5f}")

    # the transistor mmd at this corner, released over its input cycle
    print(f"release_latency_cycles = {release['staircase_latency']}")
    print(f"release_step_phase = {release['staircase_step']:.3f}")
    print(f"mmd_latency_cycles = {release['latency']}")
    print(f"mmd_delay_ps = {release['delay'] * 1e12:.1f}")
    print(f"mmd_release_spread_cycles = {release['spread']:.3f}")
    print(f"release_input_period_ps = {release['period'] * 1e12:.1f}")

    print(f"# netlist {fit.netlist_digest(corner.netlist)}")
    for text in fit_log:
        print(f"# {text}")
    band = fit.channel_bands(found["centre"], [MIDDLE_CHANNEL])[MIDDLE_CHANNEL]
    prepared_cpu = cpu_seconds()

    # the model's mmd releases as the transistors do, and the rtl subtracts its own constant
    params = params.with_values(release_latency=release["latency"], mmd_delay=release["delay"])
    print(f"logic_release_latency_cycles = {LOGIC_LATENCY}")
    print(f"band = {band}")
    print(f"pump_up_mid_ua = {params.pump_up[1] * 1e6:.2f}")

    tuning = Synthesizer(params).tuning
    ends = []
    for name, level in (("low", params.vt_low_trip + INSIDE), ("high", params.vdd - params.vt_high_headroom - INSIDE)):
        fraction, channel = exact_word(float(tuning.frequency(band, level)), params.f_ref)
        ends.append({"name": name, "band": band, "n_frac": fraction, "channel": channel})
        print(f"channel_{name}_mhz = {channel / 1e6:.4f}")
        print(f"gain_{name}_mhz_per_v = {float(tuning.gain(band, level)) / 1e6:.1f}")
    plan = {"params": asdict(params), "ends": ends, "droops": [-droop_mv * 1e-3, droop_mv * 1e-3],
            "standby_cycles": STANDBY_CYCLES, "prefix_cycles": PREFIX_CYCLES, "candidate_cycles": CANDIDATE_CYCLES,
            "run_cycles": RUN_CYCLES, "entry_edges": ENTRY_EDGES, "logic_latency": LOGIC_LATENCY,
            "f_ref": params.f_ref}
    surveys, cases = cocotb_relock(corner.folder / "cosim", plan)

    for name, cycles in surveys.items():
        check_survey(cycles, params.period)
    results, landings = {}, {}
    for case in cases:
        key = f"{case['end']}_{case['case']}"
        results[key] = judge_case(case, params.period)
        landings[key] = case["landing"]
        print(f"relock_{key}_us = {results[key] * 1e6:.3f}")
        print(f"landing_{key}_ps = {case['landing'] * 1e12:.1f}")
        print(f"first_word_{key} = {case['first_word']}")
        print(f"lock_after_wake_{key}_cycles = {case['lock_cycle']}")
    worst = worst_case(results)
    print(f"relock_case = {worst}")
    print(f"landing_worst_ps = {max(abs(value) for value in landings.values()) * 1e12:.1f}")
    print(f"relock_us = {results[worst] * 1e6:.3f}")

    end = cpu_seconds()
    print(f"droop_release_fit_cpu_s = {prepared_cpu - start:.0f}")
    print(f"cosim_cpu_s = {end - prepared_cpu:.0f}")
    print(f"cpu_s = {end - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"relock bench: {error}", file=sys.stderr)
        sys.exit(1)
