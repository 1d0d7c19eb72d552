# =============================================================================
# test_slots.py    Places for converter runs
# =============================================================================

import subprocess
import sys
import threading
import time
from pathlib import Path

import slots
from slots import Slot


def test_places_are_taken_up_to_the_count_and_freed(tmp_path):
    first, second, third = Slot(tmp_path, 2), Slot(tmp_path, 2), Slot(tmp_path, 2)
    assert first.try_take() and second.try_take()
    assert {first.index, second.index} == {0, 1}
    assert not third.try_take()
    second.release()
    assert third.try_take() and third.index == 1
    first.release()
    third.release()
    assert Slot(tmp_path, 1).try_take()


def test_take_waits_for_a_place(tmp_path):
    held = Slot(tmp_path, 1).take()
    waiting = Slot(tmp_path, 1, poll=0.01)
    thread = threading.Thread(target=waiting.take)
    thread.start()
    thread.join(0.2)
    assert thread.is_alive() and waiting.index is None
    held.release()
    thread.join(5)
    assert not thread.is_alive() and waiting.index == 0


def test_a_place_is_freed_when_its_holder_dies(tmp_path):
    scripts = Path(slots.__file__).parent
    code = (f"import sys, time; sys.path.insert(0, {str(scripts)!r}); from slots import Slot; "
            f"held = Slot({str(tmp_path)!r}, 1).take(); print('held', flush=True); time.sleep(60)")
    holder = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
    assert holder.stdout.readline().strip() == "held"
    assert not Slot(tmp_path, 1).try_take()
    holder.kill()
    holder.wait()
    deadline = time.monotonic() + 5
    while not Slot(tmp_path, 1).try_take():
        assert time.monotonic() < deadline
        time.sleep(0.01)


def test_default_count_is_the_usable_cores(tmp_path):
    assert Slot(tmp_path).count >= 1


# -----------------------------------------------------------------------------
# Conversions of one run share the places without holding one idle
# -----------------------------------------------------------------------------

def small_deck(*arguments):
    return "* a deck that ends at once\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"


def test_three_conversions_through_one_place(tmp_path, monkeypatch):
    import conv64
    monkeypatch.setattr(conv64, "deck", small_deck)
    runs = [conv64.Conversion(tmp_path, index, 3, 0.5, 0, slots=tmp_path / "slots") for index in (1, 2, 3)]
    for run in runs:
        run.slot.count = 1
        run.start("header", "netlist", 1e6)
    assert [run.wait() for run in runs] == [0, 0, 0]


def test_a_stopped_conversion_waiting_for_a_place_never_starts(tmp_path, monkeypatch):
    import conv64
    monkeypatch.setattr(conv64, "deck", small_deck)
    held = Slot(tmp_path / "slots", 1).take()
    run = conv64.Conversion(tmp_path, 1, 1, 0.5, 0, slots=tmp_path / "slots")
    run.slot.count = 1
    run.start("header", "netlist", 1e6)
    run.stop()
    assert run.process is None
    held.release()
