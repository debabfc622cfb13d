"""What the recipe's checks and the block sign-off read of a routed DEF: its rows, the
met1 followpin rails, where each double-height instance sits, instances by kind, and
the router's violation report."""
import re
from pathlib import Path

from common.run import ToolError

ROW_H = 2.72
TAP_CELL = "sky130_fd_sc_hd__tapvpwrvgnd_1"
FILL_CELLS = ["sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__fill_2",
              "sky130_fd_sc_hd__fill_4", "sky130_fd_sc_hd__fill_8"]
KIT_INVERTER = "sky130_fd_sc_hd__inv_"   # the kit's inverters, every drive
ROUTE_RECORD = ("violation type:", "srcs:", "bbox")


def def_rows(text: str) -> list:
    """ROW lines of a DEF: dicts of name, site, x, y (dbu), orient, count, step."""
    return [dict(name=m[0], site=m[1], x=int(m[2]), y=int(m[3]), orient=m[4], count=int(m[5]),
                 step=int(m[6]))
            for m in re.findall(r"^ROW\s+(\S+)\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(\S+)\s+DO\s+(\d+)"
                                r"\s+BY\s+\d+\s+STEP\s+(\d+)", text, re.M)]


def followpins(text: str) -> dict:
    """{net: [(x0, x1, y)]}: the met1 followpin rails of each special net, in dbu."""
    spec = text[text.index("\nSPECIALNETS"):text.index("END SPECIALNETS")]
    rails = {}
    for net in re.split(r"\n\s+- ", spec)[1:]:
        name = net.split()[0]
        rails[name] = [(min(int(a), int(c)), max(int(a), int(c)), int(b))
                       for a, b, c, _ in re.findall(
                           r"met1 \d+ \+ SHAPE FOLLOWPIN \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)",
                           net)]
    return rails


def double_height_placement(def_path: Path, masters, ground="VGND", power="VPWR",
                            site="unithd") -> list:
    """Where each instance of a double-height cell (masters) sits in the routed DEF, and
    whether that is right: on a row at its y whose site is not `site` (the single rows'
    site), on a site of that row, in N or FS (the cell's VGND rails then lie on the row's outer
    edges), and the PDN's met1 rails under it are the ground net at its bottom and top
    edges and the power net in its middle (ORFS's sky130hd names them VSS and VDD)."""
    text = def_path.read_text()
    units = re.search(r"UNITS DISTANCE MICRONS (\d+)", text)
    if not units or "\nSPECIALNETS" not in text or "END COMPONENTS" not in text:
        raise ToolError(f"{def_path}: no UNITS, SPECIALNETS or COMPONENTS")
    units = int(units.group(1))
    rows = def_rows(text)
    rails = followpins(text)
    comp = text[text.index("COMPONENTS"):text.index("END COMPONENTS")]
    h = round(2 * ROW_H * units)   # double height

    def rail(net, x, y):
        return any(x0 <= x < x1 and y_ == y for x0, x1, y_ in rails.get(net, []))

    found = []
    for inst, master, x, y, orient in re.findall(
            r"^\s*-\s+(\S+)\s+(\S+)[^;]*?\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+(\S+)", comp, re.M):
        if master not in masters:
            continue
        x, y = int(x), int(y)
        row = next((r for r in rows if r["y"] == y and r["site"] != site
                    and r["x"] <= x < r["x"] + r["count"] * r["step"]
                    and (x - r["x"]) % r["step"] == 0), None)
        rails_ok = rail(ground, x, y) and rail(ground, x, y + h) and rail(power, x, y + h // 2)
        found.append(dict(inst=inst, master=master, x_um=x / units, y_um=y / units,
                          orient=orient, row=row["name"] if row else None,
                          site=row["site"] if row else None, rails_ok=rails_ok,
                          ok=bool(row) and orient in ("N", "FS") and rails_ok))
    return found


def cell_counts(def_path: Path) -> dict:
    """Instances by kind (logic: all but kit tap and fill cells; inverter: the kit's
    inverters, among the logic), and the census of the unithd rows: each row's count of
    kit taps, fill cells and inverters (census), and the rows (by name) lacking each
    (rows_without_tap, _fill, _inverter), from the routed DEF. An instance counts in the
    row its origin lies in. A DEF without COMPONENTS, or with a component line that does
    not parse (fewer placed components read than COMPONENTS declares), is a ToolError."""
    text = def_path.read_text()
    m = re.search(r"^COMPONENTS\s+(\d+)\s*;(.*?)^END COMPONENTS", text, re.M | re.S)
    if not m:
        raise ToolError(f"{def_path}: no COMPONENTS section")
    comps = re.findall(r"^\s*-\s+\S+\s+(\S+)[^;]*?\(\s*(-?\d+)\s+(-?\d+)\s*\)",
                       m.group(2), re.M)
    if len(comps) != int(m.group(1)):
        raise ToolError(f"{def_path}: COMPONENTS {m.group(1)}, but {len(comps)} placed "
                        f"components read")
    rows = [r for r in def_rows(text) if r["site"] == "unithd"]   # taps and fill go here
    kinds = {"tap": 0, "fill": 0, "logic": 0, "inverter": 0, "total": 0}
    census = {r["name"]: {"tap": 0, "fill": 0, "inverter": 0} for r in rows}
    for master, x, y in comps:
        kind = "tap" if master == TAP_CELL else "fill" if master in FILL_CELLS else "logic"
        row_kind = "inverter" if master.startswith(KIT_INVERTER) else kind
        kinds[kind] += 1
        kinds["inverter"] += row_kind == "inverter"
        kinds["total"] += 1
        for r in rows:
            if r["y"] == int(y) and r["x"] <= int(x) < r["x"] + r["count"] * r["step"] \
                    and row_kind in census[r["name"]]:
                census[r["name"]][row_kind] += 1
    kinds["rows"] = len(rows)
    kinds["census"] = census
    for kind in ("tap", "fill", "inverter"):
        kinds[f"rows_without_{kind}"] = [r["name"] for r in rows if not census[r["name"]][kind]]
    return kinds


def placement_line(p: dict) -> str:
    return (f"{p['inst']} ({p['master']}) at ({p['x_um']:.3f}, {p['y_um']:.3f}) um {p['orient']}, "
            f"row {p['row']} ({p['site']}), rails VGND/VPWR/VGND {'yes' if p['rails_ok'] else 'NO'}"
            f": {'ok' if p['ok'] else 'WRONG'}")


def route_violations(rpt: Path, drvs: int) -> int:
    """Violations detailed_route left: the larger of its own count (drvs, the last count
    of its log: orfs/check.py, router_count) and the records of its report rpt (one
    "violation type:" line each). A missing report, or a line of it that belongs to no
    record, is a ToolError: an empty report is read as zero only when the file is there."""
    if not rpt.is_file():
        raise ToolError(f"detailed_route wrote no report {rpt}")
    records = 0
    for n, line in enumerate(rpt.read_text().splitlines(), 1):
        s = line.strip()
        if not s:
            continue
        if not s.startswith(ROUTE_RECORD):
            raise ToolError(f"{rpt}:{n}: unparsed line '{s}'")
        records += s.startswith("violation type:")
    return max(records, drvs)
