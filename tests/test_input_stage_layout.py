# Input stage layout

import importlib.util
import re

import klayout.db as kdb
import pytest

from bierail import layers
from bierail.checks import centroids, guard_rings
from bierail.sim import spice
from drawing import draw

CELL = "canrx_input_stage"
NMOS_PAIR, PMOS_PAIR = f"{CELL}_nmos_pair", f"{CELL}_pmos_pair"
EARLIER = b"an earlier output that a failed run must leave alone\n"
RAILS = {"VSS", "VDD", "sp"}
CENTROID_CASES = "tests/cases/centroid_layouts.py"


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


# Matched groups, read from the GDS
def _fingers(root, name):
    """A device's finger count in the committed netlist."""
    device = next(one for one in spice.read(root / f"cells/{CELL}.spice")[CELL].devices if one.name == name)
    return int(device.params["ng"])


def test_groups_share_their_centroids(root, drawn, capsys):
    gds, _ = drawn
    passed, printed = run(centroids.check, gds, capsys)
    assert passed
    for group in centroids.groups()[CELL]:
        first, second = (half.device for half in group.halves)
        units = f"{_fingers(root, first)} and {_fingers(root, second)} units"
        assert any(line.startswith(f"{CELL}: {group.name}: PASS {first} and {second}, {units}, centroids +0.000 um"
                                   f" apart in x and +0.000 um in y") for line in printed), group.name
    assert printed[-1] == f"centroids: PASS, 8 of 8 groups in {CELL}"


def test_generator_draws_the_listed_groups(drawn):
    _, output = drawn
    drawn_pairs = set(re.findall(r"^\s+(XM\w+)/(XM\w+): \d+ \+ \d+ units", output, flags=re.M))
    listed = {tuple(half.device for half in group.halves) for group in centroids.groups()[CELL]}
    print(f"{len(drawn_pairs)} pairs drawn on one centroid, {len(listed)} listed")
    assert drawn_pairs == listed


def test_every_row_ends_in_dummies(drawn):
    layout, top = centroids.read(drawn[0])
    lines = centroids.rows(centroids.channels(layout, top))
    assert lines
    for line in lines:
        for end in (line[0], line[-1]):
            assert any(end.dummy_on(rail) for rail in RAILS), (end.box, end.gate, end.diffusions)


@pytest.fixture(scope="module")
def edited_cases(root, drawn, tmp_path_factory):
    """The cell edited into every case of tests/cases/centroid_layouts.py."""
    spec = importlib.util.spec_from_file_location("centroid_layouts", root / CENTROID_CASES)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    assert set(module.CASES[CELL]) == set(CENTROID_VERDICTS)
    return module.write(drawn[0], tmp_path_factory.mktemp("centroid_cases"))


# Edited layouts and the lines they must print: just inside and past the 0.1 um bound, 1 um off, a half missing,
# a row-end dummy missing or moved off the units' pitch, and straps between halves on gate and on drain
SINKS = f"{CELL}: folding sinks: "
CENTROID_VERDICTS = {
    "sink_moved_1um": [SINKS + "FAIL the centroids of XMNF1 and XMNF2 are +1.000 um apart in y, more than 0.1 um"],
    "sink_x_within": [SINKS + "PASS XMNF1 and XMNF2, 6 and 6 units, centroids +0.090 um apart in x and +0.000 um"
                      " in y, 2 rows with dummies on VSS at both ends"],
    "sink_x_past": [SINKS + "FAIL the centroids of XMNF1 and XMNF2 are +0.110 um apart in x, more than 0.1 um"],
    "sink_x_past_left": [SINKS + "FAIL the centroids of XMNF1 and XMNF2 are -0.110 um apart in x, more than 0.1 um"],
    "sink_y_within": [SINKS + "PASS XMNF1 and XMNF2, 6 and 6 units, centroids +0.000 um apart in x and -0.090 um"
                      " in y, 2 rows with dummies on VSS at both ends"],
    "sink_y_past": [SINKS + "FAIL the centroids of XMNF1 and XMNF2 are -0.110 um apart in y, more than 0.1 um"],
    "pair_x_past": [f"{CELL}: NMOS pair: FAIL the centroids of XMN1 and XMN2 are +0.110 um apart in x, more than"
                    " 0.1 um"],
    "pair_y_within": [f"{CELL}: NMOS pair: PASS XMN1 and XMN2, 6 and 6 units, centroids +0.000 um apart in x and"
                      " +0.090 um in y, 2 rows with dummies on VSS at both ends"],
    "sink_half_missing": [SINKS + "FAIL no gate reaches the nets of XMNF2 (fnl, VBN, VSS)"],
    "sink_end_dummy_missing": [SINKS + "FAIL the row at y = 2.16 um has its nearest dummy on VSS 6.200 um to the"
                               " right of the group's unit at x = 21.48 um, more than the units' pitch of 2.920 um"
                               " and 0.2 um"],
    "sink_end_dummy_within": [SINKS + "PASS XMNF1 and XMNF2, 6 and 6 units, centroids +0.000 um apart in x and"
                              " +0.000 um in y, 2 rows with dummies on VSS at both ends"],
    "sink_end_dummy_past": [SINKS + "FAIL the row at y = 2.16 um has its nearest dummy on VSS 3.130 um to the right"
                            " of the group's unit at x = 21.48 um, more than the units' pitch of 2.920 um and 0.2 um"],
    "inputs_strapped": [f"{CELL}: NMOS pair: FAIL the gate of a unit of XMN1 at (24.16, 35.11) um reaches INH and"
                        " INL",
                        f"{CELL}: PMOS pair: FAIL the gate of a unit of XMP1 at (4.96, 53.06) um reaches INH and INL",
                        f"centroids: FAIL, 2 of 8 groups in {CELL}: NMOS pair, PMOS pair"],
    "folds_strapped": [f"{CELL}: PMOS pair: FAIL the diffusion of a unit of XMP1 at (4.96, 53.06) um reaches fnh and"
                       " fnl",
                       SINKS + "FAIL the diffusion of a unit of XMNF1 at (9.80, 4.66) um reaches fnh and fnl",
                       f"{CELL}: NMOS cascodes: FAIL the diffusion of a unit of XMNC1 at (41.62, 17.50) um reaches"
                       " fnh and fnl",
                       f"centroids: FAIL, 3 of 8 groups in {CELL}: PMOS pair, folding sinks, NMOS cascodes"],
    "unlisted_top": ["centroids: FAIL, no matched groups listed for top cell canrx_latch"],
    "two_tops": ["centroids: FAIL, {gds} must have one top cell, it has 2"],
}


@pytest.mark.parametrize("name", CENTROID_VERDICTS)
def test_edited_layout(edited_cases, capsys, name):
    gds = edited_cases[name]
    passed, printed = run(centroids.check, gds, capsys)
    expected = [line.format(gds=gds) for line in CENTROID_VERDICTS[name]]
    assert passed == all(" PASS " in line for line in expected)
    for line in expected:
        assert line in printed
    if not passed:
        assert printed[-1].startswith("centroids: FAIL")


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
