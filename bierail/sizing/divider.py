# Input divider: arithmetic and sizing

import dataclasses
import functools
import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit, parallel
from . import SizingError, divider_body, field, rounded, worst

CELL = "canrx_divider"

# Guard-ring groups: the area common to the layers, less any excluded layers, inside one ring of its type
GUARD_RINGS = ({"name": "divider array", "layers": ("PolyRes",), "ring": "p+", "net": "VSS"},)

ARMS = ("T", "A", "B", "X")
BODY_SCHEMES = ("substrate", "islands")
RECESSIVE_V = 2.5
STEP_EDGE_S, STEP_HOLD_S, STEP_DT_S = 1e-6, 3e-6, 20e-9
SIDES = ("H", "L")


@dataclass(frozen=True)
class Divider:
    """Both sides of the divider, every arm a series and parallel array of one rppd unit."""
    w_um: float
    l_um: float
    series: dict     # arm -> units in series
    parallel: dict   # arm -> strings in parallel

    def units(self, arm):
        return self.series[arm] * self.parallel[arm]

    def total_units(self):
        return 2 * sum(self.units(arm) for arm in ARMS)

    def conductance(self, arm):
        """Arm conductance in units of one unit's conductance."""
        return self.parallel[arm] / self.series[arm]

    @property
    def k(self):
        return self.conductance("T") / self.total_conductance()

    @property
    def a(self):
        return self.conductance("A") / self.total_conductance()

    @property
    def x(self):
        return self.conductance("X") / self.total_conductance()

    def total_conductance(self):
        return sum(self.conductance(arm) for arm in ARMS)

    def threshold_ratio(self):
        """R_T / R_X: the bus threshold over VREFP."""
        return self.conductance("X") / self.conductance("T")

    # tap voltages
    def taps(self, canh, canl, vrefp, errors=None):
        """INH and INL for pin and reference voltages; errors maps (arm, side) to a relative resistance error."""
        result = []
        for side, pin in (("H", canh), ("L", canl)):
            ends = {"T": pin, "A": vrefp, "B": 0.0, "X": 0.0 if side == "H" else vrefp}
            total = weighted = 0.0
            for arm in ARMS:
                error = (errors or {}).get((arm, side), 0.0)
                g = self.conductance(arm) / (1 + error)
                total += g
                weighted += g * ends[arm]
            result.append(weighted / total)
        return tuple(result)

    def threshold(self, vcm, vrefp, errors=None):
        """Differential bus voltage at which INH equals INL."""
        zero = np.subtract(*self.taps(vcm, vcm, vrefp, errors))
        one = np.subtract(*self.taps(vcm + 0.5, vcm - 0.5, vrefp, errors))
        return -zero / (one - zero)

    def levers(self, vcm, vrefp, step=1e-6):
        """Threshold shift per unit relative error of each arm, in volts."""
        base = self.threshold(vcm, vrefp)
        return {(arm, side): (self.threshold(vcm, vrefp, {(arm, side): step}) - base) / step
                for arm in ARMS for side in SIDES}

    def sigma(self, vcm, vrefp, unit_sigma):
        """One-sigma threshold spread from independent unit errors."""
        total = 0.0
        for (arm, side), lever in self.levers(vcm, vrefp).items():
            total += (lever * unit_sigma) ** 2 / self.units(arm)
        return total ** 0.5

    def input_resistance(self, unit_ohm):
        """Resistance into either pin with VREFP and VSS at AC ground."""
        arms = sum(self.conductance(arm) for arm in ("A", "B", "X"))
        return unit_ohm * (1 / self.conductance("T") + 1 / arms)

    def vrefp_current(self, canh, canl, vrefp, unit_ohm):
        """Current drawn from VREFP by both sides."""
        inh, inl = self.taps(canh, canl, vrefp)
        g_unit = 1 / unit_ohm
        current = self.conductance("A") * g_unit * ((vrefp - inh) + (vrefp - inl))
        return current + self.conductance("X") * g_unit * (vrefp - inl)

    def unit_voltages(self, canh, canl, vrefp):
        """Largest voltage across one unit of each arm, over both sides."""
        inh, inl = self.taps(canh, canl, vrefp)
        worst = {}
        for side, pin, tap in (("H", canh, inh), ("L", canl, inl)):
            ends = {"T": pin, "A": vrefp, "B": 0.0, "X": 0.0 if side == "H" else vrefp}
            for arm in ARMS:
                across = abs(ends[arm] - tap) / self.series[arm]
                worst[arm] = max(worst.get(arm, 0.0), across)
        return worst

    # settling
    def network(self, unit_ohm, end_farad, load_farad, islands=None):
        """Conductance and capacitance matrices of one side, the tap as node 0, and the pin's coupling through
        a conductance and through a capacitance. islands, when given, puts each T unit's ends on its own island
        node: a dict of the ladder's ohm and end farad, and per island (1 at the tap) the diode's small-signal
        siemens and the junction's farad."""
        nodes = ["tap"]
        branches = []
        for arm in ARMS:
            for string in range(self.parallel[arm]):
                chain = ["tap"] + [f"{arm}{string}.{i}" for i in range(1, self.series[arm])]
                nodes += chain[1:]
                chain.append("pin" if arm == "T" else "ground")
                branches += [(arm, i + 1, a, b) for i, (a, b) in enumerate(zip(chain[:-1], chain[1:]))]
        if islands:
            nodes += [f"island{i}" for i in range(1, self.series["T"] + 1)] + ["foot"]
        index = {name: i for i, name in enumerate(nodes)}
        size = len(nodes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros((size, size))
        drive = np.zeros(size)
        coupling = np.zeros(size)
        capacitance[0, 0] += load_farad

        def connect(matrix, a, b, value, outside):
            # a branch between two nodes, or from a node to ground or the pin
            if a not in index and b not in index:
                return
            if a in index and b in index:
                i, j = index[a], index[b]
                matrix[i, i] += value
                matrix[j, j] += value
                matrix[i, j] -= value
                matrix[j, i] -= value
                return
            inner, outer = (a, b) if a in index else (b, a)
            matrix[index[inner], index[inner]] += value
            if outer == "pin":
                outside[index[inner]] += value

        g = 1 / unit_ohm
        for arm, number, a, b in branches:
            body = f"island{number}" if islands and arm == "T" else "ground"
            for name in (a, b):
                connect(capacitance, name, body, end_farad, coupling)
            connect(conductance, a, b, g, drive)
        if islands:
            ladder = 1 / islands["ladder_ohm"]
            for number in range(1, self.series["T"] + 1):
                island = f"island{number}"
                lower = f"island{number - 1}" if number > 1 else "foot"
                far = "pin" if number == self.series["T"] else f"T0.{number}"
                connect(conductance, island, lower, ladder, drive)
                connect(conductance, far, island, islands["diode_siemens"][number - 1], drive)
                connect(capacitance, island, "ground", islands["junction_farad"][number - 1], coupling)
                connect(capacitance, lower, island, islands["ladder_end_farad"], coupling)
            connect(conductance, "foot", "ground", ladder, drive)
            connect(capacitance, "foot", "ground", islands["ladder_end_farad"], coupling)
        return conductance, capacitance, drive, coupling

    def tap_response(self, unit_ohm, end_farad, load_farad, ramp_s, islands=None):
        """Tap voltage over its final value after a pin ramp from 0 to 1 V, as a function of time."""
        conductance, capacitance, drive, coupling = self.network(unit_ohm, end_farad, load_farad, islands)
        lower = np.linalg.cholesky(capacitance)
        inverse = np.linalg.inv(lower)
        rates, modes = np.linalg.eigh(inverse @ conductance @ inverse.T)
        output = (inverse.T @ modes)[0, :]
        through_g = modes.T @ (inverse @ drive)
        through_c = modes.T @ (inverse @ coupling)
        final = float(output @ (through_g / rates))

        def ramp(t):
            t = max(t, 0.0)
            return (t + np.expm1(-rates * t) / rates) / (rates * ramp_s)

        def pulse(t):
            t = max(t, 0.0)
            return -np.expm1(-rates * t) / (rates * ramp_s)

        def response(t):
            modal = through_g * (ramp(t) - ramp(t - ramp_s)) + through_c * (pulse(t) - pulse(t - ramp_s))
            return float(output @ modal / final)

        return response, 1 / rates[0]

    def tap_delays(self, vrefp, unit_ohm, end_farad, load_farad, step_v=1.5, ramp_s=5e-9, islands=None):
        """Delay from the bus edge's midpoint to the tap crossing, for the dominant and recessive edges."""
        response, slowest = self.tap_response(unit_ohm, end_farad, load_farad, ramp_s, islands)
        fraction = self.threshold_ratio() * vrefp / step_v
        if not 0 < fraction < 1:
            raise ValueError(f"a bus step of {step_v} V never crosses the threshold")
        delays = {}
        for edge, level in (("dominant", fraction), ("recessive", 1 - fraction)):
            low, high = 0.0, ramp_s + 50 * slowest
            if response(high) < level:
                raise ValueError(f"tap never reaches {level:.3f} of its swing")
            for _ in range(60):
                middle = 0.5 * (low + high)
                if response(middle) >= level:
                    high = middle
                else:
                    low = middle
            delays[edge] = high - ramp_s / 2
        return delays

def _grid(low, high, step):
    count = int(round((high - low) / step))
    return [round(low + i * step, 6) for i in range(count + 1)]


# DC constraints
def stress_cases(divider, spec, targets):
    low, high = spec.vdd_range()
    cases = []
    for canh, canl, vdd in itertools.product((targets["pin_min_v"], targets["pin_max_v"]),
                                             (targets["pin_min_v"], targets["pin_max_v"]),
                                             (0.0, low, high)):
        inh, inl = divider.taps(canh, canl, vdd)
        cases.append({"canh_v": canh, "canl_v": canl, "vdd_v": vdd, "vrefp_v": vdd,
                      "inh_v": inh, "inl_v": inl})
    return cases


def window_cases(divider, spec):
    low, high = spec.vdd_range()
    vcm_low, vcm_high = spec.vcm_range()
    cases = []
    for vcm, vdd in itertools.product((vcm_low, vcm_high), (low, high)):
        vid = divider.threshold(vcm, vdd)
        inh, _ = divider.taps(vcm + vid / 2, vcm - vid / 2, vdd)
        cases.append({"vcm_v": vcm, "vdd_v": vdd, "tap_v": inh})
    return cases


def constraints(divider, spec, targets):
    limit = float(spec.row("device_stress")["max"])
    stress = stress_cases(divider, spec, targets)
    window = window_cases(divider, spec)
    drain = targets["nmos_drain_below_vdd_v"]

    def pick(cases, value):
        named = {json.dumps(case, sort_keys=True): value(case) for case in cases}
        key, figure = worst(named)
        return figure, json.loads(key)

    rows = []

    def add(name, figure_case, bound, below=True):
        figure, case = figure_case
        margin = bound - figure if below else figure - bound
        rows.append({"name": name, "worst_v": figure, "bound_v": bound, "margin_v": margin, "case": case})

    add("tap_to_vss", pick(stress, lambda c: max(abs(c["inh_v"]), abs(c["inl_v"]))), limit)
    add("tap_to_nmos_drain", pick(stress, lambda c: max(
        abs(max(c["vdd_v"] - drain, 0.0) - c[tap]) for tap in ("inh_v", "inl_v"))), limit)
    add("tap_to_pmos_well", pick(stress, lambda c: max(abs(c["vdd_v"] - c[tap]) for tap in ("inh_v", "inl_v"))),
        limit)
    add("unit_voltage", pick(stress, lambda c: max(divider.unit_voltages(c["canh_v"], c["canl_v"], c["vrefp_v"]).values())),
        limit)
    lowest = worst({json.dumps(c, sort_keys=True): c["tap_v"] for c in window}, highest=False)
    add("tap_window_low", (lowest[1], json.loads(lowest[0])), targets["tap_floor_v"], below=False)
    headroom = {json.dumps(c, sort_keys=True): c["tap_v"] - (c["vdd_v"] - targets["tap_headroom_v"]) for c in window}
    name, excess = worst(headroom)
    case = json.loads(name)
    rows.append({"name": "tap_window_high", "worst_v": case["tap_v"],
                 "bound_v": case["vdd_v"] - targets["tap_headroom_v"], "margin_v": -excess, "case": case})
    return rows


def failures(rows, margin):
    return [row for row in rows if row["margin_v"] < margin - 1e-9]


# candidate ratios
def _arrays(target, tolerance, most):
    found = []
    for series in range(1, most + 1):
        for parallel in range(1, most + 1):
            if series * parallel > most:
                continue
            if abs(parallel / series / target - 1) <= tolerance and math.gcd(series, parallel) == 1:
                found.append((series, parallel))
    return found


def candidates(spec, targets):
    """Unit counts for every arm that hold the threshold and come near the first-cut k and a."""
    vrefp = spec.typical().vdd
    ratio = targets["threshold_mv"] / 1000 / vrefp
    most = targets["arm_units_max"]
    found = []
    for segments in range(targets["segments_min"], targets["segments_max"] + 1):
        total = (1 / segments) / targets["k"]
        for x_parallel in (1, 2):
            x_series = round(segments * x_parallel / ratio)
            if x_series > most:
                continue
            g_x = x_parallel / x_series
            if abs(g_x * segments * vrefp * 1000 - targets["threshold_mv"]) > targets["threshold_tolerance_mv"]:
                continue
            g_a = targets["a"] * total
            g_b = total - 1 / segments - g_a - g_x
            for (a_series, a_parallel), (b_series, b_parallel) in itertools.product(
                    _arrays(g_a, targets["ratio_tolerance"], most), _arrays(g_b, targets["ratio_tolerance"], most)):
                found.append(Divider(0.0, 0.0,
                                     {"T": segments, "A": a_series, "B": b_series, "X": x_series},
                                     {"T": 1, "A": a_parallel, "B": b_parallel, "X": x_parallel}))
    return found


def with_unit(divider, w_um, l_um):
    return Divider(w_um, l_um, divider.series, divider.parallel)


def island_side(divider, targets, corner, side, vrefp, kit_name, scale=1.0):
    """One side's T string on islands at a corner, for the island predictions."""
    try:
        return divider_body.build(divider, body_section(divider, targets), kit_name, side, vrefp, corner.res,
                                  corner.temp, targets["tap_load_pf"] * 1e-12, scale)
    except (divider_body.BodyError, kit.KitError) as error:
        raise SizingError(f"islands at {corner.name}: {error}") from error


def islands_network(divider, targets, corner, kit_name, scale=1.0):
    """The island terms of the tap-delay network, linearised with the pin at the bus's recessive level."""
    if targets["body_scheme"] != "islands":
        return None
    found = island_side(divider, targets, corner, "H", corner.vdd, kit_name, scale)
    volts = found.solve(RECESSIVE_V)
    string = found.string(volts, RECESSIVE_V)
    islands = found.islands(volts)
    return {"ladder_ohm": found.ladder_ohm, "ladder_end_farad": found.ladder_end_farad,
            "diode_siemens": [found.diode.evaluate(string[k] - islands[k - 1], found.temp)[1]
                              for k in range(1, found.segments + 1)],
            "junction_farad": [found.junction.capacitance(v) for v in islands]}


def island_threshold(divider, targets, corner, vcm, vrefp, kit_name, rung_scale=None, starts=None, solved=None):
    """Differential bus voltage at which INH equals INL, with the island diodes and ladders drawing current;
    rung_scale maps a side to its rungs' resistance factors. Each side's operating point at a bus differential of
    0 V and 1 V starts from starts[(side, vid)] where given, and is kept in solved where that is given."""

    def difference(vid):
        taps = []
        for side, pin in (("H", vcm + vid / 2), ("L", vcm - vid / 2)):
            network = island_side(divider, targets, corner, side, vrefp, kit_name)
            if rung_scale and side in rung_scale:
                network = dataclasses.replace(network, rung_scale=rung_scale[side])
            try:
                volts = network.solve(pin, (starts or {}).get((side, vid)))
            except divider_body.BodyError as error:
                raise SizingError(f"islands at {corner.name}: {error}") from error
            if solved is not None:
                solved[(side, vid)] = volts
            taps.append(volts[0])
        return taps[0] - taps[1]

    zero, one = difference(0.0), difference(1.0)
    return -zero / (one - zero)


def island_predictions(divider, spec, targets):
    """Per corner, the islands' worst DC figures over the pin range, powered and unpowered, and through a pin
    step from the highest to the lowest pin voltage and back, powered."""
    if targets["body_scheme"] != "islands":
        return None
    corners = sorted(spec.corners, key=lambda c: c.name)
    found = parallel.mapped(functools.partial(corner_islands, divider, spec, targets), corners)
    return {corner.name: figures for corner, figures in zip(corners, found)}


def corner_islands(divider, spec, targets, corner):
    """The island figures of island_predictions at one corner."""
    low, high = targets["pin_min_v"], targets["pin_max_v"]
    pins = _grid(low, high, 0.5)
    figures = {"body_stress_v": 0.0, "island_forward_v": -math.inf, "island_reverse_v": 0.0, "unit_voltage_v": 0.0}
    cases = {}
    for side, vrefp in itertools.product(SIDES, (corner.vdd, 0.0)):
        network = island_side(divider, targets, corner, side, vrefp, spec.kit)
        volts = None
        for pin in pins:
            try:
                volts = network.solve(pin, volts)
            except divider_body.BodyError as error:
                raise SizingError(f"islands at {corner.name}: {error}") from error
            body, forward = network.stress(volts, pin)
            reverse = float(np.max(network.islands(volts)))
            ends = float(np.max(np.abs(np.diff(network.string(volts, pin)))))
            for name, value in (("body_stress_v", body), ("island_forward_v", forward),
                                ("island_reverse_v", reverse), ("unit_voltage_v", ends)):
                if value > figures[name]:
                    figures[name] = value
                    cases[name] = {"side": side, "pin_v": pin, "vrefp_v": vrefp}
    figures["breakdown_v"] = network.junction.breakdown(corner.temp)
    for side in SIDES:
        network = island_side(divider, targets, corner, side, corner.vdd, spec.kit)
        try:
            body, forward = network.step([high, low, high], STEP_EDGE_S, STEP_HOLD_S, STEP_DT_S)
        except divider_body.BodyError as error:
            raise SizingError(f"islands at {corner.name}: {error}") from error
        figures["step_body_stress_v"] = max(figures.get("step_body_stress_v", 0.0), body)
        figures["step_island_forward_v"] = max(figures.get("step_island_forward_v", -math.inf), forward)
    figures["rin_kohm"] = island_side(divider, targets, corner, "H", corner.vdd, spec.kit).input_resistance(
        RECESSIVE_V) / 1e3
    return dict(figures, cases=cases)


def island_constraints(predictions, spec, targets):
    """Each island pass condition with its margin: body stress, junction forward and reverse, DC and step."""
    if predictions is None:
        return []
    limit = float(spec.row("device_stress")["max"]) - targets["margin_v"]
    rows = []
    for corner, figures in sorted(predictions.items()):
        bounds = (("body_stress", max(figures["body_stress_v"], figures["step_body_stress_v"]), limit),
                  ("island_forward", max(figures["island_forward_v"], figures["step_island_forward_v"]),
                   divider_body.FORWARD_MAX_V),
                  ("island_reverse", figures["island_reverse_v"], divider_body.REVERSE_SHARE * figures["breakdown_v"]))
        for name, value, bound in bounds:
            rows.append({"name": name, "corner": corner, "worst_v": value, "bound_v": bound,
                         "margin_v": bound - value})
    return rows


def check_islands(rows):
    """Refuse a divider whose islands break a pass condition at any corner."""
    short = [row for row in rows if row["margin_v"] < 0]
    if short:
        text = "; ".join(f"{row['name']} at {row['corner']} {row['worst_v']:.3f} V against {row['bound_v']:.3f} V"
                         for row in short)
        raise SizingError(f"the islands break a pass condition: {text}")


def tap_delay(divider, resistor, corner, targets, kit_name, scale=1.0):
    """Tap delay per edge in ns; scale multiplies the model's end capacitance."""
    unit = resistor.ohm(divider.w_um, divider.l_um, corner.res, corner.temp)
    try:
        delays = divider.tap_delays(corner.vdd, unit, scale * resistor.end_farad(divider.w_um, divider.l_um),
                                    targets["tap_load_pf"] * 1e-12, targets["bus_step_v"],
                                    targets["bus_edge_ns"] * 1e-9, islands_network(divider, targets, corner,
                                                                                   kit_name, scale))
    except ValueError as error:
        raise SizingError(f"tap delay at {corner.name}: {error}") from None
    return {edge: value * 1e9 for edge, value in delays.items()}


def divider_sigma(divider, resistor, spec, targets):
    """One-sigma threshold spread in mV by common mode: the rppd units, and with islands each ladder rung."""
    vrefp = spec.typical().vdd
    unit = resistor.sigma_rel(divider.w_um, divider.l_um)
    found = {vcm: divider.sigma(vcm, vrefp, unit) * 1000 for vcm in spec.vcm_range()}
    if targets["body_scheme"] == "islands":
        for vcm, ladder in ladder_sigma(divider, spec, targets).items():
            found[vcm] = (found[vcm] ** 2 + ladder ** 2) ** 0.5
    return found


def ladder_sigma(divider, spec, targets, step=0.01):
    """Threshold spread in mV from the rungs' mismatch, by common mode, from each rung's lever."""
    corner = spec.typical()
    ladder = targets["ladder_w_um"], targets["ladder_l_um"]
    rung = kit.resistor(spec.kit, "rhigh").sigma_rel(*ladder)
    rungs = divider.series["T"] + 1
    levels = list(spec.vcm_range())
    threshold = functools.partial(_ladder_threshold, divider, targets, corner, spec.kit)

    # each common mode as drawn, whose operating points start every shifted case
    bases = parallel.mapped(threshold, [(vcm, None, None) for vcm in levels])

    # then with one rung of one side longer by step
    cases = []
    for vcm, (_, solved) in zip(levels, bases):
        for side in SIDES:
            for index in range(rungs):
                scale = [1.0] * rungs
                scale[index] += step
                cases.append((vcm, {side: tuple(scale)}, solved))
    shifted = parallel.mapped(threshold, cases)

    found = {}
    for vcm, (base, _) in zip(levels, bases):
        values = [value for (level, _, _), (value, _) in zip(cases, shifted) if level == vcm]
        found[vcm] = sum(((value - base) / step * rung) ** 2 for value in values) ** 0.5 * 1000
    return found


def _ladder_threshold(divider, targets, corner, kit_name, case):
    """One threshold of ladder_sigma, with the operating points it reached."""
    vcm, rung_scale, starts = case
    solved = {}
    value = island_threshold(divider, targets, corner, vcm, corner.vdd, kit_name, rung_scale, starts, solved)
    return value, solved


def fit_unit(divider, resistor, spec, targets, label="divider"):
    """Smallest unit area that meets the delay and the sigma targets, or None; one progress line a width."""
    corner = spec.corner(targets["delay_corner"])
    scale = targets["extracted_capacitance_scale"]
    vrefp = spec.typical().vdd
    lengths = _grid(targets["unit_l_min_um"], targets["unit_l_max_um"], 0.1)
    for width in _grid(targets["unit_w_min_um"], targets["unit_w_max_um"], 0.1):

        # longest unit whose tap still settles in time
        def fast(length):
            return max(tap_delay(with_unit(divider, width, length), resistor, corner, targets, spec.kit, scale).values()) \
                <= targets["tap_delay_max_ns"]

        if not fast(lengths[0]):
            print(f"{label}, W {width:g} um: slower than {targets['tap_delay_max_ns']:g} ns at L {lengths[0]:g} um",
                  flush=True)
            continue
        low, high = 0, len(lengths) - 1
        if fast(lengths[high]):
            low = high
        while high - low > 1:
            middle = (low + high) // 2
            if fast(lengths[middle]):
                low = middle
            else:
                high = middle
        sized = with_unit(divider, width, lengths[low])

        # The rppd units alone bound the sigma from below, so the rungs are left out once those miss.
        unit = resistor.sigma_rel(width, lengths[low])
        sigma = max(sized.sigma(vcm, vrefp, unit) * 1000 for vcm in spec.vcm_range())
        part = " from the rppd units alone"
        if sigma <= targets["sigma_max_mv"]:
            sigma = max(divider_sigma(sized, resistor, spec, targets).values())
            part = ""
        print(f"{label}, W {width:g} um: L {lengths[low]:g} um settles in time, sigma {sigma:.2f} mV{part}",
              flush=True)
        if sigma <= targets["sigma_max_mv"]:
            return sized
    return None


def check_specification(spec):
    """Refuse a specification that no divider can hold: a supply above the stress limit."""
    limit = float(spec.row("device_stress")["max"])
    for corner in sorted(spec.corners, key=lambda c: c.name):
        if corner.vdd > limit:
            raise SizingError(f"corner {corner.name}: VDD {corner.vdd:g} V is above row device_stress's "
                              f"{limit:g} V, which the n-well at VDD would exceed to the substrate")


def no_candidates(targets):
    return (f"no unit counts hold threshold_mv = {targets['threshold_mv']:g} within threshold_tolerance_mv = "
            f"{targets['threshold_tolerance_mv']:g} for segments_min = {targets['segments_min']} to segments_max = "
            f"{targets['segments_max']}, arm_units_max = {targets['arm_units_max']}, k = {targets['k']:g}, "
            f"a = {targets['a']:g} and ratio_tolerance = {targets['ratio_tolerance']:g}")


def check_inputs(spec, design):
    """Refuse targets that the search can be known to miss before it starts: a supply above the stress limit, an
    unknown delay corner, a bus step that never crosses the threshold, no unit counts for the threshold, and a sigma
    target under what the largest unit of the search range gives."""
    check_specification(spec)
    targets = design["divider"]
    where = f"{design.get('file', 'design file')}: [divider]"
    names = sorted(corner.name for corner in spec.corners)
    if targets["delay_corner"] not in names:
        raise SizingError(f"{where} delay_corner = {targets['delay_corner']!r} is none of the specification's "
                          f"corners ({', '.join(names)})")

    # the threshold moves with VREFP, so the highest supply asks the most of the bus step
    typical = spec.typical().vdd
    highest = max(spec.corners, key=lambda c: (c.vdd, c.name))
    threshold = (targets["threshold_mv"] + targets["threshold_tolerance_mv"]) * highest.vdd / typical
    if threshold >= targets["bus_step_v"] * 1000:
        raise SizingError(f"{where} bus_step_v = {targets['bus_step_v']:g} never crosses the threshold at "
                          f"{highest.name}, up to {threshold:.1f} mV at VREFP {highest.vdd:g} V for threshold_mv = "
                          f"{targets['threshold_mv']:g}")

    ratios = candidates(spec, targets)
    if not ratios:
        raise SizingError(f"{where} {no_candidates(targets)}")

    # least unit mismatch over the search range, to which the rungs only add
    resistor = kit.rppd(spec.kit)
    widths = np.array(_grid(targets["unit_w_min_um"], targets["unit_w_max_um"], 0.1))[:, None]
    lengths = np.array(_grid(targets["unit_l_min_um"], targets["unit_l_max_um"], 0.1))[None, :]
    spread = resistor.sigma_rel(widths, lengths)
    row, column = np.unravel_index(np.argmin(spread), spread.shape)
    least = min(max(found.sigma(vcm, typical, float(spread[row, column])) * 1000 for vcm in spec.vcm_range())
                for found in ratios)
    if least > targets["sigma_max_mv"]:
        raise SizingError(f"{where} sigma_max_mv = {targets['sigma_max_mv']:g} is out of reach: the rppd units "
                          f"alone give at least {least:.2f} mV, with units of {widths[row, 0]:g} um x "
                          f"{lengths[0, column]:g} um inside unit_w_max_um and unit_l_max_um")


def check_thresholds(divider, spec, targets=None):
    """Refuse a divider whose threshold at any corner's supply leaves the window of a threshold row."""
    vcm_low, vcm_high = spec.vcm_range()
    for name in ("vth_dominant", "vth_recessive"):
        row = spec.row(name)
        low, high = float(row["min"]), float(row["max"])
        for corner in sorted(spec.corners, key=lambda c: c.name):
            for vcm in (vcm_low, vcm_high):
                if targets and targets["body_scheme"] == "islands":
                    threshold = island_threshold(divider, targets, corner, vcm, corner.vdd, spec.kit) * 1000
                else:
                    threshold = divider.threshold(vcm, corner.vdd) * 1000
                if not low <= threshold <= high:
                    raise SizingError(f"row {name}, corner {corner.name}: the divider's threshold is "
                                      f"{threshold:.1f} mV at VREFP {corner.vdd:g} V and common mode {vcm:g} V, "
                                      f"outside {low:g} mV to {high:g} mV")


def tap_load(design):
    """The load on each tap in pF and where it comes from: the input stage's largest gate capacitance over the
    corners and common modes, when the record being written holds a sized input stage, else the design's."""
    targets = design["divider"]
    path = design.get("record")
    if not path or not Path(path).is_file():
        return targets["tap_load_pf"], "design"
    try:
        record = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizingError(f"{path}: unreadable record ({error})") from None
    if not isinstance(record, dict) or "input_stage" not in record:
        return targets["tap_load_pf"], "design"

    # a sized input stage must give a positive load at every corner
    try:
        found = record["input_stage"]["predictions"]["tap_capacitance_ff"]
        loads = [float(value) for value in found.values()]
    except (KeyError, TypeError, ValueError, AttributeError):
        loads = []
    if not loads or not all(math.isfinite(load) and load > 0 for load in loads):
        raise SizingError(f"{path}: input_stage.predictions.tap_capacitance_ff is missing or not positive numbers")
    return max(loads) / 1000, "input stage"


def with_tap_load(design):
    load, _ = tap_load(design)
    return dict(design, divider=dict(design["divider"], tap_load_pf=load))


def size(spec, design):
    """The divider of least resistor area that holds every stress margin, the delay and the matching."""
    design = with_tap_load(design)
    targets = design["divider"]
    check_specification(spec)
    resistor = kit.rppd(spec.kit)
    ratios = candidates(spec, targets)
    if not ratios:
        raise SizingError(no_candidates(targets))

    # ratios that keep every node inside its stress bounds
    passing = [d for d in ratios if not failures(constraints(d, spec, targets), targets["margin_v"])]
    if not passing:
        best = max(ratios, key=lambda d: min(r["margin_v"] for r in constraints(d, spec, targets)))
        short = failures(constraints(best, spec, targets), targets["margin_v"])
        text = "; ".join(f"{r['name']} {r['worst_v']:.3f} V against {r['bound_v']:.3f} V "
                         f"(margin {r['margin_v']:.3f} V, {targets['margin_v']} V needed)" for r in short)
        raise SizingError(f"no divider ratio keeps the stress margins: {text}")

    # smallest area that meets delay and matching
    widths = len(_grid(targets["unit_w_min_um"], targets["unit_w_max_um"], 0.1))
    print(f"divider: {len(passing)} of {len(ratios)} unit counts keep the stress margins, each searched over "
          f"{widths} unit widths", flush=True)
    sized = [d for d in (fit_unit(d, resistor, spec, targets, f"divider: counts {number} of {len(passing)}")
                         for number, d in enumerate(passing, 1)) if d is not None]
    if not sized:
        raise SizingError(f"{design.get('file', 'design file')}: [divider] no unit from "
                          f"{targets['unit_w_min_um']:g} um to {targets['unit_w_max_um']:g} um wide meets both "
                          f"tap_delay_max_ns = {targets['tap_delay_max_ns']:g} and sigma_max_mv = "
                          f"{targets['sigma_max_mv']:g}, over {widths} widths for each of {len(passing)} unit counts")
    chosen = min(sized, key=lambda d: (d.total_units() * d.w_um * d.l_um, d.total_units(),
                                       json.dumps([d.series, d.parallel], sort_keys=True)))
    check_thresholds(chosen, spec, targets)
    return chosen


def body_section(divider, targets):
    """The record's body section: the pin-side T units on n-well islands, or every body on VSS."""
    scheme = targets["body_scheme"]
    if scheme not in BODY_SCHEMES:
        raise SizingError(f"body_scheme {scheme!r} is none of {', '.join(BODY_SCHEMES)}")
    if scheme == "substrate":
        return {"scheme": scheme}
    if divider.parallel["T"] != 1:
        raise SizingError(f"islands need one T string a side, not {divider.parallel['T']}: the ladder runs "
                          "from island to island along the string")
    return {"scheme": scheme,
            "ladder": {"device": "rhigh", "w_um": targets["ladder_w_um"], "l_um": targets["ladder_l_um"]},
            "diode": {"device": "dpantenna", "w_um": targets["diode_w_um"], "l_um": targets["diode_l_um"]},
            "islands_a_side": divider.series["T"], "island_xd_um": targets["island_xd_um"]}


def record(divider, spec, design):
    load_source = tap_load(design)[1]
    design = with_tap_load(design)
    targets = design["divider"]
    resistor = kit.rppd(spec.kit)
    typical = spec.typical()
    vcm_low, vcm_high = spec.vcm_range()
    low, high = spec.vdd_range()
    unit_ohm = resistor.ohm(divider.w_um, divider.l_um)

    corners = sorted(spec.corners, key=lambda c: c.name)
    delays = {c.name: tap_delay(divider, resistor, c, targets, spec.kit) for c in corners}
    scale = targets["extracted_capacitance_scale"]
    extracted = {c.name: tap_delay(divider, resistor, c, targets, spec.kit, scale) for c in corners}
    delay_pick = worst({f"{name} {edge}": value for name, edges in extracted.items() for edge, value in edges.items()})
    currents = {c.name: divider.vrefp_current(vcm_low, vcm_low, c.vdd, resistor.ohm(
        divider.w_um, divider.l_um, c.res, c.temp)) * 1e6 for c in corners}
    current_pick = worst(currents)
    rin = {c.name: divider.input_resistance(resistor.ohm(divider.w_um, divider.l_um, c.res, c.temp)) / 1e3
           for c in corners}
    islands = island_predictions(divider, spec, targets)
    island_rows = island_constraints(islands, spec, targets)
    check_islands(island_rows)
    if islands:
        rin = {name: figures["rin_kohm"] for name, figures in islands.items()}
    levers = {str(vcm): {f"{arm}_{side}": value for (arm, side), value in divider.levers(vcm, typical.vdd).items()}
              for vcm in (vcm_low, vcm_high)}

    body_scheme = body_section(divider, targets)
    arms = {arm: {"series": divider.series[arm], "parallel": divider.parallel[arm],
                  "ohm": unit_ohm * divider.series[arm] / divider.parallel[arm]} for arm in ARMS}
    body = {
        "divider": {
            "unit": {"device": "rppd", "w_um": divider.w_um, "l_um": divider.l_um, "ohm": unit_ohm,
                     "sigma_pct": resistor.sigma_rel(divider.w_um, divider.l_um) * 100},
            "arms": arms,
            "units": divider.total_units(),
            "area_um2": divider.total_units() * divider.w_um * divider.l_um,
            "body": body_scheme,
            "k": divider.k, "a": divider.a, "x": divider.x,
            "threshold_ratio": divider.threshold_ratio(),
            "predictions": {
                "threshold_mv": {f"{v:.1f}": divider.threshold(2.5, v) * 1000 for v in (low, typical.vdd, high)},
                "threshold_with_islands_mv": None if not islands else {
                    str(vcm): island_threshold(divider, targets, typical, vcm, typical.vdd, spec.kit) * 1000
                    for vcm in (vcm_low, 2.5, vcm_high)},
                "constraints": constraints(divider, spec, targets),
                "stress_cases": stress_cases(divider, spec, targets),
                "tap_window": window_cases(divider, spec),
                "input_resistance_kohm": rin,
                "islands": islands,
                "island_constraints": island_rows,
                "vrefp_current_ua": currents,
                "vrefp_current_worst": {"corner": current_pick[0], "ua": current_pick[1], "vcm_v": vcm_low},
                "tap_delay_ns": delays,
                "tap_delay_extracted_ns": extracted,
                "tap_delay_worst": {"case": delay_pick[0], "ns": delay_pick[1], "load_pf": targets["tap_load_pf"],
                                    "load_from": load_source,
                                    "capacitance_scale": scale},
                "threshold_sigma_mv": {str(k): v for k, v in divider_sigma(divider, resistor, spec, targets).items()},
                "levers_v": levers,
            },
        },
    }
    return rounded(body)


def summary(body):
    found = body["divider"]
    return (f"divider: {found['units']} units of rppd {found['unit']['w_um']} um x {found['unit']['l_um']} um, "
            f"k = {found['k']}, threshold {found['predictions']['threshold_mv']}")


def netlist_context(record):
    """What templates/canrx_divider.spice.j2 needs from the sizing record, each value checked."""
    scheme = field(record, "divider.body.scheme", "name")
    body = {"scheme": scheme}
    if scheme == "islands":
        for part in ("ladder", "diode"):
            body[part] = {"w": f"{field(record, f'divider.body.{part}.w_um'):g}u",
                          "l": f"{field(record, f'divider.body.{part}.l_um'):g}u"}
    elif scheme != "substrate":
        raise SizingError(f"divider.body.scheme = {scheme!r} is none of {', '.join(BODY_SCHEMES)}")
    arms = {arm: {count: field(record, f"divider.arms.{arm}.{count}", "count") for count in ("series", "parallel")}
            for arm in ARMS}
    unit = {"w": f"{field(record, 'divider.unit.w_um'):g}u", "l": f"{field(record, 'divider.unit.l_um'):g}u"}
    return {"arms": arms, "unit": unit, "body": body}


def divider_from_record(data):
    try:
        section = data["divider"]
        arms = section["arms"]
        return Divider(float(section["unit"]["w_um"]), float(section["unit"]["l_um"]),
                       {arm: int(arms[arm]["series"]) for arm in ARMS},
                       {arm: int(arms[arm]["parallel"]) for arm in ARMS})
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"garbled sizing record ({error!r})") from error
