#!/usr/bin/env python3
import argparse
import csv
import os
import re
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from lib import pnoise, spice  # noqa: E402

BANDS = (0, 7)
PLOT = os.path.join(ROOT, "doc/plots/phase_noise.png")

# figure names of the source groups
SHORT = {
    "tank and coil loss": "tank",
    "cross-coupled pairs": "pairs",
    "coupling pair": "coupling",
    "tails": "tails",
    "varactors and their feeds": "varactors",
    "bank switches": "bank",
    "tail bias": "tail_bias",
    "varactor bias": "varactor_bias",
    "bank switch ends": "bank_ends",
    pnoise.VTUNE_GROUP: "vtune_filter",
}
DEVICES_SHOWN = 8


def spectrum_rows(corner, result):
    rows = []
    spectra = dict(result.by_source)
    spectra["total"] = pnoise.total(result.by_source)
    for source, noise in spectra.items():
        for offset, value in zip(result.offsets, pnoise.dbc(noise)):
            rows.append({"corner": corner, "band": result.band, "source": source, "offset_hz": f"{offset:.6e}",
                         "dbc_hz": f"{value:.3f}"})
    return rows


def figure_name(path):
    return re.sub(r"\W", "_", path)


def main():
    corner = spice.corner()
    results = {band: pnoise.estimate(corner, band) for band in BANDS}

    def worst_of(values):
        return values[pnoise.worst(values)]

    at_1mhz = {band: pnoise.at_offset(result.offsets, pnoise.total(result.by_source))
               for band, result in results.items()}
    with_vtune = {band: pnoise.at_offset(result.offsets, pnoise.total(result.by_source, with_vtune=True))
                  for band, result in results.items()}
    vtune = {band: pnoise.at_offset(result.offsets, result.by_source[pnoise.VTUNE_GROUP])
             for band, result in results.items()}
    worst = pnoise.worst(at_1mhz)
    print(f"pn_1mhz_dbc = {at_1mhz[worst]:.2f}")
    print(f"pn_vtune_filter_dbc = {worst_of(vtune):.2f}")
    print(f"pn_with_vtune_1mhz_dbc = {worst_of(with_vtune):.2f}")
    print(f"worst_band = {worst}")
    for band, result in results.items():
        print(f"pn_band{band}_1mhz_dbc = {at_1mhz[band]:.2f}")
        for group in pnoise.SOURCE_GROUPS:
            if group in result.by_source:
                value = pnoise.at_offset(result.offsets, result.by_source[group])
                print(f"band{band}_{SHORT[group]}_1mhz_dbc = {value:.2f}")
        for name, value in result.figures.items():
            print(f"band{band}_{name} = {value:.5g}")
        for chain, prefix in (("oscillator", "lf_device"), (pnoise.VTUNE_GROUP, "vtune_device")):
            shown = sorted(result.devices[chain].items(), key=lambda item: -item[1])[:DEVICES_SHOWN]
            for path, linear in shown:
                print(f"band{band}_{prefix}_{figure_name(path)}_1mhz_dbc = {float(pnoise.dbc(linear)):.2f}")

    with open(corner.folder / "pnoise_spectrum.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=["corner", "band", "source", "offset_hz", "dbc_hz"])
        writer.writeheader()
        for result in results.values():
            writer.writerows(spectrum_rows(corner.name, result))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(used.ru_utime + used.ru_stime) / 60:.1f}")
    print("note: phase noise is an estimate from the impulse sensitivity function (charge kicks in a "
          "transient), .noise at the cycle's bias points, and the low-frequency nodes' .noise times their "
          "measured frequency sensitivity; ngspice has no periodic noise analysis")
    print(f"note: pn_1mhz_dbc counts the QVCO's devices, the coil loss, the tail bias from the bias block, "
          f"the varactor bias network and the bank switch ends; vtune is driven by the filter in cal at vmid, "
          f"and its noise, which belongs to the loop, is given apart as pn_vtune_filter_dbc")


def plot(paths):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spectra = {}
    for path in paths:
        with open(path) as table:
            for row in csv.DictReader(table):
                key = (row["corner"], int(row["band"]))
                spectra.setdefault(key, {}).setdefault(row["source"], []).append(
                    (float(row["offset_hz"]), float(row["dbc_hz"])))
    if not spectra:
        raise pnoise.PhaseNoiseError("no spectrum to draw")

    # worst corner and band at 1 MHz
    def at_1mhz(key):
        offsets, values = np.array(spectra[key]["total"]).T
        return np.interp(6.0, np.log10(offsets), values)

    key = max(spectra, key=at_1mhz)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for source, points in sorted(spectra[key].items(), key=lambda item: item[0] != "total"):
        offsets, values = np.array(points).T
        style, label = {"linewidth": 1}, source
        if source == "total":
            style, label = {"color": "black", "linewidth": 2}, "total, vtune apart"
        elif source == pnoise.VTUNE_GROUP:
            style = {"color": "grey", "linewidth": 1, "linestyle": ":"}
        axes.semilogx(offsets, values, label=label, **style)
    axes.axvline(1e6, color="grey", linewidth=0.5)
    axes.axhline(-108, color="red", linewidth=0.5, linestyle="--")
    axes.set_xlim(1e4, 20e6)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L (dBc/Hz)")
    axes.set_title(f"QVCO phase noise by source, ISF and .noise estimate, {key[0]}, band {key[1]}", fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(PLOT)


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--plot", nargs="+", metavar="CSV", help="draw the worst spectrum of the given bench tables")
    arguments = parser.parse_args()
    try:
        plot(arguments.plot) if arguments.plot else main()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"pnoise bench: {error}", file=sys.stderr)
        sys.exit(1)
