"""Tap strip and guard ring check"""

import subprocess
import sys
from dataclasses import dataclass, replace

import klayout.db as db
import pytest

from wiscell import tech
from wiscell.measure.taps import TapError, check_taps

PITCH = 2660        # column pitch
MARGIN = 1220       # ring space at each end of the row
ROW = 2400          # bitcell row height
STRIP = 1300        # tap strip height
PERIPHERY = 5100    # ringed periphery height
OVER = tech.RULES.implant_over_diff
HALF = tech.RULES.licon // 2


# Synthetic columns and arrays, in nm

@dataclass(frozen=True)
class Shape:
    part: str       # what the shape belongs to, so that a case can leave it out
    layer: tech.Layer
    box: tuple      # x0, y0, x1, y1; a label's point twice
    text: str = ""


def tap(part: str, kind: str, box: tuple) -> list:
    """A P+ or N+ tap under its implant, contacted by one licon at its centre."""
    x0, y0, x1, y1 = box
    x, y = (x0 + x1) // 2, (y0 + y1) // 2
    implant = tech.PSDM if kind == "P+" else tech.NSDM
    return [Shape(part, tech.TAP, box), Shape(part, implant, (x0 - OVER, y0 - OVER, x1 + OVER, y1 + OVER)),
            Shape(part, tech.LICON, (x - HALF, y - HALF, x + HALF, y + HALF))]


def diffusion(part: str, kind: str, box: tuple) -> list:
    x0, y0, x1, y1 = box
    implant = tech.NSDM if kind == "n" else tech.PSDM
    return [Shape(part, tech.DIFF, box), Shape(part, implant, (x0 - OVER, y0 - OVER, x1 + OVER, y1 + OVER))]


def frame(x0: int, y0: int, x1: int, y1: int, width: int) -> list:
    """South, north, west and east bars of a ring whose outer edge is the box."""
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1), (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]


def periphery(columns: int) -> list:
    """An nMOS and a pMOS diffusion a column, inside an N+ ring in n-well and an outer P+ ring."""
    width = columns * PITCH + 2 * MARGIN
    shapes = []
    for bar in frame(130, 130, width - 130, PERIPHERY - 130, 290):
        shapes += tap("P+ ring", "P+", bar)
    for bar in frame(730, 730, width - 730, PERIPHERY - 730, 290):
        shapes += tap("N+ ring", "N+", bar)
    shapes += [Shape("N+ ring", tech.NWELL, bar) for bar in frame(550, 550, width - 550, PERIPHERY - 550, 670)]
    shapes.append(Shape("periphery", tech.NWELL, (550, 2500, width - 550, 3700)))
    for x in range(MARGIN, width - MARGIN, PITCH):
        shapes += diffusion("periphery", "n", (x + 135, 1600, x + 2525, 2000))
        shapes += diffusion("periphery p", "p", (x + 135, 2900, x + 2525, 3300))
        for y0, y1 in ((1400, 2200), (2700, 3500)):
            shapes.append(Shape("periphery", tech.POLY, (x + 1255, y0, x + 1405, y1)))
    return shapes


def row(name: str, columns: int, y: int) -> list:
    """A bitcell row: word-line poly and pin, and a column's P+ tap, n-diffusion, p-diffusion and N+ tap."""
    width = columns * PITCH + 2 * MARGIN
    shapes = [Shape(name, tech.POLY, (MARGIN, y + 1100, width - MARGIN, y + 1250)),
              Shape(name, tech.NWELL, (0, y + 1400, width, y + ROW)),
              Shape(name, tech.MET2_PIN, (0, y + 1100, width, y + 1250)),
              Shape(name, tech.MET2_LABEL, (100, y + 1175, 100, y + 1175), name)]
    for column, x in enumerate(range(MARGIN, width - MARGIN, PITCH)):
        shapes += tap(f"{name} P+ {column}", "P+", (x + 1030, y + 150, x + 1630, y + 450))
        shapes += diffusion(f"{name} n {column}", "n", (x + 135, y + 700, x + 2525, y + 1000))
        shapes += diffusion(f"{name} p {column}", "p", (x + 135, y + 1550, x + 2525, y + 1700))
        shapes += tap(f"{name} N+ {column}", "N+", (x + 1030, y + 1950, x + 1630, y + 2250))
    return shapes


def strip(part: str, columns: int, y: int) -> list:
    """An N+ tap row in n-well under a P+ tap row, one abutting piece of each a column."""
    width = columns * PITCH + 2 * MARGIN
    shapes = [Shape(part, tech.NWELL, (0, y, width, y + 700))]
    for column, x in enumerate(range(MARGIN, width - MARGIN, PITCH)):
        shapes += tap(f"{part} N+ {column}", "N+", (x, y + 180, x + PITCH, y + 520))
        shapes += tap(f"{part} P+ {column}", "P+", (x, y + 830, x + PITCH, y + 1170))
    return shapes


def array(columns: int = 1, runs: tuple = (8, 8), south_up: bool = True, ringed: bool = True, spacer: int = 0) -> list:
    """The ringed periphery, then runs of rows between strips, south to north, word-lines numbered from the south."""
    shapes = periphery(columns) if ringed else []
    y = PERIPHERY + spacer if ringed else 0
    total = sum(runs)
    number = 0
    for index, run in enumerate(runs):
        shapes += strip(f"strip {index}", columns, y)
        y += STRIP
        for _ in range(run):
            shapes += row(f"WL{number if south_up else total - 1 - number}", columns, y)
            y += ROW
            number += 1
    shapes += strip(f"strip {len(runs)}", columns, y)
    shapes.append(Shape("outline", tech.BOUNDARY, (0, 0, columns * PITCH + 2 * MARGIN, y + STRIP)))
    return shapes


def without(shapes: list, part: str, layer: tech.Layer = None) -> list:
    """Leave out the shapes of a part, or only its shapes on one layer."""
    return [shape for shape in shapes if not (shape.part == part and layer in (None, shape.layer))]


def written(shapes: list, tmp_path, name: str = "cell"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for shape in shapes:
        target = cell.shapes(layout.layer(shape.layer.gds, shape.layer.datatype))
        target.insert(db.Text(shape.text, *shape.box[:2]) if shape.text else db.Box(*shape.box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def checked(shapes: list, tmp_path):
    report = check_taps(written(shapes, tmp_path))
    print("\n".join(report.lines()))
    return report


# Correct slice and array

@pytest.mark.parametrize("columns, runs, width, gaps", [(1, (8, 8), 5.1, [8, 8]), (8, (8,), 23.72, [8])])
def test_correct_slice_and_array_pass(columns, runs, width, gaps, tmp_path):
    print(f"{columns} column(s) of {sum(runs)} rows; the ring's south bars make a band of their own")
    report = checked(array(columns, runs), tmp_path)
    assert report.passed, report.failures
    assert report.width == pytest.approx(width)
    assert report.extent == pytest.approx((MARGIN / 1000 + 0.135, width - MARGIN / 1000 - 0.135))
    assert (len(report.rows), report.gaps, report.p_rings, report.n_rings) == (sum(runs), gaps, 1, 1)
    assert (report.out_of_reach, report.untied_wells) == (0, 0)
    assert report.pieces["P+"][1] == report.pieces["N+"][1] == 0
    assert report.lines()[-1] == "taps: PASS"


# Strips

@pytest.mark.parametrize("kinds", [("P+",), ("N+",), ("P+", "N+")])
def test_strip_without_licons_is_no_strip(kinds, tmp_path):
    print(f"the top strip's {' and '.join(kinds)} taps drawn without licons")
    shapes = array()
    for kind in kinds:
        shapes = without(shapes, f"strip 2 {kind} 0", tech.LICON)
    report = checked(shapes, tmp_path)
    assert report.failures == ["no tap strip above the top word-line WL15"]
    assert [report.pieces[kind][1] for kind in ("P+", "N+")] == [int(kind in kinds) for kind in ("P+", "N+")]


@pytest.mark.parametrize("kind", ["P+", "N+"])
@pytest.mark.parametrize("short", [PITCH, 5])
def test_strip_short_of_one_column_fails(kind, short, tmp_path):
    print(f"8 columns, the top strip's {kind} piece of column 3 {short} nm short")
    shapes = array(8, (8,))
    piece = next(shape for shape in shapes if shape.part == f"strip 1 {kind} 3" and shape.layer == tech.TAP)
    if short == PITCH:
        shapes = without(shapes, piece.part)
    else:
        x0, y0, x1, y1 = piece.box
        shapes[shapes.index(piece)] = replace(piece, box=(x0, y0, x1 - short, y1))
    report = checked(shapes, tmp_path)
    assert report.failures == ["no tap strip above the top word-line WL7"]


@pytest.mark.parametrize("side", ["west", "east"])
@pytest.mark.parametrize("past, ok", [(0, True), (5, False)])
def test_diffusion_past_strip_end(side, past, ok, tmp_path):
    print(f"row WL3's n-diffusion widened to {past} nm past the strips' {side} end")
    x0, y0, x1, y1 = next(shape.box for shape in array() if shape.part == "WL3 n 0" and shape.layer == tech.DIFF)
    box = (MARGIN - past, y0, x1, y1) if side == "west" else (x0, y0, MARGIN + PITCH + past, y1)
    report = checked(without(array(), "WL3 n 0") + diffusion("WL3 n 0", "n", box), tmp_path)
    assert report.passed == ok
    if not ok:
        assert "no tap strip above the top word-line WL15" in report.failures
        assert not report.strips


@pytest.mark.parametrize("runs", [(9, 7), (7, 9)])
def test_nine_rows_between_strips_fail(runs, tmp_path):
    print(f"runs of {runs[0]} and {runs[1]} rows, south to north")
    report = checked(array(runs=runs), tmp_path)
    assert report.gaps == list(runs)
    centers = [strip.center for strip in report.strips]
    pair = (centers[0], centers[1]) if runs[0] == 9 else (centers[1], centers[2])
    assert report.failures == [f"9 rows between the tap strips at y = {pair[0]:.3f} and {pair[1]:.3f} um, more than 8"]


@pytest.mark.parametrize("south_up", [True, False])
def test_missing_end_strips_name_the_word_line(south_up, tmp_path):
    print(f"8 rows with no strip and no ring, word-lines numbered from the {'south' if south_up else 'north'}")
    shapes = array(runs=(8,), south_up=south_up, ringed=False)
    shapes = [shape for shape in shapes if not shape.part.startswith("strip")]
    report = checked(shapes, tmp_path)
    low, high = ("WL0", "WL7") if south_up else ("WL7", "WL0")
    assert f"no tap strip below the bottom word-line {low}" in report.failures
    assert f"no tap strip above the top word-line {high}" in report.failures
    assert report.strips == [] and report.out_of_reach == 0


def test_word_line_pins(tmp_path):
    print("the periphery alone, then a WL text with no met2.pin box")
    report = checked(periphery(1), tmp_path)
    assert "no word-line pin" in report.failures
    shapes = array() + [Shape("WL16", tech.MET2_LABEL, (100, 500, 100, 500), "WL16")]
    report = checked(shapes, tmp_path)
    assert report.failures == ["word-line text WL16 at x = 0.100, y = 0.500 um stands on no met2.pin box"]


# Wells and reach

def test_well_without_contacted_tap_fails(tmp_path):
    print("row WL3's N+ tap drawn without its licon")
    report = checked(without(array(), "WL3 N+ 0", tech.LICON), tmp_path)
    y = PERIPHERY + STRIP + 3 * ROW
    assert report.failures == [
        f"n-well at x = 0.000..5.100, y = {(y + 1400) / 1000:.3f}..{(y + ROW) / 1000:.3f} um holds no contacted N+ tap",
        f"p-diffusion at x = 1.355..3.745, y = {(y + 1550) / 1000:.3f}..{(y + 1700) / 1000:.3f} um "
        f"has no contacted N+ tap in its n-well within 15 um"]
    assert (report.untied_wells, report.out_of_reach, report.pieces["N+"][1]) == (1, 1, 1)


def reach_failures(shapes: list, tmp_path) -> list:
    failures = checked(shapes, tmp_path).failures
    return [failure for failure in failures if "diffusion at" in failure or "n-well at" in failure]


@pytest.mark.parametrize("dx, dy, ok", [(15000, 0, True), (15005, 0, False), (9000, 12000, True), (9005, 12000, False)])
def test_diffusion_reach_limit(dx, dy, ok, tmp_path):
    print(f"far corner of an n-diffusion {dx} nm east and {dy} nm north of its contacted P+ tap")
    diff = (1000 + dx, 1000 + dy, 1500 + dx, 1500 + dy)
    failures = reach_failures(tap("tap", "P+", (500, 500, 1500, 1500)) + diffusion("diff", "n", diff), tmp_path)
    expected = [] if ok else [f"n-diffusion at x = {diff[0] / 1000:.3f}..{diff[2] / 1000:.3f}, "
                              f"y = {diff[1] / 1000:.3f}..{diff[3] / 1000:.3f} um has no contacted P+ tap within 15 um"]
    assert failures == expected


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_nearest_contacted_tap_serves(order, tmp_path):
    print(f"a near and a far contacted P+ tap, {order}, then the near one without its licon")
    near = tap("near", "P+", (1000, 1000, 1500, 1500))
    far = tap("far", "P+", (30000, 1000, 30500, 1500))
    diff = diffusion("diff", "n", (1500, 14000, 2000, 14500))
    taps = near + far if order == "near first" else far + near
    assert reach_failures(taps + diff, tmp_path) == []
    assert len(reach_failures(without(taps, "near", tech.LICON) + diff, tmp_path)) == 1


@pytest.mark.parametrize("joined", [False, True])
def test_p_diffusion_needs_tap_of_its_own_well(joined, tmp_path):
    print(f"a p-diffusion 3 um from the only N+ tap, in {'the same' if joined else 'another'} n-well")
    wells = [(1000, 1000, 9000, 4000)] if joined else [(1000, 1000, 4000, 4000), (5270, 1000, 9000, 4000)]
    shapes = diffusion("diff", "p", (2000, 2000, 2500, 2500)) + tap("tap", "N+", (5500, 2000, 6000, 2500))
    failures = reach_failures(shapes + [Shape("well", tech.NWELL, well) for well in wells], tmp_path)
    expected = ["n-well at x = 1.000..4.000, y = 1.000..4.000 um holds no contacted N+ tap",
                "p-diffusion at x = 2.000..2.500, y = 2.000..2.500 um has no contacted N+ tap in its n-well "
                "within 15 um"]
    assert failures == ([] if joined else expected)


def test_p_diffusion_outside_well_fails(tmp_path):
    print("a p-diffusion beside an n-well that holds a contacted N+ tap")
    shapes = diffusion("diff", "p", (2000, 2000, 2500, 2500)) + [Shape("well", tech.NWELL, (10000, 1000, 12000, 4000))]
    shapes += tap("tap", "N+", (10500, 2000, 11000, 2500))
    failures = reach_failures(shapes, tmp_path)
    assert failures == ["p-diffusion at x = 2.000..2.500, y = 2.000..2.500 um lies in no n-well"]


# Rings

@pytest.mark.parametrize("kind", ["P+", "N+"])
@pytest.mark.parametrize("fault", ["licons", "gap"])
def test_broken_ring_fails(kind, fault, tmp_path):
    print(f"the {kind} ring {'drawn without licons' if fault == 'licons' else 'with a 5 nm gap in its south bar'}")
    shapes = array()
    if fault == "licons":
        shapes = without(shapes, f"{kind} ring", tech.LICON)
    else:
        bar = next(shape for shape in shapes if shape.part == f"{kind} ring" and shape.layer == tech.TAP)
        x0, y0, x1, y1 = bar.box
        index = shapes.index(bar)
        shapes[index:index + 1] = [replace(bar, box=(x0, y0, x0 + 1000, y1)), replace(bar, box=(x0 + 1005, y0, x1, y1))]
    report = checked(shapes, tmp_path)
    assert f"closed {kind} rings: 0, need exactly 1" in report.failures
    assert (report.p_rings, report.n_rings) == ((0, 1) if kind == "P+" else (1, 0))


def test_second_p_ring_fails(tmp_path):
    print("a second closed P+ ring beside row WL5")
    y = PERIPHERY + STRIP + 5 * ROW
    shapes = array()
    for bar in frame(130, y + 150, 1000, y + 1000, 290):
        shapes += tap("second ring", "P+", bar)
    report = checked(shapes, tmp_path)
    assert report.p_rings == 2
    assert "closed P+ rings: 2, need exactly 1" in report.failures


def test_n_ring_without_p_diffusion_fails(tmp_path):
    print("the periphery's pMOS diffusion left out, its N+ ring kept")
    report = checked(without(array(), "periphery p"), tmp_path)
    assert report.failures == ["closed N+ rings: 1, need 0, as the P+ ring holds no p-diffusion"]


def test_p_diffusion_outside_n_ring_fails(tmp_path):
    print("a p-diffusion in the ring's n-well under the N+ ring's south bar, inside the P+ ring")
    report = checked(array() + diffusion("stray", "p", (1355, 560, 2000, 710)), tmp_path)
    assert report.failures == ["p-diffusion at x = 1.355..2.000, y = 0.560..0.710 um inside the P+ ring "
                               "lies outside the N+ ring"]


def test_n_ring_outside_p_ring_fails(tmp_path):
    print("an N+ ring round the P+ ring, which holds a p-diffusion in a well with its own N+ tap")
    shapes = [Shape("well", tech.NWELL, bar) for bar in frame(0, 0, 12000, 12000, 2000)]
    shapes += [shape for bar in frame(500, 500, 11500, 11500, 290) for shape in tap("N+ ring", "N+", bar)]
    shapes += [shape for bar in frame(3000, 3000, 9000, 9000, 290) for shape in tap("P+ ring", "P+", bar)]
    shapes += [Shape("well", tech.NWELL, (4500, 4500, 7500, 7500))] + tap("tap", "N+", (6500, 6500, 7000, 7000))
    report = checked(shapes + diffusion("diff", "p", (5000, 5000, 5500, 5500)), tmp_path)
    assert (report.p_rings, report.n_rings) == (1, 1)
    assert "the N+ ring at x = 0.500..11.500, y = 0.500..11.500 um lies outside the P+ ring" in report.failures


def test_word_line_inside_ring_fails(tmp_path):
    print("a word-line pin drawn inside the guard ring")
    pin = [Shape("WL16", tech.MET2_PIN, (1400, 2300, 2400, 2440)),
           Shape("WL16", tech.MET2_LABEL, (1500, 2370, 1500, 2370), "WL16")]
    report = checked(array() + pin, tmp_path)
    assert "the P+ ring encloses word-line WL16 at y = 2.370 um" in report.failures


def test_diffusion_below_stack_strip_outside_ring_fails(tmp_path):
    print("an nMOS diffusion between the P+ ring and the stack's lowest strip, under the ring's own strip-like bars")
    shapes = array(spacer=2000) + diffusion("stray", "n", (1355, 5300, 2000, 5700))
    report = checked(shapes, tmp_path)
    assert report.failures == ["diffusion at x = 1.355..2.000, y = 5.300..5.700 um below the bitcell stack's lowest "
                               "tap strip lies outside the P+ ring"]


# Inputs that can't be checked

def test_unreadable_inputs_raise(tmp_path):
    print("a missing file, a garbled file, an empty file, a missing cell, two top cells, an empty cell, a slanted tap")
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
    with pytest.raises(TapError, match="no cell nocell"):
        check_taps(written(array(), tmp_path), "nocell")
    layout = db.Layout()
    layout.create_cell("blank")
    layout.create_cell("other")
    blank = tmp_path / "blank.gds"
    layout.write(str(blank))
    with pytest.raises(TapError, match="2 top cells"):
        check_taps(blank)
    with pytest.raises(TapError, match="cell blank is empty"):
        check_taps(blank, "blank")
    slanted = written(array(), tmp_path, "slanted")
    layout = db.Layout()
    layout.read(str(slanted))
    layer = layout.layer(tech.TAP.gds, tech.TAP.datatype)
    layout.top_cell().shapes(layer).insert(db.Polygon([db.Point(0, -3000), db.Point(1000, -3000), db.Point(0, -2000)]))
    layout.write(str(slanted))
    with pytest.raises(TapError, match="is not Manhattan"):
        check_taps(slanted)


def test_command_line(tmp_path, root):
    print("python -m wiscell check on a passing slice, a failing one and a missing file")
    good = written(array(), tmp_path, "good")
    bad = written(without(array(), "strip 2 N+ 0", tech.LICON), tmp_path, "bad")
    for path, code, last, line in ((good, 0, "taps: PASS", "closed P+ rings: 1"),
                                   (bad, 1, "taps: FAIL", "fail: no tap strip above the top word-line WL15"),
                                   (tmp_path / "none.gds", 2, "taps: FAIL", "taps: FAIL")):
        run = subprocess.run([sys.executable, "-m", "wiscell", "check", str(path)], cwd=root,
                             capture_output=True, text=True)
        print(path.name, run.returncode, run.stdout.splitlines()[-1:] , run.stderr.strip())
        assert run.returncode == code
        assert run.stdout.splitlines()[-1] == last and line in run.stdout.splitlines()


# The generator's own outputs

GENERATED = {"wiscell_column16": (16, 1), "wiscell_array8x8": (8, 8)}


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    from wiscell.primitives.column import Array
    from wiscell.views import gds
    folder = tmp_path_factory.mktemp("generated")
    paths = {}
    for name, (rows, columns) in GENERATED.items():
        paths[name] = folder / f"{name}.gds"
        gds.write(Array(rows, columns, name).layout(), paths[name])
    return paths


def edited(source, target, layer: tech.Layer, change) -> str:
    """Copy a GDS with the shapes of one layer replaced by change(region of that layer)."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.top_cells()[0]
    index = layout.layer(layer.gds, layer.datatype)
    # Copy the shapes out first: a region read through a shape iterator follows the cell as it changes
    shapes = db.Region(list(db.Region(cell.begin_shapes_rec(index)).each()))
    cell.shapes(index).clear()
    cell.shapes(index).insert(change(shapes, layout, cell))
    layout.write(str(target))
    return str(target)


@pytest.mark.parametrize("name", GENERATED)
def test_generator_outputs_pass(name, generated):
    report = check_taps(generated[name])
    print("\n".join(report.lines()))
    assert report.passed
    assert (report.p_rings, report.n_rings) == (1, 1)


def test_array_strip_with_one_column_left_out(generated, tmp_path):
    print("the strip above row 7 of the 8-column array loses column 5's piece of both tap rows")
    report = check_taps(generated["wiscell_array8x8"])
    top = report.strips[-1]
    from wiscell.primitives.guard_ring import MARGIN
    from wiscell.primitives.periphery import PITCH

    def cut(taps, layout, cell):
        scale = 1 / layout.dbu / 1000
        x0 = MARGIN + 5 * PITCH
        hole = db.Box(int(x0 * scale), int(top.y0 * 1000 * scale), int((x0 + PITCH) * scale), int(top.y1 * 1000 * scale))
        return taps - db.Region(hole)

    path = edited(generated["wiscell_array8x8"], tmp_path / "cut.gds", tech.TAP, cut)
    report = check_taps(path)
    assert report.failures
    print("\n".join(report.lines()))
    assert len(report.strips) == len(check_taps(generated["wiscell_array8x8"]).strips) - 1
    assert "no tap strip above the top word-line WL7" in report.failures


def test_slice_ring_without_licons(generated, tmp_path):
    print("the slice's guard rings lose their licons")
    report = check_taps(generated["wiscell_column16"])

    def strip_ring_licons(licons, layout, cell):
        taps = db.Region(cell.begin_shapes_rec(layout.layer(tech.TAP.gds, tech.TAP.datatype))).merged()
        rings = db.Region([polygon for polygon in taps.each() if polygon.holes()])
        return licons - licons.interacting(rings)

    path = edited(generated["wiscell_column16"], tmp_path / "bare.gds", tech.LICON, strip_ring_licons)
    bare = check_taps(path)
    print("\n".join(bare.lines()))
    assert bare.pieces["P+"][0] > 0
    assert report.passed and not bare.passed
    assert "closed P+ rings: 0, need exactly 1" in bare.failures


def test_array_without_its_bottom_strip(generated, tmp_path):
    print("the strip between row 0 and the guard rings loses its taps; the rings' north bars must not stand in for it")
    from wiscell.primitives.column import Array
    array = Array(8, 8, "wiscell_array8x8")
    bottom = array.periphery().height
    top = bottom + array.strip_piece().height

    def clear_band(shapes, layout, cell):
        return shapes - db.Region(db.Box(0, bottom, 10 ** 6, top))

    path = edited(generated["wiscell_array8x8"], tmp_path / "cut.gds", tech.TAP, clear_band)
    report = check_taps(path)
    print("\n".join(report.lines()))
    assert (report.p_rings, report.n_rings) == (1, 1)
    assert "no tap strip below the bottom word-line WL0" in report.failures
