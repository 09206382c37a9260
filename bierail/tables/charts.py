# gm/ID charts

from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from . import build as tables
from . import lookup as gmid

CORNER = "tt"
VSB = 0.0
VDS = 1.4


def _chart(table, temperature, width, target):
    axes = table.axes
    vsb = int(np.argmin(np.abs(axes["vsb"] - VSB)))
    vds = int(np.argmin(np.abs(axes["vds"] - VDS)))
    column = table.width_index(width)
    figure = Figure(figsize=(7.5, 10), layout="constrained")
    FigureCanvasAgg(figure)
    density, gain, transit = figure.subplots(3, 1, sharex=True)

    # draw one curve per length over its strong-inversion branch
    for index, length in enumerate(axes["lengths"]):
        curve = table.curve((column, temperature, index, vsb, vds))
        if len(curve.branch) < 2:
            continue
        figures = {name: values[curve.branch] for name, values in curve.figures.items()}
        label = f"L = {length:g} um"
        density.plot(figures["gm_id"], figures["id_per_um"], label=label)
        gain.plot(figures["gm_id"], figures["gm_gds"], label=label)
        transit.plot(figures["gm_id"], figures["ft_hz"] / 1e9, label=label)

    # label the axes
    density.set_yscale("log")
    density.set_ylabel("current density id/W (A/um)")
    gain.set_yscale("log")
    gain.set_ylabel("intrinsic gain gm/gds (V/V)")
    transit.set_yscale("log")
    transit.set_ylabel("transit frequency fT, overlaps included (GHz)")
    transit.set_xlabel("gm/ID (1/V)")
    for axis in (density, gain, transit):
        axis.grid(True, which="major", alpha=0.5)
        axis.grid(True, which="minor", alpha=0.15)
    density.legend(title="length", fontsize="small", ncols=2)
    figure.suptitle(f"{table.device}, {CORNER}, {axes['temps'][temperature]:g} C, finger width {width:g} um, "
                    f"VSB = {axes['vsb'][vsb]:g} V, VDS = {axes['vds'][vds]:g} V")
    figure.savefig(target, dpi=110)


def draw(folder, widths=tables.WIDTHS):
    """One chart a device, temperature and finger width at tt, written next to the tables; returns the paths."""
    folder = Path(folder)
    loaded = [gmid.Table.load(folder, device, CORNER) for device in tables.DEVICES]
    written = []
    for table in loaded:
        for width in widths:
            for temperature, celsius in enumerate(table.axes["temps"]):
                target = folder / f"{table.device}_{CORNER}_{celsius:g}C_w{width:g}um.png"
                _chart(table, temperature, width, target)
                print(f"charts: wrote {target}", flush=True)
                written.append(target)
    return written
