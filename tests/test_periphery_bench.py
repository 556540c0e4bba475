"""Periphery bench post script on made-up waveforms"""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from wiscell.measure.curves import MeasureError, Table

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8


def load_post():
    spec = importlib.util.spec_from_file_location("periphery_post", ROOT / "benches/periphery.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = load_post()


def ramp(times, start, stop, begin, end):
    """Piecewise-linear waveform: start until begin, stop from end."""
    values = []
    for t in times:
        if t <= begin:
            values.append(start)
        elif t >= end:
            values.append(stop)
        else:
            values.append(start + (stop - start) * (t - begin) / (end - begin))
    return values


TIMES = [k * 1e-11 for k in range(351)]     # 0 to 3.5 ns in 10 ps


def written_run(zero_fall_end, one_fall_end, zero_restore_end=2.3e-9, one_restore_end=2.3e-9):
    """Waveforms of both written columns; each low line falls linearly from WE at 0.175 ns."""
    run = {
        "v(we_zero)": ramp(TIMES, 0, VDD, 0.15e-9, 0.2e-9),
        "v(we_one)": ramp(TIMES, 0, VDD, 0.15e-9, 0.2e-9),
        "v(preb_zero)": ramp(TIMES, VDD, 0, 1.8e-9, 1.85e-9),
        "v(preb_one)": ramp(TIMES, VDD, 0, 1.8e-9, 1.85e-9),
    }
    for column, low, end, restore in (("zero", "bl", zero_fall_end, zero_restore_end),
                                      ("one", "blb", one_fall_end, one_restore_end)):
        fall = ramp(TIMES, VDD, 0, 0.175e-9, end)
        rise = ramp(TIMES, 0, VDD, 1.825e-9, restore)
        run[f"v({low}_{column})"] = [f if t < 1.8e-9 else r for t, f, r in zip(TIMES, fall, rise)]
    return run


# Waveform helpers

def test_crossing_finds_each_direction_after_a_time():
    wave = ramp(TIMES, 0, VDD, 1e-9, 2e-9)
    print("crossing of a 1 ns ramp")
    assert post.crossing(TIMES, wave, VDD / 2, rising=True) == pytest.approx(1.5e-9)
    with pytest.raises(MeasureError):
        post.crossing(TIMES, wave, VDD / 2, rising=False)
    with pytest.raises(MeasureError):
        post.crossing(TIMES, wave, VDD / 2, rising=True, after=1.6e-9)


def test_value_outside_the_run_fails():
    wave = ramp(TIMES, 0, VDD, 1e-9, 2e-9)
    assert post.value_at(TIMES, wave, 1.5e-9) == pytest.approx(VDD / 2)
    with pytest.raises(MeasureError):
        post.value_at(TIMES, wave, 3.6e-9)


# Sense threshold

def test_threshold_needs_exactly_one_crossing():
    blb = [k * 1e-3 for k in range(1801)]
    dout = [VDD if v < 0.7 else 0.0 for v in blb]
    print("threshold of a step at 0.7 V")
    assert post.sense_threshold(blb, dout, VDD) == pytest.approx(0.7, abs=1e-3)
    twice = [VDD if v < 0.7 or v > 1.2 else 0.0 for v in blb]
    with pytest.raises(MeasureError):
        post.sense_threshold(blb, twice, VDD)
    with pytest.raises(MeasureError):
        post.sense_threshold(blb, [VDD] * len(blb), VDD)


# Write driver

def test_low_line_just_short_of_the_level_fails():
    times = TIMES
    we = ramp(times, 0, VDD, 0.15e-9, 0.2e-9)
    reaches = ramp(times, VDD, 0.099, 0.175e-9, 0.6e-9)
    short = ramp(times, VDD, 0.101, 0.175e-9, 0.6e-9)
    level, fall = post.write_edge(times, we, reaches, VDD)
    print(f"line to 99 mV: {level * 1e3:.1f} mV, {fall * 1e12:.0f} ps")
    assert level == pytest.approx(0.099)
    with pytest.raises(MeasureError):
        post.write_edge(times, we, short, VDD)


@pytest.mark.parametrize("zero_end, one_end", [(0.5e-9, 0.7e-9), (0.7e-9, 0.5e-9)])
def test_driver_takes_the_slower_column_in_either_order(zero_end, one_end):
    run = written_run(zero_end, one_end)
    level, fall = post.driver_worst(TIMES, run, VDD)
    slower = max(zero_end, one_end)
    print(f"columns ending at {zero_end * 1e9} and {one_end * 1e9} ns: fall {fall * 1e12:.0f} ps")
    assert fall == pytest.approx((slower - 0.175e-9) * (1 - 0.1 / VDD), rel=1e-3)
    assert level == pytest.approx(VDD * (slower - 0.675e-9) / (slower - 0.175e-9), rel=1e-3)


# Precharge and equaliser

@pytest.mark.parametrize("zero_end, one_end", [(2.3e-9, 2.6e-9), (2.6e-9, 2.3e-9)])
def test_precharge_takes_the_slower_line_in_either_order(zero_end, one_end):
    run = written_run(0.5e-9, 0.5e-9, zero_end, one_end)
    restore = post.restore_worst(TIMES, run, VDD)
    slower = max(zero_end, one_end)
    print(f"restore {restore * 1e12:.0f} ps")
    assert restore == pytest.approx((slower - 1.825e-9) * (VDD - 0.1) / VDD, rel=1e-3)


def test_precharge_of_a_line_that_is_not_low_fails():
    preb = ramp(TIMES, VDD, 0, 1.8e-9, 1.85e-9)
    with pytest.raises(MeasureError):
        post.precharge_restore(TIMES, preb, [VDD] * len(TIMES), VDD)


def test_equaliser_window_that_never_closes_fails():
    eqb = ramp(TIMES, VDD, 0, 0.1e-9, 0.15e-9)
    bl, blb = [0.8] * len(TIMES), [0.85] * len(TIMES)
    with pytest.raises(MeasureError):
        post.equaliser_gap(TIMES, eqb, bl, blb, VDD)
    closing = [e if t < 1.1e-9 else v for t, e, v in zip(TIMES, eqb, ramp(TIMES, 0, VDD, 1.1e-9, 1.15e-9))]
    assert post.equaliser_gap(TIMES, closing, bl, blb, VDD) == pytest.approx(0.05)


# Cells

def cells_table(override=None, drop=None):
    """Every cell of the bench held steady; the written cells flip at 1 ns."""
    columns = {"time": TIMES}
    for column, high in (("zero", True), ("one", False), ("equal", True)):
        for row in range(16):
            name = f"x{column}{row}"
            if name == drop:
                continue
            q = [VDD if high else 0.0] * len(TIMES)
            if name in post.WRITTEN:
                q = ramp(TIMES, q[0], VDD - q[0], 1e-9, 1.1e-9)
            columns[f"v({name}.q)"] = q
            columns[f"v({name}.qb)"] = [VDD - v for v in q]
    columns.update(override or {})
    return Table(Path("cells.txt"), columns)


def test_cells_as_the_bench_expects_pass():
    post.check_cells(cells_table(), VDD)


def test_cell_starting_just_under_the_limit_fails():
    just_over = [0.9 * VDD + 1e-3] * len(TIMES)
    post.check_cells(cells_table({"v(xone5.qb)": just_over}), VDD)
    just_under = [0.9 * VDD - 1e-3] * len(TIMES)
    with pytest.raises(MeasureError, match="xone5"):
        post.check_cells(cells_table({"v(xone5.qb)": just_under}), VDD)


def test_write_that_does_not_flip_fails():
    with pytest.raises(MeasureError, match="did not flip"):
        post.check_cells(cells_table({"v(xzero0.q)": [VDD] * len(TIMES), "v(xzero0.qb)": [0.0] * len(TIMES)}), VDD)


def test_other_cell_that_flips_fails():
    q = ramp(TIMES, VDD, 0, 1e-9, 1.1e-9)
    with pytest.raises(MeasureError, match="changed its value"):
        post.check_cells(cells_table({"v(xequal3.q)": q, "v(xequal3.qb)": [VDD - v for v in q]}), VDD)


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="cells"):
        post.check_cells(cells_table(drop="xone15"), VDD)


# Whole script

def test_missing_or_garbled_data_fails(tmp_path):
    print("running the post script on an empty folder and on a garbled sweep")
    env = {"SIGNOFF_DIR": str(tmp_path), "PATH": os.environ["PATH"]}
    script = str(ROOT / "benches/periphery.py")
    empty = subprocess.run([sys.executable, "-S", script], env=env, capture_output=True, text=True)
    assert empty.returncode == 1 and " = " not in empty.stdout
    (tmp_path / "sense_dc.txt").write_text("v(sense_blb) v(sense_dout) v(vdd)\n0.0 1.8 1.8\n0.1 x 1.8\n")
    garbled = subprocess.run([sys.executable, "-S", script], env=env, capture_output=True, text=True)
    assert garbled.returncode == 1 and "not a number" in garbled.stderr
