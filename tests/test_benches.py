# ------------------------------------------------------------------
# test_benches.py   each bench against a second calculation
# ------------------------------------------------------------------

import numpy as np
import pytest

from kauprim import spice

from conftest import ROOT, make

BENCHES   = ROOT / "benches"
SAMPLER   = ROOT / "build" / "netlist" / "phase_sampler.spice"
VDD       = 0.6
TCLK_NS   = 100
SHIFT_MV  = 10
TIMEOUT_S = 300

# Stand-ins for phase_sampler with a known load, so the bench's arithmetic can be checked
SWITCHED_F = 1e-12
COUPLING_F = 10e-15
GROUND_F   = 10e-15
RIN_OHM    = 10e3
CLK_EDGE_S = 2e-9

SWITCHED_CAPACITOR = f"""\
.subckt phase_sampler CLK INP INN Q QB VDD VSS
* the capacitor charges from VDD while CLK is high and empties to VSS while it is low
scharge VDD top CLK VSS switch
sdrain  top VSS VDD CLK switch
ctop    top VSS {SWITCHED_F}
.model switch sw vt={VDD / 2} vh=0.01 ron=1k roff=1e15
.ends
"""

COUPLED_INPUT = f"""\
.subckt phase_sampler CLK INP INN Q QB VDD VSS
ccouple CLK INP {COUPLING_F}
cground INP VSS {GROUND_F}
cother  INN VSS {GROUND_F}
.ends
"""


def deck(bench, cell=None, replace=(), extra=()):
    """A bench with the header that signoff would give it at tt 27 C, and the sampler's netlist.

    cell is the text of a stand-in phase_sampler, in place of the schematic.
    """
    text = (BENCHES / f"{bench}.sp").read_text()
    for old, new in replace:
        assert old in text, old
        text = text.replace(old, new)
    title, body = text.split("\n", 1)
    include = cell if cell is not None else f".include {SAMPLER}"
    header = [title, spice.model_lib("tt"), ".temp 27",
              f".param vdd={VDD} tclk_ns={TCLK_NS} vcm_frac=0.5", include, *extra]
    return "\n".join(header) + "\n" + body


@pytest.fixture(scope="module")
def netlists():
    make("netlists")


# ------------------------------------------------------------------
# Offset: a known source in series with one input
# ------------------------------------------------------------------

@pytest.mark.parametrize("pin, sign", [("inp", -1), ("inn", 1)])
def test_offset_reads_a_series_source(netlists, tmp_path, pin, sign):
    # the pin sees its source plus the shift, so the trip moves the other way for INP
    dut = "xdut clk inp inn q qb vdd vss phase_sampler"
    shifted = dut.replace(f" {pin} ", f" {pin}_pin ")
    text = deck("offset", replace=[(dut, f"{shifted}\nvshift {pin}_pin {pin} {SHIFT_MV}m")])
    figures = spice.run(text, tmp_path / pin, TIMEOUT_S, figures=("vos_mv", "unresolved"))
    print(f"\n{SHIFT_MV} mV in series with {pin.upper()}: vos_mv = {figures['vos_mv']:.3f}")
    assert figures["unresolved"] == 0
    assert figures["vos_mv"] == pytest.approx(sign * SHIFT_MV, abs=2)


# ------------------------------------------------------------------
# Decide: the worst decision time read again from the waveform
# ------------------------------------------------------------------

def crossing(time, values, level, start, stop):
    """First upward crossing of level in (start, stop], interpolated, or None."""
    inside = (time > start) & (time <= stop)
    index = np.nonzero(inside & (values >= level))[0]
    if len(index) == 0:
        return None
    k = index[0]
    if values[k - 1] >= level:
        return time[k]
    return time[k - 1] + (level - values[k - 1]) * (time[k] - time[k - 1]) / (values[k] - values[k - 1])


def test_decision_time_against_the_waveform(netlists, tmp_path):
    columns = "v(clk) v(q) v(qb) v(xdut.sap_buf) v(xdut.san_buf)"
    text = deck("decide", replace=[("run\n", f"run\nwrdata wave.txt {columns}\n")])
    figures = spice.run(text, tmp_path / "decide", TIMEOUT_S, figures=("t_decide_ns", "errors"))
    data = np.loadtxt(tmp_path / "decide" / "wave.txt")
    time, clk, q, qb, sap_buf, san_buf = (data[:, index] for index in (0, 1, 3, 5, 7, 9))

    # same cycle plan as the bench: INP above INN in these cycles
    upward = [0, 1, 0, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0,
              1, 0, 1, 0]
    tclk, half = TCLK_NS * 1e-9, VDD / 2
    worst, errors = 0.0, 0
    for k in range(1, 29):
        rise, fall = (k + 0.5) * tclk, (k + 1) * tclk
        good, bad, buffer = (q, qb, sap_buf) if upward[k] else (qb, q, san_buf)
        taken = crossing(time, buffer, half, rise, fall - 3e-9)
        if np.interp(rise, time, buffer) > half:
            taken = None
        before = np.interp(rise, time, good)
        if taken is not None and before < half:
            output = crossing(time, good, half, rise, fall - 3e-9)
            taken = None if output is None else max(taken, output)
        worst = max(worst, tclk if taken is None else taken - rise)
        at_fall = np.interp(fall, time, good), np.interp(fall, time, bad)
        errors += taken is None or not (at_fall[0] > half > at_fall[1])

    print(f"\nt_decide_ns: bench {figures['t_decide_ns']:.3f}, waveform {worst * 1e9:.3f}")
    assert figures["t_decide_ns"] == pytest.approx(worst * 1e9, abs=0.1)
    assert figures["errors"] == errors == 0


# ------------------------------------------------------------------
# Power and kickback on stand-ins with a known answer
# ------------------------------------------------------------------

def test_supply_current_of_a_switched_capacitor(tmp_path):
    figures = spice.run(deck("power", cell=SWITCHED_CAPACITOR), tmp_path / "power", TIMEOUT_S,
                        figures=("i_supply_ua",))
    expected = SWITCHED_F * VDD / (TCLK_NS * 1e-9) * 1e6
    print(f"\nswitched 1 pF: bench {figures['i_supply_ua']:.4f} uA, C V f {expected:.4f} uA")
    assert figures["i_supply_ua"] == pytest.approx(expected, rel=0.01)


def test_kickback_of_a_coupling_capacitor(tmp_path):
    figures = spice.run(deck("kickback", cell=COUPLED_INPUT), tmp_path / "kick", TIMEOUT_S,
                        figures=("v_peak_mv",))

    # the CLK ramp drives Cc dV/dt into R, settled within the edge because R C is 0.2 ns
    tau = RIN_OHM * (COUPLING_F + GROUND_F)
    slope = VDD / CLK_EDGE_S
    expected = RIN_OHM * COUPLING_F * slope * (1 - np.exp(-CLK_EDGE_S / tau)) * 1e3
    print(f"\n10 fF from CLK: bench {figures['v_peak_mv']:.3f} mV, hand {expected:.3f} mV")
    assert figures["v_peak_mv"] == pytest.approx(expected, rel=0.05)
