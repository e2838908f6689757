"""Icarus runs of the control logic"""

import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
RESET_TEST = ROOT / "tests" / "logic" / "reset_test.sv"
END_MARKER = "reset test done"
UNKNOWN = re.compile(r"^unknown_outputs\s*=\s*(\S+)\s*$")


class LogicSimError(RuntimeError):
    pass


def parse_reset_output(text):
    """Return the unknown output count printed by the reset test."""
    lines = [line.strip() for line in text.splitlines()]
    counts = [UNKNOWN.match(line) for line in lines]
    counts = [match.group(1) for match in counts if match]
    if not counts:
        raise LogicSimError("reset test printed no unknown_outputs line")
    if len(counts) > 1:
        raise LogicSimError(f"reset test printed {len(counts)} unknown_outputs lines")
    if not re.fullmatch(r"\d+", counts[0]):
        raise LogicSimError(f"unknown_outputs is not a count: {counts[0]!r}")
    if END_MARKER not in lines:
        raise LogicSimError(f"reset test did not reach its end ({END_MARKER!r} missing)")
    return int(counts[0])


def run_reset_test(folder, rtl=RTL, bench=RESET_TEST, report=print):
    """Compile the reset test with Icarus into folder, run it, return the count."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(pathlib.Path(rtl).glob("*.sv"))
    if not sources:
        raise LogicSimError(f"no SystemVerilog sources in {rtl}")
    image = folder / "reset_test.vvp"

    # Compile
    report(f"compiling reset test with {len(sources)} RTL files")
    command = ["iverilog", "-g2012", "-s", "reset_test", "-o", str(image), str(bench)]
    compiled = subprocess.run(command + [str(path) for path in sources],
                              capture_output=True, text=True)
    (folder / "compile.txt").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise LogicSimError("iverilog failed:\n" + compiled.stderr.strip())

    # Run
    report("running reset test")
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                         cwd=folder)
    (folder / "reset_test.txt").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicSimError(f"vvp exited with {ran.returncode}:\n" + ran.stderr.strip())
    unknown = parse_reset_output(ran.stdout)
    report(f"unknown_outputs = {unknown}")
    return unknown
