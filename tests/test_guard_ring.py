# ------------------------------------------------------------------
# test_guard_ring.py   guard-ring check on demo cells and broken copies
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from kauprim.checks import guard_ring
from kauprim.checks.layout_nets import CheckError
from kauprim.layout import primitives
from kauprim.layout.tech import LABELS, LAYERS, TAP_WIDTH, label

from conftest import ROOT, edited_copy

CASES = ROOT / "tests" / "cases" / "guard_ring"
RINGS = CASES / "rings.toml"
DEMOS = primitives.demo_cells()


def write(tmp_path, name, change=None):
    """A demo cell written to GDS, after an optional change to its shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell, record = DEMOS[name](layout, name)
    if change:
        change(layout, cell, record["tie"]["centre_line"])
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(tmp_path, name="demo_ptap_ring", change=None, netlist=None, rings=RINGS):
    gds = write(tmp_path, name, change)
    return guard_ring.check(gds, netlist or CASES / f"{name}.spice", rings, name)


def run_main(tmp_path, capsys, name="demo_ptap_ring", change=None):
    """Exit status and printed lines of the command line on a demo cell."""
    gds = write(tmp_path, name, change)
    code = guard_ring.main(["--gds", str(gds), "--netlist", str(CASES / f"{name}.spice"),
                            "--rings", str(RINGS), "--cell", name])
    return code, capsys.readouterr().out.splitlines()


def erase(layout, cell, layer_name, window):
    index = layout.layer(*LAYERS[layer_name])
    kept = db.Region(cell.shapes(index)) - db.Region(window)
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


# ------------------------------------------------------------------
# Broken copies
# ------------------------------------------------------------------

SECOND_RING = """
[[ring]]
cell  = "demo_ptap_ring"
name  = "second_n"
kind  = "ptap"
net   = "VSS"
gates = 6
"""


SIDES = ("bottom", "top", "left", "right")
CUTS  = ("licon", "mcon")


def side_strip(centre_line, side):
    """One side of the ring between its inner corners, as side_counts sees it."""
    left, bottom, right, top = centre_line
    half = TAP_WIDTH // 2
    return {
        "bottom": db.Box(left + half, bottom - half, right - half, bottom + half),
        "top":    db.Box(left + half, top - half,    right - half, top + half),
        "left":   db.Box(left - half, bottom + half, left + half,  top - half),
        "right":  db.Box(right - half, bottom + half, right + half, top - half),
    }[side]


def strip_contacts(side, cuts=CUTS):
    def change(layout, cell, centre_line):
        for name in cuts:
            erase(layout, cell, name, side_strip(centre_line, side))
    return change


strip_left_side = strip_contacts("left")


def keep_one_left_contact(layout, cell, centre_line):
    window = side_strip(centre_line, "left")
    for name in CUTS:
        index = layout.layer(*LAYERS[name])
        cuts = sorted((db.Region(cell.shapes(index)) & db.Region(window)).each(),
                      key=lambda polygon: polygon.bbox().bottom)
        erase(layout, cell, name, window)
        cell.shapes(index).insert(cuts[len(cuts) // 2])


def cut_right_side(layout, cell, centre_line):
    _, bottom, right, top = centre_line
    middle = (bottom + top) // 2
    window = db.Box(right - TAP_WIDTH, middle - 500, right + TAP_WIDTH, middle + 500)
    for name in ("tap", "li", "met1", "licon", "mcon"):
        erase(layout, cell, name, window)


def remove_ring(layout, cell, centre_line):
    left, bottom, right, top = centre_line
    outer = db.Box(left - TAP_WIDTH, bottom - TAP_WIDTH, right + TAP_WIDTH, top + TAP_WIDTH)
    inner = db.Box(left + TAP_WIDTH, bottom + TAP_WIDTH, right - TAP_WIDTH, top - TAP_WIDTH)
    index = layout.layer(*LAYERS["tap"])
    kept = db.Region(cell.shapes(index)) - (db.Region(outer) - db.Region(inner))
    cell.shapes(index).clear()
    cell.shapes(index).insert(kept)


def relabel_ring(layout, cell, centre_line):
    _, bottom, _, _ = centre_line
    for number, datatype in LABELS["met1"]:
        for shape in cell.shapes(layout.layer(number, datatype)).each():
            if shape.is_text() and shape.text.y == bottom:
                shape.text = db.Text("out", shape.text.trans)


def add_stray_supply(layout, cell, centre_line):
    _, bottom, right, _ = centre_line
    x, y = right + 4 * TAP_WIDTH, bottom
    cell.shapes(layout.layer(*LAYERS["met1"])).insert(db.Box(x - 500, y - 500, x + 500, y + 500))
    label(cell, "met1", "VSS", x, y)


def remove_texts(layout, cell, centre_line):
    for index in layout.layer_indexes():
        texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
        for shape in texts:
            cell.shapes(index).erase(shape)


# ------------------------------------------------------------------
# Clean cells
# ------------------------------------------------------------------

@pytest.mark.parametrize("name", ["demo_ptap_ring", "demo_nwell_ring"])
def test_clean_demo_passes(tmp_path, name):
    failures, passes = run(tmp_path, name)
    assert failures == []
    assert len(passes) == 1 and "closed" in passes[0]


# ------------------------------------------------------------------
# Each fault fails
# ------------------------------------------------------------------

def test_side_without_contacts_fails(tmp_path):
    failures, _ = run(tmp_path, change=strip_left_side)
    assert failures == ["ring mirror_n: no contacts on the left side(s)"]


@pytest.mark.parametrize("cut", CUTS)
@pytest.mark.parametrize("side", SIDES)
def test_side_without_one_cut_fails(tmp_path, side, cut):
    failures, _ = run(tmp_path, change=strip_contacts(side, [cut]))
    assert failures == [f"ring mirror_n: no contacts on the {side} side(s)"]


def test_one_contact_on_a_side_passes(tmp_path):
    failures, passes = run(tmp_path, change=keep_one_left_contact)
    assert failures == []
    assert "at least 1 contacts of each cut on each side" in passes[0]


def test_ring_cut_open_fails(tmp_path):
    failures, _ = run(tmp_path, change=cut_right_side)
    assert any("no closed ptap ring around 6 gates, and 1 open tap shape(s) found" in line
               for line in failures), failures


def test_kit_diode_line_is_read(tmp_path):
    netlist = tmp_path / "demo_ptap_ring.spice"
    text = (CASES / "demo_ptap_ring.spice").read_text()
    netlist.write_text(text.replace("Cw0", "D0 VSS out sky130_fd_pr__diode_pw2nd_05v5 area=0.1\n"
                                    "XD1 VSS out sky130_fd_pr__diode_pw2nd_05v5 area=0.1\nCw0"))
    with pytest.raises(CheckError, match="unexpected line 'D0"):
        run(tmp_path, netlist=netlist)
    netlist.write_text(text.replace("Cw0", "XD1 VSS out sky130_fd_pr__diode_pw2nd_05v5 "
                                    "area=0.1\nCw0"))
    failures, _ = run(tmp_path, netlist=netlist)
    assert failures == []


def test_tap_without_implant_is_no_ring(tmp_path):
    def strip_implant(layout, cell, centre_line):
        cell.shapes(layout.layer(*LAYERS["psdm"])).clear()

    failures, _ = run(tmp_path, change=strip_implant)
    assert any("no closed ptap ring around 6 gates" in line for line in failures), failures


def test_removed_ring_fails(tmp_path):
    failures, _ = run(tmp_path, change=remove_ring)
    assert any("so it is missing or open" in line for line in failures), failures
    assert any("6 nfet gate(s) lie outside every ptap ring" in line for line in failures)


def test_ring_labelled_as_another_net_fails(tmp_path):
    failures, _ = run(tmp_path, change=relabel_ring)
    assert any("tied to the net labelled VSS, out, not VSS" in line for line in failures), \
        failures


def test_ring_listed_on_another_net_fails(tmp_path):
    rings = tmp_path / "rings.toml"
    rings.write_text(RINGS.read_text().replace('net   = "VSS"', 'net   = "out"'))
    failures, _ = run(tmp_path, rings=rings)
    assert any("tied to the net labelled VSS, not out" in line for line in failures), failures


def test_unlabelled_ring_fails(tmp_path):
    failures, _ = run(tmp_path, change=remove_texts)
    assert failures == ["ring mirror_n: tied to the net labelled nothing, not VSS"]


def test_supply_in_two_pieces_fails(tmp_path):
    failures, _ = run(tmp_path, change=add_stray_supply)
    assert failures == ["ring mirror_n: net VSS is drawn in 2 separate pieces"]


def test_ring_net_not_a_port_fails(tmp_path):
    netlist = edited_copy(tmp_path, CASES / "demo_ptap_ring.spice",
                          ".subckt demo_ptap_ring VSS out ref", ".subckt demo_ptap_ring out ref")
    failures, _ = run(tmp_path, netlist=netlist)
    assert failures == ["ring mirror_n: VSS is not a port of the extracted demo_ptap_ring"]


@pytest.mark.parametrize("count", [5, 7])
def test_listed_gate_count_must_match(tmp_path, count):
    rings = edited_copy(tmp_path, RINGS, "gates = 6", f"gates = {count}")
    failures, _ = run(tmp_path, rings=rings)
    assert failures == [f"ring mirror_n: no closed ptap ring around {count} gates, so it is "
                        f"missing or open"]


def test_bulk_on_another_net_fails(tmp_path):
    netlist = tmp_path / "demo_ptap_ring.spice"
    text = (CASES / "demo_ptap_ring.spice").read_text()
    netlist.write_text(text.replace("X3 out ref VSS VSS", "X3 out ref VSS out"))
    failures, _ = run(tmp_path, netlist=netlist)
    assert failures == ["nfet bulk on out in the extracted netlist, not on a ptap ring's net"]


def test_every_ring_needs_its_own_match(tmp_path):
    rings = tmp_path / "rings.toml"
    rings.write_text(RINGS.read_text() + SECOND_RING)
    failures, _ = run(tmp_path, rings=rings)
    assert failures == ["ring second_n: no closed ptap ring around 6 gates, so it is missing "
                        "or open"]


# ------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------

def test_missing_inputs_fail(tmp_path):
    gds = write(tmp_path, "demo_ptap_ring")
    netlist = CASES / "demo_ptap_ring.spice"
    for arguments, message in [
        ((tmp_path / "absent.gds", netlist, RINGS), "layout .* is missing"),
        ((gds, tmp_path / "absent.spice", RINGS), "extracted netlist .* is missing"),
        ((gds, netlist, tmp_path / "absent.toml"), "ring list .* is missing"),
    ]:
        with pytest.raises(CheckError, match=message):
            guard_ring.check(*arguments, "demo_ptap_ring")


@pytest.mark.parametrize("change, message", [
    (("X0 VSS ref ref VSS sky130_fd_pr__nfet_01v8_lvt", "X0 VSS ref sky130_fd_pr__nfet_01v8_lvt"),
     "cannot read the device line"),
    ((".subckt demo_ptap_ring", ".subckt other_cell"), "holds no subcircuit demo_ptap_ring"),
    (("Cw1 VSS ref 4.0e-15", "Lw1 VSS ref 4.0e-15"), "unexpected line"),
    (("X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt", "X5 VSS VSS VSS VSS other_device"),
     "cannot read the device line"),
], ids=["short_device", "other_cell", "unknown_element", "unknown_device"])
def test_garbled_netlist_fails(tmp_path, change, message):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text((CASES / "demo_ptap_ring.spice").read_text().replace(*change))
    with pytest.raises(CheckError, match=message):
        run(tmp_path, netlist=netlist)


@pytest.mark.parametrize("text, message", [
    ("[[ring]]\ncell = 'demo_ptap_ring'\nname = 'x'\nkind = 'ptap'\nnet = 'VSS'\n", "keys"),
    ("[[ring]]\ncell = 'demo_ptap_ring'\nname = 'x'\nkind = 'ntub'\nnet = 'VSS'\ngates = 6\n",
     "kind 'ntub'"),
    ("[[ring]]\ncell = 'demo_ptap_ring'\nname = 'x'\nkind = 'ptap'\nnet = 'VSS'\ngates = 0\n",
     "positive whole number"),
    ("[[ring]]\ncell = 'demo_ptap_ring'\nname = 'x'\nkind = 'ptap'\nnet = 'VSS'\ngates = true\n",
     "positive whole number"),
    ("[[ring]]\ncell = 'demo_ptap_ring'\nname = 'x'\nkind = 'ptap'\nnet = 'VSS'\ngates = 6.5\n",
     "positive whole number"),
    ("[[ring]]\ncell = 'demo_ptap_ring'\nname = 'x'\nkind = 'ptap'\nnet = 'VSS'\ngates = '6'\n",
     "positive whole number"),
    ("[[ring]\ncell = 'demo_ptap_ring'\n", "cannot be read"),
    ("[[ring]]\ncell = 'other'\nname = 'x'\nkind = 'ptap'\nnet = 'VSS'\ngates = 6\n",
     "lists no ring for cell demo_ptap_ring"),
], ids=["missing_key", "kind", "gates", "gates_bool", "gates_fraction", "gates_text", "toml",
        "other_cell"])
def test_garbled_ring_list_fails(tmp_path, text, message):
    rings = tmp_path / "rings.toml"
    rings.write_text(text)
    with pytest.raises(CheckError, match=message):
        run(tmp_path, rings=rings)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "demo_ptap_ring.gds"
    gds.write_text("not a layout\n")
    with pytest.raises(CheckError, match="cannot be read as GDS"):
        guard_ring.check(gds, CASES / "demo_ptap_ring.spice", RINGS, "demo_ptap_ring")


def test_command_line_fails_when_it_cannot_run(tmp_path, capsys):
    code = guard_ring.main(["--gds", str(tmp_path / "absent.gds"), "--netlist",
                            str(CASES / "demo_ptap_ring.spice"), "--rings", str(RINGS),
                            "--cell", "demo_ptap_ring"])
    output = capsys.readouterr().out
    assert code == 1
    assert "cannot run" in output and output.strip().endswith("GUARD RING FAIL demo_ptap_ring")


def test_command_line_fails_a_broken_ring(tmp_path, capsys):
    code, lines = run_main(tmp_path, capsys, change=strip_left_side)
    assert code == 1
    assert "guard_ring: fail ring mirror_n: no contacts on the left side(s)" in lines
    assert lines[-1] == "GUARD RING FAIL demo_ptap_ring"


def test_command_line_passes_a_clean_cell(tmp_path, capsys):
    gds = write(tmp_path, "demo_ptap_ring")
    code = guard_ring.main(["--gds", str(gds), "--netlist", str(CASES / "demo_ptap_ring.spice"),
                            "--rings", str(RINGS), "--cell", "demo_ptap_ring"])
    assert code == 0
    assert capsys.readouterr().out.strip().endswith("GUARD RING PASS demo_ptap_ring")
