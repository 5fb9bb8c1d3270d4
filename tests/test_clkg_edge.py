# ------------------------------------------------------------------
# test_clkg_edge.py   clkg fall after the rising CLK edge
# ------------------------------------------------------------------

import os
import re
import subprocess
import tomllib

import numpy as np
import pytest

from kauprim import spice

from conftest import ROOT

CASES     = ROOT / "tests" / "cases" / "clkg_edge"
CONFIG    = CASES / "clkg_edge.toml"
DECK      = CASES / "clkg_edge.sp"
LIMITS    = ROOT / "signoff" / "phase_sampler.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "phase_sampler.spice"
BENCH     = "clkg_edge"
FIGURES   = ("t_clkg_ns", "v_clkg_mv")
TIMEOUT_S = 600

FIGURE_LINE = re.compile(rf"^\s*({'|'.join(FIGURES)})\b(.*)$")
VALUE       = re.compile(r"\s*=\s*(\S+)\s*")


class EdgeMissed(AssertionError):
    """clkg is not within the band of VSS by the end of the window."""


# The corners of the check: every corner where the extracted block decides, and ss_cold and
# fs_cold, the slowest corners of the clock inverter. MCKN is drawn as two 2 um halves, sized
# with the kickback at fs_hot, and 15.4 fF of wiring sits on clkg. Where the edge misses, the
# figures of the compact layout are given.
#   name       process  temp  res/cap  missed
CORNERS = [
    ("tt",      "tt",   27,  None,    None),
    ("tt_hot",  "tt",   85,  None,    None),
    ("ss_cold", "ss",  -40,  "high",
     "t_clkg_ns = 3.56 and v_clkg_mv = 102.3 on the extracted compact layout"),
    ("ss_hot",  "ss",   85,  "high",  None),
    ("ff_cold", "ff",  -40,  "low",   None),
    ("ff_hot",  "ff",   85,  "low",   None),
    ("sf_hot",  "sf",   85,  None,    None),
    ("fs_cold", "fs",  -40,  None,
     "t_clkg_ns = 9.60 and v_clkg_mv = 502.4 on the extracted compact layout"),
    ("fs_hot",  "fs",   85,  None,
     "t_clkg_ns = 3.42 and v_clkg_mv = 130.1 on the extracted compact layout"),
]


def corner_cases():
    cases = []
    for name, _, _, _, missed in CORNERS:
        marks = [pytest.mark.xfail(raises=EdgeMissed, strict=True, reason=missed)] if missed else []
        cases.append(pytest.param(name, id=name, marks=marks))
    return cases


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def deck_param(name, suffix):
    """A .param of the deck, in the unit that its SPICE suffix names."""
    found = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", DECK.read_text(), re.MULTILINE)
    assert len(found) == 1, f"{DECK} must set .param {name} once"
    number = found[0].removesuffix(suffix)
    assert number != found[0] and spice.NUMBER.fullmatch(number), \
        f"{DECK}: .param {name} = {found[0]} is not a plain number with the suffix {suffix}"
    return float(number)


def limits_corner(name):
    corners = {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}
    assert name in corners, f"{LIMITS} has no corner {name}"
    return corners[name]


def read_figures(text, source):
    """t_clkg_ns and v_clkg_mv as the deck printed them, each exactly once."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        value = VALUE.fullmatch(rest)
        assert value and spice.NUMBER.fullmatch(value.group(1)), \
            f"{source}: cannot read the line {line.strip()!r}"
        assert name not in figures, f"{source}: {name} is printed twice"
        figures[name] = float(value.group(1))
    for name in FIGURES:
        assert name in figures, f"{source}: no line '{name} = number' was printed"
    return figures


def subcircuit(path, cell="phase_sampler"):
    """The cards of one subcircuit, without comments."""
    assert path.is_file(), (f"{path} is missing: run signoff extract "
                            f"signoff/phase_sampler.toml phase_sampler")
    cards, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            cards.append(" ".join(words))
    assert cards, f"{path} holds no subcircuit {cell}"
    return cards


def crossing(time, values, level, start, direction):
    """First crossing of level after start, rising for direction 1 and falling for -1."""
    beyond = np.nonzero((time > start) & (direction * (values - level) >= 0))[0]
    if len(beyond) == 0:
        return None
    k = beyond[0]
    return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])


# ------------------------------------------------------------------
# Runs through signoff sim
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def signoff_run(tmp_path_factory):
    """The figures of the bench at one corner, on the extracted netlist, run once."""
    done = {}

    def run(corner):
        if corner in done:
            return done[corner]
        netlist = subcircuit(EXTRACTED)
        folder = tmp_path_factory.mktemp(corner) / "sim"
        command = ["signoff", "sim", str(CONFIG.relative_to(ROOT)), BENCH, "--corner", corner,
                   "-j", "1", "--out", str(folder)]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT_S, env=dict(os.environ, OMP_NUM_THREADS="1"))
        assert result.returncode == 0, result.stdout + result.stderr

        run_folder = folder / "spec" / BENCH / corner
        log = run_folder / "run.log"
        assert log.is_file(), f"{log} is missing\n{result.stdout}"
        assert subcircuit(run_folder / "cells.spice") == netlist, \
            f"the run at {corner} did not simulate {EXTRACTED}: run signoff extract again"
        done[corner] = read_figures(log.read_text(), log)
        return done[corner]

    return run


# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

@pytest.mark.parametrize("name, process, temp, rescap", [corner[:4] for corner in CORNERS],
                         ids=[corner[0] for corner in CORNERS])
def test_corner_is_the_one_requested(name, process, temp, rescap):
    corner = limits_corner(name)
    assert (corner["process"], corner["temp"], corner["vdd"]) == (process, temp, 0.6)
    assert (corner.get("res"), corner.get("cap")) == (rescap, rescap)


@pytest.mark.parametrize("corner", corner_cases())
def test_clkg_falls_within_the_window(signoff_run, corner):
    window_ns, band_mv = deck_param("window", "n"), deck_param("band", "m")
    figures = signoff_run(corner)
    print(f"\n{corner}: t_clkg_ns = {figures['t_clkg_ns']:.2f}, "
          f"v_clkg_mv = {figures['v_clkg_mv']:.1f}")
    if figures["t_clkg_ns"] > window_ns or abs(figures["v_clkg_mv"]) > band_mv:
        raise EdgeMissed(f"{corner}: clkg is {figures['v_clkg_mv']:.1f} mV from VSS "
                         f"{window_ns:g} ns after CLK crosses VDD/2 (at most {band_mv:g} mV), "
                         f"and reaches {band_mv:g} mV after {figures['t_clkg_ns']:.2f} ns")


# ------------------------------------------------------------------
# Second run at tt, read from the waveform
# ------------------------------------------------------------------

def test_tt_edge_against_the_waveform(signoff_run, tmp_path):
    # This run takes the kit's tt library entry in place of signoff's model list, and the
    # edge is found here from the waveform in place of the deck's own measures.
    figures = signoff_run("tt")
    corner = limits_corner("tt")
    vdd, tclk = corner["vdd"], corner["params"]["tclk_ns"] * 1e-9
    band, window = deck_param("band", "m") * 1e-3, deck_param("window", "n") * 1e-9

    title, body = DECK.read_text().split("\n", 1)
    assert "\nrun\n" in body
    body = body.replace("\nrun\n", "\nrun\nwrdata wave.txt v(clk) v(xdut.clkg)\n")
    params = " ".join(f"{key}={value}" for key, value in corner["params"].items())
    header = [title, spice.model_lib(corner["process"]), f".temp {corner['temp']}",
              f".param vdd={vdd} {params}", f".include {EXTRACTED}"]
    folder = tmp_path / "wave"
    spice.run("\n".join(header) + "\n" + body, folder, TIMEOUT_S, figures=FIGURES)

    data = np.loadtxt(folder / "wave.txt")
    time, clk, clkg = data[:, 0], data[:, 1], data[:, 3]
    edge = crossing(time, clk, vdd / 2, tclk, 1)
    assert edge == pytest.approx(1.5 * tclk, abs=1e-11)
    assert np.interp(edge, time, clkg) > vdd - band, "clkg is not high at the rising CLK edge"
    fall = crossing(time, clkg, band, edge, -1)
    assert fall is not None, "clkg never falls to the band in the waveform"

    t_clkg_ns = (fall - edge) * 1e9
    v_clkg_mv = np.interp(edge + window, time, clkg) * 1e3
    print(f"\ntt from the waveform: t_clkg_ns = {t_clkg_ns:.3f}, v_clkg_mv = {v_clkg_mv:.1f}; "
          f"from signoff sim: {figures['t_clkg_ns']:.3f}, {figures['v_clkg_mv']:.1f}")
    assert t_clkg_ns == pytest.approx(figures["t_clkg_ns"], rel=0.02)
    assert v_clkg_mv == pytest.approx(figures["v_clkg_mv"], abs=5)


# ------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AssertionError, match="absent.spice is missing: run signoff extract"):
        subcircuit(tmp_path / "absent.spice")


def test_netlist_without_the_cell_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other A B\nR1 A B 1k\n.ends\n")
    with pytest.raises(AssertionError, match="holds no subcircuit phase_sampler"):
        subcircuit(path)


@pytest.mark.parametrize("text, message", [
    ("t_clkg_ns = 2.5\n", "no line 'v_clkg_mv = number'"),
    ("edge = 1.5e-07\nNote: Simulation executed\n", "no line 't_clkg_ns = number'"),
    ("t_clkg_ns = 2.5 ns\nv_clkg_mv = 12\n", "cannot read the line 't_clkg_ns = 2.5 ns'"),
    ("t_clkg_ns = 2.5\nv_clkg_mv = nan\n", "cannot read the line 'v_clkg_mv = nan'"),
    ("t_clkg_ns =\nv_clkg_mv = 12\n", "cannot read the line 't_clkg_ns ='"),
    ("t_clkg_ns = 2.5\nv_clkg_mv = 12\nt_clkg_ns = 2.6\n", "t_clkg_ns is printed twice"),
], ids=["no_level", "no_figures", "unit", "nan", "empty", "twice"])
def test_unreadable_run_fails(text, message):
    with pytest.raises(AssertionError, match=re.escape(message)):
        read_figures(text, "run.log")


def test_figures_are_read():
    text = "edge = 1.5e-07\nt_clkg_ns = 9.1012\nv_clkg_mv = -0.25\n"
    assert read_figures(text, "run.log") == {"t_clkg_ns": 9.1012, "v_clkg_mv": -0.25}
