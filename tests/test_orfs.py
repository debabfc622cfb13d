"""The library in OpenROAD-flow-scripts through its recipe (orfs/ectype_ring.mk).

Three flows run to 6_final.gds through $FLOW_HOME/Makefile (sky130hd), each in its own
work folder under EC_BUILD/orfs/, with the views that this session's sign-off of every
cell left (conftest.signoff_of):
  - ec_cells, the test design of every cell (orfs/designs/ec_cells), and the recipe's
    checks with both KLayout decks;
  - ORFS's own gcd, its config.mk copied with the one include line added, and the
    recipe's checks without the decks (make orfs-gcd runs them on gcd);
  - the planted fault: ec_cells with the PDN hooks taken out of a copy of the recipe by
    tests/patches/orfs_recipe_no_pdn_hooks.patch; LVS and the rail check must fail.
Shorter runs (synthesis or floorplan only) check the user's own PDN hooks and
EC_FLIPFLOPS = 0, and the recipe's stop without GDS. The checks' readers are tried on
missing and garbled input, and their verdicts just past and just inside each limit.
"""
import json
import os
import re
import shutil
import subprocess

import pytest

import background
import conftest
from orfs.defread import double_height_placement
from common.paths import BUILD, REPO
from common.run import ToolError
from orfs import check, gcd_report, run
from orfs.lvs import ec_lvs
from test_lvs import lone_device, tolerance, with_param

RECIPE = REPO / "orfs" / "ectype_ring.mk"
CELLS_CFG = REPO / "orfs" / "designs" / "ec_cells" / "config.mk"
PATCH = REPO / "tests" / "patches" / "orfs_recipe_no_pdn_hooks.patch"
GCD_REPORT = REPO / "reports" / "orfs_gcd.json"
WORK = BUILD / "orfs"
NFET = "sky130_fd_pr__special_nfet_01v8"
CELLS_RESULTS = run.flow_dir(WORK / "ec_cells", "results", "ec_cells")


@pytest.fixture(scope="module")
def views():
    """Every cell signed off in this session: its GDS and reference SPICE under BUILD."""
    for cell in conftest.LIBRARY:
        conftest.signoff_of(cell)


def flow_and_check(design, work, decks=False, config=None, env_extra=None):
    try:
        f = run.flow(design, work, config=config, env_extra=env_extra)
        r = run.ec_check(design, work, f["config"], decks, env_extra=env_extra)
    except ToolError as e:
        pytest.fail(f"{design}: {e}")
    print(f"\n{design}: flow {f['seconds']} s\n"
          + (run.reports_dir(work, design) / "ec_check.txt").read_text())
    return r


# each flow reads every cell's GDS and reference SPICE (their sign-offs' lvs stage): it
# runs in the background as soon as those exist (tests/background.py); its tests wait for
# the sign-offs too (views)
FLOW_NEEDS = [(c, "lvs") for c in conftest.LIBRARY]


@background.fixture(needs=FLOW_NEEDS)
def cells_flow(folder):
    return flow_and_check("ec_cells", WORK / "ec_cells", decks=True)


@pytest.fixture(scope="module")
def cells_run(views, cells_flow):
    return cells_flow


@background.fixture(needs=FLOW_NEEDS)
def gcd_flow(folder):
    return flow_and_check("gcd", WORK / "gcd")


@pytest.fixture(scope="module")
def gcd_run(views, gcd_flow):
    return gcd_flow


@pytest.fixture(scope="module")
def no_hooks_run(views, no_hooks_flow):
    return no_hooks_flow


@background.fixture(needs=FLOW_NEEDS)
def no_hooks_flow(folder):
    """Deliberate test bug: ec_cells through a copy of the recipe with its PDN hooks taken
    out (the patch); EC_HOME points the copy at the library. ORFS's own final report
    may stop the first `make finish` on the supplies' connectivity (PSM-0069); a second
    one writes the GDS all the same (KIT-NOTES), and the recipe's checks run on that.
    Returns the checks' report and the first make's error (None if it passed)."""
    root = WORK / "no_hooks_recipe"
    if root.exists():
        shutil.rmtree(root)
    shutil.copytree(REPO / "orfs", root / "orfs", ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=root, capture_output=True,
                       text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    config, work = root / CELLS_CFG.relative_to(REPO), WORK / "no_hooks"
    env = {"EC_HOME": str(REPO)}
    first = None
    try:
        run.flow("ec_cells", work, config=config, env_extra=env)
    except ToolError as e:
        first = str(e)
        run.make(config, work, "finish", log="flow_again.log", env_extra=env)
    r = run.ec_check("ec_cells", work, config, env_extra=env)
    print(f"\nec_cells without the PDN hooks: first make {first or 'passed'}\n"
          + (run.reports_dir(work, "ec_cells") / "ec_check.txt").read_text())
    return r, first


# ---------------------------------------------------------------- the test design

def test_ec_cells_passes_every_check(cells_run):
    assert cells_run["pass"], cells_run["failures"]


def test_ec_cells_uses_every_cell_of_the_library(cells_run):
    text = (CELLS_RESULTS / "6_final.def").read_text()
    for cell in conftest.LIBRARY:
        assert re.search(rf"^\s*-\s+\S+\s+{cell}\b", text, re.M), f"no {cell} in the DEF"
    assert re.search(r"^\s*-\s+\S+\s+sky130_fd_sc_hd__inv_1\b", text, re.M)


def test_ec_cells_router_power_grid_and_rails(cells_run):
    r = cells_run
    assert r["route_violations"] == 0
    assert r["supply"] == {"VDD": "POWER", "VSS": "GROUND"}
    assert r["pgrid"] == {"VDD": "ok", "VSS": "ok"}
    # six flip-flops (four drawn, two mapped by synthesis) and the mutex
    assert len(r["multi_row"]) == 7 and all(p["ok"] for p in r["multi_row"]), r["multi_row"]


def test_ec_cells_every_flip_flop_d_pin_is_timed(cells_run):
    t = cells_run["timing"]
    # two ec_dff_c2mos_1 and two ec_dff_ppc603_1 drawn; synthesis maps the two `always`
    # bits to ec_dff_c2mos_1 (the two are of one area; Yosys took ec_dff_c2mos_1 when run)
    assert t["flipflops"] == {"ec_dff_c2mos_1": 4, "ec_dff_ppc603_1": 2}
    assert t["registers"] == t["timed"] == 6 and t["untimed"] == []


def test_ec_cells_lvs_and_the_drc_decks(cells_run):
    assert cells_run["lvs_ok"] and cells_run["lvs"] == "circuits match uniquely"
    assert cells_run["decks"] == {"sky130A.lydrc": 0, "sky130A_mr.drc": 0, "Magic drc(full)": 0}


def test_synthesis_maps_plain_registers_to_the_library(cells_run):
    v = (CELLS_RESULTS / "1_2_yosys.v").read_text()
    assert len(re.findall(r"^\s*ec_dff_c2mos_1\s", v, re.M)) == 4
    assert len(re.findall(r"^\s*ec_dff_ppc603_1\s", v, re.M)) == 2
    assert not re.search(r"sky130_fd_sc_hd__\w*df", v)


def test_ec_lvs_target_prints_the_verdict(cells_run):
    p = subprocess.run(["make", "-f", str(run.flow_home() / "Makefile"),
                        f"DESIGN_CONFIG={CELLS_CFG}", f"WORK_HOME={WORK / 'ec_cells'}",
                        "ec-lvs"], capture_output=True, text=True,
                       env=dict(os.environ, EC_BUILD=str(BUILD)))
    assert p.returncode == 0, p.stdout + p.stderr
    assert "ec-lvs: PASS: circuits match uniquely" in p.stdout


@pytest.mark.parametrize("k,passes", [(1.05, False), (0.95, True)],
                         ids=["past the tolerance", "inside it"])
def test_lvs_sees_a_cell_width_just_past_the_tolerance(cells_run, tmp_path, k, passes):
    """Deliberate test bug: one nfet of ec_c2_1's reference SPICE widened by k times the
    kit setup's W tolerance; the block's LVS must fail past it and pass inside."""
    spices = [str(BUILD / c / "ref.spice") for c in conftest.LIBRARY]
    text = (BUILD / "ec_c2_1" / "ref.spice").read_text()
    name, _, _, params = lone_device(text, NFET)
    w = float(params["w"]) * (1 + k * tolerance(NFET, "w"))
    bad = tmp_path / "ec_c2_1.ref.spice"
    bad.write_text(with_param(text, name, "w", f"{w:.6g}"))
    spices[spices.index(str(BUILD / "ec_c2_1" / "ref.spice"))] = str(bad)
    results = CELLS_RESULTS
    ok, why = ec_lvs(results, tmp_path / "lvs", "ec_cells", lefs_of(WORK / "ec_cells"), spices)
    assert ok is passes, why
    if not passes:
        assert "property errors" in why


def lefs_of(work):
    """The LEFs the flow in work read, as the recipe gives them (make print-...)."""
    out = {}
    for var in ("TECH_LEF", "SC_LEF", "ADDITIONAL_LEFS"):
        p = subprocess.run(["make", "-s", "-f", str(run.flow_home() / "Makefile"),
                            f"DESIGN_CONFIG={CELLS_CFG}", f"WORK_HOME={work}", f"print-{var}"],
                           capture_output=True, text=True,
                           env=dict(os.environ, EC_BUILD=str(BUILD)))
        assert p.returncode == 0, p.stderr
        out[var] = p.stdout.split(":", 1)[1].split()
    return out["TECH_LEF"] + out["SC_LEF"] + out["ADDITIONAL_LEFS"]


# ---------------------------------------------------------------- ORFS's gcd

def test_gcd_with_the_recipe_passes_every_check(gcd_run):
    assert gcd_run["pass"], gcd_run["failures"]
    assert gcd_run["route_violations"] == 0
    assert set(gcd_run["pgrid"].values()) == {"ok"} and len(gcd_run["pgrid"]) == 2
    assert gcd_run["lvs_ok"]


def test_gcd_maps_its_plain_flip_flops_to_the_library(gcd_run):
    ffs = gcd_run["timing"]["flipflops"]
    assert ffs.get("ec_dff_c2mos_1", 0) >= 1, ffs
    assert len(gcd_run["multi_row"]) == ffs["ec_dff_c2mos_1"]
    assert all(p["ok"] for p in gcd_run["multi_row"])


def test_gcd_times_as_many_register_pins_as_shipped(gcd_run):
    """The as-shipped figures are committed by make orfs-gcd (reports/orfs_gcd.json)."""
    shipped = json.loads(GCD_REPORT.read_text())["shipped"]
    t = gcd_run["timing"]
    assert t["untimed"] == []
    assert t["timed"] == shipped["timed_register_endpoints"] == shipped["registers"]


# ---------------------------------------------------------------- the planted fault

def test_without_the_pdn_hooks_lvs_and_the_rails_fail(no_hooks_run):
    r, first = no_hooks_run
    assert first is None or "PSM-0069" in first, first
    assert not r["pass"]
    assert r["lvs_ok"] is False, r["lvs"]
    wrong = [p for p in r["multi_row"] if not p["ok"]]
    assert wrong and not any(p["rails_ok"] for p in wrong), r["multi_row"]
    assert any(f.startswith("LVS:") for f in r["failures"])
    assert any(f.startswith("rails:") for f in r["failures"])


def test_the_fault_patch_says_it_is_one():
    assert PATCH.read_text().startswith("Deliberate test bug:")


# ---------------------------------------------------------------- the recipe's variables

def make_print(config, work, *vars_, env_extra=None):
    env = dict(os.environ, EC_BUILD=str(BUILD))
    env.update(env_extra or {})
    return subprocess.run(["make", "-s", "-f", str(run.flow_home() / "Makefile"),
                           f"DESIGN_CONFIG={config}", f"WORK_HOME={work}",
                           *[f"print-{v}" for v in vars_]], capture_output=True, text=True,
                          env=env, cwd=work)


def test_recipe_sets_orfs_variables(views, tmp_path):
    p = make_print(CELLS_CFG, tmp_path, "ADDITIONAL_LEFS", "ADDITIONAL_LIBS", "ADDITIONAL_GDS",
                   "ADDITIONAL_SITES", "PRE_PDN_TCL", "POST_PDN_TCL", "LIB_FILES")
    assert p.returncode == 0, p.stderr
    got = dict(l.split(":", 1) for l in p.stdout.splitlines() if ":" in l)
    lefs = got["ADDITIONAL_LEFS"].split()
    assert lefs[0] == str(REPO / "tech" / "ec_sites.lef")     # the site before any cell
    assert sorted(lefs[1:]) == sorted(str(REPO / "cells" / c / f"{c}.lef")
                                      for c in conftest.LIBRARY)
    assert got["ADDITIONAL_LIBS"].split() == [str(REPO / "lib" / "ectype_ring__tt_025C_1v80.lib")]
    assert sorted(got["ADDITIONAL_GDS"].split()) == sorted(str(BUILD / c / f"{c}.gds")
                                                           for c in conftest.LIBRARY)
    assert got["ADDITIONAL_SITES"].split() == ["ec_dbl"]
    assert got["PRE_PDN_TCL"].strip() == str(REPO / "orfs" / "pdn_pre.tcl")
    assert got["POST_PDN_TCL"].strip() == str(REPO / "orfs" / "pdn_post.tcl")
    assert str(REPO / "lib" / "ectype_ring__tt_025C_1v80.lib") in got["LIB_FILES"].split()


def test_a_design_naming_its_cells_reads_only_theirs(views, tmp_path):
    """EC_CELLS set before the include line (as blocks/release1 does): the LEFs, GDS and
    reference SPICE of those cells only, the other cells kept out of synthesis; a name
    that is not a cell stops make with one line naming it."""
    used = ["ec_c2_1", "ec_mutex_1"]
    cfg = user_config(tmp_path, f"EC_CELLS = {' '.join(used)}")
    p = make_print(cfg, tmp_path, "ADDITIONAL_LEFS", "ADDITIONAL_GDS", "DONT_USE_CELLS",
                   "EC_SPICE")
    assert p.returncode == 0, p.stderr
    got = dict(l.split(":", 1) for l in p.stdout.splitlines() if ":" in l)
    assert got["ADDITIONAL_LEFS"].split()[1:] == [str(REPO / "cells" / c / f"{c}.lef") for c in used]
    assert got["ADDITIONAL_GDS"].split() == [str(BUILD / c / f"{c}.gds") for c in used]
    assert got["EC_SPICE"].split() == [str(BUILD / c / "ref.spice") for c in used]
    dont = got["DONT_USE_CELLS"].split()
    assert all(c in dont for c in conftest.LIBRARY if c not in used)
    assert not any(c in dont for c in used)
    bad = user_config(tmp_path, "EC_CELLS = ec_c2_1 nokit_cell_1")
    p = make_print(bad, tmp_path, "ADDITIONAL_LEFS")
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1 and "EC_CELLS names nokit_cell_1" in lines[0], p.stderr


def test_recipe_without_gds_stops_with_one_clear_line(tmp_path):
    (tmp_path / "empty").mkdir()
    p = make_print(CELLS_CFG, tmp_path, "ADDITIONAL_GDS",
                   env_extra={"EC_BUILD": str(tmp_path / "empty")})
    assert p.returncode != 0
    lines = p.stderr.strip().splitlines()
    assert len(lines) == 1, p.stderr
    assert "ectype_ring.mk: no " in lines[0] and "make library" in lines[0], lines[0]


def user_config(tmp_path, body):
    """A copy of ec_cells's config.mk with body put before its include line."""
    text = CELLS_CFG.read_text()
    text = text.replace("EC_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))",
                        f"EC_DESIGN_DIR := {CELLS_CFG.parent}")
    text = text.replace("include $(EC_DESIGN_DIR)/../../ectype_ring.mk",
                        body + f"\ninclude {RECIPE}")
    cfg = tmp_path / "config.mk"
    cfg.write_text(text)
    return cfg


def partial_flow(tmp_path, cfg, target):
    """ec_cells from cfg up to target (floorplan, synth) in tmp_path/work."""
    try:
        run.flow("ec_cells", tmp_path / "work", config=cfg, target=target)
    except ToolError as e:
        pytest.fail(str(e))
    return tmp_path / "work"


def test_the_users_own_pdn_hooks_still_run(views, tmp_path):
    (tmp_path / "pre.tcl").write_text(
        'puts "USER_PRE rows [llength [[ord::get_db_block] getRows]]"\n')
    (tmp_path / "post.tcl").write_text(
        'puts "USER_POST rows [llength [[ord::get_db_block] getRows]]"\n')
    cfg = user_config(tmp_path, f"export PRE_PDN_TCL = {tmp_path / 'pre.tcl'}\n"
                                f"export POST_PDN_TCL = {tmp_path / 'post.tcl'}")
    work = partial_flow(tmp_path, cfg, "floorplan")
    log = (run.flow_dir(work, "logs", "ec_cells") / "2_4_floorplan_pdn.log").read_text()
    order = re.findall(r"^(USER_PRE rows \d+|ectype_ring: \d+ rows \w+|USER_POST rows \d+)",
                       log, re.M)
    # 18 single rows and 9 double rows; the user's hooks see them all
    assert order == ["USER_PRE rows 27", "ectype_ring: 9 rows of", "ectype_ring: 9 rows put",
                     "USER_POST rows 27"], order


def test_ec_flipflops_0_keeps_the_library_flip_flops_out_of_synthesis(views, tmp_path):
    cfg = user_config(tmp_path, "EC_FLIPFLOPS = 0")
    work = partial_flow(tmp_path, cfg, "synth")
    v = (run.flow_dir(work, "results", "ec_cells") / "1_2_yosys.v").read_text()
    # the four drawn instances stay; the two `always` bits become kit flip-flops
    assert len(re.findall(r"^\s*ec_dff_c2mos_1\s", v, re.M)) == 2
    assert len(re.findall(r"^\s*ec_dff_ppc603_1\s", v, re.M)) == 2
    assert len(re.findall(r"^\s*sky130_fd_sc_hd__dfxtp_\d\s", v, re.M)) == 2


# ---------------------------------------------------------------- readers and verdicts

GOOD_FINAL = """\
EC_PARASITICS spef
EC_SUPPLY VDD POWER
EC_PGRID VDD ok
EC_SUPPLY VSS GROUND
EC_PGRID VSS ok
EC_REG ff0 ec_dff_c2mos_1 D 2.8163 1.0605
EC_REG ff1 ec_dff_c2mos_1 D 3.4755 0.4012
EC_AREA 236.4768 2409.8112
EC_SLACK 1.3909 0.0000
Total                8.34532184e-05 2.01347248e-05 1.40360140e-10 1.03588078e-04 100.0%
EC_DONE
"""


def test_read_final_reads_every_line():
    f = check.read_final(GOOD_FINAL, "x")
    assert f["supply"] == {"VDD": "POWER", "VSS": "GROUND"}
    assert f["pgrid"] == {"VDD": "ok", "VSS": "ok"}
    assert [r["setup"] for r in f["regs"]] == [2.8163, 3.4755]
    assert (f["logic_area"], f["core_area"], f["ws"], f["tns"]) == (236.4768, 2409.8112,
                                                                    1.3909, 0.0)
    assert f["power"] == pytest.approx(1.03588078e-04)


@pytest.mark.parametrize("old,new,words", [
    ("EC_DONE\n", "", "EC_DONE"),
    ("EC_AREA 236.4768 2409.8112\n", "", "EC_AREA"),
    ("EC_SLACK 1.3909 0.0000\n", "", "EC_SLACK"),
    ("EC_PARASITICS spef\n", "", "EC_PARASITICS"),
    ("EC_SUPPLY VDD POWER\n", "", None),       # VDD's verdict alone is still read
    ("EC_SUPPLY VDD POWER\nEC_PGRID VDD ok\nEC_SUPPLY VSS GROUND\n", "", "EC_SUPPLY"),
    ("Total ", "Totl ", "Total"),
    ("Total ", "Total\nTotal ", "Total"),
    ("EC_REG ff1 ec_dff_c2mos_1 D 3.4755 0.4012", "EC_REG ff1 ec_dff_c2mos_1 D 3.4755",
     "unparsed"),
    ("EC_REG ff1 ec_dff_c2mos_1 D 3.4755 0.4012", "EC_REG ff1 ec_dff_c2mos_1 D 3.4x55 0.4012",
     "unparsed"),
    ("EC_PGRID VSS ok", "EC_PGRID VSS maybe", "unparsed"),
    ("EC_SUPPLY VSS GROUND", "EC_SUPPLY VSS SIGNAL", "unparsed"),
    ("EC_AREA 236.4768 2409.8112", "EC_AREA 236.4768", "unparsed"),
], ids=["no done", "no area", "no slack", "no parasitics", "one supply line",
        "no supply", "no total", "two totals", "short reg", "bad number", "bad verdict",
        "bad supply", "short area"])
def test_read_final_refuses_missing_or_garbled_lines(old, new, words):
    assert old in GOOD_FINAL
    text = GOOD_FINAL.replace(old, new, 1)
    if words is None:
        assert check.read_final(text, "x")["supply"] == {"VSS": "GROUND"}
        return
    with pytest.raises(ToolError, match=words):
        check.read_final(text, "x")


@pytest.mark.parametrize("first,second", [("2.8163", "3.4755"), ("3.4755", "2.8163")])
def test_worst_slack_above_a_register_pin_fails_in_either_order(first, second):
    """Both orders of two unequal register slacks: a worst slack equal to the smaller
    reads, one equal to the larger (a max taken for the min) fails."""
    text = GOOD_FINAL.replace("D 2.8163 1.0605", f"D {first} 1.0605").replace(
        "D 3.4755 0.4012", f"D {second} 0.4012")
    assert check.read_final(text.replace("EC_SLACK 1.3909", "EC_SLACK 2.8163"), "x")
    with pytest.raises(ToolError, match="above a register pin"):
        check.read_final(text.replace("EC_SLACK 1.3909", "EC_SLACK 3.4755"), "x")


def test_inf_slack_is_read_as_untimed():
    text = GOOD_FINAL.replace("D 3.4755 0.4012", "D INF 0.4012").replace(
        "D 2.8163 1.0605", "D 2.8163 INF")
    t = check.timing(check.read_final(text, "x")["regs"])
    assert t["registers"] == 2 and t["timed"] == 0 and len(t["untimed"]) == 2


def test_flip_flops_are_counted_by_instance():
    regs = [dict(inst="a", master="m2", pin="D", setup=1.0, hold=1.0),
            dict(inst="a", master="m2", pin="DE", setup=1.0, hold=1.0),
            dict(inst="b", master="m1", pin="D", setup=1.0, hold=1.0)]
    t = check.timing(regs)
    assert t["flipflops"] == {"m1": 1, "m2": 1} and t["registers"] == t["timed"] == 3


def test_router_count_takes_the_last_count(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("Number of violations = 12.\n...\nNumber of violations = 0.\n")
    assert check.router_count(log) == 0
    log.write_text("Number of violations = 0.\nNumber of violations = 1.\n")
    assert check.router_count(log) == 1


def test_router_count_refuses_a_missing_log_or_line(tmp_path):
    with pytest.raises(ToolError, match="no route log"):
        check.router_count(tmp_path / "none.log")
    (tmp_path / "r.log").write_text("detailed_route done\n")
    with pytest.raises(ToolError, match="Number of violations"):
        check.router_count(tmp_path / "r.log")


def good_result():
    place = dict(inst="ff0", master="ec_dff_c2mos_1", x_um=1.0, y_um=2.0, orient="N",
                 row="ROW_1", site="ec_dbl", rails_ok=True, ok=True)
    return dict(route_violations=0, supply={"VDD": "POWER", "VSS": "GROUND"},
                pgrid={"VDD": "ok", "VSS": "ok"},
                multi_row=[place, dict(place, inst="ff1")],
                timing=dict(registers=2, timed=2, untimed=[], flipflops={}),
                lvs_ok=True, lvs="circuits match uniquely",
                decks={"sky130A.lydrc": 0, "sky130A_mr.drc": 0, "Magic drc(full)": 0})


def broken(**changes):
    r = good_result()
    for k, v in changes.items():
        r[k] = v(r[k]) if callable(v) else v
    return r


@pytest.mark.parametrize("r,words", [
    (broken(route_violations=1), "router: 1"),
    (broken(route_violations=None), "router: None"),
    (broken(pgrid={"VDD": "ok", "VSS": "fail unconnected"}), "check_power_grid VSS"),
    (broken(pgrid={"VDD": "fail x", "VSS": "ok"}), "check_power_grid VDD"),
    (broken(pgrid={"VDD": "ok"}), "check_power_grid VSS: no verdict"),
    (broken(supply={"VDD": "POWER"}), "not one power and one ground"),
    (broken(supply={"VDD": "POWER", "VSS": "POWER"}), "not one power and one ground"),
    (broken(multi_row=lambda m: [m[0], dict(m[1], rails_ok=False, ok=False)]), "rails: ff1"),
    (broken(timing=dict(registers=2, timed=1, untimed=["ff1/D: setup inf"], flipflops={})),
     "untimed register pin ff1/D"),
    (broken(timing=dict(registers=0, timed=0, untimed=[], flipflops={})), "no register"),
    (broken(lvs_ok=False, lvs="netgen: Netlists do not match."), "LVS: netgen"),
    (broken(lvs_ok=None), "LVS"),
    (broken(decks=lambda d: dict(d, **{"sky130A_mr.drc": 1})), "sky130A_mr.drc: 1"),
    (broken(decks=lambda d: dict(d, **{"sky130A.lydrc": 1})), "sky130A.lydrc: 1"),
    (broken(decks=lambda d: dict(d, **{"Magic drc(full)": 1})), "Magic drc(full): 1"),
], ids=["router 1", "router none", "pgrid VSS", "pgrid VDD", "pgrid missing",
        "one supply", "two powers", "one rail", "one untimed", "no registers", "lvs",
        "lvs none", "mr 1", "lydrc 1", "magic 1"])
def test_each_term_of_the_verdict_fails_alone(r, words):
    bad = check.failures(r)
    assert len(bad) == 1 and words in bad[0], bad


def test_the_good_result_passes():
    assert check.failures(good_result()) == []


def test_rails_with_ground_and_power_swapped_fail(cells_run):
    """min and max changing places, for the rails: the same DEF read with the nets'
    roles swapped must put every double-height instance wrong."""
    d = CELLS_RESULTS / "6_final.def"
    masters = {"ec_dff_c2mos_1", "ec_dff_ppc603_1", "ec_mutex_1"}
    right = double_height_placement(d, masters, "VSS", "VDD")
    swapped = double_height_placement(d, masters, "VDD", "VSS")
    assert len(right) == len(swapped) == 7
    assert all(p["ok"] for p in right) and not any(p["rails_ok"] for p in swapped)


def test_rails_refuse_a_def_without_its_special_nets(cells_run, tmp_path):
    text = (CELLS_RESULTS / "6_final.def").read_text()
    start, end = text.index("\nSPECIALNETS"), text.index("END SPECIALNETS")
    bad = tmp_path / "6_final.def"
    bad.write_text(text[:start] + text[end + len("END SPECIALNETS"):])
    with pytest.raises(ToolError, match="SPECIALNETS"):
        double_height_placement(bad, {"ec_dff_c2mos_1"}, "VSS", "VDD")


def test_ec_lvs_refuses_a_missing_gds_def_or_spice(cells_run, tmp_path):
    src = CELLS_RESULTS
    spices = [str(BUILD / c / "ref.spice") for c in conftest.LIBRARY]
    lefs = lefs_of(WORK / "ec_cells")
    for missing in ("6_final.gds", "6_final.def"):
        res = tmp_path / missing
        res.mkdir()
        for f in ("6_final.gds", "6_final.def"):
            if f != missing:
                shutil.copy(src / f, res / f)
        with pytest.raises(ToolError, match=re.escape(missing)):
            ec_lvs(res, tmp_path / "lvs", "ec_cells", lefs, spices)
    with pytest.raises(ToolError, match="cell reference SPICE"):
        ec_lvs(src, tmp_path / "lvs", "ec_cells", lefs, spices + [str(tmp_path / "no.spice")])


def test_decks_refuse_a_missing_gds(tmp_path):
    with pytest.raises(ToolError, match="no final GDS"):
        check.decks(tmp_path, tmp_path / "out", "ec_cells")


def test_ec_check_without_a_finished_run_writes_no_report_and_fails(views, tmp_path):
    """ec-check in a work folder where no flow ran: the route report is missing."""
    with pytest.raises(ToolError, match="wrote no report"):
        run.ec_check("ec_cells", tmp_path, CELLS_CFG)


def test_a_missing_route_report_fails(tmp_path):
    from orfs.defread import route_violations
    with pytest.raises(ToolError, match="no report"):
        route_violations(tmp_path / "5_route_drc.rpt", 0)


@pytest.mark.parametrize("magic,others,words", [
    (2, [], None), (1, [], None), (3, [], "3 errors with the library, 2 as shipped"),
    (None, [], "None errors"), (2, ["LVS: netgen: x"], "LVS"),
], ids=["as many as shipped", "fewer", "one more", "not run", "another failure"])
def test_gcd_report_holds_magic_to_the_shipped_count(magic, others, words):
    decks = {"sky130A.lydrc": 0, "sky130A_mr.drc": 0}
    if magic is not None:
        decks["Magic drc(full)"] = magic
    magic_fail = [] if magic is None or magic == 0 else [f"DRC Magic drc(full): {magic} items"]
    rep = {"shipped": {"magic_drc": 2}, "recipe": {"decks": decks,
                                                   "failures": magic_fail + others}}
    bad = gcd_report.verdict(rep)
    if words is None:
        assert bad == []
    else:
        assert len(bad) == 1 and words in bad[0], bad
