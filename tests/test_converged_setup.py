from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from knurl import characterise, measure, verilog

BUILD = Path(__file__).resolve().parent.parent / "build"
WORKERS = 2

# a setup found at too coarse a time step moves with the step; these runs take 1 ps, where a
# finer step or a tighter reltol moves no boundary by more than 0.1 ps
CONVERGED_STEP = 1e-12
SLEW = 0.02e-9
# the table's own resolution; a cell that still fails this far beyond its table is a miss
MARGIN = 2e-12
# a trial this far short of the table must fail, so that a deck which always works cannot pass
SHORT = 10e-12


@dataclass(frozen=True)
class Case:
    cell: str
    corner: str
    pin: str
    rises: bool
    # latch: open for this long before the closing edge; flip-flop: clock phases of the running clock
    phase: float
    cycles: int = 0

    @property
    def name(self):
        return f"{self.cell}-{self.pin}-{'rise' if self.rises else 'fall'}-{self.corner}"


CASES = [
    Case("cml_latch", "typ_1p20V_25C", "D", False, 1.5e-9),
    Case("cml_latch", "slow_1p08V_125C", "D", True, 1.5e-9),
    Case("cml_latch", "slow_1p08V_125C", "D", False, 1.5e-9),
    Case("cml_dffand", "slow_1p08V_125C", "B", True, 0.76e-9, cycles=8),
]


def table_setup(case):
    """The Liberty setup of a case at the 20 ps slew."""
    path = BUILD / "lib" / f"knurl_{case.corner}.lib"
    assert path.is_file(), f"{path} is missing: run make library first"
    (cell,) = verilog.find(verilog.parse(path.read_text()), "cell", case.cell)
    (pin,) = verilog.find(cell, "pin", case.pin)
    kind = "setup_falling" if case.cell == "cml_latch" else "setup_rising"
    (timing,) = [group for group in verilog.find(pin, "timing") if group["attributes"]["timing_type"] == kind]
    (table,) = verilog.find(timing, "rise_constraint" if case.rises else "fall_constraint")
    slews = [float(value) for value in table["attributes"]["index_1"][0].split(",")]
    (values,) = verilog.values(table)
    return values[slews.index(round(SLEW * 1e9, 6))] * 1e-9


def trial(case, offset, netlist, folder):
    """One copy with the stored bit equal to the old data; the data edge lies offset before the
    clock edge that closes the latch or clocks the flip-flop. True where the output ends on the
    new data."""
    ctx = characterise.context(case.cell, case.corner, folder / "context", netlist)
    recipe = characterise.family(case.cell)
    old = not case.rises
    if case.cell == "cml_latch":
        close = 0.3e-9 + case.phase + abs(offset)
        initial = {case.pin: old, recipe.clock: False}
        events = [(close - case.phase, recipe.clock, True, SLEW), (close, recipe.clock, False, SLEW)]
    else:
        close = 0.3e-9 + 2 * case.cycles * case.phase + abs(offset)
        initial = dict(recipe.held(case.pin), **{case.pin: old, recipe.clock: False})
        events = []
        for cycle in range(case.cycles):
            rise = close - 2 * (case.cycles - cycle) * case.phase
            events += [(rise, recipe.clock, True, SLEW), (rise + case.phase, recipe.clock, False, SLEW)]
        events.append((close, recipe.clock, True, SLEW))
    events.append((close - offset, case.pin, case.rises, SLEW))
    _, tail = characterise.duration(ctx.waveform, SLEW)
    stop = close + abs(offset) + tail + 1.5e-9

    deck = ctx.deck(f"{case.cell} setup of {case.pin} at {case.corner}, converged step")
    copy = deck.add("c0", initial, events, {pin: 1e-15 for pin in recipe.outputs}, ctx.guesses(old))
    waves = deck.run(folder / "run", stop, CONVERGED_STEP)
    difference = waves.differential(copy, recipe.output)
    before = measure.value_at(waves.time, difference, 0.1e-9)
    assert abs(before) > 0.05 and (before > 0) == old, f"{case.name} starts at {before * 1e3:.3g} mV"
    after = float(difference[-1])
    return after * before < 0 and abs(after) > 0.5 * abs(before)


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.name)
def test_setup_holds_at_a_converged_step(case, merged, tmp_path):
    value = table_setup(case)
    netlist = merged(case.cell)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        beyond, short = pool.map(lambda offset, name: trial(case, offset, netlist, tmp_path / name),
                                 (value + MARGIN, value - SHORT), ("beyond", "short"))
    assert not short, f"{case.name} takes the data {SHORT * 1e12:g} ps short of its table ({value * 1e12:.1f} ps)"
    assert beyond, f"{case.name} still fails {MARGIN * 1e12:g} ps beyond its table ({value * 1e12:.1f} ps)"
