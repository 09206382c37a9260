# Input stage against ngspice

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import gmid, ngspice
from .tables import TableError

# tolerances
GM_TOLERANCE = 0.10
OFFSET_TOLERANCE = 0.20
# Halving a pair's width at its own current moves its VGS by 17.1 mV at the least (the NMOS pair at sf_cold, 1.6 V,
# where it carries a few percent of its tail) and by 27 to 50 mV where a pair carries its full current, read from
# the gm/ID tables at the record's currents. The tolerance sits below half the least of those, so a pair drawn at
# half its width always fails. Each run reads those shifts again and fails if the tolerance is no longer below half.
VGS_TOLERANCE_V = 0.008
# a pair below this fraction of its largest current at the corner is off
OFF_FRACTION = 0.01

# benches
CELLS = ("canrx_bias", "canrx_input_stage")
AC_HZ = 1e6
AC_V = 0.5
SWEEP_STEP_V = 0.002
MONTE_CARLO_SEEDS = tuple(range(31, 43))
MONTE_CARLO_COPIES = 10
OFFSET_LEVELS_V = (-0.016, -0.008, 0.0, 0.008, 0.016)
OFFSET_STEP_V = 0.025
# The extracted cells hold a device a finger, and their Monte Carlo takes several times longer, so it runs three
# differential levels on the same 120 copies; 60 copies left about 9 % of noise on sigma, too much under the bound
EXTRACTED_SEEDS = MONTE_CARLO_SEEDS
EXTRACTED_LEVELS_V = (-0.016, 0.0, 0.016)
TYPICAL = "tt"

POINT_KEYS = ("tap_v", "pair_p_ua", "pair_n_ua", "vgs_p_v", "vgs_n_v", "gm_p_us", "gm_n_us", "gm_us")
CORNER_KEYS = ("switch_v", "bias_unit_ua", "tap_capacitance_ff")

# each pair: record key, one device's instance, its PSP device, its name in print
PAIRS = {"p": ("pair_p", "xmp1", "sg13_hv_pmos", "PMOS pair"),
         "n": ("pair_n", "xmn1", "sg13_hv_nmos", "NMOS pair")}


class VerifyError(Exception):
    pass


# record
def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"sizing record: {where} is {value!r}, not a number")
    return float(value)


def _table(parent, key, where):
    found = parent.get(key) if isinstance(parent, dict) else None
    if not isinstance(found, dict) or not found:
        raise VerifyError(f"sizing record: no {where}{key}; run bierail size input-stage")
    return found


def predictions(record, corners):
    """The input stage's devices and predictions from the sizing record, each checked to be a number."""
    section = _table(record, "input_stage", "")
    devices = _table(section, "devices", "input_stage.")
    found = _table(section, "predictions", "input_stage.")
    pairs = {}
    for key, *_ in PAIRS.values():
        device = _table(devices, key, "input_stage.devices.")
        pairs[key] = {name: _number(device.get(name), f"devices.{key}.{name}") for name in ("w_um", "l_um", "fingers")}
        pairs[key]["model"] = device.get("model")
    points = {}
    listed = _table(found, "points", "predictions.")
    for corner in corners:
        at_corner = _table(listed, corner, "predictions.points.")
        if len(at_corner) < 2:
            raise VerifyError(f"sizing record: predictions.points.{corner} holds {len(at_corner)} point")
        points[corner] = {}
        for vcm, values in at_corner.items():
            try:
                level = float(vcm)
            except ValueError:
                raise VerifyError(f"sizing record: predictions.points.{corner} has a point {vcm!r}") from None
            if not isinstance(values, dict):
                raise VerifyError(f"sizing record: predictions.points.{corner}.{vcm} is not a table")
            points[corner][level] = {key: _number(values.get(key), f"points.{corner}.{vcm}.{key}")
                                     for key in POINT_KEYS}
    per_corner = {}
    for key in CORNER_KEYS:
        values = _table(found, key, "predictions.")
        per_corner[key] = {corner: _number(values.get(corner), f"{key}.{corner}") for corner in corners}
    offsets = {}
    for vcm, value in _table(found, "offset_sigma_mv", "predictions.").items():
        try:
            offsets[float(vcm)] = _number(value, f"offset_sigma_mv.{vcm}")
        except ValueError:
            raise VerifyError(f"sizing record: offset_sigma_mv has a point {vcm!r}") from None
    currents = _table(found, "currents_ua", "predictions.")
    core = {corner: _number(_table(currents, corner, "predictions.currents_ua.").get("total"),
                            f"currents_ua.{corner}.total") for corner in corners}
    return {"pairs": pairs, "points": points, "offsets": offsets, "core_ua": core, **per_corner}


# judgements
def within_ratio(predicted, simulated, tolerance):
    """Simulated within a relative tolerance of a positive prediction."""
    if predicted <= 0 or not math.isfinite(simulated):
        return False
    return abs(simulated / predicted - 1) <= tolerance + 1e-12


def within_difference(predicted, simulated, tolerance):
    if not math.isfinite(simulated):
        return False
    return abs(simulated - predicted) <= tolerance + 1e-12


def is_off(current, full, fraction=OFF_FRACTION):
    return current < fraction * full


def farthest(rows, relative):
    """The row farthest from its prediction; on a tie the first in sorted order."""
    if not rows:
        return None

    def distance(row):
        if not relative:
            return abs(row.simulated - row.predicted)
        return abs(row.simulated / row.predicted - 1) if row.predicted else math.inf
    return max(sorted(rows, key=lambda row: (row.corner, row.vcm if row.vcm is not None else 0.0)), key=distance)


@dataclass
class Row:
    corner: str
    vcm: float
    figure: str
    unit: str
    predicted: float
    simulated: float
    judged: str        # "ratio", "difference", or "" for a figure that is only reported
    tolerance: float = 0.0
    skipped: str = ""

    @property
    def passed(self):
        if self.skipped or not self.judged:
            return True
        if self.judged == "ratio":
            return within_ratio(self.predicted, self.simulated, self.tolerance)
        return within_difference(self.predicted, self.simulated, self.tolerance)

    def comparison(self):
        if self.skipped:
            return "skipped"
        if self.judged == "difference" or (not self.judged and self.unit in ("V", "mV")):
            scale = 1e3 if self.unit == "V" else 1.0
            return f"{(self.simulated - self.predicted) * scale:+.1f} mV"
        return f"x{self.simulated / self.predicted:.3f}" if self.predicted else "-"

    def verdict(self):
        if self.skipped:
            return "skipped, off"
        if not self.judged:
            return "reported"
        return "ok" if self.passed else "FAIL"


# decks
def _includes(cells):
    return [f".include {Path(cells).resolve() / (cell + '.spice')}" for cell in CELLS]


def _parameter(instance, device, figure):
    """A figure of the kit subcircuit's inner PSP device."""
    return f"@n.{instance}.n{device}[{figure}]"


def _operating(name, instance, device, figure):
    return f"let {name} = {_parameter(instance, device, figure)}"


def corner_deck(corner, cells, taps, sweep, extracted=False):
    """Operating point, gate admittance and differential output current at each tap voltage, then a sweep of the
    tap common mode for the voltage where the pairs carry equal currents. An extracted netlist has lost the
    devices' names, so on it the deck reads the ports only."""
    vdd = corner.vdd
    lines = [f"* input stage against its predictions at {corner.name}", ngspice.header(corner), *_includes(cells),
             f"VDD VDD 0 {vdd:g}",
             "XB VDD 0 VBN VBP VCN VCP VSW canrx_bias",
             "XI INH INL OUTH OUTL VDD 0 VBN VBP VCN VCP VSW canrx_input_stage",
             f"VCM cm 0 {taps[0]:g}",
             f"VH INH cm dc 0 ac {AC_V:g}", f"VL INL cm dc 0 ac {AC_V:g} 180",
             f"VOH OUTH 0 {vdd / 2:g}", f"VOL OUTL 0 {vdd / 2:g}",
             ".control",
             "foreach tap " + " ".join(f"{tap:.6g}" for tap in taps),
             "alter VCM dc=$tap",
             "op"]
    names = []
    if not extracted:
        for side, (_, instance, device, _) in PAIRS.items():
            for figure in ("gm", "ids", "vgs"):
                lines.append(_operating(f"{figure}_{side}", f"xi.{instance}", device, figure))
                names.append(f"{figure}_{side}")
        lines.append(_operating("ids_bias", "xb.xmb1", "sg13_hv_nmos", "ids"))
        names.append("ids_bias")
    lines += ["let v_switch = v(vsw)", "let i_vdd = -i(vdd)",
              "print " + " ".join(names + ["v_switch", "i_vdd"]),
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              "let y_real = real(i(vh))", "let y_imag = imag(i(vh))",
              f"let gm_out = real(i(vol) - i(voh)) / {2 * AC_V:g}",
              "print y_real y_imag gm_out",
              "end"]
    if extracted:
        return "\n".join(lines + [".endc", ".end", ""])

    # equal pair currents along the common mode
    p_ids, n_ids = (_parameter(f"xi.{instance}", device, "ids") for _, instance, device, _ in PAIRS.values())
    lines += [f"save {p_ids} {n_ids}",
              f"dc VCM {sweep[0]:.4f} {sweep[1]:.4f} {SWEEP_STEP_V:g}",
              f"let share = abs({p_ids}) - abs({n_ids})",
              "meas dc tap_switch when share=0",
              ".endc", ".end", ""]
    return "\n".join(lines)


def monte_carlo(extracted=False):
    """The seeds and differential levels of the offset Monte Carlo."""
    return (EXTRACTED_SEEDS, EXTRACTED_LEVELS_V) if extracted else (MONTE_CARLO_SEEDS, OFFSET_LEVELS_V)


def offset_deck(corner, cells, taps, copies, levels=OFFSET_LEVELS_V):
    """Copies of bias and input stage with the kit's mismatch on shared ideal taps, each holding its outputs
    at VDD/2. The tap common mode is swept at a few differential voltages and each copy's differential output
    current written out, for the differential voltage that zeroes it."""
    vdd = corner.vdd
    # ngspice.run puts the seed into the deck, where the mismatch draws at parse time take it
    lines = [f"* input stage offset, {copies} mismatch copies at {corner.name}",
             ngspice.header(corner, mismatch=True), *_includes(cells), f"VDD VDD 0 {vdd:g}",
             f"VCM cm 0 {taps[0]:g}", "VD vd 0 0", "EH INH cm vd 0 0.5", "EL INL cm vd 0 -0.5"]
    for copy in range(copies):
        lines += [f"XB{copy} VDD 0 VBN{copy} VBP{copy} VCN{copy} VCP{copy} VSW{copy} canrx_bias",
                  f"XI{copy} INH INL OUTH{copy} OUTL{copy} VDD 0 VBN{copy} VBP{copy} VCN{copy} VCP{copy} VSW{copy} "
                  "canrx_input_stage",
                  f"VOH{copy} OUTH{copy} 0 {vdd / 2:g}", f"VOL{copy} OUTL{copy} 0 {vdd / 2:g}"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii"]
    differences = " ".join(f"i(voh{copy})-i(vol{copy})" for copy in range(copies))
    for index, level in enumerate(levels):
        # fine steps carry each operating point to the next, which the extracted cells' fingers need most
        lines += [f"alter VD dc={level:g}", f"dc VCM {min(taps) - 0.01:.4f} {max(taps) + 0.01:.4f} {OFFSET_STEP_V:g}",
                  f"wrdata level{index}.txt {differences}"]
    lines += ["echo offset sweeps written", ".endc", ".end", ""]
    return "\n".join(lines)


def zero_crossings(levels, currents):
    """The differential voltage where each copy's differential current crosses zero, by linear interpolation
    between the swept levels; a copy that does not cross inside them fails."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    found = []
    for row in currents:
        signs = np.sign(row)
        crossings = np.nonzero(signs[:-1] * signs[1:] <= 0)[0]
        if len(crossings) != 1 or not np.all(np.isfinite(row)):
            raise VerifyError(f"a copy's differential current crosses zero {len(crossings)} times between "
                              f"{levels[0] * 1e3:g} and {levels[-1] * 1e3:g} mV")
        index = crossings[0]
        found.append(levels[index] - row[index] * (levels[index + 1] - levels[index]) / (row[index + 1] - row[index]))
    return np.array(found)


# runs
def _values(found, name, count, where):
    values = found.get(name, [])
    if len(values) < count:
        raise VerifyError(f"{where}: ngspice printed {len(values)} values of {name}, {count} expected")
    return values[:count]


def simulate_corner(corner, cells, taps, folder, extracted=False):
    sweep = (min(taps) - 0.2, max(taps) + 0.2)
    found = ngspice.run(corner_deck(corner, cells, taps, sweep, extracted), folder, limit_s=120)
    count = len(taps)
    where = f"{corner.name} deck"
    names = ["v_switch", "i_vdd", "y_real", "y_imag", "gm_out"]
    if not extracted:
        names += [f"{figure}_{side}" for side in PAIRS for figure in ("gm", "ids", "vgs")] + ["ids_bias"]
    result = {name: _values(found, name, count, where) for name in names}
    if not extracted:
        result["tap_switch"] = _values(found, "tap_switch", 1, where)[0]
    return result


def simulate_offsets(corner, cells, taps, folder, seed, copies, levels=OFFSET_LEVELS_V):
    """Offsets in V, one row a copy and one column a tap voltage."""
    ngspice.run(offset_deck(corner, cells, taps, copies, levels), folder, seed=seed, limit_s=600)
    currents = []
    for index in range(len(levels)):
        path = Path(folder) / f"level{index}.txt"
        try:
            data = np.loadtxt(path, skiprows=1, ndmin=2)
        except (OSError, ValueError) as error:
            raise VerifyError(f"offset deck, seed {seed}: unreadable {path.name} ({error})") from error
        if data.shape[1] != copies + 1 or len(data) < 2:
            raise VerifyError(f"offset deck, seed {seed}: {path.name} holds {data.shape} values, "
                              f"{copies + 1} columns expected")
        currents.append(np.array([np.interp(taps, data[:, 0], data[:, 1 + copy]) for copy in range(copies)]))
    # currents[level][copy][tap] to one crossing per copy and tap
    stacked = np.stack(currents, axis=-1)
    return np.array([zero_crossings(levels, stacked[:, tap, :]) for tap in range(len(taps))]).T


# halving a pair
def halving_shifts(expected, spec, tables):
    """The least VGS shift, over each pair's conducting points and corners, that halving the pair's width at its
    predicted current gives in the gm/ID tables; with the point where it is least."""
    from .sizing import input_stage
    least = (math.inf, "")
    for corner_name, points in expected["points"].items():
        corner = spec.corner(corner_name)
        for side, (key, _, model, label) in PAIRS.items():
            device = expected["pairs"][key]
            try:
                table = gmid.Table.load(tables, model, corner.process)
            except TableError as error:
                raise VerifyError(f"the VGS tolerance is read from the gm/ID tables: {error}") from error
            full = max(point[f"pair_{side}_ua"] for point in points.values())
            finger = device["w_um"] / device["fingers"]
            for vcm, point in points.items():
                current = point[f"pair_{side}_ua"] * 1e-6 / 2
                if is_off(point[f"pair_{side}_ua"], full):
                    continue
                vsb = max(point["tap_v"] - point["vgs_n_v"], 0.0) if side == "n" else 0.0
                try:
                    vgs = [table.point("id_per_um", current / width, corner.temp, device["l_um"],
                                       input_stage.PAIR_VDS, min(vsb, 2.0), finger)["vgs"]
                           for width in (device["w_um"], device["w_um"] / 2)]
                except TableError:
                    continue
                shift = vgs[1] - vgs[0]
                if shift < least[0]:
                    least = (shift, f"{label} at {corner_name}, {vcm:g} V")
    if not math.isfinite(least[0]):
        raise VerifyError("no conducting point of either pair lies inside the gm/ID tables")
    return least


# comparison
def compare(expected, simulated, offsets, extracted=False):
    """Every row of the table: predictions against the runs."""
    rows = []
    for corner_name, points in expected["points"].items():
        found = simulated[corner_name]
        levels = sorted(points)
        full = {side: max(point[f"pair_{side}_ua"] for point in points.values()) for side in PAIRS}
        for index, vcm in enumerate(levels):
            point = points[vcm]
            rows.append(Row(corner_name, vcm, "summed gm at the outputs", "uS", point["gm_us"],
                            abs(found["gm_out"][index]) * 1e6, "ratio", GM_TOLERANCE))
            if extracted:
                continue
            for side, (_, _, _, label) in PAIRS.items():
                predicted_ua = point[f"pair_{side}_ua"]
                simulated_ua = 2 * abs(found[f"ids_{side}"][index]) * 1e6
                skipped = ""
                if is_off(predicted_ua, full[side]) or is_off(simulated_ua, full[side]):
                    skipped = (f"{label} off, {predicted_ua:.3g} uA predicted and {simulated_ua:.3g} uA simulated "
                               f"against {full[side]:.3g} uA full; its gm and VGS mean nothing")
                elif point[f"gm_{side}_us"] <= 0:
                    skipped = (f"{label} predicted off (gm 0): its {predicted_ua:.3g} uA lie below the tables' "
                               f"lowest density, where the record's VGS is no reading")
                rows.append(Row(corner_name, vcm, f"{label} gm", "uS", point[f"gm_{side}_us"],
                                abs(found[f"gm_{side}"][index]) * 1e6, "ratio", GM_TOLERANCE, skipped))
                rows.append(Row(corner_name, vcm, f"{label} VGS", "V", point[f"vgs_{side}_v"],
                                abs(found[f"vgs_{side}"][index]), "difference", VGS_TOLERANCE_V, skipped))
            summed = sum(abs(found[f"gm_{side}"][index]) for side in PAIRS) * 1e6
            rows.append(Row(corner_name, vcm, "summed gm", "uS", point["gm_us"], summed, "ratio", GM_TOLERANCE))

        # per corner
        if not extracted:
            rows.append(Row(corner_name, None, "bias current, XMB1", "uA", expected["bias_unit_ua"][corner_name],
                            abs(found["ids_bias"][0]) * 1e6, ""))
        rows.append(Row(corner_name, None, "switch reference VSW", "V", expected["switch_v"][corner_name],
                        found["v_switch"][0], ""))
        rows.append(Row(corner_name, None, "core current from VDD, largest", "uA", expected["core_ua"][corner_name],
                        max(found["i_vdd"]) * 1e6, ""))
        if not extracted:
            rows.append(Row(corner_name, None, "tap at equal pair currents vs switch_v", "V",
                            expected["switch_v"][corner_name], found["tap_switch"], ""))
        capacitance = []
        for real, imaginary in zip(found["y_real"], found["y_imag"]):
            if abs(real) > 0.1 * abs(imaginary):
                raise VerifyError(f"{corner_name}: the tap admittance at {AC_HZ:g} Hz is not capacitive "
                                  f"({real:.3g} + j{imaginary:.3g} S)")
            capacitance.append(abs(imaginary) / (2 * math.pi * AC_HZ * AC_V) * 1e15)
        rows.append(Row(corner_name, None, "tap capacitance, largest", "fF",
                        expected["tap_capacitance_ff"][corner_name], max(capacitance), ""))

    # offset at the typical corner
    if offsets is not None:
        levels = sorted(expected["points"][TYPICAL])
        for index, vcm in enumerate(levels):
            if vcm not in expected["offsets"]:
                raise VerifyError(f"sizing record: no offset_sigma_mv at {vcm:g} V")
            sigma = float(np.std(offsets[:, index], ddof=1)) * 1e3
            rows.append(Row(TYPICAL, vcm, "offset sigma", "mV", expected["offsets"][vcm], sigma, "ratio",
                            OFFSET_TOLERANCE))
            rows.append(Row(TYPICAL, vcm, "offset mean", "mV", 0.0, float(np.mean(offsets[:, index])) * 1e3, ""))
    return rows


def table(rows):
    lines = [f"{'corner':<8} {'vcm V':>6}  {'figure':<40} {'predicted':>11} {'simulated':>11}  {'compare':>10}  verdict"]
    for row in rows:
        vcm = "" if row.vcm is None else f"{row.vcm:g}"
        unit = row.unit
        lines.append(f"{row.corner:<8} {vcm:>6}  {row.figure + ', ' + unit:<40} {row.predicted:>11.5g} "
                     f"{row.simulated:>11.5g}  {row.comparison():>10}  {row.verdict()}")
    return "\n".join(lines)


def summary(rows):
    """Each figure's farthest row, and a line for each figure that failed."""
    lines, failures = [], []
    figures = []
    for row in rows:
        if row.figure not in figures:
            figures.append(row.figure)
    for figure in figures:
        judged = [row for row in rows if row.figure == figure and not row.skipped]
        skipped = sum(1 for row in rows if row.figure == figure and row.skipped)
        relative = judged and (judged[0].judged == "ratio" or (not judged[0].judged and judged[0].unit not in
                                                                ("V", "mV")))
        worst = farthest(judged, relative)
        if worst is None:
            lines.append(f"{figure}: every point skipped")
            continue
        where = worst.corner + (f" {worst.vcm:g} V" if worst.vcm is not None else "")
        note = f", {skipped} skipped as off" if skipped else ""
        lines.append(f"{figure}: farthest {worst.comparison()} at {where}, {len(judged)} compared{note}")
        failed = [row for row in judged if not row.passed]
        if failed:
            bound = f"{worst.tolerance * 100:g} %" if worst.judged == "ratio" else f"{worst.tolerance * 1e3:g} mV"
            failures.append(f"failed: {figure}, {len(failed)} of {len(judged)} points past {bound}, "
                            f"farthest {worst.comparison()} at {where}")
    return lines, failures


def verify(spec, record, cells, folder, tables="build/gmid", jobs=2, offsets=True, extracted=False):
    """Print the comparison and return the failure lines, empty when every judged figure is within bounds."""
    corners = sorted(corner.name for corner in spec.corners)
    if TYPICAL not in corners:
        raise VerifyError(f"the specification has no {TYPICAL} corner for the offset Monte Carlo")
    expected = predictions(record, corners)
    for cell in CELLS:
        if not (Path(cells) / f"{cell}.spice").is_file():
            raise VerifyError(f"{Path(cells) / cell}.spice: no netlist; run bierail netlist")

    # VGS tolerance against a halved pair, where the pairs' VGS can be read
    failures = []
    if not extracted:
        shift, where = halving_shifts(expected, spec, tables)
        print(f"verify: halving a pair's width moves its VGS by {shift * 1e3:.1f} mV at the least ({where}); "
              f"VGS tolerance {VGS_TOLERANCE_V * 1e3:g} mV")
        if VGS_TOLERANCE_V >= shift / 2:
            failures.append(f"failed: the VGS tolerance {VGS_TOLERANCE_V * 1e3:g} mV is not below half the "
                            f"halving shift, {shift * 1e3 / 2:.1f} mV")
    else:
        print("verify: extracted netlists name no devices, so each pair's gm and VGS, the bias current and the "
              "equal-current tap are left out; the summed gm is read at the outputs")

    folder = Path(folder)
    taps = {name: [expected["points"][name][vcm]["tap_v"] for vcm in sorted(expected["points"][name])]
            for name in corners}
    simulated, samples = {}, []
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(simulate_corner, spec.corner(name), cells, taps[name], folder / name, extracted)
                for name in corners}
        seeds, levels = monte_carlo(extracted)
        mismatch = [pool.submit(simulate_offsets, spec.corner(TYPICAL), cells, taps[TYPICAL],
                                folder / f"offset_{seed}", seed, MONTE_CARLO_COPIES, levels)
                    for seed in seeds] if offsets else []
        for name, run in runs.items():
            simulated[name] = run.result()
            print(f"verify: {name} deck done, {len(taps[name])} common-mode points, "
                  f"{time.monotonic() - started:.0f} s")
        for run in mismatch:
            samples.append(run.result())
        if mismatch:
            print(f"verify: offset Monte Carlo done, {sum(len(s) for s in samples)} copies at {TYPICAL}, "
                  f"seeds {', '.join(str(seed) for seed in seeds)}, {time.monotonic() - started:.0f} s")
    rows = compare(expected, simulated, np.vstack(samples) if samples else None, extracted)
    print(table(rows))
    print("skipped points:")
    for row in rows:
        if row.skipped and row.figure.endswith("gm"):
            print(f"  {row.corner} {row.vcm:g} V: {row.skipped}")
    print("the record predicts only the switch reference VSW (switch_v): VSW is compared with it"
          + ("" if extracted else ", and the tap voltage where the pairs carry equal currents is printed against it "
             "for reference"))
    lines, judged_failures = summary(rows)
    print("\n".join(lines))
    return failures + judged_failures
