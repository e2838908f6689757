"""Regulator bench known answers"""

import dataclasses
import functools
import math
import pathlib
import re

import numpy as np
import pytest

from ngspice_batch import run_batch
from sahel import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tb_ldo.sp"

# Bench and stand-in values
VDD = 0.7
TEMP = 25.0
TNOM = 27.0
RSUP = 0.5
R1, R2, C = 1000.0, 10000.0, 110e-12
RB, L = 1000.0, 470e-6
LIFTED = 1e12
BOLTZMANN = 1.380649e-23
NORTON = {1.0: (0.5425e-3, 1979.0), 1.2: (0.4741e-3, 1879.0), 0.8: (0.6633e-3, 1777.0)}
STEP = 0.05e-9


@dataclasses.dataclass(frozen=True)
class StandIn:
    """R1 from the supply, R2 to ground and C, in place of the ldo cell."""
    name: str
    tc1: float
    coupled: bool
    worst_hz: float
    bypassed: bool = False

    def netlist(self):
        other = "vdd" if self.coupled else "vss"
        bypass = f"Rb vdd mid {RB:g}\nL1 mid vreg {L:g}\n" if self.bypassed else ""
        return (f"* {self.name} stand-in for the regulator\n"
                ".subckt ldo vreg fast vdd vss\n"
                f"R1 vdd vreg {R1:g}\n"
                f"{bypass}"
                f"R2 vreg vss {R2:g} tc1={self.tc1:g}\n"
                f"C1 vreg {other} {C:g}\n"
                "Rfast fast vss 1meg\n"
                ".ends ldo\n")

    def r2(self, temp):
        return R2 * (1 + self.tc1 * (temp - TNOM))

    def top(self):
        """DC resistance from the ideal supply to vreg."""
        return RSUP + (1 / (1 / R1 + 1 / RB) if self.bypassed else R1)


# C to ground makes the rejection rise with frequency, C across R1 makes it fall
SHUNT = StandIn("shunt", 2e-3, False, 1e5)
COUPLED = StandIn("coupled", -2e-3, True, 1e9)

# Bypass R1 with a slow inductive branch, so that vreg dips below where it settles
BYPASSED = StandIn("bypassed", 2e-3, False, 1e5, bypassed=True)
STAND_INS = (SHUNT, COUPLED, BYPASSED)


# Deck and run

def build_deck(standin, res_scale=1.0, edits=()):
    title, body = BENCH.read_text().split("\n", 1)
    assert "Xdut vreg fast vdd 0 ldo" in body, f"{BENCH.name} no longer places the ldo cell as Xdut"
    for old, new in edits:
        assert body.count(old) == 1, f"{old!r} is not in {BENCH.name} exactly once"
        body = body.replace(old, new)

    # Supply what signoff puts in its header, except the models and cells
    header = (".option seed=1 reltol=1e-4\n"
              f".temp {TEMP:g}\n"
              f".param vdd={VDD:g} res_scale={res_scale:g} cap_scale=1 wire_scale=1\n")
    return f"{title}\n{header}{standin.netlist()}{body}"


@dataclasses.dataclass
class Run:
    figures: dict
    errors: list
    returncode: int
    log: pathlib.Path


def simulate(deck, folder, name):
    log, code, seconds = run_batch(deck, folder, name, "set num_threads=1\n", timeout=120)
    log_path = folder / f"{name}.log"
    errors = [line.strip() for line in log.splitlines() if line.lower().startswith("error")]
    figures = spice.parse_figures(log)
    print(f"  ngspice {name}: exit {code}, {len(figures)} figures, "
          f"{len(errors)} error lines, {seconds:.1f} s")
    return Run(figures, errors, code, log_path)


def clean_run(standin, folder, name, res_scale=1.0):
    run = simulate(build_deck(standin, res_scale), folder, name)
    assert run.returncode == 0, f"ngspice exit {run.returncode}, see {run.log}"
    assert not run.errors, f"{run.errors[0]} (see {run.log})"
    return run


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Run each stand-in once, on first use."""
    done = {}

    def run(standin):
        if standin.name not in done:
            folder = tmp_path_factory.mktemp(f"tb_ldo_{standin.name}")
            done[standin.name] = clean_run(standin, folder, standin.name)
        return done[standin.name]
    return run


# Closed-form answers

def regulated(standin, vdd, r2, ring_r, sink):
    """vreg of the divider with a load resistance and a sink current."""
    top = standin.top()
    return (vdd / top - sink) / (1 / top + 1 / r2 + 1 / ring_r)


def admittances(standin, frequency, r2, ring_r):
    """Admittance from vreg to vdd and from vreg to ground."""
    capacitor = 2j * math.pi * frequency * C
    upper = 1 / R1 + (capacitor if standin.coupled else 0)
    if standin.bypassed:
        upper += 1 / (RB + 2j * math.pi * frequency * L)
    lower = 1 / r2 + 1 / ring_r + (0 if standin.coupled else capacitor)
    return upper, lower


def rejection_db(standin, frequency, r2, ring_r):
    upper, lower = admittances(standin, frequency, r2, ring_r)
    return 20 * math.log10(abs(1 + lower / upper))


def noise_nv(standin, frequency, r2, ring_r):
    """Thermal noise of a passive network, from the real part of its output impedance."""
    upper, lower = admittances(standin, frequency, r2, ring_r)
    impedance = 1 / (1 / (1 / upper + RSUP) + lower)
    return math.sqrt(4 * BOLTZMANN * (TEMP + 273.15) * impedance.real) * 1e9


def start_up(standin, r2, ring_i):
    """vreg through the bench's transient, integrated by trapezoidal steps."""
    steps = round(3.2e-6 / STEP)
    moments = np.arange(steps + 1) * STEP
    supply = np.interp(moments, [0, 10e-9, 3.2e-6], [0, VDD, VDD])
    sink = np.interp(moments, [0, 10e-9, 2.4e-6, 2.401e-6, 3.2e-6],
                     [0, 0.05e-3, 0.05e-3, ring_i, ring_i])

    # Stamp vdd, vreg, then mid and the inductor current if bypassed
    size = 4 if standin.bypassed else 2
    conductance = np.zeros((size, size))
    capacitance = np.zeros((size, size))

    def stamp(matrix, first, second, value):
        for row, column, sign in ((first, first, 1), (second, second, 1),
                                  (first, second, -1), (second, first, -1)):
            if row is not None and column is not None:
                matrix[row, column] += sign * value

    stamp(conductance, 0, None, 1 / RSUP)
    stamp(conductance, 0, 1, 1 / R1)
    stamp(conductance, 1, None, 1 / r2 + 1 / LIFTED)
    stamp(capacitance, 1, 0 if standin.coupled else None, C)
    if standin.bypassed:
        stamp(conductance, 0, 2, 1 / RB)
        conductance[[2, 1, 3, 3], [3, 3, 2, 1]] = [1, -1, 1, -1]
        capacitance[3, 3] = -L
    forcing = np.zeros((steps + 1, size))
    forcing[:, 0] = supply / RSUP
    forcing[:, 1] = -sink

    # Step from the zero state, which the bench starts from
    ahead = np.linalg.inv(capacitance / STEP + conductance / 2)
    propagate = ahead @ (capacitance / STEP - conductance / 2)
    drive = (forcing[1:] + forcing[:-1]) / 2 @ ahead.T
    nodes = np.zeros((steps + 1, size))
    for index in range(steps):
        nodes[index + 1] = propagate @ nodes[index] + drive[index]
    return moments, nodes[:, 1]


def window(start, stop):
    return slice(round(start / STEP), round(stop / STEP) + 1)


@functools.cache
def answers(standin):
    """Every figure of the bench at tt, with its tolerance."""
    ring_i, ring_r = NORTON[1.0]
    sink = ring_i - 0.55 / ring_r
    r2 = standin.r2(TEMP)
    table = {}

    # Solve the operating point with the ring load
    vnom = regulated(standin, VDD, r2, ring_r, sink)
    load = sink + vnom / ring_r
    table["vreg_v"] = (vnom, 1e-5)
    table["iload_ma"] = (load * 1e3, 1e-5)
    table["iq_ua"] = (((VDD - vnom) / standin.top() - load) * 1e6, 0.01)

    # Evaluate rejection and noise
    for frequency, label in ((1e6, "1mhz"), (1e7, "10mhz"), (1e8, "100mhz")):
        table[f"psrr_{label}_db"] = (rejection_db(standin, frequency, r2, ring_r), 0.01)
        density = noise_nv(standin, frequency, r2, ring_r)
        table[f"noise_{label}_nv"] = (density, 0.005 * density)
    table["psrr_min_db"] = (rejection_db(standin, standin.worst_hz, r2, ring_r), 0.01)
    table["noise_grid_ok"] = (1.0, 0.0)

    # Sweep supply and load. The bench carries these voltages as strings of six
    # digits, which puts up to 4e-4 % of quantization on the percentages.
    low = regulated(standin, 0.665, r2, ring_r, sink)
    high = regulated(standin, 0.735, r2, ring_r, sink)
    table["vreg_665_v"] = (low, 1e-5)
    table["vreg_735_v"] = (high, 1e-5)
    table["vreg_line_pct"] = ((high - low) / vnom * 100, 1e-3)
    light = regulated(standin, VDD, r2, LIFTED, 0.05e-3)
    table["vreg_0p05ma_v"] = (light, 1e-5)
    table["vreg_0p2ma_v"] = (regulated(standin, VDD, r2, LIFTED, 0.2e-3), 1e-5)
    table["vreg_1ma_v"] = (regulated(standin, VDD, r2, LIFTED, 1e-3), 1e-5)
    table["dropout_vreg_v"] = (regulated(standin, 0.665, r2, LIFTED, 1e-3), 1e-5)

    # Follow start-up and release. The bench takes settling from its own time
    # points, which are up to 0.5 ns apart, so 1 ns is allowed.
    moments, vreg = start_up(standin, r2, ring_i)
    reset = moments < 2.39e-6
    outside = reset & (np.abs(vreg - light) > 0.01 * light)
    before = vreg[window(2.3e-6, 2.4e-6)].mean()
    table["sim_complete"] = (1.0, 0.0)
    table["vreg_settle_ns"] = (moments[outside].max() * 1e9, 1.0)
    table["vreg_at_2us_err_pct"] = ((vreg[round(2e-6 / STEP)] - light) / light * 100, 1e-3)
    table["start_overshoot_mv"] = ((vreg[reset].max() - light) * 1e3, 0.05)
    table["release_dip_mv"] = ((before - vreg[window(2.4e-6, 3.2e-6)].min()) * 1e3, 0.05)
    table["release_shift_mv"] = ((vreg[window(3.1e-6, 3.2e-6)].mean() - before) * 1e3, 0.05)

    # Solve the temperature ends
    cold = regulated(standin, VDD, standin.r2(-20), ring_r, sink)
    hot = regulated(standin, VDD, standin.r2(105), ring_r, sink)
    spread = max(vnom, cold, hot) - min(vnom, cold, hot)
    table["vreg_m20c_v"] = (cold, 1e-5)
    table["vreg_105c_v"] = (hot, 1e-5)
    table["vreg_temp_pct"] = (spread / vnom * 100, 1e-3)
    return table


# Known answers

ECHOED = re.findall(r'^\s*echo "([a-z0-9_]+) = ', BENCH.read_text(), re.MULTILINE)


def test_answers_cover_the_bench(report):
    report(f"figures echoed by the bench: {len(ECHOED)}, with answers: {len(answers(SHUNT))}")
    assert sorted(ECHOED) == sorted(answers(SHUNT))


@pytest.mark.parametrize("figure", ECHOED)
@pytest.mark.parametrize("standin", STAND_INS, ids=[standin.name for standin in STAND_INS])
def test_stand_in(runs, report, standin, figure):
    run = runs(standin)
    want, tolerance = answers(standin)[figure]
    got = run.figures.get(figure)
    report(f"{standin.name} {figure}: got {got}, want {want:.6g} within {tolerance:g}")
    assert got is not None, f"{figure} was not printed (see {run.log})"
    assert abs(got - want) <= tolerance


def test_stand_ins_reach_both_ends(report):
    shunt, coupled, bypassed = (answers(standin) for standin in STAND_INS)
    report(f"least rejection: shunt {shunt['psrr_min_db'][0]:.4g} dB at 100 kHz, "
           f"coupled {coupled['psrr_min_db'][0]:.4g} dB at 1 GHz; bypassed release dip "
           f"{bypassed['release_dip_mv'][0]:.1f} mV, shift {bypassed['release_shift_mv'][0]:.1f} mV")

    # Confirm the least rejection on the bench's own grid
    grid = 10 ** (5 + np.arange(81) / 20)
    for standin in STAND_INS:
        r2 = standin.r2(TEMP)
        rejections = [rejection_db(standin, frequency, r2, NORTON[1.0][1]) for frequency in grid]
        assert grid[int(np.argmin(rejections))] == pytest.approx(standin.worst_hz)

    # Confirm that the hot and cold ends, start-up and release differ between decks
    assert shunt["vreg_105c_v"][0] > shunt["vreg_v"][0] > shunt["vreg_m20c_v"][0]
    assert coupled["vreg_m20c_v"][0] > coupled["vreg_v"][0] > coupled["vreg_105c_v"][0]
    assert shunt["start_overshoot_mv"][0] < 0.05 < coupled["start_overshoot_mv"][0]
    assert bypassed["release_dip_mv"][0] > -bypassed["release_shift_mv"][0] + 20


@pytest.mark.parametrize("res_scale", [1.2, 0.8], ids=["ss", "ff"])
def test_ring_load_follows_the_corner(tmp_path, report, res_scale):
    ring_i, ring_r = NORTON[res_scale]
    sink = ring_i - 0.55 / ring_r
    vreg = regulated(SHUNT, VDD, SHUNT.r2(TEMP), ring_r, sink)
    load_ma = (sink + vreg / ring_r) * 1e3
    run = clean_run(SHUNT, tmp_path, "corner", res_scale)
    report(f"res_scale {res_scale:g}: vreg_v {run.figures.get('vreg_v')} want {vreg:.6g}, "
           f"iload_ma {run.figures.get('iload_ma')} want {load_ma:.6g}")
    assert run.figures["vreg_v"] == pytest.approx(vreg, abs=1e-5)
    assert run.figures["iload_ma"] == pytest.approx(load_ma, abs=1e-5)


# Garbled decks

GARBLED = [
    ("short transient", ("tran 0.1n 3.2u 0 0.5n", "tran 0.1n 3.0u 0 0.5n"), "transient stopped"),
    ("noise grid", ("noise v(vreg) Vsup dec 10 10k 1g", "noise v(vreg) Vsup dec 9 10k 1g"),
     "noise grid"),
    ("missing node", ("meas ac reg_1m find vdb(vreg) at=1e6", "meas ac reg_1m find vdb(vregx) at=1e6"),
     "no such vector"),
]


@pytest.mark.parametrize("edit, needle", [case[1:] for case in GARBLED],
                         ids=[case[0] for case in GARBLED])
def test_garbled_deck_reports_an_error(tmp_path, report, edit, needle):
    run = simulate(build_deck(SHUNT, edits=[edit]), tmp_path, "garbled")
    report(f"{edit[1]!r}: {len(run.errors)} error lines, first {run.errors[:1]}")
    assert any(needle in line for line in run.errors), f"no error about {needle} (see {run.log})"
