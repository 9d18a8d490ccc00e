import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import pnoise as bench  # noqa: E402
from lib import measure, pnoise, settle  # noqa: E402

CASES = ROOT / "tests" / "cases"

F = 5.2e9
KICKS = 24
CHARGE = 10e-15
# sensitivity in rad/C: a dc term, a fundamental and a second harmonic
TRUE = np.array([2e11, 1e12, -5e11, 0.0, 3e11, 0.0, 0.0])


def kicked_sine(sign, kicks, charges=None, saturation=None):
    """Differential I and Q waveforms whose phase steps by ISF(x) * q at each kick of charge sign * q.

    With saturation the step is ISF(x) * q0 * tanh(q / q0), a response that is odd in q but not linear.
    """
    charges = np.full(len(kicks), CHARGE) if charges is None else charges
    t = np.arange(0, (len(kicks) * 4 + 30) / F, 1 / (200 * F))
    theta = np.zeros_like(t)
    for kick, charge in zip(kicks, charges):
        x = (2 * math.pi * F * kick) % (2 * math.pi)
        size = charge if saturation is None else saturation * math.tanh(charge / saturation)
        theta += np.where(t >= kick, sign * pnoise.fourier_value(TRUE, [x])[0] * size, 0.0)
    i_wave = np.sin(2 * math.pi * F * t + theta)
    q_wave = np.sin(2 * math.pi * F * t + theta - math.pi / 2)
    return t, i_wave, q_wave


def kick_times():
    golden = (math.sqrt(5) - 1) / 2
    return np.array([(10 + 4 * k + (k * golden) % 1) / F for k in range(KICKS)])


def recovered():
    kicks = kick_times()
    edges = {}
    for sign in (1, -1):
        t, i_wave, q_wave = kicked_sine(sign, kicks)
        edges[sign] = (measure.crossings(t, i_wave, 0.0), measure.crossings(t, q_wave, 0.0))
    times, phase, period = pnoise.common_phase(edges[1][0], edges[-1][0], edges[1][1], edges[-1][1])
    positions, shifts = pnoise.kick_response(times, phase, times, kicks, np.full(KICKS, CHARGE), 2 / F,
                                             kicks[-1] + 4 / F)
    return positions, shifts, period


def test_kicked_sine_gives_back_its_isf():
    positions, shifts, period = recovered()
    assert period == pytest.approx(1 / F, rel=1e-6)
    expected = pnoise.fourier_value(TRUE, positions)
    assert np.max(np.abs(shifts - expected)) < 0.02 * np.max(np.abs(TRUE))
    coefficients = pnoise.fourier_fit(positions, shifts, harmonics=3)
    assert coefficients == pytest.approx(TRUE, abs=0.03 * np.max(np.abs(TRUE)))


def test_kick_phase_is_zero_at_the_rising_crossing():
    positions, _, _ = recovered()
    golden = (math.sqrt(5) - 1) / 2
    expected = 2 * math.pi * np.array([(k * golden) % 1 for k in range(KICKS)])
    assert np.max(np.abs(np.angle(np.exp(1j * (positions - expected))))) < 0.02


def test_a_lead_is_a_positive_shift():
    # the positive run crosses 1 ps earlier
    edges = np.arange(50) / F
    _, phase, _ = pnoise.common_phase(edges - 1e-12, edges + 1e-12, edges - 1e-12, edges + 1e-12)
    assert phase == pytest.approx(np.full(50, 2 * math.pi * F * 1e-12), rel=1e-6)


def test_isf_figures_of_known_coefficients():
    figures = pnoise.isf_figures([0.1, 0.6, 0.0, 0.0, 0.2], q_max=1.0)
    assert figures["gamma_dc"] == pytest.approx(0.1)
    assert figures["gamma_rms"] == pytest.approx(math.sqrt(0.01 + 0.36 / 2 + 0.04 / 2))


def test_white_noise_formula_against_a_hand_value():
    # 0.5^2 x 1e-22 / (2 x 1e-24 x (2 pi 1e6)^2) = 3.166e-13, -125.0 dBc/Hz
    linear = pnoise.stationary_phase_noise(0.5, 1e-22, 1e-12, 1e6)
    assert linear == pytest.approx(3.1663e-13, rel=1e-3)
    assert float(pnoise.dbc(linear)) == pytest.approx(-124.99, abs=0.01)


def test_cyclostationary_sum_reduces_to_the_white_formula():
    x = 2 * math.pi * np.arange(64) / 64
    q_max = 1e-12
    gamma = 0.2 + 0.7 * np.cos(x)
    white = np.full(64, 1e-22)
    offsets = np.array([1e5, 1e6])
    linear = pnoise.isf_phase_noise(gamma / q_max, white, np.tile(white[:, None], (1, 2)), offsets)
    rms = math.sqrt(0.2 ** 2 + 0.7 ** 2 / 2)
    assert linear[1] == pytest.approx(pnoise.stationary_phase_noise(rms, 1e-22, q_max, 1e6), rel=1e-9)
    assert linear[0] / linear[1] == pytest.approx(100, rel=1e-9)


def test_flicker_enters_through_the_dc_term_only():
    x = 2 * math.pi * np.arange(64) / 64
    white = np.full(64, 1e-22)
    flicker = np.tile((white * 101)[:, None], (1, 1))
    offsets = np.array([1e6])
    odd = pnoise.isf_phase_noise(np.cos(x), white, flicker, offsets)
    plain = pnoise.isf_phase_noise(np.cos(x), white, white[:, None], offsets)
    assert odd == pytest.approx(plain, rel=1e-9)
    shifted = pnoise.isf_phase_noise(0.5 + np.cos(x), white, flicker, offsets)
    expected = (0.5 ** 2 * 101 + 0.5) * 1e-22 / (2 * (2 * math.pi * 1e6) ** 2)
    assert shifted == pytest.approx(expected, rel=1e-9)


def test_fm_noise_against_a_hand_value():
    # 100 MHz/V times 10 nV/rtHz is 1 Hz/rtHz, 1 / (2 x 1e12) = -123.0 dBc/Hz
    linear = pnoise.fm_phase_noise([1e8 * 10e-9], [1e6])
    assert float(pnoise.dbc(linear)[0]) == pytest.approx(-123.01, abs=0.01)


def test_worst_band_in_both_orders():
    assert pnoise.worst({0: -110.0, 7: -108.5}) == 7
    assert pnoise.worst({7: -110.0, 0: -108.5}) == 0


def test_garbled_noise_file_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("1e4 3e-9\n1e5 garbled\n")
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.read_noise(path)
    path.write_text("1e4 3e-9\n1e5 2e-9\n1e6 -1e-9\n1e7 1e-9\n")
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.read_noise(path)
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.read_noise(tmp_path / "missing.txt")


def test_runs_that_do_not_pair_fail():
    edges = np.arange(50) / F
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.common_phase(edges, edges + 0.4 / F, edges, edges)
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.common_phase(edges, [np.nan, *edges[1:]], edges, edges)


def test_too_few_kicks_or_no_settling_fail():
    times = np.arange(100) / F
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.fourier_fit(np.linspace(0, 6, 5), np.ones(5), harmonics=3)
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.kick_response(times, np.zeros(100), times, [10 / F, 11 / F], [1e-15, 1e-15], 2 / F, 20 / F)
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.kick_response(times, np.zeros(100), times, [0.0], [1e-15], 2 / F, 20 / F)


RAW = """Title: low-frequency nodes
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 7
No. Points: 2
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\tinoise_spectrum\tvoltage-density
\t2\tonoise_n.xvco.xrf.nr1\tvoltage-density
\t3\tonoise_n.xvco.xrf.nr1_body thermal noise\tvoltage-density
\t4\tonoise_n.xvco.xdiode.nsg13_lv_nmos\tvoltage-density
\t5\tonoise_rsink_cp\tvoltage-density
\t6\tonoise_spectrum\tvoltage-density
Values:
 0\t1.0e+05
\t1.0
\t3.0
\t3.0
\t4.0
\t0.0
\t5.0

 1\t1.0e+07
\t1.0
\t30.0
\t30.0
\t0.0
\t40.0
\t50.0
"""


def test_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "chain.raw"
    path.write_text(RAW)
    vectors = pnoise.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e5, 1e7])
    assert vectors["onoise_n.xvco.xdiode.nsg13_lv_nmos"] == pytest.approx([4.0, 0.0])
    assert vectors["onoise_spectrum"] == pytest.approx([5.0, 50.0])


def test_sources_by_device_at_both_ends(tmp_path):
    path = tmp_path / "chain.raw"
    path.write_text(RAW)
    vectors = pnoise.read_raw(path)
    # the breakdown of xrf is left out, so 3^2 + 4^2 = 5^2
    assert pnoise.noise_sources(vectors, 1e5) == pytest.approx({"xvco.xrf": 9.0, "xvco.xdiode": 16.0,
                                                                "rsink_cp": 0.0})
    assert pnoise.noise_sources(vectors, 1e7) == pytest.approx({"xvco.xrf": 900.0, "xvco.xdiode": 0.0,
                                                                "rsink_cp": 1600.0})


def test_sources_that_do_not_add_up_fail(tmp_path):
    path = tmp_path / "chain.raw"
    path.write_text(RAW.replace("\t5.0\n", "\t10.0\n"))
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.noise_sources(pnoise.read_raw(path), 1e5)
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.noise_sources(pnoise.read_raw(path), 1e8)


def test_truncated_or_garbled_raw_file_fails(tmp_path):
    path = tmp_path / "chain.raw"
    path.write_text(RAW[:-20])
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.read_raw(path)
    path.write_text(RAW.replace("\t40.0", "\tgarbled"))
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.read_raw(path)
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.read_raw(tmp_path / "missing.raw")


def test_total_leaves_the_vtune_group_apart():
    by_source = {"tails": np.array([1e-12]), pnoise.VTUNE_GROUP: np.array([3e-12])}
    assert pnoise.total(by_source) == pytest.approx([1e-12])
    assert pnoise.total(by_source, with_vtune=True) == pytest.approx([4e-12])


def test_model_profile_leaves_the_vtune_group_out(monkeypatch):
    offsets = np.array([1e5, 1e6])
    by_source = {"tails": np.array([1e-10, 1e-12]), pnoise.VTUNE_GROUP: np.array([3e-10, 3e-12])}
    result = bench.Estimate(0, 5.4e9, offsets, by_source, {})
    monkeypatch.setattr(bench, "estimate", lambda *arguments: result)
    _, profile = bench.vco_phase_noise(None, 0)
    assert list(profile) == ["tails"]
    assert profile["tails"] == pytest.approx([-100.0, -120.0])
    _, profile = bench.vco_phase_noise(None, 0, with_vtune=True)
    assert profile[pnoise.VTUNE_GROUP] == pytest.approx([-95.229, -115.229], abs=1e-3)


def checked_kicks(saturation=None):
    """Shifts per charge of 12 kicks at CHARGE and 4 check kicks at twice it, all at new points of the cycle."""
    golden = (math.sqrt(5) - 1) / 2
    kicks = np.array([(10 + 4 * k + (k * golden) % 1) / F for k in range(16)])
    charges = np.where(np.arange(16) < 12, CHARGE, 2 * CHARGE)
    edges = {}
    for sign in (1, -1):
        t, i_wave, q_wave = kicked_sine(sign, kicks, charges, saturation)
        edges[sign] = (measure.crossings(t, i_wave, 0.0), measure.crossings(t, q_wave, 0.0))
    times, phase, _ = pnoise.common_phase(edges[1][0], edges[-1][0], edges[1][1], edges[-1][1])
    positions, shifts = pnoise.kick_response(times, phase, times, kicks, charges, 2 / F, kicks[-1] + 4 / F)
    return positions[:12], shifts[:12], positions[12:], shifts[12:]


def test_a_linear_response_passes_the_check():
    coefficients, figures = pnoise.checked_fit("linear", *checked_kicks())
    assert coefficients == pytest.approx([*TRUE, 0.0, 0.0], abs=0.03 * np.max(np.abs(TRUE)))
    assert abs(figures["gain_error"]) < 0.01
    assert figures["check_scatter"] < 0.02
    assert figures["gap_cycles"] == pytest.approx(0.146, abs=0.01)


def test_a_saturating_response_fails_the_check():
    # q0 = 1.2 q: tanh(2 / 1.2) / (2 tanh(1 / 1.2)) = 0.683, about a third short
    with pytest.raises(pnoise.PhaseNoiseError, match="not linear"):
        pnoise.checked_fit("saturating", *checked_kicks(saturation=1.2 * CHARGE))


def test_a_mild_saturation_passes_and_is_measured():
    # q0 = 10 q: tanh(0.2) / (2 tanh(0.1)) = 0.990
    _, figures = pnoise.checked_fit("mild", *checked_kicks(saturation=10 * CHARGE))
    assert figures["gain_error"] == pytest.approx(math.tanh(0.2) / (2 * math.tanh(0.1)) - 1, abs=0.003)


@pytest.mark.parametrize("gain, passes", [(1.2, True), (0.8, True), (1.3, False), (0.7, False)])
def test_the_gain_of_the_check_kicks_in_either_order(gain, passes):
    coefficients = np.array([0.0, 1.0, 0.0])
    positions = 2 * math.pi * np.arange(8) / 8
    shifts = pnoise.fourier_value(coefficients, positions)
    check = np.array([0.5, 2.5, 4.0])
    values = gain * pnoise.fourier_value(coefficients, check)
    for order in (slice(None), slice(None, None, -1)):
        if passes:
            _, figures = pnoise.checked_fit("gain", positions, shifts, check[order], values[order], harmonics=1)
            assert figures["gain_error"] == pytest.approx(gain - 1, abs=1e-9)
            assert figures["check_scatter"] == pytest.approx(0.0, abs=1e-9)
        else:
            with pytest.raises(pnoise.PhaseNoiseError, match="not linear"):
                pnoise.checked_fit("gain", positions, shifts, check[order], values[order], harmonics=1)


def test_check_scatter_of_a_known_departure():
    coefficients = np.array([0.0, 1.0, 0.0])
    positions = 2 * math.pi * np.arange(8) / 8
    shifts = pnoise.fourier_value(coefficients, positions)
    # two checks at the peaks of opposite sign, one 0.1 high: gain 1.05, each 0.05 off the scaled fit
    check = np.array([0.0, math.pi])
    values = np.array([1.1, -1.0])
    _, figures = pnoise.checked_fit("scatter", positions, shifts, check, values, harmonics=1)
    assert figures["gain_error"] == pytest.approx(0.05, abs=1e-9)
    assert figures["check_scatter"] == pytest.approx(0.05 * math.sqrt(2), rel=1e-6)


def test_largest_gap_in_either_order():
    positions = 2 * math.pi * np.array([0.1, 0.2, 0.6, 0.9])
    assert pnoise.largest_gap(positions) == pytest.approx(0.4)
    assert pnoise.largest_gap(positions[::-1]) == pytest.approx(0.4)
    assert pnoise.largest_gap(positions + 2 * math.pi) == pytest.approx(0.4)


def test_the_failed_gate_kicks_at_ff_are_rejected():
    # coupling-gate kicks of band 7 at ff placed by the nominal period: eight phases within 1.3 rad,
    # whose third-harmonic fit gave a gamma_rms of 69
    case = np.loadtxt(CASES / "pnoise_ff_band7_gate.csv", delimiter=",", skiprows=1)
    positions, shifts = case[:, 0], case[:, 1]
    with pytest.raises(pnoise.PhaseNoiseError, match="uncovered"):
        pnoise.checked_fit("gate", positions, shifts, positions[:2], shifts[:2])


def test_a_missing_or_garbled_check_fails():
    positions, shifts, check_positions, check_shifts = checked_kicks()
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.checked_fit("none", positions, shifts, [], [])
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.checked_fit("nan", positions, shifts, check_positions, [np.nan, *check_shifts[1:]])
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.checked_fit("short", positions, shifts, check_positions, check_shifts[:-1])
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.checked_fit("zero", positions, np.zeros_like(shifts), check_positions, check_shifts)
    with pytest.raises(pnoise.PhaseNoiseError, match="predicts no shift"):
        pnoise.checked_fit("null", positions, np.cos(positions), [math.pi / 2, 3 * math.pi / 2], [0.1, 0.1],
                           harmonics=1)


@pytest.mark.parametrize("offset", [-0.05, -0.029, 0.0, 0.029, 0.05])
def test_the_schedule_spreads_every_group_at_the_measured_period(offset):
    period = (1 + offset) / bench.nominal_frequency(7)
    plan = bench.schedule(period, bench.LOW_FREQUENCY)
    for name in bench.KICKS:
        starts = np.array([start for group, start, scale in plan.kicks if group == name and scale == 1])
        checks = np.array([start for group, start, scale in plan.kicks if group == name and scale != 1])
        assert starts.size == bench.KICKS[name][2]
        assert checks.size == bench.CHECK_KICKS
        assert pnoise.largest_gap(2 * math.pi * starts / period) < 0.2
        # every check kick falls at a point of the cycle that no fitted kick takes
        distance = np.abs(np.angle(np.exp(2j * math.pi * (checks[:, None] - starts[None, :]) / period)))
        assert distance.min() > 0.05
    assert max(start for _, start, _ in plan.kicks) < plan.probe_start


def test_the_period_of_the_free_run():
    edges = 1e-9 + np.arange(30) * 0.2e-9
    assert bench.period_of(edges, 20, 4) == pytest.approx(0.2e-9)
    with pytest.raises(pnoise.PhaseNoiseError):
        bench.period_of(edges[:24], 20, 4)


# relaxation after a kick

def relaxing_edges(sign, spacing, kicks, tau_cycles=2.5):
    """Rising crossings of I and Q whose phase jumps by ISF(x) q (1 + cos x / 2) at each kick and then relaxes
    to ISF(x) q with a time constant of tau_cycles, about that of the QVCO's late relaxation at ss."""
    count = int(20 + spacing * kicks.size + 10)
    nominal = np.arange(count) / F
    theta = np.zeros(count)
    for kick in kicks:
        x = (2 * math.pi * F * kick) % (2 * math.pi)
        eventual = sign * pnoise.fourier_value(TRUE, [x])[0] * CHARGE
        after = nominal > kick
        theta[after] += eventual * (1 + 0.5 * math.cos(x) * np.exp(-(nominal[after] - kick) * F / tau_cycles))
    # a lead of theta moves each crossing earlier by theta / (2 pi F)
    edges = nominal - theta / (2 * math.pi * F)
    return edges, edges + 0.25 / F


def drifting_edges(sign, polarities, spacing, kicks, drift):
    """Rising crossings of I and Q whose phase steps by ISF(x) q at each kick, while the net charge of the
    kicks so far adds drift rad per cycle per coulomb to the frequency, as a charge held on vtune does."""
    count = int(20 + spacing * kicks.size + 10)
    nominal = np.arange(count) / F
    theta = np.zeros(count)
    for kick, polarity in zip(kicks, polarities):
        x = (2 * math.pi * F * kick) % (2 * math.pi)
        charge = sign * polarity * CHARGE
        after = nominal > kick
        theta[after] += charge * (pnoise.fourier_value(TRUE, [x])[0] + drift * (nominal[after] - kick) * F)
    edges = nominal - theta / (2 * math.pi * F)
    return edges, edges + 0.25 / F


def drifted_shifts(polarities):
    golden = (math.sqrt(5) - 1) / 2
    spacing = bench.KICK_SPACING
    kicks = np.array([(20 + spacing * k + (k * golden) % 1) / F for k in range(KICKS)])
    # a drift of 1% of the largest sensitivity per cycle
    drift = 0.01 * np.max(np.abs(TRUE))
    plus = drifting_edges(1, polarities, spacing, kicks, drift)
    minus = drifting_edges(-1, polarities, spacing, kicks, drift)
    times, phase, _ = pnoise.common_phase(plus[0], minus[0], plus[1], minus[1])
    positions, shifts = pnoise.kick_response(times, phase, times, kicks, CHARGE * np.array(polarities),
                                             bench.KICK_SETTLE / F, kicks[-1] + spacing / F)
    return shifts - pnoise.fourier_value(TRUE, positions)


def test_alternating_kicks_keep_a_held_charge_from_biasing_the_shifts():
    alternating = [bench.polarity(index) for index in range(KICKS)]
    assert alternating[:4] == [1, -1, 1, -1]
    assert np.max(np.abs(drifted_shifts(alternating))) < 0.1 * np.max(np.abs(TRUE))
    # kicks of one sign read the growing drift as an offset of every shift
    error = drifted_shifts([1] * KICKS)
    assert np.mean(error) > 0.5 * np.max(np.abs(TRUE))


def test_every_group_has_kicks_of_both_signs():
    plan = bench.schedule(1 / bench.nominal_frequency(0), bench.LOW_FREQUENCY)
    for name in bench.KICKS:
        signs = {bench.polarity(index) for index, (group, _, _) in enumerate(plan.kicks) if group == name}
        assert signs == {1, -1}


def relaxed_shifts(spacing, settle_cycles):
    golden = (math.sqrt(5) - 1) / 2
    kicks = np.array([(20 + spacing * k + (k * golden) % 1) / F for k in range(KICKS)])
    plus, minus = relaxing_edges(1, spacing, kicks), relaxing_edges(-1, spacing, kicks)
    times, phase, _ = pnoise.common_phase(plus[0], minus[0], plus[1], minus[1])
    positions, shifts = pnoise.kick_response(times, phase, times, kicks, np.full(KICKS, CHARGE),
                                             settle_cycles / F, kicks[-1] + spacing / F)
    return shifts - pnoise.fourier_value(TRUE, positions)


def test_the_kick_timing_reads_a_slow_relaxation_within_a_few_percent():
    error = relaxed_shifts(bench.KICK_SPACING, bench.KICK_SETTLE)
    assert np.max(np.abs(error)) < 0.03 * np.max(np.abs(TRUE))


def test_the_former_kick_timing_is_off_by_a_fifth_of_the_relaxation():
    # kicks 4 cycles apart read 1.5 cycles on, the timing that failed at ss on the redesigned core
    error = relaxed_shifts(4, 1.5)
    assert np.max(np.abs(error)) > 0.1 * np.max(np.abs(TRUE))


def test_the_schedule_starts_at_the_settling_length_and_keeps_the_spacing():
    period = 1 / bench.nominal_frequency(0)
    short, long = bench.schedule(period, bench.LOW_FREQUENCY), bench.schedule(period, bench.LOW_FREQUENCY, 80)
    starts = np.array([start for _, start, _ in short.kicks]) / period
    assert 20 <= starts[0] < 21
    assert np.diff(starts) == pytest.approx(np.full(starts.size - 1, bench.KICK_SPACING), abs=1)
    assert [start / period - 60 for _, start, _ in long.kicks] == pytest.approx(list(starts))
    assert long.probe_start - short.probe_start == pytest.approx(60 * period)
    # the read window of every kick spans a whole cycle, so it always holds a crossing
    for plan in (short, long):
        kicks = np.array([start for _, start, _ in plan.kicks] + [plan.probe_start]) / period
        assert np.min(np.diff(kicks) - 0.35 - bench.KICK_SETTLE) >= 1


# settled runs

def sine_record(amplitude, growth=0.0, cycles=40, steps=50):
    t = np.arange(cycles * steps + 1) / (steps * F)
    scale = amplitude * (1 + growth * t * F / cycles)
    return t, scale * np.sin(2 * math.pi * F * t), scale * np.sin(2 * math.pi * F * t - math.pi / 2)


def test_a_settled_run_passes_and_gives_its_swing():
    t, v_i, v_q = sine_record(0.6)
    swing = pnoise.require_settled(settle.window_swing(t, v_i, v_q, 10 / F, t[-1], t[1]), "known")
    assert swing.volts == pytest.approx(0.6, rel=2e-3)


@pytest.mark.parametrize("amplitude, growth", [(0.3, 0.0), (0.6, 0.1), (0.6, -0.1)])
def test_a_small_or_moving_swing_fails(amplitude, growth):
    t, v_i, v_q = sine_record(amplitude, growth)
    with pytest.raises(pnoise.PhaseNoiseError, match="not a settled run"):
        pnoise.require_settled(settle.window_swing(t, v_i, v_q, 10 / F, t[-1], t[1]), "known")


def test_a_short_or_garbled_record_gives_no_swing():
    t, v_i, v_q = sine_record(0.6)
    with pytest.raises(ValueError):
        settle.window_swing(t[:200], v_i[:200], v_q[:200], 10 / F, t[-1], t[1])
    with pytest.raises(ValueError):
        settle.window_swing(t, np.where(t > 20 / F, np.nan, v_i), v_q, 10 / F, t[-1], t[1])


# low-frequency probes

PERIOD = 1 / F
FAMILIES = ["tune", "gate", "bank"]
TRUE_K = {"tune": 4e8, "gate": 3e7, "bank": 2e6}
TRUE_G = {"tune": 3e-1, "gate": 4e-1, "bank": 1e-3}
PEAK = {"tune": 3e-3, "gate": 1e-2, "bank": 2e-1}


def doublet_levels(start, tau_cycles=1.5):
    """A family's voltage under a probe doublet: a first-order response to +1 for 5 cycles and -1 for 5."""
    cycles = np.arange(200)
    drive = np.where((cycles >= start) & (cycles < start + 5), 1.0, 0.0) \
        - np.where((cycles >= start + 5) & (cycles < start + 10), 1.0, 0.0)
    level = np.zeros(cycles.size)
    for index in range(1, cycles.size):
        level[index] = level[index - 1] + (drive[index] - level[index - 1]) / tau_cycles
    return level


def probe_record(order=FAMILIES, tune_in_tank_window=0.0, noise=0.0, k=None):
    """Crossing times, phase, windows, integrals and levels of probes 14 cycles apart from cycle 20, with a drift
    left by the kicks and an optional share of the tune voltage in the next window."""
    k = TRUE_K if k is None else k
    times = np.arange(200) * PERIOD
    levels, windows = {}, {}
    for index, name in enumerate(order):
        start = 20 + 14 * index
        levels[name] = PEAK[name] * doublet_levels(start)
        windows[name] = ((start - 1) * PERIOD, (start + 13) * PERIOD)
    if "tune" in order and tune_in_tank_window:
        after = order.index("tune") + 1
        levels["tune"] = levels["tune"] + tune_in_tank_window * doublet_levels(20 + 14 * after) * PEAK["tune"]
    integrals = {name: np.concatenate(([0.0], np.cumsum(np.diff(times) * level[1:]))) for name, level in levels.items()}
    phase = 1e-3 + 2e-6 * np.arange(200) + 1e-4 * np.exp(-np.arange(200) / 8.0)
    for name in order:
        phase = phase + 2 * math.pi * k[name] * integrals[name] + TRUE_G[name] * levels[name]
    phase = phase + noise * np.sin(np.arange(200) * 2.3)
    return times, phase, windows, integrals, levels


@pytest.mark.parametrize("order", [FAMILIES, FAMILIES[::-1]])
def test_the_probe_fit_gives_back_known_sensitivities_in_either_order(order):
    times, phase, windows, integrals, levels = probe_record(order, noise=1e-6)
    values, errors, residual = pnoise.sensitivity_fit(times, phase, windows, integrals, levels)
    for name in FAMILIES:
        assert values[name] == pytest.approx(TRUE_K[name], rel=0.02)
        assert errors[name] < 0.05 * abs(TRUE_K[name])
    assert residual < 1e-5
    pnoise.require_resolved(values, errors, "test")


def test_a_negative_sensitivity_keeps_its_sign():
    k = dict(TRUE_K, gate=-3e7)
    values, _, _ = pnoise.sensitivity_fit(*probe_record(k=k))
    assert values["gate"] == pytest.approx(-3e7, rel=0.02)
    assert values["bank"] == pytest.approx(2e6, rel=0.02)


def test_a_coupled_family_counts_in_its_partner_window():
    # the tune voltage also moves in the gate window, as vtune does under the varactor well's probe
    record = probe_record(tune_in_tank_window=0.3)
    coupled, _, _ = pnoise.sensitivity_fit(*record, coupled=[{"tune", "gate"}])
    alone, _, _ = pnoise.sensitivity_fit(*record)
    assert coupled["gate"] == pytest.approx(3e7, rel=0.02)
    assert abs(alone["gate"] / 3e7 - 1) > 0.5


def test_an_unresolved_family_fails_the_check():
    # a misfit of 1 mrad against the bank probe's peak of about 1 mrad
    values, errors, _ = pnoise.sensitivity_fit(*probe_record(noise=1e-3))
    assert errors["bank"] > 0.25 * values["bank"]
    with pytest.raises(pnoise.PhaseNoiseError, match="does not resolve"):
        pnoise.require_resolved(values, errors, "test")


def test_the_former_bank_fit_at_ss_is_rejected():
    values = {"bank0": -60.8e6, "bank1": 36.2e6, "bank2": 56.9e6}
    errors = {"bank0": 15.7e6, "bank1": 18.2e6, "bank2": 38.3e6}
    with pytest.raises(pnoise.PhaseNoiseError, match="does not resolve"):
        pnoise.require_resolved(values, errors, "ss band 0")


@pytest.mark.parametrize("value, error, passes", [(8e6, 1.9e6, True), (8e6, 2.1e6, False), (-8e6, 1.9e6, True),
                                                  (-8e6, 2.1e6, False), (0.5e6, 0.9e6, True), (0.5e6, 1.1e6, False)])
def test_the_bound_is_a_quarter_of_the_value_or_the_floor(value, error, passes):
    for order in ((("a", value), ("b", 4e8)), (("b", 4e8), ("a", value))):
        values = dict(order)
        errors = {"a": error, "b": 1e6}
        if passes:
            pnoise.require_resolved(values, errors, "test")
        else:
            with pytest.raises(pnoise.PhaseNoiseError, match="sensitivity of a"):
                pnoise.require_resolved(values, errors, "test")


def test_a_smooth_misfit_widens_the_errors():
    times, phase, windows, integrals, levels = probe_record()
    scatter = 1e-4 * np.where(np.arange(200) % 2, 1.0, -1.0)
    smooth = 1e-4 * math.sqrt(2) * np.sin(np.arange(200) * 2 * math.pi / 6)
    _, quick, _ = pnoise.sensitivity_fit(times, phase + scatter, windows, integrals, levels)
    _, slow, _ = pnoise.sensitivity_fit(times, phase + smooth, windows, integrals, levels)
    # neighbours correlate by cos(60 deg) in the smooth misfit, which widens the error by sqrt(3)
    assert slow["bank"] > 1.4 * quick["bank"]


def test_a_missing_or_garbled_probe_record_fails():
    times, phase, windows, integrals, levels = probe_record()
    broken = phase.copy()
    broken[40] = np.nan
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.sensitivity_fit(times, broken, windows, integrals, levels)
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.sensitivity_fit(times, phase, windows, {name: integrals[name] for name in FAMILIES[:2]}, levels)
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.sensitivity_fit(times, phase, windows, integrals, dict(levels, bank=levels["bank"][:100]))
    with pytest.raises(pnoise.PhaseNoiseError, match="overlaps"):
        pnoise.sensitivity_fit(times, phase, dict(windows, gate=(25 * PERIOD, 40 * PERIOD)), integrals, levels)
    with pytest.raises(pnoise.PhaseNoiseError, match="fewer than 8"):
        pnoise.sensitivity_fit(times, phase, dict(windows, bank=(48 * PERIOD, 52 * PERIOD)), integrals, levels)
    with pytest.raises(pnoise.PhaseNoiseError, match="no window"):
        pnoise.sensitivity_fit(times, phase, windows, integrals, levels, coupled=[{"tune", "well"}])
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.require_resolved({"a": 4e8}, {"a": float("nan")}, "test")
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.require_resolved({}, {}, "test")


def test_the_level_of_each_cycle_follows_a_step():
    t = np.arange(0, 10 / F, 1 / (200 * F))
    wave = 0.3 * np.sin(2 * math.pi * F * t) + np.where(t >= 5 / F, 0.01, 0.0) + 0.5
    edges = np.arange(11) / F
    level = pnoise.level_at_crossings(edges[:-1], t, wave)
    assert level[0] == 0
    assert level[1:5] == pytest.approx(np.full(4, 0.5), abs=1e-5)
    assert level[6:] == pytest.approx(np.full(4, 0.51), abs=1e-5)
    with pytest.raises(pnoise.PhaseNoiseError):
        pnoise.level_at_crossings(edges[:1], t, wave)


def pwl_points(line):
    values = [float(word) for word in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_a_probe_doublet_leaves_no_charge_and_has_its_size():
    time, current = pwl_points(bench.doublet("x0", 10e-9, 40e-6, PERIOD, "probe"))
    assert np.trapezoid(current, time) == pytest.approx(0.0, abs=1e-22)
    assert current.max() == pytest.approx(40e-6)
    assert current.min() == pytest.approx(-40e-6)
    assert time[1] == pytest.approx(10e-9)
    # the positive part lasts PROBE_HOLD cycles and the edges take a cycle each
    positive = np.trapezoid(np.clip(current, 0, None), time)
    assert positive == pytest.approx(40e-6 * bench.PROBE_HOLD * PERIOD, rel=1e-6)
    assert time[-1] - time[1] == pytest.approx((2 * bench.PROBE_HOLD + 2) * PERIOD)
    assert time[-1] - time[1] < bench.PROBE_SLOT * PERIOD


def test_the_probe_windows_follow_each_other_to_the_end():
    period = 1 / bench.nominal_frequency(0)
    plan = bench.schedule(period, bench.LOW_FREQUENCY)
    names = [family[0] for family in bench.LOW_FREQUENCY]
    windows = bench.probe_windows(plan, names)
    spans = [windows[name] for name in names]
    for (family, start), (low, high) in zip(plan.probes, spans):
        assert low == pytest.approx(start - period)
        assert high - low >= bench.PROBE_SLOT * period * 0.999
    assert all(spans[index][1] == spans[index + 1][0] for index in range(len(spans) - 1))
    assert spans[-1][1] == plan.stop
    assert spans[0][0] > max(start for _, start, _ in plan.kicks)
    for group in bench.COUPLED:
        assert group <= set(names)
