import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lib import settle  # noqa: E402
from lib.settle import Swing, cycle_amplitudes, lengths, until_settled, window_swing  # noqa: E402

F = 5.1e9
STEPS = 50
CYCLES = 8
STEP = 1 / (STEPS * F)
STOP = 30 / F
START = STOP - CYCLES / F


def record(amplitude_i=0.6, amplitude_q=0.6, growth=0.0, stop=STOP):
    # growth is the change of each amplitude across the window, as a share of its value at the window's middle
    t = np.arange(0, stop + STEP / 2, STEP)
    scale = 1 + growth * (t - (START + STOP) / 2) / (STOP - START)
    phase = 2 * np.pi * F * t + 0.3
    return t, amplitude_i * scale * np.sin(phase), amplitude_q * scale * np.sin(phase - np.pi / 2)


# known answers

def test_settled_sine_gives_its_amplitude_and_passes():
    swing = window_swing(*record(0.6, 0.6), START, STOP, STEP)
    assert swing.volts == pytest.approx(0.6, rel=1e-3)
    assert swing.change == pytest.approx(0.0, abs=1e-3)
    assert swing.cycles >= 7
    assert swing.settled


def test_amplitude_is_half_the_peak_to_peak_with_an_offset():
    t, v_i, v_q = record(0.5, 0.5)
    swing = window_swing(t, v_i + 0.05, v_q - 0.05, START, STOP, STEP)
    assert swing.volts == pytest.approx(0.5, rel=1e-3)


def test_peaks_between_samples_are_read_at_50_steps():
    # a sine whose peaks fall halfway between samples reads 0.2% low from the samples alone
    t = np.arange(0, 10 / F, STEP)
    _, amplitudes = cycle_amplitudes(t, 0.7 * np.sin(2 * np.pi * F * t + np.pi / STEPS))
    assert amplitudes == pytest.approx(0.7, rel=2e-4)


@pytest.mark.parametrize("growth", [0.03, -0.03, 0.05, -0.05])
def test_growing_or_decaying_sine_fails(growth):
    swing = window_swing(*record(0.6, 0.6, growth), START, STOP, STEP)
    assert swing.change == pytest.approx(growth, rel=0.1)
    assert not swing.settled and not swing.steady


def test_slow_change_passes():
    swing = window_swing(*record(0.6, 0.6, 0.01), START, STOP, STEP)
    assert swing.change == pytest.approx(0.01, rel=0.1)
    assert swing.settled


def test_sine_below_the_floor_fails():
    swing = window_swing(*record(0.39, 0.39), START, STOP, STEP)
    assert swing.volts == pytest.approx(0.39, rel=1e-3)
    assert swing.steady and not swing.settled
    assert window_swing(*record(0.41, 0.41), START, STOP, STEP).settled


@pytest.mark.parametrize("i, q, side", [(0.45, 0.7, "I"), (0.7, 0.45, "Q")])
def test_unequal_sides_give_the_smaller_in_either_order(i, q, side):
    swing = window_swing(*record(i, q), START, STOP, STEP)
    assert swing.volts == pytest.approx(0.45, rel=1e-3)
    assert swing.side == side


@pytest.mark.parametrize("growing", ["I", "Q"])
def test_change_of_either_side_counts(growing):
    t, v_i, v_q = record(0.6, 0.6)
    _, grown_i, grown_q = record(0.6, 0.6, 0.04)
    swing = window_swing(t, grown_i if growing == "I" else v_i, grown_q if growing == "Q" else v_q,
                         START, STOP, STEP)
    assert swing.change == pytest.approx(0.04, rel=0.1)
    assert not swing.settled


# short, missing or garbled records

def test_record_cut_short_fails():
    with pytest.raises(ValueError):
        window_swing(*record(stop=STOP - 3 * STEP), START, STOP, STEP)


def test_record_starting_inside_the_window_fails():
    t, v_i, v_q = record()
    late = t >= START + 2 / F
    with pytest.raises(ValueError):
        window_swing(t[late], v_i[late], v_q[late], START, STOP, STEP)


def test_too_few_cycles_fail():
    with pytest.raises(ValueError):
        window_swing(*record(), STOP - 3 / F, STOP, STEP)
    t, v_i, v_q = record()
    with pytest.raises(ValueError):
        window_swing(t, v_i, np.zeros_like(v_q), START, STOP, STEP)


def test_garbled_record_fails():
    t, v_i, v_q = record()
    v_q[-20] = np.nan
    with pytest.raises(ValueError):
        window_swing(t, v_i, v_q, START, STOP, STEP)
    with pytest.raises(ValueError):
        window_swing(t, v_i, v_q[:-5], START, STOP, STEP)
    with pytest.raises(ValueError):
        window_swing(t[::-1], v_i, v_q, START, STOP, STEP)
    with pytest.raises(ValueError):
        window_swing([], [], [], START, STOP, STEP)


# longer runs

def test_lengths_double_up_to_the_cap():
    assert list(lengths(16, 200)) == [16, 32, 64, 128, 200]
    assert list(lengths(46, 200)) == [46, 92, 184, 200]
    assert list(lengths(200, 200)) == [200]
    with pytest.raises(ValueError):
        list(lengths(0, 200))
    with pytest.raises(ValueError):
        list(lengths(300, 200))


def swing_after(cycles, settled_at, volts=0.6):
    # swing that grows 10% a window until settled_at cycles of settling
    return Swing(volts, 0.0 if cycles >= settled_at else 0.1, "I", 7)


def test_a_run_goes_on_until_it_settles():
    tried = []

    def attempt(cycles):
        tried.append(cycles)
        return f"run {cycles}", swing_after(cycles, 60), True

    result, swing, cycles, tries = until_settled(attempt, 16, 200)
    assert tried == [16, 32, 64] and cycles == 64 and tries == 3
    assert result == "run 64" and swing.settled


def test_a_run_that_never_settles_stops_at_the_cap_unsettled():
    tried = []

    def attempt(cycles):
        tried.append(cycles)
        return cycles, swing_after(cycles, 1000), True

    _, swing, cycles, tries = until_settled(attempt, 46, 200)
    assert tried == [46, 92, 184, 200] and cycles == 200 and tries == 4
    assert not swing.settled


def test_a_steady_swing_below_the_floor_stops_at_once():
    tried = []

    def attempt(cycles):
        tried.append(cycles)
        return cycles, swing_after(cycles, 32, volts=0.15), False

    _, swing, cycles, _ = until_settled(attempt, 16, 200)
    assert tried == [16, 32] and not swing.settled and swing.volts == 0.15


@pytest.mark.parametrize("leading, volts, change, runs", [
    (True, 0.15, -0.08, 1), (False, 0.15, -0.08, 5), (True, 0.15, 0.08, 5), (True, 0.45, -0.08, 5)])
def test_a_falling_swing_below_the_floor_stops_only_in_the_wanted_mode(leading, volts, change, runs):
    # a q-kick run falls while its first mode dies, and the wanted mode grows only after it
    tried = []

    def attempt(cycles):
        tried.append(cycles)
        return cycles, Swing(volts, change, "I", 7), leading

    _, swing, _, tries = until_settled(attempt, 16, 200)
    assert tries == runs == len(tried) and not swing.settled


def test_the_rule_is_0_4_v_and_2_percent():
    assert settle.SWING_FLOOR_V == 0.4 and settle.SWING_CHANGE == 0.02
    assert Swing(0.4, 0.0199, "I", 7).settled
    assert not Swing(0.4, -0.02, "I", 7).settled
    assert not Swing(0.3999, 0.0, "Q", 7).settled
