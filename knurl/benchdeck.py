import argparse
import json
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from knurl import config, measure, ngspice

# accuracy of every characterisation run; the breakpoints of each PWL source bound the step at the edges
OPTIONS = ".option method=gear reltol=1e-3 abstol=1e-12 chgtol=1e-16"


class DeckError(Exception):
    pass


def complement(pin):
    return pin[:-2] if pin.endswith("_N") else f"{pin}_N"


def check_netlist(path, cell, ports):
    """The extracted netlist holds the cell as one subcircuit with the configured ports."""
    path = Path(path)
    if not path.is_file():
        raise DeckError(f"no extracted netlist {path}; run signoff extract first")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.lstrip().startswith("*")]
    heads = [line.split() for line in lines if line.split()[0].lower() == ".subckt"]
    if len(heads) != 1 or len(heads[0]) < 2 or heads[0][1] != cell:
        raise DeckError(f"{path} does not hold exactly one subcircuit {cell}")
    if tuple(heads[0][2:]) != tuple(ports):
        raise DeckError(f"{path} ports {' '.join(heads[0][2:])} differ from {' '.join(ports)}")
    if not any(line.split()[0].lower() == ".ends" for line in lines):
        raise DeckError(f"{path} has no .ends line")
    devices = 0
    for line in lines:
        words = line.split()
        if words[0][0] in "+.":
            continue
        if words[0][0].lower() not in "xcrmdl" or len(words) < 3:
            raise DeckError(f"{path}: line not understood: {line.strip()[:60]}")
        devices += words[0][0].lower() in "xm"
    if devices == 0:
        raise DeckError(f"{path} holds no device")
    return path


def fixture_lines(setup, supply):
    """The cell's bias fixture with its port names as nodes; its VDD goes to the node supply."""
    lines = []
    ports = {port.upper(): port for port in setup.ports}
    for line in setup.fixture.splitlines():
        words = line.split()
        if not words:
            continue
        mapped = [words[0]]
        for word in words[1:]:
            port = ports.get(word.upper())
            if port is None:
                mapped.append(word)
            elif port.upper() == "VDD":
                mapped.append(supply)
            else:
                mapped.append(port.lower())
        lines.append(" ".join(mapped))
    return lines


@dataclass
class Instance:
    name: str
    events: list = field(default_factory=list)
    initial: dict = field(default_factory=dict)
    loads: dict = field(default_factory=dict)
    guesses: dict = field(default_factory=dict)
    state: dict = None

    def node(self, port):
        return f"{port.lower()}_{self.name}"

    def held(self):
        """The copy's stored state as .ic terms: its outputs, and every node inside it."""
        if self.state is None:
            return []
        return ([f"v({self.node(pin)})={value:.9g}" for pin, value in sorted(self.state["outputs"].items())]
                + [f"v(x{self.name}.{node})={value:.9g}" for node, value in sorted(self.state["inner"].items())])


class Deck:
    """A transient deck of one or more copies of a cell, each with its own supply.

    The copies share one bias fixture, whose supply is a source of its own. Its output is
    filtered far below the run's time scale, so each copy sees the bias that a copy alone would.
    """

    def __init__(self, title, setup, corner, netlist, includes, waveform, inputs, outputs, fixture_nodes=None):
        self.title = title
        self.setup = setup
        self.corner = corner
        self.netlist = Path(netlist) if netlist else None
        self.includes = [Path(path) for path in includes]
        self.waveform = waveform
        self.inputs = list(inputs)
        self.outputs = list(outputs)
        self.fixture_nodes = dict(fixture_nodes or {})
        self.instances = []

    def add(self, name, initial, events=(), loads=None, guesses=None, state=None):
        """initial maps each true input pin to True (high) or False; an event is (t50, pin, high, slew).

        guesses maps output pins to their starting voltages, so that the operating point of a
        bistable cell starts from the intended state. state, where given, holds the voltages of the
        outputs and of every node inside the copy, as {"outputs": {pin: V}, "inner": {node: V}};
        the operating point then holds them all, and the run starts from that state.
        """
        missing = [pin for pin in self.inputs if pin not in initial]
        if missing:
            raise DeckError(f"instance {name} has no initial level for {' '.join(missing)}")
        if state is not None and (set(state) != {"outputs", "inner"} or set(state["outputs"]) != set(self.outputs)
                                  or not state["inner"]):
            raise DeckError(f"instance {name} has a stored state without its outputs and inner nodes")
        instance = Instance(name=name, events=sorted(events), initial=dict(initial), loads=dict(loads or {}),
                            guesses=dict(guesses or {}), state=state)
        self.instances.append(instance)
        return instance

    def level(self, pin, high):
        pair = self.setup.levels.get(pin)
        if pair is None:
            raise DeckError(f"cell {self.setup.name} has no level for pin {pin}")
        low_level, high_level = (config.level(text, self.corner.vdd) for text in pair)
        return high_level if high else low_level

    def source(self, instance, pin):
        points = [(0.0, self.level(pin, instance.initial[pin]))]
        state = instance.initial[pin]
        for moment, event_pin, high, slew in instance.events:
            if event_pin != pin or high == state:
                continue
            start_level = self.level(pin, state)
            end_level = self.level(pin, high)
            for offset, share in measure.scaled_waveform(self.waveform, slew):
                when = moment + offset
                if when <= points[-1][0]:
                    raise DeckError(f"edges of {pin} in instance {instance.name} overlap at {moment:.4g} s")
                points.append((when, start_level + share * (end_level - start_level)))
            state = high
        return points

    def sources(self, instance):
        lines = []
        for pin in self.inputs:
            for name, invert in ((pin, False), (complement(pin), True)):
                points = self.source(instance, pin)
                if invert:
                    points = [(moment, self.level(pin, True) + self.level(pin, False) - value)
                              for moment, value in points]
                pairs = " ".join(f"{moment:.6e} {value:.6f}" for moment, value in points)
                lines.append(f"v{instance.node(name)} {instance.node(name)} 0 pwl({pairs})")
        return lines

    def fixture(self):
        return fixture_lines(self.setup, "fix")

    def vectors(self):
        """Saved vectors in the order that wrdata writes them."""
        names = []
        for instance in self.instances:
            for pin in self.inputs:
                for name in (pin, complement(pin)):
                    names.append(f"v({instance.node(name)})")
                    names.append(f"i(v{instance.node(name)})")
            for pin in self.outputs:
                names.append(f"v({instance.node(pin)})")
            names.append(f"i(v{instance.node('VDD')})")
        names.append("i(vfix)")
        return names

    def render(self, stop, largest_step, data_file="wave.txt"):
        vdd = self.corner.vdd
        lines = [f"* {self.title}"] + ngspice.header(self.corner)
        lines += [f".include {path.resolve()}" for path in self.includes + [self.netlist]]
        lines.append("vvss vss 0 0")
        lines.append(f"vfix fix 0 {vdd:g}")
        lines += self.fixture()
        shared = {"VSS", "VBN"}
        for instance in self.instances:
            nodes = []
            for port in self.setup.ports:
                nodes.append(port.lower() if port.upper() in shared else instance.node(port))
            lines.append(f"v{instance.node('VDD')} {instance.node('VDD')} 0 {vdd:g}")
            lines.append(f"x{instance.name} {' '.join(nodes)} {self.setup.name}")
            lines += self.sources(instance)
            for pin in self.outputs:
                load = instance.loads.get(pin, 0.0)
                if load > 0:
                    lines.append(f"c{instance.node(pin)} {instance.node(pin)} 0 {load:.6e}")
        guesses = [f"v({node})={value:.6g}" for node, value in sorted(self.fixture_nodes.items())]
        for instance in self.instances:
            if instance.state is None:
                guesses += [f"v({instance.node(pin)})={value:.6g}" for pin, value in sorted(instance.guesses.items())]
        if guesses:
            lines.append(".nodeset " + " ".join(guesses))
        held = [term for instance in self.instances for term in instance.held()]
        if held:
            lines.append(".ic " + " ".join(held))
        lines.append(OPTIONS)
        lines += [
            ".control",
            "set wr_singlescale",
            # steps near the stop time lie closer together than wrdata's default digits
            "set numdgt=15",
            f"tran 1e-12 {stop:.6e} 0 {largest_step:.4e}",
            f"wrdata {data_file} {' '.join(self.vectors())}",
            "quit",
            ".endc",
            ".end",
            "",
        ]
        return "\n".join(lines)

    def run(self, folder, stop, largest_step, sessions=None):
        """The deck's waveforms; with sessions, in a kept circuit where one holds this deck's."""
        deck = self.render(stop, largest_step)
        if sessions is None:
            ngspice.run(deck, folder)
        else:
            sessions.run(deck, folder)
        names = self.vectors()
        table = ngspice.read_table(Path(folder) / "wave.txt", names)
        return Waves(table, self)


def fixture_operating_point(setup, corner, includes, folder):
    """Node voltages of the bias fixture alone, as starting guesses for the decks that hold it."""
    deck = Deck(f"{setup.name} fixture at {corner.name}", setup, corner, None, includes, None, (), ())
    lines = [f"* {deck.title}"] + ngspice.header(corner)
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines += ["vvss vss 0 0", f"vfix fix 0 {corner.vdd:g}"] + deck.fixture()
    lines += [".control", "op", "print all", "quit", ".endc", ".end", ""]
    output = ngspice.run("\n".join(lines), folder)
    nodes = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z0-9_.]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match and match.group(1) not in ("fix", "vss"):
            nodes[match.group(1)] = float(match.group(2))
    if "vbn" not in nodes:
        raise DeckError(f"the fixture's operating point gives no VBN level: see {folder}/run.log")
    return nodes


class Waves:
    """Waveforms of one run, read per instance and pin."""

    def __init__(self, table, deck):
        self.table = table
        self.deck = deck
        self.time = table["time"]

    def voltage(self, instance, pin):
        return self.table[f"v({instance.node(pin)})"]

    def current(self, instance, pin):
        return self.table[f"i(v{instance.node(pin)})"]

    def supply_power(self, instance):
        """Power from the copy's own supply."""
        return -self.deck.corner.vdd * self.table[f"i(v{instance.node('VDD')})"]

    def fixture_power(self):
        return -self.deck.corner.vdd * self.table["i(vfix)"]

    def differential(self, instance, pin):
        return self.voltage(instance, pin) - self.voltage(instance, complement(pin))


def corner_arguments(description, out, argv):
    """Command line of a tool that runs cells at the spec's corners over a pool of workers."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--corner", action="append", help="corner name (default: every corner of the spec)")
    parser.add_argument("--workers", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--out", default=str(out))
    return parser.parse_args(argv)


def save(out, cell, corner, result):
    """One cell's result at one corner, as build/<tool>/CELL/CORNER.json."""
    path = Path(out) / cell / f"{corner}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return path
