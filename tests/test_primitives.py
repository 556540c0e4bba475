"""Primitive sizes, netlists and drawings"""

import pytest

from wiscell import tech
from wiscell.primitives.bitcell import Bitcell
from wiscell.primitives.devtest import DeviceTest
from wiscell.primitives.device import FingerDevice
from wiscell.primitives.pair import CrossCoupledPair
from wiscell.primitives.tap import Rail, TapStrip
from wiscell.tech import RULES
from wiscell.units import RuleError


def test_finger_device_limits():
    print("finger device: each size at its limit, then just past it")
    FingerDevice("n", 420, 150, 1)
    FingerDevice("p", 420, 150, 1)
    with pytest.raises(RuleError, match=r"finger width = 415 nm is below the minimum of 420 nm \(diff/tap.2\)"):
        FingerDevice("n", 415, 150)
    with pytest.raises(RuleError, match=r"finger width = 415 nm is below the minimum of 420 nm \(diff/tap.2\)"):
        FingerDevice("p", 415, 150)
    with pytest.raises(RuleError, match=r"finger length = 145 nm is below the minimum of 150 nm \(poly\.1a\)"):
        FingerDevice("n", 420, 145)
    with pytest.raises(RuleError, match="finger count = 0"):
        FingerDevice("n", 420, 150, 0)
    with pytest.raises(RuleError, match="neither 'n' nor 'p'"):
        FingerDevice("x", 420, 150)
    with pytest.raises(RuleError, match="off the 5 nm grid"):
        FingerDevice("n", 422, 150)


def test_finger_device_netlist_alternates():
    devices = FingerDevice("n", 840, 150, 3).netlist().devices
    assert [(d.drain, d.source) for d in devices] == [("D", "S"), ("S", "D"), ("D", "S")]
    assert {(d.width, d.length, d.model) for d in devices} == {(840, 150, tech.NFET)}


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_finger_device_layout_gates(fingers):
    device = FingerDevice("p", 550, 250, fingers)
    drawing = device.layout()
    diffusion = drawing.boxes(tech.DIFF)
    assert len(diffusion) == 1 and diffusion[0].height == 550
    gates = [box for box in drawing.boxes(tech.POLY) if box.width == 250 and box.y0 < diffusion[0].y0]
    assert len(gates) == fingers
    assert {pin.name for pin in drawing.pins} == {"D", "G", "S"}


def test_bitcell_netlist_sizes():
    cell = Bitcell()
    sizes = {d.name: (d.width, d.length) for d in cell.netlist().devices}
    assert sizes == {"AX1": (420, 180), "AX2": (420, 180), "PD1": (640, 150), "PD2": (640, 150),
                     "PU1": (420, 150), "PU2": (420, 150)}
    nets = {d.name: (d.drain, d.gate, d.source) for d in cell.netlist().devices}
    assert nets["AX1"] == ("BL", "WL", "Q")
    assert nets["PD1"] == ("Q", "QB", "VSS")
    assert nets["PU2"] == ("QB", "Q", "VDD")


def test_bitcell_layout_pins_and_labels():
    drawing = Bitcell().layout()
    pins = {pin.name: pin for pin in drawing.pins}
    assert set(pins) == {"BL", "BLB", "WL", "VDD", "VSS"}
    assert pins["BL"].edges == frozenset("NS") and pins["WL"].edges == frozenset("EW")
    assert pins["BL"].box.x0 < pins["BLB"].box.x0
    labels = {label.text for label in drawing.labels}
    assert {"Q", "QB"} <= labels
    print(f"bitcell {drawing.width} x {drawing.height} nm")
    assert drawing.width * drawing.height / 1e6 <= 12


def test_bitcell_symmetric():
    drawing = Bitcell().layout()
    width = drawing.width
    for layer in (tech.DIFF, tech.TAP, tech.NWELL):
        boxes = {(b.x0, b.y0, b.x1, b.y1) for b in drawing.boxes(layer)}
        mirrored = {(width - x1, y0, width - x0, y1) for x0, y0, x1, y1 in boxes}
        assert boxes == mirrored, layer.name


def test_bitcell_with_pulldown_as_access():
    print("the pull-down sized as the access device still draws")
    cell = Bitcell(pd_width=420, pd_length=180)
    drawing = cell.layout()
    assert drawing.width > Bitcell().layout().width - 100


def test_bitcell_limits():
    with pytest.raises(RuleError, match="access width = 415 nm"):
        Bitcell(ax_width=415)
    with pytest.raises(RuleError, match="pull-up length = 145 nm"):
        Bitcell(pu_length=145)
    with pytest.raises(RuleError, match="above pull-down width"):
        Bitcell(ax_width=700)


def test_pair_ports():
    pair = CrossCoupledPair()
    assert pair.netlist().ports == ("Q", "QB", "VDD", "VSS")
    assert {pin.name for pin in pair.layout().pins} == {"Q", "QB", "VDD", "VSS"}


def test_pair_alone_ties_its_bodies():
    pair = CrossCoupledPair()
    drawing = pair.layout()
    print(f"pair alone: {drawing.width} x {drawing.height} nm, core moved by ({pair.core_x}, {pair.core_y}) nm")
    supplies = {pin.name: pin for pin in drawing.pins if pin.name in ("VDD", "VSS")}
    assert {name: pin.layer for name, pin in supplies.items()} == {"VDD": tech.MET1, "VSS": tech.MET1}
    taps = sorted(drawing.boxes(tech.TAP), key=lambda box: box.y0)
    assert len(taps) == 2
    assert taps[0].y1 + RULES.diff_space <= pair.core_y + pair.n_bottom, "P+ tap below the nMOS row"
    assert taps[1].y0 >= pair.core_y + pair.p_top + RULES.diff_space, "N+ tap above the pMOS row"
    # The core's own n-well lies inside the pair's, which is as wide as the cell.
    well = max(drawing.boxes(tech.NWELL), key=lambda box: box.width)
    assert well.x0 == 0 and well.x1 == drawing.width
    assert well.y0 < taps[1].y0 and well.y1 >= taps[1].y1 + RULES.nwell_over_ntap
    p_row = [box for box in drawing.boxes(tech.DIFF) if box.y0 == pair.core_y + pair.p_bottom]
    assert p_row and all(box.x0 - well.x0 >= RULES.nwell_over_pdiff for box in p_row)
    assert all(well.x1 - box.x1 >= RULES.nwell_over_pdiff for box in p_row)


def test_bitcell_places_the_pair_core_without_its_taps():
    bitcell = Bitcell()
    core = bitcell.pair.core()
    shapes = set(bitcell.layout().shapes)
    moved = {type(shape)(shape.layer, shape.box.moved(bitcell.pair_x, bitcell.pair_y)) for shape in core.shapes}
    assert moved <= shapes
    assert len(bitcell.layout().boxes(tech.TAP)) == 2, "the bitcell's own P+ and N+ taps only"


def test_tap_strip_rails_follow_cell():
    bitcell = Bitcell().layout()
    strip = TapStrip.for_cell(bitcell)
    assert strip.width == bitcell.width
    rails = {pin.name: pin.box for pin in strip.layout().pins}
    for pin in bitcell.pins:
        if pin.name != "WL":
            assert rails[pin.name].x0 == pin.box.x0 and rails[pin.name].x1 == pin.box.x1


def test_tap_strip_limits():
    rails = (Rail("VDD", 500, "POWER"), Rail("VSS", 1000, "GROUND"))
    TapStrip(2000, rails)
    with pytest.raises(RuleError, match="no VSS rail"):
        TapStrip(2000, (Rail("VDD", 500),))
    with pytest.raises(RuleError, match="closer than 140 nm"):
        TapStrip(2000, (Rail("VDD", 500), Rail("VSS", 865)))
    TapStrip(2000, (Rail("VDD", 500), Rail("VSS", 870)))
    with pytest.raises(RuleError, match="leaves the strip"):
        TapStrip(2000, (Rail("VDD", 500), Rail("VSS", 1900)))


def test_device_test_cell():
    cell = DeviceTest()
    devices = cell.netlist().devices
    assert len(devices) == 5
    assert {(d.model, d.width, d.length) for d in devices} == {(tech.NFET, 840, 150), (tech.PFET, 550, 250)}
    assert {pin.name for pin in cell.layout().pins} == set(cell.ports)


def test_body_tap_limits():
    from wiscell.geometry import Box, Drawing
    from wiscell.primitives.tap import TAP_HEIGHT, body_tap
    print("body tap: width and height at their limits, then just past them")
    body_tap(Drawing("t"), "p", Box(0, 0, TAP_HEIGHT, 410), "VSS")
    with pytest.raises(RuleError, match=r"tap height 405 nm is below 410 nm \(licon.7\)"):
        body_tap(Drawing("t"), "p", Box(0, 0, TAP_HEIGHT, 405), "VSS")
    with pytest.raises(RuleError, match=r"tap width 285 nm is below 290 nm \(licon.5c\)"):
        body_tap(Drawing("t"), "n", Box(0, 0, TAP_HEIGHT - 5, 600), "VDD")
    with pytest.raises(RuleError, match="neither 'n' nor 'p'"):
        body_tap(Drawing("t"), "x", Box(0, 0, TAP_HEIGHT, 600), "VDD")


def test_tap_strip_width_limit():
    from wiscell.geometry import EDGE
    from wiscell.primitives.tap import TAP_HEIGHT
    rails = (Rail("VDD", 150, "POWER"), Rail("VSS", 450, "GROUND"))
    with pytest.raises(RuleError, match="tap strip width = 555 nm is below the minimum of 560 nm"):
        TapStrip(2 * EDGE + TAP_HEIGHT - 5, rails)


@pytest.mark.parametrize("pd_length, pu_length", [(150, 150), (180, 150), (155, 150), (150, 175)])
def test_pair_gate_lengths(pd_length, pu_length):
    print(f"pair with pull-down length {pd_length} and pull-up length {pu_length}")
    pair = CrossCoupledPair(pd_length=pd_length, pu_length=pu_length)
    drawing = pair.core()
    diffusion = drawing.boxes(tech.DIFF)
    n_row = max((box for box in diffusion if box.y0 == pair.n_bottom), key=lambda box: box.height)
    gates_on_n = [box for box in drawing.boxes(tech.POLY) if box.y0 < n_row.y0 < box.y1]
    assert sorted(box.width for box in gates_on_n) == [pd_length, pd_length]
