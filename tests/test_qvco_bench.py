import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import qvco  # noqa: E402

F = 5.3e9
VDD = 1.2
STOP = (qvco.SETTLE_CYCLES + qvco.MEASURE_CYCLES) / qvco.F_NOMINAL


def write_table(path, q_lag_deg=90.0, amplitude=0.5, columns=10):
    t = np.arange(0, STOP, 1 / (200 * F))
    phase = 2 * np.pi * F * t
    i_wave = amplitude * np.sin(phase)
    q_wave = amplitude * np.sin(phase - np.radians(q_lag_deg))
    waves = [0.65 + i_wave / 2, 0.65 - i_wave / 2, 0.65 + q_wave / 2, 0.65 - q_wave / 2, np.full_like(t, -8e-3)]
    table = np.column_stack([x for wave in waves for x in (t, wave)])[:, :columns]
    np.savetxt(path, table)
    return path


def test_i_leading_table_reads_its_frequency_mode_and_power(tmp_path):
    result = qvco.measure(write_table(tmp_path / "run.txt"), STOP, VDD)
    assert result["f_ghz"] == pytest.approx(F / 1e9, rel=1e-4)
    assert result["lead_deg"] == pytest.approx(90.0, abs=0.5)
    assert result["mode"] == 1
    assert result["amp_v"] == pytest.approx(0.5, rel=0.01)
    assert result["power_mw"] == pytest.approx(9.6, rel=1e-6)


def test_q_leading_table_is_flagged(tmp_path):
    result = qvco.measure(write_table(tmp_path / "run.txt", q_lag_deg=-90.0), STOP, VDD)
    assert result["lead_deg"] == pytest.approx(-90.0, abs=0.5)
    assert result["mode"] == -1


def test_stopped_oscillator_fails(tmp_path):
    with pytest.raises(qvco.BenchError):
        qvco.measure(write_table(tmp_path / "run.txt", amplitude=0.0), STOP, VDD)


def test_garbled_or_empty_table_fails(tmp_path):
    with pytest.raises(qvco.BenchError):
        qvco.measure(write_table(tmp_path / "run.txt", columns=8), STOP, VDD)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises((qvco.BenchError, ValueError)):
        qvco.measure(tmp_path / "empty.txt", STOP, VDD)


def rows_for(bottoms, tops, low=0.35, high=0.85, spread=0.002, swap=False):
    rows = []
    for code in qvco.CODES:
        for vtune, f in ((low, bottoms[code]), (high, tops[code])):
            pair = [f, f + spread] if not swap else [f + spread, f]
            rows += [{"code": code, "vtune": vtune, "kick": kick, "f_ghz": value} for kick, value in zip("iq", pair)]
    return rows


@pytest.mark.parametrize("swap", [False, True])
def test_band_edges_take_the_worse_kick_in_either_order(swap):
    bottoms = {c: 5.40 - 0.06 * c for c in qvco.CODES}
    tops = {c: 5.55 - 0.06 * c for c in qvco.CODES}
    bottom, top = qvco.band_edges(rows_for(bottoms, tops, swap=swap), 0.35, 0.85)
    for c in qvco.CODES:
        assert bottom[c] == pytest.approx(bottoms[c] + 0.002)
        assert top[c] == pytest.approx(tops[c])


def test_missing_run_fails():
    bottoms = {c: 5.40 - 0.06 * c for c in qvco.CODES}
    rows = rows_for(bottoms, bottoms)[:-1]
    with pytest.raises(qvco.BenchError):
        qvco.band_edges(rows, 0.35, 0.85)


def test_overlap_is_the_lower_band_top_less_the_upper_band_bottom():
    bottom = {c: 5.40 - 0.06 * c for c in qvco.CODES}
    top = {c: 5.50 - 0.06 * c for c in qvco.CODES}
    top[5] -= 0.03
    # band 5 reaches 5.17, band 4 starts at 5.16
    assert qvco.overlap_mhz(bottom, top) == pytest.approx(10.0)
    top[5] -= 0.02
    assert qvco.overlap_mhz(bottom, top) == pytest.approx(-10.0)
