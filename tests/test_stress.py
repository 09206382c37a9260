# Stress bench

import re
import tomllib
from collections import Counter
from pathlib import Path

import numpy as np
import pytest

from bierail import kit
from bierail.checks import stress
from bierail.sim import ngspice, spice


CASES = Path(__file__).parent / "cases"


def _pairs(name):
    return stress.classify(spice.read(CASES / f"{name}.spice")[name])[0]


def test_hand_worked_string_and_mos_at_one_point():
    print("stress of a hand-worked string and one NMOS at one point")
    pairs = _pairs("stress_hand")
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

    # every pair together, the body pairs included, as device_stress counts them
    volts, pair, _ = stress.worst(pairs, voltages)
    assert volts == pytest.approx(9.0) and (pair.device, pair.first, pair.second) == ("XR1", "CANH", "VSS")


@pytest.mark.parametrize("order", [1, -1])
def test_largest_of_two_unequal_devices_in_both_orders(order):
    pairs = _pairs("stress_two")[::order]
    voltages = {"A": np.array([2.0, 5.0]), "B": np.array([0.0, 3.0]), "C": np.array([0.0, 0.0]), "VSS": np.zeros(2)}
    volts, pair, index = stress.worst(pairs, voltages, body=False)
    assert (volts, pair.device, index) == (3.0, "XR2", 1)


def test_floating_net_ties_are_no_devices():
    print("an extraction tie on a net of capacitors alone is left out; one on a device net or below 1 Tohm is kept")
    subckt = spice.read(CASES / "stress_floating_tie.spice")["stress_floating_tie"]
    assert stress.floating_ties(subckt) == {"Rfloat1"}
    pairs, capacitors, _ = stress.classify(subckt)
    assert {pair.device for pair in pairs} >= {"Rfloat2", "Rfloat3"} and "Rfloat1" not in {p.device for p in pairs}
    assert capacitors == 2


def test_unknown_device_line_fails():
    with pytest.raises((stress.StressError, spice.NetlistError), match="D1"):
        _pairs("stress_unknown")
    with pytest.raises(stress.StressError, match="cannot classify"):
        _pairs("stress_unclassified")


def test_missing_voltage_fails():
    pairs = _pairs("stress_open_end")
    with pytest.raises(stress.StressError, match="no voltage for net B"):
        stress.worst(pairs, {"A": np.zeros(1), "VSS": np.zeros(1)}, body=False)


def _header(spec, folder):
    path = folder / "header.spice"
    path.write_text(ngspice.header(spec.corner("tt")) + "\n")
    return path


def _run(spec, tmp_path, name):
    return stress.run(name, CASES / f"{name}.spice", _header(spec, tmp_path), tmp_path / "grid", 3.3)


def test_grid_on_a_string(spec, tmp_path):
    print("stress grid on five equal segments")
    found = _run(spec, tmp_path, "stress_string")

    # the units' bodies sit on VSS, so a pin at 16 V puts 16 V from the top unit's end to its body
    assert found["max_v"] == pytest.approx(16.0, rel=1e-4)
    assert found["res_body_max_v"] == pytest.approx(16.0, rel=1e-4)


def _devices(name):
    return {device.name: device for device in spice.read(CASES / f"{name}.spice")[name].devices}


@pytest.mark.parametrize("name,verdict", [("stress_past", "past"), ("stress_inside", "inside")])
def test_grid_either_side_of_the_limit(spec, tmp_path, capsys, name, verdict):
    print(f"stress grid with the top unit of a string 10 mV {verdict} the limit")
    found = _run(spec, tmp_path, name)
    printed = capsys.readouterr().out
    print(printed)

    # the top unit's share of 16 V, from the kit's resistance of each unit as the case draws it
    devices = _devices(name)
    resistor = kit.rppd(spec.kit)
    top, lower = (resistor.ohm(1, spice.number(devices[unit].params["l"]) * 1e6) for unit in ("XR1", "XR2"))
    expected = 16 * top / (top + 4 * lower)
    limit = float(spec.row("device_stress")["max"])
    print(f"top unit {expected:.4f} V by hand, {found['max_v']:.4f} V on the grid, limit {limit:g} V")
    assert 0.005 < abs(expected - limit) < 0.015 and (expected > limit) == (verdict == "past")
    assert found["max_v"] == pytest.approx(expected, abs=1e-3)
    assert (found["max_v"] > limit) == (verdict == "past")
    assert "worst pair: XR1 CANH to n1, CANH 16.00 V" in printed


@pytest.mark.parametrize("name,verdict", [("stress_body_past", "past"), ("stress_body_inside", "inside")])
def test_grid_either_side_of_the_limit_on_a_body(spec, tmp_path, capsys, name, verdict):
    print(f"stress grid with one unit's ends 10 mV {verdict} the limit from its body")
    found = _run(spec, tmp_path, name)
    printed = capsys.readouterr().out
    print(printed)

    # the plain resistors split 16 V, and R1 and R2 carry the drop from CANH to the body
    devices = _devices(name)
    ohm = {device: spice.number(devices[device].params["value"]) for device in ("R1", "R2", "R3", "R4", "R5", "R6")}
    expected = 16 * (ohm["R1"] + ohm["R2"]) / sum(ohm.values())
    limit = float(spec.row("device_stress")["max"])
    assert 0.005 < abs(expected - limit) < 0.015 and (expected > limit) == (verdict == "past")
    assert found["res_body_max_v"] == pytest.approx(expected, abs=1e-3)
    assert found["max_v"] == pytest.approx(expected, abs=1e-3)
    assert (found["max_v"] > limit) == (verdict == "past")

    # n1 floats at CANH through XR1, so either end may be named
    assert re.search(r"worst pair: XR1 (CANH|n1) to nb, CANH 16\.00 V", printed)
    assert re.search(r"worst body: XR1 (CANH|n1) to nb, CANH 16\.00 V", printed)


def test_divider_schematic_without_junctions(spec, record, root, tmp_path, capsys):
    print("stress grid and pin steps on the divider's schematic, which draws no junction under its islands")
    found = stress.run("canrx_divider", root / "cells/canrx_divider.spice", _header(spec, tmp_path),
                       tmp_path / "grid", 3.3)

    # the pin-side R_T units sit on n-well islands, so no unit has the pin voltage from its end to the substrate
    limit = float(spec.row("device_stress")["max"])
    assert max(found["powered_max_v"], found["unpowered_max_v"], found["step_max_v"]) < limit
    assert found["max_v"] >= found["step_max_v"]

    # the divider has no VDD port, so split_vrefp is VREFP at 3.6 V, which an R_A unit carries to its body on VSS
    assert found["split_vrefp_max_v"] == pytest.approx(stress.SPLIT_V, rel=1e-6)
    assert found["max_v"] <= limit + 1e-9

    # the largest voltage across one unit, against the sizing's island model at tt
    predicted = record["divider"]["predictions"]["islands"]["tt"]["unit_voltage_v"]
    print(f"ends_max_v {found['ends_max_v']:.4f} V, predicted {predicted} V")
    assert found["ends_max_v"] == pytest.approx(predicted, rel=2e-3)

    # the islands have no junction to the substrate without the layout, and that fails the junction check
    islands = ", ".join([f"isl_h{k}" for k in range(1, 8)] + [f"isl_l{k}" for k in range(1, 8)])
    assert found["junction_check"] == f"FAIL no junction to the substrate on the well nets {islands} (no --layout given)"
    assert "junction check: FAIL" in capsys.readouterr().out


@pytest.mark.parametrize("case,message", [
    ("missing", "no such netlist"),
    ("garbled", "XR1: a subcircuit call needs nets and a model"),
    ("unknown", "D1: unknown device line"),
    ("no_signoff", "not run by signoff: SIGNOFF_DIR unset"),
    ("no_kit", "kit 'ihp-sg13g2' is not installed")])
def test_command_fails_cleanly(spec, tmp_path, monkeypatch, capsys, case, message):
    print(f"the bench command on a {case} case")
    netlist = {"missing": tmp_path / "cells.spice", "garbled": CASES / "stress_garbled.spice",
               "unknown": CASES / "stress_unknown.spice"}.get(case, CASES / "stress_string.spice")
    header = _header(spec, tmp_path)
    if case == "no_kit":
        monkeypatch.setenv("PDK_ROOT", str(tmp_path / "empty"))
    earlier = tmp_path / "grid" / "powered.raw"
    earlier.parent.mkdir()
    earlier.write_text("an earlier run")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    if case == "no_signoff":
        monkeypatch.delenv("SIGNOFF_DIR")
    cell = "stress_unknown" if case == "unknown" else "stress_string"
    assert stress.main([cell]) == 1
    printed = capsys.readouterr().err
    print(printed)
    assert printed.startswith("stress: ") and message in printed
    assert earlier.read_text() == "an earlier run"


# Split supply states

@pytest.mark.parametrize("name,expected,verdict", [("stress_split_past", 3.62, "past"),
                                                   ("stress_split_inside", 3.58, "inside")])
def test_split_state_on_a_pmos_gate(spec, tmp_path, capsys, name, expected, verdict):
    print(f"stress grid on a PMOS whose gate sits on a tap and whose well sits on VDD, {verdict} the limit")
    found = _run(spec, tmp_path, name)
    limit = float(spec.row("device_stress")["max"])
    printed = capsys.readouterr().out
    print(printed)

    # VDD at 3.6 V, VREFP at 0 V and CANH at -3 V pull the tap to -0.02 V (past) or hold it at +0.02 V (inside)
    assert found["split_vdd_max_v"] == pytest.approx(expected, abs=1e-3)
    assert found["max_v"] == pytest.approx(expected, abs=1e-3)
    assert (found["max_v"] > limit) == (verdict == "past")
    assert re.search(r"worst pair: XM1 VDD to tap, CANH -3\.00 V, CANL -?\d+\.\d+ V, split_vdd, VDD 3\.6 V, "
                     r"VREFP 0 V\n", printed)

    # each state names its own worst, and the other three stay under the split state's figure
    for state in ("powered", "unpowered", "split_vrefp"):
        assert found[f"{state}_max_v"] < found["split_vdd_max_v"]
        assert re.search(rf"worst pair {state}: \S+ \S+ to \S+, .*, {state}, VDD ", printed)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_state_of_two_unequal_states_in_both_orders(order):
    pairs = _pairs("stress_split_pmos")
    states = [("powered, VDD 3.3 V", 3.3, 0.3), ("split_vdd, VDD 3.6 V", 3.6, -0.05)][::order]
    voltages = {"VDD": np.array([vdd for _, vdd, _ in states]), "CANH": np.array([tap for _, _, tap in states]),
                "VSS": np.zeros(2)}
    points = stress.Points(np.full(2, -3.0), np.full(2, -3.0), [(label, None) for label, _, _ in states])
    volts, pair, index = stress.worst(pairs, voltages)
    assert volts == pytest.approx(3.65) and points.describe(index).endswith("split_vdd, VDD 3.6 V")


@pytest.mark.parametrize("name,message", [
    ("stress_attached_lone", "holds canrx_input_stage without canrx_bias"),
    ("stress_attached_short_bias", "canrx_bias: ports VDD VSS VBN VBP, the receiver"),
    ("stress_attached_absent", "stress_absent.spice: no such netlist")])
def test_attached_cells_that_do_not_fit_fail(spec, tmp_path, name, message):
    print(f"the string with the cells that {name}.spice includes is refused before ngspice runs")
    with pytest.raises((stress.StressError, spice.NetlistError), match=message):
        stress.run("stress_string", CASES / f"{name}.spice", _header(spec, tmp_path), tmp_path / "grid", 3.3)
    assert not (tmp_path / "grid").exists()


def test_receiver_taps_need_the_divider_ports(spec, tmp_path):
    with pytest.raises(stress.StressError, match=r"stress_string: ports \['INH', 'INL'\] missing"):
        stress.run("stress_string", CASES / "stress_receiver_taps.spice", _header(spec, tmp_path), tmp_path / "grid",
                   3.3)


def test_resistor_body_on_a_piece_of_an_attached_ground_is_no_bare_well():
    print("an extracted bias whose resistor bodies sit on pieces of VSS needs no junction; an inner well does")
    bias = spice.read(CASES / "stress_bias_pieces.spice")["canrx_bias"]
    attached = stress.Instance("Xbias", bias, attached=True)
    assert stress.bare_wells([attached], []) == ["Xbias.nwell1"]
    assert stress.in_well(attached, "VSS__label9xt3") == "VSS"
    assert stress.in_well(attached, "nwell1") == "Xbias.nwell1"


# The grid of each supply state

VISITS = tomllib.loads((CASES / "stress_visits.toml").read_text())["visits"]


def _grid():
    steps = int(round((stress.PIN_MAX - stress.PIN_MIN) / stress.PIN_STEP))
    volts = [stress.PIN_MIN + stress.PIN_STEP * index for index in range(steps + 1)]
    return [(high, low) for low in volts for high in volts]


def _edited(points, case):
    """The points with the case's points taken out, and its added points put in after their first visit (or at
    the end), as a sweep that comes back to a point would visit them."""
    dropped = {tuple(point) for point in case.get("drop", [])}
    points = [point for point in points if point not in dropped]
    for point in map(tuple, case.get("add", [])):
        points.insert(points.index(point) + 1 if point in points else len(points), point)
    return points


@pytest.mark.parametrize("case", VISITS, ids=[case["name"] for case in VISITS])
def test_grid_check_counts_each_point_once(case):
    points = _edited(_grid(), case)
    counts = Counter(points)
    print(f"{case['name']}: {len(points)} points visited, {len(counts)} of them distinct, "
          f"{sum(1 for count in counts.values() if count > 1)} visited more than once")
    canh, canl = (np.array(column) for column in zip(*points))
    if not case["says"]:
        assert len(points) == len(counts) == 39 ** 2
        seen = stress.visits(case["state"], canh, canl)
        assert len(seen) == 39 ** 2 and sorted(seen.values()) == list(range(39 ** 2))
        return
    assert len(counts) < 39 ** 2 or max(counts.values()) > 1 or case["name"] == "off_grid"
    with pytest.raises(stress.StressError, match=re.escape(f"the {case['state']} grid {case['says']}")):
        stress.visits(case["state"], canh, canl)


def test_serpentine_steps_one_pin_or_both_and_switches_once():
    print("the sweep visits every point of the grid once, each one step of one pin or of both from the one before, "
          "with the bus differential never falling")
    order = stress.serpentine()
    assert sorted(order) == sorted((high, low) for high in range(39) for low in range(39))
    for before, after in zip(order, order[1:]):
        moves = [b - a for a, b in zip(before, after)]
        assert sorted(abs(move) for move in moves) in ([0, 1], [1, 1])
        if moves[0] and moves[1]:
            assert moves[0] == moves[1]
    differences = [high - low for high, low in order]
    assert differences == sorted(differences)

    # the pin tables give each pin's grid volts at every integer index, and 0 V at -1 for the steps
    for column in (0, 1):
        volts = [stress.PIN_MIN + stress.PIN_STEP * point[column] for point in order]
        table = np.array(stress.pin_table(volts))
        assert len(table) < 200
        assert list(np.interp(np.arange(-1, len(order)), table[:, 0], table[:, 1])) == [0.0] + volts


@pytest.mark.parametrize("case", [case for case in VISITS if case["name"] in ("missing", "repeated")],
                         ids=["missing", "repeated"])
def test_bench_refuses_a_sweep_that_is_not_the_grid(spec, tmp_path, monkeypatch, case):
    print(f"the bench run with the case's edit of its own sweep ({case['name']}) fails on the first state's grid")
    steps = int(round((stress.PIN_MAX - stress.PIN_MIN) / stress.PIN_STEP))
    order = stress.serpentine()
    index = {stress.PIN_MIN + stress.PIN_STEP * step: step for step in range(steps + 1)}
    volts = _edited([(stress.PIN_MIN + stress.PIN_STEP * high, stress.PIN_MIN + stress.PIN_STEP * low)
                     for high, low in order], case)
    monkeypatch.setattr(stress, "serpentine", lambda: [(index[high], index[low]) for high, low in volts])
    with pytest.raises(stress.StressError, match=re.escape(f"the powered grid {case['says']}")):
        _run(spec, tmp_path, "stress_string")
