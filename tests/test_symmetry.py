from pathlib import Path

import pytest

from knurl import symmetry

CASES = Path(__file__).parent / "cases"
RAILS = ("VDD", "VSS", "VBN")


def netlist(tmp_path, body, ports="Q Q_N VBN VDD VSS", cell="pairs"):
    path = tmp_path / f"{cell}.spice"
    path.write_text(f".subckt {cell} {ports}\n{body}\n.ends\n")
    return path


def failures(rows):
    return [(row[0], row[2]) for row in rows if not row[6]]


def test_only_vbn_differs():
    ports, coupling = symmetry.read_netlist(CASES / "symmetry_vbn_only.spice", "pairs")
    rows = symmetry.compare(ports, coupling, RAILS, 5.0)
    assert failures(rows) == [("Q", "VBN")]
    vbn = [row for row in rows if row[0] == "Q" and row[2] == "VBN"][0]
    assert vbn[3] == pytest.approx(0.3e-15) and vbn[4] == pytest.approx(0.9e-15)
    assert vbn[5] == pytest.approx(66.667, abs=0.01)


def test_vdd_and_vss_alone_miss_it():
    ports, coupling = symmetry.read_netlist(CASES / "symmetry_vbn_only.spice", "pairs")
    assert failures(symmetry.compare(ports, coupling, ("VDD", "VSS"), 5.0)) == []


@pytest.mark.parametrize("first, second", [(1.0, 1.06), (1.06, 1.0)])
def test_unequal_in_both_orders(tmp_path, first, second):
    path = netlist(tmp_path, f"C0 Q VSS {first}f\nC1 Q_N VSS {second}f")
    rows = symmetry.compare(*symmetry.read_netlist(path, "pairs"), ("VSS",), 5.0)
    assert rows[0][5] == pytest.approx(0.06 / 1.06 * 100)
    assert not rows[0][6]


@pytest.mark.parametrize("second, met", [(0.95, True), (0.949, False)])
def test_tolerance_edge(tmp_path, second, met):
    path = netlist(tmp_path, f"C0 Q VSS 1.0f\nC1 Q_N VSS {second}f")
    rows = symmetry.compare(*symmetry.read_netlist(path, "pairs"), ("VSS",), 5.0)
    assert rows[0][6] is met


def test_capacitor_on_one_side_only(tmp_path):
    path = netlist(tmp_path, "C0 Q VBN 0.2f\nC1 Q VSS 1f\nC2 Q_N VSS 1f\nC3 Q VDD 0.5f\nC4 Q_N VDD 0.5f")
    rows = symmetry.compare(*symmetry.read_netlist(path, "pairs"), RAILS, 5.0)
    assert failures(rows) == [("Q", "VBN")]


def test_parallel_capacitors_add(tmp_path):
    path = netlist(tmp_path, "C0 Q VSS 0.5f\nC1 VSS Q 0.5f\nC2 Q_N VSS 1f")
    rows = symmetry.compare(*symmetry.read_netlist(path, "pairs"), ("VSS",), 1.0)
    assert rows[0][6]


def extracted(tmp_path, case, cell):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / f"{cell}.spice").write_text((CASES / case).read_text())
    return folder


def test_no_rail_capacitance_fails(tmp_path, capsys):
    ports, coupling = symmetry.read_netlist(CASES / "symmetry_rail_caps_missing.spice", "cml_latch")
    rows = symmetry.compare(ports, coupling, RAILS, 5.0)
    assert [(row[0], row[2]) for row in rows if row[6]] == [("D", "VSS")]
    assert all(row.missing == (row[0], row[1]) for row in rows if not row[6])

    folder = extracted(tmp_path, "symmetry_rail_caps_missing.spice", "cml_latch")
    with pytest.raises(SystemExit, match="8 comparison"):
        symmetry.main(["cml_latch", "--netlists", str(folder)])
    out = capsys.readouterr().out
    assert out.count("is missing on both sides") == 8
    assert "FAIL cml_latch Q/Q_N to VSS: capacitance to VSS is missing on both sides; " \
           "2.400 / 2.400 fF go to node 0" in out
    assert [line for line in out.splitlines() if line.startswith("met")] == [
        "met  cml_latch D/D_N to VSS: 0.700 / 0.700 fF, 0.0% (at most 5%)"]


def test_both_missing_not_listable(tmp_path, capsys):
    folder = extracted(tmp_path, "symmetry_rail_caps_missing.spice", "cml_latch")
    pending = tmp_path / "pending"
    pending.write_text("library:symmetry:cml_latch:Q/Q_N:VDD   hoped to pass\n")
    with pytest.raises(SystemExit):
        symmetry.main(["cml_latch", "--netlists", str(folder), "--pending", str(pending)])
    assert "FAIL cml_latch Q/Q_N to VDD" in capsys.readouterr().out


@pytest.mark.parametrize("tolerance", [5.0, 100.0])
def test_one_side_missing(tmp_path, tolerance):
    path = netlist(tmp_path, "C0 Q VBN 0.2f\nC1 Q VSS 1f\nC2 Q_N VSS 1f")
    rows = symmetry.compare(*symmetry.read_netlist(path, "pairs"), ("VBN",), tolerance)
    assert not rows[0][6] and rows[0][5] == 100.0
    assert rows[0].missing == ("Q_N",)
    text = symmetry.describe(rows[0], {}, tolerance)
    assert text.endswith("capacitance of Q_N to VBN is missing")


def test_names_in_any_case():
    ports, coupling = symmetry.read_netlist(CASES / "symmetry_lower_case.spice", "pairs")
    rows = symmetry.compare(ports, coupling, RAILS, 5.0)
    assert [(row[0], row[1], row[2]) for row in rows] == [("q", "q_n", rail) for rail in RAILS]
    assert [row[3] for row in rows] == pytest.approx([0.5e-15, 2e-15, 0.3e-15])
    assert all(row[6] for row in rows)


def test_ports_differing_in_case(tmp_path):
    path = netlist(tmp_path, "C0 Q VSS 1f", ports="Q q Q_N VSS")
    with pytest.raises(symmetry.SymmetryError, match="one node"):
        symmetry.read_netlist(path, "pairs")


def test_rc_pieces_fold_to_their_port():
    ports, coupling = symmetry.read_netlist(CASES / "symmetry_rc_pieces.spice", "pairs")
    rows = symmetry.compare(ports, coupling, RAILS, 5.0)
    assert [(row[2], row[3], row[4]) for row in rows] == [
        ("VDD", pytest.approx(0.4e-15), pytest.approx(0.4e-15)),
        ("VSS", pytest.approx(2e-15), pytest.approx(2e-15)),
        ("VBN", pytest.approx(0.3e-15), pytest.approx(0.3e-15))]
    assert all(row[6] for row in rows)
    assert frozenset(("Q", "VDD")) in coupling and coupling[frozenset(("bridge", "VSS"))] == pytest.approx(5e-15)
    assert frozenset(("island", "Q_N")) in coupling


def test_wiring_never_joins_ports():
    owner = symmetry.fold(["Q", "VDD"], [("VDD", "Q"), ("Q", "q.n1"), ("q.n1", "VDD"), ("t", "0"), ("u", "Q")])
    assert owner == {"u": "Q"}


@pytest.mark.parametrize("body, message", [
    ("C0 Q VSS lots", "not a number"),
    ("C0 Q VSS 1f extra", "not understood"),
    ("C0 Q VSS 1q", "unknown unit"),
    ("R0 Q Q.n1\nC0 Q VSS 1f", "resistor line not understood"),
    ("X0 Q Q_N VSS VSS sg13_lv_nmos w=1u l=0.13u", "no capacitors"),
])
def test_garbled_netlist(tmp_path, body, message):
    with pytest.raises(symmetry.SymmetryError, match=message):
        symmetry.read_netlist(netlist(tmp_path, body), "pairs")


def test_missing_netlist(tmp_path):
    with pytest.raises(symmetry.SymmetryError, match="no extracted netlist"):
        symmetry.read_netlist(tmp_path / "absent.spice", "pairs")


def test_wrong_cell(tmp_path):
    with pytest.raises(symmetry.SymmetryError, match="not other"):
        symmetry.read_netlist(netlist(tmp_path, "C0 Q VSS 1f"), "other")


def test_rail_not_a_port(tmp_path):
    path = netlist(tmp_path, "C0 Q VSS 1f\nC1 Q_N VSS 1f", ports="Q Q_N VDD VSS")
    with pytest.raises(symmetry.SymmetryError, match="not ports"):
        symmetry.compare(*symmetry.read_netlist(path, "pairs"), RAILS, 5.0)


def test_no_pair(tmp_path):
    path = netlist(tmp_path, "C0 Y VSS 1f", ports="Y VBN VDD VSS")
    with pytest.raises(symmetry.SymmetryError, match="no differential pair"):
        symmetry.compare(*symmetry.read_netlist(path, "pairs"), RAILS, 5.0)


def test_listed_miss_and_stale_row(tmp_path, capsys):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    (extracted / "pairs.spice").write_text((CASES / "symmetry_vbn_only.spice").read_text())
    pending = tmp_path / "pending"

    pending.write_text("library:symmetry:pairs:Q/Q_N:VBN   Q_N has a longer wire under VBN\n")
    symmetry.main(["pairs", "--netlists", str(extracted), "--pending", str(pending)])
    assert "miss pairs Q/Q_N to VBN" in capsys.readouterr().out

    pending.write_text("library:symmetry:pairs:Q/Q_N:VDD   stale row\n")
    with pytest.raises(SystemExit, match="outside the tolerance or wrongly listed"):
        symmetry.main(["pairs", "--netlists", str(extracted), "--pending", str(pending)])

    with pytest.raises(SystemExit, match="no pending list"):
        symmetry.main(["pairs", "--netlists", str(extracted), "--pending", str(tmp_path / "absent")])


@pytest.mark.parametrize("first, second", [(1.0, 1.06), (1.06, 1.0)])
def test_inner_pair_compared_in_both_orders(tmp_path, first, second):
    """An inner pair that the extraction names NET and NET_N, such as a clock buffer's outputs, is
    compared like a pin pair."""
    path = netlist(tmp_path, f"C0 Q VSS 1f\nC1 Q_N VSS 1f\nC2 cki VSS {first}f\nC3 cki_n VSS {second}f")
    rows = symmetry.compare(*symmetry.read_netlist(path, "pairs"), ("VSS",), 5.0)
    assert [(row[0], row[1]) for row in rows] == [("Q", "Q_N"), ("cki", "cki_n")]
    assert failures(rows) == [("cki", "VSS")]
    assert rows[1][5] == pytest.approx(0.06 / 1.06 * 100)


def test_inner_net_without_complement_is_no_pair(tmp_path):
    path = netlist(tmp_path, "C0 Q VSS 1f\nC1 Q_N VSS 1f\nC2 cki VSS 1f\nC3 tb VSS 3f")
    rows = symmetry.compare(*symmetry.read_netlist(path, "pairs"), ("VSS",), 5.0)
    assert [(row[0], row[1]) for row in rows] == [("Q", "Q_N")]


def test_inner_pair_missing_a_rail_fails(tmp_path):
    path = netlist(tmp_path, "C0 Q VSS 1f\nC1 Q_N VSS 1f\nC2 m VSS 1f\nC3 m_n VDD 1f")
    rows = symmetry.compare(*symmetry.read_netlist(path, "pairs"), ("VSS",), 5.0)
    assert failures(rows) == [("m", "VSS")]
    assert rows[1].missing == ("m_n",)
