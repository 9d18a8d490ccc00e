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


# tuning window

TT_HEADER = """.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4
.temp 27
.param vdd=1.2
"""


def flag(sweep, trip, edge, width=1e-3):
    # a comparator output that crosses vdd/2 exactly at trip
    step = np.tanh((np.asarray(sweep) - trip) / width)
    return VDD / 2 * (1 + step if edge == "rise" else 1 - step)


def write_sweep(path, sweep, low_flag, high_flag, columns=4):
    table = np.column_stack([sweep, low_flag, sweep, high_flag])[:, :columns]
    np.savetxt(path, table)
    return path


def test_trip_point_of_a_known_flag_either_way_swept():
    sweep = np.arange(0.2, 0.6, 0.5e-3)
    low = flag(sweep, 0.3481, "fall")
    assert qvco.trip_point(sweep, low, VDD, "fall") == pytest.approx(0.3481, abs=1e-4)
    assert qvco.trip_point(sweep[::-1], low[::-1], VDD, "fall") == pytest.approx(0.3481, abs=1e-4)


def test_trip_point_refuses_the_wrong_edge_a_flat_flag_and_a_glitch():
    sweep = np.arange(0.6, 1.0, 0.5e-3)
    high = flag(sweep, 0.8479, "rise")
    with pytest.raises(qvco.BenchError):
        qvco.trip_point(sweep, high, VDD, "fall")
    with pytest.raises(qvco.BenchError):
        qvco.trip_point(sweep, np.zeros_like(sweep), VDD, "rise")
    glitch = high.copy()
    glitch[100:110] = VDD
    with pytest.raises(qvco.BenchError):
        qvco.trip_point(sweep, glitch, VDD, "rise")


def test_comparator_trips_read_each_flag_from_its_own_column(tmp_path):
    sweep = np.arange(0.2, 1.0, 0.5e-3)
    path = write_sweep(tmp_path / "sweep.txt", sweep, flag(sweep, 0.3521, "fall"), flag(sweep, 0.8479, "rise"))
    trips = qvco.comparator_trips(qvco.read_sweep(path, sweep[0], sweep[-1]), VDD)
    assert trips == pytest.approx((0.3521, 0.8479), abs=1e-4)
    swapped = write_sweep(tmp_path / "swapped.txt", sweep, flag(sweep, 0.8479, "rise"), flag(sweep, 0.3521, "fall"))
    with pytest.raises(qvco.BenchError):
        qvco.comparator_trips(qvco.read_sweep(swapped, sweep[0], sweep[-1]), VDD)
    with pytest.raises(qvco.BenchError):
        qvco.read_sweep(path, sweep[-1], sweep[0])


def test_sweep_cut_short_fails(tmp_path):
    sweep = np.arange(0.6, 1.0, 0.5e-3)
    path = write_sweep(tmp_path / "up.txt", sweep[:500], flag(sweep[:500], 0.7, "fall"), flag(sweep[:500], 0.85, "rise"))
    with pytest.raises(qvco.BenchError):
        qvco.read_sweep(path, sweep[0], sweep[-1])


def test_garbled_or_empty_sweep_fails(tmp_path):
    sweep = np.arange(0.6, 1.0, 0.5e-3)
    path = write_sweep(tmp_path / "up.txt", sweep, flag(sweep, 0.7, "fall"), flag(sweep, 0.85, "rise"), columns=3)
    with pytest.raises(qvco.BenchError):
        qvco.read_sweep(path, sweep[0], sweep[-1])
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises((qvco.BenchError, ValueError)):
        qvco.read_sweep(tmp_path / "empty.txt", sweep[0], sweep[-1])


def test_trip_sigma_is_the_sample_deviation():
    trips = 0.35 + 0.01 * np.tile([1.0, -1.0], 10)
    assert qvco.trip_sigma(trips) == pytest.approx(0.01 * np.sqrt(20 / 19), rel=1e-9)


def test_trip_sigma_refuses_short_broken_or_identical_samples():
    with pytest.raises(qvco.BenchError):
        qvco.trip_sigma(0.35 + 0.01 * np.tile([1.0, -1.0], 10)[:-1])
    with pytest.raises(qvco.BenchError):
        qvco.trip_sigma([np.nan] + [0.35] * 19)
    with pytest.raises(qvco.BenchError):
        qvco.trip_sigma([0.35] * 20)


def test_window_moves_each_end_inward_by_three_of_its_own_sigma():
    assert qvco.tuning_window(0.348, 0.848, 0.008, 0.010) == pytest.approx((0.372, 0.818))
    assert qvco.tuning_window(0.348, 0.848, 0.010, 0.008) == pytest.approx((0.378, 0.824))
    with pytest.raises(qvco.BenchError):
        qvco.tuning_window(0.45, 0.75, 0.06, 0.05)


def test_window_figures_take_each_sigma_from_its_own_comparator():
    swing = np.tile([1.0, -1.0], 10)
    samples = list(zip(0.348 + 0.01 * swing, 0.848 + 0.02 * swing))
    figures = qvco.window_figures((0.348, 0.848), samples)
    assert figures["trip_sigma_low_mv"] == pytest.approx(10 * np.sqrt(20 / 19))
    assert figures["trip_sigma_high_mv"] == pytest.approx(20 * np.sqrt(20 / 19))
    assert figures["window_low_v"] == pytest.approx(0.3788)
    assert figures["window_high_v"] == pytest.approx(0.7864)


def test_mismatch_header_switches_every_varying_section_and_the_seed():
    text = qvco.mismatch_header(TT_HEADER, 7)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert f" {section}\n" in text
    assert text.count("mos_tt_mismatch") == 2
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 reltol=1e-4" in text
    assert qvco.mismatch_header(TT_HEADER.replace(".option seed=1 reltol=1e-4\n", ""), 3).endswith(".option seed=3\n")


def test_mismatch_header_without_a_section_fails():
    with pytest.raises(qvco.BenchError):
        qvco.mismatch_header(TT_HEADER.replace(".lib /pdk/models/cornerMOShv.lib mos_tt\n", ""), 1)
