# ------------------------------------------------------------------
# test_schematic.py   cell netlists and phase sampler transients
# ------------------------------------------------------------------

import pytest

from kauprim import spice

from conftest import ROOT, make

NETLIST = ROOT / "build" / "netlist"
CELLS   = ("sampler_core", "buffer", "nor_sr_latch", "first_sampler", "strongarm_sampler",
           "window_core", "tap_buffer", "sr_latch", "phase_sampler", "en_sync", "level_shifter")

# ------------------------------------------------------------------
# Reference tables
# ------------------------------------------------------------------

PINS = {
    "sampler_core":  "clkg INP INN san sap VDD VSS",
    "buffer":        "A Y VDD VSS",
    "nor_sr_latch":  "S R QL QLB VDD VSS",
    "first_sampler": "CLK INP INN Q QB VDD VSS",
    "phase_sampler": "CLK INP INN Q QB VDD VSS",
    "strongarm_sampler": "CLK INP INN Q QB VDD VSS",
    "window_core":   "clkg INP INN san sap san_mid sap_mid VDD VSS",
    "tap_buffer":    "A mid Y VDD VSS",
    "sr_latch":      "S R QL QLB VDD VSS",
    "en_sync":       "CLK EN ENS VDD VSS",
    "level_shifter": "A AB Y YB VSTBY VSS",
}

# name, kind, drain, gate, source, bulk, W um, L um
DEVICES = {
    "sampler_core": [
        ("MCLK", "pfet", "vlat", "clkg", "VDD",  "VDD", 4,    0.5),
        ("MPL",  "pfet", "san",  "sap",  "vlat", "VDD", 2,    0.35),
        ("MPR",  "pfet", "sap",  "san",  "vlat", "VDD", 2,    0.35),
        ("MNL",  "nfet", "san",  "sap",  "VSS",  "VSS", 1,    0.15),
        ("MNR",  "nfet", "sap",  "san",  "VSS",  "VSS", 1,    0.15),
        ("MINP", "nfet", "san",  "INP",  "VSS",  "VSS", 1,    0.15),
        ("MINN", "nfet", "sap",  "INN",  "VSS",  "VSS", 1,    0.15),
        ("MRL",  "nfet", "san",  "clkg", "VSS",  "VSS", 1,    0.15),
        ("MRR",  "nfet", "sap",  "clkg", "VSS",  "VSS", 1,    0.15),
    ],
    "buffer": [
        ("MN1",  "nfet", "mid",  "A",    "VSS",  "VSS", 1,    0.15),
        ("MP1",  "pfet", "mid",  "A",    "VDD",  "VDD", 0.42, 0.35),
        ("MN2",  "nfet", "Y",    "mid",  "VSS",  "VSS", 1,    0.15),
        ("MP2",  "pfet", "Y",    "mid",  "VDD",  "VDD", 0.42, 0.35),
    ],
    "nor_sr_latch": [
        ("MNA1", "nfet", "QL",   "R",    "VSS",  "VSS", 1,    0.15),
        ("MNA2", "nfet", "QL",   "QLB",  "VSS",  "VSS", 1,    0.15),
        ("MPA1", "pfet", "pa",   "R",    "VDD",  "VDD", 1,    0.35),
        ("MPA2", "pfet", "QL",   "QLB",  "pa",   "VDD", 1,    0.35),
        ("MNB1", "nfet", "QLB",  "S",    "VSS",  "VSS", 1,    0.15),
        ("MNB2", "nfet", "QLB",  "QL",   "VSS",  "VSS", 1,    0.15),
        ("MPB1", "pfet", "pb",   "S",    "VDD",  "VDD", 1,    0.35),
        ("MPB2", "pfet", "QLB",  "QL",   "pb",   "VDD", 1,    0.35),
    ],
    "first_sampler": [
        ("MCKN", "nfet", "clkg", "CLK",  "VSS",  "VSS", 2,    0.15),
        ("MCKP", "pfet", "clkg", "CLK",  "VDD",  "VDD", 2,    0.35),
    ],
    "phase_sampler": [
        ("MCKN", "nfet", "clkg", "CLK",  "VSS",  "VSS", 4,    0.5),
        ("MCKP", "pfet", "clkg", "CLK",  "VDD",  "VDD", 1,    0.5),
    ],
    "strongarm_sampler": [
        ("MCKN", "nfet", "clkg", "CLK",  "VSS",  "VSS", 2,    0.15),
        ("MCKP", "pfet", "clkg", "CLK",  "VDD",  "VDD", 2,    0.35),
        ("MCLK", "pfet", "vlat", "clkg", "VDD",  "VDD", 4,    0.5),
        ("MINP", "pfet", "tl",   "INP",  "vlat", "VDD", 4,    0.35),
        ("MINN", "pfet", "tr",   "INN",  "vlat", "VDD", 4,    0.35),
        ("MPL",  "pfet", "san",  "sap",  "tl",   "VDD", 2,    0.35),
        ("MPR",  "pfet", "sap",  "san",  "tr",   "VDD", 2,    0.35),
        ("MNL",  "nfet", "san",  "sap",  "VSS",  "VSS", 1,    0.15),
        ("MNR",  "nfet", "sap",  "san",  "VSS",  "VSS", 1,    0.15),
        ("MRL",  "nfet", "san",  "clkg", "VSS",  "VSS", 1,    0.15),
        ("MRR",  "nfet", "sap",  "clkg", "VSS",  "VSS", 1,    0.15),
        ("MTL",  "nfet", "tl",   "clkg", "VSS",  "VSS", 1,    0.15),
        ("MTR",  "nfet", "tr",   "clkg", "VSS",  "VSS", 1,    0.15),
    ],
    "window_core": [
        ("MCLK", "pfet", "vlat", "clkg",    "VDD",  "VDD", 1.74, 0.5),
        ("MPL",  "pfet", "san",  "sap",     "vlat", "VDD", 0.42, 1),
        ("MPR",  "pfet", "sap",  "san",     "vlat", "VDD", 0.42, 1),
        ("MNL",  "nfet", "san",  "sap",     "VSS",  "VSS", 2,    0.5),
        ("MNR",  "nfet", "sap",  "san",     "VSS",  "VSS", 2,    0.5),
        ("MINP", "pfet", "dl",   "INP",     "vlat", "VDD", 8,    0.35),
        ("MINN", "pfet", "dr",   "INN",     "vlat", "VDD", 8,    0.35),
        ("MSWL", "pfet", "san",  "wl",      "dl",   "VDD", 2,    0.35),
        ("MSWR", "pfet", "sap",  "wr",      "dr",   "VDD", 2,    0.35),
        ("MRL",  "nfet", "san",  "clkg",    "VSS",  "VSS", 1,    0.5),
        ("MRR",  "nfet", "sap",  "clkg",    "VSS",  "VSS", 1,    0.5),
        ("MEQ",  "nfet", "dl",   "clkg",    "dr",   "VSS", 1,    0.5),
        ("MEQS", "nfet", "san",  "clkg",    "sap",  "VSS", 1,    0.5),
        ("MWLP", "pfet", "wl",   "sap_mid", "VDD",  "VDD", 0.42, 0.5),
        ("MWLN", "nfet", "wl",   "sap_mid", "VSS",  "VSS", 0.42, 0.5),
        ("MWRP", "pfet", "wr",   "san_mid", "VDD",  "VDD", 0.42, 0.5),
        ("MWRN", "nfet", "wr",   "san_mid", "VSS",  "VSS", 0.42, 0.5),
    ],
    "tap_buffer": [
        ("MP1",  "pfet", "mid",  "A",    "VDD",  "VDD", 0.42, 0.5),
        ("MN1",  "nfet", "mid",  "A",    "VSS",  "VSS", 2,    0.5),
        ("MP2",  "pfet", "Y",    "mid",  "VDD",  "VDD", 2,    0.5),
        ("MN2",  "nfet", "Y",    "mid",  "VSS",  "VSS", 1,    0.5),
    ],
    "sr_latch": [
        ("MPA1", "pfet", "pa",   "R",    "VDD",  "VDD", 2,    0.5),
        ("MPA2", "pfet", "QL",   "QLB",  "pa",   "VDD", 2,    0.5),
        ("MNA1", "nfet", "QL",   "R",    "VSS",  "VSS", 2,    0.5),
        ("MNA2", "nfet", "QL",   "QLB",  "VSS",  "VSS", 2,    0.5),
        ("MPB1", "pfet", "pb",   "S",    "VDD",  "VDD", 2,    0.5),
        ("MPB2", "pfet", "QLB",  "QL",   "pb",   "VDD", 2,    0.5),
        ("MNB1", "nfet", "QLB",  "S",    "VSS",  "VSS", 2,    0.5),
        ("MNB2", "nfet", "QLB",  "QL",   "VSS",  "VSS", 2,    0.5),
    ],
    # The clear at ss -40 C waits on MPI raising enb, where the lvt pMOS is close to
    # threshold at 0.6 V. MPI is 12 um wide for that reason, and MPJ drives the gates
    # of MPC1 and MPC2 on enc so that enb carries MNC alone.
    #
    # MPG1 and MPG2 sit in the level_shifter pull-ups with their gates on A and AB.
    # The pull-up that fights a falling output is then throttled at a VSTBY of 1.2 V
    # and cut off at a VSTBY of VDD, so MP1 and MP2 can be sized for the rising edge.
    "en_sync": [
        ("MPI",  "pfet", "enb",  "EN",   "VDD",   "VDD",   12,   0.35),
        ("MNI",  "nfet", "enb",  "EN",   "VSS",   "VSS",   2,    0.5),
        ("MPJ",  "pfet", "enc",  "EN",   "VDD",   "VDD",   2,    0.35),
        ("MNJ",  "nfet", "enc",  "EN",   "VSS",   "VSS",   2,    0.5),
        ("MPC1", "pfet", "pc1",  "enc",  "VDD",   "VDD",   4,    0.5),
        ("MPC2", "pfet", "pc",   "enc",  "pc1",   "VDD",   4,    0.35),
        ("MPK",  "pfet", "ENS",  "CLK",  "pc",    "VDD",   2,    0.35),
        ("MPH",  "pfet", "ENS",  "ensb", "pc",    "VDD",   1,    0.5),
        ("MNC",  "nfet", "ENS",  "enb",  "VSS",   "VSS",   4,    0.5),
        ("MNK",  "nfet", "ENS",  "CLK",  "nk",    "VSS",   1,    0.5),
        ("MNH",  "nfet", "nk",   "ensb", "VSS",   "VSS",   1,    0.5),
        ("MPF",  "pfet", "ensb", "ENS",  "VDD",   "VDD",   0.42, 0.5),
        ("MNF",  "nfet", "ensb", "ENS",  "VSS",   "VSS",   0.42, 0.5),
    ],
    "level_shifter": [
        ("MP1",  "pfet", "pyb",  "Y",    "VSTBY", "VSTBY", 1,    0.5),
        ("MPG1", "pfet", "YB",   "A",    "pyb",   "VSTBY", 2,    0.35),
        ("MN1",  "nfet", "YB",   "A",    "VSS",   "VSS",   4,    0.5),
        ("MP2",  "pfet", "py",   "YB",   "VSTBY", "VSTBY", 1,    0.5),
        ("MPG2", "pfet", "Y",    "AB",   "py",    "VSTBY", 2,    0.35),
        ("MN2",  "nfet", "Y",    "AB",   "VSS",   "VSS",   4,    0.5),
    ],
}

# name, cell, nodes in pin order, for each top level
BUFFERS = [
    ("xbufl", "buffer",       "san san_buf VDD VSS"),
    ("xbufr", "buffer",       "sap sap_buf VDD VSS"),
    ("xsr",   "nor_sr_latch", "sap_buf san_buf Q QB VDD VSS"),
]
INSTANCES = {
    "first_sampler":     [("xcore", "sampler_core", "clkg INP INN san sap VDD VSS"), *BUFFERS],
    "phase_sampler":     [("xcore", "window_core",
                           "clkg INP INN san sap san_mid sap_mid VDD VSS"),
                          ("xbufl", "tap_buffer", "san san_mid san_buf VDD VSS"),
                          ("xbufr", "tap_buffer", "sap sap_mid sap_buf VDD VSS"),
                          ("xsr",   "sr_latch",   "sap_buf san_buf Q QB VDD VSS")],
    "strongarm_sampler": BUFFERS,
}

# ------------------------------------------------------------------
# Bench stimulus, times in ns
# ------------------------------------------------------------------

VDD        = 0.6
DV         = 0.010
TCLK       = 100
EDGE       = 2
FIRST_RISE = 50
INPUT_LEAD = 25
SWAP_DELAY = 15
HOLD_FROM  = 25
CYCLES     = 8


# ------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------

def read_netlist(path):
    """Return the subcircuits of a netlist and any line found outside them."""
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells, stray, current = {}, [], None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = {"pins": words[2:], "cards": []}
            cells[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is None:
            stray.append(line)
        else:
            current["cards"].append(words)
    return cells, stray


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


@pytest.fixture(scope="module")
def netlists():
    make("netlists")
    return {cell: read_netlist(NETLIST / f"{cell}.spice") for cell in CELLS}


# ------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell", CELLS)
def test_netlist_is_a_clean_subcircuit(netlists, cell):
    cells, stray = netlists[cell]
    text = (NETLIST / f"{cell}.spice").read_text()
    first = next(line for line in text.splitlines() if line.strip() and not line.startswith("*"))

    assert first.split() == [".subckt", cell, *PINS[cell].split()]
    assert stray == []
    for subckt in cells.values():
        for card in subckt["cards"]:
            assert card[0][0] in "Xx", f"{cell}: unexpected card {' '.join(card)}"


@pytest.mark.parametrize("cell", CELLS)
def test_netlist_devices_and_sizes(netlists, cell):
    cards = {card[0]: card for card in netlists[cell][0][cell]["cards"] if card[0][0] in "Xx"}
    expected = {f"X{name}" for name, *_ in DEVICES[cell]}
    found = {name for name, card in cards.items() if "_01v8_lvt" in " ".join(card)}
    assert found == expected

    for name, kind, drain, gate, source, bulk, width, length in DEVICES[cell]:
        card = cards[f"X{name}"]
        assert card[1:5] == [drain, gate, source, bulk], name
        assert card[5] == f"sky130_fd_pr__{kind}_01v8_lvt", name
        values = parameters(card[6:])
        assert float(values["W"]) == pytest.approx(width), name
        assert float(values["L"]) == pytest.approx(length), name
        assert values["nf"] == "1", name


@pytest.mark.parametrize("top", INSTANCES)
def test_top_level_instances(netlists, top):
    cells, _ = netlists[top]
    cards = {card[0]: card for card in cells[top]["cards"] if card[0].startswith("x")}
    assert set(cards) == {name for name, _, _ in INSTANCES[top]}

    for name, cell, nodes in INSTANCES[top]:
        card = cards[name]
        words = [word for word in card if "=" not in word]
        assert words[1:-1] == nodes.split(), name
        assert words[-1] == cell, name
        assert "m" not in parameters(card), name
        assert cells[cell]["pins"] == PINS[cell].split()
        assert cells[cell]["cards"] == netlists[cell][0][cell]["cards"]


# ------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------

def pwl(levels, times):
    """Step through levels, changing at each of times over a 1 ns ramp."""
    points = [(0, levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        points += [(time, before), (time + 1, after)]
    return " ".join(f"{time}n {level:.4f}" for time, level in points)


def bench(title, corner, temp, inp, inn, input_times, measures, stop,
          netlist=NETLIST / "phase_sampler.spice", cell="phase_sampler"):
    return "\n".join([
        title,
        spice.model_lib(corner),
        f".include {netlist}",
        f".temp {temp}",
        "",
        f"vvdd vdd 0 {VDD}",
        "vvss vss 0 0",
        f"vclk clk 0 pulse(0 {VDD} {FIRST_RISE}n {EDGE}n {EDGE}n {TCLK // 2 - EDGE}n {TCLK}n)",
        f"vinp inp 0 pwl({pwl(inp, input_times)})",
        f"vinn inn 0 pwl({pwl(inn, input_times)})",
        "",
        f"xdut clk inp inn q qb vdd vss {cell}",
        "cq q 0 5f",
        "cqb qb 0 5f",
        "",
        f".tran 0.1n {stop}n",
        *measures,
        ".end",
        "",
    ])


def rising(cycle):
    return FIRST_RISE + cycle * TCLK


def falling(cycle):
    return rising(cycle) + TCLK // 2


def decisions(figures, cycles):
    """Sign of each decision read at the falling edge, '?' when not complementary."""
    signs = ""
    for cycle in cycles:
        q, qb = figures[f"q{cycle}"], figures[f"qb{cycle}"]
        if q > VDD / 2 > qb:
            signs += "+"
        elif qb > VDD / 2 > q:
            signs += "-"
        else:
            signs += "?"
    return signs


# ------------------------------------------------------------------
# Alternating sign
# ------------------------------------------------------------------

@pytest.mark.parametrize("corner, temp", [("tt", 27), ("fs", 85)])
def test_alternating_decisions(netlists, tmp_path, corner, temp):
    signs = [1 if cycle % 2 == 0 else -1 for cycle in range(CYCLES)]
    inp = [VDD / 2 + sign * DV / 2 for sign in signs]
    inn = [VDD / 2 - sign * DV / 2 for sign in signs]
    input_times = [rising(cycle) - INPUT_LEAD for cycle in range(1, CYCLES)]

    measures = []
    for cycle in range(1, CYCLES):
        measures += [f".measure tran q{cycle} find v(q) at={falling(cycle)}n",
                     f".measure tran qb{cycle} find v(qb) at={falling(cycle)}n"]
    names = [line.split()[2] for line in measures]

    deck = bench(f"phase sampler alternating 10 mV at {corner} {temp} C", corner, temp,
                 inp, inn, input_times, measures, rising(CYCLES))
    figures = spice.run(deck, tmp_path / "alternate", timeout=240, figures=names)

    expected = "".join("+" if sign > 0 else "-" for sign in signs[1:])
    found = decisions(figures, range(1, CYCLES))
    levels = ", ".join(f"{figures[f'q{c}']:.3f}/{figures[f'qb{c}']:.3f}" for c in range(1, CYCLES))
    assert found == expected, f"Q/QB at the falling edges: {levels}"


# ------------------------------------------------------------------
# Input reversal while CLK is high
# ------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1], ids=["inp_high", "inn_high"])
def test_decision_holds_through_input_reversal(netlists, tmp_path, sign):
    level = VDD if sign > 0 else 0.0
    inp = [VDD - level, level, VDD - level]
    inn = [level, VDD - level, level]
    input_times = [rising(1) - INPUT_LEAD, rising(1) + SWAP_DELAY]

    # The reversal comes while the latch nodes split and before the junction
    # schematic's output crosses, so the outputs are held from HOLD_FROM on
    swap, hold, stop = rising(1) + SWAP_DELAY, rising(1) + HOLD_FROM, rising(2) - 1
    high, low = ("q", "qb") if sign > 0 else ("qb", "q")
    node = "sap" if sign > 0 else "san"
    measures = [
        f".measure tran high_before find v({high}) at={hold}n",
        f".measure tran low_before find v({low}) at={hold}n",
        f".measure tran high_min min v({high}) from={hold}n to={stop}n",
        f".measure tran low_max max v({low}) from={hold}n to={stop}n",
        f".measure tran node_min min v(xdut.{node}) from={swap}n to={falling(1)}n",
        f".measure tran output_rise when v({high})={VDD / 2} rise=1 td={rising(1)}n",
    ]
    names = [line.split()[2] for line in measures]

    side = "INP" if sign > 0 else "INN"
    title = f"phase sampler with {side} high, reversed {SWAP_DELAY} ns after the edge"
    deck = bench(title, "tt", 27, inp, inn, input_times, measures, rising(2) + 10)
    figures = spice.run(deck, tmp_path / "reversal", timeout=240, figures=names)

    # Measure from the start of the CLK ramp, because SWAP_DELAY counts from there
    output_ns = figures["output_rise"] * 1e9 - rising(1)
    print(f"\n{side} high at tt 27 C: {high} crosses VDD/2 {output_ns:.1f} ns after the CLK edge, "
          f"lowest {node} after the reversal {figures['node_min']:.3f} V, "
          f"lowest {high} {figures['high_min']:.3f} V, highest {low} {figures['low_max']:.3f} V")

    assert output_ns < HOLD_FROM, figures
    assert figures["node_min"] > VDD / 2, figures
    assert figures["high_before"] > VDD / 2 > figures["low_before"], figures
    assert figures["high_min"] > VDD / 2 > figures["low_max"], figures
