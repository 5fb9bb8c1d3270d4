# ------------------------------------------------------------------
# test_layout.py   generators, device cells and the sampler floorplan
# ------------------------------------------------------------------

import subprocess
import sys

import klayout.db as db
import pytest

from kauprim.layout import sampler
from kauprim.layout.devices import DeviceSize, read_cell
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


def test_coordinate_off_grid():
    layout = db.Layout()
    cell = layout.create_cell("probe")
    box(cell, "met1", 0, 0, 1000, 1005)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        box(cell, "met1", 0, 0, 1000, 1002)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        label(cell, "met2", "A", 3, 0)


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
    (tmp_path / f"{size.name}.gds").write_bytes(b"not a stream file")
    with pytest.raises(Exception):
        read_cell(db.Layout(), tmp_path, size)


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
                    assert drawn.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))).count(), shape.text.string
                    found.setdefault(shape.text.string, set()).add(metal)
    assert set(found) == set(sampler.PORTS)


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
        for left_name, right_name, *_ in half:
            left, right = devices[left_name], devices[right_name]
            assert (left["x"], left["y"], left["cell"]) == (-right["x"], right["y"], right["cell"])
            for terminal in ("drain", "gate", "source"):
                assert sampler.MIRROR.get(left[terminal], left[terminal]) == right[terminal]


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


def test_pmos_length_floor_in_floorplan():
    for size in sampler.device_sizes():
        if size.is_pmos:
            assert size.l >= 0.35


def test_mirror_nets_take_mirrored_tracks(sampler_record):
    for channel in sampler_record["channels"]:
        tracks = channel["tracks"]
        for net, track in tracks.items():
            mirror = sampler.MIRROR.get(net, net)
            assert mirror in tracks, (channel["row"], channel["side"], net)
            assert (track["left"], track["right"]) == (tracks[mirror]["right"], tracks[mirror]["left"])


def test_twisted_pairs_take_turns_at_the_crossover(sampler_record):
    steps = {}
    for channel in sampler_record["channels"]:
        away = 1 if channel["side"] == "above" else -1
        for net, track in channel["tracks"].items():
            if track["left"] != track["right"]:
                steps.setdefault(net, 0)
                steps[net] += (track["right"] - track["left"]) * away > 0
    assert {"san", "sap", "Q", "QB"} <= set(steps)
    for net, count in steps.items():
        assert count == steps[sampler.MIRROR[net]], net


def test_twist_needs_room_at_the_axis():
    def channel(nearest):
        probe = sampler.Channel("probe", "VSS", 0, 1)
        probe.add("san", -3000, 0)
        probe.add("san", nearest, 0)
        probe.add("sap", 3000, 0)
        probe.add("sap", -nearest, 0)
        return probe

    sampler.assign_tracks(channel(sampler.TWIST_CLEAR), (-8000, 8000), {})
    with pytest.raises(LayoutError, match="blocks the twist"):
        sampler.assign_tracks(channel(sampler.TWIST_CLEAR - 5), (-8000, 8000), {})
