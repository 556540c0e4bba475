"""Liberty of the 8x8 array: decks, arc measures, writer, stand-in bench and model delays"""

import subprocess
import sys
from pathlib import Path

import pytest

from wiscell.measure.arcs import Measured, grid, measure_read, read_arcs as read_measured, slowest, write_arcs
from wiscell.measure.curves import MeasureError, Table
from wiscell.measure.liberty import count_present, expected_arcs, parse, read_arcs, sense_errors
from wiscell.views import liberty

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import liberty as bench_post                  # noqa: E402
import liberty_deck                           # noqa: E402
import liberty_tables                         # noqa: E402
from wiscell.liberty_table import between_points  # noqa: E402

SLEWS = (20, 500)
LOADS = (1, 32)
CHECKS = {"wl_high_read": 2840, "wl_high_write": 190, "preb_low": 630, "eq_low": 240, "preb_to_wl": 10,
          "eq_to_wl": 0, "din_setup": 200, "we_setup": 170, "din_hold": 0, "we_hold": 0, "drb_after_wl": 0}


# Made-up characterisation: delay = base + slew/2 + 10 ps/fF, a bend where noted

def made_up(delay=lambda related, s, c: 300 + s / 2 + 10 * c, mids: bool = True) -> list:
    points = [(s, c) for s in SLEWS for c in LOADS]
    if mids:
        points += [(sum(SLEWS) / 2, sum(LOADS) / 2)]
    found = []
    for row in range(8):
        for column in range(8):
            for s, c in points:
                pin = f"DOUT{column}"
                found.append(Measured(row, f"WL{row}", pin, "rise", s, c, delay(f"WL{row}", s, c), 50 + 20 * c))
                found.append(Measured(row, "PRE_B", pin, "fall", s, c, delay("PRE_B", s, c) / 3 + row, 30 + 5 * c))
    return found


def characterised(arcs=None) -> liberty.Characterisation:
    pins = {name.upper(): (10.0, 11.0) for name, _ in liberty_deck.INPUTS + liberty_deck.LINES}
    return liberty.Characterisation(liberty.CORNERS[0], arcs or made_up(), pins, 7.5, "made up for a test")


def written(tmp_path, arcs=None) -> Path:
    path = tmp_path / "made_up.lib"
    path.write_text(liberty.text(characterised(arcs), CHECKS, 32, 1720.885))
    return path


# Deck writer

def test_committed_bench_deck_matches_its_writer():
    print("comparing benches/liberty.sp with benches/liberty_deck.py")
    assert (ROOT / "benches/liberty.sp").read_text() == liberty_deck.bench_deck()


def test_bench_points_lie_on_and_between_the_grid_and_never_between_at_5_ff():
    on_grid = [(s, c) for s, c in liberty_deck.BENCH_POINTS if s in liberty_deck.SLEWS_PS and c in liberty_deck.LOADS_FF]
    between = [(s, c) for s, c in liberty_deck.BENCH_POINTS
               if s not in liberty_deck.SLEWS_PS and c not in liberty_deck.LOADS_FF]
    print(f"on the grid {on_grid}, between in both indices {between}")
    assert on_grid and between and all(c != 5 for _, c in between)


def test_grid_reaches_the_largest_input_transition_and_max_capacitance():
    liberty_deck.check_grid((20, 500), (1, 32), 32)
    with pytest.raises(MeasureError, match="not at 500"):
        liberty_deck.check_grid((20, 490), (1, 32), 32)
    with pytest.raises(MeasureError, match="max_capacitance"):
        liberty_deck.check_grid((20, 500), (1, 31), 32)
    with pytest.raises(MeasureError, match="must rise"):
        liberty_deck.check_grid((20, 20, 500), (1, 32), 32)


def test_grid_points_hold_every_grid_point_and_every_point_between():
    points = liberty_deck.grid_points(3, (20, 100, 500), (1, 9, 32))
    print(f"{len(points)} points of row 3")
    assert len(points) == 9 + 4 and {p.row for p in points} == {3}
    assert (60, 5) in [(p.slew_ps, p.load_ff) for p in points]


# Arc measure on a made-up read

def read_waves(tmp_path, dout_high_at: float = 2.0e-9, flipped: bool = False, low_at_end: bool = True) -> Table:
    """WL rises at 1 ns and falls at 4 ns, PRE_B falls at 4.5 ns; DOUT0 rises linearly over 1 ns from dout_high_at
    less 0.9 ns and falls over 0.2 ns from 5 ns."""
    times = [k * 10e-12 for k in range(701)]
    vdd = 1.8

    def ramp(t, t0, width, up=True):
        share = min(1.0, max(0.0, (t - t0) / width))
        return vdd * (share if up else 1 - share)

    rise_start = dout_high_at - 0.9e-9
    columns = {"time": times, "v(vdd)": [vdd] * len(times),
               "v(wl0)": [ramp(t, 0.95e-9, 0.1e-9) if t < 3.9e-9 else ramp(t, 3.95e-9, 0.1e-9, False) for t in times],
               "v(pre_b)": [vdd if t < 4.45e-9 else ramp(t, 4.45e-9, 0.1e-9, False) for t in times],
               "v(dout0)": [ramp(t, rise_start, 1e-9) if t < 5e-9 else ramp(t, 5e-9, 0.2e-9, False) * (
                   1 if low_at_end else 0) + (0 if low_at_end else vdd) for t in times],
               "v(xdut.xr0_0_q)": [vdd] + [0.0 if flipped else vdd] * (len(times) - 1),
               "v(xdut.xr0_0_qb)": [0.0] + [vdd if flipped else 0.0] * (len(times) - 1)}
    return Table(tmp_path / "made_up.txt", columns)


def test_measure_read_gives_the_hand_calculated_delay_and_transition(tmp_path):
    found = measure_read(read_waves(tmp_path), 0, 80, 5, 1)
    rise, fall = found
    print(f"WL0 to DOUT0 {rise.delay_ps:.1f} ps, transition {rise.transition_ps:.1f} ps; PRE_B to DOUT0 "
          f"{fall.delay_ps:.1f} ps, transition {fall.transition_ps:.1f} ps")
    # DOUT crosses VDD/2 at 1.1 + 0.5 ns, WL at 1.0 ns; 10 to 90 % of a 1 ns ramp is 0.8 ns
    assert rise.delay_ps == pytest.approx(600, abs=0.5) and rise.transition_ps == pytest.approx(800, abs=0.5)
    # PRE_B crosses VDD/2 at 4.5 ns, DOUT at 5.1 ns; 80 % of a 0.2 ns fall
    assert fall.delay_ps == pytest.approx(600, abs=0.5) and fall.transition_ps == pytest.approx(160, abs=0.5)
    assert (rise.related, rise.edge, fall.related, fall.edge) == ("WL0", "rise", "PRE_B", "fall")


def test_measure_read_refuses_a_read_too_slow_for_the_word_line(tmp_path):
    with pytest.raises(MeasureError, match="only after WL falls"):
        measure_read(read_waves(tmp_path, dout_high_at=4.1e-9), 0, 80, 5, 1)


def test_measure_read_refuses_a_cell_that_starts_short_of_0_9_vdd(tmp_path):
    waves = read_waves(tmp_path)
    for q, passes in ((1.63, True), (1.61, False)):
        waves.columns["v(xdut.xr0_0_q)"][0] = q
        print(f"Q starts at {q} V against QB 0 V at 1.8 V: {'passes' if passes else 'fails'}")
        if passes:
            measure_read(waves, 0, 80, 5, 1)
        else:
            with pytest.raises(MeasureError, match="does not start holding 1"):
                measure_read(waves, 0, 80, 5, 1)


def test_measure_read_refuses_a_flipped_cell_and_a_dout_left_high(tmp_path):
    with pytest.raises(MeasureError, match="no longer holds"):
        measure_read(read_waves(tmp_path, flipped=True), 0, 80, 5, 1)
    with pytest.raises(MeasureError):
        measure_read(read_waves(tmp_path, low_at_end=False), 0, 80, 5, 1)


# Measured arcs table

def test_arcs_table_round_trips_and_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "arcs.csv"
    items = [Measured(0, "WL0", "DOUT0", "rise", 20, 1, 412.25, 50.5), Measured(3, "PRE_B", "DOUT0", "fall", 20, 1,
                                                                          140.5, 31.75)]
    write_arcs(path, items, ["made up"])
    assert read_measured(path) == items
    path.write_text(path.read_text().replace("rise", "up", 1))
    with pytest.raises(MeasureError, match="garbled"):
        read_measured(path)
    with pytest.raises(MeasureError, match="no arcs table"):
        read_measured(tmp_path / "missing.csv")


def test_arcs_table_refuses_a_delay_that_is_not_positive(tmp_path):
    path = tmp_path / "arcs.csv"
    write_arcs(path, [Measured(0, "WL0", "DOUT0", "rise", 20, 1, -3.0, 50.0)])
    with pytest.raises(MeasureError, match="not positive"):
        read_measured(path)


def test_slowest_keeps_the_longest_delay_in_either_order():
    fast = Measured(0, "PRE_B", "DOUT0", "fall", 20, 1, 100.0, 30.0)
    slow = Measured(5, "PRE_B", "DOUT0", "fall", 20, 1, 120.0, 29.0)
    for items in ([fast, slow], [slow, fast]):
        kept = slowest(items)[("PRE_B", "DOUT0", "fall", 20, 1)]
        print(f"order {[m.row for m in items]}: kept row {kept.row}")
        assert kept == slow


def test_grid_refuses_a_missing_point():
    items = slowest([m for m in made_up(mids=False) if not (m.slew_ps == 500 and m.load_ff == 32)])
    with pytest.raises(MeasureError, match="no run at 500 ps and 32 fF"):
        grid(items, "WL0", "DOUT0", "rise", SLEWS, LOADS)


# Grid check between points

def test_between_points_pass_a_plane_and_fail_a_bend_past_5_percent():
    flat = between_points(made_up())
    print(f"plane: worst share {max(share for _, share, _, _ in flat):.4f}")
    assert max(share for _, share, _, _ in flat) < 1e-6

    def bend(share):
        def delay(related, s, c):
            base = 300 + s / 2 + 10 * c
            return base * (1 + share) if (s, c) == (260, 16.5) else base
        return delay

    inside = between_points(made_up(delay=bend(-0.04)))
    outside = between_points(made_up(delay=bend(-0.06)))
    print(f"4 % bend: {max(s for _, s, _, _ in inside):.3f}; 6 % bend: {max(s for _, s, _, _ in outside):.3f}")
    assert max(s for _, s, _, _ in inside) < 1 < max(s for _, s, _, _ in outside)


# Liberty writer

def test_written_liberty_holds_72_arcs_of_the_right_senses(tmp_path):
    arcs = read_arcs(written(tmp_path))
    print(f"{len(arcs)} arcs, {count_present(arcs, expected_arcs())} expected present")
    assert count_present(arcs, expected_arcs()) == 72 and sense_errors(arcs) == []


def test_written_tables_hold_the_grid_values_and_the_slowest_pre_b_row(tmp_path):
    arcs = {(arc.related, arc.pin): arc for arc in read_arcs(written(tmp_path))}
    rise = arcs[("WL3", "DOUT5")].tables["cell_rise"]
    fall = arcs[("PRE_B", "DOUT5")].tables["cell_fall"]
    assert rise.at(0.5, 0.032) == pytest.approx((300 + 250 + 320) / 1000)
    # Row 7's PRE_B read is 7 ps slower than row 0's
    assert fall.at(0.02, 0.001) == pytest.approx(((300 + 10 + 10) / 3 + 7) / 1000, abs=1e-5)


def test_written_liberty_carries_the_published_checks_and_max_capacitance(tmp_path):
    library = parse(written(tmp_path).read_text())
    cell = library.groups[-1]
    pins = {group.args[0]: group for group in cell.groups if group.kind == "pin"}
    assert pins["DOUT0"].attributes["max_capacitance"] == "0.0320"
    assert pins["PRE_B"].attributes["min_pulse_width_low"] == "0.63000"
    assert pins["EQ_B"].attributes["min_pulse_width_low"] == "0.24000"
    setups = [timing for timing in pins["DIN4"].groups if timing.attributes.get("timing_type") == "setup_rising"]
    assert len(setups) == 8 and all(timing.attributes["when"] == "WE" for timing in setups)


def test_writer_refuses_a_grid_short_of_max_capacitance_and_a_pin_without_capacitance(tmp_path):
    with pytest.raises(MeasureError, match="max_capacitance"):
        liberty.text(characterised(), CHECKS, 33, 1720.885)
    data = characterised()
    del data.pins["WE"]
    with pytest.raises(MeasureError, match="WE"):
        liberty.text(data, CHECKS, 32, 1720.885)


def test_swap_fault_patch_gives_sense_errors(tmp_path):
    copy = tmp_path / "copy"
    (copy / "wiscell" / "views").mkdir(parents=True)
    (copy / "wiscell" / "views" / "liberty.py").write_text((ROOT / "wiscell/views/liberty.py").read_text())
    patch = ROOT / "tests/faults/liberty_rise_fall_swapped.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    sys.path.insert(0, str(copy))
    try:
        import importlib.util
        spec = importlib.util.spec_from_file_location("swapped_liberty", copy / "wiscell/views/liberty.py")
        swapped = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(swapped)
        data = swapped.Characterisation(swapped.CORNERS[0], made_up(), characterised().pins, 7.5, "made up")
        path = tmp_path / "swapped.lib"
        path.write_text(swapped.text(data, CHECKS, 32, 1720.885))
    finally:
        sys.path.remove(str(copy))
    errors = sense_errors(read_arcs(path))
    print(f"the swapped writer gives {len(errors)} sense errors")
    # Each of the 72 arcs lacks its two tables and holds two of the other edge
    assert len(errors) == 4 * 72


def test_characterisation_data_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(MeasureError, match="no such table"):
        liberty.read_pins(tmp_path / "pins.csv")
    (tmp_path / "pins.csv").write_text("pin,rise_ff,fall_ff\nWL0,15.6,x\n")
    with pytest.raises(MeasureError, match="not a number"):
        liberty.read_pins(tmp_path / "pins.csv")
    (tmp_path / "leakage.csv").write_text("state,leakage_nw\nstandby,-1\n")
    with pytest.raises(MeasureError, match="positive"):
        liberty.read_leakage(tmp_path / "leakage.csv")


def test_model_delays_are_the_largest_table_entry_of_each_arc_over_the_corners():
    slow = [Measured(m.row, m.related, m.pin, m.edge, m.slew_ps, m.load_ff, m.delay_ps * 2, m.transition_ps)
            for m in made_up()]
    datas = [characterised(), liberty.Characterisation(liberty.CORNERS[1], slow, {}, 1.0, "made up")]
    for order in (datas, list(reversed(datas))):
        entries = liberty.largest_entries(order)
        assert entries[("WL2", "DOUT6")] == pytest.approx(2 * (300 + 250 + 320))
        assert entries[("PRE_B", "DOUT6")] == pytest.approx(2 * ((300 + 250 + 320) / 3 + 7))


# Pin capacitance and leakage

def test_pin_capacitance_is_the_charge_of_each_edge_over_vdd():
    vdd = 1.8
    times = [k * 10e-12 for k in range(int((liberty_deck.PIN_START_PS + 36 * liberty_deck.PIN_WINDOW_PS) / 10) + 1)]
    columns = {"time": times, "v(vdd)": [vdd] * len(times)}
    for index, (pin, rest) in enumerate(liberty_deck.INPUTS + liberty_deck.LINES):
        start, middle = (t * 1e-12 for t in liberty_deck.pin_window(index))
        amps = []
        for t in times:
            # 10 fF charged on the edge away from rest and 12 fF given back on the edge to rest, each as a
            # triangle of current 0.2 ns wide, whose trapezoidal integral on the 10 ps points is exact
            sign = 1 if rest == 0 else -1
            away = max(0.0, 1 - abs(t - start - 0.1e-9) / 0.1e-9) * 2 * 10e-15 * vdd / 0.2e-9
            back = max(0.0, 1 - abs(t - middle - 0.1e-9) / 0.1e-9) * 2 * 12e-15 * vdd / 0.2e-9
            amps.append(sign * (back - away))
        columns[f"i(v{pin})"] = amps
    found = {pin: (rise, fall) for pin, rise, fall in liberty_tables.capacitances(Table(Path("made_up"), columns))}
    print(f"WL0 {found['WL0']}, PRE_B {found['PRE_B']}")
    assert found["WL0"] == pytest.approx((10, 12), rel=1e-6)
    assert found["PRE_B"] == pytest.approx((12, 10), rel=1e-6)


def test_leakage_refuses_a_cell_off_its_checkerboard():
    names = {f"v(xdut.xr{row}_{c}_{node})": [1.8 if ((row + c) % 2) == (node == "q") else 0.0]
             for row in range(8) for c in range(8) for node in ("q", "qb")}
    table = Table(Path("made_up"), {"time": [0.0], "v(vdd)": [1.8], "i(vdd)": [-5e-9], **names})
    assert liberty_tables.leakage_nw(table) == pytest.approx(9.0)
    names["v(xdut.xr2_3_q)"], names["v(xdut.xr2_3_qb)"] = [0.0], [1.8]
    with pytest.raises(MeasureError, match="cell 2, 3"):
        liberty_tables.leakage_nw(Table(Path("made_up"), {"time": [0.0], "v(vdd)": [1.8], "i(vdd)": [-5e-9],
                                                           **names}))


# Stand-in bench's comparison

def runs_off_by(share: float) -> dict:
    """The bench's runs with every delay off the made-up tables by a share."""
    found = {}
    for related, pin, row in bench_post.COMPARED:
        for s, c in ((20, 1), (260, 16.5)):
            base = 300 + s / 2 + 10 * c
            if related == "PRE_B":
                delay, transition, edge = (base / 3 + 7) * (1 + share), 30 + 5 * c, "fall"
            else:
                delay, transition, edge = base * (1 + share), 50 + 20 * c, "rise"
            found[(related, pin, s, c)] = Measured(row or 7, related, pin, edge, s, c, delay, transition)
    return found


def test_bench_passes_4_percent_off_and_fails_6_percent_off(tmp_path, capsys):
    arcs = read_arcs(written(tmp_path))
    for share, passes in ((0.04, True), (-0.04, True), (0.06, False), (-0.06, False)):
        comparisons, senses = bench_post.compare(arcs, runs_off_by(share), sys.stdout)
        worst = max(s for _, s, _, _ in comparisons)
        print(f"{share:+.0%}: worst share {worst:.3f}")
        assert (worst <= 1) == passes and senses == 0


def test_bench_counts_a_swapped_table_as_a_sense_error(tmp_path):
    path = written(tmp_path)
    text = path.read_text()
    start = text.index('related_pin : "WL0"', text.index("pin (DOUT0)"))
    swapped = text[:start] + text[start:].replace("cell_rise", "cell_fall", 1).replace("rise_transition",
                                                                                      "fall_transition", 1)
    path.write_text(swapped)
    arcs = read_arcs(path)
    _, senses = bench_post.compare(arcs, runs_off_by(0), sys.stdout)
    print(f"{senses} sense errors of the runs, {len(sense_errors(arcs))} of the file")
    assert senses == 4 and len(sense_errors(arcs)) >= 1


def test_bench_refuses_a_missing_arc(tmp_path):
    path = written(tmp_path)
    text = path.read_text()
    start = text.index('related_pin : "WL7"', text.index("pin (DOUT7)"))
    begin = text.rindex("      timing () {", 0, start)
    end = text.index("\n      }\n", start) + len("\n      }\n")
    path.write_text(text[:begin] + text[end:])
    arcs = read_arcs(path)
    assert count_present(arcs, expected_arcs()) == 71
    with pytest.raises(MeasureError, match="no arc from WL7 to DOUT7"):
        bench_post.compare(arcs, runs_off_by(0), sys.stdout)


def scaled_tables(path: Path, kind: str, factor: float) -> None:
    """Scale every value of one table kind in a written Liberty."""
    lines = path.read_text().splitlines()
    inside = False
    for k, line in enumerate(lines):
        if line.strip().startswith(f"{kind} ("):
            inside = True
        elif inside and line.strip() == "}":
            inside = False
        elif inside and line.strip().startswith('"'):
            start, end = line.index('"'), line.rindex('"')
            values = line[start + 1:end].split(", ")
            lines[k] = line[:start + 1] + ", ".join(f"{float(v) * factor:.5f}" for v in values) + line[end:]
    path.write_text("\n".join(lines) + "\n")


def test_bench_fails_a_table_6_percent_off_and_passes_one_4_percent_off(tmp_path):
    for factor, passes in ((1.04, True), (0.96, True), (1.06, False), (0.94, False)):
        path = written(tmp_path)
        scaled_tables(path, "cell_rise", factor)
        comparisons, _ = bench_post.compare(read_arcs(path), runs_off_by(0), sys.stdout)
        worst = max(s for _, s, _, _ in comparisons)
        print(f"cell_rise tables times {factor}: worst share {worst:.3f}")
        assert (worst <= 1) == passes


def test_bench_fails_on_a_missing_or_garbled_liberty(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt_1v80_27c")
    for library in (tmp_path / "missing.lib", ROOT / "tests/cases/liberty/missing_semicolon.lib",
                    ROOT / "tests/cases/liberty/empty.lib"):
        monkeypatch.setattr(bench_post, "file_name", lambda where, path=library: str(path))
        status = bench_post.main()
        print(f"{library.name}: exit {status}, {capsys.readouterr().err.strip()}")
        assert status == 1


def made_up_run(tmp_path: Path, bend: float = 0.0, commit: bool = True) -> Path:
    """A make liberty run folder of three corners; the last corner's delay bends by a share between points."""
    from wiscell.liberty_table import CORNERS as RUN_CORNERS
    run = tmp_path / "run"
    for where in RUN_CORNERS:
        folder = run / "spec" / "liberty" / where.spec
        folder.mkdir(parents=True)
        share = bend if where == RUN_CORNERS[-1] else 0.0

        def delay(related, s, c, share=share):
            base = 300 + s / 2 + 10 * c
            return base * (1 + share) if (s, c) == (260, 16.5) else base
        write_arcs(folder / "arcs.csv", made_up(delay=delay))
        (folder / "pins.csv").write_text("pin,rise_ff,fall_ff\nWL0,15.6,15.5\n")
        (folder / "leakage.csv").write_text("state,leakage_nw\nstandby,7.9\n")
        if commit:
            (folder / "commit.txt").write_text("abc1234\n")
    return run


def test_gather_writes_every_corner_and_names_the_commit_of_the_runs(tmp_path):
    from wiscell.liberty_table import gather
    data = tmp_path / "data"
    worst_points = gather(made_up_run(tmp_path), data)
    print(f"worst points {worst_points}")
    assert len(worst_points) == 3
    assert "make liberty on commit abc1234" in (data / "tt_1v80_27c" / "arcs.csv").read_text()
    # Each PRE_B arc keeps its slowest row's run only
    kept = read_measured(data / "ss_1v62_125c" / "arcs.csv")
    assert {m.row for m in kept if m.related == "PRE_B"} == {7}


def test_gather_writes_nothing_when_one_corner_misses_between_grid_points(tmp_path):
    from wiscell.liberty_table import gather
    data = tmp_path / "data"
    with pytest.raises(MeasureError, match="ff_1v98_m40c"):
        gather(made_up_run(tmp_path, bend=-0.06), data)
    assert not data.exists()


def test_gather_refuses_a_run_without_its_commit(tmp_path):
    from wiscell.liberty_table import gather
    with pytest.raises(MeasureError, match="commit"):
        gather(made_up_run(tmp_path, commit=False), tmp_path / "data")
