# gm/ID table lookup

import itertools
import zipfile

import numpy as np

from . import sizing, tables
from .tables import TableError

AXES = ("temps", "lengths", "vsb", "vds")
ARRAYS = ("id", "gm", "gds", "gmb", "cgg", "cgd", "vth", "vdsat")

# Current density below which gm/ID is leakage and noise, in A/um
DENSITY_FLOOR = 1e-12


class Table:
    def __init__(self, data, device, corner):
        self.device, self.corner = device, corner
        self.axes = {name: np.asarray(data[name], dtype=float) for name in AXES + ("vgs",)}
        self.arrays = {name: np.asarray(data[name], dtype=float) for name in ARRAYS}

    @classmethod
    def load(cls, folder, device, corner):
        if device not in tables.DEVICES:
            raise TableError(f"no tables for device {device!r}; there are {', '.join(tables.DEVICES)}")
        path = tables.path(folder, device, corner)
        if not path.is_file():
            raise TableError(f"{path}: no table for {device} at {corner}; run bierail tables")
        try:
            with np.load(path, allow_pickle=False) as archive:
                data = {name: archive[name] for name in archive.files}
        except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: corrupt table ({error})") from error
        missing = [name for name in AXES + ("vgs", "device", "corner") + ARRAYS if name not in data]
        if missing:
            raise TableError(f"{path}: corrupt table, missing {', '.join(missing)}")
        if str(data["device"]) != device:
            raise TableError(f"{path}: holds {data['device']}, not {device}")
        if str(data["corner"]) != corner:
            raise TableError(f"{path}: holds corner {data['corner']}, not {corner}")
        shape = tuple(len(data[name]) for name in AXES + ("vgs",))
        for name in ARRAYS:
            if data[name].shape != shape or not np.all(np.isfinite(data[name])):
                raise TableError(f"{path}: corrupt table, {name} has shape {data[name].shape}, {shape} expected")
        table = cls(data, device, corner)
        tables.check_thresholds(device, table.axes | table.arrays)
        return table

    def _weights(self, name, value):
        axis = self.axes[name]
        if name == "lengths":
            axis, value = np.log(axis), np.log(value)
        if len(axis) == 1:
            if abs(value - axis[0]) > 1e-9:
                raise TableError(f"{self.device} {self.corner}: {name} {value:g} is not in the table")
            return [(0, 1.0)]
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            low, high = self.axes[name][0], self.axes[name][-1]
            shown = np.exp(value) if name == "lengths" else value
            raise TableError(f"{self.device} {self.corner}: {name} {shown:g} outside the table ({low:g} to {high:g})")
        index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
        fraction = (value - axis[index]) / (axis[index + 1] - axis[index])
        return [(index, 1 - fraction), (index + 1, fraction)]

    def curves(self, temp, length, vds, vsb):
        """Every quantity over VGS at one temperature, length and bias, interpolated."""
        weights = [self._weights(name, value) for name, value in
                   zip(AXES, (temp, length, vsb, vds))]
        result = {name: np.zeros(len(self.axes["vgs"])) for name in ARRAYS}
        for combination in itertools.product(*weights):
            index = tuple(i for i, _ in combination)
            weight = np.prod([w for _, w in combination])
            if weight == 0:
                continue
            for name in ARRAYS:
                result[name] += weight * self.arrays[name][index]
        result["vgs"] = self.axes["vgs"]
        return result

    def _derived(self, temp, length, vds, vsb):
        """Figures over VGS, from the peak of gm/ID upward where the current is above the floor."""
        curves = self.curves(temp, length, vds, vsb)
        usable = np.nonzero(curves["id"] > DENSITY_FLOOR)[0]
        if not len(usable):
            raise TableError(f"{self.device} {self.corner}: no current above {DENSITY_FLOOR:g} A/um")
        ratio = curves["gm"] / np.maximum(curves["id"], 1e-30)
        start = usable[0] + int(np.argmax(ratio[usable]))
        part = {name: values[start:] for name, values in curves.items()}
        return {"vgs": part["vgs"], "id_per_um": part["id"], "gm_id": ratio[start:],
                "gm_gds": part["gm"] / part["gds"], "ft_hz": part["gm"] / (2 * np.pi * part["cgg"]),
                "gmb_gm": part["gmb"] / part["gm"], "cgg_per_um": part["cgg"], "cgd_per_um": part["cgd"],
                "vth": part["vth"], "vdsat": part["vdsat"]}

    @staticmethod
    def _at(figures, key, value):
        point = {name: float(np.interp(value, key, values)) for name, values in figures.items()}
        point["gm_per_um"] = point["gm_id"] * point["id_per_um"]
        point["gds_per_um"] = point["gm_per_um"] / point["gm_gds"]
        return point

    def at_gm_id(self, temp, length, vds, vsb, gm_id):
        """The operating point at a gm/ID, on the strong-inversion side of its peak."""
        figures = self._derived(temp, length, vds, vsb)
        ratio = figures["gm_id"]
        if not ratio[-1] <= gm_id <= ratio[0]:
            raise TableError(f"{self.device} {self.corner}: gm/ID {gm_id:g} outside the table "
                             f"({ratio[-1]:.3g} to {ratio[0]:.3g} per volt)")
        if np.any(np.diff(ratio) > 0):
            raise TableError(f"{self.device} {self.corner}: gm/ID does not fall steadily with VGS")
        point = self._at({name: values[::-1] for name, values in figures.items()}, ratio[::-1], gm_id)
        point["gm_id"] = gm_id
        return point

    def at_density(self, temp, length, vds, vsb, id_per_um):
        """The operating point at a current density in A/um."""
        figures = self._derived(temp, length, vds, vsb)
        density = figures["id_per_um"]
        if not density[0] <= id_per_um <= density[-1]:
            raise TableError(f"{self.device} {self.corner}: current density {id_per_um:g} A/um outside the table "
                             f"({density[0]:.3g} to {density[-1]:.3g})")
        point = self._at(figures, np.log(density), np.log(id_per_um))
        point["id_per_um"] = id_per_um
        return point


def lookup(device, corner, temp, length, vds, vsb, gm_id, folder="build/gmid"):
    return Table.load(folder, device, corner).at_gm_id(temp, length, vds, vsb, gm_id)


def worst_corner(device, corners, temp, length, vds, vsb, id_per_um, quantity="gm_id", highest=False,
                 folder="build/gmid"):
    """The corner with the worst value of a quantity at a current density, whatever the order of corners."""
    values = {corner: Table.load(folder, device, corner).at_density(temp, length, vds, vsb, id_per_um)[quantity]
              for corner in corners}
    return sizing.worst(values, highest)
