"""SPICE, GDS and LEF writers"""

import klayout.db as db
import pytest

from wiscell import tech
from wiscell.primitives.bitcell import Bitcell
from wiscell.units import RuleError
from wiscell.views import gds, lef, spice
from wiscell.views.spice import Mosfet, Subcircuit


def test_spice_text():
    text = Bitcell().netlist().text()
    lines = text.splitlines()
    assert lines[1] == ".subckt wiscell_bitcell BL BLB WL VDD VSS"
    assert "XAX1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.18" in lines
    assert lines[-1] == ".ends wiscell_bitcell"
    assert " m=" not in text


def test_spice_repeated_names():
    device = Mosfet("M1", "D", "G", "S", "B", tech.NFET, 420, 150)
    with pytest.raises(RuleError, match="device names repeat"):
        Subcircuit("x", ("D",), (device, device))
    with pytest.raises(RuleError, match="port names repeat"):
        Subcircuit("x", ("D", "D"), ())


def test_gds_round_trip(tmp_path):
    drawing = Bitcell().layout()
    path = tmp_path / "cell.gds"
    gds.write(drawing, path)
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("wiscell_bitcell")
    assert cell is not None
    diff = layout.layer(tech.DIFF.gds, tech.DIFF.datatype)
    assert cell.shapes(diff).size() == len(drawing.boxes(tech.DIFF))
    pin_layer = layout.layer(tech.MET1_PIN.gds, tech.MET1_PIN.datatype)
    assert cell.shapes(pin_layer).size() == 4
    texts = {shape.text.string for shape in cell.shapes(layout.layer(68, 5)).each() if shape.is_text()}
    assert texts == {"BL", "BLB", "VDD", "VSS"}
    bounds = cell.bbox()
    assert (bounds.width(), bounds.height()) == (drawing.width, drawing.height)


def test_lef_text():
    drawing = Bitcell().layout()
    text = lef.text(drawing)
    assert "SIZE 2.66 BY 3.925 ;" in text
    for name in ("BL", "BLB", "WL", "VDD", "VSS"):
        assert f"  PIN {name}\n" in text
    assert "USE POWER ;" in text and "USE GROUND ;" in text
    assert "    LAYER li1 ;" in text.split("  OBS")[1]
    assert text.rstrip().endswith("END LIBRARY")


def test_lef_needs_outline():
    drawing = Bitcell().layout()
    drawing.width = 0
    with pytest.raises(RuleError, match="cell width = 0 nm is below the minimum of 5 nm"):
        lef.text(drawing)


def test_spice_write(tmp_path):
    path = tmp_path / "cell.spice"
    spice.write(Bitcell().netlist(), path)
    assert path.read_text().startswith("* wiscell_bitcell, written by python -m wiscell build")
