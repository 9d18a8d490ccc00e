"""Edge-by-edge model of the synthesizer loop, one reference period a call."""

import bisect
import math
from dataclasses import dataclass, field

import numpy as np

from model.params import Params

GAUSS_NODES, GAUSS_WEIGHTS = np.polynomial.legendre.leggauss(6)
NODE_INVERSE = np.linalg.inv(np.vander(GAUSS_NODES, increasing=True))
SOURCES = ("pump", "r1", "r3", "vco")
SHORTEST_SEGMENT = 1e-16

# the per-segment arithmetic runs on plain floats, because numpy's call cost swamps work on three elements
SHIFTED_NODES = tuple(float(node) + 1 for node in GAUSS_NODES)
NODE_INVERSE_ROWS = tuple(tuple(float(value) for value in row) for row in NODE_INVERSE)


def dot(row, vector):
    total = 0.0
    for a, b in zip(row, vector):
        total += a * b
    return total


def interpolate(x, points, values):
    """np.interp's formula for one x inside the table."""
    if x >= points[-1]:
        return values[-1]
    j = bisect.bisect_right(points, x) - 1
    slope = (values[j + 1] - values[j]) / (points[j + 1] - points[j])
    return slope * (x - points[j]) + values[j]


@dataclass
class Controls:
    vco_en: bool = True
    div_en: bool = True
    div_rst_n: bool = True
    pfd_en: bool = True
    cp_en: bool = True
    lf_hold: bool = False
    lf_cal: bool = False
    bank: int = 4
    icp: int = 2
    ioff: int = 3
    modulus: int = 16


@dataclass
class Outputs:
    fdiv_edges: list
    win_up: bool
    win_dn: bool
    vt_low: bool
    vt_high: bool
    bias_ok: bool
    vtune: float
    f_out: float
    vco_cycles: float = 0.0
    cpout: float = 0.0
    c1_voltage: float = 0.0


class Tuning:
    """Oscillator frequency against vtune for each band, a cubic through the measured points."""

    def __init__(self, vtune, bands):
        vtune = np.asarray(vtune, dtype=float)
        self.low, self.high = float(vtune.min()), float(vtune.max())
        degree = min(3, len(vtune) - 1)
        self.coefficients = [tuple(float(c) for c in np.polyfit(vtune, np.asarray(row, dtype=float), degree))
                             for row in bands]
        self.slopes = [tuple(float(c) for c in np.polyder(np.array(c))) for c in self.coefficients]

    @staticmethod
    def horner(coefficients, x):
        y = 0.0
        for c in coefficients:
            y = y * x + c
        return y

    def frequency(self, band, vtune):
        # straight on from the window ends, so a railed loop sees no turning cubic
        if not np.ndim(vtune):
            return self.frequency_at(band, float(vtune))
        inside = np.minimum(np.maximum(vtune, self.low), self.high)
        value = self.horner(self.coefficients[band], inside)
        if np.any(inside != vtune):
            value = value + self.horner(self.slopes[band], inside) * (vtune - inside)
        return value

    def frequency_at(self, band, vtune):
        """frequency() of one vtune given as a float."""
        inside = min(max(vtune, self.low), self.high)
        value = self.horner(self.coefficients[band], inside)
        if inside != vtune:
            value = value + self.horner(self.slopes[band], inside) * (vtune - inside)
        return value

    def gain(self, band, vtune):
        return self.horner(self.slopes[band], np.clip(vtune, self.low, self.high))

    def vtune_for(self, band, frequency):
        low, high = self.low - 0.5, self.high + 0.5
        for _ in range(80):
            middle = 0.5 * (low + high)
            if self.frequency(band, middle) < frequency:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)


class Network:
    """State x = (C1 voltage, cpout, vtune); dx/dt = A x + B u for each filter mode, u constant in a segment.

    Inputs u: pump current into cpout, current across R1 (cpout to C1), current across R3 (cpout to vtune),
    and a unit input that carries the cal level and the C1 leakage.
    """

    def __init__(self, params):
        self.params = params
        self.modes = {}

    def mode(self, hold, cal):
        key = (bool(hold and not cal), bool(cal))
        if key not in self.modes:
            self.modes[key] = self._build(*key)
        return self.modes[key]

    def _build(self, hold, cal):
        p = self.params
        g1 = 0.0 if hold else 1 / p.r1
        g3 = 1 / p.r3
        c_tune = p.c3 + p.c_varactor
        conductance = np.array([[g1, -g1, 0.0], [-g1, g1 + g3, -g3], [0.0, -g3, g3]])
        unit = np.zeros(3)
        if hold:
            # the keeper drives cpout to the top of C1, so the open pair sees only the keeper's offset
            conductance[1, 0] -= p.keeper_conductance
            conductance[1, 1] += p.keeper_conductance
            unit[0] -= p.c1_leakage
        if cal:
            conductance[1, 1] += 1 / p.cal_resistance
            unit[1] += p.vmid / p.cal_resistance
        capacitance = np.array([p.c1, p.c2, c_tune])
        a = -conductance / capacitance[:, None]
        b = np.zeros((3, 4))
        b[1, 0] = 1.0
        if not hold:
            b[0, 1], b[1, 1] = 1.0, -1.0
        b[1, 2], b[2, 2] = -1.0, 1.0
        b[:, 3] = unit
        b /= capacitance[:, None]
        rates, vectors = np.linalg.eig(a)
        # an RC network has real rates, and the eigen solver's imaginary dust would cost time
        if np.max(np.abs(np.imag(rates))) > 1e-9 * np.max(np.abs(rates)):
            raise ValueError("the filter network has complex rates")
        rates, vectors = np.real(rates), np.real(vectors)
        inverse = np.linalg.inv(vectors)
        drive = inverse @ b

        def rows(matrix):
            return tuple(tuple(float(value) for value in row) for row in matrix)

        return {"rates": rates, "vectors": vectors, "inverse": inverse, "input": drive,
                "rate_values": tuple(float(rate) for rate in rates), "vector_rows": rows(vectors),
                "tune_row": rows(vectors)[2], "inverse_rows": rows(inverse), "input_rows": rows(drive)}

    @staticmethod
    def growth(rates, time):
        """exp(rate t) and (exp(rate t) - 1) / rate, with the limit t at rate 0."""
        product = rates[:, None] * time if np.ndim(time) else rates * time
        relative = np.divide(np.expm1(product), product, out=np.ones_like(product), where=product != 0)
        return np.exp(product), relative * time

    @staticmethod
    def rate_growth(rate, time):
        """growth() of one rate and one time, as floats."""
        product = rate * time
        if product == 0:
            return 1.0, time
        return math.exp(product), math.expm1(product) / product * time


class Synthesizer:
    """The loop from one reference rising edge to the next.

    The word in Controls.modulus is placed on p at this cycle's falling reference edge, so an fdiv edge before
    it captures the word of the cycle before. The MMD is released at the rising edge of the first cycle in which
    div_en, div_rst_n and vco_en are all set, and its first division is the word on p at that moment plus the
    release latency, counted from the next input edge.
    """

    def __init__(self, params: Params, seed=None, sources=SOURCES):
        self.params = params
        self.tuning = Tuning(params.tuning_vtune, params.tuning_hz)
        self.network = Network(params)
        self.sources = set(sources) if seed is not None else set()
        unknown = self.sources - set(SOURCES)
        if unknown:
            raise ValueError(f"unknown noise sources {sorted(unknown)}")
        streams = np.random.SeedSequence(0 if seed is None else seed).spawn(len(SOURCES))
        self.random = {name: np.random.default_rng(stream) for name, stream in zip(SOURCES, streams)}

        self.time = 0.0
        self.state = [params.vmid] * 3
        self.phase = 0.0
        self.boundary = None
        self.last_boundary = 0.0
        self.word = 16
        self.running = False
        self.pending_edges = []
        self.up = self.dn = False
        self.reset_at = None
        self.samples = []
        self.win_up = self.win_dn = False
        self.last = Controls()

    # initial conditions
    def set_state(self, c1_voltage, cpout, vtune):
        self.state = [float(c1_voltage), float(cpout), float(vtune)]

    def place_division(self, edge_time, word, controls):
        """Start in closed loop with an fdiv edge edge_time after the next reference edge (negative: before it)."""
        frequency = self.tuning.frequency(controls.bank, self.state[2]) / 2
        crossing = edge_time - self.params.mmd_delay
        self.running = True
        self.word = word
        self.last = controls
        self.phase = -crossing * frequency
        if edge_time >= 0:
            self.boundary = 0.0
            self.pending_edges = []
        else:
            self.boundary = float(word)
            self.dn = controls.pfd_en
            self.samples = [(self.time + edge_time + self.params.win_dn_lead + self.params.pfd_reset, "dn")]

    # pump and filter
    def pump_current(self, controls, cpout):
        p = self.params
        if not controls.cp_en:
            return 0.0
        scale = p.icp_codes[controls.icp] / p.icp_codes[2]
        offset_scale = p.ioff_fractions[controls.ioff] / p.ioff_fractions[3] * scale
        level = min(max(cpout, p.pump_levels[0]), p.pump_levels[-1])
        current = -offset_scale * interpolate(level, p.pump_levels, p.pump_offset)
        if self.up:
            current += scale * interpolate(level, p.pump_levels, p.pump_up)
        if self.dn:
            current -= scale * interpolate(level, p.pump_levels, p.pump_down)
        return current

    def noise_draws(self, controls, hold):
        """Unit normal draws of this segment, scaled to currents once the segment length is known."""
        p = self.params
        draws = []
        if "pump" in self.sources and controls.cp_en:
            density = p.pump_noise_offset + (p.pump_noise_on if (self.up or self.dn) else 0.0)
            draws.append((0, density, self.random["pump"].standard_normal()))
        if "r1" in self.sources and not hold:
            draws.append((1, p.r1_noise, self.random["r1"].standard_normal()))
        if "r3" in self.sources:
            draws.append((2, p.r3_noise, self.random["r3"].standard_normal()))
        return draws

    def advance(self, duration, controls):
        """Carry the filter and the oscillator phase over one segment.

        Returns the time carried and the crossing of the division boundary inside it, or None. A segment
        that holds a crossing is cut at the fdiv edge, so the pump sees the edge on time.
        """
        hold = controls.lf_hold and not controls.lf_cal
        mode = self.network.mode(controls.lf_hold, controls.lf_cal)
        rates, tune_row = mode["rate_values"], mode["tune_row"]
        modal = [dot(row, self.state) for row in mode["inverse_rows"]]
        draws = self.noise_draws(controls, hold)
        pump = self.pump_current(controls, self.state[1])
        growth = Network.rate_growth
        frequency = self.tuning.frequency_at

        def drive_for(length):
            inputs = [pump, 0.0, 0.0, 1.0]
            for index, density, draw in draws:
                # white noise held over the segment: a mean of density / (2 length) squared
                inputs[index] += draw * math.sqrt(density / (2 * length))
            return [dot(row, inputs) for row in mode["input_rows"]]

        def phase_curve(length, drive):
            # rate at the gauss nodes as a polynomial in s on [-1, 1], integrated in closed form
            half = 0.5 * length
            rate = []
            for shifted in SHIFTED_NODES:
                point = half * shifted
                vtune = 0.0
                for tune, rate_j, modal_j, drive_j in zip(tune_row, rates, modal, drive):
                    exponential, integral = growth(rate_j, point)
                    vtune += tune * (exponential * modal_j + integral * drive_j)
                rate.append(frequency(controls.bank, vtune) / 2)
            return tuple(half * dot(row, rate) for row in NODE_INVERSE_ROWS)

        def phase_at(curve, s):
            total = 0.0
            power_s, power_start = s, -1.0
            for k, c in enumerate(curve):
                total += c * (power_s - power_start) / (k + 1)
                power_s *= s
                power_start *= -1.0
            return total

        def rate_at(curve, s):
            total, power = 0.0, 1.0
            for c in curve:
                total += c * power
                power *= s
            return total

        def find_crossing(length, curve):
            target = self.boundary - self.phase
            if phase_at(curve, 1.0) < target:
                return None
            s = -1.0 + 2.0 * target / phase_at(curve, 1.0)
            for _ in range(8):
                step = (phase_at(curve, s) - target) / rate_at(curve, s)
                s = min(max(s - step, -1.0), 1.0)
                if abs(step) * length < 1e-16:
                    break
            return 0.5 * length * (s + 1)

        drive = drive_for(duration)
        curve = phase_curve(duration, drive) if controls.vco_en else None
        crossing = None
        if curve is not None and self.boundary is not None:
            crossing = find_crossing(duration, curve)
            if crossing is not None and crossing + self.params.mmd_delay < duration:
                shorter = max(crossing + self.params.mmd_delay, SHORTEST_SEGMENT)
                if draws:
                    duration = shorter
                    drive = drive_for(duration)
                    curve = phase_curve(duration, drive)
                    crossing = find_crossing(duration, curve)
                else:
                    # without noise the drive is unchanged, so the whole segment's curve is read at the cut
                    ratio = shorter / duration
                    s_cut = 2 * ratio - 1
                    self.phase += phase_at(curve, s_cut)
                    curve = None
                    duration = shorter

        if curve is not None:
            self.phase += phase_at(curve, 1.0)
        carried = []
        for rate_j, modal_j, drive_j in zip(rates, modal, drive):
            exponential, integral = growth(rate_j, duration)
            carried.append(exponential * modal_j + integral * drive_j)
        self.state = [dot(row, carried) for row in mode["vector_rows"]]
        return duration, crossing

    def rest(self, cycles, controls: Controls):
        """Carry a quiet standby of whole reference periods in one exact step.

        Only a state with the oscillator, PFD and pump off qualifies, because nothing then switches and the
        filter sees constant inputs.
        """
        if controls.vco_en or controls.pfd_en or controls.cp_en or self.sources:
            raise ValueError("rest needs the oscillator, pfd and pump off and a noise-free model")
        self.running = False
        self.boundary = None
        self.pending_edges = []
        self.up = self.dn = False
        self.reset_at = None
        self.samples = []
        self.win_up = self.win_dn = False
        if cycles > 0:
            self.advance(cycles * self.params.period, controls)
        self.time += cycles * self.params.period
        self.last = controls

    # one reference period
    def cycle(self, controls: Controls) -> Outputs:
        p = self.params
        period = p.period
        start = self.time
        end = start + period

        # oscillator and mmd state at the rising edge
        if controls.vco_en and not self.last.vco_en:
            self.phase = 0.0
        mmd_on = controls.vco_en and controls.div_en and controls.div_rst_n
        if not mmd_on:
            self.running = False
            self.boundary = None
            self.pending_edges = []
        elif not self.running:
            self.running = True
            self.boundary = math.floor(self.phase) + 1 + self.word + p.release_latency

        # reference edge
        if not controls.pfd_en:
            self.up = self.dn = False
            self.reset_at = None
            self.samples = []
            self.win_up = self.win_dn = False
        elif not self.up:
            self.up = True
            if self.dn:
                self.reset_at = start + p.pfd_reset
            self.samples.append((start + p.win_up_lead + p.pfd_reset, "up"))

        if "vco" in self.sources and controls.vco_en and p.vco_noise_dbc is not None:
            diffusion = 10 ** (p.vco_noise_dbc / 10) * (2 * math.pi * p.vco_noise_offset) ** 2
            self.phase += self.random["vco"].standard_normal() * math.sqrt(diffusion * period) / (4 * math.pi)

        falling = start + p.ref_duty * period
        word_placed = False
        edges = []
        now = start
        phase_start = self.phase
        while now < end:
            following = min(end, falling) if not word_placed else end
            if self.reset_at is not None:
                following = min(following, self.reset_at)
            for t, _ in self.samples:
                following = min(following, t)
            for t in self.pending_edges:
                following = min(following, t)
            following = max(following, now)

            if following - now > SHORTEST_SEGMENT:
                elapsed, crossing = self.advance(following - now, controls)
                if crossing is not None:
                    self.pending_edges.append(now + crossing + p.mmd_delay)
                    self.last_boundary = self.boundary
                    self.boundary = None
                following = now + elapsed
            now = following
            if now >= end:
                break

            # events due now
            if not word_placed and falling <= now:
                self.word = controls.modulus
                word_placed = True
            if self.reset_at is not None and self.reset_at <= now:
                self.up = self.dn = False
                self.reset_at = None
            for due in [edge for edge in self.pending_edges if edge <= now]:
                self.pending_edges.remove(due)
                edges.append(due - start)
                self.boundary = self.last_boundary + self.word
                if controls.pfd_en and not self.dn:
                    self.dn = True
                    if self.up:
                        self.reset_at = due + p.pfd_reset
                    self.samples.append((due + p.win_dn_lead + p.pfd_reset, "dn"))
            for sample in [s for s in self.samples if s[0] <= now]:
                self.samples.remove(sample)
                if sample[1] == "up":
                    self.win_up = self.up
                else:
                    self.win_dn = self.dn

        self.time = end
        self.last = controls
        vtune = float(self.state[2])
        f_out = float(self.tuning.frequency(controls.bank, vtune)) if controls.vco_en else 0.0
        return Outputs(
            fdiv_edges=edges, win_up=self.win_up, win_dn=self.win_dn,
            vt_low=vtune < p.vt_low_trip, vt_high=vtune > p.vdd - p.vt_high_headroom, bias_ok=True,
            vtune=vtune, f_out=f_out, vco_cycles=2 * (self.phase - phase_start),
            cpout=float(self.state[1]), c1_voltage=float(self.state[0]))


def locked_state(params, bank, word, icp=2, ioff=3, cycles=600):
    """(C1 voltage, cpout, vtune, fdiv lag) at a reference edge in integer-N lock, from a noise-free run."""
    synthesizer = Synthesizer(params, seed=None)
    vtune = synthesizer.tuning.vtune_for(bank, 2 * params.f_ref * word)
    synthesizer.set_state(vtune, vtune, vtune)
    for _ in range(cycles):
        outputs = synthesizer.cycle(Controls(bank=bank, icp=icp, ioff=ioff, modulus=word))
    if len(outputs.fdiv_edges) != 1:
        raise ValueError(f"band {bank} does not lock at modulus {word}")
    return outputs.c1_voltage, outputs.cpout, outputs.vtune, outputs.fdiv_edges[0]


def step_response(params, start, moduli, cycles, bank=None, icp=2, ioff=3, channel_hz=None):
    """Output frequency deviation of each reference cycle, in Hz, from a given state.

    start is (vtune, C1 voltage, phase error) or (vtune, C1 voltage, phase error, cpout), the phase error
    being the time from the first reference edge to the first fdiv edge (positive when the reference leads).
    Without cpout the pump's ripple at a reference edge in lock is put on cpout. moduli[k] is the division
    that the k-th fdiv edge starts. The deviation is taken from 2 f_ref times the mean of the moduli used,
    unless channel_hz is given.
    """
    vtune, c1_voltage, phase_error = start[:3]
    moduli = [int(m) for m in moduli]
    if len(moduli) < cycles + 1:
        raise ValueError(f"{cycles} cycles need {cycles + 1} moduli, {len(moduli)} given")
    tuning = Tuning(params.tuning_vtune, params.tuning_hz)
    if bank is None:
        target = 2 * params.f_ref * float(np.mean(moduli))
        bank = int(np.argmin([abs(tuning.frequency(b, vtune) - target) for b in range(len(params.tuning_hz))]))
    if len(start) > 3:
        cpout = start[3]
    else:
        word = round(tuning.frequency(bank, vtune) / (2 * params.f_ref))
        _, locked_cpout, locked_vtune, _ = locked_state(params, bank, word, icp, ioff)
        cpout = vtune + locked_cpout - locked_vtune

    synthesizer = Synthesizer(params, seed=None)
    synthesizer.set_state(c1_voltage, cpout, vtune)
    synthesizer.place_division(phase_error, moduli[0], Controls(bank=bank, icp=icp, ioff=ioff))

    if channel_hz is None:
        channel_hz = 2 * params.f_ref * float(np.mean(moduli[:cycles]))
    deviation = []
    for k in range(cycles):
        outputs = synthesizer.cycle(Controls(bank=bank, icp=icp, ioff=ioff, modulus=moduli[k + 1]))
        deviation.append(outputs.vco_cycles * params.f_ref - channel_hz)
    return np.array(deviation)
