"""Routed 4-stage C-element FIFO block: route, DRC (Magic + KLayout), LVS, and a planted fault.

The block is built once per session into a tmp folder (about 20 s), from the views that
the `signed_off` fixture rebuilt for ec_c2_1.
"""
import re

import pytest

from block import build


@pytest.fixture(scope="module")
def block(tmp_path_factory, signed_off):
    out = tmp_path_factory.mktemp("block")
    try:
        res = build.build(out)
    except build.ToolError as e:
        pytest.fail(f"block build failed: {e}")
    print("\n" + (out / "block_report.txt").read_text())
    return out, res


def test_routed_without_violations(block):
    _, r = block
    assert r["route_violations"] == 0


def test_taps_and_fill_in_every_row(block):
    _, r = block
    assert r["cells"]["rows_without_tap"] == []
    assert r["cells"]["rows_without_fill"] == []
    assert r["cells"]["logic"] == 8


def test_magic_drc_clean(block):
    _, r = block
    assert r["drc_magic"] == 0


def test_klayout_drc_clean(block):
    _, r = block
    assert r["drc_klayout"] == 0


def test_lvs_matches(block):
    _, r = block
    assert r["lvs_ok"], r["lvs"]


def swap_nets(verilog: str, inst_a: str, inst_b: str, pin: str) -> str:
    """Exchange the nets on `pin` of two instances (e.g. the A inputs of two inverters)."""
    def net_of(inst):
        body = re.search(r"\b%s\s*\((.*?)\);" % re.escape(inst), verilog, re.S).group(1)
        return re.search(r"\.%s\((\w+)\)" % pin, body).group(1)

    na, nb = net_of(inst_a), net_of(inst_b)
    assert na != nb

    def put(text, inst, net):
        m = re.search(r"\b%s\s*\((.*?)\);" % re.escape(inst), text, re.S)
        body = re.sub(r"\.%s\(\w+\)" % pin, f".{pin}({net})", m.group(1))
        return text[:m.start(1)] + body + text[m.end(1):]

    return put(put(verilog, inst_a, nb), inst_b, na)


def test_planted_fault_swapped_nets_fail_lvs(block):
    """The power-pin netlist with the inputs of inverters i_0 and i_1 swapped (stage 0
    would take its acknowledge from stage 2) must fail LVS against the same layout; the
    untouched copy must pass, so the failure comes from the swap alone. netgen only:
    about a second."""
    out, r = block
    ce = build.load_celement(r["config"])
    layout = out / f"{build.TOP}_extracted.spice"
    good = (out / f"{build.TOP}_pwr.v").read_text()
    bad = swap_nets(good, "i_0", "i_1", "A")
    assert bad != good
    (out / "fault_ok.v").write_text(good)
    (out / "fault_swap.v").write_text(bad)
    ok, why = build.lvs(out, layout, out / "fault_ok.v", ce, subdir="lvs_fault_ok")
    assert ok, why
    ok, why = build.lvs(out, layout, out / "fault_swap.v", ce, subdir="lvs_fault_swap")
    assert not ok, "LVS matched a netlist with two nets swapped"
