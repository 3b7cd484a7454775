import functools
import math
import os
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

from knurl import build, channel, floorplan, measure, ngspice, pairs, rules as kit_rules, sweep, symmetry, template
from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted"
SLOW = "slow_1p08V_125C"

FORMS = {"one_row": 1, "two_rows": 2}
DEVICE_FORMS = ("multiplier", "fingers")
GATE_UM = 0.13

# junction lengths of the nmos primitive: a shared diffusion is split between two fingers
INNER_DIFFUSION_UM = 0.19
END_DIFFUSION_UM = 0.34

LATCH_PORTS = ("D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VDD", "VSS")
BUFFER_PORTS = ("A", "A_N", "Y", "Y_N", "VBN", "VDD", "VSS")
FLOP_PORTS = ("CK", "CK_N", "Q", "Q_N", "M", "M_N", "CKI", "CKI_N", "TM", "VBN", "VDD", "VSS")
RAILS = ("VDD", "VSS", "VBN")

# nets that the extraction of each drawn cell names; any other net is floating metal
BUFFER_NETS = {"CKI", "CKI_N", "TB", "CMB"}
DRAWN_NETS = {
    "cml_latch": set(LATCH_PORTS) | {"SA", "SB", "TAIL"} | BUFFER_NETS,
    "cml_dff": ({"D", "D_N", "CK", "CK_N", "Q", "Q_N", "M", "M_N", "SAM", "SBM", "TM", "SAS", "SBS", "TS"} | set(RAILS)
                | BUFFER_NETS),
}
# a latch without a clock buffer takes the drawn latch's buffer outputs as its clock, and the
# drawn buffer's input and inner nets as ground
BARE_LATCH = {"CK": "VSS", "CK_N": "VSS", "CKI": "CK", "CKI_N": "CK_N", "TB": "VSS", "CMB": "VSS"}

# buffers of the slice: tail current in units of I0 (None: the flip-flop's share) and output class
BUFFERS = {"input": 2.0, "clock": None, "output": 1.0}

POINT_KEYS = ("i0_ua", "swing_mv", "input_um", "a_um", "b_um", "clock_um", "hold_um_per_ua", "buffer_share",
              "shift_mv")
NUMBERS = POINT_KEYS + ("design_ghz", "resolution_ghz", "output_load_ff", "calibration_pct", "sine_amplitude_mv",
                        "least_loop_gain")
COUNTS = ("start_cycles", "settle_periods", "count_periods")
TABLES = ("dynamic", "classes", "search", "sensitivity")


class SliceError(Exception):
    pass


def settings(path=cml_spec.SPEC):
    """The [sizing] table of spec/cml.toml, checked."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SliceError(f"cannot read {path}: {error}") from None
    table = data.get("sizing")
    if not isinstance(table, dict):
        raise SliceError(f"{path} has no [sizing] table")
    for key in NUMBERS + COUNTS + TABLES + ("form", "grid_ghz"):
        if key not in table:
            raise SliceError(f"[sizing] has no {key}")
    for key in NUMBERS:
        value = table[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SliceError(f"sizing.{key} is not a number above zero: {value!r}")
    for key in COUNTS:
        if isinstance(table[key], bool) or not isinstance(table[key], int) or table[key] < 0:
            raise SliceError(f"sizing.{key} is not a whole number: {table[key]!r}")
    for key in TABLES:
        if not isinstance(table[key], dict):
            raise SliceError(f"sizing.{key} is not a table")
    if not isinstance(table.get("nearest"), bool):
        raise SliceError(f"sizing.nearest must be true or false, found {table.get('nearest')!r}")
    if table["form"] not in FORMS:
        raise SliceError(f"sizing.form must be one of {sorted(FORMS)}, found {table['form']!r}")
    grid = table["grid_ghz"]
    if (not isinstance(grid, list) or len(grid) < 2 or grid[0] <= 0
            or any(second <= first for first, second in zip(grid, grid[1:]))):
        raise SliceError("sizing.grid_ghz must be two or more rising frequencies above zero")
    for needed in (2.0, table["design_ghz"]):
        if not any(abs(value - needed) < 1e-9 for value in grid):
            raise SliceError(f"sizing.grid_ghz must hold {needed:g} GHz")
    if table["sine_amplitude_mv"] > table["swing_mv"] / 2 + 1e-9:
        raise SliceError("sizing.sine_amplitude_mv reaches above VDD: at most half the swing")
    return table


# the point

@dataclass(frozen=True)
class Point:
    """I0, swing, the widths of the latch data pairs, the merged AND's A and B pairs and the clock
    pairs, the hold pair density, the flip-flop clock buffer's current as a share of I0 and the LC
    shift that its common-mode resistor makes at slow with rppd wcs, and the cell form."""
    i0_ua: float
    swing_mv: float
    input_um: float
    a_um: float
    b_um: float
    clock_um: float
    hold_um_per_ua: float
    buffer_share: float
    shift_mv: float
    form: str = "one_row"

    def __post_init__(self):
        if self.form not in FORMS:
            raise SliceError(f"cell form must be one of {sorted(FORMS)}, found {self.form!r}")
        for key in POINT_KEYS:
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
                raise SliceError(f"point {key} must be above zero, found {value!r}")

    def label(self):
        return (f"i{self.i0_ua:g}_s{self.swing_mv:g}_d{self.input_um:g}_a{self.a_um:g}_b{self.b_um:g}_"
                f"ck{self.clock_um:g}_h{self.hold_um_per_ua:g}_cb{self.buffer_share:g}_lc{self.shift_mv:g}_"
                f"r{FORMS[self.form]}")


def chosen_point(table=None):
    table = table or settings()
    return Point(*(float(table[key]) for key in POINT_KEYS), table["form"])


def drawn_point(path=cml_spec.SPEC):
    """The point of [bias] in spec/cml.toml, at which the cells are drawn, in one row, with the
    merged AND's A and B pairs of [bias]."""
    at = pairs.point(path)
    bias = tomllib.loads(Path(path).read_text())["bias"]
    a_um, b_um = (round(cml_spec.number(bias, key, "bias", 0, 1, low_open=True) * at.i0_ua, 4)
                  for key in ("a_um_per_ua", "b_um_per_ua"))
    input_um = round(at.input_um_per_ua * at.i0_ua, 4)
    return Point(at.i0_ua, at.swing_mv, input_um, a_um, b_um, round(at.clock_um_per_ua * at.i0_ua, 4),
                 at.hold_um_per_ua, at.buffer_share, at.shift_mv, "one_row")


# devices

fingers = pairs.fingers


def junctions(count, finger):
    """Drain and source junctions (area, perimeter) of each finger. Diffusions alternate source,
    drain, source from one end; a shared one is split between its two fingers, and an end one is
    longer and belongs to its finger alone."""
    def junction(stripe):
        if stripe in (0, count):
            return END_DIFFUSION_UM * finger, 2 * finger + 2 * END_DIFFUSION_UM
        return INNER_DIFFUSION_UM * finger, finger + 2 * INNER_DIFFUSION_UM

    found = []
    for index in range(count):
        drain, source = (index + 1, index) if index % 2 == 0 else (index, index + 1)
        found.append((junction(drain), junction(source)))
    return found


def mos(name, drain, gate, source, width, length, devices="multiplier"):
    """sg13_lv_nmos as fingers of the primitive with pre_layout=0, because the bench adds the drawn
    wiring itself. "fingers" writes one device per finger with its own junctions, as the extraction
    does; "multiplier" writes one finger with m = count and the mean junctions, which sums to the
    same charge and current and runs several times faster. A device with ng fingers simulates
    differently, because the model then treats the fingers as one device."""
    if devices not in DEVICE_FORMS:
        raise SliceError(f"device form must be one of {DEVICE_FORMS}, found {devices!r}")
    count, finger = fingers(width)
    each = junctions(count, finger)
    if devices == "multiplier":
        (drain_area, drain_perimeter), (source_area, source_perimeter) = [
            [sum(values) / count for values in zip(*(entry[side] for entry in each))] for side in (0, 1)]
        return (f"X{name} {drain} {gate} {source} VSS sg13_lv_nmos w={finger:.4g}u l={length:g}u m={count} "
                f"ad={drain_area:.5g}p as={source_area:.5g}p pd={drain_perimeter:.5g}u "
                f"ps={source_perimeter:.5g}u pre_layout=0")
    lines = []
    for index, ((drain_area, drain_perimeter), (source_area, source_perimeter)) in enumerate(each):
        lines.append(f"X{name}_{index} {drain} {gate} {source} VSS sg13_lv_nmos w={finger:.4g}u l={length:g}u "
                     f"ad={drain_area:.5g}p as={source_area:.5g}p pd={drain_perimeter:.5g}u "
                     f"ps={source_perimeter:.5g}u pre_layout=0")
    return "\n".join(lines)


def tail_pair(name, node, width, length, devices="multiplier"):
    """A tail as the pair generator draws it: two mirrored devices of half the width."""
    return "\n".join(mos(f"{name}{side}", node, "VBN", "VSS", width / 2, length, devices) for side in ("L", "R"))


def rppd(name, top, bottom, size):
    width, length = size
    return f"X{name} {top} {bottom} VSS rppd w={width:g}u l={length:g}u"


# sizes

@functools.lru_cache(maxsize=None)
def _rules():
    return kit_rules.load()


def _rppd(ohms, current_ua, corner_name=pairs.TYPICAL):
    try:
        return pairs.rppd_size(ohms, current_ua, pairs.point(), _rules(), corner_name)
    except pairs.PairError as error:
        raise SliceError(str(error)) from None


def nominal_sizes(point):
    """Device sizes at a point, every tail at the tail density of [bias]. Loads give the swing at
    typical; the common-mode resistor of the flip-flop clock buffer gives the LC shift at slow,
    with rppd at its wcs corner."""
    drawn = pairs.point()
    shift_mv = point.shift_mv
    i0 = point.i0_ua
    size = {
        "i0_ua": i0,
        "swing_mv": point.swing_mv,
        "input": point.input_um,
        "clock": point.clock_um,
        "a_pair": point.a_um,
        "b_pair": point.b_um,
        "hold": point.hold_um_per_ua * i0,
        "tail": drawn.tail_um_per_ua * i0,
        "tail_length": drawn.tail_length_um,
        "load": _rppd(point.swing_mv / i0 * 1e3, i0),
        "buffers": {},
    }
    for kind, share in BUFFERS.items():
        current = (point.buffer_share if share is None else share) * i0
        pair = {"input": point.hold_um_per_ua * current, "clock": point.input_um / i0 * current,
                "output": point.input_um}[kind]
        size["buffers"][kind] = {
            "ua": current,
            "pair": pair,
            "tail": drawn.tail_um_per_ua * current,
            "load": _rppd(point.swing_mv / current * 1e3, current),
            "shift": _rppd(shift_mv / current * 1e3, current, SLOW) if kind == "clock" else None,
        }
    return size


TAIL_LOCK = threading.Lock()


def sizes(point):
    """Sizes at a point, with each buffer's tail sized to carry its current at its own
    drain-source voltage at slow (two DC runs)."""
    with TAIL_LOCK:
        return _sizes(point)


@functools.lru_cache(maxsize=None)
def _sizes(point):
    size = nominal_sizes(point)
    for attempt in range(2):
        folder = ROOT / "build" / "sizing" / "tails" / f"{point.label()}_{os.getpid()}" / str(attempt)
        currents = buffer_currents(point, size, folder)
        for kind, found in currents.items():
            entry = size["buffers"][kind]
            entry["tail"] = round(entry["tail"] * entry["ua"] / found, 3)
    return size


def buffer_currents(point, size, folder, corner_name=SLOW):
    """Tail current in uA of each buffer with its input held at the L1 levels."""
    corner = cml_spec.load().corner(corner_name)
    swing = point.swing_mv / 1000
    lines = [f"* buffer tails at {point.label()}, {corner.name}"] + ngspice.header(corner)
    lines.append(replica_subckt("sz_bias", size))
    for kind in BUFFERS:
        lines.append(buffer_subckt(f"sz_{kind}", kind, size, {}, 1.0))
    lines += ["vdd vdd 0 {vdd}", "va a 0 {vdd}", f"van an 0 {{vdd - {swing:g}}}", "xbias vdd vbn 0 sz_bias"]
    for kind in BUFFERS:
        lines += [f"v{kind} s{kind} 0 0", f"x{kind} a an y{kind} yn{kind} vbn vdd s{kind} sz_{kind}"]
    lines += [".control", "op"]
    lines += [f"let {kind}_ua = i(v{kind}) * 1e6" for kind in BUFFERS]
    lines += [f"echo \"{kind}_ua = $&{kind}_ua\"" for kind in BUFFERS]
    lines += [".endc", ".end", ""]
    figures = ngspice.parse_figures(ngspice.run("\n".join(lines), Path(folder)))
    found = {}
    for kind in BUFFERS:
        value = figures.get(f"{kind}_ua")
        if value is None or not value > 0:
            raise SliceError(f"the {kind} buffer at {point.label()} draws {value!r} uA")
        found[kind] = value
    return found


# cell widths and the floorplan

def stage_width(islands, load, rows, extra=0.0):
    """Width of a mirrored stage: islands (width, length) from the centre outward, tail last."""
    rules = _rules()
    half = pairs.half_width([(fingers(width)[0], length) for width, length in islands], load[0], rules, rows)
    return 2 * template.sites_for(half + extra) * template.SITE


def cell_widths(point, size):
    """Widths of the slice's cells in their form, and the x of each pin as a share of the width. A
    flip-flop is its clock buffer, its master and its slave side by side; the buffer's common-mode
    resistor is two in parallel, one outside each load."""
    rows = FORMS[point.form]
    tail = (size["tail"] / 2, size["tail_length"])
    latch = stage_width([(size["input"], GATE_UM), (size["clock"], GATE_UM), (size["hold"], GATE_UM), tail],
                        size["load"], rows)
    merged = stage_width([(size["a_pair"], GATE_UM)] + [(size["b_pair"], GATE_UM)] * 2
                         + [(size["clock"], GATE_UM), (size["hold"], GATE_UM), tail], size["load"], rows)

    def buffer(kind):
        entry = size["buffers"][kind]
        extra = 0.0
        if entry["shift"]:
            # two common-mode resistors in parallel, one outside each load, as the pair generator draws them
            half = _rppd(2 * point.shift_mv / entry["ua"] * 1e3, entry["ua"] / 2, SLOW)
            extra = pairs.SHIFT_GAP + half[0]
        return stage_width([(entry["pair"], GATE_UM), (entry["tail"] / 2, size["tail_length"])], entry["load"],
                           rows, extra)

    clock = buffer("clock")
    widths = {"cml_latch": latch, "clock_buffer": clock, "cml_dff": round(2 * latch + clock, 4),
              "cml_dffand": round(merged + latch + clock, 4), "cml_buf_2": buffer("input"),
              "cml_buf_1": buffer("output")}
    widths["cmos_to_cml"] = widths["cml_buf_1"]

    def flop(master):
        total = clock + master + latch
        return (clock + master / 2) / total, clock / 2 / total, (clock + master + latch / 2) / total

    data, ck, out = flop(merged)
    pins = {"cml_dffand": {"A": data, "B": data, "CK": ck, "Q": out}}
    data, ck, out = flop(latch)
    pins["cml_dff"] = {"D": data, "CK": ck, "Q": out}
    for cell in ("cml_buf_1", "cml_buf_2", "cmos_to_cml"):
        pins[cell] = {"A": 0.5, "Y": 0.5}
    return widths, pins


@functools.lru_cache(maxsize=None)
def _plan(widths, pins):
    return floorplan.choose(dict(widths), {cell: dict(entry) for cell, entry in pins})


def trunks_for(point, size=None):
    """Floorplan of the slice at the point and the channel capacitance of each trunk, in farads:
    to ground per side and between true and complement."""
    size = size or sizes(point)
    widths, pins = cell_widths(point, size)
    plan = _plan(tuple((cell, widths[cell]) for cell in floorplan.CELLS),
                 tuple((cell, tuple(sorted(pins[cell].items()))) for cell in floorplan.CELLS))
    figures = channel.load()["spaced"]
    per_side = (figures["ground_ff_per_um"] + figures["neighbour_coupling_ff_per_um"]) * 1e-15
    coupling = figures["pair_coupling_ff_per_um"] * 1e-15
    caps = {net.lower(): (length * per_side, length * coupling) for net, length in plan.lengths.items()}
    return plan, caps


# wiring of the drawn cells

def coupling(cell, path=None):
    """Capacitance between each pair of nets of an extracted drawn cell, in farads, read as the
    symmetry check reads it, with floating metal and node 0 counted as VSS."""
    if cell not in DRAWN_NETS:
        raise SliceError(f"the bench takes no wiring from {cell}")
    path = Path(path or EXTRACTED / f"{cell}.spice")
    try:
        _, found = symmetry.read_netlist(path, cell)
    except symmetry.SymmetryError as error:
        raise SliceError(f"{error}; run make extract first") from None
    result = {}
    for key, farads in found.items():
        nodes = tuple(sorted(name.upper() if name.upper() in DRAWN_NETS[cell] else "VSS" for name in key))
        if nodes[0] != nodes[1]:
            result[nodes] = result.get(nodes, 0.0) + farads
    return result


@functools.lru_cache(maxsize=None)
def drawn_width(cell):
    """Width of a drawn cell at the point of [bias]."""
    rules = _rules()
    source = build.load_cell(cell)
    size = pairs.sizes(pairs.point(), rules)
    return sum(pairs.stage_sites(stage, size, rules) for stage in source.STAGES) * template.SITE


def scaled_wiring(found, ratio, mapping, prefix="CW"):
    """Capacitors of a drawn cell's wiring, scaled by ratio, with its nets renamed by mapping."""
    lines = []
    for index, ((first, second), farads) in enumerate(sorted(found.items())):
        nodes = [mapping.get(name, name) for name in (first, second)]
        if nodes[0] != nodes[1]:
            lines.append(f"{prefix}{index} {nodes[0]} {nodes[1]} {farads * ratio:.5g}")
    return lines


def touching(found, nets):
    return {key: value for key, value in found.items() if set(nets) & set(key)}


# devices of each stage

def held_devices(prefix, ck, ck_n, q, q_n, track, sb, tail, size, devices):
    """Tail, clock pair, hold pair and loads, which a latch and a merged-AND master share; the clock
    device on CK drains the track side from track."""
    return [
        tail_pair(f"{prefix}MT", tail, size["tail"], size["tail_length"], devices),
        mos(f"{prefix}MCK", track, ck, tail, size["clock"], GATE_UM, devices),
        mos(f"{prefix}MCKN", sb, ck_n, tail, size["clock"], GATE_UM, devices),
        mos(f"{prefix}ML", q_n, q, sb, size["hold"], GATE_UM, devices),
        mos(f"{prefix}MLN", q, q_n, sb, size["hold"], GATE_UM, devices),
        rppd(f"{prefix}RL", "VDD", q_n, size["load"]),
        rppd(f"{prefix}RR", "VDD", q, size["load"]),
    ]


def latch_devices(prefix, d, d_n, ck, ck_n, q, q_n, sa, sb, tail, size, devices):
    return held_devices(prefix, ck, ck_n, q, q_n, sa, sb, tail, size, devices) + [
        mos(f"{prefix}MD", q_n, d, sa, size["input"], GATE_UM, devices),
        mos(f"{prefix}MDN", q, d_n, sa, size["input"], GATE_UM, devices),
    ]


def merged_devices(prefix, a, a_n, b, b_n, ck, ck_n, q, q_n, sa, sb, sc, tail, size, devices):
    """Master with Q = A AND B: the B pair switches the track current between the A pair and Q. As
    cml_dffand is drawn, two dummies, each gate on its own source, mirror the B pair's drains: one on
    Q_N opposite the B_N device on Q, one on the A pair's source opposite the B device."""
    return held_devices(prefix, ck, ck_n, q, q_n, sc, sb, tail, size, devices) + [
        mos(f"{prefix}MB", sa, b, sc, size["b_pair"], GATE_UM, devices),
        mos(f"{prefix}MBN", q, b_n, sc, size["b_pair"], GATE_UM, devices),
        mos(f"{prefix}MBD", q_n, sc, sc, size["b_pair"], GATE_UM, devices),
        mos(f"{prefix}MBE", sa, sc, sc, size["b_pair"], GATE_UM, devices),
        mos(f"{prefix}MA", q_n, a, sa, size["a_pair"], GATE_UM, devices),
        mos(f"{prefix}MAN", q, a_n, sa, size["a_pair"], GATE_UM, devices),
    ]


def buffer_devices(prefix, a, a_n, y, y_n, top, tail, entry, size, devices):
    """A buffer stage; with a common-mode resistor its loads hang from top, below VDD."""
    lines = [
        tail_pair(f"{prefix}MT", tail, entry["tail"], size["tail_length"], devices),
        mos(f"{prefix}MA", y_n, a, tail, entry["pair"], GATE_UM, devices),
        mos(f"{prefix}MAN", y, a_n, tail, entry["pair"], GATE_UM, devices),
        rppd(f"{prefix}RL", top, y_n, entry["load"]),
        rppd(f"{prefix}RR", top, y, entry["load"]),
    ]
    if entry["shift"]:
        lines.append(rppd(f"{prefix}RCM", "VDD", top, entry["shift"]))
    return lines


# subcircuits

def latch_subckt(name, size, wiring, ratio, devices="multiplier"):
    """A latch clocked at LC from outside, with the drawn latch's wiring less its clock buffer."""
    lines = [f".subckt {name} {' '.join(LATCH_PORTS)}"]
    lines += latch_devices("", "D", "D_N", "CK", "CK_N", "Q", "Q_N", "SA", "SB", "TAIL", size, devices)
    lines += scaled_wiring(wiring, ratio, BARE_LATCH)
    return "\n".join(lines + [".ends"])


def clocked_latch_subckt(name, size, wiring, ratio, devices="multiplier"):
    """A latch with its own clock buffer, as cml_latch is drawn, with the drawn latch's wiring."""
    lines = [f".subckt {name} {' '.join(LATCH_PORTS)}"]
    lines += buffer_devices("B", "CK", "CK_N", "CKI", "CKI_N", "TOP", "TB", size["buffers"]["clock"], size,
                            devices)
    lines += latch_devices("", "D", "D_N", "CKI", "CKI_N", "Q", "Q_N", "SA", "SB", "TAIL", size, devices)
    lines += scaled_wiring(wiring, ratio, {"CMB": "TOP"})
    return "\n".join(lines + [".ends"])


AND_PORTS = ("A", "A_N", "B", "B_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VDD", "VSS")


def and_subckt(name, size, devices="multiplier"):
    """The merged-AND master alone, with no wiring, for its DC figures."""
    lines = [f".subckt {name} {' '.join(AND_PORTS)}"]
    lines += merged_devices("", "A", "A_N", "B", "B_N", "CK", "CK_N", "Q", "Q_N", "SA", "SB", "SC", "TAIL", size,
                            devices)
    return "\n".join(lines + [".ends"])


def buffer_subckt(name, kind, size, wiring, ratio, devices="multiplier"):
    """A buffer of the slice. The output takes the latch's output wiring and the input its data
    wiring, scaled by width."""
    entry = size["buffers"][kind]
    top = "TOP" if entry["shift"] else "VDD"
    lines = [f".subckt {name} {' '.join(BUFFER_PORTS)}"]
    lines += buffer_devices("", "A", "A_N", "Y", "Y_N", top, "TAIL", entry, size, devices)
    kept = {key: value for key, value in wiring.items() if set(key) <= {"D", "D_N", "Q", "Q_N"} | set(RAILS)}
    lines += scaled_wiring(kept, ratio, {"D": "A", "D_N": "A_N", "Q": "Y", "Q_N": "Y_N"})
    return "\n".join(lines + [".ends"])


def flop_subckt(name, size, wiring, ratio, merged, devices="multiplier"):
    """A flip-flop with its own clock buffer: the buffer takes CK at L1 and drives the master's and
    the slave's clock pairs at LC over CKI. The master is transparent while CK is low. The wiring is
    that of the drawn cml_dff, which has its own clock buffer too, scaled by width; the B pins of a
    merged AND take that of the A pins."""
    inputs = ("A", "A_N", "B", "B_N") if merged else ("D", "D_N")
    lines = [f".subckt {name} {' '.join(inputs + FLOP_PORTS)}"]
    lines += buffer_devices("B", "CK", "CK_N", "CKI", "CKI_N", "TOP", "TB", size["buffers"]["clock"], size,
                            devices)
    if merged:
        lines += merged_devices("M", "A", "A_N", "B", "B_N", "CKI_N", "CKI", "M", "M_N", "SAM", "SBM", "SCM", "TM",
                                size, devices)
    else:
        lines += latch_devices("M", "D", "D_N", "CKI_N", "CKI", "M", "M_N", "SAM", "SBM", "TM", size, devices)
    lines += latch_devices("S", "M", "M_N", "CKI", "CKI_N", "Q", "Q_N", "SAS", "SBS", "TS", size, devices)
    names = {"CMB": "TOP"}
    if merged:
        names.update({"D": "A", "D_N": "A_N"})
    lines += scaled_wiring(wiring, ratio, names)
    if merged:
        data = touching(wiring, ("D", "D_N"))
        lines += scaled_wiring(data, ratio, {"D": "B", "D_N": "B_N", "SAM": "SCM", "CMB": "TOP"}, "CB")
    return "\n".join(lines + [".ends"])


def replica_subckt(name, size, devices="multiplier"):
    """Replica bias: an on-side input, clock and tail device regulated so that the tail carries I0
    with the input's drain at the on-side output level. The clock device's gate sits at the clock
    high level that a flip-flop's own buffer makes, taken from a copy of that buffer's common-mode
    resistor, one load, its on device and its tail."""
    clock = size["buffers"]["clock"]
    return "\n".join([
        f".subckt {name} VDD VBN VSS",
        f"Iref VDD rd {size['i0_ua']:g}u",
        mos("rd", "rd", "VDD", "rs", size["input"], GATE_UM, devices),
        mos("rc", "rs", "ckh", "rt", size["clock"], GATE_UM, devices),
        tail_pair("rt", "rt", size["tail"], size["tail_length"], devices),
        rppd("rcm", "VDD", "ckh", clock["shift"]),
        rppd("rload", "ckh", "bd", clock["load"]),
        mos("bon", "bd", "VDD", "bt", clock["pair"], GATE_UM, devices),
        tail_pair("bt", "bt", clock["tail"], size["tail_length"], devices),
        f"Vref ref VSS {{vdd - {size['swing_mv'] / 1000:g}}}",
        "Breg regulated VSS V = 0.6 + 0.5 * tanh(20 * (v(rd) - v(ref)))",
        "Rfilter regulated VBN 100k",
        "Cfilter VBN VSS 10p",
        ".ends",
    ])


# the slice

LATCHES = ("m1", "q1", "m2", "q2", "m3", "q3")
# FF1 holds while MC is low, so its outputs are judged only in the divide-by-5 segment
HELD_AT_LOW = ("m1", "q1")
START = {"q1": 0, "q2": 0, "q3": 0, "m1": 0, "m2": 1, "m3": 0}
RATIOS = (4, 5, 4)
# internal clock of each latch and whether it opens on that clock's rising edge
OPENS = {"m1": ("c1", False), "q1": ("c1", True), "m2": ("c2", False), "q2": ("c2", True),
         "m3": ("c3", False), "q3": ("c3", True)}
# merged-AND masters' tails and their clocks
AND_TAILS = {"t1": "c1", "t2": "c2"}
MC_EDGE_S = 20e-12


@dataclass
class Run:
    frequency: float
    stop: float
    edges: list
    columns: list


def schedule(frequency, table):
    """Segment edges: the run start after settling, the two MC switches and the run end. MC is low,
    then high, then low, each long enough for the settling and counted output periods plus a
    spare period, since the first whole period may start late."""
    period = 1 / frequency
    times = [table["start_cycles"] * period]
    for ratio in RATIOS:
        times.append(times[-1] + (table["settle_periods"] + table["count_periods"] + 1) * ratio * period)
    return times


def sine_lines(frequency, vdd, swing_mv, amplitude_mv):
    """Differential sine about the middle of the L1 levels, amplitude_mv per side."""
    middle = vdd - swing_mv / 2000
    amplitude = amplitude_mv / 1000
    return [f"vclk clk 0 sin({middle:.6g} {amplitude:.6g} {frequency:.9g} 0 0 0)",
            f"vclk_n clk_n 0 sin({middle:.6g} {amplitude:.6g} {frequency:.9g} 0 0 180)"]


def trunk_lines(trunks):
    """Channel capacitance of each routed pair: to ground per side and between true and complement."""
    lines = []
    for net, (ground, coupling_f) in sorted(trunks.items()):
        lines += [f"ct_{net} {net} 0 {ground:.5g}", f"ct_{net}_n {net}_n 0 {ground:.5g}",
                  f"cx_{net} {net} {net}_n {coupling_f:.5g}"]
    return lines


def wiring_ratios(point, size):
    """Each subcircuit's wiring scale: its cell's width over that of the drawn cell it takes wiring from."""
    widths, _ = cell_widths(point, size)
    latch, flop = drawn_width("cml_latch"), drawn_width("cml_dff")
    return {"cml_dffand": widths["cml_dffand"] / flop, "cml_dff": widths["cml_dff"] / flop,
            "input": widths["cml_buf_2"] / latch, "output": widths["cml_buf_1"] / latch,
            "cml_latch": widths["cml_latch"] / latch}


def slice_deck(point, frequency, corner, trunks, table, devices="multiplier", amplitude_mv=None, wirings=None):
    """The 4/5 prescaler: the input buffer on a sine, one clock trunk to three flip-flops that each
    buffer their own clock, and the output buffer on Q2."""
    size = sizes(point)
    wirings = wirings or {cell: coupling(cell) for cell in ("cml_latch", "cml_dff")}
    ratio = wiring_ratios(point, size)
    amplitude = table["sine_amplitude_mv"] if amplitude_mv is None else amplitude_mv
    vdd = corner.vdd
    swing = point.swing_mv / 1000
    period = 1 / frequency
    edges = schedule(frequency, table)
    stop = edges[-1]
    lines = [f"* 4/5 prescaler at {point.label()}, {corner.name}, {frequency * 1e-9:.6g} GHz, "
             f"{amplitude:g} mV sine, {devices}"]
    lines += ngspice.header(corner)
    lines += [
        flop_subckt("sz_dffand", size, wirings["cml_dff"], ratio["cml_dffand"], True, devices),
        flop_subckt("sz_dff", size, wirings["cml_dff"], ratio["cml_dff"], False, devices),
        buffer_subckt("sz_input_buffer", "input", size, wirings["cml_latch"], ratio["input"], devices),
        buffer_subckt("sz_output_buffer", "output", size, wirings["cml_latch"], ratio["output"], devices),
        replica_subckt("sz_bias", size, devices),
    ]
    lines += ["vvss vss 0 0", f"vcore core 0 {vdd:g}", f"vout out 0 {vdd:g}", f"vfix fix 0 {vdd:g}",
              "xbias fix vbn vss sz_bias"]
    lines += sine_lines(frequency, vdd, point.swing_mv, amplitude)
    lines.append("xbufi clk clk_n ck ck_n vbn core vss sz_input_buffer")

    # modulus control at L1: low, high from the second edge, low again from the third
    low, high = vdd - swing, vdd
    rise, fall = edges[1], edges[2]
    lines += [
        f"vmc mc 0 pwl(0 {low:g} {rise:.6e} {low:g} {rise + MC_EDGE_S:.6e} {high:g} {fall:.6e} {high:g} "
        f"{fall + MC_EDGE_S:.6e} {low:g})",
        f"vmc_n mc_n 0 pwl(0 {high:g} {rise:.6e} {high:g} {rise + MC_EDGE_S:.6e} {low:g} {fall:.6e} {low:g} "
        f"{fall + MC_EDGE_S:.6e} {high:g})",
    ]
    lines += [
        "xff1 q3 q3_n mc mc_n ck ck_n q1 q1_n m1 m1_n c1 c1_n t1 vbn core vss sz_dffand",
        "xff2 q3_n q3 q1_n q1 ck ck_n q2 q2_n m2 m2_n c2 c2_n t2 vbn core vss sz_dffand",
        "xff3 q2 q2_n ck ck_n q3 q3_n m3 m3_n c3 c3_n t3 vbn core vss sz_dff",
        "xbufo q2 q2_n y y_n vbn out vss sz_output_buffer",
        f"cy y 0 {table['output_load_ff']:g}f",
        f"cy_n y_n 0 {table['output_load_ff']:g}f",
    ]
    lines += trunk_lines(trunks or {})

    state = []
    for net, value in START.items():
        true, false = (vdd, vdd - swing) if value else (vdd - swing, vdd)
        state += [f"v({net})={true:.4g}", f"v({net}_n)={false:.4g}"]
    lines.append(".ic " + " ".join(state))
    columns = ["clk", "clk_n"] + [f"{net}{side}" for net in LATCHES for side in ("", "_n")]
    columns += [f"c{index}{side}" for index in (1, 2, 3) for side in ("", "_n")] + ["ck", "ck_n"] + list(AND_TAILS)
    largest = min(period / 50, 10e-12)
    lines += [
        ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16",
        ".control",
        "set wr_singlescale",
        "set numdgt=12",
        f"tran 1e-12 {stop:.6e} 0 {largest:.4e}",
        "wrdata wave.txt " + " ".join(f"v({name})" for name in columns) + " i(vcore) i(vout)",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), Run(frequency, stop, edges, columns + ["i_core", "i_out"])


def windows(run, table, latch=None):
    """Counted window of each segment, (ratio, start, stop), leaving out FF1's held segments."""
    period = 1 / run.frequency
    found = []
    for index, ratio in enumerate(RATIOS):
        if latch in HELD_AT_LOW and ratio == 4:
            continue
        start = run.edges[index] + table["settle_periods"] * ratio * period
        found.append((ratio, start, start + table["count_periods"] * ratio * period))
    return found


def judge(waves, run, table, dynamic_least):
    """Ratios of the three segments, least swing per side of every latch output, clock swings and
    energy per input cycle."""
    period = 1 / run.frequency
    clock = waves["clk"] - waves["clk_n"]
    time_axis = waves["time"]
    ratios = {}
    for net in ("q2", "q3"):
        try:
            segments = measure.ratio_segments(time_axis, clock, waves[net] - waves[f"{net}_n"], run.edges,
                                              table["settle_periods"], table["count_periods"])
            ratios[net] = [measure.ratio_of(counts) for counts in segments]
        except measure.MeasureError as error:
            # an output that stops toggling or glitches near balance: the point does not divide
            if "whole output periods" not in str(error) and "clock stands still" not in str(error):
                raise
            ratios[net] = [None] * len(RATIOS)
    divides = all(found == list(RATIOS) for found in ratios.values())

    least = math.inf
    for net in LATCHES:
        for ratio, start, stop in windows(run, table, net):
            least = min(least, measure.least_swing(time_axis, [waves[net], waves[f"{net}_n"]], start, stop,
                                                   ratio * period))
    start, stop = run.edges[0], run.edges[-1]
    clock_swing = min(measure.least_swing(time_axis, [waves[f"c{index}{side}"]], start, stop, period)
                      for index in (1, 2, 3) for side in ("", "_n"))
    trunk_swing = min(measure.least_swing(time_axis, [waves[name]], start, stop, period) for name in ("ck", "ck_n"))
    vdd = table["_vdd"]
    core = sweep.energy_from_supply(time_axis, -waves["i_core"], start, stop, vdd, run.frequency)
    output = sweep.energy_from_supply(time_axis, -waves["i_out"], start, stop, vdd, run.frequency)
    return {
        "frequency_ghz": round(run.frequency * 1e-9, 9),
        "ratio_mc_low": ratios["q2"][0], "ratio_mc_high": ratios["q2"][1], "ratio_mc_back": ratios["q2"][2],
        "divides": divides,
        "least_swing_mv": least * 1e3,
        "clock_swing_mv": clock_swing * 1e3,
        "input_buffer_swing_mv": trunk_swing * 1e3,
        "core_ua": core * run.frequency / vdd * 1e6,
        "core_fj": core * 1e15,
        "output_buffer_fj": output * 1e15,
        "passes": divides and least * 1e3 >= dynamic_least,
        "stages": stage_figures(waves, run, table),
    }


def stage_figures(waves, run, table):
    """Per latch, its least swing per side and the longest delay from the clock edge that opens it
    to an output crossing, against the half period; and the least tail voltage of each merged-AND
    master at a crossing of its clock."""
    time_axis = waves["time"]
    period = 1 / run.frequency
    latches = {}
    for net in LATCHES:
        clock_net, rising = OPENS[net]
        clock = waves[clock_net] - waves[f"{clock_net}_n"]
        output = waves[net] - waves[f"{net}_n"]
        least, delay = math.inf, None
        for ratio, start, stop in windows(run, table, net):
            least = min(least, measure.least_swing(time_axis, [waves[net], waves[f"{net}_n"]], start, stop,
                                                   ratio * period))
            opens = measure.periods(time_axis, clock if rising else -clock, max(time_axis[0], start - period), stop)
            for moment in measure.periods(time_axis, output, start, stop) + measure.periods(time_axis, -output,
                                                                                            start, stop):
                before = [edge for edge in opens if edge <= moment]
                if before:
                    delay = max(delay or 0.0, moment - before[-1])
        latches[net] = {"least_swing_mv": least * 1e3, "delay_ps": None if delay is None else delay * 1e12}
    tails = {}
    start, stop = run.edges[0], run.edges[-1]
    for tail, clock_net in AND_TAILS.items():
        clock = waves[clock_net] - waves[f"{clock_net}_n"]
        moments = measure.periods(time_axis, clock, start, stop) + measure.periods(time_axis, -clock, start, stop)
        if not moments:
            raise measure.MeasureError(f"the clock {clock_net} never crosses between {start:.4g} and {stop:.4g} s")
        tails[tail] = min(measure.value_at(time_axis, waves[tail], moment) for moment in moments)
    return {"latches": latches, "half_period_ps": period / 2 * 1e12, "and_tail_v": tails}


def point_run(point, corner_name, frequency, folder, trunks=None, devices="multiplier", amplitude_mv=None,
              table=None):
    table = dict(table or settings())
    corner = cml_spec.load().corner(corner_name)
    table["_vdd"] = corner.vdd
    if trunks is None:
        _, trunks = trunks_for(point)
    deck, run = slice_deck(point, frequency, corner, trunks, table, devices, amplitude_mv)
    ngspice.run(deck, Path(folder))
    waves = ngspice.read_table(Path(folder) / "wave.txt", run.columns)
    return judge(waves, run, table, table["dynamic"]["least_swing_mv"])


# DC figures of a point's own cells, clocked through their own buffer

def dc_figures(point, corner_name, folder, devices="multiplier"):
    """The point's latch with CK at L1 through a flip-flop clock buffer: its swing with the clock
    high and the data held, its tail voltage and current with the clock at its crossing, and the
    buffer's tail voltage and current, the foot of its common-mode resistor, the LC high level (its
    off output, a little lower because the off device still conducts) and its on device's
    drain-source voltage."""
    size = sizes(point)
    corner = cml_spec.load().corner(corner_name)
    swing = point.swing_mv / 1000
    deck = "\n".join([f"* latch through its own clock buffer at {point.label()}, {corner.name}"]
                     + ngspice.header(corner) + [
        latch_subckt("sz_latch", size, {}, 1.0, devices),
        buffer_subckt("sz_clock", "clock", size, {}, 1.0, devices),
        replica_subckt("sz_bias", size, devices),
        "vdd vdd 0 {vdd}",
        "vd d 0 {vdd}", f"vdn dn 0 {{vdd - {swing:g}}}",
        f"vcross cross 0 {{vdd - {swing / 2:g}}}",
        "vbs bs 0 0", "xbh d dn y yn vbn vdd bs sz_clock",
        "xlatch d dn y yn q qn vbn vdd 0 sz_latch",
        "xbx cross cross yx yxn vbn vdd 0 sz_clock",
        "vsx sx 0 0", "xcross d dn yx yxn qx qxn vbn vdd sx sz_latch",
        "xbias vdd vbn 0 sz_bias",
        ".control", "op",
        "let swing_mv = (v(q) - v(qn)) * 1e3",
        "let tail_vds_v = v(xcross.tail)", "let tail_ua = i(vsx) * 1e6",
        "let buffer_tail_vds_v = v(xbh.tail)", "let buffer_ua = i(vbs) * 1e6",
        "let lc_high_v = v(y)", "let buffer_top_v = v(xbh.top)", "let buffer_on_vds_v = v(yn) - v(xbh.tail)",
        "echo \"swing_mv = $&swing_mv\"", "echo \"tail_vds_v = $&tail_vds_v\"", "echo \"tail_ua = $&tail_ua\"",
        "echo \"buffer_tail_vds_v = $&buffer_tail_vds_v\"", "echo \"buffer_ua = $&buffer_ua\"",
        "echo \"lc_high_v = $&lc_high_v\"", "echo \"buffer_top_v = $&buffer_top_v\"",
        "echo \"buffer_on_vds_v = $&buffer_on_vds_v\"",
        ".endc", ".end", ""])
    return ngspice.parse_figures(ngspice.run(deck, Path(folder)))


def and_dc(point, corner_name, folder, devices="multiplier"):
    """The merged-AND master with B at L1 and CK at L1 through a flip-flop clock buffer: its tail
    voltage and current with the clock at its crossing, and the output with the master tracking for
    A·B = 1 and for B low."""
    size = sizes(point)
    corner = cml_spec.load().corner(corner_name)
    swing = point.swing_mv / 1000
    deck = "\n".join([f"* merged-AND master with B at L1 at {point.label()}, {corner.name}"]
                     + ngspice.header(corner) + [
        and_subckt("sz_and", size, devices),
        buffer_subckt("sz_clock", "clock", size, {}, 1.0, devices),
        replica_subckt("sz_bias", size, devices),
        "vdd vdd 0 {vdd}",
        "vh h 0 {vdd}", f"vl l 0 {{vdd - {swing:g}}}", f"vcross cross 0 {{vdd - {swing / 2:g}}}",
        "xbh h l y yn vbn vdd 0 sz_clock",
        "xbx cross cross yx yxn vbn vdd 0 sz_clock",
        "vsx sx 0 0", "xcross h l h l yx yxn qx qnx vbn vdd sx sz_and",
        "xhigh h l h l y yn qh qnh vbn vdd 0 sz_and",
        "xlow h l l h y yn ql qnl vbn vdd 0 sz_and",
        "xbias vdd vbn 0 sz_bias",
        ".control", "op",
        "let tail_vds_v = v(xcross.tail)", "let tail_ua = i(vsx) * 1e6",
        "let and_high_mv = (v(qh) - v(qnh)) * 1e3", "let and_low_mv = (v(ql) - v(qnl)) * 1e3",
        "echo \"tail_vds_v = $&tail_vds_v\"", "echo \"tail_ua = $&tail_ua\"",
        "echo \"and_high_mv = $&and_high_mv\"", "echo \"and_low_mv = $&and_low_mv\"",
        ".endc", ".end", ""])
    return ngspice.parse_figures(ngspice.run(deck, Path(folder)))


def dc_least(point, figures, corner_name, kind="latch"):
    """Which DC least figures of cml_latch the figures of a latch or a merged AND miss. The least
    tail current is stated at the I0 of [bias] and scales with the point's I0."""
    spec = cml_spec.load()
    least = spec.least["cml_latch"]
    swing_key = "swing_bcs_mv" if cml_spec.load().corner(corner_name).res == "bcs" else "swing_mv"
    swing = figures["swing_mv"] if kind == "latch" else min(figures["and_high_mv"], -figures["and_low_mv"])
    missed = []
    if figures["tail_vds_v"] < least["tail_vds_v"]:
        missed.append(f"tail {figures['tail_vds_v']:.3f} V under {least['tail_vds_v']:g} V")
    tail_least = least["tail_current_ua"] * point.i0_ua / spec.i0_ua
    if figures["tail_ua"] < tail_least:
        missed.append(f"tail {figures['tail_ua']:.1f} uA under {tail_least:.1f} uA")
    if swing < least[swing_key]:
        missed.append(f"swing {swing:.0f} mV under {least[swing_key]:g} mV")
    return missed


# regeneration of a holding latch

def regeneration_deck(point, corner, start_mv, half_period, trunk, devices="multiplier"):
    """The point's latch holding, clocked low through a flip-flop clock buffer, from a swing of
    start_mv per side about the middle of its levels, its outputs loaded as Q3 is: the A pairs of
    two merged ANDs, tails off, and a spaced trunk."""
    size = sizes(point)
    swing = point.swing_mv / 1000
    middle = corner.vdd - swing / 2
    ground, coupling_f = trunk
    ratio = wiring_ratios(point, size)["cml_latch"]
    lines = [f"* {point.label()} latch regenerating from {start_mv:g} mV at {corner.name}"] + ngspice.header(corner)
    lines += [
        latch_subckt("sz_latch", size, coupling("cml_latch"), ratio, devices),
        buffer_subckt("sz_clock", "clock", size, {}, 1.0, devices),
        replica_subckt("sz_bias", size, devices),
        "vdd vdd 0 {vdd}",
        f"vd d 0 {middle:g}",
        "vh h 0 {vdd}", f"vl l 0 {{vdd - {swing:g}}}",
        "xclock l h ck ckn vbn vdd 0 sz_clock",
        "xlatch d d ck ckn q qn vbn vdd 0 sz_latch",
        "xbias vdd vbn 0 sz_bias",
        mos("LA", "vdd", "q", "idle", size["a_pair"], GATE_UM, devices),
        mos("LB", "vdd", "qn", "idle", size["a_pair"], GATE_UM, devices),
        mos("LC", "vdd", "q", "idle", size["a_pair"], GATE_UM, devices),
        mos("LD", "vdd", "qn", "idle", size["a_pair"], GATE_UM, devices),
        "ridle idle 0 1e9",
        f"cq q 0 {ground:.5g}", f"cqn qn 0 {ground:.5g}", f"cx q qn {coupling_f:.5g}",
        f".ic v(q)={middle + start_mv / 2000:.5g} v(qn)={middle - start_mv / 2000:.5g}",
        ".option method=gear reltol=1e-4",
        ".control",
        f"tran 0.5e-12 {half_period:.5e} 0 1e-12",
        "let final = v(q)[length(v(q)) - 1] - v(qn)[length(v(qn)) - 1]",
        "echo \"final_mv = $&final\"",
        ".endc", ".end", ""]
    return "\n".join(lines)
