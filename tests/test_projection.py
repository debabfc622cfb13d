"""The CI projection (bench/projection.py) on made-up records: its arithmetic with the
planned blocks, the heaviest tests and each kind's stage costs it prints, and the records
it refuses (none, garbled, of part of the suite, failed, not on 2 cores, a planned kind
never measured, no block measured). It prints figures and gates nothing."""
import json
import subprocess
import sys

import pytest

from bench import projection as pj
from common.paths import REPO


def record(**change):
    r = {"wall": 1800.0, "cpu": 2880.0, "cores": 2, "tests": 100, "passed": True,
         "whole_suite": True, "commit": "abc1234",
         "signoffs": {"ff_a": {"kind": "flip-flop", "wall": 600.0, "cpu": 900.0},
                      "c_a": {"kind": "state-holding", "wall": 100.0, "cpu": 100.0},
                      "c_b": {"kind": "state-holding", "wall": 100.0, "cpu": 300.0},
                      "m_a": {"kind": "arbiter", "wall": 200.0, "cpu": 280.0}},
         "blocks": {"release1": {"cpu": 200.0}}}
    r.update(change)
    return r


def test_projection_arithmetic():
    """Kind cost = the mean of its cells; the rest = CPU less the sign-offs and the built
    blocks; the cells at their kind's cost, a block not built at the built ones' mean;
    minutes = (rest + cells + blocks) / (2 x use), use = CPU / (2 x wall)."""
    planned = {"a": "flip-flop", "b": "flip-flop", "c": "state-holding", "d": "arbiter"}
    p = pj.project(record(), planned, ["release1", "ring", "macro"])
    assert p["cost"] == {"flip-flop": 900.0, "state-holding": 200.0, "arbiter": 280.0}
    assert p["rest"] == pytest.approx(2880 - 1580 - 200)
    assert p["cells"] == pytest.approx(2 * 900 + 200 + 280)
    assert p["blocks"] == {"release1": 200.0, "ring": 200.0, "macro": 200.0}
    assert p["use"] == pytest.approx(2880 / 3600)
    assert p["minutes"] == pytest.approx((1100 + 2280 + 600) / (2 * 0.8) / 60)
    assert p["count"] == {"flip-flop": 2, "state-holding": 1, "arbiter": 1}


def test_a_built_block_counts_at_its_own_cost_the_others_at_the_mean():
    r = record(blocks={"release1": {"cpu": 200.0}, "ring": {"cpu": 400.0}})
    p = pj.project(r, {"a": "flip-flop"}, ["release1", "ring", "macro"])
    assert p["blocks"] == {"release1": 200.0, "ring": 400.0, "macro": 300.0}
    assert p["rest"] == pytest.approx(2880 - 1580 - 600)


def test_planned_blocks_without_a_measured_block_are_refused():
    with pytest.raises(pj.ProjectionError, match="no block's cost"):
        pj.project(record(blocks={}), {"a": "flip-flop"}, ["release1"])


def test_the_planned_blocks_file_reads_and_refuses_bad_lines(tmp_path):
    assert pj.read_planned_blocks(REPO / "blocks" / "planned.txt") == [
        "release1", "reference_ring", "offset_macro", "selftimed_ring", "mutex_skew_macro",
        "dut_array"]
    bad = tmp_path / "planned.txt"
    for text in ("release1 1\nring\n", "release1 1\nrelease1 3\n", "ring three\n"):
        bad.write_text(text)
        with pytest.raises(pj.ProjectionError, match=r"planned.txt:\d+: expected: NAME RELEASE"):
            pj.read_planned_blocks(bad)
    with pytest.raises(pj.ProjectionError, match="cannot read"):
        pj.read_planned_blocks(tmp_path / "none.txt")


def test_heaviest_tests_are_the_most_cpu_in_either_order():
    """Two tests of unequal CPU given in both orders: the larger first (the CPU of their
    own, not the wall)."""
    a = {"wall": 5.0, "cpu": 90.0, "stage": "s"}
    b = {"wall": 50.0, "cpu": 10.0, "stage": "s"}
    for times in ({"a": a, "b": b}, {"b": b, "a": a}):
        tests, _ = pj.heaviest(record(test_times=times), n=1)
        assert tests == [("a", a)]


def test_stage_cpu_is_each_kinds_mean_in_either_order():
    for x, y in ((10.0, 30.0), (30.0, 10.0)):
        r = record(signoffs={"c_a": {"kind": "state-holding", "cpu": 0, "wall": 0,
                                     "stages": {"liberty": {"cpu": x, "wall": 1}}},
                             "c_b": {"kind": "state-holding", "cpu": 0, "wall": 0,
                                     "stages": {"liberty": {"cpu": y, "wall": 1}}}})
        assert pj.stage_cpu_by_kind(r) == {"state-holding": {"liberty": 20.0}}


def test_kind_cost_is_the_mean_in_either_order():
    """Two cells of a kind, costs swapped: the same mean (neither the larger nor the
    smaller alone)."""
    for a, b in ((100.0, 300.0), (300.0, 100.0)):
        r = record()
        r["signoffs"]["c_a"]["cpu"], r["signoffs"]["c_b"]["cpu"] = a, b
        assert pj.project(r, {"x": "state-holding"})["cost"]["state-holding"] == 200.0


def test_a_planned_kind_never_measured_is_refused():
    with pytest.raises(pj.ProjectionError, match="no signed-off cell of kind combinational"):
        pj.project(record(), {"x": "combinational"})


@pytest.mark.parametrize("change,words", [
    ({"cores": 8}, "cores 8"), ({"passed": False}, "passed False"),
    ({"whole_suite": False}, "whole False"), ({"signoffs": {}}, "no sign-off")])
def test_a_record_that_is_not_of_the_whole_suite_on_2_cores_is_refused(tmp_path, change, words):
    path = tmp_path / "ci.json"
    path.write_text(json.dumps(record(**change)))
    with pytest.raises(pj.ProjectionError, match=words):
        pj.load(path)


@pytest.mark.parametrize("text,words", [(None, "no CI record"), ("{", "no CI record"),
                                        (json.dumps({"wall": 1}), "no 'cpu'")])
def test_a_missing_or_garbled_record_is_refused(tmp_path, text, words):
    path = tmp_path / "ci.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(pj.ProjectionError, match=words):
        pj.load(path)


def test_cli_prints_the_projection_or_one_line(tmp_path):
    path = tmp_path / "ci.json"
    path.write_text(json.dumps(record(signoffs={
        "ff_a": {"kind": "flip-flop", "wall": 1, "cpu": 900.0},
        "c_a": {"kind": "state-holding", "wall": 1, "cpu": 100.0},
        "m_a": {"kind": "arbiter", "wall": 1, "cpu": 280.0}})))
    p = subprocess.run([sys.executable, "-m", "bench.projection", str(path)], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 0 and "projected CI on 2 cores" in p.stdout, p.stdout + p.stderr
    p = subprocess.run([sys.executable, "-m", "bench.projection", str(tmp_path / "none.json")],
                       cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 1 and len(p.stderr.strip().splitlines()) == 1


# ---------------------------------------------------------------- two records side by side

from bench import records  # noqa: E402


def test_records_list_the_heaviest_test_of_either_run_first_in_either_order():
    """A test heavy before and light after, another the other way: the heavier of the two
    runs' figures orders them, whichever record comes first."""
    a = record(test_times={"x": {"wall": 1.0, "cpu": 90.0}, "y": {"wall": 1.0, "cpu": 10.0}})
    b = record(test_times={"x": {"wall": 1.0, "cpu": 5.0}, "y": {"wall": 1.0, "cpu": 50.0}})
    for one, two in ((a, b), (b, a)):
        rows = records.heaviest_rows(one, two, 1)
        assert len(rows) == 3 and rows[2].startswith("| x |"), rows


def test_records_refuse_a_record_without_its_figures(tmp_path):
    path = tmp_path / "r.json"
    path.write_text(json.dumps({"wall": 1.0}))
    with pytest.raises(ValueError, match="no 'cpu'"):
        records.load(path)
    good = tmp_path / "g.json"
    good.write_text(json.dumps(record()))
    p = subprocess.run([sys.executable, "-m", "bench.records", str(good), str(path)], cwd=REPO,
                       capture_output=True, text=True)
    assert p.returncode == 2 and "no 'cpu'" in p.stderr and "Traceback" not in p.stderr


def test_records_order_by_wall_in_either_order():
    a = record(test_times={"x": {"wall": 90.0}, "y": {"wall": 10.0}})
    b = record(test_times={"x": {"wall": 5.0, "cpu": 1.0}, "y": {"wall": 50.0, "cpu": 2.0}})
    for one, two in ((a, b), (b, a)):
        assert records.heaviest_rows(one, two, 1, by="wall")[2].startswith("| x |")


RUN_OUT = """== make test ==
..........                                                               [100%]
============================= slowest durations ==============================
120.50s call     tests/test_a.py::test_one[p]
3.25s setup    tests/test_a.py::test_one[p]
0.01s teardown tests/test_a.py::test_one[p]
7.00s call     tests/test_b.py::test_two
10 passed in 131.00s (0:02:11)
"""


def run_files(tmp_path, out=RUN_OUT, timing="WALL 140.0 USER 200.5 SYS 9.5\n"):
    tmp_path.mkdir(parents=True, exist_ok=True)
    (tmp_path / "out.txt").write_text(out)
    (tmp_path / "time.txt").write_text(timing)
    (tmp_path / "build" / "c1").mkdir(parents=True)
    (tmp_path / "build" / "c1" / "stage_times.txt").write_text("compile 1.0 2.0\nliberty 10 30.5\n")
    return [str(tmp_path / n) for n in ("out.txt", "time.txt", "build")]


def test_a_record_from_a_run_without_one(tmp_path):
    r = records.from_run(*run_files(tmp_path))
    assert r["wall"] == 140.0 and r["cpu"] == 210.0 and r["cores"] == 2
    assert r["passed"] and r["tests"] == 10
    assert r["test_times"] == {"tests/test_a.py::test_one[p]": {"wall": 123.76},
                               "tests/test_b.py::test_two": {"wall": 7.0}}
    assert r["signoffs"]["c1"]["cpu"] == 32.5
    assert r["signoffs"]["c1"]["stages"]["liberty"] == {"wall": 10.0, "cpu": 30.5}
    failed = records.from_run(*run_files(tmp_path / "f", RUN_OUT.replace(
        "10 passed", "1 failed, 9 passed")))
    assert not failed["passed"]


@pytest.mark.parametrize("damage", ["no durations", "no count", "no time", "bad stage"])
def test_a_record_from_a_run_refuses_what_it_cannot_read(tmp_path, damage):
    out = RUN_OUT
    if damage == "no durations":
        out = "\n".join(l for l in RUN_OUT.splitlines() if not l.endswith(("[p]", "two")))
    if damage == "no count":
        out = RUN_OUT.replace("10 passed", "")
    files = run_files(tmp_path, out, "" if damage == "no time" else
                      "WALL 140.0 USER 200.5 SYS 9.5\n")
    if damage == "bad stage":
        (tmp_path / "build" / "c1" / "stage_times.txt").write_text("liberty 10\n")
    with pytest.raises(ValueError):
        records.from_run(*files)
    p = subprocess.run([sys.executable, "-m", "bench.records", "from-run", *files,
                        str(tmp_path / "r.json")], cwd=REPO, capture_output=True, text=True)
    assert p.returncode == 2 and "records:" in p.stderr and "Traceback" not in p.stderr
    assert not (tmp_path / "r.json").exists()
