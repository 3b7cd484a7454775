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
    # every pin is L1; the cell's own buffer makes LC inside it
    for pin in ("D", "D_N", "CK", "CK_N"):
        assert [volts_below_vdd(level) for level in latch["levels"][pin]] == pytest.approx([swing, 0.0])
    least = spec.least["cml_latch"]["swing_mv"] / 1000
    for pin in ("Q", "Q_N"):
        assert volts_below_vdd(latch["levels"][pin][0]) == pytest.approx(least)


@pytest.mark.parametrize("bench", ["latch_dc", "dff_dc"])
def test_bench_parameters_follow_spec(spec, bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    params = dict(re.findall(r"^\.param (\w+) = ([0-9.]+)$", deck, re.M))
    assert params == {"swing": f"{spec.target_swing_mv / 1000:g}"}


def test_replica_bias_follows_spec(spec):
    deck = (ROOT / "benches" / "replica_bias.sp").read_text()
    assert re.search(r"^Iref VDD rd ([0-9.]+)u$", deck, re.M).group(1) == f"{spec.i0_ua:g}"
    assert float(re.search(r"^Vref .*\{vdd - ([0-9.]+)\}$", deck, re.M).group(1)) == pytest.approx(
        spec.target_swing_mv / 1000)
    assert not re.search(r"^V\w* ckh ", deck, re.M | re.I)


def elements(path):
    """Nodes, model and sizes of every element line, by name."""
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0].upper() in "MRX":
            found[words[0].upper()] = ([word.upper() for word in words[1:] if "=" not in word],
                                       dict(word.split("=", 1) for word in words if "=" in word))
    return found


def sizes(entry):
    return {key: value for key, value in entry[1].items() if key != "m"}


@pytest.mark.parametrize("cell", ["cml_latch", "cml_dff"])
def test_replica_buffer_copies_the_cell_buffer(cell):
    replica = elements(ROOT / "benches" / "replica_bias.sp")
    drawn = elements(ROOT / "cells" / f"{cell}.cdl")
    for copy, original in (("XRCL", "RCL"), ("XRCR", "RCR"), ("XRBL", "RBL"), ("XBON", "MB"), ("XBT", "MTB")):
        assert replica[copy][0][-1] == drawn[original][0][-1], copy
        assert sizes(replica[copy]) == sizes(drawn[original]), copy
    # the on device's gate at the L1 high level, its load from the common-mode node that the clock device reads
    assert replica["XBON"][0][:3] == ["BD", "VDD", "BT"]
    assert replica["XRBL"][0][:2] == ["CKH", "BD"]
    assert replica["XRC"][0][1] == "CKH"
