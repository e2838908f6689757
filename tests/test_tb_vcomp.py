"""Comparator bench known answers"""

import os
import pathlib

import pytest

from ngspice_batch import run_batch
from sahel import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tb_vcomp.sp"
STAND_IN = ROOT / "tests" / "cases" / "vcomp_standin.sp"
VDD = 0.7

# The stand-in needs no fine step
SHORT = (("tran 0.1n 22u 0 0.2n", "tran 1n 22u 0 10n"),)


def build_deck(edits=(), standin_edits=()):
    title, body = BENCH.read_text().split("\n", 1)
    assert "Xdut vctrl vc_hi vc_lo vreg vddc 0 vcomp" in body, \
        f"{BENCH.name} no longer places the vcomp cell as Xdut"
    for old, new in (*SHORT, *edits):
        assert body.count(old) == 1, f"{old!r} is not in {BENCH.name} exactly once"
        body = body.replace(old, new)
    standin = STAND_IN.read_text()
    for old, new in standin_edits:
        assert standin.count(old) == 1, f"{old!r} is not in {STAND_IN.name} exactly once"
        standin = standin.replace(old, new)

    # Supply what signoff puts in its header, except the cells
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
    header = (f".include {models}\n"
              ".option seed=1 reltol=1e-4\n"
              ".temp 25\n"
              f".param vdd={VDD:g} res_scale=1 cap_scale=1 wire_scale=1\n"
              ".param fin_area=459e-18 fin_edge=27n end_edge=34n\n")
    return f"{title}\n{header}{standin}{body}"


def simulate(deck, folder, name):
    init = f"set num_threads=1\nset ng_nomodcheck\nosdi {spice.osdi_path()}\n"
    log, code, seconds = run_batch(deck, folder, name, init, timeout=300)
    figures = spice.parse_figures(log)
    print(f"  ngspice {name}: exit {code}, {len(figures)} figures, {seconds:.1f} s")
    return figures, log


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return simulate(build_deck(), tmp_path_factory.mktemp("tb_vcomp_standin"), "clean")


def test_trip_points(clean):
    figures, log = clean
    assert figures.get("measure_failures") == 0, log[-2000:]
    assert figures["hi_rise_v"] == pytest.approx(0.429, abs=3e-4)
    assert figures["hi_fall_v"] == pytest.approx(0.429, abs=3e-4)
    assert figures["lo_fall_v"] == pytest.approx(0.2255, abs=3e-4)
    assert figures["lo_rise_v"] == pytest.approx(0.2255, abs=3e-4)


def test_worst_error_takes_the_vreg_range(clean):
    # 0.41 of 0.5574 V is 0.2285 V, 8.5 mV above 0.22 V, the largest of all
    figures, log = clean
    assert figures["nominal_error_mv"] == pytest.approx(5.5, abs=0.3)
    assert figures["threshold_error_mv"] == pytest.approx(8.53, abs=0.3)


def test_currents(clean):
    figures, _ = clean
    assert figures["supply_ua"] == pytest.approx(1.0, rel=0.01)
    assert figures["vreg_load_ua"] == pytest.approx(0.5, rel=0.01)


def test_swapped_outputs_fail(tmp_path):
    swapped = (("Xdut vctrl vc_hi vc_lo vreg vddc 0 vcomp", "Xdut vctrl vc_lo vc_hi vreg vddc 0 vcomp"),)
    figures, log = simulate(build_deck(swapped), tmp_path, "swapped")
    assert figures.get("measure_failures", 0) > 0
    assert "threshold_error_mv" not in figures


def test_dead_comparator_fails(tmp_path):
    dead = (("Bhi vc_hi vss v = v(vdd) / (1 + exp(-(v(vctrl) - 0.78 * v(vreg)) / 1e-4))",
             "Bhi vc_hi vss v = 0"),)
    figures, log = simulate(build_deck(standin_edits=dead), tmp_path, "dead")
    assert figures.get("measure_failures", 0) > 0
    assert "threshold_error_mv" not in figures
