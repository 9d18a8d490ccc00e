#!/usr/bin/env python3
import csv
import glob
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

from qvco import CODES, GAIN_POINTS, BenchError, Testbench, kit_cell, subckt_defined  # noqa: E402

from lib import tuning  # noqa: E402

# doc/plots/qvco_tuning.png is committed; make plots sweeps afresh, and a qvco bench table can be given instead
PLOT = os.path.join(ROOT, "doc/plots/qvco_tuning.png")
WORK = os.path.join(ROOT, "build/qvco_plot")
CELLS = ("qvco", "coil", "div2", "lobuf", "mmd", "bias")
VDD = 1.2
POINTS = 6
# sweep between the comparators' nominal references
SWEEP_MARGIN = 0.35

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
LIBRARIES = (("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
             ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"))


def write_inputs(kit):
    header = os.path.join(WORK, "header.spice")
    with open(header, "w") as out:
        for library, section in LIBRARIES:
            out.write(f".lib {kit}/{MODELS}/{library} {section}\n")
        out.write(f".temp 27\n.param vdd={VDD}\n")

    cells = "".join(open(os.path.join(ROOT, "ip", f"{name}.sp")).read() + "\n"
                    for name in CELLS if os.path.exists(os.path.join(ROOT, "ip", f"{name}.sp")))
    used = set(re.findall(r"\b(sg13g2_\w+)\b", cells))
    cells += "".join(kit_cell(name) + "\n" for name in sorted(used) if not subckt_defined(cells, name))
    netlist = os.path.join(WORK, "cells.spice")
    open(netlist, "w").write(cells)

    # the osdi models of the kit, one thread
    init_dir = os.path.join(WORK, "spice")
    os.makedirs(init_dir, exist_ok=True)
    with open(os.path.join(init_dir, ".spiceinit"), "w") as out:
        out.write("set num_threads=1\n")
        for model in sorted(glob.glob(f"{kit}/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi")):
            out.write(f"osdi {model}\n")
    os.environ["SPICE_USERINIT_DIR"] = init_dir
    return header, netlist


def sweep():
    os.makedirs(WORK, exist_ok=True)
    header, netlist = write_inputs(os.environ.get("PDK_ROOT", "/opt/pdk"))
    bench = Testbench(header, netlist, WORK, VDD)
    tunes = np.linspace(SWEEP_MARGIN, VDD - SWEEP_MARGIN, POINTS)
    rows = [bench.run(code, round(float(vtune), 4), "i", 50) for code in CODES for vtune in tunes]
    with open(os.path.join(WORK, "qvco_tuning_fine.csv"), "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    return rows, "tt, 1.2 V, 27 C, between the comparators' nominal references"


def from_bench(path):
    # the qvco bench's own table: i kick, 50 steps a cycle, the window measured at its corner
    with open(path) as table:
        rows = [{"code": int(r["code"]), "vtune": float(r["vtune"]), "kick": r["kick"], "steps": int(r["steps"]),
                 "f_ghz": float(r["f_ghz"]), "mode": int(r["mode"])} for r in csv.DictReader(table)]
    rows = [r for r in rows if r["kick"] == "i" and r["steps"] == 50]
    if any(sum(r["code"] == code for r in rows) < GAIN_POINTS for code in CODES):
        raise BenchError(f"{path} has fewer than {GAIN_POINTS} points in some band")
    return rows, "qvco bench at tt, 1.2 V, 27 C, in the measured window"


def main():
    # qvco_plot.py [TABLE [RUN]]: RUN names the run that made TABLE in the title
    rows, where = from_bench(sys.argv[1]) if len(sys.argv) > 1 else sweep()
    if len(sys.argv) > 2:
        where = f"{where}, {sys.argv[2]}"
    bad = [r for r in rows if r["mode"] != 1]
    if bad:
        raise BenchError(f"{len(bad)} points did not run with I leading")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.6, 5.6), dpi=90, sharex=True)
    for code in CODES:
        points = sorted((r["vtune"], r["f_ghz"]) for r in rows if r["code"] == code)
        vtune, frequency = np.array(points).T
        upper.plot(vtune, frequency, marker=".", label=f"code {code}")
        middle, gains = tuning.local_gains(vtune, frequency * 1e3)
        lower.plot(middle, gains, marker=".")
    for limit in (5.12, 5.38):
        upper.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    upper.set_ylabel("frequency (GHz)")
    upper.set_title(f"QVCO tuning, {where}", fontsize=8)
    upper.legend(fontsize=7, ncol=2)
    lower.set_xlabel("vtune (V)")
    lower.set_ylabel("local gain (MHz/V)")
    lower.set_ylim(bottom=0)
    for axes in (upper, lower):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(PLOT), exist_ok=True)
    figure.savefig(PLOT)
    print(f"wrote {PLOT}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, OSError) as error:
        print(f"qvco plot: {error}", file=sys.stderr)
        sys.exit(1)
