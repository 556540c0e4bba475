"""Tap strip and guard ring check"""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from wiscell import tech
from wiscell.tech import RULES

# Most word-lines between two strips
MAX_ROWS = 8

# Share of the column's width, in tenths, that each tap row of a strip covers
STRIP_COVER = 9

WORD_LINE = re.compile(r"WL(\d+)")


class TapError(RuntimeError):
    """A GDS that the tap check can't read or judge."""


@dataclass(frozen=True)
class Strip:
    """A tap strip: a band clear of poly and diff, in um."""

    y0: float
    y1: float

    @property
    def center(self) -> float:
        return (self.y0 + self.y1) / 2


@dataclass
class TapReport:
    cell: str
    width: float          # column width in um
    rows: dict            # word-line name -> y in um
    strips: list          # south to north
    gaps: list            # word-lines between consecutive strips, south to north
    diffusions: int
    out_of_reach: int
    p_rings: int
    n_rings: int
    failures: list

    @property
    def passed(self) -> bool:
        return not self.failures

    def lines(self) -> list:
        lines = [f"cell {self.cell}: {self.width:.3f} um wide"]
        if self.rows:
            ordered = sorted(self.rows, key=lambda name: self.rows[name])
            lines.append(f"rows (word-lines): {len(self.rows)}, {ordered[0]} at y = {self.rows[ordered[0]]:.3f} um "
                         f"to {ordered[-1]} at y = {self.rows[ordered[-1]]:.3f} um")
        else:
            lines.append("rows (word-lines): 0")
        lines.append(f"tap strips: {len(self.strips)}")
        for number, strip in enumerate(self.strips, 1):
            lines.append(f"  strip {number}: y = {strip.y0:.3f}..{strip.y1:.3f} um")
        lines.append(f"rows between consecutive strips: {', '.join(str(gap) for gap in self.gaps) or 'none'}")
        lines.append(f"diffusions checked: {self.diffusions}, out of reach: {self.out_of_reach}")
        lines.append(f"closed P+ rings: {self.p_rings}")
        lines.append(f"closed N+ rings: {self.n_rings}")
        lines += [f"fail: {failure}" for failure in self.failures]
        lines.append(f"taps: {'PASS' if self.passed else 'FAIL'}")
        return lines


# Reading

def read_cell(gds: Path, cell_name: str = None) -> tuple:
    """Return the layout and the named cell, or the single top cell."""
    path = Path(gds)
    if not path.is_file():
        raise TapError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TapError(f"{path}: not a readable GDS file ({error})") from error
    if cell_name is None:
        tops = [cell.name for cell in layout.top_cells()]
        if len(tops) != 1:
            raise TapError(f"{path}: {len(tops)} top cells ({', '.join(tops) or 'none'}); name one")
        cell_name = tops[0]
    if not layout.has_cell(cell_name):
        raise TapError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    if cell.bbox().empty():
        raise TapError(f"{path}: cell {cell_name} is empty")
    return layout, cell


def region(layout, cell, layer) -> db.Region:
    return db.Region(cell.begin_shapes_rec(layout.layer(layer.gds, layer.datatype)))


def boxes(area: db.Region) -> list:
    """Cut a merged region into boxes."""
    pieces = []
    for polygon in area.merged().decompose_convex_to_region().each():
        if not polygon.is_box():
            raise TapError(f"tap piece {polygon} is not Manhattan; the check reads boxes only")
        pieces.append(polygon.bbox())
    return pieces


def corners_within(box: db.Box, tap: db.Box, limit: float) -> bool:
    """Whether all four corners of box lie within limit of tap, in database units."""
    for x in (box.left, box.right):
        for y in (box.bottom, box.top):
            dx = max(tap.left - x, 0, x - tap.right)
            dy = max(tap.bottom - y, 0, y - tap.top)
            if dx * dx + dy * dy > limit * limit:
                return False
    return True


def covered(spans: list, x0: int, x1: int) -> int:
    """Length of x0..x1 that the union of spans covers."""
    total = 0
    end = x0
    for start, stop in sorted(spans):
        start, stop = max(start, end), min(stop, x1)
        if stop > start:
            total += stop - start
            end = stop
    return total


def bands(shapes: list, bottom: int, top: int) -> list:
    """Gaps between the y projections of shapes, and beyond the outermost, within bottom..top."""
    found = []
    y = bottom
    for y0, y1 in sorted((box.bottom, box.top) for box in shapes):
        if y0 > y:
            found.append((y, y0))
        y = max(y, y1)
    if top > y:
        found.append((y, top))
    return found


def inside(box: db.Box, area: db.Region) -> bool:
    return not db.Region(box).inside(area).is_empty()


def holes(polygon: db.Polygon) -> db.Region:
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


# Check

def check_taps(gds: Path, cell_name: str = None) -> TapReport:
    """Count the tap strips, tap reach and guard rings of a column from its GDS alone."""
    layout, cell = read_cell(gds, cell_name)
    dbu = layout.dbu
    failures = []

    def um(value: int) -> float:
        return value * dbu

    def where(box: db.Box) -> str:
        return f"x = {um(box.left):.3f}..{um(box.right):.3f}, y = {um(box.bottom):.3f}..{um(box.top):.3f} um"

    # Layers and tap kinds
    nwell = region(layout, cell, tech.NWELL).merged()
    nsdm = region(layout, cell, tech.NSDM).merged()
    psdm = region(layout, cell, tech.PSDM).merged()
    tap = region(layout, cell, tech.TAP)
    diff = region(layout, cell, tech.DIFF)
    poly = region(layout, cell, tech.POLY)
    ptap = ((tap & psdm) - nwell).merged()
    ntap = (tap & nsdm & nwell).merged()

    # Column outline
    outline = cell.bbox()
    boundary = region(layout, cell, tech.BOUNDARY)
    column = boundary.bbox() if not boundary.is_empty() else outline

    # Word-line pins
    pin_boxes = region(layout, cell, tech.MET2_PIN)
    heights = {}
    pinned = []
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(tech.MET2_LABEL.gds, tech.MET2_LABEL.datatype)))
    for text in texts.each():
        if not WORD_LINE.fullmatch(text.string):
            continue
        point = db.Point(text.x, text.y)
        if not any(polygon.inside(point) for polygon in pin_boxes.each()):
            failures.append(f"word-line text {text.string} at x = {um(text.x):.3f}, y = {um(text.y):.3f} um "
                            f"stands on no met2.pin box")
            continue
        heights.setdefault(text.string, set()).add(text.y)
        pinned.append((text.string, point))
    for name, ys in sorted(heights.items()):
        if len(ys) > 1:
            failures.append(f"word-line {name} stands at {len(ys)} heights, "
                            f"y = {', '.join(f'{um(y):.3f}' for y in sorted(ys))} um")
    rows = {name: min(ys) for name, ys in heights.items()}
    if not rows:
        failures.append("no word-line pin")

    # Tap strips: bands clear of poly and diff in which both tap rows span the column
    strips = []
    for y0, y1 in bands([polygon.bbox() for polygon in (poly + diff).each()], outline.bottom, outline.top):
        band = db.Region(db.Box(outline.left, y0, outline.right, y1))
        cover = [covered([(piece.left, piece.right) for piece in boxes(taps & band)], column.left, column.right)
                 for taps in (ptap, ntap)]
        if all(10 * length >= STRIP_COVER * column.width() for length in cover):
            strips.append((y0, y1))
    centers = [(y0 + y1) / 2 for y0, y1 in strips]

    # Strips at both ends and rows between them
    gaps = []
    if rows:
        bottom = min(rows, key=lambda name: (rows[name], name))
        top = max(rows, key=lambda name: (rows[name], name))
        if not any(center < rows[bottom] for center in centers):
            failures.append(f"no tap strip below the bottom word-line {bottom}")
        if not any(center > rows[top] for center in centers):
            failures.append(f"no tap strip above the top word-line {top}")
        for lower, upper in zip(centers, centers[1:]):
            count = sum(1 for y in rows.values() if lower < y < upper)
            gaps.append(count)
            if count > MAX_ROWS:
                failures.append(f"{count} rows between the tap strips at y = {um(lower):.3f} and "
                                f"{um(upper):.3f} um, more than {MAX_ROWS}")

    # Latch-up reach. Each diff box is judged against one tap box at a time: distance to a box is
    # convex, so four corners in reach put the whole diff box in reach. A diff box that only the
    # union of two taps covers fails, which errs on the safe side.
    limit = RULES.tap_distance / (dbu * 1000)
    ptap_boxes = boxes(ptap)
    wells = list(nwell.each())
    ntap_boxes = [boxes(ntap & db.Region(well)) for well in wells]
    # Judge a diff drawn as a polygon by its bounding box, which errs on the safe side
    diff_boxes = [polygon.bbox() for polygon in diff.each()]
    p_diffs = []
    out_of_reach = 0
    for box in diff_boxes:
        is_n, is_p = inside(box, nsdm), inside(box, psdm)
        if is_n == is_p:
            implants = "both nsdm and psdm" if is_n else "neither nsdm nor psdm"
            failures.append(f"diffusion at {where(box)} lies in {implants}")
            out_of_reach += 1
            continue
        if is_n:
            if not any(corners_within(box, piece, limit) for piece in ptap_boxes):
                failures.append(f"n-diffusion at {where(box)} has no P+ tap within {RULES.tap_distance / 1000:g} um")
                out_of_reach += 1
            continue
        p_diffs.append(box)
        home = next((index for index, well in enumerate(wells) if inside(box, db.Region(well))), None)
        if home is None:
            failures.append(f"p-diffusion at {where(box)} lies in no n-well")
            out_of_reach += 1
        elif not any(corners_within(box, piece, limit) for piece in ntap_boxes[home]):
            failures.append(f"p-diffusion at {where(box)} has no N+ tap in its n-well within "
                            f"{RULES.tap_distance / 1000:g} um")
            out_of_reach += 1
    if not diff_boxes:
        failures.append("no diffusion to check")

    # Closed rings
    p_rings = [polygon for polygon in ptap.each() if polygon.holes()]
    n_rings = [polygon for polygon in ntap.each() if polygon.holes()]
    if len(p_rings) != 1:
        failures.append(f"closed P+ rings: {len(p_rings)}, need exactly 1")
        failures.append("N+ ring and ring contents not judged, for want of a single closed P+ ring")
    else:
        p_hole = holes(p_rings[0])
        enclosed = [box for box in p_diffs if not db.Region(box).overlapping(p_hole).is_empty()]
        if enclosed and len(n_rings) != 1:
            failures.append(f"closed N+ rings: {len(n_rings)}, need exactly 1")
            failures.append("p-diffusion inside the P+ ring not judged, for want of a single closed N+ ring")
        elif not enclosed and n_rings:
            failures.append(f"closed N+ rings: {len(n_rings)}, need 0, as the P+ ring holds no p-diffusion")
        elif enclosed:
            n_hole = holes(n_rings[0])
            for box in enclosed:
                if not inside(box, n_hole):
                    failures.append(f"p-diffusion at {where(box)} inside the P+ ring lies outside the N+ ring")

        # Keep the bitcells out of the ring, and the periphery in it
        for name, point in sorted(pinned, key=lambda item: (item[1].y, item[0])):
            if any(polygon.inside(point) for polygon in p_hole.each()):
                failures.append(f"the P+ ring encloses word-line {name} at y = {um(point.y):.3f} um")
        below = [(y0, y1) for (y0, y1), center in zip(strips, centers) if rows and center < min(rows.values())]
        if below:
            floor = below[0][0]
            for box in diff_boxes:
                if box.top <= floor and not inside(box, p_hole):
                    failures.append(f"diffusion at {where(box)} below the lowest tap strip lies outside the P+ ring")

    return TapReport(cell.name, um(column.width()), {name: um(y) for name, y in rows.items()},
                     [Strip(um(y0), um(y1)) for y0, y1 in strips], gaps, len(diff_boxes), out_of_reach,
                     len(p_rings), len(n_rings), failures)
