"""The cell description (cells/<cell>/<cell>.toml): reading, logic, derived arcs,
and a clear FILE:LINE error for every kind of bad input."""
import subprocess
import sys

import pytest

from common import description
from common.description import DescriptionError
from common.paths import REPO
from signoff.cell import Signoff, StageFailed

C2 = description.path_of("ec_c2_1")


def edited(tmp_path, old, new, src=C2):
    text = src.read_text()
    assert old in text, old
    p = tmp_path / src.name
    p.write_text(text.replace(old, new, 1))
    return p, text.replace(old, new, 1)


def test_c_element_arcs_both_edges():
    d = description.of_cell("ec_c2_1")
    assert d.kind == "state-holding" and d.rows == 1
    assert d.inputs == ["A", "B"] and d.outputs == ["Y"]
    arcs = {(a.pin, a.out): a for a in d.arcs()}
    assert set(arcs) == {("A", "Y"), ("B", "Y")}
    for a in arcs.values():
        assert list(a.edges) == ["rise", "fall"] and a.sense == "positive_unate"
    assert arcs[("A", "Y")].edges["rise"] == [((0, 1), (0,))]    # B=1, Y=0, then A rises
    assert d.supplies == {"power": "VPWR", "ground": "VGND", "nwell": "VPB", "pwell": "VNB"}


def test_asymmetric_c_element_b_acts_on_the_rise_only():
    d = description.of_cell("ec_c2a_1")
    arcs = {(a.pin, a.out): a for a in d.arcs()}
    assert list(arcs[("A", "Y")].edges) == ["rise", "fall"]
    assert list(arcs[("B", "Y")].edges) == ["rise"]
    # A falling drops Y whatever B is: two start states sensitize it
    assert arcs[("A", "Y")].edges["fall"] == [((1, 0), (1,)), ((1, 1), (1,))]
    assert [d.next(v, (y,)) for v in d.vectors() for y in (0, 1)] == \
        [(0,), (0,), (0,), (0,), (0,), (1,), (1,), (1,)]       # next Y = A & (B | Y)
    assert [v for v in d.vectors() if d.holding(v)] == [(1, 0)]


def test_combinational_function(tmp_path):
    p, _ = edited(tmp_path, 'kind = "state-holding"', 'kind = "combinational"')
    text = p.read_text()
    text = text[:text.index("[statetable]")] + '[function]\nY = "!(A & B)"\n'
    p.write_text(text)
    d = description.load(p, "ec_c2_1")
    assert [d.next(v, (None,)) for v in d.vectors()] == [(1,), (1,), (1,), (0,)]
    assert {a.sense for a in d.arcs()} == {"negative_unate"}
    for expr, want in (("A'+B'", [1, 1, 1, 0]), ("A B", [0, 0, 0, 1]), ("A^B", [0, 1, 1, 0]),
                       ("!A*(B|0)", [0, 1, 0, 0])):
        p.write_text(text.replace("!(A & B)", expr))
        d = description.load(p, "ec_c2_1")
        assert [d.next(v, (None,))[0] for v in d.vectors()] == want, expr


# (what is broken, old text, new text, expected words, line of the fault or None)
BROKEN = [
    ("not TOML", 'rows = 1 ', 'rows = = 1 ', "not TOML", 4),
    ("unknown kind", '"state-holding"', '"latchy"', "kind must be one of", 3),
    ("rows", "rows = 1", "rows = 3", "rows must be 1 or 2", 4),
    ("unknown role", 'A    = "input data"', 'A    = "input dat"', "pin A: expected", 8),
    ("supply kind", 'VNB  = "inout supply pwell"', 'VNB  = "inout supply"', "supply pin names", 14),
    ("two powers", 'VPB  = "inout supply nwell"', 'VPB  = "inout supply power"', "exactly one supply", 7),
    ("unknown key", "rows = 1", "rows = 1\nheight = 1", "unknown key 'height'", 5),
    ("table width", "H L : - : N", "H L : - : N N", "expected 2 inputs : 1 states : 1 next", 25),
    ("bad symbol", "H L : - : N", "H L : - : X", "next states L, H or N", 25),
    ("gap", "H L : - : N\n", "", "no statetable row for A=1 B=0 Y=0", 21),
    ("overlap", "H L : - : N", "H - : - : N", "rows at lines 23 and 25 both match", 25),
    ("state name", 'state  = "Y"', 'state  = "Q"', "must be the output pins", 20),
    ("kit_peer", '"sky130_fd_sc_hd__maj3_1"', '"maj3_1"', "kit_peer must name a sky130_fd_sc_hd cell", 5),
    ("no logic", "[statetable]", "[statetablex]", "unknown key", 18),
]


@pytest.mark.parametrize("what,old,new,words,line", BROKEN, ids=[b[0] for b in BROKEN])
def test_bad_description_names_file_and_line(tmp_path, what, old, new, words, line):
    p, _ = edited(tmp_path, old, new)
    with pytest.raises(DescriptionError) as e:
        description.load(p, "ec_c2_1")
    assert words in str(e.value)
    assert str(e.value).startswith(f"{p}:{line}:"), str(e.value)


def test_bad_description_stops_signoff_before_any_output(tmp_path):
    p, _ = edited(tmp_path, 'A    = "input data"', 'A    = "input dat"')
    out = tmp_path / "build"
    with pytest.raises(StageFailed, match=f"description: {p}:8:"):
        Signoff("ec_c2_1", desc=p, out=out)
    assert not out.exists()
    r = subprocess.run([sys.executable, "-m", "signoff.cell", "nocell"], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 1 and "nocell.toml:0: cannot read" in r.stderr
    assert "Traceback" not in r.stderr


def test_description_contradicting_the_stick_fails_at_compile(tmp_path):
    """A stick diagram whose input B is called C: the description has no pin C."""
    stick = REPO / "cells/ec_c2_1/ec_c2_1.stick"
    text = stick.read_text()
    assert "inputs A B\n" in text and "pin B 5,L3" in text
    bad = tmp_path / "ec_c2_1.stick"
    bad.write_text(text.replace("inputs A B\n", "inputs A C\n").replace("pin B 5,L3", "pin C 5,L3"))
    line = text.splitlines().index("inputs A B") + 1
    with pytest.raises(StageFailed, match=rf"{bad}:{line}: pin 'C' is not a signal pin of "
                                          rf"the description {C2}"):
        Signoff("ec_c2_1", stick=bad, out=tmp_path / "b").compile()
    assert not (tmp_path / "b" / "ec_c2_1.mag").exists()
    r = subprocess.run([sys.executable, "-m", "stick.compile", str(bad), str(tmp_path / "x.mag"),
                        str(C2)], cwd=REPO, capture_output=True, text=True)
    assert r.returncode == 1 and f"{bad}:{line}: pin 'C'" in r.stderr
    assert not (tmp_path / "x.mag").exists()


def test_description_contradicting_the_schematic_fails_at_lvs(tmp_path):
    """A description whose supply pin has another name than the schematic's port."""
    p, _ = edited(tmp_path, 'VNB  = "inout supply pwell"', 'VSUB = "inout supply pwell"')
    s = Signoff("ec_c2_1", desc=p, out=tmp_path / "b")
    with pytest.raises(StageFailed, match=f"not the pins .* description {p}"):
        s.lvs()


# ---------------------------------------------------------------- flip-flops

DFF = description.path_of("ec_dff_c2mos_1")


def test_flip_flop_steps_on_the_rising_clock_edge_only():
    d = description.of_cell("ec_dff_c2mos_1")
    assert d.kind == "flip-flop" and d.clock == "CLK" and d.outputs == ["Q"]
    assert d.ff == {"clocked_on": "CLK", "next_state": "D"}
    # (CLK, D): Q takes D of the vector before the rising edge, holds otherwise
    assert d.step((0, 1), (1, 1), (0,)) == (1,)
    assert d.step((0, 0), (1, 0), (1,)) == (0,)
    assert d.step((1, 1), (0, 1), (0,)) == (0,)         # falling edge: holds
    assert d.step((0, 0), (0, 1), (0,)) == (0,)         # D moves, clock low: holds
    assert d.step((1, 0), (1, 1), (0,)) == (0,)         # D moves, clock high: holds
    assert d.step(None, (1, 1), (None,)) == (None,)     # no vector before: no edge
    assert len(d.states()) == 8 and all(d.holding(v) for v in d.vectors())
    assert [d.dc_selects(v) for v in d.vectors()] == [True, True, False, False]


def test_flip_flop_arc_is_clock_to_q_both_edges():
    d = description.of_cell("ec_dff_c2mos_1")
    (arc,) = d.arcs()
    assert (arc.pin, arc.out, arc.timing_type, arc.sense) == ("CLK", "Q", "rising_edge", "non_unate")
    # clock low, D at the new value, Q at the old one, then the clock rises
    assert arc.edges == {"rise": [((0, 1), (0,))], "fall": [((0, 0), (1,))]}
    assert description.of_cell("ec_c2_1").arcs()[0].timing_type == "combinational"


def test_flip_flop_next_state_function(tmp_path):
    p, _ = edited(tmp_path, 'D    = "input data"', 'D    = "input data"\nE    = "input data"', DFF)
    p.write_text(p.read_text().replace('next_state = "D"', 'next_state = "D & !E"'))
    d = description.load(p, "ec_dff_c2mos_1")
    assert d.inputs == ["CLK", "D", "E"]
    assert [d.step(v, (1,) + v[1:], (None,))[0] for v in d.vectors() if v[0] == 0] == [0, 0, 1, 0]


# (what is broken, old text, new text, expected words, line of the fault)
BROKEN_FF = [
    ("no [ff]", "[ff]\nclocked_on", "[ffx]\nclocked_on", "unknown key 'ffx'", 20),
    ("[ff] missing", "[ff]\nclocked_on = \"CLK\"\nnext_state = \"D\"\n", "",
     "kind flip-flop takes an [ff] table", 5),
    ("unknown key in [ff]", 'next_state = "D"', 'next_state = "D"\nclear = "R"',
     "unknown key 'clear' in [ff]", 23),
    ("next_state missing", 'next_state = "D"', "", "[ff] needs 'next_state'", 20),
    ("clocked_on not an input", 'clocked_on = "CLK"', 'clocked_on = "Q"',
     "clocked_on 'Q' is not an input pin", 21),
    ("clocked_on unknown", 'clocked_on = "CLK"', 'clocked_on = "CK"',
     "clocked_on 'CK' is not an input pin", 21),
    ("clocked_on not a clock", 'clocked_on = "CLK"', 'clocked_on = "D"',
     "clocked_on D is an input of role data, not clock", 21),
    ("two clocks", 'D    = "input data"', 'D    = "input clock"',
     "pin D has role clock, but the flip-flop is clocked_on CLK", 11),
    ("next_state unknown pin", 'next_state = "D"', 'next_state = "D & E"',
     "next_state: E is not an input pin", 22),
    ("next_state names the clock", 'next_state = "D"', 'next_state = "D & CLK"',
     "next_state names the clock CLK", 22),
    ("next_state unreadable", 'next_state = "D"', 'next_state = "D &"', "next_state: unexpected", 22),
    ("[ff] with a [statetable]", 'next_state = "D"',
     'next_state = "D"\n[statetable]\ninputs = "CLK D"\nstate = "Q"\ntable = "- - : - : N"',
     "kind flip-flop takes an [ff] table, not a [statetable]", 23),
    ("[ff] with a [function]", 'next_state = "D"', 'next_state = "D"\n[function]\nQ = "D"',
     "kind flip-flop takes an [ff] table, not a [function]", 23),
    ("[ff] in another kind", 'kind = "flip-flop"', 'kind = "state-holding"',
     "an [ff] table belongs to kind flip-flop, not state-holding", 20),
    ("two outputs", 'Q    = "output data"', 'Q    = "output data"\nQN   = "output data"',
     "a flip-flop has one output for now, not ['Q', 'QN']", 9),
]


@pytest.mark.parametrize("what,old,new,words,line", BROKEN_FF, ids=[b[0] for b in BROKEN_FF])
def test_bad_flip_flop_description_names_file_and_line(tmp_path, what, old, new, words, line):
    p, _ = edited(tmp_path, old, new, DFF)
    with pytest.raises(DescriptionError) as e:
        description.load(p, "ec_dff_c2mos_1")
    assert words in str(e.value)
    assert str(e.value).startswith(f"{p}:{line}:"), str(e.value)


# ---------------------------------------------------------------- the clock's transition limit

PPC = description.path_of("ec_dff_ppc603_1")


def test_max_clock_transition_is_read_where_stated():
    """ec_dff_ppc603_1 states 0.5 ns (one local clock inverter: transparent around a
    slower edge); ec_dff_c2mos_1 states none and keeps the library's limit."""
    assert description.of_cell("ec_dff_ppc603_1").max_clock_transition == 0.5
    assert description.of_cell("ec_dff_c2mos_1").max_clock_transition is None


def test_the_descriptions_limit_is_the_liberty_writers():
    """The bound a description is held to is the library's max_transition (1.5 ns), and
    the smallest CLK transition the constraint tables' first (0.01 ns)."""
    from harness import constraints
    from views import liberty
    assert description.MAX_TRANSITION == liberty.MAX_TRANSITION == 1.5
    assert description.MIN_CLOCK_TRANSITION == constraints.SLEWS[0] == 0.01


def with_limit(tmp_path, value):
    """ec_dff_c2mos_1's description with `max_clock_transition = value` after next_state
    (line 23)."""
    return edited(tmp_path, 'next_state = "D"', f'next_state = "D"\nmax_clock_transition = {value}',
                  DFF)[0]


@pytest.mark.parametrize("value,want", [("0.5", 0.5), ("1.5", 1.5), ("1", 1.0), ("0.0201", 0.0201)])
def test_max_clock_transition_just_inside_passes(tmp_path, value, want):
    """At the library's limit (1.5 ns), just above twice the smallest slew (0.02 ns: the
    index 0.01, half of it, it ascends), an integer."""
    d = description.load(with_limit(tmp_path, value), "ec_dff_c2mos_1")
    assert d.max_clock_transition == want and isinstance(d.max_clock_transition, float)


ABOVE, AT_MOST = "must be above 0.02 ns", "must be at most the library's max_transition 1.5 ns"


@pytest.mark.parametrize("value,words", [
    ("1.5001", AT_MOST), ("1.51", AT_MOST), ("inf", AT_MOST),
    ("0.02", ABOVE), ("0.0199", ABOVE), ("0.01", ABOVE), ("0", ABOVE), ("-0.5", ABOVE),
    ("nan", "must be a number"), ('"0.5"', "must be a number"), ("true", "must be a number"),
    ("[0.5]", "must be a number"),
])
def test_bad_max_clock_transition_names_file_and_line(tmp_path, value, words):
    p = with_limit(tmp_path, value)
    with pytest.raises(DescriptionError) as e:
        description.load(p, "ec_dff_c2mos_1")
    assert words in str(e.value) and "max_clock_transition" in str(e.value)
    assert str(e.value).startswith(f"{p}:23:"), str(e.value)


def test_bad_max_clock_transition_in_the_cells_own_file(tmp_path):
    """ec_dff_ppc603_1's own line, raised past the library's limit, is named at its line."""
    lines = PPC.read_text().splitlines()
    line = lines.index("max_clock_transition = 0.5") + 1
    p, _ = edited(tmp_path, "max_clock_transition = 0.5", "max_clock_transition = 1.6", PPC)
    with pytest.raises(DescriptionError, match=rf"^{p}:{line}: max_clock_transition 1.6 ns"):
        description.load(p, "ec_dff_ppc603_1")


def test_max_clock_transition_belongs_in_ff(tmp_path):
    """At the top level it is an unknown key, named at its line."""
    p, _ = edited(tmp_path, "rows = 2", "rows = 2\nmax_clock_transition = 0.5", DFF)
    with pytest.raises(DescriptionError, match=rf"^{p}:7: unknown key 'max_clock_transition'"):
        description.load(p, "ec_dff_c2mos_1")
