"""Liberty of the 8x8 array"""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from wiscell.measure.arcs import grid, read_arcs, slowest
from wiscell.measure.curves import MeasureError
from wiscell.measure.pattern import COLUMNS, ROWS
from wiscell.measure.timing import published_table, read_max_capacitance

CELL = "wiscell_array8x8"
DATA = Path("liberty/data")
TEMPLATE = "read_template"


@dataclass(frozen=True)
class Corner:
    """A Liberty corner: the suffix of its file and the specification's corner that it was characterised at."""
    name: str
    spec: str
    process: str
    vdd: float
    temp: float


CORNERS = (Corner("tt_1v80_27c", "tt", "tt", 1.8, 27), Corner("ss_1v62_125c", "ss_1v62_125c", "ss", 1.62, 125),
           Corner("ff_1v98_m40c", "ff_1v98_m40c", "ff", 1.98, -40))


@dataclass(frozen=True)
class Characterisation:
    """What one corner's runs measured: arcs, pin capacitances (fF, rising and falling) and standby leakage."""
    corner: Corner
    arcs: list
    pins: dict
    leakage_nw: float
    source: str


def corner(name: str) -> Corner:
    for found in CORNERS:
        if name in (found.name, found.spec):
            return found
    raise MeasureError(f"no Liberty corner is named {name}")


def data_rows(path: Path, fields: tuple) -> list:
    """Records of a small CSV table after its comment lines; a missing file or field is an error."""
    if not Path(path).is_file():
        raise MeasureError(f"{path}: no such table")
    lines = Path(path).read_text().splitlines()
    reader = csv.DictReader([line for line in lines if line and not line.startswith("#")])
    if tuple(reader.fieldnames or ()) != fields:
        raise MeasureError(f"{path}: the header is not {','.join(fields)}")
    records = list(reader)
    if not records or any(None in record.values() for record in records):
        raise MeasureError(f"{path}: empty or garbled")
    return records


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise MeasureError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{where}: {text!r} is not a positive number")
    return value


def read_pins(path: Path) -> dict:
    """{pin: (rise fF, fall fF)}."""
    found = {}
    for record in data_rows(path, ("pin", "rise_ff", "fall_ff")):
        where = f"{path}: {record['pin']}"
        found[record["pin"]] = (number(record["rise_ff"], where), number(record["fall_ff"], where))
    return found


def read_leakage(path: Path) -> float:
    records = data_rows(path, ("state", "leakage_nw"))
    if [record["state"] for record in records] != ["standby"]:
        raise MeasureError(f"{path}: one standby line is expected")
    return number(records[0]["leakage_nw"], str(path))


def first_comment(path: Path) -> str:
    lines = [line[2:] for line in Path(path).read_text().splitlines() if line.startswith("# ")]
    return lines[0] if lines else ""


def characterisation(name: str, data: Path = DATA) -> Characterisation:
    """One corner's committed characterisation data."""
    where = corner(name)
    folder = Path(data) / where.name
    return Characterisation(where, read_arcs(folder / "arcs.csv"), read_pins(folder / "pins.csv"),
                            read_leakage(folder / "leakage.csv"), first_comment(folder / "arcs.csv"))


def indices(arcs: list) -> tuple:
    """The grid's input transitions and loads (ps, fF).

    A grid slew was run at every grid load, a slew between grid points only at the loads between them, so the
    grid loads are the largest set of loads that one slew was run at.
    """
    loads_by_slew = {}
    for m in arcs:
        loads_by_slew.setdefault(m.slew_ps, set()).add(m.load_ff)
    loads = max(loads_by_slew.values(), key=len)
    slews = sorted(s for s, found in loads_by_slew.items() if found == loads)
    if len(slews) < 2 or len(loads) < 2:
        raise MeasureError("the arcs hold no grid of at least 2 input transitions and 2 loads")
    return tuple(slews), tuple(sorted(loads))


def ns(ps: float) -> str:
    return f"{ps / 1000:.5f}"


def table_text(kind: str, slews: tuple, loads: tuple, values: tuple, indent: str) -> list:
    rows = ", \\\n".join(f'{indent}    "{", ".join(ns(v) for v in row)}"' for row in values)
    return [f"{indent}{kind} ({TEMPLATE}) {{",
            f'{indent}  index_1 ("{", ".join(ns(s) for s in slews)}");',
            f'{indent}  index_2 ("{", ".join(f"{c / 1000:.4f}" for c in loads)}");',
            f"{indent}  values ( \\", f"{rows});", f"{indent}}}"]


def constraint(related: str, kind: str, values: dict, when: str = None) -> str:
    """One constraint group on a line: {rise_constraint or fall_constraint: ps}."""
    condition = f' when : "{when}"; sdf_cond : "{when.lstrip("!")} == 1\'b{0 if when.startswith("!") else 1}";' \
        if when else ""
    tables = " ".join(f'{name} (scalar) {{ values ("{ns(value)}"); }}' for name, value in values.items())
    return f'      timing () {{ related_pin : "{related}"; timing_type : {kind};{condition} {tables} }}'


def word_lines() -> list:
    return [f"WL{row}" for row in range(ROWS)]


def input_pin(name: str, pins: dict, body: list, max_transition_ps: float = None) -> list:
    if name not in pins:
        raise MeasureError(f"no capacitance was measured for {name}")
    rise, fall = pins[name]
    lines = [f"    pin ({name}) {{", "      direction : input;", f"      capacitance : {max(rise, fall) / 1000:.6f};",
             f"      rise_capacitance : {rise / 1000:.6f};", f"      fall_capacitance : {fall / 1000:.6f};"]
    if max_transition_ps is not None:
        lines.append(f"      max_transition : {ns(max_transition_ps)};")
    return lines + body + ["    }"]


def text(data: Characterisation, checks: dict, max_capacitance_ff: float, area_um2: float) -> str:
    """The Liberty file of one corner.

    checks holds the published value (ps) of every timing check; WLr to DOUTc arcs are rising_edge arcs with
    cell_rise and rise_transition, PRE_B to DOUTc arcs falling_edge arcs with cell_fall and fall_transition.
    """
    where = data.corner
    slews, loads = indices(data.arcs)
    if loads[-1] != max_capacitance_ff:
        raise MeasureError(f"the load index ends at {loads[-1]:g} fF, not at max_capacitance {max_capacitance_ff:g} fF")
    arcs = slowest(data.arcs)
    library = f"{CELL}__{where.name}"
    lines = [f"/* {CELL} at {where.process}, {where.vdd:g} V, {where.temp:g} C, on its C extraction.",
             f"   Generated by python -m wiscell build (wiscell/views/liberty.py) from liberty/data/{where.name};"
             f" do not edit.",
             f"   {data.source}.",
             "   The timing checks are those of wiscell_column16 at the 21 corners (doc/timing/checks.csv), whose",
             "   bit-lines carry 16 cells against these 8. */",
             f"library ({library}) {{",
             "  technology (cmos);", "  delay_model : table_lookup;", '  time_unit : "1ns";',
             '  voltage_unit : "1V";', '  current_unit : "1uA";', '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";', "  capacitive_load_unit (1, pf);",
             "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 10;", "  slew_upper_threshold_pct_rise : 90;",
             "  slew_lower_threshold_pct_fall : 10;", "  slew_upper_threshold_pct_fall : 90;",
             "  slew_derate_from_library : 1;",
             "  nom_process : 1;", f"  nom_voltage : {where.vdd:g};", f"  nom_temperature : {where.temp:g};",
             f"  operating_conditions ({where.name}) {{",
             f"    process : 1;", f"    voltage : {where.vdd:g};", f"    temperature : {where.temp:g};", "  }",
             f"  default_operating_conditions : {where.name};",
             f"  voltage_map (VDD, {where.vdd:g});", "  voltage_map (VSS, 0);",
             f"  lu_table_template ({TEMPLATE}) {{", "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{", ".join(ns(s) for s in slews)}");',
             f'    index_2 ("{", ".join(f"{c / 1000:.4f}" for c in loads)}");', "  }",
             f"  cell ({CELL}) {{", f"    area : {area_um2:.4f};", "    dont_touch : true;", "    dont_use : true;",
             f"    cell_leakage_power : {data.leakage_nw:.4f};",
             "    pg_pin (VDD) {", "      voltage_name : VDD;", "      pg_type : primary_power;", "    }",
             "    pg_pin (VSS) {", "      voltage_name : VSS;", "      pg_type : primary_ground;", "    }"]

    # Word-lines and their pulse widths
    for name in word_lines():
        body = [constraint(name, "min_pulse_width", {"rise_constraint": checks["wl_high_write"]}, "WE"),
                constraint(name, "min_pulse_width", {"rise_constraint": checks["wl_high_read"]}, "!WE")]
        lines += input_pin(name, data.pins, body, slews[-1])

    # Controls and their checks against every word-line
    body = [f"      min_pulse_width_low : {ns(checks['preb_low'])};"]
    body += [constraint(wl, "setup_rising", {"rise_constraint": checks["preb_to_wl"]}) for wl in word_lines()]
    lines += input_pin("PRE_B", data.pins, body, slews[-1])
    body = [f"      min_pulse_width_low : {ns(checks['eq_low'])};"]
    body += [constraint(wl, "setup_rising", {"rise_constraint": checks["eq_to_wl"]}) for wl in word_lines()]
    lines += input_pin("EQ_B", data.pins, body)
    body = [constraint(wl, "hold_rising", {"fall_constraint": checks["drb_after_wl"]}) for wl in word_lines()]
    lines += input_pin("DR_B", data.pins, body)
    body = []
    for wl in word_lines():
        body += [constraint(wl, "setup_rising", {"rise_constraint": checks["we_setup"]}),
                 constraint(wl, "hold_falling", {"fall_constraint": checks["we_hold"]})]
    lines += input_pin("WE", data.pins, body)
    for column in range(COLUMNS):
        body = []
        for wl in word_lines():
            both = ("rise_constraint", "fall_constraint")
            body += [constraint(wl, "setup_rising", dict.fromkeys(both, checks["din_setup"]), "WE"),
                     constraint(wl, "hold_falling", dict.fromkeys(both, checks["din_hold"]), "WE")]
        lines += input_pin(f"DIN{column}", data.pins, body)

    # Data outputs and their read arcs
    for column in range(COLUMNS):
        pin = f"DOUT{column}"
        lines += [f"    pin ({pin}) {{", "      direction : output;",
                  f"      max_capacitance : {max_capacitance_ff / 1000:.4f};"]
        for related, edge, kind in [(wl, "rise", "rising_edge") for wl in word_lines()] + [("PRE_B", "fall",
                                                                                          "falling_edge")]:
            delays, transitions = grid(arcs, related, pin, edge, slews, loads)
            lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {kind};"]
            lines += table_text(f"cell_{edge}", slews, loads, delays, "        ")
            lines += table_text(f"{edge}_transition", slews, loads, transitions, "        ")
            lines.append("      }")
        lines.append("    }")

    # Bit-lines, which a team may probe but never drives in operation
    for column in range(COLUMNS):
        for side in ("BL", "BLB"):
            name = f"{side}{column}"
            rise, fall = data.pins[name]
            lines += [f"    pin ({name}) {{", "      direction : inout;",
                      f"      capacitance : {max(rise, fall) / 1000:.6f};", "    }"]
    lines += ["  }", "}"]
    return "\n".join(lines) + "\n"


def file_name(where: Corner) -> str:
    return f"{CELL}__{where.name}.lib"


def largest_entries(datas: list) -> dict:
    """{(related, DOUT pin): ps}: the largest entry of each arc's delay table over the corners' data."""
    found = {}
    for data in datas:
        slews, loads = indices(data.arcs)
        arcs = slowest(data.arcs)
        for (related, pin, edge, slew, load), m in arcs.items():
            if slew in slews and load in loads:
                found[(related, pin)] = max(found.get((related, pin), 0.0), m.delay_ps)
    return found


def model_delays(datas: list = None, data: Path = DATA) -> dict:
    """{cell: (per-arc delays, their source)} for the behavioural models of the cells with a Liberty.

    datas holds every corner's characterisation, read from data where not given.
    """
    if datas is None:
        datas = [characterisation(where.name, data) for where in CORNERS]
    return {CELL: (largest_entries(datas), str(data))}
