"""Timing checks of the column: definitions, bisection, the timing table and its published values"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from wiscell.measure.column import DOUT_LOW, SAMPLE_BEFORE, read_bit, slice_node, storage_nodes
from wiscell.measure.curves import MeasureError, Table
from wiscell.measure.waves import crossings, supply, value_at

# Bisection step and the rounding of published values
RESOLUTION_PS = 5
PUBLISH_STEP_PS = 10

# Largest input transition, 10 to 90 %, that the views allow; the read's WL-high width and every check
# found in writes are found with it
MAX_SLEW_PS = 500

# Corners of the specification, in the order of its corner list
CORNERS = ("tt", "tt_1v62_m40c", "tt_1v62_125c", "tt_1v98_m40c", "tt_1v98_125c",
           "ss_1v62_m40c", "ss_1v62_125c", "ss_1v98_m40c", "ss_1v98_125c",
           "ff_1v62_m40c", "ff_1v62_125c", "ff_1v98_m40c", "ff_1v98_125c",
           "sf_1v62_m40c", "sf_1v62_125c", "sf_1v98_m40c", "sf_1v98_125c",
           "fs_1v62_m40c", "fs_1v62_125c", "fs_1v98_m40c", "fs_1v98_125c")


@dataclass(frozen=True)
class Check:
    """One timing check: the interval bisected, its cases, its range and its value before it is first found."""
    key: str
    title: str
    span: str           # from, to
    guards: str         # the failure that the criterion catches
    cases: tuple        # names of the runs whose largest value is the corner's
    low_ps: int
    high_ps: int        # an order, setup or hold check's range ends at the benches' own value
    seed_ps: int        # value before it is first found, from the read and pull-up benches' cycles

    @property
    def steps(self) -> int:
        """Bisection steps from the range to RESOLUTION_PS."""
        return bisection_steps(self.low_ps, self.high_ps)


WRITES = ("write_0", "write_1")
READS = ("read_0", "read_1")

CHECKS = (
    Check("wl_high_read", "WL high, read", "WL rise to WL fall",
          "DOUT below 0.9 VDD for a stored 1 at the sample before WL falls, in a precharge read and in a pull-up "
          "read, DOUT at max_capacitance and WL at the largest input transition",
          ("read_1", "pullup_1"), 640, 5120, 3000),
    Check("wl_high_write", "WL high, write", "WL rise to WL fall",
          "the cell does not flip and settle, WL at the largest input transition", WRITES, 40, 2600, 2000),
    Check("preb_low", "PRE_B low", "PRE_B fall to PRE_B rise",
          "after a write long enough for the lines and DOUT to settle, the read of another row flips a cell or "
          "returns a wrong DOUT, or DOUT is above 0.1 VDD when PRE_B rises",
          ("after_write_0", "after_write_1"), 40, 2600, 2500),
    Check("eq_low", "EQ_B low", "EQ_B fall to EQ_B rise, pull-up read",
          "a pull-up read after a read of the opposite value, with PRE_B high throughout, returns the wrong value "
          "or flips the cell", READS, 40, 1000, 1000),
    Check("preb_to_wl", "PRE_B to WL", "PRE_B rise to WL rise",
          "a write against the precharge fails", WRITES, 0, 300, 300),
    Check("eq_to_wl", "EQ_B to WL", "EQ_B rise to WL rise",
          "a read with the lines still joined returns the wrong value", READS, 0, 100, 100),
    Check("din_setup", "DIN setup", "DIN to WL rise",
          "the write lands the old value", WRITES, 0, 200, 200),
    Check("we_setup", "WE setup", "WE rise to WL rise",
          "the write lands the old value", WRITES, 0, 200, 200),
    Check("din_hold", "DIN hold", "WL fall to DIN",
          "the written value changes as WL falls", WRITES, 0, 100, 100),
    Check("we_hold", "WE hold", "WL fall to WE fall",
          "the written value changes as WL falls", WRITES, 0, 100, 100),
    Check("drb_after_wl", "DR_B after WL", "WL rise to DR_B fall, pull-up read",
          "a pull-up read amplifies the wrong split", READS, 0, 300, 300),
)

# Delays that the runs measure beside the checks; the views carry the greatest
DELAYS = {
    "wl_to_dout": "WL rise to DOUT rise through VDD/2, read of 1, DOUT at max_capacitance, WL at the largest "
                  "input transition",
    "preb_to_dout": "PRE_B fall to DOUT fall through VDD/2, after that read of 1",
}

# Intervals that no check bisects, held at the read and pull-up benches' values in every run (ps)
CONDITIONS = {
    "edge": 40,             # every other edge, 0 to 100 %
    "lead": 200,            # start of the run to the first edge
    "drb_delay": 500,       # WL rise to DR_B fall, precharge read
    "drb_hold": 100,        # WL fall to DR_B rise
    "preb_after": 200,      # WL fall to PRE_B fall
    "settle": 1500,         # last PRE_B fall to the end of the run
}

CHECK_KEYS = tuple(check.key for check in CHECKS)

# Sweeps over the checks, each check found at every corner with the others held at their latest published values
SWEEPS = 2
FIELDS = ("item", "case", "corner", "value_ps", "runs", "low_end")


def check(key: str) -> Check:
    """The check named key."""
    for found in CHECKS:
        if found.key == key:
            return found
    raise MeasureError(f"no timing check is named {key}")


def bisection_steps(low_ps: int, high_ps: int) -> int:
    """Halvings that take the range from low to high down to RESOLUTION_PS."""
    if high_ps <= low_ps:
        raise MeasureError(f"the range {low_ps} to {high_ps} ps is empty")
    return max(0, math.ceil(math.log2((high_ps - low_ps) / RESOLUTION_PS)))


@dataclass(frozen=True)
class Bisection:
    """The least passing value found, the values tried, and whether the range's low end passed."""
    value_ps: float
    tried: tuple        # (value_ps, passed) in the order run
    low_end: bool


def bisect(passes, low_ps: int, high_ps: int) -> Bisection:
    """The least value in [low, high] at which passes(value) holds, to RESOLUTION_PS in a fixed number of runs.

    The high end must pass, or the check can't be found in its range. When
    the low end passes too, the low end is the result. Between them the
    criterion is taken to be monotonic: every value above a passing one
    passes.
    """
    steps = bisection_steps(low_ps, high_ps)
    tried = []

    def run(value: float) -> bool:
        result = passes(value)
        if not isinstance(result, bool):
            raise MeasureError(f"the criterion at {value:g} ps gave {result!r}, not a verdict")
        tried.append((value, result))
        return result

    if not run(high_ps):
        raise MeasureError(f"the check fails at the top of its range, {high_ps} ps")
    if run(low_ps):
        return Bisection(low_ps, tuple(tried), True)
    failing, passing = float(low_ps), float(high_ps)
    for _ in range(steps):
        middle = (failing + passing) / 2
        if run(middle):
            passing = middle
        else:
            failing = middle
    return Bisection(passing, tuple(tried), False)


def round_up(value_ps: float, step_ps: int = PUBLISH_STEP_PS) -> int:
    """value rounded up to the next multiple of step."""
    return int(math.ceil(value_ps / step_ps - 1e-9)) * step_ps


# Timing table


@dataclass(frozen=True)
class Entry:
    """One found value: a check's case, or a delay, at one corner."""
    item: str
    case: str
    corner: str
    value_ps: float
    runs: int
    low_end: bool


def write_table(path: Path, entries: list, header: list) -> None:
    """The timing table as CSV, after comment lines that name its generator."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as out:
        for line in header:
            out.write(f"# {line}\n")
        writer = csv.writer(out, lineterminator="\n")
        writer.writerow(FIELDS)
        for entry in entries:
            writer.writerow((entry.item, entry.case, entry.corner, f"{entry.value_ps:g}", entry.runs,
                             "yes" if entry.low_end else "no"))


def read_table(path: Path) -> list:
    """Entries of a timing table; a missing file, an unknown item or corner, or a garbled line is an error."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no timing table")
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != FIELDS:
        raise MeasureError(f"{path}: the first line after the comments must be {','.join(FIELDS)}")
    entries = []
    for number, row in enumerate(csv.reader(lines[1:]), start=2):
        if len(row) != len(FIELDS):
            raise MeasureError(f"{path}: line {number} has {len(row)} fields, not {len(FIELDS)}")
        item, case, corner, value, runs, low_end = row
        if item in CHECK_KEYS:
            if case not in check(item).cases:
                raise MeasureError(f"{path}: line {number}: {item} has no case {case}")
        elif item in DELAYS:
            if case != "":
                raise MeasureError(f"{path}: line {number}: the delay {item} has no cases")
        else:
            raise MeasureError(f"{path}: line {number}: unknown item {item}")
        if corner not in CORNERS:
            raise MeasureError(f"{path}: line {number}: unknown corner {corner}")
        try:
            value_ps, count = float(value), int(runs)
        except ValueError:
            raise MeasureError(f"{path}: line {number}: {value!r} or {runs!r} is no number") from None
        if not math.isfinite(value_ps) or value_ps < 0 or count < 0 or low_end not in ("yes", "no"):
            raise MeasureError(f"{path}: line {number}: value, runs or low_end out of range")
        entries.append(Entry(item, case, corner, value_ps, count, low_end == "yes"))
    keys = [(entry.item, entry.case, entry.corner) for entry in entries]
    if len(set(keys)) != len(keys):
        raise MeasureError(f"{path}: an item, case and corner stands twice")
    return entries


def per_corner(entries: list, corners: tuple = CORNERS) -> dict:
    """The corner's value of every check (the largest of its cases) and delay: {item: {corner: value_ps}}.

    Every check must have every case, and every delay a value, at every corner.
    """
    found = {(entry.item, entry.case, entry.corner): entry.value_ps for entry in entries}
    values = {}
    for item in CHECK_KEYS + tuple(DELAYS):
        cases = check(item).cases if item in CHECK_KEYS else ("",)
        values[item] = {}
        for corner in corners:
            missing = [case for case in cases if (item, case, corner) not in found]
            if missing:
                raise MeasureError(f"{item} has no value for {', '.join(c or 'its delay' for c in missing)} "
                                   f"at {corner}")
            values[item][corner] = max(found[(item, case, corner)] for case in cases)
    return values


@dataclass(frozen=True)
class Published:
    """The value the views carry (the most demanding corner's value rounded up to 10 ps), that value and corner."""
    value_ps: int
    found_ps: float
    corner: str


def most_demanding(by_corner: dict) -> tuple:
    """The corner with the greatest value, and that value; ties go to the earlier corner in the list."""
    if not by_corner:
        raise MeasureError("no corners to take the most demanding of")
    corner = max(by_corner, key=lambda name: (by_corner[name], -CORNERS.index(name) if name in CORNERS else 0))
    return corner, by_corner[corner]


def published(entries: list, corners: tuple = CORNERS) -> dict:
    """{item: Published} for every check and delay of a timing table."""
    result = {}
    for item, by_corner in per_corner(entries, corners).items():
        corner, value = most_demanding(by_corner)
        result[item] = Published(round_up(value), value, corner)
    return result


def published_table(path: Path) -> dict:
    """{item: Published} of a timing table file."""
    return published(read_table(path))


def values_line(values: dict) -> str:
    """The comment line of a table that records the values at which its runs held the checks."""
    return "held " + " ".join(f"{key}={values[key]:g}" for key in CHECK_KEYS)


def parse_values(line: str, where: str) -> dict:
    """{check: ps} of a held-values line; a garbled line, or one that misses a check, is an error."""
    values = {}
    for term in line.split()[1:]:
        key, _, value = term.partition("=")
        try:
            values[key] = float(value)
        except ValueError:
            raise MeasureError(f"{where}: held value {term!r} is no number") from None
    if set(values) != set(CHECK_KEYS):
        raise MeasureError(f"{where}: the held values name {sorted(values)}, not every check")
    return values


def read_held(path: Path) -> dict:
    """The held values recorded in a table's comment line."""
    found = [line[2:] for line in Path(path).read_text().splitlines() if line.startswith("# held ")]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines of held values, not one")
    return parse_values(found[0], str(path))


def read_values(path: Path) -> dict:
    """Held values from their own file, one line as values_line writes it."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no file of held values")
    return parse_values(Path(path).read_text().strip(), str(path))


def seed_values() -> dict:
    """Each check's value before it is first found."""
    return {item.key: item.seed_ps for item in CHECKS}


# Judging one run


@dataclass(frozen=True)
class Verdict:
    """Whether a run did every access right, with the reasons it did not."""
    passed: bool
    reasons: tuple


def windows(times: list, wl: list, vdd: float) -> list:
    """(rise, fall) of every pulse of one word-line through VDD/2; a pulse that does not close is an error."""
    rises = crossings(times, wl, vdd / 2, rising=True)
    falls = crossings(times, wl, vdd / 2, rising=False)
    if len(rises) != len(falls) or any(fall <= rise for rise, fall in zip(rises, falls)):
        raise MeasureError(f"the word-line rises {len(rises)} and falls {len(falls)} times, not in pairs")
    return list(zip(rises, falls))


def cell_bits(nodes: dict, index: int, vdd: float, rows: int) -> list:
    """Each row's stored bit at one point of a run, or None where |Q - QB| is under 0.9 VDD."""
    bits = []
    for row in range(rows):
        q, qb = nodes[(row, "q")][index], nodes[(row, "qb")][index]
        bits.append(None if abs(q - qb) < 0.9 * vdd else (1 if q > qb else 0))
    return bits


def judge(waves: Table, cells: Table, accesses: list, start: list, end: list,
          dout_low_at_preb_rise: bool = False) -> Verdict:
    """Judge one run of planned accesses against the failures the timing checks guard against.

    Every cell must start as planned, or the run is an error. The run fails
    when a read's DOUT, sampled SAMPLE_BEFORE ahead of its WL's fall through
    VDD/2, does not read its bit by the column's bounds; when a cell ends
    other than planned, or with |Q - QB| under 0.9 VDD; and, with
    dout_low_at_preb_rise, when DOUT is above DOUT_LOW of VDD as a precharge
    read's PRE_B rises through VDD/2.
    """
    vdd = supply(waves)
    times = waves["time"]
    rows = len(start)
    nodes = storage_nodes(cells, rows, keep=slice_node)
    first = cell_bits(nodes, 0, vdd, rows)
    if first != list(start):
        raise MeasureError(f"the cells start as {first}, not as planned {list(start)}")
    reasons = []
    seen = {}
    for access in accesses:
        pulses = windows(times, waves[f"v(wl{access.row})"], vdd)
        index = seen.get(access.row, 0)
        seen[access.row] = index + 1
        if index >= len(pulses):
            raise MeasureError(f"WL{access.row} has {len(pulses)} pulses, fewer than its accesses")
        rise, fall = pulses[index]
        if access.kind == "write":
            continue
        level = value_at(times, waves["v(dout)"], fall - SAMPLE_BEFORE)
        bit = read_bit(level, vdd)
        if bit != access.bit:
            reasons.append(f"{access.kind} of row {access.row} holding {access.bit}: DOUT {level:.4f} V "
                           f"at {(fall - SAMPLE_BEFORE) * 1e9:.4f} ns reads {bit}")
        if dout_low_at_preb_rise and access.kind == "read":
            before = [t for t in crossings(times, waves["v(pre_b)"], vdd / 2, rising=True) if t < rise]
            if not before:
                raise MeasureError(f"PRE_B does not rise before the read of row {access.row}")
            preb_rise = before[-1]
            dout = value_at(times, waves["v(dout)"], preb_rise)
            if dout > DOUT_LOW * vdd:
                reasons.append(f"DOUT {dout:.4f} V above {DOUT_LOW} VDD as PRE_B rises at {preb_rise * 1e9:.4f} ns "
                               f"before the read of row {access.row}")
    last = cell_bits(nodes, -1, vdd, rows)
    if last != list(end):
        changed = [row for row in range(rows) if last[row] != end[row]]
        reasons.append(f"rows {changed} end as {[last[row] for row in changed]}, not "
                       f"{[end[row] for row in changed]}")
    return Verdict(not reasons, tuple(reasons))



# DOUT's max_capacitance

ACCESS_LIMIT_PS = 1500      # the specification's read access, at most
LOAD_FIELDS = ("load_ff", "access_ps")


def max_capacitance(sweep: dict, limit_ps: float = ACCESS_LIMIT_PS) -> float:
    """The largest load of a sweep at which the access, and the access at every lighter load, is within limit.

    A sweep whose lightest load already misses the limit, or whose heaviest
    load still meets it, does not bound the load, and is an error.
    """
    if len(sweep) < 2:
        raise MeasureError("a load sweep needs at least two loads")
    loads = sorted(sweep)
    if sweep[loads[0]] > limit_ps:
        raise MeasureError(f"the access at the lightest load, {loads[0]:g} fF, is {sweep[loads[0]]:g} ps, "
                           f"over {limit_ps:g} ps")
    best = None
    for load in loads:
        if sweep[load] > limit_ps:
            break
        best = load
    if best == loads[-1]:
        raise MeasureError(f"the access at the heaviest load, {best:g} fF, still meets {limit_ps:g} ps")
    return best


def read_load_sweep(path: Path) -> dict:
    """{load_ff: access_ps} of a max_capacitance table; a missing file or a garbled line is an error."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no max_capacitance table")
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != LOAD_FIELDS:
        raise MeasureError(f"{path}: the first line after the comments must be {','.join(LOAD_FIELDS)}")
    sweep = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            load, access = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not two numbers: {line!r}") from None
        if load in sweep or not (math.isfinite(load) and math.isfinite(access) and load > 0 and access > 0):
            raise MeasureError(f"{path}: line {number}: a load twice, or a value out of range")
        sweep[load] = access
    return sweep


def read_max_capacitance(path: Path) -> float:
    """DOUT's max_capacitance (fF) from its sweep table."""
    return max_capacitance(read_load_sweep(path))


# Intervals of a run against the values it must hold

INTERVAL_TOLERANCE_PS = 1.0
SAME_TIME = 1e-15       # s: two crossings this close stand at the same time


@dataclass(frozen=True)
class Interval:
    """One interval of a run: the check it stands for, where, and its measured and wanted length (ps)."""
    check: str
    where: str
    measured_ps: float
    wanted_ps: float

    @property
    def off(self) -> bool:
        return abs(self.measured_ps - self.wanted_ps) > INTERVAL_TOLERANCE_PS


def last_before(times: list, wave: list, vdd: float, rising: bool, t: float, what: str) -> float:
    """The last crossing of VDD/2 in one direction at or before t (a published interval may be 0)."""
    found = [x for x in crossings(times, wave, vdd / 2, rising) if x <= t + SAME_TIME]
    if not found:
        raise MeasureError(f"{what} does not cross VDD/2 before {t * 1e9:.4f} ns")
    return found[-1]


def first_after(times: list, wave: list, vdd: float, rising: bool, t: float, what: str) -> float:
    """The first crossing of VDD/2 in one direction at or after t (a published interval may be 0)."""
    found = [x for x in crossings(times, wave, vdd / 2, rising) if x >= t - SAME_TIME]
    if not found:
        raise MeasureError(f"{what} does not cross VDD/2 after {t * 1e9:.4f} ns")
    return found[0]


def slew(times: list, wave: list, vdd: float, rising: bool, t: float) -> float:
    """Input transition of the straight edge through VDD/2 at t (s): twice its 10 to 50 % time, which is
    its 10 to 90 % time, also for a pulse narrower than its ramp, whose edges turn before 90 %."""
    low = 0.1 if rising else 0.9
    before = [x for x in crossings(times, wave, low * vdd, rising) if x <= t]
    if not before:
        raise MeasureError(f"the edge at {t * 1e9:.4f} ns does not pass {low:.0%} of VDD before VDD/2")
    return 2 * (t - before[-1])


def intervals(waves: Table, accesses: list, wanted: dict, max_slew_ps: float) -> list:
    """Every interval of the checks that a run of planned accesses shows, beside the value it must have.

    wanted holds each check's value and the edge in ps; max_slew_ps is the
    10 to 90 % time of the word-lines of precharge reads, and of writes
    planned with a ramp longer than the edge.
    """
    vdd = supply(waves)
    times = waves["time"]
    found = []
    seen = {}

    def add(check_key: str, where: str, seconds: float) -> None:
        found.append(Interval(check_key, where, seconds * 1e12, float(wanted[check_key])))

    for access in accesses:
        wl = waves[f"v(wl{access.row})"]
        pulses = windows(times, wl, vdd)
        index = seen.get(access.row, 0)
        seen[access.row] = index + 1
        if index >= len(pulses):
            raise MeasureError(f"WL{access.row} has {len(pulses)} pulses, fewer than its accesses")
        rise, fall = pulses[index]
        where = f"{access.kind} of row {access.row}"
        if access.kind == "pullup":
            eq_rise = last_before(times, waves["v(eq_b)"], vdd, True, rise, "EQ_B")
            add("eq_low", where, eq_rise - last_before(times, waves["v(eq_b)"], vdd, False, eq_rise, "EQ_B"))
            add("eq_to_wl", where, rise - eq_rise)
            add("drb_after_wl", where, first_after(times, waves["v(dr_b)"], vdd, False, rise, "DR_B") - rise)
            continue
        preb_rise = last_before(times, waves["v(pre_b)"], vdd, True, rise, "PRE_B")
        add("preb_to_wl", where, rise - preb_rise)
        falls = [x for x in crossings(times, waves["v(pre_b)"], vdd / 2, False) if x < preb_rise]
        if falls and falls[-1] > times[0] + 1e-15:
            add("preb_low", where, preb_rise - falls[-1])
        if access.kind == "read" or access.ramp > float(wanted["edge"]):
            found.append(Interval("slew", where, slew(times, wl, vdd, True, rise) * 1e12, float(max_slew_ps)))
        if access.kind == "read":
            add("wl_high_read", where, fall - rise)
            continue
        din_rising = access.bit == 1
        add("wl_high_write", where, fall - rise)
        add("we_setup", where, rise - last_before(times, waves["v(we)"], vdd, True, rise, "WE"))
        add("din_setup", where, rise - last_before(times, waves["v(din)"], vdd, din_rising, rise, "DIN"))
        add("we_hold", where, first_after(times, waves["v(we)"], vdd, False, fall, "WE") - fall)
        add("din_hold", where, first_after(times, waves["v(din)"], vdd, not din_rising, fall, "DIN") - fall)
    return found
