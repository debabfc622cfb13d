"""Read Liberty text: groups, tables, attributes, and table interpolation.

Enough of Liberty for our own files and the kit's: a group is `name (args) { ... }`.
"""
import bisect
import re

from common.kit import LIB_CORNERS


def group(text, brace):
    """Text of the {...} group whose opening brace is at index brace."""
    depth = 0
    for i in range(brace, len(text)):
        if text[i] == "{":
            depth += 1
        elif text[i] == "}":
            depth -= 1
            if depth == 0:
                return text[brace:i + 1]
    raise ValueError("unbalanced braces")


def groups(text, name, arg=None):
    """Every `name (arg) { ... }` group directly or deeper in text (arg None: any)."""
    a = r'[^)]*' if arg is None else r'\s*"?%s"?\s*' % re.escape(arg)
    for m in re.finditer(r"\b%s\s*\(%s\)\s*\{" % (re.escape(name), a), text):
        yield group(text, m.end() - 1)


def one(text, name, arg=None, where=""):
    for g in groups(text, name, arg):
        return g
    raise ValueError(f"no {name} ({arg or ''}) group{where}")


def cell(text, name):
    return one(text, "cell", name, f" for cell {name}")


def attr(text, name):
    """A simple attribute `name : value;` (quotes removed), or None."""
    m = re.search(r"\b%s\s*:\s*\"?([^\";]*)\"?\s*;" % re.escape(name), text)
    return m.group(1).strip() if m else None


def timing(cell_text, pin, related, timing_type=None):
    """The timing() group of pin related to `related` (of that timing_type)."""
    for g in groups(one(cell_text, "pin", pin), "timing"):
        if attr(g, "related_pin") != related:
            continue
        if timing_type and attr(g, "timing_type") != timing_type:
            continue
        return g
    raise ValueError(f"no timing of pin {pin} related to {related} ({timing_type or 'any'})")


def _nums(s):
    return [float(x) for x in re.findall(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?", s)]


def lut(text, kind):
    """(index_1, index_2 or None, values) of the first `kind (...) {...}` table in text;
    values is a list of rows (one row for a 1-D table)."""
    tb = one(text, kind)
    i1 = _nums(re.search(r"index_1\s*\(([^)]*)\)", tb).group(1))
    m2 = re.search(r"index_2\s*\(([^)]*)\)", tb)
    i2 = _nums(m2.group(1)) if m2 else None
    v = _nums(re.search(r"values\s*\(([^)]*)\)", tb, re.S).group(1).replace("\\", " "))
    if i2 is None:
        return i1, None, [v]
    return i1, i2, [v[r * len(i2):(r + 1) * len(i2)] for r in range(len(i1))]


def _bracket(index, x):
    """(i, f): x lies at fraction f between index[i] and index[i+1] (extrapolated at the ends)."""
    i = min(max(bisect.bisect_right(index, x) - 1, 0), len(index) - 2)
    return i, (x - index[i]) / (index[i + 1] - index[i])


def interp(i1, i2, values, x1, x2=None):
    """Linear (1-D) or bilinear (2-D) interpolation of a table at (x1, x2)."""
    i, f = _bracket(i1, x1)
    if i2 is None:
        row = values[0]
        return row[i] + f * (row[i + 1] - row[i])
    j, g = _bracket(i2, x2)
    v = values
    return ((1 - f) * (1 - g) * v[i][j] + f * (1 - g) * v[i + 1][j]
            + (1 - f) * g * v[i][j + 1] + f * g * v[i + 1][j + 1])


def corner(text):
    """The bench corner (tt, ss, ff) a Liberty file was made at, from its
    default_operating_conditions (the kit's corner name)."""
    name = attr(text, "default_operating_conditions")
    for c, n in LIB_CORNERS.items():
        if n == name:
            return c
    raise ValueError(f"default_operating_conditions {name!r} is none of the kit's corners "
                     f"{sorted(LIB_CORNERS.values())}")
