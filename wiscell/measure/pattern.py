"""Pattern test of the 8x8 array: patterns, cycle plan and bit checks"""

from dataclasses import dataclass

from wiscell.measure.column import SAMPLE_BEFORE, read_bit, storage_nodes
from wiscell.measure.curves import MeasureError, Table, start_check
from wiscell.measure.waves import crossings, value_at

ROWS = 8
COLUMNS = 8
PATTERNS = ("checkerboard", "inverse", "walking_one")
CYCLES_PER_PATTERN = 2 * ROWS

CELL_SPLIT = 0.5        # of VDD: |Q - QB| at or above this gives a stored bit


def stored(pattern: str, row: int, column: int) -> int:
    """The bit that a pattern writes into a cell."""
    if pattern == "checkerboard":
        return (row + column) % 2
    if pattern == "inverse":
        return 1 - (row + column) % 2
    if pattern == "walking_one":
        return 1 if row == column else 0
    raise MeasureError(f"no pattern {pattern!r}")


def initial(row: int, column: int) -> int:
    """Every cell starts as the complement of the checkerboard, so the first writes flip every cell."""
    return 1 - stored("checkerboard", row, column)


@dataclass(frozen=True)
class Cycle:
    index: int
    pattern: str
    kind: str       # write or read
    row: int


def plan() -> list:
    """The 48 cycles in time order: each pattern as 8 row writes, then 8 row reads."""
    found = []
    for pattern in PATTERNS:
        for kind in ("write", "read"):
            for row in range(ROWS):
                found.append(Cycle(len(found), pattern, kind, row))
    return found


@dataclass(frozen=True)
class Check:
    kind: str       # cells, when the cycle's WL rises, or read, before the cycle's WL falls
    cycle: Cycle
    pattern: str    # the pattern whose bits the check wants
    after: str      # for the cells: writes or reads, those of the pattern that the cells must hold


def schedule(cycles: list) -> list:
    """The checks that fall inside the run, in time order.

    When the WL of a pattern's first read rises, every cell must hold the
    pattern's bits (after its writes); when the WL of the next pattern's
    first write rises, every cell must still hold them (after its reads).
    Each read's DOUT is sampled before its WL falls. The check of the cells
    after the last pattern's reads falls at the run's end, outside this list.
    """
    found = []
    for cycle in cycles:
        first = cycle.index % CYCLES_PER_PATTERN
        if first == ROWS:
            found.append(Check("cells", cycle, cycle.pattern, "writes"))
        if first == 0 and cycle.index > 0:
            found.append(Check("cells", cycle, cycles[cycle.index - 1].pattern, "reads"))
        if cycle.kind == "read":
            found.append(Check("read", cycle, cycle.pattern, ""))
    return found


def cell_bit(q: float, qb: float, vdd: float) -> int:
    """The bit that a cell holds, or None where Q and QB lie within half of VDD of each other."""
    if q - qb >= CELL_SPLIT * vdd:
        return 1
    if qb - q >= CELL_SPLIT * vdd:
        return 0
    return None


def storage_label(row: int, column: int, node: str) -> str:
    """A cell's Q or QB as a deck names it, by the schematic: v(xdut.xr3_5.q) for the label XR3_5_Q."""
    return f"v(xdut.xr{row}_{column}.{node})"


@dataclass(frozen=True)
class Window:
    row: int
    opened: float   # WL rises through VDD/2
    closed: float   # WL falls through VDD/2, or None if the run ends first


def word_line_windows(run: Table, vdd: float) -> list:
    """Every WL window of the run in time order; only the last may still be open at the run's end."""
    times = run["time"]
    found = []
    for row in range(ROWS):
        wl = run[f"v(wl{row})"]
        rises = crossings(times, wl, vdd / 2, rising=True)
        falls = crossings(times, wl, vdd / 2, rising=False)
        if wl[0] > vdd / 2:
            raise MeasureError(f"WL{row} starts high")
        if len(falls) not in (len(rises), len(rises) - 1):
            raise MeasureError(f"WL{row} rises {len(rises)} and falls {len(falls)} times")
        for k, opened in enumerate(rises):
            closed = falls[k] if k < len(falls) else None
            if closed is not None and closed < opened:
                raise MeasureError(f"WL{row} falls at {closed * 1e9:.3f} ns before it rises")
            found.append(Window(row, opened, closed))
    found.sort(key=lambda window: window.opened)
    for earlier, later in zip(found, found[1:]):
        if earlier.closed is None or earlier.closed > later.opened:
            raise MeasureError(f"WL{earlier.row} and WL{later.row} are high together at {later.opened * 1e9:.3f} ns")
    return found


@dataclass(frozen=True)
class Miss:
    pattern: str
    row: int
    column: int
    what: str       # read or stored
    detail: str

    def __str__(self) -> str:
        return f"{self.pattern}, row {self.row}, column {self.column}: {self.what} {self.detail}"


@dataclass(frozen=True)
class Sample:
    pattern: str
    row: int
    time: float
    levels: tuple   # DOUT of each column, V


@dataclass(frozen=True)
class Result:
    misses: tuple
    samples: tuple      # every read's sampled DOUT levels, in time order
    bits_checked: int
    cycles: int         # cycles whose WL window closed inside the run

    @property
    def errors(self) -> int:
        return len(self.misses)


@dataclass(frozen=True)
class Extreme:
    level: float    # V
    sample: Sample
    column: int


def extreme_read(samples: tuple, bit: int):
    """The lowest DOUT sampled in a read of a stored 1, or the highest in a read of a stored 0.

    None where the run holds no read of that bit.
    """
    found = None
    for sample in samples:
        for column, level in enumerate(sample.levels):
            if stored(sample.pattern, sample.row, column) != bit:
                continue
            if found is None or (level < found.level if bit else level > found.level):
                found = Extreme(level, sample, column)
    return found


def check_cells(cells: Table, nodes: dict, t: float, pattern: str, when: str, vdd: float) -> list:
    """Every cell whose stored bit at time t is not the pattern's."""
    times = cells["time"]
    misses = []
    for row in range(ROWS):
        for column in range(COLUMNS):
            q = value_at(times, nodes[(row, column, "q")], t)
            qb = value_at(times, nodes[(row, column, "qb")], t)
            bit = cell_bit(q, qb, vdd)
            expected = stored(pattern, row, column)
            if bit != expected:
                held = "neither value" if bit is None else str(bit)
                misses.append(Miss(pattern, row, column, "stored",
                                   f"{held} {when} at {t * 1e9:.3f} ns (Q {q:.4f} V, QB {qb:.4f} V), not {expected}"))
    return misses


def check_start(nodes: dict, vdd: float) -> None:
    """Every cell must start set to the complement of the checkerboard, with |Q - QB| of at least 0.9 VDD."""
    for row in range(ROWS):
        for column in range(COLUMNS):
            q, qb = nodes[(row, column, "q")][0], nodes[(row, column, "qb")][0]
            start_check(q, qb, vdd, what=f"cell at row {row}, column {column}")
            if (1 if q > qb else 0) != initial(row, column):
                raise MeasureError(f"cell at row {row}, column {column} starts at {1 - initial(row, column)}, "
                                   f"not at {initial(row, column)}")


def check_run(run: Table, cells: Table, vdd: float) -> Result:
    """Wrong bits and bits compared over the run, which may stop early only at a wrong bit.

    Every read samples DOUT of each column 50 ps before its WL falls. After
    each pattern's writes (when the first read's WL rises) and after its reads
    (when the next pattern's first WL rises, or at the run's end) every cell
    must hold the pattern's bit.
    """
    times = run["time"]
    if abs(cells["time"][-1] - times[-1]) > 1e-15 or cells["time"][0] != times[0]:
        raise MeasureError("the cell data and the run data cover different times")
    nodes = storage_nodes(cells, ROWS, COLUMNS)
    check_start(nodes, vdd)
    windows = word_line_windows(run, vdd)
    cycles = plan()
    if len(windows) > len(cycles):
        raise MeasureError(f"{len(windows)} word-line windows, more than the {len(cycles)} cycles planned")
    for cycle, window in zip(cycles, windows):
        if window.row != cycle.row:
            raise MeasureError(f"cycle {cycle.index} raises WL{window.row}, not WL{cycle.row}")
        we = value_at(times, run["v(we)"], window.opened)
        if (we > vdd / 2) != (cycle.kind == "write"):
            raise MeasureError(f"cycle {cycle.index} ({cycle.kind} of row {cycle.row}) has WE at {we:.4f} V")

    misses, samples, bits = [], [], 0
    end = times[-1]
    closed = sum(1 for window in windows if window.closed is not None and window.closed <= end)
    for check in schedule(cycles):
        # Stop at the first check that the run did not reach: a WL that never rose, or a read whose WL never fell
        reached = len(windows) if check.kind == "cells" else closed
        if check.cycle.index >= reached:
            break
        window = windows[check.cycle.index]
        if check.kind == "cells":
            misses += check_cells(cells, nodes, window.opened, check.pattern, f"after the {check.after}", vdd)
            continue
        sample = window.closed - SAMPLE_BEFORE
        levels = tuple(value_at(times, run[f"v(dout{column})"], sample) for column in range(COLUMNS))
        samples.append(Sample(check.pattern, check.cycle.row, sample, levels))
        for column, level in enumerate(levels):
            bit = read_bit(level, vdd)
            expected = stored(check.pattern, check.cycle.row, column)
            if bit != expected:
                shown = "neither value" if bit is None else str(bit)
                misses.append(Miss(check.pattern, check.cycle.row, column, "read",
                                   f"{shown} at {sample * 1e9:.3f} ns (DOUT {level:.4f} V), not {expected}"))
        bits += COLUMNS
    if closed == len(cycles):
        misses += check_cells(cells, nodes, end, cycles[-1].pattern, "after the reads", vdd)
    elif not misses:
        raise MeasureError(f"the run ends at {end * 1e9:.3f} ns after {closed} of {len(cycles)} cycles "
                           f"with no wrong bit to stop at")
    return Result(tuple(misses), tuple(samples), bits, closed)
