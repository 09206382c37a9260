# Centroid test layouts

import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from bierail import layers  # noqa: E402
from bierail.checks import centroids  # noqa: E402

DEVICES = ("nmosHV", "pmosHV")
STRAP = 300   # nm, a Metal3 column's width

# Room round a dummy's PCell, in nm, that takes in its tie-off metal and via but none of its neighbours' straps
SLOT_MARGIN = (200, 500)

# Halves that the cases edit, in the sizing modules' form
SINK = "XMNF1 fnh VBN VSS"
OTHER_SINK = "XMNF2 fnl VBN VSS"
PAIR = "XMN1 dnh INH sn"
DIODE = "XMB1 VBN VBN VSS"
WIDE = "XMB2 VBP VBN nr"


def units(layout, top, line):
    half = centroids.Half.parse(line)
    return [channel for channel in centroids.channels(layout, top) if half.owns(channel)]


def device_at(layout, top, channel):
    """The transistor PCell instance anywhere under top that holds the channel's centre, and its parent's
    transformation to top."""
    point = kdb.Point(*(round(value / layout.dbu) for value in channel.centre))
    found = []
    iterator = top.begin_instances_rec()
    while not iterator.at_end():
        instance = iterator.current_inst_element().inst()
        if (layout.cell(instance.cell_index).name.split("$")[0] in DEVICES
                and instance.bbox().transformed(iterator.trans()).contains(point)):
            found.append((instance, iterator.trans()))
        iterator.next()
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} transistor PCells at {point}")
    return found[0]


def moved(line, dx, dy):
    """An edit that moves every unit of a half by (dx, dy) nm, PCell alone, leaving its straps and gate contact."""
    def edit(layout, top):
        found = units(layout, top, line)
        for channel in found:
            instance, trans = device_at(layout, top, channel)
            shift = trans.inverted() * kdb.Vector(dx, dy)
            instance.transform(kdb.Trans(shift.x, shift.y))
        print(f"moved {len(found)} units of {line.split()[0]} by ({dx}, {dy}) nm", flush=True)
    return edit


def removed(line):
    """An edit that deletes every unit of a half."""
    def edit(layout, top):
        found = units(layout, top, line)
        for channel in found:
            device_at(layout, top, channel)[0].delete()
        print(f"deleted {len(found)} units of {line.split()[0]}", flush=True)
    return edit


def end_dummy(lines, layout, top):
    """The dummy right of the group's rightmost unit in its lowest row; lines are the group's halves."""
    mine = {channel.box for line in lines for channel in units(layout, top, line)}
    row = next(row for row in centroids.rows(centroids.channels(layout, top))
               if any(channel.box in mine for channel in row))
    dummy = row[max(index for index, channel in enumerate(row) if channel.box in mine) + 1]
    if len(dummy.gate) != 1 or not dummy.dummy_on(next(iter(dummy.gate))):
        raise RuntimeError(f"the gate at x = {dummy.centre[0]:.2f} um is no dummy")
    return dummy


def end_dummy_removed(*lines):
    """An edit that deletes the dummy right of the group's rightmost unit in its lowest row."""
    def edit(layout, top):
        dummy = end_dummy(lines, layout, top)
        device_at(layout, top, dummy)[0].delete()
        print(f"deleted the dummy at x = {dummy.centre[0]:.2f} um, y = {dummy.box[1]:.2f} um", flush=True)
    return edit


def end_dummy_moved(dx, *lines):
    """An edit that moves that dummy dx nm to the right with its gate contact, tie-off metal and via.

    Every shape and instance of the top cell that lies inside the dummy's PCell box, grown by SLOT_MARGIN, moves
    with it, so that the dummy stays tied off.
    """
    def edit(layout, top):
        dummy = end_dummy(lines, layout, top)
        instance, trans = device_at(layout, top, dummy)
        slot = instance.bbox().transformed(trans).enlarged(*SLOT_MARGIN)
        shift = kdb.Trans(dx, 0)
        moving = [other for other in top.each_inst() if other.bbox().inside(slot)]
        for name in ("GatPoly", "Cont", "Metal1"):
            shapes = top.shapes(layout.layer(*layers.gds(name)))
            for shape in list(shapes.each()):
                if shape.bbox().inside(slot):
                    shape.transform(shift)
        for other in moving:
            other.transform(shift)
        if instance not in moving:
            local = trans.inverted() * kdb.Vector(dx, 0)
            instance.transform(kdb.Trans(local.x, local.y))
        print(f"moved the dummy at x = {dummy.centre[0]:.2f} um, y = {dummy.box[1]:.2f} um and {len(moving)} instances"
              f" by {dx} nm", flush=True)
    return edit


def strapped(first, second):
    """An edit that joins the Metal3 columns labelled first and second with a Metal3 strap where both run."""
    def edit(layout, top):
        metal = kdb.Region(top.begin_shapes_rec(layout.layer(*layers.gds("Metal3")))).merged()
        columns = {}
        for shape in top.shapes(layout.layer(*layers.gds("Metal3.text"))).each():
            if shape.is_text() and shape.text.string in (first, second):
                point = kdb.Point(shape.text.x, shape.text.y)
                columns[shape.text.string] = next(polygon.bbox() for polygon in metal.each()
                                                  if polygon.inside(point))
        one, other = columns[first], columns[second]
        y = (max(one.bottom, other.bottom) + min(one.top, other.top)) // 2
        left, right = sorted((one.center().x, other.center().x))
        top.shapes(layout.layer(*layers.gds("Metal3"))).insert(kdb.Box(left, y - STRAP // 2, right, y + STRAP // 2))
        print(f"strapped {first} to {second} on Metal3 at y = {y / 1000:.2f} um", flush=True)
    return edit


def renamed(name):
    """An edit that renames the top cell."""
    def edit(layout, top):
        top.name = name
    return edit


def second_top(name):
    """An edit that adds an empty top cell."""
    def edit(layout, top):
        layout.create_cell(name)
    return edit


# Edits of each drawn cell, by case name
CASES = {
    "canrx_input_stage": {
        # Up, because the moved poly still reaches the gate contact above the channel; 1 um down would float the gate
        "sink_moved_1um": moved(SINK, 0, 1000),
        "sink_x_within": moved(SINK, 90, 0),
        "sink_x_past": moved(SINK, 110, 0),
        "sink_x_past_left": moved(SINK, -110, 0),
        "sink_y_within": moved(SINK, 0, -90),
        "sink_y_past": moved(SINK, 0, -110),
        "pair_x_past": moved(PAIR, 110, 0),
        "pair_y_within": moved(PAIR, 0, 90),
        "sink_half_missing": removed(OTHER_SINK),
        "sink_end_dummy_missing": end_dummy_removed(SINK, OTHER_SINK),
        "sink_end_dummy_within": end_dummy_moved(190, SINK, OTHER_SINK),
        "sink_end_dummy_past": end_dummy_moved(210, SINK, OTHER_SINK),
        "inputs_strapped": strapped("INH", "INL"),
        "folds_strapped": strapped("fnh", "fnl"),
        "unlisted_top": renamed("canrx_latch"),
        "two_tops": second_top("canrx_latch"),
    },
    "canrx_bias": {
        "diode_x_within": moved(DIODE, 90, 0),
        "diode_x_past": moved(DIODE, 110, 0),
        "diode_y_within": moved(DIODE, 0, 90),
        "diode_y_past": moved(DIODE, 0, 110),
        "diode_x_past_left": moved(DIODE, -110, 0),
        "diode_half_missing": removed(DIODE),
        "diode_end_dummy_missing": end_dummy_removed(DIODE, WIDE),
    },
}


def write(gds, folder):
    """Edit the drawn cell in gds into folder/CASE.gds for each case of its top cell."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = {}
    for name, edit in CASES[read_top(gds)].items():
        layout = kdb.Layout()
        layout.read(str(gds))
        edit(layout, layout.top_cell())
        paths[name] = folder / f"{name}.gds"
        layout.write(str(paths[name]))
        print(f"wrote {paths[name]}", flush=True)
    return paths


def read_top(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout.top_cell().name


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(f"usage: {sys.argv[0]} GDS FOLDER")
    write(sys.argv[1], sys.argv[2])
