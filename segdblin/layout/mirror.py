"""Ratioed current mirrors"""

from __future__ import annotations

from dataclasses import dataclass
from fractions import Fraction
from numbers import Real

from ..devices import Mosfet
from ..netlist import Subcircuit
from .geometry import Cell
from ..views import Primitive
from .pair import Side, draw_matched, matched_subcircuit

REFERENCE = "REF"


def whole_units(field: str, value) -> int:
    """A count of unit devices, refused unless it is a whole number of at least 1."""
    if isinstance(value, bool) or not isinstance(value, Real):
        raise TypeError(f"{field}: expected a whole number of units, got {value!r}")
    exact = Fraction(value)
    if exact.denominator != 1:
        raise ValueError(f"{field}: {value} units can't be built from whole unit devices")
    if exact < 1:
        raise ValueError(f"{field}: {value} is below 1 unit")
    return int(exact)


@dataclass(frozen=True)
class Mirror(Primitive):
    """A diode-connected reference and its outputs, each a whole number of equal units.

    unit gives the finger width, length and fingers of one unit. ratio lists the units of the
    reference first and then of each output, so (1, 4) is a 1:4 mirror and (2, 3, 3) gives two
    outputs of 1.5 times the reference. Every unit has an even number of fingers, so it starts and
    ends on a source column and units of any device can sit side by side.
    """

    unit: Mosfet
    ratio: tuple[int, ...]

    def __post_init__(self):
        if self.unit.fingers % 2:
            raise ValueError(f"unit: {self.unit.fingers} fingers, a unit needs an even number "
                             "so that it starts and ends on a source column")
        if isinstance(self.ratio, (str, bytes)) or not hasattr(self.ratio, "__iter__"):
            raise TypeError(f"ratio: expected whole numbers of units, got {self.ratio!r}")
        ratio = tuple(whole_units(f"ratio[{index}]", value) for index, value in enumerate(self.ratio))
        if len(ratio) < 2:
            raise ValueError(f"ratio: {len(ratio)} entries, a mirror needs a reference and an output")
        object.__setattr__(self, "ratio", ratio)

    @property
    def outputs(self) -> list[str]:
        count = len(self.ratio) - 1
        return ["OUT"] if count == 1 else [f"OUT{index + 1}" for index in range(count)]

    @property
    def sides(self) -> dict[str, Side]:
        sides = {REFERENCE: Side("IN", "IN", "S")}
        sides.update({out: Side(out, "IN", "S") for out in self.outputs})
        return sides

    @property
    def ports(self) -> list[str]:
        return ["IN", *self.outputs, "S", "B"]

    @property
    def units(self) -> list[str]:
        """Every unit in row order, reference and outputs spread symmetrically about the centre."""
        counts = dict(zip([REFERENCE, *self.outputs], self.ratio))
        keys = list(counts)

        # half of each device, spread evenly over the left half
        placed = []
        for key, count in counts.items():
            half = count // 2
            placed += [((index + 0.5) / half, keys.index(key), key) for index in range(half)]
        left = [key for _, _, key in sorted(placed)]

        # odd units in the middle, the reference at the centre
        middle: list[str] = []
        for turn, key in enumerate(key for key in keys if counts[key] % 2):
            if turn % 2:
                middle.insert(0, key)
            else:
                middle.append(key)
        return left + middle + left[::-1]

    @property
    def rows(self) -> list[list[str | None]]:
        fingers = [key for key in self.units for _ in range(self.unit.fingers)]
        return [[None] + fingers + [None]]

    def draw(self, name: str) -> tuple[Cell, Subcircuit]:
        unit = self.unit
        ratio = ":".join(str(count) for count in self.ratio)
        title = (f"{name}: {ratio} mirror, units of {unit.fingers} fingers of {unit.w} by {unit.l}, "
                 f"order {' '.join(self.units)}")
        return (draw_matched(name, unit, self.rows, self.sides, self.ports),
                matched_subcircuit(name, unit, self.rows, self.sides, self.ports, title))
