"""Mismatch samples of a sign-off simulation"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from wiscell.measure.curves import MeasureError


@dataclass(frozen=True)
class Summary:
    row: str
    unit: str
    count: int
    mean: float
    sigma: float
    least: float
    least_at: str
    greatest: float
    greatest_at: str

    def __str__(self) -> str:
        return (f"{self.row}: {self.count} samples, mean {self.mean:.2f} {self.unit}, sigma {self.sigma:.2f} {self.unit}, "
                f"least {self.least:.2f} ({self.least_at}), greatest {self.greatest:.2f} ({self.greatest_at})")


def summarise(values: Path) -> list:
    """Mean, sample sigma, least and greatest of every row's mismatch samples in a values.csv.

    Only the places named '... sample N' count. A row with fewer than two
    samples, a value that is not a number, or a file with no samples fails.
    """
    values = Path(values)
    if not values.is_file():
        raise MeasureError(f"{values}: no such values file")
    samples = {}
    with values.open(newline="") as handle:
        reader = csv.DictReader(handle)
        needed = {"row", "where", "value", "unit"}
        if reader.fieldnames is None or not needed <= set(reader.fieldnames):
            raise MeasureError(f"{values}: the header does not name {', '.join(sorted(needed))}")
        for number, record in enumerate(reader, 2):
            if None in record.values() or None in record:
                raise MeasureError(f"{values}:{number}: the line does not match the header")
            if " sample " not in record["where"]:
                continue
            try:
                value = float(record["value"])
            except ValueError:
                raise MeasureError(f"{values}:{number}: {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{values}:{number}: {record['value']!r} is not a finite number")
            samples.setdefault((record["row"], record["unit"]), []).append((value, record["where"]))
    if not samples:
        raise MeasureError(f"{values}: no mismatch samples")

    summaries = []
    for (row, unit), points in samples.items():
        if len(points) < 2:
            raise MeasureError(f"{values}: row {row} has {len(points)} sample, too few for a sigma")
        numbers = [value for value, _ in points]
        mean = sum(numbers) / len(numbers)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1))
        least, greatest = min(points), max(points)
        summaries.append(Summary(row, unit, len(numbers), mean, sigma, least[0], least[1], greatest[0], greatest[1]))
    return summaries
