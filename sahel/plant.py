"""Phase-domain plant around the control logic"""

import dataclasses
import json
import math
import pathlib

import numpy as np

from . import decks

ROOT = pathlib.Path(__file__).resolve().parents[1]
PARAMETER_FOLDER = ROOT / "benches" / "logic"

F_REF = decks.F_REF
DIVIDERS = {0: 10, 1: 12, 2: 14}
PRESETS = {(0, 0): decks.LOCK_POINTS[50], (1, 0): decks.LOCK_POINTS[25],
           (0, 1): decks.LOCK_POINTS[75]}
WINDOWS = (20e-12, 40e-12, 80e-12, 160e-12)
VC_HIGH, VC_LOW = 0.43, 0.22

# The lock window's flag follows the comparison's sample point by this much
LATE_DELAY = 0.2e-9

# Longest step of the phase integration between events
MAX_STEP = 250e-12

# Time constant of the duty corrector in the plant. The corrector settles within
# 500 ns, and 100 ns takes a 5% duty error under 0.1% in 400 ns.
DCC_TAU = 100e-9

# vctrl stays between the rails of the pump
V_FLOOR, V_CEILING = 0.0, 0.7

REQUIRED = ("source", "f_ref", "bands", "pump", "r", "c1", "c2", "k_reg", "vreg_settled",
            "start")
START_KEYS = ("delay", "tau_fast", "tau_slow", "tau_reg", "wake")


class PlantError(ValueError):
    pass


def _number(value, name, positive=True):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise PlantError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value) or (positive and value <= 0):
        raise PlantError(f"{name} must be {'positive and ' if positive else ''}finite, "
                         f"got {value}")
    return float(value)


@dataclasses.dataclass(frozen=True)
class Parameters:
    source: dict
    f_ref: float
    bands: np.ndarray
    pump: np.ndarray
    r: float
    c1: float
    c2: float
    k_reg: float
    vreg_settled: float
    delay: float
    tau_fast: float
    tau_slow: float
    tau_reg: float
    wake: float

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise PlantError("plant parameters are not a table")
        missing = [key for key in REQUIRED if key not in data]
        if missing:
            raise PlantError(f"plant parameters lack {', '.join(missing)}")
        unknown = sorted(set(data) - set(REQUIRED))
        if unknown:
            raise PlantError(f"unknown plant parameters {', '.join(unknown)}")
        source = data["source"]
        if not isinstance(source, dict) or not all(
                isinstance(source.get(key), str) and source[key]
                for key in ("generator", "corner", "commit")):
            raise PlantError("source must name the generator, corner and commit")
        try:
            bands = np.array(data["bands"], dtype=float)
            pump = np.array(data["pump"], dtype=float)
        except (TypeError, ValueError):
            raise PlantError("bands and pump must be tables of numbers") from None
        if bands.shape != (8, 4) or not np.all(np.isfinite(bands)):
            raise PlantError(f"bands must be 8 cubics of 4 finite coefficients, got shape "
                             f"{bands.shape}")
        if pump.shape != (8,) or not np.all(np.isfinite(pump)) or np.any(pump <= 0):
            raise PlantError("pump must hold 8 positive currents")
        start = data["start"]
        if not isinstance(start, dict) or sorted(start) != sorted(START_KEYS):
            raise PlantError(f"start must hold exactly {', '.join(START_KEYS)}")
        parameters = cls(
            source=dict(source), f_ref=_number(data["f_ref"], "f_ref"), bands=bands, pump=pump,
            r=_number(data["r"], "r"), c1=_number(data["c1"], "c1"), c2=_number(data["c2"], "c2"),
            k_reg=_number(data["k_reg"], "k_reg", positive=False),
            vreg_settled=_number(data["vreg_settled"], "vreg_settled"),
            delay=_number(start["delay"], "start delay", positive=False),
            tau_fast=_number(start["tau_fast"], "tau_fast"),
            tau_slow=_number(start["tau_slow"], "tau_slow"),
            tau_reg=_number(start["tau_reg"], "tau_reg"),
            wake=_number(start["wake"], "wake", positive=False))
        if not 0 <= parameters.wake < 1:
            raise PlantError(f"wake share must lie in [0, 1), got {parameters.wake}")
        middles = [parameters.band_frequency(band, decks.LOCK_POINTS[50]) for band in range(8)]
        if any(f <= 0 for f in middles):
            raise PlantError("a band has no positive frequency at the middle of the window")
        return parameters

    def to_dict(self):
        return {"source": dict(self.source), "f_ref": self.f_ref,
                "bands": self.bands.tolist(), "pump": self.pump.tolist(), "r": self.r,
                "c1": self.c1, "c2": self.c2, "k_reg": self.k_reg,
                "vreg_settled": self.vreg_settled,
                "start": {"delay": self.delay, "tau_fast": self.tau_fast,
                          "tau_slow": self.tau_slow, "tau_reg": self.tau_reg,
                          "wake": self.wake}}

    def band_frequency(self, band, vctrl):
        coefficients = self.bands[band]
        return float(((coefficients[3] * vctrl + coefficients[2]) * vctrl + coefficients[1])
                     * vctrl + coefficients[0])

    def middles(self):
        return [self.band_frequency(band, decks.LOCK_POINTS[50]) for band in range(8)]

    def scaled(self, factor):
        """The same plant with every band's frequency times factor."""
        return dataclasses.replace(self, bands=self.bands * factor)


def parameters(fits, currents, passives, k_reg, vreg_settled, start, source):
    """Plant parameter table from band fits, pump currents (UP, DN per gain code),
    filter passives (R, C1, C2), rail sensitivity (Hz/V), settled rail and regulator start.
    """
    if sorted(fits) != list(range(8)):
        raise PlantError(f"need fits of bands 0 to 7, got {sorted(fits)}")
    if sorted(currents) != list(range(8)):
        raise PlantError(f"need pump currents of gain codes 0 to 7, got {sorted(currents)}")
    bands = []
    for band in range(8):
        coefficients = fits[band].convert().coef
        bands.append([float(c) for c in np.pad(coefficients, (0, 4 - len(coefficients)))])
    r, c1, c2 = passives
    data = {"source": dict(source), "f_ref": F_REF, "bands": bands,
            "pump": [float(np.mean(currents[gain])) for gain in range(8)],
            "r": float(r), "c1": float(c1), "c2": float(c2), "k_reg": float(k_reg),
            "vreg_settled": float(vreg_settled),
            "start": {"delay": float(start.delay), "tau_fast": float(start.tau_fast),
                      "tau_slow": float(start.tau_slow), "tau_reg": float(start.tau_reg),
                      "wake": float(start.wake)}}
    Parameters.from_dict(data)
    return data


def parameter_path(corner):
    return PARAMETER_FOLDER / f"plant_{corner}.json"


def load(corner, path=None):
    path = pathlib.Path(path) if path is not None else parameter_path(corner)
    try:
        text = path.read_text()
    except OSError as error:
        raise PlantError(f"cannot read plant parameters {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise PlantError(f"garbled plant parameters {path}: {error}") from None
    parameters = Parameters.from_dict(data)
    if parameters.source["corner"] != corner:
        raise PlantError(f"{path} holds corner {parameters.source['corner']}, not {corner}")
    return parameters


# Loop filter: C2 on vctrl, R from vctrl to nz, C1 on nz

def filter_step(v, z, current, dt, r, c1, c2):
    """vctrl and nz after dt with a constant current into vctrl, exactly."""
    total = c1 + c2
    tau = r * c1 * c2 / total
    charge = c2 * v + c1 * z + current * dt
    settled = current * tau / c2
    difference = settled + (v - z - settled) * math.exp(-dt / tau)
    return (charge + c1 * difference) / total, (charge - c2 * difference) / total


@dataclasses.dataclass
class Controls:
    """Logic outputs that the plant follows."""
    band: int = 4
    gain: int = 4
    nsel: int = 1
    pump_en: int = 0
    preset: int = 1
    p25: int = 0
    p75: int = 0
    dcc_en: int = 0
    fast: int = 1
    ring_rst: int = 1
    win: int = 2


class Detector:
    """One tri-state comparison path: +1 while UP is high, -1 while DN is high."""

    def __init__(self):
        self.state = 0
        self.lead = None

    def edge(self, time, reference):
        step = 1 if reference else -1
        before = self.state
        self.state = max(-1, min(1, self.state + step))
        if before == 0 and self.state != 0:
            self.lead = time
            return True
        return False


class Plant:
    """Filter, rail, duty corrector, ring phase and detector, advanced between events."""

    def __init__(self, parameters, source_duty=0.5, windows=WINDOWS):
        self.p = parameters
        self.source_duty = source_duty
        self.windows = tuple(windows)
        self.controls = Controls()
        self.t = 0.0
        self.v = self.z = PRESETS[(0, 0)]
        self.reference = 0.0
        self.rail = 0.0
        self.phase = 0.0
        self.detectors = {True: Detector(), False: Detector()}
        self.late = 0
        self.checks = []
        self.outbox = []
        self.vc_hi = 0
        self.vc_lo = 0
        self.fb = 0
        self.dcc_on_at = None
        self.frequency_scale = 1.0
        self.frequency_override = None
        self.control_cut = False
        self.cut_vctrl = None
        self.fb_edges = 0
        self.fb_rises = []

        # A ring that does not start after its first releases from reset stays
        # still until it is reset again
        self.dead_starts = 0
        self.releases = 0
        self.dead = False

    # Logic outputs

    def apply(self, controls):
        if controls.nsel not in DIVIDERS:
            raise PlantError(f"divider select {controls.nsel:02b} at {self.t * 1e9:.3f} ns")
        if self.controls.ring_rst and not controls.ring_rst:
            self.releases += 1
            self.dead = self.releases <= self.dead_starts
        if controls.dcc_en and not self.controls.dcc_en:
            self.dcc_on_at = self.t
        if not controls.dcc_en:
            self.dcc_on_at = None
        self.controls = controls

    # Analog state

    def duty(self, time):
        """Duty of the corrected reference that the detector sees."""
        if self.dcc_on_at is None:
            return self.source_duty
        return 0.5 + (self.source_duty - 0.5) * math.exp(-(time - self.dcc_on_at) / DCC_TAU)

    def current(self):
        c = self.controls
        if not c.pump_en or c.preset:
            return 0.0
        up = any(d.state > 0 for d in self.detectors.values())
        dn = any(d.state < 0 for d in self.detectors.values())
        return self.p.pump[c.gain] * (int(up) - int(dn))

    def reference_at(self, dt):
        """Share of the regulator's filtered reference dt after self.t."""
        start = max(self.t, self.p.delay)
        span = self.t + dt - start
        if span <= 0:
            return self.reference
        tau = self.p.tau_fast if self.controls.fast else self.p.tau_slow
        return 1 - (1 - self.reference) * math.exp(-span / tau)

    def rail_at(self, dt):
        """Share of the settled rail dt after self.t.

        The rail follows its reference through the regulator's lag once the
        reference has reached the wake share, and decays to zero below it. The
        choice between the two is made at the start of a step (250 ps at most).
        """
        if dt <= 0:
            return self.rail
        lag = self.p.tau_reg
        if self.reference < self.p.wake:
            return self.rail * math.exp(-dt / lag)
        start = max(self.t, self.p.delay)
        if self.t + dt <= start:
            return self.rail
        tau = self.p.tau_fast if self.controls.fast else self.p.tau_slow
        if abs(tau - lag) < 1e-3 * lag:
            tau = lag * 1.001
        gap = 1 - self.reference
        a = gap * tau / (tau - lag)
        decay = math.exp(-dt / lag)
        return 1 - a * math.exp(-dt / tau) + (self.rail - 1 + a) * decay

    def vctrl_at(self, dt, current):
        if self.controls.preset:
            return self.v
        return filter_step(self.v, self.z, current, dt, self.p.r, self.p.c1, self.p.c2)[0]

    def ring_frequency(self, vctrl, rail):
        if self.frequency_override is not None:
            return self.frequency_override
        c = self.controls
        frequency = (self.p.band_frequency(c.band, vctrl)
                     + self.p.k_reg * self.p.vreg_settled * (rail - 1))
        return max(0.0, frequency * self.frequency_scale)

    def fb_rate(self, dt, current):
        """fb cycles a second, dt after self.t."""
        if self.controls.ring_rst or self.dead:
            return 0.0
        vctrl = self.cut_vctrl if self.control_cut else self.vctrl_at(dt, current)
        n = DIVIDERS[self.controls.nsel]
        return self.ring_frequency(vctrl, self.rail_at(dt)) / n

    def phase_gain(self, dt, current):
        """fb cycles from self.t to self.t + dt (Simpson)."""
        if dt <= 0:
            return 0.0
        return dt / 6 * (self.fb_rate(0.0, current) + 4 * self.fb_rate(dt / 2, current)
                         + self.fb_rate(dt, current))

    def cut_control(self, frequency=None):
        """Disconnect the ring from vctrl, holding it at its present frequency or a given one."""
        self.cut_vctrl = self.v
        self.control_cut = True
        self.frequency_override = frequency

    def move(self, dt, current):
        """Advance the filter, rail and phase by dt with a constant pump current."""
        if dt <= 0:
            return
        self.phase += self.phase_gain(dt, current)
        self.rail = self.rail_at(dt)
        self.reference = self.reference_at(dt)
        c = self.controls
        if c.preset:
            self.v = self.z = PRESETS.get((c.p25, c.p75), PRESETS[(0, 0)])
        else:
            self.v, self.z = filter_step(self.v, self.z, current, dt, self.p.r, self.p.c1,
                                         self.p.c2)
            self.v = min(V_CEILING, max(V_FLOOR, self.v))
            self.z = min(V_CEILING, max(V_FLOOR, self.z))
        self.t += dt

    def crossing(self, dt, current, target):
        """Time after self.t, within dt, at which the phase reaches target, or None."""
        if self.phase + self.phase_gain(dt, current) < target:
            return None
        low, high = 0.0, dt
        guess = dt * (target - self.phase) / max(self.phase_gain(dt, current), 1e-30)
        for _ in range(60):
            guess = min(max(guess, low), high)
            error = self.phase + self.phase_gain(guess, current) - target
            if error >= 0:
                high = guess
            else:
                low = guess
            if high - low < 1e-17:
                break
            rate = self.fb_rate(guess, current)
            guess = guess - error / rate if rate > 0 else (low + high) / 2
            if not low < guess < high:
                guess = (low + high) / 2
        return high

    # Events

    def reference_edge(self, time, rising):
        detector = self.detectors[rising]
        if detector.edge(time, True):
            self.schedule(detector)

    def feedback_edge(self, time, events):
        rising = self.fb == 0
        self.fb = 1 - self.fb
        events.append((time, "fb_clk", self.fb))
        if rising:
            self.fb_edges += 1
            self.fb_rises.append(time)
        detector = self.detectors[rising]
        if detector.edge(time, False):
            self.schedule(detector)

    def schedule(self, detector):
        at = detector.lead + self.windows[self.controls.win]
        self.checks.append((at, detector, detector.lead))
        self.checks.sort(key=lambda check: check[0])

    def run(self, end, reference, period):
        """Advance to end through the source's reference edges (time, rising) of one period.

        The detector's falling edges move with the corrector's duty. Returns the
        edges and levels for the logic up to end as (time, name, value), in order;
        a flag that settles after end waits for the next call.
        """
        events = []
        pending = []
        for time, rising in reference:
            if not rising:
                time += (self.duty(time) - self.source_duty) * period
            pending.append((time, rising))
        pending.sort()
        while True:
            current = self.current()
            stop = min(end, self.t + MAX_STEP)
            if pending and pending[0][0] < stop:
                stop = pending[0][0]
            if self.checks and self.checks[0][0] < stop:
                stop = self.checks[0][0]
            stop = max(stop, self.t)
            hit = None
            if not self.controls.ring_rst and not self.dead:
                target = math.floor(2 * self.phase + 1e-9) / 2 + 0.5
                hit = self.crossing(stop - self.t, current, target)
            if hit is not None:
                self.move(hit, current)
                self.phase = target
                self.feedback_edge(self.t, events)
            else:
                self.move(stop - self.t, current)
            while pending and pending[0][0] <= self.t:
                time, rising = pending.pop(0)
                self.reference_edge(time, rising)

            # Decide the lock window at the lead plus the window, and flag it a little later
            while self.checks and self.checks[0][0] <= self.t:
                at, detector, lead = self.checks.pop(0)
                late = int(detector.state != 0 and detector.lead == lead)
                self.outbox.append((at + LATE_DELAY, "late", late))
            for name, level in (("vc_hi", int(self.v > VC_HIGH)),
                                ("vc_lo", int(self.v < VC_LOW))):
                if level != getattr(self, name):
                    setattr(self, name, level)
                    events.append((self.t, name, level))
            if self.t >= end and hit is None:
                break
        while self.outbox and self.outbox[0][0] < end:
            at, name, level = self.outbox.pop(0)
            if level != self.late:
                self.late = level
                events.append((at, name, level))
        events.sort(key=lambda event: event[0])
        return events
