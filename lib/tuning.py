"""Oscillator tuning figures: local gain from a vtune sweep, terminal voltages of thin-oxide devices,
and the capacitance that the varactors present on vtune in oscillation."""

import re

import numpy as np

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
TERMINALS = ("d", "g", "s", "b")


class TuningError(ValueError):
    pass


def _finite(values, name, minimum):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < minimum:
        raise TuningError(f"{name} needs at least {minimum} values in one dimension, has shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise TuningError(f"{name} holds a value that is not a number")
    return array


def subcircuits(text):
    """Ports and instances of every .subckt in a netlist, with continuation lines joined."""
    lines, cells, current = [], {}, None
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            cells[current] = ([word.lower() for word in words[2:]], [])
        elif keyword.startswith(".ends"):
            current = None
        elif current and keyword.startswith("x"):
            parameters = " ".join(word for word in line.split() if "=" in word)
            cells[current][1].append((keyword, [word.lower() for word in words[1:-1]], words[-1].lower(), parameters))
    return cells


def thin_oxide_devices(text, cell, path, nets, models=THIN_OXIDE):
    """Every thin-oxide transistor under an instance, each terminal named as the top deck's vector.

    nets gives the top-level net on each port of cell; ground is "0".
    """
    return [(device, terminals) for device, terminals, _, _ in _transistors(text, cell, path, nets, models)]


def _transistors(text, cell, path, nets, models):
    cells = subcircuits(text)
    if cell not in cells:
        raise TuningError(f"the netlist defines no subcircuit {cell}")
    devices = []

    def walk(name, where, mapping):
        ports, instances = cells[name]
        if len(ports) != len(mapping):
            raise TuningError(f"{where} connects {len(mapping)} nets to the {len(ports)} ports of {name}")
        local = dict(zip(ports, mapping))

        def net(node):
            return "0" if node in ("0", "gnd") else local.get(node, f"{where}.{node}")

        for instance, nodes, model, parameters in instances:
            child = f"{where}.{instance}"
            if model in models:
                if len(nodes) != len(TERMINALS):
                    raise TuningError(f"{child} has {len(nodes)} terminals, not 4")
                devices.append((child, dict(zip(TERMINALS, (net(node) for node in nodes))), model, parameters))
            elif model in cells:
                walk(model, child, [net(node) for node in nodes])

    walk(cell, path, [net.lower() for net in nets])
    if not devices:
        raise TuningError(f"{cell} holds no thin-oxide transistor")
    return devices


def worst_terminal(devices, waves):
    """Largest voltage between any two terminals of any device over the record.

    Returns (volts, device, (terminal, terminal)). Every net but ground must be in waves.
    """
    worst = None
    for device, terminals in devices:
        traces = {}
        for terminal, net in terminals.items():
            if net == "0":
                continue
            if net not in waves:
                raise TuningError(f"no record of {net}, terminal {terminal} of {device}")
            traces[terminal] = _finite(waves[net], net, 1)
        length = {trace.size for trace in traces.values()}
        if len(length) > 1:
            raise TuningError(f"the records of {device} differ in length")
        zero = np.zeros(length.pop() if length else 1)
        for index, first in enumerate(TERMINALS):
            for second in TERMINALS[index + 1:]:
                span = np.max(np.abs(traces.get(first, zero) - traces.get(second, zero)))
                if worst is None or span > worst[0]:
                    worst = (float(span), device, (first, second))
    if worst is None:
        raise TuningError("no device to judge")
    return worst


def local_gains(vtune, frequency):
    """Slopes between neighbouring vtune points, in frequency units per volt, and their midpoints."""
    vtune = _finite(vtune, "vtune", 2)
    frequency = _finite(frequency, "frequency", 2)
    if vtune.size != frequency.size:
        raise TuningError(f"{vtune.size} vtune points and {frequency.size} frequencies")
    if np.any(np.diff(vtune) <= 0):
        raise TuningError("vtune points must rise")
    return (vtune[1:] + vtune[:-1]) / 2, np.diff(frequency) / np.diff(vtune)


def gain_spread(gains_by_band, points=4):
    """Largest over bands of the highest local gain over the lowest.

    gains_by_band maps a band to its local gains, from at least points vtune points; a gain at or below
    zero means the band does not tune one way, which gives no spread.
    """
    if not gains_by_band:
        raise TuningError("no band to judge")
    worst = None
    for band, gains in gains_by_band.items():
        gains = _finite(gains, f"gains of band {band}", points - 1)
        if np.any(gains <= 0):
            raise TuningError(f"band {band} has a local gain of {gains.min():.4g}, not positive")
        spread = float(gains.max() / gains.min())
        if worst is None or spread > worst[0]:
            worst = (spread, band)
    return worst


def varactors(text, cell, path, nets, control):
    """Transistors under an instance whose gate is the top-level net control, with drain, source and bulk
    on one net: a list of (device, well net, model, parameters)."""
    found = []
    for device, terminals, model, parameters in _transistors(text, cell, path, nets, THIN_OXIDE):
        if terminals["g"] != control:
            continue
        wells = {terminals[terminal] for terminal in ("d", "s", "b")}
        if len(wells) != 1:
            raise TuningError(f"{device} has its gate on {control} but drain, source and bulk on {sorted(wells)}")
        found.append((device, wells.pop(), model, parameters))
    if not found:
        raise TuningError(f"no varactor has its gate on {control}")
    return found


def cv_curve(volts, farads):
    """C-V curve of a device as (gate to well volts, farads), checked: volts rising, capacitance positive."""
    volts = _finite(volts, "C-V voltages", 3)
    farads = _finite(farads, "C-V capacitances", 3)
    if volts.size != farads.size:
        raise TuningError(f"{volts.size} voltages and {farads.size} capacitances")
    if np.any(np.diff(volts) <= 0):
        raise TuningError("the C-V voltages do not rise")
    if np.any(farads <= 0):
        raise TuningError(f"the C-V curve holds a capacitance of {farads.min():.4g} F, not positive")
    return volts, farads


def mean_capacitance(curve, gate, well):
    """Time average of C(gate - well) over a record on a uniform time grid.

    curve is (volts, farads) from cv_curve; the record must stay inside it.
    """
    volts, farads = curve
    gate, well = _finite(gate, "gate record", 2), _finite(well, "well record", 2)
    if gate.size != well.size:
        raise TuningError("the gate and well records differ in length")
    across = gate - well
    if across.min() < volts[0] or across.max() > volts[-1]:
        raise TuningError(f"the record spans {across.min():.3f} to {across.max():.3f} V, "
                          f"outside the C-V curve from {volts[0]:.3f} to {volts[-1]:.3f} V")
    return float(np.mean(np.interp(across, volts, farads)))


def vector(name):
    """Vector name of a node for wrdata: v(xvco.xcorei.x0)."""
    if not re.fullmatch(r"[\w.]+", name):
        raise TuningError(f"{name} is not a node name")
    return f"v({name})"


PAIRS = ("pmos", "nmos", "coupling")


def pair_devices(text, cell, tank=("p", "n")):
    """The cross-coupled PMOS pair, the NMOS cross pair and the coupling pair of an oscillator core.

    A pair device has its drain on one tank node. The PMOS and NMOS cross pairs take their gate from the other
    tank node, and the coupling pair is every other NMOS on a tank node whose gate is off the tank and not a
    supply. Returns {pair: {tank node: [instance, ...]}}.
    """
    cells = subcircuits(text)
    if cell not in cells:
        raise TuningError(f"the netlist defines no subcircuit {cell}")
    ports, instances = cells[cell]
    first, second = tank
    other = {first: second, second: first}
    found = {pair: {node: [] for node in tank} for pair in PAIRS}
    for instance, nodes, model, _ in instances:
        if model not in THIN_OXIDE or len(nodes) != len(TERMINALS):
            continue
        drain, gate, source = nodes[0], nodes[1], nodes[2]
        if drain not in other:
            continue
        if gate == other[drain]:
            found["pmos" if model == "sg13_lv_pmos" else "nmos"][drain].append(instance)
        elif model == "sg13_lv_nmos" and gate not in tank and gate not in ("vdd", "vss", "0") and source != drain:
            found["coupling"][drain].append(instance)
    for pair, sides in found.items():
        for node, devices in sides.items():
            if not devices:
                raise TuningError(f"{cell} has no {pair} device with its drain on {node}")
        if len(sides[first]) != len(sides[second]):
            raise TuningError(f"the {pair} pair of {cell} has {len(sides[first])} devices on {first} "
                              f"and {len(sides[second])} on {second}")
    return found


def probe_cell(text, cell, tank=("p", "n")):
    """The netlist with a 0 V source between each tank node and the drains of each pair on it.

    The source of pair P on node N is vprobe_P_N, so its current is i(v.<instance path>.vprobe_P_N), positive
    from the tank node into the drains. The rest of the netlist is unchanged.
    """
    found = pair_devices(text, cell, tank)
    moved = {device: (pair, node) for pair, sides in found.items() for node, devices in sides.items()
             for device in devices}
    lines, inside = [], False
    for raw in text.splitlines():
        words = raw.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            inside = words[1].lower() == cell
        elif inside and keyword.startswith(".ends"):
            for pair in PAIRS:
                for node in tank:
                    lines.append(f"vprobe_{pair}_{node} {node} probe_{pair}_{node} dc 0")
            inside = False
        elif inside and keyword in moved:
            pair, node = moved[keyword]
            if len(words) < 2 or words[1].lower() != node:
                raise TuningError(f"{keyword} continues on another line or has no drain on {node}")
            words[1] = f"probe_{pair}_{node}"
            raw = " ".join(words)
        lines.append(raw)
    return "\n".join(lines) + "\n"


def coupling_ratio(means):
    """Coupling pair's mean current over the sum of the PMOS pair's and the NMOS cross pair's.

    means maps each pair to its mean drain current, positive from the tank into the drains, so the PMOS pair
    must read negative and the NMOS pairs positive. Capacitive currents carry no mean over whole cycles.
    """
    missing = [pair for pair in PAIRS if pair not in means]
    if missing:
        raise TuningError(f"no mean current for the {', '.join(missing)} pair")
    values = {pair: float(means[pair]) for pair in PAIRS}
    if not all(np.isfinite(value) for value in values.values()):
        raise TuningError("a mean pair current is not a number")
    if values["pmos"] >= 0 or values["nmos"] <= 0 or values["coupling"] <= 0:
        raise TuningError(f"pair currents of the wrong sign: pmos {values['pmos']:.4g}, nmos {values['nmos']:.4g}, "
                          f"coupling {values['coupling']:.4g} A")
    return values["coupling"] / (-values["pmos"] + values["nmos"])


def whole_cycle_mean(time, current, edges):
    """Mean of a current between the first and last of a list of rising edges, so over whole cycles."""
    time, current = _finite(time, "time", 2), _finite(current, "current", 2)
    edges = _finite(edges, "edges", 2)
    if time.size != current.size:
        raise TuningError("the time and current records differ in length")
    start, stop = edges[0], edges[-1]
    if start < time[0] or stop > time[-1] or stop <= start:
        raise TuningError(f"the edges {start:.4g} to {stop:.4g} s lie outside the record")
    grid = np.linspace(start, stop, 20 * time.size)
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)) / (stop - start))


def band_gains(vtune, frequency, points):
    """Local gains of one band from exactly points measured (vtune, frequency) pairs, every one positive.

    Returns the midpoints and the slopes between neighbouring points. A point missing, not a number or out of
    order (a gain at or below zero) fails.
    """
    vtune = _finite(vtune, "vtune", points)
    frequency = _finite(frequency, "frequency", points)
    if vtune.size != points or frequency.size != points:
        raise TuningError(f"{frequency.size} frequencies at {vtune.size} vtune points, expected {points} of each")
    middles, gains = local_gains(vtune, frequency)
    if np.any(gains <= 0):
        raise TuningError(f"the band's frequency falls between {vtune[np.argmin(gains)]:.4f} and "
                          f"{vtune[np.argmin(gains) + 1]:.4f} V, so a point is garbled")
    return middles, gains


def fit_errors(vtune, frequency, model_frequency, model_gain, points):
    """Worst difference of a fitted tuning curve from one band's measured points.

    model_frequency and model_gain take an array of vtune. Returns the largest frequency error at a point (Hz)
    and the largest error of the model's gain at the middle of each span against the span's slope, as a
    fraction of that slope.
    """
    middles, gains = band_gains(vtune, frequency, points)
    vtune, frequency = np.asarray(vtune, dtype=float), np.asarray(frequency, dtype=float)
    fitted = np.asarray(model_frequency(vtune), dtype=float)
    slope = np.asarray(model_gain(middles), dtype=float)
    if fitted.shape != frequency.shape or slope.shape != gains.shape:
        raise TuningError("the fitted curve did not give one value for each point")
    if not (np.all(np.isfinite(fitted)) and np.all(np.isfinite(slope))):
        raise TuningError("the fitted curve gives a value that is not a number")
    return float(np.max(np.abs(fitted - frequency))), float(np.max(np.abs(slope - gains) / gains))
