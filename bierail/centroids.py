# Matched-pair check

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

from . import layers, sizing

# Gates reach their labels through these, bottom up
CONDUCTORS = ("GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
LABELLED = ("Metal1", "Metal2", "Metal3")

# Largest distance between the centroids of a pair's halves, in x and in y
MAX_OFFSET_UM = 0.1


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Pair:
    name: str
    cell: str
    halves: tuple
    dummies: str


@dataclass(frozen=True)
class Channel:
    """A gate over Activ, its box in um and the labels of its gate's net."""
    box: tuple
    area: float
    nets: frozenset

    @property
    def centre(self):
        left, bottom, right, top = self.box
        return (left + right) / 2, (bottom + top) / 2


def pairs():
    """Each cell's matched pairs, as its sizing module declares them in MATCHED_PAIRS."""
    return {cell: tuple(Pair(**entry) for entry in module.MATCHED_PAIRS)
            for cell, module in sizing.modules_by_cell().items() if getattr(module, "MATCHED_PAIRS", None)}


def read(gds):
    """The layout in gds and its one top cell; CheckError when it cannot be read."""
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"cannot read {gds}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {gds}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CheckError(f"{gds} must have one top cell, it has {len(tops)}")
    return layout, tops[0]


def _region(layout, top, name, cellname=None):
    """A layer's shapes flattened into top, from the instances of the named cell only when it is given."""
    index = layout.find_layer(*layers.gds(name))
    if index is None:
        return kdb.Region()
    if cellname is None:
        return kdb.Region(top.begin_shapes_rec(index))
    child = layout.cell(cellname)
    inside, found = kdb.Region(child.begin_shapes_rec(index)), kdb.Region()
    instances = top.begin_instances_rec()
    instances.targets = [child.cell_index()]
    while not instances.at_end():
        found += inside.transformed(instances.trans() * instances.inst_trans())
        instances.next()
    return found


def channels(layout, top, cellname=None):
    """Every gate channel of top, or of the named cell's instances, with the labels that its gate reaches."""
    extraction = kdb.LayoutToNetlist(top.name, layout.dbu)
    regions = {name: _region(layout, top, name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        extraction.register(regions[name], name)
        extraction.connect(regions[name])
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        extraction.connect(regions[lower], regions[upper])
    extraction.extract_netlist()

    # Name each net by the texts of the top cell on it
    names = {}
    for metal in LABELLED:
        index = layout.find_layer(*layers.gds(f"{metal}.text"))
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                net = extraction.probe_net(regions[metal], kdb.Point(shape.text.x, shape.text.y))
                if net is not None:
                    names.setdefault(net.cluster_id, set()).add(shape.text.string)

    gates = (_region(layout, top, "GatPoly", cellname) & _region(layout, top, "Activ", cellname)).merged()
    found = []
    for polygon in gates.each():
        box = polygon.bbox()
        net = extraction.probe_net(regions["GatPoly"], polygon.decompose_trapezoids()[0].bbox().center())
        labels = frozenset(names.get(net.cluster_id, ())) if net is not None else frozenset()
        found.append(Channel(tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)),
                             polygon.area() * layout.dbu ** 2, labels))
    return found


def rows(found):
    """Channels in rows, bottom up, a row holding the channels that overlap it in y, each row left to right."""
    lines = []
    for channel in sorted(found, key=lambda channel: channel.box[1]):
        if lines and channel.box[1] < lines[-1]["top"]:
            lines[-1]["members"].append(channel)
            lines[-1]["top"] = max(lines[-1]["top"], channel.box[3])
        else:
            lines.append({"members": [channel], "top": channel.box[3]})
    return [sorted(line["members"], key=lambda channel: channel.box[0]) for line in lines]


def centroid(found, net):
    """The area-weighted centre of the channels whose gates reach net, in um, or None."""
    mine = [channel for channel in found if net in channel.nets]
    if not mine:
        return None
    weights = np.array([channel.area for channel in mine])
    return tuple(np.average([channel.centre for channel in mine], axis=0, weights=weights))


def judge(pair, layout, top):
    """The verdict on one pair in top."""
    if layout.cell(pair.cell) is None:
        return f"FAIL no cell {pair.cell}"
    found = channels(layout, top, pair.cell)
    centres = {}
    for half in pair.halves:
        centres[half] = centroid(found, half)
        if centres[half] is None:
            return f"FAIL no gate in {pair.cell} reaches {half}"
    first, second = (np.array(centres[half]) for half in pair.halves)
    dx, dy = (round(offset, 6) + 0.0 for offset in first - second)
    for axis, offset in (("x", dx), ("y", dy)):
        if abs(offset) > MAX_OFFSET_UM + 1e-9:
            return (f"FAIL the centroids of {pair.halves[0]} and {pair.halves[1]} are {offset:+.3f} um apart in"
                    f" {axis}, more than {MAX_OFFSET_UM:g} um")
    lines = rows(found)
    for line in lines:
        for end in (line[0], line[-1]):
            if pair.dummies not in end.nets:
                words = ", ".join(sorted(end.nets)) or "no labelled net"
                return (f"FAIL the row at y = {end.box[1]:.2f} um ends in a gate on {words} at x = {end.box[0]:.2f}"
                        f" um, not in a dummy on {pair.dummies}")
    return (f"PASS the centroids of {pair.halves[0]} and {pair.halves[1]} are {dx:+.3f} um apart in x and"
            f" {dy:+.3f} um in y, {len(lines)} rows with dummies on {pair.dummies} at both ends")


def check(gds):
    """Whether every pair listed for the top cell of gds is matched; False when gds cannot be checked."""
    try:
        layout, top = read(gds)
    except CheckError as error:
        print(f"centroids: FAIL, {error}", flush=True)
        return False
    listed = pairs()
    if top.name not in listed:
        print(f"centroids: FAIL, no pairs listed for top cell {top.name}", flush=True)
        return False
    failed = []
    for pair in listed[top.name]:
        verdict = judge(pair, layout, top)
        print(f"{top.name}: {pair.name}: {verdict}", flush=True)
        if not verdict.startswith("PASS"):
            failed.append(pair.name)
    count = len(listed[top.name])
    if failed:
        print(f"centroids: FAIL, {len(failed)} of {count} pairs in {top.name}: {', '.join(failed)}", flush=True)
        return False
    print(f"centroids: PASS, {count} of {count} pairs in {top.name}", flush=True)
    return True
