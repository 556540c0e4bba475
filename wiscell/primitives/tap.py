"""Tap strip and body taps"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import EDGE, Box, Drawing, li_over, licon_column
from wiscell.routing import PAD_HALF, mcon_at, mcon_column
from wiscell.tech import RULES
from wiscell.units import RuleError, length

# Height of a tap diffusion that holds one licon row (licon.7 is met along the strip)
TAP_HEIGHT = RULES.licon + 2 * RULES.diff_over_licon_end

# Shortest tap that holds one licon with the enclosure of licon.7 at both ends, along the licon column
TAP_LENGTH = RULES.licon + 2 * RULES.tap_over_licon_end

# Width of a metal 1 rail over one mcon
RAIL = RULES.mcon + 2 * RULES.met1_over_mcon


def body_tap(drawing: Drawing, kind: str, box: Box, pin: str) -> Box:
    """Draw a tap diffusion with its implant, one licon column, li, mcons and a metal 1 pin.

    The licons run along the tap's height, which gives them the enclosure of
    licon.7 at both ends.

    kind is 'p' for a P+ tap to the substrate and 'n' for an N+ tap in an
    n-well that the caller draws.
    """
    if kind not in ("n", "p"):
        raise RuleError(f"tap kind {kind!r} is neither 'n' nor 'p'")
    if box.width < TAP_HEIGHT:
        raise RuleError(f"tap width {box.width} nm is below {TAP_HEIGHT} nm (licon.5c)")
    if box.height < TAP_LENGTH:
        raise RuleError(f"tap height {box.height} nm is below {TAP_LENGTH} nm (licon.7)")
    drawing.rect(tech.TAP, box.x0, box.y0, box.x1, box.y1)
    implant = tech.PSDM if kind == "p" else tech.NSDM
    over = RULES.implant_over_diff
    drawing.rect(implant, box.x0 - over, box.y0 - over, box.x1 + over, box.y1 + over)
    x = box.center[0]
    licons = licon_column(drawing, x, box.y0, box.y1, RULES.tap_over_licon_end)
    li_over(drawing, licons)
    mcons = mcon_column(drawing, x, licons[0].y0, licons[-1].y1)
    pad = drawing.rect(tech.MET1, x - PAD_HALF, mcons[0].y0 - RULES.met1_over_mcon_end,
                       x + PAD_HALF, mcons[-1].y1 + RULES.met1_over_mcon_end)
    drawing.pin(pin, tech.MET1, pad, use="GROUND" if kind == "p" else "POWER")
    return pad


@dataclass(frozen=True)
class Rail:
    name: str
    x: int
    use: str = "SIGNAL"


@dataclass(frozen=True)
class TapStrip:
    """A row of an N+ tap in n-well to VDD over a P+ tap to VSS.

    It is as wide as the cells it sits between. With reach, its tap rows run to
    the east and west edges, so that the strips of columns side by side make one
    row; a lone strip keeps its wells' enclosure inside. Its n-well at the south edge
    continues the n-well at the north edge of the cell below, and its P+ tap
    at the north edge faces the P+ tap at the south edge of the cell above.
    The metal 1 rails pass through, and the VDD and VSS rails are contacted.
    """

    width: int
    rails: tuple
    name: str = "wiscell_tap"
    reach: bool = False

    def __post_init__(self):
        length("tap strip width", self.width, 2 * EDGE + TAP_HEIGHT, "difftap.3 and licon.7")
        names = [rail.name for rail in self.rails]
        for supply in ("VDD", "VSS"):
            if supply not in names:
                raise RuleError(f"{self.name}: no {supply} rail")
        for rail in self.rails:
            if not RAIL // 2 <= rail.x <= self.width - RAIL // 2:
                raise RuleError(f"{self.name}: rail {rail.name} at x = {rail.x} nm leaves the strip")
        ordered = sorted(self.rails, key=lambda rail: rail.x)
        for west, east in zip(ordered, ordered[1:]):
            if east.x - west.x < RAIL + RULES.met1_space:
                raise RuleError(f"{self.name}: rails {west.name} and {east.name} are closer than {RULES.met1_space} nm (m1.2)")

    @classmethod
    def for_cell(cls, drawing: Drawing, name: str = "wiscell_tap") -> "TapStrip":
        """A strip whose rails continue the north-south metal 1 pins of a cell."""
        rails = tuple(Rail(pin.name, pin.box.center[0], pin.use) for pin in drawing.pins
                      if pin.layer == tech.MET1 and set("NS") <= pin.edges)
        return cls(drawing.width, rails, name)

    @property
    def ntap_bottom(self) -> int:
        # Keep the n-well's enclosure inside the strip, so that it also stands alone.
        return RULES.nwell_over_ntap

    @property
    def nwell_top(self) -> int:
        return max(self.ntap_bottom + TAP_HEIGHT + RULES.nwell_over_ntap, RULES.nwell_width)

    @property
    def ptap_bottom(self) -> int:
        return self.nwell_top + RULES.ptap_to_nwell

    @property
    def height(self) -> int:
        return self.ptap_bottom + TAP_HEIGHT + EDGE

    @property
    def ports(self) -> tuple:
        return tuple(rail.name for rail in self.rails)

    def netlist(self):
        from wiscell.views.spice import Subcircuit
        return Subcircuit(self.name, self.ports, (), "tap strip, wells tied to VDD and VSS")

    def layout(self) -> Drawing:
        drawing = Drawing(self.name, self.width, self.height)
        half = RULES.licon // 2
        end = RULES.li_over_licon_end
        # The N+ tap keeps its n-well enclosure inside the strip on every side.
        rows = (
            ("VDD", tech.NSDM, self.ntap_bottom, RULES.nwell_over_ntap),
            ("VSS", tech.PSDM, self.ptap_bottom, EDGE),
        )
        rail_of = {rail.name: rail for rail in self.rails}
        over = RULES.implant_over_diff
        for name, implant, bottom, inset in rows:
            top = bottom + TAP_HEIGHT
            inset = 0 if self.reach else inset
            drawing.rect(tech.TAP, inset, bottom, self.width - inset, top)
            # Run each implant to the edge it faces, so that it merges with the neighbour's.
            if name == "VDD":
                drawing.rect(implant, 0, 0, self.width, top + over)
            else:
                drawing.rect(implant, 0, bottom - over, self.width, self.height)
            x = rail_of[name].x
            licon = drawing.rect(tech.LICON, x - half, bottom + RULES.diff_over_licon_end,
                                 x + half, bottom + RULES.diff_over_licon_end + RULES.licon)
            drawing.rect(tech.LI, licon.x0 - end, licon.y0, licon.x1 + end, licon.y1)
            mcon_at(drawing, x, licon.center[1])
        drawing.rect(tech.NWELL, 0, 0, self.width, self.nwell_top)

        # Rails pass through
        for rail in self.rails:
            box = drawing.rect(tech.MET1, rail.x - RAIL // 2, 0, rail.x + RAIL // 2, self.height)
            drawing.pin(rail.name, tech.MET1, box, use=rail.use, edges="NS")
        drawing.rect(tech.BOUNDARY, 0, 0, self.width, self.height)
        return drawing
