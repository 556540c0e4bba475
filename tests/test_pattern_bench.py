"""Pattern bench: its post script on made-up runs, and its deck against the writer"""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

from wiscell.measure.column import DOUT_HIGH, DOUT_LOW
from wiscell.measure.pattern import (COLUMNS, PATTERNS, ROWS, Sample, cell_bit, extreme_read, initial, plan, read_bit,
                                     schedule, stored)

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
EDGE = 40e-12
LEAD = 0.2e-9
CYCLE = 5e-9
SEPARATION = 0.3e-9
WL_HIGH = 2e-9
END = 48 * CYCLE


def load_post():
    spec = importlib.util.spec_from_file_location("pattern_post", ROOT / "benches/pattern.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


# Made-up runs

def wl_rise(cycle: int) -> float:
    return LEAD + cycle * CYCLE + SEPARATION


def wave(spans: list, times: list, high: float = VDD) -> list:
    """high between the 50 % points of each (start, stop, level) span, 0 elsewhere, 40 ps edges."""
    values = []
    for t in times:
        level = 0.0
        for start, stop, top in spans:
            if start - EDGE / 2 <= t <= stop + EDGE / 2:
                rise = min(1.0, (t - start + EDGE / 2) / EDGE)
                fall = min(1.0, (stop + EDGE / 2 - t) / EDGE)
                level = top * min(rise, fall)
        values.append(level)
    return values


def corners(spans: list) -> set:
    return {t for start, stop, _ in spans for t in (start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2)}


def write_table(path: Path, columns: dict) -> None:
    names = list(columns)
    lines = [" ".join(names)]
    for k in range(len(columns["time"])):
        lines.append(" ".join(f"{columns[name][k]:.12e}" for name in names))
    path.write_text("\n".join(lines) + "\n")


def made_up_run(folder: Path, dout=None, cell=None, end: float = END, order=None, we_in_reads: bool = False,
                start=None) -> None:
    """pattern.txt and cells.txt of a run with every bit right, unless dout or cell gives other levels.

    dout(cycle, column, level) returns the DOUT level of a read; cell(cycle, row, column, bit) returns the
    bit a cell holds after the cycle (None for a cell stuck half way); order renames the WL of a cycle.
    """
    cycles = plan()
    wl_spans = {row: [] for row in range(ROWS)}
    we_spans, drb_spans = [], []
    dout_spans = {column: [] for column in range(COLUMNS)}
    for cycle in cycles:
        rise = wl_rise(cycle.index)
        row = order(cycle) if order else cycle.row
        wl_spans[row].append((rise, rise + WL_HIGH, VDD))
        if cycle.kind == "write" or we_in_reads:
            we_spans.append((rise - 0.2e-9, rise + WL_HIGH + 0.1e-9, VDD))
        if cycle.kind == "read":
            drb_spans.append((rise + 0.5e-9, rise + WL_HIGH + 0.1e-9, VDD))
            for column in range(COLUMNS):
                level = VDD * stored(cycle.pattern, cycle.row, column)
                if dout:
                    level = dout(cycle, column, level)
                if level > 0:
                    dout_spans[column].append((rise + 0.8e-9, rise + WL_HIGH + 0.3e-9, level))
    every = [s for spans in (*wl_spans.values(), we_spans, drb_spans, *dout_spans.values()) for s in spans]
    times = sorted(t for t in corners(every) | {0.0, END} if t <= end)
    if times[-1] < end:
        times.append(end)
    run = {"time": times, "v(vdd)": [VDD] * len(times),
           "v(pre_b)": wave([(LEAD + k * CYCLE, LEAD + k * CYCLE + 2.5e-9, VDD) for k in range(48)], times),
           "v(we)": wave(we_spans, times), "v(dr_b)": [VDD - v for v in wave(drb_spans, times)]}
    for row in range(ROWS):
        run[f"v(wl{row})"] = wave(wl_spans[row], times)
    for column in range(COLUMNS):
        run[f"v(din{column})"] = [0.0] * len(times)
    for column in range(COLUMNS):
        run[f"v(dout{column})"] = wave(dout_spans[column], times)
    write_table(folder / "pattern.txt", run)

    # Cells change only when their row's WL falls in a write
    state = {(r, c): initial(r, c) for r in range(ROWS) for c in range(COLUMNS)}
    if start:
        state.update(start)
    cell_times, snapshots = [0.0], [dict(state)]
    for cycle in cycles:
        closed = wl_rise(cycle.index) + WL_HIGH
        if closed + EDGE > end:
            break
        for r in range(ROWS):
            for c in range(COLUMNS):
                bit = state[(r, c)]
                if cycle.kind == "write" and r == cycle.row:
                    bit = stored(cycle.pattern, r, c)
                if cell:
                    bit = cell(cycle, r, c, bit)
                state[(r, c)] = bit
        cell_times += [closed, closed + EDGE]
        snapshots += [snapshots[-1], dict(state)]
    cell_times.append(end)
    snapshots.append(dict(state))
    cells = {"time": cell_times}
    for r in range(ROWS):
        for c in range(COLUMNS):
            def level(bit, node):
                if bit is None:
                    return VDD / 2
                return VDD * (bit if node == "q" else 1 - bit)
            cells[f"v(xdut.xr{r}_{c}_q)"] = [level(s[(r, c)], "q") for s in snapshots]
            cells[f"v(xdut.xr{r}_{c}_qb)"] = [level(s[(r, c)], "qb") for s in snapshots]
    write_table(folder / "cells.txt", cells)


def run_post(folder: Path, monkeypatch, capsys) -> tuple:
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = post.main()
    captured = capsys.readouterr()
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", captured.out, re.M)}
    return code, figures, captured.out + captured.err


# Plan and levels

def test_plan_has_48_cycles_and_192_bits():
    print("three patterns of 8 writes and 8 reads")
    cycles = plan()
    assert len(cycles) == 48
    assert sum(1 for c in cycles if c.kind == "read") * COLUMNS == 192
    assert [c.row for c in cycles[:16]] == list(range(8)) * 2
    assert [c.pattern for c in cycles[::16]] == list(PATTERNS)


def test_patterns():
    print("checkerboard, its inverse and a walking one")
    assert [stored("checkerboard", 2, c) for c in range(4)] == [0, 1, 0, 1]
    assert [stored("inverse", 2, c) for c in range(4)] == [1, 0, 1, 0]
    assert [stored("walking_one", 5, c) for c in range(8)] == [0, 0, 0, 0, 0, 1, 0, 0]
    assert all(initial(r, c) != stored("checkerboard", r, c) for r in range(8) for c in range(8))


@pytest.mark.parametrize("fraction, bit", [(0.91, 1), (0.9, 1), (0.89, None), (0.5, None), (0.11, None),
                                           (0.1, 0), (0.09, 0)])
def test_read_bit_limits(fraction, bit):
    print(f"DOUT at {fraction} of VDD reads {bit}")
    assert read_bit(fraction * VDD, VDD) == bit


def test_bounds_are_the_read_bench_bounds():
    print(f"the pattern bench reads DOUT at the column's {DOUT_LOW} and {DOUT_HIGH} of VDD, in the deck too")
    assert (DOUT_LOW, DOUT_HIGH) == (0.1, 0.9)
    text = (ROOT / "benches/pattern.sp").read_text()
    assert ".csparam high={0.9*vdd}" in text and ".csparam low={0.1*vdd}" in text


@pytest.mark.parametrize("q, qb, bit", [(0.76, 0.0, 1), (0.74, 0.0, None), (0.0, 0.76, 0), (0.0, 0.74, None)])
def test_cell_bit_limits(q, qb, bit):
    print(f"Q {q} and QB {qb} of a 1.5 V cell hold {bit}")
    assert cell_bit(q, qb, 1.5) == bit


# Post script

def test_clean_run(tmp_path, monkeypatch, capsys):
    print("every bit right gives no error and 192 bits")
    made_up_run(tmp_path)
    code, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"errors": 0, "bits_checked": 192}


def test_wrong_first_bit_in_a_stopped_run(tmp_path, monkeypatch, capsys):
    print("the first bit read wrong, and the run ends with its cycle")
    first_read = next(c for c in plan() if c.kind == "read")

    def dout(cycle, column, level):
        return VDD - level if cycle.index == first_read.index and column == 0 else level
    made_up_run(tmp_path, dout=dout, end=LEAD + (first_read.index + 1) * CYCLE)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"errors": 1, "bits_checked": 8}
    assert "checkerboard, row 0, column 0: read 1" in out


def test_wrong_last_bit(tmp_path, monkeypatch, capsys):
    print("the last bit read wrong")
    last = plan()[-1]

    def dout(cycle, column, level):
        return VDD - level if cycle.index == last.index and column == COLUMNS - 1 else level
    made_up_run(tmp_path, dout=dout)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"errors": 1, "bits_checked": 192}
    assert "walking_one, row 7, column 7: read 0" in out


@pytest.mark.parametrize("fraction, errors", [(0.5, 1), (0.65, 1), (0.89, 1), (0.91, 0)])
def test_dout_between_the_bounds(tmp_path, monkeypatch, capsys, fraction, errors):
    print(f"a read of 1 with DOUT at {fraction} of VDD gives {errors} error")
    target = next(c for c in plan() if c.pattern == "inverse" and c.kind == "read" and c.row == 3)
    assert stored("inverse", 3, 1) == 1

    def dout(cycle, column, level):
        return fraction * VDD if cycle.index == target.index and column == 1 else level
    made_up_run(tmp_path, dout=dout)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"errors": errors, "bits_checked": 192}


def test_low_dout_just_past_its_bound(tmp_path, monkeypatch, capsys):
    print("a read of 0 with DOUT at 0.11 of VDD is wrong")
    target = next(c for c in plan() if c.pattern == "checkerboard" and c.kind == "read" and c.row == 0)
    assert stored("checkerboard", 0, 0) == 0

    def dout(cycle, column, level):
        return 0.11 * VDD if cycle.index == target.index and column == 0 else level
    made_up_run(tmp_path, dout=dout)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert figures["errors"] == 1
    assert "neither value" in out


def test_wrongly_stored_bit(tmp_path, monkeypatch, capsys):
    print("a cell that the inverse writes misses, though every read is right")
    write = next(c for c in plan() if c.pattern == "inverse" and c.kind == "write" and c.row == 4)

    def cell(cycle, row, column, bit):
        if cycle.index == write.index and row == 4 and column == 6:
            return 1 - bit
        return bit
    made_up_run(tmp_path, cell=cell)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0
    assert figures == {"errors": 2, "bits_checked": 192}
    assert "inverse, row 4, column 6: stored 0 after the writes" in out
    assert "inverse, row 4, column 6: stored 0 after the reads" in out


def test_cell_half_way(tmp_path, monkeypatch, capsys):
    print("a cell left half way after the walking one's writes is an error")
    write = next(c for c in plan() if c.pattern == "walking_one" and c.kind == "write" and c.row == 7)

    def cell(cycle, row, column, bit):
        return None if cycle.index >= write.index and row == 2 and column == 2 else bit
    made_up_run(tmp_path, cell=cell)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert figures["errors"] == 2
    assert "walking_one, row 2, column 2: stored neither value" in out


def test_read_disturb_after_the_reads(tmp_path, monkeypatch, capsys):
    print("a cell flipped by the checkerboard's last read is an error")
    last_read = plan()[15]

    def cell(cycle, row, column, bit):
        return 1 - bit if cycle.index == last_read.index and row == 1 and column == 1 else bit
    made_up_run(tmp_path, cell=cell)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert figures["errors"] == 1
    assert "checkerboard, row 1, column 1: stored 1 after the reads" in out


def test_run_cut_short_without_a_wrong_bit_fails(tmp_path, monkeypatch, capsys):
    print("fewer than 192 bits compared, with no wrong bit to stop at")
    made_up_run(tmp_path, end=LEAD + 30 * CYCLE)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert figures == {}
    assert "after 30 of 48 cycles with no wrong bit" in out


def test_cells_start_wrong(tmp_path, monkeypatch, capsys):
    print("a cell that starts as the checkerboard, not its complement")
    made_up_run(tmp_path, start={(0, 0): 0})
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "row 0, column 0 starts at 0" in out


def test_word_line_out_of_order(tmp_path, monkeypatch, capsys):
    print("a cycle that raises another row's word-line")

    def order(cycle):
        return {3: 4, 4: 3}.get(cycle.row, cycle.row) if cycle.index == 35 else cycle.row
    made_up_run(tmp_path, order=order)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "cycle 35 raises WL4, not WL3" in out


def test_write_enable_in_a_read(tmp_path, monkeypatch, capsys):
    print("WE high in the read cycles")
    made_up_run(tmp_path, we_in_reads=True)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert "cycle 8 (read of row 0) has WE" in out


def test_schematic_spelling_of_the_cells(tmp_path, monkeypatch, capsys):
    print("the cells as a schematic run names them, v(xdut.xr3_5.q)")
    made_up_run(tmp_path)
    cells = tmp_path / "cells.txt"
    lines = cells.read_text().splitlines()
    lines[0] = re.sub(r"_(qb?)\)", r".\1)", lines[0])
    cells.write_text("\n".join(lines) + "\n")
    code, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert figures == {"errors": 0, "bits_checked": 192}


@pytest.mark.parametrize("damage", ["missing", "truncated", "garbled", "header", "cells missing", "cells short",
                                    "cell twice", "cell missing", "other node"])
def test_bad_data_fails(tmp_path, monkeypatch, capsys, damage):
    print(f"a {damage} data file fails the run")
    made_up_run(tmp_path)
    run, cells = tmp_path / "pattern.txt", tmp_path / "cells.txt"
    if damage == "missing":
        run.unlink()
    elif damage == "truncated":
        text = run.read_text()
        run.write_text(text[: len(text) // 2])
    elif damage == "garbled":
        lines = run.read_text().splitlines()
        lines[40] = lines[40].replace("e", "x", 1)
        run.write_text("\n".join(lines) + "\n")
    elif damage == "header":
        lines = run.read_text().splitlines()
        lines[0] = lines[0].replace("v(dout7)", "v(dout8)")
        run.write_text("\n".join(lines) + "\n")
    elif damage == "cells missing":
        cells.unlink()
    elif damage == "cells short":
        lines = cells.read_text().splitlines()
        cells.write_text("\n".join(lines[:-1]) + "\n")
    elif damage in ("cell twice", "cell missing", "other node"):
        lines = cells.read_text().splitlines()
        new = {"cell twice": "v(xdut.xr0_0.q)", "cell missing": "v(xdut.xr8_0_q)", "other node": "v(xdut.xr0_0_x)"}
        lines[0] = lines[0].replace("v(xdut.xr0_1_q)", new[damage], 1)
        cells.write_text("\n".join(lines) + "\n")
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert code == 1
    assert figures == {}


# Deck

def test_deck_is_as_written():
    print("benches/pattern.sp is what benches/pattern_deck.py writes")
    result = subprocess.run([sys.executable, str(ROOT / "benches/pattern_deck.py"), "--check"],
                            capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode == 0


def test_deck_sets_every_cell_and_checks_every_read():
    print("the deck sets all 64 cells and stops at 29 checks")
    text = (ROOT / "benches/pattern.sp").read_text()
    assert len(re.findall(r"v\(xdut\.xr\d_\d\.q\)=", text)) == 64
    assert len(re.findall(r"v\(xdut\.xr\d_\d\.qb\)=", text)) == 64
    assert len(re.findall(r"^\s*stop when time gt \$&check\d+$", text, re.M)) == 29
    assert not re.search(r"^\s*let .*[<>]", text, re.M)


def params(name: str) -> dict:
    return dict(re.findall(r"^\.param (\w+)=(\S+)$", (ROOT / f"benches/{name}.sp").read_text(), re.M))


def test_deck_uses_the_read_bench_edges():
    print("the pattern deck states the read bench's edges and widths where the two overlap")
    read, pattern = params("read"), params("pattern")
    shared = ["edge", "lead", "cycle", "separation", "setup", "we_hold", "drb_delay", "drb_hold", "preb_after"]
    assert all(read[name] == pattern[name] for name in shared)
    assert pattern["max_step"] == "50p" and pattern["sample_before"] == "50p"


def test_deck_holds_the_published_timing_checks():
    from wiscell.measure.timing import published_table
    values = {key: item.value_ps for key, item in published_table(ROOT / "doc/timing/checks.csv").items()}
    pattern = {name: float(value[:-1]) * {"p": 1, "n": 1000}[value[-1]] for name, value in params("pattern").items()
               if value[-1] in "pn"}
    preb_low = pattern["cycle"] - pattern["separation"] - pattern["wl_high"] - pattern["preb_after"]
    print(f"pattern cycle: WL high {pattern['wl_high']:g} ps, PRE_B low {preb_low:g} ps, published {values}")
    assert pattern["wl_high"] == values["wl_high_read"] >= values["wl_high_write"]
    assert pattern["separation"] >= values["preb_to_wl"]
    assert preb_low >= values["preb_low"]
    assert pattern["setup"] >= max(values["din_setup"], values["we_setup"])
    assert pattern["we_hold"] >= max(values["din_hold"], values["we_hold"])


# Reads nearest the bounds

def samples_of(levels_by_read: list) -> tuple:
    """Samples of the checkerboard's reads of rows 0 and 1, whose column 0 holds 0 and 1."""
    return tuple(Sample("checkerboard", row, 1e-9 * row, levels) for row, levels in enumerate(levels_by_read))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_extreme_reads_in_both_orders(order):
    print(f"the lowest 1 and the highest 0 are found whichever read comes first ({order})")
    row0 = (0.002, 1.79, 0.001, 1.80, 0.0, 1.80, 0.0, 1.80)      # row 0 holds 0 1 0 1 ...
    row1 = (1.78, 0.0, 1.80, 0.003, 1.80, 0.0, 1.80, 0.0)        # row 1 holds 1 0 1 0 ...
    reads = [row0, row1]
    found = samples_of(reads)
    ordered = tuple(found[k] for k in order)
    lowest, highest = extreme_read(ordered, 1), extreme_read(ordered, 0)
    assert (lowest.level, lowest.sample.row, lowest.column) == (1.78, 1, 0)
    assert (highest.level, highest.sample.row, highest.column) == (0.003, 1, 3)


def test_extreme_read_of_a_wrong_bit_and_of_no_read():
    print("a read of 1 that DOUT got wrong is the lowest 1, and no read gives no extreme")
    row0 = (0.0, 0.2, 0.0, 1.8, 0.0, 1.8, 0.0, 1.8)
    assert extreme_read(samples_of([row0]), 1).level == 0.2
    assert extreme_read((), 1) is None and extreme_read((), 0) is None


def test_post_script_prints_the_reads_nearest_the_bounds(tmp_path, monkeypatch, capsys):
    print("the post script prints the lowest DOUT read as 1 and the highest read as 0, in mV")
    target = next(c for c in plan() if c.pattern == "inverse" and c.kind == "read" and c.row == 3)

    def dout(cycle, column, level):
        if cycle.index == target.index and column == 1:
            return 0.95 * VDD
        return level
    made_up_run(tmp_path, dout=dout)
    code, figures, out = run_post(tmp_path, monkeypatch, capsys)
    assert code == 0 and figures["errors"] == 0
    values = dict(re.findall(r"^(dout_\w+_mv) = (\S+)$", out, re.M))
    assert float(values["dout_one_least_mv"]) == pytest.approx(0.95 * VDD * 1e3, abs=0.01)
    assert float(values["dout_zero_greatest_mv"]) == pytest.approx(0.0, abs=0.01)
    assert "inverse read of row 3, column 1" in out


# Schedule of checks

def test_schedule_of_checks():
    print("29 checks inside the run: 24 reads, the cells after each pattern's writes and after the first two's reads")
    found = schedule(plan())
    assert len(found) == 29
    assert sum(check.kind == "read" for check in found) == 24
    cells = [(check.cycle.index, check.pattern, check.after) for check in found if check.kind == "cells"]
    assert cells == [(8, "checkerboard", "writes"), (16, "checkerboard", "reads"), (24, "inverse", "writes"),
                     (32, "inverse", "reads"), (40, "walking_one", "writes")]
    assert [check.cycle.index for check in found] == sorted(check.cycle.index for check in found)
