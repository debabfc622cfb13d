"""ngspice functional check, OpenSTA read, nokit.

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

import libfaults as lf
from common import description
from common.paths import REPO, library_lib
from signoff import sim_cell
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


def test_sim_extracted_tt_ss(tmp_path, pex):
    ok, texts = sim_cell.check(pex, DESC, tmp_path, ("tt", "ss"))
    assert ok, texts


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
        d = tmp_path / name
        d.mkdir()
        net = d / "cut.spice"
        net.write_text(sim_cell.cut_net(src, "X", FAULTS[name]))
        assert net.read_text() != src
        return name, sim_cell.check(net, DESC, d, ("tt",))

    with ThreadPoolExecutor(max_workers=2) as ex:
        res = dict(ex.map(one, FAULTS))
    for name, (ok, texts) in res.items():
        assert not ok, f"{name} cut was not caught:\n{texts['tt']}"
    assert "DC hold lost" in res["keeper"][1]["tt"]


def test_sim_cli_exit_code(tmp_path):
    net = tmp_path / "cut.spice"
    net.write_text(sim_cell.cut_net(STANDIN.read_text(), "X", FAULTS["xsplit"]))
    r = cli(["signoff.sim_cell", net, CELL, tmp_path / "out", "--corners", "tt"], tmp_path)
    assert r.returncode == 1, r.stdout + r.stderr
    assert "FAIL" in r.stdout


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
    from signoff import spicebench as sb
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
    wrong = tmp_path / "or.v"   # an OR gate is no C-element: the model check must fail
    wrong.write_text("module ec_c2_1(input A, input B, output Y); assign Y = A | B; endmodule\n")
    with pytest.raises(sim_cell.ModelMismatch, match="or.v disagrees with .*ec_c2_1.toml"):
        sim_cell.check_model(DESC, seq, wrong)
    r = cli(["signoff.sim_cell", STANDIN, CELL, tmp_path / "out", "--corners", "tt",
             "--verilog", wrong], tmp_path)
    assert r.returncode == 1 and "disagrees with" in r.stderr and "Traceback" not in r.stderr
    extra = tmp_path / "extra.v"   # a port the description does not have
    extra.write_text("module ec_c2_1(input A, input B, input C, output Y); assign Y = A; endmodule\n")
    with pytest.raises(sim_cell.ModelError, match="not the signal pins"):
        sim_cell.check_model(DESC, seq, extra)


def test_netlist_that_disobeys_the_description_fails_naming_it(tmp_path):
    """ec_c2_1's netlist against a description with ec_c2a_1's logic: the extracted
    simulation must fail and name the description file."""
    text = description.path_of(CELL).read_text()
    rows = "L L : - : L\nH H : - : H\nL H : - : N\nH L : - : N\n"
    assert rows in text
    bad = tmp_path / "ec_c2_1.toml"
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
