# Input divider layout

import re
import time
from collections import defaultdict
from dataclasses import dataclass

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from bierail import spice
from bierail.layout import export, tech

CELL = "canrx_divider"
GROUND = "VSS"
TAPS = ("INH", "INL")

# The R_X arms end on VSS on one side and on VREFP on the other, so the supplies are not mirror images
SUPPLIES = (GROUND, "VREFP")
SHIELD = "VSS shield"
UNIT = re.compile(r"XR(?P<arm>[A-Z]+)_(?P<side>[HL])(?P<index>\d+)$", re.IGNORECASE)
OTHER = {"H": "L", "L": "H"}
DUMMIES = 2
TOP, BOTTOM = "top", "bottom"

# Clearances in nm
ROW_CLEARANCE = 800
RING_CLEARANCE = 1000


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

    @property
    def flipped(self):
        """Whether PLUS, the netlist's first node and the PCell's lower head, must face the top channel."""
        return self.nets[0] != self.nets[1] and self.top == self.nets[0]


def read_units(path, cell):
    """The cell's ports, its rppd units, and their common w and l in nm."""
    subckt = spice.read(path).get(cell)
    if subckt is None:
        raise ValueError(f"{path}: no subcircuit {cell}")
    if GROUND not in subckt.ports:
        raise ValueError(f"{cell}: no port {GROUND}")
    units, sizes = [], set()
    for device in subckt.devices:
        match = UNIT.match(device.name)
        if not match or device.model.lower() != "rppd" or len(device.nets) != 3:
            raise ValueError(f"{cell}: {device.name} is not an rppd unit named XR<arm>_<H|L><n>")
        if device.nets[2] != GROUND:
            raise ValueError(f"{cell}: {device.name} has its substrate on {device.nets[2]}, not {GROUND}")
        if device.nets[0] == device.nets[1]:
            raise ValueError(f"{cell}: {device.name} is shorted")
        if spice.number(device.params.get("b", "0")) != 0 or spice.number(device.params.get("m", "1")) != 1:
            raise ValueError(f"{cell}: {device.name} must be a straight single unit (b=0, m=1)")
        if not {"w", "l"} <= set(device.params):
            raise ValueError(f"{cell}: {device.name} lacks w or l")
        sizes.add(tuple(tech.nanometres(spice.number(device.params[key])) for key in ("w", "l")))
        units.append(Unit(device.name, match["arm"].upper(), match["side"].upper(), int(match["index"]),
                          tuple(device.nets[:2])))
    if not units:
        raise ValueError(f"{cell}: no rppd units")
    if len(sizes) != 1:
        raise ValueError(f"{cell}: units differ in size: {sorted(sizes)} nm")
    width, length = sizes.pop()
    if width % 10 or length % 10:
        raise ValueError(f"{cell}: w={width} nm and l={length} nm must be multiples of 10 nm for the PCell")
    return list(subckt.ports), units, width, length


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


def centroids(arms, x_of, centre):
    """Print each arm's H and L centroids in um from the array centre."""
    for arm, sides in arms.items():
        means = {side: (np.mean([x_of(unit.column) for unit in units]) - centre) / 1000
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


def build(netlist, gds, cell=CELL):
    started = time.time()

    # Read and order units
    print(f"{cell}: reading {netlist}", flush=True)
    ports, units, width, length = read_units(netlist, cell)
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
    columns = len(row)
    print(f"{cell}: one row of {len(units)} units and {columns - len(units)} dummies, w={width} nm l={length} nm",
          flush=True)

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
    for unit in row:
        channels[TOP][unit.top].append(unit.column)
        channels[BOTTOM][unit.bottom].append(unit.column)
    split = sorted(net for net in channels[TOP] if net in channels[BOTTOM] and net != GROUND)
    left = [net for net in split if np.mean(channels[TOP][net] + channels[BOTTOM][net]) < (columns - 1) / 2]
    right = [net for net in split if net not in left]

    # Lay out columns
    inner = tech.RING_WIDTH + RING_CLEARANCE
    row_x = -(-(inner + max(len(left), len(right)) * tech.STRAP_PITCH) // pitch) * pitch
    ring_width = 2 * row_x + (columns - 1) * pitch + box[1, 0]
    offset = int(heads["PLUS"][:, 0].mean())

    def x_of(column):
        return row_x + column * pitch + offset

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
        mirror = partners(channels[channel], columns)
        tracks[channel] = assign_mirrored({net: spans[channel, net] for net in channels[channel]}, mirror, TAPS, gap)
    counts = {channel: 1 + max(tracks[channel].values()) for channel in (TOP, BOTTOM)}
    print(f"{cell}: {counts[TOP]} tracks above, {counts[BOTTOM]} below, {len(split)} nets strapped across", flush=True)

    # Stack rows
    row_y = inner + (counts[BOTTOM] - 1) * tech.TRACK_PITCH + ROW_CLEARANCE
    first = {BOTTOM: (row_y - ROW_CLEARANCE, -1), TOP: (row_y + height + ROW_CLEARANCE, 1)}
    track_y = {channel: {net: first[channel][0] + first[channel][1] * track * tech.TRACK_PITCH
                         for net, track in tracks[channel].items()} for channel in (TOP, BOTTOM)}
    ring_height = first[TOP][0] + (counts[TOP] - 1) * tech.TRACK_PITCH + inner
    ring_height += -ring_height % 10
    head_y = {BOTTOM: row_y + int(heads["PLUS"][:, 1].mean()), TOP: row_y + int(heads["MINUS"][:, 1].mean())}

    xs = ring_x + list(strap_x.values()) + [x_of(column) for column in range(columns)]
    ys = list(head_y.values()) + [y for channel in (TOP, BOTTOM) for y in track_y[channel].values()]
    grid = tech.routing_grid("divider_routing", xs, ys, library)
    line = {x: grid.vgrid.phy2abs(x) for x in xs}
    level = {y: grid.hgrid.phy2abs(y) for y in ys}

    # Place units, flipped where PLUS faces the top channel
    design = Design(name=cell, libname="bierail")
    placement = tech.placement_grid("divider_placement", pitch, tech.GRID)
    for unit in row:
        netmap = {"PLUS": unit.nets[0], "MINUS": unit.nets[1]}
        instance = library["rppd"].generate(name=unit.name, params=params, netmap=netmap,
                                            transform="MX" if unit.flipped else "R0")
        bottom = row_y + (height if unit.flipped else 0)
        design.place(instance, placement, [row_x // pitch + unit.column, bottom // tech.GRID])
        unit.line = line[x_of(unit.column)]

    # Route channels
    print(f"{cell}: routing", flush=True)
    for channel in (TOP, BOTTOM):
        for net, y in track_y[channel].items():
            start, end = spans[channel, net]
            design.route(grid=grid, mn=[[line[start], level[y]], [line[end], level[y]]], direction="horizontal")
        for unit in row:
            net = unit.top if channel == TOP else unit.bottom
            connect(design, grid, unit, level[head_y[channel]], level[track_y[channel][net]])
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

    centroids(arms, x_of, ring_width / 2)
    print(f"{cell}: {ring_width / 1000:g} x {ring_height / 1000:g} um = {ring_width * ring_height / 1e6:.0f} um2,"
          f" pitch {pitch / 1000:g} um", flush=True)
    export.write(design, gds)
    print(f"{cell}: wrote {gds} in {time.time() - started:.1f} s", flush=True)
    return design
