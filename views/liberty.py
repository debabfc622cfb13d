"""Liberty view of a cell at one corner, characterized with ngspice from its description.

    python3 -m views.liberty NETLIST CELL OUT.lib [--corner tt|ss|ff] [--area UM2] [--desc FILE]

The arcs come from the cell's description (common/description.py): an input
has an arc to an output where an edge of that input alone moves the output,
with the output edges it can cause and the timing sense that follows. Only the
tables of those edges are written (NLDM 5x5 over input transition x output
load: cell_rise/rise_transition, cell_fall/fall_transition).
For each arc edge the bench starts from an input vector that sets the outputs
(the one closest to the arc's start state), moves the side inputs to the start
state at T_SET, then ramps the related pin at T0. Where no vector sets the
outputs (a flip-flop), a .nodeset on the outputs selects the start state at DC
with the clock low (its output latch holds it there); a state with the clock
high is reached by raising the clock from such a start at T_SET. Where several
side states sensitize the same edge, each is simulated and the table keeps the
larger value at each point (the slower case, for a max-delay STA).

Bench: the related pin is an ideal linear ramp whose 20-80% time is the table's
input transition; each output drives a plain capacitor. Delay 50%-50%,
transition 20-80% (the kit's thresholds, slew_derate 1.0). Input capacitance is
the charge an input ramp (0.1 ns) draws in a state where the outputs hold,
divided by VDD. Leakage is the VPWR current at DC (op) in every stable state of
the description; a .nodeset on each output selects the held level. A state the
.nodeset cannot select (a flip-flop with the clock high: its state is in the
master latch) is reached from one it can along the same path as above, and its
leakage is read at the end of a transient long enough to end at DC
(spicebench.DC_END_S).
All points run in one ngspice session (models loaded once, alterparam/reset).

A state-holding cell's state is written as a Liberty statetable (internal
node IQ, output = IQ), the construct the kit uses for its clock-gate latches.
A flip-flop's as an ff group (IQ, IQN; output = IQ) with its clock pin marked
`clock : "true"` and rising_edge arcs, the form of the kit's dfxtp_1; its data
pin gets setup_rising and hold_rising tables from the harness's minimum-D-to-Q
method (harness/constraints.py, which a comment in the file's header states).
The library is named after the kit's corner (CELL__tt_025C_1v80) and operates
at the corner's supply and temperature.
"""
import argparse
import json
import os
import re
import sys
from pathlib import Path

from common import description, kit
from common.kit import main_guard
from common.lef import lef_sizes
from common.paths import cell_build, cell_src
from signoff import spicebench as sb
from harness import constraints
from harness.bench import full_ramp
from . import libread

SLEWS = (0.01, 0.05, 0.2, 0.6, 1.5)         # ns, 20-80% input transition
LOADS = (0.0005, 0.002, 0.008, 0.03, 0.1)    # pF
MID = (2, 2)                                 # the arc_check point
T_SET = 0.1    # ns: the side inputs move to the arc's start state
T0 = 2.0       # ns: the related input starts its ramp
CAP_SLEW = 0.1  # ns, for the pin capacitance ramps
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
CONSTRAINT_TEMPLATE = "vio_3_3"   # index_1 CLK slew, index_2 D slew (constraints.SLEWS)


def _closest(candidates, target):
    """The first candidate with the fewest bits different from target."""
    return min(candidates, key=lambda c: sum(a != b for a, b in zip(c, target)))


def dc_path(desc, vec, state):
    """Input vectors from the bench's DC start to vec with the outputs at `state`:
    [a vector that sets the outputs (the closest to vec), vec]; where none does,
    [vec] if the .nodeset selects the state there; else (a flip-flop, clock high)
    vec with the clock low and a next_state that keeps the state, the clock
    raised, then vec (one input moving at each step)."""
    forcing = desc.forcing(state)
    if forcing:
        return [_closest(forcing, vec), vec]
    if desc.dc_selects(vec):
        return [vec]
    low = desc.capturing(state)
    if not low:
        raise sb.BenchError(f"{desc.path}: no way to set the outputs to {state}")
    u = _closest(low, vec)
    path = [u, desc.clock_high(u), vec]
    return [v for i, v in enumerate(path) if i == 0 or v != path[i - 1]]


def cap_state(desc, pin, edge):
    """A stable state where an edge of pin leaves every output where it is, closest to
    all inputs and outputs at the pin's level before the edge."""
    i, pre = desc.inputs.index(pin), 0 if edge == "rise" else 1
    cands = [(v, s) for v, s in desc.states() if v[i] == pre
             and desc.step(v, v[:i] + (1 - pre,) + v[i + 1:], s) == s]
    if not cands:
        raise sb.BenchError(f"{desc.path}: no state where {pin} {edge}s and the outputs hold")
    n = len(desc.inputs) + len(desc.outputs)
    best = _closest([v + s for v, s in cands], (pre,) * n)
    return best[:len(desc.inputs)], best[len(desc.inputs):]


def levels(desc, pin, vec, state):
    """Per input: (level at t=0, after T_SET, after T0). vec holds pin before its edge."""
    path = dc_path(desc, vec, state)
    if len(path) > 2:
        raise sb.BenchError(f"{desc.path}: {vec} with outputs {state} takes more than one "
                            f"step from the DC start {path[0]}")
    init = path[0]
    i = desc.inputs.index(pin)
    return {p: (init[k], vec[k], (1 - vec[k]) if k == i else vec[k])
            for k, p in enumerate(desc.inputs)}


def leak_point(desc, key, vec, state):
    """Leakage at DC in one stable state: an op where the .nodeset selects the state,
    else a long transient along dc_path (see the docstring)."""
    if desc.dc_selects(vec):
        return dict(key=key, mode="leak", state=state,
                    levels={p: (b, b, b) for p, b in zip(desc.inputs, vec)})
    path = dc_path(desc, vec, state)
    return dict(key=key, mode="leak_tran", state=state,
                levels={p: (path[0][k], path[1][k], path[-1][k]) for k, p in enumerate(desc.inputs)})


def deck(netlist, desc, points, corner):
    """One session; points: list of dicts with key, mode ('arc', 'cap', 'leak' or
    'leak_tran') and, for arc and cap, pin, levels, slew, load, out and edges."""
    vdd = sb.CORNERS[corner][1]
    d = sb.header(corner, netlist, with_hd=False)
    names = [f"{p.lower()}{k}" for p in desc.inputs for k in range(3)]
    d += ".param " + " ".join(f"{n}=0" for n in names) + " trf=0.1n cl=1f " \
         + " ".join(f"n{o.lower()}=0" for o in desc.outputs) + "\n"
    for p in (x.lower() for x in desc.inputs):
        d += (f"V{p} {p} 0 pwl(0 {{{p}0*{vdd}}} {T_SET}n {{{p}0*{vdd}}} {T_SET + 0.02}n "
              f"{{{p}1*{vdd}}} {T0}n {{{p}1*{vdd}}} {{{T0}n+trf}} {{{p}2*{vdd}}})\n")
    sig = {p: p.lower() for p in desc.inputs + desc.outputs}
    d += sb.instance_line(netlist, desc.name, "DUT", sig) + "\n"
    for o in (x.lower() for x in desc.outputs):
        d += f"Cl{o} {o} 0 {{cl}}\n.nodeset v({o})={{n{o}}}\n"
    d += ".control\n"
    for pt in points:
        lv, state = pt["levels"], pt["state"]
        for p, (a, b, c) in lv.items():
            p = p.lower()
            d += f"alterparam {p}0={a}\nalterparam {p}1={b}\nalterparam {p}2={c}\n"
        trf = full_ramp(pt.get("slew", CAP_SLEW))
        d += f"alterparam trf={trf:.6g}n\nalterparam cl={pt.get('load', LOADS[0]):.6g}p\n"
        for o, b in zip(desc.outputs, state):
            d += f"alterparam n{o.lower()}={b * vdd}\n"
        d += f"reset\necho @@RUN {pt['key']}\n"
        if pt["mode"] == "leak_tran":
            d += (sb.dc_end_tran() + "let last = length(time) - 1\nlet ileak = i(vdd)[last]\n" + "".join(
                      f"let op_{o.lower()} = v({o.lower()})[last]\n" for o in desc.outputs))
            d += "print ileak " + " ".join(f"op_{o.lower()}" for o in desc.outputs) + "\n"
            continue
        if pt["mode"] == "leak":
            d += "op\nlet ileak = i(vdd)\n" + "".join(
                f"let op_{o.lower()} = v({o.lower()})\n" for o in desc.outputs)
            d += "print ileak " + " ".join(f"op_{o.lower()}" for o in desc.outputs) + "\n"
            continue
        tstop = T0 + trf + 3.0 + 250.0 * pt.get("load", LOADS[0])
        d += f"tran 1p {tstop:.4f}n 0 {max(2.0, min(20.0, trf * 1000 / 20)):.1f}p\n"
        r = pt["pin"].lower()
        if pt["mode"] == "arc":
            y, e_in, e_out = pt["out"].lower(), pt["in_edge"], pt["edge"]
            d += (f"meas tran dly trig v({r}) val={vdd / 2} {e_in}=1 "
                  f"targ v({y}) val={vdd / 2} {e_out}=1\n")
            lo, hi = 0.2 * vdd, 0.8 * vdd
            if e_out == "rise":
                d += f"meas tran tr trig v({y}) val={lo} rise=1 targ v({y}) val={hi} rise=1\n"
            else:
                d += f"meas tran tr trig v({y}) val={hi} fall=1 targ v({y}) val={lo} fall=1\n"
        else:
            d += f"meas tran q integ i(v{r}) from={T0 - 0.05}n to={T0 + trf + 0.5:.4f}n\n"
            for o in (x.lower() for x in desc.outputs):
                d += (f"meas tran max_{o} max v({o}) from={T_SET}n to={tstop:.4f}n\n"
                      f"meas tran min_{o} min v({o}) from={T_SET}n to={tstop:.4f}n\n")
    d += ".endc\n.end\n"
    return d


def simulate(netlist, desc, points, folder, corner):
    """Run points in one ngspice session; return {key: {measure: value}}."""
    log = sb.run_deck(folder, deck(netlist, desc, points, corner), name="char")
    res = sb.parse_blocks(log)
    bad = [(k, m) for k, v in res.items() for m, x in v.items() if x is None]
    missing = [p["key"] for p in points if p["key"] not in res]
    if bad or missing:
        raise sb.BenchError(f"measures failed in {folder}/char.log: {bad[:5]} missing {missing[:5]}")
    return res


def arc_points(desc, arc, edge, slew, load, tag):
    """One point per start state that sensitizes this arc edge."""
    i = desc.inputs.index(arc.pin)
    pts = []
    for c, (v, s) in enumerate(arc.edges[edge]):
        pts.append(dict(key=f"{tag}_{c}", mode="arc", pin=arc.pin, out=arc.out, edge=edge,
                        in_edge="rise" if v[i] == 0 else "fall", slew=slew, load=load,
                        levels=levels(desc, arc.pin, v, s), state=s))
    return pts


def worst(res, pts, measure):
    """The largest value of a measure over the start states of one point (in ns)."""
    return max(res[p["key"]][measure] for p in pts) * 1e9


def simulate_points(netlist, desc, wanted, folder, corner):
    """Re-simulate arc points in one session. wanted: [(pin, out, edge, slew, load)];
    returns {that tuple: (delay_ns, transition_ns)}, each the worst over the
    arc's start states."""
    arcs = {(a.pin, a.out): a for a in desc.arcs()}
    pts, by = [], {}
    for n, (pin, out, edge, slew, load) in enumerate(wanted):
        by[n] = arc_points(desc, arcs[(pin, out)], edge, slew, load, f"p{n}")
        pts += by[n]
    res = simulate(netlist, desc, pts, folder, corner)
    return {w: (worst(res, by[n], "dly"), worst(res, by[n], "tr")) for n, w in enumerate(wanted)}


def characterize(netlist, desc, folder, corner, constraints_too=True):
    """All tables, capacitances and leakage at one corner: a data dict for write_liberty.
    A flip-flop's setup and hold tables come from the harness's method, in a
    session of their own (harness/constraints.py; constraints_too=False leaves
    them out, for a test of the other entries)."""
    vdd = sb.CORNERS[corner][1]
    arcs = desc.arcs()
    pts, grid = [], {}
    for arc in arcs:
        for edge in arc.edges:
            for i, s in enumerate(SLEWS):
                for j, c in enumerate(LOADS):
                    tag = f"arc_{arc.pin}_{arc.out}_{edge}_{i}_{j}"
                    grid[tag] = arc_points(desc, arc, edge, s, c, tag)
                    pts += grid[tag]
    caps = {}
    for pin in desc.inputs:
        for edge in ("rise", "fall"):
            v, s = cap_state(desc, pin, edge)
            caps[(pin, edge)] = dict(key=f"cap_{pin}_{edge}", mode="cap", pin=pin, state=s,
                                     levels=levels(desc, pin, v, s))
            pts.append(caps[(pin, edge)])
    leaks = desc.states()
    for k, (v, s) in enumerate(leaks):
        pts.append(leak_point(desc, f"leak_{k}", v, s))
    res = simulate(netlist, desc, pts, folder, corner)
    data = {"corner": corner, "vdd": vdd, "arcs": {}, "cap": {"rise": {}, "fall": {}},
            "leak": {}}
    for arc in arcs:
        tab = {}
        for edge in arc.edges:
            for kind, m in ((f"cell_{edge}", "dly"), (f"{edge}_transition", "tr")):
                tab[kind] = [[worst(res, grid[f"arc_{arc.pin}_{arc.out}_{edge}_{i}_{j}"], m)
                              for j in range(len(LOADS))] for i in range(len(SLEWS))]
        data["arcs"][(arc.pin, arc.out)] = dict(tables=tab, sense=arc.sense, type=arc.timing_type)
    for (pin, edge), pt in caps.items():
        r = res[pt["key"]]
        for o in desc.outputs:
            if r[f"max_{o.lower()}"] - r[f"min_{o.lower()}"] > 0.5 * vdd:
                raise sb.BenchError(f"{pin} {edge} with {o} held: {o} moved ({r})")
        data["cap"][edge][pin] = abs(r["q"]) / vdd * 1e12  # pF
    for k, (v, s) in enumerate(leaks):
        r = res[f"leak_{k}"]
        for o, b in zip(desc.outputs, s):
            if abs(r[f"op_{o.lower()}"] - b * vdd) > 0.1 * vdd:
                raise sb.BenchError(f"leakage state {desc.when(v, s)}: DC {o}="
                                    f"{r[f'op_{o.lower()}']:.3f} V")
        data["leak"][desc.when(v, s)] = abs(r["ileak"]) * vdd * 1e9   # nW
    if desc.clock is not None and constraints_too:
        data["constraints"] = constraints.characterize(
            netlist, desc.name, corner, Path(folder) / "constraints", pins=ff_pins(desc))
    return data


def ff_pins(desc):
    """A flip-flop's clock, data and output pins, as the harness names them."""
    return {"CLK": desc.clock, "D": desc.data_pin, "Q": desc.outputs[0]}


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


def output_function(desc, out, nodes):
    """The Liberty function of an output: its statetable node, the ff's IQ, or its expression."""
    if desc.clock is not None:
        return "IQ"
    return nodes.get(out) or desc.expressions[out]


def internal_nodes(desc):
    """output -> the statetable's internal node (IQ, as the kit names it), if the cell holds."""
    if desc.table is None:
        return {}
    if len(desc.outputs) == 1:
        return {desc.outputs[0]: "IQ"}
    return {o: f"IQ_{o}" for o in desc.outputs}


def header_comment(data, desc, source):
    """What made the file; for a flip-flop, the rule behind its setup and hold."""
    L = [f"/* {desc.name}: generated by views/liberty.py from {source} at corner "
         f"{data['corner']}; do not edit."]
    c = data.get("constraints")
    if c:
        L += [f"   Setup and hold of {desc.data_pin} (harness/constraints.py): the minimum-"
              "D-to-Q method of Stojanovic & Oklobdzija (1999),",
              f"   CLK and {desc.data_pin} ideal ramps at the pins with the tables' 20-80 % "
              f"slews, Q into {c['q_load']}, offsets between 50 % points.",
              "   setup = the optimum setup, the D-to-CLK offset at the minimum D-to-Q, "
              "but no earlier than the 10 % Clk-to-Q push-out edge",
              "           (the CLK->Q tables hold only where Q is not pushed out past 10 %).",
              "   hold  = the 10 % Clk-to-Q push-out edge of the CLK-to-D offset (the end "
              "of the hold zone).",
              "   rise_constraint: D rising (before the clock for setup, just after it for "
              "hold); fall_constraint: D falling."]
    L[-1] += " */"
    return L


def constraint_tables(c, ind=16):
    """setup_rising and hold_rising timing groups of the data pin (Liberty text lines)."""
    sp = " " * ind
    L = []
    for kind in ("setup", "hold"):
        L.append(f"{sp[4:]}timing () {{")
        for edge in ("fall", "rise"):
            rows = (", \\\n" + sp + "       ").join(f'"{_row(r)}"' for r in c[kind][edge])
            L += [f'{sp}{edge}_constraint ("{CONSTRAINT_TEMPLATE}") {{',
                  f'{sp}    index_1("{_row(c["slews"])}");',
                  f'{sp}    index_2("{_row(c["slews"])}");',
                  f'{sp}    values({rows});',
                  f'{sp}}}']
        L += [f'{sp}related_pin : "{c["clock"]}";', f'{sp}timing_type : "{kind}_rising";',
              f"{sp[4:]}}}"]
    return L


def write_liberty(data, desc, area, source=""):
    cell = desc.name
    vdd = data["vdd"]
    corner = data["corner"]
    temp = sb.CORNERS[corner][2]
    cname = kit.LIB_CORNERS[corner]
    name = f"{cell}__{cname}"
    caps = data["cap"]
    leak = data["leak"]
    L = header_comment(data, desc, source)
    w = L.append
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
    w(f'    default_operating_conditions : "{cname}";')
    w(f'    operating_conditions ("{cname}") {{')
    w(f'        voltage : {vdd:.10f};')
    w('        process : 1.0000000000;')
    w(f'        temperature : {temp:.9f};')
    w('        tree_type : "balanced_tree";')
    w('    }')
    w(f'    nom_process : 1.0000000000;')
    w(f'    nom_temperature : {temp:.9f};')
    w(f'    nom_voltage : {vdd:.10f};')
    sup = desc.supplies          # power, ground, nwell, pwell -> pin name
    level = {sup["power"]: vdd, sup["nwell"]: vdd, sup["ground"]: 0.0, sup["pwell"]: 0.0}
    for net in sorted(level):
        w(f'    voltage_map("{net}", {level[net]:.10f});')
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
    if data.get("constraints"):
        w(f'    lu_table_template ("{CONSTRAINT_TEMPLATE}") {{')
        w('        variable_1 : "related_pin_transition";')
        w('        variable_2 : "constrained_pin_transition";')
        w('        index_1("1, 2, 3");')
        w('        index_2("1, 2, 3");')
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
    if desc.ff:
        w('        ff ("IQ","IQN") {')
        w(f'            clocked_on : "{desc.ff["clocked_on"]}";')
        w(f'            next_state : "{desc.ff["next_state"]}";')
        w('        }')
    pg_pins = {sup["ground"]: ("primary_ground", f'related_bias_pin : "{sup["pwell"]}";'),
               sup["pwell"]: ("pwell", 'physical_connection : "device_layer";'),
               sup["nwell"]: ("nwell", 'physical_connection : "device_layer";'),
               sup["power"]: ("primary_power", f'related_bias_pin : "{sup["nwell"]}";')}
    for pg in sorted(pg_pins):
        typ, extra = pg_pins[pg]
        w(f'        pg_pin ("{pg}") {{')
        w(f'            pg_type : "{typ}";')
        w(f'            {extra}')
        w(f'            voltage_name : "{pg}";')
        w('        }')
    related = (f'            related_ground_pin : "{sup["ground"]}";',
               f'            related_power_pin : "{sup["power"]}";')
    for pin in desc.inputs:
        cr, cf = caps["rise"][pin], caps["fall"][pin]
        w(f'        pin ("{pin}") {{')
        w(f'            capacitance : {(cr + cf) / 2:.10f};')
        if pin == desc.clock:
            w('            clock : "true";')
        w('            direction : "input";')
        w(f'            fall_capacitance : {cf:.10f};')
        w(f'            max_transition : {SLEWS[-1]:.10f};')
        L.extend(related)
        w(f'            rise_capacitance : {cr:.10f};')
        if data.get("constraints") and pin == desc.data_pin:
            L.extend(constraint_tables({**data["constraints"], "clock": desc.clock}))
        w('        }')
    nodes = internal_nodes(desc)
    for node in nodes.values():
        w(f'        pin ("{node}") {{')
        w('            direction : "internal";')
        w(f'            internal_node : "{node}";')
        L.extend(related)
        w('        }')
    for out in desc.outputs:
        w(f'        pin ("{out}") {{')
        w('            direction : "output";')
        w(f'            function : "{output_function(desc, out, nodes)}";')
        w(f'            max_capacitance : {LOADS[-1]:.10f};')
        w(f'            max_transition : {SLEWS[-1]:.10f};')
        w(f'            power_down_function : "(!{sup["power"]} + {sup["ground"]})";')
        L.extend(related)
        for (pin, o), arc in data["arcs"].items():
            if o != out:
                continue
            w('            timing () {')
            for kind in KINDS:
                if kind in arc["tables"]:
                    L.append(_table(kind, arc["tables"][kind]).rstrip("\n"))
            w(f'                related_pin : "{pin}";')
            w(f'                timing_sense : "{arc["sense"]}";')
            w(f'                timing_type : "{arc["type"]}";')
            w('            }')
        w('        }')
    if nodes:
        w(f'        statetable ("{" ".join(desc.table_inputs)}", "{" ".join(nodes.values())}") {{')
        w(f'            table : "{desc.statetable_text()}";')
        w('        }')
    w('    }')
    w('}')
    return "\n".join(L) + "\n"


# ---------------------------------------------------------------- reading

def arc_table(text, cell, related, kind, pin="Y"):
    """(index_1, index_2, values) of one table of pin's timing() from `related`,
    read from Liberty text written in the layout above or the kit's."""
    return libread.lut(libread.timing(libread.cell(text, cell), pin, related), kind)


def scale_table(text, cell, related, kind, factor, pin="Y", timing_type=None):
    """Copy of Liberty text with one table's values multiplied by factor (a planted
    fault: e.g. a delay halved). The table is the one arc_table reads, or that of
    pin's timing group of timing_type (e.g. setup_rising)."""
    cell_text = libread.cell(text, cell)
    blk = libread.timing(cell_text, pin, related, timing_type)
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
    ap.add_argument("--corner", default="tt", choices=sorted(sb.CORNERS))
    ap.add_argument("--area", type=float, help="um2 (default: SIZE of cells/CELL/CELL.lef)")
    ap.add_argument("--desc", help="the cell description (default cells/CELL/CELL.toml)")
    a = ap.parse_args(argv)
    kit.kit_root()
    desc = description.load_or_exit(a.cell, a.desc, "views.liberty")
    area = a.area if a.area is not None else lef_area(a.cell)
    if area is None:
        ap.error("no --area and no LEF with SIZE to read it from")
    folder = cell_build(a.cell) / f"liberty_{a.corner}"
    data = characterize(a.netlist, desc, folder, a.corner)
    # the file name only: the committed view must not depend on where the build folder is
    src = Path(a.netlist).name
    dest = Path(a.out)
    dest.parent.mkdir(parents=True, exist_ok=True)
    tmp = dest.with_name(dest.name + ".tmp")     # all or nothing
    tmp.write_text(write_liberty(data, desc, area, str(src)))
    os.replace(tmp, dest)
    i, j = MID
    for (pin, out), arc in data["arcs"].items():
        tab = arc["tables"]
        print(f"{pin}->{out} ({arc['sense']}) " + "  ".join(
            f"{k}[{i}][{j}]={tab[k][i][j] * 1e3:.1f} ps (smallest point {tab[k][0][0] * 1e3:.1f} ps)"
            for k in ("cell_rise", "cell_fall") if k in tab))
    print("caps (pF):", {e: {p: round(v, 5) for p, v in c.items()} for e, c in data["cap"].items()})
    print("leakage (nW):", {k: round(v, 4) for k, v in data["leak"].items()})
    c = data.get("constraints")
    if c:   # its sweeps and run time, for the record and bench/bench.py
        (folder / "constraints.json").write_text(json.dumps(c, indent=1) + "\n")
        for kind in ("setup", "hold"):
            for edge in ("rise", "fall"):
                print(f"{kind} {edge} (ps; rows CLK slew, columns D slew {c['slews']}): "
                      + " | ".join(" ".join(f"{v * 1e3:.1f}" for v in row) for row in c[kind][edge]))
        print(f"constraints: {c['transients']} transients, {c['seconds']:.0f} s")
    print("wrote", a.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
