import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from knurl import ngspice
from knurl.ngspice import SpiceError

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# figures

def test_figures_normal():
    figures = ngspice.parse_figures(case("ngspice_normal.out"))
    assert figures == {"tail_vds_v": 0.212944, "tail_ua": 148.121, "tail_high_ua": 150.616, "swing_mv": 263.07,
                       "buffer_tail_vds_v": 0.303353, "buffer_ua": 143.679, "cell_ua": 291.8,
                       "lc_shift_high_mv": 139.312, "lc_shift_low_mv": 139.312, "lc_shift_mv": 139.312,
                       "lc_high_v": 0.940688}


@pytest.mark.parametrize("text, figure", [
    ("swing_mv = 1.0\ntail_ua =\n", "tail_ua"),
    ("tail_ua = 93.8 uA\n", "tail_ua"),
    ("tail_ua = 1.0 2.0\n", "tail_ua"),
])
def test_figure_without_number(text, figure):
    with pytest.raises(SpiceError, match=f"figure {figure} has no numeric value"):
        ngspice.parse_figures(text)


@pytest.mark.parametrize("name, figure", [("ngspice_nan_ind.out", "swing_mv"), ("ngspice_dashes.out", "tail_ua")])
def test_figure_garbled_case(name, figure):
    with pytest.raises(SpiceError, match=f"figure {figure} has no numeric value"):
        ngspice.parse_figures(case(name))


@pytest.mark.parametrize("name", ["ngspice_nan.out", "ngspice_inf.out"])
def test_figure_not_finite_case(name):
    with pytest.raises(SpiceError, match="swing_mv is not finite"):
        ngspice.parse_figures(case(name))


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "NaN", "1e999"])
def test_figure_not_finite(value):
    with pytest.raises(SpiceError, match="not finite"):
        ngspice.parse_figures(f"delay_ps = 12.5\nslew_ps = {value}\n")


@pytest.mark.parametrize("text", ["", "\n\n", case("ngspice_no_figures.out")])
def test_no_figures(text):
    with pytest.raises(SpiceError, match="no figures"):
        ngspice.parse_figures(text)


def test_figure_named_error():
    text = "Note: Simulation executed from .control section\nerror_margin = 3\nswing_mv = 272.664\n"
    assert ngspice.parse_figures(text) == {"error_margin": 3.0, "swing_mv": 272.664}
    assert ngspice.error_lines(text) == []


def test_figure_forms():
    text = "  delay_ps=12.5\nslew_ps = -3e-2\nenergy_fj =  1.5E+01  \n"
    assert ngspice.parse_figures(text) == {"delay_ps": 12.5, "slew_ps": -0.03, "energy_fj": 15.0}


# error lines

@pytest.mark.parametrize("line", [
    "Error on line 12 :",
    "Error on line 12 or its substitute:",
    "Error: no such vector v(xcross.tail)",
    "error: unknown subckt: xdut in ck ck_n cml_latch",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-10, timestep = 1.25e-21: trouble with node \"q\"",
    "Simulation interrupted due to error!",
])
def test_error_forms(line):
    text = f"Circuit: * latch_dc at slow_rppd_bcs\n{line}\nswing_mv = 272.664\n"
    assert ngspice.error_lines(text) == [line.strip()]


@pytest.mark.parametrize("line", [
    "error_margin = 3",
    "note: no errors",
    "Note: Simulation executed from .control section",
    "Warning: singular matrix:  check node xcross.tail",
    "relerror = 0.001",
    "* latch_dc at slow_rppd_bcs",
])
def test_not_error(line):
    assert ngspice.error_lines(f"{line}\n") == []


def test_error_lines_of_cases():
    assert ngspice.error_lines(case("ngspice_normal.out")) == []
    assert ngspice.error_lines(case("ngspice_no_figures.out")) == [
        "Error: no such vector v(xcross.tail)", "Error: no such vector i(vssx)"]
    assert ngspice.error_lines(case("ngspice_partial.out")) == ["Error: no such vector swing_mv"]


# waveform tables

def table_file(folder, text):
    path = folder / "wave.txt"
    path.write_text(text)
    return path


def test_read_table():
    table = ngspice.read_table(CASES / "edge_waveform.txt", ["input", "output"])
    assert sorted(table) == ["input", "output", "time"]
    assert len(table["time"]) == len(table["input"]) == len(table["output"]) == 157
    assert table["time"][0] == 0.0
    assert table["time"][-1] == pytest.approx(1e-9)
    assert table["input"][6] == pytest.approx(1.05)
    assert np.all(np.diff(table["time"]) > 0)


def test_read_table_blank_lines(tmp_path):
    path = table_file(tmp_path, "\n 0.0 1.0\n1e-12 1.1\n\n2e-12 1.2\n")
    table = ngspice.read_table(path, ["q"])
    assert list(table["q"]) == [1.0, 1.1, 1.2]


@pytest.mark.parametrize("text, message", [
    ("0 1.0\n1e-12 1.1\n2e-12 nan(ind)\n", ":3 is not a row of numbers"),
    ("0 1.0\n1e-12 1.1 0.5\n2e-12 1.2\n", ":2 has 3 columns, expected 2"),
    ("0\n1e-12\n2e-12\n", ":1 has 1 columns, expected 2"),
    ("time v(q)\n0 1.0\n1e-12 1.1\n2e-12 1.2\n", ":1 is not a row of numbers"),
    ("0 1.0\n2e-12 1.1\n1e-12 1.2\n", "time column that does not increase"),
    ("0 1.0\n1e-12 1.1\n1e-12 1.2\n", "time column that does not increase"),
    ("0 1.0\n1e-12 1.1\n", "2 rows, too few"),
    ("", "0 rows, too few"),
    ("0 1.0\n1e-12 inf\n2e-12 1.2\n", "not finite"),
])
def test_read_table_bad(tmp_path, text, message):
    with pytest.raises(SpiceError, match=message):
        ngspice.read_table(table_file(tmp_path, text), ["q"])


def test_read_table_missing(tmp_path):
    with pytest.raises(SpiceError, match="no waveform file"):
        ngspice.read_table(tmp_path / "wave.txt", ["q"])


def test_read_table_folder(tmp_path):
    with pytest.raises(SpiceError, match="no waveform file"):
        ngspice.read_table(tmp_path, ["q"])


# kit location

def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        ngspice.pdk_root()


def test_pdk_root_empty(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "")
    with pytest.raises(SpiceError, match="PDK_ROOT is not set"):
        ngspice.pdk_root()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="kit ihp-sg13g2 not found"):
        ngspice.pdk_root()


def test_pdk_root_kit_is_file(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="not found"):
        ngspice.pdk_root()


def test_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    assert ngspice.pdk_root() == Path("/opt/pdk")
    assert ngspice.model_dir().is_dir()


def test_header(tmp_path):
    corner = SimpleNamespace(process="ss", res="bcs", temp=125.0, vdd=1.08)
    lines = ngspice.header(corner, tmp_path)
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert lines == [f".lib {models}/cornerMOSlv.lib mos_ss", f".lib {models}/cornerRES.lib res_bcs", ".temp 125",
                     ".param vdd=1.08"]


def fake_kit(root):
    init = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("set ngbehavior=hsa\n")
    return root


def test_prepare(tmp_path):
    root = fake_kit(tmp_path / "pdk")
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("old")
    ngspice.prepare(folder, root)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit"]
    assert (folder / ".spiceinit").read_text().splitlines() == ["set ngbehavior=hsa", "", "set num_threads=1"]


def test_prepare_without_spiceinit(tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(SpiceError, match="spiceinit is missing"):
        ngspice.prepare(tmp_path / "run", tmp_path)


# kept circuits

def rc_deck(title="rc", ohms="1k", edge="1e-10 0 2e-10 1", tran="tran 1e-12 1e-9", vectors="v(out)"):
    return "\n".join([f"* {title}", f"vin in 0 pwl(0 0 {edge})", f"r1 in out {ohms}", "c1 out 0 100f",
                      ".control", "set wr_singlescale", "set numdgt=15", tran, f"wrdata wave.txt {vectors}",
                      "quit", ".endc", ".end", ""])


def test_deck_parts_key_leaves_out_title_source_values_and_tran():
    key, circuit, sources, commands = ngspice.deck_parts(rc_deck())
    assert key == ngspice.deck_parts(rc_deck("other", edge="3e-10 0 4e-10 1", tran="tran 1e-12 2e-9"))[0]
    assert key != ngspice.deck_parts(rc_deck(ohms="2k"))[0]
    # a source with more points is another circuit
    assert key != ngspice.deck_parts(rc_deck(edge="1e-10 0 2e-10 1 3e-10 0"))[0]
    assert sources == {"vin": ["0", "0", "1e-10", "0", "2e-10", "1"]}
    assert commands == ["set wr_singlescale", "set numdgt=15", "tran 1e-12 1e-9", "wrdata wave.txt v(out)"]
    assert circuit[0] == "* rc" and circuit[-2:] == [".end", ""]
    assert ".control" not in circuit


@pytest.mark.parametrize("change", [
    lambda deck: deck.replace("tran 1e-12 1e-9", "op"),
    lambda deck: deck.replace("tran 1e-12 1e-9", "tran 1e-12 1e-9\ntran 1e-12 2e-9"),
    lambda deck: deck.replace("quit\n", ""),
    lambda deck: deck.replace(".endc\n", ""),
    lambda deck: deck.replace("r1 in out 1k", "vin out 0 pwl(0 0 1e-9 1)"),
])
def test_deck_parts_of_any_other_deck(change):
    assert ngspice.deck_parts(change(rc_deck())) is None


def run_tables(deck, folder, sessions=None):
    if sessions is None:
        ngspice.run(deck, folder, fake_kit_root(folder.parent))
    else:
        sessions.run(deck, folder)
    return np.loadtxt(folder / "wave.txt")


def fake_kit_root(folder):
    root = folder / "pdk"
    if not root.exists():
        fake_kit(root)
    return root


def test_kept_circuit_runs_as_the_deck_alone(tmp_path):
    root = fake_kit_root(tmp_path)
    first, second = rc_deck(edge="1e-10 0 2e-10 1"), rc_deck(edge="4e-10 0 6e-10 1", tran="tran 1e-12 2e-9")
    alone = [run_tables(deck, tmp_path / f"alone{index}") for index, deck in enumerate((first, second))]
    runs = ngspice.work()[0]
    with ngspice.Sessions(root) as sessions:
        kept = [run_tables(deck, tmp_path / f"kept{index}", sessions)
                for index, deck in enumerate((first, second, first))]
        assert len(sessions.kept) == 1
    assert ngspice.work()[0] == runs + 3
    for found, expected in zip(kept, alone + alone[:1]):
        assert np.array_equal(found, expected)
    assert (tmp_path / "kept1" / "run.sp").read_text() == second


def test_sessions_just_past_their_limit_close_the_oldest(tmp_path):
    root = fake_kit_root(tmp_path)
    with ngspice.Sessions(root, limit=2) as sessions:
        for index, ohms in enumerate(["1k", "2k"]):
            sessions.run(rc_deck(ohms=ohms), tmp_path / f"r{index}")
        oldest, newer = sessions.kept.values()
        sessions.run(rc_deck(ohms="3k"), tmp_path / "r2")
        assert list(sessions.kept) == [ngspice.deck_parts(rc_deck(ohms=ohms))[0] for ohms in ["2k", "3k"]]
        assert oldest.process.poll() is not None and newer.process.poll() is None
        # a run in a kept circuit makes it the newest
        sessions.run(rc_deck(ohms="2k", edge="3e-10 0 4e-10 1"), tmp_path / "r3")
        assert list(sessions.kept) == [ngspice.deck_parts(rc_deck(ohms=ohms))[0] for ohms in ["3k", "2k"]]
    assert newer.process.poll() is not None


def test_sessions_keep_at_least_one():
    with pytest.raises(SpiceError, match="keeps none"):
        ngspice.Sessions(limit=0)


def test_kept_run_with_an_error_fails_and_is_not_kept(tmp_path):
    root = fake_kit_root(tmp_path)
    with ngspice.Sessions(root) as sessions:
        sessions.run(rc_deck(), tmp_path / "good")
        with pytest.raises(SpiceError, match="no such vector"):
            sessions.run(rc_deck(vectors="v(nowhere)"), tmp_path / "bad")
        assert len(sessions.kept) == 1


def test_kept_process_that_has_ended_fails(tmp_path):
    root = fake_kit_root(tmp_path)
    with ngspice.Sessions(root) as sessions:
        sessions.run(rc_deck(), tmp_path / "first")
        (session,) = sessions.kept.values()
        session.process.kill()
        session.process.wait()
        with pytest.raises(SpiceError, match="kept ngspice process"):
            sessions.run(rc_deck(edge="3e-10 0 4e-10 1"), tmp_path / "second")
        assert not sessions.kept


def test_kept_circuit_refuses_other_sources(tmp_path):
    root = fake_kit_root(tmp_path)
    key, circuit, sources, commands = ngspice.deck_parts(rc_deck())
    folder = ngspice.prepare(tmp_path / "run", root)
    session = ngspice.Session(circuit, sources, folder, root)
    try:
        with pytest.raises(SpiceError, match="has sources"):
            session.run({"vother": ["0", "0"]}, commands, folder)
    finally:
        session.close()


# last point of a raw file

@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    ngspice.run(case("rc_last_point.sp"), folder)
    return (folder / "rc_last_point.raw").read_text()


def write(tmp_path, text):
    path = tmp_path / "run.raw"
    path.write_text(text)
    return path


def test_last_point_of_an_rc_step_by_hand(rc_raw, tmp_path):
    found = ngspice.last_point(write(tmp_path, rc_raw))
    assert sorted(found) == ["i(v1)", "time", "v(in)", "v(out)"]
    # 1 V step into 1 kohm and 1 pF: 1 - exp(-2) at 2 ns, the input's 1 ps ramp aside
    assert found["time"] == pytest.approx(2e-9, rel=1e-9)
    assert found["v(out)"] == pytest.approx(1 - np.exp(-2), abs=2e-3)
    assert found["i(v1)"] == pytest.approx(-np.exp(-2) * 1e-3, rel=2e-2)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("Values:", "Points:"), "no Values line"),
    (lambda text: text.replace("No. Points:", "No. Rows:"), "no No. Points line"),
    (lambda text: re.sub(r"No. Variables: *4", "No. Variables: four", text), "no whole number"),
    (lambda text: text.rstrip().rsplit("\n", 1)[0], "holds .* values, not"),
    (lambda text: text.replace("\t3\ti(v1)\tcurrent\n", ""), "lists 3 variables of 4"),
    (lambda text: text[:text.rindex("e-")] + "x" + text[text.rindex("e-") + 2:], "not a number"),
    (lambda text: text.replace(" 5\t2.000000000000000e-09", " 4\t2.000000000000000e-09"), "garbled point"),
])
def test_last_point_of_a_garbled_raw_fails(rc_raw, tmp_path, change, message):
    garbled = change(rc_raw)
    assert garbled != rc_raw
    with pytest.raises(SpiceError, match=message):
        ngspice.last_point(write(tmp_path, garbled))


def test_last_point_of_a_missing_raw_fails(tmp_path):
    with pytest.raises(SpiceError, match="no raw file"):
        ngspice.last_point(tmp_path / "missing.raw")
