# Divider layout: the islands netlist and the substrate netlist drawn, and netlists it cannot draw refused

import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from bierail import layers
from bierail.checks import guard_rings
from drawing import draw

CELL = "canrx_divider"
EARLIER = b"an earlier output that a failed run must leave alone\n"
XD = 1000  # nm, island_xd_um of the body record


def _layout(root, netlists, out):
    return draw(root, CELL, netlists, out)


def _substrate(text):
    """The islands netlist with every body on VSS and no diodes or ladder: the substrate scheme."""
    lines = [line for line in text.splitlines() if not re.match(r"X(D|RL_)", line)]
    return "\n".join(re.sub(r" isl_[hl]\d+ rppd ", " VSS rppd ", line) for line in lines) + "\n"


def _region(top, name):
    return kdb.Region(top.begin_shapes_rec(top.layout().layer(*layers.gds(name)))).merged()


def _texts(top, name):
    layer = top.layout().layer(*layers.gds(name))
    return {shape.text.string: kdb.Point(shape.text.x, shape.text.y)
            for shape in top.shapes(layer).each() if shape.is_text()}


@pytest.fixture(scope="module")
def drawn(root, tmp_path_factory):
    """The committed islands netlist and its substrate variant, each drawn: {scheme: top cell}."""
    folder = tmp_path_factory.mktemp("layout")
    tops = {}
    for scheme in ("islands", "substrate"):
        netlists = folder / scheme
        netlists.mkdir()
        text = (root / "cells/canrx_divider.spice").read_text()
        (netlists / f"{CELL}.spice").write_text(text if scheme == "islands" else _substrate(text))
        result = _layout(root, netlists, folder / f"{scheme}_gds")
        assert result.returncode == 0
        layout = kdb.Layout()
        layout.read(str(folder / f"{scheme}_gds/{CELL}.gds"))
        tops[scheme] = (layout, folder / f"{scheme}_gds/{CELL}.gds", result.stdout)
    return tops


def test_islands_layout_has_one_well_per_island(drawn):
    layout, _, printed = drawn["islands"]
    top = layout.top_cell()
    nwell, block = _region(top, "NWell.drawing"), kdb.Region(top.begin_shapes_rec(layout.layer(46, 21))).merged()
    poly = _region(top, "PolyRes.drawing")
    diodes = kdb.Region(top.begin_shapes_rec(layout.layer(99, 31))).merged()
    ties = _region(top, "Activ.drawing") & nwell
    assert nwell.count() == 14
    for well in nwell.each():
        one = kdb.Region(well)
        # the T unit and its rung, one diode and a tie, each wholly inside
        assert (poly & one).count() == 2 and (poly.interacting(one) - one).is_empty()
        assert diodes.interacting(one).count() == 1 and (diodes.interacting(one) - one).is_empty()
        assert ties.interacting(one).count() == 2  # the diode's p+ Activ and the n+ tie
        # PWell:block around it, exactly island_xd_um wide on every side
        ring = block.interacting(one)
        assert (ring ^ (one.sized(XD) - one)).is_empty()
    assert (diodes & block).is_empty()
    assert printed.count("PWell:block 1 um around") == 14


def test_islands_nets_are_labelled(drawn):
    layout, _, _ = drawn["islands"]
    top = layout.top_cell()
    labels = _texts(top, "Metal1.text")
    names = {f"isl_{side}{index}" for side in "hl" for index in range(1, 8)} | {"lad_h", "lad_l"}
    assert set(labels) == names
    metal = _region(top, "Metal1.drawing")
    for name, point in labels.items():
        assert metal.interacting(kdb.Region(kdb.Box(point, point).enlarged(1, 1))).count() == 1, name
    # the ports keep their pin shapes and texts
    assert set(_texts(top, "Metal2.text")) == {"CANH", "CANL", "INH", "INL", "VREFP", "VSS"}


def test_islands_layout_keeps_its_guard_ring(drawn, capsys):
    _, gds, _ = drawn["islands"]
    assert guard_rings.check(gds)
    assert "guard rings: PASS" in capsys.readouterr().out


def test_islands_layout_is_a_mirror_image(drawn):
    layout, _, _ = drawn["islands"]
    top = layout.top_cell()
    box = _region(top, "Activ.drawing").bbox()
    mirror = kdb.Trans(kdb.Trans.M90, box.left + box.right, 0)
    for name in ("NWell.drawing", "PolyRes.drawing"):
        region = _region(top, name)
        assert (region ^ region.transformed(mirror)).is_empty(), name


def test_substrate_layout_has_no_islands(drawn, capsys):
    layout, gds, printed = drawn["substrate"]
    top = layout.top_cell()
    assert _region(top, "NWell.drawing").is_empty()
    assert kdb.Region(top.begin_shapes_rec(layout.layer(46, 21))).is_empty()
    assert _texts(top, "Metal1.text") == {}
    assert "0 on n-well islands" in printed
    assert guard_rings.check(gds)
    # the islands cost area, and the substrate scheme keeps the area it had
    area = top.bbox().width() * top.bbox().height() * layout.dbu ** 2
    assert area < 22000
    assert area < drawn["islands"][0].top_cell().bbox().area() * layout.dbu ** 2


# Netlists the generator cannot draw, each an edit of the committed netlist
REFUSED = tomllib.loads((Path(__file__).parent / "cases/divider_edits.toml").read_text())["edit"]


def _edited(text, edit):
    if "pattern" in edit:
        return re.sub(edit["pattern"], edit["replace"], text, flags=re.M)
    assert edit["old"] in text, f"{edit['name']}: the edit finds nothing to replace"
    return text.replace(edit["old"], edit["new"])


@pytest.mark.parametrize("edit", REFUSED, ids=[edit["name"] for edit in REFUSED])
def test_layout_refuses_a_netlist_it_cannot_draw(root, tmp_path, edit):
    print(f"{edit['name']}: expecting {edit['says']!r}")
    netlists, out = tmp_path / "netlists", tmp_path / "gds"
    netlists.mkdir()
    out.mkdir()
    text = (root / "cells/canrx_divider.spice").read_text()
    edited = _edited(text, edit)
    assert edited != text, f"{edit['name']}: the edit changes nothing"
    (netlists / f"{CELL}.spice").write_text(edited)
    (out / f"{CELL}.gds").write_bytes(EARLIER)
    result = _layout(root, netlists, out)
    assert result.returncode == 1
    assert edit["says"] in result.stderr
    assert (out / f"{CELL}.gds").read_bytes() == EARLIER
