import argparse
import json
import math
import sys
from pathlib import Path

from knurl import config, ngspice
from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "knurl.toml"

# bench figure -> key of the cell's least values with rppd at bcs (least_keys for other corners)
LEAST_AT_CASE = {"tail_vds_v": "tail_vds_v", "tail_ua": "tail_current_ua", "swing_mv": "swing_bcs_mv",
                 "buffer_tail_vds_v": "buffer_tail_vds_v", "buffer_ua": "buffer_current_ua",
                 "lc_shift_mv": "lc_shift_mv"}

# judged figure -> the figures that it is the least of: the latches of the flip-flop and the
# buffer's off output with the clock high and low
LC_SHIFTS = {"lc_shift_mv": ("lc_shift_high_mv", "lc_shift_low_mv")}
LATCH_FIGURES = {
    "tail_vds_v": ("tail_vds_master_v", "tail_vds_slave_v"),
    "tail_ua": ("tail_master_ua", "tail_slave_ua"),
    "swing_mv": ("swing_master_low_mv", "swing_master_high_mv", "swing_slave_low_mv", "swing_slave_high_mv"),
}
# the flip-flop with the merged AND: each latch's swing in every state of A and B, taken in the
# sense of A·B, with the clock high and low; the master's swing for A·B = 1 and A·B = 0 apart
AND_STATES = ("a1b1", "a0b1", "a1b0", "a0b0")


def state_swings(latch, states):
    return tuple(f"swing_{latch}_{state}_{clock}_mv" for state in states for clock in ("high", "low"))


AND_FIGURES = {
    "tail_vds_v": LATCH_FIGURES["tail_vds_v"],
    "tail_ua": LATCH_FIGURES["tail_ua"],
    "swing_one_mv": state_swings("master", AND_STATES[:1]),
    "swing_zero_mv": state_swings("master", AND_STATES[1:]),
    "swing_slave_mv": state_swings("slave", AND_STATES),
    "swing_mv": ("swing_one_mv", "swing_zero_mv", "swing_slave_mv"),
}
LEAST_OF = {"cml_latch": LC_SHIFTS, "cml_dff": {**LATCH_FIGURES, **LC_SHIFTS},
            "cml_dffand": {**AND_FIGURES, **LC_SHIFTS}}

# parts of the cell's supply current, each read from copies of its own resistors
SUPPLY_PARTS = {"cml_latch": ("tail_ua", "buffer_ua"), "cml_dff": ("tail_master_ua", "tail_slave_ua", "buffer_ua"),
                "cml_dffand": ("tail_master_ua", "tail_slave_ua", "buffer_ua")}

# nets inside the cell that its bench reads by name
BUFFER_NETS = ("TB", "CMB", "CKI", "CKI_N")
INTERNAL_NETS = {"cml_latch": ("TAIL",) + BUFFER_NETS, "cml_dff": ("TM", "TS", "M", "M_N") + BUFFER_NETS,
                 "cml_dffand": ("TM", "TS", "M", "M_N") + BUFFER_NETS}

# share of the cell's supply current by which its parts may miss it
SPLIT_SHARE = 0.01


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


def missing_nets(netlist, cell, names):
    """Nets of names that no element line of the cell's subcircuit connects to."""
    nets = set()
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            nets.update(word.upper() for word in words[2:] if inside)
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xmrcdl":
            nets.update(word.upper() for word in words[1:] if "=" not in word)
    return [name for name in names if name.upper() not in nets]


def least_of(figures, parts):
    """Each judged figure must be the least of its parts, as the bench printed them."""
    for figure, names in parts.items():
        missing = [name for name in (figure,) + tuple(names) if name not in figures]
        if missing:
            raise BenchError(f"the run did not print {' '.join(missing)}")
        least = min(figures[name] for name in names)
        if not math.isclose(figures[figure], least, rel_tol=1e-9, abs_tol=1e-12):
            raise BenchError(f"{figure} = {figures[figure]:.6g} is not the least of {', '.join(names)} "
                             f"({least:.6g})")


def supply_split(figures, parts, share=SPLIT_SHARE):
    """The currents of the cell's parts, read from copies of their resistors, must add up to the cell's own."""
    names = tuple(parts) + ("cell_ua",)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"the run did not print {' '.join(missing)}")
    total = sum(figures[name] for name in parts)
    cell = figures["cell_ua"]
    if not abs(total - cell) <= share * abs(cell):
        raise BenchError(f"{' + '.join(parts)} add up to {total:.6g} uA but the cell draws {cell:.6g} uA: "
                         f"the resistor copies of the bench differ from the cell's resistors")


def least_keys(corner):
    """Least value key of each judged figure; the swing has its own least with rppd at bcs."""
    keys = dict(LEAST_AT_CASE)
    if corner.res != "bcs":
        keys["swing_mv"] = "swing_mv"
    return keys


def judge(figures, least, keys=LEAST_AT_CASE):
    """Each figure that has a least value at this case, as (name, value, least, met)."""
    rows = []
    for figure, key in keys.items():
        if key not in least:
            raise BenchError(f"no least value {key} for figure {figure}")
        if figure not in figures:
            raise BenchError(f"the run did not print {figure}")
        rows.append((figure, figures[figure], least[key], figures[figure] >= least[key]))
    return rows


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def record(cell, case, bench, netlist, figures, rows):
    """What one run of the bench printed and how its figures were judged, as written to CASE.json."""
    return {
        "generated_by": f"knurl/dcbench.py (python3 -m knurl.dcbench {cell})",
        "cell": cell,
        "case": case.name,
        "process": case.process,
        "vdd": case.vdd,
        "temp": case.temp,
        "res": case.res,
        "bench": relative(bench),
        "netlist": relative(netlist),
        "figures": figures,
        "judged": {figure: {"value": value, "least": least, "met": met} for figure, value, least, met in rows},
    }


def cases_of(spec, names=None):
    """The named cases, or by default every corner and then every extra DC case."""
    if names:
        return [spec.corner(name) for name in names]
    if not spec.dc_cases:
        raise BenchError("spec has no [[dc_case]] entries")
    return list(spec.corners) + list(spec.dc_cases)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run a cell's DC bench at the specification's corners and extra "
                                                 "DC cases")
    parser.add_argument("cell")
    parser.add_argument("--bench", default=None)
    parser.add_argument("--netlist", default=None, help="cell netlist (default: the extracted one)")
    parser.add_argument("--case", action="append", default=None,
                        help="corner or DC case of the specification, repeatable (default: every corner and DC case)")
    parser.add_argument("--out", default=str(ROOT / "build" / "dc"))
    args = parser.parse_args(argv)
    try:
        pdk_root = ngspice.pdk_root()
        spec = cml_spec.load()
        if args.cell not in spec.least:
            raise BenchError(f"spec has no least values for {args.cell}")
        if args.cell not in SUPPLY_PARTS:
            raise BenchError(f"no DC bench figures are known for {args.cell}")
        bench = Path(args.bench or ROOT / "benches" / f"{args.cell.removeprefix('cml_')}_dc.sp")
        netlist = Path(args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice")
        if not netlist.is_file():
            if args.netlist:
                raise BenchError(f"no netlist {netlist}")
            raise BenchError(f"no extracted netlist {netlist}; run signoff extract first")
        missing = missing_nets(netlist, args.cell, INTERNAL_NETS[args.cell])
        if missing:
            raise BenchError(f"{netlist} has no net {' '.join(missing)} in {args.cell}, which the bench reads")
        cases = cases_of(spec, args.case)

        # a failed run must not leave the figures of an earlier one behind
        results = {case.name: Path(args.out) / args.cell / f"{case.name}.json" for case in cases}
        for result in results.values():
            result.unlink(missing_ok=True)

        failed = 0
        for case in cases:
            deck = deck_text(bench, netlist, case, pdk_root, spice_includes())
            figures = run(deck, Path(args.out) / args.cell / case.name, pdk_root)
            print(f"{args.cell} {bench.stem} at {case.name}: "
                  + ", ".join(f"{name} = {value:.4g}" for name, value in figures.items()))
            least_of(figures, LEAST_OF[args.cell])
            supply_split(figures, SUPPLY_PARTS[args.cell])
            rows = judge(figures, spec.least[args.cell], least_keys(case))
            for figure, value, least, met in rows:
                print(f"  {'met ' if met else 'FAIL'} {figure} {value:.4g} (least {least:g})")
                failed += not met
            written = record(args.cell, case, bench, netlist, figures, rows)
            results[case.name].write_text(json.dumps(written, indent=1) + "\n")
    except (BenchError, cml_spec.SpecError) as error:
        raise SystemExit(f"dcbench: {error}")
    if failed:
        raise SystemExit(f"dcbench: {failed} figure(s) below their least value")


if __name__ == "__main__":
    sys.exit(main())
