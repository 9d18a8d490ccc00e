import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loopdeck  # noqa: E402
from lib.loop_measure import cmim_density  # noqa: E402

NETLIST = """.subckt mmd vdd vss inp inn p0 p1 p2 p3 p4 fdiv rst_n en vbias
.ends
.subckt mmd_dummy vss vdd inp inn
+ vbias en w=2u
.ends
"""


def test_mmd_instances_follow_the_port_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    lines = loopdeck.mmd_lines(netlist, {"mmd": "vdd_mmd", "dummy": "vdd_dummy"}).splitlines()
    assert lines[0] == "xmmd vdd_mmd 0 di_p di_n p0 p1 p2 p3 p4 fdiv mmd_rstn div_en ib_mmd mmd"
    assert lines[1] == "xdummy 0 vdd_dummy dq_p dq_n ib_dmy div_en mmd_dummy"


def test_unknown_port_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST.replace("rst_n en vbias", "rst_n en vbias test_mode"))
    with pytest.raises(RuntimeError):
        loopdeck.mmd_lines(netlist, loopdeck.SHARED_SUPPLY)
    netlist.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(RuntimeError):
        loopdeck.mmd_lines(netlist, loopdeck.SHARED_SUPPLY)


def test_own_supplies_reach_every_instance(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    text = loopdeck.oscillator(netlist, loopdeck.OWN_SUPPLY)
    for instance, block in (("xqvco", "qvco"), ("xdivi", "divi"), ("xdivq", "divq"), ("xbufi", "bufi"),
                            ("xbufq", "bufq"), ("xmmd", "mmd")):
        line = next(row for row in text.splitlines() if row.startswith(instance + " "))
        assert line.split()[1] == f"vdd_{block}"
    sources = loopdeck.supply_sources(loopdeck.OWN_SUPPLY).splitlines()
    assert len(sources) == len(loopdeck.BLOCKS)
    assert loopdeck.supply_sources(loopdeck.SHARED_SUPPLY) == ""


HEADER = """* {name}
.lib /kit/models/cornerMOSlv.lib mos_{mos}
.lib /kit/models/cornerCAP.lib {cap}
.temp 27
"""


def test_cmim_density_by_corner():
    assert cmim_density(HEADER.format(name="tt", mos="tt", cap="cap_typ")) == pytest.approx(1.5e-15)
    assert cmim_density(HEADER.format(name="ss", mos="ss", cap="cap_wcs")) == pytest.approx(1.65e-15)
    assert cmim_density(HEADER.format(name="ff", mos="ff", cap="cap_bcs")) == pytest.approx(1.35e-15)


def test_cmim_density_fails_without_one_corner():
    with pytest.raises(ValueError):
        cmim_density("* no capacitor library\n.temp 27\n")
    with pytest.raises(ValueError):
        cmim_density(HEADER.format(name="x", mos="tt", cap="cap_nokit"))
    twice = HEADER.format(name="x", mos="tt", cap="cap_typ") + ".lib /kit/models/cornerCAP.lib cap_wcs\n"
    with pytest.raises(ValueError):
        cmim_density(twice)


def test_varactor_sized_at_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.format(name="ss", mos="ss", cap="cap_wcs"))
    words = loopdeck.vtune_varactor(0.67e-12, header).split()
    side = float(words[-1].removeprefix("l=").removesuffix("u"))
    assert 1.65e-15 * side ** 2 + 160e-18 * side == pytest.approx(0.67e-12, rel=1e-3)
