# Bias cell layout

import math
import time
from dataclasses import dataclass, field

import numpy as np

from bierail.sim import spice
from bierail.layout import mos, tech

CELL = "canrx_bias"
GROUND = "VSS"

# The beta multiplier's diode and wide NMOS, its PMOS mirror, its resistor and the switch reference's pair
NMOS_MIRROR = ("XMB1", "XMB2")
PMOS_MIRROR = ("XMB3", "XMB4")
RESISTOR = "XRB"
REFERENCE = ("XRS1", "XRS2")
STARTUP = "XMS"
RESISTORS = {RESISTOR: "rppd", REFERENCE[0]: "rhigh", REFERENCE[1]: "rhigh"}

MOST_ROWS = 4
DUMMIES = 2

# Longest unit of each resistor kind in nm, which sets how many units a resistor is cut into
LONGEST_UNIT = {"rppd": 20000, "rhigh": 25000}

# Clearances in nm
RESISTOR_CLEARANCE = 1000   # a resistor PCell's box to the ring's inner edge, beside the row
CHANNEL_GAP = 600           # a resistor PCell's box to the nearest track's centre
CHANNEL_EDGE = 600          # the outermost track's centre to the ring's inner edge
EMPTY_CHANNEL = 1000        # a resistor PCell's box to the ring's inner edge where no track runs
BOTTOM, TOP = 0, 1


@dataclass(frozen=True)
class Resistor:
    name: str
    model: str
    plus: str
    minus: str
    body: str
    width: int
    length: int


@dataclass
class Unit:
    """One resistor unit in a row, with the nets on its lower and upper heads; a dummy when device is empty."""
    device: str
    length: int
    heads: tuple
    x: int = 0

    @property
    def dummy(self):
        return not self.device


@dataclass
class ResistorRow:
    """A row of equal-width resistor units in their own p+ ring, and the nets its heads take to tracks."""
    name: str
    model: str
    width: int
    units: list
    channels: list = field(default_factory=lambda: [[], []])


def read(netlist, cell):
    """The cell's ports, transistors and resistors, after checking that the generator can draw them."""
    try:
        subckt = spice.read(netlist).get(cell)
    except spice.NetlistError as error:
        raise ValueError(str(error)) from None
    if subckt is None:
        raise ValueError(f"{netlist}: no subcircuit {cell}")
    drawn = [*mos.PCELLS, *sorted(set(RESISTORS.values()))]
    for device in subckt.devices:
        if device.model.lower() not in drawn:
            raise ValueError(f"{cell}: {device.name} is none of {', '.join(drawn)}, the devices that the generator"
                             f" draws")
    ports, transistors = mos.read_transistors(netlist, cell, others=set(RESISTORS.values()))
    if GROUND not in ports:
        raise ValueError(f"{cell}: no port {GROUND}")
    resistors = {}
    for device in subckt.devices:
        model = device.model.lower()
        if model not in RESISTORS.values():
            continue
        if RESISTORS.get(device.name) != model:
            raise ValueError(f"{cell}: {device.name} is a {model}; the generator draws the rppd {RESISTOR} and the"
                             f" rhigh pair {' and '.join(REFERENCE)} only")
        if len(device.nets) != 3:
            raise ValueError(f"{cell}: {device.name} needs two ends and a body")
        if not {"w", "l"} <= set(device.params):
            raise ValueError(f"{cell}: {device.name} lacks w or l")
        try:
            bends, copies = (spice.number(device.params.get(key, default)) for key, default in (("b", "0"), ("m", "1")))
            width, length = (tech.nanometres(spice.number(device.params[key])) for key in ("w", "l"))
        except spice.NetlistError as error:
            raise ValueError(f"{cell}: {device.name}: {error}") from None
        if bends != 0 or copies != 1:
            raise ValueError(f"{cell}: {device.name} must be a straight single resistor (b=0, m=1)")
        if width % 10 or length % 10 or width <= 0 or length <= 0:
            raise ValueError(f"{cell}: {device.name} has w={width} nm and l={length} nm, which must be positive"
                             f" multiples of 10 nm for the PCell")
        plus, minus, body = device.nets
        if body != GROUND:
            raise ValueError(f"{cell}: {device.name} has its body on {body}; the generator puts every resistor on"
                             f" the substrate inside a p+ ring to {GROUND}")
        if plus == minus:
            raise ValueError(f"{cell}: {device.name} is shorted")
        resistors[device.name] = Resistor(device.name, model, plus, minus, body, width, length)

    # The devices that the generator arranges by name
    missing = [name for name in (*NMOS_MIRROR, *PMOS_MIRROR) if name not in transistors]
    missing += [name for name in RESISTORS if name not in resistors]
    if missing:
        raise ValueError(f"{cell}: no {', '.join(missing)}; the generator draws the beta multiplier's mirrors"
                         f" {'/'.join(NMOS_MIRROR)} and {'/'.join(PMOS_MIRROR)}, its rppd {RESISTOR} and the"
                         f" rhigh pair {'/'.join(REFERENCE)}")
    for pair, model in ((NMOS_MIRROR, mos.NMOS), (PMOS_MIRROR, mos.PMOS)):
        first, second = (transistors[name] for name in pair)
        if first.model != model or second.model != model:
            raise ValueError(f"{cell}: {first.name} and {second.name} must both be {model}")
        if first.bulk != second.bulk or first.gate != second.gate or first.source != second.bulk:
            raise ValueError(f"{cell}: {first.name} and {second.name} must share gate and bulk, with the first's"
                             f" source on the bulk, to be drawn as a mirror")
        if (first.width // first.fingers, first.length) != (second.width // second.fingers, second.length):
            raise ValueError(f"{cell}: {first.name} and {second.name} have fingers of different sizes, so they"
                             f" cannot be matched")
    if resistors[REFERENCE[0]].width != resistors[REFERENCE[1]].width:
        raise ValueError(f"{cell}: {' and '.join(REFERENCE)} differ in width, so they cannot be matched")
    if resistors[REFERENCE[0]].minus != resistors[REFERENCE[1]].plus:
        raise ValueError(f"{cell}: {REFERENCE[0]} does not end where {REFERENCE[1]} starts")
    return ports, transistors, resistors


# MOS blocks
def ratio_block(first, second):
    """Two mirror halves of unequal size in one row, a mirror image about its centre, so both centroids meet there.

    Each half is cut into its fingers, or each finger halved when both counts are odd. The first half's units go
    to evenly spread places of each half row, and every unit on the right is the mirror of its partner on the
    left, drain and source swapped.
    """
    cuts = 2 if first.fingers % 2 and second.fingers % 2 else 1
    counts = {"A": first.fingers * cuts, "B": second.fingers * cuts}
    units_of = {"A": mos.units(first, counts["A"]), "B": mos.units(second, counts["B"])}
    total = counts["A"] + counts["B"]
    half = total // 2
    inner = counts["A"] // 2
    places = {round((index + 0.5) * half / inner - 0.5) for index in range(inner)} if inner else set()
    left = ["A" if place in places else "B" for place in range(half)]
    centre = (["A"] if counts["A"] % 2 else ["B"]) if total % 2 else []
    pattern = left + centre + left[::-1]

    # Take units in turn, and turn those of the right half
    taken = {side: iter(slots) for side, slots in units_of.items()}
    row = []
    for position, side in enumerate(pattern):
        slot = next(taken[side])
        drain = first.drain if side == "A" else second.drain
        source = first.source if side == "A" else second.source
        facing = position < total / 2 - 0.5
        slot.left, slot.right = (source, drain) if facing else (drain, source)
        row.append(slot)
    return mos.Block(f"{first.name}/{second.name}", [row])


def mirror_block(first, second, width):
    """The matched pair: common centroid in x and y for equal halves, else a mirror-image row."""
    if first.fingers == second.fingers:
        return mos.fit(lambda rows: mos.common_centroid(first, second, max(rows, 2)), MOST_ROWS, width)
    return ratio_block(first, second)


def groups(transistors, cell):
    """The rings of transistors bottom up: the NMOS mirror, the start-up NMOS, the PMOS mirror, the start-up PMOS.

    Every start-up device goes into a ring of its own type and bulk, away from the mirrors.
    """
    startup = [name for name in transistors if name.startswith(STARTUP)]
    matched = {*NMOS_MIRROR, *PMOS_MIRROR}
    others = [name for name in transistors if name not in matched and name not in startup]
    width = max(mos.single(transistors[name]).width for name in transistors)

    # Mirrors, each with the other devices of its type and bulk beside it
    found, kinds = [], {}
    for label, pair in (("NMOS mirror", NMOS_MIRROR), ("PMOS mirror", PMOS_MIRROR)):
        first, second = (transistors[name] for name in pair)
        block = mirror_block(first, second, width)
        width = max(width, block.width)
        group = mos.Group(label, first.model, first.bulk, [block], cell=f"{cell}_{label.lower().replace(' ', '_')}")
        kinds[first.model, first.bulk] = group
        found.append(group)
    for name in others:
        transistor = transistors[name]
        key = (transistor.model, transistor.bulk)
        if key not in kinds:
            kind = "NMOS" if transistor.model == mos.NMOS else "PMOS"
            kinds[key] = mos.Group(f"{kind} on {transistor.bulk}", *key, [],
                                   cell=f"{cell}_{kind.lower()}_on_{transistor.bulk.lower()}")
            found.append(kinds[key])
        kinds[key].blocks.append(mos.single(transistor))

    # Start-up devices by type and bulk
    rings = {}
    for name in startup:
        transistor = transistors[name]
        key = (transistor.model, transistor.bulk)
        if key not in rings:
            kind = "NMOS" if transistor.model == mos.NMOS else "PMOS"
            rings[key] = mos.Group(f"start-up {kind} on {transistor.bulk}", *key, [],
                                   cell=f"{cell}_startup_{kind.lower()}_on_{transistor.bulk.lower()}")
        rings[key].blocks.append(mos.single(transistor))
    found += rings.values()
    found.sort(key=lambda group: (group.model == mos.PMOS, group.name.startswith("start-up")))
    return found, width


def centroids(plan, pair):
    """Print where each half of a pair sits against the other, from the plan."""
    points = {name: [] for name in pair}
    for row in plan.rows:
        for slot in row.slots:
            if slot.device in points:
                gate = slot.shape.gate
                points[slot.device].append((slot.x + (gate[0] + gate[1]) / 2, row.y + slot.width / 2))
    first, second = (np.mean(points[name], axis=0) for name in pair)
    dx, dy = (first - second) / 1000
    print(f"  {pair[0]}/{pair[1]}: {len(points[pair[0]])} + {len(points[pair[1]])} units, centroids apart by"
          f" {dx:+.3f} um in x and {dy:+.3f} um in y", flush=True)


# Resistor rows
def unit_counts(resistors, model):
    """How many units each resistor of a row is cut into, and the units' common length in nm.

    Units of one row must be equally long, because a neighbour's head beside a longer unit's SalBlock breaks Sal.d.
    The fewest units that keep each under LONGEST_UNIT are tried first, then up to twice as many for the longest
    resistor, and the counts that bring every resistor closest to its netlist length are kept.
    """
    longest = max(resistor.length for resistor in resistors)
    least = math.ceil(longest / LONGEST_UNIT[model])
    best = None
    for count in range(least, 2 * least + 1):
        counts = [max(1, round(resistor.length * count / longest)) for resistor in resistors]
        unit = len(resistors) / sum(number / resistor.length for resistor, number in zip(resistors, counts))
        unit = int(round(unit / 10)) * 10
        if unit > LONGEST_UNIT[model]:
            continue
        error = max(abs(number * unit / resistor.length - 1) for resistor, number in zip(resistors, counts))
        if best is None or error < best[0] - 1e-9:
            best = (error, counts, unit)
    return best[1], best[2]


def resistor_row(name, resistors, ports):
    """The units of resistors in series strings side by side, in the given order, with dummies at both ends.

    A string starts on the side where the string before it ended when they share that net, so that the two
    heads meet on one track. Inside a string, neighbouring heads carry the series nets.
    """
    model = resistors[0].model
    width = resistors[0].width
    counts, length = unit_counts(resistors, model)
    units, side, last = [], BOTTOM, None
    for resistor, count in zip(resistors, counts):
        if last is None or resistor.plus != last:
            side = BOTTOM
        nets = [resistor.plus] + [f"{resistor.name}_{index}" for index in range(1, count)] + [resistor.minus]
        for index in range(count):
            heads = [None, None]
            heads[side], heads[1 - side] = nets[index], nets[index + 1]
            units.append(Unit(resistor.name, length, tuple(heads)))
            side = 1 - side
        side = 1 - side
        last = resistor.minus
        drawn = count * length
        print(f"  {resistor.name}: {count} {model} units of {length / 1000:g} um x {width / 1000:g} um, {resistor.plus}"
              f" to {resistor.minus}, {drawn / 1000:g} um against {resistor.length / 1000:g} um"
              f" ({100 * (drawn / resistor.length - 1):+.3f} %)", flush=True)
    ends = [[Unit("", length, (GROUND, GROUND)) for _ in range(DUMMIES)] for _ in range(2)]
    row = ResistorRow(name, model, width, ends[0] + units + ends[1])

    # Tracks: the ends of every string, and the rail above the row for the dummies and the ring
    outside = {net for resistor in resistors for net in (resistor.plus, resistor.minus)} | set(ports)
    for unit in row.units:
        for channel, net in enumerate(unit.heads):
            if net in outside and not unit.dummy and net not in row.channels[channel]:
                row.channels[channel].append(net)
    for channel in (BOTTOM, TOP):
        if GROUND in row.channels[channel]:
            row.channels[channel].remove(GROUND)
            row.channels[channel].insert(0, GROUND)
    if GROUND not in row.channels[TOP]:
        row.channels[TOP].insert(0, GROUND)
    return row


def resistor_measures(row):
    """The PCell's box below and above the body, its box beside the body, and its heads, in nm from the body."""
    values = {"w": tech.microns(row.width), "l": tech.microns(row.units[0].length)}
    box = tech.pcell(row.model, values).bbox()
    heads = tech.layer_boxes(row.model, values, "Metal1.pin")
    below = -box.bottom
    above = box.top - row.units[0].length
    beside = max(-box.left, box.right - row.width)
    return below, above, beside, heads


def resistor_size(row):
    """The row's inner ring box size, (width, height), and the body's offsets from the ring's inner lower left."""
    below, above, beside, _ = resistor_measures(row)
    pitch = row.width + tech.POLY_SPACE
    longest = max(unit.length for unit in row.units)
    width = 2 * (RESISTOR_CLEARANCE + beside) + (len(row.units) - 1) * pitch + row.width
    heights = []
    for channel in (BOTTOM, TOP):
        count = len(row.channels[channel])
        heights.append(CHANNEL_EDGE + (count - 1) * mos.TRACK_PITCH + CHANNEL_GAP if count else EMPTY_CHANNEL)
    body_y = heights[BOTTOM] + below
    height = body_y + longest + above + heights[TOP]
    return width, height, RESISTOR_CLEARANCE + beside, body_y


def draw_resistors(floor, row, left, bottom):
    """Draw a resistor row in its p+ ring with the ring's outer lower left at (left, bottom); return the outer box."""
    band = mos.RING_WIDTHS["ptap1"]
    width, height, body_x, body_y = resistor_size(row)
    inner = (left + band, bottom + band, left + band + width, bottom + band + height)
    pitch = row.width + tech.POLY_SPACE
    below, above, _, _ = resistor_measures(row)
    half = tech.METAL1_WIDTH // 2
    reach = mos.VIA_REACH

    # Tracks, counted outward from the row
    longest = max(unit.length for unit in row.units)
    track_y = {}
    for channel in (BOTTOM, TOP):
        for index, net in enumerate(row.channels[channel]):
            if channel == BOTTOM:
                track_y[channel, net] = inner[1] + body_y - below - CHANNEL_GAP - index * mos.TRACK_PITCH
            else:
                track_y[channel, net] = inner[1] + body_y + longest + above + CHANNEL_GAP + index * mos.TRACK_PITCH

    # Units, their series straps and their drops to the tracks
    vias = {}
    for number, unit in enumerate(row.units):
        unit.x = inner[0] + body_x + number * pitch
        values = {"w": tech.microns(row.width), "l": tech.microns(unit.length)}
        name = unit.device or f"{row.name}_dummy"
        floor.place(row.model, values, (unit.x, inner[1] + body_y), f"{name}_{number}")
        heads = [(inner[1] + body_y + box[1], inner[1] + body_y + box[3])
                 for box in tech.layer_boxes(row.model, values, "Metal1.pin")]
        middle = unit.x + row.width // 2
        if unit.dummy:
            rail = track_y[TOP, GROUND]
            floor.rect("Metal1", (middle - half, heads[BOTTOM][0], middle + half, rail + reach), GROUND)
            floor.via(middle, rail)
            vias.setdefault((TOP, GROUND), []).append(middle)
            continue
        for channel, net in enumerate(unit.heads):
            if (channel, net) in track_y:
                y = track_y[channel, net]
                low, high = (y - reach, heads[channel][1]) if channel == BOTTOM else (heads[channel][0], y + reach)
                floor.rect("Metal1", (middle - half, low, middle + half, high), net)
                floor.via(middle, y)
                vias.setdefault((channel, net), []).append(middle)
            following = row.units[number + 1] if number + 1 < len(row.units) else None
            if following is not None and not following.dummy and following.heads[channel] == net:
                low, high = heads[channel]
                floor.rect("Metal1", (unit.x, low, unit.x + pitch + row.width, high), net)

    # Ring, the rail reaching both of its sides
    floor.rings[row.name] = inner
    floor.ring(mos.Group(row.name, mos.NMOS, GROUND, []))
    outer = mos.grown(inner, band)
    sides = (inner[0] - band // 2, inner[2] + band // 2)
    for (channel, net), y in track_y.items():
        xs = vias.get((channel, net), [])
        if net == GROUND:
            xs = xs + list(sides)
            for side in sides:
                floor.via(side, y, turned=False)
        floor.tracks.append(mos.Track(net, y, xs, inner[0] + mos.COLUMN_INSET, inner[2] - mos.COLUMN_INSET))
    return outer


def resistor_outside(row):
    return resistor_size(row)[0] + 2 * mos.RING_WIDTHS["ptap1"]


# Cell
def stack(floor, items):
    """Draw rings bottom up, centred on one line, and return the cell's box.

    Each item is a MOS plan or a resistor row; PMOS rings on their n-wells keep NW.b1's distance between them.
    """
    def outside(item):
        if isinstance(item, ResistorRow):
            return resistor_outside(item)
        return item.width + 2 * (mos.RING_WIDTHS[mos.TIES[item.group.model]] + mos.CLEARANCE)

    def model(item):
        return mos.NMOS if isinstance(item, ResistorRow) else item.group.model

    widest = max(outside(item) for item in items)
    y, below = 0, None
    for item in items:
        if below is not None:
            y += mos.WELL_SPACE if below == model(item) == mos.PMOS else mos.GROUP_SPACE
        left = (widest - outside(item)) // 2 // tech.GRID * tech.GRID
        if isinstance(item, ResistorRow):
            box, name, rows = draw_resistors(floor, item, left, y), item.name, 1
        else:
            box, name, rows = floor.draw_group(item, left, y), item.group.name, len(item.rows)
        floor.boxes[name] = box
        print(f"  {name}: {rows} row{'s' if rows > 1 else ''}, ring {(box[2] - box[0]) / 1000:g} x"
              f" {(box[3] - box[1]) / 1000:g} um", flush=True)
        y, below = box[3], model(item)
    return 0, 0, widest, y


def build(netlist, gds, cell=CELL):
    started = time.time()
    print(f"{cell}: reading {netlist}", flush=True)
    ports, transistors, resistors = read(netlist, cell)
    found, width = groups(transistors, cell)
    print(f"{cell}: {len(transistors)} transistors in {len(found)} rings, {len(resistors)} resistors, rows up to"
          f" {width / 1000:g} um", flush=True)

    # Plan transistor rings
    plans = [mos.arrange(group, width) for group in found]
    for plan in plans:
        for pair in (NMOS_MIRROR, PMOS_MIRROR):
            if any(slot.device == pair[0] for row in plan.rows for slot in row.slots):
                centroids(plan, pair)

    # Plan resistor rows
    reference = resistor_row("switch reference", [resistors[name] for name in REFERENCE], ports)
    multiplier = resistor_row("beta multiplier resistor", [resistors[RESISTOR]], ports)

    # Stack: resistors under the NMOS mirror that feeds them, PMOS on top
    nmos = [plan for plan in plans if plan.group.model == mos.NMOS]
    pmos = [plan for plan in plans if plan.group.model == mos.PMOS]
    floor = mos.Floorplan(cell, ports)
    box = stack(floor, [reference, multiplier, *nmos, *pmos])

    # Close every transistor group's ring
    for plan in plans:
        floor.ring(plan.group)

    floor.route()
    floor.label_inner_nets()
    floor.label_ports()
    floor.write(gds, box, started)
    return floor
