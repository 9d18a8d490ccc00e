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


def clock_delay_window(edges, period, duties, margin):
    """Range of register clock delays that keeps the word margin from every edge at each duty."""
    edges = list(edges)
    if not edges or not all(math.isfinite(e) for e in edges):
        raise ValueError("capture edges missing or not numbers")
    latest, earliest = max(edges), min(edges)
    low = latest + margin - min(duties) * period
    high = earliest + period - margin - max(duties) * period
    return low, high
