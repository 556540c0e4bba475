"""Command line: python -m wiscell"""

import argparse
import sys
from pathlib import Path

from wiscell.cells import LISTED, catalogue
from wiscell.measure.curves import MeasureError
from wiscell.measure.samples import summarise
from wiscell.measure.steps import compare_files
from wiscell.measure.taps import TapError, check_taps
from wiscell.measure.wiring import loads
from wiscell.units import RuleError
from wiscell.views import gds, lef, liberty, spice, verilog, xschem

# Timing table that the behavioural models carry
TIMING_TABLE = Path("doc/timing/checks.csv")
LOADS_TABLE = Path("doc/timing/max_capacitance.csv")


def build(out: Path, names: list) -> int:
    """Write GDS, SPICE and LEF of the named cells, or of every cell, and the models of those modelled, under out."""
    cells = {cell.name: cell for cell in catalogue()}
    unknown = [name for name in names if name not in cells]
    if unknown:
        print(f"wiscell build: no cell named {', '.join(unknown)}; cells are {', '.join(cells)}", file=sys.stderr)
        return 2
    chosen = [cells[name] for name in names] if names else list(cells.values())

    # Draw every cell, model and Liberty first, so that a rule error or missing timing or Liberty data writes nothing
    try:
        views = [(cell, cell.layout(), cell.netlist()) for cell in chosen]
        symbols = {cell.name: xschem.text(netlist, drawing) for cell, drawing, netlist in views if cell.name in LISTED}
        libraries, delays = {}, {}
        for cell, drawing, netlist in views:
            if cell.name == liberty.CELL:
                datas = [liberty.characterisation(where.name) for where in liberty.CORNERS]
                area = drawing.width * drawing.height / 1e6
                libraries = {liberty.file_name(data.corner): liberty.text(data, published_checks(), max_load(), area)
                             for data in datas}
                delays = liberty.model_delays(datas)
        models = verilog.models(views, TIMING_TABLE, delays)
    except (RuleError, MeasureError, verilog.ModelError) as error:
        print(f"wiscell build: {error}", file=sys.stderr)
        return 1

    for folder in ("gds", "spice", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for cell, drawing, netlist in views:
        gds.write(drawing, out / "gds" / f"{cell.name}.gds")
        spice.write(netlist, out / "spice" / f"{cell.name}.spice")
        lef.write(drawing, out / "lef" / f"{cell.name}.lef")
        if cell.name in symbols:  # the xschem symbols of the cells that sign-off lists
            (out / "xschem").mkdir(exist_ok=True)
            (out / "xschem" / f"{cell.name}.sym").write_text(symbols[cell.name])
        print(f"built {cell.name}: {drawing.width / 1000:.3f} x {drawing.height / 1000:.3f} um")
    for name, text in models.items():
        (out / "verilog").mkdir(parents=True, exist_ok=True)
        verilog.write(text, out / "verilog" / f"{name}.v")
        print(f"modelled {name} from {TIMING_TABLE}")
    for name, text in libraries.items():
        (out / "liberty").mkdir(parents=True, exist_ok=True)
        (out / "liberty" / name).write_text(text)
        print(f"wrote the Liberty {name} from {liberty.DATA}")
    return 0


def published_checks() -> dict:
    """The published value (ps) of every timing check and delay."""
    from wiscell.measure.timing import published_table
    return {key: found.value_ps for key, found in published_table(TIMING_TABLE).items()}


def max_load() -> float:
    from wiscell.measure.timing import read_max_capacitance
    return read_max_capacitance(LOADS_TABLE)


def printed(command: str, measure, *args) -> int:
    """Print each result of a measure, or its error."""
    try:
        results = measure(*args)
    except MeasureError as error:
        print(f"wiscell {command}: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(result)
    return 0


def check(path: Path, cell: str) -> int:
    """Print the tap strips, tap reach and guard rings that a GDS holds, and whether they pass."""
    try:
        report = check_taps(path, cell)
    except TapError as error:
        print(f"wiscell check: {error}", file=sys.stderr)
        print("taps: FAIL")
        return 2
    for line in report.lines():
        print(line)
    return 0 if report.passed else 1


def steps(bench: str, reference: Path, trial: Path) -> int:
    """Print each figure's largest difference between two runs of a bench, and whether all are within."""
    try:
        lines = compare_files(bench, reference, trial)
    except MeasureError as error:
        print(f"wiscell steps: {error}", file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    return 0 if lines[-1].startswith("steps: PASS") else 1


def liberty_data(run: Path) -> int:
    """Copy a make liberty run into the Liberty's characterisation data."""
    from wiscell import liberty_table
    try:
        for corner, label, percent, ps in liberty_table.gather(run):
            print(f"{corner}: worst between grid points {percent:+.2f} % ({ps:+.1f} ps), {label}")
    except MeasureError as error:
        print(f"wiscell liberty: {error}", file=sys.stderr)
        return 1
    return 0


def timing(action: str, run: Path, jobs: int) -> int:
    """Sweep the timing checks, or write the max_capacitance table or the timing table and its page."""
    from wiscell import timing_table
    try:
        if action == "loads":
            value = timing_table.gather_loads(run)
            print(f"max_capacitance = {value:g} fF, written to {timing_table.LOADS}")
            return 0
        if action == "sweep":
            timing_table.start_sweeps(run)
            timing_table.run_sweeps(lambda key, held, sweep: timing_table.signoff_step(key, held, sweep, run, jobs))
        timing_table.gather_checks(run)
        print(f"wrote {timing_table.TABLE} and {timing_table.PAGE}")
    except MeasureError as error:
        print(f"wiscell timing: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m wiscell", description="wiscell SRAM leaf cells for SKY130")
    commands = parser.add_subparsers(dest="command", required=True)
    build_parser = commands.add_parser("build", help="write GDS, SPICE and LEF views")
    build_parser.add_argument("--out", type=Path, default=Path("build"), help="output folder (default build)")
    build_parser.add_argument("cells", nargs="*", help="cells to build (default every cell)")
    commands.add_parser("cells", help="list the cells")
    samples_parser = commands.add_parser("samples", help="mismatch statistics of a sign-off values.csv")
    samples_parser.add_argument("values", type=Path, help="values.csv written by signoff sim or run")
    check_parser = commands.add_parser("check", help="count the tap strips and guard rings of a GDS")
    check_parser.add_argument("gds", type=Path, help="GDS file to read")
    check_parser.add_argument("--cell", help="cell to check (default the file's single top cell)")
    wiring_parser = commands.add_parser("wiring", help="wiring capacitance of port nets in an extracted netlist")
    wiring_parser.add_argument("netlist", type=Path, help="extracted SPICE netlist, such as build/extracted/CELL.spice")
    wiring_parser.add_argument("cell", help="subcircuit to read")
    wiring_parser.add_argument("nets", nargs="+", help="port nets to measure")
    steps_parser = commands.add_parser("steps", help="compare a bench's figures at two time steps")
    steps_parser.add_argument("bench", help="bench whose runs to compare")
    steps_parser.add_argument("reference", type=Path, help="what signoff sim printed at the reference step")
    steps_parser.add_argument("trial", type=Path, help="what signoff sim printed at the step tried")
    timing_parser = commands.add_parser("timing", help="write the timing tables from a make timing run")
    timing_parser.add_argument("action", choices=("loads", "sweep", "checks"),
                               help="loads: the max_capacitance table from a load sweep's run folder; sweep: find "
                                    "every check at every corner, keep each sweep's tables in RUN, and write the "
                                    "timing table and its page; checks: write them again from the tables in RUN")
    timing_parser.add_argument("run", type=Path, help="a run folder, such as build/signoff/timing.sim.loads or "
                                                      "build/timing")
    timing_parser.add_argument("-j", "--jobs", type=int, default=2, help="corners run at once (default 2)")
    liberty_parser = commands.add_parser("liberty", help="the Liberty's characterisation data from a make liberty run")
    liberty_parser.add_argument("run", type=Path, help="the liberty bench's run folder, such as "
                                                       "build/signoff/timing.sim.liberty")
    args = parser.parse_args(argv)

    if args.command == "build":
        return build(args.out, args.cells)
    if args.command == "samples":
        return printed("samples", summarise, args.values)
    if args.command == "check":
        return check(args.gds, args.cell)
    if args.command == "steps":
        return steps(args.bench, args.reference, args.trial)
    if args.command == "timing":
        return timing(args.action, args.run, args.jobs)
    if args.command == "liberty":
        return liberty_data(args.run)
    if args.command == "wiring":
        return printed("wiring", loads, args.netlist, args.nets, args.cell)
    for cell in catalogue():
        print(cell.name)
    return 0
