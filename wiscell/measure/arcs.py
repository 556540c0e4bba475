"""Read arcs of the 8x8 array"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from wiscell.measure.column import DOUT_HIGH, DOUT_LOW
from wiscell.measure.curves import MeasureError, Table
from wiscell.measure.pattern import CELL_SPLIT
from wiscell.measure.waves import crossing, supply, value_at

FIELDS = ("row", "related", "pin", "edge", "slew_ps", "load_ff", "delay_ps", "transition_ps")
EDGES = {"rise": True, "fall": False}


@dataclass(frozen=True)
class Measured:
    """One arc in one run: DOUT's 50 % delay from its input's 50 % point and its 10 to 90 % transition (ps)."""
    row: int
    related: str
    pin: str
    edge: str
    slew_ps: float
    load_ff: float
    delay_ps: float
    transition_ps: float


def edge_times(times: list, wave: list, vdd: float, rising: bool, after: float) -> tuple:
    """50 % time and 10 to 90 % transition of the first edge after a time (s)."""
    low, high = 0.1 * vdd, 0.9 * vdd
    middle = crossing(times, wave, vdd / 2, rising, after)
    first = crossing(times, wave, low if rising else high, rising, after)
    last = crossing(times, wave, high if rising else low, rising, first)
    return middle, last - first


def measure_read(table: Table, row: int, slew_ps: float, load_ff: float, columns: int,
                 label=lambda row, column, node: f"v(xdut.xr{row}_{column}_{node})") -> list:
    """Every WL-to-DOUT and PRE_B-to-DOUT arc of one read of 1s in row, with its checks.

    DOUT must reach the read bench's high level before WL falls and its low level before the run ends,
    and every cell of the row must still hold 1 at the end.
    """
    times = table["time"]
    vdd = supply(table)
    wl = table[f"v(wl{row})"]
    wl_rise = crossing(times, wl, vdd / 2, True)
    wl_fall = crossing(times, wl, vdd / 2, False, wl_rise)
    preb_fall = crossing(times, table["v(pre_b)"], vdd / 2, False, wl_fall)
    found = []
    for column in range(columns):
        dout = table[f"v(dout{column})"]
        name = f"DOUT{column}"
        rise, rise_transition = edge_times(times, dout, vdd, True, wl_rise)
        high = crossing(times, dout, DOUT_HIGH * vdd, True, wl_rise)
        if high > wl_fall:
            raise MeasureError(f"row {row}, {name}: DOUT reaches {DOUT_HIGH:g} VDD only after WL falls")
        fall, fall_transition = edge_times(times, dout, vdd, False, preb_fall)
        if value_at(times, dout, times[-1]) > DOUT_LOW * vdd:
            raise MeasureError(f"row {row}, {name}: DOUT is above {DOUT_LOW:g} VDD at the end of the run")
        q, qb = (table[label(row, column, node)][-1] for node in ("q", "qb"))
        if q - qb < CELL_SPLIT * vdd:
            raise MeasureError(f"row {row}, column {column}: the cell no longer holds 1 after the read")
        found.append(Measured(row, f"WL{row}", name, "rise", slew_ps, load_ff, (rise - wl_rise) * 1e12,
                              rise_transition * 1e12))
        found.append(Measured(row, "PRE_B", name, "fall", slew_ps, load_ff, (fall - preb_fall) * 1e12,
                              fall_transition * 1e12))
    return found


def write_arcs(path: Path, items: list, comments: list = ()) -> None:
    lines = [f"# {line}" for line in comments] + [",".join(FIELDS)]
    lines += [f"{m.row},{m.related},{m.pin},{m.edge},{m.slew_ps:g},{m.load_ff:g},{m.delay_ps:.2f},"
              f"{m.transition_ps:.2f}" for m in items]
    path.write_text("\n".join(lines) + "\n")


def read_arcs(path: Path) -> list:
    """Measured arcs of a table; a missing file, a missing field or a value that isn't a number is an error."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no arcs table")
    rows = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(rows)
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise MeasureError(f"{path}: the header is not {','.join(FIELDS)}")
    found = []
    for number, record in enumerate(reader, start=2):
        try:
            values = [float(record[key]) for key in ("slew_ps", "load_ff", "delay_ps", "transition_ps")]
            row = int(record["row"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: line {number} is garbled: {record}") from None
        if None in record.values() or record["edge"] not in EDGES or not all(math.isfinite(v) for v in values):
            raise MeasureError(f"{path}: line {number} is garbled: {record}")
        if values[2] <= 0 or values[3] <= 0:
            raise MeasureError(f"{path}: line {number} holds a delay or transition that is not positive")
        found.append(Measured(row, record["related"], record["pin"], record["edge"], *values))
    if not found:
        raise MeasureError(f"{path}: the arcs table is empty")
    return found


def slowest(items: list) -> dict:
    """{(related, pin, edge, slew, load): (delay, transition)}, each the largest over the rows read.

    A WL arc is measured once; the PRE_B arc of each column follows the read of every row, and the Liberty
    takes its slowest side state.
    """
    found = {}
    for m in items:
        key = (m.related, m.pin, m.edge, m.slew_ps, m.load_ff)
        delay, transition = found.get(key, (m.delay_ps, m.transition_ps))
        found[key] = (max(delay, m.delay_ps), max(transition, m.transition_ps))
    return found


def grid(items: dict, related: str, pin: str, edge: str, slews: tuple, loads: tuple) -> tuple:
    """Delay and transition grids (ps) of one arc, rows by slew; every grid point must be there."""
    delays, transitions = [], []
    for slew in slews:
        delay_row, transition_row = [], []
        for load in loads:
            key = (related, pin, edge, slew, load)
            if key not in items:
                raise MeasureError(f"{related} to {pin}: no run at {slew:g} ps and {load:g} fF")
            delay_row.append(items[key][0])
            transition_row.append(items[key][1])
        delays.append(tuple(delay_row))
        transitions.append(tuple(transition_row))
    return tuple(delays), tuple(transitions)
