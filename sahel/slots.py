"""A pool of simulation slots shared by every bench process on the machine.

signoff runs up to one bench and corner a core, and each command bench runs up to
SAHEL_JOBS of its simulations side by side, so without a bound up to four ngspice
runs share each core. On this machine that costs CPU time: a 4 ns slice of the
whole transistor deck took 34.3 s of CPU a copy with eight copies at once on the
eight cores, 36.9 s with sixteen and 40.8 s with twenty-four (ngspice 45, mean
user time of each copy).

With SAHEL_SLOTS set to a count, every ngspice run first takes one of that many
slots, each a lock file in SAHEL_SLOT_DIR (default build/slots under the project),
and gives it back when ngspice ends. The lock belongs to the open file, so a run
that is killed frees its slot. A bench that runs in the background (the oscillator
and model benches, blocks.run_in_background) takes only the lower slots and leaves
RESERVED of them to the others, whose chains set the wall time. Without
SAHEL_SLOTS, runs start at once, as before.
"""

import contextlib
import fcntl
import os
import pathlib
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Slots that a background bench leaves to the others
RESERVED = 1
# Seconds between two looks for a free slot
POLL_S = 0.25

_background = False


class SlotError(ValueError):
    pass


def count():
    """Slots in the pool (SAHEL_SLOTS), or 0 where there is no pool."""
    text = os.environ.get("SAHEL_SLOTS", "").strip()
    if not text:
        return 0
    try:
        value = int(text)
    except ValueError:
        raise SlotError(f"SAHEL_SLOTS is not a count: {text!r}") from None
    if value < 1:
        raise SlotError(f"SAHEL_SLOTS must be at least 1, got {value}")
    return value


def folder():
    return pathlib.Path(os.environ.get("SAHEL_SLOT_DIR", str(ROOT / "build" / "slots")))


def set_background(value=True):
    """Mark this process as a background bench, which leaves RESERVED slots free."""
    global _background
    _background = bool(value)


def usable(total, background):
    """Slots that a process may take: all of them, or all but RESERVED in the background."""
    return max(1, total - RESERVED) if background else total


@contextlib.contextmanager
def slot():
    """Hold one slot of the pool for the time of the block; yields its index or None."""
    total = count()
    if total == 0:
        yield None
        return
    where = folder()
    where.mkdir(parents=True, exist_ok=True)
    limit = usable(total, _background)
    while True:
        for index in range(limit):
            handle = open(where / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(POLL_S)
