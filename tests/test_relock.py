import importlib.util
import math
import sys
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("relock_bench", ROOT / "benches" / "relock.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


from model.loop import Synthesizer  # noqa: E402
from model.params import Params  # noqa: E402

PERIOD = 6.25e-9


def test_settle_time_of_a_decay():
    # 5 MHz decaying with 0.5 us: within 50 kHz after 0.5 us x ln(100) = 2.303 us
    time = np.arange(2000) * PERIOD
    deviation = 5e6 * np.exp(-time / 0.5e-6)
    settled = bench.settle_time(deviation, PERIOD, window=1)
    assert settled == pytest.approx(0.5e-6 * math.log(100), abs=2 * PERIOD)


def test_settle_time_waits_for_the_last_excursion():
    deviation = np.zeros(1000)
    deviation[300] = 200e3 * 32
    # the first clean window starts at cycle 301 and ends 32 cycles later
    assert bench.settle_time(deviation, PERIOD) == pytest.approx((301 + 32) * PERIOD)
    deviation[300] = -200e3 * 32
    assert bench.settle_time(deviation, PERIOD) == pytest.approx((301 + 32) * PERIOD)


def test_settle_time_of_a_settled_record_is_one_window():
    assert bench.settle_time(np.full(500, 10e3), PERIOD) == pytest.approx(32 * PERIOD)


def test_unsettled_short_or_garbled_records_fail():
    with pytest.raises(bench.spice.SimulationError):
        bench.settle_time(np.full(500, 60e3), PERIOD)
    with pytest.raises(ValueError):
        bench.settle_time(np.zeros(40), PERIOD)
    with pytest.raises(ValueError):
        bench.settle_time(np.array([0.0] * 100 + [float("nan")]), PERIOD)


@pytest.mark.parametrize("first, second", [(1.2e-6, 2.5e-6), (2.5e-6, 1.2e-6)])
def test_worst_case_in_either_order(first, second):
    assert bench.worst_case({"a": first, "b": second}) == ("a" if first > second else "b")
    with pytest.raises(ValueError):
        bench.worst_case({})
    with pytest.raises(ValueError):
        bench.worst_case({"a": float("nan")})


def test_exact_word_is_on_the_fraction_grid():
    fraction, channel = bench.exact_word(5180e6 + 100, 160e6)
    assert fraction == 3 << 16
    assert channel == 5180e6


def releases(latency, delay, step, phases):
    """Lengths that a model MMD with this latency and delay gives when its own edges lie at step."""
    phases = np.asarray(phases, dtype=float)
    return 1 - (phases - step) % 1.0 + latency + delay


# steps midway between the release phases, where the fit places them
@pytest.mark.parametrize("latency, delay, step", [(3, 0.2, 0.01 + 3.5 / 7), (4, 0.7, 0.01 + 5.5 / 7),
                                                  (2, 0.05, 0.01 + 0.5 / 7)])
def test_release_fit_known_answer(latency, delay, step):
    phases = np.arange(7) / 7 + 0.01
    found = bench.release_fit(phases, releases(latency, delay, step, phases))
    assert found[0] == latency
    assert found[1] == pytest.approx(delay, abs=1e-9)
    assert found[3] == pytest.approx(0.0, abs=1e-9)


def test_release_fit_delay_is_known_to_half_a_gap():
    # a true step a twentieth of a cycle before the midpoint reads as a delay a twentieth of a cycle shorter
    phases = np.arange(7) / 7 + 0.01
    found = bench.release_fit(phases, releases(3, 0.2, 0.01 + 3.5 / 7 - 0.05, phases))
    assert found[0] == 3 and found[1] == pytest.approx(0.15, abs=1e-9)


def test_release_fit_in_either_order():
    phases = np.arange(7) / 7 + 0.01
    lengths = releases(3, 0.4, 0.5, phases)
    forward = bench.release_fit(phases, lengths)
    backward = bench.release_fit(phases[::-1], lengths[::-1])
    assert forward == pytest.approx(backward)


def test_release_fit_one_cycle_later_is_one_more_latency():
    phases = np.arange(7) / 7 + 0.01
    early = bench.release_fit(phases, releases(3, 0.4, 0.5, phases))
    late = bench.release_fit(phases, releases(4, 0.4, 0.5, phases))
    assert late[0] - early[0] == 1 and late[1] == pytest.approx(early[1])


def test_release_fit_shows_a_release_off_the_staircase():
    phases = np.arange(7) / 7 + 0.01
    lengths = releases(3, 0.4, 0.5, phases)
    lengths[2] += 1
    assert bench.release_fit(phases, lengths)[3] > bench.RELEASE_SPREAD


def test_release_fit_refuses_garbled_input():
    with pytest.raises(ValueError):
        bench.release_fit([0.1, 0.5], [3.2, 3.6])
    with pytest.raises(ValueError):
        bench.release_fit([0.1, 0.5, float("nan")], [3.2, 3.6, 3.4])
    with pytest.raises(ValueError):
        bench.release_fit([0.1, 0.5, 1.2], [3.2, 3.6, 3.4])
    with pytest.raises(ValueError):
        bench.release_fit([0.1, 0.5, 0.7], [3.2, 3.6])


def good_case(**changes):
    case = {"end": "low", "case": "lag_max_down", "kept_ok": True, "first_word": 18, "rtl_first_word": 18,
            "landing": 2e-10, "banks": [4], "lost_lock": False, "cal_fail": False, "release_cycle": 18,
            "pump_after_release": 19, "deviation": [0.0] * 300}
    case.update(changes)
    return case


def test_judge_case_accepts_a_clean_wake():
    assert bench.judge_case(good_case(), PERIOD) == pytest.approx(32 * PERIOD)


@pytest.mark.parametrize("changes", [{"kept_ok": False}, {"first_word": 17}, {"landing": None}, {"banks": [4, 3]},
                                     {"lost_lock": True}, {"pump_after_release": 18}, {"deviation": [1e6] * 300}])
def test_judge_case_refuses_a_wrong_wake(changes):
    with pytest.raises(bench.spice.SimulationError):
        bench.judge_case(good_case(**changes), PERIOD)


def test_read_output_needs_every_case_and_a_passed_test():
    plan = {"ends": [{"name": "low"}], "droops": [-1e-3, 1e-3]}
    survey = '{"end": "low", "survey": []}'
    cases = "\n".join('{"end": "low", "case": "c%d"}' % k for k in range(8))
    passed = '<testsuites><testsuite><testcase name="relock_cases"/></testsuite></testsuites>'
    surveys, found = bench.read_output(survey + "\n" + cases, passed, plan)
    assert list(surveys) == ["low"] and len(found) == 8
    with pytest.raises(bench.spice.SimulationError):
        bench.read_output(survey + "\n" + "\n".join(cases.splitlines()[:7]), passed, plan)
    with pytest.raises(bench.spice.SimulationError):
        bench.read_output(survey + "\n" + cases, passed.replace("/>", "><failure/></testcase>"), plan)
    with pytest.raises(bench.spice.SimulationError):
        bench.read_output(survey + "\n" + cases, "", plan)


def cosim_plan(params, droops):
    tuning = Synthesizer(params).tuning
    fraction, channel = bench.exact_word(float(tuning.frequency(4, 0.362)), params.f_ref)
    return {"params": asdict(params), "ends": [{"name": "low", "band": 4, "n_frac": fraction, "channel": channel}],
            "droops": droops, "standby_cycles": 2000, "prefix_cycles": bench.PREFIX_CYCLES,
            "candidate_cycles": 128, "run_cycles": bench.RUN_CYCLES, "entry_edges": bench.ENTRY_EDGES,
            "logic_latency": bench.LOGIC_LATENCY, "f_ref": params.f_ref}


@pytest.fixture(scope="module")
def design():
    return Params.load(ROOT / "tests/cases/logic_analog.toml")


@pytest.fixture(scope="module")
def wakes(design, tmp_path_factory):
    # quiet and with 100 mV of droop on C1, about 29 MHz at wake
    plan = cosim_plan(design, [0.0, -0.1])
    surveys, cases = bench.cocotb_relock(tmp_path_factory.mktemp("relock"), plan)
    return plan, surveys, {case["case"]: case for case in cases}


def test_rtl_wake_relocks_and_droop_slows_it(wakes, design):
    plan, surveys, cases = wakes
    bench.check_survey(surveys["low"], design.period)
    f_in = plan["ends"][0]["channel"] / 2
    for name in ("lag_max", "lag_min", "cut_max", "cut_min"):
        assert bench.judge_case(cases[f"{name}_up"], design.period) < 4e-6
        # within 200 kHz, above the modulator's own excursions in a 32-cycle mean
        quiet = bench.settle_time(cases[f"{name}_up"]["deviation"], design.period, limit=200e3)
        drooped = bench.settle_time(cases[f"{name}_down"]["deviation"], design.period, limit=200e3)
        assert drooped > quiet + 0.2e-6
        assert abs(cases[f"{name}_up"]["landing"]) < 2 / f_in
    # the kept phase sets the first word: the largest lag needs a longer first division than the smallest
    assert cases["lag_max_up"]["first_word"] > cases["lag_min_up"]["first_word"]
    assert cases["lag_max_up"]["phase"] > cases["lag_min_up"]["phase"]


def test_later_mmd_release_lands_one_input_period_late(wakes, design, tmp_path):
    plan, _, cases = wakes
    late_plan = cosim_plan(design.with_values(release_latency=design.release_latency + 1), [0.0])
    _, late_cases = bench.cocotb_relock(tmp_path, late_plan)
    late = {case["case"]: case for case in late_cases}["lag_max_up"]
    f_in = plan["ends"][0]["channel"] / 2
    # the rtl's word is unchanged, so the first edge comes one input period later
    assert late["first_word"] == cases["lag_max_up"]["first_word"]
    assert late["landing"] - cases["lag_max_up"]["landing"] == pytest.approx(1 / f_in, rel=0.05)
