# Specification and design targets

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import kit


class ConfigError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str


@dataclass
class Specification:
    kit: str
    corners: list
    rows: dict

    def row(self, name):
        if name not in self.rows:
            raise ConfigError(f"the specification has no row {name!r}")
        return self.rows[name]

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise ConfigError(f"the specification has no corner {name!r}")

    def typical(self):
        return self.corner("tt")

    def vdd_range(self):
        values = [corner.vdd for corner in self.corners]
        return min(values), max(values)

    def vcm_range(self):
        values = self.row("vth_dominant").get("at", {}).get("vcm")
        if not values:
            raise ConfigError("row vth_dominant names no common-mode points")
        return min(values), max(values)


def _load(path, what):
    path = Path(path)
    if not path.is_file():
        raise ConfigError(f"{path}: no such {what}")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise ConfigError(f"{path}: unreadable {what}: {error}") from error


_RES = {None: "typ", "typ": "typ", "bcs": "bcs", "wcs": "wcs"}


def specification(path):
    data = _load(path, "limits file")
    try:
        kit.root(data["kit"])
        processes = kit.mos_corners(data["kit"])
        corners = []
        for entry in data["corner"]:
            if entry["process"] not in processes:
                raise ConfigError(f"{path}: corner {entry['name']}: process {entry['process']!r} is no section of "
                                  f"the kit's cornerMOShv.lib ({', '.join(processes)})")
            res = entry.get("res")
            if res not in _RES:
                raise ConfigError(f"{path}: corner {entry['name']}: unknown resistor corner {res!r}")
            for key in ("vdd", "temp"):
                if not _is_number(entry[key]):
                    raise ConfigError(f"{path}: corner {entry['name']}: {key} = {entry[key]!r} is not a number")
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                  float(entry["temp"]), _RES[res]))
        rows = {row["name"]: row for row in data["spec"]}
        names = {corner.name for corner in corners}
        for row in rows.values():
            check_row(path, row, names)
    except kit.KitError as error:
        raise ConfigError(f"{path}: {error}") from error
    except (KeyError, TypeError, ValueError) as error:
        raise ConfigError(f"{path}: garbled limits file ({error!r})") from error
    if not corners or not rows:
        raise ConfigError(f"{path}: no corners or no rows")
    return Specification(data["kit"], corners, rows)


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check_row(path, row, corners):
    """Refuse a specification row that holds a value of the wrong type."""
    name = row.get("name")
    if not isinstance(name, str):
        raise ConfigError(f"{path}: a row without a name")
    for key in ("min", "max"):
        if key in row and not _is_number(row[key]):
            raise ConfigError(f"{path}: row {name}: {key} = {row[key]!r} is not a number")
    if "samples" in row and (not isinstance(row["samples"], int) or isinstance(row["samples"], bool)
                             or row["samples"] < 1):
        raise ConfigError(f"{path}: row {name}: samples = {row['samples']!r} is not a positive whole number")
    if "stretch" in row and not isinstance(row["stretch"], bool):
        raise ConfigError(f"{path}: row {name}: stretch = {row['stretch']!r} is not true or false")
    if "figure" in row and not isinstance(row["figure"], str):
        raise ConfigError(f"{path}: row {name}: figure = {row['figure']!r} is not a name")
    at = row.get("at", {})
    if not isinstance(at, dict):
        raise ConfigError(f"{path}: row {name}: at = {at!r} is not a table")
    for key, values in at.items():
        if not isinstance(values, list) or not values or not all(_is_number(value) for value in values):
            raise ConfigError(f"{path}: row {name}: at.{key} = {values!r} is not a list of numbers")
    listed = row.get("corners", [])
    if not isinstance(listed, list) or not all(isinstance(corner, str) for corner in listed):
        raise ConfigError(f"{path}: row {name}: corners = {listed!r} is not a list of corner names")
    unknown = [corner for corner in listed if corner not in corners]
    if unknown:
        raise ConfigError(f"{path}: row {name}: unknown corners {unknown}")


DIVIDER_KEYS = {
    "threshold_mv": float, "threshold_tolerance_mv": float, "k": float, "a": float,
    "segments_min": int, "segments_max": int, "margin_v": float,
    "pin_min_v": float, "pin_max_v": float, "nmos_drain_below_vdd_v": float,
    "tap_floor_v": float, "tap_headroom_v": float, "sigma_max_mv": float,
    "tap_delay_max_ns": float, "tap_load_pf": float, "delay_corner": str, "extracted_capacitance_scale": float,
    "bus_step_v": float, "bus_edge_ns": float, "ratio_tolerance": float,
    "unit_w_min_um": float, "unit_w_max_um": float, "unit_l_min_um": float, "unit_l_max_um": float,
    "arm_units_max": int,
    "body_scheme": str, "ladder_w_um": float, "ladder_l_um": float, "diode_w_um": float, "diode_l_um": float,
    "island_xd_um": float,
}


INPUT_STAGE_KEYS = {
    "tail_ua": float, "cascode_ua": float, "unit_ua": float, "finger_um": float, "pair_l_um": float,
    "source_l_um": float, "cascode_l_um": float, "source_gm_id": float, "beta_ratio": int,
    "pair_gm_id": list, "mirror_ratios": list, "spread_target_pct": float,
    "fold_n_vds_v": float, "fold_p_vds_v": float,
}

LATCH_KEYS = {
    "hysteresis_mv": float, "load_kohm": float, "load_w_um": float, "reference_v": float, "reference_units": int,
    "tail_units": int, "pair_gm_id": float, "pair_l_um": float, "diode_fingers": int, "cross_fingers": int,
    "diode_l_um": float, "steer_w_um": float, "steer_l_um": float, "hysteresis_finger_um": float,
}

OUTPUT_KEYS = {
    "mirror_ratio": int, "mirror_p_gm_id": float, "load_pf": float, "stages": int, "last_edge_ns": float,
    "first_n_um": float, "chain_l_n_um": float, "chain_l_p_um": float, "edge_corner": str,
    "steer_driver_p_ratio": float, "steer_resistor_kohm": float, "steer_resistor_w_um": float,
    "steer_capacitor_um": float,
}


# Least value of each design key, and whether the key may equal it; every item of a list is held to it
LEAST = {
    "divider": {
        "threshold_mv": (0, False), "threshold_tolerance_mv": (0, False), "k": (0, False), "a": (0, False),
        "ratio_tolerance": (0, False), "segments_min": (1, True), "segments_max": (1, True),
        "arm_units_max": (1, True), "margin_v": (0, True), "nmos_drain_below_vdd_v": (0, True),
        "tap_floor_v": (0, True), "tap_headroom_v": (0, True), "sigma_max_mv": (0, False),
        "tap_delay_max_ns": (0, False), "tap_load_pf": (0, False), "extracted_capacitance_scale": (0, False),
        "bus_step_v": (0, False), "bus_edge_ns": (0, False), "unit_w_min_um": (0, False),
        "unit_w_max_um": (0, False), "unit_l_min_um": (0, False), "unit_l_max_um": (0, False),
        "ladder_w_um": (0, False), "ladder_l_um": (0, False), "diode_w_um": (0, False), "diode_l_um": (0, False),
        "island_xd_um": (0, False),
    },
    "input_stage": {
        "tail_ua": (0, False), "cascode_ua": (0, False), "unit_ua": (0, False), "finger_um": (0, False),
        "pair_l_um": (0, False), "source_l_um": (0, False), "cascode_l_um": (0, False),
        "source_gm_id": (0, False), "beta_ratio": (2, True), "pair_gm_id": (0, False), "mirror_ratios": (0, False),
        "spread_target_pct": (0, False), "fold_n_vds_v": (0, False), "fold_p_vds_v": (0, False),
    },
    "latch": {key: (0, False) for key in LATCH_KEYS} | {
        "reference_units": (1, True), "tail_units": (1, True), "diode_fingers": (1, True), "cross_fingers": (1, True)},
    "output": {key: (0, False) for key, kind in OUTPUT_KEYS.items() if kind is not str} | {
        "mirror_ratio": (1, True), "stages": (3, True)},
}

# Pairs of design keys whose first must not exceed the second
ORDERED = {
    "divider": (("segments_min", "segments_max"), ("unit_w_min_um", "unit_w_max_um"),
                ("unit_l_min_um", "unit_l_max_um"), ("pin_min_v", "pin_max_v")),
    "latch": (("cross_fingers", "diode_fingers"),),
}

CHOICES = {"divider": {"body_scheme": ("substrate", "islands")}}


def _shown(value):
    if isinstance(value, list):
        return "[" + ", ".join(f"{item:g}" for item in value) + "]"
    return f"{value:g}" if isinstance(value, (int, float)) else repr(value)


def _check_ranges(path, name, found):
    """Refuse a design value that is not finite, lies below its key's least value or out of order with another."""
    for key, value in found.items():
        if any(isinstance(item, float) and not math.isfinite(item) for item in (value if isinstance(value, list)
                                                                               else [value])):
            raise ConfigError(f"{path}: [{name}] {key} = {_shown(value)} is not a finite number")
    for key, (least, equal) in LEAST[name].items():
        value = found[key]
        for item in value if isinstance(value, list) else [value]:
            if item < least or (item == least and not equal):
                bound = "at least" if equal else "above"
                raise ConfigError(f"{path}: [{name}] {key} = {_shown(value)} must be {bound} {least:g}")
    for low, high in ORDERED.get(name, ()):
        if found[low] > found[high]:
            raise ConfigError(f"{path}: [{name}] {low} = {found[low]:g} is above {high} = {found[high]:g}")
    for key, allowed in CHOICES.get(name, {}).items():
        if found[key] not in allowed:
            raise ConfigError(f"{path}: [{name}] {key} = {found[key]!r} is none of {', '.join(allowed)}")

    # arm B takes what k and a leave of the tap's conductance
    if name == "divider" and found["k"] + found["a"] >= 1:
        raise ConfigError(f"{path}: [divider] k + a = {found['k'] + found['a']:g} must be below 1, or arm B "
                          "has no conductance left")


def _section(path, data, name, keys):
    section = data.get(name)
    if not isinstance(section, dict):
        raise ConfigError(f"{path}: no [{name}] table")
    unknown = set(section) - set(keys)
    missing = set(keys) - set(section)
    if unknown or missing:
        raise ConfigError(f"{path}: [{name}] unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
    found = {}
    for key, kind in keys.items():
        value = section[key]
        if kind is list:
            if not isinstance(value, list) or not value or not all(_is_number(item) for item in value):
                raise ConfigError(f"{path}: {key} must be a list of numbers")
            found[key] = [float(item) for item in value]
        elif kind is str:
            if not isinstance(value, str):
                raise ConfigError(f"{path}: {key} must be a string")
            found[key] = value
        elif isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise ConfigError(f"{path}: {key} must be a {kind.__name__}")
        else:
            found[key] = kind(value)
    return found


def design(path):
    data = _load(path, "design file")
    found = {"divider": _section(path, data, "divider", DIVIDER_KEYS), "file": str(path)}
    if "input_stage" in data:
        found["input_stage"] = _section(path, data, "input_stage", INPUT_STAGE_KEYS)
    for name, keys in (("latch", LATCH_KEYS), ("output", OUTPUT_KEYS)):
        if name in data:
            found[name] = _section(path, data, name, keys)
    for name in ("divider", "input_stage", "latch", "output"):
        if name in found:
            _check_ranges(path, name, found[name])
    return found
