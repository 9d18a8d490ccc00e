import numpy as np
import pytest

from lib import tuning

NETLIST = """
.subckt inner vdd vss a b
xm1 a b vss vss sg13_lv_nmos w=1u l=0.13u
xm2 a b vdd vdd sg13_lv_pmos w=1u l=0.13u $ a comment
xr1 a vss vss rppd w=1u l=2u
.ends inner
* a comment line
.subckt outer vdd vss in out
xi vdd vss in mid inner
xm3 out mid vss
+ vss sg13_lv_nmos w=2u l=0.13u
.ends outer
"""


def test_devices_are_found_through_the_hierarchy_with_top_net_names():
    devices = dict(tuning.thin_oxide_devices(NETLIST, "outer", "xdut", ["vdd", "0", "in", "out"]))
    assert set(devices) == {"xdut.xi.xm1", "xdut.xi.xm2", "xdut.xm3"}
    assert devices["xdut.xi.xm1"] == {"d": "in", "g": "xdut.mid", "s": "0", "b": "0"}
    assert devices["xdut.xi.xm2"] == {"d": "in", "g": "xdut.mid", "s": "vdd", "b": "vdd"}
    assert devices["xdut.xm3"] == {"d": "out", "g": "xdut.mid", "s": "0", "b": "0"}


def test_missing_cell_or_wrong_port_count_fails():
    with pytest.raises(tuning.TuningError):
        tuning.thin_oxide_devices(NETLIST, "nothing", "x", [])
    with pytest.raises(tuning.TuningError):
        tuning.thin_oxide_devices(NETLIST, "outer", "x", ["vdd", "0", "in"])


def devices_and_waves(first_peak, second_peak):
    t = np.linspace(0, 1, 201)
    waves = {"a": 0.6 + first_peak * np.sin(2 * np.pi * t), "b": np.full_like(t, 0.6),
             "c": 0.6 + second_peak * np.sin(2 * np.pi * t + 1), "g": np.full_like(t, 0.9)}
    devices = [("one", {"d": "a", "g": "b", "s": "0", "b": "0"}),
               ("two", {"d": "c", "g": "g", "s": "0", "b": "0"})]
    return devices, waves


@pytest.mark.parametrize("peaks, device, volts, pair", [
    ((1.0, 0.2), "one", 1.6, ("d", "s")),
    ((0.2, 0.9), "two", 1.5, ("d", "s")),
])
def test_worst_terminal_picks_the_largest_in_either_order(peaks, device, volts, pair):
    devices, waves = devices_and_waves(*peaks)
    found = tuning.worst_terminal(devices, waves)
    assert found[0] == pytest.approx(volts, abs=2e-3)
    assert found[1] == device
    assert found[2] == pair


def test_gate_to_drain_counts_when_it_is_the_largest():
    t = np.linspace(0, 1, 101)
    waves = {"d": np.full_like(t, -0.1), "g": np.full_like(t, 1.2), "s": np.full_like(t, 0.3)}
    found = tuning.worst_terminal([("m", {"d": "d", "g": "g", "s": "s", "b": "0"})], waves)
    assert found[0] == pytest.approx(1.3)
    assert found[2] == ("d", "g")


def test_missing_or_garbled_record_fails():
    devices, waves = devices_and_waves(0.5, 0.5)
    del waves["c"]
    with pytest.raises(tuning.TuningError):
        tuning.worst_terminal(devices, waves)
    devices, waves = devices_and_waves(0.5, 0.5)
    waves["a"][3] = np.nan
    with pytest.raises(tuning.TuningError):
        tuning.worst_terminal(devices, waves)


def test_local_gains_of_a_known_curve():
    vtune = np.array([0.4, 0.55, 0.7, 0.85])
    frequency = 5000 + 200 * vtune + 100 * vtune ** 2
    middle, gains = tuning.local_gains(vtune, frequency)
    assert np.allclose(middle, [0.475, 0.625, 0.775])
    assert np.allclose(gains, 200 + 200 * middle)


def test_local_gains_reject_falling_vtune_and_short_input():
    with pytest.raises(tuning.TuningError):
        tuning.local_gains([0.4, 0.3, 0.5], [1, 2, 3])
    with pytest.raises(tuning.TuningError):
        tuning.local_gains([0.4], [1])
    with pytest.raises(tuning.TuningError):
        tuning.local_gains([0.4, 0.5], [1, 2, 3])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_gain_spread_takes_the_worst_band_in_either_order(order):
    bands = [(3, [300.0, 250.0, 150.0]), (5, [200.0, 180.0, 190.0])]
    gains = dict(bands[i] for i in order)
    spread, band = tuning.gain_spread(gains)
    assert spread == pytest.approx(2.0)
    assert band == 3


def test_gain_spread_fails_on_a_reversed_or_short_band():
    with pytest.raises(tuning.TuningError):
        tuning.gain_spread({0: [300.0, -10.0, 200.0]})
    with pytest.raises(tuning.TuningError):
        tuning.gain_spread({0: [300.0, 200.0]})
    with pytest.raises(tuning.TuningError):
        tuning.gain_spread({})


def test_varactors_are_the_devices_gated_by_the_control_net():
    netlist = """
.subckt core tune well other
xv0 well tune well well sg13_lv_pmos w=18u l=0.3u rfmode=1
xm0 other well tune tune sg13_lv_nmos w=1u l=0.13u
.ends core
.subckt top vtune a b
xc0 vtune a b core
xc1 vtune b a core
.ends top
"""
    found = tuning.varactors(netlist, "top", "xt", ["vtune", "a", "b"], "vtune")
    assert found == [("xt.xc0.xv0", "a", "sg13_lv_pmos", "w=18u l=0.3u rfmode=1"),
                     ("xt.xc1.xv0", "b", "sg13_lv_pmos", "w=18u l=0.3u rfmode=1")]
    with pytest.raises(tuning.TuningError):
        tuning.varactors(netlist, "top", "xt", ["vtune", "a", "b"], "nothing")
    split = netlist.replace("xv0 well tune well well", "xv0 well tune other well")
    with pytest.raises(tuning.TuningError):
        tuning.varactors(split, "top", "xt", ["vtune", "a", "b"], "vtune")


def test_cv_curve_refuses_falling_short_or_negative_input():
    volts = np.linspace(-1, 1, 5)
    assert tuning.cv_curve(volts, np.full(5, 1e-14))[1] == pytest.approx(np.full(5, 1e-14))
    with pytest.raises(tuning.TuningError):
        tuning.cv_curve(volts[::-1], np.full(5, 1e-14))
    with pytest.raises(tuning.TuningError):
        tuning.cv_curve(volts[:2], np.full(2, 1e-14))
    with pytest.raises(tuning.TuningError):
        tuning.cv_curve(volts, np.array([1e-14, 1e-14, -1e-14, 1e-14, 1e-14]))
    with pytest.raises(tuning.TuningError):
        tuning.cv_curve(volts, np.full(4, 1e-14))


# a step from 30 fF below -0.5 V to 70 fF above it, seen from the gate
STEP_CURVE = (np.array([-2.0, -0.5001, -0.4999, 1.0]), np.array([70e-15, 70e-15, 30e-15, 30e-15]))


@pytest.mark.parametrize("offset, expected", [(-0.5, 50e-15), (-1.2, 70e-15), (0.3, 30e-15)])
def test_mean_capacitance_weights_each_level_by_its_time(offset, expected):
    # gate minus well is a sine of 0.4 V about offset, so it sits half the cycle on each side of -0.5 V
    t = np.linspace(0, 1, 4001)[:-1]
    gate = np.full_like(t, 0.6)
    well = 0.6 - offset - 0.4 * np.sin(2 * np.pi * t)
    assert tuning.mean_capacitance(STEP_CURVE, gate, well) == pytest.approx(expected, rel=1e-3)


def test_mean_capacitance_takes_gate_minus_well_not_the_reverse():
    t = np.linspace(0, 1, 401)[:-1]
    gate, well = np.full_like(t, 0.0), np.full_like(t, 0.8)
    assert tuning.mean_capacitance(STEP_CURVE, gate, well) == pytest.approx(70e-15)
    assert tuning.mean_capacitance(STEP_CURVE, well, gate) == pytest.approx(30e-15)


def test_mean_capacitance_refuses_a_record_off_the_curve_or_mismatched():
    t = np.linspace(0, 1, 101)
    with pytest.raises(tuning.TuningError):
        tuning.mean_capacitance(STEP_CURVE, np.full_like(t, 2.0), np.zeros_like(t))
    with pytest.raises(tuning.TuningError):
        tuning.mean_capacitance(STEP_CURVE, np.zeros_like(t), np.zeros(100))
    with pytest.raises(tuning.TuningError):
        tuning.mean_capacitance(STEP_CURVE, np.full_like(t, np.nan), np.zeros_like(t))


CORE = """
.subckt core vdd vss p n cp cn
xpp0 p n vdd vdd sg13_lv_pmos w=4u l=0.15u
xpn0 n p vdd vdd sg13_lv_pmos w=4u l=0.15u
xnp0 p n tail vss sg13_lv_nmos w=1u l=0.15u
xnn0 n p tail vss sg13_lv_nmos w=1u l=0.15u
xrcp cp gcp vss rppd w=1u l=1u
xcp0 p gcp tail vss sg13_lv_nmos w=2u l=0.15u
xcp1 p gcp tail vss sg13_lv_nmos w=2u l=0.15u
xcn0 n gcn tail vss sg13_lv_nmos w=2u l=0.15u
xcn1 n gcn tail vss sg13_lv_nmos w=2u l=0.15u
xsw0 x0 b0 y0 vss sg13_lv_nmos w=2u l=0.15u
xt1 tail tg1 vss vss sg13_lv_nmos w=6u l=0.13u
.ends core
"""


def test_pair_devices_sorts_each_pair_by_its_drain():
    found = tuning.pair_devices(CORE, "core")
    assert found["pmos"] == {"p": ["xpp0"], "n": ["xpn0"]}
    assert found["nmos"] == {"p": ["xnp0"], "n": ["xnn0"]}
    assert found["coupling"] == {"p": ["xcp0", "xcp1"], "n": ["xcn0", "xcn1"]}


def test_pair_devices_refuses_a_missing_or_lopsided_pair():
    with pytest.raises(tuning.TuningError):
        tuning.pair_devices(CORE.replace("xcn1 n gcn", "xcn1 x9 gcn"), "core")
    with pytest.raises(tuning.TuningError):
        tuning.pair_devices(CORE.replace("xnn0 n p", "xnn0 n cn"), "core")
    with pytest.raises(tuning.TuningError):
        tuning.pair_devices(CORE, "nothing")


def test_probe_cell_puts_one_source_between_each_tank_node_and_each_pair():
    probed = tuning.probe_cell(CORE, "core")
    assert "xcp1 probe_coupling_p gcp tail vss" in probed
    assert "xpn0 probe_pmos_n p vdd vdd" in probed
    assert "vprobe_nmos_p p probe_nmos_p dc 0" in probed
    assert probed.count("vprobe_") == 6
    assert "xsw0 x0 b0 y0 vss" in probed and "xt1 tail tg1 vss vss" in probed


@pytest.mark.parametrize("means, ratio", [
    ({"pmos": -3.6e-3, "nmos": 1.2e-3, "coupling": 2.4e-3}, 2.4 / 4.8),
    ({"pmos": -3.6e-3, "nmos": 2.4e-3, "coupling": 1.2e-3}, 1.2 / 6.0),
])
def test_coupling_ratio_divides_by_the_pmos_and_nmos_cross_pairs(means, ratio):
    assert tuning.coupling_ratio(means) == pytest.approx(ratio)


def test_coupling_ratio_refuses_a_wrong_sign_or_a_missing_pair():
    with pytest.raises(tuning.TuningError):
        tuning.coupling_ratio({"pmos": 3.6e-3, "nmos": 1.2e-3, "coupling": 2.4e-3})
    with pytest.raises(tuning.TuningError):
        tuning.coupling_ratio({"pmos": -3.6e-3, "nmos": 1.2e-3})
    with pytest.raises(tuning.TuningError):
        tuning.coupling_ratio({"pmos": -3.6e-3, "nmos": float("nan"), "coupling": 2.4e-3})


def test_whole_cycle_mean_drops_a_capacitive_current():
    f = 5e9
    t = np.linspace(0, 10 / f, 2001)
    current = 1e-3 + 5e-3 * np.cos(2 * np.pi * f * t + 0.3)
    edges = np.arange(1, 9) / f
    assert tuning.whole_cycle_mean(t, current, edges) == pytest.approx(1e-3, rel=2e-3)


def test_whole_cycle_mean_refuses_edges_outside_the_record():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(tuning.TuningError):
        tuning.whole_cycle_mean(t, np.ones_like(t), [0.5e-9, 2e-9])
    with pytest.raises(tuning.TuningError):
        tuning.whole_cycle_mean(t, np.ones_like(t)[:-1], [0.1e-9, 0.5e-9])


WINDOW = np.linspace(0.35, 0.85, 5)


def parabola(v):
    return 5.2e9 + 300e6 * (v - 0.6) + 400e6 * (v - 0.6) ** 2


def slope(v):
    return 300e6 + 800e6 * (v - 0.6)


def test_band_gains_of_a_known_curve():
    # a parabola's chord slope is its derivative at the chord's middle
    middles, gains = tuning.band_gains(WINDOW, parabola(WINDOW), 5)
    assert middles == pytest.approx([0.4125, 0.5375, 0.6625, 0.7875])
    assert gains == pytest.approx([150e6, 250e6, 350e6, 450e6], rel=1e-9)


def test_band_gains_refuse_a_missing_garbled_or_swapped_point():
    frequency = parabola(WINDOW)
    with pytest.raises(tuning.TuningError):
        tuning.band_gains(WINDOW[:4], frequency[:4], 5)
    with pytest.raises(tuning.TuningError):
        tuning.band_gains(WINDOW, np.where(WINDOW == WINDOW[2], np.nan, frequency), 5)
    with pytest.raises(tuning.TuningError):
        tuning.band_gains(WINDOW, frequency[[0, 2, 1, 3, 4]], 5)
    with pytest.raises(tuning.TuningError):
        tuning.band_gains(WINDOW, frequency[::-1], 5)
    with pytest.raises(tuning.TuningError):
        tuning.band_gains(WINDOW, frequency, 3)


def test_fit_errors_of_an_exact_fit_and_of_half_the_gain():
    residual, error = tuning.fit_errors(WINDOW, parabola(WINDOW), parabola, slope, 5)
    assert residual == pytest.approx(0, abs=1e-3)
    assert error == pytest.approx(0, abs=1e-12)
    _, error = tuning.fit_errors(WINDOW, parabola(WINDOW), parabola, lambda v: slope(v) / 2, 5)
    assert error == pytest.approx(0.5)
    _, error = tuning.fit_errors(WINDOW, parabola(WINDOW), parabola, lambda v: -slope(v), 5)
    assert error == pytest.approx(2.0)


@pytest.mark.parametrize("where", [0, 4])
def test_fit_errors_take_the_worst_point_wherever_it_lies(where):
    offsets = np.zeros(5)
    offsets[where], offsets[4 - where] = 2e6, -0.5e6
    residual, _ = tuning.fit_errors(WINDOW, parabola(WINDOW), lambda v: parabola(v) + offsets, slope, 5)
    assert residual == pytest.approx(2e6)


def test_fit_errors_of_the_model_curve_through_five_points():
    from model.loop import Tuning

    # an s-shaped band, as the varactors' c-v gives, with its gain from 220 to 380 MHz/V
    curve = 5.2e9 + 300e6 * (WINDOW - 0.6) - 1280e6 / 3 * (WINDOW - 0.6) ** 3
    fitted = Tuning(WINDOW, [curve])
    residual, error = tuning.fit_errors(WINDOW, curve, lambda v: fitted.frequency(0, v),
                                        lambda v: fitted.gain(0, v), 5)
    assert residual < 1e3
    # chord slopes of a cubic exceed its derivative at the middle by f''' h^2 / 24
    middles, gains = tuning.band_gains(WINDOW, curve, 5)
    assert gains[0] == pytest.approx(300e6 - 1280e6 * (middles[0] - 0.6) ** 2 - 1280e6 * 0.125 ** 2 / 12)
    assert error < 0.01


def test_fit_errors_refuse_a_curve_of_the_wrong_length():
    with pytest.raises(tuning.TuningError):
        tuning.fit_errors(WINDOW, parabola(WINDOW), lambda v: parabola(v)[:3], slope, 5)
    with pytest.raises(tuning.TuningError):
        tuning.fit_errors(WINDOW, parabola(WINDOW), parabola, lambda v: np.full(np.shape(v), np.nan), 5)
