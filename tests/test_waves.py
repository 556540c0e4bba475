"""Transient waveform measures and the column's read figures, on made-up waveforms"""

import pytest

from wiscell.measure.column import (
    DOUT_HIGH, DOUT_LOW, Swing, access_time, cell_states, read_bit, sampled_bit, sense_threshold, slice_node,
    storage_nodes, swing, worst,
)
from wiscell.measure.curves import MeasureError, Table
from wiscell.measure.waves import (
    crossing, crossings, integral, rising_charge, supply, supply_energy, value_at, window,
)

VDD = 1.8
TIMES = [k / 1e11 for k in range(401)]     # 0 to 4 ns in 10 ps


def pwl(points: list, times: list = TIMES) -> list:
    """Piecewise-linear waveform through (time, value) points, flat outside them."""
    values = []
    for t in times:
        if t <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                values.append(v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def pulse(start: float, stop: float, edge: float = 40e-12) -> list:
    """0 V, rising to VDD with its 50 % point at start, falling with its 50 % point at stop."""
    return pwl([(0, 0), (start - edge / 2, 0), (start + edge / 2, VDD), (stop - edge / 2, VDD),
                (stop + edge / 2, 0), (TIMES[-1], 0)])


# Crossings and values

def test_crossings_of_a_pulse_in_both_directions():
    wave = pulse(1e-9, 2e-9)
    assert crossing(TIMES, wave, VDD / 2, rising=True) == pytest.approx(1e-9)
    assert crossing(TIMES, wave, VDD / 2, rising=False) == pytest.approx(2e-9)
    assert crossings(TIMES, wave + [], VDD / 2, rising=True) == pytest.approx([1e-9])


def test_crossings_finds_every_edge():
    wave = [a + b for a, b in zip(pulse(0.5e-9, 1e-9), pulse(2e-9, 3e-9))]
    assert crossings(TIMES, wave, VDD / 2, rising=True) == pytest.approx([0.5e-9, 2e-9])
    assert crossings(TIMES, wave, VDD / 2, rising=False) == pytest.approx([1e-9, 3e-9])
    assert crossings(TIMES, [0.0] * len(TIMES), VDD / 2, rising=True) == []


def test_a_level_never_reached_fails():
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing(TIMES, pulse(1e-9, 2e-9), VDD + 0.1, rising=True)


def test_value_outside_the_run_fails():
    with pytest.raises(MeasureError, match="outside the run"):
        value_at(TIMES, pulse(1e-9, 2e-9), 4.01e-9)


@pytest.mark.parametrize("times, values", [([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0]), ([0.0, 1e-9], [1.0])])
def test_every_crossing_of_a_garbled_waveform_fails(times, values):
    with pytest.raises(MeasureError):
        crossings(times, values, 0.5, rising=True)


@pytest.mark.parametrize("times, values, message", [
    ([0.0], [1.0], "at least two points"),
    ([0.0, 1e-9], [1.0], "matching times"),
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 2.0], "go backwards"),
])
def test_garbled_waveforms_fail(times, values, message):
    with pytest.raises(MeasureError, match=message):
        crossing(times, values, 0.5, rising=True)


def test_a_moving_or_missing_supply_fails():
    assert supply(Table("run", {"v(vdd)": [VDD, VDD]})) == VDD
    with pytest.raises(MeasureError, match="moves"):
        supply(Table("run", {"v(vdd)": [VDD, VDD + 1e-3]}))
    with pytest.raises(MeasureError, match="not positive"):
        supply(Table("run", {"v(vdd)": [0.0, 0.0]}))
    with pytest.raises(MeasureError, match="no column"):
        supply(Table("run", {"v(vcc)": [VDD, VDD]}))


# Integrals and charges

def test_integral_of_a_ramp_matches_the_hand_calculation():
    # A ramp from 0 to 1 over 4 ns holds 2 ns of area; half a window by interpolated ends
    ramp = [t / 4e-9 for t in TIMES]
    assert integral(TIMES, ramp, 0, 4e-9) == pytest.approx(2e-9)
    assert integral(TIMES, ramp, 1.005e-9, 3.005e-9) == pytest.approx((3.005 ** 2 - 1.005 ** 2) / 8 * 1e-9)


def test_windows_outside_the_run_or_empty_fail():
    ramp = [t / 4e-9 for t in TIMES]
    with pytest.raises(MeasureError, match="leaves the run"):
        integral(TIMES, ramp, 0, 4.001e-9)
    with pytest.raises(MeasureError, match="empty"):
        integral(TIMES, ramp, 2e-9, 2e-9)
    with pytest.raises(MeasureError, match="leaves the run"):
        window(TIMES, -1e-12, 1e-9)


def test_supply_energy_of_a_steady_current():
    # 10 uA from 1.8 V over 2 ns is 36 fJ; ngspice gives the delivered current as negative
    volts = [VDD] * len(TIMES)
    amps = [-10e-6] * len(TIMES)
    assert supply_energy(TIMES, volts, amps, 1e-9, 3e-9) == pytest.approx(36e-15)


def test_rising_charge_counts_only_the_rising_edge():
    # A 10 fF load driven from 0 to VDD from 1.00 to 1.04 ns and back from 2.00 to 2.04 ns.
    # Its current is C dV/dt on each edge: the rising charge is C VDD, 18 fC; the falling one is not counted.
    load = 10e-15
    wave = pwl([(0, 0), (1e-9, 0), (1.04e-9, VDD), (2e-9, VDD), (2.04e-9, 0), (TIMES[-1], 0)])
    current = load * VDD / 40e-12
    amps = [-current if 1e-9 - 1e-15 <= t <= 1.04e-9 + 1e-15 else
            current if 2e-9 - 1e-15 <= t <= 2.04e-9 + 1e-15 else 0.0 for t in TIMES]
    assert rising_charge(TIMES, wave, amps, 0, 4e-9) == pytest.approx(load * VDD)
    assert rising_charge(TIMES, wave, amps, 1.5e-9, 4e-9) == 0.0
    # Half the rising edge inside the window gives half the charge
    assert rising_charge(TIMES, wave, amps, 1.02e-9, 4e-9) == pytest.approx(load * VDD / 2)


# Read figures

def test_threshold_needs_one_crossing():
    blb = [k * 0.01 for k in range(181)]
    dout = [VDD if v < 0.7 else 0.0 for v in blb]
    assert sense_threshold(blb, dout, VDD) == pytest.approx(0.695, abs=0.006)
    with pytest.raises(MeasureError, match="2 times"):
        sense_threshold(blb, [VDD if v < 0.7 or v > 1.2 else 0.0 for v in blb], VDD)
    with pytest.raises(MeasureError, match="0 times"):
        sense_threshold(blb, [VDD] * len(blb), VDD)


def test_access_is_word_line_to_dout_at_half_supply():
    wl = pulse(1e-9, 3e-9)
    dout = pulse(1.55e-9, 3.5e-9)
    assert access_time(TIMES, wl, dout, VDD) == pytest.approx(0.55e-9)


def test_access_just_inside_and_just_past_the_word_line_window():
    wl = pulse(1e-9, 3e-9)
    assert access_time(TIMES, wl, pulse(2.99e-9, 3.5e-9), VDD) == pytest.approx(1.99e-9)
    with pytest.raises(MeasureError, match="after WL falls"):
        access_time(TIMES, wl, pulse(3.01e-9, 3.5e-9), VDD)


def test_dout_that_never_rises_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        access_time(TIMES, pulse(1e-9, 3e-9), [0.0] * len(TIMES), VDD)
    # A DOUT that rose before WL did is no access either
    with pytest.raises(MeasureError, match="does not rise"):
        access_time(TIMES, pulse(1e-9, 3e-9), pulse(0.5e-9, 3.9e-9), VDD)


def test_swing_is_signed_on_each_side():
    wl = pulse(1e-9, 3e-9)
    falling = pwl([(0, VDD), (1e-9, VDD), (3e-9, 0.5)])
    held = [VDD - 0.01] * len(TIMES)
    found = swing(TIMES, wl, falling, held, 0.7, VDD)
    assert found.falling == pytest.approx(0.2)
    assert found.held == pytest.approx(VDD - 0.01 - 0.7)
    assert found.least == pytest.approx(0.2)
    # A falling line that stays above the threshold and a held line below it give negative distances
    assert swing(TIMES, wl, [0.8] * len(TIMES), [0.6] * len(TIMES), 0.7, VDD).least == pytest.approx(-0.1)


def test_swing_least_in_both_orders():
    assert Swing(falling=0.1, held=0.3).least == pytest.approx(0.1)
    assert Swing(falling=0.3, held=0.1).least == pytest.approx(0.1)


def test_sampled_bit_just_past_each_bound():
    assert sampled_bit(DOUT_HIGH * VDD + 1e-4, VDD, "read") == 1
    assert sampled_bit(DOUT_LOW * VDD - 1e-4, VDD, "read") == 0
    with pytest.raises(MeasureError, match="between"):
        sampled_bit(DOUT_HIGH * VDD - 1e-4, VDD, "read")
    with pytest.raises(MeasureError, match="between"):
        sampled_bit(DOUT_LOW * VDD + 1e-4, VDD, "read")


def test_read_bit_gives_none_between_the_bounds():
    print("read_bit, which the pattern bench shares, reads 1, 0 or neither at the same bounds")
    assert read_bit(DOUT_HIGH * VDD + 1e-4, VDD) == 1
    assert read_bit(DOUT_LOW * VDD - 1e-4, VDD) == 0
    assert read_bit(DOUT_HIGH * VDD - 1e-4, VDD) is None
    assert read_bit(DOUT_LOW * VDD + 1e-4, VDD) is None


def test_worst_in_both_orders():
    assert worst({"a": 1.0, "b": 2.0}, largest=True) == ("b", 2.0)
    assert worst({"b": 2.0, "a": 1.0}, largest=True) == ("b", 2.0)
    assert worst({"a": 1.0, "b": 2.0}, largest=False) == ("a", 1.0)
    assert worst({"b": 2.0, "a": 1.0}, largest=False) == ("a", 1.0)
    with pytest.raises(MeasureError, match="no figures"):
        worst({}, largest=True)


def cells_table(start: list, end: list, extracted: bool = False) -> Table:
    columns = {"time": [0.0, 1e-9]}
    for row, (a, b) in enumerate(zip(start, end)):
        q = f"v(xdut.xr{row}_q)" if extracted else f"v(xdut.xr{row}.q)"
        columns[q] = [a * VDD, b * VDD]
        columns[q.replace("q)", "qb)")] = [(1 - a) * VDD, (1 - b) * VDD]
    return Table("cells", columns)


def test_cell_states_on_schematic_and_extracted_names():
    start, end = [1, 0, 1, 1], [1, 0, 0, 1]
    assert cell_states(cells_table(start, end), VDD, 4) == (start, end)
    assert cell_states(cells_table(start, end, extracted=True), VDD, 4) == (start, end)


def test_cell_states_refuse_missing_unset_or_extra_cells():
    with pytest.raises(MeasureError, match="3 storage nodes"):
        table = cells_table([1, 0], [1, 0])
        del table.columns["v(xdut.xr1.qb)"]
        cell_states(table, VDD, 2)
    with pytest.raises(MeasureError, match="4 storage nodes"):
        cell_states(cells_table([1, 0], [1, 0]), VDD, 3)
    table = cells_table([1, 0], [1, 0])
    table.columns["v(xdut.xr0.q)"][0] = 0.95 * VDD - 0.001
    table.columns["v(xdut.xr0.qb)"][0] = 0.05 * VDD
    with pytest.raises(MeasureError, match="under 0.9 VDD"):
        cell_states(table, VDD, 2)
    table = cells_table([1, 0], [1, 0])
    table.columns["v(xdut.xr0.qx)"] = [0.0, 0.0]
    with pytest.raises(MeasureError, match="no storage node"):
        cell_states(table, VDD, 2)


def test_storage_nodes_keep_only_the_columns_asked_for():
    print("a slice's bench ignores its other columns, and an array's table holds nothing else")
    table = cells_table([1, 0], [1, 0])
    table.columns["v(bl)"] = [VDD, VDD]
    assert set(storage_nodes(table, 2, keep=slice_node)) == {(0, "q"), (0, "qb"), (1, "q"), (1, "qb")}
    with pytest.raises(MeasureError, match=r"v\(bl\) is no storage node of a row"):
        storage_nodes(table, 2)


def test_storage_nodes_of_an_array_by_row_and_column():
    print("an array's cells come by row and column, in both spellings, and a slice's name is no cell of it")
    columns = {"time": [0.0], "v(xdut.xr0_0.q)": [VDD], "v(xdut.xr0_0_qb)": [0.0],
               "v(xdut.xr0_1_q)": [0.0], "v(xdut.xr0_1.qb)": [VDD]}
    nodes = storage_nodes(Table("cells", columns), 1, 2)
    assert nodes[(0, 1, "qb")] == [VDD]
    with pytest.raises(MeasureError, match="no storage node of a row"):
        storage_nodes(Table("cells", columns), 1)
    columns["v(xdut.xr1_q)"] = [0.0]
    with pytest.raises(MeasureError, match="no storage node of a cell"):
        storage_nodes(Table("cells", columns), 1, 2)
    del columns["v(xdut.xr1_q)"]
    columns["v(xdut.xr0_1_qb)"] = [VDD]
    with pytest.raises(MeasureError, match="row 0, column 1 qb stands twice"):
        storage_nodes(Table("cells", columns), 1, 2)
    del columns["v(xdut.xr0_1_qb)"]
    with pytest.raises(MeasureError, match="4 storage nodes where an array of 1 x 3 has 6"):
        storage_nodes(Table("cells", columns), 1, 3)
