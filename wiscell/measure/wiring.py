"""Wiring capacitance of extracted nets"""

from dataclasses import dataclass
from pathlib import Path

from wiscell.measure.curves import MeasureError

# SI suffixes that an extracted netlist may use on a value
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


@dataclass(frozen=True)
class NetLoad:
    net: str
    pieces: int         # nodes that the net's wire resistors join
    to_ground: float    # fF to VSS or node 0
    to_others: float    # fF to every other net
    to_named: tuple = ()    # (net, fF) to each other net that was asked for, part of to_others

    @property
    def total(self) -> float:
        return self.to_ground + self.to_others

    def __str__(self) -> str:
        named = "".join(f", {amount:.2f} fF of them to {net}" for net, amount in self.to_named)
        return (f"{self.net}: {self.total:.2f} fF of wiring ({self.to_ground:.2f} fF to VSS, "
                f"{self.to_others:.2f} fF to other nets{named}) over {self.pieces} pieces")


def value(text: str, where: str) -> float:
    """Read a SPICE number such as 8.68e-16, 2.5f or 3meg."""
    token = text.lower()
    for suffix in sorted(SUFFIX, key=len, reverse=True):
        if token.endswith(suffix):
            try:
                return float(token[:-len(suffix)]) * SUFFIX[suffix]
            except ValueError:
                break
    try:
        return float(token)
    except ValueError:
        raise MeasureError(f"{where}: {text!r} is not a number") from None


def statements(path: Path) -> list:
    """Lines of a netlist with continuations joined, as (line number, text)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    joined = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}:{number}: a continuation line opens the netlist")
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + text[1:].strip())
        else:
            joined.append((number, text))
    return joined


def loads(path: Path, nets: list, subcircuit: str) -> list:
    """Return the wiring load of each named port net of subcircuit in an extracted netlist.

    Wire resistors join the pieces of a net; a capacitor with one end on a
    piece counts in full, one with both ends on the same net not at all.
    """
    path = Path(path)
    parent = {}

    def find(node: str) -> str:
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    inside, ports, capacitors = False, None, []
    for number, text in statements(path):
        words = text.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1] == subcircuit:
            inside, ports = True, words[2:]
            continue
        if not inside:
            continue
        if head == ".ends":
            inside = False
            break
        where = f"{path}:{number}"
        if head[0] in "rc":
            if len(words) < 4:
                raise MeasureError(f"{where}: {words[0]} needs two nodes and a value")
            amount = value(words[3], where)
            if head[0] == "r":
                parent[find(words[1])] = find(words[2])
            else:
                capacitors.append((words[1], words[2], amount))
    if ports is None:
        raise MeasureError(f"{path}: no subcircuit {subcircuit}")
    if inside:
        raise MeasureError(f"{path}: subcircuit {subcircuit} has no .ends")

    grounds = {find(node) for node in ("0", "VSS") if node in ports or node == "0"}
    for net in nets:
        if net not in ports:
            raise MeasureError(f"{path}: {net} is not a port of {subcircuit}")
    results = []
    for net in nets:
        root = find(net)
        pieces = sum(1 for node in list(parent) if find(node) == root)
        to_ground = to_others = 0.0
        named = {find(other): 0.0 for other in nets if other != net}
        for first, second, amount in capacitors:
            ends = (find(first), find(second))
            if ends.count(root) != 1:
                continue
            other = ends[1] if ends[0] == root else ends[0]
            if other in grounds:
                to_ground += amount * 1e15
            else:
                to_others += amount * 1e15
                if other in named:
                    named[other] += amount * 1e15
        if pieces <= 1 and to_ground == to_others == 0.0:
            raise MeasureError(f"{path}: net {net} carries no wiring")
        to_named = tuple((other, named[find(other)]) for other in nets if other != net)
        results.append(NetLoad(net, pieces, to_ground, to_others, to_named))
    return results
