"""Post scripts of the column's read, pull-up, energy and leakage benches, on made-up data files"""

import importlib.util
import re
from pathlib import Path

import pytest

from wiscell.measure.column import CHECKERBOARD

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
ROWS = 16
EDGE = 40e-12
TIMES = [k / 1e11 for k in range(2016)]     # 0 to 20.15 ns in 10 ps, as the decks run


def load(name: str):
    spec = importlib.util.spec_from_file_location(f"{name}_post", ROOT / f"benches/{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


read_post = load("read")
pullup_post = load("pullup")
energy_post = load("energy")
leakage_post = load("leakage")


# Waveforms

def pwl(points: list) -> list:
    """Piecewise-linear waveform through (time, value) points, flat outside them."""
    points = sorted(points, key=lambda p: p[0])
    values, k = [], 0
    for t in TIMES:
        while k < len(points) - 1 and points[k + 1][0] < t:
            k += 1
        if t <= points[0][0]:
            values.append(points[0][1])
        elif k == len(points) - 1:
            values.append(points[-1][1])
        else:
            (t0, v0), (t1, v1) = points[k], points[k + 1]
            values.append(v1 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
    return values


def pulses(spans: list, high: float = VDD, low: float = 0.0) -> list:
    """high between the 50 % points of each (start, stop) span, low elsewhere, 40 ps edges."""
    points = [(0.0, low)]
    for start, stop in spans:
        points += [(start - EDGE / 2, low), (start + EDGE / 2, high), (stop - EDGE / 2, high), (stop + EDGE / 2, low)]
    return pwl(points + [(TIMES[-1], low)])


def write(folder: Path, name: str, columns: dict) -> None:
    names = list(columns)
    lines = [" ".join(names)]
    for k in range(len(next(iter(columns.values())))):
        lines.append(" ".join(f"{columns[n][k]:.9e}" for n in names))
    (folder / name).write_text("\n".join(lines) + "\n")


def cells(folder: Path, name: str, start: list, end: list, extracted: bool = True) -> None:
    """Q and QB of every row at two times, as the decks write them."""
    columns = {"time": [0.0, TIMES[-1]]}
    for row, (a, b) in enumerate(zip(start, end)):
        q = f"v(xdut.xr{row}_q)" if extracted else f"v(xdut.xr{row}.q)"
        columns[q] = [a * VDD, b * VDD]
        columns[q.replace("q)", "qb)")] = [(1 - a) * VDD, (1 - b) * VDD]
    write(folder, name, columns)


def run_post(module, folder: Path, monkeypatch, capsys) -> tuple:
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = module.main()
    captured = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M))
    return code, {k: float(v) for k, v in figures.items()}, captured.err


# Read bench

THRESHOLD = 0.7


def sweep(folder: Path, name: str, inputs: list, threshold: float = THRESHOLD, twice: bool = False) -> None:
    def dout(v):
        level = VDD * min(1.0, max(0.0, 0.5 - (v - threshold) / 0.1))
        if twice and v > threshold + 0.4:
            level = VDD
        return level
    write(folder, name, {"v(v-sweep)": inputs, "v(sense_in)": inputs, "v(sense_out)": [dout(v) for v in inputs],
                         "v(vdd)": [VDD] * len(inputs)})


def read_run(folder: Path, name: str, stored: int, access=(0.6e-9, 0.6e-9), low=(0.0, 0.0),
             written_low=0.0, dout_level=VDD, dout_rises=True, start=None, end=None) -> None:
    """One transient of the read bench: write row 14, read row 15, write row 1, read row 0."""
    falling, held = ("v(blb)", "v(bl)") if stored == 1 else ("v(bl)", "v(blb)")
    lines = {
        held: pwl([(0, VDD), (0.55e-9, VDD), (0.65e-9, written_low), (2.75e-9, written_low), (3.0e-9, VDD),
                   (10.55e-9, VDD), (10.65e-9, written_low), (12.75e-9, written_low), (13.0e-9, VDD), (20.15e-9, VDD)]),
        falling: pwl([(0, VDD), (5.5e-9, VDD), (7.5e-9, low[0]), (7.7e-9, low[0]), (8.0e-9, VDD),
                      (15.5e-9, VDD), (17.5e-9, low[1]), (17.7e-9, low[1]), (18.0e-9, VDD), (20.15e-9, VDD)]),
    }
    if stored == 1 and dout_rises:
        dout = pulses([(5.5e-9 + access[0], 7.8e-9), (15.5e-9 + access[1], 17.8e-9)], high=dout_level)
    elif stored == 1:
        dout = [0.0] * len(TIMES)
    else:
        dout = pulses([(5.5e-9 + access[0], 7.8e-9), (15.5e-9 + access[1], 17.8e-9)], high=dout_level) \
            if dout_level > 0 else [0.0] * len(TIMES)
    write(folder, f"read_{name}.txt", {
        "time": TIMES, "v(vdd)": [VDD] * len(TIMES),
        "v(pre_b)": pulses([(0.2e-9 + 5e-9 * k, 2.7e-9 + 5e-9 * k) for k in range(4)]),
        "v(wl14)": pulses([(0.5e-9, 2.5e-9)]), "v(wl15)": pulses([(5.5e-9, 7.5e-9)]),
        "v(wl1)": pulses([(10.5e-9, 12.5e-9)]), "v(wl0)": pulses([(15.5e-9, 17.5e-9)]),
        "v(bl)": lines["v(bl)"], "v(blb)": lines["v(blb)"], "v(dout)": dout,
    })
    pattern = read_post.expected_cells(stored)
    cells(folder, f"cells_{name}.txt", start or pattern, end or pattern)


def read_folder(folder: Path, one: dict = None, zero: dict = None, threshold: float = THRESHOLD) -> Path:
    sweep(folder, "sense_coarse.txt", [k * 0.02 for k in range(91)], threshold)
    sweep(folder, "sense_fine.txt", [threshold - 0.02 + k * 0.0005 for k in range(81)], threshold)
    read_run(folder, "one", 1, **(one or {}))
    read_run(folder, "zero", 0, **(zero or {"dout_level": 0.0}))
    return folder


def test_read_figures_match_the_made_up_waves(tmp_path, monkeypatch, capsys):
    folder = read_folder(tmp_path, one={"access": (0.62e-9, 0.55e-9), "low": (0.10, 0.05)},
                         zero={"dout_level": 0.0, "low": (0.20, 0.0)})
    code, figures, _ = run_post(read_post, folder, monkeypatch, capsys)
    assert code == 0
    assert figures["threshold_mv"] == pytest.approx(700, abs=0.5)
    assert figures["access_ns"] == pytest.approx(0.62, abs=1e-3)
    # The least distance is the read of 0 whose BL fell to 0.2 V: 0.7 - 0.2
    assert figures["swing_margin_mv"] == pytest.approx(500, abs=0.5)


@pytest.mark.parametrize("access", [(0.5e-9, 0.8e-9), (0.8e-9, 0.5e-9)])
def test_read_access_takes_the_slower_row_in_both_orders(tmp_path, monkeypatch, capsys, access):
    code, figures, _ = run_post(read_post, read_folder(tmp_path, one={"access": access}), monkeypatch, capsys)
    assert code == 0 and figures["access_ns"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("low", [(0.3, 0.1), (0.1, 0.3)])
def test_read_swing_takes_the_least_distance_in_both_orders(tmp_path, monkeypatch, capsys, low):
    code, figures, _ = run_post(read_post, read_folder(tmp_path, one={"low": low}), monkeypatch, capsys)
    assert code == 0 and figures["swing_margin_mv"] == pytest.approx(400, abs=0.5)


def test_read_line_above_the_threshold_gives_a_negative_margin(tmp_path, monkeypatch, capsys):
    # BLB still 0.75 V when WL falls, 50 mV on the wrong side; DOUT rose all the same in this made-up run
    code, figures, _ = run_post(read_post, read_folder(tmp_path, one={"low": (0.75, 0.0)}), monkeypatch, capsys)
    assert code == 0 and figures["swing_margin_mv"] == pytest.approx(-50, abs=0.5)


def test_read_dout_that_never_rises_fails(tmp_path, monkeypatch, capsys):
    folder = read_folder(tmp_path, one={"dout_rises": False})
    code, figures, error = run_post(read_post, folder, monkeypatch, capsys)
    assert code == 1 and "access_ns" not in figures
    assert "returns 0" in error


def test_read_dout_rising_after_the_window_fails(tmp_path, monkeypatch, capsys):
    # Rises 10 ps after WL falls: the sample before WL falls reads 0
    code, _, error = run_post(read_post, read_folder(tmp_path, one={"access": (2.01e-9, 0.6e-9)}), monkeypatch, capsys)
    assert code == 1 and "returns 0" in error


@pytest.mark.parametrize("level, passes", [(0.9 * VDD + 0.001, True), (0.9 * VDD - 0.001, False)])
def test_read_dout_just_either_side_of_its_bound(tmp_path, monkeypatch, capsys, level, passes):
    code, _, error = run_post(read_post, read_folder(tmp_path, one={"dout_level": level}), monkeypatch, capsys)
    assert (code == 0) == passes
    if not passes:
        assert "between" in error


def test_read_of_zero_returning_one_fails(tmp_path, monkeypatch, capsys):
    code, _, error = run_post(read_post, read_folder(tmp_path, zero={"dout_level": VDD}), monkeypatch, capsys)
    assert code == 1 and "returns 1" in error


@pytest.mark.parametrize("level, passes", [(0.1 * VDD - 0.001, True), (0.1 * VDD + 0.001, False)])
def test_read_write_low_just_either_side_of_its_bound(tmp_path, monkeypatch, capsys, level, passes):
    code, _, error = run_post(read_post, read_folder(tmp_path, one={"written_low": level}), monkeypatch, capsys)
    assert (code == 0) == passes
    if not passes:
        assert "leaves v(bl)" in error


def test_read_cell_that_loses_its_value_fails(tmp_path, monkeypatch, capsys):
    end = read_post.expected_cells(1)
    end[7] = 1 - end[7]
    code, _, error = run_post(read_post, read_folder(tmp_path, one={"end": end}), monkeypatch, capsys)
    assert code == 1 and "rows [7] lost" in error


def test_read_cells_that_start_wrong_fail(tmp_path, monkeypatch, capsys):
    start = read_post.expected_cells(1)
    start[15] = 0
    code, _, error = run_post(read_post, read_folder(tmp_path, one={"start": start}), monkeypatch, capsys)
    assert code == 1 and "start as" in error


def test_read_threshold_crossing_twice_fails(tmp_path, monkeypatch, capsys):
    folder = read_folder(tmp_path)
    sweep(folder, "sense_coarse.txt", [k * 0.02 for k in range(91)], twice=True)
    code, _, error = run_post(read_post, folder, monkeypatch, capsys)
    assert code == 1 and "2 times" in error


@pytest.mark.parametrize("name", ["sense_coarse.txt", "sense_fine.txt", "read_one.txt", "cells_zero.txt"])
def test_read_missing_file_fails(tmp_path, monkeypatch, capsys, name):
    folder = read_folder(tmp_path)
    (folder / name).unlink()
    code, figures, error = run_post(read_post, folder, monkeypatch, capsys)
    assert code == 1 and not figures and "no such data file" in error


def test_read_truncated_or_garbled_file_fails(tmp_path, monkeypatch, capsys):
    folder = read_folder(tmp_path)
    text = (folder / "read_zero.txt").read_text().splitlines()
    (folder / "read_zero.txt").write_text("\n".join(text[:900] + [text[900][:30]]) + "\n")
    code, _, error = run_post(read_post, folder, monkeypatch, capsys)
    assert code == 1 and "fields where the header names" in error
    (folder / "read_zero.txt").write_text("\n".join(text[:900] + [text[900].replace("e", "x", 1)]) + "\n")
    code, _, error = run_post(read_post, folder, monkeypatch, capsys)
    assert code == 1 and "not a number" in error


# Pull-up bench

PULLUP_ORDER = (1, 0, 1, 0)


def pullup_lines(gaps: list, splits: list) -> tuple:
    """BL and BLB of four pull-up reads; each read starts from the last one's full swing."""
    bl, blb = [(0.0, 0.0)], [(0.0, VDD)]
    previous = 0
    for k, stored in enumerate(PULLUP_ORDER):
        base = 5e-9 * k
        sign = 1 if stored == 1 else -1
        old = 1 if previous == 1 else -1
        # Full swing of the last read, then the equaliser's residue (on the last read's side), then the split
        bl += [(base + 0.2e-9, VDD if previous else 0.0), (base + 1.2e-9, 0.9 + old * gaps[k] / 2),
               (base + 1.6e-9, 0.9 + sign * splits[k] / 2), (base + 3.3e-9, VDD if stored else 0.0)]
        blb += [(base + 0.2e-9, 0.0 if previous else VDD), (base + 1.2e-9, 0.9 - old * gaps[k] / 2),
                (base + 1.6e-9, 0.9 - sign * splits[k] / 2), (base + 3.3e-9, 0.0 if stored else VDD)]
        previous = stored
    return pwl(bl + [(TIMES[-1], bl[-1][1])]), pwl(blb + [(TIMES[-1], blb[-1][1])])


def pullup_folder(folder: Path, gaps=(0.05, 0.05, 0.05, 0.05), splits=(0.4, 0.4, 0.4, 0.4), douts=None,
                  end=None, reads=4) -> Path:
    bl, blb = pullup_lines(list(gaps), list(splits))
    douts = douts or [VDD if stored else 0.0 for stored in PULLUP_ORDER]
    dout = pwl([(0, 0)] + [p for k, level in enumerate(douts) for p in
                           ((5e-9 * k + 1.7e-9, 0.0), (5e-9 * k + 1.8e-9, level), (5e-9 * k + 3.4e-9, level),
                            (5e-9 * k + 3.5e-9, 0.0))] + [(TIMES[-1], 0)])
    write(folder, "pullup.txt", {
        "time": TIMES, "v(vdd)": [VDD] * len(TIMES),
        "v(eq_b)": [VDD - v for v in pulses([(0.2e-9 + 5e-9 * k, 1.2e-9 + 5e-9 * k) for k in range(reads)])],
        "v(dr_b)": [VDD - v for v in pulses([(1.6e-9 + 5e-9 * k, 3.4e-9 + 5e-9 * k) for k in range(reads)])],
        "v(wl15)": pulses([(1.3e-9, 3.3e-9), (11.3e-9, 13.3e-9)]),
        "v(wl0)": pulses([(6.3e-9, 8.3e-9), (16.3e-9, 18.3e-9)]),
        "v(bl)": bl, "v(blb)": blb, "v(dout)": dout,
    })
    cells(folder, "cells.txt", CHECKERBOARD, end or CHECKERBOARD, extracted=False)
    return folder


def test_pullup_figures_match_the_made_up_waves(tmp_path, monkeypatch, capsys):
    code, figures, _ = run_post(pullup_post, pullup_folder(tmp_path), monkeypatch, capsys)
    assert code == 0
    assert figures == pytest.approx({"errors": 0, "eq_gap_mv": 50.0, "split_mv": 400.0}, abs=0.01)


@pytest.mark.parametrize("gaps", [(0.02, 0.03, 0.12, 0.04), (0.12, 0.03, 0.02, 0.04)])
def test_pullup_gap_takes_the_widest_in_both_orders(tmp_path, monkeypatch, capsys, gaps):
    code, figures, _ = run_post(pullup_post, pullup_folder(tmp_path, gaps=gaps), monkeypatch, capsys)
    assert code == 0 and figures["eq_gap_mv"] == pytest.approx(120.0, abs=0.01)


@pytest.mark.parametrize("splits", [(0.5, 0.2, 0.6, 0.6), (0.6, 0.6, 0.5, 0.2)])
def test_pullup_split_takes_the_least_in_both_orders(tmp_path, monkeypatch, capsys, splits):
    code, figures, _ = run_post(pullup_post, pullup_folder(tmp_path, splits=splits), monkeypatch, capsys)
    assert code == 0 and figures["split_mv"] == pytest.approx(200.0, abs=0.01)


def test_pullup_wrong_and_mid_rail_reads_count_as_errors(tmp_path, monkeypatch, capsys):
    folder = pullup_folder(tmp_path, douts=[VDD, VDD, 0.5 * VDD, 0.0])
    code, figures, _ = run_post(pullup_post, folder, monkeypatch, capsys)
    assert code == 0 and figures["errors"] == 2


def test_pullup_lost_bit_counts_as_an_error(tmp_path, monkeypatch, capsys):
    end = list(CHECKERBOARD)
    end[0] = 1
    code, figures, _ = run_post(pullup_post, pullup_folder(tmp_path, end=end), monkeypatch, capsys)
    assert code == 0 and figures["errors"] == 1


def test_pullup_run_with_a_missing_window_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(pullup_post, pullup_folder(tmp_path, reads=3), monkeypatch, capsys)
    assert code == 1 and not figures and "not 4" in error


def test_pullup_missing_or_garbled_file_fails(tmp_path, monkeypatch, capsys):
    folder = pullup_folder(tmp_path)
    (folder / "cells.txt").unlink()
    code, figures, error = run_post(pullup_post, folder, monkeypatch, capsys)
    assert code == 1 and not figures and "no such data file" in error
    folder = pullup_folder(tmp_path)
    (folder / "pullup.txt").write_text("time v(vdd)\n0 1.8\n")
    code, figures, error = run_post(pullup_post, folder, monkeypatch, capsys)
    assert code == 1 and not figures and "at least 2 needed" in error


# Energy bench

LOAD = 10e-15       # F on every control line


def control(spans: list, high_between: bool = True) -> tuple:
    """A control line and its source current: LOAD charged on each rising edge, given back on each falling one."""
    volts = pulses(spans)
    if not high_between:
        volts = [VDD - v for v in volts]
    current = LOAD * VDD / EDGE
    amps = []
    for k, t in enumerate(TIMES):
        rising = k + 1 < len(TIMES) and volts[k + 1] > volts[k] or k > 0 and volts[k] > volts[k - 1]
        falling = k + 1 < len(TIMES) and volts[k + 1] < volts[k] or k > 0 and volts[k] < volts[k - 1]
        amps.append(-current if rising else current if falling else 0.0)
    return volts, amps


def energy_run(folder: Path, mode: str, supply_amps: tuple, douts=None) -> None:
    """One transient of the energy bench: i(vdd) steady in each half, controls as the deck drives them."""
    cycles = [(0.2e-9 + 5e-9 * k) for k in range(4)]
    if mode == "precharge":
        lines = {
            "pre_b": control([(t, t + 2.5e-9) for t in cycles]),
            "eq_b": ([VDD] * len(TIMES), [0.0] * len(TIMES)),
            "dr_b": control([(cycles[1] + 0.8e-9, cycles[1] + 2.4e-9), (cycles[3] + 0.8e-9, cycles[3] + 2.4e-9)],
                            high_between=False),
            "wl15": control([(cycles[1] + 0.3e-9, cycles[1] + 2.3e-9)]),
            "wl0": control([(cycles[3] + 0.3e-9, cycles[3] + 2.3e-9)]),
        }
        reads = [(1, 1), (3, 0)]
    else:
        lines = {
            "pre_b": ([VDD] * len(TIMES), [0.0] * len(TIMES)),
            "eq_b": control([(t, t + 1e-9) for t in cycles], high_between=False),
            "dr_b": control([(t + 1.4e-9, t + 3.2e-9) for t in cycles], high_between=False),
            "wl15": control([(cycles[0] + 1.1e-9, cycles[0] + 3.1e-9), (cycles[2] + 1.1e-9, cycles[2] + 3.1e-9)]),
            "wl0": control([(cycles[1] + 1.1e-9, cycles[1] + 3.1e-9), (cycles[3] + 1.1e-9, cycles[3] + 3.1e-9)]),
        }
        reads = [(k, 1 - k % 2) for k in range(4)]
    for name in ("we", "din", "wl14", "wl1"):
        lines[name] = ([0.0] * len(TIMES), [0.0] * len(TIMES))
    douts = douts or {k: VDD * stored for k, stored in reads}
    dout = pwl([(0, 0)] + [p for k, level in douts.items() for p in
                           ((cycles[k] + 1.0e-9, 0.0), (cycles[k] + 1.1e-9, level), (cycles[k] + 3.6e-9, level),
                            (cycles[k] + 3.7e-9, 0.0))] + [(TIMES[-1], 0)])
    # The supply delivers supply_amps[0] before 15.1 ns and supply_amps[1] after
    columns = {"time": TIMES, "v(vdd)": [VDD] * len(TIMES),
               "i(vdd)": [-(supply_amps[0] if t < 15.1e-9 else supply_amps[1]) for t in TIMES]}
    for name, (volts, amps) in lines.items():
        columns[f"v({name})"] = volts
        columns[f"i(v{name.replace('_', '')})"] = amps
    columns.update({"v(bl)": [VDD] * len(TIMES), "v(blb)": [VDD] * len(TIMES), "v(dout)": dout})
    write(folder, f"{mode}.txt", columns)
    cells(folder, f"{mode}_cells.txt", CHECKERBOARD, CHECKERBOARD)


def energy_folder(folder: Path, precharge=(10e-6, 10e-6), pullup=(10e-6, 10e-6), douts=None) -> Path:
    energy_run(folder, "precharge", precharge, douts)
    energy_run(folder, "pullup", pullup)
    return folder


# Hand calculation: 10 uA from 1.8 V over one 5 ns cycle is 90 fJ; each window holds three rising
# control edges (PRE_B, WL, DR_B; or EQ_B, WL, DR_B) of 10 fF at 1.8 V, 32.4 fJ each.
HAND = (10e-6 * VDD * 5e-9 + 3 * LOAD * VDD * VDD) * 1e15


def test_energy_matches_the_hand_calculation(tmp_path, monkeypatch, capsys):
    code, figures, _ = run_post(energy_post, energy_folder(tmp_path), monkeypatch, capsys)
    assert code == 0
    assert figures["read_fj"] == pytest.approx(HAND, rel=0.01)
    assert figures["pullup_fj"] == pytest.approx(HAND, rel=0.01)
    assert figures["pullup_ratio"] == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("amps", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_energy_takes_the_larger_read_in_both_orders(tmp_path, monkeypatch, capsys, amps):
    code, figures, _ = run_post(energy_post, energy_folder(tmp_path, precharge=amps, pullup=amps),
                                monkeypatch, capsys)
    larger = HAND + 10e-6 * VDD * 5e-9 * 1e15
    assert code == 0
    assert figures["read_fj"] == pytest.approx(larger, rel=0.01)
    assert figures["pullup_fj"] == pytest.approx(larger, rel=0.01)


def test_energy_wrong_read_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(energy_post, energy_folder(tmp_path, douts={1: VDD, 3: VDD}), monkeypatch, capsys)
    assert code == 1 and not figures and "returns 1" in error


def test_energy_missing_pullup_read_fails(tmp_path, monkeypatch, capsys):
    # Row 15's first pull-up read (cycle 0) is left out; its energy is not counted, but the run must still fail
    folder = energy_folder(tmp_path)
    text = (folder / "pullup.txt").read_text().splitlines()
    names = text[0].split()
    column = names.index("v(wl15)")
    rows = []
    for line in text[1:]:
        fields = line.split()
        if float(fields[0]) < 5e-9:
            fields[column] = f"{0.0:.9e}"
        rows.append(" ".join(fields))
    (folder / "pullup.txt").write_text("\n".join([text[0]] + rows) + "\n")
    code, figures, error = run_post(energy_post, folder, monkeypatch, capsys)
    assert code == 1 and not figures and "wl15 falls 1 times, not 2" in error


def test_energy_lost_cell_fails(tmp_path, monkeypatch, capsys):
    folder = energy_folder(tmp_path)
    end = list(CHECKERBOARD)
    end[3] = 0
    cells(folder, "pullup_cells.txt", CHECKERBOARD, end)
    code, figures, error = run_post(energy_post, folder, monkeypatch, capsys)
    assert code == 1 and not figures and "rows [3] lost" in error


def test_energy_missing_current_fails(tmp_path, monkeypatch, capsys):
    folder = energy_folder(tmp_path)
    text = (folder / "pullup.txt").read_text().replace("i(vdrb)", "i(vxxx)", 1)
    (folder / "pullup.txt").write_text(text)
    code, figures, error = run_post(energy_post, folder, monkeypatch, capsys)
    assert code == 1 and not figures and "no column 'i(vdrb)'" in error


# Leakage bench

def leakage_folder(folder: Path, currents: dict = None, pattern_of: dict = None) -> Path:
    for stem, pattern in leakage_post.POINTS.items():
        current = (currents or {}).get(stem, 1e-9)
        cells_pattern = (pattern_of or {}).get(stem, pattern)
        columns = {"v(vdd)": [VDD], "i(vdd)": [-current]}
        for row, bit in enumerate(cells_pattern):
            columns[f"v(xdut.xr{row}_q)"] = [bit * VDD]
            columns[f"v(xdut.xr{row}_qb)"] = [(1 - bit) * VDD]
        write(folder, f"{stem}.txt", columns)
    return folder


@pytest.mark.parametrize("currents", [{"ones_din0": 2e-9, "checkerboard_din1": 3e-9},
                                      {"ones_din0": 3e-9, "checkerboard_din1": 2e-9}])
def test_leakage_takes_the_largest_in_both_orders(tmp_path, monkeypatch, capsys, currents):
    code, figures, _ = run_post(leakage_post, leakage_folder(tmp_path, currents), monkeypatch, capsys)
    assert code == 0 and figures["standby_na"] == pytest.approx(3.0)


def test_leakage_cell_off_its_pattern_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(leakage_post, leakage_folder(tmp_path, pattern_of={"zeros_din1": [1] * ROWS}),
                                    monkeypatch, capsys)
    assert code == 1 and not figures and "settle as" in error


def test_leakage_current_into_the_supply_fails(tmp_path, monkeypatch, capsys):
    code, figures, error = run_post(leakage_post, leakage_folder(tmp_path, {"ones_din1": -1e-12}), monkeypatch, capsys)
    assert code == 1 and not figures and "not a positive current" in error


def test_leakage_missing_point_fails(tmp_path, monkeypatch, capsys):
    folder = leakage_folder(tmp_path)
    (folder / "checkerboard_din0.txt").unlink()
    code, figures, error = run_post(leakage_post, folder, monkeypatch, capsys)
    assert code == 1 and not figures and "no such data file" in error


# The decks share their timing

def deck_params(name: str) -> dict:
    text = (ROOT / f"benches/{name}.sp").read_text()
    return dict(re.findall(r"^\.param (\w+)=(\S+)$", text, re.M))


def test_the_three_column_decks_state_the_same_timing():
    read, pullup, energy = deck_params("read"), deck_params("pullup"), deck_params("energy")
    for name, value in read.items():
        if name not in ("stored", "sense_step", "dout_load"):
            assert energy.get(name) == value, name
    for name, value in pullup.items():
        assert energy.get(name) == value, name
    assert read["cycle"] == pullup["cycle"] == "5n"
    # The read bench's load is a parameter so that make timing can sweep it; the energy bench keeps 5 fF
    assert read["dout_load"] == "5f"
