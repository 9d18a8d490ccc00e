import importlib.util
from pathlib import Path

import pytest

from lib import spice

# loaded from its path, because benches/ on sys.path would hide the model package behind benches/model.py
ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("pfd_bench", ROOT / "benches" / "pfd.py")
pfd = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pfd)


def batch_log(values):
    # measures as ngspice prints them in batch mode, a trigger-target one with its times
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    for index, name in enumerate(pfd.FIGURES):
        value = values.get(name, 1e-9 * (index + 1))
        if name == "up_lag":
            lines.append(f"{name:<20}=  {value:.6e} targ=  1.106860e-08 trig=  9.647005e-09")
        else:
            lines.append(f"{name:<20}=  {value:.6e}")
    return "\n".join(lines + ["", "Total analysis time (seconds) = 45.9"]) + "\n"


def test_figures_known_answer_in_deck_order():
    text = batch_log({"reset_pulse_ps": 443.369, "window_errors": 0.0, "disabled_pulses": 3.71928e-4,
                      "up_lag": 1.421591e-9, "win_dn_threshold_ns": 0.529794})
    values = pfd.figures(text, "log")
    assert list(values) == pfd.FIGURES
    assert values["reset_pulse_ps"] == pytest.approx(443.369)
    assert values["window_errors"] == 0.0
    assert values["disabled_pulses"] == pytest.approx(3.71928e-4)
    assert values["up_lag"] == pytest.approx(1.421591e-9)
    assert values["win_dn_threshold_ns"] == pytest.approx(0.529794)


def test_every_row_figure_is_measured():
    for name in ("reset_pulse_ps", "window_errors", "disabled_pulses", "win_up_threshold_ns", "win_dn_threshold_ns"):
        assert name in pfd.FIGURES
    assert len(pfd.FIGURES) == len(set(pfd.FIGURES)) == 44


def test_a_missing_or_failed_figure_fails():
    text = batch_log({"window_errors": 1.0, "reset_pulse_ps": 300.0})
    with pytest.raises(spice.SimulationError, match="window_errors"):
        pfd.figures(text.replace("window_errors", "window_error_"), "log")
    with pytest.raises(spice.SimulationError, match="failed"):
        pfd.figures(text.replace("window_errors       =  1.000000e+00", "window_errors       =   failed"), "log")
    with pytest.raises(spice.SimulationError):
        pfd.figures(text.replace("reset_pulse_ps      =  3.000000e+02", "reset_pulse_ps      =  3.0x0e+02"), "log")
    with pytest.raises(spice.SimulationError):
        pfd.figures(text[:text.index("disabled_pulses")], "log")
    with pytest.raises(spice.SimulationError):
        pfd.figures("", "log")


def test_a_failed_measure_fails_the_run():
    # ngspice prints this and still exits 0
    text = ("Error: measure  up_lag  trig(TRIG) : out of interval\n"
            " .meas tran up_lag trig v(up) val=0.6 rise=1 failed!\n" + batch_log({}))
    with pytest.raises(spice.SimulationError, match="measure"):
        spice.check_log(text, "log")


def test_deck_takes_header_and_nodeset():
    text = pfd.deck_text(".include header.spice\n.include cells.spice", ".nodeset v(xbias.pg)=0.69 v(vmid)=0.6")
    assert ".include header.spice" in text and ".include cells.spice" in text
    assert ".nodeset v(xbias.pg)=0.69 v(vmid)=0.6" in text
    assert "$" not in text
    assert text.count(".meas tran") == 44
    assert text.rstrip().endswith(".end")


def test_fast_passives_case_runs_at_the_ss_corner_alone():
    corner = spice.Corner("h", "n", Path("."), 1.14, 105.0, "ss", None)
    assert pfd.fast_passives(corner)
    assert not pfd.fast_passives(spice.Corner("h", "n", Path("."), 1.14, -40.0, "ss", None))
    assert not pfd.fast_passives(spice.Corner("h", "n", Path("."), 1.2, 27.0, "tt", None))
    assert not pfd.fast_passives(spice.Corner("h", "n", Path("."), 1.14, 105.0, "ff", None))
