"""Column slice"""

import pytest

from wiscell import tech
from wiscell.primitives.column import Column, edge_kinds, strip_edge_kinds
from wiscell.units import RuleError


@pytest.fixture(scope="module")
def column():
    return Column(16, "wiscell_column16")


@pytest.fixture(scope="module")
def drawing(column):
    return column.layout()


def kinds(kind, mirror):
    return strip_edge_kinds(mirror) if kind == "strip" else edge_kinds(mirror)


@pytest.mark.parametrize("rows, strips", [(1, 2), (8, 2), (9, 3), (16, 3), (17, 4)])
def test_strip_count_and_row_order(rows, strips):
    print(f"{rows} rows take {strips} tap strips, at most 8 rows apart")
    plan = Column(rows, "column").plan()
    assert [kind for kind, _, _ in plan].count("strip") == strips
    assert plan[0][0] == plan[-1][0] == "strip"
    assert [row for kind, row, _ in plan if kind == "row"] == list(range(rows - 1, -1, -1))
    run = 0
    for kind, _, _ in plan:
        run = 0 if kind == "strip" else run + 1
        assert run <= 8


@pytest.mark.parametrize("rows", [1, 8, 16])
def test_wells_meet_and_row0_strip_shows_its_p_tap(rows):
    plan = Column(rows, "column").plan()
    for (kind, _, mirror), (next_kind, _, next_mirror) in zip(plan, plan[1:]):
        assert kinds(kind, mirror)[1] == kinds(next_kind, next_mirror)[0]
    kind, _, mirror = plan[-1]
    assert kinds(kind, mirror)[1] == "ptap"


@pytest.mark.parametrize("rows", [0, -1, True, 2.5])
def test_bad_row_count_fails(rows):
    with pytest.raises(RuleError, match="is not a positive whole number"):
        Column(rows, "column")


def test_pins(drawing):
    print(f"column {drawing.width} x {drawing.height} nm")
    by_name = {}
    for pin in drawing.pins:
        by_name.setdefault(pin.name, []).append(pin)
    for row in range(16):
        (wordline,) = by_name[f"WL{row}"]
        assert wordline.layer == tech.MET2 and (wordline.box.x0, wordline.box.x1) == (0, drawing.width)
    for name in ("PRE_B", "EQ_B", "DR_B", "WE"):
        layers = {(pin.layer, "".join(sorted(pin.edges))) for pin in by_name[name]}
        assert layers == {(tech.MET2, "EW"), (tech.MET3, "S")}
        spur = next(pin for pin in by_name[name] if pin.layer == tech.MET3)
        assert spur.box.y0 == 0
    for name in ("DIN", "DOUT"):
        assert [pin.box.y0 for pin in by_name[name]] == [0]
    for name in ("BL", "BLB", "VDD", "VSS"):
        edges = sorted("".join(sorted(pin.edges)) for pin in by_name[name])
        assert edges == ["N", "S"]
    assert set(by_name) == set(Column().ports)


def test_cell_labels_by_row(drawing):
    print("Q and QB of every row are labelled on li, on a li shape")
    labels = {label.text: label for label in drawing.labels}
    li = drawing.boxes(tech.LI)
    for row in range(16):
        for name in (f"Q{row}", f"QB{row}"):
            label = labels[name]
            assert label.layer == tech.LI_LABEL
            assert any(box.x0 <= label.x <= box.x1 and box.y0 <= label.y <= box.y1 for box in li)
    assert not {"Q", "QB", "WL"} & set(labels)


def test_rows_count_up_from_the_south(drawing):
    ys = [next(label.y for label in drawing.labels if label.text == f"Q{row}") for row in range(16)]
    assert ys == sorted(ys)


def test_netlist(column):
    netlist = column.netlist()
    text = netlist.text()
    assert netlist.ports[:16] == tuple(f"WL{row}" for row in range(16))
    assert netlist.ports[16:] == ("PRE_B", "EQ_B", "DR_B", "WE", "DIN", "DOUT", "BL", "BLB", "VDD", "VSS")
    assert text.count(" wiscell_bitcell\n") == 16
    for cell in ("wiscell_bitline_pullup", "wiscell_precharge", "wiscell_write_driver", "wiscell_sense_inverter"):
        assert text.count(f" {cell}\n") == 1
    assert " m=" not in text


def test_bit_line_jogs_are_balanced(column, drawing):
    print("BL and BLB move the same distance in the routing tile")
    periphery = column.periphery()
    x = column.offset(periphery)
    cell = column.bitcell.layout()
    top = {pin.name: pin.box.center[0] + x for pin in cell.pins if pin.layer == tech.MET1}
    bottom = {pin.name: pin.box.center[0] for pin in periphery.pins if pin.layer == tech.MET1 and "N" in pin.edges}
    assert bottom["BL"] - top["BL"] == top["BLB"] - bottom["BLB"] > 0
    assert drawing.width == periphery.width
