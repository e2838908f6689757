"""d_cosim runs of compiled logic"""

import pathlib

import numpy as np
import pytest

from sahel import dcosim, measure, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VDD = 0.7


def toggle_deck(compiled, run_folder=None):
    deck = "toggle flip-flop through d_cosim\n"
    deck += f"Vclk clk 0 PULSE(0 {VDD} 1n 20p 20p 1.98n 4n)\n"
    deck += f"Vrst rst_n 0 PWL(0 0 3n 0 3.02n {VDD})\n"
    deck += dcosim.cosim_lines("tog", compiled, ["clk", "rst_n"], ["q", "qb"], VDD,
                               run_folder=run_folder)
    deck += ".tran 10p 40n\n"
    deck += spice.control([], waves=["v(q)", "v(qb)"], wave_file="toggle.txt")
    return deck


def test_toggle_halves_the_clock(tmp_path):
    compiled = dcosim.compile_module([CASES / "toggle.sv"], "toggle", tmp_path)
    result = spice.run(toggle_deck(compiled), tmp_path, "toggle", stop_time=40e-9)
    waves = result.waveform("toggle.txt")
    rise = measure.crossings(waves["time"], waves["v(q)"], VDD / 2, "rise")
    fall = measure.crossings(waves["time"], waves["v(qb)"], VDD / 2, "fall")

    # Reset lifts at 3 ns; clock rises at 1, 5, 9 ns ... so q rises at 5, 13, 21, 29, 37 ns
    np.testing.assert_allclose(rise, [5e-9, 13e-9, 21e-9, 29e-9, 37e-9], atol=40e-12)
    np.testing.assert_allclose(fall, rise, atol=40e-12)


def test_a_folder_with_capitals_runs_from_the_run_folder(tmp_path):
    print("ngspice lowercases sim_args, so the compiled file is named from its run folder")
    folder = tmp_path / "Run_Folder"
    compiled = dcosim.compile_module([CASES / "toggle.sv"], "toggle", folder)
    deck = toggle_deck(compiled, run_folder=folder)
    assert 'sim_args=["toggle.vvp"]' in deck
    result = spice.run(deck, folder, "toggle", stop_time=40e-9)
    rise = measure.crossings(result.waveform("toggle.txt")["time"],
                             result.waveform("toggle.txt")["v(q)"], VDD / 2, "rise")
    np.testing.assert_allclose(rise, [5e-9, 13e-9, 21e-9, 29e-9, 37e-9], atol=40e-12)


def test_a_path_with_capitals_fails_without_its_run_folder(tmp_path):
    folder = tmp_path / "Run_Folder"
    compiled = dcosim.compile_module([CASES / "toggle.sv"], "toggle", folder)
    with pytest.raises(spice.SimulationError, match="lowercases"):
        toggle_deck(compiled)


def test_garbled_source_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="iverilog failed"):
        dcosim.compile_module([CASES / "toggle_garbled.sv"], "toggle", tmp_path)


def test_missing_source_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing Verilog source"):
        dcosim.compile_module([CASES / "nothing_here.sv"], "toggle", tmp_path)


def test_missing_compiled_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="missing compiled logic"):
        toggle_deck(tmp_path / "absent.vvp")


def test_other_ports_fail_the_run(tmp_path):
    compiled = dcosim.compile_module([CASES / "toggle.sv"], "toggle", tmp_path)
    deck = toggle_deck(compiled).replace("[tog_q_q tog_q_qb] [q qb]", "[tog_q_q] [q]")
    deck = deck.replace("[tog_d_clk tog_d_rst_n] [tog_q_q tog_q_qb]",
                        "[tog_d_clk tog_d_rst_n] [tog_q_q]")
    with pytest.raises(spice.SimulationError, match="mismatched"):
        spice.run(deck, tmp_path, "toggle", stop_time=40e-9)


def test_bridges_need_both_sides():
    with pytest.raises(ValueError):
        dcosim.cosim_lines("x", "x.vvp", [], ["q"], VDD)
