# Sizing refusals, bad inputs and corner order

import copy
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bierail import cli, config
from bierail.sizing import divider as sizing

CASES = Path(__file__).parent / "cases"


def _pinned(design, record):
    """Targets that leave the search one candidate: the committed divider's own counts."""
    pinned = copy.deepcopy(design)
    targets = pinned["divider"]
    section = record["divider"]
    targets["segments_min"] = targets["segments_max"] = section["arms"]["T"]["series"]
    targets["k"], targets["a"] = section["k"], section["a"]
    targets["ratio_tolerance"] = 0.01
    return pinned


def _chosen(record):
    return sizing.divider_from_record(record)


def _margins(divider, spec, targets):
    return {row["name"]: row for row in sizing.constraints(divider, spec, targets)}


def test_pinned_targets_reproduce_the_record(spec, design, record):
    divider = sizing.size(spec, _pinned(design, record))
    assert divider == _chosen(record)


def _push(spec, design, record, name):
    """Move one design target so that the named constraint sits 1 mV past its margin."""
    pinned = _pinned(design, record)
    targets = pinned["divider"]
    divider = _chosen(record)
    margin = targets["margin_v"]
    k, a, x = divider.k, divider.a, divider.x
    vmax = spec.vdd_range()[1]
    limit = float(spec.row("device_stress")["max"])
    past = limit - margin + 1e-3
    if name == "tap_to_vss":
        targets["pin_max_v"] = (past - (a + x) * vmax) / k
    elif name == "tap_to_pmos_well":
        targets["pin_min_v"] = (vmax - past - a * vmax) / k
    elif name == "tap_to_nmos_drain":
        tap = divider.taps(targets["pin_min_v"], targets["pin_min_v"], vmax)[0]
        targets["nmos_drain_below_vdd_v"] = vmax - tap - past
    elif name == "unit_voltage":
        segments = divider.series["T"]
        targets["pin_max_v"] = past * segments / (1 - k)
        targets["margin_v"] = margin
        # keep the tap inside its own bound so that only the unit voltage fails
        assert k * targets["pin_max_v"] + (a + x) * vmax < limit - margin
    elif name == "tap_window_low":
        low = _margins(divider, spec, targets)["tap_window_low"]["worst_v"]
        targets["tap_floor_v"] = low - margin + 1e-3
    elif name == "tap_window_high":
        row = _margins(divider, spec, targets)["tap_window_high"]
        targets["tap_headroom_v"] = row["case"]["vdd_v"] - row["worst_v"] - margin + 1e-3
    return pinned


NAMES = ["tap_to_vss", "tap_to_nmos_drain", "tap_to_pmos_well", "tap_window_low", "tap_window_high"]


@pytest.mark.parametrize("name", NAMES)
def test_constraint_just_past_margin_is_refused(spec, design, record, name):
    pushed = _push(spec, design, record, name)
    margins = _margins(_chosen(record), spec, pushed["divider"])
    assert margins[name]["margin_v"] == pytest.approx(pushed["divider"]["margin_v"] - 1e-3, abs=2e-5)
    with pytest.raises(sizing.SizingError, match=name):
        sizing.size(spec, pushed)


def test_unit_voltage_just_past_margin_is_refused(spec, design):
    # three top segments, with the pin raised until one segment carries 1 mV past its margin
    targets = dict(design["divider"], segments_min=3, segments_max=3, threshold_tolerance_mv=10.0, pin_max_v=8.0)
    ratios = [d for d in sizing.candidates(spec, targets)
              if not sizing.failures(sizing.constraints(d, spec, targets), targets["margin_v"])]
    assert ratios
    limit = float(spec.row("device_stress")["max"]) - targets["margin_v"]
    targets["pin_max_v"] = max((limit + 1e-3) * 3 / (1 - d.k) for d in ratios)
    margins = [min(row["margin_v"] for row in sizing.constraints(d, spec, targets) if row["name"] == "unit_voltage")
               for d in ratios]
    assert min(margins) < targets["margin_v"] and max(margins) == pytest.approx(targets["margin_v"] - 1e-3, abs=1e-5)
    for d in ratios:
        failed = [row["name"] for row in sizing.failures(sizing.constraints(d, spec, targets), targets["margin_v"])]
        assert failed == ["unit_voltage"]
    with pytest.raises(sizing.SizingError, match="unit_voltage"):
        sizing.size(spec, {"divider": targets})


@pytest.mark.parametrize("name", NAMES)
def test_constraint_just_inside_margin_passes(spec, design, record, name):
    pushed = _push(spec, design, record, name)
    for key in ("pin_max_v", "pin_min_v", "nmos_drain_below_vdd_v", "tap_floor_v", "tap_headroom_v"):
        if pushed["divider"][key] != design["divider"][key]:
            step = 2e-3 / (record["divider"]["k"] if key.startswith("pin") else 1)
            sign = {"pin_max_v": -1, "pin_min_v": 1, "nmos_drain_below_vdd_v": 1,
                    "tap_floor_v": -1, "tap_headroom_v": -1}[key]
            pushed["divider"][key] += sign * step
    assert sizing.size(spec, pushed) == _chosen(record)


def _run(root, tmp_path, *args):
    record = tmp_path / "record.json"
    # the divider takes its tap load from the input stage in the record it writes into
    record.write_text((root / "design/canrx.sizing.json").read_text())
    result = subprocess.run([sys.executable, "-m", "bierail.cli", "size", "--record", str(record), *args],
                            cwd=root, capture_output=True, text=True)
    return result, record


def test_command_refuses_and_writes_nothing(root, tmp_path, design, record, spec):
    pushed = _push(spec, design, record, "tap_to_vss")
    path = tmp_path / "design.toml"
    lines = ["[divider]"] + [f"{key} = {json.dumps(value)}" for key, value in pushed["divider"].items()]
    path.write_text("\n".join(lines) + "\n")
    result, written = _run(root, tmp_path, "--design", str(path))
    print(result.stderr)
    assert result.returncode != 0
    assert "tap_to_vss" in result.stderr
    assert written.read_text() == (root / "design/canrx.sizing.json").read_text()


def test_command_writes_the_committed_record(root, tmp_path, monkeypatch, capsys):
    # The committed divider and its section stand in for the search and the predictions, which signoff's rebuilt
    # check repeats in full on make's last sizing step. Here the command merges the section into the earlier record
    # and writes it.
    committed = root / "design/canrx.sizing.json"
    section = json.loads(committed.read_text())["divider"]
    chosen = _chosen({"divider": section})

    def recorded(divider, spec, design):
        assert divider is chosen
        return {"divider": section}

    monkeypatch.setattr(sizing, "size", lambda spec, design: chosen)
    monkeypatch.setattr(sizing, "record", recorded)
    print(f"bierail size on the committed divider, {chosen.total_units()} units of {chosen.w_um} um x {chosen.l_um} um")

    # an earlier record without the divider
    earlier = json.loads(committed.read_text())
    del earlier["divider"]
    record = tmp_path / "record.json"
    record.write_text(json.dumps(earlier))
    before = record.read_text()

    # watch the rename that puts the record in place
    renames = []
    replace = os.replace

    def watched(source, target):
        renames.append((Path(source), Path(target), Path(source).read_text(), Path(target).read_text()))
        replace(source, target)

    monkeypatch.setattr(os, "replace", watched)
    monkeypatch.chdir(root)
    status = cli.main(["size", "divider", "--record", str(record)])
    print(capsys.readouterr().out)
    assert status == 0
    assert record.read_text() == committed.read_text()

    # one rename from a whole temporary file beside the record, the earlier record untouched until then
    assert len(renames) == 1
    source, target, staged, replaced = renames[0]
    assert target == record and source.parent == record.parent and source.name.endswith(".partial")
    assert staged == committed.read_text() and replaced == before
    assert sorted(path.name for path in tmp_path.iterdir()) == [record.name]


BAD_FILES = tomllib.loads((CASES / "sizing_bad_files.toml").read_text())


def _broken(text, case):
    """The committed text as the case breaks it."""
    if "cut_at" in case:
        assert case["cut_at"] in text
        return text.split(case["cut_at"])[0]
    if "add" in case:
        return text + case["add"]
    assert case["old"] in text, f"{case['name']}: the edit finds nothing to replace"
    return text.replace(case["old"], case["new"], 1)


def _refused(root, written, result, says):
    print(result.stderr)
    assert result.returncode != 0
    assert result.stderr.startswith("bierail: ") and says in result.stderr
    assert written.read_text() == (root / "design/canrx.sizing.json").read_text()


@pytest.mark.parametrize("case", BAD_FILES["limits"], ids=[case["name"] for case in BAD_FILES["limits"]])
def test_bad_limits_file(root, tmp_path, case):
    path = tmp_path / "limits.toml"
    path.write_text(_broken((root / "signoff/canrx.limits.toml").read_text(), case))
    result, written = _run(root, tmp_path, "--limits", str(path))
    _refused(root, written, result, case["says"])


@pytest.mark.parametrize("case", BAD_FILES["design"], ids=[case["name"] for case in BAD_FILES["design"]])
def test_bad_design_file(root, tmp_path, case):
    path = tmp_path / "design.toml"
    path.write_text(_broken((root / "design/canrx.toml").read_text(), case))
    result, written = _run(root, tmp_path, "--design", str(path))
    _refused(root, written, result, case["says"])


@pytest.mark.parametrize("option,name,says", [("--limits", "limits.toml", "no such"),
                                              ("--design", "design.toml", "no such"),
                                              ("--design", "design_no_table.toml", "no [divider] table")])
def test_missing_limits_or_design_file(root, tmp_path, option, name, says):
    result, written = _run(root, tmp_path, option, str(CASES / name))
    _refused(root, written, result, says)


def test_nokit_fails_in_the_kit_reader():
    from bierail import kit
    with pytest.raises(kit.KitError, match="nokit"):
        kit.rppd("nokit")


@pytest.mark.parametrize("highest", [True, False])
def test_worst_pick_ignores_order(highest):
    values = {"ss_hot": 19.0, "tt": 14.0, "ff_cold": 12.0, "fs_hot": 16.5}
    forward = sizing.worst(values, highest)
    backward = sizing.worst(dict(reversed(list(values.items()))), highest)
    assert forward == backward == (("ss_hot", 19.0) if highest else ("ff_cold", 12.0))


def test_worst_pick_of_two_unequal_values_both_orders():
    assert sizing.worst({"a": 1.0, "b": 2.0}) == sizing.worst({"b": 2.0, "a": 1.0}) == ("b", 2.0)
    assert sizing.worst({"a": 1.0, "b": 2.0}, False) == sizing.worst({"b": 2.0, "a": 1.0}, False) == ("a", 1.0)


def test_record_ignores_corner_order(spec, design, record):
    # The committed record is the forward order's, which signoff's rebuilt check holds equal to make's last sizing
    print("divider sized and recorded with the corners in reverse order, against the committed record")
    reversed_spec = config.Specification(spec.kit, list(reversed(spec.corners)), spec.rows)
    divider = sizing.size(reversed_spec, design)
    assert divider == _chosen(record)
    backward = json.loads(json.dumps(sizing.record(divider, reversed_spec, design)))
    assert backward["divider"] == record["divider"]
    assert sizing.constraints(divider, reversed_spec, design["divider"]) == \
        sizing.constraints(divider, spec, design["divider"])


def test_garbled_record():
    with pytest.raises(sizing.SizingError):
        sizing.divider_from_record({"divider": {"unit": {}}})


def _with_record(design, tmp_path, text):
    path = tmp_path / "record.json"
    path.write_text(text)
    return dict(design, record=str(path))


@pytest.mark.parametrize("order", [(380.0, 366.0), (366.0, 380.0)])
def test_tap_load_takes_the_largest_stage_capacitance(design, tmp_path, order):
    loads = dict(zip(("tt", "ss_hot"), order))
    record = {"input_stage": {"predictions": {"tap_capacitance_ff": loads}}}
    assert sizing.tap_load(_with_record(design, tmp_path, json.dumps(record))) == (0.38, "input stage")


def test_tap_load_without_a_stage_is_the_design_target(design, tmp_path):
    without = (CASES / "record_without_stage.json").read_text()
    assert sizing.tap_load(_with_record(design, tmp_path, without)) == \
        (design["divider"]["tap_load_pf"], "design")
    assert sizing.tap_load(dict(design, record=str(tmp_path / "none.json")))[1] == "design"


TAP_LOAD_RECORDS = tomllib.loads((CASES / "tap_load_records.toml").read_text())["record"]


@pytest.mark.parametrize("case", TAP_LOAD_RECORDS, ids=[case["name"] for case in TAP_LOAD_RECORDS])
def test_tap_load_from_a_garbled_record_fails(design, tmp_path, case):
    with pytest.raises(sizing.SizingError, match=re.escape(case["says"])):
        sizing.tap_load(_with_record(design, tmp_path, case["text"]))
