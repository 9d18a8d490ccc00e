import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

F_REF = 160e6
F_OUT = 5.2e9


def tone(amplitude, frequency, size=1 << 15):
    return amplitude * np.cos(2 * math.pi * frequency * np.arange(size) / F_REF + 0.3)


def test_jitter_of_a_phase_tone():
    # a 1 mrad tone at 1 MHz is 1 mrad / sqrt(2) rms
    jitter = bench.integrated_jitter(tone(1e-3, 1e6), F_REF, F_OUT)
    assert jitter == pytest.approx(1e-3 / math.sqrt(2) / (2 * math.pi * F_OUT), rel=0.03)


def test_jitter_band_leaves_out_a_tone_above_it():
    assert bench.integrated_jitter(tone(1e-3, 40e6), F_REF, F_OUT) < 1e-16


def test_spur_of_a_phase_tone():
    # beta = 2 mrad gives sidebands of beta / 2, -60 dBc
    level, where = bench.fractional_spur_dbc(tone(2e-3, 30e6), F_REF, 10e6)
    assert level == pytest.approx(-60.0, abs=0.1)
    assert where == 30e6


@pytest.mark.parametrize("first, second", [(2e-3, 2e-4), (2e-4, 2e-3)])
def test_spur_takes_the_larger_tone_in_either_order(first, second):
    phase = tone(first, 10e6) + tone(second, 50e6)
    level, where = bench.fractional_spur_dbc(phase, F_REF, 10e6)
    assert level == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.1)
    assert where == (10e6 if first > second else 50e6)


def test_short_or_incoherent_records_fail():
    with pytest.raises(ValueError):
        bench.integrated_jitter(np.zeros(100), F_REF, F_OUT)
    with pytest.raises(ValueError):
        bench.fractional_spur_dbc(tone(1e-3, 10e6, size=1000), F_REF, 10e6 / 3)


def test_spur_step_of_the_channels():
    assert bench.spur_step(5180e6, F_REF) == pytest.approx(10e6)
    assert bench.spur_step(5200e6, F_REF) == pytest.approx(40e6)
    assert bench.spur_step(5240e6, F_REF) == pytest.approx(20e6)


def flat(f):
    return np.ones_like(f)


def test_shaped_jitter_of_a_flat_density():
    # 1e-12 rad^2/Hz over 10 kHz to 20 MHz is 4.47 mrad rms
    density = 1e-12
    jitter = bench.shaped_jitter([1e3, 1e8], [density, density], flat, F_OUT)
    expected = math.sqrt(density * (20e6 - 10e3)) / (2 * math.pi * F_OUT)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_shaped_jitter_follows_the_transfer_and_the_slope():
    # 1/f^2 density through a transfer of one half: integral of a / f^2 is a (1/low - 1/high)
    offsets = np.logspace(3, 8, 11)
    density = 1e-2 / offsets ** 2
    jitter = bench.shaped_jitter(offsets, density, lambda f: 0.5 * np.ones_like(f), F_OUT)
    expected = 0.5 * math.sqrt(1e-2 * (1 / 10e3 - 1 / 20e6)) / (2 * math.pi * F_OUT)
    assert jitter == pytest.approx(expected, rel=1e-3)


def test_loop_transfers_pass_and_reject_where_they_should():
    params = bench.fit.Params.load(ROOT / "tests/cases/logic_analog.toml")
    reference, oscillator = bench.loop_transfers(params, 250e6, 200e-6, 5.2e9)
    assert abs(reference(np.array([10e3]))[0]) == pytest.approx(1, abs=0.01)
    assert abs(oscillator(np.array([10e3]))[0]) < 0.01
    assert abs(reference(np.array([20e6]))[0]) < 0.05
    assert abs(oscillator(np.array([20e6]))[0]) == pytest.approx(1, abs=0.02)


def test_edge_density_of_white_edge_jitter():
    # 100 fs on each of two edges a cycle, 160 MHz, 5.2 GHz
    expected = 2 * 2 * (100e-15) ** 2 / F_REF * (2 * math.pi * F_OUT) ** 2
    assert bench.edge_density(100e-15, F_REF, F_OUT) == pytest.approx(expected)
    assert bench.edge_density(100e-15, F_REF, F_OUT, buffers=1) == pytest.approx(expected / 2)


def test_vco_density_leaves_out_the_filter_group():
    groups = {"tank and coil loss": np.array([-110.0, -120.0]), "tails": np.array([-110.0, -120.0]),
              bench.FILTER_GROUP: np.array([-90.0, -90.0])}
    density = bench.vco_density(groups)
    assert density == pytest.approx([2 * 2e-11, 2 * 2e-12])
    with pytest.raises(ValueError):
        bench.vco_density({bench.FILTER_GROUP: np.array([-90.0])})


def test_total_jitter_adds_in_quadrature_and_needs_every_source():
    shares = {source: 0.0 for source in bench.SOURCES}
    shares.update(mash=3e-13, vco=4e-13)
    assert bench.total_jitter(shares) == pytest.approx(5e-13)
    del shares["refbuf"]
    with pytest.raises(ValueError):
        bench.total_jitter(shares)


@pytest.mark.parametrize("offsets, density", [
    ([1e5, 1e8], [1e-12, 1e-12]),
    ([1e3, 1e7], [1e-12, 1e-12]),
    ([1e3, 1e8], [1e-12, -1e-12]),
    ([1e3, 1e8], [1e-12, float("nan")]),
    ([1e8, 1e3], [1e-12, 1e-12]),
    ([1e3], [1e-12]),
])
def test_shaped_jitter_rejects_a_density_that_misses_the_band(offsets, density):
    with pytest.raises(ValueError):
        bench.shaped_jitter(offsets, density, flat, F_OUT)


def test_read_figures_takes_numbers_only(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("# netlist abc\njitter_ps = 1.25\nbroken = x\nno figure here\n")
    assert bench.read_figures(log) == {"jitter_ps": 1.25}
