"""Post script of the periphery bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.column import sense_threshold
from wiscell.measure.curves import MeasureError, read_table, start_check
from wiscell.measure.waves import crossing, supply, value_at

START_TIME = 0.1e-9         # s, every stimulus of the deck moves at or after this time
WRITE_SETTLE = 0.5e-9       # s, from WE at 50 % to the low line's sampled level
WRITE_LOW = 0.1             # V, level that the low line must reach
RESTORE_DROP = 0.1          # V, below VDD, level that the precharged line must reach
COLUMNS = ("zero", "one", "equal")
ROWS = 16

# Written cell of each column and the sign of Q - QB it must end with
WRITTEN = {"xzero0": -1, "xone0": +1}


# Figures

def sense_rise(times: list, blb: list, dout: list, threshold: float, vdd: float) -> float:
    """From BLB falling through the threshold to DOUT rising through VDD/2."""
    start = crossing(times, blb, threshold, rising=False)
    return crossing(times, dout, vdd / 2, rising=True) - start


def write_edge(times: list, we: list, low: list, vdd: float) -> tuple:
    """Level of the low line 0.5 ns after WE rises through VDD/2, and its fall time to 0.1 V."""
    enable = crossing(times, we, vdd / 2, rising=True)
    level = value_at(times, low, enable + WRITE_SETTLE)
    fall = crossing(times, low, WRITE_LOW, rising=False, after=enable) - enable
    return level, fall


def equaliser_gap(times: list, eqb: list, bl: list, blb: list, vdd: float) -> float:
    """|BL - BLB| when EQ_B rises back through VDD/2 at the close of its window."""
    opened = crossing(times, eqb, vdd / 2, rising=False)
    closed = crossing(times, eqb, vdd / 2, rising=True, after=opened)
    return abs(value_at(times, bl, closed) - value_at(times, blb, closed))


def precharge_restore(times: list, preb: list, line: list, vdd: float) -> float:
    """From PRE_B falling through VDD/2 to the low line rising through VDD - 0.1 V."""
    start = crossing(times, preb, vdd / 2, rising=False)
    if not value_at(times, line, start) < vdd / 2:
        raise MeasureError("the line to be precharged is not low when PRE_B falls")
    return crossing(times, line, vdd - RESTORE_DROP, rising=True, after=start) - start


def driver_worst(times: list, run, vdd: float) -> tuple:
    """The higher low-line level and the longer fall of the two written columns."""
    edges = [write_edge(times, run["v(we_zero)"], run["v(bl_zero)"], vdd),
             write_edge(times, run["v(we_one)"], run["v(blb_one)"], vdd)]
    return max(level for level, _ in edges), max(fall for _, fall in edges)


def restore_worst(times: list, run, vdd: float) -> float:
    """The slower precharge of the two written columns' low lines."""
    return max(precharge_restore(times, run["v(preb_zero)"], run["v(bl_zero)"], vdd),
               precharge_restore(times, run["v(preb_one)"], run["v(blb_one)"], vdd))


def check_cells(table, vdd: float) -> None:
    """Every cell starts set; the written cells flip and every other cell keeps its value."""
    times = table["time"]
    expected = [f"x{column}{row}" for column in COLUMNS for row in range(ROWS)]
    present = sorted({name[2:-3] for name in table.columns if name.startswith("v(") and name.endswith(".q)")})
    if present != sorted(expected):
        raise MeasureError(f"{table.path}: cells {', '.join(present)} where the bench holds {len(expected)}")
    for name in expected:
        q, qb = table[f"v({name}.q)"], table[f"v({name}.qb)"]
        q0, qb0 = value_at(times, q, START_TIME), value_at(times, qb, START_TIME)
        start_check(q0, qb0, vdd, what=f"{name} at the start")
        q1, qb1 = q[-1], qb[-1]
        start_check(q1, qb1, vdd, what=f"{name} at the end")
        before = 1 if q0 > qb0 else -1
        after = 1 if q1 > qb1 else -1
        if name in WRITTEN:
            if before == WRITTEN[name] or after != WRITTEN[name]:
                raise MeasureError(f"{name}: the write did not flip the cell "
                                   f"(Q - QB {q0 - qb0:+.3f} V at the start, {q1 - qb1:+.3f} V at the end)")
        elif after != before:
            raise MeasureError(f"{name}: changed its value (Q - QB {q0 - qb0:+.3f} V at the start, "
                               f"{q1 - qb1:+.3f} V at the end)")


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        # Sense inverter threshold and rising edge
        sweep = read_table(folder / "sense_dc.txt")
        vdd = supply(sweep)
        threshold = sense_threshold(sweep["v(sense_blb)"], sweep["v(sense_dout)"], vdd)
        run = read_table(folder / "periphery.txt")
        if abs(supply(run) - vdd) > 1e-6:
            raise MeasureError("the sweep and the transient ran at different supplies")
        times = run["time"]
        rise = sense_rise(times, run["v(sense_blb)"], run["v(sense_dout)"], threshold, vdd)

        # Cells start set, flip where written, keep elsewhere
        print("periphery: checking the cells")
        check_cells(read_table(folder / "cells.txt"), vdd)

        # Write driver and precharge, worst of the two written columns
        low, fall = driver_worst(times, run, vdd)
        restore = restore_worst(times, run, vdd)

        # Equaliser
        gap = equaliser_gap(times, run["v(eqb_equal)"], run["v(bl_equal)"], run["v(blb_equal)"], vdd)

        # Pull-up current into BLB and leakage from its own supply, at the end of the run
        pullup = run["i(vblb_on)"][-1]
        leakage = -run["i(vdd_leak)"][-1]
    except MeasureError as error:
        print(f"periphery: {error}", file=sys.stderr)
        return 1
    print(f"sense_threshold_mv = {threshold * 1e3:.2f}")
    print(f"sense_rise_ps = {rise * 1e12:.2f}")
    print(f"driver_low_mv = {low * 1e3:.3f}")
    print(f"driver_fall_ps = {fall * 1e12:.2f}")
    print(f"pullup_ua = {pullup * 1e6:.3f}")
    print(f"pullup_leak_na = {leakage * 1e9:.4f}")
    print(f"eq_gap_mv = {gap * 1e3:.2f}")
    print(f"precharge_restore_ps = {restore * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
