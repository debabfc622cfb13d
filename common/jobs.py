"""At most one tool job (an ngspice, Magic, KLayout or netgen run, an OpenSTA read) per
core this process may use, across every process of a run.

The slots are lock files, one per core of the process's CPU set, in a folder named
after that set under the system's temporary folder. Every process of a run (pytest, the
cells' sign-offs it starts side by side, their corner processes) inherits the CPU set
and so shares the slots; two runs pinned to different cores (taskset) do not. A thread
that holds a slot runs the tools it starts inside it under the same slot: the first one
waits for them, so they add no job.
"""
import fcntl
import os
import tempfile
import threading
import time
from contextlib import contextmanager
from pathlib import Path

_held = threading.local()
POLL = 0.05     # s between looks at the slots: how often, not how long
# Set in a tool's environment by common/run.py, which holds a slot while the tool runs:
# the tool (an ORFS make that runs our own checks, say) may use that slot for one tool
# of its own at a time, instead of waiting for a second slot while its parent's idles.
INHERITED = "EC_JOB_SLOT"
_inherited = threading.Semaphore(1)


def cpus():
    return sorted(os.sched_getaffinity(0))


def slots_folder(cpu_set=None):
    cpu_set = cpus() if cpu_set is None else cpu_set
    return Path(tempfile.gettempdir()) / "ectype-ring-slots" / \
        ("cpus-" + "-".join(map(str, cpu_set)))


@contextmanager
def slot(folder=None, count=None):
    """Hold one of count slots (default: one per core of the CPU set) while the block
    runs; wait while every slot is held. In a tool run under a slot (INHERITED set), the
    first holder at a time takes its parent's slot instead."""
    if getattr(_held, "depth", 0):
        _held.depth += 1
        try:
            yield
        finally:
            _held.depth -= 1
        return
    if os.environ.get(INHERITED) and _inherited.acquire(blocking=False):
        _held.depth = 1
        try:
            yield
        finally:
            _held.depth = 0
            _inherited.release()
        return
    folder = Path(folder) if folder else slots_folder()
    count = count or len(cpus())
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for k in range(count):
            f = open(folder / f"slot.{k}", "a")
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                f.close()
                continue
            _held.depth = 1
            try:
                yield
            finally:
                _held.depth = 0
                fcntl.flock(f, fcntl.LOCK_UN)
                f.close()
            return
        time.sleep(POLL)


def free_slots(folder=None, count=None):
    """How many of the slots no one holds at this moment (each tried and let go at
    once): the test session's background work starts more only where one stands free."""
    folder = Path(folder) if folder else slots_folder()
    count = count or len(cpus())
    folder.mkdir(parents=True, exist_ok=True)
    free = 0
    for k in range(count):
        with open(folder / f"slot.{k}", "a") as f:
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                continue
            fcntl.flock(f, fcntl.LOCK_UN)
            free += 1
    return free
