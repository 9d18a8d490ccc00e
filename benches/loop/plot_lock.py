#!/usr/bin/env python3
"""Lock transient plot from a loop run's trace: output frequency error and vtune per reference cycle.

Generates doc/plots/lock_transient.png (make plots) from the settling run of the loop bench; the PNG is committed with this generator.
"""

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CHANNEL = 5240e6


def main(trace_path, png_path, title="whole transistor deck, tt, channel 5240 MHz"):
    points = np.array(json.load(open(trace_path)))
    if points.ndim != 2 or points.shape[0] < 32:
        raise SystemExit(f"{trace_path} holds too few reference cycles to plot")
    time_us = points[:, 0] * 1e6
    error_mhz = (points[:, 1] - CHANNEL) / 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    top.plot(time_us, error_mhz, lw=0.8)
    top.axhline(0, color="k", lw=0.5)
    top.set_ylabel("f - 5240 MHz (MHz)")
    top.set_title(title, fontsize=9)
    bottom.plot(time_us, points[:, 2], lw=0.8)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(*sys.argv[1:])
