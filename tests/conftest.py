import json
import os
import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

# run from anywhere: the repo root holds the stage packages
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import background  # noqa: E402  (tests/background.py: the sign-offs and fixture jobs beside the tests)
import ci_order  # noqa: E402  (tests/ci_order.py: the CI stages)
from common.description import library  # noqa: E402
from common.paths import BUILD, CELLS, REPO, cell_build  # noqa: E402
from common.run import cpu_seconds  # noqa: E402
from signoff.cell import PY, Signoff, StageFailed, read_times  # noqa: E402

# Every folder of cells/ with a description is a cell: adding a folder adds its sign-off.
LIBRARY = library()
_signed = {}

# The CI order of the session (the mission's CI paragraph): tests/stages.txt lists the
# stages and what goes in each, cells/planned.txt each cell's release; tests/ci_order.py
# sorts the items by stage and stops the session after a stage with a failed test.
CI = ci_order.CiOrder(Path(__file__).resolve().parent / "stages.txt", CELLS / "planned.txt",
                      CELLS, Path(__file__).resolve().parent)

# What runs when, besides the tests themselves (tests/background.py): every cell's
# sign-off is a background job, the central cells' (the release stages.txt names central)
# started at the end of collection, the further cells' as soon as a job slot stands idle
# or a test asks for one; the module fixtures declared @background.fixture start as soon
# as the sign-off stages they read are done. A test waits only for what it reads.
SCHEDULER = background.SCHEDULER
for _cell in sorted(LIBRARY, key=lambda c: not CI.central(c)):
    SCHEDULER.add_signoff(_cell, cell_build(_cell), [PY, "-m", "signoff.cell", _cell],
                          cell_build(_cell) / "signoff.log")
CENTRAL = [f"signoff {c}" for c in LIBRARY if CI.central(c)]


def pytest_addoption(parser):
    ci_order.addoption(parser)


def pytest_configure(config):
    config.pluginmanager.register(CI, "ci_order")
    # a session ended by SIGTERM (a CI time-out, a user) ends as one stopped by Ctrl-C:
    # pytest_sessionfinish runs and stops the background jobs' process groups with it
    signal.signal(signal.SIGTERM, _interrupted)


def _interrupted(signum, frame):
    raise KeyboardInterrupt(f"signal {signum}")


def signoff_of(cell):
    """The cell rebuilt from its sources through every sign-off stage, in check mode
    (committed LEF and Liberty must match), into build/<cell>, once per session: its
    background job (tests/background.py), started now if it has not started. The
    extracted netlist, GDS and reference SPICE it leaves are what later tests use; its
    stage times are read from the build. A background fixture job must not call this:
    it declares the stages it reads instead, and starts once they are done."""
    if os.environ.get(background.CHILD):
        raise RuntimeError(f"signoff_of({cell}) in a background job: declare "
                           f"needs=[({cell!r}, STAGE)] on its @background.fixture instead")
    if cell not in _signed:
        SCHEDULER.begin(first=CENTRAL)      # the first request starts the central cells
        code = SCHEDULER.wait(f"signoff {cell}")
        if code:
            log = cell_build(cell) / "signoff.log"
            raise StageFailed(f"{cell}: the sign-off failed; {log}:\n"
                              + "\n".join(log.read_text().splitlines()[-20:]))
        s = Signoff(cell)
        s.times = read_times(s.out)
        _signed[cell] = s
    return _signed[cell]


_session = {"tests": {}}


def pytest_sessionstart(session):
    _session.update(t0=time.monotonic(), cpu0=cpu_seconds())


@pytest.hookimpl(trylast=True)
def pytest_collection_finish(session):
    """The background starts with the tests: the central sign-offs now in a session of
    the whole suite (else at the first signoff_of, or with a job that needs one), and
    every fixture job a selected test uses marked wanted (nothing where the session only
    collects)."""
    if session.config.option.collectonly:
        return
    wanted = set().union(*(background.jobs_of(i) for i in session.items)) if session.items else set()
    if _whole(session):                 # every cell's sign-off is read by some test
        wanted |= {f"signoff {c}" for c in LIBRARY}
    SCHEDULER.begin(first=CENTRAL if _whole(session) else [],
                    wanted=sorted(wanted, key=list(SCHEDULER.jobs).index))


def _whole(session):
    """A session of the whole suite (as `make test` runs it)."""
    return session.config.args in ([str(REPO / "tests")], ["tests"]) and \
        not session.config.getoption("keyword") and not session.config.getoption("markexpr")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    """Each test's wall and own CPU seconds (this process and the tools it waited for,
    less the background jobs reaped meanwhile), for the session's record."""
    t0, c0, b0 = time.monotonic(), cpu_seconds(), SCHEDULER.background_cpu()
    yield
    _session["tests"][item.nodeid] = {
        "wall": round(time.monotonic() - t0, 2),
        "cpu": round(cpu_seconds() - c0 - (SCHEDULER.background_cpu() - b0), 2),
        "stage": item.stash.get(ci_order.STAGE, None)}


def pytest_sessionfinish(session, exitstatus):
    """Background jobs still running end with the session. A session of the whole suite
    records its wall and CPU seconds, each test's, each background job's and each cell's
    sign-off by stage in build/ci_times.json, from which bench/bench.py prints the
    heaviest tests and bench/projection.py projects CI for the mission's cells (a record,
    never a gate); a session of part of it leaves that record alone."""
    started = SCHEDULER.close()
    if not _whole(session):
        return
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=REPO,
                          capture_output=True, text=True).stdout.strip()
    record = {"wall": time.monotonic() - _session["t0"], "cpu": cpu_seconds() - _session["cpu0"],
              "cores": len(os.sched_getaffinity(0)), "tests": session.testscollected,
              "passed": exitstatus == 0, "whole_suite": True, "commit": head or None,
              "signoffs": {c: {"kind": s.desc.kind,
                               "wall": sum(t[1] for t in s.times),
                               "cpu": sum(t[2] for t in s.times),
                               "stages": {n: {"wall": w, "cpu": c_} for n, w, c_ in s.times}}
                           for c, s in _signed.items()},
              "jobs": {j.name: {"wall": round(j.wall, 2), "cpu": round(j.cpu, 2), "exit": j.code}
                       for j in started},
              "blocks": {"release1": _block_cpu(started)},
              "test_times": _session["tests"]}
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "ci_times.json").write_text(json.dumps(record, indent=1) + "\n")


def _block_cpu(started):
    """The Release 1 block's CPU seconds in this session: its background job (the flow and
    block.signoff) and the tests of its CI stage (bench/projection.py counts each planned
    block at this cost until it is built)."""
    job = sum(j.cpu for j in started if j.name == "conftest::release1_run")
    return {"cpu": round(job + sum(t["cpu"] for t in _session["tests"].values()
                                   if t["stage"] == "Release 1 block"), 2)}


@pytest.fixture(scope="session")
def signed_off():
    return signoff_of("ec_c2_1")


def extracted_copy(folder, cell, text):
    """A Signoff of `cell` from a faulted copy of its stick diagram (text), written into
    folder, compiled and extracted: the later stages run on demand."""
    stick = folder / f"{cell}.stick"
    stick.write_text(text)
    s = Signoff(cell, stick=stick, out=folder / "build")
    s.compile()
    s.extract()
    return s


def faulted(tmp_path, cell, old, new):
    """Deliberate test bug: a Signoff of `cell` from a copy of its stick diagram with one
    piece changed (old, which must be there, replaced by new), into tmp_path. The edit is
    the caller's, and the caller's test says what it breaks; no stage has run yet."""
    text = (CELLS / cell / f"{cell}.stick").read_text()
    assert old in text, f"fault anchor '{old}' not in {cell}.stick"
    path = tmp_path / f"{cell}.stick"
    path.write_text(text.replace(old, new, 1))
    return Signoff(cell, stick=path, out=tmp_path / "build")


def one_clear_line(r, code, *words):
    """A command-line run that failed with exit `code` and one line on stderr (no
    traceback) holding every one of `words`."""
    assert r.returncode == code, r.stdout + r.stderr
    lines = r.stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in r.stderr, r.stderr
    for w in words:
        assert w in lines[0], lines[0]


RELEASE1 = REPO / "blocks" / "release1"


def _block_cells():
    from block.signoff import block_cells
    return block_cells(RELEASE1) or LIBRARY


# the recipe reads the GDS and reference SPICE of the cells the block names (EC_CELLS in
# its config.mk): their sign-offs' lvs stage
@background.fixture(needs=[(c, "lvs") for c in _block_cells()], scope="session")
def release1_run(folder):
    """The Release 1 block (blocks/release1) through block.signoff, every stage, in the
    background: (work folder, result)."""
    from block.signoff import signoff
    work = folder / "release1"
    r = signoff(RELEASE1, work)
    print("\n" + json.dumps({k: r[k] for k in ("failures", "stage_seconds")}, indent=1))
    return work, r


@pytest.fixture(scope="session")
def release1(release1_run):
    """The Release 1 block through block.signoff once per session (release1_run), its
    cells signed off: (work folder, result)."""
    for cell in _block_cells():
        signoff_of(cell)
    return release1_run
