"""Layout plot and its column pitch"""

import importlib.util

import klayout.db as db
import pytest

from wiscell.primitives.column import Array
from wiscell.views import gds


@pytest.fixture(scope="module")
def plot_layout(root):
    spec = importlib.util.spec_from_file_location("plot_layout", root / "doc/figures/plot_layout.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def pinned(tmp_path, pins: list, name: str = "cell.gds"):
    """A GDS with met1 pins and labels at (text, x) and one li box, read back."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("cell")
    cell.shapes(layout.layer(67, 20)).insert(db.Box(0, 0, 10000, 1000))
    for text, x in pins:
        cell.shapes(layout.layer(68, 16)).insert(db.Box(x - 100, 0, x + 100, 500))
        cell.shapes(layout.layer(68, 5)).insert(db.Text(text, db.Trans(x, 250)))
    path = tmp_path / name
    layout.write(str(path))
    read = db.Layout()
    read.read(str(path))
    return read, read.top_cell()


def test_array_columns_at_the_pitch(plot_layout, tmp_path, capsys):
    print("the x of each BL pin of the generated array, one bitcell pitch apart")
    path = tmp_path / "array.gds"
    gds.write(Array(8, 8, "wiscell_array8x8").layout(), path)
    plot_layout.plot(path, tmp_path / "array.svg")
    out = capsys.readouterr().out
    assert "column pitch: 2.660 to 2.660 um" in out
    layout = db.Layout()
    layout.read(str(path))
    names = [name for name, _ in plot_layout.bit_lines(layout, layout.top_cell())]
    assert names == [f"BL{column}" for column in range(8)]


@pytest.mark.parametrize("pins", [[("BL0", 1000), ("BL1", 3660), ("BL2", 6000)], [("BL1", 3660), ("BL0", 1000), ("BL2", 6000)]])
def test_unequal_spacing_in_both_orders(plot_layout, tmp_path, capsys, pins):
    layout, cell = pinned(tmp_path, pins)
    found = plot_layout.bit_lines(layout, cell)
    assert [name for name, _ in found] == ["BL0", "BL1", "BL2"]
    assert [round(x, 3) for _, x in found] == [1.0, 3.66, 6.0]


def test_label_off_its_pin_is_not_a_pin(plot_layout, tmp_path):
    layout, cell = pinned(tmp_path, [("BL0", 1000)])
    cell.shapes(layout.layer(68, 5)).insert(db.Text("BL1", db.Trans(8000, 250)))
    assert [name for name, _ in plot_layout.bit_lines(layout, cell)] == ["BL0"]


@pytest.mark.parametrize("pins, message", [([], "no met1 pin or label layer"), ([("BL0", 1000), ("BL0", 4000)], "stands at 2 places"),
                                           ([("WL0", 1000)], "no bit-line pin")])
def test_bad_pins_fail(plot_layout, tmp_path, pins, message):
    layout, cell = pinned(tmp_path, pins)
    with pytest.raises(SystemExit, match=message):
        plot_layout.bit_lines(layout, cell)


def test_missing_gds_fails(plot_layout, tmp_path):
    with pytest.raises(SystemExit, match="no such GDS file"):
        plot_layout.plot(tmp_path / "none.gds", tmp_path / "none.svg")


def test_garbled_gds_fails(plot_layout, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n" * 10)
    with pytest.raises(SystemExit, match="not a readable GDS file"):
        plot_layout.plot(garbled, tmp_path / "garbled.svg")
