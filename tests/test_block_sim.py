"""The routed block working after extraction: block/sim.py on blocks/release1 with its
stimulus (blocks/release1/stimulus.txt).

The session's sign-off of the block (conftest.release1) runs block.sim once: one Magic
extraction with parasitic capacitances, one ngspice transient at tt and one at ss, Icarus
on 6_final.v. Here: that run passes at both corners; the planted fault (a copy of the
extracted netlist with shift-register stage sr3 bypassed) fails the read-back at tt (one
more transient); the judge's limits just past and just inside, on made-up samples and
waveforms; the readers fed missing and garbled input; and each part's initialising phase
proven on a model of release1.v from every start state.
"""
import itertools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from block import sim
from block import stimulus as st
from common.description import of_cell
from common.paths import REPO
from orfs.run import flow_dir
from signoff import spicebench as sb

BLOCK = REPO / "blocks" / "release1"
STIM = BLOCK / "stimulus.txt"
TOP = "release1"
FF = "ec_dff_c2mos_1"
TT, SS = sb.CORNERS["tt"][1], sb.CORNERS["ss"][1]


@pytest.fixture(scope="session")
def sim_run(release1):
    """(work folder, block.sim's result) of the session's one sign-off of the block."""
    work, r = release1
    assert r.get("sim") is not None, r["failures"]
    return work, r["sim"]


@pytest.fixture(scope="module")
def stim():
    return st.read(STIM)


# ---------------------------------------------------------------- the real run

def test_release1_works_after_extraction_at_tt_and_ss(sim_run, stim):
    _, r = sim_run
    print("\n" + "\n".join(r["summary"]))
    assert r["failures"] == [] and r["pass"]
    assert set(r["corners"]) == {"tt", "ss"}
    for c, f in r["corners"].items():
        assert f["samples"] == len(stim.samples) and f["bad_samples"] == 0, c
        assert f["pattern 10110010 at pout[7]..pout[0], sout"] == \
            {"parallel": "10110010", "serial": "10110010"}, c
        assert f["tokens lreq -> rreq"] == {"input": "1010101", "output": "1010101"}, c
        arb = f["arbiter g1 g2"]
        assert arb["order"] == "g1 g2 g2 g1" and arb["greatest_overlap_v"] < 0.5 * f["vdd"], c


def test_report_puts_the_corners_side_by_side(sim_run, stim):
    _, r = sim_run
    text = Path(r["report"]).read_text()
    head = next(l for l in text.splitlines() if l.split()[:2] == ["ns", "port"])
    assert head.split()[2:] == ["Icarus", "tt", "ss"]
    rows = [l for l in text.splitlines() if re.match(r"^\s*\d+\.\d\s+\S+\s+[01x]\s", l)]
    assert len(rows) == len(stim.samples)
    assert "made by `" in text.splitlines()[0] and "at commit" in text.splitlines()[0]


def test_extraction_holds_every_routed_instance(sim_run):
    """Every instance of 6_final.v is in the extraction with its master's transistors:
    the extracted count is the sum over the routed instances (none lost), and there are
    parasitic capacitors."""
    work, r = sim_run
    x = r["extraction"]
    netlist = Path(x["netlist"])
    cells = sim.subckts(netlist)
    per_master = {m: sim.counts(netlist, m)["devices"] for m in cells}
    v = (flow_dir(work, "results", TOP) / "6_final.v").read_text()
    routed = re.findall(r"^\s*(\w+)\s+\S+\s*\(", v, re.M)
    routed = [m for m in routed if m in per_master]
    assert len(routed) >= 40 and x["devices"] == sum(per_master[m] for m in routed)
    assert x["capacitors"] > x["zero_capacitors"] > 0
    print(f"\nextraction {x['seconds']} s: {x['devices']} transistors, {x['capacitors']} "
          f"capacitors ({x['zero_capacitors']} of 0 F)")


# ---------------------------------------------------------------- the planted fault

def flip_flop_chain(cells, top, ff):
    """Instance lines of flip-flop ff in the top subckt, in shift order (each D the Q of
    the one before), as (line index, D net, Q net)."""
    ports = cells[ff]["ports"]
    d, q = ports.index("D"), ports.index("Q")
    ffs = []
    for i, (_, line) in enumerate(cells[top]["lines"]):
        tok = line.split()
        if tok[0][0].upper() == "X" and sim.element_model(tok) == ff:
            ffs.append((i, tok[1 + d], tok[1 + q]))
    qs = {f[2] for f in ffs}
    chain = [f for f in ffs if f[1] not in qs]
    assert len(chain) == 1, "no single first stage"
    while len(chain) < len(ffs):
        chain.append(next(f for f in ffs if f[1] == chain[-1][2]))
    return chain


def bypass_stage(netlist: Path, out: Path, stage: int) -> Path:
    """Deliberate test bug: a copy of the extracted netlist with shift-register stage
    `stage` bypassed: its instance removed, its Q net joined to its D net, and the
    parasitic capacitors left on nodes nothing else touches (the removed cell's inner
    nodes) dropped: a node of capacitors alone has no DC point (ngspice: singular matrix)."""
    cells = sim.subckts(netlist)
    chain = flip_flop_chain(cells, TOP, FF)
    assert len(chain) == 8
    k, d_net, q_net = chain[stage]
    inst = cells[TOP]["lines"][k][1].split()[0]
    lines = [l for j, (_, l) in enumerate(cells[TOP]["lines"]) if j != k]
    lines = [" ".join(d_net if w == q_net else w for w in l.split()) for l in lines]
    touched = set(cells[TOP]["ports"])
    for l in lines:
        if l.split()[0][0].upper() == "X":
            touched.update(l.split()[1:])
    kept = [l for l in lines if l.split()[0][0].upper() != "C"
            or (set(l.split()[1:3]) <= touched and l.split()[1] != l.split()[2])]
    text = netlist.read_text()
    start = text.index(f".subckt {TOP} ")
    end = text.index(".ends", start)
    header = text[start:].split("\n", 1)[0]
    cont = []
    for l in text[start:].split("\n")[1:]:
        if not l.startswith("+"):
            break
        cont.append(l)
    body = "\n".join([header, *cont, *kept]) + "\n"
    out.write_text(f"* Deliberate test bug: shift-register stage sr{stage} ({inst}) removed, its "
                   f"Q net {q_net} joined to its D net {d_net}\n"
                   + text[:start] + body + text[end:])
    return out


def test_a_bypassed_shift_register_stage_fails_the_read_back(sim_run, stim, tmp_path):
    """sr3 taken out and its D and Q joined: seven stages, so the pattern is read back one
    cycle early and out of place; the read-back and the samples against Icarus fail."""
    work, r = sim_run
    netlist = Path(r["extraction"]["netlist"])
    bad = bypass_stage(netlist, tmp_path / "bypassed.spice", 3)
    assert bad.read_text().startswith("* Deliberate test bug")
    assert sim.counts(bad, TOP)["devices"] == r["extraction"]["devices"] - \
        sim.counts(netlist, FF)["devices"]
    results = flow_dir(work, "results", TOP)
    ports = sim.verilog_ports(results / "6_final.v", TOP)
    want = sim.icarus(results / "6_final.v", TOP, stim, tmp_path / "icarus")
    s = sim.simulate_netlist(bad, TOP, stim, want, ports, tmp_path, corners=("tt",))
    print(f"\n{len(s['failures'])} failures:\n" + "\n".join(
        [f for f in s["failures"] if "read-back" in f] + s["failures"][:6]))
    assert any("tt: read-back of 10110010" in f for f in s["failures"])
    assert any("tt: serial read-back" in f for f in s["failures"])
    assert any(re.match(r"tt: pout\[\d\] at [\d.]+ ns: .* Icarus", f) for f in s["failures"])
    # the FIFO and the arbiter are untouched: none of their checks fails
    assert not [f for f in s["failures"] if re.search(r"lack|rreq|g1|g2|grants", f)]


def test_an_ngspice_error_is_a_failure_naming_the_corner(sim_run, stim, tmp_path):
    """A copy of the extracted netlist with one instance of an unknown cell: ngspice
    stops, and the corner fails with its log named (no waveform is read)."""
    work, r = sim_run
    text = Path(r["extraction"]["netlist"]).read_text()
    start = text.index(f".subckt {TOP} ")
    k = text.index(" sky130_fd_sc_hd__inv_1\n", start)
    bad = tmp_path / "garbled.spice"
    bad.write_text("* A garbled copy for a test: one inverter of an unknown cell\n" + text[:k]
                   + " sky130_fd_sc_hd__inv_9\n" + text[k + len(" sky130_fd_sc_hd__inv_1\n"):])
    results = flow_dir(work, "results", TOP)
    ports = sim.verilog_ports(results / "6_final.v", TOP)
    want = {(x.ps, x.port): 0 for x in stim.samples}
    s = sim.simulate_netlist(bad, TOP, stim, want, ports, tmp_path, corners=("tt",))
    assert s["corners"] == {} and len(s["failures"]) == 1
    assert s["failures"][0].startswith("tt: could not simulate: ngspice") and "sim_tt.log" in \
        s["failures"][0]


def real_wave(r, corner):
    """(times, columns, Icarus's samples) of the session run at one corner."""
    out = Path(r["report"]).parent
    stim = st.read(STIM)
    t, cols = sim.columns(out / f"sim_{corner}" / f"wave_{corner}.dat",
                          stim.inputs() + stim.outputs())
    want = {}
    for line in (out / "icarus" / "samples.txt").read_text().splitlines():
        ps, port, v = line.split()
        want[(int(ps), port)] = None if v == "x" else int(v)
    return t, cols, want


def test_the_judge_on_the_real_waveform_with_one_output_spoiled(sim_run, stim):
    """The session's tt waveform judged again passes; rreq held at half the supply around
    45 ns (where its tokens are counted from) fails that alone; g2 copied from g1 for
    5 ns (both granted) fails the overlap and the order, and nothing of the other parts."""
    _, r = sim_run
    t, cols, want = real_wave(r, "tt")
    fig, rows, bad = sim.judge(stim, t, cols, want, TT, "tt")
    assert bad == [] and len(rows) == len(stim.samples)
    spoiled = dict(cols)
    spoiled["rreq"] = [0.5 * TT if 44e-9 <= x <= 46e-9 else v for x, v in zip(t, cols["rreq"])]
    _, _, bad = sim.judge(stim, t, spoiled, want, TT, "tt")
    assert bad and all("rreq" in f for f in bad) and "rreq is at no clean level at 45 ns" in bad[0]
    spoiled = dict(cols)
    spoiled["g2"] = [a if 54e-9 <= x <= 59e-9 else b
                     for x, a, b in zip(t, cols["g1"], cols["g2"])]
    _, _, bad = sim.judge(stim, t, spoiled, want, TT, "tt")
    assert any("g1 and g2 both above 50% of VDD" in f for f in bad)
    assert any("grants rose in the order g1 g2 g2 g2 g1" in f for f in bad), bad
    assert not [f for f in bad if re.search(r"pout|sout|lack|rreq", f)]


# ---------------------------------------------------------------- judging, made up

@pytest.mark.parametrize("vdd", [TT, SS], ids=["tt", "ss"])
@pytest.mark.parametrize("frac,want", [(0.8 + 1e-4, 1), (0.8 - 1e-4, None),
                                       (0.2 - 1e-4, 0), (0.2 + 1e-4, None), (0.5, None)],
                         ids=["just above 80%", "just below 80%", "just below 20%",
                              "just above 20%", "half"])
def test_clean_levels(vdd, frac, want):
    assert sim.level(frac * vdd, vdd) == want


def made_samples(stim, vdd, want, changes=()):
    """ngspice volts of every sample, at the rail of Icarus's value, with changes
    {(ps, port): volts} applied."""
    volts = {(s.ps, s.port): want[(s.ps, s.port)] * vdd for s in stim.samples}
    volts.update(dict(changes))
    return volts


@pytest.fixture(scope="module")
def model_want(stim):
    """Made-up Icarus values of every sample, a mix of 0 and 1, so that the tests of the
    judge need no tool."""
    return {(s.ps, s.port): (s.ps // 1000 + len(s.port)) % 2 for s in stim.samples}


def test_samples_equal_to_icarus_pass(stim, model_want):
    rows, bad = sim.sample_rows(stim, made_samples(stim, TT, model_want), model_want, TT, "tt")
    assert bad == [] and len(rows) == len(stim.samples)


@pytest.mark.parametrize("pick", [0, -1], ids=["first sample", "last sample"])
def test_one_sample_unlike_icarus_fails_alone(stim, model_want, pick):
    s = stim.samples[pick]
    key = (s.ps, s.port)
    other = (1 - model_want[key]) * TT
    rows, bad = sim.sample_rows(stim, made_samples(stim, TT, model_want, {key: other}),
                                model_want, TT, "tt")
    assert len(bad) == 1 and f"{s.port} at {s.ps / 1000:g} ns" in bad[0] and "Icarus" in bad[0]


@pytest.mark.parametrize("frac,fails", [(0.8 - 1e-4, True), (0.8 + 1e-4, False)],
                         ids=["undecided just below 80%", "clean just above"])
def test_an_undecided_sample_fails(stim, model_want, frac, fails):
    s = next(x for x in stim.samples if model_want[(x.ps, x.port)] == 1)
    _, bad = sim.sample_rows(stim, made_samples(stim, SS, model_want, {(s.ps, s.port): frac * SS}),
                             model_want, SS, "ss")
    assert bool(bad) == fails and (not fails or "undecided" in bad[0])


def test_icarus_x_fails(stim, model_want):
    s = stim.samples[3]
    want = dict(model_want)
    volts = made_samples(stim, TT, want)
    want[(s.ps, s.port)] = None
    _, bad = sim.sample_rows(stim, volts, want, TT, "tt")
    assert len(bad) == 1 and "Icarus gives x" in bad[0]


def pattern_levels(p, par, ser):
    lv = {(b, p.parallel_cycle()): x for b, x in zip(p.bus, par)}
    lv.update({(p.serial, c): x for c, x in zip(p.serial_cycles(), ser)})
    return lv


@pytest.mark.parametrize("where", ["parallel", "serial"])
@pytest.mark.parametrize("bit", [0, 7])
def test_one_bit_wrong_fails_the_read_back(stim, where, bit):
    p = stim.patterns[0]
    wrong = list(p.bits)
    wrong[bit] = 1 - wrong[bit]
    par, ser = (wrong, p.bits) if where == "parallel" else (p.bits, wrong)
    bad = sim.pattern_failures(p, pattern_levels(p, par, ser), "tt")
    assert len(bad) == 1 and ("serial" in bad[0]) == (where == "serial")
    assert sim.pattern_failures(p, pattern_levels(p, p.bits, p.bits), "tt") == []


def test_an_undecided_bit_fails_the_read_back(stim):
    p = stim.patterns[0]
    par = list(p.bits)
    par[4] = None
    assert "1011?010" in sim.pattern_failures(p, pattern_levels(p, par, p.bits), "ss")[0]


@pytest.mark.parametrize("got,fails", [
    ([1, 0, 1, 0, 1, 0, 1], False),
    ([0, 1, 0, 1, 0, 1, 0], True),          # out of order
    ([1, 0, 1, 0, 1, 0], True),             # one lost
    ([1, 0, 1, 0, 1, 0, 1, 0], True),       # one added
    ([], True)], ids=["same", "out of order", "lost", "added", "none"])
def test_token_order(got, fails):
    assert bool(sim.token_failures([1, 0, 1, 0, 1, 0, 1], got, "rreq", "tt")) == fails


def test_moves_count_clean_passes_only():
    """A swing that turns back short of the other clean level is no move; one that reaches
    it is; a level that is not clean at the start gives none."""
    t = [0, 1, 2, 3, 4, 5, 6]
    y = [0.0, 0.8 * TT + 0.01, 0.5, 0.1, 0.2 * TT + 0.01, 0.2 * TT - 0.01, 1.7]
    start, mv = sim.moves(t, y, TT, 0)
    assert start == 0 and mv == [(1, 1), (3, 0), (6, 1)]
    y2 = [0.0, 0.8 * TT - 0.01, 0.3 * TT, 0.1, 0.0, 0.0, 0.0]
    assert sim.moves(t, y2, TT, 0) == (0, [])
    assert sim.moves(t, [0.5 * TT] * 7, TT, 0) == (None, [])


@pytest.mark.parametrize("swap", [False, True], ids=["g1 higher", "g2 higher"])
@pytest.mark.parametrize("lower,fails", [(0.5 * TT + 0.01, True), (0.5 * TT - 0.01, False)],
                         ids=["just above 50%", "just below 50%"])
def test_grant_overlap(swap, lower, fails):
    """The greatest over time of the lower grant: the time point where both are highest
    together decides, not the highest or lowest single value."""
    t = [0.0, 1e-9, 2e-9, 3e-9]
    a = [TT, TT, lower + 0.2, 0.0]
    b = [0.0, 0.3, lower, TT]
    if swap:
        a, b = b, a
    v, at = sim.overlap(t, a, b)
    assert v == pytest.approx(lower) and at == 2e-9
    bad = sim.overlap_failures(t, a, b, ["g1", "g2"], TT, "tt")
    assert bool(bad) == fails and (not fails or "2.000 ns" in bad[0])


@pytest.mark.parametrize("rises,fails", [
    ({"g1": [1, 4], "g2": [2, 3]}, False),
    ({"g1": [1, 3], "g2": [2, 4]}, True),
    ({"g1": [1, 4], "g2": [2]}, True),
    ({"g1": [], "g2": []}, True)], ids=["in turn", "other order", "one missing", "none"])
def test_grant_order(rises, fails):
    got = sim.grant_order(rises)
    assert bool(sim.order_failures(got, ["g1", "g2", "g2", "g1"], "tt")) == fails


# ---------------------------------------------------------------- waveforms and Icarus output

def write_wave(path, names, rows):
    path.write_text("\n".join([" ".join(["time", *names]),
                               *(" ".join(f"{x:.6e}" for x in r) for r in rows)]) + "\n")
    return path


def test_a_waveform_without_a_column_fails(tmp_path):
    names = [f"v({sim.node(p)})" for p in ("clk", "pout[3]")]
    w = write_wave(tmp_path / "w.dat", names, [[0, 0, 0], [1e-9, 1.8, 0]])
    t, cols = sim.columns(w, ["clk", "pout[3]"])
    assert cols["pout[3]"] == [0, 0]
    with pytest.raises(sb.BenchError, match=r"no column v\(p_pout_4_\) \(port pout\[4\]\)"):
        sim.columns(w, ["clk", "pout[4]"])


@pytest.mark.parametrize("text,what", [
    ("", "no waveform data"),
    ("time v(p_clk)\n0 0\n1e-9 zz\n", r"w.dat:3: not a row"),
    ("time v(p_clk)\n0 0\n1e-9\n", r"w.dat:3: not a row"),
    ("time v(p_clk)\n1e-9 0\n0 0\n", r"w.dat:3: time")],
    ids=["empty", "garbled", "short", "backwards"])
def test_a_garbled_waveform_fails(tmp_path, text, what):
    (tmp_path / "w.dat").write_text(text)
    with pytest.raises(sb.BenchError, match=what):
        sim.columns(tmp_path / "w.dat", ["clk"])


def test_a_missing_waveform_fails(tmp_path):
    with pytest.raises(sb.BenchError, match="no waveform file"):
        sim.columns(tmp_path / "none.dat", ["clk"])


def test_a_waveform_that_ends_early_or_lacks_a_sample_fails(stim, model_want):
    t = [0.0, (stim.tstop_ps - 2000) * 1e-12]
    cols = {p: [0.0, 0.0] for p in stim.inputs() + stim.outputs()}
    with pytest.raises(sb.BenchError, match="ends at"):
        sim.judge(stim, t, cols, model_want, TT, "tt", "w.dat")


def test_icarus_samples_missing_doubled_or_garbled_fail(stim):
    good = "".join(f"EC_SAMPLE {s.ps} {s.port} 1\n" for s in stim.samples)
    assert len(sim.read_samples(good, stim, "vvp.log")) == len(stim.samples)
    lines = good.splitlines()
    with pytest.raises(sim.SimError, match="no value of"):
        sim.read_samples("\n".join(lines[1:]), stim, "vvp.log")
    with pytest.raises(sim.SimError, match="printed twice"):
        sim.read_samples(good + lines[0], stim, "vvp.log")
    with pytest.raises(sim.SimError, match="garbled"):
        sim.read_samples(good.replace(" 1\n", " 2\n", 1), stim, "vvp.log")
    assert set(sim.read_samples(good.replace(" 1\n", " x\n", 1), stim, "l").values()) == {1, None}


def test_one_failing_corner_is_named_and_the_other_kept(stim, monkeypatch, tmp_path):
    def fake(netlist, top, stim_, want, ports, out, corner):
        if corner == "ss":
            raise sb.BenchError("ngspice in x: 'timestep too small'")
        return {"samples": 1}, [], []
    monkeypatch.setattr(sim, "run_corner", fake)
    s = sim.simulate_netlist(tmp_path / "n.spice", TOP, stim, {}, {}, tmp_path, ("tt", "ss"))
    assert s["corners"] == {"tt": {"samples": 1}}
    assert s["failures"] == ["ss: could not simulate: ngspice in x: 'timestep too small'"]
    with pytest.raises(sim.SimError, match="unknown corner ff2"):
        sim.simulate_netlist(tmp_path / "n.spice", TOP, stim, {}, {}, tmp_path, ("ff2",))


def test_no_gds_or_no_routed_netlist_fails_by_name(tmp_path):
    """A work folder without the flow's results: extraction and Icarus each a failure
    naming the missing file, no corner simulated, no pass."""
    r = sim.simulate(tmp_path / "work", TOP, BLOCK, tmp_path / "out")
    assert not r["pass"]
    assert any(f.startswith("extraction: no GDS") and "6_final.gds" in f for f in r["failures"])
    assert any(f.startswith("icarus: no routed netlist") for f in r["failures"])
    assert "tt: not simulated (a step before it failed)" in r["failures"]
    assert (tmp_path / "out" / "sim_report.txt").read_text().count("FAIL") >= 3


def test_a_garbled_gds_fails_the_extraction(tmp_path):
    res = flow_dir(tmp_path / "work", "results", TOP)
    res.mkdir(parents=True)
    (res / "6_final.gds").write_text("not a GDS\n")
    r = sim.simulate(tmp_path / "work", TOP, BLOCK, tmp_path / "out")
    x = [f for f in r["failures"] if f.startswith("extraction:")]
    assert len(x) == 1 and not r["pass"], r["failures"]
    assert not (tmp_path / "out" / "extract" / f"{TOP}.pex.spice").exists()


def test_a_port_the_extraction_lacks_is_named(tmp_path):
    with pytest.raises(sim.SimError, match="has no port sout"):
        sim.bench_nodes(["VDD", "VSS", "clk"], {"clk": "input", "sout": "output"}, "x.spice")
    with pytest.raises(sim.SimError, match="extracted port VPB is neither"):
        sim.bench_nodes(["VPB", "clk"], {"clk": "input"}, "x.spice")
    assert sim.bench_nodes(["VDD", "VSS", "pout[3]"], {"pout[3]": "output"}, "x") == \
        ["vdd", "0", "p_pout_3_"]


def test_port_directions_from_either_style_and_none_refused():
    """release1.v declares its ports in the port list, 6_final.v in the body: both read
    alike; a port with no direction is named."""
    ports = sim.verilog_ports(BLOCK / "release1.v", TOP)
    assert [p for p in ports if p.startswith("pout")] == [f"pout[{i}]" for i in range(7, -1, -1)]
    assert ports["sin"] == "input" and ports["g2"] == "output" and len(ports) == 19
    with pytest.raises(sim.SimError, match="declares no direction for b"):
        sim.verilog_ports(REPO / "tests" / "cases" / "block_sim_no_direction.v", "blk")
    with pytest.raises(sim.SimError, match="no module blk2"):
        sim.verilog_ports(REPO / "tests" / "cases" / "block_sim_no_direction.v", "blk2")


def test_cli_refuses_an_unknown_corner_and_an_unknown_kit(tmp_path):
    r = subprocess.run([sys.executable, "-m", "block.sim", str(tmp_path), str(BLOCK),
                        "--corners", "tt,xx"], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 2 and "unknown corner xx" in r.stderr
    env = dict(os.environ, PDK="nokit")
    r = subprocess.run([sys.executable, "-m", "block.sim", str(tmp_path), str(BLOCK),
                        "--out", str(tmp_path / "o")], cwd=REPO, capture_output=True,
                       text=True, env=env)
    assert r.returncode == 3 and "nokit" in r.stderr and "Traceback" not in r.stderr


# ---------------------------------------------------------------- the stimulus file

def test_the_stimulus_reads(stim):
    assert (stim.period_ps, stim.cycles, stim.edge_ps, stim.load_ff) == (10000, 24, 100, 10.0)
    assert sorted(stim.inputs()) == ["clk", "lreq", "r1", "r2", "rack", "sin"]
    assert stim.patterns[0].bits == [1, 0, 1, 1, 0, 0, 1, 0]
    # 0->1, 1->0 and repeats of both
    b = "".join(map(str, stim.patterns[0].bits))
    assert all(x in b for x in ("01", "10", "00", "11"))


def edited(tmp_path, old, new, *more):
    """A copy of the stimulus with the start of a line changed (old to new, and so on for
    more pairs); (path, the number of the first line changed)."""
    lines = STIM.read_text().splitlines()
    first = None
    for o, w in [(old, new), *zip(more[::2], more[1::2])]:
        n = next(i for i, l in enumerate(lines) if l.startswith(o))
        lines[n] = lines[n].replace(o, w, 1)
        first = n + 1 if first is None else first
    path = tmp_path / "stimulus.txt"
    path.write_text("\n".join(lines) + "\n")
    return path, first


# (line's start, its new start, words of the error, the statement the error is at when
# not the edited one)
MALFORMED = [
    ("period 10", "period ten", "is not a time", None),
    ("cycles 24", "cycles 2.5", "not a whole number", None),
    ("clocked sin 11111111", "clocked sin 1111111", "23 levels for 24 cycles", None),
    ("clocked sin 11111111", "clocked sin 11111112", "not a string of 0 and 1", None),
    ("timed   lreq 0@0 1@50", "timed   lreq 0@0 1@50 1@60", "is at 1 already", None),
    ("timed   lreq 0@0 1@50", "timed   lreq 0@0 1@50.0001", "off the grid", None),
    ("timed   rack 0@0 1@10", "timed   rack 0@0 1@10 0@9", "times must increase", None),
    ("timed   r2 0@0 1@67 0@97 1@112 0@142", "timed   r2 0@0 1@67 0@97 1@112 0@142 1@239.9",
     "does not end before", None),
    ("timed   r2 0@0 1@67", "timed   r2 0@0 1@67 0@67.1 1@67.2", "within an edge", None),
    ("timed   r1 0@0", "timed   r1 0@1", "must be at 0", None),
    ("timed   r1 0@0 1@52", "timed   r1 0@0 1@66.001", "within 1 ns of each other", "arbiter"),
    ("sample  at 49 64", "sample  at 45 64", "inside its part's initialising phase", None),
    ("sample  at 49 64", "sample  at 50.05 64", "on an edge of", None),
    ("sample  at 49 64", "sample  at 240 64", "at or after the end", None),
    ("sample  every 9", "sample  every 10", "not inside the cycle", None),
    ("part    fifo after 45 : lack rreq", "part    fifo after 45 lack rreq", "': PORTS'", None),
    ("part    fifo after 45 : lack rreq", "part    fifo after 45 : lack rreq lack",
     "lack is already stated", None),
    ("pattern 10110010", "pattern 10110011", "carries 10110010", None),
    ("pattern 10110010 in sin from 8", "pattern 10110010 in sin from 9", "carries", None),
    ("pattern 10110010 in sin from 8 : pout[7:0]", "pattern 10110010 in sin from 8 : pout[6:0]",
     "7 bus ports for a pattern of 8 bits", None),
    ("tokens  lreq rreq from 45", "tokens  lreq rreq at 45", "tokens IN OUT from NS", None),
    ("tokens  lreq rreq from 45", "tokens  lreq rreq from 44", "initialising phase", None),
    ("tokens  lreq rreq from 45", "tokens  lreq rreq from 216", "makes no move after", None),
    ("arbiter r1 r2 : g1 g2 order g1 g2 g2 g1", "arbiter r1 r2 : g1 g2 order g1 g1", "each of",
     None),
    ("edge 0.1", "egde 0.1", "unknown statement 'egde'", None),
    ("load 10", "load -1", "a load -1 fF is negative", None),
    ("clock   clk 5", "clock   clk 10", "must rise inside the cycle", None),
    ("clock   clk 5", "clock   clk 9.95", "more than an edge", None),
    ("sample  at 49 64", "sample  at 49 49", "is read at 49 ns already", None),
]


@pytest.mark.parametrize("old,new,what,at", MALFORMED, ids=[c[2] for c in MALFORMED])
def test_a_malformed_line_fails_at_its_line(tmp_path, old, new, what, at):
    path, n = edited(tmp_path, old, new)
    if at:
        n = 1 + next(i for i, l in enumerate(path.read_text().splitlines()) if l.startswith(at))
    with pytest.raises(st.StimulusError) as e:
        st.read(path)
    assert str(e.value).startswith(f"{path}:{n}: ") and what in str(e.value), str(e.value)


@pytest.mark.parametrize("new,ok", [
    ("timed   r1 0@0 1@66", True), ("timed   r1 0@0 1@66.001", False),      # r2 rises at 67
    ("timed   r1 0@0 1@68", True), ("timed   r1 0@0 1@67.999", False)],
    ids=["1 ns before", "just inside 1 ns before", "1 ns after", "just inside 1 ns after"])
def test_request_gap_limit(tmp_path, new, ok):
    path, _ = edited(tmp_path, "timed   r1 0@0 1@52", new)
    if ok:
        st.read(path)
    else:
        with pytest.raises(st.StimulusError, match="within 1 ns"):
            st.read(path)


@pytest.mark.parametrize("new,ok", [
    ("sample  at 44.001 64", True), ("sample  at 44 64", False),       # the phase ends at 44
    ("sample  at 50.101 64", True), ("sample  at 50.1 64", False),     # lreq's edge 50 to 50.1 ns
    ("sample  at 49.999 64", True), ("sample  at 50 64", False)],
    ids=["just after the phase", "at its end", "just after an edge", "at an edge's end",
         "just before an edge", "at an edge's start"])
def test_sample_time_limits(tmp_path, new, ok):
    """Reads of the FIFO's outputs around the end of its phase (moved to 44 ns, clear of
    the clock's edge at 45 ns) and around lreq's first edge."""
    path, _ = edited(tmp_path, "sample  at 49 64", new,
                     "part    fifo after 45", "part    fifo after 44")
    if ok:
        st.read(path)
    else:
        with pytest.raises(st.StimulusError, match="initialising phase|on an edge of"):
            st.read(path)


def test_a_period_of_two_edges_fails_and_a_longer_one_reads(tmp_path):
    case = REPO / "tests" / "cases" / "block_sim_short_period.txt"
    with pytest.raises(st.StimulusError, match=rf"{case}:4: the period is not longer"):
        st.read(case)
    longer = tmp_path / "longer.txt"
    longer.write_text(case.read_text().replace("period 0.2", "period 0.201"))
    s = st.read(longer)
    assert s.clock is None and s.inputs() == ["a"] and [x.ps for x in s.samples] == [2000, 5000]


def test_a_missing_or_empty_stimulus_fails(tmp_path):
    with pytest.raises(st.StimulusError, match=r"none.txt:0: cannot read"):
        st.read(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("# nothing\n")
    with pytest.raises(st.StimulusError, match=r"empty.txt:0: no period"):
        st.read(tmp_path / "empty.txt")


def test_a_port_without_stimulus_fails_the_run(tmp_path):
    """A stimulus that leaves an input of the block undriven never reaches ngspice."""
    lines = [l for l in STIM.read_text().splitlines() if not l.startswith("timed   r2")
             and not l.startswith("arbiter")]
    (tmp_path / "b").mkdir()
    (tmp_path / "b" / "stimulus.txt").write_text("\n".join(lines) + "\n")
    res = flow_dir(tmp_path / "work", "results", TOP)
    res.mkdir(parents=True)
    (res / "6_final.v").write_text((BLOCK / "release1.v").read_text())
    r = sim.simulate(tmp_path / "work", TOP, tmp_path / "b", tmp_path / "out")
    assert any("icarus:" in f and "no stimulus or part for port r2" in f for f in r["failures"])


# ---------------------------------------------------------------- initialising phases, proven

class Model:
    """release1.v as gates: each instance of a cell of ours (its description) or a kit
    inverter, its outputs the state. Only the part connected to a given net is kept."""

    def __init__(self, seed_net):
        text = re.sub(r"//[^\n]*", "", (BLOCK / "release1.v").read_text())
        alias = dict(re.findall(r"assign\s+(\w+)\s*=\s*(\w+)\s*;", text))
        gates = []
        for master, name, pins in re.findall(r"^\s*(\w+)\s+(\w+)\s*\((.*?)\);", text, re.M | re.S):
            if master == "module":
                continue
            conn = {p: n.strip() for p, n in re.findall(r"\.(\w+)\(([^)]*)\)", pins)}
            if master == "sky130_fd_sc_hd__inv_1":
                gates.append((name, None, [conn["A"]], [conn["Y"]]))
            else:
                d = of_cell(master)
                gates.append((name, d, [conn[p] for p in d.inputs], [conn[p] for p in d.outputs]))
        nets, keep = {seed_net}, []
        while True:     # the gates connected to seed_net, through any of their nets
            more = [g for g in gates if g not in keep and nets & set(g[2] + g[3])]
            if not more:
                break
            keep += more
            for g in more:
                nets |= set(g[2] + g[3])
        self.gates, self.alias = keep, alias
        self.state_nets = [n for g in keep for n in g[3]]

    def nxt(self, g, env):
        name, d, ins, outs = g
        vec = tuple(env[n] for n in ins)
        if d is None:
            return (1 - vec[0],)
        return d.next(vec, tuple(env[n] for n in outs))

    def settle(self, state, inputs):
        """Every state the gates can come to rest in from state (a tuple over state_nets)
        with the inputs held, over every order in which excited gates may fire; a cycle
        of states (the gates never resting) fails."""
        ends, seen, onpath = set(), set(), set()

        def visit(s):
            if s in onpath:
                raise AssertionError(f"the gates oscillate from {s} at {inputs}")
            if s in seen:
                return
            seen.add(s)
            onpath.add(s)
            env = {**dict(zip(self.state_nets, s)), **inputs}
            fired = False
            for g in self.gates:
                new = self.nxt(g, env)
                if new != tuple(env[n] for n in g[3]):
                    fired = True
                    e2 = {**env, **dict(zip(g[3], new))}
                    visit(tuple(e2[n] for n in self.state_nets))
            if not fired:
                ends.add(s)
            onpath.discard(s)

        visit(state)
        return ends


def input_vectors(stim, ports, until_ps):
    """The levels of ports after each of their moves up to until_ps, in time order (one
    vector per distinct time)."""
    ev = sorted({t for p in ports for t, _ in stim.events(p) if t <= until_ps})
    return [{p: [lvl for t2, lvl in stim.events(p) if t2 <= t][-1] for p in ports} for t in ev]


def test_fifo_initialising_phase_ends_in_one_state_from_every_start(stim):
    """Every start state of the four C-elements and four inverters (256), every order of
    firing: after the stated phase (lreq 0, rack 1 0 1 0 to 45 ns) one state, the empty
    FIFO: every stage 0 and every inverter 1."""
    m = Model("lreq")
    assert sorted(g[0] for g in m.gates) == ["f0", "f1", "f2", "f3", "fi1", "fi2", "fi3", "fir"]
    vecs = input_vectors(stim, ["lreq", "rack"], stim.parts["fifo"][0])
    assert [v["rack"] for v in vecs] == [0, 1, 0, 1, 0] and {v["lreq"] for v in vecs} == {0}
    finals = set()
    for start in itertools.product((0, 1), repeat=len(m.state_nets)):
        cur = {start}
        for v in vecs:
            cur = set().union(*(m.settle(s, v) for s in cur))
        finals |= cur
    assert len(finals) == 1
    end = dict(zip(m.state_nets, finals.pop()))
    assert [end[n] for n in ("c0", "c1", "c2", "c3")] == [0, 0, 0, 0]
    assert [end[n] for n in ("n1", "n2", "n3", "nr")] == [1, 1, 1, 1]


def test_fifo_phase_is_not_enough_two_moves_shorter(stim):
    """The proof has teeth: without rack's last two moves more than one end state remains
    (the last move, rack back to 0, only sets up the fill phase)."""
    m = Model("lreq")
    vecs = input_vectors(stim, ["lreq", "rack"], stim.parts["fifo"][0])[:-2]
    finals = set()
    for start in itertools.product((0, 1), repeat=len(m.state_nets)):
        cur = {start}
        for v in vecs:
            cur = set().union(*(m.settle(s, v) for s in cur))
        finals |= cur
    assert len(finals) > 1


def test_fifo_tokens_follow_the_protocol_and_fill_it(stim):
    """On the model, after the phase: every move of lreq comes once lack has followed the
    one before; at least one move (the fill) is not followed by lack until rack moves;
    rreq moves through lreq's tokens in order."""
    m = Model("lreq")
    lack, rreq = m.alias["lack"], m.alias["rreq"]
    after = stim.parts["fifo"][0]
    times = sorted({t for p in ("lreq", "rack") for t, _ in stim.events(p)})
    vecs = input_vectors(stim, ["lreq", "rack"], stim.tstop_ps)
    state, env = tuple(0 for _ in m.state_nets), None   # any start: the phase decides
    outs, unfollowed = [], 0
    for t, v in zip(times, vecs):
        moved = env is not None and t > after and v["lreq"] != env["lreq"]
        if moved:
            assert env[lack] == env["lreq"], f"lreq moves at {t / 1000:g} ns before lack followed"
        (state,) = m.settle(state, v)
        new = {**dict(zip(m.state_nets, state)), **v}
        if env is not None and t > after and new[rreq] != env[rreq]:
            outs.append(new[rreq])
        unfollowed += moved and new[lack] != new["lreq"]
        env = new
    assert outs == stim.moves_after("lreq", after)
    assert unfollowed == 1


def test_shift_register_phase_loads_every_stage_from_every_start(stim):
    """Eight rising edges with sin at 1 (to 75 ns) from each of the 256 start states of
    the eight flip-flops: every stage at 1."""
    m = Model("sin")
    ffs = [g for g in m.gates if g[1] is not None and g[1].name == FF]
    assert len(ffs) == 8
    d = ffs[0][1]
    ci = d.inputs.index(d.clock)
    edges = [t for t, lvl in stim.events("clk") if lvl == 1 and t <= stim.parts["shift"][0]]
    assert len(edges) == 8
    finals = set()
    for start in itertools.product((0, 1), repeat=8):
        q = {g[3][0]: b for g, b in zip(ffs, start)}
        for t in edges:
            env = {**q, "sin": stim.clocked["sin"][t // stim.period_ps]}
            q = {outs[0]: d.step(tuple(0 if i == ci else env[n] for i, n in enumerate(ins)),
                                 tuple(1 if i == ci else env[n] for i, n in enumerate(ins)),
                                 (q[outs[0]],))[0]
                 for _, _, ins, outs in ffs}
        finals.add(tuple(sorted(q.items())))
    assert len(finals) == 1 and set(dict(finals.pop()).values()) == {1}


def test_arbiter_phase_lowers_both_grants_from_every_state(stim):
    d = of_cell("ec_mutex_1")
    v = input_vectors(stim, ["r1", "r2"], stim.parts["arbiter"][0])
    assert v == [{"r1": 0, "r2": 0}]
    for s in itertools.product((0, 1), repeat=2):
        assert d.next((0, 0), s) == (0, 0)
