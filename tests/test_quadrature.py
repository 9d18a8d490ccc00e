import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lib.quadrature import iq_lead_deg, iq_mode, quadrature_error_deg, worst_error  # noqa: E402
from lib.spice import SimulationError  # noqa: E402

# loaded from its path, because benches/ on sys.path would shadow the model package
bench_spec = importlib.util.spec_from_file_location("quad", ROOT / "benches" / "quad.py")
quad = importlib.util.module_from_spec(bench_spec)
bench_spec.loader.exec_module(quad)

F_LO = 5.25e9


def pair(lag_deg, cycles=10, offset_i=0.0, steps=200):
    t = np.arange(int(cycles * steps) + 1) / (F_LO * steps)
    phase = 2 * np.pi * F_LO * t
    return t, np.sin(phase) + offset_i, np.sin(phase - np.radians(lag_deg))


# lead and error of known signals

@pytest.mark.parametrize("lag", [90.0, 91.5, 88.5, 93.0])
def test_lead_of_shifted_sines(lag):
    t, v_i, v_q = pair(lag)
    assert iq_lead_deg(t, v_i, v_q) == pytest.approx(lag, abs=0.02)


def test_error_sign_and_size():
    t, v_i, v_q = pair(91.5)
    assert quadrature_error_deg(iq_lead_deg(t, v_i, v_q)) == pytest.approx(1.5, abs=0.02)
    t, v_i, v_q = pair(88.5)
    assert quadrature_error_deg(iq_lead_deg(t, v_i, v_q)) == pytest.approx(-1.5, abs=0.02)


def test_swapped_inputs_give_q_leading():
    t, v_i, v_q = pair(90.0)
    assert iq_lead_deg(t, v_q, v_i) == pytest.approx(-90.0, abs=0.02)
    assert quadrature_error_deg(iq_lead_deg(t, v_q, v_i)) == pytest.approx(180.0, abs=0.02)


def test_offset_on_one_side_cancels_between_edges():
    # the offset moves the rising crossing early and the falling one late by the same amount
    t, v_i, v_q = pair(90.0, offset_i=0.1)
    assert iq_lead_deg(t, v_i, v_q) == pytest.approx(90.0, abs=0.02)


def test_error_wraps():
    assert quadrature_error_deg(-90.0) == pytest.approx(180.0)
    assert quadrature_error_deg(-80.0) == pytest.approx(-170.0)
    assert quadrature_error_deg(179.0) == pytest.approx(89.0)


# mode

def test_mode_of_each_quadrature():
    t, v_i, v_q = pair(90.0)
    assert iq_mode(t, v_i, v_q) == 1
    assert iq_mode(t, v_q, v_i) == -1
    t, v_i, v_q = pair(0.0)
    assert iq_mode(t, v_i, v_q) == 0


# worst over the runs

def test_worst_picks_largest_magnitude_in_either_order():
    assert worst_error({"a": 1.2, "b": -1.7}) == ("b", -1.7)
    assert worst_error({"b": -1.7, "a": 1.2}) == ("b", -1.7)
    assert worst_error({"a": 1.9, "b": -1.7}) == ("a", 1.9)
    assert worst_error({"b": -1.7, "a": 1.9}) == ("a", 1.9)


# missing or garbled input

def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        worst_error({})
    with pytest.raises(ValueError):
        worst_error({"a": 1.0, "b": float("nan")})


def test_flat_or_short_record_fails():
    t, v_i, v_q = pair(90.0)
    with pytest.raises(ValueError):
        iq_lead_deg(t, v_i, np.zeros_like(v_q))
    with pytest.raises(ValueError):
        iq_lead_deg(t[:300], v_i[:300], v_q[:300])
    with pytest.raises(ValueError):
        iq_mode(t, np.zeros_like(v_i), v_q)


def test_garbled_record_fails():
    t, v_i, v_q = pair(90.0)
    v_q[100] = np.nan
    with pytest.raises(ValueError):
        iq_lead_deg(t, v_i, v_q)
    with pytest.raises(ValueError):
        iq_lead_deg(t, v_i, v_q[:-5])
    with pytest.raises(ValueError):
        quadrature_error_deg(float("inf"))


# bench record

F_RUN = 5.3e9
STOP = quad.stop_time(quad.SETTLE_CYCLES["q"])
STEP = 1 / (quad.STEPS_PER_CYCLE * quad.step_bound_ghz(3) * 1e9)


def write_record(path, out_lag_deg=90.0, tank_lag_deg=90.0, stop=STOP, frequency=F_RUN, tank=(0.4, 0.4), growth=0.0):
    t = np.arange(0, stop + STEP / 2, STEP)
    phase = 2 * np.pi * frequency * t
    scale = 1 + growth * (t - STOP) * quad.F_NOMINAL / quad.MEASURE_CYCLES
    tank_i = tank[0] * scale * np.sin(phase)
    tank_q = tank[1] * scale * np.sin(phase - np.radians(tank_lag_deg))
    # the buffers delay both sides by 40 degrees, so only the difference of the lags is a quadrature error
    out_i, out_q = 0.3 * np.sin(phase - 0.7), 0.3 * np.sin(phase - 0.7 - np.radians(out_lag_deg))
    columns = [t, 0.65 + tank_i, 0.65 - tank_i, 0.65 + tank_q, 0.65 - tank_q,
               0.9 + out_i, 0.9 - out_i, 0.9 + out_q, 0.9 - out_q, np.full_like(t, 0.6)]
    np.savetxt(path, np.column_stack(columns))
    return path


def test_record_gives_output_and_tank_errors(tmp_path):
    result = quad.measure_run(write_record(tmp_path / "run.txt", 91.2, 90.4), STOP, STEP, 3, "q")
    assert result["error"] == pytest.approx(1.2, abs=0.02)
    assert result["tank_error"] == pytest.approx(0.4, abs=0.02)
    assert result["mode"] == 1 and result["tank_mode"] == 1
    assert result["f_ghz"] == pytest.approx(F_RUN / 1e9, rel=1e-4)
    assert result["drift"] == pytest.approx(0.0, abs=0.02)
    assert result["vtune"] == pytest.approx(0.6)


def test_record_gives_the_smaller_tank_swing_in_either_order(tmp_path):
    # each tank node swings by the half amplitude, so the differential peak is twice it
    for tank, side in (((0.22, 0.4), "I"), ((0.4, 0.22), "Q")):
        swing = quad.measure_run(write_record(tmp_path / f"{side}.txt", tank=tank), STOP, STEP, 3, "i")["swing"]
        assert swing.volts == pytest.approx(0.44, rel=1e-3) and swing.side == side and swing.settled


@pytest.mark.parametrize("growth, tank", [(0.04, 0.4), (-0.04, 0.4), (0.0, 0.15)])
def test_growing_decaying_or_small_record_is_not_settled(tmp_path, growth, tank):
    swing = quad.measure_run(write_record(tmp_path / "run.txt", tank=(tank, tank), growth=growth),
                             STOP, STEP, 3, "i")["swing"]
    assert not swing.settled
    assert swing.change == pytest.approx(growth, abs=0.005)


def swing_runs(swings, settled=True):
    return [{"band": band, "kick": kick, "swing": quad.settle.Swing(volts, 0.001 if settled else 0.05, "I", 7),
             "settle_cycles": 30, "tries": 1} for (band, kick), volts in swings.items()]


def test_swing_report_takes_the_least_in_either_order():
    swings = {(0, "i"): 0.81, (7, "q"): 0.52, (3, "i"): 0.66}
    for order in (dict(swings), dict(reversed(swings.items()))):
        lines = quad.swing_report(swing_runs(order))
        assert figures([line for line in lines if not line.startswith("note")])["swing_min_v"] == pytest.approx(0.52)
        assert "band 7 from the q kick" in lines[-1]


def test_an_unsettled_run_fails_the_quad_bench():
    with pytest.raises(SimulationError, match="0.5200 V"):
        quad.swing_report(swing_runs({(0, "i"): 0.81, (7, "q"): 0.52}, settled=False))
    with pytest.raises(SimulationError):
        quad.swing_report(swing_runs({(0, "i"): 0.81, (7, "q"): 0.31}))


def test_q_leading_record_reads_as_wrong_mode(tmp_path):
    result = quad.measure_run(write_record(tmp_path / "run.txt", -90.0, -90.0), STOP, STEP, 3, "q")
    assert result["mode"] == -1
    assert abs(result["error"]) == pytest.approx(180.0, abs=0.02)


def test_record_above_step_bound_fails(tmp_path):
    path = write_record(tmp_path / "run.txt", frequency=5.7e9)
    with pytest.raises(SimulationError):
        quad.measure_run(path, STOP, STEP, 3, "i")


def test_short_or_garbled_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        quad.measure_run(write_record(tmp_path / "short.txt", stop=STOP * 0.9), STOP, STEP, 3, "i")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(write_record(tmp_path / "run.txt").read_text().replace("e-", "x-", 1))
    with pytest.raises(SimulationError):
        quad.measure_run(garbled, STOP, STEP, 3, "i")
    with pytest.raises(SimulationError):
        quad.measure_run(tmp_path / "missing.txt", STOP, STEP, 3, "i")


def runs_with(errors):
    return [{"band": band, "kick": kick, "error": error, "tank_error": error - 0.1, "drift": 0.01,
             "f_ghz": 5.3, "vtune": 0.6, "mode": 1, "tank_mode": 1}
            for (band, kick), error in errors.items()]


def figures(lines):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in lines))


def test_report_takes_worst_magnitude_in_either_order():
    errors = {(0, "i"): 0.3, (0, "q"): -1.6, (7, "i"): 1.1, (7, "q"): 0.2}
    for order in (list(errors.items()), list(reversed(errors.items()))):
        found = figures(quad.report(runs_with(dict(order))))
        assert found["iq_error_deg"] == pytest.approx(1.6)
        assert found["iq_error_signed_deg"] == pytest.approx(-1.6)
        assert found["worst_band"] == 0 and found["worst_kick_q"] == 1
        assert found["buffer_error_deg"] == pytest.approx(0.1)


def test_report_counts_a_wrong_mode():
    runs = runs_with({(3, "i"): 0.2, (3, "q"): 0.4})
    runs[1]["tank_mode"] = -1
    found = figures(quad.report(runs))
    assert found["mode"] == -1 and found["mode_errors"] == 1


# deck

NETLIST = """.subckt mmd vdd vss inp inn p0 p1 p2 p3 p4 fdiv rst_n
+ en vbias
.ends mmd
.subckt lf vdd vss cpout vtune hold cal vmid vt_low vt_high ibias w=1u
.ends lf
"""


def test_instance_follows_port_names():
    assert quad.instance(".subckt qvco vdd vss ip in qp qn vtune bank0 bank1 bank2 vbtail en", "qvco", "xqvco",
                         quad.QVCO_NETS).split()[11:] == ["ib_vco", "vco_en", "qvco"]
    assert quad.instance(NETLIST, "mmd", "xmmd", quad.MMD_NETS) == \
        "xmmd vdd 0 di_p di_n p0 p1 p2 p3 p4 fdiv mmd_rstn div_en ib_mmd mmd"
    assert quad.instance(NETLIST, "lf", "xlf", quad.LF_NETS).split()[5:8] == ["lf_hold", "lf_cal", "vmid"]


def test_instance_with_unknown_port_or_cell_fails():
    with pytest.raises(SimulationError):
        quad.instance(NETLIST.replace(" en vbias", " en sleep vbias"), "mmd", "xmmd", quad.MMD_NETS)
    with pytest.raises(SimulationError):
        quad.instance(NETLIST, "mmd_dummy", "xdummy", quad.MMD_DUMMY_NETS)


def test_controls_set_band_bits_and_word():
    lines = quad.control_lines(6).splitlines()
    assert "vbank0 bank0_source 0 0" in lines
    assert "vbank1 bank1_source 0 {vdd}" in lines and "vbank2 bank2_source 0 {vdd}" in lines
    assert "vp4 p4_source 0 {vdd}" in lines and "vp0 p0_source 0 0" in lines
    assert "vlf_cal lf_cal_source 0 {vdd}" in lines


def test_header_and_seed_must_agree():
    nominal = ".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerRES.lib res_typ\n"
    drawn = ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerRES.lib res_typ_mismatch\n"
    quad.check_mismatch(nominal, None)
    quad.check_mismatch(drawn, 4)
    with pytest.raises(SimulationError):
        quad.check_mismatch(nominal, 4)
    with pytest.raises(SimulationError):
        quad.check_mismatch(drawn, None)


def test_a_mismatch_sample_runs_band_0_from_the_i_kick_and_a_corner_runs_all_six():
    assert quad.schedule(7) == [(0, "i")]
    every = {(band, kick) for band in (0, 3, 7) for kick in "iq"}
    for runs in (quad.schedule(None), quad.schedule(7, all_runs=True), quad.schedule(None, all_runs=True)):
        assert len(runs) == 6 and set(runs) == every


