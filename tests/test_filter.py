import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import filter as loop_filter  # noqa: E402

GAIN = dict(kvco_hz_per_v=262e6, icp=202.5e-6, n_ratio=32.75)


@pytest.mark.parametrize("margin", [45.0, 52.0, 60.0])
def test_design_meets_its_crossover_and_margin(margin):
    values = loop_filter.design(fc=1e6, margin_deg=margin, t3_ratio=0.3, **GAIN)
    fc, found = loop_filter.crossover(values, **GAIN)
    assert fc == pytest.approx(1e6, rel=0.01)
    assert found == pytest.approx(margin, abs=0.5)


def test_double_gain_doubles_every_capacitor_and_halves_every_resistor():
    single = loop_filter.design(**GAIN)
    double = loop_filter.design(kvco_hz_per_v=2 * GAIN["kvco_hz_per_v"], icp=GAIN["icp"], n_ratio=GAIN["n_ratio"])
    for name in ("c1", "c2", "c3"):
        assert double[name] == pytest.approx(2 * single[name], rel=1e-6)
    for name in ("r1", "r3"):
        assert double[name] == pytest.approx(single[name] / 2, rel=1e-6)


def test_zero_sits_below_the_crossover():
    values = loop_filter.design(**GAIN)
    zero = 1 / (2 * math.pi * values["r1"] * values["c1"])
    assert zero < 1e6 / 2


def test_frequency_step_settles_toward_zero_with_the_right_sign():
    values = loop_filter.design(**GAIN)
    time, error = loop_filter.frequency_step(values, step_hz=1e6, t_end=4e-6, steps=20000, **GAIN)
    assert error[0] == pytest.approx(1e6, rel=1e-3)
    assert abs(error[time > 3.5e-6]).max() < 20e3


def test_impossible_margin_raises():
    with pytest.raises(ValueError):
        loop_filter.design(margin_deg=95.0, **GAIN)
