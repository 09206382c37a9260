# Input stage layout: pairs on one centroid, dummies, rings, and netlists refused

import re

import klayout.db as kdb
import pytest

from bierail import centroids, guard_rings, layers, spice
from drawing import draw

CELL = "canrx_input_stage"
NMOS_PAIR, PMOS_PAIR = f"{CELL}_nmos_pair", f"{CELL}_pmos_pair"
EARLIER = b"an earlier output that a failed run must leave alone\n"
RAILS = {"VSS", "VDD", "sp"}


def _layout(root, netlists, out):
    return draw(root, CELL, netlists, out)


@pytest.fixture(scope="module")
def drawn(root, tmp_path_factory):
    """The committed netlist drawn once, and what the generator printed."""
    out = tmp_path_factory.mktemp("input_stage")
    print(f"drawing {CELL} into {out}")
    result = _layout(root, root / "cells", out)
    assert result.returncode == 0
    return out / f"{CELL}.gds", result.stdout


def edited(gds, folder, name, edit):
    """A copy of gds as folder/name.gds after edit(layout, top cell)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    edit(layout, layout.top_cell())
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(check, gds, capsys):
    """A check's verdict on gds and its printed lines, echoed for the test log."""
    passed = check(gds)
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed, end="")
    return passed, printed.splitlines()


# Centroids and dummies, read from the GDS
def test_pairs_share_their_centroids(drawn, capsys):
    gds, _ = drawn
    passed, printed = run(centroids.check, gds, capsys)
    assert passed
    layout, top = centroids.read(gds)
    for cell in (NMOS_PAIR, PMOS_PAIR):
        found = centroids.channels(layout, top, cell)
        (x1, y1), (x2, y2) = centroids.centroid(found, "INH"), centroids.centroid(found, "INL")
        print(f"{cell}: INH - INL = {x1 - x2:+.4f} um in x, {y1 - y2:+.4f} um in y")
        assert abs(x1 - x2) <= 0.1 and abs(y1 - y2) <= 0.1


def _fingers(root, name):
    """A device's finger count in the committed netlist."""
    device = next(one for one in spice.read(root / f"cells/{CELL}.spice")[CELL].devices if one.name == name)
    return int(device.params["ng"])


def test_pairs_have_equal_halves_and_dummies(root, drawn):
    layout, top = centroids.read(drawn[0])
    for cell, units in ((NMOS_PAIR, _fingers(root, "XMN1")), (PMOS_PAIR, _fingers(root, "XMP1"))):
        found = centroids.channels(layout, top, cell)
        assert sum("INH" in channel.nets for channel in found) == units
        assert sum("INL" in channel.nets for channel in found) == units


def test_every_row_ends_in_dummies(drawn):
    layout, top = centroids.read(drawn[0])
    lines = centroids.rows(centroids.channels(layout, top))
    assert lines
    for line in lines:
        for end in (line[0], line[-1]):
            assert end.nets and end.nets <= RAILS, (end.box, end.nets)


def _move_half(net, dx, dy, units):
    """An edit that moves every finger of the NMOS pair whose gate reaches net by (dx, dy) nm."""
    def edit(layout, top):
        pair = layout.cell(NMOS_PAIR)
        found = centroids.channels(layout, top, NMOS_PAIR)
        moved = 0
        for instance in list(pair.each_inst()):
            box = instance.bbox()
            mine = [channel for channel in found if box.contains(kdb.Point(*(round(value / layout.dbu)
                                                                              for value in channel.centre)))]
            if len(mine) == 1 and net in mine[0].nets:
                instance.transform(kdb.Trans(dx, dy))
                moved += 1
        assert moved == units
    return edit


# One half moved against the other, just past and just within the 0.1 um bound
MOVED = [
    ("x_past", 110, 0, "FAIL the centroids of INH and INL are +0.110 um apart in x, more than 0.1 um"),
    ("x_within", 90, 0, "PASS the centroids of INH and INL are +0.090 um apart in x and +0.000 um in y"),
    ("y_past", 0, -110, "FAIL the centroids of INH and INL are -0.110 um apart in y, more than 0.1 um"),
    ("y_within", 0, -90, "PASS the centroids of INH and INL are +0.000 um apart in x and -0.090 um in y"),
]


@pytest.mark.parametrize("name,dx,dy,verdict", MOVED, ids=[case[0] for case in MOVED])
def test_moved_half(root, drawn, tmp_path, capsys, name, dx, dy, verdict):
    gds = edited(drawn[0], tmp_path, name, _move_half("INH", dx, dy, _fingers(root, "XMN1")))
    passed, printed = run(centroids.check, gds, capsys)
    assert passed == verdict.startswith("PASS")
    assert any(line.startswith(f"{CELL}: NMOS pair: {verdict}") for line in printed)


def test_row_without_its_end_dummy(drawn, tmp_path, capsys):
    def edit(layout, top):
        pair = layout.cell(NMOS_PAIR)
        lowest = min(instance.bbox().bottom for instance in pair.each_inst())
        row = [instance for instance in pair.each_inst() if instance.bbox().bottom == lowest]
        max(row, key=lambda instance: instance.bbox().left).delete()

    passed, printed = run(centroids.check, edited(drawn[0], tmp_path, "no_end_dummy", edit), capsys)
    assert not passed
    assert any(line.startswith(f"{CELL}: NMOS pair: FAIL the row at y = ") and "not in a dummy on VSS" in line
               for line in printed)


def test_centroids_of_a_missing_pair_cell(drawn, tmp_path, capsys):
    def edit(layout, top):
        layout.cell(NMOS_PAIR).name = "renamed"

    passed, printed = run(centroids.check, edited(drawn[0], tmp_path, "renamed", edit), capsys)
    assert not passed
    assert f"{CELL}: NMOS pair: FAIL no cell {NMOS_PAIR}" in printed


def test_centroids_of_missing_and_garbled_files(tmp_path, capsys):
    passed, printed = run(centroids.check, tmp_path / "absent.gds", capsys)
    assert not passed
    assert printed == [f"centroids: FAIL, cannot read {tmp_path / 'absent.gds'}: no such file"]
    garbage = tmp_path / "garbage.gds"
    garbage.write_bytes(bytes(range(256)) * 8)
    passed, printed = run(centroids.check, garbage, capsys)
    assert not passed
    assert printed[0].startswith(f"centroids: FAIL, cannot read {garbage}")


def test_centroids_of_an_unlisted_cell(drawn, tmp_path, capsys):
    def edit(layout, top):
        top.name = "canrx_latch"

    passed, printed = run(centroids.check, edited(drawn[0], tmp_path, "canrx_latch", edit), capsys)
    assert not passed
    assert printed == ["centroids: FAIL, no pairs listed for top cell canrx_latch"]


# Guard rings of both pairs
def test_pair_rings(drawn, capsys):
    passed, printed = run(guard_rings.check, drawn[0], capsys)
    assert passed
    assert f"{CELL}: NMOS pair: PASS p+ ring tied to VSS, 4 sides contacted, largest contact gap 0.18 um" in printed
    assert any(line.startswith(f"{CELL}: PMOS pair: PASS n+ ring tied to sp, 4 sides contacted") for line in printed)


def _drop_ring(layout, top):
    """Delete the ptap1 sides round the NMOS pair."""
    box = layout.cell(NMOS_PAIR).bbox().enlarged(5000, 5000)
    sides = [instance for instance in top.each_inst()
             if instance.cell.name.startswith("ptap1") and instance.bbox().inside(box)]
    assert len(sides) == 4
    for instance in sides:
        instance.delete()


def test_pair_without_its_ring(drawn, tmp_path, capsys):
    passed, printed = run(guard_rings.check, edited(drawn[0], tmp_path, "no_ring", _drop_ring), capsys)
    assert not passed
    assert f"{CELL}: NMOS pair: FAIL no closed p+ ring around the group" in printed
    assert any(line.startswith(f"{CELL}: PMOS pair: PASS n+ ring tied to sp, 4 sides contacted") for line in printed)


def _stray_device(inside):
    """An edit that puts a copy of a NMOS pair finger in the top cell, inside the pair's ring or just beyond it."""
    def edit(layout, top):
        pair = layout.cell(NMOS_PAIR)
        finger = next(pair.each_inst())
        box = pair.bbox()
        x = box.left + 100 if inside else box.left - 6000
        top.insert(kdb.CellInstArray(finger.cell_index, kdb.Trans(x - finger.bbox().left + finger.trans.disp.x,
                                                                  finger.trans.disp.y)))
    return edit


def test_ring_shared_with_another_device(drawn, tmp_path, capsys):
    passed, printed = run(guard_rings.check, edited(drawn[0], tmp_path, "stray", _stray_device(True)), capsys)
    assert not passed
    assert (f"{CELL}: NMOS pair: FAIL every closed ring around the group also holds GatPoly and Activ outside"
            f" {NMOS_PAIR}") in printed


def test_device_beyond_the_ring(drawn, tmp_path, capsys):
    passed, printed = run(guard_rings.check, edited(drawn[0], tmp_path, "beyond", _stray_device(False)), capsys)
    assert f"{CELL}: NMOS pair: PASS p+ ring tied to VSS, 4 sides contacted, largest contact gap 0.18 um" in printed


def _relabel(text):
    """An edit that renames the sp label on the PMOS pair's ring, or deletes it when text is empty."""
    def edit(layout, top):
        shapes = top.shapes(layout.layer(*layers.gds("Metal1.text")))
        labels = [shape for shape in shapes.each() if shape.is_text() and shape.text.string == "sp"]
        assert len(labels) == 1
        if text:
            labels[0].text = kdb.Text(text, labels[0].text.trans)
        else:
            shapes.erase(labels[0])
    return edit


INNER_NET = [
    ("unlabelled", _relabel(""), "FAIL the n+ ring's metal carries no sp label"),
    ("mislabelled", _relabel("sq"), "FAIL the n+ ring's metal is labelled sq, not sp"),
]


@pytest.mark.parametrize("name,edit,verdict", INNER_NET, ids=[case[0] for case in INNER_NET])
def test_inner_net_of_the_pmos_ring(drawn, tmp_path, capsys, name, edit, verdict):
    passed, printed = run(guard_rings.check, edited(drawn[0], tmp_path, name, edit), capsys)
    assert not passed
    assert f"{CELL}: PMOS pair: {verdict}" in printed


def test_pmos_ring_on_a_port(drawn, tmp_path, capsys):
    def edit(layout, top):
        label = next(shape for shape in top.shapes(layout.layer(*layers.gds("Metal1.text"))).each()
                     if shape.is_text() and shape.text.string == "sp")
        point = kdb.Point(label.text.x, label.text.y)
        top.shapes(layout.layer(*layers.gds("Metal1.pin"))).insert(kdb.Box(point, point).enlarged(100, 100))
        top.shapes(layout.layer(*layers.gds("Metal1.text"))).insert(kdb.Text("VDD", kdb.Trans(point.x, point.y)))
        label.delete()

    passed, printed = run(guard_rings.check, edited(drawn[0], tmp_path, "on_port", edit), capsys)
    assert not passed
    assert f"{CELL}: PMOS pair: FAIL the n+ ring is tied to the port VDD, not to sp" in printed


def test_ring_group_of_a_missing_cell(drawn, tmp_path, capsys):
    def edit(layout, top):
        layout.cell(PMOS_PAIR).name = "renamed"

    passed, printed = run(guard_rings.check, edited(drawn[0], tmp_path, "renamed", edit), capsys)
    assert not passed
    assert f"{CELL}: PMOS pair: FAIL no cell {PMOS_PAIR} to take the group from" in printed


# Netlists the generator cannot draw: (case file, words of the message)
REFUSED = [
    ("resistor", "XRX is not a four-terminal sg13_hv_nmos or sg13_hv_pmos"),
    ("no_switch", "no XMSW; the generator draws the input pairs"),
    ("lone_sink", "XMNF1 has no matched partner XMNF2"),
    ("unequal_pair", "XMP1 and XMP2 differ in model or size"),
    ("multiplier", "XMN1 has m=2; draw its fingers with ng instead"),
    ("garbled", "XMN1: not a number: 'abc'"),
    ("switch_well", "XMSW has its bulk on VDD, not on the PMOS pair's well sp"),
    ("off_grid", "XMN1 has fingers 5001 nm wide and 1000 nm long; the PCell draws both in steps of 10 nm"),
]


@pytest.mark.parametrize("case,message", REFUSED, ids=[case[0] for case in REFUSED])
def test_layout_refuses_a_netlist_it_cannot_draw(root, tmp_path, case, message):
    netlists, out = tmp_path / "netlists", tmp_path / "gds"
    netlists.mkdir()
    out.mkdir()
    (netlists / f"{CELL}.spice").write_text((root / f"tests/cases/input_stage_{case}.spice").read_text())
    (out / f"{CELL}.gds").write_bytes(EARLIER)
    result = _layout(root, netlists, out)
    assert result.returncode == 1
    assert message in result.stderr
    assert (out / f"{CELL}.gds").read_bytes() == EARLIER


def test_layout_refuses_a_missing_netlist(root, tmp_path):
    out = tmp_path / "gds"
    out.mkdir()
    result = _layout(root, tmp_path, out)
    assert result.returncode == 1
    assert "no such netlist" in result.stderr


def test_generator_reports_area(drawn):
    # the generator reports the rings' extent; wells and implants reach under 1 um beyond it
    gds, printed = drawn
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    found = re.search(rf"{CELL}: ([\d.]+) x ([\d.]+) um = (\d+) um2", printed)
    assert found, "no area line"
    width, height = float(found.group(1)), float(found.group(2))
    print(f"reported {width:g} x {height:g} um, drawn box {box.width():g} x {box.height():g} um")
    assert 0 <= box.width() - width < 1 and 0 <= box.height() - height < 1
    assert int(found.group(3)) == round(width * height)
