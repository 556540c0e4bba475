"""Columns of bitcells over their periphery"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import Drawing
from wiscell.primitives.bitcell import Bitcell
from wiscell.primitives.guard_ring import MARGIN, WELL_OFFSET, ring
from wiscell.primitives.periphery import PITCH, BitlinePullup, Precharge, SenseInverter, WriteDriver
from wiscell.primitives.tap import Rail, TapStrip
from wiscell.tech import RULES
from wiscell.tiler import ACROSS, Tile, side_by_side, stack
from wiscell.units import count
from wiscell.views.spice import Instance, Subcircuit

# Most rows between two tap strips
ROWS_PER_STRIP = 8


def edge_kinds(mirror: bool) -> tuple:
    """The (north, south) edge kinds of a bitcell or tap strip tile."""
    return ("ptap", "nwell") if mirror else ("nwell", "ptap")


def strip_edge_kinds(mirror: bool) -> tuple:
    return ("nwell", "ptap") if mirror else ("ptap", "nwell")


@dataclass(frozen=True)
class Array:
    """Columns of bitcells with tap strips, over one periphery row in one pair of guard rings.

    Each column is one bitcell pitch wide. From the north: a tap strip, then
    groups of at most eight rows with a tap strip after each, the row with
    the highest word-line first. Bitcells alternate in mirror so that the
    wells of neighbours meet, and row 0's strip faces the periphery with its
    P+ tap. The periphery is the pull-up, the precharge and equaliser, the
    write driver and the sense inverter, stacked from the north, side by side
    for every column, inside one N+ ring and one P+ ring. Frames at both ends
    carry the rows' wells, implants, tap rows and word-lines to the outline.
    """

    rows: int = 16
    columns: int = 1
    name: str = "wiscell_column16"

    def __post_init__(self):
        count(f"{self.name}: row count", self.rows)
        count(f"{self.name}: column count", self.columns)

    @property
    def bitcell(self) -> Bitcell:
        return Bitcell()

    # Names

    def column_name(self, base: str, column: int) -> str:
        """A per-column pin name: BL for a one-column slice, BL3 in an array."""
        return base if self.columns == 1 else f"{base}{column}"

    def cell_name(self, base: str, row: int, column: int) -> str:
        """A storage node label, the node's flattened name in the schematic: XR15_Q in a slice, XR3_5_Q in an array.

        Under a layout fault sign-off names each net after its label in the top
        cell and reads a deck's xdut.xr3_5.q as xr3_5_q, so the label carries
        that name and a bench reaches the cell with or without the fault.
        """
        return f"X{self.instance(f'R{row}', column)}_{base}"

    def instance(self, base: str, column: int) -> str:
        return base if self.columns == 1 else f"{base}_{column}"

    @property
    def ports(self) -> tuple:
        wordlines = tuple(f"WL{row}" for row in range(self.rows))
        data = tuple(self.column_name(base, column) for base in ("DIN", "DOUT") for column in range(self.columns))
        lines = tuple(self.column_name(base, column) for column in range(self.columns) for base in ("BL", "BLB"))
        return wordlines + ("PRE_B", "EQ_B", "DR_B", "WE") + data + lines + ("VDD", "VSS")

    def netlist(self) -> Subcircuit:
        instances = ()
        for column in range(self.columns):
            bl, blb = self.column_name("BL", column), self.column_name("BLB", column)
            din, dout = self.column_name("DIN", column), self.column_name("DOUT", column)
            instances += tuple(Instance(self.instance(f"R{row}", column), (bl, blb, f"WL{row}", "VDD", "VSS"),
                                        self.bitcell.name) for row in range(self.rows))
            instances += (
                Instance(self.instance("PU", column), (bl, blb, "DR_B", "VDD", "VSS"), BitlinePullup().name),
                Instance(self.instance("PC", column), (bl, blb, "PRE_B", "EQ_B", "VDD", "VSS"), Precharge().name),
                Instance(self.instance("WD", column), (bl, blb, "WE", din, "VDD", "VSS"), WriteDriver().name),
                Instance(self.instance("SI", column), (blb, dout, "VDD", "VSS", bl, din), SenseInverter().name),
            )
        kind = f"{self.rows}-row column slice" if self.columns == 1 else f"{self.rows} x {self.columns} array"
        return Subcircuit(self.name, self.ports, instances, kind)

    # Row plan

    def groups(self) -> list:
        """Row numbers of each group between strips, from the north."""
        rows = list(range(self.rows - 1, -1, -1))
        return [rows[start:start + ROWS_PER_STRIP] for start in range(0, len(rows), ROWS_PER_STRIP)]

    def plan(self) -> list:
        """Tiles from the north as ('strip', None) or ('row', number), with their mirror flags.

        The mirrors are chosen from the south up, so that row 0's strip shows its
        P+ tap to the periphery's P+ ring, which holds no n-well.
        """
        order = [("strip", None)]
        for group in self.groups():
            order += [("row", row) for row in group] + [("strip", None)]
        planned = []
        needed = "ptap"
        for kind, row in reversed(order):
            kinds = strip_edge_kinds if kind == "strip" else edge_kinds
            mirror = kinds(True)[1] == needed
            planned.append((kind, row, mirror))
            needed = kinds(mirror)[0]
        return planned[::-1]

    # Tiles

    def renames(self, column: int) -> dict:
        return {"BL": self.column_name("BL", column), "BLB": self.column_name("BLB", column),
                "DIN": self.column_name("DIN", column), "DOUT": self.column_name("DOUT", column)}

    def strip_piece(self) -> Drawing:
        """One column's share of a tap strip, its tap rows running to both edges."""
        cell = self.bitcell.layout()
        rails = tuple(Rail(pin.name, pin.box.center[0], pin.use) for pin in cell.pins
                      if pin.layer == tech.MET1 and set("NS") <= pin.edges)
        return TapStrip(cell.width, rails, "strip", reach=True).layout()

    def bitcell_row(self, kind: str, row: int) -> Drawing:
        """A row of bitcells or strip pieces, one a column, with its end frames."""
        cell = self.bitcell.layout() if kind == "row" else self.strip_piece()
        tiles = []
        for column in range(self.columns):
            names = self.renames(column)
            if kind == "row":
                names.update({"WL": f"WL{row}", "Q": self.cell_name("Q", row, column),
                              "QB": self.cell_name("QB", row, column)})
            tiles.append(Tile(cell, rename=present(names, cell)))
        middle = side_by_side(f"{kind}{row}", tiles, PITCH)
        return side_by_side(f"{kind}{row}", [Tile(end_frame(middle, "W")), Tile(middle), Tile(end_frame(middle, "E"))])

    def periphery(self) -> Drawing:
        """The four cores side by side for every column, stacked from the north, in one pair of guard rings."""
        rows = []
        for core in (BitlinePullup(), Precharge(), WriteDriver(), SenseInverter()):
            drawing = core.layout()
            tiles = [Tile(drawing, rename=present(self.renames(column), drawing)) for column in range(self.columns)]
            rows.append(Tile(side_by_side(core.name, tiles, PITCH)))

        # Leave room north of the rings, so that their n-well keeps nwell.2a from the lowest strip's
        strip = self.strip_piece()
        below = strip.height - max(well.y1 for well in strip.boxes(tech.NWELL))
        north = max(0, RULES.nwell_space - (MARGIN - WELL_OFFSET) - below)
        return ring(stack("periphery", rows), "periphery", north)

    def layout(self) -> Drawing:
        tiles = [Tile(self.bitcell_row(kind, row), mirror=mirror) for kind, row, mirror in self.plan()]
        tiles.append(Tile(self.periphery()))
        return stack(self.name, tiles)


def present(names: dict, drawing: Drawing) -> dict:
    """The renames whose old name a pin or label of the drawing carries, as the tiler refuses the others."""
    found = {pin.name for pin in drawing.pins} | {label.text for label in drawing.labels}
    return {old: new for old, new in names.items() if old in found}


def end_frame(middle: Drawing, side: str) -> Drawing:
    """A frame that carries the wells, implants, tap rows and edge pins of a row of columns to the outline.

    A tap row stops short of the outline by its well's enclosure, so that the
    frame is clean on its own side.
    """
    drawing = Drawing(f"end{side}", MARGIN, middle.height)
    x = 0 if side == "W" else middle.width
    wells = [shape.box for shape in middle.shapes if shape.layer == tech.NWELL]
    for shape in middle.shapes:
        box = shape.box
        if shape.layer not in ACROSS or (box.x0 if side == "W" else box.x1) != x:
            continue
        keep = 0
        if shape.layer == tech.TAP:
            in_well = any(well.y0 <= box.y0 and well.y1 >= box.y1 and well.x0 <= box.x0 <= well.x1 for well in wells)
            keep = RULES.nwell_over_ntap if in_well else RULES.diff_space // 2
        x0, x1 = (keep, MARGIN) if side == "W" else (0, MARGIN - keep)
        drawing.rect(shape.layer, x0, box.y0, x1, box.y1)
    for pin in middle.pins:
        if side in pin.edges:
            box = drawing.rect(pin.layer, 0, pin.box.y0, MARGIN, pin.box.y1)
            drawing.pin(pin.name, pin.layer, box, pin.direction, pin.use, "EW")
    drawing.rect(tech.BOUNDARY, 0, 0, MARGIN, middle.height)
    return drawing
