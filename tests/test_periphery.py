"""Periphery cells at the bitcell pitch"""

from collections import Counter

import pytest

from wiscell import tech
from wiscell.primitives.bitcell import Bitcell
from wiscell.primitives.periphery import (PITCH, RAILS, BitlinePullup, Precharge, SenseInverter, WriteDriver,
                                          bitline_pullup, precharge, sense_inverter, write_driver)
from wiscell.tiler import Tile, stack

CORES = [BitlinePullup(), Precharge(), WriteDriver(), SenseInverter()]


def sizes(cell) -> list:
    return sorted((d.model[14:18], d.width, d.length) for d in cell.netlist().devices)


def nets(cell) -> set:
    return {(d.model[14:18], d.gate, frozenset((d.drain, d.source))) for d in cell.netlist().devices}


def total_width(cell) -> Counter:
    """Total gate width of each device kind, gate net and length: the size that folding into fingers keeps."""
    found = Counter()
    for d in cell.netlist().devices:
        found[(d.model[14:18], d.gate, d.length)] += d.width
    return found


def test_sizes():
    print("device sizes of the four cells, W per finger and L in nm")
    assert sizes(precharge()) == sorted([("nfet", 420, 150)] + [("nfet", 500, 250)] * 4 + [("pfet", 1000, 150)] * 7)
    assert sizes(bitline_pullup()) == [("pfet", 420, 150), ("pfet", 420, 150), ("pfet", 840, 150)]
    assert sizes(sense_inverter()) == [("nfet", 1000, 150)] * 4 + [("pfet", 420, 150)] * 2


def test_write_driver_widths():
    print("the write driver's fingers add up to 2 x 1.0 um of nMOS for BL, 4 x 0.57 um for BLB, and 0.84 um of pMOS each")
    assert total_width(write_driver()) == Counter({
        ("nfet", "DIN", 150): 420 + 4 * 570, ("nfet", "DINB", 150): 2 * 1000,
        ("nfet", "WE", 150): 420 + 2 * 1000 + 4 * 570,
        ("pfet", "DIN", 150): 840 + 2 * 420, ("pfet", "DINB", 150): 840,
        ("pfet", "WE", 150): 840, ("pfet", "WEB", 150): 840 + 2 * 420})


def test_sense_inverter_netlist():
    cell = sense_inverter()
    assert cell.netlist().ports == ("BLB", "DOUT", "VDD", "VSS", "BL", "DIN")
    print("the inverter on BLB, and its dummy load on BL")
    assert nets(cell) == {("nfet", "BLB", frozenset({"VSS", "DOUT"})), ("pfet", "BLB", frozenset({"VDD", "DOUT"})),
                          ("nfet", "BL", frozenset({"VSS"})), ("pfet", "BL", frozenset({"VDD"}))}


def test_write_driver_netlist():
    print("both clocked inverters, and the inverters that make DINB and WEB")
    found = {(kind, gate, frozenset(name.rstrip("0123456789") for name in ends)) for kind, gate, ends in nets(write_driver())}
    assert found == {
        ("pfet", "DIN", frozenset({"VDD", "DINB"})), ("nfet", "DIN", frozenset({"VSS", "DINB"})),
        ("pfet", "WE", frozenset({"VDD", "WEB"})), ("nfet", "WE", frozenset({"VSS", "WEB"})),
        ("pfet", "DINB", frozenset({"VDD", "AP"})), ("pfet", "WEB", frozenset({"AP", "BL"})),
        ("nfet", "DINB", frozenset({"VSS", "AN"})), ("nfet", "WE", frozenset({"AN", "BL"})),
        ("pfet", "DIN", frozenset({"VDD", "BP"})), ("pfet", "WEB", frozenset({"BP", "BLB"})),
        ("nfet", "DIN", frozenset({"VSS", "BN"})), ("nfet", "WE", frozenset({"BN", "BLB"}))}


def test_precharge_netlist():
    found = nets(precharge())
    assert ("pfet", "PRE_B", frozenset({"VDD", "BL"})) in found
    assert ("pfet", "PRE_B", frozenset({"VDD", "BLB"})) in found
    assert ("pfet", "EQ_B", frozenset({"BL", "BLB"})) in found
    assert ("nfet", "EQ", frozenset({"BL", "BLB"})) in found
    assert ("nfet", "EQ_B", frozenset({"VSS", "EQ"})) in found


def test_pullup_netlist():
    assert nets(bitline_pullup()) == {("pfet", "DR_B", frozenset({"VDD", "X"})),
                                      ("pfet", "BLB", frozenset({"X", "BL"})),
                                      ("pfet", "BL", frozenset({"X", "BLB"}))}


@pytest.mark.parametrize("core", CORES, ids=lambda core: core.name)
def test_core_frame(core):
    drawing = core.layout()
    print(f"{core.name}: {drawing.width} x {drawing.height} nm, rails at the bitcell's, wells across the pitch")
    assert drawing.width == PITCH == Bitcell().width
    rails = {pin.name: pin.box.center[0] for pin in drawing.pins if pin.layer == tech.MET1}
    cell = {pin.name: pin.box.center[0] for pin in Bitcell().layout().pins if pin.layer == tech.MET1}
    assert rails == RAILS == cell
    for well in drawing.boxes(tech.NWELL):
        assert (well.x0, well.x1) == (0, PITCH)
    diffusions = drawing.boxes(tech.DIFF)
    assert max(box.width for box in diffusions) <= 1800
    assert all(box.height > box.width or box.width <= 1000 for box in diffusions)


@pytest.mark.parametrize("core", CORES, ids=lambda core: core.name)
def test_core_taps_its_own_wells(core):
    print(f"{core.name}: a contacted N+ row in its n-well, and a contacted P+ row if it holds nMOS")
    drawing = core.layout()
    licons = drawing.boxes(tech.LICON)
    taps = drawing.boxes(tech.TAP)
    wells = drawing.boxes(tech.NWELL)

    def contacted(box):
        return any(box.x0 <= l.x0 and l.x1 <= box.x1 and box.y0 <= l.y0 and l.y1 <= box.y1 for l in licons)

    def in_well(box):
        return any(w.y0 <= box.y0 and box.y1 <= w.y1 for w in wells)

    assert any(contacted(box) and in_well(box) for box in taps)
    has_n = any(d.model.endswith("nfet_01v8") for d in core.netlist().devices)
    assert any(contacted(box) and not in_well(box) for box in taps) == has_n


def test_cores_stack_at_the_pitch():
    print("the four cores stack through the tiler, wells and rails meeting at every edge")
    column = stack("periphery", [Tile(core.layout()) for core in CORES])
    assert column.width == PITCH
    names = {pin.name for pin in column.pins}
    assert names == {"BL", "BLB", "VDD", "VSS", "DR_B", "PRE_B", "EQ_B", "WE", "DIN", "DOUT"}
    print(f"periphery of one column {column.width} x {column.height} nm")
