# Divider tap benches

import argparse
import sys
from pathlib import Path

import numpy as np

from .. import config, kit
from ..netlist import read_record
from ..sim import ngspice, rawfile
from ..sizing import divider as divider_sizing
from . import junctions

CELL = "canrx_divider"
INSTANCE = "X1 CANH CANL INH INL VREFP 0 canrx_divider"

# Bus edges: a 0.75 V step on each pin for the delays, -2 V to 7 V on both pins for the common-mode step
EDGE_NS = 5
BUS_LOW, BUS_HIGH = -2.0, 7.0

# Cap the internal time step at 0.2 ns, a 25th of an edge. Without the cap ngspice holds every step to the print
# step, which on the extracted divider took nine times as long for delays within 1 ps, skew within 0.3 ps and
# common-mode excursions within 0.03 mV (tt and ss_hot).
MAX_STEP = "0.2n"


def _deck(title, corner, netlist, load_pf, canh, canl, control, width_ns=195, period_ns=400):
    """The divider with its tap loads, VREFP at the corner's supply and a pulse from low to high on each pin."""
    lines = [f"* {title}", ngspice.header(corner), f".include {Path(netlist).resolve()}", INSTANCE]
    if load_pf:
        lines += [f"CH INH 0 {load_pf}p", f"CL INL 0 {load_pf}p"]
    lines.append(f"VREF VREFP 0 {corner.vdd}")
    for source, pin, (low, high) in (("VH", "CANH", canh), ("VL", "CANL", canl)):
        lines.append(f"{source} {pin} 0 pulse({low} {high} 20n {EDGE_NS}n {EDGE_NS}n {width_ns}n {period_ns}n)")
    return "\n".join(lines + [".option klu", ".control", *control, ".endc", ".end", ""])


def delays(corner, netlist, folder, load_pf):
    """Delay from the differential bus edge at 0.75 V to the tap crossing, each edge, in ns."""
    control = [f"tran 0.05n 420n 0 {MAX_STEP}", "let vid = v(canh)-v(canl)", "let dtap = v(inh)-v(inl)",
               "meas tran dominant trig vid val=0.75 rise=1 targ dtap val=0 rise=1",
               "meas tran recessive trig vid val=0.75 fall=1 targ dtap val=0 fall=1"]
    deck = _deck("divider tap delay", corner, netlist, load_pf, (2.5, 3.25), (2.5, 1.75), control)
    found = ngspice.run(deck, folder)
    return {edge: found[edge][0] * 1e9 for edge in ("dominant", "recessive")}


def skew(corner, netlist, folder, load_pf):
    """How much later INH crosses the middle of its swing than INL, both pins stepped together, in ns."""
    control = [f"tran 0.02n 200n 0 {MAX_STEP}",
               "let hmid = (v(inh)[0] + v(inh)[length(v(inh))-1]) / 2",
               "let lmid = (v(inl)[0] + v(inl)[length(v(inl))-1]) / 2",
               "meas tran tinh when v(inh)=hmid rise=1", "meas tran tinl when v(inl)=lmid rise=1",
               "let skew = tinh - tinl", "print skew"]
    found = ngspice.run(_deck("divider tap skew", corner, netlist, load_pf, (2.5, 3.25), (2.5, 3.25), control), folder)
    return found["skew"][0] * 1e9


def common_mode_step(corner, netlist, folder, load_pf, k):
    """Largest excursions of V(INH) - V(INL) beyond its settled values while both pins step from -2 V to 7 V and
    back in 5 ns, referred to the bus by 1/k, in mV: {edge: (toward dominant, toward recessive)}."""
    control = ["set filetype=binary", f"tran 0.02n 450n 0 {MAX_STEP}", "let dtap = v(inh)-v(inl)",
               "write cmstep.raw dtap v(canh)"]
    bus = (BUS_LOW, BUS_HIGH)
    ngspice.run(_deck("divider common-mode step", corner, netlist, load_pf, bus, bus, control, 200, 500), folder)
    plot = rawfile.read(Path(folder) / "cmstep.raw")[0]
    difference, pin = plot["dtap"], plot["v(canh)"]

    # Each edge runs until the next one starts. The islands move the settled difference with the common mode,
    # so an excursion counts only beyond the settled values before and after the edge.
    fall = int(np.nonzero(pin >= BUS_HIGH - 1e-9)[0][-1])
    found = {}
    for edge, window in (("rise", difference[:fall + 1]), ("fall", difference[fall:])):
        before, after = window[0], window[-1]
        above = window.max() - max(before, after)
        below = min(before, after) - window.min()
        found[edge] = (max(above, 0.0) / k * 1000, max(below, 0.0) / k * 1000)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bierail.checks.taps",
                                     description="tap delay, tap skew and common-mode step of a divider netlist")
    parser.add_argument("netlist")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--load-pf", type=float, default=0.35, help="capacitance on each tap (the sizing's 0.35 pF)")
    parser.add_argument("--limits", default="signoff/canrx.limits.toml")
    parser.add_argument("--record", default="design/canrx.sizing.json")
    parser.add_argument("--out", default="build/taps")
    parser.add_argument("--layout", help="the cell's GDS, to add the n-well island junctions that extraction leaves out")
    args = parser.parse_args(argv)
    try:
        spec = config.specification(args.limits)
        corner = spec.corner(args.corner)
        k = divider_sizing.divider_from_record(read_record(args.record)).k
        folder = Path(args.out)
        if args.layout:
            folder.mkdir(parents=True, exist_ok=True)
            with_islands = folder / "netlist.spice"
            with_islands.write_text(junctions.netlist_with_islands(args.netlist, CELL, args.layout, corner.temp))
            args.netlist = with_islands
        found = delays(corner, args.netlist, folder / "delay", args.load_pf)
        print(f"tap_delay_dominant_ns = {found['dominant']:.3f}")
        print(f"tap_delay_recessive_ns = {found['recessive']:.3f}")
        print(f"tap_skew_ns = {skew(corner, args.netlist, folder / 'skew', args.load_pf):.3f}")
        found = common_mode_step(corner, args.netlist, folder / "cmstep", args.load_pf, k)
        print(f"cm_step_dominant_mv = {max(dominant for dominant, _ in found.values()):.1f}")
        print(f"cm_step_recessive_mv = {max(recessive for _, recessive in found.values()):.1f}")
    except (config.ConfigError, kit.KitError, ngspice.SimulationError, rawfile.RawError,
            divider_sizing.SizingError, junctions.JunctionError) as error:
        print(f"taps: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
