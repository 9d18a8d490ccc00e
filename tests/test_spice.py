import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lib import spice  # noqa: E402

CASES = ROOT / "tests/cases"


def test_aborted_log_fails():
    with pytest.raises(spice.SimulationError, match="(?i)timestep too small"):
        spice.check_log((CASES / "aborted.log").read_text(), "aborted.log")


@pytest.mark.parametrize("line", ["ERROR: unknown subckt: x1 qvco", "Error on line 12", "doAnalyses: TRAN: TIMESTEP TOO SMALL",
                                  "run simulation(s) aborted", "Transient op failed"])
def test_every_case_of_a_failure_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.check_log(f"Circuit: x\n{line}\nend\n", "log")


def test_clean_log_and_warnings_pass():
    spice.check_log("Circuit: x\nWarning: singular matrix: check node n1\nNote: source stepping\n", "log",
                    spice.FAILURES)
    with pytest.raises(spice.SimulationError):
        spice.check_log("Warning: singular matrix: check node n1\n", "log", spice.RUN_FAILURES)


def test_truncated_record_fails():
    with pytest.raises(spice.SimulationError, match="short of"):
        spice.read_table(CASES / "truncated.txt", ["v(vtune)", "v(ref)"], stop=1e-9, step=1e-11)


def test_record_reaching_its_end_passes():
    time, waves = spice.read_table(CASES / "truncated.txt", ["v(vtune)", "v(ref)"], stop=3.5e-11, step=1e-11)
    assert time[-1] == pytest.approx(3e-11)
    assert waves["v(ref)"][2] == 0
    with pytest.raises(spice.SimulationError):
        spice.check_end(time, 4.01e-11, 1e-11, "record")


def test_wrong_columns_and_garbage_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_table(CASES / "truncated.txt", ["v(vtune)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-11 nan-ish 2\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(garbled, ["a", "b"])
    with pytest.raises(spice.SimulationError):
        spice.read_table(tmp_path / "missing.txt", ["a", "b"])
    with pytest.raises(spice.SimulationError):
        spice.check_end(np.array([0, np.nan]), 1e-9, 1e-11, "record")


def test_edge_count():
    spice.check_count(17, 16, "reference edges", "record")
    with pytest.raises(spice.SimulationError):
        spice.check_count(15, 16, "reference edges", "record")


def test_run_fails_on_an_aborted_run_that_exits_zero(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text(f"#!/bin/sh\ncat {CASES / 'aborted.log'}\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tmp_path}:" + __import__("os").environ["PATH"])
    deck = tmp_path / "deck.sp"
    deck.write_text("deck\n.end\n")
    with pytest.raises(spice.SimulationError, match="(?i)timestep"):
        spice.run(deck, tmp_path / "deck.log")


# bias nodeset

BIAS_OP_LOG = CASES / "bias_op_tt_seed9.log"


def test_nodeset_takes_the_bias_nodes_and_vmid_alone():
    line = spice.bias_nodeset(BIAS_OP_LOG.read_text())
    words = line.split()
    assert words[0] == ".nodeset"
    values = dict(word[2:].split(")=") for word in words[1:])
    assert float(values["vmid"]) == pytest.approx(0.594382, abs=1e-6)
    assert float(values["xbias.pg"]) == pytest.approx(0.689391, abs=1e-6)
    assert float(values["xbias.xq1.t"]) == pytest.approx(0.013079, abs=1e-6)
    assert len(values) == 27
    assert not any(node.startswith(("ib_", "bias_ok", "n.")) for node in values)


def test_nodeset_from_a_missing_or_garbled_operating_point_fails():
    text = BIAS_OP_LOG.read_text()
    with pytest.raises(spice.SimulationError):
        spice.bias_nodeset("")
    with pytest.raises(spice.SimulationError):
        spice.bias_nodeset(text.replace("vmid = ", "vmod = "))
    with pytest.raises(spice.SimulationError):
        spice.bias_nodeset(text.replace("xbias.pg = 6.8939147367e-01", "xbias.pg = 6.89x9e-01"))
    with pytest.raises(spice.SimulationError):
        spice.bias_nodeset(text[:text.index("xbias.sc = ")])


def test_nodeset_needs_its_count_and_vmid():
    text = "xbias.a = 0.5\nxbias.b = 0.25\nvmid = 0.6\n"
    assert spice.nodeset(text, spice.BIAS_NODES, 3) == ".nodeset v(xbias.a)=0.5 v(xbias.b)=0.25 v(vmid)=0.6"
    with pytest.raises(spice.SimulationError):
        spice.nodeset(text, spice.BIAS_NODES, 4)
    with pytest.raises(spice.SimulationError, match="vmid"):
        spice.nodeset(text.replace("vmid", "vmud"), spice.BIAS_NODES, 2)


def test_bias_part_keeps_the_bias_nodes_alone():
    line = ".nodeset v(dn)=0 v(ib_cp)=0.61 v(xpfd.a)=1.2 v(vmid)=0.6 v(xbias.pg)=0.69"
    assert spice.bias_part(line) == ".nodeset v(ib_cp)=0.61 v(vmid)=0.6 v(xbias.pg)=0.69"
    with pytest.raises(spice.SimulationError):
        spice.bias_part(".nodeset v(dn)=0 v(xpfd.a)=1.2")


CORNER_HEADER = """* corner ss
.lib /kit/cornerMOSlv.lib mos_ss
.lib /kit/cornerRES.lib res_wcs
.lib /kit/cornerCAP.lib cap_wcs
.lib /kit/cornerHBT.lib hbt_wcs
.lib /kit/cornerDIO.lib dio_ss
.temp 105
.param vdd=1.14
"""


def test_crossing_header_moves_temperature_supply_and_passives():
    text = spice.crossing_header(CORNER_HEADER, -40, 1.26, "bcs")
    assert ".temp -40\n" in text and ".param vdd=1.26\n" in text
    for library in ("res", "cap", "hbt"):
        assert f"{library}_bcs" in text and f"{library}_wcs" not in text
    assert "mos_ss" in text and "dio_ss" in text


def test_crossing_header_keeps_the_passives_unless_asked():
    text = spice.crossing_header(CORNER_HEADER, -40, 1.14)
    assert "res_wcs" in text and ".temp -40\n" in text


def test_crossing_header_of_a_broken_corner_fails():
    with pytest.raises(spice.SimulationError):
        spice.crossing_header(CORNER_HEADER.replace(".temp 105\n", ""), -40, 1.14)
    with pytest.raises(spice.SimulationError):
        spice.crossing_header(CORNER_HEADER + ".temp 27\n", -40, 1.14)
    with pytest.raises(spice.SimulationError):
        spice.crossing_header(CORNER_HEADER.replace(".lib /kit/cornerCAP.lib cap_wcs\n", ""), 105, 1.14, "bcs")
