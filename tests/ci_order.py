"""The order CI runs the test suite in, inside one pytest session (the mission's CI
paragraph: the central cells and the routed block first, the sequential cells' Liberty
arcs next, more cells only after these pass).

Two plain-text files decide it:
  tests/stages.txt     the stages in order, each with the test modules (and single
                       tests) that belong to it, and the release of the central cells
  cells/planned.txt    each cell's release (NAME RELEASE KIND a line)

An item's stage, first rule that applies:
  1. it names a cell (a parameter equal to the cell's name, or the name a word of its
     parameter id) of a release other than the central one: the last stage;
  2. a test line (MODULE::FUNCTION) of stages.txt matches it: that line's stage;
  3. a module line (MODULE) matches its module: that line's stage;
  4. otherwise it has no stage: an error at collection, never a default.
Two lines of different stages matching at one rule is an error too.

CiOrder is the pytest plugin (tests/conftest.py registers it): it sorts the items by
stage (stable within a stage), gives each its stage, and when the last item of a stage
has run and one of that stage's items failed or errored, it stops the session with a
message naming the stage and its failed tests; the run exits non-zero (pytest's exit 2,
interrupted). --stages prints each item's stage, the count of each stage, the modules
split across stages and the module fixtures a split sets up more than once.

When each cell's sign-off starts is tests/background.py's (the central cells' at the end
of collection, the further cells' once a job slot stands idle).
"""
import fnmatch
import re
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from common.errors import FileLineError

STAGE = pytest.StashKey[str]()
# a module (a path under tests/ ending in .py), optionally ::FUNCTION; * ? [] glob
PATTERN = re.compile(r"^[\w*?\[\]/.-]+\.py(::[\w*?\[\]]+)?$")
DEF = re.compile(r"^\s*(?:async\s+)?def\s+(\w+)\s*\(", re.M)


class StagesError(FileLineError):
    """A fault in stages.txt or planned.txt at one line (0: the file as a whole)."""


@dataclass
class Line:
    module: str             # glob on the module's path under the tests folder
    function: str | None    # glob on the test function's name; None: the whole module
    line: int


@dataclass
class Stage:
    name: str
    line: int
    lines: list = field(default_factory=list)


@dataclass
class Stages:
    path: Path
    release: int            # the central cells' release
    stages: list


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as e:
        raise StagesError(path, 0, f"cannot read: {e.strerror}")


def _words(raw):
    return raw.split("#", 1)[0].split()


def read_stages(path, tests):
    """Stages of stages.txt, each module or test line checked against the tests folder:
    a line naming no module there, or no test function of it, is an error."""
    release, stages, seen = None, [], {}
    modules = module_files(tests)
    for ln, raw in enumerate(_read(path).splitlines(), 1):
        words = _words(raw)
        if not words:
            continue
        if words[0] == "release":
            if len(words) != 2 or not words[1].isdigit() or release is not None or stages:
                raise StagesError(path, ln, "expected 'release N' once, before the first stage")
            release = int(words[1])
        elif words[0] == "stage":
            name = " ".join(words[1:])
            if not name or name in [s.name for s in stages]:
                raise StagesError(path, ln, "expected 'stage NAME', a name no other stage has")
            stages.append(Stage(name, ln))
        else:
            if len(words) != 1 or not PATTERN.match(words[0]):
                raise StagesError(path, ln, f"'{raw.strip()}': expected 'release N', 'stage NAME', "
                                            "MODULE.py or MODULE.py::FUNCTION")
            if not stages:
                raise StagesError(path, ln, f"'{words[0]}' before the first 'stage' line")
            if words[0] in seen:
                raise StagesError(path, ln, f"'{words[0]}' is listed twice (line {seen[words[0]]})")
            seen[words[0]] = ln
            module, _, function = words[0].partition("::")
            stages[-1].lines.append(_checked(Line(module, function or None, ln), modules, path, tests))
    if release is None:
        raise StagesError(path, 0, "no 'release N' line (the central cells' release)")
    if not stages:
        raise StagesError(path, 0, "no 'stage NAME' line")
    for s in stages[:-1]:
        if not s.lines:
            raise StagesError(path, s.line, f"stage '{s.name}' lists no module or test")
    return Stages(Path(path), release, stages)


def module_files(tests):
    """{path under the tests folder (posix): its Path} of every Python file there."""
    tests = Path(tests)
    return {p.relative_to(tests).as_posix(): p for p in sorted(tests.rglob("*.py"))}


def _checked(line, modules, path, tests):
    hits = [m for m in modules if fnmatch.fnmatchcase(m, line.module)]
    if not hits:
        raise StagesError(path, line.line, f"no test module {line.module} in {tests}")
    if line.function and not any(fnmatch.fnmatchcase(f, line.function)
                                 for m in hits for f in DEF.findall(modules[m].read_text())):
        raise StagesError(path, line.line, f"no test function {line.function} in {line.module}")
    return line


def read_releases(planned, cells):
    """{cell: release} of planned.txt (NAME RELEASE KIND a line, # comments); every cell
    folder of cells/ (one with its description) must have its line."""
    releases = {}
    if not Path(cells).is_dir():
        raise StagesError(cells, 0, "no cells folder: the cells' releases cannot be checked")
    for ln, raw in enumerate(_read(planned).splitlines(), 1):
        words = _words(raw)
        if not words:
            continue
        if len(words) != 3 or not words[1].isdigit() or words[0] in releases:
            raise StagesError(planned, ln, "expected: NAME RELEASE KIND (a cell named once)")
        releases[words[0]] = int(words[1])
    for folder in sorted(Path(cells).iterdir()):
        if (folder / f"{folder.name}.toml").exists() and folder.name not in releases:
            raise StagesError(planned, 0, f"cells/{folder.name} has no line: its release "
                                          "cannot be read")
    return releases


def _param_names(value):
    """Every string inside a parameter value (tuples, lists, sets, dicts' values)."""
    if isinstance(value, str):
        yield value
    elif isinstance(value, (tuple, list, set, frozenset)):
        for v in value:
            yield from _param_names(v)
    elif isinstance(value, dict):
        for v in value.values():
            yield from _param_names(v)


def named_cells(item, names):
    """The cells of `names` an item names: a parameter equal to the name, or the name a
    word of its parameter id (the part of its name after the function's)."""
    ident = item.name[len(getattr(item, "originalname", item.name)):]
    found = {n for n in names if re.search(rf"(?<![\w]){re.escape(n)}(?![\w])", ident)}
    callspec = getattr(item, "callspec", None)
    if callspec is not None:
        for value in callspec.params.values():
            found |= {s for s in _param_names(value) if s in names}
    return found


def _module_of(item, tests):
    try:
        return Path(item.path).resolve().relative_to(Path(tests).resolve()).as_posix()
    except ValueError:
        return Path(item.path).name


def _matching(stages, module, function):
    """{stage index} of the lines matching at rule 2 (function given) or rule 3."""
    return {k for k, s in enumerate(stages.stages) for ln in s.lines
            if fnmatch.fnmatchcase(module, ln.module)
            and (ln.function is None if function is None
                 else ln.function is not None and fnmatch.fnmatchcase(function, ln.function))}


def stage_of(item, stages, releases, tests):
    """(stage index, why) of one item by the rules of the module docstring; a StagesError
    where none or two stages apply."""
    further = sorted(c for c in named_cells(item, releases) if releases[c] != stages.release)
    if further:
        return len(stages.stages) - 1, "names " + ", ".join(f"{c} (release {releases[c]})"
                                                            for c in further)
    module = _module_of(item, tests)
    function = getattr(item, "originalname", item.name)
    for rule, fn in (("test", function), ("module", None)):
        hits = _matching(stages, module, fn)
        if len(hits) > 1:
            raise StagesError(stages.path, 0, f"{item.nodeid}: its {rule} is listed under "
                                              f"several stages: "
                              + ", ".join(stages.stages[k].name for k in sorted(hits)))
        if hits:
            return hits.pop(), f"{rule} {module}" + (f"::{function}" if fn else "")
    raise StagesError(stages.path, 0, f"{item.nodeid}: no stage lists its module {module} "
                                      f"or the test, and it names no cell of a release other "
                                      f"than {stages.release}: list it under a stage")


def addoption(parser):
    parser.addoption("--stages", action="store_true", dest="ci_stages",
                     help="print each test's CI stage (tests/stages.txt), each stage's count "
                          "and the modules split across stages")


class CiOrder:
    """The pytest plugin: the files are read at collection, so that a fault in them is a
    usage error (FILE:LINE: message), not an import failure of conftest.py."""

    def __init__(self, stages, planned, cells, tests):
        self.files = (Path(stages), Path(planned), Path(cells), Path(tests))
        self.stages = self.releases = self.session = None
        self.index, self.why, self.last, self.failed = {}, {}, {}, {}

    def load(self):
        """Stages and releases, read once."""
        if self.stages is None:
            stages, planned, cells, tests = self.files
            self.releases = read_releases(planned, cells)
            self.stages = read_stages(stages, tests)
        return self.stages

    def central(self, cell):
        """A cell of the central release (cells of no release line are not)."""
        self.load()
        return self.releases.get(cell) == self.stages.release

    @pytest.hookimpl(trylast=True)
    def pytest_collection_modifyitems(self, session, config, items):
        """Runs after pytest's own deselection (-k, -m, --deselect): the items left are
        sorted by stage, each keeping its place within its stage."""
        try:
            stages = self.load()
            placed = [(stage_of(item, stages, self.releases, self.files[3]), n, item)
                      for n, item in enumerate(items)]
        except FileLineError as e:
            raise pytest.UsageError(str(e)) from None
        placed.sort(key=lambda p: (p[0][0], p[1]))
        for (k, why), _, item in placed:
            item.stash[STAGE] = stages.stages[k].name
            self.index[item.nodeid] = k
            self.why[item.nodeid] = why
        items[:] = [item for _, _, item in placed]

    def pytest_collection_finish(self, session):
        """The last item of each stage, among the items that will run (nothing where the
        ordering stopped on an error: pytest calls this hook after it too)."""
        self.session = session
        if any(item.nodeid not in self.index for item in session.items):
            return
        self.last = {}
        for item in session.items:
            self.last[self.index[item.nodeid]] = item.nodeid
        if session.config.getoption("ci_stages"):
            tr = session.config.pluginmanager.get_plugin("terminalreporter")
            for line in self.listing(session.items):
                tr.write_line(line)

    def pytest_runtest_logreport(self, report):
        """A failure in any phase counts for the item's stage; after the last item's
        teardown, a stage with a failure stops the session if a later stage has items."""
        k = self.index.get(report.nodeid)
        if k is None:
            return
        if report.failed and report.nodeid not in self.failed.setdefault(k, []):
            self.failed[k].append(report.nodeid)
        if report.when != "teardown" or self.last.get(k) != report.nodeid or not self.failed.get(k):
            return
        later = [self.stages.stages[j].name for j in sorted(self.last) if j > k]
        if later:
            self.session.shouldstop = stop_message(self.stages.stages[k].name, self.failed[k], later)

    def listing(self, items):
        """Lines of --stages: each stage's count, the modules split, the module fixtures set
        up more than once, each item's stage."""
        stages = self.stages.stages
        counts = [0] * len(stages)
        per_module = {}
        for item in items:
            k = self.index[item.nodeid]
            counts[k] += 1
            mod = per_module.setdefault(item.nodeid.split("::")[0], {})
            mod[k] = mod.get(k, 0) + 1
        out = [f"CI stages ({self.stages.path}), in order:"]
        out += [f"  {k + 1}. {s.name}: {counts[k]} tests" for k, s in enumerate(stages)]
        split = {m: ks for m, ks in per_module.items() if len(ks) > 1}
        out.append(f"modules split across stages: {len(split)}")
        out += [f"  {m}: " + ", ".join(f"{stages[k].name} {n}" for k, n in sorted(ks.items()))
                for m, ks in split.items()]
        again = set_up_again(items)
        out.append(f"module fixtures set up more than once in this order: {len(again)}")
        out += [f"  {m}: " + ", ".join(f"{f} {n} times" for f, n in sorted(fs.items()))
                for m, fs in again.items()]
        out.append("each test's stage (and the rule that put it there):")
        out += [f"  {stages[self.index[i.nodeid]].name} | {i.nodeid} | {self.why[i.nodeid]}"
                for i in items]
        return out


def module_fixtures(item):
    """The module-scoped fixtures an item uses, directly or through other fixtures (read
    from pytest's fixture info of the item, a private attribute: none where absent)."""
    info = getattr(item, "_fixtureinfo", None)
    if info is None:
        return set()
    return {name for name, defs in info.name2fixturedefs.items()
            if defs and defs[-1].scope == "module"}


def set_up_again(items):
    """{module: {fixture: times}} of the module fixtures pytest sets up more than once in
    this order of items: it tears a module's fixtures down when the next item is of
    another module, so it sets one up once per unbroken run of the module's items that
    holds an item using it."""
    runs, prev = {}, None
    for item in items:
        module = item.nodeid.split("::")[0]
        if module != prev:
            runs.setdefault(module, []).append(set())
            prev = module
        runs[module][-1] |= module_fixtures(item)
    again = {}
    for module, blocks in runs.items():
        for f in sorted(set().union(*blocks)):
            n = sum(f in b for b in blocks)
            if n > 1:
                again.setdefault(module, {})[f] = n
    return again


def stop_message(stage, failed, later):
    n = len(failed)
    return (f"stage '{stage}' failed ({n} test{'s' if n != 1 else ''}: {', '.join(failed)}): "
            f"the later stages did not run ({', '.join(later)})")
