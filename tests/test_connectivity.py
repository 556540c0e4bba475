"""Tap strip connectivity, standing in for LVS of a cell with no device"""

import pytest

from wiscell import tech
from wiscell.cells import catalogue
from wiscell.measure.connectivity import ConnectivityError, check_tap_strip, extract
from wiscell.views import gds

RAILS = ["BL", "BLB", "VDD", "VSS"]


@pytest.fixture
def strip():
    cell = next(cell for cell in catalogue() if cell.name == "wiscell_tap")
    return cell.layout()


def written(drawing, tmp_path):
    path = tmp_path / f"{drawing.name}.gds"
    gds.write(drawing, path)
    return path


def test_tap_strip_is_wired(strip, tmp_path):
    print("extracting the tap strip as drawn")
    assert check_tap_strip(written(strip, tmp_path), "wiscell_tap", RAILS) == []


def test_bitcell_wells_are_tied(tmp_path):
    cell = next(cell for cell in catalogue() if cell.name == "wiscell_bitcell")
    path = written(cell.layout(), tmp_path)
    assert check_tap_strip(path, "wiscell_bitcell", RAILS + ["WL"]) == []
    nets = extract(path, "wiscell_bitcell")
    assert len({nets.pins[name] for name in ("Q", "QB", "BL", "BLB", "VDD", "VSS", "WL")}) == 7


def test_rail_short_is_found(strip, tmp_path):
    vdd = next(pin.box for pin in strip.pins if pin.name == "VDD")
    vss = next(pin.box for pin in strip.pins if pin.name == "VSS")
    west, east = sorted((vdd, vss), key=lambda box: box.x0)
    strip.rect(tech.MET1, west.x1 - 5, 0, east.x0 + 5, 200)
    assert check_tap_strip(written(strip, tmp_path), "wiscell_tap", RAILS) == ["VDD and VSS are one net"]


def test_untied_well_is_found(strip, tmp_path):
    ntap = strip.boxes(tech.TAP)[0]
    strip.shapes = [shape for shape in strip.shapes if not (shape.layer == tech.TAP and shape.box == ntap)]
    faults = check_tap_strip(written(strip, tmp_path), "wiscell_tap", RAILS)
    assert "no N+ tap" in faults and "n-well piece 0 is not tied to VDD" in faults


def test_missing_label_is_found(strip, tmp_path):
    strip.pins = [pin for pin in strip.pins if pin.name != "BLB"]
    assert check_tap_strip(written(strip, tmp_path), "wiscell_tap", RAILS) == ["no label BLB on metal"]


def test_missing_and_garbled_files_fail(tmp_path, strip):
    with pytest.raises(ConnectivityError, match="no such GDS file"):
        extract(tmp_path / "none.gds", "wiscell_tap")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(ConnectivityError, match="not a readable GDS file"):
        extract(garbled, "wiscell_tap")
    with pytest.raises(ConnectivityError, match="no cell nocell"):
        extract(written(strip, tmp_path), "nocell")


def test_l_shaped_well_is_probed_inside(strip, tmp_path):
    print("an L-shaped n-well whose box centre lies outside it")
    strip.shapes = [shape for shape in strip.shapes if shape.layer != tech.NWELL]
    strip.rect(tech.NWELL, 0, 0, strip.width, 840)
    strip.rect(tech.NWELL, 0, 840, 900, 3000)
    assert check_tap_strip(written(strip, tmp_path), "wiscell_tap", RAILS) == []


def test_second_untied_well_is_found(strip, tmp_path):
    print("a second n-well with no tap, east of the strip")
    strip.rect(tech.NWELL, strip.width + 2000, 0, strip.width + 3000, 1000)
    assert check_tap_strip(written(strip, tmp_path), "wiscell_tap", RAILS) == ["n-well piece 1 is not tied to VDD"]


def test_untied_p_tap_is_found(strip, tmp_path):
    print("the P+ tap's licon left out, so the tap floats")
    ptap = max(strip.boxes(tech.TAP), key=lambda box: box.y0)
    strip.shapes = [shape for shape in strip.shapes
                    if not (shape.layer == tech.LICON and ptap.y0 <= shape.box.y0 < ptap.y1)]
    assert check_tap_strip(written(strip, tmp_path), "wiscell_tap", RAILS) == ["P+ tap piece 0 is not tied to VSS"]


def test_missing_supply_rail_is_found(strip, tmp_path):
    assert check_tap_strip(written(strip, tmp_path), "wiscell_tap", ["BL", "BLB", "VDD"]) == ["no VSS rail to tie the taps to"]
