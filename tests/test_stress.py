# Stress bench

import numpy as np
import pytest

from bierail import kit, ngspice, spice, stress


def _pairs(text, cell):
    return stress.classify(spice.parse(text)[cell])[0]


def test_hand_worked_string_and_mos_at_one_point():
    print("stress of a hand-worked string and one NMOS at one point")
    text = """.subckt hand CANH CANL VSS
XR1 CANH n1 VSS rppd w=1u l=20u
XR2 n1 n2 VSS rppd w=1u l=20u
XR3 n2 VSS VSS rppd w=1u l=20u
XM1 CANL n2 VSS VSS sg13_hv_nmos w=1u l=0.45u
.ends"""
    pairs = _pairs(text, "hand")
    assert len(pairs) == 3 * 3 + 6

    # CANH at 9 V puts 3 V on each segment; the NMOS sees 3.3 V drain to gate
    voltages = {net: np.array([value]) for net, value in
                {"CANH": 9.0, "n1": 6.0, "n2": 3.0, "VSS": 0.0, "CANL": 6.3}.items()}
    volts, pair, _ = stress.worst(pairs, voltages, body=False)
    assert volts == pytest.approx(6.3)
    assert (pair.device, pair.first, pair.second) == ("XM1", "CANL", "VSS")
    voltages["CANL"] = np.array([3.3])
    volts, pair, _ = stress.worst(pairs, voltages, body=False)
    assert volts == pytest.approx(3.3) and pair.device == "XM1"
    volts, pair, _ = stress.worst(pairs, voltages, body=True)
    assert volts == pytest.approx(9.0) and (pair.device, pair.first) == ("XR1", "CANH")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_two_unequal_devices_in_both_orders(order):
    text = """.subckt two A B C VSS
XR1 A B VSS rppd w=1u l=20u
XR2 B C VSS rppd w=1u l=20u
.ends"""
    pairs = _pairs(text, "two")[::order]
    voltages = {"A": np.array([2.0, 5.0]), "B": np.array([0.0, 3.0]), "C": np.array([0.0, 0.0]), "VSS": np.zeros(2)}
    volts, pair, index = stress.worst(pairs, voltages, body=False)
    assert (volts, pair.device, index) == (3.0, "XR2", 1)


def test_unknown_device_line_fails(root):
    with pytest.raises((stress.StressError, spice.NetlistError), match="D1"):
        stress.classify(spice.read(root / "tests/cases/stress_unknown.spice")["stress_unknown"])
    with pytest.raises(stress.StressError, match="cannot classify"):
        _pairs(".subckt x CANH CANL VSS\nX1 CANH CANL VSS cap_cmim w=1u l=1u\n.ends", "x")


def test_missing_voltage_fails():
    pairs = _pairs(".subckt x A VSS\nXR1 A B VSS rppd w=1u l=1u\n.ends", "x")
    with pytest.raises(stress.StressError, match="no voltage"):
        stress.worst(pairs, {"A": np.zeros(1), "VSS": np.zeros(1)}, body=False)


def _header(spec, folder):
    path = folder / "header.spice"
    path.write_text(ngspice.header(spec.corner("tt")) + "\n")
    return path


def _run(spec, root, tmp_path, name):
    return stress.run(name, root / f"tests/cases/{name}.spice", _header(spec, tmp_path), tmp_path / "grid", 3.3)


def test_grid_on_a_string(spec, root, tmp_path):
    print("stress grid on five equal segments")
    found = _run(spec, root, tmp_path, "stress_string")

    # CANL at 16 V puts the NMOS drain at 8 V between two equal units, above the 3.2 V of each CANH segment
    assert found["max_v"] == pytest.approx(8.0, rel=1e-3)
    assert found["res_body_max_v"] == pytest.approx(16.0, rel=1e-4)


def test_grid_just_past_the_limit(spec, root, tmp_path, capsys):
    print("stress grid with 3.61 V on one unit")
    found = _run(spec, root, tmp_path, "stress_past")
    resistor = kit.rppd(spec.kit)
    top, lower = resistor.ohm(1, 10), resistor.ohm(1, 8.54)
    expected = 16 * top / (top + 4 * lower)
    assert expected > 3.6
    assert found["max_v"] == pytest.approx(expected, rel=2e-3)
    assert found["max_v"] > float(spec.row("device_stress")["max"])
    assert "worst pair: XR1 CANH to n1, CANH 16.00 V" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["missing", "garbled", "unknown", "no_signoff"])
def test_command_fails_cleanly(root, tmp_path, monkeypatch, case):
    netlist = tmp_path / "cells.spice"
    header = tmp_path / "header.spice"
    header.write_text("* empty header\n")
    if case == "garbled":
        netlist.write_text(".subckt stress_string CANH CANL VSS\nXR1 CANH\n")
    elif case == "unknown":
        netlist.write_text((root / "tests/cases/stress_unknown.spice").read_text())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    if case == "no_signoff":
        monkeypatch.delenv("SIGNOFF_DIR")
    cell = "stress_unknown" if case == "unknown" else "stress_string"
    assert stress.main([cell]) == 1
