import math
import os
import re
import shutil
import subprocess
import threading
import time
from collections import OrderedDict
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)$")

# ngspice's own forms of a failed run; an echoed figure name that merely contains
# the word "error" must not void a good run
ERROR_FORMS = [
    re.compile(r"^\s*error\s*(:|on line\b|\()", re.I),
    re.compile(r"^\s*simulation interrupted due to error", re.I),
    re.compile(r"^\s*doAnalyses:", re.I),
    re.compile(r"\btimestep too small\b", re.I),
    re.compile(r"^\s*(fatal error|aborted)\b", re.I),
]


class SpiceError(Exception):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root)
    if not (path / KIT).is_dir():
        raise SpiceError(f"kit {KIT} not found under PDK_ROOT={root}")
    return path


def model_dir(root=None):
    return Path(root or pdk_root()) / KIT / "libs.tech" / "ngspice" / "models"


def header(corner, root=None):
    """Corner libraries, temperature and supply of one corner or DC case."""
    models = model_dir(root)
    return [
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]


def error_lines(text):
    return [line.strip() for line in text.splitlines() if any(form.search(line) for form in ERROR_FORMS)]


def prepare(folder, root=None):
    """A fresh run folder holding the kit's .spiceinit, held to one thread."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = Path(root or pdk_root()) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise SpiceError(f"the kit's .spiceinit is missing: {init}")
    # ngspice otherwise evaluates the OSDI models on every core
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    return folder


WORK_LOCK = threading.Lock()
WORK = {"runs": 0, "seconds": 0.0}


def work():
    """ngspice runs made by this process so far and their worker-seconds, each run on one thread."""
    with WORK_LOCK:
        return WORK["runs"], WORK["seconds"]


def count_work(start):
    with WORK_LOCK:
        WORK["runs"] += 1
        WORK["seconds"] += time.monotonic() - start


def environment(root):
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    return dict(os.environ, PDK_ROOT=str(root), PDK=KIT, OMP_NUM_THREADS="1")


def run(deck, folder, root=None):
    """Run one deck in batch mode in its own folder; returns what ngspice printed."""
    root = Path(root or pdk_root())
    folder = prepare(folder, root)
    (folder / "run.sp").write_text(deck)
    settings = environment(root)
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=settings, capture_output=True, text=True)
    count_work(start)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = error_lines(output)
    if result.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed in {folder} (exit {result.returncode}): {' | '.join(errors[:3])}")
    return output


# kept circuits

PWL_LINE = re.compile(r"^(\S+) (\S+ \S+) pwl\((.*)\)$")
SESSION_LIMIT = 16


def deck_parts(deck):
    """(key, circuit, sources, commands) of a deck of one transient run, or None for any other deck.

    The key is the deck without its title, the values of its pwl sources and its tran line: decks
    of one key hold the same circuit. sources maps each pwl source to its values, and commands are
    the lines of the control block that a kept circuit runs again, without its quit.
    """
    lines = deck.split("\n")
    if lines.count(".control") != 1 or lines.count(".endc") != 1:
        return None
    start, end = lines.index(".control"), lines.index(".endc")
    control = lines[start + 1:end]
    if not control or control[-1] != "quit" or sum(line.startswith("tran ") for line in control) != 1 \
            or "quit" in control[:-1]:
        return None
    shape, sources = [], {}
    for line in lines[1:start]:
        match = PWL_LINE.match(line)
        if match is None:
            shape.append(line)
            continue
        name, nodes, values = match.groups()
        if name in sources:
            return None
        sources[name] = values.split()
        shape.append(f"{name} {nodes} pwl[{len(sources[name])}]")
    commands = control[:-1]
    key = "\n".join(shape + [line for line in commands if not line.startswith("tran ")] + lines[end:])
    return key, lines[:start] + [".end", ""], sources, commands


class Session:
    """One ngspice process in pipe mode with a circuit loaded from the folder of its first run.

    Each run sets the pwl sources that differ from the run before with alter, and runs the deck's
    control block again in its own folder. A tran of a kept circuit starts from a fresh operating
    point, and gives the same waveforms to the last digit as a deck run alone.
    """

    def __init__(self, circuit, sources, folder, root):
        (folder / "circuit.sp").write_text("\n".join(circuit))
        self.process = subprocess.Popen(["ngspice", "-p"], cwd=folder, env=environment(root), stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        self.sources = dict(sources)
        self.pending = ["source circuit.sp"]
        self.count = 0

    def run(self, sources, commands, folder):
        if set(sources) != set(self.sources):
            raise SpiceError(f"a kept circuit has sources {sorted(self.sources)}, not {sorted(sources)}")
        changed = [f"alter @{name}[pwl] = [ {' '.join(values)} ]" for name, values in sources.items()
                   if values != self.sources[name]]
        self.sources = dict(sources)
        lines, self.pending = self.pending + changed + [f"cd {folder}"] + commands + ["destroy all"], []
        return self.send(lines)

    def send(self, lines):
        self.count += 1
        marker = f"knurl_done_{self.count}"
        output = []
        try:
            self.process.stdin.write("\n".join(lines + [f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError("a kept ngspice process has ended") from None
        for line in self.process.stdout:
            if line.strip() == marker:
                return "".join(output)
            output.append(line)
        raise SpiceError(f"a kept ngspice process ended (exit {self.process.wait()}): {''.join(output[-3:]).strip()}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
        self.process.wait()
        self.process.stdout.close()


class Sessions:
    """Kept circuits of one job, at most SESSION_LIMIT at a time. A deck whose circuit is kept runs
    in it; any other deck of one transient run starts a session of its own, and every other deck
    runs alone in batch mode."""

    def __init__(self, root=None, limit=SESSION_LIMIT):
        if limit < 1:
            raise SpiceError(f"a limit of {limit} kept circuits keeps none")
        self.root = root
        self.limit = limit
        self.kept = OrderedDict()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        while self.kept:
            self.kept.popitem()[1].close()

    def run(self, deck, folder):
        parts = deck_parts(deck)
        if parts is None:
            return run(deck, folder, self.root)
        key, circuit, sources, commands = parts
        root = Path(self.root or pdk_root())
        folder = prepare(folder, root).resolve()
        (folder / "run.sp").write_text(deck)
        start = time.monotonic()
        session = self.kept.pop(key, None)
        try:
            if session is None:
                while len(self.kept) >= self.limit:
                    self.kept.popitem(last=False)[1].close()
                session = Session(circuit, sources, folder, root)
            output = session.run(sources, commands, folder)
        except BaseException:
            if session is not None:
                session.close()
            raise
        finally:
            count_work(start)
        (folder / "run.log").write_text(output)
        errors = error_lines(output)
        if errors:
            session.close()
            raise SpiceError(f"ngspice failed in {folder}: {' | '.join(errors[:3])}")
        self.kept[key] = session
        return output


def parse_figures(text):
    """Every 'name = number' line of a run; a line with a name and no number fails."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value.strip())
        except ValueError:
            raise SpiceError(f"figure {name} has no numeric value: {value.strip()!r}") from None
        if not np.isfinite(number):
            raise SpiceError(f"figure {name} is not finite: {value.strip()!r}")
        figures[name] = number
    if not figures:
        raise SpiceError("the run printed no figures")
    return figures


def last_point(path):
    """Every vector of an ASCII raw file at its last point, as {name: value}."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no raw file {path}")
    lines = path.read_text().splitlines()
    heads = {}
    for index, line in enumerate(lines):
        name, colon, value = line.partition(":")
        if colon and name in ("No. Variables", "No. Points", "Variables", "Values") and name not in heads:
            heads[name] = (index, value.strip())
    missing = [name for name in ("No. Variables", "No. Points", "Variables", "Values") if name not in heads]
    if missing:
        raise SpiceError(f"{path} has no {', '.join(missing)} line; not an ASCII raw file")
    try:
        count, points = int(heads["No. Variables"][1]), int(heads["No. Points"][1])
    except ValueError:
        raise SpiceError(f"{path} gives no whole number of variables and points") from None
    first, values = heads["Variables"][0], heads["Values"][0]
    names = [line.split()[1] for line in lines[first + 1:values] if len(line.split()) >= 2]
    if count < 1 or points < 1 or len(names) != count:
        raise SpiceError(f"{path} lists {len(names)} variables of {count}, at {points} points")
    words = " ".join(lines[values + 1:]).split()
    if len(words) != points * (count + 1):
        raise SpiceError(f"{path} holds {len(words)} values, not {points} points of {count}")
    try:
        last = [float(word) for word in words[-count:]]
    except ValueError:
        raise SpiceError(f"{path} holds a value that is not a number") from None
    if int(float(words[-count - 1])) != points - 1 or not all(math.isfinite(value) for value in last):
        raise SpiceError(f"{path} ends with a garbled point")
    return dict(zip(names, last))


def read_table(path, names):
    """Columns written by wrdata under wr_singlescale: time, then one column per vector."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no waveform file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceError(f"{path}:{number} is not a row of numbers: {line.strip()[:60]!r}") from None
        if len(values) != len(names) + 1:
            raise SpiceError(f"{path}:{number} has {len(values)} columns, expected {len(names) + 1}")
        rows.append(values)
    if len(rows) < 3:
        raise SpiceError(f"{path} holds {len(rows)} rows, too few for a waveform")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path} holds values that are not finite")

    if np.any(np.diff(data[:, 0]) <= 0):
        raise SpiceError(f"{path} has a time column that does not increase")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names, 1):
        table[name] = data[:, index]
    return table
