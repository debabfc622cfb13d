"""The fixed list of points at which the cross stage's benches (signoff/crosscheck.py,
signoff/ff_check.py, signoff/mpw_check.py) check a Liberty table, the same on every cell.

On each axis of a table: its first index value, its last within the pin's limit (an
input's max_transition, an output's max_capacitance: past it a timer flags the use), and
its middle one. A 2-D table at its four corners and its middle (POINTS), a 1-D table at
its two ends and its middle (AXIS); a scalar (a pin's capacitance, a state's leakage) is
its own point. Every point is an entry of the table, never a value between entries. An
entry off the list is held by the liberty stage's comparison of the committed file with
the one regenerated from the cell (views/lib_compare.py: within 1 % or 0.5 ps).
"""

AXIS = ("first", "middle", "last")
POINTS = (("first", "first"), ("first", "last"), ("last", "first"), ("last", "last"),
          ("middle", "middle"))
LIMIT_EPS = 1e-6    # the writer's index and limits agree to its 7 decimals


def axis_point(index, limit, which):
    """An axis's value at a point: `first` its first value; `last` its last value within
    the limit (None: no limit; the first where none is); `middle` its middle value
    (len // 2) where that is below the last, else the middle of the values below it."""
    inside = [x for x in index if limit is None or x <= limit + LIMIT_EPS] or [index[0]]
    last = inside[-1]
    if which == "first":
        return index[0]
    if which == "last":
        return last
    mid = index[len(index) // 2]
    below = [x for x in index if x < last] or [index[0]]
    return mid if mid < last else below[len(below) // 2]


def table_points(i1, i2, limit1, limit2, points=POINTS):
    """[(point, (k1, k2))] of a 2-D table: each point of `points` with its indexes into
    index_1 and index_2 (two points at one entry appear once, the first named)."""
    out, seen = [], set()
    for p in points:
        k = (i1.index(axis_point(i1, limit1, p[0])), i2.index(axis_point(i2, limit2, p[1])))
        if k not in seen:
            seen.add(k)
            out.append((p, k))
    return out
