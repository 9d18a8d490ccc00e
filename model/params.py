import math
import tomllib
from dataclasses import dataclass, field, fields, replace


@dataclass
class Params:
    corner: str = "tt"
    temperature: float = 27.0

    # reference and supply
    f_ref: float = 160e6
    ref_duty: float = 0.5
    vdd: float = 1.2
    vmid: float = 0.6

    # filter
    r1: float = 3670.0
    c1: float = 123e-12
    c2: float = 6.40e-12
    r3: float = 8790.0
    c3: float = 1.87e-12
    c_varactor: float = 0.67e-12
    cal_resistance: float = 500.0
    keeper_conductance: float = 1e-5
    c1_leakage: float = 1.25e-9

    # comparators on vtune
    vt_low_trip: float = 0.35
    vt_high_headroom: float = 0.35

    # pump, currents at the pump levels for icp code 2 and ioff code 3
    icp_codes: list = field(default_factory=lambda: [100e-6, 150e-6, 200e-6, 250e-6])
    ioff_fractions: list = field(default_factory=lambda: [0.0, 1 / 16, 1 / 8, 3 / 16])
    pump_levels: list = field(default_factory=lambda: [0.35, 0.6, 0.85])
    pump_up: list = field(default_factory=lambda: [200e-6, 200e-6, 200e-6])
    pump_down: list = field(default_factory=lambda: [200e-6, 200e-6, 200e-6])
    pump_offset: list = field(default_factory=lambda: [37.5e-6, 37.5e-6, 37.5e-6])

    # pfd and dividers
    pfd_reset: float = 0.443e-9
    win_up_lead: float = 2.58e-9
    win_dn_lead: float = 0.34e-9
    mmd_delay: float = 43.2e-12
    release_latency: int = 3

    # oscillator, frequency at each tuning point for every band
    tuning_vtune: list = field(default_factory=list)
    tuning_hz: list = field(default_factory=list)

    # noise, one-sided densities
    pump_noise_on: float = 0.0
    pump_noise_offset: float = 0.0
    r1_noise: float | None = None
    r3_noise: float | None = None
    vco_noise_dbc: float | None = None
    vco_noise_offset: float = 1e6
    ref_edge_jitter: float = 0.0

    def __post_init__(self):
        boltzmann = 1.380649e-23
        kelvin = self.temperature + 273.15
        if self.r1_noise is None:
            self.r1_noise = 4 * boltzmann * kelvin / self.r1
        if self.r3_noise is None:
            self.r3_noise = 4 * boltzmann * kelvin / self.r3

    @classmethod
    def from_dict(cls, values):
        names = {item.name for item in fields(cls)}
        flat = {}
        for key, value in values.items():
            items = value.items() if isinstance(value, dict) else [(key, value)]
            for name, entry in items:
                if name not in names:
                    raise KeyError(f"unknown loop parameter '{name}'")
                if name in flat:
                    raise KeyError(f"loop parameter '{name}' given twice")
                flat[name] = entry
        params = cls(**flat)
        params.check()
        return params

    @classmethod
    def load(cls, path):
        with open(path, "rb") as handle:
            return cls.from_dict(tomllib.load(handle))

    def with_values(self, **changes):
        return replace(self, **changes)

    def check(self):
        if len(self.tuning_vtune) < 3 or not self.tuning_hz:
            raise ValueError("the tuning table needs three or more vtune points and one band")
        if any(b <= a for a, b in zip(self.tuning_vtune, self.tuning_vtune[1:])):
            raise ValueError(f"the tuning table's vtune points do not rise: {self.tuning_vtune}")
        for band, row in enumerate(self.tuning_hz):
            if len(row) != len(self.tuning_vtune):
                raise ValueError(f"band {band} of the tuning table has {len(row)} points, "
                                 f"expected {len(self.tuning_vtune)}")
            if not all(math.isfinite(value) and value > 0 for value in row):
                raise ValueError(f"band {band} of the tuning table holds a frequency that is not a positive number")
        for name in ("pump_up", "pump_down", "pump_offset"):
            if len(getattr(self, name)) != len(self.pump_levels):
                raise ValueError(f"{name} must have one current for each pump level")
        if len(self.icp_codes) != 4 or len(self.ioff_fractions) != 4:
            raise ValueError("icp and ioff each take four codes")
        for name in ("r1", "c1", "c2", "r3", "c3", "f_ref", "pfd_reset"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} must be positive")

    @property
    def period(self):
        return 1 / self.f_ref

    def filter_values(self):
        """Filter elements as model.filter takes them, the varactors counted in C3."""
        return {"r1": self.r1, "c1": self.c1, "c2": self.c2, "r3": self.r3, "c3": self.c3 + self.c_varactor}
