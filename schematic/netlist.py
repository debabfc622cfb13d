"""Netlist a cell's hand-written Hdl21 schematic to SPICE.

    python -m schematic.netlist CELL OUT.spice

The schematic is cells/CELL/CELL.schematic.py; it defines an Hdl21 module named
CELL whose declaration order is the subckt's port order.
"""
import importlib.util
import sys

import hdl21 as h

from common.paths import cell_src


def load(cell):
    """The Hdl21 module of a cell's schematic."""
    path = cell_src(cell) / f"{cell}.schematic.py"
    if not path.exists():
        raise SystemExit(f"schematic.netlist: no schematic {path}")
    spec = importlib.util.spec_from_file_location(f"schematic_of_{cell}", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    if not hasattr(mod, cell):
        raise SystemExit(f"schematic.netlist: {path} defines no module named {cell}")
    return getattr(mod, cell)


def write(cell, path):
    with open(path, "w") as f:
        h.netlist(load(cell), dest=f, fmt="spice")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        sys.exit("usage: python -m schematic.netlist CELL OUT.spice")
    write(*argv)


if __name__ == "__main__":
    main()
