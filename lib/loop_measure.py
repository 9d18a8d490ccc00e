"""Measurements of the closed loop that lib/measure.py does not hold."""

import re

import numpy as np

from lib.measure import _series, frequency_from_crossings


def expected_moduli(capture_times, update_times, release_time, sequence, latency=0, reset_word=16,
                    guard=0.3e-9):
    """Modulus of each division that starts at a capture edge, from a known word sequence.

    The word on p is reset_word from the logic's release until its first update, then sequence[n - 1]
    after update n. The divider takes the word on p at each capture edge, and with latency L that word
    sets the division starting L capture edges later, so the first L divisions take reset_word.
    A capture within guard of an update raises, because the word on p is changing there.
    """
    captures = _series(capture_times, "capture times", increasing=True)
    updates = _series(update_times, "update times", increasing=True)
    words = [int(w) for w in _series(sequence, "sequence")]
    if latency < 0 or latency != int(latency):
        raise ValueError("latency must be a whole number of divisions, not negative")
    if not np.isfinite(release_time):
        raise ValueError("release_time must be finite")
    updates = updates[updates > release_time]

    def word_at(time):
        if updates.size and np.min(np.abs(updates - time)) < guard:
            raise ValueError(f"a capture at {time * 1e9:.3f} ns falls within the guard of a word update")
        count = int(np.searchsorted(updates, time, side="left"))
        if count == 0:
            return reset_word
        if count > len(words):
            raise ValueError(f"a capture at {time * 1e9:.3f} ns needs word {count}, the sequence holds {len(words)}")
        return words[count - 1]

    taken = [word_at(t) for t in captures]
    moduli = []
    for k in range(captures.size):
        source = k - int(latency)
        moduli.append(taken[source] if source >= 0 else reset_word)
    return np.array(moduli, dtype=int)


def judged_signs(ref_edges, div_edges, offset_ns, deadband_ns):
    """Judged cycles with the divider late and with it early, as sign_errors judges them."""
    ref = _series(ref_edges, "reference edges", increasing=True)
    div = _series(div_edges, "divider edges", increasing=True)
    if ref.size != div.size:
        raise ValueError(f"{ref.size} reference edges against {div.size} divider edges")
    if not (np.isfinite(offset_ns) and np.isfinite(deadband_ns) and deadband_ns >= 0):
        raise ValueError("offset_ns and deadband_ns must be finite, deadband_ns not negative")
    error = div - ref - offset_ns * 1e-9
    judged = np.abs(error) >= deadband_ns * 1e-9
    return int(np.count_nonzero(judged & (error > 0))), int(np.count_nonzero(judged & (error < 0)))


def cycle_frequency_deviation(divided_edges, ref_edges, f_target, multiplier=2):
    """Output frequency less f_target in each reference cycle, in Hz.

    Within each interval between successive reference edges, the divided clock's frequency is taken
    from its first to its last crossing inside, times multiplier (the divide-by-2 ahead of it).
    """
    divided = _series(divided_edges, "divided edges", minimum=3, increasing=True)
    ref = _series(ref_edges, "reference edges", minimum=2, increasing=True)
    if not (np.isfinite(f_target) and f_target > 0):
        raise ValueError("f_target must be a positive frequency")
    period = multiplier / f_target
    deviation = []
    for start, stop in zip(ref[:-1], ref[1:]):
        inside = divided[(divided >= start) & (divided < stop)]
        if inside.size < 3:
            raise ValueError(f"fewer than three divided edges in the cycle at {start * 1e9:.3f} ns")
        gaps = np.concatenate(([inside[0] - start], np.diff(inside), [stop - inside[-1]]))
        if np.max(gaps) > 2 * period:
            raise ValueError(f"divided edges do not cover the cycle at {start * 1e9:.3f} ns")
        deviation.append(multiplier * frequency_from_crossings(inside) - f_target)
    return np.array(deviation)


def step_error_pct(transistor, model):
    """Largest difference between the model's and the transistor loop's per-cycle responses.

    Both are the per-cycle output frequency deviation over the same judged cycles, and the
    difference is a share of the peak magnitude of the transistor response, in percent.
    """
    measured = _series(transistor, "transistor response")
    predicted = _series(model, "model response")
    if measured.size != predicted.size:
        raise ValueError(f"{measured.size} transistor cycles against {predicted.size} model cycles")
    peak = np.max(np.abs(measured))
    if peak == 0:
        raise ValueError("the transistor response has no deviation to compare against")
    return float(100 * np.max(np.abs(measured - predicted)) / peak)


def charge_capacitance(time, source, node, resistance, start, stop):
    """Capacitance on a node fed from a stepped source through a resistor, from the charge it took.

    The current is the drop across the resistor. Its mean over the last tenth of the window is
    taken as the node's steady leakage and removed, so the node must have settled by stop, and
    the swing is the source's, which the settled node follows.
    """
    time = _series(time, "time", minimum=2, increasing=True)
    source = _series(source, "source")
    node = _series(node, "node")
    if not (time.size == source.size == node.size):
        raise ValueError("time, source and node must have the same length")
    if not (resistance > 0 and time[0] <= start < stop <= time[-1]):
        raise ValueError("the window must lie inside the record and the resistance be positive")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    current = np.interp(grid, time, (source - node) / resistance)
    tail = grid >= stop - 0.1 * (stop - start)
    current = current - np.mean(current[tail])
    charge = np.sum(np.diff(grid) * (current[1:] + current[:-1]) / 2)
    swing = np.interp(stop, time, source) - np.interp(start, time, source)
    if abs(swing) < 1e-3:
        raise ValueError("the source moved less than 1 mV in the window")
    capacitance = charge / swing
    if capacitance <= 0:
        raise ValueError("the charge and the swing have opposite signs")
    return float(capacitance)


# cap_cmim area density of each corner section of the kit's capacitor library, in F/um2
CMIM_DENSITY = {"cap_typ": 1.5e-15, "cap_wcs": 1.1 * 1.5e-15, "cap_bcs": 0.9 * 1.5e-15}


def cmim_density(header_text):
    """Area density of cap_cmim at the corner that a signoff header selects."""
    found = re.findall(r"^\s*\.lib\s+\S*cornerCAP\.lib\s+(\w+)", header_text, re.I | re.M)
    if len(found) != 1:
        raise ValueError(f"the header selects {len(found)} capacitor corners, expected one")
    section = found[0].lower().removesuffix("_mismatch")
    if section not in CMIM_DENSITY:
        raise ValueError(f"unknown capacitor corner {found[0]}")
    return CMIM_DENSITY[section]


def cmim_side_um(capacitance, area_density=1.5e-15, perimeter_density=40e-18):
    """Side in um of a square cap_cmim of the given capacitance (area in F/um2, perimeter in F/um)."""
    if not capacitance > 0:
        raise ValueError("capacitance must be positive")
    a, b = area_density, 4 * perimeter_density
    return float((-b + np.sqrt(b * b + 4 * a * capacitance)) / (2 * a))


def supply_power_mw(time, current, vdd, start, stop):
    """Mean power delivered by a supply source between two times, in mW.

    ngspice gives a source's current into its positive terminal, so a supply that delivers
    power reads negative. A block that returns power to its supply raises.
    """
    time = _series(time, "time", minimum=2, increasing=True)
    current = _series(current, "current")
    if time.size != current.size:
        raise ValueError("time and current must have the same length")
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError("the window falls outside the record")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    values = np.interp(grid, time, current)
    mean = np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (stop - start)
    power = -vdd * mean * 1e3
    if power < -1e-3:
        raise ValueError(f"the supply takes {-power:.4f} mW back")
    return float(power)
