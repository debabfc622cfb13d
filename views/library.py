"""The library's Liberty files: one per corner, holding every cell, as the kit ships its own.

    python3 -m views.library [--corner tt|ss|ff] [--out DIR]

Written from each cell's characterization data (build/<cell>/liberty_<corner>/
data.json, left by views/liberty.py in the cell's sign-off) to DIR/ectype_ring__
<kit corner>.lib (default lib/, the committed files). Every cell of the library
(each folder of cells/ with a description) must have its data; a missing one, or
one that is not JSON or is another cell's or corner's, or a flip-flop's without its
clock's min_pulse_width (harness/pulse_width.py) or over other CLK transitions than its
description implies (views/liberty.py clock_slews: its max_clock_transition), is an
error naming the cell and the file, and no file is written.
"""
import argparse
import json
import sys

from common import description, kit
from common.kit import main_guard
from common.kit import LIB_CORNERS
from common.paths import LIB, library_lib, liberty_data
from common.files import write_atomic
from .liberty import axes, clock_slews, library_text


class MissingData(Exception):
    pass


def entries(corner):
    """[(data, desc)] of every cell at one corner, from its build data."""
    out = []
    for cell in description.library():
        path = liberty_data(cell, corner)
        if not path.exists():
            raise MissingData(f"{cell}: no characterization data at {corner} ({path}); "
                              f"sign it off first (python -m signoff.cell {cell} --update)")
        try:
            data = json.loads(path.read_text())
        except ValueError as e:
            raise MissingData(f"{path}: not JSON ({e}); sign {cell} off again") from None
        if not isinstance(data, dict) or data.get("cell") != cell or data.get("corner") != corner:
            got = (data.get("cell"), data.get("corner")) if isinstance(data, dict) else None
            raise MissingData(f"{path}: data of {got}, not of {cell} at {corner}")
        desc = description.of_cell(cell)
        if desc.clock is not None and not data.get("pulse_width"):
            raise MissingData(f"{path}: a flip-flop's data without its clock's min_pulse_width; "
                              f"sign {cell} off again")
        if desc.clock is not None and not data.get("constraints"):
            raise MissingData(f"{path}: a flip-flop's data without its setup and hold; "
                              f"sign {cell} off again")
        if desc.clock is not None:
            want = list(clock_slews(desc))
            got = [axes(data["constraints"])[0], data["pulse_width"]["slews"]]
            if any(g != want for g in got):
                raise MissingData(f"{path}: setup, hold and min_pulse_width over CLK transitions "
                                  f"{got[0]} and {got[1]} ns, not {want} ns as its description "
                                  f"implies (max_clock_transition); sign {cell} off again")
        out.append((data, desc))
    return out


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", choices=LIB_CORNERS, action="append",
                    help="one corner (repeatable; default: every Liberty corner)")
    ap.add_argument("--out", default=str(LIB), help="the folder to write to (default lib/)")
    a = ap.parse_args(argv)
    kit.kit_root()
    corners = a.corner or list(LIB_CORNERS)
    try:
        texts = {c: library_text(c, entries(c)) for c in corners}   # all read before any write
    except MissingData as e:
        print(f"views.library: {e}", file=sys.stderr)
        return 2
    for c, text in texts.items():
        dest = library_lib(c, a.out)
        write_atomic(dest, text)
        print("wrote", dest)
    return 0


if __name__ == "__main__":
    sys.exit(main())
