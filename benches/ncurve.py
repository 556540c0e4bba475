"""Post script of the N-curve bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.curves import MeasureError, ncurve_metrics, read_table, start_check


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        start = read_table(folder / "start.txt", rows=1)
        start_check(start["v(xd.q)"][0], start["v(xd.qb)"][0], start["v(vdd)"][0])
        curve = read_table(folder / "ncurve.txt")
        metrics = ncurve_metrics(curve["v(xd.q)"], curve["into_q"])
    except MeasureError as error:
        print(f"ncurve: {error}", file=sys.stderr)
        return 1
    print(f"svnm_mv = {metrics.svnm * 1e3:.2f}")
    print(f"sinm_ua = {metrics.sinm * 1e6:.3f}")
    print(f"wtv_mv = {metrics.wtv * 1e3:.2f}")
    print(f"wti_ua = {metrics.wti * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
