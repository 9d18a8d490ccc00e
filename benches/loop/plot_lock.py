#!/usr/bin/env python3
"""Lock transient of a loop run: output frequency error and vtune in each reference cycle.

    python3 benches/loop/plot_lock.py TRACE.json PNG [TITLE]

make plots writes doc/plots/lock_transient.png from the settling run at tt.
"""

import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CHANNEL = 5240e6
# freq_error_khz is the mean over this many reference cycles at the end of the run
JUDGED_CYCLES = 32


def main(trace_path, png_path, title="settling run, channel 5240 MHz"):
    points = np.array(json.load(open(trace_path)))
    if points.ndim != 2 or points.shape[1] != 3 or points.shape[0] < 2 * JUDGED_CYCLES:
        raise SystemExit(f"{trace_path} holds too few reference cycles to plot")
    time_us = points[:, 0] * 1e6
    error_mhz = (points[:, 1] - CHANNEL) / 1e6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True, dpi=100)
    top.plot(time_us, error_mhz, lw=0.8)
    top.axhline(0, color="k", lw=0.5)
    top.axvspan(time_us[-JUDGED_CYCLES], time_us[-1], color="0.9", lw=0)
    top.set_ylabel("f - 5240 MHz (MHz)")
    top.set_title(title, fontsize=9)
    bottom.plot(time_us, points[:, 2], lw=0.8)
    bottom.axvspan(time_us[-JUDGED_CYCLES], time_us[-1], color="0.9", lw=0)
    bottom.set_ylabel("vtune (V)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(png_path)


if __name__ == "__main__":
    main(*sys.argv[1:])
