"""Reference spur from the ripple on vtune and the oscillator's local gain."""

import math

import numpy as np

POINTS_PER_CYCLE = 256


class SpurError(ValueError):
    pass


def ripple_amplitude(time, wave, frequency, cycles, end=None):
    """Peak amplitude of the component at frequency over the last whole cycles before end.

    A straight line is fitted and taken out first, so a slow drift of the held level does not leak into the bin.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise SpurError("time and wave must be one-dimensional and of the same length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise SpurError("the record holds a value that is not a number")
    if not np.all(np.diff(time) > 0):
        raise SpurError("time does not rise monotonically")
    if frequency <= 0 or cycles < 2 or int(cycles) != cycles:
        raise SpurError(f"need a positive frequency and a whole number of at least 2 cycles, not {cycles}")
    end = time[-1] if end is None else end
    start = end - cycles / frequency
    if start < time[0] or end > time[-1]:
        raise SpurError(f"the record spans {time[0]:.4e} to {time[-1]:.4e} s, not {start:.4e} to {end:.4e} s")
    count = int(cycles) * POINTS_PER_CYCLE
    grid = start + np.arange(count) / (POINTS_PER_CYCLE * frequency)
    samples = np.interp(grid, time, wave)
    slope, offset = np.polyfit(grid - start, samples, 1)
    samples = samples - (offset + slope * (grid - start))
    phasor = np.sum(samples * np.exp(-2j * math.pi * frequency * (grid - start))) * 2 / count
    return float(abs(phasor))


def local_gain(f_low, f_high, v_low, v_high):
    """Slope of frequency against vtune between two points, in Hz/V."""
    if not all(math.isfinite(x) for x in (f_low, f_high, v_low, v_high)):
        raise SpurError("a gain point is not a number")
    if v_high <= v_low:
        raise SpurError(f"the gain points {v_low} V and {v_high} V are not in rising order")
    gain = (f_high - f_low) / (v_high - v_low)
    if gain <= 0:
        raise SpurError(f"frequency falls with vtune ({gain / 1e6:.1f} MHz/V)")
    return gain


def sideband_dbc(gain, amplitude, reference):
    """Narrowband FM sideband of a sine of amplitude (V) on vtune at the reference frequency."""
    if not (gain > 0 and amplitude > 0 and reference > 0):
        raise SpurError(f"gain {gain}, amplitude {amplitude} and reference {reference} must all be positive")
    return 20 * math.log10(gain * amplitude / (2 * reference))


def worst(levels):
    """The level with the highest spur, as (key, dBc)."""
    if not levels:
        raise SpurError("no levels to compare")
    values = list(levels.items())
    if not all(math.isfinite(value) for _, value in values):
        raise SpurError("a level's spur is not a number")
    return max(values, key=lambda item: item[1])


def charge_slope(first, second):
    """Change of net charge per cycle with the divider's lag between two (lag, charge) points, in C/s."""
    (x0, y0), (x1, y1) = first, second
    if not all(math.isfinite(v) for v in (x0, y0, x1, y1)) or x0 == x1:
        raise SpurError(f"the charge points {first} and {second} give no slope")
    slope = (y1 - y0) / (x1 - x0)
    if slope <= 0:
        raise SpurError(f"the net charge does not rise with the divider's lag ({slope:.3e} C/s)")
    return slope


def sidebands(time, wave, gain, reference, cycles, harmonics, end=None):
    """FM sideband of each harmonic of the reference on vtune, as (frequency, dBc) from 1 to harmonics."""
    if harmonics < 1 or int(harmonics) != harmonics:
        raise SpurError(f"need a whole number of harmonics, not {harmonics}")
    lines = []
    for order in range(1, int(harmonics) + 1):
        frequency = order * reference
        amplitude = ripple_amplitude(time, wave, frequency, order * cycles, end)
        lines.append((frequency, sideband_dbc(gain, amplitude, frequency)))
    return lines
