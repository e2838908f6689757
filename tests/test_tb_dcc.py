"""Corrector bench edge noise known answers"""

import math
import pathlib

import pytest

from ngspice_batch import simulate, standin_deck

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tb_dcc.sp"
STAND_IN = ROOT / "tests" / "cases" / "dcc_standin.sp"

# Stand-in values
VDD = 0.7
TEMP = 25.0
RAMP_R = 10e3
RAMP_C = 20e-15
BOLTZMANN = 1.380649e-23

# Shorten the run, the stand-in needs no settling
SHORT = (("tran 2p 600n 0 2p", "tran 2p 60n 0 2p"), ("let tstop = 600n", "let tstop = 60n"))


def build_deck(edits=(), standin_edits=()):
    return standin_deck(BENCH, STAND_IN, "Xdut ref_in en ref vint vdd_dcc 0 dcc", SHORT, TEMP, VDD,
                        edits, standin_edits)


def expected_ps(ramp_ps, current_a):
    """Shot-free thermal noise of the ramp resistor over the ramp window, in ps."""
    kt = BOLTZMANN * (TEMP + 273.15)
    charge = math.sqrt(4 * kt / RAMP_R * ramp_ps * 1e-12 / 2)
    return 1e12 * charge / current_a


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tb_dcc_standin")
    return simulate(build_deck(), folder, "clean")


@pytest.mark.parametrize("case", ["45", "55"])
def test_ramps_and_currents(clean, case):
    # Read the ramps from 1.5 vdd down to vdd/2 and from 0 up to vdd/2
    figures, log = clean
    assert figures.get("run_ok") == 1, log[-2000:]
    tau_ps = RAMP_R * RAMP_C * 1e12
    assert figures[f"ramp_rise_{case}_ps"] == pytest.approx(tau_ps * math.log(3), abs=3)
    assert figures[f"ramp_fall_{case}_ps"] == pytest.approx(tau_ps * math.log(1.5), abs=3)
    assert figures[f"ramp_current_rise_{case}_ua"] == pytest.approx(1e6 * VDD / 2 / RAMP_R,
                                                                     rel=1e-3)
    assert figures[f"ramp_current_fall_{case}_ua"] == pytest.approx(1e6 * VDD / RAMP_R,
                                                                     rel=1e-3)


@pytest.mark.parametrize("case", ["45", "55"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_edge_noise_known_answer(clean, case, edge):
    figures, _ = clean
    ramp = figures[f"ramp_{edge}_{case}_ps"]
    current = figures[f"ramp_current_{edge}_{case}_ua"] * 1e-6
    assert figures[f"edge_noise_{edge}_{case}_ps"] == pytest.approx(expected_ps(ramp, current),
                                                                   rel=0.03)


def test_missing_noise_run_fails(tmp_path):
    edits = (("    noise v(noise_out) vnoise_in dec 100 100k 100G\n", ""),)
    figures, _ = simulate(build_deck(edits), tmp_path, "no_noise")
    assert figures.get("run_ok") == 0
    assert not [name for name in figures if name.startswith("edge_noise")]


def test_ramp_without_crossing_fails(tmp_path):
    # The ramp node never leaves the rail, so no ramp time can be read
    standin_edits = (("Ra1 drive a1 10k", "Ra1 vss a1 10k"),)
    figures, _ = simulate(build_deck(standin_edits=standin_edits), tmp_path, "stuck")
    assert figures.get("run_ok") != 1
    assert not [name for name in figures if name.startswith(("edge_noise", "ramp_"))]


def test_swapped_drive_fails(tmp_path):
    # A ramp node pulled up while the input is high has its edges swapped
    standin_edits = (("V = 1.5*({vdd} - V(ref_in))", "V = 1.5*V(ref_in)"),)
    figures, _ = simulate(build_deck(standin_edits=standin_edits), tmp_path, "swapped")
    assert figures.get("run_ok") == 0
    assert not [name for name in figures if name.startswith("edge_noise")]
