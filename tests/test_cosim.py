"""Tests of the co-simulation harness of the logic bench"""

import pathlib

import pytest

from sahel import cosim, plant
from test_plant import table

CASES = pathlib.Path(__file__).parent / "cases"

def standin(tmp_path, *defines):
    """The stand-in logic with the given defines, written as a source of its own."""
    text = "".join(f"`define {name}\n" for name in defines)
    path = tmp_path / "standin.sv"
    path.write_text(text + (CASES / "ctrl_standin.sv").read_text())
    return path


def cosimulation(tmp_path, source):
    vvp = cosim.compile_bench(tmp_path / "build", [source])
    return cosim.Cosimulation(vvp, plant.Parameters.from_dict(table()), tmp_path / "run")


def test_output_vector_fields():
    bits = "10100101" + "1" + "011" + "110" + "10" + "1010011" + "01"
    out = cosim.parse_outputs(bits)
    assert (out.rdata, out.lock, out.band, out.gain, out.nsel) == (0xA5, 1, 3, 6, 2)
    assert (out.pump_en, out.preset, out.ring_rst, out.win) == (1, 0, 1, 1)


@pytest.mark.parametrize("bits", ["0" * 25, "0" * 25 + "x", "0" * 25 + "2"])
def test_garbled_output_vector_fails(bits):
    with pytest.raises(ValueError):
        cosim.parse_outputs(bits)


def test_compile_error_fails(tmp_path):
    with pytest.raises(cosim.LogicError, match="iverilog failed"):
        cosim.compile_bench(tmp_path, [CASES / "ctrl_garbled.sv"])


def test_clean_standin_runs_and_ends(tmp_path):
    run = cosimulation(tmp_path, standin(tmp_path, "DRIVE_WINDOW"))
    try:
        run.run(5)
        assert run.outputs.win == 2 and run.unknown == 0
        run.close()
    finally:
        run.kill()


def test_undriven_output_fails_and_is_counted(tmp_path):
    run = cosimulation(tmp_path, standin(tmp_path))
    try:
        with pytest.raises(cosim.LogicError, match="unknown output bits"):
            run.run(5)
        assert run.unknown == 2
    finally:
        run.kill()


def test_stray_line_fails(tmp_path):
    run = cosimulation(tmp_path, standin(tmp_path, "DRIVE_WINDOW", "CHATTER"))
    try:
        with pytest.raises(cosim.LogicError, match="unparsed line"):
            run.run(5)
    finally:
        run.kill()


def test_dead_logic_fails(tmp_path):
    run = cosimulation(tmp_path, standin(tmp_path, "DRIVE_WINDOW"))
    try:
        run.process.kill()
        run.process.wait()
        with pytest.raises(cosim.LogicError, match="closed early"):
            run.run(5)
    finally:
        run.kill()
