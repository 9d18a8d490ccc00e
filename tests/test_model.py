import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import filter as loop_filter  # noqa: E402
from model.loop import Controls, Network, Synthesizer, Tuning, locked_state, step_response  # noqa: E402
from model.mash import Mash, channel_fraction  # noqa: E402
from model.params import Params  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "logic_analog.toml"


@pytest.fixture
def params():
    return Params.load(CASE)


def straight(params, gain=290e6, centre=5120e6):
    vtune = params.tuning_vtune
    row = [centre + gain * (v - 0.6) for v in vtune]
    return params.with_values(tuning_hz=[row] * 8)


def euler(network_mode, params, state, inputs, duration, steps=200000):
    """Plain forward Euler of the same network, written from the circuit."""
    hold, cal = network_mode
    c1_voltage, cpout, vtune = state
    pump, noise_r1, noise_r3 = inputs
    dt = duration / steps
    c_tune = params.c3 + params.c_varactor
    for _ in range(steps):
        i1 = 0.0 if hold else (cpout - c1_voltage) / params.r1 + noise_r1
        i3 = (cpout - vtune) / params.r3 + noise_r3
        into_cpout = pump - i1 - i3
        if hold:
            into_cpout += params.keeper_conductance * (c1_voltage - cpout)
            c1_voltage -= dt * params.c1_leakage / params.c1
        if cal:
            into_cpout += (params.vmid - cpout) / params.cal_resistance
        c1_voltage += dt * i1 / params.c1
        cpout += dt * into_cpout / params.c2
        vtune += dt * i3 / c_tune
    return np.array([c1_voltage, cpout, vtune])


@pytest.mark.parametrize("hold, cal", [(False, False), (True, False), (False, True)])
def test_exact_filter_solution_matches_fine_euler(params, hold, cal):
    params = params.with_values(c1_leakage=2e-6)
    mode = Network(params).mode(hold, cal)
    state = np.array([0.55, 0.70, 0.62])
    inputs = np.array([150e-6, 3e-6, -2e-6, 1.0])
    duration = 20e-9
    exponential, integral = Network.growth(mode["rates"], duration)
    modal = mode["inverse"] @ state
    exact = mode["vectors"] @ (exponential * modal + integral * (mode["input"] @ inputs))
    stepped = euler((hold, cal), params, state, inputs[:3], duration)
    assert np.max(np.abs(exact - stepped)) < 2e-5
    assert np.max(np.abs(exact - state)) > 1e-2


def test_step_response_follows_the_linear_loop(params):
    params = straight(params)
    gain = 290e6
    icp = params.icp_codes[2]
    values = params.filter_values()
    c1_voltage, cpout, vtune, lag = locked_state(params, 4, 16)
    assert vtune == pytest.approx(0.6, abs=2e-3)
    step = 1e6
    offset = step / gain
    cycles = 480
    start = (vtune + offset, c1_voltage + offset, lag, cpout + offset)
    deviation = step_response(params, start, [16] * (cycles + 1), cycles, channel_hz=5120e6)
    time, linear = loop_filter.frequency_step(values, gain, icp, 32, step, t_end=cycles * params.period,
                                              steps=cycles * 40)
    middle = (np.arange(cycles) + 0.5) * params.period
    expected = np.interp(middle, time, linear)
    assert deviation[0] == pytest.approx(step, rel=0.05)
    assert np.max(np.abs(deviation - expected)) < 0.05 * step
    assert abs(deviation[-40:]).max() < 0.05 * step


def test_step_response_rejects_a_short_sequence(params):
    with pytest.raises(ValueError):
        step_response(params, (0.6, 0.6, 1e-9), [16] * 10, 20)


@pytest.mark.parametrize("channel", [5180e6, 5300e6])
def test_locked_fractional_channel_keeps_its_mean(params, channel):
    synthesizer = Synthesizer(params, seed=None)
    band = 4 if channel < 5250e6 else 3
    vtune = synthesizer.tuning.vtune_for(band, channel)
    synthesizer.set_state(vtune, vtune, vtune)
    mash = Mash(16, channel_fraction(channel))
    cycles = []
    for k in range(5000):
        outputs = synthesizer.cycle(Controls(bank=band, modulus=mash.cycle()))
        if k >= 1000:
            assert len(outputs.fdiv_edges) == 1
            cycles.append(outputs.vco_cycles)
            assert not outputs.win_up and not outputs.win_dn
    mean = np.mean(cycles) * params.f_ref
    assert abs(mean - channel) < 1e3


def test_edges_lag_by_the_offset_current_in_lock(params):
    synthesizer = Synthesizer(params, seed=None)
    channel = 5200e6
    vtune = synthesizer.tuning.vtune_for(4, channel)
    synthesizer.set_state(vtune, vtune, vtune)
    mash = Mash(16, channel_fraction(channel), dither=False)
    lags = []
    for k in range(2000):
        outputs = synthesizer.cycle(Controls(bank=4, modulus=mash.cycle()))
        if k > 1000:
            lags.extend(outputs.fdiv_edges)
    lead = params.ioff_fractions[3] * params.period
    assert np.mean(lags) == pytest.approx(lead, abs=0.1e-9)
    assert min(lags) > 0.3e-9


def test_window_flags_follow_the_sign_of_a_large_error(params):
    slow = Synthesizer(params, seed=None)
    slow.set_state(0.4, 0.4, 0.4)
    fast = Synthesizer(params, seed=None)
    fast.set_state(0.8, 0.8, 0.8)
    seen = {"slow": set(), "fast": set()}
    for k in range(60):
        for name, synthesizer in (("slow", slow), ("fast", fast)):
            outputs = synthesizer.cycle(Controls(bank=4, cp_en=False, modulus=15 if name == "fast" else 17))
            if k >= 20:
                seen[name].add((outputs.win_up, outputs.win_dn))
    assert (True, False) in seen["slow"] and (False, True) not in seen["slow"]
    assert (False, True) in seen["fast"] and (True, False) not in seen["fast"]


def test_cal_forces_vmid_and_hold_droops_at_the_leakage_rate(params):
    synthesizer = Synthesizer(params, seed=None)
    synthesizer.set_state(0.45, 0.45, 0.45)
    for _ in range(1000):
        outputs = synthesizer.cycle(Controls(lf_cal=True, pfd_en=False, cp_en=False))
    assert outputs.vtune == pytest.approx(params.vmid, abs=1e-4)
    assert outputs.c1_voltage == pytest.approx(params.vmid, abs=1e-4)

    leaky = Synthesizer(params.with_values(c1_leakage=123e-9), seed=None)
    leaky.set_state(0.6, 0.6, 0.6)
    for _ in range(160):
        outputs = leaky.cycle(Controls(lf_hold=True, pfd_en=False, cp_en=False, vco_en=False))
    # 123 nA on 123 pF for 1 us
    assert outputs.c1_voltage == pytest.approx(0.6 - 1e-3, abs=2e-5)
    # the keeper drags cpout and vtune after C1 with a lag of under a microsecond
    assert 0 < outputs.vtune - outputs.c1_voltage < 1e-3


@pytest.mark.parametrize("first, second", [(16, 20), (20, 16)])
def test_release_counts_the_presented_word(params, first, second):
    times = {}
    for word in (first, second):
        synthesizer = Synthesizer(params, seed=None)
        synthesizer.set_state(0.6, 0.6, 0.6)
        synthesizer.cycle(Controls(div_rst_n=False, pfd_en=False, cp_en=False, modulus=word))
        for k in range(3):
            outputs = synthesizer.cycle(Controls(pfd_en=False, cp_en=False, modulus=16))
            if outputs.fdiv_edges:
                times[word] = k * params.period + outputs.fdiv_edges[0]
                break
        input_period = 2 / synthesizer.tuning.frequency(4, 0.6)
    extra = (times[second] - times[first]) / input_period
    assert extra == pytest.approx(second - first, abs=0.01)
    cycles = (times[first] - params.mmd_delay) / input_period
    assert first + params.release_latency < cycles < first + params.release_latency + 1


def test_no_edges_while_held_or_stopped(params):
    synthesizer = Synthesizer(params, seed=None)
    for controls in (Controls(div_rst_n=False), Controls(vco_en=False), Controls(div_en=False)):
        outputs = synthesizer.cycle(controls)
        assert outputs.fdiv_edges == []
    assert outputs.f_out > 0
    assert synthesizer.cycle(Controls(vco_en=False)).f_out == 0.0


def test_tuning_fit_returns_the_table_and_extends_straight(params):
    tuning = Tuning(params.tuning_vtune, params.tuning_hz)
    for v, f in zip(params.tuning_vtune, params.tuning_hz[4]):
        assert tuning.frequency(4, v) == pytest.approx(f, abs=50e3)
    assert tuning.gain(4, 0.6) == pytest.approx(290e6, rel=0.01)
    assert tuning.frequency(4, 1.0) - tuning.frequency(4, 0.9) == pytest.approx(0.1 * tuning.gain(4, 0.85), rel=1e-6)


def test_bad_tables_fail(params, tmp_path):
    with pytest.raises(ValueError):
        params.with_values(tuning_hz=[[5e9, 5.1e9]]).check()
    garbled = [list(row) for row in params.tuning_hz]
    garbled[3][2] = float("nan")
    with pytest.raises(ValueError):
        params.with_values(tuning_hz=garbled).check()
    with pytest.raises(ValueError):
        params.with_values(tuning_vtune=params.tuning_vtune[::-1]).check()
    broken = tmp_path / "broken.toml"
    broken.write_text(CASE.read_text().replace("pfd_reset", "pfd_resett"))
    with pytest.raises(KeyError):
        Params.load(broken)


def test_noise_is_seeded(params):
    outputs = []
    for seed in (3, 3, 4):
        synthesizer = Synthesizer(params.with_values(pump_noise_on=1e-22), seed=seed)
        synthesizer.set_state(0.61, 0.61, 0.61)
        outputs.append([synthesizer.cycle(Controls(modulus=16)).vtune for _ in range(20)])
    assert outputs[0] == outputs[1]
    assert outputs[0] != outputs[2]


def test_rest_matches_cycle_by_cycle_hold(params):
    leaky = params.with_values(c1_leakage=123e-9)
    standby = Controls(lf_hold=True, pfd_en=False, cp_en=False, vco_en=False, div_en=False, div_rst_n=False)
    stepped, rested = Synthesizer(leaky, seed=None), Synthesizer(leaky, seed=None)
    for synthesizer in (stepped, rested):
        synthesizer.set_state(0.6, 0.61, 0.62)
    for _ in range(400):
        outputs = stepped.cycle(standby)
    rested.rest(400, standby)
    assert rested.state == pytest.approx([outputs.c1_voltage, outputs.cpout, outputs.vtune], abs=1e-9)
    assert rested.time == pytest.approx(stepped.time)
    # 123 nA on 123 pF for 2.5 us
    assert rested.state[0] == pytest.approx(0.6 - 2.5e-3, abs=2e-5)


def test_rest_refuses_a_running_loop(params):
    with pytest.raises(ValueError):
        Synthesizer(params, seed=None).rest(10, Controls(lf_hold=True, pfd_en=False, cp_en=False))
    with pytest.raises(ValueError):
        Synthesizer(params, seed=3).rest(10, Controls(vco_en=False, pfd_en=False, cp_en=False))


def test_trip_level_of_a_buffer_sweep():
    from model import fit
    level = np.linspace(0, 1.2, 1201)
    output = 1.2 / (1 + np.exp(-(level - 0.55) / 0.01))
    assert fit.trip_level(level, output, 1.2) == pytest.approx(0.55, abs=1e-3)
    for broken in (output[::-1], np.full_like(level, 0.6), output[:5]):
        with pytest.raises(fit.spice.SimulationError):
            fit.trip_level(level[:broken.size], broken, 1.2)


def test_edge_jitter_of_a_flat_density():
    from model import fit
    # 10 nV/rtHz up to 1 GHz for a 0.5 ns edge is 316 uV, over 2.4 V/ns it is 132 fs
    frequency = np.logspace(3, 11, 161)
    density = np.full_like(frequency, (10e-9) ** 2)
    jitter = fit.edge_jitter(frequency, density, 1.2 / 0.5e-9, 0.5e-9)
    assert jitter == pytest.approx(math.sqrt(1e-16 * (1e9 - 1e3)) / 2.4e9, rel=1e-3)
    with pytest.raises(fit.spice.SimulationError):
        fit.edge_jitter(frequency[:80], density[:80], 2.4e9, 0.5e-9)
    with pytest.raises(fit.spice.SimulationError):
        fit.edge_jitter(frequency, -density, 2.4e9, 0.5e-9)


@pytest.mark.parametrize("channels, expected", [([5180e6, 5320e6], [4, 3, 2, 1, 5]), ([5260e6], [4, 3, 2])])
def test_bracketing_runs_only_the_bands_it_needs(channels, expected):
    from model import fit
    at_vmid = {band: 5400e6 - 48e6 * band for band in range(8)}
    centre = {}
    assert list(fit.bracketing_bands(at_vmid.get, channels, centre)) == expected
    assert min(centre.values()) < min(channels) and max(centre.values()) > max(channels)


def test_bracketing_fails_when_the_bands_fall_short():
    from model import fit
    with pytest.raises(fit.spice.SimulationError):
        list(fit.bracketing_bands(lambda band: 5200e6 - 1e6 * band, [5180e6, 5320e6], {}))
