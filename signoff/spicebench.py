"""Shared ngspice bench plumbing: corners, port mapping, run folders, measure parsing.

Every run folder gets a .spiceinit (hsa, nomodcheck, one thread). One ngspice
process is one session: the models are loaded once per corner and the
.control block loops over its points with alterparam/reset.
"""
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from common import kit
from common.run import run

# Corner -> (model section, supply V, temperature C). The ss point matches the
# kit's sky130_fd_sc_hd__ss_100C_1v60 Liberty corner, tt its tt_025C_1v80, ff its
# ff_n40C_1v95.
CORNERS = {
    "tt": ("tt", 1.80, 25.0),
    "ss": ("ss", 1.60, 100.0),
    "ff": ("ff", 1.95, -40.0),
}

MAX_PARALLEL = 2  # ngspice runs at once, never more

# A transient this long ends at DC: nodes that float between off devices (stack
# nodes, a latch without its keeper) settle with leakage-sized currents, over
# microseconds and more. Gear for this run only: the trapezoidal rule rings at
# the last, long steps (a current alternating in sign, far above leakage).
DC_END_S = 1.0

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

POWER_PORTS = ("VPWR", "VPB")
GROUND_PORTS = ("VGND", "VNB", "VSUBS")


class BenchError(Exception):
    pass


def subckt_ports(netlist: Path, cell: str) -> list:
    """Port names of `.subckt cell ...` in netlist, continuation lines included."""
    lines = Path(netlist).read_text().splitlines()
    for i, line in enumerate(lines):
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == cell:
            ports = tok[2:]
            j = i + 1
            while j < len(lines) and lines[j].lstrip().startswith("+"):
                ports += lines[j].lstrip()[1:].split()
                j += 1
            return [p for p in ports if "=" not in p]
    raise BenchError(f"{netlist}: no .subckt {cell}")


def instance_line(netlist: Path, cell: str, name: str, signals: dict, supply="vdd") -> str:
    """`Xname n1 n2 ... cell`, nodes in the subckt's own port order.

    signals maps A, B, Y (case-insensitive) to bench nodes; VPWR and VPB go to
    the supply node, VGND, VNB and VSUBS to 0. An unknown port is an error,
    not a silent float.
    """
    nodes = []
    sig = {k.upper(): v for k, v in signals.items()}
    for p in subckt_ports(netlist, cell):
        u = p.upper()
        if u in sig:
            nodes.append(sig[u])
        elif u in POWER_PORTS:
            nodes.append(supply)
        elif u in GROUND_PORTS:
            nodes.append("0")
        else:
            raise BenchError(f"{netlist}: port {p} of {cell} has no bench connection")
    return f"X{name} {' '.join(nodes)} {cell}"


def header(corner: str, netlist: Path, with_hd: bool) -> str:
    """Title, models (the kit's model section by its own lines: kit.spice_section, the
    same models as its .lib line, loaded in a twentieth of the time), temperature, the
    cell netlist (and the kit hd SPICE)."""
    section, vdd, temp = CORNERS[corner]
    models = kit.spice_section(section).rstrip("\n")
    out = [f"* ec bench, corner {corner}: {vdd} V, {temp} C",
           models,
           f".temp {temp}",
           f".include {Path(netlist).resolve()}"]
    if with_hd:
        out.append(f".include {kit.hd('spice', 'sky130_fd_sc_hd.spice')}")
    out.append(f"Vdd vdd 0 {vdd}")
    return "\n".join(out) + "\n"


def dc_end_tran() -> str:
    """.control lines: a transient from the op to DC_END_S (Gear), trap restored after."""
    return f"option method=gear\ntran 1p {DC_END_S:g} 0 {DC_END_S / 10:g}\noption method=trap\n"


def run_deck(folder: Path, deck: str, name="deck") -> str:
    """Write folder/.spiceinit and folder/name.sp, run ngspice batch, return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    out = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    check_log(out, folder, f"{name}.log")
    return out


# ngspice's own words for a run that did not complete (its exit code says nothing)
FATAL = ("error on line", "unknown subckt", "could not find", "singular matrix",
         "timestep too small", "simulation(s) aborted", "no such vector")


def check_log(text, folder, log):
    """Raise BenchError if ngspice's output holds one of the FATAL words."""
    low = text.lower()
    for bad in FATAL:
        if bad in low:
            raise BenchError(f"ngspice in {folder}: '{bad}' (see {Path(folder) / log})")


def run_parallel(jobs):
    """Run callables (no arguments) with at most MAX_PARALLEL at a time."""
    with ThreadPoolExecutor(max_workers=MAX_PARALLEL) as ex:
        futs = [ex.submit(j) for j in jobs]
        return [f.result() for f in futs]


_MEAS = re.compile(r"^(\w+)\s*=\s*(\S*)")
_FAILED = re.compile(r"meas\w*\s+\w+\s+(\w+)\b.*failed", re.I)


def parse_blocks(log: str, measures=(), where="ngspice output") -> dict:
    """Split a log on `@@RUN key` echo lines; per key, measure name -> value, or None
    where ngspice says the measure failed. A measure line whose value is not a finite
    number, and a block without one of `measures` (neither a value nor failed), is a
    BenchError naming the run and the measure: a line lost or garbled is never read
    as a measure that failed."""
    blocks, key = {}, None
    for line in log.splitlines():
        s = line.strip()
        if s.startswith("@@RUN "):
            key = s[6:].strip()
            blocks[key] = {}
            continue
        if key is None:
            continue
        m = _MEAS.match(s)
        if m:
            name, text = m.group(1).lower(), m.group(2)
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise BenchError(f"{where}: run {key}: measure {name} = '{text}' is not a number")
            blocks[key][name] = value
            continue
        m = _FAILED.search(s)
        if m:
            blocks[key][m.group(1).lower()] = None
    for key, got in blocks.items():
        missing = [n for n in measures if n not in got]
        if missing:
            raise BenchError(f"{where}: run {key}: no {', '.join(missing)} measure "
                             f"(neither a value nor 'failed')")
    return blocks
