#!/usr/bin/env python3
"""Supply power of every block of the whole transistor deck in lock, at the channel of the loop bench.

    python3 benches/power.py

The corner comes from signoff: $SIGNOFF_HEADER, $SIGNOFF_NETLIST, $SIGNOFF_DIR and $SIGNOFF_VDD.
"""

import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
# The script's own folder holds benches/model.py, which would shadow the model namespace package,
# so it is taken off the path before the loop bench imports the modulator model.
if sys.path and Path(sys.path[0] or ".").resolve() == ROOT / "benches":
    sys.path.pop(0)
sys.path.insert(0, str(ROOT / "benches" / "loop"))
sys.path.insert(0, str(ROOT))

import loopdeck as deck  # noqa: E402
from lib import loop_measure, spice  # noqa: E402

# averaging window: one cycle after the loop closes, then this many reference cycles
SETTLE_CYCLES = 1
WINDOW_CYCLES = 4
# phase of a cycle in lock against the 1.17 ns offset: the modulator's span plus the start's spread
LOCK_TOLERANCE = 0.8e-9

# printed name of each supply source
NAMES = {"qvco": "qvco", "divi": "div2_i", "divq": "div2_q", "bufi": "lobuf_i", "bufq": "lobuf_q",
         "mmd": "mmd", "dummy": "mmd_dummy", "pfd": "pfd", "cp": "cp", "lf": "lf", "bias": "bias",
         "logic": "logic_buffers"}


def loop_bench():
    spec = importlib.util.spec_from_file_location("loop_run", ROOT / "benches" / "loop" / "run.py")
    module = importlib.util.module_from_spec(spec)
    # the bank fits run in worker processes, which find bank_fit by its module's name
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


def lock_phases(ref, fdiv, start, stop, offset, tolerance=LOCK_TOLERANCE, cycles=WINDOW_CYCLES):
    """Lag of the first fdiv edge after each reference edge in the window; raises when out of lock."""
    ref = np.asarray(ref, dtype=float)
    fdiv = np.asarray(fdiv, dtype=float)
    inside = ref[(ref >= start) & (ref < stop)]
    spice.check_count(inside.size, cycles, "reference edges in the window", "power")
    lags = []
    for edge in inside:
        later = fdiv[fdiv > edge]
        if later.size == 0:
            raise spice.SimulationError(f"no fdiv edge after the reference edge at {edge * 1e9:.3f} ns")
        lags.append(later[0] - edge)
    lags = np.array(lags)
    if np.any(np.abs(lags - offset) > tolerance):
        raise spice.SimulationError(f"the loop is not in lock in the power window, lags {np.round(lags * 1e9, 3)} ns")
    return lags


def block_powers(time, currents, vdd, start, stop):
    powers = {block: loop_measure.supply_power_mw(time, currents[block], vdd, start, stop) for block in NAMES}
    return powers, sum(powers.values())


def main():
    loop = loop_bench()
    corner = loop.Corner()
    before = loop.cpu_seconds()
    fit = loop.fit_oscillator(corner)
    loop.print_fit(corner, fit)
    print(f"fit_cpu_s = {loop.cpu_seconds() - before:.0f}")

    # the locked preset with no phase step, every block on its own source
    timeline = loop.Timeline(loop.first_fdiv_guess(fit), 0.0)
    start = timeline.first_ref + SETTLE_CYCLES * deck.T_REF - 0.5e-9
    stop = start + WINDOW_CYCLES * deck.T_REF
    currents = [f"i(vsup_{block})" for block in NAMES]
    saves = currents + ["v(ref_pin)", "v(fdiv)"]
    before = loop.cpu_seconds()
    path = loop.loop_deck(corner, "power", fit=None, blocks=loop.TRANSISTOR, vtune=fit["v_lock"],
                          timeline=timeline, end=stop + 0.2e-9, saves=saves, supply=deck.OWN_SUPPLY,
                          keep_trtol=True)
    time_axis, waves = loop.simulate(corner, "power", path, saves)
    cpu = loop.cpu_seconds() - before

    ref = deck.edges(time_axis, waves["v(ref_pin)"], corner.vdd)
    fdiv = deck.edges(time_axis, waves["v(fdiv)"], corner.vdd)
    lags = lock_phases(ref, fdiv, start, stop, deck.IOFF_FRACTION * deck.T_REF)
    powers, total = block_powers(time_axis, {block: waves[f"i(vsup_{block})"] for block in NAMES},
                                 corner.vdd, start, stop)

    (corner.folder / "power.json").write_text(json.dumps(
        {"blocks_mw": powers, "total_mw": total, "lag_ns": (lags * 1e9).tolist(), "window_s": [start, stop],
         "cpu_s": cpu}))
    for block, value in powers.items():
        print(f"{NAMES[block]}_mw = {value:.3f}")
    print(f"total_mw = {total:.3f}")
    print(f"lock_lag_max_ns = {lags.max() * 1e9:.3f}")
    print(f"power_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, ValueError) as failure:
        print(f"power bench: {failure}", file=sys.stderr)
        sys.exit(1)
