"""Liberty tables of the 8x8 array at one corner"""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from liberty_deck import (INPUTS, LINES, PIN_WINDOW_PS, check_grid, deck, grid_points, leakage_deck, pin_window,
                          pins_deck, timing)
from timing import SPICEINIT
from wiscell.measure.arcs import measure_read, write_arcs
from wiscell.measure.curves import MeasureError, read_table
from wiscell.measure.pattern import COLUMNS, ROWS
from wiscell.measure.timing import read_max_capacitance
from wiscell.measure.waves import integral, supply
from wiscell.timing_table import commit

LOADS = Path("doc/timing/max_capacitance.csv")


def simulate(folder: Path, text: str, log) -> None:
    """Run one deck in its own folder with sign-off's start-up lines."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    (folder / "run.sp").write_text(text)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    with open(folder / "run.log", "w") as out:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise MeasureError(f"{folder}: ngspice ended with {done.returncode} (see {folder / 'run.log'})")
    print(f"liberty: {folder.name} simulated", file=log, flush=True)


def arcs_of_row(folder: Path, row: int) -> list:
    """Measure every point of one row's runs, and drop each waveform once measured."""
    found = []
    for point in grid_points(row):
        path = folder / f"{point.name}.txt"
        found += measure_read(read_table(path), row, point.slew_ps, point.load_ff, COLUMNS)
        path.unlink()
    return found


def capacitances(table) -> list:
    """(pin, rise fF, fall fF) of every pin: the charge that its source delivers on each edge, over VDD."""
    times = table["time"]
    vdd = supply(table)
    edge = 100e-12
    found = []
    for index, (pin, rest) in enumerate(INPUTS + LINES):
        start, middle = (t * 1e-12 for t in pin_window(index))
        end = start + PIN_WINDOW_PS * 1e-12
        amps = table[f"i(v{pin})"]
        first = -integral(times, amps, start - edge, middle - edge)
        second = -integral(times, amps, middle - edge, end - edge)
        rise, fall = (first, -second) if rest == 0 else (second, -first)
        if rise <= 0 or fall <= 0:
            raise MeasureError(f"{pin}: the charge of an edge is not positive ({rise:.3g} C up, {fall:.3g} C down)")
        found.append((pin.upper(), rise / vdd * 1e15, fall / vdd * 1e15))
    return found


def leakage_nw(table) -> float:
    """Power from VDD in standby (nW); the cells must hold their checkerboard."""
    vdd = supply(table)
    for row in range(ROWS):
        for column in range(COLUMNS):
            q, qb = (table[f"v(xdut.xr{row}_{column}_{node})"][0] for node in ("q", "qb"))
            if abs(q - qb) < 0.9 * vdd or (q > qb) != bool((row + column) % 2):
                raise MeasureError(f"standby: cell {row}, {column} does not hold its checkerboard bit")
    return -table["i(vdd)"][0] * vdd * 1e9


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once, one thread each")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    try:
        (folder / "commit.txt").write_text(commit() + "\n")
        check_grid(max_capacitance_ff=read_max_capacitance(LOADS))
        intervals = timing()
        jobs = {folder / f"row{row}": deck(f"Liberty tables of the 8x8 array, row {row}", grid_points(row),
                                            intervals, includes, extracted=True) for row in range(ROWS)}
        jobs[folder / "pins"] = pins_deck(includes)
        jobs[folder / "leakage"] = leakage_deck(includes)
        with open(folder / "liberty.log", "w") as log, ThreadPoolExecutor(max_workers=options.jobs) as pool:
            for done in [pool.submit(simulate, path, text, log) for path, text in jobs.items()]:
                done.result()
        arcs = []
        for row in range(ROWS):
            arcs += arcs_of_row(folder / f"row{row}", row)
        write_arcs(folder / "arcs.csv", arcs, [f"Read arcs of wiscell_array8x8 at {corner}, written by "
                                              f"benches/liberty_tables.py"])
        pins = capacitances(read_table(folder / "pins" / "pins.txt"))
        (folder / "pins.csv").write_text("pin,rise_ff,fall_ff\n" + "".join(f"{pin},{rise:.3f},{fall:.3f}\n"
                                                                            for pin, rise, fall in pins))
        leakage = leakage_nw(read_table(folder / "leakage" / "leakage.txt", rows=1))
        (folder / "leakage.csv").write_text(f"state,leakage_nw\nstandby,{leakage:.4f}\n")
    except (MeasureError, KeyError, OSError) as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    rises = [m.delay_ps for m in arcs if m.edge == "rise"]
    falls = [m.delay_ps for m in arcs if m.edge == "fall"]
    print(f"arc_runs = {len(arcs)}")
    print(f"wl_to_dout_least_ps = {min(rises):.1f}")
    print(f"wl_to_dout_greatest_ps = {max(rises):.1f}")
    print(f"preb_to_dout_greatest_ps = {max(falls):.1f}")
    print(f"standby_leakage_nw = {leakage:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
