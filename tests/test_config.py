import pytest

from knurl import config
from knurl.config import ConfigError


# levels

@pytest.mark.parametrize("text, expected", [
    ("vdd", 1.2),
    ("vdd - 0.3", 0.9),
    ("vdd + 0.1", 1.3),
    ("vdd-0.54", 0.66),
    ("  vdd -  .24 ", 0.96),
    ("vdd - 0", 1.2),
    ("0.5", 0.5),
    ("-0.2", -0.2),
    ("+1", 1.0),
    (" 3 ", 3.0),
    (0.5, 0.5),
    (1, 1.0),
])
def test_level(text, expected):
    assert config.level(text, 1.2) == pytest.approx(expected, abs=1e-12)


def test_level_follows_vdd():
    assert config.level("vdd - 0.3", 1.08) == pytest.approx(0.78)
    assert config.level("vdd", 1.32) == 1.32
    assert config.level("0.5", 1.32) == 0.5


@pytest.mark.parametrize("text", ["vdd * 2", "x - 1", "vdd - ", "vdd -", "- vdd", "vdd 0.3", "", " ", "0.5 V",
                                  "VDD - 0.3", "vdd - 0.3 - 0.1", "1.2.3"])
def test_level_garbled(text):
    with pytest.raises(ConfigError, match="is not of the form"):
        config.level(text, 1.2)


@pytest.mark.parametrize("text", [None, True, ["vdd"], {"vdd": 1}])
def test_level_wrong_type(text):
    with pytest.raises(ConfigError, match="neither a number nor an expression"):
        config.level(text, 1.2)


# configuration file

LATCH = {
    "name": "cml_latch",
    "ports": "D D_N CK CK_N Q Q_N VBN VDD VSS",
    "levels": {"D": ["vdd - 0.3", "vdd"], "Q": ["vdd - 0.25", "vdd - 0.05"]},
    "fixture": "Xbias VDD VBN VSS replica_bias",
    "start": {"Q": "vdd - 0.3", "Q_N": "vdd"},
}


def test_cell():
    setup = config.cell("cml_latch", {"cell": [LATCH, dict(LATCH, name="cml_buffer")]})
    assert setup.ports == ("D", "D_N", "CK", "CK_N", "Q", "Q_N", "VBN", "VDD", "VSS")
    assert setup.levels["D"] == ["vdd - 0.3", "vdd"]
    assert setup.fixture == "Xbias VDD VBN VSS replica_bias"
    assert setup.start == {"Q": "vdd - 0.3", "Q_N": "vdd"}


def test_cell_defaults():
    entry = {key: value for key, value in LATCH.items() if key not in ("fixture", "start")}
    setup = config.cell("cml_latch", {"cell": [entry]})
    assert setup.fixture == ""
    assert setup.start == {}


@pytest.mark.parametrize("cells, message", [
    ([], "0 \\[\\[cell\\]\\] entries"),
    ([LATCH, LATCH], "2 \\[\\[cell\\]\\] entries"),
    ([dict(LATCH, ports="")], "no ports"),
    ([dict(LATCH, ports=["D", "D_N"])], "no ports"),
    ([dict(LATCH, levels={})], "no levels"),
    ([dict(LATCH, levels={"D": ["vdd"]})], "level of D is not a pair"),
    ([dict(LATCH, levels={"D": "vdd"})], "level of D is not a pair"),
])
def test_cell_bad(cells, message):
    with pytest.raises(ConfigError, match=message):
        config.cell("cml_latch", {"cell": cells})


def test_load_garbled(tmp_path):
    path = tmp_path / "knurl.toml"
    path.write_text("[spice\n")
    with pytest.raises(ConfigError, match="cannot read"):
        config.load(path)


def test_load_missing(tmp_path):
    with pytest.raises(ConfigError, match="cannot read"):
        config.load(tmp_path / "knurl.toml")


def test_load_signoff_configuration():
    data = config.load()
    assert any(entry.get("name") == "cml_latch" for entry in data["cell"])


def test_includes():
    paths = config.includes({"spice": {"include": ["benches/replica_bias.sp"]}})
    assert paths == [config.ROOT / "benches" / "replica_bias.sp"]
    assert config.includes({}) == []


def test_includes_missing():
    with pytest.raises(ConfigError, match="absent.sp"):
        config.includes({"spice": {"include": ["benches/absent.sp"]}})


def test_waveform():
    points = config.waveform({"models": {"waveform": [[0, 0], [1, 0.5], [2.5, 1]]}})
    assert points == [(0.0, 0.0), (1.0, 0.5), (2.5, 1.0)]


@pytest.mark.parametrize("data, message", [
    ({}, "no \\[models\\] waveform"),
    ({"models": {}}, "no \\[models\\] waveform"),
    ({"models": {"waveform": [[0, 0], [1]]}}, "not a list of \\[time, share\\] pairs"),
    ({"models": {"waveform": "ramp"}}, "not a list of \\[time, share\\] pairs"),
])
def test_waveform_bad(data, message):
    with pytest.raises(ConfigError, match=message):
        config.waveform(data)
