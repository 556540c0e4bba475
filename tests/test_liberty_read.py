"""Liberty reader: the parser, tables, arcs, senses and differences"""

import math
from pathlib import Path

import pytest

from wiscell.measure.curves import MeasureError
from wiscell.measure.liberty import (Arc, LibertyError, Table, count_present, difference, expected_arcs, parse,
                                     read_arcs, sense_errors, worst)

CASES = Path(__file__).resolve().parent / "cases/liberty"
GOOD = CASES / "array2x2.lib"


def table() -> Table:
    return Table("cell_rise", (0.1, 0.3), (0.002, 0.006, 0.010), ((0.50, 0.60, 0.80), (0.70, 0.84, 1.10)))


# Parser

def test_parse_gives_groups_attributes_and_complex_attributes():
    library = parse(GOOD.read_text())
    print(f"library {library.args}: {len(library.attributes)} attributes, {len(library.complex)} complex, "
          f"{len(library.groups)} groups")
    assert library.kind == "library" and library.args == ("wiscell_array8x8__tt_1v80_27c",)
    assert library.attributes["time_unit"] == "1ns" and library.attributes["delay_model"] == "table_lookup"
    assert library.complex == [("capacitive_load_unit", ("1", "pf")), ("voltage_map", ("VDD", "1.8"))]
    assert [(g.kind, g.args) for g in library.groups] == [
        ("lu_table_template", ("delay_2x3",)), ("cell", ("other_cell",)), ("cell", ("wiscell_array8x8",))]
    cell = library.groups[2]
    assert [g.args[0] for g in cell.groups] == ["WL0", "WL1", "DIN0", "PRE_B", "DOUT0", "DOUT1"]
    rise = cell.groups[4].groups[0].groups[0]
    assert rise.kind == "cell_rise" and rise.line == 35
    assert dict(rise.complex)["values"] == ("0.50, 0.60, 0.80", "0.70, 0.84, 1.10")


@pytest.mark.parametrize("text, line, match", [
    ("", 1, "no Liberty text"),
    ("  /* only a comment */\n", 1, "no Liberty text"),
    ("library (a) {\n  b : c\n}\n", 2, "';' after b : c"),
    ("library (a) {\n  b : c;\n", 1, "brace of library .a. is never closed"),
    ("library (a) {\n}\n}\n", 3, "closing brace with no group open"),
    ("library (a) {\n  x (1, 2 ;\n}\n", 2, r"\)' in the parenthesis of x"),
    ("library (a) {\n  x 1, 2) ;\n}\n", 2, "'.' or '.' after x"),
    ("library (a) {\n  b : \"c ;\n}\n", 2, "string that is never closed"),
    ("library (a) {\n  /* b : c;\n}\n", 2, "comment that is never closed"),
    ("library (a) {\n}\ncell (b) { }\n", 3, "'cell' after the library's end"),
    ("cell (a) {\n}\n", 1, "starts with cell, not a library group"),
    ("library (a) {\n  b : c;\n  b : d;\n}\n", 3, "b is given twice"),
    ("library (a) {\n  b : c; \\ d\n}\n", 2, "backslash that does not end its line"),
])
def test_parse_refuses_what_it_cannot_read(text, line, match):
    with pytest.raises(LibertyError, match=match) as caught:
        parse(text)
    print(f"{text!r}: {caught.value}")
    assert str(caught.value).startswith(f"line {line}:")
    assert isinstance(caught.value, MeasureError)


# Tables

def test_interpolation_between_grid_points_against_a_hand_calculation():
    # Load 0.004 is halfway along 0.002..0.006: rows 0.55 and 0.77; slew 0.2 is halfway: 0.66
    assert table().at(0.2, 0.004) == pytest.approx(0.66, abs=1e-12)
    # Slew 0.15 is a quarter of the way; load 0.008 halfway along 0.006..0.010: rows 0.70, 0.97
    assert table().at(0.15, 0.008) == pytest.approx(0.70 + 0.25 * 0.27, abs=1e-12)
    # On a grid line, between loads
    assert table().at(0.3, 0.004) == pytest.approx(0.77, abs=1e-12)
    print(f"at (0.2, 0.004) {table().at(0.2, 0.004):.4f}, at (0.15, 0.008) {table().at(0.15, 0.008):.4f} ns")


def test_grid_points_and_corners_give_the_grid_value():
    t = table()
    for i, slew in enumerate(t.slews_ns):
        for j, load in enumerate(t.loads_pf):
            assert t.at(slew, load) == t.values_ns[i][j]
    assert t.at(0.1, 0.002) == 0.50 and t.at(0.3, 0.010) == 1.10 and t.at(0.1, 0.006) == 0.60


@pytest.mark.parametrize("slew, load", [(0.35, 0.004), (0.09, 0.004), (0.2, 0.001), (0.2, 0.011), (math.nan, 0.004)])
def test_a_point_outside_the_grid_fails(slew, load):
    with pytest.raises(LibertyError, match="outside the table"):
        table().at(slew, load)


@pytest.mark.parametrize("slews, loads, values, match", [
    ((0.1,), (0.002, 0.006, 0.010), ((0.5, 0.6, 0.8),), "index_1"),
    ((0.3, 0.1), (0.002, 0.006, 0.010), ((0.5, 0.6, 0.8), (0.7, 0.84, 1.1)), "index_1"),
    ((0.1, 0.3), (0.002, 0.002, 0.010), ((0.5, 0.6, 0.8), (0.7, 0.84, 1.1)), "index_2"),
    ((0.1, 0.3), (0.002, 0.006, 0.010), ((0.5, 0.6, 0.8),), "1 rows of values for 2 slews"),
    ((0.1, 0.3), (0.002, 0.006, 0.010), ((0.5, 0.6, 0.8), (0.7, 0.84)), "row 2"),
    ((0.1, 0.3), (0.002, 0.006, 0.010), ((0.5, 0.6, 0.8), (0.7, math.inf, 1.1)), "row 2"),
])
def test_a_table_of_the_wrong_shape_or_order_fails(slews, loads, values, match):
    with pytest.raises(LibertyError, match=match):
        Table("cell_rise", slews, loads, values)


# Arcs

def test_arcs_of_the_cut_with_inline_and_template_indices():
    arcs = read_arcs(GOOD)
    for arc in arcs:
        print(f"{arc.related} -> {arc.pin} ({arc.timing_type}, line {arc.line}): {', '.join(arc.tables)}")
    assert [(a.related, a.pin) for a in arcs] == [(r, f"DOUT{c}") for c in (0, 1) for r in ("WL0", "WL1", "PRE_B")]
    inline, template = arcs[0].tables["cell_rise"], arcs[3].tables["cell_rise"]
    assert inline == template == table()
    assert arcs[3].tables["rise_transition"].slews_ns == (0.1, 0.3)
    assert arcs[2].tables["cell_fall"].at(0.3, 0.010) == 0.58 and arcs[2].timing_type == "falling_edge"
    assert sense_errors(arcs, expected_arcs(2, 2)) == [] and sense_errors(arcs) == []


def test_a_missing_arc_lowers_the_count():
    arcs = read_arcs(GOOD)
    assert count_present(arcs, expected_arcs(2, 2)) == 6
    assert count_present(arcs, expected_arcs()) == 6 and len(expected_arcs()) == 72
    assert expected_arcs()[0] == ("WL0", "DOUT0") and expected_arcs()[64:] == [("PRE_B", f"DOUT{c}") for c in range(8)]
    for gone in (0, 5):
        left = arcs[:gone] + arcs[gone + 1:]
        print(f"without {arcs[gone].related} -> {arcs[gone].pin}: {count_present(left, expected_arcs(2, 2))} of 6")
        assert count_present(left, expected_arcs(2, 2)) == 5


def test_a_repeated_pair_counts_once_and_is_a_sense_error():
    arcs = read_arcs(GOOD)
    twice = arcs + [arcs[1]]
    assert count_present(twice, expected_arcs(2, 2)) == 6
    errors = sense_errors(twice, expected_arcs(2, 2))
    print(errors)
    assert errors == ["DOUT0 from WL1: given 2 times"]


def test_swapped_table_kinds_are_sense_errors():
    errors = sense_errors(read_arcs(CASES / "swapped.lib"))
    print("\n".join(errors))
    assert len(errors) == 4
    assert "DOUT0 from WL0 (line 12): holds cell_fall, which an arc from WL must not" in errors
    assert "DOUT0 from WL0 (line 12): lacks cell_rise" in errors
    assert "DOUT0 from PRE_B (line 17): holds cell_rise, which an arc from PRE_B must not" in errors
    assert "DOUT0 from PRE_B (line 17): lacks cell_fall" in errors


def test_an_arc_from_another_pin_to_dout_is_a_sense_error():
    tables = {"cell_fall": Table("cell_fall", table().slews_ns, table().loads_pf, table().values_ns)}
    errors = sense_errors([Arc("DOUT3", "EQ_B", "falling_edge", tables), Arc("DOUT1", "WL9", "rising_edge", tables)])
    print(errors)
    assert errors == ["DOUT3 from EQ_B (line 0): not an arc of the array",
                      "DOUT1 from WL9 (line 0): not an arc of the array"]


@pytest.mark.parametrize("name, match", [
    ("none.lib", "no such Liberty file"),
    ("empty.lib", "line 1: no Liberty text"),
    ("missing_semicolon.lib", "line 11: ';' after direction : output"),
    ("unbalanced_brace.lib", "line 2: the brace of library .garbled. is never closed"),
    ("short_row.lib", "line 14: cell_rise: row 2 of values is not 2 finite numbers"),
    ("not_a_number.lib", "line 14: '1.1x' is not a number"),
])
def test_a_missing_empty_or_garbled_file_fails(name, match):
    with pytest.raises(LibertyError, match=match) as caught:
        read_arcs(CASES / name)
    print(caught.value)
    assert name in str(caught.value)


@pytest.mark.parametrize("old, new, match", [
    ('related_pin : "WL1";', "", "line 50: a timing group of pin DOUT0 has no related_pin"),
    ('time_unit : "1ns"', 'time_unit : "1ps"', "time_unit is 1ps"),
    ("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)", "capacitive_load_unit"),
    ("variable_1 : input_net_transition", "variable_1 : total_output_net_capacitance", "variable_1 of delay_2x3"),
    ("cell (wiscell_array8x8)", "cell (wiscell_array4x4)", "0 groups cell .wiscell_array8x8."),
    ('index_2 ("0.002, 0.006, 0.010");\n  }', "}", "line 67: cell_rise has no index_2"),
])
def test_a_file_the_arcs_cannot_be_read_from_fails(tmp_path, old, new, match):
    text = GOOD.read_text()
    assert old in text
    (tmp_path / "case.lib").write_text(text.replace(old, new, 1))
    with pytest.raises(LibertyError, match=match) as caught:
        read_arcs(tmp_path / "case.lib")
    print(caught.value)


# Differences and the worst

def test_just_past_and_just_inside_five_percent():
    for off, within in ((1.06, False), (1.04, True), (0.94, False), (0.96, True)):
        percent, ps, share = difference(100.0 * off, 100.0)
        print(f"measured {100 * off:.0f} ps against 100 ps: {percent:+.1f} %, {ps:+.1f} ps, share {share:.2f}")
        assert (share <= 1) == within
        assert percent == pytest.approx(100 * (off - 1)) and ps == pytest.approx(100 * (off - 1))


def test_just_past_and_just_inside_two_ps():
    for measured, within in ((11.9, True), (12.1, False), (8.1, True), (7.9, False)):
        share = difference(measured, 10.0)[2]
        print(f"measured {measured} ps against 10 ps: share {share:.3f}")
        assert (share <= 1) == within


@pytest.mark.parametrize("measured, table_ps", [(math.nan, 10.0), (10.0, math.inf), (10.0, 0.0), (10.0, -5.0)])
def test_a_difference_that_cannot_be_judged_fails(measured, table_ps):
    with pytest.raises(LibertyError):
        difference(measured, table_ps)


def test_the_worst_is_the_greatest_share_in_either_order():
    items = [("WL0 -> DOUT0", 0.4), ("PRE_B -> DOUT3", 1.3)]
    assert worst(items) == worst(reversed(items)) == ("PRE_B -> DOUT3", 1.3)
    assert worst([("a", 0.2), ("b", 0.9), ("c", 0.5)]) == ("b", 0.9)
    assert worst(iter([("a", 0.0)])) == ("a", 0.0)
    with pytest.raises(LibertyError, match="no figures"):
        worst([])
    with pytest.raises(LibertyError, match="not a finite number"):
        worst([("a", 0.2), ("b", math.nan)])
