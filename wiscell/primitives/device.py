"""Finger device"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import EDGE, Drawing, li_over, licon_column, poly_contact
from wiscell.routing import PAD_HALF, mcon_at, mcon_column
from wiscell.tech import RULES
from wiscell.units import count
from wiscell.views.spice import Mosfet, Subcircuit


@dataclass(frozen=True)
class FingerDevice:
    """An nfet_01v8 or pfet_01v8 of several gate fingers on one diffusion.

    The diffusion runs east to west and the gates north to south. Sources and
    drains alternate, starting with a source on the west. The sources are
    joined by a li strap below the diffusion, the drains by a metal 1 strap
    over it, and the gates by a poly strap above it with one contact. Width is
    per finger. The well and the body tap belong to the cell that holds it.
    """

    kind: str
    width: int
    length: int
    fingers: int = 1
    name: str = "wiscell_device"

    def __post_init__(self):
        tech.check_size("finger", self.kind, self.width, self.length)
        count("finger count", self.fingers)

    @property
    def model(self) -> str:
        return tech.MODEL_OF[self.kind]

    # Plan

    @property
    def end(self) -> int:
        """Diffusion from an outer contact's edge to the nearest gate."""
        return max(RULES.diff_over_licon_end + RULES.licon + RULES.licon_to_gate, RULES.diff_past_gate)

    @property
    def gap(self) -> int:
        """Diffusion between two gates, holding one contact column."""
        return max(2 * RULES.licon_to_gate + RULES.licon, RULES.poly_space)

    @property
    def diff_left(self) -> int:
        return EDGE

    @property
    def diff_right(self) -> int:
        return self.diff_left + 2 * self.end + self.fingers * self.length + (self.fingers - 1) * self.gap

    @property
    def source_strap(self) -> tuple:
        """Bottom and top of the li strap that joins the sources."""
        top = self.diff_bottom + RULES.diff_over_licon - RULES.li_over_licon_end - RULES.li_space
        return (top - RULES.li_width, top)

    @property
    def diff_bottom(self) -> int:
        # Leave room below the diffusion for the source strap and its metal 1 pad.
        return EDGE + 2 * PAD_HALF + RULES.li_space + RULES.li_width

    @property
    def diff_top(self) -> int:
        return self.diff_bottom + self.width

    @property
    def gate_licon(self) -> int:
        """Bottom of the gate contact, clear of P diffusion as well as N."""
        return self.diff_top + RULES.poly_licon_to_pdiff

    @property
    def width_nm(self) -> int:
        return self.diff_right + EDGE

    @property
    def height(self) -> int:
        return self.gate_licon + RULES.licon // 2 + PAD_HALF + EDGE

    def column_x(self, index: int) -> int:
        """Centre of contact column index, 0 at the west end."""
        first = self.diff_left + RULES.diff_over_licon_end + RULES.licon // 2
        if index == 0:
            return first
        step = self.length + self.gap
        return self.diff_left + self.end + self.length + (index - 1) * step + self.gap // 2

    def gate_x(self, index: int) -> int:
        """West edge of gate finger index."""
        return self.diff_left + self.end + index * (self.length + self.gap)

    @property
    def ports(self) -> tuple:
        return ("D", "G", "S", "B")

    def devices(self, drain: str, gate: str, source: str, body: str, prefix: str) -> tuple:
        """One instance per finger, drain and source swapping on every other finger."""
        devices = []
        for index in range(self.fingers):
            first, second = (drain, source) if index % 2 == 0 else (source, drain)
            devices.append(Mosfet(f"{prefix}_{index + 1}", first, gate, second, body, self.model, self.width, self.length))
        return tuple(devices)

    def netlist(self) -> Subcircuit:
        return Subcircuit(self.name, self.ports, self.devices("D", "G", "S", "B", "M"),
                          f"{self.model}, {self.fingers} fingers")

    def layout(self) -> Drawing:
        drawing = Drawing(self.name, self.width_nm, self.height)
        bottom, top = self.diff_bottom, self.diff_top
        drawing.rect(tech.DIFF, self.diff_left, bottom, self.diff_right, top)
        implant = tech.NSDM if self.kind == "n" else tech.PSDM
        over = RULES.implant_over_diff
        drawing.rect(implant, self.diff_left - over, bottom - over, self.diff_right + over, top + over)

        # Gates and the poly strap above them
        strap_bottom = top + RULES.poly_to_diff + 35
        for index in range(self.fingers):
            left = self.gate_x(index)
            drawing.rect(tech.POLY, left, bottom - RULES.poly_endcap, left + self.length, strap_bottom)
        strap_top = strap_bottom + RULES.poly_width
        drawing.rect(tech.POLY, self.gate_x(0), strap_bottom, self.gate_x(self.fingers - 1) + self.length, strap_top)

        # Gate contact over the middle finger
        middle = self.gate_x(self.fingers // 2) + self.length // 2
        half = RULES.licon // 2
        enclosure = RULES.poly_over_licon_end
        licon = poly_contact(drawing, middle - half, self.gate_licon, RULES.poly_over_licon, RULES.poly_over_licon,
                             self.gate_licon - strap_bottom, enclosure)
        cut = RULES.npc_over_poly_licon
        drawing.rect(tech.NPC, licon.x0 - cut, licon.y0 - cut, licon.x1 + cut, licon.y1 + cut)
        end = RULES.li_over_licon_end
        drawing.rect(tech.LI, licon.x0 - end, licon.y0, licon.x1 + end, licon.y1)
        y = licon.center[1]
        mcon_at(drawing, middle, y)
        gate = drawing.rect(tech.MET1, middle - PAD_HALF, y - PAD_HALF, middle + PAD_HALF, y + PAD_HALF)
        drawing.pin("G", tech.MET1, gate, direction="INPUT")

        # Source and drain columns
        strap_low, strap_high = self.source_strap
        sources, drains = [], []
        for index in range(self.fingers + 1):
            x = self.column_x(index)
            licons = licon_column(drawing, x, bottom, top)
            if index % 2 == 0:
                stub = li_over(drawing, licons)
                drawing.rect(tech.LI, stub.x0, strap_low, stub.x1, stub.y1)
                sources.append(x)
            else:
                li_over(drawing, licons)
                drains.extend(mcon_column(drawing, x, licons[0].y0, licons[-1].y1))

        # Source strap in li with its metal 1 pin
        drawing.rect(tech.LI, sources[0] - half, strap_low, sources[-1] + half, strap_high)
        y = (strap_low + strap_high) // 2
        mcon_at(drawing, sources[0], y)
        source = drawing.rect(tech.MET1, sources[0] - PAD_HALF, y - PAD_HALF, sources[0] + PAD_HALF, y + PAD_HALF)
        drawing.pin("S", tech.MET1, source)

        # Drain strap in metal 1, at least a square pad where one drain column holds one mcon
        edge = RULES.met1_over_mcon_end
        low = min(min(box.y0 for box in drains) - RULES.met1_over_mcon, drains[0].center[1] - PAD_HALF)
        high = max(max(box.y1 for box in drains) + RULES.met1_over_mcon, drains[0].center[1] + PAD_HALF)
        drain = drawing.rect(tech.MET1, min(box.x0 for box in drains) - edge, low, max(box.x1 for box in drains) + edge, high)
        drawing.pin("D", tech.MET1, drain)
        return drawing
