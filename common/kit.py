"""Where the process kit lives, and a clear `nokit` error when it does not.

Every stage asks this module for kit paths, so an unknown or missing kit is
reported the same way everywhere: `nokit: ...` on stderr and exit code 3.
"""
import os
import sys
from pathlib import Path

NOKIT_EXIT = 3

# Bench corner -> the kit's name of that Liberty corner (its files, and ours:
# lib/ectype_ring__tt_025C_1v80.lib). The supply and temperature of each
# are in signoff/spicebench.CORNERS.
LIB_CORNERS = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}


class NoKit(Exception):
    """The process kit named by PDK_ROOT/PDK is missing or unknown."""

    def __str__(self):
        return "nokit: " + super().__str__()


def kit_root() -> Path:
    """The kit folder ($PDK_ROOT/$PDK), checked for the files the flow needs."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    if pdk != "sky130A":
        raise NoKit(f"unknown kit '{pdk}' (this library is drawn for sky130A only)")
    path = Path(root) / pdk
    needed = [
        "libs.tech/magic/sky130A.magicrc",
        "libs.tech/netgen/sky130A_setup.tcl",
        "libs.tech/klayout/drc/sky130A.lydrc",
        "libs.tech/klayout/drc/sky130A_mr.drc",
        "libs.tech/combined/sky130.lib.spice",
        "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds",
    ]
    missing = [n for n in needed if not (path / n).exists()]
    if missing:
        raise NoKit(f"kit '{path}' is missing {missing[0]} (set PDK_ROOT and PDK)")
    return path


def magicrc() -> Path:
    return kit_root() / "libs.tech/magic/sky130A.magicrc"


def netgen_setup() -> Path:
    return kit_root() / "libs.tech/netgen/sky130A_setup.tcl"


def klayout_deck() -> Path:
    return kit_root() / "libs.tech/klayout/drc/sky130A.lydrc"


def mr_deck() -> Path:
    """The kit's second KLayout deck: rules sky130A.lydrc lacks (e.g. implant notches)."""
    return kit_root() / "libs.tech/klayout/drc/sky130A_mr.drc"


def spice_lib() -> Path:
    """The combined model library: loads several times faster than libs.tech/ngspice."""
    return kit_root() / "libs.tech/combined/sky130.lib.spice"


def spice_section(section) -> str:
    """The deck lines of one corner's section of the combined model library: the same
    .param and .include lines that `.lib FILE SECTION` reads (include paths made absolute),
    for a deck to hold in place of that line. The same models in the same order; ngspice
    loads them in a twentieth of the time, as a .lib line makes it read the files of every
    section of the file (`ngspice -b` of a deck of the tt models and one resistor: 0.16 s
    of CPU against 3.5 s, at 10ccdc0). The section is read
    from the kit's file at run time; a section that is missing, unterminated or holds a
    line other than a comment, .param or .include is a NoKit naming FILE:LINE (line 1
    for a missing section)."""
    lib = spice_lib()
    lines, inside, start = [], False, None
    for n, raw in enumerate(lib.read_text().splitlines(), 1):
        words = raw.split()
        if not inside:
            inside = words[:2] == [".lib", section]
            start = n
            continue
        if words[:1] == [".endl"]:
            return f"* the lines of `.lib {lib} {section}` (common/kit.py spice_section)\n" \
                + "".join(x + "\n" for x in lines)
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".param":
            lines.append(raw.strip())
        elif words[0].lower() == ".include" and len(words) == 2:
            lines.append(f".include {lib.parent / words[1].strip(chr(34))}")
        else:
            raise NoKit(f"{lib}:{n}: '{raw.strip()}' in section {section}: only .param and "
                        f".include lines are read")
    if inside:
        raise NoKit(f"{lib}:{start}: section '.lib {section}' has no .endl")
    raise NoKit(f"{lib}:1: no section '.lib {section}'")


def hd(*parts) -> Path:
    """A file of the kit's sky130_fd_sc_hd library, used by reference, never copied."""
    return kit_root().joinpath("libs.ref/sky130_fd_sc_hd", *parts)


def hd_lib(corner) -> Path:
    """The kit's sky130_fd_sc_hd Liberty file of a bench corner (tt, ss, ff)."""
    return hd("lib", f"sky130_fd_sc_hd__{LIB_CORNERS[corner]}.lib")


def main_guard(fn):
    """Run a stage's main(); turn NoKit into a one-line error and exit 3."""
    def wrapped(*a, **k):
        try:
            return fn(*a, **k)
        except NoKit as e:
            print(e, file=sys.stderr)
            sys.exit(NOKIT_EXIT)
    return wrapped
