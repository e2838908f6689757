"""Block characterisation shared by the command benches"""

import concurrent.futures
import os
import resource
import typing

import numpy as np

from . import decks, model, slots, spice

N_LOCK = 12
F_TARGET = N_LOCK * decks.F_REF
RING_STEP_NS = 2.5
RING_START_NS = 1.0

# A 3 ps step collapsed at -20 C, where 2 ps holds
RING_STEP_PS = 2.0

# The band table at reltol 1e-3 matched 1e-4 to four digits at tt in 0.6 of the
# time, so only the table runs at the looser tolerance
RING_RELTOL = 1e-3


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def workers():
    """Simulations a bench runs side by side (SAHEL_JOBS, default 4)."""
    text = os.environ.get("SAHEL_JOBS", "4")
    try:
        count = int(text)
    except ValueError:
        raise spice.SimulationError(f"SAHEL_JOBS is not a count: {text!r}") from None
    if count < 1:
        raise spice.SimulationError(f"SAHEL_JOBS must be at least 1, got {count}")
    return count


def side_by_side(calls):
    """Run independent calls (function, arguments) at once and return their results in order.

    Each call must work in a run folder of its own. The first failure is raised
    once every call has ended.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers()) as pool:
        futures = [pool.submit(function, *arguments) for function, arguments in calls]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


# Scheduling priority of the benches that do not hold the loop bench's chain
BACKGROUND_NICE = 19


def run_in_background():
    """Lower the priority of this bench and of every simulation it starts.

    signoff runs every bench and corner at once. The loop bench's runs follow one
    another (ring table, trim, placing run, transistor runs), so its chain sets the
    wall time, while the oscillator and model runs are independent and can fill the
    cores that it leaves. Where a pool of slots is set (sahel/slots.py), such a
    bench also leaves a few slots to the others. Priority changes no figure, only
    the order of the work.
    """
    os.nice(BACKGROUND_NICE)
    slots.set_background()


def cpu_seconds():
    """CPU time of this bench and every simulation it ran."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


# Regulator

LDO_CURRENTS = (0.05e-3, 0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3, 0.5e-3, 0.6e-3, 0.7e-3, 0.8e-3,
                1.0e-3, 1.2e-3)


class Regulator:
    """The transistor regulator's DC operating points against its load current."""

    def __init__(self, corner, folder, supply, temp=None, tag="ldo", seed=None):
        self.states = decks.ldo_states(corner, folder / tag, LDO_CURRENTS, supply, temp,
                                       name=f"{tag}_states", seed=seed)
        self.vreg = np.array([state["vreg"] for state in self.states])

    def level(self, current):
        return float(np.interp(current, LDO_CURRENTS, self.vreg))

    def state(self, current):
        """Every inner node interpolated to the given load current."""
        return {name: float(np.interp(current, LDO_CURRENTS,
                                      [state[name] for state in self.states]))
                for name in self.states[0]}


# Regulator start-up: the logic closes the fast-start switch for 64 reference
# cycles from reset and releases the ring after 512 more. The ring in reset
# draws about 0.05 mA at 0.55 V, taken as a resistor, because a current sink
# drove the unstarted rail to -0.43 V in 2 us without the fast start.
START_FAST_NS = 256.0
START_LOAD_OHM = 0.55 / 0.05e-3
START_RUNS = {"fast": 2400.0, "slow": 3000.0}
START_STEP_NS = 0.5


class RegulatorStart(typing.NamedTuple):
    delay: float
    tau_fast: float
    tau_slow: float
    tau_reg: float
    wake: float
    level: float
    fit_error: float


def follow(time, target, tau):
    """A first-order lag of time constant tau driven by target, sampled at time."""
    out = np.zeros_like(target)
    for i in range(1, time.size):
        step = time[i] - time[i - 1]
        decay = np.exp(-step / tau)
        out[i] = target[i - 1] + (out[i - 1] - target[i - 1]) * decay
    return out


def regulator_start_run(corner, folder, kind):
    """vreg and the filtered reference from a supply ramp, with the fast-start switch
    closed for START_FAST_NS or never.
    """
    stop = START_RUNS[kind]
    name = f"ldo_start_{kind}"
    deck = spice.header(corner, f"regulator start-up, fast start {kind}")
    deck += "Vsup vsup 0 PWL(0 0 10n {vdd})\nRsup vsup vdd 0.5\n"
    if kind == "fast":
        deck += (f"Vfast fast 0 PWL(0 0 10n {{vdd}} {START_FAST_NS}n {{vdd}} "
                 f"{START_FAST_NS + 0.02}n 0)\n")
    else:
        deck += "Vfast fast 0 0\n"
    deck += "Xldo vreg fast vdd 0 ldo\n"
    deck += f"Rload vreg 0 {START_LOAD_OHM:.0f}\n"
    deck += f".tran {START_STEP_NS}n {stop}n 0 {START_STEP_NS}n\n"
    deck += spice.control([], waves=["v(vreg)", "v(xldo.vf)"], wave_file=f"{name}.txt")
    result = spice.run(deck, folder / name, name, stop_time=stop * 1e-9, sparse_first=True)
    waves = result.waveform(f"{name}.txt")
    return waves["time"], waves["v(vreg)"], waves["v(xldo.vf)"]


def regulator_start(corner, folder):
    """Start-up of vreg as its filtered reference and the regulator's own lag.

    The filtered reference starts after a delay (the core's start-up) and rises as
    one pole: the switch's with the fast start (10 and 90% crossings of the fast
    run), the filter's without it (a line through the origin of log(1 - share) of
    the run without the switch). vreg stays near zero until the filtered reference
    reaches a share of its level (the wake, where the amplifier starts to follow),
    and then follows the reference's share through a lag fitted to the fast run.
    Shares are of the fast run's levels over its last 100 ns.
    """
    (fast_t, fast_v, fast_f), (slow_t, slow_v, slow_f) = side_by_side(
        [(regulator_start_run, (corner, folder, kind)) for kind in ("fast", "slow")])
    late = fast_t > fast_t[-1] - 100e-9
    level = float(np.mean(fast_v[late]))
    reference = float(np.mean(fast_f[late]))
    if not 0.3 < level < corner.vdd or not 0.05 < reference < level:
        raise spice.SimulationError(f"regulator start: vreg ends at {level:.4f} V and its "
                                    f"reference at {reference:.4f} V")
    share = fast_f / reference
    crossings = []
    for threshold in (0.1, 0.9):
        above = np.flatnonzero(share >= threshold)
        if above.size == 0 or above[0] == 0:
            raise spice.SimulationError(f"regulator start: the reference never crosses "
                                        f"{threshold:.0%}")
        i = above[0]
        crossings.append(np.interp(threshold, share[i - 1:i + 1], fast_t[i - 1:i + 1]))
    tau_fast = (crossings[1] - crossings[0]) / np.log(9)
    delay = crossings[0] - tau_fast * np.log(1 / 0.9)

    # Fit the slow pole where the share is 2 to 90%
    filtered = slow_f / reference
    used = (filtered > 0.02) & (filtered < 0.9) & (slow_t > delay)
    if np.count_nonzero(used) < 20:
        raise spice.SimulationError("regulator start: too few points for the slow pole")
    since = slow_t[used] - delay
    logs = np.log(1 - filtered[used])
    slope = float(np.dot(since, logs) / np.dot(since, since))
    if slope >= 0:
        raise spice.SimulationError("regulator start: the reference does not rise without "
                                    "the fast start")
    fit_error = float(np.max(np.abs(np.exp(slope * since) - (1 - filtered[used]))))

    # Find where vreg reaches half the share of the filtered reference
    awake = np.flatnonzero((slow_v / level >= 0.5 * filtered) & (filtered > 0.02))
    if awake.size == 0:
        raise spice.SimulationError("regulator start: vreg never follows its reference "
                                    "without the fast start")
    wake = float(filtered[awake[0]])

    # Fit the regulator's lag behind its reference over the first 400 ns of the fast run
    # (least squares; the largest error, at the slewing edge, is printed)
    early = fast_t < 400e-9
    model_share = np.where(fast_t[early] > delay,
                           1 - np.exp(-(fast_t[early] - delay) / tau_fast), 0.0)
    model_share = np.where(model_share >= wake, model_share, 0.0)
    measured = fast_v[early] / level
    candidates = np.geomspace(1e-9, 1e-6, 121)
    errors = [follow(fast_t[early], model_share, tau) - measured for tau in candidates]
    best = int(np.argmin([np.sqrt(np.mean(error ** 2)) for error in errors]))
    if best in (0, candidates.size - 1):
        raise spice.SimulationError("regulator start: the lag fit ends on its grid's edge")
    fit_error = max(fit_error, float(np.max(np.abs(errors[best]))))
    return RegulatorStart(float(delay), float(tau_fast), float(-1 / slope),
                          float(candidates[best]), wake, level, fit_error)

# Ring

def ring_band(corner, folder, band, supply, temp, tag, vreg, points=decks.SWEEP_VCTRL):
    """Frequency and rail current of one band at the vctrl points (the sweep points)."""
    name = f"{tag}_b{band}"
    deck, stop = decks.oscillator(corner, band, points, RING_STEP_NS, supply,
                                  temp=temp, start_ns=RING_START_NS, wave_file=f"{name}.txt",
                                  title=f"ring band {band}", vreg=vreg,
                                  max_step_ps=RING_STEP_PS, reltol=RING_RELTOL)
    result = spice.run(deck, folder / name, name, stop_time=stop, nudge=points[0],
                       transient_op=True)
    waves = result.waveform(f"{name}.txt")
    count = len(points)
    frequencies = decks.step_frequencies(waves, RING_START_NS, RING_STEP_NS, count)
    loads = decks.step_currents(waves, RING_START_NS, RING_STEP_NS, count)
    return np.array(frequencies), np.array(loads)


def ring_table(corner, folder, bands=range(8), supply=None, temp=None, tag="ring",
               currents=None):
    """Frequency of every band at the vctrl sweep points, the bands run side by side.

    The ring runs from a source at the regulator's DC output for the ring's load.
    The ring's current comes from its own mirror and is nearly the same in every
    band, so the level is taken at the load of the middle of the window and the
    largest rail error over the bands and sweep points is printed.
    """
    supply = corner.vdd if supply is None else supply
    regulator = Regulator(corner, folder, supply, temp, f"{tag}_ldo")
    vreg = regulator.level(0.5e-3)
    bands = list(bands)
    results = side_by_side([(ring_band, (corner, folder, band, supply, temp, tag, vreg))
                            for band in bands])
    table = {}
    worst = 0.0
    for band, (frequencies, loads) in zip(bands, results):
        worst = max(worst, max(abs(regulator.level(load) - vreg) for load in loads))
        table[band] = frequencies
        if currents is not None:
            currents[band] = loads
        print("  band {}: {} GHz, {:.3f} to {:.3f} mA".format(
            band, " ".join(f"{f / 1e9:.3f}" for f in frequencies), loads[0] * 1e3,
            loads[-1] * 1e3), flush=True)
    figure(f"{tag}_vreg_load_error_mv", worst * 1e3)
    return table


def band_search(corner, folder, tag="search"):
    """Band whose frequency at the middle of the window is nearest 3.0 GHz, as the logic's
    band search picks it, from one short run of each band at that point, side by side.

    Only the chosen band then needs the whole vctrl sweep.
    """
    regulator = Regulator(corner, folder, corner.vdd, None, f"{tag}_ldo")
    vreg = regulator.level(0.5e-3)
    middle = decks.LOCK_POINTS[50]
    results = side_by_side([(ring_band, (corner, folder, band, corner.vdd, None, tag, vreg,
                                         (middle,)))
                            for band in range(8)])
    middles = {band: float(frequencies[0]) for band, (frequencies, _) in enumerate(results)}
    for band, frequency in middles.items():
        print(f"  band {band}: {frequency / 1e9:.4f} GHz at {middle} V", flush=True)
    return nearest_band(middles)


def ring_fit(frequencies):
    """Cubic through the band's sweep points, as frequency against vctrl."""
    return np.polynomial.Polynomial.fit(decks.SWEEP_VCTRL, frequencies, 3)


def gain_ratio(fit, low=decks.LOCK_POINTS[25], high=decks.LOCK_POINTS[75], points=43):
    """Least over greatest gain of a fitted band between two vctrl points."""
    gains = fit.deriv()(np.linspace(low, high, points))
    if np.any(gains <= 0):
        raise spice.SimulationError("the ring's gain is not positive over the window")
    return float(np.min(gains) / np.max(gains))


def vctrl_for(fit, frequency, reach=(0.0, 0.7)):
    """vctrl that gives the frequency in a band, from its fitted curve, or None."""
    roots = [root.real for root in (fit - frequency).roots()
             if abs(root.imag) < 1e-9 and reach[0] < root.real < reach[1]]
    if not roots:
        return None
    return min(roots, key=lambda root: abs(root - decks.LOCK_POINTS[50]))


def nearest_band(middles, target=F_TARGET):
    """Band search: the band whose frequency at the 50% point is nearest the target."""
    return min(middles, key=lambda band: abs(middles[band] - target))


def lock_band(fits, target=F_TARGET):
    """Band search on fitted bands."""
    middle = decks.LOCK_POINTS[50]
    return nearest_band({band: fit(middle) for band, fit in fits.items()}, target)


def lock_vctrl(fit, target=F_TARGET):
    found = vctrl_for(fit, target, (decks.WINDOW[0] - 0.05, decks.WINDOW[1] + 0.05))
    if found is None:
        raise spice.SimulationError(f"no lock point for {target / 1e9:.2f} GHz in the chosen band")
    return found


# Pump

def pump_table(corner, folder):
    """UP and DN currents for each gain code, vctrl at 50%."""
    deck = spice.header(corner, "pump currents")
    deck += "Vsup vdd 0 {vdd}\nVen en 0 {vdd}\n"
    deck += f"Vhold vctrl 0 {decks.LOCK_POINTS[50]}\n"
    deck += "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
    for index in range(3):
        deck += f"Vgain{index} gain{index} 0 0\n"
    deck += "Xcp up upb dn dnb vctrl en gain0 gain1 gain2 vdd 0 cp\n"
    deck += ".op\n.control\nset num_threads=1\n"
    vdd = corner.vdd
    for gain in range(8):
        for index, bit in enumerate(decks.bits(gain)):
            deck += f"alter Vgain{index} dc = {vdd if bit else 0}\n"
        for direction, up, dn in (("up", vdd, 0), ("dn", 0, vdd)):
            deck += f"alter Vup dc = {up}\nalter Vupb dc = {vdd - up}\n"
            deck += f"alter Vdn dc = {dn}\nalter Vdnb dc = {vdd - dn}\n"
            deck += "op\n"
            deck += f"let i_{direction} = i(Vhold)\n"
            deck += f'echo "i_{direction}_g{gain} = $&i_{direction}"\n'
    deck += ".endc\n.end\n"
    result = spice.run(deck, folder / "pump", "pump")
    currents = {}
    for gain in range(8):
        # Vhold sinks what UP pushes into vctrl, so its current is positive for UP
        up = result.figures.get(f"i_up_g{gain}")
        dn = result.figures.get(f"i_dn_g{gain}")
        if up is None or dn is None:
            raise spice.SimulationError(f"pump run printed no current for gain {gain}")
        if up <= 0 or dn >= 0:
            raise spice.SimulationError(f"pump current has the wrong sign at gain {gain}: "
                                        f"up {up:.3e} A, dn {dn:.3e} A")
        currents[gain] = (up, -dn)
    return currents


def pump_state(corner, folder, gain, vctrl):
    """Operating point of every inner net of the pump, idle and enabled, at the lock point.

    The loop decks start the pump from it, because their operating point falls back
    to a short transient in which the pump's 1 pF bias node does not charge.
    """
    deck = spice.header(corner, "pump operating point")
    deck += "Vsup vdd 0 {vdd}\nVen en 0 {vdd}\n"
    deck += f"Vhold vctrl 0 {vctrl:.6f}\n"
    deck += "Vup up 0 0\nVupb upb 0 {vdd}\nVdn dn 0 0\nVdnb dnb 0 {vdd}\n"
    deck += decks.code_sources("gain", gain)
    deck += "Xcp up upb dn dnb vctrl en gain0 gain1 gain2 vdd 0 cp\n"
    _, inner = decks.block_nodes("cp")
    deck += ".control\nset num_threads=1\noption numdgt=10\nop\n"
    deck += "".join(f'let p_{node} = v(xcp.{node})\necho "{node} = $&p_{node}"\n'
                    for node in inner)
    deck += ".endc\n.end\n"
    result = spice.run(deck, folder / "pump_state", "pump_state")
    missing = [node for node in inner if node not in result.figures]
    if missing:
        raise spice.SimulationError(f"pump operating point lacks {', '.join(missing)}")
    return {node: result.figures[node] for node in inner}


def pump_current(currents, gain):
    """Mean of UP and DN at a gain code."""
    return float(np.mean(currents[gain]))


# Loop filter, R and C1 in series with C2 across

def passives(corner):
    """R, C1 and C2 at a corner, from the filter's netlist (decks.filter_passives)."""
    r, c1, c2 = decks.filter_passives()
    return r * corner.res_scale, c1 * corner.cap_scale, c2 * corner.cap_scale


def calibrated_loop(corner, fit, currents, band, vctrl):
    """Loop at a lock point after the two-point gain calibration of the logic."""
    low, high = decks.LOCK_POINTS[25], decks.LOCK_POINTS[75]
    kvco_counted = (fit(high) - fit(low)) / (high - low)
    frequency = fit(vctrl)
    n = frequency / decks.F_REF
    per_code = [pump_current(currents, gain) for gain in range(8)]
    calibration = model.gain_code(per_code, kvco_counted, n)
    r, c1, c2 = passives(corner)
    kvco = fit.deriv()(vctrl)
    if kvco <= 0:
        raise spice.SimulationError(f"band {band}: gain {kvco:.3e} Hz/V is not positive at "
                                    f"{vctrl} V")
    loop = model.Loop(icp=per_code[calibration.code], kvco=float(kvco), n=float(n),
                      r=r, c1=c1, c2=c2)
    return loop, calibration


class LockPoint(typing.NamedTuple):
    band: int
    vctrl: float
    vreg: float
    fit: np.polynomial.Polynomial
    loads: np.ndarray


def lock_point(corner, folder, tag="lock"):
    """The 3.0 GHz lock point as the band search and the loop find it.

    The band search runs each band at the middle of the window, the chosen band is
    swept over the window, and the rail level is the regulator's DC output at the
    ring's current there.
    """
    band = band_search(corner, folder, f"{tag}_search")
    loads = {}
    table = ring_table(corner, folder, [band], None, None, f"{tag}_ring", loads)
    fit = ring_fit(table[band])
    vctrl = lock_vctrl(fit)
    regulator = Regulator(corner, folder, corner.vdd, tag=f"{tag}_ldo")
    load = float(np.interp(vctrl, decks.SWEEP_VCTRL, loads[band]))
    return LockPoint(band, vctrl, regulator.level(load), fit, np.asarray(loads[band]))
