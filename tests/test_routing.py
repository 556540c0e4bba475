"""Via stack and routing"""

import pytest

from wiscell import tech
from wiscell.geometry import Drawing
from wiscell.primitives.strip import Gate, Node, Strip
from wiscell.routing import PAD_HALF, climb, gate_contact, join, li_to_met1, mcon_column, met1_to_met2, strap
from wiscell.tech import RULES
from wiscell.units import RuleError


def test_gate_contact_snaps_to_the_grid():
    print("a gate contact asked for off the grid lands on it")
    drawing = Drawing("probe", 2000, 2000)
    pad = gate_contact(drawing, 1003, 1003)
    licon = drawing.boxes(tech.LICON)[0]
    print(f"licon {licon}, li pad {pad}")
    assert (licon.x0, licon.y0) == (915, 915)
    assert licon.width == RULES.licon
    assert pad.height == RULES.licon + 2 * RULES.li_over_licon_end


def test_via_stack_pads_are_square_and_centred():
    print("li to met1 and met1 to met2 pads are square and centred")
    drawing = Drawing("probe", 2000, 2000)
    pad = li_to_met1(drawing, 1000, 1000)
    assert (pad.width, pad.height, pad.center) == (2 * PAD_HALF, 2 * PAD_HALF, (1000, 1000))
    metal2 = met1_to_met2(drawing, 1000, 1000)
    assert metal2.width == metal2.height and metal2.center == (1000, 1000)


def test_join_runs_poly_to_the_spine_on_the_strip_side():
    print("the poly stub runs from the gate to the spine on its side")
    strip = Strip("n", 1000, 200, 420, (Node("A"), Gate("G"), Node("B")), "M")
    for x, side in ((500, "west"), (1900, "east")):
        drawing = Drawing("probe", 3000, 3000)
        join(drawing, strip, [1], x, 2000)
        poly = drawing.boxes(tech.POLY)
        print(f"spine at x = {x} ({side}): {poly}")
        gate = strip.gate_box(1)
        stub, spine = poly
        assert (stub.x1 == strip.x0) if side == "west" else (stub.x0 == strip.x1)
        assert spine.width == RULES.poly_width and spine.x0 % 5 == 0
        assert spine.y0 == gate.y0 and spine.y1 == 2000


def test_climb_jogs_on_metal2_only_off_the_track():
    print("a climb on its track has no jog, and one off its track jogs on met2")
    drawing = Drawing("probe", 3000, 3000)
    climb(drawing, 1000, 1000, 1000)
    assert len(drawing.boxes(tech.MET2)) == 2
    drawing = Drawing("probe", 3000, 3000)
    climb(drawing, 1000, 1000, 2000)
    assert len(drawing.boxes(tech.MET2)) == 3
    assert len(drawing.boxes(tech.VIA2)) == 1 and drawing.boxes(tech.VIA2)[0].center == (2000, 1000)


def test_strap_spans_the_cell():
    print("a met2 strap spans the cell and its pin claims the east and west edges")
    drawing = Drawing("probe", 2660, 3000)
    box = strap(drawing, "WE", 1000)
    assert (box.x0, box.x1) == (0, 2660)
    assert drawing.pins[0].edges == frozenset("EW")


@pytest.mark.parametrize("span, mcons", [(170, 1), (530, 2), (525, 1)])
def test_mcon_column_counts(span, mcons):
    print(f"a span of {span} nm holds {mcons} mcon")
    boxes = mcon_column(Drawing("t"), 500, 0, span)
    assert len(boxes) == mcons
    if mcons > 1:
        assert boxes[1].y0 - boxes[0].y1 >= RULES.mcon_space


def test_mcon_column_too_short():
    print("a span of 165 nm holds no mcon")
    with pytest.raises(RuleError, match="holds no mcon"):
        mcon_column(Drawing("t"), 500, 0, 165)
