# ------------------------------------------------------------------
# symmetry.py   balance of the extracted latch nodes san and sap
# ------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass

from ..sizing import Core, Corner, SizingError, read_devices
from ..study import ATTEMPTS, RECOMMENDED
from .layout_nets import CheckError, netlist_cards, report

LATCH    = ("san", "sap")
SUPPLY_V = 0.6
INPUT_V  = 1e-3
WIRING_F = 3e-15

# Fallback tolerances, used only when the hand model gives no figure
FALLBACK_COUPLING_F = 10e-18
FALLBACK_RELATIVE   = 1e-3

# Nets shared by both halves, with their swing in V during a decision and whether the
# block must have them. Magic names the internal vlat of the core instance xcore_vlat.
COMMON = {
    # net          swing     required
    "clkg":       (SUPPLY_V, True),
    "vlat":       (SUPPLY_V, False),
    "xcore_vlat": (SUPPLY_V, False),
    "CLK":        (SUPPLY_V, True),
    "VDD":        (0.0,      True),
    "VSS":        (0.0,      True),
}

# Mirror partners as san side: sap side. Each is required and swings the full supply.
# Magic names the window core's inner nodes after the instance, as xcore_dl.
MIRRORS = {"san_buf": "sap_buf", "Q": "QB", "san_mid": "sap_mid", "xcore_dl": "xcore_dr",
           "xcore_wl": "xcore_wr", "INP": "INN", "xsr_pa": "xsr_pb"}


# ------------------------------------------------------------------
# Tolerances from the hand model
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Tolerance:
    """Charge in C on one latch node and relative capacitance difference worth 1 mV of input.

    devices is the capacitance in F that a latch node has without its wiring.
    """
    charge:   float
    relative: float
    devices:  float
    source:   str

    def coupling(self, swing):
        """Coupling difference to a net swinging by swing volts worth 1 mV of input."""
        return self.charge / swing

    def total(self, wiring):
        """Total capacitance difference worth 1 mV of input, for a node with this wiring."""
        return self.relative * (self.devices + wiring)

    def describe(self):
        node = f"{femtofarads(self.devices)} of devices plus the wiring" if self.devices \
            else "the wiring alone"
        return (f"tolerances from {self.source}: {attofarads(self.coupling(SUPPLY_V))} of "
                f"coupling to a net swinging {SUPPLY_V:g} V, and {self.relative * 100:.2f} % "
                f"of the node capacitance, taken as {node}")


def derive(sizing=None, corner="tt"):
    """Charge on a latch node and relative capacitance difference, each worth 1 mV of input.

    The hand model describes the plain pMOS-pair core, not the nMOS pair of the first layout.
    """
    sizing = ATTEMPTS[RECOMMENDED][0] if sizing is None else sizing
    core = Core(sizing, Corner(corner, read_devices()))
    latch = core.evaluate(INPUT_V)
    levels, steps, tau = core.rise_path()
    if steps is None or tau is None or not latch.dv0:
        raise SizingError(f"{corner}: the latch nodes do not regenerate, so 1 mV leaves "
                          f"no split")

    # growth of each step of the rise, as in Core.rise_split
    exponents = []
    for low, high, step in zip(levels[:-1], levels[1:], steps):
        v = (low + high) / 2
        vlat = core.vlat(v)
        gain = core.latch_gm(v, vlat) - core.drain_conductance(v, vlat)
        exponents.append(gain * step / core.c_diff(v, tau))

    # A charge q on one node splits the nodes by q / c_diff, and the latch grows the split up
    # to the top of the rise. The charge worth the split dv0 of 1 mV is taken at the level
    # where it grows most, and a coupling C to a net swinging V puts C V on the node.
    worth = [abs(latch.dv0) * latch.c_diff]
    for index, level in enumerate(levels[:-1]):
        growth = math.exp(sum(exponents[index:]))
        worth.append(abs(latch.dv0) * core.c_diff(level, tau) / growth)

    # A difference dC lets the lighter node rise faster by I dC / C^2 while both charge, and
    # rise_split turns this into a split. The dC worth dv0 is given relative to the node
    # capacitance at the metastable level.
    per_farad = core.rise_split(
        lambda v, vlat: core.net_current(v) * core.c_diff(v, tau) / core.c_common(v, tau) ** 2)
    node = core.c_common(latch.vm, tau)
    relative = abs(latch.dv0 / per_farad) / node

    charge = min(worth)
    if not all(math.isfinite(value) and value > 0 for value in (charge, relative, node)):
        raise SizingError(f"{corner}: the model gives charge {charge} and relative "
                          f"difference {relative}")
    name = RECOMMENDED if sizing == ATTEMPTS[RECOMMENDED][0] else "the given sizing"
    return Tolerance(float(charge), float(relative), float(node - sizing.wire_ff * 1e-15),
                     f"the hand model ({name} at {corner} {core.corner.temp_c:g} C)")


def tolerances():
    """The model's tolerances, or the fallback figures when the model gives none."""
    try:
        return derive()
    except (ValueError, ArithmeticError) as error:
        return Tolerance(FALLBACK_COUPLING_F * SUPPLY_V, FALLBACK_RELATIVE, 0.0,
                         f"the fallback, because the hand model gives no figure ({error})")


# ------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------

CAPACITOR = re.compile(r"^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)$")


def read_value(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


def read_netlist(path, cell):
    """Nets of a subcircuit and its wiring capacitance between each pair of nets, in F."""
    nets, capacitors, inside, found = set(), {}, False, False
    for number, line in netlist_cards(path):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        where = f"{path}, line {number}"
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                found = True
                nets.update(words[2:])
        elif keyword in (".ends", ".end"):
            inside = False
        elif line[0] in "Xx":
            terminals = [word for word in words[1:] if "=" not in word][:-1]
            if not terminals:
                raise CheckError(f"{where}: cannot read the device line {line!r}")
            if inside:
                nets.update(terminals)
        elif line[0] in "Cc":
            match = CAPACITOR.match(line)
            value = read_value(match.group(3)) if match else math.nan
            if not (math.isfinite(value) and value > 0) or match.group(1) == match.group(2):
                raise CheckError(f"{where}: cannot read the capacitor line {line!r}")
            if inside:
                pair = tuple(sorted(match.group(1, 2)))
                nets.update(pair)
                capacitors[pair] = capacitors.get(pair, 0.0) + value
        else:
            raise CheckError(f"{where}: unexpected line {line!r}")
    if not found:
        raise CheckError(f"{path} holds no subcircuit {cell}")
    return nets, capacitors


# ------------------------------------------------------------------
# Check
# ------------------------------------------------------------------

def attofarads(value):
    return f"{value * 1e18:.1f} aF"


def femtofarads(value):
    return f"{value * 1e15:.3f} fF"


def check(netlist, cell, tolerance=None):
    """Failures of the balance of san and sap, as a list of messages, and the passing lines."""
    tolerance = tolerances() if tolerance is None else tolerance
    nets, capacitors = read_netlist(netlist, cell)
    for node in LATCH:
        if node not in nets:
            raise CheckError(f"latch node {node} is absent from {cell}")

    def coupling(node, net):
        return capacitors.get(tuple(sorted((node, net))), 0.0)

    wiring = {node: sum(value for pair, value in capacitors.items() if node in pair)
              for node in LATCH}
    mean = sum(wiring.values()) / len(LATCH)
    failures, passes = [], []

    def compare(label, left, right, limit, unit=attofarads):
        difference = abs(left - right)
        line = (f"{label}: {unit(left)} and {unit(right)}, difference {attofarads(difference)}, "
                f"tolerance {attofarads(limit)}")
        (passes if difference <= limit else failures).append(line)

    def present(net, required):
        if net in nets:
            return True
        if required:
            failures.append(f"{net} is absent from {cell}")
        else:
            passes.append(f"{net} is absent from {cell}, which is allowed")
        return False

    # totals and wiring limit
    compare("total of san and sap", wiring["san"], wiring["sap"], tolerance.total(mean),
            femtofarads)
    for node in LATCH:
        line = f"wiring of {node}: {femtofarads(wiring[node])}, limit {femtofarads(WIRING_F)}"
        (passes if wiring[node] < WIRING_F else failures).append(line)

    # shared nets, where a rail is judged as part of the total
    for net, (swing, required) in COMMON.items():
        if present(net, required):
            limit = tolerance.coupling(swing) if swing else tolerance.total(mean)
            compare(f"san-{net} against sap-{net}", coupling("san", net), coupling("sap", net),
                    limit)

    # mirror pairs, each straight and crossed
    limit = tolerance.coupling(SUPPLY_V)
    for left, right in MIRRORS.items():
        found = [present(net, True) for net in (left, right)]
        if all(found):
            compare(f"san-{left} against sap-{right}", coupling("san", left),
                    coupling("sap", right), limit)
            compare(f"san-{right} against sap-{left}", coupling("san", right),
                    coupling("sap", left), limit)

    # every net on a latch node must be listed
    listed = set(LATCH) | set(COMMON) | set(MIRRORS) | set(MIRRORS.values())
    coupled = {net for pair in capacitors for net in pair if set(pair) & set(LATCH)}
    for net in sorted(coupled - listed):
        failures.append(f"{net} couples to san and sap by {attofarads(coupling('san', net))} and "
                        f"{attofarads(coupling('sap', net))} but is in neither net table")
    return failures, passes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m kauprim.checks.symmetry")
    parser.add_argument("--netlist", required=True, help="netlist from signoff extract")
    parser.add_argument("--cell", required=True)
    options = parser.parse_args(argv)
    tolerance = tolerances()
    print(f"symmetry: {tolerance.describe()}")
    return report("symmetry", "SYMMETRY", options.cell,
                  lambda: check(options.netlist, options.cell, tolerance))


if __name__ == "__main__":
    sys.exit(main())
