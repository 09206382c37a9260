# Matched-group listings and unreadable inputs of the centroid check

import pytest

from bierail import cli, sizing
from bierail.checks import centroids
from bierail.sim import spice

CELLS = ("canrx_input_stage", "canrx_bias")


def run(arguments, capsys):
    """bierail's exit code and printed lines, echoed for the test log."""
    code = cli.main(arguments)
    printed = capsys.readouterr()
    with capsys.disabled():
        print(printed.out + printed.err, end="")
    return code, printed.out.splitlines(), printed.err


# The listings
def test_matched_cells_are_listed():
    listed = centroids.groups()
    print(f"cells with matched groups: {', '.join(sorted(listed))}")
    assert sorted(listed) == sorted(CELLS)


@pytest.mark.parametrize("cell", CELLS)
def test_every_half_has_its_netlist_nets(root, cell):
    devices = {device.name: device for device in spice.read(root / f"cells/{cell}.spice")[cell].devices}
    for group in centroids.groups()[cell]:
        for half in group.halves:
            drain, gate, source, _ = devices[half.device].nets
            print(f"{cell}: {group.name}: {half.device} on {half.terminals()}")
            assert (half.drain, half.gate, half.source) == (drain, gate, source)


@pytest.mark.parametrize("halves, message", [
    (("XMB1 VBN VBN", "XMB2 VBP VBN nr"), "the half 'XMB1 VBN VBN' must be a device name and its drain, gate and"
                                          " source nets"),
    (("XMB1 VBN VBN VSS",), "canrx_bias: NMOS mirror lists 1 halves, not 2"),
    (None, "canrx_bias: the group {'name': 'NMOS mirror', 'dummies': 'VSS'} needs a name, halves and dummies"),
])
def test_malformed_listing_fails(tmp_path, monkeypatch, capsys, halves, message):
    module = sizing.module("canrx_bias")
    entry = {"name": "NMOS mirror", "halves": halves, "dummies": "VSS"}
    if halves is None:
        del entry["halves"]
    monkeypatch.setattr(module, "MATCHED_GROUPS", (entry,))
    code, printed, _ = run(["check", "centroids", str(tmp_path / "canrx_bias.gds")], capsys)
    assert code == 1
    assert printed == [f"centroids: FAIL, {message}"]


# Inputs the check cannot read
def test_missing_gds(tmp_path, capsys):
    code, printed, error = run(["check", "centroids", str(tmp_path / "absent.gds")], capsys)
    assert code == 1
    assert printed == [f"centroids: FAIL, cannot read {tmp_path / 'absent.gds'}: no such file"]
    assert f"bierail: centroid check failed on {tmp_path / 'absent.gds'}" in error


def test_garbled_gds(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    code, printed, _ = run(["check", "centroids", str(gds)], capsys)
    assert code == 1
    assert len(printed) == 1
    assert printed[0].startswith(f"centroids: FAIL, cannot read {gds}: Stream has unknown format")


def test_folder_without_the_layouts(tmp_path, capsys):
    (tmp_path / "canrx_bias.gds").write_bytes(b"")
    code, printed, error = run(["check", "centroids", "--folder", str(tmp_path)], capsys)
    assert code == 1
    assert printed[0] == f"centroids: canrx_bias, canrx_input_stage from {tmp_path}"
    assert printed[1].startswith(f"centroids: FAIL, cannot read {tmp_path / 'canrx_bias.gds'}")
    assert printed[2] == f"centroids: FAIL, cannot read {tmp_path / 'canrx_input_stage.gds'}: no such file"
    assert f"bierail: centroid check failed on {tmp_path}" in error


@pytest.mark.parametrize("arguments", [[], ["a.gds", "--folder", "build/gds"]], ids=["nothing", "both"])
def test_command_needs_files_or_a_folder(capsys, arguments):
    code, printed, error = run(["check", "centroids", *arguments], capsys)
    assert code == 1
    assert printed == []
    assert "bierail: give either GDS files or --folder" in error
