#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lib.measure import crossings  # noqa: E402
from lib.spice import SimulationError, read_table  # noqa: E402

# stop times and steps of the two transients in benches/bias_start.sp
RAMPS = {"fast": (40e-6, 20e-9), "slow": (140e-6, 100e-9)}

COLUMNS = ["vdd", "vmid", "ok", "kick", "irsample"] + [f"ib{k}" for k in range(1, 10)]

# the filter's r1 is 30.5 kohm of rppd at 20 ua, as in the bias bench's current row
TARGET_PRODUCT = 20e-6 * 30.5e3

SETTLE_WINDOW = 10e-6
SETTLED_PCT = 0.1
SETTLED_VMID_MV = 0.5
RELEASED_FRACTION = 0.05
OK_FRACTION = 0.9
# both ramps drive the same instance to the same supply, so one state gives equal figures to the
# solver's tolerance; the second state seen in an operating point carried 5% more current
SPREAD_PCT = 0.5
SPREAD_VMID_MV = 1.0
START_BAND_PCT = 1.0


class Ramp:
    """End state of one supply ramp, read from its record."""

    def __init__(self, time, columns):
        self.time = np.asarray(time, dtype=float)
        for name in COLUMNS:
            values = np.asarray(columns[name], dtype=float)
            if values.shape != self.time.shape or not np.all(np.isfinite(values)):
                raise SimulationError(f"{name} is missing samples or holds a value that is not a number")
            setattr(self, name, values)
        self.current = np.mean([getattr(self, f"ib{k}") for k in range(1, 10)], axis=0)
        if self.current[-1] <= 0 or -self.irsample[-1] <= 0:
            raise SimulationError("the output current or the rppd sample current is not positive at the end")

    def at(self, values, before=0.0):
        return float(np.interp(self.time[-1] - before, self.time, values))

    @property
    def supply(self):
        return self.vdd[-1]

    @property
    def current_pct(self):
        return 100 * (self.current[-1] / -self.irsample[-1] / TARGET_PRODUCT - 1)

    @property
    def vmid_mv(self):
        return 1e3 * (self.vmid[-1] - self.supply / 2)

    @property
    def drift_pct(self):
        return 100 * (self.current[-1] / self.at(self.current, SETTLE_WINDOW) - 1)

    @property
    def vmid_drift_mv(self):
        return 1e3 * (self.vmid[-1] - self.at(self.vmid, SETTLE_WINDOW))

    @property
    def kick_fraction(self):
        return self.kick[-1] / self.supply

    @property
    def ok_fraction(self):
        return self.ok[-1] / self.supply

    def errors(self):
        found = []
        if self.kick_fraction > RELEASED_FRACTION:
            found.append(f"start-up still on, its gate at {self.kick_fraction:.3f} of vdd")
        if self.ok_fraction < OK_FRACTION:
            found.append(f"bias_ok at {self.ok_fraction:.3f} of vdd")
        if abs(self.drift_pct) > SETTLED_PCT:
            found.append(f"current still moving, {self.drift_pct:.3f}% in the last {SETTLE_WINDOW * 1e6:g} us")
        if abs(self.vmid_drift_mv) > SETTLED_VMID_MV:
            found.append(f"vmid still moving, {self.vmid_drift_mv:.3f} mV in the last {SETTLE_WINDOW * 1e6:g} us")
        return found

    def start_us(self):
        # last time the current lay outside the band around its end value
        outside = np.flatnonzero(np.abs(self.current / self.current[-1] - 1) > START_BAND_PCT / 100)
        if outside.size == 0:
            return 0.0
        return float(self.time[outside[-1] + 1]) * 1e6

    def ok_us(self):
        rises = crossings(self.time, self.ok, self.supply / 2, "rise")
        return float(rises[-1]) * 1e6 if rises.size else None


def worst(values):
    """The value of largest magnitude, its sign kept."""
    values = list(values)
    if not values:
        raise SimulationError("no values to judge")
    return max(values, key=abs)


def figures(fast, slow):
    ramps = {"fast": fast, "slow": slow}
    problems = {name: ramp.errors() for name, ramp in ramps.items()}
    spread_pct = 100 * (fast.current[-1] / slow.current[-1] - 1)
    spread_vmid_mv = 1e3 * (fast.vmid[-1] - slow.vmid[-1])
    if abs(spread_pct) > SPREAD_PCT or abs(spread_vmid_mv) > SPREAD_VMID_MV:
        problems["both"] = [f"the ramps end {spread_pct:.3f}% and {spread_vmid_mv:.3f} mV apart"]
    # a ramp whose bias_ok stays low is already counted in state_errors
    leads = [ramp.start_us() - ramp.ok_us() for ramp in ramps.values() if ramp.ok_us() is not None]
    if not leads:
        raise SimulationError("bias_ok rises through half the supply in neither ramp")
    return {
        "start_current_pct": worst(ramp.current_pct for ramp in ramps.values()),
        "start_vmid_mv": worst(ramp.vmid_mv for ramp in ramps.values()),
        "state_errors": sum(1 for found in problems.values() if found),
        "ramp_spread_pct": spread_pct,
        "ramp_spread_vmid_mv": spread_vmid_mv,
        "kick_end_fraction": max(ramp.kick_fraction for ramp in ramps.values()),
        "start_fast_us": fast.start_us(),
        "start_slow_us": slow.start_us(),
        "start_peak_ua": max(float(ramp.current.max()) for ramp in ramps.values()) * 1e6,
        # how long bias_ok is high before the current has settled
        "ok_lead_us": max(leads),
    }, problems


def read_ramp(folder, name):
    stop, step = RAMPS[name]
    time, columns = read_table(Path(folder) / f"ramp_{name}.txt", COLUMNS, stop, step)
    return Ramp(time, columns)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set")
    values, problems = figures(read_ramp(folder, "fast"), read_ramp(folder, "slow"))
    for name, found in problems.items():
        for problem in found:
            print(f"{name}: {problem}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except SimulationError as failure:
        print(f"bias_start: {failure}", file=sys.stderr)
        sys.exit(1)
