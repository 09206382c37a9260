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


# Input stage edits
NMOS_PAIR, PMOS_PAIR = "canrx_input_stage_nmos_pair", "canrx_input_stage_pmos_pair"


def nmos_pair_ring_dropped(layout):
    top = layout.top_cell()

    # Delete the ptap1 sides round the NMOS pair
    box = layout.cell(NMOS_PAIR).bbox().enlarged(5000, 5000)
    sides = [instance for instance in top.each_inst()
             if instance.cell.name.startswith("ptap1") and instance.bbox().inside(box)]
    assert len(sides) == 4
    for instance in sides:
        instance.delete()


def _stray_finger(layout, inside):
    """A copy of an NMOS pair finger in the top cell, 0.1 um inside the pair's left edge or 6 um beyond it."""
    pair = layout.cell(NMOS_PAIR)
    finger = next(pair.each_inst())
    box = pair.bbox()
    x = box.left + 100 if inside else box.left - 6000
    layout.top_cell().insert(kdb.CellInstArray(finger.cell_index, kdb.Trans(x - finger.bbox().left +
                                                                            finger.trans.disp.x, finger.trans.disp.y)))


def stray_finger_inside(layout):
    _stray_finger(layout, True)


def stray_finger_beyond(layout):
    _stray_finger(layout, False)


def _sp_labels(layout):
    shapes = layout.top_cell().shapes(layout.layer(*layers.gds("Metal1.text")))
    labels = [shape for shape in shapes.each() if shape.is_text() and shape.text.string == "sp"]
    assert len(labels) == 1
    return shapes, labels[0]


def sp_label_deleted(layout):
    shapes, label = _sp_labels(layout)
    shapes.erase(label)


def sp_label_as_sq(layout):
    _, label = _sp_labels(layout)
    label.text = kdb.Text("sq", label.text.trans)


def sp_label_as_vdd_port(layout):
    top = layout.top_cell()
    _, label = _sp_labels(layout)

    # Put a VDD pin and text where the sp label was
    point = kdb.Point(label.text.x, label.text.y)
    top.shapes(layout.layer(*layers.gds("Metal1.pin"))).insert(kdb.Box(point, point).enlarged(100, 100))
    top.shapes(layout.layer(*layers.gds("Metal1.text"))).insert(kdb.Text("VDD", kdb.Trans(point.x, point.y)))
    label.delete()


def pmos_pair_renamed(layout):
    layout.cell(PMOS_PAIR).name = "renamed"
