"""Tap strip and guard ring check"""

import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from wiscell import tech
from wiscell.tech import RULES

# Most word-lines between two strips
MAX_ROWS = 8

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
    width: float          # cell width in um
    extent: tuple         # x extent of the diffusion in um, or None
    rows: dict            # word-line name -> y in um
    pieces: dict          # "P+" or "N+" -> (contacted, uncontacted) tap pieces
    strips: list          # south to north
    gaps: list            # word-lines between consecutive strips, south to north
    diffusions: int
    out_of_reach: int
    wells: int
    untied_wells: int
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
        for kind, (contacted, uncontacted) in self.pieces.items():
            lines.append(f"{kind} tap pieces: {contacted} contacted, {uncontacted} uncontacted and not counted")
        if self.extent:
            lines.append(f"diffusion x extent: {self.extent[0]:.3f}..{self.extent[1]:.3f} um")
        else:
            lines.append("diffusion x extent: none")
        lines.append(f"tap strips (contacted P+ and N+ each covering the whole diffusion x extent, no gap allowed): "
                     f"{len(self.strips)}")
        for number, strip in enumerate(self.strips, 1):
            lines.append(f"  strip {number}: y = {strip.y0:.3f}..{strip.y1:.3f} um")
        lines.append(f"rows between consecutive strips: {', '.join(str(gap) for gap in self.gaps) or 'none'}")
        lines.append(f"diffusions checked: {self.diffusions}, out of reach: {self.out_of_reach}")
        lines.append(f"n-well regions checked: {self.wells}, without a contacted N+ tap: {self.untied_wells}")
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


def inside(shape, area: db.Region) -> bool:
    return not db.Region(shape).inside(area).is_empty()


def holes(polygon: db.Polygon) -> db.Region:
    return db.Region(db.Polygon(list(polygon.each_point_hull()))) - db.Region(polygon)


# Check steps

@dataclass(frozen=True)
class Layers:
    """The merged wells and implants, taps, contacts, diffusion and poly of one cell, in database units."""

    dbu: float
    nwell: db.Region
    nsdm: db.Region
    psdm: db.Region
    tap: db.Region
    licon: db.Region
    diff: db.Region
    poly: db.Region
    outline: db.Box
    width: int

    def um(self, value: int) -> float:
        return value * self.dbu

    def where(self, box: db.Box) -> str:
        return (f"x = {self.um(box.left):.3f}..{self.um(box.right):.3f}, "
                f"y = {self.um(box.bottom):.3f}..{self.um(box.top):.3f} um")


def read_layers(layout, cell) -> Layers:
    outline = cell.bbox()
    boundary = region(layout, cell, tech.BOUNDARY)
    return Layers(layout.dbu,
                  region(layout, cell, tech.NWELL).merged(),
                  region(layout, cell, tech.NSDM).merged(),
                  region(layout, cell, tech.PSDM).merged(),
                  region(layout, cell, tech.TAP),
                  region(layout, cell, tech.LICON),
                  region(layout, cell, tech.DIFF),
                  region(layout, cell, tech.POLY),
                  outline,
                  boundary.bbox().width() if not boundary.is_empty() else outline.width())


def contacted_taps(layers: Layers) -> tuple:
    """(contacted and uncontacted piece counts by kind, contacted P+ taps, contacted N+ taps).

    A merged piece counts whole once one licon lands on it, so an uncontacted tap
    that abuts a contacted one of its kind counts too.
    """
    pieces, contacted = {}, {}
    drawn_by_kind = (("P+", (layers.tap & layers.psdm) - layers.nwell), ("N+", layers.tap & layers.nsdm & layers.nwell))
    for kind, drawn in drawn_by_kind:
        drawn = drawn.merged()
        contacted[kind] = drawn.overlapping(layers.licon)
        pieces[kind] = (contacted[kind].count(), drawn.not_overlapping(layers.licon).count())
    return pieces, contacted["P+"], contacted["N+"]


def word_lines(layout, cell, layers: Layers, failures: list) -> tuple:
    """The lowest y of each word-line pin by name, and every pinned word-line text as (name, point)."""
    pin_boxes = region(layout, cell, tech.MET2_PIN)
    heights = {}
    pinned = []
    texts = db.Texts(cell.begin_shapes_rec(layout.layer(tech.MET2_LABEL.gds, tech.MET2_LABEL.datatype)))
    for text in texts.each():
        if not WORD_LINE.fullmatch(text.string):
            continue
        point = db.Point(text.x, text.y)
        if not any(polygon.inside(point) for polygon in pin_boxes.each()):
            failures.append(f"word-line text {text.string} at x = {layers.um(text.x):.3f}, y = {layers.um(text.y):.3f} um "
                            f"stands on no met2.pin box")
            continue
        heights.setdefault(text.string, set()).add(text.y)
        pinned.append((text.string, point))
    for name, ys in sorted(heights.items()):
        if len(ys) > 1:
            failures.append(f"word-line {name} stands at {len(ys)} heights, "
                            f"y = {', '.join(f'{layers.um(y):.3f}' for y in sorted(ys))} um")
    rows = {name: min(ys) for name, ys in heights.items()}
    if not rows:
        failures.append("no word-line pin")
    return rows, pinned


def tap_strips(layers: Layers, ptap: db.Region, ntap: db.Region, west: int, east: int) -> list:
    """Bands clear of poly and diff in which both tap kinds span the diffusion from west to east.

    Require full cover with no gap at all. A correct strip spans the whole extent,
    and any allowance would hide one column's missing piece on a wide enough array.
    A closed ring's bars are no strip, so that the rings can't stand in for a missing one.
    """
    strips = []
    loose = [db.Region([polygon for polygon in taps.each() if not polygon.holes()]) for taps in (ptap, ntap)]
    outline = layers.outline
    clear = bands([polygon.bbox() for polygon in (layers.poly + layers.diff).each()], outline.bottom, outline.top)
    for y0, y1 in clear:
        band = db.Region(db.Box(outline.left, y0, outline.right, y1))
        cover = [covered([(piece.left, piece.right) for piece in boxes(taps & band)], west, east) for taps in loose]
        if all(length == east - west for length in cover):
            strips.append((y0, y1))
    return strips


def rows_between_strips(layers: Layers, rows: dict, centers: list, failures: list) -> list:
    """Check for a strip below and above the word-lines; return the word-lines between consecutive strips."""
    gaps = []
    if not rows:
        return gaps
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
            failures.append(f"{count} rows between the tap strips at y = {layers.um(lower):.3f} and "
                            f"{layers.um(upper):.3f} um, more than {MAX_ROWS}")
    return gaps


def tied_wells(layers: Layers, ntap: db.Region, failures: list) -> tuple:
    """(wells, the contacted N+ tap boxes of each well, the count of wells without one)."""
    wells = list(layers.nwell.each())
    ntap_boxes = [boxes(ntap & db.Region(well)) for well in wells]
    untied = 0
    for well, taps in zip(wells, ntap_boxes):
        if not taps:
            failures.append(f"n-well at {layers.where(well.bbox())} holds no contacted N+ tap")
            untied += 1
    return wells, ntap_boxes, untied


def latch_up_reach(layers: Layers, diff_boxes: list, ptap: db.Region, wells: list, ntap_boxes: list,
                   failures: list) -> tuple:
    """(p-diffusion boxes, count of diffusions out of reach of a contacted tap of the other kind).

    Each diff box is judged against one tap box at a time: distance to a box is
    convex, so four corners in reach put the whole diff box in reach. A diff box
    that only the union of two taps covers fails, which errs on the safe side, as
    does judging a diff drawn as a polygon by its bounding box.
    """
    limit = RULES.tap_distance / (layers.dbu * 1000)
    reach = f"{RULES.tap_distance / 1000:g} um"
    ptap_boxes = boxes(ptap)
    p_diffs = []
    out_of_reach = 0
    for box in diff_boxes:
        is_n, is_p = inside(box, layers.nsdm), inside(box, layers.psdm)
        if is_n == is_p:
            implants = "both nsdm and psdm" if is_n else "neither nsdm nor psdm"
            failures.append(f"diffusion at {layers.where(box)} lies in {implants}")
            out_of_reach += 1
            continue
        if is_n:
            if not any(corners_within(box, piece, limit) for piece in ptap_boxes):
                failures.append(f"n-diffusion at {layers.where(box)} has no contacted P+ tap within {reach}")
                out_of_reach += 1
            continue
        p_diffs.append(box)
        home = next((index for index, well in enumerate(wells) if inside(box, db.Region(well))), None)
        if home is None:
            failures.append(f"p-diffusion at {layers.where(box)} lies in no n-well")
            out_of_reach += 1
        elif not any(corners_within(box, piece, limit) for piece in ntap_boxes[home]):
            failures.append(f"p-diffusion at {layers.where(box)} has no contacted N+ tap in its n-well within {reach}")
            out_of_reach += 1
    return p_diffs, out_of_reach


def ring_contents(layers: Layers, p_ring: db.Polygon, n_rings: list, p_diffs: list, failures: list) -> db.Region:
    """Check the N+ ring and the p-diffusion inside the one P+ ring; return the P+ ring's hole."""
    p_hole = holes(p_ring)
    enclosed = [box for box in p_diffs if not db.Region(box).overlapping(p_hole).is_empty()]
    if enclosed and len(n_rings) != 1:
        failures.append(f"closed N+ rings: {len(n_rings)}, need exactly 1")
        failures.append("p-diffusion inside the P+ ring not judged, for want of a single closed N+ ring")
    elif not enclosed and n_rings:
        failures.append(f"closed N+ rings: {len(n_rings)}, need 0, as the P+ ring holds no p-diffusion")
    elif enclosed:
        if not inside(n_rings[0], p_hole):
            failures.append(f"the N+ ring at {layers.where(n_rings[0].bbox())} lies outside the P+ ring")
        n_hole = holes(n_rings[0])
        for box in enclosed:
            if not inside(box, n_hole):
                failures.append(f"p-diffusion at {layers.where(box)} inside the P+ ring lies outside the N+ ring")
    return p_hole


def ring_placement(layers: Layers, p_hole: db.Region, pinned: list, rows: dict, strips: list, centers: list,
                   diff_boxes: list, failures: list) -> None:
    """Keep the bitcells out of the P+ ring and the periphery in it.

    The periphery is the diffusion below the stack's lowest strip, which is the
    highest strip below the bottom word-line.
    """
    for name, point in sorted(pinned, key=lambda item: (item[1].y, item[0])):
        if any(polygon.inside(point) for polygon in p_hole.each()):
            failures.append(f"the P+ ring encloses word-line {name} at y = {layers.um(point.y):.3f} um")
    below = [y0 for (y0, y1), center in zip(strips, centers) if rows and center < min(rows.values())]
    if not below:
        failures.append("periphery not judged, for want of a tap strip below the bottom word-line")
    for box in diff_boxes if below else []:
        if box.top <= max(below) and not inside(box, p_hole):
            failures.append(f"diffusion at {layers.where(box)} below the bitcell stack's lowest tap strip "
                            f"lies outside the P+ ring")


# Check

def check_taps(gds: Path, cell_name: str = None) -> TapReport:
    """Count the tap strips, tap reach and guard rings of a column or array from its GDS alone."""
    layout, cell = read_cell(gds, cell_name)
    layers = read_layers(layout, cell)
    failures = []

    # Refuse a non-Manhattan tap
    boxes(layers.tap)

    # Contacted taps and word-lines
    pieces, ptap, ntap = contacted_taps(layers)
    rows, pinned = word_lines(layout, cell, layers, failures)

    # Diffusion extent that every strip must cover
    diff_boxes = [polygon.bbox() for polygon in layers.diff.each()]
    strips = []
    if diff_boxes:
        west = min(box.left for box in diff_boxes)
        east = max(box.right for box in diff_boxes)
        strips = tap_strips(layers, ptap, ntap, west, east)
    else:
        failures.append("no diffusion to check")
    centers = [(y0 + y1) / 2 for y0, y1 in strips]

    # Strips, wells and latch-up reach
    gaps = rows_between_strips(layers, rows, centers, failures)
    wells, ntap_boxes, untied = tied_wells(layers, ntap, failures)
    p_diffs, out_of_reach = latch_up_reach(layers, diff_boxes, ptap, wells, ntap_boxes, failures)

    # Closed rings
    p_rings = [polygon for polygon in ptap.each() if polygon.holes()]
    n_rings = [polygon for polygon in ntap.each() if polygon.holes()]
    if len(p_rings) != 1:
        failures.append(f"closed P+ rings: {len(p_rings)}, need exactly 1")
        failures.append("N+ ring and ring contents not judged, for want of a single closed P+ ring")
    else:
        p_hole = ring_contents(layers, p_rings[0], n_rings, p_diffs, failures)
        ring_placement(layers, p_hole, pinned, rows, strips, centers, diff_boxes, failures)

    um = layers.um
    return TapReport(cell.name, um(layers.width), (um(west), um(east)) if diff_boxes else None,
                     {name: um(y) for name, y in rows.items()}, pieces,
                     [Strip(um(y0), um(y1)) for y0, y1 in strips], gaps, len(diff_boxes), out_of_reach,
                     len(wells), untied, len(p_rings), len(n_rings), failures)
