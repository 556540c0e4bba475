"""SPICE subcircuits"""

from dataclasses import dataclass

from wiscell.units import RuleError, um_text


@dataclass(frozen=True)
class Mosfet:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    width: int
    length: int

    def line(self) -> str:
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={um_text(self.width)} l={um_text(self.length)}")


@dataclass(frozen=True)
class Instance:
    """A subcircuit instance; its nodes follow the subcircuit's port order."""

    name: str
    nodes: tuple
    subcircuit: str

    def line(self) -> str:
        return f"X{self.name} {' '.join(self.nodes)} {self.subcircuit}"


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    devices: tuple
    comment: str = ""

    def __post_init__(self):
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise RuleError(f"{self.name}: device names repeat")
        if len(set(self.ports)) != len(self.ports):
            raise RuleError(f"{self.name}: port names repeat")

    def text(self) -> str:
        lines = []
        if self.comment:
            lines.append(f"* {self.comment}")
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines.extend(device.line() for device in self.devices)
        lines.append(f".ends {self.name}")
        return "\n".join(lines) + "\n"


def write(subcircuit: Subcircuit, path) -> None:
    """Write one subcircuit as a netlist file."""
    header = f"* {subcircuit.name}, written by python -m wiscell build; do not edit\n"
    with open(path, "w") as handle:
        handle.write(header)
        handle.write(subcircuit.text())
