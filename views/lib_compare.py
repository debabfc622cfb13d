"""Compare a committed Liberty file with a freshly characterized one.

    python -m views.lib_compare COMMITTED.lib NEW.lib

The two files must have the same text once numbers are blanked out, and
each committed number must lie within 1% of the new one; delay, transition
and constraint (setup, hold) table entries may instead be within 0.5 ps (0.0005 ns).
"""
import re
import sys

NUM = re.compile(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?")
TABLES = re.compile(r"(cell_rise|cell_fall|rise_transition|fall_transition|"
                    r"rise_constraint|fall_constraint)\s*\(")
REL, ABS_NS = 0.01, 0.0005


def numbers(text):
    """[(value, is_delay_table_entry)] and the text with numbers blanked."""
    out = []
    in_table = in_values = False
    for line in text.splitlines():
        if TABLES.search(line):
            in_table = True
        if in_table and "values" in line:
            in_values = True
        out += [(float(v), in_values) for v in NUM.findall(line)]
        if in_values and ");" in line:
            in_table = in_values = False
    return out, NUM.sub("#", text)


def compare(committed, new):
    (a, ta), (b, tb) = numbers(committed), numbers(new)
    if ta != tb:
        return ["the files differ in more than numbers"]
    bad = []
    for (x, timed), (y, _) in zip(a, b):
        if abs(x - y) > REL * abs(y) and not (timed and abs(x - y) <= ABS_NS):
            bad.append(f"{x:g} vs {y:g}")
    return bad


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    bad = compare(open(argv[0]).read(), open(argv[1]).read())
    for b in bad[:10]:
        print("Liberty figure off:", b)
    print(f"{argv[0]}: {'within 1% / 0.5 ps' if not bad else f'{len(bad)} figures off'}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
