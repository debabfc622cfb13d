"""The two placements every cell is checked in, written as Magic .mag files.

- tapped: the cell between kit tap cells, one in each row it spans (a lone cell
  fails the well-tap rules, which is not the cell's fault).
- array: the cell beside itself, beside a mirrored copy, beside kit inv_1 and
  fill_1, between taps; a second row (a second double row for a double-height
  cell) on top, flipped so that it shares the rail between them.
A double-height cell has kit single-height cells beside it in both of its
rows, the upper one flipped, as a placer puts them.

Kit cells are used by name; Magic finds them on the kit's search path.
"""
from pathlib import Path

from stick.grammar import ROW_H   # 2.72 um in Magic units

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
INV = "sky130_fd_sc_hd__inv_1"
FILL = "sky130_fd_sc_hd__fill_1"
KIT_WIDTH = {TAP: 92, INV: 276, FILL: 92}


def _use(name, inst, width, height, x, y, mirror_x=False, flip_y=False):
    a, c = (-1, x + width) if mirror_x else (1, x)
    e, f = (-1, y + height) if flip_y else (1, y)
    return [f"use {name} {inst}", "timestamp 0",
            f"transform {a} 0 {c} 0 {e} {f}", f"box 0 0 {width} {height}"]


def _kit(name, inst, x, y, rows, flip):
    """A kit single-height cell in each of `rows` rows from y up, the upper of two
    flipped (VPWR shared in the middle); a single one flipped when flip is set."""
    out = []
    for k in range(rows):
        out += _use(name, f"{inst}_{k}", KIT_WIDTH[name], ROW_H, x, y + k * ROW_H,
                    flip_y=(k == 1) != flip)
    return out


def _write(path, lines):
    Path(path).write_text("\n".join(["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
                                    + lines + ["<< end >>"]) + "\n")


def write_arrangements(cell, width, folder, rows=1):
    """Write <cell>_tapped.mag and <cell>_array.mag into folder; return their names.
    rows: the cell's height in 2.72 um rows (1 or 2)."""
    height = rows * ROW_H
    tapped = _kit(TAP, "t0", 0, 0, rows, False)
    tapped += _use(cell, "t1", width, height, KIT_WIDTH[TAP], 0)
    tapped += _kit(TAP, "t2", KIT_WIDTH[TAP] + width, 0, rows, False)
    array = []
    for r in range(2):
        # the second row flipped: it shares VPWR with a single-height row below, VGND
        # with a double-height one (whose kit neighbours keep the same orientations)
        y, flip = r * height, r == 1
        seq = [(TAP, False), (cell, False), (cell, False), (cell, True), (INV, False),
               (FILL, False), (TAP, False)]
        x = 0
        for i, (n, m) in enumerate(seq):
            if n == cell:
                array += _use(cell, f"r{r}_{i}", width, height, x, y, mirror_x=m, flip_y=flip)
                x += width
            else:
                array += _kit(n, f"r{r}_{i}", x, y, rows, flip and rows == 1)
                x += KIT_WIDTH[n]
    names = [f"{cell}_tapped", f"{cell}_array"]
    _write(Path(folder) / f"{names[0]}.mag", tapped)
    _write(Path(folder) / f"{names[1]}.mag", array)
    return names
