#!/usr/bin/env python3
import resource
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loopdeck  # noqa: E402
from lib import measure, spice, spur  # noqa: E402

CHANNEL = 5240e6
F_REF = 160e6
T_REF = 1 / F_REF
LEVELS = {"low": 0.45, "mid": 0.6, "high": 0.75}
IOFF_FRACTION = 3 / 16

# phase search: charge per cycle over the cycles after the pump's replica and dummy have settled.
# the replica loop rings for about 8 cycles after the start, so each mean spans at least one ring.
SEARCH_CYCLES = 14
SETTLED_CYCLE = 6
SEARCH_COUNT = 5
CHARGE_TOLERANCE = 1e-15
SEARCH_RELTOL = 1e-4
SEARCH_STEP = {"step": 10e-12, "max": 20e-12}
FIRST_SPAN = 0.05e-9

# the ripple is about 0.5 mV on 0.6 V, so the ripple run needs a reltol well under 1e-3
RIPPLE_CYCLES = 14
RIPPLE_WINDOW = 8
RIPPLE_RELTOL = 1e-5
RIPPLE_STEP = {"step": 5e-12, "max": 10e-12}

# local gain: vtune stepped through a point either side of each level, each measured once settled
GAIN_SPAN = 0.04
FIRST_BANK = 4
# one code a run from the middle code: at ss the channel sits two codes above it, so the walk may need
# every code before it gives up
BANK_RUNS = 8
GAIN_STEP = {"step": 2e-12, "max": 3.6e-12}
GAIN_FIRST_END = 9e-9
GAIN_WINDOW = 3e-9
GAIN_SETTLE = 3e-9
WINDOW_EDGE = 0.45
HARMONICS = 8
LIMIT_DBC = -42
LOCK = """reference spur, vtune {level} V, div lag {lag_ns:.4f} ns
{header}
* the 1 tohm shunt and the nodeset let the bandgap and the pfd's latches find their state at ss and 105 c
.options method=trap reltol={reltol} rshunt=1e12
{nodeset}
vsupply vdd 0 {{vdd}}

* reference with real edges through its source resistance
vref ref_source 0 pulse(0 {{vdd}} {ref_delay:.6e} 0.3n 0.3n 2.825n {period:.6e})
rref ref_source ref_pin 50
cpad ref_pin 0 100f

* divider output, a clocked edge through a kit buffer
vdiv div_source 0 pulse(0 {{vdd}} {div_delay:.6e} 0.1n 0.1n 3.025n {period:.6e})
rdiv div_source div_drive 1k
xdivbuf fdiv div_drive vdd 0 sg13g2_buf_1
cwfdiv fdiv 0 20f

* bias block, the oscillator's outputs into their receivers' diodes
xbias vdd 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok bias
rsink_vco ib_vco 0 30k
rsink_bufi ib_bufi 0 30k
rsink_bufq ib_bufq 0 30k
rsink_divi ib_divi 0 30k
rsink_divq ib_divq 0 30k
rsink_mmd ib_mmd 0 30k
rsink_dmy ib_dmy 0 30k

xpfd vdd 0 ref_pin fdiv pfd_en up upb dn dnb win_up win_dn pfd
xcp vdd 0 up upb dn dnb cp_out cp_en icp0 icp1 ioff0 ioff1 ib_cp cp
vpump cp_out cpout 0
xlf vdd 0 cpout vtune hold cal vmid vt_low vt_high ib_lf lf
* varactors of the oscillator at its operating point, from an ac run
cvaractor vtune 0 0.67p
cwflags win_up 0 5f
cwflags2 win_dn 0 5f
cwlow vt_low 0 5f
cwhigh vt_high 0 5f

{controls}

.ic v(cpout)={level} v(vtune)={level} v(xlf.c1t)={level} v(xlf.c1b)=0
{transient}"""

LOCK_SAVES = ["v(ref_pin)", "v(fdiv)", "i(vpump)", "v(vtune)"]
GAIN_SAVES = ["v(ip)", "v(in)", "v(qp)", "v(qn)"]


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


class Bench:
    def __init__(self):
        self.corner = spice.corner()
        self.folder = self.corner.folder
        cells = Path(self.corner.netlist).read_text()
        for name in ("pfd", "cp", "lf", "bias", "qvco", "coil", "div2", "lobuf", "mmd_dummy"):
            if not spice.subckt_defined(cells, name):
                raise spice.SimulationError(f"cell {name} is missing from the netlist")
        self.header = loopdeck.header_lines(self.corner.header, self.corner.netlist)
        self.nodeset = loopdeck.block_nodeset(self.corner.header, self.corner.netlist, self.folder)
        self.bias_nodeset = spice.bias_part(self.nodeset)
        self.runs = 0

    def lock_run(self, label, level, lag, final):
        self.runs += 1
        name = f"lock_{label}_{self.runs}"
        step, reltol = (RIPPLE_STEP, RIPPLE_RELTOL) if final else (SEARCH_STEP, SEARCH_RELTOL)
        cycles = RIPPLE_CYCLES if final else SEARCH_CYCLES
        ref_delay = 1e-9
        stop = ref_delay + cycles * T_REF
        levels = {"pfd_en": 1, "cp_en": 1, "hold": 0, "cal": 0, "icp0": 0, "icp1": 1, "ioff0": 1, "ioff1": 1}
        text = LOCK.format(
            level=level, lag_ns=lag * 1e9, header=self.header, reltol=reltol, nodeset=self.nodeset,
            ref_delay=ref_delay, div_delay=ref_delay + lag, period=T_REF,
            controls=loopdeck.control_lines(levels, {}, names=list(levels)),
            transient=loopdeck.transient(name, step, stop, LOCK_SAVES))
        path = loopdeck.write_deck(self.folder, name, text)
        spice.run(path, self.folder / f"{name}.log")
        time, waves = spice.read_table(self.folder / f"{name}.txt", LOCK_SAVES, stop, step["max"])
        edges = measure.crossings(time, waves["v(ref_pin)"], self.corner.vdd / 2, "rise")
        divided = measure.crossings(time, waves["v(fdiv)"], self.corner.vdd / 2, "rise")
        spice.check_count(edges.size, cycles, "reference edges", path)
        spice.check_count(divided.size, cycles - 1, "divider edges", path)
        settled = edges[SETTLED_CYCLE:]
        # vpump reads the current from the pump into the filter
        charges = measure.cycle_charges(time, waves["i(vpump)"], settled)
        return {"time": time, "vtune": waves["v(vtune)"], "charge": float(np.mean(charges)), "stop": stop}

    def balance(self, label, level, start, slope):
        """Divider lag at which the pump's net charge per cycle is zero, so the filter holds the level.

        Secant steps from coarse runs, and every step after the first slope is checked by the ripple run.
        The slope found at the first level starts the others, where the pump current differs little.
        """
        points = [(start, self.lock_run(label, level, start, final=False)["charge"])]
        if slope is None:
            second = start + FIRST_SPAN
            points.append((second, self.lock_run(label, level, second, final=False)["charge"]))
            slope = spur.charge_slope(points[-2], points[-1])
        for _ in range(SEARCH_COUNT):
            lag = points[-1][0] - points[-1][1] / slope
            final = self.lock_run(label, level, lag, final=True)
            if abs(final["charge"]) <= CHARGE_TOLERANCE:
                return lag, final, slope, len(points) + 1
            points.append((lag, final["charge"]))
            slope = spur.charge_slope(points[-2], points[-1])
            points = points[-1:]
        raise spice.SimulationError(f"vtune {level} V: net charge {final['charge'] * 1e15:.3f} fC a cycle "
                                    f"after {SEARCH_COUNT} ripple runs")

    def gain_points(self):
        return [round(level + side * GAIN_SPAN, 4) for level in LEVELS.values() for side in (-1, 1)]

    def tuning_run(self, bank):
        """Frequency at a point either side of each level, in one run of the oscillator with its loads."""
        self.runs += 1
        name = f"gain_bank{bank}_{self.runs}"
        points = self.gain_points()
        steps = [GAIN_FIRST_END + index * (GAIN_SETTLE + GAIN_WINDOW) for index in range(len(points) - 1)]
        end = steps[-1] + GAIN_SETTLE + GAIN_WINDOW
        text = loopdeck.fit_deck(self.corner.header, self.corner.netlist, bank, points, steps, None,
                                 loopdeck.transient(name, GAIN_STEP, end, GAIN_SAVES), self.bias_nodeset)
        path = loopdeck.write_deck(self.folder, name, text)
        spice.run(path, self.folder / f"{name}.log")
        time, waves = spice.read_table(self.folder / f"{name}.txt", GAIN_SAVES, end, GAIN_STEP["max"])
        i_edges = measure.crossings(time, waves["v(ip)"] - waves["v(in)"], 0.0, "rise")
        q_edges = measure.crossings(time, waves["v(qp)"] - waves["v(qn)"], 0.0, "rise")
        running = GAIN_FIRST_END - GAIN_WINDOW
        if measure.quadrature_mode(i_edges[i_edges > running], q_edges[q_edges > running]) != 1:
            raise spice.SimulationError(f"{path}: the oscillator did not run with I leading Q")
        frequencies = []
        for window_end in [GAIN_FIRST_END] + [step + GAIN_SETTLE + GAIN_WINDOW for step in steps]:
            edges = i_edges[(i_edges > window_end - GAIN_WINDOW) & (i_edges <= window_end)]
            spice.check_count(edges.size, int(GAIN_WINDOW * 4.5e9), "oscillator edges in a window", path)
            frequencies.append(measure.frequency_from_crossings(edges))
        return dict(zip(points, frequencies))

    def holding_band(self):
        """The band that holds the channel between the window edges, one code a step as the band step would."""
        bank = FIRST_BANK
        for _ in range(BANK_RUNS):
            curve = self.tuning_run(bank)
            points = sorted(curve)
            frequency = np.array([curve[point] for point in points])
            if not np.all(np.diff(frequency) > 0):
                raise spice.SimulationError(f"bank {bank}: frequency does not rise with vtune")
            v_lock = float(np.interp(CHANNEL, frequency, points, left=-1.0, right=2.0))
            # a higher code is a lower band
            if v_lock < WINDOW_EDGE and bank < 7:
                bank += 1
            elif v_lock > self.corner.vdd - WINDOW_EDGE and bank > 0:
                bank -= 1
            else:
                return bank, v_lock, curve
        raise spice.SimulationError(f"no band holds {CHANNEL / 1e6:.0f} MHz inside the window "
                                    f"in {BANK_RUNS} runs, the last at {v_lock:.3f} V in bank {bank}")


def write_spectrum(folder, spectra, corner):
    with open(folder / "spectrum.csv", "w") as table:
        table.write("level,frequency_hz,dbc\n")
        for label, lines in spectra.items():
            for frequency, dbc in lines:
                table.write(f"{label},{frequency:.6e},{dbc:.3f}\n")
    figure, axes = plt.subplots(figsize=(6.4, 4.0))
    # the three levels are drawn side by side at each harmonic
    for index, label in enumerate(sorted(spectra, key=LEVELS.get)):
        lines = spectra[label]
        frequency = np.array([line[0] for line in lines]) / 1e6
        dbc = np.array([line[1] for line in lines])
        axes.vlines(frequency + 12 * (index - 1), -150, dbc, linewidth=3, color=f"C{index}",
                    label=f"vtune {LEVELS[label]:.2f} V")
    axes.axhline(LIMIT_DBC, color="red", linestyle="--", label="limit, 160 MHz only")
    axes.set_xlabel("offset from the carrier (MHz)")
    axes.set_ylabel("sideband (dBc)")
    axes.set_ylim(-150, -20)
    axes.set_title(f"reference sidebands from vtune ripple, schematic, {corner}")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "spur_spectrum.png", dpi=120)
    plt.close(figure)


def main():
    bench = Bench()

    start = cpu_seconds()
    bank, v_lock, curve = bench.holding_band()
    gain_cpu = cpu_seconds() - start
    print(f"bank = {bank}")
    print(f"vtune_channel_v = {v_lock:.4f}")

    spurs, ripples, spectra = {}, {}, {}
    lag, slope = IOFF_FRACTION * T_REF, None
    lock_cpu = 0.0
    for label in ("mid", "low", "high"):
        level = LEVELS[label]
        start = cpu_seconds()
        lag, final, slope, runs = bench.balance(label, level, lag, slope)
        lock_cpu += cpu_seconds() - start
        window_end = final["stop"]
        ripple = spur.ripple_amplitude(final["time"], final["vtune"], F_REF, RIPPLE_WINDOW, end=window_end)
        held = final["time"] >= window_end - RIPPLE_WINDOW * T_REF
        drift_mv = (final["vtune"][held][-1] - final["vtune"][held][0]) * 1e3
        low, high = round(level - GAIN_SPAN, 4), round(level + GAIN_SPAN, 4)
        gain = spur.local_gain(curve[low], curve[high], low, high)
        spurs[label] = spur.sideband_dbc(gain, ripple, F_REF)
        ripples[label] = ripple
        spectra[label] = spur.sidebands(final["time"], final["vtune"], gain, F_REF, RIPPLE_WINDOW, HARMONICS,
                                        end=window_end)

        print(f"vtune_{label}_v = {np.mean(final['vtune'][held]):.5f}")
        print(f"lag_{label}_ns = {lag * 1e9:.5f}")
        print(f"lock_runs_{label} = {runs}")
        print(f"charge_{label}_fc = {final['charge'] * 1e15:.4f}")
        print(f"drift_{label}_mv = {drift_mv:.5f}")
        print(f"ripple_{label}_mv = {ripple * 1e3:.5f}")
        print(f"f_{label}_mhz = {(curve[low] + curve[high]) / 2e6:.2f}")
        print(f"kvco_{label}_mhz_per_v = {gain / 1e6:.2f}")
        print(f"spur_{label}_dbc = {spurs[label]:.3f}")

    worst_label, worst_dbc = spur.worst(spurs)
    write_spectrum(bench.folder, spectra, bench.corner.name)
    print(f"ref_spur_dbc = {worst_dbc:.3f}")
    print(f"ripple_mv = {ripples[worst_label] * 1e3:.5f}")
    print(f"worst_level_v = {LEVELS[worst_label]:.2f}")
    print(f"lock_cpu_s = {lock_cpu:.1f}")
    print(f"gain_cpu_s = {gain_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, spur.SpurError, OSError, ValueError) as error:
        print(f"spur bench: {error}", file=sys.stderr)
        sys.exit(1)
