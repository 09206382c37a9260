# Terminal stress bench

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, ngspice, rawfile, spice

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
RESISTORS = {"rppd", "rhigh", "rsil"}
PIN_MIN, PIN_MAX, PIN_STEP = -3.0, 16.0, 0.5


class StressError(Exception):
    pass


@dataclass
class Pair:
    device: str
    first: str
    second: str
    body: bool = False


def classify(subckt):
    """Terminal pairs of every device, and the count of wiring capacitors left out."""
    pairs, capacitors = [], 0
    for device in subckt.devices:
        kind, model = device.kind, device.model.lower()
        if kind == "X" and model in MOS:
            if len(device.nets) != 4:
                raise StressError(f"{device.name}: a MOS device needs four nets")
            nets = device.nets
            pairs += [Pair(device.name, nets[i], nets[j]) for i in range(4) for j in range(i + 1, 4)]
        elif kind == "X" and model in RESISTORS:
            if len(device.nets) != 3:
                raise StressError(f"{device.name}: a {model} needs two ends and its substrate node")
            one, two, body = device.nets
            pairs.append(Pair(device.name, one, two))
            pairs += [Pair(device.name, end, body, body=True) for end in (one, two)]
        elif kind == "R" and not device.model:
            pairs.append(Pair(device.name, *device.nets))
        elif kind == "C" and not device.model:
            capacitors += 1
        else:
            raise StressError(f"{device.name}: cannot classify device ({kind} {device.model or 'no model'})")
    if not pairs:
        raise StressError(f"{subckt.name}: no device to stress")
    return pairs, capacitors


def worst(pairs, voltages, body=None):
    """Largest voltage over every pair, or over the body pairs alone (body True) or the others (body False):
    (volts, pair, point index)."""
    best = None
    for pair in pairs:
        if body is not None and pair.body != body:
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


def deck(cell, ports, nets, header, netlist, vdd):
    grid = f"{PIN_MIN:g} {PIN_MAX:g} {PIN_STEP:g}"
    supplies = [port for port in ("VDD", "VREFP") if port in ports]
    lines = [f"* {cell} stress grid", f".include {header}", f".include {netlist}",
             f"X1 {' '.join(SOURCES.get(port, port.lower()) for port in ports)} {cell}",
             "VH canh 0 0", "VL canl 0 0"]
    lines += [f"V{port} {SOURCES[port]} 0 0" for port in supplies]
    saved = sorted({SOURCES.get(net, net.lower()) if net in ports else f"x1.{net.lower()}" for net in nets} - {"0"})
    # Use KLU: Sparse 1.3 took 15 times longer on the extracted divider's grid, with equal voltages within 0.1 nV.
    lines += [".option klu", ".control", "set filetype=binary", "save " + " ".join(f"v({net})" for net in saved)]
    for state, level in (("powered", vdd), ("unpowered", 0.0)):
        lines += [f"alter V{port} dc={level:g}" for port in supplies]
        lines += [f"dc VH {grid} VL {grid}", f"write {state}.raw"]
    return "\n".join(lines + [".endc", ".end", ""])


def voltages(raw, subckt):
    """Net voltages of the cell, keyed by its own net names."""
    ground = np.zeros(len(raw["v(canh)"]))
    found = {}
    for net in {net for device in subckt.devices for net in device.nets}:
        top = SOURCES.get(net, net.lower()) if net in subckt.ports else f"x1.{net.lower()}"
        if net == "0" or top == "0":
            found[net] = ground
        elif f"v({top})" in raw:
            found[net] = raw[f"v({top})"]
        else:
            raise StressError(f"net {net}: ngspice saved no v({top})")
    return found


def run(cell, netlist, header, folder, vdd):
    cells = spice.read(netlist)
    if cell not in cells:
        raise StressError(f"{netlist}: no subcircuit {cell}")
    subckt = cells[cell]
    missing = [port for port in ("CANH", "CANL", "VSS") if port not in subckt.ports]
    if missing:
        raise StressError(f"{cell}: ports {missing} missing")
    pairs, capacitors = classify(subckt)
    print(f"stress: {cell}, {len(subckt.devices) - capacitors} devices, {len(pairs)} terminal pairs, "
          f"{capacitors} wiring capacitors left out (no device terminals)")

    nets = {net for device in subckt.devices for net in device.nets} | {"CANH", "CANL"}
    text = deck(cell, subckt.ports, nets, Path(header).resolve(), Path(netlist).resolve(), vdd)
    ngspice.run(text, folder, seed=int(os.environ.get("SIGNOFF_SEED") or 1))

    # Stack both supply states into one record of points
    states = []
    for state in ("powered", "unpowered"):
        raw = read_raw(Path(folder) / f"{state}.raw")
        states.append((state, raw, voltages(raw, subckt)))
    merged = {net: np.concatenate([found[net] for _, _, found in states]) for net in states[0][2]}
    canh = np.concatenate([raw["v(canh)"] for _, raw, _ in states])
    canl = np.concatenate([raw["v(canl)"] for _, raw, _ in states])
    size = len(states[0][1]["v(canh)"])
    expected = int(round((PIN_MAX - PIN_MIN) / PIN_STEP)) + 1
    if size != expected ** 2:
        raise StressError(f"the grid has {size} points, {expected ** 2} expected")

    results = {}
    for name, body in (("max_v", None), ("ends_max_v", False), ("res_body_max_v", True)):
        volts, pair, index = worst(pairs, merged, body)
        state = states[index // size][0]
        results[name] = volts
        print(f"{name} = {volts:.4f}")
        kind = {None: "pair", False: "end pair", True: "body"}[body]
        print(f"worst {kind}: {pair.device} {pair.first} to {pair.second}, "
              f"CANH {canh[index]:.2f} V, CANL {canl[index]:.2f} V, {state}")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bierail.stress")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise StressError(f"not run by signoff: {', '.join(missing)} unset")
        run(args.cell, os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"],
            Path(os.environ["SIGNOFF_DIR"]) / "grid", float(os.environ["SIGNOFF_VDD"]))
    except (StressError, kit.KitError, spice.NetlistError, ngspice.SimulationError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
