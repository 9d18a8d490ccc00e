import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lib.measure import (  # noqa: E402
    crossings,
    cycle_charges,
    cycle_lengths,
    count_errors,
    freq_error_khz,
    frequency_from_crossings,
    phase_lead_deg,
    quadrature_mode,
    release_errors,
    sign_errors,
)

F_VCO = 5.25e9
T_REF = 1 / 160e6


def sine(frequency, delay, cycles, steps=200):
    t = np.arange(int(cycles * steps) + 1) / (frequency * steps)
    return t, np.sin(2 * np.pi * frequency * (t - delay))


# crossings

def test_crossings_interpolate_between_samples():
    assert crossings([0.0, 1.0], [-1.0, 3.0], 0.0, "rise") == pytest.approx([0.25])
    assert crossings([0.0, 1.0], [3.0, -1.0], 0.0, "fall") == pytest.approx([0.75])
    assert crossings([0.0, 1.0], [3.0, -1.0], 0.0, "rise").size == 0


def test_crossings_of_sine_at_known_times():
    delay = 37e-12
    t, v = sine(F_VCO, delay, cycles=20)
    period = 1 / F_VCO
    rise = crossings(t, v, 0.0, "rise")
    fall = crossings(t, v, 0.0, "fall")
    assert rise == pytest.approx(delay + period * np.arange(rise.size), abs=1e-15)
    assert fall == pytest.approx(delay + period * (0.5 + np.arange(fall.size)), abs=1e-15)
    assert rise.size >= 19


def test_crossings_at_offset_level():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.2, 0.0, 1.2, 0.0])
    assert crossings(t, v, 0.9, "rise") == pytest.approx([0.75, 2.75])
    assert crossings(t, v, 0.9, "fall") == pytest.approx([1.25, 3.25])


def test_repeated_time_point_is_accepted():
    t = np.array([0.0, 1.0, 1.0, 2.0])
    v = np.array([-1.0, 1.0, 1.0, -1.0])
    assert crossings(t, v, 0.0, "rise") == pytest.approx([0.5])
    assert crossings(t, v, 0.0, "fall") == pytest.approx([1.5])


def test_sample_on_level_counts_once():
    t = np.arange(5.0)
    v = np.array([-1.0, 0.0, 1.0, 0.0, -1.0])
    assert crossings(t, v, 0.0, "rise") == pytest.approx([1.0])
    assert crossings(t, v, 0.0, "fall") == pytest.approx([3.0])


@pytest.mark.parametrize(
    "t, v, edge",
    [
        ([], [], "rise"),
        ([0.0], [1.0], "rise"),
        ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], "rise"),
        ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
        ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
        ([0.0, 1.0], [0.0, 1.0], "up"),
    ],
)
def test_crossings_reject_garbled_input(t, v, edge):
    with pytest.raises(ValueError):
        crossings(t, v, 0.5, edge)


# frequency

def test_frequency_of_sine():
    t, v = sine(F_VCO, 11e-12, cycles=40)
    frequency = frequency_from_crossings(crossings(t, v, 0.0, "rise"))
    assert frequency == pytest.approx(F_VCO, rel=1e-9)


def test_frequency_counts_whole_cycles():
    assert frequency_from_crossings([1.0, 1.5, 2.0, 2.5]) == pytest.approx(2.0)


@pytest.mark.parametrize("times", [[], [1e-9], [1e-9, np.nan], [2e-9, 1e-9], [1e-9, 1e-9]])
def test_frequency_rejects_garbled_input(times):
    with pytest.raises(ValueError):
        frequency_from_crossings(times)


# phase and mode

def quarter_edges(lag_fraction, cycles=20, period=1 / F_VCO):
    lead = period * np.arange(cycles)
    return lead, lead + lag_fraction * period


def test_q_a_quarter_period_after_i_is_plus_90():
    i_edges, q_edges = quarter_edges(0.25)
    assert phase_lead_deg(i_edges, q_edges) == pytest.approx(90.0, abs=1e-9)
    assert phase_lead_deg(q_edges, i_edges) == pytest.approx(-90.0, abs=1e-9)


def test_q_leading_is_minus_90():
    i_edges, q_edges = quarter_edges(0.75)
    assert phase_lead_deg(i_edges, q_edges) == pytest.approx(-90.0, abs=1e-9)


def test_small_phase_error_resolved():
    i_edges, q_edges = quarter_edges(0.25 + 1.5 / 360)
    assert phase_lead_deg(i_edges, q_edges) == pytest.approx(91.5, abs=1e-9)


def test_phase_from_sampled_waveforms():
    period = 1 / F_VCO
    t, i_wave = sine(F_VCO, 0.0, cycles=30)
    _, q_wave = sine(F_VCO, period / 4 + 0.4e-12, cycles=30)
    lead = phase_lead_deg(crossings(t, i_wave, 0.0), crossings(t, q_wave, 0.0))
    assert lead == pytest.approx(90.0 + 360 * 0.4e-12 / period, abs=1e-3)


def test_phase_near_180_does_not_average_to_zero():
    period = 1 / F_VCO
    lead = period * np.arange(21)
    lag = lead + period * (0.5 + np.where(np.arange(21) % 2, 0.01, -0.01))
    assert abs(phase_lead_deg(lead, lag)) == pytest.approx(180.0, abs=1e-6)


def test_phase_window_uses_last_cycles():
    period = 1 / F_VCO
    lead = period * np.arange(20)
    lag = lead + period * np.where(np.arange(20) < 10, 0.75, 0.25)
    assert phase_lead_deg(lead, lag, cycles=5) == pytest.approx(90.0, abs=1e-9)
    with pytest.raises(ValueError):
        phase_lead_deg(lead, lag, cycles=50)


@pytest.mark.parametrize(
    "lead, lag",
    [([], [0.1]), ([0.0, 1.0], []), ([0.0], [0.5]), ([0.0, 1.0, np.nan], [0.5]), ([1.0, 0.0], [0.5]),
     ([0.0, 1.0], [2.0, 3.0])],
)
def test_phase_rejects_garbled_input(lead, lag):
    with pytest.raises(ValueError):
        phase_lead_deg(lead, lag)


def test_quadrature_mode_both_directions():
    assert quadrature_mode(*quarter_edges(0.25)) == 1
    assert quadrature_mode(*quarter_edges(0.75)) == -1


def test_quadrature_mode_rejects_in_phase_and_unlocked_cores():
    assert quadrature_mode(*quarter_edges(0.0)) == 0
    assert quadrature_mode(*quarter_edges(0.5)) == 0
    i_edges = np.arange(40) / 5.20e9
    q_edges = np.arange(40) / 5.30e9 + 0.25 / 5.30e9
    assert quadrature_mode(i_edges, q_edges) == 0


def test_quadrature_mode_rejects_empty_input():
    with pytest.raises(ValueError):
        quadrature_mode([], [])


# divider cycles

def divider_edges(moduli, period=0.38e-9, delay=0.3):
    inputs = period * np.arange(sum(moduli) + 3)
    outputs = period * (delay + np.concatenate(([0], np.cumsum(moduli))))
    return inputs, outputs


@pytest.mark.parametrize("moduli", [[13, 20, 16, 14], [20, 13, 14, 16]])
def test_cycle_lengths_follow_moduli(moduli):
    inputs, outputs = divider_edges(moduli)
    assert list(cycle_lengths(inputs, outputs)) == moduli


def test_cycle_lengths_with_delay_over_a_period():
    inputs, outputs = divider_edges([16, 17, 15], delay=1.4)
    assert list(cycle_lengths(inputs, outputs)) == [16, 17, 15]


def test_cycle_lengths_reject_short_input_record():
    inputs, outputs = divider_edges([16, 16, 16])
    with pytest.raises(ValueError):
        cycle_lengths(inputs[:40], outputs)
    with pytest.raises(ValueError):
        cycle_lengths(inputs[5:], outputs)


@pytest.mark.parametrize("inputs, outputs", [([], []), ([0.0, 1.0, 2.0], [0.5]), ([0.0, np.nan, 2.0], [0.5, 1.5]),
                                             ([0.0, 1.0, 2.0], [1.5, 0.5])])
def test_cycle_lengths_reject_garbled_input(inputs, outputs):
    with pytest.raises(ValueError):
        cycle_lengths(inputs, outputs)


def test_count_errors_scalar_and_per_cycle():
    assert count_errors([16, 16, 17, 16], 16) == 1
    assert count_errors([13, 20, 16], [13, 20, 16]) == 0
    assert count_errors([13, 20, 16], [20, 13, 16]) == 2
    assert count_errors([20, 13, 16], [13, 20, 16]) == 2


@pytest.mark.parametrize("lengths, expected", [([], 16), ([16, np.nan], 16), ([16, 16], [16]), ([16.5], 16),
                                               ([16], [])])
def test_count_errors_reject_garbled_input(lengths, expected):
    with pytest.raises(ValueError):
        count_errors(lengths, expected)


# release from reset

RELEASE_PHASES = (np.arange(10) + 0.5) / 10


def test_release_staircase_passes():
    excess = [2, 2, 2, 2, 3, 3, 3, 3, 3, 3]
    assert release_errors(RELEASE_PHASES, excess) == (0, 2)
    assert release_errors(RELEASE_PHASES, [5] * 10) == (0, 5)


def test_release_off_by_one_is_counted():
    assert release_errors(RELEASE_PHASES, [2, 2, 3, 2, 2, 3, 3, 3, 3, 3]) == (1, 2)
    assert release_errors(RELEASE_PHASES, [2, 2, 2, 2, 3, 3, 2, 3, 3, 3]) == (1, 2)
    assert release_errors(RELEASE_PHASES, [2, 2, 2, 2, 3, 3, 4, 3, 3, 3]) == (1, 2)


def test_release_word_ignored_is_counted():
    # a register stuck at 16 against first words 13 to 22
    words = np.arange(13, 23)
    errors, _ = release_errors(RELEASE_PHASES, 16 + 2 - words)
    assert errors == 9


def test_release_staircase_in_both_orders():
    excess = np.array([2, 2, 2, 3, 3, 3, 3, 3, 2, 3])
    assert release_errors(RELEASE_PHASES, excess) == (1, 2)
    assert release_errors(RELEASE_PHASES[::-1], excess[::-1]) == (1, 2)
    shuffle = np.random.default_rng(7).permutation(10)
    assert release_errors(RELEASE_PHASES[shuffle], excess[shuffle]) == (1, 2)


def test_release_falling_staircase_fails():
    assert release_errors(RELEASE_PHASES, [3, 3, 3, 3, 3, 2, 2, 2, 2, 2])[0] == 5


@pytest.mark.parametrize(
    "phases, excess",
    [([], []), ([0.2, 0.4], [1]), ([0.2, np.nan], [1, 1]), ([0.2, 1.0], [1, 1]), ([-0.1, 0.5], [1, 1]),
     ([0.2, 0.4], [1, 1.5])],
)
def test_release_errors_reject_garbled_input(phases, excess):
    with pytest.raises(ValueError):
        release_errors(phases, excess)


# frequency error over the last reference cycles

def oscillator_edges(first, second, switch, stop):
    early = np.arange(0.0, switch, 1 / first)
    late = early[-1] + np.arange(1, (stop - early[-1]) * second + 2) / second
    return np.concatenate((early, late))


def test_frequency_error_over_last_window_only():
    ref = T_REF * np.arange(80)
    target = 2 * 160e6 * (16 + 3 / 16)
    vco = oscillator_edges(target + 5e6, target + 100e3, ref[40], ref[-1])
    assert freq_error_khz(vco, ref, target) == pytest.approx(100.0, abs=0.5)
    assert freq_error_khz(vco, ref, target + 200e3) == pytest.approx(-100.0, abs=0.5)


def test_frequency_error_ignores_end_jitter():
    ref = T_REF * np.arange(40)
    target = 5.18e9
    vco = np.arange(0, ref[-1] * target + 2) / target
    inside = np.flatnonzero(vco <= ref[-1])
    vco[inside[-1]] -= 20e-12
    vco[np.flatnonzero(vco >= ref[-33])[0]] += 20e-12
    assert abs(freq_error_khz(vco, ref, target)) < 10.0


def test_frequency_error_rejects_stopped_oscillator():
    ref = T_REF * np.arange(40)
    vco = np.arange(0, ref[-1] * 5.18e9 + 1) / 5.18e9
    stopped = vco[(vco < ref[20]) | (vco > ref[25])]
    with pytest.raises(ValueError):
        freq_error_khz(stopped, ref, 5.18e9)
    with pytest.raises(ValueError):
        freq_error_khz(vco[vco < ref[30]], ref, 5.18e9)


@pytest.mark.parametrize(
    "vco, ref, target",
    [
        ([], T_REF * np.arange(40), 5.18e9),
        (np.arange(2000) / 5.18e9, T_REF * np.arange(20), 5.18e9),
        (np.arange(2000) / 5.18e9, T_REF * np.arange(40), np.nan),
        (np.r_[np.arange(2000) / 5.18e9, np.nan], T_REF * np.arange(40), 5.18e9),
        (np.arange(2000)[::-1] / 5.18e9, T_REF * np.arange(40), 5.18e9),
    ],
)
def test_frequency_error_rejects_garbled_input(vco, ref, target):
    with pytest.raises(ValueError):
        freq_error_khz(vco, ref, target)


# pump charge and sign

def test_cycle_charges_of_pulses():
    t = np.linspace(0, 4 * T_REF, 4001)
    current = np.where((t > 1.0 * T_REF) & (t < 1.0 * T_REF + 1e-9), 200e-6, 0.0) - 37.5e-6
    charges = cycle_charges(t, current, T_REF * np.arange(4))
    assert charges == pytest.approx([-37.5e-6 * T_REF, 200e-6 * 1e-9 - 37.5e-6 * T_REF, -37.5e-6 * T_REF],
                                    rel=2e-3)


def test_cycle_charges_reject_edges_outside_record():
    t = np.linspace(0, T_REF, 11)
    with pytest.raises(ValueError):
        cycle_charges(t, np.ones(11), [0.0, 2 * T_REF])
    with pytest.raises(ValueError):
        cycle_charges(t, np.ones(10), [0.0, T_REF])


def pump_cycles(errors_ns, charges, offset_ns=1.17):
    ref = T_REF * np.arange(len(errors_ns))
    return ref, ref + (offset_ns + np.asarray(errors_ns)) * 1e-9, np.asarray(charges, dtype=float)


def test_sign_errors_counts_wrong_corrections():
    ref, div, charge = pump_cycles([0.2, -0.2, 0.3, -0.05], [1e-13, -1e-13, 1e-13, 1e-13])
    assert sign_errors(ref, div, charge, 1.17, deadband_ns=0.1) == 0
    assert sign_errors(ref, div, -charge, 1.17, deadband_ns=0.1) == 3
    assert sign_errors(ref, div, charge, 1.17, deadband_ns=0.0) == 1


def test_sign_errors_in_both_orders():
    ref, div, _ = pump_cycles([0.4, -0.4], [0, 0])
    assert sign_errors(ref, div, [1e-13, 1e-13], 1.17) == 1
    assert sign_errors(ref, div, [-1e-13, -1e-13], 1.17) == 1
    assert sign_errors(ref, div, [-1e-13, 1e-13], 1.17) == 2


def test_sign_errors_zero_charge_outside_deadband_is_wrong():
    ref, div, charge = pump_cycles([0.3, -0.3], [0.0, -1e-13])
    assert sign_errors(ref, div, charge, 1.17, deadband_ns=0.1) == 1


def test_sign_errors_use_the_offset():
    ref, div, charge = pump_cycles([0.3, 0.3], [1e-13, 1e-13], offset_ns=1.17)
    assert sign_errors(ref, div, charge, 1.17) == 0
    assert sign_errors(ref, div, charge, 1.67) == 2


@pytest.mark.parametrize(
    "errors, charges, deadband",
    [
        ([0.05, -0.05], [1e-13, -1e-13], 0.1),
        ([0.2, 0.2, 0.2], [1e-13, 1e-13], 0.0),
        ([0.2, np.nan], [1e-13, 1e-13], 0.0),
        ([0.2, 4.0], [1e-13, 1e-13], 0.0),
        ([0.2, 0.2], [1e-13, np.nan], 0.0),
        ([], [], 0.0),
    ],
)
def test_sign_errors_reject_garbled_input(errors, charges, deadband):
    ref = T_REF * np.arange(len(errors))
    div = ref[: len(errors)] + (1.17 + np.asarray(errors, dtype=float)) * 1e-9
    with pytest.raises(ValueError):
        sign_errors(ref, div, charges, 1.17, deadband_ns=deadband)
