# ------------------------------------------------------------------
# test_width_study.py   input-pair width sweep and its trend
# ------------------------------------------------------------------

import math

import pytest

from kauprim import core_bench, width_study
from kauprim.sizing import Sizing
from kauprim.study import read_table
from kauprim.width_study import DESIGNS, Point, StudyError

from conftest import ROOT, make

NETLIST = ROOT / "build" / "netlist"

# Decision times that the committed table and a fresh sweep may differ by, for rounding
TABLE_TOLERANCE = 0.01

MODEL_FACTOR = 2

# Ratios that a model table regenerated from the rounded sweep column may differ by
RATIO_TOLERANCE = 0.005

# ------------------------------------------------------------------
# Netlist editing
# ------------------------------------------------------------------

SAMPLER = """\
.subckt sampler_core clkg INP INN san sap VDD VSS
XMINP san INP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMNL san sap VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
XMINN sap INN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1
.ends
"""


def cards(text):
    return {line.split()[0]: line.split() for line in text.splitlines()
            if line.startswith("X")}


def test_nmos_pair_is_resized_in_place():
    edited = cards(width_study.input_pair(SAMPLER, DESIGNS["modified_nmos"], 4))
    assert edited["XMINP"][:6] == ["XMINP", "san", "INP", "VSS", "VSS",
                                   "sky130_fd_pr__nfet_01v8_lvt"]
    assert "W=4" in edited["XMINP"] and "L=0.15" in edited["XMINP"]
    assert edited["XMINN"][:5] == ["XMINN", "sap", "INN", "VSS", "VSS"]
    assert edited["XMNL"] == cards(SAMPLER)["XMNL"]


def test_pmos_pair_moves_beside_the_latch_pmos():
    edited = cards(width_study.input_pair(SAMPLER, DESIGNS["modified_pmos"], 2))
    assert edited["XMINP"][:6] == ["XMINP", "san", "INP", "vlat", "VDD",
                                   "sky130_fd_pr__pfet_01v8_lvt"]
    assert edited["XMINN"][:6] == ["XMINN", "sap", "INN", "vlat", "VDD",
                                   "sky130_fd_pr__pfet_01v8_lvt"]
    assert "W=2" in edited["XMINN"] and "L=0.35" in edited["XMINN"]


def test_strongarm_pair_keeps_its_nodes():
    text = SAMPLER.replace("san INP VSS VSS", "tl INP vlat VDD").replace(
        "sap INN VSS VSS", "tr INN vlat VDD")
    edited = cards(width_study.input_pair(text, DESIGNS["strongarm"], 16))
    assert edited["XMINP"][:5] == ["XMINP", "tl", "INP", "vlat", "VDD"]
    assert edited["XMINN"][:5] == ["XMINN", "tr", "INN", "vlat", "VDD"]
    assert "W=16" in edited["XMINP"]


@pytest.mark.parametrize("text", [
    SAMPLER.replace("XMINN", "XMOUT"),
    SAMPLER + "XMINP san INP VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1\n",
    "",
], ids=["missing", "repeated", "empty"])
def test_input_pair_needs_each_device_once(text):
    with pytest.raises(StudyError, match="XMINP and XMINN"):
        width_study.input_pair(text, DESIGNS["modified_nmos"], 1)


@pytest.mark.parametrize("width", [0, -1, math.nan, math.inf])
def test_bad_width_is_rejected(width):
    with pytest.raises(StudyError, match="width"):
        width_study.input_pair(SAMPLER, DESIGNS["modified_nmos"], width)


def test_unknown_design_and_missing_netlist(tmp_path):
    with pytest.raises(StudyError, match="design"):
        width_study.run_point("nokit_sampler", 1, 0.01, tmp_path / "a")
    with pytest.raises(StudyError, match="missing"):
        width_study.run_point("strongarm", 1, 0.01, tmp_path / "b", netlist=tmp_path)


def test_deck_has_title_and_loads():
    text = width_study.deck(DESIGNS["strongarm"], "/tmp/sampler.spice", 2, 0.010)
    lines = text.splitlines()
    assert lines[0].startswith("* StrongARM") and "dv 10 mV" in lines[0]
    assert "xdut clk inp inn q qb vdd vss strongarm_sampler" in lines
    assert "cq q 0 5f" in lines and "cqb qb 0 5f" in lines


# ------------------------------------------------------------------
# Trend
# ------------------------------------------------------------------

def points(times, signs=None, widths=(1, 2, 4, 8)):
    signs = signs or [1] * len(times)
    return [Point("modified_pmos", width, 0.010, None, time, sign)
            for width, time, sign in zip(widths, times, signs)]


def test_minimum_inside_and_rise_just_past_the_limit():
    found = width_study.trend(points([20, 10, 15, 11.01]))
    assert (found.best_width, found.best_ns, found.widest_ns) == (2, 10, 11.01)
    assert found.inside and found.rises and not found.falls


def test_rise_just_short_of_the_limit():
    found = width_study.trend(points([20, 10, 15, 10.99]))
    assert found.inside and not found.rises


def test_minimum_at_either_end_in_both_orders():
    falling = width_study.trend(points([30, 20, 10, 5]))
    assert falling.best_width == 8 and falling.falls and not falling.inside
    rising = width_study.trend(points([5, 10, 20, 30]))
    assert rising.best_width == 1 and not rising.falls and not rising.inside


def test_undecided_and_wrong_points_count_as_longer():
    undecided = width_study.trend(points([20, 10, 15, None], signs=[1, 1, 1, 0]))
    assert undecided.inside and undecided.rises and undecided.widest_ns == math.inf
    wrong = width_study.trend(points([20, None, 8, 6], signs=[1, -1, 1, 1]))
    assert wrong.best_width == 8 and wrong.wrong == (2,) and not wrong.falls


def test_equal_neighbours_count_as_falling():
    falling = width_study.trend(points([30, 20, 20, 10]))
    assert falling.falls and falling.best_width == 8
    rising = width_study.trend(points([10, 20, 20, 30]))
    assert not rising.falls and rising.best_width == 1


def test_flat_end_neither_rises_nor_ends_at_the_widest():
    found = width_study.trend(points([30, 20, 10, 10]))
    assert (found.best_width, found.best_ns, found.widest_ns) == (4, 10, 10)
    assert found.falls and found.inside and not found.rises


@pytest.mark.parametrize("times, best_width", [
    ([20, 10, 10, 30], 2),
    ([30, 10, 10, 20], 2),
    ([20, 10, 15, 10], 2),
    ([10, 15, 10, 20], 1),
], ids=["adjacent", "adjacent_mirrored", "apart", "apart_mirrored"])
def test_tied_minima_take_the_narrowest_width(times, best_width):
    forward = width_study.trend(points(times))
    backward = width_study.trend(list(reversed(points(times))))
    assert forward.best_width == backward.best_width == best_width
    assert forward.best_ns == 10


def test_order_of_the_points_does_not_matter():
    forward = width_study.trend(points([20, 10, 15, 12]))
    backward = width_study.trend(list(reversed(points([20, 10, 15, 12]))))
    assert forward == backward


@pytest.mark.parametrize("bad, message", [
    (points([20, 10]), "three widths"),
    (points([20, 10, 15], widths=(1, 2, 2)), "once"),
    (points([20, -10, 15]), "positive"),
    (points([20, math.nan, 15]), "positive"),
    (points([20, 0, 15]), "positive"),
    (points([20, math.inf, 15]), "positive"),
    (points([20, 10, 15], signs=[1, 0, 1]), "needs sign \\+1"),
    (points([20, 10, 15], signs=[1, -1, 1]), "needs sign \\+1"),
    (points([20, None, 15], signs=[1, 2, 1]), "sign must be"),
    (points([20, None, 15], signs=[1, -2, 1]), "sign must be"),
    (points([None, None, None], signs=[0, 0, 0]), "no width decides"),
    (points([20, 10]) + [Point("strongarm", 4, 0.010, None, 9, 1)], "one design"),
    (points([20, 10]) + [Point("modified_pmos", 4, 0.200, None, 9, 1)], "one amplitude"),
], ids=["short", "repeated", "negative", "nan", "zero", "infinity", "time_at_sign_0",
        "time_at_sign_minus_1", "sign_2", "sign_minus_2", "undecided", "mixed",
        "two_amplitudes"])
def test_garbled_trend_input_fails(bad, message):
    with pytest.raises(StudyError, match=message):
        width_study.trend(bad)


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

def test_table_round_trip(tmp_path, monkeypatch):
    written = [Point("modified_nmos", 1, 0.010, 30.9, 36.4, 1),
               Point("modified_nmos", 0.5, 0.200, None, None, -1),
               Point("strongarm", 16, 0.200, 3.17, 14.1, 1)]
    monkeypatch.setattr(width_study, "model_decision", lambda *arguments: 40.0)
    path = tmp_path / "tables.rst"
    width_study.write_tables(written, path)
    assert path.read_text().startswith(width_study.HEADER)
    assert width_study.read_points(path) == written


@pytest.mark.parametrize("change, message", [
    (("36.4", "36,4"), "garbled"),
    (("36.4", "-36.4"), "not positive"),
    (("modified_nmos", "modified_xmos"), "garbled sweep row"),
    ((".. _width-sweep:", ".. _other:"), "no table"),
], ids=["comma", "negative", "design", "label"])
def test_garbled_table_fails(tmp_path, monkeypatch, change, message):
    monkeypatch.setattr(width_study, "model_decision", lambda *arguments: 40.0)
    path = tmp_path / "tables.rst"
    width_study.write_tables([Point("modified_nmos", 1, 0.010, 30.9, 36.4, 1)], path)
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(StudyError, match=message):
        width_study.read_points(path)


DECIDED = Point("modified_nmos", 1, 0.010, 30.9, 36.4, 1)


@pytest.mark.parametrize("written, message", [
    ([Point("modified_nmos", 1, 0.010, 30.9, 36.4, 7)],           "sign must be"),
    ([Point("modified_nmos", 1, 0.010, 30.9, None, 2)],           "sign must be"),
    ([Point("modified_nmos", 1, 0.010, 30.9, None, -2)],          "sign must be"),
    ([Point("modified_nmos", 0, 0.010, 30.9, 36.4, 1)],           "width must be"),
    ([Point("modified_nmos", math.nan, 0.010, 30.9, 36.4, 1)],    "width must be"),
    ([Point("modified_nmos", math.inf, 0.010, 30.9, 36.4, 1)],    "width must be"),
    ([Point("modified_nmos", 1, -0.010, 30.9, 36.4, 1)],          "dv must be"),
    ([Point("modified_nmos", 1, 0, 30.9, 36.4, 1)],               "dv must be"),
    ([DECIDED, DECIDED],                                          "given twice"),
    ([DECIDED, Point("modified_nmos", 1, 0.010, 30.9, 36.5, 1)],  "given twice"),
    ([Point("modified_nmos", 1, 0.010, 30.9, 36.5, 1), DECIDED],  "given twice"),
    ([Point("modified_nmos", 1, 0.010, 30.9, 36.4, 0)],           "needs sign \\+1"),
    ([Point("modified_nmos", 1, 0.010, 30.9, 36.4, -1)],          "needs sign \\+1"),
], ids=["sign_7", "sign_2", "sign_minus_2", "width_0", "width_nan", "width_infinity",
        "dv_negative", "dv_0", "repeated_equal", "repeated_rising", "repeated_falling",
        "time_at_sign_0", "time_at_sign_minus_1"])
def test_garbled_point_in_table_fails(tmp_path, monkeypatch, written, message):
    monkeypatch.setattr(width_study, "model_decision", lambda *arguments: 40.0)
    path = tmp_path / "tables.rst"
    width_study.write_tables(written, path)
    with pytest.raises(StudyError, match=message):
        width_study.read_points(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        width_study.read_points(tmp_path / "absent.rst")


def test_model_table_covers_the_compared_width_only(monkeypatch):
    monkeypatch.setattr(width_study, "model_decision", lambda *arguments: 40.0)
    measured = [Point("modified_nmos", 1, 0.010, 30.9, 36.4, 1),
                Point("modified_nmos", 2, 0.010, 27.6, 33.6, 1),
                Point("strongarm", 1, 0.010, 19.7, 28.8, 1),
                Point("modified_pmos", 1, 0.200, None, None, 0)]
    rows = read_table(".. _model:\n\n" + width_study.model_table(measured), "model")
    assert rows == [["modified_nmos", "1", "10", "36.4", "40", "1.1"],
                    ["modified_pmos", "1", "200", "never", "40", "n/a"]]


def test_committed_model_table_is_current():
    text = width_study.TABLES.read_text()
    assert text.startswith(width_study.HEADER)
    committed = read_table(text, "width-model")
    fresh = read_table(".. _width-model:\n\n" + width_study.model_table(width_study.read_points()),
                       "width-model")

    expected = {(name, f"{dv * 1e3:g}") for name, design in DESIGNS.items()
                if design.cell == "first_sampler" for dv in width_study.AMPLITUDES}
    assert {(row[0], row[2]) for row in committed} == expected
    assert len(committed) == len(expected)
    assert [row[:5] for row in fresh] == [row[:5] for row in committed]

    # The committed ratio was taken from the unrounded sweep time
    for new, old in zip(fresh, committed):
        if "n/a" in (new[5], old[5]):
            assert new[5] == old[5], old
        else:
            assert float(old[5]) == pytest.approx(float(new[5]), rel=RATIO_TOLERANCE), old


def test_plot_is_drawn(tmp_path):
    path = tmp_path / "width.png"
    width_study.plot(width_study.read_points(), path)
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ------------------------------------------------------------------
# Sweep at tt 27 C
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def swept(tmp_path_factory):
    make("netlists")
    return width_study.sweep(tmp_path_factory.mktemp("width"), jobs=2)


def test_sweep_matches_committed_table(swept):
    committed = {(point.design, point.width, point.dv): point
                 for point in width_study.read_points()}
    assert set(committed) == {(point.design, point.width, point.dv) for point in swept}
    for point in swept:
        stored = committed[(point.design, point.width, point.dv)]
        assert point.sign == stored.sign, point
        for figure in ("t_latch_ns", "t_decide_ns"):
            fresh, kept = getattr(point, figure), getattr(stored, figure)
            assert (fresh is None) == (kept is None), (point, figure)
            if fresh is not None:
                assert fresh == pytest.approx(kept, rel=TABLE_TOLERANCE), (point, figure)


def trend_of(swept, name, dv):
    return width_study.trend(width_study.select(swept, name, dv, width_study.WIDTHS))


@pytest.mark.parametrize("name, dv", [
    pytest.param("modified_nmos", 0.010, marks=pytest.mark.xfail(
        strict=True, reason="the nMOS pair carries a small share of the latch current at "
                            "vcm = 0.3 V, so the rise from the minimum of 38.0 ns at 8 um to "
                            "39.7 ns at 16 um is 4.4 %")),
    pytest.param("modified_nmos", 0.200, marks=pytest.mark.xfail(
        strict=True, reason="the nMOS pair carries a small share of the latch current at "
                            "vcm = 0.3 V, so its decision time levels off at 18.0 ns from 8 um, "
                            "is shortest at 16 um and turns only beyond it")),
    ("modified_pmos", 0.010),
    pytest.param("modified_pmos", 0.200, marks=pytest.mark.xfail(
        strict=True, reason="the logic after the latch dominates at 200 mV, so the rise "
                            "from the minimum of 14.5 ns at 2 um to 16.0 ns at 16 um is 9.8 %")),
], ids=["nmos_10mV", "nmos_200mV", "pmos_10mV", "pmos_200mV"])
def test_modified_sampler_has_its_minimum_inside(swept, name, dv):
    found = trend_of(swept, name, dv)
    print(f"\n{name} at {dv * 1e3:g} mV: shortest {found.best_ns:.3g} ns at "
          f"{found.best_width:g} um, {found.widest_ns:.3g} ns at 16 um")
    assert found.inside and found.rises, found


@pytest.mark.parametrize("dv", [
    0.010,
    pytest.param(0.200, marks=pytest.mark.xfail(
        strict=True, reason="the StrongARM levels off at 17 ns from 4 um and is 0.5 ns "
                            "slower at 16 um than at 8 um")),
], ids=["10mV", "200mV"])
def test_strongarm_falls_over_the_sweep(swept, dv):
    found = trend_of(swept, "strongarm", dv)
    assert found.falls, found


@pytest.mark.parametrize("name", ["strongarm", "modified_nmos", "modified_pmos"])
def test_no_point_decides_wrongly(swept, name):
    wrong = [(point.width, point.dv) for point in swept
             if point.design == name and point.sign == -1]
    assert wrong == []


@pytest.mark.parametrize("name", ["modified_nmos", "modified_pmos"])
@pytest.mark.parametrize("dv", width_study.AMPLITUDES, ids=["10mV", "200mV"])
def test_model_decision_within_factor_of_two(swept, name, dv):
    point, = width_study.select(swept, name, dv, (width_study.COMPARED_WIDTH,))
    model = width_study.model_decision(name, point.width, dv)
    assert point.t_decide_ns is not None
    ratio = model / point.t_decide_ns
    print(f"\n{name} {point.width:g} um {dv * 1e3:g} mV: sweep {point.t_decide_ns:.3g} ns, "
          f"model {model:.3g} ns, ratio {ratio:.2f}")
    assert 1 / MODEL_FACTOR <= ratio <= MODEL_FACTOR


def test_latch_time_against_core_bench(swept, tmp_path):
    point, = width_study.select(swept, "modified_nmos", 0.010, (1,))
    bench = core_bench.latch_time(Sizing(), "tt", 27, 0.010, tmp_path / "core", junctions=True)
    ratio = point.t_latch_ns / bench.t_latch_ns
    print(f"\nnMOS pair 1 um at 10 mV: sweep {point.t_latch_ns:.3g} ns, "
          f"core bench {bench.t_latch_ns:.3g} ns")
    assert bench.sign == 1
    assert 0.8 <= ratio <= 1.25
