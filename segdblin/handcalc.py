"""Simulated figures against hand calculations"""

from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path


class HandCalcError(ValueError):
    """A figure that is missing, garbled, or further from its hand calculation than allowed."""


def read_figures(text: str, names: list[str]) -> dict[str, float]:
    """Figures printed as `name = number`, each exactly once and finite, in output with no error line."""
    errors = [line.strip() for line in text.splitlines() if re.match(r"\s*error\b", line, re.I)]
    if errors:
        raise HandCalcError(f"ngspice reported: {errors[0]}")
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise HandCalcError(f"{name}: printed {len(found)} times, expected once")
        try:
            value = float(found[0])
        except ValueError:
            raise HandCalcError(f"{name}: '{found[0]}' is not a number") from None
        if not math.isfinite(value):
            raise HandCalcError(f"{name}: {value} is not finite")
        figures[name] = value
    return figures


def agree(name: str, simulated: float, hand: float, tolerance: float) -> str:
    """One line saying how far a simulated figure is from its hand figure, refused past tolerance.

    tolerance is the largest relative difference allowed, taken against the hand figure.
    """
    for label, value in (("simulated", simulated), ("hand", hand), ("tolerance", tolerance)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise HandCalcError(f"{name}: {label} figure {value!r} is not a finite number")
    if hand == 0:
        raise HandCalcError(f"{name}: a hand figure of 0 has no relative difference")
    if not 0 < tolerance < 1:
        raise HandCalcError(f"{name}: tolerance {tolerance} is not between 0 and 1, so it can't catch a factor of 2")
    difference = (simulated - hand) / hand
    line = (f"{name}: simulated {simulated:.6g} against hand {hand:.6g}, "
            f"{100 * difference:+.2f} % (tolerance {100 * tolerance:g} %)")
    if abs(difference) > tolerance:
        raise HandCalcError(line)
    return line


def run_bench(bench: Path, folder: Path, includes: dict[str, Path], timeout: int = 300) -> str:
    """Run an ngspice deck in batch from folder, with its included files swapped for others, and return the output."""
    if shutil.which("ngspice") is None:
        raise HandCalcError("ngspice is not installed")
    deck = bench.read_text()
    for include, path in includes.items():
        if include not in deck:
            raise HandCalcError(f"{bench}: no '{include}' to replace")
        deck = deck.replace(include, str(path))
    (folder / bench.name).write_text(deck)
    print(f"ngspice: {bench.name} in {folder}")
    run = subprocess.run(["ngspice", "-b", bench.name], cwd=folder, capture_output=True, text=True,
                         timeout=timeout, env={**os.environ, "OMP_NUM_THREADS": "1"})
    if run.returncode != 0:
        tail = "\n".join((run.stdout + run.stderr).splitlines()[-8:])
        raise HandCalcError(f"{bench.name}: ngspice stopped with status {run.returncode}:\n{tail}")
    return run.stdout
