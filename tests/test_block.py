"""Routed 4-stage C-element FIFO block with one double-height flip-flop: route, power
grid, the flip-flop's double row, DRC (Magic + both KLayout decks), LVS, and planted faults.

The block is built once per session into a tmp folder (about 20 s), from the views that
the `signed_off` fixture rebuilt for ec_c2_1 and the sign-off of the flip-flop
(block/flipflop.cfg).
"""
import json
import re

import klayout.db as db
import pytest

import conftest
from block import build
from signoff.klayout_drc import mr_drc

FLIPFLOP = "ec_dff_c2mos_1"   # section of block/flipflop.cfg


@pytest.fixture(scope="module")
def flipflop_signed_off():
    """The flip-flop's views (LEF, Liberty, GDS, reference SPICE) from its sign-off."""
    return conftest.signoff_of(FLIPFLOP)


@pytest.fixture(scope="module")
def block(tmp_path_factory, signed_off, flipflop_signed_off):
    out = tmp_path_factory.mktemp("block")
    try:
        res = build.build(out)
    except build.ToolError as e:
        pytest.fail(f"block build failed: {e}")
    print("\n" + (out / "block_report.txt").read_text())
    return out, res


def test_routed_without_violations(block):
    _, r = block
    assert r["route_violations"] == 0


def test_taps_and_fill_in_every_row(block):
    _, r = block
    assert r["cells"]["rows_without_tap"] == []
    assert r["cells"]["rows_without_fill"] == []
    assert r["cells"]["logic"] == 9   # 4 C-elements, 4 inv_1, the flip-flop


def test_magic_drc_clean(block):
    _, r = block
    assert r["drc_magic"] == 0


def test_klayout_drc_clean(block):
    _, r = block
    assert r["drc_klayout"] == 0


def test_klayout_mr_drc_clean(block):
    _, r = block
    assert r["drc_mr"] == 0


MET3, MET3_PIN = (70, 20), (70, 16)   # sky130 met3: drawing and pin datatypes


def with_met3(gds, dst, shapes):
    """Copy gds to dst with met3 rectangles added in the top cell, all from one lower-left
    corner where no met3 lies within 0.6 um (so nothing merges with them or is too close).
    shapes: ((layer, datatype), width, height) in um."""
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(build.TOP)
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


def test_planted_fault_small_met3_fails_mr_drc(block, tmp_path):
    """An isolated 0.30 x 0.30 um met3 (0.09 um2, width at the 0.30 minimum) must fail
    m3.6 (area >= 0.24 um2) in sky130A_mr.drc; the untouched block has no item at all.
    (sky130A.lydrc has m3.6 too and also sees this one: see the pin-stub test.)"""
    out, r = block
    assert r["drc_mr"] == 0
    bad = with_met3(out / f"{build.TOP}.gds", tmp_path / "small.gds", [(MET3, 0.30, 0.30)])
    assert "m3.6 in fifo4" in mr_drc(bad, tmp_path, top=build.TOP)


def test_met3_just_above_min_area_passes_mr_drc(block, tmp_path):
    """0.49 x 0.49 um = 0.2401 um2, just above the m3.6 limit: no m3.6 item."""
    out, _ = block
    ok = with_met3(out / f"{build.TOP}.gds", tmp_path / "inside.gds", [(MET3, 0.49, 0.49)])
    assert "m3.6 in fifo4" not in mr_drc(ok, tmp_path, top=build.TOP)


def test_planted_fault_pin_stub_only_mr_drc_sees(block, tmp_path):
    """The fault only sky130A_mr.drc sees, as def2stream left it at ack_out: a 0.30 x 0.30
    um met3 stub (drawing) on a 0.30 x 1.00 um shape drawn on the pin datatype only.
    sky130A.lydrc counts pin shapes as metal (0.30 um2, clean); the MR deck counts only
    the drawing datatype (0.09 um2, m3.6)."""
    out, r = block
    assert r["drc_mr"] == 0
    bad = with_met3(out / f"{build.TOP}.gds", tmp_path / "stub.gds",
                    [(MET3_PIN, 0.30, 1.00), (MET3, 0.30, 0.30)])
    assert "m3.6 in fifo4" in mr_drc(bad, tmp_path, top=build.TOP)
    assert build.drc_klayout(tmp_path, bad) == 0


def test_lvs_matches(block):
    _, r = block
    assert r["lvs_ok"], r["lvs"]


def swap_nets(verilog: str, inst_a: str, inst_b: str, pin: str) -> str:
    """Exchange the nets on `pin` of two instances (e.g. the A inputs of two inverters)."""
    def net_of(inst):
        body = re.search(r"\b%s\s*\((.*?)\);" % re.escape(inst), verilog, re.S).group(1)
        return re.search(r"\.%s\((\w+)\)" % pin, body).group(1)

    na, nb = net_of(inst_a), net_of(inst_b)
    assert na != nb

    def put(text, inst, net):
        m = re.search(r"\b%s\s*\((.*?)\);" % re.escape(inst), text, re.S)
        body = re.sub(r"\.%s\(\w+\)" % pin, f".{pin}({net})", m.group(1))
        return text[:m.start(1)] + body + text[m.end(1):]

    return put(put(verilog, inst_a, nb), inst_b, na)


def test_planted_fault_swapped_nets_fail_lvs(block):
    """The power-pin netlist with the inputs of inverters i_0 and i_1 swapped (stage 0
    would take its acknowledge from stage 2) must fail LVS against the same layout; the
    untouched copy must pass, so the failure comes from the swap alone. netgen only:
    about a second."""
    out, r = block
    layout = out / f"{build.TOP}_extracted.spice"
    good = (out / f"{build.TOP}_pwr.v").read_text()
    bad = swap_nets(good, "i_0", "i_1", "A")
    assert bad != good
    (out / "fault_ok.v").write_text(good)
    (out / "fault_swap.v").write_text(bad)
    ok, why = build.lvs(out, layout, out / "fault_ok.v", r["cell_spices"], subdir="lvs_fault_ok")
    assert ok, why
    ok, why = build.lvs(out, layout, out / "fault_swap.v", r["cell_spices"],
                        subdir="lvs_fault_swap")
    assert not ok, "LVS matched a netlist with two nets swapped"


# ---------------------------------------------------------------- the double-height row

def test_power_grid_checked_for_both_nets(block):
    """check_power_grid of VPWR and VGND after pdngen (with its double-row workaround)."""
    _, r = block
    assert r["power_grid"] == {"VPWR": "ok", "VGND": "ok"}


def test_flipflop_on_double_row(block):
    """The flip-flop sits on an ec_dbl row in N or FS, VGND rails on its two outer edges
    and VPWR in its middle (check_placement in flow.tcl passed too, or no DEF)."""
    _, r = block
    [p] = r["double_height"]
    assert p["master"] == r["flipflop"]
    assert p["site"] == "ec_dbl" and p["orient"] in ("N", "FS") and p["rails_ok"], p
    assert p["ok"]


def test_planted_fault_flipflop_off_double_row(block, tmp_path):
    """The routed DEF with the flip-flop moved up one single row (its top half then sits
    above the core), or turned to S on its own row (VGND rail through its middle), must
    be reported as wrong. Text only: no tool runs."""
    out, r = block
    text = (out / f"{build.TOP}.def").read_text()
    p = r["double_height"][0]
    m = re.search(r"(- %s %s \+ \w+ \( -?\d+ )(-?\d+)( \) )(\w+)" % (p["inst"], p["master"]),
                  text)
    assert m, "flip-flop not found in the DEF"
    for y, orient in ((int(m.group(2)) + 2720, "FS"), (int(m.group(2)), "S")):
        bad = tmp_path / f"moved_{orient}.def"
        bad.write_text(text[:m.start()] + f"{m.group(1)}{y}{m.group(3)}{orient}" + text[m.end():])
        [q] = build.double_height_placement(bad, {p["master"]})
        assert not q["ok"], (y, orient, q)


def test_planted_fault_no_taps_fails_magic_drc(block, tmp_path):
    """The merged block with its tap cells taken out fails Magic's latch-up rules (LU.2,
    LU.3): the taps that flow.tcl puts in both single rows the flip-flop spans are what
    keeps its double row clean."""
    out, _ = block
    ly = db.Layout()
    ly.read(str(out / f"{build.TOP}.gds"))
    tap = ly.cell(build.TAP_CELL)
    for inst in list(ly.cell(build.TOP).each_inst()):
        if inst.cell_index == tap.cell_index():
            inst.delete()
    ly.delete_cell(tap.cell_index())
    ly.write(str(tmp_path / f"{build.TOP}.gds"))
    assert build.drc_magic(tmp_path, tmp_path / f"{build.TOP}.gds") > 0
    why = (tmp_path / "magic_drc.txt").read_text()
    assert "(LU.2)" in why and "(LU.3)" in why, why


def test_planted_fault_pdngen_without_workaround(block, tmp_path):
    """pdngen with the double rows left in place puts VPWR on the top rail, where the
    cells have VGND: the supplies short. The router (0 violations) and the three DRC
    decks do not see it; check_power_grid -net VGND and LVS both do, and the build fails
    (exit 1). About 20 s: one more block run."""
    rc = build.main([str(tmp_path), "--keep-double-rows"])
    r = json.loads((tmp_path / "block_report.json").read_text())
    assert rc == 1 and not r["pass"]
    assert r["power_grid"]["VPWR"] == "ok"
    assert r["power_grid"]["VGND"].startswith("fail"), r["power_grid"]
    assert not r["lvs_ok"], r["lvs"]
    assert not r["double_height"][0]["rails_ok"]
    assert r["route_violations"] == 0
    assert (r["drc_magic"], r["drc_klayout"], r["drc_mr"]) == (0, 0, 0)


def test_core_of_odd_rows_is_refused(block, tmp_path):
    """Three single rows are one and a half double rows: flow.tcl stops at the floorplan."""
    with pytest.raises(build.ToolError, match="not a whole number of ec_dbl rows"):
        build.build(tmp_path, rows=3, sites=37)


def test_missing_flipflop_views_say_sign_off_first(tmp_path):
    cfg = tmp_path / "ff.cfg"
    cfg.write_text(f"[{FLIPFLOP}]\ncell = {FLIPFLOP}\nsite = ec_dbl\n"
                   f"lef = {tmp_path}/none.lef\npins = CLK=CLK D=D Q=Q\n")
    with pytest.raises(SystemExit, match="sign the cell off first"):
        build.load_flipflop(FLIPFLOP, cfg)
