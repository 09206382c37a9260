# Input stage layout

import time

import numpy as np

from bierail.layout import mos

CELL = "canrx_input_stage"
NMOS_PAIR = ("XMN1", "XMN2")
PMOS_PAIR = ("XMP1", "XMP2")
SWITCH = "XMSW"

# Matched halves outside the input pairs; the folding sinks carry most of their offset
MATCHED = (("XMNF1", "XMNF2"), ("XMNM1", "XMNM2"), ("XMNC1", "XMNC2"), ("XMNP1", "XMNP2"), ("XMPF1", "XMPF2"),
           ("XMPC1", "XMPC2"))

MOST_ROWS = 8

# The folding devices' mismatch enters the offset, so they are matched in x and y as the input pairs are
IN_TWO_DIRECTIONS = {("XMNF1", "XMNF2"), ("XMPF1", "XMPF2")}


def pair_group(name, cell, pair, transistors, width, extra=()):
    """An input pair, common-centroid in x and y, in a ring of its own tied to the pair's bulk net."""
    first, second = (transistors[device] for device in pair)
    if first.bulk != second.bulk:
        raise ValueError(f"{cell}: {first.name} and {second.name} sit on different bulk nets ({first.bulk},"
                         f" {second.bulk})")
    block = mos.fit(lambda rows: mos.common_centroid(first, second, max(rows, 2)), MOST_ROWS, width)
    blocks = [block] + [mos.single(transistors[device]) for device in extra]
    return mos.Group(name, first.model, first.bulk, blocks, cell=f"{cell}_{name.lower().replace(' ', '_')}")


def read(netlist, cell):
    """The ports and transistors, after checking that the stage's pairs and switch are there."""
    ports, transistors = mos.read_transistors(netlist, cell)
    for device, model in ((NMOS_PAIR[0], mos.NMOS), (NMOS_PAIR[1], mos.NMOS), (PMOS_PAIR[0], mos.PMOS),
                          (PMOS_PAIR[1], mos.PMOS), (SWITCH, mos.PMOS)):
        if device not in transistors:
            raise ValueError(f"{cell}: no {device}; the generator draws the input pairs XMN1/XMN2 and XMP1/XMP2"
                             f" and the switch XMSW")
        if transistors[device].model != model:
            raise ValueError(f"{cell}: {device} is a {transistors[device].model}, not a {model}")
    for pair in MATCHED:
        present = [device for device in pair if device in transistors]
        if len(present) == 1:
            raise ValueError(f"{cell}: {present[0]} has no matched partner {set(pair).difference(present).pop()}")
    return ports, transistors


def groups(transistors, cell):
    """The stage's rings, bottom up: other NMOS, the NMOS pair, the PMOS pair with the switch, other PMOS."""
    # The switch shares the PMOS pair's common source and n-well, so it goes into the pair's ring.
    switch = transistors[SWITCH]
    if switch.bulk != transistors[PMOS_PAIR[0]].bulk:
        raise ValueError(f"{cell}: {SWITCH} has its bulk on {switch.bulk}, not on the PMOS pair's well"
                         f" {transistors[PMOS_PAIR[0]].bulk}")

    # Fold pairs to the width of the longest single device in one row
    taken = {*NMOS_PAIR, *PMOS_PAIR, SWITCH}
    matched = [pair for pair in MATCHED if pair[0] in transistors]
    singles = [name for name in transistors if name not in taken and not any(name in pair for pair in matched)]
    width = max(mos.single(transistors[name]).width for name in [SWITCH, *singles])

    # The PMOS pair's n-well is its common source, as its bulk in the netlist; its n+ ring is tied to that net.
    nmos_pair = pair_group("NMOS pair", cell, NMOS_PAIR, transistors, width)
    pmos_pair = pair_group("PMOS pair", cell, PMOS_PAIR, transistors, width, extra=[SWITCH])

    # Others by type and bulk, matched pairs common-centroid where they fit in two rows
    rest = {}
    for pair in matched:
        first, second = (transistors[device] for device in pair)
        if first.bulk != second.bulk:
            raise ValueError(f"{cell}: {first.name} and {second.name} sit on different bulk nets")
        least = 2 if pair in IN_TWO_DIRECTIONS else 1
        block = mos.fit(lambda rows: mos.common_centroid(first, second, max(rows, least)), MOST_ROWS, width)
        rest.setdefault((first.model, first.bulk), []).append(block)
    for name in singles:
        transistor = transistors[name]
        rows = -(-mos.single(transistor).width // width)
        rest.setdefault((transistor.model, transistor.bulk), []).append(mos.single(transistor, rows))
    others = [mos.Group(f"{'NMOS' if model == mos.NMOS else 'PMOS'} on {bulk}", model, bulk, blocks)
              for (model, bulk), blocks in sorted(rest.items(), key=lambda item: item[0][0] == mos.PMOS)]
    return ([group for group in others if group.model == mos.NMOS] + [nmos_pair, pmos_pair]
            + [group for group in others if group.model == mos.PMOS]), width


def centroids(plan, pair):
    """Print where each half of a pair sits against the other, from the plan."""
    points, rows = {name: [] for name in pair}, set()
    for number, row in enumerate(plan.rows):
        for slot in row.slots:
            if slot.device in points:
                gate = slot.shape.gate
                points[slot.device].append((slot.x + (gate[0] + gate[1]) / 2, row.y + slot.width / 2))
                rows.add(number)
    first, second = (np.mean(points[name], axis=0) for name in pair)
    dx, dy = (round(offset, 6) + 0.0 for offset in (first - second) / 1000)
    print(f"  {pair[0]}/{pair[1]}: {len(points[pair[0]])} + {len(points[pair[1]])} units in {len(rows)} rows,"
          f" centroids apart by {dx:+.3f} um in x and {dy:+.3f} um in y", flush=True)


def build(netlist, gds, cell=CELL):
    started = time.time()
    print(f"{cell}: reading {netlist}", flush=True)
    ports, transistors = read(netlist, cell)
    found, width = groups(transistors, cell)
    print(f"{cell}: {len(transistors)} transistors in {len(found)} rings, rows up to {width / 1000:g} um",
          flush=True)

    plans = [mos.arrange(group, width) for group in found]
    for plan in plans:
        for pair in (NMOS_PAIR, PMOS_PAIR, *MATCHED):
            if any(slot.device == pair[0] for row in plan.rows for slot in row.slots):
                centroids(plan, pair)

    floor = mos.Floorplan(cell, ports)
    box = floor.stack(plans)

    # Close every group's ring
    for plan in plans:
        floor.ring(plan.group)

    floor.route()

    # Name the inner nets for the centroid check. The PMOS pair's ring already names sp on its Metal1, and the
    # guard-ring check must find that label alone on the ring's net.
    floor.label_inner_nets(skip={group.net for group in found})
    floor.label_ports()
    floor.write(gds, box, started)
    return floor
