"""OpenSTA reads a cell's Liberty file and times a two-instance netlist of it.

    python3 -m signoff.sta_read LIB CELL [--desc FILE]

The kit's sky130_fd_sc_hd Liberty of the same corner (read from the file's
default_operating_conditions) is read first, so the cell library is checked
the way a block uses it: beside the kit's, in one STA session.
Netlist (written to build/<cell>/sta_<corner>/): the output of u1 drives u2's first
input that has an arc to that output (from the cell's description); every
other input is a port. The path in1 -> u1 -> u2 -> out is reported. A
flip-flop's output drives u2's first data input instead, both clocked from one
port clk (a reg-to-reg pair, zero logic between): the setup and hold checks of
u1/CLK -> u1/Q -> u2/D are reported; hold must be met, and the library setup
and hold times must be the Liberty tables interpolated at the reported slews. Its
clock's min pulse width checks (report_check_types -min_pulse_width) must show
u1/CLK high and low, each required width the min_pulse_width group's table
(rise_constraint high, fall_constraint low) at the clock's slew.
Fails (exit 1) on a table of the timed arc, of the setup and hold or of the
min pulse width that the file lacks (the report shows one edge of each), on any
Error or Warning from sta, on a missing path, on a non-positive arrival time (the
max and the min path's), on a report line it does not read, or on a failed
flip-flop check; the last line names the corner.
Exit 2 on a Liberty file that is missing or does not parse.
"""
import argparse
import re
import sys
from pathlib import Path

from common import description, kit
from common.kit import main_guard
from common.paths import cell_build
from common.run import ToolError, run
from views import libread


def chain(desc):
    """(u1's output, u2's input it drives): an arc's two ends, or for a flip-flop its
    output and first data input (its only arc starts at the clock)."""
    if desc.clock is not None:
        return desc.outputs[0], desc.data_pin
    arc = desc.arcs()[0]
    return arc.out, arc.pin


def verilog(desc):
    out, chained = chain(desc)
    clock = [desc.clock] if desc.clock else []      # one port for both instances
    others = [p for p in desc.inputs if p != chained and p not in clock]
    ports = ["in1"] + ["clk"] * len(clock) + [f"s{k}_{p}" for k in (1, 2) for p in others] + ["out"]
    lines = [f"module {desc.name}_pair ({', '.join(ports)});",
             f"  input {', '.join(ports[:-1])};", "  output out;", "  wire n1;"]
    for k, (src, dst) in enumerate((("in1", "n1"), ("n1", "out")), 1):
        conn = [f".{chained}({src})"] + [f".{c}(clk)" for c in clock] \
            + [f".{p}(s{k}_{p})" for p in others] + [f".{out}({dst})"]
        conn += [f".{o}()" for o in desc.outputs if o != out]
        lines.append(f"  {desc.name} u{k} ({', '.join(conn)});")
    return "\n".join(lines) + "\nendmodule\n"


def tcl(kit_lib, lib, vfile, top, desc):
    if desc.clock is not None:
        return clocked_tcl(kit_lib, lib, vfile, top, desc)
    return f"""read_liberty {kit_lib}
read_liberty {Path(lib).resolve()}
read_verilog {vfile}
link_design {top}
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.005 [get_ports out]
report_checks -from [get_ports in1] -to [get_ports out] -path_delay max -fields {{slew cap}} -digits 4
report_checks -from [get_ports in1] -to [get_ports out] -path_delay min -digits 4
"""


CLK_SLEW = 0.05    # ns, the clock's transition at both flip-flops
TOL_NS = 0.0001    # STA's constraint against our interpolation of the table (it prints 5 digits)


def clocked_tcl(kit_lib, lib, vfile, top, desc):
    """A real clock on port clk reaching both flip-flops (ideal, CLK_SLEW); the
    checked path runs from u1's clock pin through u1's output into u2's data pin
    with zero logic between: setup (max) and hold (min), with each pin's slew."""
    out, chained = chain(desc)
    # -unconstrained: a file with no setup or hold table still shows the path (and fails)
    path = f"-from [get_pins u1/{desc.clock}] -to [get_pins u2/{chained}] -unconstrained"
    return f"""read_liberty {kit_lib}
read_liberty {Path(lib).resolve()}
read_verilog {vfile}
link_design {top}
create_clock -name clk -period 10 [get_ports clk]
set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_clock_transition {CLK_SLEW} [get_clocks clk]
set_load 0.005 [get_ports out]
report_checks {path} -path_delay max -fields {{slew cap}} -digits 5
report_checks {path} -path_delay min -fields {{slew cap}} -digits 5
puts "@@WIDTH"
report_check_types -min_pulse_width -max_count 10 -digits 5
"""


def timed_tables(desc):
    """The part of desc.timing_tables() that the pair's report rests on: the chained arc's
    tables (a flip-flop's CLK->Q) and a flip-flop's setup and hold, both D edges (the
    path shows one edge of each: the other would pass unread). Every arc's are
    signoff/library_check.py's."""
    out, pin = chain(desc)
    rel = desc.clock or pin
    tables = {k: v for k, v in desc.timing_tables().items()
              if k[:2] == (rel, out) or k[2] in ("setup_rising", "hold_rising")}
    if desc.clock is not None:      # the clock's pulse widths (views/liberty.py writes them)
        tables[(desc.clock, desc.clock, "min_pulse_width")] = ["rise_constraint", "fall_constraint"]
    return tables


def missing_tables(lib, desc, implied=None):
    """The cell, timing groups and tables of implied (default: desc.timing_tables())
    that the parsed file lacks, each named."""
    implied = desc.timing_tables() if implied is None else implied
    try:
        cell = libread.cell(lib, desc.name)
    except libread.LibertyError as e:
        return [str(e)]
    gone = []
    for (rel, pin, typ), kinds in implied.items():
        try:
            t = libread.timing(cell, pin, rel, typ)
        except libread.LibertyError as e:
            gone.append(f"{desc.name}: {e}")
            continue
        gone += [f"{desc.name}: pin {pin}: {typ} timing related to {rel} has no {k} table"
                 for k in kinds if not libread.has(t, k)]
    return gone


NUM = r"-?\d+\.\d+"     # every figure of the reports, printed with -digits decimals


def _read(part, phrase, pattern):
    """(match, None) of pattern on the first line of a report part that holds phrase, or
    (None, why): no line holds it, or the line does not read."""
    line = next((l for l in part.splitlines() if phrase in l), None)
    if line is None:
        return None, f"no '{phrase.strip()}' line"
    m = re.match(pattern, line)
    return (m, None) if m else (None, f"unread line {line.strip()!r}")


def paths(text):
    """{"max": part, "min": part} of the report: the text of each reported path."""
    out = {}
    for part in text.split("@@WIDTH")[0].split("Path Type:")[1:]:
        out.setdefault(part.split()[0] if part.split() else "", part)
    return out


def reg_to_reg(text, lib, desc):
    """Problems with the two checks at u2: hold not met, or a library setup or hold
    time that is not the Liberty table interpolated at the CLK and D slews (within
    TOL_NS, on either side)."""
    _, chained = chain(desc)
    cell = libread.cell(lib, desc.name)
    problems = []
    found = paths(text)
    for kind, delay in (("setup", "max"), ("hold", "min")):
        if delay not in found:
            problems.append(f"no {kind} check ({delay} path) reported from u1 to u2")
            continue
        part = found[delay]
        (m, w1), (lib_t, w2), (slack, w3) = (
            _read(part, f"u2/{chained} ", rf"^\s*({NUM})\s+{NUM}\s+{NUM}\s+([v^])\s+u2/{chained} "),
            _read(part, f"library {kind} time", rf"^\s*({NUM})\s+{NUM}\s+library {kind} time\s*$"),
            _read(part, "slack (", rf"^\s*({NUM})\s+slack \((MET|VIOLATED)\)\s*$"))
        why = [w for w in (w1, w2, w3) if w]
        if why:
            problems.append(f"the {kind} check at u2/{chained} is not reported: {'; '.join(why)}")
            continue
        d_slew, edge = float(m.group(1)), "rise" if m.group(2) == "^" else "fall"
        try:
            table = libread.lut(libread.timing(cell, chained, desc.clock, f"{kind}_rising"),
                                f"{edge}_constraint")
        except libread.LibertyError as e:       # named by missing_tables too
            problems.append(f"the {kind} check at u2/{chained}: {e}")
            continue
        want = libread.interp(*table, CLK_SLEW, d_slew)
        # the report shows the required time moved by the constraint: -setup, +hold
        got = -float(lib_t.group(1)) if kind == "setup" else float(lib_t.group(1))
        if abs(got - want) > TOL_NS:
            problems.append(f"library {kind} time {got:.5f} ns is not the {edge}_constraint table "
                            f"at CLK slew {CLK_SLEW}, D slew {d_slew}: {want:.5f} ns")
        if kind == "hold" and slack.group(2) != "MET":
            problems.append(f"hold not met u1 -> u2: slack {slack.group(1)} ns")
    return problems


def pulse_widths(text, lib, desc):
    """Problems of the min pulse width report at u1's clock pin: a line for the high or
    the low pulse missing or unread, or a required width that is not the min_pulse_width
    table (rise_constraint high, fall_constraint low) at CLK_SLEW (within TOL_NS)."""
    part = text.split("@@WIDTH", 1)[1] if "@@WIDTH" in text else ""
    if not part:
        return ["no min pulse width report"]
    problems = []
    for pulse, kind in (("high", "rise_constraint"), ("low", "fall_constraint")):
        pin = f"u1/{desc.clock} ({pulse})"
        # Pin, Required Width, Actual Width, Slack (MET or VIOLATED)
        m, why = _read(part, pin + " ",
                       rf"^\s*{re.escape(pin)}\s+({NUM})\s+{NUM}\s+{NUM}\s+\((MET|VIOLATED)\)\s*$")
        if why:
            problems.append(f"the min pulse width check of {pin} is not reported: {why}")
            continue
        try:
            table = libread.lut(libread.timing(libread.cell(lib, desc.name), desc.clock,
                                               desc.clock, "min_pulse_width"), kind)
        except libread.LibertyError as e:       # named by missing_tables too
            problems.append(f"the min pulse width of {pin}: {e}")
            continue
        want = libread.interp(*table, CLK_SLEW)
        got = float(m.group(1))
        if abs(got - want) > TOL_NS:
            problems.append(f"required pulse width {got:.5f} ns at {pin} is not the {kind} "
                            f"table at CLK slew {CLK_SLEW}: {want:.5f} ns")
    return problems


def arrivals(text, problems):
    """The data arrival time of the max and of the min path (the first "data arrival
    time" line of each; the later one is negated), in that order; a problem for each
    one missing or unread."""
    found, arr = paths(text), []
    for delay in ("max", "min"):
        if delay not in found:
            problems.append(f"no {delay} path reported through u1 and u2")
            continue
        m, why = _read(found[delay], "data arrival time", rf"^\s*({NUM})\s+data arrival time\s*$")
        if why:
            problems.append(f"the {delay} path's data arrival time: {why}")
        else:
            arr.append(float(m.group(1)))
    return arr


def report_problems(text, parsed, desc):
    """Problems of a report (sta's output on the pair): a missing or unread path, a
    non-positive arrival time (the least of the two), a path that does not pass both
    instances, and for a flip-flop those of reg_to_reg."""
    problems = []
    arr = arrivals(text, problems)
    if arr and min(arr) <= 0:
        problems.append(f"non-positive arrival time {arr}")
    for inst in ("u1/", "u2/"):
        if inst not in text:
            problems.append(f"path does not pass through {inst[:-1]}")
    if desc.clock is not None and not problems:
        problems += reg_to_reg(text, parsed, desc) + pulse_widths(text, parsed, desc)
    return problems


def run_sta(folder, name, script):
    """Run sta on a script (written to folder/name); return its output (also in
    folder/sta.log) and the lines of it that hold an Error or a Warning."""
    (folder / name).write_text(script)
    text = run(["sta", "-no_init", "-no_splash", "-exit", name], folder, "sta.log", check=False)
    return text, [l for l in text.splitlines() if re.search(r"\b(Error|Warning)\b", l)]


def check(lib, desc):
    """Run sta with the kit's Liberty of the file's corner; return (ok, problems, report text)."""
    parsed = libread.load(lib)
    corner = libread.corner(parsed)
    folder = cell_build(desc.name) / f"sta_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    top = f"{desc.name}_pair"
    (folder / f"{top}.v").write_text(verilog(desc))
    text, problems = run_sta(folder, "read.tcl",
                             tcl(kit.hd_lib(corner), lib, f"{top}.v", top, desc))
    problems += report_problems(text, parsed, desc) + missing_tables(parsed, desc, timed_tables(desc))
    return not problems, problems, text


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    ap.add_argument("cell")
    ap.add_argument("--desc", help="the cell description (default cells/CELL/CELL.toml)")
    a = ap.parse_args(argv)
    kit.kit_root()
    desc = description.load_or_exit(a.cell, a.desc, "sta_read")
    try:
        corner = libread.corner(libread.load(a.lib))
        ok, problems, text = check(a.lib, desc)
    except libread.LibertyError as e:
        print(f"sta_read: {e}", file=sys.stderr)
        return 2
    except ToolError as e:
        print(f"sta_read: {e}", file=sys.stderr)
        return 1
    print(text)
    for p in problems:
        print("sta_read problem:", p)
    print(f"sta_read {a.lib} ({a.cell} at {corner}):", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
