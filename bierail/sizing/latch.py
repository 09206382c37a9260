# Latch sizing

import math
from dataclasses import dataclass

from .. import kit
from ..netlist import read_record
from . import SizingError, rounded, worst
from . import divider as divider_sizing
from . import input_stage as stage_sizing
from .input_stage import NMOS, PMOS, TABLES, Device, at_current, current_at, device

CELL = "canrx_latch"

# margins that every source and cascode keeps over its vdsat at the lowest supply
HEADROOM_V = 0.1

# the tables' VDS for devices whose drain voltage is not worked out
SOURCE_VDS, PAIR_VDS, DIODE_VDS = 0.6, 1.0, 0.8

# hysteresis forms the sizing compares; "current" steers I_h into an output, "allstot" loads the decision stage
# with cross-coupled devices wider than its diodes
FORMS = ("current", "allstot")
ALLSTOT_LOAD_KOHM = 98.0
ALLSTOT_BETA = 2.0


def targets(design):
    found = design.get("latch")
    if not isinstance(found, dict):
        raise SizingError("design file has no [latch] table")
    return found


@dataclass(frozen=True)
class Latch:
    """The sized latch: its devices and its load resistors."""
    devices: dict
    load: dict
    reference_units: int
    tail_units: int
    beta: float


def _record(design):
    record = read_record(design.get("record", "design/canrx.sizing.json"))
    stage = stage_sizing.stage_from_record(record, design)
    divider = divider_sizing.divider_from_record(record)
    return record, stage, divider


def load_length(resistor, w_um, ohm, name="rppd", role="load", where=""):
    """The length of a resistor of this model at a resistance, at the typical corner and 27 C."""
    per_um = resistor.body_ohm(w_um, 1.0)
    length = (ohm - resistor.head_ohm(w_um)) / per_um
    if length <= 0:
        raise SizingError(f"{where}an {name} of {w_um:g} um has {resistor.head_ohm(w_um):.0f} ohm in its heads "
                          f"alone, more than the {ohm:.0f} ohm {role}")
    return round(length, 2)


def bias_gate(stage, corner, folder=TABLES):
    """VSG of the bias's PMOS diode at the unit current: the gate voltage VBP under VDD."""
    unit = stage_sizing.bias_current(stage, corner, folder)
    table = stage_sizing._table(PMOS, corner, folder)
    return at_current(table, corner, stage.devices["core_p"], unit, 1.0)["vgs"]


def length_for(table, corner, model, width_um, current, vgs, vds):
    """The length of a one-finger device that carries current at a gate voltage, by bisection in log L."""
    low, high = math.log(table.axes["lengths"][0]), math.log(table.axes["lengths"][-1])

    def carried(length):
        return current_at(table, corner, Device(model, width_um, length, 1), vgs, vds)

    if not carried(math.exp(high)) < current < carried(math.exp(low)):
        raise SizingError(f"no {model} of {width_um:g} um within the tables' lengths carries "
                          f"{current * 1e6:.3g} uA at VGS {vgs:.3f} V")
    for _ in range(40):
        middle = 0.5 * (low + high)
        if carried(math.exp(middle)) > current:
            low = middle
        else:
            high = middle
    return round(math.exp(0.5 * (low + high)), 2)


def diode_for(table, corner, model, finger_um, current, vgs):
    """The fewest fingers, and their length, of a diode whose VGS at current is vgs."""
    low, high = math.log(table.axes["lengths"][0]), math.log(table.axes["lengths"][-1])
    for fingers in (1, 2, 4, 8, 16):
        def gate(length):
            dev = Device(model, finger_um * fingers, length, fingers)
            return at_current(table, corner, dev, current, DIODE_VDS)["vgs"]

        try:
            if not gate(math.exp(low)) < vgs < gate(math.exp(high)):
                continue
        except SizingError:
            continue
        lower, upper = low, high
        for _ in range(40):
            middle = 0.5 * (lower + upper)
            if gate(math.exp(middle)) < vgs:
                lower = middle
            else:
                upper = middle
        return Device(model, finger_um * fingers, round(math.exp(0.5 * (lower + upper)), 2), fingers)
    raise SizingError(f"no {model} diode of up to 16 fingers of {finger_um:g} um within the tables' lengths sits "
                      f"at {vgs:.3f} V with {current * 1e6:.3g} uA")


def stage_point(stage, divider, corner, vcm, folder=TABLES):
    """The summing stage at a bus common mode, taps balanced: its operating point and the current that each
    output pushes into its load, positive out of the stage."""
    tap = stage_sizing.tap_voltage(divider, vcm, corner.vdd)
    point = stage_sizing.operate(stage, corner, tap, corner.vdd, folder)
    unit = stage_sizing.bias_current(stage, corner, folder)
    side = (stage.fold_p_ratio - stage.fold_n_ratio) * unit + (point.pair_p_a - point.pair_n_a) / 2
    return point, side


def check_inputs(spec, design, folder=None):
    """Refuse what can be known before the sizing: the tables, the lengths and finger widths they hold, and a
    record that holds the stage and divider to build on."""
    folder = folder or design.get("tables", TABLES)
    found = targets(design)
    where = f"{design.get('file', 'design file')}: [latch]"
    for model in (NMOS, PMOS):
        table = stage_sizing._table(model, spec.typical(), folder)
        lengths, widths = table.axes["lengths"], table.axes["widths"]
        for key in ("pair_l_um", "diode_l_um", "steer_l_um"):
            if not lengths[0] - 1e-9 <= found[key] <= lengths[-1] + 1e-9:
                raise SizingError(f"{where} {key} = {found[key]:g} is outside the tables' lengths for {model} "
                                  f"({lengths[0]:g} to {lengths[-1]:g} um)")
        for key in ("steer_w_um", "hysteresis_finger_um"):
            if not any(abs(width - found[key]) < 1e-6 for width in widths):
                raise SizingError(f"{where} {key} = {found[key]:g} is no tabled finger width "
                                  f"({', '.join(f'{width:g}' for width in widths)} um)")
    _record(design)


def size(spec, design):
    found = targets(design)
    folder = design.get("tables", TABLES)
    record, stage, divider = _record(design)
    typical = spec.typical()
    ptable, ntable = stage_sizing._table(PMOS, typical, folder), stage_sizing._table(NMOS, typical, folder)
    unit = stage_sizing.bias_current(stage, typical, folder)
    core_p = stage.devices["core_p"]
    finger = stage.devices["pair_p"].finger_um

    def scaled(base, times):
        return Device(base.model, round(base.w_um * times, 6), base.l_um, base.fingers * int(times))

    # decision stage: PMOS pair at its gm/ID on half its tail, diodes and cross-coupled devices of one finger size
    tail = found["tail_units"] * unit
    probe = Device(PMOS, finger, found["pair_l_um"], 1)
    density = stage_sizing._point(ptable, "gm_id", found["pair_gm_id"], typical, probe, PAIR_VDS)["id_per_um"]
    pair = device(PMOS, tail / 2 / density, found["pair_l_um"], finger, even=True)
    diode_finger = 1.0
    diode = Device(NMOS, diode_finger * found["diode_fingers"], found["diode_l_um"], found["diode_fingers"])
    cross = Device(NMOS, diode_finger * found["cross_fingers"], found["diode_l_um"], found["cross_fingers"])

    # hysteresis current for the target at the typical corner and 2.5 V, into an output of the summing stage
    point, side = stage_point(stage, divider, typical, 2.5, folder)
    hysteresis = found["hysteresis_mv"] * 1e-3 * divider.k * point.gm / 2
    gate = bias_gate(stage, typical, folder)
    source_length = length_for(ptable, typical, PMOS, found["hysteresis_finger_um"], hysteresis, gate, 1.0)
    steer = Device(PMOS, found["steer_w_um"], found["steer_l_um"], 1)

    # load reference: a source of some bias units into a diode that sits at the reference level
    reference = found["reference_units"] * unit
    sunk = reference + 2 * side + hysteresis
    reference_diode = diode_for(ntable, typical, NMOS, finger, sunk, found["reference_v"])

    resistor = kit.rppd(spec.kit)
    load = {"w_um": found["load_w_um"],
            "l_um": load_length(resistor, found["load_w_um"], found["load_kohm"] * 1e3)}
    devices = {"reference_source": scaled(core_p, found["reference_units"]), "reference_diode": reference_diode,
               "tail": scaled(core_p, found["tail_units"]), "pair": pair, "diode": diode, "cross": cross,
               "hysteresis_source": Device(PMOS, found["hysteresis_finger_um"], source_length, 1), "steer": steer}
    latch = Latch(devices, load, found["reference_units"], found["tail_units"],
                  found["cross_fingers"] / found["diode_fingers"])
    return latch, stage, divider, record


# predictions
def currents(latch, stage, corner, folder=TABLES):
    """The latch's branch currents in A at a corner: reference, decision tail and hysteresis source."""
    unit = stage_sizing.bias_current(stage, corner, folder)
    table = stage_sizing._table(PMOS, corner, folder)
    steered = current_at(table, corner, latch.devices["hysteresis_source"], bias_gate(stage, corner, folder), 1.0)
    return {"reference": latch.reference_units * unit, "tail": latch.tail_units * unit, "hysteresis": steered}


def levels(latch, stage, corner, side, branches, resistor, folder=TABLES):
    """The reference and the summing outputs' common-mode level at balance, in V."""
    table = stage_sizing._table(NMOS, corner, folder)
    sunk = branches["reference"] + 2 * side + branches["hysteresis"]
    if sunk <= 0:
        raise SizingError(f"latch at {corner.name}: the outputs draw {-2 * side * 1e6:.3g} uA from the reference, "
                          f"more than its {branches['reference'] * 1e6:.3g} uA")
    vref = at_current(table, corner, latch.devices["reference_diode"], sunk, DIODE_VDS)["vgs"]
    ohm = resistor.ohm(latch.load["w_um"], latch.load["l_um"], corner.res, corner.temp)
    return vref, vref + ohm * (side + branches["hysteresis"] / 2), ohm


def hysteresis_bus(current, gm, k):
    """Bus hysteresis in V: the steered current moves the stage's balance by current / gm either way."""
    return 2 * current / gm / k


def allstot_hysteresis_bus(beta, gm_id, gm, load_ohm, k):
    """Bus hysteresis in V of the Allstot form: the decision circuit's own hysteresis over the summing gain."""
    return 4 * (beta - 1) / ((beta + 1) * gm_id) / (gm * load_ohm) / k


def threshold_centre(divider, targets, corner, vcm, kit_name):
    """The balance of the taps as a bus differential in V, with the islands' currents where the divider has them."""
    if targets["body_scheme"] == "islands":
        return divider_sizing.island_threshold(divider, targets, corner, vcm, corner.vdd, kit_name)
    return float(divider.threshold(vcm, corner.vdd))


def common_modes(spec):
    values = spec.row("vth_dominant").get("at", {}).get("vcm")
    if not values:
        raise SizingError("row vth_dominant names no common-mode points")
    return [float(value) for value in values]


def headroom(latch, stage, corner, vdd, top_v, bottom_v, branches, folder=TABLES):
    """Rows of (name, margin) for the summing outputs' swing at a supply: the stage's cascodes below and above,
    the decision tail and the hysteresis source over the highest output."""
    ptable, ntable = stage_sizing._table(PMOS, corner, folder), stage_sizing._table(NMOS, corner, folder)
    unit = stage_sizing.bias_current(stage, corner, folder)
    cascode_n = at_current(ntable, corner, stage.devices["cascode_n"], stage.cascode_ratio * unit, 0.6,
                           stage.fold_n_vds)
    cascode_p = at_current(ptable, corner, stage.devices["cascode_p"], stage.cascode_ratio * unit, 0.6,
                           stage.fold_p_vds)
    pair = at_current(ptable, corner, latch.devices["pair"], branches["tail"] / 2, PAIR_VDS)
    tail = at_current(ptable, corner, latch.devices["tail"], branches["tail"], SOURCE_VDS)
    steer = at_current(ptable, corner, latch.devices["steer"], branches["hysteresis"], 1.0)
    source = at_current(ptable, corner, latch.devices["hysteresis_source"], branches["hysteresis"], SOURCE_VDS)
    return [
        ("nmos_cascode_headroom", bottom_v - stage.fold_n_vds - cascode_n["vdsat"] - HEADROOM_V),
        ("pmos_cascode_headroom", vdd - stage.fold_p_vds - top_v - cascode_p["vdsat"] - HEADROOM_V),
        ("decision_tail_headroom", vdd - top_v - pair["vgs"] - tail["vdsat"] - HEADROOM_V),
        ("hysteresis_source_headroom", vdd - top_v - steer["vgs"] - source["vdsat"] - HEADROOM_V),
    ]


def predict(latch, stage, divider, spec, design, folder=TABLES):
    """Per corner and common-mode point: branch currents, output levels and swing, the hysteresis and both
    thresholds at the bus."""
    found = {}
    divider_targets = design["divider"]
    resistor = kit.rppd(spec.kit)
    lowest = min(c.vdd for c in spec.corners)
    rows = []
    for corner in sorted(spec.corners, key=lambda c: c.name):
        branches = currents(latch, stage, corner, folder)
        points = {}
        for vcm in common_modes(spec):
            point, side = stage_point(stage, divider, corner, vcm, folder)
            vref, level, ohm = levels(latch, stage, corner, side, branches, resistor, folder)
            swing = ohm * (point.pair_p_a + point.pair_n_a)
            hysteresis = hysteresis_bus(branches["hysteresis"], point.gm, divider.k)
            centre = threshold_centre(divider, divider_targets, corner, vcm, spec.kit)
            points[str(vcm)] = {
                "gm_us": point.gm * 1e6, "output_current_ua": side * 1e6, "reference_v": vref,
                "output_level_v": level, "output_swing_v": swing, "output_top_v": level + swing / 2,
                "output_bottom_v": level - swing / 2, "hysteresis_mv": hysteresis * 1e3,
                "vth_dom_mv": (centre + hysteresis / 2) * 1e3, "vth_rec_mv": (centre - hysteresis / 2) * 1e3,
                "centre_mv": centre * 1e3, "gain": point.gm * ohm}
            # Every device must hold its headroom where the decision is made, the outputs within the steered
            # current's drop of their level. Far from the thresholds the outputs swing further and may take a
            # cascode into triode, which only clips that swing; those margins are recorded, not held.
            band = branches["hysteresis"] * ohm
            decision = headroom(latch, stage, corner, min(lowest, corner.vdd), level + band, level - band,
                                branches, folder)
            clipped = headroom(latch, stage, corner, min(lowest, corner.vdd), level + swing / 2, level - swing / 2,
                               branches, folder)
            for (name, margin), (_, full) in zip(decision, clipped):
                rows.append({"name": name, "corner": corner.name, "vcm_v": vcm, "margin_v": margin,
                             "full_swing_margin_v": full})
        found[corner.name] = {"currents_ua": {name: value * 1e6 for name, value in branches.items()},
                              "load_ohm": ohm, "points": points}
    return found, rows


def outputs_capacitance(latch, stage, corner, branches, kit_name, folder=TABLES):
    """Capacitance in F on each summing output: the load resistor's end, the stage's cascode drains, the decision
    pair's gate, the steering switch's drain and its neutralising dummy, taken at the switch's gate capacitance."""
    ntable, ptable = stage_sizing._table(NMOS, corner, folder), stage_sizing._table(PMOS, corner, folder)
    unit = stage_sizing.bias_current(stage, corner, folder)
    cascode_n = at_current(ntable, corner, stage.devices["cascode_n"], stage.cascode_ratio * unit, 0.6)
    cascode_p = at_current(ptable, corner, stage.devices["cascode_p"], stage.cascode_ratio * unit, 0.6)
    pair = at_current(ptable, corner, latch.devices["pair"], branches["tail"] / 2, PAIR_VDS)
    steer = at_current(ptable, corner, latch.devices["steer"], max(branches["hysteresis"], 1e-9), 1.0)
    resistor = kit.rppd(kit_name)
    return (resistor.end_farad(latch.load["w_um"], latch.load["l_um"]) + cascode_n["cgd"] + cascode_p["cgd"]
            + pair["cgg"] + steer["cgd"] + steer["cgg"])


def compare_forms(latch, stage, divider, spec, design, folder=TABLES):
    """Each form's hysteresis range over corners and common modes in mV at the bus, and the slowest time constant
    of its summing outputs in ns, which their recovery from a full swing takes a few of. The current form's
    figures are the predictions; the Allstot form is taken with beta 2, 98 kohm loads and its decision pair at the
    latch pair's gm/ID."""
    found = {form: {"hysteresis": [], "time_constant": []} for form in FORMS}
    resistor = kit.rppd(spec.kit)
    allstot_length = load_length(resistor, latch.load["w_um"], ALLSTOT_LOAD_KOHM * 1e3)
    for corner in sorted(spec.corners, key=lambda c: c.name):
        branches = currents(latch, stage, corner, folder)
        capacitance = outputs_capacitance(latch, stage, corner, branches, spec.kit, folder)
        loads = {"current": resistor.ohm(latch.load["w_um"], latch.load["l_um"], corner.res, corner.temp),
                 "allstot": resistor.ohm(latch.load["w_um"], allstot_length, corner.res, corner.temp)}
        for form, ohm in loads.items():
            found[form]["time_constant"].append(ohm * capacitance * 1e9)
        for vcm in common_modes(spec):
            point, _ = stage_point(stage, divider, corner, vcm, folder)
            found["current"]["hysteresis"].append(hysteresis_bus(branches["hysteresis"], point.gm, divider.k) * 1e3)
            gm_id = design["latch"]["pair_gm_id"]
            found["allstot"]["hysteresis"].append(
                allstot_hysteresis_bus(ALLSTOT_BETA, gm_id, point.gm, loads["allstot"], divider.k) * 1e3)
    return {form: {"hysteresis_least_mv": min(values["hysteresis"]), "hysteresis_most_mv": max(values["hysteresis"]),
                   "outputs_time_constant_ns": max(values["time_constant"])} for form, values in found.items()}


def choose_form(forms, spec):
    """The form whose hysteresis stays in the specification's window at every point, with the faster outputs,
    and the reason in words."""
    row = spec.row("hysteresis")
    low, high = float(row["min"]), float(row["max"])
    inside = {form: low <= values["hysteresis_least_mv"] and values["hysteresis_most_mv"] <= high
              for form, values in forms.items()}
    meeting = [form for form in FORMS if inside[form]]
    if not meeting:
        raise SizingError("neither form of hysteresis stays within " + f"{low:g} mV to {high:g} mV: " + "; ".join(
            f"{form} {values['hysteresis_least_mv']:.1f} mV to {values['hysteresis_most_mv']:.1f} mV"
            for form, values in forms.items()))
    chosen = min(meeting, key=lambda form: forms[form]["outputs_time_constant_ns"])
    words = "; ".join(f"{form} form: hysteresis {values['hysteresis_least_mv']:.1f} mV to "
                      f"{values['hysteresis_most_mv']:.1f} mV, outputs' time constant up to "
                      f"{values['outputs_time_constant_ns']:.2f} ns" for form, values in forms.items())
    reason = (f"{chosen}: of the forms whose hysteresis stays within {low:g} mV to {high:g} mV at every corner and "
              f"common mode, its summing outputs recover fastest, which sets the delay rows ({words})")
    if chosen != "current":
        raise SizingError(f"the sizing chose the {chosen} form, which templates/canrx_latch.spice.j2 does not draw "
                          f"({reason})")
    return chosen, reason


def check(rows, predictions, spec):
    """Refuse a latch whose hysteresis leaves the specification's window or whose outputs lack headroom."""
    row = spec.row("hysteresis")
    low, high = float(row["min"]), float(row["max"])
    broken = []
    for corner, values in sorted(predictions.items()):
        for vcm, point in values["points"].items():
            if not low <= point["hysteresis_mv"] <= high:
                broken.append(f"hysteresis {point['hysteresis_mv']:.1f} mV at {corner}, {vcm} V, outside "
                              f"{low:g} mV to {high:g} mV")
    for found in rows:
        if found["margin_v"] < 0:
            broken.append(f"{found['name']} {-found['margin_v'] * 1e3:.0f} mV short at {found['corner']}, "
                          f"{found['vcm_v']:g} V")
    if broken:
        raise SizingError("the latch breaks " + "; ".join(broken))


def record(sized, spec, design, folder=None):
    folder = folder or design.get("tables", TABLES)
    latch, stage, divider, _ = sized
    predictions, rows = predict(latch, stage, divider, spec, design, folder)
    check(rows, predictions, spec)
    forms = compare_forms(latch, stage, divider, spec, design, folder)
    form, reason = choose_form(forms, spec)
    hysteresis = {f"{corner} {vcm}": point["hysteresis_mv"]
                  for corner, values in predictions.items() for vcm, point in values["points"].items()}
    body = {"latch": {
        "form": form, "form_reason": reason,
        "devices": {name: dev.record() for name, dev in sorted(latch.devices.items())},
        "load": latch.load, "beta": latch.beta, "reference_units": latch.reference_units,
        "tail_units": latch.tail_units,
        "predictions": {
            "corners": predictions,
            "headroom": rows,
            "hysteresis_least": dict(zip(("at", "mv"), worst(hysteresis, highest=False))),
            "hysteresis_most": dict(zip(("at", "mv"), worst(hysteresis))),
            "forms": forms,
        },
    }}
    return rounded(body)


def summary(body):
    found = body["latch"]["predictions"]
    return (f"latch: hysteresis {found['hysteresis_least']['mv']} mV ({found['hysteresis_least']['at']}) to "
            f"{found['hysteresis_most']['mv']} mV ({found['hysteresis_most']['at']})")


def netlist_context(record):
    """What templates/canrx_latch.spice.j2 needs from the sizing record."""
    try:
        section = record["latch"]
        devices = {name: {"model": dev["model"], "w": f"{dev['w_um']:g}u", "l": f"{dev['l_um']:g}u",
                          "ng": dev["fingers"]} for name, dev in section["devices"].items()}
        return {"devices": devices, "load": {"w": f"{section['load']['w_um']:g}u",
                                             "l": f"{section['load']['l_um']:g}u"}}
    except (KeyError, TypeError) as error:
        raise SizingError(f"sizing record has no usable latch ({error!r})") from error
