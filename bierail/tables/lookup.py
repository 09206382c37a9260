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

# What a lookup gives, per um of finger width where the name says so
FIGURES = ("vgs", "gm_id", "id_per_um", "gm_per_um", "gds_per_um", "gm_gds", "ft_hz", "gmb_gm",
           "cgg_per_um", "cgd_per_um", "cgg_intrinsic_per_um", "cgd_intrinsic_per_um", "vth", "vdsat")

UNITS = {"vgs": "V", "gm_id": "1/V", "id_per_um": "A/um", "gm_per_um": "S/um", "gds_per_um": "S/um",
         "gm_gds": "V/V", "ft_hz": "Hz", "gmb_gm": "1", "cgg_per_um": "F/um", "cgd_per_um": "F/um",
         "cgg_intrinsic_per_um": "F/um", "cgd_intrinsic_per_um": "F/um", "vth": "V", "vdsat": "V"}

# Positive figures that change by orders of magnitude are interpolated and blended as logarithms
LOGARITHMIC = {"id_per_um", "gm_per_um", "gm_id", "gds_per_um", "gm_gds", "ft_hz", "cgg_per_um", "cgd_per_um"}

# What a lookup can be asked at
KEYS = ("vgs", "gm_id", "id_per_um")

_loaded = {}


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
        self._rows = {}

        # the usable branch runs from the gm/ID peak upward while gm/ID falls
        usable = np.nonzero(current > DENSITY_FLOOR)[0]
        if not len(usable):
            raise TableError(f"{where}: no current above {DENSITY_FLOOR:g} A/um")
        ratio = self.figures["gm_id"]
        start = usable[0] + int(np.argmax(ratio[usable]))
        stop = start + 1
        while stop < len(ratio) and ratio[stop] < ratio[stop - 1]:
            stop += 1
        self.branch = np.arange(start, stop)

    def _interpolate(self, value, keys, rows, kind):
        # each figure along the rows, as logarithms where blended so, kept per kind of lookup
        if kind not in self._rows:
            self._rows[kind] = {name: (name in LOGARITHMIC, np.log(values[rows]) if name in LOGARITHMIC
                                       else values[rows]) for name, values in self.figures.items()}
        point = {}
        for name, (logarithmic, values) in self._rows[kind].items():
            found = np.interp(value, keys, values)
            point[name] = float(np.exp(found)) if logarithmic else float(found)
        return point

    def at(self, key, value):
        """Every figure at a VGS, a gm/ID or a current density, interpolated along this curve."""
        if key == "vgs":
            vgs = self.figures["vgs"]
            if not vgs[0] <= value <= vgs[-1]:
                raise TableError(f"{self.where}: VGS {value:g} V outside the table ({vgs[0]:g} to {vgs[-1]:g} V)")
            return self._interpolate(value, vgs, np.arange(len(vgs)), "vgs")
        ratio = self.figures["gm_id"][self.branch]
        density = self.figures["id_per_um"][self.branch]
        if key == "gm_id":
            if not ratio[-1] <= value <= ratio[0]:
                raise TableError(f"{self.where}: gm/ID {value:g} outside the table "
                                 f"({ratio[-1]:.3g} to {ratio[0]:.3g} per volt)")
            point = self._interpolate(value, ratio[::-1], self.branch[::-1], "gm_id")
        elif key == "id_per_um":
            if not density[0] <= value <= density[-1]:
                raise TableError(f"{self.where}: current density {value:g} A/um outside the table "
                                 f"({density[0]:.3g} to {density[-1]:.3g})")
            point = self._interpolate(np.log(value), np.log(density), self.branch, "id_per_um")
        else:
            raise TableError(f"a lookup is asked at one of {', '.join(KEYS)}, not {key!r}")
        point[key] = float(value)
        return point


class Table:
    def __init__(self, data, device, corner):
        self.device, self.corner = device, corner
        self.axes = {name: np.asarray(data[name], dtype=float) for name in tables.AXES}
        self.arrays = {name: np.asarray(data[name]) for name in tables.QUANTITIES}
        self._curves = {}
        self._axes = {name: [float(value) for value in (np.log(values) if name == "lengths" else values)]
                      for name, values in self.axes.items()}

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
        if name == "lengths":
            value = np.log(value)
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            low, high = self.axes[name][0], self.axes[name][-1]
            shown = np.exp(value) if name == "lengths" else value
            raise TableError(f"{self.device} {self.corner}: {ASKED[name]} {shown:g} outside the table "
                             f"({low:g} to {high:g})")
        index = min(max(bisect.bisect_left(axis, value) - 1, 0), len(axis) - 2)
        fraction = min(max((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0), 1.0)
        return [(index, 1 - fraction), (index + 1, fraction)]

    def neighbours(self, temp, length, vds, vsb, width):
        """Grid points around the asked bias with their weights, blended in temperature, log L, VSB and VDS."""
        column = self.width_index(width)
        weights = [self._weights(name, value) for name, value in zip(BLENDED, (temp, length, vsb, vds))]
        found = []
        for combination in itertools.product(*weights):
            weight = math.prod(w for _, w in combination)
            if weight > 0:
                found.append(((column,) + tuple(i for i, _ in combination), weight))
        return found

    def curve(self, index):
        if index not in self._curves:
            where = (f"{self.device} {self.corner} at W {self.axes['widths'][index[0]]:g} um, "
                     f"{self.axes['temps'][index[1]]:g} C, L {self.axes['lengths'][index[2]]:g} um, "
                     f"VSB {self.axes['vsb'][index[3]]:g} V, VDS {self.axes['vds'][index[4]]:g} V")
            self._curves[index] = Curve({name: values[index] for name, values in self.arrays.items()},
                                        self.axes["vgs"], where)
        return self._curves[index]

    def point(self, key, value, temp, length, vds, vsb, width):
        """Every figure at one operating point, each neighbour first taken to the asked gm/ID, density or VGS."""
        found = self.neighbours(temp, length, vds, vsb, width)
        if key == "vgs":
            # take each neighbour to the same overdrive, so that a threshold shift between grid points
            # does not read as a change of current
            thresholds = [self.curve(index).at("vgs", value)["vth"] for index, _ in found]
            threshold = sum(weight * vth for (_, weight), vth in zip(found, thresholds))
            points = [self.curve(index).at("vgs", float(np.clip(value + vth - threshold, 0, self.axes["vgs"][-1])))
                      for (index, _), vth in zip(found, thresholds)]
        elif key == "gm_id":
            # gm/ID times the thermal voltage marks the inversion level, so a neighbour at another temperature
            # is read at the gm/ID that gives the asked inversion level there
            kelvin = temp + ZERO_CELSIUS
            points = [self.curve(index).at(key, value * kelvin / (self.axes["temps"][index[1]] + ZERO_CELSIUS))
                      for index, _ in found]
        else:
            points = [self.curve(index).at(key, value) for index, _ in found]
        weights = np.array([weight for _, weight in found])
        result = {}
        for name in FIGURES:
            values = np.array([point[name] for point in points])
            result[name] = float(np.exp(weights @ np.log(values))) if name in LOGARITHMIC else float(weights @ values)
        result[key] = float(value)
        if key == "gm_id":
            result["gm_per_um"] = value * result["id_per_um"]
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

