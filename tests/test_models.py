"""The kit's models as every deck of the project loads them: the lines of the combined
library's section of the corner (common/kit.py spice_section), not its `.lib FILE SECTION`
line, for which ngspice reads the files of every section (`ngspice -b` of a deck of one
nfet and the tt models: 5.5 s of user CPU with the .lib line, 0.23 s with the section's
lines, on this machine at commit 69535ab). The
lines are the section's own; a section missing, unterminated or holding another
statement names the file and line; and the lines give the operating point of the .lib
line to the last digit printed at tt, ss and ff."""
import pytest

from common import kit
from signoff import spicebench as sb


def test_section_lines_are_the_lib_sections_own(tmp_path, monkeypatch):
    lib = tmp_path / "sky130.lib.spice"
    lib.write_text("* models\n.lib tt\n.param a=1\n* a comment\n.include \"x/y.spice\"\n"
                   ".endl tt\n.lib ss\n.param a=2\n.endl ss\n")
    monkeypatch.setattr(kit, "spice_lib", lambda: lib)
    lines = kit.spice_section("tt").splitlines()
    assert lines[1:] == [".param a=1", f".include {tmp_path / 'x/y.spice'}"]
    assert kit.spice_section("ss").splitlines()[1:] == [".param a=2"]


@pytest.mark.parametrize("text,words", [
    ("* models\n.lib ss\n.endl ss\n", ":1: no section '.lib tt'"),
    ("* models\n.lib tt\n.param a=1\n", ":2: section '.lib tt' has no .endl"),
    (".lib tt\n.model n nmos\n.endl tt\n", ":2: '.model n nmos' in section tt")])
def test_section_missing_or_unread_fails_naming_the_line(tmp_path, monkeypatch, text, words):
    lib = tmp_path / "sky130.lib.spice"
    lib.write_text(text)
    monkeypatch.setattr(kit, "spice_lib", lambda: lib)
    with pytest.raises(kit.NoKit, match=words):
        kit.spice_section("tt")


def op_deck(models):
    return (f"* models\n{models}\n.temp 25\nVd d 0 1.8\nVg g 0 0.9\n"
            "Xn d g 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "Xp 0 g d d sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
            ".control\nop\nprint i(vd)\n.endc\n.end\n")


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_section_lines_give_the_operating_point_of_the_lib_line(tmp_path, corner):
    text = kit.spice_section(corner)
    assert all(line.startswith((".param ", ".include /", "* ")) for line in text.splitlines())
    got = [sb.run_deck(tmp_path / k, op_deck(m), "op") for k, m in
           (("lib", f".lib {kit.spice_lib()} {corner}"), ("includes", text))]
    cur = [[x for x in g.splitlines() if x.strip().startswith("i(vd)")] for g in got]
    assert cur[0] and cur[0] == cur[1], cur


def test_every_bench_header_loads_the_section_lines():
    head = sb.header("ss", kit.spice_lib(), with_hd=False)
    assert ".lib " not in head.replace("`.lib", "")
    assert kit.spice_section(sb.CORNERS["ss"][0]).rstrip("\n") in head
