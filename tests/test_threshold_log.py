# Threshold bench log check

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from bierail.checks import threshold

CASES = tomllib.loads((Path(__file__).parent / "cases/threshold_logs.toml").read_text())
LOGS = CASES["log"]


@pytest.mark.parametrize("case", LOGS, ids=[case["name"] for case in LOGS])
def test_log_verdict(case):
    print(f"log {case['name']}: expecting {case['says'] or 'figures that stand'}")
    found, count = threshold.problems(case["log"], CASES["deck"])
    print(f"  {count} solves from zero on the curve, found: {found}")
    assert count == case.get("solves")
    if not case["says"]:
        assert found == []
    for words in case["says"]:
        assert any(words in reason for reason in found)


def _folder(tmp_path, log, deck=CASES["deck"]):
    (tmp_path / "run.log").write_text(log)
    (tmp_path / "run.sp").write_text(deck)
    return tmp_path


def test_a_clean_run_keeps_its_figures(tmp_path):
    print("a clean run folder: the count of solves and no figure")
    lines = threshold.check(_folder(tmp_path, LOGS[0]["log"]))
    print("\n".join(lines))
    assert lines[0] == "curve_solves = 1"
    assert not any(line.split(" = ")[0] in threshold.FIGURES for line in lines)


def test_a_failed_run_prints_every_figure_at_zero(tmp_path):
    print("a run with one restart too many: every figure of the deck at 0")
    case = next(case for case in LOGS if case["name"] == "one_restart_too_many")
    lines = threshold.check(_folder(tmp_path, case["log"]))
    print("\n".join(lines))
    assert [line for line in lines if line.split(" = ")[0] in threshold.FIGURES] == \
        [f"{name} = 0" for name in threshold.FIGURES]
    assert any("at most 3 accepted" in line for line in lines)


@pytest.mark.parametrize("missing", ["run.log", "run.sp"])
def test_a_missing_file_fails(tmp_path, missing):
    print(f"a run folder without its {missing}")
    _folder(tmp_path, LOGS[0]["log"])
    (tmp_path / missing).unlink()
    with pytest.raises(threshold.ThresholdError, match=f"{missing}: cannot read"):
        threshold.check(tmp_path)


@pytest.mark.parametrize("text", [b"", b"\x89PNG\r\n\x1a\n\xff\xfe", b"Note: No compatibility mode\n"],
                         ids=["empty", "binary", "no_circuit"])
def test_a_garbled_log_fails(tmp_path, text):
    print(f"a log of {len(text)} bytes that shows no circuit read")
    _folder(tmp_path, "")
    (tmp_path / "run.log").write_bytes(text)
    with pytest.raises(threshold.ThresholdError, match="run.log"):
        threshold.check(tmp_path)


def test_the_command_without_a_run_fails(root):
    print("python -m bierail.checks.threshold with no SIGNOFF_DIR")
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, "-m", "bierail.checks.threshold"], cwd=root, env=environment,
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_the_command_reads_the_run_folder(root, tmp_path):
    print("python -m bierail.checks.threshold on a clean run folder")
    _folder(tmp_path, LOGS[0]["log"])
    done = subprocess.run([sys.executable, "-m", "bierail.checks.threshold"], cwd=root,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 0
    assert done.stdout.splitlines()[0] == "curve_solves = 1"
