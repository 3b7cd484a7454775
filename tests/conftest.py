import hashlib
import shutil
import threading
from pathlib import Path

import pytest

from knurl import build, characterise, ngspice, rules as kit_rules

EXTRACTED = Path(__file__).resolve().parent.parent / "build" / "extracted"


@pytest.fixture(scope="session")
def rules():
    return kit_rules.load()


@pytest.fixture(scope="session")
def latch(rules):
    return build.load_cell("cml_latch").build(rules).cell


@pytest.fixture(scope="session")
def latch_gds(rules, tmp_path_factory):
    return build.write_gds("cml_latch", tmp_path_factory.mktemp("gds"), rules)


@pytest.fixture(scope="session")
def flip_flop(rules):
    return build.load_cell("cml_dff").build(rules).cell


@pytest.fixture(scope="session")
def merged(tmp_path_factory):
    """The extracted netlist of a cell with each device's parallel fingers written once, as
    characterisation and the toggle search run it."""
    folder = tmp_path_factory.mktemp("merged")

    def netlist(cell):
        target = folder / f"{cell}.spice"
        if not target.is_file():
            source = EXTRACTED / f"{cell}.spice"
            assert source.is_file(), f"{source} is missing: run make extract"
            characterise.merged_netlist(source, target)
        return target

    return netlist


class SharedRuns:
    """Each deck run once. A deck whose text, kit and included files match an earlier run gets a
    copy of that run's folder and what ngspice printed; a failed run is never kept."""

    def __init__(self, folder):
        self.folder = folder
        self.kept = {}
        self.lock = threading.Lock()
        self.original = ngspice.run

    def key(self, deck, folder, root):
        digest = hashlib.sha256(str(root).encode())
        self.add(digest, deck, folder, set())
        return digest.hexdigest()

    def add(self, digest, text, folder, seen):
        """The text and every file that it includes, however deep; ngspice reads a relative path from
        the folder of the file that names it, and the deck's from the run folder."""
        digest.update(text.encode())
        for line in text.splitlines():
            words = line.split(None, 1)
            if len(words) == 2 and words[0].lower() in (".include", ".inc"):
                path = folder / words[1].strip().strip("'\"")
                if path in seen:
                    continue
                seen.add(path)
                digest.update(f"\0{path}\0".encode())
                if path.is_file():
                    self.add(digest, path.read_text(errors="replace"), path.parent, seen)

    def run(self, deck, folder, root=None):
        root = Path(root or ngspice.pdk_root())
        folder = Path(folder).resolve()
        key = self.key(deck, folder, root)
        with self.lock:
            found = self.kept.get(key)
        if found is None:
            output = self.original(deck, folder, root)
            copy = self.folder / key[:20]
            with self.lock:
                if key not in self.kept:
                    shutil.copytree(folder, copy)
                    self.kept[key] = (copy, output)
            return output
        copy, output = found
        if folder.exists():
            shutil.rmtree(folder)
        shutil.copytree(copy, folder)
        return output


@pytest.fixture(scope="session")
def run_store(tmp_path_factory):
    return SharedRuns(tmp_path_factory.mktemp("shared_runs"))


@pytest.fixture(scope="module")
def shared_runs(run_store):
    """Within the module, tests that judge the same deck share one run of it."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(ngspice, "run", run_store.run)
        yield run_store
