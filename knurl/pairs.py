import dataclasses
import functools
import math
import os
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

from knurl import ngspice, template
from knurl import spec as cml_spec
from knurl.devices import Box, Canvas, nmos, nmos_length, rppd, rppd_head, snap, via

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "pairs"

# a merged-AND master has an A pair, the B pair, whose two devices drain different nets, and a pair
# of dummies of the B devices' size that mirror those drains
ROLES = ("input", "clock", "hold", "tail", "buffer", "buffer_tail", "a_pair", "b_pair", "b_dummy")
TAILS = ("tail", "buffer_tail")
FINGER_UM = 2.0
GATE_LENGTH_UM = 0.13
LOAD_GRID_UM = 0.01

# row heights: device tops, the output track and the internal tracks below it; the lowest keeps
# its Metal1 via pad M1_b from the VSS rail
ACTIV_TOP = 4.75
OUTPUT_Y = 2.25
INNER_Y = (1.75, 1.25, 0.75)

# Metal3 line heights in the order of use: above the gate bars first, then beside the VBN rail,
# whose stubs cross it. A crossed pair lands on its second column at LANDING, between the lines.
HEIGHTS = (5.55, 6.55, 7.05, 6.05, 4.55, 3.0)
LANDING = 5.05
# the landing height carries a line only where no other height is left, and never where a crossed
# pair lands
ALL_HEIGHTS = HEIGHTS + (LANDING,)
STUB_REACH = 2 * template.TRACK_PITCH
# least Metal2 and Metal3 lengths of a 0.2 um wire and a landing pad that meet the area rule
SHORTEST_COLUMN = 0.75
TWIST_BRIDGE = template.TRACK_PITCH
GUARD = 2.0
LANDING_PAD = 0.52
LOWEST, HIGHEST = min(HEIGHTS), max(HEIGHTS)
# choices of heights tried over all pairs of a cell before it is refused
PLAN_TRIALS = 20000

# horizontal plan of a stage, from its centre outward
ISLAND_GAP = 0.5
CENTRE_GAP = 0.9
LOAD_X = 0.45
LOAD_TO_ACTIV = 1.05
LOAD_TOP = template.HEIGHT - 0.44
LOAD_LOWEST = 1.0
# a clock buffer's loads and common-mode resistors end below the VDD rail, where the Metal1 of
# their upper heads makes the common-mode node; at each edge the common-mode resistor stands
# outside the load, far enough for their SalBlocks to keep Sal_b apart
SHIFT_GAP = 0.85

HALF_PAD = 0.145
WIRE_HALF = template.TRACK_WIDTH / 2
METAL_SPACE = 0.21


class PairError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    """Tail current, swing and the width of each role per uA of tail current, the merged AND's A and B
    pairs too; the clock buffer's current as a share of I0, its tail width per uA of its own current
    and its LC shift."""
    i0_ua: float
    swing_mv: float
    input_um_per_ua: float
    clock_um_per_ua: float
    hold_um_per_ua: float
    tail_um_per_ua: float
    tail_length_um: float
    load_um_per_ua: float
    a_um_per_ua: float = 0.09
    b_um_per_ua: float = 0.06
    buffer_share: float = 1.0
    buffer_tail_um_per_ua: float = 0.29
    buffer_swing_mv: float = 295.0
    shift_mv: float = 160.0

    def scaled(self, factor):
        return dataclasses.replace(self, i0_ua=self.i0_ua * factor)

    @property
    def buffer_ua(self):
        return self.buffer_share * self.i0_ua


POINT_KEYS = {"input_um_per_ua": (0, 1), "clock_um_per_ua": (0, 1), "hold_um_per_ua": (0, 1),
              "tail_um_per_ua": (0, 5), "tail_length_um": (0.13, 10), "load_um_per_ua": (0, 1),
              "a_um_per_ua": (0, 1), "b_um_per_ua": (0, 1), "buffer_share": (0, 4), "buffer_tail_um_per_ua": (0, 5), "buffer_swing_mv": (0, 600)}


def point(path=cml_spec.SPEC):
    """The operating point of [bias] in spec/cml.toml."""
    spec = cml_spec.load(path)
    bias = tomllib.loads(Path(path).read_text())["bias"]
    values = {key: cml_spec.number(bias, key, "bias", low, high, low_open=True)
              for key, (low, high) in POINT_KEYS.items()}
    return Point(i0_ua=spec.i0_ua, swing_mv=spec.target_swing_mv, shift_mv=spec.level_shift_mv["LC"], **values)


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str

    def nets(self):
        return {"D": self.drain, "G": self.gate, "S": self.source}


@dataclass(frozen=True)
class Pair:
    role: str
    left: Device
    right: Device


@dataclass(frozen=True)
class Stage:
    pairs: tuple
    load_names: tuple
    outputs: tuple
    shift_names: tuple = ()

    @property
    def buffer(self):
        return bool(self.shift_names)


def device(text):
    words = text.split()
    if len(words) != 4:
        raise PairError(f"a device is written NAME DRAIN GATE SOURCE, found {text!r}")
    return Device(*words)


def pair(role, left, right):
    if role not in ROLES:
        raise PairError(f"unknown role {role!r}; roles are {', '.join(ROLES)}")
    return Pair(role, device(left), device(right))


def stage(*pairs, loads, shift=None):
    """Device pairs from the centre outward, and loads written LEFT_NAME LEFT_NET RIGHT_NAME RIGHT_NET.
    A clock buffer stage names its common-mode resistors as LEFT_NAME RIGHT_NAME NODE: they hang
    from VDD to NODE, and its loads hang from NODE."""
    words = loads.split()
    if len(words) != 4:
        raise PairError(f"loads are written LEFT_NAME LEFT_NET RIGHT_NAME RIGHT_NET, found {loads!r}")
    if not pairs or pairs[-1].role not in TAILS or any(entry.role in TAILS for entry in pairs[:-1]):
        raise PairError("a stage ends with its tail pair and has no other")
    buffer = pairs[-1].role == "buffer_tail"
    if shift is None:
        if buffer:
            raise PairError("a clock buffer stage names its common-mode resistors")
        return Stage(tuple(pairs), (words[0], words[2]), (words[1], words[3]))
    names = shift.split()
    if len(names) != 3:
        raise PairError(f"common-mode resistors are written LEFT_NAME RIGHT_NAME NODE, found {shift!r}")
    if not buffer or any(entry.role != "buffer" for entry in pairs[:-1]):
        raise PairError("only a clock buffer stage, of buffer pairs on a buffer tail, has common-mode resistors")
    return Stage(tuple(pairs), (words[0], words[2]), (words[1], words[3]), (names[0], names[1]))


def clock_buffer():
    """The clock buffer stage of a clocked cell: CK at L1 in, CKI and CKI_N at the LC levels out, its
    loads hung from CMB below VDD."""
    return stage(
        pair("buffer", "MB CKI_N CK TB", "MBN CKI CK_N TB"),
        pair("buffer_tail", "MTB TB VBN VSS", "MTB TB VBN VSS"),
        loads="RBL CKI_N RBR CKI",
        shift="RCL RCR CMB",
    )


def pin_use(inputs, outputs):
    """LEF direction and use of each pin of a pair cell: every signal pin with its complement,
    then the bias and the rails."""
    uses = {}
    for names, direction in ((inputs, "INPUT"), (outputs, "OUTPUT")):
        for name in names:
            uses[name] = uses[f"{name}_N"] = (direction, "SIGNAL")
    uses.update({"VBN": ("INPUT", "ANALOG"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")})
    return uses


def pin_pairs(uses):
    """(true, complement) of every signal pin pair."""
    return tuple((name, f"{name}_N") for name, (_, use) in uses.items()
                 if use == "SIGNAL" and not name.endswith("_N"))


# sizes

def fingers(width):
    count = max(1, math.ceil(width / FINGER_UM - 1e-9))
    finger = round(width / count / 0.005) * 0.005
    return count, finger


def device_width(role, at):
    """Width of one device of a pair; each tail device carries half the tail. A clock buffer's pair
    has the data pair's width per uA of the buffer's current."""
    if role in ("buffer", "buffer_tail"):
        density = at.input_um_per_ua if role == "buffer" else at.buffer_tail_um_per_ua / 2
        return density * at.buffer_ua
    density = {"input": at.input_um_per_ua, "clock": at.clock_um_per_ua, "hold": at.hold_um_per_ua,
               "tail": at.tail_um_per_ua / 2, "a_pair": at.a_um_per_ua, "b_pair": at.b_um_per_ua,
               "b_dummy": at.b_um_per_ua}[role]
    return density * at.i0_ua


def device_length(role, at):
    return at.tail_length_um if role in TAILS else GATE_LENGTH_UM


RPPD_LOCK = threading.Lock()
TYPICAL = "typ_1p20V_25C"
SLOW = "slow_1p08V_125C"


@functools.lru_cache(maxsize=None)
def _rppd_fit(width, corner_name):
    corner = cml_spec.load().corner(corner_name)
    lengths = (2.0, 10.0)
    lines = [f"* rppd {width:g} um wide at {corner.name}"] + ngspice.header(corner)
    for index, length in enumerate(lengths):
        lines += [f"i{index} 0 top{index} 10u", f"xr{index} top{index} 0 0 rppd w={width:g}u l={length:g}u"]
    lines += [".control", "op"]
    lines += [f"let ohms{index} = v(top{index}) / 10e-6" for index in range(len(lengths))]
    lines += [f"echo \"ohms{index} = $&ohms{index}\"" for index in range(len(lengths))]
    lines += [".endc", ".end", ""]
    folder = OUT / "rppd" / f"{width:g}um_{corner.name}_{os.getpid()}"
    figures = ngspice.parse_figures(ngspice.run("\n".join(lines), folder))
    slope = (figures["ohms1"] - figures["ohms0"]) / (lengths[1] - lengths[0])
    if slope <= 0:
        raise PairError(f"rppd resistance does not grow with length: {figures}")
    return figures["ohms0"] - slope * lengths[0], slope


def rppd_fit(width, corner_name=TYPICAL):
    """Resistance of an rppd of this width at a corner, as offset plus slope per um, from two runs."""
    with RPPD_LOCK:
        return _rppd_fit(round(width, 4), corner_name)


def load_length(ohms, width, corner_name=TYPICAL):
    """rppd length for ohms at the corner, on the 0.01 um grid."""
    offset, slope = rppd_fit(width, corner_name)
    length = (ohms - offset) / slope
    if length < 0.5:
        raise PairError(f"a load of {ohms:.0f} ohm needs an rppd shorter than 0.5 um at {width:g} um")
    return round(round(length / LOAD_GRID_UM) * LOAD_GRID_UM, 4)


def rppd_size(ohms, current_ua, at, rules, corner_name=TYPICAL):
    """Width and length of an rppd that carries current_ua: the load density of the point, never
    under the kit's least width, and the length for ohms at the corner."""
    width = max(rules["Rppd_a"], snap(at.load_um_per_ua * current_ua))
    return width, load_length(ohms, width, corner_name)


def load_size(at, rules):
    return rppd_size(at.swing_mv / at.i0_ua * 1e3, at.i0_ua, at, rules)


def buffer_top(rules):
    """Top of a clock buffer's resistor bodies: the Metal1 of their upper heads, joined along the
    rail, keeps the wide-line Metal1 space M1_e from it."""
    head = rules["Rppd_c"] + rules["Cnt_a"] + rules["M1_c1"] + 0.02
    return snap(template.HEIGHT - template.RAIL_WIDTH / 2 - rules["M1_e"] - head)


def buffer_lowest(rules):
    """Lowest bottom of a clock buffer's resistor bodies: the EXTBlock of the lower head keeps
    EXTB_c from the pSD of the ptap strip under VSS."""
    tap_top = template.tap_half(rules) + rules["pSD_c1"]
    return snap(tap_top + rules["EXTB_c"] + rules["Rppd_d"] + rppd_head(rules))


def shift_size(at, rules):
    """Each of the two common-mode resistors of a clock buffer: twice the LC shift's resistance at
    slow with rppd wcs, each carrying half the buffer's current."""
    return rppd_size(2 * at.shift_mv / at.buffer_ua * 1e3, at.buffer_ua / 2, at, rules, SLOW)


def sizes(at, rules):
    """Per role: (fingers, finger width, length) of one device; and the load's (width, length)."""
    least_finger = snap(max(rules["Act_a"], rules["Cnt_a"] + 2 * rules["Cnt_c"]))
    found = {}
    for role in ROLES:
        count, finger = fingers(device_width(role, at))
        if finger < least_finger:
            raise PairError(f"at {at.i0_ua:g} uA the {role} device needs {finger:g} um fingers, "
                            f"under the least contacted width of {least_finger:g} um")
        found[role] = (count, finger, device_length(role, at))
    width, length = load_size(at, rules)
    if LOAD_TOP - length < LOAD_LOWEST:
        raise PairError(f"a {at.swing_mv:g} mV swing at {at.i0_ua:g} uA needs an rppd {length:g} um long, "
                        f"which does not fit the frame (at most {LOAD_TOP - LOAD_LOWEST:g} um)")
    found["load"] = (width, length)
    top = buffer_top(rules)
    found["buffer_load"] = rppd_size(at.buffer_swing_mv / at.buffer_ua * 1e3, at.buffer_ua, at, rules)
    found["shift"] = shift_size(at, rules)
    lowest = buffer_lowest(rules)
    for key, what in (("buffer_load", "load"), ("shift", "common-mode resistor")):
        if top - found[key][1] < lowest - 1e-9:
            raise PairError(f"the clock buffer's {what} at {at.buffer_ua:g} uA needs an rppd {found[key][1]:g} um "
                            f"long, which does not fit the frame unfolded (at most {top - lowest:g} um)")
    return found


def half_width(islands, load_width, rules, rows=1):
    """Half a stage: islands (fingers, length) from the centre outward, the tail last, then the
    load column. In two rows the tail lies beneath the pairs, so the wider row sets the width."""
    def row(entries):
        total = CENTRE_GAP / 2
        for count, length in entries:
            total += nmos_length(length, count, rules) + ISLAND_GAP
        return total - ISLAND_GAP

    if rows not in (1, 2):
        raise PairError(f"a stage has one or two device rows, not {rows!r}")
    span = row(islands) if rows == 1 else max(row(islands[:-1]), row(islands[-1:]))
    return span + LOAD_TO_ACTIV + LOAD_X + load_width


def stage_sites(cell_stage, size, rules):
    islands = [(size[entry.role][0], size[entry.role][2]) for entry in cell_stage.pairs]
    if cell_stage.buffer:
        # the common-mode resistor stands outside the load
        half = half_width(islands, size["buffer_load"][0], rules) + SHIFT_GAP + size["shift"][0]
    else:
        half = half_width(islands, size["load"][0], rules)
    return 2 * template.sites_for(half)


# metal2 columns on the track grid

def outward(start, count):
    """Track indices from start outward, nearest first, the lower one first at each distance."""
    yield start
    for step in range(1, count):
        yield start - step
        yield start + step


def upright(x, y):
    """Via pad on a vertical 0.2 um wire, or at a line end that must stay narrow."""
    return Box(x - WIRE_HALF, y - HALF_PAD, x + WIRE_HALF, y + HALF_PAD)


def across(x, y):
    """Via pad on a horizontal 0.2 um line."""
    return Box(x - HALF_PAD, y - WIRE_HALF, x + HALF_PAD, y + WIRE_HALF)


def pin_run(columns, middle, y0, y1, mirrored):
    """Left track of a free pin pair nearest middle: with its mirror image about middle free too
    when mirrored, else with a free track on either side."""
    for index in outward(columns.index(middle), columns.count):
        mirror = columns.index(2 * middle - columns.x(index + 1))
        runs = [range(index, index + 2), range(mirror, mirror + 2)] if mirrored else [range(index - 1, index + 3)]
        taken = [i for each in runs for i in each]
        if len(set(taken)) == len(taken) and all(columns.free(i, y0, y1) for i in taken):
            return index
    raise PairError(f"no free Metal2 tracks for a pin pair near x = {middle:g} um")


class Columns:
    def __init__(self, width):
        self.count = int(round((width - template.SITE / 2) / template.TRACK_PITCH)) + 1
        self.taken = {}
        self.blocked = []

    def x(self, index):
        return template.track_x(index)

    def index(self, x):
        return int(round((x - template.SITE / 2) / template.TRACK_PITCH))

    def free(self, index, y0, y1):
        if not 0 <= index < self.count:
            return False
        x = self.x(index)
        if any(x0 - WIRE_HALF - METAL_SPACE < x < x1 + WIRE_HALF + METAL_SPACE for x0, x1 in self.blocked):
            return False
        return all(y1 + METAL_SPACE <= low or high + METAL_SPACE <= y0 for low, high, _ in self.taken.get(index, []))

    def take(self, index, y0, y1, net):
        if not self.free(index, y0, y1):
            raise PairError(f"Metal2 track {index} is taken between {y0:g} and {y1:g} um ({net})")
        self.taken.setdefault(index, []).append((y0, y1, net))
        return self.x(index)


@dataclass
class Gate:
    net: str
    bar: Box
    stage: int
    side: str
    role: str = "input"
    partner: object = None
    # a dummy's gate, tied to its source at the device
    tied: bool = False


def build(name, stages, pins, rules, at=None):
    """Lay out a cell of mirrored pair stages side by side; pins are (true, complement) pin pairs."""
    at = at or point()
    size = sizes(at, rules)
    sites = [stage_sites(entry, size, rules) for entry in stages]
    canvas = Canvas(name)
    frame = template.frame(canvas, rules, sum(sites))
    columns = Columns(frame.width)
    gates, risers, tracks, centres = [], {}, [], []

    origin = 0.0
    for number, (entry, count) in enumerate(zip(stages, sites)):
        width = count * template.SITE
        centre = origin + width / 2
        centres.append(centre)
        found = place_stage(canvas, rules, entry, number, origin, width, size, frame, columns)
        gates += found["gates"]
        tracks += found["tracks"]
        origin += width

    # risers of pin outputs take the two centre tracks of their stage; those of inner outputs
    # stand one track further out, mirrored, and leave the centre to a pin pair
    pin_nets = {net for pin_pair in pins for net in pin_pair}
    for centre, entry in zip(centres, stages):
        offset = 0.5 if set(entry.outputs) & pin_nets else 1.5
        for side, net in zip((-1, 1), entry.outputs):
            risers[net] = snap(centre + side * offset * template.TRACK_PITCH)
    pair_of = pairs_of(pins, stages)
    for gate in gates:
        if gate.net != "VBN" and not gate.tied and gate.net not in pair_of:
            raise PairError(f"gate net {gate.net} of {name} is neither a pin nor a stage output")
    routes = [Route(key, [gate for gate in gates if gate.net in key and not gate.tied]) for key in
              sorted(set(pair_of.values()), key=sorted)]
    route_of = {net: route for route in routes for net in route.nets}

    # risers leave each stage's output track at its centre; pin columns sit nearest the middle
    # of their pair's gates, with the net of the left gate on the left
    for net, x in risers.items():
        top = template.HEIGHT if net in pin_nets else HIGHEST + HALF_PAD
        columns.take(columns.index(x), OUTPUT_Y - HALF_PAD, top, net)
    for route in routes:
        if route.nets[0] in risers:
            route.column = {net: risers[net] for net in route.nets}
            continue
        # the two centre tracks of the pair's stage make its pins mirror images; elsewhere a free
        # track on either side keeps the two pins' neighbourhoods alike
        stages_used = {gate.stage for gate in route.gates}
        single = len(stages_used) == 1
        middle = centres[stages_used.pop()] if single else route.middle()
        y0, y1 = LOWEST - HALF_PAD, template.HEIGHT
        index = columns.index(middle - template.TRACK_PITCH / 2)
        if not all(columns.free(index + offset, y0, y1) for offset in (0, 1)):
            index = pin_run(columns, middle, y0, y1, single)
            if single:
                # the pair's mirror image about its stage's centre, which the twist makes whole
                mirror = columns.index(2 * middle - columns.x(index + 1))
                route.mirrors = {net: columns.take(mirror + offset, y0, y1, net)
                                 for offset, net in enumerate(route.nets)}
            else:
                for side in (index - 1, index + 2):
                    columns.take(side, y0, y1, "keep-out")
        route.column = {net: columns.take(index + offset, y0, y1, net) for offset, net in enumerate(route.nets)}
        route.centred = any(abs(columns.x(index) + template.TRACK_PITCH / 2 - centre) < 1e-6 for centre in centres)

    # heights, by rank, and within a rank the narrowest pair first
    lines = Lines()
    edges = [0.0] + [sum(sites[:index + 1]) * template.SITE for index in range(len(sites))]
    windows = []
    for number, (low, high) in enumerate(zip(edges, edges[1:])):
        # inner lines are made even about a stage's centre as far as its pin pairs' gates reach
        reach = [abs(x - centres[number]) for route in routes if route.nets[0] in pin_nets
                 and {gate.stage for gate in route.gates} == {number}
                 for gate in route.gates for x in (gate.bar.x0, gate.bar.x1)]
        if reach:
            half = min(max(reach) + GUARD, (high - low) / 2 - HALF_PAD)
            windows.append((centres[number] - half, centres[number] + half))
    for route in routes:
        # and about the middle of a pin pair whose gates lie in more than one stage
        if route.nets[0] in pin_nets and len({gate.stage for gate in route.gates}) > 1:
            low = min(gate.bar.x0 for gate in route.gates) - GUARD
            high = max(gate.bar.x1 for gate in route.gates) + GUARD
            windows.append((max(HALF_PAD, low), min(frame.width - HALF_PAD, high)))
    bounds = list(zip(edges, edges[1:]))
    ordered = sorted(routes, key=lambda r: (r.rank(pin_nets), r.span(), r.nets))
    lines = plan_routes(ordered, lines, frame.width, pin_nets, windows, bounds)

    # A twisted pin pair off its stage's centre gets a second pair of pin columns, each net's
    # at the mirror image of the other net's first column about the twist, so that the pair is
    # a mirror image of itself.
    for route in routes:
        if route.twist is None or route.centred or route.mirrors:
            continue
        first, second = route.nets
        mirrors = {first: snap(2 * route.twist - route.column[second]),
                   second: snap(2 * route.twist - route.column[first])}
        y0 = min(min(route.heights) - HALF_PAD, template.HEIGHT - SHORTEST_COLUMN)
        if all(columns.free(columns.index(x), y0, template.HEIGHT) for x in mirrors.values()):
            route.mirrors = {net: columns.take(columns.index(x), y0, template.HEIGHT, net)
                             for net, x in mirrors.items()}

    # gate stubs and VBN drops, placed as mirrored pairs
    for gate in gates:
        if gate.side != "left":
            continue
        # a pair of tied gates has no stubs; one tied gate takes the mirror image of its partner's
        # stub, which ends under the lines
        if gate.tied and gate.partner.tied:
            continue
        routed = gate.partner if gate.tied else gate
        reach = (template.VBN_CENTRE,) if routed.net == "VBN" else route_of[routed.net].stub_heights
        y0 = min(reach + (gate.bar.cy,)) - HALF_PAD
        y1 = max(reach + (gate.bar.cy,)) + HALF_PAD
        double = 2 * centres[gate.stage]
        inner = (max(gate.bar.x0 + 0.105, gate.bar.cx - STUB_REACH), min(gate.bar.x1 - 0.105, gate.bar.cx + STUB_REACH))

        def clear(x, one):
            # the bridging net of a twist keeps its stubs off the bridge
            route = None if one.tied else route_of.get(one.net)
            return not (route and one.net == route.nets[1]
                        and any(abs(x - twist) < TWIST_BRIDGE for twist in route.twists))

        index = None
        for candidate in outward(columns.index(gate.bar.cx), columns.count):
            x = columns.x(candidate)
            mirror = columns.index(double - x)
            if (inner[0] <= x <= inner[1] and mirror != candidate and columns.free(candidate, y0, y1)
                    and columns.free(mirror, y0, y1) and clear(x, gate) and clear(double - x, gate.partner)):
                index = candidate
                break
        if index is None:
            raise PairError(f"no free Metal2 track over the {gate.net} gate at x = {gate.bar.cx:g} um")
        for one, column in ((gate, index), (gate.partner, columns.index(double - columns.x(index)))):
            x = columns.take(column, y0, y1, one.net)
            via(canvas, rules, "Via1", x, one.bar.cy, upper=upright(x, one.bar.cy))
            canvas.rect("Metal2.drawing", x - WIRE_HALF, y0, x + WIRE_HALF, y1)
            if one.tied:
                continue
            if one.net == "VBN":
                via(canvas, rules, "Via2", x, template.VBN_CENTRE, lower=upright(x, template.VBN_CENTRE))
            else:
                route_of[one.net].stubs[one.net].append(x)

    # lines, then the metal2 of risers and pin columns
    for route in routes:
        route.draw(canvas, rules)
    for route in routes:
        low = min(route.heights)
        for net, x in route.column.items():
            if net in risers:
                top = template.HEIGHT if net in pin_nets else max(route.heights) + HALF_PAD
                box = Box(x - WIRE_HALF, OUTPUT_Y - HALF_PAD, x + WIRE_HALF, top)
            else:
                box = Box(x - WIRE_HALF, min(low - HALF_PAD, template.HEIGHT - SHORTEST_COLUMN), x + WIRE_HALF,
                          template.HEIGHT)
            if net in pin_nets:
                canvas.pin("Metal2", net, box)
            else:
                canvas.box("Metal2.drawing", box)
        for net, x in route.mirrors.items():
            canvas.pin("Metal2", net, Box(x - WIRE_HALF, min(low - HALF_PAD, template.HEIGHT - SHORTEST_COLUMN),
                                          x + WIRE_HALF, template.HEIGHT))

    # output and inner tracks
    for y, net, xs in tracks:
        x0, x1 = min(xs) - HALF_PAD, max(xs) + HALF_PAD
        if y == OUTPUT_Y and net in risers:
            x0, x1 = min(x0, risers[net] - WIRE_HALF), max(x1, risers[net] + WIRE_HALF)
        canvas.rect("Metal2.drawing", x0, y - HALF_PAD, x1, y + HALF_PAD)
    return canvas


def height_pairs(ordered, upper_first=False, close=True):
    """Two line heights, lower first where ordered: pairs 1 um or more apart first, then by order
    of use; pairs that take the landing height come after all others. With upper_first, pairs above
    the VBN rail come before those beside it; without close, pairs under 1 um apart are left out."""
    def choices(heights):
        found = [(one, other) for one in heights for other in heights
                 if (one < other if ordered else one != other) and (close or abs(one - other) >= 1.0)]
        return sorted(found, key=lambda h: (upper_first and min(h) < template.VBN_CENTRE, abs(h[1] - h[0]) < 1.0,
                                             ALL_HEIGHTS.index(h[0]) + ALL_HEIGHTS.index(h[1])))
    first = choices(HEIGHTS)
    return first + [pair for pair in choices(ALL_HEIGHTS) if pair not in first]


def pairs_of(pins, stages):
    """Each net of the upper routing band and the pair it belongs to, as a frozenset."""
    found = {}
    for entry in list(pins) + [cell_stage.outputs for cell_stage in stages]:
        key = frozenset(entry)
        for net in entry:
            if net in found and found[net] != key:
                raise PairError(f"net {net} is in two pairs: {sorted(found[net])} and {sorted(key)}")
            found[net] = key
    return found


def plan_routes(routes, lines, *arguments, trials=PLAN_TRIALS):
    """Heights of every route in turn, each taking its first choice that leaves the later routes a
    choice too; where none does, the earlier routes take their next choices. Two heights under 1 um
    apart couple a pair's nets strongly, so they are tried only where no plan without them is found."""
    for close in (False, True):
        for route in routes:
            route.close = close
        found = plan_heights(routes, lines, arguments, trials)
        if found is not None:
            return found
    first, second = routes[plan_heights.deepest].nets
    raise PairError(f"no Metal3 heights left for the pair {first}/{second}")


def plan_heights(routes, lines, arguments, trials):
    count = 0
    deepest = [0]

    def solve(index, current):
        nonlocal count
        if index == len(routes):
            return current
        deepest[0] = max(deepest[0], index)
        for trial in routes[index].options(current, *arguments):
            count += 1
            if count > trials:
                raise PairError(f"no Metal3 heights found for every pair within {trials} trials")
            found = solve(index + 1, trial)
            if found is not None:
                return found
        return None

    found = solve(0, lines)
    plan_heights.deepest = deepest[0]
    return found


class Lines:
    """Metal3 line pieces at each height, and Metal4 pieces, for conflict checks."""

    def __init__(self):
        self.metal3 = {height: [] for height in ALL_HEIGHTS}
        self.metal4 = []

    def copy(self):
        other = Lines()
        other.metal3 = {height: list(pieces) for height, pieces in self.metal3.items()}
        other.metal4 = list(self.metal4)
        return other

    def free(self, height, x0, x1):
        return all(x1 + METAL_SPACE <= a or b + METAL_SPACE <= x0 for a, b in self.metal3[height])

    def take(self, height, x0, x1):
        self.metal3[height].append((x0, x1))

    def free4(self, box):
        return all(box.x1 + METAL_SPACE <= other.x0 or other.x1 + METAL_SPACE <= box.x0
                   or box.y1 + METAL_SPACE <= other.y0 or other.y1 + METAL_SPACE <= box.y0
                   for other in self.metal4)


class Route:
    """The two nets of a pair from their gates to their columns on Metal3.

    A pin pair whose nets lie side by side about their stage's centre shares one height (split).
    A cross-coupled pair, whose nets each reach the other's side, shares one height too, and one
    net hops over the other on Metal4 next to the columns (crossed). Other pairs take two heights
    (parallel): a pin pair swaps heights at a twist in the middle of its span, so that both nets
    see both heights alike, and an inner pair runs each net over its own extent.
    """

    def __init__(self, key, gates):
        self.gates = gates
        missing = [net for net in sorted(key) if not any(gate.net == net for gate in gates)]
        if missing:
            raise PairError(f"{missing[0]} of the pair {'/'.join(sorted(key))} drives no gate")
        lefts = {net: min(gate.bar.x0 for gate in gates if gate.net == net) for net in key}
        self.nets = tuple(sorted(key, key=lambda net: (lefts[net], net)))
        self.column = {}
        self.stubs = {net: [] for net in self.nets}
        self.heights = ()
        self.kind = None
        self.twisted = False
        self.centred = False
        self.mirrors = {}
        self.twist = None
        self.twists = []
        self.extent = {}
        self.close = True

    def bars(self, net):
        return [gate.bar for gate in self.gates if gate.net == net]

    def middle(self):
        return (min(gate.bar.x0 for gate in self.gates) + max(gate.bar.x1 for gate in self.gates)) / 2

    def reach(self, net):
        """Extent of a net's line: its stubs land within STUB_REACH of their gate's middle."""
        bars = self.bars(net)
        column = self.column[net]
        return (min(min(bar.cx for bar in bars) - STUB_REACH - HALF_PAD, column - WIRE_HALF),
                max(max(bar.cx for bar in bars) + STUB_REACH + HALF_PAD, column + WIRE_HALF))

    @property
    def stub_heights(self):
        return self.heights if self.kind == "parallel" else self.heights[:1]

    def span(self):
        """Width of the pair's gates."""
        return max(gate.bar.x1 for gate in self.gates) - min(gate.bar.x0 for gate in self.gates)

    def options(self, lines, width, pin_nets=frozenset(), windows=(), bounds=()):
        """Each choice of heights that fits beside the lines taken, in order of preference, as a copy
        of lines with the route's own pieces taken; the route holds the choice last given."""
        first, second = self.nets
        self.heights, self.extent, self.kind = (), {}, None
        self.twisted, self.twist, self.twists = False, None, []
        a, b = self.reach(first), self.reach(second)
        if self.split() and (self.centred or first not in pin_nets):
            self.kind = "split"
            longest = max(a[1] - a[0], b[1] - b[0])
            a = (min(a[0], a[1] - longest), a[1])
            b = (b[0], max(b[1], b[0] + longest))
            if a[0] < HALF_PAD or b[1] > width - HALF_PAD:
                raise PairError(f"the lines of {first}/{second} leave the cell")
            for height in ALL_HEIGHTS:
                if lines.free(height, *a) and lines.free(height, *b):
                    trial = lines.copy()
                    trial.take(height, *a)
                    trial.take(height, *b)
                    self.kind, self.heights, self.extent = "split", (height,), {first: a, second: b}
                    yield trial
        if self.crossed():
            self.kind = "crossed"
            hop = snap(self.column[first] + template.TRACK_PITCH)
            column = self.column[second]
            b = (hop - WIRE_HALF, b[1])
            a = (a[0], self.column[first] + WIRE_HALF)
            for height in HEIGHTS:
                bridge = [Box(column - WIRE_HALF, height - WIRE_HALF, hop + WIRE_HALF, height + WIRE_HALF),
                          Box(column - WIRE_HALF, min(height, LANDING) - HALF_PAD, column + WIRE_HALF,
                              max(height, LANDING) + HALF_PAD)]
                pad = (column - LANDING_PAD / 2, column + LANDING_PAD / 2)
                if (lines.free(height, *a) and lines.free(height, *b) and lines.free(LANDING, *pad)
                        and all(lines.free4(box) for box in bridge)):
                    trial = lines.copy()
                    trial.take(height, *a)
                    trial.take(height, *b)
                    trial.take(LANDING, *pad)
                    trial.metal4 += bridge
                    self.kind, self.heights, self.extent = "crossed", (height, LANDING), {first: a, second: b}
                    yield trial
            return
        self.kind = "parallel"
        self.twisted = first in pin_nets
        if not self.twisted:
            touched = self.stages_touched(bounds)
            if len(touched) > 1:
                self.twisted = True
                yield from self.stage_twist_options(lines, [bounds[number] for number in touched])
                return
            yield from self.apart_options(lines, self.even(a, windows), self.even(b, windows))
            return
        yield from self.twist_options(lines, a, b, width)

    def stages_touched(self, bounds):
        """Numbers of the stages from the leftmost to the rightmost that the pair's gates and columns lie in."""
        xs = [gate.bar.cx for gate in self.gates] + list(self.column.values())
        found = [number for number, (low, high) in enumerate(bounds) if any(low <= x < high for x in xs)]
        return list(range(min(found), max(found) + 1)) if found else []

    def stage_twist_options(self, lines, spans):
        """An inner pair over several stages: both nets over the whole of each stage that it reaches,
        on two heights that they swap at each stage's centre, so that each stage, itself a mirror
        image, sees both nets alike."""
        first, second = self.nets
        x0, x1 = spans[0][0] + HALF_PAD, spans[-1][1] - HALF_PAD
        twists = [snap((low + high) / 2) for low, high in spans]
        for twist in twists:
            if any(abs(x - twist) < TWIST_BRIDGE for x in [self.column[second]] + self.mirrors_of(second)):
                raise PairError(f"the column of {second} lies under its bridge at the twist x = {twist:g} um")
        for lower, upper in height_pairs(ordered=True, upper_first=self.upper_first(), close=self.close):
            metal4 = [box for number, twist in enumerate(twists)
                      for box in twist_metal4(twist, lower, upper, bridge_low=number % 2 == 1)]
            if (lines.free(lower, x0, x1) and lines.free(upper, x0, x1)
                    and all(lines.free4(box) for box in metal4)):
                trial = lines.copy()
                trial.take(lower, x0, x1)
                trial.take(upper, x0, x1)
                trial.metal4 += metal4
                self.heights, self.extent, self.twists = (lower, upper), {first: (x0, x1), second: (x0, x1)}, twists
                yield trial

    def mirrors_of(self, net):
        return [self.mirrors[net]] if net in self.mirrors else []

    def twist_options(self, lines, a, b, width):
        """Both nets over one span, even about a twist at its middle, on two heights."""
        first, second = self.nets
        low, high = min(a[0], b[0]), max(a[1], b[1])
        middle = round((low + high) / 2 / template.SITE) * template.SITE
        for shift in range(0, 6):
            for twist in {snap(middle + shift * template.SITE), snap(middle - shift * template.SITE)}:
                if any(abs(x - twist) < TWIST_BRIDGE for x in [self.column[second]] + self.mirrors_of(second)):
                    continue
                reach = max(twist - low, high - twist) + TWIST_BRIDGE
                x0, x1 = twist - reach, twist + reach
                if x0 < HALF_PAD or x1 > width - HALF_PAD:
                    continue
                for lower, upper in height_pairs(ordered=True, close=self.close):
                    metal4 = twist_metal4(twist, lower, upper)
                    if (lines.free(lower, x0, x1) and lines.free(upper, x0, x1)
                            and all(lines.free4(box) for box in metal4)):
                        trial = lines.copy()
                        trial.take(lower, x0, x1)
                        trial.take(upper, x0, x1)
                        trial.metal4 += metal4
                        self.twists = [twist]
                        self.heights, self.extent, self.twist = (lower, upper), {first: (x0, x1),
                                                                                 second: (x0, x1)}, twist
                        yield trial

    @staticmethod
    def even(extent, windows):
        """An inner line made even about the centre of each window that it enters, so that the
        mirror-image halves of the pin pairs there see it alike."""
        x0, x1 = extent
        for low, high in windows:
            if x1 <= low or x0 >= high:
                continue
            centre = (low + high) / 2
            reach = max(centre - max(x0, low), min(x1, high) - centre)
            x0, x1 = min(x0, centre - reach), max(x1, centre + reach)
        return x0, x1

    def apart_options(self, lines, a, b):
        """Inner nets on two heights, each over its own extent."""
        first, second = self.nets
        for one, other in height_pairs(ordered=False, upper_first=self.upper_first(), close=self.close):
            if lines.free(one, *a) and lines.free(other, *b):
                trial = lines.copy()
                trial.take(one, *a)
                trial.take(other, *b)
                self.heights, self.extent = (one, other), {first: a, second: b}
                yield trial

    def upper_first(self):
        """A latch's outputs keep off the heights beside the VBN rail, where a line over a cell's
        length has about 19 fF to VBN; a clock buffer's outputs drive that more easily."""
        return not any(gate.role == "clock" for gate in self.gates)

    def rank(self, pin_nets):
        """Cross-coupled pairs take the nearest heights, then side-by-side pairs, then the rest,
        pins before inner nets."""
        first, second = self.nets
        if self.crossed():
            return 0
        if first not in pin_nets:
            return 3
        if self.split() and self.centred:
            return 1
        # clock pairs, which one buffer drives in several cells, before data pairs
        return 2 if any(gate.role == "clock" for gate in self.gates) else 2.5

    def crossed(self):
        first, second = self.nets
        left_column, right_column = sorted(self.column.values())
        return (self.column[first] > self.column[second]
                and all(bar.x1 < left_column for bar in self.bars(first))
                and all(bar.x0 > right_column for bar in self.bars(second)))

    def split(self):
        first, second = self.nets
        return self.reach(first)[1] + METAL_SPACE <= self.reach(second)[0]

    def points(self, net):
        return self.stubs[net] + [self.column[net]] + ([self.mirrors[net]] if net in self.mirrors else [])

    def draw(self, canvas, rules):
        first, second = self.nets
        if self.kind == "split":
            (height,) = self.heights
            for net in self.nets:
                x0, x1 = self.extent[net]
                xs = self.stubs[net]
                column = self.column[net]
                # the shorter line runs on past its outer end, so that both nets have as much metal
                canvas.rect("Metal3.drawing", min(x0, min(xs) - HALF_PAD, column - WIRE_HALF), height - WIRE_HALF,
                            max(x1, max(xs) + HALF_PAD, column + WIRE_HALF), height + WIRE_HALF)
                for x in xs:
                    line_via(canvas, rules, x, height)
                via(canvas, rules, "Via2", column, height, lower=upright(column, height), upper=upright(column, height))
        elif self.kind == "crossed":
            height, landing = self.heights
            column, hop = self.column[second], snap(self.column[first] + template.TRACK_PITCH)
            xs = self.stubs[first]
            canvas.rect("Metal3.drawing", min(xs) - HALF_PAD, height - WIRE_HALF, self.column[first] + WIRE_HALF,
                        height + WIRE_HALF)
            for x in xs:
                line_via(canvas, rules, x, height)
            via(canvas, rules, "Via2", self.column[first], height, lower=upright(self.column[first], height),
                upper=upright(self.column[first], height))
            xs = self.stubs[second]
            canvas.rect("Metal3.drawing", hop - WIRE_HALF, height - WIRE_HALF, max(xs) + HALF_PAD, height + WIRE_HALF)
            for x in xs:
                line_via(canvas, rules, x, height)
            via(canvas, rules, "Via3", hop, height, lower=upright(hop, height), upper=upright(hop, height))
            canvas.rect("Metal4.drawing", column - WIRE_HALF, height - WIRE_HALF, hop + WIRE_HALF, height + WIRE_HALF)
            canvas.rect("Metal4.drawing", column - WIRE_HALF, min(height, landing) - HALF_PAD, column + WIRE_HALF,
                        max(height, landing) + HALF_PAD)
            # the landing pad sits between two line heights, where no line runs
            pad = Box(column - LANDING_PAD / 2, landing - HALF_PAD, column + LANDING_PAD / 2, landing + HALF_PAD)
            via(canvas, rules, "Via3", column, landing, lower=pad, upper=upright(column, landing))
            via(canvas, rules, "Via2", column, landing, lower=upright(column, landing), upper=pad)
        elif not self.twisted:
            for net, height in zip(self.nets, self.heights):
                x0, x1 = self.extent[net]
                canvas.rect("Metal3.drawing", x0, height - WIRE_HALF, x1, height + WIRE_HALF)
                for x in self.points(net):
                    line_via(canvas, rules, x, height)
        else:
            draw_twists(canvas, rules, self.nets, self.heights, self.extent[first], self.twists,
                        {net: self.points(net) for net in self.nets})


def place_stage(canvas, rules, entry, number, origin, width, size, frame, columns):
    """Devices, loads and track vias of one stage; returns its gates and tracks."""
    centre = origin + width / 2
    heights, bridged = inner_heights(entry, number)
    vias = {}
    gates = []
    edge = centre - CENTRE_GAP / 2
    for cell_pair in entry.pairs:
        count, finger, length = size[cell_pair.role]
        island = nmos_length(length, count, rules)
        found = {}
        for side, one in (("left", cell_pair.left), ("right", cell_pair.right)):
            x0 = edge - island if side == "left" else 2 * centre - edge
            # the right device is the left one's mirror image, terminals too
            placed = nmos(canvas, rules, x0, ACTIV_TOP - finger, finger, length, count, mirrored=side == "right")
            nets = one.nets()
            for stripe in placed.stripes:
                net = nets[stripe["terminal"]]
                half = stripe["width"] / 2
                if net == "VSS":
                    canvas.rect("Metal1.drawing", stripe["x"] - half, frame.vss.y1 - 0.1, stripe["x"] + half,
                                stripe["top"])
                    continue
                y = heights[net]
                canvas.rect("Metal1.drawing", stripe["x"] - half, y - HALF_PAD, stripe["x"] + half, stripe["top"])
                via(canvas, rules, "Via1", stripe["x"], y,
                    lower=Box(stripe["x"] - half, y - HALF_PAD, stripe["x"] + half, y + HALF_PAD))
                vias.setdefault((y, net), []).append(stripe["x"])
            tied = one.gate == one.source
            if tied:
                tie_gate(canvas, placed, side)
            found[side] = Gate(one.gate, placed.gate_strip, number, side, cell_pair.role, tied=tied)
        found["left"].partner, found["right"].partner = found["right"], found["left"]
        gates += [found["left"], found["right"]]
        edge -= island + ISLAND_GAP

    # loads from VDD, or from a buffer's common-mode node, down to the output tracks
    load_width, load_length_um = size["buffer_load" if entry.buffer else "load"]
    top = buffer_top(rules) if entry.buffer else LOAD_TOP
    inset = LOAD_X + (size["shift"][0] + SHIFT_GAP if entry.buffer else 0.0)
    heads = []
    for side, net in zip(("left", "right"), entry.outputs):
        x0 = origin + inset if side == "left" else origin + width - inset - load_width
        load = rppd(canvas, rules, x0, top - load_length_um, load_width, load_length_um)
        head = load.low_head
        via(canvas, rules, "Via1", head.cx, head.cy)
        canvas.rect("Metal2.drawing", head.cx - HALF_PAD, min(OUTPUT_Y, head.cy) - HALF_PAD, head.cx + HALF_PAD,
                    max(OUTPUT_Y, head.cy) + HALF_PAD)
        vias.setdefault((OUTPUT_Y, net), []).append(head.cx)
        if entry.buffer:
            heads.append(load.high_head)
        else:
            canvas.rect("Metal1.drawing", head.x0, load.high_head.y0, head.x1, frame.vdd.y0 + 0.1)
        columns.blocked.append((load.body.x0 - rules["Rppd_b"], load.body.x1 + rules["Rppd_b"]))
    if entry.buffer:
        # common-mode resistors at the edges: the upper head on the common-mode node, the lower one
        # up to the VDD rail on Metal2 over the body
        shift_width, shift_length = size["shift"]
        rail_y = snap(frame.vdd.y0 + HALF_PAD + 0.005)
        for side in ("left", "right"):
            x0 = origin + LOAD_X if side == "left" else origin + width - LOAD_X - shift_width
            resistor = rppd(canvas, rules, x0, top - shift_length, shift_width, shift_length)
            heads.append(resistor.high_head)
            low = resistor.low_head
            via(canvas, rules, "Via1", low.cx, low.cy)
            via(canvas, rules, "Via1", low.cx, rail_y)
            canvas.rect("Metal2.drawing", low.cx - HALF_PAD, low.cy - HALF_PAD, low.cx + HALF_PAD, rail_y + HALF_PAD)
            columns.blocked.append((resistor.body.x0 - rules["Rppd_b"], resistor.body.x1 + rules["Rppd_b"]))
        canvas.rect("Metal1.drawing", min(head.x0 for head in heads), min(head.y0 for head in heads),
                    max(head.x1 for head in heads), max(head.y1 for head in heads))
    # inner tracks reach as far on both sides of the centre, so that both outputs see them alike; a
    # bridged net has a piece on each side, as far from the centre, joined on Metal3 between them
    tracks = []
    for (y, net), xs in vias.items():
        if y != OUTPUT_Y:
            reach = max(abs(x - centre) for x in xs)
            if net in bridged:
                inner = min(abs(x - centre) for x in xs)
                left, right = snap(centre - inner), snap(centre + inner)
                tracks.append((y, net, [snap(centre - reach), left]))
                tracks.append((y, net, [right, snap(centre + reach)]))
                for x in (left, right):
                    via(canvas, rules, "Via2", x, y, lower=across(x, y), upper=across(x, y))
                canvas.rect("Metal3.drawing", left - HALF_PAD, y - WIRE_HALF, right + HALF_PAD, y + WIRE_HALF)
                continue
            xs = xs + [snap(centre - reach), snap(centre + reach)]
        tracks.append((y, net, xs))
    return {"gates": gates, "tracks": tracks}


def inner_heights(entry, number):
    """The track height of each net of a stage, and the nets that share a height. Inner nets take the
    inner tracks in the order in which the pairs name them. A net beyond the tracks shares the track
    of a net whose pairs all lie nearer the centre than its own, with a piece on each side outside
    that net's track, and is bridged across the centre on Metal3."""
    heights = {net: OUTPUT_Y for net in entry.outputs}
    islands = {}
    for index, cell_pair in enumerate(entry.pairs):
        for one in (cell_pair.left, cell_pair.right):
            for net in (one.source, one.drain):
                if net not in heights and net != "VSS":
                    islands.setdefault(net, []).append(index)
    bridged = {}
    for net, found in islands.items():
        if len(heights) - 2 < len(INNER_Y):
            heights[net] = INNER_Y[len(heights) - 2]
            continue
        sharing = [other for other in heights if other in islands and other not in bridged.values()
                   and other not in bridged and max(islands[other]) < min(found)]
        if not sharing:
            raise PairError(f"stage {number} has more inner nets than the {len(INNER_Y)} tracks, and {net} "
                            f"shares none")
        other = min(sharing, key=lambda name: max(islands[name]))
        heights[net] = heights[other]
        bridged[net] = other
    return heights, bridged


def tie_gate(canvas, placed, side):
    """A dummy's gate strip joined on Metal1 to a source stripe at one end, the outer one where it is
    a source."""
    ends = [placed.stripes[0], placed.stripes[-1]]
    if side == "right":
        ends.reverse()
    stripe = next(end for end in ends if end["terminal"] == "S")
    half = stripe["width"] / 2
    strip = placed.gate_strip
    canvas.rect("Metal1.drawing", stripe["x"] - half, stripe["top"] - 0.1, stripe["x"] + half, strip.y1)
    if stripe is placed.stripes[0]:
        canvas.rect("Metal1.drawing", stripe["x"] - half, strip.y0, strip.x0 + 0.1, strip.y1)
    else:
        canvas.rect("Metal1.drawing", strip.x1 - 0.1, strip.y0, stripe["x"] + half, strip.y1)


def line_via(canvas, rules, x, y):
    """Via2 from a vertical Metal2 stub or column up to a Metal3 line."""
    via(canvas, rules, "Via2", x, y, lower=upright(x, y), upper=across(x, y))


def twist_metal4(twist, lower, upper, bridge_low=False):
    """Metal4 of a twist: the turning net's riser, and the bridging net's pad and drop. The bridging
    net comes in at the upper height, or at the lower one where bridge_low."""
    bridge = TWIST_BRIDGE
    if bridge_low:
        pad = Box(twist - bridge - WIRE_HALF, lower - HALF_PAD, twist - bridge + WIRE_HALF,
                  lower + SHORTEST_COLUMN - HALF_PAD)
    else:
        pad = Box(twist - bridge - WIRE_HALF, upper - SHORTEST_COLUMN + HALF_PAD, twist - bridge + WIRE_HALF,
                  upper + HALF_PAD)
    return [Box(twist - WIRE_HALF, lower - HALF_PAD, twist + WIRE_HALF, upper + HALF_PAD), pad,
            Box(twist + bridge - WIRE_HALF, lower - HALF_PAD, twist + bridge + WIRE_HALF, upper + HALF_PAD)]


def draw_twists(canvas, rules, nets, heights, span, twists, points):
    """Two Metal3 lines over one span that swap heights at each twist, left to right.

    Left of the first twist the first net runs low and the second high. At each twist the first
    net turns on Metal4, and the second bridges over the turn on Metal5 at the height that it
    comes in on and then turns on Metal4 to the other height.
    """
    first, second = nets
    low, high = heights
    x0, x1 = span
    bridge = TWIST_BRIDGE
    edges = [x0] + list(twists) + [x1]
    level = {first: [low if number % 2 == 0 else high for number in range(len(edges) - 1)]}
    level[second] = [high if one == low else low for one in level[first]]
    for number, (start, stop) in enumerate(zip(edges, edges[1:])):
        left = start - WIRE_HALF if number else start
        right = stop + WIRE_HALF if number < len(twists) else stop
        canvas.rect("Metal3.drawing", left, level[first][number] - WIRE_HALF, right,
                    level[first][number] + WIRE_HALF)
        left = snap(start + bridge) - WIRE_HALF if number else start
        right = snap(stop - bridge) + WIRE_HALF if number < len(twists) else stop
        canvas.rect("Metal3.drawing", left, level[second][number] - WIRE_HALF, right,
                    level[second][number] + WIRE_HALF)
    for number, twist in enumerate(twists):
        coming = level[second][number]
        for y in heights:
            via(canvas, rules, "Via3", twist, y, lower=upright(twist, y), upper=upright(twist, y))
        for box in twist_metal4(twist, low, high, bridge_low=coming == low):
            canvas.box("Metal4.drawing", box)
        left, right = snap(twist - bridge), snap(twist + bridge)
        via(canvas, rules, "Via3", left, coming, lower=upright(left, coming), upper=upright(left, coming))
        via(canvas, rules, "Via4", left, coming, lower=upright(left, coming), upper=across(left, coming))
        canvas.rect("Metal5.drawing", left - HALF_PAD, coming - WIRE_HALF, right + HALF_PAD, coming + WIRE_HALF)
        via(canvas, rules, "Via4", right, coming, lower=upright(right, coming), upper=across(right, coming))
        going = level[second][number + 1]
        via(canvas, rules, "Via3", right, going, lower=upright(right, going), upper=upright(right, going))

    def segment(x):
        return sum(x >= twist for twist in twists)

    for x in points[first]:
        line_via(canvas, rules, x, level[first][segment(x)])
    for x in points[second]:
        if any(abs(x - twist) < bridge for twist in twists):
            raise PairError(f"a point of {second} at x = {x:g} um lies under its bridge")
        line_via(canvas, rules, x, level[second][segment(x)])

