# MOS arrays

import functools
import time
from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Instance, Pin, Rect, Text

from bierail.sim import spice
from bierail.layout import export, tech

LIBRARY = "bierail"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
PCELLS = {NMOS: "nmosHV", PMOS: "pmosHV"}
TIES = {NMOS: "ptap1", PMOS: "ntap1"}
SHORTEST = {NMOS: 450, PMOS: 400}   # Gat.a3, Gat.a4
NARROWEST = 300

# Sizes and clearances in nm
SLOT_SPACE = 240           # Activ to Activ between neighbouring fingers
BLOCK_SPACE = 600          # between the end dummies of neighbouring blocks in a row
STRAP_WIDTH = 210          # Metal1 over contact columns and up from gates, as wide as a turned Via1's Metal1
TRACK_WIDTH = 300
TRACK_PITCH = 600
FIRST_TRACK = 300          # the lowest track's centre over the bottom of the row's Activ
GATE_CONTACT_GAP = 140     # Cont on GatPoly to Activ (Cnt.e)
CONTACT = 160
POLY_ENCLOSURE = 70        # Cnt.d
METAL1_ENDCAP = 50         # M1.c1
SHORTEST_STRAP = 450       # M1.d on a strap STRAP_WIDTH wide
SHORTEST_TRACK = 600       # M2.d
GATE_TRACK = 220           # the lowest gate track's centre above the top of the row's widest finger
VIA_REACH = 150            # a track or column beyond its last via's centre, for the 0.05 um endcap
POLY_OVERHANG = 180        # Gat.c
TGO_MARGIN = 700           # over the PCells' own 0.62 um
PSD_MARGIN = 500           # over pSD.i1's 0.4 um around a PMOS gate
CLEARANCE = 1200           # devices to the ring's inner edge, which keeps 0.5 um from ThickGateOx (TGO.b)
RING_WIDTHS = {"ptap1": 780, "ntap1": 1000}   # an ntap1 1 um wide keeps its nBuLay legal (NBL.a)
NWELL_MARGIN = 400         # NWell beyond an n+ ring
GROUP_SPACE = 1200         # ring to ring, 0.4 um of NWell and 0.24 um more to a p+ ring (NW.f)
WELL_SPACE = 2600          # ring to ring between n-wells on different nets, 1.8 um of p-well (NW.b1)
COLUMN_WIDTH = 300
COLUMN_PITCH = 600
COLUMN_GAP = 900           # between the ends of two columns on one line
COLUMN_INSET = 600         # columns inside a ring's inner edge
SHORTEST_COLUMN = 1000     # M3.d


@dataclass(frozen=True)
class Transistor:
    """One MOS device of a netlist, with its width over all fingers, in nm."""
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    width: int
    length: int
    fingers: int


def read_transistors(path, cell, others=()):
    """The ports of cell in path and its transistors, {name: Transistor}.

    A device of a model named in others is left to the caller, and any other device is refused.
    """
    try:
        subckt = spice.read(path).get(cell)
    except spice.NetlistError as error:
        raise ValueError(str(error)) from None
    if subckt is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    found = {}
    for device in subckt.devices:
        model = device.model.lower()
        if model in others:
            continue
        if model not in PCELLS or len(device.nets) != 4:
            raise ValueError(f"{cell}: {device.name} is not a four-terminal {NMOS} or {PMOS}; this generator"
                             f" draws transistors only")
        missing = sorted({"w", "l", "ng"} - set(device.params))
        if missing:
            raise ValueError(f"{cell}: {device.name} lacks {' and '.join(missing)}")
        try:
            width, length = (tech.nanometres(spice.number(device.params[key])) for key in ("w", "l"))
            fingers, copies = spice.number(device.params["ng"]), spice.number(device.params.get("m", "1"))
        except spice.NetlistError as error:
            raise ValueError(f"{cell}: {device.name}: {error}") from None
        if copies != 1:
            raise ValueError(f"{cell}: {device.name} has m={device.params['m']}; draw its fingers with ng instead")
        if fingers != int(fingers) or fingers < 1:
            raise ValueError(f"{cell}: {device.name} has ng={device.params['ng']}, which is no whole number of"
                             f" fingers")
        fingers = int(fingers)
        if width % (10 * fingers) or length % 10:
            raise ValueError(f"{cell}: {device.name} has fingers {width / fingers:g} nm wide and {length} nm long;"
                             f" the PCell draws both in steps of 10 nm")
        if width // fingers < NARROWEST or length < SHORTEST[model]:
            raise ValueError(f"{cell}: {device.name} has fingers {width // fingers} nm wide and {length} nm long,"
                             f" under the kit's {NARROWEST} nm and {SHORTEST[model]} nm")
        found[device.name] = Transistor(device.name, model, *device.nets, width, length, fingers)
    return list(subckt.ports), found


@dataclass(frozen=True)
class Finger:
    """A single-finger PCell's measures in nm, from the lower left of its Activ."""
    activ: int
    gate: tuple
    columns: tuple

    @property
    def pitch(self):
        return self.activ + SLOT_SPACE


def params(width, length):
    return {"w": tech.microns(width), "l": tech.microns(length), "ng": 1}


@functools.cache
def finger(model, width, length):
    """Measure the PCell of one finger."""
    cellname, values = PCELLS[model], params(width, length)
    activ = tech.layer_boxes(cellname, values, "Activ")
    left, bottom = min(box[0] for box in activ), min(box[1] for box in activ)
    right = max(box[2] for box in activ)
    poly = tech.layer_boxes(cellname, values, "GatPoly")
    pins = tech.layer_boxes(cellname, values, "Metal1.pin")
    if len(poly) != 1 or len(pins) != 2:
        raise RuntimeError(f"{cellname} with {values} draws {len(poly)} gates and {len(pins)} Metal1 pins, not 1 and 2")
    if (left, bottom) != (0, 0):
        raise RuntimeError(f"{cellname} with {values} draws its Activ from ({left}, {bottom}), not from its origin")
    columns = tuple(sorted((box[0] + box[2]) // 2 for box in pins))
    return Finger(right, (poly[0][0], poly[0][2]), columns)


@dataclass
class Slot:
    """One single-finger device in a row, a unit of the transistor named device or a dummy when device is empty."""
    device: str
    model: str
    width: int
    length: int
    left: str
    gate: str
    right: str
    x: int = 0

    @property
    def dummy(self):
        return not self.device

    @property
    def shape(self):
        return finger(self.model, self.width, self.length)


def units(transistor, count):
    """count equal fingers of a transistor, drain and source changing sides from one to the next."""
    if transistor.width % (10 * count):
        raise ValueError(f"{transistor.name} cannot be cut into {count} units on the 10 nm grid")
    width = transistor.width // count
    return [Slot(transistor.name, transistor.model, width, transistor.length,
                 *((transistor.source, transistor.gate, transistor.drain) if index % 2 == 0
                   else (transistor.drain, transistor.gate, transistor.source)))
            for index in range(count)]


def dummy(like, net):
    """A finger the size of like with every terminal on net, so that it is off."""
    return Slot("", like.model, like.width, like.length, net, net, net)


@dataclass
class Block:
    """Rows of slots, bottom up, that stay together and aligned; each row gets a dummy at both ends."""
    name: str
    rows: list

    @property
    def width(self):
        pitch = self.rows[0][0].shape.pitch
        return (max(len(row) for row in self.rows) + 2) * pitch - SLOT_SPACE


def _abba(count):
    return [("A", "B", "B", "A")[index % 4] for index in range(count)]


def common_centroid(first, second, rows=2):
    """Two matched transistors in a block whose halves share one centroid in x and in y.

    Each transistor is cut into an even number of units: its fingers, or each finger halved when there is an odd
    number of them. With one row, the row is ABBA... followed by its mirror image, which cancels a gradient in x
    only. With more, rows come in pairs whose columns each hold one unit of either transistor, so the x centroids
    agree; two rows are ABBA... over BAAB... with as many of either in each row, and four or more go P S S P
    (P the ABBA pattern, S its swap), so the y centroids agree whatever the rows hold.
    """
    sizes = {(one.model, one.width, one.length, one.fingers) for one in (first, second)}
    if len(sizes) != 1:
        raise ValueError(f"{first.name} and {second.name} differ in model or size, so they cannot be matched")
    count = first.fingers if first.fingers % 2 == 0 else 2 * first.fingers
    if rows not in (1, 2) and (rows % 4 or (2 * count) % rows):
        raise ValueError(f"{first.name} and {second.name}: {2 * count} units do not go P S S P into {rows} rows")
    units_of = {"A": units(first, count), "B": units(second, count)}
    if rows == 1:
        half = _abba(count)
        patterns = [half + half[::-1]]
    else:
        pattern = _abba(2 * count // rows)
        swapped = ["B" if side == "A" else "A" for side in pattern]
        patterns = [pattern, swapped] if rows == 2 else [pattern, swapped, swapped, pattern] * (rows // 4)
    taken = {"A": iter(units_of["A"]), "B": iter(units_of["B"])}
    return Block(f"{first.name}/{second.name}", [[next(taken[side]) for side in pattern] for pattern in patterns])


def single(transistor, rows=1):
    """The fingers of one transistor spread over rows, the lower rows taking any extra finger."""
    slots = units(transistor, transistor.fingers)
    base, extra = divmod(len(slots), rows)
    lengths = [base + (index < extra) for index in range(rows)]
    starts = np.cumsum([0] + lengths[:-1])
    return Block(transistor.name, [slots[start:start + length] for start, length in zip(starts, lengths) if length])


def fit(block_of, most, width):
    """The block from block_of(rows) with the fewest rows, out of 1, 2, 4 ... most, that is at most width wide, or
    else the narrowest."""
    rows, narrowest, errors = 1, None, []
    while rows <= most:
        try:
            chosen = block_of(rows)
        except ValueError as error:
            errors.append(str(error))
        else:
            if chosen.width <= width:
                return chosen
            narrowest = chosen
        rows *= 2
    if narrowest is None:
        raise ValueError(errors[0])
    return narrowest


@dataclass
class Group:
    """Blocks of one device type in their own ring, tied to net, which is their bulk and the dummies' net.

    cell names a sub-cell that holds the group's devices, so that checks can tell them from the others.
    """
    name: str
    model: str
    net: str
    blocks: list
    cell: str = ""


@dataclass
class Row:
    slots: list
    y: int = 0
    tracks: dict = field(default_factory=dict)
    height: int = 0


@dataclass
class Track:
    """A Metal2 track of one net over a row, with its vias, between the x limits that a column may use."""
    net: str
    y: int
    xs: list
    low: int
    high: int


def plan_tracks(row, rail):
    """Give each net of a row a Metal2 track, {net: y over the row's Activ bottom}, and set the row's height.

    The rail comes first, then nets on drains and sources only, and the gates' nets above the widest finger's
    gate contacts, where the gates' Metal1 reaches them.
    """
    devices = [slot for slot in row.slots if not slot.dummy]
    gates = list(dict.fromkeys(slot.gate for slot in devices))
    others = [net for net in dict.fromkeys(net for slot in devices for net in (slot.left, slot.right))
              if net not in gates and net != rail]
    tracks, y = {}, FIRST_TRACK - TRACK_PITCH
    for net in ([] if rail in gates else [rail]) + others:
        y += TRACK_PITCH
        tracks[net] = y
    lowest = max(slot.width for slot in row.slots) + GATE_TRACK
    for net in gates:
        y = max(y + TRACK_PITCH, lowest)
        tracks[net] = y
    row.tracks = tracks
    row.height = y + TRACK_PITCH
    return tracks


@dataclass
class Plan:
    """A group's rows placed from the lower left of its devices, and the box they take."""
    group: Group
    rows: list
    width: int
    height: int


def arrange(group, width):
    """Pack the group's blocks into shelves at most width wide, widest first, and stack the shelves.

    A block takes the bottom rows of its shelf. Every row of a shelf has the height of its tallest, so that the
    rows of a block stay evenly spaced and its y centroids stay put.
    """
    blocks = sorted(group.blocks, key=lambda block: (-len(block.rows), -block.width))
    shelves = []
    for block in blocks:
        shelf = next((shelf for shelf in shelves if len(shelf["rows"]) >= len(block.rows)
                      and shelf["width"] + BLOCK_SPACE + block.width <= width), None)
        if shelf is None:
            shelf = {"rows": [[] for _ in block.rows], "width": -BLOCK_SPACE}
            shelves.append(shelf)
        x = shelf["width"] + BLOCK_SPACE
        for index, slots in enumerate(block.rows):
            pitch = slots[0].shape.pitch
            row = [dummy(slots[0], group.net), *slots, dummy(slots[-1], group.net)]
            for column, slot in enumerate(row):
                slot.x = x + column * pitch
            shelf["rows"][index] += row
        shelf["width"] = x + block.width
    widest = max(shelf["width"] for shelf in shelves)

    rows, y = [], 0
    for shelf in shelves:
        shift = (widest - shelf["width"]) // 2 // tech.GRID * tech.GRID
        members = [Row(slots) for slots in shelf["rows"]]
        for row in members:
            for slot in row.slots:
                slot.x += shift
            plan_tracks(row, group.net)
        height = max(row.height for row in members)
        for row in members:
            row.y, row.height = y, height
            y += height
        rows += members
    top = rows[-1].y + max(rows[-1].tracks.values()) + TRACK_WIDTH // 2
    return Plan(group, rows, widest, top)


class Floorplan:
    """A cell of transistor groups stacked bottom up, each in room for its own ring, joined by Metal2 tracks over
    the rows and Metal3 columns between them; every port is labelled on its column.

    The generator draws in turn: stack, ring for each group, route and label_ports, then write.
    """

    def __init__(self, cell, ports):
        self.cell = cell
        self.ports = list(ports)
        self.design = Design(name=cell, libname=LIBRARY)
        self.library = tech.templates()
        self.placement = tech.placement_grid(f"{cell}_placement", tech.GRID, tech.GRID)
        self.children = {}
        self.tracks = []
        self.columns = {}
        self.rings = {}
        self.boxes = {}

    # Shapes
    def rect(self, layer, box, net=None, design=None):
        left, bottom, right, top = (int(value) for value in box)
        (design or self.design).append(Rect(xy=np.array([[left, bottom], [right, top]]), layer=[layer, "drawing"],
                                            netname=net))

    def place(self, cellname, values, corner, name, design=None, transform="R0"):
        """Place a PCell with its origin, the lower left of a MOS or tie PCell's Activ, at corner on the 5 nm grid."""
        instance = self.library[cellname].generate(name=name, params=values, transform=transform)
        xy = (np.array(corner) + tech.anchor(cellname, values)) // tech.GRID
        (design or self.design).place(instance, self.placement, xy)
        return instance

    def via(self, x, y, bottom="Metal1", top="Metal2", turned=True):
        """A single via_stack at (x, y), turned so that its metals run along a vertical line."""
        values = {"b_layer": bottom, "t_layer": top, "vn_columns": 1, "vn_rows": 1}
        instance = self.library["via_stack"].generate(name=f"via_{bottom}_{x}_{y}", params=values,
                                                      transform="R90" if turned else "R0")
        self.design.place(instance, self.placement, np.array([x, y]) // tech.GRID)

    # Devices
    def draw_slot(self, slot, x, y, row, design, name):
        shape, half = slot.shape, STRAP_WIDTH // 2
        self.place(PCELLS[slot.model], params(slot.width, slot.length), (x, y), name, design)

        # Open the gate above the Activ
        gate_left, gate_right = x + shape.gate[0], x + shape.gate[1]
        middle = (gate_left + gate_right) // 2
        contact_bottom = y + slot.width + GATE_CONTACT_GAP
        pad = max(gate_right - gate_left, CONTACT + 2 * POLY_ENCLOSURE) // 2
        self.rect("GatPoly", (middle - pad, y + slot.width, middle + pad, contact_bottom + CONTACT + POLY_ENCLOSURE))
        self.rect("Cont", (middle - CONTACT // 2, contact_bottom, middle + CONTACT // 2, contact_bottom + CONTACT))
        columns = [x + column for column in shape.columns]
        gate_bottom = contact_bottom - METAL1_ENDCAP
        gate_top = contact_bottom + CONTACT + METAL1_ENDCAP

        # Tie a dummy off under one plate, or strap each terminal up to its track
        if slot.dummy:
            rail = y + row.tracks[slot.gate]
            self.rect("Metal1", (columns[0] - half, min(y, rail - VIA_REACH), columns[1] + half,
                                 max(gate_top, rail + VIA_REACH)), slot.gate)
            self.via(columns[0], rail)
            return [(slot.gate, columns[0])]
        reached = []
        for net, column in zip((slot.left, slot.right), columns):
            track = y + row.tracks[net]
            self.rect("Metal1", (column - half, y, column + half, max(y + slot.width, track + VIA_REACH)), net)
            self.via(column, track)
            reached.append((net, column))
        track = y + row.tracks[slot.gate]
        low = min(gate_bottom, track - VIA_REACH)
        self.rect("Metal1", (middle - half, low, middle + half, max(gate_top, track + VIA_REACH, low + SHORTEST_STRAP)),
                  slot.gate)
        self.via(middle, track)
        reached.append((slot.gate, middle))
        return reached

    def draw_group(self, plan, left, bottom):
        """Draw a planned group but for its ring, whose outer lower left goes at (left, bottom); return the ring's
        outer box. The rows' rails reach the ring's sides."""
        group = plan.group
        tie = TIES[group.model]
        band = RING_WIDTHS[tie]
        inset = band + CLEARANCE
        x0, y0 = left + inset, bottom + inset + POLY_OVERHANG
        design = self.design
        if group.cell:
            design = Design(name=group.cell, libname=LIBRARY)
            self.children[group.cell] = design
            self.design.append(Instance(name=group.cell, xy=np.array([0, 0]), libname=LIBRARY,
                                        cellname=group.cell))

        # Devices and their straps
        vias = {}
        counters = {}
        for number, row in enumerate(plan.rows):
            for slot in row.slots:
                counters[slot.device] = counters.get(slot.device, 0) + 1
                name = f"{slot.device or group.name + '_dummy'}_{counters[slot.device]}"
                for net, x in self.draw_slot(slot, x0 + slot.x, y0 + row.y, row, design, name):
                    vias.setdefault((number, net), []).append(x)

        # Wells, implants and oxide
        extent = (x0, y0 - POLY_OVERHANG, x0 + plan.width, y0 + plan.height)
        self.rect("ThickGateOx", grown(extent, TGO_MARGIN))
        if group.model == PMOS:
            self.rect("pSD", grown(extent, PSD_MARGIN))
        inner = grown(extent, CLEARANCE)
        outer = grown(inner, band)
        if group.model == PMOS:
            self.rect("NWell", grown(outer, NWELL_MARGIN), group.net)
        self.rings[group.name] = inner

        # Tracks, the rail reaching both sides of the ring
        sides = (inner[0] - band // 2, inner[2] + band // 2)
        for number, row in enumerate(plan.rows):
            for net, offset in row.tracks.items():
                xs = vias.get((number, net), [])
                if net == group.net:
                    xs = xs + list(sides)
                    for side in sides:
                        self.via(side, y0 + row.y + offset, turned=False)
                self.tracks.append(Track(net, y0 + row.y + offset, xs, inner[0] + COLUMN_INSET,
                                         inner[2] - COLUMN_INSET))
        if group.net not in self.ports:
            self.design.append(Text(xy=np.array([sides[0], (inner[1] + inner[3]) // 2]), layer=["Metal1", "text"],
                                    text=group.net))
        return outer

    def ring(self, group):
        """Close the group's ring of ptap1 or ntap1 sides, with a Metal1 loop over it, round its drawn devices."""
        inner = self.rings[group.name]
        tie = TIES[group.model]
        band = RING_WIDTHS[tie]
        left, bottom, right, top = inner
        sides = {"bottom": ((left - band, bottom - band), right - left + 2 * band, band),
                 "top": ((left - band, top), right - left + 2 * band, band),
                 "left": ((left - band, bottom), band, top - bottom),
                 "right": ((right, bottom), band, top - bottom)}
        for name, (corner, across, along) in sides.items():
            values = {"w": tech.microns(across), "l": tech.microns(along)}
            self.place(tie, values, corner, f"{group.name}_ring_{name}")
        metal = ring_metal_inset(tie)
        outer = (left - band, bottom - band, right + band, top + band)
        for box in ((outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]),
                    (outer[0], outer[1], left, outer[3]), (right, outer[1], outer[2], outer[3])):
            self.rect("Metal1", grown(box, -metal), group.net)

    def stack(self, plans):
        """Draw the groups bottom up, centred on one line, and return the cell's box."""
        widest = max(plan.width + 2 * (RING_WIDTHS[TIES[plan.group.model]] + CLEARANCE) for plan in plans)
        y, below = 0, None
        for plan in plans:
            if below is not None:
                y += WELL_SPACE if below == plan.group.model == PMOS else GROUP_SPACE
            outside = plan.width + 2 * (RING_WIDTHS[TIES[plan.group.model]] + CLEARANCE)
            left = (widest - outside) // 2 // tech.GRID * tech.GRID
            box = self.draw_group(plan, left, y)
            self.boxes[plan.group.name] = box
            print(f"  {plan.group.name}: {len(plan.rows)} rows, ring {(box[2] - box[0]) / 1000:g} x"
                  f" {(box[3] - box[1]) / 1000:g} um", flush=True)
            y, below = box[3], plan.group.model
        return 0, 0, widest, y

    # Wiring between rows
    def route(self):
        """Join each net's tracks with one Metal3 column, and give every port a column of its own."""
        by_net = {}
        for track in self.tracks:
            by_net.setdefault(track.net, []).append(track)
        missing = [port for port in self.ports if port not in by_net]
        if missing:
            raise ValueError(f"{self.cell}: ports {', '.join(missing)} reach no device")
        wanted = [net for net, tracks in by_net.items() if len(tracks) > 1 or net in self.ports]
        taken = {}
        order = sorted(wanted, key=lambda net: (-(max(t.y for t in by_net[net]) - min(t.y for t in by_net[net])), net))
        for net in order:
            tracks = by_net[net]
            low, high = max(t.low for t in tracks), min(t.high for t in tracks)
            if low > high:
                raise ValueError(f"{self.cell}: the tracks of {net} share no x for a column")
            bottom = min(t.y for t in tracks) - VIA_REACH
            top = max(max(t.y for t in tracks) + VIA_REACH, bottom + SHORTEST_COLUMN)
            wish = np.mean([x for t in tracks for x in t.xs]) if any(t.xs for t in tracks) else (low + high) / 2
            start = -(-low // COLUMN_PITCH) * COLUMN_PITCH
            candidates = sorted(range(start, high + 1, COLUMN_PITCH), key=lambda x: (abs(x - wish), x))
            x = next((x for x in candidates if all(top + COLUMN_GAP <= other[0] or bottom >= other[1] + COLUMN_GAP
                                                    for other in taken.get(x, []))), None)
            if x is None:
                raise ValueError(f"{self.cell}: no free column for {net}")
            taken.setdefault(x, []).append((bottom, top))
            self.columns[net] = (x, bottom, top)
            for track in tracks:
                track.xs.append(x)
                self.via(x, track.y, "Metal2", "Metal3")
            self.rect("Metal3", (x - COLUMN_WIDTH // 2, bottom, x + COLUMN_WIDTH // 2, top), net)

        # Draw the tracks
        for track in self.tracks:
            if not track.xs:
                continue
            left, right = min(track.xs) - VIA_REACH, max(track.xs) + VIA_REACH
            right = max(right, left + SHORTEST_TRACK)
            self.rect("Metal2", (left, track.y - TRACK_WIDTH // 2, right, track.y + TRACK_WIDTH // 2), track.net)
        print(f"  {len(self.columns)} columns, {len(self.tracks)} tracks", flush=True)

    def label_inner_nets(self, skip=()):
        """Name each inner net that has a column with a text on its Metal3, as LVS reports it."""
        for net, (x, bottom, top) in sorted(self.columns.items()):
            if net not in self.ports and net not in skip:
                self.design.append(Text(xy=np.array([x, (bottom + top) // 2]), layer=["Metal3", "text"], text=net))

    def label_ports(self):
        for port in self.ports:
            x, bottom, top = self.columns[port]
            xy = np.array([[x - COLUMN_WIDTH // 2, bottom], [x + COLUMN_WIDTH // 2, top]])
            self.design.append(Pin(xy=xy, layer=["Metal3", "pin"], netname=port, name=port))

    def write(self, gds, box, started):
        """Write the cell to gds and report the stack's extent and the time since started."""
        written = export.write(self.design, gds, list(self.children.values()))
        area = (box[2] - box[0]) * (box[3] - box[1]) / 1e6
        print(f"{self.cell}: {(box[2] - box[0]) / 1000:g} x {(box[3] - box[1]) / 1000:g} um = {area:.0f} um2",
              flush=True)
        print(f"{self.cell}: wrote {gds} in {time.time() - started:.1f} s", flush=True)
        return written


def grown(box, by):
    left, bottom, right, top = box
    return left - by, bottom - by, right + by, top + by


@functools.cache
def ring_metal_inset(tie):
    """How far the tie PCell keeps its Metal1 inside its Activ across a side."""
    band = RING_WIDTHS[tie]
    values = {"w": tech.microns(band), "l": tech.microns(10 * band)}
    left, _, right, _ = tech.metal1_box(tie, values)
    activ = tech.layer_boxes(tie, values, "Activ")[0]
    return max(left - activ[0], activ[2] - right)

