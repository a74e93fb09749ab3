"""Checked units"""

from __future__ import annotations

import math
from dataclasses import dataclass
from numbers import Integral, Real

GRID_NM = 5


class UnitError(TypeError):
    """A value of the wrong unit, or a bare number where a unit is needed."""


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, Real):
        raise UnitError(f"{what}: expected a number, got {type(value).__name__}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{what}: {value} is not finite")
    return value


@dataclass(frozen=True, order=True)
class Length:
    """A length in whole nanometres on the 5 nm manufacturing grid."""

    nm: int

    def __post_init__(self):
        if isinstance(self.nm, bool) or not isinstance(self.nm, Integral):
            raise UnitError(f"Length.nm: expected whole nanometres, got {self.nm!r}")
        object.__setattr__(self, "nm", int(self.nm))
        if self.nm % GRID_NM:
            raise ValueError(f"Length.nm: {self.nm} nm is off the {GRID_NM} nm grid")

    @classmethod
    def um(cls, value) -> Length:
        microns = _number(value, "Length.um")
        nm = round(microns * 1000)
        if abs(nm - microns * 1000) > 1e-6:
            raise ValueError(f"Length.um: {microns} um is not a whole number of nanometres")
        return cls(nm)

    @property
    def microns(self) -> float:
        return self.nm / 1000

    def __add__(self, other):
        if not isinstance(other, Length):
            return NotImplemented
        return Length(self.nm + other.nm)

    def __sub__(self, other):
        if not isinstance(other, Length):
            return NotImplemented
        return Length(self.nm - other.nm)

    def __mul__(self, factor):
        if isinstance(factor, bool) or not isinstance(factor, Integral):
            return NotImplemented
        return Length(self.nm * int(factor))

    __rmul__ = __mul__

    def __str__(self):
        return f"{self.microns:g} um"


class _Quantity:
    """A real value in one SI unit; only values of the same kind combine."""

    unit = ""
    __slots__ = ("value",)

    def __init__(self, value):
        object.__setattr__(self, "value", _number(value, f"{type(self).__name__}"))

    def __setattr__(self, name, value):
        raise AttributeError(f"{type(self).__name__} is frozen")

    def _same(self, other, operation):
        if type(other) is not type(self):
            raise UnitError(
                f"cannot {operation} {type(self).__name__} and {type(other).__name__}"
            )

    def __add__(self, other):
        self._same(other, "add")
        return type(self)(self.value + other.value)

    def __sub__(self, other):
        self._same(other, "subtract")
        return type(self)(self.value - other.value)

    def __mul__(self, factor):
        if isinstance(factor, _Quantity) or isinstance(factor, bool) or not isinstance(factor, Real):
            raise UnitError(f"{type(self).__name__} can only be scaled by a plain number")
        return type(self)(self.value * factor)

    __rmul__ = __mul__

    def __neg__(self):
        return type(self)(-self.value)

    def __eq__(self, other):
        return type(other) is type(self) and other.value == self.value

    def __hash__(self):
        return hash((type(self).__name__, self.value))

    def __lt__(self, other):
        self._same(other, "compare")
        return self.value < other.value

    def __le__(self, other):
        self._same(other, "compare")
        return self.value <= other.value

    def __gt__(self, other):
        self._same(other, "compare")
        return self.value > other.value

    def __ge__(self, other):
        self._same(other, "compare")
        return self.value >= other.value

    def __repr__(self):
        return f"{type(self).__name__}({self.value!r})"

    def __str__(self):
        return f"{self.value:g} {self.unit}"


class Voltage(_Quantity):
    unit = "V"


class Current(_Quantity):
    unit = "A"


class Capacitance(_Quantity):
    unit = "F"


def um(value) -> Length:
    return Length.um(value)


def nm(value) -> Length:
    return Length(value)


def require(field: str, value, kind: type):
    """Refuse a value that is not of the expected unit type."""
    if not isinstance(value, kind):
        got = type(value).__name__
        raise UnitError(f"{field}: expected {kind.__name__}, got {got} ({value!r})")
    return value


def require_count(field: str, value) -> int:
    """Refuse a count that is not a whole number of at least 1."""
    if isinstance(value, bool) or not isinstance(value, Integral):
        raise TypeError(f"{field}: expected a whole number, got {value!r}")
    if value < 1:
        raise ValueError(f"{field}: {value} is below 1")
    return value
