import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loopdeck  # noqa: E402

spec = importlib.util.spec_from_file_location("loop_run", ROOT / "benches" / "loop" / "run.py")
loop_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_run)

FIT = {"control": [0.0, 1.2], "frequency": [5.0e9, 5.6e9], "mmd_delay": 150e-12}


def test_half_rate_line_halves_the_output_frequency():
    offset, gain = loopdeck.half_rate_line(FIT["control"], FIT["frequency"])
    assert offset == pytest.approx(2.5e9)
    assert gain == pytest.approx(250e6)
    offset, gain = loopdeck.half_rate_line([0.2, 1.0], [5.2e9, 5.6e9])
    assert offset + gain * 0.2 == pytest.approx(2.6e9)
    assert gain == pytest.approx(250e6)


def test_half_rate_line_refuses_a_bad_table():
    with pytest.raises(ValueError):
        loopdeck.half_rate_line([1.2, 0.0], [5.6e9, 5.0e9])
    with pytest.raises(ValueError):
        loopdeck.half_rate_line([0.0], [5.0e9])
    with pytest.raises(ValueError):
        loopdeck.half_rate_line([0.0, 0.6, 1.2], [5.0e9, 5.3e9, 5.6e9])


def test_phase_edges_at_each_half_cycle():
    frequency = 2.62e9
    time = np.linspace(0, 10e-9, 37)
    edges = loopdeck.phase_edges(time, frequency * time)
    assert edges[0] == pytest.approx(0.5 / frequency)
    assert np.diff(edges) == pytest.approx(np.full(edges.size - 1, 1 / frequency))
    assert edges.size == int(frequency * 10e-9 - 0.5) + 1


def test_phase_edges_follow_a_frequency_step():
    # 1 GHz for 5 ns, then 2 GHz: edges 1 ns apart, then 0.5 ns
    time = np.array([0, 5e-9, 10e-9])
    edges = loopdeck.phase_edges(time, np.array([0.0, 5.0, 15.0]))
    assert edges[:5] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9])
    assert edges[5:] == pytest.approx(5e-9 + 0.25e-9 + 0.5e-9 * np.arange(10))


def test_phase_edges_refuse_short_or_garbled_records():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        loopdeck.phase_edges(time[:1], time[:1])
    with pytest.raises(ValueError):
        loopdeck.phase_edges(time, 2e9 * time[:-1])
    with pytest.raises(ValueError):
        loopdeck.phase_edges(time, np.where(time > 0.5e-9, np.nan, 2e9 * time))
    with pytest.raises(ValueError):
        loopdeck.phase_edges(time[::-1], 2e9 * time)
    with pytest.raises(ValueError):
        loopdeck.phase_edges(time, 2e9 * (1e-9 - time))


def test_division_counts_read_whole_cycles():
    frequency = 2.6e9
    time = np.linspace(0, 100e-9, 2001)
    phase = frequency * time
    moduli = [16, 19, 13, 20, 17]
    edges = (40.25 + np.concatenate(([0], np.cumsum(moduli)))) / frequency
    counts, departure = loopdeck.division_counts(time, phase, edges)
    assert counts.tolist() == moduli
    assert departure < 1e-6

    late = edges.copy()
    late[2] += 0.1 / frequency
    counts, departure = loopdeck.division_counts(time, phase, late)
    assert counts.tolist() == moduli
    assert departure == pytest.approx(0.1, rel=1e-6)


def test_division_counts_refuse_missing_edges():
    time = np.linspace(0, 100e-9, 2001)
    phase = 2.6e9 * time
    with pytest.raises(ValueError):
        loopdeck.division_counts(time, phase, [50e-9])
    with pytest.raises(ValueError):
        loopdeck.division_counts(time, phase, [60e-9, 50e-9])
    with pytest.raises(ValueError):
        loopdeck.division_counts(time, phase, [50e-9, 120e-9])


def test_first_division_counts_from_release():
    # 2.6 GHz at 0.4 V: 26 cycles to a release at 10 ns, then the reset modulus
    fit = {"control": [0.0, 1.2], "frequency": [4.8e9, 6.0e9]}
    assert loop_run.first_division(fit, 0.4, 10e-9) == 26 + 16
    assert loop_run.first_division(fit, 0.41, 10e-9) == 27 + 16


def test_phase_oscillator_places_the_fdiv_edge():
    text = loopdeck.phase_oscillator(FIT, "vdd", 5.24e9)
    width = 2.62e9 * 800e-12
    lag = float(re.search(r"\)-([0-9.]+)\)/", text).group(1))
    assert lag == pytest.approx(2.62e9 * (150e-12 + 25e-12), abs=1e-6)
    assert f"/{width:.6f}" in text
    assert "i=1m*(2.500000000e+09+2.500000000e+08*v(vtune))" in text
    assert text.count("8192*v(rt13)") == 1 and text.count("8192*v(ft13)") == 1
    assert "rt0_d ft13_d" in text


def phase_record(moduli, shift=None):
    frequency = 2.6e9
    time = np.linspace(0, 200e-9, 4001)
    edges = (40.25 + np.concatenate(([0], np.cumsum(moduli)))) / frequency
    if shift is not None:
        edges[shift[0]] += shift[1] / frequency
    return time, {"v(phase)": frequency * time}, edges


def test_settling_edges_pass_whole_divisions():
    time, waves, edges = phase_record([16, 19, 13, 20, 17, 14])
    divided = loop_run.output_edges({}, time, waves, edges)
    assert divided[0] == pytest.approx(0.5 / 2.6e9)


@pytest.mark.parametrize("moduli, shift", [([16, 19, 12, 17], None), ([16, 21, 17, 15], None),
                                           ([16, 19, 13, 17], (2, 0.02)), ([16, 19, 13, 17], (2, -0.02))])
def test_settling_edges_refuse_a_wrong_division(moduli, shift):
    time, waves, edges = phase_record(moduli, shift)
    with pytest.raises(RuntimeError):
        loop_run.output_edges({}, time, waves, edges)
