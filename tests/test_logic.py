import importlib.util
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests/logic"))

from logic_measure import (capture_instants, control_word, lead_window, turned_bands, word_margin,  # noqa: E402
                           word_of)

NS = 1e-9
PERIOD = 6.25 * NS


def load_bench():
    # the bench rearranges sys.path for its own run, so the path is put back
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches/logic.py")
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = saved
    return module


bench = load_bench()


# channel words
def test_channel_words():
    assert word_of(5180e6) == (16, 0x30000)
    assert word_of(5320e6) == (16, 0xA0000)
    assert word_of(5120e6) == (16, 0)
    with pytest.raises(ValueError):
        word_of(0.0)


def test_control_word():
    assert control_word() == 0b0011
    assert control_word(enable=0, dither=0, hold=1) == 0b0100
    assert control_word(restart=1) == 0b1011


# word timing
def test_margin_known_answer():
    assert word_margin([1.0 * NS], PERIOD, 0.5) == pytest.approx(2.125 * NS)
    assert word_margin([1.0 * NS], PERIOD, 0.4) == pytest.approx(1.5 * NS)
    assert word_margin([1.0 * NS], PERIOD, 0.4, delay=0.5 * NS) == pytest.approx(2.0 * NS)


def test_margin_edge_after_the_change():
    # an edge late in the cycle is nearer the change before it than the one after
    assert word_margin([5.0 * NS], PERIOD, 0.5) == pytest.approx(1.875 * NS)
    assert word_margin([6.0 * NS], PERIOD, 0.5) == pytest.approx(2.875 * NS)


def test_margin_worst_edge_in_either_order():
    edges = [0.5 * NS, 1.8 * NS]
    assert word_margin(edges, PERIOD, 0.4) == pytest.approx(0.7 * NS)
    assert word_margin(edges[::-1], PERIOD, 0.4) == pytest.approx(0.7 * NS)


def test_margin_garbled_input_fails():
    with pytest.raises(ValueError):
        word_margin([], PERIOD, 0.5)
    with pytest.raises(ValueError):
        word_margin([math.nan], PERIOD, 0.5)
    with pytest.raises(ValueError):
        word_margin([1.0 * NS], PERIOD, 1.5)


def test_lead_window():
    low, high = lead_window([0.5 * NS, 1.8 * NS], PERIOD, (0.4, 0.6), 1.5 * NS)
    assert low == pytest.approx(0.8 * NS)
    assert high == pytest.approx(1.5 * NS)
    assert word_margin([0.5 * NS - low, 1.8 * NS - low], PERIOD, 0.4) == pytest.approx(1.5 * NS)
    assert word_margin([0.5 * NS - high, 1.8 * NS - high], PERIOD, 0.6) == pytest.approx(1.5 * NS)
    with pytest.raises(ValueError):
        lead_window([], PERIOD, (0.4, 0.6), 1.5 * NS)


def test_capture_leads_by_cycles_and_excess():
    # three input periods of 0.4 ns and 0.1 ns of delay ahead of each edge
    instants = capture_instants([1.0 * NS, 1.6 * NS], [0.4 * NS, 0.38 * NS], 3, 0.1 * NS)
    assert instants == pytest.approx([-0.3 * NS, 0.36 * NS])
    assert capture_instants([1.0 * NS], [0.4 * NS], 0, 0.0) == pytest.approx([1.0 * NS])


def test_capture_garbled_input_fails():
    with pytest.raises(ValueError):
        capture_instants([], [], 3, 0.0)
    with pytest.raises(ValueError):
        capture_instants([1.0 * NS, 2.0 * NS], [0.4 * NS], 3, 0.0)
    with pytest.raises(ValueError):
        capture_instants([1.0 * NS], [0.0], 3, 0.0)
    with pytest.raises(ValueError):
        capture_instants([1.0 * NS], [0.4 * NS], 3, math.nan)


# bench records
RESET_LOG = "unknown output p at 100 ps\nunknown_outputs = 1\ncycles = 12000\nreset_tb.sv:124: $finish called\n"


def test_bands_turned_to_their_gains():
    vtune = [0.35, 0.6, 0.85]
    rows = [[5.0e9, 5.1e9, 5.2e9], [4.8e9, 4.9e9, 4.95e9]]
    turned = turned_bands(vtune, rows, 0.6, [300e6, 200e6])
    assert turned[0] == pytest.approx([5.025e9, 5.1e9, 5.175e9])
    assert turned[1] == pytest.approx([4.85e9, 4.9e9, 4.95e9])


def test_bands_turned_about_an_inner_point():
    turned = turned_bands([0.0, 1.0], [[1.0e9, 2.0e9]], 0.25, [4e9])
    assert turned[0] == pytest.approx([0.25e9, 4.25e9])


@pytest.mark.parametrize("vtune, rows, centre, gains", [
    ([0.35, 0.6, 0.85], [[1.0, 2.0, 3.0]], 0.6, [1.0, 2.0]),
    ([0.35, 0.6, 0.85], [[1.0, 2.0]], 0.6, [1.0]),
    ([0.35, 0.6, 0.85], [[1.0, 2.0, 3.0]], 0.9, [1.0]),
    ([0.85, 0.6, 0.35], [[1.0, 2.0, 3.0]], 0.6, [1.0]),
    ([0.35, 0.6, 0.85], [[1.0, math.nan, 3.0]], 0.6, [1.0]),
    ([0.35, 0.6, 0.85], [[1.0, 2.0, 3.0]], 0.6, [-1.0]),
    ([0.35, 0.6, 0.85], [], 0.6, []),
])
def test_bands_garbled_input_fails(vtune, rows, centre, gains):
    with pytest.raises(ValueError):
        turned_bands(vtune, rows, centre, gains)


def test_reset_log():
    assert bench.read_reset_log(RESET_LOG) == (1, ["unknown output p at 100 ps"])
    clean = RESET_LOG.replace("unknown output p at 100 ps\n", "").replace("= 1", "= 0")
    assert bench.read_reset_log(clean) == (0, [])


@pytest.mark.parametrize("text", [
    RESET_LOG.replace("$finish called", ""),
    RESET_LOG.replace("unknown_outputs = 1", "unknown_outputs = x"),
    RESET_LOG.replace("unknown_outputs = 1", "unknown_outputs = 0"),
    "",
])
def test_reset_log_garbled(text):
    with pytest.raises(bench.BenchError):
        bench.read_reset_log(text)


def records(*names):
    entries = []
    for name in names:
        entries += [{"case": name, "check": "started", "passed": True, "detail": ""},
                    {"case": name, "check": "lock", "passed": name != "b", "detail": ""},
                    {"case": name, "check": "figure", "name": "word_margin_ns", "value": 0.7},
                    {"case": name, "check": "completed", "passed": True, "detail": ""}]
    return entries


def report(*tests, failed=()):
    body = "".join(f'<testcase name="{t}">' + ('<failure message="x"/>' if t in failed else "") + "</testcase>"
                   for t in tests)
    return f"<testsuites><testsuite>{body}</testsuite></testsuites>"


def test_summary_counts_misses():
    figures, checks, misses, completed = bench.summarise(records("a", "b"), ["one"], report("one"))
    assert len(figures) == 2 and len(checks) == 2 and completed == {"a", "b"}
    assert [m["case"] for m in misses] == ["b"]


@pytest.mark.parametrize("entries, selected, xml", [
    (records("a")[:-1], ["one"], report("one")),
    (records("a"), ["one", "two"], report("one")),
    (records("a"), ["one"], report("one", failed=("one",))),
    (records("a"), ["one"], "<testsuites><testcase"),
    (records("a") + [json.loads('{"check": "lock"}')], ["one"], report("one")),
    ([e for e in records("a") if e["check"] in ("started", "completed")], ["one"], report("one")),
])
def test_summary_fails_on_an_incomplete_run(entries, selected, xml):
    with pytest.raises(bench.BenchError):
        bench.summarise(entries, selected, xml)


# rtl
def test_rtl_builds_without_warnings(tmp_path):
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "driqo_logic", "-o", str(tmp_path / "logic.vvp")]
                           + [str(ROOT / s) for s in bench.SOURCES], capture_output=True, text=True)
    assert build.returncode == 0 and build.stderr == "", build.stderr


def test_reset_test_passes(tmp_path):
    count, named = bench.reset_test(tmp_path)
    assert (count, named) == (0, [])
