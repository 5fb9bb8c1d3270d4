# ------------------------------------------------------------------
# test_spice.py   ngspice runner and model library line
# ------------------------------------------------------------------

import math

import pytest

from kauprim import spice
from kauprim.spice import SpiceError

R_OHM  = 10e3
C_F    = 100e-15
T_STEP = 1e-9

RC_DECK = f"""\
rc step response
vin in 0 pwl 0 0 {T_STEP} 0 {T_STEP + 1e-12} 1
r1 in out {R_OHM}
c1 out 0 {C_F}
.tran 1p 10n 0 2p
.measure tran t_half when v(out)=0.5 cross=1
.measure tran v_tau find v(out) at={T_STEP + R_OHM * C_F}
.end
"""


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_rc_step_matches_time_constant(tmp_path):
    figures = spice.run(RC_DECK, tmp_path / "rc", timeout=60, figures=("t_half", "v_tau"))

    tau = R_OHM * C_F
    assert figures["t_half"] - T_STEP == pytest.approx(tau * math.log(2), rel=0.01)
    assert figures["v_tau"] == pytest.approx(1 - math.exp(-1), rel=0.005)


def test_run_is_single_threaded_in_its_own_folder(tmp_path):
    folder = tmp_path / "rc"
    spice.run(RC_DECK, folder, timeout=60)

    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()
    assert (folder / "deck.sp").read_text() == RC_DECK
    with pytest.raises(SpiceError, match="not empty"):
        spice.run(RC_DECK, folder, timeout=60)


def test_parse_keeps_name_and_number_lines():
    text = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
t_half              =   6.93147e-10
tdel                =  1.000000e-09 targ=  2.000000e-09 trig=  1.000000e-09
V(out)[10] = 9.816758e-01
Stack = 0 bytes.
"""
    numbers, garbled = spice.parse_figures(text)
    assert numbers == {"t_half": 6.93147e-10, "tdel": 1e-9, "v(out)[10]": 0.9816758}
    assert garbled == {}


def test_garbled_figure_fails(tmp_path):
    deck = RC_DECK.replace(".end", ".control\nrun\necho v_tau = 0.63.2\nquit\n.endc\n.end")
    with pytest.raises(SpiceError, match="v_tau is not a number"):
        spice.run(deck, tmp_path / "garbled", timeout=60, figures=("t_half", "v_tau"))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(SpiceError, match="t_full is absent"):
        spice.run(RC_DECK, tmp_path / "missing", timeout=60, figures=("t_half", "t_full"))


# ------------------------------------------------------------------
# Runs that cannot complete
# ------------------------------------------------------------------

def test_unknown_subcircuit_fails(tmp_path):
    deck = RC_DECK.replace("c1 out 0", "xc1 out 0 no_such_cell\nc1 out 0")
    with pytest.raises(SpiceError, match="exited with 1.*unknown subckt"):
        spice.run(deck, tmp_path / "subckt", timeout=60)


def test_failed_measure_fails(tmp_path):
    deck = RC_DECK.replace(".end", ".measure tran t_over when v(out)=2 cross=1\n.end")
    with pytest.raises(SpiceError, match="reported an error.*t_over"):
        spice.run(deck, tmp_path / "measure", timeout=60)


def test_timeout_fails(tmp_path):
    deck = RC_DECK.replace(".tran 1p 10n 0 2p", ".tran 1f 1m 0 1f")
    with pytest.raises(SpiceError, match="did not finish within 2 s"):
        spice.run(deck, tmp_path / "slow", timeout=2)


def test_missing_ngspice_fails(tmp_path):
    with pytest.raises(SpiceError, match="not on PATH"):
        spice.run(RC_DECK, tmp_path / "none", timeout=60, ngspice="ngspice-absent")


# ------------------------------------------------------------------
# Model library line
# ------------------------------------------------------------------

def test_model_lib_names_the_corner():
    line = spice.model_lib("fs")
    assert line.startswith(".lib ")
    assert line.endswith("sky130A/libs.tech/combined/sky130.lib.spice fs")
    assert str(spice.pdk_root()) in line


def test_unknown_corner_fails():
    with pytest.raises(SpiceError, match="unknown process corner 'nokit'"):
        spice.model_lib("nokit")


def test_unknown_kit_fails():
    with pytest.raises(SpiceError, match="unknown kit 'nokit'"):
        spice.model_lib("tt", kit="nokit")


def test_missing_model_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="is missing"):
        spice.model_lib("tt")
