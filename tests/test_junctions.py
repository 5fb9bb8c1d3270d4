# ------------------------------------------------------------------
# test_junctions.py   drain and source areas of the simulation netlists
# ------------------------------------------------------------------

import pytest

from kauprim import spice

from conftest import BUILD, ROOT, make

DIFFUSION = 0.29e-6

# Model instance of a device, as ngspice names it inside the kit's subcircuit
SINGLE = "m.xdut.xcore.xminp.msky130_fd_pr__pfet_01v8_lvt"
NMOS   = "m.xfingers.xmn4.msky130_fd_pr__nfet_01v8_lvt"
PMOS   = "m.xfingers.xmp3.msky130_fd_pr__pfet_01v8_lvt"

TERMINALS = ("ad", "as", "pd", "ps")


def hand_areas(width, drains, sources, fingers):
    """Areas and perimeters of fingers of width / fingers, each strip 0.29 um long."""
    finger = width / fingers
    return {
        "ad": drains * finger * DIFFUSION,
        "as": sources * finger * DIFFUSION,
        "pd": drains * 2 * (finger + DIFFUSION),
        "ps": sources * 2 * (finger + DIFFUSION),
    }


@pytest.fixture(scope="module")
def areas(tmp_path_factory):
    """ad, as, pd and ps of three devices, as ngspice evaluates them at the operating point."""
    make("netlists")
    make("build/cases/fingers.spice")
    devices = {"single": SINGLE, "nmos": NMOS, "pmos": PMOS}
    lets = [f"let {key}_{terminal} = @{device}[{terminal}]"
            for key, device in devices.items() for terminal in TERMINALS]
    names = [line.split()[1] for line in lets]
    deck = "\n".join([
        "* junction areas of the simulation netlists",
        spice.model_lib("tt"),
        f".include {BUILD / 'netlist' / 'phase_sampler.spice'}",
        f".include {BUILD / 'cases' / 'fingers.spice'}",
        "vvdd vdd 0 0.6",
        "vvss vss 0 0",
        "vg g 0 0.3",
        "xdut vss g g q qb vdd vss phase_sampler",
        "xfingers g d vdd vss fingers",
        ".control",
        "op",
        *lets,
        "print " + " ".join(names),
        ".endc",
        ".end",
        "",
    ])
    figures = spice.run(deck, tmp_path_factory.mktemp("junctions") / "op", timeout=120,
                        figures=names, name="junctions")
    return {name: figures[name] for name in names}


def compare(areas, key, expected):
    for terminal in TERMINALS:
        assert areas[f"{key}_{terminal}"] == pytest.approx(expected[terminal], rel=1e-6), terminal


# MINP of the block, 8/0.35 um in one finger: one drain strip and one source strip
def test_single_finger_input_device(areas):
    compare(areas, "single", hand_areas(8e-6, drains=1, sources=1, fingers=1))
    assert areas["single_ad"] == pytest.approx(2.32e-12)
    assert areas["single_pd"] == pytest.approx(16.58e-6)


# Four 2 um fingers, sources at both ends: two drain strips and three source strips
def test_four_finger_nmos(areas):
    compare(areas, "nmos", hand_areas(8e-6, drains=2, sources=3, fingers=4))
    assert areas["nmos_as"] == pytest.approx(1.74e-12)
    assert areas["nmos_ps"] == pytest.approx(13.74e-6)


# Three 1 um fingers: two drain strips and two source strips
def test_three_finger_pmos(areas):
    compare(areas, "pmos", hand_areas(3e-6, drains=2, sources=2, fingers=3))


def missing_terms(text):
    """Each transistor card of a netlist that lacks one of the terms, with the terms it lacks."""
    found = []
    for line in text.replace("\n+", " ").splitlines():
        if line.startswith("X") and "sky130_fd_pr__" in line and "fet_" in line:
            missing = [terminal for terminal in TERMINALS if f" {terminal}=" not in line]
            if missing:
                found.append((line.split()[0], missing))
    return found


def test_every_netlisted_device_carries_areas():
    make("netlists")
    drawn = sorted((ROOT / "xschem").glob("*.sch"))
    assert drawn
    for schematic in drawn:
        path = BUILD / "netlist" / f"{schematic.stem}.spice"
        assert missing_terms(path.read_text()) == [], path.name


def test_every_attempt_device_carries_areas():
    make("attempts")
    attempts = sorted((BUILD / "attempts").glob("*/phase_sampler.spice"))
    sources = [path for path in (ROOT / "attempts").glob("*.spice") if path.stem != "cells"]
    assert len(attempts) == len(sources)
    for path in attempts:
        assert missing_terms(path.read_text()) == [], path.parent.name


def test_card_without_areas_is_reported():
    text = ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29\n"
            "+ as=0.29 pd=2.58\n")
    assert missing_terms(text) == [("XM1", ["ps"])]
