# ------------------------------------------------------------------
# test_spice.py   ngspice runner and model library line
# ------------------------------------------------------------------

import math
import time

import pytest

from kauprim import spice
from kauprim.spice import SpiceError

from conftest import stand_in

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

# Output that rejects v_tau
REJECTED = [
    pytest.param(["v_tau = nan"],                      "not finite", id="nan"),
    pytest.param(["v_tau = NaN"],                      "not finite", id="nan_capital"),
    pytest.param(["v_tau = inf"],                      "not finite", id="inf"),
    pytest.param(["v_tau = -inf"],                     "not finite", id="minus_inf"),
    pytest.param(["v_tau = infinity"],                 "not finite", id="infinity"),
    pytest.param(["v_tau = 0.63.2"],                   "garbled",    id="garbled"),
    pytest.param(["v_tau = 6_3"],                      "garbled",    id="underscore"),
    pytest.param(["v_tau = 0.63", "v_tau = 0.63"],     "repeated",   id="repeated_equal"),
    pytest.param(["v_tau = 0.63", "v_tau = 0.64"],     "repeated",   id="repeated_rising"),
    pytest.param(["v_tau = 0.64", "v_tau = 0.63"],     "repeated",   id="repeated_falling"),
    pytest.param(["v_tau = 0.63.2", "v_tau = 0.63"],   "repeated",   id="garbled_then_good"),
    pytest.param(["v_tau = 0.63", "v_tau = 0.63.2"],   "repeated",   id="good_then_garbled"),
]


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


def test_run_uses_hspice_arithmetic(tmp_path):
    deck = """\
power of a negative base
v1 a 0 -2
b1 b 0 v=v(a)^2.4
r1 b 0 1k
.tran 1n 10n
.measure tran v_power find v(b) at=5n
.end
"""
    figures = spice.run(deck, tmp_path / "power", timeout=60, figures=("v_power",))

    # HSPICE rounds the exponent of a negative base to (-2)^2, where ngspice's
    # own rule would give 2^2.4 = 5.278.
    assert figures["v_power"] == pytest.approx(4.0)


def test_parse_keeps_name_and_number_lines():
    text = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
t_half              =   6.93147e-10
tdel                =  1.000000e-09 targ=  2.000000e-09 trig=  1.000000e-09
V(out)[10] = 9.816758e-01
Stack = 0 bytes.
"""
    numbers, rejected = spice.parse_figures(text)
    assert numbers == {"t_half": 6.93147e-10, "tdel": 1e-9, "v(out)[10]": 0.9816758}
    assert rejected == {}


@pytest.mark.parametrize("line, value", [
    ("vos_mv = -3.5",           -3.5),
    ("vos_mv = -3.5e-03",       -3.5e-3),
    ("vos_mv = -0.25",          -0.25),
    ("vos_mv =  -1.000000e+00", -1.0),
    ("vos_mv = +3.5",           3.5),
], ids=["plain", "exponent", "fraction", "ngspice_form", "plus"])
def test_parse_reads_signed_figure(line, value):
    numbers, rejected = spice.parse_figures("\n".join(["t_half = 6.93e-10", line]))
    assert numbers == {"t_half": 6.93e-10, "vos_mv": value}
    assert rejected == {}


def test_negative_figure_is_returned(tmp_path):
    ngspice = stand_in(tmp_path, ["t_half = 6.93e-10", "vos_mv = -3.5"])
    figures = spice.run(RC_DECK, tmp_path / "run", timeout=60, figures=("vos_mv",),
                        ngspice=ngspice)
    assert figures["vos_mv"] == -3.5


@pytest.mark.parametrize("lines, reason", REJECTED)
def test_parse_rejects_figure(lines, reason):
    numbers, rejected = spice.parse_figures("\n".join(["t_half = 6.93e-10", *lines]))
    assert numbers == {"t_half": 6.93e-10}
    assert rejected == {"v_tau": reason}


@pytest.mark.parametrize("lines, reason", REJECTED)
def test_rejected_figure_fails(tmp_path, lines, reason):
    ngspice = stand_in(tmp_path, ["t_half = 6.93e-10", *lines])
    with pytest.raises(SpiceError, match=f"figure v_tau is {reason} in the output"):
        spice.run(RC_DECK, tmp_path / "run", timeout=60, figures=("t_half", "v_tau"),
                  ngspice=ngspice)


def test_rejected_figure_not_requested_is_left_out(tmp_path):
    ngspice = stand_in(tmp_path, ["t_half = 6.93e-10", "v_tau = nan", "v_max = 1", "v_max = 1"])
    figures = spice.run(RC_DECK, tmp_path / "run", timeout=60, figures=("t_half",),
                        ngspice=ngspice)
    assert figures == {"t_half": 6.93e-10}


def test_garbled_figure_fails(tmp_path):
    deck = RC_DECK.replace(".end", ".control\nrun\necho v_echo = 0.63.2\nquit\n.endc\n.end")
    with pytest.raises(SpiceError, match="v_echo is garbled"):
        spice.run(deck, tmp_path / "garbled", timeout=60, figures=("t_half", "v_echo"))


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


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xc1 out 0 no_such_cell",
    "Fatal: Dvt1 = -1 is negative.",
    "tran simulation interrupted",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-08, timestep = 1.25e-22: "
    "trouble with node \"x\"",
    "tran simulation(s) aborted",
], ids=["error", "fatal", "interrupted", "timestep", "aborted"])
def test_error_line_fails(tmp_path, line):
    ngspice = stand_in(tmp_path, ["t_half = 6.93e-10", line])
    with pytest.raises(SpiceError, match="reported an error"):
        spice.run(RC_DECK, tmp_path / "run", timeout=60, ngspice=ngspice)


def test_nonzero_exit_fails(tmp_path):
    ngspice = stand_in(tmp_path, ["t_half = 6.93e-10"], code=3)
    with pytest.raises(SpiceError, match="exited with 3 .*see deck.err"):
        spice.run(RC_DECK, tmp_path / "run", timeout=60, ngspice=ngspice)


@pytest.mark.parametrize("signal_name, number", [("KILL", 9), ("TERM", 15)])
def test_killed_ngspice_fails(tmp_path, signal_name, number):
    # the figures are printed first, so only the exit status shows the run was cut short
    script = tmp_path / "ngspice-killed"
    script.write_text(f"#!/bin/sh\necho 't_half = 6.93e-10'\nkill -{signal_name} $$\n")
    script.chmod(0o755)
    with pytest.raises(SpiceError, match=f"killed by signal {number} \\(SIG{signal_name}\\)"):
        spice.run(RC_DECK, tmp_path / "run", timeout=60, figures=("t_half",),
                  ngspice=str(script))


@pytest.mark.parametrize("code, words", [
    (0,    "exited with 0"),
    (1,    "exited with 1"),
    (-1,   "was killed by signal 1 (SIGHUP)"),
    (-9,   "was killed by signal 9 (SIGKILL)"),
    (-250, "was killed by signal 250 (unknown)"),
], ids=["zero", "one", "hangup", "kill", "unknown"])
def test_exit_status_is_worded(code, words):
    assert spice.ending(code) == words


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
    with pytest.raises(SpiceError, match="unknown process corner 'qq'"):
        spice.model_lib("qq")


def test_unknown_kit_fails():
    with pytest.raises(SpiceError, match="unknown kit 'nokit'"):
        spice.model_lib("tt", kit="nokit")


def test_missing_model_library_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="is missing"):
        spice.model_lib("tt")


# ------------------------------------------------------------------
# Parallel runs
# ------------------------------------------------------------------

def test_parallel_results_keep_the_item_order():
    # later items finish first
    def task(index, delay):
        time.sleep(delay)
        return index, delay

    assert spice.in_parallel(task, [0.05, 0.02, 0.0], jobs=3) == [(0, 0.05), (1, 0.02), (2, 0.0)]


def test_parallel_failure_is_raised():
    def task(index, item):
        if item == "bad":
            raise SpiceError(f"item {index} failed")
        return item

    with pytest.raises(SpiceError, match="item 1 failed"):
        spice.in_parallel(task, ["good", "bad", "good"], jobs=2)
