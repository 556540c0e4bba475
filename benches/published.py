"""Post script of the published-timing bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from published_deck import TABLE, end_cells, plan, start_cells, timing
from wiscell.measure.curves import MeasureError, read_table
from wiscell.measure.timing import MAX_SLEW_PS, intervals, judge


def measure(folder: Path, table: Path = TABLE) -> tuple:
    """The run's intervals against the published values, then its verdict; an interval off is an error."""
    cycles = plan(table)
    waves = read_table(folder / "waves.txt")
    cells = read_table(folder / "cells.txt")
    found = intervals(waves, cycles.accesses, timing(table), MAX_SLEW_PS)
    off = [item for item in found if item.off]
    if off:
        worst = max(off, key=lambda item: abs(item.measured_ps - item.wanted_ps))
        raise MeasureError(f"{len(off)} intervals differ from the published values, the most {worst.check} in the "
                           f"{worst.where}: {worst.measured_ps:.1f} ps against {worst.wanted_ps:g} ps")
    verdict = judge(waves, cells, cycles.accesses, start_cells(), end_cells(), dout_low_at_preb_rise=True)
    return cycles.accesses, found, verdict


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        accesses, found, verdict = measure(folder)
    except MeasureError as error:
        print(f"published: {error}", file=sys.stderr)
        return 1
    for reason in verdict.reasons:
        print(f"published: {reason}")
    print(f"published: {len(found)} intervals within 1 ps of the published values")
    print(f"accesses = {len(accesses)}")
    print(f"errors = {len(verdict.reasons)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
