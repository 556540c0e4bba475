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
    print("1 % of the reference, or 1 ps, 1 mV, 1 fs in ns, and nothing for a count")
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
    print(f"a gap of 7 mV against {trial} mV is {'within' if within else 'outside'} its 1 mV")
    (comparison,) = compare({"tt": {"gap_mv": 7.0}}, {"tt": {"gap_mv": trial}})
    assert comparison.within is within


@pytest.mark.parametrize("trial, within", [(156.29, True), (156.30, False)])
def test_just_inside_and_just_past_one_percent(trial, within):
    print(f"154.75 fJ against {trial} fJ is {'within' if within else 'outside'} its 1 %")
    (comparison,) = compare({"tt": {"read_fj": 154.75}}, {"tt": {"read_fj": trial}})
    assert comparison.within is within


def test_a_count_must_not_move():
    print("an error count that moves by one is outside, and one that stays is within")
    (comparison,) = compare({"tt": {"errors": 0.0}}, {"tt": {"errors": 1.0}})
    assert not comparison.within
    assert str(comparison).endswith("(0 against 1, allowed 0), OUTSIDE")
    (same,) = compare({"tt": {"errors": 0.0}}, {"tt": {"errors": 0.0}})
    assert same.within and same.nearest.ratio == 0


def test_largest_difference_in_both_orders():
    print("the largest difference is found with it at either corner")
    reference = runs({"ss": 0.9, "tt": 0.5})
    first = compare(reference, runs({"ss": 0.9, "tt": 0.503}))[0]
    second = compare(reference, runs({"ss": 0.906, "tt": 0.5}))[0]
    assert (first.largest.corner, second.largest.corner) == ("tt", "ss")
    assert (first.nearest.corner, second.nearest.corner) == ("tt", "ss")
    swapped = compare(runs({"ss": 0.5, "tt": 0.9}), runs({"ss": 0.503, "tt": 0.9}))[0]
    assert swapped.largest.corner == "ss"


@pytest.mark.parametrize("small, large", [("ss", "tt"), ("tt", "ss")])
def test_largest_difference_is_not_the_one_nearest_its_allowance(small, large):
    print(f"1.7 mV on a 400 mV split at {small} is nearest its 4 mV, 3.0 mV on 960 mV at {large} is the largest")
    reference = {small: {"split_mv": 400.0}, large: {"split_mv": 960.0}}
    trial = {small: {"split_mv": 401.7}, large: {"split_mv": 963.0}}
    (comparison,) = compare(reference, trial)
    assert (comparison.largest.corner, comparison.largest.gap) == (large, pytest.approx(3.0))
    assert (comparison.nearest.corner, comparison.nearest.gap) == (small, pytest.approx(1.7))
    assert comparison.within
    line = str(comparison)
    print(line)
    assert line.startswith(f"split_mv: largest difference +3 at {large} (960 against 963); "
                           f"nearest its allowance +1.7 at {small} (400 against 401.7, allowed 4, 42% of it), within")


def test_corners_and_figures_must_match():
    print("runs of other corners or other figures are refused")
    with pytest.raises(MeasureError, match="differ in corners: ss"):
        compare(runs({"tt": 0.5, "ss": 0.9}), runs({"tt": 0.5}))
    with pytest.raises(MeasureError, match="differ in figures: swing_mv"):
        compare({"tt": {"access_ns": 0.5}}, {"tt": {"access_ns": 0.5, "swing_mv": 700.0}})


def test_reads_what_signoff_sim_printed(tmp_path):
    print("the figures of each corner's line, and no other line")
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
    print(f"{line!r} fails with {message!r}")
    with pytest.raises(MeasureError, match=message):
        read_figures(printed(tmp_path, "read.txt", [line]), "read")


def test_missing_runs_fail(tmp_path):
    print("a missing file, a file with no run of the bench and a corner printed twice fail")
    with pytest.raises(MeasureError, match="no such file"):
        read_figures(tmp_path / "absent.txt", "read")
    with pytest.raises(MeasureError, match="no run of bench read"):
        read_figures(printed(tmp_path, "pullup.txt", ["pullup tt: errors=0"]), "read")
    twice = printed(tmp_path, "twice.txt", ["read tt: access_ns=0.5", "read tt: access_ns=0.6"])
    with pytest.raises(MeasureError, match="printed twice"):
        read_figures(twice, "read")


def test_command_exit_codes(tmp_path, capsys):
    print("python -m wiscell steps ends with 0 within, 1 outside and 2 on a missing file")
    reference = printed(tmp_path, "fine.txt", ["pullup tt max_step=2p: errors=0, eq_gap_mv=7.27"])
    near = printed(tmp_path, "near.txt", ["pullup tt max_step=25p: errors=0, eq_gap_mv=8.2"])
    far = printed(tmp_path, "far.txt", ["pullup tt max_step=25p: errors=0, eq_gap_mv=8.3"])
    assert main(["steps", "pullup", str(reference), str(near)]) == 0
    assert capsys.readouterr().out.rstrip().endswith("steps: PASS over 1 corner")
    assert main(["steps", "pullup", str(reference), str(far)]) == 1
    assert "OUTSIDE" in capsys.readouterr().out
    assert main(["steps", "pullup", str(reference), str(tmp_path / "absent.txt")]) == 2
