"""Guard rings around a periphery row and their refusals"""

import klayout.db as db
import pytest

from wiscell import tech
from wiscell.geometry import Drawing
from wiscell.primitives.guard_ring import MARGIN, NTAP_OFFSET, PTAP_OFFSET, WELL_OFFSET, ring
from wiscell.primitives.tap import RAIL, TAP_HEIGHT
from wiscell.tech import RULES
from wiscell.units import RuleError


def plain_row(diff=(1000, 1000, 1500, 1500), implant="n", well=None) -> Drawing:
    """A 3 x 3 um row with one diffusion, supply rails and optionally an n-well band."""
    drawing = Drawing("plain", 3000, 3000)
    drawing.rect(tech.DIFF, *diff)
    over = RULES.implant_over_diff
    layer = tech.NSDM if implant == "n" else tech.PSDM
    drawing.rect(layer, diff[0] - over, diff[1] - over, diff[2] + over, diff[3] + over)
    if well:
        drawing.rect(tech.NWELL, *well)
    for name, x in (("VDD", 300), ("VSS", 2700)):
        box = drawing.rect(tech.MET1, x - RAIL // 2, 0, x + RAIL // 2, 3000)
        drawing.pin(name, tech.MET1, box, use="POWER" if name == "VDD" else "GROUND", edges="NS")
    box = drawing.rect(tech.MET2, 0, 2000, 3000, 2200)
    drawing.pin("CTRL", tech.MET2, box, direction="INPUT", edges="EW")
    return drawing


def region(drawing: Drawing, *layers) -> db.Region:
    found = db.Region()
    for layer in layers:
        for box in drawing.boxes(layer):
            found.insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    return found.merged()


def closed(drawing: Drawing, implant) -> list:
    """Tap polygons of one implant that enclose a hole."""
    taps = region(drawing, tech.TAP) & region(drawing, implant)
    return [polygon for polygon in taps.merged().each() if polygon.holes()]


def test_rings_around_a_row():
    print("one closed N+ ring in a ring of n-well and one closed P+ ring outside it")
    drawing = ring(plain_row(), "ringed")
    assert (drawing.width, drawing.height) == (3000 + 2 * MARGIN, 3000 + 2 * MARGIN)
    (n_ring,) = closed(drawing, tech.NSDM)
    (p_ring,) = closed(drawing, tech.PSDM)
    assert n_ring.bbox() == db.Box(MARGIN - NTAP_OFFSET - TAP_HEIGHT, MARGIN - NTAP_OFFSET - TAP_HEIGHT,
                                   MARGIN + 3000 + NTAP_OFFSET + TAP_HEIGHT, MARGIN + 3000 + NTAP_OFFSET + TAP_HEIGHT)
    assert p_ring.bbox().left == MARGIN - PTAP_OFFSET - TAP_HEIGHT
    wells = list(region(drawing, tech.NWELL).each())
    assert len(wells) == 1 and wells[0].holes() == 1
    assert WELL_OFFSET >= RULES.nwell_width
    licons = region(drawing, tech.LICON)
    assert not (licons & db.Region(n_ring)).is_empty() and not (licons & db.Region(p_ring)).is_empty()
    print(f"ringed row {drawing.width} x {drawing.height} nm")


def test_pins_run_out_and_supplies_join_their_rings():
    row = plain_row()
    drawing = ring(row, "ringed")
    pins = {pin.name: pin.box for pin in drawing.pins}
    assert (pins["VDD"].y0, pins["VDD"].y1) == (0, drawing.height)
    assert (pins["CTRL"].x0, pins["CTRL"].x1) == (0, drawing.width)
    print("each rail crosses the north and south bars of its own ring and gets an mcon on each")
    assert len(drawing.boxes(tech.MCON)) == len(row.boxes(tech.MCON)) + 4


def test_room_north():
    drawing = ring(plain_row(), "ringed", 160)
    assert drawing.height == 3000 + 2 * MARGIN + 160
    with pytest.raises(RuleError, match="room north"):
        ring(plain_row(), "ringed", -5)


def test_well_band_joins_the_ring():
    print("an n-well band that reaches the row's east and west edges merges with the ring's well")
    drawing = ring(plain_row(diff=(1000, 1800, 1500, 2300), implant="p", well=(0, 1500, 3000, 3000)), "ringed")
    assert len(list(region(drawing, tech.NWELL).each())) == 1


@pytest.mark.parametrize("gap, ok", [(RULES.ndiff_to_nwell, True), (RULES.ndiff_to_nwell - 5, False)])
def test_ndiff_to_the_well_ring(gap, ok):
    print(f"n-diffusion {gap} nm from the row's west edge, where the n-well ring begins")
    row = plain_row(diff=(gap, 1000, gap + 500, 1500))
    if ok:
        ring(row, "ringed")
    else:
        with pytest.raises(RuleError, match=r"diff/tap\.9"):
            ring(row, "ringed")


@pytest.mark.parametrize("gap, ok", [(RULES.ptap_to_nwell, True), (RULES.ptap_to_nwell - 5, False)])
def test_ptap_to_the_well_ring(gap, ok):
    row = plain_row()
    row.rect(tech.TAP, 1000, 3000 - gap - 290, 2000, 3000 - gap)
    row.rect(tech.PSDM, 875, 3000 - gap - 415, 2125, 3000)
    if ok:
        ring(row, "ringed")
    else:
        with pytest.raises(RuleError, match=r"diff/tap\.11"):
            ring(row, "ringed")


def test_shape_outside_refused():
    row = plain_row()
    row.rect(tech.LI, -5, 100, 200, 300)
    with pytest.raises(RuleError, match="leaves its outline"):
        ring(row, "ringed")


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
def test_ring_needs_supply_pins(supply):
    row = plain_row()
    row.pins = [pin for pin in row.pins if pin.name != supply]
    with pytest.raises(RuleError, match=f"no metal 1 {supply} pin"):
        ring(row, "ringed")
