"""Column slice and array from one generator"""

import pytest

from wiscell import tech
from wiscell.primitives.column import Array, edge_kinds, strip_edge_kinds
from wiscell.primitives.periphery import PITCH
from wiscell.units import RuleError


@pytest.fixture(scope="module")
def column():
    return Array(16, 1, "wiscell_column16")


@pytest.fixture(scope="module")
def array():
    return Array(8, 8, "wiscell_array8x8")


@pytest.fixture(scope="module")
def drawing(column):
    return column.layout()


@pytest.fixture(scope="module")
def array_drawing(array):
    return array.layout()


def kinds(kind, mirror):
    return strip_edge_kinds(mirror) if kind == "strip" else edge_kinds(mirror)


def pins_by_name(drawing) -> dict:
    found = {}
    for pin in drawing.pins:
        found.setdefault(pin.name, []).append(pin)
    return found


@pytest.mark.parametrize("rows, strips", [(1, 2), (8, 2), (9, 3), (16, 3), (17, 4)])
def test_strip_count_and_row_order(rows, strips):
    print(f"{rows} rows take {strips} tap strips, at most 8 rows apart")
    plan = Array(rows, 1, "column").plan()
    assert [kind for kind, _, _ in plan].count("strip") == strips
    assert plan[0][0] == plan[-1][0] == "strip"
    assert [row for kind, row, _ in plan if kind == "row"] == list(range(rows - 1, -1, -1))
    run = 0
    for kind, _, _ in plan:
        run = 0 if kind == "strip" else run + 1
        assert run <= 8


@pytest.mark.parametrize("rows", [1, 8, 16])
def test_wells_meet_and_row0_strip_shows_its_p_tap(rows):
    plan = Array(rows, 1, "column").plan()
    for (kind, _, mirror), (next_kind, _, next_mirror) in zip(plan, plan[1:]):
        assert kinds(kind, mirror)[1] == kinds(next_kind, next_mirror)[0]
    kind, _, mirror = plan[-1]
    assert kinds(kind, mirror)[1] == "ptap"


@pytest.mark.parametrize("rows, columns", [(0, 1), (-1, 1), (True, 1), (2.5, 1), (8, 0), (8, False), (8, "8")])
def test_bad_counts_fail(rows, columns):
    with pytest.raises(RuleError, match="(row|column) count = .* (is not a whole number|is below the minimum of 1)"):
        Array(rows, columns, "column")


def test_slice_pins(drawing, column):
    print(f"slice {drawing.width} x {drawing.height} nm")
    by_name = pins_by_name(drawing)
    assert set(by_name) == set(column.ports)
    for row in range(16):
        edges = sorted("".join(sorted(pin.edges)) for pin in by_name[f"WL{row}"])
        assert edges == ["E", "W"] and {pin.layer for pin in by_name[f"WL{row}"]} == {tech.MET2}
    for name in ("PRE_B", "EQ_B", "DR_B", "WE"):
        (strap,) = by_name[name]
        assert strap.layer == tech.MET2 and (strap.box.x0, strap.box.x1) == (0, drawing.width)
    for name in ("DIN", "DOUT"):
        (pin,) = by_name[name]
        assert pin.layer == tech.MET3 and pin.box.y0 == 0
    for name in ("BL", "BLB", "VDD", "VSS"):
        edges = sorted("".join(sorted(pin.edges)) for pin in by_name[name])
        assert edges == ["N", "S"]


def test_array_pins(array_drawing, array):
    by_name = pins_by_name(array_drawing)
    assert set(by_name) == set(array.ports)
    assert array.ports[:8] == tuple(f"WL{row}" for row in range(8))
    for column in range(8):
        for name in (f"DIN{column}", f"DOUT{column}"):
            (pin,) = by_name[name]
            assert pin.layer == tech.MET3 and pin.box.y0 == 0
        for name in (f"BL{column}", f"BLB{column}"):
            assert sorted("".join(sorted(pin.edges)) for pin in by_name[name]) == ["N", "S"]


def test_columns_at_the_bitcell_pitch(array_drawing, drawing):
    print("BL pins of the array sit one bitcell pitch apart, and the widths keep their limits")
    xs = [next(pin.box.center[0] for pin in pins_by_name(array_drawing)[f"BL{column}"]) for column in range(8)]
    assert [b - a for a, b in zip(xs, xs[1:])] == [PITCH] * 7 == [2660] * 7
    assert drawing.width <= 6000
    assert array_drawing.width <= 25000
    assert array_drawing.width - drawing.width == 7 * PITCH


def test_cell_labels_by_row(drawing):
    print("Q and QB of every row are labelled on li, on a li shape, by their flattened schematic names XR15_Q")
    labels = {label.text: label for label in drawing.labels}
    li = drawing.boxes(tech.LI)
    for row in range(16):
        for name in (f"XR{row}_Q", f"XR{row}_QB"):
            label = labels[name]
            assert label.layer == tech.LI_LABEL
            assert any(box.x0 <= label.x <= box.x1 and box.y0 <= label.y <= box.y1 for box in li)
    assert not {"Q", "QB", "WL"} & set(labels)


def test_array_labels_by_row_and_column(array_drawing):
    print("XR3_5_Q and XR3_5_QB name row 3, column 5, each once, rows counting up from the south and columns from the west")
    texts = [label.text for label in array_drawing.labels]
    names = [f"XR{row}_{column}_{base}" for base in ("Q", "QB") for row in range(8) for column in range(8)]
    assert sorted(texts) == sorted(names)
    at = {label.text: (label.x, label.y) for label in array_drawing.labels}
    assert at["XR3_5_Q"][0] - at["XR3_4_Q"][0] == PITCH and at["XR4_5_Q"][1] > at["XR3_5_Q"][1]
    assert all(label.layer == tech.LI_LABEL for label in array_drawing.labels)


def test_rows_count_up_from_the_south(drawing):
    ys = [next(label.y for label in drawing.labels if label.text == f"XR{row}_Q") for row in range(16)]
    assert ys == sorted(ys)


def test_slice_netlist(column):
    netlist = column.netlist()
    text = netlist.text()
    assert netlist.ports[:16] == tuple(f"WL{row}" for row in range(16))
    assert netlist.ports[16:] == ("PRE_B", "EQ_B", "DR_B", "WE", "DIN", "DOUT", "BL", "BLB", "VDD", "VSS")
    assert text.count(" wiscell_bitcell\n") == 16
    assert "XR15 BL BLB WL15 VDD VSS wiscell_bitcell" in text
    for cell in ("wiscell_bitline_pullup", "wiscell_precharge", "wiscell_write_driver", "wiscell_sense_inverter"):
        assert text.count(f" {cell}\n") == 1
    assert " m=" not in text


def test_array_netlist(array):
    netlist = array.netlist()
    text = netlist.text()
    assert text.count(" wiscell_bitcell\n") == 64
    for cell in ("wiscell_bitline_pullup", "wiscell_precharge", "wiscell_write_driver", "wiscell_sense_inverter"):
        assert text.count(f" {cell}\n") == 8
    assert "XR3_5 BL5 BLB5 WL3 VDD VSS wiscell_bitcell" in text
    assert "XSI_5 BLB5 DOUT5 VDD VSS BL5 DIN5 wiscell_sense_inverter" in text
    assert " m=" not in text
