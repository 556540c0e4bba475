"""Wiring capacitance of extracted nets"""

import pytest

from wiscell import cli
from wiscell.measure.curves import MeasureError
from wiscell.measure.wiring import loads, value

CASE = "tests/cases/wiring_rc.spice"


def test_pieces_and_capacitors(root):
    print("net A: 2 fF and 1.5 fF to ground, 0.5 fF to B; its own 3 fF across two pieces does not count")
    a, b = loads(root / CASE, ["A", "B"], "pair")
    assert (a.pieces, round(a.to_ground, 6), round(a.to_others, 6), round(a.total, 6)) == (3, 3.5, 0.5, 4.0)
    assert (b.pieces, round(b.to_ground, 6), round(b.to_others, 6)) == (2, 4.0, 0.5)


def test_coupling_between_named_nets(root):
    print("A and B share 0.5 fF, seen from both sides; a net asked for alone names no other")
    a, b = loads(root / CASE, ["A", "B"], "pair")
    assert [(net, round(amount, 6)) for net, amount in a.to_named] == [("B", 0.5)]
    assert [(net, round(amount, 6)) for net, amount in b.to_named] == [("A", 0.5)]
    assert "0.50 fF of them to B" in str(a)
    (alone,) = loads(root / CASE, ["A"], "pair")
    assert alone.to_named == () and "of them" not in str(alone)


def test_coupling_to_a_shorted_net(tmp_path, root):
    print("a net asked for twice over one wire is one net, and shares nothing with itself")
    joined = tmp_path / "joined.spice"
    joined.write_text((root / CASE).read_text().replace("RwB1 B B_n1 15", "RwB1 B B_n1 15\nRjoin A B 1"))
    a, b = loads(joined, ["A", "B"], "pair")
    assert a.to_named == (("B", 0.0),) and b.to_named == (("A", 0.0),)


def test_order_of_nets_is_kept(root):
    b, a = loads(root / CASE, ["B", "A"], "pair")
    assert (b.net, a.net) == ("B", "A") and b.total > a.total


@pytest.mark.parametrize("text, expected", [("2f", 2e-15), ("1.5e-15", 1.5e-15), ("3MEG", 3e6), ("10", 10.0)])
def test_values(text, expected):
    assert value(text, "here") == pytest.approx(expected)


def test_garbled_value_fails(tmp_path, root):
    bad = tmp_path / "bad.spice"
    bad.write_text((root / CASE).read_text().replace("CwB1 B_n1 VSS 4e-15", "CwB1 B_n1 VSS four"))
    with pytest.raises(MeasureError, match="'four' is not a number"):
        loads(bad, ["B"], "pair")


def test_short_element_fails(tmp_path, root):
    bad = tmp_path / "short.spice"
    bad.write_text((root / CASE).read_text().replace("RwB1 B B_n1 15", "RwB1 B B_n1"))
    with pytest.raises(MeasureError, match="needs two nodes and a value"):
        loads(bad, ["B"], "pair")


def test_missing_inputs_fail(tmp_path, root):
    with pytest.raises(MeasureError, match="no such netlist"):
        loads(tmp_path / "none.spice", ["A"], "pair")
    with pytest.raises(MeasureError, match="no subcircuit other"):
        loads(root / CASE, ["A"], "other")
    with pytest.raises(MeasureError, match="C is not a port"):
        loads(root / CASE, ["C"], "pair")
    cut = tmp_path / "cut.spice"
    cut.write_text((root / CASE).read_text().replace(".ends pair", ""))
    with pytest.raises(MeasureError, match="has no .ends"):
        loads(cut, ["A"], "pair")


def test_net_without_wiring_fails(tmp_path):
    bare = tmp_path / "bare.spice"
    bare.write_text(".subckt bare A VSS\nX0 A A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends bare\n")
    with pytest.raises(MeasureError, match="net A carries no wiring"):
        loads(bare, ["A"], "bare")


def test_command_line(root, capsys):
    print("python -m wiscell wiring on the two-net case, then on a net that is no port and on a missing netlist")
    capsys.readouterr()
    assert cli.main(["wiring", str(root / CASE), "pair", "A", "B"]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "A: 4.00 fF of wiring (3.50 fF to VSS, 0.50 fF to other nets, 0.50 fF of them to B) over 3 pieces",
        "B: 4.50 fF of wiring (4.00 fF to VSS, 0.50 fF to other nets, 0.50 fF of them to A) over 2 pieces",
    ]
    assert cli.main(["wiring", str(root / CASE), "pair", "C"]) == 1
    assert "C is not a port of pair" in capsys.readouterr().err
    assert cli.main(["wiring", str(root / "tests/cases/none.spice"), "pair", "A"]) == 1
    assert "no such netlist" in capsys.readouterr().err
