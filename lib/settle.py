"""Settled oscillator runs: the tank swing of a measured window, and longer runs until it settles."""

from dataclasses import dataclass

import numpy as np

from lib.measure import crossings

# div2 is shown to divide from 0.4 V of differential tank swing (peak)
SWING_FLOOR_V = 0.4
SWING_CHANGE = 0.02
# longest settling length tried, in cycles at 5.25 GHz (38 ns). a run from either kick took about 20 ns
# to settle at ss, so the cap allows twice the slowest start seen at a corner before the run fails
SETTLE_CAP_CYCLES = 200


@dataclass(frozen=True)
class Swing:
    volts: float
    change: float
    side: str
    cycles: int

    @property
    def settled(self):
        return self.volts >= SWING_FLOOR_V and abs(self.change) < SWING_CHANGE

    @property
    def steady(self):
        return abs(self.change) < SWING_CHANGE

    def describe(self):
        return f"{self.volts:.4f} V on {self.side}, changing {self.change * 100:+.2f}% across {self.cycles} cycles"


def _record(values, name, size=None):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < 3:
        raise ValueError(f"{name} needs at least 3 values in one dimension, has shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not a number")
    if size is not None and array.size != size:
        raise ValueError(f"{name} has {array.size} samples against {size} time points")
    return array


def _vertex(t, v, index):
    # parabola through the extreme sample and its neighbours, so 50 steps a cycle read the peak exactly
    if index == 0 or index == v.size - 1:
        return v[index]
    times, values = t[index - 1:index + 2] - t[index], v[index - 1:index + 2]
    curve = np.polyfit(times, values, 2)
    if curve[0] == 0:
        return v[index]
    top = -curve[1] / (2 * curve[0])
    if not times[0] <= top <= times[2]:
        return v[index]
    return float(np.polyval(curve, top))


def cycle_amplitudes(t, v):
    """Mid times and peak amplitudes (half the peak-to-peak) of each whole cycle between rising zero crossings."""
    t = _record(t, "time")
    v = _record(v, "signal", t.size)
    edges = crossings(t, v, 0.0, "rise")
    middles, amplitudes = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = np.flatnonzero((t >= start) & (t <= stop))
        if inside.size < 4:
            raise ValueError(f"a cycle from {start:.4g} s holds {inside.size} samples, too few for its peaks")
        high = _vertex(t, v, inside[np.argmax(v[inside])])
        low = _vertex(t, v, inside[np.argmin(v[inside])])
        middles.append((start + stop) / 2)
        amplitudes.append((high - low) / 2)
    return np.array(middles), np.array(amplitudes)


def window_swing(t, v_i, v_q, start, stop, step, least=4):
    """Swing of the smaller side of a differential I and Q record over the window from start to stop.

    The swing is the mean peak amplitude of the window's whole cycles, and its change is the slope of a line
    through the cycle amplitudes over the window's length, as a share of the swing. The side with the larger
    change sets the change. A record that does not cover the window within one step, or holds fewer than least
    whole cycles on a side, fails.
    """
    t = _record(t, "time")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time does not rise")
    if not (np.isfinite(start) and np.isfinite(stop) and stop > start and step > 0):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s with step {step:.4g} s is not a window")
    if t[0] > start or t[-1] < stop - step:
        raise ValueError(f"the record runs {t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns, "
                         f"short of the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    window = t >= start
    sides = {}
    for side, v in (("I", v_i), ("Q", v_q)):
        v = _record(v, f"{side} signal", t.size)
        middles, amplitudes = cycle_amplitudes(t[window], v[window])
        if amplitudes.size < max(least, 3):
            raise ValueError(f"the {side} side has {amplitudes.size} whole cycles in the window, "
                             f"needs at least {max(least, 3)}")
        mean = float(np.mean(amplitudes))
        slope = np.polyfit(middles - middles.mean(), amplitudes, 1)[0]
        sides[side] = (mean, float(slope * (stop - start) / mean), amplitudes.size)
    side = min(sides, key=lambda name: sides[name][0])
    change = max((value[1] for value in sides.values()), key=abs)
    return Swing(sides[side][0], change, side, sides[side][2])


def lengths(first, cap=SETTLE_CAP_CYCLES):
    """Settling lengths in cycles: first, doubled each time, the last one at the cap."""
    if not 0 < first <= cap:
        raise ValueError(f"a first settling length of {first} cycles is not within 1 to {cap}")
    length = first
    while length < cap:
        yield length
        length *= 2
    yield cap


def until_settled(attempt, first, cap=SETTLE_CAP_CYCLES):
    """Runs attempt(cycles), which returns (result, swing, leading), at longer settling lengths until the swing
    settles, where leading says that the run already ends in its wanted mode.

    A swing that holds steady below the floor ends the search at once, because more settling will not raise it,
    and so does a swing below the floor that falls in the wanted mode, with no change of mode left to come.
    Returns the last result and swing, its settling length and the number of runs.
    """
    for tries, cycles in enumerate(lengths(first, cap), 1):
        result, swing, leading = attempt(cycles)
        falling = leading and swing.volts < SWING_FLOOR_V and swing.change < 0
        if swing.steady or falling:
            break
    return result, swing, cycles, tries
