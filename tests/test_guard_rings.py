# Guard-ring check

import importlib.util
import subprocess
import sys

import klayout.db as kdb
import pytest

from bierail import cli, layers
from bierail.checks import guard_rings
from bierail.sizing import divider as divider_sizing

SCRIPT = "tests/cases/guard_ring_layouts.py"
PREFIX = "canrx_divider: divider array: "

# Verdict of each case in the layouts script
VERDICTS = {
    "closed": "PASS p+ ring tied to VSS, 4 sides contacted, largest contact gap 0.18 um",
    "no_ring": "FAIL no closed p+ ring around the group",
    "open_ring": "FAIL no closed p+ ring around the group",
    "stray_resistor": "FAIL no closed p+ ring around the group",
    "no_resistors": "FAIL no PolyRes shapes to check",
    "n_ring": "FAIL the closed ring around the group is n+, not p+",
    "half_implant": "FAIL the closed ring around the group is partly under pSD outside NWell, not p+",
    "no_contacts": "FAIL no contacts join the p+ ring to its Metal1",
    "contact_gap_under": "PASS p+ ring tied to VSS, 4 sides contacted, largest contact gap 4.99 um",
    "contact_gap_over": "FAIL the p+ ring runs 5.010 um without a contact at (10.60, 0.78) um, more than 5 um",
    "open_metal1": "FAIL no closed Metal1 loop over the p+ ring",
    "tied_to_vdd": "FAIL the p+ ring is tied to VDD, not VSS",
    "untied": "FAIL the p+ ring's Metal1 reaches no VSS port",
    "nsd_over": "FAIL nSD (7/0) is drawn over the p+ ring at (12.00, 0.39) um",
    "nsd_beside": "PASS p+ ring tied to VSS, 4 sides contacted, largest contact gap 0.18 um",
    "n_ring_psd_over": "FAIL the closed ring around the group is partly under pSD in NWell, not p+",
    "n_ring_psd_beside": "FAIL the closed ring around the group is n+, not p+",
    "label_only": "FAIL the p+ ring's Metal1 reaches no VSS port, only the bare text VSS on Metal1"
                  " with no pin shape under it",
    "label_and_wire": "PASS p+ ring tied to VSS, 4 sides contacted, largest contact gap 0.18 um",
    "unpinned_port": "FAIL the p+ ring's Metal1 reaches no VSS port, only the bare text VSS on Metal2"
                     " with no pin shape under it",
    "metal1_port": "PASS p+ ring tied to VSS, 4 sides contacted, largest contact gap 0.18 um",
    "pin_on_ring": "PASS p+ ring tied to VSS, 4 sides contacted, largest contact gap 0.18 um",
}

# Verdicts when the group asks for an n+ ring
N_VERDICTS = {
    "n_ring": "PASS n+ ring tied to VSS, 4 sides contacted, largest contact gap 0.18 um",
    "n_ring_psd_over": "FAIL pSD (14/0) is drawn over the n+ ring at (12.00, 0.39) um",
    "n_ring_psd_beside": "PASS n+ ring tied to VSS, 4 sides contacted, largest contact gap 0.18 um",
    "closed": "FAIL the closed ring around the group is p+, not n+",
}


@pytest.fixture(scope="module")
def cases(root):
    spec = importlib.util.spec_from_file_location("guard_ring_layouts", root / SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="module")
def layouts(cases, tmp_path_factory):
    folder = tmp_path_factory.mktemp("guard_rings")
    print(f"drawing {len(cases.CASES)} test layouts into {folder}")
    return cases.write(folder)


def run(gds, capsys):
    """The check's verdict on gds and what it printed, echoed for the test log."""
    passed = guard_rings.check(gds)
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(printed, end="")
    return passed, printed


def test_every_case_has_a_verdict(cases):
    assert set(cases.CASES) == set(VERDICTS)


def test_gaps_straddle_the_limit(cases):
    limit = guard_rings.MAX_CONTACT_GAP * 1000
    assert cases.GAP_UNDER < limit < cases.GAP_OVER
    assert cases.GAP_OVER - cases.GAP_UNDER <= 20


@pytest.mark.parametrize("case", VERDICTS)
def test_case(case, layouts, capsys):
    passed, printed = run(layouts[case], capsys)
    assert passed == VERDICTS[case].startswith("PASS")
    assert PREFIX + VERDICTS[case] in printed.splitlines()
    assert printed.splitlines()[-1].startswith("guard rings: PASS" if passed else "guard rings: FAIL")


@pytest.mark.parametrize("case", N_VERDICTS)
def test_n_ring_case(case, layouts, monkeypatch, capsys):
    group = {"name": "divider array", "layers": ("PolyRes",), "ring": "n+", "net": "VSS"}
    monkeypatch.setattr(divider_sizing, "GUARD_RINGS", (group,))
    passed, printed = run(layouts[case], capsys)
    assert passed == N_VERDICTS[case].startswith("PASS")
    assert PREFIX + N_VERDICTS[case] in printed.splitlines()


def test_ring_type_is_data(layouts, monkeypatch, capsys):
    group = {"name": "divider array", "layers": ("PolyRes",), "ring": "n+", "net": "VSS"}
    monkeypatch.setattr(divider_sizing, "GUARD_RINGS", (group,))
    passed, printed = run(layouts["n_ring"], capsys)
    assert passed
    assert PREFIX + "PASS n+ ring tied to VSS, 4 sides contacted, largest contact gap 0.18 um" in printed
    passed, printed = run(layouts["closed"], capsys)
    assert not passed
    assert PREFIX + "FAIL the closed ring around the group is p+, not n+" in printed


def test_missing_gds(tmp_path, capsys):
    passed, printed = run(tmp_path / "absent.gds", capsys)
    assert not passed
    assert "guard rings: FAIL, cannot read" in printed and "no such file" in printed


def test_garbage_gds(tmp_path, capsys):
    gds = tmp_path / "garbage.gds"
    gds.write_bytes(bytes(range(256)) * 8)
    passed, printed = run(gds, capsys)
    assert not passed
    assert f"guard rings: FAIL, cannot read {gds}: Stream has unknown format" in printed


def test_truncated_gds(layouts, tmp_path, capsys):
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(layouts["closed"].read_bytes()[:600])
    passed, printed = run(gds, capsys)
    assert not passed
    assert f"guard rings: FAIL, cannot read {gds}" in printed


def test_unlisted_top_cell(layouts, tmp_path, capsys):
    layout = kdb.Layout()
    layout.read(str(layouts["closed"]))
    layout.top_cell().name = "canrx_latch"
    gds = tmp_path / "canrx_latch.gds"
    layout.write(str(gds))
    passed, printed = run(gds, capsys)
    assert not passed
    assert "guard rings: FAIL, no groups listed for top cell canrx_latch" in printed


def test_two_top_cells(layouts, tmp_path, capsys):
    layout = kdb.Layout()
    layout.read(str(layouts["closed"]))
    layout.create_cell("canrx_latch")
    gds = tmp_path / "two_tops.gds"
    layout.write(str(gds))
    passed, printed = run(gds, capsys)
    assert not passed
    assert "must have one top cell, it has 2" in printed


def test_command_exits_nonzero_on_failure(layouts, capsys):
    assert cli.main(["check", "guard-rings", str(layouts["closed"])]) == 0
    assert cli.main(["check", "guard-rings", str(layouts["no_ring"])]) == 1
    printed = capsys.readouterr()
    assert f"bierail: guard-ring check failed on {layouts['no_ring']}" in printed.err


@pytest.fixture(scope="module")
def divider_gds(root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    print(f"drawing canrx_divider into {folder}")
    command = [sys.executable, "-m", "bierail.cli", "layout", "canrx_divider", "--netlists", "cells",
               "--out", str(folder)]
    drawn = subprocess.run(command, cwd=root, capture_output=True, text=True)
    print(drawn.stdout[-2000:], drawn.stderr[-2000:])
    assert drawn.returncode == 0
    return folder / "canrx_divider.gds"


def edited(gds, folder, name, edit):
    """A copy of gds as folder/name.gds after edit(layout, top cell, ring's outer box, ring's inner box)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    activ = kdb.Region(top.begin_shapes_rec(layout.find_layer(*layers.gds("Activ")))).merged()
    ring = max(activ.each(), key=lambda polygon: polygon.holes() * polygon.bbox().area())
    inner = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    edit(layout, top, ring.bbox(), inner)
    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def test_divider_layout(divider_gds, capsys):
    passed, printed = run(divider_gds, capsys)
    assert passed
    assert PREFIX + "PASS p+ ring tied to VSS, 4 sides contacted" in printed


def test_divider_label_without_wire(divider_gds, tmp_path, capsys):
    def edit(layout, top, outer, inner):
        # Drop every Via1 tie, then label the middle of the ring's left side VSS on plain Metal1
        vias = [instance for instance in top.each_inst() if instance.cell.name.startswith("via_stack")]
        for instance in vias:
            instance.delete()
        x, y = (outer.left + inner.left) // 2, outer.center().y
        top.shapes(layout.layer(*layers.gds("Metal1.text"))).insert(kdb.Text("VSS", kdb.Trans(x, y)))

    passed, printed = run(edited(divider_gds, tmp_path, "label_without_wire", edit), capsys)
    assert not passed
    assert PREFIX + ("FAIL the p+ ring's Metal1 reaches no VSS port, only the bare text VSS on Metal1"
                     " with no pin shape under it") in printed.splitlines()


def test_divider_nsd_over_ring(divider_gds, tmp_path, capsys):
    def edit(layout, top, outer, inner):
        # Cover a stretch of the bottom side with nSD
        x = outer.center().x
        top.shapes(layout.layer(*layers.gds("nSD"))).insert(kdb.Box(x - 1000, outer.bottom - 200, x + 1000,
                                                                     inner.bottom + 200))

    passed, printed = run(edited(divider_gds, tmp_path, "nsd_over_ring", edit), capsys)
    assert not passed
    assert PREFIX + "FAIL nSD (7/0) is drawn over the p+ ring at" in printed
