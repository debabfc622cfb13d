"""min_pulse_width of every flip-flop of the library: the sweep (harness/pulse_width.py)
on its own, the Liberty group it writes (views/liberty.py) as OpenSTA reads it
(signoff/sta_read.py), and the independent fixed-pulse bench (signoff/mpw_check.py):
its gates just inside and just past their limits on synthetic figures; on the
extracted netlist the committed files pass at every corner while planted copies fail
at their rows (the width 2x and 0.5x, high and low swapped, the less of the two Q
edges, just past +5 ps and -20 ps on each side, one corner wrong), and a removed or
garbled group fails. The committed files of every corner are read from the sign-off's
cross stage (the session's one run of the bench, every slew); each planted copy runs at
the fastest clock alone, beside the same run on the undamaged file."""
import json
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from liberty.types import EscapedString

import conftest
import libfaults as lf
from common import description
from common.paths import REPO, library_lib, liberty_data
from harness import pulse_width as pw
from signoff import crosscheck, mpw_check, sta_read
from signoff.points import POINTS
from signoff import spicebench as sb
from views import libread, liberty

CELL = "ec_dff_c2mos_1"
DESC = description.of_cell(CELL)
FLIPFLOPS = [c for c in conftest.LIBRARY if description.of_cell(c).kind == "flip-flop"]
CORNERS = ("tt", "ss", "ff")
EDGES = ("rise", "fall")
PULSES = {"high": "rise_constraint", "low": "fall_constraint"}
EPS = 1e-6


def cli(args, tmp_path):
    e = dict(os.environ, EC_BUILD=str(tmp_path / "build"))
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=REPO, env=e,
                          capture_output=True, text=True)


def width_group(lib, cell=CELL):
    c = libread.cell(lib, cell)
    clock = description.of_cell(cell).clock
    return libread.timing(c, clock, clock, "min_pulse_width")


def widths(lib, cell=CELL):
    """{pulse: (index, values)} of a cell's min_pulse_width group."""
    t = width_group(lib, cell)
    out = {}
    for pulse, kind in PULSES.items():
        i1, _, v = libread.lut(t, kind)
        out[pulse] = (i1, v[0])
    return out


# ---------------------------------------------------------------- the committed Liberty

# the CLK index of each flip-flop's tables: the kit's, or up to its description's
# max_clock_transition (ec_dff_ppc603_1: 0.5 ns)
CLK_INDEX = {"ec_dff_ppc603_1": [0.01, 0.25, 0.5]}


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", FLIPFLOPS)
def test_every_flip_flop_has_its_clock_pulse_widths(cell, corner):
    """The kit's form (dfxtp_1's): a min_pulse_width timing group on the clock pin,
    rise_constraint (high) and fall_constraint (low) over the CLK transition at the
    constraint tables' CLK slews (the kit's 0.01, 0.5, 1.5 ns, or up to the cell's
    max_clock_transition), no value below its ramp (a full pulse)."""
    lib = libread.load(library_lib(corner))
    tmpl = libread.one(lib, "lu_table_template", liberty.WIDTH_TEMPLATE)
    assert libread.attr(tmpl, "variable_1") == "related_pin_transition"
    assert libread.num(width_group(lib, cell), "violation_delay_degrade_pct") == 10.0
    for pulse, (i1, v) in widths(lib, cell).items():
        assert i1 == CLK_INDEX.get(cell, [0.01, 0.5, 1.5])
        i, _, _ = libread.lut(libread.timing(libread.cell(lib, cell), "D", "CLK", "setup_rising"),
                              "rise_constraint")
        assert i1 == i
        for slew, w in zip(i1, v):
            assert w >= slew / 0.6 - 5e-8, (pulse, slew, w)    # the file has 7 decimals
            assert w < slew / 0.6 + 1.5, (pulse, slew, w)     # a pulse, not a period


@pytest.mark.parametrize("cell", FLIPFLOPS)
def test_widths_are_slower_at_ss(cell):
    """A swapped corner shows: at the fastest clock the ss widths exceed tt's, tt's ff's."""
    w = {c: widths(libread.load(library_lib(c)), cell) for c in CORNERS}
    for pulse in PULSES:
        assert w["ss"][pulse][1][0] > w["tt"][pulse][1][0] > w["ff"][pulse][1][0], pulse


@pytest.mark.parametrize("corner", CORNERS)
def test_header_states_the_rule(corner):
    head = library_lib(corner).read_text().split("library (", 1)[0]
    assert "min_pulse_width of a flip-flop's clock (harness/pulse_width.py)" in head
    for words in ("within 10 % of its stable value", "the larger over Q rising and Q falling",
                  "rise_constraint: the high pulse", "fall_constraint:\n   the low pulse"):
        assert words in head, words


# ---------------------------------------------------------------- the sweep's parts

@pytest.mark.parametrize("edge", [0.1, 0.1 + 3 * 0.05, 0.1 + 3 * 0.05 + 1e-9, 0.37, 0.6499])
def test_least_width_finds_the_edge_by_counts(edge):
    """A pass edge anywhere on the grid: the passing end of a bracket of step / 2**BISECT
    holding it, in (passing grid point + 1) + BISECT evaluations; at the floor, one."""
    calls = []

    def ok(w):
        calls.append(w)
        return w >= edge
    w, (bad, good) = pw.least_width(ok, 0.1, 0.05)
    assert w == good and ok(good)
    if edge <= 0.1:
        assert bad is None and w == 0.1 and len(calls) == 2
        return
    assert bad < edge <= good and good - bad == pytest.approx(0.05 / 2 ** pw.BISECT)
    k = next(i for i in range(pw.GRID) if 0.1 + i * 0.05 >= edge)
    assert len(calls) - 1 == k + 1 + pw.BISECT


def test_least_width_without_a_passing_point_fails():
    with pytest.raises(pw.PulseError, match="no passing width up to"):
        pw.least_width(lambda w: False, 0.1, 0.05)
    calls = []
    with pytest.raises(pw.PulseError):
        pw.least_width(lambda w: calls.append(w) or False, 0.1, 0.05)
    assert len(calls) == pw.GRID


@pytest.mark.parametrize("a,b", [(0.12, 0.16), (0.16, 0.12)])
def test_worst_is_the_larger_edge_in_both_orders(a, b):
    assert pw.worst({"rise": a, "fall": b}) == 0.16


@pytest.mark.parametrize("margin,ok", [(-EPS, True), (+EPS, False)])
def test_sweep_pass_gate_push_out(margin, ok):
    stable = 0.3
    assert pw.passes({"captured": True, "clk_q": 1.1 * stable + margin}, stable) is ok
    assert pw.passes({"captured": False, "clk_q": stable}, stable) is False


class FakeSession:
    """Stands in for harness/session.Session: returns the measures it is given."""
    log = Path("fake.log")

    def __init__(self, measures):
        self.measures = measures

    def transient(self, alters, tran, measures):
        return dict(self.measures)


def fake_run(vdd=1.8, new=1, **over):
    """pulse_width.run on fake measures: Q at its old level before, crossing at 0.3 ns
    after the capturing edge at 5 ns, at its new rail at the end; over changes them."""
    m = {"tclk": 5e-9, "tq": 5.3e-9, "tback": None, "qpre": (1 - new) * vdd, "qend": new * vdd}
    m.update(over)
    return pw.run(FakeSession(m), vdd, pw.Timeline(0.3, 0.0167), new, 0.5, 0.5)


@pytest.mark.parametrize("new", [1, 0])
def test_sweep_run_reads_capture(new):
    assert fake_run(new=new) == {"w_low": 0.5, "w_high": 0.5, "clk_q": pytest.approx(0.3),
                                 "captured": True}
    assert fake_run(new=new, tback=5.6e-9)["captured"] is False        # Q crossed back
    assert fake_run(new=new, tq=None)["captured"] is False


@pytest.mark.parametrize("new", [1, 0])
@pytest.mark.parametrize("vdd", [1.8, 1.6, 1.95])
@pytest.mark.parametrize("margin,ok", [(-EPS, True), (+EPS, False)])
def test_sweep_run_settled_limit(new, vdd, margin, ok):
    """Q at the end within 10 % of VDD of its new rail: just inside and just past."""
    qend = new * vdd + (-1 if new else 1) * (0.1 * vdd + margin)
    assert fake_run(vdd, new, qend=qend)["captured"] is ok


@pytest.mark.parametrize("over,words", [({"qpre": 0.9}, "is not at D's old level"),
                                        ({"qpre": None}, "is not at D's old level"),
                                        ({"tclk": None}, "no capturing clock edge"),
                                        ({"qend": None}, "no final Q level")])
def test_sweep_run_without_its_measures_fails(over, words):
    with pytest.raises(pw.PulseError, match=words):
        fake_run(**over)


def crossing_times(points, level=0.5):
    """50 % crossings of a piecewise-linear 0/1 wave's corner points."""
    out = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            out.append(t0 + (level - v0) / (v1 - v0) * (t1 - t0))
    return out


@pytest.mark.parametrize("slew", [0.01, 0.5, 1.5])
@pytest.mark.parametrize("extra", [0.0, 0.123])
def test_sweep_clock_widths_are_between_50_percent_points(slew, extra):
    """The low and high pulses of the clock wave, read between their 50 % crossings, are
    the widths asked for, down to the ramp itself (a triangle reaching the rail)."""
    tl = pw.Timeline(0.3, slew / 0.6)
    w_low, w_high = tl.r + extra, tl.r + 2 * extra
    pts = pw.clock_points(tl, w_low, w_high)
    assert all(b[0] > a[0] for a, b in zip(pts, pts[1:]))
    x = crossing_times(pts)
    assert len(x) == 4
    assert x[2] - x[1] == pytest.approx(w_low) and x[3] - x[2] == pytest.approx(w_high)
    with pytest.raises(pw.PulseError, match="narrower than its ramp"):
        pw.clock_points(tl, tl.r - 0.001, w_high)


# ---------------------------------------------------------------- the Liberty group

def test_liberty_group_writes_high_as_rise_and_low_as_fall():
    """Unequal high and low widths land in rise_constraint and fall_constraint."""
    w = {"slews": [0.01, 0.5, 1.5], "high": [0.15, 0.84, 2.51], "low": [0.35, 0.86, 2.52]}
    text = ("library (x) {\n cell (c) {\n  pin (CLK) {\n" + "\n".join(
        liberty.width_group(w, "CLK", "Q")) + "\n  }\n }\n}\n")
    t = libread.timing(libread.cell(libread.parse(text), "c"), "CLK", "CLK", "min_pulse_width")
    for pulse, kind in PULSES.items():
        assert libread.lut(t, kind) == ([0.01, 0.5, 1.5], None, [w[pulse]])
    assert libread.attr(t, "related_output_pin") == "Q"


# ---------------------------------------------------------------- OpenSTA reads it

def width_report(high, low, garble=None, digits=5):
    """report_check_types -min_pulse_width as OpenSTA 3.1 prints it for the pair (after
    sta_read's @@WIDTH mark): u1 and u2's clock pin, low and high (digits: 5, as
    sta_read asks; more where a test moves a width by less than 0.01 ps)."""
    rows = [f"{i + '/CLK (' + p + ')':<40}{v:.{digits}f}    5.00000    {5 - v:.5f} (MET)"
            for p, v in (("low", low), ("high", high)) for i in ("u1", "u2")]
    text = "\n".join(["@@WIDTH", " " * 39 + "Required     Actual",
                      "Pin" + " " * 38 + "Width      Width      Slack", "-" * 69] + rows) + "\n"
    return text.replace(*garble) if garble else text


def sta_widths(lib):
    return {p: libread.interp(*libread.lut(width_group(lib), k), sta_read.CLK_SLEW)
            for p, k in PULSES.items()}


def test_sta_width_report_shape():
    """The synthetic report reads as OpenSTA's does (a line from a real run)."""
    line = "u1/CLK (low)                            0.25170    5.00000    4.74830 (MET)"
    assert line in width_report(0.2, 0.2517)


@pytest.mark.parametrize("pulse", ["high", "low"])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("margin,ok", [(-1e-6, True), (+1e-6, False)])
def test_sta_width_within_tol_ns(pulse, side, margin, ok):
    """OpenSTA's required width of u1/CLK, high or low, is the table at the clock's slew
    within TOL_NS (0.1 ps), on either side; the other exact."""
    lib = libread.load(library_lib("tt"))
    w = sta_widths(lib)
    w[pulse] += side * (sta_read.TOL_NS + margin)
    problems = sta_read.pulse_widths(width_report(w["high"], w["low"], digits=8), lib, DESC)
    assert (problems == []) is ok, problems
    if not ok:
        assert len(problems) == 1 and f"u1/CLK ({pulse})" in problems[0] \
            and PULSES[pulse] in problems[0], problems


def test_sta_width_high_and_low_swapped_fails():
    lib = libread.load(library_lib("tt"))
    w = sta_widths(lib)
    assert w["high"] != pytest.approx(w["low"], abs=1e-3)
    problems = sta_read.pulse_widths(width_report(w["low"], w["high"]), lib, DESC)
    assert len(problems) == 2, problems


@pytest.mark.parametrize("garble,words", [
    (("u1/CLK (high)", "u1/CLK (hi)"), "u1/CLK (high) is not reported: no 'u1/CLK (high)' line"),
    (("u1/CLK (low)", "u3/CLK (low)"), "u1/CLK (low) is not reported: no 'u1/CLK (low)' line"),
    (("5.00000    4.", "5.0000x    4."), "is not reported: unread line"),
    (("(MET)", "(MEH)"), "is not reported: unread line"),
    (("@@WIDTH", "@@WIDHT"), "no min pulse width report"),
])
def test_sta_width_report_unread_or_missing_fails_naming_it(garble, words):
    lib = libread.load(library_lib("tt"))
    w = sta_widths(lib)
    text = width_report(w["high"], w["low"])
    assert garble[0] in text and sta_read.pulse_widths(text, lib, DESC) == []
    problems = sta_read.pulse_widths(text.replace(*garble), lib, DESC)
    assert any(words in p for p in problems), problems


def drop_width_group(lib):
    """Deliberate test bug: the clock pin's min_pulse_width group removed."""
    lf.drop(libread.pin(libread.cell(lib, CELL), "CLK"),
            lambda g: g.group_name == "timing"
            and libread.attr(g, "timing_type") == "min_pulse_width")


def misspell_width_type(lib):
    """Deliberate test bug: the group's timing_type misspelled (no reader knows it)."""
    lf.set_text(width_group(lib), "timing_type", "min_pulse_widht")


@pytest.mark.parametrize("fault,words", [
    (drop_width_group, "no timing of pin CLK related to CLK (min_pulse_width)"),
    (misspell_width_type, "no timing of pin CLK related to CLK (min_pulse_width)"),
])
def test_sta_read_fails_without_the_group(fault, words, tmp_path):
    p = lf.write(tmp_path, fault.__name__, library_lib("tt"), fault)
    r = cli(["signoff.sta_read", p, CELL], tmp_path)
    assert r.returncode == 1 and words in r.stdout, r.stdout[-2000:]
    assert "u1/CLK (high) is not reported" in r.stdout


@pytest.mark.parametrize("bad_corner", ["ss", "ff"])
def test_sta_read_names_the_one_corner_without_the_group(bad_corner, tmp_path):
    """One corner's copy without the group, the others written back unchanged: that
    corner alone fails, its last line naming it."""
    for c in CORNERS:
        p = lf.write(tmp_path, c, library_lib(c), *([drop_width_group] if c == bad_corner else []))
        r = cli(["signoff.sta_read", p, CELL], tmp_path)
        last = r.stdout.strip().splitlines()[-1]
        assert last.endswith(f"({CELL} at {c}): {'FAIL' if c == bad_corner else 'PASS'}"), last
        assert ("u1/CLK (low) is not reported" in r.stdout) is (c == bad_corner)


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_reads_both_widths_of_the_committed_file(corner, tmp_path):
    r = cli(["signoff.sta_read", library_lib(corner), CELL], tmp_path)
    assert r.returncode == 0, r.stdout[-2000:]
    assert "u1/CLK (high)" in r.stdout and "u1/CLK (low)" in r.stdout


# ---------------------------------------------------------------- the check's gates

SLEWS = [0.01, 0.5, 1.5]
STABLE = {"rise": 0.34, "fall": 0.25}


def synthetic(vdd=1.8, values=None):
    """Liberty widths (a fast slew above the floor, the slow ones at it), the runs the
    check makes of them and figures that pass every gate."""
    values = values or {"high": [0.157, 0.5 / 0.6, 1.5 / 0.6],
                        "low": [0.351, 0.5 / 0.6, 1.5 / 0.6]}
    runs = mpw_check.runs_of(values, SLEWS)
    got = {}
    for name, slew, pulse, e, w in runs:
        new = e == "rise"
        cq = STABLE[e] * (1.0 if "stable" in name else 1.05)
        got[name] = {"cq": cq, "back": False, "qend": new * vdd, "qpre": (1 - new) * vdd}
        if "_miss_" in name:
            got[name] = dict(got[name], cq=None, qend=(1 - new) * vdd)
    return values, runs, got


def verdict(got, values=None, runs=None, vdd=1.8, corner="tt"):
    v, r, _ = synthetic(vdd, values)
    rows = mpw_check.rows(corner, SLEWS, values or v, runs or r, got, vdd)
    return {x["check"]: x["ok"] for x in rows}


def one(verdicts, *words):
    hits = [ok for name, ok in verdicts.items() if all(w in name for w in words)]
    assert len(hits) == 1, (words, list(verdicts))
    return hits[0]


def test_synthetic_passes():
    _, _, got = synthetic()
    v = verdict(got)
    assert all(v.values()) and len(v) == 12          # 3 slews x high, low x +5, -20 (or floor)
    assert sum("the CLK ramp, no narrower full pulse" in k for k in v) == 4


@pytest.mark.parametrize("pulse", ["high", "low"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("corner", CORNERS)
def test_capture_push_out_limit(pulse, edge, corner):
    """At +5 ps, one Q edge's Clk-to-Q just inside 10 % of its stable value passes, just
    past fails, at each slew; every other row unmoved."""
    vdd = sb.CORNERS[corner][1]
    for i in range(3):
        for margin, ok in ((-EPS, True), (+EPS, False)):
            _, _, got = synthetic(vdd)
            got[f"s{i}_{pulse}_capture_{edge}"]["cq"] = STABLE[edge] * 1.10 + margin
            v = verdict(got, vdd=vdd, corner=corner)
            assert one(v, f"{pulse} (", f"slew {SLEWS[i]:g} ns +5 ps") is ok, (i, margin)
            assert sum(not x for x in v.values()) == (0 if ok else 1)


@pytest.mark.parametrize("pulse", ["high", "low"])
@pytest.mark.parametrize("edge", EDGES)
def test_capture_needs_both_edges_and_no_crossing_back(pulse, edge):
    """The +5 ps row needs Q rising and Q falling (all, not any): one edge that crossed
    back, or never crossed, fails it, whichever edge it is."""
    for change in ({"back": True}, {"cq": None}):
        _, _, got = synthetic()
        got[f"s0_{pulse}_capture_{edge}"].update(change)
        assert one(verdict(got), f"{pulse} (", "slew 0.01 ns +5 ps") is False, change


@pytest.mark.parametrize("pulse", ["high", "low"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("vdd", [1.8, 1.6, 1.95])
def test_settled_limit(pulse, edge, vdd):
    """Q captured = within 10 % of VDD of its new rail at the end: just inside and just
    past, at +5 ps (must capture) and at -20 ps (must not, one edge enough)."""
    new = edge == "rise"
    toward = -1 if new else 1
    for margin, settled in ((-EPS, True), (+EPS, False)):
        qend = new * vdd + toward * (0.1 * vdd + margin)
        _, _, got = synthetic(vdd)
        got[f"s0_{pulse}_capture_{edge}"]["qend"] = qend
        assert one(verdict(got, vdd=vdd), f"{pulse} (", "slew 0.01 ns +5 ps") is settled
        _, _, got = synthetic(vdd)
        for e in EDGES:     # both edges captured at -20 ps but this one's end level
            got[f"s0_{pulse}_miss_{e}"] = dict(got[f"s0_{pulse}_capture_{e}"])
        got[f"s0_{pulse}_miss_{edge}"]["qend"] = qend
        assert one(verdict(got, vdd=vdd), f"{pulse} (", "slew 0.01 ns -20.0 ps") is (not settled)


@pytest.mark.parametrize("pulse", ["high", "low"])
@pytest.mark.parametrize("failing", EDGES)
def test_miss_needs_one_edge_failing_either(pulse, failing):
    """At -20 ps the width is the larger over the Q edges: the other may capture. Either
    edge failing alone passes the row (any, not all); both capturing fails it."""
    _, _, got = synthetic()
    other = "fall" if failing == "rise" else "rise"
    got[f"s0_{pulse}_miss_{other}"] = dict(got[f"s0_{pulse}_capture_{other}"])
    assert one(verdict(got), f"{pulse} (", "slew 0.01 ns -20.0 ps") is True
    got[f"s0_{pulse}_miss_{failing}"] = dict(got[f"s0_{pulse}_capture_{failing}"])
    assert one(verdict(got), f"{pulse} (", "slew 0.01 ns -20.0 ps") is False


@pytest.mark.parametrize("pulse", ["high", "low"])
@pytest.mark.parametrize("edge", EDGES)
@pytest.mark.parametrize("margin,ok", [(+EPS, True), (-EPS, False)])
def test_miss_push_out_limit(pulse, edge, margin, ok):
    """At -20 ps, a Q that captures with Clk-to-Q just past 10 % passes (pushed out), just
    inside fails (the other edge captures)."""
    _, _, got = synthetic()
    for e in EDGES:
        got[f"s0_{pulse}_miss_{e}"] = dict(got[f"s0_{pulse}_capture_{e}"])
    got[f"s0_{pulse}_miss_{edge}"]["cq"] = STABLE[edge] * 1.10 + margin
    v = verdict(got)
    assert one(v, f"{pulse} (", "slew 0.01 ns -20.0 ps") is ok
    assert sum(not x for x in v.values()) == (0 if ok else 1)


@pytest.mark.parametrize("pulse", ["high", "low"])
@pytest.mark.parametrize("i", [1, 2])
@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("margin,ok", [(-EPS, True), (+EPS, False)])
def test_floor_row_limit(pulse, i, side, margin, ok):
    """A width at a slow slew within 0.5 ps of the ramp is the floor, no narrower full
    pulse to test; 0.5 ps + 1 fs above it needs a miss run, below it is wrong."""
    values = {"high": [0.157, 0.5 / 0.6, 1.5 / 0.6], "low": [0.351, 0.5 / 0.6, 1.5 / 0.6]}
    values[pulse][i] += side * (0.0005 + margin)
    _, runs, got = synthetic(values=values)
    names = {n for n, *_ in runs}
    has_miss = f"s{i}_{pulse}_miss_rise" in names
    assert has_miss is (side > 0 and not ok)
    v = verdict(got, values=values, runs=runs)
    if has_miss:        # the miss run at the ramp itself: its figures say it failed
        assert one(v, f"{pulse} (", f"slew {SLEWS[i]:g} ns -") is True
    else:
        assert one(v, f"{pulse} (", f"slew {SLEWS[i]:g} ns: the CLK ramp") is ok


def test_miss_run_width_is_the_ramp_where_20_ps_below_it():
    """The -20 ps run is at the width - 20 ps, or at the ramp where that is narrower than
    the ramp (a stricter test, 5 ps short here)."""
    r = 0.5 / 0.6
    runs = mpw_check.runs_of({"high": [0.2, r + 0.005, 1.5 / 0.6], "low": [0.3, r + 0.03, 2.5]},
                             SLEWS)
    w = {n: x for n, _, _, _, x in runs}
    assert w["s0_high_miss_rise"] == pytest.approx(0.18) and w["s1_high_miss_fall"] == r
    assert w["s1_low_miss_rise"] == pytest.approx(r + 0.01)
    assert w["s1_high_capture_rise"] == pytest.approx(r + 0.010)


def test_width_below_the_ramp_fails():
    values = {"high": [0.157, 0.5 / 0.6 - 0.0051, 1.5 / 0.6], "low": [0.351, 0.5 / 0.6, 2.5]}
    _, runs, got = synthetic(values=values)
    v = verdict(got, values=values, runs=runs)
    assert one(v, "high (", "slew 0.5 ns +5 ps: narrower than the CLK ramp") is False
    assert one(v, "high (", "slew 0.5 ns: the CLK ramp") is False
    assert sum(not x for x in v.values()) == 2


@pytest.mark.parametrize("run", [n for n, *_ in synthetic()[1]])
def test_absent_run_fails_naming_it(run):
    _, _, got = synthetic()
    del got[run]
    with pytest.raises(mpw_check.CheckError, match=f"^tt: run {run}: no figures"):
        verdict(got)


@pytest.mark.parametrize("run", ["s0_stable_rise", "s1_high_capture_fall", "s0_low_miss_rise"])
def test_q_off_its_old_level_before_the_edge_fails_naming_the_run(run):
    _, _, got = synthetic()
    got[run]["qpre"] = 0.9
    with pytest.raises(mpw_check.CheckError, match=f"run {run}: Q is not D's old level"):
        verdict(got)


def test_stable_run_that_does_not_capture_fails():
    _, _, got = synthetic()
    got["s2_stable_fall"]["cq"] = None
    with pytest.raises(mpw_check.CheckError, match=r"Q does not follow D \(fall\) with wide "
                                                   r"pulses at CLK slew 1.5 ns"):
        verdict(got)


# ---------------------------------------------------------------- its crossings and files

def test_crossings_and_figures():
    """Crossings linear between points, each with its direction; Clk-to-Q from the clock's
    rising crossing nearest the capture to Q's first crossing to its new level after D
    moved; a crossing back after it is seen."""
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    ck = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 1.8])
    q = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.8, 1.8])
    assert mpw_check.crossings(t, ck, 0.9) == [(0.5, 1), (2.5, -1), (4.5, 1)]
    plan = {"t_cap": 4.5, "t_d": 3.0}
    f = mpw_check.figures((t, ck, q), plan, True, 1.8)
    assert f["cq"] == pytest.approx(1.0) and f["back"] is False and f["qend"] == 1.8
    q2 = np.array([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 1.8, 0.0])
    f = mpw_check.figures((t, ck, q2), plan, True, 1.8)
    assert f["cq"] == pytest.approx(1.0) and f["back"] is True
    assert mpw_check.figures((t, ck, q2), plan, False, 1.8)["cq"] == pytest.approx(2.0)


def write_wave(path, rows, header="time v(ck) v(qo)"):
    path.write_text(header + "\n" + "\n".join(" ".join(map(str, r)) for r in rows) + "\n")
    return path


@pytest.mark.parametrize("rows,header,words", [
    ([[0, 0, 0], [1e-9, 1, 1], [2e-9, 1, 1]], "time v(ck) v(qo)", None),
    ([[0, 0, 0], [1e-9, 1, 1], [2e-9, 1, 1]], "time v(ck)", ":1: not the columns"),
    ([[0, 0, 0], [1e-9, "x", 1], [2e-9, 1, 1]], "time v(ck) v(qo)", ":3: not a number"),
    ([[0, 0, 0], [1e-9, 1], [2e-9, 1, 1]], "time v(ck) v(qo)", ":3: not three finite numbers"),
    ([[0, 0, 0], [1e-9, "nan", 1], [2e-9, 1, 1]], "time v(ck) v(qo)", ":3: not three finite"),
    ([[0, 0, 0], [1e-9, 1, 1], [1.9e-9, 1, 1]], "time v(ck) v(qo)", ":4: ends at 1.9000 ns"),
    ([[0, 0, 0], [2e-9, 1, 1], [1e-9, 1, 1]], "time v(ck) v(qo)", "time does not rise"),
    ([], "", ":1: not the columns"),
])
def test_wave_file_missing_or_garbled_fails_naming_it(rows, header, words, tmp_path):
    p = write_wave(tmp_path / "w.txt", rows, header)
    if words is None:
        t, ck, q = mpw_check.read_wave(p, 2.0)
        assert list(t) == pytest.approx([0, 1, 2])
        return
    with pytest.raises(mpw_check.CheckError, match="w.txt:? ?" + words.replace(".", r"\.")
                       .replace("(", r"\(").replace(")", r"\)")):
        mpw_check.read_wave(p, 2.0)
    with pytest.raises(mpw_check.CheckError, match="ngspice wrote no"):
        mpw_check.read_wave(tmp_path / "gone.txt", 2.0)


# ---------------------------------------------------------------- on the extracted netlist

PAST_PS = 3.0    # ps past (or inside) the check's own criterion the planted width sits


def fault_scale(pulse, factor):
    def fault(lib):
        """Deliberate test bug: one pulse's widths times a factor."""
        lf.scale(width_group(lib), PULSES[pulse], factor)
    return fault


def fault_shift(pulse, ps):
    def fault(lib):
        """Deliberate test bug: one pulse's width at the fastest clock moved by ps."""
        i1, _, v = libread.lut(width_group(lib), PULSES[pulse])
        lf.set_values(width_group(lib), PULSES[pulse], [[v[0][0] + ps * 1e-3] + v[0][1:]])
    return fault


def swap_high_low(lib):
    """Deliberate test bug: the high widths labelled low and the low ones high."""
    lf.swap_groups(width_group(lib), "rise_constraint", "fall_constraint")


def less_edge(data):
    def fault(lib):
        """Deliberate test bug: each pulse's width at every slew the less of its two Q
        edges' (min for max)."""
        e = data["pulse_width"]["edges"]
        for pulse, kind in PULSES.items():
            lf.set_values(width_group(lib), kind,
                          [[min(r, f) for r, f in zip(e[pulse]["rise"], e[pulse]["fall"])]])
    return fault


@pytest.fixture(scope="module")
def signed():
    s = conftest.signoff_of(CELL)
    return s.out / f"{CELL}.pex.spice", json.loads(liberty_data(CELL, "tt", s.out).read_text())


SMALL = ("first",)      # the fastest clock: the smallest part that sees each fault below


@pytest.fixture(scope="module")
def runs(signed, tmp_path_factory):
    """Faulted copies (tt unless named), each checked by signoff/mpw_check.py at the fastest
    clock alone (SMALL: the widths each fault moves, or that show it), and the undamaged file
    of each corner they use, the same run, two ngspice runs at a time."""
    pex, data = signed
    tmp = tmp_path_factory.mktemp("mpw")
    faults = {
        "high x2, low x0.5": ("tt", [fault_scale("high", 2.0), fault_scale("low", 0.5)]),
        "high x0.5, low x2": ("tt", [fault_scale("high", 0.5), fault_scale("low", 2.0)]),
        "high and low swapped": ("tt", [swap_high_low]),
        "the less of the two Q edges": ("tt", [less_edge(data)]),
        "high +5 just past, low -20 just past": ("tt", [fault_shift("high", -5 - PAST_PS),
                                                        fault_shift("low", 20 + PAST_PS)]),
        "high -20 just past, low +5 just past": ("tt", [fault_shift("high", 20 + PAST_PS),
                                                        fault_shift("low", -5 - PAST_PS)]),
        "high +5 just inside, low -20 just inside": ("tt", [fault_shift("high", -5 + PAST_PS),
                                                            fault_shift("low", 20 - PAST_PS)]),
        "high -20 just inside, low +5 just inside": ("tt", [fault_shift("high", 20 - PAST_PS),
                                                            fault_shift("low", -5 + PAST_PS)]),
        "ss: high x0.5": ("ss", [fault_scale("high", 0.5)]),
    }
    jobs = {c: library_lib(c) for c in sorted({c for c, _ in faults.values()})}
    for name, (corner, fs) in faults.items():
        jobs[name] = lf.write(tmp, name.replace(":", "").replace(",", ""), library_lib(corner), *fs)

    def one_job(item):
        name, path = item
        return mpw_check.check(path, pex, DESC, tmp / f"run_{Path(path).stem}", SMALL)
    with ThreadPoolExecutor(max_workers=2) as ex:
        return dict(zip(jobs, ex.map(one_job, jobs.items())))


def failed(res):
    return [r["check"] for r in res[1] if not r["ok"]]


def signed_mpw_rows(corner):
    """The min_pulse_width rows of the sign-off's cross stage at a corner (the session's one
    run of mpw_check, every CLK slew), from the rows file it left."""
    got, parts, points, rows = crosscheck.read_rows(
        conftest.signoff_of(CELL).out / f"crosscheck_{corner}")
    assert (got, parts, points) == (corner, crosscheck.PARTS, POINTS)
    return [r for r in rows if "min_pulse_width" in r["check"]]


@pytest.mark.parametrize("corner", CORNERS)
def test_signoff_cross_stage_passed_every_width(corner):
    """The sign-off's cross stage checked the fresh file (which the liberty stage held
    within 1 % / 0.5 ps of the committed one) at every CLK slew, both pulses, +5 ps and
    -20 ps (or the floor): every row passed."""
    rows = signed_mpw_rows(corner)
    assert rows and all(r["ok"] for r in rows), mpw_check.text([r for r in rows if not r["ok"]])
    assert len(rows) == 12
    for pulse, kind in PULSES.items():
        for s in ("0.01", "0.5", "1.5"):
            assert any(f"{pulse} ({kind})" in r["check"] and f"slew {s} ns +5 ps" in r["check"]
                       for r in rows), (pulse, s)
        assert any(f"{pulse} ({kind})" in r["check"] and "-20.0 ps" in r["check"] for r in rows)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_undamaged_file_passes_the_same_run(runs, corner):
    ok, rows = runs[corner]
    assert ok and len(rows) == 4, mpw_check.text(rows)
    assert all("slew 0.01 ns" in r["check"] for r in rows)


def is_row(check, pulse, *words):
    return f"min_pulse_width {pulse} (" in check and all(w in check for w in words)


def committed_widths(corner="tt"):
    return widths(libread.load(library_lib(corner)))


@pytest.mark.parametrize("big,small", [("high", "low"), ("low", "high")])
def test_doubled_and_halved_fail(runs, big, small):
    """A doubled width passes its -20 ps run (Q captures): fails there; a halved one fails
    its +5 ps run (or is narrower than a full pulse): at the fastest clock."""
    bad = failed(runs[f"{big} x2, {small} x0.5" if big == "high" else "high x0.5, low x2"])
    assert any(is_row(f, big, "slew 0.01 ns -") for f in bad), bad
    assert any(is_row(f, small, "slew 0.01 ns +5 ps") for f in bad), bad
    assert all(is_row(f, big, " -") or is_row(f, small) for f in bad), bad


def test_swapped_high_and_low_fail(runs):
    """Swapped, the widths differ at the fastest clock alone (at 0.5 and 1.5 ns both pulses
    are the ramp: the copy's rows there are the committed file's, which pass in the
    sign-off): there the high pulse fails -20 ps, the low one +5 ps."""
    w = committed_widths()
    assert w["high"][1][1:] == w["low"][1][1:] and w["high"][1][0] != w["low"][1][0]
    bad = failed(runs["high and low swapped"])
    assert sorted(bad) == sorted([b for b in bad if "slew 0.01 ns" in b]) and len(bad) == 2, bad
    assert any(is_row(f, "high", "-20.0 ps") for f in bad)      # the low width, wider
    assert any(is_row(f, "low", "+5 ps") for f in bad)          # the high width, narrower


def test_less_of_the_two_edges_fails(runs, signed):
    """Written as the less of the two Q edges, each pulse's +5 ps run at the fastest
    clock loses the worse edge (the edges differ by tens of ps there; at the slower clocks
    both are the ramp, the copy's widths the committed file's)."""
    e = signed[1]["pulse_width"]["edges"]
    for pulse in PULSES:
        assert [min(r, f) for r, f in zip(e[pulse]["rise"], e[pulse]["fall"])][1:] == \
            pytest.approx(committed_widths()[pulse][1][1:], abs=5e-4)
    bad = failed(runs["the less of the two Q edges"])
    assert len(bad) == 2 and all("slew 0.01 ns +5 ps" in f for f in bad), bad


@pytest.mark.parametrize("name,rows", [
    ("high +5 just past, low -20 just past", [("high", "+5 ps"), ("low", "-20.0 ps")]),
    ("high -20 just past, low +5 just past", [("high", "-20.0 ps"), ("low", "+5 ps")]),
    ("high +5 just inside, low -20 just inside", []),
    ("high -20 just inside, low +5 just inside", []),
])
def test_just_past_each_criterion_fails_just_inside_passes(runs, name, rows):
    """The width at the fastest clock moved so that its +5 ps run sits PAST_PS below the
    committed width (just past: it must not capture) or its -20 ps run PAST_PS above it
    (just past: it captures), for each pulse; PAST_PS the other way passes."""
    bad = failed(runs[name])
    assert len(bad) == len(rows), bad
    for pulse, words in rows:
        assert any(is_row(f, pulse, "slew 0.01 ns", words) for f in bad), (pulse, words, bad)


def test_one_corner_wrong_fails_that_corner_alone(runs):
    """The ss copy's halved high widths fail there; the sign-off's rows of tt and ff (every
    slew) pass."""
    bad = failed(runs["ss: high x0.5"])
    assert bad and all(f.startswith("ss: ") and is_row(f, "high") for f in bad), bad
    for corner in ("tt", "ff"):
        rows = signed_mpw_rows(corner)
        assert rows and all(r["ok"] for r in rows)


def test_removed_or_garbled_group_fails(signed, tmp_path):
    """No group: the sign-off's cross bench names it missing and the check's error is a
    failing row (nothing simulated); the check alone exits 2 with one line. A group
    whose values are not numbers: the same."""
    pex, _ = signed

    def garble(lib):
        """Deliberate test bug: the high widths' values not numbers."""
        table = libread.one(width_group(lib), "rise_constraint")
        table["values"] = [EscapedString("0.1x, 0.8, 2.5")]

    for name, fault, words in (("gone", drop_width_group, "no timing of pin CLK related to "
                                                          "CLK (min_pulse_width)"),
                               ("garbled", garble, "rise_constraint")):
        p = lf.write(tmp_path, name, library_lib("tt"), fault)
        ok, rows = crosscheck.check(p, pex, DESC, tmp_path / f"x_{name}", ("pulse_width",))
        bad = [r["check"] for r in rows if not r["ok"]]
        assert not ok and any("min_pulse_width (signoff.mpw_check)" in b and words in b
                              for b in bad), bad
        if name == "gone":
            assert "tt: pin CLK: min_pulse_width related to CLK: missing from the cell group" in bad
        assert not list((tmp_path / f"x_{name}").glob("**/*.txt"))
        r = cli(["signoff.mpw_check", p, pex, CELL], tmp_path)
        conftest.one_clear_line(r, 2, words)


def test_check_cli_refuses_a_cell_without_a_clock(signed, tmp_path):
    r = cli(["signoff.mpw_check", library_lib("tt"), signed[0], "ec_c2_1"], tmp_path)
    conftest.one_clear_line(r, 2, "not a flip-flop")


def test_sweep_work_is_bounded_by_counts(signed):
    """The liberty stage's sweep: its transient count within the counts' bound (per slew
    a probe and two stable runs per Q edge, per pulse and edge at most GRID + BISECT) and
    the widths of the data written to the file."""
    _, data = signed
    w = data["pulse_width"]
    n = len(w["slews"])
    assert 0 < w["transients"] <= n * 6 + n * 4 * (pw.GRID + pw.BISECT)
    assert w["cpu_seconds"] > 0
    lib = widths(libread.load(library_lib("tt")))
    for pulse in PULSES:
        assert lib[pulse][1] == pytest.approx(w[pulse], abs=5e-4)
        assert w[pulse] == [max(r, f) for r, f in zip(w["edges"][pulse]["rise"],
                                                      w["edges"][pulse]["fall"])]


def test_library_refuses_flip_flop_data_without_its_widths(monkeypatch, tmp_path):
    """views/library.py writes no file from a flip-flop's data that lacks its clock's
    widths (data from before the sweep, or cut short): the error names the file."""
    from views import library
    data = {"cell": CELL, "corner": "tt",       # the parts entries() reads
            "constraints": {"clk_slews": [0.01, 0.5, 1.5], "d_slews": [0.01, 0.5, 1.5]},
            "pulse_width": {"slews": [0.01, 0.5, 1.5], "high": [0.157, 0.8333, 2.5],
                            "low": [0.351, 0.8333, 2.5]}}
    path = tmp_path / "data.json"
    monkeypatch.setattr(library.description, "library", lambda: [CELL])
    monkeypatch.setattr(library, "liberty_data", lambda cell, corner: path)
    path.write_text(json.dumps(data))
    assert [d["cell"] for d, _ in library.entries("tt")] == [CELL]
    del data["pulse_width"]
    path.write_text(json.dumps(data))
    with pytest.raises(library.MissingData, match=f"{path}: a flip-flop's data without its "
                                                  f"clock's min_pulse_width"):
        library.entries("tt")
