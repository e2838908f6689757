"""Logic inside the ngspice runs through d_cosim and Icarus"""

import pathlib
import shutil
import subprocess

from .spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"

# XSPICE bridges default to 1 ns; the logic sees an edge one step after it crosses
BRIDGE_DELAY = 1e-12
OUTPUT_EDGE = 20e-12


def compile_module(sources, top, folder, name=None):
    """Compile SystemVerilog sources for vvp and return the compiled file."""
    tool = shutil.which("iverilog")
    if tool is None:
        raise SimulationError("iverilog is not on PATH")
    sources = [pathlib.Path(source) for source in sources]
    missing = [str(source) for source in sources if not source.is_file()]
    if missing:
        raise SimulationError("missing Verilog source " + ", ".join(missing))
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / f"{name or top}.vvp"
    command = [tool, "-g2012", "-s", top, "-o", str(output), *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0 or not output.is_file():
        raise SimulationError(f"iverilog failed on {top}:\n{done.stdout}{done.stderr}")
    return output


def cosim_lines(name, compiled, inputs, outputs, vdd, load=None, run_folder=None):
    """Deck lines that run a compiled module between analog nets.

    inputs and outputs are analog net names in the module's port order. Each input
    is read at half the supply, and each output drives its net from a bridge with
    20 ps edges. With run_folder set to the folder that the deck runs in, a compiled
    file there is named without its folder.
    """
    if not inputs or not outputs:
        raise ValueError("a co-simulated module needs inputs and outputs")

    # ngspice can hang on a compiled file that is not there, so it is never asked to
    compiled = pathlib.Path(compiled)
    if not compiled.is_file():
        raise SimulationError(f"missing compiled logic {compiled}")

    # ngspice lowercases sim_args, so a path with capitals would name another file
    if run_folder is not None and compiled.parent.resolve() == pathlib.Path(run_folder).resolve():
        given = compiled.name
    else:
        given = str(compiled)
    if given != given.lower():
        raise SimulationError(f"ngspice lowercases the path of the compiled logic {given}, "
                              "so d_cosim would not find it: use a folder without capitals")
    digital_in = [f"{name}_d_{net}" for net in inputs]
    digital_out = [f"{name}_q_{net}" for net in outputs]
    threshold = vdd / 2
    lines = [
        f"a{name}_in [{' '.join(inputs)}] [{' '.join(digital_in)}] {name}_adc",
        f".model {name}_adc adc_bridge in_low={threshold:.4g} in_high={threshold:.4g} "
        f"rise_delay={BRIDGE_DELAY:g} fall_delay={BRIDGE_DELAY:g}",
        f"a{name} [{' '.join(digital_in)}] [{' '.join(digital_out)}] null {name}_logic",
        f'.model {name}_logic d_cosim simulation="ivlng" sim_args=["{given}"] '
        f"delay={BRIDGE_DELAY:g}",
        f"a{name}_out [{' '.join(digital_out)}] [{' '.join(outputs)}] {name}_dac",
        f".model {name}_dac dac_bridge out_low=0 out_high={vdd:.4g} "
        f"t_rise={OUTPUT_EDGE:g} t_fall={OUTPUT_EDGE:g}",
    ]
    return "\n".join(lines) + "\n"


def lock_detector(folder, vdd, ref="ref_in", fb="fb", rst_n="rst_n", enable="lock_en",
                  late="late", lock="lock", ref_lost="ref_lost"):
    """The control logic's lock detector as deck lines, compiled into folder."""
    compiled = compile_module([RTL / "sahel_lockdet.sv"], "sahel_lockdet", folder)
    return cosim_lines("lockdet", compiled, [ref, fb, rst_n, enable, late], [lock, ref_lost],
                       vdd, run_folder=folder)
