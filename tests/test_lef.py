import random
from pathlib import Path

import gdstk
import pytest

from knurl import build, lef
from knurl.devices import LAYERS, METALS
from knurl.lef import LefError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def module():
    return build.load_cell("cml_latch")


@pytest.fixture(scope="module")
def written(latch_gds, module, tmp_path_factory):
    out = tmp_path_factory.mktemp("lef") / "cml_latch.lef"
    lef.write("cml_latch", latch_gds, module.PIN_USE, out)
    return out


@pytest.fixture(scope="module")
def abstract(written):
    return parse(written.read_text())


@pytest.fixture(scope="module")
def cell(latch_gds):
    return lef.read_cell(latch_gds, "cml_latch")


def parse(text):
    size = None
    pins = {}
    obstructions = {}
    target = None
    layer = None
    for line in text.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            target = pins.setdefault(words[1], {})
        elif words[0] == "OBS":
            target = obstructions
        elif words[0] == "LAYER":
            layer = target.setdefault(words[1], [])
        elif words[0] == "RECT":
            layer.append(tuple(float(word) for word in words[1:5]))
        elif words[0] == "END" and len(words) == 1 and target is obstructions:
            target = None
    return size, pins, obstructions


def polygons(rects):
    return [gdstk.rectangle(rect[:2], rect[2:]) for rect in rects]


def area(shapes):
    return sum(shape.area() for shape in shapes)


def drawn(cell, metal):
    number, datatype = LAYERS[f"{metal}.drawing"]
    return cell.get_polygons(layer=number, datatype=datatype)


def test_generator_line(written):
    first = written.read_text().splitlines()[0]
    assert first.startswith("#")
    assert "knurl/lef.py" in first


def test_size_is_boundary(abstract, cell):
    number, datatype = LAYERS["prBoundary.boundary"]
    (boundary,) = cell.get_polygons(layer=number, datatype=datatype)
    (x0, y0), (x1, y1) = boundary.bounding_box()
    assert abstract[0] == (pytest.approx(x1 - x0), pytest.approx(y1 - y0))


def test_every_pin_written(abstract, module):
    assert set(abstract[1]) == set(module.PIN_USE)


def test_pins_on_own_metal(abstract, cell):
    for net, layers in abstract[1].items():
        for metal, rects in layers.items():
            assert metal in METALS
            outside = gdstk.boolean(polygons(rects), drawn(cell, metal), "not")
            assert area(outside) < 1e-9, f"pin {net} on {metal} reaches off the drawn metal"


def test_labels_inside_pins(abstract, cell):
    for metal in METALS:
        number, texttype = LAYERS[f"{metal}.pin"]
        for label in cell.labels:
            if (label.layer, label.texttype) != (number, texttype):
                continue
            rects = abstract[1][label.text].get(metal, [])
            x, y = label.origin
            assert any(x0 - 1e-6 <= x <= x1 + 1e-6 and y0 - 1e-6 <= y <= y1 + 1e-6 for x0, y0, x1, y1 in rects), \
                f"label {label.text} on {metal} lies outside its pin"


@pytest.mark.parametrize("metal", METALS)
def test_drawn_metal_covered(abstract, cell, metal):
    _, pins, obstructions = abstract
    rects = obstructions.get(metal, []) + [rect for layers in pins.values() for rect in layers.get(metal, [])]
    uncovered = gdstk.boolean(drawn(cell, metal), polygons(rects), "not")
    assert area(uncovered) < 1e-9, f"{metal} drawn but missing from the LEF: {[p.bounding_box() for p in uncovered]}"


def test_committed_lef_is_current(written):
    assert (ROOT / "lef" / "cml_latch.lef").read_text() == written.read_text()


def test_random_bytes(tmp_path, module):
    gds = tmp_path / "junk.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    with pytest.raises(LefError, match="junk.gds"):
        lef.write("cml_latch", gds, module.PIN_USE, tmp_path / "out.lef")


def test_missing_gds(tmp_path, module):
    with pytest.raises(LefError, match="absent.gds"):
        lef.write("cml_latch", tmp_path / "absent.gds", module.PIN_USE, tmp_path / "out.lef")
    assert not (tmp_path / "out.lef").exists()


def test_gds_without_cell(tmp_path, module):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(gdstk.Cell("cml_buffer"))
    gds = tmp_path / "other.gds"
    library.write_gds(gds)
    with pytest.raises(LefError, match="cml_latch"):
        lef.write("cml_latch", gds, module.PIN_USE, tmp_path / "out.lef")


def edited(latch_gds, folder, change):
    library = gdstk.read_gds(str(latch_gds))
    (cell,) = [cell for cell in library.cells if cell.name == "cml_latch"]
    change(cell)
    path = folder / "edited.gds"
    library.write_gds(path)
    return path


def pin_labels(cell, net):
    number, texttype = LAYERS["Metal2.pin"]
    return [label for label in cell.labels if (label.layer, label.texttype, label.text) == (number, texttype, net)]


def test_pin_shape_without_label(latch_gds, tmp_path, module):
    gds = edited(latch_gds, tmp_path, lambda cell: cell.remove(*pin_labels(cell, "D")))
    with pytest.raises(LefError, match="none"):
        lef.write("cml_latch", gds, module.PIN_USE, tmp_path / "out.lef")


def test_label_off_pin_shape(latch_gds, tmp_path, module):
    number, texttype = LAYERS["Metal2.pin"]
    stray = gdstk.Label("D", (0.24, 6.5), layer=number, texttype=texttype)
    gds = edited(latch_gds, tmp_path, lambda cell: cell.add(stray))
    with pytest.raises(LefError, match="label D .* no pin shape"):
        lef.write("cml_latch", gds, module.PIN_USE, tmp_path / "out.lef")


@pytest.mark.parametrize("net", ["VBN", "Q_N"])
def test_undeclared_pin(latch_gds, tmp_path, module, net):
    uses = {name: use for name, use in module.PIN_USE.items() if name != net}
    with pytest.raises(LefError, match=net):
        lef.write("cml_latch", latch_gds, uses, tmp_path / "out.lef")


def test_declared_pin_not_drawn(latch_gds, tmp_path, module):
    uses = dict(module.PIN_USE, EN=("INPUT", "SIGNAL"))
    with pytest.raises(LefError, match="EN"):
        lef.write("cml_latch", latch_gds, uses, tmp_path / "out.lef")


def union_matches(polygon, rects):
    pieces = polygons(rects)
    assert abs(area(pieces) - polygon.area()) < 1e-9, "rectangles overlap or leave gaps"
    assert area(gdstk.boolean(pieces, [polygon], "xor")) < 1e-9


def test_rectangles_of_l_shape():
    shape = gdstk.Polygon([(0, 0), (2, 0), (2, 1), (1, 1), (1, 3), (0, 3)])
    rects = lef.rectangles([shape])
    assert len(rects) == 2
    union_matches(shape, rects)


def test_rectangles_of_ring():
    (ring,) = gdstk.boolean(gdstk.rectangle((0, 0), (3, 3)), gdstk.rectangle((1, 1), (2, 2)), "not")
    union_matches(ring, lef.rectangles([ring]))


def test_rectangles_refuse_slant():
    with pytest.raises(LefError, match="Manhattan"):
        lef.rectangles([gdstk.Polygon([(0, 0), (2, 0), (1, 1)])])
