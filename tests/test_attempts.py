# ------------------------------------------------------------------
# test_attempts.py   core attempts of the sizing study
# ------------------------------------------------------------------

import re
import subprocess
import tomllib
from itertools import takewhile

import pytest

from conftest import ROOT, make

ATTEMPTS = ROOT / "attempts"
CELLS    = ATTEMPTS / "cells.spice"
BUILT    = ROOT / "build" / "attempts"
CASES    = ROOT / "tests" / "cases" / "attempts"
TOPS     = sorted(path.stem for path in ATTEMPTS.glob("*.spice") if path != CELLS)

PORTS      = "CLK INP INN Q QB VDD VSS".split()
PDK_PREFIX = "sky130_fd_pr__"

# Drain and source terms that make attempts appends to every transistor card
FET_CARD  = re.compile(r"^X\S* .*sky130_fd_pr__[np]fet_")
JUNCTIONS = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' "
             "pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
             "nrd='0.29 / W' nrs='0.29 / W'")

# ngspice's parameter parser (numparam) reads these names as its math functions,
# so a subcircuit parameter named after one breaks every run.
BUILTINS = {
    "sqr", "sqrt", "sin", "cos", "tan", "exp", "ln", "log", "log10", "arctan",
    "asin", "acos", "atan", "sinh", "cosh", "tanh", "asinh", "acosh", "atanh",
    "abs", "sgn", "pow", "pwr", "max", "min", "int", "nint", "ceil", "floor",
    "ternary_fcn", "agauss", "gauss", "aunif", "unif", "limit",
}


# ------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------

def read_cards(text):
    """Split a netlist into cards, joining continuation lines and dropping comments."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return [line.split() for line in lines]


def parameters(words):
    return {name.lower(): value for name, value in (word.split("=", 1) for word in words)}


def read_subcircuits(text):
    """Each subcircuit of a netlist by lower-case name, with its ports, parameters and cards."""
    subcircuits, current = {}, None
    for words in read_cards(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            header = [word for word in words[2:] if word.lower() != "params:"]
            current = {
                "ports":      [word for word in header if "=" not in word],
                "parameters": parameters(word for word in header if "=" in word),
                "cards":      [],
            }
            subcircuits[words[1].lower()] = current
        elif keyword == ".ends":
            current = None
        elif current is not None:
            current["cards"].append(words)
    return subcircuits


def split_instance(words):
    """Nodes, subcircuit and parameters of an instance card, or None when the card is garbled."""
    positional = list(takewhile(lambda word: "=" not in word, words[1:]))
    assigned = words[1 + len(positional):]
    if len(positional) < 2 or any("=" not in word for word in assigned):
        return None
    return positional[:-1], positional[-1].lower(), parameters(assigned)


def instances(subcircuit):
    cards = [words for words in subcircuit["cards"] if words[0][0] in "xX"]
    return [(words[0], split_instance(words)) for words in cards]


def nets(subcircuit):
    named = {port.lower() for port in subcircuit["ports"]}
    for _, split in instances(subcircuit):
        if split is not None:
            named.update(node.lower() for node in split[0])
    return named


def instance_problems(top_text, cells_text):
    """Faults of the instances of a top: unknown subcircuits, node counts, undeclared parameters."""
    top = read_subcircuits(top_text)
    known = read_subcircuits(cells_text) | top
    problems = []
    for owner, subcircuit in top.items():
        for name, split in instances(subcircuit):
            where = f"{owner}.{name}"
            if split is None or split[1] in nets(subcircuit):
                problems.append(f"{where}: names no subcircuit")
                continue

            nodes, cell, values = split
            if cell.startswith(PDK_PREFIX):
                continue
            if cell not in known:
                problems.append(f"{where}: {cell} is not defined")
                continue

            ports = known[cell]["ports"]
            if len(nodes) != len(ports):
                problems.append(f"{where}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
            for key in values:
                if key not in known[cell]["parameters"]:
                    problems.append(f"{where}: {cell} declares no {key}")
    return problems


def builtin_parameters(text):
    subcircuits = read_subcircuits(text)
    return sorted(f"{cell}.{key}" for cell, subcircuit in subcircuits.items()
                  for key in subcircuit["parameters"] if key in BUILTINS)


def multiplied_instances(text, cells_text):
    project = read_subcircuits(cells_text)
    return sorted(f"{owner}.{name}" for owner, subcircuit in read_subcircuits(text).items()
                  for name, split in instances(subcircuit)
                  if split is not None and split[1] in project and "m" in split[2])


@pytest.fixture(scope="module")
def cells_text():
    return CELLS.read_text()


@pytest.fixture(scope="module")
def built():
    make("attempts")
    return BUILT


# ------------------------------------------------------------------
# Joined netlists
# ------------------------------------------------------------------

def with_junctions(text):
    """The text with the junction terms appended to every transistor card."""
    return "".join(f"{line} {JUNCTIONS}\n" if FET_CARD.match(line) else f"{line}\n"
                   for line in text.splitlines())


def join_problems(text, attempt):
    """Lines of a built netlist that differ from its top and the cells with junction terms."""
    header = (f"* generated by make attempts from attempts/{attempt}.spice and "
              f"attempts/cells.spice, with junction areas")
    sources = (ATTEMPTS / f"{attempt}.spice").read_text() + CELLS.read_text()
    expected = f"{header}\n{with_junctions(sources)}".splitlines(keepends=True)
    found = text.splitlines(keepends=True)

    problems = [f"line {number}: {line.rstrip()}"
                for number, (line, wanted) in enumerate(zip(found, expected), 1) if line != wanted]
    if len(found) != len(expected):
        problems.append(f"{len(found)} lines against {len(expected)}")
    return problems


@pytest.mark.parametrize("attempt", TOPS)
def test_make_joins_the_top_with_the_cells(built, attempt):
    text = (built / attempt / "phase_sampler.spice").read_text()
    assert join_problems(text, attempt) == []
    assert read_subcircuits(text)["phase_sampler"]["ports"] == PORTS


@pytest.mark.parametrize("change", [
    lambda line: "",
    lambda line: line.replace(" nrs='0.29 / W'", ""),
    lambda line: line.replace("W/nf * 0.29", "W * 0.29", 1),
    lambda line: line.replace(" ad=", "  ad=", 1),
    lambda line: line.replace(" nf=1", " nf=2", 1),
], ids=["missing_line", "missing_term", "garbled_term", "spacing", "finger_count"])
def test_changed_transistor_line_is_reported(built, change):
    lines = (built / "window_logic" / "phase_sampler.spice").read_text().splitlines(keepends=True)
    number = next(number for number, line in enumerate(lines) if FET_CARD.match(line))
    lines[number] = change(lines[number])
    assert join_problems("".join(lines), "window_logic")[0].startswith(f"line {number + 1}:")


@pytest.mark.parametrize("attempt", TOPS)
def test_top_has_the_probed_buffer_nets(attempt):
    top = read_subcircuits((ATTEMPTS / f"{attempt}.spice").read_text())
    assert {"sap_buf", "san_buf"} <= nets(top["phase_sampler"])


# ------------------------------------------------------------------
# Instances
# ------------------------------------------------------------------

@pytest.mark.parametrize("attempt", TOPS)
def test_instances_match_their_subcircuits(cells_text, attempt):
    assert instance_problems((ATTEMPTS / f"{attempt}.spice").read_text(), cells_text) == []


@pytest.mark.parametrize("case, problem", [
    ("undeclared_parameter", "phase_sampler.xbufl: tap_buffer declares no wnl"),
    ("missing_node",         "phase_sampler.xbufl: 5 nodes for the 6 ports of tap_buffer"),
    ("garbled_instance",     "phase_sampler.xbufl: names no subcircuit"),
])
def test_faulty_instance_is_reported(cells_text, case, problem):
    assert instance_problems((CASES / f"{case}.spice").read_text(), cells_text) == [problem]


@pytest.mark.parametrize("path", sorted(ATTEMPTS.glob("*.spice")), ids=lambda path: path.stem)
def test_no_parameter_is_named_after_a_function(path):
    assert builtin_parameters(path.read_text()) == []


def test_function_named_parameter_is_reported():
    assert builtin_parameters((CASES / "builtin_parameter.spice").read_text()) == ["weak_buffer.ln"]


@pytest.mark.parametrize("path", sorted(ATTEMPTS.glob("*.spice")), ids=lambda path: path.stem)
def test_project_instances_carry_no_multiplier(cells_text, path):
    assert multiplied_instances(path.read_text(), cells_text) == []


def test_multiplied_instance_is_reported(cells_text):
    text = (CASES / "multiplied_instance.spice").read_text()
    assert multiplied_instances(text, cells_text) == ["phase_sampler.xbufl"]


# ------------------------------------------------------------------
# Sign-off configuration
# ------------------------------------------------------------------

def test_attempt_benches_repeat_the_block_benches():
    attempt = tomllib.loads((ROOT / "signoff" / "attempts" / "attempt.toml").read_text())
    block = tomllib.loads((ROOT / "signoff" / "phase_sampler.toml").read_text())
    assert attempt["bench"] == block["bench"]


# ------------------------------------------------------------------
# Decide bench on one attempt
# ------------------------------------------------------------------

def test_chosen_core_decides_at_tt(built, tmp_path):
    command = ["signoff", "sim", "signoff/attempts/attempt.toml", "decide", "--schematic",
               "-D", "attempt=window_logic", "--corner", "tt", "-j", "1",
               "--out", str(tmp_path / "decide")]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr

    lines = [line for line in result.stdout.splitlines() if line.startswith("decide tt:")]
    assert len(lines) == 1, result.stdout

    figures = dict(item.split("=", 1) for item in lines[0].split(": ", 1)[1].split(", "))
    assert float(figures["errors"]) == 0, lines[0]
    assert float(figures["t_decide_ns"]) <= 50, lines[0]
