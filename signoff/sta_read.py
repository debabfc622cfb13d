"""OpenSTA reads a cell's Liberty file and times a two-instance netlist of it.

    python3 -m signoff.sta_read LIB CELL [--desc FILE]

The kit's sky130_fd_sc_hd Liberty of the same corner (read from the file's
default_operating_conditions) is read first, so the cell library is checked
the way a block uses it: beside the kit's, in one STA session.
Netlist (written to build/<cell>/sta/): the output of u1 drives u2's first
input that has an arc to that output (from the cell's description); every
other input is a port. The path in1 -> u1 -> u2 -> out is reported. A
flip-flop's output drives u2's first data input instead, both clocked from one
port clk (a reg-to-reg pair, zero logic between): the setup and hold checks of
u1/CLK -> u1/Q -> u2/D are reported; hold must be met, and the library setup
and hold times must be the Liberty tables interpolated at the reported slews.
Fails (exit 1) on any Error or Warning from sta, on a missing path, on a
non-positive arrival time, or on a failed flip-flop check.
"""
import argparse
import re
import sys
from pathlib import Path

from common import description, kit
from common.kit import main_guard
from common.paths import cell_build
from common.run import run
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
"""


def reg_to_reg(text, lib, desc):
    """Problems with the two checks at u2: hold not met, or a library setup or hold
    time that is not the Liberty table interpolated at the CLK and D slews."""
    _, chained = chain(desc)
    cell = libread.cell(lib, desc.name)
    problems = []
    for part in text.split("Path Type:")[1:]:
        kind = "setup" if part.startswith(" max") else "hold"
        m = re.search(r"([-0-9.]+)\s+[-0-9.]+\s+[-0-9.]+\s+([v^])\s+u2/%s\b" % chained, part)
        lib = re.search(r"([-0-9.]+)\s+[-0-9.]+\s+library %s time" % kind, part)
        slack = re.search(r"([-0-9.]+)\s+slack \((MET|VIOLATED)\)", part)
        if not (m and lib and slack):
            problems.append(f"the {kind} check at u2/{chained} is not reported")
            continue
        d_slew, edge = float(m.group(1)), "rise" if m.group(2) == "^" else "fall"
        table = libread.lut(libread.timing(cell, chained, desc.clock, f"{kind}_rising"),
                            f"{edge}_constraint")
        want = libread.interp(*table, CLK_SLEW, d_slew)
        # the report shows the required time moved by the constraint: -setup, +hold
        got = -float(lib.group(1)) if kind == "setup" else float(lib.group(1))
        if abs(got - want) > TOL_NS:
            problems.append(f"library {kind} time {got:.5f} ns is not the {edge}_constraint table "
                            f"at CLK slew {CLK_SLEW}, D slew {d_slew}: {want:.5f} ns")
        if kind == "hold" and slack.group(2) != "MET":
            problems.append(f"hold not met u1 -> u2: slack {slack.group(1)} ns")
    if len(text.split("Path Type:")) < 3:
        problems.append("no setup and hold checks reported from u1 to u2")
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
    # first "data arrival time" of each reported path (the later one is negated)
    arr = []
    for part in text.split("Path Type:")[1:]:
        m = re.search(r"([-0-9.]+)\s+data arrival time", part)
        if m:
            arr.append(float(m.group(1)))
    if len(arr) < 2:
        problems.append("no max/min path reported through u1 and u2")
    elif min(arr) <= 0:
        problems.append(f"non-positive arrival time {arr}")
    for inst in ("u1/", "u2/"):
        if inst not in text:
            problems.append(f"path does not pass through {inst[:-1]}")
    if desc.clock is not None and not problems:
        problems += reg_to_reg(text, parsed, desc)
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
    ok, problems, text = check(a.lib, desc)
    print(text)
    for p in problems:
        print("sta_read problem:", p)
    print("sta_read:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
