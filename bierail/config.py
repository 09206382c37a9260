# Specification and design targets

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
        corners = []
        for entry in data["corner"]:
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
}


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
    targets = _section(path, data, "divider", DIVIDER_KEYS)
    found = {"divider": targets}
    if "input_stage" in data:
        found["input_stage"] = _section(path, data, "input_stage", INPUT_STAGE_KEYS)
    for name, keys in (("latch", LATCH_KEYS), ("output", OUTPUT_KEYS)):
        if name in data:
            found[name] = _section(path, data, name, keys)
    return found
