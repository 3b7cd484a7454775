import argparse
import re
import sys
from pathlib import Path

from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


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


def read_netlist(path, cell):
    """Ports of the cell and its capacitance between each pair of nets, in farads."""
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"no extracted netlist {path}")
    ports = None
    coupling = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if len(words) < 2 or words[1] != cell:
                raise SymmetryError(f"{path} holds subcircuit {words[1:2]}, not {cell}")
            ports = words[2:]
        elif words[0][0] in "cC":
            if len(words) != 4:
                raise SymmetryError(f"capacitor line not understood: {line.strip()}")
            key = frozenset((words[1], words[2]))
            coupling[key] = coupling.get(key, 0.0) + value(words[3])
    if ports is None:
        raise SymmetryError(f"{path} has no .subckt line")
    if not coupling:
        raise SymmetryError(f"{path} has no capacitors, so nothing can be compared")
    return ports, coupling


def pairs(ports):
    return [(port, f"{port}_N") for port in ports if f"{port}_N" in ports]


def compare(ports, coupling, rails, tolerance_pct):
    """One row per pair and rail: (true net, complement, rail, C true, C complement, mismatch %, met)."""
    missing = [rail for rail in rails if rail not in ports]
    if missing:
        raise SymmetryError(f"rails {missing} are not ports of the cell")
    found = pairs(ports)
    if not found:
        raise SymmetryError("the cell has no differential pair to compare")
    rows = []
    for true_net, complement in found:
        for rail in rails:
            first = coupling.get(frozenset((true_net, rail)), 0.0)
            second = coupling.get(frozenset((complement, rail)), 0.0)
            largest = max(first, second)
            mismatch = 0.0 if largest == 0 else abs(first - second) / largest * 100
            # rounded so that a mismatch equal to the tolerance is not lost to float error
            rows.append((true_net, complement, rail, first, second, mismatch, round(mismatch, 9) <= tolerance_pct))
    return rows


def listed_misses(path):
    """Keys of the pending rows that name a symmetry item: library:symmetry:CELL:PAIR:RAIL."""
    if path is None:
        return set()
    path = Path(path)
    if not path.is_file():
        raise SymmetryError(f"no pending list {path}")
    keys = set()
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("library:symmetry:"):
            if len(words) < 2:
                raise SymmetryError(f"pending row {words[0]} has no reason")
            keys.add(words[0])
    return keys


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
            for true_net, complement, rail, first, second, mismatch, met in compare(
                    ports, coupling, spec.symmetry_rails, spec.symmetry_pct):
                key = item_key(cell, true_net, complement, rail)
                verdict = "met " if met else ("miss" if key in listed else "FAIL")
                print(f"{verdict} {cell} {true_net}/{complement} to {rail}: "
                      f"{first * 1e15:.3f} / {second * 1e15:.3f} fF, {mismatch:.1f}% (at most {spec.symmetry_pct:g}%)")
                if met and key in listed:
                    print(f"FAIL pending row {key} lists an item that is met; remove the row")
                    failed += 1
                failed += verdict == "FAIL"
    except (SymmetryError, cml_spec.SpecError) as error:
        raise SystemExit(f"symmetry: {error}")
    if failed:
        raise SystemExit(f"symmetry: {failed} comparison(s) outside the tolerance or wrongly listed")


if __name__ == "__main__":
    sys.exit(main())
