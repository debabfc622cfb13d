"""The run's job slots (common/jobs.py): never more holders than slots, across threads
and processes; a holder's nested tools add no job; every tool run and every ngspice
session takes one; cells signed off side by side (signoff/cell.py)."""
import subprocess
import sys
import threading
from contextlib import contextmanager

import pytest

from common import jobs
from common import run as runmod
from common.paths import REPO
from conftest import one_clear_line


def test_threads_never_hold_more_slots_than_there_are(tmp_path):
    held, most, lock = [0], [0], threading.Lock()
    inside = threading.Barrier(2)

    def work(k):
        with jobs.slot(tmp_path, count=2):
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            if k < 2:
                inside.wait()          # the first two meet inside: both slots used
            with lock:
                held[0] -= 1

    threads = [threading.Thread(target=work, args=(k,)) for k in range(6)]
    for t in threads[:2]:
        t.start()
    for t in threads[:2]:
        t.join()
    for t in threads[2:]:
        t.start()
    for t in threads[2:]:
        t.join()
    assert most[0] == 2


HOLDER = """
import sys
from common import jobs
with jobs.slot(sys.argv[1], count=1):
    with open(sys.argv[2], "a") as f:
        f.write("in\\n")
    with open(sys.argv[2], "a") as f:
        f.write("out\\n")
"""


def test_processes_share_the_slots(tmp_path):
    """Three processes, one slot: each one's 'in' is followed by its own 'out'."""
    log = tmp_path / "log.txt"
    ps = [subprocess.Popen([sys.executable, "-c", HOLDER, str(tmp_path / "slots"), str(log)],
                           cwd=REPO) for _ in range(3)]
    assert all(p.wait() == 0 for p in ps)
    assert log.read_text().split() == ["in", "out"] * 3


def test_a_holders_nested_tools_take_no_second_slot(tmp_path):
    with jobs.slot(tmp_path, count=1):
        with jobs.slot(tmp_path, count=1):     # would wait for ever if it took a slot
            pass


def test_the_slots_are_named_after_the_cpu_set():
    assert jobs.slots_folder([0, 1]).name == "cpus-0-1"
    assert jobs.slots_folder([2, 3]) != jobs.slots_folder([0, 1])
    assert jobs.slots_folder() == jobs.slots_folder(jobs.cpus())


@pytest.fixture
def slots_taken(monkeypatch):
    taken = []

    @contextmanager
    def slot(folder=None, count=None):
        taken.append("in")
        yield
        taken.append("out")
    monkeypatch.setattr(jobs, "slot", slot)
    return taken


def test_every_tool_run_holds_a_slot(tmp_path, slots_taken):
    runmod.run(["true"], tmp_path, "true.log")
    assert slots_taken == ["in", "out"]


def test_every_ngspice_session_holds_a_slot_while_it_lives(tmp_path, slots_taken):
    from harness.session import Session
    with Session(tmp_path, "* empty\n.end\n", name="s"):
        assert slots_taken == ["in"]
    assert slots_taken == ["in", "out"]


def test_side_by_side_refuses_a_bad_cell_before_any_starts(tmp_path):
    p = subprocess.run([sys.executable, "-m", "signoff.cell", "ec_c2_1", "nocell"], cwd=REPO,
                       capture_output=True, text=True)
    one_clear_line(p, 1, "[nocell] FAIL: description")
    assert not (REPO / "build" / "nocell").exists()


def test_stage_times_are_read_whole(tmp_path):
    """Each sign-off's stage_times.txt: stage, wall and CPU seconds a line; missing, a
    line short of a figure, or a figure that is not a number fails naming the file."""
    from signoff.cell import StageFailed, read_times
    with pytest.raises(StageFailed, match="no stage times"):
        read_times(tmp_path)
    (tmp_path / "stage_times.txt").write_text("compile 0.02 0.02\ndrc 2.35 2.06\n")
    assert read_times(tmp_path) == [("compile", 0.02, 0.02), ("drc", 2.35, 2.06)]
    for bad in ("drc 2.35\n", "drc 2.35 x\n", "\n"):
        (tmp_path / "stage_times.txt").write_text("compile 0.02 0.02\n" + bad)
        with pytest.raises(StageFailed, match=r"stage_times.txt:2: unparsed stage time"):
            read_times(tmp_path)


INHERITOR = """
import os, sys, threading
from common import jobs
folder, log = sys.argv[1], sys.argv[2]
order = []
def one(k):
    with jobs.slot(folder, count=1):
        order.append(f"in{k}")
        order.append(f"out{k}")
ts = [threading.Thread(target=one, args=(k,)) for k in range(2)]
for t in ts: t.start()
for t in ts: t.join()
open(log, "w").write(" ".join(order))
"""


def test_a_tool_run_under_a_slot_uses_its_parents_slot(tmp_path):
    """A tool that common/run.py runs inside a slot gets jobs.INHERITED in its
    environment: with its parent holding the only slot, its own tools run one at a time
    in it (two threads: each one's 'in' followed by its 'out') instead of waiting for a
    slot that its parent holds."""
    log = tmp_path / "log.txt"
    folder = tmp_path / "slots"
    with jobs.slot(folder, count=1):
        assert jobs.free_slots(folder, 1) == 0
        out = runmod.run([sys.executable, "-c", INHERITOR, str(folder), str(log)],
                         cwd=tmp_path, log="inheritor.log")
    words = log.read_text().split()
    assert sorted(words) == ["in0", "in1", "out0", "out1"], out
    assert words[1] == words[0].replace("in", "out") and words[3] == words[2].replace("in", "out")
