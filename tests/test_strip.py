"""Device strips"""

import pytest

from wiscell import tech
from wiscell.geometry import Drawing
from wiscell.primitives.strip import CONTACTED, END, SERIES, Gate, Node, Strip
from wiscell.units import RuleError


def test_plan_and_devices():
    print("a series stack beside a shared source")
    strip = Strip("n", 500, 300, 1000, (Node("VSS"), Gate("A"), Node("X", False), Gate("B", 180), Node("OUT"),
                                        Gate("C"), Node("VSS")), "MN")
    sizes = [top - bottom for _, bottom, top in strip.plan()]
    assert sizes == [END, 150, SERIES, 180, CONTACTED, 150, END]
    assert strip.y1 == 300 + sum(sizes)
    devices = strip.devices()
    assert [(d.source, d.gate, d.drain) for d in devices] == [("VSS", "A", "X"), ("X", "B", "OUT"), ("OUT", "C", "VSS")]
    assert {d.width for d in devices} == {1000} and [d.length for d in devices] == [150, 180, 150]
    assert {d.body for d in devices} == {"VSS"} and {d.model for d in devices} == {tech.NFET}


def test_draw_contacts_only_contacted_nodes():
    strip = Strip("p", 500, 300, 840, (Node("VDD"), Gate("A"), Node("X", False), Gate("B"), Node("OUT")), "MP")
    drawing = Drawing("strip", 2000, 2000)
    rows = strip.draw(drawing)
    assert sorted(rows) == [0, 4]
    licons = drawing.boxes(tech.LICON)
    assert len(licons) == 4 and all(strip.x0 + 40 <= box.x0 and box.x1 <= strip.x1 - 40 for box in licons)
    assert len(drawing.boxes(tech.POLY)) == 2 and drawing.boxes(tech.PSDM)


@pytest.mark.parametrize("items, message", [
    ((Node("A"), Gate("G")), "begin and end"),
    ((Node("A"), Node("B"), Node("C")), "not Gate"),
    ((Node("A", False), Gate("G"), Node("B")), "begin and end"),
    ((Node("A"), Gate("G", 145), Node("B")), "poly.1a"),
    ((Node("A"),), "gate count"),
])
def test_bad_items(items, message):
    with pytest.raises(RuleError, match=message):
        Strip("n", 0, 0, 420, items, "M")


def test_width_limits():
    Strip("n", 0, 0, 420, (Node("A"), Gate("G"), Node("B")), "M")
    with pytest.raises(RuleError, match="diff/tap.2"):
        Strip("n", 0, 0, 415, (Node("A"), Gate("G"), Node("B")), "M")
    with pytest.raises(RuleError, match="5 nm grid"):
        Strip("n", 2, 0, 420, (Node("A"), Gate("G"), Node("B")), "M")
