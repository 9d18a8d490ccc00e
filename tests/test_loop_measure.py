import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lib.loop_measure import (  # noqa: E402
    charge_capacitance,
    cmim_side_um,
    cycle_frequency_deviation,
    expected_moduli,
    judged_signs,
    step_error_pct,
    supply_power_mw,
)
from lib.measure import count_errors  # noqa: E402
from model.mash import Mash  # noqa: E402

T_REF = 1 / 160e6


# divider latency

def locked_timeline(cycles, release=-1.35 * T_REF):
    ref = np.arange(cycles) * T_REF
    # p changes on the falling edge, the divider captures 1.17 ns after the rising edge
    updates = np.arange(-1, cycles) * T_REF + T_REF / 2 + 0.1e-9
    captures = ref + 1.17e-9
    return release, updates, captures


def test_latency_zero_gives_the_sequence_from_its_first_word():
    sequence = Mash(16, 6 << 16, True).run(24)
    release, updates, captures = locked_timeline(10)
    moduli = expected_moduli(captures, updates, release, sequence)
    assert moduli.tolist() == [16, 16, 16, 17, 16, 17, 16, 16, 16, 18]
    assert moduli.tolist() == sequence[:10]


def test_latency_one_is_one_division_late():
    sequence = Mash(16, 6 << 16, True).run(24)
    release, updates, captures = locked_timeline(10)
    moduli = expected_moduli(captures, updates, release, sequence, latency=1)
    assert moduli.tolist() == [16, 16, 16, 16, 17, 16, 17, 16, 16, 16]
    record = [16, 16, 16, 17, 16, 17, 16, 16, 16, 18]
    assert count_errors(record, moduli) == 5
    assert count_errors(record, expected_moduli(captures, updates, release, sequence)) == 0


def test_words_before_the_first_update_are_the_reset_word():
    release, updates, captures = locked_timeline(4, release=0.5 * T_REF + 0.5e-9)
    # the updates at -T/2 and T/2 come before the release and are not counted
    moduli = expected_moduli(captures[1:], updates, release, [13, 20, 14, 19], reset_word=16)
    assert moduli.tolist() == [16, 13, 20]


def test_capture_on_an_update_fails():
    release, updates, captures = locked_timeline(4)
    with pytest.raises(ValueError):
        expected_moduli(updates[1:3], updates, release, [17, 15, 18])


def test_short_sequence_fails():
    release, updates, captures = locked_timeline(6)
    with pytest.raises(ValueError):
        expected_moduli(captures, updates, release, [17, 15])


def test_garbled_captures_fail():
    release, updates, captures = locked_timeline(4)
    with pytest.raises(ValueError):
        expected_moduli(captures[::-1], updates, release, [17, 15, 18, 16])
    with pytest.raises(ValueError):
        expected_moduli([np.nan, 1e-9], updates, release, [17, 15, 18, 16])


# judged signs

def test_judged_signs_split_late_and_early():
    ref = np.arange(5) * T_REF
    offset = 1.17
    div = ref + (offset + np.array([0.3, 0.2, -0.1, 0.02, -0.4])) * 1e-9
    assert judged_signs(ref, div, offset, 0.05) == (2, 2)
    assert judged_signs(ref, ref + (offset + 0.3) * 1e-9, offset, 0.05) == (5, 0)
    assert judged_signs(ref, ref + (offset - 0.3) * 1e-9, offset, 0.05) == (0, 5)


def test_judged_signs_reject_unequal_lengths():
    with pytest.raises(ValueError):
        judged_signs([0.0, T_REF], [1e-9], 1.17, 0.05)


# per-cycle frequency

def test_cycle_frequency_deviation_of_a_known_step():
    f_out = 5.24e9
    ref = np.arange(5) * T_REF
    # divided clock at f_out / 2, then 4 MHz higher at the output from the third cycle
    edges, t = [], 0.0
    while t < ref[-1]:
        edges.append(t)
        f = f_out + (4e6 if t >= ref[2] else 0.0)
        t += 2 / f
    deviation = cycle_frequency_deviation(edges, ref, f_out)
    assert deviation.size == 4
    assert deviation[:2] == pytest.approx([0, 0], abs=1e3)
    assert deviation[2:] == pytest.approx([4e6, 4e6], rel=1e-3)


def test_cycle_frequency_deviation_fails_on_a_gap():
    ref = np.arange(3) * T_REF
    edges = np.arange(0, ref[-1], 2 / 5.24e9)
    edges = edges[(edges < 2e-9) | (edges > 4e-9)]
    with pytest.raises(ValueError):
        cycle_frequency_deviation(edges, ref, 5.24e9)


def test_step_error_pct_against_the_transistor_peak():
    measured = np.array([1e6, 4e6, 3e6, -2e6])
    assert step_error_pct(measured, measured) == 0
    assert step_error_pct(measured, measured + [0, 0.8e6, 0, 0]) == pytest.approx(20)
    # the worst cycle wins in either order
    assert step_error_pct(measured, measured + [0.4e6, 0, -1.2e6, 0]) == pytest.approx(30)
    assert step_error_pct(measured, measured + [-1.2e6, 0, 0.4e6, 0]) == pytest.approx(30)


def test_step_error_pct_fails_on_bad_input():
    with pytest.raises(ValueError):
        step_error_pct([1e6, 2e6], [1e6])
    with pytest.raises(ValueError):
        step_error_pct([0.0, 0.0], [1e6, 0.0])
    with pytest.raises(ValueError):
        step_error_pct([1e6, np.nan], [1e6, 2e6])


# capacitance and power

def test_charge_capacitance_of_an_rc_step():
    r, c = 1e3, 0.67e-12
    t = np.linspace(0, 20e-9, 20001)
    source = np.where(t < 5e-9, 0.5, 0.7)
    node = np.where(t < 5e-9, 0.5, 0.7 - 0.2 * np.exp(-(t - 5e-9) / (r * c)))
    assert charge_capacitance(t, source, node, r, 4e-9, 20e-9) == pytest.approx(c, rel=1e-2)
    # a leakage current on top is removed
    leak = node - 1e-9 * r
    assert charge_capacitance(t, source, leak, r, 4e-9, 20e-9) == pytest.approx(c, rel=2e-2)


def test_charge_capacitance_fails_without_a_step():
    t = np.linspace(0, 10e-9, 101)
    flat = np.full(t.size, 0.5)
    with pytest.raises(ValueError):
        charge_capacitance(t, flat, flat, 1e3, 1e-9, 9e-9)
    with pytest.raises(ValueError):
        charge_capacitance(t, flat, flat, 1e3, 1e-9, 12e-9)


def test_cmim_side():
    side = cmim_side_um(0.67e-12)
    assert 1.5e-15 * side ** 2 + 160e-18 * side == pytest.approx(0.67e-12)
    assert side == pytest.approx(21.08, abs=0.01)
    with pytest.raises(ValueError):
        cmim_side_um(0.0)


def test_supply_power_of_a_pulsed_current():
    t = np.linspace(0, 2 * T_REF, 2001)
    current = np.where((t % T_REF) < T_REF / 4, -8e-3, 0.0)
    assert supply_power_mw(t, current, 1.2, 0, 2 * T_REF) == pytest.approx(2.4, rel=1e-2)
    with pytest.raises(ValueError):
        supply_power_mw(t, -current, 1.2, 0, 2 * T_REF)
    with pytest.raises(ValueError):
        supply_power_mw(t, current, 1.2, 0, 3 * T_REF)
