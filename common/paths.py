"""Project folders, so every stage finds sources and build output the same way."""
import os
from pathlib import Path

from common.kit import LIB_CORNERS

REPO = Path(__file__).resolve().parent.parent
CELLS = REPO / "cells"
BUILD = Path(os.environ.get("EC_BUILD", REPO / "build"))
REPORTS = REPO / "reports"
# the steering folder beside the repository: the mission (MISSION.md), kit notes, seeds
SHARED = Path(os.environ.get("EC_SHARED", REPO.parent / "shared"))


def cell_src(cell: str) -> Path:
    """Committed sources and views of one cell: stick, Verilog, LEF, Liberty."""
    return CELLS / cell


def cell_build(cell: str) -> Path:
    """Generated, uncommitted output of one cell (GDS, extraction, reports)."""
    d = BUILD / cell
    d.mkdir(parents=True, exist_ok=True)
    return d


def cell_lib(cell: str, corner: str) -> Path:
    """The committed Liberty view of one cell at one corner (tt, ss...), named
    after the kit's corner: cells/<cell>/<cell>__tt_025C_1v80.lib."""
    return CELLS / cell / f"{cell}__{LIB_CORNERS[corner]}.lib"
