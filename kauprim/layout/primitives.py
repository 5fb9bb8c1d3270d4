# ------------------------------------------------------------------
# primitives.py   matched finger rows, tap rows and guard rings
# ------------------------------------------------------------------

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .devices import nm
from .rings import cuts, square, tap_ring, via1, via2
from .tech import (CUT_CLEARANCE, CUT_TO_GATE, DBU, DIFF_PAST_CUT, GATE_ENDCAP, GRID,
                   HEAD_ENCLOSURE, HEAD_GAP, HEAD_MIN, IMPLANT_MARGIN, LI_PAST_CUT, LICON,
                   LICON_PITCH, LVT_MARGIN, MCON, MCON_PITCH, MET1_BESIDE_CUT, MET1_PAST_CUT,
                   NPC_ENCLOSURE, NWELL_MARGIN, POLY_SPACE, RULES, TAP_WIDTH, VIA1_PAD_X,
                   LayoutError, box, check_kit, label)

DUMMY = "dummy"

# Per kind: source-drain implant, the rail that turns a dummy off, the ring around it
KINDS = {
    "nfet_01v8_lvt": {"implant": "nsdm", "rail": "VSS", "ring": "ptap"},
    "pfet_01v8_lvt": {"implant": "psdm", "rail": "VDD", "ring": "ntap"},
}

# Routing, in nm
TRACK_CLEAR   = 450
TRACK_PITCH   = 600
TRACK_WIDTH   = 300
TRACK_MARGIN  = 300
ROW_GAP       = 600
TRUNK_CLEAR   = 900
TRUNK_PITCH   = 800
TRUNK_WIDTH   = 400
TRUNK_END     = 300
RING_CLEAR    = 900


# ------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    drain:  str
    gate:   str
    source: str


@dataclass(frozen=True)
class Size:
    """Device kind and one finger's W and L, in nm."""
    kind:    str
    width:   int
    length:  int

    @property
    def rail(self):
        return KINDS[self.kind]["rail"]


def size(kind, w, l, kit):
    """Checked kind, W and L in um, as a Size in nm."""
    check_kit(kit)
    if kind not in KINDS:
        raise LayoutError(f"kind must be one of {', '.join(KINDS)}, not {kind!r}")
    width, length = nm(w, "w"), nm(l, "l")
    limits = RULES[kind]
    if width < limits["w_min"]:
        raise LayoutError(f"w = {w} um is below the kit minimum of {limits['w_min'] / 1000} um "
                          f"for {kind}")
    if length < limits["l_min"]:
        what = "pMOS minimum" if kind.startswith("pfet") else "kit minimum"
        raise LayoutError(f"l = {l} um is below the {what} of {limits['l_min'] / 1000} um "
                          f"for {kind}")
    return Size(kind, width, length)


def units(fingers, multiple, primitive):
    """Two-finger units per device, each a drain between two gates with sources outside."""
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"fingers must be a positive whole number, not {fingers!r}")
    if fingers % multiple:
        raise LayoutError(f"fingers = {fingers}: {primitive} needs a multiple of {multiple}, "
                          f"because each unit holds two fingers around its drain")
    return fingers // 2


def net_name(value, what):
    if not isinstance(value, str) or not value or any(c.isspace() for c in value):
        raise LayoutError(f"{what} must be a net name without spaces, not {value!r}")
    return value


# ------------------------------------------------------------------
# Patterns
# ------------------------------------------------------------------

def alternating(count):
    """A B A B ... over count units."""
    return "".join("AB"[index % 2] for index in range(count))


def interdigitated_pattern(unit_count):
    """Alternating units with the second half mirrored, so both centroids coincide."""
    half = alternating(unit_count)
    return half + half[::-1]


def centroid_pattern(unit_count):
    """A B B A scaled to unit_count units of each device."""
    return "A" * (unit_count // 2) + "B" * unit_count + "A" * (unit_count // 2)


def quad_patterns(unit_count):
    """Two rows, each half of the units, the second row the complement of the first."""
    per_row = unit_count // 2
    first = centroid_pattern(per_row) if per_row % 2 == 0 else alternating(2 * per_row)
    return [first, complement(first)]


def complement(pattern):
    return pattern.translate(str.maketrans("AB", "BA"))


def row_plan(pattern, devices, source, rail):
    """Column nets and fingers of one row, with a dummy at each end.

    Each unit is a gate, the device's drain and a gate, between shared source
    columns. A dummy shares the end source column and takes the same net on its
    outer column, so it is shorted, with its gate on the off rail.
    """
    columns, fingers = [source, source], [(DUMMY, rail)]
    for symbol in pattern:
        device = devices[symbol]
        fingers += [(device.name, device.gate)] * 2
        columns += [device.drain, source]
    fingers.append((DUMMY, rail))
    columns.append(source)
    return columns, fingers


# ------------------------------------------------------------------
# Finger row
# ------------------------------------------------------------------

def snap_up(value, step=2 * GRID):
    return -(-value // step) * step


def pitch(length):
    """Gate pitch, set by the contact column or by two poly heads side by side."""
    by_column = length + 2 * CUT_TO_GATE + LICON
    by_heads = max(length, HEAD_MIN) + POLY_SPACE
    return snap_up(max(by_column, by_heads))


def left_edge(centre, width):
    """Left edge of a shape of the width about the centre, on the grid."""
    half = width // 2
    return centre - (half - half % GRID)


@dataclass
class DrawnRow:
    top:          int
    diff:         db.Box
    columns:      list
    gates:        list
    column_pins:  list
    gate_pins:    list
    metal_bottom: int


def draw_row(cell, dimensions, columns, fingers, y0, contacts=None):
    """Fingers on one diffusion from y0, centred on x = 0.

    Every gate has its contact head above the diffusion, so the source and drain
    columns leave downward in met1 and the gates upward. contacts, when given, keeps
    that many licon cuts at the foot of each column and no more.
    """
    kind, width, length = dimensions.kind, dimensions.width, dimensions.length
    step = pitch(length)
    count = len(fingers)
    xs = [(index * 2 - count) * step // 2 for index in range(count + 1)]
    gate_xs = [x + step // 2 for x in xs[:-1]]
    half_cut = LICON // 2

    diff = db.Box(xs[0] - half_cut - DIFF_PAST_CUT, y0, xs[-1] + half_cut + DIFF_PAST_CUT,
                  y0 + width)
    box(cell, "diff", diff.left, diff.bottom, diff.right, diff.top)

    # source and drain columns
    if contacts is not None and (not isinstance(contacts, int) or isinstance(contacts, bool)
                                 or contacts < 1):
        raise LayoutError(f"contacts must be a positive whole number, not {contacts!r}")
    cut_ys = cuts(y0, y0 + width, LICON, LICON_PITCH, CUT_CLEARANCE)[:contacts]
    if not cut_ys:
        raise LayoutError(f"w = {width / 1000} um leaves no room for a contact")
    li_bottom, li_top = cut_ys[0] - half_cut - LI_PAST_CUT, cut_ys[-1] + half_cut + LI_PAST_CUT
    mcon_ys = cuts(li_bottom, min(li_top, y0 + width), MCON, MCON_PITCH, 0)
    metal_top = mcon_ys[-1] + MCON // 2 + MET1_PAST_CUT
    metal_half = MCON // 2 + MET1_BESIDE_CUT
    column_pins = []
    for x, net in zip(xs, columns):
        for y in cut_ys:
            square(cell, "licon", x, y, LICON)
        box(cell, "li", x - half_cut, li_bottom, x + half_cut, li_top)
        for y in mcon_ys:
            square(cell, "mcon", x, y, MCON)
        column_pins.append((net, x, metal_half, metal_top))

    # gates and their contact heads
    cut_bottom = y0 + width + HEAD_GAP
    cut_top = cut_bottom + LICON
    head_width = max(length, HEAD_MIN)
    gate_pins = []
    for x, (device, net) in zip(gate_xs, fingers):
        left, head_left = left_edge(x, length), left_edge(x, head_width)
        box(cell, "poly", left, y0 - GATE_ENDCAP, left + length, cut_bottom)
        box(cell, "poly", head_left, cut_bottom - HEAD_ENCLOSURE, head_left + head_width,
            cut_top + HEAD_ENCLOSURE)
        square(cell, "licon", x, cut_bottom + half_cut, LICON)
        box(cell, "li", head_left, cut_bottom, head_left + head_width, cut_top)
        square(cell, "mcon", x, cut_bottom + half_cut, MCON)
        gate_pins.append((net, x, device, cut_bottom - MET1_BESIDE_CUT))
    box(cell, "npc", gate_xs[0] - half_cut - NPC_ENCLOSURE, cut_bottom - NPC_ENCLOSURE,
        gate_xs[-1] + half_cut + NPC_ENCLOSURE, cut_top + NPC_ENCLOSURE)

    # implants and well
    implant = KINDS[kind]["implant"]
    box(cell, implant, diff.left - IMPLANT_MARGIN, diff.bottom - IMPLANT_MARGIN,
        diff.right + IMPLANT_MARGIN, diff.top + IMPLANT_MARGIN)
    gate_left, gate_right = left_edge(gate_xs[0], length), left_edge(gate_xs[-1], length) + length
    box(cell, "lvtn", gate_left - LVT_MARGIN, y0 - LVT_MARGIN, gate_right + LVT_MARGIN,
        y0 + width + LVT_MARGIN)
    if kind.startswith("pfet"):
        box(cell, "nwell", diff.left - NWELL_MARGIN, diff.bottom - NWELL_MARGIN,
            diff.right + NWELL_MARGIN, diff.top + NWELL_MARGIN)

    return DrawnRow(top=cut_top + MET1_BESIDE_CUT, diff=diff,
                    columns=list(zip(columns, xs)),
                    gates=[(device, net, x) for x, (device, net) in zip(gate_xs, fingers)],
                    column_pins=column_pins, gate_pins=gate_pins,
                    metal_bottom=mcon_ys[0] - MCON // 2 - MET1_PAST_CUT)


# ------------------------------------------------------------------
# Composition and routing
# ------------------------------------------------------------------

def compose(layout, name, dimensions, rows, devices, record):
    """Rows stacked upward, each with its source and drain tracks below and gate tracks above.

    A net found in more than one channel is joined by a met3 trunk right of the
    rows, and every net is labelled once, on its trunk or on its track.
    """
    cell = layout.create_cell(name)
    pad_half = VIA1_PAD_X // 2
    channels = []
    y = 0
    drawn_rows = []
    for columns, fingers in rows:
        below = order(columns)
        first = y + TRACK_CLEAR + (len(below) - 1) * TRACK_PITCH
        y0 = first + TRACK_CLEAR + GATE_ENDCAP
        drawn = draw_row(cell, dimensions, columns, fingers, y0)
        drawn_rows.append(drawn)
        channels.append({net: first - index * TRACK_PITCH for index, net in enumerate(below)})

        # columns down to their tracks
        tracks = channels[-1]
        for net, x, half, top in drawn.column_pins:
            track = tracks[net]
            box(cell, "met1", x - half, track - pad_half, x + half, top)
            via1(cell, x, track)

        above = order(net for net, *_ in drawn.gate_pins)
        base = drawn.top + TRACK_CLEAR
        channels.append({net: base + index * TRACK_PITCH for index, net in enumerate(above)})
        tracks = channels[-1]
        for net, x, _, bottom in drawn.gate_pins:
            half = MCON // 2 + MET1_PAST_CUT
            box(cell, "met1", x - half, bottom, x + half, tracks[net] + pad_half)
            via1(cell, x, tracks[net])
        y = base + (len(above) - 1) * TRACK_PITCH + ROW_GAP

    # spans of every track, and trunks for nets in more than one channel
    right = max(row.diff.right for row in drawn_rows)
    left = min(row.diff.left for row in drawn_rows)
    pins = {}
    for channel, drawn in zip(channels, [row for row in drawn_rows for _ in (0, 1)]):
        for net in channel:
            xs = [x for pin_net, x, *_ in drawn.column_pins + drawn.gate_pins if pin_net == net]
            pins.setdefault(net, []).append((channel[net], min(xs), max(xs)))

    shared = [net for net in order(net for channel in channels for net in channel)
              if len(pins[net]) > 1]
    trunks = {net: right + TRUNK_CLEAR + index * TRUNK_PITCH for index, net in enumerate(shared)}
    labels = {}
    for net, tracks in pins.items():
        for track, low, high in tracks:
            end = trunks.get(net, high)
            half = TRACK_WIDTH // 2
            box(cell, "met2", low - TRACK_MARGIN, track - half, end + TRACK_MARGIN, track + half)
            if net in trunks:
                via2(cell, trunks[net], track)
        if net in trunks:
            low_y = min(track for track, *_ in tracks)
            high_y = max(track for track, *_ in tracks)
            half = TRUNK_WIDTH // 2
            x = trunks[net]
            box(cell, "met3", x - half, low_y - TRUNK_END, x + half, high_y + TRUNK_END)
            middle = snap((low_y + high_y) // 2)
            label(cell, "met3", net, x, middle)
            labels[net] = {"layer": "met3", "x": x, "y": middle}
        else:
            track, low, high = tracks[0]
            x = snap((low + high) // 2)
            label(cell, "met2", net, x, track, half=100)
            labels[net] = {"layer": "met2", "x": x, "y": track}

    # the end dummies are one device, shorted between the end source columns
    first_columns, first_fingers = rows[0]
    dummy = Device(DUMMY, first_columns[0], first_fingers[0][1], first_columns[0])
    record.update({
        "cell": name, "kind": dimensions.kind, "w": dimensions.width / 1000,
        "l": dimensions.length / 1000, "pitch_nm": pitch(dimensions.length),
        "devices": [{"name": device.name, "drain": device.drain, "gate": device.gate,
                     "source": device.source, "dummy": device is dummy, "fingers": sum(
                         1 for drawn in drawn_rows for owner, _, _ in drawn.gates
                         if owner == device.name)} for device in devices + [dummy]],
        "rows": [{"diff": [drawn.diff.left, drawn.diff.bottom, drawn.diff.right, drawn.diff.top],
                  "fingers": [{"device": owner, "gate": net, "x": x}
                              for owner, net, x in drawn.gates],
                  "columns": [{"net": net, "x": x} for net, x in drawn.columns]}
                 for drawn in drawn_rows],
        "trunks": trunks, "labels": labels, "extent": [left, right],
        "tracks": {net: [list(track) for track in tracks] for net, tracks in pins.items()},
    })
    return cell


def order(nets):
    """Nets in order of first appearance, each once."""
    return list(dict.fromkeys(nets))


def snap(value):
    return value - value % GRID


# ------------------------------------------------------------------
# Matched primitives
# ------------------------------------------------------------------

def pair_devices(drains, gates, source, names):
    if len(drains) != 2 or len(gates) != 2:
        raise LayoutError(f"drains and gates must each name two nets, not {drains} and {gates}")
    drains = [net_name(net, "drains") for net in drains]
    gates = [net_name(net, "gates") for net in gates]
    source = net_name(source, "source")
    return {symbol: Device(name, drain, gate, source)
            for symbol, name, drain, gate in zip("AB", names, drains, gates)}


def interdigitated_pair(layout, name, kind, w, l, fingers, drains, gates, source,
                        names=("A", "B"), kit="sky130A"):
    """Two devices of equal fingers in one row, units alternating with the halves mirrored."""
    dimensions = size(kind, w, l, kit)
    count = units(fingers, 4, "interdigitated_pair")
    devices = pair_devices(drains, gates, source, names)
    return matched(layout, name, dimensions, devices, [interdigitated_pattern(count)],
                   "interdigitated_pair")


def common_centroid_pair(layout, name, kind, w, l, fingers, drains, gates, source, rows=1,
                         names=("A", "B"), kit="sky130A"):
    """A B B A in one row, or a two-row cross-quad whose second row is the complement."""
    dimensions = size(kind, w, l, kit)
    if rows not in (1, 2):
        raise LayoutError(f"rows must be 1 or 2, not {rows!r}")
    count = units(fingers, 4, "common_centroid_pair")
    devices = pair_devices(drains, gates, source, names)
    patterns = [centroid_pattern(count)] if rows == 1 else quad_patterns(count)
    return matched(layout, name, dimensions, devices, patterns, "common_centroid_pair")


def cross_coupled_quad(layout, name, kind, w, l, fingers, nodes, source, names=("A", "B"),
                       kit="sky130A"):
    """A cross-coupled pair as a two-row cross-quad, each gate on the other device's drain."""
    dimensions = size(kind, w, l, kit)
    count = units(fingers, 4, "cross_coupled_quad")
    if len(nodes) != 2 or nodes[0] == nodes[1]:
        raise LayoutError(f"nodes must name two different nets, not {nodes}")
    devices = pair_devices(nodes, nodes[::-1], source, names)
    return matched(layout, name, dimensions, devices, quad_patterns(count), "cross_coupled_quad")


def mirror(layout, name, kind, w, l, fingers, ratio, reference, output, source,
           names=("A", "B"), kit="sky130A"):
    """A diode-connected reference of fingers and an output of ratio times as many, in one row.

    The output units are split around the reference units, the larger part right.
    """
    dimensions = size(kind, w, l, kit)
    count = units(fingers, 2, "mirror")
    if not isinstance(ratio, int) or isinstance(ratio, bool) or ratio < 1:
        raise LayoutError(f"ratio must be a positive whole number, not {ratio!r}")
    reference, output = net_name(reference, "reference"), net_name(output, "output")
    source = net_name(source, "source")
    devices = {"A": Device(names[0], reference, reference, source),
               "B": Device(names[1], output, reference, source)}
    outputs = count * ratio
    pattern = "B" * (outputs // 2) + "A" * count + "B" * (outputs - outputs // 2)
    cell, record = matched(layout, name, dimensions, devices, [pattern], "mirror")
    record["ratio"] = ratio
    return cell, record


def matched(layout, name, dimensions, devices, patterns, primitive):
    record = {"primitive": primitive, "patterns": patterns}
    plans = [row_plan(pattern, devices, next(iter(devices.values())).source, dimensions.rail)
             for pattern in patterns]
    cell = compose(layout, name, dimensions, plans, list(devices.values()), record)
    return cell, record


# ------------------------------------------------------------------
# Taps and rings
# ------------------------------------------------------------------

RING_KINDS = ("ptap", "ntap")


def tap_row(layout, name, kind, length, net, kit="sky130A"):
    """A straight tap strip from x = 0, with contacts at the kit's pitch, labelled with its net."""
    check_kit(kit)
    if kind not in RING_KINDS:
        raise LayoutError(f"kind must be one of {', '.join(RING_KINDS)}, not {kind!r}")
    span = nm(length, "length")
    if span < 2 * TAP_WIDTH:
        raise LayoutError(f"length = {length} um is too short for one contact")
    net = net_name(net, "net")

    cell = layout.create_cell(name)
    half = TAP_WIDTH // 2
    for layer_name in ("tap", "li", "met1"):
        box(cell, layer_name, 0, -half, span, half)
    implant = "psdm" if kind == "ptap" else "nsdm"
    box(cell, implant, -IMPLANT_MARGIN, -half - IMPLANT_MARGIN, span + IMPLANT_MARGIN,
        half + IMPLANT_MARGIN)
    if kind == "ntap":
        box(cell, "nwell", -NWELL_MARGIN, -half - NWELL_MARGIN, span + NWELL_MARGIN,
            half + NWELL_MARGIN)
    contacts = {}
    for layer_name, cut, step in (("licon", LICON, LICON_PITCH), ("mcon", MCON, MCON_PITCH)):
        xs = cuts(0, span, cut, step, half)
        for x in xs:
            square(cell, layer_name, x, 0, cut)
        contacts[layer_name] = len(xs)
    x = snap(span // 2)
    label(cell, "met1", net, x, 0)
    record = {"primitive": "tap_row", "cell": name, "kind": kind, "net": net,
              "length_nm": span, "contacts": contacts, "labels": {net: {"layer": "met1", "x": x,
                                                                       "y": 0}}}
    return cell, record


def around(outline):
    """Centre line of a ring that clears the box outline (nm) by RING_CLEAR."""
    margin = RING_CLEAR + TAP_WIDTH // 2
    return db.Box(snap(outline.left - margin), snap(outline.bottom - margin),
                  -snap(-(outline.right + margin)), -snap(-(outline.top + margin)))


def ring(layout, name, kind, centre_line, net, kit="sky130A"):
    """A closed tap ring on the centre line (nm), labelled with its net on the bottom side."""
    check_kit(kit)
    net = net_name(net, "net")
    left, bottom, right, top = (centre_line.left, centre_line.bottom, centre_line.right,
                                centre_line.top)
    cell = layout.create_cell(name)
    tap_ring(cell, kind, left, bottom, right, top)
    x = snap((left + right) // 2)
    label(cell, "met1", net, x, bottom)
    record = {"primitive": f"{kind}_ring", "cell": name, "net": net,
              "centre_line": [left, bottom, right, top],
              "labels": {net: {"layer": "met1", "x": x, "y": bottom}}}
    return cell, record


def ptap_ring(layout, name, centre_line, net="VSS", kit="sky130A"):
    return ring(layout, name, "ptap", centre_line, net, kit)


def nwell_ring(layout, name, centre_line, net="VDD", kit="sky130A"):
    return ring(layout, name, "ntap", centre_line, net, kit)


# ------------------------------------------------------------------
# Demo cells and their netlists
# ------------------------------------------------------------------

def tied(layout, name, build, net, tie="ring"):
    """A matched primitive with its body tied by a ring around it or a tap row below it.

    Every track of the tie's net, such as the dummy gates, is joined to the tie at
    one point left of the devices, by a met2 stub and a via on the ring's left side
    or by a met1 strap down to the tap row. The result is flattened into one cell.
    """
    top = layout.create_cell(name)
    inner, record = build(layout, f"{name}_devices")
    tap_kind = KINDS[record["kind"]]["ring"]
    outline = inner.bbox()
    if tie == "ring":
        tie_cell, tie_record = ring(layout, f"{name}_ring", tap_kind, around(outline), net)
        tie_x = tie_record["centre_line"][0]
        offset = db.Trans()
    elif tie == "row":
        start = snap(outline.left - 2 * TRUNK_CLEAR)
        length = outline.right - start
        tie_cell, tie_record = tap_row(layout, f"{name}_taps", tap_kind,
                                       length / 1000, net)
        tie_y = snap(outline.bottom - RING_CLEAR - TAP_WIDTH // 2)
        offset = db.Trans(start, tie_y)
        tie_x = start + TRUNK_CLEAR
    else:
        raise LayoutError(f"tie must be ring or row, not {tie!r}")
    for child, trans in ((inner, db.Trans()), (tie_cell, offset)):
        top.insert(db.CellInstArray(child.cell_index(), trans))
    top.flatten(True)

    tracks = record["tracks"].get(net, [])
    for y, low, _ in tracks:
        half = TRACK_WIDTH // 2
        box(top, "met2", tie_x - VIA1_PAD_X // 2 - 40, y - half, low, y + half)
        via1(top, tie_x, y)
    if tie == "row" and tracks:
        half = VIA1_PAD_X // 2
        box(top, "met1", tie_x - half, tie_y - TAP_WIDTH // 2,
            tie_x + half, max(y for y, *_ in tracks))
    labels = {tie_net: dict(place, x=place["x"] + offset.disp.x, y=place["y"] + offset.disp.y)
              for tie_net, place in tie_record["labels"].items()}
    record.update(cell=name, body=net, tie=tie_record)
    record["labels"].update(labels)
    return top, record


def netlist(record):
    """SPICE subcircuit of a demo cell, with every labelled net as a port."""
    ports = sorted(record["labels"])
    lines = [f"* {record['cell']}, written by python -m kauprim.layout.primitives",
             f".subckt {record['cell']} {' '.join(ports)}"]
    for device in record["devices"]:
        lines.append(f"X{device['name']} {device['drain']} {device['gate']} {device['source']} "
                     f"{record['body']} sky130_fd_pr__{record['kind']} W={record['w']:g} "
                     f"L={record['l']:g} nf=1 m={device['fingers']}")
    lines += [".ends", ""]
    return "\n".join(lines)


def demo_cells(kit="sky130A"):
    """Name and builder of each demo cell, each builder taking a layout and a name."""
    n, p = "nfet_01v8_lvt", "pfet_01v8_lvt"

    def demo(builder, net, tie="ring"):
        return lambda layout, name: tied(layout, name, builder, net, tie)

    def unit_mirror(kind, source):
        return lambda layout, name: mirror(layout, name, kind, 1, 0.5, 2, 1, "ref", "out",
                                           source, kit=kit)

    return {
        "demo_interdigitated_pair": demo(lambda layout, name: interdigitated_pair(
            layout, name, n, 1, 0.15, 8, ("outp", "outn"), ("inp", "inn"), "tail", kit=kit),
            "VSS"),
        "demo_common_centroid_pair": demo(lambda layout, name: common_centroid_pair(
            layout, name, n, 1, 0.5, 4, ("outp", "outn"), ("inp", "inn"), "tail", kit=kit),
            "VSS"),
        "demo_common_centroid_quad": demo(lambda layout, name: common_centroid_pair(
            layout, name, p, 2, 0.5, 8, ("outp", "outn"), ("inp", "inn"), "tail", rows=2,
            kit=kit), "VDD"),
        "demo_cross_coupled_quad": demo(lambda layout, name: cross_coupled_quad(
            layout, name, p, 0.42, 1, 4, ("san", "sap"), "vlat", kit=kit), "VDD"),
        "demo_mirror": demo(lambda layout, name: mirror(
            layout, name, n, 1, 0.5, 2, 3, "ref", "out", "VSS", kit=kit), "VSS"),
        "demo_interdigitated_pair_p": demo(lambda layout, name: interdigitated_pair(
            layout, name, p, 0.42, 0.35, 4, ("outp", "outn"), ("inp", "inn"), "tail", kit=kit),
            "VDD"),
        "demo_common_centroid_pair_wide": demo(lambda layout, name: common_centroid_pair(
            layout, name, n, 4, 1, 8, ("outp", "outn"), ("inp", "inn"), "tail", kit=kit),
            "VSS"),
        "demo_cross_coupled_quad_n": demo(lambda layout, name: cross_coupled_quad(
            layout, name, n, 2, 0.5, 8, ("san", "sap"), "VSS", kit=kit), "VSS"),
        "demo_mirror_p": demo(lambda layout, name: mirror(
            layout, name, p, 1, 0.35, 4, 2, "ref", "out", "VDD", kit=kit), "VDD"),
        "demo_tap_row": demo(unit_mirror(n, "VSS"), "VSS", tie="row"),
        "demo_ptap_ring": demo(unit_mirror(n, "VSS"), "VSS"),
        "demo_nwell_ring": demo(unit_mirror(p, "VDD"), "VDD"),
    }


def write_demos(gds_folder, netlist_folder, kit="sky130A"):
    gds_folder, netlist_folder = Path(gds_folder), Path(netlist_folder)
    gds_folder.mkdir(parents=True, exist_ok=True)
    netlist_folder.mkdir(parents=True, exist_ok=True)
    names = []
    for name, build in demo_cells(kit).items():
        layout = db.Layout()
        layout.dbu = DBU
        cell, record = build(layout, name)
        layout.write(str(gds_folder / f"{name}.gds"))
        (gds_folder / f"{name}.json").write_text(json.dumps(record, indent=1) + "\n")
        (netlist_folder / f"{name}.spice").write_text(netlist(record))
        names.append(name)
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kauprim.layout.primitives")
    parser.add_argument("--gds", required=True, help="folder for the demo GDS files")
    parser.add_argument("--netlists", required=True, help="folder for the demo netlists")
    parser.add_argument("--kit", default="sky130A")
    options = parser.parse_args(argv)
    for name in write_demos(options.gds, options.netlists, options.kit):
        print(f"primitives: wrote {name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except LayoutError as error:
        sys.exit(f"primitives: {error}")
