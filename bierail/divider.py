# Input divider arithmetic

from dataclasses import dataclass

import numpy as np

ARMS = ("T", "A", "B", "X")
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
    def network(self, unit_ohm, end_farad, load_farad):
        """Conductance and capacitance matrices of one side, the tap as node 0, and the pin coupling."""
        nodes = ["tap"]
        branches = []
        for arm in ARMS:
            for string in range(self.parallel[arm]):
                chain = ["tap"] + [f"{arm}{string}.{i}" for i in range(1, self.series[arm])]
                nodes += chain[1:]
                chain.append("pin" if arm == "T" else "ground")
                branches += list(zip(chain[:-1], chain[1:]))
        index = {name: i for i, name in enumerate(nodes)}
        size = len(nodes)
        conductance = np.zeros((size, size))
        capacitance = np.zeros(size)
        drive = np.zeros(size)
        capacitance[0] += load_farad
        g = 1 / unit_ohm
        for a, b in branches:
            for name in (a, b):
                if name in index:
                    capacitance[index[name]] += end_farad
            if a in index and b in index:
                i, j = index[a], index[b]
                conductance[i, i] += g
                conductance[j, j] += g
                conductance[i, j] -= g
                conductance[j, i] -= g
            else:
                inner, outer = (a, b) if a in index else (b, a)
                conductance[index[inner], index[inner]] += g
                if outer == "pin":
                    drive[index[inner]] += g
        return conductance, capacitance, drive

    def tap_response(self, unit_ohm, end_farad, load_farad, ramp_s):
        """Tap voltage over its final value after a pin ramp from 0 to 1 V, as a function of time."""
        conductance, capacitance, drive = self.network(unit_ohm, end_farad, load_farad)
        scale = 1 / np.sqrt(capacitance)
        system = conductance * scale[:, None] * scale[None, :]
        rates, modes = np.linalg.eigh(system)
        weights = modes[0, :] * scale[0] * (modes.T @ (drive * scale)) / rates
        final = weights.sum()

        def ramp(t):
            t = max(t, 0.0)
            return (t + np.expm1(-rates * t) / rates) / ramp_s

        def response(t):
            return float((ramp(t) - ramp(t - ramp_s)) @ weights / final)

        return response, 1 / rates[0]

    def tap_delays(self, vrefp, unit_ohm, end_farad, load_farad, step_v=1.5, ramp_s=5e-9):
        """Delay from the bus edge's midpoint to the tap crossing, for the dominant and recessive edges."""
        response, slowest = self.tap_response(unit_ohm, end_farad, load_farad, ramp_s)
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
