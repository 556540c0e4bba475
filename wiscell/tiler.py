"""Column tiler"""

from collections.abc import Mapping
from dataclasses import dataclass, field

from wiscell import tech
from wiscell.geometry import Box, Drawing, Label, Pin, Shape
from wiscell.units import GRID_NM, RuleError, length

EDGE_NAME = {"N": "north", "S": "south", "E": "east", "W": "west"}


class TilingError(RuleError):
    """A stack whose tiles do not abut cleanly, with every problem found."""

    def __init__(self, problems: list):
        self.problems = list(problems)
        super().__init__("\n".join(f"tiler: {problem}" for problem in self.problems))


@dataclass(frozen=True)
class Tile:
    """One drawing in a stack, placed x nm east of the stack's west edge.

    mirror flips the drawing north to south about its own centre line, and
    rename maps pin and label names of this tile to the names it takes in the
    stack (a mapping or pairs, kept as sorted pairs).
    """

    drawing: Drawing
    x: int = 0
    mirror: bool = False
    rename: tuple = field(default=())

    def __post_init__(self):
        title = getattr(self.drawing, "name", "tile")
        pairs = list(self.rename.items()) if isinstance(self.rename, Mapping) else self.rename
        # Refuse anything but pairs of names, because dict() would split a lone string into a pair
        if isinstance(pairs, str) or not isinstance(pairs, (tuple, list)) or not all(
                isinstance(pair, (tuple, list)) and len(pair) == 2 and isinstance(pair[0], str) for pair in pairs):
            raise TilingError([f"{title}: rename {self.rename!r} is not a mapping of names"])
        names = dict(pairs)
        if len(names) < len(pairs):
            raise TilingError([f"{title}: rename {self.rename!r} names a pin or label twice"])
        object.__setattr__(self, "rename", tuple(sorted(names.items())))


@dataclass(frozen=True)
class Placed:
    """A tile mirrored and renamed, in its own coordinates."""

    number: int
    name: str
    x: int
    width: int
    height: int
    shapes: tuple
    labels: tuple
    pins: tuple

    @property
    def title(self) -> str:
        return f"{self.name} (tile {self.number})"


# Tile checks

def check_tile(number: int, tile) -> list:
    """Return the problems of a tile's type, offset, outline and renames."""
    if not isinstance(tile, Tile):
        return [f"tile {number} is a {type(tile).__name__}, not a Tile"]
    drawing = tile.drawing
    if not isinstance(drawing, Drawing):
        return [f"tile {number} holds a {type(drawing).__name__}, not a Drawing"]
    title = f"{drawing.name} (tile {number})"
    problems = []

    x = tile.x
    if isinstance(x, bool) or not isinstance(x, int):
        problems.append(f"{title}: x offset = {x!r} is not an integer length in nm")
    elif x < 0:
        problems.append(f"{title}: x offset = {x} nm is negative")
    elif x % GRID_NM:
        problems.append(f"{title}: x offset = {x} nm is off the {GRID_NM} nm grid")
    if not isinstance(tile.mirror, bool):
        problems.append(f"{title}: mirror = {tile.mirror!r} is not True or False")

    try:
        length("cell width", drawing.width, GRID_NM)
        length("cell height", drawing.height, GRID_NM)
    except RuleError as error:
        return problems + [f"{title}: {error}"]

    # Refuse anything outside the outline, because the edge checks would not see it
    width, height = drawing.width, drawing.height
    for shape in drawing.shapes:
        box = shape.box
        if box.x0 < 0 or box.y0 < 0 or box.x1 > width or box.y1 > height:
            problems.append(f"{title}: {shape.layer.name} box {span_text(box)} leaves the outline 0..{width} x 0..{height}")
    for label in drawing.labels:
        if not (0 <= label.x <= width and 0 <= label.y <= height):
            problems.append(f"{title}: label {label.text} at ({label.x}, {label.y}) leaves the outline")
    for pin in drawing.pins:
        box = pin.box
        if box.x0 < 0 or box.y0 < 0 or box.x1 > width or box.y1 > height:
            problems.append(f"{title}: pin {pin.name} on {pin.layer.name} at {span_text(box)} leaves the outline")

    # Refuse a rename that names nothing, so that a misspelt name is not lost
    names = {pin.name for pin in drawing.pins} | {label.text for label in drawing.labels}
    for old, new in tile.rename:
        if not isinstance(new, str) or not new:
            problems.append(f"{title}: rename of {old!r} to {new!r} is not a name")
        elif old not in names:
            problems.append(f"{title}: rename of {old!r} matches no pin or label")
    return problems


def span_text(box: Box) -> str:
    return f"x {box.x0}..{box.x1}, y {box.y0}..{box.y1}"


def touches(box: Box, edge: str, width: int, height: int) -> bool:
    return {"N": box.y1 == height, "S": box.y0 == 0, "E": box.x1 == width, "W": box.x0 == 0}[edge]


# Mirroring and renaming

def placed_tile(number: int, tile: Tile) -> Placed:
    drawing = tile.drawing
    height = drawing.height
    names = dict(tile.rename)

    def flip(box: Box) -> Box:
        return Box(box.x0, height - box.y1, box.x1, height - box.y0) if tile.mirror else box

    def edges(claimed: frozenset) -> frozenset:
        if not tile.mirror:
            return claimed
        swap = {"N": "S", "S": "N"}
        return frozenset(swap.get(edge, edge) for edge in claimed)

    shapes = tuple(Shape(shape.layer, flip(shape.box)) for shape in drawing.shapes)
    labels = tuple(Label(label.layer, names.get(label.text, label.text), label.x,
                         height - label.y if tile.mirror else label.y) for label in drawing.labels)
    pins = tuple(Pin(names.get(pin.name, pin.name), pin.layer, flip(pin.box), pin.direction, pin.use, edges(pin.edges))
                 for pin in drawing.pins)
    return Placed(number, drawing.name, tile.x, drawing.width, height, shapes, labels, pins)


def check_claims(placed: Placed) -> list:
    """Return a problem for each pin that claims an edge it does not touch."""
    problems = []
    for pin in placed.pins:
        for edge in sorted(pin.edges):
            if not touches(pin.box, edge, placed.width, placed.height):
                problems.append(f"{placed.title}: pin {pin.name} on {pin.layer.name} at {span_text(pin.box)} "
                                f"claims the {EDGE_NAME[edge]} edge but does not touch it")
    return problems


# Shared edge checks

def describe(pin: Pin, x: int, placed: Placed) -> str:
    return f"pin {pin.name} on {pin.layer.name} at x {pin.box.x0 + x}..{pin.box.x1 + x} of tile {placed.number}"


def mismatch(mine: tuple, theirs: tuple) -> str:
    """Name the mismatch between two edge pins given as (name, layer, x0, x1), or ''."""
    name, layer, x0, x1 = mine
    other_name, other_layer, other_x0, other_x1 = theirs
    place = (x0, x1) == (other_x0, other_x1)
    if name != other_name and layer == other_layer and place:
        return "name"
    if name == other_name and layer != other_layer and place:
        return "layer"
    if name == other_name and layer == other_layer and x0 + x1 == other_x0 + other_x1 and x1 - x0 != other_x1 - other_x0:
        return "width"
    if name == other_name and layer == other_layer and x1 - x0 == other_x1 - other_x0 and not place:
        return "position"
    return ""


def pair_pins(upper: Placed, lower: Placed) -> list:
    """Return the problems of the pins that meet at the edge between two tiles."""
    above = [pin for pin in upper.pins if pin.box.y0 == 0]
    below = [pin for pin in lower.pins if pin.box.y1 == lower.height]

    def key(pin: Pin, x: int) -> tuple:
        return (pin.name, pin.layer.name, pin.box.x0 + x, pin.box.x1 + x)

    # Pair the exact matches first
    open_above = list(above)
    open_below = []
    for pin in below:
        match = next((other for other in open_above if key(other, upper.x) == key(pin, lower.x)), None)
        if match is None:
            open_below.append(pin)
        else:
            open_above.remove(match)

    # Name the closest mismatch of each pin left, in the order of the kinds
    problems = []
    kinds = ("name", "layer", "width", "position")
    for pin in open_above:
        mine = key(pin, upper.x)
        found = None
        for kind in kinds:
            found = next((other for other in open_below if mismatch(mine, key(other, lower.x)) == kind), None)
            if found is not None:
                break
        if found is None:
            problems.append(f"{describe(pin, upper.x, upper)} has no counterpart (missing)")
        else:
            open_below.remove(found)
            problems.append(f"{describe(pin, upper.x, upper)} meets {describe(found, lower.x, lower)} ({kind})")
    for pin in open_below:
        problems.append(f"{describe(pin, lower.x, lower)} has no counterpart (missing)")
    return problems


def merge(spans: list) -> list:
    """Merge overlapping and abutting x spans."""
    merged = []
    for x0, x1 in sorted(spans):
        if merged and x0 <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], x1))
        else:
            merged.append((x0, x1))
    return merged


def well_text(spans: list) -> str:
    return "[" + ", ".join(f"{x0}..{x1}" for x0, x1 in spans) + "]"


def check_edge(upper: Placed, lower: Placed) -> list:
    where = f"south edge of {upper.title} against north edge of {lower.title}"
    problems = [f"{where}: {problem}" for problem in pair_pins(upper, lower)]

    well_above = merge([(shape.box.x0 + upper.x, shape.box.x1 + upper.x) for shape in upper.shapes
                         if shape.layer == tech.NWELL and shape.box.y0 == 0])
    well_below = merge([(shape.box.x0 + lower.x, shape.box.x1 + lower.x) for shape in lower.shapes
                         if shape.layer == tech.NWELL and shape.box.y1 == lower.height])
    if well_above != well_below:
        problems.append(f"{where}: n-well at x {well_text(well_above)} above differs from "
                        f"n-well at x {well_text(well_below)} below")
    return problems


# Stack

def stack(name: str, tiles: list) -> Drawing:
    """Abut tiles north to south into one flat drawing; the first tile is the northmost.

    Tiles are numbered from 1 in messages. Every problem is gathered and raised
    as one TilingError before anything is built.
    """
    if not isinstance(name, str) or not name:
        raise TilingError([f"stack name {name!r} is not a name"])
    tiles = list(tiles)
    if not tiles:
        raise TilingError([f"{name}: the stack holds no tiles"])

    # Check each tile alone
    problems = []
    for number, tile in enumerate(tiles, 1):
        problems += check_tile(number, tile)
    if problems:
        raise TilingError(problems)
    placed = [placed_tile(number, tile) for number, tile in enumerate(tiles, 1)]
    for item in placed:
        problems += check_claims(item)

    # Check every shared edge
    for upper, lower in zip(placed, placed[1:]):
        problems += check_edge(upper, lower)
    if problems:
        raise TilingError(problems)

    # Build from the north edge down
    width = max(item.x + item.width for item in placed)
    height = sum(item.height for item in placed)
    drawing = Drawing(name, width, height)
    top = height
    for item in placed:
        y = top - item.height
        for shape in item.shapes:
            if shape.layer != tech.BOUNDARY:
                drawing.shapes.append(Shape(shape.layer, shape.box.moved(item.x, y)))
        for label in item.labels:
            drawing.labels.append(Label(label.layer, label.text, label.x + item.x, label.y + y))
        for pin in item.pins:
            box = pin.box.moved(item.x, y)
            outer = [edge for edge in "NSEW" if touches(box, edge, width, height)]
            if outer:
                drawing.pins.append(Pin(pin.name, pin.layer, box, pin.direction, pin.use, pin.edges & frozenset(outer)))
        top = y
    drawing.rect(tech.BOUNDARY, 0, 0, width, height)
    return drawing
