# ------------------------------------------------------------------
# sizing.py   hand model of the sampler's decision and offset
# ------------------------------------------------------------------

import csv
import math
import tomllib
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from . import core_bench
from .characterise import COLUMNS, FIXTURE, HEADER, LIMITS, read_corners, thermal_voltage

INPUT_PAIRS  = ("nmos", "pmos")
TEXT_COLUMNS = ("corner", "process", "device")
DEVICES      = ("nfet_01v8_lvt", "pfet_01v8_lvt")


class SizingError(ValueError):
    pass


# ------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Sizing:
    """Widths and lengths in um of the core and of the buffer input that loads each latch node.

    The defaults are the first schematic (sampler_core). input_pair selects the polarity of MINP and
    MINN, and wire_ff is the wiring capacitance on each latch node.
    """
    input_pair: str = "nmos"
    w_in:       float = 1.0
    l_in:       float = 0.15
    w_latch_n:  float = 1.0
    l_latch_n:  float = 0.15
    w_latch_p:  float = 2.0
    l_latch_p:  float = 0.35
    w_clock:    float = 4.0
    l_clock:    float = 0.5
    w_reset:    float = 1.0
    l_reset:    float = 0.15
    w_buffer_n: float = 1.0
    l_buffer_n: float = 0.15
    w_buffer_p: float = 0.42
    l_buffer_p: float = 0.35
    wire_ff:    float = 0.0

    def __post_init__(self):
        if self.input_pair not in INPUT_PAIRS:
            raise SizingError(f"input_pair must be one of {', '.join(INPUT_PAIRS)}, "
                              f"not {self.input_pair!r}")
        for field in fields(self):
            if field.name == "input_pair":
                continue
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) \
                    or not value == value or value in (float("inf"), float("-inf")):
                raise SizingError(f"{field.name} must be a finite number, not {value!r}")
            if value < 0 or (value == 0 and field.name != "wire_ff"):
                raise SizingError(f"{field.name} must be positive, not {value}")

    @property
    def input_kind(self):
        return "nfet_01v8_lvt" if self.input_pair == "nmos" else "pfet_01v8_lvt"

    def devices(self):
        """Name, kind, drain, gate, source, bulk, W and L of each core device."""
        nfet, pfet, kind = "nfet_01v8_lvt", "pfet_01v8_lvt", self.input_kind
        source, bulk = ("VSS", "VSS") if self.input_pair == "nmos" else ("vlat", "VDD")
        clock = (self.w_clock, self.l_clock)
        latch_p, latch_n = (self.w_latch_p, self.l_latch_p), (self.w_latch_n, self.l_latch_n)
        inputs, reset = (self.w_in, self.l_in), (self.w_reset, self.l_reset)
        # either polarity puts MINP on san and MINN on sap
        return [
            ("MCLK", pfet, "vlat", "clkg", "VDD",  "VDD", *clock),
            ("MPL",  pfet, "san",  "sap",  "vlat", "VDD", *latch_p),
            ("MPR",  pfet, "sap",  "san",  "vlat", "VDD", *latch_p),
            ("MNL",  nfet, "san",  "sap",  "VSS",  "VSS", *latch_n),
            ("MNR",  nfet, "sap",  "san",  "VSS",  "VSS", *latch_n),
            ("MINP", kind, "san",  "INP",  source, bulk,  *inputs),
            ("MINN", kind, "sap",  "INN",  source, bulk,  *inputs),
            ("MRL",  nfet, "san",  "clkg", "VSS",  "VSS", *reset),
            ("MRR",  nfet, "sap",  "clkg", "VSS",  "VSS", *reset),
        ]


# Logic that loads the decision path, from the first schematics (W, L in um)
CLOCK_INVERTER_N = (2.0, 0.15)
CLOCK_INVERTER_P = (2.0, 0.35)
SR_LATCH_N       = (1.0, 0.15)
SR_LATCH_P       = (1.0, 0.35)
OUTPUT_LOAD_F    = 5e-15
CLOCK_EDGE_NS    = 2.0


# ------------------------------------------------------------------
# Device parameters
# ------------------------------------------------------------------

def softplus(x):
    return x + math.log1p(math.exp(-x)) if x > 0 else math.log1p(math.exp(x))


@dataclass(frozen=True)
class Device:
    """One characterised device at one corner, values per um of width."""
    kind:    str
    corner:  str
    temp_c:  float
    l:       float
    w:       float
    n:       float
    ispec:   float
    vt:      float
    cgg:     float
    cgd:     float
    cj:      float
    ioff:    float
    ihalf:   float
    ion:     float
    dibl:    float
    body:    float
    vds_fit: float
    avt:     float

    @property
    def ut(self):
        return thermal_voltage(self.temp_c)

    def current(self, w, gate, source, drain):
        """EKV drain current from drain to source, with voltages taken from the bulk.

        For a pMOS the voltages are measured downward from its bulk at VDD, so the
        returned current flows from source to drain. The body effect is the measured
        factor per volt of source above the bulk, because the EKV term (n - 1) VS
        overstates it for these devices.
        """
        sign = 1.0
        if drain < source:
            source, drain, sign = drain, source, -1.0
        vgs, vds = gate - source, drain - source
        x = (vgs - self.vt) / (self.n * self.ut)
        forward = softplus(x / 2) ** 2
        reverse = softplus((x - vds / self.ut) / 2) ** 2
        # drain-induced lowering and body effect, unity at the bias of the fit
        factor = math.exp(self.dibl * (vds - self.vds_fit) - self.body * source)
        return sign * w * self.ispec * (forward - reverse) * factor

    def c_gate_drain(self, w, gate, source, drain):
        """Gate-drain capacitance at a bias, overlap plus the drain's share of the channel.

        The channel part of cgg is split by the inversion level at each end, so a device
        in the linear region gives half of it to the drain and a saturated one none.
        """
        scale = 2 * self.n * self.ut
        at_source = softplus((gate - self.vt - self.n * source) / scale)
        at_drain = softplus((gate - self.vt - self.n * drain) / scale)
        channel = max(self.cgg - 2 * self.cgd, 0.0)
        return w * (self.cgd + channel * at_drain / (at_source + at_drain))

    def sigma_vt(self, w):
        return self.avt / math.sqrt(w * self.l)


def _number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise SizingError(f"{where}: {column} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise SizingError(f"{where}: {column} is not finite: {text!r}")
    return value


def read_devices(path=FIXTURE):
    """Read the characterisation fixture into {(corner, kind, L in nm, W in nm): Device}."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"device fixture {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].strip() != HEADER:
        raise SizingError(f"{path}: the first line must be {HEADER!r}")

    rows = list(csv.reader(lines[1:]))
    if not rows or tuple(cell.strip() for cell in rows[0]) != COLUMNS:
        raise SizingError(f"{path}: the header must be {','.join(COLUMNS)}")

    devices = {}
    for number, row in enumerate(rows[1:], start=3):
        where = f"{path} line {number}"
        if not row:
            raise SizingError(f"{where}: empty line")
        if len(row) != len(COLUMNS):
            raise SizingError(f"{where}: {len(row)} columns instead of {len(COLUMNS)}")
        record = dict(zip(COLUMNS, (cell.strip() for cell in row)))
        if record["device"] not in DEVICES:
            raise SizingError(f"{where}: unknown device {record['device']!r}")
        values = {column: _number(record[column], column, where)
                  for column in COLUMNS if column not in TEXT_COLUMNS}
        for column in ("l_um", "w_um", "ispec_a", "cgg_f", "cgd_f", "cj_f", "ioff_a", "ihalf_a",
                       "ion_a", "dibl_per_v", "body_per_v", "avt_v_um", "vdd_v"):
            if values[column] <= 0:
                raise SizingError(f"{where}: {column} must be positive, not {values[column]}")
        if values["n"] < 1:
            raise SizingError(f"{where}: slope factor n = {values['n']} is below 1")

        device = Device(kind=record["device"], corner=record["corner"],
                        temp_c=values["temp_c"], l=values["l_um"], w=values["w_um"],
                        n=values["n"], ispec=values["ispec_a"], vt=values["vt_v"],
                        cgg=values["cgg_f"], cgd=values["cgd_f"], cj=values["cj_f"],
                        ioff=values["ioff_a"], ihalf=values["ihalf_a"], ion=values["ion_a"],
                        dibl=values["dibl_per_v"], body=values["body_per_v"],
                        vds_fit=values["vdd_v"] / 2,
                        avt=values["avt_v_um"])
        key = (device.corner, device.kind, round(device.l * 1000), round(device.w * 1000))
        if key in devices:
            raise SizingError(f"{where}: {device.corner} {device.kind} L = {device.l} um "
                              f"W = {device.w} um appears twice")
        devices[key] = device
    if not devices:
        raise SizingError(f"{path}: no device rows")
    return devices


# Parameters taken linearly in 1/W between characterised widths, and those taken on a log scale
LINEAR      = ("n", "vt", "cgg", "cgd", "cj", "dibl", "body")
LOGARITHMIC = ("ispec", "ioff", "ihalf", "ion")


class Corner:
    """The characterised devices of one corner."""

    def __init__(self, name, devices):
        self.name = name
        self._devices = {}
        for (corner, kind, length, width), device in devices.items():
            if corner == name:
                self._devices.setdefault((kind, length), {})[width] = device
        if not self._devices:
            raise SizingError(f"corner {name!r} is not in the device fixture")
        self.temp_c = next(iter(next(iter(self._devices.values())).values())).temp_c

    def device(self, kind, length, width):
        """The device at L, with its values per um taken between the nearest widths.

        Narrow-channel effects go with 1/W, so every value is interpolated in 1/W and
        extrapolated from the two widest widths beyond them.
        """
        key = (kind, round(length * 1000))
        if key not in self._devices:
            known = sorted(l / 1000 for k, l in self._devices if k == kind)
            raise SizingError(f"{kind} L = {length} um is not characterised at {self.name}; "
                              f"characterised lengths: {', '.join(map(str, known))} um")
        by_width = self._devices[key]
        widths = sorted(by_width)
        nm = round(width * 1000)
        if nm in by_width:
            return by_width[nm]
        if nm < widths[0]:
            raise SizingError(f"{kind} W = {width} um is below the narrowest characterised "
                              f"width of {widths[0] / 1000} um")
        if len(widths) < 2:
            raise SizingError(f"{kind} L = {length} um has one characterised width only")

        above = next((w for w in widths if w > nm), None)
        if above is None:
            low, high = widths[-2], widths[-1]
        else:
            low, high = widths[widths.index(above) - 1], above
        first, second = by_width[low], by_width[high]
        fraction = (1 / nm - 1 / low) / (1 / high - 1 / low)

        values = {}
        for name in LINEAR:
            a, b = getattr(first, name), getattr(second, name)
            values[name] = a + fraction * (b - a)
        for name in LOGARITHMIC:
            a, b = math.log(getattr(first, name)), math.log(getattr(second, name))
            values[name] = math.exp(a + fraction * (b - a))
        return replace(first, w=nm / 1000, **values)

    def sized(self, kind, size):
        width, length = size
        return self.device(kind, length, width)


# ------------------------------------------------------------------
# Latch model
# ------------------------------------------------------------------

def falling_root(function, low, high):
    """Root of a falling function in [low, high], or the end where it has no root."""
    if function(low) <= 0:
        return low
    if function(high) >= 0:
        return high
    return brentq(function, low, high, xtol=1e-7)


@dataclass(frozen=True)
class Latch:
    """The model's view of one evaluation, times in ns, voltages in V, capacitance in F."""
    c_common:   float
    c_diff:     float
    vlat:       float
    vm:         float
    dip:        float
    i_latch_n:  float
    i_latch_p:  float
    i_input:    float
    tau_ns:     float
    t_rise_ns:  float
    dv0:        float
    t_latch_ns: float
    sign:       int
    pmos_input: bool

    @property
    def current_ratio(self):
        """Latch current of the input pair's polarity over the input device's current."""
        return (self.i_latch_p if self.pmos_input else self.i_latch_n) / self.i_input


class Core:
    """Hand model of the sampler core of one sizing at one corner."""

    RISE_FRACTION = 0.9
    RISE_STEPS    = 40
    CLKG_FALL_NS  = 1.0

    def __init__(self, sizing, corner, vdd=0.6, vcm_frac=0.5, junctions=False):
        self.sizing, self.corner, self.vdd = sizing, corner, vdd
        self.vcm = vcm_frac * vdd
        self.junctions = junctions
        s = sizing
        self.mclk   = corner.device("pfet_01v8_lvt", s.l_clock, s.w_clock)
        self.mp     = corner.device("pfet_01v8_lvt", s.l_latch_p, s.w_latch_p)
        self.mn     = corner.device("nfet_01v8_lvt", s.l_latch_n, s.w_latch_n)
        self.minput = corner.device(s.input_kind, s.l_in, s.w_in)
        self.mreset = corner.device("nfet_01v8_lvt", s.l_reset, s.w_reset)
        self.buf_n  = corner.device("nfet_01v8_lvt", s.l_buffer_n, s.w_buffer_n)
        self.buf_p  = corner.device("pfet_01v8_lvt", s.l_buffer_p, s.w_buffer_p)
        self.pmos_input = s.input_pair == "pmos"
        self._evaluated = {}
        self._path = None

    # --------------------------------------------------------------
    # Capacitance of one latch node
    # --------------------------------------------------------------

    def gate_drain_latch(self, v, vlat):
        """Gate-drain capacitance of one latch pMOS and one latch nMOS with both nodes at v."""
        s, d = self.sizing, self.vdd
        return (self.mp.c_gate_drain(s.w_latch_p, d - v, d - vlat, d - v)
                + self.mn.c_gate_drain(s.w_latch_n, v, 0.0, v))

    def buffer_gain(self, v, timescale=None, step=1e-4):
        """Gain of the buffer's first inverter with its input at v.

        The inverter's output is a high-impedance node near its threshold, so over a
        timescale shorter than its own pole it follows the input by less than its DC gain.
        """
        s, d = self.sizing, self.vdd

        def pull_up(level, u):
            return self.buf_p.current(s.w_buffer_p, d - level, 0.0, d - u)

        def pull_down(level, u):
            return self.buf_n.current(s.w_buffer_n, level, 0.0, u)

        def output(level):
            return falling_root(lambda u: pull_up(level, u) - pull_down(level, u), 0.0, d)

        gain = (output(v - step / 2) - output(v + step / 2)) / step
        if timescale is None:
            return gain

        u = output(v)
        gm = (pull_down(v + step / 2, u) - pull_down(v - step / 2, u)
              - pull_up(v + step / 2, u) + pull_up(v - step / 2, u)) / step
        load = (s.w_buffer_n * (self.buf_n.cgg + self.buf_n.cgd)
                + s.w_buffer_p * (self.buf_p.cgg + self.buf_p.cgd))
        return gain / (1 + gain * load / (gm * timescale))

    def c_buffer(self, v, timescale=None):
        """Buffer input capacitance, with its gate-drain part raised by the inverter's gain."""
        s = self.sizing
        body = (s.w_buffer_n * (self.buf_n.cgg - self.buf_n.cgd)
                + s.w_buffer_p * (self.buf_p.cgg - self.buf_p.cgd))
        miller = s.w_buffer_n * self.buf_n.cgd + s.w_buffer_p * self.buf_p.cgd
        return body + miller * (1 + self.buffer_gain(v, timescale))

    def c_common(self, v, timescale=None):
        """Capacitance of one latch node to quiet nodes with both latch nodes at v."""
        s, d = self.sizing, self.vdd
        vlat = self.vlat(v)
        gates = (s.w_latch_p * self.mp.cgg + s.w_latch_n * self.mn.cgg
                 - self.gate_drain_latch(v, vlat))
        if self.pmos_input:
            drains = self.minput.c_gate_drain(s.w_in, d - self.vcm, d - vlat, d - v)
        else:
            drains = self.minput.c_gate_drain(s.w_in, self.vcm, 0.0, v)
        drains += s.w_reset * self.mreset.cgd
        junction = 0.0
        if self.junctions:
            junction = (s.w_latch_p * self.mp.cj + s.w_latch_n * self.mn.cj
                        + s.w_in * self.minput.cj + s.w_reset * self.mreset.cj)
        return gates + drains + self.c_buffer(v, timescale) + junction + s.wire_ff * 1e-15

    def c_diff(self, v, timescale=None):
        # The gate-drain capacitors of the cross-coupled pairs sit between san and sap,
        # so each counts twice for a differential swing, once from each side.
        return self.c_common(v, timescale) + 4 * self.gate_drain_latch(v, self.vlat(v))

    # --------------------------------------------------------------
    # Branch currents with both latch nodes at v
    # --------------------------------------------------------------

    def i_latch_p(self, v, vlat):
        d = self.vdd
        return self.mp.current(self.sizing.w_latch_p, d - v, d - vlat, d - v)

    def i_latch_n(self, v):
        return self.mn.current(self.sizing.w_latch_n, v, 0.0, v)

    def i_input(self, v, vlat, gate):
        """Input device current, into the node for a pMOS pair and out of it for an nMOS pair."""
        if self.pmos_input:
            d = self.vdd
            return self.minput.current(self.sizing.w_in, d - gate, d - vlat, d - v)
        return self.minput.current(self.sizing.w_in, gate, 0.0, v)

    def i_reset(self, v):
        return self.mreset.current(self.sizing.w_reset, 0.0, 0.0, v)

    def drain_conductance(self, v, vlat, step=1e-4):
        """Conductance that one latch node sees from the drains on it, gates held."""
        s, d = self.sizing, self.vdd
        high, low = v + step / 2, v - step / 2

        def out_of_node(node):
            out = (self.mn.current(s.w_latch_n, v, 0.0, node) + self.i_reset(node)
                   - self.mp.current(s.w_latch_p, d - v, d - vlat, d - node))
            if self.pmos_input:
                return out - self.i_input(node, vlat, self.vcm)
            return out + self.i_input(node, vlat, self.vcm)

        return (out_of_node(high) - out_of_node(low)) / step

    def i_clock(self, vlat):
        d = self.vdd
        return self.mclk.current(self.sizing.w_clock, d, 0.0, d - vlat)

    def vlat(self, v, gate=None):
        """vlat while both latch nodes sit at v in evaluation."""
        gate = self.vcm if gate is None else gate

        def balance(vlat):
            drawn = 2 * self.i_latch_p(v, vlat)
            if self.pmos_input:
                drawn += 2 * self.i_input(v, vlat, gate)
            return self.i_clock(vlat) - drawn

        return falling_root(balance, min(max(v, 0.0), self.vdd), self.vdd)

    def net_current(self, v, gate=None):
        """Current into one latch node with both nodes at v and both inputs at gate."""
        gate = self.vcm if gate is None else gate
        vlat = self.vlat(v, gate)
        into = self.i_latch_p(v, vlat) - self.i_latch_n(v) - self.i_reset(v)
        return into + (self.i_input(v, vlat, gate) if self.pmos_input
                       else -self.i_input(v, vlat, gate))

    def metastable(self):
        """The common level of san and sap at which charging and discharging balance."""
        return falling_root(self.net_current, 0.0, self.vdd)

    # --------------------------------------------------------------
    # Evaluation
    # --------------------------------------------------------------

    def input_imbalance(self, v, dv):
        """Current that pushes sap ahead of san at level v, for INP - INN = dv."""
        vlat = self.vlat(v)
        high = self.i_input(v, vlat, self.vcm + dv / 2)
        low  = self.i_input(v, vlat, self.vcm - dv / 2)
        # nMOS: the higher gate draws more from san; pMOS: the lower gate feeds sap more
        return high - low if not self.pmos_input else low - high

    def feedthrough(self):
        """Level of the latch nodes just after clkg falls below the reset threshold."""
        coupling = self.sizing.w_reset * self.mreset.cgd
        return -min(self.mreset.vt, self.vdd) * coupling / (self.c_common(0.0) + coupling)

    def settled(self, dv):
        """High and low latch node levels and vlat once sap has won."""
        d, s = self.vdd, self.sizing
        inp, inn = self.vcm + dv / 2, self.vcm - dv / 2

        # Start just off the metastable level, so that the relaxation stops at the first
        # stable state on the way, which is where a held decision stays.
        start = min(self.metastable(), d)

        def balance(v, other, vlat, gate):
            # current into a node at v whose latch devices see the other node's level
            into = self.mp.current(s.w_latch_p, d - other, d - vlat, d - v)
            out = self.mn.current(s.w_latch_n, other, 0.0, v) + self.i_reset(v)
            if self.pmos_input:
                return into + self.i_input(v, vlat, gate) - out
            return into - out - self.i_input(v, vlat, gate)

        def nodes(vlat):
            high, low = min(start + 1e-3, vlat), max(start - 1e-3, 0.0)
            for _ in range(60):
                previous = (high, low)
                high = falling_root(lambda v: balance(v, low, vlat, inn), 0.0, vlat)
                low = falling_root(lambda v: balance(v, high, vlat, inp), 0.0, vlat)
                if abs(high - previous[0]) + abs(low - previous[1]) < 1e-6:
                    break
            return high, low

        def supply(vlat):
            high, low = nodes(vlat)
            drawn = self.mp.current(s.w_latch_p, d - low, d - vlat, d - high)
            drawn += self.mp.current(s.w_latch_p, d - high, d - vlat, d - low)
            if self.pmos_input:
                drawn += self.i_input(high, vlat, inn) + self.i_input(low, vlat, inp)
            return self.i_clock(vlat) - drawn

        vlat = falling_root(supply, 0.0, d)
        high, low = nodes(vlat)
        return high, low, vlat

    def latch_gm(self, v, vlat, step=1e-4):
        """Gate transconductance of the latch nMOS and pMOS with both nodes at v."""
        s, d = self.sizing, self.vdd
        gm_n = (self.mn.current(s.w_latch_n, v + step / 2, 0.0, v)
                - self.mn.current(s.w_latch_n, v - step / 2, 0.0, v)) / step
        gm_p = (self.mp.current(s.w_latch_p, d - v + step / 2, d - vlat, d - v)
                - self.mp.current(s.w_latch_p, d - v - step / 2, d - vlat, d - v)) / step
        return gm_n + gm_p

    def evaluate(self, dv):
        if dv not in self._evaluated:
            self._evaluated[dv] = self._evaluate(dv)
        return self._evaluated[dv]

    def regeneration(self, vm, vlat):
        """Net latch transconductance and time constant at the metastable point.

        The buffer's share of the node capacitance depends on the time constant it is
        seen over, so the two are iterated together.
        """
        gain = self.latch_gm(vm, vlat) - self.drain_conductance(vm, vlat)
        if gain <= 0:
            return gain, None
        tau = self.c_diff(vm) / gain
        for _ in range(6):
            tau = self.c_diff(vm, tau) / gain
        return gain, tau

    def rise_split(self, imbalance):
        """Split between sap and san at the end of the rise for a current imbalance.

        imbalance(v, vlat) is the current that pushes sap ahead with both nodes at v. The
        latch pMOS conduct strongly while the nodes rise, so the split is already
        regenerated on the way up.
        """
        levels, dt, tau = self.rise_path()
        if dt is None:
            raise SizingError(f"{self.corner.name}: the latch nodes stall below the metastable "
                              f"level, so no split forms")
        split = 0.0
        for low, high, step in zip(levels[:-1], levels[1:], dt):
            v = (low + high) / 2
            level_vlat = self.vlat(v)
            c = self.c_diff(v, tau)
            growth = (self.latch_gm(v, level_vlat) - self.drain_conductance(v, level_vlat)) / c
            push = imbalance(v, level_vlat) / c
            if abs(growth * step) < 1e-9:
                split += push * step
            else:
                factor = math.exp(growth * step)
                split = split * factor + push / growth * (factor - 1)
        return split

    def rise_path(self):
        """Levels of the common-mode rise, the time spent on each step, and tau.

        The steps are None when the nodes stall below the metastable point.
        """
        if self._path is None:
            vm = self.metastable()
            dip = self.feedthrough()
            top = dip + self.RISE_FRACTION * (vm - dip)
            _, tau = self.regeneration(vm, self.vlat(vm))
            levels = np.linspace(dip, top, self.RISE_STEPS + 1)
            rates = np.array([self.net_current(v) / self.c_common(v, tau) for v in levels])
            dt = None
            if np.all(rates > 0):
                dt = np.diff(levels) / (0.5 * (rates[1:] + rates[:-1]))
            self._path = (levels, dt, tau)
        return self._path

    def _evaluate(self, dv):
        vm = self.metastable()
        dip = self.feedthrough()
        vlat = self.vlat(vm)
        _, dt, tau = self.rise_path()
        if dt is None:
            # the nodes stall below the metastable point and never regenerate
            return Latch(c_common=self.c_common(vm, tau), c_diff=self.c_diff(vm, tau),
                         vlat=vlat, vm=vm, dip=dip, i_latch_n=self.i_latch_n(vm),
                         i_latch_p=self.i_latch_p(vm, vlat),
                         i_input=abs(self.i_input(vm, vlat, self.vcm)),
                         tau_ns=math.inf if tau is None else tau * 1e9, t_rise_ns=math.inf,
                         dv0=0.0, t_latch_ns=math.inf, sign=0, pmos_input=self.pmos_input)
        t_rise = float(np.sum(dt)) * 1e9 + self.CLKG_FALL_NS / 2

        # regeneration from the metastable point, with the input still pushing
        n_current, p_current = self.i_latch_n(vm), self.i_latch_p(vm, vlat)
        c_diff = self.c_diff(vm, tau)
        charge = self.rise_split(lambda v, level_vlat: self.input_imbalance(v, dv)) * c_diff
        push = self.input_imbalance(vm, dv)
        half = self.vdd / 2

        # An input device that out-drives the latch holds the losing node up, so the
        # split levels off at the settled split and slows as it nears it.
        high, low, _ = self.settled(abs(dv))
        final = high - low
        if tau is not None:
            dv0 = charge / c_diff + push * tau / c_diff
            start = min(abs(dv0), half)
            growth = math.log(half * (final - start) / (start * (final - half))) \
                if 0 < start < half < final else 0.0
            t_latch = t_rise + tau * 1e9 * growth if dv0 != 0 else math.inf
        else:
            # the drains out-conduct the latch, so the input alone ramps the split
            tau, dv0 = math.inf, charge / c_diff
            if abs(dv0) >= half:
                t_latch = t_rise
            elif push:
                t_latch = t_rise + (half - abs(dv0)) * c_diff / abs(push) * 1e9
            else:
                t_latch = math.inf
            dv0 = dv0 or push
        if final <= half:
            t_latch = math.inf
        return Latch(c_common=self.c_common(vm, tau), c_diff=c_diff, vlat=vlat, vm=vm, dip=dip,
                     i_latch_n=n_current, i_latch_p=p_current,
                     i_input=abs(self.i_input(vm, vlat, self.vcm)),
                     tau_ns=math.inf if tau is None else tau * 1e9,
                     t_rise_ns=t_rise, dv0=dv0, t_latch_ns=t_latch,
                     sign=int(np.sign(dv0)), pmos_input=self.pmos_input)

    # --------------------------------------------------------------
    # Decision path after the latch
    # --------------------------------------------------------------

    def gate_delay_ns(self, load, drive):
        return load * self.vdd / 2 / drive * 1e9

    def logic_delay_ns(self):
        """CLK to clkg, and a latch node at VDD/2 to Q at VDD/2, for the slower output edge.

        A gate below threshold draws its full current only near the end of its input
        swing, so each stage also waits half the transition of its input. That is half
        the CLK edge for the clock inverter, and for a later stage the step delay of the
        stage driving it, whose full swing at the same current takes twice that delay.
        """
        c = self.corner
        clk_n = c.sized("nfet_01v8_lvt", CLOCK_INVERTER_N)
        sr_n, sr_p = c.sized("nfet_01v8_lvt", SR_LATCH_N), c.sized("pfet_01v8_lvt", SR_LATCH_P)
        s = self.sizing

        clkg_load = (s.w_clock * self.mclk.cgg + 2 * s.w_reset * self.mreset.cgg
                     + CLOCK_INVERTER_N[0] * clk_n.cgd
                     + CLOCK_INVERTER_P[0] * c.sized("pfet_01v8_lvt", CLOCK_INVERTER_P).cgd)
        to_clkg = self.gate_delay_ns(clkg_load, CLOCK_INVERTER_N[0] * clk_n.ion) \
            + CLOCK_EDGE_NS / 2

        stage_gate = s.w_buffer_n * self.buf_n.cgg + s.w_buffer_p * self.buf_p.cgg
        sr_gate = SR_LATCH_N[0] * sr_n.cgg + SR_LATCH_P[0] * sr_p.cgg
        first = self.gate_delay_ns(stage_gate, s.w_buffer_n * self.buf_n.ion)
        second = self.gate_delay_ns(sr_gate, s.w_buffer_p * self.buf_p.ion)
        falling = self.gate_delay_ns(sr_gate + OUTPUT_LOAD_F, SR_LATCH_N[0] * sr_n.ion)
        # the rising output pulls up through two series pMOS
        rising = self.gate_delay_ns(sr_gate + OUTPUT_LOAD_F, SR_LATCH_P[0] * sr_p.ion / 2)
        stages = [first, second, falling, rising]
        return to_clkg, sum(stages) + sum(stages[:-1])

    def decision_time(self, dv):
        """Rising CLK at VDD/2 to the correct output at VDD/2, and the sign of the decision."""
        latch = self.evaluate(dv)
        to_clkg, after = self.logic_delay_ns()
        return to_clkg + latch.t_latch_ns + after, latch

    # --------------------------------------------------------------
    # Offset, supply current, kickback and leakage
    # --------------------------------------------------------------

    def offset_sigma(self):
        """Input-referred offset sigma in V at vcm, from the kit's mismatch coefficients.

        A threshold shift of a latch device pushes the split like an input does, through
        that device's transconductance over the same rise and regeneration. Each is
        referred to the input by the split it makes against the split of the input pair.
        """
        latch = self.evaluate(SMALL_INPUT)
        if math.isinf(latch.t_rise_ns) or math.isinf(latch.tau_ns):
            return math.inf
        s, d, step = self.sizing, self.vdd, 1e-3
        vm, vlat = latch.vm, latch.vlat
        tau = latch.tau_ns * 1e-9

        def n_shift(v, level_vlat):
            # MNR's threshold lowered by step pulls sap down
            return -(self.mn.current(s.w_latch_n, v + step, 0.0, v)
                     - self.mn.current(s.w_latch_n, v, 0.0, v))

        def p_shift(v, level_vlat):
            # MPR's threshold lowered by step feeds sap more
            return (self.mp.current(s.w_latch_p, d - v + step, d - level_vlat, d - v)
                    - self.mp.current(s.w_latch_p, d - v, d - level_vlat, d - v))

        def input_step(v, level_vlat):
            return self.input_imbalance(v, step)

        def split(imbalance):
            return self.rise_split(imbalance) + imbalance(vm, vlat) * tau / latch.c_diff

        reference = split(input_step)
        pair = math.sqrt(2)
        sigma_in = pair * self.minput.sigma_vt(s.w_in)
        sigma_n = pair * self.mn.sigma_vt(s.w_latch_n) * abs(split(n_shift) / reference)
        sigma_p = pair * self.mp.sigma_vt(s.w_latch_p) * abs(split(p_shift) / reference)
        return math.sqrt(sigma_in ** 2 + sigma_n ** 2 + sigma_p ** 2)

    def referred_shift(self, device, shift):
        """Input difference in V that cancels the gate of MNR or MPR raised by shift."""
        latch = self.evaluate(SMALL_INPUT)
        s, d = self.sizing, self.vdd
        tau = latch.tau_ns * 1e-9

        # a raised gate makes MNR pull sap down harder and MPR feed sap less
        def imbalance(v, level_vlat):
            if device == "MNR":
                return -(self.mn.current(s.w_latch_n, v + shift, 0.0, v)
                         - self.mn.current(s.w_latch_n, v, 0.0, v))
            if device == "MPR":
                return (self.mp.current(s.w_latch_p, d - v - shift, d - level_vlat, d - v)
                        - self.mp.current(s.w_latch_p, d - v, d - level_vlat, d - v))
            raise SizingError(f"no threshold shift for {device!r}, only MNR and MPR")

        def split(push):
            return self.rise_split(push) + push(latch.vm, latch.vlat) * tau / latch.c_diff

        unit = 1e-3
        reference = split(lambda v, level_vlat: self.input_imbalance(v, unit)) / unit
        return -split(imbalance) / reference

    def vlat_precharge(self):
        """vlat at the end of precharge, where MCLK's leakage meets the pMOS on the reset nodes."""
        d = self.vdd

        def balance(vlat):
            leak = self.mclk.current(self.sizing.w_clock, 0.0, 0.0, d - vlat)
            drawn = 2 * self.mp.current(self.sizing.w_latch_p, d, d - vlat, d)
            if self.pmos_input:
                drawn += 2 * self.i_input(0.0, vlat, self.vcm)
            return leak - drawn

        return falling_root(balance, 0.0, d)

    def c_vlat(self):
        s = self.sizing
        c = s.w_clock * self.mclk.cgd + s.w_latch_p * (self.mp.cgg - self.mp.cgd)
        if self.pmos_input:
            c += s.w_in * (self.minput.cgg - self.minput.cgd)
        return c

    def buffer_crowbar(self, v):
        """Current through the first inverter of one buffer with its input at v."""
        s, d = self.sizing, self.vdd

        def balance(u):
            return (self.buf_p.current(s.w_buffer_p, d - v, 0.0, d - u)
                    - self.buf_n.current(s.w_buffer_n, v, 0.0, u))

        u = falling_root(balance, 0.0, d)
        return self.buf_n.current(s.w_buffer_n, v, 0.0, u)

    def supply_current(self, dv, period_ns, logic=True):
        """Mean current from VDD over one clock period with alternating decisions, in A.

        Without logic the clock inverter and the SR latch are left out and each buffer
        drives 1 fF, as in the core bench.
        """
        latch = self.evaluate(dv)
        s, c, d = self.sizing, self.corner, self.vdd
        period = period_ns * 1e-9
        half = period / 2

        # charge drawn per cycle
        clk_n = c.sized("nfet_01v8_lvt", CLOCK_INVERTER_N)
        clk_p = c.sized("pfet_01v8_lvt", CLOCK_INVERTER_P)
        sr_n = c.sized("nfet_01v8_lvt", SR_LATCH_N)
        sr_p = c.sized("pfet_01v8_lvt", SR_LATCH_P)
        clkg = (s.w_clock * self.mclk.cgg + 2 * s.w_reset * self.mreset.cgg
                + CLOCK_INVERTER_N[0] * clk_n.cgd + CLOCK_INVERTER_P[0] * clk_p.cgd)
        stage = s.w_buffer_n * self.buf_n.cgg + s.w_buffer_p * self.buf_p.cgg
        sr_gate = SR_LATCH_N[0] * sr_n.cgg + SR_LATCH_P[0] * sr_p.cgg
        if not logic:
            clkg, sr_gate, load = 0.0, 0.5 * core_bench.LOAD_FF * 1e-15, 0.0
        else:
            load = OUTPUT_LOAD_F
        charge = (latch.c_common * (d + latch.vm)
                  + self.c_vlat() * (latch.vlat - self.vlat_precharge())
                  + clkg * d + (stage + sr_gate + sr_gate + load) * d)

        # conduction in evaluation, before and after the decision, with both buffers
        # passing current while their inputs sit at the metastable level
        regenerating = min(latch.t_latch_ns * 1e-9, half)
        crowbar = (self.i_clock(latch.vlat) + 2 * self.buffer_crowbar(latch.vm)) * regenerating
        high, low, vlat = self.settled(abs(dv))
        if self.pmos_input:
            held = self.i_input(low, vlat, self.vcm)
        else:
            held = (self.i_input(high, vlat, self.vcm)
                    + self.mn.current(s.w_latch_n, low, 0.0, high))
        static = held * max(half - regenerating, 0.0)

        # MCLK in precharge, and the off devices of the logic all the time
        leak = self.mclk.current(s.w_clock, 0.0, 0.0, d - self.vlat_precharge()) * half
        if logic:
            leak += standby_floor(s, c, d) * period
        else:
            leak += 2 * (s.w_buffer_n * self.buf_n.ioff + s.w_buffer_p * self.buf_p.ioff) * period
        return (charge + crowbar + static + leak) / period

    def kickback(self, dv, resistance=10e3):
        """Largest departure of an input from its source through the resistance, in V.

        Each edge of a latch node couples through the input device's gate-drain
        capacitance, and for a pMOS pair the rise of vlat through its gate-source
        capacitance, into a gate fed through the resistance.
        """
        latch = self.evaluate(dv)
        s, d, device = self.sizing, self.vdd, self.minput
        total = s.w_in * device.cgg
        tau = resistance * total
        c = latch.c_common

        def ramp(step, edge, coupling):
            edge = max(edge, 1e-15)
            return abs(step) * coupling / total * tau / edge * (1 - math.exp(-edge / tau))

        # node edges: the rise, the winner's snap to vlat once the loser has fallen, and
        # the reset of the winner, which cannot be faster than clkg
        drain = s.w_in * device.cgd
        clkg_edge = self.CLKG_FALL_NS * 1e-9
        snap = self.mp.current(s.w_latch_p, d, d - latch.vlat, d - latch.vm)
        reset = self.mreset.current(s.w_reset, d, 0.0, latch.vlat)
        edges = [ramp(latch.vm - latch.dip, latch.t_rise_ns * 1e-9, drain),
                 ramp(latch.vlat - latch.vm, c * (latch.vlat - latch.vm) / snap, drain),
                 ramp(latch.vlat, max(clkg_edge, c * latch.vlat / reset), drain)]

        # A pMOS pair also sees vlat rise. Its channel forms over the part of the swing
        # above the gate by a threshold, so the input at the lower level sees the most.
        if self.pmos_input:
            start = self.vlat_precharge()
            swing = latch.vlat - start
            edge = max(clkg_edge, self.c_vlat() * swing / self.i_clock(start))
            gate = self.vcm - abs(dv) / 2
            forming = latch.vlat - max(start, gate + device.vt - 2 * device.n * device.ut)
            edges[0] += (ramp(swing, edge, s.w_in * device.cgd)
                         + ramp(max(forming, 0.0), edge, s.w_in * (device.cgg - 2 * device.cgd)))
        return max(edges)


# ------------------------------------------------------------------
# Standby floor of the logic that exists
# ------------------------------------------------------------------

def standby_floor(sizing, corner, vdd=0.6):
    """Off current of the buffers, SR latch and clock inverter in standby, in A.

    The enable logic, level shifter and sleep switch are not designed yet and add
    their own leakage, so this is a floor of the standby current.
    """
    buf_n = corner.device("nfet_01v8_lvt", sizing.l_buffer_n, sizing.w_buffer_n)
    buf_p = corner.device("pfet_01v8_lvt", sizing.l_buffer_p, sizing.w_buffer_p)
    sr_n = corner.sized("nfet_01v8_lvt", SR_LATCH_N)
    sr_p = corner.sized("pfet_01v8_lvt", SR_LATCH_P)
    clk_n = corner.sized("nfet_01v8_lvt", CLOCK_INVERTER_N)

    # first inverter's nMOS and second inverter's pMOS are off in each buffer
    buffers = 2 * (sizing.w_buffer_n * buf_n.ioff + sizing.w_buffer_p * buf_p.ioff)
    # the high NOR has both nMOS off, the low NOR one series pMOS off
    latch = 2 * SR_LATCH_N[0] * sr_n.ioff + SR_LATCH_P[0] * sr_p.ioff
    # MCLK is left out because its gate sits at 2 VDD in standby
    clock = CLOCK_INVERTER_N[0] * clk_n.ioff
    return buffers + latch + clock


# ------------------------------------------------------------------
# Feasibility of the specification rows
# ------------------------------------------------------------------

AMPLITUDES = (0.010, 0.200)
SMALL_INPUT = 0.010


@dataclass(frozen=True)
class Row:
    spec:       str
    corner:     str
    unit:       str
    limit:      str
    prediction: float | None
    margin:     float | None
    verdict:    str
    note:       str = ""


def read_specs(path=LIMITS):
    limits = tomllib.loads(Path(path).read_text())
    specs = limits.get("spec")
    if not specs:
        raise SizingError(f"{path}: no [[spec]] rows")
    return specs


def decide(core, period_ns):
    """Decision time at 10 mV and the count of wrong or late decisions of the decide bench."""
    window = period_ns / 2
    t_small, _ = core.decision_time(SMALL_INPUT)
    errors = 0
    for amplitude in (*AMPLITUDES, core.vdd):
        t, latch = core.decision_time(amplitude)
        # the core is symmetric, so both signs of one amplitude share a verdict
        if latch.sign <= 0 or t > window:
            errors += 2
    return t_small, errors


def _judge(value, spec):
    low, high = spec.get("min"), spec.get("max")
    if value is None:
        return None, "not modelled"
    margins = []
    if high is not None:
        margins.append(high - value)
    if low is not None:
        margins.append(value - low)
    margin = min(margins)
    return margin, "meets" if margin >= 0 else "fails"


def _limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']} to {spec['max']}{unit}"
    if "max" in spec:
        return f"at most {spec['max']}{unit}"
    return f"at least {spec['min']}{unit}"


def feasibility(sizing, devices=None, limits=LIMITS, junctions=False):
    """Predict every specification row at each of its corners for one sizing."""
    devices = read_devices() if devices is None else devices
    corners = read_corners(limits)
    cores = {}
    rows = []
    for spec in read_specs(limits):
        if not modelled(spec):
            rows.append(Row(spec=spec["name"], corner="all", unit=spec.get("unit", ""),
                            limit=_limit_text(spec), prediction=None, margin=None,
                            verdict="not modelled", note="outside the model"))
            continue
        at = spec.get("at", {})
        names = spec.get("corners", [corner.name for corner in corners])
        for corner in corners:
            name, params = corner.name, dict(corner.params)
            if name not in names:
                continue
            vdd = at.get("vdd", corner.vdd)
            period = at.get("tclk_ns", params.get("tclk_ns", 100))
            vcm_frac = at.get("vcm_frac", params.get("vcm_frac", 0.5))
            key = (name, vdd, vcm_frac)
            if key not in cores:
                cores[key] = Core(sizing, Corner(name, devices), vdd=vdd, vcm_frac=vcm_frac,
                                  junctions=junctions)
            core = cores[key]
            value, note = _predict(core, spec, period)
            margin, verdict = _judge(value, spec)
            if verdict == "meets" and note.startswith("floor"):
                verdict = "floor meets"
            rows.append(Row(spec=spec["name"], corner=name, unit=spec.get("unit", ""),
                            limit=_limit_text(spec), prediction=value, margin=margin,
                            verdict=verdict, note=note))
    return rows


FIGURES = ("decide.t_decide_ns", "decide.errors", "offset.vos_mv", "power.i_supply_ua",
           "kickback.v_peak_mv", "standby.i_leak_na")


def modelled(spec):
    return spec["figure"] in FIGURES


def _predict(core, spec, period):
    figure, statistic = spec["figure"], spec.get("statistic")
    if figure == "decide.t_decide_ns":
        t, _ = decide(core, period)
        return t, ""
    if figure == "decide.errors":
        _, errors = decide(core, period)
        return float(errors), ""
    if figure == "offset.vos_mv":
        sigma = core.offset_sigma() * 1e3
        if statistic == "sigma":
            return sigma, ""
        if statistic == "3sigma":
            # the model has no systematic offset, so the spread is three sigma about zero
            return 3 * sigma, "mean taken as zero"
        raise SizingError(f"row {spec['name']}: unknown statistic {statistic!r}")
    if figure == "power.i_supply_ua":
        return core.supply_current(SMALL_INPUT, period) * 1e6, ""
    if figure == "kickback.v_peak_mv":
        return max(core.kickback(SMALL_INPUT), core.kickback(core.vdd)) * 1e3, ""
    if figure == "standby.i_leak_na":
        return standby_floor(core.sizing, core.corner, core.vdd) * 1e9, \
            "floor of the existing logic, the enable logic adds its own"
    raise SizingError(f"row {spec['name']}: the model has no figure {figure}")
