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

from qvco import CODES, BenchError, Testbench, kit_cell, subckt_defined  # noqa: E402

# doc/plots/qvco_tuning.png is committed, and this script (make plots) is what makes it
PLOT = os.path.join(ROOT, "doc/plots/qvco_tuning.png")
WORK = os.path.join(ROOT, "build/qvco_plot")
CELLS = ("qvco", "coil", "div2", "lobuf", "mmd")
VDD = 1.2
POINTS = 7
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


def main():
    os.makedirs(WORK, exist_ok=True)
    header, netlist = write_inputs(os.environ.get("PDK_ROOT", "/opt/pdk"))
    bench = Testbench(header, netlist, WORK, VDD)

    tunes = np.linspace(SWEEP_MARGIN, VDD - SWEEP_MARGIN, POINTS)
    rows = [bench.run(code, round(float(vtune), 4), "i", 50) for code in CODES for vtune in tunes]
    bad = [r for r in rows if r["mode"] != 1]
    if bad:
        raise BenchError(f"{len(bad)} points did not run with I leading")

    with open(os.path.join(WORK, "qvco_tuning_fine.csv"), "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    figure, axes = plt.subplots(figsize=(5.6, 3.8), dpi=100)
    for code in CODES:
        points = [r for r in rows if r["code"] == code]
        axes.plot([r["vtune"] for r in points], [r["f_ghz"] for r in points], marker=".", label=f"code {code}")
    for limit in (5.12, 5.38):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("QVCO tuning, tt, 1.2 V, 27 C, real loads, 50 steps a cycle", fontsize=9)
    axes.legend(fontsize=7, ncol=2)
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
