"""Net extraction with KLayout"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from wiscell import tech


class ConnectivityError(RuntimeError):
    """A cell whose nets could not be extracted or whose wiring is wrong."""


@dataclass(frozen=True)
class Nets:
    pins: dict        # label text -> net id
    wells: list       # net id of each n-well piece
    ntaps: list       # net id of each N+ tap piece
    ptaps: list       # net id of each P+ tap piece

    def net_of(self, pin: str) -> int:
        if pin not in self.pins:
            raise ConnectivityError(f"no label {pin} on metal")
        return self.pins[pin]


def extract(gds: Path, cell_name: str) -> Nets:
    """Extract the nets of cell_name in gds from the GDS alone.

    It finds which labelled pins share a net and which net each n-well and
    each tap is tied to. It stands in for LVS where sign-off can't judge a
    cell, such as a tap strip, which holds no device.
    """
    path = Path(gds)
    if not path.is_file():
        raise ConnectivityError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ConnectivityError(f"{path}: not a readable GDS file ({error})") from error
    if not layout.has_cell(cell_name):
        raise ConnectivityError(f"{path}: no cell {cell_name}")
    cell = layout.cell(cell_name)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def layer(item, name):
        return l2n.make_layer(layout.layer(item.gds, item.datatype), name)

    # Conductors and the tap kinds
    nwell = layer(tech.NWELL, "nwell")
    tap = layer(tech.TAP, "tap")
    nsdm = layer(tech.NSDM, "nsdm")
    psdm = layer(tech.PSDM, "psdm")
    licon = layer(tech.LICON, "licon")
    li = layer(tech.LI, "li")
    mcon = layer(tech.MCON, "mcon")
    met1 = layer(tech.MET1, "met1")
    via1 = layer(tech.VIA1, "via1")
    met2 = layer(tech.MET2, "met2")
    ntap = tap & nsdm
    ptap = tap & psdm
    l2n.register(ntap, "ntap")
    l2n.register(ptap, "ptap")

    # Declare every conductor, then connect each layer to the next
    for conductor in (nwell, ntap, ptap, licon, li, mcon, met1, via1, met2):
        l2n.connect(conductor)
    for lower, upper in ((nwell, ntap), (ntap, licon), (ptap, licon), (licon, li), (li, mcon),
                         (mcon, met1), (met1, via1), (via1, met2)):
        l2n.connect(lower, upper)
    labels = {}
    for metal, label in ((li, tech.LI_LABEL), (met1, tech.MET1_LABEL), (met2, tech.MET2_LABEL)):
        text = l2n.make_text_layer(layout.layer(label.gds, label.datatype), f"{label.name}_text")
        l2n.connect(metal, text)
        labels[label] = (metal, text)
    l2n.extract_netlist()

    # Each net gets the cluster id that probing returns
    def net_id(region, point):
        net = l2n.probe_net(region, point)
        if net is None:
            raise ConnectivityError(f"{cell_name}: nothing to probe at {point}")
        return net.cluster_id

    pins = {}
    dbu = layout.dbu
    for label, (metal, _) in labels.items():
        index = layout.layer(label.gds, label.datatype)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = db.Point(shape.text.x, shape.text.y)
            net = l2n.probe_net(metal, point)
            if net is None:
                raise ConnectivityError(f"{cell_name}: label {shape.text.string} at {point.x * dbu:.3f}, {point.y * dbu:.3f} um is on no {label.name.split('.')[0]}")
            previous = pins.setdefault(shape.text.string, net.cluster_id)
            if previous != net.cluster_id:
                raise ConnectivityError(f"{cell_name}: label {shape.text.string} stands on two nets")

    # Probe each merged piece at the mean of the corners of its first convex part, which lies inside it
    def pieces(region):
        ids = []
        for polygon in region.merged().each():
            part = next(db.Region(polygon).decompose_convex_to_region().each())
            corners = list(part.each_point_hull())
            point = db.Point(sum(c.x for c in corners) // len(corners), sum(c.y for c in corners) // len(corners))
            ids.append(net_id(region, point))
        return ids

    return Nets(pins, pieces(nwell), pieces(ntap), pieces(ptap))


def check_tap_strip(gds: Path, cell_name: str, rails: list) -> list:
    """Return the faults found in a tap strip: rails merged, a well or tap not tied to its rail.

    rails names every metal pin of the strip; VDD and VSS must be among them.
    An empty list means the strip is wired as drawn.
    """
    nets = extract(gds, cell_name)
    faults = []
    ids = {}
    for rail in rails:
        try:
            ids[rail] = nets.net_of(rail)
        except ConnectivityError as error:
            faults.append(str(error))
    for supply in ("VDD", "VSS"):
        if supply not in ids:
            faults.append(f"no {supply} rail to tie the taps to")
    if faults:
        return faults
    for first in rails:
        for second in rails:
            if first < second and ids[first] == ids[second]:
                faults.append(f"{first} and {second} are one net")
    if not nets.wells:
        faults.append("no n-well")
    if not nets.ntaps:
        faults.append("no N+ tap")
    if not nets.ptaps:
        faults.append("no P+ tap")
    faults += [f"n-well piece {index} is not tied to VDD" for index, net in enumerate(nets.wells) if net != ids["VDD"]]
    faults += [f"P+ tap piece {index} is not tied to VSS" for index, net in enumerate(nets.ptaps) if net != ids["VSS"]]
    return faults
