import numpy as np

from lib.measure import _series as _finite


def latency_step(phases, excess, latency):
    """Release phase at which the latency steps from latency to latency + 1.

    phases are where each release falls in its input cycle (0 to 1) and excess the cycles to the
    first output edge less the word. The step lies midway between the latest release at latency
    and the earliest at latency + 1. It is 1.0 when every release shows latency, and 0.0 when every
    release shows latency + 1. Any other count, or the two counts interleaved over phase, raises.
    """
    phases = _finite(phases, "phases")
    excess = _finite(excess, "excess")
    if phases.size != excess.size:
        raise ValueError(f"{phases.size} phases against {excess.size} excess counts")
    if np.any((phases < 0) | (phases >= 1)):
        raise ValueError("phases must lie in [0, 1)")
    low = excess == latency
    high = excess == latency + 1
    if not np.all(low | high):
        raise ValueError(f"excess counts {sorted(set(excess[~(low | high)]))} are neither {latency} "
                         f"nor {latency + 1}")
    if not np.any(high):
        return 1.0
    if not np.any(low):
        return 0.0
    last_low, first_high = phases[low].max(), phases[high].min()
    if last_low > first_high:
        raise ValueError("the two latencies interleave over the release phase")
    return float((last_low + first_high) / 2)


def tank_swing(t, differential, cycles=4):
    """Peak differential swing, half the peak-to-peak value of the record.

    The record must hold at least cycles zero crossings of each sign, so a stopped tank or a
    record of one sample gives no swing.
    """
    t = _finite(t, "t", minimum=2)
    differential = _finite(differential, "differential", minimum=2)
    if t.size != differential.size:
        raise ValueError(f"t has {t.size} samples and differential has {differential.size}")
    rising = np.count_nonzero((differential[:-1] < 0) & (differential[1:] >= 0))
    falling = np.count_nonzero((differential[:-1] > 0) & (differential[1:] <= 0))
    if min(rising, falling) < cycles:
        raise ValueError(f"the record crosses zero {rising} and {falling} times, needs {cycles} of each")
    return float((differential.max() - differential.min()) / 2)


def capture_advance(captures, edges):
    """Time by which each division's capture clock leads the output edge that ends the division.

    captures are the rising edges of the word register's clock and edges the output edges; the
    capture of the division ending at edges[k] is the last one after edges[k - 1], so one value is
    returned for every edge but the first. A division with no capture raises.
    """
    captures = _finite(captures, "captures")
    edges = _finite(edges, "edges", minimum=2)
    if np.any(np.diff(captures) <= 0) or np.any(np.diff(edges) <= 0):
        raise ValueError("captures and edges must be increasing")
    before = np.searchsorted(captures, edges[1:]) - 1
    if np.any(before < 0) or np.any(captures[np.maximum(before, 0)] <= edges[:-1]):
        raise ValueError("a division has no capture edge")
    return edges[1:] - captures[before]
