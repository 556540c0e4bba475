"""Boxes, pins and contact helpers"""

import pytest

from wiscell import tech
from wiscell.geometry import Box, Drawing, Pin, licon_column, poly_contact
from wiscell.tech import RULES
from wiscell.units import RuleError


def test_box_checks():
    assert Box(0, 0, 5, 5).width == 5
    with pytest.raises(RuleError, match="not on the 5 nm grid"):
        Box(0, 0, 7, 5)
    with pytest.raises(RuleError, match="is empty"):
        Box(0, 0, 0, 5)
    with pytest.raises(RuleError, match="not on the 5 nm grid"):
        Box(0, 0, 5.0, 5)


def test_pin_checks():
    box = Box(0, 0, 140, 140)
    with pytest.raises(RuleError, match="direction"):
        Pin("A", tech.MET1, box, direction="IN")
    with pytest.raises(RuleError, match="use"):
        Pin("A", tech.MET1, box, use="CLOCK")
    with pytest.raises(RuleError, match="edges"):
        Pin("A", tech.MET1, box, edges=frozenset("NX"))
    with pytest.raises(RuleError, match="not a routing layer"):
        Pin("A", tech.POLY, box)


@pytest.mark.parametrize("span, licons", [(250, 1), (590, 2), (585, 1), (930, 3), (925, 2)])
def test_licon_column_counts(span, licons):
    drawing = Drawing("t")
    assert len(licon_column(drawing, 500, 0, span)) == licons


def test_licon_column_too_short():
    print("a diffusion 5 nm short of one licon and its enclosure")
    with pytest.raises(RuleError, match="holds no licon"):
        licon_column(Drawing("t"), 500, 0, RULES.licon + 2 * RULES.diff_over_licon - 5)


def test_licon_column_encloses():
    drawing = Drawing("t")
    boxes = licon_column(drawing, 500, 0, 640)
    assert boxes[0].y0 >= RULES.diff_over_licon
    assert 640 - boxes[-1].y1 >= RULES.diff_over_licon
    assert boxes[1].y0 - boxes[0].y1 >= RULES.licon_space


def test_poly_contact_enclosures():
    drawing = Drawing("t")
    poly_contact(drawing, 0, 0, 50, 50, 80, 80)
    with pytest.raises(RuleError, match="licon.8"):
        poly_contact(drawing, 0, 0, 45, 50, 80, 80)
    with pytest.raises(RuleError, match="licon.8a"):
        poly_contact(drawing, 0, 0, 75, 80, 75, 80)
