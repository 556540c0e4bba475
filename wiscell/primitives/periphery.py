"""Column periphery cells at the bitcell pitch"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import EDGE, Drawing
from wiscell.primitives.bitcell import Bitcell
from wiscell.primitives.strip import Gate, Node, Strip
from wiscell.primitives.tap import RAIL, TAP_HEIGHT
from wiscell.routing import (climb, join, jumper, li_run, li_to_met1, mcon_at, met1_to_met2, met2_to_met3,
                             spine, strap, track)
from wiscell.tech import RULES
from wiscell.units import snap_down, snap_up
from wiscell.views.spice import Subcircuit

# Frame of every core, one bitcell pitch wide. BL, VSS, VDD and BLB run north to
# south on metal 1 at the bitcell's rails. Metal 1 is free in two lanes, west
# between BL and VSS and east between VDD and BLB, where gates and rows drop to
# metal 1 and climb to the metal 2 straps and the metal 3 tracks.
PITCH = Bitcell().width
RAILS = {pin.name: pin.box.center[0] for pin in Bitcell().layout().pins if pin.layer == tech.MET1}
WEST_LANE = snap_down((RAILS["BL"] + RAILS["VSS"]) // 2 - 1)
EAST_LANE = snap_up((RAILS["VDD"] + RAILS["BLB"]) // 2 + 1)

# West edge of a strip whose gates are contacted in the west lane, and of an nMOS strip that needs the room
STRIP_WEST = WEST_LANE + RULES.licon // 2 + RULES.poly_licon_to_pdiff
N_STRIP_WEST = WEST_LANE + RULES.licon // 2 + RULES.poly_licon_to_diff

# Metal 3 tracks: DOUT in the sense inverter; WE, WEB and DIN in the write driver
WE_TRACK = WEST_LANE
WEB_TRACK = PITCH // 2
DIN_TRACK = EAST_LANE
DOUT_TRACK = WEST_LANE

# Gate contacts under the bit-line rails, joined to them by one mcon
BL_GATE = RAILS["BL"] + 100
BLB_GATE = RAILS["BLB"]

# Tap rows keep their well's enclosure inside the core on the east and west edges
NTAP_INSET = RULES.nwell_over_ntap
PTAP_INSET = EDGE


# Frame

def draw_rails(drawing: Drawing) -> None:
    """Draw the metal 1 rails through the core, with their pins."""
    for name, x in RAILS.items():
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(name, "SIGNAL")
        box = drawing.rect(tech.MET1, x - RAIL // 2, 0, x + RAIL // 2, drawing.height)
        drawing.pin(name, tech.MET1, box, use=use, edges="NS")


def tap_row(drawing: Drawing, kind: str, y0: int, implant_y0: int, implant_y1: int) -> None:
    """Draw a contacted tap row across the core, tied to its supply rail."""
    inset = NTAP_INSET if kind == "n" else PTAP_INSET
    supply = "VDD" if kind == "n" else "VSS"
    drawing.rect(tech.TAP, inset, y0, PITCH - inset, y0 + TAP_HEIGHT)
    drawing.rect(tech.NSDM if kind == "n" else tech.PSDM, 0, implant_y0, PITCH, implant_y1)
    half = RULES.licon // 2
    end = RULES.li_over_licon_end
    y = y0 + TAP_HEIGHT // 2
    x = RAILS[supply]
    drawing.rect(tech.LICON, x - half, y - half, x + half, y + half)
    drawing.rect(tech.LI, x - half - end, y - half, x + half + end, y + half)
    mcon_at(drawing, x, y)


def implant_cover(drawing: Drawing, strips: list) -> None:
    """Cover strips of one kind with one implant box, so that stacked strips keep no implant gap."""
    over = RULES.implant_over_diff
    implant = tech.NSDM if strips[0].kind == "n" else tech.PSDM
    drawing.rect(implant, min(s.x0 for s in strips) - over, min(s.y0 for s in strips) - over,
                 max(s.x1 for s in strips) + over, max(s.y1 for s in strips) + over)


def stacked(y: int, specs: list) -> list:
    """Strips stacked north from y, one diffusion space apart; specs are (kind, x0, width, items, prefix)."""
    strips = []
    for kind, x0, width, items, prefix in specs:
        strip = Strip(kind, x0, y, width, items, prefix)
        strips.append(strip)
        y = strip.y1 + RULES.diff_space
    return strips


@dataclass(frozen=True)
class Bands:
    """Where the tap rows, strips and n-well of a core sit.

    A core holds an n-well band of pMOS and a p band of nMOS, one above the
    other, each tied by a contacted tap row at the core's edge. With n_first
    the p band lies to the south (P+ row at the south edge), else to the north.
    """

    n_specs: tuple
    p_specs: tuple
    n_first: bool

    def plan(self) -> tuple:
        """(n strips, p strips, n-well y0, n-well y1, height)."""
        gap = RULES.diff_space
        if not self.n_specs:
            p = stacked(RULES.nwell_over_pdiff, self.p_specs)
            height = p[-1].y1 + gap + TAP_HEIGHT + RULES.nwell_over_ntap
            return [], p, 0, height, height
        if self.n_first:
            n = stacked(PTAP_INSET + TAP_HEIGHT + gap, self.n_specs)
            well = n[-1].y1 + RULES.ndiff_to_nwell
            p = stacked(well + RULES.nwell_over_pdiff, self.p_specs)
            height = p[-1].y1 + gap + TAP_HEIGHT + RULES.nwell_over_ntap
            return n, p, well, height, height
        p = stacked(NTAP_INSET + TAP_HEIGHT + gap, self.p_specs)
        well = p[-1].y1 + RULES.nwell_over_pdiff
        n = stacked(well + RULES.ndiff_to_nwell, self.n_specs)
        height = n[-1].y1 + gap + TAP_HEIGHT + PTAP_INSET
        return n, p, 0, well, height

    def draw(self, drawing: Drawing) -> tuple:
        """Draw the strips, implants, n-well, tap rows and rails; return the li rows of each strip."""
        n, p, well_y0, well_y1, height = self.plan()
        over = RULES.implant_over_diff
        rows = {strip.prefix: strip.draw(drawing) for strip in n + p}
        for strips in (n, p):
            if strips:
                implant_cover(drawing, strips)
        drawing.rect(tech.NWELL, 0, well_y0, PITCH, well_y1)

        # N+ row in the n-well and P+ row in the p band, each at its edge
        if well_y1 == height:
            y0 = height - RULES.nwell_over_ntap - TAP_HEIGHT
            tap_row(drawing, "n", y0, y0 - over, height)
        else:
            tap_row(drawing, "n", NTAP_INSET, 0, NTAP_INSET + TAP_HEIGHT + over)
        if n and self.n_first:
            tap_row(drawing, "p", PTAP_INSET, 0, PTAP_INSET + TAP_HEIGHT + over)
        elif n:
            y0 = height - PTAP_INSET - TAP_HEIGHT
            tap_row(drawing, "p", y0, y0 - over, height)
        draw_rails(drawing)
        return rows


def strip_of(bands: Bands, prefix: str) -> Strip:
    n, p, *_ = bands.plan()
    return next(strip for strip in n + p if strip.prefix == prefix)


# Strip helpers

def row_y(strip: Strip, index: int) -> int:
    return strip.node_row(index).center[1]


def gate_y(strip: Strip, index: int) -> int:
    return strip.gate_box(index).center[1]


def items(*names) -> tuple:
    """Strip items from a compact spelling: nets of nodes and gates alternate; '~' marks an uncontacted node."""
    built = []
    for index, name in enumerate(names):
        if index % 2:
            built.append(Gate(*name) if isinstance(name, tuple) else Gate(name))
        elif name.startswith("~"):
            built.append(Node(name[1:], False))
        else:
            built.append(Node(name))
    return tuple(built)


def devices(bands: Bands) -> tuple:
    n, p, *_ = bands.plan()
    found = ()
    for strip in n + p:
        found += strip.devices()
    return found


# Cells

@dataclass(frozen=True)
class SenseInverter:
    """LO-skewed inverter on BLB driving DOUT, with a matching dummy load on BL.

    The nMOS is one strip of two fingers and the pMOS one finger. Their gates
    are contacted under the BLB rail, the dummies' under the BL rail. DOUT
    joins the two output rows on a metal 1 jumper in the west lane and leaves
    at the south edge on metal 3, and DIN passes through on metal 3 for the
    write driver above.
    """

    p_width: int = 420
    n_width: int = 1000
    name: str = "wiscell_sense_inverter"

    @property
    def bands(self) -> Bands:
        n = (("n", STRIP_WEST, self.n_width, items("VSS", "BL", "VSS", "BL", "VSS"), "MDN"),
             ("n", STRIP_WEST, self.n_width, items("VSS", "BLB", "DOUT", "BLB", "VSS"), "MN"))
        p = (("p", STRIP_WEST, self.p_width, items("VDD", "BLB", "DOUT"), "MP"),
             ("p", STRIP_WEST, self.p_width, items("VDD", "BL", "VDD"), "MDP"))
        return Bands(n, p, True)

    @property
    def ports(self) -> tuple:
        return ("BLB", "DOUT", "VDD", "VSS", "BL", "DIN")

    def netlist(self) -> Subcircuit:
        return Subcircuit(self.name, self.ports, devices(self.bands), "LO-skewed sense inverter, with its dummy load on BL")

    def layout(self) -> Drawing:
        bands = self.bands
        *_, height = bands.plan()
        drawing = Drawing(self.name, PITCH, height)
        rows = bands.draw(drawing)
        dummy_n, inverter_n = strip_of(bands, "MDN"), strip_of(bands, "MN")
        inverter_p, dummy_p = strip_of(bands, "MP"), strip_of(bands, "MDP")

        # Supply rows
        for prefix, indices, rail in (("MDN", (0, 2, 4), "VSS"), ("MN", (0, 4), "VSS"),
                                      ("MP", (0,), "VDD"), ("MDP", (0, 2), "VDD")):
            for index in indices:
                li_run(drawing, rows[prefix][index], RAILS[rail])

        # Gates on BLB and BL, each to its rail
        mcon_at(drawing, RAILS["BLB"], row_y(inverter_n, 2))
        spine(drawing, inverter_n, [1, 3], BLB_GATE, row_y(inverter_n, 2))
        mcon_at(drawing, RAILS["BLB"], gate_y(inverter_p, 1))
        spine(drawing, inverter_p, [1], BLB_GATE, gate_y(inverter_p, 1))
        for strip, gates, y in ((dummy_n, [1, 3], row_y(dummy_n, 2)), (dummy_p, [1], gate_y(dummy_p, 1))):
            pad = spine(drawing, strip, gates, BL_GATE, y)
            drawing.rect(tech.LI, RAILS["BL"] - RULES.mcon // 2, pad.y0, pad.x1, pad.y0 + RULES.licon)
            mcon_at(drawing, RAILS["BL"], pad.y0 + RULES.licon // 2)

        # DOUT rows joined in the west lane, down to the south edge on metal 3
        low, high = row_y(inverter_n, 2), row_y(inverter_p, 2)
        li_run(drawing, rows["MN"][2], DOUT_TRACK, False)
        li_run(drawing, rows["MP"][2], DOUT_TRACK, False)
        jumper(drawing, DOUT_TRACK, [low, high])
        climb(drawing, DOUT_TRACK, low, DOUT_TRACK)
        track(drawing, "DOUT", DOUT_TRACK, 0, low, "OUTPUT", "S")

        # DIN passes through
        track(drawing, "DIN", DIN_TRACK, 0, height, "INPUT", "NS")
        return drawing


@dataclass(frozen=True)
class BitlinePullup:
    """Three-transistor cross-coupled bit-line pull-up.

    Three pMOS strips stacked from the south in one n-well: the DR_B device
    (VDD, DR_B, X), then each half of the cross-coupled pair (X, BLB, BL and
    X, BL, BLB). A metal 1 jumper in the east lane joins the three X rows.
    """

    pair_width: int = 420
    drive_width: int = 840
    name: str = "wiscell_bitline_pullup"

    @property
    def bands(self) -> Bands:
        p = (("p", STRIP_WEST, self.drive_width, items("VDD", "DR_B", "X"), "MD"),
             ("p", STRIP_WEST, self.pair_width, items("X", "BLB", "BL"), "MP"),
             ("p", STRIP_WEST, self.pair_width, items("X", "BL", "BLB"), "MQ"))
        return Bands((), p, False)

    @property
    def ports(self) -> tuple:
        return ("BL", "BLB", "DR_B", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        return Subcircuit(self.name, self.ports, devices(self.bands), "cross-coupled bit-line pull-up")

    def layout(self) -> Drawing:
        bands = self.bands
        *_, height = bands.plan()
        drawing = Drawing(self.name, PITCH, height)
        rows = bands.draw(drawing)
        drive, first, second = (strip_of(bands, prefix) for prefix in ("MD", "MP", "MQ"))

        # Rows to the rails, and the X jumper
        li_run(drawing, rows["MD"][0], RAILS["VDD"])
        li_run(drawing, rows["MP"][2], RAILS["BL"])
        li_run(drawing, rows["MQ"][2], RAILS["BLB"])
        xs = [rows["MD"][2], rows["MP"][0], rows["MQ"][0]]
        for row in xs:
            li_run(drawing, row, EAST_LANE, False)
        jumper(drawing, EAST_LANE, [row.center[1] for row in xs])

        # Pair gates to the opposite rail
        y = gate_y(first, 1)
        spine(drawing, first, [1], BLB_GATE, y)
        mcon_at(drawing, RAILS["BLB"], y)
        pad = spine(drawing, second, [1], BL_GATE, gate_y(second, 1))
        drawing.rect(tech.LI, RAILS["BL"] - RULES.mcon // 2, pad.y0, pad.x1, pad.y0 + RULES.licon)
        mcon_at(drawing, RAILS["BL"], pad.y0 + RULES.licon // 2)

        # DR_B up to its strap
        y = gate_y(drive, 1)
        spine(drawing, drive, [1], WEST_LANE, y)
        li_to_met1(drawing, WEST_LANE, y)
        met1_to_met2(drawing, WEST_LANE, y)
        strap(drawing, "DR_B", y)
        return drawing


@dataclass(frozen=True)
class Precharge:
    """Precharge pair on PRE_B and the equaliser on EQ_B, with the inverter that makes EQ.

    nMOS from the south: the equaliser fingers (BL, EQ, BLB, ...) and the
    inverter (VSS, EQ_B, EQ); pMOS: the inverter (VDD, EQ_B, EQ), the
    equaliser fingers and the precharge pair (BL, PRE_B, VDD, PRE_B, BLB).
    EQ_B is contacted in the west lane, EQ in the east lane.

    The nMOS equaliser is 0.25 um long: near VDD/2 at ss, 1.62 V, -40 C the
    kit's models give it more current than at 0.15 um.
    """

    precharge_width: int = 1000
    equaliser_p_width: int = 1000
    equaliser_p_fingers: int = 4
    equaliser_n_width: int = 500
    equaliser_n_length: int = 250
    equaliser_n_fingers: int = 4
    inverter_p_width: int = 1000
    inverter_n_width: int = 420
    name: str = "wiscell_precharge"

    @staticmethod
    def fingers(count: int, gate) -> tuple:
        names = ["BL"]
        for index in range(count):
            names += [gate, "BLB" if index % 2 == 0 else "BL"]
        return items(*names)

    @property
    def bands(self) -> Bands:
        n = (("n", STRIP_WEST, self.equaliser_n_width,
              self.fingers(self.equaliser_n_fingers, ("EQ", self.equaliser_n_length)), "MEN"),
             ("n", STRIP_WEST, self.inverter_n_width, items("VSS", "EQ_B", "EQ"), "MIN"))
        p = (("p", STRIP_WEST, self.inverter_p_width, items("VDD", "EQ_B", "EQ"), "MIP"),
             ("p", STRIP_WEST, self.equaliser_p_width, self.fingers(self.equaliser_p_fingers, "EQ_B"), "MEP"),
             ("p", STRIP_WEST, self.precharge_width, items("BL", "PRE_B", "VDD", "PRE_B", "BLB"), "MPC"))
        return Bands(n, p, True)

    @property
    def ports(self) -> tuple:
        return ("BL", "BLB", "PRE_B", "EQ_B", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        return Subcircuit(self.name, self.ports, devices(self.bands), "precharge pair and equaliser")

    def layout(self) -> Drawing:
        bands = self.bands
        *_, height = bands.plan()
        drawing = Drawing(self.name, PITCH, height)
        rows = bands.draw(drawing)
        equaliser_n, inverter_n, inverter_p, equaliser_p, pair = (
            strip_of(bands, prefix) for prefix in ("MEN", "MIN", "MIP", "MEP", "MPC"))

        # Supply and bit-line rows
        li_run(drawing, rows["MIN"][0], RAILS["VSS"])
        li_run(drawing, rows["MIP"][0], RAILS["VDD"])
        li_run(drawing, rows["MPC"][2], RAILS["VDD"])
        for strip in (equaliser_n, equaliser_p, pair):
            for index, row in rows[strip.prefix].items():
                net = strip.items[index].net
                if net in ("BL", "BLB"):
                    li_run(drawing, row, RAILS[net])

        # EQ: the inverter's rows to the nMOS equaliser's gates in the east lane
        gates = list(range(1, len(equaliser_n.items), 2))
        y_eq = row_y(equaliser_n, 4)
        spine(drawing, equaliser_n, gates, EAST_LANE, y_eq)
        li_run(drawing, rows["MIN"][2], EAST_LANE, False)
        li_run(drawing, rows["MIP"][2], EAST_LANE, False)
        jumper(drawing, EAST_LANE, [y_eq, row_y(inverter_n, 2), row_y(inverter_p, 2)])

        # EQ_B: the inverter's gates and the pMOS equaliser's in the west lane, up to the strap
        y_n, y_p = gate_y(inverter_n, 1), gate_y(inverter_p, 1)
        y_e = row_y(equaliser_p, 2)
        spine(drawing, inverter_n, [1], WEST_LANE, y_n)
        spine(drawing, inverter_p, [1], WEST_LANE, y_p)
        spine(drawing, equaliser_p, list(range(1, len(equaliser_p.items), 2)), WEST_LANE, y_e)
        jumper(drawing, WEST_LANE, [y_n, y_p, y_e])
        met1_to_met2(drawing, WEST_LANE, y_p)
        strap(drawing, "EQ_B", y_p)

        # PRE_B: both precharge gates, contacted level with the VDD row
        y = row_y(pair, 2)
        spine(drawing, pair, [1, 3], WEST_LANE, y)
        li_to_met1(drawing, WEST_LANE, y)
        met1_to_met2(drawing, WEST_LANE, y)
        strap(drawing, "PRE_B", y)
        return drawing


@dataclass(frozen=True)
class WriteDriver:
    """Two clocked inverters onto BL and BLB, with the inverters that make DINB and WEB.

    pMOS from the south: the WE inverter, the BLB driver, the BL driver and
    the DIN inverter; nMOS: the DIN inverter, the BL driver, the BLB driver
    and the WE inverter. The two DIN inverter halves face each other across
    the well edge, so DINB is local, on li in the west. DIN, WE and WEB run
    north to south on metal 3 and drop to each gate in a lane. The BL driver's
    nMOS sits further west than the other strips, so that it reaches the BL
    rail and still has its WE gates in the east lane.

    The BLB driver's devices are folded into narrower parallel fingers than the
    BL driver's, so that its strips have gates in both lanes. Its nMOS fingers
    are 0.57 um, not 0.5 um, because 0.5 um fingers leave the extracted cell's
    low line about twice as high at fs, 1.62 V, 125 C, close to the limit of
    write_driver_low.
    """

    driver_p_width: int = 420
    driver_p_fingers: int = 2
    driver_n_width: int = 1000
    driver_n_fingers: int = 2
    folded_n_width: int = 570
    folded_n_fingers: int = 4
    inverter_p_width: int = 840
    inverter_n_width: int = 420
    name: str = "wiscell_write_driver"

    @staticmethod
    def stacks(count: int, supply: str, data: str, enable: str, line: str, tag: str) -> tuple:
        """Series stacks in parallel: supply, data, node, enable, line, enable, node, data, supply, ..."""
        names = [supply]
        for index in range(count):
            inner = f"~{tag}{index}"
            if index % 2 == 0:
                names += [data, inner, enable, line]
            else:
                names += [enable, inner, data, supply]
        return items(*names)

    @property
    def bl_driver_x(self) -> int:
        """West edge of the BL driver's nMOS, whose WE gates are contacted in the east lane."""
        return snap_down(EAST_LANE - RULES.licon // 2 - RULES.poly_licon_to_diff - self.driver_n_width)

    @property
    def dinb_x(self) -> int:
        """x of the DINB contacts, west of the BL driver's strips."""
        return snap_down(self.bl_driver_x - RULES.poly_licon_to_diff - RULES.licon // 2)

    @property
    def bl_p_x(self) -> int:
        return self.dinb_x + RULES.licon // 2 + RULES.poly_licon_to_pdiff

    @property
    def bands(self) -> Bands:
        p = (("p", STRIP_WEST, self.inverter_p_width, items("VDD", "WE", "WEB"), "MWP"),
             ("p", STRIP_WEST, self.driver_p_width,
              self.stacks(self.driver_p_fingers, "VDD", "DIN", "WEB", "BLB", "BP"), "MBP"),
             ("p", self.bl_p_x, self.driver_p_width * self.driver_p_fingers, items("BL", "WEB", "~AP", "DINB", "VDD"), "MAP"),
             ("p", self.bl_p_x, self.inverter_p_width, items("DINB", "DIN", "VDD"), "MIP"))
        n = (("n", STRIP_WEST, self.inverter_n_width, items("VSS", "DIN", "DINB"), "MIN"),
             ("n", self.bl_driver_x, self.driver_n_width,
              self.stacks(self.driver_n_fingers, "VSS", "DINB", "WE", "BL", "AN"), "MAN"),
             ("n", N_STRIP_WEST, self.folded_n_width,
              self.stacks(self.folded_n_fingers, "VSS", "DIN", "WE", "BLB", "BN"), "MBN"),
             ("n", STRIP_WEST, self.inverter_n_width, items("VSS", "WE", "WEB"), "MWN"))
        return Bands(n, p, False)

    @property
    def ports(self) -> tuple:
        return ("BL", "BLB", "WE", "DIN", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        return Subcircuit(self.name, self.ports, devices(self.bands), "write driver, two clocked inverters")

    def layout(self) -> Drawing:
        bands = self.bands
        *_, height = bands.plan()
        drawing = Drawing(self.name, PITCH, height)
        rows = bands.draw(drawing)
        strips = {prefix: strip_of(bands, prefix) for prefix in ("MWP", "MBP", "MAP", "MIP", "MIN", "MAN", "MBN", "MWN")}
        we_drops, web_drops, din_drops = [], [], []

        # Supply and bit-line rows
        for prefix, strip in strips.items():
            for index, row in rows[prefix].items():
                net = strip.items[index].net
                if net in RAILS:
                    li_run(drawing, row, RAILS[net])

        # WE inverter halves: WE in the west lane, WEB rows to the east lane
        for prefix in ("MWP", "MWN"):
            strip = strips[prefix]
            y = gate_y(strip, 1)
            spine(drawing, strip, [1], WEST_LANE, y)
            li_to_met1(drawing, WEST_LANE, y)
            we_drops.append((WEST_LANE, y))
            li_run(drawing, rows[prefix][2], EAST_LANE, False)
            li_to_met1(drawing, EAST_LANE, row_y(strip, 2))
            web_drops.append((EAST_LANE, row_y(strip, 2)))

        # BLB driver: DIN in the east lane, WE or WEB in the west lane, each stack contacted beside its line row
        for prefix, enable, drops in (("MBP", "WEB", web_drops), ("MBN", "WE", we_drops)):
            strip = strips[prefix]
            count = len(strip.items) // 2
            data = [index for index in range(1, 2 * count, 2) if strip.items[index].net == "DIN"]
            supply = [index for index, item in enumerate(strip.items) if isinstance(item, Node) and item.net in ("VDD", "VSS")]
            middle = min(supply, key=lambda index: abs(2 * index - len(strip.items)))
            y = row_y(strip, middle)
            spine(drawing, strip, data, EAST_LANE, y)
            li_to_met1(drawing, EAST_LANE, y)
            din_drops.append((EAST_LANE, y))
            for index, item in enumerate(strip.items):
                if isinstance(item, Node) and item.net == "BLB":
                    y = row_y(strip, index)
                    spine(drawing, strip, [index - 1, index + 1], WEST_LANE, y)
                    li_to_met1(drawing, WEST_LANE, y)
                    drops.append((WEST_LANE, y))

        # BL driver pMOS: WEB in the east lane, set below its gate to keep poly.2 from the DINB gate
        strip = strips["MAP"]
        y = strip.gate_box(1).y1 - RULES.licon // 2 - RULES.poly_over_licon_end
        spine(drawing, strip, [1], EAST_LANE, y)
        li_to_met1(drawing, EAST_LANE, y)
        web_drops.append((EAST_LANE, y))

        # BL driver nMOS: WE in the east lane beside the BL row
        strip = strips["MAN"]
        y = row_y(strip, 4)
        spine(drawing, strip, [3, 5], EAST_LANE, y)
        li_to_met1(drawing, EAST_LANE, y)
        we_drops.append((EAST_LANE, y))

        # DIN inverter: both gates on one spine in the east lane, across the well edge
        low, high = strips["MIP"], strips["MIN"]
        y = snap_down((low.y1 + high.y0) // 2)
        join(drawing, low, [1], EAST_LANE, y)
        spine(drawing, high, [1], EAST_LANE, y)
        li_to_met1(drawing, EAST_LANE, y)
        din_drops.append((EAST_LANE, y))

        # DINB on li west of the BL driver: the inverter's rows, the pMOS gate below it and the nMOS gates above.
        # Contact each driver's DINB gate on the side that faces the inverter, clear of its BL row.
        x = self.dinb_x
        li_run(drawing, rows["MIP"][0], x, False)
        li_run(drawing, rows["MIN"][2], x, False)
        strip = strips["MAP"]
        pad_p = spine(drawing, strip, [3], x, strip.gate_box(3).y0 + RULES.licon // 2 + RULES.poly_over_licon_end)
        strip = strips["MAN"]
        gates = [index for index in range(1, len(strip.items), 2) if strip.items[index].net == "DINB"]
        west = RAILS["BL"] - 10
        bottom = strip.gate_box(gates[0]).y1 - RULES.licon // 2 - RULES.poly_over_licon_end
        pad_n = spine(drawing, strip, gates, west, bottom)
        drawing.rect(tech.LI, pad_n.x0, pad_n.y0, x + RULES.licon // 2, pad_n.y0 + RULES.licon)
        drawing.rect(tech.LI, x - RULES.licon // 2, pad_p.y0, x + RULES.licon // 2, pad_n.y0 + RULES.licon)

        # Metal 3 tracks with their drops, and the WE strap at the P+ row
        for drops, name, x in ((we_drops, "WE", WE_TRACK), (web_drops, "WEB", WEB_TRACK), (din_drops, "DIN", DIN_TRACK)):
            for lane, y in drops:
                climb(drawing, lane, y, x)
        y_strap = height - PTAP_INSET - TAP_HEIGHT // 2
        strap(drawing, "WE", y_strap)
        met2_to_met3(drawing, WE_TRACK, y_strap)
        half = RULES.met3_width // 2
        drawing.rect(tech.MET3, WE_TRACK - half, min(y for _, y in we_drops), WE_TRACK + half, y_strap)
        drawing.rect(tech.MET3, WEB_TRACK - half, min(y for _, y in web_drops), WEB_TRACK + half,
                     max(y for _, y in web_drops))
        track(drawing, "DIN", DIN_TRACK, 0, max(y for _, y in din_drops), "INPUT", "S")
        return drawing


def sense_inverter() -> SenseInverter:
    return SenseInverter()


def bitline_pullup() -> BitlinePullup:
    return BitlinePullup()


def precharge() -> Precharge:
    return Precharge()


def write_driver() -> WriteDriver:
    return WriteDriver()
