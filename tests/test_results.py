# ------------------------------------------------------------------
# test_results.py   tables of the sign-off figures
# ------------------------------------------------------------------

import pytest

from kauprim import results
from kauprim.results import ResultsError

from conftest import ROOT

CASE    = ROOT / "tests" / "cases" / "results" / "values.csv"
CORNERS = ["tt", "tt_cold", "ss_hot"]


def test_tables_put_each_corner_in_a_line(tmp_path):
    path = tmp_path / "tables.rst"
    results.write(results.read_values(CASE), CORNERS, path)
    text = path.read_text()
    assert text.startswith(results.HEADER)

    sections = dict(results.tables(results.read_values(CASE), CORNERS))
    main = sections["At the corners of the specification"].splitlines()
    assert main[1].split() == ["Corner", "decision_time", "(ns)", "decision_errors"]
    assert [line.split() for line in main[3:5]] == [["tt", "36.3", "0"], ["ss_hot", "41.2", "2"]]
    assert "tt_cold" not in sections["At the corners of the specification"]
    assert "24" in sections["At tclk_ns=50 vdd=0.5"]
    statistics = sections["Statistics and whole-cell figures"]
    assert "tt, sigma of 40 samples" in statistics and "390" in statistics


def test_committed_tables_read_back():
    text = (ROOT / "doc" / "results_tables.rst").read_text()
    assert text.startswith(results.HEADER)
    assert "decision_time (ns)" in text and "kickback (mV)" in text


@pytest.mark.parametrize("change, message", [
    (("36.3", "fast"), "not a number"),
    (("36.3", "nan"), "garbled row"),
    (("row,where,value,unit,netlist", "row,place,value,unit,netlist"), "columns must be"),
], ids=["word", "nan", "header"])
def test_garbled_values_fail(tmp_path, change, message):
    path = tmp_path / "values.csv"
    path.write_text(CASE.read_text().replace(*change, 1))
    with pytest.raises(ResultsError, match=message):
        results.read_values(path)


def test_missing_and_empty_values_fail(tmp_path):
    with pytest.raises(ResultsError, match="missing"):
        results.read_values(tmp_path / "absent.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ResultsError, match="holds no figure"):
        results.read_values(empty)
