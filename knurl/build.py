import argparse
import importlib.util
import sys
from pathlib import Path

import gdstk

from knurl import rules as kit_rules

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["cml_latch"]


def load_cell(name):
    path = ROOT / "cells" / f"{name}.py"
    if not path.is_file():
        raise SystemExit(f"no layout source for cell {name}: {path}")
    spec = importlib.util.spec_from_file_location(f"cells.{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_gds(name, out_dir, rules):
    canvas = load_cell(name).build(rules)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{name}.gds"
    library.write_gds(path)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS of each cell")
    parser.add_argument("cells", nargs="*", default=CELLS)
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args(argv)
    rules = kit_rules.load()
    for name in args.cells:
        print(write_gds(name, Path(args.out), rules))


if __name__ == "__main__":
    sys.exit(main())
