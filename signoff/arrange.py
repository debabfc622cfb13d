"""The two placements every cell is checked in, written as Magic .mag files.

- tapped: the cell between two kit tap cells (a lone cell fails the well-tap
  rules, which is not the cell's fault).
- array: the cell beside itself, beside a mirrored copy, beside kit inv_1 and
  fill_1, between taps, in two rows with the second flipped to share VPWR.

Kit cells are used by name; Magic finds them on the kit's search path.
"""
from pathlib import Path

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_WIDTH = {TAP: 92, "sky130_fd_sc_hd__inv_1": 276, "sky130_fd_sc_hd__fill_1": 92}
HEIGHT = 544


def _row(cell, width):
    """One row: (name, width, mirrored in x)."""
    w = lambda n: width if n == cell else KIT_WIDTH[n]
    seq = [(TAP, False), (cell, False), (cell, False), (cell, True),
           ("sky130_fd_sc_hd__inv_1", False), ("sky130_fd_sc_hd__fill_1", False), (TAP, False)]
    return [(n, w(n), m) for n, m in seq]


def _use(name, inst, width, x, y, mirror_x=False, flip_y=False):
    a, c = (-1, x + width) if mirror_x else (1, x)
    e, f = (-1, y + HEIGHT) if flip_y else (1, y)
    return [f"use {name} {inst}", "timestamp 0",
            f"transform {a} 0 {c} 0 {e} {f}", f"box 0 0 {width} {HEIGHT}"]


def _write(path, lines):
    Path(path).write_text("\n".join(["magic", "tech sky130A", "magscale 1 2", "timestamp 0"]
                                    + lines + ["<< end >>"]) + "\n")


def write_arrangements(cell, width, folder):
    """Write <cell>_tapped.mag and <cell>_array.mag into folder; return their names."""
    tapped = []
    x = 0
    for i, (n, w) in enumerate([(TAP, KIT_WIDTH[TAP]), (cell, width), (TAP, KIT_WIDTH[TAP])]):
        tapped += _use(n, f"t{i}", w, x, 0)
        x += w
    array = []
    for r in range(2):
        x = 0
        for i, (n, w, m) in enumerate(_row(cell, width)):
            array += _use(n, f"r{r}_{i}", w, x, r * HEIGHT, mirror_x=m, flip_y=r == 1)
            x += w
    names = [f"{cell}_tapped", f"{cell}_array"]
    _write(Path(folder) / f"{names[0]}.mag", tapped)
    _write(Path(folder) / f"{names[1]}.mag", array)
    return names
