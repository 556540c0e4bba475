"""The cells that the library builds"""

from wiscell.primitives.bitcell import Bitcell
from wiscell.primitives.column import Array
from wiscell.primitives.device import FingerDevice
from wiscell.primitives.devtest import DeviceTest
from wiscell.primitives.pair import CrossCoupledPair
from wiscell.primitives.periphery import bitline_pullup, precharge, sense_inverter, write_driver
from wiscell.primitives.tap import TapStrip


# The cells that signoff/wiscell.toml lists, its [library] cells and then each [[cell]], in its order: the
# cells that get the hand-over views such as the xschem symbols (tests/test_xschem.py holds the two lists equal)
LISTED = ("wiscell_pair", "wiscell_bitcell", "wiscell_tap", "wiscell_devtest", "wiscell_devtest_min", "wiscell_precharge",
          "wiscell_write_driver", "wiscell_sense_inverter", "wiscell_bitline_pullup", "wiscell_column16",
          "wiscell_array8x8")


def catalogue() -> list:
    """Every cell that make builds, in build order."""
    bitcell = Bitcell()
    return [
        bitcell,
        TapStrip.for_cell(bitcell.layout()),
        DeviceTest(),
        DeviceTest(FingerDevice("n", 420, 150, 1), FingerDevice("p", 420, 150, 4), "wiscell_devtest_min"),
        CrossCoupledPair(),
        precharge(),
        write_driver(),
        sense_inverter(),
        bitline_pullup(),
        Array(16, 1, "wiscell_column16"),
        Array(8, 8, "wiscell_array8x8"),
    ]
