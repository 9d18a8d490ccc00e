import numpy as np
import pytest

from lib.divider import capture_advance, latency_step, tank_swing


def test_step_midway_between_the_counts():
    phases = [0.1, 0.3, 0.5, 0.7, 0.9]
    excess = [2, 2, 3, 3, 3]
    assert latency_step(phases, excess, 2) == pytest.approx(0.4)


def test_step_found_in_any_order():
    phases = [0.9, 0.1, 0.7, 0.3, 0.5]
    excess = [3, 2, 3, 2, 2]
    assert latency_step(phases, excess, 2) == pytest.approx(0.6)


def test_no_step_in_either_direction():
    assert latency_step([0.2, 0.6], [4, 4], 4) == 1.0
    assert latency_step([0.2, 0.6], [5, 5], 4) == 0.0


def test_interleaved_counts_fail():
    with pytest.raises(ValueError):
        latency_step([0.1, 0.3, 0.5, 0.7], [2, 3, 2, 3], 2)


def test_count_off_by_two_fails():
    with pytest.raises(ValueError):
        latency_step([0.1, 0.5], [2, 4], 2)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        latency_step([0.1, np.nan], [2, 3], 2)
    with pytest.raises(ValueError):
        latency_step([0.1, 0.2], [2], 2)
    with pytest.raises(ValueError):
        latency_step([0.1, 1.2], [2, 3], 2)


def test_swing_of_a_known_sine():
    t = np.linspace(0, 10e-9, 20001)
    wave = 0.6 * np.sin(2 * np.pi * 2e9 * t) + 0.05
    assert tank_swing(t, wave) == pytest.approx(0.6, rel=1e-3)


def test_stopped_or_short_tank_fails():
    t = np.linspace(0, 10e-9, 1001)
    with pytest.raises(ValueError):
        tank_swing(t, np.full(t.size, 0.3))
    with pytest.raises(ValueError):
        tank_swing(t[:1], np.zeros(1))
    with pytest.raises(ValueError):
        tank_swing(t, np.zeros(t.size - 1))


def test_capture_lead_of_each_division():
    # edges every 5 ns, captures 1.1 ns ahead, with an extra capture just after one edge
    edges = [0.0, 5e-9, 10e-9, 15e-9]
    captures = [3.9e-9, 5.3e-9, 8.9e-9, 13.8e-9]
    assert capture_advance(captures, edges) == pytest.approx([1.1e-9, 1.1e-9, 1.2e-9])


def test_capture_lead_is_positive_in_either_spacing():
    assert capture_advance([0.5e-9, 2.8e-9], [0.0, 1.0e-9, 3.0e-9]) == pytest.approx([0.5e-9, 0.2e-9])
    assert capture_advance([0.2e-9, 2.5e-9], [0.0, 1.0e-9, 3.0e-9]) == pytest.approx([0.8e-9, 0.5e-9])


def test_division_without_capture_fails():
    with pytest.raises(ValueError):
        capture_advance([3.9e-9], [0.0, 5e-9, 10e-9])
    with pytest.raises(ValueError):
        capture_advance([], [0.0, 5e-9])
    with pytest.raises(ValueError):
        capture_advance([3.9e-9, np.nan], [0.0, 5e-9, 10e-9])
    with pytest.raises(ValueError):
        capture_advance([3.9e-9, 3.0e-9], [0.0, 5e-9, 10e-9])
