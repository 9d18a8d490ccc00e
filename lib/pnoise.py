"""Phase noise arithmetic of the QVCO estimate: impulse sensitivity from kicks, cyclostationary and
frequency noise, and the readers of ngspice's noise output.

ngspice has no periodic noise analysis and its devices are silent in transient, so every figure here is an
estimate. The method follows "A General Theory of Phase Noise in Electrical Oscillators" (Hajimiri and Lee).
"""

import math
import re
from pathlib import Path

import numpy as np

from lib import settle, spice

# the tail node moves at twice the carrier, so its sensitivity carries a fourth harmonic
HARMONICS = 4
# group whose noise belongs to the loop and is left out of the oscillator's total
VTUNE_GROUP = "vtune, filter in cal"

# the fit needs kicks round the whole cycle
MAX_GAP_CYCLES = 0.25
# check kicks carry twice the charge, and their gain against the fit must stay within this of one. A
# response a1 + a3 q^2 then leaves the fitted kicks within a third of it. Kicks 4 cycles apart moved the
# gain by up to about 0.14 at ff at any charge, so a tighter bound would reject the method's own scatter.
MAX_GAIN_ERROR = 0.25
# a low-frequency family's K needs a standard error within a quarter of its value, or under 1 MHz/V. At the floor
# a family's nodes with the bank off line's 10 nV/rtHz on all of them give under -140 dBc/Hz at 1 MHz.
MAX_SENSITIVITY_ERROR = 0.25
SENSITIVITY_FLOOR = 1e6


class PhaseNoiseError(spice.SimulationError):
    pass


def _array(values, name, minimum=1):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise PhaseNoiseError(f"{name} needs at least {minimum} values in one dimension")
    if not np.all(np.isfinite(array)):
        raise PhaseNoiseError(f"{name} holds a value that is not a number")
    return array


# isf from kicks

def require_settled(swing, where):
    """A kicked or free run counts only when its swing is above the floor and steady (lib.settle)."""
    if not swing.settled:
        raise PhaseNoiseError(f"{where}: the swing is {swing.describe()}, not a settled run "
                              f"(at least {settle.SWING_FLOOR_V} V, changing under "
                              f"{settle.SWING_CHANGE * 100:.0f}%)")
    return swing


def edge_shift(edges_plus, edges_minus):
    """Half the difference of matching crossings of the runs kicked one way and the other (s)."""
    plus = _array(edges_plus, "crossings of the positive run", 2)
    minus = _array(edges_minus, "crossings of the negative run", 2)
    count = min(plus.size, minus.size)
    period = np.median(np.diff(plus))
    if abs(plus[0] - minus[0]) > period / 4 or abs(plus[count - 1] - minus[count - 1]) > period / 4:
        raise PhaseNoiseError("the two runs' crossings do not pair up within a quarter cycle")
    return (plus[:count] + minus[:count]) / 2, (plus[:count] - minus[:count]) / 2, period


def common_phase(i_plus, i_minus, q_plus, q_minus):
    """Phase shift of both cores (rad), positive when the positive run leads, at the mean I crossings.

    The I and Q cores relax toward quadrature after a kick, and only their mean phase keeps the shift.
    """
    i_time, i_shift, period = edge_shift(i_plus, i_minus)
    q_time, q_shift, _ = edge_shift(q_plus, q_minus)
    q_on_i = np.interp(i_time, q_time, q_shift)
    return i_time, -2 * math.pi * (i_shift + q_on_i) / 2 / period, period


def kick_response(times, phase, reference_edges, kicks, charges, settle, end):
    """Phase of each kick in the I cycle (rad, 0 at the rising zero crossing) and its shift per charge (rad/C).

    Each shift is the mean phase over the crossings from settle after the kick to a cycle before the next
    kick (or end), less the same mean before it. The third of a cycle kept clear of the next kick is needed because
    the Q shift is interpolated onto the I crossings.
    """
    times = _array(times, "crossing times", 2)
    phase = _array(phase, "phase shifts", times.size)
    reference = _array(reference_edges, "reference crossings", 2)
    kicks = _array(kicks, "kick times", 1)
    charges = _array(charges, "kick charges", kicks.size)
    if charges.size != kicks.size or np.any(charges == 0):
        raise PhaseNoiseError("every kick needs a charge that is not zero")
    bounds = np.concatenate((kicks[1:], [end]))
    if np.any(bounds - kicks <= settle):
        raise PhaseNoiseError("kicks are closer than the settling time")
    before = phase[(times < kicks[0] - np.median(np.diff(times))) & (times > kicks[0] - 3 * settle)]
    if before.size == 0:
        raise PhaseNoiseError("no crossing before the first kick")
    level = before.mean()
    positions, shifts = [], []
    period = np.median(np.diff(times))
    for kick, bound, charge in zip(kicks, bounds, charges):
        window = (times >= kick + settle) & (times < bound - 0.35 * period)
        if not np.any(window):
            raise PhaseNoiseError(f"no crossing settles after the kick at {kick * 1e9:.3f} ns")
        after = phase[window].mean()
        shifts.append((after - level) / charge)
        level = after
        last = reference[reference <= kick]
        if last.size == 0 or last.size == reference.size:
            raise PhaseNoiseError(f"the kick at {kick * 1e9:.3f} ns is outside the reference crossings")
        cycle = reference[last.size] - last[-1]
        positions.append(2 * math.pi * (kick - last[-1]) / cycle)
    return np.array(positions), np.array(shifts)


def fourier_fit(positions, values, harmonics=HARMONICS):
    """Least-squares coefficients [dc, cos 1, sin 1, cos 2, ...] of a periodic function."""
    x = _array(positions, "phases", 2 * harmonics + 2)
    y = _array(values, "values", x.size)
    if y.size != x.size:
        raise PhaseNoiseError(f"{x.size} phases and {y.size} values")
    basis = fourier_basis(x, harmonics)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, y, rcond=None)
    if rank < basis.shape[1]:
        raise PhaseNoiseError("the kick phases do not cover the cycle")
    return coefficients


def fourier_basis(x, harmonics):
    columns = [np.ones_like(x)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * x), np.sin(n * x)]
    return np.column_stack(columns)


def fourier_value(coefficients, x):
    coefficients = np.asarray(coefficients, dtype=float)
    return fourier_basis(np.asarray(x, dtype=float), (coefficients.size - 1) // 2) @ coefficients


def largest_gap(positions):
    """Widest part of the cycle (in cycles) that holds no kick."""
    x = np.sort(np.mod(_array(positions, "kick phases", 1), 2 * math.pi)) / (2 * math.pi)
    return float(np.max(np.diff(np.concatenate((x, [x[0] + 1])))))


def rms_sensitivity(coefficients):
    c = np.asarray(coefficients, dtype=float)
    return math.sqrt(c[0] ** 2 + np.sum(c[1:] ** 2) / 2)


def checked_fit(name, positions, shifts, check_positions, check_shifts, harmonics=HARMONICS):
    """Fourier fit of one kick group's shifts per charge, with the checks that reject a failed measurement.

    The fitted kicks must leave no gap wider than MAX_GAP_CYCLES. The check kicks (twice the charge, at
    phases that no fitted kick takes) give the gain of their shifts per charge against the fit, by least
    squares, which must stay within MAX_GAIN_ERROR of one. Returns the coefficients and the figures
    gap_cycles, gain_error, check_scatter (rms of the check kicks about the scaled fit, over the rms
    sensitivity) and residual (rad/C).
    """
    check_positions = _array(check_positions, f"check kick phases of {name}", 2)
    check_shifts = _array(check_shifts, f"check kick shifts of {name}", check_positions.size)
    if check_shifts.size != check_positions.size:
        raise PhaseNoiseError(f"{name}: {check_positions.size} check kick phases and {check_shifts.size} shifts")
    gap = largest_gap(positions)
    if gap > MAX_GAP_CYCLES:
        raise PhaseNoiseError(f"{name}: the kicks leave {gap:.2f} of the cycle uncovered, more than "
                              f"{MAX_GAP_CYCLES}, so the fit does not hold there")
    coefficients = fourier_fit(positions, shifts, harmonics)
    scale = rms_sensitivity(coefficients)
    predicted = fourier_value(coefficients, check_positions)
    if not scale > 0 or not np.sqrt(np.mean(predicted ** 2)) > 0.1 * scale:
        raise PhaseNoiseError(f"{name}: the fit predicts no shift at the check kicks")
    gain = float(check_shifts @ predicted / (predicted @ predicted))
    if abs(gain - 1) > MAX_GAIN_ERROR:
        raise PhaseNoiseError(f"{name}: kicks of twice the charge give {gain:.3f} times the fitted shift per "
                              f"charge, more than {MAX_GAIN_ERROR} from one, so the response is not linear")
    scatter = float(np.sqrt(np.mean((check_shifts - gain * predicted) ** 2))) / scale
    residual = shifts - fourier_value(coefficients, positions)
    return coefficients, {"gap_cycles": gap, "gain_error": gain - 1, "check_scatter": scatter,
                          "residual": float(np.sqrt(np.mean(residual ** 2)))}


def isf_figures(coefficients, q_max):
    """Gamma_rms and Gamma_dc of a sensitivity in rad/C, normalised to q_max."""
    c = np.asarray(coefficients, dtype=float) * q_max
    return {"gamma_rms": rms_sensitivity(c), "gamma_dc": float(c[0])}


# phase noise of cyclostationary sources

def isf_phase_noise(sensitivity, white, total, offsets):
    """L(fm) (linear, 1/Hz) of one source from its sensitivity over the cycle and its densities.

    sensitivity: rad/C at each of the cycle's points. white: A^2/Hz at each point near the carrier.
    total: A^2/Hz at each point (rows) and offset (columns), flicker included.
    The white noise near every harmonic enters through the whole ISF, the noise near dc through its mean.
    """
    s = _array(sensitivity, "sensitivity", 2)
    w = _array(white, "white density", s.size)
    offsets = _array(offsets, "offsets", 1)
    t = np.asarray(total, dtype=float)
    if w.size != s.size or t.shape != (s.size, offsets.size):
        raise PhaseNoiseError("sensitivity and densities do not share the cycle's points and offsets")
    if np.any(w < 0) or np.any(t < 0) or not np.all(np.isfinite(t)) or np.any(offsets <= 0):
        raise PhaseNoiseError("negative density or offset")
    high = np.mean(s ** 2 * w) - np.mean(s * np.sqrt(w)) ** 2
    low = np.mean(s[:, None] * np.sqrt(t), axis=0) ** 2
    return (high + low) / (2 * (2 * math.pi * offsets) ** 2)


def stationary_phase_noise(gamma_rms, density, q_max, offset):
    """Hajimiri and Lee's white-noise formula, L = Gamma_rms^2 i_n^2 / (2 q_max^2 (2 pi fm)^2), linear."""
    if q_max <= 0 or offset <= 0 or density < 0:
        raise PhaseNoiseError("q_max and the offset must be positive and the density not negative")
    return gamma_rms ** 2 * density / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2)


def fm_phase_noise(frequency_density, offsets):
    """L(fm) (linear) of frequency noise in Hz/rtHz, (K v_n)^2 / (2 fm^2)."""
    density = _array(frequency_density, "frequency noise density", 1)
    offsets = _array(offsets, "offsets", density.size)
    if density.size != offsets.size or np.any(offsets <= 0):
        raise PhaseNoiseError("one frequency noise density is needed at each positive offset")
    return density ** 2 / (2 * offsets ** 2)


def dbc(linear):
    linear = np.asarray(linear, dtype=float)
    if np.any(linear <= 0) or not np.all(np.isfinite(linear)):
        raise PhaseNoiseError("phase noise must be positive and finite to be given in dBc/Hz")
    return 10 * np.log10(linear)


def sensitivity_fit(times, phase, windows, integrals, levels, coupled=()):
    """Frequency sensitivity K (Hz/V) of each low-frequency family from the phase in its own probe window.

    windows: family -> (start, stop) of the crossings that its probe owns. integrals: family -> the integral of
    its voltage difference at each crossing (V s). levels: family -> its mean voltage difference over the cycle
    ending at each crossing (V). coupled: sets of families whose nodes are tied by capacitors in the circuit, so
    that each one's K also acts in the others' windows.

    In each window the phase is fitted as a line of its own, plus 2 pi K times the integral and G times the level
    of the window's family, plus 2 pi K times the integral of every family coupled to it. The line takes up what
    earlier windows leave behind, and G takes the charge that a probe couples straight into the tank and the
    first-order lag of the oscillator's response. Returns K, the standard error of each K and the rms residual.
    The errors are scaled by sqrt((1 + r) / (1 - r)) for a lag-one correlation r > 0 of the residual, because
    neighbouring cycles of a deterministic misfit are not independent samples.
    """
    times = _array(times, "crossing times", 2)
    phase = _array(phase, "phase shifts", times.size)
    if phase.size != times.size:
        raise PhaseNoiseError(f"{times.size} crossings and {phase.size} phase shifts")
    names = list(windows)
    if not names or set(names) != set(integrals) or set(names) != set(levels):
        raise PhaseNoiseError("every family needs a window, an integral and a level")
    partners = {name: {name} for name in names}
    for group in coupled:
        for name in group:
            if name not in partners:
                raise PhaseNoiseError(f"coupled family {name} has no window")
            partners[name] |= set(group)
    owner = np.full(times.size, -1)
    for index, name in enumerate(names):
        start, stop = windows[name]
        inside = (times >= start) & (times < stop)
        if np.any(owner[inside] >= 0):
            raise PhaseNoiseError(f"the window of {name} overlaps another")
        if inside.sum() < 8:
            raise PhaseNoiseError(f"the window of {name} holds {int(inside.sum())} crossings, fewer than 8")
        owner[inside] = index
    keep = owner >= 0
    columns = []
    for index, name in enumerate(names):
        inside = owner == index
        first = times[inside][0]
        columns += [inside * 1.0, inside * (times - first) / (windows[name][1] - first)]
    for index, name in enumerate(names):
        integral = _array(integrals[name], f"integral of {name}", times.size)
        level = _array(levels[name], f"level of {name}", times.size)
        if integral.size != times.size or level.size != times.size:
            raise PhaseNoiseError(f"{name} is not given at every crossing")
        column = np.zeros(times.size)
        for other, window in enumerate(names):
            if name in partners[window]:
                inside = owner == other
                column[inside] = 2 * math.pi * (integral[inside] - integral[inside][0])
        columns += [column, np.where(owner == index, level, 0.0)]
    basis = np.column_stack(columns)[keep]
    if basis.shape[0] < basis.shape[1] + 4:
        raise PhaseNoiseError("too few crossings in the probe windows")
    solution, _, rank, _ = np.linalg.lstsq(basis, phase[keep], rcond=None)
    if rank < basis.shape[1]:
        raise PhaseNoiseError("the probes' voltage changes are not independent")
    residual = phase[keep] - basis @ solution
    variance = residual @ residual / (basis.shape[0] - basis.shape[1])
    correlation = 0.0
    if np.std(residual) > 0:
        correlation = float(np.corrcoef(residual[:-1], residual[1:])[0, 1])
    inflation = math.sqrt((1 + correlation) / (1 - correlation)) if 0 < correlation < 1 else 1.0
    if correlation >= 1:
        raise PhaseNoiseError("the probe fit's residual is a smooth curve, not a scatter")
    errors = inflation * np.sqrt(variance * np.diag(np.linalg.inv(basis.T @ basis)))
    offset = 2 * len(names)
    values = {name: float(solution[offset + 2 * index]) for index, name in enumerate(names)}
    spread = {name: float(errors[offset + 2 * index]) for index, name in enumerate(names)}
    return values, spread, float(np.sqrt(np.mean(residual ** 2)))


def require_resolved(values, errors, where):
    """A family's K counts only when its standard error is within MAX_SENSITIVITY_ERROR of it or under
    SENSITIVITY_FLOOR."""
    if not values or set(values) != set(errors):
        raise PhaseNoiseError(f"{where}: no sensitivity with its error")
    for name, value in values.items():
        error = errors[name]
        if not (math.isfinite(value) and math.isfinite(error)) or error < 0:
            raise PhaseNoiseError(f"{where}: the sensitivity of {name} is not a number")
        bound = max(MAX_SENSITIVITY_ERROR * abs(value), SENSITIVITY_FLOOR)
        if error > bound:
            raise PhaseNoiseError(f"{where}: the sensitivity of {name}, {value / 1e6:.2f} MHz/V, has a standard error "
                                  f"of {error / 1e6:.2f} MHz/V, more than {bound / 1e6:.2f}, so the probe does not "
                                  f"resolve it")


def level_at_crossings(edges, time, values):
    """Mean of a waveform over each cycle between crossings, given at the crossing that ends the cycle (0 at the
    first)."""
    time = _array(time, "time", 2)
    values = _array(values, "values", time.size)
    edges = _array(edges, "crossings", 2)
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)))
    at_edges = np.interp(edges, time, area)
    return np.concatenate(([0.0], np.diff(at_edges) / np.diff(edges)))


def read_raw(path):
    """Vectors of an ascii raw file by name."""
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise PhaseNoiseError(f"{path} cannot be read: {failure}") from failure
    head, found, body = text.partition("Values:\n")
    count = re.search(r"^No\. Variables:\s*(\d+)", head, re.M)
    points = re.search(r"^No\. Points:\s*(\d+)", head, re.M)
    if not found or not count or not points:
        raise PhaseNoiseError(f"{path} is not an ascii raw file")
    variables, points = int(count.group(1)), int(points.group(1))
    names = [line.split("\t")[2] for line in head.split("Variables:\n", 1)[1].splitlines()
             if line.count("\t") >= 3]
    if len(names) != variables:
        raise PhaseNoiseError(f"{path} lists {len(names)} of {variables} variables")
    words = body.split()
    if len(words) != points * (variables + 1):
        raise PhaseNoiseError(f"{path} holds {len(words)} values, not {points} points of {variables}")
    try:
        values = np.array(words, dtype=float).reshape(points, variables + 1)[:, 1:]
    except ValueError as failure:
        raise PhaseNoiseError(f"{path} holds a value that is not a number") from failure
    vectors = {}
    for index, name in enumerate(names):
        vectors.setdefault(name, values[:, index])
    return vectors


def source_name(generator):
    """Instance path of a noise generator's device (n.xvco.xcorei.xrvp.nr1 is xvco.xcorei.xrvp)."""
    parts = generator.split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else generator


def noise_sources(vectors, frequency):
    """Output noise power density of every device at one frequency, summed by instance path.

    A generator whose name extends another's by an underscore is that device's own breakdown and is left
    out. The devices must add up to the total, or the names were misread.
    """
    if "frequency" not in vectors or "onoise_spectrum" not in vectors:
        raise PhaseNoiseError("the noise summary has no frequency or onoise_spectrum")
    axis = vectors["frequency"]
    if axis.size < 2 or np.any(np.diff(axis) <= 0) or not axis[0] <= frequency <= axis[-1]:
        raise PhaseNoiseError(f"the noise summary does not span {frequency:.3g} Hz")
    generators = [name[len("onoise_"):] for name in vectors
                  if name.startswith("onoise_") and name != "onoise_spectrum"]
    devices = [name for name in generators
               if not any(name != other and name.startswith(other + "_") for other in generators)]
    if not devices:
        raise PhaseNoiseError("the noise summary names no device")
    powers = {}
    for name in devices:
        density = np.interp(frequency, axis, vectors[f"onoise_{name}"])
        powers[source_name(name)] = powers.get(source_name(name), 0.0) + density ** 2
    total = float(np.interp(frequency, axis, vectors["onoise_spectrum"])) ** 2
    if not math.isclose(sum(powers.values()), total, rel_tol=0.02):
        raise PhaseNoiseError(f"the devices add up to {sum(powers.values()):.4g}, not the total {total:.4g}")
    return powers


def read_noise(path):
    """Frequency and density squared (unit^2/Hz) of an onoise_spectrum written by wrdata."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise PhaseNoiseError(f"{path} cannot be read: {failure}") from failure
    if data.shape[1] != 2 or data.shape[0] < 4:
        raise PhaseNoiseError(f"{path} has shape {data.shape}, not a noise spectrum")
    frequency, density = data[:, 0], data[:, 1]
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise PhaseNoiseError(f"{path} is not a spectrum of positive densities over rising frequency")
    return frequency, density ** 2


def total(by_source, with_vtune=False):
    """Sum of the groups, the vtune group only when asked, because its noise belongs to the loop."""
    return sum(noise for group, noise in by_source.items() if with_vtune or group != VTUNE_GROUP)


def at_offset(offsets, linear, offset=1e6):
    return float(dbc(np.exp(np.interp(np.log(offset), np.log(offsets), np.log(linear)))))


def worst(values):
    """Key of the highest phase noise in a mapping of dBc/Hz figures."""
    if not values:
        raise PhaseNoiseError("no phase noise figure to choose from")
    figures = {key: float(value) for key, value in values.items()}
    if not all(math.isfinite(value) for value in figures.values()):
        raise PhaseNoiseError("a phase noise figure is not a number")
    return max(figures, key=figures.get)
