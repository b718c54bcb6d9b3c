"""The machine-wide ngspice slots: a full set makes the next run wait, and a freed slot lets it in."""

import threading
import time

from mbatspc import sim


def test_second_holder_waits_for_the_only_slot(tmp_path):
    order = []
    holding = threading.Event()

    def first():
        with sim.machine_slot(tmp_path, 1):
            order.append("first in")
            holding.set()
            time.sleep(0.6)
            order.append("first out")

    thread = threading.Thread(target=first)
    thread.start()
    holding.wait(5)
    with sim.machine_slot(tmp_path, 1):
        order.append("second in")
    thread.join()
    assert order == ["first in", "first out", "second in"]


def test_two_slots_let_two_holders_in_at_once(tmp_path):
    with sim.machine_slot(tmp_path, 2) as one:
        began = time.time()
        with sim.machine_slot(tmp_path, 2) as other:
            assert time.time() - began < 0.15
    assert {one, other} == {0, 1}


def test_a_failed_run_frees_its_slot(tmp_path):
    try:
        with sim.machine_slot(tmp_path, 1):
            raise sim.SimulationError("a run that failed")
    except sim.SimulationError:
        pass
    began = time.time()
    with sim.machine_slot(tmp_path, 1):
        assert time.time() - began < 0.15


def test_slot_count_reads_the_environment(monkeypatch):
    monkeypatch.setenv("MBATSPC_NGSPICE_SLOTS", "3")
    assert sim.slot_count() == 3
    monkeypatch.setenv("MBATSPC_NGSPICE_SLOTS", "0")
    assert sim.slot_count() == 1
