import argparse
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import gdstk

from knurl import ngspice, rules as kit_rules, symmetry
from knurl.devices import GRID, Canvas

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "channel.toml"
RUNS = ROOT / "build" / "channel"
MAGIC = "magic"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
STACK = "libs.tech/parasitics/itf/sg13g2_typ.itf"

LAYER = "Metal3"
TRACK_PITCH = 0.42
LENGTHS = (50.0, 100.0)
# tracks from a pair's true line to its complement
VARIANTS = {"spaced": 2, "adjacent": 1}
NOTES = {
    "spaced": "true and complement one free track apart, as the router draws them",
    "adjacent": "complement on the adjacent track, for comparison only",
}
# tracks from a pair's outer line to the nearest line of the next pair
PAIR_GAP = 2
PAIRS = ("lower", "centre", "upper")
TRUE, COMPLEMENT = "centre_true", "centre_complement"
GROUND_NAMES = {"sub", "sub!", "vsubs", "0", "gnd"}
GROUND = "ground"
FIGURES = ("ground", "pair_coupling", "neighbour_coupling", "effective")
# finding 19 of the design review, parallel 0.2 um Metal3 lines
REVIEW = {"spaced": 0.063, "adjacent": 0.209}
# a hand estimate off by a factor of two or more stops the run
AGREEMENT = 1.5
EPSILON_0 = 8.854e-3  # fF/um



class ChannelError(Exception):
    pass


def trunk_width(rules):
    """Metal3 trunks are drawn at the kit's least width, the template naming none for Metal3."""
    return rules["Mn_a"]


def check_length(length):
    if isinstance(length, bool) or not isinstance(length, (int, float)) or not math.isfinite(length):
        raise ChannelError(f"trunk length {length!r} is not a number")
    if length <= 0:
        raise ChannelError(f"trunk length must be positive, got {length}")
    if abs(length / GRID - round(length / GRID)) > 1e-6:
        raise ChannelError(f"trunk length {length} um is off the {GRID} um grid")
    return float(length)


def check_lengths(lengths):
    short, long = (check_length(length) for length in lengths)
    if long <= short:
        raise ChannelError(f"lengths must rise, got {short} and {long} um")
    return short, long


def tracks(variant):
    """Track index of every line: the measured pair in the middle, a whole pair on each side."""
    if variant not in VARIANTS:
        raise ChannelError(f"unknown channel variant {variant!r}, expected one of {sorted(VARIANTS)}")
    separation = VARIANTS[variant]
    step = separation + PAIR_GAP
    found = {}
    for index, pair in enumerate(PAIRS):
        found[f"{pair}_true"] = (index - 1) * step
        found[f"{pair}_complement"] = (index - 1) * step + separation
    return found


def structure(variant, length, rules):
    length = check_length(length)
    width = trunk_width(rules)
    spacing = min(VARIANTS.values()) * TRACK_PITCH - width
    if spacing < rules["Mn_b"] - 1e-9:
        raise ChannelError(f"{LAYER} trunks {width} um wide leave {spacing:.3f} um between tracks, "
                           f"below the kit's {rules['Mn_b']} um")
    canvas = Canvas(f"channel_{variant}_{round(length * 1000)}nm")
    for net, track in tracks(variant).items():
        y = track * TRACK_PITCH
        canvas.rect(f"{LAYER}.drawing", 0, y - width / 2, length, y + width / 2)
        canvas.label(f"{LAYER}.text", net, length / 2, y)
    return canvas.cell


def write_gds(cell, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    path = Path(folder) / f"{cell.name}.gds"
    library.write_gds(path)
    return path


def script(gds, cell):
    return "\n".join([
        f"gds read {{{gds}}}",
        f"load {{{cell}}}",
        "select top cell",
        "extract no resistance",
        "extract do capacitance",
        "extract do coupling",
        "extract all",
        "ext2spice format ngspice",
        "ext2spice cthresh 0",
        "ext2spice extresist off",
        f"ext2spice -o {{{cell}.spice}}",
        "quit -noprompt",
        "",
    ])


def kit_file(relative, what, pdk_root=None):
    try:
        root = Path(pdk_root or ngspice.pdk_root())
    except ngspice.SpiceError as error:
        raise ChannelError(str(error)) from None
    path = root / kit_rules.KIT / relative
    if not path.is_file():
        raise ChannelError(f"the kit's {what} is missing: {path}")
    return path


def magicrc(pdk_root=None):
    return kit_file(MAGICRC, "Magic startup file", pdk_root)


def magic_version(magic=MAGIC):
    if shutil.which(magic) is None:
        raise ChannelError(f"Magic ({magic}) is not on PATH")
    result = subprocess.run([magic, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            timeout=60)
    version = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", version):
        raise ChannelError(f"Magic gave no version: {(result.stdout + result.stderr).strip()!r}")
    return version


def extract(cell, folder, magic=MAGIC, pdk_root=None):
    """Extract one structure in a fresh folder; returns the netlist and Magic's run time in seconds."""
    rc = magicrc(pdk_root)
    if shutil.which(magic) is None:
        raise ChannelError(f"Magic ({magic}) is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    gds = write_gds(cell, folder)
    (folder / "extract.tcl").write_text(script(gds.name, cell.name))

    # Magic carries on past a failed command and still exits 0, so the netlist is the verdict
    start = time.monotonic()
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=300)
    seconds = time.monotonic() - start
    log = result.stdout + result.stderr
    (folder / "magic.log").write_text(log)
    netlist = folder / f"{cell.name}.spice"
    if result.returncode != 0 or not netlist.is_file():
        tail = " | ".join(log.strip().splitlines()[-3:])
        raise ChannelError(f"Magic wrote no netlist in {folder} (exit {result.returncode}): {tail}")
    return netlist, seconds


def femtofarads(text):
    try:
        return symmetry.value(text) * 1e15
    except symmetry.SymmetryError:
        raise ChannelError(f"capacitor value {text!r} is not understood") from None


def capacitances(path, nets):
    """Capacitance in fF between each pair of nets, and from each net to the substrate (GROUND)."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"no extracted netlist {path}")
    spelled = {net.lower(): net for net in nets}
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends", ".end"):
            continue
        if words[0][0] not in "cC" or len(words) != 4:
            raise ChannelError(f"{path}: line not understood: {line.strip()}")
        ends = []
        for node in words[1:3]:
            if node.lower() in spelled:
                ends.append(spelled[node.lower()])
            elif node.lower() in GROUND_NAMES:
                ends.append(GROUND)
            else:
                raise ChannelError(f"{path}: capacitor {words[0]} reaches unknown node {node}")
        value = femtofarads(words[3])
        if not value > 0:
            raise ChannelError(f"{path}: capacitor {words[0]} is not positive: {words[3]}")
        key = frozenset(ends)
        if len(key) != 2:
            raise ChannelError(f"{path}: capacitor {words[0]} joins {ends[0]} to itself")
        found[key] = found.get(key, 0.0) + value
    if not found:
        raise ChannelError(f"{path} holds no capacitors")
    return found


def side(found, net, partner, nets):
    ground = found.get(frozenset((net, GROUND)))
    pair = found.get(frozenset((net, partner)))
    if ground is None or pair is None:
        raise ChannelError(f"no capacitance from {net} to {'the substrate' if ground is None else partner}")
    neighbour = sum(found.get(frozenset((net, other)), 0.0) for other in nets if other not in (net, partner))
    if neighbour == 0:
        raise ChannelError(f"no capacitance from {net} to the next pair")
    return {"ground": ground, "pair_coupling": pair, "neighbour_coupling": neighbour}


def per_um(short, long, lengths, nets):
    """Per-um figures of the centre pair from the netlists of two lengths, ends cancelling."""
    span = lengths[1] - lengths[0]
    short, long = capacitances(short, nets), capacitances(long, nets)
    sides = []
    for net, partner in ((TRUE, COMPLEMENT), (COMPLEMENT, TRUE)):
        first, second = side(short, net, partner, nets), side(long, net, partner, nets)
        figures = {}
        for name in first:
            figures[name] = (second[name] - first[name]) / span
            if not figures[name] > 0:
                raise ChannelError(f"{name} of {net} does not grow with length: "
                                   f"{first[name]:.4g} fF at {lengths[0]} um, {second[name]:.4g} fF at {lengths[1]} um")
        sides.append(figures)

    # both halves of the pair see mirror-image surroundings
    figures = {}
    for name in sides[0]:
        true_side, complement_side = sides[0][name], sides[1][name]
        if abs(true_side - complement_side) > 0.02 * max(true_side, complement_side):
            raise ChannelError(f"{name} differs between the pair's sides: {true_side:.5f} and "
                               f"{complement_side:.5f} fF/um")
        figures[name] = (true_side + complement_side) / 2
    figures["effective"] = figures["ground"] + figures["neighbour_coupling"] + 2 * figures["pair_coupling"]
    return figures


def measure(variant, folder, rules, lengths=LENGTHS, magic=MAGIC, pdk_root=None):
    """Figures in fF/um of one variant, and Magic's time per extraction."""
    lengths = check_lengths(lengths)
    nets = list(tracks(variant))
    netlists, seconds = [], []
    for length in lengths:
        cell = structure(variant, length, rules)
        netlist, took = extract(cell, Path(folder) / cell.name, magic, pdk_root)
        netlists.append(netlist)
        seconds.append(took)
    return per_um(*netlists, lengths, nets), seconds


def plate_height(pdk_root=None, metal=LAYER):
    """Oxide below a metal as a vacuum-equivalent height (sum of thickness over permittivity), in um."""
    path = kit_file(STACK, "layer stack", pdk_root)
    height, below = 0.0, False
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 2:
            continue
        if words[0] == "CONDUCTOR" and words[1] == metal:
            below = True
        elif words[0] == "DIELECTRIC" and below:
            thickness = re.search(r"THICKNESS\s*=\s*([\d.]+)", line)
            permittivity = re.search(r"\bER\s*=\s*([\d.]+)", line)
            if not thickness or not permittivity:
                raise ChannelError(f"{path}: dielectric line not understood: {line.strip()}")
            height += float(thickness.group(1)) / float(permittivity.group(1))
    if not below or height <= 0:
        raise ChannelError(f"{path} has no dielectric under {metal}")
    return height


def ground_estimate(variant, height):
    """Parallel plate with the fringe reaching half way to each neighbouring line.

    Over a dense channel the substrate lies far below compared with the pitch, so every line
    charges the strip of plate between the midpoints to its neighbours.
    """
    positions = sorted(tracks(variant).values())
    index = positions.index(tracks(variant)[TRUE])
    share = (positions[index + 1] - positions[index - 1]) / 2 * TRACK_PITCH
    return EPSILON_0 * share / height


def hand_check(results, height):
    """Ratio of each extracted figure to its hand estimate; a ratio beyond AGREEMENT fails."""
    ratios = {}
    for variant, figures in results.items():
        for name, extracted, estimate in (
                ("ground", figures["ground"], ground_estimate(variant, height)),
                ("pair_coupling", figures["pair_coupling"], REVIEW[variant])):
            ratio = extracted / estimate
            if not 1 / AGREEMENT <= ratio <= AGREEMENT:
                raise ChannelError(f"{variant} {name} of {extracted:.5f} fF/um is {ratio:.2f} times "
                                   f"its estimate of {estimate:.5f} fF/um")
            ratios[(variant, name)] = ratio
    return ratios


def render(results, width, lengths, version, height):
    lines = [
        "# generated by `python3 -m knurl.channel` and must not be edited by hand",
        "# Capacitance per um of the channel's Metal3 trunks, from Magic extractions of the centre pair",
        "# of three pairs over bare substrate, taken as the difference of two lengths so that the line",
        "# ends cancel. The effective figure per side is ground + neighbour_coupling + 2 * pair_coupling,",
        "# because the complement swings against the true line and its coupling is charged twice.",
        "",
        "[geometry]",
        f'layer = "{LAYER}"',
        f"width_um = {width:g}",
        f"track_pitch_um = {TRACK_PITCH:g}",
        f"neighbour_pitch_um = {PAIR_GAP * TRACK_PITCH:g}",
        f"lengths_um = [{lengths[0]:.1f}, {lengths[1]:.1f}]",
        f'magic_version = "{version}"',
    ]
    for variant, figures in results.items():
        lines += [
            "",
            f"[{variant}]",
            f'note = "{NOTES[variant]}"',
            f"pair_pitch_um = {VARIANTS[variant] * TRACK_PITCH:g}",
        ]
        lines += [f"{name}_ff_per_um = {figures[name]:.6f}" for name in FIGURES]
        lines += [
            "# hand checks: plate with fringe to the midpoints, and the design review's coupling",
            f"ground_estimate_ff_per_um = {ground_estimate(variant, height):.6f}",
            f"review_pair_coupling_ff_per_um = {REVIEW[variant]:g}",
        ]
    return "\n".join(lines) + "\n"


def load(path=SPEC):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ChannelError(f"cannot read {path}: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise ChannelError(f"{path} is not TOML: {error}") from None

    def table(name):
        if not isinstance(data.get(name), dict):
            raise ChannelError(f"{path}: table [{name}] is missing")
        return data[name]

    def positive(where, entry, key):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise ChannelError(f"{path}: {where}.{key} is missing or not a positive number: {value!r}")
        return float(value)

    geometry = table("geometry")
    figures = {"geometry": {key: positive("geometry", geometry, key)
                            for key in ("width_um", "track_pitch_um", "neighbour_pitch_um")}}
    lengths = geometry.get("lengths_um")
    if not isinstance(lengths, list) or len(lengths) != 2:
        raise ChannelError(f"{path}: geometry.lengths_um is missing or not two lengths")
    figures["geometry"]["lengths_um"] = check_lengths(lengths)
    for key in ("layer", "magic_version"):
        if not isinstance(geometry.get(key), str):
            raise ChannelError(f"{path}: geometry.{key} is missing or not text")
        figures["geometry"][key] = geometry[key]
    for variant in VARIANTS:
        entry = table(variant)
        keys = ["pair_pitch_um"] + [f"{name}_ff_per_um" for name in FIGURES]
        keys += ["ground_estimate_ff_per_um", "review_pair_coupling_ff_per_um"]
        figures[variant] = {key: positive(variant, entry, key) for key in keys}
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="extract the channel's trunk capacitance per um with Magic")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(SPEC))
    args = parser.parse_args(argv)
    try:
        rules = kit_rules.load()
        version = magic_version()
        height = plate_height()
        results = {}
        for variant in VARIANTS:
            results[variant], seconds = measure(variant, Path(args.runs), rules)
            for length, took in zip(LENGTHS, seconds):
                print(f"{variant} {length:g} um: Magic took {took:.2f} s")
        ratios = hand_check(results, height)
    except (ChannelError, kit_rules.RuleError) as error:
        raise SystemExit(f"channel: {error}") from None

    for (variant, name), ratio in ratios.items():
        print(f"{variant} {name}: {results[variant][name]:.5f} fF/um, {ratio:.2f} times the estimate")
    Path(args.out).write_text(render(results, trunk_width(rules), LENGTHS, version, height))
    print(f"wrote {args.out}")


if __name__ == "__main__":
    sys.exit(main())
