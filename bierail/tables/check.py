# gm/ID tables against single-device ngspice runs

import argparse
import bisect
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .. import kit
from ..sim import ngspice, rawfile
from . import build as tables
from . import lookup as gmid

KIT = "ihp-sg13g2"
VGS_STEP = 0.001

# Lowest gm/ID of the draw; the highest is the greatest peak among the grid points around the drawn bias
GM_ID_LOW = 5.0

# Figures scored at every point both the table and the device reach, as absolute errors
ERRORS = {"id_error_pct": ("id/W", "%"), "vgs_error_mv": ("VGS", "mV"), "gain_error_pct": ("gm/gds", "%"),
          "peak_error_pct": ("gm/ID peak", "%")}
GROUPS = ("tabled", "between")

# Targets at the tabled temperatures, on the absolute errors
TARGETS = {"id_error_pct": {"worst": 10.0}, "vgs_error_mv": {"worst": 15.0},
           "gain_error_pct": {"median": 3.0, "worst": 10.0}}


@dataclass(frozen=True)
class Bias:
    device: str
    corner: str
    temp: float
    length: float
    vds: float
    vsb: float
    width: float

    def shown(self):
        return (f"{self.device} {self.corner} {self.temp:g} C, L {self.length:g} um, W {self.width:g} um, "
                f"VSB {self.vsb:g} V, VDS {self.vds:g} V")


def _sign(device):
    return 1 if device.endswith("nmos") else -1


def _instance(bias):
    return (f"XM1 d g 0 b {bias.device} w={bias.width:g}u l={bias.length:g}u ng=1 m=1",
            f"@n.xm1.{tables.DEVICES[bias.device]['inner']}")


def sweep(bias, folder, kit_name=KIT):
    """One device alone, gate swept from 0 to 3.6 V in 1 mV steps; returns vgs, and id, gm and gds per um."""
    sign = _sign(bias.device)
    line, inner = _instance(bias)
    deck = "\n".join([
        f"* single {bias.device}", f".lib cornerMOShv.lib mos_{bias.corner}", f".temp {bias.temp:g}", line,
        f"VD d 0 {sign * bias.vds:g}", "VG g 0 0", f"VB b 0 {-sign * bias.vsb:g}",
        ".control", "set filetype=binary", f"save v(g) {inner}[ids] {inner}[gm] {inner}[gds]",
        f"echo {ngspice.MARKER} {bias.shown()}",
        f"dc VG 0 {sign * tables.VGS_STOP:g} {sign * VGS_STEP:g}", "write single.raw", ".endc", ".end", ""])
    ngspice.run(deck, folder, kit_name=kit_name)
    plot = rawfile.read(Path(folder) / "single.raw")[0]
    for quantity in ("ids", "gm", "gds"):
        if f"{inner}[{quantity}]" not in plot:
            raise rawfile.RawError(f"{folder}: the sweep saved no {inner}[{quantity}]")
    return {"vgs": np.abs(plot["v(g)"]), "id_per_um": np.abs(plot[f"{inner}[ids]"]) / bias.width,
            "gm_per_um": np.abs(plot[f"{inner}[gm]"]) / bias.width,
            "gds_per_um": np.abs(plot[f"{inner}[gds]"]) / bias.width}


def peak(curve):
    """Index of the gm/ID peak above the density floor, and gm/ID over the sweep."""
    ratio = curve["gm_per_um"] / np.maximum(curve["id_per_um"], 1e-30)
    usable = np.nonzero(curve["id_per_um"] > gmid.DENSITY_FLOOR)[0]
    if not len(usable):
        raise tables.TableError("the single device carries no current above the floor")
    return usable[0] + int(np.argmax(ratio[usable])), ratio


def at_gm_id(curve, gm_id):
    """VGS, current density and gm/gds where the sweep reaches gm_id on the strong-inversion side of its peak."""
    start, ratio = peak(curve)
    stop = start + 1
    while stop < len(ratio) and ratio[stop] < ratio[stop - 1]:
        stop += 1
    branch = np.arange(start, stop)[::-1]
    if not ratio[branch[0]] <= gm_id <= ratio[branch[-1]]:
        raise tables.TableError(f"the single device does not reach gm/ID {gm_id:g} "
                                f"({ratio[branch[0]]:.3g} to {ratio[branch[-1]]:.3g} per volt)")
    found = {"vgs": float(np.interp(gm_id, ratio[branch], curve["vgs"][branch])),
             "id_per_um": float(np.exp(np.interp(gm_id, ratio[branch], np.log(curve["id_per_um"][branch]))))}
    if "gds_per_um" in curve:
        gain = curve["gm_per_um"][branch] / np.maximum(curve["gds_per_um"][branch], 1e-30)
        found["gm_gds"] = float(np.exp(np.interp(gm_id, ratio[branch], np.log(gain))))
    return found


def capacitances(bias, vgs, folder, kit_name=KIT, frequency=1e6):
    """Cgg and Cgd of one device at a VGS from its AC gate current, in F per um of width."""
    sign = _sign(bias.device)
    line, _ = _instance(bias)
    omega = 2 * np.pi * frequency
    deck = "\n".join([
        f"* gate capacitance of a single {bias.device}", f".lib cornerMOShv.lib mos_{bias.corner}",
        f".temp {bias.temp:g}", line,
        f"VD d 0 dc {sign * bias.vds:g} ac 0", f"VG g 0 dc {sign * vgs:g} ac 1", f"VB b 0 {-sign * bias.vsb:g}",
        ".control", "save vg#branch",
        f"ac lin 1 {frequency:g} {frequency:g}", f"let cgg = -imag(vg#branch)/{omega:.9g}", "print cgg",
        "alter VG ac=0", "alter VD ac=1",
        f"ac lin 1 {frequency:g} {frequency:g}", f"let cgd = imag(vg#branch)/{omega:.9g}", "print cgd",
        ".endc", ".end", ""])
    found = ngspice.run(deck, folder, kit_name=kit_name)
    if "cgg" not in found or "cgd" not in found:
        raise ngspice.SimulationError(f"{folder}: the AC run printed no gate capacitance")
    return found["cgg"][0] / bias.width, found["cgd"][0] / bias.width


def errors(looked, simulated):
    """The table's VGS, current density and gm/gds against the single device's."""
    return {"vgs_error_mv": 1000 * (looked["vgs"] - simulated["vgs"]),
            "id_error_pct": 100 * (looked["id_per_um"] / simulated["id_per_um"] - 1),
            "gain_error_pct": 100 * (looked["gm_gds"] / simulated["gm_gds"] - 1)}


def compare(table_folder, bias, gm_id, folder, kit_name=KIT):
    """The table's operating point at gm_id against a single device at the same gm/ID."""
    table = gmid.Table.load(table_folder, bias.device, bias.corner)
    looked = table.at_gm_id(bias.temp, bias.length, bias.vds, bias.vsb, gm_id, bias.width)
    simulated = at_gm_id(sweep(bias, folder, kit_name), gm_id)
    return {"table_vgs": looked["vgs"], "table_id_per_um": looked["id_per_um"], "table_gm_gds": looked["gm_gds"],
            "spice_vgs": simulated["vgs"], "spice_id_per_um": simulated["id_per_um"],
            "spice_gm_gds": simulated["gm_gds"]} | errors(looked, simulated)


def neighbour_peaks(table, bias):
    """The gm/ID peak of every grid point around a bias, each scaled to the bias's absolute temperature."""
    column = table.width_index(bias.width)
    around = []
    for name, value in zip(gmid.BLENDED, (bias.temp, bias.length, bias.vsb, bias.vds)):
        axis = list(table.axes[name])
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise tables.TableError(f"{bias.shown()}: {gmid.ASKED[name]} {value:g} outside the table")
        index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
        around.append(sorted({index, index + 1} if value > axis[index] + 1e-9 else {index}))
    kelvin = bias.temp + gmid.ZERO_CELSIUS
    peaks = []
    for temp, length, vsb, vds in np.array(np.meshgrid(*around, indexing="ij")).reshape(4, -1).T:
        curve = table.curve((column, temp, length, vsb, vds))
        scale = (table.axes["temps"][temp] + gmid.ZERO_CELSIUS) / kelvin
        peaks.append(float(curve.figures["gm_id"][curve.branch[0]]) * scale)
    return min(peaks), max(peaks)


def draw(seed, count, widths=(5.0,)):
    """Random biases and gm/ID shares, the same for a given seed."""
    generator = np.random.default_rng(seed)
    drawn = []
    for _ in range(count):
        device = str(generator.choice(list(tables.DEVICES)))
        low = np.log(tables.DEVICES[device]["lmin"])
        bias = Bias(device=device, corner=str(generator.choice(tables.CORNERS)),
                    temp=round(float(generator.uniform(tables.TEMPS[0], tables.TEMPS[-1])), 1),
                    length=round(float(np.exp(generator.uniform(low, np.log(tables.LENGTHS[-1])))), 3),
                    vds=round(float(generator.uniform(tables.VDS[0], tables.VDS[-1])), 3),
                    vsb=round(float(generator.uniform(tables.VSB[0], tables.VSB[-1])), 3),
                    width=float(generator.choice(widths)))
        drawn.append((bias, float(generator.uniform(0, 1))))
    return drawn


def tabled(bias):
    """The same bias at the nearest tabled temperature."""
    return replace(bias, temp=min(tables.TEMPS, key=lambda temp: abs(temp - bias.temp)))


def score_one(table_folder, bias, share, folder, kit_name=KIT):
    """One drawn point: gm/ID at its share of the way from GM_ID_LOW to the highest neighbouring peak, the
    table's answer or refusal, and the single device's."""
    table = gmid.Table.load(table_folder, bias.device, bias.corner)
    lowest, highest = neighbour_peaks(table, bias)
    gm_id = round(GM_ID_LOW + share * (highest - GM_ID_LOW), 2)
    row = {"bias": bias, "gm_id": gm_id, "group": "tabled" if bias.temp in tables.TEMPS else "between",
           "neighbour_peaks": (lowest, highest)}

    # the device's peak against the blended one
    curve = sweep(bias, folder, kit_name)
    start, ratio = peak(curve)
    row["device_peak"] = float(ratio[start])
    row["table_peak"] = table.peak(bias.temp, bias.length, bias.vds, bias.vsb, bias.width)["gm_id"]
    row["peak_error_pct"] = 100 * (row["table_peak"] / row["device_peak"] - 1)

    # both answer, one refuses or both refuse
    try:
        looked = table.at_gm_id(bias.temp, bias.length, bias.vds, bias.vsb, gm_id, bias.width)
    except tables.TableError as error:
        looked, row["refused"] = None, str(error)
    try:
        simulated = at_gm_id(curve, gm_id)
    except tables.TableError as error:
        simulated, row["unreached"] = None, str(error)
    if looked and simulated:
        row |= errors(looked, simulated)
    elif looked:
        row["past_device_peak"] = True
    return row


def points(seed, count, widths=(5.0,)):
    """Each drawn bias at its nearest tabled temperature, then each at its own."""
    drawn = draw(seed, count, widths)
    return [(tabled(bias), share) for bias, share in drawn] + drawn


def score(table_folder, drawn, jobs, out, kit_name=KIT, report=None):
    """Score drawn (bias, share) points against single devices, each in a run folder of its own; returns the rows
    and hands each to report as it comes in."""
    out = Path(out)

    def one(item):
        number, (bias, share) = item
        return score_one(table_folder, bias, share, out / f"run_{number % jobs}_{number}", kit_name)

    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for row in pool.map(one, enumerate(drawn)):
            rows.append(row)
            if report:
                report(row)
    return rows


def past_targets(row):
    """The figures of one scored row whose error is past its worst target, as text."""
    return [f"{ERRORS[name][0]} {row[name]:+.2f} {ERRORS[name][1]} against {target['worst']:g} {ERRORS[name][1]}"
            for name, target in TARGETS.items() if name in row and abs(row[name]) > target["worst"]]


def summary(rows):
    """Per group of rows (tabled temperatures, between them): counts, and median and worst of every absolute error
    with the row of the worst."""
    found = {}
    for group in GROUPS:
        members = [row for row in rows if row.get("group") == group]
        if not members:
            continue
        scored = [row for row in members if "id_error_pct" in row]
        if not scored:
            raise tables.TableError(f"the table answered none of the {len(members)} drawn points {_named(group)}")
        figures = {"points": len(members), "scored": len(scored),
                   "refused": sum(1 for row in members if "refused" in row and "unreached" not in row),
                   "past_device_peak": sum(1 for row in members if row.get("past_device_peak")),
                   "beyond_both": sum(1 for row in members if "refused" in row and "unreached" in row)}
        for name in ERRORS:
            sample = scored if name != "peak_error_pct" else members
            values = [abs(row[name]) for row in sample]
            figures[name] = {"median": statistics.median(values), "worst": max(values),
                             "row": max(sample, key=lambda row: abs(row[name]))}
            figures[name]["past"] = [kind for kind, bound in TARGETS.get(name, {}).items()
                                     if group == "tabled" and figures[name][kind] > bound]
        found[group] = figures
    if not found:
        raise tables.TableError("no drawn points to summarise")
    return found


def _named(group):
    return "at the tabled temperatures" if group == "tabled" else "between the tabled temperatures"


def shown(row):
    """One line for a scored row."""
    text = f"{row['bias'].shown()}, gm/ID {row['gm_id']:g} (peaks: device {row['device_peak']:.2f}, table " \
           f"{row['table_peak']:.2f}, grid points {row['neighbour_peaks'][0]:.2f} to {row['neighbour_peaks'][1]:.2f})"
    if "id_error_pct" in row:
        return (f"{text}: id/W {row['id_error_pct']:+.2f} %, VGS {row['vgs_error_mv']:+.2f} mV, "
                f"gm/gds {row['gain_error_pct']:+.2f} %")
    if row.get("past_device_peak"):
        return f"{text}: answered past the device's peak"
    if "unreached" in row:
        return f"{text}: refused, past the device's peak too"
    return f"{text}: refused ({row['refused']})"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bierail.tables.check",
                                     description="score a random draw of gm/ID lookups against single devices")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--points", type=int, default=40, help="drawn biases, each scored at two temperatures")
    parser.add_argument("--widths", type=float, nargs="*", default=[5.0])
    parser.add_argument("--jobs", type=int, default=tables.default_jobs(8))
    parser.add_argument("--out", default="build/tables_check")
    args = parser.parse_args(argv)
    try:
        kit.models(KIT)
        print(f"score: seed {args.seed}, {args.points} biases at their nearest tabled temperature and at their own, "
              f"{args.jobs} at a time", flush=True)

        def report(row):
            past = past_targets(row) if row["group"] == "tabled" else []
            print(f"score: {shown(row)}" + (f", past the target ({', '.join(past)})" if past else ""), flush=True)

        rows = score(args.tables, points(args.seed, args.points, tuple(args.widths)), args.jobs, args.out,
                     report=report)
        found = summary(rows)
    except (kit.KitError, ngspice.SimulationError, rawfile.RawError, tables.TableError) as error:
        print(f"score: {error}", file=sys.stderr)
        return 1

    # one block a group: counts, then median and worst of each figure with the worst point
    for group, figures in found.items():
        print(f"score: {_named(group)}, {figures['points']} points: {figures['scored']} scored, "
              f"{figures['refused']} refused, {figures['past_device_peak']} answered past the device's peak, "
              f"{figures['beyond_both']} past both peaks")
        for name, (label, unit) in ERRORS.items():
            worst = figures[name]
            past = "".join(f", {kind} past its target of {TARGETS[name][kind]:g} {unit}" for kind in worst["past"])
            print(f"score:   {label} error median {worst['median']:.2f} {unit}, worst {worst['worst']:.2f} {unit} "
                  f"at {worst['row']['bias'].shown()}, gm/ID {worst['row']['gm_id']:g}{past}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
