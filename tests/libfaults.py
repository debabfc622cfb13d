"""Planted faults in Liberty, made with the parser (views/libread.py) and written back
as liberty-parser writes Liberty: each takes the library group and changes it."""
from liberty.types import EscapedString

from views import libread


def edited(path, *faults):
    """The text of the Liberty file at path with each fault(lib) applied."""
    lib = libread.parse(open(path).read(), str(path))
    for f in faults:
        f(lib)
    return str(lib)


def write(tmp_path, name, path, *faults):
    p = tmp_path / f"{name.replace(' ', '_')}.lib"
    p.write_text(edited(path, *faults))
    return p


def swap_groups(group, a, b):
    """Rename every child group a to b and b to a (e.g. cell_rise and cell_fall)."""
    for g in group.groups:
        if g.group_name in (a, b):
            g.group_name = b if g.group_name == a else a


def set_text(group, name, value):
    """A quoted attribute, e.g. timing_sense."""
    group[name] = EscapedString(value)


def scale(group, kind, factor, add=0.0):
    """The `kind` table in group, values times factor plus add."""
    _, _, rows = libread.lut(group, kind)
    libread.set_values(group, kind, [[v * factor + add for v in r] for r in rows])


def drop(group, predicate):
    """Remove the child groups for which predicate(child) holds."""
    group.groups = [g for g in group.groups if not predicate(g)]
