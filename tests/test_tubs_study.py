# Tub study netlists

import importlib.util

import pytest

from bierail.sim import spice


@pytest.fixture(scope="module")
def tubs(root):
    spec = importlib.util.spec_from_file_location("tubs", root / "study/divider_body/tubs.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _cell(tubs, scheme):
    return spice.parse(tubs.build(scheme))["canrx_divider"]


@pytest.mark.parametrize("scheme", ["tie", "or", "short"])
def test_every_t_unit_has_its_own_tub(tubs, scheme):
    print(f"tubs and ladder of scheme {scheme}")
    cell = _cell(tubs, scheme)
    by_model = {}
    for device in cell.devices:
        by_model.setdefault(device.model, []).append(device)
    assert len(by_model["isolbox"]) == 14
    assert len(by_model["rhigh"]) == 16
    assert len(by_model["dpantenna"]) == (28 if tubs.SCHEMES[scheme]["vrefp"] else 14)
    assert not any(net.startswith("isl_") for device in cell.devices for net in device.nets)

    # each T unit's body is the p-well of its own tub
    units = {d.name[4:]: d for d in by_model["rppd"] if d.name.startswith("XRT_")}
    boxes = {d.name[4:]: d for d in by_model["isolbox"]}
    assert sorted(units) == sorted(boxes)
    for key, unit in units.items():
        assert boxes[key].nets[0] == unit.nets[2]
        assert boxes[key].nets[2] == "VSS"
        assert boxes[key].params["xd"] == f"{tubs.TUB_XD_UM:g}u"


def test_tie_scheme_wires_the_tap_side_end(tubs):
    print("p-well on the tap-side end, tub charged from the pin-side end")
    cell = _cell(tubs, "tie")
    units = {d.name: d for d in cell.devices}
    for side in "HL":
        nodes = tubs.chain(side)
        for k in range(1, tubs.UNITS + 1):
            assert units[f"XRT_{side}{k}"].nets[2] == nodes[k - 1]
            assert units[f"XDC_{side}{k}"].nets == [nodes[k], f"tub_{side.lower()}{k}"]


def test_sense_sources_sit_on_tub_terminals(tubs):
    print("zero-volt sources on the p-well and substrate terminals")
    text = tubs.build("or", sense=True)
    assert text.count("\nVPW_") == 14 and text.count("\nVBN_") == 14
    assert "XTB_H1 pws_h1 tub_h1 bns_h1 isolbox" in text
