"""ngspice runs"""

from __future__ import annotations

import math
import os
import pathlib
import re
import shutil
import subprocess

import numpy as np


class RunError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


class OutputError(ValueError):
    """An ngspice output that cannot be read."""


# The machine's ngspice runs two OpenMP threads unless told otherwise, and its second thread only spins,
# so every deck sets one thread first in its control section
ONE_THREAD = "set num_threads=1"

ERROR_LINE = re.compile(r"\berrors?\b|could not find|no convergence|no such command|simulation\(s\) aborted", re.I)


def kit_root() -> pathlib.Path:
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def library_path() -> pathlib.Path:
    return kit_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def check_errors(text: str):
    """Raise RunError on the first line of an ngspice log that reports an error.

    The word must stand alone, so a printed figure such as error_db = 0.27 is not an error line.
    """
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise RunError(f"ngspice reported: {line.strip()}")


def run_deck(folder: pathlib.Path, name: str, text: str, end: str) -> str:
    """Run one deck in batch on one thread from folder, keep its log beside it, and return the log.

    The log must hold no error line, and a line that starts with end, which the deck prints last.
    A run is bounded by the deck's own counts (time steps, points, iteration limits), never by a time.
    """
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not installed")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)

    # run on one thread, with the kit where the deck's library path says
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK_ROOT=str(kit_root()))
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True, env=environment)
    log = result.stdout + result.stderr
    log_path = folder / f"{pathlib.Path(name).stem}.log"
    log_path.write_text(log)

    # judge the log
    if result.returncode != 0:
        raise RunError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
    try:
        check_errors(log)
    except RunError as error:
        raise RunError(f"{name}: {error}, see {log_path}") from None
    if not re.search(rf"^\s*{re.escape(end)}(\s|$)", log, re.M):
        raise RunError(f"{name}: ngspice log ends before {end}, see {log_path}")
    return log


def kept_deck(bench: pathlib.Path, replacements: dict[str, object]) -> str:
    """The text of a deck of benches/ with each key replaced by its value, every key present."""
    bench = pathlib.Path(bench)
    if not bench.is_file():
        raise RunError(f"{bench}: no such deck")
    text = bench.read_text()
    for old, new in replacements.items():
        if old not in text:
            raise RunError(f"{bench}: no '{old}' to replace")
        text = text.replace(old, str(new))
    return text


def run_kept(bench: pathlib.Path, folder: pathlib.Path, replacements: dict[str, object], end: str) -> str:
    """Run a deck of benches/ from folder with its replacements made, and return the log."""
    return run_deck(folder, pathlib.Path(bench).name, kept_deck(bench, replacements), end)


def read_figures(text: str, names: list[str]) -> dict[str, float]:
    """Figures printed as `name = number`, each exactly once and finite, in a log with no error line."""
    check_errors(text)
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise OutputError(f"{name}: printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise OutputError(f"{name}: '{found[0]}' is not a number") from None
        if not math.isfinite(value):
            raise OutputError(f"{name}: {value} is not finite")
        figures[name] = value
    return figures


def parse_table(path, rows, names, scale="v-sweep"):
    """Read one wrdata table of the named vectors and return it as arrays.

    rows is the row count the deck must have written, or None for any count of at least 2; the
    scale (the sweep or time) is returned under its own name when rows is None.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: no such output")
    text = path.read_text().splitlines()
    if not text:
        raise OutputError(f"{path}: empty output")

    # check the header
    header = text[0].split()
    if header != [scale, *names]:
        raise OutputError(f"{path}:1: unexpected header {text[0].strip()!r}")

    # read every row
    values = []
    for number, line in enumerate(text[1:], start=2):
        fields = line.split()
        if len(fields) != len(names) + 1:
            raise OutputError(f"{path}:{number}: {len(fields)} fields, expected {len(names) + 1}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise OutputError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if not all(math.isfinite(each) for each in row):
            raise OutputError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        values.append(row)
    if rows is None and len(values) < 2:
        raise OutputError(f"{path}: {len(values)} rows, at least 2 are needed")
    if rows is not None and len(values) != rows:
        raise OutputError(f"{path}: {len(values)} rows, expected {rows}")

    array = np.array(values)
    table = {name: array[:, index + 1] for index, name in enumerate(names)}
    if rows is None:
        table[scale] = array[:, 0]
    return table


def read_printed(text: str, names: list[str]) -> dict[str, np.ndarray]:
    """Read the one table that ngspice's print command wrote for the named vectors."""
    header = re.compile(r"^Index\s+v-sweep\s+" + r"\s+".join(re.escape(name) for name in names) + r"\s*$")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if header.match(line)]
    if len(starts) != 1:
        raise OutputError(f"table of {' '.join(names)}: printed {len(starts)} times, expected once")

    # read rows up to the first line that is neither a row nor a rule
    rows = []
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            if rows:
                break
            continue
        if not words[0].isdigit():
            break
        if int(words[0]) != len(rows) or len(words) != len(names) + 2:
            raise OutputError(f"table of {' '.join(names)}: cannot read row {line.strip()!r}")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise OutputError(f"table of {' '.join(names)}: cannot read row {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise OutputError(f"table of {' '.join(names)}: non-finite value in {line.strip()!r}")
        rows.append(row)
    if len(rows) < 3:
        raise OutputError(f"table of {' '.join(names)}: {len(rows)} rows, at least 3 are needed")

    array = np.array(rows)
    return {name: array[:, index] for index, name in enumerate(["v-sweep", *names])}
