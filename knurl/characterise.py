import hashlib
import json
import math
import os
import re
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from knurl import config, measure, ngspice
from knurl import spec as cml_spec
from knurl.benchdeck import (Deck, DeckError, check_netlist, complement, corner_arguments, fixture_operating_point,
                             save)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "char"

SLEWS_NS = (0.02, 0.06, 0.12, 0.22, 0.4)
CONSTRAINT_SLEWS_NS = (0.02, 0.12, 0.4)
LOADS_PF = (0.001, 0.006, 0.016, 0.035, 0.07)

# linear interpolation error, as a share of the value, above which a midpoint joins the table
BEND_SHARE = 0.03
BEND_POINTS = 2

# constraint search: the middle slew's rising data edge is bisected from a bracket of half width
# BRACKET_NS plus BRACKET_EDGE of the driver edge, until the width left is RESOLUTION_NS; signoff
# tries a constraint some ps late and early, so 2 ps is enough. The other slews' rising edge starts
# from a bracket about the middle slew's result, of half width SEED_NS plus SEED_EDGE of the change
# in driver edge, and each falling edge from one of SEED_NS about its rising edge. A bracket that
# misses its boundary is moved by its own width, at most MARCHES times, so the brackets need only
# hold the usual values: constraints of -54 to 69 ps in the extracted cml_latch and cml_dff with
# their own clock buffer, which moved by at most 19 ps from 0.12 to 0.4 ns slews (edges 0.84 ns
# apart) and by 6.0 ps from one data edge to the other. A recipe whose data edges lie further apart
# searches its falling edge as it does the rising one.
BRACKET_NS = 0.075
BRACKET_EDGE = 0.1
RESOLUTION_NS = 0.002
SEED_NS = 0.006
SEED_EDGE = 0.02
MARCHES = 4

# a running history holds the clock away from its idle level and back for this long past each
# edge, as the short steps of the clock arc plan do. The tables hold for clock phases no shorter:
# the master has not settled by then, and the hold of the extracted cml_dff (typ, 20 ps) grows
# from -60 ps at 0.68 ns phases to -33 ps at 0.48 ns and +12 ps at 0.28 ns.
RUNNING_REST_NS = 0.6

# the clock of a running history runs for at least this long before its last cycle, which starts
# each copy from a steady clock: the common source of the A pair of cml_dffand floats while B is
# low and follows the clock for nanoseconds. Twice as long moved no constraint by more than 0.4 ps
# (python3 -m knurl.convergence)
RUNNING_NS = 20.0

# a standing output may move by half its swing (hold); a captured one ends past half its swing
HOLD_SHARE = 0.5
CAPTURE_SHARE = 0.5

# output capacitance of the cell alone, used with the load resistance only to size run windows;
# each window is checked for settling after the run
WINDOW_FARAD = 55e-15
WINDOW_TAUS = 7
SETTLED_SHARE = 0.01
RESOLVE_NS = 1.2
CLOSED_NS = 2.0

# static states of copies with a fixture each: the fixture's 1 us filter must recover from the
# kick that the input edges give VBN, which alone moved the tail current by 0.9%. Steps of 20 ns
# gave the static figures of cml_dff at slow to nine digits of those with 5 ns, in half the time,
# and steps of 50 ns those of cml_dff and cml_dffand to twelve digits of those with 20 ns.
SETTLED_STATIC_NS = 5000.0
SETTLED_STATIC_STEP = 50e-9

# largest time step of the arc, static and bias runs; the source breakpoints set the step along
# each edge. 20 ps moved no delay or slew of the clock arc by more than 0.4 ps against 10 ps, which
# was within 0.2 ps of 2 ps. The tables of both cells made with 50 ps differ from those made with
# 20 ps by at most 1.1 ps (0.5%) in delay, 3.4 ps (1.7%) in slew and 0.1 fJ in energy at both
# corners, and the time is up to a quarter less
LARGEST_STEP = 50e-12

# largest time step of the constraint runs. A setup or hold boundary is a point of regeneration,
# where the outputs part from a difference too small for the truncation error to see, so the
# boundary moves with the step; at 1 ps no constraint moved by more than 0.2 ps from its place at
# 5 ps (python3 -m knurl.convergence)
CONSTRAINT_STEP = 5e-12


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class History:
    """What a constraint copy went through before the clock edge: a stored bit opposite to the data
    held before it, and a clock running at its shortest phases up to the edge rather than a clock
    at rest since the start."""
    opposite: bool = False
    running: bool = False

    @property
    def label(self):
        return " ".join(["opposite" if self.opposite else "same", "running" if self.running else "rested"])


class Sequential:
    """Pins and run plans that a latch and a flip-flop share.

    Every deck starts with the clock at its idle level, and the constraints are taken against
    the edge that leaves it. plan() gives the clock arc run as (name, pin, high, length) steps,
    the output moving in the steps of captures alone, which map each to the sense of the output.
    energies() names the steps written as input pin power and the state they keep, and states()
    gives each static state as its inputs, events and the stored bit at the start. prelude()
    gives what a constraint copy sees before the clock edge after each of the recipe's histories.
    """
    idle = True
    data_arc = True
    isolated = False
    histories = (History(), History(running=True))
    references = ()
    captures = {"open_rise": True, "open_fall": False}
    edges_alike = True
    seed_edge = SEED_EDGE

    @property
    def data_pins(self):
        return (self.data,)

    @property
    def inputs(self):
        return self.data_pins + (self.clock,)

    @property
    def outputs(self):
        return (self.output, complement(self.output))

    def data_pin(self, pin=None):
        """pin, checked against the data pins; the only data pin where none is named."""
        if pin is None:
            if len(self.data_pins) != 1:
                raise CharacteriseError(f"{self.name} has data pins {' '.join(self.data_pins)}; a run must name one")
            return self.data_pins[0]
        if pin not in self.data_pins:
            raise CharacteriseError(f"{self.name} has no data pin {pin}")
        return pin

    def held(self, pin):
        """The other data pins at the levels that let pin alone set the next state."""
        return {}

    def start(self, data_high):
        levels = {pin: data_high for pin in self.data_pins}
        levels[self.clock] = self.idle
        return levels

    def prelude(self, history, old, close, slew, waveform, pin=None):
        """Initial levels, the events before the clock edge at close, and the stored bit at the start
        of a constraint copy whose data pin is old before its own edge.

        A running copy starts from the state of a copy whose clock has run up to that moment (see
        running_point), and its last cycle lies in its own run: the clock leaves its idle level two
        rests before close and returns one rest before it. With the stored bit opposite, the data
        pin holds the stored bit until half way through the first rest and then takes the old data.
        """
        pin = self.data_pin(pin)
        if history not in self.histories:
            raise CharacteriseError(f"{self.name} has no constraint history {history.label}")
        stored = old != history.opposite
        levels = dict(self.start(old), **self.held(pin))
        levels[pin] = old
        if not history.running:
            return levels, [], stored
        rest = quiet_phase(waveform, slew, RUNNING_REST_NS * 1e-9)
        first = close - 2 * rest
        events = [(first, self.clock, not self.idle, slew), (close - rest, self.clock, self.idle, slew)]
        if history.opposite:
            events.append((first + rest / 2, pin, old, slew))
        return dict(levels, **{pin: stored}), events, stored

    def lead_in(self, slew, waveform):
        """Time that a running prelude needs ahead of the clock edge."""
        return 2 * quiet_phase(waveform, slew, RUNNING_REST_NS * 1e-9)

    def first_history(self, kind):
        """The history in which a constraint is searched first; every other is tried at its result."""
        # the histories that set most constraints of the extracted cells at both corners; another
        # choice gives the same tables after more runs
        return History(running=True) if kind == "setup" else History()

    def histories_of(self, kind):
        """The histories whose worst is a constraint of kind."""
        return self.histories

    def energies(self):
        data, clock = self.data, self.clock
        return [(data, "data_rise_closed", "data_fall_closed", f"!{clock}"),
                (clock, "open_quiet", "close_quiet", f"({data}&IQ)|(!{data}&!IQ)")]


@dataclass(frozen=True)
class Latch(Sequential):
    """A latch transparent while enable is high: data to output, and enable rising to output."""
    name: str
    data: str
    enable: str
    output: str

    @property
    def clock(self):
        return self.enable

    def plan(self):
        data, clock = self.data, self.clock
        return [("close", clock, False, "closed"), ("data_rise_closed", data, True, "closed"),
                ("open_rise", clock, True, "long"), ("close_after_rise", clock, False, "closed"),
                ("data_fall_closed", data, False, "closed"), ("open_fall", clock, True, "long"),
                ("close_quiet", clock, False, "short"), ("open_quiet", clock, True, "short")]

    def states(self, slew):
        data, clock = self.data, self.clock
        return {
            f"{clock}&!{data}&!IQ": ({data: False, clock: True}, [], False),
            f"{clock}&{data}&IQ": ({data: True, clock: True}, [], True),
            f"!{clock}&{data}&!IQ": ({data: False, clock: True},
                                     [(0.3e-9, clock, False, slew), (1.0e-9, data, True, slew)], False),
            f"!{clock}&!{data}&IQ": ({data: True, clock: True},
                                     [(0.3e-9, clock, False, slew), (1.0e-9, data, False, slew)], True),
        }


@dataclass(frozen=True)
class FlipFlop(Sequential):
    """A master-slave flip-flop that takes data on the rising edge of clock.

    Every deck starts with the clock low, where the master follows the data and the slave holds
    the state that the output guesses give.
    """
    name: str
    data: str
    clock: str
    output: str
    idle = False
    data_arc = False
    isolated = True
    # the master decides on the clock edge, but a slave that flips kicks the master's outputs
    # through its data pair, and the floating common sources of both latches remember how the
    # clock has run; constraints are the worst of these histories (see histories_of)
    histories = tuple(History(opposite, running) for running in (False, True) for opposite in (False, True))
    # the supply current settles for nanoseconds after a clock edge, and after the start too, whose
    # held outputs miss the levels of the slow corner by about 30 mV; each quiet clock edge is therefore
    # taken against a copy that stops just before it
    references = ("open_quiet", "close_quiet")

    @property
    def next_state(self):
        return self.data

    def first_history(self, kind):
        return History(running=True) if kind == "setup" else History(opposite=True)

    def histories_of(self, kind):
        # with the stored bit equal to the old data, the slave passes the bit that it holds as the
        # master closes; a slave that flips pulls the master's outputs together through its data
        # pair just as the master regenerates, so a hold is not worst with the bit equal. Every
        # hold of cml_dff and cml_dffand works with the bit equal two resolution steps short of its
        # table, at both corners and every constraint slew (python3 -m knurl.convergence)
        if kind == "hold":
            return tuple(history for history in self.histories if history.opposite)
        return self.histories

    def plan(self):
        data, clock = self.data, self.clock
        # the clock rises and falls once before the first captured edge, so that both edges
        # that move the output follow the same history of clock and data
        return [("open_quiet", clock, True, "closed"), ("close_quiet", clock, False, "closed"),
                ("data_rise_closed", data, True, "closed"), ("open_rise", clock, True, "long"),
                ("close_after_rise", clock, False, "closed"), ("data_fall_closed", data, False, "closed"),
                ("open_fall", clock, True, "long"), ("data_rise_held", data, True, "short"),
                ("data_fall_held", data, False, "short")]

    def energies(self):
        return Sequential.energies(self) + [(self.data, "data_rise_held", "data_fall_held", self.clock)]

    def states(self, slew):
        data, clock = self.data, self.clock
        return {
            f"{clock}&{data}&IQ": ({data: False, clock: False},
                                   [(0.3e-9, data, True, slew), (1.0e-9, clock, True, slew)], False),
            f"{clock}&!{data}&!IQ": ({data: True, clock: False},
                                     [(0.3e-9, data, False, slew), (1.0e-9, clock, True, slew)], True),
            f"!{clock}&{data}&!IQ": ({data: False, clock: False}, [(0.3e-9, data, True, slew)], False),
            f"!{clock}&!{data}&IQ": ({data: True, clock: False}, [(0.3e-9, data, False, slew)], True),
        }


@dataclass(frozen=True)
class AndFlipFlop(FlipFlop):
    """A flip-flop that takes the AND of two data pins, data and side, on the rising edge of clock.

    The constraints of each pin are taken with the other held high. The output falls in three
    side states, each captured once in the clock arc plan, and the tables take the slowest.
    """
    side: str = "B"
    # side rising reaches M through the pair above it, and falling through its own drain: in the
    # extracted cml_dffand at typ the side's setup is 26 ps with the data rising and 2 ps with it
    # falling at 120 ps slews, and 41 and -33 ps at 400 ps. Its constraints move by up to 28 ps from
    # 120 to 20 ps slews (edges 0.3 ns apart) and 37 ps to 400 ps, which brackets of 0.02 of the
    # edge's change miss and brackets of 0.08 hold
    edges_alike = False
    seed_edge = 0.08
    captures = {"open_rise": True, "open_fall": False, "open_rise_again": True, "open_fall_side": False,
                "open_rise_last": True, "open_fall_both": False}

    @property
    def data_pins(self):
        return (self.data, self.side)

    @property
    def next_state(self):
        return f"({self.data}&{self.side})"

    def held(self, pin):
        return {other: True for other in self.data_pins if other != self.data_pin(pin)}

    def start(self, data_high):
        return dict(self.held(self.data), **{self.data: data_high, self.clock: False})

    def plan(self):
        data, side, clock = self.data, self.side, self.clock
        # a step whose energy is taken, and every capture, follows a closed step. Short steps before
        # the other captures moved no delay of the extracted cell by more than 0.25 ps, but a short
        # step before the side's edges moved their energy by 13%
        return [("open_quiet", clock, True, "closed"), ("close_quiet", clock, False, "closed"),
                ("data_rise_closed", data, True, "closed"), ("open_rise", clock, True, "long"),
                ("close_after_rise", clock, False, "closed"), ("data_fall_closed", data, False, "closed"),
                ("open_fall", clock, True, "long"), ("close_after_fall", clock, False, "short"),
                ("data_rise_again", data, True, "closed"), ("open_rise_again", clock, True, "long"),
                ("close_after_rise_again", clock, False, "closed"), ("side_fall_closed", side, False, "closed"),
                ("open_fall_side", clock, True, "long"), ("close_after_fall_side", clock, False, "closed"),
                ("side_rise_closed", side, True, "closed"), ("open_rise_last", clock, True, "long"),
                ("close_after_rise_last", clock, False, "short"), ("data_fall_last", data, False, "short"),
                ("side_fall_blocked", side, False, "closed"), ("open_fall_both", clock, True, "long"),
                ("data_rise_held", data, True, "short"), ("data_fall_held", data, False, "short"),
                ("side_rise_held", side, True, "short"), ("side_fall_held", side, False, "short")]

    def energies(self):
        data, side, clock = self.data, self.side, self.clock
        return [(data, "data_rise_closed", "data_fall_closed", f"!{clock}&{side}"),
                (side, "side_rise_closed", "side_fall_closed", f"!{clock}&{data}"),
                (clock, "open_quiet", "close_quiet", f"({data}&{side}&IQ)|(!{data}&!IQ)|(!{side}&!IQ)"),
                (data, "data_rise_held", "data_fall_held", clock), (side, "side_rise_held", "side_fall_held", clock)]

    def states(self, slew):
        data, side, clock = self.data, self.side, self.clock
        return {
            f"{clock}&{data}&{side}&IQ": ({data: False, side: True, clock: False},
                                          [(0.3e-9, data, True, slew), (1.0e-9, clock, True, slew)], False),
            f"{clock}&!{data}&{side}&!IQ": ({data: True, side: True, clock: False},
                                            [(0.3e-9, data, False, slew), (1.0e-9, clock, True, slew)], True),
            f"!{clock}&{data}&{side}&!IQ": ({data: False, side: True, clock: False}, [(0.3e-9, data, True, slew)],
                                            False),
            f"!{clock}&!{data}&{side}&IQ": ({data: True, side: True, clock: False}, [(0.3e-9, data, False, slew)],
                                            True),
            f"{clock}&!{data}&!{side}&!IQ": ({data: False, side: True, clock: False},
                                             [(0.3e-9, side, False, slew), (1.0e-9, clock, True, slew)], True),
            f"!{clock}&{data}&!{side}&IQ": ({data: True, side: True, clock: False}, [(0.3e-9, side, False, slew)],
                                            True),
        }


CELLS = {
    "cml_latch": Latch(name="cml_latch", data="D", enable="CK", output="Q"),
    "cml_dff": FlipFlop(name="cml_dff", data="D", clock="CK", output="Q"),
    "cml_dffand": AndFlipFlop(name="cml_dffand", data="A", clock="CK", output="Q", side="B"),
}


def family(cell):
    if cell not in CELLS:
        raise CharacteriseError(f"no characterisation recipe for cell {cell}")
    return CELLS[cell]


class IsolatedDeck(Deck):
    """A deck whose copies each have a bias fixture of their own and start from held outputs.

    Switching tails kick VBN through their drain capacitance, and the fixture's filter takes
    microseconds to recover. Five flip-flops on one fixture moved VBN by 5 mV over a clock arc
    run, against 1 mV for one alone, which set the slew of a falling output apart by 10%.
    A slave that holds its state at the start has two stable points and a balanced one; from a
    nodeset alone ngspice can fall back to gmin stepping and end on the balanced point, so the
    outputs are held at their guesses while the operating point is found.

    points, where given, gives the nodes inside a copy alone at its input levels and held outputs,
    which then start every such copy. ngspice finds the operating point without gmin stepping:
    a constraint run of four copies of cml_dffand took half the time, and no node moved by more
    than 2 nV at its end.
    """

    def __init__(self, *arguments, points=None):
        super().__init__(*arguments)
        self.shared_nodes = dict(self.fixture_nodes)
        self.points = points

    def own(self, node, instance):
        """A fixture node as the copy's own: a net of the fixture, or a node inside one of its subcircuits."""
        top, dot, inner = node.partition(".")
        return f"{top}_{instance.name}{dot}{inner}"

    def nets(self):
        return {node for node in self.shared_nodes if "." not in node}

    def fixture(self):
        lines = super().fixture()
        if len(self.instances) < 2:
            return lines
        nets = self.nets()
        return [" ".join([self.own(words[0], instance)]
                         + [self.own(word, instance) if word in nets else word for word in words[1:]])
                for instance in self.instances for words in (line.split() for line in lines)]

    def render(self, stop, largest_step, data_file="wave.txt"):
        if len(self.instances) > 1:
            self.fixture_nodes = {self.own(node, instance): value for instance in self.instances
                                  for node, value in self.shared_nodes.items()}
        try:
            lines = super().render(stop, largest_step, data_file).split("\n")
        finally:
            self.fixture_nodes = dict(self.shared_nodes)
        if len(self.instances) > 1:
            nets = self.nets()
            for instance in self.instances:
                found = [index for index, line in enumerate(lines) if line.startswith(f"x{instance.name} ")]
                if len(found) != 1:
                    raise CharacteriseError(f"deck {self.title} has {len(found)} lines for copy {instance.name}")
                lines[found[0]] = " ".join(self.own(word, instance) if word in nets else word
                                           for word in lines[found[0]].split())

        # a copy with a stored state is held at it by the base deck's .ic line
        started = [instance for instance in self.instances if instance.state is None]
        held = [f"v({instance.node(pin)})={value:.6g}" for instance in started
                for pin, value in sorted(instance.guesses.items())]
        inner = []
        if self.points is not None:
            for instance in started:
                inner += [f"v(x{instance.name}.{node})={value:.9g}"
                          for node, value in sorted(self.points(instance.initial, instance.guesses).items())]
        if held or inner:
            found = [index for index, line in enumerate(lines) if line.startswith(".nodeset ")]
            if len(found) != 1:
                raise CharacteriseError(f"deck {self.title} has {len(found)} nodeset lines, not one")
            kept = [word for word in lines[found[0]].split()[1:] if word not in held] + inner
            lines[found[0]:found[0] + 1] = ([".nodeset " + " ".join(kept)] if kept else []) + \
                ([".ic " + " ".join(held)] if held else [])
        return "\n".join(lines)

    def fixture_share(self):
        """Share of the fixture supply's power that belongs to one copy."""
        return 1 / max(1, len(self.instances))


@dataclass
class Context:
    cell: str
    corner: object
    setup: object
    netlist: Path
    includes: list
    waveform: list
    folder: Path
    swing: float
    fixture_nodes: dict

    def deck(self, title):
        recipe = family(self.cell)
        arguments = (title, self.setup, self.corner, self.netlist, self.includes, self.waveform, recipe.inputs,
                     recipe.outputs, self.fixture_nodes)
        if recipe.isolated:
            return IsolatedDeck(*arguments, points=lambda initial, guesses: operating_point(self, initial, guesses))
        return Deck(*arguments)

    def guesses(self, state_high):
        """Starting voltages of the outputs for a stored state."""
        recipe = family(self.cell)
        high, low = self.corner.vdd, self.corner.vdd - self.swing
        true_out, false_out = recipe.outputs
        return {true_out: high if state_high else low, false_out: low if state_high else high}


FIXTURES = {}
POINTS = {}


def kept_point(ctx, key, compute):
    """A point found once and kept in the context's folder for the other workers."""
    if key in POINTS:
        return POINTS[key]
    path = ctx.folder / "points" / f"{hashlib.sha1(key.encode()).hexdigest()[:16]}.json"
    if path.is_file():
        POINTS[key] = json.loads(path.read_text())
        return POINTS[key]
    found = compute(path.parent / f"run_{os.getpid()}_{path.stem}")
    path.parent.mkdir(parents=True, exist_ok=True)
    written = path.with_suffix(f".{os.getpid()}")
    written.write_text(json.dumps(found, sort_keys=True))
    os.replace(written, path)
    POINTS[key] = found
    return found


def point_deck(ctx, title):
    """An empty deck for one copy of the cell alone, with a fixture of its own."""
    recipe = family(ctx.cell)
    return IsolatedDeck(f"{ctx.cell} {title} at {ctx.corner.name}", ctx.setup, ctx.corner, ctx.netlist,
                        ctx.includes, ctx.waveform, recipe.inputs, recipe.outputs, ctx.fixture_nodes)


def control_lines(deck, lines):
    """Indices of the tran and wrdata lines of a rendered deck, which a point run replaces."""
    control = [index for index, line in enumerate(lines) if line.startswith(("tran ", "wrdata "))]
    if len(control) != 2:
        raise CharacteriseError(f"deck {deck.title} has {len(control)} tran and wrdata lines, not two")
    return control


def operating_point(ctx, initial, guesses):
    """Nodes inside one copy of the cell alone, its inputs at the levels initial and its outputs held
    at guesses, as {node: volts}."""
    key = repr((ctx.cell, ctx.corner.name, str(ctx.netlist), sorted(initial.items()),
                sorted((pin, round(value, 9)) for pin, value in guesses.items())))

    def compute(folder):
        deck = point_deck(ctx, "operating point")
        instance = deck.add("p", initial, guesses=guesses)
        lines = deck.render(1e-12, LARGEST_STEP).split("\n")
        tran, write = control_lines(deck, lines)
        lines[tran], lines[write] = "op", "print all"
        output = ngspice.run("\n".join(lines), folder)
        prefix = f"x{instance.name}."
        found = {}
        for line in output.splitlines():
            match = re.match(r"^\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match and match.group(1).startswith(prefix):
                found[match.group(1)[len(prefix):]] = float(match.group(2))
        if not found:
            raise CharacteriseError(f"the operating point of {ctx.cell} gives no inner node: see {folder}/run.log")
        return found

    return kept_point(ctx, key, compute)


def running_cycles(rest, running_ns):
    return max(1, math.ceil(running_ns * 1e-9 / (2 * rest) - 1e-9))


def running_point(ctx, initial, stored, slew, first, step=CONSTRAINT_STEP, running_ns=RUNNING_NS):
    """The state of one copy of the cell alone whose clock has run for at least running_ns at the
    shortest phases, its other inputs at the levels initial and its stored bit stored, as
    {"outputs": {pin: V}, "inner": {node: V}}: the state at the moment first before the clock next
    leaves its idle level, so that a copy started from it and clocked at first runs on at the same
    phases."""
    recipe = family(ctx.cell)
    rest = quiet_phase(ctx.waveform, slew, RUNNING_REST_NS * 1e-9)
    lead, tail = duration(ctx.waveform, slew)
    if not -lead <= first < rest - tail:
        raise CharacteriseError(f"a running copy clocked {first * 1e12:.4g} ps after its start leaves no room "
                                f"for the last edge before it ({(rest - tail) * 1e12:.4g} ps)")
    key = repr(("running", ctx.cell, ctx.corner.name, str(ctx.netlist), sorted(initial.items()), stored,
                round(slew * 1e15), round(first * 1e15), step, running_ns))

    def compute(folder):
        start = 0.3e-9 - lead
        cycles = running_cycles(rest, running_ns)
        events = []
        for cycle in range(cycles):
            events += [(start + 2 * cycle * rest, recipe.clock, not recipe.idle, slew),
                       (start + (2 * cycle + 1) * rest, recipe.clock, recipe.idle, slew)]
        stop = start + 2 * cycles * rest - first
        deck = point_deck(ctx, "running clock")
        instance = deck.add("p", initial, events, {pin: LOADS_PF[0] * 1e-12 for pin in recipe.outputs},
                            ctx.guesses(stored))
        lines = deck.render(stop, step).split("\n")
        tran, write = control_lines(deck, lines)
        # only the last points are kept, from which the state is read
        lines[tran] = f"tran 1e-12 {stop:.9e} {stop - step:.9e} {step:.4e}"
        lines[write:write + 1] = ["set filetype=ascii", "write running.raw"]
        ngspice.run("\n".join(lines), folder)
        values = ngspice.last_point(folder / "running.raw")
        outputs = {pin: values.get(f"v({instance.node(pin)})") for pin in recipe.outputs}
        prefix = f"v(x{instance.name}."
        inner = {name[len(prefix):-1]: value for name, value in values.items()
                 if name.startswith(prefix) and name.endswith(")") and "#" not in name}
        if None in outputs.values() or not inner:
            raise CharacteriseError(f"the running clock of {ctx.cell} leaves no state of its outputs and inner "
                                    f"nodes: see {folder}/run.log")
        difference = outputs[recipe.output] - outputs[complement(recipe.output)]
        if abs(difference) < 0.05 or (difference > 0) != stored:
            raise CharacteriseError(f"the running clock of {ctx.cell} ends with the stored bit lost "
                                    f"({difference * 1e3:.3g} mV): see {folder}/run.log")
        return {"outputs": outputs, "inner": inner}

    return kept_point(ctx, key, compute)


def context(cell, corner_name, folder, netlist=None):
    spec = cml_spec.load()
    corner = spec.corner(corner_name)
    data = config.load()
    setup = config.cell(cell, data)
    netlist = Path(netlist or ROOT / "build" / "extracted" / f"{cell}.spice")
    check_netlist(netlist, cell, setup.ports)
    includes = config.includes(data)
    key = (cell, corner_name, str(folder))
    if key not in FIXTURES:
        FIXTURES[key] = fixture_operating_point(setup, corner, includes, Path(folder) / f"fixture_{os.getpid()}")
    return Context(cell=cell, corner=corner, setup=setup, netlist=netlist, includes=includes,
                   waveform=config.waveform(data), folder=Path(folder), swing=spec.target_swing_mv / 1000,
                   fixture_nodes=FIXTURES[key])


def duration(waveform, slew):
    shape = measure.scaled_waveform(waveform, slew)
    return shape[0][0], shape[-1][0]


def load_ohm():
    spec = cml_spec.load()
    return spec.target_swing_mv / spec.i0_ua * 1e3


def phase(waveform, slew, load):
    lead, tail = duration(waveform, slew)
    return 0.3e-9 + (tail - lead) + WINDOW_TAUS * load_ohm() * (WINDOW_FARAD + load)


def quiet_phase(waveform, slew, rest=0.6e-9):
    lead, tail = duration(waveform, slew)
    return rest + (tail - lead)


def settled(waves, instance, pin, start, stop, swing):
    """The output may move no more than a small share of swing over the last tenth of the window."""
    time_axis = waves.time
    tail = stop - 0.1 * (stop - start)
    value = waves.voltage(instance, pin)
    inside = (time_axis >= tail) & (time_axis <= stop)
    drift = float(np.ptp(value[inside])) if np.any(inside) else math.inf
    if drift > SETTLED_SHARE * swing:
        raise CharacteriseError(f"{pin} of instance {instance.name} still moves {drift * 1e3:.3g} mV at the end of "
                                f"its window; lengthen the window")


def edge_energy(waves, instance, start, stop):
    """Energy from the supplies over a window beyond the static power at its start."""
    power = waves.supply_power(instance)
    static = measure.value_at(waves.time, power, start)
    return measure.integral(waves.time, power - static, start, stop)


def edge_charge(waves, instance, pin, start, stop):
    """Charge that an input source delivers over a window."""
    return -measure.integral(waves.time, waves.current(instance, pin), start, stop)


# arcs

def data_arc_run(ctx, slew, loads, sessions=None):
    """Data edges with the latch transparent: one rising and one falling edge of the data pair."""
    recipe = family(ctx.cell)
    lead, _ = duration(ctx.waveform, slew)
    length = phase(ctx.waveform, slew, max(loads))
    first = -lead + 0.2e-9
    second = first + length
    stop = second + length
    deck = ctx.deck(f"{ctx.cell} {recipe.data} to {recipe.output} at {ctx.corner.name}, slew {slew * 1e12:g} ps")
    for index, load in enumerate(loads):
        deck.add(f"l{index}", recipe.start(False),
                 [(first, recipe.data, True, slew), (second, recipe.data, False, slew)],
                 {pin: load for pin in recipe.outputs}, ctx.guesses(False))
    waves = deck.run(ctx.folder / f"data_{slew * 1e12:g}ps", stop, LARGEST_STEP, sessions)
    windows = [(first + lead - 0.05e-9, second + lead - 0.05e-9, True), (second + lead - 0.05e-9, stop, False)]
    return measure_arcs(ctx, waves, deck, windows, recipe.data, loads, slew)


def clock_arc_run(ctx, slew, loads, sessions=None):
    """Clock edges that move the output, and the input edges of the recipe's plan that leave it standing."""
    recipe = family(ctx.cell)
    lead, _ = duration(ctx.waveform, slew)
    # the data pair's common source floats while the pair is switched off and drifts for
    # nanoseconds, so the opening delay depends on how long ago the clock and the data moved
    lengths = {"long": phase(ctx.waveform, slew, max(loads)), "short": quiet_phase(ctx.waveform, slew),
               "closed": quiet_phase(ctx.waveform, slew, CLOSED_NS * 1e-9)}
    moment = 0.2e-9 - lead
    events, windows, quiet_pins, earlier = [], {}, {}, {}
    for name, pin, high, length in recipe.plan():
        earlier[name] = list(events)
        events.append((moment, pin, high, slew))
        windows[name] = (moment + lead - 0.05e-9, moment + lengths[length] + lead - 0.05e-9)
        if name not in recipe.captures:
            quiet_pins[name] = pin
        moment += lengths[length]
    stop = moment
    title = f"{ctx.cell} {recipe.clock} to {recipe.output} at {ctx.corner.name}, slew {slew * 1e12:g} ps"
    captures = [windows[name] + (True,) for name in recipe.captures]
    # the steps after the last capture are taken at the first load alone, so where each copy has a
    # fixture of its own the other loads go to a deck that stops with the last capture's window
    alone = loads[:1] if recipe.isolated else loads
    deck = ctx.deck(title)
    for index, load in enumerate(alone):
        deck.add(f"l{index}", recipe.start(False), events, {pin: load for pin in recipe.outputs}, ctx.guesses(False))
    waves = deck.run(ctx.folder / f"clock_{slew * 1e12:g}ps", stop, LARGEST_STEP, sessions)
    arcs = measure_arcs(ctx, waves, deck, captures, recipe.clock, alone, slew)
    if len(loads) > len(alone):
        end = max(window[1] for window in captures)
        others = ctx.deck(f"{title}, other loads")
        for index, load in enumerate(loads[len(alone):], len(alone)):
            others.add(f"l{index}", recipe.start(False), [event for event in events if event[0] < end],
                       {pin: load for pin in recipe.outputs}, ctx.guesses(False))
        other_waves = others.run(ctx.folder / f"clock_{slew * 1e12:g}ps_loads", end, LARGEST_STEP, sessions)
        arcs["rows"] += measure_arcs(ctx, other_waves, others, captures, recipe.clock, loads[len(alone):],
                                     slew)["rows"]

    # a referenced step is taken on a copy of the first load against a copy that stops before it,
    # in a deck that ends with the last referenced window; the flip-flop's come first in its plan,
    # so these copies do not run alongside the loads to the end of it
    reference_energy = {}
    if recipe.references:
        last = max(windows[name][1] for name in recipe.references)
        early = ctx.deck(f"{title}, referenced steps")
        loaded = {pin: loads[0] for pin in recipe.outputs}
        measured = early.add("q", recipe.start(False), [event for event in events if event[0] < last], loaded,
                             ctx.guesses(False))
        references = {name: early.add(f"r{index}", recipe.start(False), earlier[name], loaded, ctx.guesses(False))
                      for index, name in enumerate(recipe.references)}
        early_waves = early.run(ctx.folder / f"clock_{slew * 1e12:g}ps_referenced", last, LARGEST_STEP, sessions)
        reference_energy = {name: edge_energy(early_waves, measured, *windows[name])
                            - edge_energy(early_waves, reference, *windows[name])
                            for name, reference in references.items()}

    # the input pins alone, with the outputs standing, at the first load
    instance = deck.instances[0]
    quiet = {}
    for name, pin in quiet_pins.items():
        start, end = windows[name]
        energy = reference_energy[name] if name in reference_energy else edge_energy(waves, instance, start, end)
        quiet[name] = {"energy": energy,
                       "charge": {side: edge_charge(waves, instance, side, start, end)
                                  for side in (pin, complement(pin))},
                       "step": level_step(deck, pin)}
    arcs["quiet"] = quiet
    return arcs


def level_step(deck, pin):
    return deck.level(pin, True) - deck.level(pin, False)


def measure_arcs(ctx, waves, deck, windows, related, loads, slew):
    """Delay, slew and energy of each output edge in each window, for every load instance."""
    recipe = family(ctx.cell)
    true_out, false_out = recipe.outputs
    level = (deck.level(related, True) + deck.level(related, False)) / 2
    vdd = ctx.corner.vdd
    rows = []
    for instance, load in zip(deck.instances, loads):
        row = {"load_pf": round(load * 1e12, 6), "edges": []}
        for start, stop, related_rises in windows:
            source = waves.voltage(instance, related)
            result = {"related_rises": related_rises}
            for pin in (true_out, false_out):
                found = measure.edge(waves.time, source, waves.voltage(instance, pin), level, related_rises,
                                     start, stop)
                settled(waves, instance, pin, start, stop, found["swing"])
                result[pin] = found
            # as signoff counts it, the load's C VDD^2 of the output that rises in this edge is taken off
            result["energy"] = edge_energy(waves, instance, start, stop) - load * vdd ** 2
            result["charge"] = {side: edge_charge(waves, instance, side, start, stop)
                                for side in (related, complement(related))}
            result["step"] = level_step(deck, related)
            row["edges"].append(result)
        rows.append(row)
    return {"slew_ns": round(slew * 1e9, 6), "related": related, "rows": rows}


# constraints

@dataclass(frozen=True)
class Trial:
    """One copy of a constraint run: its data edge lies offset before (setup) or after (hold) the clock edge.

    pin is the data pin that moves, and may be left out for a recipe of one data pin.
    """
    kind: str
    data_rises: bool
    slew: float
    offset: float
    history: History
    pin: str = None


def constraint_timing(ctx, trials):
    """The clock edge and the end of a constraint deck that holds every one of trials."""
    recipe = family(ctx.cell)
    if not trials:
        raise CharacteriseError("a constraint deck with no trial")
    widest = max(trial.slew for trial in trials)
    lead, tail = duration(ctx.waveform, widest)
    reach = max(abs(trial.offset) for trial in trials)
    lead_in = max([recipe.lead_in(trial.slew, ctx.waveform) for trial in trials if trial.history.running], default=0.0)
    close = 0.3e-9 - lead + max(reach, lead_in)
    return close, close + reach + (tail - lead) + RESOLVE_NS * 1e-9


def constraint_run(ctx, trials, folder, timing=None, sessions=None, step=CONSTRAINT_STEP, running_ns=RUNNING_NS):
    """One step of the constraint searches: one copy of the cell for each trial.

    The clock leaves its idle level at the same moment in every copy, closing a latch or
    clocking a flip-flop; timing, where given, sets that moment and the end of the run in place
    of the trials' own. A copy of a running history starts from the state of its running clock.
    A copy works where its output ends at the data it must take, the new data (setup) or the old
    (hold): an output that must flip ends past CAPTURE_SHARE of its swing on the other side, and
    one that must stand moves by no more than HOLD_SHARE of it.
    """
    recipe = family(ctx.cell)
    own = constraint_timing(ctx, trials)
    close, stop = timing or own
    if close < own[0] or stop < own[1]:
        raise CharacteriseError(f"a constraint deck clocked at {close:.4g} s and ending at {stop:.4g} s cannot hold "
                                f"trials that need {own[0]:.4g} and {own[1]:.4g} s")
    pins = [recipe.data_pin(trial.pin) for trial in trials]
    deck = ctx.deck(f"{ctx.cell} setup and hold of {' and '.join(sorted(set(pins)))} at {ctx.corner.name}")
    expected = []
    for index, (trial, pin) in enumerate(zip(trials, pins)):
        old = not trial.data_rises
        initial, events, stored = recipe.prelude(trial.history, old, close, trial.slew, ctx.waveform, pin)
        moment = close - trial.offset if trial.kind == "setup" else close + trial.offset
        events = events + [(close, recipe.clock, not recipe.idle, trial.slew),
                           (moment, pin, trial.data_rises, trial.slew)]
        state = None
        if trial.history.running:
            first = close - recipe.lead_in(trial.slew, ctx.waveform)
            state = running_point(ctx, initial, stored, trial.slew, first, step, running_ns)
        deck.add(f"c{index}", initial, events, {output: LOADS_PF[0] * 1e-12 for output in recipe.outputs},
                 ctx.guesses(stored), state)
        expected.append((stored, trial.data_rises if trial.kind == "setup" else old))
    waves = deck.run(folder, stop, step, sessions)
    start = 0.1e-9
    verdicts = []
    for instance, (stored, taken) in zip(deck.instances, expected):
        difference = waves.differential(instance, recipe.output)
        before = measure.value_at(waves.time, difference, start)
        swing = abs(before)
        if swing < 0.05:
            raise CharacteriseError(f"instance {instance.name} starts with no output swing ({swing * 1e3:.3g} mV)")
        if (before > 0) != stored:
            raise CharacteriseError(f"instance {instance.name} starts in the wrong state")
        if taken != stored:
            after = float(difference[-1])
            verdicts.append(after * before < 0 and abs(after) > CAPTURE_SHARE * swing)
        else:
            # each output swings by the magnitude of the differential level
            moves = max(measure.excursion(waves.time, waves.voltage(instance, pin), start, stop, swing)
                        for pin in recipe.outputs)
            verdicts.append(moves <= HOLD_SHARE)
    return verdicts


def worst(found):
    """The largest of the values that the histories give for one constraint, and the history that gave it.

    A larger setup or hold is the more demanding one, whatever its sign.
    """
    if not found:
        raise CharacteriseError("a constraint with no history")
    for label, value in found.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CharacteriseError(f"constraint of history {label} is {value}")
    label = max(found, key=lambda name: found[name])
    return found[label], label


def history_named(recipe, label, kind=None):
    for history in recipe.histories if kind is None else recipe.histories_of(kind):
        if history.label == label:
            return history
    raise CharacteriseError(f"{recipe.name} has no {kind or 'constraint'} history {label}")


def edge_length(waveform, slew):
    lead, tail = duration(waveform, slew)
    return tail - lead


def seeded_bracket(ctx, slew, value, seed_slew):
    """A bracket about a value found at another slew, or for the other data edge at this one."""
    if not math.isfinite(value):
        raise CharacteriseError(f"a constraint seed is {value}")
    moved = abs(edge_length(ctx.waveform, slew) - edge_length(ctx.waveform, seed_slew))
    half = SEED_NS * 1e-9 + family(ctx.cell).seed_edge * moved
    return measure.Bracket(value - half, value + half)


def described(key):
    pin, kind, rises = key
    return f"{kind} search of {pin} with the data {'rising' if rises else 'falling'}"


def seed_of(seeds, key):
    """Value (s), slew (s) and history of the seed entry of one (pin, kind, data_rises) search."""
    entry = seeds.get(key)
    if entry is None:
        raise CharacteriseError(f"no seed for the {described(key)}")
    if len(entry.get("slews_ns", [])) != 1 or len(entry.get("values_ns", [])) != 1 or "worst" not in entry:
        raise CharacteriseError(f"the seed of the {described(key)} is not one value at one slew in its worst history")
    return entry["values_ns"][0] * 1e-9, entry["slews_ns"][0] * 1e-9, entry["worst"]


class ConstraintSearch:
    """The searches of one cell at one slew, a step at a time. A copy among others takes the time
    steps of every copy's edges, so each trial runs as a deck of one copy, in the kept circuit of its
    data pin, data edge and history that the searches of setup and hold share. The trials of a step
    with one sense of data edge and the clock at rest share the moment of the clock edge and the end
    of the run, set by the trial farthest from the edge, and so do the running ones, which run
    through the last cycle: at 400 ps slews that is 6.6 ns against 2.9 ns.

    step, running_ns and resolution stand in for the characteriser's own in a study of their effect."""

    def __init__(self, ctx, slew, sessions=None, step=CONSTRAINT_STEP, running_ns=RUNNING_NS,
                 resolution=RESOLUTION_NS * 1e-9, folder=None):
        self.ctx = ctx
        self.slew = slew
        self.recipe = family(ctx.cell)
        self.folder = Path(folder or ctx.folder / f"constraint_{slew * 1e12:g}ps")
        self.sessions = sessions
        self.step = step
        self.running_ns = running_ns
        self.resolution = resolution
        self.count = 0

    def run(self, trials):
        if len({trial.data_rises for trial in trials}) != 1:
            raise CharacteriseError("a constraint deck must hold one sense of data edge")
        verdicts = [None] * len(trials)
        for running in (False, True):
            chosen = [index for index, trial in enumerate(trials) if trial.history.running == running]
            if not chosen:
                continue
            self.count += 1
            timing = constraint_timing(self.ctx, [trials[index] for index in chosen])
            for index in chosen:
                (verdicts[index],) = constraint_run(self.ctx, [trials[index]],
                                                    self.folder / f"step{self.count:02d}" / f"c{index}", timing,
                                                    self.sessions, self.step, self.running_ns)
        return verdicts

    def trial(self, key, offset, history):
        pin, kind, rises = key
        return Trial(kind, rises, self.slew, offset, history, pin)

    def search(self, keys, histories, brackets):
        """Passing ends of searches of (pin, kind, data_rises) keys, each in one history, from its bracket."""
        passing = [None] * len(keys)
        for rises in (True, False):
            chosen = [index for index, key in enumerate(keys) if key[2] == rises]
            if not chosen:
                continue

            def evaluate(offsets):
                active = [index for index, offset in zip(chosen, offsets) if offset is not None]
                found = dict(zip(active, self.run([self.trial(keys[index], offset, histories[index])
                                                   for index, offset in zip(chosen, offsets)
                                                   if offset is not None])))
                return [found.get(index) for index in chosen]

            ends = measure.march_search(evaluate, [brackets[index] for index in chosen], self.resolution, MARCHES)
            for index, (_, value) in zip(chosen, ends):
                passing[index] = value
        return passing

    def worst_of_histories(self, found):
        """Each found value tried in the recipe's other histories, in one run for each data edge; any
        history that fails there is searched upward from it, and the entry takes the largest."""
        checks, verdicts = [], []
        for rises in dict.fromkeys(key[2] for key in found):
            trials = []
            for key, (value, searched) in found.items():
                if key[2] != rises:
                    continue
                others = [history for history in self.recipe.histories_of(key[1]) if history != searched]
                checks += [(key, history) for history in others]
                trials += [self.trial(key, value, history) for history in others]
            if trials:
                verdicts += self.run(trials)
        failed = [(key, history) for (key, history), works in zip(checks, verdicts) if not works]
        upward = self.search([key for key, _ in failed], [history for _, history in failed],
                             [measure.Bracket(found[key][0], found[key][0] + 2 * SEED_NS * 1e-9, failing_tried=True)
                              for key, _ in failed]) if failed else []

        entries = []
        for key, (value, searched) in found.items():
            values = {searched.label: value}
            values.update({history.label: later for (other, history), later in zip(failed, upward) if other == key})
            largest, label = worst(values)
            entries.append({"pin": key[0], "kind": key[1], "data_rises": key[2],
                            "slews_ns": [round(self.slew * 1e9, 6)], "values_ns": [largest * 1e9], "worst": label,
                            "searched": {name: values[name] * 1e9 for name in sorted(values)},
                            "checked": sorted(history.label for (other, history) in checks
                                              if other == key and history.label not in values)})
        return entries


CONSTRAINT_KEYS = [(kind, rises) for rises in (True, False) for kind in ("setup", "hold")]


def constraint_keys(recipe):
    """(pin, kind, data_rises) of every search of a recipe."""
    return [(pin, kind, rises) for pin in recipe.data_pins for kind, rises in CONSTRAINT_KEYS]


def search_key(entry):
    return entry["pin"], entry["kind"], entry["data_rises"]


def constraint_search(ctx, slew, seeds=None, sessions=None):
    """Setup and hold of both data edges of every data pin at one slew, each the worst of the
    recipe's histories.

    Without seeds, the rising data edge is bisected over the whole bracket, in the
    recipe's first history for each kind. seeds maps search keys to the entries of a neighbouring
    slew; the rising edge then starts from a bracket about its seed, in the history that was worst
    there. The falling edge starts from a narrow bracket about the rising edge's result, or where
    the recipe's data edges are not alike, as the rising edge does. Every result is then tried in
    the other histories.
    """
    if sessions is None:
        with ngspice.Sessions() as own:
            return constraint_search(ctx, slew, seeds, own)
    search = ConstraintSearch(ctx, slew, sessions)
    recipe = search.recipe
    keys = constraint_keys(recipe)
    falling = [key for key in keys if not key[2]]
    first = [key for key in keys if key[2]] if recipe.edges_alike else keys
    if seeds is None:
        reach = BRACKET_NS * 1e-9 + BRACKET_EDGE * edge_length(ctx.waveform, slew)
        histories = {key: recipe.first_history(key[1]) for key in keys}
        brackets = [measure.Bracket(-reach, reach) for _ in first]
    else:
        seeded = {key: seed_of(seeds, key) for key in keys}
        histories = {key: history_named(recipe, label, key[1]) for key, (_, _, label) in seeded.items()}
        brackets = [seeded_bracket(ctx, slew, value, seed_slew)
                    for value, seed_slew, _ in (seeded[key] for key in first)]

    found = dict(zip(first, search.search(first, [histories[key] for key in first], brackets)))
    if recipe.edges_alike:
        brackets = [seeded_bracket(ctx, slew, found[(pin, kind, True)], slew) for pin, kind, _ in falling]
        found.update(zip(falling, search.search(falling, [histories[key] for key in falling], brackets)))
    return search.worst_of_histories({key: (value, histories[key]) for key, value in found.items()})


def constraint_searches(ctx):
    """The searches of every constraint slew, the middle one first and the others from brackets about
    its results, in one set of kept circuits: a circuit's text differs from one slew to the next in
    its sources alone."""
    middle = CONSTRAINT_SLEWS_NS[len(CONSTRAINT_SLEWS_NS) // 2]
    with ngspice.Sessions() as sessions:
        found = constraint_search(ctx, middle * 1e-9, sessions=sessions)
        seeds = {search_key(entry): entry for entry in found}
        for slew in CONSTRAINT_SLEWS_NS:
            if slew != middle:
                found = found + constraint_search(ctx, slew * 1e-9, seeds, sessions)
    return found


def constraint_table(parts, slews):
    """One constraint over the constraint slews, from one search result at each."""
    if not parts:
        raise CharacteriseError("a constraint with no search")
    pins = {part.get("pin") for part in parts}
    if len(pins) != 1 or None in pins:
        raise CharacteriseError(f"{parts[0]['kind']} searches of data pins {sorted(map(str, pins))}, not of one")
    found = {}
    for part in parts:
        if len(part["slews_ns"]) != 1 or len(part["values_ns"]) != 1 or "worst" not in part:
            raise CharacteriseError(f"a {part['kind']} search is not one value at one slew in its worst history")
        if part["slews_ns"][0] in found:
            raise CharacteriseError(f"two {part['kind']} searches at slew {part['slews_ns'][0]} ns")
        found[part["slews_ns"][0]] = part
    missing = [slew for slew in slews if slew not in found]
    if missing or len(found) != len(slews):
        raise CharacteriseError(f"{parts[0]['kind']} searches at slews {sorted(found)} ns, not {list(slews)}")
    ordered = [found[slew] for slew in slews]
    return {"pin": parts[0]["pin"], "kind": parts[0]["kind"], "data_rises": parts[0]["data_rises"],
            "slews_ns": list(slews), "values_ns": [part["values_ns"][0] for part in ordered],
            "worst": [part["worst"] for part in ordered], "searched": [part["searched"] for part in ordered],
            "checked": [part["checked"] for part in ordered]}


# static figures

def static_run(ctx):
    """Static power in four states, the output swing and the cell's own supply current."""
    recipe = family(ctx.cell)
    deck = ctx.deck(f"{ctx.cell} static states at {ctx.corner.name}")
    states = recipe.states(SLEWS_NS[0] * 1e-9)
    for index, (initial, events, stored) in enumerate(states.values()):
        deck.add(f"s{index}", initial, events, {pin: LOADS_PF[0] * 1e-12 for pin in recipe.outputs},
                 ctx.guesses(stored))
    stop, step = (SETTLED_STATIC_NS * 1e-9, SETTLED_STATIC_STEP) if recipe.isolated else (4e-9, 5e-12)
    waves = deck.run(ctx.folder / "static", stop, step)
    result = {"leakage_nw": {}, "swing_mv": {}, "cell_current_ua": {}}
    share = deck.fixture_share() if isinstance(deck, IsolatedDeck) else 1.0
    for instance, when in zip(deck.instances, states):
        power = waves.supply_power(instance) + waves.fixture_power() * share
        inputs = 0.0
        for pin in recipe.inputs:
            for side in (pin, complement(pin)):
                inputs += -waves.voltage(instance, side)[-1] * waves.current(instance, side)[-1]
        result["leakage_nw"][when] = (power[-1] + inputs) * 1e9
        difference = waves.differential(instance, recipe.output)
        if (difference[-1] > 0) != ("!IQ" not in when):
            raise CharacteriseError(f"instance {instance.name} ends in the wrong state for {when}")
        result["swing_mv"][when] = abs(difference[-1]) * 1e3
        result["cell_current_ua"][when] = -waves.table[f"i(v{instance.node('VDD')})"][-1] * 1e6
        settled(waves, instance, recipe.output, 0.0, stop, abs(difference[-1]))
    return result


def bias_capacitance_run(ctx):
    """Charge over a 20 mV step on VBN from the fixture's own level, with the clock at rest."""
    recipe = family(ctx.cell)
    deck = ctx.deck(f"{ctx.cell} VBN capacitance at {ctx.corner.name}")
    deck.add("b0", recipe.start(False), guesses=ctx.guesses(False))
    fixture = deck.fixture()
    moved = [" ".join("vbn_fixture" if word == "vbn" else word for word in line.split()) for line in fixture]
    step = 0.02
    stepped = f"bstep vbn 0 v = v(vbn_fixture) + {step} * (time > 1e-9 ? min((time - 1e-9) / 20e-12, 1) : 0)"
    text = deck.render(3e-9, 5e-12)
    for line, replacement in zip(fixture, moved):
        text = text.replace(f"\n{line}\n", f"\n{replacement}\n", 1)
    text = text.replace(".control", f"{stepped}\n.control", 1)
    text = text.replace(f"wrdata wave.txt {' '.join(deck.vectors())}", "wrdata wave.txt i(bstep)")
    folder = ctx.folder / "vbn"
    ngspice.run(text, folder)
    table = ngspice.read_table(folder / "wave.txt", ["i(bstep)"])
    charge = -measure.integral(table["time"], table["i(bstep)"] - table["i(bstep)"][0], 0.9e-9, 3e-9)
    return {"VBN": abs(charge) / step}


# the whole characterisation of one cell at one corner

def tables_from(arc_runs):
    """Delay, slew and energy tables (slew by load) of the true and false outputs.

    Where an output moves the same way in more than one edge of a run, in other side states,
    each point takes the slew and energy of the edge with the longest delay.
    """
    slews = sorted({run["slew_ns"] for run in arc_runs})
    result = {}
    for run in sorted(arc_runs, key=lambda run: run["slew_ns"]):
        for row in run["rows"]:
            for edge in row["edges"]:
                for pin, found in edge.items():
                    if not isinstance(found, dict) or "delay" not in found:
                        continue
                    if not math.isfinite(found["delay"]):
                        raise CharacteriseError(f"{pin} has a delay of {found['delay']} at slew {run['slew_ns']} "
                                                f"ns and load {row['load_pf']} pF")
                    key = (pin, "rise" if found["rising"] else "fall")
                    table = result.setdefault(key, {"delay": {}, "slew": {}, "energy": {}})
                    point = (run["slew_ns"], row["load_pf"])
                    if point in table["delay"] and table["delay"][point] >= found["delay"] * 1e9:
                        continue
                    table["delay"][point] = found["delay"] * 1e9
                    table["slew"][point] = found["slew"] * 1e9
                    table["energy"][point] = edge["energy"] * 1e15
    loads_pf = sorted({row["load_pf"] for run in arc_runs for row in run["rows"]})
    return slews, loads_pf, result


def grid(table, slews, loads):
    missing = [(slew, load) for slew in slews for load in loads if (slew, load) not in table]
    if missing:
        raise CharacteriseError(f"no measurement at slew and load {missing[:3]}")
    return [[table[(slew, load)] for load in loads] for slew in slews]


def bend_points(values, axis):
    """Midpoints of the intervals along axis where a straight line misses the curve by more than BEND_SHARE.

    The miss is estimated from the second difference of neighbouring points.
    """
    values = np.asarray(values, dtype=float)
    axis = np.asarray(axis, dtype=float)
    misses = np.zeros(len(axis) - 1)
    for index in range(1, len(axis) - 1):
        left = (values[index] - values[index - 1]) / (axis[index] - axis[index - 1])
        right = (values[index + 1] - values[index]) / (axis[index + 1] - axis[index])
        curvature = abs(right - left) / ((axis[index + 1] - axis[index - 1]) / 2)
        for interval in (index - 1, index):
            width = axis[interval + 1] - axis[interval]
            scale = max(abs(values[interval]), abs(values[interval + 1]), 1e-12)
            misses[interval] = max(misses[interval], curvature * width ** 2 / 8 / scale)
    order = [index for index in np.argsort(-misses) if misses[index] > BEND_SHARE][:BEND_POINTS]
    return sorted(float((axis[index] + axis[index + 1]) / 2) for index in order)


def timed(function, *arguments):
    """A job's result with the ngspice runs it made and their worker-seconds."""
    runs, seconds = ngspice.work()
    result = function(*arguments)
    after_runs, after_seconds = ngspice.work()
    return result, after_runs - runs, after_seconds - seconds


class Jobs:
    """Jobs started on a pool and collected later, each with its ngspice work. Without a pool the
    jobs run here, one after another, as they are started."""

    def __init__(self, pool, ledger):
        self.pool = pool
        self.ledger = ledger

    def start(self, jobs):
        if self.pool is None:
            return [(function, timed(function, *arguments)) for function, arguments in jobs]
        return [(function, self.pool.submit(timed, function, *arguments)) for function, arguments in jobs]

    def collect(self, started):
        results = []
        for function, found in started:
            result, runs, seconds = found if self.pool is None else found.result()
            self.ledger.append((function.__name__, runs, seconds))
            results.append(result)
        return results

    def run(self, jobs):
        return self.collect(self.start(jobs))


def arc_runs(run, cell, corner, folder, points, netlist):
    """One run of each (slew, loads) point, one after another in the same kept circuits: their decks
    differ in their sources alone."""
    ctx = context(cell, corner, folder, netlist)
    with ngspice.Sessions() as sessions:
        return [dict(run(ctx, slew, loads, sessions), cell=cell) for slew, loads in points]


def job_data(cell, corner, folder, points, netlist=None):
    return arc_runs(data_arc_run, cell, corner, folder, points, netlist)


def job_clock(cell, corner, folder, points, netlist=None):
    return arc_runs(clock_arc_run, cell, corner, folder, points, netlist)


def job_constraint(cell, corner, folder, netlist=None):
    return constraint_searches(context(cell, corner, folder, netlist))


def job_static(cell, corner, folder, netlist=None):
    return static_run(context(cell, corner, folder, netlist))


def job_bias(cell, corner, folder, netlist=None):
    return bias_capacitance_run(context(cell, corner, folder, netlist))


# junction parameters of a MOS finger, each with its partner on the other diffusion
JUNCTIONS = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}


def spice_number(text):
    """A SPICE number with an optional scale suffix, or None."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-zA-Z]*", text.lower())
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0) if match else None


def finger(words):
    """(key, drain, source, parameters) of a MOS finger line X D G S B MODEL KEY=VALUE..., whose
    key holds what its parallel fingers share; None for any other line."""
    if len(words) < 6 or "sg13_" not in words[5].lower() or any("=" in word for word in words[1:6]):
        return None
    parameters = [word.split("=", 1) for word in words[6:]]
    if any(len(pair) != 2 for pair in parameters) or any(name.lower() == "m" for name, _ in parameters):
        return None
    shared = tuple((name.lower(), value) for name, value in parameters if name.lower() not in JUNCTIONS)
    junctions = {name.lower(): spice_number(value) for name, value in parameters if name.lower() in JUNCTIONS}
    if any(value is None for value in junctions.values()):
        return None
    drain, gate, source, bulk, model = words[1:6]
    return (model.lower(), gate, bulk, frozenset((drain, source)), shared), drain, source, junctions


def merged_netlist(source, target):
    """The netlist with the parallel fingers of each device written once, with m set to their count.

    Fingers of one device share their gate, bulk, width, length and the two nets of their
    diffusions. Each is turned to the first finger's drain and source, its junction areas and
    perimeters swapped where it lies the other way, and the device takes their means. The junction
    charge and current are linear in area and perimeter and every finger has the same bias, so
    this writes the same circuit: the extracted cml_dff's 140 fingers become 24 devices to
    evaluate. Any other line that has an identical copy is written once with m set to the count.
    A line that already has m, or that continues on the next line, is kept as it is.
    """
    lines = Path(source).read_text().splitlines()
    groups = {}
    for index, line in enumerate(lines):
        words = line.split()
        following = lines[index + 1].lstrip() if index + 1 < len(lines) else ""
        if not words or words[0][0] not in "xX" or following.startswith("+") \
                or any(word.lower().startswith("m=") for word in words):
            continue
        found = finger(words)
        key = found[0] if found else ("line", tuple(words[1:]))
        groups.setdefault(key, []).append((index, found))
    first = {members[0][0]: members for members in groups.values()}
    grouped = {index for members in groups.values() for index, _ in members}
    kept = []
    for index, line in enumerate(lines):
        if index not in grouped:
            kept.append(line)
            continue
        members = first.get(index)
        if members is None:
            continue
        if len(members) == 1:
            kept.append(line)
            continue
        if members[0][1] is None:
            kept.append(f"{line.rstrip()} m={len(members)}")
            continue
        _, drain, source_net, _ = members[0][1]
        sums = {}
        for _, (_, one_drain, _, junctions) in members:
            turned = one_drain != drain and drain != source_net
            for name, value in junctions.items():
                name = JUNCTIONS[name] if turned else name
                sums[name] = sums.get(name, 0.0) + value
        words = line.split()
        parameters = []
        for word in words[6:]:
            name = word.split("=", 1)[0]
            if name.lower() in JUNCTIONS:
                parameters.append(f"{name}={sums[name.lower()] / len(members):.6g}")
            else:
                parameters.append(word)
        kept.append(" ".join(words[:6] + parameters + [f"m={len(members)}"]))
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(kept) + "\n")
    return target


def characterise(cell, corner_name, pool, out=OUT, netlist=None):
    """Every figure of one cell at one corner; netlist stands in for the extracted one."""
    folder = Path(out) / cell / corner_name
    if folder.exists():
        shutil.rmtree(folder)
    recipe = family(cell)
    cml_spec.load().corner(corner_name)
    source = Path(netlist or ROOT / "build" / "extracted" / f"{cell}.spice")
    check_netlist(source, cell, config.cell(cell).ports)
    netlist = str(merged_netlist(source, folder / f"{cell}.spice"))
    slews = [value * 1e-9 for value in SLEWS_NS]
    loads = [value * 1e-12 for value in LOADS_PF]
    arc_jobs = (job_data, job_clock) if recipe.data_arc else (job_clock,)

    jobs = [(function, (cell, corner_name, folder, [(slew, loads) for slew in slews], netlist))
            for function in arc_jobs]
    jobs.append((job_static, (cell, corner_name, folder, netlist)))
    jobs.append((job_bias, (cell, corner_name, folder, netlist)))
    ledger = []
    pending = Jobs(pool, ledger)
    # the constraint searches are the longest job, so they start first
    searches = pending.start([(job_constraint, (cell, corner_name, folder, netlist))])
    started = pending.start(jobs)
    (constraints,) = pending.collect(searches)
    results = pending.collect(started)
    data_runs = [run for (function, _), result in zip(jobs, results) if function is job_data for run in result]
    clock_runs = [run for (function, _), result in zip(jobs, results) if function is job_clock for run in result]
    static = [result for (function, _), result in zip(jobs, results) if function is job_static][0]
    bias = [result for (function, _), result in zip(jobs, results) if function is job_bias][0]

    # extra points where a table bends sharply, along either axis
    extra_slews, extra_loads = set(), set()
    for runs in (data_runs, clock_runs):
        table_slews, table_loads, tables = tables_from(runs)
        for table in tables.values():
            values = grid(table["delay"], table_slews, table_loads)
            for row in values:
                extra_loads.update(bend_points(row, table_loads))
            for column in zip(*values):
                extra_slews.update(bend_points(column, table_slews))
    extra_slews = sorted(extra_slews)[:BEND_POINTS]
    extra_loads = sorted(extra_loads)[:BEND_POINTS]
    if extra_slews or extra_loads:
        all_loads = sorted(set(LOADS_PF) | set(extra_loads))
        points = []
        for slew_ns in list(SLEWS_NS) + extra_slews:
            needed = all_loads if slew_ns in extra_slews else extra_loads
            if needed:
                points.append((slew_ns * 1e-9, [value * 1e-12 for value in needed]))
        jobs = [(function, (cell, corner_name, folder / "extra", points, netlist)) for function in arc_jobs]
        for (function, _), result in zip(jobs, pending.run(jobs)):
            (data_runs if function is job_data else clock_runs).extend(result)

    result = assemble(cell, corner_name, recipe, data_runs, clock_runs, constraints, static, bias)
    seconds = {}
    for name in ("job_data", "job_clock", "job_constraint", "job_static", "job_bias"):
        spent = [entry[2] for entry in ledger if entry[0] == name]
        if spent:
            seconds[name.removeprefix("job_")] = sum(spent)
    print(f"{cell} at {corner_name}: {sum(runs for _, runs, _ in ledger)} ngspice runs, "
          + ", ".join(f"{name} {spent:.0f} s" for name, spent in seconds.items()) + " of worker time")
    return result


def merge_runs(runs):
    """Runs at the same slew, from the first pass and from extra loads, as one."""
    merged = {}
    for run in runs:
        slot = merged.setdefault(run["slew_ns"], {"slew_ns": run["slew_ns"], "related": run["related"],
                                                  "rows": [], "cell": run.get("cell")})
        known = {row["load_pf"] for row in slot["rows"]}
        slot["rows"] += [row for row in run["rows"] if row["load_pf"] not in known]
        if "quiet" in run and "quiet" not in slot:
            slot["quiet"] = run["quiet"]
    return list(merged.values())


def assemble(cell, corner_name, recipe, data_runs, clock_runs, constraints, static, bias):
    corner = cml_spec.load().corner(corner_name)
    result = {"cell": cell, "corner": corner_name, "vdd": corner.vdd, "temp": corner.temp, "arcs": [],
              "constraints": [], "capacitance_pf": {}, "input_energy": [], "static": static}
    arc_runs = [(recipe.clock, merge_runs(clock_runs))]
    if recipe.data_arc:
        arc_runs.insert(0, (recipe.data, merge_runs(data_runs)))
    for related, runs in arc_runs:
        slews, loads, tables = tables_from(runs)
        for pin in recipe.outputs:
            rise, fall = tables[(pin, "rise")], tables[(pin, "fall")]
            missing = [point for point in ((s, l) for s in slews for l in loads)
                       if point not in rise["delay"] or point not in fall["delay"]]
            if missing:
                raise CharacteriseError(f"{related} to {pin}: no measurement at {missing[:3]}")
            arc = {"pin": pin, "related": related, "slews_ns": slews, "loads_pf": loads,
                   "cell_rise": grid(rise["delay"], slews, loads), "rise_transition": grid(rise["slew"], slews, loads),
                   "cell_fall": grid(fall["delay"], slews, loads), "fall_transition": grid(fall["slew"], slews, loads),
                   "rise_energy": grid(rise["energy"], slews, loads),
                   "fall_energy": grid(fall["energy"], slews, loads)}
            if related == recipe.data:
                arc.update(type="combinational",
                           sense="positive_unate" if pin == recipe.output else "negative_unate")
            else:
                arc.update(type="rising_edge", sense="non_unate")
            result["arcs"].append(arc)

    constraint_slews = sorted({entry["slews_ns"][0] for entry in constraints})
    strays = {entry.get("pin") for entry in constraints} - set(recipe.data_pins)
    if strays:
        raise CharacteriseError(f"constraint searches of {sorted(map(str, strays))}, which are no data pins of {cell}")
    for pin in recipe.data_pins:
        for kind in ("setup", "hold"):
            for edge_rises in (True, False):
                key = (pin, kind, edge_rises)
                parts = [entry for entry in constraints if search_key(entry) == key]
                if not parts:
                    raise CharacteriseError(f"no {described(key)}")
                result["constraints"].append(constraint_table(parts, constraint_slews))

    # pin capacitance, charge over swing in every state measured
    charges = {}
    for run in merge_runs(data_runs) + merge_runs(clock_runs):
        for row in run["rows"][:1]:
            for edge in row["edges"]:
                for side, charge in edge["charge"].items():
                    charges.setdefault(side, []).append(abs(charge) / edge["step"])
        for quiet in run.get("quiet", {}).values():
            for side, charge in quiet["charge"].items():
                charges.setdefault(side, []).append(abs(charge) / quiet["step"])
    for pin, values in charges.items():
        result["capacitance_pf"][pin] = {"mean": float(np.mean(values)) * 1e12, "least": float(min(values)) * 1e12,
                                         "most": float(max(values)) * 1e12, "count": len(values)}
    result["capacitance_pf"]["VBN"] = {"mean": bias["VBN"] * 1e12, "least": bias["VBN"] * 1e12,
                                       "most": bias["VBN"] * 1e12, "count": 1}

    # energy of the inputs alone, with the outputs standing
    for pin, rise_name, fall_name, when in recipe.energies():
        slews = []
        rises, falls = [], []
        for run in sorted(merge_runs(clock_runs), key=lambda run: run["slew_ns"]):
            slews.append(run["slew_ns"])
            rises.append(run["quiet"][rise_name]["energy"] * 1e15)
            falls.append(run["quiet"][fall_name]["energy"] * 1e15)
        result["input_energy"].append({"pin": pin, "when": when, "slews_ns": slews, "rise": rises, "fall": falls})
    return result


def main(argv=None):
    args = corner_arguments("characterise a cell's extracted netlist at the spec's corners", OUT, argv)
    try:
        corners = args.corner or [corner.name for corner in cml_spec.load().corners]
        searches = [(cell, corner) for cell in args.cells for corner in corners]
        start = time.monotonic()

        # the corners share one pool of workers, so that their long runs overlap
        def one(item):
            return characterise(item[0], item[1], pool, args.out)

        with ProcessPoolExecutor(max_workers=max(1, args.workers)) as pool, \
                ThreadPoolExecutor(max_workers=len(searches)) as corners_at_once:
            results = list(corners_at_once.map(one, searches))
        for (cell, corner), result in zip(searches, results):
            print(f"{cell} at {corner}: {save(args.out, cell, corner, result)}")
        print(f"characterisation took {time.monotonic() - start:.0f} s on {args.workers} workers")
    except (CharacteriseError, DeckError, measure.MeasureError, ngspice.SpiceError, config.ConfigError,
            cml_spec.SpecError) as error:
        raise SystemExit(f"characterise: {error}")


if __name__ == "__main__":
    sys.exit(main())
