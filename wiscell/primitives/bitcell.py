"""6T bitcell under logic rules"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import EDGE, Drawing, li_over, licon_column, poly_contact
from wiscell.primitives.pair import CrossCoupledPair
from wiscell.primitives.tap import RAIL
from wiscell.routing import mcon_at, via1_at
from wiscell.tech import RULES
from wiscell.units import RuleError, snap_down
from wiscell.views.spice import Mosfet, Subcircuit

# Offset of the VSS and VDD rails from the cell centre
RAIL_OFFSET = 200

# Half-width of the P and N taps about the cell centre
TAP_HALF = 300


@dataclass(frozen=True)
class Bitcell:
    """Six-transistor cell with its own taps.

    Rows from the bottom: P+ tap, word-line poly, nMOS row (access, pull-down,
    pull-down, access), the two li tracks of the cross-coupled pair, pMOS row,
    N+ tap in the n-well. BL, VSS, VDD and BLB run north to south on metal 1;
    WL runs east to west on metal 2.
    """

    pd_width: int = 640
    pd_length: int = 150
    pu_width: int = 420
    pu_length: int = 150
    ax_width: int = 420
    ax_length: int = 180
    name: str = "wiscell_bitcell"

    def __post_init__(self):
        tech.check_size("access", "n", self.ax_width, self.ax_length)
        self.pair  # checks the other four sizes
        if self.ax_width > self.pd_width:
            raise RuleError(f"{self.name}: access width {self.ax_width} nm above pull-down width {self.pd_width} nm is not drawn")

    @property
    def pair(self) -> CrossCoupledPair:
        return CrossCoupledPair(self.pd_width, self.pd_length, self.pu_width, self.pu_length, self.ax_width)

    # Horizontal plan

    @property
    def diff_end(self) -> int:
        """Diffusion from a bit-line contact's outer edge to the access gate."""
        contact = RULES.diff_over_licon_end + RULES.licon + RULES.licon_to_gate
        return max(contact, RULES.diff_past_gate)

    @property
    def ax_left(self) -> int:
        return EDGE + self.diff_end

    @property
    def pair_x(self) -> int:
        """Offset of the pair so that its Q contact lies one licon space past the access gate."""
        q_licon_left = self.ax_left + self.ax_length + RULES.licon_to_gate
        return q_licon_left - (self.pair.q_x - RULES.licon // 2)

    @property
    def width(self) -> int:
        return 2 * self.pair_x + self.pair.width

    @property
    def center(self) -> int:
        return self.width // 2

    @property
    def bl_x(self) -> int:
        return EDGE + RULES.diff_over_licon_end + RULES.licon // 2

    # Vertical plan

    @property
    def tap_bottom(self) -> int:
        return EDGE

    @property
    def tap_top(self) -> int:
        return self.tap_bottom + RULES.licon + 2 * RULES.diff_over_licon_end

    @property
    def wl_bottom(self) -> int:
        return self.tap_top + RULES.poly_to_diff

    @property
    def wl_top(self) -> int:
        return self.wl_bottom + RULES.poly_width

    @property
    def n_bottom(self) -> int:
        # Keep the pull-down end caps one poly space above the word-line.
        return self.wl_top + RULES.poly_space + RULES.poly_endcap

    @property
    def pair_y(self) -> int:
        return self.n_bottom - self.pair.n_bottom

    @property
    def ntap_bottom(self) -> int:
        return self.pair_y + self.pair.p_top + RULES.diff_space

    @property
    def ntap_top(self) -> int:
        return self.ntap_bottom + RULES.licon + 2 * RULES.diff_over_licon_end

    @property
    def height(self) -> int:
        return self.ntap_top + RULES.nwell_over_ntap

    @property
    def area_um2(self) -> float:
        return self.width * self.height / 1e6

    @property
    def ports(self) -> tuple:
        return ("BL", "BLB", "WL", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        pair = self.pair.netlist()
        access = (
            Mosfet("AX1", "BL", "WL", "Q", "VSS", tech.NFET, self.ax_width, self.ax_length),
            Mosfet("AX2", "BLB", "WL", "QB", "VSS", tech.NFET, self.ax_width, self.ax_length),
        )
        return Subcircuit(self.name, self.ports, access + pair.devices, "6T bitcell, Q on the BL side")

    def layout(self) -> Drawing:
        drawing = Drawing(self.name, self.width, self.height)
        pair = self.pair
        core = pair.core()
        drawing.place(core, self.pair_x, self.pair_y)
        core_pins = {pin.name: pin.box.moved(self.pair_x, self.pair_y) for pin in core.pins}
        width, center, half = self.width, self.center, RULES.licon // 2
        n_bottom, n_top = self.n_bottom, self.n_bottom + self.ax_width

        # Access diffusion on both sides, continuing the pair's node diffusion
        step = self.pair_x + pair.step
        drawing.rect(tech.DIFF, EDGE, n_bottom, step, n_top)
        drawing.rect(tech.DIFF, width - step, n_bottom, width - EDGE, n_top)
        over = RULES.implant_over_diff
        drawing.rect(tech.NSDM, 0, n_bottom - over, width, self.pair_y + pair.n_top + over)
        drawing.rect(tech.NWELL, 0, self.pair_y + pair.nwell_bottom, width, self.height)

        # Access gates and the word-line poly below the nMOS row
        ax_right = self.ax_left + self.ax_length
        for left, right in ((self.ax_left, ax_right), (width - ax_right, width - self.ax_left)):
            drawing.rect(tech.POLY, left, self.wl_bottom, right, n_top + RULES.poly_endcap)
        drawing.rect(tech.POLY, self.ax_left, self.wl_bottom, width - self.ax_left, self.wl_top)

        # Bit-line contacts and rails
        rail_half = RAIL // 2
        for name, x in (("BL", self.bl_x), ("BLB", width - self.bl_x)):
            licons = licon_column(drawing, x, n_bottom, n_top)
            li_over(drawing, licons, down=100, up=100)
            for licon in licons:
                mcon_at(drawing, x, licon.center[1])
            rail = drawing.rect(tech.MET1, x - rail_half, 0, x + rail_half, self.height)
            drawing.pin(name, tech.MET1, rail, edges="NS")

        # P+ tap to VSS and N+ tap to VDD, each joined to its pair stub and rail
        taps = (
            ("VSS", tech.PSDM, self.tap_bottom, self.tap_top, center - RAIL_OFFSET, "GROUND"),
            ("VDD", tech.NSDM, self.ntap_bottom, self.ntap_top, center + RAIL_OFFSET, "POWER"),
        )
        end = RULES.li_over_licon_end
        for name, implant, bottom, top, rail_x, use in taps:
            drawing.rect(tech.TAP, center - TAP_HALF, bottom, center + TAP_HALF, top)
            # Run the tap implant to the cell edge it faces, so that it merges with the neighbour's.
            if name == "VSS":
                drawing.rect(implant, 0, 0, width, top + over)
            else:
                drawing.rect(implant, 0, bottom - over, width, self.height)
            licon = licon_column(drawing, center, bottom, top, RULES.diff_over_licon_end)[0]
            y = licon.center[1]
            stub = core_pins[name]
            drawing.rect(tech.LI, stub.x0, min(stub.y0, licon.y0), stub.x1, max(stub.y1, licon.y1))
            drawing.rect(tech.LI, min(licon.x0 - end, rail_x - half), licon.y0, max(licon.x1 + end, rail_x + half), licon.y1)
            mcon_at(drawing, rail_x, y)
            rail = drawing.rect(tech.MET1, rail_x - rail_half, 0, rail_x + rail_half, self.height)
            drawing.pin(name, tech.MET1, rail, use=use, edges="NS")

        # Word-line contact between the BL and VSS rails, strapped on metal 2
        wl_x = snap_down((self.bl_x + rail_half + center - RAIL_OFFSET - rail_half) // 2)
        # Set the licon 30 nm below the word-line poly, so that its pad overlaps the poly by 50 nm.
        licon_y = self.wl_bottom - 30 - RULES.licon
        licon = poly_contact(drawing, wl_x - half, licon_y, RULES.poly_over_licon, RULES.poly_over_licon,
                             RULES.poly_over_licon_end, RULES.poly_over_licon_end)
        cut = RULES.npc_over_poly_licon
        drawing.rect(tech.NPC, licon.x0 - cut, licon.y0 - cut, licon.x1 + cut, licon.y1 + cut)
        drawing.rect(tech.LI, licon.x0, licon.y0 - end, licon.x1, licon.y1 + end)
        y = licon.center[1]
        mcon_at(drawing, wl_x, y)
        via1_at(drawing, wl_x, y)
        pad_half_x = RULES.via1 // 2 + RULES.met1_over_via1
        # Lengthen the pad by 10 nm a side, so that it clears the met1.6 area.
        pad_half_y = RULES.via1 // 2 + RULES.met1_over_via1_end + 10
        drawing.rect(tech.MET1, wl_x - pad_half_x, y - pad_half_y, wl_x + pad_half_x, y + pad_half_y)
        strap_half = RULES.via1 // 2 + RULES.met2_over_via1
        strap = drawing.rect(tech.MET2, 0, y - strap_half, width, y + strap_half)
        drawing.pin("WL", tech.MET2, strap, direction="INPUT", edges="EW")

        drawing.rect(tech.BOUNDARY, 0, 0, width, self.height)
        return drawing
