"""Post script of the read bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.column import (ROWS, SAMPLE_BEFORE, access_time, cell_states, sampled_bit, sense_threshold,
                                    swing, word_line_window, worst)
from wiscell.measure.curves import MeasureError, read_table
from wiscell.measure.waves import supply, value_at

WRITE_LOW = 0.1             # of VDD, level that the written low line must reach before its WL falls

# Each run: (data file name, stored value in the rows read); each cycle: (WL, kind)
RUNS = (("one", 1), ("zero", 0))
CYCLES = (("v(wl14)", "write"), ("v(wl15)", "read"), ("v(wl1)", "write"), ("v(wl0)", "read"))


def expected_cells(stored: int) -> list:
    """Rows 0 and 15 hold the value read; every other row holds its opposite."""
    return [stored if row in (0, ROWS - 1) else 1 - stored for row in range(ROWS)]


def lines(stored: int) -> tuple:
    """The line that the cell pulls down and the line held high, in a read of the stored value."""
    return ("v(blb)", "v(bl)") if stored == 1 else ("v(bl)", "v(blb)")


def threshold(folder: Path) -> tuple:
    """Supply and switching point from the fine sweep, after the coarse sweep crossed once."""
    coarse = read_table(folder / "sense_coarse.txt")
    vdd = supply(coarse)
    sense_threshold(coarse["v(sense_in)"], coarse["v(sense_out)"], vdd)
    fine = read_table(folder / "sense_fine.txt")
    if abs(supply(fine) - vdd) > 1e-6:
        raise MeasureError("the two sweeps ran at different supplies")
    return vdd, sense_threshold(fine["v(sense_in)"], fine["v(sense_out)"], vdd)


def measure_run(folder: Path, name: str, stored: int, vdd: float, level: float) -> tuple:
    """Access times of the reads of 1 and swing distances of every read, by row read."""
    run = read_table(folder / f"read_{name}.txt")
    if abs(supply(run) - vdd) > 1e-6:
        raise MeasureError(f"read_{name}.txt ran at another supply than the sweep")
    times = run["time"]
    falling, held = lines(stored)
    access, distances = {}, {}
    for wl, kind in CYCLES:
        row = wl[4:-1]
        if kind == "write":
            # The write leaves the line that the next read holds high at 0 V
            _, closed = word_line_window(times, run[wl], vdd)
            low = value_at(times, run[held], closed)
            if low > WRITE_LOW * vdd:
                raise MeasureError(f"{name}: the write of row {row} leaves {held} at {low:.4f} V, "
                                   f"above {WRITE_LOW} of VDD")
            continue
        _, closed = word_line_window(times, run[wl], vdd)
        dout = value_at(times, run["v(dout)"], closed - SAMPLE_BEFORE)
        bit = sampled_bit(dout, vdd, what=f"read of row {row} holding {stored}")
        if bit != stored:
            raise MeasureError(f"read of row {row} holding {stored} returns {bit} (DOUT {dout:.4f} V)")
        if stored == 1:
            access[f"row {row}"] = access_time(times, run[wl], run["v(dout)"], vdd)
        found = swing(times, run[wl], run[falling], run[held], level, vdd)
        distances[f"row {row} holding {stored}, {falling} falling"] = found.falling
        distances[f"row {row} holding {stored}, {held} held"] = found.held
    first, last = cell_states(read_table(folder / f"cells_{name}.txt"), vdd, ROWS)
    expected = expected_cells(stored)
    if first != expected:
        raise MeasureError(f"{name}: the cells start as {first}, not {expected}")
    if last != expected:
        changed = [row for row in range(ROWS) if last[row] != expected[row]]
        raise MeasureError(f"{name}: rows {changed} lost their values")
    return access, distances


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd, level = threshold(folder)
        access, distances = {}, {}
        for name, stored in RUNS:
            run_access, run_distances = measure_run(folder, name, stored, vdd, level)
            access.update(run_access)
            distances.update(run_distances)
        slowest, access_s = worst(access, largest=True)
        closest, margin = worst(distances, largest=False)
    except MeasureError as error:
        print(f"read: {error}", file=sys.stderr)
        return 1
    for where, value in access.items():
        print(f"read: access of {where}, {value * 1e9:.4f} ns")
    print(f"read: slowest read of 1 is {slowest}; least swing distance at {closest}")
    print(f"threshold_mv = {level * 1e3:.2f}")
    print(f"access_ns = {access_s * 1e9:.4f}")
    print(f"swing_margin_mv = {margin * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
