"""Planted faults in ec_c2_1's layout and views: each sign-off check must fail."""
import os
import subprocess
import sys

import pytest

from common.paths import REPO
from signoff.cell import StageFailed
from signoff.lef_check import check as lef_check
from conftest import extracted_copy, faulted

CELL = "ec_c2_1"
STICK = REPO / "cells" / CELL / f"{CELL}.stick"




def test_spacing_cut_fails_both_drc_decks(tmp_path):
    # the Y strap 0.08 um from the n2 strap: li1 spacing is 0.17 um
    s = faulted(tmp_path, CELL, "level L2 1.19", "level L2 1.10")
    s.compile()
    with pytest.raises(StageFailed, match="Magic DRC"):
        s.drc()
    s.extract()
    with pytest.raises(StageFailed, match="KLayout DRC"):
        s.klayout()


def test_only_contact_of_a_node_removed_fails_lvs(tmp_path):
    # the shared VGND source of the first A and B nfets has one contact
    s = faulted(tmp_path, CELL, "cont n 4  VGND\n", "")
    s.compile()
    s.extract()
    with pytest.raises(StageFailed, match="LVS"):
        s.lvs()


def test_inner_node_cut_fails_lvs(tmp_path):
    # X's met1 spine cut between its n contact and the rest of X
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
    """The stick diagram with nets A and B exchanged on every shape and pin label (the
    declared pins stay): the A gate becomes B's and the B gate A's."""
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
