"""Post script of the leakage bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.column import CHECKERBOARD, ROWS, cell_states, worst
from wiscell.measure.curves import MeasureError, read_table
from wiscell.measure.waves import supply

# Each operating point: data file stem and the value of every row
PATTERNS = {
    "ones": [1] * ROWS,
    "zeros": [0] * ROWS,
    "checkerboard": CHECKERBOARD,
}
POINTS = {f"{name}_din{din}": pattern for name, pattern in PATTERNS.items() for din in (0, 1)}


def standby_current(folder: Path, stem: str, pattern: list) -> float:
    """Supply current of one operating point, A; every cell must hold its pattern's value."""
    table = read_table(folder / f"{stem}.txt", rows=1)
    if len(table) != 1:
        raise MeasureError(f"{stem}.txt holds {len(table)} rows, not one operating point")
    vdd = supply(table)
    first, _ = cell_states(table, vdd, ROWS)
    if first != pattern:
        raise MeasureError(f"{stem}: the cells settle as {first}, not {pattern}")
    current = -table["i(vdd)"][0]
    if not current > 0:
        raise MeasureError(f"{stem}: the supply delivers {current * 1e9:.4f} nA, not a positive current")
    return current


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        currents = {stem: standby_current(folder, stem, pattern) for stem, pattern in POINTS.items()}
        largest_at, largest = worst(currents, largest=True)
    except MeasureError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    for stem, current in currents.items():
        print(f"leakage: {stem}, {current * 1e9:.4f} nA")
    print(f"leakage: largest at {largest_at}")
    print(f"standby_na = {largest * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
