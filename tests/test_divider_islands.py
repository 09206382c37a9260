# Island predictions against ngspice

from dataclasses import replace

import numpy as np
import pytest

from bierail import kit
from bierail.sim import ngspice, rawfile
from bierail.sizing import SizingError
from bierail.sizing import divider as divider_sizing
from bierail.sizing import divider_body

CELL = "cells/canrx_divider.spice"
INSTANCE = "X1 CANH CANL INH INL VREFP 0 canrx_divider"


@pytest.fixture(scope="module")
def islands_netlist(root, divider, record, tmp_path_factory):
    """The schematic with the island junctions added at their planned size."""
    text = divider_body.with_junctions((root / CELL).read_text(), divider, record["divider"]["body"])
    path = tmp_path_factory.mktemp("islands") / "canrx_divider.spice"
    path.write_text(text)
    return path


def _deck(title, corner, netlist, body):
    return "\n".join([f"* {title}", ngspice.header(corner), f".include {netlist}", INSTANCE, body, ".end", ""])


def _island_names(count):
    return [f"v(x1.isl_h{k})" for k in range(1, count + 1)]


def _let_islands(count):
    return "\n".join([f"let island{k} = v(x1.isl_h{k})" for k in range(1, count + 1)] +
                     [" ".join(["print"] + [f"island{k}" for k in range(1, count + 1)])])


def test_island_voltages_against_ngspice(spec, design, divider, islands_netlist, tmp_path):
    print("island voltages at tt: CANH at 16 V unpowered, then at -3 V powered")
    count = divider.series["T"]
    body = f"""VREF VREFP 0 0
VH CANH 0 16
VL CANL 0 2.5
.control
op
{_let_islands(count)}
alter VREF dc=3.3
alter VH dc=-3
op
{_let_islands(count)}
.endc"""
    found = ngspice.run(_deck("island voltages", spec.corner("tt"), islands_netlist, body), tmp_path / "op")
    corner = spec.corner("tt")
    for index, (vrefp, pin) in enumerate(((0.0, 16.0), (3.3, -3.0))):
        network = divider_sizing.island_side(divider, design["divider"], corner, "H", vrefp, spec.kit)
        predicted = network.islands(network.solve(pin))
        simulated = np.array([found[f"island{k}"][index] for k in range(1, count + 1)])
        print(f"pin {pin:g} V: predicted {np.round(predicted, 3)}, ngspice {np.round(simulated, 3)}")
        assert np.max(np.abs(predicted - simulated)) < 5e-3


def test_island_input_resistance_against_ngspice(spec, record, islands_netlist, tmp_path):
    print("input resistance at tt with CANH at 2.5 V, ladders and diodes conducting")
    body = """VREF VREFP 0 3.3
VH CANH 0 2.5
VL CANL 0 2.5
.control
dc VH 2.499 2.501 0.002
let rin = -0.002 / (i(vh)[1] - i(vh)[0])
print rin
.endc"""
    found = ngspice.run(_deck("island input resistance", spec.corner("tt"), islands_netlist, body), tmp_path / "rin")
    predicted = record["divider"]["predictions"]["input_resistance_kohm"]["tt"]
    print(f"ngspice {found['rin'][0] / 1e3:.2f} kohm, predicted {predicted} kohm")
    assert found["rin"][0] / 1e3 == pytest.approx(predicted, rel=3e-3)


def test_island_step_against_ngspice(spec, divider, record, islands_netlist, tmp_path):
    print("CANH steps from 16 V to -3 V in 1 us and back at tt, powered")
    count = divider.series["T"]
    string = ["v(inh)"] + [f"v(x1.nth_0_{k})" for k in range(1, count)] + ["v(canh)"]
    body = f"""VREF VREFP 0 3.3
VH CANH 0 pwl(0 16 3u 16 4u -3 7u -3 8u 16 11u 16)
VL CANL 0 2.5
.control
set filetype=binary
save {' '.join(string + _island_names(count))}
tran 5n 11u
write step.raw
.endc"""
    ngspice.run(_deck("island step", spec.corner("tt"), islands_netlist, body), tmp_path / "step")
    plot = rawfile.read(tmp_path / "step" / "step.raw")[0]
    nodes = [plot[name] for name in string]
    islands = [plot[name] for name in _island_names(count)]
    worst = max(max(np.max(np.abs(nodes[k - 1] - islands[k - 1])), np.max(np.abs(nodes[k] - islands[k - 1])))
                for k in range(1, count + 1))
    predicted = record["divider"]["predictions"]["islands"]["tt"]["step_body_stress_v"]
    print(f"largest end-to-island voltage: ngspice {worst:.3f} V, predicted {predicted} V (both sides)")
    assert worst == pytest.approx(predicted, abs=0.05)


def test_island_threshold_against_ngspice(spec, record, islands_netlist, tmp_path):
    predicted = record["divider"]["predictions"]["threshold_with_islands_mv"]
    for vcm in (2.5, 7.0):
        print(f"threshold at tt, common mode {vcm:g} V")
        body = f"""VREF VREFP 0 3.3
VH CANH 0 {vcm + 0.5}
VL CANL 0 {vcm - 0.5}
.control
op
let one = v(inh)-v(inl)
print one
alter VH dc={vcm}
alter VL dc={vcm}
op
let zero = v(inh)-v(inl)
print zero
.endc"""
        found = ngspice.run(_deck("island threshold", spec.corner("tt"), islands_netlist, body), tmp_path / f"th{vcm}")
        threshold = -found["zero"][0] / (found["one"][0] - found["zero"][0]) * 1000
        expected = predicted[f"{vcm:g}"]
        print(f"ngspice {threshold:.2f} mV, predicted {expected} mV")
        assert threshold == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("corner_name", ["tt", "sf_cold"])
def test_island_tap_delay_against_ngspice(spec, design, record, islands_netlist, tmp_path, corner_name):
    # The kit's island junction does not converge at 125 C (its capacitance term's junction potential goes
    # negative), so the schematic runs at the corners where it does.
    from bierail.checks import taps
    print(f"tap delay at {corner_name} against a transient of the schematic with its island junctions")
    found = taps.delays(spec.corner(corner_name), islands_netlist, tmp_path / "delay", design["divider"]["tap_load_pf"])
    predicted = record["divider"]["predictions"]["tap_delay_ns"][corner_name]
    print(f"schematic {found}, predicted {predicted}")
    for edge in ("dominant", "recessive"):
        assert found[edge] == pytest.approx(predicted[edge], rel=0.12), edge
    assert (found["recessive"] > found["dominant"]) == (predicted["recessive"] > predicted["dominant"])


@pytest.mark.parametrize("xd_um,temp", [(0.0, 27.0), (1.0, 27.0), (1.0, -55.0), (0.0, -55.0)])
def test_junction_breakdown_against_ngspice(spec, tmp_path, xd_um, temp):
    print(f"island junction breakdown at 1 uA, xd {xd_um} um, {temp:g} C")
    deck = "\n".join(["* breakdown", ngspice.header(spec.corner("tt")), f".temp {temp:g}",
                      f"XJ a 0 ddnwpsub w=5u l=100u xd={xd_um:g}u", "VA a 0 0", ".control", "dc VA 8 40 0.01",
                      "meas dc vbd when i(va)=-1e-6 fall=1", ".endc", ".end", ""])
    found = ngspice.run(deck, tmp_path / "bv")["vbd"][0]
    predicted = divider_body.island_junction(spec.kit, 500, 210, xd_um).breakdown(temp)
    print(f"ngspice {found:.2f} V, predicted {predicted:.2f} V")
    assert found == pytest.approx(predicted, rel=0.02)


@pytest.mark.parametrize("reverse", [0.0, 10.0])
def test_junction_capacitance_against_ngspice(spec, tmp_path, reverse):
    print(f"island junction capacitance at {reverse:g} V reverse, tt")
    deck = "\n".join(["* junction capacitance", ngspice.header(spec.corner("tt")),
                      "XJ a 0 ddnwpsub w=5u l=100u xd=1u", f"VA a 0 dc {reverse:g} ac 1", ".control",
                      "ac lin 1 1meg 1meg", "let c = -imag(i(va)) / (2 * 3.14159265 * 1e6)", "print c", ".endc",
                      ".end", ""])
    found = ngspice.run(deck, tmp_path / "cap")["c"][0]
    predicted = divider_body.island_junction(spec.kit, 500, 210, 1.0).capacitance(reverse)
    print(f"ngspice {found * 1e15:.2f} fF, predicted {predicted * 1e15:.2f} fF")
    assert found == pytest.approx(predicted, rel=0.1)


# Sizing refusals
def _row(name, worst, bound):
    return {"name": name, "corner": "tt", "worst_v": worst, "bound_v": bound, "margin_v": bound - worst}


def test_island_condition_just_past_is_refused():
    with pytest.raises(SizingError, match="island_forward at tt 0.301"):
        divider_sizing.check_islands([_row("island_forward", 0.301, 0.3)])
    divider_sizing.check_islands([_row("island_forward", 0.299, 0.3)])
    with pytest.raises(SizingError, match="body_stress"):
        divider_sizing.check_islands([_row("body_stress", 3.301, 3.3)])
    with pytest.raises(SizingError, match="island_reverse"):
        divider_sizing.check_islands([_row("island_reverse", 25.23, 25.22)])


@pytest.mark.parametrize("dc,step", [(3.0, 3.2), (3.2, 3.0)])
def test_island_constraints_take_the_worse_of_dc_and_step(spec, design, dc, step):
    figures = {"body_stress_v": dc, "step_body_stress_v": step, "island_forward_v": 0.1,
               "step_island_forward_v": 0.25, "island_reverse_v": 14.0, "breakdown_v": 31.5}
    rows = {row["name"]: row for row in divider_sizing.island_constraints({"tt": figures}, spec, design["divider"])}
    assert rows["body_stress"]["worst_v"] == 3.2
    assert rows["island_forward"]["worst_v"] == 0.25
    assert rows["island_reverse"]["bound_v"] == pytest.approx(0.8 * 31.5)


def test_unknown_body_scheme_is_refused(divider, design):
    with pytest.raises(SizingError, match="body_scheme 'tubs'"):
        divider_sizing.body_section(divider, dict(design["divider"], body_scheme="tubs"))


def test_islands_need_one_t_string(divider, design):
    doubled = replace(divider, parallel=dict(divider.parallel, T=2))
    with pytest.raises(SizingError, match="one T string"):
        divider_sizing.body_section(doubled, design["divider"])


def test_missing_diode_models_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(kit, "models", lambda name: tmp_path)
    with pytest.raises(divider_body.BodyError, match="unreadable"):
        divider_body.dpantenna("nokit", 1.0, 1.0)


def test_garbled_junction_expression_fails(monkeypatch, tmp_path, spec):
    text = (kit.models(spec.kit) / "diodes.lib").read_text()
    garbled = text.replace("+cj=70.13e-18", "+cj='70.13e-18;import os'")
    (tmp_path / "diodes.lib").write_text(garbled)
    monkeypatch.setattr(kit, "models", lambda name: tmp_path)
    with pytest.raises(divider_body.BodyError):
        divider_body.island_junction("nokit", 500, 210, 1.0)
