import os
import re
import shutil
import subprocess
import threading
import time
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


def run(deck, folder, root=None):
    """Run one deck in batch mode in its own folder; returns what ngspice printed."""
    root = Path(root or pdk_root())
    folder = prepare(folder, root)
    (folder / "run.sp").write_text(deck)
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    environment = dict(os.environ, PDK_ROOT=str(root), PDK=KIT, OMP_NUM_THREADS="1")
    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True,
                            text=True)
    with WORK_LOCK:
        WORK["runs"] += 1
        WORK["seconds"] += time.monotonic() - start
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    errors = error_lines(output)
    if result.returncode != 0 or errors:
        raise SpiceError(f"ngspice failed in {folder} (exit {result.returncode}): {' | '.join(errors[:3])}")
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
