# ------------------------------------------------------------------
# sampler.py   floorplan and wiring of the phase sampler
# ------------------------------------------------------------------

import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .devices import DeviceSize, read_cell
from .primitives import nwell_ring, ptap_ring
from .rings import via1, via2
from .tech import (DBU, GRID, LAYERS, TAP_WIDTH, VIA1_PAD_X, VIA1_PAD_Y, VIA2_PAD_MET3,
                   LayoutError, box, check_kit, label)

TOP = "phase_sampler"

PMOS_INPUT  = DeviceSize("pfet_01v8_lvt", 8.0,  0.35)
PMOS_SWITCH = DeviceSize("pfet_01v8_lvt", 2.0,  0.35)
PMOS_LATCH  = DeviceSize("pfet_01v8_lvt", 0.42, 1.0)
PMOS_HALF   = DeviceSize("pfet_01v8_lvt", 0.5,  0.5)
PMOS_SMALL  = DeviceSize("pfet_01v8_lvt", 0.42, 0.5)
PMOS_GATE   = DeviceSize("pfet_01v8_lvt", 1.0,  0.5)
PMOS_LOGIC  = DeviceSize("pfet_01v8_lvt", 2.0,  0.5)
NMOS_LATCH  = DeviceSize("nfet_01v8_lvt", 2.0,  0.5)
NMOS_CLOCK  = DeviceSize("nfet_01v8_lvt", 2.5,  0.5)
NMOS_1      = DeviceSize("nfet_01v8_lvt", 1.0,  0.5)
NMOS_HALF   = DeviceSize("nfet_01v8_lvt", 0.5,  0.5)
NMOS_SMALL  = DeviceSize("nfet_01v8_lvt", 0.42, 0.5)

MIRROR = {"san": "sap", "san_buf": "sap_buf", "san_mid": "sap_mid", "dl": "dr", "wl": "wr",
          "Q": "QB", "pa": "pb", "INP": "INN"}
MIRROR.update({right: left for left, right in list(MIRROR.items())})

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Each row lists its left half from the outer end to the axis as
# (left name, right name, size, drain, gate, source) of the left device.
# The right half is its mirror image with the nets of MIRROR. MCLK, MEQ and
# the clock inverter are drawn as two halves, one on each side of the axis.

ROWS = [
    ("core_p", "VDD", [
        ("DPL", "DPR", PMOS_LATCH, "VDD", "VDD", "VDD"),
        ("xcore.MCLK.a", "xcore.MCLK.b", PMOS_GATE, "vlat", "clkg", "VDD"),
        ("xcore.MINP", "xcore.MINN", PMOS_INPUT, "dl", "INP", "vlat"),
        ("xcore.MWRP", "xcore.MWLP", PMOS_SMALL, "wr", "san_mid", "VDD"),
        ("xbufl.MP2", "xbufr.MP2", PMOS_LOGIC, "san_buf", "san_mid", "VDD"),
        ("xbufl.MP1", "xbufr.MP1", PMOS_SMALL, "san_mid", "san", "VDD"),
        ("xcore.MSWL", "xcore.MSWR", PMOS_SWITCH, "san", "wl", "dl"),
        ("xcore.MPL", "xcore.MPR", PMOS_LATCH, "san", "sap", "vlat"),
    ]),
    ("core_n", "VSS", [
        ("DNL", "DNR", NMOS_1, "VSS", "VSS", "VSS"),
        ("xcore.MWRN", "xcore.MWLN", NMOS_SMALL, "wr", "san_mid", "VSS"),
        ("xbufl.MN2", "xbufr.MN2", NMOS_1, "san_buf", "san_mid", "VSS"),
        ("xbufl.MN1", "xbufr.MN1", NMOS_LATCH, "san_mid", "san", "VSS"),
        ("xcore.MEQ.a", "xcore.MEQ.b", NMOS_HALF, "dl", "clkg", "dr"),
        ("xcore.MEQS.a", "xcore.MEQS.b", NMOS_HALF, "san", "clkg", "sap"),
        ("xcore.MRL", "xcore.MRR", NMOS_1, "san", "clkg", "VSS"),
        ("xcore.MNL", "xcore.MNR", NMOS_LATCH, "san", "sap", "VSS"),
    ]),
    ("logic_n", "VSS", [
        ("xsr.MNA1", "xsr.MNB1", NMOS_LATCH, "Q", "san_buf", "VSS"),
        ("xsr.MNA2", "xsr.MNB2", NMOS_LATCH, "Q", "QB", "VSS"),
        ("MCKN.a", "MCKN.b", NMOS_CLOCK, "clkg", "CLK", "VSS"),
    ]),
    ("logic_p", "VDD", [
        ("xsr.MPA1", "xsr.MPB1", PMOS_LOGIC, "pa", "san_buf", "VDD"),
        ("xsr.MPA2", "xsr.MPB2", PMOS_LOGIC, "Q", "QB", "pa"),
        ("MCKP.a", "MCKP.b", PMOS_HALF, "clkg", "CLK", "VDD"),
    ]),
]

# core_n is drawn upside down, so that its drains face those of core_p
# across the two rings and its gates face logic_n. The logic rows are
# flipped too, which keeps the clkg tracks short.

FLIPPED = {"core_n", "logic_n", "logic_p"}

# Vertical met3 trunks join a net's tracks in different channels. A net on
# the axis has one trunk at x = 0 or a mirrored pair. Trunks that pass
# through the core rows stay clear of the latch tracks. The VDD pair runs
# outside every core channel track, so it crosses none of them.

TRUNKS = {
    "CLK": [0],
    "Q": [-2100], "QB": [2100],
    "san_buf": [-4900], "sap_buf": [4900],
    "dl": [-4200], "dr": [4200],
    "san_mid": [-6000], "sap_mid": [6000],
    "wr": [-7700], "wl": [7700],
    "VDD": [-11400, 11400],
    "VSS": [-8400, 8400],
    "clkg": [-2800, 2800],
}

# A trunk listed here joins only the channels of the rows given. The inner
# clkg pair carries clkg from core_n on to the clock inverter, so the logic
# tracks stay short.

TRUNK_ROWS = {
    ("clkg", -2800): {"core_n", "logic_n", "logic_p"},
    ("clkg", 2800):  {"core_n", "logic_n", "logic_p"},
}

# These gates land through a via stack on a trunk of their own net at their
# own x, which joins only GATE_TRUNK_ROWS. The outer clkg trunks thus carry
# the gates of MCLK down to core_n, and clkg needs no track in the gate
# channel of core_p.

DIRECT_GATES    = {"xcore.MCLK.a", "xcore.MCLK.b"}
GATE_TRUNK_ROWS = {"core_p", "core_n"}

# The input pair is far taller than the devices between its halves, so
# those devices take their gates to an inner channel just past their own
# heads. Their gate stubs and trunks then stay short.

TALL_DEVICES = {"xcore.MINP", "xcore.MINN"}

# The nets of the decision path take the tracks nearest the devices, in
# this order, and the ring net takes the track nearest its ring.

FIRST_TRACKS = ("san_mid", "dl", "wl", "vlat")

# san and sap take no channel. In each core row they run on a twisted pair
# of met2 tracks over the devices, with track 0 through the centre of the
# named pin of the cross-coupled device next to the axis, and a met3 link
# on each side joins the two rows. The rows take turns at the met1 side of
# the crossover, so the totals of san and sap stay equal.

LATCH_NETS = ("san", "sap")
LATCH_ROWS = {
    # row       pin of track 0   (left, right) track of each net
    "core_p":  ("drain",         {"san": (0, 1), "sap": (1, 0)}),
    "core_n":  ("gate",          {"san": (3, 0), "sap": (0, 3)}),
}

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


@dataclass
class Placement:
    name: str
    size: DeviceSize
    drain: str
    gate: str
    source: str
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
    placed: dict = field(default_factory=dict)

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
        for left_name, right_name, size, drain, gate, source in half:
            left.append(Placement(left_name, size, drain, gate, source, False, flipped))
            nets = (MIRROR.get(net, net) for net in (drain, gate, source))
            right.append(Placement(right_name, size, *nets, True, flipped))
        rows.append((row, ring_net, left + right[::-1]))
    return rows


def device_sizes():
    sizes = {placement.size for _, _, row in expand_rows() for placement in row}
    return sorted(sizes, key=lambda size: size.name)


# ------------------------------------------------------------------
# Track assignment
# ------------------------------------------------------------------

def intervals(channel, ring_sides):
    spans = {}
    for net, pins in channel.pins.items():
        xs = [x for x, _ in pins] + trunks(net, channel.row, channel.placed)
        if net == channel.ring_net:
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
    record = {"devices": [], "rings": [], "channels": [], "tracks": {}, "trunks": {}, "ports": {},
              "latch": {}}
    trunk_spans, twists = {}, {}
    placed = gate_trunks(cells)
    y_cursor = 0

    for row, ring_net, placements in expand_rows():
        y_cursor = draw_row(top, cells, row, ring_net, placements, y_cursor, record, trunk_spans,
                            twists, placed)
        y_cursor -= RING_GAP
    draw_links(top, record)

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


def gate_trunks(cells):
    """x of each direct gate's trunk by net, wherever the placement of its row puts the gate."""
    placed = {}
    for row, _, placements in expand_rows():
        if not any(placement.name in DIRECT_GATES for placement in placements):
            continue
        place(cells, row, placements)
        for placement in placements:
            if placement.name in DIRECT_GATES:
                gate = cells[placement.size][1].gate.transformed(placement.transform)
                placed.setdefault(placement.gate, []).append(gate.center().x)
    return {net: sorted(xs) for net, xs in placed.items()}


def place(cells, row, placements):
    """Place the cells of a row about x = 0, with the source and drain diffusion edge at y = 0."""
    widths = [cells[placement.size][1].bbox.width() for placement in placements]
    axis = len(placements) // 2 - 1
    axis_gap = LATCH_AXIS_GAP if row in LATCH_ROWS else AXIS_GAP
    gaps = [axis_gap if k == axis else CELL_GAP for k in range(len(placements) - 1)] + [0]
    total = sum(widths) + sum(gaps)
    if total % (2 * GRID):
        raise LayoutError(f"row {row} is {total} nm wide, which cannot be centred on the "
                          f"{GRID} nm grid")

    cursor = -total // 2
    for placement, width, gap in zip(placements, widths, gaps):
        terminals = cells[placement.size][1]
        if placement.mirrored:
            placement.x = cursor + terminals.bbox.right
        else:
            placement.x = cursor - terminals.bbox.left
        placement.y = terminals.diff.bottom if placement.flipped else -terminals.diff.bottom
        cursor += width + gap


def draw_row(top, cells, row, ring_net, placements, y_top, record, trunk_spans, twists,
             placed=None):
    placed = placed or {}
    place(cells, row, placements)

    outlines = [(placement, cells[placement.size][1].bbox) for placement in placements]
    drawn = [bbox.transformed(placement.transform) for placement, bbox in outlines]
    below = Channel(row, ring_net, min(outline.bottom for outline in drawn), -1)
    above = Channel(row, ring_net, max(outline.top for outline in drawn), 1)
    flipped = any(placement.flipped for placement in placements)
    gate_side, pin_side = (below, above) if flipped else (above, below)
    inner, short = inner_channel(row, ring_net, placements, drawn, gate_side)
    channels = (below, above) if inner is None else (below, above, inner)
    for channel in channels:
        channel.placed = placed

    # pins of the channels, the latch tracks and the trunks
    stubs, latch, direct, taps = [], [], [], []
    for placement in placements:
        terminals = cells[placement.size][1]
        gate_channel = inner if placement.name in short else gate_side
        for kind, net, channel in (("gate", placement.gate, gate_channel),
                                   ("source", placement.source, pin_side),
                                   ("drain", placement.drain, pin_side)):
            pad = getattr(terminals, kind).transformed(placement.transform)
            if row in LATCH_ROWS and net in LATCH_NETS:
                latch.append((net, kind, pad, placement))
            elif kind == "gate" and placement.name in DIRECT_GATES:
                direct.append((placement.name, net, pad))
            elif kind != "gate" and net == ring_net and row in LATCH_ROWS:
                taps.append(pad)
            else:
                channel.add(net, pad.center().x, pad.top if channel.direction > 0 else pad.bottom)
                stubs.append((net, pad, channel))

    # ring centre line around both channels
    device_left = min(place.x - max(abs(bbox.left), abs(bbox.right)) for place, bbox in outlines)
    ring_left, ring_right = device_left - RING_SIDE_CLEAR, -(device_left - RING_SIDE_CLEAR)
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
        cell = cells[placement.size][0]
        top.insert(db.CellInstArray(cell.cell_index(), placement.transform))
        record["devices"].append({
            "name": placement.name, "cell": placement.size.name, "row": row,
            "x": placement.x, "y": placement.y, "mirrored": placement.mirrored,
            "flipped": placement.flipped,
            "w": placement.size.w, "l": placement.size.l, "kind": placement.size.kind,
            "drain": placement.drain, "gate": placement.gate, "source": placement.source})
    bands(top, cells, placements)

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
            "inner": channel is inner,
            "tracks": {net: {"left": channel.y_at(net, -1), "right": channel.y_at(net, 1),
                             "span": list(spans[net])}
                       for net in sorted(spans)}})
        for net, span in spans.items():
            draw_track(top, channel, net, span)
            middle = snap((span[0] + span[1]) // 2)
            record["tracks"].setdefault(net, (middle, channel.y_at(net, middle)))
            for x in trunks(net, row, placed):
                y = channel.y_at(net, x)
                via2(top, x, y)
                extend(trunk_spans, (net, x), y)
            if net == channel.ring_net:
                for x in (ring_left, ring_right):
                    via1(top, x, channel.y_at(net, x))

    # In the core rows the sources on the ring net drop straight onto the
    # ring in met1, so the channels between them carry no supply track.
    ring_y = ring_top if pin_side is above else ring_bottom
    half = VIA1_PAD_X // 2
    for pad in taps:
        pad = pad.moved(0, shift)
        x = pad.center().x
        if ring_y > pad.top:
            box(top, "met1", x - half, pad.top - 100, x + half, ring_y)
        else:
            box(top, "met1", x - half, ring_y, x + half, pad.bottom + 100)

    # Each gate on its trunk steps down to a via2 beside its via1, because
    # Magic does not take a via2 stacked on a via1.
    for name, net, pad in direct:
        x, y = pad.center().x, pad.center().y + shift
        if x not in trunks(net, row, placed):
            raise LayoutError(f"the gate of {name} at x = {x} is off the {net} trunks "
                              f"{trunks(net, row, placed)}")
        step = -STACK_STEP if pin_side.direction < 0 else STACK_STEP
        half, end = TRACK_WIDTH // 2, VIA2_PAD_MET3 // 2
        box(top, "met2", x - half, min(y, y + step) - end, x + half, max(y, y + step) + end)
        via1(top, x, y)
        via2(top, x, y + step)
        extend(trunk_spans, (net, x), y + step)

    if latch:
        pins = [(net, kind, pad.moved(0, shift), placement) for net, kind, pad, placement in latch]
        draw_latch(top, row, pins, record)

    return ring_bottom - TAP_WIDTH // 2


def inner_channel(row, ring_net, placements, drawn, gate_side):
    """The gate channel of the devices between the tall pair, and their names."""
    tall = [placement for placement in placements if placement.name in TALL_DEVICES]
    if len(tall) != 2:
        return None, set()
    reach = min(abs(placement.x) for placement in tall)
    inside = [(placement, outline) for placement, outline in zip(placements, drawn)
              if abs(placement.x) < reach]
    if gate_side.direction > 0:
        edge = max(outline.top for _, outline in inside)
    else:
        edge = min(outline.bottom for _, outline in inside)
    channel = Channel(row, ring_net, edge, gate_side.direction)
    return channel, {placement.name for placement, _ in inside}


def extend(trunk_spans, key, y):
    low, high = trunk_spans.get(key, (y, y))
    trunk_spans[key] = (min(low, y), max(high, y))


def trunks(net, row, placed=None):
    found = [x for x in TRUNKS.get(net, []) if row in TRUNK_ROWS.get((net, x), {row})]
    if placed and row in GATE_TRUNK_ROWS:
        found += placed.get(net, [])
    return found


# ------------------------------------------------------------------
# Latch tracks and links
# ------------------------------------------------------------------

def draw_latch(top, row, pins, record):
    anchor_kind, tracks = LATCH_ROWS[row]
    inner = max((placement for *_, placement in pins if not placement.mirrored),
                key=lambda placement: placement.x)
    anchor = next(pad for net, kind, pad, placement in pins
                  if placement is inner and kind == anchor_kind)
    channel = Channel(row, "", anchor.center().y - TRACK_CLEAR, 1)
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
            cell = cells[placement.size][0]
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
