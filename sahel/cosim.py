"""Control logic in Icarus, closed around the plant"""

import dataclasses
import pathlib
import subprocess

from . import plant

ROOT = pathlib.Path(__file__).resolve().parents[1]
TESTBENCH = ROOT / "benches" / "logic" / "tb_logic.sv"
RTL = ROOT / "rtl"

PERIOD = 4e-9
RESET_AT = 1e-12
RELEASE_AT = 2e-9

# The registers leave reset on the second reference edge after the release
FIRST_WRITE = 3

# Outputs are checked for X and Z from a picosecond after reset is asserted
CHECK_AT = 2e-12

# Registers
CTRL, BAND, PUMP, LOCKWIN, STATUS = range(5)

# Output vector of the testbench, most significant field first
FIELDS = (("rdata", 8), ("lock", 1), ("band", 3), ("gain", 3), ("nsel", 2), ("pump_en", 1),
          ("preset", 1), ("p25", 1), ("p75", 1), ("dcc_en", 1), ("fast", 1), ("ring_rst", 1),
          ("win", 2))
WIDTH = sum(width for _, width in FIELDS)

# Input codes of the testbench
INPUTS = {"ref": 0, "fb": 1, "late": 2, "hi": 3, "lo": 4, "rst": 5, "addr": 6, "wdata": 7, "we": 8,
          "check": 9}

# Status bits
LOCKED, CAL_DONE, CAL_FAILED, REF_LOST, VCTRL_OUT = 7, 6, 5, 4, 3


class LogicError(RuntimeError):
    """The co-simulation itself failed: a compile error, a dead pipe, an unknown line."""


def compile_bench(folder, sources=None):
    """Compile the testbench and the RTL into folder; returns the vvp file."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(RTL.glob("*.sv")) if sources is None else list(sources)
    if not sources:
        raise LogicError(f"no RTL under {RTL}")
    output = folder / "tb_logic.vvp"
    command = ["iverilog", "-g2012", "-s", "tb_logic", "-o", str(output), str(TESTBENCH),
               *map(str, sources)]
    try:
        process = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"cannot run iverilog: {error}") from None
    (folder / "compile.txt").write_text(process.stdout + process.stderr)
    if process.returncode != 0 or not output.is_file():
        raise LogicError(f"iverilog failed:\n{process.stdout}{process.stderr}")
    return output


def picoseconds(time):
    return int(round(time * 1e12))


@dataclasses.dataclass
class Outputs:
    rdata: int = 0
    lock: int = 0
    band: int = 4
    gain: int = 4
    nsel: int = 1
    pump_en: int = 0
    preset: int = 1
    p25: int = 0
    p75: int = 0
    dcc_en: int = 0
    fast: int = 1
    ring_rst: int = 1
    win: int = 2

    def controls(self):
        return plant.Controls(band=self.band, gain=self.gain, nsel=self.nsel,
                              pump_en=self.pump_en, preset=self.preset, p25=self.p25,
                              p75=self.p75, dcc_en=self.dcc_en, fast=self.fast,
                              ring_rst=self.ring_rst, win=self.win)


def parse_outputs(bits):
    """Fields of the output vector; an X or Z bit raises."""
    if len(bits) != WIDTH or set(bits) - set("01"):
        raise ValueError(bits)
    values, position = {}, 0
    for name, width in FIELDS:
        values[name] = int(bits[position:position + width], 2)
        position += width
    return Outputs(**values)


class Cosimulation:
    """One run of the logic and the plant, exchanged one reference period at a time.

    The reference rises at every multiple of the period and the exchange closes an
    eighth of a period after each rising edge, so the logic's registered outputs
    reach the plant within half a nanosecond. The bus is held on STATUS between
    writes, so rdata carries STATUS from the second cycle after a write on.
    """

    def __init__(self, vvp, parameters, folder, duty=0.5, windows=plant.WINDOWS,
                 transcript=False):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.plant = plant.Plant(parameters, duty, windows)
        self.duty = duty
        self.period = PERIOD
        self.reference_on = True
        self.next_rise = PERIOD
        self.source_edges = []
        self.time = 0.0
        self.cycle = 0
        self.outputs = Outputs()
        self.unknown = 0
        self.unknown_bits = ""
        self.lock_changes = []
        self.status_valid_from = 2
        self.writes = []
        self.last_reference_edge = None
        self.fb_edges_since_reference = 0
        self.transcript = open(self.folder / "transcript.txt", "w") if transcript else None
        try:
            self.process = subprocess.Popen(
                ["vvp", "-n", str(vvp)], cwd=self.folder, stdin=subprocess.PIPE,
                stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, bufsize=1)
        except OSError as error:
            raise LogicError(f"cannot start vvp: {error}") from None
        self.pending = [(RESET_AT, "rst", 0), (RESET_AT, "addr", STATUS),
                        (CHECK_AT, "check", 1), (RELEASE_AT, "rst", 1)]

    # Exchange

    def send(self, text):
        if self.transcript:
            self.transcript.write("> " + text + "\n")
        try:
            self.process.stdin.write(text + "\n")
        except (BrokenPipeError, OSError):
            raise LogicError(f"the logic's input closed early at cycle {self.cycle}: "
                             f"{self.stderr()}") from None

    def stderr(self):
        if self.process.poll() is None:
            return ""
        return self.process.stderr.read().strip()

    def receive(self):
        """Lines of the logic until its outputs at the end of the period."""
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise LogicError(f"the logic's output closed early at cycle {self.cycle} "
                                 f"(exit {self.process.wait()}): {self.stderr()}")
            line = line.strip()
            if self.transcript:
                self.transcript.write("< " + line + "\n")
            words = line.split()
            try:
                if words[0] == "L" and len(words) == 3:
                    self.lock_changes.append((int(words[1]) * 1e-12, int(words[2], 2)))
                    continue
                if words[0] == "O" and len(words) == 4:
                    mask = words[3]
                    if len(mask) != WIDTH or set(mask) - set("01"):
                        raise ValueError(mask)
                    self.unknown_bits = mask
                    self.unknown = mask.count("1")
                    try:
                        self.outputs = parse_outputs(words[2])
                    except ValueError:
                        raise LogicError(f"unknown output bits {words[2]} at cycle "
                                         f"{self.cycle} (fields "
                                         f"{', '.join(name for name, _ in FIELDS)})") from None
                    return
            except (ValueError, IndexError):
                pass
            if words and words[0] == "F":
                raise LogicError(f"the testbench failed: {line}")
            raise LogicError(f"unparsed line from the logic at cycle {self.cycle}: {line!r}")

    def step(self):
        """Run one reference period of plant and logic."""
        self.plant.apply(self.outputs.controls())
        rise = self.next_rise
        end = rise + self.period / 8
        if self.reference_on:
            self.source_edges.append((rise, True))
            self.source_edges.append((rise + self.duty * self.period, False))
        edges = [edge for edge in self.source_edges if edge[0] < end]
        self.source_edges = [edge for edge in self.source_edges if edge[0] >= end]
        plant_events = self.plant.run(end, edges, self.period)
        events = [(time, "ref", int(rising)) for time, rising in edges]
        events += [(time, {"fb_clk": "fb", "late": "late", "vc_hi": "hi", "vc_lo": "lo"}[name],
                    level) for time, name, level in plant_events]
        for time, name, level in plant_events:
            if name == "fb_clk" and level == 1:
                self.fb_edges_since_reference += 1
        if edges:
            self.last_reference_edge = edges[-1][0]
            self.fb_edges_since_reference = 0
        events += self.bus_events(rise)
        events += [event for event in self.pending if event[0] < end]
        self.pending = [event for event in self.pending if event[0] >= end]
        events.sort(key=lambda event: event[0])
        for time, name, value in events:
            self.send(f"E {picoseconds(time)} {INPUTS[name]} {value}")
        self.send(f"G {picoseconds(end)}")
        self.receive()
        self.time = end
        self.next_rise += self.period
        self.cycle += 1

    def run(self, cycles, until=None):
        """Run a count of cycles, or fewer when until(cosimulation) turns true; returns the count."""
        for count in range(cycles):
            self.step()
            if until is not None and until(self):
                return count + 1
        return cycles

    def close(self):
        """End the logic and check that it reached its end."""
        if self.process.poll() is None:
            try:
                self.send("Q")
                self.process.stdin.close()
            except LogicError:
                pass
            tail = self.process.stdout.read()
            code = self.process.wait()
            if code != 0 or not any(line.startswith("D ") for line in tail.splitlines()):
                raise LogicError(f"the logic did not end cleanly (exit {code}): "
                                 f"{tail.strip()} {self.stderr()}")
        if self.transcript:
            self.transcript.close()

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        if self.transcript and not self.transcript.closed:
            self.transcript.close()

    # Bus

    def write(self, address, data):
        """Write a register during the next period."""
        self.writes.append((address, data))

    def bus_events(self, rise):
        """Bus changes around the rising edge at rise, for the first queued write."""
        if not self.writes or self.cycle < FIRST_WRITE:
            return []
        address, data = self.writes.pop(0)
        before = rise - self.period * 0.75
        after = rise + self.period / 16
        self.status_valid_from = self.cycle + 3
        return [(before, "addr", address), (before, "wdata", data), (before, "we", 1),
                (after, "we", 0), (after, "addr", STATUS)]

    def status(self):
        """STATUS as read on the bus, or None in the cycles after a write."""
        if self.cycle < self.status_valid_from:
            return None
        return self.outputs.rdata

    # Reference

    def stop_reference(self):
        self.reference_on = False

    def start_reference(self):
        self.reference_on = True

    # Lock

    def lock_times(self, rising=True):
        return [time for time, level in self.lock_changes if level == int(rising)]
