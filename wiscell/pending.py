"""Open items and the evidence that an item exists"""

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

KEY = re.compile(r"^(?:wiscell:[a-z]+(?::[A-Za-z0-9_*]+)?|unbuilt:[a-z0-9]+:[a-z0-9_]+|misses:[A-Za-z0-9_:*.-]+)$")


class PendingError(ValueError):
    """A pending list, configuration or Makefile that can't be read."""


@dataclass(frozen=True)
class Evidence:
    kind: str     # file, cell, bench, rebuilt, make or fault
    value: str

    def __str__(self) -> str:
        return f"{self.kind} {self.value}"


EVIDENCE = {
    "unbuilt:primitive:finger_device": Evidence("file", "wiscell/primitives/device.py"),
    "unbuilt:primitive:cross_coupled_pair": Evidence("file", "wiscell/primitives/pair.py"),
    "unbuilt:primitive:tap_strip": Evidence("file", "wiscell/primitives/tap.py"),
    "unbuilt:primitive:guard_ring": Evidence("file", "wiscell/primitives/guard_ring.py"),
    "unbuilt:primitive:bitcell": Evidence("cell", "wiscell_bitcell"),
    "unbuilt:primitive:column_tiler": Evidence("file", "wiscell/tiler.py"),
    "unbuilt:block:precharge_equaliser": Evidence("cell", "wiscell_precharge"),
    "unbuilt:block:write_driver": Evidence("cell", "wiscell_write_driver"),
    "unbuilt:block:sense_inverter": Evidence("cell", "wiscell_sense_inverter"),
    "unbuilt:block:bitline_pullup": Evidence("cell", "wiscell_bitline_pullup"),
    "unbuilt:block:column16": Evidence("cell", "wiscell_column16"),
    "unbuilt:block:array8x8": Evidence("cell", "wiscell_array8x8"),
    "unbuilt:bench:ncurve": Evidence("bench", "ncurve"),
    "unbuilt:bench:retention": Evidence("bench", "retention"),
    "unbuilt:bench:pullup_energy": Evidence("bench", "energy"),
    "unbuilt:bench:make_mc": Evidence("make", "mc"),
    "unbuilt:check:tap_guard_count": Evidence("file", "wiscell/measure/taps.py"),
    "unbuilt:check:liberty_against_ngspice": Evidence("file", "benches/liberty.sp"),
    "unbuilt:view:xschem_symbol": Evidence("rebuilt", "xschem/*.sym"),
    "unbuilt:view:lef_per_cell": Evidence("rebuilt", "lef/*.lef"),
    "unbuilt:view:verilog_column": Evidence("rebuilt", "verilog/*.v"),
    "unbuilt:view:liberty_array8x8": Evidence("file", "liberty/wiscell_array8x8__tt_1v80_27c.lib"),
    "unbuilt:view:datasheet": Evidence("make", "datasheet"),
    "unbuilt:study:pullup_read": Evidence("file", "doc/pullup_read_study.rst"),
    "unbuilt:study:corner_crossings": Evidence("file", "doc/corner_crossings.rst"),
    "unbuilt:release2:virtual_ground_bitcell": Evidence("cell", "wiscell_bitcell_vgnd"),
    "unbuilt:release2:column_mux4": Evidence("cell", "wiscell_column_mux4"),
    "unbuilt:release2:row_decoder": Evidence("cell", "wiscell_row_decoder"),
    "unbuilt:release2:array16x16": Evidence("cell", "wiscell_array16x16"),
    "unbuilt:fault:pulldown_equals_access": Evidence("fault", "pulldown_equals_access"),
    "unbuilt:fault:bl_blb_short_lvs": Evidence("fault", "bl_blb_short_lvs"),
    "unbuilt:fault:bl_blb_short_pattern": Evidence("fault", "bl_blb_short_pattern"),
    "unbuilt:fault:tap_strip_removed": Evidence("fault", "tap_strip_removed"),
    "unbuilt:fault:guard_ring_removed": Evidence("fault", "guard_ring_removed"),
}

# Each fault of the specification, and the part whose existence makes it due
FAULTS = {
    "pulldown_equals_access": Evidence("bench", "snm"),
    "bl_blb_short_lvs": Evidence("cell", "wiscell_column16"),
    "bl_blb_short_pattern": Evidence("bench", "pattern"),
    "poly_diff_spacing": Evidence("cell", "wiscell_bitcell"),
    "tap_strip_removed": Evidence("file", "wiscell/measure/taps.py"),
    "guard_ring_removed": Evidence("file", "wiscell/measure/taps.py"),
}


def read_rows(path: Path) -> dict:
    """Read a pending list into {key: reason}; a line that does not parse is an error."""
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such pending list")
    rows = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2 or not KEY.match(parts[0]):
            raise PendingError(f"{path}:{number}: not a row of a key and a reason: {text!r}")
        if parts[0] in rows:
            raise PendingError(f"{path}:{number}: row {parts[0]} stands twice")
        rows[parts[0]] = parts[1]
    return rows


def read_config(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise PendingError(f"{path}: not valid TOML ({error})") from error


def make_targets(path: Path) -> set:
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no such Makefile")
    targets = set()
    for line in path.read_text().splitlines():
        match = re.match(r"^([A-Za-z0-9_.-]+(?:\s+[A-Za-z0-9_.-]+)*)\s*:(?!=)", line)
        if match:
            targets.update(match.group(1).split())
    return targets


@dataclass
class Project:
    root: Path
    config: dict
    targets: set

    def has(self, evidence: Evidence) -> bool:
        """Whether the project holds the evidence."""
        if evidence.kind == "file":
            return (self.root / evidence.value).is_file()
        if evidence.kind == "cell":
            cells = list(self.config.get("library", {}).get("cells", []))
            cells += [cell.get("name") for cell in self.config.get("cell", [])]
            return evidence.value in cells
        if evidence.kind == "bench":
            return any(bench.get("name") == evidence.value for bench in self.config.get("bench", []))
        if evidence.kind == "rebuilt":
            return any(view.get("committed") == evidence.value for view in self.config.get("rebuilt", []))
        if evidence.kind == "make":
            return evidence.value in self.targets
        if evidence.kind == "fault":
            return any(fault.get("name") == evidence.value for fault in self.config.get("fault", []))
        raise PendingError(f"evidence kind {evidence.kind!r} is unknown")


def check(root: Path, locked: Path, pending: Path, config: Path, makefile: Path) -> list:
    """Return every problem found; an empty list means each open item is accounted for.

    Every unbuilt: row of the locked list must either stand in the project's
    pending list or be backed by evidence that its item exists, so that no row
    is dropped before its item is built. A fault of the specification must be
    declared as a [[fault]] once the part it guards exists.
    """
    root = Path(root)
    locked_rows = read_rows(locked)
    rows = read_rows(pending)
    project = Project(root, read_config(config), make_targets(makefile))
    problems = []

    # Every locked unbuilt row stands or its item exists, never both
    locked_unbuilt = [key for key in locked_rows if key.startswith("unbuilt:")]
    for key in locked_unbuilt:
        evidence = EVIDENCE.get(key)
        if evidence is None:
            problems.append(f"{key}: no rule says what shows that its item exists")
            continue
        present = project.has(evidence)
        if key in rows and present:
            problems.append(f"{key}: the item exists ({evidence}), so its row must go")
        if key not in rows and not present:
            problems.append(f"{key}: the row was dropped, but there is no {evidence}")

    # A fault is declared once the part it guards exists
    for fault, part in FAULTS.items():
        if project.has(part) and not project.has(Evidence("fault", fault)):
            problems.append(f"fault {fault}: its part exists ({part}), but no [[fault]] names it")
    return problems


def listed_miss(key: str, rows: dict):
    """The reason of the misses: row that lists a test case, or None when no row lists it.

    A case named by anything but a misses: key is an error, so that a typing
    slip can't leave a failing case unlisted.
    """
    if not key.startswith("misses:") or not KEY.match(key):
        raise PendingError(f"{key!r} is not a misses: key")
    return rows.get(key)
