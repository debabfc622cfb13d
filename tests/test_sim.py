"""ngspice functional check, OpenSTA read, nokit; spicebench's measure parsing and
sim_cell's judging code on synthetic waveforms (tests/simfaults.py): every level
just inside and just past its limit at tt and ss, a fault at ss alone, missing,
stale, empty, garbled and truncated waveform files.

Netlists: the hand stand-in tests/cases/ec_c2_1_standin.spice, and the
Magic-extracted netlist with parasitics that the `signed_off` fixture builds;
the committed Liberty files are generated from that one.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

import conftest
import libfaults as lf
import simfaults as sf
from common import description
from common.paths import REPO, library_lib
from signoff import sim_cell
from signoff import spicebench as sb
from views import libread, liberty

CELL = "ec_c2_1"
STANDIN = REPO / "tests/cases/ec_c2_1_standin.spice"
LIB = library_lib("tt")
DESC = description.of_cell(CELL)


@pytest.fixture(scope="module")
def pex(signed_off):
    return signed_off.out / f"{CELL}.pex.spice"


def cli(args, tmp_path, **env):
    e = dict(os.environ, EC_BUILD=str(tmp_path / "build"), **env)
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=REPO, env=e,
                          capture_output=True, text=True)


def test_stimulus_covers_every_change_from_every_state():
    seq = sim_cell.stimulus(DESC)
    assert sim_cell.all_edges(DESC) <= sim_cell.edges_of(DESC, seq)
    assert len(sim_cell.all_edges(DESC)) == 18
    ys = sim_cell.model(DESC, seq)
    held = {(v, y[0]) for v, y in zip(seq, ys) if v[0] != v[1]}
    assert held == {((0, 1), 0), ((0, 1), 1), ((1, 0), 0), ((1, 0), 1)}


def test_model_truth():
    seq = [(0, 0), (0, 1), (1, 0), (1, 1), (1, 0), (0, 1), (0, 0)]
    assert [y for (y,) in sim_cell.model(DESC, seq)] == [0, 0, 0, 1, 1, 1, 0]


def test_sim_standin_tt_ss(tmp_path):
    ok, texts = sim_cell.check(STANDIN, DESC, tmp_path, ("tt", "ss"))
    assert ok, texts
    assert (tmp_path / "sim_tt.txt").exists() and (tmp_path / "sim_ss.txt").exists()


def test_sim_extracted_tt_ss(signed_off):
    """The sign-off's sim stage on the extraction (its one run of this bench at each
    corner, not a second): every sample ok at tt and at ss."""
    for corner in ("tt", "ss"):
        table = (signed_off.out / "sim" / f"sim_{corner}.txt").read_text().splitlines()
        rows = [l for l in table[2:-1] if l.strip()]
        assert rows and all(l.endswith("  ok") for l in rows), table
        assert table[-1] == f"{corner}: PASS ({len(rows)} samples, 0 bad)", table[-1]


# Planted faults on the stand-in, each at tt (two ngspice runs side by side):
#  xsplit: node X cut between the NMOS and PMOS networks (the PMOS pull-up
#          drives a floating node), so Y can never fall;
#  keeper: the Y-gated feedback devices' drains cut off X, so X holds only by
#          charge. The 4 ns transient vectors do NOT see this; the DC hold
#          copies in the bench do.
FAULTS = {"xsplit": ["XMP3", "XMP5"], "keeper": ["XMN3", "XMP3"]}


def test_sim_planted_faults_fail(tmp_path):
    src = STANDIN.read_text()

    def one(name):
        """Deliberate test bug: the stand-in with node X cut on FAULTS[name]'s devices,
        simulated at tt."""
        d = tmp_path / name
        d.mkdir()
        net = d / "cut.spice"
        net.write_text(sf.cut_net(src, "X", FAULTS[name]))
        assert net.read_text() != src
        return name, sim_cell.check(net, DESC, d, ("tt",))

    with ThreadPoolExecutor(max_workers=2) as ex:
        res = dict(ex.map(one, FAULTS))
    for name, (ok, texts) in res.items():
        assert not ok, f"{name} cut was not caught:\n{texts['tt']}"
    assert "DC hold lost" in res["keeper"][1]["tt"]


def test_sim_cli_exit_code(tmp_path):
    net = tmp_path / "cut.spice"
    net.write_text(sf.cut_net(STANDIN.read_text(), "X", FAULTS["xsplit"]))
    r = cli(["signoff.sim_cell", net, CELL, tmp_path / "out", "--corners", "tt"], tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "sim_cell: FAIL at tt:" in r.stdout


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_sta_reads_lib(tmp_path, corner):
    r = cli(["signoff.sta_read", library_lib(corner), CELL], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "u2/Y (ec_c2_1)" in r.stdout


def test_sta_reads_lib_with_one_sided_arc(tmp_path):
    """A Liberty file whose B->Y arc has rise tables only (ec_c2a_1's kind of arc)
    is read by OpenSTA without a warning."""
    one_sided = lf.write(tmp_path, "one_sided", LIB, lambda lib: lf.drop(
        libread.timing(libread.cell(lib, CELL), "Y", "B"),
        lambda g: g.group_name in ("cell_fall", "fall_transition")))
    r = cli(["signoff.sta_read", one_sided, CELL], tmp_path)
    assert r.returncode == 0, r.stdout + r.stderr


def test_sta_rejects_broken_lib(tmp_path):
    # Deliberate test bug: Y's function names a pin that does not exist
    bad = lf.write(tmp_path, "bad", LIB, lambda lib: lf.set_text(
        libread.pin(libread.cell(lib, CELL), "Y"), "function", "IQQ"))
    r = cli(["signoff.sta_read", bad, CELL], tmp_path)
    assert r.returncode == 1


@pytest.mark.parametrize("args", [
    ["signoff.sim_cell", STANDIN, CELL, "OUT"],
    ["views.liberty", STANDIN, CELL, "OUT.lib", "--area", "11.2608"],
    ["signoff.crosscheck", LIB, STANDIN, CELL],
    ["signoff.sta_read", LIB, CELL],
    ["signoff.library_check", LIB],
    ["views.library", "--out", "OUT"],
], ids=["sim_cell", "liberty", "crosscheck", "sta_read", "library_check", "library"])
def test_nokit(args, tmp_path):
    args = [tmp_path / a if a in ("OUT", "OUT.lib") else a for a in args]
    r = cli(args, tmp_path, PDK_ROOT="/nonexistent")
    assert r.returncode == 3, r.stdout + r.stderr
    assert "nokit" in r.stderr


def test_instance_follows_subckt_port_order(tmp_path):
    net = tmp_path / "r.spice"
    net.write_text(".subckt ec_c2_1 Y a VPWR\n+ B VGND VPB VNB\n.ends\n")
    line = sb.instance_line(net, CELL, "DUT", {"A": "na", "B": "nb", "Y": "ny"})
    assert line == "XDUT ny na vdd nb 0 vdd 0 ec_c2_1"
    net.write_text(".subckt ec_c2_1 A B Y VPWR VGND EXTRA\n.ends\n")
    with pytest.raises(sb.BenchError):
        sb.instance_line(net, CELL, "DUT", {"A": "na", "B": "nb", "Y": "ny"})


def test_verilog_model_is_checked_against_the_description(tmp_path):
    seq = sim_cell.stimulus(DESC)
    assert sim_cell.check_model(DESC, seq) == sim_cell.model(DESC, seq)
    # Deliberate test bug: an OR gate is no C-element: the model check must fail
    wrong = tmp_path / "or.v"
    wrong.write_text("module ec_c2_1(input A, input B, output Y); assign Y = A | B; endmodule\n")
    with pytest.raises(sim_cell.ModelMismatch, match="or.v disagrees with .*ec_c2_1.toml"):
        sim_cell.check_model(DESC, seq, wrong)
    r = cli(["signoff.sim_cell", STANDIN, CELL, tmp_path / "out", "--corners", "tt",
             "--verilog", wrong], tmp_path)
    assert r.returncode == 1 and "disagrees with" in r.stderr and "Traceback" not in r.stderr
    extra = tmp_path / "extra.v"   # Deliberate test bug: a port the description does not have
    extra.write_text("module ec_c2_1(input A, input B, input C, output Y); assign Y = A; endmodule\n")
    with pytest.raises(sim_cell.ModelError, match="not the signal pins"):
        sim_cell.check_model(DESC, seq, extra)


def test_netlist_that_disobeys_the_description_fails_naming_it(tmp_path):
    """ec_c2_1's netlist against a description with ec_c2a_1's logic: the extracted
    simulation must fail and name the description file."""
    text = description.path_of(CELL).read_text()
    rows = "L L : - : L\nH H : - : H\nL H : - : N\nH L : - : N\n"
    assert rows in text
    bad = tmp_path / "ec_c2_1.toml"     # Deliberate test bug: ec_c2a_1's logic for ec_c2_1
    bad.write_text(text.replace(rows, "L - : - : L\nH H : - : H\nH L : - : N\n"))
    # the model check comes first: give it a model that agrees with the bad description
    (tmp_path / "c2a.v").write_text(
        (REPO / "cells/ec_c2a_1/ec_c2a_1.v").read_text().replace("ec_c2a_1", CELL))
    r = cli(["signoff.sim_cell", STANDIN, CELL, tmp_path / "out", "--corners", "tt",
             "--desc", bad, "--verilog", tmp_path / "c2a.v"], tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    assert f"does not obey {bad}" in r.stdout


def test_c2a_liberty_has_only_the_arcs_that_exist():
    """ec_c2a_1: A->Y both edges, B->Y rise only, positive unate, and a statetable."""
    cell = libread.cell(libread.load(LIB), "ec_c2a_1")
    has = {(rel, k) for rel in ("A", "B") for k in liberty.KINDS
           if libread.has(libread.timing(cell, "Y", rel), k)}
    assert has == {("A", k) for k in liberty.KINDS} | {("B", "cell_rise"), ("B", "rise_transition")}
    for rel in ("A", "B"):
        assert libread.attr(libread.timing(cell, "Y", rel), "timing_sense") == "positive_unate"
    table = libread.attr(libread.one(cell, "statetable"), "table")
    assert table == "L - : - : L, H H : - : H, H L : - : N"
    assert len(libread.groups(cell, "leakage_power")) == 5    # the five stable states
    # internal power per arc edge that exists: B's rise only
    assert {g.group_name for g in libread.internal_power(cell, "Y", "B").groups} == {"rise_power"}


# ---------------------------------------------------------------- spicebench.parse_blocks

LOG = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 13564
@@RUN stable_rise
cq                  =  4.386629e-10 targ=  9.138663e-09 trig=  8.700000e-09
qend                =  1.800000e+00
@@RUN setup_rise_miss
 meas tran cq trig v(c) val=0.9 rise=2 targ v(qq) val=0.9 rise=1 td=4.8667n failed!
qend                =  4.252471e-08
"""


def test_parse_blocks_reads_values_and_failed_measures():
    got = sb.parse_blocks(LOG, ("cq", "qend"), "c.log")
    assert got == {"stable_rise": {"cq": 4.386629e-10, "qend": 1.8},
                   "setup_rise_miss": {"cq": None, "qend": 4.252471e-08}}


@pytest.mark.parametrize("value", ["", "nan", "inf", "-inf", "1.2.3", "4.4e-10x", "***"])
def test_parse_blocks_unparsable_measure_is_an_error_naming_it(value):
    bad = LOG.replace("qend                =  1.800000e+00", f"qend                =  {value}")
    with pytest.raises(sb.BenchError, match=r"c\.log: run stable_rise: measure qend = .* "
                                            r"is not a number"):
        sb.parse_blocks(bad, where="c.log")


@pytest.mark.parametrize("line", ["cq                  =  4.386629e-10 targ",
                                  " meas tran cq trig v(c) val=0.9"])
def test_parse_blocks_absent_measure_is_an_error_naming_it(line):
    """A measure line lost from a run (its value or its 'failed'): the run and the
    measure are named; without `measures` asked for, nothing can tell it is lost."""
    bad = "\n".join(x for x in LOG.splitlines() if not x.startswith(line))
    key = "stable_rise" if line.startswith("cq") else "setup_rise_miss"
    with pytest.raises(sb.BenchError, match=f"c.log: run {key}: no cq measure"):
        sb.parse_blocks(bad, ("cq", "qend"), "c.log")
    assert "cq" not in sb.parse_blocks(bad)[key]


# ---------------------------------------------------------------- sim_cell's judging code
# Synthetic waveforms (tests/simfaults.py clean_wave): each output at its rail, one
# point moved just inside or just past a limit, at the tt and the ss supply.

SEQ = sim_cell.stimulus(DESC)
EXP = sim_cell.model(DESC, SEQ)
Y = sf.output_col(DESC, 0)
UV = 1e-6          # just past or inside a limit: 1 uV
BOTH = pytest.mark.parametrize("corner", ["tt", "ss"])


def vector(kind):
    """The first vector where Y rises, falls, holds 1 or holds 0."""
    pair = {"rise": (0, 1), "fall": (1, 0), "hold1": (1, 1), "hold0": (0, 0)}[kind]
    return next(i for i in range(1, len(SEQ)) if (EXP[i - 1][0], EXP[i][0]) == pair)


def judged(corner, *faults):
    """check_wave on the clean waveform with each fault(t, cols, vdd) applied:
    (pass, failed rows)."""
    vdd = sb.CORNERS[corner][1]
    holds = sim_cell.hold_copies(DESC, vdd)
    t, cols, dc_end = sf.clean_wave(DESC, SEQ, vdd, holds)
    for f in faults:
        f(t, cols, vdd)
    rows, ok = sim_cell.check_wave(t, cols, DESC, SEQ, vdd, EXP, holds, dc_end, "synthetic.dat")
    return ok, [r for r in rows if not r[7]]


@BOTH
def test_clean_synthetic_waveform_passes(corner):
    assert judged(corner) == (True, [])
    assert all(vector(k) for k in ("rise", "fall", "hold1", "hold0"))


@BOTH
@pytest.mark.parametrize("kind", ["rise", "fall", "hold1", "hold0"])
@pytest.mark.parametrize("margin,ok", [(+UV, True), (-UV, False)])
def test_sample_clean_level_limits(corner, kind, margin, ok):
    """The 90 %-of-the-period sample: above 90 % of VDD for a 1, below 10 % for a 0,
    after a rise or fall of Y and while Y holds; margin > 0 is inside."""
    i = vector(kind)
    high = EXP[i][0] == 1

    def level(t, cols, vdd):
        """Deliberate test bug: Y at the sample point just inside or past its level."""
        sf.set_at(t, cols, Y, sf.at(i, sim_cell.SAMPLE_AT),
                  0.9 * vdd + margin if high else 0.1 * vdd - margin)

    good, bad = judged(corner, level)
    assert good is ok
    if not ok:
        assert [(r[0], r[8]) for r in bad] == [(i, "not a clean level")]


@BOTH
@pytest.mark.parametrize("kind", ["rise", "fall"])
def test_edge_after_the_sample_fails(corner, kind):
    """An output still at its old rail at the sample point (its edge comes late)."""
    i = vector(kind)

    def late(t, cols, vdd):
        """Deliberate test bug: Y still at its old rail at the sample point."""
        sf.set_at(t, cols, Y, sf.at(i, sim_cell.SAMPLE_AT), EXP[i - 1][0] * vdd)

    good, bad = judged(corner, late)
    assert not good and [(r[0], r[8]) for r in bad] == [(i, f"expected {EXP[i][0]}")]


@BOTH
@pytest.mark.parametrize("kind", ["hold1", "hold0"])
@pytest.mark.parametrize("frac", [0.1, 0.7], ids=["before_sample", "after_sample"])
@pytest.mark.parametrize("margin,ok", [(+UV, True), (-UV, False)])
def test_glitch_while_holding_limit(corner, kind, frac, margin, ok):
    """While Y holds, no point of the period may cross VDD/2: a dip (holding 1, the
    window's minimum) or a spike (holding 0, its maximum), before or after the sample,
    just short of VDD/2 passes and just across fails; a window's min and max swapped
    would miss both."""
    i = vector(kind)
    high = kind == "hold1"

    def glitch(t, cols, vdd):
        """Deliberate test bug: one point of a holding period near VDD/2."""
        sf.set_at(t, cols, Y, sf.at(i, frac), 0.5 * vdd + (margin if high else -margin))

    good, bad = judged(corner, glitch)
    assert good is ok
    if not ok:
        word = "below" if high else "above"
        assert [(r[0], r[8]) for r in bad] == [(i, f"glitch {word} VDD/2 while holding")]


@BOTH
@pytest.mark.parametrize("state", [0, 1])
@pytest.mark.parametrize("where", ["first", "last"])
@pytest.mark.parametrize("margin,ok", [(+UV, True), (-UV, False)])
def test_dc_hold_copy_limit_at_either_end(corner, state, where, margin, ok):
    """A hold copy at DC: its output at the run's first point (the operating point) and
    its last, each within 10 % of VDD of the rail; one end bad and the other good,
    in both orders."""
    vdd = sb.CORNERS[corner][1]
    holds = sim_cell.hold_copies(DESC, vdd)
    m = next(k for k, h in enumerate(holds) if h.state == (state,))

    def end(t, cols, vdd):
        """Deliberate test bug: a hold copy's output near its limit at one end of the run."""
        row = cols[0] if where == "first" else cols[-1]
        row[sf.hold_col(DESC, m)] = 0.9 * vdd + margin if state else 0.1 * vdd - margin

    good, bad = judged(corner, end)
    assert good is ok
    if not ok:
        assert [r[0] for r in bad] == [holds[m].label] and "DC hold lost" in bad[0][8]


@pytest.mark.parametrize("drop", [1, 100])
def test_truncated_waveform_fails_naming_file_and_time(drop):
    """A waveform that stops before the run's end (its last point, or 100 points short):
    never padded with its last value."""
    def cut(t, cols, vdd):
        """Deliberate test bug: the waveform's last points lost."""
        del t[-drop:], cols[-drop:]

    with pytest.raises(sb.BenchError, match=r"synthetic.dat: the waveform ends at .* s, "
                                            r"before 9.6e-08 s"):
        judged("tt", cut)


def test_waveform_missing_a_column_fails():
    def narrow(t, cols, vdd):
        """Deliberate test bug: the last hold copy's waveform lost."""
        for c in cols:
            c.pop()

    with pytest.raises(sb.BenchError, match="synthetic.dat: not 7 waveforms"):
        judged("tt", narrow)


def test_interp_never_pads():
    t, y = [0.0, 1.0, 2.0], [0.0, 1.0, 3.0]
    assert sim_cell.interp(t, y, 1.5) == 2.0 and sim_cell.interp(t, y, 2.0) == 3.0
    for x in (2.0 + 1e-12, -1e-12):
        with pytest.raises(ValueError, match="no waveform at"):
            sim_cell.interp(t, y, x)


GOOD_DAT = " time            v(a)           \n 0.0e+00  1.8e+00 \n 1.0e-09  1.7e+00 \n"


@pytest.mark.parametrize("text,words", [
    (None, "no waveform file"),
    ("", "no waveform data"),
    (" time            v(a)           \n", "no waveform data"),
    (GOOD_DAT.replace("1.7e+00", "1.7e+0x"), "w.dat:3: not a row of 2 numbers"),
    (GOOD_DAT.replace("1.7e+00", "nan"), "w.dat:3: not a row of 2 numbers"),
    (GOOD_DAT.replace(" 1.7e+00 ", ""), "w.dat:3: not a row of 2 numbers"),
    (GOOD_DAT.replace(" time            v(a)           \n", ""), "w.dat:1: not a row of 0"),
    (GOOD_DAT.replace("1.0e-09", "-1.0e-09"), "w.dat:3: time -1e-09 s before 0 s"),
], ids=["missing", "empty", "header_only", "garbled", "nan", "short_row", "no_header",
        "time_back"])
def test_read_wave_bad_file_fails_naming_it(tmp_path, text, words):
    path = tmp_path / "w.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(sb.BenchError, match=words.replace("(", r"\(")):
        sim_cell.read_wave(path)


def test_read_wave_reads_wrdata(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(GOOD_DAT)
    assert sim_cell.read_wave(path) == ([0.0, 1e-9], [[1.8], [1.7]])


# ---------------------------------------------------------------- over corners, no ngspice
# sim_cell.check with tests/simfaults.py's fake_ngspice in place of spicebench.run_deck:
# the rest (deck, files, read_wave, check_wave, the table, the verdict over corners)
# is the code a real run goes through.

def slow_rise(level):
    """Deliberate test bug: Y's first rise reaches only level[corner] x VDD at the
    sample point (a pull-up that is slow at that corner)."""
    i = vector("rise")

    def fault(corner, t, cols):
        sf.set_at(t, cols, Y, sf.at(i, sim_cell.SAMPLE_AT), level[corner] * sb.CORNERS[corner][1])
    return fault


def test_fault_at_ss_only_fails_naming_ss(tmp_path, monkeypatch, capsys):
    """Y's rise at 95 % of VDD at tt and 89.9 % at ss: tt passes, ss fails, and the
    verdict names ss; at 90.1 % at ss both pass."""
    for ss, ok in ((0.901, True), (0.899, False)):
        monkeypatch.setattr(sb, "run_deck", sf.fake_ngspice(DESC, SEQ, slow_rise(
            {"tt": 0.95, "ss": ss})))
        out = tmp_path / f"out{ss}"
        good, texts = sim_cell.check(STANDIN, DESC, out, ("tt", "ss"))
        assert good is ok, texts
        assert texts["tt"].endswith("tt: PASS (28 samples, 0 bad)\n"), texts["tt"]
        if ok:
            assert texts["ss"].endswith("ss: PASS (28 samples, 0 bad)\n"), texts["ss"]
            continue
        assert "ss: FAIL (28 samples, 1 bad)" in texts["ss"], texts["ss"]
        assert (out / "sim_ss.txt").read_text() == texts["ss"]
        assert sim_cell.main([str(STANDIN), CELL, str(out), "--corners", "tt,ss"]) == 1
        last = capsys.readouterr().out.strip().splitlines()[-1]
        assert last.startswith("sim_cell: FAIL at ss: "), last


def test_stale_waveform_is_never_read(tmp_path, monkeypatch):
    """A previous run's waveform and table in the folder, and an ngspice that writes
    nothing: the check fails naming the missing file, and the old table is gone."""
    monkeypatch.setattr(sb, "run_deck", sf.fake_ngspice(DESC, SEQ))
    assert sim_cell.check(STANDIN, DESC, tmp_path, ("tt",))[0]
    assert (tmp_path / "sim_tt/sim_tt.dat").exists() and (tmp_path / "sim_tt.txt").exists()
    monkeypatch.setattr(sb, "run_deck", sf.fake_ngspice(DESC, SEQ, write_wave=False))
    with pytest.raises(sb.BenchError, match="sim_tt.dat: no waveform file"):
        sim_cell.check(STANDIN, DESC, tmp_path, ("tt",))
    assert not (tmp_path / "sim_tt.txt").exists()


@pytest.mark.parametrize("damage,words", [
    # Deliberate test bug: the waveform file with its header and no rows
    (lambda c, t, cols: (t.clear(), cols.clear()), "sim_tt.dat: no waveform data"),
    # Deliberate test bug: the waveform file one point short of the run's end
    (lambda c, t, cols: (t.pop(), cols.pop()), "sim_tt.dat: the waveform ends at"),
], ids=["empty", "truncated"])
def test_empty_or_truncated_output_fails_the_run(tmp_path, monkeypatch, damage, words):
    """ngspice's waveform file without rows, or stopping one point before the end."""
    monkeypatch.setattr(sb, "run_deck", sf.fake_ngspice(DESC, SEQ, damage))
    with pytest.raises(sb.BenchError, match=words):
        sim_cell.check(STANDIN, DESC, tmp_path, ("tt",))


def test_no_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="no corner to simulate"):
        sim_cell.check(STANDIN, DESC, tmp_path, ())
    for arg, words in ((",", "no corner given"), ("tt,xx", "unknown corner xx")):
        r = cli(["signoff.sim_cell", STANDIN, CELL, tmp_path / "out", "--corners", arg], tmp_path)
        conftest.one_clear_line(r, 2, "sim_cell: --corners", words)
        assert not (tmp_path / "out").exists()
