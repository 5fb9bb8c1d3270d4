# ------------------------------------------------------------------
# devices.py   device cells drawn by Magic's generators
# ------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .tech import GRID, LAYERS, RULES, LayoutError, check_kit, read_gds


@dataclass(frozen=True)
class DeviceSize:
    kind: str
    w: float
    l: float
    nf: int = 1
    kit: str = "sky130A"

    def __post_init__(self):
        check_kit(self.kit)
        if self.kind not in RULES:
            raise LayoutError(f"unknown device kind {self.kind!r}")
        width, length = nm(self.w, f"{self.kind} W"), nm(self.l, f"{self.kind} L")

        limits = RULES[self.kind]
        if width < limits["w_min"]:
            raise LayoutError(f"{self.kind} W = {self.w} um is below the kit minimum "
                              f"of {limits['w_min'] / 1000} um")
        if length < limits["l_min"]:
            raise LayoutError(f"{self.kind} L = {self.l} um is below the minimum "
                              f"of {limits['l_min'] / 1000} um")
        if not isinstance(self.nf, int) or self.nf < 1:
            raise LayoutError(f"{self.kind} needs at least one finger, not {self.nf!r}")

        # read_cell finds the terminals of a single finger only
        if self.nf > 1:
            raise LayoutError(f"{self.kind} nf = {self.nf}: multi-finger device cells "
                              f"are not supported yet")

        # equal sizes must compare equal, so that each is drawn once
        object.__setattr__(self, "w", width / 1000)
        object.__setattr__(self, "l", length / 1000)

    @property
    def width_nm(self):
        return round(self.w * 1000)

    @property
    def length_nm(self):
        return round(self.l * 1000)

    @property
    def name(self):
        return f"{self.kind}_w{self.width_nm}_l{self.length_nm}_nf{self.nf}"

    @property
    def is_pmos(self):
        return self.kind.startswith("pfet")

    def listing(self):
        return f"{self.name} {self.kind} {self.w:g} {self.l:g} {self.nf}"


def nm(value_um, what):
    """A size in um as whole nm, refused unless it is an exact multiple of the grid."""
    try:
        exact = float(value_um) * 1000
    except (TypeError, ValueError):
        raise LayoutError(f"{what} = {value_um!r} is not a number") from None
    if not math.isfinite(exact):
        raise LayoutError(f"{what} = {value_um} is not a finite size")

    # The tolerance only absorbs binary representation error, far below 1 nm.
    whole = round(exact)
    if abs(exact - whole) > 1e-6 or whole % GRID:
        raise LayoutError(f"{what} = {value_um} um is off the {GRID} nm grid")
    return whole


# ------------------------------------------------------------------
# Terminals of a generated cell
# ------------------------------------------------------------------

@dataclass
class Terminals:
    bbox: db.Box
    diff: db.Box
    gate: db.Box
    source: db.Box
    drain: db.Box


def read_cell(layout, folder, size):
    """Read one generated GDS into layout and find its met1 terminals."""
    path = Path(folder) / f"{size.name}.gds"
    if not path.is_file():
        raise LayoutError(f"device cell {path} is missing: run magic/devices.tcl first")

    _, source = read_gds(path, size.name)
    cell = layout.create_cell(size.name)
    cell.copy_tree(source)

    def shapes(name):
        index = layout.find_layer(*LAYERS[name])
        return [] if index is None else list(db.Region(cell.begin_shapes_rec(index)).each())

    diffs = [polygon.bbox() for polygon in shapes("diff")]
    metals = [polygon.bbox() for polygon in shapes("met1")]
    if len(diffs) != 1 or len(metals) != 3:
        raise LayoutError(f"{path}: expected one diffusion and three met1 terminals, "
                          f"found {len(diffs)} and {len(metals)}")

    diff = diffs[0]
    gate = [box for box in metals if box.bottom >= diff.top]
    strips = sorted((box for box in metals if box.bottom < diff.top), key=lambda box: box.left)
    if len(gate) != 1 or len(strips) != 2:
        raise LayoutError(f"{path}: gate contact is not above the diffusion")
    return cell, Terminals(cell.bbox(), diff, gate[0], strips[0], strips[1])
