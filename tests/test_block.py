"""The Release 1 block (blocks/release1) through block.signoff: the flow, the recipe's
checks, the row census, and the gates fed their input taken out, garbled or just past
their limits. Timing is tests/test_block_timing.py, the extracted simulation
tests/test_block_sim.py; all three read the one session run (conftest.release1).
"""
import re
import shutil

import klayout.db as db
import pytest

from block import signoff as bs
from common.paths import BUILD, REPO
from common.run import ToolError
from orfs import check, run
from orfs.defread import FILL_CELLS, TAP_CELL, cell_counts, def_rows, route_violations
from orfs.layout import drc_magic, extract, lvs, magic_drc_count
from signoff.klayout_drc import klayout_drc, mr_drc, report_items
from signoff.lvs import verdict

BLOCK = REPO / "blocks" / "release1"
TOP = "release1"
KIT_INV = "sky130_fd_sc_hd__inv_1"


def results(work):
    return run.flow_dir(work, "results", TOP)


def objects(work):
    return run.flow_dir(work, "objects", TOP)


def test_release1_passes_every_stage(release1):
    _, r = release1
    assert r["failures"] == [] and r["pass"]
    assert list(r["stage_seconds"]) == list(bs.STAGES)


def test_release1_holds_every_release1_cell_and_the_stated_counts(release1):
    """Eight ec_dff_c2mos_1, three ec_c2_1, one ec_c2a_1, one ec_mutex_1 (release1.v);
    six kit inverters, one to each of the six rows."""
    _, r = release1
    m = r["masters"]
    assert (m["ec_dff_c2mos_1"], m["ec_c2_1"], m["ec_c2a_1"], m["ec_mutex_1"]) == (8, 3, 1, 1)
    assert m[KIT_INV] == 6 and r["census"]["rows"] == 6
    assert all(c == {"tap": c["tap"], "fill": c["fill"], "inverter": 1} and c["tap"] and c["fill"]
               for c in r["census"]["census"].values()), r["census"]["census"]


def test_release1_recipe_checks(release1):
    """Router 0, check_power_grid ok on both nets, the nine double-height instances on
    their rails, LVS matched, 0 items in each of the three DRC decks."""
    _, r = release1
    c = r["check"]
    assert c["route_violations"] == 0
    assert sorted(c["pgrid"].values()) == ["ok", "ok"] and len(c["supply"]) == 2
    assert len(c["multi_row"]) == 9 and all(p["ok"] for p in c["multi_row"])
    assert c["lvs_ok"] and c["lvs"] == "circuits match uniquely"
    assert c["decks"] == {"sky130A.lydrc": 0, "sky130A_mr.drc": 0, "Magic drc(full)": 0}
    assert c["failures"] == []


def test_shift_register_stages_are_back_to_back(release1):
    """Each stage's D is the net of the stage before's Q in the routed netlist: no cell
    (no hold buffer) between them."""
    work, _ = release1
    v = (results(work) / "6_final.v").read_text()
    pins = {m[0]: dict(re.findall(r"\.(\w+)\((\w+)\)", m[1]))
            for m in re.findall(r"ec_dff_c2mos_1\s+(sr\d)\s*\((.*?)\);", v, re.S)}
    assert len(pins) == 8
    for k in range(1, 8):
        assert pins[f"sr{k}"]["D"] == pins[f"sr{k - 1}"]["Q"], k


# ---------------------------------------------------------------- the row census

def without_in_row(def_text, masters, row):
    """Deliberate test bug: the routed DEF with every component of `masters` whose origin
    lies in unithd row `row` taken out (the COMPONENTS count follows), so that row alone
    lacks them."""
    r = next(x for x in def_rows(def_text) if x["name"] == row)
    keep, cut = [], 0
    for line in def_text.splitlines(keepends=True):
        m = re.match(r"\s*-\s+\S+\s+(\S+)[^;]*?\(\s*(-?\d+)\s+(-?\d+)\s*\)", line)
        if m and m.group(1) in masters and int(m.group(3)) == r["y"] \
                and r["x"] <= int(m.group(2)) < r["x"] + r["count"] * r["step"]:
            cut += 1
            continue
        keep.append(line)
    assert cut, f"no {masters} in {row}"
    text = "".join(keep)
    n = int(re.search(r"^COMPONENTS (\d+) ;", text, re.M).group(1))
    return text.replace(f"COMPONENTS {n} ;", f"COMPONENTS {n - cut} ;", 1)


@pytest.mark.parametrize("kind", ["tap", "fill", "inverter"])
def test_one_row_without_its_kit_cell_fails_naming_it(release1, tmp_path, kind):
    """Each single row in turn without its kit taps, fill or inverter (the planted fault
    of the census: a row without its kit inverter), every other row keeping them: that
    row alone is named."""
    work, r = release1
    text = (results(work) / "6_final.def").read_text()
    masters = {"tap": {TAP_CELL}, "fill": set(FILL_CELLS), "inverter": {KIT_INV}}[kind]
    rows = [x["name"] for x in def_rows(text) if x["site"] == "unithd"]
    assert len(rows) == 6
    for row in rows:
        bad = tmp_path / f"no_{kind}_{row}.def"
        bad.write_text(without_in_row(text, masters, row))
        counts = cell_counts(bad)
        for other in {"tap", "fill", "inverter"} - {kind}:
            assert counts[f"rows_without_{other}"] == []
        assert counts[f"rows_without_{kind}"] == [row]
        assert bs.census_failures(counts) == [f"census: row {row} has no kit {kind}"]


def test_an_inverter_moved_to_another_row_leaves_its_row_failing(release1, tmp_path):
    """The kit inverter of the bottom row moved up one row (two in that row, none in its
    own): the bottom row fails although the block still holds six inverters."""
    work, _ = release1
    text = (results(work) / "6_final.def").read_text()
    rows = sorted((x for x in def_rows(text) if x["site"] == "unithd"), key=lambda x: x["y"])
    m = re.search(r"^(\s*-\s+\S+\s+%s\s.*?\(\s*-?\d+\s+)(%d)(\s*\)\s*)(\w+)" % (KIT_INV, rows[0]["y"]),
                  text, re.M)
    assert m, "no kit inverter in the bottom row"
    bad = tmp_path / "moved.def"
    bad.write_text(text[:m.start(2)] + str(rows[1]["y"]) + m.group(3) + rows[1]["orient"]
                   + text[m.end(4):])
    counts = cell_counts(bad)
    assert counts["inverter"] == 6
    assert counts["census"][rows[1]["name"]]["inverter"] == 2
    assert bs.census_failures(counts) == [f"census: row {rows[0]['name']} has no kit inverter"]


def test_census_input_missing_or_garbled_fails(release1, tmp_path):
    work, r = release1
    text = (results(work) / "6_final.def").read_text()
    bad = tmp_path / "bad.def"
    garbled = re.sub(r"(- TAP_\w+ \S+ \+ SOURCE DIST \+ FIXED) \( (\d+) (\d+) \)", r"\1 ( \2 )",
                     text, count=1)
    assert garbled != text
    bad.write_text(garbled)
    with pytest.raises(ToolError, match="placed components read"):
        cell_counts(bad)
    bad.write_text(text.replace("COMPONENTS", "PARTS"))
    with pytest.raises(ToolError, match="no COMPONENTS section"):
        cell_counts(bad)
    c = r["census"]
    assert bs.census_failures({k: v for k, v in c.items() if k != "rows_without_inverter"}) \
        == ["census: rows without inverter not counted"]
    assert bs.census_failures(dict(c, rows=0)) == ["census: no single-height row in the DEF"]


def test_fewer_kit_inverters_than_rows_stops_the_floorplan(release1, tmp_path):
    """A copy of the block with one kit inverter less (so_1 gone, sout taken from q7_n):
    five inverters for six rows, and block/row_inverters.tcl stops the flow at the
    tap-cell step, naming both counts."""
    copy = tmp_path / "release1"
    shutil.copytree(BLOCK, copy)
    v = (copy / "release1.v").read_text()
    cut = re.sub(r"\s*sky130_fd_sc_hd__inv_1 so_1 \(.*?\);", "\n  assign sout = q7_n;", v,
                 flags=re.S)
    assert cut != v
    (copy / "release1.v").write_text(cut)
    cfg = (copy / "config.mk").read_text().replace("$(EC_BLOCK_DIR)/../..", str(REPO))
    (copy / "config.mk").write_text(cfg)
    with pytest.raises(ToolError) as e:
        run.flow(TOP, tmp_path / "work", config=copy / "config.mk", target="floorplan")
    log = (run.flow_dir(tmp_path / "work", "logs", TOP) / "2_3_floorplan_tapcell.log").read_text()
    assert "5 kit inverters for 6 rows" in log, log[-2000:]


# ---------------------------------------------------------------- LVS

def swap_nets(verilog: str, inst_a: str, inst_b: str, pin: str) -> str:
    """Deliberate test bug: the netlist with the nets on `pin` of two instances exchanged,
    which rewires the block: LVS must see it."""
    def body(text, inst):
        return re.search(r"\b%s\s*\((.*?)\);" % re.escape(inst), text, re.S)

    def net_of(inst):
        return re.search(r"\.%s\((\w+)\)" % pin, body(verilog, inst).group(1)).group(1)

    na, nb = net_of(inst_a), net_of(inst_b)
    assert na != nb

    def put(text, inst, net):
        m = body(text, inst)
        return text[:m.start(1)] + re.sub(r"\.%s\(\w+\)" % pin, f".{pin}({net})", m.group(1)) \
            + text[m.end(1):]

    return put(put(verilog, inst_a, nb), inst_b, na)


def test_planted_fault_two_routed_nets_swapped_fail_lvs(release1, tmp_path):
    """The power-pin netlist of the routed block with the inputs of two FIFO inverters
    swapped (fi1 and fi2: stage 0 would take stage 2's state) must fail LVS against the
    same extracted layout; the untouched copy passes, so the failure is the swap's."""
    work, _ = release1
    lvs_dir = objects(work) / "ec_lvs"
    layout = lvs_dir / f"{TOP}_extracted.spice"
    good = (lvs_dir / f"{TOP}_pwr.v").read_text()
    bad = swap_nets(good, "fi1", "fi2", "A")
    spices = [str(BUILD / c / "ref.spice") for c in bs.block_cells(BLOCK)]
    (tmp_path / "ok.v").write_text(good)
    (tmp_path / "swap.v").write_text(bad)
    ok, why = lvs(tmp_path, layout, tmp_path / "ok.v", spices, TOP, subdir="ok")
    assert ok, why
    ok, why = lvs(tmp_path, layout, tmp_path / "swap.v", spices, TOP, subdir="swap")
    assert not ok, "LVS matched a netlist with two nets swapped"


def test_lvs_verdict_missing_or_garbled_fails(release1):
    work, r = release1
    text = (objects(work) / "ec_lvs" / "lvs" / "lvs.report").read_text()
    assert verdict(text) == (True, "circuits match uniquely")
    assert not verdict("\n".join(l for l in text.splitlines()
                                 if not l.startswith("Final result:")))[0]
    assert not verdict(text.replace("Final result: Circuits match uniquely.",
                                    "Final result: Netlists do not match."))[0]
    assert not verdict(text + "\nProperty errors were found.\n")[0]


def test_stale_extraction_is_not_read(tmp_path):
    """A folder holding an earlier run's extracted netlist, and a Magic run that writes
    none (its GDS is not there): the stage fails instead of reading the old netlist."""
    stale = tmp_path / f"{TOP}_extracted.spice"
    stale.write_text(f".subckt {TOP} VPWR VGND\n.ends\n")
    with pytest.raises(ToolError, match="wrote no netlist"):
        extract(tmp_path, tmp_path / "none.gds", TOP)
    assert not stale.exists()


# ---------------------------------------------------------------- DRC of the merged GDS

MET3, MET3_PIN = (70, 20), (70, 16)   # sky130 met3: drawing and pin datatypes


def with_met3(gds, dst, shapes):
    """Deliberate test bug (when a shape is under a met3 rule): gds copied to dst with met3
    rectangles added in the top cell, all from one lower-left corner where no met3 lies
    within 0.6 um; one of 0.30 x 0.30 um breaks m3.6 (met3 area >= 0.24 um2), one of
    0.49 x 0.49 um breaks nothing. shapes: ((layer, datatype), width, height) in um."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(TOP)
    m3 = db.Region()
    for ld in (MET3, MET3_PIN):
        li = ly.find_layer(*ld)
        if li is not None:
            m3.insert(top.begin_shapes_rec(li))
    size = max(max(w, h) for _, w, h in shapes)
    bb = top.dbbox()
    for i in range(int(bb.height() / 0.5)):
        for j in range(int(bb.width() / 0.5)):
            x, y = bb.left + 0.5 * j, bb.bottom + 0.5 * i
            near = db.DBox(x, y, x + size, y + size).enlarged(0.6, 0.6)
            if near.inside(bb) and m3.interacting(db.Region(near.to_itype(ly.dbu))).is_empty():
                for ld, w, h in shapes:
                    top.shapes(ly.layer(*ld)).insert(db.DBox(x, y, x + w, y + h))
                ly.write(str(dst))
                return dst
    raise AssertionError(f"no spot free of met3 in {gds}")


def decks_gds(work):
    return objects(work) / "ec_decks" / f"{TOP}.gds"


def test_planted_fault_small_met3_fails_mr_drc(release1, tmp_path):
    """An isolated 0.30 x 0.30 um met3 must fail m3.6 in sky130A_mr.drc; 0.49 x 0.49 um
    (0.2401 um2, just above the 0.24 um2 limit) must not."""
    work, _ = release1
    bad = with_met3(decks_gds(work), tmp_path / "small.gds", [(MET3, 0.30, 0.30)])
    assert f"m3.6 in {TOP}" in mr_drc(bad, tmp_path / "bad", top=TOP)
    ok = with_met3(decks_gds(work), tmp_path / "inside.gds", [(MET3, 0.49, 0.49)])
    assert f"m3.6 in {TOP}" not in mr_drc(ok, tmp_path / "ok", top=TOP)


def test_planted_fault_pin_stub_only_mr_drc_sees(release1, tmp_path):
    """A 0.30 x 0.30 um met3 stub (drawing) on a 0.30 x 1.00 um shape on the pin datatype
    only: sky130A.lydrc counts pin shapes as metal (0.30 um2, clean); the MR deck counts
    only the drawing datatype (0.09 um2, m3.6)."""
    work, _ = release1
    bad = with_met3(decks_gds(work), tmp_path / "stub.gds",
                    [(MET3_PIN, 0.30, 1.00), (MET3, 0.30, 0.30)])
    assert f"m3.6 in {TOP}" in mr_drc(bad, tmp_path / "mr", top=TOP)
    assert klayout_drc(bad, tmp_path / "lydrc") == []


def test_planted_fault_no_taps_fails_magic_drc(release1, tmp_path):
    """The merged block with its tap cells taken out fails Magic's latch-up rules (LU.2,
    LU.3)."""
    work, _ = release1
    ly = db.Layout()
    ly.read(str(decks_gds(work)))
    tap = ly.cell(TAP_CELL)
    for inst in list(ly.cell(TOP).each_inst()):
        if inst.cell_index == tap.cell_index():
            inst.delete()
    ly.delete_cell(tap.cell_index())
    ly.write(str(tmp_path / f"{TOP}.gds"))
    assert drc_magic(tmp_path, tmp_path / f"{TOP}.gds", TOP) > 0
    why = (tmp_path / "magic_drc.txt").read_text()
    assert "(LU.2)" in why and "(LU.3)" in why, why


@pytest.mark.parametrize("garble", [
    lambda t: "\n".join(l for l in t.splitlines() if not l.startswith("EC_MAGIC_DRC")),
    lambda t: t.replace("EC_MAGIC_DRC 0", "EC_MAGIC_DRC"),
    lambda t: t.replace("EC_MAGIC_DRC 0", "EC_MAGIC_DRC zero"),
    lambda t: t.replace("EC_MAGIC_DRC 0", "EC_MAGIC_DRC 0\nEC_MAGIC_DRC 0"),
])
def test_magic_drc_log_missing_or_garbled_fails(release1, garble):
    work, _ = release1
    log = (objects(work) / "ec_decks" / "magic_drc.log").read_text()
    assert magic_drc_count(log, "magic_drc.log") == 0
    with pytest.raises(ToolError, match="count lines"):
        magic_drc_count(garble(log), "magic_drc.log")


def test_klayout_reports_missing_or_garbled_fail(release1, tmp_path):
    work, _ = release1
    rpts = sorted((objects(work) / "ec_decks").glob("*/*.lyrdb"))
    assert len(rpts) == 2, rpts
    for rpt in rpts:
        assert report_items(rpt) == []
        text = rpt.read_text()
        bad = tmp_path / rpt.name
        bad.write_text(text[: len(text) // 2])
        with pytest.raises(ToolError, match="not a KLayout report database"):
            report_items(bad)
    with pytest.raises(ToolError, match="no KLayout report"):
        report_items(tmp_path / "none.lyrdb")


@pytest.mark.parametrize("deck", ["sky130A.lydrc", "sky130A_mr.drc", "Magic drc(full)"])
def test_one_drc_item_in_one_deck_fails_naming_it(release1, deck):
    """0 items in each deck pass; 1 (just past the limit of 0) in one deck while the
    others stay clean fails naming that deck alone, and so does no count."""
    _, r = release1
    c = r["check"]
    assert check.failures(c) == []
    for n in (1, None):
        bad = dict(c, decks=dict(c["decks"], **{deck: n}))
        assert check.failures(bad) == [f"DRC {deck}: {n} items (limit 0)"]


ONE_ROUTE_RECORD = ("  violation type: Short\n    srcs: net_a net_b \n"
                    "    bbox = ( 1.0, 2.0 ) - ( 1.2, 2.1 ) on Layer met1\n")


def test_route_violations_zero_passes_one_fails(release1, tmp_path):
    """0 violations pass; 1 (just past the limit of 0), from the report or from the
    router's own count, fails and is named; a report line of no record is an error."""
    work, r = release1
    assert (run.reports_dir(work, TOP) / "5_route_drc.rpt").read_text().strip() == ""
    rpt = tmp_path / "route_drc.rpt"
    for text, drvs, n in (("", 0, 0), (ONE_ROUTE_RECORD, 0, 1), ("", 1, 1),
                          (ONE_ROUTE_RECORD * 2, 1, 2)):
        rpt.write_text(text)
        assert route_violations(rpt, drvs) == n
        bad = dict(r["check"], route_violations=n)
        assert check.failures(bad) == ([f"router: {n} violations (limit 0)"] if n else [])
    rpt.write_text(ONE_ROUTE_RECORD + "  something else\n")
    with pytest.raises(ToolError, match=r"route_drc.rpt:4: unparsed line"):
        route_violations(rpt, 0)


# ---------------------------------------------------------------- the program

def test_block_cells_are_the_release1_cells():
    assert bs.block_cells(BLOCK) == ["ec_c2_1", "ec_c2a_1", "ec_dff_c2mos_1", "ec_mutex_1"]


def test_a_folder_without_config_or_design_name_is_refused(tmp_path):
    with pytest.raises(ToolError, match="no config.mk"):
        bs.design_name(tmp_path)
    (tmp_path / "config.mk").write_text("export PLATFORM = sky130hd\n")
    with pytest.raises(ToolError, match="0 DESIGN_NAME lines"):
        bs.design_name(tmp_path)
    assert bs.design_name(BLOCK) == TOP


def test_a_stage_that_cannot_run_fails_naming_it(tmp_path):
    """A block whose flow stops (a config.mk naming a Verilog file that is not there):
    the flow stage fails, the later stages do not run, and the result does not pass."""
    copy = tmp_path / "release1"
    shutil.copytree(BLOCK, copy)
    cfg = (copy / "config.mk").read_text()
    (copy / "config.mk").write_text(cfg.replace("release1.v", "none.v")
                                    .replace("$(EC_BLOCK_DIR)/../..", str(REPO)))
    r = bs.signoff(copy, tmp_path / "work")
    assert not r["pass"]
    assert len(r["failures"]) == 1 and r["failures"][0].startswith("flow: could not run"), \
        r["failures"]
    assert list(r["stage_seconds"]) == ["flow"]


def test_report_names_its_commit_and_the_run_figures(release1):
    """reports/block_r1.md is the program's report of a passing run: it names the
    command and a commit, and its die, core, instance counts, router, DRC and LVS lines
    are the session run's."""
    _, r = release1
    committed = (REPO / "reports" / "block_r1.md").read_text()
    assert "python -m block.signoff blocks/release1" in committed
    assert re.search(r"at commit [0-9a-f]{7}\b", committed)
    assert "PASS" in committed.splitlines()[2]
    fresh = bs.report_lines(r)
    for line in fresh:
        if line.startswith(("- die", "| ec_", "| sky130", "- router", "- LVS", "- DRC",
                            "- double-height")):
            assert line in committed, line
