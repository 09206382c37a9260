# Built files that the tests read

import os
import shutil

import pytest

import built
from bierail.tables import build as tables

CELL = "canrx_bias"


def _extraction(folder, after_s):
    """A layout and its extracted netlist under folder, the netlist dated after_s seconds after the layout."""
    gds, netlist = folder / f"build/gds/{CELL}.gds", folder / f"build/extracted/{CELL}.spice"
    gds.parent.mkdir(parents=True)
    netlist.parent.mkdir(parents=True)
    gds.write_bytes(b"layout")
    netlist.write_text(f".subckt {CELL}\n.ends\n")
    drawn = gds.stat().st_mtime
    os.utime(netlist, (drawn + after_s, drawn + after_s))
    return netlist


@pytest.mark.parametrize("after_s", [0.0, 1.0])
def test_extracted_netlist_as_new_as_its_layout(tmp_path, after_s):
    netlist = _extraction(tmp_path, after_s)
    assert built.extracted_netlist(tmp_path, CELL) == netlist


def test_extracted_netlist_older_than_its_layout_fails(tmp_path):
    print("an extracted netlist a second older than its layout")
    _extraction(tmp_path, -1.0)
    with pytest.raises(pytest.fail.Exception, match=f"older than .*{CELL}.gds: run make extract"):
        built.extracted_netlist(tmp_path, CELL)


@pytest.mark.parametrize("missing, says", [("build/extracted", f"{CELL}.spice is missing: run make extract"),
                                           ("build/gds", f"{CELL}.gds is missing: run make extract")],
                         ids=["netlist", "layout"])
def test_missing_extraction_fails(tmp_path, missing, says):
    _extraction(tmp_path, 1.0)
    shutil.rmtree(tmp_path / missing)
    with pytest.raises(pytest.fail.Exception, match=says):
        built.extracted_netlist(tmp_path, CELL)


def test_tables_with_one_missing_fail(tmp_path):
    folder = tmp_path / "build/gmid"
    folder.mkdir(parents=True)
    for corner in tables.CORNERS:
        for device in tables.DEVICES:
            tables.path(folder, device, corner).write_bytes(b"table")
    assert built.gmid_tables(tmp_path) == folder

    # one table short
    tables.path(folder, "sg13_hv_pmos", "fs").unlink()
    with pytest.raises(pytest.fail.Exception, match="lacks sg13_hv_pmos_fs.npz: run make tables"):
        built.gmid_tables(tmp_path)
