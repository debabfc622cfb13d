"""The test session's background work (tests/background.py) on stand-in processes: a job
starts when the sign-off stages it needs are done and a job slot stands idle, at once
when a test asks for it; a failed sign-off fails the jobs that need it without starting
them; a stage file of an earlier run never counts; close() stops what runs; a fixture
job's function runs in a process of its own and returns its value; each job's CPU is
read when it is reaped. Every wait below is bounded by a count of looks."""
import fcntl
import os
import pickle
import subprocess
import sys
import threading
from pathlib import Path

import pytest

import background as bg
from common import jobs

LOOKS = 600          # the most looks any wait below takes (of bg.POLL or 0.05 s each)

# a stand-in sign-off: each stage waits for the test's go file, then writes
# stage_times.txt whole with one more line (as signoff/cell.py does); exit 1 at fail_at
STANDIN = r"""
import os, sys, time
from pathlib import Path
out, stages, fail_at = Path(sys.argv[1]), sys.argv[2].split(","), sys.argv[3]
done = []
for s in stages:
    for _ in range(2000):
        if (out / f"go.{s}").exists():
            break
        time.sleep(0.05)
    else:
        sys.exit(9)
    if s == fail_at:
        sys.exit(1)
    done.append(s)
    (out / "t.tmp").write_text("".join(f"{x} 0.01 0.01\n" for x in done))
    os.replace(out / "t.tmp", out / "stage_times.txt")
"""
# a stand-in job: writes its mark, then waits for its go file (or ends at once)
WORKER = r"""
import sys, time
from pathlib import Path
mark, go = Path(sys.argv[1]), sys.argv[2]
mark.write_text("started")
if go != "-":
    for _ in range(2000):
        if Path(go).exists():
            break
        time.sleep(0.05)
    else:
        sys.exit(9)
"""
BURN = "n = 0\nfor i in range(3_000_000):\n    n += i\n"


def until(cond, looks=LOOKS):
    """Wait until cond() holds, by a count of looks; False if it never did."""
    ev = threading.Event()
    for _ in range(looks):
        if cond():
            return True
        ev.wait(0.05)
    return cond()


@pytest.fixture
def sched(tmp_path):
    s = bg.Scheduler(slots=2, slot_folder=tmp_path / "slots")
    yield s
    s.close()


def signoff(s, tmp_path, cell="c1", stages="compile,extract,lvs", fail_at="-"):
    out = tmp_path / cell
    out.mkdir(exist_ok=True)
    s.add_signoff(cell, out, [sys.executable, "-c", STANDIN, out, stages, fail_at],
                  out / "signoff.log")
    return out


def worker(s, tmp_path, name, needs=(), go=True):
    mark = tmp_path / f"{name}.mark"
    gate = tmp_path / f"{name}.go" if go else "-"
    return s.add(bg.Job(name, [sys.executable, "-c", WORKER, mark, gate], tmp_path / f"{name}.log",
                        needs)), mark, gate


class Held:
    """Both job slots of the scheduler's folder held by this test (the cores busy)."""

    def __init__(self, folder, count=2):
        folder.mkdir(parents=True, exist_ok=True)
        self.files = [open(folder / f"slot.{k}", "a") for k in range(count)]
        for f in self.files:
            fcntl.flock(f, fcntl.LOCK_EX)

    def release(self, k):
        fcntl.flock(self.files[k], fcntl.LOCK_UN)


def looks(s, n=4):
    """Let the scheduler's thread look n more times (each look counts idle slots anew)."""
    start = s.looks
    assert until(lambda: s.looks >= start + n)


def test_a_job_waits_for_the_stage_it_needs(sched, tmp_path):
    out = signoff(sched, tmp_path)
    job, mark, go = worker(sched, tmp_path, "race", needs=[("c1", "extract")])
    sched.begin(first=["signoff c1"], wanted=["race"])
    (out / "go.compile").touch()
    assert until(lambda: sched.stages_done("c1") == {"compile"})
    looks(sched, 6)
    assert not job.started and not mark.exists()        # extract not done yet
    (out / "go.extract").touch()
    assert until(mark.exists)                            # lvs is not needed
    Path(go).touch()
    assert sched.wait("race") == 0 and job.cpu >= 0
    (out / "go.lvs").touch()
    assert sched.wait("signoff c1") == 0 and sched.stages_done("c1") >= {"lvs", "done"}


def test_a_wanted_job_starts_only_where_a_slot_stands_idle(sched, tmp_path):
    held = Held(tmp_path / "slots")
    job, mark, go = worker(sched, tmp_path, "harness", go=False)
    sched.begin(wanted=["harness"])
    looks(sched, 6)
    assert not job.started                               # both cores busy
    held.release(1)
    assert until(mark.exists) and sched.wait("harness") == 0


def test_a_job_a_test_asks_for_starts_at_once(sched, tmp_path):
    Held(tmp_path / "slots")
    job, mark, go = worker(sched, tmp_path, "asked", go=False)
    sched.begin()
    assert sched.wait("asked") == 0 and mark.exists()


def test_a_failed_signoff_fails_what_needs_it_without_starting_it(sched, tmp_path):
    out = signoff(sched, tmp_path, fail_at="extract")
    job, mark, go = worker(sched, tmp_path, "race", needs=[("c1", "extract")])
    sched.begin(first=["signoff c1"], wanted=["race"])
    (out / "go.compile").touch()
    (out / "go.extract").touch()
    assert sched.wait("signoff c1") == 1
    with pytest.raises(bg.JobFailed, match=r"the sign-off of c1 failed \(exit 1\) before its "
                                            r"extract stage"):
        sched.result("race")
    assert not mark.exists() and job.proc is None


def test_a_signoff_failed_after_the_stage_read_blocks_nothing(sched, tmp_path):
    out = signoff(sched, tmp_path, fail_at="lvs")
    job, mark, go = worker(sched, tmp_path, "race", needs=[("c1", "extract")], go=False)
    sched.begin(first=["signoff c1"], wanted=["race"])
    for s in ("compile", "extract", "lvs"):
        (out / f"go.{s}").touch()
    assert sched.wait("signoff c1") == 1
    assert sched.wait("race") == 0 and mark.exists()


def test_a_stage_file_of_an_earlier_run_does_not_count(sched, tmp_path):
    out = signoff(sched, tmp_path)
    (out / "stage_times.txt").write_text("compile 1 1\nextract 1 1\nlvs 1 1\n")
    job, mark, go = worker(sched, tmp_path, "race", needs=[("c1", "extract")])
    assert sched.stages_done("c1") is None              # its sign-off has not started here
    sched.begin(first=["signoff c1"], wanted=["race"])
    looks(sched, 6)
    assert sched.stages_done("c1") == set() and not mark.exists()
    (out / "go.compile").touch()
    (out / "go.extract").touch()
    assert until(mark.exists)


def test_a_job_needing_a_signoff_not_started_starts_that_signoff(sched, tmp_path):
    out = signoff(sched, tmp_path, cell="f1")
    job, mark, go = worker(sched, tmp_path, "late", needs=[("f1", "compile")], go=False)
    sched.begin()
    t = threading.Thread(target=sched.wait, args=("late",), daemon=True)
    t.start()
    assert until(lambda: sched.jobs["signoff f1"].started)
    (out / "go.compile").touch()
    assert until(mark.exists)


def test_close_stops_the_running_jobs_and_starts_nothing(sched, tmp_path):
    job, mark, go = worker(sched, tmp_path, "long")
    later, later_mark, _ = worker(sched, tmp_path, "later", go=False)
    sched.begin(first=["long"])
    assert until(mark.exists)
    started = sched.close()
    assert [j.name for j in started] == ["long"] and job.done.is_set() and job.code != 0
    sched._start(later)
    assert not later.started and not later_mark.exists()


def test_each_jobs_cpu_is_read_when_it_is_reaped(sched, tmp_path):
    for name in ("a", "b"):
        sched.add(bg.Job(name, [sys.executable, "-c", BURN], tmp_path / f"{name}.log"))
    sched.begin(first=["a", "b"])
    assert sched.wait("a") == 0 and sched.wait("b") == 0
    a, b = sched.jobs["a"].cpu, sched.jobs["b"].cpu
    assert a > 0 and b > 0 and sched.background_cpu() == pytest.approx(a + b)


def test_a_job_declared_twice_is_refused(sched, tmp_path):
    worker(sched, tmp_path, "x")
    with pytest.raises(ValueError, match="declared twice"):
        worker(sched, tmp_path, "x")


FIXTURE_MODULE = """
import os
import background


@background.fixture()
def value(folder):
    (folder / "made").write_text("here")
    return {"pid": os.getpid(), "folder": folder}


@background.fixture()
def broken(folder):
    raise RuntimeError("deliberate: this fixture function fails")
"""


def test_a_fixture_job_runs_its_function_in_a_process_of_its_own(tmp_path):
    mod = tmp_path / "test_fake_module.py"
    mod.write_text(FIXTURE_MODULE)
    out = tmp_path / "value.pickle"
    r = subprocess.run([sys.executable, bg.__file__, "call", mod, "value", tmp_path / "v", out],
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    got = pickle.loads(out.read_bytes())
    assert got["pid"] != os.getpid() and got["folder"] == tmp_path / "v"
    assert (tmp_path / "v" / "made").read_text() == "here"
    out = tmp_path / "broken.pickle"
    r = subprocess.run([sys.executable, bg.__file__, "call", mod, "broken", tmp_path / "b", out],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "deliberate: this fixture function fails" in r.stderr
    assert not out.exists() and not list(tmp_path.glob("*.tmp"))


def test_signoff_of_refuses_a_background_job(monkeypatch):
    import conftest
    monkeypatch.setenv(bg.CHILD, "1")
    with pytest.raises(RuntimeError, match="in a background job: declare needs"):
        conftest.signoff_of("ec_c2_1")


def test_free_slots_counts_the_slots_no_one_holds(tmp_path):
    assert jobs.free_slots(tmp_path, 2) == 2
    held = Held(tmp_path, count=1)
    assert jobs.free_slots(tmp_path, 2) == 1
    held.release(0)
    assert jobs.free_slots(tmp_path, 2) == 2


def test_after_a_start_the_next_job_waits_some_looks(sched, tmp_path):
    """Two wanted jobs and both slots free: the first starts, the second only after
    GRACE more looks (the first's process has not reached its first tool yet, so the
    slots still look free), not at the next look."""
    a, a_mark, a_go = worker(sched, tmp_path, "a")
    b, b_mark, _ = worker(sched, tmp_path, "b", go=False)
    sched.begin(wanted=["a", "b"])
    assert until(lambda: a.started)
    first = sched.looks
    assert until(lambda: b.started)
    assert sched.looks - first >= bg.GRACE
    Path(a_go).touch()


STUBBORN = r"""
import signal, sys, time
from pathlib import Path
signal.signal(signal.SIGTERM, signal.SIG_IGN)
Path(sys.argv[1]).write_text("started")
for _ in range(100000):
    time.sleep(0.05)
"""


def test_close_kills_a_job_that_ignores_sigterm(sched, tmp_path, monkeypatch):
    monkeypatch.setattr(bg, "STOP_LOOKS", 2)
    mark = tmp_path / "stubborn.mark"
    job = sched.add(bg.Job("stubborn", [sys.executable, "-c", STUBBORN, mark],
                           tmp_path / "stubborn.log"))
    sched.begin(first=["stubborn"])
    assert until(mark.exists)
    sched.close()
    assert job.done.is_set() and job.code == -9
