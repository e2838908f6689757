"""ngspice runs for the command benches"""

import dataclasses
import os
import pathlib
import re
import subprocess
import threading
import time

import numpy as np

from . import shared_runs, slots


class SimulationError(RuntimeError):
    pass


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    header: pathlib.Path
    netlist: pathlib.Path
    folder: pathlib.Path
    res_scale: float
    cap_scale: float
    wire_scale: float


def corner_from_environment():
    """Read the corner that signoff set for a command bench."""
    names = ["SIGNOFF_CORNER", "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
    corner = Corner(
        name=os.environ["SIGNOFF_CORNER"],
        process=os.environ["SIGNOFF_PROCESS"],
        vdd=float(os.environ["SIGNOFF_VDD"]),
        temp=float(os.environ["SIGNOFF_TEMP"]),
        header=pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        netlist=pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        folder=pathlib.Path(os.environ["SIGNOFF_DIR"]),
        res_scale=float(os.environ.get("SIGNOFF_RES_SCALE", "1")),
        cap_scale=float(os.environ.get("SIGNOFF_CAP_SCALE", "1")),
        wire_scale=float(os.environ.get("SIGNOFF_WIRE_SCALE", "1")),
    )
    for path in (corner.header, corner.netlist):
        if not path.is_file():
            raise SimulationError(f"missing {path}")
    return corner


def osdi_path():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = pathlib.Path(root) / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    if not path.is_file():
        raise SimulationError(f"missing ASAP7 OSDI model {path}")
    return path


def prepare(folder):
    """Make a run folder with the ngspice start-up file that loads the models."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set numdgt=10\n"
        f"osdi {osdi_path()}\n")
    return folder


@dataclasses.dataclass
class Result:
    figures: dict
    log: str
    seconds: float
    folder: pathlib.Path

    def waveform(self, name):
        return read_wrdata(self.folder / name)


NUDGE = "@NUDGE@"
NUDGES = (0.0, 20e-6, -20e-6, 40e-6)

# A failed operating point is tried last as a transient one at 1 ps steps, which
# converged at -20 C where gmin and source stepping did not. It keeps the .ic
# seeds, so every deck seeds the nets with slow charge paths (the regulator's
# start-up and reference, the ring's bias tap), which it would leave empty.
OPTRAN = "@OPTRAN@"
OPTRAN_LINE = "optran 0 0 0 1p 1n 0"

# Linear solver of a deck's .options, chosen by run()
SOLVER = "@SOLVER@"


def run(deck, folder, name, stop_time=None, timeout=3600, nudge=None, transient_op=False,
        sparse_first=False):
    """Run one deck in batch mode and return the figures that it prints.

    The deck must echo 'sim_end_s = <last time point>' after a transient, so
    that a run that ngspice cut short (it exits 0 on a too-small time step)
    is caught.

    With nudge set to a voltage, the deck holds NUDGE where that voltage goes.
    The operating point of the large decks fails to converge for some values
    and not for others 20 uV away. Every deck runs with KLU first; a failed
    operating point is tried again with Sparse 1.3, then with KLU and the voltage
    moved by that much, and then once as a transient operating point with Sparse
    1.3. What was needed is returned among the figures. A deck without the
    regulator can take the transient operating point as its second try, with
    transient_op set, which saves the nudges where they fail together (at -20 C).
    A deck whose operating point KLU does not find takes Sparse 1.3 first, with
    sparse_first set.
    """
    attempts = [(0.0, "", "klu"), (0.0, "", "sparse")]
    if sparse_first:
        attempts.reverse()
    nudged = [(step, "", "klu") for step in NUDGES[1:]] if nudge is not None else []
    optran = [(0.0, OPTRAN_LINE, "sparse")]
    attempts += optran + nudged if transient_op else nudged + optran
    for step, optran, solver in attempts:
        text = deck.replace(OPTRAN, optran).replace(SOLVER, solver)
        if nudge is not None:
            text = text.replace(NUDGE, f"{nudge + step:.7f}")
        try:
            try:
                result = run_once(text, folder, name, stop_time, timeout)
            except TimeStepError:
                # ASAP7 at -20 C can need a 1 ps step where 2 ps served elsewhere
                smaller = finer(text)
                if smaller is None:
                    raise
                print(f"  {name}: time step too small, run again at 1 ps", flush=True)
                result = run_once(smaller, folder, name, stop_time, timeout)
                result.figures[f"{name}_fine_step"] = 1.0
        except OperatingPointError:
            print(f"  {name}: no operating point with {solver}, nudge {step * 1e6:+.0f} uV"
                  f"{' and a transient operating point' if optran else ''}", flush=True)
            continue
        result.figures[f"{name}_nudge_uv"] = step * 1e6
        result.figures[f"{name}_optran"] = 1.0 if optran else 0.0
        result.figures[f"{name}_klu"] = 1.0 if solver == "klu" else 0.0
        return result
    raise OperatingPointError(f"{name}: no operating point, with nudges and a transient one")


class OperatingPointError(SimulationError):
    pass


class TimeStepError(SimulationError):
    pass


TRAN = re.compile(r"^\.tran\s+([0-9.]+)p\s+(\S+)\s+0\s+([0-9.]+)p", re.MULTILINE)


def finer(deck, step_ps=1.0):
    """The same deck with its largest time step cut to step_ps, or None if it is finer."""
    match = TRAN.search(deck)
    if match is None or float(match.group(3)) <= step_ps:
        return None
    line = f".tran {step_ps}p {match.group(2)} 0 {step_ps}p"
    return deck[:match.start()] + line + deck[match.end():]


def run_once(deck, folder, name, stop_time, timeout):
    folder = prepare(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    print(f"  ngspice {name} in {folder}", flush=True)
    share = shared_runs.Share.for_run(deck, folder, name)
    if share is not None and not share.claim():
        log, returncode = share.wait()
        if log is not None:
            print(f"  ngspice {name}: the same deck ran as {share.source}; its output "
                  f"is copied", flush=True)
            log_path.write_text(log)
            return judged_run(deck, log, returncode, folder, name, stop_time, 0.0)
        share = None
    started = time.time()
    try:
        log, returncode, seconds = ngspice(deck_path, folder, name, timeout)
    except BaseException:
        if share is not None:
            share.fail()
        raise
    log_path.write_text(log)
    if share is not None:
        share.store(started, log, returncode)
    return judged_run(deck, log, returncode, folder, name, stop_time, seconds)


def ngspice(deck_path, folder, name, timeout):
    """Run ngspice on a deck in its folder, in a slot; its log, exit code and wall time."""
    asked = time.monotonic()
    with slots.slot() as index:
        start = time.monotonic()
        if index is not None and start - asked > 1.0:
            print(f"  ngspice {name} waited {start - asked:.0f} s for slot {index}", flush=True)
        try:
            process = subprocess.run(
                ["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True,
                text=True, timeout=timeout)
        except subprocess.TimeoutExpired as error:
            raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
        seconds = time.monotonic() - start
    return process.stdout + process.stderr, process.returncode, seconds


def judged_run(deck, log, returncode, folder, name, stop_time, seconds):
    """The run's figures, or the error that its log or exit code shows."""
    log_path = folder / f"{name}.log"
    if "operating point could not be simulated" in log:
        raise OperatingPointError(f"{name}: no operating point (see {log_path})")
    # ngspice 45 falls back on its own to a 10 us transient operating point, which
    # leaves the regulator's reference where it happens to be; only a deck that
    # asked for one (OPTRAN_LINE) may take it
    if "Transient op started" in log and OPTRAN_LINE not in deck:
        raise OperatingPointError(f"{name}: no plain operating point, and ngspice fell back "
                                  f"to its own transient one (see {log_path})")
    if "timestep too small" in log.lower():
        raise TimeStepError(f"{name}: time step too small (see {log_path})")
    if returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {returncode}, see {log_path}")
    for line in log.splitlines():
        lowered = line.lower()
        # d_cosim only warns when its compiled logic is missing or has other ports,
        # and then runs with its outputs held low
        if lowered.startswith("error") or "fatal" in lowered or "mismatched xspice" in lowered:
            raise SimulationError(f"{name}: {line.strip()} (see {log_path})")
    figures = parse_figures(log)
    if stop_time is not None:
        end = figures.get("sim_end_s")
        if end is None:
            raise SimulationError(f"{name}: the deck printed no sim_end_s")
        # ngspice echoes six significant digits
        if end < stop_time * (1 - 1e-5):
            raise SimulationError(f"{name}: run ended at {end:.4g} s, before {stop_time:.4g} s")
    print(f"  ngspice {name} done in {seconds:.1f} s", flush=True)
    return Result(figures=figures, log=log, seconds=seconds, folder=folder)


def parse_figures(text):
    """Collect 'name = number' lines; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_wrdata(path):
    """Read a file written by 'wrdata' with wr_singlescale and wr_vecnames set."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    with path.open() as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise SimulationError(f"garbled waveform file {path}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"non-finite values in {path}")
    return {name: data[:, index] for index, name in enumerate(names)}


def control(commands, waves=None, wave_file="waves.txt"):
    """A control block that runs, prints the end time and writes waveforms."""
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=10", OPTRAN, "run"]
    lines.append("let sim_end = time[length(time)-1]")
    lines.append('echo "sim_end_s = $&sim_end"')
    lines.extend(commands)
    if waves:
        lines.append(f"wrdata {wave_file} " + " ".join(waves))
    lines.extend([".endc", ".end"])
    return "\n".join(lines) + "\n"


def header(corner, title, divider=False, temp=None, supply=None):
    """Title, corner and cells.

    The looser voltage and current tolerances and the larger gmin let the pump's
    operating point converge at cold. A deck with the divider also gets a shunt on
    every node, because the counter's outputs float while its clock is low at the
    operating point.

    With temp or supply away from the corner's, the deck takes the corner's header
    with its temperature and supply parameter moved (moved_header), so that it reads
    as the same corner's deck at that end does. Where the header holds no single
    .temp or supply line to move, the temperature follows it on a line of its own.

    The solver is left as SOLVER for run() to choose, KLU first and Sparse 1.3 second.
    With Sparse 1.3, the open-loop trim deck (regulator, ring, buffers and divider)
    at ff and -20 C found no operating point at any of seven vctrl values from 0.25
    to 0.40 V, where KLU converged at all seven by gmin stepping. KLU in turn found
    none for the regulator's and the pump's .op decks there, which Sparse solves.
    KLU breaks .noise, so a noise deck must not take this header.
    """
    options = f"method=trap {SOLVER} itl1=1000 vntol=1e-5 abstol=1e-10 gmin=1e-11"
    options += " rshunt=1e10" if divider else ""
    temp = None if temp is None or abs(temp - corner.temp) < 1e-9 else temp
    supply = None if supply is None or abs(supply - corner.vdd) < 1e-9 else supply
    path, extra = corner.header, ""
    if temp is not None or supply is not None:
        moved = moved_header(corner, temp, supply)
        if moved is not None:
            path = moved
        elif temp is not None:
            extra = f".temp {temp}\n"
    return (f"{title}\n"
            f".include {path}\n"
            f".include {corner.netlist}\n"
            f".options {options}\n" + extra)


MOVED_TEMP = re.compile(r"^\.temp\s+\S+\s*$", re.MULTILINE)
MOVED_SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*\S+\s*$", re.MULTILINE)


def moved_header(corner, temp, supply):
    """The corner's header at another temperature or supply, written beside it, or None
    where the header holds no single line to move.

    Numbers are written as signoff writes its own headers (.temp 105, .param vdd=0.665).
    """
    text = corner.header.read_text()
    for value, pattern in ((temp, MOVED_TEMP), (supply, MOVED_SUPPLY)):
        if value is not None and len(pattern.findall(text)) != 1:
            return None
    if temp is not None:
        text = MOVED_TEMP.sub(f".temp {temp:g}", text)
    if supply is not None:
        text = MOVED_SUPPLY.sub(f".param vdd={supply:g}", text)
    at = temp if temp is not None else corner.temp
    vdd = supply if supply is not None else corner.vdd
    text = f"* {corner.name} header moved to {at:g} C and {vdd:g} V\n" + text
    path = corner.folder / f"header_{at:g}C_{vdd:g}V.spice"
    partial = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    partial.write_text(text)
    os.replace(partial, path)
    return path
