# Input stage against ngspice

import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..sim import ngspice
from ..tables import lookup as gmid
from ..tables.build import TableError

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
# The schematic's pair currents lie 6.2 % under to 2.7 % over the record wherever a pair conducts, because the
# tables read the tail a few percent high and the handover shifts with it.
PAIR_CURRENT_TOLERANCE = 0.15
# The schematic draws 2.9 % less to 1.2 % more than the record's core current, and the extracted stage up to 5.0 %
# less (ss_hot).
CORE_CURRENT_TOLERANCE = 0.10
# XMB1 reads 3.4 % under to 0.2 % over the record on the schematic. The extracted cell runs 2.8 % under the
# schematic at tt, 4.9 % under the record.
BIAS_CURRENT_TOLERANCE = 0.12
# The start-up stack's upper devices sit in triode between the tables' VDS points, so the record reads XMS1A 3 %
# to 7 % low.
STARTUP_CURRENT_TOLERANCE = 0.15
# The largest tap capacitance is at most 3.0 % over the record on the schematic. Extraction adds the wiring, which
# the record leaves out, and reads up to 6.8 % over, so the one bound covers both.
TAP_CAPACITANCE_TOLERANCE = 0.15
# VSW is an rhigh ratio of VDD. It reads within 0.6 mV of the record on the schematic and 1.3 mV under it after
# extraction, where the drawn units come out a little long and short.
SWITCH_TOLERANCE_V = 0.005
# The tap where XMSW takes half the PMOS tail lies within 0.7 mV of the record's switching_tap_v. A switch of half
# or twice the pair's width moves it by 23 mV to 50 mV.
SWITCHING_TAP_TOLERANCE_V = 0.010
# The offset mean is 0 by symmetry, and the copies' mean scatters by sigma over the square root of their count,
# 0.25 mV for 120 copies at tt. It reads at most 0.40 mV on the schematic and 0.37 mV extracted.
OFFSET_MEAN_ERRORS = 4.0

# benches
CELLS = ("canrx_bias", "canrx_input_stage")
AC_HZ = 1e6
AC_V = 0.5
MONTE_CARLO_SEEDS = tuple(range(31, 43))
MONTE_CARLO_COPIES = 10
TYPICAL = "tt"

# Every deck shunts each node to ground through 1 Tohm, as benches/gm.sp does. Without it the operating point of
# stage and bias at sf_cold and a tap of 0.82 V fails gmin and source stepping, and ngspice falls back to a
# transient that settles where the stage draws 15 % more from VDD; with it dynamic gmin stepping reaches the
# state that a sweep down from higher taps reaches. KLU solves the extracted decks three times faster than the
# default solver, to the same figures.
OPTIONS = ".option klu rshunt=1e12"

# Sweep steps between neighbouring points: about 10 mV of common mode in the corner decks, one step in the offset
# decks, whose points lie 2 mV or a tap apart
CORNER_STEPS = 10
OFFSET_STEPS = 1
CONTINUATION_FILE = "continuation.txt"
OFFSET_FILE = "offsets.txt"

# An AC run solves its operating point afresh, which must be the state that the continuation reached at the same
# tap. The two agreed within 1e-7 of the VDD current and 0.4 uV of VSW at every corner; the state that the
# transient fallback finds at sf_cold draws 15 % more and moves VSW by 57 uV.
OPERATING_CURRENT_TOLERANCE = 1e-4
OPERATING_SWITCH_TOLERANCE_V = 1e-5

# Each copy's offset is the zero of the line through its differential output current at two differential levels.
# At the default reltol of 1e-3 that current carries noise of about 30 uV of input, so the offset decks solve
# to 1e-5. A zero further than ZERO_REACH_V past the levels, nine sigmas of the prediction, is no offset.
OFFSET_LEVELS_V = (-0.002, 0.002)
OFFSET_OPTIONS = OPTIONS + " reltol=1e-5"
ZERO_REACH_V = 0.025

POINT_KEYS = ("tap_v", "pair_p_ua", "pair_n_ua", "vgs_p_v", "vgs_n_v", "gm_p_us", "gm_n_us", "gm_us")
CORNER_KEYS = ("switch_v", "switching_tap_v", "bias_unit_ua", "tap_capacitance_ff")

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
    branches = {corner: _table(currents, corner, "predictions.currents_ua.") for corner in corners}
    core = {corner: _number(found.get("total"), f"currents_ua.{corner}.total") for corner, found in branches.items()}
    startup = {corner: _number(found.get("startup"), f"currents_ua.{corner}.startup")
               for corner, found in branches.items()}
    return {"pairs": pairs, "points": points, "offsets": offsets, "core_ua": core, "startup_ua": startup,
            **per_corner}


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
        if not math.isfinite(row.simulated):
            return math.inf
        if not relative:
            return abs(row.simulated - row.predicted)
        return abs(row.simulated / row.predicted - 1) if row.predicted else math.inf
    return max(sorted(rows, key=lambda row: (row.corner, row.vcm if row.vcm is not None else 0.0)), key=distance)


def farthest_value(values, predicted, relative):
    """Of a figure's values along the common mode, the one farthest from its prediction; on a tie the first."""
    def distance(value):
        if not math.isfinite(value) or (relative and not predicted):
            return math.inf
        return abs(value / predicted - 1) if relative else abs(value - predicted)
    return max(values, key=distance)


@dataclass
class Row:
    corner: str
    vcm: float
    figure: str
    unit: str
    predicted: float
    simulated: float
    judged: str        # "ratio" or "difference"
    tolerance: float
    skipped: str = ""
    state: str = ""    # a pair on in only one of the record and the run

    @property
    def passed(self):
        if self.skipped:
            return True
        if self.judged == "ratio":
            return within_ratio(self.predicted, self.simulated, self.tolerance)
        return within_difference(self.predicted, self.simulated, self.tolerance)

    @property
    def wrong_sign(self):
        """A ratio row whose simulated figure points against its prediction, as a gm whose output moves the
        wrong way."""
        return self.judged == "ratio" and not self.skipped and self.predicted * self.simulated < 0

    def bound(self):
        if self.judged == "ratio":
            return f"{self.tolerance * 100:g} %"
        return f"{self.tolerance * (1e3 if self.unit == 'V' else 1.0):.3g} mV"

    def comparison(self):
        if self.skipped:
            return "skipped"
        if self.judged == "difference":
            scale = 1e3 if self.unit == "V" else 1.0
            return f"{(self.simulated - self.predicted) * scale:+.1f} mV"
        return f"x{self.simulated / self.predicted:.3f}" if self.predicted else "-"

    def verdict(self):
        if self.skipped:
            return "skipped"
        if self.passed:
            return "ok"
        notes = (["wrong sign"] if self.wrong_sign else []) + ([self.state] if self.state else [])
        return ", ".join(["FAIL"] + notes)


# decks
def _includes(cells):
    return [f".include {Path(cells).resolve() / (cell + '.spice')}" for cell in CELLS]


def _parameter(instance, device, figure):
    """A figure of the kit subcircuit's inner PSP device."""
    return f"@n.{instance}.n{device}[{figure}]"


def _stepped(name, node, values):
    """A source that puts values[k] on its node at step k of the sweep of VSTEP, linear in between."""
    pairs = ", ".join(f"{index}, {value:.6g}" for index, value in enumerate(values))
    return f"B{name} {node} 0 V=pwl(v(step), {pairs})"


def _sweep(points, steps):
    """The sweep of VSTEP over a number of stepped values, in equal steps, so many between neighbours."""
    return f"dc VSTEP 0 {points - 1} {1 / steps:g}"


def corner_deck(corner, cells, taps, extracted=False):
    """The tap common mode swept from the highest tap point down through the others, each solution the start of
    the next, with the DC figures written at every step; then at each tap point an AC run, whose operating point
    ngspice solves afresh and keeps (keepopinfo), so that it can be held against the sweep's. An extracted netlist
    has lost the devices' names, so on it the deck reads the ports only."""
    vdd = corner.vdd
    descending = sorted(taps, reverse=True)
    lines = [f"* input stage against its predictions at {corner.name}", ngspice.header(corner), *_includes(cells),
             OPTIONS + " keepopinfo",
             f"VDD VDD 0 {vdd:g}",
             "XB VDD 0 VBN VBP VCN VCP VSW canrx_bias",
             "XI INH INL OUTH OUTL VDD 0 VBN VBP VCN VCP VSW canrx_input_stage",
             "VSTEP step 0 0", _stepped("CM", "cm", descending),
             f"VH INH cm dc 0 ac {AC_V:g}", f"VL INL cm dc 0 ac {AC_V:g} 180",
             f"VOH OUTH 0 {vdd / 2:g}", f"VOL OUTL 0 {vdd / 2:g}",
             ".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii"]

    # Continuation down the common mode. PSP gives a conducting PMOS its ids, gm and VGS positive, as it does an
    # NMOS, so every device figure is read with its sign.
    names = {"tap": "v(cm)", "v_switch": "v(vsw)", "i_vdd": "-i(vdd)"}
    if not extracted:
        for side, (_, instance, device, _) in PAIRS.items():
            for figure in ("gm", "ids", "vgs"):
                names[f"{figure}_{side}"] = _parameter(f"xi.{instance}", device, figure)
        names["ids_switch"] = _parameter("xi.xmsw", "sg13_hv_pmos", "ids")
        names["ids_bias"] = _parameter("xb.xmb1", "sg13_hv_nmos", "ids")
        names["ids_startup"] = _parameter("xb.xms1a", "sg13_hv_pmos", "ids")
    parameters = [value for value in names.values() if value.startswith("@")]
    lines += [f"save all {' '.join(parameters)}".rstrip(), _sweep(len(descending), CORNER_STEPS)]
    lines += [f"let {name} = {value}" for name, value in names.items()]
    lines.append(f"wrdata {CONTINUATION_FILE} {' '.join(names)}")
    if not extracted:
        # the switch at half the PMOS tail, as the record's switching_tap_v
        lines += ["let share = ids_switch - 2 * ids_p", "meas dc tap_switch find tap when share=0"]

    # Gate admittance and output current at each tap point, and the operating point they were solved at. gm_out is
    # positive for a stage whose OUTH falls as INH rises.
    lines += ["foreach point " + " ".join(str(index) for index in range(len(descending))),
              "alter VSTEP dc=$point",
              f"ac lin 1 {AC_HZ:g} {AC_HZ:g}",
              "let y_real = real(i(vh))", "let y_imag = imag(i(vh))",
              f"let gm_out = real(i(vol) - i(voh)) / {2 * AC_V:g}",
              "print y_real y_imag gm_out",
              "setplot previous",
              "let op_i_vdd = -i(vdd)", "let op_v_switch = v(vsw)",
              "print op_i_vdd op_v_switch",
              "end", ".endc", ".end", ""]
    return "\n".join(lines)


def offset_deck(corner, cells, taps, copies, levels=OFFSET_LEVELS_V):
    """Copies of bias and input stage with the kit's mismatch on shared ideal taps, each holding its outputs
    at VDD/2. One sweep visits each tap point, from the highest down, at each differential level in turn, every
    solution the start of the next, and writes each copy's differential output current there."""
    vdd = corner.vdd
    descending = sorted(taps, reverse=True)
    common = [tap for tap in descending for _ in levels]
    differential = [level for _ in descending for level in levels]
    # ngspice.run puts the seed into the deck, where the mismatch draws at parse time take it
    lines = [f"* input stage offset, {copies} mismatch copies at {corner.name}",
             ngspice.header(corner, mismatch=True), *_includes(cells), OFFSET_OPTIONS, f"VDD VDD 0 {vdd:g}",
             "VSTEP step 0 0", _stepped("CM", "cm", common), _stepped("VD", "vd", differential),
             "EH INH cm vd 0 0.5", "EL INL cm vd 0 -0.5"]
    for copy in range(copies):
        lines += [f"XB{copy} VDD 0 VBN{copy} VBP{copy} VCN{copy} VCP{copy} VSW{copy} canrx_bias",
                  f"XI{copy} INH INL OUTH{copy} OUTL{copy} VDD 0 VBN{copy} VBP{copy} VCN{copy} VCP{copy} VSW{copy} "
                  "canrx_input_stage",
                  f"VOH{copy} OUTH{copy} 0 {vdd / 2:g}", f"VOL{copy} OUTL{copy} 0 {vdd / 2:g}"]
    differences = " ".join(f"i(voh{copy})-i(vol{copy})" for copy in range(copies))
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "set filetype=ascii",
              _sweep(len(common), OFFSET_STEPS), f"wrdata {OFFSET_FILE} v(cm) v(vd) {differences}",
              "echo offset sweep written", ".endc", ".end", ""]
    return "\n".join(lines)


def zero_crossings(levels, currents):
    """The differential voltage where each copy's differential current crosses zero, by linear interpolation
    between the neighbouring levels that hold it, or along the outer two where it lies past them, by at most
    ZERO_REACH_V. A copy whose current is not a number, does not rise or fall throughout, or crosses too far out
    fails."""
    levels = np.asarray(levels, dtype=float)
    currents = np.asarray(currents, dtype=float)
    found = []
    for row in currents:
        between = f"between {levels[0] * 1e3:g} and {levels[-1] * 1e3:g} mV"
        if not np.all(np.isfinite(row)):
            raise VerifyError(f"a copy's differential current is not a number {between}")
        steps = np.diff(row)
        if not (np.all(steps > 0) or np.all(steps < 0)):
            raise VerifyError(f"a copy's differential current does not rise or fall throughout {between}")
        index = int(np.clip(np.searchsorted(row if steps[0] > 0 else -row, 0.0) - 1, 0, len(row) - 2))
        zero = levels[index] - row[index] * (levels[index + 1] - levels[index]) / (row[index + 1] - row[index])
        if not levels[0] - ZERO_REACH_V <= zero <= levels[-1] + ZERO_REACH_V:
            raise VerifyError(f"a copy's differential current crosses zero at {zero * 1e3:.1f} mV, more than "
                              f"{ZERO_REACH_V * 1e3:g} mV past the levels ({between})")
        found.append(zero)
    return np.array(found)


# runs
def _values(found, name, count, where):
    values = found.get(name, [])
    if len(values) < count:
        raise VerifyError(f"{where}: ngspice printed {len(values)} values of {name}, {count} expected")
    return values[:count]


def read_sweep(path, names, points, where):
    """The columns of a written sweep at each whole step of VSTEP, in the order the sweep visited them."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise VerifyError(f"{where}: unreadable {Path(path).name} ({error})") from error
    missing = [name for name in names if name not in header]
    if missing or data.shape[1] != len(header):
        raise VerifyError(f"{where}: {Path(path).name} has columns {' '.join(header)}, not {' '.join(names)}")
    rows = []
    for point in range(points):
        found = np.nonzero(np.abs(data[:, 0] - point) < 1e-6)[0]
        if len(found) != 1:
            raise VerifyError(f"{where}: {Path(path).name} holds step {point} {len(found)} times")
        rows.append(found[0])
    columns = {name: data[rows, header.index(name)] for name in names}
    if not all(np.all(np.isfinite(values)) for values in columns.values()):
        raise VerifyError(f"{where}: {Path(path).name} holds values that are not numbers")
    return columns


def disagreements(corner_name, taps, found):
    """Each tap point whose freshly solved operating point, the one its AC run stands on, is not the one the
    continuation reached there."""
    lines = []
    for index, tap in enumerate(taps):
        current = (found["i_vdd"][index], found["op_i_vdd"][index])
        switch = (found["v_switch"][index], found["op_v_switch"][index])
        if not (within_ratio(current[0], current[1], OPERATING_CURRENT_TOLERANCE)
                and within_difference(switch[0], switch[1], OPERATING_SWITCH_TOLERANCE_V)):
            lines.append(f"{corner_name} at tap {tap:g} V: the AC run's operating point draws "
                         f"{current[1] * 1e6:.3f} uA with VSW {switch[1]:.4f} V, the continuation "
                         f"{current[0] * 1e6:.3f} uA with VSW {switch[0]:.4f} V")
    return lines


def simulate_corner(corner, cells, taps, folder, extracted=False):
    """The corner deck's figures, each a list over the tap points in ascending order."""
    found = ngspice.run(corner_deck(corner, cells, taps, extracted), folder)
    count = len(taps)
    where = f"{corner.name} deck"

    # read the continuation at the tap points
    names = ["tap", "v_switch", "i_vdd"]
    if not extracted:
        names += [f"{figure}_{side}" for side in PAIRS for figure in ("gm", "ids", "vgs")]
        names += ["ids_switch", "ids_bias", "ids_startup"]
    swept = read_sweep(Path(folder) / CONTINUATION_FILE, names, count, where)
    ascending = np.argsort(swept["tap"])
    if not np.allclose(swept["tap"][ascending], sorted(taps), rtol=0, atol=1e-6):
        raise VerifyError(f"{where}: the sweep reached taps {swept['tap']}, not {sorted(taps)}")
    result = {name: [float(value) for value in values[ascending]] for name, values in swept.items()}

    # take the AC runs, which went down the taps as the sweep did
    for name in ("y_real", "y_imag", "gm_out", "op_i_vdd", "op_v_switch"):
        result[name] = list(reversed(_values(found, name, count, where)))

    # hold each AC run's operating point against the continuation
    wrong = disagreements(corner.name, sorted(taps), result)
    if wrong:
        raise VerifyError(f"{where}: an operating point that ngspice solved afresh is not the one the continuation "
                          f"reached (bounds {OPERATING_CURRENT_TOLERANCE * 100:g} % and "
                          f"{OPERATING_SWITCH_TOLERANCE_V * 1e6:g} uV): " + "; ".join(wrong))
    if not extracted:
        result["tap_switch"] = _values(found, "tap_switch", 1, where)[0]
    return result


def simulate_offsets(corner, cells, taps, folder, seed, copies, levels=OFFSET_LEVELS_V):
    """Offsets in V, one row a copy and one column a tap voltage in ascending order."""
    ngspice.run(offset_deck(corner, cells, taps, copies, levels), folder, seed=seed)

    # each tap's levels in turn, from the highest tap down
    where = f"offset deck, seed {seed}"
    names = ["v(cm)", "v(vd)"] + [f"i(voh{copy})-i(vol{copy})" for copy in range(copies)]
    swept = read_sweep(Path(folder) / OFFSET_FILE, names, len(taps) * len(levels), where)
    descending = sorted(taps, reverse=True)
    offsets = np.empty((copies, len(taps)))
    for place, tap in enumerate(descending):
        rows = slice(place * len(levels), (place + 1) * len(levels))
        if not (np.allclose(swept["v(cm)"][rows], tap, rtol=0, atol=1e-6)
                and np.allclose(swept["v(vd)"][rows], levels, rtol=0, atol=1e-7)):
            raise VerifyError(f"{where}: the sweep did not reach tap {tap:g} V at the levels asked")
        currents = np.array([swept[f"i(voh{copy})-i(vol{copy})"][rows] for copy in range(copies)])
        offsets[:, len(taps) - 1 - place] = zero_crossings(levels, currents)
    return offsets


# halving a pair
def halving_shifts(expected, spec, tables):
    """The least VGS shift, over each pair's conducting points and corners, that halving the pair's width at its
    predicted current gives in the gm/ID tables; with the point where it is least."""
    from ..sizing import input_stage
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
def _run_figures(simulated, corner, count, extracted, pairs):
    """A corner's run, each figure that the comparison reads checked to hold a number at every point."""
    found = simulated.get(corner) if isinstance(simulated, dict) else None
    if not isinstance(found, dict):
        raise VerifyError(f"{corner}: no run")
    names = [] if pairs else ["gm_out", "v_switch", "i_vdd", "y_real", "y_imag"]
    if not extracted:
        names += [f"{figure}_{side}" for side in PAIRS for figure in ("gm", "ids", "vgs")]
        names += [] if pairs else ["ids_bias", "ids_startup"]
    for name in names:
        values = found.get(name)
        if not isinstance(values, (list, tuple, np.ndarray)) or len(values) != count:
            raise VerifyError(f"{corner} run: {name} holds {values!r}, not {count} points")
    if not (extracted or pairs) and not isinstance(found.get("tap_switch"), (int, float)):
        raise VerifyError(f"{corner} run: no tap_switch")
    return found


def pair_rows(corner, vcm, side, point, found, index, full):
    """A pair's current, gm and VGS at one point. Only where the record and the run both find the pair off are
    they skipped; a pair on in one alone is judged, and fails unless the two currents still agree."""
    _, _, _, label = PAIRS[side]
    predicted_ua = point[f"pair_{side}_ua"]
    simulated_ua = 2 * found[f"ids_{side}"][index] * 1e6
    predicted_off, simulated_off = is_off(predicted_ua, full), is_off(simulated_ua, full)
    state = ""
    if predicted_off != simulated_off:
        state = "off in ngspice, on in the record" if simulated_off else "on in ngspice, off in the record"
    skipped = ""
    if predicted_off and simulated_off:
        skipped = (f"{label} off, {predicted_ua:.3g} uA predicted and {simulated_ua:.3g} uA simulated "
                   f"against {full:.3g} uA full; its gm and VGS mean nothing")
    rows = [Row(corner, vcm, f"{label} current", "uA", predicted_ua, simulated_ua, "ratio", PAIR_CURRENT_TOLERANCE,
                skipped, state)]
    if not skipped and point[f"gm_{side}_us"] <= 0:
        skipped = (f"{label} gm not predicted: its {predicted_ua:.3g} uA lie below the tables' lowest density, "
                   f"where the record's VGS is no reading; its current is judged")
    rows.append(Row(corner, vcm, f"{label} gm", "uS", point[f"gm_{side}_us"], found[f"gm_{side}"][index] * 1e6,
                    "ratio", GM_TOLERANCE, skipped, state))
    rows.append(Row(corner, vcm, f"{label} VGS", "V", point[f"vgs_{side}_v"], found[f"vgs_{side}"][index],
                    "difference", VGS_TOLERANCE_V, skipped, state))
    return rows


def corner_rows(corner, expected, found, extracted):
    """The figures that the record gives once a corner."""
    rows = []
    if not extracted:
        predicted = expected["bias_unit_ua"][corner]
        rows.append(Row(corner, None, "bias current, XMB1", "uA", predicted,
                        farthest_value([value * 1e6 for value in found["ids_bias"]], predicted, True), "ratio",
                        BIAS_CURRENT_TOLERANCE))
        predicted = expected["startup_ua"][corner]
        rows.append(Row(corner, None, "start-up stack current, XMS1A", "uA", predicted,
                        farthest_value([value * 1e6 for value in found["ids_startup"]], predicted, True), "ratio",
                        STARTUP_CURRENT_TOLERANCE))
    predicted = expected["switch_v"][corner]
    rows.append(Row(corner, None, "switch reference VSW", "V", predicted,
                    farthest_value(list(found["v_switch"]), predicted, False), "difference", SWITCH_TOLERANCE_V))
    largest = max(found["i_vdd"]) if all(math.isfinite(value) for value in found["i_vdd"]) else math.nan
    rows.append(Row(corner, None, "core current from VDD, largest", "uA", expected["core_ua"][corner],
                    largest * 1e6, "ratio", CORE_CURRENT_TOLERANCE))
    if not extracted:
        rows.append(Row(corner, None, "tap where XMSW takes half the tail", "V",
                        expected["switching_tap_v"][corner], found["tap_switch"], "difference",
                        SWITCHING_TAP_TOLERANCE_V))

    # tap capacitance from the gate current
    capacitance = []
    for real, imaginary in zip(found["y_real"], found["y_imag"]):
        if not (math.isfinite(real) and math.isfinite(imaginary)) or abs(real) > 0.1 * abs(imaginary):
            raise VerifyError(f"{corner}: the tap admittance at {AC_HZ:g} Hz is not capacitive "
                              f"({real:.3g} + j{imaginary:.3g} S)")
        capacitance.append(abs(imaginary) / (2 * math.pi * AC_HZ * AC_V) * 1e15)
    rows.append(Row(corner, None, "tap capacitance, largest", "fF", expected["tap_capacitance_ff"][corner],
                    max(capacitance), "ratio", TAP_CAPACITANCE_TOLERANCE))
    return rows


def compare(expected, simulated, offsets, extracted=False, pairs=False):
    """Every row of the table: predictions against the runs; with pairs, each pair's current, gm and VGS alone.
    Every figure keeps its sign, so a gm whose output or device moves the wrong way fails."""
    if pairs and extracted:
        raise VerifyError("the pair rows need the devices' names, which extracted netlists have lost")
    rows = []
    for corner_name, points in expected["points"].items():
        levels = sorted(points)
        found = _run_figures(simulated, corner_name, len(levels), extracted, pairs)
        full = {side: max(point[f"pair_{side}_ua"] for point in points.values()) for side in PAIRS}
        for index, vcm in enumerate(levels):
            point = points[vcm]
            if not pairs:
                rows.append(Row(corner_name, vcm, "summed gm at the outputs", "uS", point["gm_us"],
                                found["gm_out"][index] * 1e6, "ratio", GM_TOLERANCE))
            if extracted:
                continue
            for side in PAIRS:
                rows += pair_rows(corner_name, vcm, side, point, found, index, full[side])
            if not pairs:
                summed = sum(found[f"gm_{side}"][index] for side in PAIRS) * 1e6
                rows.append(Row(corner_name, vcm, "summed gm", "uS", point["gm_us"], summed, "ratio", GM_TOLERANCE))
        if not pairs:
            rows += corner_rows(corner_name, expected, found, extracted)

    # offset at the typical corner
    if offsets is not None:
        levels = sorted(expected["points"][TYPICAL])
        copies = offsets.shape[0]
        if offsets.ndim != 2 or offsets.shape[1] != len(levels) or copies < 2:
            raise VerifyError(f"the offset runs hold {offsets.shape} offsets, not copies at {len(levels)} taps")
        for index, vcm in enumerate(levels):
            if vcm not in expected["offsets"]:
                raise VerifyError(f"sizing record: no offset_sigma_mv at {vcm:g} V")
            sigma = float(np.std(offsets[:, index], ddof=1)) * 1e3
            rows.append(Row(TYPICAL, vcm, "offset sigma", "mV", expected["offsets"][vcm], sigma, "ratio",
                            OFFSET_TOLERANCE))
            bound = OFFSET_MEAN_ERRORS * expected["offsets"][vcm] / math.sqrt(copies)
            rows.append(Row(TYPICAL, vcm, "offset mean", "mV", 0.0, float(np.mean(offsets[:, index])) * 1e3,
                            "difference", bound))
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
        worst = farthest(judged, judged and judged[0].judged == "ratio")
        if worst is None:
            lines.append(f"{figure}: every point skipped")
            continue
        where = worst.corner + (f" {worst.vcm:g} V" if worst.vcm is not None else "")
        note = f", {skipped} skipped" if skipped else ""
        lines.append(f"{figure}: farthest {worst.comparison()} at {where}, {len(judged)} compared{note}")
        failed = [row for row in judged if not row.passed]
        if failed:
            notes = ""
            signs = sum(1 for row in failed if row.wrong_sign)
            if signs:
                notes += f", {signs} of the wrong sign"
            for state in sorted({row.state for row in failed if row.state}):
                notes += f", {sum(1 for row in failed if row.state == state)} {state}"
            failures.append(f"failed: {figure}, {len(failed)} of {len(judged)} points past {worst.bound()}{notes}, "
                            f"farthest {worst.comparison()} at {where}")
    return lines, failures


def verify(spec, record, cells, folder, tables="build/gmid", jobs=2, offsets=True, extracted=False, pairs=False):
    """Print the comparison and return the failure lines, empty when every figure is within its bound. With pairs
    only the corner decks run, and only each pair's current, gm and VGS are compared."""
    corners = sorted(corner.name for corner in spec.corners)
    if TYPICAL not in corners:
        raise VerifyError(f"the specification has no {TYPICAL} corner for the offset Monte Carlo")
    if pairs and extracted:
        raise VerifyError("the pair rows need the devices' names, which extracted netlists have lost")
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
        print("verify: extracted netlists name no devices, so each pair's current, gm and VGS, the bias and start-up "
              "currents and the switching tap are left out; the summed gm is read at the outputs")
    if pairs:
        print("verify: the pair rows only, from the corner decks; no Monte Carlo")

    # corner decks and offset Monte Carlo, two runs at a time
    folder = Path(folder)
    taps = {name: [expected["points"][name][vcm]["tap_v"] for vcm in sorted(expected["points"][name])]
            for name in corners}
    simulated, samples = {}, []
    started = time.monotonic()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(simulate_corner, spec.corner(name), cells, taps[name], folder / name, extracted)
                for name in corners}
        mismatch = [pool.submit(simulate_offsets, spec.corner(TYPICAL), cells, taps[TYPICAL],
                                folder / f"offset_{seed}", seed, MONTE_CARLO_COPIES)
                    for seed in MONTE_CARLO_SEEDS] if offsets and not pairs else []
        for name, run in runs.items():
            simulated[name] = run.result()
            print(f"verify: {name} deck done, {len(taps[name])} common-mode points, "
                  f"{time.monotonic() - started:.0f} s")
        for seed, run in zip(MONTE_CARLO_SEEDS, mismatch):
            samples.append(run.result())
            print(f"verify: offset deck of seed {seed} done, {time.monotonic() - started:.0f} s")
        if mismatch:
            print(f"verify: offset Monte Carlo done, {sum(len(s) for s in samples)} copies at {TYPICAL}, "
                  f"seeds {', '.join(str(seed) for seed in MONTE_CARLO_SEEDS)}, "
                  f"{time.monotonic() - started:.0f} s")

    # table and summary
    rows = compare(expected, simulated, np.vstack(samples) if samples else None, extracted, pairs)
    print(table(rows))
    print("skipped points:")
    for row in rows:
        if row.skipped and row.figure.endswith("gm"):
            print(f"  {row.corner} {row.vcm:g} V: {row.skipped}")
    lines, judged_failures = summary(rows)
    print("\n".join(lines))
    return failures + judged_failures
