"""Post script of the write bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.curves import MeasureError, read_table, start_check, write_trip


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        start = read_table(folder / "start.txt", rows=1)
        start_check(start["v(xd.q)"][0], start["v(xd.qb)"][0], start["v(vdd)"][0])
        sweep = read_table(folder / "write.txt")
        trip = write_trip(sweep["v(bl)"], sweep["v(xd.q)"], sweep["v(xd.qb)"])
    except MeasureError as error:
        print(f"write: {error}", file=sys.stderr)
        return 1
    print(f"trip_mv = {trip * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
