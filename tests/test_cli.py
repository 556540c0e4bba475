"""python -m wiscell build"""

from pathlib import Path

from wiscell import cli
from wiscell.primitives.device import FingerDevice


def test_build_every_cell(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "TIMING_TABLE", Path(__file__).parent / "cases/timing/checks.csv")
    assert cli.main(["build", "--out", str(tmp_path)]) == 0
    for cell in ("wiscell_bitcell", "wiscell_tap", "wiscell_devtest"):
        for folder, suffix in (("gds", "gds"), ("spice", "spice"), ("lef", "lef")):
            assert (tmp_path / folder / f"{cell}.{suffix}").is_file()
    for cell in ("wiscell_column16", "wiscell_array8x8"):
        assert (tmp_path / "verilog" / f"{cell}.v").is_file()
    assert "built wiscell_bitcell: 2.660 x 3.925 um" in capsys.readouterr().out


def test_build_unknown_cell_writes_nothing(tmp_path, capsys):
    assert cli.main(["build", "--out", str(tmp_path), "nosuchcell"]) == 2
    assert "no cell named nosuchcell" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


class BrokenCell:
    """A cell whose drawing breaks a rule."""

    name = "broken"

    def layout(self):
        return FingerDevice("n", 420, 140).layout()

    def netlist(self):
        return None


def test_build_rule_error_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(cli, "catalogue", lambda: [BrokenCell()])
    assert cli.main(["build", "--out", str(tmp_path)]) == 1
    assert "finger length = 140 nm is below the minimum of 150 nm" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())
