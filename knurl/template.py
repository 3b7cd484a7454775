import math
from dataclasses import dataclass

from knurl.devices import Box, Canvas, ptap, snap, snap_up, via

HEIGHT = 7.56
SITE = 0.48
RAIL_WIDTH = 0.6
VBN_WIDTH = 0.8
VBN_CENTRE = 3.78
TRACK_PITCH = 0.48
TRACK_WIDTH = 0.2

# half the kit's spacing rule, so a cell is clean against its own mirror
KEEPOUT_RULES = {"Activ": "Act_b", "pSD": "pSD_b", "GatPoly": "Gat_b", "Metal1": "M1_b"}


def keepout(rules):
    return {layer: snap_up(rules[rule] / 2) for layer, rule in KEEPOUT_RULES.items()}


def sites_for(width):
    return int(math.ceil(width / SITE - 1e-9))


def tap_half(rules):
    """Half the height of the ptap1 strip's Activ, centred on VSS."""
    return snap(rules["Cnt_a"] / 2 + rules["Cnt_c"] + 0.02)


def track_x(index):
    """Centre of Metal2 track index; tracks sit half a site in from the site edges."""
    return snap(SITE / 2 + index * TRACK_PITCH)


@dataclass
class Frame:
    width: float
    vss: Box
    vdd: Box
    vbn: Box
    tap: Box


def frame(canvas, rules, sites):
    """Rails, VBN rail, ptap1 strip under VSS and the cell boundary for a cell of `sites` sites."""
    if sites < 1 or int(sites) != sites:
        raise ValueError(f"cell width must be a whole number of sites, got {sites}")
    width = snap(sites * SITE)
    canvas.rect("prBoundary.boundary", 0, 0, width, HEIGHT)
    half = RAIL_WIDTH / 2
    vss = Box(0, -half, width, half)
    vdd = Box(0, HEIGHT - half, width, HEIGHT + half)
    canvas.pin("Metal1", "VSS", vss)
    canvas.pin("Metal1", "VDD", vdd)
    vbn = Box(0, snap(VBN_CENTRE - VBN_WIDTH / 2), width, snap(VBN_CENTRE + VBN_WIDTH / 2))
    canvas.pin("Metal3", "VBN", vbn)

    # substrate tie under VSS, inside the side keep-out
    margin = keepout(rules)
    inset = max(margin["Activ"], margin["pSD"] + rules["pSD_c1"])
    half_tap = tap_half(rules)
    tap = ptap(canvas, rules, inset, -half_tap, width - inset, half_tap)
    return Frame(width=width, vss=vss, vdd=vdd, vbn=vbn, tap=tap)


def vbn_drop(canvas, rules, x, from_y):
    """Via stack from a Metal1 gate strip at from_y down to the Metal3 VBN rail."""
    via(canvas, rules, "Via1", x, from_y)
    low = min(from_y, VBN_CENTRE) - 0.145
    high = max(from_y, VBN_CENTRE) + 0.145
    canvas.rect("Metal2.drawing", x - 0.145, low, x + 0.145, high)
    via(canvas, rules, "Via2", x, VBN_CENTRE)
