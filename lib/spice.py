"""ngspice runs for every bench: the corner from signoff, one runner, and the checks on a record."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lib import cores

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# ngspice can print these and still exit 0 in batch mode
FAILURES = r"^\s*error|timestep too small|aborted|transient op failed"
# gmin stepping can print a singular matrix on its way to a good operating point in a dc sweep,
# whose end points are checked instead
RUN_FAILURES = FAILURES + r"|singular matrix"


class SimulationError(RuntimeError):
    pass


# the bias block's own nodes, as an operating point prints them
BIAS_NODES = r"xbias\.[a-z0-9_.]+|vmid"
BIAS_NODESET = ("v(xbias.", "v(vmid)", "v(ib_")


def nodeset(text, nodes, least, required=("vmid",)):
    """.nodeset of the nodes matching the pattern nodes among an operating point's printed 'node = value' lines."""
    values = re.findall(rf"^({nodes}) = (\S+)$", text, re.M | re.I)
    printed = {node.lower() for node, _ in values}
    missing = [node for node in required if node not in printed]
    if len(values) < least or missing:
        raise SimulationError(f"the operating point gave {len(values)} node voltages, {least} expected"
                              + (f", and no {' '.join(missing)}" if missing else ""))
    try:
        return ".nodeset " + " ".join(f"v({node})={float(value):.6g}" for node, value in values)
    except ValueError as failure:
        raise SimulationError("the operating point holds a value that is not a number") from failure


def bias_nodeset(text):
    return nodeset(text, BIAS_NODES, 10)


def bias_part(line):
    """The bias block's nodes, vmid and the bias outputs of a .nodeset line."""
    kept = [item for item in line.split()[1:] if item.lower().startswith(BIAS_NODESET)]
    if not any(item.lower().startswith("v(vmid)") for item in kept):
        raise SimulationError("the operating point gave no bias node voltages")
    return ".nodeset " + " ".join(kept)

def crossing_header(text, temp, vdd, passives=None):
    """A corner's header moved to a crossing: its temperature and supply replaced, and with passives (bcs or wcs)
    the rppd, cap_cmim and hbt sections too."""
    if passives is not None:
        for library in ("res", "cap", "hbt"):
            text, found = re.subn(rf"^(\.lib[ \t]+\S+[ \t]+{library})_\w+[ \t]*$", rf"\1_{passives}", text,
                                  flags=re.M | re.I)
            if found != 1:
                raise SimulationError(f"corner header: {found} {library} sections, expected one")
    text, temps = re.subn(r"^\.temp[ \t]+\S+[ \t]*$", f".temp {temp:g}", text, flags=re.M | re.I)
    text, supplies = re.subn(r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={vdd:g}", text,
                             flags=re.M | re.I)
    if temps != 1 or supplies != 1:
        raise SimulationError(f"corner header: {temps} .temp lines and {supplies} vdd lines, expected one of each")
    return text


@dataclass
class Corner:
    header: str
    netlist: str
    folder: Path
    vdd: float
    temp: float
    name: str
    seed: int | None


def corner():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"signoff environment incomplete: {' '.join(missing)}")
    seed = os.environ.get("SIGNOFF_SEED")
    return Corner(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"]),
                  float(os.environ["SIGNOFF_VDD"]), float(os.environ.get("SIGNOFF_TEMP", "27")),
                  os.environ.get("SIGNOFF_CORNER", "tt"), int(seed) if seed not in (None, "") else None)


def check_log(text, where, failures=FAILURES):
    found = re.search(failures, text, re.I | re.M)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:text.find("\n", found.end())]
        raise SimulationError(f"ngspice reported '{line.strip()}' in {where}")


def run(deck_path, log_path, failures=FAILURES):
    deck_path = Path(deck_path)
    with cores.core(), open(log_path, "w") as log:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=log, stderr=subprocess.STDOUT,
                              cwd=deck_path.parent)
    text = Path(log_path).read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} on {deck_path}, see {log_path}")
    check_log(text, log_path, failures)
    return text


def check_end(time, stop, step, where):
    """A record must reach its stop time within one step; a run that was cut short gives no figure."""
    time = np.asarray(time, dtype=float)
    if time.size == 0:
        raise SimulationError(f"{where} holds no time points")
    if not np.all(np.isfinite(time)):
        raise SimulationError(f"{where} holds a time point that is not a number")
    if time[-1] < stop - step:
        raise SimulationError(f"{where} ends at {time[-1] * 1e9:.3f} ns, short of {stop * 1e9:.3f} ns")


def check_count(found, expected, what, where):
    if found < expected:
        raise SimulationError(f"{where} has {found} {what}, expected {expected}")


def read_table(path, columns, stop=None, step=None):
    """Columns of a wrdata file written with wr_singlescale, time first; repeated time points are dropped."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as failure:
        raise SimulationError(f"{path} cannot be read: {failure}") from failure
    if data.shape[1] != len(columns) + 1 or data.shape[0] < 2:
        raise SimulationError(f"{path} has shape {data.shape}, expected {len(columns) + 1} columns")
    time = data[:, 0]
    keep = np.concatenate(([True], np.diff(time) > 0))
    if stop is not None:
        check_end(time, stop, step, path)
    return time[keep], {name: data[keep, index + 1] for index, name in enumerate(columns)}


def subckt_defined(text, name):
    return re.search(rf"^\s*\.subckt\s+{name}\s", text, re.I | re.M) is not None


def kit_cell(name):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS
    found = re.search(rf"^\.subckt {name} .*?^\.ends", path.read_text(), re.M | re.S)
    if not found:
        raise SimulationError(f"{name} not found in the kit's standard cells")
    return found.group(0)


def kit_cells(netlist, names):
    """Kit cells that a bench uses and the netlist does not hold, since a second definition would shadow it."""
    text = Path(netlist).read_text()
    return "\n".join(kit_cell(name) for name in names if not subckt_defined(text, name))
