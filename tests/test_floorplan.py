import itertools
import tomllib
from pathlib import Path

import pytest

from knurl import floorplan
from knurl.floorplan import FloorplanError

CASES = Path(__file__).resolve().parent / "cases"
WIDTHS = tomllib.loads((CASES / "floorplan_widths.toml").read_text())

# lower row MCIN FF1 FF2(flipped) FF3 BUFI BUFO at the small widths
ONE_ROW = ((("MCIN", False), ("FF1", False), ("FF2", True), ("FF3", False), ("BUFI", False), ("BUFO", False)),)
TWO_ROWS = ((("MCIN", False), ("FF1", False), ("BUFI", False), ("BUFO", False)),
            (("FF3", True), ("FF2", False)))


@pytest.fixture(scope="module")
def chosen():
    return {name: floorplan.choose(WIDTHS[name]) for name in ("small", "halved", "full")}


def test_one_row_trunks_by_hand():
    # pins: FF1 A 3.84, CK 6.24, Q 8.64; FF2 flipped A 18.24, CK 15.84, Q 13.44; FF3 D 21.84,
    # CK 23.04, Q 24.24; BUFI 26.88; BUFO 29.28; MCIN 0.72; the clock input at 0
    lengths = floorplan.trunks(ONE_ROW, WIDTHS["small"])
    assert lengths == {"Q1": 9.6, "Q2": 15.84, "Q3": 20.4, "CK": 20.64, "CLK": 26.88, "MC": 3.12}


def test_two_row_trunks_span_both_rows():
    plan = floorplan.Slice(WIDTHS["small"]).plan(TWO_ROWS)
    assert plan.lengths == {"Q1": 1.44, "Q2": 11.28, "Q3": 6.0, "CK": 10.08, "CLK": 12.48, "MC": 3.12}
    assert plan.width == 15.84


def test_flip_mirrors_pins():
    bench = floorplan.Slice(WIDTHS["small"])
    assert bench.offsets["FF1", False]["A"] == 2400
    assert bench.offsets["FF1", True]["A"] == 9600 - 2400
    assert bench.offsets["FF1", True]["CK"] == bench.offsets["FF1", False]["CK"] == 4800
    assert bench.offsets["FF3", True]["Q"] == 4800 - bench.offsets["FF3", False]["Q"]
    assert bench.offsets["BUFO", True] == bench.offsets["BUFO", False]


@pytest.mark.parametrize("width", [4.81, 4.8 + 0.24, 0.0, -4.8, "wide", float("nan")])
def test_width_off_the_site_grid_fails(width):
    widths = dict(WIDTHS["small"], cml_dff=width)
    with pytest.raises(FloorplanError, match="cml_dff width"):
        floorplan.choose(widths)


def test_missing_or_unknown_cell_fails():
    widths = dict(WIDTHS["small"])
    del widths["cmos_to_cml"]
    with pytest.raises(FloorplanError, match="no width given for cmos_to_cml"):
        floorplan.choose(widths)
    with pytest.raises(FloorplanError, match="unknown cell cml_mux2"):
        floorplan.choose(dict(WIDTHS["small"], cml_mux2=4.8))


def test_pin_table_must_name_every_pin():
    pins = dict(floorplan.PINS, cml_dff={"D": 0.25, "Q": 0.75})
    with pytest.raises(FloorplanError, match="no CK on cml_dff"):
        floorplan.Slice(WIDTHS["small"], pins)


def test_rows_must_place_every_cell_once():
    with pytest.raises(FloorplanError, match="once"):
        floorplan.trunks((ONE_ROW[0][:-1],), WIDTHS["small"])


def test_budget_edge():
    lengths = {"Q3": 50.0, "CK": 50.0}
    assert floorplan.over_budget(lengths) == []
    assert floorplan.over_budget(dict(lengths, CK=50.001)) == ["CK"]
    assert floorplan.over_budget(dict(lengths, Q3=50.001)) == ["Q3"]

    plan = floorplan.Slice(WIDTHS["small"]).plan(ONE_ROW, budget=20.64)
    assert plan.meets
    plan = floorplan.Slice(WIDTHS["small"]).plan(ONE_ROW, budget=20.63)
    assert not plan.meets
    assert floorplan.over_budget(plan.lengths, plan.budget) == ["CK"]


def test_small_cells_take_one_row(chosen):
    plan = chosen["small"]
    assert len(plan.rows) == 1
    assert plan.meets
    assert plan.rows[0][0] == ("MCIN", False)
    assert plan.searched == 5760


def test_wide_cells_take_two_rows(chosen):
    bench = floorplan.Slice(WIDTHS["halved"])
    one_row = [rows for rows in floorplan.candidates() if len(rows) == 1]
    assert all(max(bench.lengths(rows)[net] for net in floorplan.BUDGETED) > 50000 for rows in one_row)
    plan = chosen["halved"]
    assert len(plan.rows) == 2
    assert plan.meets


def test_nothing_meets_gives_least_worst_trunk(chosen):
    plan = chosen["full"]
    assert not plan.meets

    # every order of the five cells cut into a lower and an upper row, every flip
    bench = floorplan.Slice(WIDTHS["full"])
    least = None
    for order in itertools.permutations(floorplan.MOVABLE):
        for flips in itertools.product((False, True), repeat=3):
            flipped = dict(zip(("FF1", "FF2", "FF3"), flips))
            cells = [(name, flipped.get(name, False)) for name in order]
            for cut in range(1, len(cells) + 1):
                rows = (tuple([("MCIN", False)] + cells[:cut]),) + ((tuple(cells[cut:]),) if cells[cut:] else ())
                spans = bench.lengths(rows)
                worst = max(spans[net] for net in floorplan.BUDGETED)
                least = worst if least is None else min(least, worst)
            rows = ((("MCIN", False),), tuple(cells))
            spans = bench.lengths(rows)
            least = min(least, max(spans[net] for net in floorplan.BUDGETED))
    assert plan.worst == least / 1000


@pytest.mark.parametrize("name", ["small", "halved"])
def test_choice_ignores_width_order(chosen, name):
    widths = dict(reversed(list(WIDTHS[name].items())))
    assert list(widths) != list(WIDTHS[name])
    plan = floorplan.choose(widths)
    assert plan == chosen[name]


def test_main_reports_and_refuses_garbled_widths(capsys):
    text = ",".join(f"{cell}={width}" for cell, width in WIDTHS["small"].items())
    floorplan.main(["--widths", text])
    out = capsys.readouterr().out
    assert "one row" in out and "budget met" in out
    assert "Q3" in out and "50.00" in out
    with pytest.raises(SystemExit, match="not of the form"):
        floorplan.main(["--widths", text.replace("cml_dff=", "cml_dff:")])
