import numpy as np


def _series(values, name, minimum=1, increasing=False, repeats=False):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinity")
    if increasing and np.any(np.diff(array) < 0 if repeats else np.diff(array) <= 0):
        raise ValueError(f"{name} is not increasing")
    return array


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, linearly interpolated between samples.

    A sample exactly on the level counts once, on the side it is reached from.
    Repeated time points, which a simulator can write at a breakpoint, are
    accepted. An empty array means the waveform never crossed, which callers
    must treat as a failed measurement.
    """
    t = _series(t, "t", minimum=2, increasing=True, repeats=True)
    v = _series(v, "v", minimum=2)
    if t.size != v.size:
        raise ValueError(f"t has {t.size} samples and v has {v.size}")
    if not np.isfinite(level):
        raise ValueError("level must be finite")

    before, after = v[:-1], v[1:]
    if edge == "rise":
        index = np.flatnonzero((before < level) & (after >= level))
    elif edge == "fall":
        index = np.flatnonzero((before > level) & (after <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")

    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency_from_crossings(times):
    """Mean frequency over the whole cycles from the first to the last crossing."""
    times = _series(times, "crossing times", minimum=2, increasing=True)
    return (times.size - 1) / (times[-1] - times[0])


def _cycle_phases(lead_edges, lag_edges):
    lead = _series(lead_edges, "leading edges", minimum=2, increasing=True)
    lag = _series(lag_edges, "lagging edges", minimum=1, increasing=True)

    # first lagging edge at or after each leading edge
    follower = np.searchsorted(lag, lead[:-1], side="left")
    inside = follower < lag.size
    start, stop = lead[:-1][inside], lead[1:][inside]
    delay = lag[follower[inside]] - start
    inside_cycle = delay < stop - start
    if not np.any(inside_cycle):
        raise ValueError("no lagging edge falls inside any cycle of the leading signal")

    turn = delay[inside_cycle] / (stop - start)[inside_cycle]
    return np.angle(np.exp(2j * np.pi * turn), deg=True)


def phase_lead_deg(lead_edges, lag_edges, cycles=None):
    """Phase by which the first signal leads the second, in degrees in (-180, 180].

    Each cycle of the first signal is paired with the next edge of the second,
    and the per-cycle phases are averaged as unit vectors, so a result near
    180 degrees does not average to zero. cycles keeps only the last complete
    cycles. Q rising a quarter period after I gives +90.
    """
    phases = _cycle_phases(lead_edges, lag_edges)
    if cycles is not None:
        if cycles < 1:
            raise ValueError("cycles must be at least 1")
        if phases.size < cycles:
            raise ValueError(f"only {phases.size} complete cycles, {cycles} asked")
        phases = phases[-cycles:]
    mean = np.angle(np.mean(np.exp(1j * np.radians(phases))), deg=True)
    return 180.0 if mean == -180.0 else float(mean)


def quadrature_mode(i_edges, q_edges, tolerance_deg=30.0, cycles=None):
    """+1 when I leads Q by 90 degrees, -1 when Q leads I, 0 for anything else.

    Every per-cycle phase in the window must lie within tolerance_deg of the
    same quadrature point. Two cores that are not locked to each other drift
    through every phase and give 0.
    """
    phases = _cycle_phases(i_edges, q_edges)
    if cycles is not None:
        if cycles < 1:
            raise ValueError("cycles must be at least 1")
        if phases.size < cycles:
            raise ValueError(f"only {phases.size} complete cycles, {cycles} asked")
        phases = phases[-cycles:]
    if np.all(np.abs(phases - 90.0) <= tolerance_deg):
        return 1
    if np.all(np.abs(phases + 90.0) <= tolerance_deg):
        return -1
    return 0


def cycle_lengths(input_edges, output_edges):
    """Whole input cycles between successive output edges of a divider.

    The input edges must span every output edge, because a count cut short
    at either end of the record would read as a wrong modulus.
    """
    inputs = _series(input_edges, "input edges", minimum=2, increasing=True)
    outputs = _series(output_edges, "output edges", minimum=2, increasing=True)
    if outputs[0] < inputs[0] or outputs[-1] > inputs[-1]:
        raise ValueError("input edges do not span the output edges")

    index = np.searchsorted(inputs, outputs, side="left")
    return np.diff(index).astype(int)


def count_errors(lengths, expected):
    """Number of cycles whose length differs from the expected modulus.

    expected is one modulus for every cycle or one modulus per cycle.
    """
    lengths = _series(lengths, "lengths")
    expected = np.asarray(expected, dtype=float)
    if expected.ndim == 0:
        expected = np.full(lengths.size, float(expected))
    expected = _series(expected, "expected")
    if expected.size != lengths.size:
        raise ValueError(f"{lengths.size} lengths against {expected.size} expected moduli")
    if np.any(lengths != np.round(lengths)):
        raise ValueError("lengths must be whole cycles")
    return int(np.count_nonzero(lengths != expected))


def release_errors(phases, excess):
    """Releases from reset whose first division misses the best one-step staircase over release phase.

    phases gives where each asynchronous release falls in its input cycle (0 to 1), and excess the
    whole input cycles from release to the first output edge less the word presented. A correct
    divider starts on one of two input edges, so its excess is some K below one release phase and
    K + 1 above it. Returns the fewest releases off such a staircase, and its K.
    """
    phases = _series(phases, "phases")
    excess = _series(excess, "excess")
    if phases.size != excess.size:
        raise ValueError(f"{phases.size} phases against {excess.size} excess counts")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in [0, 1)")
    if np.any(excess != np.round(excess)):
        raise ValueError("excess must be whole cycles")

    ordered = excess[np.argsort(phases, kind="stable")]
    steps = np.arange(ordered.size)
    best = None
    for latency in sorted(set(ordered) | set(ordered - 1), reverse=True):
        for split in range(ordered.size, -1, -1):
            wrong = int(np.count_nonzero(ordered != latency + (steps >= split)))
            if best is None or wrong < best[0]:
                best = (wrong, int(latency))
    return best


def freq_error_khz(t_edges_vco, t_ref_edges, f_target, last=32):
    """Mean output frequency error in kHz over the last reference cycles.

    The frequency is the slope of a least-squares fit of cycle count against
    crossing time inside the window, so jitter on the two end crossings does
    not dominate as it would in a first-to-last count.
    """
    if last < 1:
        raise ValueError("last must be at least 1")
    if not (np.isfinite(f_target) and f_target > 0):
        raise ValueError("f_target must be a positive frequency")
    vco = _series(t_edges_vco, "oscillator edges", minimum=3, increasing=True)
    ref = _series(t_ref_edges, "reference edges", minimum=last + 1, increasing=True)

    start, stop = ref[-last - 1], ref[-1]
    window = vco[(vco >= start) & (vco <= stop)]
    if window.size < 3:
        raise ValueError("fewer than three oscillator edges in the window")

    # a stopped or missing stretch of oscillator record must not pass as a fit
    period = np.median(np.diff(window))
    gaps = np.concatenate(([window[0] - start], np.diff(window), [stop - window[-1]]))
    if np.max(gaps) > 2.0 * period:
        raise ValueError("oscillator edges do not cover the window")

    count = np.arange(window.size, dtype=float)
    centred = window - window.mean()
    slope = np.dot(centred, count - count.mean()) / np.dot(centred, centred)
    return (slope - f_target) / 1e3


def cycle_charges(t, current, edges):
    """Charge delivered in each interval between successive edges (trapezoid rule)."""
    t = _series(t, "t", minimum=2, increasing=True, repeats=True)
    current = _series(current, "current", minimum=2)
    edges = _series(edges, "edges", minimum=2, increasing=True)
    if t.size != current.size:
        raise ValueError(f"t has {t.size} samples and current has {current.size}")
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise ValueError("edges fall outside the record")

    grid = np.union1d(t, edges)
    values = np.interp(grid, t, current)
    running = np.concatenate(([0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)))
    return np.diff(running[np.searchsorted(grid, edges)])


def sign_errors(ref_edges, div_edges, charge_per_cycle, offset_ns, deadband_ns=0.0):
    """Cycles whose net pump charge has the wrong sign for their phase error.

    Element k of each array belongs to reference cycle k. The phase error is
    the divider edge less the reference edge less the locked offset, and a
    late divider (positive error) needs a positive (up) charge. Cycles with
    an error inside the deadband are skipped, and a record in which every
    cycle is skipped raises, because it checks nothing.
    """
    ref = _series(ref_edges, "reference edges", minimum=2, increasing=True)
    div = _series(div_edges, "divider edges", increasing=True)
    charge = _series(charge_per_cycle, "charge per cycle")
    if not (ref.size == div.size == charge.size):
        raise ValueError(f"{ref.size} reference edges, {div.size} divider edges, {charge.size} charges")
    if not (np.isfinite(offset_ns) and np.isfinite(deadband_ns) and deadband_ns >= 0):
        raise ValueError("offset_ns and deadband_ns must be finite, deadband_ns not negative")

    error = div - ref - offset_ns * 1e-9
    half_period = np.median(np.diff(ref)) / 2
    if np.any(np.abs(error) >= half_period):
        raise ValueError("a divider edge is more than half a reference period from its pair")

    judged = np.abs(error) >= deadband_ns * 1e-9
    if not np.any(judged):
        raise ValueError("every cycle lies inside the deadband")
    wrong = np.sign(charge[judged]) != np.sign(error[judged])
    return int(np.count_nonzero(wrong))
