import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

# run from anywhere: the repo root holds the stage packages
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import ci_order  # noqa: E402  (tests/ci_order.py: the CI stages and the sign-offs' start order)
from common.description import library  # noqa: E402
from common.jobs import cpus  # noqa: E402
from common.paths import BUILD, CELLS, REPO, cell_build  # noqa: E402
from common.run import cpu_seconds  # noqa: E402
from signoff.cell import Signoff, StageFailed, read_times, start, stop  # noqa: E402

# Every folder of cells/ with a description is a cell: adding a folder adds its sign-off.
LIBRARY = library()
_signed = {}

# The CI order of the session (the mission's CI paragraph): tests/stages.txt lists the
# stages and what goes in each, cells/planned.txt each cell's release; tests/ci_order.py
# sorts the items by stage and stops the session after a stage with a failed test.
CI = ci_order.CiOrder(Path(__file__).resolve().parent / "stages.txt", CELLS / "planned.txt",
                      CELLS, Path(__file__).resolve().parent)

# What runs when, besides the tests themselves: the first signoff_of() call starts the
# sign-off of every central cell (the release stages.txt names central), all at once, each
# in a process of its own; each further cell's sign-off starts when fewer sign-offs run
# than the run has job slots (one per core, common/jobs.py), or at once when a test asks
# for that cell. The central cells so get the slots first (a slot goes to whichever tool
# asks first, with no queue) and no core waits on the held-back ones. The tests of the
# central stage wait for the central sign-offs alone; every test waits for its own cell.
SIGNOFFS = ci_order.Starts(LIBRARY, CI.central, len(cpus()), start)


def pytest_addoption(parser):
    ci_order.addoption(parser)


def pytest_configure(config):
    config.pluginmanager.register(CI, "ci_order")


def signoff_of(cell):
    """The cell rebuilt from its sources through every sign-off stage, in check mode
    (committed LEF and Liberty must match), into build/<cell>, once per session. The
    first call starts the library's sign-offs side by side, the central cells' first
    (SIGNOFFS above: signoff.cell.start; their tools share the run's job slots,
    common/jobs.py); each call waits for its own cell. The extracted netlist, GDS and
    reference SPICE it leaves are what later tests use; its stage times are read from
    the build."""
    if cell not in _signed:
        p = SIGNOFFS.process(cell)
        if p.wait():
            log = cell_build(cell) / "signoff.log"
            raise StageFailed(f"{cell}: the sign-off failed; {log}:\n"
                              + "\n".join(log.read_text().splitlines()[-20:]))
        s = Signoff(cell)
        s.times = read_times(s.out)
        _signed[cell] = s
    return _signed[cell]


_session = {}


def pytest_sessionstart(session):
    _session.update(t0=time.monotonic(), cpu0=cpu_seconds())


def pytest_sessionfinish(session, exitstatus):
    """Sign-offs this session started and no test waited for end with it. A session of
    the whole suite records its wall and CPU seconds and each cell's sign-off in
    build/ci_times.json, from which bench/projection.py projects CI for the mission's
    cells (a record, never a gate); a session of part of it leaves that record alone."""
    for p in SIGNOFFS.close():
        stop(p)
    whole = session.config.args in ([str(REPO / "tests")], ["tests"]) and \
        not session.config.getoption("keyword") and not session.config.getoption("markexpr")
    if not whole:
        return
    head = subprocess.run(["git", "rev-parse", "--short=7", "HEAD"], cwd=REPO,
                          capture_output=True, text=True).stdout.strip()
    record = {"wall": time.monotonic() - _session["t0"], "cpu": cpu_seconds() - _session["cpu0"],
              "cores": len(os.sched_getaffinity(0)), "tests": session.testscollected,
              "passed": exitstatus == 0, "whole_suite": True, "commit": head or None,
              "signoffs": {c: {"kind": s.desc.kind,
                               "wall": sum(t[1] for t in s.times),
                               "cpu": sum(t[2] for t in s.times)} for c, s in _signed.items()}}
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "ci_times.json").write_text(json.dumps(record, indent=1) + "\n")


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


@pytest.fixture(scope="session")
def release1(tmp_path_factory):
    """The Release 1 block (blocks/release1) through block.signoff once per session, every
    stage: (work folder, result). The recipe reads the GDS and reference SPICE of the
    cells the block names (EC_CELLS in its config.mk), so their sign-offs come first."""
    from block.signoff import block_cells, signoff
    for cell in block_cells(RELEASE1) or LIBRARY:
        signoff_of(cell)
    work = tmp_path_factory.mktemp("release1")
    r = signoff(RELEASE1, work)
    print("\n" + json.dumps({k: r[k] for k in ("failures", "stage_seconds")}, indent=1))
    return work, r
