"""Cross-coupled inverter pair"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import EDGE, Box, Drawing, li_over, licon_column, poly_contact
from wiscell.primitives.tap import TAP_HEIGHT, TAP_LENGTH, body_tap
from wiscell.tech import RULES
from wiscell.units import length
from wiscell.views.spice import Mosfet, Subcircuit

# Gap between the licon edge of a gate contact and its gate's outer edge
PAD_OFFSET = 75


@dataclass(frozen=True)
class CrossCoupledPair:
    """Two inverters, Q on the left and QB on the right, nMOS below the pMOS.

    core() draws the four devices, which the bitcell places and ties with its
    own taps; layout() is the pair alone, the core between a P+ tap to VSS
    below and an N+ tap to VDD above, in an n-well that encloses the pMOS row.
    The width, height and plan properties are the core's.

    node_width is the nMOS diffusion height at the Q and QB contacts (the
    pull-down width when 0), so that an access device can share it.

    The gate of the left inverter (QB) is contacted on the lower li track and
    the gate of the right inverter (Q) on the upper track, so the two
    cross-couplings pass each other in li without crossing.
    """

    pd_width: int = 640
    pd_length: int = 150
    pu_width: int = 420
    pu_length: int = 150
    node_width: int = 0
    name: str = "wiscell_pair"

    def __post_init__(self):
        tech.check_size("pull-down", "n", self.pd_width, self.pd_length)
        tech.check_size("pull-up", "p", self.pu_width, self.pu_length)
        if self.node_width:
            length("node diffusion width", self.node_width, RULES.gate_width, "diff/tap.2")

    # Horizontal plan, in the pair's own frame

    @property
    def q_x(self) -> int:
        """Centre of the Q diffusion contacts."""
        return EDGE + RULES.diff_over_licon_end + RULES.licon // 2

    @property
    def gate_length(self) -> int:
        return max(self.pd_length, self.pu_length)

    @property
    def gate1_left(self) -> int:
        # Keep the lower track's li end one li space from the Q stub.
        licon_right = self.q_x + RULES.licon // 2
        return licon_right + RULES.li_space + RULES.li_over_licon_end - PAD_OFFSET

    @property
    def vss_gap(self) -> int:
        """Source diffusion between the two pull-downs, wide enough for both gate pads."""
        pad = PAD_OFFSET + RULES.licon + RULES.poly_over_licon
        gap = max(pad + RULES.poly_space - self.gate_length, 2 * RULES.licon_to_gate + RULES.licon)
        return -(-gap // 10) * 10

    @property
    def width(self) -> int:
        return 2 * (self.gate1_left + self.gate_length) + self.vss_gap

    @property
    def center(self) -> int:
        return self.width // 2

    @property
    def gate2_left(self) -> int:
        return self.width - self.gate1_left - self.gate_length

    # Vertical plan

    @property
    def n_bottom(self) -> int:
        return EDGE

    @property
    def n_top(self) -> int:
        return self.n_bottom + self.pd_width

    @property
    def node_top(self) -> int:
        return self.n_bottom + (self.node_width or self.pd_width)

    @property
    def step(self) -> int:
        """Where the node diffusion meets the full pull-down width."""
        return self.gate1_left - RULES.diff_past_gate

    @property
    def lower_track(self) -> int:
        return self.n_top + RULES.poly_licon_to_diff

    @property
    def upper_track(self) -> int:
        pad_top = self.lower_track + RULES.licon + RULES.poly_over_licon_end
        return pad_top + RULES.poly_space + RULES.poly_over_licon_end

    @property
    def p_bottom(self) -> int:
        return self.upper_track + RULES.licon + RULES.poly_licon_to_pdiff

    @property
    def p_top(self) -> int:
        return self.p_bottom + self.pu_width

    @property
    def nwell_bottom(self) -> int:
        return self.n_top + RULES.ndiff_to_nwell + 60

    @property
    def height(self) -> int:
        return self.p_top + RULES.nwell_over_pdiff

    @property
    def ports(self) -> tuple:
        return ("Q", "QB", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        n, p = tech.NFET, tech.PFET
        devices = (
            Mosfet("PD1", "Q", "QB", "VSS", "VSS", n, self.pd_width, self.pd_length),
            Mosfet("PU1", "Q", "QB", "VDD", "VDD", p, self.pu_width, self.pu_length),
            Mosfet("PD2", "QB", "Q", "VSS", "VSS", n, self.pd_width, self.pd_length),
            Mosfet("PU2", "QB", "Q", "VDD", "VDD", p, self.pu_width, self.pu_length),
        )
        return Subcircuit(self.name, self.ports, devices, "cross-coupled inverter pair")

    def core(self) -> Drawing:
        """The four devices and their wiring, with li pins, and no tap."""
        drawing = Drawing(self.name, self.width, self.height)
        half = RULES.licon // 2
        q_x, qb_x, center = self.q_x, self.width - self.q_x, self.center
        gate1 = (self.gate1_left, self.gate1_left + self.gate_length)
        gate2 = (self.gate2_left, self.gate2_left + self.gate_length)
        contact_left = q_x - half - RULES.diff_over_licon_end

        # Diffusions
        drawing.rect(tech.DIFF, contact_left, self.n_bottom, self.width - contact_left, self.node_top)
        drawing.rect(tech.DIFF, self.step, self.n_bottom, self.width - self.step, self.n_top)
        drawing.rect(tech.DIFF, contact_left, self.p_bottom, self.width - contact_left, self.p_top)

        # Gates at each device's length, flush with the gate's outer edge so that the mirror image
        # holds. Between the rows the poly takes the longer length, and keeps poly.4 from both
        # diffusions where it is wider than a device.
        endcap, clear = RULES.poly_endcap, RULES.poly_to_diff
        for left, right, outer in ((*gate1, "west"), (*gate2, "east")):
            for bottom, top, gate in ((self.n_bottom - endcap, self.n_top + clear, self.pd_length),
                                      (self.p_bottom - clear, self.p_top + endcap, self.pu_length)):
                if outer == "west":
                    drawing.rect(tech.POLY, left, bottom, left + gate, top)
                else:
                    drawing.rect(tech.POLY, right - gate, bottom, right, top)
            drawing.rect(tech.POLY, left, self.n_top + clear, right, self.p_bottom - clear)

        # Gate contacts, QB on the lower track and Q on the upper
        low = poly_contact(drawing, gate1[0] + PAD_OFFSET, self.lower_track,
                           PAD_OFFSET, RULES.poly_over_licon, RULES.poly_over_licon_end, RULES.poly_over_licon_end)
        high = poly_contact(drawing, gate2[1] - PAD_OFFSET - RULES.licon, self.upper_track,
                            RULES.poly_over_licon, PAD_OFFSET, RULES.poly_over_licon_end, RULES.poly_over_licon_end)
        cut = RULES.npc_over_poly_licon
        drawing.rect(tech.NPC, low.x0 - cut, low.y0 - cut, high.x1 + cut, high.y1 + cut)

        # Diffusion contacts
        n_q = licon_column(drawing, q_x, self.n_bottom, self.node_top)
        n_qb = licon_column(drawing, qb_x, self.n_bottom, self.node_top)
        n_vss = licon_column(drawing, center, self.n_bottom, self.n_top)
        p_q = licon_column(drawing, q_x, self.p_bottom, self.p_top)
        p_qb = licon_column(drawing, qb_x, self.p_bottom, self.p_top)
        p_vdd = licon_column(drawing, center, self.p_bottom, self.p_top)

        # Storage nodes and the two tracks
        end = RULES.li_over_licon_end
        q_stub = drawing.rect(tech.LI, q_x - half, n_q[0].y0 - end, q_x + half, p_q[-1].y1 + end)
        qb_stub = drawing.rect(tech.LI, qb_x - half, n_qb[0].y0 - end, qb_x + half, p_qb[-1].y1 + end)
        drawing.rect(tech.LI, low.x0 - end, low.y0, qb_stub.x1, low.y1)
        drawing.rect(tech.LI, q_stub.x0, high.y0, high.x1 + end, high.y1)
        drawing.label(tech.LI, "Q", q_x, (self.n_top + self.lower_track) // 2)
        drawing.label(tech.LI, "QB", qb_x, (self.n_top + self.lower_track) // 2)

        # Supply stubs
        vss = li_over(drawing, n_vss)
        vdd = li_over(drawing, p_vdd)
        drawing.pin("VSS", tech.LI, vss, use="GROUND")
        drawing.pin("VDD", tech.LI, vdd, use="POWER")
        drawing.pin("Q", tech.LI, q_stub)
        drawing.pin("QB", tech.LI, qb_stub)

        # Implants and well
        over = RULES.implant_over_diff
        drawing.rect(tech.NSDM, 0, self.n_bottom - over, self.width, self.n_top + over)
        drawing.rect(tech.PSDM, 0, self.p_bottom - over, self.width, self.p_top + over)
        drawing.rect(tech.NWELL, 0, self.nwell_bottom, self.width, self.height)
        return drawing

    # The pair alone: the core moved up past a P+ tap and right by the n-well's
    # enclosure of the pMOS diffusion, which starts at EDGE in the core.

    @property
    def core_x(self) -> int:
        return max(0, RULES.nwell_over_pdiff - EDGE)

    @property
    def core_y(self) -> int:
        """Keep the nMOS diffusion, its implant and its gates' end caps clear of the P+ tap below."""
        tap_top = EDGE + TAP_LENGTH
        implant = RULES.implant_over_diff
        return tap_top + max(RULES.diff_space, 2 * implant, RULES.poly_to_diff + RULES.poly_endcap) - self.n_bottom

    def layout(self) -> Drawing:
        core = self.core()
        dx, dy = self.core_x, self.core_y
        ntap_bottom = dy + self.p_top + RULES.diff_space
        height = ntap_bottom + TAP_LENGTH + RULES.nwell_over_ntap
        drawing = Drawing(self.name, self.width + 2 * dx, height)
        drawing.place(core, dx, dy)
        pins = {pin.name: pin.box.moved(dx, dy) for pin in core.pins}
        x = dx + self.center
        half = TAP_HEIGHT // 2
        ptap = body_tap(drawing, "p", Box(x - half, EDGE, x + half, EDGE + TAP_LENGTH), "VSS")
        ntap = body_tap(drawing, "n", Box(x - half, ntap_bottom, x + half, ntap_bottom + TAP_LENGTH), "VDD")
        # Join each supply stub of the core to its tap in li, over the tap's licon column.
        vss, vdd = pins["VSS"], pins["VDD"]
        drawing.rect(tech.LI, vss.x0, ptap.y0, vss.x1, vss.y1)
        drawing.rect(tech.LI, vdd.x0, vdd.y0, vdd.x1, ntap.y1)
        for name in ("Q", "QB"):
            drawing.pin(name, tech.LI, pins[name])
        drawing.rect(tech.NWELL, 0, dy + self.nwell_bottom, drawing.width, height)
        return drawing
