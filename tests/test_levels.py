import re
import tomllib
from pathlib import Path

import pytest

from knurl import spec as cml_spec

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def spec():
    return cml_spec.load()


def volts_below_vdd(expression):
    if expression == "vdd":
        return 0.0
    match = re.fullmatch(r"vdd - ([0-9.]+)", expression)
    assert match, f"level {expression!r} is not of the form vdd - X"
    return float(match.group(1))


def test_latch_levels_follow_spec(spec):
    config = tomllib.loads((ROOT / "signoff" / "knurl.toml").read_text())
    (latch,) = [cell for cell in config["cell"] if cell["name"] == "cml_latch"]
    swing = spec.target_swing_mv / 1000
    shift = spec.level_shift_mv["LC"] / 1000
    for pin in ("D", "D_N"):
        assert [volts_below_vdd(level) for level in latch["levels"][pin]] == pytest.approx([swing, 0.0])
    for pin in ("CK", "CK_N"):
        assert [volts_below_vdd(level) for level in latch["levels"][pin]] == pytest.approx([shift + swing, shift])
    least = spec.least["cml_latch"]["swing_mv"] / 1000
    for pin in ("Q", "Q_N"):
        assert volts_below_vdd(latch["levels"][pin][0]) == pytest.approx(least)


def test_bench_parameters_follow_spec(spec):
    deck = (ROOT / "benches" / "latch_dc.sp").read_text()
    params = dict(re.findall(r"^\.param (\w+) = ([0-9.]+)$", deck, re.M))
    assert float(params["swing"]) == pytest.approx(spec.target_swing_mv / 1000)
    assert float(params["shift_lc"]) == pytest.approx(spec.level_shift_mv["LC"] / 1000)


def test_replica_bias_follows_spec(spec):
    deck = (ROOT / "benches" / "replica_bias.sp").read_text()
    assert re.search(r"^Iref VDD rd ([0-9.]+)u$", deck, re.M).group(1) == f"{spec.i0_ua:g}"
    assert float(re.search(r"^Vckh .*\{vdd - ([0-9.]+)\}$", deck, re.M).group(1)) == pytest.approx(
        spec.level_shift_mv["LC"] / 1000)
    assert float(re.search(r"^Vref .*\{vdd - ([0-9.]+)\}$", deck, re.M).group(1)) == pytest.approx(
        spec.target_swing_mv / 1000)
