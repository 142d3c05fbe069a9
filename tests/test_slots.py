"""Machine-wide ngspice slots."""
import multiprocessing
import time

import pytest

from benches import slots


def test_count_is_one_a_core_at_least_two():
    assert slots.count(1) == 2
    assert slots.count(2) == 2
    assert slots.count(3) == 3
    assert slots.count(8) == 8
    assert slots.count(16) == 16


def test_count_refuses_no_cores():
    with pytest.raises(ValueError):
        slots.count(0)


def test_two_slots_serve_two_holders_and_refuse_a_third(tmp_path):
    first, second, third = (slots.Slot(tmp_path, slots=2) for _ in range(3))
    assert first.try_acquire() and second.try_acquire()
    assert {first.index, second.index} == {0, 1}
    assert not third.try_acquire()
    second.release()
    assert third.try_acquire()
    assert third.index == 1
    first.release()
    third.release()


def test_release_without_acquire_fails(tmp_path):
    with pytest.raises(RuntimeError):
        slots.Slot(tmp_path, slots=2).release()


def test_slot_cannot_be_taken_twice(tmp_path):
    slot = slots.Slot(tmp_path, slots=2)
    with slot:
        with pytest.raises(RuntimeError):
            slot.try_acquire()
    assert slot.handle is None


def _hold(folder, seconds, started):
    with slots.Slot(folder, slots=1):
        started.set()
        time.sleep(seconds)


def test_another_process_waits_for_the_slot(tmp_path):
    started = multiprocessing.Event()
    other = multiprocessing.Process(target=_hold, args=(tmp_path, 1.5, started))
    other.start()
    assert started.wait(10)
    begun = time.time()
    with slots.Slot(tmp_path, slots=1):
        waited = time.time() - begun
    other.join(10)
    assert waited > 0.8


def test_unwritable_folder_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder")
    with pytest.raises(OSError):
        slots.Slot(blocker / "slots", slots=2).try_acquire()
