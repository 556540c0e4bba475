"""Tap strip and guard ring check"""

import re

import klayout.db as db
import pytest

from wiscell import cli, tech
from wiscell.geometry import Box, Drawing, Shape
from wiscell.measure.taps import TapError, check_taps
from wiscell.primitives.bitcell import Bitcell
from wiscell.primitives.column import Column
from wiscell.primitives.guard_ring import enclose
from wiscell.primitives.periphery import SenseInverterCore
from wiscell.primitives.tap import Rail, TapStrip
from wiscell.tiler import Tile, stack
from wiscell.views import gds

BITCELL = Bitcell().layout()
RING = enclose(SenseInverterCore().layout(), "ringed")


# Columns drawn from the real cells

def rows(first: int, count: int, south_up: bool = True) -> Drawing:
    """A run of bitcells, north to south, with word-lines numbered from the south (or from the north)."""
    numbers = [first + count - 1 - index if south_up else first + index for index in range(count)]
    tiles = [Tile(BITCELL, mirror=index % 2 == 1, rename={"WL": f"WL{number}"}) for index, number in enumerate(numbers)]
    return stack("rows", tiles)


def strip(width: int) -> Drawing:
    rails = tuple(Rail(pin.name, pin.box.center[0], pin.use) for pin in BITCELL.pins
                  if pin.layer == tech.MET1 and set("NS") <= pin.edges)
    return TapStrip(width, rails).layout()


def column(runs: list, top: bool = True, bottom: bool = True, ring: Drawing = RING, south_up: bool = True) -> Drawing:
    """Runs of bitcells, north to south, between tap strips as wide as the ring, over the ringed periphery."""
    width = ring.width if ring is not None else BITCELL.width
    total = sum(runs)
    parts = [strip(width)] if top else []
    first = total
    for number, count in enumerate(runs):
        first -= count
        parts.append(rows(first if south_up else total - first - count, count, south_up))
        if number < len(runs) - 1 or bottom:
            parts.append(strip(width))
    if ring is not None:
        parts.append(ring)
    return compose("column", parts)


def compose(name: str, parts: list) -> Drawing:
    """Place drawings north to south at x = 0 under one boundary."""
    width = max(part.width for part in parts)
    drawing = Drawing(name, width, sum(part.height for part in parts))
    y = drawing.height
    for part in parts:
        y -= part.height
        drawing.place(part, 0, y, pins=True)
    drawing.shapes = [shape for shape in drawing.shapes if shape.layer != tech.BOUNDARY]
    drawing.rect(tech.BOUNDARY, 0, 0, drawing.width, drawing.height)
    return drawing


def corners(box: Box) -> tuple:
    return (box.x0, box.y0, box.x1, box.y1)


def written(drawing: Drawing, tmp_path):
    path = tmp_path / f"{drawing.name}.gds"
    gds.write(drawing, path)
    return path


def checked(drawing: Drawing, tmp_path):
    report = check_taps(written(drawing, tmp_path))
    print("\n".join(report.lines()))
    return report


def replace(drawing: Drawing, layer: tech.Layer, old: Box, new: list) -> Drawing:
    """Swap one box of a drawing for others."""
    index = drawing.shapes.index(Shape(layer, old))
    drawing.shapes[index:index + 1] = [Shape(layer, box) for box in new]
    return drawing


def ring_bar(drawing: Drawing, implant: tech.Layer) -> Box:
    """The south bar of a ring: the widest tap box under an implant."""
    over = drawing.boxes(implant)
    return max((box for box in drawing.boxes(tech.TAP)
                if any(o.x0 <= box.x0 and box.x1 <= o.x1 and o.y0 <= box.y0 and box.y1 <= o.y1 for o in over)),
               key=lambda box: (box.width, -box.y0))


# Strips and rows

def test_column_passes(tmp_path):
    print("16 rows in two runs of 8 between three strips, over the ringed periphery")
    report = checked(column([8, 8]), tmp_path)
    assert report.passed, report.failures
    assert (len(report.rows), len(report.strips), report.gaps) == (16, 3, [8, 8])
    assert (report.p_rings, report.n_rings, report.out_of_reach) == (1, 1, 0)
    assert report.diffusions == 16 * len(BITCELL.boxes(tech.DIFF)) + len(RING.boxes(tech.DIFF))
    assert report.width == pytest.approx(8.49)


@pytest.mark.parametrize("runs", [[9, 7], [7, 9]])
def test_nine_row_gap_fails(runs, tmp_path):
    print(f"runs of {runs[0]} and {runs[1]} rows, north to south")
    report = checked(column(runs), tmp_path)
    assert report.gaps == list(reversed(runs))
    assert len(report.failures) == 1
    found = re.fullmatch(r"9 rows between the tap strips at y = ([\d.]+) and ([\d.]+) um, more than 8", report.failures[0])
    assert found
    centers = [strip.center for strip in report.strips]
    pair = (centers[0], centers[1]) if runs[1] == 9 else (centers[1], centers[2])
    assert (float(found[1]), float(found[2])) == pytest.approx(pair, abs=1e-3)


@pytest.mark.parametrize("south_up", [True, False])
def test_missing_end_strips_name_the_word_line(south_up, tmp_path):
    print(f"no strip at either end, word-lines numbered from the {'south' if south_up else 'north'}")
    report = checked(column([8], top=False, bottom=False, south_up=south_up), tmp_path)
    low, high = ("WL0", "WL7") if south_up else ("WL7", "WL0")
    assert f"no tap strip below the bottom word-line {low}" in report.failures
    assert f"no tap strip above the top word-line {high}" in report.failures
    assert report.strips == []


def test_bitcell_stack_has_no_strip(tmp_path):
    print("16 bitcells tiled with no strip: facing bitcell taps make no strip")
    report = checked(rows(0, 16), tmp_path)
    assert (len(report.rows), len(report.strips), report.gaps) == (16, 0, [])
    assert "no tap strip below the bottom word-line WL0" in report.failures
    assert "no tap strip above the top word-line WL15" in report.failures
    assert report.out_of_reach == 0


def test_guard_ring_bar_is_no_strip(tmp_path):
    print("the ring's full P+ bar beside its partial N+ bar, with no strip below the rows")
    report = checked(column([8], bottom=False), tmp_path)
    assert len(report.strips) == 1
    assert report.failures == ["no tap strip below the bottom word-line WL0"]


def test_bitcell_wide_strip_is_no_strip(tmp_path):
    print("tap strips only as wide as a bitcell: their taps cover 89.8 % (P+) and 86.5 % (N+) of 2.66 um, under 90 %")
    narrow = strip(BITCELL.width)
    tiles = [Tile(narrow)] + [Tile(BITCELL, mirror=index % 2 == 1, rename={"WL": f"WL{7 - index}"})
                              for index in range(8)] + [Tile(narrow, mirror=True)]
    report = checked(stack("narrow", tiles), tmp_path)
    assert report.strips == []


def test_real_column_passes(tmp_path):
    print("the column generator's 16-row column")
    drawing = Column().layout()
    report = checked(drawing, tmp_path)
    assert report.passed, report.failures
    assert (len(report.rows), len(report.strips), report.gaps, report.p_rings, report.n_rings) == (16, 3, [8, 8], 1, 1)


def band_case(ptaps: list, ntaps: list, split: bool = False) -> Drawing:
    """A 10 um wide band between two poly lines, holding P+ and N+ tap pieces given as x spans."""
    drawing = Drawing("band", 10000, 4000)
    drawing.rect(tech.POLY, 1000, 0, 2000, 500)
    drawing.rect(tech.POLY, 1000, 3500, 2000, 4000)
    if split:
        drawing.rect(tech.POLY, 1000, 1900, 2000, 2050)
    drawing.rect(tech.NWELL, 0, 600, 10000, 1800)
    drawing.rect(tech.NSDM, 0, 600, 10000, 1700)
    drawing.rect(tech.PSDM, 0, 2300, 10000, 3000)
    for x0, x1 in ptaps:
        drawing.rect(tech.TAP, x0, 2500, x1, 2800)
    for x0, x1 in ntaps:
        drawing.rect(tech.TAP, x0, 1000, x1, 1300)
    drawing.rect(tech.BOUNDARY, 0, 0, 10000, 4000)
    return drawing


FULL = [(500, 9500)]


@pytest.mark.parametrize("ptaps, ntaps, split, strips", [
    (FULL, FULL, False, 1),
    ([(500, 9495)], FULL, False, 0),
    (FULL, [(505, 9500)], False, 0),
    ([(0, 4500), (5500, 10000)], FULL, False, 1),
    ([(500, 5000), (4000, 9000)], FULL, False, 0),
    (FULL, [(0, 4000), (3500, 8995)], False, 0),
    (FULL, FULL, True, 0)])
def test_strip_cover_limit(ptaps, ntaps, split, strips, tmp_path):
    print(f"P+ at {ptaps}, N+ at {ntaps} of 10 um{', a poly line between them' if split else ''}")
    report = checked(band_case(ptaps, ntaps, split), tmp_path)
    assert len(report.strips) == strips


def test_no_word_line_pin_fails(tmp_path):
    print("the ringed periphery alone")
    report = checked(RING, tmp_path)
    assert "no word-line pin" in report.failures and not report.passed


def test_word_line_text_without_pin_fails(tmp_path):
    print("a WL text with no met2.pin box")
    drawing = column([8, 8])
    drawing.label(tech.MET2, "WL16", 100, drawing.height - 100)
    report = checked(drawing, tmp_path)
    assert len(report.rows) == 16
    assert any(failure.startswith("word-line text WL16 at ") for failure in report.failures)


# Rings

@pytest.mark.parametrize("implant, kind", [(tech.PSDM, "P+"), (tech.NSDM, "N+")])
def test_ring_with_one_grid_gap_fails(implant, kind, tmp_path):
    print(f"a 5 nm gap cut in the south bar of the {kind} ring")
    ring = enclose(SenseInverterCore().layout(), "ringed")
    bar = ring_bar(ring, implant)
    middle = bar.x0 + (bar.width // 2) // 5 * 5
    replace(ring, tech.TAP, bar, [Box(bar.x0, bar.y0, middle, bar.y1), Box(middle + 5, bar.y0, bar.x1, bar.y1)])
    report = checked(column([8, 8], ring=ring), tmp_path)
    assert f"closed {kind} rings: 0, need exactly 1" in report.failures
    assert (report.p_rings, report.n_rings) == ((0, 1) if kind == "P+" else (1, 0))


def test_ring_drawn_twice_fails(tmp_path):
    print("a second P+ ring drawn round the first, 270 nm out")
    space, width, over = tech.RULES.diff_space, 290, tech.RULES.implant_over_diff
    margin = width + space
    doubled = Drawing("doubled", RING.width + 2 * margin, RING.height + 2 * margin)
    doubled.place(RING, margin, margin, pins=True)
    outer = Box(0, 0, doubled.width, doubled.height).grown(-tech.RULES.diff_space // 2)
    inner = outer.grown(-width)
    for bar in (Box(outer.x0, outer.y0, outer.x1, inner.y0), Box(outer.x0, inner.y1, outer.x1, outer.y1),
                Box(outer.x0, inner.y0, inner.x0, inner.y1), Box(inner.x1, inner.y0, outer.x1, inner.y1)):
        doubled.rect(tech.TAP, bar.x0, bar.y0, bar.x1, bar.y1)
        doubled.rect(tech.PSDM, bar.x0 - over, bar.y0 - over, bar.x1 + over, bar.y1 + over)
    report = checked(column([8, 8], ring=doubled), tmp_path)
    assert report.p_rings == 2
    assert "closed P+ rings: 2, need exactly 1" in report.failures
    assert len(report.strips) == 3


def test_n_ring_without_p_diffusion_fails(tmp_path):
    print("the periphery's pMOS diffusions left out, its N+ ring kept")
    ring = enclose(SenseInverterCore().layout(), "ringed")
    implants = ring.boxes(tech.PSDM)
    for box in ring.boxes(tech.DIFF):
        if any(o.x0 <= box.x0 and box.x1 <= o.x1 and o.y0 <= box.y0 and box.y1 <= o.y1 for o in implants):
            replace(ring, tech.DIFF, box, [])
    report = checked(column([8, 8], ring=ring), tmp_path)
    assert report.failures == ["closed N+ rings: 1, need 0, as the P+ ring holds no p-diffusion"]


def test_p_diffusion_outside_n_ring_fails(tmp_path):
    print("a pMOS diffusion in its own n-well, with its own N+ tap, inside the P+ ring but outside the N+ ring")
    ring = enclose(SenseInverterCore().layout(), "ringed")
    over = tech.RULES.implant_over_diff
    ring.rect(tech.NWELL, 6600, 900, 7900, 3700)
    for layer, implant, box in ((tech.DIFF, tech.PSDM, Box(6900, 1200, 7300, 1600)),
                                (tech.TAP, tech.NSDM, Box(6900, 2800, 7300, 3100))):
        ring.rect(layer, *corners(box))
        ring.rect(implant, *corners(box.grown(over)))
    report = checked(column([8, 8], ring=ring), tmp_path)
    assert ("p-diffusion at x = 6.900..7.300, y = 1.200..1.600 um inside the P+ ring lies outside the N+ ring"
            in report.failures)


def test_word_line_inside_ring_fails(tmp_path):
    print("a word-line pin drawn inside the guard ring")
    ring = enclose(SenseInverterCore().layout(), "ringed")
    ring.pin("WL16", tech.MET2, Box(6800, 3500, 7600, 3640))
    report = checked(column([8, 8], ring=ring), tmp_path)
    assert any(failure.startswith("the P+ ring encloses word-line WL16 at y = ") for failure in report.failures)


def test_diffusion_below_strip_outside_ring_fails(tmp_path):
    print("an nMOS diffusion with its own P+ tap between the lowest strip and the ring")
    spacer = Drawing("spacer", RING.width, 2000)
    over = tech.RULES.implant_over_diff
    for layer, box in ((tech.DIFF, Box(1000, 800, 1500, 1300)), (tech.TAP, Box(2000, 800, 2500, 1300))):
        spacer.rect(layer, *corners(box))
        spacer.rect(tech.NSDM if layer == tech.DIFF else tech.PSDM, *corners(box.grown(over)))
    drawing = column([8, 8], ring=compose("lower", [spacer, RING]))
    report = checked(drawing, tmp_path)
    y = RING.height + 800
    assert report.failures == [f"diffusion at x = 1.000..1.500, y = {y / 1000:.3f}..{(y + 500) / 1000:.3f} um below the "
                               f"lowest tap strip lies outside the P+ ring"]


# Latch-up reach

def reach_case(name: str, diffs: list, ptaps: list = (), wells: list = (), ntaps: list = ()) -> Drawing:
    """A cell of n-diffusions and P+ taps, or of p-diffusions in n-wells and N+ taps."""
    drawing = Drawing(name, 40000, 40000)
    over = tech.RULES.implant_over_diff
    kind = tech.PSDM if wells else tech.NSDM
    for box in diffs:
        drawing.rect(tech.DIFF, *box)
        drawing.rect(kind, *corners(Box(*box).grown(over)))
    for box in ptaps:
        drawing.rect(tech.TAP, *box)
        drawing.rect(tech.PSDM, *corners(Box(*box).grown(over)))
    for box in ntaps:
        drawing.rect(tech.TAP, *box)
        drawing.rect(tech.NSDM, *corners(Box(*box).grown(over)))
    for box in wells:
        drawing.rect(tech.NWELL, *box)
    return drawing


def reach_failures(report) -> list:
    return [failure for failure in report.failures if "diffusion" in failure]


@pytest.mark.parametrize("dx, dy, ok", [(14995, 0, True), (15000, 0, True), (15005, 0, False), (9000, 12000, True), (9005, 12000, False)])
def test_diffusion_reach_limit(dx, dy, ok, tmp_path):
    print(f"far corner of an n-diffusion {dx} nm east and {dy} nm north of its P+ tap")
    tap = (1000, 1000, 1500, 1500)
    diff = (tap[2] + dx - 500, tap[3] + dy - 500, tap[2] + dx, tap[3] + dy)
    report = checked(reach_case("reach", [diff], ptaps=[tap]), tmp_path)
    assert report.diffusions == 1
    assert report.out_of_reach == (0 if ok else 1)
    if not ok:
        assert reach_failures(report) == [f"n-diffusion at x = {diff[0] / 1000:.3f}..{diff[2] / 1000:.3f}, "
                                          f"y = {diff[1] / 1000:.3f}..{diff[3] / 1000:.3f} um has no P+ tap within 15 um"]


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_tap_is_found(order, tmp_path):
    print(f"two P+ taps, {order}: the near one serves")
    near, far = (1000, 1000, 1500, 1500), (30000, 1000, 30500, 1500)
    taps = [near, far] if order == "near first" else [far, near]
    report = checked(reach_case("reach", [(1500, 14000, 2000, 14500)], ptaps=taps), tmp_path)
    assert report.out_of_reach == 0


def test_taps_that_share_a_diffusion_fail(tmp_path):
    print("a long diffusion that two taps reach only together, which the check refuses on the safe side")
    report = checked(reach_case("reach", [(1000, 2000, 33000, 2500)],
                                ptaps=[(1000, 1000, 1500, 1500), (32500, 1000, 33000, 1500)]), tmp_path)
    assert report.out_of_reach == 1


def test_p_diffusion_needs_tap_of_its_own_well(tmp_path):
    print("a p-diffusion whose only N+ tap, 3 um away, sits in another n-well")
    diff = (2000, 2000, 2500, 2500)
    apart = reach_case("apart", [diff], wells=[(1000, 1000, 4000, 4000), (5270, 1000, 9000, 4000)],
                       ntaps=[(5500, 2000, 6000, 2500)])
    report = checked(apart, tmp_path)
    assert reach_failures(report) == ["p-diffusion at x = 2.000..2.500, y = 2.000..2.500 um has no N+ tap "
                                      "in its n-well within 15 um"]
    print("the same with the wells joined")
    joined = reach_case("joined", [diff], wells=[(1000, 1000, 9000, 4000)], ntaps=[(5500, 2000, 6000, 2500)])
    assert checked(joined, tmp_path).out_of_reach == 0


def test_p_diffusion_outside_well_fails(tmp_path):
    report = checked(reach_case("bare", [(2000, 2000, 2500, 2500)], wells=[(10000, 1000, 12000, 4000)]), tmp_path)
    assert reach_failures(report) == ["p-diffusion at x = 2.000..2.500, y = 2.000..2.500 um lies in no n-well"]


# Inputs that can't be checked

def test_missing_and_garbled_files_raise(tmp_path):
    print("a missing file, a garbled file, an empty file, a missing cell and an empty cell")
    with pytest.raises(TapError, match="no such GDS file"):
        check_taps(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02garbage" * 10)
    with pytest.raises(TapError, match="not a readable GDS file"):
        check_taps(garbled)
    empty_file = tmp_path / "empty.gds"
    empty_file.write_bytes(b"")
    with pytest.raises(TapError, match="not a readable GDS file"):
        check_taps(empty_file)
    path = written(RING, tmp_path)
    with pytest.raises(TapError, match="no cell nocell"):
        check_taps(path, "nocell")
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("blank")
    layout.create_cell("other")
    blank = tmp_path / "blank.gds"
    layout.write(str(blank))
    with pytest.raises(TapError, match="2 top cells"):
        check_taps(blank)
    with pytest.raises(TapError, match="cell blank is empty"):
        check_taps(blank, "blank")


def test_command_line(tmp_path, capsys):
    print("python -m wiscell check on a passing column, a failing one and a missing file")
    good = written(column([8, 8]), tmp_path)
    assert cli.main(["check", str(good)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "taps: PASS" and "tap strips: 3" in out and "closed P+ rings: 1" in out
    bad = tmp_path / "bad"
    bad.mkdir()
    assert cli.main(["check", str(written(rows(0, 16), bad)), "--cell", "rows"]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[-1] == "taps: FAIL" and "fail: no tap strip above the top word-line WL15" in out
    assert cli.main(["check", str(tmp_path / "none.gds")]) == 2
    captured = capsys.readouterr()
    assert captured.out.splitlines()[-1] == "taps: FAIL" and "no such GDS file" in captured.err
