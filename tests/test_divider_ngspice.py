# Divider predictions against ngspice

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from bierail import kit, ngspice

CELL = "cells/canrx_divider.spice"


def _deck(title, corner, body, root, mismatch=False):
    return "\n".join([f"* {title}", ngspice.header(corner, mismatch), f".include {root / CELL}", body, ".end", ""])


def test_taps_and_threshold_at_tt(spec, divider, root, tmp_path):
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
    found = ngspice.run(_deck("divider dc", spec.corner("tt"), body, root), tmp_path / "dc")
    inh, inl = divider.taps(-3.0, 16.0, 3.6)
    assert found["inh"][0] == pytest.approx(inh, rel=1e-3)
    assert found["inl"][0] == pytest.approx(inl, rel=1e-3)
    threshold = -found["zero"][0] / (found["one"][0] - found["zero"][0])
    assert threshold == pytest.approx(divider.threshold(7.0, 3.3), rel=1e-3)


def test_input_resistance_and_vrefp_current(spec, divider, record, root, tmp_path):
    print("input resistance at tt and VREFP current at ff_cold")
    corner = spec.corner("ff_cold")
    body = """X1 CANH CANL INH INL VREFP 0 canrx_divider
VREF VREFP 0 3.6
VH CANH 0 -2
VL CANL 0 -2
.control
op
let iref = -i(vref)
let ih0 = -i(vh)
print iref ih0
alter VH dc=-1.9
op
let ih1 = -i(vh)
print ih1
.endc"""
    found = ngspice.run(_deck("divider currents", corner, body, root), tmp_path / "currents")
    predicted = record["divider"]["predictions"]
    assert found["iref"][0] * 1e6 == pytest.approx(predicted["vrefp_current_ua"]["ff_cold"], rel=2e-3)
    rin = 0.1 / (found["ih1"][0] - found["ih0"][0]) / 1e3
    assert rin == pytest.approx(predicted["input_resistance_kohm"]["ff_cold"], rel=2e-3)


def _tap_delays(spec, design, corner_name, netlist, folder):
    corner = spec.corner(corner_name)
    load = design["divider"]["tap_load_pf"]
    body = f"""X1 CANH CANL INH INL VREFP 0 canrx_divider
CH INH 0 {load}p
CL INL 0 {load}p
VREF VREFP 0 {corner.vdd}
VH CANH 0 pulse(2.5 3.25 20n 5n 5n 195n 400n)
VL CANL 0 pulse(2.5 1.75 20n 5n 5n 195n 400n)
.option klu
.control
tran 0.05n 420n
let vid = v(canh)-v(canl)
let dtap = v(inh)-v(inl)
meas tran dominant trig vid val=0.75 rise=1 targ dtap val=0 rise=1
meas tran recessive trig vid val=0.75 fall=1 targ dtap val=0 fall=1
.endc"""
    deck = "\n".join(["* divider tap delay", ngspice.header(corner), f".include {netlist}", body, ".end", ""])
    found = ngspice.run(deck, folder)
    return {edge: found[edge][0] * 1e9 for edge in ("dominant", "recessive")}


@pytest.mark.parametrize("corner_name", ["ss_hot", "tt"])
def test_tap_delay(spec, design, record, root, tmp_path, corner_name):
    print(f"tap delay at {corner_name} against a transient of the schematic")
    found = _tap_delays(spec, design, corner_name, root / CELL, tmp_path / "delay")
    predicted = record["divider"]["predictions"]["tap_delay_ns"][corner_name]
    for edge in ("dominant", "recessive"):
        assert found[edge] == pytest.approx(predicted[edge], rel=0.03), edge
    assert (found["recessive"] > found["dominant"]) == (predicted["recessive"] > predicted["dominant"])


def test_tap_delay_after_extraction(spec, design, record, root, tmp_path):
    print("tap delay at ss_hot against a transient of the extracted layout")
    gds = root / "build/gds/canrx_divider.gds"
    if not gds.is_file():
        built = subprocess.run([sys.executable, "-m", "bierail.cli", "layout", "canrx_divider", "--netlists", "cells",
                                "--out", "build/gds"], cwd=root, capture_output=True, text=True)
        assert built.returncode == 0, built.stderr
    extracted = subprocess.run(["signoff", "extract", "signoff/canrx.toml", "canrx_divider"], cwd=root,
                               capture_output=True, text=True)
    assert extracted.returncode == 0, extracted.stdout + extracted.stderr
    found = _tap_delays(spec, design, "ss_hot", root / "build/extracted/canrx_divider.spice", tmp_path / "delay")
    predicted = record["divider"]["predictions"]["tap_delay_extracted_ns"]["ss_hot"]
    print(f"extracted {found}, predicted {predicted}")
    for edge in ("dominant", "recessive"):
        assert found[edge] == pytest.approx(predicted[edge], rel=0.08), edge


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
    assert abs(thresholds.mean() - divider.threshold(7.0, 3.3) * 1000) < 3 * sigma / len(thresholds) ** 0.5 + 1.0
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
