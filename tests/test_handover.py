"""Corrector hand-over tests on a synthetic corrector"""

import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
from sahel import judge, spice  # noqa: E402
from sahel.judge import PLACE_FIRST_EDGE, REF_PERIOD  # noqa: E402
from sahel.measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 0.7
STEP = 1 * PS
SETTLE = 300 * NS
RUN = 100 * NS
WAKE = 16 * NS
CORNER = spice.Corner("tt", "tt", VDD, 25.0, pathlib.Path("h"), pathlib.Path("n"),
                      pathlib.Path("."), 1.0, 1.0, 1.0)

# Synthetic corrector: a starved stage whose pull-up and pull-down follow the
# integrator, a sharp output stage, a two-pole detector on the output and on its
# complement, and the integrator. Its loop settles with about 20 ns.
RAMP_RATE = 0.5 / (300 * PS)
SHARPNESS = 0.05
TAU1, TAU2 = 2 * NS, 1.25 * NS
INTEGRATOR = 1.7e8
STATES = ("a", "d1p", "detp", "d1n", "detn", "vint", "ref")
PROBES = {name: f"v({name})" for name in STATES}


def source(first, rising, duty, stop):
    """The reference source of a run, as the bench writes it, normalised to one."""
    text = loop.reference_source(CORNER, first, rising, stop=stop, duty=duty)
    values = np.array(text.split("PWL(")[1].split(")")[0].split(), dtype=float)
    return values[0::2], values[1::2] / VDD


def output(a):
    return 0.5 - 0.5 * np.tanh((a - 0.5) / SHARPNESS)


def simulate(sources, stop, start=None):
    """Every state of the synthetic corrector over 0 to stop, for several inputs at once.

    Each source is (times, levels). start maps each state to an array of initial
    values, one per source; without it the corrector starts at rest.
    """
    t = np.arange(0.0, stop, STEP)
    inputs = np.array([np.interp(t, times, levels) for times, levels in sources])
    count = len(sources)
    if start is None:
        state = {name: np.zeros(count) for name in STATES[:-1]}
        state["a"] = 1.0 - inputs[:, 0]
    else:
        state = {name: np.array(start[name], dtype=float) for name in STATES[:-1]}
    record = {name: np.empty((count, t.size)) for name in STATES}
    for index in range(t.size):
        u = inputs[:, index]
        a, vint = state["a"], state["vint"]
        ref = output(a)
        for name in STATES[:-1]:
            record[name][:, index] = state[name]
        record["ref"][:, index] = ref

        # Integrate one step: stage, detector poles, integrator
        up = (1 - u) * RAMP_RATE * (1 - np.tanh(vint)) * np.clip((1 - a) / 0.1, 0, 1)
        down = u * RAMP_RATE * (1 + np.tanh(vint)) * np.clip(a / 0.1, 0, 1)
        state["a"] = a + STEP * (up - down)
        state["d1p"] = state["d1p"] + STEP * (ref - state["d1p"]) / TAU1
        state["detp"] = state["detp"] + STEP * (state["d1p"] - state["detp"]) / TAU2
        state["d1n"] = state["d1n"] + STEP * (1 - ref - state["d1n"]) / TAU1
        state["detn"] = state["detn"] + STEP * (state["d1n"] - state["detn"]) / TAU2
        state["vint"] = vint - STEP * INTEGRATOR * (state["detp"] - state["detn"])
    return t, record


def settled_runs(duties):
    """The last 40 ns of each duty's settling run, as corrector_state reads them."""
    stop = SETTLE
    sources = [source(PLACE_FIRST_EDGE, True, duty, stop) for duty in duties]
    t, record = simulate(sources, stop)
    late = t > stop - 40 * NS
    runs = []
    for case in range(len(duties)):
        waves = {"time": t[late]}
        waves.update({PROBES[name]: record[name][case][late] for name in STATES})
        runs.append(waves)
    return runs


def ref_edges(t, ref):
    rise = loop.measure.crossings(t, ref, 0.5, "rise")
    fall = loop.measure.crossings(t, ref, 0.5, "fall")
    return rise, fall


def plan_for(anchor, duty):
    """The bench's reference plan for fb rising at 'anchor' and every period after."""
    t = np.arange(0.0, 14 * NS, 1 * PS)
    delay = 100 * PS
    rises = PLACE_FIRST_EDGE + REF_PERIOD * np.arange(4) + delay
    ref = np.zeros_like(t)
    for rise in rises:
        ref += ((t > rise) & (t < rise + duty * REF_PERIOD)) * VDD
    fb_rises = anchor - REF_PERIOD * np.arange(4)
    fb = np.zeros_like(t)
    for rise in fb_rises[fb_rises > -REF_PERIOD / 2]:
        fb += ((t > rise) & (t < rise + REF_PERIOD / 2)) * VDD
    waves = {"time": t, "v(ref)": ref, "v(fb)": fb}
    plan, _, _ = judge.align_reference(waves, "ref", "fb", VDD / 2, 0.0, 8 * NS, duty)
    return plan


# The divider ratio only moves where fb first rises, so anchors over one whole period
# (one of them putting the run's first edge inside its ramp at zero) stand for every
# ratio
DUTIES = (0.45, 0.50, 0.55)
ANCHORS = tuple(8.09 * NS + REF_PERIOD * k / 6 for k in range(6))


@pytest.fixture(scope="module")
def settled(monkeypatch_module):
    monkeypatch_module.setattr(loop, "dcc_probes", lambda: dict(PROBES))
    return dict(zip(DUTIES, settled_runs(DUTIES)))


@pytest.fixture(scope="module")
def monkeypatch_module():
    with pytest.MonkeyPatch.context() as patch:
        yield patch


def test_synthetic_corrector_settles_to_half_duty(settled):
    for duty, waves in settled.items():
        rise, fall = ref_edges(waves["time"], waves["v(ref)"])
        measured = loop.measure.duty_pct(rise, fall)
        print(f"reference at {duty * 100:.0f}%: settled output at {measured:.3f}%")
        assert measured == pytest.approx(50.0, abs=0.3)


def test_handed_over_corrector_holds_its_duty_at_every_phase_and_duty(settled, report):
    cases = [(duty, anchor) for duty in DUTIES for anchor in ANCHORS]
    plans = [plan_for(anchor, duty) for duty, anchor in cases]
    states = [loop.corrector_state(settled[duty], plan, duty)
              for (duty, _), plan in zip(cases, plans)]
    start = {name: [state[name] for state in states] for name in STATES[:-1]}
    sources = [source(plan[0], plan[1], duty, RUN) for (duty, _), plan in zip(cases, plans)]
    t, record = simulate(sources, RUN, start)
    worst = 0.0
    for case, ((duty, anchor), plan) in enumerate(zip(cases, plans)):
        rise, fall = ref_edges(t, record["ref"][case])
        change, cycles = judge.duty_change(rise, fall, 0.0, RUN, REF_PERIOD)
        report(f"  reference {duty * 100:.0f}%, first edge {plan[0] / NS:+.3f} ns "
               f"{'rising' if plan[1] else 'falling'}: duty moves {change:+.5f}% "
               f"over {cycles} cycles")
        worst = max(worst, abs(change))
    assert worst < 0.05


def test_a_level_held_longer_than_in_the_settled_run_moves_the_duty(settled, report):
    # The old hand-over: the run held the reference low for 3.5 ns before a rise
    waves = settled[0.45]
    edges = [m for m, up in loop.reference_edges(PLACE_FIRST_EDGE, True, SETTLE) if up]
    signals = {name: waves[PROBES[name]] for name in STATES[:-1]}
    _, state = judge.state_at_phase(waves["time"], signals, edges, 3.5 * NS, waves["time"][0])
    t, record = simulate([source(3.5 * NS, True, 0.45, RUN)], RUN,
                         {name: [value] for name, value in state.items()})
    rise, fall = ref_edges(t, record["ref"][0])
    change, _ = judge.duty_change(rise, fall, WAKE, RUN, REF_PERIOD)
    report(f"  3.5 ns held low: duty moves {change:+.3f}% from the wake on")
    assert abs(change) > 0.2


def test_corrector_state_refuses_a_level_longer_than_the_settled_one(settled):
    with pytest.raises(MeasureError):
        loop.corrector_state(settled[0.45], (2.3 * NS, True), 0.45)
    with pytest.raises(MeasureError):
        loop.corrector_state(settled[0.45], (1.9 * NS, False), 0.45)
    with pytest.raises(MeasureError):
        loop.corrector_state(settled[0.45], (-30 * PS, True), 0.45)
    assert loop.corrector_state(settled[0.45], (2.1 * NS, True), 0.45)

