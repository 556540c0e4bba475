"""Post script of the retention bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.curves import MeasureError, read_table, retention_voltage, start_check


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        start = read_table(folder / "start.txt", rows=1)
        vdd = start["v(vdd)"][0]
        start_check(start["v(xa.q)"][0], start["v(xa.qb)"][0], vdd, "copy A")
        start_check(start["v(xb.q)"][0], start["v(xb.qb)"][0], vdd, "copy B")
        drv = retention_voltage(read_table(folder / "retention_lo.txt"),
                                read_table(folder / "retention_hi.txt"))
    except MeasureError as error:
        print(f"retention: {error}", file=sys.stderr)
        return 1
    print(f"drv_mv = {drv * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
