import pytest

from knurl import build, pairs, template
from knurl.devices import Canvas
from shapes import boxes, labels, mirrored, nm, off_grid, pin_boxes, um

DEVICE_LAYERS = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "SalBlock.drawing",
                 "PolyRes.drawing"]
PAIRS = [("D", "D_N"), ("CK", "CK_N"), ("Q_N", "Q")]


@pytest.fixture(scope="module")
def width(latch):
    (boundary,) = boxes(latch, "prBoundary.boundary")
    assert boundary[:2] == (0, 0)
    assert boundary[3] == nm(template.HEIGHT)
    return boundary[2]


def rail(cell, metal, net):
    (box,) = pin_boxes(cell, metal)[net]
    assert box in boxes(cell, f"{metal}.drawing")
    return box


@pytest.mark.parametrize("net, centre", [("VDD", 7.56), ("VSS", 0.0)])
def test_supply_rails(latch, width, net, centre):
    box = rail(latch, "Metal1", net)
    assert box[3] - box[1] == 600
    assert box[1] + box[3] == 2 * nm(centre)
    assert (box[0], box[2]) == (0, width)


def test_bias_rail(latch, width):
    box = rail(latch, "Metal3", "VBN")
    assert box[3] - box[1] == 800
    assert box[1] + box[3] == 2 * 3780
    assert (box[0], box[2]) == (0, width)


def test_whole_sites(width):
    assert width > 0
    assert width % 480 == 0


@pytest.mark.parametrize("layer, rule", [("Activ", "Act_b"), ("pSD", "pSD_b"), ("GatPoly", "Gat_b")])
def test_side_keepout(latch, width, rules, layer, rule):
    for box in boxes(latch, f"{layer}.drawing"):
        assert 2 * box[0] >= um(rules[rule]), f"{layer} {box} too close to the left side"
        assert 2 * (width - box[2]) >= um(rules[rule]), f"{layer} {box} too close to the right side"


def test_metal1_keepout(latch, width, rules):
    rails = {rail(latch, "Metal1", "VDD"), rail(latch, "Metal1", "VSS")}
    inner = [box for box in boxes(latch, "Metal1.drawing") if box not in rails]
    assert inner
    for box in inner:
        assert 2 * box[0] >= um(rules["M1_b"]), f"Metal1 {box} too close to the left side"
        assert 2 * (width - box[2]) >= um(rules["M1_b"]), f"Metal1 {box} too close to the right side"


def test_no_nwell(latch):
    assert boxes(latch, "NWell.drawing") == []


def test_tap_under_ground_rail(latch):
    ground = rail(latch, "Metal1", "VSS")
    activ = boxes(latch, "Activ.drawing")
    taps = [box for box in boxes(latch, "Substrate.drawing")
            if ground[0] <= box[0] and box[2] <= ground[2] and ground[1] <= box[1] and box[3] <= ground[3]]
    assert taps
    assert all(box in activ for box in taps)


def test_pins_on_tracks(latch):
    shapes = boxes(latch, "Metal2.pin")
    assert shapes
    for box in shapes:
        assert (box[0] + box[2]) % 2 == 0
        centre = (box[0] + box[2]) // 2
        assert (centre - 240) % 480 == 0, f"Metal2 pin {box} is off the tracks"


@pytest.mark.parametrize("left, right", PAIRS, ids=[f"{left}-{right}" for left, right in PAIRS])
def test_pin_pairs(latch, left, right):
    """Each shape of a pin has its partner's shape on the next track."""
    pins = pin_boxes(latch, "Metal2")
    firsts, seconds = sorted(pins[left]), sorted(pins[right])
    assert firsts and len(firsts) == len(seconds)
    for first, second in zip(firsts, seconds):
        assert abs((second[0] + second[2]) - (first[0] + first[2])) == 2 * 480


@pytest.mark.parametrize("net", [net for pair in PAIRS for net in pair])
def test_pins_reach_top_edge(latch, net):
    boxes_of_net = pin_boxes(latch, "Metal2")[net]
    assert boxes_of_net
    assert all(box[3] == nm(template.HEIGHT) for box in boxes_of_net)


def test_pin_labels_named(latch):
    names = {text for text, _, _ in labels(latch, "Metal2.pin")}
    assert names == {"D", "D_N", "CK", "CK_N", "Q", "Q_N"}


@pytest.mark.parametrize("layer", DEVICE_LAYERS)
def test_device_symmetry(latch, width, rules, layer):
    """Each stage is its own mirror image about its centre; the ptap strip under VSS and a shape
    over several stages are mirror images about the cell's centre."""
    shapes = {tuple(5 * round(value / 5) for value in box) for box in boxes(latch, layer)}
    assert shapes
    size = pairs.sizes(pairs.point(), rules)
    edges = [0]
    for entry in build.load_cell("cml_latch").STAGES:
        edges.append(edges[-1] + nm(pairs.stage_sites(entry, size, rules) * template.SITE))
    assert edges[-1] == width
    strip = {box for box in shapes if box[3] <= nm(template.RAIL_WIDTH / 2)}
    for low, high in zip(edges, edges[1:]):
        inside = {box for box in shapes - strip if low <= box[0] and box[2] <= high}
        assert {mirrored(box, low + high) for box in inside} == inside
    spanning = strip | {box for box in shapes if not any(low <= box[0] and box[2] <= high
                                                         for low, high in zip(edges, edges[1:]))}
    assert {mirrored(box, width) for box in spanning} == spanning


def test_latch_on_grid(latch):
    assert off_grid(latch) == []


@pytest.mark.parametrize("sites", [0, 0.5, 1.5, -2, 2.25])
def test_frame_refuses_sites(rules, sites):
    with pytest.raises(ValueError):
        template.frame(Canvas("frame"), rules, sites)


def test_frame_two_sites(rules):
    frame = template.frame(Canvas("frame"), rules, 2)
    assert frame.width == 0.96


@pytest.mark.xfail(strict=True, reason="listed miss library:template:one_site: the ptap1 strip of a one-site frame has no room for a contact")
def test_frame_one_site(rules):
    frame = template.frame(Canvas("frame"), rules, 1)
    assert frame.width == 0.48


@pytest.mark.parametrize("width, sites", [(0.48, 1), (0.49, 2), (22.56, 47)])
def test_sites_for(width, sites):
    assert template.sites_for(width) == sites


def test_track_centres():
    assert [template.track_x(index) for index in range(3)] == [0.24, 0.72, 1.2]
