# ------------------------------------------------------------------
# sampler.py   floorplan and wiring of the phase sampler
# ------------------------------------------------------------------

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .devices import DeviceSize, nm, read_cell
from .primitives import draw_row as draw_fingers
from .primitives import nwell_ring, ptap_ring, size
from .rings import via1, via2
from .tech import (DBU, GRID, LAYERS, MCON, MET1_PAST_CUT, TAP_WIDTH, VIA1_PAD_X, VIA1_PAD_Y,
                   VIA2_PAD_MET3, LayoutError, box, check_kit, label)

TOP = "phase_sampler"

NMOS_CLOCK  = DeviceSize("nfet_01v8_lvt", 2.0, 0.5)
PMOS_CLOCK  = DeviceSize("pfet_01v8_lvt", 0.5, 0.5)


@dataclass(frozen=True)
class Fingers:
    """A finger row of the primitives: kind, finger W and L in um, and gate count."""
    kind: str
    w: float
    l: float
    gates: int
    kit: str = "sky130A"

    def __post_init__(self):
        # the kit's limits on kind, W and L
        self.dimensions
        if not isinstance(self.gates, int) or self.gates < 1:
            raise LayoutError(f"a finger row needs at least one gate, not {self.gates!r}")

    @property
    def dimensions(self):
        """The kind and finger size in nm, checked against the kit."""
        return size(self.kind, self.w, self.l, self.kit)

    @property
    def name(self):
        return f"fingers_{self.kind}_w{nm(self.w, 'w')}_l{nm(self.l, 'l')}_g{self.gates}"


@dataclass(frozen=True)
class Run:
    """Devices sharing one diffusion: a net for each column and (left, right, net) for each gate."""
    name: tuple
    fingers: Fingers
    columns: tuple
    gates: tuple

    def __post_init__(self):
        if len(self.columns) != self.fingers.gates + 1 or len(self.gates) != self.fingers.gates:
            raise LayoutError(f"run {self.name[0]}: {len(self.gates)} gates and "
                              f"{len(self.columns)} columns do not fit {self.fingers.name}")


def run(left, right, kind, w, l, columns, gates):
    return Run((left, right), Fingers(kind, w, l, len(gates)), tuple(columns), tuple(gates))


MIRROR = {"san": "sap", "san_buf": "sap_buf", "san_mid": "sap_mid", "dl": "dr", "wl": "wr",
          "Q": "QB", "pa": "pb", "INP": "INN"}
MIRROR.update({right: left for left, right in list(MIRROR.items())})

# Nets joined by shared diffusion alone, which take no wire
INTERNAL = {"pa", "pb"}

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Each row lists its left half from the outer end to the axis. A device is
# (left name, right name, size, drain, gate, source) of the left device, and
# a run holds devices that share diffusion, with the nets of each column and
# gate from left to right. The right half is the mirror image with the nets
# of MIRROR. MCLK, MEQ, MEQS and the clock inverter are drawn as two halves,
# one on each side of the axis.

P, N = "pfet_01v8_lvt", "nfet_01v8_lvt"

ROWS = [
    ("core_p", "VDD", [
        run("xbuf.pull_up.L", "xbuf.pull_up.R", P, 1, 0.5,
            ["VDD", "san_buf", "VDD"],
            [("xbufl.MP2", "xbufr.MP2", "san_mid"), ("xbufl.MP2", "xbufr.MP2", "san_mid")]),
        run("xcore.clock.L", "xcore.clock.R", P, 0.87, 0.5, ["VDD", "vlat"],
            [("xcore.MCLK.a", "xcore.MCLK.b", "clkg")]),
        run("xcore.input.L", "xcore.input.R", P, 2, 0.35,
            ["dl", "vlat", "dl", "vlat", "dl", "san"],
            [("xcore.MINP", "xcore.MINN", "INP")] * 4 + [("xcore.MSWL", "xcore.MSWR", "wl")]),
        run("xcore.switch_gate_pull_up.L", "xcore.switch_gate_pull_up.R", P, 0.42, 0.5,
            ["wr", "VDD", "san_mid"],
            [("xcore.MWRP", "xcore.MWLP", "san_mid"), ("xbufl.MP1", "xbufr.MP1", "san")]),
        run("xcore.latch_pull_up.L", "xcore.latch_pull_up.R", P, 0.42, 1, ["vlat", "san"],
            [("xcore.MPL", "xcore.MPR", "sap")]),
    ]),
    ("core_n", "VSS", [
        run("xcore.switch_gate_pull_down.L", "xcore.switch_gate_pull_down.R", N, 0.42, 0.5,
            ["VSS", "wr"],
            [("xcore.MWRN", "xcore.MWLN", "san_mid")]),
        run("xcore.inner_equaliser.L", "xcore.inner_equaliser.R", N, 0.5, 0.5, ["dr", "dl"],
            [("xcore.MEQ.a", "xcore.MEQ.b", "clkg")]),
        run("xcore.pull_down.L", "xcore.pull_down.R", N, 1, 0.5,
            ["san_buf", "VSS", "san_mid", "VSS", "san", "VSS", "san"],
            [("xbufl.MN2", "xbufr.MN2", "san_mid"), ("xbufl.MN1", "xbufr.MN1", "san"),
             ("xbufl.MN1", "xbufr.MN1", "san"), ("xcore.MRL", "xcore.MRR", "clkg"),
             ("xcore.MNL", "xcore.MNR", "sap"), ("xcore.MNL", "xcore.MNR", "sap")]),
        run("xcore.latch_equaliser.L", "xcore.latch_equaliser.R", N, 0.5, 0.5, ["san", "sap"],
            [("xcore.MEQS.a", "xcore.MEQS.b", "clkg")]),
    ]),
    ("logic_n", "VSS", [
        run("xsr.pull_down.L", "xsr.pull_down.R", N, 2, 0.5,
            ["VSS", "Q", "VSS"],
            [("xsr.MNA1", "xsr.MNB1", "san_buf"), ("xsr.MNA2", "xsr.MNB2", "QB")]),
        ("MCKN.a", "MCKN.b", NMOS_CLOCK, "clkg", "CLK", "VSS"),
    ]),
    ("logic_p", "VDD", [
        run("xsr.pull_up.L", "xsr.pull_up.R", P, 2, 0.5,
            ["VDD", "pa", "Q"],
            [("xsr.MPA1", "xsr.MPB1", "san_buf"), ("xsr.MPA2", "xsr.MPB2", "QB")]),
        ("MCKP.a", "MCKP.b", PMOS_CLOCK, "clkg", "CLK", "VDD"),
    ]),
]

# core_n is drawn upside down, so that its drains face those of core_p
# across the two rings and its gates face logic_n. The logic rows are
# flipped too, which keeps the clkg tracks short.

FLIPPED = {"core_n", "logic_n", "logic_p"}

# Vertical met3 trunks join a net's tracks in different channels. A net on
# the axis has one trunk at x = 0 or a mirrored pair. clkg runs from the
# clock inverter up the axis to both core rows.

TRUNKS = {
    "clkg": [0],
    "CLK": [-1200, 1200],
    "Q": [-3000], "QB": [3000],
    "san_mid": [-4700], "sap_mid": [4700],
    "wr": [-5600], "wl": [5600],
    "dl": [-7900], "dr": [7900],
    "san_buf": [-6970], "sap_buf": [6970],
    "VSS": [-8400, 8400],
    "VDD": [-11400, 11400],
}

# The nets of the decision path take the tracks nearest the devices, in
# this order, and the ring net takes the track nearest its ring.

FIRST_TRACKS = ("san_mid", "dl", "wl", "vlat")

# san and sap take no channel. In each core row they run on a twisted pair
# of met2 tracks over the devices, with track 0 at the height given from
# the diffusion edge that faces the other core row, and a met3 link on each
# side joins the two rows. The rows take turns at the met1 side of the
# crossover, so the totals of san and sap stay equal.

LATCH_NETS = ("san", "sap")
LATCH_ROWS = {
    # row       track 0 (nm)   (left, right) track of each net
    "core_p":  (210,           {"san": (0, 1), "sap": (1, 0)}),
    "core_n":  (-1350,         {"san": (1, 0), "sap": (0, 1)}),
}

# Only the nMOS core row ties its sources straight to its ring. The sources
# of the core pMOS take a VDD track, so that their ring stays the well tie.

TAP_ROWS = {"core_n"}

# The core rings take no track to their sides. The trunks of the ring net
# join each through a via stack, so a later well bias can cut the core
# pMOS well away from VDD at its two trunks alone.

TRUNK_TIES = {"core_p", "core_n"}

# Places kept for the standby cells, beside the rows named

RESERVED = {"standby": "logic_n", "clock_gate": "logic_p"}

PORTS = ["CLK", "INP", "INN", "Q", "QB", "VDD", "VSS"]

CELL_GAP        = 30
TRACK_CLEAR     = 450
TRACK_PITCH     = 600
TRACK_WIDTH     = 300
TRACK_MARGIN    = 200
TRACK_SPACE     = 350
RING_CLEAR      = 700
RING_SIDE_CLEAR = 900
RING_GAP        = 700
TRUNK_WIDTH     = 400
TRUNK_END       = 200
AXIS_GAP        = 1900
LATCH_AXIS_GAP  = 1200
LATCH_CLEAR     = 690
LINK_WIDTH      = 400
STACK_STEP      = 450
TWIST_HALF      = 420
TWIST_END       = 160
JOG_WIDTH       = 200
TWIST_CLEAR     = 1200
DROP_WIDTH      = 140
RESERVE_CLEAR   = 900
RESERVE_MIN     = 4000


@dataclass
class Placement:
    """A device or run in a row, with the (kind, net) of each of its pads."""
    name: str
    part: object
    pins: list
    devices: list
    mirrored: bool
    flipped: bool = False
    x: int = 0
    y: int = 0

    @property
    def transform(self):
        if self.flipped:
            return db.Trans(db.Trans.R180 if self.mirrored else db.Trans.M0, self.x, self.y)
        return db.Trans(db.Trans.M90 if self.mirrored else db.Trans.R0, self.x, self.y)


@dataclass
class Channel:
    row: str
    ring_net: str
    edge: int
    direction: int
    pins: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)

    def add(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))

    def track_y(self, index):
        return self.edge + self.direction * (TRACK_CLEAR + index * TRACK_PITCH)

    def y_at(self, net, x):
        left, right = self.tracks[net]
        return self.track_y(left if x < 0 else right)

    @property
    def depth(self):
        used = max((max(pair) for pair in self.tracks.values()), default=-1) + 1
        return TRACK_CLEAR + max(used - 1, 0) * TRACK_PITCH + RING_CLEAR


def expand_rows():
    rows = []
    for row, ring_net, half in ROWS:
        left, right = [], []
        flipped = row in FLIPPED
        for entry in half:
            for side in (0, 1):
                placement = expand(entry, side, flipped)
                (right if side else left).append(placement)
        rows.append((row, ring_net, left + right[::-1]))
    return rows


def expand(entry, side, flipped):
    """The placement of one half of a device or run, with the right half's nets mirrored."""
    def net(name):
        return MIRROR.get(name, name) if side else name

    if isinstance(entry, Run):
        pins = [("gate", net(gate[2])) for gate in entry.gates]
        pins += [("column", net(column)) for column in entry.columns]
        devices = [gate[side] for gate in entry.gates]
        return Placement(entry.name[side], entry.fingers, pins, devices, bool(side), flipped)
    names, size, drain, gate, source = entry[:2], entry[2], *entry[3:]
    pins = [("gate", net(gate)), ("source", net(source)), ("drain", net(drain))]
    return Placement(names[side], size, pins, [names[side]], bool(side), flipped)


def device_sizes():
    """Device cells that Magic must draw."""
    sizes = {placement.part for _, _, row in expand_rows() for placement in row
             if isinstance(placement.part, DeviceSize)}
    return sorted(sizes, key=lambda size: size.name)


def finger_rows():
    parts = {placement.part for _, _, row in expand_rows() for placement in row
             if isinstance(placement.part, Fingers)}
    return sorted(parts, key=lambda part: part.name)


# ------------------------------------------------------------------
# Track assignment
# ------------------------------------------------------------------

def intervals(channel, ring_sides):
    spans = {}
    for net, pins in channel.pins.items():
        xs = [x for x, _ in pins] + TRUNKS.get(net, [])
        if net == channel.ring_net and channel.row not in TRUNK_TIES:
            xs += list(ring_sides)
        spans[net] = (min(xs) - TRACK_MARGIN, max(xs) + TRACK_MARGIN)
    return spans


def assign_tracks(channel, ring_sides, twists):
    """Give each net a (left, right) track pair, packing mirror pairs so the tracks stay mirrored.

    A mirror pair whose spans overlap, such as the cross-coupled san and sap, is twisted. Each net
    takes one track left of the axis and the other right of it, and the two change over at the
    axis. The crossover is not mirror-exact, so the two nets take turns at its met1 side from one
    twisted channel to the next to balance their totals.
    """
    spans = intervals(channel, ring_sides)
    occupied = {}

    def fits(index, span):
        return all(separate(span, other) for other in occupied.get(index, []))

    groups = []
    for net in sorted(spans, key=lambda net: (track_rank(net, channel.ring_net),
                                              min(net, MIRROR.get(net, net)), net)):
        group = tuple(sorted({net, MIRROR.get(net, net)} & set(spans)))
        if group not in groups:
            groups.append(group)

    for group in groups:
        members = [spans[net] for net in group]
        index = 0
        if len(group) == 2 and not separate(*members):
            nearest = min(abs(x) for pins in channel.pins.values() for x, _ in pins)
            if nearest < TWIST_CLEAR:
                raise LayoutError(f"row {channel.row}: a pin {nearest} nm from the axis blocks "
                                  f"the twist of {group}")
            union = (min(span[0] for span in members), max(span[1] for span in members))
            while not (fits(index, union) and fits(index + 1, union)):
                index += 1
            first, second = group if twists.get(group, 0) % 2 == 0 else group[::-1]
            twists[group] = twists.get(group, 0) + 1
            channel.tracks[first] = (index, index + 1)
            channel.tracks[second] = (index + 1, index)
            for track in (index, index + 1):
                occupied.setdefault(track, []).append(union)
            continue
        while not all(fits(index, span) for span in members):
            index += 1
        for net in group:
            channel.tracks[net] = (index, index)
            occupied.setdefault(index, []).append(spans[net])
    return spans


def track_rank(net, ring_net):
    if net == ring_net:
        return len(FIRST_TRACKS) + 1
    pair = {net, MIRROR.get(net, net)}
    return next((rank for rank, name in enumerate(FIRST_TRACKS) if name in pair),
                len(FIRST_TRACKS))


def separate(first, second):
    return first[1] + TRACK_SPACE <= second[0] or second[1] + TRACK_SPACE <= first[0]


# ------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------

def build(folder, kit="sky130A"):
    check_kit(kit)
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(TOP)

    cells = {size: read_cell(layout, folder, size) for size in device_sizes()}
    cells.update({part: finger_cell(layout, part) for part in finger_rows()})
    record = {"devices": [], "rings": [], "channels": [], "tracks": {}, "trunks": {}, "ports": {},
              "latch": {}}
    trunk_spans, twists = {}, {}
    y_cursor = 0

    for row, ring_net, placements in expand_rows():
        y_cursor = draw_row(top, cells, row, ring_net, placements, y_cursor, record, trunk_spans,
                            twists)
        y_cursor -= RING_GAP
    draw_links(top, record)
    reserve(record)

    for (net, x), (low, high) in sorted(trunk_spans.items()):
        half = TRUNK_WIDTH // 2
        box(top, "met3", x - half, low - TRUNK_END, x + half, high + TRUNK_END)
        record["trunks"].setdefault(net, {"x": [], "low": low, "high": high})
        entry = record["trunks"][net]
        entry["x"].append(x)
        entry["low"], entry["high"] = min(entry["low"], low), max(entry["high"], high)

    for port in PORTS:
        if (port, TRUNKS.get(port, [None])[0]) in trunk_spans:
            x = TRUNKS[port][0]
            low, high = trunk_spans[port, x]
            y = snap((low + high) // 2)
            label(top, "met3", port, x, y)
            record["ports"][port] = {"layer": "met3", "x": x, "y": y}
        elif port in record["tracks"]:
            x, y = record["tracks"][port]
            label(top, "met2", port, x, y, half=100)
            record["ports"][port] = {"layer": "met2", "x": x, "y": y}
        else:
            raise LayoutError(f"port {port} has no wire to carry its label")

    outline = top.bbox()
    record["bbox_um"] = [value * DBU for value in
                         (outline.left, outline.bottom, outline.right, outline.top)]
    return layout, top, record


def snap(value):
    return value - value % GRID


def reserve(record):
    """Places beside the logic rows, kept free of devices and met1 for the standby cells.

    The standby logic and ready flag take the pair beside logic_n, and the clock gate,
    transmission gate, sleep switch and well bias the pair beside logic_p. Only met2
    tracks and met3 trunks cross them.
    """
    rings = {ring["row"]: ring["centre_line"] for ring in record["rings"]}
    outer = max(rings[row][2] for row in LATCH_ROWS) + TAP_WIDTH // 2
    record["reserved"] = {}
    for name, row in RESERVED.items():
        left, bottom, right, top = rings[row]
        inner = right + TAP_WIDTH // 2 + RESERVE_CLEAR
        bottom, top = bottom - TAP_WIDTH // 2, top + TAP_WIDTH // 2
        if outer - inner < RESERVE_MIN:
            raise LayoutError(f"the {name} places beside {row} are {outer - inner} nm wide")
        record["reserved"][name] = [[-outer, bottom, -inner, top], [inner, bottom, outer, top]]


# ------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------

@dataclass
class FingerPads:
    bbox: db.Box
    diff: db.Box
    gates: list
    columns: list


# Each column keeps one contact at its foot. A full column of contacts runs li
# and met1 beside the gate along the whole finger, which put 0.9 fF more on
# each latch node, and at the block's currents the few hundred ohms of
# diffusion between the contact and the far end of a finger do not matter.
CONTACTS          = 1
GATE_PAD_HEIGHT   = 290
COLUMN_PAD_HEIGHT = 365


def finger_cell(layout, part):
    """A finger row of the primitives with a met1 pad on every column and gate head."""
    cell = layout.create_cell(part.name)
    columns = [f"c{index}" for index in range(part.gates + 1)]
    fingers = [(f"g{index}", f"g{index}") for index in range(part.gates)]
    drawn = draw_fingers(cell, part.dimensions, columns, fingers, 0, CONTACTS)

    column_pads = []
    for _, x, half, top in drawn.column_pins:
        bottom = min(drawn.metal_bottom, top - COLUMN_PAD_HEIGHT)
        pad = db.Box(x - half, bottom, x + half, top)
        box(cell, "met1", pad.left, pad.bottom, pad.right, pad.top)
        column_pads.append(pad)
    gate_pads = []
    half = MCON // 2 + MET1_PAST_CUT
    for _, x, _, bottom in drawn.gate_pins:
        pad = db.Box(x - half, bottom, x + half, bottom + GATE_PAD_HEIGHT)
        box(cell, "met1", pad.left, pad.bottom, pad.right, pad.top)
        gate_pads.append(pad)
    return cell, FingerPads(cell.bbox(), drawn.diff, gate_pads, column_pads)


def placement_pads(placement, terminals):
    """(kind, net, pad, bar) of each pad in the row's frame.

    Neighbouring gates on one net share a met1 bar and one pad, and a column on
    an internal net takes no pad.
    """
    if isinstance(terminals, FingerPads):
        local = terminals.gates + terminals.columns
    else:
        local = [terminals.gate, terminals.source, terminals.drain]
    pads = []
    for (kind, net), pad in zip(placement.pins, local):
        pad = pad.transformed(placement.transform)
        if kind == "column" and net in INTERNAL:
            continue
        last = pads[-1] if pads else None
        if kind == "gate" and last and last[0] == "gate" and last[1] == net:
            pads[-1] = (kind, net, last[2] + pad, True)
        else:
            pads.append((kind, net, pad, False))
    return pads


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

def place(cells, row, placements):
    """Place each half of a row outward from the axis gap, with the diffusion edge at y = 0.

    Each half is packed from the axis, so a row whose halves differ still keeps its
    axis gap centred on x = 0.
    """
    middle = len(placements) // 2
    half_gap = (LATCH_AXIS_GAP if row in LATCH_ROWS else AXIS_GAP) // 2
    for side, half in ((-1, placements[:middle][::-1]), (1, placements[middle:])):
        cursor = side * half_gap
        for placement in half:
            terminals = cells[placement.part][1]
            placement.x, placement.y = 0, 0
            outline = terminals.bbox.transformed(placement.transform)
            placement.x = cursor - outline.right if side < 0 else cursor - outline.left
            placement.y = terminals.diff.bottom if placement.flipped else -terminals.diff.bottom
            cursor += side * (outline.width() + CELL_GAP)


def draw_row(top, cells, row, ring_net, placements, y_top, record, trunk_spans, twists):
    place(cells, row, placements)

    outlines = [(placement, cells[placement.part][1].bbox) for placement in placements]
    drawn = [bbox.transformed(placement.transform) for placement, bbox in outlines]
    below = Channel(row, ring_net, min(outline.bottom for outline in drawn), -1)
    above = Channel(row, ring_net, max(outline.top for outline in drawn), 1)
    flipped = any(placement.flipped for placement in placements)
    gate_side, pin_side = (below, above) if flipped else (above, below)
    channels = (below, above)

    # pins of the channels, the latch tracks and the ring
    stubs, latch, taps, bars = [], [], [], []
    for placement in placements:
        for kind, net, pad, bar in placement_pads(placement, cells[placement.part][1]):
            channel = gate_side if kind == "gate" else pin_side
            if bar:
                bars.append(pad)
            if row in LATCH_ROWS and net in LATCH_NETS:
                latch.append((net, kind, pad, placement))
            elif kind != "gate" and net == ring_net and row in TAP_ROWS:
                taps.append(pad)
            else:
                channel.add(net, pad.center().x, pad.top if channel.direction > 0 else pad.bottom)
                stubs.append((net, pad, channel))

    # ring centre line around both channels
    reach = max(max(-outline.left, outline.right) for outline in drawn) + RING_SIDE_CLEAR
    ring_left, ring_right = -reach, reach
    for channel in channels:
        assign_tracks(channel, (ring_left, ring_right), twists)

    ring_top = above.edge + above.depth
    shift = y_top - TAP_WIDTH // 2 - ring_top
    for placement in placements:
        placement.y += shift
    for channel in channels:
        channel.edge += shift
        channel.pins = {net: [(x, y + shift) for x, y in pins]
                        for net, pins in channel.pins.items()}
    ring_top += shift
    ring_bottom = below.edge - below.depth

    kind = "ptap" if ring_net == "VSS" else "ntap"
    centre_line = db.Box(ring_left, ring_bottom, ring_right, ring_top)
    draw_ring = ptap_ring if kind == "ptap" else nwell_ring
    ring_cell, _ = draw_ring(top.layout(), f"{row}_ring", centre_line, ring_net)
    top.insert(db.CellInstArray(ring_cell.cell_index(), db.Trans())).flatten()
    ring_cell.delete()
    record["rings"].append({"row": row, "kind": kind, "net": ring_net,
                            "centre_line": [ring_left, ring_bottom, ring_right, ring_top]})

    # device instances and implant bands
    for placement in placements:
        cell = cells[placement.part][0]
        top.insert(db.CellInstArray(cell.cell_index(), placement.transform))
        record["devices"].append({
            "name": placement.name, "cell": placement.part.name, "row": row,
            "x": placement.x, "y": placement.y, "mirrored": placement.mirrored,
            "flipped": placement.flipped,
            "w": placement.part.w, "l": placement.part.l, "kind": placement.part.kind,
            "devices": list(placement.devices), "pins": [list(pin) for pin in placement.pins]})
    bands(top, cells, placements)
    for pad in bars:
        pad = pad.moved(0, shift)
        box(top, "met1", pad.left, pad.bottom, pad.right, pad.top)

    # stubs, vias and tracks
    for net, pad, channel in stubs:
        pad = pad.moved(0, shift)
        x = pad.center().x
        y = channel.y_at(net, x)
        half = VIA1_PAD_X // 2
        if channel.direction < 0:
            box(top, "met1", x - half, y, x + half, pad.bottom + 100)
        else:
            box(top, "met1", x - half, pad.top - 100, x + half, y)
        via1(top, x, y)

    for channel in channels:
        spans = intervals(channel, (ring_left, ring_right))
        record["channels"].append({
            "row": row, "side": "below" if channel.direction < 0 else "above",
            "tracks": {net: {"left": channel.y_at(net, -1), "right": channel.y_at(net, 1),
                             "span": list(spans[net])}
                       for net in sorted(spans)}})
        for net, span in spans.items():
            draw_track(top, channel, net, span)
            middle = snap((span[0] + span[1]) // 2)
            record["tracks"].setdefault(net, (middle, channel.y_at(net, middle)))
            for x in TRUNKS.get(net, []):
                y = channel.y_at(net, x)
                via2(top, x, y)
                extend(trunk_spans, (net, x), y)
            if net == channel.ring_net and row not in TRUNK_TIES:
                for x in (ring_left, ring_right):
                    via1(top, x, channel.y_at(net, x))

    # In the nMOS core row the sources on VSS drop straight onto the ring in
    # met1, so the channels between them carry no supply track.
    ring_y = ring_top if pin_side is above else ring_bottom
    half = VIA1_PAD_X // 2
    for pad in taps:
        pad = pad.moved(0, shift)
        x = pad.center().x
        if ring_y > pad.top:
            box(top, "met1", x - half, pad.top - 100, x + half, ring_y)
        else:
            box(top, "met1", x - half, ring_y, x + half, pad.bottom + 100)

    # The ring net's trunks join a core ring through a via stack on its bottom
    # side. The via2 steps off the via1, because Magic does not take one
    # stacked on the other.
    if row in TRUNK_TIES:
        half, end = TRACK_WIDTH // 2, VIA2_PAD_MET3 // 2
        for x in TRUNKS.get(ring_net, []):
            box(top, "met2", x - half, ring_bottom - STACK_STEP - end, x + half, ring_bottom + end)
            via1(top, x, ring_bottom)
            via2(top, x, ring_bottom - STACK_STEP)
            extend(trunk_spans, (ring_net, x), ring_bottom - STACK_STEP)

    if latch:
        pins = [(net, kind, pad.moved(0, shift), placement) for net, kind, pad, placement in latch]
        draw_latch(top, row, pins, record, shift)

    return ring_bottom - TAP_WIDTH // 2


def extend(trunk_spans, key, y):
    low, high = trunk_spans.get(key, (y, y))
    trunk_spans[key] = (min(low, y), max(high, y))


# ------------------------------------------------------------------
# Latch tracks and links
# ------------------------------------------------------------------

def draw_latch(top, row, pins, record, edge):
    first, tracks = LATCH_ROWS[row]
    channel = Channel(row, "", edge + first - TRACK_CLEAR, 1)
    channel.tracks = dict(tracks)

    nearest = min(abs(pad.center().x) for *_, pad, _ in pins) - VIA1_PAD_X // 2
    if nearest < LATCH_CLEAR:
        raise LayoutError(f"row {row}: a latch pin {nearest} nm from the axis blocks the twist")

    # A wide gate pad takes its via at the end nearer the axis, to keep the
    # tracks short.
    landings = []
    for net, kind, pad, placement in pins:
        x = pad.center().x
        if kind == "gate" and pad.width() > 2 * VIA1_PAD_X:
            x = pad.right - VIA1_PAD_X // 2 if x < 0 else pad.left + VIA1_PAD_X // 2
        landings.append((net, x, pad, placement.x))
        channel.add(net, x, pad.center().y)
    spans = intervals(channel, (0, 0))
    for net, span in spans.items():
        draw_track(top, channel, net, span)

    # A pin that the track misses gets a met2 drop to a via on the pin. Where
    # that drop would cross the other latch track, the pin's own met1 runs
    # out to its track instead, on the strip's edge away from the gate.
    vias = []
    reach = VIA1_PAD_Y // 2
    for net, x, pad, centre in landings:
        y = channel.y_at(net, x)
        if pad.height() > 2 * reach:
            via_y = min(max(y, pad.bottom + reach), pad.top - reach)
        else:
            via_y = pad.center().y
        if crosses(channel, spans, net, x, via_y, y):
            outer = pad.left if x < centre else pad.right - DROP_WIDTH
            box(top, "met1", outer, min(y, pad.bottom), outer + DROP_WIDTH, max(y, pad.top))
            x = outer + DROP_WIDTH // 2
            via_y = y
            box(top, "met2", x - reach, y - TRACK_WIDTH // 2, x + reach, y + TRACK_WIDTH // 2)
        elif via_y != y:
            half, end = TRACK_WIDTH // 2, VIA1_PAD_Y // 2
            low, high = (via_y - end, y + half) if via_y < y else (y - half, via_y + end)
            box(top, "met2", x - half, low, x + half, high)
        via1(top, x, via_y)
        vias.append((net, x, via_y))

    record["channels"].append({
        "row": row, "side": "above", "latch": True,
        "tracks": {net: {"left": channel.y_at(net, -1), "right": channel.y_at(net, 1),
                         "span": list(spans[net])}
                   for net in sorted(spans)}})
    record["latch"][row] = {"tracks": {net: [channel.y_at(net, -1), channel.y_at(net, 1)]
                                       for net in tracks},
                            "spans": {net: list(spans[net]) for net in tracks},
                            "vias": vias}


def crosses(channel, spans, net, x, via_y, y):
    """Whether a met2 drop at x from via_y to the track at y meets another latch track."""
    for other, (low, high) in spans.items():
        other_y = channel.y_at(other, x)
        if other != net and low <= x <= high and min(via_y, y) < other_y < max(via_y, y):
            return True
    return False


def draw_links(top, record):
    """A met3 link on each side joins the latch tracks of the two core rows."""
    rows = [record["latch"][row] for row in LATCH_ROWS]
    first = rows[0]
    inner = sorted(abs(x) for net, x, _ in first["vias"] if net == "san" and x < 0)[:2]
    if len(inner) < 2:
        raise LayoutError("the latch link needs two san pins left of the axis")
    link_x = snap((inner[0] + inner[1]) // 2)
    for net, side in (("san", -1), ("sap", 1)):
        x = side * link_x
        ys = []
        for latch in rows:
            y = latch["tracks"][net][0 if side < 0 else 1]
            low, high = latch["spans"][net]
            if not (low < x < high):
                raise LayoutError(f"the {net} link at x = {x} misses its track")
            via2(top, x, y)
            ys.append(y)
        half = LINK_WIDTH // 2
        box(top, "met3", x - half, min(ys) - half, x + half, max(ys) + half)
        record["trunks"][f"{net}_link"] = {"x": [x], "low": min(ys), "high": max(ys)}


def draw_track(top, channel, net, span):
    low, high = span
    half = TRACK_WIDTH // 2
    left, right = channel.tracks[net]
    y_left, y_right = channel.track_y(left), channel.track_y(right)
    if left == right:
        box(top, "met2", low, y_left - half, high, y_left + half)
        return

    # The net that steps away from the row crosses over in met1, and its mirror partner jogs
    # in met2 at the axis, so the two halves stay mirror images outside the crossover.
    if abs(y_right - channel.edge) > abs(y_left - channel.edge):
        box(top, "met2", low, y_left - half, -TWIST_HALF + TWIST_END, y_left + half)
        box(top, "met2", TWIST_HALF - TWIST_END, y_right - half, high, y_right + half)
        pad = VIA1_PAD_X // 2
        box(top, "met1", -TWIST_HALF - pad, y_left - pad, TWIST_HALF + pad, y_left + pad)
        box(top, "met1", TWIST_HALF - pad, min(y_left, y_right) - pad,
            TWIST_HALF + pad, max(y_left, y_right) + pad)
        via1(top, -TWIST_HALF, y_left)
        via1(top, TWIST_HALF, y_right)
    else:
        jog = JOG_WIDTH // 2
        box(top, "met2", low, y_left - half, jog, y_left + half)
        box(top, "met2", -jog, min(y_left, y_right) - half, jog, max(y_left, y_right) + half)
        box(top, "met2", -jog, y_right - half, high, y_right + half)


def bands(top, cells, placements):
    """One implant and one LVT band over the row, so no gap between cells breaks a rule."""
    layout = top.layout()
    for name in ("nsdm", "psdm", "lvtn"):
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        region = db.Region()
        for placement in placements:
            cell = cells[placement.part][0]
            region.insert(db.Region(cell.begin_shapes_rec(index)).transformed(placement.transform))
        if not region.is_empty():
            extent = region.bbox()
            box(top, name, extent.left, extent.bottom, extent.right, extent.top)


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kauprim.layout.sampler")
    parser.add_argument("--device-list", help="write the device cells that Magic must draw")
    parser.add_argument("--devices", help="folder of device GDS files")
    parser.add_argument("--output", help="GDS to write")
    parser.add_argument("--kit", default="sky130A")
    options = parser.parse_args(argv)
    check_kit(options.kit)

    if options.device_list:
        listing = "".join(size.listing() + "\n" for size in device_sizes())
        Path(options.device_list).write_text(listing)
    if options.output:
        if not options.devices:
            parser.error("--output needs --devices")
        layout, top, record = build(options.devices, options.kit)
        output = Path(options.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(output))
        output.with_suffix(".json").write_text(json.dumps(record, indent=1, default=str) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"sampler: {error}")
