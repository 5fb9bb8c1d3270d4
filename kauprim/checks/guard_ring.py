# ------------------------------------------------------------------
# guard_ring.py   guard rings present, closed, contacted and tied
# ------------------------------------------------------------------

import argparse
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .layout_nets import CheckError, Nets, netlist_cards, read_cell, region, report

KINDS = {"ptap": "psdm", "ntap": "nsdm"}
BULK  = {"ptap": "nfet", "ntap": "pfet"}
CUTS  = ("licon", "mcon")


@dataclass(frozen=True)
class Expected:
    name:  str
    kind:  str
    net:   str
    gates: int


@dataclass
class Ring:
    outer:  db.Box
    hole:   db.Polygon
    shape:  db.Polygon
    kind:   str


# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

def read_rings(path, cell):
    """The rings listed for a cell in a TOML file of [[ring]] tables."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"ring list {path} is missing")
    try:
        tables = tomllib.loads(path.read_text()).get("ring", [])
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"{path} cannot be read: {error}") from None

    rings = []
    for table in tables:
        keys = {"cell", "name", "kind", "net", "gates"}
        if set(table) != keys:
            raise CheckError(f"{path}: a ring needs exactly the keys {sorted(keys)}, "
                             f"not {sorted(table)}")
        if table["kind"] not in KINDS:
            raise CheckError(f"{path}: ring {table['name']} has kind {table['kind']!r}, "
                             f"not one of {', '.join(KINDS)}")
        # Refuse a bool by name, because Python counts it as an int and true would pass as 1.
        count = table["gates"]
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise CheckError(f"{path}: ring {table['name']} must enclose a positive whole "
                             f"number of gates, not {count!r}")
        if table["cell"] == cell:
            rings.append(Expected(table["name"], table["kind"], table["net"], count))
    if not rings:
        raise CheckError(f"{path} lists no ring for cell {cell}")
    return rings


DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(nfet|pfet)_\S+"
                    r"(\s+\S+=\S+)*\s*$")
OTHER  = re.compile(r"^X\S+(\s+[^\s=]+)+\s+sky130_fd_pr__(?!nfet|pfet)\w+(\s+\S+=\S+)*\s*$")


def read_bulks(path, cell):
    """Bulk nets of the nfet and pfet devices of an extracted subcircuit, and its ports."""
    ports, bulks, inside = None, {"nfet": set(), "pfet": set()}, False
    for number, line in netlist_cards(path):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports = words[2:]
        elif keyword == ".ends":
            inside = False
        elif inside and line[0] in "Xx":
            match = DEVICE.match(line)
            if match:
                bulks[match.group(5)].add(match.group(4))
            elif not OTHER.match(line):
                raise CheckError(f"{path}, line {number}: cannot read the device line {line!r}")
        elif inside and line[0] in "CcRr":
            continue
        elif inside:
            raise CheckError(f"{path}, line {number}: unexpected line {line!r}")
    if ports is None:
        raise CheckError(f"{path} holds no subcircuit {cell}")
    return ports, bulks


# ------------------------------------------------------------------
# Rings in the layout
# ------------------------------------------------------------------

def find_rings(layout, cell):
    """Closed tap rings, each with its kind from the implant over it, and the open tap shapes."""
    taps = region(layout, cell, "tap")
    implants = {kind: region(layout, cell, name) for kind, name in KINDS.items()}
    rings, open_shapes = [], []
    for polygon in taps.each():
        shape = db.Region(polygon)
        covered = {name: (shape & implants[name]).area() for name in KINDS}
        kind = max(covered, key=covered.get) if any(covered.values()) else None
        if polygon.holes() == 1:
            hole = db.Polygon(list(polygon.each_point_hole(0)))
            rings.append(Ring(polygon.bbox(), hole, polygon, kind))
        elif min(polygon.bbox().width(), polygon.bbox().height()) > 4 * narrowest(polygon):
            open_shapes.append(polygon)
    return rings, open_shapes


def narrowest(polygon):
    """Width of a tap strip, as twice its area over its perimeter."""
    return max(1, 2 * polygon.area() // max(1, polygon.perimeter()))


def gates(layout, cell):
    """Gate areas, each with its kind: pfet inside the n-well, nfet outside it."""
    area = region(layout, cell, "poly") & region(layout, cell, "diff")
    well = region(layout, cell, "nwell")
    found = []
    for polygon in area.each():
        outside = not (db.Region(polygon) - well).is_empty()
        found.append((polygon, "nfet" if outside else "pfet"))
    return found


def enclosed(ring, drawn_gates):
    return sum(1 for polygon, _ in drawn_gates if ring.hole.inside(polygon.bbox().center()))


def side_counts(layout, cell, ring):
    """Contacts of each cut layer on each side of a ring, corners left out."""
    outer, inner = ring.outer, ring.hole.bbox()
    sides = {
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top":    db.Box(inner.left, inner.top, inner.right, outer.top),
        "left":   db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right":  db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }
    counts = {}
    for cut in CUTS:
        shapes = region(layout, cell, cut)
        for side, strip in sides.items():
            inside = shapes & db.Region(strip) & db.Region(ring.shape)
            counts[(cut, side)] = inside.count()
    return counts


# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

def check(gds, netlist, rings_path, cell_name):
    """Failures of the listed rings of a cell, as a list of messages, and the passing lines."""
    expected = read_rings(rings_path, cell_name)
    layout, cell = read_cell(gds, cell_name)
    ports, bulks = read_bulks(netlist, cell_name)
    found, open_shapes = find_rings(layout, cell)
    drawn_gates = gates(layout, cell)
    nets = Nets(layout, cell)

    failures, passes, matched = [], [], []
    for ring in expected:
        candidates = [index for index, drawn in enumerate(found)
                      if index not in matched and drawn.kind == ring.kind
                      and enclosed(drawn, drawn_gates) == ring.gates]
        if not candidates:
            detail = f", and {len(open_shapes)} open tap shape(s) found" if open_shapes else ""
            failures.append(f"ring {ring.name}: no closed {ring.kind} ring around "
                            f"{ring.gates} gates{detail}, so it is missing or open")
            continue
        matched.append(candidates[0])
        drawn = found[candidates[0]]

        problems = []
        counts = side_counts(layout, cell, drawn)
        bare = sorted({side for (_, side), count in counts.items() if count == 0})
        if bare:
            problems.append(f"no contacts on the {', '.join(bare)} side(s)")
        bottom = (drawn.outer.center().x, (drawn.outer.bottom + drawn.hole.bbox().bottom) // 2)
        labels = nets.labels_at("tap", *bottom)
        if labels != {ring.net}:
            problems.append(f"tied to the net labelled {', '.join(sorted(labels)) or 'nothing'}, "
                            f"not {ring.net}")
        elif len(nets.pieces(ring.net)) > 1:
            problems.append(f"net {ring.net} is drawn in {len(nets.pieces(ring.net))} "
                            f"separate pieces")
        if ring.net not in ports:
            problems.append(f"{ring.net} is not a port of the extracted {cell_name}")

        failures += [f"ring {ring.name}: {problem}" for problem in problems]
        if not problems:
            passes.append(f"ring {ring.name}: closed {ring.kind} ring on {ring.net} around "
                          f"{ring.gates} gates, at least {min(counts.values())} contacts of "
                          f"each cut on each side")

    # every device sits in a ring of its kind, with its bulk on a listed net
    for kind, device in BULK.items():
        listed = {ring.net for ring in expected if ring.kind == kind}
        holes = [drawn.hole for drawn in found if drawn.kind == kind]
        loose = [polygon for polygon, polarity in drawn_gates if polarity == device
                 and not any(hole.inside(polygon.bbox().center()) for hole in holes)]
        if loose:
            centre = loose[0].bbox().center()
            failures.append(f"{len(loose)} {device} gate(s) lie outside every {kind} ring, "
                            f"the first at ({centre.x / 1000:g}, {centre.y / 1000:g}) um")
        stray = bulks[device] - listed
        if stray:
            failures.append(f"{device} bulk on {', '.join(sorted(stray))} in the extracted "
                            f"netlist, not on a {kind} ring's net")
    return failures, passes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kauprim.checks.guard_ring")
    parser.add_argument("--gds", required=True)
    parser.add_argument("--netlist", required=True, help="netlist from signoff extract")
    parser.add_argument("--rings", required=True, help="TOML list of the expected rings")
    parser.add_argument("--cell", required=True)
    options = parser.parse_args(argv)
    return report("guard_ring", "GUARD RING", options.cell,
                  lambda: check(options.gds, options.netlist, options.rings, options.cell))


if __name__ == "__main__":
    sys.exit(main())
