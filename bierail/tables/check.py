# gm/ID tables against single-device ngspice runs

import argparse
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..sim import ngspice, rawfile
from . import build as tables
from . import lookup as gmid

KIT = "ihp-sg13g2"
VGS_STEP = 0.001

# Limits of the draw; gm/ID is drawn below the device's own peak at the drawn bias
GM_ID_LOW = 5.0
PEAK_SHARE = 0.9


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
    """One device alone, gate swept from 0 to 3.6 V in 1 mV steps; returns vgs, id and gm per um."""
    sign = _sign(bias.device)
    line, inner = _instance(bias)
    deck = "\n".join([
        f"* single {bias.device}", f".lib cornerMOShv.lib mos_{bias.corner}", f".temp {bias.temp:g}", line,
        f"VD d 0 {sign * bias.vds:g}", "VG g 0 0", f"VB b 0 {-sign * bias.vsb:g}",
        ".control", "set filetype=binary", f"save v(g) {inner}[ids] {inner}[gm]",
        f"dc VG 0 {sign * tables.VGS_STOP:g} {sign * VGS_STEP:g}", "write single.raw", ".endc", ".end", ""])
    ngspice.run(deck, folder, kit_name=kit_name)
    plot = rawfile.read(Path(folder) / "single.raw")[0]
    return {"vgs": np.abs(plot["v(g)"]), "id_per_um": np.abs(plot[f"{inner}[ids]"]) / bias.width,
            "gm_per_um": np.abs(plot[f"{inner}[gm]"]) / bias.width}


def peak(curve):
    """Index of the gm/ID peak above the density floor, and gm/ID over the sweep."""
    ratio = curve["gm_per_um"] / np.maximum(curve["id_per_um"], 1e-30)
    usable = np.nonzero(curve["id_per_um"] > gmid.DENSITY_FLOOR)[0]
    if not len(usable):
        raise tables.TableError("the single device carries no current above the floor")
    return usable[0] + int(np.argmax(ratio[usable])), ratio


def at_gm_id(curve, gm_id):
    """VGS and current density where the sweep reaches gm_id on the strong-inversion side of its peak."""
    start, ratio = peak(curve)
    stop = start + 1
    while stop < len(ratio) and ratio[stop] < ratio[stop - 1]:
        stop += 1
    branch = np.arange(start, stop)[::-1]
    if not ratio[branch[0]] <= gm_id <= ratio[branch[-1]]:
        raise tables.TableError(f"the single device does not reach gm/ID {gm_id:g} "
                                f"({ratio[branch[0]]:.3g} to {ratio[branch[-1]]:.3g} per volt)")
    return {"vgs": float(np.interp(gm_id, ratio[branch], curve["vgs"][branch])),
            "id_per_um": float(np.exp(np.interp(gm_id, ratio[branch], np.log(curve["id_per_um"][branch]))))}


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


def compare(table_folder, bias, gm_id, folder, kit_name=KIT):
    """The table's operating point at gm_id against a single device at the same gm/ID."""
    table = gmid.Table.load(table_folder, bias.device, bias.corner)
    looked = table.at_gm_id(bias.temp, bias.length, bias.vds, bias.vsb, gm_id, bias.width)
    simulated = at_gm_id(sweep(bias, folder, kit_name), gm_id)
    return {"table_vgs": looked["vgs"], "table_id_per_um": looked["id_per_um"],
            "spice_vgs": simulated["vgs"], "spice_id_per_um": simulated["id_per_um"],
            "vgs_error_mv": 1000 * (looked["vgs"] - simulated["vgs"]),
            "id_error_pct": 100 * (looked["id_per_um"] / simulated["id_per_um"] - 1)}


def draw(seed, count, widths=(5.0,), tabled_temps=False):
    """Random biases and gm/ID shares, the same for a given seed; tabled_temps moves each to the nearest tabled temperature."""
    generator = np.random.default_rng(seed)
    drawn = []
    for _ in range(count):
        device = str(generator.choice(list(tables.DEVICES)))
        low = np.log(tables.DEVICES[device]["lmin"])
        temp = round(float(generator.uniform(tables.TEMPS[0], tables.TEMPS[-1])), 1)
        if tabled_temps:
            temp = min(tables.TEMPS, key=lambda tabled: abs(tabled - temp))
        bias = Bias(device=device, corner=str(generator.choice(tables.CORNERS)), temp=temp,
                    length=round(float(np.exp(generator.uniform(low, np.log(tables.LENGTHS[-1])))), 3),
                    vds=round(float(generator.uniform(tables.VDS[0], tables.VDS[-1])), 3),
                    vsb=round(float(generator.uniform(tables.VSB[0], tables.VSB[-1])), 3),
                    width=float(generator.choice(widths)))
        drawn.append((bias, float(generator.uniform(0, 1))))
    return drawn


def score_one(table_folder, bias, share, folder, kit_name=KIT):
    curve = sweep(bias, folder, kit_name)
    start, ratio = peak(curve)
    gm_id = round(GM_ID_LOW + share * (PEAK_SHARE * ratio[start] - GM_ID_LOW), 2)
    simulated = at_gm_id(curve, gm_id)
    try:
        looked = gmid.Table.load(table_folder, bias.device, bias.corner).at_gm_id(
            bias.temp, bias.length, bias.vds, bias.vsb, gm_id, bias.width)
    except tables.TableError as error:
        return {"bias": bias, "gm_id": gm_id, "refused": str(error)}
    return {"bias": bias, "gm_id": gm_id, "vgs_error_mv": 1000 * (looked["vgs"] - simulated["vgs"]),
            "id_error_pct": 100 * (looked["id_per_um"] / simulated["id_per_um"] - 1)}


def score(table_folder, seed, count, jobs, out, widths=(5.0,), tabled_temps=False, kit_name=KIT):
    """Score a random draw of off-grid lookups; returns the rows."""
    drawn = draw(seed, count, widths, tabled_temps)
    out = Path(out)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        rows = list(pool.map(lambda item: score_one(table_folder, item[1][0], item[1][1],
                                                     out / f"run_{item[0] % jobs}_{item[0]}", kit_name),
                             enumerate(drawn)))
    return rows


def summary(rows):
    """Median and worst of the absolute errors over the rows the table answered."""
    answered = [row for row in rows if "refused" not in row]
    if not answered:
        raise tables.TableError("the table answered none of the drawn points")
    ids = [abs(row["id_error_pct"]) for row in answered]
    vgs = [abs(row["vgs_error_mv"]) for row in answered]
    return {"answered": len(answered), "refused": len(rows) - len(answered),
            "id_median_pct": statistics.median(ids), "id_worst_pct": max(ids),
            "vgs_median_mv": statistics.median(vgs), "vgs_worst_mv": max(vgs)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bierail.tables.check",
                                     description="score a random draw of gm/ID lookups against single devices")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--points", type=int, default=40)
    parser.add_argument("--widths", type=float, nargs="*", default=[5.0])
    parser.add_argument("--tabled-temps", action="store_true", help="draw only the tabled temperatures")
    parser.add_argument("--jobs", type=int, default=tables.default_jobs(8))
    parser.add_argument("--out", default="build/tables_check")
    args = parser.parse_args(argv)
    try:
        kit.models(KIT)
        rows = score(args.tables, args.seed, args.points, args.jobs, args.out, tuple(args.widths), args.tabled_temps)
        for row in rows:
            if "refused" in row:
                print(f"score: {row['bias'].shown()}, gm/ID {row['gm_id']:g}: refused ({row['refused']})")
            else:
                print(f"score: {row['bias'].shown()}, gm/ID {row['gm_id']:g}: "
                      f"id/W {row['id_error_pct']:+.1f} %, VGS {row['vgs_error_mv']:+.1f} mV")
        found = summary(rows)
    except (kit.KitError, ngspice.SimulationError, rawfile.RawError, tables.TableError) as error:
        print(f"score: {error}", file=sys.stderr)
        return 1
    print(f"score: seed {args.seed}, {found['answered']} points answered, {found['refused']} refused")
    print(f"score: id/W error median {found['id_median_pct']:.2f} %, worst {found['id_worst_pct']:.2f} %")
    print(f"score: VGS error median {found['vgs_median_mv']:.1f} mV, worst {found['vgs_worst_mv']:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
