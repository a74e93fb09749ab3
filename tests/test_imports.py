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
    ("units", ["__init__.py", "units.py", "netlist.py", "measure.py", "settle.py", "handcalc.py"]),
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

