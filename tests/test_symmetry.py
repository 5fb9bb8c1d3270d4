# ------------------------------------------------------------------
# test_symmetry.py   latch-node balance check on small netlists
# ------------------------------------------------------------------

import pytest

from kauprim.checks import symmetry
from kauprim.checks.layout_nets import CheckError
from kauprim.sizing import SizingError

from conftest import BUILD, ROOT, edited_copy, netlist_with_lines

CASES     = ROOT / "tests" / "cases" / "symmetry"
BALANCED  = CASES / "phase_sampler.spice"
EXTRACTED = BUILD / "extracted" / "phase_sampler.spice"
CELL      = "phase_sampler"


@pytest.fixture(scope="module")
def tolerance():
    return symmetry.derive()


def wiring(path, node="san"):
    _, capacitors = symmetry.read_netlist(path, CELL)
    return sum(value for pair, value in capacitors.items() if node in pair)


def with_lines(tmp_path, lines, source=BALANCED):
    return netlist_with_lines(tmp_path, source, lines)


def edit(tmp_path, old, new):
    return edited_copy(tmp_path, BALANCED, old, new)


def without(tmp_path, net):
    """A copy of the balanced case in which a net appears nowhere."""
    kept = []
    for line in BALANCED.read_text().splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            kept.append(" ".join(word for word in words if word != net))
        elif net not in words:
            kept.append(line)
    copy = tmp_path / BALANCED.name
    copy.write_text("\n".join(kept) + "\n")
    return copy


# ------------------------------------------------------------------
# Tolerances
# ------------------------------------------------------------------

def test_tolerances_match_a_hand_calculation(tolerance):
    # pmos_matched at tt 27 C: one input device carries 103 nA at the metastable level, with
    # n = 1.59 and UT = 25.9 mV, so 1 mV of input moves gm * 1 mV = 2.5 nA between san and
    # sap. Over the 15.1 ns rise and one tau of 3.8 ns this is a charge of 47 aC.
    charge = 103e-9 / (1.59 * 25.9e-3) * 1e-3 * (15.1e-9 + 3.8e-9)

    # That charge splits the nodes by 47 aC / 9.1 fF (c_diff) = 5.2 mV. A relative
    # capacitance difference r splits them by r times the rise of 0.45 V from the dip
    # of -0.03 V to the metastable level of 0.42 V.
    relative = charge / 9.1e-15 / 0.45

    # 35 % passes the model's regeneration during the rise and rejects a factor of 2
    assert tolerance.charge == pytest.approx(charge, rel=0.35, abs=0)
    assert tolerance.relative == pytest.approx(relative, rel=0.35, abs=0)
    assert "pmos_matched at tt 27 C" in tolerance.source


def test_model_without_a_figure_takes_the_fallback(monkeypatch):
    def missing(*arguments):
        raise SizingError("device fixture is missing")

    monkeypatch.setattr(symmetry, "read_devices", missing)
    fallback = symmetry.tolerances()
    assert fallback.coupling(symmetry.SUPPLY_V) == pytest.approx(10e-18, abs=0)
    assert fallback.total(2e-15) == pytest.approx(2e-18, abs=0)
    assert "fallback" in fallback.describe() and "device fixture is missing" in fallback.source


def test_every_net_is_listed_once():
    names = [*symmetry.COMMON, *symmetry.MIRRORS, *symmetry.MIRRORS.values()]
    assert len(names) == len(set(names))
    assert not set(names) & set(symmetry.LATCH)


# ------------------------------------------------------------------
# Balanced netlist and values at each tolerance
# ------------------------------------------------------------------

def test_balanced_netlist_passes(tolerance):
    failures, passes = symmetry.check(BALANCED, CELL, tolerance)
    assert failures == []
    assert "vlat is absent from phase_sampler, which is allowed" in passes
    assert len(passes) == 23


# Nets that carry an added value on one latch node, and the comparisons it breaks
LOADS = {
    "clkg":    (lambda node: ["clkg"],                 ["san-clkg against sap-clkg"]),
    "mirror":  (lambda node: [f"{node}_buf"],          ["san-san_buf against sap-sap_buf"]),
    "crossed": (lambda node: [f"{other(node)}_buf"],   ["san-sap_buf against sap-san_buf"]),
    "rail":    (lambda node: ["VDD"],                  ["total of san and sap",
                                                        "san-VDD against sap-VDD"]),
    "total":   (lambda node: ["VDD", "VSS"],           ["total of san and sap"]),
}


def other(node):
    return "sap" if node == "san" else "san"


def limit(tolerance, case):
    """Value on one node that meets its tolerance in the balanced case."""
    if case in ("rail", "total"):
        # the total tolerance grows by half the value, through the mean wiring
        return tolerance.total(wiring(BALANCED)) / (1 - tolerance.relative / 2)
    return tolerance.coupling(symmetry.SUPPLY_V)


def loaded(tmp_path, tolerance, case, node, factor):
    nets = LOADS[case][0](node)
    value = limit(tolerance, case) * factor / len(nets)
    lines = [f"Cx{index} {node} {net} {value:.6e}" for index, net in enumerate(nets)]
    return with_lines(tmp_path, lines)


@pytest.mark.parametrize("node", symmetry.LATCH)
@pytest.mark.parametrize("case", LOADS)
def test_value_past_the_tolerance_fails(tmp_path, tolerance, case, node):
    failures, _ = symmetry.check(loaded(tmp_path, tolerance, case, node, 1.01), CELL, tolerance)
    assert [line.split(":")[0] for line in failures] == LOADS[case][1]


@pytest.mark.parametrize("node", symmetry.LATCH)
@pytest.mark.parametrize("case", LOADS)
def test_value_inside_the_tolerance_passes(tmp_path, tolerance, case, node):
    failures, _ = symmetry.check(loaded(tmp_path, tolerance, case, node, 0.99), CELL, tolerance)
    assert failures == []


@pytest.mark.parametrize("node", symmetry.LATCH)
@pytest.mark.parametrize("extra, expected", [(20e-18, "3.010"), (5e-18, None)],
                         ids=["past", "inside"])
def test_wiring_limit(tmp_path, tolerance, node, extra, expected):
    # both nodes are lifted to 2.99 fF through the capacitor between them
    lift = 2.99e-15 - wiring(BALANCED)
    netlist = with_lines(tmp_path, [f"Cx0 san sap {lift:.6e}", f"Cx1 {node} VDD {extra:.6e}"])
    failures, passes = symmetry.check(netlist, CELL, tolerance)
    assert f"wiring of {other(node)}: 2.990 fF, limit 3.000 fF" in passes
    if expected:
        assert failures == [f"wiring of {node}: {expected} fF, limit 3.000 fF"]
    else:
        assert failures == []


# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

@pytest.mark.parametrize("net", ["clkg", "VSS", "sap_buf", "Q"])
def test_missing_net_fails(tmp_path, tolerance, net):
    failures, _ = symmetry.check(without(tmp_path, net), CELL, tolerance)
    assert f"{net} is absent from phase_sampler" in failures


def test_missing_latch_node_fails(tmp_path, tolerance):
    with pytest.raises(CheckError, match="latch node sap is absent"):
        symmetry.check(without(tmp_path, "sap"), CELL, tolerance)


def test_unlisted_net_on_the_latch_nodes_fails(tmp_path, tolerance):
    netlist = with_lines(tmp_path, ["Cx0 san dl 1e-18", "Cx1 sap dl 1e-18"])
    failures, _ = symmetry.check(netlist, CELL, tolerance)
    assert failures == ["dl couples to san and sap by 1.0 aF and 1.0 aF but is in neither "
                        "net table"]


@pytest.mark.parametrize("new", [
    "Cw15 clkg san 0.18f", "Cw15 clkg san", "Cw15 clkg san -1.8e-16", "Cw15 clkg san 0",
    "Cw15 clkg san nan", "Cw15 clkg san 1.8e-16 m=2", "Cw15 san san 1.8e-16",
], ids=["unit", "no_value", "negative", "zero", "nan", "parameter", "one_net"])
def test_garbled_capacitor_line_fails(tmp_path, tolerance, new):
    number = BALANCED.read_text().splitlines().index("Cw15 clkg san 1.8e-16") + 1
    netlist = edit(tmp_path, "Cw15 clkg san 1.8e-16", new)
    with pytest.raises(CheckError, match=f"line {number}: cannot read the capacitor line"):
        symmetry.check(netlist, CELL, tolerance)


@pytest.mark.parametrize("old, new, message", [
    ("Cw15 clkg san 1.8e-16", "R15 clkg san 12.5", "unexpected line 'R15"),
    (".subckt phase_sampler", ".subckt other_cell", "holds no subcircuit phase_sampler"),
], ids=["resistor", "other_cell"])
def test_garbled_netlist_fails(tmp_path, tolerance, old, new, message):
    with pytest.raises(CheckError, match=message):
        symmetry.check(edit(tmp_path, old, new), CELL, tolerance)


def test_missing_file_fails(tmp_path, tolerance):
    with pytest.raises(CheckError, match="extracted netlist .* is missing"):
        symmetry.check(tmp_path / "absent.spice", CELL, tolerance)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def test_command_line_fails_when_it_cannot_run(tmp_path, capsys):
    code = symmetry.main(["--netlist", str(tmp_path / "absent.spice"), "--cell", CELL])
    output = capsys.readouterr().out
    assert code == 1
    assert "cannot run" in output and output.strip().endswith("SYMMETRY FAIL phase_sampler")


def test_command_line_fails_an_unbalanced_netlist(tmp_path, capsys):
    netlist = with_lines(tmp_path, ["Cx0 sap clkg 1e-16"])
    code = symmetry.main(["--netlist", str(netlist), "--cell", CELL])
    lines = capsys.readouterr().out.splitlines()
    assert code == 1
    assert any(line.startswith("symmetry: fail san-clkg against sap-clkg: 180.0 aF and "
                               "280.0 aF, difference 100.0 aF") for line in lines), lines
    assert lines[-1] == "SYMMETRY FAIL phase_sampler"


def test_command_line_passes_a_balanced_netlist(capsys):
    code = symmetry.main(["--netlist", str(BALANCED), "--cell", CELL])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[0].startswith("symmetry: tolerances from the hand model (pmos_matched")
    assert lines[-1] == "SYMMETRY PASS phase_sampler"


# ------------------------------------------------------------------
# Extracted sampler
# ------------------------------------------------------------------

@pytest.mark.xfail(strict=True, raises=AssertionError, reason=(
    "the compact layout carries 7.213 fF of wiring on san and 7.203 fF on sap, over the 3 fF "
    "limit. Every balance comparison passes, the closest being 76.7 aF to VDD against "
    "119.0 aF"))
def test_extracted_sampler(tolerance):
    # make test extracts the sampler for the guard-ring check first, and a missing netlist
    # raises a CheckError here rather than the expected AssertionError, so it fails
    failures, _ = symmetry.check(EXTRACTED, CELL, tolerance)
    assert failures == []
