# Guard-ring check

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

from .. import layers, sizing

# Drawn conductors bottom up, each joined to the next
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = STACK[::2]

# Longest stretch of ring without a contact, in um along the ring's inner edge.
# ptap1 and ntap1 fill each side with contacts at minimum spacing; canrx_divider's largest gap is 0.18 um.
MAX_CONTACT_GAP = 5.0


@dataclass(frozen=True)
class Implant:
    psd: bool
    nwell: bool


# Ring types as ptap1 and ntap1 draw them: p+ is Activ under pSD, n+ is Activ inside NWell without pSD.
RINGS = {"p+": Implant(psd=True, nwell=False), "n+": Implant(psd=False, nwell=True)}

# The kit's LVS finds no ptap1 tie under nSD and no ntap1 tie under pSD, so either over a ring of that type spoils it.
CONTRADICTING = {"p+": "nSD", "n+": "pSD"}


@dataclass(frozen=True)
class Group:
    """Shapes that must sit in a ring of their own.

    With cell, the group is the shapes of the named sub-cell only, and a ring that also holds such shapes from
    outside that sub-cell is not the group's. With port false, net is an inner net, which a bare text on the
    ring's metal names, rather than a port.
    """
    name: str
    layers: tuple
    ring: str
    net: str
    excluding: tuple = ()
    cell: str = ""
    port: bool = True

    @property
    def description(self):
        """The group's shapes in words, such as 'PolyRes' or 'GatPoly and Activ outside NWell'."""
        words = " and ".join(self.layers)
        return f"{words} outside {' and '.join(self.excluding)}" if self.excluding else words


def groups():
    """Each cell's groups, as its sizing module declares them in GUARD_RINGS."""
    return {cell: tuple(Group(**entry) for entry in module.GUARD_RINGS)
            for cell, module in sizing.modules_by_cell().items() if getattr(module, "GUARD_RINGS", None)}

# Stages a ring passes in turn, for choosing which failure to report
IMPLANT, LOOP, CONTACTS, NET, PASSED = range(5)


class TopCell:
    """The top cell's shapes, flattened per layer, and its nets once asked for."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.name = cell.name
        self.regions = {}
        self.extraction = None
        self.ports = None
        self.bare = None

    def _iterator(self, name, own=False):
        index = self.layout.find_layer(*layers.gds(name))
        if index is None:
            return None
        shapes = self.cell.begin_shapes_rec(index)
        if own:
            shapes.max_depth = 0
        return shapes

    def region(self, name, own=False):
        """The shapes on a layer, flattened, or the top cell's own shapes only."""
        key = (name, own)
        if key not in self.regions:
            shapes = self._iterator(name, own)
            self.regions[key] = kdb.Region() if shapes is None else kdb.Region(shapes)
        return self.regions[key]

    def region_of(self, name, cellname):
        """The shapes on a layer in every instance of the named cell and below, flattened into the top cell."""
        key = (name, cellname)
        if key not in self.regions:
            index = self.layout.find_layer(*layers.gds(name))
            child = self.layout.cell(cellname)
            region = kdb.Region()
            if index is not None:
                inside = kdb.Region(child.begin_shapes_rec(index))
                instances = self.cell.begin_instances_rec()
                instances.targets = [child.cell_index()]
                while not instances.at_end():
                    region += inside.transformed(instances.trans() * instances.inst_trans())
                    instances.next()
            self.regions[key] = region
        return self.regions[key]

    def texts(self, name, own=False):
        shapes = self._iterator(name, own)
        return kdb.Texts() if shapes is None else kdb.Texts(shapes)

    def nets(self):
        """Extract the drawn metal's nets, and map each net to its ports and to its labels without a pin.

        A port is a text of the top cell on a metal's text purpose that lies on a pin shape of the top cell,
        and it names the drawn metal under the text, as the kit's LVS attaches labels.
        """
        if self.extraction is not None:
            return self.extraction, self.ports, self.bare
        extraction = kdb.LayoutToNetlist(self.name, self.layout.dbu)
        for name in STACK:
            extraction.register(self.region(name), name)
            extraction.connect(self.region(name))
        for lower, upper in zip(STACK, STACK[1:]):
            extraction.connect(self.region(lower), self.region(upper))
        extraction.extract_netlist()

        # Sort the top cell's labels into ports and bare texts by the net under each
        ports, bare = {}, {}
        for metal in METALS:
            texts = self.texts(f"{metal}.text", own=True)
            pins = self.region(f"{metal}.pin", own=True)
            # KLayout 0.30.12 returns no texts for not_interacting with an empty Region, so take them all then.
            unpinned = texts if pins.is_empty() else texts.not_interacting(pins)
            for found, pinned in ((texts.interacting(pins), True), (unpinned, False)):
                for text in found.each():
                    net = extraction.probe_net(self.region(metal), text.position())
                    if net is None:
                        continue
                    if pinned:
                        ports.setdefault(net.cluster_id, set()).add(text.string)
                    else:
                        bare.setdefault(net.cluster_id, set()).add((text.string, metal))
        self.extraction, self.ports, self.bare = extraction, ports, bare
        return extraction, ports, bare


def read(gds):
    """The layout in gds and its one top cell, or None after printing why it cannot be checked."""
    path = Path(gds)
    if not path.is_file():
        print(f"guard rings: FAIL, cannot read {gds}: no such file", flush=True)
        return None
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        print(f"guard rings: FAIL, cannot read {gds}: {error}", flush=True)
        return None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        print(f"guard rings: FAIL, {gds} must have one top cell, it has {len(tops)} ({names})", flush=True)
        return None
    return TopCell(layout, tops[0])


def coverage(region, cover):
    """'all', 'none' or 'part' of region under cover."""
    if (region & cover).is_empty():
        return "none"
    return "all" if (region - cover).is_empty() else "part"


def contradicted(ring, wanted, top):
    """Where the implant against the wanted ring type is drawn over a ring otherwise of that type, or None."""
    kind = RINGS[wanted]
    psd, nwell = coverage(ring, top.region("pSD")), coverage(ring, top.region("NWell"))
    if nwell != ("all" if kind.nwell else "none") or (kind.psd and psd != "all"):
        return None
    over = (ring & top.region(CONTRADICTING[wanted])).merged()
    if over.is_empty():
        return None
    largest = max(over.each(), key=lambda polygon: polygon.area())
    point = inside_point(largest)
    return point.x * top.layout.dbu, point.y * top.layout.dbu


def implant(ring, top):
    """The ring type that the Activ polygon ring has, or a description of what it has instead."""
    psd, nwell = coverage(ring, top.region("pSD")), coverage(ring, top.region("NWell"))
    if "part" not in (psd, nwell):
        found = Implant(psd=psd == "all", nwell=nwell == "all")
        for name, kind in RINGS.items():
            if kind == found:
                return name
    doping = {"all": "p+", "none": "n+", "part": "partly under pSD"}[psd]
    well = {"all": "in NWell", "none": "outside NWell", "part": "partly in NWell"}[nwell]
    return f"{doping} {well}"


def encloses(hole, group):
    return (group - kdb.Region(hole)).is_empty()


def holes(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def inside_point(polygon):
    """A point well inside polygon, for probing its net."""
    piece = polygon.decompose_trapezoids()[0]
    points = np.array([[point.x, point.y] for point in piece.each_point()])
    x, y = points.mean(axis=0)
    return kdb.Point(int(round(x)), int(round(y)))


def contact_gaps(contour, contacts, dbu):
    """The longest stretch of contour without a contact in um, its middle in um, and the sides contacted.

    Each contact counts on the side of the contour nearest to it, over its shadow on that side.
    """
    corners = np.array([[point.x, point.y] for point in contour.each_point_hull()], dtype=float)
    starts, ends = corners, np.roll(corners, -1, axis=0)
    lengths = np.hypot(*(ends - starts).T)
    along = (ends - starts) / lengths[:, None]
    offsets = np.concatenate([[0.0], np.cumsum(lengths)[:-1]])
    perimeter = lengths.sum()

    # Give each contact the side nearest its centre
    boxes = np.array([[box.left, box.bottom, box.right, box.top]
                      for box in (contact.bbox() for contact in contacts.each())], dtype=float)
    centres = np.stack([(boxes[:, 0] + boxes[:, 2]) / 2, (boxes[:, 1] + boxes[:, 3]) / 2], axis=1)
    relative = centres[:, None, :] - starts[None, :, :]
    position = np.clip(np.einsum("mnk,nk->mn", relative, along), 0, lengths)
    nearest = starts[None, :, :] + position[..., None] * along[None, :, :]
    side = np.argmin(np.hypot(*(centres[:, None, :] - nearest).transpose(2, 0, 1)), axis=1)

    # Cast each contact's box onto its side
    box_corners = np.stack([boxes[:, [0, 1]], boxes[:, [2, 1]], boxes[:, [2, 3]], boxes[:, [0, 3]]], axis=1)
    cast = np.einsum("mck,mk->mc", box_corners - starts[side][:, None, :], along[side])
    cast = np.clip(cast, 0, lengths[side][:, None]) + offsets[side][:, None]
    intervals = sorted(zip(cast.min(axis=1), cast.max(axis=1)))

    # Walk the contour once round
    gap, at, reach = 0.0, 0.0, intervals[0][1]
    for start, end in intervals[1:]:
        if start - reach > gap:
            gap, at = start - reach, (start + reach) / 2
        reach = max(reach, end)
    wrap = perimeter - reach + intervals[0][0]
    if wrap > gap:
        gap, at = wrap, (reach + wrap / 2) % perimeter
    index = max(int(np.searchsorted(offsets, at, side="right")) - 1, 0)
    x, y = (starts[index] + (at - offsets[index]) * along[index]) * dbu
    return gap * dbu, (x, y), len(set(side.tolist()))


def judge(group, ring, hole, shapes, top):
    """The stage the ring reached and its verdict."""
    # Check the ring's implants
    where = contradicted(kdb.Region(ring), group.ring, top)
    if where is not None:
        against = CONTRADICTING[group.ring]
        layer, datatype = layers.gds(against)
        return IMPLANT, (f"FAIL {against} ({layer}/{datatype}) is drawn over the {group.ring} ring"
                         f" at ({where[0]:.2f}, {where[1]:.2f}) um")
    kind = implant(kdb.Region(ring), top)
    if kind != group.ring:
        return IMPLANT, f"FAIL the closed ring around the group is {kind}, not {group.ring}"

    # Find the Metal1 loop over the ring
    metal = (top.region("Metal1") & kdb.Region(ring)).merged()
    loops = [polygon for polygon in metal.each() if any(encloses(inner, shapes) for inner in holes(polygon))]
    if not loops:
        return LOOP, f"FAIL no closed Metal1 loop over the {group.ring} ring"
    loop = loops[0]

    # Measure contact gaps along the ring
    contacts = (top.region("Cont") & kdb.Region(loop)).merged()
    if contacts.is_empty():
        return CONTACTS, f"FAIL no contacts join the {group.ring} ring to its Metal1"
    gap, (x, y), sides = contact_gaps(hole, contacts, top.layout.dbu)
    if gap > MAX_CONTACT_GAP:
        return CONTACTS, (f"FAIL the {group.ring} ring runs {gap:.3f} um without a contact at ({x:.2f}, {y:.2f}) um,"
                          f" more than {MAX_CONTACT_GAP:g} um")

    # Find the ports on the ring's net
    extraction, ports, bare = top.nets()
    net = extraction.probe_net(top.region("Metal1"), inside_point(loop))
    cluster = None if net is None else net.cluster_id
    names = sorted(ports.get(cluster, ()))
    passed = (PASSED, f"PASS {group.ring} ring tied to {group.net}, {sides} sides contacted,"
                      f" largest contact gap {gap:.2f} um")
    if not group.port:
        labels = sorted({name for name, _ in bare.get(cluster, ())})
        if names:
            return NET, f"FAIL the {group.ring} ring is tied to the port {', '.join(names)}, not to {group.net}"
        if not labels:
            return NET, f"FAIL the {group.ring} ring's metal carries no {group.net} label"
        if labels != [group.net]:
            return NET, f"FAIL the {group.ring} ring's metal is labelled {', '.join(labels)}, not {group.net}"
        return passed
    if not names:
        verdict = f"FAIL the {group.ring} ring's Metal1 reaches no {group.net} port"
        texts = sorted(bare.get(cluster, ()))
        if len(texts) == 1:
            verdict += f", only the bare text {texts[0][0]} on {texts[0][1]} with no pin shape under it"
        elif texts:
            words = ", ".join(f"{name} on {metal}" for name, metal in texts)
            verdict += f", only the bare texts {words} with no pin shape under them"
        return NET, verdict
    if names != [group.net]:
        return NET, f"FAIL the {group.ring} ring is tied to {', '.join(names)}, not {group.net}"
    return passed


def shapes_of(group, top, cellname=None):
    """The group's layers, anded and merged, in the named cell only when cellname is given."""
    def region(name):
        return top.region(name) if cellname is None else top.region_of(name, cellname)

    # Work on a copy, because the operators below change a region in place and the top cell keeps its regions
    shapes = region(group.layers[0]).dup()
    for name in group.layers[1:]:
        shapes &= region(name)
    for name in group.excluding:
        shapes -= top.region(name)
    return shapes.merged()


def check_group(group, top):
    """Whether the group passes, after printing its verdict."""
    if group.cell and top.layout.cell(group.cell) is None:
        verdict = f"FAIL no cell {group.cell} to take the group from"
        print(f"{top.name}: {group.name}: {verdict}", flush=True)
        return False
    shapes = shapes_of(group, top, group.cell or None)
    others = (shapes_of(group, top) - shapes).merged() if group.cell else kdb.Region()
    if shapes.is_empty():
        where = f" in {group.cell}" if group.cell else ""
        verdict = f"FAIL no {group.description} shapes{where} to check"
    else:
        # Try every closed Activ ring round the group, innermost first
        rings = [(hole.area(), polygon, hole) for polygon in top.region("Activ").merged().each()
                 for hole in holes(polygon) if encloses(hole, shapes)]
        own = [ring for ring in rings if (others & kdb.Region(ring[2])).is_empty()]
        if rings and not own:
            verdict = f"FAIL every closed ring around the group also holds {group.description} outside {group.cell}"
        elif not rings:
            verdict = f"FAIL no closed {group.ring} ring around the group"
        else:
            own.sort(key=lambda ring: ring[0])
            results = [judge(group, polygon, hole, shapes, top) for _, polygon, hole in own]
            verdict = max(results, key=lambda result: result[0])[1]
    print(f"{top.name}: {group.name}: {verdict}", flush=True)
    return verdict.startswith("PASS")


def check(gds):
    """Whether every group listed for the top cell of gds sits in its ring; False when gds cannot be checked."""
    top = read(gds)
    if top is None:
        return False
    cell = top.name
    listed = groups()
    if cell not in listed:
        print(f"guard rings: FAIL, no groups listed for top cell {cell}; there are {', '.join(listed)}", flush=True)
        return False
    groups_of_cell = listed[cell]
    count = len(groups_of_cell)
    print(f"{cell}: checking {count} group{'s' if count > 1 else ''} in {gds}", flush=True)
    failed = [group.name for group in groups_of_cell if not check_group(group, top)]
    if failed:
        print(f"guard rings: FAIL, {len(failed)} of {count} groups in {cell}: {', '.join(failed)}", flush=True)
        return False
    print(f"guard rings: PASS, {count} of {count} groups in {cell}", flush=True)
    return True
