"""Guard rings around a periphery row"""

from wiscell import tech
from wiscell.geometry import EDGE, Box, Drawing, Label
from wiscell.primitives.tap import TAP_HEIGHT
from wiscell.routing import mcon_at
from wiscell.tech import RULES
from wiscell.units import RuleError, length, snap_down

SIDES = ("S", "N", "W", "E")

# Offsets outward from the enclosed outline: the N+ ring in its n-well ring, then the P+ ring
NTAP_OFFSET = RULES.nwell_over_ntap
WELL_OFFSET = max(NTAP_OFFSET + TAP_HEIGHT + RULES.nwell_over_ntap, RULES.nwell_width)
PTAP_OFFSET = WELL_OFFSET + RULES.ptap_to_nwell
MARGIN = PTAP_OFFSET + TAP_HEIGHT + EDGE


def separation(a: Box, b: Box) -> int:
    """Larger of the x and y gaps between two boxes, 0 where they touch or overlap."""
    return max(0, a.x0 - b.x1, b.x0 - a.x1, a.y0 - b.y1, b.y0 - a.y1)


def inset(box: Box, outline: Box) -> int:
    """Distance from a box inside the outline to the nearest outline edge."""
    return min(box.x0 - outline.x0, box.y0 - outline.y0, outline.x1 - box.x1, outline.y1 - box.y1)


def covered(box: Box, covers: list) -> bool:
    return any(box.x0 >= c.x0 and box.y0 >= c.y0 and box.x1 <= c.x1 and box.y1 <= c.y1 for c in covers)


def ring_bars(inner: Box, outer: Box) -> dict:
    return {
        "S": Box(outer.x0, outer.y0, outer.x1, inner.y0),
        "N": Box(outer.x0, inner.y1, outer.x1, outer.y1),
        "W": Box(outer.x0, inner.y0, inner.x0, inner.y1),
        "E": Box(inner.x1, inner.y0, outer.x1, inner.y1),
    }


def draw_band(drawing: Drawing, layer, inner: Box, outer: Box) -> None:
    """Fill the band between two boxes on one layer."""
    for bar in ring_bars(inner, outer).values():
        drawing.rect(layer, bar.x0, bar.y0, bar.x1, bar.y1)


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


def check_enclosed(drawing: Drawing) -> None:
    """Refuse a row whose contents the n-well ring, which touches its outline, would break a rule against."""
    outline = drawing.outline()
    wells = drawing.boxes(tech.NWELL)
    nsdm = drawing.boxes(tech.NSDM)
    for shape in drawing.shapes:
        if shape.layer != tech.BOUNDARY and inset(shape.box, outline) < 0:
            raise RuleError(f"guard ring: {shape.layer.name} at {shape.box} of {drawing.name} leaves its outline")
    for box in drawing.boxes(tech.DIFF) + drawing.boxes(tech.TAP):
        if covered(box, wells):
            continue
        if covered(box, nsdm):
            need, rule = RULES.ndiff_to_nwell, "diff/tap.9"
        else:
            need, rule = RULES.ptap_to_nwell, "diff/tap.11"
        if inset(box, outline) < need:
            raise RuleError(f"guard ring: diffusion at {box} of {drawing.name} is closer than {need} nm to the "
                            f"n-well ring ({rule})")


def ring(enclosed: Drawing, name: str, north: int = 0) -> Drawing:
    """Draw an N+ ring to VDD in a ring of n-well, and outside it a P+ ring to VSS, around a periphery row.

    The n-well ring touches the row's outline, so the n-well bands of the cores,
    which run to the row's east and west edges, join it. north adds room north
    of the P+ ring. The row's pins run out across the rings to the new outline
    on their own layer, and each ring is joined to the metal 1 supply pins that
    cross its contacted bars.
    """
    length("room north of the guard ring", north)
    check_enclosed(enclosed)
    outline = enclosed.outline()
    drawing = Drawing(name, outline.width + 2 * MARGIN, outline.height + 2 * MARGIN + north)
    core = outline.moved(MARGIN, MARGIN)
    for shape in enclosed.shapes:
        if shape.layer != tech.BOUNDARY:
            box = shape.box.moved(MARGIN, MARGIN)
            drawing.rect(shape.layer, box.x0, box.y0, box.x1, box.y1)
    for label in enclosed.labels:
        drawing.labels.append(Label(label.layer, label.text, label.x + MARGIN, label.y + MARGIN))

    # N+ ring in its n-well ring, its nsdm reaching the row so that it merges with the cores' own
    well = core.grown(WELL_OFFSET)
    draw_band(drawing, tech.NWELL, core, well)
    inner, outer = core.grown(NTAP_OFFSET), core.grown(NTAP_OFFSET + TAP_HEIGHT)
    draw_band(drawing, tech.NSDM, core, outer.grown(RULES.implant_over_diff))
    rings = [("VDD", draw_ring(drawing, inner, outer, "n"))]

    # P+ ring outside, its psdm reaching the outline
    full = drawing.outline()
    inner, outer = core.grown(PTAP_OFFSET), core.grown(PTAP_OFFSET + TAP_HEIGHT)
    draw_band(drawing, tech.PSDM, inner.grown(-RULES.implant_over_diff), full)
    rings.append(("VSS", draw_ring(drawing, inner, outer, "p")))

    # Edge pins run out to the outline
    for pin in enclosed.pins:
        box = pin.box.moved(MARGIN, MARGIN)
        x0, y0, x1, y1 = box.x0, box.y0, box.x1, box.y1
        if "N" in pin.edges:
            y1 = full.y1
        if "S" in pin.edges:
            y0 = full.y0
        if "E" in pin.edges:
            x1 = full.x1
        if "W" in pin.edges:
            x0 = full.x0
        drawing.pin(pin.name, pin.layer, Box(x0, y0, x1, y1), pin.direction, pin.use, "".join(sorted(pin.edges)))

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
                    mcon_at(drawing, snap_down(x), snap_down(y))
                    joined += 1
        if not joined:
            raise RuleError(f"guard ring: no metal 1 {supply} pin of {enclosed.name} crosses its ring, "
                            f"so the ring would float")

    drawing.rect(tech.BOUNDARY, 0, 0, full.width, full.height)
    return drawing
