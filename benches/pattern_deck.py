"""Pattern bench deck writer"""

import argparse
import sys
from pathlib import Path

# Import this checkout's wiscell, installed or not, and never another checkout's
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wiscell.measure.column import DOUT_HIGH, DOUT_LOW, SAMPLE_BEFORE
from wiscell.measure.pattern import (CELL_SPLIT, COLUMNS, CYCLES_PER_PATTERN, ROWS, initial, plan, schedule,
                                     storage_label, stored)
from wiscell.measure.timing import published_table

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/pattern.sp"
MEAS_DECK = ROOT / "benches/review/pattern_meas.sp"
TABLE = ROOT / "doc/timing/checks.csv"

TIMING_TEMPLATE = """\
* Edges and cycle
.param edge=40p
.param lead=0.2n
.param cycle=5n

* Intervals within a cycle; WL high is the published read width, which also serves the writes
.param separation=0.3n
.param wl_high={wl_high}
.param setup=0.2n
.param we_hold=0.1n
.param drb_delay=0.5n
.param drb_hold=0.1n
.param preb_after=0.2n
.param sample_before={sample_before}

* Simulation
.param max_step=50p

* KLU solves the extracted array about 1.4 times faster here, with the same figures
.option klu
"""

# The deck samples and judges with the post script's own bounds, and keeps WL high for the published read width
TIMING = (TIMING_TEMPLATE.replace("{sample_before}", f"{SAMPLE_BEFORE * 1e12:g}p")
          .replace("{wl_high}", f"{published_table(TABLE)['wl_high_read'].value_ps}p"))
LEVELS = (f".csparam high={{{DOUT_HIGH}*vdd}}", f".csparam low={{{DOUT_LOW}*vdd}}")


def wl_rise(cycle: int) -> str:
    return f"lead + {cycle}*cycle + separation"


def pulse_points(start: str, stop: str, rest: str, active: str) -> str:
    """PWL points of one pulse from rest to active between the 50 % points of start and stop."""
    return (f"{{{start} - edge/2}} {rest} {{{start} + edge/2}} {active} "
            f"{{{stop} - edge/2}} {active} {{{stop} + edge/2}} {rest}")


def pwl(name: str, node: str, spans: list, active_low: bool = False) -> list:
    """A PWL source that leaves its rest level during each (start, stop) span; with no span, a constant."""
    rest, active = ("{vdd}", "0") if active_low else ("0", "{vdd}")
    if not spans:
        return [f"{name} {node} 0 {rest}"]
    lines = [f"{name} {node} 0 pwl(0 {rest}"]
    lines += [f"+ {pulse_points(start, stop, rest, active)}" for start, stop in spans]
    lines[-1] += ")"
    return lines


def write_span(cycle: int) -> tuple:
    return (f"{wl_rise(cycle)} - setup", f"{wl_rise(cycle)} + wl_high + we_hold")


def sources(cycles: list) -> list:
    """Supplies, controls, word-lines and data inputs of the planned cycles."""
    lines = ["vdd vdd 0 {vdd}", "vss vss 0 0", "", "* PRE_B rises at the start of every cycle",
             "vpreb pre_b 0 pulse(0 {vdd} {lead - edge/2} {edge} {edge} "
             "{separation + wl_high + preb_after - edge} {cycle})",
             "veqb eq_b 0 {vdd}", "", "* WE in the write cycles"]
    writes = [c.index for c in cycles if c.kind == "write"]
    reads = [c.index for c in cycles if c.kind == "read"]
    lines += pwl("vwe", "we", [write_span(k) for k in writes])
    lines += ["", "* DR_B falls in the read cycles"]
    lines += pwl("vdrb", "dr_b", [(f"{wl_rise(k)} + drb_delay", f"{wl_rise(k)} + wl_high + drb_hold") for k in reads],
                 active_low=True)
    lines += ["", "* Word-lines"]
    for row in range(ROWS):
        spans = [(wl_rise(c.index), f"{wl_rise(c.index)} + wl_high") for c in cycles if c.row == row]
        lines += pwl(f"vwl{row}", f"wl{row}", spans)
    lines += ["", "* Data inputs, high with WE in each write of a 1"]
    for column in range(COLUMNS):
        spans = [write_span(c.index) for c in cycles if c.kind == "write" and stored(c.pattern, c.row, column)]
        lines += pwl(f"vdin{column}", f"din{column}", spans)
    return lines


def dut(load_ff: float = 5) -> list:
    """The array between the deck's nets, each DOUT loaded with load_ff."""
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    data = " ".join(f"din{c}" for c in range(COLUMNS)) + " " + " ".join(f"dout{c}" for c in range(COLUMNS))
    lines = " ".join(f"bl{c} blb{c}" for c in range(COLUMNS))
    found = [f"xdut {wordlines} pre_b eq_b dr_b we {data} {lines} vdd vss wiscell_array8x8"]
    found += [f"cdout{c} dout{c} 0 {load_ff:g}f" for c in range(COLUMNS)]
    return found


def extracted(label: str) -> str:
    """A storage node as the extraction names it, for a deck that plain ngspice reads: v(xdut.xr3_5_q)."""
    return label.replace(".q", "_q")


def initial_conditions(name=lambda label: label) -> list:
    """Every cell set by its Q and QB labels to the complement of the checkerboard."""
    lines = []
    for row in range(ROWS):
        terms = []
        for column in range(COLUMNS):
            bit = initial(row, column)
            q, qb = ("{vdd}", "0") if bit else ("0", "{vdd}")
            terms.append(f"{name(storage_label(row, column, 'q'))}={q} {name(storage_label(row, column, 'qb'))}={qb}")
        lines.append(".ic " + " ".join(terms[:4]))
        lines.append(".ic " + " ".join(terms[4:]))
    return lines


def checks(cycles: list) -> list:
    """Each check of the schedule as (kind, cycle, time expression, label, pattern whose bits it wants)."""
    found = []
    for check in schedule(cycles):
        cycle = check.cycle
        if check.kind == "cells":
            found.append(("cells", cycle, f"{wl_rise(cycle.index)}", f"cells after the {check.pattern} {check.after}",
                          check.pattern))
        else:
            found.append(("read", cycle, f"{wl_rise(cycle.index)} + wl_high - sample_before",
                          f"read of row {cycle.row}, {cycle.pattern}", check.pattern))
    return found


def wrong_terms(kind: str, cycle, pattern: str) -> list:
    """Control-language terms that count the wrong bits of one check at the last time point n.

    The control language reads < and > as redirections, so the terms compare with lt and gt.
    """
    terms = []
    if kind == "read":
        for column in range(COLUMNS):
            if stored(pattern, cycle.row, column):
                terms.append(f"(v(dout{column})[n] lt high)")
            else:
                terms.append(f"(v(dout{column})[n] gt low)")
        return [" + ".join(terms)]
    lines = []
    for row in range(ROWS):
        terms = []
        for column in range(COLUMNS):
            q, qb = storage_label(row, column, "q"), storage_label(row, column, "qb")
            if stored(pattern, row, column):
                terms.append(f"(({q}[n] - {qb}[n]) lt split)")
            else:
                terms.append(f"(({qb}[n] - {q}[n]) lt split)")
        lines.append(" + ".join(terms))
    return lines


def bench_deck() -> str:
    cycles = plan()
    found = checks(cycles)
    end = f"{len(cycles)}*cycle"
    lines = ["Pattern bench: checkerboard, its inverse and a walking one through the 8x8 array",
             "* Written by benches/pattern_deck.py from wiscell/measure/pattern.py (make decks)", "",
             TIMING.rstrip(), "",
             "* Levels and times for the control block",
             *LEVELS, f".csparam split={{{CELL_SPLIT}*vdd}}",
             ".csparam max_stepv={max_step}", f".csparam stop_time={{{end}}}"]
    for number, (kind, cycle, at, label, pattern) in enumerate(found):
        lines.append(f".csparam check{number}={{{at}}}")
        lines.append(f".csparam until{number}={{lead + {cycle.index + 1}*cycle}}")
    lines += ["", *sources(cycles), ""]
    marks = " ".join(f"{{{at}}} {number % 2} {{{at} + 1p}} {(number + 1) % 2}"
                     for number, (_, _, at, _, _) in enumerate(found))
    lines += ["* Put a time point on every check, so that the run stops within one short step after it",
              f"vmark mark 0 pwl(0 0 {marks})", "", *dut(), "", *initial_conditions(), ""]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10", ""]
    lines += ["* Stop at each check and count its wrong bits, and after a wrong bit finish its cycle and end",
              "let wrong = 0", "let until = stop_time"]
    for number, (kind, cycle, at, label, pattern) in enumerate(found):
        lines += ["", f"* {label.capitalize()}"]
        indent = ""
        if number > 0:
            lines.append("if wrong eq 0")
            indent = "  "
        lines.append(f"{indent}stop when time gt $&check{number}")
        lines.append(f"{indent}{'resume' if number else 'tran 10p $&stop_time 0 $&max_stepv'}")
        lines += [f"{indent}delete all", f"{indent}let n = length(time) - 1", f"{indent}let until = until{number}"]
        for terms in wrong_terms(kind, cycle, pattern):
            lines.append(f"{indent}let wrong = wrong + {terms}")
        if number > 0:
            lines.append("end")
    lines += ["", "* Run to the end, or to the end of the cycle of the first wrong bit",
              "if wrong gt 0", "  stop when time gt $&until", "end", "resume", "delete all", ""]
    lines += ["wrdata pattern.txt v(vdd) v(pre_b) v(we) v(dr_b) "
              + " ".join(f"v(wl{row})" for row in range(ROWS)) + " "
              + " ".join(f"v(din{c})" for c in range(COLUMNS)) + " "
              + " ".join(f"v(dout{c})" for c in range(COLUMNS))]
    cells = [f"{storage_label(row, column, node)}" for row in range(ROWS) for column in range(COLUMNS)
             for node in ("q", "qb")]
    lines.append("wrdata cells.txt " + " ".join(cells))
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def meas_deck() -> str:
    """A copy of the bench's stimulus that reads the checkerboard's DOUT with ngspice's own meas, at tt."""
    cycles = plan()
    reads = [c for c in cycles[:CYCLES_PER_PATTERN] if c.kind == "read"]
    lines = ["Pattern bench's checkerboard read by ngspice's meas, a second measurement of its post script",
             "* Written by benches/pattern_deck.py (make decks)",
             '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt',
             "* Run `signoff extract signoff/wiscell.toml wiscell_array8x8` first, which writes this netlist",
             ".include build/extracted/wiscell_array8x8.spice",
             ".param vdd=1.8", ".option temp=27", "", TIMING.rstrip(), "",
             ".csparam half={vdd/2}", *LEVELS,
             ".csparam sample_beforev={sample_before}", ".csparam max_stepv={max_step}",
             f".csparam stop_time={{lead + {CYCLES_PER_PATTERN}*cycle}}", "",
             *sources(cycles), "", *dut(), "", *initial_conditions(extracted), "",
             ".control", "set num_threads=1", "tran 10p $&stop_time 0 $&max_stepv", "let wrong = 0", "let bits = 0"]
    for cycle in reads:
        # Each row's WL falls first after its write and then after its read
        lines += ["", f"* Read of row {cycle.row}",
                  f"meas tran wl_fall{cycle.row} when v(wl{cycle.row})=$&half fall=2",
                  f"let sample = wl_fall{cycle.row} - sample_beforev"]
        for column in range(COLUMNS):
            lines.append(f"meas tran dout{cycle.row}_{column} find v(dout{column}) at=$&sample")
        terms = []
        for column in range(COLUMNS):
            name = f"dout{cycle.row}_{column}"
            terms.append(f"({name} lt high)" if stored(cycle.pattern, cycle.row, column) else f"({name} gt low)")
        lines += [f"let wrong = wrong + {' + '.join(terms)}", "let bits = bits + 8",
                  f"echo \"checkerboard read of row {cycle.row} at\" $&sample \"s, DOUT0 to DOUT7:\" "
                  + " ".join(f"$&dout{cycle.row}_{column}" for column in range(COLUMNS))]
    ones = [f"dout{c.row}_{column}" for c in reads for column in range(COLUMNS) if stored(c.pattern, c.row, column)]
    zeros = [f"dout{c.row}_{column}" for c in reads for column in range(COLUMNS) if not stored(c.pattern, c.row, column)]
    lines += ["", "* Lowest DOUT read as 1 and highest read as 0, the post script's dout_one_least_mv and dout_zero_greatest_mv",
              "compose ones values " + " ".join(ones), "compose zeros values " + " ".join(zeros),
              "let one_least = vecmin(ones)", "let zero_greatest = vecmax(zeros)", "set numdgt=10",
              "print one_least zero_greatest"]
    lines += ["", "echo \"wrong bits:\" $&wrong", "echo \"bits compared:\" $&bits", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main() -> int:
    parser = argparse.ArgumentParser(description="write the pattern bench's deck and its meas copy")
    parser.add_argument("--check", action="store_true", help="compare the committed decks instead of writing them")
    arguments = parser.parse_args()
    status = 0
    for path, text in ((DECK, bench_deck()), (MEAS_DECK, meas_deck())):
        if not arguments.check:
            path.write_text(text)
            print(f"wrote {path}")
        elif path.read_text() != text:
            print(f"{path}: differs from what benches/pattern_deck.py writes", file=sys.stderr)
            status = 1
        else:
            print(f"{path}: as written")
    return status


if __name__ == "__main__":
    sys.exit(main())
