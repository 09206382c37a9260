# Input divider layout

import re
import time
from collections import defaultdict
from dataclasses import dataclass, field

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text

from bierail.sim import spice
from bierail.layout import export, tech

CELL = "canrx_divider"
GROUND = "VSS"
TAPS = ("INH", "INL")

# The R_X arms end on VSS on one side and on VREFP on the other, so the supplies are not mirror images
SUPPLIES = (GROUND, "VREFP")
SHIELD = "VSS shield"
UNIT = re.compile(r"XR(?P<arm>[A-Z]+)_(?P<side>[HL])(?P<index>\d+)$", re.IGNORECASE)
DIODE = re.compile(r"XD(?P<arm>[A-Z]+)_(?P<side>[HL])(?P<index>\d+)$", re.IGNORECASE)
RUNG = re.compile(r"XRL_(?P<side>[HL])(?P<index>\d+)$", re.IGNORECASE)
OTHER = {"H": "L", "L": "H"}
DUMMIES = 2
TOP, BOTTOM = "top", "bottom"

# Clearances in nm
ROW_CLEARANCE = 800
RING_CLEARANCE = 1000
ISLAND_RING_CLEARANCE = 500   # from the guard ring to an island's PWell:block ring

# Pin-side units on n-well islands: each island's NWell holds the unit, its rhigh ladder unit (the rung) and an n+
# tie in a ladder column beside it, and the p+ dpantenna diode just outside the row on the unit's pin-side drop.
# A PWell:block ring encloses the NWell by the body record's island_xd_um, 1 um.
ISLAND_XD = 1000
NWELL_MARGIN = 500       # NWell beyond the unit's poly, 0.3 um beyond its SalBlock and EXTBlock
NWELL_END = 300          # NWell beyond the row at the rung's end
TIE_WIDTH, TIE_LENGTH = 1000, 2000
TIE_INSET = 600          # the tie's Activ inside the row, from the row's edge at the diode's end
DIODE_GAP = 600          # the diode's Activ outside the row: its pSD stays 0.42 um from the unit's EXTBlock (EXTB.c)
DIODE_NWELL = 370        # NWell around the diode's Activ (NW.c 0.31 um)
DIODE_METAL = 50         # Metal1 around the PCell's, M1.c1 on the contacts at its corners
RESISTOR_EDGE = 200      # SalBlock and EXTBlock beyond a poly resistor's body
TIE_NWELL = 300          # NWell around the tie's Activ (NW.e 0.24 um)

# Edge to edge between neighbouring columns: poly bodies, rhigh bodies, and PWell:block rings. Resistor bodies of
# different kinds keep 0.82 um (Sal.b, EXTB.c); a ring keeps 0.3 um from a neighbour's SalBlock, and two rings keep
# NW.b1's 1.8 um of p-well between them, so that each island sees p-well 1 um from its NWell on every side.
GAPS = {("poly", "poly"): None, ("poly", "rhigh"): 1000, ("rhigh", "rhigh"): 1000,
        ("poly", "ring"): 500, ("rhigh", "ring"): 500, ("ring", "ring"): 1800}


@dataclass
class Unit:
    name: str
    arm: str
    side: str
    index: int
    nets: tuple
    column: int = 0
    line: int = 0
    top: str = ""
    bottom: str = ""
    body: str = GROUND
    x: int = 0

    @property
    def flipped(self):
        """Whether PLUS, the netlist's first node and the PCell's lower head, must face the top channel."""
        return self.nets[0] != self.nets[1] and self.top == self.nets[0]


@dataclass
class Island:
    """An n-well island: its net, the unit on it, its diode and its rung, the rhigh from the island to outer."""
    net: str
    unit: Unit
    diode: str = ""
    anode: str = ""
    rung: str = ""
    rung_nets: tuple = ()
    outer: str = ""
    foot: str = ""
    foot_nets: tuple = ()
    remote: bool = False
    side: int = 1
    pin: str = ""


@dataclass
class Cell:
    """What the generator reads from a netlist."""
    ports: list
    units: list
    width: int
    length: int
    islands: dict = field(default_factory=dict)
    rung: tuple = ()
    diode: tuple = ()


@dataclass
class Column:
    """One vertical line of the row: a unit, a ladder column or a foot, with its nets on each channel."""
    name: str
    kind: str
    top: str = None
    bottom: str = None
    unit: Unit = None
    island: Island = None
    x: int = 0
    line: int = 0

    def set(self, channel, net):
        setattr(self, channel, net)


def _size(cell, device, what):
    if spice.number(device.params.get("b", "0")) != 0 or spice.number(device.params.get("m", "1")) != 1:
        raise ValueError(f"{cell}: {device.name} must be a straight single {what} (b=0, m=1)")
    if not {"w", "l"} <= set(device.params):
        raise ValueError(f"{cell}: {device.name} lacks w or l")
    size = tuple(tech.nanometres(spice.number(device.params[key])) for key in ("w", "l"))
    if size[0] % 10 or size[1] % 10:
        raise ValueError(f"{cell}: {device.name} has w={size[0]} nm and l={size[1]} nm, which must be multiples of"
                         f" 10 nm for the PCell")
    return size


def _one_size(cell, sizes, what):
    if len(sizes) > 1:
        raise ValueError(f"{cell}: {what} differ in size: {sorted(sizes)} nm")
    return sizes.pop() if sizes else ()


def read_units(path, cell):
    """The cell's ports, rppd units and n-well islands, and the common w and l of each kind of device in nm.

    A unit's body is VSS or its own n-well island. An island holds one unit, one dpantenna diode from one of the
    unit's ends to the island, and one rhigh rung from the island to another island or to a foot, an rhigh on the
    substrate from the rung's far end to VSS. Anything else is refused.
    """
    subckt = spice.read(path).get(cell)
    if subckt is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    if GROUND not in subckt.ports:
        raise ValueError(f"{cell}: no port {GROUND}")
    units, sizes, diodes, rhighs = [], set(), [], []
    for device in subckt.devices:
        model = device.model.lower()
        if model == "rppd":
            match = UNIT.match(device.name)
            if not match or len(device.nets) != 3:
                raise ValueError(f"{cell}: {device.name} is not an rppd unit named XR<arm>_<H|L><n>")
            if device.nets[0] == device.nets[1]:
                raise ValueError(f"{cell}: {device.name} is shorted")
            sizes.add(_size(cell, device, "unit"))
            units.append(Unit(device.name, match["arm"].upper(), match["side"].upper(), int(match["index"]),
                              tuple(device.nets[:2]), body=device.nets[2]))
        elif model == "dpantenna" and DIODE.match(device.name) and len(device.nets) == 2:
            diodes.append(device)
        elif model == "rhigh" and RUNG.match(device.name) and len(device.nets) == 3:
            rhighs.append(device)
        else:
            raise ValueError(f"{cell}: {device.name} is none of an rppd unit XR<arm>_<H|L><n>, a dpantenna diode"
                             f" XD<arm>_<H|L><n> and an rhigh ladder unit XRL_<H|L><n>")
    if not units:
        raise ValueError(f"{cell}: no rppd units")
    width, length = _one_size(cell, sizes, "units")

    # Islands: one unit each, on a net of its own
    islands = {}
    for unit in units:
        if unit.body == GROUND:
            continue
        if unit.body in subckt.ports or unit.body in unit.nets:
            raise ValueError(f"{cell}: {unit.name} has its body on {unit.body}, which is neither {GROUND} nor an"
                             f" n-well island of its own")
        if unit.body in islands:
            raise ValueError(f"{cell}: {islands[unit.body].unit.name} and {unit.name} share the island {unit.body};"
                             f" an island holds one unit")
        islands[unit.body] = Island(unit.body, unit)
    ends = {net for unit in units for net in unit.nets}
    if clash := sorted(ends & set(islands)):
        raise ValueError(f"{cell}: the island {clash[0]} is also a unit's end")

    # One diode per island, from one of the unit's ends
    diode_sizes = set()
    for device in diodes:
        anode, cathode = device.nets
        island = islands.get(cathode)
        if island is None:
            raise ValueError(f"{cell}: {device.name} has its cathode on {cathode}, which is no unit's n-well island")
        if anode not in island.unit.nets:
            raise ValueError(f"{cell}: {device.name} has its anode on {anode}, not on an end of {island.unit.name}")
        if island.diode:
            raise ValueError(f"{cell}: {island.diode} and {device.name} both charge the island {cathode}")
        island.diode, island.anode = device.name, anode
        diode_sizes.add(_size(cell, device, "diode"))

    # One rung per island, from the island to another island or to a foot; feet go from a rung to VSS
    rung_sizes, feet = set(), {}
    for device in rhighs:
        a, b, body = device.nets
        rung_sizes.add(_size(cell, device, "ladder unit"))
        if body == GROUND:
            far = b if a == GROUND else a if b == GROUND else None
            if far is None or far == GROUND or far in subckt.ports or far in islands or far in ends:
                raise ValueError(f"{cell}: {device.name} has its body on {GROUND}, so it must run from the end of"
                                 f" a ladder to {GROUND}; it runs from {a} to {b}")
            if far in feet:
                raise ValueError(f"{cell}: {feet[far][0]} and {device.name} both end the ladder at {far}")
            feet[far] = (device.name, (a, b))
            continue
        island = islands.get(body)
        if island is None or body not in (a, b) or a == b:
            raise ValueError(f"{cell}: {device.name} has its body on {body}, which is neither {GROUND} nor the"
                             f" n-well island at one of its ends")
        if island.rung:
            raise ValueError(f"{cell}: {island.rung} and {device.name} are both rungs of the island {body}")
        island.rung, island.rung_nets, island.outer = device.name, (a, b), b if a == body else a
    for net, (name, _) in feet.items():
        if not any(island.outer == net for island in islands.values()):
            raise ValueError(f"{cell}: {name} runs from {net} to {GROUND}, but no island's rung ends at {net}")
    for island in islands.values():
        if not island.diode or not island.rung:
            raise ValueError(f"{cell}: {island.unit.name} has its body on the island {island.net}, which needs one"
                             f" dpantenna diode and one rhigh rung; it has {island.diode or 'no diode'} and"
                             f" {island.rung or 'no rung'}")
        if island.outer in islands:
            islands[island.outer].remote = True
        elif island.outer in feet:
            island.foot, island.foot_nets = feet[island.outer]
        else:
            raise ValueError(f"{cell}: {island.rung} runs from the island {island.net} to {island.outer}, which is"
                             f" neither another island nor the end of an rhigh to {GROUND}")
    return Cell(list(subckt.ports), units, width, length, islands,
                _one_size(cell, rung_sizes, "ladder units"), _one_size(cell, diode_sizes, "diodes"))


def group_arms(units):
    """{arm: {"H": units, "L": units}}, arms in netlist order."""
    arms = {}
    for unit in units:
        arms.setdefault(unit.arm, {"H": [], "L": []})[unit.side].append(unit)
    for arm, sides in arms.items():
        if len(sides["H"]) != len(sides["L"]):
            raise ValueError(f"arm {arm} has {len(sides['H'])} units on the H side and {len(sides['L'])} on the L side")
    return arms


def series_strings(group, ports, degree):
    """Cut one arm's units on one side into series strings, each a list of (unit, net in, net out)."""
    members = defaultdict(list)
    for unit in group:
        for net in unit.nets:
            members[net].append(unit)

    def inner(net):
        return net not in ports and degree[net] == 2 and len(members[net]) == 2

    found, seen = [], set()
    for unit in sorted(group, key=lambda one: one.index):
        ends = [net for net in unit.nets if not inner(net)]
        if unit.name in seen or not ends:
            continue
        string, net = [], ends[0]
        while True:
            seen.add(unit.name)
            following = unit.nets[1] if unit.nets[0] == net else unit.nets[0]
            string.append((unit, net, following))
            if not inner(following):
                break
            unit = next(other for other in members[following] if other is not unit)
            net = following
        found.append(string)
    if len(seen) != len(group):
        raise ValueError(f"{sorted(one.name for one in group if one.name not in seen)} form a closed loop")
    return found


def arrange(arms):
    """Slots of each arm's units in the row, {(arm, side): [slot]}, and the number of slots in a half.

    The left half holds every arm in H-L pairs spread evenly over it, and the right half is
    its mirror image with H and L swapped.
    """
    counts = {arm: len(sides["H"]) for arm, sides in arms.items()}
    half = sum(counts.values())

    # Put the odd units next to the centre, the smallest arm innermost, since a pair cannot balance them elsewhere.
    odd = sorted((arm for arm in arms if counts[arm] % 2), key=lambda arm: -counts[arm])
    span = half - len(odd)
    blocks = sorted(((index + 0.5) * span / (counts[arm] // 2), order, arm)
                    for order, arm in enumerate(arms) for index in range(counts[arm] // 2))
    groups = defaultdict(list)
    for start, (_, _, arm) in enumerate(blocks):
        groups[arm].append((2 * start, 2 * start + 1))
    for offset, arm in enumerate(odd):
        groups[arm].insert(0, (span + offset,))

    # Balance H and L about the centre
    slots = defaultdict(list)
    for arm in arms:
        balance = 0.0
        for group in groups[arm]:
            distances = [half - 0.5 - slot for slot in group]
            sides = ("H", "L")[:len(group)] if balance <= 0 else ("L", "H")[:len(group)]
            for slot, side, distance in zip(group, sides, distances):
                balance += distance if side == "H" else -distance
                slots[arm, side].append(slot)
                slots[arm, OTHER[side]].append(2 * half - 1 - slot)
    return slots, half


def place_units(arms, strings, slots):
    """Lay each arm's strings on its slots, the L side in the mirror order of the H side."""
    for arm in arms:
        for side in "HL":
            chain = [unit for string in strings[arm, side] for unit, _, _ in string]
            for unit, slot in zip(chain, sorted(slots[arm, side], reverse=side == "L")):
                unit.column = DUMMIES + slot


def orient(strings):
    """Choose which channel each string starts on, so that few nets need both channels."""
    channels = defaultdict(set)
    for string in strings:
        choices = []
        for first in (TOP, BOTTOM):
            heads = []
            for position, (unit, start, end) in enumerate(string):
                upper = start if (position % 2 == 0) == (first == TOP) else end
                heads.append((unit, upper, end if upper == start else start))
            split = {net for _, upper, lower in heads for net, channel in ((upper, TOP), (lower, BOTTOM))
                     if net != GROUND and channels[net] and channel not in channels[net]}
            choices.append((len(split), heads))
        for unit, upper, lower in min(choices, key=lambda choice: choice[0])[1]:
            unit.top, unit.bottom = upper, lower
            channels[upper].add(TOP)
            channels[lower].add(BOTTOM)


def partners(channel, columns):
    """Each signal net of a channel and the net on the mirror-image columns; a supply is its own partner."""
    by_columns = {tuple(sorted(where)): net for net, where in channel.items()}
    found = {net: net for net in SUPPLIES if net in channel}
    for net, where in channel.items():
        if net in SUPPLIES:
            continue
        mirrored = tuple(sorted(columns - 1 - column for column in where))
        if mirrored not in by_columns:
            raise ValueError(f"net {net} has no mirror image in its channel")
        found[net] = by_columns[mirrored]
    return found


def _fits(taken, intervals, gap):
    return all(start - last >= gap or first - end >= gap
               for start, end in intervals for first, last in taken)


def _pack(items, gap, tracks):
    """Left-edge packing of items, each a list of nets sharing one track over a list of intervals."""
    for nets, intervals in sorted(items, key=lambda item: (min(x for x, _ in item[1]), -max(x for _, x in item[1]),
                                                           item[0])):
        free = next((index for index, taken in enumerate(tracks) if _fits(taken, intervals, gap)), None)
        if free is None:
            tracks.append([])
            free = len(tracks) - 1
        tracks[free] += intervals
        yield nets, free


def assign_mirrored(spans, mirror, taps, gap):
    """Tracks of a channel, {net: track} counted from the row outward, as a mirror image where a net allows it.

    A net and its mirror image share a track when their spans stay apart; the pairs that meet at the centre take
    a track each, outside the others. The taps come next, between a ground shield and the ground track, so that
    each tap has ground on one side and the other tap on the other.
    """
    ordinary = [net for net in spans if net not in taps and net != GROUND]
    shared, crossing, seen = [], [], set()
    for net in sorted(ordinary):
        if net in seen:
            continue
        partner = mirror[net]
        seen |= {net, partner}
        if partner == net:
            shared.append(([net], [spans[net]]))
        elif _fits([spans[net]], [spans[partner]], gap):
            shared.append(([net, partner], [spans[net], spans[partner]]))
        else:
            crossing += [([net], [spans[net]]), ([partner], [spans[partner]])]
    print(f"    {len(shared)} nets and pairs on shared tracks, pairs meeting at the centre: {len(crossing) // 2}",
          flush=True)
    found, count = {}, 0
    for group in (shared, crossing):
        tracks = []
        for nets, track in _pack(group, gap, tracks):
            for net in nets:
                found[net] = count + track
        count += len(tracks)
    present = [tap for tap in taps if tap in spans]
    if present and len(present) != len(taps):
        raise ValueError(f"taps {', '.join(present)} without {', '.join(set(taps) - set(present))} in one channel")
    for net in ([SHIELD, *taps] if present else []) + [GROUND]:
        found[net] = count
        count += 1
    return found


def centroids(arms, centre):
    """Print each arm's H and L centroids in um from the array centre."""
    for arm, sides in arms.items():
        means = {side: (np.mean([unit.x for unit in units]) - centre) / 1000
                 for side, units in sides.items()}
        print(f"  arm {arm}: {len(sides['H'])} + {len(sides['L'])} units, centroid H {means['H']:+.3f} um,"
              f" L {means['L']:+.3f} um", flush=True)


def connect(design, grid, unit, head, track):
    """Run Metal1 from one head of a unit to its net's track, with Via1 on the track."""
    design.route(grid=grid, mn=[[unit.line, head], [unit.line, track]], via_tag=[False, True])


def guard_ring(design, library, grid, width, height, ties):
    """Close a contacted p+ ring of ptap1 sides on (0, 0, width, height), tied by Via1 to the rows ties."""
    band = tech.RING_WIDTH
    sides = {
        "bottom": ((0, 0), width, band),
        "top": ((0, height - band), width, band),
        "left": ((0, band), band, height - 2 * band),
        "right": ((width - band, band), band, height - 2 * band),
    }
    fine = tech.placement_grid("ring", tech.GRID, tech.GRID)
    pins = {}
    for name, (corner, across, along) in sides.items():
        params = {"w": tech.microns(across), "l": tech.microns(along)}
        side = library["ptap1"].generate(name=f"ring_{name}", params=params, netmap={"TIE": GROUND})
        design.place(side, fine, (np.array(corner) + tech.anchor("ptap1", params)) // tech.GRID)
        pins[name] = np.sort(side.pins["TIE"].xy, axis=0)

    # Bridge the Metal1 at the corners, which the PCell stops short of its ends.
    for upright in ("left", "right"):
        column = pins[upright][:, 0]
        low = [pins["bottom"][0, 1], pins[upright][0, 1] + tech.METAL1_WIDTH]
        high = [pins[upright][1, 1] - tech.METAL1_WIDTH, pins["top"][1, 1]]
        for ys in (low, high):
            design.append(Rect(xy=np.array([[column[0], ys[0]], [column[1], ys[1]]]), layer=["Metal1", "drawing"],
                               netname=GROUND))

    # Tie the ground tracks
    for row in ties:
        for upright in ("left", "right"):
            design.via(grid, [grid.vgrid.phy2abs(int(pins[upright][:, 0].mean())), row])


def with_dummies(units, half):
    """The units and the dummies at both ends, from left to right."""
    columns = 2 * half + 2 * DUMMIES
    dummies = [Unit(name=f"dummy{column}", arm="", side="", index=0, nets=(GROUND, GROUND), column=column,
                    top=GROUND, bottom=GROUND) for column in [*range(DUMMIES), *range(columns - DUMMIES, columns)]]
    return sorted(units + dummies, key=lambda unit: unit.column)


def other(channel):
    return BOTTOM if channel == TOP else TOP


def expand(row, islands):
    """The row's columns from left to right: each unit, and beside each island's unit its ladder column and foot.

    The ladder column goes on the side away from a neighbouring island, or away from the centre, so that the
    columns stay a mirror image. Its rung ends on the channel away from the diode (the rung's far net), and its tie
    on the diode's channel, where the island's own net meets the next island's rung.
    """
    on_island = {island.unit.name: island for island in islands.values()}
    centre = (len(row) - 1) / 2
    columns = []
    for position, unit in enumerate(row):
        island = on_island.get(unit.name)
        if island is None:
            columns.append(Column(unit.name, "rppd", unit.top, unit.bottom, unit=unit))
            continue
        before = position > 0 and row[position - 1].name in on_island
        after = position + 1 < len(row) and row[position + 1].name in on_island
        island.side = 1 if before and not after else -1 if after and not before else -1 if position < centre else 1
        island.pin = TOP if unit.top == island.anode else BOTTOM
        ladder = Column(f"{island.net} ladder", "ladder", island=island)
        ladder.set(other(island.pin), island.outer)
        ladder.set(island.pin, island.net if island.remote else None)
        group = [Column(unit.name, "island", unit.top, unit.bottom, unit=unit, island=island), ladder]
        if island.foot:
            foot = Column(island.foot, "foot", island=island)
            foot.set(other(island.pin), island.outer)
            foot.set(island.pin, GROUND)
            group.append(foot)
        columns += group if island.side > 0 else group[::-1]
    return columns


def ladder_offset(width, rung):
    """From a unit's line to its ladder column's: the tie and the rung keep 0.5 um from the unit's SalBlock."""
    return width // 2 + RESISTOR_EDGE + 500 + max(TIE_WIDTH // 2, rung[0] // 2 + RESISTOR_EDGE)


def ladder_nwell(rung):
    return max(TIE_WIDTH // 2 + TIE_NWELL, rung[0] // 2 + RESISTOR_EDGE + NWELL_END)


def unit_nwell(width, diode):
    return max(width // 2 + NWELL_MARGIN, diode[0] // 2 + DIODE_NWELL) if diode else width // 2 + NWELL_MARGIN


def edges(column, width, rung, diode):
    """(offset, kind) of a column's left and right edges from its line; None faces its own island's other column."""
    if column.kind == "rppd":
        return (width // 2, "poly"), (width // 2, "poly")
    if column.kind == "foot":
        return (rung[0] // 2, "rhigh"), (rung[0] // 2, "rhigh")
    reach = (unit_nwell(width, diode) if column.kind == "island" else ladder_nwell(rung)) + ISLAND_XD, "ring"
    inward = column.island.side if column.kind == "island" else -column.island.side
    return (None, reach) if inward < 0 else (reach, None)


def lay_columns(columns, first, width, rung, diode):
    """Set each column's line x, from the first line at first, with the gaps between their edges."""
    pitch = width + tech.POLY_SPACE
    x, last = first, None
    for column in columns:
        left, right = edges(column, width, rung, diode)
        if last is not None:
            if left is None or last_right is None:
                x += ladder_offset(width, rung)
            else:
                gap = GAPS[tuple(sorted((last_right[1], left[1])))]
                x += pitch if gap is None else last_right[0] + gap + left[0]
        column.x = x
        last, last_right = column, right
    return x


def island_box(island, columns, width, rung, diode, row_y, height):
    """The NWell of an island, as (left, bottom, right, top)."""
    unit = next(column for column in columns if column.island is island and column.kind == "island")
    ladder = next(column for column in columns if column.island is island and column.kind == "ladder")
    half = unit_nwell(width, diode)
    xs = [unit.x - half, unit.x + half, ladder.x - ladder_nwell(rung), ladder.x + ladder_nwell(rung)]
    outside = DIODE_GAP + diode[1] + DIODE_NWELL
    if island.pin == BOTTOM:
        ys = [row_y - outside, row_y + height + NWELL_END]
    else:
        ys = [row_y - NWELL_END, row_y + height + outside]
    return min(xs), min(ys), max(xs), max(ys)


def island_reach(diode):
    """How far an island's PWell:block ring reaches beyond the row, on its diode's side and on the other."""
    return {"pin": DIODE_GAP + diode[1] + DIODE_NWELL + ISLAND_XD, "rung": NWELL_END + ISLAND_XD}


def place_pair(design, library, placement, cellname, name, params, x, row_y, height, upper, nets, at_top):
    """Place a two-headed resistor PCell on the line x with its box at the top or the bottom of the row.

    upper is the net wanted at its upper head, and PLUS carries nets[0]. Returns the heads' y, lower first.
    """
    box = library[cellname].bbox(params=params)
    tall = box[1, 1]
    flipped = nets[0] != nets[1] and upper == nets[0]
    netmap = {"PLUS": nets[0], "MINUS": nets[1]}
    instance = library[cellname].generate(name=name, params=params, netmap=netmap, transform="MX" if flipped else "R0")
    bottom = row_y + height - tall if at_top else row_y
    heads = {pin_name: int(np.mean(pin.xy[:, 1])) for pin_name, pin in library[cellname].pins(params=params).items()}
    offset = int(np.mean(library[cellname].pins(params=params)["PLUS"].xy[:, 0]))
    design.place(instance, placement, [(x - offset) // tech.GRID, (bottom + (tall if flipped else 0)) // tech.GRID])
    ys = sorted(bottom + (tall - heads[pin] if flipped else heads[pin]) for pin in ("PLUS", "MINUS"))
    return ys


def draw_island(design, library, placement, island, columns, cell, row_y, height, head_y):
    """The rung, tie, diode, NWell, PWell:block ring and label of one island, and their Metal1."""
    width, rung, diode = cell.width, cell.rung, cell.diode
    unit = next(column for column in columns if column.island is island and column.kind == "island")
    ladder = next(column for column in columns if column.island is island and column.kind == "ladder")
    pin, far = island.pin, other(island.pin)
    rung_params = {"w": tech.microns(rung[0]), "l": tech.microns(rung[1])}

    # The rung sits at the end away from the diode, its far net on the outer head
    at_top = far == TOP
    upper = island.outer if at_top else island.net
    ys = place_pair(design, library, placement, "rhigh", island.rung, rung_params, ladder.x, row_y, height,
                    upper, island.rung_nets, at_top)
    inner = ys[0] if at_top else ys[1]

    # The tie at the diode's end, within 20 um of the diode (LU.a)
    tie_params = {"w": tech.microns(TIE_WIDTH), "l": tech.microns(TIE_LENGTH)}
    tie_bottom = row_y + TIE_INSET if pin == BOTTOM else row_y + height - TIE_INSET - TIE_LENGTH
    tie = library["ntap1"].generate(name=f"{island.net}_tie", params=tie_params)
    design.place(tie, placement, (np.array([ladder.x - TIE_WIDTH // 2, tie_bottom])
                                  + tech.anchor("ntap1", tie_params)) // tech.GRID)
    tie_y = tie_bottom + TIE_LENGTH // 2
    end = head_y[pin] if island.remote else tie_y
    half = tech.METAL1_WIDTH // 2
    design.append(Rect(xy=np.array([[ladder.x - half, min(inner, end)], [ladder.x + half, max(inner, end)]]),
                       layer=["Metal1", "drawing"], netname=island.net))
    design.append(Text(xy=np.array([ladder.x, tie_y]), layer=["Metal1", "text"], text=island.net))

    # The diode on the unit's drop, just outside the row
    diode_params = {"w": tech.microns(diode[0]), "l": tech.microns(diode[1])}
    diode_bottom = row_y - DIODE_GAP - diode[1] if pin == BOTTOM else row_y + height + DIODE_GAP
    instance = library["dpantenna"].generate(name=island.diode, params=diode_params)
    design.place(instance, placement, (np.array([unit.x - diode[0] // 2, diode_bottom])
                                       + tech.anchor("dpantenna", diode_params)) // tech.GRID)
    left, bottom, right, top = tech.metal1_box("dpantenna", diode_params)
    corner = np.array([unit.x - diode[0] // 2, diode_bottom])
    design.append(Rect(xy=corner + np.array([[left - DIODE_METAL, bottom - DIODE_METAL],
                                             [right + DIODE_METAL, top + DIODE_METAL]]),
                       layer=["Metal1", "drawing"], netname=island.anode))
    centre = diode_bottom + diode[1] // 2
    design.append(Rect(xy=np.array([[unit.x - half, min(centre, head_y[pin])],
                                    [unit.x + half, max(centre, head_y[pin])]]),
                       layer=["Metal1", "drawing"], netname=island.anode))

    # NWell and its PWell:block ring
    left, bottom, right, top = island_box(island, columns, width, rung, diode, row_y, height)
    design.append(Rect(xy=np.array([[left, bottom], [right, top]]), layer=["NWell", "drawing"], netname=island.net))
    xd = ISLAND_XD
    for xy in (((left - xd, bottom - xd), (right + xd, bottom)), ((left - xd, top), (right + xd, top + xd)),
               ((left - xd, bottom), (left, top)), ((right, bottom), (right + xd, top))):
        design.append(Rect(xy=np.array(xy), layer=["PWell", "block"]))

    # The foot, beside the ladder column, from the rung's far end to VSS
    if island.foot:
        foot = next(column for column in columns if column.island is island and column.kind == "foot")
        upper = island.outer if at_top else GROUND
        ys = place_pair(design, library, placement, "rhigh", island.foot, rung_params, foot.x, row_y, height,
                        upper, island.foot_nets, at_top)
        outer, inner = (ys[1], ys[0]) if at_top else (ys[0], ys[1])
        design.append(Rect(xy=np.array([[foot.x - half, min(inner, head_y[pin])],
                                        [foot.x + half, max(inner, head_y[pin])]]),
                           layer=["Metal1", "drawing"], netname=GROUND))
        design.append(Text(xy=np.array([foot.x, outer]), layer=["Metal1", "text"], text=island.outer))
    return (right - left) * (top - bottom), 2 * (right - left + top - bottom)


def build(netlist, gds, cell=CELL):
    started = time.time()

    # Read and order units
    print(f"{cell}: reading {netlist}", flush=True)
    found = read_units(netlist, cell)
    ports, units, width, length = found.ports, found.units, found.width, found.length
    arms = group_arms(units)
    degree = defaultdict(int)
    for unit in units:
        for net in unit.nets:
            degree[net] += 1
    strings = {(arm, side): series_strings(sides[side], ports, degree) for arm, sides in arms.items() for side in "HL"}
    for arm in arms:
        lengths = {side: "+".join(str(len(string)) for string in strings[arm, side]) for side in "HL"}
        print(f"  arm {arm}: H strings of {lengths['H']}, L strings of {lengths['L']}", flush=True)
    slots, half = arrange(arms)
    place_units(arms, strings, slots)
    orient([string for arm in arms for side in "HL" for string in strings[arm, side]])

    # Keep one row: every further row adds a pair of channels and saves no area.
    row = with_dummies(units, half)
    columns = expand(row, found.islands)
    print(f"{cell}: one row of {len(units)} units and {len(row) - len(units)} dummies, w={width} nm l={length} nm,"
          f" {len(found.islands)} on n-well islands", flush=True)

    # Measure the PCells
    library = tech.templates()
    params = {"w": tech.microns(width), "l": tech.microns(length)}
    box = library["rppd"].bbox(params=params)
    heads = {name: np.sort(pin.xy, axis=0) for name, pin in library["rppd"].pins(params=params).items()}
    side = {"w": tech.microns(tech.RING_WIDTH), "l": tech.microns(10 * tech.RING_WIDTH)}
    tie = int(library["ptap1"].pins(params=side)["TIE"].xy[:, 0].mean() + tech.anchor("ptap1", side)[0])
    pitch = width + tech.POLY_SPACE
    height = box[1, 1]

    # Strap nets found on both channels beside the row, on the side nearer their units
    channels = {TOP: defaultdict(list), BOTTOM: defaultdict(list)}
    for index, column in enumerate(columns):
        for channel in (TOP, BOTTOM):
            if getattr(column, channel) is not None:
                channels[channel][getattr(column, channel)].append(index)
    split = sorted(net for net in channels[TOP] if net in channels[BOTTOM] and net != GROUND)
    left = [net for net in split if np.mean(channels[TOP][net] + channels[BOTTOM][net]) < (len(columns) - 1) / 2]
    right = [net for net in split if net not in left]

    # Lay out columns
    inner = tech.RING_WIDTH + RING_CLEARANCE
    row_x = -(-(inner + max(len(left), len(right)) * tech.STRAP_PITCH) // pitch) * pitch
    offset = int(heads["PLUS"][:, 0].mean())
    last = lay_columns(columns, row_x + offset, width, found.rung, found.diode)
    ring_width = last + box[1, 0] - offset + row_x

    def x_of(column):
        return columns[column].x

    for column in columns:
        if column.unit is not None:
            column.unit.x = column.x
    strap_x = {net: inner + index * tech.STRAP_PITCH for index, net in enumerate(left)}
    strap_x |= {net: ring_width - inner - index * tech.STRAP_PITCH for index, net in enumerate(right)}
    ring_x = [tie, ring_width - tech.RING_WIDTH + tie]

    # Assign channel tracks, mirrored about the centre
    spans, tracks = {}, {}
    gap = 2 * tech.TRACK_ENDCAP + tech.METAL2_SPACE
    for channel in (TOP, BOTTOM):
        for net, where in channels[channel].items():
            xs = [x_of(column) for column in where]
            if net in strap_x:
                xs.append(strap_x[net])
            if net == GROUND:
                xs += ring_x
            spans[channel, net] = (min(xs), max(xs))
        if any(tap in channels[channel] for tap in TAPS):
            spans[channel, SHIELD] = (min(ring_x), max(ring_x))
        mirror = partners(channels[channel], len(columns))
        tracks[channel] = assign_mirrored({net: spans[channel, net] for net in channels[channel]}, mirror, TAPS, gap)
    counts = {channel: 1 + max(tracks[channel].values()) for channel in (TOP, BOTTOM)}
    print(f"{cell}: {counts[TOP]} tracks above, {counts[BOTTOM]} below, {len(split)} nets strapped across", flush=True)

    # Stack rows, with room between the guard ring and the islands' rings where they reach into a channel
    reach = {TOP: 0, BOTTOM: 0}
    if found.islands:
        far = island_reach(found.diode)
        for island in found.islands.values():
            reach[island.pin] = max(reach[island.pin], far["pin"])
            reach[other(island.pin)] = max(reach[other(island.pin)], far["rung"])
    clear = tech.RING_WIDTH + ISLAND_RING_CLEARANCE
    row_y = inner + (counts[BOTTOM] - 1) * tech.TRACK_PITCH + ROW_CLEARANCE
    row_y = max(row_y, -(-(clear + reach[BOTTOM]) // tech.GRID) * tech.GRID)
    first = {BOTTOM: (row_y - ROW_CLEARANCE, -1), TOP: (row_y + height + ROW_CLEARANCE, 1)}
    track_y = {channel: {net: first[channel][0] + first[channel][1] * track * tech.TRACK_PITCH
                         for net, track in tracks[channel].items()} for channel in (TOP, BOTTOM)}
    ring_height = first[TOP][0] + (counts[TOP] - 1) * tech.TRACK_PITCH + inner
    ring_height = max(ring_height, row_y + height + reach[TOP] + clear)
    ring_height += -ring_height % 10
    head_y = {BOTTOM: row_y + int(heads["PLUS"][:, 1].mean()), TOP: row_y + int(heads["MINUS"][:, 1].mean())}

    xs = ring_x + list(strap_x.values()) + [column.x for column in columns]
    ys = list(head_y.values()) + [y for channel in (TOP, BOTTOM) for y in track_y[channel].values()]
    grid = tech.routing_grid("divider_routing", xs, ys, library)
    line = {x: grid.vgrid.phy2abs(x) for x in xs}
    level = {y: grid.hgrid.phy2abs(y) for y in ys}
    for column in columns:
        column.line = line[column.x]

    # Place units, flipped where PLUS faces the top channel
    design = Design(name=cell, libname="bierail")
    placement = tech.placement_grid("divider_placement", tech.GRID, tech.GRID)
    for unit in row:
        netmap = {"PLUS": unit.nets[0], "MINUS": unit.nets[1]}
        instance = library["rppd"].generate(name=unit.name, params=params, netmap=netmap,
                                            transform="MX" if unit.flipped else "R0")
        bottom = row_y + (height if unit.flipped else 0)
        design.place(instance, placement, [(unit.x - offset) // tech.GRID, bottom // tech.GRID])
        unit.line = line[unit.x]

    # Islands: each unit's rung, tie, diode, NWell and PWell:block ring
    for island in sorted(found.islands.values(), key=lambda one: one.net):
        area, perimeter = draw_island(design, library, placement, island, columns, found, row_y, height, head_y)
        print(f"  island {island.net}: {island.unit.name}, {island.rung}, {island.diode}"
              f"{', ' + island.foot if island.foot else ''}; NWell {area / 1e6:.2f} um2, perimeter"
              f" {perimeter / 1000:g} um, PWell:block {ISLAND_XD / 1000:g} um around", flush=True)

    # Route channels
    print(f"{cell}: routing", flush=True)
    for channel in (TOP, BOTTOM):
        for net, y in track_y[channel].items():
            start, end = spans[channel, net]
            design.route(grid=grid, mn=[[line[start], level[y]], [line[end], level[y]]], direction="horizontal")
        for column in columns:
            net = getattr(column, channel)
            if net is not None:
                connect(design, grid, column, level[head_y[channel]], level[track_y[channel][net]])
    for net, x in strap_x.items():
        design.route(grid=grid, mn=[[line[x], level[track_y[BOTTOM][net]]], [line[x], level[track_y[TOP][net]]]],
                     via_tag=[True, True])

    ties = [level[track_y[channel][net]] for channel in (TOP, BOTTOM) for net in (GROUND, SHIELD)
            if net in track_y[channel]]
    guard_ring(design, library, grid, ring_width, ring_height, ties)

    # Label ports on their Metal2 tracks
    for port in ports:
        channel = TOP if port in track_y[TOP] else BOTTOM
        if port not in track_y[channel]:
            raise ValueError(f"{cell}: port {port} reaches no unit")
        (start, end), y = spans[channel, port], track_y[channel][port]
        xy = np.array([[start - tech.TRACK_ENDCAP, y - tech.METAL2_WIDTH // 2],
                       [end + tech.TRACK_ENDCAP, y + tech.METAL2_WIDTH // 2]])
        design.append(Pin(xy=xy, layer=["Metal2", "pin"], netname=port, name=port))

    centroids(arms, ring_width / 2)
    print(f"{cell}: {ring_width / 1000:g} x {ring_height / 1000:g} um = {ring_width * ring_height / 1e6:.0f} um2,"
          f" {len(columns)} columns", flush=True)
    export.write(design, gds)
    print(f"{cell}: wrote {gds} in {time.time() - started:.1f} s", flush=True)
    return design
