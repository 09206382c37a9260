# gm/ID table lookup

import bisect
import itertools
import math
import zipfile

import numpy as np

from .. import sizing
from . import build as tables
from .build import TableError

# Axes a lookup blends over, in stored order after the finger width
BLENDED = ("temps", "lengths", "vsb", "vds")
ASKED = {"temps": "temp", "lengths": "length", "vsb": "vsb", "vds": "vds"}

# Current density below which gm/ID is leakage and noise, in A/um
DENSITY_FLOOR = 1e-12
ZERO_CELSIUS = 273.15

# The threshold follows the square root of VSB plus about twice the Fermi potential (V), so VSB is blended in that
# coordinate. Straight lines in VSB put VGS up to 4 mV low between the first two grid points.
BODY_POTENTIAL = {"sg13_hv_nmos": 1.0, "sg13_hv_pmos": 1.25}

# Steps of the resampled gate sweep (V) and of the blended gm/ID curve over log density
FINE_VGS_STEP = 0.005
DENSITY_POINTS = 160
REFINE_POINTS = 64
RIPPLE = 0.001

# What a lookup gives, per um of finger width where the name says so
FIGURES = ("vgs", "gm_id", "id_per_um", "gm_per_um", "gds_per_um", "gm_gds", "ft_hz", "gmb_gm",
           "cgg_per_um", "cgd_per_um", "cgg_intrinsic_per_um", "cgd_intrinsic_per_um", "vth", "vdsat")

UNITS = {"vgs": "V", "gm_id": "1/V", "id_per_um": "A/um", "gm_per_um": "S/um", "gds_per_um": "S/um",
         "gm_gds": "V/V", "ft_hz": "Hz", "gmb_gm": "1", "cgg_per_um": "F/um", "cgd_per_um": "F/um",
         "cgg_intrinsic_per_um": "F/um", "cgd_intrinsic_per_um": "F/um", "vth": "V", "vdsat": "V"}

# Positive figures that change by orders of magnitude are interpolated and blended as logarithms
LOGARITHMIC = {"id_per_um", "gm_per_um", "gm_id", "gds_per_um", "gm_gds", "ft_hz", "cgg_per_um", "cgd_per_um"}

# Figures read straight off the gate sweep. The current and gm/ID come from the resampled sweep, and gm, gm/gds and
# fT are worked out from the blended figures.
SWEPT = ("gds_per_um", "gmb_gm", "cgg_per_um", "cgd_per_um", "cgg_intrinsic_per_um", "cgd_intrinsic_per_um",
         "vth", "vdsat")

# What a lookup can be asked at
KEYS = ("vgs", "gm_id", "id_per_um")

_loaded = {}


def _resample(vgs, current, gm, step=FINE_VGS_STEP):
    """log id and gm/ID on a finer VGS grid. log id is a cubic Hermite curve with the model's gm/ID as its slope
    at each table point, and gm/ID a Catmull-Rom curve through the table's values. The NMOS model's gm/ID and
    the slope of its log id between table points differ by up to 2.4 % at VDS 3.3 V and -55 C, so gm/ID is not
    taken from the slope of log id. Next to the floor both are straight lines."""
    parts = max(1, int(round((vgs[1] - vgs[0]) / step)))
    s = np.arange(parts) / parts
    h = np.diff(vgs)[:, None]
    log_current = np.log(np.maximum(current, 1e-30))
    ratio = gm / np.maximum(current, 1e-30)
    y0, y1 = log_current[:-1, None], log_current[1:, None]
    m0, m1 = ratio[:-1, None], ratio[1:, None]
    value = ((2 * s**3 - 3 * s**2 + 1) * y0 + (s**3 - 2 * s**2 + s) * h * m0 + (3 * s**2 - 2 * s**3) * y1
             + (s**3 - s**2) * h * m1)

    # gm/ID with central differences as slopes, one-sided at the ends of the sweep
    slope = np.gradient(ratio, vgs)
    d0, d1 = slope[:-1, None], slope[1:, None]
    curved = ((2 * s**3 - 3 * s**2 + 1) * m0 + (s**3 - 2 * s**2 + s) * h * d0 + (3 * s**2 - 2 * s**3) * m1
              + (s**3 - s**2) * h * d1)

    # straight lines next to the floor
    straight = ~((current[:-1] > DENSITY_FLOOR) & (current[1:] > DENSITY_FLOOR))
    straight = (straight | np.append(straight[1:], False) | np.insert(straight[:-1], 0, False))[:, None]
    value = np.where(straight, y0 + s * (y1 - y0), value)
    curved = np.where(straight, m0 + s * (m1 - m0), curved)
    fine = (vgs[:-1, None] + s * h).ravel()
    return (np.append(fine, vgs[-1]), np.append(value.ravel(), log_current[-1]),
            np.append(curved.ravel(), ratio[-1]))


def _lerp(axis, step, rows, value):
    """Rows of figures over an evenly spaced axis, at one value on it."""
    place = min(max((value - axis[0]) / step, 0.0), len(axis) - 1.0)
    index = min(int(place), len(axis) - 2)
    fraction = place - index
    return rows[..., index] * (1 - fraction) + rows[..., index + 1] * fraction


class Curve:
    """Every figure over VGS at one grid point of the table."""

    def __init__(self, arrays, vgs, where):
        self.where = where
        current = arrays["id"].astype(float)
        gm = arrays["gm"].astype(float)
        floor = np.maximum(current, 1e-30)
        self.figures = {
            "vgs": vgs, "id_per_um": floor, "gm_per_um": np.maximum(gm, 1e-30),
            "gds_per_um": np.maximum(arrays["gds"].astype(float), 1e-30),
            "gm_id": gm / floor, "gmb_gm": arrays["gmb"] / np.maximum(gm, 1e-30),
            "cgg_per_um": arrays["cgg"].astype(float), "cgd_per_um": arrays["cgd"].astype(float),
            "cgg_intrinsic_per_um": arrays["cgg_intrinsic"].astype(float),
            "cgd_intrinsic_per_um": arrays["cgd_intrinsic"].astype(float),
            "vth": arrays["vth"].astype(float), "vdsat": arrays["vdsat"].astype(float)}
        self.figures["gm_gds"] = self.figures["gm_per_um"] / self.figures["gds_per_um"]
        self.figures["ft_hz"] = self.figures["gm_per_um"] / (2 * np.pi * self.figures["cgg_per_um"])
        self.vgs, self.step = vgs, float(vgs[1] - vgs[0])
        self.rows = np.array([np.log(self.figures[name]) if name in LOGARITHMIC else self.figures[name]
                              for name in SWEPT])

        # the strong-inversion branch runs from the gm/ID peak upward while gm/ID falls
        usable = np.nonzero(current > DENSITY_FLOOR)[0]
        if not len(usable):
            raise TableError(f"{where}: no current above {DENSITY_FLOOR:g} A/um")
        ratio = self.figures["gm_id"]
        start = usable[0] + int(np.argmax(ratio[usable]))
        stop = start + 1
        while stop < len(ratio) and ratio[stop] < ratio[stop - 1]:
            stop += 1
        self.branch = np.arange(start, stop)

        # a density is looked up on the part of the resampled sweep that rises above the floor to its end
        self.fine_vgs, self.log_density, fine_ratio = _resample(vgs, current, gm)
        self.log_gm_id = np.log(np.maximum(fine_ratio, 1e-30))
        kept = (self.log_density > math.log(DENSITY_FLOOR)) & (fine_ratio > 0)
        broken = np.nonzero(~kept[:-1] | (np.diff(self.log_density) <= 0))[0]
        self.first = int(broken[-1]) + 1 if len(broken) else 0
        if not kept[-1] or len(self.fine_vgs) - self.first < 2:
            raise TableError(f"{where}: the current does not rise above {DENSITY_FLOOR:g} A/um")
        self.fine_step = float(self.fine_vgs[1] - self.fine_vgs[0])

        # the log density at which gm/ID has fallen to half its peak, which marks the onset of strong inversion
        ratio_fine = self.log_gm_id[self.first:]
        top = int(np.argmax(ratio_fine))
        below = np.nonzero(ratio_fine[top:] < ratio_fine[top] - math.log(2))[0]
        self.reference = float(self.log_density[self.first + top + below[0]]) if len(below) else None

    @property
    def densities(self):
        """The lowest and highest log current density that can be looked up."""
        return float(self.log_density[self.first]), float(self.log_density[-1])

    def at_vgs(self, vgs):
        """VGS, log id, log gm/ID and the swept figures at a VGS, ready for blending."""
        if not self.vgs[0] - 1e-9 <= vgs <= self.vgs[-1] + 1e-9:
            raise TableError(f"{self.where}: VGS {vgs:g} V outside the table ({self.vgs[0]:g} to {self.vgs[-1]:g} V)")
        fine = _lerp(self.fine_vgs, self.fine_step, np.array([self.log_density, self.log_gm_id]), vgs)
        return np.concatenate(([vgs], fine, _lerp(self.vgs, self.step, self.rows, vgs)))

    def threshold(self, vgs):
        return float(_lerp(self.vgs, self.step, self.rows[SWEPT.index("vth")], min(max(vgs, 0.0), self.vgs[-1])))

    def at_log_density(self, log_density):
        """The same at a log current density."""
        low, high = self.densities
        if not low - 1e-9 <= log_density <= high + 1e-9:
            raise TableError(f"{self.where}: current density {math.exp(log_density):.4g} A/um outside the table "
                             f"({math.exp(low):.3g} to {math.exp(high):.3g})")
        vgs = float(np.interp(log_density, self.log_density[self.first:], self.fine_vgs[self.first:]))
        return self.at_vgs(vgs)

    def log_gm_id_at(self, log_density):
        """log gm/ID at an array of log current densities inside the range."""
        return np.interp(log_density, self.log_density[self.first:], self.log_gm_id[self.first:])


def _linear(axis, value):
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    fraction = min(max((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0), 1.0)
    return {index: 1 - fraction, index + 1: fraction}


def _slope(axis, node):
    """Weights that give the slope at a grid point of the parabola through it and its two neighbours."""
    first = min(max(node - 1, 0), len(axis) - 3)
    points = axis[first:first + 3]
    at = axis[node]
    weights = {}
    for place, x in enumerate(points):
        others = [other for other in points if other != x]
        weights[first + place] = ((at - others[0]) + (at - others[1])) / ((x - others[0]) * (x - others[1]))
    return weights


def _cubic(axis, value):
    """Weights of a cubic Hermite curve between the two grid points around value, whose slope at each is that of
    the parabola through it and its neighbours; some weights are negative and all add up to one."""
    if len(axis) < 3:
        return _linear(axis, value)
    index = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    h = axis[index + 1] - axis[index]
    s = min(max((value - axis[index]) / h, 0.0), 1.0)
    weights = {index: 2 * s**3 - 3 * s**2 + 1, index + 1: 3 * s**2 - 2 * s**3}
    for node, factor in ((index, h * (s**3 - 2 * s**2 + s)), (index + 1, h * (s**3 - s**2))):
        for place, weight in _slope(axis, node).items():
            weights[place] = weights.get(place, 0.0) + factor * weight
    return weights


class Table:
    def __init__(self, data, device, corner):
        self.device, self.corner = device, corner
        self.axes = {name: np.asarray(data[name], dtype=float) for name in tables.AXES}
        self.arrays = {name: np.asarray(data[name]) for name in tables.QUANTITIES}
        self._curves = {}
        self._axes = {name: [float(value) for value in self._coordinate(name, values)]
                      for name, values in self.axes.items()}

    def _coordinate(self, name, value):
        """The coordinate an axis is blended in: log L, and the square root of VSB plus the body potential."""
        if name == "lengths":
            return np.log(value)
        if name == "vsb":
            return np.sqrt(np.asarray(value) + BODY_POTENTIAL[self.device])
        return value

    @classmethod
    def load(cls, folder, device, corner):
        """The table of a device and corner, read once per process."""
        if device not in tables.DEVICES:
            raise TableError(f"no tables for device {device!r}; there are {', '.join(tables.DEVICES)}")
        path = tables.path(folder, device, corner)
        if not path.is_file():
            raise TableError(f"{path}: no table for {device} at {corner}; run bierail tables")
        stamp = path.stat()
        key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
        if key not in _loaded:
            _loaded[key] = cls._read(path, device, corner)
        return _loaded[key]

    @classmethod
    def _read(cls, path, device, corner):
        try:
            with np.load(path, allow_pickle=False) as archive:
                data = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: corrupt table ({error})") from error
        missing = [name for name in tables.AXES + ("device", "corner") + tables.QUANTITIES if name not in data]
        if missing:
            raise TableError(f"{path}: corrupt table, missing {', '.join(missing)}; rebuild it with bierail tables")
        if str(data["device"]) != device:
            raise TableError(f"{path}: holds {data['device']}, not {device}")
        if str(data["corner"]) != corner:
            raise TableError(f"{path}: holds corner {data['corner']}, not {corner}")
        shape = tuple(len(data[name]) for name in tables.AXES)
        for name in tables.QUANTITIES:
            if data[name].shape != shape or not np.all(np.isfinite(data[name])):
                raise TableError(f"{path}: corrupt table, {name} has shape {data[name].shape}, {shape} expected")
        table = cls(data, device, corner)
        tables.check_thresholds(device, table.axes | table.arrays)
        return table

    def width_index(self, width):
        widths = self.axes["widths"]
        found = np.nonzero(np.abs(widths - width) < 1e-6)[0]
        if not len(found):
            shown = ", ".join(f"{value:g}" for value in widths)
            raise TableError(f"{self.device} {self.corner}: finger width {width:g} um is not tabled ({shown} um); "
                             f"size in whole fingers of a tabled width")
        return int(found[0])

    def _weights(self, name, value):
        axis = self._axes[name]
        low, high = self.axes[name][0], self.axes[name][-1]
        if not low - 1e-9 <= value <= high + 1e-9:
            raise TableError(f"{self.device} {self.corner}: {ASKED[name]} {value:g} outside the table "
                             f"({low:g} to {high:g})")
        weights = _cubic(axis, float(self._coordinate(name, min(max(value, low), high))))
        return [(index, weight) for index, weight in sorted(weights.items()) if weight != 0]

    def neighbours(self, temp, length, vds, vsb, width):
        """Grid points around the asked bias with their weights, a cubic along each axis (in log L, and in the
        square root of VSB plus the body potential)."""
        column = self.width_index(width)
        weights = [self._weights(name, value) for name, value in zip(BLENDED, (temp, length, vsb, vds))]
        found = []
        for combination in itertools.product(*weights):
            found.append(((column,) + tuple(i for i, _ in combination), math.prod(w for _, w in combination)))
        return found

    def curve(self, index):
        if index not in self._curves:
            where = (f"{self.device} {self.corner} at W {self.axes['widths'][index[0]]:g} um, "
                     f"{self.axes['temps'][index[1]]:g} C, L {self.axes['lengths'][index[2]]:g} um, "
                     f"VSB {self.axes['vsb'][index[3]]:g} V, VDS {self.axes['vds'][index[4]]:g} V")
            self._curves[index] = Curve({name: values[index] for name, values in self.arrays.items()},
                                        self.axes["vgs"], where)
        return self._curves[index]

    def _peak_and_branch(self, curves, weights, shifts, scales, where):
        """The blended gm/ID over the log densities every neighbour reaches: its peak and the falling branch above."""
        low = max(curve.densities[0] - shift for curve, shift in zip(curves, shifts))
        high = min(curve.densities[1] - shift for curve, shift in zip(curves, shifts))
        if not low < high:
            raise TableError(f"{where}: the neighbouring grid points share no current density")

        def blend(log_density):
            return np.exp(sum(weight * (curve.log_gm_id_at(log_density + shift) + scale)
                              for curve, weight, shift, scale in zip(curves, weights, shifts, scales)))

        # peak on a coarse grid, then between its neighbours
        grid = np.linspace(low, high, DENSITY_POINTS)
        ratio = blend(grid)
        top = int(np.argmax(ratio))
        around = np.linspace(grid[max(top - 1, 0)], grid[min(top + 1, len(grid) - 1)], REFINE_POINTS)
        near = blend(around)
        peak = (float(around[np.argmax(near)]), float(near.max()))

        # The branch falls from the peak and ends where gm/ID rises again. The negative weights of a cubic blend
        # leave ripples of up to 0.02 % past the peak, so rises under 0.1 % are flattened rather than taken as the end.
        stop, lowest = top + 1, ratio[top]
        while stop < len(grid) and ratio[stop] <= lowest * (1 + RIPPLE):
            lowest = min(lowest, ratio[stop])
            stop += 1
        falling = np.minimum.accumulate(np.concatenate(([peak[1]], ratio[top + 1:stop])))
        return peak, (np.concatenate(([peak[0]], grid[top + 1:stop])), falling), blend

    def _density_at_gm_id(self, gm_id, curves, weights, shifts, scales, where):
        """The log current density at which the blended neighbours give gm_id on the strong-inversion side."""
        peak, (grid, ratio), blend = self._peak_and_branch(curves, weights, shifts, scales, where)
        if not ratio[-1] <= gm_id <= peak[1]:
            vgs = self._blend(curves, weights, shifts, scales, peak[0])[0]
            raise TableError(f"{where}: gm/ID {gm_id:g} outside the table ({ratio[-1]:.3g} to {peak[1]:.4g} per "
                             f"volt), whose blended curve peaks at {peak[1]:.4g} per volt at {math.exp(peak[0]):.3g} "
                             f"A/um and VGS {vgs:.4f} V")
        if len(grid) == 1:
            return peak[0]

        # bracket on the branch, then interpolate on a finer grid inside the bracket
        place = min(max(int(np.searchsorted(-ratio, -gm_id, side="right")) - 1, 0), len(grid) - 2)
        inside = np.linspace(grid[place], grid[place + 1], REFINE_POINTS)
        falling = np.minimum.accumulate(blend(inside))
        return float(np.interp(gm_id, falling[::-1], inside[::-1]))

    @staticmethod
    def _blend(curves, weights, shifts, scales, log_density):
        rows = np.array([curve.at_log_density(log_density + shift) for curve, shift in zip(curves, shifts)])
        blended = weights @ rows
        blended[2] += weights @ scales
        return blended

    def _around(self, temp, length, vds, vsb, width):
        """The neighbours of a bias: their curves, weights, the log density shifts that keep density times
        length, and the log gm/ID shifts that keep gm/ID times absolute temperature."""
        found = self.neighbours(temp, length, vds, vsb, width)
        curves = [self.curve(index) for index, _ in found]
        weights = np.array([weight for _, weight in found])
        lengths = np.array([self.axes["lengths"][index[2]] for index, _ in found])
        kelvin = np.array([self.axes["temps"][index[1]] for index, _ in found]) + ZERO_CELSIUS
        where = (f"{self.device} {self.corner} at {temp:g} C, L {length:g} um, W {width:g} um, VSB {vsb:g} V, "
                 f"VDS {vds:g} V")
        references = [curve.reference for curve in curves]
        if None in references:
            shifts = np.log(length / lengths)
        else:
            shifts = np.array(references) - weights @ np.array(references)
        return curves, weights, shifts, np.log(kelvin / (temp + ZERO_CELSIUS)), where

    def peak(self, temp, length, vds, vsb, width):
        """The highest gm/ID that a lookup at this bias gives, with its current density and VGS."""
        curves, weights, shifts, scales, where = self._around(temp, length, vds, vsb, width)
        (log_density, ratio), _, _ = self._peak_and_branch(curves, weights, shifts, scales, where)
        blended = self._blend(curves, weights, shifts, scales, log_density)
        return {"gm_id": ratio, "id_per_um": math.exp(log_density), "vgs": float(blended[0])}

    def point(self, key, value, temp, length, vds, vsb, width):
        """Every figure at one operating point, each neighbour first taken to the asked VGS, gm/ID or density."""
        if key not in KEYS:
            raise TableError(f"a lookup is asked at one of {', '.join(KEYS)}, not {key!r}")
        curves, weights, shifts, scales, where = self._around(temp, length, vds, vsb, width)
        if key == "vgs":
            # take each neighbour to the same overdrive, so that a threshold shift between grid points
            # does not read as a change of current
            if not self.axes["vgs"][0] <= value <= self.axes["vgs"][-1]:
                raise TableError(f"{where}: VGS {value:g} V outside the table "
                                 f"({self.axes['vgs'][0]:g} to {self.axes['vgs'][-1]:g} V)")
            thresholds = np.array([curve.threshold(value) for curve in curves])
            threshold = float(weights @ thresholds)
            rows = np.array([curve.at_vgs(float(np.clip(value + vth - threshold, 0, self.axes["vgs"][-1])))
                             for curve, vth in zip(curves, thresholds)])
            blended = weights @ rows
        else:
            # each neighbour is read at the density and gm/ID that give the asked inversion level
            if key == "gm_id":
                log_density = self._density_at_gm_id(value, curves, weights, shifts, scales, where)
            elif value > 0:
                log_density = math.log(value)
            else:
                raise TableError(f"{where}: current density {value:g} A/um outside the table")
            blended = self._blend(curves, weights, shifts, scales, log_density)

        result = {"vgs": float(blended[0]), "id_per_um": math.exp(blended[1]), "gm_id": math.exp(blended[2])}
        for name, found_value in zip(SWEPT, blended[3:]):
            result[name] = math.exp(found_value) if name in LOGARITHMIC else float(found_value)
        result[key] = float(value)
        result["gm_per_um"] = result["gm_id"] * result["id_per_um"]
        result["gm_gds"] = result["gm_per_um"] / result["gds_per_um"]
        result["ft_hz"] = result["gm_per_um"] / (2 * math.pi * result["cgg_per_um"])
        result.update(device=self.device, corner=self.corner, temp=float(temp), length=float(length),
                      vds=float(vds), vsb=float(vsb), width=float(width))
        return result

    def at_gm_id(self, temp, length, vds, vsb, gm_id, width):
        return self.point("gm_id", gm_id, temp, length, vds, vsb, width)

    def at_density(self, temp, length, vds, vsb, id_per_um, width):
        return self.point("id_per_um", id_per_um, temp, length, vds, vsb, width)

    def at_vgs(self, temp, length, vds, vsb, vgs, width):
        return self.point("vgs", vgs, temp, length, vds, vsb, width)

    def lookup(self, quantity, *, temp, length, vds, vsb, width, **asked):
        """A figure at the asked points; every argument may be an array and they broadcast together."""
        if quantity not in FIGURES:
            raise TableError(f"no figure {quantity!r}; there are {', '.join(FIGURES)}")
        if len(asked) != 1 or next(iter(asked)) not in KEYS:
            raise TableError(f"ask a lookup at exactly one of {', '.join(KEYS)}")
        key, values = next(iter(asked.items()))
        grids = np.broadcast_arrays(*(np.asarray(value, dtype=float)
                                      for value in (values, temp, length, vds, vsb, width)))
        result = np.empty(grids[0].shape)
        for place in np.ndindex(result.shape):
            value, *where = (float(grid[place]) for grid in grids)
            result[place] = self.point(key, value, *where)[quantity]
        return float(result) if result.ndim == 0 else result


def lookup(folder, device, corner, quantity, **asked):
    """One figure from the table of a device and corner, as Table.lookup gives it."""
    return Table.load(folder, device, corner).lookup(quantity, **asked)


def worst_corner(device, corners, temp, length, vds, vsb, id_per_um, width, quantity="gm_id", highest=False,
                 folder="build/gmid"):
    """The corner with the worst value of a quantity at a current density, whatever the order of corners."""
    values = {corner: Table.load(folder, device, corner).at_density(temp, length, vds, vsb, id_per_um, width)[quantity]
              for corner in corners}
    return sizing.worst(values, highest)

