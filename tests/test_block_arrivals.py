"""The routed block's clock-to-output delays, the timer's against its extracted simulation
(block/arrivals.py, block/arrivals.tcl), on blocks/release1.

The session's one sign-off of the block (conftest.release1) gives the routed run and the
sim stage's waveforms (WORK/sim); cross_check runs the timer on that run once here, at tt
and ss, and compares it with those waveforms. The cases below feed the compare copies of
the timer's log and of the waveforms with one thing changed, made-up delays and
waveforms just inside and just past the tolerance, and missing or garbled input.
"""
import copy
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from block import arrivals as ar
from block import stimulus as st
from block import timing
from block.sim import node
from common.paths import REPO
from common.run import ToolError

RELEASE1 = REPO / "blocks" / "release1"
TWO_PORTS = REPO / "tests" / "cases" / "block_arrivals_two_ports.txt"
DESIGN = "release1"
PORTS = [f"pout[{i}]" for i in range(7, -1, -1)] + ["sout"]
TT_VDD = 1.8


@pytest.fixture(scope="module")
def r1_work(release1):
    """The work folder of the session's sign-off of the block (conftest.release1)."""
    return release1[0]


@pytest.fixture(scope="module")
def crossed(r1_work, tmp_path_factory):
    """cross_check on the session's run and its sim stage's waveforms: (result, out)."""
    out = tmp_path_factory.mktemp("cross")
    r = ar.cross_check(r1_work, DESIGN, RELEASE1, r1_work / "sim", out)
    print("\n" + "\n".join(ar.table(r)))
    return r, out


@pytest.fixture(scope="module")
def spec():
    return timing.read_spec(RELEASE1 / "timing.toml")


@pytest.fixture(scope="module")
def stim():
    return st.read(RELEASE1 / "stimulus.txt")


@pytest.fixture(scope="module")
def samples(r1_work):
    return ar.read_icarus_samples(r1_work / "sim" / "icarus" / "samples.txt")


@pytest.fixture(scope="module")
def sims(r1_work, stim, samples):
    """The simulation side of each corner, from the session's waveforms."""
    out = {}
    for c in ar.CORNERS:
        figs, bad = ar.sim_figures(wave_of(r1_work, c), stim, PORTS, samples, c)
        assert bad == [], bad
        out[c] = figs
    return out


def wave_of(work, corner):
    return work / "sim" / f"sim_{corner}" / f"wave_{corner}.dat"


# ---------------------------------------------------------------- the real run

def test_release1_timer_agrees_with_the_simulation_at_tt_and_ss(crossed):
    r, out = crossed
    assert r["pass"] and r["failures"] == [] and r["notes"] == [], r["failures"]
    assert r["ports"] == PORTS and list(r["corners"]) == ["tt", "ss"]
    for c, rows in r["corners"].items():
        for p in PORTS:
            for s in ar.SENSES:
                x = rows[p][s]
                assert x["ok"] is True and x["timer"] > 0 and x["n"] > 0, (c, p, s, x)
                # every transition Icarus's samples give the port, and no other
                assert x["n"] == x["expected"], (c, p, s, x)
                assert x["sim_min"] <= x["sim_max"]
    assert json.loads((out / "arrivals.json").read_text())["pass"] is True
    assert "block.arrivals release1: PASS" in (out / "arrivals.txt").read_text()


def test_the_timer_ran_under_the_benchs_conditions(crossed, spec):
    """Read back from the timer: the 10 fF load on every timed output, the 0.1 ns edge
    (0.06 ns between the Liberty's 20 and 80 % thresholds) on every input, the corner's
    Liberty pair and rule file, and with the derate taken out each arrival is the
    SDC-derated one over 1.05."""
    r, _ = crossed
    for c in ar.CORNERS:
        rb = ar.load_timer_log(r["timer_logs"][c])
        assert all(math.isclose(rb["loads"][p], 1e-14, rel_tol=1e-6) for p in PORTS)
        assert rb["slews"]["clk"] == {"rise": 0.06, "fall": 0.06}
        lib = spec["corners"][c]["liberty"]
        assert [x["name"] for x in rb["libs"]] == [f"sky130_fd_sc_hd__{lib}",
                                                    f"ectype_ring__{lib}"]
        assert Path(rb["rcx"][0]).name == Path(spec["corners"][c]["rc_file"]).name
        for p in PORTS:
            for s in ar.SENSES:
                unit, sdc = rb["arrivals"][("unit", p, s)], rb["arrivals"][("sdc", p, s)]
                assert unit["start"] == "clk" and unit["end"] == s
                assert abs(sdc["ns"] - 1.05 * unit["ns"]) <= 2e-4, (c, p, s)


def test_the_bench_edge_in_the_timers_terms():
    libs = timing.flow_corner("tt")["libs"]
    assert ar.bench_slew(0.1, libs) == pytest.approx(0.06, abs=1e-12)
    assert ar.delay_thresholds(libs) == []


def test_command_line_prints_the_table(r1_work, tmp_path):
    p = subprocess.run([sys.executable, "-m", "block.arrivals", str(r1_work), str(RELEASE1),
                        str(r1_work / "sim"), "--out", str(tmp_path / "out")], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "block.arrivals release1: PASS" in p.stdout
    for c in ar.CORNERS:
        for port in ("pout[0]", "sout"):
            assert re.search(rf"^{c}\s+{re.escape(port)}\s+rise\s", p.stdout, re.M), p.stdout


def test_command_line_with_a_missing_run_fails_in_one_line(tmp_path):
    p = subprocess.run([sys.executable, "-m", "block.arrivals", str(tmp_path), str(RELEASE1),
                        str(tmp_path / "sim"), "--out", str(tmp_path / "out")], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 1 and "Traceback" not in p.stderr, p.stderr
    assert p.stderr.count("\n") == 1 and "no 6_final.odb" in p.stderr
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------- the timer's log, edited

@pytest.fixture(scope="module")
def tt_log(crossed):
    path = Path(crossed[0]["timer_logs"]["tt"])
    return path, path.read_text()


def judged(text, where, corner, spec, sims, stim):
    """The compare of one corner on a timer log's text and the real simulation."""
    rb = ar.read_timer_log(text, where)
    slew = ar.bench_slew(stim.edge_ps / 1000, timing.flow_corner(corner)["libs"])
    figs, bad = ar.timer_figures(rb, corner, spec, PORTS, stim.load_ff / 1000, slew)
    _, more, _ = ar.compare(figs, sims[corner], PORTS, corner)
    return bad + more


def arrival_line(text, derate, port, sense):
    m = re.search(rf"^EC_ARRIVAL {derate} {re.escape(port)} {sense} (\S+) .*$", text, re.M)
    assert m, (derate, port, sense)
    return m


def scaled(text, port, sense, k):
    """Deliberate test bug: the log with one port's arrival of one sense times k, under
    both derates (so that only the compare, not the derate's readback, can see it)."""
    for derate in ("sdc", "unit"):
        m = arrival_line(text, derate, port, sense)
        line = m.group(0).replace(f" {m.group(1)} ", f" {float(m.group(1)) * k:.4f} ", 1)
        text = text.replace(m.group(0), line)
    return text


def test_the_real_log_judged_again_passes(tt_log, spec, sims, stim):
    assert judged(tt_log[1], tt_log[0], "tt", spec, sims, stim) == []


@pytest.mark.parametrize("k", [2.0, 0.5], ids=["doubled", "halved"])
@pytest.mark.parametrize("port,sense", [("pout[3]", "rise"), ("sout", "fall")])
def test_one_arrival_doubled_or_halved_fails_alone(tt_log, spec, sims, stim, k, port, sense):
    bad = judged(scaled(tt_log[1], port, sense, k), tt_log[0], "tt", spec, sims, stim)
    assert len(bad) == 1 and bad[0].startswith(f"corner tt: {port} {sense}: timer"), bad


def swapped(text, port):
    """Deliberate test bug: the log with one port's rise and fall arrivals swapped, under
    both derates."""
    for derate in ("sdc", "unit"):
        rise = arrival_line(text, derate, port, "rise")
        fall = arrival_line(text, derate, port, "fall")
        # each line keeps its sense and takes the other's time
        rise_line = rise.group(0).replace(f" {rise.group(1)} ", f" {fall.group(1)} ")
        fall_line = fall.group(0).replace(f" {fall.group(1)} ", f" {rise.group(1)} ")
        text = text.replace(rise.group(0), rise_line).replace(fall.group(0), fall_line)
    return text


@pytest.mark.parametrize("corner", ar.CORNERS)
def test_rise_and_fall_swapped_fails_where_they_differ_by_more_than_the_tolerance(
        crossed, spec, sims, stim, corner):
    """On the port whose timer rise and fall differ most (block/arrivals.py, at REL_TOL,
    says on which ports of release1 a swap is past the tolerance at each corner)."""
    r, _ = crossed
    rows = r["corners"][corner]
    port = max(PORTS, key=lambda p: rows[p]["rise"]["timer"] - rows[p]["fall"]["timer"])
    gap = rows[port]["rise"]["timer"] - rows[port]["fall"]["timer"]
    assert gap > ar.tolerance(rows[port]["fall"]["sim_max"]), (port, gap)
    path = Path(r["timer_logs"][corner])
    bad = judged(swapped(path.read_text(), port), path, corner, spec, sims, stim)
    assert bad and all(b.startswith(f"corner {corner}: {port} ") for b in bad), bad
    assert judged(path.read_text(), path, corner, spec, sims, stim) == []


def test_the_derate_left_in_fails(tt_log, spec, sims, stim):
    """Deliberate test bug: every arrival with the SDC's 1.05 late derate still on (the
    unit lines given the sdc lines' values): the readback fails on each, naming the
    derate. (A min path taken for the max would be off by 0.95 and fail the same way.)"""
    text = tt_log[1]
    for p in PORTS:
        for s in ar.SENSES:
            sdc, unit = arrival_line(text, "sdc", p, s), arrival_line(text, "unit", p, s)
            text = text.replace(unit.group(0), sdc.group(0).replace(" sdc ", " unit ", 1))
    bad = judged(text, tt_log[0], "tt", spec, sims, stim)
    assert sum("the derate was not taken out" in b for b in bad) == 18, bad


def readback_with(ns_unit=1.0, ns_sdc=1.05, load="1e-14", slew="0.0600", start="clk",
                  end="rise", late=1.05):
    """A made-up readback of one port (q) with both arrivals, for the readback's limits."""
    lines = ["EC_LIB sky130_fd_sc_hd__tt_025C_1v80 a.lib", "EC_LIB ectype_ring__tt_025C_1v80 b.lib",
             "EC_UNITS 1e-09 1e-12", "EC_CLOCK clk 5.0000", "EC_RCX r.calibre",
             f"EC_LOAD q {load}", f"EC_SLEW clk {slew} {slew}"]
    for s in ar.SENSES:
        lines += [f"EC_ARRIVAL sdc q {s} {ns_sdc:.4f} clk {s}",
                  f"EC_ARRIVAL unit q {s} {ns_unit:.4f} {start if s == 'rise' else 'clk'} "
                  f"{end if s == 'rise' else s}"]
    return ar.read_timer_log("\n".join(lines + ["EC_DONE"]), "made.log")


def readback_failures(spec, **kw):
    """timer_figures' failures of a made-up readback, apart from its libraries and rule
    file (made-up names, which block.timing's compare refuses)."""
    _, bad = ar.timer_figures(readback_with(**kw), "tt", spec, ["q"], 0.010, 0.06)
    return [b for b in bad if "Liberty" not in b and "OpenRCX" not in b]


@pytest.mark.parametrize("sdc,ok", [(1.0509, True), (1.0511, False), (1.0491, True),
                                    (1.0489, False), (1.0, False)],
                         ids=["just inside above", "just past above", "just inside below",
                              "just past below", "derate left in"])
def test_the_derate_readback_at_its_limit(spec, sdc, ok):
    bad = readback_failures(spec, ns_sdc=sdc)
    assert (bad == []) is ok, bad
    if not ok:
        assert all("not its late derate 1.05 apart" in b for b in bad) and len(bad) == 2


@pytest.mark.parametrize("load,ok", [("1.0000004e-14", True), ("0.9999996e-14", True),
                                     ("1.000002e-14", False), ("0.999998e-14", False),
                                     ("0", False), ("NONE", False)],
                         ids=["inside above", "inside below", "past above", "past below",
                              "no load", "no port"])
def test_the_load_readback_at_its_limit(spec, load, ok):
    bad = readback_failures(spec, load=load)
    assert (bad == []) is ok, bad
    if not ok:
        assert len(bad) == 1 and "the timer's load on q" in bad[0], bad


@pytest.mark.parametrize("slew,ok", [("0.0600", True), ("0.0601", False), ("0.0599", False),
                                     ("NONE", False)])
def test_the_input_transition_readback_at_its_limit(spec, slew, ok):
    bad = readback_failures(spec, slew=slew)
    assert (bad == []) is ok, bad
    if not ok:
        assert len(bad) == 2 and all("transition on clk" in b for b in bad), bad


@pytest.mark.parametrize("kw,words", [({"start": "sin"}, "runs from sin to a rise"),
                                      ({"end": "fall"}, "runs from clk to a fall")],
                         ids=["another start", "another end"])
def test_a_path_not_from_the_clock_or_of_the_other_sense_fails(spec, kw, words):
    bad = readback_failures(spec, **kw)
    assert len(bad) == 1 and words in bad[0] and bad[0].startswith("corner tt: q rise"), bad


def test_a_port_without_a_path_fails(tt_log, spec, sims, stim):
    # deliberate test bug: the timer gives no path to one port's fall
    m = arrival_line(tt_log[1], "unit", "pout[5]", "fall")
    text = tt_log[1].replace(m.group(0), "EC_ARRIVAL unit pout[5] fall NONE NONE NONE")
    bad = judged(text, tt_log[0], "tt", spec, sims, stim)
    assert any(b == "corner tt: pout[5] fall: no path from the rise of clk" for b in bad), bad
    assert all("pout[5] fall" in b for b in bad), bad


def test_a_missing_timer_log_fails(tmp_path):
    with pytest.raises(ToolError, match=r"arrivals\.log: no timer log"):
        ar.load_timer_log(tmp_path / "arrivals.log")


@pytest.mark.parametrize("tag", [t for _, t in ar.TIMER_REQUIRED])
def test_a_log_missing_a_kind_of_line_fails_naming_it(tt_log, tag):
    text = "\n".join(l for l in tt_log[1].splitlines() if l.split()[:1] != [tag])
    with pytest.raises(ToolError, match=rf"printed no .*{tag}\b"):
        ar.read_timer_log(text, tt_log[0])


GARBLED = [("EC_ARRIVAL", "EC_ARRIVAL unit pout[3] rise 1.2x clk rise"),
           ("EC_ARRIVAL", "EC_ARRIVAL unit pout[3] rise nan clk rise"),
           ("EC_ARRIVAL", "EC_ARRIVAL unit pout[3] up 1.2 clk rise"),
           ("EC_ARRIVAL", "EC_ARRIVAL derated pout[3] rise 1.2 clk rise"),
           ("EC_LOAD", "EC_LOAD pout[3]"), ("EC_SLEW", "EC_SLEW clk 0.06"),
           ("EC_UNITS", "EC_UNITS 1e-9"), ("EC_DONE", "EC_DONE now")]


@pytest.mark.parametrize("tag,garbled", GARBLED, ids=[f"{g[0]} {i}" for i, g in enumerate(GARBLED)])
def test_a_log_with_an_unparsed_line_fails_naming_the_line(tt_log, tag, garbled):
    lines = tt_log[1].splitlines()
    n = next(i for i, l in enumerate(lines) if l.split()[:1] == [tag])
    lines[n] = garbled
    with pytest.raises(ToolError, match=rf"arrivals\.log:{n + 1}: unparsed line"):
        ar.read_timer_log("\n".join(lines), tt_log[0])


@pytest.mark.parametrize("extra", ["EC_FOO 1", "EC_DONE", "EC_ARRIVAL unit sout rise 1.0 clk rise"],
                         ids=["unknown kind", "after EC_DONE", "printed twice"])
def test_a_log_with_a_line_of_no_kind_after_done_or_twice_fails(tt_log, extra):
    lines = tt_log[1].splitlines()
    if extra.startswith("EC_ARRIVAL"):
        k = lines.index("EC_DONE")
        lines.insert(k, extra)
        n = k + 1
    else:
        lines.append(extra)
        n = len(lines)
    with pytest.raises(ToolError, match=rf"arrivals\.log:{n}: unparsed line"):
        ar.read_timer_log("\n".join(lines), tt_log[0])


# ---------------------------------------------------------------- the waveform, spoiled

def spoiled_wave(r1_work, tmp_path, edit):
    """Deliberate test bug: a copy of the session's tt waveform with its lines edited,
    edit(lines) -> lines."""
    lines = wave_of(r1_work, "tt").read_text().splitlines()
    path = tmp_path / "wave_tt.dat"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def drop_column(lines, name):
    k = lines[0].split().index(name)
    return [" ".join(w for i, w in enumerate(l.split()) if i != k) for l in lines]


SPOILED = [
    ("a port's column gone", lambda ls: drop_column(ls, "v(p_pout_3_)"),
     r"no column v\(p_pout_3_\) \(port pout\[3\]\)"),
    ("the clock's column gone", lambda ls: drop_column(ls, "v(p_clk)"), r"no column v\(p_clk\)"),
    ("cut short at a row", lambda ls: ls[:len(ls) // 2], r"the waveform ends at [\d.]+ ns, before"),
    ("cut inside a row", lambda ls: ls[:-1] + [" ".join(ls[-1].split()[:5])],
     r"wave_tt\.dat:\d+: not a row"),
    ("a value garbled", lambda ls: ls[:100] + [ls[100].replace("e", "x", 1)] + ls[101:],
     r"wave_tt\.dat:101: not a row"),
    ("empty", lambda ls: [], r"no waveform data|not a row|no column"),
]


@pytest.mark.parametrize("kind,edit,words", SPOILED, ids=[s[0] for s in SPOILED])
def test_a_spoiled_waveform_fails_naming_it(r1_work, stim, samples, tmp_path, kind, edit, words):
    wave = spoiled_wave(r1_work, tmp_path, edit)
    figs, bad = ar.sim_figures(wave, stim, PORTS, samples, "tt")
    assert figs == {} and len(bad) == 1 and bad[0].startswith("corner tt: simulation:"), bad
    assert re.search(words, bad[0]), bad


def test_a_missing_waveform_fails(stim, samples, tmp_path):
    figs, bad = ar.sim_figures(tmp_path / "wave_tt.dat", stim, PORTS, samples, "tt")
    assert figs == {} and "no waveform file" in bad[0]


def test_one_corner_cut_short_fails_alone_and_the_other_is_compared(r1_work, tmp_path):
    """Deliberate test bug: the whole check on a copy of the sim folder whose tt waveform
    is cut short: tt fails naming it, ss is compared and passes."""
    sim_dir = tmp_path / "sim"
    shutil.copytree(r1_work / "sim" / "icarus", sim_dir / "icarus")
    shutil.copytree(r1_work / "sim" / "sim_ss", sim_dir / "sim_ss")
    (sim_dir / "sim_tt").mkdir()
    lines = wave_of(r1_work, "tt").read_text().splitlines()
    (sim_dir / "sim_tt" / "wave_tt.dat").write_text("\n".join(lines[:1500]) + "\n")
    r = ar.cross_check(r1_work, DESIGN, RELEASE1, sim_dir, tmp_path / "out")
    assert not r["pass"]
    assert r["failures"][0].startswith("corner tt: simulation:") and "ends at" in r["failures"][0]
    assert all(f.startswith("corner tt:") for f in r["failures"]), r["failures"]
    assert all(x["ok"] is True for p in r["corners"]["ss"].values() for x in p.values())


@pytest.mark.parametrize("edit,words", [
    (lambda t: None, r"samples\.txt: no Icarus samples"),
    (lambda t: t.replace(" 1\n", " 2\n", 1), r"samples\.txt:\d+: not a sample"),
    (lambda t: t + t.splitlines()[0] + "\n", r"samples\.txt:\d+: .* given twice"),
    (lambda t: "", r"samples\.txt: no sample")],
    ids=["missing", "garbled", "twice", "empty"])
def test_icarus_samples_missing_or_garbled_fail(r1_work, tmp_path, edit, words):
    text = (r1_work / "sim" / "icarus" / "samples.txt").read_text()
    path = tmp_path / "samples.txt"
    new = edit(text)
    if new is not None:
        path.write_text(new)
    with pytest.raises(ToolError, match=words):
        ar.read_icarus_samples(path)


# ---------------------------------------------------------------- the compare, made up

@pytest.mark.parametrize("sim_ns,timer_ns,ok", [
    # relative branch: 15 % of 1 ns is 150 ps
    (1.0, 1.0 + 0.1499, True), (1.0, 1.0 + 0.1501, False),
    (1.0, 1.0 - 0.1499, True), (1.0, 1.0 - 0.1501, False),
    # absolute branch: 15 % of 0.1 ns is 15 ps, under the 30 ps floor
    (0.1, 0.1 + 0.0299, True), (0.1, 0.1 + 0.0301, False),
    (0.1, 0.1 - 0.0299, True), (0.1, 0.1 - 0.0301, False),
], ids=["rel above inside", "rel above past", "rel below inside", "rel below past",
        "abs above inside", "abs above past", "abs below inside", "abs below past"])
def test_the_tolerance_at_its_limit(sim_ns, timer_ns, ok):
    assert ar.agrees(timer_ns, sim_ns) is ok
    sim = {"q": {s: dict(sim_max=sim_ns, sim_min=sim_ns, n=1, expected=1) for s in ar.SENSES}}
    timer = {"q": {"rise": timer_ns, "fall": sim_ns}}
    rows, bad, notes = ar.compare(timer, sim, ["q"], "tt")
    assert (bad == []) is ok and notes == []
    assert rows["q"]["fall"]["ok"] is True and rows["q"]["rise"]["ok"] is ok
    if not ok:
        assert len(bad) == 1 and bad[0].startswith("corner tt: q rise: timer")


def test_the_branches_meet_at_200_ps():
    assert ar.tolerance(0.2) == pytest.approx(0.030)
    assert ar.tolerance(0.19) == 0.030 and ar.tolerance(0.21) == pytest.approx(0.0315)


def test_one_port_failing_while_the_rest_pass():
    sim = {p: {s: dict(sim_max=1.0, sim_min=0.99, n=2, expected=2) for s in ar.SENSES}
           for p in PORTS}
    timer = {p: {s: 1.05 for s in ar.SENSES} for p in PORTS}
    timer["pout[4]"]["fall"] = 1.2
    _, bad, _ = ar.compare(timer, sim, PORTS, "ss")
    assert len(bad) == 1 and bad[0].startswith("corner ss: pout[4] fall: timer 1.2000 ns"), bad


@pytest.mark.parametrize("delays", [[1.0, 1.3], [1.3, 1.0]], ids=["least first", "least last"])
def test_the_greatest_delay_is_compared_in_either_order(delays):
    hi, lo, n = ar.delay_stats(delays)
    assert (hi, lo, n) == (1.3, 1.0, 2)
    sim = {"q": {s: dict(sim_max=hi, sim_min=lo, n=n, expected=n) for s in ar.SENSES}}
    _, bad, _ = ar.compare({"q": {s: 1.3 for s in ar.SENSES}}, sim, ["q"], "tt")
    assert bad == []
    # the least taken for the greatest: 300 ps apart, past 15 % of 1.0 ns
    least = {"q": {s: dict(sim_max=lo, sim_min=lo, n=n, expected=n) for s in ar.SENSES}}
    _, bad, _ = ar.compare({"q": {s: 1.3 for s in ar.SENSES}}, least, ["q"], "tt")
    assert len(bad) == 2


def test_a_sense_missing_from_the_simulation_fails_unless_the_stimulus_gives_none():
    timer = {"q": {"rise": 1.0, "fall": 1.0}}
    none_given = {"q": {"rise": dict(sim_max=1.0, sim_min=1.0, n=1, expected=1),
                        "fall": dict(sim_max=None, sim_min=None, n=0, expected=0)}}
    rows, bad, notes = ar.compare(timer, none_given, ["q"], "tt")
    assert bad == [] and rows["q"]["fall"]["ok"] is None
    assert len(notes) == 1 and "q fall: absent on both sides" in notes[0]
    given = copy.deepcopy(none_given)
    given["q"]["fall"]["expected"] = 2
    _, bad, notes = ar.compare(timer, given, ["q"], "tt")
    assert bad == ["corner tt: q fall: no fall in the simulation (Icarus's samples give 2)"]
    _, bad, _ = ar.compare({"q": {"rise": 1.0}}, given, ["q"], "tt")
    assert "corner tt: q fall: no fall in the simulation (Icarus's samples give 2)" in bad
    _, bad, _ = ar.compare({"q": {"fall": 1.0}}, none_given, ["q"], "tt")
    assert bad == ["corner tt: q rise: no arrival from the timer"]
    _, bad, _ = ar.compare(timer, {}, ["q"], "tt")
    assert len(bad) == 2 and all("no figures from the simulation" in b for b in bad)


@pytest.mark.parametrize("order", [(-0.1, 0.05), (0.05, -0.1)], ids=["least first", "least last"])
def test_the_spread_is_least_and_greatest(order):
    rows = {p: {"rise": dict(timer=1.0 + d, sim_max=1.0, limit=0.15)} for p, d in zip("ab", order)}
    rows["c"] = {"rise": dict(timer=9.0, sim_max=1.0, limit=None)}     # not compared
    lo, hi = ar.spread(rows)
    assert (round(lo, 9), round(hi, 9)) == (-0.1, 0.05)
    assert ar.spread({}) == (None, None)


# ---------------------------------------------------------------- crossings and delays, made up

def test_crossings_are_interpolated_with_their_sense():
    t = [0.0, 1.0, 2.0, 3.0, 4.0]
    y = [0.0, 0.4, 1.6, 1.8, 0.0]
    x = ar.crossings(t, y, 0.9)
    assert [s for _, s in x] == ["rise", "fall"]
    assert x[0][0] == pytest.approx(1.0 + 0.5 / 1.2) and x[1][0] == pytest.approx(3.5)
    # a sample exactly at the level is above it: one crossing, at that sample
    assert ar.crossings([0.0, 1.0, 2.0], [0.0, 0.9, 1.8], 0.9) == [(1.0, "rise")]
    assert ar.crossings([0.0, 1.0], [0.0, 0.0], 0.9) == []


@pytest.fixture(scope="module")
def two():
    return st.read(TWO_PORTS)


def ramp(events, t):
    """A made-up level of VDD: events [(ns of the 50 % crossing, level)] from 0 at time 0,
    each a 0.1 ns linear ramp centred on its time."""
    v = 0.0
    for at, lvl in events:
        if t >= at + 0.05:
            v = lvl
        elif t > at - 0.05:
            return TT_VDD * (v + (lvl - v) * (t - (at - 0.05)) / 0.1)
    return TT_VDD * v


def made_wave(path, q_events, p_events, end_ns=40.0):
    """A waveform file as block.sim writes it, the clock as the stimulus drives it (rises
    from 5, 15, 25, 35 ns, 0.1 ns edges), q and p as given, on a 10 ps grid."""
    # each clock move a 0.1 ns ramp from its start, so its 50 % point 0.05 ns after it
    clk = sorted([(k * 10 + 5.05, 1) for k in range(4)] + [(k * 10 + 0.05, 0) for k in range(1, 4)])
    names = ["time"] + [f"v({node(x)})" for x in ("clk", "q", "p")]
    rows = []
    for i in range(round(end_ns * 100) + 1):
        t = i / 100
        rows.append(" ".join(f"{v:.9e}" for v in
                             (t * 1e-9, ramp(clk, t), ramp(q_events, t), ramp(p_events, t))))
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return path


def made_samples(q_levels, p_levels):
    """Icarus's samples of q and p at 9 ns into each of the 4 cycles."""
    out = {}
    for port, levels in (("q", q_levels), ("p", p_levels)):
        for k, v in enumerate(levels):
            out[(k * 10000 + 9000, port)] = v
    return out


@pytest.mark.parametrize("first,second", [(1.0, 1.3), (1.3, 1.0)],
                         ids=["least first", "least last"])
def test_made_up_delays_in_either_order(two, tmp_path, first, second):
    """q rises 1.0 then (after a fall) 1.3 ns after the clock, or the other way round:
    the greatest rise delay is 1.3 ns either way, the least 1.0 ns."""
    q = [(15.05 + first, 1), (25.05 + 0.8, 0), (35.05 + second, 1)]
    p = [(15.05 + 0.5, 1)]
    wave = made_wave(tmp_path / "w.dat", q, p)
    figs, bad = ar.sim_figures(wave, two, ["q", "p"], made_samples([0, 1, 0, 1], [0, 1, 1, 1]),
                               "tt")
    assert bad == [], bad
    rise = figs["q"]["rise"]
    assert (round(rise["sim_max"], 6), round(rise["sim_min"], 6), rise["n"]) == (1.3, 1.0, 2)
    assert round(figs["q"]["fall"]["sim_max"], 6) == 0.8 and figs["q"]["fall"]["n"] == 1
    # p rises once and never falls, as its samples give: the fall is absent on both sides
    assert figs["p"]["fall"] == dict(sim_max=None, sim_min=None, n=0, expected=0)
    _, bad, notes = ar.compare({"q": {"rise": 1.3, "fall": 0.8}, "p": {"rise": 0.5, "fall": 0.4}},
                               figs, ["q", "p"], "tt")
    assert bad == [] and len(notes) == 1 and notes[0].startswith("corner tt: p fall: absent")


def test_a_glitch_or_a_lost_transition_fails_by_cycle(two, tmp_path):
    # q rises and falls back inside the cycle of the rise at 25 ns (a glitch Icarus's
    # samples do not have); p does not move where its samples give a rise
    q = [(15.05 + 1.0, 1), (25.05 + 0.8, 0), (25.05 + 2.0, 1), (25.05 + 2.5, 0)]
    wave = made_wave(tmp_path / "w.dat", q, [])
    _, bad = ar.sim_figures(wave, two, ["q", "p"], made_samples([0, 1, 0, 0], [0, 1, 1, 1]), "tt")
    assert bad == ["corner tt: q on the clock rise at 25 ns: the simulation moves fall rise "
                   "fall, Icarus's samples give fall",
                   "corner tt: p on the clock rise at 15 ns: the simulation moves not, "
                   "Icarus's samples give rise"], bad


def test_a_transition_before_the_phase_ends_is_not_counted(two, tmp_path):
    """q's move on the clock rise at 5 ns (inside its initialising phase) is no delay."""
    q = [(5.05 + 0.3, 1), (15.05 + 1.0, 0)]
    wave = made_wave(tmp_path / "w.dat", q, [])
    figs, bad = ar.sim_figures(wave, two, ["q", "p"], made_samples([1, 0, 0, 0], [0, 0, 0, 0]),
                               "tt")
    assert bad == [] and figs["q"]["rise"]["n"] == 0 and figs["q"]["fall"]["n"] == 1


@pytest.mark.parametrize("end_ns,ok", [(40.0, True), (39.99, False)], ids=["to the end", "short"])
def test_a_waveform_must_reach_the_transients_end(two, tmp_path, end_ns, ok):
    wave = made_wave(tmp_path / "w.dat", [(15.05 + 1.0, 1)], [], end_ns=end_ns)
    _, bad = ar.sim_figures(wave, two, ["q", "p"], made_samples([0, 1, 1, 1], [0, 0, 0, 0]), "tt")
    assert (bad == []) is ok, bad
    if not ok:
        assert "the waveform ends at 39.99 ns, before the transient's 40 ns" in bad[0]


def test_an_icarus_sample_missing_or_x_around_a_rise_fails(two, tmp_path):
    wave = made_wave(tmp_path / "w.dat", [(15.05 + 1.0, 1)], [])
    s = made_samples([0, 1, 1, 1], [0, 0, 0, 0])
    del s[(9000, "q")]
    s[(29000, "p")] = None
    _, bad = ar.sim_figures(wave, two, ["q", "p"], s, "tt")
    assert "corner tt: no Icarus sample of q before the clock rise at 15 ns (within its cycle)" \
        in bad, bad
    assert any("Icarus gives x for p around the clock rise at 25 ns" in b for b in bad), bad


def test_a_clock_that_does_not_rise_fails(two, tmp_path):
    wave = made_wave(tmp_path / "w.dat", [], [])
    lines = wave.read_text().splitlines()
    # the clock held low from 24 ns on
    out = [lines[0]] + [" ".join(w if i != 1 or float(l.split()[0]) < 24e-9 else "0.0"
                                 for i, w in enumerate(l.split())) for l in lines[1:]]
    wave.write_text("\n".join(out) + "\n")
    _, bad = ar.sim_figures(wave, two, ["q", "p"], made_samples([0] * 4, [0] * 4), "tt")
    assert len(bad) == 2 and all("the clock does not rise through half VDD after 25 ns" in b
                                 for b in bad), bad


# ---------------------------------------------------------------- inputs

def liberty_head(path, **values):
    keys = dict({k: 50.0 for k in ar.DELAY_KEYS}, slew_lower_threshold_pct_rise=20.0,
                slew_upper_threshold_pct_rise=80.0, slew_lower_threshold_pct_fall=20.0,
                slew_upper_threshold_pct_fall=80.0, slew_derate_from_library=1.0)
    keys.update(values)
    body = "".join(f"    {k} : {v};\n" for k, v in keys.items() if v is not None)
    path.write_text(f"library (x) {{\n{body}  cell (a) {{\n    slew_derate_from_library : 9;\n"
                    f"  }}\n}}\n")
    return path


def test_bench_slew_from_the_liberty_thresholds(tmp_path):
    a = liberty_head(tmp_path / "a.lib")
    assert ar.bench_slew(0.1, [a]) == pytest.approx(0.06)
    wide = liberty_head(tmp_path / "w.lib", slew_lower_threshold_pct_rise=10.0,
                        slew_upper_threshold_pct_rise=90.0, slew_lower_threshold_pct_fall=10.0,
                        slew_upper_threshold_pct_fall=90.0)
    assert ar.bench_slew(0.1, [wide]) == pytest.approx(0.08)
    half = liberty_head(tmp_path / "h.lib", slew_derate_from_library=0.5)
    assert ar.bench_slew(0.1, [half]) == pytest.approx(0.12)
    with pytest.raises(ToolError, match="measure transitions differently"):
        ar.bench_slew(0.1, [a, wide])
    uneven = liberty_head(tmp_path / "u.lib", slew_upper_threshold_pct_fall=70.0)
    with pytest.raises(ToolError, match="measure transitions differently"):
        ar.bench_slew(0.1, [uneven])


@pytest.mark.parametrize("values,words", [
    ({"slew_upper_threshold_pct_fall": None}, r"a\.lib: no slew_upper_threshold_pct_fall before"),
    ({"slew_derate_from_library": "one"}, r"a\.lib:\d+: slew_derate_from_library 'one' is not"),
    ({"slew_lower_threshold_pct_rise": 90.0}, r"a\.lib: slew thresholds 90.0 and 80.0"),
], ids=["missing", "not a number", "upside down"])
def test_a_bad_liberty_head_fails(tmp_path, values, words):
    with pytest.raises(ToolError, match=words):
        ar.bench_slew(0.1, [liberty_head(tmp_path / "a.lib", **values)])


def test_a_delay_threshold_other_than_half_is_named(tmp_path):
    a = liberty_head(tmp_path / "a.lib", output_threshold_pct_rise=49.0)
    assert ar.delay_thresholds([a]) == [(str(a), "output_threshold_pct_rise", 49.0)]


def test_the_timed_ports_are_the_specs_and_a_pattern_of_none_fails(spec, stim):
    assert ar.timed_ports(spec, stim) == PORTS
    other = dict(spec, io=dict(spec["io"], outputs=["pout[*]", "sout", "qout"]))
    with pytest.raises(ToolError, match=r"io\.outputs qout matches no output"):
        ar.timed_ports(other, stim)


def test_unknown_corners_and_a_missing_run_fail(tmp_path):
    with pytest.raises(ToolError, match="corners"):
        ar.cross_check(tmp_path, DESIGN, RELEASE1, tmp_path, tmp_path / "out", ("tt", "xx"))
    with pytest.raises(ToolError, match="no 6_final.odb"):
        ar.cross_check(tmp_path, DESIGN, RELEASE1, tmp_path, tmp_path / "out")
    assert not (tmp_path / "out").exists()
