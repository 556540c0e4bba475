"""Column slice figures: sense threshold, access, swing margin, read checks and stored values"""

import re
from dataclasses import dataclass

from wiscell.measure.curves import MeasureError, Table, start_check, zero_crossings
from wiscell.measure.waves import crossing, value_at

DOUT_HIGH = 0.9     # of VDD: a sampled DOUT at or above this reads 1
DOUT_LOW = 0.1      # of VDD: a sampled DOUT at or below this reads 0

# Rows of the slice, and the DOUT sample before WL falls through VDD/2
ROWS = 16
SAMPLE_BEFORE = 50e-12      # s

# Row r holds r mod 2
CHECKERBOARD = [row % 2 for row in range(ROWS)]


def sense_threshold(blb: list, dout: list, vdd: float) -> float:
    """BLB where DOUT crosses VDD/2 in a DC sweep; it must cross exactly once."""
    found = zero_crossings(blb, [v - vdd / 2 for v in dout])
    if len(found) != 1:
        raise MeasureError(f"DOUT crosses VDD/2 {len(found)} times in the sweep, not once")
    return found[0]


def access_time(times: list, wl: list, dout: list, vdd: float) -> float:
    """WL rising through VDD/2 to DOUT rising through VDD/2, inside the word-line's window.

    DOUT is valid only until WL falls, so a DOUT that rises after WL has
    fallen gives no access time. A DOUT that never rises is an error, never
    a zero.
    """
    opened, closed = word_line_window(times, wl, vdd)
    try:
        sensed = crossing(times, dout, vdd / 2, rising=True, after=opened)
    except MeasureError:
        raise MeasureError(f"DOUT does not rise through VDD/2 after WL rises at {opened * 1e9:.3f} ns") from None
    if sensed > closed:
        raise MeasureError(f"DOUT rises at {sensed * 1e9:.3f} ns, after WL falls at {closed * 1e9:.3f} ns")
    return sensed - opened


def word_line_window(times: list, wl: list, vdd: float) -> tuple:
    """Times at which WL rises and falls through VDD/2."""
    opened = crossing(times, wl, vdd / 2, rising=True)
    return opened, crossing(times, wl, vdd / 2, rising=False, after=opened)


@dataclass(frozen=True)
class Swing:
    """The two signed distances of one read from the sense threshold, when WL falls."""
    falling: float      # threshold less the line that the cell pulls down; negative if it stays above
    held: float         # the line held high less the threshold; negative if it fell below

    @property
    def least(self) -> float:
        return min(self.falling, self.held)


def swing(times: list, wl: list, falling: list, held: list, threshold: float, vdd: float) -> Swing:
    """Distances from the threshold of the falling line and of the held line, when WL falls through VDD/2."""
    _, closed = word_line_window(times, wl, vdd)
    return Swing(falling=threshold - value_at(times, falling, closed),
                 held=value_at(times, held, closed) - threshold)


def read_bit(level: float, vdd: float):
    """The bit that a sampled DOUT reads, or None for a level between the two bounds."""
    if level >= DOUT_HIGH * vdd:
        return 1
    if level <= DOUT_LOW * vdd:
        return 0
    return None


def sampled_bit(level: float, vdd: float, what: str) -> int:
    """The bit that a sampled DOUT reads; a level between the two bounds is an error."""
    bit = read_bit(level, vdd)
    if bit is None:
        raise MeasureError(f"{what}: DOUT at {level:.4f} V lies between {DOUT_LOW} and {DOUT_HIGH} of VDD")
    return bit


def worst(figures: dict, largest: bool) -> tuple:
    """The name and value of the largest (or smallest) figure; no figures is an error."""
    if not figures:
        raise MeasureError("no figures to take the worst of")
    pick = max if largest else min
    name = pick(figures, key=lambda key: figures[key])
    return name, figures[name]


STORAGE_NODE = re.compile(r"v\(xdut\.xr(\d+)(?:_(\d+))?[._](q|qb)\)")


def every_column(name: str) -> bool:
    """Every column of a table but time."""
    return name != "time"


def storage_nodes(table: Table, rows: int, columns: int = None, keep=every_column) -> dict:
    """Columns of Q and QB of every cell, from the schematic's v(xdut.xr3.q) or the extraction's v(xdut.xr3_q).

    A slice (columns None) gives them by (row, node), and an array by
    (row, column, node), from v(xdut.xr3_5.q) or v(xdut.xr3_5_q). Each table
    column for which keep is true must be a storage node, and every cell
    must have both.
    """
    found = {}
    for name in table.columns:
        if not keep(name):
            continue
        match = STORAGE_NODE.fullmatch(name)
        if match is None or (match.group(2) is None) != (columns is None):
            raise MeasureError(f"{table.path}: {name} is no storage node of a {'row' if columns is None else 'cell'}")
        if columns is None:
            key = (int(match.group(1)), match.group(3))
        else:
            key = (int(match.group(1)), int(match.group(2)), match.group(3))
        if key in found:
            place = f"row {key[0]}" if columns is None else f"row {key[0]}, column {key[1]}"
            raise MeasureError(f"{table.path}: {place} {key[-1]} stands twice")
        found[key] = table[name]
    if columns is None:
        wanted = {(row, node) for row in range(rows) for node in ("q", "qb")}
        block = f"a column of {rows} rows"
    else:
        wanted = {(row, column, node) for row in range(rows) for column in range(columns) for node in ("q", "qb")}
        block = f"an array of {rows} x {columns}"
    if set(found) != wanted:
        raise MeasureError(f"{table.path}: {len(found)} storage nodes where {block} has {len(wanted)}, "
                           f"missing {sorted(wanted - set(found))[:4]}, extra {sorted(set(found) - wanted)[:4]}")
    return found


def slice_node(name: str) -> bool:
    """Columns of a slice's table that name a cell of the device under test."""
    return name.startswith("v(xdut.xr")


def cell_states(table: Table, vdd: float, rows: int) -> tuple:
    """Stored bits of every row at the start and at the end of a run.

    Each cell must start and end with |Q - QB| of at least 0.9 VDD.
    """
    nodes = storage_nodes(table, rows, keep=slice_node)
    first, last = [], []
    for row in range(rows):
        q, qb = nodes[(row, "q")], nodes[(row, "qb")]
        start_check(q[0], qb[0], vdd, what=f"row {row} at the start")
        start_check(q[-1], qb[-1], vdd, what=f"row {row} at the end")
        first.append(1 if q[0] > qb[0] else 0)
        last.append(1 if q[-1] > qb[-1] else 0)
    return first, last
