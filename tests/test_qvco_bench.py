import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

# loaded by path, because benches/ on sys.path would shadow the model package for later tests
spec = importlib.util.spec_from_file_location("qvco", ROOT / "benches" / "qvco.py")
qvco = importlib.util.module_from_spec(spec)
spec.loader.exec_module(qvco)

F = 5.3e9
VDD = 1.2
STOP = qvco.run_length(qvco.SETTLE_CYCLES["q"])


COLUMNS = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "i(vvco)", "v(vtune)"]
STEP = 1 / (200 * F)


def write_table(path, q_lag_deg=90.0, amplitude=0.5, columns=7, stop=STOP, q_amplitude=None, growth=0.0):
    t = np.arange(0, stop + STEP / 2, STEP)
    phase = 2 * np.pi * F * t
    scale = 1 + growth * (t - STOP) * qvco.F_NOMINAL / qvco.MEASURE_CYCLES
    i_wave = amplitude * scale * np.sin(phase)
    q_wave = (amplitude if q_amplitude is None else q_amplitude) * scale * np.sin(phase - np.radians(q_lag_deg))
    waves = [t, 0.65 + i_wave / 2, 0.65 - i_wave / 2, 0.65 + q_wave / 2, 0.65 - q_wave / 2,
             np.full_like(t, -8e-3), np.full_like(t, 0.6)]
    np.savetxt(path, np.column_stack(waves)[:, :columns])
    return path


def test_i_leading_table_reads_its_frequency_mode_and_power(tmp_path):
    result = qvco.measure(write_table(tmp_path / "run.txt"), COLUMNS, STOP, STEP, VDD)
    assert result["f_ghz"] == pytest.approx(F / 1e9, rel=1e-4)
    assert result["lead_deg"] == pytest.approx(90.0, abs=0.5)
    assert result["mode"] == 1
    assert result["amp_v"] == pytest.approx(0.5, rel=0.01)
    assert result["power_mw"] == pytest.approx(9.6, rel=1e-6)


def test_table_reads_the_smaller_swing_of_its_window(tmp_path):
    result = qvco.measure(write_table(tmp_path / "run.txt"), COLUMNS, STOP, STEP, VDD)
    assert result["swing"].volts == pytest.approx(0.5, rel=1e-3) and result["swing"].settled
    for i, q, side in ((0.45, 0.8, "I"), (0.8, 0.45, "Q")):
        swing = qvco.measure(write_table(tmp_path / f"{side}.txt", amplitude=i, q_amplitude=q),
                             COLUMNS, STOP, STEP, VDD)["swing"]
        assert swing.volts == pytest.approx(0.45, rel=1e-3) and swing.side == side


@pytest.mark.parametrize("growth, amplitude", [(0.04, 0.5), (-0.04, 0.5), (0.0, 0.3)])
def test_growing_decaying_or_small_table_is_not_settled(tmp_path, growth, amplitude):
    swing = qvco.measure(write_table(tmp_path / "run.txt", amplitude=amplitude, growth=growth),
                         COLUMNS, STOP, STEP, VDD)["swing"]
    assert not swing.settled
    assert swing.change == pytest.approx(growth, abs=0.005)


def test_q_leading_table_is_flagged(tmp_path):
    result = qvco.measure(write_table(tmp_path / "run.txt", q_lag_deg=-90.0), COLUMNS, STOP, STEP, VDD)
    assert result["lead_deg"] == pytest.approx(-90.0, abs=0.5)
    assert result["mode"] == -1


def test_stopped_oscillator_fails(tmp_path):
    with pytest.raises(qvco.BenchError):
        qvco.measure(write_table(tmp_path / "run.txt", amplitude=0.0), COLUMNS, STOP, STEP, VDD)


def test_garbled_empty_or_short_table_fails(tmp_path):
    with pytest.raises(qvco.BenchError):
        qvco.measure(write_table(tmp_path / "run.txt", columns=6), COLUMNS, STOP, STEP, VDD)
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(qvco.BenchError):
        qvco.measure(tmp_path / "empty.txt", COLUMNS, STOP, STEP, VDD)
    with pytest.raises(qvco.BenchError):
        qvco.measure(write_table(tmp_path / "short.txt", stop=STOP * 0.9), COLUMNS, STOP, STEP, VDD)


def rows_for(bottoms, tops, low=0.35, high=0.85, spread=0.002, swap=False):
    rows = []
    for code in qvco.CODES:
        for vtune, f in ((low, bottoms[code]), (high, tops[code])):
            steps = 200 if (code == 7 and vtune == low) or (code == 0 and vtune == high) else 50
            pair = [f, f + spread] if not swap else [f + spread, f]
            rows += [{"code": code, "vtune": vtune, "kick": kick, "f_ghz": value, "steps": steps}
                     for kick, value in zip("iq", pair)]
    return rows


@pytest.mark.parametrize("swap", [False, True])
def test_band_edges_take_the_worse_kick_in_either_order(swap):
    bottoms = {c: 5.40 - 0.06 * c for c in qvco.CODES}
    tops = {c: 5.55 - 0.06 * c for c in qvco.CODES}
    bottom, top = qvco.band_edges(rows_for(bottoms, tops, swap=swap), 0.35, 0.85)
    for c in qvco.CODES:
        assert bottom[c] == pytest.approx(bottoms[c] + 0.002)
        assert top[c] == pytest.approx(tops[c])


def test_band_edges_take_the_range_ends_at_200_steps():
    bottoms = {c: 5.40 - 0.06 * c for c in qvco.CODES}
    tops = {c: 5.55 - 0.06 * c for c in qvco.CODES}
    rows = rows_for(bottoms, tops)
    rows += [{"code": 7, "vtune": 0.35, "kick": "i", "f_ghz": 4.0, "steps": 50}]
    bottom, _ = qvco.band_edges(rows, 0.35, 0.85)
    assert bottom[7] == pytest.approx(bottoms[7] + 0.002)


def test_missing_run_fails():
    bottoms = {c: 5.40 - 0.06 * c for c in qvco.CODES}
    rows = rows_for(bottoms, bottoms)[:-1]
    with pytest.raises(qvco.BenchError):
        qvco.band_edges(rows, 0.35, 0.85)


def test_schedule_has_both_kicks_at_every_band_edge_and_four_gain_points():
    low, high = 0.3736, 0.8189
    runs = qvco.schedule(low, high)
    points = qvco.gain_points(low, high)
    assert points[0] == low and points[-1] == high and len(points) == 4
    for code in qvco.CODES:
        assert all((code, v, "i", 50) in runs for v in points)
        for vtune in (low, high):
            steps = 200 if (code == 7 and vtune == low) or (code == 0 and vtune == high) else 50
            assert {(code, vtune, kick, steps) for kick in "iq"} <= set(runs)
    assert len(runs) == len(set(runs))


def test_gain_table_reads_each_band_from_its_own_runs():
    points = [0.4, 0.55, 0.7, 0.85]
    rows = [{"code": c, "vtune": v, "kick": "i", "steps": 50, "f_ghz": 5.0 + 0.01 * c + (0.2 + 0.01 * c) * v}
            for c in qvco.CODES for v in points]
    rows += [{"code": 2, "vtune": 0.55, "kick": "q", "steps": 50, "f_ghz": 9.0}]
    table = qvco.gain_table(rows, points)
    for c in qvco.CODES:
        assert np.allclose(table[c], 1e3 * (0.2 + 0.01 * c))
    with pytest.raises(qvco.BenchError):
        qvco.gain_table(rows[1:], points)


def test_mmd_lines_follow_the_port_names():
    cells = ".subckt mmd_dummy vdd vss inp inn en vbias\n.ends\n"
    assert qvco.instance(cells, "mmd_dummy", "xdummyq", qvco.MMD_DUMMY_NETS["q"]) == \
        "xdummyq vdd 0 divq_p divq_n en vbdummy mmd_dummy"
    assert qvco.instance(".subckt mmd_dummy en vbias inn inp vss vdd\n.ends\n", "mmd_dummy", "xdummyi",
                         qvco.MMD_DUMMY_NETS["i"]) == "xdummyi en vbmmd divi_n divi_p 0 vdd mmd_dummy"
    with pytest.raises(qvco.BenchError):
        qvco.instance(".subckt mmd_dummy vdd vss inp inn clear vbias\n.ends\n", "mmd_dummy", "x",
                      qvco.MMD_DUMMY_NETS["i"])
    with pytest.raises(qvco.BenchError):
        qvco.instance(cells, "mmd", "xmmd", qvco.MMD_DUMMY_NETS["i"])


def test_a_q_kick_runs_longer_than_an_i_kick():
    assert qvco.run_length(qvco.SETTLE_CYCLES["q"]) == pytest.approx(54 / qvco.F_NOMINAL)
    assert qvco.run_length(qvco.SETTLE_CYCLES["i"]) == pytest.approx(24 / qvco.F_NOMINAL)


# settled runs

def settled_row(code, kick, swing, settled=True, tries=1, cycles=16, m=(0.55, 0.56), mode=1):
    return {"code": code, "vtune": 0.4, "kick": kick, "steps": 50, "swing_v": swing, "swing_change": 0.001,
            "settled": settled, "tries": tries, "settle_cycles": cycles, "m_i": m[0], "m_q": m[1], "mode": mode,
            "f_ghz": 4.9}


def figures(lines):
    return {name: float(value) for name, value in (line.split(" = ") for line in lines if " = " in line
                                                    and not line.startswith("note"))}


def test_least_swing_in_either_order():
    rows = [settled_row(7, "i", 0.52), settled_row(0, "q", 0.81, tries=2, cycles=92)]
    for order in (rows, rows[::-1]):
        lines = qvco.settle_figures(order)
        found = figures(lines)
        assert found["swing_min_v"] == pytest.approx(0.52)
        assert found["reruns"] == 1 and found["settle_cycles_max"] == 92
        assert any("code 7" in line for line in lines if line.startswith("note: least"))


def test_an_unsettled_run_fails_the_bench_with_its_swing():
    rows = [settled_row(7, "i", 0.52), settled_row(7, "q", 0.1534, settled=False, tries=4, cycles=200)]
    with pytest.raises(qvco.BenchError, match="0.1534 V"):
        qvco.settle_figures(rows)


def test_cold_case_counts_ratios_from_settled_runs_only():
    rows = [settled_row(7, "i", 0.15, settled=False, m=(0.61, 0.62)),
            settled_row(7, "q", 0.14, settled=False, m=(0.60, 0.60), mode=0),
            settled_row(0, "i", 0.74, m=(0.46, 0.47)), settled_row(0, "q", 0.73, m=(0.48, 0.45))]
    for order in (rows, rows[::-1]):
        found = figures(qvco.cold_figures(order, 0.3764, 0.7623))
        assert found["cold_swing_min_v"] == pytest.approx(0.14)
        assert found["cold_unsettled_runs"] == 2
        assert found["cold_mode_errors"] == 1
        assert found["cold_coupling_ratio_min"] == pytest.approx(0.45)
        assert found["cold_coupling_ratio_max"] == pytest.approx(0.48)


def test_cold_case_with_no_settled_run_gives_no_ratio():
    rows = [settled_row(7, kick, 0.15, settled=False) for kick in "iq"]
    found = figures(qvco.cold_figures(rows, 0.3764, 0.7623))
    assert found["cold_swing_min_v"] == pytest.approx(0.15)
    assert "cold_coupling_ratio_min" not in found and "cold_coupling_ratio_max" not in found
    with pytest.raises(qvco.BenchError):
        qvco.cold_figures([], 0.3764, 0.7623)


def test_cold_case_runs_band_7_at_the_bottom_and_band_0_at_the_top_from_both_kicks():
    assert sorted(qvco.cold_schedule(0.3764, 0.7623)) == [(0, 0.7623, "i"), (0, 0.7623, "q"),
                                                          (7, 0.3764, "i"), (7, 0.3764, "q")]


def test_cold_header_sets_the_crossing():
    header = ".lib /pdk/cornerMOSlv.lib mos_ss\n.temp 105\n.param vdd=1.14\n"
    text = qvco.cold_header(header)
    assert ".temp -40" in text and ".temp 105" not in text and ".param vdd=1.14" in text
    assert "mos_ss" in text
    with pytest.raises(qvco.BenchError):
        qvco.cold_header(header.replace(".temp 105\n", ""))
    with pytest.raises(qvco.BenchError):
        qvco.cold_header(header + ".temp 27\n")


def test_middle_capacitance_is_halfway_between_the_central_points():
    points = [0.4, 0.55, 0.7, 0.85]
    rows = [{"code": c, "vtune": v, "kick": "i", "steps": 50, "c_vtune_pf": 0.8 + 0.01 * c + v}
            for c in qvco.CODES for v in points]
    rows += [{"code": 3, "vtune": 0.55, "kick": "q", "steps": 50, "c_vtune_pf": 9.0}]
    table = qvco.middle_capacitance(rows, points)
    for c in qvco.CODES:
        assert table[c] == pytest.approx(0.8 + 0.01 * c + 0.625)
    with pytest.raises(qvco.BenchError):
        qvco.middle_capacitance([r for r in rows if (r["code"], r["vtune"]) != (5, 0.7)], points)
    with pytest.raises(qvco.BenchError):
        qvco.middle_capacitance(rows, points[:3])


KINDS = [("sg13_lv_pmos", "w=18u l=0.3u rfmode=1")]


def test_cv_deck_holds_one_device_a_kind_with_its_gate_on_its_own_source():
    varactors = [("xvco.xcorei.xvp0", "xvco.xcorei.vvarp", *KINDS[0]),
                 ("xvco.xcoreq.xvn1", "xvco.xcoreq.vvarn", *KINDS[0]),
                 ("xvco.xcorei.xvx", "xvco.xcorei.vvarp", "sg13_lv_nmos", "w=1u l=1u")]
    kinds, text = qvco.cv_deck(varactors, "header.spice", "cv.txt")
    assert kinds == [("sg13_lv_nmos", "w=1u l=1u"), KINDS[0]]
    assert "xvar0 well gate0 well well sg13_lv_nmos w=1u l=1u" in text
    assert "xvar1 well gate1 well well sg13_lv_pmos w=18u l=0.3u rfmode=1" in text
    assert "print volts farads0 farads1 > cv.txt" in text


def write_cv(path, rows, kinds=1):
    lines = ["  constants", "-" * 20, "Index   volts   farads0", "-" * 20]
    lines += [f"{k}\t{v:.6e}\t" + "\t".join(f"{c:.6e}" for c in values) for k, (v, *values) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_read_cv_gives_the_curve_of_each_kind(tmp_path):
    volts = qvco.CV_START + qvco.CV_STEP * np.arange(qvco.CV_POINTS)
    rows = [(v, 50e-15 + 10e-15 * np.tanh(-v)) for v in volts]
    curves = qvco.read_cv(write_cv(tmp_path / "cv.txt", rows), KINDS)
    found_volts, found_farads = curves[KINDS[0]]
    assert found_volts == pytest.approx(volts)
    assert found_farads[0] == pytest.approx(50e-15 + 10e-15 * np.tanh(1.8))


def test_read_cv_refuses_a_short_garbled_or_negative_table(tmp_path):
    volts = qvco.CV_START + qvco.CV_STEP * np.arange(qvco.CV_POINTS)
    rows = [(v, 50e-15) for v in volts]
    with pytest.raises(qvco.BenchError):
        qvco.read_cv(write_cv(tmp_path / "short.txt", rows[:-1]), KINDS)
    with pytest.raises(qvco.BenchError):
        qvco.read_cv(write_cv(tmp_path / "wide.txt", rows), KINDS * 2)
    garbled = write_cv(tmp_path / "garbled.txt", rows)
    garbled.write_text(garbled.read_text().replace("5.000000e-14", "nan(x)", 1))
    with pytest.raises(qvco.BenchError):
        qvco.read_cv(garbled, KINDS)
    with pytest.raises(ValueError):
        qvco.read_cv(write_cv(tmp_path / "negative.txt", [(v, -50e-15) for v in volts]), KINDS)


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


def write_probed_table(path, means, stop=STOP):
    # each pair's current: its mean plus a large capacitive part that carries no mean over whole cycles
    t = np.arange(0, stop + STEP / 2, STEP)
    phase = 2 * np.pi * F * t
    i_wave, q_wave = 0.5 * np.sin(phase), 0.5 * np.sin(phase - np.pi / 2)
    columns = [t, 0.65 + i_wave / 2, 0.65 - i_wave / 2, 0.65 + q_wave / 2, 0.65 - q_wave / 2,
               np.full_like(t, -8e-3), np.full_like(t, 0.6)]
    for (core, pair, node) in qvco.PROBES:
        columns.append(means[pair] / 2 + 4e-3 * np.cos(phase + (0.3 if node == "p" else 3.4)))
    np.savetxt(path, np.column_stack(columns))
    return path


def test_coupling_ratio_of_a_probed_table(tmp_path):
    columns = COLUMNS + list(qvco.PROBES.values())
    means = {"pmos": -3.6e-3, "nmos": 1.2e-3, "coupling": 2.4e-3}
    result = qvco.measure(write_probed_table(tmp_path / "run.txt", means), columns, STOP, STEP, VDD)
    assert result["m_i"] == pytest.approx(0.5, abs=0.005)
    assert result["m_q"] == pytest.approx(0.5, abs=0.005)
    means = {"pmos": -3.6e-3, "nmos": 2.4e-3, "coupling": 1.2e-3}
    result = qvco.measure(write_probed_table(tmp_path / "swapped.txt", means), columns, STOP, STEP, VDD)
    assert result["m_i"] == pytest.approx(0.2, abs=0.005)


def test_probed_table_with_a_reversed_pmos_current_fails(tmp_path):
    columns = COLUMNS + list(qvco.PROBES.values())
    means = {"pmos": 3.6e-3, "nmos": 1.2e-3, "coupling": 2.4e-3}
    with pytest.raises(qvco.tuning.TuningError):
        qvco.measure(write_probed_table(tmp_path / "run.txt", means), columns, STOP, STEP, VDD)


def test_table_without_pair_currents_gives_no_ratio(tmp_path):
    result = qvco.measure(write_table(tmp_path / "run.txt"), COLUMNS, STOP, STEP, VDD)
    assert result["m_i"] is None and result["m_q"] is None


def case_rows(first, second, settled=(True, True), modes=(1, 1)):
    return [{"code": 7, "vtune": 0.3684, "kick": kick, "f_ghz": f, "swing_v": 0.70, "swing_change": 0.001,
             "settled": ok, "settle_cycles": 16, "tries": 1, "mode": mode, "m_i": 0.55, "m_q": 0.55}
            for kick, f, ok, mode in zip("iq", (first, second), settled, modes)]


@pytest.mark.parametrize("order", [(5.1507, 5.1526), (5.1526, 5.1507)])
def test_passive_case_takes_the_worse_kick_in_either_order(order):
    low = figures(qvco.passives_figures("fast_passives", "low", case_rows(*order), (0.3684, 0.76)))
    high = figures(qvco.passives_figures("slow_passives", "high", case_rows(*order), (0.37, 0.8727)))
    assert low["fast_passives_f_low_ghz"] == pytest.approx(5.1526)
    assert high["slow_passives_f_high_ghz"] == pytest.approx(5.1507)
    assert low["fast_passives_window_low_v"] == pytest.approx(0.3684)
    assert high["slow_passives_window_high_v"] == pytest.approx(0.8727)


@pytest.mark.parametrize("settled, modes", [((True, False), (1, 1)), ((True, True), (1, -1))])
def test_passive_case_with_an_unsettled_or_q_leading_run_gives_no_range_end(settled, modes):
    lines = qvco.passives_figures("fast_passives", "low", case_rows(5.10, 5.11, settled, modes), (0.3684, 0.76))
    assert "fast_passives_f_low_ghz" not in figures(lines)
    assert any("gives no range end" in line for line in lines)


def test_passive_case_without_both_kicks_fails():
    with pytest.raises(qvco.BenchError):
        qvco.passives_figures("fast_passives", "low", case_rows(5.10, 5.11)[:1], (0.3684, 0.76))


def test_passive_window_takes_the_crossing_trips_and_the_corner_sigmas():
    corner = {"trip_sigma_low_mv": 10.0, "trip_sigma_high_mv": 8.0}
    assert qvco.passives_window((0.3368, 0.7978), corner) == (0.3668, 0.7738)
    assert qvco.passives_schedule("low", 0.3668, 0.7738) == [(7, 0.3668, "i"), (7, 0.3668, "q")]
    assert qvco.passives_schedule("high", 0.3668, 0.7738) == [(0, 0.7738, "i"), (0, 0.7738, "q")]
