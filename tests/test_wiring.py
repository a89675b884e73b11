"""Ring-node wiring of an extracted core."""

import pytest

from vcoadc.measure import MeasurementError
from vcoadc.wiring import (
    measure,
    parse_value,
    scale_wiring,
    subcircuit_lines,
    wiring_capacitors,
    write_scaled,
)

CASE = "tests/cases/wiring_core.spice"


def test_known_core():
    totals, between, result = measure(CASE)
    assert totals["p1"] == pytest.approx(92e-15)
    assert totals["n2"] == pytest.approx(99e-15)
    assert totals["p4"] == pytest.approx(93e-15)
    assert between == pytest.approx({1: 2e-15, 2: 4e-15, 3: 0.0, 4: 0.0})
    assert result["node_ff_min"] == pytest.approx(92.0)
    assert result["node_ff_max"] == pytest.approx(100.0)
    assert result["node_spread_pct"] == pytest.approx(8 / 95.875 * 100)
    assert result["complement_ff_max"] == pytest.approx(4.0)


def test_worst_pair_in_either_order(tmp_path):
    text = open(CASE).read()
    swapped = text.replace("Cw2 p1 n1 2e-15", "Cw2 n1 p1 6e-15").replace("Cw5 n2 p2 4f", "Cw5 p2 n2 1f")
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    assert measure(path)[2]["complement_ff_max"] == pytest.approx(6.0)


def test_units():
    assert parse_value("1.5f") == pytest.approx(1.5e-15)
    assert parse_value("2e-15") == pytest.approx(2e-15)
    assert parse_value("3p") == pytest.approx(3e-12)
    with pytest.raises(MeasurementError):
        parse_value("fast")
    with pytest.raises(MeasurementError):
        parse_value("2x")


def test_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        measure(tmp_path / "absent.spice")
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(open(CASE).read().replace("Cw4 n2 vss 95f", "Cw4 n2 vss"))
    with pytest.raises(MeasurementError):
        measure(garbled)
    unextracted = tmp_path / "schematic.spice"
    unextracted.write_text(".subckt vco_core p1 n1\nX0 p1 n1 vss vss nfet\n.ends\n")
    with pytest.raises(MeasurementError):
        wiring_capacitors(subcircuit_lines(unextracted.read_text()))
    no_node = tmp_path / "no_node.spice"
    no_node.write_text(open(CASE).read().replace("Cw9 n4 vss 9.2e-14", ""))
    with pytest.raises(MeasurementError):
        measure(no_node)
    other = tmp_path / "other.spice"
    other.write_text(open(CASE).read().replace(".subckt vco_core", ".subckt ring"))
    with pytest.raises(MeasurementError):
        measure(other)


def test_scaled_copy(tmp_path):
    out = tmp_path / "scaled.spice"
    write_scaled(CASE, 1.15, out)
    totals, between, _ = measure(out)
    assert totals["p1"] == pytest.approx(92e-15 * 1.15)
    assert between[2] == pytest.approx(4e-15 * 1.15)
    assert "X1 p1 vss sky130_fd_pr__cap_mim_m3_1 l=15.6 w=15.6" in out.read_text()
    with pytest.raises(MeasurementError):
        write_scaled(tmp_path / "absent.spice", 0.85, out)
    with pytest.raises(MeasurementError):
        scale_wiring(".subckt vco_core p1\nX0 p1 vss nfet\n.ends\n", 0.85)
