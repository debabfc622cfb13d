"""Check one of the library's Liberty files (one corner, every cell) as a user would use it.

    python3 -m signoff.library_check LIB

  cells   the file holds exactly the library's cells (each folder of cells/ with a
          description), at one of the kit's corners
  tables  every cell holds the timing groups and tables its description implies (per
          arc, cell_EDGE and EDGE_transition of each output edge it makes; a
          flip-flop's setup and hold, rise and fall); a missing one is named
  limits  every output's max_capacitance and max_transition agree: each transition
          table of the output, at its largest input transition and at the output's
          max_capacitance, stays within the output's max_transition
  sta     OpenSTA reads the file beside the kit's Liberty of the same corner, links a
          netlist holding one instance of every cell, and times every arc of the file
          (a path from each related pin to its output, a flip-flop's setup and hold at
          its data pin) with no warning or error, each delay arc's own delay above
          zero on its max and its min path; each min_pulse_width group's pin reported
          by report_check_types -min_pulse_width, high and low, its required width
          above zero; report_power gives the cells internal,
          switching and leakage power above zero. A report line that does not read
          is a failure naming it.
Exit 0 when all pass, 1 when one fails, 2 on bad input, 3 without the kit.
Run folder: build/library_check_<corner>/.
"""
import argparse
import re
import sys
from pathlib import Path

from common import description, kit
from common.kit import main_guard
from common.paths import BUILD
from common.run import ToolError
from signoff.sta_read import missing_tables, run_sta
from views import libread

PERIOD = 10.0      # ns, the clock of the timing netlist
ACTIVITY = 0.1     # toggles per clock period of every input, for report_power


def arcs(cell):
    """(related pin, output, timing_type) of every timing group of a parsed cell."""
    out = []
    for p in libread.groups(cell, "pin"):
        for t in libread.groups(p, "timing"):
            out.append((libread.attr(t, "related_pin"), libread.args(p)[0],
                        libread.attr(t, "timing_type") or "combinational"))
    return out


def check_cells(lib, expected):
    got = libread.cell_names(lib)
    if sorted(got) != sorted(expected):
        return [f"cells {sorted(got)} are not the library's {sorted(expected)}"]
    return []


def check_tables(lib, descs):
    """Every cell's timing groups and tables that its description (descs: cell name ->
    description) implies and the file lacks, each named."""
    bad = []
    for name in libread.cell_names(lib):
        if name not in descs:
            bad.append(f"{name}: no description to say which tables it needs")
        else:
            bad += missing_tables(lib, descs[name])
    return bad


def check_limits(lib):
    """Problems of every output: no max_capacitance or max_transition, or a transition
    table that, at its largest input transition and the output's max_capacitance, is
    above the output's max_transition. (An absent table is check_tables' to name.)"""
    bad = []
    default = libread.num(lib, "default_max_transition")
    for cell in libread.groups(lib, "cell"):
        name = libread.args(cell)[0]
        for p in libread.groups(cell, "pin"):
            if libread.attr(p, "direction") != "output":
                continue
            pin = libread.args(p)[0]
            cap = libread.num(p, "max_capacitance")
            limit = libread.num(p, "max_transition") or default
            if cap is None or limit is None:
                bad.append(f"{name}/{pin}: no max_capacitance or max_transition")
                continue
            for t in libread.groups(p, "timing"):
                rel = libread.attr(t, "related_pin")
                for kind in [k for k in ("rise_transition", "fall_transition") if libread.has(t, k)]:
                    i1, i2, v = libread.lut(t, kind)
                    slew = max(i1)          # the largest input transition, as max_capacitance
                    tr = libread.interp(i1, i2, v, slew, cap)
                    if tr > limit:
                        bad.append(f"{name}/{pin} {kind} from {rel}: "
                                   f"{tr:.4f} ns at max_capacitance {cap:g} pF and input "
                                   f"transition {slew:g} ns, above max_transition {limit:g} ns")
    return bad


def netlist(lib):
    """A Verilog module with one instance of every cell: each input from a port of
    its own, a clock pin from port clk, each output to a port of its own."""
    ports, body = ["clk"], []
    for cell in libread.groups(lib, "cell"):
        name = libread.args(cell)[0]
        conns = []
        for p in libread.groups(cell, "pin"):
            pin, d = libread.args(p)[0], libread.attr(p, "direction")
            if d == "internal":
                continue
            if d == "input" and libread.attr(p, "clock") == "true":
                conns.append(f".{pin}(clk)")
                continue
            port = f"{'i' if d == 'input' else 'o'}_{name}_{pin}"
            ports.append(port)
            conns.append(f".{pin}({port})")
        body.append(f"  {name} u_{name} ({', '.join(conns)});")
    ins = [p for p in ports if not p.startswith("o_")]
    outs = [p for p in ports if p.startswith("o_")]
    return "\n".join([f"module every_cell ({', '.join(ports)});",
                      f"  input {', '.join(ins)};", f"  output {', '.join(outs)};"]
                     + body + ["endmodule"]) + "\n"


def reports(lib):
    """(label, report_checks arguments, the line that times it) for every arc of every
    cell: a delay arc's output pin, at the max and the min path; a setup or hold
    arc's library time."""
    out = []
    for cell in libread.groups(lib, "cell"):
        name = libread.args(cell)[0]
        u = f"u_{name}"
        for rel, pin, typ in arcs(cell):
            if typ == "min_pulse_width":      # no path: width_pins() and its own report
                continue
            if typ in ("setup_rising", "hold_rising"):
                kind = typ.split("_")[0]
                out.append((f"{name} {typ} {rel}->{pin}",
                            f"-to [get_pins {u}/{pin}] -path_delay {'max' if kind == 'setup' else 'min'}",
                            f"library {kind} time"))
            else:
                start = f"[get_pins {u}/{rel}]" if typ == "rising_edge" else \
                    f"[get_ports i_{name}_{rel}]"
                out.append((f"{name} {typ} {rel}->{pin}",
                            f"-from {start} -to [get_ports o_{name}_{pin}] -path_delay min_max",
                            f"{u}/{pin} ({name})"))
    return out


def width_pins(lib):
    """(cell, pin) of every min_pulse_width group: the pins report_check_types
    -min_pulse_width must show, high and low."""
    return [(libread.args(c)[0], pin) for c in libread.groups(lib, "cell")
            for _, pin, typ in arcs(c) if typ == "min_pulse_width"]


def sta_script(kit_lib, lib_path, checks):
    L = [f"read_liberty {kit_lib}", f"read_liberty {Path(lib_path).resolve()}",
         "read_verilog every_cell.v", "link_design every_cell",
         f"create_clock -name clk -period {PERIOD} [get_ports clk]",
         "set_input_delay 1 -clock clk [delete_from_list [all_inputs] [get_ports clk]]",
         "set_output_delay 0 -clock clk [all_outputs]",
         "set_input_transition 0.1 [all_inputs]",
         "set_load 0.005 [all_outputs]",
         f"set_power_activity -input -activity {ACTIVITY}"]
    for label, args, _ in checks:
        L += [f'puts "@@CHECK {label}"', f"report_checks {args} -digits 4"]
    L += ['puts "@@POWER"', "report_power -digits 6",
          'puts "@@WIDTH"', "report_check_types -min_pulse_width -max_count 1000 -digits 4"]
    return "\n".join(L) + "\n"


NUM = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
TIMED = re.compile(rf"^\s*({NUM})\s+{NUM}\s")      # Delay (or constraint), Time, ...
TOTAL = re.compile(rf"^Total\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s+\S+\s*$")


def path_problems(label, end, path):
    """Problems of one reported path (the text after "Path Type:"): no line holding
    `end`, or one that does not read; a delay arc's own delay (the Delay column of its
    output pin's line) at or below zero. A setup or hold time may be negative."""
    kind = path.split()[0] if path.split() else "?"
    line = next((l for l in path.splitlines() if end in l), None)
    if line is None or "slack" not in path:
        return [f"no timed path for {label} ({kind}): no '{end}' line or slack"]
    m = TIMED.match(line)
    if not m:
        return [f"{label} ({kind}): unread report line {line.strip()!r}"]
    if not end.startswith("library ") and float(m.group(1)) <= 0:
        return [f"{label} ({kind}): delay {m.group(1)} ns"]
    return []


def width_problems(text, widths):
    """Problems of the min pulse width report: a pin of widths (cell, pin) whose high or
    low line is missing or does not read, or whose required width is not above zero."""
    part = text.split("@@WIDTH", 1)[1] if "@@WIDTH" in text else ""
    bad = []
    for name, pin in widths:
        for pulse in ("high", "low"):
            label = f"u_{name}/{pin} ({pulse})"
            line = next((l for l in part.splitlines() if l.strip().startswith(label + " ")), None)
            m = re.match(rf"^\s*{re.escape(label)}\s+({NUM})\s+{NUM}\s+{NUM}\s+\((MET|VIOLATED)\)\s*$",
                         line or "")
            if line is None:
                bad.append(f"no min pulse width check of {label}")
            elif not m:
                bad.append(f"{label}: unread line {line.strip()!r}")
            elif float(m.group(1)) <= 0:
                bad.append(f"{label}: required width {m.group(1)} ns")
    return bad


def sta_problems(text, checks):
    """Problems of an STA run's output (checks: its (label, arguments, line)): a missing
    report, a report without its paths (max and min of a delay arc, one of a setup or
    hold check), those of path_problems, no report_power Total row (or one that does
    not read), a power group at or below zero."""
    bad = []
    parts = text.split("@@CHECK ")[1:]
    if len(parts) != len(checks):
        bad.append(f"{len(parts)} of {len(checks)} reports")
    for (label, args, end), part in zip(checks, parts):
        paths = part.split("@@POWER")[0].split("Path Type:")[1:]
        want = ["max", "min"] if "min_max" in args else [args.split()[-1]]
        got = [p.split()[0] if p.split() else "" for p in paths]
        if sorted(got) != sorted(want):
            bad.append(f"no timed path for {label}: paths {got}, not {want}")
            continue
        for path in paths:
            bad += path_problems(label, end, path)
    power = text.split("@@POWER")[1].split("@@WIDTH")[0] if "@@POWER" in text else ""
    row = next((l for l in power.splitlines() if l.startswith("Total")), None)
    m = TOTAL.match(row) if row is not None else None
    if row is None:
        bad.append("report_power printed no Total row")
    elif not m:
        bad.append(f"report_power: unread line {row.strip()!r}")
    else:
        for what, v in zip(("internal", "switching", "leakage"), m.groups()):
            if float(v) <= 0:
                bad.append(f"report_power: {what} power {v} W")
    return bad


def check_sta(lib, lib_path, folder):
    """Problems of the STA run: warnings, errors, and those of sta_problems."""
    corner = libread.corner(lib)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "every_cell.v").write_text(netlist(lib))
    checks = reports(lib)
    text, bad = run_sta(folder, "sta.tcl", sta_script(kit.hd_lib(corner), lib_path, checks))
    return bad + sta_problems(text, checks) + width_problems(text, width_pins(lib)), len(checks)


def check(lib_path, expected=None):
    """Return [(part, problems)] for the four parts."""
    lib = libread.load(lib_path)
    corner = libread.corner(lib)
    expected = expected if expected is not None else description.library()
    descs = {n: description.of_cell(n) for n in libread.cell_names(lib) if n in expected}
    sta_bad, n = check_sta(lib, lib_path, BUILD / f"library_check_{corner}")
    return [("cells", check_cells(lib, expected)),
            ("tables", check_tables(lib, descs)),
            ("limits", check_limits(lib)),
            (f"sta ({n} arcs)", sta_bad)]


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("lib")
    a = ap.parse_args(argv)
    kit.kit_root()
    try:
        parts = check(a.lib)
    except libread.LibertyError as e:
        print(f"library_check: {e}", file=sys.stderr)
        return 2
    except ToolError as e:
        print(f"library_check: {e}", file=sys.stderr)
        return 1
    for part, bad in parts:
        print(f"{'ok  ' if not bad else 'FAIL'} {part}")
        for b in bad[:20]:
            print(f"     {b}")
    ok = not any(bad for _, bad in parts)
    print(f"library_check {a.lib}:", "PASS" if ok else "FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
