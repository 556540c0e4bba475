"""Post script of the energy bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.column import CHECKERBOARD, ROWS, SAMPLE_BEFORE, cell_states, sampled_bit, worst
from wiscell.measure.curves import MeasureError, read_table
from wiscell.measure.waves import crossings, rising_charge, supply, supply_energy, value_at

GUARD = 0.1e-9              # s, a read's window opens this long before PRE_B rises (or EQ_B falls)
CONTROLS = ("pre_b", "eq_b", "dr_b", "we", "din", "wl14", "wl1", "wl15", "wl0")

# Reads whose energy counts: word-line, stored value, and which of its word-line's windows
PRECHARGE_READS = (("wl15", 1, 0), ("wl0", 0, 0))
PULLUP_READS = (("wl15", 1, 1), ("wl0", 0, 1))

# Reads in each transient, by word-line and its stored value: one each in the precharge reads, two each in the pull-up reads
READ_COUNTS = {"precharge": 1, "pullup": 2}


def cycle_starts(times: list, strobe: list, vdd: float, rising: bool) -> tuple:
    """Times at which each cycle's strobe crosses VDD/2, and the cycle, which must be steady."""
    found = crossings(times, strobe, vdd / 2, rising)
    if len(found) < 2:
        raise MeasureError(f"the cycle strobe crosses VDD/2 {len(found)} times, too few to give a cycle")
    periods = [b - a for a, b in zip(found, found[1:])]
    if max(periods) - min(periods) > 1e-12 * len(periods):
        raise MeasureError(f"the cycle strobe is not steady ({min(periods) * 1e9:.4f} to {max(periods) * 1e9:.4f} ns)")
    return found, periods[0]


def read_window(times: list, run, wl: str, which: int, starts: list, cycle: float, vdd: float) -> tuple:
    """Window of one read: from GUARD before the last cycle start before its WL rises, one cycle long."""
    opened = crossings(times, run[f"v({wl})"], vdd / 2, rising=True)
    if which >= len(opened):
        raise MeasureError(f"{wl} rises {len(opened)} times; read {which} is not in the run")
    before = [t for t in starts if t < opened[which]]
    if not before:
        raise MeasureError(f"no cycle starts before {wl} rises at {opened[which] * 1e9:.3f} ns")
    t0 = before[-1] - GUARD
    return t0, t0 + cycle


def cycle_energy(times: list, run, t0: float, t1: float, vdd: float) -> tuple:
    """Energy from VDD over [t0, t1], and each control line's rising charge times VDD, J."""
    from_supply = supply_energy(times, run["v(vdd)"], run["i(vdd)"], t0, t1)
    controls = sum(rising_charge(times, run[f"v({name})"], run[f"i(v{name.replace('_', '')})"], t0, t1)
                   for name in CONTROLS) * vdd
    return from_supply, controls


def check_reads(times: list, run, wl: str, stored: int, count: int, vdd: float) -> None:
    """Each of the count reads on a word-line returns its stored value at DOUT, sampled before WL falls."""
    closes = crossings(times, run[f"v({wl})"], vdd / 2, rising=False)
    if len(closes) != count:
        raise MeasureError(f"{wl} falls {len(closes)} times, not {count}")
    for which, closed in enumerate(closes):
        level = value_at(times, run["v(dout)"], closed - SAMPLE_BEFORE)
        bit = sampled_bit(level, vdd, what=f"{wl} read {which}")
        if bit != stored:
            raise MeasureError(f"{wl} read {which} returns {bit} where the row holds {stored}")


def check_cells(table, vdd: float, mode: str) -> None:
    """Every cell starts set as the checkerboard and keeps its value."""
    first, last = cell_states(table, vdd, ROWS)
    if first != CHECKERBOARD:
        raise MeasureError(f"{mode}: the cells start as {first}, not {CHECKERBOARD}")
    lost = [row for row in range(ROWS) if last[row] != CHECKERBOARD[row]]
    if lost:
        raise MeasureError(f"{mode}: rows {lost} lost their values")


def mode_energy(folder: Path, mode: str, reads: tuple, strobe: str, rising: bool) -> dict:
    """Energy of each counted read of one transient, by read, J; every read and cell checked."""
    run = read_table(folder / f"{mode}.txt")
    vdd = supply(run)
    times = run["time"]
    starts, cycle = cycle_starts(times, run[strobe], vdd, rising)
    # Every read of the run returns its value
    for wl, stored in (("wl15", 1), ("wl0", 0)):
        check_reads(times, run, wl, stored, READ_COUNTS[mode], vdd)
    check_cells(read_table(folder / f"{mode}_cells.txt"), vdd, mode)
    energies = {}
    for wl, stored, which in reads:
        t0, t1 = read_window(times, run, wl, which, starts, cycle, vdd)
        from_supply, controls = cycle_energy(times, run, t0, t1, vdd)
        print(f"energy: {mode} read of {stored} ({wl}), {t0 * 1e9:.3f} to {t1 * 1e9:.3f} ns: "
              f"{from_supply * 1e15:.2f} fJ from VDD, {controls * 1e15:.2f} fJ of control lines")
        energies[f"{mode} read of {stored}"] = from_supply + controls
    return energies


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        precharge = mode_energy(folder, "precharge", PRECHARGE_READS, "v(pre_b)", rising=True)
        pullup = mode_energy(folder, "pullup", PULLUP_READS, "v(eq_b)", rising=False)
        read_at, read = worst(precharge, largest=True)
        pullup_at, pull = worst(pullup, largest=True)
        if not read > 0:
            raise MeasureError(f"the precharge read takes {read * 1e15:.2f} fJ, not a positive energy")
    except MeasureError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    print(f"energy: larger precharge read is the {read_at}, larger pull-up read the {pullup_at}")
    print(f"read_fj = {read * 1e15:.2f}")
    print(f"pullup_fj = {pull * 1e15:.2f}")
    print(f"pullup_ratio = {pull / read:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
