"""Import levels"""

import ast
import shutil
import subprocess
from collections import deque
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "imports"

# levels of segdblin, lowest first
# The root __init__.py runs before any module of the package is imported, so it is placed lowest.
LEVELS = [
    ("units", ["__init__.py", "units.py", "netlist.py", "measure.py", "settle.py", "handcalc.py", "loopgain.py"]),
    ("kit", ["tech/", "devices.py", "modelcard.py", "ngspice.py", "drains.py"]),
    ("layout", ["layout/", "views.py", "ringcheck.py"]),
    ("blocks", ["blocks/", "build.py"]),
    ("benches", ["benches/"]),
    ("study", ["study/"]),
]


def module_name(top, relative):
    parts = relative.removesuffix(".py").split("/")
    if parts[-1] == "__init__":
        parts.pop()
    return ".".join([top, *parts])


def bound_names(tree):
    """Return the names a module binds at its top level, or None if it can bind any name."""
    names = set()
    pending = list(tree.body)
    while pending:
        node = pending.pop()
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            names.add(node.name)
            if node.name == "__getattr__":
                return None
            continue
        if isinstance(node, (ast.Import, ast.ImportFrom)):
            for alias in node.names:
                if alias.name == "*":
                    return None
                names.add(alias.asname or alias.name.split(".")[0])
            continue
        if isinstance(node, ast.Name) and isinstance(node.ctx, ast.Store):
            names.add(node.id)
        pending.extend(ast.iter_child_nodes(node))
    return names


def imported(node, name, is_package, top, modules, trees):
    """Yield (module, None) for each package module an import names, or (None, problem)."""
    if isinstance(node, ast.Import):
        for alias in node.names:
            if alias.name.split(".")[0] == top:
                yield alias.name, None
        return
    if not isinstance(node, ast.ImportFrom):
        return

    # find the module the names are taken from
    if node.level:
        parts = name.split(".") if is_package else name.split(".")[:-1]
        if node.level > len(parts):
            yield None, f'relative import "{ast.unparse(node)}" reaches above the package'
            return
        base = ".".join(parts[:len(parts) - node.level + 1])
        if node.module:
            base = f"{base}.{node.module}"
    elif node.module.split(".")[0] == top:
        base = node.module
    else:
        return

    # take each name as a submodule first, then as a name of its package
    # A name that a package's __init__.py does not bind is taken for a missing submodule, so an import
    # of a moved module such as "from segdblin.study import spice" fails like any other.
    for alias in node.names:
        submodule = f"{base}.{alias.name}"
        if submodule in modules:
            yield submodule, None
        elif alias.name == "*" or base not in trees or modules[base].name != "__init__.py":
            yield base, None
        else:
            names = bound_names(trees[base])
            yield (base if names is None or alias.name in names else submodule), None


def find_cycles(edges):
    """Return the shortest cycle through each module, as sorted lines."""
    into = {name: set() for name in edges}
    for name, targets in edges.items():
        for target in targets:
            into[target].add(name)

    found = set()
    for start in edges:
        # measure each module's distance back to start
        distance = {start: 0}
        queue = deque([start])
        while queue:
            node = queue.popleft()
            for source in into[node]:
                if source not in distance:
                    distance[source] = distance[node] + 1
                    queue.append(source)
        closing = [distance[target] for target in edges[start] if target in distance]
        if not closing:
            continue

        # Take the smallest name at every step, so the line does not depend on the order of reading.
        path = [start]
        for remaining in range(min(closing), -1, -1):
            path.append(min(target for target in edges[path[-1]] if distance.get(target) == remaining))
        cycle = path[:-1]
        first = cycle.index(min(cycle))
        cycle = cycle[first:] + cycle[:first]
        found.add("cycle: " + " -> ".join(cycle + cycle[:1]))
    return sorted(found)


def check_imports(package, levels):
    """Return a line for every breach of the import levels in a package directory."""
    package = Path(package)
    top = package.name
    if not package.is_dir():
        return [f"{package}: no such package directory"]
    files = sorted(package.rglob("*.py"))
    if not files:
        return [f"{package}: contains no Python module"]
    problems = set()

    # place every module
    modules, shown, level_of, matched = {}, {}, {}, set()
    for path in files:
        relative = path.relative_to(package).as_posix()
        name = module_name(top, relative)
        modules[name] = path
        shown[name] = f"{top}/{relative}"
        entries = [(index, entry) for index, (_, group) in enumerate(levels) for entry in group
                   if relative == entry or (entry.endswith("/") and relative.startswith(entry))]
        matched.update(entry for _, entry in entries)
        if not entries:
            problems.add(f"{shown[name]}: not placed in the level table")
        elif len(entries) > 1:
            listed = ", ".join(entry for _, entry in entries)
            problems.add(f"{shown[name]}: placed more than once in the level table ({listed})")
        else:
            level_of[name] = entries[0][0]
    for _, group in levels:
        for entry in group:
            if entry not in matched:
                problems.add(f"level table: places {entry}, which is not in {top}/")

    # parse every module
    trees = {}
    for name, path in modules.items():
        try:
            text = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            problems.add(f"{shown[name]}: cannot be read ({error})")
            continue
        try:
            trees[name] = ast.parse(text, filename=str(path))
        except SyntaxError as error:
            problems.add(f"{shown[name]}: cannot be parsed (line {error.lineno}: {error.msg})")
        except ValueError as error:
            problems.add(f"{shown[name]}: cannot be parsed ({error})")

    # resolve every import, in functions too
    edges = {name: set() for name in modules}
    for name, tree in trees.items():
        is_package = modules[name].name == "__init__.py"
        for node in ast.walk(tree):
            for target, problem in imported(node, name, is_package, top, modules, trees):
                if problem:
                    problems.add(f"{shown[name]}: {problem}")
                elif target not in modules:
                    problems.add(f"{shown[name]}: imports {target}, which is not a module of the package")
                else:
                    edges[name].add(target)

    # check the levels
    for name, targets in edges.items():
        for target in targets:
            if name in level_of and target in level_of and level_of[target] > level_of[name]:
                upper, lower = levels[level_of[target]][0], levels[level_of[name]][0]
                problems.add(f"{shown[name]}: imports {target} ({upper}) from {lower}")

    return sorted(problems) + find_cycles(edges)


def copy_package(tmp_path):
    copy = tmp_path / "segdblin"
    shutil.copytree(ROOT / "segdblin", copy, ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def apply_case(tmp_path, case):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed, so the planted case cannot be applied")
    result = subprocess.run(["patch", "-p1", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                             "--input", str(CASES / case)],
                            cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"{case} does not apply:\n{result.stdout}{result.stderr}")


def steps(line):
    names = line.removeprefix("cycle: ").split(" -> ")
    return set(zip(names, names[1:]))


def test_package_keeps_its_levels():
    print("imports: segdblin imports by level, lowest first, with no cycle")
    problems = check_imports(ROOT / "segdblin", LEVELS)
    assert not problems, "\n".join(problems)


def test_planted_upward_import_is_caught(tmp_path):
    print("imports: an import of a study inside a function of units.py is caught")
    package = copy_package(tmp_path)
    planted = "segdblin/units.py: imports segdblin.study.dual_taylor (study) from units"
    before = set(check_imports(package, LEVELS))
    assert planted not in before

    # apply the case and check again
    apply_case(tmp_path, "units_imports_study.patch")
    after = set(check_imports(package, LEVELS))
    assert planted in after, "\n".join(sorted(after))

    # Accept cycles that run through the planted import, because the study reaches units again.
    for line in after - before - {planted}:
        assert ("segdblin.units", "segdblin.study.dual_taylor") in steps(line), line


def test_planted_cycle_is_caught(tmp_path):
    print("imports: measure.py and settle.py importing each other is caught as a cycle")
    package = copy_package(tmp_path)
    planted = "cycle: segdblin.measure -> segdblin.settle -> segdblin.measure"
    before = set(check_imports(package, LEVELS))
    assert planted not in before

    # apply the case and check again
    apply_case(tmp_path, "measure_settle_cycle.patch")
    after = set(check_imports(package, LEVELS))
    assert after == before | {planted}, "\n".join(sorted(after ^ before))


SMALL_LEVELS = [
    ("low", ["__init__.py", "base.py", "low/"]),
    ("mid", ["mid/"]),
    ("high", ["high/", "flow.py"]),
]

SMALL_FILES = ["__init__.py", "base.py", "low/__init__.py", "low/one.py", "low/two.py", "low/three.py",
               "mid/__init__.py", "mid/cell.py", "high/__init__.py", "high/chip.py", "flow.py"]


def small_package(tmp_path, texts=None, levels=SMALL_LEVELS):
    """Write the small package with the given texts, the other modules empty, and check it."""
    package = tmp_path / "pkg"
    for relative in SMALL_FILES:
        (package / relative).parent.mkdir(parents=True, exist_ok=True)
        (package / relative).write_text("")
    for relative, text in (texts or {}).items():
        (package / relative).parent.mkdir(parents=True, exist_ok=True)
        if isinstance(text, bytes):
            (package / relative).write_bytes(text)
        else:
            (package / relative).write_text(text)
    return check_imports(package, levels)


def test_small_package_is_clean(tmp_path):
    print("imports: a package of empty modules, all placed, has no problem")
    assert small_package(tmp_path) == []


@pytest.mark.parametrize("text", [
    "from pkg.high.chip import run\n",
    "import pkg.high.chip\n",
    "import pkg.high.chip as chip\n",
    "def run():\n    from pkg.high.chip import run\n",
    "class Flow:\n    def run(self):\n        import pkg.high.chip\n",
    "from typing import TYPE_CHECKING\nif TYPE_CHECKING:\n    from pkg.high.chip import run\n",
    "try:\n    from ..high.chip import run\nexcept ImportError:\n    run = None\n",
])
def test_upward_import_fails(tmp_path, text):
    print("imports: an import two levels up fails, at the top level or nested")
    expected = ["pkg/low/one.py: imports pkg.high.chip (high) from low"]
    assert small_package(tmp_path, {"low/one.py": text}) == expected


@pytest.mark.parametrize("importer,text,expected", [
    ("low/one.py", "from pkg.mid import cell\n", "pkg/low/one.py: imports pkg.mid.cell (mid) from low"),
    ("mid/cell.py", "from ..high.chip import run\n", "pkg/mid/cell.py: imports pkg.high.chip (high) from mid"),
    ("base.py", "from . import flow\n", "pkg/base.py: imports pkg.flow (high) from low"),
    ("__init__.py", "from .mid.cell import run\n", "pkg/__init__.py: imports pkg.mid.cell (mid) from low"),
])
def test_import_one_level_up_fails(tmp_path, importer, text, expected):
    print("imports: an import one level up fails")
    assert small_package(tmp_path, {importer: text}) == [expected]


@pytest.mark.parametrize("importer,text", [
    ("low/one.py", "from . import two\nfrom pkg.low.three import run\nfrom .. import base\n"),
    ("low/one.py", "import pkg\nfrom pkg import base\nimport pkg.low\n"),
    ("high/chip.py", "from ..flow import run\n"),
    ("high/__init__.py", "from . import chip\nfrom .. import flow\n"),
])
def test_same_level_import_passes(tmp_path, importer, text):
    print("imports: an import of the same level passes")
    assert small_package(tmp_path, {importer: text}) == []


@pytest.mark.parametrize("importer,text", [
    ("mid/cell.py", "from ..low import one\nfrom pkg.base import run\n"),
    ("high/chip.py", "from ..mid.cell import run\nfrom pkg.low import two\n"),
    ("flow.py", "from .mid import cell\nfrom .low.one import run\nimport pkg\n"),
])
def test_downward_import_passes(tmp_path, importer, text):
    print("imports: an import of a lower level passes")
    assert small_package(tmp_path, {importer: text}) == []


@pytest.mark.parametrize("importer,text,expected", [
    ("low/one.py", "from ..high.chip import run\n", "pkg.high.chip (high)"),
    ("low/one.py", "from ..high import chip\n", "pkg.high.chip (high)"),
    ("low/one.py", "from .. import flow\n", "pkg.flow (high)"),
    ("low/__init__.py", "from ..high import chip\n", "pkg.high.chip (high)"),
    ("low/__init__.py", "from .. import flow\n", "pkg.flow (high)"),
    ("base.py", "from .mid.cell import run\n", "pkg.mid.cell (mid)"),
])
def test_relative_import_resolved(tmp_path, importer, text, expected):
    print("imports: a relative import is resolved from its module's own package")
    expected = f"pkg/{importer}: imports {expected} from low"
    assert small_package(tmp_path, {importer: text}) == [expected]


@pytest.mark.parametrize("importer,inside,beyond", [
    ("low/one.py", "from .. import base\n", "from ... import base\n"),
    ("base.py", "from . import low\n", "from .. import low\n"),
    ("low/__init__.py", "from .. import base\n", "from ... import base\n"),
    ("__init__.py", "from . import base\n", "from .. import base\n"),
])
def test_relative_import_above_package_fails(tmp_path, importer, inside, beyond):
    print("imports: a relative import reaching one step above the package fails")
    assert small_package(tmp_path / "inside", {importer: inside}) == []
    expected = f'pkg/{importer}: relative import "{beyond.strip()}" reaches above the package'
    assert small_package(tmp_path / "beyond", {importer: beyond}) == [expected]


@pytest.mark.parametrize("text,expected", [
    ("from pkg.high import chip\n", "pkg.high.chip (high)"),
    ("from pkg import flow\n", "pkg.flow (high)"),
    ("from pkg import base, flow\n", "pkg.flow (high)"),
    ("from pkg import flow, base\n", "pkg.flow (high)"),
    ("from pkg.high import CHIP_NAME\n", "pkg.high (high)"),
    ("from pkg.high import *\n", "pkg.high (high)"),
])
def test_from_package_names_submodule(tmp_path, text, expected):
    print("imports: from a package, a name is its submodule where that module exists")
    texts = {"low/one.py": text, "high/__init__.py": "CHIP_NAME = 'chip'\n"}
    assert small_package(tmp_path, texts) == [f"pkg/low/one.py: imports {expected} from low"]


@pytest.mark.parametrize("extra", ["extra.py", "other/__init__.py", "high/deep/part.py"])
def test_unplaced_module_fails(tmp_path, extra):
    print("imports: a module the level table does not place fails")
    levels = [("low", ["__init__.py", "base.py", "low/"]), ("mid", ["mid/"]),
              ("high", ["high/__init__.py", "high/chip.py", "flow.py"])]
    assert small_package(tmp_path, {extra: ""}, levels) == [f"pkg/{extra}: not placed in the level table"]


def test_import_of_unplaced_module_reports_only_the_placement(tmp_path):
    print("imports: an import of an unplaced module reports the module once, not the import")
    texts = {"extra.py": "from .flow import run\n", "low/one.py": "from pkg import extra\n"}
    assert small_package(tmp_path, texts) == ["pkg/extra.py: not placed in the level table"]


@pytest.mark.parametrize("text,expected", [
    ("def broken(:\n    pass\n", "pkg/mid/cell.py: cannot be parsed (line 1: "),
    ("import pkg.base\nif True\n", "pkg/mid/cell.py: cannot be parsed (line 2: "),
    (b"name = '\xff\xfe'\n", "pkg/mid/cell.py: cannot be read ("),
    (b"name = 1\x00\n", "pkg/mid/cell.py: cannot be parsed ("),
])
def test_garbled_module_fails(tmp_path, text, expected):
    print("imports: a module that cannot be read or parsed fails")
    problems = small_package(tmp_path, {"mid/cell.py": text, "low/one.py": "from pkg.mid import cell\n"})
    assert len(problems) == 2, problems
    assert problems[0] == "pkg/low/one.py: imports pkg.mid.cell (mid) from low"
    assert problems[1].startswith(expected), problems


@pytest.mark.parametrize("text,missing", [
    ("import pkg.gone\n", "pkg.gone"),
    ("from pkg.gone import run\n", "pkg.gone"),
    ("from .gone import run\n", "pkg.low.gone"),
    ("from . import gone\n", "pkg.low.gone"),
    ("from pkg import gone\n", "pkg.gone"),
    ("from pkg.mid.gone import run\n", "pkg.mid.gone"),
    ("import pkg.base.run\n", "pkg.base.run"),
    ("def run():\n    from pkg.high import gone\n", "pkg.high.gone"),
])
def test_missing_module_fails(tmp_path, text, missing):
    print("imports: an import of a module the package does not contain fails")
    expected = f"pkg/low/one.py: imports {missing}, which is not a module of the package"
    assert small_package(tmp_path, {"low/one.py": text}) == [expected]


def test_name_bound_in_package_passes(tmp_path):
    print("imports: a name bound in a package's __init__.py is not taken for a missing module")
    texts = {"low/__init__.py": "from .one import run\nif True:\n    LIMIT = 2\n",
             "low/two.py": "from pkg.low import run, LIMIT\nfrom . import one\n"}
    assert small_package(tmp_path, texts) == []


@pytest.mark.parametrize("texts,expected", [
    ({"low/one.py": "from . import two\n", "low/two.py": "from . import three\n",
      "low/three.py": "from . import one\n"},
     ["cycle: pkg.low.one -> pkg.low.two -> pkg.low.three -> pkg.low.one"]),
    ({"low/one.py": "from . import three\n", "low/three.py": "from . import two\n",
      "low/two.py": "from . import one\n"},
     ["cycle: pkg.low.one -> pkg.low.three -> pkg.low.two -> pkg.low.one"]),
    ({"low/three.py": "def run():\n    import pkg.low.one\n", "low/one.py": "from pkg.low.two import run\n",
      "low/two.py": "from .three import run\n"},
     ["cycle: pkg.low.one -> pkg.low.two -> pkg.low.three -> pkg.low.one"]),
])
def test_three_module_cycle_found(tmp_path, texts, expected):
    print("imports: a cycle through three modules of one level is found, in either direction")
    assert small_package(tmp_path, texts) == expected


@pytest.mark.parametrize("texts,expected", [
    ({"low/one.py": "from . import two\n", "low/two.py": "from . import three\n"}, []),
    ({"low/one.py": "from . import two, three\n", "low/two.py": "from . import three\n"}, []),
    ({"low/one.py": "from . import one\n"}, ["cycle: pkg.low.one -> pkg.low.one"]),
    ({"low/one.py": "from . import two\n", "low/two.py": "from . import one\n"},
     ["cycle: pkg.low.one -> pkg.low.two -> pkg.low.one"]),
    ({"low/one.py": "from . import two, three\n", "low/two.py": "from . import one\n",
      "low/three.py": "from . import one\n"},
     ["cycle: pkg.low.one -> pkg.low.three -> pkg.low.one", "cycle: pkg.low.one -> pkg.low.two -> pkg.low.one"]),
    ({"low/__init__.py": "from . import one\n", "low/one.py": "from pkg.low import two\n",
      "low/two.py": "import pkg.low\n"},
     ["cycle: pkg.low -> pkg.low.one -> pkg.low.two -> pkg.low"]),
])
def test_cycle_needs_its_closing_import(tmp_path, texts, expected):
    print("imports: a chain passes, and the import that closes it into a cycle fails")
    assert small_package(tmp_path, texts) == expected


def test_cycle_across_levels_reports_both_rules(tmp_path):
    print("imports: a cycle across levels is reported as an upward import and as a cycle")
    texts = {"low/one.py": "def run():\n    from pkg.mid import cell\n", "mid/cell.py": "from ..low import one\n"}
    expected = ["pkg/low/one.py: imports pkg.mid.cell (mid) from low",
                "cycle: pkg.low.one -> pkg.mid.cell -> pkg.low.one"]
    assert small_package(tmp_path, texts) == expected


def test_outside_imports_ignored(tmp_path):
    print("imports: imports of other packages are ignored, even with a similar name")
    text = ("from __future__ import annotations\nimport os\nimport numpy as np\n"
            "import pkgx.high\nfrom pkg_tools import flow\n")
    assert small_package(tmp_path, {"low/one.py": text}) == []


@pytest.mark.parametrize("levels,expected", [
    ([("low", ["__init__.py", "base.py", "low/"]), ("mid", ["mid/", "gone.py"]), ("high", ["high/", "flow.py"])],
     ["level table: places gone.py, which is not in pkg/"]),
    ([("low", ["__init__.py", "base.py", "low/", "low/one.py"]), ("mid", ["mid/"]), ("high", ["high/", "flow.py"])],
     ["pkg/low/one.py: placed more than once in the level table (low/, low/one.py)"]),
    ([("low", ["__init__.py", "base.py", "low/"]), ("mid", ["mid/", "low/one.py"]), ("high", ["high/", "flow.py"])],
     ["pkg/low/one.py: placed more than once in the level table (low/, low/one.py)"]),
    ([("low", ["__init__.py", "base.py", "low/"]), ("mid", ["mid/"]), ("high", ["high", "flow.py"])],
     ["level table: places high, which is not in pkg/", "pkg/high/__init__.py: not placed in the level table",
      "pkg/high/chip.py: not placed in the level table"]),
])
def test_level_table_faults_fail(tmp_path, levels, expected):
    print("imports: a level table that places a module twice or names a missing one fails")
    assert small_package(tmp_path, levels=levels) == expected


def test_missing_package_fails(tmp_path):
    print("imports: a missing or empty package directory fails")
    package = tmp_path / "pkg"
    assert check_imports(package, SMALL_LEVELS) == [f"{package}: no such package directory"]
    package.mkdir()
    (package / "notes.txt").write_text("")
    assert check_imports(package, SMALL_LEVELS) == [f"{package}: contains no Python module"]
