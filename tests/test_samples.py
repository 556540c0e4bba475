"""Mismatch statistics of a values.csv"""

import pytest

from wiscell.cli import main
from wiscell.measure.curves import MeasureError
from wiscell.measure.samples import summarise

HEADER = "row,where,value,unit,netlist\n"


def write(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return path


def test_mean_sigma_least_and_greatest(tmp_path):
    path = write(tmp_path, "read_snm,tt,395.0,mV,layout\n"
                           "read_snm_mc,tt sample 1,300.0,mV,layout\n"
                           "read_snm_mc,tt sample 2,200.0,mV,layout\n"
                           "read_snm_mc,tt sample 3,400.0,mV,layout\n")
    (summary,) = summarise(path)
    assert summary.count == 3
    assert summary.mean == pytest.approx(300.0)
    assert summary.sigma == pytest.approx(100.0)
    assert (summary.least, summary.least_at) == (200.0, "tt sample 2")
    assert (summary.greatest, summary.greatest_at) == (400.0, "tt sample 3")


def test_least_and_greatest_in_both_orders(tmp_path):
    first = summarise(write(tmp_path, "a,tt sample 1,1.0,mV,layout\na,tt sample 2,2.0,mV,layout\n"))[0]
    second = summarise(write(tmp_path, "a,tt sample 1,2.0,mV,layout\na,tt sample 2,1.0,mV,layout\n"))[0]
    assert (first.least, first.greatest) == (second.least, second.greatest) == (1.0, 2.0)
    assert (first.least_at, second.least_at) == ("tt sample 1", "tt sample 2")


def test_rows_are_kept_apart(tmp_path):
    path = write(tmp_path, "a,tt sample 1,1.0,mV,layout\nb,tt sample 1,5.0,mV,layout\n"
                           "a,tt sample 2,3.0,mV,layout\nb,tt sample 2,7.0,mV,layout\n")
    means = {summary.row: summary.mean for summary in summarise(path)}
    assert means == {"a": 2.0, "b": 6.0}


@pytest.mark.parametrize("text, message", [
    ("a,tt,1.0,mV,layout\n", "no mismatch samples"),
    ("a,tt sample 1,1.0,mV,layout\n", "1 sample, too few"),
    ("a,tt sample 1,x,mV,layout\na,tt sample 2,1.0,mV,layout\n", "not a number"),
    ("a,tt sample 1,inf,mV,layout\na,tt sample 2,1.0,mV,layout\n", "not a finite number"),
    ("a,tt sample 1\na,tt sample 2,1.0,mV,layout\n", "does not match the header"),
])
def test_garbled_values_fail(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        summarise(write(tmp_path, text))


def test_missing_file_and_header_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such values file"):
        summarise(tmp_path / "absent.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,value\na,1.0\n")
    with pytest.raises(MeasureError, match="header does not name"):
        summarise(path)


def test_command_prints_and_fails(tmp_path, capsys):
    path = write(tmp_path, "a,tt sample 1,1.0,mV,layout\na,tt sample 2,3.0,mV,layout\n")
    assert main(["samples", str(path)]) == 0
    assert "a: 2 samples, mean 2.00 mV" in capsys.readouterr().out
    assert main(["samples", str(tmp_path / "absent.csv")]) == 1
