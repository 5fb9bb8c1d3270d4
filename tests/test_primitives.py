# ------------------------------------------------------------------
# test_primitives.py   primitives judged from their drawn shapes
# ------------------------------------------------------------------

from collections import defaultdict

import klayout.db as db
import pytest

from kauprim.checks import guard_ring
from kauprim.checks.layout_nets import Nets, read_cell, region
from kauprim.layout import primitives
from kauprim.layout.tech import GRID, LayoutError

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"

# name of the demo, the nets of A's and B's gates, and the rail of its dummies
PAIRS = {
    "demo_interdigitated_pair":       ("inp", "inn", "VSS"),
    "demo_interdigitated_pair_p":     ("inp", "inn", "VDD"),
    "demo_common_centroid_pair":      ("inp", "inn", "VSS"),
    "demo_common_centroid_pair_wide": ("inp", "inn", "VSS"),
    "demo_common_centroid_quad":      ("inp", "inn", "VDD"),
    "demo_cross_coupled_quad":        ("sap", "san", "VDD"),
    "demo_cross_coupled_quad_n":      ("sap", "san", "VSS"),
}

# name of the mirror demo, its rail, and the gate counts on the reference and output drains
MIRRORS = {
    "demo_mirror":   ("VSS", {"ref": 2, "out": 6}),
    "demo_mirror_p": ("VDD", {"ref": 4, "out": 8}),
}
DEMOS = primitives.demo_cells()


def drawn(tmp_path, name, build=None):
    """Build a cell, write it to GDS and read back its layout, cell and nets."""
    layout = db.Layout()
    layout.dbu = 0.001
    (build or DEMOS[name])(layout, name)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    layout, cell = read_cell(path, name)
    return layout, cell, Nets(layout, cell)


def fingers(layout, cell, nets):
    """Each gate area with its centre, area, gate net and drain net.

    The drain is the side of the gate whose diffusion net differs from the
    source, which is the net on both sides of the end dummies.
    """
    found = []
    for polygon in (region(layout, cell, "poly") & region(layout, cell, "diff")).each():
        box = polygon.bbox()
        y = box.center().y
        sides = [nets.labels_at("sd", box.left - 20, y), nets.labels_at("sd", box.right + 20, y)]
        found.append({"x": box.center().x, "y": y, "area": polygon.area(),
                      "size": (box.width(), box.height()),
                      "gate": nets.labels_at("poly", box.center().x, y), "sides": sides})
    return found


def single(names):
    assert len(names) == 1, names
    return next(iter(names))


def centroid(found):
    area = sum(finger["area"] for finger in found)
    return (sum(finger["x"] * finger["area"] for finger in found) / area,
            sum(finger["y"] * finger["area"] for finger in found) / area)


# ------------------------------------------------------------------
# Matched pairs and the quad
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", PAIRS)
def test_pair_centroids_coincide(tmp_path, name):
    layout, cell, nets = drawn(tmp_path, name)
    gate_a, gate_b, _ = PAIRS[name]
    found = fingers(layout, cell, nets)
    a = [finger for finger in found if finger["gate"] == {gate_a}]
    b = [finger for finger in found if finger["gate"] == {gate_b}]
    assert a and len(a) == len(b)
    (ax, ay), (bx, by) = centroid(a), centroid(b)
    assert abs(ax - bx) <= GRID and abs(ay - by) <= GRID, (ax, ay, bx, by)


@pytest.mark.parametrize("name", [*PAIRS, *MIRRORS])
def test_dummies_end_every_row(tmp_path, name):
    layout, cell, nets = drawn(tmp_path, name)
    rail = PAIRS[name][2] if name in PAIRS else MIRRORS[name][0]
    rows = defaultdict(list)
    for finger in fingers(layout, cell, nets):
        rows[finger["y"]].append(finger)

    diffusions = region(layout, cell, "diff")
    for y, row in rows.items():
        row.sort(key=lambda finger: finger["x"])
        steps = {right["x"] - left["x"] for left, right in zip(row, row[1:])}
        assert len(steps) == 1, f"row at y = {y}: gate pitch varies {sorted(steps)}"
        assert len({finger["size"] for finger in row}) == 1, f"row at y = {y}: gate sizes vary"
        for end in (row[0], row[-1]):
            assert end["gate"] == {rail}, f"row at y = {y}: end gate on {end['gate']}"
            assert end["sides"][0] == end["sides"][1], "an end dummy is not shorted"
        for finger in row[1:-1]:
            assert finger["gate"] != {rail}
        shared = [polygon for polygon in diffusions.each()
                  if polygon.bbox().contains(db.Point(row[0]["x"], y))
                  and polygon.bbox().contains(db.Point(row[-1]["x"], y))]
        assert len(shared) == 1, f"row at y = {y} is not one diffusion"


@pytest.mark.parametrize("name", [*PAIRS])
def test_pairs_have_equal_finger_counts(tmp_path, name):
    layout, cell, nets = drawn(tmp_path, name)
    gate_a, gate_b, _ = PAIRS[name]
    found = fingers(layout, cell, nets)
    counts = [sum(1 for finger in found if finger["gate"] == {gate}) for gate in (gate_a, gate_b)]
    assert counts[0] == counts[1] > 0


@pytest.mark.parametrize("name, source", [("demo_cross_coupled_quad", "vlat"),
                                          ("demo_cross_coupled_quad_n", "VSS")])
def test_cross_coupled_gates_sit_on_the_other_drain(tmp_path, name, source):
    layout, cell, nets = drawn(tmp_path, name)
    rail = PAIRS[name][2]
    drains = defaultdict(set)
    for finger in fingers(layout, cell, nets):
        gate = single(finger["gate"])
        if gate == rail:
            continue
        drains[gate] |= {single(side) for side in finger["sides"]} - {source}
    assert drains == {"sap": {"san"}, "san": {"sap"}}


@pytest.mark.parametrize("name", MIRRORS)
def test_mirror_ratio_of_unit_counts(tmp_path, name):
    layout, cell, nets = drawn(tmp_path, name)
    rail, expected = MIRRORS[name]
    by_drain = defaultdict(int)
    for finger in fingers(layout, cell, nets):
        if finger["gate"] == {"ref"}:
            by_drain[single(set.union(*finger["sides"]) - {rail})] += 1
    assert by_drain == expected


@pytest.mark.parametrize("count, expected", [(1, ["AB", "BA"]), (2, ["ABBA", "BAAB"]),
                                              (3, ["ABABAB", "BABABA"])])
def test_quad_patterns_balance_both_rows(count, expected):
    assert primitives.quad_patterns(count * 2) == expected


# ------------------------------------------------------------------
# Taps and rings
# ------------------------------------------------------------------

def test_tap_row_contacts_at_the_kit_pitch(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    primitives.tap_row(layout, "taps", "ptap", 5, "VSS")
    path = tmp_path / "taps.gds"
    layout.write(str(path))
    layout, cell = read_cell(path, "taps")

    taps = region(layout, cell, "tap")
    assert taps.count() == 1
    for cut, step in (("licon", 340), ("mcon", 360)):
        xs = sorted(polygon.bbox().center().x for polygon in
                    (region(layout, cell, cut) & taps).each())
        assert len(xs) >= 10, cut
        assert {right - left for left, right in zip(xs, xs[1:])} == {step}, cut
        outline = taps.bbox()
        assert xs[0] - outline.left < step + 205 and outline.right - xs[-1] < step + 205


@pytest.mark.parametrize("name, kind, net", [("demo_ptap_ring", "ptap", "VSS"),
                                             ("demo_nwell_ring", "ntap", "VDD")])
def test_ring_is_closed_contacted_and_labelled(tmp_path, name, kind, net):
    layout, cell, nets = drawn(tmp_path, name)
    rings, open_shapes = guard_ring.find_rings(layout, cell)
    assert len(rings) == 1 and open_shapes == []
    ring = rings[0]
    assert ring.kind == kind and ring.shape.holes() == 1
    counts = guard_ring.side_counts(layout, cell, ring)
    assert min(counts.values()) > 0, counts
    bottom = (ring.outer.center().x, (ring.outer.bottom + ring.hole.bbox().bottom) // 2)
    assert nets.labels_at("tap", *bottom) == {net}
    if kind == "ntap":
        well = region(layout, cell, "nwell")
        assert (db.Region(ring.outer) - well).is_empty()


# ------------------------------------------------------------------
# Arguments
# ------------------------------------------------------------------

def pair(**changes):
    arguments = dict(kind=NFET, w=1, l=0.15, fingers=4, drains=("a", "b"), gates=("c", "d"),
                     source="s")
    arguments.update(changes)
    return lambda layout: primitives.common_centroid_pair(layout, "bad", **arguments)


@pytest.mark.parametrize("build, message", [
    (pair(fingers=0), "fingers must be a positive"),
    (pair(fingers=6), "fingers = 6"),
    (lambda layout: primitives.mirror(layout, "bad", NFET, 1, 0.5, 3, 2, "r", "o", "s"),
     "fingers = 3"),
    (lambda layout: primitives.interdigitated_pair(layout, "bad", NFET, 1, 0.15, 2, ("a", "b"),
                                                   ("c", "d"), "s"), "fingers = 2"),
    (pair(l=0.145), "l = 0.145 um is below the kit minimum"),
    (pair(kind=PFET, l=0.3), "l = 0.3 um is below the pMOS minimum"),
    (pair(w=1.002), "w = 1.002 um is off the 5 nm grid"),
    (pair(l=0.1525), "l = 0.1525 um is off the 5 nm grid"),
    (pair(w=0.4), "w = 0.4 um is below the kit minimum"),
    (pair(kit="nokit"), "unknown kit 'nokit'"),
    (pair(kind="nfet_nokit"), "kind must be one of"),
    (pair(rows=3), "rows must be 1 or 2"),
    (pair(source="two words"), "source must be a net name"),
    (lambda layout: primitives.mirror(layout, "bad", NFET, 1, 0.5, 2, 0, "r", "o", "s"),
     "ratio must be a positive"),
    (lambda layout: primitives.cross_coupled_quad(layout, "bad", PFET, 1, 0.5, 4, ("n", "n"),
                                                  "s"), "nodes must name two different"),
    (lambda layout: primitives.tap_row(layout, "bad", "ptap", 0.5, "VSS"), "length = 0.5"),
    (lambda layout: primitives.tap_row(layout, "bad", "xtap", 5, "VSS"), "kind must be one of"),
    (lambda layout: primitives.ptap_ring(layout, "bad", db.Box(0, 0, 4000, 4000), kit="nokit"),
     "unknown kit 'nokit'"),
], ids=["zero_fingers", "six_fingers_quad", "odd_mirror", "two_fingers_interdigitated",
        "short_l", "short_pmos_l", "off_grid_w", "off_grid_l", "narrow_w", "nokit", "kind",
        "rows", "net_name", "ratio", "nodes", "tap_length", "tap_kind", "ring_nokit"])
def test_bad_arguments_name_the_argument(build, message):
    layout = db.Layout()
    with pytest.raises(LayoutError, match=message):
        build(layout)


# ------------------------------------------------------------------
# Contacts at the foot of each column
# ------------------------------------------------------------------

@pytest.mark.parametrize("contacts, expected", [(None, 6), (1, 1), (2, 2), (9, 6)])
def test_row_keeps_the_contacts_asked_for(contacts, expected):
    layout = db.Layout()
    cell = layout.create_cell("probe")
    dimensions = primitives.size("nfet_01v8_lvt", 2, 0.5, "sky130A")
    drawn = primitives.draw_row(cell, dimensions, ["a", "b"], [("M", "g")], 0, contacts)
    cuts = db.Region(cell.shapes(layout.layer(66, 44)))
    below_heads = cuts & db.Region(db.Box(-5000, 0, 5000, 2000))
    assert below_heads.count() == 2 * expected

    # the cuts that are kept sit at the foot, and the li and met1 pins follow them
    lowest = min(cut.bbox().bottom for cut in below_heads.each())
    highest = max(cut.bbox().top for cut in below_heads.each())
    assert lowest < 300
    assert drawn.metal_bottom < lowest and highest < drawn.column_pins[0][3]


@pytest.mark.parametrize("contacts", [0, -1, 1.5, True])
def test_row_refuses_a_contact_count_that_is_not_whole(contacts):
    layout = db.Layout()
    dimensions = primitives.size("nfet_01v8_lvt", 2, 0.5, "sky130A")
    with pytest.raises(LayoutError, match="contacts must be a positive whole number"):
        primitives.draw_row(layout.create_cell("probe"), dimensions, ["a", "b"], [("M", "g")],
                            0, contacts)
