"""The cap on ngspice processes: no more than the slots run at once, a freed slot is taken again, and a cap that
runs nothing fails."""
import threading
import time

import pytest

import benchlib


def held_at_once(folder, slots, workers, hold=0.05):
    """Largest number of workers inside a slot at the same time."""
    inside = [0]
    peak = [0]
    lock = threading.Lock()

    def work():
        with benchlib.ngspice_slot(folder, slots):
            with lock:
                inside[0] += 1
                peak[0] = max(peak[0], inside[0])
            time.sleep(hold)
            with lock:
                inside[0] -= 1

    threads = [threading.Thread(target=work) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return peak[0]


def test_never_more_than_the_slots(tmp_path):
    assert held_at_once(tmp_path / "slots", 2, 6) == 2
    assert held_at_once(tmp_path / "slots", 3, 6) == 3


def test_one_slot_runs_one_at_a_time(tmp_path):
    assert held_at_once(tmp_path, 1, 4) == 1


def test_slot_freed_after_an_error(tmp_path):
    with pytest.raises(ValueError):
        with benchlib.ngspice_slot(tmp_path, 1):
            raise ValueError("run failed")
    with benchlib.ngspice_slot(tmp_path, 1) as number:
        assert number == 0


def test_no_slot_is_an_error(tmp_path):
    with pytest.raises(benchlib.BenchError):
        with benchlib.ngspice_slot(tmp_path, 0):
            pass


def test_folder_from_environment(tmp_path):
    assert benchlib.slot_folder({"SUMILO_SLOTS": str(tmp_path)}) == tmp_path
    assert benchlib.slot_folder({}) == benchlib.ROOT / "build" / "slots"
