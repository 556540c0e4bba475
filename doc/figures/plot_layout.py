#!/usr/bin/env python3
"""Layout plot of a cell from its GDS"""

import argparse
import re
import sys
from pathlib import Path

import klayout.db as db

# Drawn layers, bottom first, as (GDS layer, datatype, name, colour, opacity)
LAYERS = [
    (64, 20, "nwell", "#8fbf8f", 0.35),
    (65, 20, "diff", "#3c9a3c", 0.8),
    (65, 44, "tap", "#b06020", 0.8),
    (66, 20, "poly", "#d03030", 0.8),
    (67, 20, "li1", "#7060c0", 0.45),
    (68, 20, "met1", "#3080e0", 0.45),
    (69, 20, "met2", "#e0a020", 0.4),
    (70, 20, "met3", "#a040a0", 0.45),
]

# Scale of the drawing, in SVG units per um
SCALE = 10

# Bit-line pins on met1, as BL in a slice and BL0 to BL7 in an array
BIT_LINE = re.compile(r"BL\d*")


def polygon_path(polygon, height_um: float) -> str:
    """An SVG path of one merged polygon and its holes, with y turned to run down."""
    def ring(points):
        return "M" + " L".join(f"{p.x / 1000 * SCALE:.2f},{(height_um - p.y / 1000) * SCALE:.2f}" for p in points) + " Z"
    parts = [ring(list(polygon.each_point_hull()))]
    parts += [ring(list(polygon.each_point_hole(hole))) for hole in range(polygon.holes())]
    return " ".join(parts)


def bit_lines(layout, cell) -> list:
    """(name, x in um) of each bit-line pin, west to east, from the met1 labels that stand on met1 pins."""
    labels, pins = layout.find_layer(68, 5), layout.find_layer(68, 16)
    if labels is None or pins is None:
        raise SystemExit(f"plot_layout: {cell.name} has no met1 pin or label layer")
    boxes = db.Region(cell.begin_shapes_rec(pins))
    found = {}
    for text in db.Texts(cell.begin_shapes_rec(labels)).each():
        if BIT_LINE.fullmatch(text.string) and boxes.interacting(db.Texts(text)).count():
            found.setdefault(text.string, set()).add(text.x)
    if not found:
        raise SystemExit(f"plot_layout: {cell.name} has no bit-line pin")
    for name, xs in found.items():
        if len(xs) > 1:
            raise SystemExit(f"plot_layout: {name} stands at {len(xs)} places across the cell")
    return sorted(((name, xs.pop() * layout.dbu) for name, xs in found.items()), key=lambda item: item[1])


def plot(gds: Path, out: Path) -> None:
    if not gds.is_file():
        raise SystemExit(f"plot_layout: {gds}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SystemExit(f"plot_layout: {gds}: not a readable GDS file ({error})") from error
    cell = layout.top_cell()
    box = cell.dbbox()
    width, height = box.width(), box.height()
    print(f"plotting {cell.name}: {width:.3f} x {height:.3f} um")
    columns = bit_lines(layout, cell)
    print("bit-line pins at x = " + ", ".join(f"{name} {x:.3f}" for name, x in columns) + " um")
    if len(columns) > 1:
        spacings = [b[1] - a[1] for a, b in zip(columns, columns[1:])]
        print(f"column pitch: {min(spacings):.3f} to {max(spacings):.3f} um between neighbouring BL pins")

    lines = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{width * SCALE:.0f}" height="{height * SCALE:.0f}" '
        f'viewBox="0 0 {width * SCALE:.2f} {height * SCALE:.2f}">',
        f"<!-- {cell.name} from {gds.name}, written by doc/figures/plot_layout.py; do not edit -->",
        f'<rect width="100%" height="100%" fill="white"/>',
    ]
    for number, datatype, name, colour, opacity in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        paths = [polygon_path(polygon, height) for polygon in region.each()]
        if paths:
            lines.append(f'<path id="{name}" fill="{colour}" fill-opacity="{opacity}" fill-rule="evenodd" '
                         f'd="{" ".join(paths)}"/>')

    # Name each word-line at the east edge
    labels = layout.find_layer(69, 5)
    if labels is not None:
        for shape in cell.shapes(labels).each():
            if shape.is_text() and shape.text_string.startswith("WL"):
                y = (height - shape.text_pos.y / 1000) * SCALE
                lines.append(f'<text x="{width * SCALE - 2:.2f}" y="{y:.2f}" font-size="6" text-anchor="end" '
                             f'font-family="sans-serif">{shape.text_string}</text>')
    lines.append("</svg>")
    out.write_text("\n".join(lines) + "\n")
    print(f"wrote {out}")


def main() -> int:
    parser = argparse.ArgumentParser(description="Plot a cell's layout from its GDS as SVG")
    parser.add_argument("gds", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args()
    plot(args.gds, args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
