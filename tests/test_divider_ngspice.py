# Divider predictions against ngspice

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from bierail import kit
from bierail.checks import junctions, taps
from bierail.sim import ngspice
from bierail.sizing import divider as divider_sizing
from decks import CASES, deck

CELL = "cells/canrx_divider.spice"


def test_taps_and_threshold_at_tt(spec, design, divider, root, tmp_path):
    print("dc of the divider netlist at tt")
    corner = spec.corner("tt")
    found = ngspice.run(deck("divider_dc.sp", corner, netlist=root / CELL), tmp_path / "dc")

    # the islands' diodes and ladders load the T strings once a pin is positive
    targets = design["divider"]
    inh, inl = (divider_sizing.island_side(divider, targets, corner, side, 3.6, spec.kit).solve(pin)[0]
                for side, pin in (("H", -3.0), ("L", 16.0)))
    assert found["inh"][0] == pytest.approx(inh, rel=1e-3)
    assert found["inl"][0] == pytest.approx(inl, rel=1e-3)
    threshold = -found["zero"][0] / (found["one"][0] - found["zero"][0])
    print(f"threshold {threshold * 1000:.2f} mV at 3.3 V and 7 V common mode")
    assert threshold == pytest.approx(divider_sizing.island_threshold(divider, targets, corner, 7.0, 3.3, spec.kit),
                                      rel=1e-3)


def test_input_resistance_and_vrefp_current(spec, divider, record, root, tmp_path):
    print("VREFP current at -2 V common mode and input resistance at 2.5 V, ff_cold")
    corner = spec.corner("ff_cold")
    found = ngspice.run(deck("divider_currents.sp", corner, netlist=root / CELL), tmp_path / "currents")
    predicted = record["divider"]["predictions"]
    assert found["iref"][0] * 1e6 == pytest.approx(predicted["vrefp_current_ua"]["ff_cold"], rel=2e-3)
    rin = 0.002 / (found["ih1"][0] - found["ih0"][0]) / 1e3
    print(f"VREFP current {found['iref'][0] * 1e6:.2f} uA, input resistance {rin:.2f} kohm at ff_cold")
    assert rin == pytest.approx(predicted["input_resistance_kohm"]["ff_cold"], rel=2e-3)


@pytest.fixture(scope="module")
def extracted(extraction):
    """The netlist that make extract makes of the built layout with signoff extract."""
    return extraction("canrx_divider")


def _with_islands(extracted, root, folder, corner):
    """The extracted netlist with the island junctions that extraction leaves out, read from the layout."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "extracted_islands.spice"
    path.write_text(junctions.netlist_with_islands(extracted, "canrx_divider", root / "build/gds/canrx_divider.gds",
                                                   corner.temp))
    return path


@pytest.mark.parametrize("corner_name", ["ss_hot", "tt"])
def test_tap_delay_after_extraction(spec, design, record, extracted, root, tmp_path, corner_name):
    print(f"tap delay at {corner_name} against a transient of the extracted layout with its island junctions")
    corner = spec.corner(corner_name)
    netlist = _with_islands(extracted, root, tmp_path, corner)
    found = taps.delays(corner, netlist, tmp_path / "delay", design["divider"]["tap_load_pf"])
    predicted = record["divider"]["predictions"]["tap_delay_extracted_ns"][corner_name]
    print(f"extracted {found}, predicted {predicted}")
    # the capacitance scale was fitted on the ss_hot recessive edge and overestimates the other edges by up to 11 %
    assert found["recessive"] == pytest.approx(predicted["recessive"], rel=0.04)
    assert found["dominant"] <= predicted["dominant"] * 1.04
    assert found["dominant"] == pytest.approx(predicted["dominant"], rel=0.15)
    assert found["recessive"] <= 20.0


@pytest.mark.parametrize("corner_name", ["ss_hot", "tt"])
def test_taps_matched_after_extraction(spec, design, extracted, root, tmp_path, corner_name):
    print(f"tap skew at {corner_name} on the extracted layout with its island junctions")
    corner = spec.corner(corner_name)
    netlist = _with_islands(extracted, root, tmp_path, corner)
    skew = taps.skew(corner, netlist, tmp_path / "skew", design["divider"]["tap_load_pf"])
    print(f"INH crosses {skew:+.3f} ns after INL")
    assert abs(skew) <= 0.2


def _common_mode_step_measured(corner, netlist, folder, load_pf, k):
    """The excursions of V(INH) - V(INL) beyond its settled values on each edge, from ngspice's own measures on a
    deck of tests/cases with a finer time step, referred to the bus in mV: {edge: (toward dominant, toward
    recessive)}."""
    text = deck("divider_cm_step.sp", corner, netlist=Path(netlist).resolve(), load=load_pf, vdd=corner.vdd)
    found = {name: values[0] for name, values in ngspice.run(text, folder).items()}
    settled = {"rise": (found["rise_before"], found["rise_after"]), "fall": (found["rise_after"], found["fall_after"])}
    return {edge: ((found[f"{edge}_high"] - max(settled[edge])) / k * 1000,
                   (min(settled[edge]) - found[f"{edge}_low"]) / k * 1000) for edge in ("rise", "fall")}


def test_common_mode_step_after_extraction(spec, design, divider, extracted, root, tmp_path):
    # The islands charge through their diodes at slightly different rates on the two sides, so the taps part for a
    # while after each edge. The tap bench's figures are checked against a second run that ngspice measures itself.
    corner, load = spec.corner("tt"), design["divider"]["tap_load_pf"]
    netlist = _with_islands(extracted, root, tmp_path, corner)
    found = taps.common_mode_step(corner, netlist, tmp_path / "cmstep", load, divider.k)
    measured = _common_mode_step_measured(corner, netlist, tmp_path / "measured", load, divider.k)
    dominant, recessive = (max(values[side] for values in found.values()) for side in (0, 1))
    print(f"common-mode step -2 V to 7 V and back: {dominant:.1f} mV toward dominant, "
          f"{recessive:.1f} mV toward recessive, referred to the bus")
    for edge in ("rise", "fall"):
        print(f"  {edge}: tap bench {found[edge][0]:.2f} mV and {found[edge][1]:.2f} mV, ngspice's measures "
              f"{measured[edge][0]:.2f} mV and {measured[edge][1]:.2f} mV (toward dominant, toward recessive)")

    # each edge and sense against the second run, within 10 % or 1 mV
    for edge in ("rise", "fall"):
        for side in (0, 1):
            assert found[edge][side] == pytest.approx(measured[edge][side], rel=0.1, abs=1.0), (edge, side)
    assert dominant > 10 and recessive > 10


def _unmatched(root, folder):
    """The schematic inside the wrapper of tests/cases that adds a capacitor on INH alone."""
    drawn = (root / CELL).read_text()
    assert drawn.count(".subckt canrx_divider ") == 1
    renamed = drawn.replace(".subckt canrx_divider ", ".subckt canrx_divider_drawn ")
    renamed = renamed.replace(".ends canrx_divider\n", ".ends canrx_divider_drawn\n")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "unmatched.spice"
    path.write_text(renamed + (CASES / "divider_inh_load.spice").read_text())
    return path


def test_tap_benches_on_the_schematic(spec, design, divider, root, tmp_path):
    # both pins stepped together give matched taps, and a capacitor on INH alone makes INH late and pulls the
    # difference toward recessive while the pins rise
    corner, load = spec.corner("tt"), design["divider"]["tap_load_pf"]
    # the islands' diodes run at slightly different currents on the two sides, which left 1.3 ps here
    assert abs(taps.skew(corner, root / CELL, tmp_path / "skew", load)) < 0.01
    matched = taps.common_mode_step(corner, root / CELL, tmp_path / "cm", load, divider.k)
    # the islands' diodes run at slightly different currents on the two sides, which left 0.12 mV here
    assert max(max(values) for values in matched.values()) < 1.0
    unmatched = _unmatched(root, tmp_path / "unmatched")
    assert taps.skew(corner, unmatched, tmp_path / "skew_unmatched", load) > 0.1
    found = taps.common_mode_step(corner, unmatched, tmp_path / "cm_unmatched", load, divider.k)
    print(f"20 fF on INH, (toward dominant, toward recessive) in mV: {found}")
    assert found["rise"][1] > 10 and found["rise"][1] > 5 * found["rise"][0]
    assert found["fall"][0] > 10 and found["fall"][0] > 5 * found["fall"][1]


def _monte_carlo(spec, root, folder, seed, copies):
    def differences(name):
        return ([f"let {name}{i} = v(inh{i})-v(inl{i})" for i in range(copies)] +
                [f"print {name}{i}" for i in range(copies)])

    text = deck("divider_monte_carlo.sp", spec.corner("tt"), mismatch=True, netlist=root / CELL,
                copies=[f"X{i} CANH CANL INH{i} INL{i} VREFP 0 canrx_divider" for i in range(copies)],
                one=differences("one"), zero=differences("zero"))
    found = ngspice.run(text, folder, seed=seed)
    one = np.array([found[f"one{i}"][0] for i in range(copies)])
    zero = np.array([found[f"zero{i}"][0] for i in range(copies)])
    return -zero / (one - zero) * 1000


def test_threshold_sigma_against_monte_carlo(spec, divider, record, root, tmp_path):
    # ngspice slows down with the square of the deck size, so four decks of 30 copies run in place of one of 120
    seeds, copies = (11, 12, 13, 14), 30
    print(f"divider Monte Carlo, {len(seeds) * copies} samples at 7 V common mode")
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = pool.map(lambda seed: _monte_carlo(spec, root, tmp_path / f"mc{seed}", seed, copies), seeds)
        thresholds = np.concatenate(list(runs))
    sigma = thresholds.std(ddof=1)
    predicted = record["divider"]["predictions"]["threshold_sigma_mv"]["7"]
    print(f"sigma {sigma:.2f} mV from ngspice, {predicted} mV predicted")
    middle = record["divider"]["predictions"]["threshold_with_islands_mv"]["7"]
    assert abs(thresholds.mean() - middle) < 3 * sigma / len(thresholds) ** 0.5 + 1.0
    assert sigma == pytest.approx(predicted, rel=0.25)


def test_unit_resistance_against_ngspice(spec, divider, tmp_path):
    resistor = kit.rppd(spec.kit)
    print("one unit at ss_hot")
    corner = spec.corner("ss_hot")
    found = ngspice.run(deck("divider_unit.sp", corner, w=divider.w_um, l=divider.l_um), tmp_path / "unit")
    assert found["r"][0] == pytest.approx(resistor.ohm(divider.w_um, divider.l_um, corner.res, corner.temp), rel=1e-3)
