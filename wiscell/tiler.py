"""Tiling of cells north to south and west to east"""

from collections.abc import Mapping
from dataclasses import dataclass, field

from wiscell import tech
from wiscell.geometry import Box, Drawing, Label, Pin, Shape
from wiscell.units import GRID_NM, RuleError, length

EDGE_NAME = {"N": "north", "S": "south", "E": "east", "W": "west"}

# Layers that continue across every east-west edge: wells, implants and the tap rows of strips
ACROSS = (tech.NWELL, tech.NSDM, tech.PSDM, tech.TAP)


class TilingError(RuleError):
    """A stack whose tiles do not abut cleanly, with every problem found."""

    def __init__(self, problems: list):
        self.problems = list(problems)
        super().__init__("\n".join(f"tiler: {problem}" for problem in self.problems))


@dataclass(frozen=True)
class Tile:
    """One drawing in a tiling, placed x nm east of a stack's west edge.

    Side by side, x must be 0. mirror flips the drawing north to south about
    its own centre line, and rename maps pin and label names of this tile to
    the names it takes in the tiling (a mapping or pairs, kept as sorted pairs).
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

    try:
        length("x offset", tile.x)
    except RuleError as error:
        problems.append(f"{title}: {error}")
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


def along(box: Box, edge: str, placed: "Placed") -> tuple:
    """Return a box's span along an edge of its tile, in the tiling's coordinates."""
    if edge in "NS":
        return (box.x0 + placed.x, box.x1 + placed.x)
    return (box.y0, box.y1)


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

def edge_pins(placed: Placed, edge: str) -> list:
    """Return (key, text) of each pin that touches one edge of a tile, keyed by (name, layer, start, end) along it."""
    axis = "x" if edge in "NS" else "y"
    found = []
    for pin in placed.pins:
        if touches(pin.box, edge, placed.width, placed.height):
            start, end = along(pin.box, edge, placed)
            text = f"pin {pin.name} on {pin.layer.name} at {axis} {start}..{end} of tile {placed.number}"
            found.append(((pin.name, pin.layer.name, start, end), text))
    return found


def mismatch(mine: tuple, theirs: tuple) -> str:
    """Name the mismatch between two edge pins given as (name, layer, start, end), or ''."""
    name, layer, start, end = mine
    other_name, other_layer, other_start, other_end = theirs
    place = (start, end) == (other_start, other_end)
    if name != other_name and layer == other_layer and place:
        return "name"
    if name == other_name and layer != other_layer and place:
        return "layer"
    if name == other_name and layer == other_layer and start + end == other_start + other_end and end - start != other_end - other_start:
        return "width"
    if name == other_name and layer == other_layer and end - start == other_end - other_start and not place:
        return "position"
    return ""


def pair_pins(first: list, second: list) -> list:
    """Return the problems of the pins that meet at one shared edge, each side given by edge_pins."""
    # Pair the exact matches first
    open_first = list(first)
    open_second = []
    for pin in second:
        match = next((other for other in open_first if other[0] == pin[0]), None)
        if match is None:
            open_second.append(pin)
        else:
            open_first.remove(match)

    # Name the closest mismatch of each pin left, in the order of the kinds
    problems = []
    kinds = ("name", "layer", "width", "position")
    for key, text in open_first:
        found = None
        for kind in kinds:
            found = next((other for other in open_second if mismatch(key, other[0]) == kind), None)
            if found is not None:
                break
        if found is None:
            problems.append(f"{text} has no counterpart (missing)")
        else:
            open_second.remove(found)
            problems.append(f"{text} meets {found[1]} ({kind})")
    for _, text in open_second:
        problems.append(f"{text} has no counterpart (missing)")
    return problems


def merge(spans: list) -> list:
    """Merge overlapping and abutting spans."""
    merged = []
    for start, end in sorted(spans):
        if merged and start <= merged[-1][1]:
            merged[-1] = (merged[-1][0], max(merged[-1][1], end))
        else:
            merged.append((start, end))
    return merged


def edge_spans(placed: Placed, edge: str, layer: tech.Layer) -> list:
    """Return the merged spans along an edge of the shapes on a layer that touch it."""
    return merge([along(shape.box, edge, placed) for shape in placed.shapes
                  if shape.layer == layer and touches(shape.box, edge, placed.width, placed.height)])


def span_list(spans: list) -> str:
    return "[" + ", ".join(f"{start}..{end}" for start, end in spans) + "]"


def check_north_south(upper: Placed, lower: Placed) -> list:
    where = f"south edge of {upper.title} against north edge of {lower.title}"
    problems = [f"{where}: {problem}" for problem in pair_pins(edge_pins(upper, "S"), edge_pins(lower, "N"))]

    well_above, well_below = edge_spans(upper, "S", tech.NWELL), edge_spans(lower, "N", tech.NWELL)
    if well_above != well_below:
        problems.append(f"{where}: n-well at x {span_list(well_above)} above differs from "
                        f"n-well at x {span_list(well_below)} below")
    return problems


def check_east_west(west: Placed, east: Placed) -> list:
    where = f"east edge of {west.title} against west edge of {east.title}"
    problems = [f"{where}: {problem}" for problem in pair_pins(edge_pins(west, "E"), edge_pins(east, "W"))]

    for layer in ACROSS:
        spans_west, spans_east = edge_spans(west, "E", layer), edge_spans(east, "W", layer)
        if spans_west != spans_east:
            problems.append(f"{where}: {layer.name} at y {span_list(spans_west)} to the west differs from "
                            f"{layer.name} at y {span_list(spans_east)} to the east")
    return problems


# Placing and flattening

def place_tiles(kind: str, name: str, tiles: list, problems: list) -> tuple:
    """Check a tiling's name and each tile alone, then place the tiles.

    Raise the problems given with those found; return the placed tiles and
    the problems of their edge claims.
    """
    if not isinstance(name, str) or not name:
        raise TilingError([f"{kind} name {name!r} is not a name"])
    tiles = list(tiles)
    if not tiles:
        raise TilingError([f"{name}: the {kind} holds no tiles"])

    # Check each tile alone
    problems = list(problems)
    for number, tile in enumerate(tiles, 1):
        problems += check_tile(number, tile)
    if problems:
        raise TilingError(problems)

    # Mirror and rename, then check each pin's edge claims
    placed = [placed_tile(number, tile) for number, tile in enumerate(tiles, 1)]
    return placed, [problem for item in placed for problem in check_claims(item)]


def flatten(name: str, width: int, height: int, placed: list, origins: list) -> Drawing:
    """Copy placed tiles to their origins in one flat drawing, keeping only the pins on its outline."""
    drawing = Drawing(name, width, height)
    for item, (x, y) in zip(placed, origins):
        for shape in item.shapes:
            if shape.layer != tech.BOUNDARY:
                drawing.shapes.append(Shape(shape.layer, shape.box.moved(x, y)))
        for label in item.labels:
            drawing.labels.append(Label(label.layer, label.text, label.x + x, label.y + y))
        for pin in item.pins:
            box = pin.box.moved(x, y)
            outer = [edge for edge in "NSEW" if touches(box, edge, width, height)]
            if outer:
                drawing.pins.append(Pin(pin.name, pin.layer, box, pin.direction, pin.use, pin.edges & frozenset(outer)))
    drawing.rect(tech.BOUNDARY, 0, 0, width, height)
    return drawing


# Stack

def stack(name: str, tiles: list) -> Drawing:
    """Abut tiles north to south into one flat drawing; the first tile is the northmost.

    Tiles are numbered from 1 in messages. Every problem is gathered and raised
    as one TilingError before anything is built.
    """
    placed, problems = place_tiles("stack", name, tiles, [])

    # Check every shared edge
    for upper, lower in zip(placed, placed[1:]):
        problems += check_north_south(upper, lower)
    if problems:
        raise TilingError(problems)

    # Build from the north edge down
    width = max(item.x + item.width for item in placed)
    height = sum(item.height for item in placed)
    origins = []
    top = height
    for item in placed:
        top -= item.height
        origins.append((item.x, top))
    return flatten(name, width, height, placed, origins)


# Side by side

def side_by_side(name: str, tiles: list, pitch: int = None) -> Drawing:
    """Abut tiles west to east into one flat drawing; the first tile is the westmost.

    Every tile must be as tall as the first, and exactly pitch wide where a
    pitch is given. Every problem is gathered and raised as one TilingError
    before anything is built.
    """
    # Check the pitch like a length
    inputs = []
    if pitch is not None:
        try:
            length("pitch", pitch, GRID_NM)
        except RuleError as error:
            inputs.append(f"{name}: {error}")
    placed, problems = place_tiles("row", name, tiles, inputs)

    # Check each tile's offset, height and width
    first = placed[0]
    for item in placed:
        if item.x != 0:
            problems.append(f"{item.title}: x offset = {item.x} nm, but a tile side by side must have x = 0")
        if item.height != first.height:
            problems.append(f"{item.title}: height {item.height} nm differs from the height {first.height} nm "
                            f"of {first.title}")
        if pitch is not None and item.width != pitch:
            problems.append(f"{item.title}: tile of the wrong width, {item.width} nm against a pitch of {pitch} nm")

    # Check every shared edge
    for west, east in zip(placed, placed[1:]):
        problems += check_east_west(west, east)
    if problems:
        raise TilingError(problems)

    # Build from the west edge east
    origins = []
    x = 0
    for item in placed:
        origins.append((x, 0))
        x += item.width
    return flatten(name, x, first.height, placed, origins)
