# Divider layout: the islands netlist and the substrate netlist drawn, and netlists it cannot draw refused

import re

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


# Netlists the generator cannot draw: (name, edit of the committed netlist, words of the message)
REFUSED = [
    ("unknown_device", lambda text: text.replace(".ends", "C1 INH VSS 1p\n.ends"),
     "C1 is none of an rppd unit XR<arm>_<H|L><n>, a dpantenna diode XD<arm>_<H|L><n> and an rhigh ladder unit"),
    ("body_on_a_port", lambda text: text.replace("XRA_H1 INH nah_0_1 VSS", "XRA_H1 INH nah_0_1 VREFP"),
     "XRA_H1 has its body on VREFP, which is neither VSS nor an n-well island of its own"),
    ("shared_island", lambda text: text.replace("XRA_H1 INH nah_0_1 VSS", "XRA_H1 INH nah_0_1 isl_h3"),
     "share the island isl_h3; an island holds one unit"),
    ("no_diode", lambda text: re.sub(r"XDT_H5 .*\n", "", text),
     "XRT_H5 has its body on the island isl_h5, which needs one dpantenna diode and one rhigh rung"),
    ("no_rung", lambda text: re.sub(r"XRL_L3 .*\n", "", text),
     "XRT_L3 has its body on the island isl_l3, which needs one dpantenna diode and one rhigh rung"),
    ("diode_off_the_unit", lambda text: text.replace("XDT_H2 nth_0_2 isl_h2", "XDT_H2 nth_0_4 isl_h2"),
     "XDT_H2 has its anode on nth_0_4, not on an end of XRT_H2"),
    ("diode_to_no_island", lambda text: text.replace("XDT_H2 nth_0_2 isl_h2", "XDT_H2 nth_0_2 VSS"),
     "XDT_H2 has its cathode on VSS, which is no unit's n-well island"),
    ("rung_body_elsewhere", lambda text: text.replace("XRL_H4 isl_h4 isl_h3 isl_h4", "XRL_H4 isl_h4 isl_h3 isl_h5"),
     "XRL_H4 has its body on isl_h5, which is neither VSS nor the n-well island at one of its ends"),
    ("foot_not_to_ground", lambda text: text.replace("XRL_H0 lad_h VSS VSS", "XRL_H0 lad_h INH VSS"),
     "XRL_H0 has its body on VSS, so it must run from the end of a ladder to VSS; it runs from lad_h to INH"),
    ("ladder_to_nowhere", lambda text: re.sub(r"XRL_L0 .*\n", "", text),
     "XRL_L1 runs from the island isl_l1 to lad_l, which is neither another island nor the end of an rhigh to VSS"),
    ("bent_rung", lambda text: re.sub(r"^(XRL_H6 isl_h6 isl_h5 isl_h6 rhigh .*)b=0", r"\1b=2", text, flags=re.M),
     "XRL_H6 must be a straight single ladder unit (b=0, m=1)"),
    ("rungs_differ", lambda text: re.sub(r"^(XRL_H6 isl_h6 isl_h5 isl_h6 rhigh w=\S+) l=\S+", r"\1 l=20u", text,
                                         flags=re.M),
     "ladder units differ in size"),
]


@pytest.mark.parametrize("name,edit,message", REFUSED, ids=[case[0] for case in REFUSED])
def test_layout_refuses_a_netlist_it_cannot_draw(root, tmp_path, name, edit, message):
    netlists, out = tmp_path / "netlists", tmp_path / "gds"
    netlists.mkdir()
    out.mkdir()
    text = (root / "cells/canrx_divider.spice").read_text()
    edited = edit(text)
    assert edited != text, f"{name}: the edit changes nothing"
    (netlists / f"{CELL}.spice").write_text(edited)
    (out / f"{CELL}.gds").write_bytes(EARLIER)
    result = _layout(root, netlists, out)
    assert result.returncode == 1
    assert message in result.stderr
    assert (out / f"{CELL}.gds").read_bytes() == EARLIER
