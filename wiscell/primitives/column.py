"""Column slice"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import Box, Drawing, via1_at
from wiscell.primitives.bitcell import Bitcell
from wiscell.primitives.guard_ring import enclose
from wiscell.primitives.periphery import (PrechargeCore, PullupCore, SenseInverterCore, WriteDriverCore,
                                          bitline_pullup, precharge, sense_inverter, write_driver)
from wiscell.primitives.tap import RAIL, Rail, TapStrip
from wiscell.tech import RULES
from wiscell.tiler import Tile, stack
from wiscell.units import RuleError
from wiscell.views.spice import Instance, Subcircuit

# Most rows between two tap strips
ROWS_PER_STRIP = 8

# Rails of the bitcell stack, west to east
RAIL_NAMES = ("BL", "VSS", "VDD", "BLB")

# West edge of the first control spur on metal 3
SPUR_WEST = 500

# Half-sizes of a via's metal pads: 55 nm across the run and 85 nm along it
PAD_ACROSS = RULES.via1 // 2 + RULES.met1_over_via1
PAD_ALONG = RULES.via1 // 2 + RULES.met1_over_via1_end


def edge_kinds(mirror: bool) -> tuple:
    """The (north, south) edge kinds of a bitcell or tap strip tile."""
    return ("ptap", "nwell") if mirror else ("nwell", "ptap")


def strip_edge_kinds(mirror: bool) -> tuple:
    return ("nwell", "ptap") if mirror else ("ptap", "nwell")


@dataclass(frozen=True)
class Column:
    """A bitcell column with tap strips, over its periphery in one guard ring.

    From the north: a tap strip, then groups of at most eight rows with a tap
    strip after each, the row with the highest word-line first. Bitcells
    alternate in mirror so that the wells of neighbours meet, and row 0's
    strip faces the periphery with its P+ tap. A routing tile brings the
    bitcell rails to the periphery's rails. The periphery is the pull-up, the
    precharge and equaliser, the write driver and the sense inverter, stacked
    from the north in one pair of guard rings.
    """

    rows: int = 16
    name: str = "wiscell_column16"

    def __post_init__(self):
        if isinstance(self.rows, bool) or not isinstance(self.rows, int) or self.rows < 1:
            raise RuleError(f"{self.name}: row count {self.rows!r} is not a positive whole number")

    @property
    def bitcell(self) -> Bitcell:
        return Bitcell()

    @property
    def ports(self) -> tuple:
        wordlines = tuple(f"WL{row}" for row in range(self.rows))
        return wordlines + ("PRE_B", "EQ_B", "DR_B", "WE", "DIN", "DOUT", "BL", "BLB", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        rows = tuple(Instance(f"R{row}", ("BL", "BLB", f"WL{row}", "VDD", "VSS"), self.bitcell.name)
                     for row in range(self.rows))
        periphery = (
            Instance("PU", ("BL", "BLB", "DR_B", "VDD", "VSS"), bitline_pullup().name),
            Instance("PC", ("BL", "BLB", "PRE_B", "EQ_B", "VDD", "VSS"), precharge().name),
            Instance("WD", ("BL", "BLB", "WE", "DIN", "VDD", "VSS"), write_driver().name),
            Instance("SI", ("BLB", "DOUT", "VDD", "VSS", "BL", "DIN"), sense_inverter().name),
        )
        return Subcircuit(self.name, self.ports, rows + periphery, f"{self.rows}-row column slice")

    # Row plan

    def groups(self) -> list:
        """Row numbers of each group between strips, from the north."""
        rows = list(range(self.rows - 1, -1, -1))
        return [rows[start:start + ROWS_PER_STRIP] for start in range(0, len(rows), ROWS_PER_STRIP)]

    def plan(self) -> list:
        """Tiles from the north as ('strip', None) or ('row', number), with their mirror flags.

        The mirrors are chosen from the south up, so that row 0's strip shows its
        P+ tap to the routing tile, which holds no n-well.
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

    def periphery(self) -> Drawing:
        cores = [PullupCore(), PrechargeCore(), WriteDriverCore(), SenseInverterCore()]
        drawing = enclose(stack("periphery", [Tile(core.layout()) for core in cores]), "periphery")
        control_spurs(drawing)
        return drawing

    def offset(self, periphery: Drawing) -> int:
        """x of the bitcell stack, centring its bit-lines over the periphery's."""
        rails = north_rails(periphery)
        cell = self.bitcell
        middle = (rails["BL"] + rails["BLB"]) // 2 - cell.width // 2
        return middle - middle % 5

    def row_tile(self, row: int, width: int, x: int) -> Drawing:
        """A bitcell in a frame as wide as the column, its word-line across the frame."""
        cell = self.bitcell.layout()
        drawing = Drawing(f"row{row}", width, cell.height)
        drawing.place(cell, x, 0)
        for pin in cell.pins:
            box = pin.box.moved(x, 0)
            if pin.name == "WL":
                box = drawing.rect(tech.MET2, 0, box.y0, width, box.y1)
            drawing.pin(pin.name, pin.layer, box, pin.direction, pin.use, "".join(sorted(pin.edges)))

        # Run the n-well across the frame, so that it meets the strip's
        for well in cell.boxes(tech.NWELL):
            drawing.rect(tech.NWELL, 0, well.y0, width, well.y1)
        drawing.rect(tech.BOUNDARY, 0, 0, width, cell.height)
        return drawing

    def strip_tile(self, width: int, x: int) -> Drawing:
        cell = self.bitcell.layout()
        rails = tuple(Rail(pin.name, pin.box.center[0] + x, pin.use) for pin in cell.pins
                      if pin.layer == tech.MET1 and set("NS") <= pin.edges)
        return TapStrip(width, rails, "strip").layout()

    def routing_tile(self, width: int, x: int, periphery: Drawing) -> Drawing:
        """Metal that brings the bitcell rails to the periphery's rails.

        VSS and VDD leave the bitcell stack between the bit-lines, so they cross
        the bit-lines on metal 2; then BL and BLB close in on metal 1.
        """
        cell = self.bitcell.layout()
        top = {pin.name: pin.box.center[0] + x for pin in cell.pins if pin.layer == tech.MET1}
        bottom = north_rails(periphery)
        half = RAIL // 2
        jog_y = RULES.met1_space + half + 60
        vdd_y = jog_y + half + RULES.met1_space + PAD_ALONG + 5
        vss_y = vdd_y + 2 * PAD_ACROSS + RULES.met2_space
        height = vss_y + PAD_ALONG + 140
        drawing = Drawing("routing", width, height)

        # Supplies over the bit-lines on metal 2
        for name, y in (("VSS", vss_y), ("VDD", vdd_y)):
            start, end = top[name], bottom[name]
            drawing.rect(tech.MET1, start - half, y - PAD_ALONG, start + half, height)
            for x_via in (start, end):
                via1_at(drawing, x_via, y)
                drawing.rect(tech.MET1, x_via - PAD_ACROSS, y - PAD_ALONG, x_via + PAD_ACROSS, y + PAD_ALONG)
            west, east = sorted((start, end))
            drawing.rect(tech.MET2, west - PAD_ALONG, y - PAD_ACROSS, east + PAD_ALONG, y + PAD_ACROSS)
            drawing.rect(tech.MET1, end - half, 0, end + half, y + PAD_ALONG)

        # Bit-lines close in on metal 1
        for name in ("BL", "BLB"):
            start, end = top[name], bottom[name]
            west, east = sorted((start, end))
            drawing.rect(tech.MET1, start - half, jog_y - half, start + half, height)
            drawing.rect(tech.MET1, west - half, jog_y - half, east + half, jog_y + half)
            drawing.rect(tech.MET1, end - half, 0, end + half, jog_y + half)

        # Pins on both edges
        for name in RAIL_NAMES:
            use = {"VDD": "POWER", "VSS": "GROUND"}.get(name, "SIGNAL")
            drawing.pin(name, tech.MET1, box_at(top[name], height - 10, height), use=use, edges="N")
            drawing.pin(name, tech.MET1, box_at(bottom[name], 0, 10), use=use, edges="S")
        drawing.rect(tech.BOUNDARY, 0, 0, width, height)
        return drawing

    def layout(self) -> Drawing:
        periphery = self.periphery()
        width = periphery.width
        x = self.offset(periphery)
        tiles = []
        for kind, row, mirror in self.plan():
            if kind == "strip":
                tiles.append(Tile(self.strip_tile(width, x), mirror=mirror))
            else:
                names = {"WL": f"WL{row}", "Q": f"Q{row}", "QB": f"QB{row}"}
                tiles.append(Tile(self.row_tile(row, width, x), mirror=mirror, rename=names))
        tiles.append(Tile(self.routing_tile(width, x, periphery)))
        tiles.append(Tile(periphery))
        return stack(self.name, tiles)


def control_spurs(drawing: Drawing) -> None:
    """Bring each east-west control strap to the south edge on metal 3.

    The straps still run across the column, so that columns side by side share
    them, and the spurs give each control a pin at the south edge as well.
    """
    straps = sorted((pin for pin in drawing.pins if pin.layer == tech.MET2 and pin.edges == frozenset("EW")),
                    key=lambda pin: pin.box.y0)
    half = RULES.via2 // 2 + RULES.met3_over_via2
    pitch = 2 * half + RULES.met3_space
    for index, strap in enumerate(straps):
        x = SPUR_WEST + half + index * pitch
        y = strap.box.center[1]
        drawing.rect(tech.VIA2, x - RULES.via2 // 2, y - RULES.via2 // 2, x + RULES.via2 // 2, y + RULES.via2 // 2)
        spur = drawing.rect(tech.MET3, x - half, 0, x + half, y + half)
        drawing.pin(strap.name, tech.MET3, spur, strap.direction, strap.use, "S")


def box_at(x: int, y0: int, y1: int) -> Box:
    return Box(x - RAIL // 2, y0, x + RAIL // 2, y1)


def north_rails(drawing: Drawing) -> dict:
    """Centres of the metal 1 rails that reach a drawing's north edge."""
    return {pin.name: pin.box.center[0] for pin in drawing.pins
            if pin.layer == tech.MET1 and "N" in pin.edges and pin.box.y1 == drawing.height}
