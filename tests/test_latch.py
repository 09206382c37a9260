# Latch and output sizing: predictions and refusals

import json
import math
import tomllib
from pathlib import Path

import pytest

from bierail import config
from bierail.sizing import SizingError, latch, output

ROOT = Path(__file__).resolve().parent.parent
CASES = tomllib.loads((Path(__file__).parent / "cases/latch_predictions.toml").read_text())


@pytest.fixture(scope="module")
def spec():
    return config.specification(ROOT / "signoff/canrx.limits.toml")


@pytest.fixture(scope="module")
def record():
    return json.loads((ROOT / "design/canrx.sizing.json").read_text())


def _latch_points(values):
    return {corner: {"points": {"2.5": {"hysteresis_mv": value}}} for corner, value in values.items()}


@pytest.mark.parametrize("case", CASES["hysteresis"], ids=[case["name"] for case in CASES["hysteresis"]])
def test_hysteresis_window(spec, case):
    predictions = _latch_points(case["values"])
    if case["says"]:
        with pytest.raises(SizingError, match=case["says"]):
            latch.check([], predictions, spec)
    else:
        latch.check([], predictions, spec)


def test_headroom_short_is_refused(spec):
    rows = [{"name": "nmos_cascode_headroom", "corner": "fs_hot", "vcm_v": 7.0, "margin_v": -0.001}]
    with pytest.raises(SizingError, match="nmos_cascode_headroom 1 mV short at fs_hot, 7 V"):
        latch.check(rows, _latch_points({"tt": 60.0}), spec)


def _output_predictions(currents, taps=10.0, from_taps=20.0):
    edges = {"dominant": {"from_taps_ns": 10.0}, "recessive": {"from_taps_ns": from_taps}}
    return {corner: {"currents_ua": {"total": value}, "delay_ns": {"2.5": edges},
                     "tap_delay_ns": {"dominant": 8.0, "recessive": taps}} for corner, value in currents.items()}


@pytest.mark.parametrize("case", CASES["current"], ids=[case["name"] for case in CASES["current"]])
def test_core_current_limit(spec, case):
    predictions = _output_predictions(case["values"])
    if case["says"]:
        with pytest.raises(SizingError, match=case["says"]):
            output.check(predictions, spec, {})
    else:
        output.check(predictions, spec, {})


@pytest.mark.parametrize("case", CASES["delay"], ids=[case["name"] for case in CASES["delay"]])
def test_delay_margin(spec, case):
    predictions = _output_predictions({"tt": 100.0}, case["taps"], case["from_taps"])
    if case["says"]:
        with pytest.raises(SizingError, match=case["says"]):
            output.check(predictions, spec, {})
    else:
        output.check(predictions, spec, {})


def test_hysteresis_by_hand(record):
    # 2 I_h / gm at the tap, over k at the bus, at tt and 2.5 V from the record's own figures
    steered = record["latch"]["predictions"]["corners"]["tt"]["currents_ua"]["hysteresis"] * 1e-6
    point = record["latch"]["predictions"]["corners"]["tt"]["points"]["2.5"]
    k = record["divider"]["k"]
    hand = 2 * steered / (point["gm_us"] * 1e-6) / k * 1e3
    print(f"hysteresis at tt, 2.5 V: {point['hysteresis_mv']} mV in the record, {hand:.2f} mV by hand")
    assert math.isclose(point["hysteresis_mv"], hand, rel_tol=2e-3)
    assert math.isclose(point["vth_dom_mv"] - point["vth_rec_mv"], point["hysteresis_mv"], abs_tol=0.02)


def test_thresholds_straddle_the_centre(record):
    for corner, values in record["latch"]["predictions"]["corners"].items():
        for vcm, point in values["points"].items():
            assert point["vth_rec_mv"] < point["centre_mv"] < point["vth_dom_mv"], f"{corner} {vcm}"


def test_core_current_counts_every_branch(record):
    for corner, values in record["output"]["predictions"]["corners"].items():
        branches = dict(values["currents_ua"])
        total = branches.pop("total")
        assert math.isclose(sum(branches.values()), total, rel_tol=1e-3), corner
        assert branches["stage_and_bias"] == record["input_stage"]["predictions"]["currents_ua"][corner]["total"]


def test_chain_is_odd_and_tapered(record):
    chain = record["output"]["chain"]
    assert len(chain) % 2 == 1
    widths = [stage["n"]["w_um"] for stage in chain]
    assert widths == sorted(widths)
    assert [node for node, _ in output.chain_nodes(5)] == ["ob", "n1", "n2", "n3", "n4"]
    assert output.chain_nodes(5)[-1][1] == "RXD"


def test_even_chain_is_refused(spec, tmp_path):
    design = dict(config.design(ROOT / "design/canrx.toml"), record=str(ROOT / "design/canrx.sizing.json"),
                  tables="build/gmid")
    design["output"] = dict(design["output"], stages=4)
    if not (ROOT / "build/gmid").is_dir():
        pytest.fail("build/gmid: no tables; run make tables")
    with pytest.raises(SizingError, match="stages = 4, but the chain needs an odd count"):
        output.size(spec, design)


# Drivers are drawn in whole tabled fingers, so 2.99 gives a 2 um PMOS and 3 a 4 um one against the second
# inverter's 2.5.
@pytest.mark.parametrize("ratio, refused", [(2.99, True), (3.0, False)], ids=["just_short", "just_past"])
def test_steering_driver_ratio_against_the_second_inverter(spec, ratio, refused):
    design = dict(config.design(ROOT / "design/canrx.toml"), record=str(ROOT / "design/canrx.sizing.json"),
                  tables="build/gmid")
    design["output"] = dict(design["output"], steer_driver_p_ratio=ratio)
    if not (ROOT / "build/gmid").is_dir():
        pytest.fail("build/gmid: no tables; run make tables")
    print(f"  driver ratio {ratio:g} against the second inverter's 2.5")
    if refused:
        with pytest.raises(SizingError, match=r"ratio 2 in whole fingers, which must exceed the second inverter's \(2.5\)"):
            output.size(spec, design)
    else:
        sized = output.size(spec, design)[0]
        second_n, second_p = sized.chain[1]
        assert second_p.w_um / second_n.w_um == 2.5
        assert sized.devices["steer_driver_p"].w_um / sized.devices["steer_driver_n"].w_um == 4
