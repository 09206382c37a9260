# Terminal stress bench

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import junctions as wells
from .. import kit
from ..sim import ngspice, rawfile, spice

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
PIN_MIN, PIN_MAX, PIN_STEP = -3.0, 16.0, 0.5

# Pin step: (time in us, pin volts) corners of the ramp, the other pin held, the supplies on
STEP = ((0, 16.0), (1, 16.0), (2, -3.0), (7, -3.0), (8, 16.0), (13, 16.0))
STEP_OTHER_V = 2.5
STEP_PRINT_NS, STEP_MAX_NS = 10, 20
GROUND = {"vss", "0"}

# Supply states of the grid: (name, VDD, VREFP); None stands for the corner's VDD
# A split state holds one supply at the highest VDD of the specification's corners and the other at 0 V, as a
# reference on VREFP that starts after VDD, or a VDD that collapses first, leaves the receiver at power-up.
SPLIT_V = 3.6
STATES = (("powered", None, None), ("unpowered", 0.0, 0.0), ("split_vdd", SPLIT_V, 0.0), ("split_vrefp", 0.0, SPLIT_V))

# Cells that the receiver hangs on the divider's taps, with the ports through which they connect
ATTACHED = (("Xbias", "canrx_bias", ("VDD", "VSS", "VBN", "VBP", "VCN", "VCP", "VSW")),
            ("Xstage", "canrx_input_stage", ("INH", "INL", "OUTH", "OUTL", "VDD", "VSS", "VBN", "VBP", "VCN", "VCP",
                                             "VSW")))
# The latch and output, which load the stage's outputs, whenever the netlist holds them
LOADING = (("Xlatch", "canrx_latch", ("OUTH", "OUTL", "LA", "LB", "DOM", "DOMB", "VDD", "VSS", "VBP")),
           ("Xoutput", "canrx_output", ("LA", "LB", "DOM", "DOMB", "RXD", "VDD", "VSS")))
# Without them each output is held by 100 kohm to VDD / 2, which lets the outputs swing at least as far as the
# latch's 26 kohm loads will. With 1 Mohm the outputs slam between the rails as the taps cross, and ngspice takes
# twice the Newton steps per grid point.
OUTPUT_LOAD_OHM = 1e5


class StressError(Exception):
    pass


@dataclass
class Pair:
    device: str
    first: str
    second: str
    kind: str = "ends"

    @property
    def body(self):
        return self.kind == "body"


FLOATING_TIE_OHM = 1e12


def floating_ties(subckt):
    """Resistors of at least FLOATING_TIE_OHM that tie a net reached by nothing but capacitors to another net:
    the extraction's ties for floating metal and poly, which are no device."""
    users = {}
    for device in subckt.devices:
        if device.kind != "C":
            for net in device.nets:
                users.setdefault(net, set()).add(device.name)
    found = set()
    for device in subckt.devices:
        if device.kind == "R" and not device.model and len(device.nets) == 2:
            try:
                ohm = spice.number(device.params.get("value", "0"))
            except spice.NetlistError:
                continue
            if ohm >= FLOATING_TIE_OHM and any(users[net] == {device.name} for net in device.nets):
                found.add(device.name)
    return found


def classify(subckt):
    """Terminal pairs of every device, the count of wiring capacitors left out, and the well junctions drawn."""
    pairs, capacitors, junctions = [], 0, []
    ties = floating_ties(subckt)
    for device in subckt.devices:
        if device.name in ties:
            continue
        kind, model = device.kind, device.model.lower()
        if kind == "X" and model in wells.DRAWN_DIODES:
            if len(device.nets) != 2:
                raise StressError(f"{device.name}: a {model} needs two nets")
            pairs.append(Pair(device.name, *device.nets, kind="diode"))
        elif kind == "X" and model == "isolbox":
            junctions.append(wells.from_device(device))
            nets = device.nets
            pairs += [Pair(device.name, nets[i], nets[j], kind="tub") for i in range(3) for j in range(i + 1, 3)]
        elif kind == "X" and model == "ddnwpsub":
            junctions.append(wells.from_device(device))
        elif kind == "X" and model in MOS:
            if len(device.nets) != 4:
                raise StressError(f"{device.name}: a MOS device needs four nets")
            nets = device.nets
            pairs += [Pair(device.name, nets[i], nets[j]) for i in range(4) for j in range(i + 1, 4)]
        elif kind == "X" and model in RESISTORS:
            if len(device.nets) != 3:
                raise StressError(f"{device.name}: a {model} needs two ends and its substrate node")
            one, two, body = device.nets
            pairs.append(Pair(device.name, one, two))
            pairs += [Pair(device.name, end, body, kind="body") for end in (one, two)]
        elif kind == "R" and not device.model:
            pairs.append(Pair(device.name, *device.nets))
        elif kind == "C" and not device.model:
            capacitors += 1
        else:
            raise StressError(f"{device.name}: cannot classify device ({kind} {device.model or 'no model'})")
    if not pairs:
        raise StressError(f"{subckt.name}: no device to stress")
    return pairs, capacitors, junctions


def worst(pairs, voltages, body=None):
    """Largest voltage over every pair, or over the resistor body pairs alone (body True) or the end pairs of
    resistors and transistors (body False): (volts, pair, point index)."""
    best = None
    for pair in pairs:
        if body is not None and pair.kind != ("body" if body else "ends"):
            continue
        for net in (pair.first, pair.second):
            if net not in voltages:
                raise StressError(f"{pair.device}: no voltage for net {net}")
        across = np.abs(voltages[pair.first] - voltages[pair.second])
        index = int(np.argmax(across))
        if best is None or across[index] > best[0] or (across[index] == best[0] and pair.device < best[1].device):
            best = (float(across[index]), pair, index)
    if best is None:
        raise StressError("no terminal pair of that kind")
    return best


def read_raw(path):
    try:
        plots = rawfile.read(path)
    except rawfile.RawError as error:
        raise StressError(str(error)) from error
    if len(plots) != 1:
        raise StressError(f"{path}: {len(plots)} plots, one expected")
    return plots[0]


SOURCES = {"CANH": "canh", "CANL": "canl", "VDD": "vdd", "VREFP": "vrefp", "VSS": "0"}
PINS = (("CANH", "VH", "VL"), ("CANL", "VL", "VH"))
INDEX = "grid_index"


def ramp(points):
    return " ".join(f"{time:g}u {volts:g}" for time, volts in points)


@dataclass
class Instance:
    """One cell in the deck. Ports join the top-level net of their own name; the inner nets and the devices of an
    attached cell carry its instance name, those of the cell under test keep their own."""
    name: str
    subckt: spice.Subckt
    attached: bool = False

    def net(self, net):
        return net if net in self.subckt.ports or not self.attached else f"{self.name}.{net}"

    def node(self, net):
        """The ngspice node of one of the cell's nets."""
        if net in self.subckt.ports:
            return SOURCES.get(net, net.lower())
        return "0" if net == "0" else f"{self.name.lower()}.{net.lower()}"

    def line(self):
        return f"{self.name} {' '.join(SOURCES.get(port, port.lower()) for port in self.subckt.ports)} {self.subckt.name}"


def levels(vdd, supplies):
    """(state, {supply: volts}, words for the printout) of every supply state."""
    found = []
    for state, on_vdd, on_vrefp in STATES:
        volts = {"VDD": vdd if on_vdd is None else on_vdd, "VREFP": vdd if on_vrefp is None else on_vrefp}
        words = ", ".join(f"{port} {volts[port]:g} V" for port in supplies)
        found.append((state, {port: volts[port] for port in supplies}, f"{state}, {words}"))
    return found


def serpentine():
    """Grid indexes (CANH, CANL) in the order that the sweep visits them. The sweep runs along each diagonal of
    equal bus differential, up one and down the next, from CANH - CANL at its lowest to its highest, and moves
    from one diagonal to the next by one PIN_STEP of one pin. Along a diagonal both pins step together. The
    comparator then switches where the differential crosses its threshold, once in the whole sweep, and not at
    every row, where each switch is a jump that ngspice cannot continue across."""
    count = int(round((PIN_MAX - PIN_MIN) / PIN_STEP)) + 1
    order = []
    for rank, difference in enumerate(range(-(count - 1), count)):
        lows = range(max(0, -difference), min(count, count - difference))
        order += [(low + difference, low) for low in (lows if rank % 2 == 0 else reversed(lows))]
    return order


def pin_table(values):
    """(index, volts) corners of a piecewise-linear table through values at index 0, 1, 2 ..., and 0 V at index -1,
    where the index sits for the pin steps. Between two corners the volts change by the same whole number of grid
    steps at each index, so ngspice's interpolation gives the exact grid value at every integer index."""
    corners = [(-1, 0.0), (0, values[0])]
    for index in range(1, len(values) - 1):
        if values[index] - values[index - 1] != values[index + 1] - values[index]:
            corners.append((index, values[index]))
    return corners + [(len(values) - 1, values[-1])]


def deck(instances, nodes, header, netlist, vdd, ammeters=(), steps=True):
    order = serpentine()
    ports = {port for instance in instances for port in instance.subckt.ports}
    supplies = [port for port in ("VDD", "VREFP") if port in ports]
    lines = [f"* {instances[0].subckt.name} stress grid and pin steps", f".include {header}", f".include {netlist}"]
    lines += [instance.line() for instance in instances]
    # One swept index drives both pins through the tables of the serpentine; VH and VL add the pin steps and stay at
    # 0 V over the grid, and the index sits at -1, where both tables give 0 V, for the steps.
    lines += [f"Vindex {INDEX} 0 dc 0"]
    for column, (pin, source) in enumerate((("h", "VH"), ("l", "VL"))):
        table = pin_table([PIN_MIN + PIN_STEP * point[column] for point in order])
        pairs = [f"{index}, {volts:g}" for index, volts in table]
        lines += [f"B{pin}grid grid_{pin} 0 v = pwl(v({INDEX})"]
        lines += ["+ , " + ", ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)] + ["+ )"]
        lines.append(f"{source} can{pin} grid_{pin} dc 0 pwl(0 0 1u 0)")
    lines += [f"V{port} {SOURCES[port]} 0 0" for port in supplies]
    loaded = any(instance.subckt.name == LOADING[0][1] for instance in instances)
    if any(instance.attached for instance in instances) and not loaded:
        lines += ["Emid mid 0 vdd 0 0.5", f"Routh outh mid {OUTPUT_LOAD_OHM:g}", f"Routl outl mid {OUTPUT_LOAD_OHM:g}"]
    saved = sorted(set(nodes) - {"0"})
    # Use KLU: Sparse 1.3 took 15 times longer on the extracted divider's grid, with equal voltages within 0.1 nV.
    # Shunt every node to ground by 1 Tohm, because at sf_cold the grid with the stage attached crawls through gmin
    # and source stepping without it. At tt every voltage figure reads the same with and without the shunt. The
    # serpentine still needs it: without it the first point of the powered grid at sf_cold fails gmin and source
    # stepping and falls to ngspice's transient operating point, which had not finished after 15 minutes.
    lines += [".option klu rshunt=1e12", ".control", "set filetype=binary",
              "save " + " ".join([f"v({node})" for node in saved] + [f"v.x1.{name.lower()}#branch" for name in ammeters])]
    # Sweep each state's grid along the serpentine, so that every point starts from its neighbour. A nested sweep
    # sends CANH from 16 V back to -3 V at the head of each row, where ngspice starts afresh and needs gmin stepping.
    for state, volts, _ in levels(vdd, supplies):
        lines += [f"alter V{port} dc={level:g}" for port, level in volts.items()]
        lines += [f"dc Vindex 0 {len(order) - 1} 1", f"write {state}.raw"]
    end = STEP[-1][0]
    if steps:
        lines += [f"alter V{port} dc={level:g}" for port, level in levels(vdd, supplies)[0][1].items()]
        lines += ["alter Vindex dc=-1"]
    for pin, stepped, held in PINS if steps else ():
        # The operating point before a transient takes each source's dc value, so the step starts from its own
        # first levels and not from a jump at the first time point
        lines += [f"alter {stepped} dc={STEP[0][1]:g}", f"alter {held} dc={STEP_OTHER_V:g}",
                  f"alter @{stepped.lower()}[pwl] = [ {ramp(STEP)} ]",
                  f"alter @{held.lower()}[pwl] = [ {ramp(((0, STEP_OTHER_V), (end, STEP_OTHER_V)))} ]",
                  f"tran {STEP_PRINT_NS}n {end:g}u 0 {STEP_MAX_NS}n", f"write step_{pin.lower()}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def nodes_of(instances):
    """{net as the bench names it: ngspice node} over the nets of every device, and the pins."""
    found = {"CANH": "canh", "CANL": "canl"}
    for instance in instances:
        for device in instance.subckt.devices:
            for net in device.nets:
                found[instance.net(net)] = instance.node(net)
    return found


def voltages(raw, nodes):
    """Net voltages of the cells, keyed by the bench's net names."""
    ground = np.zeros(len(raw["v(canh)"]))
    found = {}
    for net, node in nodes.items():
        if node == "0":
            found[net] = ground
        elif f"v({node})" in raw:
            found[net] = raw[f"v({node})"]
        else:
            raise StressError(f"net {net}: ngspice saved no v({node})")
    return found


def inlined(path, parents=()):
    """The netlist's text with each file that it includes put in its place."""
    path = Path(path)
    if not path.is_file():
        raise spice.NetlistError(f"{path}: no such netlist")
    out = []
    for raw in path.read_text().splitlines():
        match = re.match(r"""\s*\.inc(?:lude)?\s+['"]?([^'"\s]+)""", raw, re.I)
        if not match:
            out.append(raw)
            continue
        other = (path.parent / match[1]).resolve()
        if other in parents:
            raise StressError(f"{path}: {match[1]} includes itself")
        out.append(inlined(other, (*parents, path.resolve())))
    return "\n".join(out) + "\n"


def instances_of(cells, cell):
    """The cell under test, and the bias and input stage whenever the netlist holds them."""
    found = [Instance("X1", cells[cell])]
    held = [name for _, name, _ in ATTACHED if name in cells]
    if not held:
        return found
    if len(held) < len(ATTACHED):
        lacking = [name for _, name, _ in ATTACHED if name not in cells]
        raise StressError(f"the netlist holds {', '.join(held)} without {', '.join(lacking)}")
    for name, model, ports in ATTACHED:
        if sorted(cells[model].ports) != sorted(ports):
            raise StressError(f"{model}: ports {' '.join(cells[model].ports)}, the receiver joins {' '.join(ports)}")
    taps = [port for port in ("INH", "INL") if port not in cells[cell].ports]
    if taps:
        raise StressError(f"{cell}: ports {taps} missing, so the input stage has no taps to hang on")
    found += [Instance(name, cells[model], attached=True) for name, model, _ in ATTACHED]

    # the latch and output come as a pair, or the stand-in loads take their place
    loading = [name for _, name, _ in LOADING if name in cells]
    if not loading:
        return found
    if len(loading) < len(LOADING):
        lacking = [name for _, name, _ in LOADING if name not in cells]
        raise StressError(f"the netlist holds {', '.join(loading)} without {', '.join(lacking)}")
    for name, model, ports in LOADING:
        if list(cells[model].ports) != list(ports):
            raise StressError(f"{model}: ports {' '.join(cells[model].ports)}, the receiver joins {' '.join(ports)}")
    return found + [Instance(name, cells[model], attached=True) for name, model, _ in LOADING]


def well_nets(subckt):
    """Nets that lie in a well or tub: resistor bodies, the n-well of a p+ diode, the p side of an n+ diode."""
    found = set()
    for device in subckt.devices:
        model = device.model.lower()
        if device.kind == "X" and model in RESISTORS:
            found.add(device.nets[2])
        elif device.kind == "X" and model == "dpantenna":
            found.add(device.nets[1])
        elif device.kind == "X" and model == "dantenna":
            found.add(device.nets[0])
    return found


def in_well(instance, net):
    """A well net as the bench names it. Extraction splits a port's net into pieces (NET__...), and a piece of a
    port is that port."""
    ports = {port.lower(): port for port in instance.subckt.ports}
    return instance.net(ports.get(wells.base(net), net))


def bare_wells(instances, junctions):
    """Well nets of every cell that no junction to the substrate covers and that are not ground."""
    covered = {wells.base(net) for junction in junctions for net in junction.nets[:-1]}
    found = {in_well(instance, net) for instance in instances for net in well_nets(instance.subckt)}
    return sorted({net for net in found if wells.base(net) not in covered | GROUND}, key=wells.base)


GRID_TOLERANCE_V = 1e-6


def visits(state, canh, canl):
    """The grid points that one supply state's sweep visited, as {(CANH, CANL) grid indexes: point}; a point off the
    grid, a point visited twice or a point never visited fails, named with its state."""
    count = int(round((PIN_MAX - PIN_MIN) / PIN_STEP)) + 1
    seen = {}
    for point, (high, low) in enumerate(zip(canh, canl)):
        key = tuple(int(round((volts - PIN_MIN) / PIN_STEP)) for volts in (high, low))
        if any(not 0 <= index < count or abs(PIN_MIN + PIN_STEP * index - volts) > GRID_TOLERANCE_V
               for index, volts in zip(key, (high, low))):
            raise StressError(f"the {state} grid visits CANH {high:.6g} V, CANL {low:.6g} V (point {point}), which "
                              f"lies off the grid of {PIN_MIN:g} V to {PIN_MAX:g} V in {PIN_STEP:g} V steps")
        if key in seen:
            raise StressError(f"the {state} grid visits CANH {high:.2f} V, CANL {low:.2f} V twice (points "
                              f"{seen[key]} and {point})")
        seen[key] = point
    missing = [(high, low) for low in range(count) for high in range(count) if (high, low) not in seen]
    if missing:
        high, low = (PIN_MIN + PIN_STEP * index for index in missing[0])
        more = f" and {len(missing) - 1} more points" if len(missing) > 1 else ""
        raise StressError(f"the {state} grid misses CANH {high:.2f} V, CANL {low:.2f} V{more}")
    return seen


@dataclass
class Points:
    """Where each simulated point came from, for naming the worst case."""
    canh: np.ndarray
    canl: np.ndarray
    states: list

    def describe(self, index):
        state, time = self.states[index]
        case = f"CANH {self.canh[index]:.2f} V, CANL {self.canl[index]:.2f} V, {state}"
        return case if time is None else f"{case} at {time * 1e6:.2f} us"


def junction_figures(junctions, diodes, merged, points, currents, left_out, temp):
    """Print the junction figures and return them with the verdict of the junction check."""
    sides = [side for junction in junctions for side in junction.sides()]
    results = {}
    volts, side, index = wells.forward(sides, merged)
    results["junction_fwd_max_v"] = volts
    print(f"junction_fwd_max_v = {volts:.4f}")
    print(f"worst forward junction: {side.name} {side.anode} to {side.cathode}, {points.describe(index)}")
    owner = {junction.name: junction for junction in junctions}.get(side.name)
    if owner is None or side.anode != owner.nets[-1]:
        print(f"junction_fwd_current_ua: not measured, {side.name} has no ammeter on that side")
    elif owner.name in left_out:
        print(f"junction_fwd_current_ua: not measured, {side.name} is left out at {temp:g} C")
    else:
        results["junction_fwd_current_ua"] = float(currents[owner.name][index]) * 1e6
        print(f"junction_fwd_current_ua = {results['junction_fwd_current_ua']:.4g}")
    forward = (volts, side.name)

    (most, side, index), (ratio, reverse_v, worst_side, worst_index) = wells.reverse(sides, merged, temp)
    results["junction_rev_max_v"] = most
    print(f"junction_rev_max_v = {most:.4f}")
    print(f"worst reverse junction: {side.name} {side.cathode} to {side.anode}, {points.describe(index)}")
    results["junction_rev_ratio"] = ratio
    print(f"junction_rev_ratio = {ratio:.4f}")
    print(f"worst reverse junction against its breakdown: {worst_side.name} {worst_side.cathode} to "
          f"{worst_side.anode}, {reverse_v:.2f} V of {worst_side.breakdown(temp):.2f} V at {temp:g} C, "
          f"{points.describe(worst_index)}")

    if diodes:
        volts, side, index = wells.forward(diodes, merged)
        results["diode_fwd_max_v"] = volts
        print(f"diode_fwd_max_v = {volts:.4f}")
        print(f"worst forward drawn diode: {side.name} {side.anode} to {side.cathode}, {points.describe(index)}")
    results["junction_check"] = wells.verdict(forward[0], forward[1], ratio, reverse_v, worst_side.name)
    return results


def run(cell, netlist, header, folder, vdd, temp=27.0, layout=None, steps=True):
    """Every figure of the bench; steps False runs the DC grid alone, for a study whose steps do not converge."""
    text = inlined(netlist)
    try:
        cells = spice.parse(text)
    except spice.NetlistError as error:
        raise spice.NetlistError(f"{netlist}: {error}") from None
    if cell not in cells:
        raise StressError(f"{netlist}: no subcircuit {cell}")
    subckt = cells[cell]
    missing = [port for port in ("CANH", "CANL", "VSS") if port not in subckt.ports]
    if missing:
        raise StressError(f"{cell}: ports {missing} missing")
    instances = instances_of(cells, cell)

    # Terminal pairs of every cell, named as the bench names their nets
    pairs, capacitors, junctions = classify(subckt)
    ties = floating_ties(subckt)
    print(f"stress: {cell}, {len(subckt.devices) - capacitors - len(ties)} devices, {len(pairs)} terminal pairs, "
          f"{capacitors} wiring capacitors and {len(ties)} ties of floating nets left out (no device terminals)",
          flush=True)
    for instance in instances[1:]:
        found, left, extra = classify(instance.subckt)
        if extra:
            raise StressError(f"{instance.subckt.name}: the bench adds no junction inside an attached cell")
        pairs += [Pair(f"{instance.name}.{pair.device}", instance.net(pair.first), instance.net(pair.second),
                       pair.kind) for pair in found]
        print(f"stress: {instance.subckt.name} as {instance.name}, {len(instance.subckt.devices) - left} devices, "
              f"{len(found)} terminal pairs, its ports {' '.join(instance.subckt.ports)} on the nets of those names",
              flush=True)
    if len(instances) > len(ATTACHED) + 1:
        print("stress: the latch and output load OUTH and OUTL, RXD unloaded")
    elif len(instances) > 1:
        print(f"stress: OUTH and OUTL each held by {OUTPUT_LOAD_OHM / 1e3:g} kohm to VDD / 2 in place of the latch")
    else:
        print(f"stress: {cell} alone, the netlist holds no {' or '.join(name for _, name, _ in ATTACHED)}")
    nets = {net for device in subckt.devices for net in device.nets} | {"CANH", "CANL"}
    nodes = nodes_of(instances)

    # Junctions that extraction leaves out, from the layout's n-well islands
    if layout:
        islands = wells.read_islands(layout, cell, subckt.ports)
        junctions += wells.added(islands, sorted(nets))
        print(f"junctions: {len(islands)} n-well islands in {layout}")
        for junction, island in zip(junctions[-len(islands):] if islands else [], islands):
            print(f"  {junction.name} on {junction.nets[0]}: {island.area_um2:.2f} um2, "
                  f"{island.perimeter_um:.2f} um around, xd {island.xd_um:.3f} um")
    bare = bare_wells(instances, junctions)
    left_out = {junction.name for junction in junctions if not wells.converges(junction.xd_um, temp)}
    for junction in junctions:
        if junction.name in left_out:
            print(f"junction {junction.name} on {junction.nets[0]} (xd {junction.xd_um:g} um) left out: the kit's "
                  f"{junction.model} does not converge in ngspice at {temp:g} C; its capacitance stands in, held "
                  f"at 27 C, with no DC current, and its voltages are still judged")
    if junctions:
        print(f"junctions_left_out = {len(left_out)}")

    # Every junction the deck carries gets a 0 V ammeter on its substrate side
    kept = [junction for junction in junctions if junction.name not in left_out]
    lines = []
    for junction in junctions:
        if junction.name in left_out:
            lines += wells.stand_in(junction)
    for junction in kept:
        ammeter = f"{junction.name}_bn"
        lines += [junction.line(ammeter), f"V{junction.name} {junction.nets[-1]} {ammeter} 0"]
    dropped = {junction.name.lower() for junction in junctions if not junction.added}
    text = spice.with_junctions(text, cell, lines, dropped)
    ammeters = [f"V{junction.name}" for junction in kept]
    supplies = [port for port in ("VDD", "VREFP") if any(port in one.subckt.ports for one in instances)]
    states = levels(vdd, supplies)
    print(f"stress: {len(STATES)} supply states, {'; '.join(words for _, _, words in states)}, each pin "
          f"{PIN_MIN:g} V to {PIN_MAX:g} V in {PIN_STEP:g} V steps", flush=True)
    deck_text = deck(instances, nodes.values(), Path(header).resolve(), "cells.spice", vdd, ammeters, steps)
    ngspice.run(deck_text, folder, seed=int(os.environ.get("SIGNOFF_SEED") or 1), files={"cells.spice": text})

    # Stack the supply states of the grid and both pin steps into one record of points
    runs = []
    for name in [state for state, _, _ in states] + (["step_canh", "step_canl"] if steps else []):
        raw = read_raw(Path(folder) / f"{name}.raw")
        runs.append((name, raw, voltages(raw, nodes)))
    for name, raw, _ in runs[:len(states)]:
        visits(name, raw["v(canh)"], raw["v(canl)"])
    size = len(runs[0][1]["v(canh)"])
    merged = {net: np.concatenate([found[net] for _, _, found in runs]) for net in runs[0][2]}
    labels = dict((state, words) for state, _, words in states)
    named = []
    for name, raw, _ in runs:
        count = len(raw["v(canh)"])
        if name.startswith("step"):
            pin = name.split("_")[1].upper()
            named += [(f"{labels['powered']}, {pin} step", time) for time in raw["time"]]
        else:
            named += [(labels[name], None)] * count
    points = Points(np.concatenate([raw["v(canh)"] for _, raw, _ in runs]),
                    np.concatenate([raw["v(canl)"] for _, raw, _ in runs]), named)

    # max_v takes the steps in as well, the end and body figures keep to the grid
    results = {}
    grids = len(states) * size
    grid = {net: values[:grids] for net, values in merged.items()}
    stepped = {net: values[grids:] for net, values in merged.items()}
    figures = [("max_v", None, merged, 0, "pair"), ("ends_max_v", False, grid, 0, "end pair"),
               ("res_body_max_v", True, grid, 0, "body")]
    if steps:
        figures.append(("step_max_v", None, stepped, grids, "step pair"))
    else:
        print("step_max_v: not run, the DC grid alone was asked for")
    for number, (state, _, _) in enumerate(states):
        part = {net: values[number * size:(number + 1) * size] for net, values in merged.items()}
        figures.append((f"{state}_max_v", None, part, number * size, f"pair {state}"))
    for name, body, found, start, kind in figures:
        volts, pair, index = worst(pairs, found, body)
        results[name] = volts
        print(f"{name} = {volts:.4f}")
        print(f"worst {kind}: {pair.device} {pair.first} to {pair.second}, {points.describe(start + index)}")

    # Junction figures and check
    if not junctions and not bare:
        results["junction_check"] = "N/A"
        print("junction check: N/A, no n-well island or tub in the netlist")
        return results
    if junctions:
        currents = {}
        for junction in kept:
            key = f"i(v.x1.v{junction.name.lower()})"
            missing = [name for name, raw, _ in runs if key not in raw]
            if missing:
                raise StressError(f"ngspice saved no {key} in {', '.join(missing)}")
            currents[junction.name] = np.concatenate([raw[key] for _, raw, _ in runs])
        diodes = [wells.Side(pair.device, pair.first, pair.second) for pair in pairs if pair.kind == "diode"]
        results.update(junction_figures(junctions, diodes, merged, points, currents, left_out, temp))
    if bare:
        results["junction_check"] = (f"FAIL no junction to the substrate on the well nets {', '.join(bare)}"
                                     + ("" if layout else " (no --layout given)"))
    print(f"junction check: {results['junction_check']}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bierail.checks.stress")
    parser.add_argument("cell")
    parser.add_argument("--layout", help="the cell's GDS, for the n-well junctions that extraction leaves out")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise StressError(f"not run by signoff: {', '.join(missing)} unset")
        results = run(args.cell, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"],
                      Path(os.environ["SIGNOFF_DIR"]) / "grid", float(os.environ["SIGNOFF_VDD"]),
                      float(os.environ["SIGNOFF_TEMP"]), args.layout)
    except (StressError, wells.JunctionError, kit.KitError, spice.NetlistError, ngspice.SimulationError,
            ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 1 if results["junction_check"].startswith("FAIL") else 0


if __name__ == "__main__":
    sys.exit(main())
