"""The generator as a bench load"""

from __future__ import annotations

from ..blocks.converter import converter_subcircuit
from ..blocks.neg_converter import NegConverterSizing, neg_converter_subcircuit
from ..blocks.neg import WINDOW
from ..blocks.rail import CORE_VOLTAGE, REFERENCE_CURRENT

CONTROL_WINDOW = tuple(level.value for level in WINDOW)

# V_bias with the least V_cpn error at each corner and temperature, from the corner probe's results
# (doc/neg_probe.rst, attempt a5 on the ideal follower at 3.3 V); the bias circuit replaces it
BEST_BIAS = {
    ("tt", -40): 1.32, ("tt", 27): 1.24, ("tt", 125): 1.12,
    ("ss", -40): 1.36, ("ss", 27): 1.28, ("ss", 125): 1.16,
    ("ff", -40): 1.28, ("ff", 27): 1.20, ("ff", 125): 1.07,
    ("sf", -40): 1.22, ("sf", 27): 1.14, ("sf", 125): 1.02,
    ("fs", -40): 1.43, ("fs", 27): 1.34, ("fs", 125): 1.21,
}


def references(bias: float) -> list[str]:
    """The ideal sources that the bias will replace, and V_ctrl at the window's low end."""
    return [f"VCORE core 0 {CORE_VOLTAGE.value:g}", f"IREF vdd iref {REFERENCE_CURRENT.value:g}",
            f"VBIAS vbias 0 {bias:g}", f"VCTRL vctrl 0 {CONTROL_WINDOW[0]:g}"]


def load(node: str) -> list[str]:
    """The NEG and the converter, fed from node."""
    return [f"XNEG {node} 0 vctrl vbias vx vy neg", f"XCONVERTER {node} 0 vx vy vcn vcp converter"]


def converter() -> str:
    """The converter's subcircuit as the benches include it, without a title line."""
    return converter_subcircuit().body()


def drawn_load(node: str) -> list[str]:
    """The drawn NEG and converter, one cell fed from node."""
    return [f"XGENERATOR {node} 0 vctrl vbias vx vy vcn vcp neg_converter"]


def drawn_generator() -> str:
    """The netlist of the cell that holds the NEG and the converter, as drawn."""
    return neg_converter_subcircuit(NegConverterSizing()).text()
