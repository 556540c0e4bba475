"""Device strips with east-west gates"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import Box, Drawing
from wiscell.tech import RULES
from wiscell.units import RuleError, count, length, snap_down
from wiscell.views.spice import Mosfet

# Diffusion from the end of a strip to the nearest gate, past one licon row
END = max(RULES.diff_over_licon_end + RULES.licon + RULES.licon_to_gate, RULES.diff_past_gate)

# Diffusion between two gates that holds a licon row, and one that holds none
CONTACTED = max(2 * RULES.licon_to_gate + RULES.licon, RULES.poly_space)
SERIES = RULES.poly_space


@dataclass(frozen=True)
class Node:
    net: str
    contacted: bool = True
    extra: int = 0      # added diffusion, so that the rows of strips with other gate lengths line up


@dataclass(frozen=True)
class Gate:
    net: str
    length: int = 150


@dataclass(frozen=True)
class Strip:
    """A north-south diffusion of width `width` crossed by east-west gates.

    items alternate from the south end: a Node, a Gate, a Node and so on, and
    begin and end with contacted nodes. Each gate is one transistor between
    the nodes on its two sides, so a strip holds parallel fingers (nodes
    contacted on both sides of each gate) and series stacks (an uncontacted
    node between two gates).
    """

    kind: str
    x0: int
    y0: int
    width: int
    items: tuple
    prefix: str

    def __post_init__(self):
        tech.check_size(f"strip {self.prefix}", self.kind, self.width, RULES.poly_width)
        length(f"strip {self.prefix} x", self.x0)
        length(f"strip {self.prefix} y", self.y0)
        count(f"strip {self.prefix} gate count", len(self.items) // 2)
        for index, item in enumerate(self.items):
            wanted = Node if index % 2 == 0 else Gate
            if not isinstance(item, wanted):
                raise RuleError(f"strip {self.prefix}: item {index} is {type(item).__name__}, not {wanted.__name__}")
            if isinstance(item, Gate):
                length(f"strip {self.prefix} gate {index // 2} length", item.length, RULES.poly_width, "poly.1a")
            else:
                length(f"strip {self.prefix} node {index // 2} extra", item.extra)
        if len(self.items) % 2 == 0 or not self.items[0].contacted or not self.items[-1].contacted:
            raise RuleError(f"strip {self.prefix}: it must begin and end with a contacted node")

    @property
    def x1(self) -> int:
        return self.x0 + self.width

    def plan(self) -> list:
        """(item, bottom, top) of each item along the strip."""
        rows = []
        y = self.y0
        last = len(self.items) - 1
        for index, item in enumerate(self.items):
            if isinstance(item, Gate):
                size = item.length
            elif index in (0, last):
                size = END
            else:
                size = (CONTACTED if item.contacted else SERIES) + item.extra
            rows.append((item, y, y + size))
            y += size
        return rows

    @property
    def y1(self) -> int:
        return self.plan()[-1][2]

    def node_row(self, index: int) -> Box:
        """The licon row of node item index, as a box spanning its licons."""
        item, bottom, top = self.plan()[index]
        if not isinstance(item, Node) or not item.contacted:
            raise RuleError(f"strip {self.prefix}: item {index} is not a contacted node")
        if index == 0:
            y = bottom + RULES.diff_over_licon_end
        elif index == len(self.items) - 1:
            y = top - RULES.diff_over_licon_end - RULES.licon
        else:
            y = bottom + RULES.licon_to_gate
        return Box(self.x0 + RULES.diff_over_licon, y, self.x1 - RULES.diff_over_licon, y + RULES.licon)

    def gate_box(self, index: int) -> Box:
        item, bottom, top = self.plan()[index]
        if not isinstance(item, Gate):
            raise RuleError(f"strip {self.prefix}: item {index} is not a gate")
        return Box(self.x0, bottom, self.x1, top)

    def devices(self) -> tuple:
        """One transistor per gate, drain on the north node."""
        model = tech.MODEL_OF[self.kind]
        body = "VDD" if self.kind == "p" else "VSS"
        found = []
        for index in range(1, len(self.items), 2):
            south, gate, north = self.items[index - 1], self.items[index], self.items[index + 1]
            found.append(Mosfet(f"{self.prefix}{index // 2 + 1}", north.net, gate.net, south.net, body,
                                model, self.width, gate.length))
        return tuple(found)

    def draw(self, drawing: Drawing) -> dict:
        """Draw diffusion, implant, gates with end caps, licons and li bars; return the li bar of each contacted node."""
        drawing.rect(tech.DIFF, self.x0, self.y0, self.x1, self.y1)
        implant = tech.NSDM if self.kind == "n" else tech.PSDM
        over = RULES.implant_over_diff
        drawing.rect(implant, self.x0 - over, self.y0 - over, self.x1 + over, self.y1 + over)
        bars = {}
        pitch = RULES.licon + RULES.licon_space
        for index, (item, bottom, top) in enumerate(self.plan()):
            if isinstance(item, Gate):
                cap = RULES.poly_endcap
                drawing.rect(tech.POLY, self.x0 - cap, bottom, self.x1 + cap, top)
                continue
            if not item.contacted:
                continue
            row = self.node_row(index)
            room = row.width - RULES.licon
            number = room // pitch + 1
            spread = (number - 1) * pitch + RULES.licon
            first = snap_down(row.x0 + (row.width - spread) // 2)
            for step in range(number):
                x = first + step * pitch
                drawing.rect(tech.LICON, x, row.y0, x + RULES.licon, row.y1)
            end = RULES.li_over_licon_end
            bars[index] = drawing.rect(tech.LI, first - end, row.y0, first + spread + end, row.y1)
        return bars

