import argparse
import sys
from pathlib import Path

from knurl import ngspice, pairs, schematic
from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent

# hold pair and loads of each cell, by CDL device name
HOLD = {"cml_latch": {"pair": ("ML", "MLN"), "loads": ("RRL", "RRR")}}
STEP_MV = 1.0
FIGURES = ("loop_gain", "load_ohms", "common_v", "output_v", "tail_v")


class LoopError(Exception):
    pass


def hold_devices(cell, cdl_dir=ROOT / "cells"):
    """The CDL lines of the hold pair and its loads, as ngspice calls of the kit's models."""
    if cell not in HOLD:
        raise LoopError(f"no hold pair is named for {cell}")
    source = Path(cdl_dir) / f"{cell}.cdl"
    if not source.is_file():
        raise LoopError(f"no schematic {source}")
    calls = {line.split()[0][1:]: line.split() for line in
             schematic.spice_from_cdl(source.read_text()).splitlines()[1:-1]}
    wanted = HOLD[cell]["pair"] + HOLD[cell]["loads"]
    missing = [name for name in wanted if name not in calls]
    if missing:
        raise LoopError(f"{source} has no devices {missing}")
    return [calls[name] for name in wanted]


def sized_devices(hold_um, load):
    """A hold pair of hold_um per device and its rppd loads (width, length), in the CDL's form."""
    count, _ = pairs.fingers(hold_um)
    mos = ["sg13_lv_nmos", f"w={hold_um:g}u", "l=0.13u", f"ng={count}"]
    resistor = ["rppd", f"w={load[0]:g}u", f"l={load[1]:g}u"]
    return [["XML", "Q_N", "Q", "SB", "VSS"] + mos, ["XMLN", "Q", "Q_N", "SB", "VSS"] + mos,
            ["XRRL", "VDD", "Q_N", "VSS"] + resistor, ["XRRR", "VDD", "Q", "VSS"] + resistor]


def deck(cell, corner, i0_ua, root=None, cdl_dir=ROOT / "cells", devices=None):
    """The hold pair on an ideal tail of I0, its gates at the output common mode plus a
    differential step; the loop gain is the output difference over the gate difference."""
    first, second, left, right = devices or hold_devices(cell, cdl_dir)
    # outputs of the pair: the drain of each device, the gate of the other
    out_a, out_b = first[1], second[1]
    if first[2] != out_b or second[2] != out_a:
        raise LoopError(f"{cell}: {first[0]} and {second[0]} are not cross-coupled")
    mos = " ".join(first[5:])
    twin = " ".join(second[5:])
    return "\n".join([f"* {cell} hold-pair loop gain at {corner.name}"] + ngspice.header(corner, root) + [
        "Vdd vdd 0 {vdd}",
        f"Itail tail 0 {i0_ua:g}u",
        f"XLA vdd a 0 {' '.join(left[4:])}" if left[1] == "VDD" else f"XLA a vdd 0 {' '.join(left[4:])}",
        f"XLB vdd b 0 {' '.join(right[4:])}" if right[1] == "VDD" else f"XLB b vdd 0 {' '.join(right[4:])}",
        f"XMA a gb tail 0 {mos}",
        f"XMB b ga tail 0 {twin}",
        "Ecm cm 0 value={(v(a) + v(b)) / 2}",
        "Vstep step 0 0",
        "Ega ga cm step 0 0.5",
        "Egb gb cm step 0 -0.5",
        ".control",
        f"dc Vstep -{STEP_MV:g}m {STEP_MV:g}m {STEP_MV:g}m",
        "let gain = (v(a)[2] - v(b)[2] - v(a)[0] + v(b)[0]) / (v(ga)[2] - v(gb)[2] - v(ga)[0] + v(gb)[0])",
        f"let load_ohms = (v(vdd)[1] - v(a)[1]) / {i0_ua / 2:g}e-6",
        "let common_v = v(cm)[1]",
        "let output_v = v(a)[1]",
        "let tail_v = v(tail)[1]",
        "echo \"loop_gain = $&gain\"",
        "echo \"load_ohms = $&load_ohms\"",
        "echo \"common_v = $&common_v\"",
        "echo \"output_v = $&output_v\"",
        "echo \"tail_v = $&tail_v\"",
        ".endc",
        ".end", ""])


def measure(cell, corner, i0_ua, folder, root=None, devices=None):
    figures = ngspice.parse_figures(ngspice.run(deck(cell, corner, i0_ua, root, devices=devices), folder, root))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise LoopError(f"the run at {corner.name} did not print {missing}")
    return figures


def scaled(figures, i0_ua, least_swing_mv):
    """Loop gain scaled from the swing that the loads give, I0 times their resistance, to the least
    swing, since the gain of the pair is gm over I0 times the swing."""
    swing_mv = figures["load_ohms"] * i0_ua * 1e-3
    if not swing_mv > 0:
        raise LoopError(f"the loads give no swing: {figures['load_ohms']!r} ohm")
    return figures["loop_gain"] * least_swing_mv / swing_mv


def bound(i0_ua, hold_um, load, folder, case="slow_rppd_bcs"):
    """Loop gain of a sized hold pair at ss with rppd bcs, scaled to the least swing of cml_latch at
    that case; returns (scaled, raw figures)."""
    spec = cml_spec.load()
    corner = spec.corner(case)
    least = spec.least["cml_latch"]["swing_bcs_mv" if corner.res == "bcs" else "swing_mv"]
    figures = measure("sized", corner, i0_ua, folder, devices=sized_devices(hold_um, load))
    return scaled(figures, i0_ua, least), figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="loop gain of a cell's cross-coupled hold pair at the slow cases")
    parser.add_argument("cell")
    parser.add_argument("--cases", nargs="+", default=["slow_1p08V_125C", "slow_rppd_bcs"])
    parser.add_argument("--out", default=str(ROOT / "build" / "loopgain"))
    args = parser.parse_args(argv)
    try:
        spec = cml_spec.load()
        for name in args.cases:
            corner = spec.corner(name)
            figures = measure(args.cell, corner, spec.i0_ua, Path(args.out) / args.cell / name)
            least = spec.least[args.cell]["swing_bcs_mv" if corner.res == "bcs" else "swing_mv"]
            print(f"{args.cell} loop gain at {name}: {figures['loop_gain']:.3f} "
                  f"(I0 {spec.i0_ua:g} uA, load {figures['load_ohms']:.0f} ohm, gates at {figures['common_v']:.3f} V), "
                  f"{scaled(figures, spec.i0_ua, least):.3f} scaled to the least swing of {least:g} mV")
    except (LoopError, ngspice.SpiceError, schematic.SchematicError, cml_spec.SpecError) as error:
        raise SystemExit(f"loopgain: {error}")


if __name__ == "__main__":
    sys.exit(main())
