"""How far each entry of a cell moved between two Liberty files, by entry type, against
the regeneration check's rule (views/lib_compare.py: within 1 %, or 0.5 ps for a delay,
transition or constraint table entry).

    python -m views.lib_moves COMMITTED.lib NEW.lib --cell CELL

Every number that lib_compare compares is paired (the same walk over the groups); each
is given its entry type (a table's kind, with the timing type of a constraint or width
table and whether a power table is an input pin's own or an arc's; an attribute's name)
and its use of the rule: |committed - new| over the most the rule allows it (1 % of
|new|, or 0.5 ps where that is larger for a timed entry). A use above 1 is an entry off.
Prints one row per entry type: the entries, the largest absolute and relative change,
the largest use of the rule and the entry where it lies. Exit 0 when every entry is
within, 1 when one is not, 2 when the files do not parse, the cell is missing or the
two files' groups differ (lib_compare names the difference).
"""
import argparse
import sys

from . import lib_compare, libread
from .lib_compare import ABS_NS, REL, TIMED


def allowed(new, timed):
    """The largest change the rule allows an entry of value new."""
    return max(REL * abs(new), ABS_NS if timed else 0.0)


def entry_type(path, group, name):
    """The type of a number: the table kind (group) with the timing type or power kind
    of the groups around it, or the attribute's name (path: the enclosing groups)."""
    tt = [libread.attr(g, "timing_type") for g in path if g.group_name == "timing"]
    if group.group_name in TIMED:
        kind = group.group_name
        if tt and tt[-1] in ("setup_rising", "hold_rising", "min_pulse_width"):
            kind = f"{tt[-1]} {kind}"
        return kind
    if group.group_name in ("rise_power", "fall_power"):
        related = [g for g in path if g.group_name == "internal_power"]
        own = not related or libread.attr(related[-1], "related_pin") is None
        return f"{group.group_name} ({'input pin' if own else 'arc'})"
    return f"{group.group_name} {name}" if group.group_name != "cell" else name


def pairs(a, b, path=()):
    """(entry type, where, committed, new) for every number lib_compare compares; raises
    ValueError where the groups differ in structure (lib_compare names how)."""
    out = []
    if a.group_name != b.group_name or libread.args(a) != libread.args(b) \
            or [x.name for x in a.attributes] != [x.name for x in b.attributes] \
            or len(a.groups) != len(b.groups):
        raise ValueError(f"{' / '.join(g.group_name for g in path + (a,))}: the groups differ")
    here = path + (a,)
    where = " / ".join(lib_compare._label(g) for g in here[1:])
    for x, y in zip(a.attributes, b.attributes):
        na, nb = lib_compare._numbers(x.value), lib_compare._numbers(y.value)
        if na is None or nb is None or len(na) != len(nb):
            continue
        timed = a.group_name in TIMED and x.name == "values"
        if x.name.startswith("index_") or (a.group_name in TIMED and not timed):
            continue
        kind = entry_type(path, a, x.name)
        out += [(kind, f"{where} {x.name}[{k}]".strip(), u, v, timed)
                for k, (u, v) in enumerate(zip(na, nb))]
    for ga, gb in zip(a.groups, b.groups):
        out += pairs(ga, gb, here)
    return out


def moves(committed, new, cell):
    """{entry type: {"n", "abs", "rel", "use", "where"}} of cell's entries (committed and
    new: parsed libraries)."""
    ca, cb = libread.cell(committed, cell), libread.cell(new, cell)
    table = {}
    for kind, where, u, v, timed in pairs(ca, cb):
        d = abs(u - v)
        lim = allowed(v, timed)
        use = d / lim if lim > 0 else (0.0 if d == 0 else float("inf"))
        row = table.setdefault(kind, {"n": 0, "abs": 0.0, "rel": 0.0, "use": 0.0, "where": ""})
        row["n"] += 1
        row["abs"] = max(row["abs"], d)
        row["rel"] = max(row["rel"], d / abs(v) if v else (0.0 if d == 0 else float("inf")))
        if use > row["use"] or not row["where"]:
            row["use"], row["where"] = use, f"{where}: {u:g} -> {v:g}"
    return table


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("committed")
    ap.add_argument("new")
    ap.add_argument("--cell", required=True)
    a = ap.parse_args(argv)
    try:
        table = moves(libread.load(a.committed), libread.load(a.new), a.cell)
    except (libread.LibertyError, ValueError) as e:
        print(f"lib_moves: {e}", file=sys.stderr)
        return 2
    print(f"| entry type | entries | largest change | largest relative | largest use of the rule | where |")
    print("|---|---|---|---|---|---|")
    for kind in sorted(table):
        r = table[kind]
        print(f"| {kind} | {r['n']} | {r['abs']:.4g} | {r['rel']:.3%} | {r['use']:.3f} | {r['where']} |")
    return 1 if any(r["use"] > 1 for r in table.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
