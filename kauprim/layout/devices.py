# ------------------------------------------------------------------
# devices.py   device cells drawn by Magic's generators
# ------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .tech import GRID, LAYERS, RULES, LayoutError, check_kit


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
        width, length = nm(self.w), nm(self.l)
        for value, what in ((width, "W"), (length, "L")):
            if value % GRID:
                raise LayoutError(f"{self.kind} {what} = {value} nm is off the {GRID} nm grid")
        limits = RULES[self.kind]
        if width < limits["w_min"]:
            raise LayoutError(f"{self.kind} W = {self.w} um is below the kit minimum of {limits['w_min'] / 1000} um")
        if length < limits["l_min"]:
            raise LayoutError(f"{self.kind} L = {self.l} um is below the minimum of {limits['l_min'] / 1000} um")
        if self.nf < 1:
            raise LayoutError(f"{self.kind} needs at least one finger, not {self.nf}")

    @property
    def name(self):
        return f"{self.kind}_w{decimal(self.w)}_l{decimal(self.l)}_nf{self.nf}"

    @property
    def is_pmos(self):
        return self.kind.startswith("pfet")

    def listing(self):
        return f"{self.name} {self.kind} {self.w:g} {self.l:g} {self.nf}"


def nm(value_um):
    return round(value_um * 1000)


def decimal(value_um):
    return f"{value_um:.2f}".replace(".", "p")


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

    source = db.Layout()
    source.read(str(path))
    if source.top_cell() is None or source.top_cell().name != size.name:
        raise LayoutError(f"{path} does not hold the cell {size.name}")

    cell = layout.create_cell(size.name)
    cell.copy_tree(source.top_cell())

    def shapes(name):
        index = layout.find_layer(*LAYERS[name])
        return [] if index is None else [box for box in db.Region(cell.begin_shapes_rec(index)).each()]

    diffs = [polygon.bbox() for polygon in shapes("diff")]
    metals = [polygon.bbox() for polygon in shapes("met1")]
    if size.nf != 1 or len(diffs) != 1 or len(metals) != 3:
        raise LayoutError(f"{size.name}: expected one diffusion and three met1 terminals, "
                          f"found {len(diffs)} and {len(metals)}")

    diff = diffs[0]
    gate = [box for box in metals if box.bottom >= diff.top]
    strips = sorted((box for box in metals if box.bottom < diff.top), key=lambda box: box.left)
    if len(gate) != 1 or len(strips) != 2:
        raise LayoutError(f"{size.name}: gate contact is not above the diffusion")
    return cell, Terminals(cell.bbox(), diff, gate[0], strips[0], strips[1])
