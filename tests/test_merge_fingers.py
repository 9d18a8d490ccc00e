import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged_lines():
    fingers = merge_fingers.schematic_fingers((CASES / "merge_schematic.sp").read_text(), "pair")
    text = (CASES / "merge_extracted.spice").read_text().split("\n", 1)[1]
    return merge_fingers.merge(text, fingers).splitlines()


def test_stripes_of_one_device_become_one():
    lines = [line for line in merged_lines() if "sg13_lv_nmos" in line and "l=0.13u" in line]
    assert len(lines) == 1
    words = dict(word.split("=") for word in lines[0].split()[6:])
    assert words["ng"] == "3" and words["w"] == "6u"
    # X1 lies the other way round, so its source area counts on y and its drain area on t
    assert lines[0].split()[1:4] == ["y", "a", "t"]
    assert words["ad"] == "1.14p" and words["as"] == "1.9p"
    assert words["pd"] == "7.14u" and words["ps"] == "11.14u"


def test_repeated_devices_stay_repeated():
    lines = [line for line in merged_lines() if "l=0.3u" in line]
    assert len(lines) == 2
    assert all("ng=1" in line and "w=2u" in line for line in lines)


def test_other_lines_unchanged():
    lines = merged_lines()
    assert "Cw0 y t 1.2e-16" in lines and "Cw1 a vss 3.4e-16" in lines
    assert lines[-1] == ".ends pair"
    assert sum("sg13_lv" in line for line in lines) == 4


def test_unmatched_stripes_left_as_extracted(capsys):
    fingers = merge_fingers.schematic_fingers((CASES / "merge_schematic.sp").read_text(), "pair")
    text = (CASES / "merge_extracted.spice").read_text().split("\n", 1)[1]
    # a stripe drawn onto the wrong gate net
    text = text.replace("X2 y a t", "X2 y b t")
    lines = merge_fingers.merge(text, fingers).splitlines()
    assert any(line.startswith("X2 y b t") for line in lines)
    assert any(line.startswith("X0 ") and "ng" not in line for line in lines)
    assert "left unmerged" in capsys.readouterr().err


def test_refuses_a_netlist_not_from_magic(tmp_path):
    source = tmp_path / "hand.spice"
    source.write_text("* drawn by hand\n.subckt pair vdd vss a b y\n.ends pair\n")
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_fingers.py"), str(source),
                             str(CASES / "merge_schematic.sp"), "pair", str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_stripe_with_ng_fails():
    fingers = merge_fingers.schematic_fingers((CASES / "merge_schematic.sp").read_text(), "pair")
    text = (CASES / "merge_extracted.spice").read_text().split("\n", 1)[1]
    text = text.replace("X4 vss b t vss sg13_lv_nmos", "X4 vss b t vss sg13_lv_nmos ng=1")
    with pytest.raises(ValueError):
        merge_fingers.merge(text, fingers)


def net_loads(lines):
    """Each net's wiring capacitance and its diffusion area and perimeter, summed over every line."""
    loads = {}

    def add(net, index, value):
        loads.setdefault(net, [0.0, 0.0, 0.0])[index] += value

    for line in lines:
        words = line.split("$")[0].split()
        if words and words[0][:1] in ("C", "c") and len(words) >= 4:
            for net in words[1:3]:
                add(net, 0, merge_fingers.number(words[3]))
        device = merge_fingers.transistor(line) if line[:1] in ("x", "X") else None
        if device:
            add(device["drain"], 1, merge_fingers.number(device["values"]["ad"]))
            add(device["source"], 1, merge_fingers.number(device["values"]["as"]))
            add(device["drain"], 2, merge_fingers.number(device["values"]["pd"]))
            add(device["source"], 2, merge_fingers.number(device["values"]["ps"]))
    return loads


def test_each_net_keeps_its_capacitance():
    before = net_loads((CASES / "merge_extracted.spice").read_text().splitlines())
    after = net_loads(merged_lines())
    assert before.keys() == after.keys()
    for net, (wiring, area, perimeter) in before.items():
        assert after[net][0] == pytest.approx(wiring, rel=1e-9, abs=1e-21), net
        assert after[net][1] == pytest.approx(area, rel=1e-5, abs=1e-18), net
        assert after[net][2] == pytest.approx(perimeter, rel=1e-5, abs=1e-12), net
