"""Liberty view of a two-input C-element, characterized with ngspice at tt.

    python3 -m views.liberty NETLIST CELL OUT.lib [--area UM2]

Arcs A->Y and B->Y (positive unate), NLDM 5x5 cell_rise, cell_fall,
rise_transition, fall_transition over input transition x output load.
For each arc the other input is set first so that the arc toggles Y:
Y rising: both inputs 0 (Y=0), the other input rises, then the related pin
ramps 0->1; Y falling: both 1, the other falls, the related pin ramps 1->0.

Bench: the related pin is an ideal linear ramp whose 20-80% time is the table's
input transition; Y drives a plain capacitor. Delay 50%-50%, transition
20-80% (the kit's thresholds, slew_derate 1.0). Input capacitance is the
charge an input ramp (0.1 ns) draws while Y holds, divided by VDD. Leakage is
the VPWR current at DC (op) in each of the six reachable (A, B, Y) states;
a .nodeset on Y selects the held level where the inputs differ.
All points run in one ngspice session (models loaded once, alterparam/reset).

The cell's state is written as a Liberty statetable (internal node IQ,
Y = IQ), the construct the kit itself uses for its clock-gate latches.
"""
import argparse
import re
import sys
from pathlib import Path

from common import kit
from common.kit import main_guard
from common.lef import lef_sizes
from common.paths import cell_build, cell_src
from signoff import spicebench as sb
from . import libread

CORNER = "tt"
SLEWS = (0.01, 0.05, 0.2, 0.6, 1.5)         # ns, 20-80% input transition
LOADS = (0.0005, 0.002, 0.008, 0.03, 0.1)    # pF
MID = (2, 2)                                 # the arc_check point
T_SET = 0.1    # ns: the other input changes
T0 = 2.0       # ns: the related input starts its ramp
CAP_SLEW = 0.1  # ns, for the pin capacitance ramps
# every reachable (inputs, Y) state, solved at DC (.nodeset picks the held level)
LEAK_STATES = (((0, 0), 0), ((1, 1), 1), ((0, 1), 0), ((0, 1), 1), ((1, 0), 0), ((1, 0), 1))
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def full_ramp(slew_ns):
    """0-100% time of a linear ramp whose 20-80% time is slew_ns."""
    return slew_ns / 0.6


def point_waves(pin, out_edge, hold_other=False):
    """Levels (initial, after T_SET, after T0) of A and B.

    out_edge 'rise': start 00, other input -> 1, related 0->1 (Y rises).
    out_edge 'fall': start 11, other input -> 0, related 1->0 (Y falls).
    hold_other: the other input stays put, so the related edge leaves Y held
    (used for input capacitance)."""
    v0 = 0 if out_edge == "rise" else 1
    other = v0 if hold_other else 1 - v0
    rel = (v0, v0, 1 - v0)
    oth = (v0, other, other)
    return (rel, oth) if pin == "A" else (oth, rel)


def _params(a, b, trf, cl):
    names = ("a0", "a1", "a2", "b0", "b1", "b2")
    vals = list(a) + list(b)
    out = {n: v for n, v in zip(names, vals)}
    out.update(trf=f"{trf:.6g}n", cl=f"{cl:.6g}p")
    return out


def deck(netlist, cell, points):
    """One session; points: list of dicts with key, pin, edge, slew, load, mode
    ('arc' or 'cap')."""
    vdd = sb.CORNERS[CORNER][1]
    d = sb.header(CORNER, netlist, with_hd=False)
    d += ".param a0=0 a1=0 a2=0 b0=0 b1=0 b2=0 trf=0.1n cl=1f ny=0\n"
    for p in ("a", "b"):
        d += (f"V{p} {p} 0 pwl(0 {{{p}0*{vdd}}} {T_SET}n {{{p}0*{vdd}}} {T_SET + 0.02}n "
              f"{{{p}1*{vdd}}} {T0}n {{{p}1*{vdd}}} {{{T0}n+trf}} {{{p}2*{vdd}}})\n")
    d += sb.instance_line(netlist, cell, "DUT", {"A": "a", "B": "b", "Y": "y"}) + "\n"
    d += "Cl y 0 {cl}\n.nodeset v(y)={ny}\n.control\n"
    for pt in points:
        if pt["mode"] == "leak":
            (a, b), y = pt["state"]
            for k, v in _params((a,) * 3, (b,) * 3, 0.1, LOADS[0]).items():
                d += f"alterparam {k}={v}\n"
            d += f"alterparam ny={y * vdd}\nreset\necho @@RUN {pt['key']}\nop\n"
            d += "let ileak = i(vdd)\nlet yop = v(y)\nprint ileak yop\n"
            continue
        pin, edge, slew, load = pt["pin"], pt["edge"], pt["slew"], pt["load"]
        a, b = point_waves(pin, edge, hold_other=(pt["mode"] == "cap"))
        trf = full_ramp(slew)
        for k, v in _params(a, b, trf, load).items():
            d += f"alterparam {k}={v}\n"
        d += f"alterparam ny={a[0] * vdd}\n"  # inputs agree at t=0: Y = A
        d += "reset\n"
        tstop = T0 + trf + 3.0 + 250.0 * load
        d += f"echo @@RUN {pt['key']}\n"
        d += f"tran 1p {tstop:.4f}n 0 {max(2.0, min(20.0, trf * 1000 / 20)):.1f}p\n"
        r = pin.lower()
        if pt["mode"] == "arc":
            d += (f"meas tran dly trig v({r}) val={vdd / 2} {edge}=1 "
                  f"targ v(y) val={vdd / 2} {edge}=1\n")
            lo, hi = 0.2 * vdd, 0.8 * vdd
            if edge == "rise":
                d += f"meas tran tr trig v(y) val={lo} rise=1 targ v(y) val={hi} rise=1\n"
            else:
                d += f"meas tran tr trig v(y) val={hi} fall=1 targ v(y) val={lo} fall=1\n"
        else:
            d += (f"meas tran q integ i(v{r}) from={T0 - 0.05}n to={T0 + trf + 0.5:.4f}n\n"
                  f"meas tran ymax max v(y) from={T_SET}n to={tstop:.4f}n\n"
                  f"meas tran ymin min v(y) from={T_SET}n to={tstop:.4f}n\n")
    d += ".endc\n.end\n"
    return d


def simulate(netlist, cell, points, folder):
    """Run points in one ngspice session; return {key: {measure: value}}."""
    log = sb.run_deck(folder, deck(netlist, cell, points), name="char")
    res = sb.parse_blocks(log)
    bad = [(k, m) for k, v in res.items() for m, x in v.items() if x is None]
    missing = [p["key"] for p in points if p["key"] not in res]
    if bad or missing:
        raise sb.BenchError(f"measures failed in {folder}/char.log: {bad[:5]} missing {missing[:5]}")
    return res


def simulate_point(netlist, cell, pin, edge, slew, load, folder):
    """Re-simulate one arc point; return (delay_ns, transition_ns)."""
    pt = dict(key="p", pin=pin, edge=edge, slew=slew, load=load, mode="arc")
    r = simulate(netlist, cell, [pt], folder)["p"]
    return r["dly"] * 1e9, r["tr"] * 1e9


def characterize(netlist, cell, folder):
    """All tables, capacitances and leakage: a data dict for write_liberty."""
    vdd = sb.CORNERS[CORNER][1]
    pts = []
    for pin in ("A", "B"):
        for edge in ("rise", "fall"):
            for i, s in enumerate(SLEWS):
                for j, c in enumerate(LOADS):
                    pts.append(dict(key=f"arc_{pin}_{edge}_{i}_{j}", pin=pin, edge=edge,
                                    slew=s, load=c, mode="arc"))
            pts.append(dict(key=f"cap_{pin}_{edge}", pin=pin, edge=edge, slew=CAP_SLEW,
                            load=LOADS[0], mode="cap"))
    for k, st in enumerate(LEAK_STATES):
        pts.append(dict(key=f"leak_{k}", mode="leak", state=st))
    res = simulate(netlist, cell, pts, folder)
    data = {"vdd": vdd, "arcs": {}, "cap": {}, "leak": {}}
    for pin in ("A", "B"):
        arc = {}
        for edge in ("rise", "fall"):
            dl = [[res[f"arc_{pin}_{edge}_{i}_{j}"]["dly"] * 1e9 for j in range(len(LOADS))]
                  for i in range(len(SLEWS))]
            tr = [[res[f"arc_{pin}_{edge}_{i}_{j}"]["tr"] * 1e9 for j in range(len(LOADS))]
                  for i in range(len(SLEWS))]
            arc[f"cell_{edge}"] = dl
            arc[f"{edge}_transition"] = tr
            r = res[f"cap_{pin}_{edge}"]
            if r["ymax"] - r["ymin"] > 0.5 * vdd:
                raise sb.BenchError(f"{pin} {edge} with Y held: Y moved ({r})")
            data["cap"][f"{edge}"] = data["cap"].get(edge, {})
            data["cap"][edge][pin] = abs(r["q"]) / vdd * 1e12  # pF
        data["arcs"][pin] = arc
    for k, ((a, b), y) in enumerate(LEAK_STATES):
        r = res[f"leak_{k}"]
        if abs(r["yop"] - y * vdd) > 0.1 * vdd:
            raise sb.BenchError(f"leakage state {a}{b} Y={y}: DC Y={r['yop']:.3f} V")
        when = f"{'' if a else '!'}A&{'' if b else '!'}B&{'' if y else '!'}Y"
        data["leak"][when] = abs(r["ileak"]) * vdd * 1e9   # nW
    return data


# ---------------------------------------------------------------- writing

def _row(vals):
    return ", ".join(f"{v:.7f}" for v in vals)


def _table(kind, tab, ind=16):
    sp = " " * ind
    rows = (", \\\n" + sp + "       ").join(f'"{_row(r)}"' for r in tab)
    return (f'{sp}{kind} ("del_1_5_5") {{\n'
            f'{sp}    index_1("{_row(SLEWS)}");\n'
            f'{sp}    index_2("{_row(LOADS)}");\n'
            f'{sp}    values({rows});\n'
            f'{sp}}}\n')


def write_liberty(data, cell, area, source=""):
    vdd = data["vdd"]
    temp = sb.CORNERS[CORNER][2]
    name = f"{cell}__tt_025C_1v80"
    caps = data["cap"]
    leak = data["leak"]
    L = []
    w = L.append
    w(f"/* {cell}: generated by views/liberty.py from {source}; do not edit. */")
    w(f'library ("{name}") {{')
    w('    technology("cmos");')
    w('    delay_model : "table_lookup";')
    w('    bus_naming_style : "%s[%d]";')
    w('    time_unit : "1ns";')
    w('    voltage_unit : "1V";')
    w('    leakage_power_unit : "1nW";')
    w('    current_unit : "1mA";')
    w('    pulling_resistance_unit : "1kohm";')
    w('    capacitive_load_unit(1.0000000000, "pf");')
    w('    default_cell_leakage_power : 0.0000000000;')
    w('    default_fanout_load : 1.0000000000;')
    w('    default_inout_pin_cap : 0.0000000000;')
    w('    default_input_pin_cap : 0.0000000000;')
    w('    default_output_pin_cap : 0.0000000000;')
    w(f'    default_max_transition : {SLEWS[-1]:.10f};')
    w('    default_operating_conditions : "tt_025C_1v80";')
    w('    operating_conditions ("tt_025C_1v80") {')
    w(f'        voltage : {vdd:.10f};')
    w('        process : 1.0000000000;')
    w(f'        temperature : {temp:.9f};')
    w('        tree_type : "balanced_tree";')
    w('    }')
    w(f'    nom_process : 1.0000000000;')
    w(f'    nom_temperature : {temp:.9f};')
    w(f'    nom_voltage : {vdd:.10f};')
    for net, v in (("VGND", 0.0), ("VNB", 0.0), ("VPB", vdd), ("VPWR", vdd)):
        w(f'    voltage_map("{net}", {v:.10f});')
    for k in ("input_threshold_pct_fall", "input_threshold_pct_rise",
              "output_threshold_pct_fall", "output_threshold_pct_rise"):
        w(f'    {k} : 50.000000000;')
    w('    slew_derate_from_library : 1.0000000000;')
    for k, v in (("slew_lower_threshold_pct_fall", 20), ("slew_lower_threshold_pct_rise", 20),
                 ("slew_upper_threshold_pct_fall", 80), ("slew_upper_threshold_pct_rise", 80)):
        w(f'    {k} : {v:.9f};')
    w('    lu_table_template ("del_1_5_5") {')
    w('        variable_1 : "input_net_transition";')
    w('        variable_2 : "total_output_net_capacitance";')
    w('        index_1("1, 2, 3, 4, 5");')
    w('        index_2("1, 2, 3, 4, 5");')
    w('    }')
    w(f'    cell ("{cell}") {{')
    for when in sorted(leak):
        w('        leakage_power () {')
        w(f'            value : {leak[when]:.10f};')
        w(f'            when : "{when}";')
        w('        }')
    w(f'        area : {area:.10f};')
    if leak:
        w(f'        cell_leakage_power : {sum(leak.values()) / len(leak):.10f};')
    for pg, typ, extra in (("VGND", "primary_ground", 'related_bias_pin : "VNB";'),
                           ("VNB", "pwell", 'physical_connection : "device_layer";'),
                           ("VPB", "nwell", 'physical_connection : "device_layer";'),
                           ("VPWR", "primary_power", 'related_bias_pin : "VPB";')):
        w(f'        pg_pin ("{pg}") {{')
        w(f'            pg_type : "{typ}";')
        w(f'            {extra}')
        w(f'            voltage_name : "{pg}";')
        w('        }')
    for pin in ("A", "B"):
        cr, cf = caps["rise"][pin], caps["fall"][pin]
        w(f'        pin ("{pin}") {{')
        w(f'            capacitance : {(cr + cf) / 2:.10f};')
        w('            direction : "input";')
        w(f'            fall_capacitance : {cf:.10f};')
        w(f'            max_transition : {SLEWS[-1]:.10f};')
        w('            related_ground_pin : "VGND";')
        w('            related_power_pin : "VPWR";')
        w(f'            rise_capacitance : {cr:.10f};')
        w('        }')
    w('        pin ("IQ") {')
    w('            direction : "internal";')
    w('            internal_node : "IQ";')
    w('            related_ground_pin : "VGND";')
    w('            related_power_pin : "VPWR";')
    w('        }')
    w('        pin ("Y") {')
    w('            direction : "output";')
    w('            function : "IQ";')
    w(f'            max_capacitance : {LOADS[-1]:.10f};')
    w(f'            max_transition : {SLEWS[-1]:.10f};')
    w('            power_down_function : "(!VPWR + VGND)";')
    w('            related_ground_pin : "VGND";')
    w('            related_power_pin : "VPWR";')
    for pin in ("A", "B"):
        arc = data["arcs"][pin]
        w('            timing () {')
        for kind in KINDS:
            L.append(_table(kind, arc[kind]).rstrip("\n"))
        w(f'                related_pin : "{pin}";')
        w('                timing_sense : "positive_unate";')
        w('                timing_type : "combinational";')
        w('            }')
    w('        }')
    w('        statetable ("A B", "IQ") {')
    w('            table : "L L : - : L, H H : - : H, L H : - : N, H L : - : N";')
    w('        }')
    w('    }')
    w('}')
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- reading

def arc_table(text, cell, related, kind, pin="Y"):
    """(index_1, index_2, values) of one table of pin's timing() from `related`,
    read from Liberty text written in the layout above or the kit's."""
    return libread.lut(libread.timing(libread.cell(text, cell), pin, related), kind)


def scale_table(text, cell, related, kind, factor, pin="Y"):
    """Copy of Liberty text with one arc table's values multiplied by factor
    (a planted fault: e.g. a delay halved). The table is the one arc_table reads."""
    cell_text = libread.cell(text, cell)
    blk = libread.timing(cell_text, pin, related)
    tb = libread.one(blk, kind)
    start = text.index(cell_text) + cell_text.index(blk) + blk.index(tb)
    v = re.search(r"values\s*\(([^)]*)\)", tb, re.S)
    a, b = start + v.start(1), start + v.end(1)
    new = re.sub(r"[-+]?\d+\.\d+(?:[eE][-+]?\d+)?",
                 lambda x: f"{float(x.group(0)) * factor:.7f}", text[a:b])
    return text[:a] + new + text[b:]


def lef_area(cell):
    """Area from cells/<cell>/<cell>.lef SIZE W BY H, if that LEF exists."""
    lef = cell_src(cell) / f"{cell}.lef"
    if not lef.exists():
        return None
    size = lef_sizes(lef.read_text()).get(cell)
    return size[0] * size[1] if size else None


@main_guard
def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist")
    ap.add_argument("cell")
    ap.add_argument("out")
    ap.add_argument("--area", type=float, help="um2 (default: SIZE of cells/CELL/CELL.lef)")
    a = ap.parse_args(argv)
    kit.kit_root()
    area = a.area if a.area is not None else lef_area(a.cell)
    if area is None:
        ap.error("no --area and no LEF with SIZE to read it from")
    folder = cell_build(a.cell) / "liberty"
    data = characterize(a.netlist, a.cell, folder)
    src = Path(a.netlist)
    try:
        src = src.resolve().relative_to(Path.cwd())
    except ValueError:
        src = src.name
    Path(a.out).parent.mkdir(parents=True, exist_ok=True)
    Path(a.out).write_text(write_liberty(data, a.cell, area, str(src)))
    i, j = MID
    for pin in ("A", "B"):
        arc = data["arcs"][pin]
        print(f"{pin}->Y  cell_rise[{i}][{j}]={arc['cell_rise'][i][j]*1e3:.1f} ps  "
              f"cell_fall[{i}][{j}]={arc['cell_fall'][i][j]*1e3:.1f} ps  "
              f"at smallest point: rise {arc['cell_rise'][0][0]*1e3:.1f} ps "
              f"fall {arc['cell_fall'][0][0]*1e3:.1f} ps")
    print("caps (pF):", {e: {p: round(v, 5) for p, v in c.items()} for e, c in data["cap"].items()})
    print("leakage (nW):", {k: round(v, 4) for k, v in data["leak"].items()})
    print("wrote", a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
