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
