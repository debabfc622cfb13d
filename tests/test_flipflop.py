"""A flip-flop (kind = "flip-flop") through the stages: extracted-netlist simulation
with its static-hold test, Verilog model check, Liberty and OpenSTA.

The netlist under test is the reference schematic's SPICE (Hdl21), netlisted once
per module; planted faults: the slave keeper cut (caught by the static-hold
copies only: the sequence alone passes it), the master keeper cut (caught at the
DC end of the clock-high copies), a negedge model.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from common import description
from common.paths import REPO
from signoff import sim_cell
from views import libread, liberty

CELL = "ec_dff_c2mos_1"
DESC = description.of_cell(CELL)
# the feedback devices of each latch, whose drains are the latch's storage node
SLAVE_KEEPER = ("S", ["xMN_SF_C", "xMP_SF_C"])
MASTER_KEEPER = ("M", ["xMN_MF_C", "xMP_MF_C"])


def cli(args, tmp_path):
    env = dict(os.environ, EC_BUILD=str(tmp_path / "build"))
    return subprocess.run([sys.executable, "-m", *map(str, args)], cwd=REPO, env=env,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    out = tmp_path_factory.mktemp("dff") / f"{CELL}.spice"
    r = cli(["schematic.netlist", CELL, out], out.parent)
    assert r.returncode == 0, r.stdout + r.stderr
    return out


@pytest.fixture(scope="module")
def lib(netlist, tmp_path_factory):
    """Liberty characterized on the schematic netlist at tt (area: any, there is no LEF
    yet), without the setup and hold tables (tests/test_ff_timing.py has those)."""
    folder = tmp_path_factory.mktemp("lib")
    data = liberty.characterize(netlist, DESC, folder / "char", "tt", constraints_too=False)
    data.update(area=20.0, source=netlist.name)
    path = folder / f"{CELL}.lib"
    path.write_text(liberty.library_text("tt", [(data, DESC)]))
    return path


def test_stimulus_one_input_at_a_time_with_every_data_change():
    seq = sim_cell.ff_stimulus(DESC)
    assert all(sum(a != b for a, b in zip(u, v)) <= 1 for u, v in zip(seq, seq[1:]))
    rises = [i for i in range(1, len(seq)) if seq[i - 1][0] == 0 and seq[i][0] == 1]
    captured = [seq[i][1] for i in rises]
    assert len(rises) >= 16 and tuple(captured) == sim_cell.FF_DATA
    assert {(a, b) for a, b in zip(captured, captured[1:])} == {(0, 1), (1, 0), (0, 0), (1, 1)}
    ys = sim_cell.model(DESC, seq)
    assert ys[0] == (None,) and [ys[i] for i in rises] == [(b,) for b in captured]


def test_cut_net_on_a_multi_line_netlist(netlist):
    text = sim_cell.cut_net(netlist.read_text(), *SLAVE_KEEPER)
    cut = [line.split()[0] for line in text.splitlines() if " S_cut " in line]
    assert cut == SLAVE_KEEPER[1]


def test_sim_schematic_tt_ss(netlist, tmp_path):
    ok, texts = sim_cell.check(netlist, DESC, tmp_path, ("tt", "ss"))
    assert ok, texts
    for c in ("tt", "ss"):
        assert f"{c}: PASS (54 samples, 0 bad)" in texts[c]      # 50 vectors, 4 hold copies


def test_keeper_cuts_fail_the_static_hold(netlist, tmp_path):
    """Slave keeper cut: the clock-low copies lose Q=1 at DC while every row of the
    D sequence passes. Master keeper cut: the clock-high copy loses Q=1 at DC."""
    src = netlist.read_text()

    def one(fault):
        d = tmp_path / fault[0]
        d.mkdir()
        net = d / "cut.spice"
        net.write_text(sim_cell.cut_net(src, *fault))
        return sim_cell.check(net, DESC, d, ("tt",))

    with ThreadPoolExecutor(max_workers=2) as ex:
        (s_ok, s_txt), (m_ok, m_txt) = ex.map(one, [SLAVE_KEEPER, MASTER_KEEPER])
    fails = lambda t: [l.split()[0] for l in t.splitlines() if "  FAIL " in l]   # table rows
    assert not s_ok and not m_ok
    assert fails(s_txt["tt"]) == ["H1", "H3"], s_txt["tt"]     # Q=1 with the clock low / high
    assert "static hold lost" in s_txt["tt"]
    assert fails(m_txt["tt"]) == ["H3"], m_txt["tt"]
    assert "DC hold lost" in m_txt["tt"]


def test_verilog_model_is_checked_on_the_clock_edge(tmp_path):
    seq = sim_cell.ff_stimulus(DESC)
    model = (REPO / "cells" / CELL / f"{CELL}.v").read_text()
    negedge = tmp_path / "negedge.v"
    negedge.write_text(model.replace("posedge CLK", "negedge CLK"))
    with pytest.raises(sim_cell.ModelMismatch, match="negedge.v disagrees with"):
        sim_cell.check_model(DESC, seq, negedge)
    unset = tmp_path / "unset.v"       # no power-up value: X before the first edge is right
    unset.write_text(model.replace("initial Q = 1'b0;", ""))
    assert sim_cell.run_model(DESC, seq, unset)[0][0] == (None,)
    assert sim_cell.check_model(DESC, seq, unset) == sim_cell.model(DESC, seq)


def test_liberty_has_the_ff_form(lib):
    cell = libread.cell(libread.load(lib), CELL)
    ff = libread.one(cell, "ff")
    assert libread.args(ff) == ["IQ", "IQN"]
    assert libread.attr(ff, "clocked_on") == "CLK" and libread.attr(ff, "next_state") == "D"
    assert libread.attr(libread.pin(cell, "CLK"), "clock") == "true"
    assert libread.attr(libread.pin(cell, "D"), "clock") is None
    q = libread.pin(cell, "Q")
    assert libread.attr(q, "function") == "IQ"
    t = libread.timing(cell, "Q", "CLK", "rising_edge")
    assert libread.attr(t, "timing_sense") == "non_unate"
    for kind in liberty.KINDS:
        i1, i2, vals = libread.lut(t, kind)
        assert (i1, i2) == (list(liberty.SLEWS), list(liberty.LOADS))
        assert all(0 < v < 5 for row in vals for v in row)
    assert sum(len(libread.groups(p, "timing")) for p in libread.groups(cell, "pin")) == 1
    assert not libread.groups(cell, "statetable")
    assert len(libread.groups(cell, "leakage_power")) == 8      # every (CLK, D, Q)
    for pin in ("CLK", "D"):
        assert 0.0003 < libread.num(libread.pin(cell, pin), "capacitance") < 0.003
    # internal power: the clock's own energy on both edges, and Q's per CLK edge
    clk = libread.internal_power(cell, "CLK")
    assert {g.group_name for g in clk.groups} == {"rise_power", "fall_power"}
    assert 0.001 < libread.lut(clk, "rise_power")[2][0][2] < 0.05        # pJ
    qp = libread.internal_power(cell, "Q", "CLK")
    assert {g.group_name for g in qp.groups} == {"rise_power", "fall_power"}


def test_sta_fails_a_flipflop_without_setup_and_hold(lib, tmp_path):
    """OpenSTA reads the file and reports the path u1/CLK -> u1/Q -> u2/D, but with no
    setup or hold table the reg-to-reg checks are missing: sta_read fails."""
    r = cli(["signoff.sta_read", lib, CELL], tmp_path)
    assert "u1/CLK (ec_dff_c2mos_1)" in r.stdout and "u1/Q (ec_dff_c2mos_1)" in r.stdout
    assert "u2/D (ec_dff_c2mos_1)" in r.stdout
    assert r.returncode == 1 and "check at u2/D is not reported" in r.stdout, r.stdout[-2000:]


# The static-hold gate: Q within 10% of its rail at every sample and at the DC end.
# Synthetic waveforms, no simulation: each hold copy's output is flat at one level
# except one sample (or the DC end) set just inside or just past the limit.
@pytest.mark.parametrize("vdd", [1.8, 1.6])                     # tt and ss supplies
@pytest.mark.parametrize("where", ["run", "dc_end"])
@pytest.mark.parametrize("margin,ok", [(+0.001, True), (-0.001, False)])
def test_static_hold_limit_is_ten_percent_of_the_rail(vdd, where, margin, ok):
    holds = sim_cell.ff_holds(DESC, vdd)
    ni, no = len(DESC.inputs), len(DESC.outputs)
    for m, h in enumerate(holds):
        (want,) = h.state
        # the rail-side bound: 0.9 VDD for Q at 1, 0.1 VDD for Q at 0; margin > 0 is inside
        edge = (0.9 * vdd + margin) if want else (0.1 * vdd - margin)
        flat = want * vdd
        t = [0.0, 1e-9, 2e-9]
        run = [flat, edge if where == "run" else flat, flat]
        levels = [hh.state[0] * vdd for hh in holds]
        cols = [[0.0] * (ni + no) + levels for _ in t]
        for j in range(len(t)):
            cols[j][ni + no + m] = run[j]
        dc_end = list(levels)
        if where == "dc_end":
            dc_end[m] = edge
        rows, good = sim_cell.check_wave(t, cols, DESC, [], vdd, [], holds, dc_end)
        assert good == ok, (h.label, want, edge, rows)
        if not ok:
            bad = [r for r in rows if not r[7]]
            assert [r[0] for r in bad] == [h.label]
            assert ("static hold lost" if where == "run" else "DC hold lost") in bad[0][8]
