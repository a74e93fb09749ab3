"""Model card reader"""

from __future__ import annotations

import ast
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from .devices import MOS_KINDS, PNP_KINDS, RES_KIND, KitError
from .units import Length, require

EPSILON_0 = 8.854e-12
CORNERS = ("tt", "ss", "ff", "sf", "fs")
RESISTOR_CORNERS = ("nom", "low", "high")
MODEL_FILES = ("fet", "bjt", "resistors")

# ngspice on this machine counts a size within 1 nm of a bin's edge as inside it, and
# takes the last bin in the file when two hold the size
BIN_EDGE = 1e-9

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "mil": 25.4e-6}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?(?![\w.])", re.I)
ADJACENT = re.compile(r"[\w.)}]\s+[\w.({]")
ASSIGNMENT = re.compile(r"\s*([a-z_][\w.]*)\s*=(?!=)\s*", re.I)
FUNCTIONS = {"exp": math.exp, "sqrt": math.sqrt, "log": math.log, "abs": abs, "min": min, "max": max}


class ModelCardError(ValueError):
    """A model card or parameter file that cannot be read, or a value that cannot be evaluated."""


@dataclass(frozen=True)
class Statement:
    text: str
    where: str


def statements(path: Path) -> list[Statement]:
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    if not path.is_file():
        raise ModelCardError(f"{path}: no such file")
    joined: list[Statement] = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = re.split(r";|\s\$", line, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ModelCardError(f"{path}:{number}: continuation with nothing before it")
            joined[-1] = Statement(f"{joined[-1].text} {line[1:]}", joined[-1].where)
        else:
            joined.append(Statement(line.strip(), f"{path}:{number}"))
    return joined


def _value_end(text: str, start: int, where: str) -> int:
    """Where a value that starts at start ends: at the next name = at depth 0, or the end."""
    depth = 0
    quoted = False
    position = start
    while position < len(text):
        character = text[position]
        if character == "'":
            quoted = not quoted
        elif quoted:
            pass
        elif character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
            if depth < 0:
                raise ModelCardError(f"{where}: unbalanced '{character}' in {text[start:position + 1]!r}")
        elif character.isspace() and depth == 0 and ASSIGNMENT.match(text, position):
            return position
        position += 1
    if depth or quoted:
        raise ModelCardError(f"{where}: unclosed bracket or quote in {text[start:]!r}")
    return position


def _outside_brackets(text: str) -> str:
    """The text with what lies inside brackets or quotes left out, so "{a b} + c" gives "{} + c"."""
    text = re.sub(r"'[^']*'", "{}", text)
    kept, depth = [], 0
    for character in text:
        if character in "({":
            kept.append(character if depth == 0 else "")
            depth += 1
        elif character in ")}":
            depth -= 1
            kept.append(character if depth == 0 else "")
        elif depth == 0:
            kept.append(character)
    return "".join(kept)


def assignments(text: str, where: str) -> list[tuple[str, str]]:
    """The name = value pairs of a .param or .model body, names in lower case."""
    pairs = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = ASSIGNMENT.match(text, position)
        if not match:
            raise ModelCardError(f"{where}: cannot read {text[position:position + 40].strip()!r}")
        end = _value_end(text, match.end(), where)
        value = text[match.end():end].strip()
        if not value:
            raise ModelCardError(f"{where}: {match.group(1)} has no value")
        if ADJACENT.search(_outside_brackets(value)):
            raise ModelCardError(f"{where}: cannot read '{match.group(1)} = {value}'")
        pairs.append((match.group(1).lower(), value))
        position = end
    return pairs


def read_parameters(path: Path, section: str | None = None) -> dict[str, tuple[str, str]]:
    """The .param values of a file, or of one .lib section of it, with where each is set."""
    found = {}
    inside = section is None
    seen = False
    for statement in statements(path):
        words = statement.text.split()
        keyword = words[0].lower()
        if section is not None and keyword == ".lib" and len(words) == 2:
            inside = words[1].lower() == section.lower()
            seen = seen or inside
        elif keyword == ".endl":
            inside = section is None
        elif inside and keyword == ".param":
            for name, value in assignments(statement.text[len(words[0]):], statement.where):
                found[name] = (value, statement.where)
    if section is not None and not seen:
        raise ModelCardError(f"{path}: no .lib section {section}")
    return found


class Scope:
    """Parameter texts, evaluated on demand, with an enclosing scope for names not set here."""

    def __init__(self, texts: dict[str, tuple[str, str]], parent: Scope | None = None):
        self.texts = texts
        self.parent = parent
        self._cache: dict[tuple[str, int], float] = {}
        self._open: set[str] = set()

    def find(self, name: str) -> Scope | None:
        if name in self.texts:
            return self
        return self.parent.find(name) if self.parent else None

    def value(self, name: str) -> float:
        """Evaluate a parameter twice, with every random term at +1 and -1 sigma, and refuse a difference."""
        high, low = self._evaluate(name, 1), self._evaluate(name, -1)
        if high != low:
            text, where = self.find(name).texts[name]
            raise ModelCardError(f"{name} = {text} ({where}) depends on a random term, from {low:g} to {high:g}")
        return high

    def _evaluate(self, name: str, draw: int) -> float:
        owner = self.find(name)
        if owner is None:
            raise ModelCardError(f"{name} is not set")
        if owner is not self:
            return owner._evaluate(name, draw)
        if (name, draw) in self._cache:
            return self._cache[name, draw]
        text, where = self.texts[name]
        if name in self._open:
            raise ModelCardError(f"{name} = {text} ({where}) refers to itself")
        self._open.add(name)
        try:
            result = self._expression(text, draw)
        except ModelCardError as error:
            raise ModelCardError(f"{name} = {text} ({where}): {error}") from None
        finally:
            self._open.discard(name)
        self._cache[name, draw] = result
        return result

    def _expression(self, text: str, draw: int) -> float:
        source = text.replace("{", " ").replace("}", " ").replace("'", " ").replace("^", "**")
        source = NUMBER.sub(lambda m: repr(float(m.group(1)) * SCALES.get((m.group(2) or "").lower(), 1.0)), source)
        try:
            tree = ast.parse(source.strip().lower(), mode="eval")
        except SyntaxError:
            raise ModelCardError(f"cannot read {text!r} as an expression") from None
        result = self._node(tree.body, draw)
        if not math.isfinite(result):
            raise ModelCardError(f"{text!r} is {result}")
        return result

    def _node(self, node: ast.AST, draw: int) -> float:
        if isinstance(node, ast.Constant) and type(node.value) in (int, float):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self._evaluate(node.id, draw)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            value = self._node(node.operand, draw)
            return -value if isinstance(node.op, ast.USub) else value
        if isinstance(node, ast.BinOp):
            left, right = self._node(node.left, draw), self._node(node.right, draw)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            if type(node.op) in operations:
                try:
                    return float(operations[type(node.op)]())
                except (ZeroDivisionError, OverflowError) as error:
                    raise ModelCardError(str(error)) from None
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and not node.keywords:
            arguments = [self._node(argument, draw) for argument in node.args]
            return _call(node.func.id, arguments, draw)
        raise ModelCardError(f"cannot evaluate {ast.unparse(node)!r}")


def _call(name: str, arguments: list[float], draw: int) -> float:
    # take each random term one sigma to one side, so that Scope.value sees whether it counts
    if name in ("agauss", "aunif") and len(arguments) >= 2:
        return arguments[0] + draw * arguments[1]
    if name in ("gauss", "unif") and len(arguments) >= 2:
        return arguments[0] * (1 + draw * arguments[1])
    if name in FUNCTIONS:
        try:
            return float(FUNCTIONS[name](*arguments))
        except (TypeError, ValueError, OverflowError) as error:
            raise ModelCardError(f"{name}({', '.join(f'{a:g}' for a in arguments)}): {error}") from None
    raise ModelCardError(f"unknown function {name}()")


@dataclass(frozen=True)
class CardFiles:
    """The model file, and the parameter files with the .lib section to read of each (None for all)."""

    models: Path
    parameters: tuple[tuple[Path, str | None], ...]

    @classmethod
    def corner(cls, name: str = "tt", pdk_root: Path | None = None, models: str = "fet",
               res: str = "nom") -> CardFiles:
        """The files of one corner.

        name is the transistors' section of the library, models the kind of card (fet, bjt or resistors) and res
        the resistors' corner (nom, low or high). The kit's own sections pair low and high resistors only with
        typical transistors, so another pairing, such as ss with high, takes the res file in place of the
        section's own.
        """
        if name not in CORNERS:
            raise ModelCardError(f"corner: '{name}' is not one of {', '.join(CORNERS)}")
        if models not in MODEL_FILES:
            raise ModelCardError(f"models: '{models}' is not one of {', '.join(MODEL_FILES)}")
        if res not in RESISTOR_CORNERS:
            raise ModelCardError(f"res: '{res}' is not one of {', '.join(RESISTOR_CORNERS)}")
        root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
        return cls(root / f"continuous/models_{models}.spice",
                   ((root / "sky130.lib.spice", name),
                    (root / f"continuous/parameters_fet_{name}.spice", None),
                    (root / f"continuous/parameters_res_{res}.spice", None),
                    (root / "continuous/models_global.spice", None)))


@dataclass(frozen=True)
class ModelBin:
    """One bin of a device's model card, chosen for the size l by w of one finger.

    Lengths from the card are in metres. u0 is in m2/Vs.
    """

    device: str
    model: str
    number: int
    l: Length
    w: Length
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    u0: float
    toxe: float
    vth0: float
    lint: float
    wint: float
    epsrox: float
    scope: Scope = field(repr=False, compare=False)

    def value(self, name: str) -> float:
        """Any parameter of the bin as the card gives it, evaluated, or ModelCardError."""
        return self.scope.value(name.lower())

    def _optional(self, name: str) -> float:
        return self.value(name) if self.scope.find(name) else 0.0

    @property
    def l_eff(self) -> float:
        self._simple_offsets("ll", "lw", "lwl")
        return self.l.nm * 1e-9 + self._optional("xl") - 2 * self.lint

    @property
    def w_eff(self) -> float:
        self._simple_offsets("wl", "ww", "wwl")
        return self.w.nm * 1e-9 + self._optional("xw") - 2 * self.wint

    def _simple_offsets(self, *names: str):
        for name in names:
            if self._optional(name):
                raise ModelCardError(f"{self.model}: {name} = {self.value(name):g}, which the reader's "
                                     f"L_eff and W_eff leave out")

    def sized(self, name: str) -> float:
        """A parameter with the bin's length, width and product terms at l_eff and w_eff, as BSIM4 bins it."""
        name = name.lower()
        base = self.value(name)
        scale = 1e-6 if self._optional("binunit") == 1 else 1.0
        inverse_l, inverse_w = scale / self.l_eff, scale / self.w_eff
        return (base + self._optional(f"l{name}") * inverse_l + self._optional(f"w{name}") * inverse_w
                + self._optional(f"p{name}") * inverse_l * inverse_w)

    @property
    def k(self) -> float:
        """u0 * epsrox * eps0 / toxe in A/V2, from the u0 that the card gives."""
        return self.u0 * self.epsrox * EPSILON_0 / self.toxe

    @property
    def k_sized(self) -> float:
        """The same from u0 with its length and width terms at this size."""
        return self.sized("u0") * self.epsrox * EPSILON_0 / self.toxe


@dataclass(frozen=True)
class CardBin:
    model: str
    number: int
    texts: dict[str, tuple[str, str]]
    limits: tuple[float, float, float, float]

    def holds(self, l: float, w: float) -> bool:
        lmin, lmax, wmin, wmax = self.limits
        return lmin - BIN_EDGE < l < lmax + BIN_EDGE and wmin - BIN_EDGE < w < wmax + BIN_EDGE


def subcircuit_body(path: Path, subcircuit: str) -> tuple[Statement, list[Statement]]:
    """The .subckt line of a subcircuit and the statements up to its .ends."""
    found = statements(path)
    start = next((index for index, s in enumerate(found)
                  if s.text.split()[0].lower() == ".subckt" and s.text.split()[1:2] == [subcircuit]), None)
    if start is None:
        raise ModelCardError(f"{path}: no subcircuit {subcircuit}")
    end = next((index for index in range(start + 1, len(found))
                if found[index].text.split()[0].lower() == ".ends"), None)
    if end is None:
        raise ModelCardError(f"{found[start].where}: {subcircuit} has no .ends")
    return found[start], found[start + 1:end]


def corner_parameters(files: CardFiles) -> dict[str, tuple[str, str]]:
    outer: dict[str, tuple[str, str]] = {}
    for path, section in files.parameters:
        outer.update(read_parameters(path, section))
    return outer


def local_parameters(body: list[Statement]) -> dict[str, tuple[str, str]]:
    """The .param values set inside a subcircuit's body."""
    local = {}
    for statement in body:
        words = statement.text.split()
        if words[0].lower() == ".param":
            local.update({name: (value, statement.where)
                          for name, value in assignments(statement.text[len(words[0]):], statement.where)})
    return local


def read_card(device: str, files: CardFiles) -> tuple[list[CardBin], Scope]:
    """Every bin of a device's subcircuit in file order, and the scope of the subcircuit's parameters."""
    if device not in MOS_KINDS:
        raise KitError(f"device: '{device}' is not a MOSFET of this library ({', '.join(MOS_KINDS)})")
    subcircuit = f"sky130_fd_pr__{device}"

    # find the subcircuit and its model name
    head, body = subcircuit_body(files.models, subcircuit)
    instances = [s for s in body if s.text[0].lower() == "m"]
    if len(instances) != 1 or len(instances[0].text.split()) < 6:
        raise ModelCardError(f"{head.where}: {subcircuit} has {len(instances)} MOSFET lines, expected 1")
    base = instances[0].text.split()[5].lower()

    # read the corner's parameters and the subcircuit's own
    scope = Scope(local_parameters(body), Scope(corner_parameters(files)))

    # read every bin of the model
    bins = []
    for statement in body:
        words = statement.text.split()
        if words[0].lower() != ".model" or len(words) < 3:
            continue
        name = words[1].lower()
        prefix, _, number = name.rpartition(".")
        if prefix != base or not number.isdigit():
            continue
        rest = statement.text.split(None, 3)[3] if len(words) > 3 else ""
        if rest.startswith("(") and rest.endswith(")"):
            rest = rest[1:-1]
        texts = {key: (value, statement.where) for key, value in assignments(rest, statement.where)}
        missing = [key for key in ("lmin", "lmax", "wmin", "wmax") if key not in texts]
        if missing:
            raise ModelCardError(f"{statement.where}: {name} has no {', '.join(missing)}")
        card = Scope(texts, scope)
        bins.append(CardBin(name, int(number), texts,
                            tuple(card.value(key) for key in ("lmin", "lmax", "wmin", "wmax"))))
    if not bins:
        raise ModelCardError(f"{head.where}: {subcircuit} has no bins of {base}")
    return bins, scope


def _microns(length: Length) -> str:
    return f"{length.nm / 1000:.3f}".rstrip("0").rstrip(".") + " um"


def read_bin(device: str, l: Length, w: Length, files: CardFiles | None = None) -> ModelBin:
    """The bin of device's model that ngspice takes for one finger of l by w."""
    require("l", l, Length)
    require("w", w, Length)
    files = files or CardFiles.corner("tt")
    bins, scope = read_card(device, files)
    length, width = l.nm * 1e-9, w.nm * 1e-9

    # take the last bin that holds the size, as ngspice does
    holding = [card for card in bins if card.holds(length, width)]
    if not holding:
        shortest, longest = min(card.limits[0] for card in bins), max(card.limits[1] for card in bins)
        narrowest, widest = min(card.limits[2] for card in bins), max(card.limits[3] for card in bins)
        raise ModelCardError(f"no bin of {device} holds L {_microns(l)} and W {_microns(w)}; its bins cover "
                             f"L {shortest * 1e6:g} to {longest * 1e6:g} um and W {narrowest * 1e6:g} to "
                             f"{widest * 1e6:g} um")
    chosen = holding[-1]

    # give the subcircuit's l and w (in um, as the kit scales them) and evaluate the main values
    local = dict(scope.texts)
    local.update({"l": (repr(l.microns), "size asked"), "w": (repr(w.microns), "size asked"),
                  "nf": ("1", "one finger")})
    card = Scope(chosen.texts, Scope(local, scope.parent))
    values = {name: card.value(name) for name in ("u0", "toxe", "vth0", "lint", "wint", "epsrox")}
    if values["u0"] > 1:
        raise ModelCardError(f"{chosen.model}: u0 = {values['u0']:g} looks like cm2/Vs, which the reader "
                             f"does not convert")
    return ModelBin(device, chosen.model, chosen.number, l, w, *chosen.limits, scope=card, **values)


def subcircuit_defaults(head: Statement) -> dict[str, tuple[str, str]]:
    """The parameters that a .subckt line sets after its ports, such as mult=1."""
    match = re.search(r"\s([a-z_][\w.]*\s*=)", head.text, re.I)
    if not match:
        return {}
    return {name: (value, head.where) for name, value in assignments(head.text[match.start(1):], head.where)}


def _subcircuit_scope(files: CardFiles, subcircuit: str) -> tuple[Statement, list[Statement], Scope]:
    head, body = subcircuit_body(files.models, subcircuit)
    local = {**subcircuit_defaults(head), **local_parameters(body)}
    return head, body, Scope(local, Scope(corner_parameters(files)))


# card names of the PNP values, in the order of PnpCard's fields
PNP_VALUES = {"is": "saturation_current", "bf": "forward_beta", "nf": "emission", "ise": "leakage_current",
              "ne": "leakage_emission", "xti": "temperature_exponent", "eg": "energy_gap",
              "tref": "reference_temperature"}


@dataclass(frozen=True)
class PnpCard:
    """The DC and temperature values of one PNP's Gummel-Poon card at a corner, mismatch off.

    Currents are in A and the gap in eV. reference_temperature is the card's tref, in degrees Celsius.
    """

    device: str
    model: str
    saturation_current: float
    forward_beta: float
    emission: float
    leakage_current: float
    leakage_emission: float
    temperature_exponent: float
    energy_gap: float
    reference_temperature: float

    @property
    def reference_kelvin(self) -> float:
        return self.reference_temperature + 273.15


def read_pnp(device: str = "pnp_05v5_W3p40L3p40", files: CardFiles | None = None) -> PnpCard:
    """The values of a PNP's card that the hand calculations take, from its subcircuit in files.models."""
    if device not in PNP_KINDS:
        raise KitError(f"device: '{device}' is not a PNP of this library ({', '.join(PNP_KINDS)})")
    files = files or CardFiles.corner("tt", models="bjt")
    subcircuit = f"sky130_fd_pr__{device}"
    head, body, scope = _subcircuit_scope(files, subcircuit)

    # find the one transistor and its model
    models = {s.text.split()[1].lower(): s for s in body
              if s.text.split()[0].lower() == ".model" and len(s.text.split()) >= 3}
    instances = [s for s in body if s.text[0].lower() == "q"]
    if len(instances) != 1:
        raise ModelCardError(f"{head.where}: {subcircuit} has {len(instances)} BJT lines, expected 1")
    named = [word.lower() for word in instances[0].text.split()[1:] if word.lower() in models]
    if len(named) != 1:
        raise ModelCardError(f"{instances[0].where}: names {len(named)} models of {subcircuit}, expected 1")
    model = models[named[0]]
    kind = model.text.split()[2].lower()
    if kind != "pnp":
        raise ModelCardError(f"{model.where}: {named[0]} is a {kind} model, not pnp")

    # read the model's values
    rest = model.text.split(None, 3)[3] if len(model.text.split()) > 3 else ""
    if rest.startswith("(") and rest.endswith(")"):
        rest = rest[1:-1]
    texts = {key: (value, model.where) for key, value in assignments(rest, model.where)}
    missing = [name for name in PNP_VALUES if name not in texts]
    if missing:
        raise ModelCardError(f"{model.where}: {named[0]} has no {', '.join(missing)}")
    card = Scope(texts, scope)
    values = {field_name: card.value(name) for name, field_name in PNP_VALUES.items()}
    return PnpCard(device, named[0], **values)


@dataclass(frozen=True)
class PolyResCard:
    """res_high_po's terms at a corner, mismatch off.

    sheet is the body's sheet resistance (sw_sky130_fd_pr__res_high_po_rs) in ohm/sq, and head is
    rhead_ps * sw_poly_head_res, the heads' resistance at 1 um of width, in ohm um. body_offset is rbody_dw in
    um, and polycd is sw_polycd in metres, as the card gives each.
    """

    sheet: float
    head: float
    body_offset: float
    polycd: float


def read_poly_res(files: CardFiles | None = None) -> PolyResCard:
    """The sheet, head and width terms of res_high_po, from its subcircuit in files.models."""
    files = files or CardFiles.corner("tt", models="resistors")
    subcircuit = f"sky130_fd_pr__{RES_KIND}"
    head, _, scope = _subcircuit_scope(files, subcircuit)
    try:
        return PolyResCard(sheet=scope.value("sw_sky130_fd_pr__res_high_po_rs"),
                           head=scope.value("rhead_ps") * scope.value("sw_poly_head_res"),
                           body_offset=scope.value("rbody_dw"),
                           polycd=scope.value("sw_polycd"))
    except ModelCardError as error:
        raise ModelCardError(f"{subcircuit} ({head.where}): {error}") from None
