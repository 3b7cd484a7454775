import re
from dataclasses import replace
from pathlib import Path

import gdstk
import pytest

from knurl import build, pairs, template
from knurl.devices import nmos_length
from shapes import boxes, nm, off_grid, pin_boxes

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"
DEVICE_LAYERS = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "SalBlock.drawing",
                 "PolyRes.drawing"]
CELLS = ["cml_latch", "cml_dff", "cml_dffand"]


@pytest.fixture(scope="module")
def drawn():
    return pairs.point()


def stage_centres(module, at, rules):
    size = pairs.sizes(at, rules)
    sites = [pairs.stage_sites(entry, size, rules) for entry in module.STAGES]
    return [nm((sum(sites[:index]) + sites[index] / 2) * template.SITE) for index in range(len(sites))], sites


def resistance(width, length):
    offset, slope = pairs.rppd_fit(width)
    return offset + slope * length


def test_twice_the_current_doubles_every_width_and_halves_the_load(drawn, rules):
    one = pairs.sizes(drawn, rules)
    two = pairs.sizes(drawn.scaled(2), rules)
    for role in pairs.ROLES:
        count, finger, length = one[role]
        count2, finger2, length2 = two[role]
        assert count2 * finger2 == pytest.approx(2 * count * finger, abs=0.005 * count2)
        assert length2 == length
    assert two["load"][0] == pytest.approx(2 * one["load"][0])
    assert resistance(*two["load"]) == pytest.approx(resistance(*one["load"]) / 2, rel=0.01)


def test_drawn_point_sizes(drawn, rules):
    size = pairs.sizes(drawn, rules)
    assert size["input"] == (3, 1.5, 0.13)
    assert size["clock"] == (3, 2.0, 0.13)
    assert size["hold"] == (8, 1.95, 0.13)
    assert size["tail"] == (12, 2.0, 0.5)
    assert size["load"] == (0.75, 5.59)


def test_load_against_the_swing(drawn, rules):
    width, length = pairs.sizes(drawn, rules)["load"]
    assert resistance(width, length) == pytest.approx(drawn.swing_mv / drawn.i0_ua * 1e3, rel=0.005)


@pytest.mark.parametrize("factor", [1.0, 1.5, 2.0, 3.0])
def test_stages_are_whole_even_sites(drawn, rules, factor):
    at = drawn.scaled(factor)
    size = pairs.sizes(at, rules)
    for name in CELLS:
        for entry in build.load_cell(name).STAGES:
            sites = pairs.stage_sites(entry, size, rules)
            assert isinstance(sites, int) and sites > 0 and sites % 2 == 0


def test_wider_stage_at_more_current(drawn, rules):
    entry = build.load_cell("cml_latch").STAGES[0]
    one = pairs.stage_sites(entry, pairs.sizes(drawn, rules), rules)
    two = pairs.stage_sites(entry, pairs.sizes(drawn.scaled(2), rules), rules)
    assert two > one


def test_stage_half_width_by_hand(rules):
    # contact end 0.07 + 0.16 + 0.11 = 0.34 um, finger gap 0.16 + 2 * 0.11 = 0.38 um
    assert (rules["Cnt_c"], rules["Cnt_a"], rules["Cnt_f"]) == (0.07, 0.16, 0.11)
    assert nmos_length(0.13, 8, rules) == pytest.approx(4.38)
    assert nmos_length(0.13, 3, rules) == pytest.approx(1.83)
    assert nmos_length(0.5, 12, rules) == pytest.approx(10.86)

    # latch stage at the drawn point
    # 0.45 + (4.38 + 1.83 + 1.83 + 10.86) + 3 * 0.5 + 1.05 + 0.45 + 0.75 = 23.10 um
    islands = [(8, 0.13), (3, 0.13), (3, 0.13), (12, 0.5)]
    assert pairs.half_width(islands, 0.75, rules) == pytest.approx(23.10, abs=1e-6)


@pytest.mark.parametrize("name", CELLS)
def test_built_boundary_is_the_width_of_the_stages(drawn, rules, name):
    path = GDS / f"{name}.gds"
    assert path.is_file(), f"{path} is missing: run make gds"
    (cell,) = gdstk.read_gds(str(path)).top_level()
    (boundary,) = boxes(cell, "prBoundary.boundary")
    size = pairs.sizes(drawn, rules)
    sites = [pairs.stage_sites(entry, size, rules) for entry in build.load_cell(name).STAGES]
    assert boundary == (0, 0, nm(sum(sites) * template.SITE), nm(template.HEIGHT))


def test_other_point_rebuilds_the_cells(drawn, rules, tmp_path):
    for name in CELLS:
        module = build.load_cell(name)
        cell = module.build(rules, drawn.scaled(2)).cell
        (boundary,) = boxes(cell, "prBoundary.boundary")
        centres, sites = stage_centres(module, drawn.scaled(2), rules)
        assert boundary[2] == nm(sum(sites) * template.SITE)
        assert off_grid(cell) == []


@pytest.mark.parametrize("name", CELLS)
@pytest.mark.parametrize("layer", DEVICE_LAYERS)
def test_halves_mirror(drawn, rules, name, layer):
    module = build.load_cell(name)
    cell = module.build(rules).cell
    centres, sites = stage_centres(module, drawn, rules)
    edges = [0] + [nm(sum(sites[:index + 1]) * template.SITE) for index in range(len(sites))]
    # the substrate tie under VSS belongs to the frame, not to a stage
    shapes = {tuple(5 * round(value / 5) for value in box) for box in boxes(cell, layer) if box[3] > nm(0.3)}
    assert shapes
    for centre, low, high in zip(centres, edges, edges[1:]):
        inside = {box for box in shapes if low <= box[0] and box[2] <= high}
        assert inside
        assert {(2 * centre - box[2], box[1], 2 * centre - box[0], box[3]) for box in inside} == inside


@pytest.mark.parametrize("name", CELLS)
def test_pins_adjacent_and_at_top(rules, name):
    module = build.load_cell(name)
    cell = module.build(rules).cell
    pins = pin_boxes(cell, "Metal2")
    for first, second in module.PINS:
        ones, twos = sorted(pins[first]), sorted(pins[second])
        assert ones and len(ones) == len(twos) <= 2
        for one, two in zip(ones, twos):
            assert abs((one[0] + one[2]) - (two[0] + two[2])) == 2 * nm(template.TRACK_PITCH)
            assert one[3] == two[3] == nm(template.HEIGHT)
            assert one[2] - one[0] == nm(template.TRACK_WIDTH)


@pytest.mark.parametrize("name", CELLS)
def test_pin_pairs_mirror(drawn, rules, name):
    """Every pin pair is its own mirror image about the centre of the stage that holds its gates,
    or about the cell's centre when its gates span stages."""
    module = build.load_cell(name)
    cell = module.build(rules).cell
    centres, sites = stage_centres(module, drawn, rules)
    width = nm(sum(sites) * template.SITE)
    pins = pin_boxes(cell, "Metal2")
    for first, second in module.PINS:
        ones = {(box[0], box[2]) for box in pins[first]}
        twos = {(box[0], box[2]) for box in pins[second]}
        axes = [2 * centre for centre in centres] + [width]
        assert any({(axis - x1, axis - x0) for x0, x1 in ones} == twos for axis in axes), (first, ones, twos)


def test_swing_too_large_for_the_frame(drawn, rules):
    with pytest.raises(pairs.PairError, match="does not fit the frame"):
        pairs.sizes(replace(drawn, swing_mv=500.0), rules)


def test_half_the_current_needs_a_folded_load(drawn, rules):
    with pytest.raises(pairs.PairError, match="does not fit the frame"):
        pairs.sizes(drawn.scaled(0.5), rules)


def test_swing_that_just_fits(drawn, rules):
    width, length = pairs.sizes(replace(drawn, swing_mv=320.0), rules)["load"]
    assert pairs.LOAD_TOP - length >= pairs.LOAD_LOWEST


def test_current_too_small_for_a_finger(drawn, rules):
    with pytest.raises(pairs.PairError, match="least contacted width"):
        pairs.sizes(drawn.scaled(0.02), rules)


def test_load_too_short(rules):
    with pytest.raises(pairs.PairError, match="shorter than 0.5 um"):
        pairs.load_length(100.0, 0.5)


@pytest.mark.parametrize("text", ["MD Q_N D", "MD Q_N D SA VSS", ""])
def test_garbled_device(text):
    with pytest.raises(pairs.PairError, match="NAME DRAIN GATE SOURCE"):
        pairs.device(text)


def test_unknown_role():
    with pytest.raises(pairs.PairError, match="unknown role"):
        pairs.pair("cascode", "MA Q_N A SA", "MAN Q A_N SA")


def test_stage_needs_its_tail_last():
    data = pairs.pair("input", "MD Q_N D TAIL", "MDN Q D_N TAIL")
    tail = pairs.pair("tail", "MT TAIL VBN VSS", "MT TAIL VBN VSS")
    with pytest.raises(pairs.PairError, match="ends with its tail"):
        pairs.stage(tail, data, loads="RL Q_N RR Q")
    with pytest.raises(pairs.PairError, match="ends with its tail"):
        pairs.stage(data, loads="RL Q_N RR Q")
    with pytest.raises(pairs.PairError, match="LEFT_NAME"):
        pairs.stage(data, tail, loads="RL Q_N RR")


def test_gate_net_must_be_routed(rules):
    stage = pairs.stage(pairs.pair("input", "MD Q_N A TAIL", "MDN Q A_N TAIL"),
                        pairs.pair("tail", "MT TAIL VBN VSS", "MT TAIL VBN VSS"), loads="RL Q_N RR Q")
    with pytest.raises(pairs.PairError, match="gate net A of buffer"):
        pairs.build("buffer", (stage,), (("Q", "Q_N"),), rules)


def test_net_in_two_pairs(rules):
    stage = pairs.stage(pairs.pair("input", "MD Q_N A TAIL", "MDN Q A_N TAIL"),
                        pairs.pair("tail", "MT TAIL VBN VSS", "MT TAIL VBN VSS"), loads="RL Q_N RR Q")
    with pytest.raises(pairs.PairError, match="net A is in two pairs"):
        pairs.build("buffer", (stage,), (("A", "A_N"), ("A", "Q")), rules)


@pytest.mark.parametrize("key, value", [("hold_um_per_ua", 0.0), ("tail_length_um", 0.1), ("load_um_per_ua", "wide")])
def test_point_out_of_range(tmp_path, key, value):
    text = (ROOT / "spec" / "cml.toml").read_text()
    edited = re.sub(rf"^{key} = .*$", f"{key} = {value!r}".replace("'", '"'), text, count=1, flags=re.M)
    assert edited != text
    path = tmp_path / "cml.toml"
    path.write_text(edited)
    with pytest.raises(Exception, match=f"bias.{key}"):
        pairs.point(path)


def cdl_devices(name):
    found = {}
    for line in (ROOT / "cells" / f"{name}.cdl").read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "MR":
            continue
        values = dict(word.split("=") for word in words if "=" in word)
        found[words[0]] = {key: float(value.rstrip("u")) for key, value in values.items() if key in ("w", "l", "ng")}
    return found


@pytest.mark.parametrize("name", CELLS)
def test_schematic_follows_the_point(drawn, rules, name):
    """The hand-written CDL must be redrawn when the point moves; this names every device that differs."""
    module = build.load_cell(name)
    size = pairs.sizes(drawn, rules)
    devices = cdl_devices(name)
    expected = {}
    for entry in module.STAGES:
        for one in entry.pairs:
            count, finger, length = size[one.role]
            share = 2 if one.role in pairs.TAILS else 1
            for device in {one.left.name, one.right.name}:
                expected[device] = {"w": round(count * finger * share, 4), "l": length, "ng": count * share}
        load = size["buffer_load" if entry.buffer else "load"]
        for name in entry.load_names:
            expected[name] = {"w": load[0], "l": load[1]}
        for name in entry.shift_names:
            expected[name] = {"w": size["shift"][0], "l": size["shift"][1]}
    assert set(devices) == set(expected)
    differ = {device: (devices[device], expected[device]) for device in expected
              if {key: pytest.approx(value) for key, value in expected[device].items()} != devices[device]}
    assert differ == {}


def test_replica_bias_follows_the_point(drawn, rules):
    """The replica bias of the signoff fixture copies an input, clock and tail device at the point."""
    size = pairs.sizes(drawn, rules)
    text = (ROOT / "benches" / "replica_bias.sp").read_text()
    devices = {words[0]: dict(word.split("=") for word in words if "=" in word)
               for words in (line.split() for line in text.splitlines()) if words and words[0][0] == "X"}
    for name, role, share in (("Xrd", "input", 1), ("Xrc", "clock", 1), ("Xrt", "tail", 2), ("Xbon", "buffer", 1),
                              ("Xbt", "buffer_tail", 2)):
        count, finger, length = size[role]
        assert float(devices[name]["w"].rstrip("u")) == pytest.approx(share * count * finger)
        assert float(devices[name]["l"].rstrip("u")) == pytest.approx(length)
    # the copy of the clock buffer: both common-mode resistors and one load
    for name, key in (("Xrcl", "shift"), ("Xrcr", "shift"), ("Xrbl", "buffer_load")):
        assert (float(devices[name]["w"].rstrip("u")), float(devices[name]["l"].rstrip("u"))) == size[key]
    assert re.search(rf"^Iref VDD rd {drawn.i0_ua:g}u$", text, re.M)
    assert re.search(rf"^Vref ref VSS {{vdd - {drawn.swing_mv / 1000:g}}}$", text, re.M)


def test_pin_use_of_a_pair_cell():
    uses = pairs.pin_use(("A", "CK"), ("Y",))
    assert list(uses) == ["A", "A_N", "CK", "CK_N", "Y", "Y_N", "VBN", "VDD", "VSS"]
    assert uses["Y_N"] == ("OUTPUT", "SIGNAL") and uses["VBN"] == ("INPUT", "ANALOG")
    assert pairs.pin_pairs(uses) == (("A", "A_N"), ("CK", "CK_N"), ("Y", "Y_N"))


def twist_canvas(rules, points):
    canvas = pairs.Canvas("twists")
    pairs.draw_twists(canvas, rules, ("A", "B"), (5.55, 6.55), (0.145, 30.0), [10.08, 20.16], points)
    return canvas.cell


def metal3_at(cell, height):
    return sum(box[2] - box[0] for box in boxes(cell, "Metal3.drawing") if box[1] + box[3] == 2 * nm(height))


def test_stage_twists_land_each_point_on_its_height(rules):
    """The first net runs low, high, low across two twists and the second the other way; each
    point's Via2 sits on its net's height there."""
    cell = twist_canvas(rules, {"A": [2.16, 15.12, 25.2], "B": [4.08, 14.16, 27.12]})
    vias = {(box[0] + box[2], box[1] + box[3]) for box in boxes(cell, "Via2.drawing")}
    low, high = 2 * nm(5.55), 2 * nm(6.55)
    for x, height in ((2.16, low), (15.12, high), (25.2, low), (4.08, high), (14.16, low), (27.12, high)):
        assert (2 * nm(x), height) in vias
    # both heights carry metal over the whole span, and Metal5 bridges the second net at each twist
    assert metal3_at(cell, 5.55) > nm(25) and metal3_at(cell, 6.55) > nm(25)
    bridges = [box for box in boxes(cell, "Metal5.drawing") if box[2] - box[0] >= 2 * nm(pairs.TWIST_BRIDGE)]
    assert [(box[1] + box[3]) // 2 for box in bridges] == [nm(6.55), nm(5.55)]


def test_stage_twist_refuses_a_point_under_its_bridge(rules):
    with pytest.raises(pairs.PairError, match="under its bridge"):
        twist_canvas(rules, {"A": [2.16], "B": [10.4]})


def stage_of(*pairs_text):
    return pairs.stage(*(pairs.pair(role, left, right) for role, left, right in pairs_text), loads="RL Y_N RR Y")


def test_inner_heights_in_the_order_named():
    entry = stage_of(("hold", "ML Y_N Y SB", "MLN Y Y_N SB"), ("input", "MD Y_N D SA", "MDN Y D_N SA"),
                     ("clock", "MC SA C T", "MCN SB C_N T"), ("tail", "MT T VBN VSS", "MT T VBN VSS"))
    heights, bridged = pairs.inner_heights(entry, 0)
    assert [heights[net] for net in ("SB", "SA", "T")] == list(pairs.INNER_Y)
    assert heights["Y"] == heights["Y_N"] == pairs.OUTPUT_Y and bridged == {}


def test_fourth_inner_net_shares_the_track_of_a_net_nearer_the_centre():
    entry = build.load_cell("cml_dffand").STAGES[1]
    heights, bridged = pairs.inner_heights(entry, 1)
    assert bridged == {"TM": "SAM"} and heights["TM"] == heights["SAM"]
    assert len({heights[net] for net in ("SBM", "SAM", "SCM")}) == 3


def test_fourth_inner_net_with_no_net_inside_it_fails():
    # every inner net reaches the outermost pair, so none lies inside the fourth
    entry = stage_of(("input", "MA Y_N A S1", "MAN Y A_N S2"), ("input", "MB S1 B S3", "MBN S2 B_N S4"),
                     ("tail", "MT S3 VBN VSS", "MT S4 VBN VSS"))
    with pytest.raises(pairs.PairError, match="more inner nets than the 3 tracks, and S4 shares none"):
        pairs.inner_heights(entry, 0)


def test_lowest_inner_track_keeps_its_pad_off_the_rail(rules):
    assert min(pairs.INNER_Y) - pairs.HALF_PAD - template.RAIL_WIDTH / 2 >= rules["M1_b"] - 1e-9


def test_bridged_tail_crosses_the_centre_on_metal3(drawn, rules):
    module = build.load_cell("cml_dffand")
    cell = module.build(rules).cell
    centres, _ = stage_centres(module, drawn, rules)
    y = nm(pairs.INNER_Y[1])
    low = [box for box in boxes(cell, "Metal3.drawing") if box[1] < y < box[3]]
    line = max(low, key=lambda box: box[2] - box[0])
    assert [box for box in low if box is not line and not (line[0] <= box[0] and box[2] <= line[2])] == []
    assert line[0] < centres[1] < line[2] and line[0] + line[2] == 2 * centres[1]


@pytest.mark.parametrize("side, fingers, end", [("left", 5, 0), ("left", 4, 0), ("right", 4, -1), ("right", 5, 0)])
def test_tied_gate_joins_a_source_at_one_end(rules, side, fingers, end):
    """The tie lands on the outer stripe where that is a source, else on the inner one; with an odd
    finger count the right-hand device's outer stripe is a drain."""
    from knurl.devices import Canvas, nmos
    canvas = Canvas("tie")
    placed = nmos(canvas, rules, 0.0, 2.0, 1.8, 0.13, fingers)
    before = len(canvas.cell.polygons)
    pairs.tie_gate(canvas, placed, side)
    added = [polygon.bounding_box() for polygon in canvas.cell.polygons[before:]]
    stripe = placed.stripes[end]
    assert stripe["terminal"] == "S"
    strip = placed.gate_strip
    # a riser over the stripe up to the strip, and a foot into the strip
    assert any(abs((box[0][0] + box[1][0]) / 2 - stripe["x"]) < 1e-6 and box[1][1] >= strip.y1 - 1e-6
               and box[0][1] <= stripe["top"] for box in added)
    assert any(box[0][1] >= strip.y0 - 1e-6 and box[1][1] <= strip.y1 + 1e-6
               and box[0][0] < strip.x1 and box[1][0] > strip.x0 for box in added)
    others = [one for one in placed.stripes if one is not stripe]
    assert not any(box[0][0] < one["x"] < box[1][0] for box in added for one in others)


class FakeRoute:
    """A route that wants one height from its list, in order, over one span."""

    def __init__(self, nets, heights, span=(0.0, 10.0)):
        self.nets, self.wanted, self.span = nets, heights, span
        self.heights = ()

    def options(self, lines, *arguments):
        for height in self.wanted:
            if lines.free(height, *self.span):
                trial = lines.copy()
                trial.take(height, *self.span)
                self.heights = (height,)
                yield trial


def test_plan_routes_takes_each_first_choice_that_fits():
    first, second = FakeRoute(("A", "A_N"), [5.55, 6.55]), FakeRoute(("B", "B_N"), [6.55, 5.55])
    pairs.plan_routes([first, second], pairs.Lines())
    assert first.heights == (5.55,) and second.heights == (6.55,)


def test_plan_routes_goes_back_when_a_later_route_is_left_nothing():
    # the greedy first choice of the first route takes the only height that the second can use
    first, second = FakeRoute(("A", "A_N"), [5.55, 6.55]), FakeRoute(("B", "B_N"), [5.55])
    lines = pairs.plan_routes([first, second], pairs.Lines())
    assert first.heights == (6.55,) and second.heights == (5.55,)
    assert lines.metal3[5.55] == [(0.0, 10.0)] and lines.metal3[6.55] == [(0.0, 10.0)]


class CloseRoute(FakeRoute):
    """A route of two heights that keeps to pairs 1 um or more apart while it may."""

    def options(self, lines, *arguments):
        for one, other in self.wanted:
            if abs(one - other) < 1.0 and self.close is False:
                continue
            if lines.free(one, *self.span) and lines.free(other, *self.span):
                trial = lines.copy()
                trial.take(one, *self.span)
                trial.take(other, *self.span)
                self.heights = (one, other)
                yield trial


def test_plan_routes_keeps_pairs_apart_before_taking_a_close_one():
    # the first choice of the first route leaves the second only a close pair
    first = CloseRoute(("A", "A_N"), [(5.55, 6.55), (3.0, 4.55)])
    second = CloseRoute(("B", "B_N"), [(6.55, 7.05), (5.55, 6.55)])
    pairs.plan_routes([first, second], pairs.Lines())
    assert first.heights == (3.0, 4.55) and second.heights == (5.55, 6.55)


def test_plan_routes_takes_a_close_pair_where_nothing_else_fits():
    first = CloseRoute(("A", "A_N"), [(5.55, 6.55)])
    second = CloseRoute(("B", "B_N"), [(3.0, 5.55), (4.55, 5.05)])
    pairs.plan_routes([first, second], pairs.Lines())
    assert first.heights == (5.55, 6.55) and second.heights == (4.55, 5.05)


@pytest.mark.parametrize("close", [True, False])
def test_height_pairs_close_or_apart(close):
    found = pairs.height_pairs(ordered=True, close=close)
    assert any(abs(high - low) < 1.0 for low, high in found) is close
    assert (6.05, 7.05) in found and (3.0, 4.55) in found


def test_height_pairs_upper_first_puts_the_vbn_side_last():
    found = pairs.height_pairs(ordered=True, upper_first=True)
    six = [pair for pair in found if pairs.LANDING not in pair]
    beside = [index for index, pair in enumerate(six) if min(pair) < pairs.template.VBN_CENTRE]
    above = [index for index, pair in enumerate(six) if min(pair) > pairs.template.VBN_CENTRE]
    assert above and beside and max(above) < min(beside)
    plain = pairs.height_pairs(ordered=True)
    assert sorted(plain) == sorted(found) and plain != found


def test_plan_routes_with_no_way_names_the_route_left_without_heights():
    routes = [FakeRoute(("A", "A_N"), [5.55]), FakeRoute(("B", "B_N"), [5.55]), FakeRoute(("C", "C_N"), [6.55])]
    with pytest.raises(pairs.PairError, match="no Metal3 heights left for the pair B/B_N"):
        pairs.plan_routes(routes, pairs.Lines())


def test_plan_routes_stops_after_its_trials():
    routes = [FakeRoute(("A", "A_N"), list(pairs.HEIGHTS)), FakeRoute(("B", "B_N"), list(pairs.HEIGHTS)),
              FakeRoute(("C", "C_N"), [])]
    with pytest.raises(pairs.PairError, match="within 35 trials"):
        pairs.plan_routes(routes, pairs.Lines(), trials=35)
    # the same three routes take 6 + 30 trials to be refused
    with pytest.raises(pairs.PairError, match="pair C/C_N"):
        pairs.plan_routes(routes, pairs.Lines(), trials=36)


def test_landing_height_comes_after_every_other_pair():
    ordered = pairs.height_pairs(ordered=True)
    first_landing = min(index for index, pair in enumerate(ordered) if pairs.LANDING in pair)
    assert all(pairs.LANDING not in pair for pair in ordered[:first_landing])
    assert all(pairs.LANDING in pair for pair in ordered[first_landing:])
    assert len(ordered) == 21 and all(low < high for low, high in ordered)
    assert len(pairs.height_pairs(ordered=False)) == 42


def test_dffand_b_pair_takes_the_landing_height(rules):
    """The master holds the A pins' line, the B pair's twist, and the twists of M and CKI, seven
    heights: only the landing height, free of crossed pairs outside the slave, leaves room. M keeps
    off the VBN rail, and no pair runs on two heights under 1 um apart."""
    captured = []
    original = pairs.plan_routes

    def spy(routes, *arguments, **keywords):
        found = original(routes, *arguments, **keywords)
        captured.extend(routes)
        return found

    pairs.plan_routes = spy
    try:
        build.load_cell("cml_dffand").build(rules)
    finally:
        pairs.plan_routes = original
    heights = {route.nets: route.heights for route in captured}
    assert pairs.LANDING in heights[("B", "B_N")]
    assert all(pairs.LANDING not in value for nets, value in heights.items() if nets not in (("B", "B_N"), ("Q", "Q_N")))
    assert min(heights[("M", "M_N")]) > pairs.template.VBN_CENTRE
    assert all(abs(value[1] - value[0]) >= 1.0 for nets, value in heights.items() if len(value) == 2
               and nets != ("Q", "Q_N"))
