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
from .tech import (DBU, GRID, LAYERS, TAP_WIDTH, VIA1_PAD_X, LayoutError, box, check_kit,
                   label)

TOP = "phase_sampler"

NMOS_1      = DeviceSize("nfet_01v8_lvt", 1.0,  0.15)
PMOS_LATCH  = DeviceSize("pfet_01v8_lvt", 2.0,  0.35)
PMOS_CLOCK  = DeviceSize("pfet_01v8_lvt", 2.0,  0.5)
PMOS_BUFFER = DeviceSize("pfet_01v8_lvt", 0.42, 0.35)
PMOS_GATE   = DeviceSize("pfet_01v8_lvt", 1.0,  0.35)

MIRROR = {"san": "sap", "san_buf": "sap_buf", "mid_l": "mid_r", "Q": "QB", "pa": "pb",
          "INP": "INN"}
MIRROR.update({right: left for left, right in list(MIRROR.items())})

# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

# Each row lists its left half from the outer end to the axis as
# (left name, right name, size, drain, gate, source) of the left device.
# The right half is its mirror image with the nets of MIRROR.

ROWS = [
    ("core_p", "VDD", [
        ("DPL", "DPR", PMOS_LATCH, "VDD", "VDD", "VDD"),
        ("xcore.MPL", "xcore.MPR", PMOS_LATCH, "san", "sap", "vlat"),
        ("xcore.MCLK.a", "xcore.MCLK.b", PMOS_CLOCK, "vlat", "clkg", "VDD"),
    ]),
    ("core_n", "VSS", [
        ("DNL", "DNR", NMOS_1, "VSS", "VSS", "VSS"),
        ("xcore.MRL", "xcore.MRR", NMOS_1, "san", "clkg", "VSS"),
        ("xcore.MINP", "xcore.MINN", NMOS_1, "san", "INP", "VSS"),
        ("xcore.MNL", "xcore.MNR", NMOS_1, "san", "sap", "VSS"),
    ]),
    ("logic_n", "VSS", [
        ("xbufl.MN1", "xbufr.MN1", NMOS_1, "mid_l", "san", "VSS"),
        ("xbufl.MN2", "xbufr.MN2", NMOS_1, "san_buf", "mid_l", "VSS"),
        ("xsr.MNA1", "xsr.MNB1", NMOS_1, "Q", "san_buf", "VSS"),
        ("xsr.MNA2", "xsr.MNB2", NMOS_1, "Q", "QB", "VSS"),
        ("MCKN.a", "MCKN.b", NMOS_1, "clkg", "CLK", "VSS"),
    ]),
    ("logic_p", "VDD", [
        ("xbufl.MP1", "xbufr.MP1", PMOS_BUFFER, "mid_l", "san", "VDD"),
        ("xbufl.MP2", "xbufr.MP2", PMOS_BUFFER, "san_buf", "mid_l", "VDD"),
        ("xsr.MPA1", "xsr.MPB1", PMOS_GATE, "pa", "san_buf", "VDD"),
        ("xsr.MPA2", "xsr.MPB2", PMOS_GATE, "Q", "QB", "pa"),
        ("MCKP.a", "MCKP.b", PMOS_GATE, "clkg", "CLK", "VDD"),
    ]),
]

# Vertical met3 trunks join a net's tracks in different channels. A
# net on the axis has one trunk at x = 0 or a mirrored pair.

TRUNKS = {
    "CLK": [0],
    "clkg": [-1400, 1400],
    "Q": [-2100], "QB": [2100],
    "san": [-2800], "sap": [2800],
    "san_buf": [-3500], "sap_buf": [3500],
    "mid_l": [-4200], "mid_r": [4200],
    "VDD": [-4900, 4900],
    "VSS": [-5600, 5600],
}

PORTS = ["CLK", "INP", "INN", "Q", "QB", "VDD", "VSS"]

CELL_GAP        = 300
TRACK_CLEAR     = 450
TRACK_PITCH     = 600
TRACK_WIDTH     = 300
TRACK_MARGIN    = 200
TRACK_SPACE     = 350
RING_CLEAR      = 700
RING_SIDE_CLEAR = 900
RING_GAP        = 1200
TRUNK_WIDTH     = 400
TRUNK_END       = 200
AXIS_GAP        = 1500
TWIST_HALF      = 420
TWIST_END       = 160
JOG_WIDTH       = 200
TWIST_CLEAR     = 1200


@dataclass
class Placement:
    name: str
    size: DeviceSize
    drain: str
    gate: str
    source: str
    mirrored: bool
    x: int = 0
    y: int = 0

    @property
    def transform(self):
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
        for left_name, right_name, size, drain, gate, source in half:
            left.append(Placement(left_name, size, drain, gate, source, False))
            nets = (MIRROR.get(net, net) for net in (drain, gate, source))
            right.append(Placement(right_name, size, *nets, True))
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
        xs = [x for x, _ in pins] + TRUNKS.get(net, [])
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
    for net in sorted(spans, key=lambda net: (min(net, MIRROR.get(net, net)), net)):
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
    record = {"devices": [], "rings": [], "channels": [], "tracks": {}, "trunks": {}, "ports": {}}
    trunk_spans, twists = {}, {}
    y_cursor = 0

    for row, ring_net, placements in expand_rows():
        y_cursor = draw_row(top, cells, row, ring_net, placements, y_cursor, record, trunk_spans,
                            twists)
        y_cursor -= RING_GAP

    for net, (low, high) in sorted(trunk_spans.items()):
        for x in TRUNKS[net]:
            half = TRUNK_WIDTH // 2
            box(top, "met3", x - half, low - TRUNK_END, x + half, high + TRUNK_END)
        record["trunks"][net] = {"x": TRUNKS[net], "low": low, "high": high}

    for port in PORTS:
        if port in trunk_spans:
            low, high = trunk_spans[port]
            x, y = TRUNKS[port][0], snap((low + high) // 2)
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


def draw_row(top, cells, row, ring_net, placements, y_top, record, trunk_spans, twists):
    widths = [cells[placement.size][1].bbox.width() for placement in placements]
    axis = len(placements) // 2 - 1
    gaps = [AXIS_GAP if k == axis else CELL_GAP for k in range(len(placements) - 1)] + [0]
    total = sum(widths) + sum(gaps)
    if total % (2 * GRID):
        raise LayoutError(f"row {row} is {total} nm wide, which cannot be centred on the "
                          f"{GRID} nm grid")

    # place cells with their diffusions bottom-aligned at y = 0
    cursor = -total // 2
    for placement, width, gap in zip(placements, widths, gaps):
        terminals = cells[placement.size][1]
        if placement.mirrored:
            placement.x = cursor + terminals.bbox.right
        else:
            placement.x = cursor - terminals.bbox.left
        placement.y = -terminals.diff.bottom
        cursor += width + gap

    outlines = [(placement, cells[placement.size][1].bbox) for placement in placements]
    below = Channel(row, ring_net, min(place.y + bbox.bottom for place, bbox in outlines), -1)
    above = Channel(row, ring_net, max(place.y + bbox.top for place, bbox in outlines), 1)

    stubs = []
    for placement in placements:
        terminals = cells[placement.size][1]
        gate = terminals.gate.transformed(placement.transform)
        source = terminals.source.transformed(placement.transform)
        drain = terminals.drain.transformed(placement.transform)
        above.add(placement.gate, gate.center().x, gate.top)
        below.add(placement.source, source.center().x, source.bottom)
        below.add(placement.drain, drain.center().x, drain.bottom)
        stubs += [(placement.gate, gate, above), (placement.source, source, below),
                  (placement.drain, drain, below)]

    # ring centre line around both channels
    device_left = min(place.x - max(abs(bbox.left), abs(bbox.right)) for place, bbox in outlines)
    ring_left, ring_right = device_left - RING_SIDE_CLEAR, -(device_left - RING_SIDE_CLEAR)
    for channel in (below, above):
        assign_tracks(channel, (ring_left, ring_right), twists)

    ring_top = above.edge + above.depth
    shift = y_top - TAP_WIDTH // 2 - ring_top
    for placement in placements:
        placement.y += shift
    for channel in (below, above):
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

    for channel in (below, above):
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
                low_y, high_y = trunk_spans.get(net, (y, y))
                trunk_spans[net] = (min(low_y, y), max(high_y, y))
            if net == channel.ring_net:
                for x in (ring_left, ring_right):
                    via1(top, x, channel.y_at(net, x))

    return ring_bottom - TAP_WIDTH // 2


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
