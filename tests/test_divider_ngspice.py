# Divider predictions against ngspice

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bierail import kit
from bierail.checks import junctions, taps
from bierail.sim import ngspice
from bierail.sizing import divider as divider_sizing

CELL = "cells/canrx_divider.spice"


def _deck(title, corner, body, root, mismatch=False):
    return "\n".join([f"* {title}", ngspice.header(corner, mismatch), f".include {root / CELL}", body, ".end", ""])


def test_taps_and_threshold_at_tt(spec, design, divider, root, tmp_path):
    print("dc of the divider netlist at tt")
    body = """X1 CANH CANL INH INL VREFP 0 canrx_divider
VREF VREFP 0 3.6
VH CANH 0 -3
VL CANL 0 16
.control
op
let inh = v(inh)
let inl = v(inl)
print inh inl
alter VREF dc=3.3
alter VH dc=7.5
alter VL dc=6.5
op
let one = v(inh)-v(inl)
print one
alter VH dc=7
alter VL dc=7
op
let zero = v(inh)-v(inl)
print zero
.endc"""
    corner = spec.corner("tt")
    found = ngspice.run(_deck("divider dc", corner, body, root), tmp_path / "dc")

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
    body = """X1 CANH CANL INH INL VREFP 0 canrx_divider
VREF VREFP 0 3.6
VH CANH 0 -2
VL CANL 0 -2
.control
op
let iref = -i(vref)
print iref
alter VH dc=2.499
alter VL dc=2.5
op
let ih0 = -i(vh)
print ih0
alter VH dc=2.501
op
let ih1 = -i(vh)
print ih1
.endc"""
    found = ngspice.run(_deck("divider currents", corner, body, root), tmp_path / "currents")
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


def test_common_mode_step_after_extraction(spec, design, divider, extracted, root, tmp_path):
    # The README gives 88.9 mV toward dominant and 40.0 mV toward recessive at tt, beyond the settled values. The
    # unmatched taps gave 336 mV, and the matched divider on the substrate 32.8 mV; the islands charge through
    # their diodes at slightly different rates on the two sides.
    corner = spec.corner("tt")
    netlist = _with_islands(extracted, root, tmp_path, corner)
    found = taps.common_mode_step(corner, netlist, tmp_path / "cmstep", design["divider"]["tap_load_pf"], divider.k)
    dominant, recessive = (max(values[side] for values in found.values()) for side in (0, 1))
    print(f"common-mode step -2 V to 7 V and back: {dominant:.1f} mV toward dominant, "
          f"{recessive:.1f} mV toward recessive, referred to the bus")
    assert dominant == pytest.approx(88.9, rel=0.3)
    assert recessive == pytest.approx(40.0, rel=0.3)


def _unmatched(root, folder, extra_ff):
    """The schematic with a capacitor added on INH alone."""
    text = (root / CELL).read_text().replace(".ends canrx_divider", f"CEXTRA INH VSS {extra_ff}f\n.ends canrx_divider")
    path = folder / "unmatched.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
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
    unmatched = _unmatched(root, tmp_path / "unmatched", 20)
    assert taps.skew(corner, unmatched, tmp_path / "skew_unmatched", load) > 0.1
    found = taps.common_mode_step(corner, unmatched, tmp_path / "cm_unmatched", load, divider.k)
    print(f"20 fF on INH, (toward dominant, toward recessive) in mV: {found}")
    assert found["rise"][1] > 10 and found["rise"][1] > 5 * found["rise"][0]
    assert found["fall"][0] > 10 and found["fall"][0] > 5 * found["fall"][1]


def _monte_carlo(spec, root, folder, seed, copies):
    lines = [f"X{i} CANH CANL INH{i} INL{i} VREFP 0 canrx_divider" for i in range(copies)]
    lines += ["VREF VREFP 0 3.3", "VH CANH 0 7.5", "VL CANL 0 6.5", ".control", "op"]
    lines += [f"let one{i} = v(inh{i})-v(inl{i})" for i in range(copies)]
    lines += [f"print one{i}" for i in range(copies)]
    lines += ["alter VH dc=7", "alter VL dc=7", "op"]
    lines += [f"let zero{i} = v(inh{i})-v(inl{i})" for i in range(copies)]
    lines += [f"print zero{i}" for i in range(copies)] + [".endc"]
    found = ngspice.run(_deck("divider monte carlo", spec.corner("tt"), "\n".join(lines), root, mismatch=True),
                        folder, seed=seed)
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
    body = f"""V1 a 0 1
X1 a 0 0 rppd w={divider.w_um}u l={divider.l_um}u
.control
op
let r = -1/i(v1)
print r
.endc"""
    found = ngspice.run("\n".join(["* unit", ngspice.header(corner), body, ".end", ""]), tmp_path / "unit")
    assert found["r"][0] == pytest.approx(resistor.ohm(divider.w_um, divider.l_um, corner.res, corner.temp), rel=1e-3)
