"""Column periphery cells"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import Box, Drawing
from wiscell.primitives.guard_ring import INNER_BAR, GuardRing
from wiscell.primitives.strip import PAD_HALF, VIA_PAD_HALF, Gate, Node, Strip, gate_contact, li_to_met1, met1_to_met2
from wiscell.primitives.tap import RAIL
from wiscell.tech import RULES
from wiscell.views.spice import Subcircuit

# Core frame, shared by every periphery core so that cores stack. From the
# west: the n-well with the pMOS, the pMOS gate contacts, the lane of the N+
# ring's inner bar, the nMOS gate contacts, then the nMOS.
CORE_WIDTH = 5400
P_EAST = 1400
P_CONTACT = P_EAST + RULES.poly_licon_to_pdiff + RULES.licon // 2
BAR_WEST = P_CONTACT + RULES.licon // 2 + RULES.poly_licon_to_diff
BAR_EAST = BAR_WEST + INNER_BAR
NWELL_EDGE = BAR_EAST + RULES.nwell_over_ntap
N_CONTACT = BAR_EAST + RULES.poly_licon_to_diff + RULES.licon // 2
N_WEST = BAR_EAST + 2 * RULES.implant_over_diff + RULES.implant_space
N_EAST = CORE_WIDTH - RULES.ndiff_to_nwell
P_WEST = 500

# Metal 1 rails that run through every core
RAILS = {"VDD": 250, "BL": 1200, "BLB": 3050, "VSS": CORE_WIDTH - 250}

# Metal 2 tracks of the bottom cores
DOUT_X = 4200
DIN_X = 4700

# Bottom of the devices
BOTTOM = RULES.ndiff_to_nwell


def draw_frame(drawing: Drawing) -> None:
    """Draw the n-well and the through rails with their pins."""
    drawing.rect(tech.NWELL, 0, 0, NWELL_EDGE, drawing.height)
    for name, x in RAILS.items():
        use = {"VDD": "POWER", "VSS": "GROUND"}.get(name, "SIGNAL")
        box = drawing.rect(tech.MET1, x - RAIL // 2, 0, x + RAIL // 2, drawing.height)
        drawing.pin(name, tech.MET1, box, use=use, edges="NS")


def li_to(drawing: Drawing, bar: Box, x: int) -> Box:
    """Run a node's li bar east or west to x and drop an mcon there."""
    reach = RULES.mcon // 2 + RULES.li_over_licon_end
    drawing.rect(tech.LI, min(bar.x0, x - reach), bar.y0, max(bar.x1, x + reach), bar.y1)
    return li_to_met1(drawing, x, bar.center[1])


def gate_in_lane(drawing: Drawing, strip: Strip, gates: list, lane_x: int, y: int) -> Box:
    """Join gates of a strip by poly in a contact lane and contact them there at height y; return the metal 1 pad."""
    west = lane_x - RULES.licon // 2 - RULES.poly_over_licon
    east = lane_x + RULES.licon // 2 + RULES.poly_over_licon
    lows, highs = [y - RULES.licon // 2], [y + RULES.licon // 2]
    for index in gates:
        box = strip.gate_box(index)
        if lane_x < strip.x0:
            drawing.rect(tech.POLY, west, box.y0, strip.x0, box.y1)
        else:
            drawing.rect(tech.POLY, strip.x1, box.y0, east, box.y1)
        lows.append(box.y0)
        highs.append(box.y1)
    drawing.rect(tech.POLY, west, min(lows), east, max(highs))
    gate_contact(drawing, lane_x, y)
    return li_to_met1(drawing, lane_x, y)


@dataclass(frozen=True)
class SenseInverterCore:
    """LO-skewed inverter on BLB driving DOUT.

    One pMOS finger against an nMOS in two fingers. The gates are contacted
    level with the bottom row and joined to the BLB rail on metal 1. DOUT
    leaves on metal 2 at the south edge, and DIN passes through on metal 2
    for the write driver above.
    """

    p_width: int = 420
    n_width: int = 1000
    name: str = "wiscell_sense_inverter_core"

    @property
    def p_strip(self) -> Strip:
        return Strip("p", P_EAST - self.p_width, BOTTOM, self.p_width, (Node("VDD"), Gate("BLB"), Node("DOUT")), "MP")

    @property
    def n_strip(self) -> Strip:
        return Strip("n", N_WEST, BOTTOM, self.n_width,
                     (Node("VSS"), Gate("BLB"), Node("DOUT"), Gate("BLB"), Node("VSS")), "MN")

    @property
    def ports(self) -> tuple:
        return ("BLB", "DOUT", "DIN", "BL", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        return Subcircuit(self.name, self.ports, self.p_strip.devices() + self.n_strip.devices(),
                          "LO-skewed sense inverter")

    @property
    def height(self) -> int:
        return self.n_strip.y1 + RULES.ndiff_to_nwell

    def layout(self) -> Drawing:
        drawing = Drawing(self.name, CORE_WIDTH, self.height)
        p_strip, n_strip = self.p_strip, self.n_strip
        p_bars = p_strip.draw(drawing)
        n_bars = n_strip.draw(drawing)
        draw_frame(drawing)

        # Sources to the rails
        li_to(drawing, p_bars[0], RAILS["VDD"])
        li_to(drawing, n_bars[0], RAILS["VSS"])
        li_to(drawing, n_bars[4], RAILS["VSS"])

        # Gates contacted level with the bottom row, joined to the BLB rail
        y = p_bars[0].center[1]
        west = gate_in_lane(drawing, p_strip, [1], P_CONTACT, y)
        east = gate_in_lane(drawing, n_strip, [1, 3], N_CONTACT, y)
        drawing.rect(tech.MET1, west.x0, west.y0, RAILS["BLB"] + RAIL // 2, west.y1)
        del east

        # DOUT row across both strips, down to the south edge on metal 2
        dout = n_bars[2]
        drawing.rect(tech.LI, p_bars[2].x0, dout.y0, DOUT_X + RULES.mcon // 2 + RULES.li_over_licon_end, dout.y1)
        li_to_met1(drawing, DOUT_X, dout.center[1])
        via = met1_to_met2(drawing, DOUT_X, dout.center[1])
        track = drawing.rect(tech.MET2, via.x0, 0, via.x1, via.y1)
        drawing.pin("DOUT", tech.MET2, track, direction="OUTPUT", edges="S")

        # DIN passes through
        din = drawing.rect(tech.MET2, DIN_X - VIA_PAD_HALF, 0, DIN_X + VIA_PAD_HALF, self.height)
        drawing.pin("DIN", tech.MET2, din, direction="INPUT", edges="NS")
        return drawing


def sense_inverter() -> GuardRing:
    return GuardRing(SenseInverterCore(), "wiscell_sense_inverter")
