import importlib.util
from pathlib import Path

import numpy as np
import pytest

from lib import spice

# loaded from its path, because benches/ on sys.path would hide the model package behind benches/model.py
ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("droop_bench", ROOT / "benches" / "droop.py")
droop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(droop)

HEADER = """* tt
.lib /kit/cornerMOSlv.lib mos_tt
.option seed=1
.temp 27
.param vdd=1.2
"""

LF = """.subckt lf vdd vss cpout vtune hold cal vmid vt_low vt_high ibias
xka da c1b ks ks sg13_hv_pmos w=20u l=1u
xkb db vss ks ks sg13_hv_pmos w=20u l=1u
xkda da da vss vss sg13_lv_nmos w=16u l=8u
.ends lf
"""


def held_record(slope, offset, leak, stop=droop.STOP):
    # c1 falls or rises at slope (V/s) from the start of the hold, c1b sits offset above swm
    time = np.linspace(0.0, stop, 4001)
    start = droop.HOLD_START + droop.ENTRY_SETTLE
    c1 = 0.6 + slope * np.clip(time - start, 0.0, None)
    waves = {"c1b": np.full_like(time, offset), "swm": np.zeros_like(time),
             "iswitch": np.full_like(time, leak)}
    waves["c1t"] = c1 + waves["c1b"]
    return time, waves


def test_held_figures_known_answer():
    # 2.5 mV/ms over the 1 ms hold, 15 mV across the outer switch, 0.3 nA through it
    figures = droop.held_figures(*held_record(-2.5, 15e-3, 0.3e-9), droop.STOP)
    assert figures["droop_mv"] == pytest.approx(-2.5, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(15.0, rel=1e-6)
    assert figures["switch_na"] == pytest.approx(0.3, rel=1e-6)
    assert figures["seconds"] == pytest.approx(droop.HOLD_TIME)


def test_held_figures_short_record():
    # a short run measures up to 1 us before its end, so the slope still reads as a change
    figures = droop.held_figures(*held_record(4.0, -15e-3, 0.1e-9, droop.SHORT_STOP), droop.SHORT_STOP)
    assert figures["seconds"] == pytest.approx(droop.SHORT_STOP - 1e-6 - droop.HOLD_START - droop.ENTRY_SETTLE)
    assert figures["droop_mv"] == pytest.approx(4.0 * figures["seconds"] * 1e3, rel=1e-3)
    assert figures["offset_mv"] == pytest.approx(-15.0, rel=1e-6)


def test_held_figures_rejects_a_record_without_the_hold():
    time, waves = held_record(1.0, 15e-3, 0.1e-9)
    early = time < droop.HOLD_START + droop.ENTRY_SETTLE
    with pytest.raises(spice.SimulationError):
        droop.held_figures(time[early], {name: wave[early] for name, wave in waves.items()}, droop.STOP)


def test_worst_droop_by_magnitude_in_both_orders():
    positive, negative = {"droop_mv": 1.7}, {"droop_mv": -2.7}
    assert droop.worst_droop({"pos": positive, "neg": negative}) is negative
    assert droop.worst_droop({"neg": negative, "pos": positive}) is negative
    larger = {"droop_mv": 3.1}
    assert droop.worst_droop({"pos": larger, "neg": negative}) is larger
    with pytest.raises(KeyError):
        droop.worst_droop({"pos": positive})


def test_hot_header_replaces_temperature_and_supply():
    text = droop.hot_header(HEADER)
    assert ".temp 105" in text and ".temp 27" not in text
    assert ".param vdd=1.14" in text and "vdd=1.2" not in text
    with pytest.raises(spice.SimulationError):
        droop.hot_header(HEADER.replace(".temp 27\n", ""))
    with pytest.raises(spice.SimulationError):
        droop.hot_header(HEADER + ".temp 85\n")


def test_keeper_copy_brings_out_the_reference():
    copy = droop.keeper_copy("* cells\n" + LF)
    assert ".subckt lf_offset vdd vss cpout vtune hold cal vmid vt_low vt_high ibias keeper_ref" in copy
    assert "xkb db keeper_ref ks ks sg13_hv_pmos" in copy
    assert "xka da c1b ks ks sg13_hv_pmos" in copy
    assert copy.rstrip().endswith(".ends lf_offset")


def test_keeper_copy_rejects_a_changed_filter():
    with pytest.raises(spice.SimulationError):
        droop.keeper_copy(LF.replace("xkb db vss", "xkb db vmid"))
    with pytest.raises(spice.SimulationError):
        droop.keeper_copy(LF.replace("ibias\n", "ibias extra\n", 1))
    with pytest.raises(spice.SimulationError):
        droop.keeper_copy("* no filter here\n")
