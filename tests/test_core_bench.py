# ------------------------------------------------------------------
# test_core_bench.py   transient benches of the schematic core
# ------------------------------------------------------------------

import functools
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from kauprim import core_bench, spice
from kauprim.core_bench import LatchResult
from kauprim.sizing import Sizing
from kauprim.spice import SpiceError

from conftest import stand_in

NMOS = Sizing()
PMOS = Sizing(input_pair="pmos", l_in=0.35, w_in=2)
DV   = 0.010

# Windows of about twice and a sixth of the nMOS latch time at 10 mV
SHORT_NS = 60
TINY_NS  = 5

FIGURES = {
    "t_clkg": "2.05e-08",
    "t_win":  "4.9e-08",
    "d_win":  "0.3",
    "dip":    "-0.035",
    "vm":     "0.32",
    "i_eval": "2.3e-07",
}


def core_cards(deck):
    """Map each X card of the deck to its words and its name=value parameters."""
    cards = {}
    for line in deck.splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            nodes = [word for word in words if "=" not in word]
            values = dict(word.split("=", 1) for word in words if "=" in word)
            cards[words[0]] = (nodes, values)
    return cards


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

@pytest.mark.parametrize("sizing", [NMOS, PMOS], ids=["nmos", "pmos"])
def test_deck_cards_follow_sizing(sizing):
    cards = core_cards(core_bench.core_deck(sizing, "tt", 27, DV))

    for name, kind, drain, gate, source, bulk, width, length in sizing.devices():
        nodes, values = cards[f"X{name}"]
        assert nodes[1:] == [drain.lower(), gate.lower(), source.lower(), bulk.lower(),
                             f"sky130_fd_pr__{kind}"], name
        assert float(values["W"]) == pytest.approx(width), name
        assert float(values["L"]) == pytest.approx(length), name
        assert values["nf"] == "1", name
        assert not {"ad", "as", "pd", "ps"} & set(values), name


def test_deck_junctions():
    cards = core_cards(core_bench.core_deck(PMOS, "tt", 27, DV, junctions=True))

    for name, *_, width, _length in PMOS.devices():
        _, values = cards[f"X{name}"]
        for key, expected in [("ad", 0.29 * width), ("as", 0.29 * width),
                              ("pd", 2 * width + 0.58), ("ps", 2 * width + 0.58)]:
            assert float(values[key]) == pytest.approx(expected), f"{name} {key}"


def test_deck_title_and_wire():
    deck = core_bench.core_deck(Sizing(wire_ff=20), "ss", -40, DV)
    lines = deck.splitlines()

    assert lines[0] == "* latch core, nmos input pair 1 um, dv 10 mV, ss -40 C"
    assert "cwire_san san vss 20f" in lines
    assert "cwire_sap sap vss 20f" in lines


# ------------------------------------------------------------------
# Decisions
# ------------------------------------------------------------------

def test_sign_follows_input(tmp_path):
    points = [(sizing, "tt", 27, sign * DV) for sizing in (NMOS, PMOS) for sign in (1, -1)]
    results = core_bench.latch_times(points, tmp_path, jobs=2)

    for (sizing, _, _, dv), result in zip(points, results):
        label = f"{sizing.input_pair} {dv * 1e3:+g} mV: {result}"
        assert result.sign == (1 if dv > 0 else -1), label
        assert result.t_latch_ns is not None and math.isfinite(result.t_latch_ns), label
        assert result.t_latch_ns > 0, label


# With dv = 0 the latch still resolves from numerical asymmetry, but only late
# (after 100 ns at tt 27 C in a 200 ns window), so it is run in the short window.
def test_zero_input_does_not_resolve_where_input_does(tmp_path):
    points = [(NMOS, "tt", 27, DV), (NMOS, "tt", 27, 0.0)]
    driven, idle = core_bench.latch_times(points, tmp_path, jobs=2, t_eval_ns=SHORT_NS)

    assert driven.sign == 1 and driven.t_latch_ns is not None, driven
    assert idle.t_latch_ns is None and idle.sign == 0, idle


def test_wire_load_slows_the_latch(tmp_path):
    points = [(NMOS, "tt", 27, DV), (Sizing(wire_ff=20), "tt", 27, DV)]
    bare, loaded = core_bench.latch_times(points, tmp_path, jobs=2)

    assert bare.t_latch_ns is not None and loaded.t_latch_ns is not None, (bare, loaded)
    assert loaded.t_latch_ns > 1.5 * bare.t_latch_ns, (bare, loaded)


# ------------------------------------------------------------------
# Unresolved and faulty runs
# ------------------------------------------------------------------

def test_unresolved_run_reports_none(tmp_path):
    result = core_bench.latch_time(NMOS, "tt", 27, DV, tmp_path / "tiny", t_eval_ns=TINY_NS)

    assert isinstance(result, LatchResult)
    assert result.t_latch_ns is None, result
    assert result.sign == 0, result


@pytest.mark.parametrize("figure, value", [("vm", None), ("t_win", None), ("d_win", "0.3.1")],
                         ids=["vm_absent", "t_win_absent", "d_win_garbled"])
def test_faulty_figure_fails(tmp_path, monkeypatch, figure, value):
    lines = [f"{name} = {value if name == figure else text}"
             for name, text in FIGURES.items() if name != figure or value is not None]
    ngspice = stand_in(tmp_path, lines)
    monkeypatch.setattr(spice, "run", functools.partial(spice.run, ngspice=ngspice))

    with pytest.raises(SpiceError, match=f"figure {figure} is"):
        core_bench.latch_time(NMOS, "tt", 27, DV, tmp_path / "run")


# The run stops at 221 ns, so a crossing after 220 ns is the forced one
@pytest.mark.parametrize("t_win, d_win, t_latch_ns, sign", [
    ("4.9e-08",     "0.3",  28.5,  1),
    ("4.9e-08",     "-0.3", 28.5,  -1),
    ("2.199e-07",   "0.3",  199.4, 1),
    ("2.2098e-07",  "0.12", None,  0),
], ids=["sap", "san", "late", "forced"])
def test_stand_in_figures(tmp_path, monkeypatch, t_win, d_win, t_latch_ns, sign):
    figures = dict(FIGURES, t_win=t_win, d_win=d_win)
    ngspice = stand_in(tmp_path, [f"{name} = {text}" for name, text in figures.items()])
    monkeypatch.setattr(spice, "run", functools.partial(spice.run, ngspice=ngspice))

    result = core_bench.latch_time(NMOS, "tt", 27, DV, tmp_path / "run")
    assert result.sign == sign
    if t_latch_ns is None:
        assert result.t_latch_ns is None
    else:
        assert result.t_latch_ns == pytest.approx(t_latch_ns)
    assert result.dip_mv == pytest.approx(-35)
    assert result.i_eval_ua == pytest.approx(0.23)


# ------------------------------------------------------------------
# Repeated clock, kickback and shift
# ------------------------------------------------------------------

def source_points(deck, name):
    """Time in ns and level of each corner of a pwl source of the deck."""
    line = next(line for line in deck.splitlines() if line.split()[:1] == [name])
    words = line.split("pwl(", 1)[1].rstrip(")").split()
    times, levels = words[::2], words[1::2]
    return [(float(time.rstrip("n")), float(level)) for time, level in zip(times, levels)]


def test_deck_single_fall_in_a_long_window():
    deck = core_bench.core_deck(NMOS, "tt", 27, DV, t_eval_ns=1000)

    assert source_points(deck, "vclkg") == [(0, 0.6), (20, 0.6), (21, 0)]


def test_deck_repeated_clock_and_swap():
    deck = core_bench.core_deck(NMOS, "tt", 27, DV, cycles=2, alternate=True)

    assert source_points(deck, "vclkg") == [(0, 0.6), (50, 0.6), (51, 0), (100, 0), (101, 0.6),
                                            (150, 0.6), (151, 0)]
    inp = source_points(deck, "vinp")
    assert [time for time, _ in inp] == [0, 99, 99.1]
    assert [level for _, level in inp] == pytest.approx([0.305, 0.305, 0.295])
    assert ".tran 0.05n 200n 0 0.05n" in deck.splitlines()
    assert ".measure tran i_period avg v(supply) from=100n to=200n" in deck.splitlines()


def test_deck_source_resistors():
    lines = core_bench.core_deck(NMOS, "tt", 27, DV, source_ohm=10e3).splitlines()

    assert "vinp inp_src 0 0.305" in lines
    assert "rinp inp_src inp 10000" in lines
    assert "rinn inn_src inn 10000" in lines
    assert any(line.startswith(".measure tran kick param=") for line in lines)


def test_deck_shift_source_feeds_mnr_gate():
    deck = core_bench.core_deck(NMOS, "tt", 27, DV, shift_mv=10)
    cards = core_cards(deck)

    gate = cards["XMNR"][0][2]
    assert gate not in ("san", "sap")
    assert all(nodes[2] != gate for name, (nodes, _) in cards.items() if name != "XMNR")
    shift = [line.split() for line in deck.splitlines() if line.split()[:1] == ["vshift"]]
    assert shift == [["vshift", gate, "san", "0.01"]]


def test_kick_needs_the_source_resistors(tmp_path):
    with ThreadPoolExecutor(max_workers=2) as pool:
        driven = pool.submit(core_bench.kickback, NMOS, "tt", 27, DV, tmp_path / "driven",
                             source_ohm=0)
        fed = pool.submit(core_bench.kickback, NMOS, "tt", 27, DV, tmp_path / "fed",
                          source_ohm=10e3)
        driven, fed = driven.result(), fed.result()

    assert 0 <= driven < 1e-3, driven
    assert fed > 1e-3, fed


def test_alternate_inputs_toggle_the_decision(tmp_path):
    result = core_bench.supply_current(NMOS, "tt", 27, DV, tmp_path / "run", cycles=2)

    assert result.signs == (1, -1), result
    assert result.i_period_ua > 0, result


# ------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------

def test_bracket_without_trip_raises(tmp_path):
    with pytest.raises(core_bench.BenchError, match="does not hold the trip point"):
        core_bench.trip_point(NMOS, "tt", 27, 0, tmp_path, 5, 20, t_eval_ns=SHORT_NS)


def test_unresolved_trip_runs_raise(tmp_path, monkeypatch):
    figures = dict(FIGURES, t_win="2.2098e-07")
    ngspice = stand_in(tmp_path, [f"{name} = {text}" for name, text in figures.items()])
    monkeypatch.setattr(spice, "run", functools.partial(spice.run, ngspice=ngspice))

    with pytest.raises(core_bench.BenchError, match="did not resolve"):
        core_bench.trip_point(NMOS, "tt", 27, 0, tmp_path / "trip", -20, 20,
                              t_eval_ns=core_bench.EVAL_NS)
