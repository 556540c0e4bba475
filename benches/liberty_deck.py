"""Liberty decks of the 8x8 array"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from pattern_deck import dut, extracted as extracted_label
from timing_deck import write_or_check
from wiscell.measure.curves import MeasureError
from wiscell.measure.pattern import COLUMNS, ROWS, storage_label
from wiscell.measure.timing import CONDITIONS, MAX_SLEW_PS, published_table, read_max_capacitance

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/liberty.sp"
TABLE = ROOT / "doc/timing/checks.csv"
LOADS = ROOT / "doc/timing/max_capacitance.csv"

SLEW_SHARE = 0.8            # 10 to 90 % of a straight ramp

# Index of the delay and transition tables: input transition (10 to 90 %, ps) and DOUT load (fF)
SLEWS_PS = (20, 60, 130, 220, 350, 500)
LOADS_FF = (1, 3, 7, 13, 22, 32)

# The stand-in bench's points (ps, fF): the read bench's 5 fF, max_capacitance on the grid, and a point between
# grid points in both indices
BENCH_POINTS = ((60, 5), (60, 32), (300, 27))
BENCH_ROWS = (0, 7)

# Times of the read (ps): WL's 50 % rise, late enough for the slowest ramp to start after PRE_B has risen
PREB_RISE = 300
WL_RISE = 800
# DOUT falls in about 36 ps at ff, 1.98 V, -40 C into a light load, and a 20 ps step measured that edge up to 10 ps
# long, so the Liberty's runs take 5 ps, within 0.7 ps of a 2 ps step
MAX_STEP_PS = 5


@dataclass(frozen=True)
class Point:
    """One transient: the row read, the input transition (ps) of WL and PRE_B, DOUT's load (fF)."""
    row: int
    slew_ps: float
    load_ff: float

    @property
    def name(self) -> str:
        return f"r{self.row}_s{self.slew_ps:g}_l{self.load_ff:g}"

    @property
    def ramp_ps(self) -> float:
        return self.slew_ps / SLEW_SHARE


def between(values: tuple) -> tuple:
    """Midpoints of adjacent grid values."""
    return tuple((a + b) / 2 for a, b in zip(values, values[1:]))


def grid_points(row: int, slews: tuple = SLEWS_PS, loads: tuple = LOADS_FF) -> list:
    """Every grid point of a row, then every point between grid points in both indices."""
    points = [Point(row, s, c) for s in slews for c in loads]
    points += [Point(row, s, c) for s in between(slews) for c in between(loads)]
    return points


def bench_points() -> list:
    return [Point(row, s, c) for row in BENCH_ROWS for s, c in BENCH_POINTS]


def check_grid(slews: tuple = SLEWS_PS, loads: tuple = LOADS_FF, max_capacitance_ff: float = None) -> None:
    """The grid must rise in both indices and reach the largest input transition and max_capacitance."""
    for name, values in (("input transition", slews), ("load", loads)):
        if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])) or values[0] <= 0:
            raise MeasureError(f"the {name} index {values} must rise from a positive first value")
    if slews[-1] != MAX_SLEW_PS:
        raise MeasureError(f"the input transition index ends at {slews[-1]} ps, not at {MAX_SLEW_PS} ps")
    if max_capacitance_ff is not None and loads[-1] != max_capacitance_ff:
        raise MeasureError(f"the load index ends at {loads[-1]} fF, not at max_capacitance {max_capacitance_ff} fF")


def timing(table: Path = TABLE) -> dict:
    """WL high for the published read width and the read's other intervals (ps)."""
    found = published_table(table)
    return {"wl_high": found["wl_high_read"].value_ps, "edge": CONDITIONS["edge"],
            "drb_delay": CONDITIONS["drb_delay"], "drb_hold": CONDITIONS["drb_hold"],
            "preb_after": CONDITIONS["preb_after"], "settle": CONDITIONS["settle"]}


def stop_ps(point: Point, intervals: dict) -> float:
    """End of a transient: PRE_B's fall and its ramp, then the settling time."""
    return (WL_RISE + intervals["wl_high"] + 1.5 * point.ramp_ps + intervals["preb_after"] + point.ramp_ps / 2
            + intervals["settle"])


def storage(row: int, column: int, node: str, extracted: bool) -> str:
    """A cell's Q or QB, as the extraction names it or as sign-off maps it: v(xdut.xr3_5_q), v(xdut.xr3_5.q)."""
    label = storage_label(row, column, node)
    return extracted_label(label) if extracted else label


def sources() -> list:
    """Supplies, controls, word-lines and data inputs of one precharge read of the row whose on parameter is 1.

    WL and PRE_B's fall take the ramp parameter. PRE_B falls a whole ramp after WL's fall, so that the two edges
    never overlap, and the DOUT load is altered from the control block.
    """
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", "",
             "* Precharge off before the read, on again after it",
             "vpreb pre_b 0 pwl(0 0 {preb_rise - edge/2} 0 {preb_rise + edge/2} {vdd} "
             "{preb_fall - ramp/2} {vdd} {preb_fall + ramp/2} 0)",
             "veqb eq_b 0 {vdd}",
             "vdrb dr_b 0 pwl(0 {vdd} {wl_rise + drb_delay - edge/2} {vdd} {wl_rise + drb_delay + edge/2} 0 "
             "{wl_fall + drb_hold - edge/2} 0 {wl_fall + drb_hold + edge/2} {vdd})",
             "vwe we 0 0", "", "* Word-lines, only the read row's rising"]
    for row in range(ROWS):
        lines.append(f"vwl{row} wl{row} 0 pwl(0 0 {{wl_rise - ramp/2}} 0 {{wl_rise + ramp/2}} {{on{row}*vdd}} "
                     f"{{wl_fall - ramp/2}} {{on{row}*vdd}} {{wl_fall + ramp/2}} 0)")
    lines += ["", "* Data inputs low, no write"]
    lines += [f"vdin{column} din{column} 0 0" for column in range(COLUMNS)]
    return lines


def initial_conditions(extracted: bool) -> list:
    """The row read holds 1 in every column and every other row holds 0, by the on parameters."""
    lines = []
    for row in range(ROWS):
        for first in (0, COLUMNS // 2):
            terms = [f"{storage(row, c, 'q', extracted)}={{on{row}*vdd}} "
                     f"{storage(row, c, 'qb', extracted)}={{(1 - on{row})*vdd}}"
                     for c in range(first, first + COLUMNS // 2)]
            lines.append(".ic " + " ".join(terms))
    return lines


def wave_vectors(row: int, extracted: bool) -> str:
    vectors = ["v(vdd)", "v(pre_b)", f"v(wl{row})"] + [f"v(dout{c})" for c in range(COLUMNS)]
    vectors += [f"{storage(row, c, node, extracted)}" for c in range(COLUMNS) for node in ("q", "qb")]
    return " ".join(vectors)


def run_lines(point: Point, intervals: dict, extracted: bool) -> list:
    """Control lines of one transient, which writes its waves to POINT.txt."""
    lines = [f"* Row {point.row}, input transition {point.slew_ps:g} ps, DOUT load {point.load_ff:g} fF"]
    lines += [f"alterparam on{row}={1 if row == point.row else 0}" for row in range(ROWS)]
    lines += [f"alterparam ramp={point.ramp_ps:g}p", "reset"]
    lines += [f"alter cdout{c} = {point.load_ff:g}f" for c in range(COLUMNS)]
    lines += [f"tran 5p {stop_ps(point, intervals):g}p 0 {MAX_STEP_PS}p",
              f"wrdata {point.name}.txt {wave_vectors(point.row, extracted)}", "destroy all", ""]
    return lines


def deck(title: str, points: list, intervals: dict, includes: list = (), extracted: bool = False,
         intro: tuple = ()) -> str:
    """A deck that runs every point in turn, each from .ic; includes name the models and netlist of own runs."""
    if not points:
        raise MeasureError("a Liberty deck needs at least one point")
    first = points[0]
    text = [title, *intro, ""]
    text += [f".include {path}" for path in includes]
    text += ["* KLU solves the extracted array about 1.4 times faster, with the same figures", ".option klu", "",
             "* Read times (ps) and the parameters that each run alters",
             f".param preb_rise={PREB_RISE}p wl_rise={WL_RISE}p wl_high={intervals['wl_high']:g}p "
             f"edge={intervals['edge']:g}p",
             f".param drb_delay={intervals['drb_delay']:g}p drb_hold={intervals['drb_hold']:g}p "
             f"preb_after={intervals['preb_after']:g}p",
             ".param wl_fall={wl_rise + wl_high} preb_fall={wl_fall + ramp + preb_after}",
             f".param ramp={first.ramp_ps:g}p " + " ".join(f"on{row}={1 if row == first.row else 0}"
                                                         for row in range(ROWS)), ""]
    text += sources() + ["", *dut(first.load_ff), "", *initial_conditions(extracted), ""]
    text += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", ""]
    for point in points:
        text += run_lines(point, intervals, extracted)
    text += ["quit", ".endc", ".end", ""]
    return "\n".join(text)


# Pins whose capacitance the Liberty gives, with their level at rest in the pin deck (fraction of VDD)
INPUTS = tuple([(f"wl{row}", 0) for row in range(ROWS)] + [("pre_b", 1), ("eq_b", 1), ("dr_b", 1), ("we", 0)]
               + [(f"din{c}", 0) for c in range(COLUMNS)])
LINES = tuple((f"{side}{c}", 1) for c in range(COLUMNS) for side in ("bl", "blb"))
PIN_WINDOW_PS = 2000        # each pin's window: away from rest at its start, back at its middle
PIN_START_PS = 200


def pin_window(index: int) -> tuple:
    """Start and middle of a pin's window (ps)."""
    start = PIN_START_PS + index * PIN_WINDOW_PS
    return start, start + PIN_WINDOW_PS / 2


def pins_deck(includes: list, edge_ps: float = CONDITIONS["edge"]) -> str:
    """Each input and bit-line moves away from rest and back in a window of its own, precharge off.

    A source holds every bit-line at VDD, so a pin that turns on the driver or the equaliser draws its current
    from that source and not from the pin. The cells hold a checkerboard.
    """
    lines = ["Pin capacitance of the 8x8 array, each pin in its own window", "",
             *[f".include {path}" for path in includes], ".option klu", "", "vdd vdd 0 {vdd}", "vss vss 0 0"]
    for index, (pin, rest) in enumerate(INPUTS + LINES):
        start, middle = pin_window(index)
        away = 1 - rest
        lines.append(f"v{pin} {pin} 0 pwl(0 {{{rest}*vdd}} {start - edge_ps / 2:g}p {{{rest}*vdd}} "
                     f"{start + edge_ps / 2:g}p {{{away}*vdd}} {middle - edge_ps / 2:g}p {{{away}*vdd}} "
                     f"{middle + edge_ps / 2:g}p {{{rest}*vdd}})")
    lines += ["", *dut(0), ""]
    lines += [".ic " + " ".join(f"{storage(row, c, 'q', True)}={{{(row + c) % 2}*vdd}} "
                                f"{storage(row, c, 'qb', True)}={{{1 - (row + c) % 2}*vdd}}"
                                for c in range(COLUMNS)) for row in range(ROWS)]
    end = PIN_START_PS + len(INPUTS + LINES) * PIN_WINDOW_PS
    vectors = "v(vdd) " + " ".join(f"v({pin}) i(v{pin})" for pin, _ in INPUTS + LINES)
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"tran 5p {end}p 0 {MAX_STEP_PS}p", f"wrdata pins.txt {vectors}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(includes: list) -> str:
    """Standby: precharge on, every other control at rest, the cells a checkerboard by nodeset."""
    lines = ["Standby leakage of the 8x8 array", "", *[f".include {path}" for path in includes], "",
             "vdd vdd 0 {vdd}", "vss vss 0 0", "vpre_b pre_b 0 0", "veq_b eq_b 0 {vdd}", "vdr_b dr_b 0 {vdd}",
             "vwe we 0 0"]
    lines += [f"vwl{row} wl{row} 0 0" for row in range(ROWS)]
    lines += [f"vdin{c} din{c} 0 0" for c in range(COLUMNS)]
    lines += ["", *dut(0), ""]
    lines += [".nodeset " + " ".join(f"{storage(row, c, 'q', True)}={{{(row + c) % 2}*vdd}} "
                                     f"{storage(row, c, 'qb', True)}={{{1 - (row + c) % 2}*vdd}}"
                                     for c in range(COLUMNS)) for row in range(ROWS)]
    cells = " ".join(f"{storage(row, c, node, True)}" for row in range(ROWS) for c in range(COLUMNS)
                     for node in ("q", "qb"))
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", "op",
              "wrdata leakage.txt v(vdd) i(vdd) " + cells, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def bench_deck(table: Path = TABLE, loads: Path = LOADS) -> str:
    """The stand-in bench's deck, which sign-off runs on the array's C extraction."""
    check_grid(max_capacitance_ff=read_max_capacitance(loads))
    intro = ("* Generated by benches/liberty_deck.py from doc/timing/checks.csv (make decks); do not edit",
             "* Reads of rows 0 and 7 at the points (input transition, DOUT load): "
             + ", ".join(f"{s} ps and {c} fF" for s, c in BENCH_POINTS))
    return deck("Liberty stand-in bench: the 8x8 array's reads against its Liberty tables", bench_points(),
                timing(table), intro=intro)


def main() -> int:
    parser = argparse.ArgumentParser(description="write the Liberty stand-in bench's deck")
    parser.add_argument("--check", action="store_true", help="compare the committed deck with the writer")
    return write_or_check(DECK, bench_deck(), parser.parse_args().check)


if __name__ == "__main__":
    sys.exit(main())
