"""Made-up timing table for the tests"""

import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parents[3]))

from wiscell.measure.timing import CHECKS, CORNERS, DELAYS, Entry, values_line, write_table

TABLE = Path(__file__).resolve().parent / "checks.csv"

# Greatest found value of each check and delay (ps), and the corner that has it
GREATEST = {
    "wl_high_read": (2622.5, "ss_1v62_125c"),
    "wl_high_write": (393.75, "fs_1v62_125c"),
    "preb_low": (541.25, "sf_1v62_125c"),
    "eq_low": (236.25, "ss_1v62_m40c"),
    "preb_to_wl": (95, "fs_1v62_125c"),
    "eq_to_wl": (45, "ss_1v62_m40c"),
    "din_setup": (92.5, "fs_1v62_125c"),
    "we_setup": (97.5, "fs_1v62_125c"),
    "din_hold": (42.5, "ss_1v62_125c"),
    "we_hold": (0, "tt"),
    "drb_after_wl": (142.5, "ss_1v62_m40c"),
    "wl_to_dout": (1633.2, "ss_1v62_125c"),
    "preb_to_dout": (431.7, "ss_1v62_125c"),
}

# Share of the greatest value at the other corners, by process
SHARE = {"tt": 0.7, "ss": 0.9, "ff": 0.5, "sf": 0.8, "fs": 0.85}


def entries() -> list:
    """Every check's every case and both delays at every corner."""
    found = []
    for item, (greatest, worst) in GREATEST.items():
        cases = next((check.cases for check in CHECKS if check.key == item), ("",))
        for corner in CORNERS:
            for number, case in enumerate(cases):
                # The second case of a check lies a little under the first, so that the first decides
                share = 1.0 if corner == worst else SHARE[corner[:2]] - 0.05 * number
                value = round(greatest * share, 2)
                found.append(Entry(item, case, corner, value, 8, value == 0))
    return found


def main() -> int:
    assert set(GREATEST) == {check.key for check in CHECKS} | set(DELAYS)
    header = ["Made-up test case, not a measurement: timing values of wiscell_column16 at the 21 corners.",
              "Written by tests/cases/timing/write_table.py; do not edit.",
              values_line({check.key: check.seed_ps for check in CHECKS})]
    write_table(TABLE, entries(), header)
    print(f"wrote {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
