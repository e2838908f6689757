"""Reset test runner tests"""

import math
import pathlib
import re
import shutil
import subprocess

import pytest

from sahel.logic_sim import LogicSimError, RTL, parse_reset_output, run_reset_test

CASES = pathlib.Path(__file__).parent / "cases"


def quiet(text):
    pass


# Parsing

def test_parse_reads_the_count():
    assert parse_reset_output((CASES / "reset_output_good.txt").read_text()) == 7


@pytest.mark.parametrize("name", ["reset_output_garbled.txt", "reset_output_no_end.txt",
                                  "reset_output_no_count.txt"])
def test_parse_rejects_bad_output(name):
    with pytest.raises(LogicSimError):
        parse_reset_output((CASES / name).read_text())


def test_parse_rejects_empty_output():
    with pytest.raises(LogicSimError):
        parse_reset_output("")


def test_parse_rejects_two_counts():
    text = "unknown_outputs = 0\nunknown_outputs = 3\nreset test done\n"
    with pytest.raises(LogicSimError):
        parse_reset_output(text)


# Icarus runs

def test_clean_logic_has_no_unknown_output(tmp_path, report):
    report("reset test on rtl/")
    assert run_reset_test(tmp_path, report=report) == 0


def test_unconnected_output_is_counted(tmp_path, report):
    copy = tmp_path / "copy"
    shutil.copytree(RTL, copy / "rtl")
    patch = CASES / "reset_unconnected_win.patch"
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(patch)], check=True)
    report("reset test with win left unconnected")
    # two bits of win in each of the two sahel_ctrl instances
    assert run_reset_test(tmp_path / "run", rtl=copy / "rtl", report=report) == 4


def test_compile_error_raises(tmp_path):
    with pytest.raises(LogicSimError, match="iverilog failed"):
        run_reset_test(tmp_path, bench=CASES / "reset_test_syntax_error.sv", report=quiet)


def test_missing_sources_raise(tmp_path):
    with pytest.raises(LogicSimError, match="no SystemVerilog sources"):
        run_reset_test(tmp_path, rtl=tmp_path / "empty", report=quiet)


# Gain calibration table

def test_gain_limits_follow_their_formula():
    text = (RTL / "sahel_gaincal.sv").read_text()
    limits = [int(value) for value in re.findall(r"LIMIT_\d = 14'd(\d+);", text)]
    target = 10.0 * 1e9 * 1024 * 4e-9 * 0.105
    current = [25.0 * 1.12 ** (code - 4) for code in range(8)]
    expected = [math.ceil(2 * target / (current[k] + current[k + 1])) for k in range(7)]
    assert target == pytest.approx(4300.8)
    assert limits == expected
