"""Column tiler"""

import pytest

from wiscell import tech
from wiscell.geometry import Box, Drawing
from wiscell.primitives.bitcell import Bitcell
from wiscell.primitives.tap import TapStrip
from wiscell.tiler import Tile, TilingError, side_by_side, stack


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


# Side by side

def row_cell(name: str, width: int = 1000, height: int = 1000, pins: tuple = (), boxes: tuple = ()) -> Drawing:
    """A cell with the given (name, layer, y0, y1) pins running west to east and (layer, x0, y0, x1, y1) boxes."""
    drawing = Drawing(name, width, height)
    for pin_name, layer, y0, y1 in pins:
        drawing.pin(pin_name, layer, Box(0, y0, width, y1), edges="EW")
    for layer, *box in boxes:
        drawing.rect(layer, *box)
    drawing.rect(tech.BOUNDARY, 0, 0, width, height)
    return drawing


WL = ("WL", tech.MET2, 200, 340)


def row_error(tiles: list, pitch: int = None) -> TilingError:
    with pytest.raises(TilingError) as caught:
        side_by_side("row", tiles, pitch)
    print(caught.value)
    return caught.value


def test_side_by_side_bitcells():
    print("two bitcells side by side, without and with the pitch")
    for pitch in (None, BITCELL.width):
        drawing = side_by_side("row", [Tile(BITCELL), Tile(BITCELL)], pitch)
        assert (drawing.name, drawing.width, drawing.height) == ("row", 2 * BITCELL.width, BITCELL.height)
        assert drawing.boxes(tech.BOUNDARY) == [Box(0, 0, 2 * BITCELL.width, BITCELL.height)]
        word_lines = sorted((pin.box.x0, pin.box.x1, "".join(pin.edges)) for pin in drawing.pins if pin.name == "WL")
        assert word_lines == [(0, BITCELL.width, "W"), (BITCELL.width, 2 * BITCELL.width, "E")]
        assert sum(pin.layer == tech.MET1 for pin in drawing.pins) == 8


def test_side_by_side_tap_strips():
    print("two tap strips side by side, then one of them mirrored")
    drawing = side_by_side("row", [Tile(STRIP), Tile(STRIP)])
    assert drawing.width == 2 * STRIP.width
    error = row_error([Tile(STRIP), STRIP_UP])
    assert len(error.problems) == 3
    for layer, problem in zip(("nwell", "nsdm", "psdm"), error.problems):
        assert f": {layer} at y " in problem


def test_strap_one_grid_off():
    print("word-line strap 5 nm north in the east tile")
    error = row_error([Tile(row_cell("west", pins=(WL,))), Tile(row_cell("east", pins=(("WL", tech.MET2, 205, 345),)))])
    assert error.problems == ["east edge of west (tile 1) against west edge of east (tile 2): "
                              "pin WL on met2 at y 200..340 of tile 1 meets pin WL on met2 at y 205..345 of tile 2 (position)"]


@pytest.mark.parametrize("kind, other", [
    ("name", ("WLB", tech.MET2, 200, 340)),
    ("layer", ("WL", tech.MET3, 200, 340)),
    ("width", ("WL", tech.MET2, 195, 345)),
    ("position", ("WL", tech.MET2, 195, 335)),
])
@pytest.mark.parametrize("order", ["west", "east"])
def test_strap_mismatch_kinds(kind, other, order):
    print(f"{kind} mismatch with the odd strap {order}")
    good, odd = row_cell("good", pins=(WL,)), row_cell("odd", pins=(other,))
    west, east = (odd, good) if order == "west" else (good, odd)
    error = row_error([Tile(west), Tile(east)])
    assert len(error.problems) == 1
    assert error.problems[0].endswith(f"({kind})")


def test_strap_missing_west_and_east():
    print("a strap with nothing across the edge, from each side")
    error = row_error([Tile(row_cell("west", pins=(WL,))), Tile(row_cell("east"))])
    assert error.problems == ["east edge of west (tile 1) against west edge of east (tile 2): "
                              "pin WL on met2 at y 200..340 of tile 1 has no counterpart (missing)"]
    error = row_error([Tile(row_cell("west")), Tile(row_cell("east", pins=(WL,)))])
    assert error.problems[0].endswith("pin WL on met2 at y 200..340 of tile 2 has no counterpart (missing)")


@pytest.mark.parametrize("short", [100, 5])
@pytest.mark.parametrize("order", ["west", "east"])
def test_well_short_of_the_edge(short, order):
    print(f"n-well {short} nm short of the shared edge in the {order} tile")
    full = row_cell("full", boxes=((tech.NWELL, 0, 600, 1000, 1000),))
    if order == "west":
        tiles = [Tile(row_cell("short", boxes=((tech.NWELL, 0, 600, 1000 - short, 1000),))), Tile(full)]
        spans = ("[]", "[600..1000]")
    else:
        tiles = [Tile(full), Tile(row_cell("short", boxes=((tech.NWELL, short, 600, 1000, 1000),)))]
        spans = ("[600..1000]", "[]")
    error = row_error(tiles)
    assert error.problems == [f"east edge of {tiles[0].drawing.name} (tile 1) against west edge of "
                              f"{tiles[1].drawing.name} (tile 2): nwell at y {spans[0]} to the west differs from "
                              f"nwell at y {spans[1]} to the east"]


@pytest.mark.parametrize("layer", [tech.NWELL, tech.NSDM, tech.PSDM, tech.TAP], ids=lambda layer: layer.name)
@pytest.mark.parametrize("order", ["west", "east"])
def test_layer_at_another_height(layer, order):
    print(f"{layer.name} 5 nm higher in the {order} tile")
    low, high = row_cell("low", boxes=((layer, 0, 100, 1000, 400),)), row_cell("high", boxes=((layer, 0, 105, 1000, 400),))
    west, east = (high, low) if order == "west" else (low, high)
    error = row_error([Tile(west), Tile(east)])
    spans = {"low": "[100..400]", "high": "[105..400]"}
    assert error.problems == [f"east edge of {west.name} (tile 1) against west edge of {east.name} (tile 2): "
                              f"{layer.name} at y {spans[west.name]} to the west differs from "
                              f"{layer.name} at y {spans[east.name]} to the east"]


def test_layers_merge_across_boxes():
    print("two abutting nsdm boxes west against one box east")
    west = row_cell("west", boxes=((tech.NSDM, 0, 100, 1000, 300), (tech.NSDM, 500, 300, 1000, 400)))
    east = row_cell("east", boxes=((tech.NSDM, 0, 100, 1000, 400), (tech.NSDM, 800, 600, 1000, 700)))
    side_by_side("row", [Tile(west), Tile(east)])
    print("and with a 5 nm gap between them")
    west = row_cell("west", boxes=((tech.NSDM, 0, 100, 1000, 300), (tech.NSDM, 500, 305, 1000, 400)))
    error = row_error([Tile(west), Tile(east)])
    assert "nsdm at y [100..300, 305..400] to the west differs from nsdm at y [100..400] to the east" in str(error)


@pytest.mark.parametrize("order", ["taller first", "shorter first"])
def test_unequal_heights(order):
    print(f"a 1000 nm and a 1005 nm tall tile, {order}")
    tall, short = row_cell("tall", height=1005, pins=(WL,)), row_cell("short", pins=(WL,))
    first, second = (tall, short) if order == "taller first" else (short, tall)
    error = row_error([Tile(first), Tile(second)])
    assert error.problems == [f"{second.name} (tile 2): height {second.height} nm differs from the height "
                              f"{first.height} nm of {first.name} (tile 1)"]


@pytest.mark.parametrize("width", [995, 1005])
def test_wrong_width(width):
    print(f"a {width} nm wide tile beside a 1000 nm one, with and without a pitch of 1000 nm")
    tiles = [Tile(row_cell("good", pins=(WL,))), Tile(row_cell("odd", width=width, pins=(WL,)))]
    error = row_error(tiles, pitch=1000)
    assert error.problems == [f"odd (tile 2): tile of the wrong width, {width} nm against a pitch of 1000 nm"]
    assert side_by_side("row", tiles).width == 1000 + width


@pytest.mark.parametrize("pitch, message", [
    (1002, "pitch = 1002 nm is off the 5 nm grid"),
    (0, "pitch = 0 nm is below the minimum of 5 nm"),
    (-1000, "pitch = -1000 nm is negative"),
    (1000.0, "pitch = 1000.0 is not an integer length"),
    (True, "pitch = True is not an integer length"),
])
def test_bad_pitch(pitch, message):
    print(f"pitch = {pitch!r}")
    error = row_error([Tile(row_cell("cell"))], pitch)
    assert error.problems[0].startswith(f"row: {message}")


def test_offset_in_a_row():
    print("a tile 5 nm east in a row")
    error = row_error([Tile(row_cell("west")), Tile(row_cell("east"), x=5)])
    assert error.problems == ["east (tile 2): x offset = 5 nm, but a tile side by side must have x = 0"]


def test_bad_row_inputs():
    print("empty row, empty name and a bare drawing")
    with pytest.raises(TilingError, match="the row holds no tiles"):
        side_by_side("row", [])
    with pytest.raises(TilingError, match="row name '' is not a name"):
        side_by_side("", [Tile(row_cell("cell"))])
    with pytest.raises(TilingError, match="tile 1 is a Drawing, not a Tile"):
        side_by_side("row", [row_cell("cell")])
    print("a strap that claims the east edge but stops 5 nm short")
    cell = row_cell("short")
    cell.pin("WL", tech.MET2, Box(0, 200, 995, 340), edges="EW")
    with pytest.raises(TilingError, match="claims the east edge but does not touch it"):
        side_by_side("row", [Tile(cell), Tile(row_cell("east", pins=(WL,)))])


def test_mirror_and_rename_side_by_side():
    print("mirrored bitcell beside mirrored bitcell, each word line renamed")
    tiles = [Tile(BITCELL, mirror=True, rename={"WL": "WL[0]", "Q": "Q0"}),
             Tile(BITCELL, mirror=True, rename={"WL": "WL[0]", "Q": "Q1"})]
    drawing = side_by_side("row", tiles)
    strap = next(pin for pin in BITCELL.pins if pin.name == "WL").box
    word_lines = sorted((pin.name, pin.box.y0, pin.box.y1, "".join(pin.edges)) for pin in drawing.pins if pin.layer == tech.MET2)
    flipped = (BITCELL.height - strap.y1, BITCELL.height - strap.y0)
    assert word_lines == [("WL[0]", *flipped, "E"), ("WL[0]", *flipped, "W")]
    assert {"Q0", "Q1"} <= {label.text for label in drawing.labels}

    print("a bitcell beside a mirrored one, and a word line renamed on one side only")
    error = row_error([Tile(BITCELL), Tile(BITCELL, mirror=True)])
    assert "(position)" in str(error) and "nwell at y" in str(error)
    error = row_error([Tile(BITCELL, rename={"WL": "WL[0]"}), Tile(BITCELL)])
    assert error.problems == ["east edge of wiscell_bitcell (tile 1) against west edge of wiscell_bitcell (tile 2): "
                              "pin WL[0] on met2 at y 255..515 of tile 1 meets pin WL on met2 at y 255..515 of tile 2 (name)"]
