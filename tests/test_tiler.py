"""Column tiler"""

import pytest

from wiscell import tech
from wiscell.geometry import Box, Drawing
from wiscell.primitives.bitcell import Bitcell
from wiscell.primitives.tap import TapStrip
from wiscell.tiler import Tile, TilingError, stack


# Synthetic cells

def column_cell(name: str, width: int = 1000, height: int = 1000, pins: tuple = (), wells: tuple = ()) -> Drawing:
    """A cell with the given (name, layer, x0, x1, edges) pins running north to south and n-well boxes."""
    drawing = Drawing(name, width, height)
    for pin_name, layer, x0, x1, edges in pins:
        drawing.pin(pin_name, layer, Box(x0, 0, x1, height), edges=edges)
    for box in wells:
        drawing.rect(tech.NWELL, *box)
    drawing.rect(tech.BOUNDARY, 0, 0, width, height)
    return drawing


def array_cell(name: str = "cell_a") -> Drawing:
    """A 1000 x 1000 cell with n-well at its north edge, two rails, a word line and a label."""
    drawing = column_cell(name, pins=(("BL", tech.MET1, 100, 240, "NS"), ("VDD", tech.MET1, 500, 640, "NS")),
                          wells=((100, 600, 500, 1000), (500, 700, 900, 1000)))
    drawing.pin("WL", tech.MET2, drawing.rect(tech.MET2, 0, 200, 1000, 340), edges="EW")
    drawing.label(tech.LI, "Q", 300, 400)
    return drawing


def narrow_cell() -> Drawing:
    """An 800 x 800 cell whose rails line up with array_cell's when placed 100 nm east."""
    drawing = column_cell("cell_b", 800, 800, pins=(("BL", tech.MET1, 0, 140, "NS"), ("VDD", tech.MET1, 400, 540, "NS")),
                          wells=((0, 500, 800, 800),))
    drawing.pin("WL", tech.MET2, drawing.rect(tech.MET2, 0, 100, 800, 240), edges="EW")
    return drawing


def pair_error(upper: Drawing, lower: Drawing, lower_x: int = 0) -> TilingError:
    with pytest.raises(TilingError) as caught:
        stack("pair", [Tile(upper), Tile(lower, x=lower_x)])
    print(caught.value)
    return caught.value


BL = ("BL", tech.MET1, 100, 240, "NS")


# Good stack

def test_good_stack():
    print("cell_a, cell_a mirrored, cell_b 100 nm east")
    tiles = [
        Tile(array_cell(), rename={"WL": "WL[0]", "Q": "Q0"}),
        Tile(array_cell(), mirror=True, rename=(("WL", "WL[1]"), ("Q", "Q1"))),
        Tile(narrow_cell(), x=100),
    ]
    drawing = stack("column", tiles)
    assert (drawing.name, drawing.width, drawing.height) == ("column", 1000, 2800)
    assert drawing.boxes(tech.BOUNDARY) == [Box(0, 0, 1000, 2800)]

    # Outer pins only, with the edges that they keep on the outline
    pins = {(pin.name, pin.box.y0, pin.box.y1): pin for pin in drawing.pins}
    assert set(pins) == {("BL", 1800, 2800), ("VDD", 1800, 2800), ("WL[0]", 2000, 2140),
                         ("WL[1]", 1460, 1600), ("BL", 0, 800), ("VDD", 0, 800)}
    assert pins[("BL", 1800, 2800)].edges == frozenset("N")
    assert pins[("BL", 0, 800)].edges == frozenset("S")
    assert pins[("BL", 0, 800)].box == Box(100, 0, 240, 800)
    assert pins[("WL[1]", 1460, 1600)].edges == frozenset("EW")

    # Inner pin shapes stay, and cell_b's word line is no outer pin
    assert Box(100, 800, 240, 1800) in drawing.boxes(tech.MET1)
    assert Box(100, 100, 900, 240) in drawing.boxes(tech.MET2)
    labels = {(label.text, label.x, label.y) for label in drawing.labels}
    assert labels == {("Q0", 300, 2200), ("Q1", 300, 1400)}


def test_mirror_swaps_claimed_edges():
    print("a pin that reaches only the north edge, alone and mirrored")
    cell = Drawing("stub", 1000, 1000)
    cell.pin("BL", tech.MET1, Box(100, 600, 240, 1000), edges="N")
    drawing = stack("one", [Tile(cell)])
    assert [(pin.box, pin.edges) for pin in drawing.pins] == [(Box(100, 600, 240, 1000), frozenset("N"))]
    drawing = stack("one", [Tile(cell, mirror=True)])
    assert [(pin.box, pin.edges) for pin in drawing.pins] == [(Box(100, 0, 240, 400), frozenset("S"))]
    assert cell.pins[0].edges == frozenset("N")

    print("a pin that reaches only the south edge but claims the north, then mirrored")
    cell = Drawing("wrong", 1000, 1000)
    cell.pin("BL", tech.MET1, Box(100, 0, 240, 400), edges="N")
    with pytest.raises(TilingError, match="claims the north edge but does not touch it"):
        stack("one", [Tile(cell)])
    with pytest.raises(TilingError, match="claims the south edge but does not touch it"):
        stack("one", [Tile(cell, mirror=True)])


def test_single_tile_keeps_outline_pins():
    drawing = stack("one", [Tile(array_cell())])
    assert {(pin.name, pin.edges) for pin in drawing.pins} == {
        ("BL", frozenset("NS")), ("VDD", frozenset("NS")), ("WL", frozenset("EW"))}


# Pin mismatches

@pytest.mark.parametrize("kind, other", [
    ("name", ("BLB", tech.MET1, 100, 240, "NS")),
    ("layer", ("BL", tech.MET2, 100, 240, "NS")),
    ("width", ("BL", tech.MET1, 90, 250, "NS")),
    ("position", ("BL", tech.MET1, 105, 245, "NS")),
])
@pytest.mark.parametrize("order", ["above", "below"])
def test_pin_mismatch_kinds(kind, other, order):
    print(f"{kind} mismatch with the odd pin {order}")
    good, odd = column_cell("good", pins=(BL,)), column_cell("odd", pins=(other,))
    upper, lower = (odd, good) if order == "above" else (good, odd)
    error = pair_error(upper, lower)
    assert len(error.problems) == 1
    assert f"({kind})" in str(error)
    assert str(error).startswith(f"tiler: south edge of {upper.name} (tile 1) against north edge of {lower.name} (tile 2): pin ")


def test_pin_missing_above_and_below():
    print("a pin with nothing across the edge, from each side")
    error = pair_error(column_cell("upper", pins=(BL,)), column_cell("lower"))
    assert str(error) == ("tiler: south edge of upper (tile 1) against north edge of lower (tile 2): "
                          "pin BL on met1 at x 100..240 of tile 1 has no counterpart (missing)")
    error = pair_error(column_cell("upper"), column_cell("lower", pins=(BL,)))
    assert "pin BL on met1 at x 100..240 of tile 2 has no counterpart (missing)" in str(error)


def test_pin_other_width_and_centre_is_missing_twice():
    print("same name and layer, another width and another centre")
    error = pair_error(column_cell("upper", pins=(BL,)), column_cell("lower", pins=(("BL", tech.MET1, 100, 250, "NS"),)))
    assert len(error.problems) == 2
    assert all(problem.endswith("(missing)") for problem in error.problems)


def test_pin_five_nm_off_by_offset():
    print("the same cell 5 nm east below itself")
    cell = column_cell("cell", width=1000, pins=(BL,))
    error = pair_error(cell, cell, lower_x=5)
    assert "pin BL on met1 at x 100..240 of tile 1 meets pin BL on met1 at x 105..245 of tile 2 (position)" in str(error)


def test_every_problem_is_reported():
    upper = column_cell("upper", pins=(BL, ("VDD", tech.MET1, 500, 640, "NS")), wells=((0, 0, 1000, 400),))
    lower = column_cell("lower", pins=(("BL", tech.MET2, 100, 240, "NS"),))
    error = pair_error(upper, lower)
    kinds = sorted(problem.rsplit(" ", 1)[-1] for problem in error.problems)
    assert kinds == ["(layer)", "(missing)", "below"]


# N-well

@pytest.mark.parametrize("order", ["above", "below"])
def test_nwell_differs(order):
    print(f"n-well 5 nm wider {order}")
    wide, narrow = (0, 505), (0, 500)
    upper_span, lower_span = (wide, narrow) if order == "above" else (narrow, wide)
    upper = column_cell("upper", wells=((upper_span[0], 0, upper_span[1], 400),))
    lower = column_cell("lower", wells=((lower_span[0], 600, lower_span[1], 1000),))
    error = pair_error(upper, lower)
    assert str(error) == (f"tiler: south edge of upper (tile 1) against north edge of lower (tile 2): "
                          f"n-well at x [0..{upper_span[1]}] above differs from n-well at x [0..{lower_span[1]}] below")


def test_nwell_on_one_side_only():
    error = pair_error(column_cell("upper"), column_cell("lower", wells=((0, 600, 1000, 1000),)))
    assert "n-well at x [] above differs from n-well at x [0..1000] below" in str(error)


def test_nwell_merges_abutting_boxes():
    print("two abutting n-well boxes above against one box below")
    upper = column_cell("upper", wells=((0, 0, 300, 400), (300, 0, 600, 500), (100, 0, 200, 300)))
    lower = column_cell("lower", wells=((0, 600, 600, 1000), (800, 0, 900, 100)))
    stack("pair", [Tile(upper), Tile(lower)])
    print("and with a 5 nm gap between them")
    upper = column_cell("upper", wells=((0, 0, 300, 400), (305, 0, 600, 500)))
    error = pair_error(upper, lower)
    assert "n-well at x [0..300, 305..600] above differs from n-well at x [0..600] below" in str(error)


# Tiles and inputs

def test_empty_stack():
    with pytest.raises(TilingError, match="holds no tiles"):
        stack("column", [])


@pytest.mark.parametrize("x, message", [
    (2, "cell_b (tile 2): x offset = 2 nm is off the 5 nm grid"),
    (-5, "cell_b (tile 2): x offset = -5 nm is negative"),
    (100.0, "cell_b (tile 2): x offset = 100.0 is not an integer length"),
])
def test_bad_offset(x, message):
    print(f"tile x = {x!r}")
    with pytest.raises(TilingError, match=message.replace("(", r"\(").replace(")", r"\)")):
        stack("column", [Tile(array_cell()), Tile(narrow_cell(), x=x)])


def test_pin_claims_edge_it_misses():
    print("a pin 10 nm short of the south edge that claims it")
    cell = column_cell("short")
    cell.pin("BL", tech.MET1, Box(100, 10, 240, 1000), edges="NS")
    with pytest.raises(TilingError, match=r"short \(tile 1\): pin BL on met1 at x 100..240, y 10..1000 claims the south edge"):
        stack("column", [Tile(cell), Tile(column_cell("lower", pins=(BL,)))])
    print("and alone, where its south edge is the stack's")
    with pytest.raises(TilingError, match="claims the south edge"):
        stack("column", [Tile(cell)])


def test_bad_inputs():
    print("shape past the outline")
    cell = column_cell("wide")
    cell.rect(tech.NWELL, 0, 0, 1005, 400)
    with pytest.raises(TilingError, match="nwell box x 0..1005, y 0..400 leaves the outline"):
        stack("column", [Tile(cell)])
    print("rename of a name that the tile lacks")
    with pytest.raises(TilingError, match="rename of 'WLX' matches no pin or label"):
        stack("column", [Tile(array_cell(), rename={"WLX": "WL[0]"})])
    print("garbled rename and a tile that is no Tile")
    for garbled in (("WL",), "WL", (("WL", "WL[0]", "x"),), ((1, "WL[0]"),)):
        with pytest.raises(TilingError, match="is not a mapping of names"):
            Tile(array_cell(), rename=garbled)
    with pytest.raises(TilingError, match="names a pin or label twice"):
        Tile(array_cell(), rename=(("WL", "WL[0]"), ("WL", "WL[1]")))
    with pytest.raises(TilingError, match="rename of 'WL' to '' is not a name"):
        stack("column", [Tile(array_cell(), rename={"WL": ""})])
    with pytest.raises(TilingError, match="tile 1 is a Drawing, not a Tile"):
        stack("column", [array_cell()])
    print("empty cell outline")
    with pytest.raises(TilingError, match="cell height = 0 nm"):
        stack("column", [Tile(Drawing("flat", 1000, 0))])


# Real cells

BITCELL = Bitcell().layout()
STRIP = TapStrip.for_cell(BITCELL).layout()
STRIP_UP = Tile(STRIP, mirror=True)


@pytest.mark.parametrize("names, tiles", [
    ("strip, bitcell, strip", [Tile(STRIP), Tile(BITCELL), Tile(STRIP)]),
    ("bitcell, strip, bitcell", [Tile(BITCELL), Tile(STRIP), Tile(BITCELL)]),
    ("bitcell, mirrored bitcell, bitcell", [Tile(BITCELL), Tile(BITCELL, mirror=True), Tile(BITCELL)]),
    ("mirrored strip, mirrored bitcell, mirrored strip", [STRIP_UP, Tile(BITCELL, mirror=True), STRIP_UP]),
])
def test_real_legal(names, tiles):
    print(names)
    drawing = stack("column", tiles)
    assert drawing.height == sum(tile.drawing.height for tile in tiles)
    assert drawing.width == BITCELL.width


@pytest.mark.parametrize("names, tiles, upper, lower", [
    ("bitcell, bitcell", [Tile(BITCELL), Tile(BITCELL)], "[]", "[0..2660]"),
    ("strip, strip", [Tile(STRIP), Tile(STRIP)], "[0..2660]", "[]"),
    ("bitcell, mirrored strip", [Tile(BITCELL), STRIP_UP], "[]", "[0..2660]"),
    ("mirrored bitcell, mirrored bitcell", [Tile(BITCELL, mirror=True), Tile(BITCELL, mirror=True)], "[0..2660]", "[]"),
])
def test_real_illegal(names, tiles, upper, lower):
    print(names)
    with pytest.raises(TilingError) as caught:
        stack("column", tiles)
    print(caught.value)
    assert caught.value.problems == [
        f"south edge of {tiles[0].drawing.name} (tile 1) against north edge of {tiles[1].drawing.name} (tile 2): "
        f"n-well at x {upper} above differs from n-well at x {lower} below"]


def test_real_column16():
    print("strip, 16 bitcells mirrored in pairs, mirrored strip")
    rows = [Tile(BITCELL, mirror=bool(row % 2), rename={"WL": f"WL[{row}]", "Q": f"Q{row}", "QB": f"QB{row}"})
            for row in range(16)]
    drawing = stack("column16", [Tile(STRIP)] + rows + [STRIP_UP])
    assert drawing.height == 2 * STRIP.height + 16 * BITCELL.height
    word_lines = sorted(pin.name for pin in drawing.pins if pin.layer == tech.MET2)
    assert word_lines == sorted(f"WL[{row}]" for row in range(16))
    rails = sorted((pin.name, "".join(sorted(pin.edges))) for pin in drawing.pins if pin.layer == tech.MET1)
    assert rails == sorted((name, edge) for name in ("BL", "BLB", "VDD", "VSS") for edge in "NS")
    assert len({label.text for label in drawing.labels}) == 32
    print(f"column {drawing.width} x {drawing.height} nm")
