"""Periphery cells of the column"""

import pytest

from wiscell import tech
from wiscell.primitives.guard_ring import enclose
from wiscell.primitives.periphery import (CORE_WIDTH, NWELL_EDGE, RAILS, PrechargeCore, PullupCore,
                                          SenseInverterCore, WriteDriverCore, bitline_pullup, precharge,
                                          sense_inverter, write_driver)
from wiscell.tiler import Tile, stack

CORES = [PullupCore(), PrechargeCore(), WriteDriverCore(), SenseInverterCore()]


def sizes(cell) -> list:
    return sorted((d.model[14:18], d.width, d.length) for d in cell.netlist().devices)


def nets(cell) -> set:
    return {(d.model[14:18], d.gate, frozenset((d.drain, d.source))) for d in cell.netlist().devices}


def test_sizes():
    print("device sizes of the four cells, W per finger and L in nm")
    assert sizes(precharge()) == sorted([("nfet", 420, 150)] + [("nfet", 500, 250)] * 4 + [("pfet", 1000, 150)] * 7)
    assert sizes(write_driver()) == sorted([("nfet", 420, 150)] * 2 + [("nfet", 1000, 150)] * 8
                                           + [("pfet", 840, 150)] * 6)
    assert sizes(bitline_pullup()) == [("pfet", 420, 150), ("pfet", 420, 150), ("pfet", 840, 150)]


def test_sense_inverter_netlist():
    cell = sense_inverter()
    assert cell.netlist().ports == ("BLB", "DOUT", "VDD", "VSS", "BL", "DIN")
    print("the inverter on BLB, and its dummy load on BL")
    assert sizes(cell) == [("nfet", 1000, 150)] * 4 + [("pfet", 420, 150)] * 2
    assert nets(cell) == {("nfet", "BLB", frozenset({"VSS", "DOUT"})), ("pfet", "BLB", frozenset({"VDD", "DOUT"})),
                          ("nfet", "BL", frozenset({"VSS"})), ("pfet", "BL", frozenset({"VDD"}))}


def test_write_driver_netlist():
    print("both clocked inverters, and the inverters that make DINB and WEB")
    found = nets(write_driver())
    assert len(write_driver().netlist().devices) == 16
    assert ("pfet", "DIN", frozenset({"VDD", "DINB"})) in found
    assert ("nfet", "WE", frozenset({"VSS", "WEB"})) in found
    assert ("pfet", "WEB", frozenset({"AP", "BL"})) in found
    assert ("nfet", "WE", frozenset({"AN", "BL"})) in found
    assert ("nfet", "DINB", frozenset({"VSS", "AN"})) in found
    assert ("pfet", "DIN", frozenset({"VDD", "BP"})) in found
    assert ("nfet", "WE", frozenset({"BN", "BLB"})) in found
    assert ("nfet", "WE", frozenset({"AM", "BL"})) in found and ("nfet", "DINB", frozenset({"VSS", "AM"})) in found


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
    print(f"{core.name}: rails, width and n-well of the shared frame")
    drawing = core.layout()
    assert drawing.width == CORE_WIDTH
    rails = {pin.name: pin.box.center[0] for pin in drawing.pins if pin.layer == tech.MET1}
    assert rails == RAILS
    wells = drawing.boxes(tech.NWELL)
    assert [(box.x0, box.x1, box.y0, box.y1) for box in wells] == [(0, NWELL_EDGE, 0, drawing.height)]


def test_cores_stack_in_one_ring():
    print("the four cores stack through the tiler and take one pair of rings")
    column = stack("periphery", [Tile(core.layout()) for core in CORES])
    ringed = enclose(column, "periphery")
    names = {pin.name for pin in ringed.pins}
    assert names == {"BL", "BLB", "VDD", "VSS", "DR_B", "PRE_B", "EQ_B", "WE", "DIN", "DOUT"}
    print(f"ringed periphery {ringed.width} x {ringed.height} nm")
