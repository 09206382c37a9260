# Divider island bodies

import functools
import math
import re
from dataclasses import dataclass

import numpy as np

from .. import kit

BOLTZMANN_OVER_Q = 8.617333e-5
TNOM = 27.0

# NWell around a T unit and its rung, beyond their widths and the unit's length, as the layout draws it
ISLAND_SIDES_UM = 1.9
ISLAND_ENDS_UM = 3.27

# pass conditions for the island junctions
FORWARD_MAX_V = 0.3
REVERSE_SHARE = 0.8


class BodyError(Exception):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_Q * (temp + 273.15)


@functools.lru_cache(maxsize=4096)
def _saturation(part, temp):
    ratio = (temp + 273.15) / (TNOM + 273.15)
    vt = thermal_voltage(temp)
    return part.saturation_a * ratio ** (part.temperature_exponent / part.emission) * \
        math.exp((ratio - 1) * part.gap_ev / (part.emission * vt))


@dataclass(frozen=True)
class DiodePart:
    """One level-1 diode of a kit subcircuit, already scaled by its area factor."""
    saturation_a: float
    emission: float
    series_ohm: float
    knee_a: float
    recombination_a: float
    temperature_exponent: float
    gap_ev: float = 1.11

    def saturation(self, temp):
        return _saturation(self, temp)

    def _current(self, temp):
        """The junction's current as a function of its voltage at one temperature, forward positive, and its
        slope."""
        vt = thermal_voltage(temp)
        saturation, main_vt, recombination, knee = _saturation(self, temp), self.emission * vt, self.recombination_a, \
            self.knee_a

        def current(volts):
            main = min(volts / main_vt, 200.0)
            low = min(volts / (2 * vt), 200.0)
            value = saturation * math.expm1(main) + recombination * math.expm1(low)
            slope = saturation * math.exp(main) / main_vt + recombination * math.exp(low) / (2 * vt)
            if knee > 0 and value > 0:
                root = math.sqrt(value / knee)
                slope *= (1 + 0.5 * root) / (1 + root) ** 2
                value /= 1 + root
            return value, slope

        return current

    def junction_current(self, volts, temp):
        """Current through the junction alone, forward positive."""
        return self._current(temp)(volts)[0]

    def evaluate(self, volts, temp):
        """Current through the junction and its series resistance, and its slope; the junction voltage by
        safeguarded Newton steps on the bracket [0, volts]."""
        current_at = self._current(temp)
        if self.series_ohm <= 0 or volts <= 0:
            junction = volts
        else:
            low, high = 0.0, volts
            # start where the main junction alone would carry the whole drop across the series resistance
            scale = self.emission * thermal_voltage(temp)
            junction = min(volts, scale * math.log1p(volts / (self.series_ohm * self.saturation(temp))))
            for _ in range(100):
                current, slope = current_at(junction)
                error = junction + current * self.series_ohm - volts
                if error > 0:
                    high = junction
                else:
                    low = junction
                if high - low < 1e-14 * max(volts, 1.0):
                    break
                guess = junction - error / (1 + slope * self.series_ohm)
                if not low < guess < high:
                    guess = 0.5 * (low + high)
                if abs(guess - junction) < 1e-13:
                    junction = guess
                    break
                junction = guess
            junction = min(max(junction, low), high)
        current = current_at(junction)[0]
        step = 1e-5
        slope = (current_at(junction + step)[0] - current_at(junction - step)[0]) / (2 * step)
        return current, slope / (1 + slope * self.series_ohm)


@dataclass(frozen=True)
class Diode:
    parts: tuple

    def evaluate(self, volts, temp):
        current = slope = 0.0
        for part in self.parts:
            found = part.evaluate(volts, temp)
            current += found[0]
            slope += found[1]
        return current, slope

    def current(self, volts, temp):
        return self.evaluate(volts, temp)[0]


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _model(text, name):
    match = re.search(rf"\.model\s+{name}\s+d\s*\(?(.*?)(?=\n\s*\.|\n\s*\n|\n\*|$)", text, re.S | re.I)
    if not match:
        raise BodyError(f"diode model {name} not found in the kit")
    values = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(" + _NUMBER + r")(?=[\s)]|$)", match.group(1)):
        values.setdefault(key.lower(), float(value))
    if "is" not in values:
        raise BodyError(f"diode model {name} has no is")
    return values


def _part(values, area):
    return DiodePart(saturation_a=values["is"] * area, emission=values.get("n", 1.0),
                     series_ohm=values.get("rs", 0.0) / area if area else 0.0,
                     knee_a=values.get("ik", 0.0) * area, recombination_a=values.get("isr", 0.0) * area,
                     temperature_exponent=values.get("xti", 3.0), gap_ev=values.get("eg", 1.11))


def _diodes_text(kit_name):
    path = kit.models(kit_name) / "diodes.lib"
    try:
        return path.read_text()
    except OSError as error:
        raise BodyError(f"{path}: unreadable ({error})") from error


def dpantenna(kit_name, w_um, l_um):
    """The kit's p+ to n-well diode of the drawn size, as its three parts (area, perimeter, corners)."""
    text = _diodes_text(kit_name)
    area, perimeter = w_um * l_um, 2 * (w_um + l_um)
    return Diode((_part(_model(text, "dparea"), area), _part(_model(text, "dpperim"), perimeter),
                  _part(_model(text, "dpcorner"), 4)))


def _subckt(text, name):
    match = re.search(rf"\.subckt\s+{name}\b(.*?)\.ends\s+{name}\b", text, re.S | re.I)
    if not match:
        raise BodyError(f"subcircuit {name} not found in the kit")
    return match.group(1)


def _expression(text, key):
    match = re.search(rf"\+\s*{key}\s*=\s*('[^']*'|{_NUMBER})", text)
    if not match:
        raise BodyError(f"no {key} in the kit's island junction model")
    return match.group(1).strip("'")


def _evaluate(expression, xd_um):
    allowed = {"xds": xd_um, "sqrt": math.sqrt, "ln": math.log, "exp": math.exp}
    if re.search(r"[^\w\s.+\-*/()]", expression) or set(re.findall(r"[A-Za-z_]\w*", expression)) - set(allowed) - {"e"}:
        raise BodyError(f"unexpected expression {expression!r} in the kit's island junction model")
    return float(eval(expression.replace("^", "**"), {"__builtins__": {}}, allowed))


@dataclass(frozen=True)
class IslandJunction:
    """The kit's n-well to substrate junction (ddnwpsub) of one island as drawn."""
    area_um2: float
    perimeter_um: float
    xd_um: float
    forward: Diode
    area_farad: float
    area_grading: float
    area_potential: float
    side_farad: float
    side_grading: float
    side_potential: float
    breakdown_v: float
    breakdown_tcv: float

    def breakdown(self, temp):
        """Edge breakdown at a temperature; ngspice scales bv by 1 - tcv (T - tnom) here, so it rises with
        temperature for the kit's negative tcv (13.45 V at 27 C and 12.64 V at -55 C at xd 0, 1 uA)."""
        return self.breakdown_v * (1 - self.breakdown_tcv * (temp - TNOM))

    def capacitance(self, reverse_v):
        """Depletion capacitance at a reverse bias, from the model's area and side terms."""
        reverse_v = max(reverse_v, -0.25)
        area = self.area_farad * (1 + reverse_v / self.area_potential) ** -self.area_grading
        side = self.side_farad * (1 + reverse_v / max(self.side_potential, 0.05)) ** -self.side_grading
        return area + side


def island_junction(kit_name, area_um2, perimeter_um, xd_um):
    text = _subckt(_diodes_text(kit_name), "ddnwpsub")
    outer = _model(text, "dsub_mod")
    edge_name = "dsubedge0_mod" if xd_um < 0.6 else "dsubedgexds_mod"
    edge = _model(text.replace("'", " "), edge_name) if edge_name == "dsubedge0_mod" else None
    if edge is None:
        block = re.search(r"\.model\s+dsubedgexds_mod\s+d(.*?)(?=\n\s*\n|\.model)", text, re.S | re.I)
        if not block:
            raise BodyError("dsubedgexds_mod not found in the kit")
        edge = {}
        for key in ("is", "n", "jsw", "ik", "xti", "isr", "rs"):
            found = re.search(rf"\+\s*{key}\s*=\s*({_NUMBER})\s*$", block.group(1), re.M)
            if found:
                edge[key] = float(found.group(1))
    # the edge model's saturation current is jsw per micron of perimeter
    edge = dict(edge, **{"is": edge.get("jsw", edge["is"])})
    forward = Diode((_part(outer, area_um2), _part(edge, perimeter_um)))
    capacitor = re.search(r"\.model\s+doutcaparea_mod\s+d(.*?)(?=\n\s*\n|\.model|\.ends)", text, re.S | re.I)
    if not capacitor:
        raise BodyError("doutcaparea_mod not found in the kit")
    block = capacitor.group(1)
    values = {key: _evaluate(_expression(block, key), xd_um) for key in ("cj", "mj", "vj", "cjsw", "mjsw", "php")}

    # edge breakdown of the model that xd selects
    edge_block = re.search(rf"\.model\s+{edge_name}\s+d(.*?)(?=\n\s*\n|\.model)", text, re.S | re.I)
    if not edge_block:
        raise BodyError(f"{edge_name} not found in the kit")
    breakdown = _evaluate(_expression(edge_block.group(1), "bv"), xd_um)
    tcv = _evaluate(_expression(edge_block.group(1), "tcv"), xd_um)
    return IslandJunction(area_um2, perimeter_um, xd_um, forward,
                          values["cj"] * area_um2, values["mj"], values["vj"],
                          values["cjsw"] * perimeter_um, values["mjsw"], values["php"], breakdown, tcv)


@dataclass(frozen=True)
class Side:
    """One side of the divider with its pin-side units on islands.

    Nodes: 0 the tap, 1..n-1 the T string's inner nodes, then the islands 1..n, then the ladder foot.
    The T string's node n is the pin, driven from outside."""
    segments: int
    unit_ohm: float
    rest_ohm: float          # A, B and X arms in parallel, from the tap
    rest_volts: float        # their Thevenin voltage
    ladder_ohm: float
    diode: Diode
    junction: IslandJunction
    unit_end_farad: float    # each end of a T unit to its island
    ladder_end_farad: float  # a ladder unit's far end to its island
    tap_farad: float
    temp: float
    rung_scale: tuple = ()   # per rung from island 1's to the foot's, 1 + relative error

    def rung_ohm(self, rung):
        """Rung k joins island k to the one below it (island 1 to the foot); rung 0 joins the foot to VSS."""
        return self.ladder_ohm * (self.rung_scale[rung] if self.rung_scale else 1.0)

    @property
    def size(self):
        return self.segments + self.segments + 1

    def island(self, k):
        return self.segments - 1 + k

    @property
    def foot(self):
        return 2 * self.segments

    def string_node(self, k):
        """Index of T-string node k (0 the tap), or None for the pin."""
        return None if k == self.segments else k

    def currents(self, volts, pin):
        """Net current leaving every node, and its Jacobian."""
        size = self.size
        residual = np.zeros(size)
        jacobian = np.zeros((size, size))

        def value(node):
            return pin if node is None else volts[node]

        def conductance(a, b, g, source=0.0):
            # current from a to b through g, b may be the pin (None) or ground ("ground")
            va = volts[a]
            vb = source if b == "ground" else value(b)
            residual[a] += g * (va - vb)
            jacobian[a, a] += g
            if b not in ("ground", None):
                residual[b] -= g * (va - vb)
                jacobian[b, b] += g
                jacobian[a, b] -= g
                jacobian[b, a] -= g

        def diode(anode, cathode, part):
            # anode may be the pin; cathode may be ground
            va = value(anode)
            vc = 0.0 if cathode == "ground" else volts[cathode]
            current, slope = part.evaluate(va - vc, self.temp)
            if anode is not None:
                residual[anode] += current
                jacobian[anode, anode] += slope
                if cathode != "ground":
                    jacobian[anode, cathode] -= slope
            if cathode != "ground":
                residual[cathode] -= current
                jacobian[cathode, cathode] += slope
                if anode is not None:
                    jacobian[cathode, anode] -= slope

        g_unit = 1 / self.unit_ohm
        conductance(0, "ground", 1 / self.rest_ohm, self.rest_volts)
        for k in range(1, self.segments + 1):
            near, far = self.string_node(k - 1), self.string_node(k)
            if far is None:
                conductance(near, None, g_unit)
            else:
                conductance(near, far, g_unit)
            diode(far, self.island(k), self.diode)
            lower = self.island(k - 1) if k > 1 else self.foot
            conductance(self.island(k), lower, 1 / self.rung_ohm(k))

            # island to substrate, forward when the island is below VSS
            island = self.island(k)
            current, slope = self.junction.forward.evaluate(-volts[island], self.temp)
            residual[island] -= current
            jacobian[island, island] += slope
        conductance(self.foot, "ground", 1 / self.rung_ohm(0))
        return residual, jacobian

    def solve(self, pin, start=None):
        """DC node voltages for a pin voltage, by damped Newton steps."""
        volts = np.array(start, dtype=float) if start is not None else self._guess(pin)
        for _ in range(200):
            residual, jacobian = self.currents(volts, pin)
            step = np.linalg.solve(jacobian, -residual)
            largest = np.max(np.abs(step))
            if largest > 0.2:
                step *= 0.2 / largest
            volts += step
            if largest < 1e-9:
                return volts
        raise BodyError(f"island operating point did not converge at pin {pin:g} V")

    def _guess(self, pin):
        tap = (pin / (self.segments * self.unit_ohm) + self.rest_volts / self.rest_ohm) / \
              (1 / (self.segments * self.unit_ohm) + 1 / self.rest_ohm)
        volts = np.zeros(self.size)
        for k in range(self.segments):
            volts[k] = tap + (pin - tap) * k / self.segments
        for k in range(1, self.segments + 1):
            volts[self.island(k)] = max(tap + (pin - tap) * k / self.segments - 0.5, 0.0) * k / self.segments
        return volts

    def string(self, volts, pin):
        """T-string node voltages from the tap to the pin."""
        return np.array([volts[k] for k in range(self.segments)] + [pin])

    def islands(self, volts):
        return np.array([volts[self.island(k)] for k in range(1, self.segments + 1)])

    def stress(self, volts, pin):
        """Largest end-to-body voltage of a T unit, and the most forward island junction (volts, unit)."""
        string, islands = self.string(volts, pin), self.islands(volts)
        body = max(max(abs(string[k - 1] - islands[k - 1]), abs(string[k] - islands[k - 1]))
                   for k in range(1, self.segments + 1))
        forward = float(np.max(-islands))
        return body, forward

    def input_resistance(self, pin, step=1e-3):
        """Incremental resistance into the pin at a bias, with the diodes and the ladder."""
        currents = []
        for level in (pin - step, pin + step):
            volts = self.solve(level)
            currents.append(self.pin_current(volts, level))
        return 2 * step / (currents[1] - currents[0])

    def pin_current(self, volts, pin):
        last = self.string_node(self.segments - 1)
        top = self.island(self.segments)
        return (pin - volts[last]) / self.unit_ohm + self.diode.current(pin - volts[top], self.temp)

    def capacitances(self, volts):
        """Capacitance matrix at an operating point, and each node's coupling to the pin."""
        size = self.size
        matrix = np.zeros((size, size))
        to_pin = np.zeros(size)

        def couple(a, b, farad):
            if a is None or b is None:
                inner = b if a is None else a
                matrix[inner, inner] += farad
                to_pin[inner] += farad
                return
            matrix[a, a] += farad
            matrix[b, b] += farad
            matrix[a, b] -= farad
            matrix[b, a] -= farad

        matrix[0, 0] += self.tap_farad
        for k in range(1, self.segments + 1):
            island = self.island(k)
            couple(self.string_node(k - 1), island, self.unit_end_farad)
            couple(self.string_node(k), island, self.unit_end_farad)
            lower = self.island(k - 1) if k > 1 else self.foot
            couple(lower, island, self.ladder_end_farad)
            matrix[island, island] += self.junction.capacitance(volts[island])
        matrix[self.foot, self.foot] += self.ladder_end_farad
        return matrix, to_pin

    def step(self, levels, edge_s, hold_s, dt_s=2e-9):
        """Pin stepping through the levels with linear edges; the largest end-to-body stress and the most
        forward island junction over the run, by backward Euler."""
        times, pins = [0.0], [levels[0]]
        for level in levels[1:]:
            times += [times[-1] + hold_s, times[-1] + hold_s + edge_s]
            pins += [pins[-1], level]
        times.append(times[-1] + hold_s)
        pins.append(levels[-1])
        volts = self.solve(levels[0])
        worst_body, worst_forward = self.stress(volts, levels[0])
        previous_pin = levels[0]
        for t in np.arange(dt_s, times[-1] + dt_s / 2, dt_s):
            pin = float(np.interp(t, times, pins))
            capacitance, to_pin = self.capacitances(volts)
            charge = capacitance @ volts - to_pin * previous_pin
            new = volts.copy()
            for _ in range(100):
                residual, jacobian = self.currents(new, pin)
                residual = residual + (capacitance @ new - to_pin * pin - charge) / dt_s
                jacobian = jacobian + capacitance / dt_s
                delta = np.linalg.solve(jacobian, -residual)
                largest = np.max(np.abs(delta))
                if largest > 0.5:
                    delta *= 0.5 / largest
                new += delta
                if largest < 1e-7:
                    break
            else:
                raise BodyError(f"island step did not converge at {t * 1e6:.3f} us")
            volts, previous_pin = new, pin
            body, forward = self.stress(volts, pin)
            worst_body, worst_forward = max(worst_body, body), max(worst_forward, forward)
        return worst_body, worst_forward


def build(divider, body, kit_name, side, vrefp, res_corner="typ", temp=TNOM, tap_farad=0.0, capacitance_scale=1.0,
          island_um=None):
    """One side of an islands divider from the sizing record's body section."""
    if body.get("scheme") != "islands":
        raise BodyError(f"body scheme {body.get('scheme')!r} has no islands")
    rppd = kit.rppd(kit_name)
    rhigh = kit.resistor(kit_name, "rhigh")
    unit_ohm = rppd.ohm(divider.w_um, divider.l_um, res_corner, temp)
    ladder = body["ladder"]
    ladder_ohm = rhigh.ohm(ladder["w_um"], ladder["l_um"], res_corner, temp)
    conductances = {arm: divider.conductance(arm) / unit_ohm for arm in ("A", "B", "X")}
    ends = {"A": vrefp, "B": 0.0, "X": 0.0 if side == "H" else vrefp}
    total = sum(conductances.values())
    rest_volts = sum(conductances[arm] * ends[arm] for arm in conductances) / total
    width, length = island_um or island_size(divider, body)
    junction = island_junction(kit_name, width * length, 2 * (width + length), body["island_xd_um"])
    diode = dpantenna(kit_name, body["diode"]["w_um"], body["diode"]["l_um"])
    return Side(segments=divider.series["T"], unit_ohm=unit_ohm, rest_ohm=1 / total, rest_volts=rest_volts,
                ladder_ohm=ladder_ohm, diode=diode, junction=junction,
                unit_end_farad=capacitance_scale * rppd.end_farad(divider.w_um, divider.l_um),
                ladder_end_farad=rhigh.end_farad(ladder["w_um"], ladder["l_um"]),
                tap_farad=tap_farad, temp=temp)


def island_size(divider, body):
    """Planned island outline in um: the T unit with its ladder unit beside it, with the clearances that the
    layout generator draws."""
    return divider.w_um + body["ladder"]["w_um"] + ISLAND_SIDES_UM, divider.l_um + ISLAND_ENDS_UM


def with_junctions(text, divider, body, cell="canrx_divider"):
    """A divider netlist with the island junctions that extraction leaves out, at the planned island size."""
    if body.get("scheme") != "islands":
        return text
    width, length = island_size(divider, body)
    cards = [f"XJ_{side}{k} isl_{side.lower()}{k} VSS ddnwpsub w={width:g}u l={length:g}u xd={body['island_xd_um']:g}u"
             for side in ("H", "L") for k in range(1, divider.series["T"] * divider.parallel["T"] + 1)]
    end = f".ends {cell}"
    if end not in text:
        raise BodyError(f"no {end} in the netlist")
    return text.replace(end, "\n".join(cards + [end]))
