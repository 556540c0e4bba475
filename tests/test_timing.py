"""Timing checks: bisection, the timing table, max_capacitance, the run judge and the published-timing bench"""

import sys
from pathlib import Path

import pytest

from wiscell.measure.curves import MeasureError, read_table as read_waves
from wiscell.measure.timing import (CHECK_KEYS, CHECKS, CONDITIONS, CORNERS, DELAYS, MAX_SLEW_PS, Entry, bisect,
                                    bisection_steps, check, judge, max_capacitance, slew,
                                    most_demanding, per_corner, published, read_held, read_load_sweep, read_table,
                                    read_values, round_up, values_line, write_table)

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import published as published_post     # noqa: E402
import published_deck                   # noqa: E402
import timing as timing_bench           # noqa: E402
from timing_deck import SLEW_SHARE, Cycles, Wave  # noqa: E402

ROWS = 16


# Bisection

def threshold(limit: float, calls: list):
    def passes(value: float) -> bool:
        calls.append(value)
        return value >= limit
    return passes


def test_bisection_finds_a_threshold_within_five_ps_in_a_fixed_number_of_runs():
    for limit in (1.0, 433.0, 1279.0):
        calls = []
        found = bisect(threshold(limit, calls), 0, 1280)
        print(f"threshold {limit} ps found at {found.value_ps} ps in {len(calls)} runs")
        assert limit <= found.value_ps <= limit + 5
        assert len(calls) == bisection_steps(0, 1280) + 2 == 10
        assert not found.low_end


def test_bisection_returns_the_low_end_when_it_passes():
    calls = []
    found = bisect(threshold(-1, calls), 0, 640)
    assert found.value_ps == 0 and found.low_end and len(calls) == 2


def test_bisection_fails_when_the_top_of_the_range_fails():
    with pytest.raises(MeasureError, match="top of its range"):
        bisect(threshold(2000, []), 0, 1280)


def test_bisection_refuses_an_undecided_run():
    with pytest.raises(MeasureError, match="not a verdict"):
        bisect(lambda value: None, 0, 1280)


def test_bisection_refuses_an_empty_range():
    with pytest.raises(MeasureError, match="empty"):
        bisect(threshold(1, []), 100, 100)


def test_every_check_resolves_to_five_ps():
    for item in CHECKS:
        resolution = (item.high_ps - item.low_ps) / 2 ** item.steps
        print(f"{item.key}: {item.steps} steps of {resolution:g} ps")
        assert resolution <= 5
        assert item.low_ps <= item.seed_ps <= item.high_ps


def test_round_up_to_ten_ps():
    assert round_up(2621.88) == 2630
    assert round_up(2620) == 2620
    assert round_up(2620.01) == 2630
    assert round_up(0) == 0


# Timing table

def entries(value=lambda item, case, corner: 100.0) -> list:
    found = []
    for item in CHECKS:
        for case in item.cases:
            for corner in CORNERS:
                found.append(Entry(item.key, case, corner, value(item.key, case, corner), 9, False))
    for name in DELAYS:
        for corner in CORNERS:
            found.append(Entry(name, "", corner, value(name, "", corner), 0, False))
    return found


def written(tmp_path, found, name="checks.csv") -> Path:
    path = tmp_path / name
    write_table(path, found, ["made-up table of a test", values_line({key: 100 for key in CHECK_KEYS})])
    return path


def test_a_table_reads_back_as_written(tmp_path):
    found = entries(lambda item, case, corner: 10.0 * CORNERS.index(corner) + len(case))
    assert read_table(written(tmp_path, found)) == found
    assert read_held(written(tmp_path, found)) == {key: 100 for key in CHECK_KEYS}


def test_published_takes_the_largest_case_and_corner_and_rounds_up(tmp_path):
    def value(item, case, corner):
        if item == "preb_low" and corner == "sf_1v62_125c":
            return 544.0 if case == "after_write_1" else 120.0
        return 300.0
    found = published(read_table(written(tmp_path, entries(value))))
    assert found["preb_low"].value_ps == 550
    assert found["preb_low"].found_ps == 544
    assert found["preb_low"].corner == "sf_1v62_125c"
    assert found["we_hold"].value_ps == 300 and found["we_hold"].corner == "tt"


def test_most_demanding_picks_the_greatest_in_either_order():
    assert most_demanding({"tt": 100.0, "ss_1v62_125c": 101.0}) == ("ss_1v62_125c", 101.0)
    assert most_demanding({"ss_1v62_125c": 101.0, "tt": 100.0}) == ("ss_1v62_125c", 101.0)
    assert most_demanding({"fs_1v62_125c": 99.0, "sf_1v62_125c": 98.0}) == ("fs_1v62_125c", 99.0)
    assert most_demanding({"sf_1v62_125c": 98.0, "fs_1v62_125c": 99.0}) == ("fs_1v62_125c", 99.0)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no timing table"):
        read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("line, match", [
    ("wl_high_read,read_1,tt,100,9", "fields"),
    ("wl_high_read,read_1,tt,fast,9,no", "no number"),
    ("wl_high_read,read_1,nokit_tt,100,9,no", "unknown corner"),
    ("wl_high_read,write_0,tt,100,9,no", "no case"),
    ("word_line,read_1,tt,100,9,no", "unknown item"),
    ("wl_high_read,read_1,tt,-5,9,no", "out of range"),
    ("wl_high_read,read_1,tt,nan,9,no", "out of range"),
])
def test_a_garbled_line_fails(tmp_path, line, match):
    path = written(tmp_path, entries())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(MeasureError, match=match):
        read_table(path)


def test_a_line_twice_fails(tmp_path):
    path = written(tmp_path, entries())
    path.write_text(path.read_text() + "wl_high_read,read_1,tt,100,9,no\n")
    with pytest.raises(MeasureError, match="twice"):
        read_table(path)


def test_a_table_without_its_header_fails(tmp_path):
    path = written(tmp_path, entries())
    path.write_text("\n".join(line for line in path.read_text().splitlines() if not line.startswith("item")))
    with pytest.raises(MeasureError, match="first line"):
        read_table(path)


def test_a_table_missing_one_corner_fails(tmp_path):
    found = [entry for entry in entries() if not (entry.item == "din_hold" and entry.corner == "fs_1v98_125c")]
    with pytest.raises(MeasureError, match="din_hold has no value"):
        per_corner(read_table(written(tmp_path, found)))


def test_garbled_held_values_fail(tmp_path):
    path = written(tmp_path, entries())
    path.write_text(path.read_text().replace("we_hold=100", "we_hold=long"))
    with pytest.raises(MeasureError, match="no number"):
        read_held(path)
    path.write_text(path.read_text().replace("# held", "# kept"))
    with pytest.raises(MeasureError, match="0 lines of held values"):
        read_held(path)
    values = tmp_path / "values.txt"
    values.write_text("held wl_high_read=100\n")
    with pytest.raises(MeasureError, match="not every check"):
        read_values(values)
    with pytest.raises(MeasureError, match="no file"):
        read_values(tmp_path / "none.txt")


# max_capacitance

def test_max_capacitance_is_the_last_load_within_the_limit():
    sweep = {30.0: 1465.6, 31.0: 1499.9, 32.0: 1500.1, 33.0: 1520.0}
    assert max_capacitance(sweep) == 31.0
    assert max_capacitance(dict(reversed(list(sweep.items())))) == 31.0


def test_max_capacitance_stops_at_the_first_load_over_the_limit():
    assert max_capacitance({20.0: 1400.0, 21.0: 1500.5, 22.0: 1499.0, 23.0: 1600.0}) == 20.0


def test_max_capacitance_needs_a_sweep_that_bounds_it():
    with pytest.raises(MeasureError, match="lightest"):
        max_capacitance({20.0: 1500.1, 21.0: 1510.0})
    with pytest.raises(MeasureError, match="heaviest"):
        max_capacitance({20.0: 1400.0, 21.0: 1500.0})
    with pytest.raises(MeasureError, match="two loads"):
        max_capacitance({20.0: 1400.0})


def test_a_missing_or_garbled_load_table_fails(tmp_path):
    with pytest.raises(MeasureError, match="no max_capacitance table"):
        read_load_sweep(tmp_path / "none.csv")
    path = tmp_path / "loads.csv"
    path.write_text("# made-up\nload_ff,access_ps\n20,1400\n21,fast\n")
    with pytest.raises(MeasureError, match="not two numbers"):
        read_load_sweep(path)
    path.write_text("# made-up\nload,access\n20,1400\n")
    with pytest.raises(MeasureError, match="first line"):
        read_load_sweep(path)


def test_the_committed_max_capacitance_is_that_of_its_sweep():
    sweep = read_load_sweep(ROOT / "doc/timing/max_capacitance.csv")
    value = max_capacitance(sweep)
    print(f"max_capacitance {value:g} fF, access {sweep[value]:g} ps")
    assert sweep[value] <= 1500 < min(access for load, access in sweep.items() if load > value)


# Synthetic runs

def pwl_value(points: list, t: float) -> float:
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def dout_points(cycles: Cycles) -> list:
    """DOUT of a made-up run that reads every bit right: high from 0.3 ns after WL rises in a read of 1
    until PRE_B falls, or until 0.3 ns after WL falls in a pull-up read."""
    points = [(0.0, 0.0)]
    for access in cycles.accesses:
        if access.kind == "write" or access.bit == 0:
            continue
        up = access.wl_rise + 300
        down = access.preb_fall + 100 if access.kind == "read" else access.wl_fall + 300
        points += [(up - 20, 0.0), (up + 20, 1.0), (down - 20, 1.0), (down + 20, 0.0)]
    return points


def write_run(folder: Path, cycles: Cycles, start: list, end: list, vdd: float = 1.8, dout=None) -> None:
    """waves.txt and cells.txt of a made-up run of the cycles."""
    folder.mkdir(parents=True, exist_ok=True)
    waves = {f"v({name})": wave.points() for name, wave in cycles.waves.items()}
    for row in range(ROWS):
        wave = cycles.word_lines.get(row)
        waves[f"v(wl{row})"] = wave.points() if wave else [(0.0, 0.0)]
    waves["v(dout)"] = dout if dout is not None else dout_points(cycles)
    stamps = sorted({t for points in waves.values() for t, _ in points} | {0.0, cycles.end})
    names = ["time", "v(vdd)"] + list(waves)
    lines = [" ".join(names)]
    for t in stamps:
        values = [t * 1e-12, vdd] + [pwl_value(points, t) * vdd for points in waves.values()]
        lines.append(" ".join(f"{value:.9e}" for value in values))
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")
    nodes = [f"v(xdut.xr{row}_{node})" for row in range(ROWS) for node in ("q", "qb")]
    rows = []
    for t, bits in ((0.0, start), (cycles.end, end)):
        values = [t * 1e-12] + [vdd * (bits[row] if node == "q" else 1 - bits[row])
                                for row in range(ROWS) for node in ("q", "qb")]
        rows.append(" ".join(f"{value:.9e}" for value in values))
    (folder / "cells.txt").write_text(" ".join(["time"] + nodes) + "\n" + "\n".join(rows) + "\n")


def base_timing() -> dict:
    return dict(CONDITIONS, wl_high_read=2630, wl_high_write=400, preb_low=550, eq_low=240, preb_to_wl=100,
                eq_to_wl=50, din_setup=100, we_setup=100, din_hold=50, we_hold=20, drb_after_wl=150)


def write_then_read() -> Cycles:
    cycles = Cycles(base_timing())
    cycles.write(14, 0)
    cycles.read(15, 1)
    return cycles


def test_judge_passes_a_run_that_reads_and_keeps_every_bit(tmp_path):
    cycles = write_then_read()
    start = [0] * ROWS
    start[15] = 1
    write_run(tmp_path, cycles, start, start)
    verdict = judge(read_waves(tmp_path / "waves.txt"), read_waves(tmp_path / "cells.txt"), cycles.accesses,
                    start, start, dout_low_at_preb_rise=True)
    assert verdict.passed, verdict.reasons


@pytest.mark.parametrize("level, passes", [(0.9 * 1.8 - 0.002, False), (0.9 * 1.8 + 0.002, True)])
def test_judge_reads_dout_at_the_column_bound(tmp_path, level, passes):
    cycles = write_then_read()
    read = cycles.accesses[-1]
    dout = [(0.0, 0.0), (read.wl_rise + 280, 0.0), (read.wl_rise + 320, level / 1.8),
            (read.preb_fall + 80, level / 1.8), (read.preb_fall + 120, 0.0)]
    start = [0] * ROWS
    start[15] = 1
    write_run(tmp_path, cycles, start, start, dout=dout)
    verdict = judge(read_waves(tmp_path / "waves.txt"), read_waves(tmp_path / "cells.txt"), cycles.accesses,
                    start, start)
    assert verdict.passed == passes


@pytest.mark.parametrize("level, passes", [(0.1 * 1.8 + 0.002, False), (0.1 * 1.8 - 0.002, True)])
def test_judge_wants_dout_low_as_pre_b_rises(tmp_path, level, passes):
    cycles = write_then_read()
    read = cycles.accesses[-1]
    dout = [(0.0, level / 1.8), (read.wl_rise + 280, level / 1.8), (read.wl_rise + 320, 1.0),
            (read.preb_fall + 80, 1.0), (read.preb_fall + 120, 0.0)]
    start = [0] * ROWS
    start[15] = 1
    write_run(tmp_path, cycles, start, start, dout=dout)
    verdict = judge(read_waves(tmp_path / "waves.txt"), read_waves(tmp_path / "cells.txt"), cycles.accesses,
                    start, start, dout_low_at_preb_rise=True)
    assert verdict.passed == passes


def test_judge_fails_a_flipped_cell_and_refuses_a_wrong_start(tmp_path):
    cycles = write_then_read()
    start = [0] * ROWS
    start[15] = 1
    end = list(start)
    end[3] = 1
    write_run(tmp_path, cycles, start, end)
    waves, cells = read_waves(tmp_path / "waves.txt"), read_waves(tmp_path / "cells.txt")
    verdict = judge(waves, cells, cycles.accesses, start, start)
    assert not verdict.passed and "rows [3]" in verdict.reasons[0]
    other = list(start)
    other[0] = 1
    with pytest.raises(MeasureError, match="start as"):
        judge(waves, cells, cycles.accesses, other, start)


def test_judge_refuses_a_missing_wave(tmp_path):
    cycles = write_then_read()
    start = [0] * ROWS
    start[15] = 1
    write_run(tmp_path, cycles, start, start)
    text = (tmp_path / "waves.txt").read_text().replace("v(dout)", "v(dout_missing)")
    (tmp_path / "waves.txt").write_text(text)
    with pytest.raises(MeasureError, match="no column"):
        judge(read_waves(tmp_path / "waves.txt"), read_waves(tmp_path / "cells.txt"), cycles.accesses, start, start)


# Word-line pulses narrower than their ramp

def test_a_pulse_narrower_than_its_ramp_turns_where_its_edges_meet():
    # Hand calculation: 50 % points 190 ps apart on 625 ps ramps meet 95 ps after the first, at
    # 0.5 + 95 / 625 = 0.652 of VDD
    wave = Wave(0)
    wave.to(1000, 1, 625, "rise")
    wave.to(1190, 0, 625, "fall", turn=True)
    print(wave.points())
    assert wave.points() == [(0.0, 0), (687.5, 0), (1095.0, pytest.approx(0.652)), (1502.5, 0)]


def test_a_pulse_as_wide_as_its_ramp_keeps_its_level():
    wave = Wave(0)
    wave.to(1000, 1, 40, "rise")
    wave.to(1190, 0, 40, "fall", turn=True)
    assert wave.points() == [(0.0, 0), (980.0, 0), (1020.0, 1), (1170.0, 1), (1210.0, 0)]


@pytest.mark.parametrize("turn", [False, True])
def test_an_edge_before_the_middle_of_the_one_before_it_is_refused(turn):
    wave = Wave(0)
    wave.to(1000, 1, 625, "rise")
    with pytest.raises(MeasureError, match="overlaps"):
        wave.to(1000 if turn else 1190, 0, 625, "fall", turn=turn)


@pytest.mark.parametrize("width", [190.0, 1000.0])
def test_slew_of_a_straight_edge_is_its_10_to_90_percent_time_also_when_it_turns(width):
    wave = Wave(0)
    wave.to(1000, 1, 625, "rise")
    wave.to(1000 + width, 0, 625, "fall", turn=True)
    points = wave.points() + [(3000.0, 0.0)]
    times = [t * 1e-12 for t, _ in points]
    levels = [v * 1.8 for _, v in points]
    assert slew(times, levels, 1.8, True, 1000e-12) * 1e12 == pytest.approx(500.0)


def test_slew_refuses_an_edge_that_does_not_start_below_10_percent():
    times = [0.0, 1e-9, 2e-9]
    with pytest.raises(MeasureError, match="does not pass 10%"):
        slew(times, [0.5, 0.5, 1.8], 1.8, True, 1.8e-9)


# Cases of the timing bench

@pytest.mark.parametrize("key, case, bit, ramp", [("eq_low", "read_0", 0, CONDITIONS["edge"]),
                                                  ("eq_to_wl", "read_1", 1, CONDITIONS["edge"]),
                                                  ("wl_high_read", "pullup_1", 1, MAX_SLEW_PS / SLEW_SHARE)])
def test_a_pullup_case_reads_right_after_a_pullup_read_of_the_opposite_with_pre_b_high(key, case, bit, ramp):
    timing = base_timing()
    cycles, setup = timing_bench.plan(key, case, timing)
    accesses = [(access.kind, access.row, access.bit, access.ramp) for access in cycles.accesses]
    print(accesses)
    assert accesses == [("pullup", 14, 1 - bit, ramp), ("pullup", 15, bit, ramp)]
    assert setup.start[14] == 1 - bit and setup.start[15] == bit and setup.lines == (1, 1)
    # PRE_B rises once, before the first read, and stays high; EQ_B pulses low for eq_low before each read
    assert [level for _, level, _ in cycles.waves["pre_b"].steps] == [1]
    eq = cycles.waves["eq_b"].steps
    assert [level for _, level, _ in eq] == [0, 1, 0, 1]
    assert eq[1][0] - eq[0][0] == eq[3][0] - eq[2][0] == timing["eq_low"]
    assert eq[2][0] > cycles.accesses[0].wl_fall and eq[3][0] < cycles.accesses[1].wl_rise


# Published-timing bench

def published_table(tmp_path, zero_orders: bool = False) -> Path:
    values = base_timing()
    if zero_orders:
        values.update(preb_to_wl=0, eq_to_wl=0, din_setup=0, we_setup=0, din_hold=0, we_hold=0, drb_after_wl=0)
    delays = {"wl_to_dout": 1640.0, "preb_to_dout": 440.0}
    return written(tmp_path, entries(lambda item, case, corner: float(values.get(item, delays.get(item)))),
                   "published.csv")


@pytest.mark.parametrize("zero_orders", [False, True])
def test_the_published_bench_passes_a_run_at_exactly_the_published_values(tmp_path, zero_orders):
    table = published_table(tmp_path, zero_orders)
    cycles = published_deck.plan(table)
    write_run(tmp_path / "run", cycles, published_deck.start_cells(), published_deck.end_cells())
    accesses, found, verdict = published_post.measure(tmp_path / "run", table)
    print(f"{len(found)} intervals measured over {len(accesses)} accesses")
    assert verdict.passed, verdict.reasons
    assert {item.check for item in found} == set(CHECK_KEYS) | {"slew"}


@pytest.mark.parametrize("key", CHECK_KEYS)
def test_the_published_bench_fails_a_run_30_percent_short_of_one_check(tmp_path, key):
    table = published_table(tmp_path)
    shorter = published_deck.timing(table)
    shorter[key] = 0.7 * shorter[key]
    cycles = Cycles(shorter, wl_ramp=MAX_SLEW_PS / SLEW_SHARE)
    for kind, row, bit in published_deck.SEQUENCE:
        published_deck.add(cycles, kind, row, bit)
    write_run(tmp_path / "run", cycles, published_deck.start_cells(), published_deck.end_cells())
    with pytest.raises(MeasureError, match=f"the most {key}"):
        published_post.measure(tmp_path / "run", table)


def test_the_published_bench_fails_a_wrong_read(tmp_path):
    table = published_table(tmp_path)
    cycles = published_deck.plan(table)
    write_run(tmp_path / "run", cycles, published_deck.start_cells(), published_deck.end_cells(),
              dout=[(0.0, 0.0), (cycles.end, 0.0)])
    _, _, verdict = published_post.measure(tmp_path / "run", table)
    print("\n".join(verdict.reasons))
    assert not verdict.passed and len(verdict.reasons) == 3


def test_the_published_bench_fails_a_read_slew_other_than_the_largest(tmp_path):
    table = published_table(tmp_path)
    cycles = Cycles(published_deck.timing(table), wl_ramp=float(CONDITIONS["edge"]))
    for kind, row, bit in published_deck.SEQUENCE:
        published_deck.add(cycles, kind, row, bit)
    write_run(tmp_path / "run", cycles, published_deck.start_cells(), published_deck.end_cells())
    with pytest.raises(MeasureError, match="the most slew"):
        published_post.measure(tmp_path / "run", table)


def test_the_published_bench_has_writes_at_both_edges():
    ramps = sorted({access.ramp for access in published_deck.plan(published_deck.TABLE).accesses
                    if access.kind == "write"})
    print(f"write ramps {ramps} ps")
    assert ramps == [CONDITIONS["edge"], MAX_SLEW_PS / SLEW_SHARE]


@pytest.mark.parametrize("ramp", [float(CONDITIONS["edge"]), MAX_SLEW_PS / SLEW_SHARE * 0.9])
def test_the_published_bench_fails_a_slow_write_short_of_the_largest_slew(tmp_path, ramp):
    table = published_table(tmp_path)
    cycles = Cycles(published_deck.timing(table), wl_ramp=MAX_SLEW_PS / SLEW_SHARE)
    for kind, row, bit in published_deck.SEQUENCE:
        if kind == "slow_write":
            cycles.write(row, bit, ramp=ramp)
        else:
            published_deck.add(cycles, kind, row, bit)
    write_run(tmp_path / "run", cycles, published_deck.start_cells(), published_deck.end_cells())
    with pytest.raises(MeasureError, match="the most slew in the write of row"):
        published_post.measure(tmp_path / "run", table)


@pytest.mark.parametrize("off_ps, passes", [(0.8, True), (-0.8, True), (1.2, False), (-1.2, False)])
def test_a_slow_write_slew_just_inside_or_past_one_ps_of_the_largest(tmp_path, off_ps, passes):
    table = published_table(tmp_path)
    cycles = Cycles(published_deck.timing(table), wl_ramp=MAX_SLEW_PS / SLEW_SHARE)
    for kind, row, bit in published_deck.SEQUENCE:
        if kind == "slow_write":
            cycles.write(row, bit, ramp=(MAX_SLEW_PS + off_ps) / SLEW_SHARE)
        else:
            published_deck.add(cycles, kind, row, bit)
    write_run(tmp_path / "run", cycles, published_deck.start_cells(), published_deck.end_cells())
    if passes:
        _, found, verdict = published_post.measure(tmp_path / "run", table)
        slews = [item.measured_ps for item in found if item.check == "slew" and item.where.startswith("write")]
        print(f"slow write slews {slews} ps")
        assert verdict.passed and len(slews) == 2
    else:
        with pytest.raises(MeasureError, match="the most slew in the write of row"):
            published_post.measure(tmp_path / "run", table)


def test_corners_are_the_specifications():
    import tomllib
    limits = tomllib.loads((ROOT / "signoff/wiscell.limits.toml").read_text())
    assert tuple(corner["name"] for corner in limits["corner"]) == CORNERS


def test_check_names_are_known():
    with pytest.raises(MeasureError):
        check("wl_high")


# Sweeps of make timing

def fake_step(tmp_path, value, log=None):
    """A step that writes made-up corner tables as signoff_step keeps them, and records what it held."""
    def step(key, held, sweep):
        if log is not None:
            log.append((sweep, key, held))
        found = []
        for corner in CORNERS:
            mine = [entry for entry in entries(lambda item, case, corner: value(item, case, corner, sweep, held))
                    if entry.corner == corner and (entry.item == key or (key == "wl_high_read" and
                                                                         entry.item in DELAYS))]
            path = tmp_path / f"sweep{sweep}" / key / f"{corner}.csv"
            write_table(path, mine, [f"made-up {key} at {corner}", values_line(held)])
            found += mine
        return found
    return step


def test_sweeps_hold_each_check_at_the_latest_published_values(tmp_path):
    from wiscell import timing_table
    log = []

    def value(item, case, corner, sweep, held):
        # A made-up write that needs 300 ps of width and setup together
        if item == "wl_high_write":
            return 300.0 - held["din_setup"] + (1.0 if corner == "fs_1v62_125c" else 0.0)
        if item == "din_setup":
            return max(0.0, 300.0 - held["wl_high_write"])
        return 42.0
    timing_table.run_sweeps(fake_step(tmp_path, value, log))
    held = {(sweep, key): values for sweep, key, values in log}
    assert held[(1, "wl_high_read")] == {item.key: item.seed_ps for item in CHECKS}
    assert held[(1, "din_setup")]["wl_high_write"] == 110       # 300 - 200 + 1, rounded up
    assert held[(2, "wl_high_write")]["din_setup"] == 190
    assert held[(2, "din_setup")]["wl_high_write"] == 120
    entries, steps = timing_table.combined(tmp_path)
    found = published(entries)
    print({key: item.value_ps for key, item in found.items()})
    # Each published value is the larger of its sweeps, so every run of the last sweep held the others at or
    # below it; the first sweep held the checks not yet found at their seeds
    assert found["wl_high_write"].value_ps == 120 and found["din_setup"].value_ps == 190
    assert found["wl_high_write"].corner == "fs_1v62_125c"
    for sweep, key, values in steps:
        if sweep == 2:
            assert all(values[other] <= found[other].value_ps for other in CHECK_KEYS if other != key)


def test_sweeps_fail_when_a_corner_is_missing(tmp_path):
    from wiscell import timing_table

    def short(key, held, sweep):
        return [entry for entry in fake_step(tmp_path, lambda *args: 10.0)(key, held, sweep)
                if entry.corner != "sf_1v62_125c"]
    with pytest.raises(MeasureError, match="values, not"):
        timing_table.run_sweeps(short)


def test_gather_writes_the_table_and_a_page_with_the_published_values(tmp_path):
    from wiscell import timing_table

    def value(item, case, corner, sweep, held):
        if item == "wl_high_write":
            return 333.0 if corner == "fs_1v62_125c" and sweep == 2 else 100.0
        if item == "preb_low":
            return 555.0 if corner == "ss_1v62_m40c" and sweep == 1 else 100.0
        return 150.0
    timing_table.run_sweeps(fake_step(tmp_path, value))
    (tmp_path / "commit.txt").write_text("made-up\n")
    page = timing_table.gather_checks(tmp_path, tmp_path / "checks.csv", tmp_path / "timing.rst",
                                      fake_loads(tmp_path))
    text = "\n".join(page)
    print(text)
    assert "WL high, write is most demanding at fs, 1.62 V, 125 C, as the plan expects." in text
    assert "PRE_B low after write 0 is most demanding at ss, 1.62 V, -40 C, where the plan expects sf." in text
    assert "EQ_B to WL      EQ_B rise to WL rise                   150             150         every corner" in text
    found = published(read_table(tmp_path / "checks.csv"))
    assert found["wl_high_write"].value_ps == 340 and found["preb_low"].value_ps == 560
    assert found["we_hold"].value_ps == 150
    assert "32 fF" in text


def test_gather_refuses_a_step_whose_corners_held_other_values(tmp_path):
    from wiscell import timing_table
    timing_table.run_sweeps(fake_step(tmp_path, lambda *args: 10.0))
    path = tmp_path / "sweep2" / "we_hold" / "sf_1v62_125c.csv"
    path.write_text(path.read_text().replace("din_hold=10", "din_hold=20"))
    with pytest.raises(MeasureError, match="held other values"):
        timing_table.combined(tmp_path)


def test_gather_refuses_a_run_whose_commit_is_not_recorded(tmp_path):
    from wiscell import timing_table
    timing_table.run_sweeps(fake_step(tmp_path, lambda *args: 10.0))
    with pytest.raises(MeasureError, match="commit is not recorded"):
        timing_table.gather_checks(tmp_path, tmp_path / "checks.csv", tmp_path / "timing.rst", fake_loads(tmp_path))


def test_gather_refuses_a_missing_corner(tmp_path):
    from wiscell import timing_table
    timing_table.run_sweeps(fake_step(tmp_path, lambda *args: 10.0))
    (tmp_path / "sweep1" / "din_hold" / "ff_1v98_125c.csv").unlink()
    with pytest.raises(MeasureError, match="no table"):
        timing_table.combined(tmp_path)


def fake_loads(tmp_path) -> Path:
    path = tmp_path / "loads.csv"
    path.write_text("# made-up\nload_ff,access_ps\n31,1490\n32,1499\n33,1510\n")
    return path


def test_corner_names():
    from wiscell.timing_table import corner_name
    assert corner_name("tt") == "tt, 1.8 V, 27 C"
    assert corner_name("sf_1v62_m40c") == "sf, 1.62 V, -40 C"
    assert corner_name("fs_1v98_125c") == "fs, 1.98 V, 125 C"


# Committed files of the published-timing bench

def test_the_committed_published_deck_is_its_writers():
    assert (ROOT / "benches/published.sp").read_text() == published_deck.text()


def test_the_published_rows_run_at_tt_at_the_liberty_slow_corner_and_where_each_check_is_most_demanding():
    import tomllib
    from wiscell.measure.timing import published_table
    config = tomllib.loads((ROOT / "signoff/wiscell.toml").read_text())
    rows = [row for row in config["spec"] if row["figure"].startswith("published.")]
    found = published_table(ROOT / "doc/timing/checks.csv")
    wanted = {"tt", "ss_1v62_125c"} | {found[key].corner for key in CHECK_KEYS}
    print(f"published rows at {sorted(wanted)}")
    assert rows and all(set(row["corners"]) == wanted for row in rows)
    assert {bench["name"]: bench["deck"] for bench in config["bench"]}["published"] == "benches/published.sp"
