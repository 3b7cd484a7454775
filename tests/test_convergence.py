import json
import math

import pytest

from knurl import characterise, convergence
from knurl.characterise import CharacteriseError
from knurl.convergence import ConvergenceError

from test_ngspice import CASES

FLIP_FLOP = "cml_dff"
PS = 1e-12


@pytest.fixture
def entries():
    return convergence.entries_of(CASES / "convergence_cml_dff.json", FLIP_FLOP)


def garbled(tmp_path, change):
    data = json.loads((CASES / "convergence_cml_dff.json").read_text())
    change(data)
    path = tmp_path / "result.json"
    path.write_text(json.dumps(data))
    return path


def test_entries_of_a_result(entries):
    assert len(entries) == 12
    first = entries[0]
    assert (first.key, first.worst) == (("D", "setup", True), "same running")
    assert (first.slew, first.value) == pytest.approx((0.02e-9, -0.0145e-9), rel=1e-12)
    assert entries[8].history == characterise.History(opposite=True, running=True)


@pytest.mark.parametrize("change, error, message", [
    (lambda data: data["constraints"][0]["values_ns"].pop(), ConvergenceError, "without its slews"),
    (lambda data: data["constraints"][1].pop("worst"), ConvergenceError, "without its slews"),
    (lambda data: data["constraints"][2]["values_ns"].__setitem__(1, math.nan), ConvergenceError, "a hold of nan"),
    (lambda data: data["constraints"][3]["worst"].__setitem__(0, "same rested"), CharacteriseError,
     "no hold history same rested"),
    (lambda data: data.update(constraints=[]), ConvergenceError, "no constraints"),
    (lambda data: data.update(cell="cml_latch"), ConvergenceError, "no constraints of cml_dff"),
])
def test_garbled_result_fails(tmp_path, change, error, message):
    with pytest.raises(error, match=message):
        convergence.entries_of(garbled(tmp_path, change), FLIP_FLOP)


def test_result_that_is_not_json_fails(tmp_path):
    path = tmp_path / "result.json"
    path.write_text('{"cell": "cml_dff", "constraints": [')
    with pytest.raises(ConvergenceError, match="not JSON"):
        convergence.entries_of(path, FLIP_FLOP)


def test_missing_result_fails(tmp_path):
    with pytest.raises(ConvergenceError, match="no characterisation result"):
        convergence.entries_of(tmp_path / "missing.json", FLIP_FLOP)


def test_settings_add_a_longer_clock_to_running_histories(entries):
    assert convergence.settings_of(entries[0]) == [convergence.TABLE, convergence.FINE, convergence.LONGER]
    assert convergence.settings_of(entries[6]) == [convergence.TABLE, convergence.FINE]
    assert convergence.FINE.step < convergence.TABLE.step == characterise.CONSTRAINT_STEP
    assert convergence.LONGER.running_ns == 2 * convergence.TABLE.running_ns


def test_plan_checks_equal_bit_holds_of_a_flip_flop_alone(entries):
    jobs = convergence.plan(FLIP_FLOP, "typ_1p20V_25C", entries)
    assert [name for name, _, _, _ in jobs if name.startswith("equal_bit")] == ["equal_bit_20ps", "equal_bit_120ps",
                                                                                 "equal_bit_400ps"]
    (longer,) = [chosen for name, _, _, chosen in jobs if name == "longer_clock_400ps"]
    assert [entry.describe() for entry in longer] == ["D setup rise 400 ps", "D hold rise 400 ps"]
    latch = [convergence.Entry("D", "hold", True, 0.02e-9, 0.03e-9, characterise.History())]
    assert [name for name, _, _, _ in convergence.plan("cml_latch", "typ_1p20V_25C", latch)] == [
        "table_20ps", "fine_step_20ps"]


def boundaries(entries, moved=None):
    """Boundaries 1 ps below each table value in every setting, one entry moved by moved (name, s)."""
    found = {}
    for entry in entries:
        for setting in convergence.settings_of(entry):
            found[(entry, setting.name)] = entry.value - 1 * PS
    if moved is not None:
        name, shift = moved
        found[(entries[0], name)] += shift
    return found


def test_judge_passes_a_converged_study(entries):
    rows, misses = convergence.judge(entries, boundaries(entries), [(entries[2], "same rested", True)])
    assert misses == []
    assert rows[0]["moved_ps"] == pytest.approx({"fine step": 0.0, "longer clock": 0.0})


@pytest.mark.parametrize("name", ["fine step", "longer clock"])
@pytest.mark.parametrize("sign", [1, -1])
def test_judge_just_past_the_converged_limit(entries, name, sign):
    limit = convergence.CONVERGED_PS * PS
    _, misses = convergence.judge(entries, boundaries(entries, (name, sign * (limit - 0.01 * PS))), [])
    assert misses == []
    _, misses = convergence.judge(entries, boundaries(entries, (name, sign * (limit + 0.01 * PS))), [])
    assert misses == [f"D setup rise 20 ps: {name} moves the boundary {sign * 0.51:+.2f} ps"]


@pytest.mark.parametrize("below, missed", [(0.24, False), (0.26, True)])
def test_judge_just_past_a_table_below_its_boundary(entries, below, missed):
    """A boundary is a passing end found to the study's resolution, so a table within that resolution
    below it may still be on the passing side."""
    found = boundaries(entries)
    for name in ("table", "fine step", "longer clock"):
        found[(entries[1], name)] = entries[1].value + below * PS
    _, misses = convergence.judge(entries, found, [])
    assert misses == ([f"D setup rise 120 ps: table -29.50 ps lies below its boundary {-29.5 + below:.2f} ps"]
                      if missed else [])


def test_judge_finds_an_equal_bit_hold_that_fails(entries):
    _, misses = convergence.judge(entries, boundaries(entries), [(entries[6], "same running", False)])
    assert misses == ["D hold rise 20 ps: fails in history same running 4 ps short of its table"]


def test_judge_without_a_boundary_fails(entries):
    found = boundaries(entries)
    del found[(entries[3], "fine step")]
    with pytest.raises(ConvergenceError, match="D setup fall 20 ps: no boundary in fine step"):
        convergence.judge(entries, found, [])


def test_judge_of_a_boundary_that_is_not_finite_fails(entries):
    found = boundaries(entries)
    found[(entries[0], "longer clock")] = math.inf
    with pytest.raises(ConvergenceError, match="a boundary of inf in longer clock"):
        convergence.judge(entries, found, [])


@pytest.mark.parametrize("order", [1, -1])
def test_largest_move_in_either_order(order):
    rows = [{"entry": "a", "moved_ps": {"fine step": -0.3}}, {"entry": "b", "moved_ps": {"fine step": 0.2}},
            {"entry": "c", "moved_ps": {"longer clock": 0.4}}][::order]
    row, size = convergence.largest(rows, "fine step")
    assert (row["entry"], size) == ("a", pytest.approx(0.3))
    row, size = convergence.largest(rows, "longer clock")
    assert (row["entry"], size) == ("c", pytest.approx(0.4))
    assert convergence.largest(rows[:0], "fine step") == (None, 0.0)


def test_skipped_histories_are_the_equal_bit_ones_of_a_flip_flop():
    assert [history.label for history in convergence.skipped(characterise.family(FLIP_FLOP))] == [
        "same rested", "same running"]
    assert convergence.skipped(characterise.family("cml_latch")) == []
