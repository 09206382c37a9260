# gm/ID charts

import math
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import tables

CORNER = "tt"
VSB = 0.0
VDS = 1.65
ID_FLOOR = 1e-12


def _curve(table, temperature, length, vsb, vds):
    """Indices of one length's sweep from the gm/ID peak upward, while gm/ID falls and the current is above the floor."""
    current = table["id"][temperature, length, vsb, vds]
    ratio = table["gm"][temperature, length, vsb, vds] / np.maximum(current, ID_FLOOR * 1e-6)
    valid = np.flatnonzero(current > ID_FLOOR)
    if valid.size == 0:
        return np.array([], dtype=int)
    start = valid[np.argmax(ratio[valid])]
    stop = start + 1
    while stop < len(ratio) and current[stop] > ID_FLOOR and ratio[stop] < ratio[stop - 1]:
        stop += 1
    return np.arange(start, stop)


def _load(folder, device):
    target = tables.path(folder, device, CORNER)
    if not target.is_file():
        raise tables.TableError(f"{target}: no gm/ID table for {device} at {CORNER}; "
                                f"build it with bierail tables --corners {CORNER} --out {folder}")
    with np.load(target) as stored:
        return {name: stored[name] for name in stored.files}


def _chart(table, device, temperature, target):
    vsb = int(np.argmin(np.abs(table["vsb"] - VSB)))
    vds = int(np.argmin(np.abs(table["vds"] - VDS)))
    figure = Figure(figsize=(7.5, 10), layout="constrained")
    FigureCanvasAgg(figure)
    density, gain, transit = figure.subplots(3, 1, sharex=True)

    # draw one curve per length
    for index, length in enumerate(table["lengths"]):
        points = _curve(table, temperature, index, vsb, vds)
        if points.size < 2:
            continue
        current = table["id"][temperature, index, vsb, vds, points]
        gm = table["gm"][temperature, index, vsb, vds, points]
        gds = table["gds"][temperature, index, vsb, vds, points]
        cgg = table["cgg"][temperature, index, vsb, vds, points]
        ratio = gm / current
        label = f"L = {length:g} um"
        density.plot(ratio, current, label=label)
        gain.plot(ratio, gm / gds, label=label)
        transit.plot(ratio, gm / (2 * math.pi * cgg) / 1e9, label=label)

    # label the axes
    density.set_yscale("log")
    density.set_ylabel("current density id/W (A/um)")
    gain.set_yscale("log")
    gain.set_ylabel("intrinsic gain gm/gds (V/V)")
    transit.set_yscale("log")
    transit.set_ylabel("transit frequency fT (GHz)")
    transit.set_xlabel("gm/ID (1/V)")
    for axis in (density, gain, transit):
        axis.grid(True, which="major", alpha=0.5)
        axis.grid(True, which="minor", alpha=0.15)
    density.legend(title="length", fontsize="small", ncols=2)
    figure.suptitle(f"{device}, {CORNER}, {table['temps'][temperature]:g} C, "
                    f"VSB = {table['vsb'][vsb]:g} V, VDS = {table['vds'][vds]:g} V")
    figure.savefig(target, dpi=110)


def draw(folder):
    """One chart a device and temperature at tt, written next to the tables; returns the paths."""
    folder = Path(folder)
    loaded = {device: _load(folder, device) for device in tables.DEVICES}
    written = []
    for device, table in loaded.items():
        for temperature, celsius in enumerate(table["temps"]):
            target = folder / f"{device}_{CORNER}_{celsius:g}C.png"
            _chart(table, device, temperature, target)
            print(f"charts: wrote {target}", flush=True)
            written.append(target)
    return written
