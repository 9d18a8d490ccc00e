import math

F_REF = 160e6
FRACTION = 1 << 20


def word_of(f_out_hz, f_ref=F_REF):
    """Integer and 20-bit fraction of the division ratio for an output frequency."""
    if not f_out_hz > 0:
        raise ValueError(f"output frequency {f_out_hz} is not positive")
    ratio = f_out_hz / (2 * f_ref)
    n_int = int(ratio)
    n_frac = int(round((ratio - n_int) * FRACTION))
    if n_frac == FRACTION:
        n_int, n_frac = n_int + 1, 0
    return n_int, n_frac


def control_word(enable=1, dither=1, hold=0, restart=0):
    return enable | dither << 1 | hold << 2 | restart << 3


def word_margin(edges, period, duty, delay=0.0):
    """Least time between a capture edge and a change of the modulus word.

    edges are fdiv edge times from the rising reference edge of their cycle. The word changes at the
    falling edge, duty times the period after the rising one, plus the delay of its register clock, in
    every cycle, so only the edge's place in the cycle matters.
    """
    if not period > 0 or not 0 < duty < 1:
        raise ValueError(f"period {period} and duty {duty} must be positive, duty below 1")
    edges = list(edges)
    if not edges:
        raise ValueError("no capture edges")
    change = duty * period + delay
    margin = math.inf
    for edge in edges:
        if not math.isfinite(edge):
            raise ValueError(f"capture edge {edge} is not a number")
        after = (edge - change) % period
        margin = min(margin, after, period - after)
    return margin


def capture_instants(edges, input_periods, cycles, excess):
    """Instants at which the MMD's word register takes p, from the fdiv edges of a run.

    The register's clock leads each fdiv edge by cycles input periods of that edge's division plus
    excess, the part of the lead that the mmd bench measures as delay rather than whole cycles.
    """
    edges = list(edges)
    input_periods = list(input_periods)
    if not edges or len(edges) != len(input_periods):
        raise ValueError(f"{len(edges)} edges against {len(input_periods)} input periods")
    if cycles < 0 or not math.isfinite(excess):
        raise ValueError(f"cycles {cycles} and excess {excess} must be a count and a number")
    instants = []
    for edge, period in zip(edges, input_periods):
        if not (math.isfinite(edge) and math.isfinite(period) and period > 0):
            raise ValueError(f"edge {edge} or input period {period} is not usable")
        instants.append(edge - cycles * period - excess)
    return instants


def lead_window(edges, period, duties, margin):
    """Range of capture leads ahead of the fdiv edges that keeps the word margin at each duty."""
    edges = list(edges)
    if not edges or not all(math.isfinite(e) for e in edges):
        raise ValueError("fdiv edges missing or not numbers")
    latest, earliest = max(edges), min(edges)
    low = latest + margin - min(duties) * period
    high = earliest + period - margin - max(duties) * period
    return low, high


def turned_bands(vtune, rows, centre, gains):
    """Tuning rows turned about the centre voltage to one gain per band, keeping each band's frequency there."""
    vtune = list(vtune)
    rows = [list(row) for row in rows]
    gains = list(gains)
    if len(vtune) < 2 or not rows or len(rows) != len(gains):
        raise ValueError(f"{len(rows)} bands against {len(gains)} gains over {len(vtune)} points")
    if not min(vtune) <= centre <= max(vtune) or any(b <= a for a, b in zip(vtune, vtune[1:])):
        raise ValueError(f"centre {centre} outside the rising points {vtune}")
    turned = []
    for row, gain in zip(rows, gains):
        if len(row) != len(vtune) or not all(math.isfinite(f) for f in row + [gain]) or not gain > 0:
            raise ValueError(f"band {len(turned)} has {len(row)} points or an unusable gain {gain}")
        at_centre = next(f0 + (f1 - f0) * (centre - v0) / (v1 - v0)
                         for v0, v1, f0, f1 in zip(vtune, vtune[1:], row, row[1:]) if v0 <= centre <= v1)
        turned.append([at_centre + gain * (v - centre) for v in vtune])
    return turned
