import itertools
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from knurl.devices import LAYERS, Canvas, nmos, ptap, rppd
from shapes import boxes, gap, margin, off_grid, overlaps, read_back, um

LAYER_PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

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


@pytest.mark.parametrize("finger, length", [(1.78, 0.125), (0.1, 0.13)], ids=["short", "narrow"])
def test_nmos_out_of_rules(rules, finger, length):
    with pytest.raises(ValueError):
        nmos(Canvas("nmos"), rules, 0, 0, finger, length, 2)


def test_nmos_without_fingers(rules):
    with pytest.raises(ValueError):
        nmos(Canvas("nmos"), rules, 0, 0, 1.78, 0.13, 0)


@pytest.fixture
def resistor(rules, tmp_path):
    canvas = Canvas("rppd")
    rppd(canvas, rules, 1.0, 2.0, 0.5, 5.63)
    return read_back(canvas, tmp_path)


def test_rppd_body(resistor):
    assert boxes(resistor, "PolyRes.drawing") == [(1000, 2000, 1500, 7630)]


def test_rppd_implant(resistor, rules):
    (poly,) = boxes(resistor, "GatPoly.drawing")
    (implant,) = boxes(resistor, "pSD.drawing")
    assert margin(poly, implant) >= um(rules["Rppd_b"])


def test_rppd_heads(resistor, rules):
    (body,) = boxes(resistor, "PolyRes.drawing")
    (block,) = boxes(resistor, "SalBlock.drawing")
    contacts = boxes(resistor, "Cont.drawing")
    assert len([contact for contact in contacts if contact[3] <= body[1]]) == 1
    assert len([contact for contact in contacts if contact[1] >= body[3]]) == 1
    assert len(contacts) == 2
    for contact in contacts:
        assert gap(contact, block) == um(rules["Rppd_c"])


def test_rppd_on_grid(resistor):
    assert off_grid(resistor) == []


@pytest.mark.parametrize("width, length", [(0.45, 5.63), (0.5, 0.45)], ids=["narrow", "short"])
def test_rppd_out_of_rules(rules, width, length):
    with pytest.raises(ValueError):
        rppd(Canvas("rppd"), rules, 0, 0, width, length)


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


@pytest.mark.parametrize("width, length", [(1.78, 0.1325), (1.7825, 0.13)])
def test_nmos_off_grid_size_fails(rules, width, length):
    with pytest.raises(ValueError, match="grid"):
        nmos(Canvas("offgrid"), rules, 0, 0, width, length, 2)
