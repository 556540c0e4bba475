"""Post script of the SNM bench"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.curves import MeasureError, largest_square, loop_snm, noise_margin, read_table, start_check


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        start = read_table(folder / "start.txt", rows=1)
        vdd = start["v(vdd)"][0]
        start_check(start["v(xa.q)"][0], start["v(xa.qb)"][0], vdd, "copy A")
        start_check(start["v(xb.q)"][0], start["v(xb.qb)"][0], vdd, "copy B")

        figures = {}
        for mode in ("read", "hold"):
            forced_q = read_table(folder / f"{mode}_a.txt")
            forced_qb = read_table(folder / f"{mode}_b.txt")
            butterfly = largest_square(list(zip(forced_q["v(xa.q)"], forced_q["v(xa.qb)"])),
                                       list(zip(forced_qb["v(xb.q)"], forced_qb["v(xb.qb)"])))
            lobes = [noise_margin(read_table(folder / f"loop_{mode}_{lobe}_lo.txt"),
                                  read_table(folder / f"loop_{mode}_{lobe}_hi.txt"))
                     for lobe in ("plus", "minus")]
            figures[mode] = (butterfly.snm, loop_snm(*lobes))
            print(f"{mode}: squares {', '.join(f'{side * 1e3:.1f}' for side in butterfly.lobes)} mV, "
                  f"noise sources {', '.join(f'{side * 1e3:.1f}' for side in lobes)} mV", file=sys.stderr)
    except MeasureError as error:
        print(f"snm: {error}", file=sys.stderr)
        return 1

    print(f"read_mv = {figures['read'][0] * 1e3:.2f}")
    print(f"hold_mv = {figures['hold'][0] * 1e3:.2f}")
    print(f"read_noise_mv = {figures['read'][1] * 1e3:.2f}")
    print(f"hold_noise_mv = {figures['hold'][1] * 1e3:.2f}")
    agree = max(abs(square - noise) for square, noise in figures.values())
    print(f"agree_mv = {agree * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
