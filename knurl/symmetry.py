import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

from knurl import config
from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
GROUND = "0"
NUMBER = re.compile(r"[-+]?\d*\.?\d+(?:[eE][-+]?\d+)?[a-zA-Z]*")


class SymmetryError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise SymmetryError(f"capacitor value {text!r} is not a number")
    number, suffix = match.groups()
    scale = 1.0
    if suffix:
        if suffix[0].lower() not in SUFFIXES:
            raise SymmetryError(f"capacitor value {text!r} has an unknown unit")
        scale = SUFFIXES[suffix[0].lower()]
    return float(number) * scale


def node_name(node, spelled):
    """SPICE reads names in any case, and gnd as node 0."""
    lower = node.lower()
    if lower in spelled:
        return spelled[lower]
    if lower in (GROUND, "gnd"):
        return GROUND
    return lower


def fold(ports, wires):
    """Owning port of each inner node that wiring resistors join to exactly one port."""
    anchors = set(ports) | {GROUND}
    neighbours = {}
    for first, second in wires:
        neighbours.setdefault(first, set()).add(second)
        neighbours.setdefault(second, set()).add(first)
    owner = {}
    seen = set()
    for start in neighbours:
        if start in anchors or start in seen:
            continue
        piece, reached, stack = [], set(), [start]
        seen.add(start)
        while stack:
            node = stack.pop()
            piece.append(node)
            for other in neighbours[node]:
                if other in anchors:
                    reached.add(other)
                elif other not in seen:
                    seen.add(other)
                    stack.append(other)
        # a piece between two ports, or tied to ground, is left as its own net
        if len(reached) == 1 and GROUND not in reached:
            port = reached.pop()
            owner.update((node, port) for node in piece)
    return owner


def read_netlist(path, cell):
    """Ports of the cell and its capacitance between each pair of nets, in farads.

    Pieces of an RC extraction count as the port that their wiring resistors reach. Capacitance
    to ground stays on node 0, apart from VSS, as Magic writes the substrate as VSS itself.
    """
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"no extracted netlist {path}")
    ports = None
    capacitors = []
    wires = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2 or words[1].lower() != cell.lower():
                raise SymmetryError(f"{path} holds subcircuit {words[1:2]}, not {cell}")
            ports = words[2:]
        elif words[0][0] in "cC":
            if len(words) != 4:
                raise SymmetryError(f"capacitor line not understood: {line.strip()}")
            capacitors.append((words[1], words[2], value(words[3])))
        elif words[0][0] in "rR":
            if len(words) < 4:
                raise SymmetryError(f"resistor line not understood: {line.strip()}")
            # a resistor with a model name is a device, and joins nothing
            if NUMBER.fullmatch(words[3]):
                wires.append((words[1], words[2]))
    if ports is None:
        raise SymmetryError(f"{path} has no .subckt line")
    spelled = {}
    for port in ports:
        if port.lower() in spelled:
            raise SymmetryError(f"ports {spelled[port.lower()]} and {port} are one node in SPICE")
        spelled[port.lower()] = port
    if not capacitors:
        raise SymmetryError(f"{path} has no capacitors, so nothing can be compared")

    owner = fold(ports, [(node_name(first, spelled), node_name(second, spelled)) for first, second in wires])
    coupling = {}
    for first, second, farads in capacitors:
        first, second = (node_name(node, spelled) for node in (first, second))
        key = frozenset((owner.get(first, first), owner.get(second, second)))
        if len(key) == 2:
            coupling[key] = coupling.get(key, 0.0) + farads
    return ports, coupling


def pairs(ports):
    spelled = {port.lower(): port for port in ports}
    return [(port, spelled[f"{port.lower()}_n"]) for port in ports if f"{port.lower()}_n" in spelled]


def inner_pairs(ports, coupling):
    """Pairs of inner nets, such as a clock buffer's outputs CKI and CKI_N, that the extraction
    names NET and NET_N and that have capacitance to some other net."""
    spelled = {port.lower() for port in ports}
    nets = {net for key in coupling for net in key if net != GROUND and net.lower() not in spelled}
    lowered = {net.lower(): net for net in nets}
    return sorted((net, lowered[f"{net.lower()}_n"]) for net in nets if f"{net.lower()}_n" in lowered)


class Row(NamedTuple):
    true_net: str
    complement: str
    rail: str
    first: float
    second: float
    mismatch: float
    met: bool
    missing: tuple


def compare(ports, coupling, rails, tolerance_pct):
    """One row per pair and rail; a side with no capacitance to the rail is missing, and fails."""
    spelled = {port.lower(): port for port in ports}
    absent = [rail for rail in rails if rail.lower() not in spelled]
    if absent:
        raise SymmetryError(f"rails {absent} are not ports of the cell")
    found = pairs(ports) + inner_pairs(ports, coupling)
    if not found:
        raise SymmetryError("the cell has no differential pair to compare")
    rows = []
    for true_net, complement in found:
        for rail in rails:
            net = spelled[rail.lower()]
            first = coupling.get(frozenset((true_net, net)), 0.0)
            second = coupling.get(frozenset((complement, net)), 0.0)
            missing = tuple(side for side, farads in ((true_net, first), (complement, second)) if farads <= 0)
            largest = max(first, second)
            mismatch = 100.0 if missing else abs(first - second) / largest * 100
            # rounded so that a mismatch equal to the tolerance is not lost to float error
            met = not missing and round(mismatch, 9) <= tolerance_pct
            rows.append(Row(true_net, complement, rail, first, second, mismatch, met, missing))
    return rows


def describe(row, coupling, tolerance_pct):
    if len(row.missing) == 2:
        text = f"capacitance to {row.rail} is missing on both sides"
    else:
        text = (f"{row.first * 1e15:.3f} / {row.second * 1e15:.3f} fF, {row.mismatch:.1f}% "
                f"(at most {tolerance_pct:g}%)")
        if row.missing:
            text += f", capacitance of {row.missing[0]} to {row.rail} is missing"
    grounded = [coupling.get(frozenset((net, GROUND)), 0.0) for net in (row.true_net, row.complement)]
    if row.missing and any(grounded):
        text += (f"; {grounded[0] * 1e15:.3f} / {grounded[1] * 1e15:.3f} fF go to node 0, "
                 f"which is not {row.rail}")
    return text


def listed_misses(path):
    """Keys of the pending rows that name a symmetry item: library:symmetry:CELL:PAIR:RAIL."""
    try:
        return config.pending_rows(path, "library:symmetry:")
    except config.ConfigError as error:
        raise SymmetryError(str(error)) from None


def item_key(cell, true_net, complement, rail):
    return f"library:symmetry:{cell}:{true_net}/{complement}:{rail}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="compare the extracted capacitance of each pair to the rails")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--netlists", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--pending", default=None, help="pending list whose symmetry rows are listed misses")
    args = parser.parse_args(argv)
    failed = 0
    try:
        spec = cml_spec.load()
        listed = listed_misses(args.pending)
        for cell in args.cells:
            ports, coupling = read_netlist(Path(args.netlists) / f"{cell}.spice", cell)
            for row in compare(ports, coupling, spec.symmetry_rails, spec.symmetry_pct):
                key = item_key(cell, row.true_net, row.complement, row.rail)
                # no capacitance on either side is a broken extraction, which no pending row covers
                listable = len(row.missing) < 2 and key in listed
                verdict = "met " if row.met else ("miss" if listable else "FAIL")
                print(f"{verdict} {cell} {row.true_net}/{row.complement} to {row.rail}: "
                      f"{describe(row, coupling, spec.symmetry_pct)}")
                if row.met and key in listed:
                    print(f"FAIL pending row {key} lists an item that is met; remove the row")
                    failed += 1
                failed += verdict == "FAIL"
    except (SymmetryError, cml_spec.SpecError) as error:
        raise SystemExit(f"symmetry: {error}")
    if failed:
        raise SystemExit(f"symmetry: {failed} comparison(s) missing, outside the tolerance or wrongly listed")


if __name__ == "__main__":
    sys.exit(main())
