"""Drain capacitance balance"""

from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .devices import MOS_KINDS, KitError
from .modelcard import SCALES, ModelCardError, read_bin
from .units import Capacitance, Length, require

LIMIT = 0.03
PREFIX = "sky130_fd_pr__"
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?", re.I)
SIZES = ("l", "w", "ad", "pd", "as", "ps")


class DrainError(ValueError):
    """A netlist that cannot be read, or a net whose capacitance cannot be counted."""


@dataclass(frozen=True)
class Transistor:
    """One transistor line; areas in um2 and perimeters in um, as Magic writes them."""

    name: str
    drain: str
    gate: str
    source: str
    body: str
    device: str
    l: Length
    w: Length
    drain_area: float
    drain_perimeter: float
    source_area: float
    source_perimeter: float
    where: str


@dataclass(frozen=True)
class Instance:
    """A subcircuit line of any other model."""

    name: str
    nodes: tuple[str, ...]
    model: str
    where: str


@dataclass(frozen=True)
class Passive:
    """A resistor (ohms) or capacitor (farads) between two nodes."""

    name: str
    first: str
    second: str
    value: float
    where: str


@dataclass(frozen=True)
class Netlist:
    path: Path
    name: str
    ports: tuple[str, ...]
    transistors: tuple[Transistor, ...]
    instances: tuple[Instance, ...]
    resistors: tuple[Passive, ...]
    capacitors: tuple[Passive, ...]


@dataclass(frozen=True)
class NetCapacitance:
    net: str
    junction: Capacitance
    wiring: Capacitance

    @property
    def total(self) -> Capacitance:
        return self.junction + self.wiring


@dataclass(frozen=True)
class Junction:
    """Zero-bias junction capacitance of one bin, per area (F/m2) and per length (F/m)."""

    area: float
    sidewall: float
    gate_edge: float

    def capacitance(self, area: float, perimeter: float, width: Length) -> float:
        """Capacitance in farads of one terminal of area um2 and perimeter um, the gate edge included."""
        microns = width.microns
        return (self.area * area * 1e-12 + self.sidewall * max(perimeter - microns, 0.0) * 1e-6
                + self.gate_edge * microns * 1e-6)


def net_name(node: str) -> str:
    return node.partition("__")[0] or node


def _number(text: str, where: str, line: str, scaled: bool) -> float:
    match = NUMBER.fullmatch(text)
    if not match or (match.group(2) and not scaled):
        raise DrainError(f"{where}: cannot read the number {text!r} in {line!r}")
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise DrainError(f"{where}: {text!r} is not finite in {line!r}")
    return value


def _logical_lines(path: Path, text: str) -> list[tuple[int, str]]:
    """Lines with continuations joined and comments dropped, each with its first line number."""
    lines: list[tuple[int, str]] = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise DrainError(f"{path}:{number}: continuation with nothing before it: {stripped!r}")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((number, stripped))
    return lines


def _instance(line: str, where: str) -> Transistor | Instance:
    words = re.sub(r"\s*=\s*", "=", line).split()
    split = next((index for index, word in enumerate(words) if "=" in word), len(words))
    head, tail = words[:split], words[split:]
    if len(head) < 3:
        raise DrainError(f"{where}: cannot read the instance {line!r}")
    name, nodes, model = head[0], tuple(head[1:-1]), head[-1]

    # read the name=value pairs
    parameters: dict[str, str] = {}
    for word in tail:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or not value or "=" in value or key in parameters:
            raise DrainError(f"{where}: cannot read {word!r} in {line!r}")
        parameters[key] = value

    device = model.lower().removeprefix(PREFIX)
    if not model.lower().startswith(PREFIX) or device not in MOS_KINDS:
        return Instance(name, nodes, model, where)

    # check a transistor's terminals and sizes
    if len(nodes) != 4:
        raise DrainError(f"{where}: {model} needs 4 nodes, {len(nodes)} given in {line!r}")
    missing = [key for key in SIZES if key not in parameters]
    if missing:
        raise DrainError(f"{where}: no {', '.join(missing)} in {line!r}")
    sizes = {key: _number(parameters[key], where, line, scaled=False) for key in SIZES}
    for key in ("nf", "m", "mult"):
        if key in parameters and _number(parameters[key], where, line, scaled=False) != 1:
            raise DrainError(f"{where}: {key}={parameters[key]} in {line!r}; only single devices are counted")
    if sizes["l"] <= 0 or sizes["w"] <= 0 or min(sizes.values()) < 0:
        raise DrainError(f"{where}: a size is out of range in {line!r}")
    try:
        l, w = Length.um(sizes["l"]), Length.um(sizes["w"])
    except ValueError as error:
        raise DrainError(f"{where}: {error} in {line!r}") from None
    return Transistor(name, *nodes, device, l, w, sizes["ad"], sizes["pd"], sizes["as"], sizes["ps"], where)


def _passive(line: str, where: str) -> Passive:
    words = line.split()
    if len(words) != 4:
        raise DrainError(f"{where}: cannot read {line!r}")
    value = _number(words[3], where, line, scaled=True)
    if value < 0:
        raise DrainError(f"{where}: negative value in {line!r}")
    return Passive(words[0], words[1], words[2], value, where)


def read_netlist(path) -> Netlist:
    """Read the one subcircuit of a Magic-extracted netlist, refusing any line it cannot read."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DrainError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise DrainError(f"{path}: cannot read: {error}") from None

    name, ports, ended, finished = None, (), False, False
    transistors, instances, resistors, capacitors = [], [], [], []
    for number, line in _logical_lines(path, text):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()
        if finished:
            raise DrainError(f"{where}: line after .end: {line!r}")

        # follow the subcircuit's start and end
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise DrainError(f"{where}: unexpected {line!r}, one subcircuit is read")
            name, ports = words[1], tuple(words[2:])
        elif keyword == ".ends":
            if name is None or ended or words[1:] not in ([], [name]):
                raise DrainError(f"{where}: unexpected {line!r}")
            ended = True
        elif keyword == ".end" and len(words) == 1:
            finished = True
        elif name is None or ended:
            raise DrainError(f"{where}: outside the subcircuit: {line!r}")

        # read the elements
        elif keyword[0] == "x":
            element = _instance(line, where)
            (transistors if isinstance(element, Transistor) else instances).append(element)
        elif keyword[0] == "r":
            resistors.append(_passive(line, where))
        elif keyword[0] == "c":
            capacitors.append(_passive(line, where))
        else:
            raise DrainError(f"{where}: cannot read {line!r}")

    if name is None:
        raise DrainError(f"{path}: no .subckt")
    if not ended:
        raise DrainError(f"{path}: {name} has no .ends")
    return Netlist(path, name, ports, tuple(transistors), tuple(instances), tuple(resistors), tuple(capacitors))


@lru_cache(maxsize=None)
def junction(device: str, l: Length, w: Length) -> Junction:
    """Junction coefficients of the kit's tt bin for one finger of l by w."""
    card = read_bin(device, l, w)
    permod = card.value("permod")
    if permod != 1:
        raise DrainError(f"{card.model}: permod = {permod:g}, and the count takes the perimeter to hold "
                         f"the gate edge (permod 1)")
    for name in ("cjd", "cjswd", "cjswgd"):
        if card.scope.find(name):
            raise DrainError(f"{card.model}: sets {name}, and the count gives the drain the source's values")
    return Junction(card.value("cjs"), card.value("cjsws"), card.value("cjswgs"))


def drain_capacitance(netlist: Netlist, net: str) -> NetCapacitance:
    """Junction capacitance of every drain and source on the net, and its wiring capacitance."""
    wanted = net.casefold()

    def on(node: str) -> bool:
        return net_name(node).casefold() == wanted

    # refuse devices whose capacitance is not counted
    for instance in netlist.instances:
        if any(on(node) for node in instance.nodes):
            raise DrainError(f"{instance.where}: {instance.name} ({instance.model}) is on net {net}, "
                             f"and only transistor junctions are counted")

    # sum the junctions
    found = False
    junctions = 0.0
    for transistor in netlist.transistors:
        if not any(on(node) for node in (transistor.drain, transistor.gate, transistor.source, transistor.body)):
            continue
        found = True
        terminals = ((transistor.drain, transistor.drain_area, transistor.drain_perimeter),
                     (transistor.source, transistor.source_area, transistor.source_perimeter))
        for node, area, perimeter in terminals:
            if not on(node):
                continue
            try:
                coefficients = junction(transistor.device, transistor.l, transistor.w)
            except (DrainError, ModelCardError, KitError) as error:
                raise DrainError(f"{transistor.where}: {transistor.name}: {error}") from None
            junctions += coefficients.capacitance(area, perimeter, transistor.w)
    if not found:
        raise DrainError(f"{netlist.path}: net {net} is on no device terminal")

    # sum the capacitors that cross the net's edge
    wiring = sum(capacitor.value for capacitor in netlist.capacitors if on(capacitor.first) != on(capacitor.second))
    return NetCapacitance(net, Capacitance(junctions), Capacitance(wiring))


def balance(first: Capacitance, second: Capacitance) -> float:
    """(larger - smaller) / smaller."""
    require("first", first, Capacitance)
    require("second", second, Capacitance)
    smaller, larger = sorted((first, second))
    if smaller.value <= 0:
        raise DrainError(f"cannot compare {first} with {second}")
    return (larger - smaller).value / smaller.value


def balanced(first: Capacitance, second: Capacitance, limit: float = LIMIT) -> bool:
    # allow for rounding in the last digits, so that a difference of exactly the limit passes
    return balance(first, second) <= limit * (1 + 1e-9)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m segdblin.drains",
                                     description="Compare the capacitance of two drain nets of an extracted netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", nargs=2, metavar="NET")
    parser.add_argument("--limit", type=float, default=LIMIT * 100, metavar="PERCENT")
    args = parser.parse_args(argv)
    if not (math.isfinite(args.limit) and args.limit >= 0):
        parser.error(f"--limit {args.limit:g}: expected a percentage of 0 or more")
    if args.nets[0].casefold() == args.nets[1].casefold():
        parser.error(f"both nets are {args.nets[0]}")

    # count both nets
    try:
        netlist = read_netlist(args.netlist)
        figures = [drain_capacitance(netlist, net) for net in args.nets]
        difference = balance(figures[0].total, figures[1].total)
    except DrainError as error:
        print(f"drains: {error}")
        print("drain balance: FAIL")
        return 2

    # report
    print(f"drains: {netlist.path} ({netlist.name})")
    for figure in figures:
        print(f"{figure.net}: junction {figure.junction.value * 1e15:.4f} fF, wiring "
              f"{figure.wiring.value * 1e15:.4f} fF, total {figure.total.value * 1e15:.4f} fF")
    print(f"difference: {difference * 100:.3f} % (limit {args.limit:g} %)")
    passed = balanced(figures[0].total, figures[1].total, args.limit / 100)
    print(f"drain balance: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
