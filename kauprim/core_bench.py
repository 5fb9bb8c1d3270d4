# ------------------------------------------------------------------
# core_bench.py   transient benches of the schematic core in ngspice
# ------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

from . import spice

# Stimulus, times in ns
T_FALL     = 20.0
FALL_NS    = 1.0
T_CROSS    = T_FALL + FALL_NS / 2
EVAL_NS    = 200
MAX_STEP   = 0.05
FLAG_NS    = 1.0
MIN_EVAL   = 2.0 * FLAG_NS

# Repeated clock, times in ns
PERIOD_NS  = 100
MIN_PERIOD = 10
SWAP_LEAD  = 1.0
SWAP_NS    = 0.1
SAMPLE_NS  = 2.0

# Figure windows after the clkg crossing, in ns
DIP_NS     = 10.0
VM_NS      = 2.0
SUPPLY_NS  = 50.0
SETTLE_NS  = 5.0

LOAD_FF    = 1.0
TIMEOUT_S  = 600

# Trip point search
TRIP_EVAL_NS      = 1000
TRIP_TOL_MV       = 0.1
TRIP_TOL_FRACTION = 0.02
TRIP_ROUNDS       = 16

FIGURES = ("t_clkg", "t_win", "d_win", "dip", "vm", "i_eval")


class BenchError(ValueError):
    pass


@dataclass(frozen=True)
class LatchResult:
    """Latch time from the clkg crossing, sign of the decision and the side figures.

    t_latch_ns is None and sign is 0 when the latch nodes have not split by VDD/2
    before the last ns of the run. i_eval_ua is the whole VDD current, buffers included.
    """
    t_latch_ns: float | None
    sign:       int
    dip_mv:     float
    vm_v:       float
    i_eval_ua:  float


@dataclass(frozen=True)
class SupplyResult:
    """Mean VDD current over whole clock periods from the second on, and each period's decision.

    A sign is 0 when the latch nodes are less than VDD/2 apart just before the
    period's rising clkg edge.
    """
    i_period_ua: float
    signs:       tuple[int, ...]


@dataclass(frozen=True)
class TripPoint:
    """Input difference in mV at which the decision changes sign, with and without the shift.

    zero_mv is the trip point of the same deck with no shift source. It holds the
    numerical asymmetry of the simulation, which offset_mv removes.
    """
    trip_mv: float
    zero_mv: float

    @property
    def offset_mv(self):
        return self.trip_mv - self.zero_mv


# ------------------------------------------------------------------
# Clock schedule
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Schedule:
    """Start of the first clkg fall, end of the first evaluation and stop time, in ns."""
    cycles:    int
    period_ns: float
    fall:      float
    end:       float
    stop:      float

    @property
    def cross(self):
        return self.fall + FALL_NS / 2

    def rises(self):
        """Start of every rising clkg edge inside the run."""
        return [index * self.period_ns for index in range(1, self.cycles)]

    def clock_points(self):
        """Time and level (1 high, 0 low) of each corner of the clkg waveform."""
        points = [(0.0, 1)]
        for index in range(self.cycles):
            fall = index * self.period_ns + self.fall
            points += [(fall, 1), (fall + FALL_NS, 0)]
            if index + 1 < self.cycles:
                rise = (index + 1) * self.period_ns
                points += [(rise, 0), (rise + FALL_NS, 1)]
        return points


def stop_time(t_eval_ns):
    if not t_eval_ns >= MIN_EVAL:
        raise BenchError(f"t_eval_ns must be at least {MIN_EVAL:g}, not {t_eval_ns}")
    return T_FALL + FALL_NS + t_eval_ns


def schedule(cycles=1, period_ns=PERIOD_NS, t_eval_ns=EVAL_NS):
    """The single clkg fall of the latch bench, or cycles periods of a repeated clock.

    A repeated clock is high in the first half of each period and low in the
    second, so its evaluation lasts half a period and t_eval_ns is not used.
    """
    if not isinstance(cycles, int) or isinstance(cycles, bool) or cycles < 1:
        raise BenchError(f"cycles must be a positive whole number, not {cycles!r}")
    if cycles == 1:
        stop = stop_time(t_eval_ns)
        return Schedule(cycles=1, period_ns=period_ns, fall=T_FALL, end=stop, stop=stop)

    if not period_ns >= MIN_PERIOD or not math.isfinite(period_ns):
        raise BenchError(f"period_ns must be at least {MIN_PERIOD:g}, not {period_ns}")
    return Schedule(cycles=cycles, period_ns=period_ns, fall=period_ns / 2, end=period_ns,
                    stop=cycles * period_ns)


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def card(name, drain, gate, source, bulk, kind, width, length, junctions):
    line = (f"X{name} {drain.lower()} {gate.lower()} {source.lower()} {bulk.lower()} "
            f"sky130_fd_pr__{kind} W={width:g} L={length:g} nf=1")
    if junctions:
        area, perimeter = 0.29 * width, 2 * width + 0.58
        line += f" ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}"
    return line


def buffer_cards(sizing, node, side):
    middle, output = f"{node}_mid", f"{node}_buf"
    inverters = [(1, node, middle), (2, middle, output)]
    cards = []
    for stage, gate, drain in inverters:
        cards += [
            card(f"BUF{side}_MP{stage}", drain, gate, "vdd", "vdd", "pfet_01v8_lvt",
                 sizing.w_buffer_p, sizing.l_buffer_p, False),
            card(f"BUF{side}_MN{stage}", drain, gate, "vss", "vss", "nfet_01v8_lvt",
                 sizing.w_buffer_n, sizing.l_buffer_n, False),
        ]
    cards.append(f"cload_{node} {output} vss {LOAD_FF:g}f")
    return cards


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level:.9g}" for time, level in points) + ")"


def input_sources(timing, vcm, dv, source_ohm, alternate):
    """Sources of INP and INN and the series element that joins each to its pin."""
    if alternate and timing.cycles == 1:
        raise BenchError("alternate needs cycles above 1, because one period has no swap")
    if not (source_ohm >= 0 and math.isfinite(source_ohm)):
        raise BenchError(f"source_ohm must be zero or positive, not {source_ohm}")

    lines = []
    for pin, polarity in (("inp", 1), ("inn", -1)):
        level = vcm + polarity * dv / 2
        if alternate:
            points = [(0.0, level)]
            for rise in timing.rises():
                swap = rise - SWAP_LEAD
                points += [(swap, level), (swap + SWAP_NS, 2 * vcm - level)]
                level = 2 * vcm - level
            lines.append(f"v{pin} {pin}_src 0 {pwl(points)}")
        else:
            lines.append(f"v{pin} {pin}_src 0 {level:.9g}")

    # A zero-volt source stands for the direct drive, so the kick figure keeps its nodes
    for pin in ("inp", "inn"):
        if source_ohm > 0:
            lines.append(f"r{pin} {pin}_src {pin} {source_ohm:g}")
        else:
            lines.append(f"v{pin}_wire {pin}_src {pin} 0")
    return lines


SHIFTED = ("MNR", "MPR")


def core_cards(sizing, junctions, shift_mv, shift_device="MNR"):
    """The core devices, with the shifted device's gate behind the shift source."""
    if not math.isfinite(shift_mv):
        raise BenchError(f"shift_mv must be finite, not {shift_mv}")
    if shift_device not in SHIFTED:
        raise BenchError(f"shift_device must be one of {', '.join(SHIFTED)}, "
                         f"not {shift_device!r}")
    cards, shift = [], []
    for name, kind, drain, gate, source, bulk, width, length in sizing.devices():
        if name == shift_device and shift_mv != 0:
            node = f"{name.lower()}_gate"
            shift = [f"vshift {node} {gate.lower()} {shift_mv / 1e3:.9g}"]
            gate = node
        cards.append(card(name, drain, gate, source, bulk, kind, width, length, junctions))
    return cards + shift


def core_deck(sizing, process, temp, dv, vdd=0.6, vcm_frac=0.5, junctions=False,
              t_eval_ns=EVAL_NS, cycles=1, period_ns=PERIOD_NS, source_ohm=0,
              shift_mv=0, shift_device="MNR", alternate=False):
    """Transient deck of the core and its two buffers, with dv and vdd in V.

    The dip, vm and i_eval windows end with the first evaluation when it is shorter
    than they are. source_ohm feeds INP and INN through a resistor each, shift_mv
    adds a source in series with the gate of shift_device (MNR or MPR), and alternate
    swaps INP and INN ahead of every rising clkg edge.
    """
    timing = schedule(cycles, period_ns, t_eval_ns)
    vcm = vcm_frac * vdd
    half = vdd / 2
    flag = timing.end - FLAG_NS
    dip_end = min(timing.cross + DIP_NS, timing.end)
    vm_time = min(timing.cross + VM_NS, timing.end)
    supply_end = min(timing.cross + SUPPLY_NS, timing.end)
    clock = [(time, level * vdd) for time, level in timing.clock_points()]

    title = (f"* latch core, {sizing.input_pair} input pair {sizing.w_in:g} um, "
             f"dv {dv * 1e3:g} mV, {process} {temp:g} C")
    wires = []
    if sizing.wire_ff > 0:
        wires = [f"cwire_san san vss {sizing.wire_ff:g}f",
                 f"cwire_sap sap vss {sizing.wire_ff:g}f"]

    periods = []
    if timing.cycles > 1:
        periods.append(f".measure tran i_period avg v(supply) from={timing.period_ns:g}n "
                       f"to={timing.stop:g}n")
        for index in range(timing.cycles):
            sample = (index + 1) * timing.period_ns - SAMPLE_NS
            periods.append(f".measure tran split_{index + 1} find v(split) at={sample:g}n")

    return "\n".join([
        title,
        spice.model_lib(process),
        f".temp {temp:g}",
        "",
        "* supplies and inputs",
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        *input_sources(timing, vcm, dv, source_ohm, alternate),
        f"vclkg clkg 0 {pwl(clock)}",
        "",
        "* core",
        *core_cards(sizing, junctions, shift_mv, shift_device),
        *wires,
        "",
        "* buffers",
        *buffer_cards(sizing, "san", "L"),
        *buffer_cards(sizing, "sap", "R"),
        "",
        "* figure signals",
        # The window signal is forced up in the last ns of the first evaluation so
        # that its crossing always exists, because a failed measure fails the whole run.
        f"bwin win 0 v = abs(v(sap) - v(san)) + (time > {flag:g}n ? 1 : 0)",
        "bsplit split 0 v = v(sap) - v(san)",
        "blow low 0 v = min(v(san), v(sap))",
        "bmid mid 0 v = (v(san) + v(sap)) / 2",
        "bsupply supply 0 v = -i(vvdd)",
        "bkickp kickp 0 v = v(inp) - v(inp_src)",
        "bkickn kickn 0 v = v(inn) - v(inn_src)",
        "",
        f".tran {MAX_STEP:g}n {timing.stop:g}n 0 {MAX_STEP:g}n",
        f".measure tran t_clkg when v(clkg)={half:g} fall=1",
        f".measure tran t_win when v(win)={half:g} rise=1 td={timing.fall:g}n",
        f".measure tran d_win find v(split) when v(win)={half:g} rise=1 td={timing.fall:g}n",
        f".measure tran dip min v(low) from={timing.fall:g}n to={dip_end:g}n",
        f".measure tran vm find v(mid) at={vm_time:g}n",
        f".measure tran i_eval avg v(supply) from={timing.cross:g}n to={supply_end:g}n",
        *periods,
        "",
        "* kickback",
        *[f".measure tran kick{pin}_{kind} {kind} v(kick{pin}) from={SETTLE_NS:g}n "
          f"to={timing.stop:g}n" for pin in ("p", "n") for kind in ("max", "min")],
        ".measure tran kick param='max(max(kickp_max, -kickp_min), max(kickn_max, -kickn_min))'",
        ".end",
        "",
    ])


# ------------------------------------------------------------------
# Latch runs
# ------------------------------------------------------------------

def latch_time(sizing, process, temp, dv, folder, t_eval_ns=EVAL_NS, **deck_options):
    deck = core_deck(sizing, process, temp, dv, t_eval_ns=t_eval_ns, **deck_options)
    figures = spice.run(deck, folder, TIMEOUT_S, figures=FIGURES, name="core")

    timing = schedule(deck_options.get("cycles", 1), deck_options.get("period_ns", PERIOD_NS),
                      t_eval_ns)
    # The forced step of the window signal is interpolated over one time step,
    # so a crossing up to one step ahead of the last ns is counted as forced too.
    resolved = figures["t_win"] * 1e9 < timing.end - FLAG_NS - MAX_STEP
    if resolved:
        t_latch_ns = (figures["t_win"] - figures["t_clkg"]) * 1e9
        sign = 1 if figures["d_win"] > 0 else -1
    else:
        t_latch_ns, sign = None, 0

    return LatchResult(t_latch_ns=t_latch_ns, sign=sign, dip_mv=figures["dip"] * 1e3,
                       vm_v=figures["vm"], i_eval_ua=figures["i_eval"] * 1e6)


def latch_times(points, folder, jobs=2, **deck_options):
    """Run each (sizing, process, temp, dv) point in its own subfolder, in the given order."""
    folder = Path(folder)

    def task(index, point):
        return latch_time(*point, folder / f"point_{index:03d}", **deck_options)

    return spice.in_parallel(task, list(points), jobs)


# ------------------------------------------------------------------
# Kickback and supply current
# ------------------------------------------------------------------

def kickback(sizing, process, temp, dv, folder, source_ohm=10e3, cycles=2, **options):
    """Largest departure in V of INP or INN from its own source, from SETTLE_NS to the stop."""
    deck = core_deck(sizing, process, temp, dv, cycles=cycles, source_ohm=source_ohm,
                     **options)
    figures = spice.run(deck, folder, TIMEOUT_S, figures=("kick",), name="core")
    return figures["kick"]


def supply_current(sizing, process, temp, dv, folder, cycles=4, alternate=True, **options):
    """Mean VDD current over the periods after the first, buffers included.

    The first period is left out, because it starts from the operating point
    rather than from a previous evaluation.
    """
    if cycles < 2:
        raise BenchError(f"supply_current needs at least 2 cycles, not {cycles}")
    vdd = options.get("vdd", 0.6)
    deck = core_deck(sizing, process, temp, dv, cycles=cycles, alternate=alternate, **options)
    names = ["i_period"] + [f"split_{index + 1}" for index in range(cycles)]
    figures = spice.run(deck, folder, TIMEOUT_S, figures=names, name="core")

    signs = []
    for name in names[1:]:
        split = figures[name]
        signs.append(0 if abs(split) < vdd / 2 else (1 if split > 0 else -1))
    return SupplyResult(i_period_ua=figures["i_period"] * 1e6, signs=tuple(signs))


# ------------------------------------------------------------------
# Trip point
# ------------------------------------------------------------------

def trip_tolerance(trip_mv):
    return max(TRIP_TOL_MV, TRIP_TOL_FRACTION * abs(trip_mv))


def _decisions(sizing, process, temp, shift_mv, folder, points_mv, jobs, options, bracket):
    points = [(sizing, process, temp, dv_mv / 1e3) for dv_mv in points_mv]
    results = latch_times(points, folder, jobs=jobs, shift_mv=shift_mv, **options)
    for index, (dv_mv, result) in enumerate(zip(points_mv, results)):
        if result.sign == 0:
            raise BenchError(f"the run at dv {dv_mv:g} mV in {folder}/point_{index:03d} did "
                             f"not resolve, so the trip point is only known to lie between "
                             f"{bracket[0]:g} and {bracket[1]:g} mV")
    return [result.sign for result in results]


def _search(sizing, process, temp, shift_mv, folder, low_mv, high_mv, jobs, steps, options):
    low_sign, high_sign = _decisions(sizing, process, temp, shift_mv, folder / "round_00",
                                     [low_mv, high_mv], jobs, options, (low_mv, high_mv))
    if low_sign == high_sign:
        raise BenchError(f"the decision is {low_sign:+d} at both {low_mv:g} and {high_mv:g} mV "
                         f"with a shift of {shift_mv:g} mV, so the bracket does not hold "
                         f"the trip point")

    for step in range(1, steps + 1):
        middle = (low_mv + high_mv) / 2
        if (high_mv - low_mv) / 2 <= trip_tolerance(middle):
            return middle

        # A point at zero is moved by a quarter of the tolerance, because the deck
        # without a shift source is mirror symmetric and its latch never leaves the
        # balance point there.
        width = high_mv - low_mv
        inner = [low_mv + width * (index + 1) / (jobs + 1) for index in range(jobs)]
        inner = [TRIP_TOL_MV / 4 if abs(point) < 1e-9 else point for point in inner]
        signs = _decisions(sizing, process, temp, shift_mv, folder / f"round_{step:02d}",
                           inner, jobs, options, (low_mv, high_mv))

        edges = [low_mv, *inner, high_mv]
        edge_signs = [low_sign, *signs, high_sign]
        changes = [index for index in range(len(edges) - 1)
                   if edge_signs[index] != edge_signs[index + 1]]
        if len(changes) != 1:
            raise BenchError(f"the decision changes sign {len(changes)} times between "
                             f"{low_mv:g} and {high_mv:g} mV in {folder}/round_{step:02d}")
        index = changes[0]
        low_mv, high_mv = edges[index], edges[index + 1]
        low_sign, high_sign = edge_signs[index], edge_signs[index + 1]

    middle = (low_mv + high_mv) / 2
    if (high_mv - low_mv) / 2 <= trip_tolerance(middle):
        return middle
    raise BenchError(f"the trip point is still between {low_mv:g} and {high_mv:g} mV "
                     f"after {steps} rounds in {folder}")


def trip_point(sizing, process, temp, shift_mv, folder, low_mv, high_mv, jobs=2,
               steps=TRIP_ROUNDS, t_eval_ns=TRIP_EVAL_NS, **options):
    """Input difference in mV at which the decision changes sign, found by bisection.

    Each round runs jobs points evenly inside the bracket in parallel and keeps the
    part where the sign changes, until half the bracket is within TRIP_TOL_MV or
    TRIP_TOL_FRACTION of the answer. The ends are run first. A bracket with one sign
    at both ends, a run that does not resolve within t_eval_ns or a sign that changes
    more than once raises BenchError, and the message of an unresolved run gives the
    bracket reached so far.

    The search is repeated with no shift, and both results are returned as a
    TripPoint. Its zero_mv holds the numerical asymmetry of the deck, which the
    caller subtracts (offset_mv) before comparing the trip point with a model.
    A positive shift favours san, so the trip point moves to positive dv.
    """
    if not low_mv < high_mv:
        raise BenchError(f"low_mv must be below high_mv, not {low_mv} and {high_mv}")
    if not isinstance(jobs, int) or jobs < 1:
        raise BenchError(f"jobs must be a positive whole number, not {jobs!r}")
    folder = Path(folder)
    options = dict(options, t_eval_ns=t_eval_ns)

    zero = _search(sizing, process, temp, 0, folder / "shift_0mv", low_mv, high_mv, jobs,
                   steps, options)
    if shift_mv == 0:
        return TripPoint(trip_mv=zero, zero_mv=zero)
    trip = _search(sizing, process, temp, shift_mv, folder / f"shift_{shift_mv:g}mv", low_mv,
                   high_mv, jobs, steps, options)
    return TripPoint(trip_mv=trip, zero_mv=zero)
