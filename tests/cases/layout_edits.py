# Layout edits for the check tests

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bierail import layers  # noqa: E402


def edit(gds, out, change):
    """A copy of gds written to out after change(layout)."""
    layout = kdb.Layout()
    layout.read(str(gds))
    change(layout)
    layout.write(str(out))
    return out


def mirror_cell_renamed(layout):
    layout.cell("canrx_bias_nmos_mirror").name = "renamed"


def top_renamed(layout):
    layout.top_cell().name = "canrx_latch"


def second_top(layout):
    layout.create_cell("canrx_latch")


def _ring(layout):
    """The top cell and the outer and inner boxes of its Activ ring with the largest hole."""
    top = layout.top_cell()
    activ = kdb.Region(top.begin_shapes_rec(layout.find_layer(*layers.gds("Activ")))).merged()
    ring = max(activ.each(), key=lambda polygon: polygon.holes() * polygon.bbox().area())
    return top, ring.bbox(), kdb.Polygon(list(ring.each_point_hole(0))).bbox()


def label_without_wire(layout):
    top, outer, inner = _ring(layout)

    # Drop every Via1 tie
    for instance in [instance for instance in top.each_inst() if instance.cell.name.startswith("via_stack")]:
        instance.delete()

    # Label the middle of the ring's left side VSS on plain Metal1
    x, y = (outer.left + inner.left) // 2, outer.center().y
    top.shapes(layout.layer(*layers.gds("Metal1.text"))).insert(kdb.Text("VSS", kdb.Trans(x, y)))


def nsd_over_ring(layout):
    top, outer, inner = _ring(layout)

    # Cover a 2 um stretch of the bottom side with nSD
    x = outer.center().x
    top.shapes(layout.layer(*layers.gds("nSD"))).insert(kdb.Box(x - 1000, outer.bottom - 200, x + 1000,
                                                                 inner.bottom + 200))
