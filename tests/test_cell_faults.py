"""Planted faults in ec_c2_1's layout and views: each sign-off check must fail."""
import math
import os
import subprocess
import sys

import pytest

from common.paths import REPO
from signoff import magic
from signoff.cell import StageFailed
from signoff.klayout_drc import klayout_drc, mr_drc
from signoff.lef_check import check as lef_check
from stick.geometry import build as build_rects
from stick.grammar import parse
from conftest import extracted_copy, faulted, one_clear_line

CELL = "ec_c2_1"
STICK = REPO / "cells" / CELL / f"{CELL}.stick"


def test_spacing_cut_fails_both_drc_decks(tmp_path):
    # Deliberate test bug: the Y strap 0.08 um from the n2 strap (li1 spacing is 0.17 um)
    s = faulted(tmp_path, CELL, "level L2 1.19", "level L2 1.10")
    s.compile()
    with pytest.raises(StageFailed, match="Magic DRC"):
        s.drc()
    s.extract()
    with pytest.raises(StageFailed, match="KLayout DRC"):
        s.klayout()


# li1 spacing (li.3): 0.17 um. ec_c2_1 draws its Y strap (li1 track L2, 1.19 um) exactly
# 0.17 um above the n2 strap (track L1, 0.85 um; both straps 0.17 um tall).
L2 = "level L2 1.19"
LI_GRID = 0.005


def y_strap_at(level):
    """Deliberate test bug below 1.19: ec_c2_1's stick diagram with its li1 track L2 (the
    Y strap) at `level` um. At 1.185 the Y strap comes 0.165 um from the n2 strap, one
    0.005 um grid step under li1's 0.17 um spacing (li.3); at 1.19, as committed, it is
    exactly 0.17 um and breaks nothing."""
    text = STICK.read_text()
    assert L2 in text, f"'{L2}' not in {STICK}"
    return text.replace(L2, f"level L2 {level}", 1)


def li_gap(stick, a, b):
    """The least distance in um between li1 shapes of nets a and b, as the compiler draws
    them (Euclidean across corners)."""
    rects = [r for r in build_rects(parse(stick)) if r.layer == "li"]
    gaps = []
    for p in (r for r in rects if r.net == a):
        for q in (r for r in rects if r.net == b):
            dx = max(p.x0 - q.x1, q.x0 - p.x1, 0)
            dy = max(p.y0 - q.y1, q.y0 - p.y1, 0)
            gaps.append(math.hypot(dx, dy) * LI_GRID)
    return min(gaps)


@pytest.mark.parametrize("level, gap, fails", [("1.185", 0.165, True), ("1.19", 0.17, False)])
def test_li_spacing_one_grid_step_past_the_rule(tmp_path, level, gap, fails):
    """The Y strap one 0.005 um step closer than li.3 allows must be flagged li.3 by Magic
    (drc(full), both placements) and by both KLayout decks (sky130A.lydrc with FEOL on,
    sky130A_mr.drc) on the cell between taps; the same geometry at exactly 0.17 um must be
    clean in all three. The fault is inside the cell, so the cell between taps is the
    least placement that holds it: the abutment array (the sign-off's second placement)
    adds copies of the same strap, not another place to see it."""
    s = extracted_copy(tmp_path, CELL, y_strap_at(level))
    assert li_gap(s.stick, "Y", "n2") == pytest.approx(gap, abs=1e-9)
    decks = {"Magic": magic.drc(CELL, s.out)}
    top = f"{CELL}_tapped"
    gds = s.out / f"{top}.gds"
    decks[f"sky130A.lydrc {top}"] = klayout_drc(gds, s.out / "klayout")
    decks[f"sky130A_mr.drc {top}"] = mr_drc(gds, s.out / "klayout_mr")
    if fails:
        for top, errs in decks.pop("Magic").items():
            assert errs and all("(li.3)" in e for e in errs), (top, errs[:3])
        for deck, errs in decks.items():
            assert errs and set(errs) == {f"li.3 in {CELL}"}, (deck, errs[:3])
    else:
        assert decks.pop("Magic") == {f"{CELL}_tapped": [], f"{CELL}_array": []}
        assert all(errs == [] for errs in decks.values()), decks


def test_only_contact_of_a_node_removed_fails_lvs(tmp_path):
    # Deliberate test bug: the only contact of the VGND source shared by the output
    # inverter's nfet (gate X) and the first B nfet taken out, so that source floats
    s = faulted(tmp_path, CELL, "cont n 4  VGND\n", "")
    s.compile()
    s.extract()
    with pytest.raises(StageFailed, match="LVS"):
        s.lvs()


def test_inner_node_cut_fails_lvs(tmp_path):
    # Deliberate test bug: X's met1 spine cut between its n contact and the rest of X
    s = faulted(tmp_path, CELL, "m1 X 13,n 13,p", "m1 X 13,n 13,L2\nm1 X 13,L4 13,p")
    s.compile()
    s.extract()
    with pytest.raises(StageFailed, match="LVS"):
        s.lvs()


def test_lef_pin_moved_off_its_shape_fails(tmp_path):
    lef = (REPO / "cells" / CELL / f"{CELL}.lef").read_text()
    assert not lef_check(STICK, REPO / "cells" / CELL / f"{CELL}.lef")
    start = lef.index("PIN A")
    rect = lef.index(" RECT ", start) + 1
    end = lef.index(";", rect)
    x0, y0, x1, y1 = map(float, lef[rect + 4:end].split())
    moved = f"RECT {x0:.3f} {y0 + 0.5:.3f} {x1:.3f} {y1 + 0.5:.3f} "
    bad = tmp_path / "moved.lef"
    bad.write_text(lef[:rect] + moved + lef[end:])
    problems = lef_check(STICK, bad)
    assert any("pin A" in p and "off its layout shape" in p for p in problems)


def test_lef_garbled_or_extra_pin_fails(tmp_path):
    """The committed LEF with one RECT garbled (FILE:LINE named), emptied, or with a pin
    the cell does not have: each fails the LEF check."""
    lef_path = REPO / "cells" / CELL / f"{CELL}.lef"
    lef = lef_path.read_text()
    rect = lef.index(" RECT ", lef.index("PIN A")) + 1
    line = lef.count("\n", 0, rect) + 1
    bad = tmp_path / "garbled.lef"
    bad.write_text(lef[:rect] + "RECT 0.1 x" + lef[rect + len("RECT 0.1 x"):])
    assert any(f"garbled.lef:{line}: unparsed RECT" in p for p in lef_check(STICK, bad))
    bad.write_text("")
    problems = lef_check(STICK, bad)
    assert any("SIZE None" in p for p in problems) and any("pin A" in p for p in problems)
    extra = lef.replace("  PIN A\n", "  PIN Z\n", 1).replace("  END A\n", "  END Z\n", 1)
    bad.write_text(extra.replace("  PIN B\n", "  PIN A\n  END A\n  PIN B\n", 1))
    assert any("['Z'] in the LEF are no pins" in p for p in lef_check(STICK, bad))


def test_lef_check_of_a_missing_file_is_one_line(tmp_path):
    p = subprocess.run([sys.executable, "-m", "signoff.lef_check", str(STICK),
                        str(tmp_path / "none.lef")], cwd=REPO, capture_output=True, text=True)
    one_clear_line(p, 1, "none.lef")


def test_unknown_kit_is_nokit(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"), EC_BUILD=str(tmp_path / "b"))
    p = subprocess.run([sys.executable, "-m", "signoff.cell", CELL], cwd=REPO, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 3
    assert "nokit" in p.stderr and "Traceback" not in p.stderr
    env["PDK_ROOT"], env["PDK"] = "/opt/pdk", "nokit"
    p = subprocess.run([sys.executable, "-m", "signoff.cell", CELL], cwd=REPO, env=env,
                       capture_output=True, text=True)
    assert p.returncode == 3 and "nokit: unknown kit" in p.stderr


# ---------------------------------------------------------------- ec_c2a_1

C2A = "ec_c2a_1"
C2A_STICK = REPO / "cells" / C2A / f"{C2A}.stick"
NET_STATEMENTS = ("gate", "cont", "pcont", "bridge", "li", "m1", "via", "pin")


def swap_a_b(text):
    """Deliberate test bug: the stick diagram with nets A and B exchanged on every shape
    and pin label (the declared pins stay): the A gate becomes B's and the B gate A's, so
    in ec_c2a_1 (B acts on the rise only) the layout no longer is its schematic."""
    out = []
    for line in text.splitlines():
        code, _, comment = line.partition("#")
        tok = code.split()
        if tok and tok[0] in NET_STATEMENTS:
            tok = [{"A": "B", "B": "A"}.get(t, t) for t in tok]
            line = " ".join(tok) + (f"  #{comment}" if comment else "")
        out.append(line)
    return "\n".join(out) + "\n"


@pytest.fixture(scope="module")
def c2a_swapped(tmp_path_factory):
    """ec_c2a_1 compiled and extracted from a copy of its stick diagram with A and B swapped."""
    text = C2A_STICK.read_text()
    bad = swap_a_b(text)
    assert bad != text
    return extracted_copy(tmp_path_factory.mktemp("c2a_swap"), C2A, bad)


def test_c2a_swapped_inputs_fail_lvs(c2a_swapped):
    with pytest.raises(StageFailed, match="LVS"):
        c2a_swapped.lvs()


def test_c2a_swapped_inputs_fail_extracted_simulation(c2a_swapped):
    """On its own: the extracted netlist of the swapped layout, against the description."""
    with pytest.raises(StageFailed, match="does not obey .*ec_c2a_1.toml"):
        c2a_swapped.sim()


def test_a_tool_error_fails_its_stage_by_name(tmp_path, monkeypatch):
    """A tool that exits early or leaves no report raises ToolError inside a stage; the
    sign-off turns it into that stage's failure with the tool's message, not a traceback."""
    from common.run import ToolError
    from signoff.cell import Signoff

    def no_report(self):
        raise ToolError("magic: wrote no DRC_COUNT line; log drc.log")

    monkeypatch.setattr(Signoff, "drc", no_report)
    s = Signoff(CELL, out=tmp_path / "build")
    with pytest.raises(StageFailed, match=r"^drc: magic: wrote no DRC_COUNT line"):
        s.run(only=["drc"])
