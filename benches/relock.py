#!/usr/bin/env python3
import copy
import importlib.util
import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# this script's own folder would shadow the model package with this file
sys.path[0] = ROOT

from lib import spice  # noqa: E402
from model import fit  # noqa: E402
from model.loop import Controls, Synthesizer  # noqa: E402
from model.mash import MODULUS, Mash  # noqa: E402

STANDBY = 1e-3
WAKE_CYCLES = 16
LIMIT_HZ = 50e3
AVERAGE_CYCLES = 32
LOCK_CYCLES = 3000
CANDIDATE_CYCLES = 512
RUN_CYCLES = 1600
# lock points this far inside the comparator trips, so a droop of the budget's 10 mV cannot trip them
INSIDE = 0.012
MIDDLE_CHANNEL = 5260e6
N_INT = 16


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


def first_division(ratio, lag, mmd_delay, f_in, latency):
    """Word presented at release so that the first fdiv edge lands one reference period plus lag after it."""
    return math.floor(ratio + (lag - mmd_delay) * f_in) - latency


def exact_word(frequency, f_ref):
    fraction = round((frequency / (2 * f_ref) - N_INT) * MODULUS)
    return fraction, 2 * f_ref * (N_INT + fraction / MODULUS)


class Wake:
    """Standby and wake as the architecture's sequencer gives them, driven from the loop model.

    params.release_latency is the MMD's own, and logic_latency the constant that the logic subtracts from the
    first word; the two differ at a corner whose MMD releases later or earlier than the logic assumes.
    """

    def __init__(self, params, band, frequency, logic_latency=None):
        self.params, self.band = params, band
        self.logic_latency = params.release_latency if logic_latency is None else logic_latency
        self.fraction, self.channel = exact_word(frequency, params.f_ref)
        self.ratio = self.channel / (2 * params.f_ref)
        self.f_in = self.channel / 2

    def controls(self, **changes):
        return Controls(bank=self.band, **changes)

    def locked(self):
        """The locked loop at every cycle of the candidate stretch, with the lag its next edge would have."""
        synthesizer = Synthesizer(self.params, seed=None)
        vtune = synthesizer.tuning.vtune_for(self.band, self.channel)
        synthesizer.set_state(vtune, vtune, vtune)
        mash = Mash(N_INT, self.fraction)
        words = []
        for _ in range(LOCK_CYCLES):
            words.append(mash.cycle())
            synthesizer.cycle(self.controls(modulus=words[-1]))
        states, deviation = [], []
        lags = []
        for k in range(CANDIDATE_CYCLES):
            words.append(mash.cycle())
            outputs = synthesizer.cycle(self.controls(modulus=words[-1]))
            if len(outputs.fdiv_edges) != 1 or outputs.win_up or outputs.win_dn:
                raise spice.SimulationError(f"the model is not in lock at {self.channel / 1e6:.3f} MHz")
            deviation.append(outputs.vco_cycles * self.params.f_ref - self.channel)
            lags.append(outputs.fdiv_edges[0])
            # the next edge ends the division captured at this cycle's edge, the word placed a cycle before
            predicted = lags[-1] + (words[-2] - self.ratio) / self.f_in
            states.append({"synthesizer": copy.deepcopy(synthesizer), "mash": copy.deepcopy(mash),
                           "kept": words[-1], "lag": predicted, "vtune": outputs.vtune})
        settle_time(deviation, self.params.period)
        return states

    def candidates(self, states):
        """Kept modulator states at the ends of the locked lag and of the release word's truncation."""
        p = self.params
        exact = [self.ratio + (s["lag"] - p.mmd_delay) * self.f_in for s in states]
        remainder = [value - math.floor(value) for value in exact]
        picks = {"lag_max": int(np.argmax([s["lag"] for s in states])),
                 "lag_min": int(np.argmin([s["lag"] for s in states])),
                 "cut_max": int(np.argmax(remainder)), "cut_min": int(np.argmin(remainder))}
        return {name: states[index] for name, index in picks.items()}

    def relock(self, state, droop):
        """Frequency error of each cycle from the first wake cycle, with C1 moved by droop over the standby."""
        p = self.params
        synthesizer = copy.deepcopy(state["synthesizer"])
        mash = copy.deepcopy(state["mash"])
        synthesizer.params = p.with_values(c1_leakage=-droop * p.c1 / STANDBY)
        synthesizer.network = type(synthesizer.network)(synthesizer.params)
        word = first_division(self.ratio, state["lag"], p.mmd_delay, self.f_in, self.logic_latency)

        # entry: pump, pfd and pair first, then the dividers and the oscillator
        synthesizer.cycle(self.controls(pfd_en=False, cp_en=False, lf_hold=True, modulus=N_INT))
        standby = self.controls(vco_en=False, div_en=False, div_rst_n=False, pfd_en=False, cp_en=False,
                                lf_hold=True, modulus=N_INT)
        synthesizer.rest(round(STANDBY / p.period) - 1, standby)

        # wake: the oscillator settles with the mmd held on the first word, then release
        deviation = []
        schedule = [self.controls(div_rst_n=False, pfd_en=False, cp_en=False, lf_hold=True, modulus=word)
                    for _ in range(WAKE_CYCLES)]
        # pfd and pump come on at the falling edge after release, so the model enables them a cycle later
        schedule.append(self.controls(pfd_en=False, cp_en=False, modulus=state["kept"]))
        for controls in schedule:
            outputs = synthesizer.cycle(controls)
            deviation.append(outputs.vco_cycles * p.f_ref - self.channel)
        landing = None
        for _ in range(RUN_CYCLES):
            outputs = synthesizer.cycle(self.controls(modulus=mash.cycle()))
            if landing is None and outputs.fdiv_edges:
                landing = outputs.fdiv_edges[0] - state["lag"]
            deviation.append(outputs.vco_cycles * p.f_ref - self.channel)
        if landing is None:
            raise spice.SimulationError("no fdiv edge after release")
        return settle_time(deviation, p.period), landing, word


def load_bench(name, function):
    spec = importlib.util.spec_from_file_location(f"{name}_bench", os.path.join(ROOT, "benches", f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    if not hasattr(module, function):
        raise spice.SimulationError(f"benches/{name}.py offers no {function}")
    return getattr(module, function)


def cpu_seconds():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def main():
    start = cpu_seconds()
    corner = spice.corner()
    print("# relock from the loop model with the architecture's wake sequence written in the bench, "
          "not the RTL under cocotb")
    droop_mv = load_bench("droop", "c1_droop_mv")(corner.folder / "droop")
    print(f"c1_droop_mv = {droop_mv:.5f}")
    droop_cpu = cpu_seconds()

    # the transistor mmd at this corner, released over its input cycle
    mmd_latency, step_phase = load_bench("mmd", "release_latency")(corner, corner.folder / "release")
    print(f"release_latency_cycles = {mmd_latency}")
    print(f"release_step_phase = {step_phase:.3f}")
    release_cpu = cpu_seconds()

    print(f"# netlist {fit.netlist_digest(corner.netlist)}")
    params, found = fit.measure(corner, corner.folder / "fit", [MIDDLE_CHANNEL], points=3, noise=False,
                                log=lambda text: print(f"# {text}"))
    band = fit.channel_bands(found["centre"], [MIDDLE_CHANNEL])[MIDDLE_CHANNEL]
    fit_cpu = cpu_seconds()

    # the logic subtracts its own constant from the first word, and the model's mmd releases as the transistors do
    logic_latency = params.release_latency
    params = params.with_values(release_latency=mmd_latency)
    print(f"logic_release_latency_cycles = {logic_latency}")
    print(f"band = {band}")
    print(f"pump_up_mid_ua = {params.pump_up[1] * 1e6:.2f}")

    ends = {"low": params.vt_low_trip + INSIDE, "high": params.vdd - params.vt_high_headroom - INSIDE}
    results, landings = {}, {}
    for end, level in ends.items():
        tuning = Synthesizer(params).tuning
        wake = Wake(params, band, float(tuning.frequency(band, level)), logic_latency)
        print(f"channel_{end}_mhz = {wake.channel / 1e6:.4f}")
        print(f"gain_{end}_mhz_per_v = {float(tuning.gain(band, level)) / 1e6:.1f}")
        for name, state in wake.candidates(wake.locked()).items():
            for sign, label in ((-1, "down"), (1, "up")):
                key = f"{end}_{name}_{label}"
                relock, landing, word = wake.relock(state, sign * droop_mv * 1e-3)
                results[key], landings[key] = relock, landing
                print(f"relock_{key}_us = {relock * 1e6:.3f}")
                print(f"landing_{key}_ps = {landing * 1e12:.1f}")
                print(f"first_word_{key} = {word}")
    worst = worst_case(results)
    print(f"relock_case = {worst}")
    print(f"landing_worst_ps = {max(abs(value) for value in landings.values()) * 1e12:.1f}")
    print(f"relock_us = {results[worst] * 1e6:.3f}")

    end = cpu_seconds()
    print(f"droop_cpu_s = {droop_cpu - start:.0f}")
    print(f"release_cpu_s = {release_cpu - droop_cpu:.0f}")
    print(f"fit_cpu_s = {fit_cpu - release_cpu:.0f}")
    print(f"model_cpu_s = {end - fit_cpu:.0f}")
    print(f"cpu_s = {end - start:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"relock bench: {error}", file=sys.stderr)
        sys.exit(1)
