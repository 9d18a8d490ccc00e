#!/usr/bin/env python3
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import loopdeck  # noqa: E402
from lib import spice  # noqa: E402

# the hold is judged at the hot, low-supply end whatever the corner's own temperature and supply
HOLD_TEMP = 105
HOLD_VDD = 1.14

HELD_LEVEL = 0.6
HOLD_START = 2e-6
ENTRY_SETTLE = 20e-6
HOLD_TIME = 1e-3
STOP = HOLD_START + ENTRY_SETTLE + HOLD_TIME + 5e-6
SHORT_STOP = HOLD_START + ENTRY_SETTLE + 10e-6
MAX_STEP = 0.5e-6

# three sigma of the keeper offset across the open outer switch: the worst held level (+9.8 mV at 0.3 V)
# plus three times the 1.6 mV sigma of 20 fixed-seed mismatch samples at tt
KEEPER_OFFSET = 15e-3
C1_DRAWN = 123e-12
EQUIVALENCE_UV = 2

# the keeper's reference gate is tied to vss inside lf, so the bench reaches it in a copy
KEEPER_REFERENCE = r"^(xkb\s+db\s+)vss(\s+ks\s+ks\s+sg13_hv_pmos\b)"
LF_HEADER = r"^\.subckt\s+lf\s+(vdd vss cpout vtune hold cal vmid vt_low vt_high ibias)\s*$"

DECK = """c1 droop over a hold, {name}
.include {header}
.include {netlist}
{extra}
* the 1 tohm shunt and the nodeset from the bias block alone let the bandgap find its operating point at 105 c.
* the shunt adds 0.6 pa at c1's top plate, 5 uv over the hold.
.options method=trap reltol=1e-6 vntol=1e-8 abstol=1e-15 rshunt=1e12
{nodeset}
vsupply vdd 0 {{vdd}}

* bias block, the outputs not used here into their receivers' diodes
xbias vdd 0 ib_vco ib_bufi ib_bufq ib_divi ib_divq ib_mmd ib_dmy ib_cp ib_lf vmid bias_ok bias
rsink_vco ib_vco 0 30k
rsink_bufi ib_bufi 0 30k
rsink_bufq ib_bufq 0 30k
rsink_divi ib_divi 0 30k
rsink_divq ib_divq 0 30k
rsink_mmd ib_mmd 0 30k
rsink_dmy ib_dmy 0 30k

* pump tri-stated and phase detector held, as in standby
vref ref_source 0 0
rref ref_source ref_pin 50
cpad ref_pin 0 100f
vdiv div_source 0 0
xdivbuf fdiv div_source vdd 0 sg13g2_buf_1
xpfd vdd 0 ref_pin fdiv pfd_en up upb dn dnb win_up win_dn pfd
xcp vdd 0 up upb dn dnb cpout cp_en icp0 icp1 ioff0 ioff1 ib_cp cp
cwflags win_up 0 5f
cwflags2 win_dn 0 5f

* filter held
{filter}
cvaractor vtune 0 0.67p
clow vt_low 0 5f
chigh vt_high 0 5f

* controls from kit buffers through 1 kohm
{controls}

.ic v(cpout)={level} v(vtune)={level} v(xlf.c1t)={level} v(xlf.c1b)=0
.save v(cpout) v(vtune) v(xlf.c1t) v(xlf.c1b) v(xlf.swm) @n.xlf.xswa.nsg13_hv_nmos[ide]
.control
tran 10n {stop:.6e} 0 {max_step:.3e}
set wr_singlescale
wrdata {data} v(cpout) v(vtune) v(xlf.c1t) v(xlf.c1b) v(xlf.swm) @n.xlf.xswa.nsg13_hv_nmos[ide]
.endc
.end
"""

COLUMNS = ["cpout", "vtune", "c1t", "c1b", "swm", "iswitch"]
CONTROLS = {"hold": 1, "cal": 0, "pfd_en": 0, "cp_en": 0, "icp0": 0, "icp1": 1, "ioff0": 1, "ioff1": 1}


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def hot_header(text):
    """The corner's header with its temperature and supply replaced by those of the hold."""
    return spice.crossing_header(text, HOLD_TEMP, HOLD_VDD)


def control_lines(levels, hold_start):
    lines = []
    for name, level in levels.items():
        if name == "hold":
            source = f"pwl(0 0 {hold_start:.6e} 0 {hold_start + 0.2e-9:.6e} {{vdd}})"
        else:
            source = "{vdd}" if level else "0"
        lines += [f"v{name} {name}_source 0 {source}",
                  f"r{name} {name}_source {name}_drive 1k",
                  f"xbuf_{name} {name} {name}_drive vdd 0 sg13g2_buf_1"]
    return "\n".join(lines)


def keeper_copy(netlist_text):
    """lf as drawn with the keeper's reference gate brought out as a last port, keeper_ref."""
    found = re.search(r"^\.subckt\s+lf\s.*?^\.ends\b.*?$", netlist_text, re.M | re.S | re.I)
    if not found:
        raise spice.SimulationError("lf is missing from the netlist")
    body = found.group(0)
    body, headers = re.subn(LF_HEADER, r".subckt lf_offset \1 keeper_ref", body, count=1, flags=re.M | re.I)
    body, gates = re.subn(KEEPER_REFERENCE, r"\1keeper_ref\2", body, flags=re.M | re.I)
    if headers != 1 or gates != 1:
        raise spice.SimulationError(f"lf copy: {headers} subckt lines and {gates} keeper reference gates "
                                    "matched, expected one of each")
    return re.sub(r"^\.ends\b.*$", ".ends lf_offset", body, flags=re.M | re.I) + "\n"


def held_figures(time, waves, stop):
    start = HOLD_START + ENTRY_SETTLE
    end = min(start + HOLD_TIME, stop - 1e-6)
    c1 = waves["c1t"] - waves["c1b"]
    across = waves["c1b"] - waves["swm"]
    in_hold = (time >= start) & (time <= end)
    if np.count_nonzero(in_hold) < 10:
        raise spice.SimulationError(f"only {np.count_nonzero(in_hold)} points in the hold")
    c1_start, c1_end = np.interp([start, end], time, c1)
    return {
        "droop_mv": float(c1_end - c1_start) * 1e3,
        "offset_mv": float(np.interp(start, time, across)) * 1e3,
        "switch_na": float(np.mean(waves["iswitch"][in_hold])) * 1e9,
        "seconds": end - start,
    }


class Bench:
    def __init__(self, folder=None):
        self.corner = spice.corner()
        self.folder = Path(folder) if folder is not None else self.corner.folder
        self.folder.mkdir(parents=True, exist_ok=True)
        text = Path(self.corner.netlist).read_text()
        for name in ("lf", "cp", "pfd", "bias"):
            if not spice.subckt_defined(text, name):
                raise spice.SimulationError(f"cell {name} is missing from the netlist")
        self.header = self.folder / "header_hold.spice"
        self.header.write_text(hot_header(Path(self.corner.header).read_text()))
        self.copy = self.folder / "lf_offset.spice"
        self.copy.write_text(keeper_copy(text))
        self.extra = spice.kit_cells(self.corner.netlist, ["sg13g2_buf_1"])
        self.nodeset = loopdeck.block_nodeset(str(self.header), self.corner.netlist, self.folder)

    def run(self, name, offset=None, stop=STOP):
        if offset is None:
            filter_lines = "xlf vdd 0 cpout vtune hold cal vmid vt_low vt_high ib_lf lf"
        else:
            filter_lines = (f".include {self.copy}\n"
                            f"voffset keeper_ref 0 dc {offset:.6e}\n"
                            "xlf vdd 0 cpout vtune hold cal vmid vt_low vt_high ib_lf keeper_ref lf_offset")
        data = self.folder / f"{name}.txt"
        deck = self.folder / f"{name}.sp"
        deck.write_text(DECK.format(
            name=name, header=self.header, netlist=self.corner.netlist, extra=self.extra, nodeset=self.nodeset,
            filter=filter_lines, controls=control_lines(CONTROLS, HOLD_START),
            level=HELD_LEVEL, stop=stop, max_step=MAX_STEP, data=data))
        spice.run(deck, self.folder / f"{name}.log")
        time, waves = spice.read_table(data, COLUMNS, stop, MAX_STEP)
        return held_figures(time, waves, stop)

    def measure(self):
        """C1 change over the hold at both signs of the forced offset, with the checks that make it valid."""
        natural = self.run("natural_short", stop=SHORT_STOP)
        copy = self.run("copy_zero", offset=0.0, stop=SHORT_STOP)
        mismatch_uv = max(abs(copy["offset_mv"] - natural["offset_mv"]),
                          abs(copy["droop_mv"] - natural["droop_mv"])) * 1e3
        if mismatch_uv > EQUIVALENCE_UV:
            raise spice.SimulationError(f"the lf copy with 0 V at its keeper reference differs from lf by "
                                        f"{mismatch_uv:.2f} uV")
        results = {"natural": natural, "copy_mismatch_uv": mismatch_uv}
        for sign, label in ((1, "pos"), (-1, "neg")):
            source = sign * KEEPER_OFFSET - natural["offset_mv"] * 1e-3

            # one correction, because the keeper passes only about 98% of the forced source
            trial = self.run(f"trial_{label}", offset=source, stop=SHORT_STOP)
            source += sign * KEEPER_OFFSET - trial["offset_mv"] * 1e-3
            results[label] = self.run(f"hold_{label}", offset=source)
        return results


def worst_droop(results):
    """The held run whose C1 change has the largest magnitude."""
    held = [results[label] for label in ("pos", "neg")]
    return max(held, key=lambda result: abs(result["droop_mv"]))


def c1_droop_mv(work_dir):
    """Largest C1 change in mV (a magnitude) over 1 ms of hold at 105 C and 1.14 V, at the SIGNOFF_* corner."""
    return abs(worst_droop(Bench(work_dir).measure())["droop_mv"])


def main():
    start = cpu_seconds()
    results = Bench().measure()
    for label in ("pos", "neg"):
        print(f"offset_{label}_mv = {results[label]['offset_mv']:.4f}")
        print(f"c1_change_{label}_mv = {results[label]['droop_mv']:.5f}")
        print(f"switch_leak_{label}_na = {results[label]['switch_na']:.5f}")
    worst = worst_droop(results)
    print(f"keeper_natural_offset_mv = {results['natural']['offset_mv']:.4f}")
    print(f"copy_mismatch_uv = {results['copy_mismatch_uv']:.4f}")
    print(f"c1_droop_mv = {abs(worst['droop_mv']):.5f}")
    print(f"droop_current_na = {abs(worst['droop_mv']) * 1e-3 * C1_DRAWN / worst['seconds'] * 1e9:.5f}")
    print(f"droop_cpu_s = {cpu_seconds() - start:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, RuntimeError, OSError, ValueError) as error:
        print(f"droop bench: {error}", file=sys.stderr)
        sys.exit(1)
