"""Read arcs of the 8x8 array"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from wiscell.measure.column import DOUT_HIGH, DOUT_LOW
from wiscell.measure.curves import MeasureError, Table
from wiscell.measure.pattern import CELL_SPLIT
from wiscell.measure.waves import crossing, crossings, supply, value_at

START_SPLIT = 0.9     # of VDD: |Q - QB| that a cell set by .ic must start with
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
    """50 % time of the first edge after a time, and its 10 to 90 % transition (s).

    The edge's 10 % point is its last crossing before the 50 % point, which may come before the time given.
    """
    low, high = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    middle = crossing(times, wave, vdd / 2, rising, after)
    starts = [t for t in crossings(times, wave, low, rising) if t <= middle]
    if not starts:
        raise MeasureError(f"the edge through VDD/2 at {middle * 1e9:.3f} ns has no 10 % point before it")
    last = crossing(times, wave, high, rising, middle)
    return middle, last - starts[-1]


def storage(table: Table, row: int, column: int, node: str) -> list:
    """A cell's Q or QB, named as in the extraction (xr3_5_q) or as sign-off maps it (xr3_5.q)."""
    for name in (f"v(xdut.xr{row}_{column}_{node})", f"v(xdut.xr{row}_{column}.{node})"):
        if name in table.columns:
            return table[name]
    raise MeasureError(f"{table.path}: no column for cell {row}, {column} {node.upper()}")


def measure_read(table: Table, row: int, slew_ps: float, load_ff: float, columns: int) -> list:
    """Every WL-to-DOUT and PRE_B-to-DOUT arc of one read of 1s in row, with its checks.

    Every cell of the row must start holding 1 with |Q - QB| of at least 0.9 VDD, as its .ic sets it, and still
    hold 1 at the end. DOUT must reach the read bench's high level before WL falls and its low level before the
    run ends.
    """
    times = table["time"]
    vdd = supply(table)
    wl = table[f"v(wl{row})"]
    wl_rise = crossing(times, wl, vdd / 2, True)
    wl_fall = crossing(times, wl, vdd / 2, False, wl_rise)
    preb_fall = crossing(times, table["v(pre_b)"], vdd / 2, False, wl_fall)
    found = []
    for column in range(columns):
        q, qb = (storage(table, row, column, node)[0] for node in ("q", "qb"))
        if q - qb < START_SPLIT * vdd:
            raise MeasureError(f"row {row}, column {column}: the cell does not start holding 1 "
                               f"(Q {q:.3f} V, QB {qb:.3f} V)")
        dout = table[f"v(dout{column})"]
        name = f"DOUT{column}"
        rise, rise_transition = edge_times(times, dout, vdd, True, wl_rise)
        high = crossing(times, dout, DOUT_HIGH * vdd, True, wl_rise)
        if high > wl_fall:
            raise MeasureError(f"row {row}, {name}: DOUT reaches {DOUT_HIGH:g} VDD only after WL falls")
        fall, fall_transition = edge_times(times, dout, vdd, False, preb_fall)
        if value_at(times, dout, times[-1]) > DOUT_LOW * vdd:
            raise MeasureError(f"row {row}, {name}: DOUT is above {DOUT_LOW:g} VDD at the end of the run")
        q, qb = (storage(table, row, column, node)[-1] for node in ("q", "qb"))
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
    """{(related, pin, edge, slew, load): the run with the longest delay}.

    A WL arc is measured once; the PRE_B arc of each column follows the read of every row, and the Liberty
    takes its slowest side state.
    """
    found = {}
    for m in items:
        key = (m.related, m.pin, m.edge, m.slew_ps, m.load_ff)
        if key not in found or m.delay_ps > found[key].delay_ps:
            found[key] = m
    return found


def grid(items: dict, related: str, pin: str, edge: str, slews: tuple, loads: tuple) -> tuple:
    """Delay and transition grids (ps) of one arc from slowest(), rows by slew; every grid point must be there."""
    delays, transitions = [], []
    for slew in slews:
        delay_row, transition_row = [], []
        for load in loads:
            key = (related, pin, edge, slew, load)
            if key not in items:
                raise MeasureError(f"{related} to {pin}: no run at {slew:g} ps and {load:g} fF")
            delay_row.append(items[key].delay_ps)
            transition_row.append(items[key].transition_ps)
        delays.append(tuple(delay_row))
        transitions.append(tuple(transition_row))
    return tuple(delays), tuple(transitions)
