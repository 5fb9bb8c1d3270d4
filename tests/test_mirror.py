# ------------------------------------------------------------------
# test_mirror.py   mirror symmetry of the sampler layout about x = 0
# ------------------------------------------------------------------

import json

import klayout.db as db

from kauprim.layout import sampler
from kauprim.layout.tech import LABELS, LAYERS

from conftest import BUILD

FLIP  = db.Trans(db.Trans.M90)
NAMES = {pair: name for name, pair in LAYERS.items()}
SHOWN = 3

# Port texts and pin boxes of met1 to met3 are left out. A text has no area, and the
# labels of a mirrored pair of trunks sit on one trunk only (CLK at x = -1200, VSS at
# x = -8400, VDD at x = -11400), so these layers are not mirror images by design.
EXCLUDED = sorted(pair for metal in LABELS.values() for pair in metal)

# ------------------------------------------------------------------
# Crossover table
# ------------------------------------------------------------------

# Every difference between the layout and its mirror image that the twists of
# draw_track leave, as (layer, left, bottom, right, top) in nm right of the axis. The
# test adds the mirror image of each box. The rows were found by XOR of the flattened
# present layout with its mirror image, printed in this form by
# `PYTHONPATH=. python3 tests/test_mirror.py`, and each is checked against draw_track by
# test_crossover_table_is_drawn_by_draw_track.
CROSSOVERS = [
    # core_p above, wl and wr
    ("met1",   290,  -2265,   550,  -2235),
    ("met1",   290,  -1945,   550,  -1345),
    ("via1",   345,  -2180,   495,  -2030),
    ("via1",   345,  -1580,   495,  -1430),
    ("met2",   100,  -2255,   260,  -1955),
    ("met2",   100,  -1655,   260,  -1355),

    # core_p above, san and sap
    ("met1",   290,  -5610,   550,  -5580),
    ("met1",   290,  -5290,   550,  -4690),
    ("via1",   345,  -5525,   495,  -5375),
    ("via1",   345,  -4925,   495,  -4775),
    ("met2",   100,  -5600,   260,  -5300),
    ("met2",   100,  -5000,   260,  -4700),

    # core_n above, dl and dr
    ("met1",   290, -11960,   550, -11930),
    ("met1",   290, -11640,   550, -11040),
    ("via1",   345, -11875,   495, -11725),
    ("via1",   345, -11275,   495, -11125),
    ("met2",   100, -11950,   260, -11650),
    ("met2",   100, -11350,   260, -11050),

    # core_n above, san and sap
    ("met1",   290, -14540,   550, -14510),
    ("met1",   290, -14220,   550, -13620),
    ("via1",   345, -14455,   495, -14305),
    ("via1",   345, -13855,   495, -13705),
    ("met2",   100, -14530,   260, -14230),
    ("met2",   100, -13930,   260, -13630),

    # logic_n below, Q and QB
    ("met1",   290, -23640,   550, -23040),
    ("met1",   290, -22750,   550, -22720),
    ("via1",   345, -23555,   495, -23405),
    ("via1",   345, -22955,   495, -22805),
    ("met2",   100, -23630,   260, -23330),
    ("met2",   100, -23030,   260, -22730),

    # logic_p below, Q and QB
    ("met1",   290, -31665,   550, -31065),
    ("met1",   290, -30775,   550, -30745),
    ("via1",   345, -31580,   495, -31430),
    ("via1",   345, -30980,   495, -30830),
    ("met2",   100, -31655,   260, -31355),
    ("met2",   100, -31055,   260, -30755),
]

# ------------------------------------------------------------------
# XOR with the mirror image
# ------------------------------------------------------------------

def layer_name(pair):
    return f"{NAMES.get(pair, 'layer')} ({pair[0]}/{pair[1]})"


def flat_top(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(sampler.TOP)
    top.flatten(True)
    return layout, top


def residue(layout, cell):
    """The XOR of each drawing layer of a flat cell with its mirror image, by layer."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        pair = (info.layer, info.datatype)
        if pair in EXCLUDED:
            continue
        drawn = db.Region(cell.shapes(index))
        difference = (drawn ^ drawn.transformed(FLIP)).merged()
        if not difference.is_empty():
            found[pair] = difference
    return found


def allowed(table=CROSSOVERS):
    found = {}
    for name, *corners in table:
        right = db.Box(*corners)
        region = found.setdefault(LAYERS[name], db.Region())
        region.insert(right)
        region.insert(right.transformed(FLIP))
    return {pair: region.merged() for pair, region in found.items()}


def boxes(region):
    pieces = sorted(region.each(), key=lambda piece: (piece.bbox().left, piece.bbox().bottom))
    return ", ".join(str(piece.bbox()) for piece in pieces[:SHOWN])


def differences(path, table=CROSSOVERS):
    """One line for each layer whose mirror XOR is not exactly the crossover table."""
    layout, top = flat_top(path)
    found, listed = residue(layout, top), allowed(table)
    lines = []
    for pair in sorted(set(found) | set(listed)):
        actual = found.get(pair, db.Region())
        expected = listed.get(pair, db.Region())
        extra, missing = actual - expected, expected - actual
        if not extra.is_empty():
            lines.append(f"{layer_name(pair)}: {extra.count()} piece(s) differ from the mirror "
                         f"image outside the crossover table, first {boxes(extra)}")
        if not missing.is_empty():
            lines.append(f"{layer_name(pair)}: {missing.count()} piece(s) of the crossover "
                         f"table are missing, first {boxes(missing)}")
    return lines


# ------------------------------------------------------------------
# Sampler layout
# ------------------------------------------------------------------

def test_halves_mirror_outside_the_crossovers(sampler_gds):
    problems = differences(sampler_gds)
    assert problems == [], "\n".join(problems)


def test_excluded_layers_only_mark_ports(sampler_gds):
    layout, top = flat_top(sampler_gds)
    for pair in EXCLUDED:
        index = layout.find_layer(*pair)
        if index is None:
            continue
        texts = [shape.text.trans.disp for shape in top.shapes(index).each() if shape.is_text()]
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            assert shape.is_box(), (layer_name(pair), str(shape))
            assert any(shape.box.contains(point) for point in texts), \
                f"{layer_name(pair)}: {shape.box} carries no port text"


def twist_channel(channel):
    """A channel with only the twisted tracks of a recorded one, and those tracks."""
    twisted = {net: track for net, track in channel["tracks"].items()
               if track["left"] != track["right"]}
    if not twisted:
        return None, {}
    direction = -1 if channel["side"] == "below" else 1
    heights = [track[side] for track in twisted.values() for side in ("left", "right")]
    nearest = max(heights) if direction < 0 else min(heights)
    probe = sampler.Channel(channel["row"], "", nearest - direction * sampler.TRACK_CLEAR,
                            direction)
    for net, track in twisted.items():
        indexes = []
        for side in ("left", "right"):
            steps = direction * (track[side] - probe.edge) - sampler.TRACK_CLEAR
            assert steps % sampler.TRACK_PITCH == 0, (channel["row"], net, track)
            indexes.append(steps // sampler.TRACK_PITCH)
        probe.tracks[net] = tuple(indexes)
    return probe, twisted


def test_crossover_table_is_drawn_by_draw_track(sampler_record):
    # Each twist is drawn again alone, so the layout's other shapes cannot hide a
    # table row that draw_track does not explain.
    listed = allowed()
    drawn = {}
    for channel in sampler_record["channels"]:
        probe, twisted = twist_channel(channel)
        if probe is None:
            continue
        layout = db.Layout()
        cell = layout.create_cell("twist")
        for net, track in twisted.items():
            sampler.draw_track(cell, probe, net, tuple(track["span"]))
        alone = residue(layout, cell)
        assert any(not (region & listed.get(pair, db.Region())).is_empty()
                   for pair, region in alone.items()), \
            f"the twist of {sorted(twisted)} in {channel['row']} {channel['side']} is not listed"
        for pair, region in alone.items():
            drawn.setdefault(pair, db.Region()).insert(region)

    assert drawn, "the record holds no twisted tracks"
    for pair, region in listed.items():
        unexplained = region - drawn.get(pair, db.Region())
        assert unexplained.is_empty(), \
            f"{layer_name(pair)}: {boxes(unexplained)} is not a shape of any twist"


# ------------------------------------------------------------------
# Planted faults on a copy
# ------------------------------------------------------------------

def planted(sampler_gds, tmp_path, change):
    layout, top = flat_top(sampler_gds)
    change(layout, top)
    path = tmp_path / "phase_sampler.gds"
    layout.write(str(path))
    return path


def test_extra_shape_on_one_side_fails(sampler_gds, tmp_path):
    stray = db.Box(-3250, -1000, -3050, -800)

    def add_stray(layout, top):
        shapes = top.shapes(layout.layer(*LAYERS["met1"]))
        near = db.Region(shapes) & db.Region([stray, stray.transformed(FLIP)])
        assert near.is_empty(), "move the stray box to where met1 is empty on both sides"
        shapes.insert(stray)

    problems = differences(planted(sampler_gds, tmp_path, add_stray))
    assert problems == [f"met1 (68/20): 2 piece(s) differ from the mirror image outside "
                        f"the crossover table, first {stray}, {stray.transformed(FLIP)}"]


def test_missing_crossover_shape_fails(sampler_gds, tmp_path):
    removed = []

    def remove_via(layout, top):
        shapes = top.shapes(layout.layer(*LAYERS["via1"]))
        for name, *corners in CROSSOVERS:
            if name != "via1":
                continue
            candidates = (db.Box(*corners), db.Box(*corners).transformed(FLIP))
            found = [shape for shape in shapes.each() if shape.bbox() in candidates]
            if found:
                removed.append(found[0].bbox())
                shapes.erase(found[0])
                return

    problems = differences(planted(sampler_gds, tmp_path, remove_via))
    assert removed
    assert len(problems) == 1, problems
    assert problems[0].startswith("via1 (68/44): 2 piece(s) of the crossover table are missing")
    assert str(removed[0]) in problems[0]


def test_unlisted_crossover_fails(sampler_gds):
    name, *corners = CROSSOVERS[0]
    right = db.Box(*corners)
    problems = differences(sampler_gds, table=CROSSOVERS[1:])
    assert problems == [f"{layer_name(LAYERS[name])}: 2 piece(s) differ from the mirror image "
                        f"outside the crossover table, first {right.transformed(FLIP)}, {right}"]


# ------------------------------------------------------------------
# Table of the present layout
# ------------------------------------------------------------------

def print_table(path, record):
    layout, top = flat_top(path)
    outline = top.bbox()
    right = db.Region(db.Box(0, outline.bottom, outline.right, outline.top))
    rows = []
    for pair, region in residue(layout, top).items():
        for piece in (region & right).decompose_trapezoids_to_region().each():
            rows.append((NAMES.get(pair, f"{pair[0]}/{pair[1]}"), piece.bbox()))

    groups = {}
    for channel in record["channels"]:
        probe, twisted = twist_channel(channel)
        if probe is None:
            continue
        heights = [track[side] for track in twisted.values() for side in ("left", "right")]
        label = f"{channel['row']} {channel['side']}, {' and '.join(sorted(twisted))}"
        near = [row for row in rows
                if min(heights) - 500 <= row[1].center().y <= max(heights) + 500]
        groups[label] = near
        rows = [row for row in rows if row not in near]
    if rows:
        groups["not at a twist"] = rows

    order = {name: rank for rank, name in enumerate(("met1", "via1", "met2"))}
    for label, members in groups.items():
        print(f"    # {label}")
        for name, shape in sorted(members, key=lambda row: (order.get(row[0], 3), row[1].bottom)):
            print(f'    ("{name}", {shape.left:5}, {shape.bottom:6}, {shape.right:5}, '
                  f'{shape.top:6}),')
        print()


if __name__ == "__main__":
    gds = BUILD / "gds" / "phase_sampler.gds"
    print_table(gds, json.loads(gds.with_suffix(".json").read_text()))
