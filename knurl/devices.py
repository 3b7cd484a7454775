import math
from dataclasses import dataclass, field

import gdstk

GRID = 0.005

LAYERS = {
    "Activ.drawing": (1, 0),
    "GatPoly.drawing": (5, 0),
    "Cont.drawing": (6, 0),
    "Metal1.drawing": (8, 0),
    "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25),
    "pSD.drawing": (14, 0),
    "Via1.drawing": (19, 0),
    "Metal2.drawing": (10, 0),
    "Metal2.pin": (10, 2),
    "Metal2.text": (10, 25),
    "SalBlock.drawing": (28, 0),
    "Via2.drawing": (29, 0),
    "Metal3.drawing": (30, 0),
    "Metal3.pin": (30, 2),
    "Metal3.text": (30, 25),
    "NWell.drawing": (31, 0),
    "Substrate.drawing": (40, 0),
    "Via3.drawing": (49, 0),
    "Metal4.drawing": (50, 0),
    "Metal4.pin": (50, 2),
    "Metal4.text": (50, 25),
    "Via4.drawing": (66, 0),
    "Metal5.drawing": (67, 0),
    "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25),
    "EXTBlock.drawing": (111, 0),
    "PolyRes.drawing": (128, 0),
    "prBoundary.boundary": (189, 4),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"),
        "Via4": ("Metal4", "Metal5")}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def snap_up(value):
    return round(math.ceil(value / GRID - 1e-6) * GRID, 4)


@dataclass
class Box:
    x0: float
    y0: float
    x1: float
    y1: float

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer}")
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty rectangle on {layer}: {x0} {y0} {x1} {y1}")
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))
        return Box(x0, y0, x1, y1)

    def box(self, layer, box):
        return self.rect(layer, box.x0, box.y0, box.x1, box.y1)

    def label(self, layer, text, x, y):
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))

    def pin(self, metal, net, box):
        self.box(f"{metal}.drawing", box)
        self.box(f"{metal}.pin", box)
        self.label(f"{metal}.text", net, box.cx, box.cy)
        self.label(f"{metal}.pin", net, box.cx, box.cy)


def square(cx, cy, size):
    half = size / 2
    return Box(snap(cx - half), snap(cy - half), snap(cx + half), snap(cy + half))


def via(canvas, rules, name, cx, cy, lower=None, upper=None):
    """Draw one via with landing pads; lower and upper are pad boxes or None for the default."""
    size = rules["V1_a"] if name == "Via1" else rules["Vn_a"]
    cut = square(cx, cy, size)
    canvas.box(f"{name}.drawing", cut)
    pad = square(cx, cy, size + 2 * 0.05)
    low_metal, high_metal = VIAS[name]
    canvas.box(f"{low_metal}.drawing", lower or pad)
    canvas.box(f"{high_metal}.drawing", upper or pad)
    return cut


def min_area_pad(cx, cy, area, least):
    side = max(least, snap_up(math.sqrt(area)))
    return square(cx, cy, side)


def contact_column(y0, y1, rules):
    """Centres of the contacts that fit between y0 and y1 (the enclosing layer's edges)."""
    size = rules["Cnt_a"]
    space = rules["Cnt_b"]
    usable = y1 - y0
    count = int((usable + space + 1e-9) // (size + space))
    if count < 1:
        raise ValueError(f"no contact fits in {usable:.3f} um")
    span = count * size + (count - 1) * space
    start = y0 + (usable - span) / 2 + size / 2
    return [snap(start + index * (size + space)) for index in range(count)]


@dataclass
class Nmos:
    activ: Box
    gate_strip: Box
    stripes: list = field(default_factory=list)
    length: float = 0.0
    finger_width: float = 0.0
    fingers: int = 0


def nmos_length(length, fingers, rules):
    end = rules["Cnt_c"] + rules["Cnt_a"] + rules["Cnt_f"]
    inner = rules["Cnt_a"] + 2 * rules["Cnt_f"]
    return snap(2 * end + fingers * length + (fingers - 1) * inner)


def nmos(canvas, rules, x0, y0, finger_width, length, fingers, stripe_width=0.21, mirrored=False):
    """sg13_lv_nmos with vertical fingers; the gate bar and its Metal1 strip lie above the Activ.

    Terminal stripes alternate source, drain, source from the left, or from the right where
    mirrored, so an even finger count puts sources on both ends. Stripes of Metal1 cover the
    contacts only; the caller extends them.
    """
    # every finger is contacted, so the contact and its enclosure set the least width
    least_width = snap(max(rules["Act_a"], rules["Cnt_a"] + 2 * rules["Cnt_c"]))
    if fingers < 1 or finger_width < least_width or length < rules["Gat_a"]:
        raise ValueError(f"nmos size out of rules: w={finger_width} l={length} ng={fingers}")
    if snap(finger_width) != round(finger_width, 6) or snap(length) != round(length, 6):
        raise ValueError(f"nmos size off the {GRID} um grid: w={finger_width} l={length}")
    enclosure = rules["Cnt_c"]
    contact = rules["Cnt_a"]
    to_gate = rules["Cnt_f"]
    end = enclosure + contact + to_gate
    inner = contact + 2 * to_gate
    x1 = x0 + nmos_length(length, fingers, rules)
    y1 = snap(y0 + finger_width)
    activ = canvas.rect("Activ.drawing", x0, y0, x1, y1)

    gate_x = [snap(x0 + end + index * (length + inner)) for index in range(fingers)]
    stripe_x = [snap(x0 + enclosure + contact / 2)]
    stripe_x += [snap(gx + length + to_gate + contact / 2) for gx in gate_x[:-1]]
    stripe_x += [snap(x1 - enclosure - contact / 2)]

    # gate fingers and bar
    endcap = rules["Gat_c"]
    bar_height = contact + 2 * rules["Cnt_d"]
    bar_y0 = snap(y1 + endcap)
    bar_y1 = snap(bar_y0 + bar_height)
    pad_half = contact / 2 + rules["Cnt_d"]
    for gx in gate_x:
        canvas.rect("GatPoly.drawing", gx, y0 - endcap, gx + length, bar_y0)
    bar_x0 = min(gate_x[0], gate_x[0] + length / 2 - pad_half)
    bar_x1 = max(gate_x[-1] + length, gate_x[-1] + length / 2 + pad_half)
    canvas.rect("GatPoly.drawing", bar_x0, bar_y0, bar_x1, bar_y1)
    gate_contact_y = (bar_y0 + bar_y1) / 2
    for gx in gate_x:
        canvas.box("Cont.drawing", square(gx + length / 2, gate_contact_y, contact))
    strip = canvas.rect("Metal1.drawing", bar_x0, bar_y0, bar_x1, bar_y1)

    # source and drain contacts
    centres = contact_column(y0 + enclosure, y1 - enclosure, rules)
    stripes = []
    for index, sx in enumerate(stripe_x):
        for cy in centres:
            canvas.box("Cont.drawing", square(sx, cy, contact))
        top = centres[-1] + contact / 2 + rules["M1_c1"]
        bottom = centres[0] - contact / 2 - rules["M1_c1"]
        from_start = fingers - index if mirrored else index
        stripes.append({"x": sx, "terminal": "S" if from_start % 2 == 0 else "D", "top": snap(top), "bottom": snap(bottom),
                        "width": stripe_width})
    return Nmos(activ=activ, gate_strip=strip, stripes=stripes, length=length, finger_width=finger_width,
                fingers=fingers)


@dataclass
class Resistor:
    body: Box
    low_head: Box
    high_head: Box


def rppd_head(rules):
    return snap(rules["Rppd_c"] + rules["Cnt_a"] + rules["Cnt_d"])


def rppd(canvas, rules, x0, y0, width, length):
    """Vertical rppd; the body runs from y0 to y0 + length, heads below and above it."""
    if width < rules["Rppd_a"] or length < rules["Rppd_e"]:
        raise ValueError(f"rppd size out of rules: w={width} l={length}")
    if snap(width) != round(width, 6) or snap(length) != round(length, 6):
        raise ValueError(f"rppd size off the {GRID} um grid: w={width} l={length}")
    x1 = snap(x0 + width)
    y1 = snap(y0 + length)
    head = rppd_head(rules)
    contact = rules["Cnt_a"]
    canvas.rect("GatPoly.drawing", x0, y0 - head, x1, y1 + head)
    body = canvas.rect("PolyRes.drawing", x0, y0, x1, y1)
    salicide_overhang = rules["Sal_c"]
    canvas.rect("SalBlock.drawing", x0 - salicide_overhang, y0, x1 + salicide_overhang, y1)
    implant = rules["Rppd_b"]
    canvas.rect("pSD.drawing", x0 - implant, y0 - head - implant, x1 + implant, y1 + head + implant)
    block = rules["Rppd_d"]
    canvas.rect("EXTBlock.drawing", x0 - block, y0 - head - block, x1 + block, y0)
    canvas.rect("EXTBlock.drawing", x0 - salicide_overhang, y0, x1 + salicide_overhang, y1)
    canvas.rect("EXTBlock.drawing", x0 - block, y1, x1 + block, y1 + head + block)
    heads = []
    for cy in (y0 - rules["Rppd_c"] - contact / 2, y1 + rules["Rppd_c"] + contact / 2):
        canvas.box("Cont.drawing", square((x0 + x1) / 2, cy, contact))
        metal = Box(snap(x0 + 0.02), snap(cy - contact / 2 - rules["M1_c1"] - 0.02),
                    snap(x1 - 0.02), snap(cy + contact / 2 + rules["M1_c1"] + 0.02))
        heads.append(canvas.box("Metal1.drawing", metal))
    return Resistor(body=body, low_head=heads[0], high_head=heads[1])


def ptap(canvas, rules, x0, y0, x1, y1):
    """ptap1 strip tied to the Metal1 above it; returns its Activ box."""
    activ = canvas.rect("Activ.drawing", x0, y0, x1, y1)
    canvas.box("Substrate.drawing", activ)
    overlap = rules["pSD_c1"]
    canvas.rect("pSD.drawing", x0 - overlap, y0 - overlap, x1 + overlap, y1 + overlap)
    contact = rules["Cnt_a"]
    enclosure = rules["Cnt_c"]
    ys = contact_column(y0 + enclosure, y1 - enclosure, rules)
    xs = contact_column(x0 + enclosure, x1 - enclosure, rules)
    for cy in ys:
        for cx in xs:
            canvas.box("Cont.drawing", square(cx, cy, contact))
    return activ
