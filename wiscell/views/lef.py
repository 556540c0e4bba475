"""LEF abstracts"""

from wiscell import tech
from wiscell.geometry import Drawing
from wiscell.units import um_text


def rect_line(box) -> str:
    return f"RECT {um_text(box.x0)} {um_text(box.y0)} {um_text(box.x1)} {um_text(box.y1)} ;"


def text(drawing: Drawing) -> str:
    """Return the LEF macro of a drawing: its pins, and every other routing shape as obstruction."""
    outline = drawing.outline()
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {drawing.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {drawing.name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {um_text(outline.width)} BY {um_text(outline.height)} ;",
        "  SYMMETRY X Y ;",
    ]
    pin_shapes = set()
    names = []
    for pin in drawing.pins:
        if pin.name not in names:
            names.append(pin.name)
    for name in names:
        pins = [pin for pin in drawing.pins if pin.name == name]
        first = pins[0]
        lines += [f"  PIN {name}", f"    DIRECTION {first.direction} ;", f"    USE {first.use} ;", "    PORT"]
        for pin in pins:
            lines += [f"      LAYER {tech.LEF_NAME[pin.layer]} ;", f"        {rect_line(pin.box)}"]
            pin_shapes.add((pin.layer, pin.box))
        lines += ["    END", f"  END {name}"]
    obstruction = []
    for layer in tech.LEF_NAME:
        boxes = [shape.box for shape in drawing.shapes
                 if shape.layer == layer and (layer, shape.box) not in pin_shapes]
        if boxes:
            obstruction.append(f"    LAYER {tech.LEF_NAME[layer]} ;")
            obstruction += [f"      {rect_line(box)}" for box in sorted(boxes, key=lambda b: (b.y0, b.x0, b.y1, b.x1))]
    if obstruction:
        lines += ["  OBS"] + obstruction + ["  END"]
    lines += [f"END {drawing.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(drawing: Drawing, path) -> None:
    with open(path, "w") as handle:
        handle.write(text(drawing))
