"""Guard ring placement and its refusals"""

import pytest

from wiscell import tech
from wiscell.geometry import Drawing
from wiscell.primitives.guard_ring import (NTAP_GAP, PTAP_GAP, RingPlan, enclose, separation)
from wiscell.primitives.periphery import NWELL_EDGE, SenseInverterCore
from wiscell.primitives.tap import RAIL, TAP_HEIGHT
from wiscell.tech import RULES
from wiscell.units import RuleError


def plain_cell(well=None, diff=(1000, 1000, 1500, 1500), implant="n") -> Drawing:
    """A 3 x 3 um cell with one diffusion, rails and optionally an n-well."""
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
    return drawing


def taps(drawing: Drawing, implant) -> list:
    boxes = drawing.boxes(implant)
    return [box for box in drawing.boxes(tech.TAP) if any(separation(box, other) == 0 and
            other.x0 <= box.x0 and other.x1 >= box.x1 and other.y0 <= box.y0 and other.y1 >= box.y1 for other in boxes)]


def test_ring_without_well():
    print("an nMOS-only cell gets one P+ ring, 695 nm out on every side")
    drawing = enclose(plain_cell(), "ringed")
    margin = PTAP_GAP + TAP_HEIGHT + RULES.diff_space // 2
    assert (drawing.width, drawing.height) == (3000 + 2 * margin, 3000 + 2 * margin)
    assert len(taps(drawing, tech.PSDM)) == 4 and not taps(drawing, tech.NSDM)
    assert not drawing.boxes(tech.NWELL)
    pins = {pin.name: pin.box for pin in drawing.pins}
    assert pins["VSS"].y0 == 0 and pins["VSS"].y1 == drawing.height
    print(f"ringed cell {drawing.width} x {drawing.height} nm")


def test_ring_with_well_around_core():
    print("a periphery core gets an N+ ring round its n-well and a P+ ring outside")
    core = SenseInverterCore().layout()
    drawing = enclose(core, "ringed")
    assert len(taps(drawing, tech.NSDM)) == 4
    assert len(taps(drawing, tech.PSDM)) == 4
    plan = RingPlan(core.outline(), core.boxes(tech.NWELL)[0])
    assert plan.outside == ("S", "N", "W")
    inner, outer = plan.ntap_boxes()
    assert outer.x1 == NWELL_EDGE - RULES.nwell_over_ntap
    assert (inner.x0, outer.x0) == (-NTAP_GAP, -NTAP_GAP - TAP_HEIGHT)
    # Both supplies are contacted to their rings
    assert len(drawing.boxes(tech.MCON)) > len(core.boxes(tech.MCON))


@pytest.mark.parametrize("gap, ok", [(RULES.ndiff_to_nwell, True), (RULES.ndiff_to_nwell - 5, False)])
def test_ndiff_to_band(gap, ok):
    print(f"ndiff {gap} nm from the band side")
    cell = plain_cell(well=(0, 0, 800, 3000), diff=(1500, gap, 2000, gap + 500))
    if ok:
        enclose(cell, "ringed")
    else:
        with pytest.raises(RuleError, match="n-well band"):
            enclose(cell, "ringed")


def test_well_inside_refused_or_too_small():
    print("an n-well clear of every edge is refused, and one too small for the inner bars")
    cell = plain_cell(well=(600, 600, 2400, 2400), diff=(1300, 1300, 1700, 1700), implant="p")
    with pytest.raises(RuleError, match="reaches no edge"):
        enclose(cell, "ringed")
    room = 2 * (RULES.nwell_over_ntap + 150)
    small = plain_cell(well=(0, 0, room, 3000), diff=(2000, 1000, 2400, 1400))
    with pytest.raises(RuleError, match="too small"):
        enclose(small, "ringed")
    wide = plain_cell(well=(0, 0, room + 5, 3000), diff=(2000, 1000, 2400, 1400))
    enclose(wide, "ringed")


def test_two_wells_refused():
    cell = plain_cell(well=(0, 0, 800, 1000), diff=(1500, 1500, 2000, 2000))
    cell.rect(tech.NWELL, 0, 2000, 800, 3000)
    with pytest.raises(RuleError, match="2 n-well regions"):
        enclose(cell, "ringed")


def test_shape_outside_refused():
    cell = plain_cell()
    cell.rect(tech.LI, -5, 100, 200, 300)
    with pytest.raises(RuleError, match="leaves its outline"):
        enclose(cell, "ringed")


def test_ring_needs_supply_pins():
    cell = plain_cell()
    cell.pins = [pin for pin in cell.pins if pin.name != "VSS"]
    with pytest.raises(RuleError, match="no metal 1 VSS pin"):
        enclose(cell, "ringed")


@pytest.mark.parametrize("layer, gap, rule", [(tech.DIFF, RULES.diff_space, "diff/tap.3"),
                                              (tech.POLY, RULES.poly_to_diff, "poly.4"),
                                              (tech.LICON, RULES.poly_licon_to_diff, "licon.14")])
def test_inner_bar_lane(layer, gap, rule):
    print(f"{layer.name} at the limit from the inner bar, then 5 nm past it")
    cell = plain_cell(well=(0, 0, 1500, 3000), diff=(400, 1000, 900, 1500), implant="p")
    bar_west = 1500 - RULES.nwell_over_ntap - 150
    size = RULES.licon if layer == tech.LICON else 200
    edge = bar_west - gap
    cell.rect(layer, edge - size, 2000, edge, 2000 + size)
    enclose(cell, "ringed")
    cell.shapes[-1] = type(cell.shapes[-1])(layer, cell.shapes[-1].box.moved(5, 0))
    with pytest.raises(RuleError, match=rule.replace(".", r"\.")):
        enclose(cell, "ringed")


def test_psdm_over_inner_bar_refused():
    cell = plain_cell(well=(0, 0, 1500, 3000), diff=(400, 1000, 900, 1500), implant="p")
    cell.rect(tech.PSDM, 900, 1000, 1250, 1500)
    with pytest.raises(RuleError, match="overlaps the nsdm"):
        enclose(cell, "ringed")
