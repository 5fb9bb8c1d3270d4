# ------------------------------------------------------------------
# test_layout.py   generators, device cells and the sampler floorplan
# ------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest

from kauprim.layout import sampler
from kauprim.layout.devices import DeviceSize, Terminals, read_cell
from kauprim.layout.rings import tap_ring
from kauprim.layout.tech import LAYERS, LayoutError, box, check_kit, label

from conftest import ROOT


def region(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


# ------------------------------------------------------------------
# Generator limits
# ------------------------------------------------------------------

def test_nmos_width_limit():
    DeviceSize("nfet_01v8_lvt", 0.42, 0.15)
    with pytest.raises(LayoutError, match="below the kit minimum"):
        DeviceSize("nfet_01v8_lvt", 0.415, 0.15)


def test_nmos_length_limit():
    DeviceSize("nfet_01v8_lvt", 1.0, 0.15)
    with pytest.raises(LayoutError, match="below the minimum"):
        DeviceSize("nfet_01v8_lvt", 1.0, 0.145)


def test_pmos_length_limit():
    DeviceSize("pfet_01v8_lvt", 1.0, 0.35)
    with pytest.raises(LayoutError, match="below the minimum of 0.35"):
        DeviceSize("pfet_01v8_lvt", 1.0, 0.345)


def test_pmos_width_limit():
    DeviceSize("pfet_01v8_lvt", 0.42, 0.35)
    with pytest.raises(LayoutError, match="below the kit minimum"):
        DeviceSize("pfet_01v8_lvt", 0.415, 0.35)


def test_size_off_grid():
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        DeviceSize("nfet_01v8_lvt", 1.002, 0.15)


@pytest.mark.parametrize("width", [0.4196, 0.4204, 1.0049, 1.0051, 0.4195])
def test_size_off_grid_before_rounding(width):
    with pytest.raises(LayoutError, match=f"W = {width} um is off the 5 nm grid"):
        DeviceSize("nfet_01v8_lvt", width, 0.15)


@pytest.mark.parametrize("value", [float("nan"), float("inf"), "wide", None])
def test_size_not_a_number(value):
    with pytest.raises(LayoutError, match="nfet_01v8_lvt W"):
        DeviceSize("nfet_01v8_lvt", value, 0.15)


def test_cell_names_keep_every_nanometre():
    names = {DeviceSize("pfet_01v8_lvt", 1.0, length).name for length in (0.35, 0.355, 0.36)}
    names |= {DeviceSize("nfet_01v8_lvt", width, 0.15).name for width in (1.0, 1.005)}
    assert names == {"pfet_01v8_lvt_w1000_l350_nf1", "pfet_01v8_lvt_w1000_l355_nf1",
                     "pfet_01v8_lvt_w1000_l360_nf1", "nfet_01v8_lvt_w1000_l150_nf1",
                     "nfet_01v8_lvt_w1005_l150_nf1"}


def test_equal_sizes_are_one_cell():
    sizes = {DeviceSize("pfet_01v8_lvt", 1.0, 0.35),
             DeviceSize("pfet_01v8_lvt", 0.7 + 0.2 + 0.1, 0.35),
             DeviceSize("pfet_01v8_lvt", 1, 0.35 * 3 / 3)}
    assert len(sizes) == 1
    assert sizes.pop().listing() == "pfet_01v8_lvt_w1000_l350_nf1 pfet_01v8_lvt 1 0.35 1"


@pytest.mark.parametrize("fingers", [0, -1])
def test_no_fingers(fingers):
    with pytest.raises(LayoutError, match=f"at least one finger, not {fingers}"):
        DeviceSize("nfet_01v8_lvt", 1.0, 0.15, nf=fingers)


def test_several_fingers_not_supported_yet():
    DeviceSize("nfet_01v8_lvt", 1.0, 0.15, nf=1)
    with pytest.raises(LayoutError, match="nf = 2: multi-finger device cells are not supported"):
        DeviceSize("nfet_01v8_lvt", 1.0, 0.15, nf=2)


def test_coordinate_off_grid():
    layout = db.Layout()
    cell = layout.create_cell("probe")
    box(cell, "met1", 0, 0, 1000, 1005)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        box(cell, "met1", 0, 0, 1000, 1002)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        label(cell, "met2", "A", 3, 0)


@pytest.mark.parametrize("corners", [(0, 0, 0, 100), (0, 0, 100, 0), (100, 0, 0, 100),
                                     (0, 100, 100, 0)])
def test_empty_box(corners):
    layout = db.Layout()
    cell = layout.create_cell("probe")
    box(cell, "met1", 0, 0, 5, 5)
    with pytest.raises(LayoutError, match="empty met1 box"):
        box(cell, "met1", *corners)


def test_unknown_kit():
    check_kit("sky130A")
    with pytest.raises(LayoutError, match="unknown kit 'nokit'"):
        check_kit("nokit")
    with pytest.raises(LayoutError, match="unknown kit"):
        DeviceSize("nfet_01v8_lvt", 1.0, 0.15, kit="nokit")


def test_unknown_kit_on_the_command_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "kauprim.layout.sampler", "--kit", "nokit",
                             "--device-list", str(tmp_path / "list.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "unknown kit 'nokit'" in result.stderr
    assert not (tmp_path / "list.txt").exists()


def test_unknown_device_kind():
    with pytest.raises(LayoutError, match="unknown device kind"):
        DeviceSize("nfet_01v8", 1.0, 0.15)


def test_ring_too_small():
    layout = db.Layout()
    cell = layout.create_cell("probe")
    with pytest.raises(LayoutError, match="too small"):
        tap_ring(cell, "ptap", 0, 0, 1000, 1000)
    with pytest.raises(LayoutError, match="unknown ring kind"):
        tap_ring(cell, "dtap", 0, 0, 10000, 10000)


def test_missing_device_cell(tmp_path):
    with pytest.raises(LayoutError, match="is missing"):
        read_cell(db.Layout(), tmp_path, DeviceSize("nfet_01v8_lvt", 1.0, 0.15))


def test_garbled_device_cell(tmp_path):
    size = DeviceSize("nfet_01v8_lvt", 1.0, 0.15)
    path = tmp_path / f"{size.name}.gds"
    path.write_bytes(b"not a stream file")
    with pytest.raises(LayoutError, match=f"{path} cannot be read as GDS"):
        read_cell(db.Layout(), tmp_path, size)


SIZE = DeviceSize("nfet_01v8_lvt", 1.0, 0.15)

# a stand-in device cell: diffusion, two met1 strips over it and a gate pad above
DIFF        = (0, 0, 1000, 1000)
STRIPS      = [(0, 100, 200, 900), (800, 100, 1000, 900)]
GATE_PAD    = (400, 1100, 600, 1300)


def write_cell(folder, name=SIZE.name, metals=(*STRIPS, GATE_PAD), diffs=(DIFF,), extra_top=None):
    layout = db.Layout()
    if extra_top == "first":
        box(layout.create_cell("stray"), "met1", *GATE_PAD)
    cell = layout.create_cell(name)
    for shape in diffs:
        box(cell, "diff", *shape)
    for shape in metals:
        box(cell, "met1", *shape)
    if extra_top == "last":
        box(layout.create_cell("stray"), "met1", *GATE_PAD)
    path = folder / f"{SIZE.name}.gds"
    layout.write(str(path))
    return path


def test_stand_in_cell_is_read(tmp_path):
    write_cell(tmp_path)
    _, terminals = read_cell(db.Layout(), tmp_path, SIZE)
    assert (terminals.source.left, terminals.drain.left, terminals.gate.bottom) == (0, 800, 1100)


def test_device_cell_wrong_top_cell(tmp_path):
    path = write_cell(tmp_path, name="other")
    with pytest.raises(LayoutError, match=f"{path} must hold the one top cell {SIZE.name}"):
        read_cell(db.Layout(), tmp_path, SIZE)


@pytest.mark.parametrize("stray", ["first", "last"])
def test_device_cell_two_top_cells(tmp_path, stray):
    path = write_cell(tmp_path, extra_top=stray)
    with pytest.raises(LayoutError, match=f"{path} must hold the one top cell"):
        read_cell(db.Layout(), tmp_path, SIZE)


@pytest.mark.parametrize("metals, diffs", [
    ((*STRIPS,), (DIFF,)),
    ((*STRIPS, GATE_PAD, (400, 1500, 600, 1700)), (DIFF,)),
    ((*STRIPS, GATE_PAD), ()),
    ((*STRIPS, GATE_PAD), (DIFF, (0, 2000, 1000, 3000))),
], ids=["two_metals", "four_metals", "no_diffusion", "two_diffusions"])
def test_device_cell_terminal_count(tmp_path, metals, diffs):
    path = write_cell(tmp_path, metals=metals, diffs=diffs)
    with pytest.raises(LayoutError, match=f"{path}: expected one diffusion and three met1"):
        read_cell(db.Layout(), tmp_path, SIZE)


@pytest.mark.parametrize("gate", [(400, 995, 600, 1300), (400, -400, 600, -200)],
                         ids=["overlaps_diffusion", "below"])
def test_device_cell_gate_position(tmp_path, gate):
    path = write_cell(tmp_path, metals=(*STRIPS, gate))
    with pytest.raises(LayoutError, match=f"{path}: gate contact is not above the diffusion"):
        read_cell(db.Layout(), tmp_path, SIZE)


# ------------------------------------------------------------------
# Device cells
# ------------------------------------------------------------------

@pytest.mark.parametrize("size", sampler.device_sizes(), ids=lambda size: size.name)
def test_device_cell_layers_and_size(device_folder, size):
    layout = db.Layout()
    cell, terminals = read_cell(layout, device_folder, size)
    implant, other = ("psdm", "nsdm") if size.is_pmos else ("nsdm", "psdm")
    for name in ("diff", "poly", "licon", "li", "mcon", "met1", "lvtn", implant):
        assert not region(cell, name).is_empty(), name
    assert region(cell, other).is_empty()
    assert region(cell, "nwell").is_empty() != size.is_pmos

    gate = region(cell, "poly") & region(cell, "diff")
    assert gate.count() == size.nf
    channel = gate.bbox()
    assert channel.width() == round(size.l * 1000)
    assert channel.height() == round(size.w * 1000)
    assert terminals.diff.height() == round(size.w * 1000)


# ------------------------------------------------------------------
# Finger rows
# ------------------------------------------------------------------

@pytest.mark.parametrize("part", sampler.finger_rows(), ids=lambda part: part.name)
def test_finger_cell_pads(part):
    layout = db.Layout()
    cell, pads = sampler.finger_cell(layout, part)
    gates = region(cell, "poly") & region(cell, "diff")
    assert gates.count() == part.gates
    assert {gate.bbox().width() for gate in gates.each()} == {round(part.l * 1000)}
    assert {gate.bbox().height() for gate in gates.each()} == {round(part.w * 1000)}
    assert (len(pads.gates), len(pads.columns)) == (part.gates, part.gates + 1)

    # one contact on each column and on each gate head
    assert region(cell, "licon").count() == 2 * part.gates + 1

    # every pad lies on its own contacts and no two pads touch
    metal, contacts = region(cell, "met1").merged(), region(cell, "mcon")
    assert metal.count() == 2 * part.gates + 1
    for pad in pads.gates + pads.columns:
        assert not contacts.interacting(db.Region(pad)).is_empty()


def test_run_must_fit_its_fingers():
    with pytest.raises(LayoutError, match="3 gates and 3 columns do not fit"):
        sampler.run("left", "right", "nfet_01v8_lvt", 1, 0.5, ["VSS", "san", "VSS"],
                    [("MNL", "MNR", "sap")] * 3)


@pytest.mark.parametrize("kind, w, l, message", [
    ("pfet_01v8_lvt", 1, 0.3, "below the pMOS minimum"),
    ("nfet_01v8_lvt", 0.4, 0.5, "below the kit minimum"),
    ("nokit_fet", 1, 0.5, "kind must be one of"),
])
def test_fingers_refuse_sizes_the_kit_refuses(kind, w, l, message):
    with pytest.raises(LayoutError, match=message):
        sampler.Fingers(kind, w, l, 2)


def test_neighbouring_gates_share_one_pad():
    layout = db.Layout()
    gates = [("MPA", "MPB", "san_buf"), ("MPA", "MPB", "san_buf"), ("MPC", "MPD", "QB")]
    entry = sampler.run("left", "right", "pfet_01v8_lvt", 2, 0.5, ["VDD", "pa", "VDD", "Q"], gates)
    placement = sampler.expand(entry, 0, False)
    _, pads = sampler.finger_cell(layout, entry.fingers)
    found = sampler.placement_pads(placement, pads)
    assert [(kind, net, bar) for kind, net, _, bar in found] == [
        ("gate", "san_buf", True), ("gate", "QB", False),
        ("column", "VDD", False), ("column", "VDD", False), ("column", "Q", False)]
    assert found[0][2] == pads.gates[0] + pads.gates[1]

    # the right half takes the mirrored nets, and pb stays internal too
    right = sampler.placement_pads(sampler.expand(entry, 1, False), pads)
    assert [net for _, net, _, _ in right] == ["sap_buf", "Q", "VDD", "VDD", "QB"]


# ------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------

def top_cell(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.cell(sampler.TOP)


def test_every_port_labelled_on_metal(sampler_gds):
    layout, top = top_cell(sampler_gds)
    found = {}
    for metal in ("met1", "met2", "met3"):
        index = layout.find_layer(*LAYERS[metal])
        drawn = db.Region(top.begin_shapes_rec(index))
        for number in (5, 16):
            text_layer = layout.find_layer(LAYERS[metal][0], number)
            if text_layer is None:
                continue
            for shape in top.shapes(text_layer).each():
                if shape.is_text():
                    point = shape.text.trans.disp
                    spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                    assert drawn.interacting(spot).count(), shape.text.string
                    found.setdefault(shape.text.string, set()).add(metal)
    assert set(found) == {"CLK", "INP", "INN", "Q", "QB", "VDD", "VSS"}


def test_device_placements_mirror_symmetric(sampler_gds):
    layout, top = top_cell(sampler_gds)
    placed = set()
    for instance in top.each_inst():
        trans = instance.trans
        placed.add((instance.cell.name, trans.disp.x, trans.disp.y, trans.is_mirror()))
    assert len(placed) == sum(1 for _ in top.each_inst())
    for name, x, y, mirrored in placed:
        if x == 0:
            pytest.fail(f"{name} sits on the axis")
        assert (name, -x, y, not mirrored) in placed, (name, x, y)


def test_record_pairs_left_and_right(sampler_record):
    devices = {device["name"]: device for device in sampler_record["devices"]}
    for _, _, half in sampler.ROWS:
        for entry in half:
            left_name, right_name = entry.name if isinstance(entry, sampler.Run) else entry[:2]
            left, right = devices[left_name], devices[right_name]
            assert (left["x"], left["y"], left["cell"]) == (-right["x"], right["y"], right["cell"])
            assert len(left["pins"]) == len(right["pins"])
            for (kind, net), (partner_kind, partner) in zip(left["pins"], right["pins"]):
                assert (kind, sampler.MIRROR.get(net, net)) == (partner_kind, partner)


def inside(outer, inner):
    return outer.contains(inner.p1) and outer.contains(inner.p2)


def test_rings_enclose_their_devices(sampler_gds):
    layout, top = top_cell(sampler_gds)
    taps = region(top, "tap")
    nwell = region(top, "nwell").merged()
    nmos = region(top, "diff") - nwell
    pmos = region(top, "diff") & nwell
    assert nmos.count() and pmos.count()

    rings = taps.merged()
    holes = db.Region()
    for ring in rings.each():
        assert ring.holes() == 1, "every tap ring is closed"
        holes.insert(db.Polygon(list(ring.each_point_hole(0))))
    for devices, implant in ((nmos, "psdm"), (pmos, "nsdm")):
        for diff in devices.each():
            ring = [hole for hole in holes.each() if inside(hole.bbox(), diff.bbox())]
            assert len(ring) == 1
            kind = rings.interacting(db.Region(ring[0].bbox()).sized(400)) & region(top, implant)
            assert not kind.is_empty(), f"{implant} ring missing around a device at {diff.bbox()}"


def test_drawn_pmos_lengths(sampler_gds):
    layout, top = top_cell(sampler_gds)
    gates = region(top, "poly") & region(top, "diff")
    nwell = region(top, "nwell")
    pmos, nmos = gates & nwell, gates - nwell
    assert (pmos.count(), nmos.count()) == (28, 24)

    # poly runs vertically in every device cell, so the gate length is the x extent
    lengths = sorted({gate.bbox().width() for gate in pmos.each()})
    assert lengths[0] >= 350, lengths
    assert {gate.bbox().width() for gate in nmos.each()} == {500}


def test_reserved_places_hold_no_devices(sampler_gds, sampler_record):
    layout, top = top_cell(sampler_gds)
    places = sampler_record["reserved"]
    assert set(places) == set(sampler.RESERVED)
    for name, boxes in places.items():
        assert len(boxes) == 2 and boxes[0] == [-boxes[1][2], boxes[1][1], -boxes[1][0],
                                                 boxes[1][3]], name
        for corners in boxes:
            place = db.Region(db.Box(*corners))
            assert db.Box(*corners).area() >= (4000 * 7000), name
            for layer in ("nwell", "diff", "tap", "poly", "licon", "li", "mcon", "met1"):
                assert (region(top, layer) & place).is_empty(), (name, layer)


def test_mirror_nets_take_mirrored_tracks(sampler_record):
    for channel in sampler_record["channels"]:
        tracks = channel["tracks"]
        for net, track in tracks.items():
            mirror = sampler.MIRROR.get(net, net)
            assert mirror in tracks, (channel["row"], channel["side"], net)
            partner = tracks[mirror]
            assert (track["left"], track["right"]) == (partner["right"], partner["left"])


# dl and dr cross only in core_n, and wl and wr only in core_p, so they cannot take turns
TWISTED_ONCE = {"dl", "dr", "wl", "wr"}


def test_twisted_pairs_take_turns_at_the_crossover(sampler_record):
    steps = {}
    for channel in sampler_record["channels"]:
        away = 1 if channel["side"] == "above" else -1
        for net, track in channel["tracks"].items():
            if track["left"] != track["right"]:
                steps.setdefault(net, 0)
                steps[net] += (track["right"] - track["left"]) * away > 0
    assert {"san", "sap", "Q", "QB"} <= set(steps)
    assert set(steps) >= TWISTED_ONCE
    for net, count in steps.items():
        if net not in TWISTED_ONCE:
            assert count == steps[sampler.MIRROR[net]], net


def test_twist_needs_room_at_the_axis():
    def channel(nearest):
        probe = sampler.Channel("probe", "VSS", 0, 1)
        probe.add("san", -3000, 0)
        probe.add("san", nearest, 0)
        probe.add("sap", 3000, 0)
        probe.add("sap", -nearest, 0)
        return probe

    sampler.assign_tracks(channel(1200), (-8000, 8000), {})
    with pytest.raises(LayoutError, match="a pin 1195 nm from the axis blocks the twist"):
        sampler.assign_tracks(channel(1195), (-8000, 8000), {})


@pytest.mark.parametrize("san, sap", [(1195, 1300), (1300, 1195)])
def test_twist_clearance_takes_the_nearest_pin(san, sap):
    probe = sampler.Channel("probe", "VSS", 0, 1)
    probe.add("san", -3000, 0)
    probe.add("san", san, 0)
    probe.add("sap", 3000, 0)
    probe.add("sap", -sap, 0)
    with pytest.raises(LayoutError, match="a pin 1195 nm from the axis"):
        sampler.assign_tracks(probe, (-8000, 8000), {})


@pytest.mark.parametrize("order", [1, -1], ids=["left_first", "right_first"])
def test_track_span_covers_every_pin(order):
    probe = sampler.Channel("probe", "VSS", 0, 1)
    for x in [-2500, 700, 1900][::order]:
        probe.add("pa", x, 0)
    probe.add("VSS", 100, 0)
    spans = sampler.intervals(probe, (-9000, 9000))
    assert spans["pa"] == (-2500 - 200, 1900 + 200)

    # the trunks of VSS and the ring sides widen its span
    assert spans["VSS"] == (-9000 - 200, 9000 + 200)


def test_channel_depth_follows_the_outermost_track():
    probe = sampler.Channel("probe", "VSS", 0, -1)
    assert probe.depth == 450 + 700
    probe.tracks = {"san": (2, 3), "sap": (3, 2), "CLK": (0, 0)}
    assert probe.depth == 450 + 3 * 600 + 700
    probe.tracks = {"CLK": (4, 4), "san": (1, 0), "sap": (0, 1)}
    assert probe.depth == 450 + 4 * 600 + 700


# ------------------------------------------------------------------
# Errors of the floorplan and its command line
# ------------------------------------------------------------------

@pytest.mark.parametrize("widths", [(1005, 1000), (1000, 1005)])
def test_unequal_halves_keep_the_axis_gap_centred(widths):
    layout = db.Layout()
    cells = {}
    placements = []
    for name, width in zip(("left", "right"), widths):
        size = DeviceSize("nfet_01v8_lvt", width / 1000, 0.15)
        outline = db.Box(0, 0, width, 2000)
        cells[size] = (layout.create_cell(size.name),
                       Terminals(outline, outline, outline, outline, outline))
        pins = [("gate", "VSS"), ("source", "VSS"), ("drain", "VSS")]
        placements.append(sampler.Placement(name, size, pins, [name], name == "right"))
    sampler.place(cells, "probe", placements)
    drawn = [cells[placement.part][1].bbox.transformed(placement.transform)
             for placement in placements]
    assert (drawn[0].right, drawn[1].left) == (-sampler.AXIS_GAP // 2, sampler.AXIS_GAP // 2)
    assert (drawn[0].width(), drawn[1].width()) == widths


def test_port_without_wire_fails(device_folder, monkeypatch):
    monkeypatch.setattr(sampler, "PORTS", [*sampler.PORTS, "EN"])
    with pytest.raises(LayoutError, match="port EN has no wire to carry its label"):
        sampler.build(device_folder)


def test_output_needs_devices(tmp_path):
    output = tmp_path / "phase_sampler.gds"
    command = [sys.executable, "-m", "kauprim.layout.sampler", "--output", str(output)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert "--output needs --devices" in result.stderr
    assert not output.exists()
