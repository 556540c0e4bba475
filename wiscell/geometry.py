"""Shapes, pins and drawings"""

from dataclasses import dataclass, field

from wiscell import tech
from wiscell.tech import RULES
from wiscell.units import GRID_NM, RuleError, length, snap_down

EDGES = frozenset("NSEW")

# Margin that keeps diffusion half a diffusion space inside a cell edge, clear of any neighbour's
EDGE = RULES.diff_space // 2


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        for name in ("x0", "y0", "x1", "y1"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int) or value % GRID_NM:
                raise RuleError(f"box corner {name} = {value!r} is not on the {GRID_NM} nm grid")
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise RuleError(f"box {self} is empty")

    @property
    def width(self) -> int:
        return self.x1 - self.x0

    @property
    def height(self) -> int:
        return self.y1 - self.y0

    @property
    def center(self) -> tuple[int, int]:
        return ((self.x0 + self.x1) // 2, (self.y0 + self.y1) // 2)

    def moved(self, dx: int, dy: int) -> "Box":
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, margin: int) -> "Box":
        return Box(self.x0 - margin, self.y0 - margin, self.x1 + margin, self.y1 + margin)


@dataclass(frozen=True)
class Shape:
    layer: tech.Layer
    box: Box


@dataclass(frozen=True)
class Label:
    layer: tech.Layer
    text: str
    x: int
    y: int


@dataclass(frozen=True)
class Pin:
    name: str
    layer: tech.Layer
    box: Box
    direction: str = "INOUT"
    use: str = "SIGNAL"
    edges: frozenset = frozenset()

    def __post_init__(self):
        if self.direction not in ("INPUT", "OUTPUT", "INOUT"):
            raise RuleError(f"pin {self.name}: direction {self.direction!r} is not INPUT, OUTPUT or INOUT")
        if self.use not in ("SIGNAL", "POWER", "GROUND"):
            raise RuleError(f"pin {self.name}: use {self.use!r} is not SIGNAL, POWER or GROUND")
        if not self.edges <= EDGES:
            raise RuleError(f"pin {self.name}: edges {sorted(self.edges)} are not among N, S, E, W")
        if self.layer not in tech.PIN_OF:
            raise RuleError(f"pin {self.name}: layer {self.layer.name} is not a routing layer")


@dataclass
class Drawing:
    """A flat cell under construction, in nm."""

    name: str
    width: int = 0
    height: int = 0
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    pins: list = field(default_factory=list)

    def rect(self, layer: tech.Layer, x0: int, y0: int, x1: int, y1: int) -> Box:
        box = Box(x0, y0, x1, y1)
        self.shapes.append(Shape(layer, box))
        return box

    def label(self, layer: tech.Layer, text: str, x: int, y: int) -> None:
        self.labels.append(Label(tech.LABEL_OF[layer], text, x, y))

    def pin(self, name: str, layer: tech.Layer, box: Box, direction="INOUT", use="SIGNAL", edges="") -> Pin:
        pin = Pin(name, layer, box, direction, use, frozenset(edges))
        if Shape(layer, box) not in self.shapes:
            self.shapes.append(Shape(layer, box))
        self.pins.append(pin)
        return pin

    def place(self, other: "Drawing", dx: int, dy: int, pins: bool = False) -> None:
        """Copy another drawing's shapes and labels in, moved by (dx, dy)."""
        for shape in other.shapes:
            self.shapes.append(Shape(shape.layer, shape.box.moved(dx, dy)))
        for label in other.labels:
            self.labels.append(Label(label.layer, label.text, label.x + dx, label.y + dy))
        if pins:
            for pin in other.pins:
                self.pins.append(Pin(pin.name, pin.layer, pin.box.moved(dx, dy), pin.direction, pin.use, pin.edges))

    def boxes(self, layer: tech.Layer) -> list:
        return [shape.box for shape in self.shapes if shape.layer == layer]

    def outline(self) -> Box:
        length("cell width", self.width, 5)
        length("cell height", self.height, 5)
        return Box(0, 0, self.width, self.height)


# Contact helpers

def licon_column(drawing: Drawing, x_center: int, y0: int, y1: int, enclosure: int = RULES.diff_over_licon) -> list:
    """Place a column of licons centred on x_center inside the diffusion span y0..y1."""
    span = y1 - y0 - 2 * enclosure
    pitch = RULES.licon + RULES.licon_space
    count = max(1, (span + RULES.licon_space) // pitch)
    stack = count * RULES.licon + (count - 1) * RULES.licon_space
    if stack > span:
        raise RuleError(f"{drawing.name}: diffusion span {y1 - y0} nm holds no licon with {enclosure} nm enclosure (licon.5a)")
    half = RULES.licon // 2
    bottom = snap_down(y0 + (y1 - y0 - stack) // 2)
    boxes = []
    for index in range(count):
        base = bottom + index * pitch
        boxes.append(drawing.rect(tech.LICON, x_center - half, base, x_center + half, base + RULES.licon))
    return boxes


def li_over(drawing: Drawing, licons: list, down: int = RULES.li_over_licon_end, up: int = RULES.li_over_licon_end) -> Box:
    """Cover a column of licons with a li stub that extends down and up past them."""
    x0 = min(box.x0 for box in licons)
    x1 = max(box.x1 for box in licons)
    y0 = min(box.y0 for box in licons) - down
    y1 = max(box.y1 for box in licons) + up
    return drawing.rect(tech.LI, x0, y0, x1, y1)


def poly_contact(drawing: Drawing, x0: int, y0: int, left: int, right: int, below: int, above: int) -> Box:
    """Place a poly licon at (x0, y0) with its poly pad and nitride cut.

    left, right, below and above are the pad's enclosure of the licon; one axis
    must reach licon.8a and the other licon.8.
    """
    size = RULES.licon
    sides = (left, right, below, above)
    if min(sides) < RULES.poly_over_licon:
        raise RuleError(f"{drawing.name}: poly enclosure {min(sides)} nm of a poly licon is below {RULES.poly_over_licon} nm (licon.8)")
    if min(left, right) < RULES.poly_over_licon_end and min(below, above) < RULES.poly_over_licon_end:
        raise RuleError(f"{drawing.name}: no axis of a poly licon has {RULES.poly_over_licon_end} nm of poly (licon.8a)")
    licon = drawing.rect(tech.LICON, x0, y0, x0 + size, y0 + size)
    drawing.rect(tech.POLY, x0 - left, y0 - below, x0 + size + right, y0 + size + above)
    return licon
