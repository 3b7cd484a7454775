from knurl import devices, template
from knurl.devices import Box, Canvas, nmos, nmos_length, rppd, snap, square, via

NAME = "cml_latch"

# sizes for I0 = 100 uA and a 300 mV swing; the tail is split into two mirrored halves
TAIL = {"w": 32.0, "l": 0.5, "ng": 16}
CLOCK = {"w": 16.0, "l": 0.13, "ng": 8}
DATA = {"w": 10.68, "l": 0.13, "ng": 6}
LATCH = {"w": 10.68, "l": 0.13, "ng": 6}
LOAD = {"w": 0.5, "l": 5.63}

PIN_USE = {
    "D": ("INPUT", "SIGNAL"), "D_N": ("INPUT", "SIGNAL"),
    "CK": ("INPUT", "SIGNAL"), "CK_N": ("INPUT", "SIGNAL"),
    "Q": ("OUTPUT", "SIGNAL"), "Q_N": ("OUTPUT", "SIGNAL"),
    "VBN": ("INPUT", "ANALOG"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND"),
}

# row and channel heights
ACTIV_TOP = 4.75
TRACK_Y = {"TAIL": 0.75, "SB": 1.25, "SA": 1.75, "Q_N": 2.25, "Q": 2.25}
CLOCK_LINE_Y = 4.58
CROSS_Y = {"Q": 5.6, "Q_N": 6.15}
JOG_SHIFT = 1.5
ISLAND_GAP = 0.5
CENTRE_GAP = 0.9
LOAD_X = 0.45
LOAD_TO_ACTIV = 1.05
HALF_PAD = 0.145
PIN_HALF = 0.1


def left_devices():
    """Left half, from the centre outward; the right half is its mirror image."""
    half_tail = dict(TAIL, w=TAIL["w"] / 2, ng=TAIL["ng"] // 2)
    return [
        ("MD", DATA, {"S": "SA", "D": "Q_N", "G": "D"}, {"S": "SA", "D": "Q", "G": "D_N"}),
        ("MCK", CLOCK, {"S": "TAIL", "D": "SA", "G": "CK"}, {"S": "TAIL", "D": "SB", "G": "CK_N"}),
        ("ML", LATCH, {"S": "SB", "D": "Q_N", "G": "Q"}, {"S": "SB", "D": "Q", "G": "Q_N"}),
        ("MT", half_tail, {"S": "VSS", "D": "TAIL", "G": "VBN"}, {"S": "VSS", "D": "TAIL", "G": "VBN"}),
    ]


def island_length(size, rules):
    return nmos_length(size["l"], size["ng"], rules)


def half_width(rules):
    total = CENTRE_GAP / 2
    for _, size, _, _ in left_devices():
        total += island_length(size, rules) + ISLAND_GAP
    return total - ISLAND_GAP + LOAD_TO_ACTIV + LOAD_X + LOAD["w"]


def build(rules):
    sites = 2 * template.sites_for(half_width(rules))
    canvas = Canvas(NAME)
    frame = template.frame(canvas, rules, sites)
    centre = frame.width / 2
    track_vias = {net: [] for net in TRACK_Y}
    pin_column = {"left": snap(centre - template.TRACK_PITCH / 2), "right": snap(centre + template.TRACK_PITCH / 2)}
    riser_column = {"Q_N": snap(centre - 1.5 * template.TRACK_PITCH), "Q": snap(centre + 1.5 * template.TRACK_PITCH)}

    # devices, placed from the centre outward on both sides
    edge = centre - CENTRE_GAP / 2
    gates = {}
    for name, size, left_nets, right_nets in left_devices():
        length = island_length(size, rules)
        finger = snap(size["w"] / size["ng"])
        for side, nets in (("left", left_nets), ("right", right_nets)):
            x0 = edge - length if side == "left" else 2 * centre - edge
            device = nmos(canvas, rules, x0, ACTIV_TOP - finger, finger, size["l"], size["ng"])
            for stripe in device.stripes:
                net = nets[stripe["terminal"]]
                half = stripe["width"] / 2
                if net == "VSS":
                    canvas.rect("Metal1.drawing", stripe["x"] - half, frame.vss.y1 - 0.1, stripe["x"] + half,
                                stripe["top"])
                    continue
                y = TRACK_Y[net]
                canvas.rect("Metal1.drawing", stripe["x"] - half, y - HALF_PAD, stripe["x"] + half, stripe["top"])
                via(canvas, rules, "Via1", stripe["x"], y,
                    lower=Box(stripe["x"] - half, y - HALF_PAD, stripe["x"] + half, y + HALF_PAD))
                track_vias[net].append(stripe["x"])
            gates[(name, side)] = (device.gate_strip, nets["G"])
        edge -= length + ISLAND_GAP

    # load resistors from VDD down to the outputs
    resistor_top = template.HEIGHT - 0.44
    for side, net in (("left", "Q_N"), ("right", "Q")):
        x0 = LOAD_X if side == "left" else frame.width - LOAD_X - LOAD["w"]
        load = rppd(canvas, rules, x0, resistor_top - LOAD["l"], LOAD["w"], LOAD["l"])
        head = load.low_head
        via(canvas, rules, "Via1", head.cx, head.cy)
        canvas.rect("Metal2.drawing", head.cx - HALF_PAD, TRACK_Y[net] - HALF_PAD, head.cx + HALF_PAD, head.cy)
        track_vias[net].append(head.cx)
        canvas.rect("Metal1.drawing", head.x0, load.high_head.y0, head.x1, frame.vdd.y0 + 0.1)

    # output pins and cross-coupling risers leave the top track
    output_pin_top = 2.95
    track_ends = {}
    for net, column in (("Q_N", pin_column["left"]), ("Q", pin_column["right"])):
        track_ends[net] = column
        canvas.pin("Metal2", net, Box(column - template.TRACK_WIDTH / 2, TRACK_Y[net] - HALF_PAD,
                                      column + template.TRACK_WIDTH / 2, output_pin_top))
    riser_top = max(CROSS_Y.values()) + HALF_PAD
    for net, column in riser_column.items():
        track_vias[net].append(column)
        canvas.rect("Metal2.drawing", column - template.TRACK_WIDTH / 2, TRACK_Y[net] - HALF_PAD,
                    column + template.TRACK_WIDTH / 2, riser_top)
        via(canvas, rules, "Via2", column, CROSS_Y[net])

    # channel tracks
    for net, xs in track_vias.items():
        if xs:
            y = TRACK_Y[net]
            x0, x1 = min(xs) - HALF_PAD, max(xs) + HALF_PAD
            if net in track_ends:
                x0 = min(x0, track_ends[net] - PIN_HALF)
                x1 = max(x1, track_ends[net] + PIN_HALF)
            canvas.rect("Metal2.drawing", x0, y - HALF_PAD, x1, y + HALF_PAD)

    # gates
    for (name, side), (strip, net) in gates.items():
        y = strip.cy
        if net == "VBN":
            template.vbn_drop(canvas, rules, strip.cx, y)
        elif net in ("D", "D_N"):
            column = pin_column[side]
            reach = column + HALF_PAD if side == "left" else column - HALF_PAD
            canvas.rect("Metal1.drawing", strip.x0 if side == "right" else strip.x1, strip.y0, reach, strip.y1)
            via(canvas, rules, "Via1", column, y,
                upper=Box(column - PIN_HALF, y - HALF_PAD, column + PIN_HALF, y + HALF_PAD))
            canvas.pin("Metal2", net, Box(column - template.TRACK_WIDTH / 2, y - HALF_PAD,
                                          column + template.TRACK_WIDTH / 2, 5.8))
        elif net in ("CK", "CK_N"):
            column = pin_column[side]
            via(canvas, rules, "Via1", strip.cx, y)
            canvas.rect("Metal2.drawing", strip.cx - HALF_PAD, CLOCK_LINE_Y - HALF_PAD, strip.cx + HALF_PAD, y)
            via(canvas, rules, "Via2", strip.cx, CLOCK_LINE_Y)
            inner = column + PIN_HALF if side == "left" else column - PIN_HALF
            canvas.rect("Metal3.drawing", strip.cx, CLOCK_LINE_Y - HALF_PAD, inner, CLOCK_LINE_Y + HALF_PAD)
            via(canvas, rules, "Via2", column, CLOCK_LINE_Y,
                lower=Box(column - PIN_HALF, CLOCK_LINE_Y - HALF_PAD, column + PIN_HALF, CLOCK_LINE_Y + HALF_PAD),
                upper=Box(column - PIN_HALF, CLOCK_LINE_Y - HALF_PAD, column + PIN_HALF, CLOCK_LINE_Y + HALF_PAD))
            canvas.pin("Metal2", net, Box(column - template.TRACK_WIDTH / 2, 3.2,
                                          column + template.TRACK_WIDTH / 2, CLOCK_LINE_Y + HALF_PAD))
        else:
            # each cross-coupling line runs part of its length at either height so that Q and Q_N
            # see the same rails although the lines must cross. The jog sits JOG_SHIFT nearer the
            # riser than the midpoint, where the extracted capacitance to VDD came out balanced.
            near_y = CROSS_Y[net]
            far_y = [height for other, height in CROSS_Y.items() if other != net][0]
            column = riser_column[net]
            jog = snap((strip.cx + column) / 2 + (JOG_SHIFT if column > strip.cx else -JOG_SHIFT))
            canvas.rect("Metal3.drawing", min(jog, column) - HALF_PAD, near_y - HALF_PAD,
                        max(jog, column) + HALF_PAD, near_y + HALF_PAD)
            via(canvas, rules, "Via2", jog, near_y)
            canvas.rect("Metal2.drawing", jog - HALF_PAD, min(near_y, far_y), jog + HALF_PAD, max(near_y, far_y))
            via(canvas, rules, "Via2", jog, far_y)
            canvas.rect("Metal3.drawing", min(strip.cx, jog) - HALF_PAD, far_y - HALF_PAD,
                        max(strip.cx, jog) + HALF_PAD, far_y + HALF_PAD)
            via(canvas, rules, "Via1", strip.cx, y)
            canvas.rect("Metal2.drawing", strip.cx - HALF_PAD, y - HALF_PAD, strip.cx + HALF_PAD,
                        max(CROSS_Y.values()) + HALF_PAD)
            via(canvas, rules, "Via2", strip.cx, far_y)
    return canvas
