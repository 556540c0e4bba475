"""Liberty stand-in bench: the array's reads against its Liberty tables"""

import os
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from liberty_deck import bench_points
from wiscell.measure.arcs import measure_read, slowest
from wiscell.measure.curves import MeasureError, read_table
from wiscell.measure.liberty import (count_present, difference, expected_arcs, read_arcs, sense_errors,
                                     worst)
from wiscell.measure.pattern import COLUMNS
from wiscell.views.liberty import corner, file_name

# The arcs compared: (related pin, output pin, row whose read shows it)
COMPARED = (("WL0", "DOUT0", 0), ("WL7", "DOUT7", 7), ("PRE_B", "DOUT3", None))
ROLES = {"delay": "cell_", "transition": "_transition"}


def table_of(arc, role: str):
    """The arc's delay or transition table, whichever edge the Liberty gives it."""
    found = [table for kind, table in arc.tables.items() if ROLES[role] in kind]
    if len(found) != 1:
        raise MeasureError(f"{arc.related} to {arc.pin}: {len(found)} {role} tables")
    return found[0]


def compare(arcs: list, runs: dict, log) -> tuple:
    """(comparisons, sense errors of the runs): each comparison (label, share, percent, ps).

    runs holds every measured arc by (related, pin, slew, load); a PRE_B arc takes its slowest read, as the
    Liberty does.
    """
    by_pair = {(arc.related, arc.pin): arc for arc in arcs}
    comparisons, senses = [], 0
    for related, pin, _ in COMPARED:
        arc = by_pair.get((related, pin))
        if arc is None:
            raise MeasureError(f"the Liberty has no arc from {related} to {pin}")
        for (found_related, found_pin, slew, load), measured in sorted(runs.items()):
            if (found_related, found_pin) != (related, pin):
                continue
            edge = measured.edge
            for role, value in (("delay", measured.delay_ps), ("transition", measured.transition_ps)):
                table = table_of(arc, role)
                if not table.kind.startswith(edge) and not table.kind.endswith(edge):
                    senses += 1
                table_ps = table.at(slew / 1000, load / 1000) * 1000
                percent, ps, share = difference(value, table_ps)
                label = f"{related} to {pin} {role} at {slew:g} ps and {load:g} fF"
                comparisons.append((label, share, percent, ps))
                print(f"liberty: {label}: {table.kind} {table_ps:.1f} ps, ngspice {value:.1f} ps, DOUT {edge}s, "
                      f"{percent:+.2f} % ({ps:+.1f} ps)", file=log)
    return comparisons, senses


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    root = Path(__file__).resolve().parent.parent
    try:
        where = corner(os.environ["SIGNOFF_CORNER"])
        library = root / "liberty" / file_name(where)
        arcs = read_arcs(library)
        found = []
        for point in bench_points():
            found += measure_read(read_table(folder / f"{point.name}.txt"), point.row, point.slew_ps, point.load_ff,
                                  COLUMNS)
        runs = {(related, pin, slew, load): m for (related, pin, _, slew, load), m in slowest(found).items()}
        with open(folder / "liberty.log", "w") as log:
            comparisons, run_senses = compare(arcs, runs, log)
            static = sense_errors(arcs)
            for message in static:
                print(f"liberty: sense error: {message}", file=log)
        label, share = worst((label, share) for label, share, _, _ in comparisons)
        largest_percent = max(abs(percent) for _, _, percent, _ in comparisons)
        largest_ps = max(abs(ps) for _, _, _, ps in comparisons)
        present = count_present(arcs, expected_arcs())
    except (MeasureError, KeyError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    print(f"liberty: {library.name}, {len(comparisons)} comparisons, nearest its bound {label}")
    for related, pin, row in COMPARED:
        for (found_related, found_pin, slew, load), m in sorted(runs.items()):
            if (found_related, found_pin) == (related, pin):
                print(f"liberty: {related} to {pin} at {slew:g} ps and {load:g} fF: delay {m.delay_ps:.1f} ps, "
                      f"transition {m.transition_ps:.1f} ps")
    print(f"difference_share = {share:.4f}")
    print(f"difference_pct = {largest_percent:.3f}")
    print(f"difference_ps = {largest_ps:.2f}")
    print(f"sense_errors = {len(static) + run_senses}")
    print(f"arcs = {present}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
