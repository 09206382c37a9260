# Latch and output predictions against the threshold bench

import json
import tomllib
from pathlib import Path

import pytest

from bierail.checks import verify, verify_receiver

CASES = Path(__file__).parent / "cases"
EDITS = tomllib.loads((CASES / "receiver_values.toml").read_text())["case"]


def _record():
    return json.loads((CASES / "receiver_record.json").read_text())


def _values(tmp_path, edits):
    lines = (CASES / "receiver_values.csv").read_text().splitlines()
    for row, where, value in edits:
        found = [index for index, line in enumerate(lines) if line.startswith(f"{row},{where},")]
        assert len(found) == 1, f"no single line {row} at {where}"
        fields = lines[found[0]].split(",")
        assert fields[2] != value, f"the edit of {row} at {where} changes nothing"
        fields[2] = value
        lines[found[0]] = ",".join(fields)
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("case", EDITS, ids=[case["name"] for case in EDITS])
def test_thresholds_against_the_bench(tmp_path, case):
    expected, _ = verify_receiver.latch_predictions(_record(), ["ss_hot", "tt"])
    rows = verify_receiver.threshold_rows(expected, verify_receiver.signoff_values(_values(tmp_path, case["edits"])))
    print(verify.table(rows))
    lines, failures = verify.summary(rows)
    print("\n".join(lines + failures))
    assert len(failures) == len(case["says"])
    for failure, says in zip(failures, case["says"]):
        assert failure.startswith(says)


def test_samples_and_other_rows_are_left_out(tmp_path):
    found = verify_receiver.signoff_values(_values(tmp_path, []))
    assert sorted(found) == ["hysteresis", "vth_dominant", "vth_recessive"]
    assert found["vth_dominant"][("tt", 2.5)] == 710.4
    assert len(found["vth_dominant"]) == 4


@pytest.mark.parametrize("text,message", [
    ("row,where,value\nvth_dominant,tt vcm=2.5,seven\n", "'seven' is no number"),
    ("row,where,value\nvth_dominant,tt,710\n", "no corner and common mode"),
    ("name,value\nvth_dominant,710\n", "not signoff's values table"),
])
def test_garbled_values_fail(tmp_path, text, message):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(verify.VerifyError, match=message):
        verify_receiver.signoff_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(verify.VerifyError, match="no signoff values"):
        verify_receiver.signoff_values(tmp_path / "none.csv")


def test_a_point_the_bench_left_out_fails(tmp_path):
    path = tmp_path / "values.csv"
    text = (CASES / "receiver_values.csv").read_text().replace("hysteresis,ss_hot vcm=2.5,74.7,mV,layout\n", "")
    path.write_text(text)
    expected, _ = verify_receiver.latch_predictions(_record(), ["ss_hot", "tt"])
    with pytest.raises(verify.VerifyError, match="no hysteresis at ss_hot, 2.5 V"):
        verify_receiver.threshold_rows(expected, verify_receiver.signoff_values(path))


def test_record_without_the_latch_fails():
    with pytest.raises(verify.VerifyError, match="no latch or output predictions"):
        verify_receiver.latch_predictions({"input_stage": {}}, ["tt"])


def test_record_with_a_string_fails():
    record = _record()
    record["latch"]["predictions"]["corners"]["tt"]["points"]["2.5"]["vth_dom_mv"] = "high"
    with pytest.raises(verify.VerifyError, match="is 'high', not a number"):
        verify_receiver.latch_predictions(record, ["ss_hot", "tt"])
