"""The stick compiler: same input, same bytes; bad input, a clear error and no file."""
import subprocess
import sys
from pathlib import Path

import pytest

from common import description
from common.paths import REPO
from stick.compile import compile_stick
from stick.grammar import StickError

CELL = REPO / "cells/ec_c2_1/ec_c2_1.stick"
LIBRARY = description.library()


def test_same_input_same_bytes(tmp_path):
    compile_stick(CELL, tmp_path / "a.mag")
    compile_stick(CELL, tmp_path / "b.mag")
    assert (tmp_path / "a.mag").read_bytes() == (tmp_path / "b.mag").read_bytes()
    assert (tmp_path / "a.mag").read_text().startswith("magic\ntech sky130A\nmagscale 1 2\n")


def _edit(text, old, new):
    assert old in text, old
    return text.replace(old, new, 1)


# (what is broken, replacement on the real stick file, expected words, line of the fault)
BROKEN = [
    ("unknown token", ("gate 3  X", "gaet 3  X"), "unknown token 'gaet'"),
    ("gate off the grid", ("gate 3  X", "gate 3.5  X"), "off the grid"),
    ("level off the grid", ("level L1 0.85", "level L1 0.853"), "off the 0.005 um grid"),
    ("unknown device", ("nfet_01v8     w", "nfet_lvt     w"), "unknown device 'nfet_lvt'"),
    ("strap to nowhere", ("li VGND 8,n 8,VGND", "li VGND 16,L2 16,L3"), "reaches nothing"),
    ("missing pin", ("pin Y 1,L2", "# pin removed"), "missing pin 'Y'"),
    ("short", ("level L2 1.19", "level L2 0.90"), "short between"),
    ("unknown level", ("pin Y 1,L2", "pin Y 1,L9"), "unknown level 'L9'"),
    # 73 grid steps: centred on its Y the row was drawn 72 steps (0.36 um) wide, silently
    ("odd row width", ("nfet_01v8     w 0.36", "nfet_01v8     w 0.365"),
     "width 0.365 um is an odd number of 0.005 um grid steps (73)"),
    ("zero row width", ("nfet_01v8     w 0.36", "nfet_01v8     w 0"), "width 0 um: a row must be wider than 0"),
]


def compile_broken(tmp_path, original, edit):
    """Compile a copy of a stick file with one edit through the CLI; return
    (edited text, its path, the output path, the finished process)."""
    src = tmp_path / "bad.stick"
    text = _edit(original.read_text(), *edit)
    src.write_text(text)
    out = tmp_path / "out" / "bad.mag"
    p = subprocess.run([sys.executable, "-m", "stick.compile", str(src), str(out)],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 1, p.stdout
    return text, src, out, p


@pytest.mark.parametrize("what,edit,words", BROKEN, ids=[b[0] for b in BROKEN])
def test_bad_input_names_file_and_line(tmp_path, what, edit, words):
    text, src, out, p = compile_broken(tmp_path, CELL, edit)
    assert words in p.stderr
    assert f"{src}:" in p.stderr and "Traceback" not in p.stderr
    if what != "missing pin":     # a missing pin is a whole-file fault, reported at line 1
        bad_line = next(i for i, l in enumerate(text.splitlines(), 1) if edit[1] in l)
        if what != "short":
            assert f"{src}:{bad_line}:" in p.stderr
    assert not out.parent.exists() or not any(out.parent.iterdir()), "output left behind"


def test_unreadable_file_is_an_error(tmp_path):
    with pytest.raises(StickError, match="cannot read"):
        compile_stick(tmp_path / "none.stick", tmp_path / "x.mag")


# ---------------------------------------------------------------- double height

DFF = REPO / "cells/ec_dff_c2mos_1/ec_dff_c2mos_1.stick"

# (what is broken, replacement on the double-height stick file, expected words);
# each fault is reported at the line that was changed
BROKEN_DOUBLE = [
    ("three rows tall", ("sites 7 rows 2", "sites 7 rows 3"), "a cell is 1 or 2 rows tall"),
    ("column off the grid", ("column a  1.35", "column a  1.352"), "off the 0.005 um grid"),
    ("column named twice", ("column X  0.93", "column a  0.93"), "column 'a': a new name"),
    ("gate of an unknown row", ("gate a  CK  n1", "gate a  CK  n9"), "unknown row 'n9'"),
    ("gate names a row twice", ("gate a  CKB p1 p2", "gate a  CKB p1 p1"), "a row named twice"),
    ("gate across a row it does not name", ("gate g5 D   n1 p1", "gate g5 D   n1 p2"),
     "runs across row p1, which it does not list"),
    ("two gates in one row", ("gate a  CK  n2", "gate a  CK  p2"), "second gate at x 1.35 um in row p2"),
    ("unknown contact option", ("pcont a HI CKB wide", "pcont a HI CKB wider"), "unknown option 'wider'"),
    ("nudge too far", ("pcont g2 LO MB", "pcont g2 LO MB +0.05"), "at most 0.04 um"),
    ("bridge option", ("bridge a b BR  CK thin", "bridge a b BR  CK thick"), "expected: bridge"),
    ("bridge backwards", ("bridge a b BR  CK thin", "bridge b a BR  CK thin"), "must be left of"),
    ("row outside the cell", ("row n2 nfet_01v8     w 0.36 y 5.02", "row n2 nfet_01v8     w 0.36 y 5.30"),
     "row n2 runs outside the cell"),
    ("top rail in a single-height cell", ("sites 7 rows 2", "sites 7"), "unknown level 'VGND_TOP'"),
    ("gate length without a value", ("gate g1 CKB p2 n2", "gate g1 CKB p2 n2 l"), "expected: gate"),
    ("gate length not last", ("gate g1 CKB p2 n2", "gate g1 CKB l 0.30 p2 n2"), "expected: gate"),
    ("gate shorter than the rule", ("gate g1 CKB p2 n2", "gate g1 CKB p2 n2 l 0.10"),
     "gate length 0.10 um: at least 0.15 um"),
    ("gate length an odd number of steps", ("gate g1 CKB p2 n2", "gate g1 CKB p2 n2 l 0.155"),
     "an even number of 0.005 um grid steps"),
]


@pytest.mark.parametrize("what,edit,words", BROKEN_DOUBLE, ids=[b[0] for b in BROKEN_DOUBLE])
def test_bad_double_height_input_names_file_and_line(tmp_path, what, edit, words):
    text, src, out, p = compile_broken(tmp_path, DFF, edit)
    assert words in p.stderr
    if what == "top rail in a single-height cell":   # reported where the rail is used
        bad_line = next(i for i, l in enumerate(text.splitlines(), 1) if "VGND_TOP" in l)
    else:
        bad_line = next(i for i, l in enumerate(text.splitlines(), 1) if edit[1] in l)
    assert f"{src}:{bad_line}:" in p.stderr and "Traceback" not in p.stderr
    assert not out.parent.exists() or not any(out.parent.iterdir()), "output left behind"


def test_height_must_match_the_description(tmp_path):
    from common import description
    desc = description.of_cell("ec_dff_c2mos_1")
    src = tmp_path / "ec_dff_c2mos_1.stick"
    text = DFF.read_text().replace("sites 7 rows 2", "sites 7", 1)
    src.write_text(text.replace("VGND_TOP", "VGND"))
    with pytest.raises(StickError, match=r"ec_dff_c2mos_1.stick:1: .* 1 row\(s\) tall but 2"):
        compile_stick(src, tmp_path / "x.mag", desc)
    assert not (tmp_path / "x.mag").exists()


def test_double_height_mag(tmp_path):
    """Rails on both edges and in the middle, the ec_dbl site, labels on every rail."""
    compile_stick(DFF, tmp_path / "d.mag")
    text = (tmp_path / "d.mag").read_text()
    assert "string FIXED_BBOX 0 0 644 1088" in text and "string LEFsite ec_dbl" in text
    labels = [l.split()[-1] for l in text.splitlines() if l.startswith("flabel metal1")]
    assert sorted(labels) == ["VGND", "VGND", "VPWR"]


# ---------------------------------------------------------------- row widths, port order

def _diff_heights(mag):
    """Heights (units) of the n-diffusion tiles of a .mag, device and contact tiles
    included: the drawn width of the n row."""
    text, layer, out = Path(mag).read_text(), None, set()
    for line in text.splitlines():
        if line.startswith("<< "):
            layer = line[3:-3]
        elif line.startswith("rect ") and layer in ("ndiff", "scnmos", "ndiffc"):
            x0, y0, x1, y1 = map(int, line.split()[1:])
            out.add((y0, y1))
    return out


def _gate_widths(mag, layer="scpmoshvt"):
    """The widths (0.005 um units) of a layer's rectangles in a .mag."""
    out, cur = [], None
    for line in Path(mag).read_text().splitlines():
        if line.startswith("<< "):
            cur = line[3:-3]
        elif line.startswith("rect ") and cur == layer:
            x0, _, x1, _ = map(int, line.split()[1:])
            out.append(x1 - x0)
    return out


def test_gate_length_is_drawn_and_widens_the_floor(tmp_path):
    """'l 0.60' draws that gate's devices 0.60 um long (120 steps, the rest stay 0.15) and
    adds 0.45 um to its strip's floor; the cell drawn as before is then below its floor."""
    from stick.floor import floor_of
    from stick.grammar import parse
    src = tmp_path / "ec_dff_c2mos_1.stick"
    src.write_text(_edit(DFF.read_text(), "gate g1 CKB p2 n2", "gate g1 CKB p2 n2 l 0.60"))
    before, after = floor_of(parse(DFF)), floor_of(parse(src))
    assert {r.row: r.width for r in after.rows} == \
        {r.row: r.width + (90 if r.row in ("p2", "n2") else 0) for r in before.rows}
    with pytest.raises(StickError, match="narrower than the floor"):
        compile_stick(src, tmp_path / "long.mag")
    wide = tmp_path / "wide" / "ec_dff_c2mos_1.stick"
    wide.parent.mkdir()
    wide.write_text(_edit(src.read_text(), "sites 7 rows 2", "sites 8 rows 2"))
    compile_stick(wide, wide.with_suffix(".mag"))
    # units of 0.005 um; Magic cuts a layer into tiles, so pieces narrower than a gate appear
    widths = _gate_widths(wide.with_suffix(".mag"))
    assert 120 in widths and max(widths) == 120 and 30 in widths, widths
    compile_stick(DFF, tmp_path / "plain.mag")
    assert max(_gate_widths(tmp_path / "plain.mag")) == 30


def test_even_row_width_is_drawn_as_written(tmp_path):
    """W 0.37 (74 steps) draws a row 0.01 um wider than 0.36; 0.365 is refused above."""
    spans = {}
    for w in ("0.36", "0.37"):
        src = tmp_path / f"w{w}" / "ec_c2_1.stick"
        src.parent.mkdir()
        src.write_text(_edit(CELL.read_text(), "nfet_01v8     w 0.36", f"nfet_01v8     w {w}"))
        compile_stick(src, src.with_suffix(".mag"))
        spans[w] = max(y1 - y0 for y0, y1 in _diff_heights(src.with_suffix(".mag")))
    assert spans == {"0.36": 72, "0.37": 74}


def _mag_ports(mag):
    """Port names of a .mag in port-number order (each number once)."""
    lines = Path(mag).read_text().splitlines()
    num = {}
    for lab, port in zip(lines, lines[1:]):
        if lab.startswith("flabel ") and port.startswith("port "):
            num.setdefault(int(port.split()[1]), set()).add(lab.split()[-1])
    assert all(len(names) == 1 for names in num.values()), num
    assert sorted(num) == list(range(1, len(num) + 1)), num
    return [num[k].pop() for k in sorted(num)]


@pytest.mark.parametrize("cell", LIBRARY)
def test_committed_stick_compiles_with_ports_in_the_kit_order(tmp_path, cell):
    """Every committed stick compiles (no odd row width among them), and its Magic port
    numbers follow the one port order: inputs, VGND VNB VPB VPWR, outputs."""
    desc = description.of_cell(cell)
    compile_stick(REPO / "cells" / cell / f"{cell}.stick", tmp_path / "c.mag", desc)
    want = desc.inputs + ["VGND", "VNB", "VPB", "VPWR"] + desc.outputs
    assert description.ports(desc) == want
    assert _mag_ports(tmp_path / "c.mag") == want


def test_ports_follow_the_description_not_the_stick(tmp_path):
    """A stick that declares its inputs B A: the description's order A B still numbers them."""
    src = tmp_path / "ec_c2_1.stick"
    src.write_text(_edit(CELL.read_text(), "inputs A B\n", "inputs B A\n"))
    compile_stick(src, tmp_path / "d.mag", description.of_cell("ec_c2_1"))
    assert _mag_ports(tmp_path / "d.mag") == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
    compile_stick(src, tmp_path / "s.mag")        # no description: the stick's own order
    assert _mag_ports(tmp_path / "s.mag") == ["B", "A", "VGND", "VNB", "VPB", "VPWR", "Y"]


def test_supplies_named_otherwise_are_a_stick_error(tmp_path):
    """The compiler draws VGND VNB VPB VPWR: a description naming its p-well VSUB is refused."""
    toml = tmp_path / "ec_c2_1.toml"
    toml.write_text(_edit((REPO / "cells/ec_c2_1/ec_c2_1.toml").read_text(),
                          'VNB  = "inout supply pwell"', 'VSUB = "inout supply pwell"'))
    with pytest.raises(StickError, match=r"ec_c2_1.stick:1: .* names its supplies VGND VSUB VPB VPWR"):
        compile_stick(CELL, tmp_path / "x.mag", description.load(toml, "ec_c2_1"))
    assert not (tmp_path / "x.mag").exists()
