"""Third-order passive loop filter: design equations and the loop's linear response."""

import math

import numpy as np

F_REF = 160e6


def time_constants(fc, margin_deg, t3_ratio):
    """T1, T2, T3 that put the phase peak of the open loop at fc with the given margin.

    T3 = t3_ratio * T1. The peak condition and the margin are solved together by bisection on T1.
    """
    wc = 2 * math.pi * fc
    phi = math.radians(margin_deg)

    def margin(t1):
        t3 = t3_ratio * t1
        # phase peak at wc: T2 from d(phase)/dw = 0
        lag = t1 / (1 + (wc * t1) ** 2) + t3 / (1 + (wc * t3) ** 2)
        # T2 / (1 + wc^2 T2^2) = lag has the root with wc*T2 > 1
        disc = 1 - 4 * wc ** 2 * lag ** 2
        if disc < 0:
            return None, None
        t2 = (1 + math.sqrt(disc)) / (2 * wc ** 2 * lag)
        return math.atan(wc * t2) - math.atan(wc * t1) - math.atan(wc * t3), t2

    low, high = 1e-12, 1 / wc
    for _ in range(200):
        mid = math.sqrt(low * high)
        value, _ = margin(mid)
        if value is None or value < phi:
            high = mid
        else:
            low = mid
    t1 = low
    value, t2 = margin(t1)
    if value is None or abs(value - phi) > 1e-6:
        raise ValueError(f"no filter gives {margin_deg} deg at {fc} Hz with T3/T1 = {t3_ratio}")
    return t1, t2, t3_ratio * t1


def design(kvco_hz_per_v, icp, n_ratio, fc=1e6, margin_deg=50.0, t3_ratio=0.3):
    """R1, C1, C2, R3, C3 of the filter (C2 at the pump, R1-C1 shunt, then R3 and C3)."""
    t1, t2, t3 = time_constants(fc, margin_deg, t3_ratio)
    wc = 2 * math.pi * fc
    k = icp * kvco_hz_per_v / n_ratio

    # total capacitance and its moments
    a0 = k / wc ** 2 * math.sqrt((1 + (wc * t2) ** 2) / ((1 + (wc * t1) ** 2) * (1 + (wc * t3) ** 2)))
    a1 = a0 * (t1 + t3)
    a2 = a0 * t1 * t3

    # shunt C2 first, then C3, the series C1 takes the rest
    c2 = a2 / t2 ** 2 * (1 + math.sqrt(1 + t2 / a2 * (t2 * a0 - a1)))
    c3 = (-t2 ** 2 * c2 ** 2 + t2 * a1 * c2 - a2 * a0) / (t2 ** 2 * c2 - a2)
    c1 = a0 - c2 - c3
    r1 = t2 / c1
    r3 = a2 / (c2 * c3 * t2)
    if min(c1, c2, c3, r1, r3) <= 0:
        raise ValueError("the time constants give a negative element")
    return {"r1": r1, "c1": c1, "c2": c2, "r3": r3, "c3": c3}


def impedance(values, f):
    """Transimpedance from the pump current to vtune."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    z_c1 = values["r1"] + 1 / (s * values["c1"])
    z_c2 = 1 / (s * values["c2"])
    z_c3 = 1 / (s * values["c3"])
    z_tail = values["r3"] + z_c3
    z_node = 1 / (1 / z_c1 + 1 / z_c2 + 1 / z_tail)
    return z_node * z_c3 / z_tail


def open_loop(values, kvco_hz_per_v, icp, n_ratio, f):
    s = 2j * math.pi * np.asarray(f, dtype=float)
    return icp * impedance(values, f) * kvco_hz_per_v / (n_ratio * s)


def crossover(values, kvco_hz_per_v, icp, n_ratio):
    """Unity-gain frequency and phase margin of the open loop."""
    f = np.logspace(4, 9, 20001)
    gain = open_loop(values, kvco_hz_per_v, icp, n_ratio, f)
    index = int(np.argmax(np.abs(gain) < 1))
    if index == 0:
        raise ValueError("the open loop never falls below unity")
    margin = (180 + math.degrees(np.angle(gain[index]))) % 360
    return float(f[index]), margin


def frequency_step(values, kvco_hz_per_v, icp, n_ratio, step_hz, t_end=3e-6, steps=30000):
    """Continuous-time output frequency error after a step in output frequency.

    The loop starts locked in phase but step_hz away in frequency (vtune offset), as the loop
    bench's start. States: charges on C1, C2, C3 and the output phase error.
    """
    r1, c1, c2, r3, c3 = (values[k] for k in ("r1", "c1", "c2", "r3", "c3"))
    kv = 2 * math.pi * kvco_hz_per_v
    dt = t_end / steps
    dv = step_hz / kvco_hz_per_v

    # node voltages relative to lock: v1 (C1), v2 (cpout), v3 (vtune)
    v1 = v2 = v3 = dv
    phase = 0.0
    times, errors = [], []
    for i in range(steps):
        # phase detector: average pump current for the divider phase error
        current = -icp * phase / (2 * math.pi * n_ratio)
        i1 = (v2 - v1) / r1
        i3 = (v2 - v3) / r3
        v2 += dt * (current - i1 - i3) / c2
        v1 += dt * i1 / c1
        v3 += dt * i3 / c3
        phase += dt * kv * v3
        times.append((i + 1) * dt)
        errors.append(kvco_hz_per_v * v3)
    return np.array(times), np.array(errors)
