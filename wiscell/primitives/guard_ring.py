"""Guard ring"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import EDGE, Box, Drawing, Label, mcon_at
from wiscell.primitives.tap import TAP_HEIGHT
from wiscell.tech import RULES
from wiscell.units import RuleError
from wiscell.views.spice import Subcircuit

# Width of the n-well band that holds the N+ ring
WELL_BAND = RULES.nwell_width

# Gap from the enclosed outline to the N+ ring's tap, so that its nsdm keeps nsdm.1 from an
# enclosed nsdm that keeps ndiff.to.nwell plus psd.5a inside the outline
NTAP_GAP = RULES.implant_space - (RULES.ndiff_to_nwell - RULES.implant_over_diff) + RULES.implant_over_diff

# Gap from the enclosed outline to a lone P+ ring's tap, so that its psdm keeps nsdm.1 from an
# enclosed psdm that keeps one diffusion space inside the outline
PTAP_GAP = RULES.diff_space


def separation(a: Box, b: Box) -> int:
    """Larger of the x and y gaps between two boxes, 0 where they touch or overlap."""
    return max(0, a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


def inset(box: Box, outline: Box) -> int:
    """Distance from a box inside the outline to the nearest outline edge."""
    return min(box.x0 - outline.x0, box.y0 - outline.y0, outline.x1 - box.x1, outline.y1 - box.y1)


def covered(box: Box, covers: list) -> bool:
    return any(box.x0 >= c.x0 and box.y0 >= c.y0 and box.x1 <= c.x1 and box.y1 <= c.y1 for c in covers)


def well_regions(boxes: list) -> list:
    """Group n-well boxes that touch or overlap into regions, each a list of boxes."""
    regions = []
    for box in boxes:
        joined = [region for region in regions if any(separation(box, other) == 0 for other in region)]
        merged = [box] + [item for region in joined for item in region]
        regions = [region for region in regions if region not in joined] + [merged]
    return regions


SIDES = ("S", "N", "W", "E")

# Width of an N+ ring's bar inside the enclosed cell's n-well, which carries no licon
INNER_BAR = RULES.diff_width


def side_gap(box: Box, outline: Box, side: str) -> int:
    """Distance from a box to one side of the outline, measured inward."""
    return {"S": box.y0 - outline.y0, "N": outline.y1 - box.y1,
            "W": box.x0 - outline.x0, "E": outline.x1 - box.x1}[side]


def grow_sides(box: Box, amounts: dict) -> Box:
    """Move each side of a box outward by its amount (inward where negative)."""
    return Box(box.x0 - amounts["W"], box.y0 - amounts["S"], box.x1 + amounts["E"], box.y1 + amounts["N"])


def ring_bars(inner: Box, outer: Box) -> dict:
    return {
        "S": Box(outer.x0, outer.y0, outer.x1, inner.y0),
        "N": Box(outer.x0, inner.y1, outer.x1, outer.y1),
        "W": Box(outer.x0, inner.y0, inner.x0, inner.y1),
        "E": Box(inner.x1, inner.y0, outer.x1, inner.y1),
    }


@dataclass(frozen=True)
class RingPlan:
    """Where the rings of one enclosed cell sit.

    The N+ ring follows the bounding box of the cell's one n-well region. On a
    side where that well reaches the cell's outline, the ring's bar sits
    outside, contacted, in an n-well band that joins the cell's well. On a
    side inside the outline, an uncontacted bar runs inside the well, so the
    cell must keep that lane free. The P+ ring runs outside everything.
    """

    outline: Box
    well: Box = None

    @property
    def outside(self) -> tuple:
        """Sides on which the N+ ring lies outside the outline."""
        if self.well is None:
            return ()
        return tuple(side for side in SIDES if side_gap(self.well, self.outline, side) == 0)

    def ntap_boxes(self) -> tuple:
        """Inner and outer box of the N+ ring."""
        room = 2 * (RULES.nwell_over_ntap + INNER_BAR)
        if self.well.width <= room or self.well.height <= room:
            raise RuleError(f"guard ring: the n-well {self.well} is too small to hold the N+ ring's inner bars "
                            f"({room} nm and more)")
        inner, outer = {}, {}
        for side in SIDES:
            if side in self.outside:
                inner[side] = NTAP_GAP
                outer[side] = NTAP_GAP + TAP_HEIGHT
            else:
                outer[side] = -RULES.nwell_over_ntap
                inner[side] = outer[side] - INNER_BAR
        return grow_sides(self.well, inner), grow_sides(self.well, outer)

    def band(self) -> dict:
        """Outward reach of the n-well band on each outside side."""
        reach = max(WELL_BAND, NTAP_GAP + TAP_HEIGHT + RULES.nwell_over_ntap)
        return {side: reach for side in self.outside}

    def ptap_gaps(self) -> dict:
        band = self.band()
        return {side: band[side] + RULES.ptap_to_nwell if side in band else PTAP_GAP for side in SIDES}

    def margins(self) -> dict:
        return {side: gap + TAP_HEIGHT + EDGE for side, gap in self.ptap_gaps().items()}


def check_enclosed(drawing: Drawing, plan: RingPlan) -> None:
    """Refuse an enclosed cell that the rings would break a rule against."""
    outline = plan.outline
    name = drawing.name
    for shape in drawing.shapes:
        if shape.layer != tech.BOUNDARY and inset(shape.box, outline) < 0:
            raise RuleError(f"guard ring: {shape.layer.name} at {shape.box} of {name} leaves its outline")

    wells = drawing.boxes(tech.NWELL)
    nsdm = drawing.boxes(tech.NSDM)
    psdm = drawing.boxes(tech.PSDM)
    diffusions = drawing.boxes(tech.DIFF) + drawing.boxes(tech.TAP)
    for side in SIDES:
        if side in plan.outside:
            # Diffusion outside the well keeps its distance from the band
            for box in diffusions:
                if covered(box, wells):
                    continue
                need = RULES.ndiff_to_nwell if covered(box, nsdm) else RULES.ptap_to_nwell
                if side_gap(box, outline, side) < need:
                    raise RuleError(f"guard ring: diffusion at {box} of {name} is closer than {need} nm to the "
                                    f"n-well band on its {side} side (diff/tap.9 or diff/tap.11)")
            gap = RULES.implant_space - (NTAP_GAP - RULES.implant_over_diff)
            for box in nsdm:
                if side_gap(box, outline, side) < gap:
                    raise RuleError(f"guard ring: nsdm at {box} of {name} is closer than {gap} nm to its {side} "
                                    f"side, so the N+ ring's nsdm would break nsdm.1")
        else:
            gap = RULES.implant_space - (PTAP_GAP - RULES.implant_over_diff)
            for box in psdm:
                distance = side_gap(box, outline, side)
                if 0 < distance < gap:
                    raise RuleError(f"guard ring: psdm at {box} of {name} is {distance} nm from its {side} side, "
                                    f"so the P+ ring's psdm would break psdm.1")
    if plan.well is None:
        return

    # Keep the lane of each inner bar free
    bars = ring_bars(*plan.ntap_boxes())
    over = RULES.implant_over_diff
    limits = ((diffusions, RULES.diff_space, "diffusion", "diff/tap.3"),
              (drawing.boxes(tech.POLY), RULES.poly_to_diff, "poly", "poly.4"),
              (drawing.boxes(tech.LICON), RULES.poly_licon_to_diff, "licon", "licon.14"))
    for side in SIDES:
        if side in plan.outside:
            continue
        bar = bars[side]
        implant = bar.grown(over)
        for boxes, need, what, rule in limits:
            for box in boxes:
                if separation(box, bar) < need:
                    raise RuleError(f"guard ring: {what} at {box} of {name} is closer than {need} nm to the N+ "
                                    f"ring's {side} bar at {bar} ({rule})")
        for box in psdm:
            if box.x0 < implant.x1 and implant.x0 < box.x1 and box.y0 < implant.y1 and implant.y0 < box.y1:
                raise RuleError(f"guard ring: psdm at {box} of {name} overlaps the nsdm of the N+ ring's {side} bar")
        for box in nsdm:
            distance = separation(box, implant)
            if 0 < distance < RULES.implant_space:
                raise RuleError(f"guard ring: nsdm at {box} of {name} is {distance} nm from the nsdm of the N+ "
                                f"ring's {side} bar (nsdm.1)")


def draw_ring(drawing: Drawing, inner: Box, outer: Box, kind: str, contacted=SIDES) -> list:
    """Draw a closed tap ring between two boxes, with licons and li along its contacted sides; return the li bars."""
    implant = tech.NSDM if kind == "n" else tech.PSDM
    over = RULES.implant_over_diff
    bars = ring_bars(inner, outer)
    for bar in bars.values():
        drawing.rect(tech.TAP, bar.x0, bar.y0, bar.x1, bar.y1)
        drawing.rect(implant, bar.x0 - over, bar.y0 - over, bar.x1 + over, bar.y1 + over)

    # Licons along the middle of each contacted bar, clear of the corners
    half = RULES.licon // 2
    pitch = RULES.licon + RULES.licon_space
    lis = []
    for side in contacted:
        bar = bars[side]
        if side in "SN":
            middle = bar.height // 2
            start = max(RULES.tap_over_licon_end, middle - half + RULES.li_over_licon_end)
            y = bar.y0 + middle
            x = bar.x0 + start
            while x + RULES.licon <= bar.x1 - start:
                drawing.rect(tech.LICON, x, y - half, x + RULES.licon, y + half)
                x += pitch
            lis.append(drawing.rect(tech.LI, bar.x0 + middle - half, y - half, bar.x1 - middle + half, y + half))
        else:
            middle = bar.width // 2
            x = bar.x0 + middle
            y = bar.y0 + RULES.diff_space
            while y + RULES.licon <= bar.y1 - RULES.diff_space:
                drawing.rect(tech.LICON, x - half, y, x + half, y + RULES.licon)
                y += pitch
            south, north = outer.y0 + middle, outer.y1 - middle
            lis.append(drawing.rect(tech.LI, x - half, south - half, x + half, north + half))
    return lis


def enclose(enclosed: Drawing, name: str) -> Drawing:
    """Draw a P+ ring to VSS around a cell and an N+ ring to VDD around its n-well, if it has one.

    The cell's pins that lie on its edges run out across the rings to the new
    outline on their own layer. The rings are joined to the VSS and VDD pins
    where those cross their contacted bars, so the cell must carry such pins.
    """
    outline = enclosed.outline()
    wells = enclosed.boxes(tech.NWELL)
    well = None
    if wells:
        regions = well_regions(wells)
        if len(regions) != 1:
            raise RuleError(f"guard ring: {enclosed.name} has {len(regions)} n-well regions; one N+ ring encloses one")
        well = Box(min(b.x0 for b in wells), min(b.y0 for b in wells), max(b.x1 for b in wells), max(b.y1 for b in wells))
    plan = RingPlan(outline, well)
    if well is not None and not plan.outside:
        raise RuleError(f"guard ring: the n-well of {enclosed.name} reaches no edge of its outline, "
                        f"so its N+ ring would have no contacted bar")
    check_enclosed(enclosed, plan)
    margins = plan.margins()
    dx, dy = margins["W"], margins["S"]
    drawing = Drawing(name, outline.width + margins["W"] + margins["E"], outline.height + margins["S"] + margins["N"])
    core = outline.moved(dx, dy)
    for shape in enclosed.shapes:
        if shape.layer != tech.BOUNDARY:
            box = shape.box.moved(dx, dy)
            drawing.rect(shape.layer, box.x0, box.y0, box.x1, box.y1)
    for label in enclosed.labels:
        drawing.labels.append(Label(label.layer, label.text, label.x + dx, label.y + dy))

    # N+ ring and its n-well band
    rings = []
    if well is not None:
        inner, outer = plan.ntap_boxes()
        rings.append(("VDD", draw_ring(drawing, inner.moved(dx, dy), outer.moved(dx, dy), "n", plan.outside)))
        band = plan.band()
        grown = grow_sides(well.moved(dx, dy), {side: band.get(side, 0) for side in SIDES})
        drawing.rect(tech.NWELL, grown.x0, grown.y0, grown.x1, grown.y1)

    # P+ ring outside everything
    gaps = plan.ptap_gaps()
    p_inner = grow_sides(core, gaps)
    p_outer = grow_sides(core, {side: gap + TAP_HEIGHT for side, gap in gaps.items()})
    rings.append(("VSS", draw_ring(drawing, p_inner, p_outer, "p")))

    # Edge pins run out to the outline
    full = drawing.outline()
    for pin in enclosed.pins:
        box = pin.box.moved(dx, dy)
        x0, y0, x1, y1 = box.x0, box.y0, box.x1, box.y1
        if "N" in pin.edges:
            y1 = full.y1
        if "S" in pin.edges:
            y0 = full.y0
        if "E" in pin.edges:
            x1 = full.x1
        if "W" in pin.edges:
            x0 = full.x0
        long = Box(x0, y0, x1, y1)
        drawing.pin(pin.name, pin.layer, long, pin.direction, pin.use, "".join(sorted(pin.edges)))

    # Supply contacts where a metal 1 supply pin crosses its ring
    for supply, bars in rings:
        joined = 0
        for pin in drawing.pins:
            if pin.name != supply or pin.layer != tech.MET1:
                continue
            for bar in bars:
                x0, x1 = max(bar.x0, pin.box.x0), min(bar.x1, pin.box.x1)
                y0, y1 = max(bar.y0, pin.box.y0), min(bar.y1, pin.box.y1)
                if x1 - x0 >= RULES.mcon and y1 - y0 >= RULES.mcon:
                    x = (x0 + x1) // 2
                    y = (y0 + y1) // 2
                    mcon_at(drawing, x - x % 5, y - y % 5)
                    joined += 1
        if not joined:
            raise RuleError(f"guard ring: no metal 1 {supply} pin of {enclosed.name} crosses its ring, "
                            f"so the ring would float")

    drawing.rect(tech.BOUNDARY, 0, 0, full.width, full.height)
    return drawing


@dataclass(frozen=True)
class GuardRing:
    """A cell enclosed by a P+ ring to VSS, and by an N+ ring to VDD in an n-well band when it holds pMOS."""

    enclosed: object
    name: str

    @property
    def ports(self) -> tuple:
        return self.enclosed.netlist().ports

    def netlist(self) -> Subcircuit:
        inner = self.enclosed.netlist()
        return Subcircuit(self.name, inner.ports, inner.devices, f"{inner.comment}, in a guard ring")

    def layout(self) -> Drawing:
        return enclose(self.enclosed.layout(), self.name)
