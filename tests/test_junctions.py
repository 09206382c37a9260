# Junction check

import importlib.util
import math

import numpy as np
import pytest

from bierail.checks import junctions, stress
from bierail.sim import ngspice, rawfile, spice

CELL = "stress_islands"


@pytest.fixture(scope="module")
def layouts(root, tmp_path_factory):
    spec = importlib.util.spec_from_file_location("junction_layouts", root / "tests/cases/junction_layouts.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    folder = module.write(tmp_path_factory.mktemp("junction_layouts"))
    print(f"junction layouts drawn in {folder}")
    return folder


def _side(bv=31.5, tcv=0.0, name="XJ1"):
    return junctions.Side(name, "VSS", "isl", bv, tcv)


def _voltages(island, substrate=0.0):
    return {"isl": np.array([island]), "VSS": np.array([substrate])}


# Forward limit

@pytest.mark.parametrize("forward,verdict", [(0.29, "PASS"), (0.31, "FAIL")])
def test_forward_limit(forward, verdict):
    print(f"island {forward} V under the substrate")
    volts, side, _ = junctions.forward([_side()], _voltages(-forward))
    assert volts == pytest.approx(forward)
    found = junctions.verdict(volts, side.name, 0.1, 3.0, side.name)
    assert found.startswith(verdict)
    if verdict == "FAIL":
        assert "XJ1 forward 0.310 V, 0.010 V past 0.3 V" in found


# Reverse limit against each edge model's breakdown

@pytest.mark.parametrize("xd_um,bv", [(0.5, 13.54), (1.0, -11.70818 - 8.218455 + 51.45397)])
@pytest.mark.parametrize("share,verdict", [(0.799, "PASS"), (0.801, "FAIL")])
def test_reverse_limit_for_both_edge_models(xd_um, bv, share, verdict):
    print(f"xd {xd_um} um at {100 * share:.1f} % of breakdown, 125 C")
    edge_bv, tcv = junctions.edge_breakdown(xd_um)
    assert edge_bv == pytest.approx(bv, rel=1e-6)
    assert tcv == (-747.415e-6 if xd_um < 0.6 else -980.73e-6)
    junction = junctions.Junction("XJ1", "ddnwpsub", ("isl", "VSS"), {"xd": xd_um * 1e-6})
    side, = junction.sides()
    # ngspice raises bv with temperature for a negative tcv (test_junction_breakdown_against_ngspice)
    hot = bv * (1 - tcv * (125 - 27))
    assert side.breakdown(125) == pytest.approx(hot)
    (volts, _, _), (ratio, _, worst, _) = junctions.reverse([side], _voltages(share * hot), 125)
    assert ratio == pytest.approx(share) and volts == pytest.approx(share * hot)
    assert junctions.verdict(-1.0, "XJ1", ratio, volts, worst.name).startswith(verdict)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    print("two islands, the narrow-enclosure one nearer its breakdown but lower in volts")
    sides = [junctions.Side("XJ1", "VSS", "isl1", 31.5), junctions.Side("XJ2", "VSS", "isl2", 13.54)][::order]
    voltages = {"isl1": np.array([12.0, -0.2]), "isl2": np.array([-0.1, 11.0]), "VSS": np.zeros(2)}
    (volts, side, index), (ratio, _, worst, worst_index) = junctions.reverse(sides, voltages, 27)
    assert (volts, side.name, index) == (12.0, "XJ1", 0)
    assert (worst.name, worst_index) == ("XJ2", 1) and ratio == pytest.approx(11.0 / 13.54)
    volts, side, index = junctions.forward(sides, voltages)
    assert (volts, side.name, index) == (0.2, "XJ1", 1)


def test_missing_voltage_fails():
    with pytest.raises(junctions.JunctionError, match="no voltage for net isl"):
        junctions.forward([_side()], {"VSS": np.zeros(1)})
    with pytest.raises(junctions.JunctionError, match="no junction"):
        junctions.reverse([], {}, 27)


def test_tub_sides():
    print("isolbox: inner p-well to tub at 9.7 V, tub to substrate by its enclosure")
    tub = junctions.Junction("XT1", "isolbox", ("pw", "tub", "VSS"), {"xd": 1e-6})
    inner, outer = tub.sides()
    assert (inner.anode, inner.cathode, inner.bv) == ("pw", "tub", 9.7)
    assert (outer.anode, outer.cathode) == ("VSS", "tub") and outer.bv == pytest.approx(31.53, abs=0.01)
    assert tub.line("XT1_bn") == "XT1 pw tub XT1_bn isolbox xd=1e-06"


# Convergence table

@pytest.mark.parametrize("xd_um", [1.0])
def test_hot_limit_against_the_kit(xd_um, tmp_path):
    print(f"the kit's ddnwpsub at xd {xd_um} um converges at the tabled hottest degree and fails one above")
    hottest = junctions.CONVERGES[xd_um][1]
    assert junctions.converges(xd_um, hottest) and not junctions.converges(xd_um, hottest + 1)
    assert junctions.runs_through(xd_um, hottest, tmp_path / "at")
    assert not junctions.runs_through(xd_um, hottest + 1, tmp_path / "above")


def test_convergence_between_and_past_the_scan():
    between = junctions.converges(0.9, 125)
    assert between == (junctions.converges(0.8, 125) and junctions.converges(1.0, 125))
    with pytest.raises(junctions.JunctionError, match="past the scanned"):
        junctions.converges(50.0, 27)


# Layout

def test_islands_read(layouts):
    print("two islands, 1 um and 0.5 um of PWell block, labels on Metal1 and Metal2")
    wide, square = junctions.read_islands(layouts / "two_islands.gds", CELL)
    assert (wide.label, square.label) == ("isl1", "isl2")
    assert wide.area_um2 == pytest.approx(200.0) and wide.perimeter_um == pytest.approx(60.0)
    assert square.area_um2 == pytest.approx(100.0) and square.perimeter_um == pytest.approx(40.0)
    assert wide.xd_um == pytest.approx(1.0) and square.xd_um == pytest.approx(0.5)


def test_smallest_enclosure(layouts):
    island, = junctions.read_islands(layouts / "shifted_block.gds", CELL)
    assert island.xd_um == pytest.approx(0.7)


def test_island_without_block(layouts):
    island, = junctions.read_islands(layouts / "no_block.gds", CELL)
    assert island.xd_um == 0.0


def test_block_ring_outside_the_well(layouts):
    island, = junctions.read_islands(layouts / "ring_block.gds", CELL)
    assert island.xd_um == pytest.approx(1.0)


def test_port_text_over_an_island_names_no_island(layouts):
    island, = junctions.read_islands(layouts / "port_over_island.gds", CELL, ports=("CANL", "CANH"))
    assert island.label == "isl1"
    with pytest.raises(junctions.JunctionError, match="holds labels CANL, isl1; one is needed"):
        junctions.read_islands(layouts / "port_over_island.gds", CELL)


def test_buried_layer_under_a_tie_is_no_tub(layouts):
    island, = junctions.read_islands(layouts / "tie_buried_layer.gds", CELL)
    assert island.label == "isl1" and island.area_um2 == pytest.approx(200.0)


@pytest.mark.parametrize("case,message", [
    ("unlabelled", "the n-well island at (35.00, 5.00) um has no label"),
    ("two_labels", "holds labels isl1, isl2; one is needed"),
    ("tub", "an isolated p-well is drawn: tubs are not read yet"),
    ("garbled", "cannot read the layout"),
    ("missing", "no such layout")])
def test_unreadable_layouts_fail(layouts, case, message):
    with pytest.raises(junctions.JunctionError, match=message.replace("(", r"\(").replace(")", r"\)")):
        junctions.read_islands(layouts / f"{case}.gds", CELL)


def test_labels_against_the_netlist(layouts):
    print("labels matched to nets, pieces and all")
    nets = ["isl1__label3xt2", "isl1__label3xt0", "isl2", "isl2__a_1", "VSS"]
    islands = junctions.read_islands(layouts / "two_islands.gds", CELL)
    assert junctions.match(islands, nets) == {"isl1": "isl1__label3xt0", "isl2": "isl2"}
    with pytest.raises(junctions.JunctionError, match="label isl9 .* names no net"):
        junctions.match(junctions.read_islands(layouts / "unknown_label.gds", CELL), nets)
    with pytest.raises(junctions.JunctionError, match="net isl1__label3xt0 is named by two n-well islands"):
        junctions.match(junctions.read_islands(layouts / "same_label.gds", CELL), nets)
    added = junctions.added(islands, nets)
    assert added[0].line("XJ1_bn") == "XJ1 isl1__label3xt0 XJ1_bn ddnwpsub ab=2e-10 pb=6e-05 xd=1e-06"


# Bench runs on the hand-worked islands

def _header(spec, folder, corner):
    path = folder / f"{corner}.spice"
    path.write_text(ngspice.header(spec.corner(corner)) + "\n")
    return path


def _point(folder, name, canh, net):
    raw = rawfile.read(folder / f"{name}.raw")[0]
    index = int(np.argmin(np.abs(raw["v(canh)"] - canh) + np.abs(raw["v(canl)"] - 2.5)))
    return float(raw[f"v(x1.{net})"][index])


def test_hand_worked_islands_at_tt(spec, root, tmp_path, capsys):
    print("island voltages of the hand-worked case against a hand calculation, tt")
    found = stress.run(CELL, root / "tests/cases/stress_islands.spice", _header(spec, tmp_path, "tt"),
                       tmp_path / "grid", 3.3, 27.0)
    printed = capsys.readouterr().out
    print(printed)

    # A pin at -3 V, powered: the p+ diode is reverse and the ladder holds the island at VSS
    assert abs(_point(tmp_path / "grid", "powered", -3.0, "isl1")) < 0.005

    # A pin at 16 V, supply off: the diode charges isl1 and the rhigh ladder (1360 ohm/sq over 30/0.42 squares,
    # plus 160 ohm at each head) drains it. The kit's dpantenna is built for reverse bias and its series
    # resistances (172.8 kohm um2 over the area, 1.577 Mohm over the perimeter, 473.4 kohm over four corners)
    # dominate its forward drop past 0.3 uA, so take each diode as a 1.0 V knee behind those resistances in
    # parallel. isl2 is charged from n1, two thirds of the pin.
    ladder = 1360 * 30 / 0.42 + 2 * 160
    diode = 1 / (0.6084 / 1.728e5 + 3.12 / 1.577e6 + 4 / 4.734e5)
    knee, n1 = 1.0, 16 * 2 / 3
    matrix = np.array([[1 / diode + 1 / ladder, -1 / ladder], [-1 / ladder, 1 / diode + 1.5 / ladder]])
    island1, island2 = np.linalg.solve(matrix, [(16 - knee) / diode, (n1 - knee) / diode])
    assert 12.3 < island1 < 12.6 and 8.8 < island2 < 9.1
    assert _point(tmp_path / "grid", "unpowered", 16.0, "isl1") == pytest.approx(island1, abs=0.1)
    assert found["junction_rev_max_v"] == pytest.approx(island1, abs=0.1)
    assert found["diode_fwd_max_v"] == pytest.approx(16 - island1, abs=0.1)
    assert found["junction_rev_ratio"] == pytest.approx(island1 / 31.53, abs=0.005)

    # No island goes more than a few tens of millivolts under the substrate, even on the step
    assert -0.05 < found["junction_fwd_max_v"] < 0.05
    assert abs(found["junction_fwd_current_ua"]) < 0.01
    assert found["junction_check"] == "PASS" and "junction check: PASS" in printed
    assert "junctions_left_out = 0" in printed
    assert "worst reverse junction: XJ1 isl1 to VSS, CANH 16.00 V" in printed


def test_junctions_from_the_layout_match_the_drawn_ones(spec, root, tmp_path, layouts, capsys):
    print("the bare islands with junctions from the layout, tt")
    found = stress.run(CELL, root / "tests/cases/stress_islands_bare.spice", _header(spec, tmp_path, "tt"),
                       tmp_path / "grid", 3.3, 27.0, layouts / "hand_islands.gds")
    printed = capsys.readouterr().out
    print(printed)
    assert "XJ1 on isl1: 200.00 um2, 60.00 um around, xd 1.000 um" in printed
    assert found["junction_rev_max_v"] == pytest.approx(12.43, abs=0.1)
    assert found["junction_check"] == "PASS"
    deck = (tmp_path / "grid" / "cells.spice").read_text()
    assert "XJ1 isl1 XJ1_bn ddnwpsub ab=2e-10 pb=6e-05 xd=1e-06" in deck
    assert "VXJ1 VSS XJ1_bn 0" in deck


def test_hot_corner_leaves_the_junctions_out(spec, root, tmp_path, capsys):
    print("the hand-worked islands at ss_hot, where the kit's ddnwpsub does not converge at xd 1 um")
    found = stress.run(CELL, root / "tests/cases/stress_islands.spice", _header(spec, tmp_path, "ss_hot"),
                       tmp_path / "grid", 3.0, 125.0)
    printed = capsys.readouterr().out
    print(printed)
    assert "junctions_left_out = 2" in printed
    assert "junction XJ1 on isl1 (xd 1 um) left out" in printed
    assert "junction_fwd_current_ua: not measured" in printed or "junction_fwd_current_ua" not in found
    deck = (tmp_path / "grid" / "cells.spice").read_text()
    assert " ddnwpsub " not in deck
    assert "DXJ1_area VSS isl1 XJ1_area temp=27" in deck and "DXJ1_side VSS isl1 XJ1_side temp=27" in deck
    breakdown = (-11.70818 - 8.218455 + 51.45397) * (1 + 980.73e-6 * 98)
    assert found["junction_rev_ratio"] == pytest.approx(found["junction_rev_max_v"] / breakdown, rel=1e-6)
    assert 11 < found["junction_rev_max_v"] < 14


def test_islands_without_junctions_fail(spec, root, tmp_path, capsys):
    print("the bare islands with no layout given")
    found = stress.run(CELL, root / "tests/cases/stress_islands_bare.spice", _header(spec, tmp_path, "tt"),
                       tmp_path / "grid", 3.3, 27.0)
    assert found["junction_check"] == ("FAIL no junction to the substrate on the well nets isl1, isl2 "
                                       "(no --layout given)")


def test_bench_exits_one_on_a_failed_check(spec, root, tmp_path, monkeypatch, capsys):
    print("the bench command on the bare islands without a layout")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(root / "tests/cases/stress_islands_bare.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(_header(spec, tmp_path, "tt")))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert stress.main([CELL]) == 1
    assert "junction check: FAIL" in capsys.readouterr().out


def test_classified_devices():
    print("dpantenna and dantenna count one pair, isolbox three, ddnwpsub none but a junction")
    text = """.subckt c CANH CANL VSS
XD1 CANH w dpantenna w=1u l=1u
XD2 VSS CANL dantenna w=1u l=1u
XT1 pw w VSS isolbox l=10u w=10u xd=1u
XJ1 w VSS ddnwpsub ab=1p pb=4u xd=1u
.ends"""
    pairs, _, found = stress.classify(spice.parse(text)["c"])
    assert [(pair.device, pair.kind) for pair in pairs] == [("XD1", "diode"), ("XD2", "diode")] + [("XT1", "tub")] * 3
    assert [(junction.name, junction.model) for junction in found] == [("XT1", "isolbox"), ("XJ1", "ddnwpsub")]
    with pytest.raises(junctions.JunctionError, match="XJ2: a ddnwpsub needs 2 nets"):
        stress.classify(spice.parse(".subckt c A VSS\nXJ2 A ddnwpsub xd=1u\n.ends")["c"])
    assert math.isinf(junctions.Side("D", "a", "b").bv)
