"""Timing checks of the column at one corner, by bisection on its extraction"""

import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from timing_deck import SLEW_SHARE, Cycles, deck
from wiscell.measure.column import ROWS, access_time as column_access
from wiscell.measure.curves import MeasureError, read_table
from wiscell.measure.timing import (CONDITIONS, MAX_SLEW_PS, Entry, bisect, check as find_check, judge,
                                    read_max_capacitance, read_values, seed_values, values_line, write_table)
from wiscell.measure.waves import crossing, supply

# ngspice start-up lines, as sign-off's own runs use them
SPICEINIT = ("set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa")

FAR, NEAR = ROWS - 1, ROWS - 2      # the row farthest from the periphery, and its neighbour
LOAD_SWEEP_WL_PS = 4000             # WL high in the load sweep, long enough for DOUT to settle at any load swept
SETTLED_WRITE_PS = 2000             # WL high in the write before a PRE_B-low run, the read bench's write


@dataclass(frozen=True)
class Setup:
    """What one case runs: its accesses, the cells before and after, the lines at the start."""
    start: list
    end: list
    lines: tuple
    dout_low_at_preb_rise: bool


def plan(check: str, case: str, timing: dict, wl_ramp: float = MAX_SLEW_PS / SLEW_SHARE) -> tuple:
    """The cycles of one case of a check at the given timing, and its setup.

    wl_ramp is the ramp (0 to 100 %) of the read's word-line in the read-width
    check and of both word-line pulses in a write case, by default the
    largest input transition.
    """
    if check == "wl_high_read" and case == "pullup_1":
        # A pull-up read of the 1 in row 15 after a pull-up read of 0 in row 14, every other row holding 0
        return pullups(timing, 1, wl_ramp)
    if check == "wl_high_read":
        # Row 15 holds the 1 read and every other row the opposite; the write of 0 into row 14 leaves BL at 0 V
        cycles = Cycles(timing, wl_ramp=wl_ramp)
        start = [0] * ROWS
        start[FAR] = 1
        cycles.write(NEAR, 0)
        cycles.read(FAR, 1)
        return cycles, Setup(start, list(start), (1, 1), False)
    if check == "preb_low":
        # Write into row 14, then read row 15, which holds the opposite; the other rows hold the bit written.
        # Hold the write's WL high long enough for the lines and DOUT to settle at their rails, because a
        # longer write is allowed and leaves more for the precharge to restore.
        bit = int(case[-1])
        start = [bit] * ROWS
        start[NEAR] = start[FAR] = 1 - bit
        end = list(start)
        end[NEAR] = bit
        cycles = Cycles(dict(timing, wl_high_write=max(timing["wl_high_write"], SETTLED_WRITE_PS)))
        cycles.write(NEAR, bit)
        cycles.read(FAR, 1 - bit)
        return cycles, Setup(start, end, (1, 1), True)
    if case.startswith("write_"):
        # Write row 15 over the opposite held in every row, then read it back
        bit = int(case[-1])
        start = [1 - bit] * ROWS
        end = list(start)
        end[FAR] = bit
        cycles = Cycles(timing, wl_ramp=wl_ramp)
        cycles.write(FAR, bit, ramp=wl_ramp)
        cycles.read(FAR, bit)
        return cycles, Setup(start, end, (1, 1), False)
    if case.startswith("read_"):
        # A pull-up read of row 15 after a pull-up read of the opposite value in row 14
        return pullups(timing, int(case[-1]), float(timing["edge"]))
    raise MeasureError(f"no plan for {check} {case}")


def pullups(timing: dict, bit: int, wl_ramp: float) -> tuple:
    """A pull-up read of bit in row 15 right after a pull-up read of the opposite in row 14, every other row
    holding the opposite. PRE_B rises before the first read and stays high, so that only EQ_B's pulse joins
    the lines that the first read left split the other way."""
    start = [1 - bit] * ROWS
    start[FAR] = bit
    cycles = Cycles(timing, wl_ramp=wl_ramp)
    cycles.pullup(NEAR, 1 - bit)
    cycles.pullup(FAR, bit)
    return cycles, Setup(start, list(start), (1, 1), False)


class Runner:
    """Runs decks at one corner, one folder a run, and keeps a log line a run."""

    def __init__(self, folder: Path, includes: list, load_ff: float, log):
        self.folder = folder
        self.includes = includes
        self.load_ff = load_ff
        self.log = log
        self.count = 0

    def run(self, name: str, cycles: Cycles, setup: Setup) -> tuple:
        """Simulate one deck and return its waves and cells."""
        self.count += 1
        here = self.folder / name
        here.mkdir(parents=True, exist_ok=True)
        (here / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        text = deck(f"Timing check run {name}", cycles, setup.start, setup.lines, self.load_ff, self.includes)
        (here / "run.sp").write_text(text)
        env = dict(os.environ, SPICE_USERINIT_DIR=str(here))
        with open(here / "run.log", "w") as out:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=here, env=env, stdout=out,
                                  stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise MeasureError(f"{name}: ngspice ended with {done.returncode} (see {here / 'run.log'})")
        waves = read_table(here / "waves.txt")
        cells = read_table(here / "cells.txt")
        return waves, cells

    def tidy(self, name: str) -> None:
        """Drop a run's waveforms once judged; its deck and log stay."""
        for file in ("waves.txt", "cells.txt"):
            (self.folder / name / file).unlink(missing_ok=True)


def find(runner: Runner, check, case: str, others: dict, corner: str) -> tuple:
    """Bisect one case of a check with the others at their given values; the delays that its first run shows
    come back with it."""
    delays = {}

    def passes(value: float) -> bool:
        timing = dict(CONDITIONS, **others)
        timing[check.key] = value
        cycles, setup = plan(check.key, case, timing)
        name = f"{check.key}/{case}/{len(tried_names):02d}"
        tried_names.append(name)
        waves, cells = runner.run(name, cycles, setup)
        verdict = judge(waves, cells, cycles.accesses, setup.start, setup.end, setup.dout_low_at_preb_rise)
        if len(tried_names) == 1:
            delays.update(measure_delays(check.key, case, waves, cycles))
        runner.tidy(name)
        why = "" if verdict.passed else " (" + "; ".join(verdict.reasons) + ")"
        print(f"timing {corner}: {check.key} {case} at {value:g} ps "
              f"{'passes' if verdict.passed else 'fails'}{why}",
              file=runner.log, flush=True)
        return verdict.passed

    tried_names = []
    result = bisect(passes, check.low_ps, check.high_ps)
    return result, delays


def access_time(waves, access) -> float:
    """The column's access of one read, whose word-line pulses once in the run (ps)."""
    vdd = supply(waves)
    return column_access(waves["time"], waves[f"v(wl{access.row})"], waves["v(dout)"], vdd) * 1e12


def measure_delays(check: str, case: str, waves, cycles: Cycles) -> dict:
    """WL to DOUT rising, and PRE_B to DOUT falling after it, in the read-width check's read of 1 (ps)."""
    if check != "wl_high_read" or case != "read_1":
        return {}
    vdd = supply(waves)
    times = waves["time"]
    read = cycles.accesses[-1]
    fall = crossing(times, waves["v(pre_b)"], vdd / 2, rising=False, after=read.wl_fall * 1e-12)
    dout = crossing(times, waves["v(dout)"], vdd / 2, rising=False, after=read.wl_rise * 1e-12)
    if dout < fall:
        raise MeasureError(f"DOUT falls at {dout * 1e9:.4f} ns, before PRE_B falls at {fall * 1e9:.4f} ns")
    return {"wl_to_dout": access_time(waves, read), "preb_to_dout": (dout - fall) * 1e12}


def sweep_loads(runner: Runner, loads: list, corner: str) -> dict:
    """Access of the slower read of 1 at each DOUT load (ps), as the read bench reads: a write of 0 into row 14,
    a read of row 15, a write of 0 into row 1 and a read of row 0, at its cycle with a 4 ns word-line."""
    timing = dict(CONDITIONS, **seed_values())
    timing["wl_high_read"] = LOAD_SWEEP_WL_PS
    start = [0] * ROWS
    start[0] = start[FAR] = 1
    setup = Setup(start, list(start), (1, 1), False)
    found = {}
    for load in loads:
        runner.load_ff = load
        cycles = Cycles(timing)
        for row, read in ((NEAR, FAR), (1, 0)):
            cycles.write(row, 0)
            cycles.read(read, 1)
        name = f"load/{load:g}f"
        waves, cells = runner.run(name, cycles, setup)
        verdict = judge(waves, cells, cycles.accesses, setup.start, setup.end)
        if not verdict.passed:
            raise MeasureError(f"the read at {load:g} fF fails: {'; '.join(verdict.reasons)}")
        reads = [access for access in cycles.accesses if access.kind == "read"]
        times = {access.row: access_time(waves, access) for access in reads}
        found[load] = max(times.values())
        runner.tidy(name)
        rows = ", ".join(f"row {row} {value:.1f} ps" for row, value in times.items())
        print(f"timing {corner}: access at {load:g} fF: {rows}", file=runner.log, flush=True)
    return found


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", help="the check to find")
    parser.add_argument("--values", help="file of the values at which the other checks are held")
    parser.add_argument("--load", type=Path, help="max_capacitance table, whose load DOUT carries")
    parser.add_argument("--loads", type=float, nargs=3, metavar=("FIRST", "LAST", "STEP"),
                        help="sweep DOUT's load (fF) instead, for max_capacitance")
    options = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    if options.loads:
        first, last, step = options.loads
        loads = [first + k * step for k in range(int(round((last - first) / step)) + 1)]
        try:
            with open(folder / "timing.log", "w") as log:
                runner = Runner(folder, includes, loads[0], log)
                found = sweep_loads(runner, loads, corner)
            lines = ["load_ff,access_ps"] + [f"{load:g},{access:.1f}" for load, access in found.items()]
            (folder / "loads.csv").write_text("\n".join(lines) + "\n")
        except (MeasureError, KeyError, OSError) as error:
            print(f"timing: {error}", file=sys.stderr)
            return 1
        for load, access in found.items():
            print(f"access_{load:g}f_ps = {access:.1f}")
        return 0
    try:
        load_ff = read_max_capacitance(options.load)
        others = read_values(Path(options.values))
        check = find_check(options.check)
        entries, delays = [], {}
        with open(folder / "timing.log", "w") as log:
            runner = Runner(folder, includes, load_ff, log)
            for case in check.cases:
                result, measured = find(runner, check, case, others, corner)
                delays.update(measured)
                entries.append(Entry(check.key, case, corner, result.value_ps, len(result.tried), result.low_end))
        entries += [Entry(name, "", corner, round(value, 1), 0, False) for name, value in delays.items()]
        write_table(folder / "timing.csv", entries, [f"{check.key} at {corner}, written by benches/timing.py",
                                                     values_line(others)])
    except (MeasureError, KeyError, OSError) as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    print(f"{check.key}_ps = {max(entry.value_ps for entry in entries if entry.item == check.key):g}")
    for name, value in delays.items():
        print(f"{name}_ps = {value:.1f}")
    print(f"runs = {runner.count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
