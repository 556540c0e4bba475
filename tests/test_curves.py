"""SNM, N-curve, write trip and retention measures"""

import math

import pytest

from wiscell.measure.curves import (
    MeasureError, Table, largest_square, loop_snm, ncurve_metrics, noise_margin, read_table,
    retention_voltage, start_check, write_trip, zero_crossings,
)


# Piecewise-linear inverters, VDD = 1 V, each drawn 0.1 V past the rails

def falling(low: float, high: float):
    """An inverter at 1 below low, 0 above high, straight between."""
    def curve(x: float) -> float:
        if x <= low:
            return 1.0
        if x >= high:
            return 0.0
        return (high - x) / (high - low)
    return curve


def grid(step: float = 0.001) -> list:
    count = round(1.2 / step)
    return [-0.1 + i * step for i in range(count + 1)]


def butterfly(first, second) -> tuple:
    """(Q, QB) points of the copy with Q forced (QB = first(Q)) and of the copy with QB forced (Q = second(QB))."""
    forced_q = [(x, first(x)) for x in grid()]
    forced_qb = [(second(y), y) for y in grid()]
    return forced_q, forced_qb


def table(columns: dict, name: str = "case.txt") -> Table:
    return Table(name, columns)


def loop_table(first, second, noise: float) -> Table:
    """A noise-source loop run: QB(B) = first(x) + noise, residual second(QB(B)) - noise - x."""
    step = 0.0001
    xs = [x - abs(noise) for x in grid(step)] + [1.1 + i * step for i in range(1, round(abs(noise) / step) + 1)]
    residual = [second(first(x) + noise) - noise - x for x in xs]
    return table({"v(xa.q)": xs, "residual": residual, "noise": [noise] * len(xs)})


# Hand calculation of the largest square.
#
# first falls from 1 at Q = 0.3 to 0 at Q = 0.5, second from 1 at QB = 0.4 to
# 0 at QB = 0.6. In the upper-left lobe the square's lower-left corner lies on
# second and its upper-right corner on first. With the corner at (x0, y0) on
# second's slope, y0 = 0.4 + (1 - x0) / 5, and the opposite corner on first's
# slope, y0 + s = 1 - 5 (x0 + s - 0.3), so s = (1.9 - 4.8 x0) / 6, largest at
# x0 = 0: s = 19/60 = 316.7 mV. In the lower-right lobe the corner on first
# at (x1, 0) with x1 >= 0.5 and the opposite corner on second's slope,
# x1 + s = 3 - 5 s, give s = (3 - x1) / 6, largest at x1 = 0.5: s = 5/12 =
# 416.7 mV. The SNM is the smaller, 316.7 mV.

UPPER_LEFT = 19 / 60
LOWER_RIGHT = 5 / 12


def test_largest_square_matches_the_hand_calculation():
    result = largest_square(*butterfly(falling(0.3, 0.5), falling(0.4, 0.6)))
    assert result.crossings == 3
    assert result.lobes[0] == pytest.approx(UPPER_LEFT, abs=0.5e-3) or result.lobes[1] == pytest.approx(UPPER_LEFT, abs=0.5e-3)
    assert sorted(result.lobes) == pytest.approx([UPPER_LEFT, LOWER_RIGHT], abs=0.5e-3)
    assert result.snm == pytest.approx(UPPER_LEFT, abs=0.5e-3)


def test_the_smaller_lobe_is_taken_in_both_orders():
    forward = largest_square(*butterfly(falling(0.3, 0.5), falling(0.4, 0.6)))
    mirrored = largest_square(*butterfly(falling(0.4, 0.6), falling(0.3, 0.5)))
    assert forward.lobes == pytest.approx(tuple(reversed(mirrored.lobes)), abs=1e-9)
    assert forward.lobes[0] != pytest.approx(forward.lobes[1], abs=0.05)
    assert forward.snm == pytest.approx(UPPER_LEFT, abs=0.5e-3)
    assert mirrored.snm == pytest.approx(UPPER_LEFT, abs=0.5e-3)


def test_symmetric_steps_give_half_the_supply():
    result = largest_square(*butterfly(falling(0.5, 0.5001), falling(0.5, 0.5001)))
    assert result.snm == pytest.approx(0.5, abs=1e-3)


def test_a_cell_with_one_stable_state_has_no_margin():
    # The second inverter never falls below 0.8, so the curves meet once
    def stuck(y: float) -> float:
        return 0.8 + 0.2 * falling(0.4, 0.6)(y)
    result = largest_square(*butterfly(falling(0.3, 0.5), stuck))
    assert result.crossings == 1
    assert result.snm == 0.0


def test_curves_that_share_no_diagonal_fail():
    forced_q = [(x, 5.0 + falling(0.3, 0.5)(x)) for x in grid()]
    forced_qb = [(falling(0.4, 0.6)(y), y) for y in grid()]
    with pytest.raises(MeasureError, match="share no diagonal|meet 0 times"):
        largest_square(forced_q, forced_qb)


def test_curves_that_meet_twice_fail():
    # Cut short before the lower-right stable point
    forced_q, forced_qb = butterfly(falling(0.3, 0.5), falling(0.4, 0.6))
    forced_q = [point for point in forced_q if point[0] < 0.8]
    with pytest.raises(MeasureError, match="meet 2 times"):
        largest_square(forced_q, forced_qb)


def test_a_rising_transfer_curve_fails():
    forced_q, forced_qb = butterfly(falling(0.3, 0.5), falling(0.4, 0.6))
    forced_q[600] = (forced_q[600][0], forced_q[600][1] + 0.5)
    with pytest.raises(MeasureError, match="does not fall steadily"):
        largest_square(forced_q, forced_qb)


def test_five_crossings_take_the_outer_lobes():
    # A gain of 0.5 between 0.4 and 0.6 makes the middle point stable, so the
    # curves meet five times and each stored state is bounded by an outer lobe
    def first(x: float) -> float:
        if x <= 0.3:
            return 1.0
        if x <= 0.4:
            return 1.0 - 4.5 * (x - 0.3)
        if x <= 0.6:
            return 0.55 - 0.5 * (x - 0.4)
        if x <= 0.7:
            return 0.45 - 4.5 * (x - 0.6)
        return 0.0
    result = largest_square(*butterfly(first, first))
    assert result.crossings == 5
    assert result.snm == pytest.approx(min(result.lobes[0], result.lobes[-1]))
    assert result.snm > 5 * max(result.lobes[1:-1])


# Method 2: the noise-source loop on the curves of the hand calculation

def test_noise_margin_matches_the_hand_calculation():
    first, second = falling(0.3, 0.5), falling(0.4, 0.6)
    # Negative noise shrinks the upper-left lobe, positive the lower-right
    below = noise_margin(loop_table(first, second, -0.3162), loop_table(first, second, -0.3170))
    assert below == pytest.approx(0.3162, abs=1e-9)
    assert abs(below - UPPER_LEFT) < 1e-3
    above = noise_margin(loop_table(first, second, 0.4162), loop_table(first, second, 0.4170))
    assert abs(above - LOWER_RIGHT) < 1e-3


def test_loop_bracket_on_the_wrong_side_fails():
    first, second = falling(0.3, 0.5), falling(0.4, 0.6)
    with pytest.raises(MeasureError, match="below the margin"):
        noise_margin(loop_table(first, second, -0.3180), loop_table(first, second, -0.3185))
    with pytest.raises(MeasureError, match="above the margin"):
        noise_margin(loop_table(first, second, -0.3100), loop_table(first, second, -0.3105))


def test_loop_bracket_just_past_the_resolution_fails():
    first, second = falling(0.3, 0.5), falling(0.4, 0.6)
    assert noise_margin(loop_table(first, second, -0.3160), loop_table(first, second, -0.3170)) == pytest.approx(0.316)
    with pytest.raises(MeasureError, match="narrower"):
        noise_margin(loop_table(first, second, -0.3159), loop_table(first, second, -0.3170))


def test_loop_with_changing_noise_fails():
    first, second = falling(0.3, 0.5), falling(0.4, 0.6)
    run = loop_table(first, second, -0.3162)
    run.columns["noise"][5] = -0.3
    with pytest.raises(MeasureError, match="changes within one run"):
        noise_margin(run, loop_table(first, second, -0.3170))


def test_loop_snm_takes_the_smaller_lobe_in_both_orders():
    assert loop_snm(0.3162, 0.4162) == pytest.approx(0.3162)
    assert loop_snm(0.4162, 0.3162) == pytest.approx(0.3162)
    with pytest.raises(MeasureError):
        loop_snm()


# Start of every bench

def test_start_check_just_past_the_limit():
    start_check(1.62 + 1e-6, 0.0, 1.8)
    with pytest.raises(MeasureError, match="0.9 VDD"):
        start_check(1.62 - 1e-6, 0.0, 1.8)
    start_check(0.0, 1.62 + 1e-6, 1.8)
    with pytest.raises(MeasureError, match="0.9 VDD"):
        start_check(0.8, 0.8, 1.8)
    with pytest.raises(MeasureError, match="not positive"):
        start_check(0.0, 1.8, 0.0)


# N-curve

def cubic(a: float, b: float, c: float, gain: float = 1e-3):
    return lambda q: gain * (q - a) * (q - b) * (q - c)


def cubic_peaks(a: float, b: float, c: float, gain: float = 1e-3) -> tuple:
    """Stationary points of the cubic, from its derivative's roots."""
    s1, s2 = a + b + c, a * b + b * c + c * a
    root = math.sqrt(s1 * s1 - 3 * s2)
    return cubic(a, b, c, gain)((s1 - root) / 3), cubic(a, b, c, gain)((s1 + root) / 3)


def test_ncurve_metrics_of_a_cubic():
    qs = [i * 0.0005 for i in range(3801)]
    curve = cubic(0.1, 0.7, 1.8)
    metrics = ncurve_metrics(qs, [curve(q) for q in qs])
    peak_in, peak_out = cubic_peaks(0.1, 0.7, 1.8)
    assert metrics.svnm == pytest.approx(0.6, abs=1e-6)
    assert metrics.wtv == pytest.approx(1.1, abs=1e-6)
    assert metrics.sinm == pytest.approx(peak_in, rel=1e-4)
    assert metrics.wti == pytest.approx(-peak_out, rel=1e-4)


def test_ncurve_of_reversed_sense_fails():
    qs = [i * 0.001 for i in range(1901)]
    curve = cubic(0.1, 0.7, 1.8)
    with pytest.raises(MeasureError, match="wrong way"):
        ncurve_metrics(qs, [-curve(q) for q in qs])


def test_ncurve_that_never_crosses_fails():
    qs = [i * 0.001 for i in range(1901)]
    with pytest.raises(MeasureError, match="crosses zero 0 times"):
        ncurve_metrics(qs, [1e-6 + q * 1e-6 for q in qs])


def test_ncurve_with_one_crossing_fails():
    qs = [i * 0.001 for i in range(1901)]
    with pytest.raises(MeasureError, match="crosses zero 1 times"):
        ncurve_metrics(qs, [(q - 0.5) * 1e-4 for q in qs])


def test_ncurve_with_five_crossings_ends_at_its_own_trip_points():
    qs = [i * 0.0005 for i in range(3801)]
    zeros = (0.1, 0.6, 0.9, 1.2, 1.8)
    currents = [1e-3 * math.prod(q - z for z in zeros) for q in qs]
    metrics = ncurve_metrics(qs, currents)
    assert metrics.svnm == pytest.approx(0.5, abs=1e-6)
    assert metrics.wtv == pytest.approx(0.6, abs=1e-6)


# Write trip

def test_write_trip_crosses_once():
    bitline = [1.8 - i * 0.001 for i in range(1801)]
    q = [1.8 if v > 0.4 else 0.05 for v in bitline]
    qb = [0.0 if v > 0.4 else 1.8 for v in bitline]
    assert write_trip(bitline, q, qb) == pytest.approx(0.4, abs=1e-3)


def test_write_trip_crossing_twice_fails():
    bitline = [1.8 - i * 0.001 for i in range(1801)]
    q = [1.8 if (v > 0.4 or v < 0.2) else 0.05 for v in bitline]
    qb = [0.0 if (v > 0.4 or v < 0.2) else 1.8 for v in bitline]
    with pytest.raises(MeasureError, match="cross 2 times"):
        write_trip(bitline, q, qb)


def test_write_that_never_flips_fails():
    bitline = [1.8 - i * 0.001 for i in range(1801)]
    with pytest.raises(MeasureError, match="cross 0 times"):
        write_trip(bitline, [1.8] * len(bitline), [0.0] * len(bitline))


def test_write_of_a_cell_that_starts_at_zero_fails():
    bitline = [1.8 - i * 0.001 for i in range(1801)]
    with pytest.raises(MeasureError, match="does not hold 1"):
        write_trip(bitline, [0.0] * len(bitline), [1.8] * len(bitline))


# Retention

def hold_loop(supply: float, crossings: int) -> Table:
    xs = [-0.05 + i * 0.001 for i in range(round((supply + 0.1) / 0.001) + 1)]
    if crossings == 3:
        residual = [-(x - 0.02) * (x - supply / 2) * (x - supply + 0.02) for x in xs]
    else:
        residual = [supply / 2 - x for x in xs]
    return table({"v(xa.q)": xs, "residual": residual, "v(vdd)": [supply] * len(xs)})


def test_retention_voltage_is_the_upper_end_of_the_bracket():
    assert retention_voltage(hold_loop(0.1830, 1), hold_loop(0.1838, 3)) == pytest.approx(0.1838)


def test_retention_bracket_just_past_the_resolution_fails():
    with pytest.raises(MeasureError, match="narrower"):
        retention_voltage(hold_loop(0.1827, 1), hold_loop(0.1838, 3))


def test_retention_bracket_on_the_wrong_side_fails():
    with pytest.raises(MeasureError, match="below the retention voltage"):
        retention_voltage(hold_loop(0.1830, 3), hold_loop(0.1838, 3))
    with pytest.raises(MeasureError, match="above the retention voltage"):
        retention_voltage(hold_loop(0.1830, 1), hold_loop(0.1838, 1))


# Data files

HEADER = " v-sweep           v(xa.q)           residual          noise\n"


def test_read_table_reads_named_columns(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(HEADER + " -5.0e-02 -5.0e-02 2.0e-01 1.0e-01\n -4.9e-02 -4.9e-02 1.9e-01 1.0e-01\n")
    data = read_table(path)
    assert len(data) == 2
    assert data["residual"] == [0.2, 0.19]


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    (" -5.0e-02 -5.0e-02 2.0e-01 1.0e-01\n", "is data, not vector names"),
    (HEADER + " -5.0e-02 -5.0e-02 2.0e-01\n -4.9e-02 -4.9e-02 1.9e-01 1.0e-01\n", "3 fields"),
    (HEADER + " -5.0e-02 -5.0e-02 2.0e-01 x\n -4.9e-02 -4.9e-02 1.9e-01 1.0e-01\n", "not a number"),
    (HEADER + " -5.0e-02 -5.0e-02 nan 1.0e-01\n -4.9e-02 -4.9e-02 1.9e-01 1.0e-01\n", "not a finite number"),
    (HEADER + " -5.0e-02 -5.0e-02 2.0e-01 1.0e-01\n", "1 rows of data"),
    (" a a\n 1 2\n 3 4\n", "stands twice"),
])
def test_read_table_refuses_garbled_data(tmp_path, text, message):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_table(path)


def test_read_table_of_a_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such data file"):
        read_table(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(HEADER + " -5.0e-02 -5.0e-02 2.0e-01 1.0e-01\n -4.9e-02 -4.9e-02 1.9e-01 1.0e-01\n")
    with pytest.raises(MeasureError, match="no column 'v\\(xb.q\\)'"):
        read_table(path)["v(xb.q)"]


def test_zero_crossings_skip_exact_zeros():
    assert zero_crossings([0, 1, 2, 3], [1.0, 0.0, 0.0, -1.0]) == [1.5]
    assert zero_crossings([0, 1, 2], [1.0, 0.0, 1.0]) == []
    with pytest.raises(MeasureError):
        zero_crossings([0, 1], [1.0])
