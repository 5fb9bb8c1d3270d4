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


# ------------------------------------------------------------------
# Rows that must be refused
# ------------------------------------------------------------------

def write_case(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


CASE_LINES = CASE.read_text().splitlines()

REFUSED = [
    pytest.param([*CASE_LINES, CASE_LINES[1]],                     "line 9 repeats line 2",
                 id="repeated_line"),
    pytest.param([*CASE_LINES, CASE_LINES[5]],                     "line 9 repeats line 6",
                 id="repeated_statistic"),
    pytest.param([CASE_LINES[0], "decision_time,tt,36.4,ns,layout", *CASE_LINES[1:]],
                 "decision_time at 'tt' is given twice", id="repeated_row_falling"),
    pytest.param([*CASE_LINES[:2], "decision_time,tt,36.4,ns,layout", *CASE_LINES[2:]],
                 "decision_time at 'tt' is given twice", id="repeated_row_rising"),
    pytest.param([*CASE_LINES, "decision_time,tt ,36.2,ns,layout"],
                 "decision_time at 'tt ' is given twice", id="repeated_row_trailing_space"),
    pytest.param([*CASE_LINES, "decision_time_20mhz_0v5,tt tclk_ns=50 vdd=0.5,25.0,ns,layout"],
                 "decision_time_20mhz_0v5 at 'tt tclk_ns=50 vdd=0.5' is given twice",
                 id="repeated_row_with_conditions"),
    pytest.param([*CASE_LINES, "decision_time,tt_cold,40.1,ns"],   "line 9 has 4 fields, not 5",
                 id="short_row"),
    pytest.param([*CASE_LINES, "decision_time,tt_cold,40.1,ns,layout,x"],
                 "line 9 has 6 fields, not 5", id="extra_field"),
    pytest.param([*CASE_LINES, ",tt_cold,40.1,ns,layout"],         "line 9 has no row name",
                 id="empty_row_name"),
    pytest.param([*CASE_LINES, " ,tt_cold,40.1,ns,layout"],        "line 9 has no row name",
                 id="blank_row_name"),
    pytest.param([*CASE_LINES, "decision_time,,40.1,ns,layout"],   "line 9 has no place",
                 id="empty_place"),
    pytest.param([*CASE_LINES, "decision_time, ,40.1,ns,layout"],  "line 9 has no place",
                 id="blank_place"),
    pytest.param([*CASE_LINES[:3], "", *CASE_LINES[3:]],           "line 4 is empty",
                 id="empty_line"),
]


@pytest.mark.parametrize("lines, message", REFUSED)
def test_refused_row_fails(tmp_path, lines, message):
    path = write_case(tmp_path, lines)
    with pytest.raises(ResultsError, match=message):
        results.tables(results.read_values(path), CORNERS)


def test_both_ends_of_a_spread_are_kept(tmp_path):
    spread = ['offset_spread,"tt, 3sigma of 40 samples",-19.0,mV,layout',
              'offset_spread,"tt, 3sigma of 40 samples",28.0,mV,layout']
    path = write_case(tmp_path, [*CASE_LINES, *spread])
    statistics = dict(results.tables(results.read_values(path), CORNERS))[
        "Statistics and whole-cell figures"]
    assert [line.split()[-2] for line in statistics.splitlines()
            if line.startswith("offset_spread")] == ["-19", "28"]


# ------------------------------------------------------------------
# Statistics at a corner
# ------------------------------------------------------------------

@pytest.mark.parametrize("where", [
    "tt 40 samples sigma",
    "tt 40 Samples sigma",
    "tt samples=40",
    "tt sigma",
    "ss_hot tclk_ns=50 sigma",
], ids=["samples", "capital", "sample_count", "no_sample", "after_condition"])
def test_statistic_at_a_corner_stays_a_statistic(tmp_path, where):
    path = write_case(tmp_path, [*CASE_LINES, f"kickback,{where},0.48,mV,layout"])
    sections = dict(results.tables(results.read_values(path), CORNERS))
    statistics = sections.pop("Statistics and whole-cell figures")
    assert [line.split()[-2:] for line in statistics.splitlines()
            if line.startswith("kickback")] == [["0.48", "mV"]]
    assert where in statistics
    assert list(sections) == ["At the corners of the specification", "At tclk_ns=50 vdd=0.5"]
    assert not any("kickback" in body for body in sections.values())


def test_split_where_keeps_corner_and_conditions():
    assert results.split_where("tt", CORNERS) == ("tt", "")
    assert results.split_where("ss_hot tclk_ns=50 vdd=0.5", CORNERS) == (
        "ss_hot", "tclk_ns=50 vdd=0.5")
    assert results.split_where("ff_hot", CORNERS) == (None, "ff_hot")


# ------------------------------------------------------------------
# Figures of every mismatch sample
# ------------------------------------------------------------------

@pytest.mark.parametrize("values", [(0, 2, 1), (2, 0, 1), (1, 2, 0)],
                         ids=["rising", "falling", "middle_first"])
def test_samples_give_their_range(tmp_path, values):
    lines = [f"offset_extra_turns,tt sample {k},{value},,layout"
             for k, value in enumerate(values, 1)]
    path = write_case(tmp_path, [*CASE_LINES, *lines])
    sections = dict(results.tables(results.read_values(path), CORNERS))
    statistics = sections.pop("Statistics and whole-cell figures")
    found = [line for line in statistics.splitlines() if line.startswith("offset_extra_turns")]
    assert [line.split()[1:] for line in found] == [
        ["tt,", "least", "and", "greatest", "of", "3", "samples", "0", "to", "2"]]
    assert not any("offset_extra_turns" in body for body in sections.values())


def test_sample_given_twice_fails(tmp_path):
    lines = ["offset_extra_turns,tt sample 1,0,,layout", "offset_extra_turns,tt sample 1,2,,layout"]
    path = write_case(tmp_path, [*CASE_LINES, *lines])
    with pytest.raises(ResultsError, match="'tt sample 1' is given twice"):
        results.tables(results.read_values(path), CORNERS)
