import math

import gdstk

from knurl.devices import LAYERS

GRID_NM = 5


def nm(value):
    return round(value * 1000)


def um(rule):
    return round(rule * 1000)


def read_back(canvas, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    path = folder / f"{canvas.cell.name}.gds"
    library.write_gds(path)
    (cell,) = gdstk.read_gds(str(path)).top_level()
    return cell


def boxes(cell, layer):
    number, datatype = LAYERS[layer]
    found = []
    for polygon in cell.get_polygons(layer=number, datatype=datatype):
        (x0, y0), (x1, y1) = polygon.bounding_box()
        assert len(polygon.points) == 4, f"{layer} shape is not a rectangle: {polygon.points}"
        found.append((nm(x0), nm(y0), nm(x1), nm(y1)))
    return found


def labels(cell, layer):
    number, texttype = LAYERS[layer]
    return [(label.text, nm(label.origin[0]), nm(label.origin[1]))
            for label in cell.labels if label.layer == number and label.texttype == texttype]


def pin_boxes(cell, metal):
    shapes = boxes(cell, f"{metal}.pin")
    found = {}
    for net, x, y in labels(cell, f"{metal}.pin"):
        found.setdefault(net, []).extend(box for box in shapes if holds(box, x, y))
    return found


def holds(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def gap(a, b):
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def margin(inner, outer):
    return min(inner[0] - outer[0], inner[1] - outer[1], outer[2] - inner[2], outer[3] - inner[3])


def mirrored(box, width):
    return (width - box[2], box[1], width - box[0], box[3])


def off_grid(cell):
    points = [point for polygon in cell.polygons for point in polygon.points]
    points += [label.origin for label in cell.labels]
    return [(x, y) for x, y in points
            if any(abs(value * 1000 - nm(value)) > 1e-3 or nm(value) % GRID_NM for value in (x, y))]
