"""GDS writer"""

import klayout.db as db

from wiscell import tech
from wiscell.geometry import Drawing


def to_layout(drawings: list) -> db.Layout:
    """Build a klayout layout with one flat cell for each drawing, at 1 nm database units."""
    layout = db.Layout()
    layout.dbu = 0.001
    for drawing in drawings:
        cell = layout.create_cell(drawing.name)
        for shape in drawing.shapes:
            index = layout.layer(shape.layer.gds, shape.layer.datatype)
            box = shape.box
            cell.shapes(index).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
        for label in drawing.labels:
            index = layout.layer(label.layer.gds, label.layer.datatype)
            cell.shapes(index).insert(db.Text(label.text, db.Trans(label.x, label.y)))
        for pin in drawing.pins:
            pin_layer = tech.PIN_OF[pin.layer]
            label_layer = tech.LABEL_OF[pin.layer]
            box = pin.box
            cell.shapes(layout.layer(pin_layer.gds, pin_layer.datatype)).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
            x, y = box.center
            cell.shapes(layout.layer(label_layer.gds, label_layer.datatype)).insert(db.Text(pin.name, db.Trans(x, y)))
    return layout


def write(drawing: Drawing, path) -> None:
    """Write one drawing as a GDS file whose top cell carries its name."""
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    to_layout([drawing]).write(str(path), options)
