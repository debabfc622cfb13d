"""The handshake harness (harness/handshake.py) on ec_c2_1 and ec_c2a_1: its
summaries and gates on made-up figures (just inside and just past each limit, at tt
and ss), missing or garbled measures and result files, one corner failing while the
other passes, bad input, and the real cells' extractions at tt and ss, with an independent
transient of its own per edge, a netlist with a cut gate, and the committed
report against a fresh run."""
import json
import os
import re
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

import background
from common import description, kit
from common.paths import REPO
from harness import handshake as hs
from harness import hs_bench as hb
from harness import hs_report, power, report
from harness.session import Session
from signoff import spicebench as sb
from conftest import one_clear_line

CASES = REPO / "tests/cases"
CELLS = ("ec_c2_1", "ec_c2a_1")
CORNERS = ("tt", "ss")
EPS = 1e-6


def desc(cell):
    return description.of_cell(cell)


def spec_of(d):
    return hb.Spec(tuple(d.inputs), tuple(d.outputs))


# ---------------------------------------------------------------- grid and logic

def test_grid_is_fixed_symmetric_and_holds_zero():
    g = hs.grid()
    assert len(g) == 29 and 0.0 in g and g == sorted(-x for x in g)
    assert g[0] == -0.5 and g[-1] == 0.5


@pytest.mark.parametrize("cell,old,new,order,want", [
    ("ec_c2_1", 0, 1, ("A", "B"), [(0,), (0,), (1,)]),     # the later input moves Y
    ("ec_c2_1", 1, 0, ("B", "A"), [(1,), (1,), (0,)]),
    ("ec_c2a_1", 0, 1, ("B", "A"), [(0,), (0,), (1,)]),
    ("ec_c2a_1", 1, 0, ("A", "B"), [(1,), (0,), (0,)]),    # A alone moves Y down
    ("ec_c2a_1", 1, 0, ("B", "A"), [(1,), (1,), (0,)]),    # B alone does not
])
def test_which_input_moves_the_output(cell, old, new, order, want):
    assert hs.after_each(desc(cell), old, new, order) == want


def test_plans_refuse_what_they_do_not_know():
    with pytest.raises(hs.HarnessError, match="has 3 inputs"):
        hs.plan_of(description.load(CASES / "handshake_three_inputs.toml", "ec_c3"))
    with pytest.raises(hs.HarnessError, match="flip-flop cell"):
        hs.plan_of(desc("ec_dff_c2mos_1"))


@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("pattern", list(power.PATTERNS))
def test_pattern_cycles_and_expected_outputs(cell, pattern):
    """A cycle's bit is the level both inputs take; for both cells Y then equals it."""
    d = desc(cell)
    bits = power.bits_of(power.PATTERNS[pattern])
    start, moves, pts = hs.pattern_waves(spec_of(d), hs.HANDSHAKE, bits, power.PERIOD)
    assert start == (bits[0], bits[0])
    want = hs.expected_outputs(d, start, moves, len(bits), power.PERIOD)
    assert want == [(b,) for b in bits]
    # each input moves once per changed bit, A a quarter period in, B LAG later
    changes = sum(a != b for a, b in zip(bits, bits[1:]))
    assert len(pts["A"]) == len(pts["B"]) == 1 + 2 * changes
    t0, t1 = power.window(power.PERIOD)
    assert t1 - t0 == 16 * power.PERIOD


# ---------------------------------------------------------------- least, greatest, ends, delay

def points(delays):
    """Sweep points at offsets -n..n ns (the grid's order) with these delays of Y."""
    n = len(delays) // 2
    return [{"x": (k - n) / 10, "offset": (k - n) / 10 + 0.001,
             "outputs": {"Y": {"trigger": "A" if k < n else "B", "delay": d, "slew": 0.05}}}
            for k, d in enumerate(delays)]


@pytest.mark.parametrize("order", ["as swept", "reversed"])
def test_least_and_greatest_are_not_swapped(order):
    delays = [0.30, 0.30, 0.31, 0.36, 0.25, 0.28, 0.29, 0.29]
    pts = points(delays)
    s = hs.summary(pts if order == "as swept" else pts[::-1], "Y")
    assert s["least"]["delay"] == 0.25 and s["least"]["offset"] == pytest.approx(0.001)
    assert s["greatest"]["delay"] == 0.36 and s["greatest"]["offset"] == pytest.approx(-0.099)
    assert s["spread"] == pytest.approx(0.11)
    assert s["ends"]["B first"]["delay"] == 0.30 and s["ends"]["B first"]["offset"] < 0
    assert s["ends"]["A first"]["delay"] == 0.29 and s["ends"]["A first"]["offset"] > 0
    assert s["ends"]["B first"]["trigger"] == "A" and s["ends"]["A first"]["trigger"] == "B"


@pytest.mark.parametrize("larger", ["rise B first", "fall A first"])
def test_cell_delay_is_the_largest_settled_delay(larger):
    """Not the least, and not the greatest over the sweep (that is near zero offset)."""
    rise, fall = [0.30, 0.30, 0.40, 0.29, 0.29], [0.20, 0.20, 0.45, 0.21, 0.21]
    if larger == "rise B first":
        rise[:2] = [0.33, 0.33]
    else:
        fall[-2:] = [0.35, 0.35]
    sweeps = {n: {"summary": {"Y": hs.summary(points(d), "Y")}} for n, d in
              (("rise", rise), ("fall", fall))}
    assert hs.cell_delay(sweeps) == (0.33 if larger == "rise B first" else 0.35)


@pytest.mark.parametrize("end", ["B first", "A first"])
@pytest.mark.parametrize("side", [+1, -1])
def test_settled_end_gate(end, side):
    """The two outermost points of each end within SETTLED_REL of the outermost."""
    for margin, ok in ((-EPS, True), (+EPS, False)):
        delays = [0.3] * 6
        i, j = (0, 1) if end == "B first" else (-1, -2)
        delays[j] = delays[i] * (1 + side * (hs.SETTLED_REL + margin))
        if ok:
            hs.summary(points(delays), "Y")
        else:
            with pytest.raises(hs.HarnessError, match=f"end \\({end}\\) is not settled"):
                hs.summary(points(delays), "Y")


def test_too_few_points_have_no_summary():
    pts = points([0.3] * 6)
    for p in pts[3:]:
        p["outputs"] = {}
    with pytest.raises(hs.HarnessError, match="Y moved at 3 points of the sweep"):
        hs.summary(pts, "Y")


def sweeps_of(rise, fall):
    return {n: {"old": o, "new": 1 - o, "summary": {"Y": hs.summary(points(d), "Y")}}
            for n, o, d in (("rise", 0, rise), ("fall", 1, fall))}


@pytest.mark.parametrize("larger", ["rise B first", "fall A first"])
def test_report_names_the_source_of_the_cell_delay(larger):
    """The report's delay source is the largest settled end, the one cell_delay takes,
    whichever sweep and end it is on."""
    rise, fall = [0.30, 0.30, 0.40, 0.29, 0.29], [0.20, 0.20, 0.45, 0.21, 0.21]
    if larger == "rise B first":
        rise[:2] = [0.33, 0.33]
    else:
        fall[-2:] = [0.35, 0.35]
    r = {"sweeps": sweeps_of(rise, fall)}
    name, o, end, trig, d = hs_report.delay_source(r)
    assert (name, end) == tuple(larger.split(" ", 1)) and d == hs.cell_delay(r["sweeps"])


@pytest.mark.parametrize("larger", ["B first", "A first"])
def test_report_spread_is_against_the_larger_settled_end(larger):
    """The spread's percentage divides by the larger of the two settled ends."""
    delays = [0.30, 0.30, 0.36, 0.25, 0.20, 0.20]
    if larger == "A first":
        delays = delays[::-1]
    sw = {"summary": {"Y": hs.summary(points(delays), "Y")}}
    assert hs_report._pct({"sweeps": {"rise": sw}}, "rise", "Y") == f"{100 * 0.16 / 0.30:.1f} %"


# ---------------------------------------------------------------- the bench's checks, on a made-up session

class FakeSession:
    """Answers each measure from values(name) (None: a failed measure; a name
    values() does not know is left out, as ngspice output the harness cannot parse)."""

    def __init__(self, values):
        self.values, self.log, self.transients = values, SimpleNamespace(name="fake.log"), 0

    def transient(self, alters, tran, measures):
        self.transients += 1
        out = {}
        for m in measures:
            if m.startswith("meas tran "):
                name = m.split()[2]
                v = self.values(name)
                if v != "unparsed":
                    out[name] = v
        return out


def pattern_values(cell, pattern, vdd=1.8, y=None, drop=None):
    """Measures of a good run of pattern; y(k, want) may change Y's sample in cycle k."""
    d = desc(cell)
    bits = power.bits_of(power.PATTERNS[pattern])
    start, moves, _ = hs.pattern_waves(spec_of(d), hs.HANDSHAKE, bits, power.PERIOD)
    want = hs.expected_outputs(d, start, moves, len(bits), power.PERIOD)

    def values(name):
        if name == drop:
            return "unparsed"
        m = re.fullmatch(r"s_y_(\d+)", name)
        if m:
            k = int(m.group(1))
            v = want[k][0] * vdd
            return y(k, v) if y else v
        return -1e-15 if name.startswith("q_") else 1e-16
    return values


VDD = {"tt": 1.8, "ss": 1.6}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", ["high", "low"])
def test_pattern_output_check_limit(corner, side):
    """Y within 10 % of VDD of the description's level passes; just past fails."""
    d = desc("ec_c2_1")
    vdd = VDD[corner]
    for margin, ok in ((-EPS, True), (+EPS, False)):
        shift = (0.1 + margin) * vdd
        y = lambda k, v: (v + shift if v == 0 else v - shift) if k == 5 else v
        if side == "low":   # a 0 pulled below ground, a 1 above the rail
            y = lambda k, v: (v - shift if v == 0 else v + shift) if k == 5 else v
        s = FakeSession(pattern_values("ec_c2_1", "alternating", vdd, y))
        if ok:
            hs.run_pattern(s, vdd, spec_of(d), d, hs.HANDSHAKE, power.PATTERNS["alternating"])
        else:
            with pytest.raises(sb.BenchError, match=r"Y is not the description's value in cycles \[5\]"):
                hs.run_pattern(s, vdd, spec_of(d), d, hs.HANDSHAKE, power.PATTERNS["alternating"])


@pytest.mark.parametrize("drop", ["q_vdut", "q_vdrv_b", "load_y", "s_y_7"])
def test_pattern_unparsed_measure_fails(drop):
    d = desc("ec_c2_1")
    s = FakeSession(pattern_values("ec_c2_1", "pseudorandom", drop=drop))
    with pytest.raises(sb.BenchError, match=f"ngspice gave no value for {drop} ") as e:
        hs.run_pattern(s, 1.8, spec_of(d), d, hs.HANDSHAKE, power.PATTERNS["pseudorandom"])
    assert len(str(e.value).splitlines()) == 1


def sweep_values(sw, x, vdd=1.8, **change):
    """Measures of one good sweep point of ec_c2_1 (Y moves 150 ps after the later
    input); change= replaces any of them ('unparsed': left out)."""
    ta, tb = (t * 1e-9 + 0.03e-9 for t in hs.source_times(x))
    v = {"t_a": ta, "t_b": tb, "t_y": max(ta, tb) + 0.15e-9, "back_y": None,
         "pre_y": sw.old * vdd, "end_y": sw.new * vdd, "sl_a": 3e-11, "sl_b": 3e-11,
         "sl_y": 5e-11}
    v.update(change)
    return lambda name: v[name]


RISE, FALL = hs.HANDSHAKE.sweeps


@pytest.mark.parametrize("sw", [RISE, FALL], ids=["rise", "fall"])
def test_sweep_point_delay_from_the_later_input(sw):
    d = desc("ec_c2_1")
    for x, later in ((-0.1, "A"), (0.1, "B")):
        p = hs.sweep_point(FakeSession(sweep_values(sw, x)), 1.8, spec_of(d), d, sw, x)
        assert p["outputs"]["Y"]["trigger"] == later
        assert p["outputs"]["Y"]["delay"] == pytest.approx(0.15)
        assert p["offset"] == pytest.approx(x)


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("sw", [RISE, FALL], ids=["rise", "fall"])
@pytest.mark.parametrize("which", ["end_y", "pre_y"])
def test_sweep_point_level_checks(corner, sw, which):
    """Y at the end (the new level) and just before the later input (the old level),
    each within 10 % of VDD: just inside passes, just past fails."""
    d, vdd = desc("ec_c2_1"), VDD[corner]
    level = (sw.new if which == "end_y" else sw.old) * vdd
    words = "Y ends at" if which == "end_y" else "Y moved on the first input alone"
    for margin, ok in ((-EPS, True), (+EPS, False)):
        bad = level + (0.1 + margin) * vdd * (1 if level == 0 else -1)
        s = FakeSession(sweep_values(sw, 0.2, vdd, **{which: bad}))
        if ok:
            hs.sweep_point(s, vdd, spec_of(d), d, sw, 0.2)
        else:
            with pytest.raises(sb.BenchError, match=words):
                hs.sweep_point(s, vdd, spec_of(d), d, sw, 0.2)


def test_sweep_point_output_crossing_both_ways_fails():
    d = desc("ec_c2_1")
    s = FakeSession(sweep_values(RISE, 0.2, back_y=1e-9))
    with pytest.raises(sb.BenchError, match="crossed 50 % both ways"):
        hs.sweep_point(s, 1.8, spec_of(d), d, RISE, 0.2)


@pytest.mark.parametrize("drop", ["t_a", "t_b", "t_y", "pre_y", "end_y"])
@pytest.mark.parametrize("how", ["unparsed", None], ids=["unparsed", "failed"])
def test_sweep_point_missing_measure_fails(drop, how):
    d = desc("ec_c2_1")
    s = FakeSession(sweep_values(RISE, 0.2, **{drop: how}))
    with pytest.raises(sb.BenchError, match=f"ngspice gave no value for {drop} ") as e:
        hs.sweep_point(s, 1.8, spec_of(d), d, RISE, 0.2)
    assert len(str(e.value).splitlines()) == 1


# ---------------------------------------------------------------- bad input, one line

def cli(args, build, **env):
    e = dict(os.environ, EC_BUILD=str(build), **env)
    return subprocess.run([sys.executable, "-m", "harness.handshake", *map(str, args)],
                          cwd=REPO, env=e, capture_output=True, text=True)


def no_results(build):
    return [p for p in build.rglob("*") if p.suffix in (".json", ".png", ".tmp", ".md")]


@pytest.mark.parametrize("args,words", [
    (["ec_c2_1", "--corners", "tt,xx"], ["harness: unknown corner xx"]),
    (["ec_nosuch_1"], ["harness: unknown cell ec_nosuch_1"]),
    (["ec_c2_1", "--netlist", "/nonexistent/ec_c2_1.spice"], ["harness: no netlist /nonexistent"]),
    (["ec_c2_1", "--corners", "tt"], ["harness: no netlist", "sign the cell off first"]),
    (["ec_c2_1", "--netlist", CASES / "handshake_no_pin_b.spice", "--corners", "tt"],
     ["handshake_no_pin_b.spice", "has no pin B"]),
    (["ec_c2_1", "--description", CASES / "handshake_three_inputs.toml", "--corners", "tt"],
     ["harness: ec_c2_1 has 3 inputs (A B C)"]),
    (["ec_dff_c2mos_1", "--corners", "tt"], ["harness: ec_dff_c2mos_1 is a flip-flop cell"]),
], ids=["unknown corner", "unknown cell", "no such netlist", "not signed off", "no pin B",
        "three inputs", "a flip-flop"])
def test_bad_input_one_line_no_result(tmp_path, args, words):
    r = cli(args, tmp_path / "build")
    one_clear_line(r, 2, *words)
    assert not no_results(tmp_path / "build")


@pytest.mark.parametrize("env", [{"PDK_ROOT": "/nonexistent"}, {"PDK": "nokit"}],
                         ids=["missing kit", "unknown kit"])
def test_nokit(tmp_path, env):
    r = cli(["ec_c2_1", "--corners", "tt"], tmp_path / "build", **env)
    one_clear_line(r, 3, "nokit")
    assert not no_results(tmp_path / "build")


@pytest.mark.parametrize("text,words", [("", ":1: not JSON"), ('{"cell": "ec_c2_1", "corn', ":1: not JSON"),
                                        ('{"cell": "ec_c2_1"}', ": no corner")],
                         ids=["empty", "truncated", "no corner"])
def test_report_refuses_a_garbled_result(tmp_path, text, words):
    """Deliberate test bug: a result file emptied, cut short or without its corner: the
    report is not written, and the error names the file."""
    path = hs.result_path("ec_c2_1", "tt", tmp_path)
    path.parent.mkdir(parents=True)
    path.write_text(text)
    with pytest.raises(hs.HarnessError, match=re.escape(str(path)) + words):
        hs_report.write(tmp_path, tmp_path / "report.md")
    assert not (tmp_path / "report.md").exists()


@pytest.mark.parametrize("failing", CORNERS)
def test_one_corner_failing_fails_the_run(tmp_path, monkeypatch, failing):
    """Corners tt and ss, one whose bench fails while the other passes: the run fails
    naming that corner and writes no result, not even the passing corner's. (The
    sessions are replaced by made-up outcomes.)"""
    def characterize(path, d, corner, folder, spec, plan):
        if corner == failing:
            raise sb.BenchError(f"{corner}: rise sweep, offset 0 ps: Y ends at 0.900 V, not 1")
        return {"cell": d.name, "corner": corner}
    monkeypatch.setattr(hs, "characterize", characterize)
    with pytest.raises(sb.BenchError, match=f"^{failing}: rise sweep"):
        hs.run_cell("ec_c2_1", list(CORNERS), netlist=CASES / "ec_c2_1_standin.spice",
                    root=tmp_path)
    assert not [p for p in tmp_path.rglob("*") if p.is_file()]


# ---------------------------------------------------------------- the real cells, tt and ss

@background.fixture(needs=[(c, "extract") for c in CELLS])
def real_runs(folder):
    """The harness on each cell's extraction at tt and ss (one session per corner, two at
    a time) into a folder of its own, in the background as soon as the extractions exist
    (tests/background.py)."""
    out = {}
    for cell in CELLS:
        for r in hs.run_cell(cell, list(CORNERS), root=folder):
            out[(cell, r["corner"])] = r
    return folder, out


@pytest.fixture(scope="module")
def real(real_runs):
    """real_runs, both cells signed off."""
    from conftest import signoff_of   # the instance pytest loaded: one sign-off per session
    for cell in CELLS:
        signoff_of(cell)
    return real_runs


def test_runs_write_their_results(real):
    root, res = real
    for (cell, corner), r in res.items():
        p = hs.result_path(cell, corner, root)
        assert json.loads(p.read_text())["delay_ns"] == r["delay_ns"]
        assert p.with_suffix(".png").stat().st_size > 10000
        assert r["transients"] == 2 * len(hs.grid()) + len(power.PATTERNS)
        assert not list(root.rglob("*.tmp*"))


def test_figures_are_sane(real):
    _, res = real
    for cell in CELLS:
        for corner in CORNERS:
            r = res[(cell, corner)]
            assert 0.05 < r["delay_ns"] < 1.0, r["delay_ns"]
            for s in r["sweeps"].values():
                assert len(s["points"]) == len(hs.grid())
                assert all("Y" in p["outputs"] for p in s["points"])
            p = {k: v["power_uW"] for k, v in r["power"].items()}
            # the alternating pattern moves both inputs every cycle, the pseudorandom one
            # every other cycle on average; all ones and all zeros move nothing
            assert p["alternating"]["total"] > 1.5 * p["pseudorandom"]["total"] > 0
            for still in ("all ones", "all zeros"):
                assert abs(p[still]["total"]) < 1e-3 * p["alternating"]["total"]
            for k, v in r["power"].items():
                assert v["pdp_fJ"] == pytest.approx(v["power_uW"]["total"] * r["delay_ns"])
        # ss (1.60 V, 100 C) is slower than tt
        assert res[(cell, "ss")]["delay_ns"] > 1.3 * res[(cell, "tt")]["delay_ns"]


# A pattern that moves no input leaves the cell in one state: its power is that
# state's leakage, which the committed Liberty file holds (measured by views/liberty.py
# on a bench of its own, in nW).
STILL = {"all ones": "A&B&Y", "all zeros": "!A&!B&!Y"}
LEAK_REL = 0.05


def leak_agrees(measured_uw, liberty_nw):
    return abs(measured_uw * 1e3 - liberty_nw) <= LEAK_REL * abs(liberty_nw)


def test_leakage_agreement_limit():
    for side in (+1, -1):
        assert leak_agrees(8.0 * (1 + side * (LEAK_REL - EPS)) * 1e-3, 8.0)
        assert not leak_agrees(8.0 * (1 + side * (LEAK_REL + EPS)) * 1e-3, 8.0)


def test_still_patterns_draw_the_liberty_leakage(real):
    """Internal power (the DUT's supply less its load's) of all ones and all zeros
    against the committed Liberty's leakage_power of that state, within 5 %."""
    from common.paths import library_lib
    from views import libread
    _, res = real
    for corner in CORNERS:
        lib = libread.load(library_lib(corner))
        for cell in CELLS:
            c = libread.cell(lib, cell)
            leak = {libread.attr(g, "when"): libread.num(g, "value")
                    for g in libread.groups(c, "leakage_power")}
            for pattern, when in STILL.items():
                got = res[(cell, corner)]["power"][pattern]["power_uW"]
                assert leak_agrees(got["internal"], leak[when]), (cell, corner, pattern,
                                                                  got, leak[when])
                assert abs(got["total"] - got["internal"]) < 1e-3 * got["internal"]


def test_c2a_falling_y_follows_a_alone(real):
    """ec_c2a_1's falling-edge claim: at every offset Y falls on A's fall (B first by
    500 ps down to B 500 ps after), and the spread of the delay from A that the
    committed report states is the one measured."""
    _, res = real
    committed = hs_report.PATH.read_text()
    sec = committed[committed.index("## ec_c2a_1"):]
    for corner in CORNERS:
        s = res[("ec_c2a_1", corner)]["sweeps"]["fall"]
        assert {p["outputs"]["Y"]["trigger"] for p in s["points"]} == {"A"}
        spread = s["summary"]["Y"]["spread"]
        ds = [p["outputs"]["Y"]["delay"] for p in s["points"]]
        assert spread == pytest.approx(max(ds) - min(ds))
        row = next(l for l in sec.splitlines() if l.startswith(f"| {corner} | Y fall |"))
        stated = float(row.split("|")[11])
        assert stated == pytest.approx(spread * 1e3, abs=max(0.2, 0.01 * spread * 1e3)), row
    assert "Y fall: at every point of the sweep, at every corner, Y moves on A, " \
           "whichever input came first (B alone never moves it)" in sec


def test_committed_report_matches_a_fresh_run(real):
    """Every figure of reports/harness_handshake.md within 1 % or two units of its last
    digit of a fresh run (harness.report.differences); the run lines name other runs."""
    root, _ = real
    strip = lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("Run: "))
    # the header and the C-elements' sections (the report holds ec_mutex_1's too, which
    # tests/test_handshake_mutex.py compares with its own run)
    committed = hs_report.sections(hs_report.PATH.read_text())
    fresh = hs_report.sections(hs_report.text(hs_report.results(root)))
    assert set(fresh) == {"", *CELLS}
    for key in fresh:
        assert key in committed, f"the committed report has no section {key!r}"
        diff = report.differences(strip(committed[key]), strip(fresh[key]))
        assert not diff, (key, diff)


# ---------------------------------------------------------------- an independent transient per edge

# The input that moves Y, from each cell's logic as its description's comment states
# it: a C-element follows the later input; ec_c2a_1's Y falls with A whatever B does.
def mover(cell, edge, first):
    if (cell, edge) == ("ec_c2a_1", "fall"):
        return "a"
    return "b" if first == "a" else "a"


LATE = 0.5   # ns: the later input's source edge after the first's
ENDS = {"a": "A first", "b": "B first"}


def independent_deck(cell, netlist, corner, edge):
    """Its own deck: one supply; two copies of the bench, A first (nodes ..1) and
    B first (..2), each input through two kit inv_1, Y into a kit inv_1 plus 2 fF;
    ngspice writes the waves."""
    section, vdd, temp = sb.CORNERS[corner]
    v0, v1 = (0, vdd) if edge == "rise" else (vdd, 0)
    ports = next(l.split()[2:] for l in netlist.read_text().splitlines()
                 if l.lower().startswith(".subckt " + cell.lower() + " "))
    inv = "sky130_fd_sc_hd__inv_1"   # ports A VGND VNB VPB VPWR Y
    d = [f"* independent check of the handshake harness: {cell} {edge} at {corner}",
         kit.spice_section(section).rstrip("\n"), f".temp {temp}",
         f".include {kit.hd('spice', 'sky130_fd_sc_hd.spice')}", f".include {netlist}",
         f"Vdd vdd 0 {vdd}"]
    for n, first in (("1", "a"), ("2", "b")):
        for pin in "ab":
            t = 0.2 + (0 if pin == first else LATE)
            d += [f"V{pin}{n} s{pin}{n} 0 pwl(0 {v0} {t}n {v0} {t + 0.05}n {v1})",
                  f"X{pin}s{n} s{pin}{n} 0 0 vdd vdd m{pin}{n} {inv}",
                  f"X{pin}d{n} m{pin}{n} 0 0 vdd vdd {pin}{n} {inv}"]
        conn = {"A": f"a{n}", "B": f"b{n}", "Y": f"y{n}", "VPWR": "vdd", "VPB": "vdd",
                "VGND": "0", "VNB": "0"}
        d += [f"XD{n} {' '.join(conn[p.upper()] for p in ports)} {cell}",
              f"XL{n} y{n} 0 0 vdd vdd yl{n} {inv}", f"CL{n} y{n} 0 2f"]
    d += [".control", "tran 1p 3n 0 2p", "wrdata waves.txt v(a1) v(b1) v(y1) v(a2) v(b2) v(y2)",
          ".endc", ".end", ""]
    return "\n".join(d)


def crossing(t, v, level, rising):
    """First time v crosses level in the given direction, linearly interpolated."""
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    idx = [i for i in idx if above[i + 1] == rising]
    assert idx, "no crossing"
    i = idx[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def independent_delays(cell, netlist, corner, edge, folder):
    """{first input: delay (ns) from the input that moves Y to Y}, from one transient."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "check.sp").write_text(independent_deck(cell, netlist, corner, edge))
    p = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True)
    assert p.returncode == 0 and (folder / "waves.txt").exists(), p.stdout[-2000:] + p.stderr
    w = np.loadtxt(folder / "waves.txt")
    t = w[:, 0]
    half, rising = sb.CORNERS[corner][1] / 2, edge == "rise"
    out = {}
    for k, first in enumerate("ab"):
        wave = {"a": w[:, 6 * k + 1], "b": w[:, 6 * k + 3], "y": w[:, 6 * k + 5]}
        t_in = crossing(t, wave[mover(cell, edge, first)], half, rising)
        out[first] = (crossing(t, wave["y"], half, rising) - t_in) * 1e9
    return out


def agrees(measured, reference):
    """Within 10 % or 5 ps (ns), whichever is larger."""
    return abs(measured - reference) <= max(0.10 * abs(reference), 0.005)


def test_agreement_limit():
    for ref in (0.3, 0.02):   # 10 % rules at 300 ps, 5 ps at 20 ps
        tol = max(0.1 * ref, 0.005)
        for side in (+1, -1):
            assert agrees(ref + side * (tol - EPS), ref)
            assert not agrees(ref + side * (tol + EPS), ref)


@pytest.mark.parametrize("cell", CELLS)
def test_settled_delays_agree_with_an_independent_transient(real, cell, tmp_path):
    """The harness's delays at both ends of each sweep (the later input 500 ps after the
    first), the cell's delay among them, against one plain transient per edge and
    corner holding both orders, its waves read and crossed here."""
    _, res = real
    netlist = REPO / "build" / cell / f"{cell}.pex.spice"
    for corner in CORNERS:
        ends = []
        for edge in ("rise", "fall"):
            got = independent_delays(cell, netlist, corner, edge, tmp_path / f"{corner}_{edge}")
            for first, name in ENDS.items():
                end = res[(cell, corner)]["sweeps"][edge]["summary"]["Y"]["ends"][name]
                assert end["trigger"] == mover(cell, edge, first).upper()
                assert agrees(got[first], end["delay"]), (corner, edge, name, got, end)
                ends.append(got[first])
        assert agrees(max(ends), res[(cell, corner)]["delay_ns"])


# ---------------------------------------------------------------- a wrong netlist fails the bench

def cut_gate_copy(cell, folder):
    """Deliberate test bug: a copy of the extraction with the A gate of the nfet stack
    A-B (A's device whose source is VGND and whose drain is an inner node) cut from A,
    so that A no longer pulls the stack down: the gate is
    left on a net of its own, tied to VGND through 1 Gohm so that the DC operating
    point exists (a fully floating gate makes the matrix singular)."""
    lines = (REPO / "build" / cell / f"{cell}.pex.spice").read_text().splitlines()
    hits = [i for i, l in enumerate(lines) if re.match(r"^X\S+ a_\S+ A VGND VNB ", l)]
    assert len(hits) == 1, [lines[i] for i in hits]
    lines[hits[0]] = lines[hits[0]].replace(" A VGND ", " cut_gate VGND ", 1)
    lines.insert(lines.index(".ends"), "Rcut cut_gate VGND 1G")
    path = folder / f"{cell}.spice"
    path.write_text(f"* DELIBERATE TEST BUG (tests/test_handshake.py): {cell} with the gate of "
                    f"one A nfet cut from A\n" + "\n".join(lines) + "\n")
    return path


def test_a_cut_gate_fails_the_bench(real, tmp_path):
    """On the cut copy the sweep stops on Y's level (one line, no result), and the
    pattern check alone catches it too."""
    cut = cut_gate_copy("ec_c2_1", tmp_path)
    r = cli(["ec_c2_1", "--netlist", cut, "--corners", "tt"], tmp_path / "build")
    one_clear_line(r, 2, "harness: rise sweep", "Y ends at")
    assert not no_results(tmp_path / "build")
    d = desc("ec_c2_1")
    spec = spec_of(d)
    from harness import netlists
    kitcells = netlists.write_kit_subckts(spec.kit_cells(), tmp_path / "pat" / "kit.spice")
    with Session(tmp_path / "pat", hb.deck(cut, "ec_c2_1", kitcells, "tt", spec)) as s:
        with pytest.raises(sb.BenchError, match="Y is not the description's value in cycles"):
            hs.run_pattern(s, 1.8, spec, d, hs.HANDSHAKE, power.PATTERNS["alternating"])
