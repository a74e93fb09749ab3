"""SPICE subcircuits"""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"


@dataclass
class Subcircuit:
    """A subcircuit of kit devices, one line an instance, never with m=."""

    name: str
    ports: list[str]
    lines: list[str] = field(default_factory=list)
    title: str = ""

    def add(self, line: str):
        if " m=" in line.lower() or line.lower().startswith("m="):
            raise ValueError(f"{self.name}: '{line}' carries m=; repeat the instance instead")
        self.lines.append(line)

    def renamed(self, prefix: str, nets: dict[str, str]) -> list[str]:
        """Every instance line with prefix on its name, each port on its net in nets and inner nets under prefix.

        A net is every word between the instance name and the first kit model.
        """
        missing = [port for port in self.ports if port not in nets]
        if missing:
            raise ValueError(f"{self.name}: no net for port {', '.join(missing)}")
        lines = []
        for line in self.lines:
            words = line.split()
            models = [index for index, word in enumerate(words) if word.startswith(KIT_PREFIX)]
            if not words or not words[0].upper().startswith("X") or not models:
                raise ValueError(f"{self.name}: '{line}' is not an instance of a kit device")
            renamed = [nets.get(word, f"{prefix}.{word}") for word in words[1:models[0]]]
            lines.append(" ".join([f"X{prefix}{words[0][1:]}", *renamed, *words[models[0]:]]))
        return lines

    def body(self) -> str:
        """The subcircuit from .subckt to .ends, without its title line."""
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.lines, f".ends {self.name}", ""])

    def text(self) -> str:
        return f"* {self.title or self.name}\n{self.body()}"


def write_spice(subcircuit: Subcircuit, path: Path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(subcircuit.text())
