# Well junctions

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import layers
from ..sim import ngspice
from ..sizing import divider_body

FORWARD_LIMIT_V = divider_body.FORWARD_MAX_V
REVERSE_FRACTION = divider_body.REVERSE_SHARE
TNOM = divider_body.TNOM
KIT = "ihp-sg13g2"

# Inner p-well to tub junction of isolbox (dinner_mod and dinneredge_mod)
TUB_BV, TUB_TCV = 9.7, -698.557e-6

DRAWN_DIODES = ("dpantenna", "dantenna")
JUNCTION_MODELS = {"ddnwpsub": ("NWell", "bn"), "isolbox": ("isosub", "NWell", "bn")}

# Temperatures in C over which the kit's ddnwpsub converges in ngspice, by enclosure xd in um, as
#   build/venv/bin/python -m bierail.checks.junctions scan
# found them: an operating point, a DC sweep and a pin step on one junction behind 100 kohm at each whole degree,
# outward from 27 C to the first failure, within -60 C to 150 C. At 1.5 um it fails at 27 C already (None).
# Past the hot end ngspice stops with a time step too small or runs on without end. Dropping the model's
# capacitance-only diode doutcaparea makes it converge, so its junction potential php, which falls with
# temperature, is the likely cause.
CONVERGES = {
    0.0: (-60, 132),
    0.5: (17, 110),
    0.6: (13, 71),
    0.8: (14, 81),
    1.0: (-60, 68),
    1.5: None,
    2.0: (-60, 28),
}
SCAN_XD_UM = tuple(CONVERGES)
SCAN_LOWEST, SCAN_HIGHEST = -60, 150


class JunctionError(Exception):
    pass


@dataclass(frozen=True)
class Side:
    """One p-n junction: its p side, its n side and the breakdown of its model at 27 C."""
    name: str
    anode: str
    cathode: str
    bv: float = math.inf
    tcv: float = 0.0

    def breakdown(self, temp):
        # ngspice scales bv by 1 - tcv (T - tnom), so the kit's negative tcv raises it with temperature
        return self.bv * (1 - self.tcv * (temp - TNOM))


@dataclass(frozen=True)
class Junction:
    """A well junction that the stress deck carries, drawn in the netlist or added from the layout.

    nets follow the kit's subcircuit: NWell and bn for ddnwpsub, isosub, NWell and bn for isolbox.
    params are in metres as the subcircuit takes them: ab, pb and xd.
    """
    name: str
    model: str
    nets: tuple
    params: dict = field(default_factory=dict)
    added: bool = False

    @property
    def xd_um(self):
        return self.params.get("xd", 0.0) * 1e6

    def sides(self):
        bv, tcv = edge_breakdown(self.xd_um)
        if self.model == "ddnwpsub":
            well, substrate = self.nets
            return [Side(self.name, substrate, well, bv, tcv)]
        if self.model == "isolbox":
            inner, well, substrate = self.nets
            return [Side(f"{self.name} p-well to tub", inner, well, TUB_BV, TUB_TCV),
                    Side(f"{self.name} tub to substrate", substrate, well, bv, tcv)]
        raise JunctionError(f"{self.name}: no junction model {self.model}")

    def line(self, ammeter):
        words = " ".join(f"{key}={value:.6g}" for key, value in self.params.items())
        return f"{self.name} {' '.join(self.nets[:-1])} {ammeter} {self.model} {words}"


def edge_breakdown(xd_um, kit_name=KIT):
    """Breakdown in V at 27 C and its temperature coefficient for ddnwpsub's edge diode at enclosure xd_um,
    read from the kit."""
    try:
        junction = divider_body.island_junction(kit_name, 1.0, 1.0, xd_um)
    except divider_body.BodyError as error:
        raise JunctionError(str(error)) from error
    return junction.breakdown_v, junction.breakdown_tcv


def stand_in(junction, kit_name=KIT):
    """Own diodes carrying the capacitance of a ddnwpsub that the kit's model cannot simulate at this
    temperature: its area and side terms from the kit's parameters, held at 27 C, with no DC current."""
    if junction.model != "ddnwpsub":
        raise JunctionError(f"{junction.name}: no stand-in for {junction.model}")
    try:
        model = divider_body.island_junction(kit_name, junction.params["ab"] * 1e12, junction.params["pb"] * 1e6,
                                             junction.xd_um)
    except (divider_body.BodyError, KeyError) as error:
        raise JunctionError(f"{junction.name}: {error}") from error
    well, substrate = junction.nets
    lines = []
    for part, farad, grading, potential in (("area", model.area_farad, model.area_grading, model.area_potential),
                                            ("side", model.side_farad, model.side_grading, model.side_potential)):
        name = f"{junction.name}_{part}"
        lines += [f"D{name} {substrate} {well} {name} temp=27",
                  f".model {name} d (is=1e-30 cjo={farad:.6g} m={grading:.6g} vj={potential:.6g})"]
    return lines


def converges(xd_um, temp):
    """Whether the kit's ddnwpsub converges at temp for enclosure xd_um, by the scanned table.

    Between two scanned enclosures the narrower range of the two holds; past the last one, nothing is known.
    """
    known = sorted(CONVERGES)
    if xd_um > known[-1]:
        raise JunctionError(f"xd {xd_um:g} um is past the scanned enclosures (up to {known[-1]:g} um)")
    ranges = [CONVERGES[max(x for x in known if x <= xd_um)], CONVERGES[min(x for x in known if x >= xd_um)]]
    if None in ranges:
        return False
    return max(low for low, _ in ranges) <= temp <= min(high for _, high in ranges)


def from_device(device):
    """The junction of a ddnwpsub or isolbox device line of a netlist."""
    model = device.model.lower()
    terminals = JUNCTION_MODELS[model]
    if len(device.nets) != len(terminals):
        raise JunctionError(f"{device.name}: a {model} needs {len(terminals)} nets ({' '.join(terminals)})")
    from ..sim.spice import NetlistError, number
    try:
        params = {key: number(value) for key, value in device.params.items()}
    except NetlistError as error:
        raise JunctionError(f"{device.name}: {error}") from None
    return Junction(device.name, model, tuple(device.nets), params)


# Figures

def forward(sides, voltages):
    """Largest forward voltage over every side: (volts, side, point index)."""
    best = None
    for side in sides:
        across = _voltage(voltages, side.anode, side) - _voltage(voltages, side.cathode, side)
        index = int(np.argmax(across))
        if best is None or across[index] > best[0]:
            best = (float(across[index]), side, index)
    if best is None:
        raise JunctionError("no junction to judge")
    return best


def reverse(sides, voltages, temp):
    """Largest reverse voltage, and largest reverse voltage over breakdown at temp:
    ((volts, side, index), (ratio, volts, side, index))."""
    most, ratio = None, None
    for side in sides:
        across = _voltage(voltages, side.cathode, side) - _voltage(voltages, side.anode, side)
        index = int(np.argmax(across))
        if most is None or across[index] > most[0]:
            most = (float(across[index]), side, index)
        breakdown = side.breakdown(temp)
        if breakdown <= 0:
            raise JunctionError(f"{side.name}: breakdown {breakdown:.2f} V at {temp:g} C")
        share = float(across[index]) / breakdown
        if ratio is None or share > ratio[0]:
            ratio = (share, float(across[index]), side, index)
    if most is None:
        raise JunctionError("no junction to judge")
    return most, ratio


def _voltage(voltages, net, side):
    if net not in voltages:
        raise JunctionError(f"{side.name}: no voltage for net {net}")
    return np.asarray(voltages[net], dtype=float)


def verdict(forward_v, forward_name, ratio, reverse_v, reverse_name):
    """'PASS' or 'FAIL' with each limit broken and by how much."""
    broken = []
    if not (forward_v <= FORWARD_LIMIT_V):
        broken.append(f"{forward_name} forward {forward_v:.3f} V, {forward_v - FORWARD_LIMIT_V:.3f} V past "
                      f"{FORWARD_LIMIT_V:g} V")
    if not (ratio <= REVERSE_FRACTION):
        broken.append(f"{reverse_name} reverse {reverse_v:.2f} V is {100 * ratio:.1f} % of its breakdown, "
                      f"{100 * (ratio - REVERSE_FRACTION):.1f} points past {100 * REVERSE_FRACTION:g} %")
    return "FAIL " + "; ".join(broken) if broken else "PASS"


# Layout

@dataclass(frozen=True)
class Island:
    label: str
    area_um2: float
    perimeter_um: float
    xd_um: float
    where: tuple


def read_islands(gds, cell, ports=()):
    """The n-well islands of cell in gds, each named by the one text inside it; a tub is refused."""
    import klayout.db as kdb

    path = Path(gds)
    if not path.is_file():
        raise JunctionError(f"{gds}: no such layout")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise JunctionError(f"{gds}: cannot read the layout ({error})") from None
    top = layout.cell(cell)
    if top is None:
        raise JunctionError(f"{gds}: no cell {cell}")
    dbu = layout.dbu

    def region(name):
        index = layout.find_layer(*layers.gds(name))
        return kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index))

    # The kit's ntap1 draws nBuLay under its own NWell, which makes no tub. A tub is nBuLay under an NWell
    # hole, the isolated p-well of the kit's LVS deck.
    wells = region("NWell").merged()
    if not (region("nBuLay") & wells.holes()).is_empty():
        raise JunctionError(f"{gds}: an isolated p-well is drawn: tubs are not read yet")
    block = region("PWell.block").merged()
    texts = kdb.Texts()
    for name, purposes in layers.LAYERS.items():
        if "text" in purposes and name.startswith(("Metal", "TopMetal")):
            index = layout.find_layer(*purposes["text"])
            if index is None:
                continue
            texts += kdb.Texts(top.begin_shapes_rec(index))

    islands = []
    for polygon in wells.each():
        well = kdb.Region(polygon)
        box = polygon.bbox()
        where = (box.center().x * dbu, box.center().y * dbu)
        # a port's text may lie over an island where its wire crosses it, and names no island
        names = sorted({text.string for text in texts.interacting(well).each()} - set(ports))
        if not names:
            raise JunctionError(f"the n-well island at ({where[0]:.2f}, {where[1]:.2f}) um has no label")
        if len(names) > 1:
            raise JunctionError(f"the n-well island at ({where[0]:.2f}, {where[1]:.2f}) um holds labels "
                                f"{', '.join(names)}; one is needed")
        islands.append(Island(names[0], polygon.area() * dbu * dbu, polygon.perimeter() * dbu,
                              enclosure(well, block, dbu), where))
    return islands


def enclosure(well, block, dbu, reach_um=20.0):
    """Smallest enclosure of well by the PWell block in um: how far the block reaches past the well's edge all
    round, whether or not it also covers the well; 0 where any part of the edge meets no block."""
    low, high = 0, int(round(reach_um / dbu))
    while low < high:
        middle = (low + high + 1) // 2
        if (well.sized(middle) - well - block).is_empty():
            low = middle
        else:
            high = middle - 1
    return low * dbu


def base(net):
    """The net a piece of an extracted net belongs to, as Magic names pieces NET__*."""
    return net.split("__")[0].lower()


def match(islands, nets):
    """{island label: net of the netlist}, preferring the net named exactly as the label over its pieces."""
    found, taken = {}, {}
    for island in islands:
        exact = [net for net in nets if net.lower() == island.label.lower()]
        pieces = sorted(net for net in nets if base(net) == island.label.lower())
        if not exact and not pieces:
            raise JunctionError(f"label {island.label} of the n-well island at ({island.where[0]:.2f}, "
                                f"{island.where[1]:.2f}) um names no net of the netlist")
        net = (exact or pieces)[0]
        if base(net) in taken:
            raise JunctionError(f"net {net} is named by two n-well islands, at {taken[base(net)]} and "
                                f"({island.where[0]:.2f}, {island.where[1]:.2f}) um")
        taken[base(net)] = f"({island.where[0]:.2f}, {island.where[1]:.2f}) um"
        found[island.label] = net
    return found


def added(islands, nets, substrate="VSS"):
    """A ddnwpsub junction from each island's net to the substrate."""
    named = match(islands, nets)
    return [Junction(f"XJ{number}", "ddnwpsub", (named[island.label], substrate),
                     {"ab": island.area_um2 * 1e-12, "pb": island.perimeter_um * 1e-6, "xd": island.xd_um * 1e-6},
                     added=True)
            for number, island in enumerate(islands, 1)]


# Convergence scan of the kit's model

def scan_deck(xd_um, temp, analysis):
    lines = ["* ddnwpsub convergence", ".lib cornerDIO.lib dio_tt", f".temp {temp:g}",
             f"XJ island 0 ddnwpsub ab=636p pb=224u xd={xd_um:g}u",
             "VPIN pin 0 dc 0 pwl(0 16 1u 16 2u -3 5u -3 6u 16 9u 16)", "RPIN pin island 100k",
             ".control", {"op": "op", "dc": "dc VPIN -3 16 0.5", "tran": "tran 10n 9u"}[analysis],
             "print v(island)", ".endc", ".end", ""]
    return "\n".join(lines)


def runs_through(xd_um, temp, folder):
    for analysis in ("op", "dc", "tran"):
        try:
            ngspice.run(scan_deck(xd_um, temp, analysis), folder, limit_s=60)
        except ngspice.SimulationError:
            return False
        text = (Path(folder) / "run.out").read_text().lower()
        if any(word in text for word in ("aborted", "failed", "too small")):
            return False
    return True


def scan(xd_um, folder):
    """Coldest and hottest whole degree reached from 27 C, each way, before the first failure, or None."""
    ends = []
    if not runs_through(xd_um, TNOM, folder):
        return None
    for step, stop in ((-1, SCAN_LOWEST), (1, SCAN_HIGHEST)):
        reached = int(TNOM)
        while reached != stop and runs_through(xd_um, reached + step, folder):
            reached += step
        ends.append(reached)
    return tuple(ends)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bierail.checks.junctions")
    parser.add_argument("command", choices=["scan"])
    parser.add_argument("--xd", type=float, nargs="*", default=list(SCAN_XD_UM))
    parser.add_argument("--folder", default="build/junction_scan")
    args = parser.parse_args(argv)
    for xd in args.xd:
        found = scan(xd, args.folder)
        if found is None:
            print(f"ddnwpsub xd {xd:g} um does not converge at {TNOM:g} C", flush=True)
        else:
            print(f"ddnwpsub xd {xd:g} um converges from {found[0]} C to {found[1]} C", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())


def netlist_with_islands(netlist, cell, layout, temp, kit_name=KIT):
    """The netlist text with a junction on every n-well island of the layout: the kit's ddnwpsub, or its
    capacitance stand-in at a temperature where the kit's model does not converge."""
    from ..sim import spice
    from ..sim.spice import with_junctions
    try:
        subckt = spice.read(netlist)[cell]
    except KeyError:
        raise JunctionError(f"{netlist}: no subcircuit {cell}") from None
    nets = sorted({net for device in subckt.devices for net in device.nets})
    lines = []
    for junction in added(read_islands(layout, cell, subckt.ports), nets):
        lines += [junction.line(junction.nets[-1])] if converges(junction.xd_um, temp) else stand_in(junction, kit_name)
    return with_junctions(Path(netlist).read_text(), cell, lines, set())
