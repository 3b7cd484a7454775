import itertools
import xml.etree.ElementTree as ElementTree

import pytest

from knurl.devices import GRID, LAYERS, Box, Canvas, nmos, ptap, rppd
from knurl.ngspice import pdk_root
from shapes import boxes, gap, margin, nm, off_grid, overlaps, read_back, um

LAYER_PROPERTIES = pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# finger width, length, fingers, requested total width
TRANSISTORS = [(1.78, 0.13, 6, 10.68), (2.0, 0.5, 8, 16.0)]


def kit_layers():
    found = {}
    for entry in ElementTree.parse(LAYER_PROPERTIES).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source and "/" in source:
            number, datatype = source.split("@")[0].split("/")
            found[name.strip()] = (int(number), int(datatype))
    return found


def test_layers_agree_with_kit():
    kit = kit_layers()
    assert "Activ.drawing" in kit
    for name, numbers in LAYERS.items():
        assert name in kit, f"{name} is not a layer of the kit"
        assert kit[name] == numbers, f"{name} is {numbers} here and {kit[name]} in the kit"


@pytest.fixture(params=TRANSISTORS, ids=["l0p13-ng6", "l0p5-ng8"])
def transistor(request, rules, tmp_path):
    finger, length, fingers, total = request.param
    canvas = Canvas("nmos")
    nmos(canvas, rules, 1.0, 2.0, finger, length, fingers)
    return read_back(canvas, tmp_path), request.param


def diffusion_contacts(cell):
    (activ,) = boxes(cell, "Activ.drawing")
    contacts = boxes(cell, "Cont.drawing")
    return activ, [contact for contact in contacts if overlaps(contact, activ)]


def test_nmos_contacts(transistor, rules):
    cell, _ = transistor
    contacts = boxes(cell, "Cont.drawing")
    assert contacts
    for contact in contacts:
        assert contact[2] - contact[0] == um(rules["Cnt_a"])
        assert contact[3] - contact[1] == um(rules["Cnt_a"])
    for first, second in itertools.combinations(contacts, 2):
        assert gap(first, second) >= um(rules["Cnt_b"]), f"contacts {first} and {second}"


def test_nmos_activ_encloses_contacts(transistor, rules):
    cell, (_, _, fingers, _) = transistor
    activ, contacts = diffusion_contacts(cell)
    assert len({contact[0] for contact in contacts}) == fingers + 1
    for contact in contacts:
        assert margin(contact, activ) >= um(rules["Cnt_c"])


def test_nmos_gate_contacts_on_poly(transistor, rules):
    cell, (_, _, fingers, _) = transistor
    activ = boxes(cell, "Activ.drawing")[0]
    poly = boxes(cell, "GatPoly.drawing")
    outside = [contact for contact in boxes(cell, "Cont.drawing") if not overlaps(contact, activ)]
    assert len(outside) == fingers
    for contact in outside:
        assert any(margin(contact, shape) >= um(rules["Cnt_d"]) for shape in poly)


def test_nmos_contacts_clear_gates(transistor, rules):
    cell, _ = transistor
    _, contacts = diffusion_contacts(cell)
    for contact, shape in itertools.product(contacts, boxes(cell, "GatPoly.drawing")):
        assert gap(contact, shape) >= um(rules["Cnt_f"]), f"contact {contact} and gate {shape}"


def test_nmos_gates(transistor, rules):
    cell, (finger, length, fingers, total) = transistor
    (activ,) = boxes(cell, "Activ.drawing")
    gates = [shape for shape in boxes(cell, "GatPoly.drawing") if overlaps(shape, activ)]
    assert len(gates) == fingers
    width = 0
    for gate in gates:
        assert gate[2] - gate[0] == um(length)
        assert activ[1] - gate[1] >= um(rules["Gat_c"])
        assert gate[3] - activ[3] >= um(rules["Gat_c"])
        width += min(gate[3], activ[3]) - max(gate[1], activ[1])
    assert width == fingers * um(finger)
    assert abs(width - um(total)) <= 5


def test_nmos_on_grid(transistor):
    cell, _ = transistor
    assert off_grid(cell) == []


def least_finger(rules):
    return max(rules["Act_a"], rules["Cnt_a"] + 2 * rules["Cnt_c"])


@pytest.mark.parametrize("finger_step, length_step, fingers", [(0, -1, 2), (-1, 0, 2), (0, 0, 0)],
                         ids=["short", "narrow", "no-fingers"])
def test_nmos_out_of_rules(rules, finger_step, length_step, fingers):
    finger = round(least_finger(rules) + finger_step * GRID, 4)
    length = round(rules["Gat_a"] + length_step * GRID, 4)
    with pytest.raises(ValueError, match="out of rules"):
        nmos(Canvas("nmos"), rules, 0, 0, finger, length, fingers)


def test_nmos_at_limits(rules, tmp_path):
    finger = round(least_finger(rules), 4)
    canvas = Canvas("nmos")
    nmos(canvas, rules, 0, 0, finger, rules["Gat_a"], 1)
    cell = read_back(canvas, tmp_path)
    activ, contacts = diffusion_contacts(cell)
    assert activ[3] - activ[1] == um(finger)
    assert len(contacts) == 2
    for contact in contacts:
        assert margin(contact, activ) >= um(rules["Cnt_c"])


def test_nmos_stripes(rules, tmp_path):
    canvas = Canvas("nmos")
    device = nmos(canvas, rules, 1.0, 2.0, 1.78, 0.13, 6)
    contacts = boxes(read_back(canvas, tmp_path), "Cont.drawing")
    assert [stripe["terminal"] for stripe in device.stripes] == ["S", "D"] * 3 + ["S"]
    for stripe in device.stripes:
        column = [contact for contact in contacts if contact[0] + contact[2] == 2 * nm(stripe["x"])]
        assert column, f"no contacts under the stripe at {stripe['x']}"
        assert min(contact[1] for contact in column) - nm(stripe["bottom"]) == um(rules["M1_c1"])
        assert nm(stripe["top"]) - max(contact[3] for contact in column) == um(rules["M1_c1"])


@pytest.mark.parametrize("fingers", [3, 4])
def test_mirrored_nmos_terminals_run_from_the_right(rules, fingers):
    plain = nmos(Canvas("plain"), rules, 0.0, 0.0, 1.5, 0.13, fingers)
    mirrored = nmos(Canvas("mirrored"), rules, 0.0, 0.0, 1.5, 0.13, fingers, mirrored=True)
    terminals = [stripe["terminal"] for stripe in plain.stripes]
    assert [stripe["terminal"] for stripe in mirrored.stripes] == terminals[::-1]
    assert mirrored.stripes[-1]["terminal"] == "S"
    assert (terminals[-1] == "S") == (fingers % 2 == 0)


def test_nmos_island_ends(transistor, rules):
    cell, _ = transistor
    activ, contacts = diffusion_contacts(cell)
    gates = [shape for shape in boxes(cell, "GatPoly.drawing") if overlaps(shape, activ)]
    assert min(contact[0] for contact in contacts) - activ[0] == um(rules["Cnt_c"])
    assert activ[2] - max(contact[2] for contact in contacts) == um(rules["Cnt_c"])
    for contact in contacts:
        assert min(gap(contact, gate) for gate in gates) == um(rules["Cnt_f"])


def test_nmos_has_no_contact_switch(rules):
    with pytest.raises(TypeError):
        nmos(Canvas("nmos"), rules, 0, 0, 1.78, 0.13, 2, contacts=False)


@pytest.fixture
def resistor(rules, tmp_path):
    canvas = Canvas("rppd")
    rppd(canvas, rules, 1.0, 2.0, 0.5, 5.63)
    return read_back(canvas, tmp_path)


def test_rppd_body(resistor):
    assert boxes(resistor, "PolyRes.drawing") == [(1000, 2000, 1500, 7630)]


def grown(box, dx, dy=None):
    dy = dx if dy is None else dy
    return (box[0] - dx, box[1] - dy, box[2] + dx, box[3] + dy)


def test_rppd_implant(resistor, rules):
    (poly,) = boxes(resistor, "GatPoly.drawing")
    (implant,) = boxes(resistor, "pSD.drawing")
    assert implant == grown(poly, um(rules["Rppd_b"]))


def test_rppd_heads(resistor, rules):
    (poly,) = boxes(resistor, "GatPoly.drawing")
    (body,) = boxes(resistor, "PolyRes.drawing")
    (block,) = boxes(resistor, "SalBlock.drawing")
    low, high = sorted(boxes(resistor, "Cont.drawing"), key=lambda box: box[1])
    for contact in (low, high):
        assert contact[2] - contact[0] == contact[3] - contact[1] == um(rules["Cnt_a"])
        assert contact[0] - poly[0] == poly[2] - contact[2]
        assert gap(contact, block) == um(rules["Rppd_c"])
    assert low[1] - poly[1] == poly[3] - high[3] == um(rules["Cnt_d"])
    assert body[1] - low[3] == high[1] - body[3] == um(rules["Rppd_c"])


def test_rppd_salicide_block(resistor, rules):
    (body,) = boxes(resistor, "PolyRes.drawing")
    (block,) = boxes(resistor, "SalBlock.drawing")
    assert block == grown(body, um(rules["Sal_c"]), 0)


def test_rppd_extension_block(resistor, rules):
    (poly,) = boxes(resistor, "GatPoly.drawing")
    (body,) = boxes(resistor, "PolyRes.drawing")
    (block,) = boxes(resistor, "SalBlock.drawing")
    low, middle, high = sorted(boxes(resistor, "EXTBlock.drawing"), key=lambda box: box[1])
    outer = grown(poly, um(rules["Rppd_d"]))
    assert low == (outer[0], outer[1], outer[2], body[1])
    assert middle == block
    assert high == (outer[0], body[3], outer[2], outer[3])


def test_rppd_metal_heads(resistor, rules):
    heads = sorted(boxes(resistor, "Metal1.drawing"), key=lambda box: box[1])
    contacts = sorted(boxes(resistor, "Cont.drawing"), key=lambda box: box[1])
    assert len(heads) == 2
    for head, contact in zip(heads, contacts):
        assert margin(contact, head) >= um(rules["M1_c1"])


def test_rppd_on_grid(resistor):
    assert off_grid(resistor) == []


@pytest.mark.parametrize("width_step, length_step", [(-1, 0), (0, -1)], ids=["narrow", "short"])
def test_rppd_out_of_rules(rules, width_step, length_step):
    width = round(rules["Rppd_a"] + width_step * GRID, 4)
    length = round(rules["Rppd_e"] + length_step * GRID, 4)
    with pytest.raises(ValueError, match="out of rules"):
        rppd(Canvas("rppd"), rules, 0, 0, width, length)


def test_rppd_at_limits(rules, tmp_path):
    canvas = Canvas("rppd")
    rppd(canvas, rules, 0, 0, rules["Rppd_a"], rules["Rppd_e"])
    cell = read_back(canvas, tmp_path)
    assert boxes(cell, "PolyRes.drawing") == [(0, 0, um(rules["Rppd_a"]), um(rules["Rppd_e"]))]


@pytest.mark.parametrize("width, length", [(0.5025, 5.63), (0.5, 5.6325)])
def test_rppd_off_grid_size_fails(rules, width, length):
    with pytest.raises(ValueError, match="grid"):
        rppd(Canvas("offgrid"), rules, 0, 0, width, length)


@pytest.fixture
def tap(rules, tmp_path):
    canvas = Canvas("ptap")
    ptap(canvas, rules, 1.0, 2.0, 3.0, 2.34)
    return read_back(canvas, tmp_path)


def test_ptap_substrate(tap):
    (activ,) = boxes(tap, "Activ.drawing")
    assert boxes(tap, "Substrate.drawing") == [activ]


def test_ptap_implant(tap, rules):
    (activ,) = boxes(tap, "Activ.drawing")
    (implant,) = boxes(tap, "pSD.drawing")
    assert margin(activ, implant) >= um(rules["pSD_c1"])


def test_ptap_contacts(tap, rules):
    (activ,) = boxes(tap, "Activ.drawing")
    contacts = boxes(tap, "Cont.drawing")
    assert contacts
    for contact in contacts:
        assert margin(contact, activ) >= um(rules["Cnt_c"])
    for first, second in itertools.combinations(contacts, 2):
        assert gap(first, second) >= um(rules["Cnt_b"])


def test_ptap_on_grid(tap):
    assert off_grid(tap) == []


def least_tap(rules):
    return round(rules["Cnt_a"] + 2 * rules["Cnt_c"], 4)


def test_ptap_at_limit(rules, tmp_path):
    side = least_tap(rules)
    canvas = Canvas("ptap")
    ptap(canvas, rules, 0, 0, side, side)
    assert len(boxes(read_back(canvas, tmp_path), "Cont.drawing")) == 1


@pytest.mark.parametrize("width_step, height_step", [(-1, 0), (0, -1)], ids=["narrow", "short"])
def test_ptap_too_small(rules, width_step, height_step):
    side = least_tap(rules)
    with pytest.raises(ValueError, match="no contact fits"):
        ptap(Canvas("ptap"), rules, 0, 0, round(side + width_step * GRID, 4), round(side + height_step * GRID, 4))


@pytest.mark.parametrize("x1, y1", [(1.0, 3.0), (2.0, 2.0), (1.002, 3.0), (2.0, 2.002)],
                         ids=["no-width", "no-height", "width-below-grid", "height-below-grid"])
def test_rect_empty_refused(x1, y1):
    with pytest.raises(ValueError, match="empty"):
        Canvas("empty").rect("Metal1.drawing", 1.0, 2.0, x1, y1)


def test_rect_one_grid_step():
    assert Canvas("step").rect("Metal1.drawing", 1.0, 2.0, 1.005, 2.005) == Box(1.0, 2.0, 1.005, 2.005)


def test_box():
    box = Box(1.0, 2.0, 3.0, 5.0)
    assert (box.width, box.height, box.cx, box.cy) == (2.0, 3.0, 2.0, 3.5)
    assert box.grown(0.5) == Box(0.5, 1.5, 3.5, 5.5)
    assert box.grown(0.5, 0.25) == Box(0.5, 1.75, 3.5, 5.25)


@pytest.mark.parametrize("width, length", [(1.78, 0.1325), (1.7825, 0.13)])
def test_nmos_off_grid_size_fails(rules, width, length):
    with pytest.raises(ValueError, match="grid"):
        nmos(Canvas("offgrid"), rules, 0, 0, width, length, 2)
