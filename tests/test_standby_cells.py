# ------------------------------------------------------------------
# test_standby_cells.py   enable latch and level shifter schematics
# ------------------------------------------------------------------

import pytest

from kauprim import spice

from conftest import ROOT, make
from test_schematic import parameters, pwl, read_netlist
from test_window_schematic import loose_nets

NETLIST = ROOT / "build" / "netlist"

# ------------------------------------------------------------------
# Reference tables
# ------------------------------------------------------------------

STANDBY = ("en_sync", "level_shifter")

PMOS_MIN_L = 0.35

# ------------------------------------------------------------------
# Bench conditions, times in ns
# ------------------------------------------------------------------

# Supply and output load
VDD     = 0.6
LOAD_FF = 5

#   corner  temp
CORNERS = [
    ("tt",  27),
    ("ss", -40),
    ("ff",  85),
]

VSTBY_LEVELS = {"vstby_2vdd": 2 * VDD, "vstby_vdd": VDD}

# ENS must fall below a tenth of VDD this soon after EN falls, and must reach
# VDD/2 this soon after CLK falls with EN high.
CLEAR_NS  = 5
FOLLOW_NS = 20

# Y must cross VSTBY/2 within the low half of the 10 MHz clock.
SHIFT_NS = 50

# A single off pMOS of 0.42/0.35 um leaks 1.40 nA at tt 27 C, more than a
# quarter of the 5 nA standby budget of the block. Each cell is held to a tenth
# of the budget, so one such device left unstacked fails the check, and the two
# cells leave 4 nA for the rest of the block.
BLOCK_STANDBY_NA = 5
CELL_STANDBY_NA  = BLOCK_STANDBY_NA / 10

# Listed misses, keyed by test and case id, each with its measured figure
RESIZE = ("with junction capacitance at ss -40 C, and en_sync is to be resized for the "
          "level shifter load")
MISSES = {
    ("clear", "ss-clk_high"): f"ENS is 0.497 V before the clear, under 0.9 VDD, {RESIZE}",
    ("clear", "ss-clk_low"):  f"ENS falls below 0.1 VDD 5.46 ns after EN, over 5 ns, {RESIZE}",
}


def cases(test, combinations):
    marked = []
    for values in combinations:
        case = "-".join(str(value) for value in values if not isinstance(value, (int, float)))
        reason = MISSES.get((test, case))
        marks = [pytest.mark.xfail(raises=AssertionError, strict=True, reason=reason)] \
            if reason else []
        marked.append(pytest.param(*values, id=case, marks=marks))
    return marked


@pytest.fixture(scope="module")
def netlists():
    make("netlists")
    return {cell: read_netlist(NETLIST / f"{cell}.spice") for cell in STANDBY}


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

# Pins, devices and sizes are checked with the other cells in test_schematic.py

@pytest.mark.parametrize("cell", STANDBY)
def test_netlist_is_one_flat_cell(netlists, cell):
    cells, _ = netlists[cell]
    assert list(cells) == [cell]
    assert loose_nets(cells[cell]) == []
    for card in cells[cell]["cards"]:
        assert parameters(card[6:]).get("m", "1") == "1", card[0]


@pytest.mark.parametrize("cell", STANDBY)
def test_pmos_length(netlists, cell):
    lengths = {card[0]: float(parameters(card[6:])["L"])
               for card in netlists[cell][0][cell]["cards"] if card[5].endswith("pfet_01v8_lvt")}
    assert lengths
    assert {name: length for name, length in lengths.items() if length < PMOS_MIN_L} == {}


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def deck(title, corner, temp, cell, sources, load_nodes, measures, stop, step=0.05):
    return "\n".join([
        title,
        spice.model_lib(corner),
        f".include {NETLIST / f'{cell}.spice'}",
        f".temp {temp}",
        "",
        *sources,
        *(f"c{node} {node} 0 {LOAD_FF}f" for node in load_nodes),
        "",
        f".tran {step}n {stop}n",
        *measures,
        ".end",
        "",
    ])


def run(deck_text, folder, measures):
    names = [line.split()[2] for line in measures]
    return spice.run(deck_text, folder, timeout=240, figures=names)


def nanoseconds(seconds):
    return seconds * 1e9


# ------------------------------------------------------------------
# en_sync: clear
# ------------------------------------------------------------------

# EN passes during a whole low phase of the 10 MHz clock, CLK then rises or
# stays low, and EN falls
EN_RISE  = 10
CLK_RISE = 60
EN_FALL  = 90


@pytest.mark.parametrize("corner, temp, clock",
                         cases("clear", [(corner, temp, clock) for corner, temp in CORNERS
                                         for clock in ("clk_high", "clk_low")]))
def test_en_sync_clear(netlists, tmp_path, corner, temp, clock):
    clk_levels = [0, VDD] if clock == "clk_high" else [0, 0]
    sources = [
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        f"vclk clk 0 pwl({pwl(clk_levels, [CLK_RISE])})",
        f"ven en 0 pwl({pwl([0, VDD, 0], [EN_RISE, EN_FALL])})",
        "xdut clk en ens vdd vss en_sync",
    ]
    measures = [
        f".measure tran ens_before find v(ens) at={EN_FALL}n",
        f".measure tran follow when v(ens)={VDD / 2} rise=1 td={EN_RISE}n",
        f".measure tran clear when v(ens)={0.1 * VDD} fall=1 td={EN_FALL}n",
    ]
    title = f"en_sync clear with {clock.replace('_', ' ')} at {corner} {temp} C"
    figures = run(deck(title, corner, temp, "en_sync", sources, ["ens"], measures, EN_FALL + 30),
                  tmp_path / "clear", measures)

    # Count from the middle of the EN ramp
    follow_ns = nanoseconds(figures["follow"]) - (EN_RISE + 0.5)
    clear_ns = nanoseconds(figures["clear"]) - (EN_FALL + 0.5)
    print(f"\nen_sync {corner} {temp} C, {clock}: ENS at VDD/2 {follow_ns:.2f} ns after EN "
          f"rises, {figures['ens_before']:.3f} V before the clear, below {0.1 * VDD:.2f} V "
          f"{clear_ns:.2f} ns after EN falls")

    assert figures["ens_before"] > 0.9 * VDD
    assert clear_ns < CLEAR_NS


# ------------------------------------------------------------------
# en_sync: EN rising while CLK is high
# ------------------------------------------------------------------

# CLK rises, EN rises while CLK is high, and CLK falls
CLK_HIGH = 10
EN_LATE  = 30
CLK_LOW  = 80


@pytest.mark.parametrize("corner, temp", cases("hold", CORNERS))
def test_en_sync_waits_for_clk_low(netlists, tmp_path, corner, temp):
    sources = [
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        f"vclk clk 0 pwl({pwl([0, VDD, 0], [CLK_HIGH, CLK_LOW])})",
        f"ven en 0 pwl({pwl([0, VDD], [EN_LATE])})",
        "xdut clk en ens vdd vss en_sync",
    ]
    measures = [
        f".measure tran held max v(ens) from={EN_LATE}n to={CLK_LOW}n",
        f".measure tran follow when v(ens)={VDD / 2} rise=1 td={CLK_LOW}n",
    ]
    title = f"en_sync EN rising on CLK high at {corner} {temp} C"
    figures = run(deck(title, corner, temp, "en_sync", sources, ["ens"], measures, CLK_LOW + 50),
                  tmp_path / "hold", measures)

    follow_ns = nanoseconds(figures["follow"]) - (CLK_LOW + 0.5)
    print(f"\nen_sync {corner} {temp} C: ENS at most {1e3 * figures['held']:.1f} mV while CLK "
          f"is high, at VDD/2 {follow_ns:.2f} ns after CLK falls")

    assert figures["held"] < 0.1 * VDD
    assert follow_ns < FOLLOW_NS


# ------------------------------------------------------------------
# level_shifter: both edges
# ------------------------------------------------------------------

A_RISE = 20
A_FALL = 120


@pytest.mark.parametrize("corner, temp, supply",
                         cases("shift", [(corner, temp, supply) for corner, temp in CORNERS
                                         for supply in VSTBY_LEVELS]))
def test_level_shifter_edges(netlists, tmp_path, corner, temp, supply):
    vstby = VSTBY_LEVELS[supply]
    sources = [
        f"vvstby vstby 0 {vstby}",
        "vvss vss 0 0",
        f"va a 0 pwl({pwl([0, VDD, 0], [A_RISE, A_FALL])})",
        f"vab ab 0 pwl({pwl([VDD, 0, VDD], [A_RISE, A_FALL])})",
        "xdut a ab y yb vstby vss level_shifter",
    ]
    measures = [
        f".measure tran y_high find v(y) at={A_FALL}n",
        f".measure tran yb_low find v(yb) at={A_FALL}n",
        f".measure tran y_rise when v(y)={vstby / 2} rise=1 td={A_RISE}n",
        f".measure tran y_fall when v(y)={vstby / 2} fall=1 td={A_FALL}n",
        f".measure tran y_end find v(y) at={A_FALL + 80}n",
        f".measure tran yb_end find v(yb) at={A_FALL + 80}n",
    ]
    title = f"level_shifter to {vstby} V at {corner} {temp} C"
    figures = run(deck(title, corner, temp, "level_shifter", sources, ["y", "yb"], measures,
                       A_FALL + 80), tmp_path / "shift", measures)

    rise_ns = nanoseconds(figures["y_rise"]) - (A_RISE + 0.5)
    fall_ns = nanoseconds(figures["y_fall"]) - (A_FALL + 0.5)
    print(f"\nlevel_shifter {corner} {temp} C, VSTBY {vstby} V: Y rises in {rise_ns:.2f} ns, "
          f"falls in {fall_ns:.2f} ns")

    assert rise_ns < SHIFT_NS
    assert fall_ns < SHIFT_NS
    assert figures["y_high"] > 0.9 * vstby > 0.1 * vstby > figures["yb_low"]
    assert figures["yb_end"] > 0.9 * vstby > 0.1 * vstby > figures["y_end"]


# ------------------------------------------------------------------
# Standby leakage at tt 27 C
# ------------------------------------------------------------------

def supply_currents(tmp_path, title, cell, sources, supplies):
    """Mean current in nA drawn from each named source over a settled stretch."""
    measures = [f".measure tran i_{source} avg i({source}) from=50n to=100n"
                for source in supplies]
    figures = run(deck(title, "tt", 27, cell, sources, [], measures, 100, step=1),
                  tmp_path / "leakage", measures)
    return {source: -1e9 * figures[f"i_{source}"] for source in supplies}


@pytest.mark.parametrize("clock", ("clk_low", "clk_high"))
def test_en_sync_standby_leakage(netlists, tmp_path, clock):
    clk = VDD if clock == "clk_high" else 0
    sources = [
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        f"vclk clk 0 {clk}",
        "ven en 0 0",
        "xdut clk en ens vdd vss en_sync",
    ]
    currents = supply_currents(tmp_path, f"en_sync standby with {clock.replace('_', ' ')}",
                               "en_sync", sources, ["vvdd"])
    print(f"\nen_sync standby at tt 27 C, {clock}: {1e3 * currents['vvdd']:.1f} pA from VDD")

    assert 0 < currents["vvdd"] < CELL_STANDBY_NA


@pytest.mark.parametrize("supply", VSTBY_LEVELS)
def test_level_shifter_standby_leakage(netlists, tmp_path, supply):
    vstby = VSTBY_LEVELS[supply]
    sources = [
        f"vvstby vstby 0 {vstby}",
        "vvss vss 0 0",
        "va a 0 0",
        f"vab ab 0 {VDD}",
        "xdut a ab y yb vstby vss level_shifter",
    ]
    currents = supply_currents(tmp_path, f"level_shifter standby at {vstby} V", "level_shifter",
                               sources, ["vvstby", "vab"])
    total = currents["vvstby"] + currents["vab"]
    print(f"\nlevel_shifter standby at tt 27 C, VSTBY {vstby} V: "
          f"{1e3 * currents['vvstby']:.1f} pA from VSTBY, {1e3 * currents['vab']:.2f} pA "
          f"from VDD through AB")

    assert 0 < currents["vvstby"] < CELL_STANDBY_NA
    assert abs(currents["vab"]) < CELL_STANDBY_NA
    assert total < CELL_STANDBY_NA
