import argparse
import sys
from pathlib import Path

from knurl import config, ngspice
from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "knurl.toml"

# bench figure -> key of the cell's least values at a DC case
LEAST_AT_CASE = {"tail_vds_v": "tail_vds_v", "tail_ua": "tail_current_ua", "swing_mv": "swing_bcs_mv"}


BenchError = ngspice.SpiceError
header = ngspice.header
parse_figures = ngspice.parse_figures


def spice_includes(path=CONFIG):
    """Files that signoff includes in every simulation, from the [spice] table of the configuration."""
    try:
        return config.includes(config.load(path))
    except config.ConfigError as error:
        raise BenchError(str(error)) from None


def deck_text(bench, netlist, corner, pdk_root, includes=()):
    lines = Path(bench).read_text().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BenchError(f"{bench} has no title line")
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    title = f"* {Path(bench).stem} at {corner.name}"
    sources = [f".include {Path(path).resolve()}" for path in list(includes) + [netlist]]
    return "\n".join([title] + header(corner, pdk_root) + sources + body + [".end", ""])


def run(deck, folder, pdk_root):
    return parse_figures(ngspice.run(deck, folder, pdk_root))


def judge(figures, least):
    """Each figure that has a least value at this case, as (name, value, least, met)."""
    rows = []
    for figure, key in LEAST_AT_CASE.items():
        if key not in least:
            raise BenchError(f"no least value {key} for figure {figure}")
        if figure not in figures:
            raise BenchError(f"the run did not print {figure}")
        rows.append((figure, figures[figure], least[key], figures[figure] >= least[key]))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a cell's DC bench at the specification's extra DC cases")
    parser.add_argument("cell")
    parser.add_argument("--bench", default=None)
    parser.add_argument("--out", default=str(ROOT / "build" / "dc"))
    args = parser.parse_args(argv)
    try:
        pdk_root = ngspice.pdk_root()
        spec = cml_spec.load()
        if args.cell not in spec.least:
            raise BenchError(f"spec has no least values for {args.cell}")
        bench = Path(args.bench or ROOT / "benches" / f"{args.cell.removeprefix('cml_')}_dc.sp")
        netlist = ROOT / "build" / "extracted" / f"{args.cell}.spice"
        if not netlist.is_file():
            raise BenchError(f"no extracted netlist {netlist}; run signoff extract first")
        if not spec.dc_cases:
            raise BenchError("spec has no [[dc_case]] entries")
        failed = 0
        for case in spec.dc_cases:
            deck = deck_text(bench, netlist, case, pdk_root, spice_includes())
            figures = run(deck, Path(args.out) / args.cell / case.name, pdk_root)
            print(f"{args.cell} {bench.stem} at {case.name}: "
                  + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
            for figure, value, least, met in judge(figures, spec.least[args.cell]):
                print(f"  {'met ' if met else 'FAIL'} {figure} {value:.4g} (least {least:g})")
                failed += not met
    except (BenchError, cml_spec.SpecError) as error:
        raise SystemExit(f"dcbench: {error}")
    if failed:
        raise SystemExit(f"dcbench: {failed} figure(s) below their least value")


if __name__ == "__main__":
    sys.exit(main())
