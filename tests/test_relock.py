import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("relock_bench", ROOT / "benches" / "relock.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

from model.loop import Synthesizer  # noqa: E402
from model.params import Params  # noqa: E402

PERIOD = 6.25e-9


def test_settle_time_of_a_decay():
    # 5 MHz decaying with 0.5 us: within 50 kHz after 0.5 us x ln(100) = 2.303 us
    time = np.arange(2000) * PERIOD
    deviation = 5e6 * np.exp(-time / 0.5e-6)
    settled = bench.settle_time(deviation, PERIOD, window=1)
    assert settled == pytest.approx(0.5e-6 * math.log(100), abs=2 * PERIOD)


def test_settle_time_waits_for_the_last_excursion():
    deviation = np.zeros(1000)
    deviation[300] = 200e3 * 32
    # the first clean window starts at cycle 301 and ends 32 cycles later
    assert bench.settle_time(deviation, PERIOD) == pytest.approx((301 + 32) * PERIOD)
    deviation[300] = -200e3 * 32
    assert bench.settle_time(deviation, PERIOD) == pytest.approx((301 + 32) * PERIOD)


def test_settle_time_of_a_settled_record_is_one_window():
    assert bench.settle_time(np.full(500, 10e3), PERIOD) == pytest.approx(32 * PERIOD)


def test_unsettled_short_or_garbled_records_fail():
    with pytest.raises(bench.spice.SimulationError):
        bench.settle_time(np.full(500, 60e3), PERIOD)
    with pytest.raises(ValueError):
        bench.settle_time(np.zeros(40), PERIOD)
    with pytest.raises(ValueError):
        bench.settle_time(np.array([0.0] * 100 + [float("nan")]), PERIOD)


@pytest.mark.parametrize("first, second", [(1.2e-6, 2.5e-6), (2.5e-6, 1.2e-6)])
def test_worst_case_in_either_order(first, second):
    assert bench.worst_case({"a": first, "b": second}) == ("a" if first > second else "b")
    with pytest.raises(ValueError):
        bench.worst_case({})
    with pytest.raises(ValueError):
        bench.worst_case({"a": float("nan")})


def test_first_division_lands_within_an_input_cycle():
    # ratio 16.1875 and a 1.17 ns lag at 2.59 GHz input: 16.1875 + 3.03 input cycles
    f_in = 2.59e9
    word = bench.first_division(16.1875, 1.17e-9 + 40e-12, 40e-12, f_in, 3)
    assert word == math.floor(16.1875 + 1.17e-9 * f_in) - 3 == 16


def test_exact_word_is_on_the_fraction_grid():
    fraction, channel = bench.exact_word(5180e6 + 100, 160e6)
    assert fraction == 3 << 16
    assert channel == 5180e6


@pytest.fixture(scope="module")
def wake():
    params = Params.load(ROOT / "tests/cases/logic_analog.toml")
    tuning = Synthesizer(params).tuning
    return bench.Wake(params, 4, float(tuning.frequency(4, 0.362)))


def test_wake_relocks_and_droop_slows_it(wake):
    states = wake.locked()
    picks = wake.candidates(states)
    assert set(picks) == {"lag_max", "lag_min", "cut_max", "cut_min"}
    state = picks["lag_max"]
    quiet, landing, word = wake.relock(state, 0.0)
    drooped, _, _ = wake.relock(state, -0.1)
    assert 13 <= word <= 20
    assert abs(landing) < 2 / wake.f_in
    assert quiet < 4e-6
    # 100 mV on C1 is about 29 MHz at wake
    assert drooped > quiet + 0.2e-6


def test_later_mmd_release_lands_one_input_period_late(wake):
    state = wake.candidates(wake.locked())["lag_max"]
    _, landing, word = wake.relock(state, 0.0)
    late = bench.Wake(wake.params.with_values(release_latency=wake.params.release_latency + 1), wake.band,
                      wake.channel, wake.params.release_latency)
    _, late_landing, late_word = late.relock(state, 0.0)
    # the logic's word is unchanged, so the first edge comes one input period later
    assert late_word == word
    assert late_landing - landing == pytest.approx(1 / wake.f_in, rel=0.05)
