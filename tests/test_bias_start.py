import importlib.util
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from lib.spice import SimulationError

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("bias_start_bench", ROOT / "benches" / "bias_start.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CASES = ROOT / "tests" / "cases"
VDD = 1.2
RSAMPLE = 30.5e3


def record(stop, current=20e-6, vmid=0.6, kick=0.0, ok=VDD, ramp=1e-6, start=2e-6, ok_at=None, points=2001):
    """A ramp that settles at start to the given end state, with a 3x overshoot before it."""
    time = np.linspace(0.0, stop, points)
    rising = np.clip(time / ramp, 0.0, 1.0)
    settled = time >= start
    columns = {
        "vdd": VDD * rising,
        "vmid": np.where(settled, vmid, 0.0),
        "ok": np.where(time >= (start if ok_at is None else ok_at), ok, 0.0),
        "kick": np.where(settled, kick, VDD * rising),
        "irsample": np.full(time.size, -1.0 / RSAMPLE),
    }
    for k in range(1, 10):
        columns[f"ib{k}"] = np.where(settled, current, 3 * current * rising)
    return time, columns


def ramp(name, **state):
    stop, _ = bench.RAMPS[name]
    return bench.Ramp(*record(stop, **state))


def write_record(path, time, columns):
    table = np.column_stack([time] + [columns[name] for name in bench.COLUMNS])
    np.savetxt(path, table)


def test_intended_state_reads_its_figures():
    values, problems = bench.figures(ramp("fast", current=20.4e-6, vmid=0.603), ramp("slow", current=20.4e-6, vmid=0.603))
    assert values["state_errors"] == 0
    assert not any(problems.values())
    assert values["start_current_pct"] == pytest.approx(2.0, abs=1e-9)
    assert values["start_vmid_mv"] == pytest.approx(3.0, abs=1e-9)
    assert values["ramp_spread_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["start_fast_us"] == pytest.approx(2.0, abs=0.05)
    assert values["start_slow_us"] == pytest.approx(2.0, abs=0.1)
    assert values["start_peak_ua"] == pytest.approx(61.2, rel=1e-3)


@pytest.mark.parametrize("early", ["fast", "slow"])
def test_bias_ok_ahead_of_the_current_in_either_ramp(early):
    leads = {"fast": {}, "slow": {}}
    leads[early] = dict(ok_at=1.5e-6, start=4e-6)
    values, _ = bench.figures(ramp("fast", **leads["fast"]), ramp("slow", **leads["slow"]))
    assert values["ok_lead_us"] == pytest.approx(2.5, abs=0.1)


def test_bias_ok_that_never_rises_is_an_error():
    values, problems = bench.figures(ramp("fast", ok=0.0), ramp("slow"))
    assert values["state_errors"] == 1
    assert problems["fast"]
    with pytest.raises(SimulationError):
        bench.figures(ramp("fast", ok=0.0), ramp("slow", ok=0.0))


def test_double_current_reads_a_hundred_percent():
    values, _ = bench.figures(ramp("fast", current=40e-6), ramp("slow", current=40e-6))
    assert values["start_current_pct"] == pytest.approx(100.0)


def test_vmid_below_half_supply_is_negative():
    values, _ = bench.figures(ramp("fast", vmid=0.595), ramp("slow", vmid=0.595))
    assert values["start_vmid_mv"] == pytest.approx(-5.0)


@pytest.mark.parametrize("order", ["fast_worse", "slow_worse"])
def test_worst_ramp_is_taken_in_either_order(order):
    # the worse ramp carries the larger error of either sign, within the spread that one state allows
    low, high = dict(current=19.95e-6, vmid=0.5996), dict(current=20.02e-6, vmid=0.6002)
    fast, slow = (low, high) if order == "fast_worse" else (high, low)
    values, _ = bench.figures(ramp("fast", **fast), ramp("slow", **slow))
    assert values["start_current_pct"] == pytest.approx(-0.25)
    assert values["start_vmid_mv"] == pytest.approx(-0.4)


def test_worst_keeps_the_sign_of_the_larger_magnitude():
    assert bench.worst([3.0, -4.0]) == -4.0
    assert bench.worst([-4.0, 3.0]) == -4.0
    assert bench.worst([4.0, -3.0]) == 4.0
    with pytest.raises(SimulationError):
        bench.worst([])


@pytest.mark.parametrize("which", ["fast", "slow"])
def test_second_state_on_either_ramp_is_an_error(which):
    states = {"fast": {}, "slow": {}}
    states[which] = dict(current=21e-6)
    values, problems = bench.figures(ramp("fast", **states["fast"]), ramp("slow", **states["slow"]))
    assert values["state_errors"] == 1
    assert problems["both"]
    expected = 5.0 if which == "fast" else 100 * (20 / 21 - 1)
    assert values["ramp_spread_pct"] == pytest.approx(expected)


def test_start_up_left_on_is_an_error():
    values, problems = bench.figures(ramp("fast", kick=0.3), ramp("slow"))
    assert values["state_errors"] == 1
    assert problems["fast"] and not problems["slow"]
    assert values["kick_end_fraction"] == pytest.approx(0.25)


def test_bias_ok_low_is_an_error():
    values, problems = bench.figures(ramp("fast"), ramp("slow", ok=0.5))
    assert values["state_errors"] == 1
    assert problems["slow"] and not problems["fast"]


def test_current_still_moving_is_an_error():
    stop, _ = bench.RAMPS["slow"]
    time, columns = record(stop)
    creeping = 20e-6 * (1 + 0.01 * np.clip((time - 100e-6) / 40e-6, 0, None))
    for k in range(1, 10):
        columns[f"ib{k}"] = np.where(time >= 2e-6, creeping, columns[f"ib{k}"])
    values, problems = bench.figures(ramp("fast"), bench.Ramp(time, columns))
    assert values["state_errors"] >= 1
    assert any("moving" in problem for problem in problems["slow"])


def test_both_ramps_wrong_count_twice():
    values, _ = bench.figures(ramp("fast", kick=0.6), ramp("slow", kick=0.6))
    assert values["state_errors"] == 2


def test_dead_core_fails():
    with pytest.raises(SimulationError):
        ramp("fast", current=0.0)


def test_files_read_back(tmp_path):
    for name in bench.RAMPS:
        write_record(tmp_path / f"ramp_{name}.txt", *record(bench.RAMPS[name][0], current=20.4e-6))
    values, _ = bench.figures(bench.read_ramp(tmp_path, "fast"), bench.read_ramp(tmp_path, "slow"))
    assert values["start_current_pct"] == pytest.approx(2.0, abs=1e-6)


def test_record_that_ends_early_fails(tmp_path):
    shutil.copy(CASES / "bias_ramp_short.txt", tmp_path / "ramp_fast.txt")
    with pytest.raises(SimulationError):
        bench.read_ramp(tmp_path, "fast")


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "bias_ramp_garbled.txt", tmp_path / "ramp_fast.txt")
    with pytest.raises(SimulationError):
        bench.read_ramp(tmp_path, "fast")


def test_missing_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench.read_ramp(tmp_path, "slow")


def test_missing_column_fails(tmp_path):
    time, columns = record(bench.RAMPS["fast"][0])
    np.savetxt(tmp_path / "ramp_fast.txt", np.column_stack([time] + [columns[n] for n in bench.COLUMNS[:-1]]))
    with pytest.raises(SimulationError):
        bench.read_ramp(tmp_path, "fast")


def test_deck_matches_the_reader():
    deck = (ROOT / "benches" / "bias_start.sp").read_text()
    trans = re.findall(r"^tran\s+(\S+)\s+(\S+)", deck, re.M)
    units = {"n": 1e-9, "u": 1e-6}
    parsed = [tuple(float(value[:-1]) * units[value[-1]] for value in pair) for pair in trans]
    expected = [(bench.RAMPS[name][1], bench.RAMPS[name][0]) for name in ("fast", "slow")]
    assert parsed == [pytest.approx(pair) for pair in expected]
    writes = re.findall(r"^wrdata\s+ramp_(\w+)\.txt\s+(.*)$", deck, re.M)
    assert [name for name, _ in writes] == ["fast", "slow"]
    assert all(len(vectors.split()) == len(bench.COLUMNS) for _, vectors in writes)
