"""Timing table of the column from a make timing run"""

import subprocess
from pathlib import Path

from wiscell.measure.curves import MeasureError
from wiscell.measure.timing import (ACCESS_LIMIT_PS, CHECK_KEYS, CHECKS, CONDITIONS, CORNERS, DELAYS, LOAD_FIELDS,
                                    MAX_SLEW_PS, SWEEPS, Entry, check, max_capacitance, per_corner, published,
                                    read_held, read_load_sweep, read_max_capacitance, read_table, round_up,
                                    seed_values, values_line, write_table)

TABLE = Path("doc/timing/checks.csv")
LOADS = Path("doc/timing/max_capacitance.csv")
PAGE = Path("doc/timing/timing.rst")
RUN = Path("build/signoff/timing.sim.timing")      # signoff sim's run folder of the timing bench
KEPT = Path("build/timing")                         # each sweep's tables, kept from signoff sim's run folder

# Where the wiscell architecture expects a check, or one case of it, to be most demanding (sf: fast nMOS,
# slow pMOS): after a write of 0 a fast access device against a slow pull-up flips a cell at the highest
# bit-line level, the lowest write trip needs the longest write, and the equaliser is weakest at ss
EXPECTED = {("preb_low", "after_write_0"): "sf", ("wl_high_write", None): "fs", ("eq_low", None): "ss"}


def corner_name(corner: str) -> str:
    """tt_1v62_m40c as 'tt, 1.62 V, -40 C'; plain tt as 'tt, 1.8 V, 27 C'."""
    if corner == "tt":
        return "tt, 1.8 V, 27 C"
    process, supply, temperature = corner.split("_")
    volts = supply.replace("v", ".")
    degrees = temperature[:-1].replace("m", "-")
    return f"{process}, {volts} V, {degrees} C"


def commit(outputs: str = None) -> str:
    """The checkout's commit, with -modified when its tree differs from it outside the folder outputs."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                              check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                text=True, check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        raise MeasureError("the commit can't be read: run this in the project's checkout") from None
    changed = [line[3:] for line in status if not (outputs and line[3:].startswith(outputs))]
    return head + ("-modified" if changed else "")


def gather_loads(run: Path, out: Path = LOADS) -> float:
    """Copy the load sweep of a run into the max_capacitance table, and return max_capacitance (fF)."""
    found = run / "spec" / "loads" / "ss_1v62_125c" / "loads.csv"
    sweep = read_load_sweep(found)
    value = max_capacitance(sweep)
    lines = [f"# DOUT load against read access at ss, 1.62 V, 125 C on the column's R+C extraction",
             f"# Written by python -m wiscell timing loads from {found} (commit {commit()}).",
             f"# max_capacitance is the largest load at which the access is at most {ACCESS_LIMIT_PS} ps: "
             f"{value:g} fF.",
             ",".join(LOAD_FIELDS)]
    lines += [f"{load:g},{access:g}" for load, access in sweep.items()]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return value


def signoff_step(key: str, held: dict, sweep: int, folder: Path, jobs: int, corners: tuple = CORNERS) -> list:
    """Find one check at every corner with signoff sim, the others held; keep each corner's table in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    values = folder / "values.txt"
    values.write_text(values_line(held) + "\n")
    command = ["signoff", "sim", "signoff/timing.toml", "timing", "-j", str(jobs), "--samples", "0",
               "--corner", ",".join(corners), "-D", f"check={key}", "-D", f"values={values}"]
    print(f"timing: sweep {sweep}, {key}: {' '.join(command)}", flush=True)
    subprocess.run(command, check=False)
    entries = []
    for corner in corners:
        found = RUN / "spec" / "timing" / corner / "timing.csv"
        if not found.is_file():
            raise MeasureError(f"sweep {sweep}, {key}: no table at {corner} (see {found.parent / 'command.log'})")
        kept = folder / f"sweep{sweep}" / key / f"{corner}.csv"
        kept.parent.mkdir(parents=True, exist_ok=True)
        kept.write_text(found.read_text())
        entries += read_table(kept)
    return entries


def start_sweeps(folder: Path) -> None:
    """Empty the folder that keeps the sweeps' tables, and record the commit that they run on."""
    if folder.exists():
        for path in sorted(folder.rglob("*"), reverse=True):
            path.rmdir() if path.is_dir() else path.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    # make timing has just written the max_capacitance table, which the sweeps read
    (folder / "commit.txt").write_text(commit(outputs="doc/timing/") + "\n")


def run_sweeps(step, sweeps: int = SWEEPS, corners: tuple = CORNERS) -> None:
    """Find every check in turn, sweeps times, each with the others at their latest published values.

    step(key, held, sweep) finds one check at every corner and returns
    its entries. A check's latest published value is the most demanding
    corner's value of its latest sweep, rounded up to 10 ps.
    """
    current = seed_values()
    for sweep in range(1, sweeps + 1):
        for item in CHECKS:
            entries = step(item.key, dict(current), sweep)
            values = [entry.value_ps for entry in entries if entry.item == item.key]
            if len(values) != len(item.cases) * len(corners):
                raise MeasureError(f"sweep {sweep}, {item.key}: {len(values)} values, not "
                                   f"{len(item.cases) * len(corners)}")
            current[item.key] = round_up(max(values))
            print(f"timing: sweep {sweep}, {item.key} published at {current[item.key]} ps", flush=True)


def combined(folder: Path, sweeps: int = SWEEPS, corners: tuple = CORNERS) -> tuple:
    """The kept tables of every sweep, each entry the largest over the sweeps, and each step's held values."""
    found, steps = {}, []
    for sweep in range(1, sweeps + 1):
        for item in CHECKS:
            held = None
            for corner in corners:
                path = folder / f"sweep{sweep}" / item.key / f"{corner}.csv"
                if not path.is_file():
                    raise MeasureError(f"{path}: no table of sweep {sweep}, {item.key} at {corner}")
                this = read_held(path)
                if held is not None and this != held:
                    raise MeasureError(f"{path} held other values than the corners before it")
                held = this
                for entry in read_table(path):
                    if entry.corner != corner or (entry.item != item.key and entry.item not in DELAYS):
                        raise MeasureError(f"{path}: {entry.item} at {entry.corner} does not belong here")
                    key = (entry.item, entry.case, entry.corner)
                    before = found.get(key)
                    if before is None:
                        found[key] = entry
                    else:
                        found[key] = Entry(entry.item, entry.case, entry.corner, max(before.value_ps, entry.value_ps),
                                           before.runs + entry.runs, before.low_end and entry.low_end)
            steps.append((sweep, item.key, held))
    return list(found.values()), steps


def gather_checks(folder: Path, out: Path = TABLE, page: Path = PAGE, loads: Path = LOADS) -> list:
    """Join the kept tables of every sweep into the timing table, and write its page; returns the page's lines."""
    entries, steps = combined(folder)
    found = published(entries)
    ran = folder / "commit.txt"
    if not ran.is_file():
        raise MeasureError(f"{ran}: the sweeps' commit is not recorded")
    header = ["Timing checks of wiscell_column16 at the 21 corners, on its R+C extraction.",
              f"Written by python -m wiscell timing checks from {folder}; the sweeps ran on commit "
              f"{ran.read_text().strip()}.",
              "Each value is the largest of its sweeps; each sweep's runs held the other checks at:"]
    header += [f"sweep {sweep} {key} {values_line(held)}" for sweep, key, held in steps]
    text = page_lines(entries, found, steps, read_max_capacitance(loads), folder)
    write_table(out, entries, header)
    page.write_text("\n".join(text) + "\n")
    return text


def commit_of(folder: Path) -> str:
    return (folder / "commit.txt").read_text().strip()


def page_lines(entries: list, found: dict, steps: list, load_ff: float, run: Path) -> list:
    """The generated page: the published values with their corners, then each corner's values."""
    values = per_corner(entries)
    lines = [".. Generated by python -m wiscell timing checks from the run below. Do not edit.", "",
             "Timing checks of the column", "~~~~~~~~~~~~~~~~~~~~~~~~~~~", "",
             f"These are the timing checks of ``wiscell_column16``, found by ``make timing`` on commit "
             f"{commit_of(run)} on the column's R+C extraction with DOUT loaded with max_capacitance ({load_ff:g} fF). "
             f"Every run starts from ``.ic`` on every cell's Q and QB and on BL and BLB. Each check is found "
             f"by bisection to 5 ps at each of the 21 corners, with every other check held at its latest "
             f"published value, which is its seed (the read and pull-up benches' own value) until it is first "
             f"found. The checks are found in the order of the table, and the whole order is run {SWEEPS} "
             f"times. A check's published value is the most demanding corner's value of all its runs, rounded "
             f"up to 10 ps, so every run of the last sweep held the other checks at or below their published "
             f"values.", ""]
    last = {key: held for sweep, key, held in steps if sweep == SWEEPS}
    rows = [("Check", "From, to", "Published (ps)", "Found (ps)", "Most demanding at")]
    for item in CHECKS:
        chosen = found[item.key]
        rows.append((item.title, item.span, str(chosen.value_ps), f"{chosen.found_ps:g}",
                     joined(demanding_corners(entries, item.key)[1])))
    for name, meaning in DELAYS.items():
        chosen = found[name]
        rows.append((name, meaning.split(",")[0], str(chosen.value_ps), f"{chosen.found_ps:g}",
                     joined(demanding_corners(entries, name)[1])))
    lines += table(rows) + [""]
    lines += ["Most demanding corners of each case, where a check has more than one:", ""]
    rows = [("Check", "Case", "Found (ps)", "Most demanding at")]
    for item in CHECKS:
        if len(item.cases) < 2:
            continue
        for case in item.cases:
            value, corners = demanding_corners(entries, item.key, case)
            rows.append((item.title, case.replace("_", " "), f"{value:g}", joined(corners)))
    lines += table(rows) + [""]
    for (key, case), process in EXPECTED.items():
        value, corners = demanding_corners(entries, key, case)
        what = check(key).title + (f" after {case[6:].replace('_', ' ')}" if case else "")
        verdict = ("as the plan expects" if any(corner.startswith(process) for corner in corners)
                   else f"where the plan expects {process}")
        lines += [f"{what} is most demanding at {joined(corners)}, {verdict}."]
    lines += ["", f"Values at which the runs of sweep {SWEEPS} held the other checks (ps):", ""]
    rows = [("Check found",) + CHECK_KEYS]
    for item in CHECKS:
        rows.append((item.key,) + tuple("" if key == item.key else f"{last[item.key][key]:g}" for key in CHECK_KEYS))
    lines += table(rows)
    lines += ["", "The failure that each check's criterion catches:", ""]
    lines += [f"- {item.title}: {item.guards}." for item in CHECKS]
    lines += ["", f"The read-width check, and every check found in writes (WL high, write, PRE_B to WL, and "
              f"the setups and holds), drive WL with the largest input transition, {MAX_SLEW_PS} ps from 10 to "
              f"90 %. A write's word-line narrower than its ramp turns where its two edges meet, below VDD. "
              f"Every other edge takes {CONDITIONS['edge']} ps from 0 to 100 %. The intervals that "
              f"no check bisects are held at: "
              + ", ".join(f"{key} {value} ps" for key, value in CONDITIONS.items()) + ".", "",
              "Least value at each corner (ps); a value marked * passed at the low end of its range:", ""]
    cases = {}
    for entry in entries:
        cases.setdefault((entry.item, entry.corner), []).append(entry.low_end)
    low_end = {key for key, ends in cases.items() if all(ends)}
    short = {item.key: item.key for item in CHECKS}
    header = ("Corner",) + tuple(short[key] for key in CHECK_KEYS) + tuple(DELAYS)
    rows = [header]
    for corner in CORNERS:
        cells = [corner_name(corner)]
        for key in CHECK_KEYS + tuple(DELAYS):
            mark = "*" if (key, corner) in low_end else ""
            cells.append(f"{values[key][corner]:g}{mark}")
        rows.append(tuple(cells))
    lines += table(rows)
    return lines


def demanding_corners(entries: list, key: str, case: str = None) -> tuple:
    """The greatest value of a check, or of one case of it, and every corner that has it, in corner order."""
    values = {}
    for entry in entries:
        if entry.item == key and (case is None or entry.case == case):
            values[entry.corner] = max(values.get(entry.corner, 0.0), entry.value_ps)
    if not values:
        raise MeasureError(f"no values of {key} {case or ''}")
    greatest = max(values.values())
    return greatest, [corner for corner in CORNERS if values.get(corner) == greatest]


def joined(corners: list) -> str:
    """Corners in words; all 21 as every corner."""
    if len(corners) == len(CORNERS):
        return "every corner"
    names = [corner_name(corner) for corner in corners]
    return names[0] if len(names) == 1 else "; ".join(names[:-1]) + " and " + names[-1]


def table(rows: list) -> list:
    """A reStructuredText simple table."""
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    out += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    return out + [rule]
