# Netlists taken from a sign-off report

import shutil

import pytest

from bierail import extracted

CASES = "tests/cases/reports"


def _report(root, tmp_path, name):
    """A case report whose netlist paths point into tmp_path, with both netlists there."""
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    for cell in ("canrx_bias", "canrx_divider"):
        shutil.copy(root / f"tests/cases/stub_{cell}.spice", netlists / f"{cell}.spice")
    path = tmp_path / name
    path.write_text((root / CASES / name).read_text().replace("NETLISTS", str(netlists)))
    return path


def test_each_named_netlist_is_copied(root, tmp_path):
    print("both netlists that a passed pex check names are copied under their cell's name")
    written = extracted.take(_report(root, tmp_path, "pex_passed.json"), ["canrx_divider", "canrx_bias"],
                             tmp_path / "out")
    assert [path.name for path in written] == ["canrx_divider.spice", "canrx_bias.spice"]
    assert (tmp_path / "out/canrx_bias.spice").read_text() == (tmp_path / "netlists/canrx_bias.spice").read_text()


@pytest.mark.parametrize("name, says", [("pex_failed.json", "did not pass"), ("no_pex.json", "no pex check"),
                                        ("pex_no_path.json", "names no netlist"),
                                        ("truncated.json", "unreadable report")])
def test_a_report_without_a_passed_pex_fails(root, tmp_path, name, says):
    print(f"{name} is refused: {says}")
    with pytest.raises(extracted.ReportError, match=says):
        extracted.take(_report(root, tmp_path, name), ["canrx_divider"], tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_a_missing_report_or_cell_or_netlist_fails(root, tmp_path):
    print("no report, a cell the report does not name, and a named netlist that is gone are refused")
    with pytest.raises(extracted.ReportError, match="no report"):
        extracted.take(tmp_path / "nothing.json", ["canrx_divider"], tmp_path / "out")
    report = _report(root, tmp_path, "pex_passed.json")
    with pytest.raises(extracted.ReportError, match="extracted no canrx_input_stage"):
        extracted.take(report, ["canrx_divider", "canrx_input_stage"], tmp_path / "out")
    (tmp_path / "netlists/canrx_divider.spice").unlink()
    with pytest.raises(extracted.ReportError, match="missing"):
        extracted.take(report, ["canrx_divider"], tmp_path / "out")
