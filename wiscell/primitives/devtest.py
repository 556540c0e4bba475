"""Device test cell"""

from dataclasses import dataclass

from wiscell import tech
from wiscell.geometry import EDGE, Box, Drawing
from wiscell.primitives.device import FingerDevice
from wiscell.primitives.tap import TAP_HEIGHT, TAP_LENGTH, body_tap
from wiscell.tech import RULES
from wiscell.units import snap_down
from wiscell.views.spice import Subcircuit


def tap_span(device: FingerDevice) -> tuple:
    """Bottom and top of a body tap beside a device, centred on its diffusion and tall enough for licon.7."""
    height = max(device.width, TAP_LENGTH)
    middle = (device.diff_bottom + device.diff_top) // 2
    bottom = snap_down(middle - height // 2)
    return bottom, bottom + height


@dataclass(frozen=True)
class DeviceTest:
    """An nfet and a pfet of unequal sizes and finger counts beside their body taps.

    Listed in sign-off so that LVS holds the finger device generator to the
    sizes it was given.
    """

    nfet: FingerDevice = FingerDevice("n", 840, 150, 3)
    pfet: FingerDevice = FingerDevice("p", 550, 250, 2)
    name: str = "wiscell_devtest"

    @property
    def ports(self) -> tuple:
        return ("ND", "NG", "NS", "PD", "PG", "PS", "VDD", "VSS")

    def netlist(self) -> Subcircuit:
        devices = self.nfet.devices("ND", "NG", "NS", "VSS", "MN") + self.pfet.devices("PD", "PG", "PS", "VDD", "MP")
        return Subcircuit(self.name, self.ports, devices, "finger devices beside their taps")

    @property
    def nfet_x(self) -> int:
        return EDGE + TAP_HEIGHT + RULES.diff_space - self.nfet.diff_left

    @property
    def nwell_left(self) -> int:
        return self.nfet_x + self.nfet.diff_right + RULES.ndiff_to_nwell

    @property
    def pfet_x(self) -> int:
        return self.nwell_left + RULES.nwell_over_pdiff - self.pfet.diff_left

    @property
    def ntap_left(self) -> int:
        return self.pfet_x + self.pfet.diff_right + RULES.diff_space

    @property
    def width(self) -> int:
        return self.ntap_left + TAP_HEIGHT + RULES.nwell_over_ntap

    @property
    def height(self) -> int:
        return max(self.nfet.height, self.pfet.height)

    def layout(self) -> Drawing:
        drawing = Drawing(self.name, self.width, self.height)
        for device, x, prefix in ((self.nfet, self.nfet_x, "N"), (self.pfet, self.pfet_x, "P")):
            inner = device.layout()
            drawing.place(inner, x, 0)
            for pin in inner.pins:
                drawing.pin(prefix + pin.name, pin.layer, pin.box.moved(x, 0), pin.direction, pin.use)

        # Body taps level with each diffusion
        nfet, pfet = self.nfet, self.pfet
        low, high = tap_span(nfet)
        body_tap(drawing, "p", Box(EDGE, low, EDGE + TAP_HEIGHT, high), "VSS")
        ntap_low, ntap_high = tap_span(pfet)
        body_tap(drawing, "n", Box(self.ntap_left, ntap_low, self.ntap_left + TAP_HEIGHT, ntap_high), "VDD")

        well = RULES.nwell_over_pdiff
        low = min(pfet.diff_bottom, ntap_low) - well
        high = max(max(pfet.diff_top, ntap_high) + well, low + RULES.nwell_width)
        drawing.rect(tech.NWELL, self.nwell_left, low, self.width, high)
        drawing.rect(tech.BOUNDARY, 0, 0, self.width, self.height)
        return drawing
