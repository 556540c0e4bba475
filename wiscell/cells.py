"""The cells that the library builds"""

from wiscell.primitives.bitcell import Bitcell
from wiscell.primitives.devtest import DeviceTest
from wiscell.primitives.pair import CrossCoupledPair
from wiscell.primitives.tap import TapStrip


def catalogue() -> list:
    """Every cell that make builds, in build order."""
    bitcell = Bitcell()
    return [
        bitcell,
        TapStrip.for_cell(bitcell.layout()),
        DeviceTest(),
        CrossCoupledPair(),
    ]
