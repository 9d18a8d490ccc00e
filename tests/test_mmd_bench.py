import importlib.util
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

spec = importlib.util.spec_from_file_location("mmd_bench", ROOT / "benches" / "mmd.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

PERIOD = 1 / bench.F_IN


@pytest.fixture
def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(bench.spice.kit_cell(name) + "\n" for name in bench.KIT_CELLS))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n")
    return bench.spice.Corner(str(header), str(netlist), tmp_path, 1.2, 27.0, "tt", None)


def test_walk_holds_every_transition_once():
    walk = bench.de_bruijn_walk([13, 14, 15])
    pairs = list(zip(walk, walk[1:]))
    assert len(pairs) == 9 and len(set(pairs)) == 9


def test_release_run_has_no_walk(corner, tmp_path):
    deck, _, words, cases, stop, _ = bench.build(corner, (), bench.LATENCY_FIRSTS, tmp_path / "release")
    assert words == [16]
    assert [case["first"] for case in cases] == list(bench.LATENCY_FIRSTS)
    assert Path(deck).parent == tmp_path / "release"
    # releases spread over the input cycle, one in each sixth
    phases = sorted((case["release"] / PERIOD) % 1.0 for case in cases)
    assert phases == pytest.approx([(k + 0.5) / 6 for k in range(6)], abs=1e-6)
    assert stop == pytest.approx(cases[-1]["release"] + (cases[-1]["first"] + cases[-1]["following"]
                                                          + bench.LATENCY_CYCLES) * PERIOD + 1e-9)


def test_walk_run_lists_the_power_up_word_first(corner):
    _, _, words, cases, _, _ = bench.build(corner, [13, 14], [20, 21])
    assert words[0] == 16 and len(words) == 6
    assert all(case["following"] != case["first"] for case in cases)


def test_standby_adds_the_supplies_and_the_bias_pins(tmp_path):
    record = tmp_path / "standby.txt"
    record.write_text("i(vmmd) = -2e-7\ni(vdmy) = -5e-8\ni(vprobe_mmd) = 1e-9\ni(vprobe_dmy) = 3e-9\n")
    assert bench.read_standby(record) == pytest.approx(0.254)


def test_missing_or_garbled_standby_fails(tmp_path):
    with pytest.raises(bench.spice.SimulationError):
        bench.read_standby(tmp_path / "missing.txt")
    garbled = tmp_path / "standby.txt"
    garbled.write_text("i(vmmd) = -1e-7\ni(vdmy) = nan\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.read_standby(garbled)


def test_deck_saves_exactly_what_it_writes(corner, tmp_path):
    deck, _, _, _, _, _ = bench.build(corner, [13, 14], [20, 21], tmp_path / "walk")
    text = Path(deck).read_text().splitlines()
    saved = next(line for line in text if line.startswith(".save")).split()[1:]
    written = next(line for line in text if line.startswith("wrdata")).split()[2:]
    assert saved == written and len(written) == len(bench.COLUMNS)
    assert "set xtrtol=7" in text


def test_walk_run_has_no_release_cases(corner, tmp_path):
    deck, _, words, cases, stop, _ = bench.build(corner, [13, 14], (), tmp_path / "walk")
    assert cases == [] and words[0] == 16 and len(words) == 6
    text = Path(deck).read_text()
    assert "vselect select 0 pwl(0.000000e+00 0)" in text
    walk_end = (bench.RESET_NS + 0.1) * 1e-9 + (16 + bench.LATENCY_CYCLES + sum(words) + bench.SPARE_CYCLES) * PERIOD
    assert stop == pytest.approx(walk_end)


SS_HEADER = """* ss
.lib /pdk/models/cornerMOSlv.lib mos_ss
.lib /pdk/models/cornerRES.lib res_wcs
.lib /pdk/models/cornerCAP.lib cap_wcs
.lib /pdk/models/cornerHBT.lib hbt_wcs
.lib /pdk/models/cornerDIO.lib dio_ss
.temp 105
.param vdd=1.14
"""


def test_word_reaches_the_mmd_through_kit_buffers(corner, tmp_path):
    deck, _, _, _, _, _ = bench.build(corner, [13, 14], [20, 21], tmp_path / "walk")
    text = Path(deck).read_text()
    for bit in range(5):
        assert re.search(rf"^xbp{bit} p{bit} p{bit}_in vdd 0 sg13g2_buf_1$", text, re.M)
    assert "mux2" not in text and re.search(r"^\.options method=trap$", text, re.M)


def test_count_run_gives_its_own_cpu(corner, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run_timed", lambda deck, log: 120.0)
    monkeypatch.setattr(bench, "judge", lambda *args: {"count_errors": 0})
    assert bench.count_run(corner, [13, 14], (), tmp_path / "walk")["cpu_minutes"] == pytest.approx(2.0)


def hot_header(corner, tmp_path, monkeypatch, source):
    corner.header = str(tmp_path / "corner_header.spice")
    Path(corner.header).write_text(source)
    monkeypatch.setattr(bench, "run_timed", lambda deck, log: 60.0)
    monkeypatch.setattr(bench, "judge", lambda *args: {"count_errors": 0})
    bench.hot_fast_run(corner, tmp_path / "hot_fast")
    return (tmp_path / "hot_fast" / "header.spice").read_text()


def test_crossing_header_switches_only_the_passives(corner, tmp_path, monkeypatch):
    text = hot_header(corner, tmp_path, monkeypatch, SS_HEADER)
    assert "cornerRES.lib res_bcs" in text and "cornerCAP.lib cap_bcs" in text and "cornerHBT.lib hbt_bcs" in text
    assert "mos_ss" in text and "dio_ss" in text and "_wcs" not in text
    assert ".temp 105\n" in text and ".param vdd=1.14\n" in text


def test_crossing_header_is_set_from_a_cold_corner(corner, tmp_path, monkeypatch):
    cold = SS_HEADER.replace(".temp 105", ".temp -40").replace("vdd=1.14", "vdd=1.26")
    text = hot_header(corner, tmp_path, monkeypatch, cold)
    assert ".temp 105\n" in text and ".param vdd=1.14\n" in text and "-40" not in text and "1.26" not in text


@pytest.mark.parametrize("broken", [
    SS_HEADER.replace(".lib /pdk/models/cornerHBT.lib hbt_wcs\n", ""),
    SS_HEADER + ".lib /pdk/models/cornerRES.lib res_wcs\n",
    SS_HEADER.replace(".param vdd=1.14\n", ""),
    SS_HEADER + ".temp 27\n",
    "",
])
def test_header_without_one_of_each_section_fails(corner, tmp_path, monkeypatch, broken):
    with pytest.raises(bench.spice.SimulationError):
        hot_header(corner, tmp_path, monkeypatch, broken)


def test_hot_fast_case_runs_the_whole_walk_and_one_release(corner, tmp_path, monkeypatch):
    corner.header = str(tmp_path / "ss_header.spice")
    Path(corner.header).write_text(SS_HEADER.replace(".temp 105", ".temp 27").replace("vdd=1.14", "vdd=1.2"))
    seen = {}

    def fake_run(deck, log):
        seen["deck"] = Path(deck).read_text()
        return 90.0

    def fake_judge(data, vdd, words, cases, stop, step):
        seen.update(words=words, cases=cases, vdd=vdd)
        return {"count_errors": 0}

    monkeypatch.setattr(bench, "run_timed", fake_run)
    monkeypatch.setattr(bench, "judge", fake_judge)
    result = bench.hot_fast_run(corner, tmp_path / "hot_fast")
    assert result["cpu_minutes"] == pytest.approx(1.5)
    header = tmp_path / "hot_fast" / "header.spice"
    assert f".include {header}" in seen["deck"] and "res_bcs" in header.read_text()
    walk = seen["words"][1:]
    assert len(set(zip(walk, walk[1:]))) == len(bench.MODULI) ** 2
    assert [case["first"] for case in seen["cases"]] == [bench.HOT_FAST_FIRST]
    # the judge and the word bridges take the crossing's supply, not the corner's
    assert seen["vdd"] == pytest.approx(1.14) and "out_high=1.14" in seen["deck"]


def test_timed_run_gives_cpu_and_fails_on_an_error(tmp_path):
    good = tmp_path / "good.sp"
    good.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    assert bench.run_timed(good, tmp_path / "good.log") >= 0
    assert "v(b) = 5.000000e-01" in (tmp_path / "good.log").read_text()
    bad = tmp_path / "bad.sp"
    bad.write_text("broken\nv1 a 0 1\nr1 a 0 1k\nq1 a b\n.tran 1n 10n\n.end\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.run_timed(bad, tmp_path / "bad.log")
    with pytest.raises(bench.spice.SimulationError):
        bench.run_timed(tmp_path / "missing.sp", tmp_path / "missing.log")


WORD_SOURCE = r"^(vzero|azero|afdiv|aword|acase|anot|a[wco]\d|adac|vcase\d|vselect|\.model word_)"
FDIV_PERIOD = 5e-9


def word_at(time, record):
    row = record[np.searchsorted(record[:, 0], time)]
    bits = row[1:] > 0.6
    return sum(1 << bit for bit in range(5) if bits[bit])


def test_word_source_steps_the_walk_on_fdiv_then_takes_the_cases(corner, tmp_path):
    deck, _, words, cases, stop, _ = bench.build(corner, [13, 14, 15], [20, 21], tmp_path / "walk")
    lines = [line for line in Path(deck).read_text().splitlines() if re.match(WORD_SOURCE, line)]
    record = tmp_path / "word.txt"
    bench.spice.run(*write_word_deck(tmp_path, lines, stop, record))
    data = np.loadtxt(record)

    # word k after fdiv edge k, set about 1.1 ns later
    edges = [FDIV_PERIOD * (k + 0.5) for k in range(int(cases[0]["assert"] / FDIV_PERIOD) - 1)]
    assert word_at(edges[0] - 0.5e-9, data) == words[0]
    for k, edge in enumerate(edges, start=1):
        assert word_at(edge + 2e-9, data) == words[min(k, len(words) - 1)]

    # the cases' words once the walk is done
    for case in cases:
        assert word_at(case["load"] + 0.5e-9, data) == case["first"]
        assert word_at(case["follow"] + 0.5e-9, data) == case["following"]


def write_word_deck(folder, lines, stop, record):
    deck = folder / "word.sp"
    vectors = " ".join(f"v(p{bit}_in)" for bit in range(5))
    deck.write_text("word source\n.param vdd=1.2\n" + "\n".join(lines) + f"""
vfdiv fdiv 0 pulse(0 1.2 {FDIV_PERIOD / 2} 50p 50p {FDIV_PERIOD / 2} {FDIV_PERIOD})
""" + "".join(f"rload{bit} p{bit}_in 0 1meg\n" for bit in range(5)) + f"""
.tran 50p {stop:.5g}
.control
set wr_singlescale
run
wrdata {record} {vectors}
.endc
.end
""")
    return deck, folder / "word.log"
