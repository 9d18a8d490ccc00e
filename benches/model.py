#!/usr/bin/env python3
import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# this script's own folder would shadow the model package with this file
sys.path[0] = ROOT

from benches import pnoise  # noqa: E402
from lib import spice  # noqa: E402
from lib import tuning as tuning_lib  # noqa: E402
from model import filter as loop_filter  # noqa: E402
from model import fit  # noqa: E402
from model.loop import Controls, Synthesizer, Tuning  # noqa: E402
from model.mash import Mash, channel_fraction  # noqa: E402

PLOT = os.path.join(ROOT, "doc/plots/jitter_by_source.png")
CHANNELS = [5180e6 + 20e6 * k for k in range(8)]
SETTLE_CYCLES = 3000
RECORD_CYCLES = 1 << 15
SEGMENT_CYCLES = 1 << 14
BAND_LOW, BAND_HIGH = 10e3, 20e6
DEVICE_SOURCES = ("pump", "r1", "r3")
SOURCES = ("mash",) + DEVICE_SOURCES + ("vco", "refbuf")
SEED = 11
# window ends, vmid and two between, so the local gain follows the varactors' c-v curve
TUNING_POINTS = 5
# the loop model carries the filter's own noise, so the qvco estimate's vtune group is left out of it
FILTER_GROUP = pnoise.VTUNE_GROUP
ESTIMATE = ("# jitter and fractional spur are estimates from simulated sensitivities and device noise in the "
            "loop model, not a measured random jitter")


def phase_record(params, channel, band, sources=(), seed=None, cycles=RECORD_CYCLES):
    """Output phase in radians at each reference edge, less the channel's own ramp."""
    synthesizer = Synthesizer(params, seed=seed, sources=sources)
    vtune = synthesizer.tuning.vtune_for(band, channel)
    synthesizer.set_state(vtune, vtune, vtune)
    mash = Mash(16, channel_fraction(channel))
    counted = []
    for k in range(SETTLE_CYCLES + cycles):
        outputs = synthesizer.cycle(Controls(bank=band, modulus=mash.cycle()))
        if k >= SETTLE_CYCLES:
            if len(outputs.fdiv_edges) != 1 or outputs.win_up or outputs.win_dn:
                raise spice.SimulationError(f"the model is out of lock at {channel / 1e6:.0f} MHz, cycle {k}")
            counted.append(outputs.vco_cycles)
    excess = np.cumsum(np.array(counted) - channel / params.f_ref)
    return 2 * math.pi * (excess - excess.mean())


def phase_spectrum(phase, f_ref, segment=SEGMENT_CYCLES):
    """One-sided phase density (rad^2/Hz) by averaged Hann segments with half overlap."""
    if phase.size < segment:
        raise ValueError(f"a phase record of {phase.size} points is shorter than one segment")
    window = np.hanning(segment)
    total, count = 0.0, 0
    for start in range(0, phase.size - segment + 1, segment // 2):
        piece = phase[start:start + segment]
        piece = piece - np.polyval(np.polyfit(np.arange(segment), piece, 1), np.arange(segment))
        total = total + np.abs(np.fft.rfft(piece * window)) ** 2
        count += 1
    density = 2 * total / count / (f_ref * np.sum(window ** 2))
    return np.fft.rfftfreq(segment, 1 / f_ref), density


def integrated_jitter(phase, f_ref, f_out, low=BAND_LOW, high=BAND_HIGH):
    frequency, density = phase_spectrum(phase, f_ref)
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 10:
        raise ValueError("too few spectrum points between the jitter band's ends")
    variance = np.trapezoid(density[inside], frequency[inside])
    return math.sqrt(variance) / (2 * math.pi * f_out)


def fractional_spur_dbc(phase, f_ref, step):
    """Largest tone at a multiple of step up to f_ref / 2, as a single sideband against the carrier.

    A tone's bin holds the noise in it too, so below f_ref / 2 the figure is an upper bound on the tone.
    """
    size = phase.size
    if round(size * step / f_ref) * f_ref != size * step:
        raise ValueError("the record does not hold a whole number of spur periods")
    window = np.hanning(size)
    spectrum = np.fft.rfft((phase - phase.mean()) * window)
    worst, where = -math.inf, None
    for k in range(1, int(f_ref / 2 / step) + 1):
        index = round(k * step * size / f_ref)
        magnitude = np.abs(spectrum[index]) / np.sum(window)
        if 2 * index == size:
            # sampled once a reference cycle, a tone at f_ref / 2 shows only its part in phase with the
            # edges and is not split between two sidebands of the record
            magnitude /= 2
        level = 20 * math.log10(max(magnitude, 1e-30))
        if level > worst:
            worst, where = level, k * step
    return worst, where


def spur_step(channel, f_ref):
    fraction = channel_fraction(channel)
    return f_ref * math.gcd(fraction, 1 << 20) / (1 << 20)


def shaped_jitter(offsets, density, transfer, f_out, low=BAND_LOW, high=BAND_HIGH, points=400):
    """rms jitter (s) of a phase density (rad^2/Hz, one-sided, on offsets) seen through a loop transfer.

    transfer(f) gives the complex transfer from the source to the output phase. The density is taken
    log-log between its offsets, which must cover the band.
    """
    offsets, density = np.asarray(offsets, dtype=float), np.asarray(density, dtype=float)
    if offsets.size < 2 or offsets.size != density.size:
        raise ValueError("a phase density needs two or more offsets, one density each")
    if np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("a phase density must be positive over rising offsets")
    if offsets[0] > low * (1 + 1e-9) or offsets[-1] < high * (1 - 1e-9):
        raise ValueError(f"the phase density covers {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, not the jitter band")
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = np.exp(np.interp(np.log(grid), np.log(offsets), np.log(density)))
    variance = np.trapezoid(values * np.abs(transfer(grid)) ** 2, grid)
    return math.sqrt(variance) / (2 * math.pi * f_out)


def loop_transfers(params, gain, icp, channel):
    """Closed-loop transfers to the output phase: from the reference edge (low pass) and from the oscillator."""
    ratio = channel / params.f_ref
    values = params.filter_values()

    def reference(f):
        open_loop = loop_filter.open_loop(values, gain, icp, ratio, f)
        return open_loop / (1 + open_loop)

    def oscillator(f):
        return 1 / (1 + loop_filter.open_loop(values, gain, icp, ratio, f))

    return reference, oscillator


def edge_density(edge_jitter, f_ref, f_out, buffers=2):
    """Output phase density (rad^2/Hz, one-sided) of white timing jitter on every PFD input edge.

    Each edge's error is independent, so its density is flat to f_ref / 2. The divider-side buffer is a
    twin of the reference buffer with the same load and is counted with it.
    """
    if not edge_jitter >= 0 or not f_ref > 0:
        raise ValueError("edge jitter and reference frequency must be given")
    return buffers * 2 * edge_jitter ** 2 / f_ref * (2 * math.pi * f_out) ** 2


def vco_density(groups):
    """Phase density (rad^2/Hz, one-sided) from the qvco estimate's groups in dBc/Hz, the filter group left out."""
    kept = {group: np.asarray(value, dtype=float) for group, value in groups.items() if group != FILTER_GROUP}
    if not kept:
        raise ValueError("the qvco estimate holds no source group")
    return 2 * sum(10 ** (value / 10) for value in kept.values())


def total_jitter(shares):
    missing = [source for source in SOURCES if source not in shares]
    if missing:
        raise ValueError(f"jitter shares missing: {' '.join(missing)}")
    return math.sqrt(sum(shares[source] ** 2 for source in SOURCES))


def loop_figures(params, tuning, channel, band, icp_code=2):
    vtune = tuning.vtune_for(band, channel)
    gain = float(tuning.gain(band, vtune))
    icp = params.icp_codes[icp_code] / params.icp_codes[2] * float(np.interp(vtune, params.pump_levels, params.pump_up))
    bandwidth, margin = loop_filter.crossover(params.filter_values(), gain, icp, channel / params.f_ref)
    return vtune, gain, icp, bandwidth, margin


def cpu_seconds():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def run_model(vco=True):
    start = cpu_seconds()
    corner = spice.corner()
    print(f"# netlist {fit.netlist_digest(corner.netlist)}")
    params, found = fit.measure(corner, corner.folder, CHANNELS, points=TUNING_POINTS,
                                log=lambda text: print(f"# {text}"))
    edge, trip = fit.reference_jitter(corner, corner.folder)
    params = params.with_values(ref_edge_jitter=edge)
    fit_cpu = cpu_seconds()
    bands = fit.channel_bands(found["centre"], CHANNELS)
    print(ESTIMATE)

    print(f"pfd_reset_ps = {params.pfd_reset * 1e12:.1f}")
    for name, values in (("up", params.pump_up), ("dn", params.pump_down), ("offset", params.pump_offset)):
        for level, value in zip(("low", "mid", "high"), values):
            print(f"pump_{name}_{level}_ua = {value * 1e6:.2f}")
    print(f"pump_noise_on_pa = {math.sqrt(params.pump_noise_on) * 1e12:.3f}")
    print(f"pump_noise_offset_pa = {math.sqrt(params.pump_noise_offset) * 1e12:.3f}")
    print(f"refbuf_trip_v = {trip:.4f}")
    print(f"refbuf_edge_jitter_fs = {edge * 1e15:.2f}")

    # fitted curve against the measured points of every band a channel uses
    tuning = Tuning(params.tuning_vtune, params.tuning_hz)
    errors = {}
    for band in found["bands"]:
        errors[band] = tuning_lib.fit_errors(
            params.tuning_vtune, params.tuning_hz[band], lambda v, b=band: tuning.frequency(b, v),
            lambda v, b=band: tuning.gain(b, v), TUNING_POINTS)
        _, gains = tuning_lib.band_gains(params.tuning_vtune, params.tuning_hz[band], TUNING_POINTS)
        print(f"# band {band} local gains: " + " ".join(f"{g / 1e6:.1f}" for g in gains) + " MHz/V")
        print(f"tuning_band{band}_residual_mhz = {errors[band][0] / 1e6:.3f}")
        print(f"tuning_band{band}_gain_error_pct = {errors[band][1] * 100:.2f}")
    print(f"tuning_points = {TUNING_POINTS}")
    print(f"tuning_residual_mhz = {max(e[0] for e in errors.values()) / 1e6:.3f}")
    print(f"tuning_gain_error_pct = {max(e[1] for e in errors.values()) * 100:.2f}")

    # loop at every channel's lock point
    figures = {}
    for channel in CHANNELS:
        band = bands[channel]
        vtune, gain, icp, bandwidth, margin = loop_figures(params, tuning, channel, band)
        name = f"{channel / 1e6:.0f}"
        figures[channel] = {"band": band, "vtune": vtune, "gain": gain, "icp": icp, "bandwidth": bandwidth,
                            "margin": margin}
        print(f"band_{name} = {band}")
        print(f"vtune_{name}_v = {vtune:.4f}")
        print(f"gain_{name}_mhz_per_v = {gain / 1e6:.1f}")
        print(f"bandwidth_{name}_mhz = {bandwidth / 1e6:.3f}")
        print(f"margin_{name}_deg = {margin:.2f}")
        if not params.tuning_vtune[0] <= vtune <= params.tuning_vtune[-1]:
            raise spice.SimulationError(f"{name} MHz locks at {vtune:.3f} V, outside the window of band {band}")
    gains = [f["gain"] for f in figures.values()]
    print(f"margin_min_deg = {min(f['margin'] for f in figures.values()):.2f}")
    print(f"bandwidth_min_mhz = {min(f['bandwidth'] for f in figures.values()) / 1e6:.3f}")
    print(f"bandwidth_max_mhz = {max(f['bandwidth'] for f in figures.values()) / 1e6:.3f}")
    print(f"gain_spread = {max(gains) / min(gains):.3f}")

    # fractional spur at every channel, modulator only
    spurs, quiet = {}, {}
    for channel in CHANNELS:
        phase = phase_record(params, channel, bands[channel])
        quiet[channel] = phase
        level, where = fractional_spur_dbc(phase, params.f_ref, spur_step(channel, params.f_ref))
        spurs[channel] = level
        print(f"frac_spur_{channel / 1e6:.0f}_dbc = {level:.2f}")
        print(f"frac_spur_{channel / 1e6:.0f}_offset_mhz = {where / 1e6:.1f}")
    worst_spur = max(spurs, key=spurs.get)
    print(f"frac_spur_dbc = {spurs[worst_spur]:.2f}")
    print(f"frac_spur_channel_mhz = {worst_spur / 1e6:.0f}")

    highest = max(CHANNELS, key=lambda c: figures[c]["gain"])
    lowest = min(CHANNELS, key=lambda c: figures[c]["gain"])
    print(f"gain_highest_channel_mhz = {highest / 1e6:.0f}")
    print(f"gain_lowest_channel_mhz = {lowest / 1e6:.0f}")
    print(f"frac_spur_gain_high_dbc = {spurs[highest]:.2f}")
    print(f"frac_spur_gain_low_dbc = {spurs[lowest]:.2f}")

    # device noise through the model, each source alone with the modulator and all together
    chosen = sorted({highest, lowest, worst_spur})
    shares = {}
    for channel in chosen:
        band = bands[channel]
        name = f"{channel / 1e6:.0f}"
        modulator = integrated_jitter(quiet[channel], params.f_ref, channel)
        shares[channel] = {"mash": modulator}
        for source in DEVICE_SOURCES:
            alone = integrated_jitter(phase_record(params, channel, band, (source,), SEED), params.f_ref, channel)
            shares[channel][source] = math.sqrt(max(alone ** 2 - modulator ** 2, 0.0))
        together = integrated_jitter(phase_record(params, channel, band, DEVICE_SOURCES, SEED), params.f_ref, channel)
        print(f"jitter_loop_{name}_ps = {together * 1e12:.4f}")

        # reference and divider buffers through the loop's low pass
        reference, _ = loop_transfers(params, figures[channel]["gain"], figures[channel]["icp"], channel)
        flat = edge_density(params.ref_edge_jitter, params.f_ref, channel)
        shares[channel]["refbuf"] = shaped_jitter([BAND_LOW, BAND_HIGH], [flat, flat], reference, channel)
        for source in SOURCES:
            if source in shares[channel]:
                print(f"jitter_{name}_{source}_ps = {shares[channel][source] * 1e12:.4f}")
    model_cpu = cpu_seconds()
    if not vco:
        print("# the oscillator estimate was left out of this run, so it prints no total jitter")
        print(f"fit_cpu_s = {fit_cpu - start:.0f}")
        print(f"model_cpu_s = {model_cpu - fit_cpu:.0f}")
        print(f"cpu_s = {model_cpu - start:.0f}")
        return

    # oscillator by the pnoise bench's method, at vmid in the band of the highest gain
    vco_band = bands[highest]
    offsets, groups = pnoise.vco_phase_noise(corner, vco_band, None, corner.folder / "pnoise")
    density = vco_density(groups)
    print(f"vco_band = {vco_band}")
    print(f"vco_pn_1mhz_dbc = {10 * math.log10(np.interp(1e6, offsets, density) / 2):.2f}")
    pnoise_cpu = cpu_seconds()

    totals = {}
    for channel in chosen:
        name = f"{channel / 1e6:.0f}"
        _, oscillator = loop_transfers(params, figures[channel]["gain"], figures[channel]["icp"], channel)
        shares[channel]["vco"] = shaped_jitter(offsets, density, oscillator, channel)
        print(f"jitter_{name}_vco_ps = {shares[channel]['vco'] * 1e12:.4f}")
        totals[channel] = total_jitter(shares[channel])
        print(f"jitter_{name}_ps = {totals[channel] * 1e12:.4f}")
    worst = max(totals, key=totals.get)
    for source in SOURCES:
        print(f"jitter_{source}_ps = {shares[worst][source] * 1e12:.4f}")
    print(f"jitter_gain_high_ps = {totals[highest] * 1e12:.4f}")
    print(f"jitter_gain_low_ps = {totals[lowest] * 1e12:.4f}")
    print(f"jitter_channel_mhz = {worst / 1e6:.0f}")
    print(f"jitter_ps = {totals[worst] * 1e12:.4f}")

    end = cpu_seconds()
    print(f"fit_cpu_s = {fit_cpu - start:.0f}")
    print(f"model_cpu_s = {model_cpu - fit_cpu + end - pnoise_cpu:.0f}")
    print(f"pnoise_cpu_s = {pnoise_cpu - model_cpu:.0f}")
    print(f"cpu_s = {end - start:.0f}")


def read_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or " = " not in line:
            continue
        name, value = line.split(" = ", 1)
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            continue
    return figures


def plot(logs, run=None, output=PLOT):
    """Jitter by source at each corner's worst channel, from the model bench's printed figures."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corners = {}
    for log in logs:
        figures = read_figures(log)
        missing = [f"jitter_{source}_ps" for source in SOURCES if f"jitter_{source}_ps" not in figures]
        if missing or "jitter_ps" not in figures:
            raise ValueError(f"{log} lacks {' '.join(missing) or 'jitter_ps'}")
        corners[Path(log).parent.name] = figures
    figure, axes = plt.subplots(figsize=(7, 3.6))
    width = 0.8 / len(corners)
    for index, (corner, figures) in enumerate(corners.items()):
        positions = np.arange(len(SOURCES) + 1) + index * width
        values = [figures[f"jitter_{source}_ps"] for source in SOURCES] + [figures["jitter_ps"]]
        axes.bar(positions, values, width, label=f"{corner}, {figures['jitter_channel_mhz']:.0f} MHz")
    axes.set_xticks(np.arange(len(SOURCES) + 1) + 0.4 - width / 2, list(SOURCES) + ["total"])
    axes.axhline(1.5, color="k", linestyle="--", linewidth=0.8)
    axes.set_ylabel("rms jitter, 10 kHz to 20 MHz (ps)")
    axes.set_title("Loop model estimate by source" + (f", {run}" if run else ""), fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=120)


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "model"
    if mode == "model":
        run_model()
    elif mode == "loop":
        run_model(vco=False)
    elif mode == "plot":
        # model.py plot RUN LOG...: RUN names the run that printed the logs, in the title
        plot(sys.argv[3:], run=sys.argv[2])
    else:
        raise ValueError(f"unknown mode '{mode}'")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
