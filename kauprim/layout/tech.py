# ------------------------------------------------------------------
# tech.py   SKY130 layers, grid and rule values
# ------------------------------------------------------------------

import klayout.db as db

from .. import KITS

DBU  = 0.001
GRID = 5

# ------------------------------------------------------------------
# Layers (GDS number, datatype)
# ------------------------------------------------------------------

LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "lvtn":   (125, 44),
}

LABELS = {
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
}

# ------------------------------------------------------------------
# Rule values in nm
# ------------------------------------------------------------------

RULES = {
    "nfet_01v8_lvt": {"w_min": 420, "l_min": 150},
    "pfet_01v8_lvt": {"w_min": 420, "l_min": 350},
}

TAP_WIDTH       = 410
LICON           = 170
LICON_PITCH     = 340
MCON            = 170
MCON_PITCH      = 360
VIA1            = 150
VIA1_PAD_X      = 260
VIA1_PAD_Y      = 320
VIA2            = 200
VIA2_PAD_MET2   = 300
VIA2_PAD_MET3   = 400
IMPLANT_MARGIN  = 125
NWELL_MARGIN    = 180

# Finger rows, with the spacings of Magic's sky130 generators
GATE_ENDCAP     = 130
CUT_TO_GATE     = 60
DIFF_PAST_CUT   = 60
CUT_CLEARANCE   = 60
HEAD_GAP        = 235
HEAD_ENCLOSURE  = 80
HEAD_MIN        = LICON + 2 * HEAD_ENCLOSURE
NPC_ENCLOSURE   = 100
POLY_SPACE      = 210
LI_PAST_CUT     = 80
MET1_PAST_CUT   = 60
MET1_BESIDE_CUT = 30
LVT_MARGIN      = 180


class LayoutError(ValueError):
    """A generator was asked for something the kit or the project does not allow."""


def check_kit(kit):
    if kit not in KITS:
        raise LayoutError(f"unknown kit {kit!r}: the generators know {', '.join(KITS)}")


def on_grid(*values):
    for value in values:
        if value % GRID:
            raise LayoutError(f"coordinate {value} nm is off the {GRID} nm grid")


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    on_grid(left, bottom, right, top)
    if right <= left or top <= bottom:
        raise LayoutError(f"empty {name} box ({left}, {bottom}; {right}, {top})")
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))


def label(cell, metal, text, x, y, half=150):
    on_grid(x, y)
    text_layer, pin_layer = LABELS[metal]
    layout = cell.layout()
    cell.shapes(layout.layer(*pin_layer)).insert(db.Box(x - half, y - half, x + half, y + half))
    cell.shapes(layout.layer(*text_layer)).insert(db.Text(text, x, y))
    cell.shapes(layout.layer(*pin_layer)).insert(db.Text(text, x, y))


def read_gds(path, cell_name):
    """A GDS file's layout and its cell of that name, which must be its only top cell."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} cannot be read as GDS: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [cell_name]:
        raise LayoutError(f"{path} must hold the one top cell {cell_name}, not {tops}")
    return layout, layout.cell(cell_name)
