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
RESERVED of them to the others while a priority chain is alive, and every slot once
none is, so that no core idles after the loop bench's chains have ended. The loop bench's
chain (set_priority) has the first claim: while one of its runs waits for a slot,
no other bench takes a slot that frees. Without SAHEL_SLOTS, runs start at once,
as before.
"""

import contextlib
import fcntl
import itertools
import os
import pathlib
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Slots that a background bench leaves to the others
RESERVED = 1
# Seconds between two looks for a free slot
POLL_S = 0.25

_background = False
_priority = False
_alive_mark = None
_tickets = itertools.count()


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


def set_priority(value=True):
    """Mark this process as the chain that sets the wall time, which takes slots first.

    Where there is a pool, the process also holds a lock on a file of its own for its
    lifetime, which tells the background benches to leave RESERVED slots free.
    """
    global _priority, _alive_mark
    _priority = bool(value)
    if _alive_mark is not None:
        _alive_mark.close()
        _alive_mark = None
    if _priority and count():
        where = folder()
        where.mkdir(parents=True, exist_ok=True)
        _alive_mark = open(where / f"alive-{os.getpid()}", "w")
        fcntl.flock(_alive_mark, fcntl.LOCK_EX)


def any_held(where, pattern):
    """Whether another open file holds a lock on a file matching pattern in where.

    The file of a process that ended counts no more and is removed.
    """
    for path in where.glob(pattern):
        try:
            handle = open(path, "a")
        except FileNotFoundError:
            continue
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
        else:
            path.unlink(missing_ok=True)
        finally:
            handle.close()
    return False


def priority_alive(where):
    """Whether a priority chain holds its lifetime lock; files of ended chains are removed."""
    return any_held(where, "alive-*")


def priority_waiting(where):
    """Whether a run of a priority chain is waiting for a slot.

    Each waiting run holds a lock on a file of its own, so the file of a run that
    was killed counts no more and is removed.
    """
    return any_held(where, "waiting-*")


@contextlib.contextmanager
def waiting_mark(where):
    """A held file that tells the other benches that a priority run waits."""
    path = where / f"waiting-{os.getpid()}-{threading.get_ident()}-{next(_tickets)}"
    handle = open(path, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    try:
        yield
    finally:
        path.unlink(missing_ok=True)
        handle.close()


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
    with waiting_mark(where) if _priority else contextlib.nullcontext():
        handle, index = None, None
        while handle is None:
            if _priority or not priority_waiting(where):
                limit = usable(total, _background and priority_alive(where))
                handle, index = take(where, limit)
            if handle is None:
                time.sleep(POLL_S)
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def take(where, limit):
    """The lock file and index of a free slot among the first limit, or (None, None)."""
    for index in range(limit):
        handle = open(where / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle, index
    return None, None
