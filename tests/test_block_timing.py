"""The routed block's timing from its committed spec (block/timing.py, blocks/release1).

The session's one sign-off of blocks/release1 (conftest.release1), whose timing stage
timed the routed block once at tt, ss and ff; the cases below compare
that run with copies of the spec, the SDC and the logs that differ in one value each,
and judge made-up slacks just past and just inside each limit.
"""
import copy
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import conftest
from block import timing
from block.timing import (INF, chain_failures, compare, corner_timing, figures, parse_sdc,
                          rc_order_failures, read_corner, read_spec, verdict, worst)
from common import kit
from common.paths import REPO, library_lib
from common.run import ToolError
from orfs import run

RELEASE1 = REPO / "blocks" / "release1"
SPEC = RELEASE1 / "timing.toml"
PLANT_BUFFER = REPO / "tests" / "cases" / "block_timing_buffer_in_chain.tcl"
DESIGN = "release1"


@pytest.fixture(scope="module")
def r1_work(release1):
    """The work folder of the session's sign-off of the block (conftest.release1)."""
    return release1[0]


@pytest.fixture(scope="module")
def timed(release1):
    """That sign-off's timing stage: block.timing.corner_timing on its run."""
    r = release1[1]["timing"]
    assert r is not None, release1[1]["failures"]
    print("\n" + "\n".join(timing.table(r)))
    return r


@pytest.fixture(scope="module")
def flow_sdc(r1_work):
    return (run.flow_dir(r1_work, "results", DESIGN) / "6_final.sdc").read_text()


def spec_copy(tmp_path, old, new, count=1):
    """A copy of the committed spec with `old` (which must be there) replaced by `new`."""
    text = SPEC.read_text()
    assert text.count(old) >= count, f"'{old}' not in {SPEC}"
    path = tmp_path / "timing.toml"
    path.write_text(text.replace(old, new, count))
    return path


def results_copy(r1_work, tmp_path, sdc_text=None):
    """A work folder holding copies of the run's 6_final.odb and 6_final.sdc (or the
    given SDC text): what corner_timing reads."""
    src = run.flow_dir(r1_work, "results", DESIGN)
    dst = run.flow_dir(tmp_path / "work", "results", DESIGN)
    dst.mkdir(parents=True)
    shutil.copyfile(src / "6_final.odb", dst / "6_final.odb")
    (dst / "6_final.sdc").write_text(sdc_text if sdc_text is not None
                                     else (src / "6_final.sdc").read_text())
    return tmp_path / "work", dst


# ---------------------------------------------------------------- the real run

def test_release1_meets_its_spec_at_every_corner(timed):
    assert timed["pass"], timed["failures"]
    assert timed["mismatches"] == []
    assert set(timed["corners"]) == {"tt", "ss", "ff"}


def test_each_corner_loaded_its_own_liberty_pair_and_rule_file(timed):
    """Read back from the timer (get_libs) and from OpenRCX's own log line: the kit's and
    the library's Liberty of the corner, nothing of another, and the corner's rule file."""
    spec = read_spec(SPEC)
    for c, rb in timed["readbacks"].items():
        lib = spec["corners"][c]["liberty"]
        assert [x["name"] for x in rb["libs"]] == [f"sky130_fd_sc_hd__{lib}", f"ectype_ring__{lib}"]
        assert [Path(x["file"]).name for x in rb["libs"]] == \
            [f"sky130_fd_sc_hd__{lib}.lib", f"ectype_ring__{lib}.lib"]
        assert rb["rcx"] == [str(kit.kit_root() / spec["corners"][c]["rc_file"])]
        assert rb["units"] == (1e-9, 1e-12)


def test_worst_slacks_are_reported_at_every_corner_and_met_where_asked(timed):
    c = timed["corners"]
    for corner, f in c.items():
        for key in ("setup_ws", "hold_ws", "chain_hold_ws"):
            assert f[key] != INF, (corner, key)
        # eight flip-flop D pins, every one timed
        assert len(f["regs"]) == 8 and all(r["setup"] != INF and r["hold"] != INF
                                           for r in f["regs"])
    assert c["ss"]["setup_ws"] >= 0
    for corner in ("ff", "tt"):
        assert c[corner]["hold_ws"] >= 0 and c[corner]["chain_hold_ws"] >= 0


def test_extracted_capacitance_follows_the_corners_rc(timed):
    """From the tools' own numbers: max RC (ss) above nominal (tt) above min (ff)."""
    cap = {c: f["cap_ff"] for c, f in timed["corners"].items()}
    assert cap["ss"] > cap["tt"] > cap["ff"], cap
    spec = read_spec(SPEC)
    assert rc_order_failures(cap, spec) == []
    swapped = dict(cap, ss=cap["ff"], ff=cap["ss"])
    bad = rc_order_failures(swapped, spec)
    assert bad and any("corner ss" in b for b in bad), bad


def test_the_shift_register_is_wired_stage_to_stage(timed):
    spec = read_spec(SPEC)
    for rb in timed["readbacks"].values():
        assert chain_failures(rb, spec) == []
        nets = rb["chain_nets"]
        for a, b in zip(spec["shift_register"]["stages"], spec["shift_register"]["stages"][1:]):
            assert nets[f"{a}/Q"] == nets[f"{b}/D"] != "NONE"


def test_command_line_prints_the_table(r1_work, tmp_path):
    p = subprocess.run([sys.executable, "-m", "block.timing", str(r1_work), str(RELEASE1),
                        "--out", str(tmp_path / "out")], cwd=REPO, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "block.timing release1: PASS" in p.stdout
    for c in ("tt", "ss", "ff"):
        assert re.search(rf"^{c}\s", p.stdout, re.M), p.stdout


def test_command_line_with_a_bad_spec_fails_in_one_line(r1_work, tmp_path):
    block = tmp_path / "block"
    block.mkdir()
    (block / "timing.toml").write_text(SPEC.read_text().replace("period_ns = 5.0",
                                                                'period_ns = "5"'))
    p = subprocess.run([sys.executable, "-m", "block.timing", str(r1_work), str(block),
                        "--out", str(tmp_path / "out")], cwd=REPO, capture_output=True,
                       text=True)
    conftest.one_clear_line(p, 1, "timing.toml:", "clock.period_ns")
    assert not (tmp_path / "out").exists()


# ---------------------------------------------------------------- the spec against the run

CHANGED = [
    # (kind, old text, new text, words the mismatch must hold); each new value just
    # past the SDC's 4 decimals
    ("period", "period_ns = 5.0", "period_ns = 5.0001", "clock period"),
    ("input delay", "input_delay_ns = 1.0", "input_delay_ns = 1.0001", "input delay of sin"),
    ("output delay", "output_delay_ns = 1.0", "output_delay_ns = 0.9999",
     "output delay of pout[0]"),
    ("uncertainty", "uncertainty_ns = 0.1", "uncertainty_ns = 0.1001", "clock uncertainty"),
    ("derate early", "early = 0.95", "early = 0.9499", "derate early"),
    ("derate late", "late = 1.05", "late = 1.0501", "derate late"),
    ("max transition", "max_transition_ns = 1.0", "max_transition_ns = 0.9999", "max transition"),
    ("max capacitance", "max_capacitance_pf = 0.05", "max_capacitance_pf = 0.0501",
     "max capacitance"),
    ("a corner's RC file", "sky130A.max.calibre", "sky130A.max.magic", "corner ss: OpenRCX read"),
    ("a corner's RC pair", 'rc = "min"\nrc_file = "libs.tech/openlane/rules.openrcx.sky130A.min',
     'rc = "nom"\nrc_file = "libs.tech/openlane/rules.openrcx.sky130A.nom',
     "corner ff: OpenRCX read"),
    ("a corner's Liberty", 'liberty = "tt_025C_1v80"', 'liberty = "tt_100C_1v80"',
     "corner tt: Liberty sky130_fd_sc_hd__tt_100C_1v80"),
    ("the clock's name", 'name = "clk"', 'name = "clk2"', "clock clk"),
    ("the design", 'design = "release1"', 'design = "release2"', "design: SDC current_design"),
    ("a self-timed port left out", '"r1", ', "", "port r1: neither timed"),
    ("a self-timed port timed", 'inputs = ["sin"]', 'inputs = ["sin", "lreq"]',
     "input delay of lreq: none in the SDC"),
]


@pytest.mark.parametrize("kind,old,new,words", CHANGED, ids=[c[0] for c in CHANGED])
def test_a_spec_with_one_value_changed_fails_naming_it(timed, flow_sdc, tmp_path, kind, old,
                                                       new, words):
    text = SPEC.read_text()
    if kind == "a self-timed port timed":
        text = text.replace('"lreq", ', "")
    path = tmp_path / "timing.toml"
    assert old in text
    path.write_text(text.replace(old, new, 1))
    bad = compare(flow_sdc, timed["readbacks"], read_spec(path))
    assert bad, kind
    assert any(words in b for b in bad), bad


@pytest.mark.parametrize("old,new", [("period_ns = 5.0", "period_ns = 5"),
                                     ("max_capacitance_pf = 0.05", "max_capacitance_pf = 5e-2"),
                                     ("period_ns = 5.0", "period_ns = 5.00000049"),
                                     ("late = 1.05", "late = 1.0499999")],
                         ids=["5 for 5.0", "5e-2 for 0.05", "within 1e-6", "within 1e-6 below"])
def test_the_same_value_written_another_way_passes(timed, flow_sdc, tmp_path, old, new):
    assert compare(flow_sdc, timed["readbacks"], read_spec(spec_copy(tmp_path, old, new))) == []


def test_a_spec_with_one_corner_missing_fails(tmp_path):
    text = SPEC.read_text()
    start = text.index("# ff: fast devices")
    end = text.index("# The 8-bit shift register")
    path = tmp_path / "timing.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(ToolError, match=r"timing\.toml: no corner ff"):
        read_spec(path)


def test_a_spec_corner_with_no_sta_run_fails(timed, flow_sdc):
    spec = read_spec(SPEC)
    extra = copy.deepcopy(spec)
    extra["corners"]["ss_cold"] = dict(spec["corners"]["ss"], liberty="ss_n40C_1v60")
    bad = compare(flow_sdc, timed["readbacks"], extra)
    assert "corner ss_cold: no STA run" in bad
    fewer = {c: rb for c, rb in timed["readbacks"].items() if c != "ss"}
    assert "corner ss: no STA run" in compare(flow_sdc, fewer, spec)
    corners = {c: f for c, f in timed["corners"].items() if c != "ss"}
    assert "corner ss: setup not judged: no figures" in verdict(corners, spec)


def test_a_library_of_another_corner_loaded_beside_fails(timed, flow_sdc):
    rbs = copy.deepcopy(timed["readbacks"])
    rbs["ss"]["libs"].append(dict(name="ectype_ring__tt_025C_1v80", file="x.lib"))
    bad = compare(flow_sdc, rbs, read_spec(SPEC))
    assert bad == ["corner ss: Liberty ectype_ring__tt_025C_1v80 loaded beside the spec's "
                   "ss_100C_1v60"], bad


@pytest.mark.parametrize("edit,words", [
    (lambda rb: rb.update(rcx=rb["rcx"] * 2), "OpenRCX read"),
    (lambda rb: rb.update(units=(1e-12, 1e-12)), "units"),
    (lambda rb: rb.update(clocks={"clk": 2.3939}), "the timer's clocks"),
], ids=["two rule files", "other units", "another period in the timer"])
def test_a_corner_readback_at_odds_with_the_spec_fails(timed, flow_sdc, edit, words):
    rbs = copy.deepcopy(timed["readbacks"])
    edit(rbs["tt"])
    bad = compare(flow_sdc, rbs, read_spec(SPEC))
    assert len(bad) == 1 and bad[0].startswith("corner tt:") and words in bad[0], bad


# ---------------------------------------------------------------- bad specs

BAD_SPECS = [
    ("not TOML", "[clock]\nname", "[clock\nname", r"timing\.toml:\d+: not TOML"),
    ("a string for a number", "period_ns = 5.0", 'period_ns = "5"',
     r"timing\.toml:16: clock\.period_ns must be a number"),
    ("a bool for a number", "period_ns = 5.0", "period_ns = true",
     r"timing\.toml:16: clock\.period_ns must be a number"),
    ("a zero period", "period_ns = 5.0", "period_ns = 0.0",
     r":16: clock\.period_ns must be above 0"),
    ("a negative delay", "input_delay_ns = 1.0", "input_delay_ns = -0.001",
     r":\d+: io\.input_delay_ns must be at least 0"),
    ("an unknown key", "period_ns = 5.0", "perod_ns = 5.0",
     r"timing\.toml:16: clock\.perod_ns is not a key"),
    ("a missing key", "uncertainty_ns = 0.1\n", "",
     r"timing\.toml: no clock\.uncertainty_ns$"),
    ("a missing table", "[limits]", "[limit]", r"timing\.toml: no \[limits\] table"),
    ("an unknown table", "[derate]", "[derates]\nearly = 0.95\n[derate]",
     r"timing\.toml:\d+: \[derates\] is not a table"),
    ("an unknown RC", 'rc = "max"', 'rc = "typ"', r":\d+: corners\.ss\.rc must be one of"),
    ("a rule file of another RC", "sky130A.max.calibre", "sky130A.min.calibre",
     r":\d+: corners\.ss\.rc_file .* is not a rule file of RC max"),
    ("an unknown check", 'must_meet = ["setup"]', 'must_meet = ["setpu"]',
     r":\d+: corners\.ss\.must_meet 'setpu' is not a check"),
    ("an early derate above 1", "early = 0.95", "early = 1.0001", r":\d+: derate\.early"),
    ("a late derate below 1", "late = 1.05", "late = 0.9999", r":\d+: derate\.late"),
    ("one stage", 'stages = ["sr0", "sr1", "sr2", "sr3", "sr4", "sr5", "sr6", "sr7"]',
     'stages = ["sr0"]', r":\d+: shift_register\.stages needs two"),
    ("a port twice", 'outputs = ["pout[*]", "sout"]', 'outputs = ["pout[*]", "sout", "sin"]',
     r":\d+: io\.outputs names sin, already in io\.inputs"),
]


@pytest.mark.parametrize("kind,old,new,message", BAD_SPECS, ids=[b[0] for b in BAD_SPECS])
def test_a_bad_spec_is_an_error_at_its_line(tmp_path, kind, old, new, message):
    path = spec_copy(tmp_path, old, new)
    with pytest.raises(ToolError, match=message):
        read_spec(path)


@pytest.mark.parametrize("old,new", [("early = 0.95", "early = 1.0"), ("late = 1.05", "late = 1.0"),
                                     ("input_delay_ns = 1.0", "input_delay_ns = 0.0")],
                         ids=["early 1", "late 1", "delay 0"])
def test_a_spec_just_inside_its_bounds_reads(tmp_path, old, new):
    read_spec(spec_copy(tmp_path, old, new))


def test_the_committed_spec_reads_and_a_missing_one_fails(tmp_path):
    spec = read_spec(SPEC)
    assert spec["clock"]["period_ns"] == 5.0 and set(spec["corners"]) == {"tt", "ss", "ff"}
    with pytest.raises(ToolError, match="no timing spec"):
        read_spec(tmp_path / "timing.toml")


# ---------------------------------------------------------------- the SDC the flow wrote

GARBLED_SDC = [
    ("an unknown command", "set_load 0.01 [get_ports {sout}]\n", "command set_load"),
    ("an option not taken", "set_timing_derate -early -cell_delay 0.9500\n", "option -cell_delay"),
    ("a limit on ports", "set_max_transition 1.0 [get_ports {sin}]\n", "not on the design"),
    ("an unbalanced brace", "set_input_delay 1.0 -clock [get_clocks {clk}] [get_ports {sin]\n",
     "no closing"),
    ("a word that is no number", "set_max_capacitance 0.05x [current_design]\n", "0.05x"),
    ("a continued line at the end", "set_max_capacitance 0.05 \\\n", "continued command"),
]


@pytest.mark.parametrize("kind,line,words", GARBLED_SDC, ids=[g[0] for g in GARBLED_SDC])
def test_an_sdc_command_that_does_not_parse_is_an_error_at_its_line(timed, flow_sdc, kind, line,
                                                                    words):
    text = flow_sdc + line
    n = len(flow_sdc.splitlines()) + 1
    with pytest.raises(ToolError, match=rf"6_final\.sdc:{n}: .*{re.escape(words)}"):
        compare(text, timed["readbacks"], read_spec(SPEC))


SDC_EDITS = [
    ("one port's delay changed",
     "set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pout[3]}]",
     "set_output_delay 1.0001 -clock [get_clocks {clk}] -add_delay [get_ports {pout[3]}]",
     ["output delay of pout[3]: SDC 1.0001, spec 1.0"]),
    ("one port's delay gone",
     "set_output_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {pout[5]}]\n", "",
     ["output delay of pout[5]: none in the SDC, spec 1.0"]),
    ("a self-timed port with a delay", "set_input_delay 1.0000",
     "set_input_delay 1.0000 -clock [get_clocks {clk}] -add_delay [get_ports {lreq}]\n"
     "set_input_delay 1.0000",
     ["input delay of lreq: SDC 1.0 on a port the spec states self-timed"]),
    ("the late derate gone", "set_timing_derate -late 1.0500\n", "",
     ["derate late: none in the SDC, spec 1.05"]),
    ("the period changed", "-period 5.0000", "-period 5.0001",
     ["clock period: SDC 5.0001, spec 5.0"]),
    ("a delay on another clock", "-clock [get_clocks {clk}] -add_delay [get_ports {sin}]",
     "-clock [get_clocks {vclk}] -add_delay [get_ports {sin}]",
     ["input delay of sin: on clock vclk, spec clk"]),
    ("the uncertainty doubled", "set_clock_uncertainty 0.1000 clk",
     "set_clock_uncertainty 0.1000 clk\nset_clock_uncertainty -hold 0.2000 clk",
     ["clock uncertainty: SDC 0.2, spec 0.1"]),
]


@pytest.mark.parametrize("kind,old,new,want", SDC_EDITS, ids=[s[0] for s in SDC_EDITS])
def test_an_sdc_with_one_value_off_fails_naming_only_it(timed, flow_sdc, kind, old, new, want):
    assert old in flow_sdc
    bad = compare(flow_sdc.replace(old, new, 1), timed["readbacks"], read_spec(SPEC))
    assert bad == want


def test_an_sdc_with_a_continued_line_reads_the_same(flow_sdc):
    old = "set_input_delay 1.0000 -clock"
    assert parse_sdc(flow_sdc.replace(old, "set_input_delay 1.0000 \\\n  -clock"), "x") == \
        parse_sdc(flow_sdc, "x")


@pytest.mark.parametrize("gone", ["6_final.sdc", "6_final.odb"])
def test_a_run_without_its_sdc_or_odb_fails(r1_work, tmp_path, gone):
    work, results = results_copy(r1_work, tmp_path)
    (results / gone).unlink()
    with pytest.raises(ToolError, match=f"no {re.escape(gone)}"):
        corner_timing(work, DESIGN, read_spec(SPEC), tmp_path / "out")


def test_a_garbled_sdc_stops_before_any_run(r1_work, tmp_path):
    work, _ = results_copy(r1_work, tmp_path, sdc_text="create_clock -period {5\n")
    with pytest.raises(ToolError, match=r"6_final\.sdc:1: unparsed"):
        corner_timing(work, DESIGN, read_spec(SPEC), tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_a_garbled_odb_fails_every_corner(r1_work, tmp_path):
    work, results = results_copy(r1_work, tmp_path)
    (results / "6_final.odb").write_bytes(b"not an odb\n")
    r = corner_timing(work, DESIGN, read_spec(SPEC), tmp_path / "out")
    assert not r["pass"] and r["corners"] == {}
    for c in ("tt", "ss", "ff"):
        assert any(f.startswith(f"corner {c}: STA failed") for f in r["failures"]), r["failures"]
        assert f"corner {c}: no STA run" in r["mismatches"]


def test_a_buffer_planted_between_two_stages_is_caught(r1_work, tmp_path):
    """Deliberate test bug: a copy of 6_final.odb with a kit buffer between sr3 and sr4
    (tests/cases/block_timing_buffer_in_chain.tcl); only the chain check fails."""
    work, results = results_copy(r1_work, tmp_path)
    src = run.flow_dir(r1_work, "results", DESIGN) / "6_final.odb"
    p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(PLANT_BUFFER)],
                       cwd=tmp_path, capture_output=True, text=True,
                       env=dict(os.environ, EC_ODB_IN=str(src),
                                EC_ODB_OUT=str(results / "6_final.odb"), EC_FROM="sr3",
                                EC_TO="sr4"))
    assert p.returncode == 0 and "EC_PLANTED" in p.stdout, p.stdout + p.stderr
    r = corner_timing(work, DESIGN, read_spec(SPEC), tmp_path / "out")
    assert r["failures"] == ["shift register: sr3/Q (net net12) is not wired straight to "
                             "sr4/D (net planted_net)"], r["failures"]


def with_flow_corner(monkeypatch, corner, edit):
    """Deliberate test bug: block.timing's flow_corner, in this test's memory only, gives
    `corner` what edit(its real inputs) returns; the other corners are left alone."""
    real = timing.flow_corner
    monkeypatch.setattr(timing, "flow_corner",
                        lambda c: edit(real(c)) if c == corner else real(c))


def test_a_missing_rule_file_fails_its_corner_alone(r1_work, tmp_path, monkeypatch):
    with_flow_corner(monkeypatch, "ss", lambda fc: dict(fc, rcx=tmp_path / "none.calibre"))
    r = corner_timing(r1_work, DESIGN, read_spec(SPEC), tmp_path / "out")
    assert set(r["corners"]) == {"tt", "ff"}
    assert [f for f in r["failures"] if not f.startswith("corner ss:")] == [], r["failures"]
    assert any(f.startswith("corner ss: STA failed") for f in r["failures"])
    assert "corner ss: no STA run" in r["mismatches"]
    assert "corner ss: setup not judged: no figures" in r["failures"]


def test_the_readback_is_the_tools_own(r1_work, tmp_path, monkeypatch):
    """Deliberate test bug: ss timed with tt's library Liberty beside the kit's ss one and
    with the min rule file; the run's own readback must show both."""
    with_flow_corner(monkeypatch, "ss", lambda fc: dict(
        fc, libs=[fc["libs"][0], library_lib("tt")], rcx=timing.rcx_rules("min")))
    r = corner_timing(r1_work, DESIGN, read_spec(SPEC), tmp_path / "out")
    ss = [f for f in r["failures"] if f.startswith("corner ss")]
    assert any("Liberty ectype_ring__ss_100C_1v60 (spec liberty ss_100C_1v60) not loaded" in f
               for f in ss), ss
    assert any("Liberty ectype_ring__tt_025C_1v80 loaded beside" in f for f in ss), ss
    assert any("OpenRCX read" in f and "sky130A.min.calibre" in f for f in ss), ss
    # and the tool's own capacitance puts ss (now min RC) below tt (nom)
    assert any(f.startswith("RC order: corner ss (RC max)") for f in r["failures"]), \
        r["failures"]


# ---------------------------------------------------------------- the STA log

@pytest.fixture(scope="module")
def ss_log(timed):
    path = Path(timed["readbacks"]["ss"]["log"])
    return path, path.read_text()


def test_the_real_log_reads_as_the_run_read_it(timed, ss_log):
    assert read_corner(ss_log[1], ss_log[0]) == timed["readbacks"]["ss"]


@pytest.mark.parametrize("tag", [t for _, t in timing.REQUIRED_LINES])
def test_a_log_missing_a_kind_of_line_fails_naming_it(ss_log, tag):
    text = "\n".join(l for l in ss_log[1].splitlines() if l.split()[:1] != [tag])
    with pytest.raises(ToolError, match=rf"printed no .*{tag}\b"):
        read_corner(text, ss_log[0])


GARBLED_LINES = [("EC_REG", "EC_REG sr1 ec_dff_c2mos_1 D 3.9"), ("EC_SLACK", "EC_SLACK x 0.5"),
                 ("EC_CAP", "EC_CAP"), ("EC_LIB", "EC_LIB name"), ("EC_DRV", "EC_DRV 0 0.5"),
                 ("EC_UNITS", "EC_UNITS 1e-9"), ("EC_DONE", "EC_DONE now")]


@pytest.mark.parametrize("tag,garbled", GARBLED_LINES, ids=[g[0] for g in GARBLED_LINES])
def test_a_log_with_an_unparsed_line_fails_naming_the_line(ss_log, tag, garbled):
    lines = ss_log[1].splitlines()
    n = next(i for i, l in enumerate(lines) if l.split()[:1] == [tag])
    lines[n] = garbled
    with pytest.raises(ToolError, match=rf"corner_sta\.log:{n + 1}: unparsed line"):
        read_corner("\n".join(lines), ss_log[0])


@pytest.mark.parametrize("extra", ["EC_FOO 1", "EC_SLACK 1.0 0.5"],
                         ids=["unknown kind", "after EC_DONE"])
def test_a_log_with_a_line_after_done_or_of_no_kind_fails(ss_log, extra):
    text = ss_log[1].rstrip("\n") + "\n" + extra + "\n"
    n = len(text.splitlines())
    with pytest.raises(ToolError, match=rf"corner_sta\.log:{n}: unparsed line"):
        read_corner(text, ss_log[0])


# ---------------------------------------------------------------- the verdict, by made-up slacks

STAGES = [f"sr{i}" for i in range(8)]


def fig(setup=1.0, hold=0.5, regs=None, chain=None, drv=(0, 0)):
    """A corner's figures: every stage's D pin at the given slacks unless regs says."""
    regs = regs or [dict(inst=s, master="ec_dff_c2mos_1", pin="D", setup=setup, hold=hold)
                    for s in STAGES]
    return dict(regs=regs, setup_ws=worst(r["setup"] for r in regs),
                hold_ws=worst(r["hold"] for r in regs),
                chain_hold_ws=worst(r["hold"] for r in regs[1:]) if chain is None else chain,
                slew_violations=drv[0], cap_violations=drv[1])


def all_met():
    return {c: fig() for c in ("tt", "ss", "ff")}


def one_pin(c, inst, **values):
    """Figures with one register pin of one corner at other slacks, the rest met."""
    f = all_met()
    f[c] = fig(regs=[dict(dict(inst=s, master="ec_dff_c2mos_1", pin="D", setup=1.0, hold=0.5),
                          **(values if s == inst else {})) for s in STAGES])
    return f


def test_every_corner_met_passes():
    assert verdict(all_met(), read_spec(SPEC)) == []


@pytest.mark.parametrize("corner,check,slack,passes", [
    ("ss", "setup", -0.001, False), ("ss", "setup", 0.0, True),
    ("ff", "hold", -0.001, False), ("ff", "hold", 0.0, True),
    ("tt", "hold", -0.001, False), ("tt", "hold", 0.0, True),
    # the checks a corner is not judged on: reported, not failed
    ("ff", "setup", -0.001, True), ("tt", "setup", -0.001, True), ("ss", "hold", -0.001, True),
])
def test_one_corner_at_its_limit_while_the_others_pass(corner, check, slack, passes):
    f = one_pin(corner, "sr4", **{check: slack})
    bad = verdict(f, read_spec(SPEC))
    assert (bad == []) is passes, bad
    if not passes:
        assert bad and all(b.startswith(f"corner {corner}:") for b in bad), bad
        assert any(f"{check} slack of sr4/D {slack:.4f}" in b for b in bad), bad


@pytest.mark.parametrize("corner", ["ff", "tt"])
@pytest.mark.parametrize("slack,passes", [(-0.001, False), (0.0, True), (INF, False)])
def test_the_chain_hold_at_its_limit(corner, slack, passes):
    f = all_met()
    f[corner]["chain_hold_ws"] = slack
    bad = verdict(f, read_spec(SPEC))
    assert (bad == []) is passes, bad
    if not passes:
        assert bad == [f"corner {corner}: shift-register chain hold slack "
                       f"{'INF' if slack == INF else f'{slack:.4f}'} ns (limit >= 0, timed)"]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_an_untimed_register_pin_fails_at_any_corner(corner):
    bad = verdict(one_pin(corner, "sr2", hold=INF), read_spec(SPEC))
    assert any(b.startswith(f"corner {corner}: sr2/D (ec_dff_c2mos_1) untimed") for b in bad), bad


@pytest.mark.parametrize("drv,what", [((1, 0), "max_transition"), ((0, 1), "max_capacitance")])
def test_a_design_rule_violation_fails(drv, what):
    f = all_met()
    f["tt"] = fig(drv=drv)
    assert verdict(f, read_spec(SPEC)) == [f"corner tt: 1 {what} violations"]


@pytest.mark.parametrize("corner,key", [("ss", "setup_ws"), ("ff", "hold_ws"), ("tt", "hold_ws")])
def test_the_whole_block_worst_slack_is_judged_too(corner, key):
    """An output port's slack (not a register pin's) past the limit."""
    f = all_met()
    f[corner][key] = -0.001
    bad = verdict(f, read_spec(SPEC))
    assert bad == [f"corner {corner}: worst {key[:-3]} slack -0.0010 ns < 0"]


# ---------------------------------------------------------------- worst means least

@pytest.mark.parametrize("values", [[0.3, -0.2, 0.1], [0.1, -0.2, 0.3]], ids=["down", "up"])
def test_worst_is_the_least(values):
    assert worst(values) == -0.2
    assert worst(reversed(values)) == -0.2
    assert worst([]) == INF


@pytest.mark.parametrize("order", [(-0.001, 0.5), (0.5, -0.001)], ids=["first", "last"])
def test_one_failing_pin_fails_in_either_order(order):
    regs = [dict(inst=s, master="m", pin="D", setup=1.0, hold=order[0] if s == "sr1"
                 else order[1] if s == "sr6" else 0.5) for s in STAGES]
    f = all_met()
    f["ff"] = fig(regs=regs)
    bad = verdict(f, read_spec(SPEC))
    failing = "sr1" if order[0] < 0 else "sr6"
    assert f"corner ff: hold slack of {failing}/D -0.0010 ns < 0" in bad, bad
    assert f["ff"]["hold_ws"] == -0.001 and f["ff"]["chain_hold_ws"] == -0.001


def readback(chain_hold, holds, setup_ws=1.0, hold_ws=None):
    regs = [dict(inst=s, master="m", pin="D", setup=2.0, hold=h) for s, h in zip(STAGES, holds)]
    return dict(log="x.log", regs=regs, chain_hold=chain_hold, setup_ws=setup_ws,
                hold_ws=min(holds) if hold_ws is None else hold_ws, libs=[], rcx=[],
                cap_ff=1.0, slew_violations=0, cap_violations=0)


@pytest.mark.parametrize("holds", [[0.9, 0.2, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3],
                                   [0.9, 0.3, 0.3, 0.3, 0.3, 0.3, 0.3, 0.2]],
                         ids=["least first", "least last"])
def test_the_chain_worst_printed_must_be_the_least_of_its_pins(holds):
    spec = read_spec(SPEC)
    assert figures(readback(0.2, holds), spec)["chain_hold_ws"] == 0.2
    # the greatest printed for the least (or the first stage's pin, not in the chain)
    for printed in (0.3, 0.9):
        with pytest.raises(ToolError, match="chain's worst hold slack"):
            figures(readback(printed, holds), spec)


@pytest.mark.parametrize("setups", [(1.0, 2.0), (2.0, 1.0)], ids=["least first", "least last"])
def test_the_block_worst_printed_above_a_pin_fails(setups):
    rb = readback(0.2, [0.9] + [0.2] * 7, setup_ws=1.0)
    rb["regs"][0]["setup"], rb["regs"][7]["setup"] = setups
    figures(rb, read_spec(SPEC))
    rb["setup_ws"] = 2.0
    with pytest.raises(ToolError, match="worst setup slack 2.0 ns is above"):
        figures(rb, read_spec(SPEC))


@pytest.mark.parametrize("caps,fails", [
    ({"ss": 3.0, "tt": 2.0, "ff": 1.0}, None),
    ({"ss": 1.0, "tt": 2.0, "ff": 3.0}, "corner tt"),
    ({"ss": 2.0, "tt": 2.0, "ff": 1.0}, "corner ss"),
    ({"ss": 3.0, "tt": 1.0, "ff": 1.0}, "corner tt"),
], ids=["ordered", "reversed", "max equals nom", "nom equals min"])
def test_rc_order_by_the_tools_numbers(caps, fails):
    bad = rc_order_failures(caps, read_spec(SPEC))
    assert (bad == []) is (fails is None), bad
    if fails:
        assert bad[0].startswith(f"RC order: {fails}"), bad


def test_a_stage_fed_through_another_net_fails():
    spec = read_spec(SPEC)
    nets = {}
    for i, s in enumerate(STAGES):
        nets[f"{s}/D"], nets[f"{s}/Q"] = f"n{i}", f"n{i + 1}"
    assert chain_failures(dict(chain_nets=nets), spec) == []
    nets["sr5/D"] = "other"
    assert chain_failures(dict(chain_nets=nets), spec) == [
        "shift register: sr4/Q (net n5) is not wired straight to sr5/D (net other)"]
    # a pin with no net, on another pair: each pair named once
    nets["sr2/Q"] = "NONE"
    assert [b.split(":")[1].split()[0] for b in chain_failures(dict(chain_nets=nets), spec)] \
        == ["sr2/Q", "sr4/Q"]
