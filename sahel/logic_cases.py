"""Cases of the logic bench, each a run of the logic around the plant"""

import dataclasses
import math
import time
import traceback

import numpy as np

from . import cosim, decks, model, plant

CORNERS = ("tt", "ss", "ff")
TARGETS = {10: 0, 12: 1, 14: 2}

# Cycle limits of the runs
COLD_LIMIT = 9000
HOLD_CYCLES = 2000
RETURN_LIMIT = 9000

# Fixed part of the sequence before the loop closes: regulator 64 + 512, corrector
# 256, three band trials of 64 and the two 1024-cycle gain counts; a restart skips
# the regulator and the corrector
RESTART_MIN = 3 * 64 + 2 * 1024
SEQUENCE_MIN = 64 + 512 + 256 + RESTART_MIN

# Cycles that the lock detector needs inside the window, and the allowance on the
# model's settling time for the sampled loop and the lock detector's synchronisers
LOCK_CYCLES = 32
SETTLE_ALLOWANCE = (50, 0.5)

# Feedback edges after the last reference edge within which the watchdog must drop lock
WATCHDOG_EDGES = 16

# Cycles the reference stays away in the loss case
LOSS_CYCLES = 40

# Cycles after lock before STATUS is read, for its register and the bus
STATUS_DELAY = 4

# Cycles outside the vctrl window before the restart
OUTSIDE_CYCLES = 64


def ctrl_word(n, enable=1, corrector=1, restart=0):
    return enable | (TARGETS[n] << 1) | (corrector << 3) | (restart << 4)


@dataclasses.dataclass
class Record:
    cycle: int
    time: float
    outputs: cosim.Outputs
    status: object
    vctrl: float


class Run:
    """A co-simulation with its history and the checks of one case."""

    def __init__(self, vvp, parameters, folder, duty=0.5):
        self.cosim_run = cosim.Cosimulation(vvp, parameters, folder, duty=duty)
        self.parameters = parameters
        self.history = []
        self.checks = []
        self.notes = []

    @property
    def plant(self):
        return self.cosim_run.plant

    def step(self):
        self.cosim_run.step()
        s = self.cosim_run
        self.history.append(Record(s.cycle, s.time, s.outputs, s.status(), s.plant.v))

    def run(self, cycles, until=None):
        for count in range(cycles):
            self.step()
            if until is not None and until(self):
                return count + 1
        return cycles

    def check(self, label, passed, detail=""):
        self.checks.append((label, bool(passed), detail))
        return passed

    def note(self, text):
        self.notes.append(text)

    @property
    def outputs(self):
        return self.cosim_run.outputs

    def locked(self):
        return self.outputs.lock == 1

    def closed(self):
        return self.outputs.pump_en == 1 and self.outputs.preset == 0

    def lock_rises(self, after=0.0):
        return [t for t in self.cosim_run.lock_times(True) if t > after]

    def lock_falls(self, after=0.0):
        return [t for t in self.cosim_run.lock_times(False) if t > after]

    def statuses(self, first=0):
        return [r.status for r in self.history[first:] if r.status is not None]

    def last_closing(self):
        """Cycle index at which the loop last closed (preset off and pump on)."""
        for index in range(len(self.history) - 1, 0, -1):
            now, before = self.history[index].outputs, self.history[index - 1].outputs
            if now.pump_en and not now.preset and not (before.pump_en and not before.preset):
                return index
        return None


# Expectations of the model

def target(n, parameters):
    return n * parameters.f_ref


def expected_band(parameters, n):
    middles = parameters.middles()
    return min(range(8), key=lambda band: abs(middles[band] - target(n, parameters)))


def counted_gain(parameters, band):
    low, high = decks.LOCK_POINTS[25], decks.LOCK_POINTS[75]
    return ((parameters.band_frequency(band, high) - parameters.band_frequency(band, low))
            / (high - low))


def expected_gain(parameters, band, n):
    return model.gain_code(parameters.pump, counted_gain(parameters, band), n)


def lock_vctrl(parameters, band, frequency):
    roots = np.roots((parameters.bands[band] - np.array([frequency, 0, 0, 0]))[::-1])
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and 0.0 < r.real < 0.7]
    if not real:
        return None
    return min(real, key=lambda root: abs(root - decks.LOCK_POINTS[50]))


def settling_cycles(parameters, band, gain, n, window, error, vctrl):
    """Reference cycles from the loop's closing until its phase error stays inside the
    window, from the linear model, starting from the phase error (s, fb lagging
    positive) and the vctrl that the run had at its closing.
    """
    goal = target(n, parameters)
    locked = lock_vctrl(parameters, band, goal)
    if locked is None:
        return None
    curve = np.polynomial.Polynomial(parameters.bands[band])
    loop = model.Loop(icp=float(parameters.pump[gain]), kvco=float(curve.deriv()(locked)),
                      n=n, r=parameters.r, c1=parameters.c1, c2=parameters.c2)
    offset = parameters.band_frequency(band, vctrl) / goal - 1
    t = np.linspace(0, 20e-6, 20001)
    response = model.phase_error_step(loop, t, 1.0)

    # A frequency offset d slips the edges by d seconds a second
    slip = np.concatenate([[0], np.cumsum((response[1:] + response[:-1]) / 2 * np.diff(t))])
    trace = error * response - offset * slip
    outside = np.flatnonzero(np.abs(trace) > window)
    settle = t[outside[-1]] if outside.size else 0.0
    return settle * parameters.f_ref


def closing_error(run, index):
    """Offset of the fb rising edge nearest the first reference rising edge after the
    loop's closing at history index, fb lagging positive.
    """
    closed = run.history[index].time
    rise = math.ceil(closed / cosim.PERIOD) * cosim.PERIOD
    edges = np.array(run.plant.fb_rises)
    if edges.size == 0:
        return None
    return float(edges[np.argmin(np.abs(edges - rise))] - rise)


def count_misses(parameters, band, n):
    """Least and greatest miss from 64 of the band's count at 50%, which can fall on
    either integer around the expected count.
    """
    expected = parameters.middles()[band] / target(n, parameters) * 64
    misses = [abs(math.floor(expected) - 64), abs(math.ceil(expected) - 64)]
    return min(misses), max(misses)


# Shared steps

def cold_lock(run, n, limit=COLD_LIMIT, window_code=None, corrector=1):
    """Reset, the writes a case needs, and the run to lock; returns the lock cycle or None."""
    if n != 12 or corrector != 1:
        run.cosim_run.write(cosim.CTRL, ctrl_word(n, corrector=corrector))
    if window_code is not None:
        run.cosim_run.write(cosim.LOCKWIN, window_code)
    count = run.run(limit, until=Run.locked)
    return count if run.locked() else None


def check_lock(run, n, cycles, band=None, since=None):
    """Checks of a lock against the model's expectations, from reset or from a restart
    at cycle since.
    """
    p = run.parameters
    if not run.check(f"locks at N = {n} within {COLD_LIMIT} cycles", cycles is not None,
                     f"after {cycles} cycles" if cycles else "no lock"):
        return
    locked_at = run.history[-1].cycle
    band = expected_band(p, n) if band is None else band
    out = run.outputs
    miss, best = count_misses(p, out.band, n), count_misses(p, band, n)
    run.check("band nearest the target at 50%, counts as integers", miss[0] <= best[1],
              f"band {out.band} counts {miss[0]} to {miss[1]} off, model {band} "
              f"{best[0]} to {best[1]}")
    code = expected_gain(p, out.band, n)
    run.check("gain code within one of the model's", abs(out.gain - code.code) <= 1,
              f"code {out.gain}, model {code.code} ({code.error * 100:+.1f}%)")
    run.run(STATUS_DELAY)
    status = run.history[-1].status
    run.check("STATUS shows lock, calibration done and the band",
              status is not None and status >> cosim.LOCKED & 1 and status >> cosim.CAL_DONE & 1
              and not status >> cosim.CAL_FAILED & 1 and status & 7 == out.band,
              f"STATUS {status:08b}" if status is not None else "STATUS not read")
    closing = run.last_closing()
    first, least = (0, SEQUENCE_MIN) if since is None else (since, RESTART_MIN)
    closed_at = run.history[closing].cycle if closing is not None else None
    run.check("loop closes after the whole sequence", closed_at is not None
              and closed_at - first >= least,
              f"closed {closed_at - first} cycles after the start, at least {least}"
              if closed_at is not None else "never closed")
    if closed_at is None:
        return
    window = plant.WINDOWS[out.win]
    error = closing_error(run, closing)
    settle = settling_cycles(p, out.band, out.gain, n, window, error,
                             run.history[closing].vctrl) if error is not None else None
    if settle is None:
        run.check("model has a lock point in the band", False)
        return
    after = locked_at - closed_at
    allowed = LOCK_CYCLES + settle * (1 + SETTLE_ALLOWANCE[1]) + SETTLE_ALLOWANCE[0]
    run.check("lock time after closing within the model's settling",
              LOCK_CYCLES <= after <= allowed,
              f"{after} cycles from {error * 1e12:+.0f} ps, model settles in {settle:.0f} "
              f"+ {LOCK_CYCLES}, allowed {allowed:.0f}")
    run.note(f"lock {run.cosim_run.time * 1e6:.2f} us, band {out.band}, gain {out.gain}")


def holds_no_lock(run, cycles, label):
    before = len(run.lock_rises())
    run.run(cycles)
    rises = run.lock_rises()[before:]
    run.check(label, not rises and not run.locked(),
              f"lock at {rises[0] * 1e6:.3f} us" if rises else f"{cycles} cycles, no lock")


# Cases

def case_lock(run, n):
    check_lock(run, n, cold_lock(run, n))


def band_pair(parameters, n):
    """Neighbouring bands whose centres lie either side of the target."""
    middles = parameters.middles()
    goal = target(n, parameters)
    for band in range(7):
        if middles[band] >= goal >= middles[band + 1]:
            return band
    return None


def case_midway(run, n=12):
    p = run.parameters
    band = band_pair(p, n)
    middles = p.middles()
    factor = target(n, p) / ((middles[band] + middles[band + 1]) / 2)
    run.cosim_run.plant.p = p = p.scaled(factor)
    run.parameters = p
    run.note(f"bands {band} and {band + 1} scaled by {factor:.4f}")
    cycles = cold_lock(run, n)
    if not run.check("locks with the target midway", cycles is not None):
        return
    out = run.outputs
    run.check("one of the two bands", out.band in (band, band + 1), f"band {out.band}")
    failed = [s for s in run.statuses() if s >> cosim.CAL_FAILED & 1]
    run.check("calibration does not fail", not failed, f"{len(failed)} reads with it set")


def case_end_band(run, band, n=12):
    p = run.parameters
    factor = target(n, p) / p.middles()[band]
    run.cosim_run.plant.p = p = p.scaled(factor)
    run.parameters = p
    run.note(f"bands scaled by {factor:.4f}, band {band} centred on the target")
    check_lock(run, n, cold_lock(run, n), band=band)


def case_no_band(run, n=12):
    p = run.parameters
    top = p.band_frequency(0, decks.WINDOW[1])
    factor = target(n, p) / (1.3 * p.middles()[0])
    run.cosim_run.plant.p = p = p.scaled(factor)
    run.parameters = p
    run.note(f"bands scaled by {factor:.4f}: band 0 reaches {top * factor / 1e9:.3f} GHz "
             f"at {decks.WINDOW[1]} V against {target(n, p) / 1e9:.3f} GHz")
    run.run(COLD_LIMIT)
    failed = [r.cycle for r in run.history
              if r.status is not None and r.status >> cosim.CAL_FAILED & 1]
    run.check("STATUS reports the failed calibration", bool(failed),
              f"first at cycle {failed[0]}" if failed else "never")
    rises = run.lock_rises()
    run.check("lock never declared", not rises,
              f"lock at {rises[0] * 1e6:.3f} us" if rises else f"{COLD_LIMIT} cycles")


def case_fast(run, offset, window_code, n=12):
    """The ring runs offset above N f_ref from the loop's closing on, and cannot be pulled."""
    if window_code != 2:
        run.cosim_run.write(cosim.LOCKWIN, window_code)
    run.run(COLD_LIMIT, until=Run.closed)
    if not run.check("loop closes", run.closed()):
        return
    run.plant.cut_control((1 + offset) * target(n, run.parameters))
    holds_no_lock(run, HOLD_CYCLES, f"no lock with the ring {offset * 100:g}% fast in "
                                    f"{plant.WINDOWS[window_code] * 1e12:.0f} ps")


def case_reference_loss(run, n=12):
    cycles = cold_lock(run, n)
    if not run.check("locks first", cycles is not None):
        return
    run.run(20)
    s = run.cosim_run
    s.stop_reference()
    run.run(LOSS_CYCLES)
    last = s.last_reference_edge
    falls = run.lock_falls(last)
    if run.check("lock drops while the reference is away", bool(falls)):
        edges = run.plant.fb_rises
        after = [t for t in edges if last < t <= falls[0]]
        run.check(f"lock drops within {WATCHDOG_EDGES} fb edges of the loss",
                  len(after) <= WATCHDOG_EDGES,
                  f"{len(after)} fb edges, {(falls[0] - last) * 1e9:.1f} ns after the last "
                  f"reference edge")
    s.start_reference()
    back = len(run.history)
    run.run(8)
    lost = [st for st in run.statuses(back) if st >> cosim.REF_LOST & 1]
    run.check("STATUS reports the lost reference after its return", bool(lost))
    count = run.run(RETURN_LIMIT, until=Run.locked)
    run.check("lock returns", run.locked(), f"after {count} cycles")


def case_step(run, factor, n=12):
    """A step of the ring's frequency after lock, as a supply sag gives.

    The model says whether the band can absorb it inside the vctrl window. Either
    way, 64 cycles outside the window must restart the sequence, and the loop must
    end locked.
    """
    p = run.parameters
    cycles = cold_lock(run, n)
    if not run.check("locks first", cycles is not None):
        return
    run.run(50)
    band = run.outputs.band
    needed = target(n, p) / factor
    reach = p.band_frequency(band, decks.WINDOW[1])
    floor = p.band_frequency(band, decks.WINDOW[0])
    leaves = not floor <= needed <= reach
    run.note(f"band {band} reaches {floor / 1e9:.3f} to {reach / 1e9:.3f} GHz, the step needs "
             f"{needed / 1e9:.3f}: vctrl {'must leave' if leaves else 'can stay in'} its window")
    run.plant.frequency_scale = factor
    start = len(run.history)
    run.run(OUTSIDE_CYCLES + 200, until=lambda r: r.outputs.preset == 1)
    restarted = run.outputs.preset == 1
    outside = longest_outside(run.history[start:])
    if leaves:
        run.check("vctrl leaves its window", outside > 0, f"{outside} cycles outside")
    if outside >= OUTSIDE_CYCLES or leaves:
        restart = len(run.history) - 1
        run.check("restart with the pump off and the preset on",
                  restarted and run.outputs.pump_en == 0)
        run.check(f"restart after {OUTSIDE_CYCLES} cycles outside",
                  OUTSIDE_CYCLES - 4 <= outside <= OUTSIDE_CYCLES + 8, f"{outside} cycles")
        run.check("lock drops", not run.locked() and bool(run.lock_falls()))
        run.run(300)
        run.check("ring_rst pulses on the restart",
                  any(r.outputs.ring_rst for r in run.history[restart:]))
        count = run.run(RETURN_LIMIT, until=Run.locked)
        run.check("locks again", run.locked(), f"after {count} cycles")
        if run.locked():
            run.check("in another band", run.outputs.band != band,
                      f"band {band} to {run.outputs.band}")
        run.note(f"vctrl outside for {outside} cycles, restarted, locked in band "
                 f"{run.outputs.band}")
    else:
        run.check("no restart while vctrl stays inside", not restarted,
                  f"longest stay outside {outside} cycles")
        run.run(HOLD_CYCLES)
        run.check("lock held or regained in the same band",
                  run.locked() and run.outputs.band == band)
        run.note(f"vctrl outside for {outside} cycles at most, lock kept in band {band}")


def longest_outside(records):
    """Longest run of cycles in which STATUS showed vctrl outside its window."""
    longest = current = 0
    for record in records:
        if record.status is not None and record.status >> cosim.VCTRL_OUT & 1:
            current += 1
            longest = max(longest, current)
        elif record.status is not None:
            current = 0
    return longest


def case_write_n(run, n=12, new=14):
    cycles = cold_lock(run, n)
    if not run.check("locks first", cycles is not None):
        return
    run.run(20)
    run.cosim_run.write(cosim.CTRL, ctrl_word(new))
    start = len(run.history)
    written = run.cosim_run.cycle
    run.run(6)
    run.check("lock drops on the write", not run.locked())
    run.check("restart with the pump off and the preset on", any(
        r.outputs.preset and not r.outputs.pump_en for r in run.history[start:]))
    count = run.run(COLD_LIMIT, until=Run.locked)
    check_lock(run, new, count if run.locked() else None, since=written)


def case_zero_count(run, n=12):
    run.plant.dead_starts = 1
    cycles = cold_lock(run, n)
    resets = sum(1 for a, b in zip(run.history, run.history[1:])
                 if b.outputs.ring_rst and not a.outputs.ring_rst)
    run.check("ring_rst asserted again after the dead start", resets >= 1,
              f"{resets} assertions after the first release")
    check_lock(run, n, cycles)


def case_duty(run, duty, window_code, expect, n=12):
    shift = abs(duty - 0.5) * cosim.PERIOD
    run.note(f"reference duty {duty * 100:g}%, corrector off, window "
             f"{plant.WINDOWS[window_code] * 1e12:.0f} ps: {'lock' if expect else 'no lock'} "
             f"expected, the falling edge is {shift * 1e12:.1f} ps off, so the comparisons "
             f"settle {shift / 2 * 1e12:.1f} ps either side")
    cycles = cold_lock(run, n, window_code=window_code, corrector=0)
    if expect:
        run.check("locks", cycles is not None, f"cycle {cycles}")
    else:
        run.check("no lock", cycles is None)


CASES = {
    "lock_n10": (case_lock, {"n": 10}, {}),
    "lock_n12": (case_lock, {"n": 12}, {}),
    "lock_n14": (case_lock, {"n": 14}, {}),
    "midway": (case_midway, {}, {}),
    "only_band0": (case_end_band, {"band": 0}, {}),
    "only_band7": (case_end_band, {"band": 7}, {}),
    "no_band": (case_no_band, {}, {}),
    "fast_0p5_w80": (case_fast, {"offset": 0.005, "window_code": 2}, {}),
    "fast_0p5_w160": (case_fast, {"offset": 0.005, "window_code": 3}, {}),
    "fast_5_w80": (case_fast, {"offset": 0.05, "window_code": 2}, {}),
    "fast_5_w160": (case_fast, {"offset": 0.05, "window_code": 3}, {}),
    "reference_loss": (case_reference_loss, {}, {}),
    "step_13": (case_step, {"factor": 0.87}, {}),
    "step_25": (case_step, {"factor": 0.75}, {}),
    "write_n": (case_write_n, {}, {}),
    "zero_count": (case_zero_count, {}, {}),
    "duty_45_w20": (case_duty, {"duty": 0.45, "window_code": 0, "expect": False},
                    {"duty": 0.45}),
    "duty_49p12_w20": (case_duty, {"duty": 0.4912, "window_code": 0, "expect": True},
                       {"duty": 0.4912}),
}


@dataclasses.dataclass
class Result:
    name: str
    corner: str
    checks: list
    notes: list
    error: str = ""
    unknown: int = 0
    cycles: int = 0
    cpu: float = 0.0

    @property
    def failures(self):
        return sum(1 for _, passed, _ in self.checks if not passed) + (1 if self.error else 0)


def run_case(name, corner, vvp, folder, parameters=None):
    """One case at one corner's plant; harness errors come back in the result."""
    function, arguments, options = CASES[name]
    start = time.process_time()
    parameters = plant.load(corner) if parameters is None else parameters
    run = Run(vvp, parameters, folder, **options)
    error = ""
    try:
        function(run, **arguments)
        run.cosim_run.close()
    except (cosim.LogicError, plant.PlantError) as failure:
        error = str(failure)
    except Exception:
        error = traceback.format_exc()
    finally:
        run.cosim_run.kill()
    if not run.checks and not error:
        error = "the case made no check"
    return Result(name, corner, run.checks, run.notes, error, run.cosim_run.unknown,
                  run.cosim_run.cycle, time.process_time() - start)


def cold_start_ns(vvp, parameters, folder, n=12):
    """Time from reset release to lock with the register defaults, or NaN."""
    run = Run(vvp, parameters, folder)
    try:
        cycles = cold_lock(run, n)
        run.cosim_run.close()
    finally:
        run.cosim_run.kill()
    rises = run.lock_rises()
    if cycles is None or not rises:
        return math.nan, run
    return (rises[0] - cosim.RELEASE_AT) * 1e9, run
