"""The stick compiler: same input, same bytes; bad input, a clear error and no file."""
import subprocess
import sys
from pathlib import Path

import pytest

from common.paths import REPO
from stick.compile import compile_stick
from stick.grammar import StickError

CELL = REPO / "cells/ec_c2_1/ec_c2_1.stick"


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
]


@pytest.mark.parametrize("what,edit,words", BROKEN, ids=[b[0] for b in BROKEN])
def test_bad_input_names_file_and_line(tmp_path, what, edit, words):
    src = tmp_path / "bad.stick"
    text = _edit(CELL.read_text(), *edit)
    src.write_text(text)
    out = tmp_path / "out" / "bad.mag"
    p = subprocess.run([sys.executable, "-m", "stick.compile", str(src), str(out)],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 1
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
