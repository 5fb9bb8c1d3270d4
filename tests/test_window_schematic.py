# ------------------------------------------------------------------
# test_window_schematic.py   window sampler cells against window_logic
# ------------------------------------------------------------------

import math
import re
from collections import Counter

import pytest

from kauprim import spice

from conftest import ROOT, make
from test_schematic import (DV, INPUT_LEAD, VDD, bench, decisions, falling, parameters,
                            read_netlist, rising)

NETLIST    = ROOT / "build" / "netlist"
DRAWN      = NETLIST / "phase_sampler.spice"
REFERENCE  = ROOT / "build" / "attempts" / "window_logic" / "phase_sampler.spice"
PDK_PREFIX = "sky130_fd_pr__"

# ------------------------------------------------------------------
# Reference tables
# ------------------------------------------------------------------

PINS = {
    "window_core":    "clkg INP INN san sap san_mid sap_mid VDD VSS",
    "tap_buffer":     "A mid Y VDD VSS",
    "sr_latch":       "S R QL QLB VDD VSS",
    "phase_sampler":  "CLK INP INN Q QB VDD VSS",
}

# window_logic subcircuit, cell drawn for it
CELL_NAMES = {
    "phase_sampler":  "phase_sampler",
    "window_core":    "window_core",
    "tap_buffer":     "tap_buffer",
    "sized_sr_latch": "sr_latch",
}

FIELDS = ("kind", "drain", "gate", "source", "bulk", "W", "L")

# Drain and source terms of the kit's devices, written as expressions of W and nf
TERMINALS = {"ad", "as", "pd", "ps", "nrd", "nrs", "sa", "sb", "sd", "mult"}

# Changes from window_logic, each with its reason. The extracted layout adds 15 fF
# of wiring to clkg and 6 to 7 fF to each node of the decision path, which
# window_logic never saw, and MEQS is the precharge path of the sizing study.
FASTER_EDGE = "a faster vlat edge for the extracted latch-node load, held by the kickback"
FASTER_OUT  = "a faster rising output for the extracted load of san_buf, Q and QB"
CHANGES = {
    "xcore.xmeqs: not in window_logic": "clears the winning node, vlat and its inner node in "
                                        "precharge at fs -40 C",
    "xbufl.xmp2: W is 2 against 1":     FASTER_OUT,
    "xbufr.xmp2: W is 2 against 1":     FASTER_OUT,
    "xcore.xmclk: W is 1.74 against 1": FASTER_EDGE,
    "xmckn: W is 4 against 2":          "the clkg driver is sized for the extracted clkg load",
    "xsr.xmpa1: W is 2 against 1":      FASTER_OUT,
    "xsr.xmpa2: W is 2 against 1":      FASTER_OUT,
    "xsr.xmpb1: W is 2 against 1":      FASTER_OUT,
    "xsr.xmpb2: W is 2 against 1":      FASTER_OUT,
}

# INP - INN of each clock cycle
SIGNS = (1, 1, -1, -1)


# ------------------------------------------------------------------
# Flattening
# ------------------------------------------------------------------

def evaluate(word, scope):
    """A number, or a parameter of the enclosing subcircuit written as {name}.

    Anything else raises ValueError, so that an expression added to the cells
    fails here instead of being compared as a wrong value.
    """
    text = word.strip("{}").lower()
    return scope[text] if text in scope else float(text)


def regroup(words):
    """The words of a card with each quoted expression joined back into one word."""
    grouped = []
    for word in words:
        if grouped and grouped[-1].count("'") % 2:
            grouped[-1] += " " + word
        else:
            grouped.append(word)
    return grouped


def nodes_of(card):
    """Nodes of a card, without its subcircuit or model."""
    return [word for word in regroup(card[1:]) if "=" not in word][:-1]


def flatten(cells, cell, nodes, prefix="", values=None, found=None):
    """Devices and instances below a cell, keyed by lower-case instance path."""
    if found is None:
        found = {"devices": {}, "instances": {}}
    subcircuit = cells[cell]
    ports = [word.lower() for word in subcircuit["pins"] if "=" not in word]
    scope = {key.lower(): float(value) for key, value in parameters(subcircuit["pins"]).items()}
    scope.update(values or {})
    outside = dict(zip(ports, nodes))

    for card in subcircuit["cards"]:
        name = prefix + card[0].lower()
        words = regroup(card[1:])
        positional = [word.lower() for word in words if "=" not in word]
        connected = [outside.get(node, prefix + node) for node in positional[:-1]]
        model = positional[-1]
        kit = model.startswith(PDK_PREFIX)
        assigned = {key.lower(): evaluate(value, scope)
                    for key, value in parameters(words).items()
                    if not (kit and key.lower() in TERMINALS)}

        if kit:
            found["devices"][name] = (model.removeprefix(PDK_PREFIX), *connected,
                                      assigned["w"], assigned["l"])
        else:
            found["instances"][name] = model
            flatten(cells, model, connected, name + ".", assigned, found)
    return found


def hierarchy(path, top):
    cells = {name.lower(): cell for name, cell in read_netlist(path)[0].items()}
    ports = [word.lower() for word in cells[top]["pins"] if "=" not in word]
    return flatten(cells, top, ports)


def shown(value):
    return f"{value:g}" if isinstance(value, float) else value


def differences(reference, drawn):
    """One line for every device missing, added or changed in the drawn netlist."""
    problems = [f"{name}: missing from the schematic"
                for name in sorted(reference.keys() - drawn.keys())]
    problems += [f"{name}: not in window_logic"
                 for name in sorted(drawn.keys() - reference.keys())]
    for name in sorted(reference.keys() & drawn.keys()):
        for field, expected, found in zip(FIELDS, reference[name], drawn[name]):
            same = math.isclose(expected, found) if field in ("W", "L") else expected == found
            if not same:
                problems.append(f"{name}: {field} is {shown(found)} against {shown(expected)}")
    return problems


def loose_nets(subcircuit):
    """Nets of a cell on too few terminals, and xschem's names for unconnected pins."""
    ports = set(subcircuit["pins"])
    terminals = Counter(node for card in subcircuit["cards"] for node in nodes_of(card))
    problems = [f"{port}: no terminal" for port in sorted(ports - terminals.keys())]
    for net, count in sorted(terminals.items()):
        if re.fullmatch(r"net\d+", net) or (net not in ports and count < 2):
            problems.append(f"{net}: terminals {count}")
    return problems


@pytest.fixture(scope="module")
def drawn():
    make("netlists")
    return hierarchy(DRAWN, CELL_NAMES["phase_sampler"])


@pytest.fixture(scope="module")
def reference():
    make("attempts")
    return hierarchy(REFERENCE, "phase_sampler")


# ------------------------------------------------------------------
# Cell netlists
# ------------------------------------------------------------------

@pytest.mark.parametrize("cell", PINS)
def test_cell_netlists_cleanly(drawn, cell):
    cells, stray = read_netlist(NETLIST / f"{cell}.spice")

    assert cells[cell]["pins"] == PINS[cell].split()
    assert stray == []
    assert loose_nets(cells[cell]) == []


def test_loose_net_is_reported(drawn, tmp_path):
    text = (NETLIST / "tap_buffer.spice").read_text()
    planted = tmp_path / "tap_buffer.spice"
    planted.write_text(text.replace("XMP2 Y mid VDD", "XMP2 Y net1 VDD"))

    cells, _ = read_netlist(planted)
    assert loose_nets(cells["tap_buffer"]) == ["net1: terminals 1"]


# ------------------------------------------------------------------
# Comparison with window_logic
# ------------------------------------------------------------------

def test_instances_match_window_logic(reference, drawn):
    expected = {name: CELL_NAMES[cell] for name, cell in reference["instances"].items()}
    assert drawn["instances"] == expected


def test_devices_match_window_logic(reference, drawn):
    assert len(reference["devices"]) == 34
    assert differences(reference["devices"], drawn["devices"]) == list(CHANGES)


def planted(tmp_path, pattern, replacement):
    """Devices of a copy of the drawn netlist with one line changed."""
    text = DRAWN.read_text()
    changed = re.sub(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert changed != text
    path = tmp_path / "phase_sampler.spice"
    path.write_text(changed)
    return hierarchy(path, CELL_NAMES["phase_sampler"])["devices"]


def test_planted_width_is_reported(reference, tmp_path):
    found = planted(tmp_path, r"^(XMINP .* W=)8 ", r"\g<1>7.5 ")
    assert sorted(differences(reference["devices"], found)) == sorted(
        [*CHANGES, "xcore.xminp: W is 7.5 against 8"])


def test_expression_in_a_size_fails(tmp_path):
    with pytest.raises(ValueError, match="'4 \\* 2'"):
        planted(tmp_path, r"^(XMINP .* W=)8 ", r"\g<1>'4 * 2' ")


def test_missing_device_is_reported(reference, tmp_path):
    found = planted(tmp_path, r"^XMEQ .*\n(\+.*\n)*", "")
    assert differences(reference["devices"], found) == ["xcore.xmeq: missing from the schematic",
                                                         *CHANGES]


# ------------------------------------------------------------------
# Transient at tt 27 C
# ------------------------------------------------------------------

def test_decisions_follow_the_input_sign(drawn, tmp_path):
    inp = [VDD / 2 + sign * DV / 2 for sign in SIGNS]
    inn = [VDD / 2 - sign * DV / 2 for sign in SIGNS]
    input_times = [rising(cycle) - INPUT_LEAD for cycle in range(1, len(SIGNS))]

    measures = []
    for cycle in range(len(SIGNS)):
        measures += [f".measure tran q{cycle} find v(q) at={falling(cycle)}n",
                     f".measure tran qb{cycle} find v(qb) at={falling(cycle)}n"]
    names = [line.split()[2] for line in measures]

    deck = bench("window sampler with 10 mV of each sign at tt 27 C", "tt", 27, inp, inn,
                 input_times, measures, rising(len(SIGNS)), netlist=DRAWN,
                 cell="phase_sampler")
    figures = spice.run(deck, tmp_path / "signs", timeout=240, figures=names)

    expected = "".join("+" if sign > 0 else "-" for sign in SIGNS)
    found = decisions(figures, range(len(SIGNS)))
    levels = ", ".join(f"{figures[f'q{c}']:.3f}/{figures[f'qb{c}']:.3f}" for c in range(len(SIGNS)))
    assert found == expected, f"Q/QB at the falling edges: {levels}"
