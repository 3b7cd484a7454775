import random

import gdstk
import pytest

from knurl import build, lef
from knurl.devices import LAYERS, METALS
from knurl.lef import LefError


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


def test_pin_shape_with_two_labels(latch_gds, tmp_path, module):
    number, texttype = LAYERS["Metal2.pin"]

    def change(cell):
        label = pin_labels(cell, "D")[0]
        cell.add(gdstk.Label("CK", label.origin, layer=number, texttype=texttype))

    gds = edited(latch_gds, tmp_path, change)
    with pytest.raises(LefError, match=r"labels \['CK', 'D'\]"):
        lef.write("cml_latch", gds, module.PIN_USE, tmp_path / "out.lef")


def test_pin_shape_with_repeated_label(latch_gds, tmp_path, module):
    def change(cell):
        label = pin_labels(cell, "D")[0]
        cell.add(label.copy())

    gds = edited(latch_gds, tmp_path, change)
    lef.write("cml_latch", gds, module.PIN_USE, tmp_path / "out.lef")
    assert "D" in parse((tmp_path / "out.lef").read_text())[1]


def test_label_off_pin_shape(latch_gds, tmp_path, module):
    number, texttype = LAYERS["Metal2.pin"]
    stray = gdstk.Label("D", (0.24, 6.5), layer=number, texttype=texttype)
    gds = edited(latch_gds, tmp_path, lambda cell: cell.add(stray))
    with pytest.raises(LefError, match="label D .* no pin shape"):
        lef.write("cml_latch", gds, module.PIN_USE, tmp_path / "out.lef")


def redraw_boundary(latch_gds, folder, reshape):
    number, datatype = LAYERS["prBoundary.boundary"]

    def change(cell):
        (boundary,) = [shape for shape in cell.polygons if (shape.layer, shape.datatype) == (number, datatype)]
        cell.remove(boundary)
        (x0, y0), (x1, y1) = boundary.bounding_box()
        for a, b, c, d in reshape(x0, y0, x1, y1):
            cell.add(gdstk.rectangle((a, b), (c, d), layer=number, datatype=datatype))

    return edited(latch_gds, folder, change)


OFF_TEMPLATE = {
    "tall": lambda x0, y0, x1, y1: [(x0, y0, x1, y1 + 0.005)],
    "short": lambda x0, y0, x1, y1: [(x0, y0, x1, y1 - 0.005)],
    "right": lambda x0, y0, x1, y1: [(x0 + 0.005, y0, x1 + 0.005, y1)],
    "left": lambda x0, y0, x1, y1: [(x0 - 0.005, y0, x1 - 0.005, y1)],
    "up": lambda x0, y0, x1, y1: [(x0, y0 + 0.005, x1, y1 + 0.005)],
    "down": lambda x0, y0, x1, y1: [(x0, y0 - 0.005, x1, y1 - 0.005)],
}


@pytest.mark.parametrize("shift", OFF_TEMPLATE)
def test_boundary_off_template(latch_gds, tmp_path, module, shift):
    gds = redraw_boundary(latch_gds, tmp_path, OFF_TEMPLATE[shift])
    with pytest.raises(LefError, match="boundary .* off the template"):
        lef.write("cml_latch", gds, module.PIN_USE, tmp_path / "out.lef")


def test_boundary_redrawn(latch_gds, tmp_path, module, abstract):
    gds = redraw_boundary(latch_gds, tmp_path, lambda x0, y0, x1, y1: [(x0, y0, x1, y1)])
    lef.write("cml_latch", gds, module.PIN_USE, tmp_path / "out.lef")
    assert parse((tmp_path / "out.lef").read_text())[0] == abstract[0]


@pytest.mark.parametrize("count", [0, 2])
def test_boundary_count(latch_gds, tmp_path, module, count):
    gds = redraw_boundary(latch_gds, tmp_path, lambda x0, y0, x1, y1: [(x0, y0, x1, y1)] * count)
    with pytest.raises(LefError, match=f"exactly one prBoundary shape, found {count}"):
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


def test_rectangles_of_uneven_u():
    shape = gdstk.Polygon([(0, 0), (3, 0), (3, 2), (2, 2), (2, 1), (1, 1), (1, 3), (0, 3)])
    rects = lef.rectangles([shape])
    assert sorted(rects) == [(0, 0, 3, 1), (0, 1, 1, 3), (2, 1, 3, 2)]
    union_matches(shape, rects)


def test_rectangles_of_ring():
    (ring,) = gdstk.boolean(gdstk.rectangle((0, 0), (3, 3)), gdstk.rectangle((1, 1), (2, 2)), "not")
    union_matches(ring, lef.rectangles([ring]))


def test_rectangles_refuse_slant():
    with pytest.raises(LefError, match="Manhattan"):
        lef.rectangles([gdstk.Polygon([(0, 0), (2, 0), (1, 1)])])
