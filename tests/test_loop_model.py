import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
spec = importlib.util.spec_from_file_location("loop_run", ROOT / "benches" / "loop" / "run.py")
loop_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop_run)

from model.params import Params  # noqa: E402

VTUNE = [0.35, 0.475, 0.6, 0.725, 0.85]
FIT = {"points_hz": [5.190e9, 5.215e9, 5.236e9], "mmd_delay": 288e-12, "vtune_cap": 0.743e-12}


def straight_params():
    table = [[5.4e9 - 50e6 * band + 200e6 * (v - 0.6) for v in VTUNE] for band in range(8)]
    return Params(tuning_vtune=VTUNE, tuning_hz=table)


def test_unmeasured_band_takes_the_loop_fit():
    params = loop_run.with_loop_fit(straight_params(), 4, FIT, measured_bands=[3])
    curve = np.polyfit([0.5, 0.6, 0.7], FIT["points_hz"], 2)
    assert params.tuning_hz[4] == pytest.approx([np.polyval(curve, v) for v in VTUNE])
    assert params.tuning_hz[3] == straight_params().tuning_hz[3]
    assert params.mmd_delay == pytest.approx(288e-12)
    assert params.c_varactor == pytest.approx(0.743e-12)


def test_measured_band_is_kept():
    params = loop_run.with_loop_fit(straight_params(), 3, FIT, measured_bands=[3])
    assert params.tuning_hz[3] == straight_params().tuning_hz[3]
    assert params.tuning_hz[4] == straight_params().tuning_hz[4]
