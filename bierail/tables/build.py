# gm/ID table builder

import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .. import files, kit
from ..sim import ngspice, rawfile

CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-55.0, 27.0, 125.0)
VSB = (0.0, 0.5, 1.0, 1.5, 2.0)
VDS = (0.2, 0.3, 0.4, 0.5, 0.7, 1.0, 1.4, 1.9, 2.4, 2.9, 3.3)
VGS_STOP, VGS_STEP = 3.6, 0.025
LENGTHS = (0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0)

# Finger widths in um. The model scales its current factor with the finger width, so every width the sizing
# uses must be tabled; one instance of each width shares the deck's sources.
WIDTHS = (1.0, 2.0, 5.0, 10.0)

# Each device's instance prefix in the deck, its inner PSP instance and its shortest length
DEVICES = {
    "sg13_hv_nmos": {"instance": "xmn", "inner": "nsg13_hv_nmos", "lmin": 0.45},
    "sg13_hv_pmos": {"instance": "xmp", "inner": "nsg13_hv_pmos", "lmin": 0.40},
}

# Operating-point quantities saved from the PSP instance
SAVED = ("ids", "gm", "gds", "gmb", "cgg", "cgd", "cgsol", "cgdol", "lp_cgbov", "vth", "vdss")

# Stored quantities: the model's intrinsic cgg and cgd, and the totals with the gate-source, gate-drain and
# gate-bulk overlaps that a designer loads a node with
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cgg_intrinsic", "cgd_intrinsic", "vth", "vdsat")
PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cgg_intrinsic", "cgd_intrinsic")
AXES = ("widths", "temps", "lengths", "vsb", "vds", "vgs")

# Smallest fall of the threshold from -55 C to 125 C that shows the temperature took effect
VTH_SHIFT_MIN = 0.02

GENERATOR = "bierail tables"


class TableError(Exception):
    pass


def lengths(device):
    return (DEVICES[device]["lmin"],) + LENGTHS


def vgs_axis():
    return np.round(np.arange(0.0, VGS_STOP + VGS_STEP / 2, VGS_STEP), 6)


def instance(device, width_index):
    return f"{DEVICES[device]['instance']}{width_index}"


def vector(device, width_index, quantity):
    return f"@n.{instance(device, width_index)}.{DEVICES[device]['inner']}[{quantity}]"


def vectors():
    names = ["v(gn)"]
    for device in DEVICES:
        for width_index in range(len(WIDTHS)):
            names += [vector(device, width_index, quantity) for quantity in SAVED]
    return names


def netlist(corner):
    """Every device and finger width, gates, drains and bulks driven from one source each."""
    nmos, pmos = (lengths(device) for device in DEVICES)
    lines = [f"* gm/ID tables at corner {corner}",
             f".lib cornerMOShv.lib mos_{corner}",
             f".param lnmos={nmos[0]}u lpmos={pmos[0]}u"]
    for width_index, width in enumerate(WIDTHS):
        lines += [f"{instance('sg13_hv_nmos', width_index)} dn gn 0 bn sg13_hv_nmos w={width:g}u l={{lnmos}} ng=1 m=1",
                  f"{instance('sg13_hv_pmos', width_index)} dp gp 0 bp sg13_hv_pmos w={width:g}u l={{lpmos}} ng=1 m=1"]
    return lines + ["VG gn 0 0", "EGP gp 0 gn 0 -1",
                    "VD dn 0 0", "EDP dp 0 dn 0 -1",
                    "VB bn 0 0", "EBP bp 0 bn 0 -1"]


def sweep_commands(length_n, length_p, temps=TEMPS, vsb=VSB, vds=VDS):
    """Control lines for one length pair: every temperature, VSB and VDS, each with a gate sweep."""
    lines = [f"alterparam lnmos={length_n}u", f"alterparam lpmos={length_p}u", "reset",
             "save " + " ".join(vectors()), f"echo length {length_n}u {length_p}u"]

    # Step temperature after the reset, which restores the deck's own and drops the save list. Each sweep's plot is
    # destroyed once written, because ngspice slows down as the plots it holds pile up.
    lines += ["foreach temperature " + " ".join(f"{t:g}" for t in temps),
              "option temp=$temperature",
              "foreach vsb " + " ".join(f"{v:g}" for v in vsb),
              "alter VB dc=-$vsb",
              "foreach vds " + " ".join(f"{v:g}" for v in vds),
              "alter VD dc=$vds",
              f"dc VG 0 {VGS_STOP:g} {VGS_STEP:g}",
              "write tables.raw",
              "destroy all",
              "end", "end", "end"]
    return lines


def deck(corner):
    """One deck for a corner: every device swept together, every sweep appended to one rawfile."""
    lines = netlist(corner) + [".control", "set filetype=binary", "set appendwrite"]
    for length_n, length_p in zip(*(lengths(device) for device in DEVICES)):
        lines += sweep_commands(length_n, length_p)
    return "\n".join(lines + [".endc", ".end", ""])


def check_temperatures(output, expected):
    """The temperature of every analysis, as ngspice reports it."""
    found = [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-\d.]+)", output)]
    if found != expected:
        shown = sorted(set(found))
        raise TableError(f"ngspice ran {len(found)} sweeps at temperatures {shown}, "
                         f"{len(expected)} expected at {sorted(set(expected))}: the temperature step did not take effect")


def check_thresholds(device, table):
    """The threshold must fall with temperature at every width and length, or the temperature did not change."""
    column = int(np.argmin(np.abs(table["vgs"] - 1.2)))
    vds = int(np.argmin(np.abs(table["vds"] - 1.65)))
    threshold = table["vth"][:, :, :, 0, vds, column]
    fall = threshold[:, 0] - threshold[:, -1]
    if np.any(fall < VTH_SHIFT_MIN):
        raise TableError(f"{device}: the threshold did not move with temperature "
                         f"(it fell by {fall.min() * 1000:.1f} mV from {TEMPS[0]:g} C to {TEMPS[-1]:g} C, "
                         f"at least {VTH_SHIFT_MIN * 1000:.0f} mV expected)")


def shape():
    """Table axes in stored order: finger width, temperature, length, VSB, VDS and VGS."""
    return (len(WIDTHS), len(TEMPS), len(LENGTHS) + 1, len(VSB), len(VDS), len(vgs_axis()))


def empty():
    return {device: {name: np.empty(shape()) for name in QUANTITIES} for device in DEVICES}


def store(arrays, plot, index, where):
    """Put one gate sweep of every device and width at index (temperature, length, VSB, VDS)."""
    vgs = vgs_axis()
    if len(plot["v(gn)"]) != len(vgs) or not np.allclose(plot["v(gn)"], vgs, atol=1e-9):
        raise TableError(f"{where}: unexpected gate axis")
    for device in DEVICES:
        for width_index in range(len(WIDTHS)):
            saved = {}
            for quantity in SAVED:
                key = vector(device, width_index, quantity)
                if key not in plot:
                    raise TableError(f"{where}: ngspice saved no {key}")
                saved[quantity] = plot[key]

            # the intrinsic capacitances keep their sign, which is negative for cgd in saturation
            stored = {"id": np.abs(saved["ids"]), "gm": np.abs(saved["gm"]), "gds": np.abs(saved["gds"]),
                      "gmb": np.abs(saved["gmb"]), "vth": np.abs(saved["vth"]), "vdsat": np.abs(saved["vdss"]),
                      "cgg_intrinsic": saved["cgg"], "cgd_intrinsic": saved["cgd"],
                      "cgg": saved["cgg"] + saved["cgsol"] + saved["cgdol"] + saved["lp_cgbov"],
                      "cgd": saved["cgd"] + saved["cgdol"]}
            for name, values in stored.items():
                arrays[device][name][(width_index,) + index] = values


def finish(device, arrays):
    """Scale to one um of finger width, add the axes and check the temperature took effect."""
    table = dict(arrays)
    per_um = np.array(WIDTHS).reshape((-1,) + (1,) * (len(shape()) - 1))
    for name in PER_WIDTH:
        table[name] = table[name] / per_um

    # single precision halves the files and is far finer than the model's own accuracy
    for name in QUANTITIES:
        table[name] = table[name].astype(np.float32)
    table.update(widths=np.array(WIDTHS), temps=np.array(TEMPS), lengths=np.array(lengths(device)),
                 vsb=np.array(VSB), vds=np.array(VDS), vgs=vgs_axis())
    check_thresholds(device, table)
    return table


def build_corner(corner, folder, kit_name):
    """Run one corner, check it and stage its files; returns [(temporary, final path)]."""
    started = time.time()
    print(f"tables: corner {corner} started", flush=True)
    run_folder = Path(folder) / f"run_{corner}"
    ngspice.run(deck(corner), run_folder, kit_name=kit_name)
    temperatures, count, bias, drain = shape()[1:5]
    expected = [t for _ in range(count) for t in TEMPS for _ in range(bias * drain)]
    check_temperatures((run_folder / "run.out").read_text(), expected)
    plots = rawfile.read(run_folder / "tables.raw")
    if len(plots) != len(expected):
        raise TableError(f"corner {corner}: {len(plots)} sweeps in the rawfile, {len(expected)} expected")

    # sweeps come in the deck's order: length, temperature, VSB, VDS
    arrays = empty()
    for number, plot in enumerate(plots):
        length, rest = divmod(number, temperatures * bias * drain)
        temperature, rest = divmod(rest, bias * drain)
        store(arrays, plot, (temperature, length) + divmod(rest, drain), f"corner {corner}, sweep {number}")
    finished = {device: finish(device, arrays[device]) for device in DEVICES}
    staged = []
    try:
        for device, table in finished.items():
            staged.append(stage(folder, device, corner, kit_name, table))
    except BaseException:
        for partial, _ in staged:
            partial.unlink(missing_ok=True)
        raise
    print(f"tables: corner {corner} done in {time.time() - started:.1f} s", flush=True)
    return staged


def path(folder, device, corner):
    return Path(folder) / f"{device}_{corner}.npz"


def stage(folder, device, corner, kit_name, table, generator=GENERATOR):
    """Write one table under a temporary name in its folder; returns the temporary and the final path."""
    target = path(folder, device, corner)
    partial = files.partial(target)
    try:
        with open(partial, "wb") as stream:
            np.savez(stream, device=device, corner=corner, kit=kit_name, generator=generator, **table)
            stream.flush()
            os.fsync(stream.fileno())
    except BaseException:
        partial.unlink(missing_ok=True)
        raise
    return partial, target


def write(folder, device, corner, kit_name, table, generator=GENERATOR):
    """Write one table and rename it into place once complete."""
    partial, target = stage(folder, device, corner, kit_name, table, generator)
    os.replace(partial, target)
    return target


def default_jobs(count):
    """Workers for count corners: the cores this process may run on, at most one a corner."""
    return max(1, min(count, len(os.sched_getaffinity(0))))


def build(folder="build/gmid", corners=CORNERS, kit_name="ihp-sg13g2", jobs=None):
    """Build every corner's tables, one ngspice process a corner, and write one file a device and corner."""
    kit.models(kit_name)
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        raise TableError(f"unknown corners {unknown}; cornerMOShv.lib has {', '.join(CORNERS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob(".*.npz.*.partial"):
        stale.unlink()
    jobs = jobs or default_jobs(len(corners))
    print(f"tables: {len(corners)} corners, {jobs} at a time, {len(WIDTHS)} finger widths, {len(TEMPS)} temperatures, "
          f"{len(LENGTHS) + 1} lengths, {len(VSB)} source-bulk and {len(VDS)} drain-source voltages", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = [pool.submit(build_corner, corner, folder, kit_name) for corner in corners]
    staged = [pair for run in runs if not run.exception() for pair in run.result()]

    # rename only once every corner has passed its checks
    failed = [run.exception() for run in runs if run.exception()]
    if failed:
        for partial, _ in staged:
            partial.unlink(missing_ok=True)
        raise failed[0]
    for partial, target in staged:
        os.replace(partial, target)
    print(f"tables: wrote {len(staged)} files into {folder}", flush=True)
    return [target for _, target in staged]
