import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import First, Timer

from logic_cases import BANK, CONTROL, PERIOD_PS, Loop, wake_landing
from logic_measure import control_word
from model.loop import Synthesizer
from model.params import Params

PLAN = Path(os.environ.get("RELOCK_PLAN", "relock_plan.json"))
OUTPUT = Path(os.environ.get("RELOCK_OUTPUT", "relock_output.jsonl"))
FRACTION = 1 << 20
QUIET_CONTROLS = ("vco_en", "div_en", "buf_en", "div_rst_n", "pfd_en", "cp_en", "lf_hold", "lf_cal", "bank", "p",
                  "icp", "ioff")
ENTRY_LIMIT = 8
WAKE_LIMIT = 64


class RelockLoop(Loop):
    """The logic bench's loop with a noise-free model, so a standby can be carried in one filter step."""

    # the clock runs in the simulator, so a standby of 160000 cycles costs no python per cycle
    clock_options = {"impl": "gpi"}

    def __init__(self, dut, case, params):
        super().__init__(dut, case, params)
        self.model = Synthesizer(self.params, seed=None)

    def index(self):
        return len(self.records) - 1

    def kept_values(self):
        sequencer = self.dut.sequencer
        return sequencer.phase.value.to_signed(), int(sequencer.locked.value.to_signed())


def output(entry):
    with open(OUTPUT, "a") as handle:
        handle.write(json.dumps(entry) + "\n")


async def lock_in_band(loop, end, prefix_cycles):
    """Reset, the channel's word, hold bank with the end's band, and a fixed count of cycles."""
    await loop.start()
    await loop.step({"word_load": 1, "n_int": 16, "n_frac": end["n_frac"]})
    await loop.step({"word_load": 0})
    await loop.write(CONTROL, control_word(hold=1))
    await loop.write(BANK, end["band"])
    await loop.run(prefix_cycles)


async def survey(dut, plan, end):
    """The locked loop over the candidate stretch: the phase and remainder that a standby at each cycle keeps."""
    loop = RelockLoop(dut, f"survey_{end['name']}", Params.from_dict(plan["params"]))
    await lock_in_band(loop, end, plan["prefix_cycles"])
    cycles = []
    for _ in range(plan["candidate_cycles"]):
        pins = await loop.step()
        model = loop.records[-1]["model"]
        phase, locked = loop.kept_values()
        cycles.append({"index": loop.index(), "phase": phase, "remainder": locked % FRACTION,
                       "first_word": (locked >> 20) - plan["logic_latency"],
                       "edges": len(model.fdiv_edges), "flags": bool(model.win_up or model.win_dn),
                       "lock": pins["lock"], "bank": pins["bank"], "cp_en": pins["cp_en"],
                       "deviation": model.vco_cycles * plan["f_ref"] - end["channel"]})
    loop.finish()
    return cycles


async def relock(dut, plan, end, case):
    """One standby and wake from the locked loop, with standby driven so that the wanted phase is kept."""
    params = Params.from_dict(plan["params"])
    standby_time = plan["standby_cycles"] * params.period
    params = params.with_values(c1_leakage=-case["droop"] * params.c1 / standby_time)
    loop = RelockLoop(dut, f"relock_{end['name']}_{case['name']}", params)
    await lock_in_band(loop, end, plan["prefix_cycles"])
    while loop.index() < case["assert_index"] - 1:
        await loop.step()
    await loop.step({"standby": 1})
    asserted = loop.index()

    # entry: pump first, then the dividers and the oscillator
    entry = []
    for _ in range(ENTRY_LIMIT):
        pins = await loop.step()
        entry.append(pins)
        if pins["standby_ack"] and not pins["vco_en"]:
            break
    quiet = loop.records[-1]["pins"]
    if not (quiet["standby_ack"] and not quiet["vco_en"]):
        loop.check("standby reached", False, f"{len(entry)} cycles")
        loop.finish()
        return None
    phase, locked = loop.kept_values()
    kept_ok = loop.check("kept phase as surveyed", phase == case["phase"], f"{phase} against {case['phase']}")

    # quiet standby: the rtl counts on its own clock while the model carries the filter in one step
    remaining = plan["standby_cycles"] - (loop.index() - asserted)
    timer = Timer(remaining * PERIOD_PS, unit="ps")
    changes = [getattr(dut, name).value_change for name in QUIET_CONTROLS]
    loop.model.rest(remaining, loop.previous)
    fired = await First(timer, *changes)
    loop.check("controls quiet through standby", fired is timer)
    loop.cycle += remaining
    dut.standby.value = 0

    # wake, release and the run after it
    wake_start = len(loop.records)
    release = None
    deviation = []
    for _ in range(WAKE_LIMIT + plan["run_cycles"]):
        used = loop.previous
        pins = await loop.step()
        model = loop.records[-1]["model"]
        if used.vco_en or deviation:
            deviation.append(model.vco_cycles * plan["f_ref"] - end["channel"])
        if release is None and pins["div_rst_n"]:
            release = loop.index()
            first_word = pins["p"]
        if release is not None and loop.index() - release >= plan["run_cycles"]:
            break
    if release is None:
        loop.check("release after wake", False)
        loop.finish()
        return None

    offset, spread, first = wake_landing(loop, release + 1)
    landing = None if first is None or offset is None else first[0] - (offset + first[1] * first[2])
    after = loop.records[wake_start:]
    result = {
        "end": end["name"], "case": case["name"], "droop": case["droop"], "kept_ok": kept_ok,
        "phase": phase, "remainder": locked % FRACTION, "first_word": first_word,
        "rtl_first_word": (locked >> 20) - plan["logic_latency"],
        "landing": landing, "offset_spread": spread,
        "release_cycle": release - wake_start, "entry_cycles": len(entry),
        "pump_after_release": next((k for k, r in enumerate(after) if r["pins"]["cp_en"]), None),
        "banks": sorted({r["pins"]["bank"] for r in after}),
        "lost_lock": any(r["pins"]["lost_lock"] for r in after),
        "cal_fail": any(r["pins"]["cal_fail"] for r in after),
        "lock_cycle": next((k for k, r in enumerate(after) if r["pins"]["lock"]), None),
        "deviation": deviation,
    }
    output(result)
    loop.finish()
    return result


def candidates(cycles, entry_edges):
    """Kept states at the ends of the locked phase and of the first word's truncation."""
    usable = cycles[entry_edges:]
    picks = {"lag_max": max(usable, key=lambda c: c["phase"]), "lag_min": min(usable, key=lambda c: c["phase"]),
             "cut_max": max(usable, key=lambda c: c["remainder"]),
             "cut_min": min(usable, key=lambda c: c["remainder"])}
    return {name: {"phase": c["phase"], "assert_index": c["index"] - entry_edges} for name, c in picks.items()}


@cocotb.test()
async def relock_cases(dut):
    """Standby and wake of the real logic around the model at each lock point, kept state and droop sign."""
    plan = json.loads(PLAN.read_text())
    for end in plan["ends"]:
        cycles = await survey(dut, plan, end)
        output({"end": end["name"], "survey": cycles})
        for name, pick in candidates(cycles, plan["entry_edges"]).items():
            for droop in plan["droops"]:
                label = "down" if droop < 0 else "up"
                await relock(dut, plan, end, dict(pick, name=f"{name}_{label}", droop=droop))
