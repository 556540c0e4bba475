"""Bitcell curves: SNM, N-curve and write trip"""

import math
from dataclasses import dataclass
from pathlib import Path

ROOT2 = math.sqrt(2.0)


class MeasureError(ValueError):
    """Data that can't be read or a curve that gives no figure."""


@dataclass(frozen=True)
class Table:
    """Columns of one ngspice wrdata file, by vector name."""
    path: Path
    columns: dict

    def __getitem__(self, name: str) -> list:
        if name not in self.columns:
            raise MeasureError(f"{self.path}: no column {name!r} (has {', '.join(self.columns)})")
        return self.columns[name]

    def __len__(self) -> int:
        return len(next(iter(self.columns.values())))


def _is_number(text: str) -> bool:
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_table(path: Path, rows: int = 2) -> Table:
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Every line after the header must hold one number for each name; a file
    with fewer than rows lines of data is an error.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty data file")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: the first line is data, not vector names")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a vector name stands twice in the header")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {field!r} is not a finite number")
            columns[name].append(value)
    if len(lines) - 1 < rows:
        raise MeasureError(f"{path}: {len(lines) - 1} rows of data, at least {rows} needed")
    return Table(path, columns)


def zero_crossings(xs: list, ys: list) -> list:
    """The x of every sign change of y, by linear interpolation.

    A y of exactly zero takes no side: the crossing is counted between the
    nearest points on either side that are not zero.
    """
    if len(xs) != len(ys):
        raise MeasureError(f"{len(xs)} x values against {len(ys)} y values")
    points = [(x, y) for x, y in zip(xs, ys) if y != 0.0]
    crossings = []
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if (y0 > 0) != (y1 > 0):
            crossings.append(x0 + (x1 - x0) * y0 / (y0 - y1))
    return crossings


def start_check(q: float, qb: float, vdd: float, what: str = "cell") -> None:
    """Fail unless a cell starts set, with |Q - QB| of at least 0.9 VDD."""
    if not vdd > 0:
        raise MeasureError(f"{what}: supply {vdd} V is not positive")
    if abs(q - qb) < 0.9 * vdd:
        raise MeasureError(f"{what}: starts with Q = {q:.4f} V and QB = {qb:.4f} V, "
                           f"|Q - QB| under 0.9 VDD ({0.9 * vdd:.4f} V)")


# Method 1: largest square by rotated axes

@dataclass(frozen=True)
class Butterfly:
    lobes: tuple        # side of the largest square in each lobe, V, in order along the diagonal
    crossings: int      # intersections of the two curves

    @property
    def snm(self) -> float:
        """The smaller of the two outer lobes' squares, or zero for a cell with one stable state.

        Where the read curves meet five times, a weak third stable state sits
        between the two stored states, and each stored state is bounded by its
        own outer lobe.
        """
        if self.crossings == 1:
            return 0.0
        return min(self.lobes[0], self.lobes[-1])


def _rotated(points: list) -> tuple:
    """u along the 45 degree diagonal and v across it, v rising."""
    us = [(x + y) / ROOT2 for x, y in points]
    vs = [(y - x) / ROOT2 for x, y in points]
    if all(b < a for a, b in zip(vs, vs[1:])):
        us.reverse()
        vs.reverse()
    if not all(b > a for a, b in zip(vs, vs[1:])):
        raise MeasureError("a transfer curve that does not fall steadily")
    return vs, us


def interpolate(xs: list, ys: list, x: float) -> float:
    """Linear interpolation in rising xs, x inside their range."""
    low, high = 0, len(xs) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if xs[middle] <= x:
            low = middle
        else:
            high = middle
    x0, x1 = xs[low], xs[high]
    if x1 == x0:
        return ys[low]
    return ys[low] + (ys[high] - ys[low]) * (x - x0) / (x1 - x0)


def largest_square(forced_q: list, forced_qb: list) -> Butterfly:
    """Largest squares of a butterfly.

    forced_q holds (Q, QB) points of the copy whose Q was forced, forced_qb
    those of the copy whose QB was forced, both in the (Q, QB) plane. Along
    each 45 degree line the two curves are a square's diagonal apart, so in
    axes turned by 45 degrees the side of the largest square of a lobe is
    the largest gap between the curves inside it, over root 2.
    """
    if len(forced_q) < 2 or len(forced_qb) < 2:
        raise MeasureError("a butterfly needs two curves of at least two points")
    va, ua = _rotated(forced_q)
    vb, ub = _rotated(forced_qb)
    low, high = max(va[0], vb[0]), min(va[-1], vb[-1])
    if not low < high:
        raise MeasureError("the two curves share no diagonal")
    grid = sorted({v for v in va + vb if low <= v <= high})
    gaps = [interpolate(vb, ub, v) - interpolate(va, ua, v) for v in grid]
    zeros = zero_crossings(grid, gaps)
    if len(zeros) == 1:
        return Butterfly((0.0,), 1)
    if len(zeros) not in (3, 5):
        raise MeasureError(f"the curves meet {len(zeros)} times; a butterfly meets once, three or five times")
    lobes = []
    for start, stop in zip(zeros, zeros[1:]):
        inside = [abs(gap) for v, gap in zip(grid, gaps) if start < v < stop]
        lobes.append(max(inside, default=0.0) / ROOT2)
    return Butterfly(tuple(lobes), len(zeros))


# Method 2: noise sources in the loop

@dataclass(frozen=True)
class Bracket:
    noise: float        # V, the noise voltage of the run
    crossings: int      # zeros of the loop residual


def loop_bracket(table: Table) -> Bracket:
    """Noise voltage and residual crossings of one loop run."""
    noise = table["noise"]
    if max(noise) - min(noise) > 1e-9:
        raise MeasureError(f"{table.path}: the noise voltage changes within one run")
    crossings = zero_crossings(table["v(xa.q)"], table["residual"])
    return Bracket(abs(noise[0]), len(crossings))


def noise_margin(lower: Table, upper: Table, resolution: float = 1e-3) -> float:
    """The largest noise voltage at which the loop still crosses zero three times.

    lower and upper are the final bracket of the bisection. The lower run
    must cross three times (or once, for a cell that is monostable at zero
    noise), the upper once, and they may lie at most resolution apart.
    """
    low, high = loop_bracket(lower), loop_bracket(upper)
    if high.crossings != 1:
        raise MeasureError(f"{upper.path}: the loop crosses zero {high.crossings} times at "
                           f"{high.noise * 1e3:.3f} mV, where the search ended above the margin")
    if not 0 <= high.noise - low.noise <= resolution + 1e-9:
        raise MeasureError(f"bracket {low.noise * 1e3:.3f} to {high.noise * 1e3:.3f} mV is not "
                           f"{resolution * 1e3:g} mV or narrower")
    if low.crossings in (3, 5):
        return low.noise
    if low.crossings == 1 and low.noise == 0.0:
        return 0.0
    raise MeasureError(f"{lower.path}: the loop crosses zero {low.crossings} times at "
                       f"{low.noise * 1e3:.3f} mV, where the search ended below the margin")


def loop_snm(*lobes: float) -> float:
    """The smaller of the noise margins found for each sign of the noise source."""
    if not lobes:
        raise MeasureError("no noise margin to compare")
    return min(lobes)


# Data retention

def retention_voltage(lower: Table, upper: Table, resolution: float = 1e-3) -> float:
    """The lowest supply at which the hold loop still crosses zero three times.

    lower and upper are the final bracket of the bisection over the supply:
    the upper run must cross three or five times, the lower once, at most
    resolution apart.
    """
    supplies = []
    for table, wanted in ((lower, (1,)), (upper, (3, 5))):
        supply = table["v(vdd)"]
        if max(supply) - min(supply) > 1e-9:
            raise MeasureError(f"{table.path}: the supply changes within one run")
        count = len(zero_crossings(table["v(xa.q)"], table["residual"]))
        if count not in wanted:
            raise MeasureError(f"{table.path}: the hold loop crosses zero {count} times at a "
                               f"supply of {supply[0] * 1e3:.1f} mV, where the search ended "
                               f"{'below' if wanted == (1,) else 'above'} the retention voltage")
        supplies.append(supply[0])
    if not 0 <= supplies[1] - supplies[0] <= resolution + 1e-9:
        raise MeasureError(f"bracket {supplies[0] * 1e3:.3f} to {supplies[1] * 1e3:.3f} mV is not "
                           f"{resolution * 1e3:g} mV or narrower")
    return supplies[1]


# N-curve

@dataclass(frozen=True)
class NCurve:
    svnm: float     # V, from the stable point A to the trip point B
    sinm: float     # A, largest current into Q between A and B
    wtv: float      # V, from B to the other stable point C
    wti: float      # A, largest current out of Q between B and C


def ncurve_metrics(q: list, current: list) -> NCurve:
    """Metrics of an N-curve: the current into Q while Q is swept upward.

    The curve crosses zero at the stable point A, the trip point B and the
    other stable point C, with current flowing into Q between A and B and out
    of Q between B and C. Where a weak third stable state lies between A and
    C (five crossings), A's metrics end at the first trip point and C's begin
    at the last.
    """
    if len(q) != len(current) or len(q) < 3:
        raise MeasureError("an N-curve needs matching Q and current of at least three points")
    if not all(b > a for a, b in zip(q, q[1:])):
        raise MeasureError("the N-curve's Q does not rise steadily")
    zeros = zero_crossings(q, current)
    if len(zeros) not in (3, 5):
        raise MeasureError(f"the N-curve crosses zero {len(zeros)} times, not three or five")
    a, b, b_last, c = zeros[0], zeros[1], zeros[-2], zeros[-1]
    inward = [i for v, i in zip(q, current) if a < v < b]
    outward = [-i for v, i in zip(q, current) if b_last < v < c]
    if not inward or not outward:
        raise MeasureError("the N-curve has no point between two of its crossings; sweep finer")
    sinm, wti = max(inward), max(outward)
    if not (sinm > 0 and wti > 0):
        raise MeasureError("the N-curve's current flows the wrong way between its crossings")
    return NCurve(b - a, sinm, c - b_last, wti)


# Write trip

def write_trip(bitline: list, q: list, qb: list) -> float:
    """Bit-line voltage at which Q and QB cross; they must cross exactly once, Q first high."""
    if not (len(bitline) == len(q) == len(qb)) or len(q) < 2:
        raise MeasureError("a write sweep needs matching BL, Q and QB of at least two points")
    if not q[0] > qb[0]:
        raise MeasureError(f"the cell does not hold 1 at the start (Q {q[0]:.4f} V, QB {qb[0]:.4f} V)")
    crossings = zero_crossings(bitline, [a - b for a, b in zip(q, qb)])
    if len(crossings) != 1:
        raise MeasureError(f"Q and QB cross {len(crossings)} times, not once")
    return crossings[0]
