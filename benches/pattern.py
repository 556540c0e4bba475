"""Post script of the pattern bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.curves import MeasureError, read_table
from wiscell.measure.pattern import check_run, extreme_read, plan
from wiscell.measure.waves import supply


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run = read_table(folder / "pattern.txt")
        vdd = supply(run)
        cells = read_table(folder / "cells.txt")
        result = check_run(run, cells, vdd)
    except MeasureError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    for sample in result.samples:
        levels = " ".join(f"{level:.6f}" for level in sample.levels)
        print(f"pattern: {sample.pattern} read of row {sample.row} at {sample.time * 1e9:.3f} ns, DOUT0 to DOUT7 {levels} V")
    for miss in result.misses:
        print(f"pattern: wrong bit, {miss}")
    print(f"pattern: {result.cycles} of {len(plan())} cycles run, {result.bits_checked} bits read and compared")

    # Name the reads closest to the bounds
    extremes = {}
    for bit, name, which in ((1, "dout_one_least_mv", "lowest DOUT read of a 1"),
                             (0, "dout_zero_greatest_mv", "highest DOUT read of a 0")):
        found = extreme_read(result.samples, bit)
        if found is None:
            print(f"pattern: no read of a {bit}, so no {which}")
            continue
        sample = found.sample
        print(f"pattern: {which}, {found.level:.6f} V in the {sample.pattern} read of row {sample.row}, "
              f"column {found.column}, at {sample.time * 1e9:.3f} ns")
        extremes[name] = found.level * 1e3
    print(f"errors = {result.errors}")
    print(f"bits_checked = {result.bits_checked}")
    for name, value in extremes.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
