"""A flip-flop (kind = "flip-flop") through the stages: extracted-netlist simulation
with its static-hold test, Verilog model check, Liberty and OpenSTA.

The netlist under test is the reference schematic's SPICE (Hdl21), netlisted once
per module (the Liberty form is read from the cell's one sign-off); planted faults: the slave keeper cut (caught by the static-hold
copies only: the sequence alone passes it), the master keeper cut (caught at the
DC end of the clock-high copies), a negedge model. The static-hold gate, the run's
end and the DC-end file are also tried on synthetic waveforms (tests/simfaults.py):
just inside and just past at tt and ss, a DC-end file missing or cut short.
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

import conftest
import libfaults as lf
import simfaults as sf
from common import description
from common.paths import REPO
from signoff import sim_cell
from signoff import spicebench as sb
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
def lib():
    """The cell's fresh Liberty at tt from its one sign-off of the session (tests share
    it: no cell is characterized twice in a run)."""
    return conftest.signoff_of(CELL).lib_of("tt")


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
    text = sf.cut_net(netlist.read_text(), *SLAVE_KEEPER)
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
        """Deliberate test bug: the netlist with a keeper's storage node cut (fault:
        the node and the feedback devices), simulated at tt."""
        d = tmp_path / fault[0]
        d.mkdir()
        net = d / "cut.spice"
        net.write_text(sf.cut_net(src, *fault))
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
    # Deliberate test bug: the model clocked on the falling edge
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
    # timing groups: Q's one clock-to-output arc, D's setup and hold, CLK's least pulses
    kinds = {pin: sorted(libread.attr(t, "timing_type") for t in libread.groups(libread.pin(cell, pin), "timing"))
             for pin in ("CLK", "D", "Q")}
    assert kinds == {"CLK": ["min_pulse_width"], "D": ["hold_rising", "setup_rising"],
                     "Q": ["rising_edge"]}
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
    # Deliberate test bug: the data pin's setup_rising and hold_rising groups removed
    bare = lf.write(tmp_path, "bare", lib, lambda l: lf.drop(
        libread.pin(libread.cell(l, CELL), "D"), lambda g: g.group_name == "timing"
        and libread.attr(g, "timing_type") in ("setup_rising", "hold_rising")))
    r = cli(["signoff.sta_read", bare, CELL], tmp_path)
    assert "u1/CLK (ec_dff_c2mos_1)" in r.stdout and "u1/Q (ec_dff_c2mos_1)" in r.stdout
    assert "u2/D (ec_dff_c2mos_1)" in r.stdout
    assert r.returncode == 1 and "check at u2/D is not reported" in r.stdout, r.stdout[-2000:]
    assert cli(["signoff.sta_read", lib, CELL], tmp_path).returncode == 0


# The static-hold gate: Q within 10% of its rail at every sample and at the DC end.
# Synthetic waveforms, no simulation (tests/simfaults.py clean_wave): each hold copy's
# output flat at its level except one point (early or late in the run) or the DC end
# set just inside or just past the limit.
SEQ = sim_cell.ff_stimulus(DESC)
EXP = sim_cell.model(DESC, SEQ)


@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("where", ["early", "late", "dc_end"])
@pytest.mark.parametrize("margin,ok", [(+1e-6, True), (-1e-6, False)])
def test_static_hold_limit_is_ten_percent_of_the_rail(corner, where, margin, ok):
    """Early and late in the run: the worst point of the run is what is judged (a
    copy's min and max swapped, or its first or last point taken, would miss one)."""
    vdd = sb.CORNERS[corner][1]
    holds = sim_cell.ff_holds(DESC, vdd)
    for m, h in enumerate(holds):
        (want,) = h.state
        # the rail-side bound: 0.9 VDD for Q at 1, 0.1 VDD for Q at 0; margin > 0 is inside
        edge = (0.9 * vdd + margin) if want else (0.1 * vdd - margin)
        t, cols, dc_end = sf.clean_wave(DESC, SEQ, vdd, holds)
        if where == "dc_end":
            dc_end[m] = edge
        else:
            i = 2 if where == "early" else len(SEQ) - 2
            sf.set_at(t, cols, sf.hold_col(DESC, m), sf.at(i, 0.5), edge)
        rows, good = sim_cell.check_wave(t, cols, DESC, SEQ, vdd, EXP, holds, dc_end, "syn.dat")
        assert good == ok, (h.label, want, edge, [r for r in rows if not r[7]])
        if not ok:
            bad = [r for r in rows if not r[7]]
            assert [r[0] for r in bad] == [h.label]
            assert ("DC hold lost" if where == "dc_end" else "static hold lost") in bad[0][8]


def test_run_end_is_the_later_of_the_sequence_and_the_hold_run():
    """t_stop takes the longer of the two, in both orders: the flip-flop's 50 vectors
    (200 ns) end before its hold copies' run (203 ns), 60 vectors (240 ns) after it;
    a cell without whole-run hold copies ends with its sequence."""
    holds = sim_cell.ff_holds(DESC, 1.8)
    run = sim_cell.HOLD_START_NS + sim_cell.HOLD_NS
    assert len(SEQ) * sim_cell.PERIOD_NS == 200.0 < run == 203.0
    assert sim_cell.t_stop(SEQ, holds) == run
    longer = SEQ + SEQ[-1:] * 10
    assert sim_cell.t_stop(longer, holds) == 240.0
    assert sim_cell.t_stop(longer, []) == 240.0 and sim_cell.t_stop(SEQ, []) == 200.0


def test_hold_run_short_of_its_end_fails():
    """A waveform that ends with the vector sequence (200 ns) but before the hold copies'
    run (203 ns): the hold copies' last 3 ns were never seen."""
    vdd = 1.8
    holds = sim_cell.ff_holds(DESC, vdd)
    t, cols, dc_end = sf.clean_wave(DESC, SEQ, vdd, holds)
    assert t[-1] == pytest.approx(203e-9) and t[-2] == pytest.approx(200e-9)
    with pytest.raises(sb.BenchError, match=r"syn.dat: the waveform ends at 2e-07 s, before "
                                            r"2.03e-07 s"):
        sim_cell.check_wave(t[:-1], cols[:-1], DESC, SEQ, vdd, EXP, holds, dc_end, "syn.dat")
    with pytest.raises(sb.BenchError, match="syn.dat: no DC end for the 4 static-hold outputs"):
        sim_cell.check_wave(t, cols, DESC, SEQ, vdd, EXP, holds, None, "syn.dat")


# The DC-end file through sim_cell.simulate, with tests/simfaults.py's fake_ngspice in
# place of ngspice (the deck, the files and the judging are the real run's).

def q1_dc_end(row, volts):
    """Deliberate test bug: the DC-end file's row `row` has the first Q=1 hold copy's
    output at `volts`."""
    def fault(corner, t, cols):
        m = next(k for k, h in enumerate(sim_cell.ff_holds(DESC, 1.8)) if h.state == (1,))
        cols[row][m] = volts
    return fault


def run_fake(netlist, folder, monkeypatch, **fake):
    monkeypatch.setattr(sb, "run_deck", sf.fake_ngspice(DESC, SEQ, **fake))
    return sim_cell.simulate(netlist, DESC, folder, "tt", SEQ, EXP)


def test_dc_end_is_the_last_row_of_the_dc_file(netlist, tmp_path, monkeypatch):
    """Q=1 lost (at 0.1 V) in the DC-end file's last row fails; in its first row only,
    it passes: the DC end is the run's last point, not its first."""
    ok, text = run_fake(netlist, tmp_path / "last", monkeypatch, dc_fault=q1_dc_end(-1, 0.1))
    assert not ok and "DC hold lost (0.100 V at 1 s)" in text, text
    ok, text = run_fake(netlist, tmp_path / "first", monkeypatch, dc_fault=q1_dc_end(0, 0.1))
    assert ok, text


def test_dc_file_missing_stale_or_truncated_fails(netlist, tmp_path, monkeypatch):
    """A good run leaves sim_tt_dc.dat; a run whose ngspice writes no DC-end file fails
    naming it (the old one was deleted first); a DC-end file that stops before
    DC_END_S fails naming it and its end."""
    assert run_fake(netlist, tmp_path, monkeypatch)[0]
    dc = tmp_path / "sim_tt" / "sim_tt_dc.dat"
    assert dc.exists()
    with pytest.raises(sb.BenchError, match="sim_tt_dc.dat: no waveform file"):
        run_fake(netlist, tmp_path, monkeypatch, write_dc=False)

    def early_end(corner, t, cols):
        """Deliberate test bug: the DC-end run stops at half its length."""
        t.pop(), cols.pop()

    with pytest.raises(sb.BenchError, match=r"sim_tt_dc.dat: the waveform ends at 0.5 s, "
                                            r"before 1 s"):
        run_fake(netlist, tmp_path, monkeypatch, dc_fault=early_end)
