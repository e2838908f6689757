"""Tests of the IP assembly by port names"""

import pathlib

import pytest

from sahel import assembly

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "assembly"


def sources(tmp_path, rtl=None, netlist=None, datasheet=None):
    """The stand-in sources, each edited by (old, new) pairs at their first place."""
    paths = []
    for name, edits in (("ctrl.sv", rtl), ("macro.sp", netlist), ("datasheet.rst", datasheet)):
        text = (CASES / name).read_text()
        for old, new in edits or []:
            assert old in text, f"{old!r} is not in {name}"
            text = text.replace(old, new, 1)
        path = tmp_path / name
        path.write_text(text)
        paths.append(path)
    return paths


def run(tmp_path, **edits):
    rtl, netlist, datasheet = sources(tmp_path, **edits)
    return assembly.assemble_files(rtl, "ctrl", netlist, "macro", datasheet)


def test_logic_ports_bits_and_directions():
    ports = assembly.logic_ports(CASES / "ctrl.sv", "ctrl")
    print("logic ports:", ports)
    assert list(ports) == ["ref_clk", "fb_clk", "rst_n", "addr[1]", "addr[0]", "rdata[1]",
                           "rdata[0]", "band[2]", "band[1]", "band[0]", "pump_en", "late"]
    assert ports["rst_n"] == "input"
    assert ports["band[0]"] == "output"
    assert ports["late"] == "input"


def test_macro_ports_with_continuation():
    ports = assembly.macro_ports(CASES / "macro.sp", "macro")
    assert ports == ["ref_in", "clk0", "band0", "band1", "band2", "pump_en", "late", "fb_clk",
                     "vdd", "vss"]


def test_tables_read_ranges_buses_and_joined_cells():
    directions = assembly.macro_directions(CASES / "datasheet.rst")
    assert [name for name in directions if name.startswith("band")] == ["band2", "band1",
                                                                      "band0"]
    assert directions["fb_clk"] == "output"
    assert directions["vss"] == "supply"
    pins = {pin.name: pin for pin in assembly.ip_pins(CASES / "datasheet.rst")}
    assert pins["ref_in"] == assembly.Pin("ref_in", "input", "ref_in", "ref_clk")
    assert pins["addr[0]"].logic == "addr[0]"
    assert pins["addr[1]"].logic == "addr[1]"
    assert pins["clk0"].logic is None
    rows = assembly.list_table(CASES / "datasheet.rst", "Pins")
    assert rows[2][-1] == "Reference, which also clocks the logic"


def test_stand_in_assembles_cleanly(tmp_path):
    result = run(tmp_path)
    print("nets:", result.nets)
    assert result.undriven == []
    assert result.faults == []
    assert sorted(result.nets["fb_clk"]) == [("logic", "fb_clk", "input"),
                                             ("macro", "fb_clk", "output")]
    assert sorted(result.nets["band2"]) == [("logic", "band[2]", "output"),
                                            ("macro", "band2", "input")]
    assert {port for _, port, _ in result.nets["ref_in"]} == {"ref_in", "ref_clk"}


def test_missing_feedback_port_leaves_the_logic_input_undriven(tmp_path):
    # The macro without its feedback port, as the macro was before it had one
    result = run(tmp_path, netlist=[(" fb_clk vdd", " vdd")],
                 datasheet=[("   * - ``fb_clk``\n     - output\n     - Feedback clock\n", "")])
    assert result.undriven == ["logic input fb_clk"]
    assert result.faults == []


def test_two_undriven_inputs_are_both_counted(tmp_path):
    result = run(tmp_path,
                 rtl=[("  input  logic       late\n", "  input  logic       late,\n"
                                                      "  input  logic       test_en\n")],
                 netlist=[(" pump_en late", " late")],
                 datasheet=[("   * - ``pump_en``\n     - input\n     - Pump enable\n", "")])
    assert sorted(result.undriven) == ["logic input test_en"]
    assert result.faults == ["logic output pump_en reaches nothing"]

    # A macro input without a driver counts beside the logic's
    result = run(tmp_path,
                 rtl=[("  input  logic       late\n", "  input  logic       late,\n"
                                                      "  input  logic       test_en\n"),
                      ("  output logic       pump_en,\n", "")])
    assert sorted(result.undriven) == ["logic input test_en", "macro input pump_en"]


def test_output_pin_without_driver_is_undriven(tmp_path):
    result = run(tmp_path, datasheet=[("     - ``clk0``\n     -\n     - Clock",
                                       "     -\n     -\n     - Clock")])
    assert result.undriven == ["output pin clk0"]
    assert result.faults == ["macro output clk0 reaches nothing"]


def test_two_drivers_on_one_net(tmp_path):
    # An input pin joined to a macro output
    result = run(tmp_path, datasheet=[("   * - ``clk0``\n     - output",
                                       "   * - ``clk0``\n     - input")])
    assert result.faults == ["net clk0 has 2 drivers: pin clk0, macro clk0"]
    assert result.undriven == []


def test_tables_and_netlist_disagree(tmp_path):
    result = run(tmp_path, datasheet=[("``band2`` to ``band0``", "``band3`` to ``band0``")])
    assert "the Macro ports table gives band3, which the macro does not have" in result.faults
    result = run(tmp_path, netlist=[("+ band2", "+ band2 spare")])
    assert "macro port spare is not in the Macro ports table" in result.faults
    result = run(tmp_path, datasheet=[("     - ``rst_n``\n     - Reset",
                                       "     - ``reset_n``\n     - Reset")])
    assert "pin rst_n names logic port reset_n, which the logic does not have" in result.faults
    assert "logic input rst_n" in result.undriven


def test_supply_on_a_signal_is_a_fault(tmp_path):
    result = run(tmp_path, datasheet=[("   * - ``late``\n     - output",
                                       "   * - ``late``\n     - supply")])
    assert result.faults == ["supply net late joins macro late, logic late"]


@pytest.mark.parametrize("edits, words", [
    ({"rtl": [("input  logic [1:0] addr", "input  logic [1:0 addr")]}, "cannot read the port"),
    ({"rtl": [("module ctrl", "module other")]}, "no module ctrl"),
    ({"rtl": [("input  logic       late", "inout  logic       late")]}, "inout port late"),
    ({"netlist": [(".subckt macro", ".subckt other")]}, "no subcircuit macro"),
    ({"datasheet": [("Macro ports\n-----------", "Macro pins\n----------")]},
     "no section 'Macro ports'"),
    ({"datasheet": [("     - Macro port\n", "")]}, "has 5 cells where the header has 4"),
    ({"datasheet": [("     - supply\n     - Supply and ground",
                     "     - power\n     - Supply and ground")]}, "unknown direction"),
    ({"datasheet": [("``addr[1:0]``\n     - Address", "``addr[2:0]``\n     - Address")]},
     "gives 2 bits and 3 logic ports"),
    ({"datasheet": [("``band2`` to ``band0``", "``band2`` to ``gain0``")]},
     "cannot read the range"),
    ({"datasheet": [("``pump_en``\n     - input", "pump_en\n     - input")]},
     "no port name in the cell"),
])
def test_garbled_sources_fail(tmp_path, edits, words):
    with pytest.raises(assembly.AssemblyError, match=words):
        run(tmp_path, **edits)


def test_missing_sources_fail(tmp_path):
    rtl, netlist, datasheet = sources(tmp_path)
    with pytest.raises(assembly.AssemblyError, match="missing RTL"):
        assembly.assemble_files(tmp_path / "none.sv", "ctrl", netlist, "macro", datasheet)
    with pytest.raises(assembly.AssemblyError, match="missing netlist"):
        assembly.assemble_files(rtl, "ctrl", tmp_path / "none.sp", "macro", datasheet)
    with pytest.raises(assembly.AssemblyError, match="missing datasheet"):
        assembly.assemble_files(rtl, "ctrl", netlist, "macro", tmp_path / "none.rst")
