import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("power_bench", ROOT / "benches" / "power.py")
power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(power)

from lib.spice import SimulationError  # noqa: E402

T_REF = 1 / 160e6
OFFSET = 3 / 16 * T_REF


def test_lock_phases_in_lock():
    ref = np.arange(8) * T_REF
    lags = OFFSET + np.array([0.1, -0.2, 0.3, 0.0, -0.1, 0.2, 0.1, 0.0]) * 1e-9
    fdiv = ref + lags
    found = power.lock_phases(ref, fdiv, 2 * T_REF - 0.5e-9, 6 * T_REF - 0.5e-9, OFFSET)
    assert found == pytest.approx(lags[2:6])


def test_lock_phases_out_of_lock_fails():
    ref = np.arange(8) * T_REF
    fdiv = ref + OFFSET + np.array([0, 0, 0, 1.0, 0, 0, 0, 0]) * 1e-9
    with pytest.raises(SimulationError):
        power.lock_phases(ref, fdiv, 2 * T_REF - 0.5e-9, 6 * T_REF - 0.5e-9, OFFSET)
    # early as well as late
    fdiv = ref + OFFSET - np.array([0, 0, 0, 0, 0, 1.0, 0, 0]) * 1e-9
    with pytest.raises(SimulationError):
        power.lock_phases(ref, fdiv, 2 * T_REF - 0.5e-9, 6 * T_REF - 0.5e-9, OFFSET)


def test_lock_phases_fails_on_missing_edges():
    ref = np.arange(8) * T_REF
    fdiv = ref[:4] + OFFSET
    with pytest.raises(SimulationError):
        power.lock_phases(ref, fdiv, 2 * T_REF - 0.5e-9, 6 * T_REF - 0.5e-9, OFFSET)
    with pytest.raises(SimulationError):
        power.lock_phases(ref[:4], ref[:4] + OFFSET, 2 * T_REF - 0.5e-9, 6 * T_REF - 0.5e-9, OFFSET)


def test_block_powers_sum_every_block():
    time = np.linspace(0, 4 * T_REF, 4001)
    # each block draws (index + 1) mA at 1.2 V, the pump only a quarter of each cycle
    currents = {block: np.full(time.size, -(index + 1) * 1e-3) for index, block in enumerate(power.NAMES)}
    currents["cp"] = np.where((time % T_REF) < T_REF / 4, -8e-3, 0.0)
    powers, total = power.block_powers(time, currents, 1.2, 0, 4 * T_REF)
    assert powers["qvco"] == pytest.approx(1.2)
    assert powers["logic"] == pytest.approx(12 * 1.2)
    assert powers["cp"] == pytest.approx(2.4, rel=1e-2)
    expected = sum((index + 1) * 1.2 for index, block in enumerate(power.NAMES) if block != "cp") + 2.4
    assert total == pytest.approx(expected, rel=1e-3)


def test_block_powers_need_every_block():
    time = np.linspace(0, T_REF, 11)
    currents = {block: np.full(time.size, -1e-3) for block in power.NAMES if block != "bias"}
    with pytest.raises(KeyError):
        power.block_powers(time, currents, 1.2, 0, T_REF)


def test_every_block_has_its_own_source():
    assert set(power.NAMES) == set(power.deck.BLOCKS)
    assert len(set(power.deck.OWN_SUPPLY.values())) == len(power.deck.BLOCKS)
    assert "vdd" not in power.deck.OWN_SUPPLY.values()


def test_loop_bench_fits_can_run_in_worker_processes():
    import pickle

    loop = power.loop_bench()
    assert pickle.loads(pickle.dumps(loop.bank_fit)) is loop.bank_fit
