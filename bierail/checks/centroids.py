# Matched-group check

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

from .. import layers, sizing
from .guard_rings import METALS, STACK

# Largest distance between the centroids of a group's halves, in x and in y
MAX_OFFSET_UM = 0.1

# A dummy beside a group's units lies at most this far beyond their median pitch
DUMMY_SLACK_UM = 0.2

# Diffusion is Activ outside the gates. Only contacts join it to poly, so that each channel's drain, gate and source
# come out as nets of their own.
DIFFUSION, POLY = "Diffusion", "GatPoly"


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Half:
    """One transistor of a group, by its name and its drain, gate and source nets."""
    device: str
    drain: str
    gate: str
    source: str

    @classmethod
    def parse(cls, line):
        words = line.split()
        if len(words) != 4:
            raise CheckError(f"the half {line!r} must be a device name and its drain, gate and source nets")
        return cls(*words)

    def owns(self, channel):
        """Whether channel could be a unit of this half: its gate and both diffusions reach the half's nets."""
        if self.gate not in channel.gate or len(channel.diffusions) != 2:
            return False
        first, second = channel.diffusions
        return ((self.drain in first and self.source in second) or (self.drain in second and self.source in first))

    def terminals(self):
        return f"{self.drain}, {self.gate}, {self.source}"


@dataclass(frozen=True)
class Group:
    name: str
    halves: tuple
    dummies: str


@dataclass(frozen=True)
class Channel:
    """A gate over Activ: its box and area in um, the names on its gate's net and those on each diffusion's."""
    box: tuple
    area: float
    gate: frozenset
    diffusions: tuple

    @property
    def centre(self):
        left, bottom, right, top = self.box
        return (left + right) / 2, (bottom + top) / 2

    def dummy_on(self, net):
        return len(self.diffusions) == 2 and all(names == {net} for names in (self.gate, *self.diffusions))

    def words(self):
        names = sorted(self.gate | set().union(*self.diffusions))
        return f"a gate on {' and '.join(names)}" if names else "a gate on no labelled net"


def groups():
    """Each cell's matched groups, as its sizing module lists them in MATCHED_GROUPS."""
    found = {}
    for cell, module in sizing.modules_by_cell().items():
        listed = getattr(module, "MATCHED_GROUPS", None)
        if not listed:
            continue
        found[cell] = []
        for entry in listed:
            try:
                name, lines, dummies = entry["name"], entry["halves"], entry["dummies"]
            except (KeyError, TypeError):
                raise CheckError(f"{cell}: the group {entry!r} needs a name, halves and dummies") from None
            halves = tuple(Half.parse(line) for line in lines)
            if len(halves) != 2:
                raise CheckError(f"{cell}: {name} lists {len(halves)} halves, not 2")
            found[cell].append(Group(name, halves, dummies))
    return found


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


def _region(layout, top, name):
    index = layout.find_layer(*layers.gds(name))
    return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))


def channels(layout, top):
    """Every gate channel under top, with the names that its gate and each of its diffusions reach.

    A name is a text of the top cell on a metal's text purpose, port or bare, and it names the metal under it.
    """
    regions = {name: _region(layout, top, name) for name in ("Activ", POLY, "Cont", *STACK)}
    regions[DIFFUSION] = regions["Activ"] - regions[POLY]
    extraction = kdb.LayoutToNetlist(top.name, layout.dbu)
    conductors = (DIFFUSION, POLY, "Cont", *STACK)
    for name in conductors:
        extraction.register(regions[name], name)
        extraction.connect(regions[name])
    for lower in (DIFFUSION, POLY):
        extraction.connect(regions[lower], regions["Cont"])
    for lower, upper in zip(("Cont", *STACK), STACK):
        extraction.connect(regions[lower], regions[upper])
    extraction.extract_netlist()

    # Name each net by the texts of the top cell on it
    names = {}
    for metal in METALS:
        index = layout.find_layer(*layers.gds(f"{metal}.text"))
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                net = extraction.probe_net(regions[metal], kdb.Point(shape.text.x, shape.text.y))
                if net is not None:
                    names.setdefault(net.cluster_id, set()).add(shape.text.string)

    def named(region, point):
        net = extraction.probe_net(region, point)
        return frozenset(names.get(net.cluster_id, ())) if net is not None else None

    # Probe the diffusions just outside each side of the channel
    found = []
    for polygon in (regions[POLY] & regions["Activ"]).merged().each():
        box = polygon.bbox()
        middle = box.center()
        sides = (kdb.Point(box.left - 1, middle.y), kdb.Point(box.right + 1, middle.y),
                 kdb.Point(middle.x, box.bottom - 1), kdb.Point(middle.x, box.top + 1))
        diffusions = tuple(side for side in (named(regions[DIFFUSION], point) for point in sides) if side is not None)
        gate = named(regions[POLY], polygon.decompose_trapezoids()[0].bbox().center()) or frozenset()
        found.append(Channel(tuple(value * layout.dbu for value in (box.left, box.bottom, box.right, box.top)),
                             polygon.area() * layout.dbu ** 2, gate, diffusions))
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


def centroid(units):
    """The area-weighted centre of units, in um."""
    weights = np.array([channel.area for channel in units])
    return np.average([channel.centre for channel in units], axis=0, weights=weights)


def shorted(half, units):
    """Words on the first unit of half whose gate or diffusion reaches more than one name, or None."""
    for channel in units:
        for terminal, names in (("gate", channel.gate), *(("diffusion", side) for side in channel.diffusions)):
            if len(names) > 1:
                x, y = channel.centre
                return (f"the {terminal} of a unit of {half.device} at ({x:.2f}, {y:.2f}) um reaches"
                        f" {' and '.join(sorted(names))}")
    return None


def unflanked(group, units, lines):
    """Words on the first end of a run of the group's units in a row without a dummy on the group's net right beside
    it, or None; and the number of rows that hold the group's units."""
    mine = {id(channel) for channel in units}
    runs = []
    for line in lines:
        places = [index for index, channel in enumerate(line) if id(channel) in mine]
        if places:
            runs.append((line, places))

    # Hold each dummy to the units' own pitch, because the next block's dummy lies beyond the block space
    spacings = [line[second].centre[0] - line[first].centre[0] for line, places in runs
                for first, second in zip(places, places[1:])]
    pitch = float(np.median(spacings)) if spacings else None

    for line, places in runs:
        for side, end, index in (("left", places[0], places[0] - 1), ("right", places[-1], places[-1] + 1)):
            unit = line[end]
            where = f"the row at y = {unit.box[1]:.2f} um"
            what = f"the group's unit at x = {unit.centre[0]:.2f} um"
            if not 0 <= index < len(line):
                return f"{where} ends to the {side} of {what} without a dummy", len(runs)
            neighbour = line[index]
            if not neighbour.dummy_on(group.dummies):
                return (f"{where} has {neighbour.words()} to the {side} of {what}, not a dummy on"
                        f" {group.dummies}"), len(runs)
            distance = abs(neighbour.centre[0] - unit.centre[0])
            if pitch is not None and distance > pitch + DUMMY_SLACK_UM + 1e-9:
                return (f"{where} has its nearest dummy on {group.dummies} {distance:.3f} um to the {side} of {what},"
                        f" more than the units' pitch of {pitch:.3f} um and {DUMMY_SLACK_UM:g} um"), len(runs)
    return None, len(runs)


def judge(group, found, lines):
    """The verdict on one group among the channels found."""
    units = {half: [channel for channel in found if half.owns(channel)] for half in group.halves}
    for half in group.halves:
        problem = shorted(half, units[half])
        if problem:
            return f"FAIL {problem}"
    for half in group.halves:
        if not units[half]:
            return f"FAIL no gate reaches the nets of {half.device} ({half.terminals()})"

    first, second = group.halves
    dx, dy = (round(offset, 6) + 0.0 for offset in centroid(units[first]) - centroid(units[second]))
    for axis, offset in (("x", dx), ("y", dy)):
        if abs(offset) > MAX_OFFSET_UM + 1e-9:
            return (f"FAIL the centroids of {first.device} and {second.device} are {offset:+.3f} um apart in {axis},"
                    f" more than {MAX_OFFSET_UM:g} um")

    problem, count = unflanked(group, units[first] + units[second], lines)
    if problem:
        return f"FAIL {problem}"
    return (f"PASS {first.device} and {second.device}, {len(units[first])} and {len(units[second])} units, centroids"
            f" {dx:+.3f} um apart in x and {dy:+.3f} um in y, {count} row{'s' if count > 1 else ''} with dummies on"
            f" {group.dummies} at both ends")


def check(gds):
    """Whether every group listed for the top cell of gds is matched; False when gds cannot be checked."""
    try:
        listed = groups()
        layout, top = read(gds)
    except CheckError as error:
        print(f"centroids: FAIL, {error}", flush=True)
        return False
    if top.name not in listed:
        print(f"centroids: FAIL, no matched groups listed for top cell {top.name}", flush=True)
        return False
    print(f"centroids: reading the gates of {gds}", flush=True)
    found = channels(layout, top)
    lines = rows(found)
    failed = []
    for group in listed[top.name]:
        verdict = judge(group, found, lines)
        print(f"{top.name}: {group.name}: {verdict}", flush=True)
        if not verdict.startswith("PASS"):
            failed.append(group.name)
    count = len(listed[top.name])
    if failed:
        print(f"centroids: FAIL, {len(failed)} of {count} groups in {top.name}: {', '.join(failed)}", flush=True)
        return False
    print(f"centroids: PASS, {count} of {count} groups in {top.name}", flush=True)
    return True


def check_folder(folder):
    """Whether FOLDER/CELL.gds passes for every cell that lists matched groups."""
    try:
        cells = sorted(groups())
    except CheckError as error:
        print(f"centroids: FAIL, {error}", flush=True)
        return False
    print(f"centroids: {', '.join(cells)} from {folder}", flush=True)
    results = [check(Path(folder) / f"{cell}.gds") for cell in cells]
    return all(results)
