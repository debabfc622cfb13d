"""Restarts of the Liberty benches from saved states (harness/timing.py References,
harness/session.py states) and the report of how far a library's entries moved
(views/lib_moves.py): the waves' arithmetic, the restart times and their limits, the
check of every restarted transient (just inside and just past HELD, each sign, the
largest of unequal differences in either order), bad reference files, a restart against
a run from the beginning on the signed-off flip-flop, and planted faults (patches of a
copy of harness/) that the check or the waves' guard must catch."""
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import conftest
from common.paths import REPO
from harness import bench, constraints, netlists, timing
from harness.session import Session, read_prints, with_states
from signoff import spicebench as sb
from views import lib_moves, libread

CELL = "ec_dff_c2mos_1"
EPS = 1e-9


@pytest.fixture(scope="module")
def pex():
    return conftest.signoff_of(CELL).out / f"{CELL}.pex.spice"


# ---------------------------------------------------------------- waves

def test_level_reads_a_pwl_as_ngspice_does():
    pts = [(0, 0), (1, 0), (2, 1)]
    assert [timing.level(pts, t) for t in (0.5, 1, 1.5, 2, 3)] == [0, 0, 0.5, 1, 1]
    # overlapping ramps (the times go back): the first segment that ends after t
    over = [(0, 0), (1, 0), (3, 1), (2, 1), (4, 0)]
    assert timing.level(over, 2.5) == pytest.approx(0.75)
    assert timing.level(over, 3) == pytest.approx(0.5)      # the jump at the first ramp's end


@pytest.mark.parametrize("slew", constraints.SLEWS)
@pytest.mark.parametrize("clk_slew", constraints.SLEWS)
@pytest.mark.parametrize("edge", timing.EDGES)
def test_hold_waves_reach_the_rail_before_the_trailing_edge(edge, clk_slew, slew):
    """Every hold point of a sweep, down to its range's lower end, has D's first ramp
    done 0.5 u - EDGE or more before its trailing ramp starts (the waves' corner points
    increase); at the harness's own ramp the lead is the setup range's end, as it was."""
    tl = timing.Timeline(0.3, bench.full_ramp(clk_slew), bench.full_ramp(slew))
    for x in (tl.hold_range[0], 0.0, tl.hold_range[1]):
        _, d = timing.waves("hold", edge, x, tl)
        times = [t for t, _ in d]
        assert times == sorted(times)
        first_end, trail_start = d[2][0], d[3][0]
        assert first_end == pytest.approx(d[1][0] + tl.d_ramp)
        gap = trail_start - first_end
        assert gap >= 0.5 * tl.u - bench.EDGE - EPS
        if x == tl.hold_range[0]:
            assert gap == pytest.approx(0.5 * tl.u - min(tl.d_ramp, bench.EDGE))
    edge_tl = timing.Timeline(0.3)
    assert edge_tl.hold_lead == edge_tl.setup_range[1]


def test_crossing_is_the_first_in_its_direction():
    hold = [(0, 1), (1, 1), (3, 0), (4, 0), (5, 1)]
    assert timing.crossing(hold, 0.5, "fall") == pytest.approx(2)
    assert timing.crossing(hold, 0.5, "rise") == pytest.approx(4.5)
    assert timing.crossing([(0, 0), (1, 0)], 0.5, "rise") is None


def test_steady_and_shift():
    pts = [(0, 0), (1, 0), (1.5, 1), (3, 1)]
    assert timing.steady(pts, 0, 1) and timing.steady(pts, 1.5, 3)
    assert not timing.steady(pts, 0.5, 1.2) and not timing.steady(pts, 1.2, 2)
    assert timing.shift(pts, 1.25) == [(0.0, 0.5), (0.25, 1), (1.75, 1)]
    assert timing.shift(pts, 0.5) == [(0.0, 0.0), (0.5, 0), (1.0, 1), (2.5, 1)]


def test_parting_is_the_earlier_of_unequal_pairs_in_either_order():
    base = [(0, 0), (5, 0)]
    early = [(0, 0), (2, 0), (2.1, 1)]          # leaves base at 2
    late = [(0, 0), (3, 0), (3.1, 1)]           # leaves base at 3
    assert timing.parting([(base, base)]) == math.inf
    assert timing.parting([(base, early)]) == 2
    assert timing.parting([(base, late)]) == 3
    assert timing.parting([(base, early), (base, late)]) == 2
    assert timing.parting([(base, late), (base, early)]) == 2
    assert timing.parting([([(0, 1)], [(0, 0)])]) == 0.0   # apart from the start


# ---------------------------------------------------------------- restart times

def ref_of(clk, d, t_end, u=0.4, t_start=0.0):
    t = np.linspace(t_start, t_end, 50)
    return timing.Reference(clk, d, t, np.zeros((50, 2)), t_end, u)


CLK = [(0, 0), (0.1, 0), (0.15, 1), (1.0, 1), (1.05, 0)]      # a loading pulse, then low


def point_d(t_edge):
    return [(0, 0), (t_edge, 0), (t_edge + 0.05, 1)]


def test_restart_time_on_the_grid_lead_before_the_parting():
    u = 0.4
    ref = ref_of(CLK, [(0, 0)], 6.0, u)
    top = 6.0 - timing.STEP * u
    t0 = ref.restart(CLK, point_d(4.0))
    assert t0 <= 4.0 - timing.LEAD * u + EPS
    assert t0 > 4.0 - timing.LEAD * u - timing.STEP * u
    assert (top - t0) / (timing.STEP * u) == pytest.approx(round((top - t0) / (timing.STEP * u)))
    # a point that parts after the reference ends restarts at its top
    assert ref.restart(CLK + [(7, 0), (7.05, 1)], [(0, 0)]) == pytest.approx(top)


@pytest.mark.parametrize("side", [+1, -1])
def test_restart_needs_settled_sources(side):
    """The earliest restart time after the loading pulse is SETTLE u after its end (1.05
    ns); a D edge LEAD u after that, just past and just short: a restart there, or one
    SETTLE u or more after the pulse's rise (0.15 ns), in its high stretch; none where
    that stretch is shorter than SETTLE u."""
    u = 0.4
    first = 1.05 + timing.SETTLE * u + 1e-7               # on the grid
    ref = ref_of(CLK, [(0, 0)], first + 10 * timing.STEP * u, u)
    t0 = ref.restart(CLK, point_d(first + timing.LEAD * u + side * 1e-6))
    if side > 0:
        assert t0 == pytest.approx(first)
    else:
        assert 0.15 + timing.SETTLE * u <= t0 <= 1.0
    long_high = [(0, 0), (0.1, 0), (0.15, 1), (3.0, 1), (3.05, 0)]
    ref = ref_of(long_high, [(0, 0)], 3.05 + timing.SETTLE * u + 1e-7 + 20 * timing.STEP * u, u)
    t0 = ref.restart(long_high, point_d(3.05 + timing.SETTLE * u + timing.LEAD * u - 1e-6))
    assert 0.15 + timing.SETTLE * u <= t0 <= 3.0
    # the pulse's fall comes LEAD u after the latest time SETTLE u into its high stretch:
    # a restart there would start at the fall's edge
    edge_after = [(0, 0), (0.1, 0), (0.15, 1), (0.15 + timing.SETTLE * u + 0.05, 1),
                  (0.2 + timing.SETTLE * u + 0.05, 0)]
    ref = ref_of(edge_after, [(0, 0)], 3.0, u)
    assert ref.restart(edge_after, point_d(1.0)) is None     # not at 0.8, the fall's start
    short_high = [(0, 0), (0.1, 0), (0.15, 1), (0.5, 1), (0.55, 0)]
    ref = ref_of(short_high, [(0, 0)], 0.55 + timing.SETTLE * u + 1e-7 + 20 * timing.STEP * u, u)
    assert ref.restart(short_high, point_d(0.55 + timing.SETTLE * u + timing.LEAD * u - 1e-6)) is None


def test_no_restart_before_the_reference_begins():
    u = 0.4
    ref = ref_of(CLK, [(0, 0)], 6.0, u, t_start=3.0)
    assert ref.restart(CLK, point_d(3.1)) is None
    assert ref.restart(CLK, point_d(5.0)) is not None


def test_no_restart_from_waves_that_differ_from_the_start():
    ref = ref_of(CLK, [(0, 1)], 6.0)
    assert ref.restart(CLK, point_d(4.0)) is None


@pytest.mark.parametrize("order", [0, 1])
def test_latest_is_the_later_restart_in_either_order(order):
    u = 0.4
    early = ref_of(CLK, [(0, 0)], 3.0, u)          # ends at 3: restarts before it
    late = ref_of(CLK, [(0, 0)], 6.0, u)
    refs = [early, late] if order else [late, early]
    ref, t0 = timing.latest(refs, CLK, point_d(5.0))
    assert ref is late and t0 == late.restart(CLK, point_d(5.0))
    assert t0 > early.restart(CLK, point_d(5.0))
    assert timing.latest([], CLK, point_d(5.0)) == (None, None)


# ---------------------------------------------------------------- the check

class Holder:
    """Stands in for a Session in held(): its nodes and log."""
    nodes = ["q", "xdut.a"]
    log = Path("fake.log")


def held_of(diffs, want=(1.0, 0.5)):
    ref = timing.Reference([(0, 0)], [(0, 0)], np.array([0.0, 10.0]),
                           np.array([want, want]), 10.0, 0.4)
    r = {f"c{k}": w + dv for k, (w, dv) in enumerate(zip(want, diffs))}
    return timing.held(Holder(), ref, 1.0, 0.1, r)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("node", [0, 1])
def test_held_limit(sign, node):
    inside = [0.0, 0.0]
    inside[node] = sign * (timing.HELD - 1e-7)
    assert held_of(inside) == pytest.approx(timing.HELD - 1e-7)
    past = [0.0, 0.0]
    past[node] = sign * (timing.HELD + 1e-7)
    with pytest.raises(sb.BenchError, match=f"{Holder.nodes[node]} is .* mV off the reference"):
        held_of(past)


@pytest.mark.parametrize("diffs", [(2e-4, -5e-4), (-5e-4, 2e-4)])
def test_held_is_the_largest_difference_in_either_order(diffs):
    assert held_of(diffs) == pytest.approx(5e-4)


def test_held_without_a_node_voltage_fails_naming_it():
    ref = timing.Reference([(0, 0)], [(0, 0)], np.array([0.0, 1.0]), np.zeros((2, 2)), 1.0, 0.4)
    with pytest.raises(sb.BenchError, match="no voltage of xdut.a"):
        timing.held(Holder(), ref, 0.1, 0.1, {"c0": 0.0, "c1": None})


@pytest.mark.parametrize("text,words", [
    (None, "no node voltages"),
    ("", r"no node voltages of the reference \(0 rows\)"),
    (" time v(q)\n 0 1\n 1e-9 garbled\n", ":3: not time and 1 node voltages: '1e-9 garbled'"),
    (" time v(q)\n 0 1 2\n 1e-9 1 2\n", ":2: not time and 1 node"),
    (" time v(q)\n 0 1\n 1e-9 nan\n", ":3: not time and 1 node"),
    (" time v(q)\n 1e-9 1\n 0 1\n", ":3: the time does not increase"),
    (" time v(q)\n 0 1\n", r"\(1 rows\)")])
def test_reference_file_missing_or_garbled_fails_naming_it(tmp_path, text, words):
    path = tmp_path / "reference.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sb.BenchError, match=words):
        timing.Reference.read(path, 1, [(0, 0)], [(0, 0)], 0.5, 0.4)


def test_reference_that_ends_early_fails(tmp_path):
    path = tmp_path / "reference.txt"
    path.write_text(" time v(q)\n 0 1\n 1e-9 1\n")
    assert timing.Reference.read(path, 1, [(0, 0)], [(0, 0)], 1.0, 0.4).t[-1] == pytest.approx(1)
    with pytest.raises(sb.BenchError, match="the reference ends at 1 ns, before 1.5"):
        timing.Reference.read(path, 1, [(0, 0)], [(0, 0)], 1.5, 0.4)
    # a restarted reference's times are from its restart time
    assert timing.Reference.read(path, 1, [(0, 0)], [(0, 0)], 1.5, 0.4, t0=0.5).t[-1] == \
        pytest.approx(1.5)


def test_restart_refuses_a_reference_that_parts_before_its_check():
    ref = ref_of(CLK, [(0, 0)], 6.0)
    with pytest.raises(sb.BenchError, match="parts from the run"):
        timing.restart(Holder(), 1.8, ref, 3.95, CLK, point_d(4.0), 8.0, 0.01, [])


# ---------------------------------------------------------------- runs that end badly

class Ending:
    """Stands in for a Session whose transients fail with ngspice's "timestep too small"
    at the time given (ns), once."""
    log = Path("fake.log")

    def __init__(self, at):
        self.at, self.trans, self.last = at, [], []

    def transient(self, alters, tran, measures):
        self.trans.append(tran)
        if len(self.trans) == 1 and self.at is not None:
            self.last = [f"doAnalyses: TRAN:  Timestep too small; time = {self.at * 1e-9:g}, "
                         "timestep = 4e-24: trouble with node \"vd#branch\""]
            raise sb.BenchError("ngspice in x: 'timestep too small' (see x)")
        return {"p": 1}


def test_run_again_half_a_step_further_when_it_fails_past_tstop():
    s = Ending(at=5.0)
    assert timing.run(s, [], 4.99, 0.002, []) == {"p": 1}
    assert s.trans == ["tran 0.0020n 4.9940n 0 0.0020n", "tran 0.0020n 4.99500n 0 0.0020n"]


def test_run_fails_when_it_stops_before_tstop():
    with pytest.raises(sb.BenchError, match="timestep too small"):
        timing.run(Ending(at=4.9), [], 4.99, 0.002, [])


# ---------------------------------------------------------------- the session's states

def test_states_deck_lines():
    deck = "* t\nV1 a 0 1\nR1 a b 1k\n.end\n"
    out = with_states(deck, ["b", "xdut.n#1"])
    assert out.endswith(".param icv0=0\n.ic v(b)={icv0}\n.param icv1=0\n"
                        ".ic v(xdut.n#1)={icv1}\n.end\n")
    with pytest.raises(sb.BenchError, match="must end with .end"):
        with_states("* t\nV1 a 0 1\n", ["b"])


def test_read_prints_fails_naming_a_missing_node():
    out = ["v(q) = 1.000000000000000e+00", "v(xdut.a#) = 5.0e-01"]
    assert read_prints(out, ["q", "xdut.a#"], "x.log") == (1.0, 0.5)
    with pytest.raises(sb.BenchError, match=r"x.log: no value printed for v\(b\)"):
        read_prints(out, ["q", "b"], "x.log")


def bench_of(pex, tmp_path, corner="tt"):
    kitcells = netlists.write_kit_subckts(["sky130_fd_sc_hd__inv_1"], tmp_path / "kitcells.spice")
    return constraints.deck(pex, CELL, kitcells, corner)


def test_states_cover_every_free_node(pex, tmp_path):
    """The session holds every node voltage ngspice lists but the sources' and the
    devices' own: a transient's vectors are the nodes, the four source nodes and m.*."""
    with Session(tmp_path / "s", bench_of(pex, tmp_path), states=True) as s:
        out = s.send(["tran 1p 2p", "display", "destroy all"])
    names = {line.split(":")[0].strip() for line in out if ": voltage," in line}
    assert set(s.nodes) == {n for n in names if not n.startswith("m.")} - {"clk", "d", "vdut", "vsh"}
    assert "q" in s.nodes and any(n.startswith("xdut.") for n in s.nodes)


def setup_pair(s, vdd, tl, x, refs):
    full = timing.point(s, vdd, tl, "setup", "fall", x)[0]
    again = timing.point(s, vdd, tl, "setup", "fall", x, refs=refs)[0]
    return full, again


def test_a_restart_meets_the_run_from_the_beginning(pex, tmp_path):
    """Setup points a little above the push-out edge, on the signed-off flip-flop at tt:
    the restarted transient's Clk-to-Q and offset against the run from the beginning. A
    point whose D edge comes too soon after the loading pulse for a settled restart runs
    from the beginning."""
    vdd = sb.CORNERS["tt"][1]
    with Session(tmp_path / "s", bench_of(pex, tmp_path), states=True) as s:
        stable = constraints.row_probes(s, vdd, 0.01, 0.01)
        tl = timing.Timeline(max(stable.values()), bench.full_ramp(0.01), bench.full_ramp(0.01))
        refs = [timing.row_reference(s, vdd, tl, e, tl.t_cap) for e in timing.EDGES]
        for x in (0.3, 0.4):
            full, again = setup_pair(s, vdd, tl, x, refs)
            assert timing.latest(refs, *timing.waves("setup", "fall", x, tl))[0] is refs[1]
            assert again.captured and full.captured
            assert again.offset == pytest.approx(full.offset, abs=2e-5)
            assert again.clk_q == pytest.approx(full.clk_q, abs=2e-4)
        assert timing.latest(refs, *timing.waves("setup", "fall", 0.6, tl)) == (None, None)


# ---------------------------------------------------------------- planted faults

PATCHES = REPO / "tests/patches"


def patched_copy(tmp_path, patch):
    """A copy of the repository (its sources) with a patch applied (a deliberate test
    bug), for a subprocess to import."""
    root = tmp_path / "copy"
    shutil.copytree(REPO, root, ignore=shutil.ignore_patterns(
        "build", ".git", ".venv", "__pycache__", "*.gds", "*.mag"))
    subprocess.run(["patch", "-p1", "-i", str(PATCHES / patch)], cwd=root, check=True,
                   capture_output=True)
    return root


ONE_POINT = """
import sys
from harness import constraints
from signoff import spicebench as sb
try:
    constraints.characterize(sys.argv[1], sys.argv[2], "tt", sys.argv[3],
                             clk_slews=(0.01,), d_slews=(0.01,))
except sb.BenchError as e:
    print("BenchError:", e)
    sys.exit(1)
print("no error")
"""


@pytest.mark.parametrize("patch,words", [
    ("restart_state_on_the_wrong_nodes.patch", "mV off the reference"),
    ("restart_from_a_reference_past_its_parting.patch", "mV off the reference"),
    ("restart_from_the_other_edges_reference.patch", "parts from the run")])
def test_planted_restart_fault_is_caught(pex, tmp_path, patch, words):
    """One table point of the flip-flop at tt with a patched copy of the benches: the
    check of the restarted transients (or the guard on the reference's waves) fails."""
    root = patched_copy(tmp_path, patch)
    (tmp_path / "one.py").write_text(ONE_POINT)
    p = subprocess.run([sys.executable, str(tmp_path / "one.py"), str(pex), CELL,
                        str(tmp_path / "run")], cwd=root, env={"PYTHONPATH": str(root),
                                                               "PATH": "/usr/local/bin:/usr/bin:/bin"},
                       capture_output=True, text=True)
    assert p.returncode == 1, p.stdout + p.stderr
    assert words in p.stdout


# ---------------------------------------------------------------- the model section

# ---------------------------------------------------------------- how far entries moved

LIB = """library (x) {
  default_operating_conditions : "tt_025C_1v80";
  cell (c) {
    area : 10.0;
    pin (A) { capacitance : %(cap)s; }
    pin (Q) {
      timing () {
        related_pin : "A";
        cell_rise (t) { index_1 ("0.1, 0.2"); values ("%(d0)s, 0.0300"); }
      }
    }
  }
}
"""


def lib_file(tmp_path, name, cap="0.00200", d0="0.0200"):
    path = tmp_path / f"{name}.lib"
    path.write_text(LIB % {"cap": cap, "d0": d0})
    return path


def moves(tmp_path, **new):
    return lib_moves.moves(libread.load(lib_file(tmp_path, "a")),
                           libread.load(lib_file(tmp_path, "b", **new)), "c")


@pytest.mark.parametrize("side,ok", [(-1, True), (+1, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_moves_use_the_regeneration_rule(tmp_path, side, ok, sign):
    """A timed entry 0.5 ps (its 1 % is less) and an untimed one 1 % from the committed,
    just inside and just past, either way: the use of the rule is 1 at the limit."""
    d = 0.02 + sign * (0.0005 + side * 1e-7)           # 1 % of 0.02 ns: 0.2 ps
    t = moves(tmp_path, d0=f"{d:.8f}")
    assert (t["cell_rise"]["use"] <= 1) is ok
    cap = 0.002 / (1 - sign * 0.01 * (1 + side * 1e-4))      # committed within 1 % of new
    t = moves(tmp_path, cap=f"{cap:.10f}")
    assert (t["pin capacitance"]["use"] <= 1) is ok


def test_moves_report_every_type_and_its_largest(tmp_path):
    t = moves(tmp_path, d0="0.0203")
    assert set(t) == {"area", "pin capacitance", "cell_rise"}
    assert t["cell_rise"]["n"] == 2 and t["cell_rise"]["abs"] == pytest.approx(0.0003)
    assert t["area"]["use"] == 0 and "0.02 -> 0.0203" in t["cell_rise"]["where"]


def test_moves_cli_exit_codes(tmp_path):
    a = lib_file(tmp_path, "a")
    run = lambda b: subprocess.run([sys.executable, "-m", "views.lib_moves", str(a), str(b),
                                    "--cell", "c"], cwd=REPO, capture_output=True, text=True)
    assert run(lib_file(tmp_path, "same")).returncode == 0
    assert run(lib_file(tmp_path, "off", d0="0.0210")).returncode == 1
    missing = run(tmp_path / "none.lib")
    assert missing.returncode == 2 and "no such Liberty file" in missing.stderr


# ---------------------------------------------------------------- the speed report

def speed_folder(tmp_path, name, cpu, d0):
    """A folder as bench.liberty_speed run leaves it: one cell, three corners."""
    from common.kit import LIB_CORNERS
    root = tmp_path / name
    (root / "c").mkdir(parents=True)
    (root / "commit.txt").write_text(f"{name}\n")
    (root / "c" / "stage_times.txt").write_text(f"compile 0.1 0.1\nliberty 50 {cpu}\n")
    for corner in LIB_CORNERS:
        (root / "c" / f"liberty_{corner}").mkdir()
        data = {"char": {"cpu_seconds": cpu / 10},
                "constraints": {"cpu_seconds": cpu / 2, "transients": 400},
                "pulse_width": {"cpu_seconds": cpu / 5, "transients": 60}}
        (root / "c" / f"liberty_{corner}" / "data.json").write_text(json.dumps(data))
        (root / "c" / f"c__{LIB_CORNERS[corner]}.lib").write_text(LIB % {"cap": "0.00200", "d0": d0})
    return root


def test_speed_report_gives_each_part_and_entry_type(tmp_path):
    from bench import liberty_speed
    before = speed_folder(tmp_path, "aaaaaaa", 300.0, "0.0200")
    after = speed_folder(tmp_path, "bbbbbbb", 140.0, "0.0203")
    text = liberty_speed.report([before], [after], ["c"], "cmd")
    assert "at aaaaaaa and at bbbbbbb" in text and "Made by `cmd`" in text
    assert "(not recorded; not recorded)" in text     # folders of runs before cores.txt
    (before / "cores.txt").write_text("0,1\n")
    (after / "cores.txt").write_text("4,5\n")
    assert "(cores 0,1; cores 4,5)" in liberty_speed.report([before], [after], ["c"], "cmd")
    assert "| c | tt | 30.0 -> 14.0 | 150.0 (400) -> 70.0 (400) | 60.0 (60) -> 28.0 (60) |" in text
    assert "| c | 300.0 | 140.0 | 0.47 | met |" in text
    assert "| cell_rise | 6 | 0.0003 |" in text and "Entries off: none." in text
    off = speed_folder(tmp_path, "ccccccc", 160.0, "0.0210")
    text = liberty_speed.report([before], [off], ["c"], "cmd")
    assert "not met (160 s)" in text and "Entries off: cell_rise." in text


@pytest.mark.parametrize("order", [0, 1])
def test_speed_report_takes_the_least_of_several_runs_in_either_order(tmp_path, order):
    from bench import liberty_speed
    before = speed_folder(tmp_path, "aaaaaaa", 300.0, "0.0200")
    runs = [speed_folder(tmp_path / "1", "bbbbbbb", 170.0, "0.0203"),
            speed_folder(tmp_path / "2", "bbbbbbb", 140.0, "0.0203")]
    text = liberty_speed.report([before], runs[::-1] if order else runs, ["c"], "cmd")
    assert "| c | tt | 30.0 -> 14.0 | 150.0 (400) -> 70.0 (400) |" in text
    each = "(140.0, 170.0)" if order else "(170.0, 140.0)"
    assert f"| c | 300.0 | 140.0 {each} | 0.47 | met |" in text
    other = speed_folder(tmp_path / "3", "ddddddd", 100.0, "0.0203")
    with pytest.raises(ValueError, match="runs of ddddddd"):
        liberty_speed.report([before], [runs[0], other], ["c"], "cmd")
