"""Figures of a bench at two time steps"""

import pytest

from wiscell.cli import main
from wiscell.measure.curves import MeasureError
from wiscell.measure.steps import allowed, compare, read_figures


def printed(tmp_path, name, lines):
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\nNot a sign-off. Extracted netlists\n")
    return path


def runs(values):
    """Runs of one figure, by corner."""
    return {corner: {"access_ns": value} for corner, value in values.items()}


def test_allowance_is_one_percent_or_the_unit_step():
    assert allowed("access_ns", 0.05) == pytest.approx(1e-3)
    assert allowed("access_ns", 0.9) == pytest.approx(9e-3)
    assert allowed("gap_mv", 7.0) == pytest.approx(1.0)
    assert allowed("rise_ps", 450.0) == pytest.approx(4.5)
    assert allowed("read_fj", 154.75) == pytest.approx(1.5475)
    assert allowed("errors", 0) == 0


@pytest.mark.parametrize("trial, within", [
    (7.99, True), (8.01, False),        # a gap of 7 mV may move by 1 mV
    (6.01, True), (5.99, False),
])
def test_just_inside_and_just_past_the_millivolt(trial, within):
    (difference,) = compare({"tt": {"gap_mv": 7.0}}, {"tt": {"gap_mv": trial}})
    assert difference.within is within


@pytest.mark.parametrize("trial, within", [(156.29, True), (156.30, False)])
def test_just_inside_and_just_past_one_percent(trial, within):
    (difference,) = compare({"tt": {"read_fj": 154.75}}, {"tt": {"read_fj": trial}})
    assert difference.within is within


def test_a_count_must_not_move():
    (difference,) = compare({"tt": {"errors": 0.0}}, {"tt": {"errors": 1.0}})
    assert not difference.within
    (same,) = compare({"tt": {"errors": 0.0}}, {"tt": {"errors": 0.0}})
    assert same.within and same.ratio == 0


def test_largest_difference_in_both_orders():
    reference = runs({"ss": 0.9, "tt": 0.5})
    first = compare(reference, runs({"ss": 0.9, "tt": 0.503}))[0]
    second = compare(reference, runs({"ss": 0.906, "tt": 0.5}))[0]
    assert (first.corner, second.corner) == ("tt", "ss")
    swapped = compare(runs({"ss": 0.5, "tt": 0.9}), runs({"ss": 0.503, "tt": 0.9}))[0]
    assert swapped.corner == "ss"


def test_corners_and_figures_must_match():
    with pytest.raises(MeasureError, match="differ in corners: ss"):
        compare(runs({"tt": 0.5, "ss": 0.9}), runs({"tt": 0.5}))
    with pytest.raises(MeasureError, match="differ in figures: swing_mv"):
        compare({"tt": {"access_ns": 0.5}}, {"tt": {"access_ns": 0.5, "swing_mv": 700.0}})


def test_reads_what_signoff_sim_printed(tmp_path):
    path = printed(tmp_path, "read.txt", [
        "read tt max_step=20p: coarse=0.73856, threshold_mv=738.52, access_ns=0.5657",
        "read ss_1v62_125c max_step=20p: coarse=0.69856, threshold_mv=698.6, access_ns=0.9039",
        "row read_access, met: 0.9039 ns (at most 1.5) at ss_1v62_125c",
    ])
    figures = read_figures(path, "read")
    assert figures["tt"] == {"coarse": 0.73856, "threshold_mv": 738.52, "access_ns": 0.5657}
    assert set(figures) == {"tt", "ss_1v62_125c"}


@pytest.mark.parametrize("line, message", [
    ("read tt: access_ns=0.5657, failed", "'failed' is not a figure"),
    ("read tt: access_ns=x", "'x' is not a number"),
    ("read tt: access_ns=nan", "not a finite number"),
])
def test_garbled_lines_fail(tmp_path, line, message):
    with pytest.raises(MeasureError, match=message):
        read_figures(printed(tmp_path, "read.txt", [line]), "read")


def test_missing_runs_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_figures(tmp_path / "absent.txt", "read")
    with pytest.raises(MeasureError, match="no run of bench read"):
        read_figures(printed(tmp_path, "pullup.txt", ["pullup tt: errors=0"]), "read")
    twice = printed(tmp_path, "twice.txt", ["read tt: access_ns=0.5", "read tt: access_ns=0.6"])
    with pytest.raises(MeasureError, match="printed twice"):
        read_figures(twice, "read")


def test_command_exit_codes(tmp_path, capsys):
    reference = printed(tmp_path, "fine.txt", ["pullup tt max_step=2p: errors=0, eq_gap_mv=7.27"])
    near = printed(tmp_path, "near.txt", ["pullup tt max_step=25p: errors=0, eq_gap_mv=8.2"])
    far = printed(tmp_path, "far.txt", ["pullup tt max_step=25p: errors=0, eq_gap_mv=8.3"])
    assert main(["steps", "pullup", str(reference), str(near)]) == 0
    assert capsys.readouterr().out.rstrip().endswith("steps: PASS over 1 corner")
    assert main(["steps", "pullup", str(reference), str(far)]) == 1
    assert "OUTSIDE" in capsys.readouterr().out
    assert main(["steps", "pullup", str(reference), str(tmp_path / "absent.txt")]) == 2
