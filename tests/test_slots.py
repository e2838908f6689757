"""Pool of simulation slots shared between bench processes"""

import subprocess
import sys
import textwrap
import threading
import time

import pytest

from sahel import slots


@pytest.fixture
def pool(tmp_path, monkeypatch):
    monkeypatch.setenv("SAHEL_SLOT_DIR", str(tmp_path))
    monkeypatch.setattr(slots, "_background", False)
    monkeypatch.setattr(slots, "_priority", False)
    monkeypatch.setattr(slots, "_alive_mark", None)
    return tmp_path


def test_no_pool_without_a_count(pool, monkeypatch):
    monkeypatch.delenv("SAHEL_SLOTS", raising=False)
    with slots.slot() as index:
        assert index is None
    assert list(pool.iterdir()) == []


def test_bad_counts_fail(pool, monkeypatch):
    for text in ("eight", "0", "-3", "2.5"):
        monkeypatch.setenv("SAHEL_SLOTS", text)
        with pytest.raises(slots.SlotError):
            with slots.slot():
                pass


def test_nested_holds_take_different_slots(pool, monkeypatch):
    monkeypatch.setenv("SAHEL_SLOTS", "3")
    with slots.slot() as first, slots.slot() as second, slots.slot() as third:
        assert sorted([first, second, third]) == [0, 1, 2]
    with slots.slot() as again:
        assert again == 0


def test_background_leaves_the_reserved_slots(pool, monkeypatch):
    monkeypatch.setenv("SAHEL_SLOTS", "4")
    assert slots.usable(4, True) == 4 - slots.RESERVED
    assert slots.usable(4, False) == 4
    assert slots.usable(1, True) == 1
    slots.set_background()
    taken = []
    with slots.slot() as first, slots.slot() as second:
        taken = [first, second]
    assert sorted(taken) == [0, 1]


def test_background_takes_every_slot_once_no_priority_chain_lives(pool, monkeypatch):
    print("a background bench leaves one slot only while a priority chain holds its lock")
    monkeypatch.setenv("SAHEL_SLOTS", "2")
    slots.set_background()
    with slots.slot() as first, slots.slot() as second:
        assert sorted([first, second]) == [0, 1]

    # Hold a chain's lifetime lock as another process would
    chain = open(pool / "alive-99999", "w")
    slots.fcntl.flock(chain, slots.fcntl.LOCK_EX)
    assert slots.priority_alive(pool)
    assert slots.usable(2, slots.priority_alive(pool)) == 1
    chain.close()

    # The lock of an ended chain counts no more, and its file is removed
    assert not slots.priority_alive(pool)
    assert not (pool / "alive-99999").exists()
    assert slots.usable(2, slots.priority_alive(pool)) == 2


def test_a_priority_chain_holds_its_lock_until_it_is_cleared(pool, monkeypatch):
    monkeypatch.setenv("SAHEL_SLOTS", "2")
    slots.set_priority()
    assert slots.priority_alive(pool)
    slots.set_priority(False)
    assert not slots.priority_alive(pool)


def test_a_full_pool_makes_the_next_run_wait(pool, monkeypatch):
    print("two threads share one slot: the second starts only after the first ends")
    monkeypatch.setenv("SAHEL_SLOTS", "1")
    spans = {}

    def hold(name, seconds):
        with slots.slot():
            start = time.monotonic()
            time.sleep(seconds)
            spans[name] = (start, time.monotonic())

    first = threading.Thread(target=hold, args=("first", 0.6))
    first.start()
    time.sleep(0.1)
    second = threading.Thread(target=hold, args=("second", 0.1))
    second.start()
    first.join()
    second.join()
    assert spans["second"][0] >= spans["first"][1] - 0.01
    assert spans["second"][0] - spans["first"][0] >= 0.55


def test_a_killed_holder_frees_its_slot(pool, monkeypatch):
    monkeypatch.setenv("SAHEL_SLOTS", "1")
    holder = subprocess.Popen([sys.executable, "-c", textwrap.dedent("""
        import sys, time
        sys.path.insert(0, sys.argv[1])
        from sahel import slots
        with slots.slot():
            print("held", flush=True)
            time.sleep(60)
        """), str(slots.ROOT)], stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        waited = []

        def take():
            start = time.monotonic()
            with slots.slot() as index:
                waited.append((index, time.monotonic() - start))

        taker = threading.Thread(target=take)
        taker.start()
        time.sleep(0.5)
        assert not waited
        holder.kill()
        taker.join(timeout=10)
        assert waited and waited[0][0] == 0 and waited[0][1] >= 0.4
    finally:
        holder.kill()
        holder.wait()


def test_a_waiting_priority_run_goes_first(pool, monkeypatch):
    print("a free slot, but a priority run waits: an ordinary run holds back until it has gone")
    monkeypatch.setenv("SAHEL_SLOTS", "2")
    started = []

    def ordinary():
        with slots.slot() as index:
            started.append((index, time.monotonic()))

    with slots.waiting_mark(pool):
        assert slots.priority_waiting(pool)
        other = threading.Thread(target=ordinary)
        other.start()
        time.sleep(0.6)
        assert not started
        gone = time.monotonic()
    other.join(timeout=10)
    assert started and started[0][1] >= gone
    assert not list(pool.glob("waiting-*"))


def test_a_priority_run_passes_its_own_mark(pool, monkeypatch):
    monkeypatch.setenv("SAHEL_SLOTS", "1")
    monkeypatch.setattr(slots, "_priority", True)
    with slots.waiting_mark(pool):
        with slots.slot() as index:
            assert index == 0


def test_a_dead_priority_mark_is_ignored(pool, monkeypatch):
    print("a mark whose run was killed no longer holds the others back")
    monkeypatch.setenv("SAHEL_SLOTS", "1")
    (pool / "waiting-1-2-3").write_text("")
    assert not slots.priority_waiting(pool)
    assert not (pool / "waiting-1-2-3").exists()
    with slots.slot() as index:
        assert index == 0
