import math

import numpy as np
import pytest

from lib import spur

F_REF = 160e6


def held_vtune(amplitude, cycles=12, drift=2e-4, seed=3):
    # uneven steps as a transient writes them, a drift, and a second harmonic as large as the fundamental
    rng = np.random.default_rng(seed)
    steps = rng.uniform(2e-12, 30e-12, size=int(cycles / F_REF / 16e-12) + 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= cycles / F_REF + 1e-12]
    phase = 2 * math.pi * F_REF * time
    wave = 0.6 + drift * time * F_REF + amplitude * np.sin(phase + 0.4) + amplitude * np.cos(2 * phase)
    return time, wave


def test_ripple_known_answer():
    time, wave = held_vtune(0.3e-3)
    assert spur.ripple_amplitude(time, wave, F_REF, 10) == pytest.approx(0.3e-3, rel=0.01)


def test_ripple_scales_and_ignores_other_frequencies():
    time, wave = held_vtune(0.6e-3)
    assert spur.ripple_amplitude(time, wave, F_REF, 10) == pytest.approx(0.6e-3, rel=0.01)
    only_harmonic = 0.6 + 1e-3 * np.cos(4 * math.pi * F_REF * time)
    assert spur.ripple_amplitude(time, only_harmonic, F_REF, 10) < 1e-6


def test_ripple_rejects_bad_records():
    time, wave = held_vtune(0.3e-3)
    garbled = wave.copy()
    garbled[100] = np.nan
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitude(time, garbled, F_REF, 10)
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitude(time[: time.size // 4], wave[: time.size // 4], F_REF, 10)
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitude(time[::-1], wave, F_REF, 10)
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitude(time, wave[:-1], F_REF, 10)
    with pytest.raises(spur.SpurError):
        spur.ripple_amplitude(time, wave, F_REF, 2.5)


def test_sideband_known_answer():
    # 300 MHz/V with 0.3 mV: beta = 0.5625e-3, sideband beta/2
    assert spur.sideband_dbc(300e6, 0.3e-3, F_REF) == pytest.approx(20 * math.log10(0.28125e-3), abs=1e-9)
    assert spur.sideband_dbc(600e6, 0.3e-3, F_REF) - spur.sideband_dbc(300e6, 0.3e-3, F_REF) == pytest.approx(
        20 * math.log10(2), abs=1e-9)
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(-300e6, 0.3e-3, F_REF)
    with pytest.raises(spur.SpurError):
        spur.sideband_dbc(300e6, 0.0, F_REF)


def test_local_gain_sign_and_order():
    assert spur.local_gain(5.20e9, 5.23e9, 0.55, 0.65) == pytest.approx(300e6)
    with pytest.raises(spur.SpurError):
        spur.local_gain(5.23e9, 5.20e9, 0.55, 0.65)
    with pytest.raises(spur.SpurError):
        spur.local_gain(5.20e9, 5.23e9, 0.65, 0.55)
    with pytest.raises(spur.SpurError):
        spur.local_gain(float("nan"), 5.23e9, 0.55, 0.65)


def test_worst_in_both_orders():
    assert spur.worst({"low": -70.0, "high": -65.0}) == ("high", -65.0)
    assert spur.worst({"high": -65.0, "low": -70.0}) == ("high", -65.0)
    with pytest.raises(spur.SpurError):
        spur.worst({})
    with pytest.raises(spur.SpurError):
        spur.worst({"low": float("nan"), "high": -65.0})


def test_charge_slope_sign_and_order():
    # 200 uA of pump: 1 ps more lag gives 0.2 fC more charge
    assert spur.charge_slope((1.0e-9, -34e-15), (1.2e-9, 6e-15)) == pytest.approx(200e-6)
    assert spur.charge_slope((1.2e-9, 6e-15), (1.0e-9, -34e-15)) == pytest.approx(200e-6)
    with pytest.raises(spur.SpurError):
        spur.charge_slope((1.0e-9, 6e-15), (1.2e-9, -34e-15))
    with pytest.raises(spur.SpurError):
        spur.charge_slope((1.0e-9, 6e-15), (1.0e-9, 7e-15))


def test_sidebands_fall_with_order():
    # equal ripple at 160 and 320 MHz: the second sideband is 6 dB lower, because beta halves
    time, wave = held_vtune(0.3e-3)
    lines = spur.sidebands(time, wave, 300e6, F_REF, 8, 2)
    assert [frequency for frequency, _ in lines] == pytest.approx([F_REF, 2 * F_REF])
    assert lines[0][1] == pytest.approx(spur.sideband_dbc(300e6, 0.3e-3, F_REF), abs=0.1)
    assert lines[0][1] - lines[1][1] == pytest.approx(20 * math.log10(2), abs=0.1)
    with pytest.raises(spur.SpurError):
        spur.sidebands(time, wave, 300e6, F_REF, 8, 0)
    with pytest.raises(spur.SpurError):
        spur.sidebands(time[: time.size // 4], wave[: time.size // 4], 300e6, F_REF, 8, 2)
