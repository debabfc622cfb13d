"""The CI order (tests/ci_order.py, tests/stages.txt): fake test sessions, each a pytest
run of its own (pytester, in a subprocess) with a conftest.py that registers the same
plugin as tests/conftest.py, over fake stages, a fake cells/planned.txt and fake cell
folders. A failure in a stage stops the session after that stage's last test and names
the stage and its tests; a passing run runs every stage in order; a test naming a cell of
another release runs in the last stage; the stages file and the release list fed missing,
garbled or stale lines fail with FILE:LINE. When the sign-offs start is
tests/background.py's (tests/test_background.py)."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

import ci_order

pytest_plugins = ["pytester"]

TESTS = Path(__file__).resolve().parent
REPO = TESTS.parent

# the fake session's conftest.py: tests/conftest.py's two hooks, on the fake's own files
CONFTEST = f"""
import sys
from pathlib import Path
sys.path[:0] = [{str(TESTS)!r}, {str(REPO)!r}]
import ci_order
HERE = Path(__file__).resolve().parent


def pytest_addoption(parser):
    ci_order.addoption(parser)


def pytest_configure(config):
    config.pluginmanager.register(ci_order.CiOrder(HERE / "stages.txt", HERE / "planned.txt",
                                                   HERE / "cells", HERE), "ci_order")
"""

PLANNED = """# NAME RELEASE KIND
ec_a_1  1  state-holding
ec_b_1  1  flip-flop
ec_z_1  2  flip-flop
"""

STAGES = """release 1
stage one
test_one.py
stage two
test_two.py
stage three
test_three.py
"""

PASSING = "def test_{}():\n    pass\n"
OUTCOME = re.compile(r"^(\S+::\S+) (PASSED|FAILED|ERROR|SKIPPED|XFAIL|XPASS)\b")


def fake(pytester, modules, stages=STAGES, planned=PLANNED, cells=("ec_a_1", "ec_z_1")):
    """A fake suite: conftest.py, stages.txt, planned.txt, a folder with a description
    for each of cells, and the test modules {name: source}."""
    pytester.makeconftest(CONFTEST)
    (pytester.path / "stages.txt").write_text(stages)
    (pytester.path / "planned.txt").write_text(planned)
    for c in cells:
        (pytester.path / "cells" / c).mkdir(parents=True)
        (pytester.path / "cells" / c / f"{c}.toml").write_text("")
    pytester.makepyfile(**modules)


def run(pytester, *args):
    return pytester.runpytest_subprocess("-v", "-p", "no:cacheprovider", *args)


def ran(result):
    """[(nodeid, outcome)] in the order the tests ran."""
    return [m.groups() for m in map(OUTCOME.match, result.outlines) if m]


def fake_tests(n, stem, fail=()):
    """Source of a module of n tests {stem}0, {stem}1, ...; those in fail assert False."""
    return "\n\n".join(f"def test_{stem}{k}():\n    assert {k not in fail}" for k in range(n)) + "\n"


def three(fail_one=(), fail_two=()):
    return {"test_one": fake_tests(3, "one", fail_one), "test_two": fake_tests(2, "two", fail_two),
            "test_three": fake_tests(2, "three")}


# ---------------------------------------------------------------- a failing stage stops the later ones

@pytest.mark.parametrize("failing", [0, 2], ids=["first of its stage", "last of its stage"])
def test_a_failure_in_stage_one_stops_before_stage_two(pytester, failing):
    """Stage one runs to its end, failure or not (its first or its last test failing);
    nothing of stage two or three runs; the message names the stage and the test."""
    fake(pytester, three(fail_one=(failing,)))
    r = run(pytester)
    assert [n for n, _ in ran(r)] == [f"test_one.py::test_one{k}" for k in range(3)]
    assert dict(ran(r))[f"test_one.py::test_one{failing}"] == "FAILED"
    assert r.ret != 0
    r.stdout.fnmatch_lines([f"*stage 'one' failed (1 test: test_one.py::test_one{failing}): "
                            f"the later stages did not run (two, three)*"])


def test_a_failure_in_stage_two_lets_stage_one_finish_and_stops_before_stage_three(pytester):
    fake(pytester, three(fail_two=(0,)))
    r = run(pytester)
    assert ran(r) == [(f"test_one.py::test_one{k}", "PASSED") for k in range(3)] + [
        ("test_two.py::test_two0", "FAILED"), ("test_two.py::test_two1", "PASSED")]
    assert r.ret != 0
    r.stdout.fnmatch_lines(["*stage 'two' failed (1 test: test_two.py::test_two0): "
                            "the later stages did not run (three)*"])


def test_every_failed_test_of_the_stage_is_named(pytester):
    fake(pytester, three(fail_one=(0, 2)))
    r = run(pytester)
    r.stdout.fnmatch_lines(["*stage 'one' failed (2 tests: test_one.py::test_one0, "
                            "test_one.py::test_one2): the later stages did not run (two, three)*"])


@pytest.mark.parametrize("phase", ["setup", "teardown"])
def test_an_error_in_a_fixture_counts_as_a_failure_of_its_stage(pytester, phase):
    """A fixture that raises in its setup or its teardown: the test's error is its stage's."""
    body = "raise RuntimeError('x')\n    yield" if phase == "setup" else "yield\n    raise RuntimeError('x')"
    mods = three()
    mods["test_one"] = f"import pytest\n\n\n@pytest.fixture\ndef broken():\n    {body}\n\n\n" \
                       "def test_one0(broken):\n    pass\n"
    fake(pytester, mods)
    r = run(pytester)
    assert all(n.startswith("test_one.py") for n, _ in ran(r)) and "ERROR" in dict(ran(r)).values()
    assert r.ret != 0
    r.stdout.fnmatch_lines(["*stage 'one' failed (1 test: test_one.py::test_one0): *"])


def test_a_failure_in_the_last_stage_stops_nothing(pytester):
    mods = three()
    mods["test_three"] = fake_tests(2, "three", fail=(0,))
    fake(pytester, mods)
    r = run(pytester)
    assert len(ran(r)) == 7 and r.ret == 1
    assert "failed (" not in r.stdout.str()


def test_the_stage_ends_at_its_last_test_left_after_deselection(pytester):
    """-k takes stage one's last test out: the stage stops after the test before it."""
    fake(pytester, three(fail_one=(0,)))
    r = run(pytester, "-k", "not test_one2")
    assert [n for n, _ in ran(r)] == ["test_one.py::test_one0", "test_one.py::test_one1"]
    r.stdout.fnmatch_lines(["*stage 'one' failed (1 test: test_one.py::test_one0)*"])


def test_nothing_is_skipped_or_xfailed_by_the_stop(pytester):
    fake(pytester, three(fail_one=(1,)))
    r = run(pytester)
    r.assert_outcomes(passed=2, failed=1)


# ---------------------------------------------------------------- order

def test_all_passing_runs_every_stage_in_order(pytester):
    """Modules collected in another order than their stages' (test_a is stage three,
    test_z stage one), one module split by a test line: the stages in order, each test
    in its collection order within its stage."""
    stages = ("release 1\nstage one\ntest_z.py\nstage two\ntest_m.py\n"
              "stage three\ntest_a.py\ntest_m.py::test_m1\n")
    fake(pytester, {"test_a": fake_tests(2, "a"), "test_m": fake_tests(3, "m"), "test_z": fake_tests(2, "z")},
         stages=stages)
    r = run(pytester)
    assert ran(r) == [(n, "PASSED") for n in (
        "test_z.py::test_z0", "test_z.py::test_z1", "test_m.py::test_m0", "test_m.py::test_m2",
        "test_a.py::test_a0", "test_a.py::test_a1", "test_m.py::test_m1")]
    assert r.ret == 0


CELL_PARAMS = """import pytest


@pytest.mark.parametrize("cell", ["ec_a_1", "ec_z_1", "ec_z_1x"])
def test_by_id(cell):
    pass


@pytest.mark.parametrize("cell,n", [("ec_z_1", 1), ("ec_b_1", 2)], ids=["hidden", "central"])
def test_by_value(cell, n):
    pass


def test_plain():
    pass
"""


def test_a_test_naming_a_further_cell_runs_in_the_last_stage(pytester):
    """ec_z_1 is release 2: named in a parameter id, or only as a parameter's value under
    an id of other words, its tests run in stage three (in their collection order there:
    test_one before test_three); the central cells' and a name that merely starts with
    ec_z_1 stay in stage one."""
    mods = three()
    mods["test_one"] = CELL_PARAMS
    fake(pytester, mods)
    r = run(pytester)
    assert [n for n, _ in ran(r)] == [
        "test_one.py::test_by_id[ec_a_1]", "test_one.py::test_by_id[ec_z_1x]",
        "test_one.py::test_by_value[central]", "test_one.py::test_plain",
        "test_two.py::test_two0", "test_two.py::test_two1",
        "test_one.py::test_by_id[ec_z_1]", "test_one.py::test_by_value[hidden]",
        "test_three.py::test_three0", "test_three.py::test_three1"]


def test_stages_option_lists_counts_splits_and_each_test(pytester):
    mods = three()
    mods["test_one"] = CELL_PARAMS
    fake(pytester, mods)
    r = pytester.runpytest_subprocess("--collect-only", "-q", "-p", "no:cacheprovider", "--stages")
    assert r.ret == 0
    r.stdout.fnmatch_lines(["  1. one: 4 tests", "  2. two: 2 tests", "  3. three: 4 tests",
                            "modules split across stages: 1", "  test_one.py: one 4, three 2",
                            "  one | test_one.py::test_plain | module test_one.py",
                            "  three | test_one.py::test_by_id[ec_z_1] | names ec_z_1 (release 2)"])


SPLIT = """import pytest
from pathlib import Path


@pytest.fixture(scope="module")
def heavy():
    with open(Path(__file__).parent / "setups.txt", "a") as f:
        f.write("set up\\n")


def test_m0(heavy):
    pass


def test_m1({arg}):
    pass


def test_m2():
    pass
"""


@pytest.mark.parametrize("arg,times", [("heavy", 2), ("tmp_path", 1)],
                         ids=["the moved test uses it", "the moved test does not"])
def test_a_split_module_fixture_is_set_up_again_and_listed(pytester, arg, times):
    """test_m1 moved to stage three by a test line: where it uses the module's fixture,
    pytest sets it up again there, and --stages lists it; where it does not, once."""
    stages = STAGES.replace("test_one.py", "test_m.py").replace("test_three.py",
                                                                "test_three.py\ntest_m.py::test_m1")
    mods = three()
    del mods["test_one"]
    mods["test_m"] = SPLIT.format(arg=arg)
    fake(pytester, mods, stages=stages)
    r = run(pytester, "--stages")
    assert r.ret == 0 and [n for n, _ in ran(r)] == [
        "test_m.py::test_m0", "test_m.py::test_m2", "test_two.py::test_two0", "test_two.py::test_two1",
        "test_m.py::test_m1", "test_three.py::test_three0", "test_three.py::test_three1"]
    assert (pytester.path / "setups.txt").read_text().count("set up") == times
    r.stdout.fnmatch_lines([f"module fixtures set up more than once in this order: {int(times > 1)}"])
    assert ("  test_m.py: heavy 2 times" in r.outlines) is (times > 1)


def test_the_suites_order_sets_up_one_module_fixture_twice():
    """The suite as tests/stages.txt orders it: the one module fixture a split sets up
    twice is test_lvs.py's `built` (every cell compiled and extracted, about a second a
    cell, again for ec_dff_ppc603_1's tests in the last stage). A split of a heavy one
    (a harness run, a race run, a flow) shows here first."""
    r = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p",
                        "no:cacheprovider", str(TESTS), "--stages"], cwd=REPO,
                       capture_output=True, text=True)
    assert r.returncode == 0, r.stdout[-2000:] + r.stderr
    lines = r.stdout.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith("module fixtures set up more than once"))
    assert lines[k:k + 3] == ["module fixtures set up more than once in this order: 1",
                              "  tests/test_lvs.py: built 2 times",
                              "each test's stage (and the rule that put it there):"]


# ---------------------------------------------------------------- a test with no stage, bad files

def refused(pytester, r, where, words):
    """Collection refused: exit 4 (usage error), one ERROR line FILE:LINE: words, no test run."""
    assert r.ret == 4 and not ran(r), r.stdout.str() + r.stderr.str()
    errors = [l for l in r.stderr.lines if l.startswith("ERROR:")]
    assert errors == [f"ERROR: {pytester.path / where}: {words}"], r.stderr.str()


def test_a_module_in_no_stage_naming_no_cell_is_an_error(pytester):
    """The rule: every module is placed by hand; none falls into a stage by default."""
    mods = three()
    mods["test_new"] = PASSING.format("new")
    fake(pytester, mods)
    refused(pytester, run(pytester), "stages.txt:0",
            "test_new.py::test_new: no stage lists its module test_new.py or the test, and it "
            "names no cell of a release other than 1: list it under a stage")


def test_a_module_in_no_stage_that_names_a_further_cell_runs_last(pytester):
    mods = three()
    mods["test_new"] = 'import pytest\n\n\n@pytest.mark.parametrize("c", ["ec_z_1"])\n' \
                       'def test_new(c):\n    pass\n'
    fake(pytester, mods)
    r = run(pytester)
    assert [n for n, _ in ran(r)][-3:] == ["test_new.py::test_new[ec_z_1]", "test_three.py::test_three0",
                                         "test_three.py::test_three1"] and r.ret == 0


@pytest.mark.parametrize("stages,where,words", [
    (STAGES + "test_gone.py\n", "stages.txt:8", "no test module test_gone.py in"),
    (STAGES + "test_one.py::test_gone\n", "stages.txt:8", "no test function test_gone in test_one.py"),
    (STAGES.replace("test_two.py", "test_tw?.py\ntest_t*.py"), "stages.txt:0",
     "test_three.py::test_three0: its module is listed under several stages: two, three"),
], ids=["module", "test function", "two stages"])
def test_a_stages_file_naming_what_is_not_there_or_twice_is_an_error(pytester, stages, where, words):
    fake(pytester, three(), stages=stages)
    r = run(pytester)
    assert r.ret == 4 and not ran(r)
    assert any(l.startswith(f"ERROR: {pytester.path / where}: {words}") for l in r.stderr.lines), \
        r.stderr.str()


def test_a_malformed_stages_line_fails_the_session_naming_file_and_line(pytester):
    fake(pytester, three(), stages=STAGES.replace("stage two", "stage"))
    refused(pytester, run(pytester), "stages.txt:4",
            "expected 'stage NAME', a name no other stage has")


def test_a_missing_stages_file_fails_the_session(pytester):
    fake(pytester, three())
    (pytester.path / "stages.txt").unlink()
    refused(pytester, run(pytester), "stages.txt:0", "cannot read: No such file or directory")


def test_a_malformed_planned_line_fails_the_session(pytester):
    fake(pytester, three(), planned=PLANNED.replace("ec_z_1  2", "ec_z_1  two"))
    refused(pytester, run(pytester), "planned.txt:4", "expected: NAME RELEASE KIND (a cell named once)")


def test_a_cell_folder_without_a_release_fails_the_session(pytester):
    fake(pytester, three(), cells=("ec_a_1", "ec_q_1"))
    refused(pytester, run(pytester), "planned.txt:0", "cells/ec_q_1 has no line: its release "
                                                      "cannot be read")


def test_a_missing_planned_list_or_cells_folder_is_an_error(tmp_path):
    (tmp_path / "cells").mkdir()
    with pytest.raises(ci_order.StagesError, match=rf"^{tmp_path / 'planned.txt'}:0: cannot read"):
        ci_order.read_releases(tmp_path / "planned.txt", tmp_path / "cells")
    (tmp_path / "planned.txt").write_text(PLANNED)
    with pytest.raises(ci_order.StagesError, match=rf"^{tmp_path / 'none'}:0: no cells folder"):
        ci_order.read_releases(tmp_path / "planned.txt", tmp_path / "none")
    assert ci_order.read_releases(tmp_path / "planned.txt", tmp_path / "cells") == {
        "ec_a_1": 1, "ec_b_1": 1, "ec_z_1": 2}


# ---------------------------------------------------------------- the stages file's reader alone

def stages_file(tmp_path, text, modules=("test_one.py", "test_two.py")):
    for m in modules:
        (tmp_path / m).write_text(PASSING.format("x"))
    (tmp_path / "stages.txt").write_text(text)
    return tmp_path / "stages.txt"


@pytest.mark.parametrize("text,line,words", [
    ("stage one\ntest_one.py\n", 0, "no 'release N' line"),
    ("release 1\n", 0, "no 'stage NAME' line"),
    ("release\nstage one\ntest_one.py\n", 1, "expected 'release N' once"),
    ("release one\nstage one\ntest_one.py\n", 1, "expected 'release N' once"),
    ("release 1\nrelease 1\nstage one\ntest_one.py\n", 2, "expected 'release N' once"),
    ("stage one\nrelease 1\ntest_one.py\n", 2, "expected 'release N' once"),
    ("release 1\nstage\ntest_one.py\n", 2, "expected 'stage NAME'"),
    ("release 1\nstage one\ntest_one.py\nstage one\ntest_two.py\n", 4, "expected 'stage NAME'"),
    ("release 1\ntest_one.py\nstage one\n", 2, "'test_one.py' before the first 'stage' line"),
    ("release 1\nstage one\ntest_one.py test_two.py\n", 3, "expected 'release N', 'stage NAME'"),
    ("release 1\nstage one\ntest_one\n", 3, "expected 'release N', 'stage NAME'"),
    ("release 1\nstage one\ntest_one.py::\n", 3, "expected 'release N', 'stage NAME'"),
    ("release 1\nstage one\ntest_one.py\nstage two\ntest_one.py\n", 5, "listed twice (line 3)"),
    ("release 1\nstage one\nstage two\ntest_two.py\n", 2, "stage 'one' lists no module or test"),
], ids=["no release", "no stage", "release alone", "release a word", "release twice",
        "release after a stage", "stage alone", "stage twice", "line before a stage",
        "two modules a line", "not a module", "no function", "module twice", "empty stage"])
def test_malformed_stages_file_names_file_and_line(tmp_path, text, line, words):
    path = stages_file(tmp_path, text)
    with pytest.raises(ci_order.StagesError) as e:
        ci_order.read_stages(path, tmp_path)
    assert str(e.value).startswith(f"{path}:{line}: ") and words in str(e.value), str(e.value)


def test_the_last_stage_may_be_empty_and_comments_are_ignored(tmp_path):
    path = stages_file(tmp_path, "# the order\nrelease 2  # central\n\nstage one\ntest_one.py "
                                 "# why\nstage later cells\n")
    s = ci_order.read_stages(path, tmp_path)
    assert s.release == 2 and [x.name for x in s.stages] == ["one", "later cells"]
    assert [(ln.module, ln.function, ln.line) for ln in s.stages[0].lines] == [("test_one.py", None, 5)]


def test_the_suites_own_stages_file_reads(tmp_path):
    """tests/stages.txt and cells/planned.txt as committed: every line names a module and
    test function that exist; the central release is 1."""
    s = ci_order.read_stages(TESTS / "stages.txt", TESTS)
    assert s.release == 1 and [x.name for x in s.stages] == [
        "central cells", "Release 1 block", "Liberty arcs", "further cells"]
    releases = ci_order.read_releases(REPO / "cells" / "planned.txt", REPO / "cells")
    assert {c for c, r in releases.items() if r == 1} == {
        "ec_c2_1", "ec_c2a_1", "ec_dff_c2mos_1", "ec_mutex_1"}
