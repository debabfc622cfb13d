"""The test session's background work: every cell's sign-off and each module fixture
declared with @background.fixture run as processes of their own beside the tests, each
started as soon as what it reads exists, so that both cores stay busy while the tests
run one at a time.

  a sign-off     `python -m signoff.cell CELL`, its output in build/CELL/signoff.log; it
                 writes build/CELL/stage_times.txt a line more after each stage it passed,
                 which tells the jobs waiting on one of its stages that it is done
  a fixture job  the fixture's function, run in a process of its own
                 (`python tests/background.py call ...`) with a folder of its own; what
                 it returns (pickled) is the fixture's value. It declares the sign-off
                 stages it reads (needs: [(cell, stage)]): the race gate reads a flip-flop's
                 extraction, an ORFS design every cell's GDS and reference SPICE (the lvs
                 stage), a harness report the full sign-off ("done").

When (Scheduler): at the end of collection the sign-off of every central cell starts
(tests/stages.txt), and every job that a selected test uses is marked wanted. A wanted
job starts when each stage it needs is done and a job slot of the run (common/jobs.py)
has stood free for two looks in a row (its tools would wait for a slot otherwise, and
a slot that stands free is a core doing nothing), the looks counted anew some seconds
after each start (GRACE: the new job reaches its first tool), in the order the jobs were
declared:
the further cells' sign-offs first, then the fixtures in module order. A test that asks
for a job starts it as soon as its needs are done, idle slot or not. A job whose needed
sign-off ended before the stage it reads does not start; the test that asks for it fails
with the sign-off's log.

CPU: each job's CPU seconds (its process and every process under it) are read when it
is reaped (os.wait4); `background_cpu()` sums what has been reaped so far, so that a
test's own CPU is the session's less the background's over the test (tests/conftest.py
records both in build/ci_times.json for bench/bench.py).
"""
import importlib.util
import os
import pickle
import signal
import subprocess
import sys
import threading
import time
import traceback
from pathlib import Path

TESTS = Path(__file__).resolve().parent
REPO = TESTS.parent
if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))

from common import jobs  # noqa: E402

POLL = 0.2          # s between the scheduler's looks: how often, not how long
IDLE_LOOKS = 2      # a slot free this many looks in a row: start the next job
GRACE = 10          # looks after a start before slots count as idle again: the new job's
                    # process takes a second or two to reach its first tool
STOP_LOOKS = 50     # looks a stopped job has to end before it is killed
CHILD = "EC_BACKGROUND_JOB"   # set in a fixture job's process: it must not start sign-offs


class JobFailed(Exception):
    pass


class Job:
    """One process of the background. argv runs it (cwd REPO, a process group of its own,
    output to log); needs: [(cell, stage)] of sign-offs it reads; result(): its value
    once it ended with exit 0."""

    def __init__(self, name, argv, log, needs=(), result=None, env=None, before=None):
        self.name, self.argv, self.log = name, [str(a) for a in argv], Path(log)
        self.needs, self.result, self.env, self.before = list(needs), result, env, before
        self.proc = self.code = self.why = None
        self.cpu = self.wall = 0.0
        self.t0 = None
        self.wanted = False
        self.done = threading.Event()

    @property
    def started(self):
        return self.proc is not None or self.done.is_set()


class Scheduler:
    def __init__(self, slots=None, slot_folder=None):
        self.jobs = {}                      # name -> Job, in the order declared
        self.signoff_out = {}               # cell -> its build folder (stage_times.txt)
        self.lock = threading.RLock()
        self.wake = threading.Condition(self.lock)
        self.slots = slots or len(jobs.cpus())
        self.slot_folder = slot_folder
        self.reaped_cpu = 0.0
        self.thread = None
        self.open = True
        self.idle = 0
        self.looks = 0          # the thread's looks so far (tests/test_background.py counts them)

    # ------------------------------------------------------------ declaring

    def add(self, job):
        with self.lock:
            if job.name in self.jobs:
                raise ValueError(f"background job {job.name} declared twice")
            self.jobs[job.name] = job
        return job

    def add_signoff(self, cell, out, argv, log):
        self.signoff_out[cell] = Path(out)
        return self.add(Job(f"signoff {cell}", argv, log,
                            before=lambda: (Path(out) / "stage_times.txt").unlink(missing_ok=True)))

    # ------------------------------------------------------------ state of the sign-offs

    def stages_done(self, cell):
        """The stages of cell's sign-off that passed in this session ("done" once the
        whole sign-off exited 0); None if its sign-off has not started here."""
        job = self.jobs.get(f"signoff {cell}")
        if job is None or not job.started:
            return None
        path = self.signoff_out[cell] / "stage_times.txt"
        names = set()
        if path.exists():
            names = {line.split()[0] for line in path.read_text().splitlines() if line.split()}
        if job.done.is_set() and job.code == 0:
            names.add("done")
        return names

    def _blocked(self, job):
        """Why job cannot start (a needed sign-off ended without the stage it reads), or
        None: a sign-off that failed at a later stage than the one read blocks nothing
        (its test fails on its own)."""
        for cell, stage in job.needs:
            s = self.jobs.get(f"signoff {cell}")
            if s is None:
                return f"no sign-off of {cell} in this session"
            if s.done.is_set() and s.code != 0 and stage not in (self.stages_done(cell) or ()):
                return (f"the sign-off of {cell} failed (exit {s.code}) before its {stage} "
                        f"stage; see {s.log}")
        return None

    def _ready(self, job):
        for cell, stage in job.needs:
            done = self.stages_done(cell)
            if done is None:
                self._start(self.jobs[f"signoff {cell}"])
                return False
            if stage not in done:
                return False
        return True

    # ------------------------------------------------------------ running

    def begin(self, first=(), wanted=()):
        """Start the jobs named in first now; mark wanted the ones the selected tests use
        (their needs' sign-offs with them); start the scheduler's thread."""
        with self.lock:
            for name in wanted:
                self._want(self.jobs[name])
            for name in first:
                self._want(self.jobs[name])
                self._start(self.jobs[name])
            if self.thread is None:
                self.thread = threading.Thread(target=self._loop, daemon=True)
                self.thread.start()

    def _want(self, job):
        job.wanted = True
        for cell, _ in job.needs:
            s = self.jobs.get(f"signoff {cell}")
            if s is not None:
                s.wanted = True

    def _start(self, job):
        if job.started or not self.open:
            return
        why = self._blocked(job)
        if why:
            job.code, job.why = -1, why
            job.done.set()
            return
        job.log.parent.mkdir(parents=True, exist_ok=True)
        if job.before:
            job.before()
        env = dict(os.environ, **(job.env or {}))
        with open(job.log, "w") as f:
            job.proc = subprocess.Popen(job.argv, cwd=REPO, stdout=f, stderr=subprocess.STDOUT,
                                        env=env, start_new_session=True)
        job.t0 = time.monotonic()
        threading.Thread(target=self._reap, args=(job,), daemon=True).start()

    def _reap(self, job):
        _, status, ru = os.wait4(job.proc.pid, 0)
        with self.lock:
            job.code = os.waitstatus_to_exitcode(status)
            job.proc.returncode = job.code       # Popen must not wait for it again
            job.wall = time.monotonic() - job.t0
            job.cpu = ru.ru_utime + ru.ru_stime
            self.reaped_cpu += job.cpu
            job.done.set()
            self.wake.notify_all()

    def _free_slots(self):
        return jobs.free_slots(self.slot_folder, self.slots)

    def _loop(self):
        with self.lock:
            while self.open:
                self._step()
                self.wake.wait(POLL)

    def _step(self):
        """Start what may start: wanted jobs whose needs are done, one at a time while a
        slot stands idle; a failed need ends the job at once."""
        self.looks += 1
        waiting = [j for j in self.jobs.values() if j.wanted and not j.started]
        for j in waiting:
            why = self._blocked(j)
            if why:
                j.code, j.why = -1, why
                j.done.set()
        self.idle = self.idle + 1 if self._free_slots() > 0 else 0
        if self.idle < IDLE_LOOKS:
            return
        for j in waiting:
            if not j.started and self._ready(j):
                self._start(j)
                self.idle = -GRACE
                return

    # ------------------------------------------------------------ asking

    def wait(self, name):
        """Wait for job name, starting it as soon as its needs are done; its exit code."""
        job = self.jobs[name]
        with self.lock:
            self._want(job)
        while not job.done.is_set():
            with self.lock:
                if not job.started:
                    why = self._blocked(job)
                    if why:
                        job.code, job.why = -1, why
                        job.done.set()
                        break
                    if self._ready(job):
                        self._start(job)
                if not self.open and not job.started:
                    raise JobFailed(f"{name}: the session is closing")
            job.done.wait(POLL)
        return job.code

    def result(self, name):
        """The value of a fixture job (or a JobFailed with the tail of its log)."""
        job = self.jobs[name]
        code = self.wait(name)
        if code != 0:
            tail = job.why or "\n".join(job.log.read_text().splitlines()[-30:])
            raise JobFailed(f"background job {name} failed (exit {code}; log {job.log}):\n{tail}")
        return job.result() if job.result else None

    def background_cpu(self):
        with self.lock:
            return self.reaped_cpu

    def close(self):
        """End the starting; stop every job still running (its process group), wait for
        them. Returns the jobs that were started."""
        with self.lock:
            self.open = False
            self.wake.notify_all()
            running = [j for j in self.jobs.values() if j.proc is not None and not j.done.is_set()]
        for sig in (signal.SIGTERM, signal.SIGKILL):
            for j in running:
                try:
                    os.killpg(j.proc.pid, sig)
                except ProcessLookupError:
                    pass
            # a job that outlives SIGTERM for STOP_LOOKS looks gets SIGKILL
            for j in running:
                j.done.wait(POLL * STOP_LOOKS)
            running = [j for j in running if not j.done.is_set()]
        for j in running:
            j.done.wait()
        return [j for j in self.jobs.values() if j.proc is not None]


SCHEDULER = Scheduler()
FIXTURES = {}       # job name -> (function, module file) of each @fixture


def fixture(needs=(), scope="module"):
    """A fixture (module scope unless scope says) whose function runs in the background (a process of its own),
    called with a folder of its own; its return value (picklable) is the fixture's value.
    needs: [(cell, stage)] of sign-offs its function reads (stage a stage name of
    signoff/cell.py, or "done" for the whole sign-off). The function must not call
    conftest.signoff_of: the job starts only once its needs are done."""
    import pytest

    def deco(fn):
        module = sys.modules[fn.__module__]
        file = Path(module.__file__).resolve()
        name = f"{file.stem}::{fn.__name__}"
        FIXTURES[name] = (fn, file)
        if os.environ.get(CHILD):
            return fn
        folder = _job_root() / name.replace("::", "__")
        out = folder / "result.pickle"
        SCHEDULER.add(Job(name, [sys.executable, __file__, "call", file, fn.__name__, folder, out],
                          folder / "job.log", needs, env={CHILD: "1"},
                          result=lambda: pickle.loads(out.read_bytes()),
                          before=lambda: out.unlink(missing_ok=True)))

        def wrapper():
            return SCHEDULER.result(name)
        # on the function itself: the fixture's definition (FixtureDef.func) is this
        wrapper.background_job = name
        wrapper.__doc__ = fn.__doc__
        return pytest.fixture(scope=scope, name=fn.__name__)(wrapper)
    return deco


def _job_root():
    from common.paths import BUILD
    return BUILD / "background"


def jobs_of(item):
    """The background jobs an item's fixtures are (through the fixtures it uses)."""
    info = getattr(item, "_fixtureinfo", None)
    if info is None:
        return set()
    return {defs[-1].func.background_job for defs in info.name2fixturedefs.values()
            if defs and hasattr(defs[-1].func, "background_job")}


def _call(module_file, fn_name, folder, out):
    """The child side of a fixture job: import its test module as pytest would (the tests
    folder on the path, the module by its file's stem), call the function, pickle what it
    returns."""
    sys.path.insert(0, str(TESTS))
    module_file = Path(module_file)
    spec = importlib.util.spec_from_file_location(module_file.stem, module_file)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[module_file.stem] = mod
    spec.loader.exec_module(mod)
    fn, _ = FIXTURES[f"{module_file.stem}::{fn_name}"]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    value = fn(folder)
    tmp = Path(f"{out}.tmp")
    tmp.write_bytes(pickle.dumps(value))
    os.replace(tmp, out)


if __name__ == "__main__":
    if len(sys.argv) == 6 and sys.argv[1] == "call":
        os.environ[CHILD] = "1"
        sys.modules.setdefault("background", sys.modules["__main__"])
        try:
            _call(*sys.argv[2:])
        except BaseException:
            traceback.print_exc()
            sys.exit(1)
        sys.exit(0)
    print("usage: background.py call MODULE_FILE FUNCTION FOLDER OUT", file=sys.stderr)
    sys.exit(2)
