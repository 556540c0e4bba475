"""Figures of a bench at two time steps"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from wiscell.measure.curves import MeasureError

# A figure may differ from the reference by 1 %, or by this much in its unit, whichever is larger
RELATIVE = 0.01
ABSOLUTE = {"ns": 1e-3, "ps": 1.0, "mv": 1.0}

FIGURE = re.compile(r"([A-Za-z_]\w*)=(\S+)")


@dataclass(frozen=True)
class Difference:
    figure: str
    corner: str
    reference: float
    trial: float
    allowed: float

    @property
    def gap(self) -> float:
        return self.trial - self.reference

    @property
    def ratio(self) -> float:
        if self.allowed:
            return abs(self.gap) / self.allowed
        return math.inf if self.gap else 0.0

    @property
    def within(self) -> bool:
        return self.ratio <= 1.0


@dataclass(frozen=True)
class Comparison:
    """One figure over the corners: its largest difference, and the difference nearest its allowance."""
    largest: Difference
    nearest: Difference

    @property
    def figure(self) -> str:
        return self.largest.figure

    @property
    def within(self) -> bool:
        return self.nearest.within

    def __str__(self) -> str:
        largest, nearest = self.largest, self.nearest
        verdict = "within" if self.within else "OUTSIDE"
        share = f", {nearest.ratio:.0%} of it" if nearest.allowed else ""
        return (f"{self.figure}: largest difference {largest.gap:+.6g} at {largest.corner} "
                f"({largest.reference:.6g} against {largest.trial:.6g}); nearest its allowance {nearest.gap:+.6g} "
                f"at {nearest.corner} ({nearest.reference:.6g} against {nearest.trial:.6g}, allowed "
                f"{nearest.allowed:.6g}{share}), {verdict}")


def allowed(figure: str, reference: float) -> float:
    """The difference allowed from a reference value, by the figure's unit suffix."""
    unit = figure.rsplit("_", 1)[-1].lower()
    return max(RELATIVE * abs(reference), ABSOLUTE.get(unit, 0.0))


def read_figures(path: Path, bench: str) -> dict:
    """Figures of one bench by corner, from what signoff sim printed.

    Each line 'BENCH CORNER [settings]: name=value, ...' is one run. Such a
    line that does not hold only numbers, a corner printed twice, or a file
    with no run of the bench fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    runs = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) < 2 or words[0] != bench or ": " not in line:
            continue
        corner = words[1].rstrip(":")
        pairs = [pair.strip() for pair in line.split(": ", 1)[1].split(",")]
        figures = {}
        for pair in pairs:
            match = FIGURE.fullmatch(pair)
            if not match:
                raise MeasureError(f"{path}:{number}: {pair!r} is not a figure")
            try:
                value = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: {match[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {match[2]!r} is not a finite number")
            figures[match[1]] = value
        if corner in runs:
            raise MeasureError(f"{path}:{number}: corner {corner} printed twice")
        runs[corner] = figures
    if not runs:
        raise MeasureError(f"{path}: no run of bench {bench}")
    return runs


def compare(reference: dict, trial: dict) -> list:
    """The comparison of every figure over the corners, in the order of the figures' names.

    Both runs must hold the same corners and the same figures at each. Of
    corners that tie, the first in the order of their names is kept.
    """
    if set(reference) != set(trial):
        missing = sorted(set(reference) ^ set(trial))
        raise MeasureError(f"the runs differ in corners: {', '.join(missing)}")
    largest, nearest = {}, {}
    for corner in sorted(reference):
        if set(reference[corner]) != set(trial[corner]):
            missing = sorted(set(reference[corner]) ^ set(trial[corner]))
            raise MeasureError(f"at {corner} the runs differ in figures: {', '.join(missing)}")
        for figure, value in reference[corner].items():
            difference = Difference(figure, corner, value, trial[corner][figure], allowed(figure, value))
            if figure not in largest or abs(difference.gap) > abs(largest[figure].gap):
                largest[figure] = difference
            if figure not in nearest or difference.ratio > nearest[figure].ratio:
                nearest[figure] = difference
    return [Comparison(largest[figure], nearest[figure]) for figure in sorted(largest)]


def compare_files(bench: str, reference: Path, trial: Path) -> list:
    """Lines of the comparison of a bench's printed figures in two signoff sim outputs."""
    runs = read_figures(reference, bench)
    comparisons = compare(runs, read_figures(trial, bench))
    verdict = "PASS" if all(comparison.within for comparison in comparisons) else "FAIL"
    return [str(comparison) for comparison in comparisons] + [f"steps: {verdict} over {len(runs)} corner{'' if len(runs) == 1 else 's'}"]
