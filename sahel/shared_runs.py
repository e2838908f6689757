"""One ngspice run for decks that several bench processes would run alike.

The oscillator bench at each end of temperature and supply runs the band that locks
at the other three ends (its drift runs), and each of those is the band's own run in
the oscillator bench of that end. With SAHEL_SHARE_DIR set to a folder, every run
first reads its deck with each included file written out in place, every comment
line and the title dropped, and its own output files' names and run folder taken
out. Two runs whose text then matches, under the same ngspice, start-up file and
models, are the same simulation. The first to claim that text runs ngspice and
leaves its output files and log in the folder; the others wait for it, holding no
slot, and take copies. Where the first run fails, or its process has gone, each of
the others runs the deck itself. Without SAHEL_SHARE_DIR every run is its own.

A deck that co-simulates logic (d_cosim) is never shared, because its compiled
logic is a file that the text names but does not hold.

The folder holds a copy of every shared run's output files, about 4 GB for a whole
sign-off, so it belongs outside the project (.ci/run makes it under /tmp): signoff
copies a project of over 3 GB only in part for its planted faults, and then runs the
specification rows again on a whole copy.
"""

import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import time

# Seconds between two looks at a run that another process is making
POLL_S = 1.0

INCLUDE = re.compile(r"^\s*\.include\s+(?:\"([^\"]+)\"|'([^']+)'|(\S+))\s*$", re.IGNORECASE)

_versions = {}


class ShareError(RuntimeError):
    pass


def folder():
    """The shared folder (SAHEL_SHARE_DIR), or None where runs are not shared."""
    text = os.environ.get("SAHEL_SHARE_DIR", "").strip()
    return pathlib.Path(text) if text else None


def expand(text, base, depth=0):
    """The deck's lines with every .include written out in place, recursively."""
    if depth > 8:
        raise ShareError("includes nested more than 8 deep")
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        if match:
            name = next(group for group in match.groups() if group)
            path = pathlib.Path(name)
            if not path.is_absolute():
                path = base / path
            if not path.is_file():
                raise ShareError(f"missing include {path}")
            lines.extend(expand(path.read_text(errors="replace"), path.parent, depth + 1))
        else:
            lines.append(line)
    return lines


def normal_text(deck, run_folder, name):
    """The deck as the simulator reads it: includes in place, no title or comment
    lines, and its own run folder and output files' names taken out."""
    first, _, rest = deck.partition("\n")
    kept = []
    own_file = re.compile(r"(?<![\w.])" + re.escape(name) + r"(?=\.\w)")
    for line in expand(rest, pathlib.Path(run_folder)):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = stripped.replace(str(run_folder), "@DIR@")
        stripped = own_file.sub("@RUN@", stripped)
        if stripped.startswith("+") and kept:
            kept[-1] += " " + stripped[1:].strip()
        else:
            kept.append(stripped)
    return "\n".join(unused_cells_dropped(kept)) + "\n"


def unused_cells_dropped(lines):
    """The lines without the subcircuits whose names no other line holds.

    A bench's cells file includes every cell that the bench may use, so two benches
    running one deck include different sets. A subcircuit whose name appears as a
    word on no line outside its own definition cannot be instantiated, and is
    dropped, again until none is left to drop.
    """
    while True:
        blocks, outside, current = {}, [], None
        for index, line in enumerate(lines):
            words = line.lower().split()
            if words and words[0] == ".subckt":
                if current is not None or len(words) < 2 or words[1] in blocks:
                    # Nested or repeated definitions: keep every line
                    return lines
                current = words[1]
                blocks[current] = [index]
                continue
            if current is not None:
                blocks[current].append(index)
                if words and words[0] == ".ends":
                    current = None
                continue
            outside.append(index)
        used = set()
        for name, indexes in blocks.items():
            for other, other_indexes in blocks.items():
                if other != name and any(name in lines[i].lower().split()
                                         for i in other_indexes[1:]):
                    used.add(name)
            if any(name in lines[i].lower().split() for i in outside):
                used.add(name)
        unused = set(blocks) - used
        if not unused or current is not None:
            return lines
        dropped = {i for name in unused for i in blocks[name]}
        lines = [line for index, line in enumerate(lines) if index not in dropped]


def tool_version():
    """ngspice's version line, read once a process."""
    if "ngspice" not in _versions:
        try:
            process = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                                     timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise ShareError(f"ngspice --version failed: {error}") from error
        _versions["ngspice"] = process.stdout.strip()
    return _versions["ngspice"]


def file_stamp(path):
    """Size and modification time of a file that the start-up file loads."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ShareError(f"missing {path}")
    status = path.stat()
    return f"{path}:{status.st_size}:{status.st_mtime_ns}"


def key(deck, run_folder, name):
    """The hash of everything that decides the run's output, or None where it is not shared."""
    if "d_cosim" in deck.lower():
        return None
    run_folder = pathlib.Path(run_folder)
    startup = (run_folder / ".spiceinit").read_text()
    loaded = [file_stamp(line.split(None, 1)[1].strip()) for line in startup.splitlines()
              if line.startswith("osdi ")]
    digest = hashlib.sha256()
    for part in (tool_version(), startup, *loaded, normal_text(deck, run_folder, name)):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


class Share:
    """One run's place in the shared folder: its own to make, or another's to copy."""

    def __init__(self, root, digest, run_folder, name):
        self.entry = root / digest
        self.run_folder = pathlib.Path(run_folder)
        self.name = name
        self.source = None

    @classmethod
    def for_run(cls, deck, run_folder, name):
        """The share of this run, or None where runs are not shared or the deck is not."""
        root = folder()
        if root is None:
            return None
        try:
            digest = key(deck, run_folder, name)
        except (ShareError, OSError) as error:
            # The run goes on alone, and ngspice reports what is missing
            print(f"  {name}: not shared: {error}", flush=True)
            return None
        if digest is None:
            return None
        root.mkdir(parents=True, exist_ok=True)
        return cls(root, digest, run_folder, name)

    def claim(self):
        """True where this run is the first with its text, and so makes it."""
        try:
            self.entry.mkdir()
        except FileExistsError:
            return False
        (self.entry / "owner.json").write_text(json.dumps(
            {"pid": os.getpid(), "name": self.name, "folder": str(self.run_folder)}))
        return True

    def wait(self):
        """The log and exit code of the other process's run once it is done, or None
        and None where it failed or its process has gone, and this run must be made here."""
        while True:
            if (self.entry / "done.json").is_file():
                return self.fetch()
            if (self.entry / "failed").exists():
                return None, None
            try:
                owner = json.loads((self.entry / "owner.json").read_text())
            except (OSError, ValueError):
                owner = None
            if owner is not None and not alive(int(owner["pid"])):
                if (self.entry / "done.json").is_file():
                    return self.fetch()
                return None, None
            time.sleep(POLL_S)

    def fetch(self):
        """Copy the stored output files into this run's folder, under this run's names."""
        done = json.loads((self.entry / "done.json").read_text())
        self.source = f"{done['name']} in {done['folder']}"
        stored = self.entry / "files"
        for path in sorted(stored.iterdir()):
            target = path.name.replace("@RUN@", self.name)
            shutil.copyfile(path, self.run_folder / target)
        return (self.entry / "log").read_text(), int(done["returncode"])

    def store(self, started, log, returncode):
        """Leave this run's output files and log for the others, then mark it done."""
        stored = self.entry / "files"
        stored.mkdir(exist_ok=True)
        own = {f"{self.name}.sp", f"{self.name}.log", ".spiceinit"}
        for path in sorted(self.run_folder.iterdir()):
            if not path.is_file() or path.name in own or path.stat().st_mtime < started - 1.0:
                continue
            shutil.copyfile(path, stored / path.name.replace(self.name, "@RUN@"))
        (self.entry / "log").write_text(log)
        partial = self.entry / "done.partial"
        partial.write_text(json.dumps({"name": self.name, "folder": str(self.run_folder),
                                       "returncode": returncode}))
        partial.rename(self.entry / "done.json")

    def fail(self):
        """Tell the waiting runs to make the run themselves."""
        (self.entry / "failed").touch()
