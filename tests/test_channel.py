import math
import stat
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import pytest

from knurl import channel
from knurl.channel import ChannelError
from knurl.devices import LAYERS
from shapes import boxes, labels, nm, off_grid, read_back

CASES = Path(__file__).parent / "cases"
NETS = list(channel.tracks("spaced"))


def lines(cell):
    """Metal3 lines by net, each as (x0, y0, x1, y1) in nm."""
    shapes = boxes(cell, "Metal3.drawing")
    found = {}
    for net, x, y in labels(cell, "Metal3.text"):
        (box,) = [box for box in shapes if box[0] <= x <= box[2] and box[1] <= y <= box[3]]
        found[net] = box
    assert len(found) == len(shapes) == 6
    return found


def centre(box):
    return (box[1] + box[3]) // 2


@pytest.mark.parametrize("variant, pair_pitch", [("spaced", 840), ("adjacent", 420)])
def test_structure_geometry(rules, tmp_path, variant, pair_pitch):
    cell = read_back(SimpleNamespace(cell=channel.structure(variant, 50, rules)), tmp_path)
    found = lines(cell)
    assert channel.LAYER == "Metal3"
    assert LAYERS["Metal3.drawing"] == (30, 0)
    assert {(polygon.layer, polygon.datatype) for polygon in cell.polygons} == {LAYERS["Metal3.drawing"]}
    assert not off_grid(cell)
    for box in found.values():
        assert box[3] - box[1] == nm(rules["Mn_a"]) == 200
        assert (box[0], box[2]) == (0, 50000)
    assert centre(found["centre_complement"]) - centre(found["centre_true"]) == pair_pitch
    assert centre(found["centre_true"]) - centre(found["lower_complement"]) == 840
    assert centre(found["upper_true"]) - centre(found["centre_complement"]) == 840
    assert centre(found["lower_complement"]) - centre(found["lower_true"]) == pair_pitch
    assert centre(found["upper_complement"]) - centre(found["upper_true"]) == pair_pitch


def test_length_on_grid(rules, tmp_path):
    cell = read_back(SimpleNamespace(cell=channel.structure("spaced", 50.005, rules)), tmp_path)
    assert {box[2] for box in lines(cell).values()} == {50005}


@pytest.mark.parametrize("length", [50.003, 50.0025, -50, 0, math.nan, math.inf, True, "50"])
def test_bad_length_fails(rules, length):
    with pytest.raises(ChannelError):
        channel.structure("spaced", length, rules)


@pytest.mark.parametrize("lengths", [(100, 50), (50, 50), (50, -100)])
def test_lengths_must_rise(lengths):
    with pytest.raises(ChannelError):
        channel.check_lengths(lengths)


def test_unknown_variant_fails(rules):
    with pytest.raises(ChannelError, match="unknown channel variant"):
        channel.structure("crossed", 50, rules)


def test_per_um_from_hand_netlists():
    figures = channel.per_um(CASES / "channel_short.spice", CASES / "channel_long.spice", (10, 20), NETS)
    assert figures["pair_coupling"] == pytest.approx(0.06)
    assert figures["neighbour_coupling"] == pytest.approx(0.03)
    assert figures["ground"] == pytest.approx(0.01)
    assert figures["effective"] == pytest.approx(0.01 + 0.03 + 2 * 0.06)


@pytest.mark.parametrize("case, message", [
    ("channel_garbled.spice", "not understood"),
    ("channel_no_pair.spice", "no capacitance from centre_true to centre_complement"),
    ("channel_empty.spice", "holds no capacitors"),
    ("channel_missing.spice", "no extracted netlist"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(ChannelError, match=message):
        channel.per_um(CASES / "channel_short.spice", CASES / case, (10, 20), NETS)


def test_unknown_node_fails(tmp_path):
    text = (CASES / "channel_long.spice").read_text().replace("VSUBS", "vdd")
    (tmp_path / "long.spice").write_text(text)
    with pytest.raises(ChannelError, match="unknown node vdd"):
        channel.capacitances(tmp_path / "long.spice", NETS)


def test_shrinking_capacitance_fails():
    with pytest.raises(ChannelError, match="does not grow"):
        channel.per_um(CASES / "channel_long.spice", CASES / "channel_short.spice", (10, 20), NETS)


def test_hand_check_limit():
    height = 0.8
    estimate = channel.ground_estimate("spaced", height)
    figures = {"ground": estimate * 1.49, "pair_coupling": channel.REVIEW["spaced"]}
    assert channel.hand_check({"spaced": figures}, height)
    figures["ground"] = estimate * 1.51
    with pytest.raises(ChannelError, match="spaced ground"):
        channel.hand_check({"spaced": figures}, height)
    figures["ground"] = estimate
    figures["pair_coupling"] = channel.REVIEW["spaced"] / 1.51
    with pytest.raises(ChannelError, match="spaced pair_coupling"):
        channel.hand_check({"spaced": figures}, height)


@pytest.fixture(scope="module")
def extracted(rules, tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = {variant: pool.submit(channel.measure, variant, folder, rules) for variant in channel.VARIANTS}
        return {variant: future.result()[0] for variant, future in found.items()}


@pytest.mark.parametrize("variant", channel.VARIANTS)
def test_magic_figures(extracted, variant):
    figures = extracted[variant]
    assert figures["pair_coupling"] == pytest.approx(channel.REVIEW[variant], rel=0.05)
    assert figures["neighbour_coupling"] == pytest.approx(channel.REVIEW["spaced"], rel=0.05)
    assert channel.hand_check({variant: figures}, channel.plate_height())


def test_spec_is_current(extracted, rules):
    text = channel.render(extracted, channel.trunk_width(rules), channel.LENGTHS, channel.magic_version(),
                          channel.plate_height())
    assert channel.SPEC.read_text() == text


def test_missing_magic_fails(rules, tmp_path):
    with pytest.raises(ChannelError, match="not on PATH"):
        channel.extract(channel.structure("spaced", 10, rules), tmp_path / "run", magic="magic-not-installed")


def test_silent_magic_fails(rules, tmp_path):
    fake = tmp_path / "magic"
    fake.write_text("#!/bin/sh\nexit 0\n")
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    with pytest.raises(ChannelError, match="wrote no netlist"):
        channel.extract(channel.structure("spaced", 10, rules), tmp_path / "run", magic=str(fake))


def test_load_spec():
    figures = channel.load()
    assert figures["geometry"]["width_um"] == 0.2
    assert figures["geometry"]["lengths_um"] == channel.LENGTHS
    for variant in channel.VARIANTS:
        assert set(figures[variant]) >= {f"{name}_ff_per_um" for name in channel.FIGURES}
    spaced = figures["spaced"]
    assert spaced["effective_ff_per_um"] == pytest.approx(
        spaced["ground_ff_per_um"] + spaced["neighbour_coupling_ff_per_um"] + 2 * spaced["pair_coupling_ff_per_um"],
        abs=2e-6)


@pytest.mark.parametrize("table, key", [("adjacent", "effective_ff_per_um"), ("spaced", "ground_ff_per_um"),
                                        ("geometry", "magic_version"), ("geometry", "lengths_um")])
def test_load_missing_key_fails(tmp_path, table, key):
    text = channel.SPEC.read_text()
    section = text.index(f"[{table}]")
    start = text.index(f"\n{key} =", section) + 1
    end = text.index("\n", start) + 1
    (tmp_path / "channel.toml").write_text(text[:start] + text[end:])
    with pytest.raises(ChannelError, match=key):
        channel.load(tmp_path / "channel.toml")


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(ChannelError, match="cannot read"):
        channel.load(tmp_path / "channel.toml")
