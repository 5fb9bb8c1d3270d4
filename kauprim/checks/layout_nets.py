# ------------------------------------------------------------------
# layout_nets.py   drawn shapes and metal connectivity of a GDS cell
# ------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from ..layout.tech import LABELS, LAYERS, LayoutError, read_gds


class CheckError(ValueError):
    """An input of a check is missing or cannot be read."""


def netlist_cards(path):
    """Numbered lines of a netlist with continuation lines joined, stripped of spaces."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"extracted netlist {path} is missing")
    cards = []
    for number, raw in enumerate(path.read_text().splitlines(), 1):
        if raw.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + raw[1:].strip())
        else:
            cards.append((number, raw.strip()))
    return cards


def report(tag, title, cell, run):
    """Print the pass and fail lines of a check and its verdict, and return the exit code."""
    try:
        failures, passes = run()
    except CheckError as error:
        print(f"{tag}: cannot run: {error}")
        print(f"{title} FAIL {cell}")
        return 1
    for line in passes:
        print(f"{tag}: pass {line}")
    for line in failures:
        print(f"{tag}: fail {line}")
    print(f"{title} {'FAIL' if failures else 'PASS'} {cell}")
    return 1 if failures else 0


def read_cell(path, cell_name):
    """The layout of a GDS file and its cell of that name, which must be the only top cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"layout {path} is missing")
    try:
        return read_gds(path, cell_name)
    except LayoutError as error:
        raise CheckError(str(error)) from None


def region(layout, cell, name):
    """Merged shapes of a drawing layer, flattened from every level."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# Conducting layers from tap and poly up to met3, and the cut joining each pair
STACK = [("tap", "licon", "li"), ("poly", "licon", "li"), ("sd", "licon", "li"),
         ("li", "mcon", "met1"), ("met1", "via1", "met2"), ("met2", "via2", "met3")]


class Nets:
    """Nets of the drawn metal, contacts, poly and source-drain diffusion, with their labels.

    Diffusion takes part without the gate area, so a transistor's source and drain
    stay apart, and the well and substrate are left out, so only metal and contacts
    join two taps.
    """

    def __init__(self, layout, cell):
        extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.layers = {}
        for name in ("tap", "poly", "licon", "li", "mcon", "met1", "via1", "met2", "via2",
                     "met3"):
            self.layers[name] = extractor.make_layer(layout.layer(*LAYERS[name]), name)
        diff = extractor.make_layer(layout.layer(*LAYERS["diff"]), "diff")
        self.layers["sd"] = diff - self.layers["poly"]
        extractor.register(self.layers["sd"], "sd")

        for name in self.layers:
            extractor.connect(self.layers[name])
        for lower, cut, upper in STACK:
            extractor.connect(self.layers[lower], self.layers[cut])
            extractor.connect(self.layers[cut], self.layers[upper])

        texts = []
        for metal, (text_layer, pin_layer) in LABELS.items():
            for number, datatype in (text_layer, pin_layer):
                labels = extractor.make_text_layer(layout.layer(number, datatype),
                                                   f"{metal}_{number}_{datatype}")
                extractor.connect(self.layers[metal], labels)
                texts.append((metal, number, datatype))
        extractor.extract_netlist()
        self.extractor = extractor

        # label names by net, from each text's own position
        self.names = {}
        for metal, number, datatype in texts:
            index = layout.find_layer(number, datatype)
            if index is None:
                continue
            iterator = cell.begin_shapes_rec(index)
            while not iterator.at_end():
                shape = iterator.shape()
                if shape.is_text():
                    text = shape.text.transformed(iterator.trans())
                    net = self.net_at(metal, text.x, text.y)
                    if net is not None:
                        self.names.setdefault(net, set()).add(text.string)
                iterator.next()

    def net_at(self, layer_name, x, y):
        """Cluster id of the net under the point (nm) on a layer, or None."""
        net = self.extractor.probe_net(self.layers[layer_name], db.Point(x, y))
        return None if net is None else net.cluster_id

    def labels_at(self, layer_name, x, y):
        net = self.net_at(layer_name, x, y)
        return set() if net is None else self.names.get(net, set())

    def pieces(self, label):
        """Nets that carry a label, so more than one means the labelled net is split."""
        return [net for net, names in self.names.items() if label in names]
