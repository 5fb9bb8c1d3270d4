# ------------------------------------------------------------------
# test_benches.py   each bench against a second calculation
# ------------------------------------------------------------------

import re

import numpy as np
import pytest

from kauprim import spice

from conftest import ROOT, make

BENCHES   = ROOT / "benches"
SAMPLER   = ROOT / "build" / "netlist" / "phase_sampler.spice"
FIRST     = ROOT / "build" / "netlist" / "first_sampler.spice"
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

def switched_capacitor(stop_ns=1e6, outputs=True):
    """A capacitor that charges from VDD while CLK is high and empties to VSS while it is low.

    Its outputs show the sign of INP - INN held from the last rising CLK edge, and stop
    following it at stop_ns. Without outputs, Q and QB stay at their initial level.
    """
    decision = f"""\
bdiff  diff  VSS v = v(INP) - v(INN)
bstop  run   VSS v = {{time < {stop_ns}n ? 1 : 0}}
strack diff  gated VDD CLK switch
sgate  gated held run VSS switch
chold  held  VSS 1p
bq     Q  VSS v = v(VDD) * u(v(held))
bqb    QB VSS v = v(VDD) * u(-v(held))
""" if outputs else ""
    return f"""\
.subckt phase_sampler CLK INP INN Q QB VDD VSS
scharge VDD top CLK VSS switch
sdrain  top VSS VDD CLK switch
ctop    top VSS {SWITCHED_F}
{decision}.model switch sw vt={VDD / 2} vh=0.01 ron=1k roff=1e15
.ends
"""


def banded_sampler(bands, offset_mv=3):
    """A static stand-in deciding the sign of INP - INN + offset, inverted inside each band
    of differences (low_mv, high_mv)."""
    inside = " + ".join(f"u(v(diff) - {low}m) * u({high}m - v(diff))" for low, high in bands)
    return f"""\
.subckt phase_sampler CLK INP INN Q QB VDD VSS
bdiff diff VSS v = v(INP) - v(INN) + {offset_mv}m
bsign sign VSS v = v(diff) * (1 - 2 * ({inside}))
bq    Q  VSS v = v(VDD) * u(v(sign))
bqb   QB VSS v = v(VDD) * u(-v(sign))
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


@pytest.mark.parametrize("bands, extra", [([(700, 800)], 0), ([(250, 350)], 2),
                                          ([(-350, -250)], 2), ([(250, 400), (-400, -250)], 4)],
                         ids=["no_band", "positive_band", "negative_band", "both_bands"])
def test_offset_counts_turns_beyond_the_trip(tmp_path, bands, extra):
    cell = banded_sampler(bands)
    figures = spice.run(deck("offset", cell=cell), tmp_path / "offset", TIMEOUT_S,
                        figures=("vos_mv", "extra_turns", "transitions"))
    print(f"\nbands {bands} mV: transitions = {figures['transitions']:.0f}, "
          f"extra_turns = {figures['extra_turns']:.0f}, vos_mv = {figures['vos_mv']:.3f}")
    assert figures["extra_turns"] == extra
    assert figures["vos_mv"] == pytest.approx(-3, abs=0.5)


# ------------------------------------------------------------------
# Decide: the worst decision time read again from the waveform
# ------------------------------------------------------------------

# the bench's cycle plan: INP above INN, and inputs reversed while CLK is high
UPWARD = [0, 1, 0, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1, 0, 0, 0,
          1, 0, 1, 0, *[1, 0] * 11]
FLIPS  = [0] * 25 + [1] * 4 + [0] * 22
CYCLES = len(UPWARD) - 1
CYCLE  = re.compile(r"^cycle (\d+): (\S+) ns, wrong (\S+)$", re.MULTILINE)

# the first 28 cycles, without the stepped amplitudes
FIRST_PART = [("while k lt 51", "while k lt 29"), ("{52 * tclk}", "{30 * tclk}")]


def first_sampler():
    """The first top level under the name phase_sampler, so the bench probes its nodes.

    The edge cases are timed on it, because its slowest 10 mV decisions fall near 43 ns
    at tt 27 C.
    """
    text = FIRST.read_text()
    assert ".subckt first_sampler " in text
    return text.replace(".subckt first_sampler ", ".subckt phase_sampler ")


def loaded(extra_ff):
    return ("cq  q  0 5f\ncqb qb 0 5f", f"cq  q  0 {5 + extra_ff}f\ncqb qb 0 {5 + extra_ff}f")


def cycles(folder):
    """Decision time and verdict of each cycle, as the bench printed them."""
    log = (folder / "deck.log").read_text()
    return {int(k): (float(t), float(wrong)) for k, t, wrong in CYCLE.findall(log)}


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


def judge(time, q, qb, sap_buf, san_buf):
    """Decision time and verdict of each cycle, by the rules of the row."""
    tclk, half = TCLK_NS * 1e-9, VDD / 2
    found = {}
    for k in range(1, CYCLES + 1):
        rise, fall, next_rise = (k + 0.5) * tclk, (k + 1) * tclk, (k + 1.5) * tclk
        good, bad, buffer = (q, qb, sap_buf) if UPWARD[k] else (qb, q, san_buf)
        taken = crossing(time, buffer, half, rise, fall)
        if np.interp(rise, time, buffer) > half:
            taken = None
        if taken is not None and np.interp(rise, time, good) < half:
            output = crossing(time, good, half, rise, fall)
            taken = None if output is None else max(taken, output)
        at_fall = np.interp(fall, time, good), np.interp(fall, time, bad)
        wrong = taken is None or not (at_fall[0] > half > at_fall[1])
        if FLIPS[k] and taken is not None:
            start = max(k * tclk + 0.75 * tclk + 2e-9, taken + 0.2e-9)
            after = (time >= start) & (time <= next_rise)
            wrong = wrong or good[after].min() < half or bad[after].max() > half
        found[k] = (tclk if taken is None else taken - rise), wrong
    return found


@pytest.fixture(scope="module")
def schematic_decide(netlists, tmp_path_factory):
    folder = tmp_path_factory.mktemp("decide") / "run"
    columns = "v(clk) v(q) v(qb) v(xdut.sap_buf) v(xdut.san_buf)"
    text = deck("decide", replace=[("run\n", f"run\nwrdata wave.txt {columns}\n")])
    figures = spice.run(text, folder, TIMEOUT_S, figures=("t_decide_ns", "errors"))
    data = np.loadtxt(folder / "wave.txt")
    waves = [data[:, index] for index in (0, 3, 5, 7, 9)]
    return figures, cycles(folder), judge(*waves)


def test_decision_time_against_the_waveform(schematic_decide):
    figures, printed, found = schematic_decide
    worst = max(t for t, _ in found.values())
    errors = sum(wrong for _, wrong in found.values())
    print(f"\nt_decide_ns: bench {figures['t_decide_ns']:.3f}, waveform {worst * 1e9:.3f}; "
          f"errors: bench {figures['errors']:.0f}, waveform {errors}")
    assert sorted(printed) == list(range(1, CYCLES + 1))
    for k, (t, wrong) in found.items():
        assert printed[k][1] == wrong, f"cycle {k}"
        if not wrong:
            assert printed[k][0] == pytest.approx(t * 1e9, abs=0.1), f"cycle {k}"
    assert figures["t_decide_ns"] == pytest.approx(worst * 1e9, abs=0.1)
    assert figures["errors"] == errors


def test_schematic_decides_every_amplitude(schematic_decide):
    figures, printed, _ = schematic_decide
    assert [k for k, (_, wrong) in printed.items() if wrong] == []
    assert figures["errors"] == 0


def test_decision_just_before_the_falling_edge_counts(netlists, tmp_path):
    # 9 fF more on Q and QB delays the outputs to about 47.8 ns, correct at the edge
    text = deck("decide", cell=first_sampler(), replace=[loaded(9), *FIRST_PART])
    figures = spice.run(text, tmp_path / "decide", TIMEOUT_S, figures=("t_decide_ns", "errors"))
    print(f"\n14 fF on Q and QB: t_decide_ns = {figures['t_decide_ns']:.3f}")
    assert figures["t_decide_ns"] == pytest.approx(47.8, abs=0.5)
    assert figures["errors"] == 0


def test_decision_past_the_falling_edge_is_missed(netlists, tmp_path):
    # 14 fF more pushes the slowest outputs about 0.4 ns past the edge
    text = deck("decide", cell=first_sampler(), replace=[loaded(14), *FIRST_PART])
    figures = spice.run(text, tmp_path / "decide", TIMEOUT_S, figures=("t_decide_ns", "errors"))
    print(f"\n19 fF on Q and QB: t_decide_ns = {figures['t_decide_ns']:.3f}, "
          f"errors = {figures['errors']:.0f}")
    assert figures["t_decide_ns"] == TCLK_NS
    assert figures["errors"] > 0


# ------------------------------------------------------------------
# Decide on a stand-in with set decision times
# ------------------------------------------------------------------

def timed_sampler(up_ns, down_ns, follows=False):
    """A stand-in whose buffers fire a set time after the rising CLK edge, one for each sign.

    The sign is that of INP - INN at the rising edge, or, when follows is set, the
    sign at each moment, so a reversal while CLK is high turns the outputs.
    """
    sign = "diff" if follows else "held"
    return f"""\
.subckt phase_sampler CLK INP INN Q QB VDD VSS
* the sign is held from the rising CLK edge until 3 ns after the falling edge
bdiff  diff  VSS v = v(INP) - v(INN)
vtrack track VSS pulse(1 0 {{tclk / 2}} 0.01n 0.01n {{tclk / 2 + 3n}} {{tclk}})
strack diff  held track VSS latch
chold  held  VSS 1p
vup    up   VSS pulse(0 1 {{tclk / 2 + {up_ns}n}} 0.05n 0.05n {{tclk / 2 - {up_ns}n + 1n}} {{tclk}})
vdown  down VSS pulse(0 1 {{tclk / 2 + {down_ns}n}} 0.05n 0.05n {{tclk / 2 - {down_ns}n + 1n}} {{tclk}})
bsap   sap_buf VSS v = v(VDD) * v(up) * u(v({sign}))
bsan   san_buf VSS v = v(VDD) * v(down) * u(-v({sign}))
* the SR latch takes the sign while either buffer is high
bfire  fire  VSS v = v(up) * u(v({sign})) + v(down) * u(-v({sign}))
bsign  sign  VSS v = u(v({sign}))
slatch sign  state fire VSS latch
cstate state VSS 1p
bq     Q  VSS v = v(VDD) * u(v(state) - 0.5)
bqb    QB VSS v = v(VDD) * u(0.5 - v(state))
.model latch sw vt=0.5 vh=0.01 ron=1 roff=1e15
.ends
"""


@pytest.mark.parametrize("up_ns, down_ns, worst_ns", [(47.6, 20, 47.6), (20, 47.6, 47.6),
                                                      (49.5, 49.5, 49.5)])
def test_stand_in_decisions_within_half_a_period(tmp_path, up_ns, down_ns, worst_ns):
    figures = spice.run(deck("decide", cell=timed_sampler(up_ns, down_ns)), tmp_path / "decide",
                        TIMEOUT_S, figures=("t_decide_ns", "errors"))
    assert figures["t_decide_ns"] == pytest.approx(worst_ns, abs=0.1)
    assert figures["errors"] == 0


@pytest.mark.parametrize("up_ns, down_ns, missed", [(50.5, 20, sum(UPWARD[1:])),
                                                    (20, 50.5, CYCLES - sum(UPWARD[1:]))])
def test_stand_in_decision_past_the_falling_edge(tmp_path, up_ns, down_ns, missed):
    folder = tmp_path / "decide"
    figures = spice.run(deck("decide", cell=timed_sampler(up_ns, down_ns)), folder, TIMEOUT_S,
                        figures=("t_decide_ns", "errors"))
    assert figures["t_decide_ns"] == TCLK_NS
    assert figures["errors"] == missed
    late = [k for k, (t, wrong) in cycles(folder).items() if wrong]
    assert late == [k for k in range(1, CYCLES + 1) if UPWARD[k] == (up_ns > down_ns)]


def test_stand_in_decision_after_the_reversal_holds(tmp_path):
    # the reversal comes 25 ns after the rising edge and the decision 30 ns after it
    figures = spice.run(deck("decide", cell=timed_sampler(30, 30)), tmp_path / "decide",
                        TIMEOUT_S, figures=("t_decide_ns", "errors"))
    assert figures["t_decide_ns"] == pytest.approx(30, abs=0.1)
    assert figures["errors"] == 0


def test_stand_in_following_the_reversal_is_wrong(tmp_path):
    folder = tmp_path / "decide"
    figures = spice.run(deck("decide", cell=timed_sampler(10, 10, follows=True)), folder,
                        TIMEOUT_S, figures=("t_decide_ns", "errors"))
    assert figures["errors"] == sum(FLIPS)
    assert [k for k, (_, wrong) in cycles(folder).items() if wrong] == [25, 26, 27, 28]


# ------------------------------------------------------------------
# Power and kickback on stand-ins with a known answer
# ------------------------------------------------------------------

def test_supply_current_of_a_switched_capacitor(tmp_path):
    figures = spice.run(deck("power", cell=switched_capacitor()), tmp_path / "power", TIMEOUT_S,
                        figures=("i_supply_ua", "missing_toggles"))
    expected = SWITCHED_F * VDD / (TCLK_NS * 1e-9) * 1e6
    print(f"\nswitched 1 pF: bench {figures['i_supply_ua']:.4f} uA, C V f {expected:.4f} uA")
    assert figures["missing_toggles"] == 0
    assert figures["i_supply_ua"] == pytest.approx(expected, rel=0.01)


# the window's last cycle rises at 21.5 tclk, so stopping at 21.2 tclk misses one toggle
@pytest.mark.parametrize("cell, missing", [(switched_capacitor(outputs=False), 20),
                                           (switched_capacitor(stop_ns=21.2 * TCLK_NS), 1)],
                         ids=["stuck", "last_cycle_held"])
def test_supply_current_needs_every_toggle(tmp_path, cell, missing):
    figures = spice.run(deck("power", cell=cell), tmp_path / "power", TIMEOUT_S,
                        figures=("missing_toggles", "i_untoggled_ua"))
    assert figures["missing_toggles"] == missing
    assert "i_supply_ua" not in figures


def test_kickback_of_a_coupling_capacitor(tmp_path):
    figures = spice.run(deck("kickback", cell=COUPLED_INPUT), tmp_path / "kick", TIMEOUT_S,
                        figures=("v_peak_mv",))

    # the CLK ramp drives Cc dV/dt into R, settled within the edge because R C is 0.2 ns
    tau = RIN_OHM * (COUPLING_F + GROUND_F)
    slope = VDD / CLK_EDGE_S
    expected = RIN_OHM * COUPLING_F * slope * (1 - np.exp(-CLK_EDGE_S / tau)) * 1e3
    print(f"\n10 fF from CLK: bench {figures['v_peak_mv']:.3f} mV, hand {expected:.3f} mV")
    assert figures["v_peak_mv"] == pytest.approx(expected, rel=0.05)
