"""Post script of the pull-up bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.column import CHECKERBOARD, ROWS, SAMPLE_BEFORE, cell_states, sampled_bit, worst
from wiscell.measure.curves import MeasureError, read_table
from wiscell.measure.waves import crossings, supply, value_at

READS = 4                   # pull-up reads in the run, alternating row 15 and row 0


def read_order() -> list:
    """The word-line and the stored value of each read, in time order."""
    return [("v(wl15)", 1) if k % 2 == 0 else ("v(wl0)", 0) for k in range(READS)]


def equaliser_gaps(times: list, eqb: list, bl: list, blb: list, vdd: float) -> list:
    """|BL - BLB| at each close of the EQ_B window (EQ_B rising through VDD/2); one per read."""
    closes = crossings(times, eqb, vdd / 2, rising=True)
    opens = crossings(times, eqb, vdd / 2, rising=False)
    if len(opens) != READS or len(closes) != READS:
        raise MeasureError(f"EQ_B opens {len(opens)} and closes {len(closes)} times, not {READS}")
    return [abs(value_at(times, bl, t) - value_at(times, blb, t)) for t in closes]


def splits(times: list, drb: list, bl: list, blb: list, vdd: float) -> list:
    """Split of the lines in the direction of each read's stored value when DR_B falls through VDD/2.

    A read of 1 pulls BLB down, so its split is BL - BLB; a read of 0 gives BLB - BL.
    """
    falls = crossings(times, drb, vdd / 2, rising=False)
    if len(falls) != READS:
        raise MeasureError(f"DR_B falls {len(falls)} times, not {READS}")
    found = []
    for t, (_, stored) in zip(falls, read_order()):
        difference = value_at(times, bl, t) - value_at(times, blb, t)
        found.append(difference if stored == 1 else -difference)
    return found


def read_errors(times: list, run, vdd: float) -> list:
    """Each read whose sampled DOUT is wrong or between the bounds, as a line of the log."""
    wrong = []
    for wl, stored in dict(read_order()).items():
        opened = crossings(times, run[wl], vdd / 2, rising=True)
        closed = crossings(times, run[wl], vdd / 2, rising=False)
        reads = sum(1 for line, _ in read_order() if line == wl)
        if len(opened) != reads or len(closed) != reads:
            raise MeasureError(f"{wl} rises {len(opened)} and falls {len(closed)} times, not {reads}")
        for t in closed:
            level = value_at(times, run["v(dout)"], t - SAMPLE_BEFORE)
            try:
                bit = sampled_bit(level, vdd, what=f"{wl} at {t * 1e9:.3f} ns")
            except MeasureError as error:
                wrong.append(str(error))
                continue
            if bit != stored:
                wrong.append(f"{wl} at {t * 1e9:.3f} ns: read {bit} where the row holds {stored}")
    return wrong


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run = read_table(folder / "pullup.txt")
        vdd = supply(run)
        times = run["time"]
        wrong = read_errors(times, run, vdd)
        first, last = cell_states(read_table(folder / "cells.txt"), vdd, ROWS)
        if first != CHECKERBOARD:
            raise MeasureError(f"the cells start as {first}, not {CHECKERBOARD}")
        lost = [row for row in range(ROWS) if last[row] != CHECKERBOARD[row]]
        gaps = equaliser_gaps(times, run["v(eq_b)"], run["v(bl)"], run["v(blb)"], vdd)
        split = splits(times, run["v(dr_b)"], run["v(bl)"], run["v(blb)"], vdd)
        gap_at, gap = worst({f"read {k}": value for k, value in enumerate(gaps)}, largest=True)
        split_at, least_split = worst({f"read {k}": value for k, value in enumerate(split)}, largest=False)
    except MeasureError as error:
        print(f"pullup: {error}", file=sys.stderr)
        return 1
    for line in wrong:
        print(f"pullup: wrong read, {line}")
    for row in lost:
        print(f"pullup: row {row} lost its value {CHECKERBOARD[row]}")
    print(f"pullup: widest gap at {gap_at}, least split at {split_at}")
    print(f"errors = {len(wrong) + len(lost)}")
    print(f"eq_gap_mv = {gap * 1e3:.2f}")
    print(f"split_mv = {least_split * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
