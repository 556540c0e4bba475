"""Scaling of an extracted netlist's wiring for the corner crossing study"""

import pytest

from wiscell.parasitics import ParasiticsError, main, scale

NETLIST = """* made-up extraction
.subckt cell A B
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 A A__n1 100
Cw0 A__n1 B 2e-16
Cw1 A VSS 1e-15
.ends
"""


def test_every_wiring_element_is_scaled_and_nothing_else():
    text = scale(NETLIST, 2.0, 0.5)
    assert "Rw0 A A__n1 200" in text
    assert "Cw0 A__n1 B 1e-16" in text
    assert "Cw1 A VSS 5e-16" in text
    assert "X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15" in text


@pytest.mark.parametrize("line, message", [
    ("Rw1 A B", "needs a name, two nets and a value"),
    ("Cw2 A B 1e-15x", "is not a value"),
    ("Cw2 A B -1e-15", "not a positive value"),
])
def test_garbled_elements_fail(line, message):
    with pytest.raises(ParasiticsError, match=message):
        scale(NETLIST + line + "\n", 1.0, 1.0)


def test_a_netlist_without_resistors_fails():
    with pytest.raises(ParasiticsError, match="0 wiring resistors"):
        scale(NETLIST.replace("Rw0 A A__n1 100\n", ""), 1.0, 1.0)


def test_a_factor_that_is_not_positive_fails():
    with pytest.raises(ParasiticsError, match="positive"):
        scale(NETLIST, 0.0, 1.0)


def test_missing_netlist_fails(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "2", "1"]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()
