import json
import os
import sys
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

ROOT = Path(os.environ.get("LOGIC_ROOT", Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(ROOT))

from model.loop import Controls, Synthesizer, Tuning  # noqa: E402
from model.params import Params  # noqa: E402
from logic_measure import (capture_instants, control_word, lead_window, turned_bands, word_margin,  # noqa: E402
                           word_of)

PERIOD_PS = 6250
DRIVE_DELAY_PS = 100
PULSE_PS = 500
F_REF = 160e6
FRACTION = 1 << 20
PERIOD = 1 / F_REF
ANALOG = ROOT / "tests/cases/logic_analog.toml"
RESULTS = Path(os.environ.get("LOGIC_RESULTS", "logic_results.jsonl"))
SEED = 11

CHANNELS_MHZ = list(range(5180, 5321, 20))
CONTROL, IOFF, ICP, BANK = 0, 1, 2, 3
START_UP_LIMIT = 8000
RELOCK_LIMIT = 9000
LOCK_CYCLES = 128
WORD_MARGIN = 1.5e-9
DUTIES = (0.4, 0.6)

# the MMD's word register takes p two input cycles ahead of each fdiv edge, plus a delay that the mmd bench
# prints as capture_excess_ps: signoff sim signoff/driqo.toml mmd --corner ss and --corner ff on commit 62ca1cd,
# run folders build/work/mmd_ss and build/work/mmd_ff
CAPTURE_CYCLES = 2
CAPTURE_EXCESS = {"ss": 390.1e-12, "ff": 226.8e-12}

# local gain of each band's middle span, qvco bench at tt on qvco.sp md5 c61f26ff (QVCO tuning range note)
# The Icp table's defaults are taken from these gains, so the model's bands are turned about vmid to them.
QVCO_GAIN_TT = (367e6, 356e6, 347e6, 338e6, 332e6, 323e6, 316e6, 307e6)

def design_params():
    """Design values with every band at the qvco bench's gain, through its frequency at vmid."""
    design = Params.load(ANALOG)
    return design.with_values(tuning_hz=turned_bands(design.tuning_vtune, design.tuning_hz, design.vmid,
                                                     QVCO_GAIN_TT))


# one reference clock at a time, because every case resets the logic and starts its own
clocks = []


class Loop:
    """The RTL and the loop model, one reference period at a time.

    The model's cycle k is run at the RTL's rising edge k + 1, once the word that the RTL placed on p at the
    falling edge of cycle k is known, and its fdiv edges and flags are driven into the RTL one period late.
    The PFD, pump and filter live in the model, so the lag reaches only the counter, the lock detector and
    the comparators, which see one more cycle of delay.
    """

    # options of the reference clock
    clock_options = {}

    def __init__(self, dut, case, params=None):
        self.dut = dut
        self.case = case
        self.params = params or design_params()
        self.model = Synthesizer(self.params, seed=SEED)
        self.previous = None
        self.cycle = 0
        self.records = []
        self.checks = []
        self.locked_edges = []
        with open(RESULTS, "a") as handle:
            handle.write(json.dumps({"case": case, "check": "started", "passed": True, "detail": ""}) + "\n")

    # checks
    def check(self, name, passed, detail=""):
        passed = bool(passed)
        self.checks.append({"case": self.case, "check": name, "passed": passed, "detail": str(detail)})
        self.dut._log.info("%s %s: %s %s", "pass" if passed else "MISS", self.case, name, detail)
        return passed

    def figure(self, name, value):
        self.checks.append({"case": self.case, "check": "figure", "name": name, "value": float(value)})

    def finish(self):
        with open(RESULTS, "a") as handle:
            for entry in self.checks:
                handle.write(json.dumps(entry) + "\n")
            handle.write(json.dumps({"case": self.case, "check": "completed", "passed": True,
                                     "detail": f"{self.cycle} cycles"}) + "\n")

    # pins
    def bit(self, name):
        return int(getattr(self.dut, name).value)

    def outputs(self):
        names = ("lock", "cal_done", "cal_fail", "lost_lock", "reg_error", "standby_ack", "vco_en", "div_en",
                 "buf_en", "div_rst_n", "pfd_en", "cp_en", "lf_hold", "lf_cal", "bank", "p", "icp", "ioff")
        return {name: self.bit(name) for name in names}

    async def start(self):
        dut = self.dut
        for name in ("word_load", "wr_en", "standby", "fdiv", "win_up", "win_dn", "vt_low", "vt_high", "bias_ok"):
            getattr(dut, name).value = 0
        dut.wr_addr.value = 0
        dut.wr_data.value = 0
        dut.n_int.value = 16
        dut.n_frac.value = 0
        dut.rst_n.value = 1
        while clocks:
            clocks.pop().stop()
        clocks.append(Clock(dut.ref_clk, PERIOD_PS, unit="ps", **self.clock_options))
        clocks[-1].start()
        await Timer(1000, unit="ps")
        dut.rst_n.value = 0
        await RisingEdge(dut.ref_clk)
        await RisingEdge(dut.ref_clk)
        await Timer(DRIVE_DELAY_PS, unit="ps")
        dut.rst_n.value = 1

    async def pulse(self, delay_ps):
        await Timer(delay_ps, unit="ps")
        self.dut.fdiv.value = 1
        await Timer(PULSE_PS, unit="ps")
        self.dut.fdiv.value = 0

    async def step(self, actions=None):
        """One reference period; actions are pin writes made just after the rising edge."""
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        pins = self.outputs()
        phase = dut.sequencer.phase.value.to_signed() / FRACTION
        controls = Controls(
            vco_en=bool(pins["vco_en"]), div_en=bool(pins["div_en"]), div_rst_n=bool(pins["div_rst_n"]),
            pfd_en=bool(pins["pfd_en"]), cp_en=bool(pins["cp_en"]), lf_hold=bool(pins["lf_hold"]),
            lf_cal=bool(pins["lf_cal"]), bank=pins["bank"], icp=pins["icp"], ioff=pins["ioff"])
        result = None
        if self.previous is not None:
            self.previous.modulus = pins["p"]
            result = self.model.cycle(self.previous)
            if self.records and self.records[-1]["pins"]["lock"] and pins["lock"]:
                self.locked_edges.extend((edge, 2 / result.f_out) for edge in result.fdiv_edges)
        self.previous = controls
        self.records.append({"pins": pins, "phase": phase, "model": result})
        self.cycle += 1

        await Timer(DRIVE_DELAY_PS, unit="ps")
        if result is not None:
            dut.win_up.value = int(result.win_up)
            dut.win_dn.value = int(result.win_dn)
            dut.vt_low.value = int(result.vt_low)
            dut.vt_high.value = int(result.vt_high)
            dut.bias_ok.value = int(result.bias_ok)
            for edge in result.fdiv_edges:
                delay = max(1, int(round(edge * 1e12)) - DRIVE_DELAY_PS)
                cocotb.start_soon(self.pulse(delay))
        for name, value in (actions or {}).items():
            getattr(dut, name).value = value
        return pins

    async def run(self, cycles, until=None):
        """Run up to cycles periods; with until, stop at the first period whose pins satisfy it."""
        for k in range(cycles):
            pins = await self.step()
            if until is not None and until(pins):
                return k + 1
        return None

    async def write(self, address, data):
        await self.step({"wr_en": 1, "wr_addr": address, "wr_data": data})
        await self.step({"wr_en": 0})

    async def load_word(self, f_out_hz):
        n_int, n_frac = word_of(f_out_hz)
        await self.step({"word_load": 1, "n_int": n_int, "n_frac": n_frac})
        await self.step({"word_load": 0})

    # views of the record
    def window(self, count):
        return self.records[-count:]

    def model_window(self, count):
        return [r["model"] for r in self.records[-count:] if r["model"] is not None]

    def frequency_error(self, f_out_hz, count=256):
        """Mean output frequency over count periods from the oscillator's cycle count, less the channel."""
        cycles = sum(m.vco_cycles for m in self.model_window(count))
        return cycles * F_REF / count - f_out_hz

    def nearest_band(self, f_out_hz):
        frequencies = [self.model.tuning.frequency(b, self.params.vmid) for b in range(8)]
        return int(np.argmin([abs(f - f_out_hz) for f in frequencies]))

    def ever(self, name, records):
        return any(r["pins"][name] for r in records)


async def cold_start(loop, f_out_hz, writes=()):
    """Reset, load the word and any registers, and run until lock or the start-up limit."""
    await loop.start()
    await loop.load_word(f_out_hz)
    for address, data in writes:
        await loop.write(address, data)
    return await loop.run(START_UP_LIMIT, until=lambda pins: pins["lock"])


def check_locked(loop, f_out_hz, label, bank=None, limit_hz=50e3):
    """Lock, status bits, band and frequency after a settling run."""
    pins = loop.records[-1]["pins"]
    loop.check(f"{label}: lock", pins["lock"])
    loop.check(f"{label}: cal_done and no cal_fail", pins["cal_done"] and not pins["cal_fail"],
               f"cal_done {pins['cal_done']}, cal_fail {pins['cal_fail']}")
    if bank is not None:
        loop.check(f"{label}: bank {bank}", pins["bank"] == bank, f"bank {pins['bank']}")
    error = loop.frequency_error(f_out_hz)
    loop.check(f"{label}: mean frequency within {limit_hz / 1e3:.0f} kHz", abs(error) < limit_hz,
               f"{error / 1e3:.1f} kHz")


def wake_landing(loop, release_index):
    """Locked phase offset before standby and the first fdiv edge after the release.

    In lock the fdiv edge of a cycle lags the reference by a fixed offset plus the sequencer's running
    phase of two edges before, in input periods. The first edge after the release is aimed at the same sum
    with the phase kept through standby.
    """
    locked = [(r["model"], loop.records[k - 2]["phase"]) for k, r in enumerate(loop.records[:release_index])
              if k > 2 and r["model"] is not None and len(r["model"].fdiv_edges) == 1 and r["pins"]["lock"]]
    locked = locked[-256:]
    offsets = [m.fdiv_edges[0] - phase * 2 / m.f_out for m, phase in locked]
    first = None
    for k in range(release_index, min(release_index + 4, len(loop.records))):
        model = loop.records[k]["model"]
        if model is not None and model.fdiv_edges:
            first = (model.fdiv_edges[0], loop.records[k - 2]["phase"], 2 / model.f_out)
            break
    if not offsets:
        return None, None, first
    return float(np.mean(offsets)), float(np.ptp(offsets)), first


@cocotb.test()
async def cold_start_channels(dut):
    """Cold start at every channel of the list, and the modulus word against the capture edges in lock."""
    edges = []
    for f_mhz in CHANNELS_MHZ:
        loop = Loop(dut, f"cold_start_{f_mhz}")
        f_out = f_mhz * 1e6
        cycles = await cold_start(loop, f_out)
        loop.check("lock within 50 us", cycles is not None and cycles <= START_UP_LIMIT,
                   f"{cycles} cycles" if cycles else "no lock")
        await loop.run(512)
        check_locked(loop, f_out, "after 512 more cycles", bank=loop.nearest_band(f_out))
        loop.check("no lost_lock", not loop.ever("lost_lock", loop.records))
        loop.check("no window flag once locked",
                   not any(m.win_up or m.win_dn for m in loop.model_window(400)))
        edges.extend(loop.locked_edges)
        loop.finish()

    loop = Loop(dut, "word_timing")
    loop.check("fdiv edges in lock", len(edges) >= 512 * len(CHANNELS_MHZ), f"{len(edges)} edges")
    if edges:
        fdiv = [edge for edge, _ in edges]
        periods = [period for _, period in edges]
        low, high = lead_window(fdiv, PERIOD, DUTIES, WORD_MARGIN)
        loop.figure("fdiv_earliest_ns", min(fdiv) * 1e9)
        loop.figure("fdiv_latest_ns", max(fdiv) * 1e9)
        loop.figure("lead_low_ns", low * 1e9)
        loop.figure("lead_high_ns", high * 1e9)
        for corner, excess in CAPTURE_EXCESS.items():
            captures = capture_instants(fdiv, periods, CAPTURE_CYCLES, excess)
            margins = {duty: word_margin(captures, PERIOD, duty) for duty in DUTIES}
            worst = min(margins.values())
            loop.figure(f"capture_earliest_{corner}_ns", min(captures) * 1e9)
            loop.figure(f"capture_latest_{corner}_ns", max(captures) * 1e9)
            loop.figure(f"word_margin_{corner}_ns", worst * 1e9)
            loop.check(f"modulus word 1.5 ns from every capture at 40 and 60% duty, {corner} delays",
                       worst >= WORD_MARGIN, ", ".join(f"{margins[d] * 1e9:.3f} ns at {d:.0%}" for d in DUTIES))
    loop.finish()


@cocotb.test()
async def calibration_fails(dut):
    """A channel outside every band sets cal_fail, and vtune is parked at vmid, not railed."""
    # lines of 290 MHz/V, because at the qvco bench's 367 MHz/V band 0 reaches 92 MHz above its vmid
    # frequency, past the search's 80 MHz, and no channel would be found in band 0 and then run off its top
    design = Params.load(ANALOG)
    for f_out, label in ((5.60e9, "far_above"), (5.565e9, "end_of_bank")):
        loop = Loop(dut, f"cal_fail_{label}", params=design)
        cycles = await cold_start(loop, f_out)
        if cycles is None:
            await loop.run(1)
        loop.check("no lock", not loop.ever("lock", loop.records))
        await loop.run(8000, until=lambda pins: pins["cal_fail"])
        await loop.run(1500)
        pins = loop.records[-1]["pins"]
        loop.check("cal_fail set", pins["cal_fail"])
        loop.check("cal_done clear", not pins["cal_done"])
        tail = loop.window(1000)
        loop.check("pump and PFD off", not any(r["pins"]["cp_en"] or r["pins"]["pfd_en"] for r in tail))
        loop.check("bank held", len({r["pins"]["bank"] for r in tail}) == 1)
        vtune = [m.vtune for m in loop.model_window(500)]
        loop.check("vtune inside the window", min(vtune) > 0.38 and max(vtune) < 0.82,
                   f"{min(vtune):.3f} to {max(vtune):.3f} V")
        loop.check("no lost_lock", not loop.ever("lost_lock", loop.records))
        loop.finish()


@cocotb.test()
async def word_change_across_band(dut):
    """A word load while locked starts a bank search, with hold bank it does not."""
    loop = Loop(dut, "word_change_across_band")
    cycles = await cold_start(loop, 5180e6)
    loop.check("first lock", cycles is not None)
    await loop.run(200)
    first_bank = loop.records[-1]["pins"]["bank"]

    await loop.load_word(5320e6)
    await loop.run(4)
    early = loop.window(6)
    loop.check("search starts", loop.ever("lf_cal", early))
    loop.check("lock clears", not early[-1]["pins"]["lock"])
    loop.check("cal_done clears", not early[-1]["pins"]["cal_done"])
    cycles = await loop.run(RELOCK_LIMIT, until=lambda pins: pins["lock"])
    loop.check("relock", cycles is not None, f"{cycles} cycles")
    await loop.run(512)
    check_locked(loop, 5320e6, "5320 MHz", bank=loop.nearest_band(5320e6))
    loop.check("band changed", loop.records[-1]["pins"]["bank"] != first_bank,
               f"{first_bank} to {loop.records[-1]['pins']['bank']}")
    loop.check("no lost_lock", not loop.ever("lost_lock", loop.records))

    await loop.write(CONTROL, control_word(hold=1))
    held_bank = loop.records[-1]["pins"]["bank"]
    start = len(loop.records)
    await loop.load_word(5300e6)
    await loop.run(800)
    after = loop.records[start:]
    loop.check("hold bank: no search", not loop.ever("lf_cal", after))
    loop.check("hold bank: bank kept", all(r["pins"]["bank"] == held_bank for r in after))
    loop.check("hold bank: lock clears", not after[3]["pins"]["lock"])
    check_locked(loop, 5300e6, "hold bank at 5300 MHz")
    loop.check("no lost_lock", not loop.ever("lost_lock", loop.records))
    loop.finish()


@cocotb.test()
async def word_loaded_in_standby(dut):
    """A word loaded in standby starts the bank search after wake, never during standby."""
    loop = Loop(dut, "word_loaded_in_standby")
    cycles = await cold_start(loop, 5240e6)
    loop.check("first lock", cycles is not None)
    await loop.run(200)
    loop.dut.standby.value = 1
    await loop.run(40)
    loop.check("standby_ack", loop.records[-1]["pins"]["standby_ack"])
    await loop.load_word(5320e6)
    start = len(loop.records)
    await loop.run(300)
    loop.check("no search in standby", not loop.ever("lf_cal", loop.records[start:])
               and not loop.ever("vco_en", loop.records[start:]))
    loop.dut.standby.value = 0
    wake = len(loop.records)
    await loop.run(40)
    loop.check("search after wake", loop.ever("lf_cal", loop.records[wake:]))
    cycles = await loop.run(RELOCK_LIMIT, until=lambda pins: pins["lock"])
    loop.check("relock", cycles is not None, f"{cycles} cycles")
    await loop.run(512)
    check_locked(loop, 5320e6, "5320 MHz", bank=loop.nearest_band(5320e6))
    loop.check("no lost_lock", not loop.ever("lost_lock", loop.records))
    loop.finish()


@cocotb.test()
async def standby_and_wake(dut):
    """Lock and lost_lock through two standby and wake cycles, and the first fdiv edge at wake."""
    loop = Loop(dut, "standby_and_wake")
    f_out = 5200e6
    cycles = await cold_start(loop, f_out)
    loop.check("first lock", cycles is not None)
    await loop.run(600)

    for round_index in (1, 2):
        label = f"round {round_index}"
        loop.dut.standby.value = 1
        entry = len(loop.records)
        await loop.run(300)
        entering = loop.records[entry:]
        first_off = next((k for k, r in enumerate(entering) if not r["pins"]["cp_en"]), None)
        ack = next((k for k, r in enumerate(entering) if r["pins"]["standby_ack"]), None)
        order_ok = first_off is not None and ack is not None and ack == first_off + 1
        if order_ok:
            hold_pins = entering[first_off]["pins"]
            off_pins = entering[ack]["pins"]
            order_ok = (not hold_pins["pfd_en"] and hold_pins["lf_hold"] and hold_pins["vco_en"]
                        and hold_pins["div_rst_n"] and not off_pins["vco_en"] and not off_pins["div_en"]
                        and not off_pins["buf_en"] and not off_pins["div_rst_n"])
        loop.check(f"{label}: standby in two cycles, pump first", order_ok, f"pump off at {first_off}, ack at {ack}")
        loop.check(f"{label}: lock clears at standby entry", first_off is not None
                   and not any(r["pins"]["lock"] for r in entering[first_off + 1:]))
        loop.check(f"{label}: bank kept", len({r["pins"]["bank"] for r in loop.records[entry - 10:]}) == 1)

        loop.dut.standby.value = 0
        wake = len(loop.records)
        cycles = await loop.run(RELOCK_LIMIT, until=lambda pins: pins["lock"])
        waking = loop.records[wake:]
        release = next((k for k, r in enumerate(waking) if r["pins"]["div_rst_n"]), None)
        vco_on = next((k for k, r in enumerate(waking) if r["pins"]["vco_en"]), None)
        loop.check(f"{label}: divider released 16 cycles after the VCO",
                   release is not None and vco_on is not None and release - vco_on == 16,
                   f"vco at {vco_on}, release at {release}")
        loop.check(f"{label}: PFD and pump enabled after the release edge",
                   release is not None and not waking[release]["pins"]["pfd_en"]
                   and waking[release + 1]["pins"]["pfd_en"] and not waking[release]["pins"]["lf_hold"])
        lock_at = None if cycles is None else cycles - 1
        loop.check(f"{label}: lock after 128 clear cycles and within 200 of release",
                   lock_at is not None and release is not None and LOCK_CYCLES <= lock_at - release <= 200,
                   f"release at {release}, lock at {lock_at}")

        if release is not None:
            offset, spread, first = wake_landing(loop, wake + release + 1)
            loop.check(f"{label}: locked phase follows the kept modulator phase",
                       spread is not None and spread < 30e-12,
                       "no locked cycles" if spread is None
                       else f"offset {offset * 1e9:.3f} ns, spread {spread * 1e12:.1f} ps")
            if first is None or offset is None:
                loop.check(f"{label}: first fdiv edge after release", False, "none")
            else:
                edge, phase, period = first
                error = edge - (offset + phase * period) - loop.params.mmd_delay
                # the release is retimed to an input edge, so the aim holds to one input period
                loop.check(f"{label}: first fdiv edge within one input period of the locked phase",
                           abs(error) <= period + 10e-12,
                           f"edge {edge * 1e9:.3f} ns, aimed {(offset + phase * period) * 1e9:.3f} ns, "
                           f"error less the MMD delay {error * 1e9:.3f} ns, input period {period * 1e9:.3f} ns")
        await loop.run(512)
        check_locked(loop, f_out, f"{label} after wake")
        loop.check(f"{label}: no window flag after wake",
                   not any(m.win_up or m.win_dn for m in
                           (r["model"] for r in loop.records[wake:]) if m is not None))
        loop.check(f"{label}: no lost_lock", not loop.ever("lost_lock", loop.records))

    # a phase hit of 8 input periods in lock, with no command behind it
    loop.model.phase += 8
    hit = len(loop.records)
    await loop.run(64)
    loop.check("a phase hit in lock sets lost_lock", loop.ever("lost_lock", loop.records[hit:])
               and not loop.records[-1]["pins"]["lock"])
    await loop.run(600)
    loop.check("lost_lock stays set after relock", loop.records[-1]["pins"]["lost_lock"]
               and loop.records[-1]["pins"]["lock"])
    await loop.write(CONTROL, control_word())
    await loop.run(2)
    loop.check("a control write clears lost_lock", not loop.records[-1]["pins"]["lost_lock"])
    loop.finish()


@cocotb.test()
async def ioff_codes(dut):
    """Every Ioff code on two fractional channels: only 3/16 is taken, and lock holds at it."""
    for f_mhz in (5180, 5300):
        loop = Loop(dut, f"ioff_codes_{f_mhz}")
        f_out = f_mhz * 1e6
        cycles = await cold_start(loop, f_out)
        loop.check("lock at the reset code", cycles is not None)
        await loop.run(300)
        held = len(loop.records)
        for code in (0, 1, 2, 3):
            await loop.write(CONTROL, control_word())
            await loop.run(2)
            cleared = not loop.records[-1]["pins"]["reg_error"]
            await loop.write(IOFF, code)
            await loop.run(2)
            pins = loop.records[-1]["pins"]
            accepted = code == 3
            loop.check(f"code {code} {'accepted' if accepted else 'refused'}",
                       cleared and pins["reg_error"] != accepted and pins["ioff"] == 3,
                       f"reg_error cleared before {cleared}, reg_error {pins['reg_error']}, ioff {pins['ioff']}")
        await loop.run(300)
        loop.check("lock held through the writes at code 3", all(r["pins"]["lock"] for r in loop.records[held:]))
        check_locked(loop, f_out, "code 3")
        loop.check("no lost_lock", not loop.ever("lost_lock", loop.records))
        loop.finish()


@cocotb.test()
async def band_overlap(dut):
    """A channel that two bands hold locks with no step back, and a channel that neither holds fails."""
    loop = Loop(dut, "band_overlap_step")
    f_out = 5300e6
    writes = ((CONTROL, control_word(hold=1)), (BANK, 5))
    cycles = await cold_start(loop, f_out, writes)
    banks = [r["pins"]["bank"] for r in loop.records]
    loop.check("one step from band 5 to band 4", cycles is not None and 5 in banks and banks[-1] == 4,
               f"banks {sorted(set(banks))}, lock after {cycles}")
    await loop.run(1500)
    banks = [r["pins"]["bank"] for r in loop.records]
    banks = banks[banks.index(5):] if 5 in banks else banks
    changes = sum(1 for a, b in zip(banks, banks[1:]) if a != b)
    loop.check("no step back", changes == 1 and banks[-1] == 4, f"{changes} bank changes from band 5")
    check_locked(loop, f_out, "band 4")
    loop.check("no cal_fail", not loop.ever("cal_fail", loop.records))
    loop.finish()

    # every band drifts down by 1 MHz each 20 cycles until band 4 can no longer hold 5300 MHz
    loop = Loop(dut, "band_step_from_lock")
    f_out = 5300e6
    writes = ((CONTROL, control_word(hold=1)), (BANK, 4))
    cycles = await cold_start(loop, f_out, writes)
    loop.check("lock in band 4", cycles is not None and loop.records[-1]["pins"]["bank"] == 4,
               f"{cycles} cycles, bank {loop.records[-1]['pins']['bank']}")
    await loop.run(300)
    drift = len(loop.records)
    table = np.asarray(loop.params.tuning_hz)
    for shift in range(1, 41):
        loop.model.tuning = Tuning(loop.params.tuning_vtune, table - shift * 1e6)
        await loop.run(20)
        if loop.records[-1]["pins"]["bank"] != 4:
            break
    after = loop.records[drift:]
    banks = [r["pins"]["bank"] for r in after]
    step = next((k for k, b in enumerate(banks) if b != 4), None)
    loop.check("one step to band 3 while locked", step is not None and banks[step] == 3
               and after[step - 1]["pins"]["lock"], f"step at {step}, {shift} MHz of drift")
    cycles = await loop.run(RELOCK_LIMIT, until=lambda pins: pins["lock"])
    loop.check("relock after the step", cycles is not None, f"{cycles} cycles")
    await loop.run(512)
    check_locked(loop, f_out, "band 3")
    loop.check("no lost_lock through the step", not loop.ever("lost_lock", loop.records))
    loop.check("no cal_fail", not loop.ever("cal_fail", loop.records))
    loop.finish()

    # bands of 145 MHz/V about the same centres overlap by 10 MHz between bands 3 and 4
    design = Params.load(ANALOG)
    vtune = np.asarray(design.tuning_vtune)
    centres = [np.interp(design.vmid, vtune, row) for row in design.tuning_hz]

    def narrowed(gain):
        return design.with_values(tuning_hz=[list(c + gain * (vtune - design.vmid)) for c in centres])

    loop = Loop(dut, "band_overlap_thin", params=narrowed(145e6))
    f_out = 0.5 * (centres[3] + centres[4])
    cycles = await cold_start(loop, f_out)
    loop.check("lock in a 10 MHz overlap", cycles is not None, f"{cycles} cycles" if cycles else "no lock")
    await loop.run(1500)
    banks = [r["pins"]["bank"] for r in loop.records if r["pins"]["cal_done"] or r["pins"]["cal_fail"]]
    changes = sum(1 for a, b in zip(banks, banks[1:]) if a != b)
    loop.check("no step after the search", changes == 0 and banks[-1] in (3, 4),
               f"{changes} steps, bank {banks[-1] if banks else None}")
    check_locked(loop, f_out, "thin overlap")
    loop.check("no cal_fail", not loop.ever("cal_fail", loop.records))
    loop.finish()

    # bands of 100 MHz/V leave a gap between bands 3 and 4
    loop = Loop(dut, "band_gap_no_return", params=narrowed(100e6))
    await cold_start(loop, f_out)
    await loop.run(8000, until=lambda pins: pins["cal_fail"])
    await loop.run(1500)
    banks = [r["pins"]["bank"] for r in loop.records if r["pins"]["cal_done"] or r["pins"]["cal_fail"]]
    changes = sum(1 for a, b in zip(banks, banks[1:]) if a != b)
    loop.check("cal_fail after a step and the opposite comparator",
               loop.records[-1]["pins"]["cal_fail"] and changes == 1, f"{changes} steps after the search")
    loop.check("no lock", not loop.ever("lock", loop.records))
    vtune_end = [m.vtune for m in loop.model_window(500)]
    loop.check("vtune inside the window", min(vtune_end) > 0.38 and max(vtune_end) < 0.82,
               f"{min(vtune_end):.3f} to {max(vtune_end):.3f} V")
    loop.finish()


@cocotb.test()
async def bad_writes(dut):
    """Unused addresses and reserved values change nothing and set reg_error until a control write."""
    loop = Loop(dut, "bad_writes")
    await loop.start()
    await loop.load_word(5240e6)
    await loop.run(30)
    before = loop.records[-1]["pins"]
    bad = [(4, 0x0001), (5, 0xFFFF), (6, 0x0000), (7, 0x1234), (CONTROL, 0x0010 | control_word(enable=0)),
           (IOFF, 0x0007), (IOFF, 0x0000), (BANK, 0x000D)]
    for address, data in bad:
        await loop.write(CONTROL, control_word())
        await loop.run(2)
        cleared = not loop.records[-1]["pins"]["reg_error"]
        await loop.write(address, data)
        await loop.run(2)
        pins = loop.records[-1]["pins"]
        unchanged = all(pins[name] == before[name] for name in ("icp", "ioff", "vco_en"))
        loop.check(f"address {address} data {data:#06x}: reg_error set, nothing changed",
                   cleared and pins["reg_error"] and unchanged,
                   f"cleared before {cleared}, reg_error {pins['reg_error']}, icp {pins['icp']}, "
                   f"ioff {pins['ioff']}, vco_en {pins['vco_en']}")
    await loop.write(ICP, 0xFFFF)
    await loop.run(2)
    pins = loop.records[-1]["pins"]
    loop.check("valid table write keeps reg_error", pins["reg_error"] and pins["icp"] == 3)
    await loop.write(CONTROL, 0x0100 | control_word())
    await loop.run(2)
    loop.check("reserved control bits set reg_error", loop.records[-1]["pins"]["reg_error"])
    await loop.write(CONTROL, control_word())
    await loop.run(2)
    loop.check("control write clears reg_error", not loop.records[-1]["pins"]["reg_error"])
    loop.finish()
