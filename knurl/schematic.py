import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# kit devices that the ngspice models hold as subcircuits, with their terminal counts
DEVICES = {"sg13_lv_nmos": 4, "rppd": 3}


class SchematicError(Exception):
    pass


def spice_from_cdl(text):
    """An ngspice subcircuit from a cell's hand-written CDL.

    MOS devices and rppd resistors, both in the kit's CDL form with every terminal, become
    calls of the kit's model subcircuits.
    """
    lines = []
    inside = False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if inside:
                raise SchematicError(f"line {number}: nested .subckt")
            inside = True
            lines.append(line)
            continue
        if head == ".ends":
            if not inside:
                raise SchematicError(f"line {number}: .ends without .subckt")
            inside = False
            lines.append(line)
            continue
        if not inside:
            raise SchematicError(f"line {number}: device outside a subcircuit")
        model_at = next((index for index, word in enumerate(words) if word.lower() in DEVICES), None)
        if model_at is None:
            raise SchematicError(f"line {number}: no kit device in {line!r}")
        model = words[model_at].lower()
        nodes = words[1:model_at]
        parameters = [word for word in words[model_at + 1:] if not re.fullmatch(r"m=1", word, re.I)]
        if len(nodes) != DEVICES[model]:
            raise SchematicError(f"line {number}: {model} needs {DEVICES[model]} terminals, found {len(nodes)}")
        name = words[0] if words[0][0] in "xX" else f"X{words[0]}"
        lines.append(" ".join([name] + nodes + [model] + parameters))
    if inside or not lines:
        raise SchematicError("the CDL holds no closed subcircuit")
    return "\n".join(lines) + "\n"


def write(cell, out_dir, cdl_dir=ROOT / "cells"):
    source = Path(cdl_dir) / f"{cell}.cdl"
    if not source.is_file():
        raise SchematicError(f"no schematic {source}")
    path = Path(out_dir) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {cell} schematic\n" + spice_from_cdl(source.read_text()))
    return path
