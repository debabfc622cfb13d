"""Sign off cells, from their stick diagrams to their views.

    python -m signoff.cell CELL            # check: committed views must match
    python -m signoff.cell CELL --update   # build: rewrite the committed LEF; leave the
                                           # Liberty data for views/library.py
    python -m signoff.cell CELL CELL ...   # several cells side by side, one process each
                                           # (its output in build/CELL/signoff.log); their
                                           # tools share the run's job slots
                                           # (common/jobs.py): never more than the cores

Everything the flow knows of the cell comes from cells/CELL/: its description
CELL.toml (pins, kind, logic), stick diagram, schematic, Verilog model.
Stages, each a failing exit on a miss:
  compile  stick diagram -> .mag (our compiler); its pins checked against the description,
           its width against the floor of its device rows (stick/floor.py)
  drc      Magic drc(full): cell between kit taps, and the abutment array
  extract  GDS (+ kit-style implant bands), LVS netlist, netlist with parasitic C
  klayout  both of the kit's KLayout decks on both placements: sky130A.lydrc (FEOL on)
           and sky130A_mr.drc (feol, beol, offgrid)
  lvs      both .subckt lines (the schematic's and the extracted) list the cell's one
           port order (inputs, VGND VNB VPB VPWR, outputs: description.port_order);
           netgen: extraction vs the hand-written Hdl21 schematic
  sim      extracted netlist at tt and ss against the description (and the Verilog model)
  skew     an arbiter only: the request-skew sweep on the extracted netlist at tt and ss
           (signoff/mutex_sweep.py): never two grants, one grant at the end, settled
           within its bound; JSON and a PNG plot in build/CELL/skew/
  lef      Magic LEF; pins checked against the layout; equal to the committed one
  liberty  characterized on the extracted netlist at tt, ss and ff (a flip-flop's setup
           and hold by the harness's method) into build/CELL (a library of the cell alone
           and its data); in check mode the cell's group of the committed library file of
           each corner (lib/ectype_ring__*.lib) within 1% (or 0.5 ps) of the fresh one.
           The later stages check the fresh files.
  sta      OpenSTA reads each corner's Liberty file and times a small netlist of the cell
           (a flip-flop: a reg-to-reg pair, hold met, setup as its table)
  cross    every entry type re-measured by an independent bench (signoff/crosscheck.py:
           kit inverters drive the pins, its own crossing code), at every corner; for
           a flip-flop with the setup, hold and CLK->Q rows of a fixed-offset bench of
           their own (signoff/ff_check.py)
  report   area beside its floor and the kit's cells (reports/area.md: written, or in
           check mode equal to a fresh one)
Each stage's wall and CPU seconds (this process and the tools it ran) go to
build/CELL/stage_times.txt, for the tests and bench/bench.py.
"""
import os
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import description, kit
from common.files import write_atomic
from common.kit import main_guard
from common.run import ToolError, cpu_seconds
from common.paths import REPO, cell_build, cell_src, fresh_lib, library_lib, liberty_data
from stick.compile import compile_stick
from stick.grammar import StickError
from stick.geometry import SITE, ROW_H
from . import magic
from .implants import add_bands
from .klayout_drc import klayout_drc, mr_drc
from .lef_check import check as lef_check
from .lvs import lvs, port_order_problem

PY = sys.executable
# Liberty corners of every cell, the kit's three (tt, ss, ff): a block needs setup at the
# slow corner, hold at the fast
LIB_CORNERS = tuple(kit.LIB_CORNERS)


class StageFailed(Exception):
    pass


def at_corners(run_one):
    """run_one(corner) for the Liberty corners, as many at once as this process has
    cores (each one ngspice at a time); prints their outputs in corner order."""
    # ff first: its flip-flop constraint sweeps take longest (370 s against 199 s at tt)
    order = sorted(LIB_CORNERS, key=lambda c: c != "ff")
    with ThreadPoolExecutor(max_workers=min(len(LIB_CORNERS), len(os.sched_getaffinity(0)))) as ex:
        out = dict(zip(order, ex.map(run_one, order)))
    print("".join(out[c] for c in LIB_CORNERS), end="")


def py(*args, cwd=REPO):
    """Run one of our modules as a separate process; fail with its output."""
    p = subprocess.run([PY, "-m", *map(str, args)], cwd=cwd, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    if p.returncode:
        raise StageFailed(f"{args[0]} exited {p.returncode}:\n{p.stdout[-3000:]}")
    return p.stdout


class Signoff:
    def __init__(self, cell, update=False, stick=None, out=None, desc=None):
        """stick, desc and out sign off other files than the cell's own (a copy of its
        stick diagram or description under trial) into another folder."""
        self.cell, self.update = cell, update
        self.src = cell_src(cell)
        # the description first: a bad one stops the run before anything is written
        self.desc_path = Path(desc) if desc else description.path_of(cell)
        try:
            self.desc = description.load(self.desc_path, cell)
        except description.DescriptionError as e:
            raise StageFailed(f"description: {e}")
        self.out = Path(out) if out else cell_build(cell)
        self.out.mkdir(parents=True, exist_ok=True)
        self.stick = Path(stick) if stick else self.src / f"{cell}.stick"
        self.width_um = None

    def compile(self):
        try:
            st = compile_stick(self.stick, self.out / f"{self.cell}.mag", self.desc)
        except StickError as e:
            raise StageFailed(f"stick: {e}")
        self.width_um = st.sites * SITE * 0.005

    def drc(self):
        res = magic.drc(self.cell, self.out)
        bad = {k: v for k, v in res.items() if v}
        if bad:
            raise StageFailed("Magic DRC: " + "; ".join(f"{k}: {len(v)} errors, first: {v[0]}"
                                                        for k, v in bad.items()))

    def extract(self):
        magic.extract(self.cell, self.out)
        for gds in [self.cell, f"{self.cell}_tapped", f"{self.cell}_array"]:
            path = self.out / f"{gds}.gds"
            add_bands(path, path, self.cell, self.width_um, self.desc.rows)

    def klayout(self):
        """Both of the kit's KLayout decks on both arrangements: both are sign-off."""
        for top in (f"{self.cell}_tapped", f"{self.cell}_array"):
            gds = self.out / f"{top}.gds"
            for deck, errs in (("sky130A.lydrc", klayout_drc(gds, self.out / "klayout")),
                               ("sky130A_mr.drc", mr_drc(gds, self.out / "klayout_mr"))):
                if errs:
                    raise StageFailed(f"KLayout DRC ({deck}) {top}: {len(errs)} items, "
                                      f"first: {errs[0]}")

    def lvs(self):
        ref = self.out / "ref.spice"
        layout = self.out / f"{self.cell}.lvs.spice"
        py("schematic.netlist", self.cell, ref)
        # netgen matches the top-level pins by name: the order a user's netlist
        # instantiates the cell by is checked here, on both sides
        want = description.ports(self.desc)
        for netlist, what in ((ref, "the schematic's"), (layout, "the extracted")):
            problem = port_order_problem(netlist, self.cell, want, what)
            if problem:
                raise StageFailed(f"LVS: {problem}; description {self.desc_path}")
        ok, why = lvs(layout, ref, self.cell, self.out / "lvs")
        if not ok:
            raise StageFailed(f"LVS: {why}")

    def sim(self):
        print(py("signoff.sim_cell", self.out / f"{self.cell}.pex.spice", self.cell,
                 self.out / "sim", "--corners", "tt,ss", "--desc", self.desc_path), end="")

    def skew(self):
        print(py("signoff.mutex_sweep", self.out / f"{self.cell}.pex.spice", self.cell,
                 self.out / "skew", "--corners", "tt,ss", "--desc", self.desc_path), end="")

    def lef(self):
        new = magic.lef(self.cell, self.out)
        problems = lef_check(self.stick, new)
        if problems:
            raise StageFailed("LEF: " + "; ".join(problems))
        self._commit_or_compare(new, self.src / f"{self.cell}.lef")

    def lib_of(self, corner):
        """The fresh Liberty of the cell at a corner (a library of this cell alone)."""
        return fresh_lib(self.cell, corner, self.out)

    def liberty(self):
        """The corners at once (one ngspice each); in check mode each compared with the
        cell's group of the committed library file. In build mode the data is left for
        views/library.py, which writes the library files from every cell's."""
        area = f"{self.width_um * self.desc.rows * ROW_H * 0.005:.4f}"
        data = {c: liberty_data(self.cell, c, self.out) for c in LIB_CORNERS}
        at_corners(lambda c: py("views.liberty", self.out / f"{self.cell}.pex.spice", self.cell,
                                self.lib_of(c), "--corner", c, "--area", area,
                                "--desc", self.desc_path, "--data", data[c]))
        if self.update:
            return
        for c in LIB_CORNERS:
            committed = library_lib(c)
            if not committed.exists():
                raise StageFailed(f"{committed} is not committed: run the build command")
            print(py("views.lib_compare", committed, self.lib_of(c), "--cell", self.cell), end="")

    def sta(self):
        for c in LIB_CORNERS:
            print(py("signoff.sta_read", self.lib_of(c), self.cell, "--desc", self.desc_path), end="")

    def cross(self):
        at_corners(lambda c: py("signoff.crosscheck", self.lib_of(c),
                                self.out / f"{self.cell}.pex.spice", self.cell,
                                "--desc", self.desc_path, "--folder", self.out / f"crosscheck_{c}"))

    def report(self):
        # check mode: the committed report must equal a fresh one, as the LEF must
        py("views.area_report", *([] if self.update else ["--check"]))

    def _commit_or_compare(self, new, committed):
        if self.update:
            write_atomic(committed, Path(new).read_text())
            return
        if not committed.exists():
            raise StageFailed(f"{committed} is not committed: run the build command")
        if new.read_text() != committed.read_text():
            raise StageFailed(f"{committed} differs from the regenerated {new}")

    STAGES = ["compile", "drc", "extract", "klayout", "lvs", "sim", "skew", "lef", "liberty",
              "sta", "cross", "report"]
    ONLY_KIND = {"skew": "arbiter"}     # stages of one kind of cell

    def stages(self):
        """The stages of this cell, in order."""
        return [s for s in self.STAGES if self.ONLY_KIND.get(s, self.desc.kind) == self.desc.kind]

    def run(self, only=None):
        """Run the stages (or those in only) in order; return [(stage, wall s, CPU s)],
        also written to stage_times.txt, a line added as each stage passes."""
        times = []
        log = self.out / "stage_times.txt"
        # written again after every stage, so that work waiting on a stage (the test
        # session's background jobs, tests/background.py) starts as soon as it is done;
        # a file of an earlier run must never read as this run's progress
        log.unlink(missing_ok=True)
        for name in self.stages():
            if only and name not in only:
                continue
            # CPU: this process and the tools and modules it ran (with their children),
            # a stage's own where the process signs off one cell
            t0, c0 = time.time(), cpu_seconds()
            print(f"[{self.cell}] {name} ...", flush=True)
            try:
                getattr(self, name)()
            except ToolError as e:
                # a tool that exited early or wrote no (or a garbled) report: the stage
                # fails with the tool's own message, never a traceback
                raise StageFailed(f"{name}: {e}") from e
            times.append((name, time.time() - t0, cpu_seconds() - c0))
            write_atomic(log, "".join(f"{n} {t:.2f} {c:.2f}\n" for n, t, c in times))
            print(f"[{self.cell}] {name} ok ({times[-1][1]:.1f} s)", flush=True)
        return times


def read_times(out):
    """[(stage, wall s, CPU s)] of a sign-off's stage_times.txt; a missing file or a
    garbled line is a StageFailed naming it."""
    path = Path(out) / "stage_times.txt"
    if not path.exists():
        raise StageFailed(f"{path}: no stage times (the sign-off did not finish)")
    times = []
    for i, line in enumerate(path.read_text().splitlines(), 1):
        f = line.split()
        try:
            times.append((f[0], float(f[1]), float(f[2])))
        except (IndexError, ValueError):
            raise StageFailed(f"{path}:{i}: unparsed stage time '{line}'")
    return times


def start(cell, update=False):
    """The sign-off of cell in a process of its own, its output in build/CELL/signoff.log
    (the Popen; wait() on it). It leads a process group of its own, so that stop() ends
    its tools with it."""
    log = cell_build(cell) / "signoff.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        return subprocess.Popen([PY, "-m", "signoff.cell", cell] + (["--update"] if update else []),
                                cwd=REPO, stdout=f, stderr=subprocess.STDOUT,
                                start_new_session=True)


def stop(p):
    """End a sign-off that start() began, with every process of its group."""
    if p.poll() is None:
        try:
            os.killpg(p.pid, signal.SIGTERM)
        except ProcessLookupError:
            pass
        p.wait()


def side_by_side(cells, update=False):
    """Sign off cells each in its own process, all started at once (their tools wait for
    the run's job slots); {cell: None, or the last lines of its log where it failed}."""
    procs = {c: start(c, update) for c in cells}
    failed = {}
    try:
        for c, p in procs.items():
            if p.wait():
                failed[c] = "\n".join((cell_build(c) / "signoff.log").read_text().splitlines()[-5:])
    finally:
        for p in procs.values():
            stop(p)
    return {c: failed.get(c) for c in cells}


@main_guard
def main(argv):
    args = [a for a in argv if not a.startswith("--")]
    update = "--update" in argv
    if not args:
        print(__doc__, file=sys.stderr)
        return 2
    if len(args) > 1:
        for c in args:                    # a bad description stops all before any starts
            try:
                description.load(description.path_of(c), c)
            except description.DescriptionError as e:
                print(f"[{c}] FAIL: description: {e}", file=sys.stderr)
                return 1
        result = side_by_side(args, update)
        for c, why in result.items():
            print(f"[{c}] " + ("signed off" if why is None else f"FAIL (build/{c}/signoff.log):\n{why}"),
                  file=sys.stdout if why is None else sys.stderr)
        return 1 if any(result.values()) else 0
    try:
        Signoff(args[0], update=update).run()
    except StageFailed as e:
        print(f"[{args[0]}] FAIL: {e}", file=sys.stderr)
        return 1
    print(f"[{args[0]}] signed off")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
