# Input stage and bias sizing

import itertools
import math
from dataclasses import dataclass

import numpy as np

from .. import kit
from ..tables import lookup as gmid
from ..tables.build import TableError
from . import SizingError, devices, field, rounded, worst
from . import divider as divider_sizing

CELL = "canrx_input_stage"

# The layout puts each pair's devices in a sub-cell of its own. The PMOS pair's ring also holds the switch, which
# shares the pair's n-well, and is tied to that well's net, the common source sp, which is no port.
GUARD_RINGS = (
    {"name": "NMOS pair", "layers": ("GatPoly", "Activ"), "ring": "p+", "net": "VSS",
     "cell": "canrx_input_stage_nmos_pair"},
    {"name": "PMOS pair", "layers": ("GatPoly", "Activ"), "ring": "n+", "net": "sp", "port": False,
     "cell": "canrx_input_stage_pmos_pair"},
)

# Matched groups as the layout draws them, each half a device with its drain, gate and source nets. Halves that
# share a gate net are told apart by their diffusions, and the dummies at the ends of a group's rows sit on the
# ring's net.
MATCHED_GROUPS = (
    {"name": "NMOS pair", "halves": ("XMN1 dnh INH sn", "XMN2 dnl INL sn"), "dummies": "VSS"},
    {"name": "PMOS pair", "halves": ("XMP1 fnh INH sp", "XMP2 fnl INL sp"), "dummies": "sp"},
    {"name": "folding sinks", "halves": ("XMNF1 fnh VBN VSS", "XMNF2 fnl VBN VSS"), "dummies": "VSS"},
    {"name": "folding sources", "halves": ("XMPF1 fph VBP VDD", "XMPF2 fpl VBP VDD"), "dummies": "VDD"},
    {"name": "protection cascodes", "halves": ("XMNP1 fph vpr dnh", "XMNP2 fpl vpr dnl"), "dummies": "VSS"},
    {"name": "switch mirror", "halves": ("XMNM1 nm nm VSS", "XMNM2 sn nm VSS"), "dummies": "VSS"},
    {"name": "NMOS cascodes", "halves": ("XMNC1 OUTH VCN fnh", "XMNC2 OUTL VCN fnl"), "dummies": "VSS"},
    {"name": "PMOS cascodes", "halves": ("XMPC1 OUTH VCP fph", "XMPC2 OUTL VCP fpl"), "dummies": "VDD"},
)

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
TABLES = "build/gmid"

# figures taken from the tables at fixed drain-source voltages, in V
PAIR_VDS, SOURCE_VDS, CASCODE_VDS = 1.0, 0.6, 0.6

# the switch reference's upper rhigh, 0.5 um wide: about 1.5 Mohm for the pair, 2 uA from VDD
REFERENCE_TOP_L_UM = 300.0

# start-up pull-up: this many PMOS of 1 um x 10 um in series, which draw a few uA once the bias runs
STARTUP_STACK = 4

# the margin above vdsat that every current source and cascode keeps at VDD 3.0 V
HEADROOM_V = 0.1

# the stress margin under the device_stress row, and the largest share of its full current that the other pair
# may carry at each end of the tap window
STRESS_MARGIN_V = 0.3
END_SHARE = 0.1
PIN_MIN_V, PIN_MAX_V = -3.0, 16.0

# the kit's mismatch, one sigma: threshold in V um and current factor in um, from its mismatch library
MISMATCH = {NMOS: (0.007, 0.005), PMOS: (0.0045, 0.004)}


@dataclass(frozen=True)
class Device:
    model: str
    w_um: float
    l_um: float
    fingers: int

    @property
    def finger_um(self):
        return self.w_um / self.fingers

    def record(self):
        return {"model": self.model, "w_um": self.w_um, "l_um": self.l_um, "fingers": self.fingers}


def fingers_for(width_um, finger_um):
    """Whole fingers of a tabled width, at least one."""
    return max(1, int(math.ceil(width_um / finger_um - 1e-9)))


def device(model, width_um, length_um, finger_um, even=False):
    """A device of whole tabled fingers; a matched one in an even count, so that its two halves share a centroid
    in both directions of a common-centroid array."""
    count = fingers_for(width_um, finger_um)
    if even and count % 2:
        count += 1
    return Device(model, round(count * finger_um, 6), length_um, count)


def _table(model, corner, folder):
    try:
        return gmid.Table.load(folder, model, corner.process)
    except TableError as error:
        raise SizingError(str(error)) from error


def _point(table, key, value, corner, dev, vds, vsb=0.0):
    try:
        return table.point(key, value, corner.temp, dev.l_um, vds, vsb, dev.finger_um)
    except TableError as error:
        raise SizingError(f"{dev.model} at {corner.name}: {error}") from error


def current_at(table, corner, dev, vgs, vds, vsb=0.0):
    """Drain current of a whole device at a gate-source voltage, from the table."""
    if vgs <= 0.0:
        return 0.0
    found = _point(table, "vgs", min(vgs, table.axes["vgs"][-1]), corner, dev, vds, vsb)
    return found["id_per_um"] * dev.w_um


def at_current(table, corner, dev, current, vds, vsb=0.0):
    """Every figure of a whole device at a drain current; gm and capacitances scaled to its width. A device
    below the table's lowest density is read there, and counts as off with no gm."""
    density = max(current / dev.w_um, 1e-12)
    for _ in range(6):
        try:
            found = table.point("id_per_um", density, corner.temp, dev.l_um, vds, vsb, dev.finger_um)
            break
        except TableError:
            density *= 10
    else:
        found = _point(table, "id_per_um", density, corner, dev, vds, vsb)
    off = density > current / dev.w_um * 1.0001
    return dict(found, gm=0.0 if off else found["gm_per_um"] * dev.w_um, cgg=found["cgg_per_um"] * dev.w_um,
                cgd=found["cgd_per_um"] * dev.w_um, current=current, off=off)


@dataclass(frozen=True)
class Stage:
    """The sized input stage and bias."""
    devices: dict
    mirror_ratio: float
    unit_a: float
    resistor: dict
    reference: dict
    tail_ratio: float
    fold_p_ratio: float
    fold_n_ratio: float
    cascode_ratio: float
    pair_gm_id: float
    fold_p_vds: float = 0.8
    fold_n_vds: float = 0.4
    source_gm_id: float = 8.0


def targets(design):
    found = design.get("input_stage")
    if not isinstance(found, dict):
        raise SizingError("design file has no [input_stage] table")
    return found


# bias: a beta multiplier, the wide device K times the diode
_bias = {}


def bias_current(stage, corner, folder=TABLES, kit_name="ihp-sg13g2", vdd=None):
    """The beta multiplier's current, worked out once per stage, corner and supply (see solve_bias)."""
    key = (id(stage), corner.name, corner.vdd if vdd is None else vdd, folder)
    if key not in _bias or _bias[key][0] is not stage:
        _bias[key] = (stage, solve_bias(stage, corner, folder, kit_name, vdd))
    return _bias[key][1]


def solve_bias(stage, corner, folder=TABLES, kit_name="ihp-sg13g2", vdd=None):
    """The beta multiplier's current through its resistor at a corner. The PMOS mirror's two sides run at
    different drain voltages, so each device is read at its own VDS: the diode MB4 and the wide MB2 carry I,
    the mirror MB3 gives the diode MB1 its current at MB4's VSG, and MB2's gate sits I R above its source."""
    vdd = corner.vdd if vdd is None else vdd
    ntable, ptable = _table(NMOS, corner, folder), _table(PMOS, corner, folder)
    core, wide, mirror = stage.devices["core_n"], stage.devices["core_n_wide"], stage.devices["core_p"]
    resistor = kit.rppd(kit_name)
    ohm = resistor.ohm(stage.resistor["w_um"], stage.resistor["l_um"], corner.res, corner.temp) / stage.resistor["m"]

    def vgs(table, dev, current, vds, vsb=0.0):
        return _point(table, "id_per_um", current / dev.w_um, corner, dev, min(max(vds, 0.2), 2.5), min(vsb, 2.0))["vgs"]

    def mismatch(current):
        # the diode side: MB4's VSG at I, MB3 at that VSG into MB1
        source_gate = vgs(ptable, mirror, current, 1.0)
        source_gate = vgs(ptable, mirror, current, source_gate)
        diode_current = current
        for _ in range(3):
            gate = vgs(ntable, core, diode_current, 1.0)
            gate = vgs(ntable, core, diode_current, gate)
            diode_current = current_at(ptable, corner, mirror, source_gate, min(max(vdd - gate, 0.2), 2.5))
        # the wide side: its gate at MB1's VGS, its source I R up
        drop = current * ohm
        needed = vgs(ntable, wide, current, vdd - source_gate - drop, drop)
        return gate - drop - needed

    low, high = 2e-7, 2e-4
    if mismatch(low) < 0 or mismatch(high) > 0:
        raise SizingError(f"bias at {corner.name}: the beta multiplier has no operating point between "
                          f"{low * 1e6:g} uA and {high * 1e6:g} uA")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if mismatch(middle) > 0:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def startup_current(stage, corner, folder=TABLES, vdd=None):
    """The start-up stack's current once the bias runs. Its long PMOS sit in series from VDD to su with their
    gates on VSS and each well on its own source, so each device's VSG is its source's voltage. The wide sink on
    su, at the diode's full VGS, holds su within about 15 mV of VSS, and the stack is taken to end at VSS."""
    vdd = corner.vdd if vdd is None else vdd
    table = _table(PMOS, corner, folder)
    pullup = stage.devices["startup_pullup"]
    lowest, highest = table.axes["vds"][0], table.axes["vds"][-1]

    def source_for(current, drain):
        # the source voltage at which one device carries the current into its drain, inf past the table's reach
        low, high = drain + lowest, min(drain + highest, table.axes["vgs"][-1])
        if high <= low or current_at(table, corner, pullup, high, high - drain) < current:
            return math.inf
        # Below the table's least VDS the device is taken to be linear in VDS, as deep in triode.
        floor = current_at(table, corner, pullup, low, lowest)
        if floor >= current:
            return drain + lowest * current / floor
        for _ in range(40):
            middle = 0.5 * (low + high)
            if current_at(table, corner, pullup, middle, middle - drain) < current:
                low = middle
            else:
                high = middle
        return 0.5 * (low + high)

    def top(current):
        node = 0.0
        for _ in range(STARTUP_STACK):
            if math.isinf(node):
                break
            node = source_for(current, node)
        return node

    # bisect the current until the stack spans VDD
    low, high = 1e-9, 1e-4
    if not top(low) < vdd < top(high):
        raise SizingError(f"start-up stack at {corner.name}: no current between {low * 1e6:g} uA and "
                          f"{high * 1e6:g} uA leaves it across {vdd:g} V")
    for _ in range(40):
        middle = math.sqrt(low * high)
        if top(middle) < vdd:
            low = middle
        else:
            high = middle
    if not abs(top(low) - vdd) < 1e-3:
        raise SizingError(f"start-up stack at {corner.name}: across {vdd:g} V its devices leave the tables' "
                          f"VGS and VDS range")
    return math.sqrt(low * high)


def switch_voltage(stage, corner):
    return corner.vdd * stage.reference["bottom_l_um"] / (stage.reference["top_l_um"] + stage.reference["bottom_l_um"])


@dataclass(frozen=True)
class Operating:
    tap_v: float
    source_p_v: float
    pair_p_a: float
    switch_a: float
    pair_n_a: float
    gm_p: float
    gm_n: float
    vgs_p: float
    vgs_n: float
    cgg_p: float
    cgg_n: float
    tail_headroom_v: float
    mirror_headroom_v: float

    @property
    def gm(self):
        return self.gm_p + self.gm_n


def operate(stage, corner, tap_v, vdd, folder=TABLES):
    """Both pairs at a common-mode tap voltage: the PMOS tail shared between the PMOS pair and the switch by the
    common source, and the switch's share mirrored into the NMOS pair."""
    ptable, ntable = _table(PMOS, corner, folder), _table(NMOS, corner, folder)
    unit = bias_current(stage, corner, folder)
    tail = stage.tail_ratio * unit
    pair_p, switch = stage.devices["pair_p"], stage.devices["switch"]
    reference = switch_voltage(stage, corner) * vdd / corner.vdd

    # the PMOS pair's drains sit on the folding nodes, fold_n_vds over VSS
    def drain_source(source):
        return min(max(source - stage.fold_n_vds, 0.2), 2.5)

    def excess(source):
        pair = 2 * current_at(ptable, corner, pair_p, source - tap_v, drain_source(source))
        steered = current_at(ptable, corner, switch, source - reference, drain_source(source))
        return pair + steered - tail

    low, high = min(tap_v, reference), max(tap_v, reference) + 2.5
    if excess(high) < 0:
        raise SizingError(f"input stage at {corner.name}: the PMOS tail finds no common source at tap {tap_v:.3f} V")
    for _ in range(32):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            high = middle
        else:
            low = middle
    source = 0.5 * (low + high)
    pair_current = 2 * current_at(ptable, corner, pair_p, source - tap_v, drain_source(source))
    switch_current = max(tail - pair_current, 0.0)
    pair_n_current = stage.mirror_ratio * switch_current

    p_point = at_current(ptable, corner, pair_p, max(pair_current / 2, 1e-12), drain_source(source))

    # the NMOS pair's drains sit a protection cascode's VGS under its gate
    pair_n = stage.devices["pair_n"]
    gate = protection_gate(stage, corner, vdd, folder)
    vsb = max(tap_v - 0.8, 0.0)
    vds = PAIR_VDS
    for _ in range(4):
        n_point = at_current(ntable, corner, pair_n, max(pair_n_current / 2, 1e-12), vds, min(vsb, 2.0))
        vsb = max(tap_v - n_point["vgs"], 0.0)
        drain = gate - at_current(ntable, corner, stage.devices["protect_n"], max(pair_n_current / 2, 1e-12), 0.8,
                                  min(max(gate - 0.8, 0.0), 2.0))["vgs"]
        vds = min(max(drain - vsb, 0.2), 2.5)
    tail_source = stage.devices["tail_p"]
    tail_point = at_current(ptable, corner, tail_source, tail, SOURCE_VDS)
    mirror = stage.devices["mirror_out"]
    mirror_point = at_current(ntable, corner, mirror, max(pair_n_current, 1e-12), SOURCE_VDS)
    return Operating(tap_v, source, pair_current, switch_current, pair_n_current,
                     p_point["gm"], n_point["gm"],
                     p_point["vgs"], n_point["vgs"], p_point["cgg"], n_point["cgg"],
                     (vdd - source) - tail_point["vdsat"], vsb - mirror_point["vdsat"])


def common_modes(spec):
    low, high = spec.vcm_range()
    return [round(low + i * (high - low) / 10, 6) for i in range(11)]


def tap_voltage(divider, vcm, vrefp):
    return float(np.mean(divider.taps(vcm, vcm, vrefp)))


def sweep(stage, spec, divider, folder=TABLES):
    """Every corner's operating point at each of the common-mode points, at its own supply."""
    found = {}
    for corner in sorted(spec.corners, key=lambda c: c.name):
        found[corner.name] = {vcm: operate(stage, corner, tap_voltage(divider, vcm, corner.vdd), corner.vdd, folder)
                              for vcm in common_modes(spec)}
    return found


def spread(points):
    values = [point.gm for point in points.values()]
    return (max(values) - min(values)) / np.mean(values) * 100


# sizing
def _stage(spec, design, divider, gm_id, ratio, folder):
    found = targets(design)
    typical = spec.typical()
    finger = found["finger_um"]
    pair_l, source_l = found["pair_l_um"], found["source_l_um"]
    unit = found["unit_ua"] * 1e-6
    tail = found["tail_ua"] * 1e-6
    ptable, ntable = _table(PMOS, typical, folder), _table(NMOS, typical, folder)

    # pairs at the asked gm/ID with half their tail each, the NMOS pair at equal gm on the mirrored tail
    probe_p = Device(PMOS, finger, pair_l, 1)
    density_p = _point(ptable, "gm_id", gm_id, typical, probe_p, PAIR_VDS)["id_per_um"]
    pair_p = device(PMOS, tail / 2 / density_p, pair_l, finger, even=True)
    gm_p = gm_id * tail / 2
    probe_n = Device(NMOS, finger, pair_l, 1)
    n_current = ratio * tail / 2
    density_n = _point(ntable, "gm_id", gm_p / n_current, typical, probe_n, PAIR_VDS, 0.5)["id_per_um"]
    pair_n = device(NMOS, n_current / density_n, pair_l, finger, even=True)

    # current sources at the source gm/ID, each a multiple of the bias unit
    source_gm_id = found["source_gm_id"]
    density_sp = _point(ptable, "gm_id", source_gm_id, typical, Device(PMOS, finger, source_l, 1), SOURCE_VDS)["id_per_um"]
    density_sn = _point(ntable, "gm_id", source_gm_id, typical, Device(NMOS, finger, source_l, 1), SOURCE_VDS)["id_per_um"]
    core_p = device(PMOS, unit / density_sp, source_l, finger, even=True)
    core_n = device(NMOS, unit / density_sn, source_l, finger, even=True)
    cascode = found["cascode_ua"] * 1e-6
    tail_ratio = round(tail / unit)
    fold_p_ratio = round((ratio * tail + cascode) / unit)
    fold_n_ratio = round((tail + cascode) / unit)

    def scaled(base, times):
        return Device(base.model, round(base.w_um * times, 6), base.l_um, base.fingers * int(times))

    if abs(2 * ratio - round(2 * ratio)) > 1e-9:
        raise SizingError(f"steering ratio {ratio:g} needs whole fingers in a mirror of two input fingers")

    devices = {
        "pair_p": pair_p, "pair_n": pair_n,
        "switch": pair_p,
        "tail_p": scaled(core_p, tail_ratio),
        "mirror_in": scaled(core_n, 2), "mirror_out": scaled(core_n, int(round(2 * ratio))),
        "fold_n": scaled(core_n, fold_n_ratio), "fold_p": scaled(core_p, fold_p_ratio),
        "cascode_n": device(NMOS, core_n.w_um * 2, found["cascode_l_um"], finger),
        "cascode_p": device(PMOS, core_p.w_um * 2, found["cascode_l_um"], finger),
        "core_n": core_n, "core_p": core_p,
        "core_n_wide": scaled(core_n, found["beta_ratio"]),
        "cascode_diode_n": None, "cascode_diode_p": None,
        "protect_n": device(NMOS, pair_n.w_um, found["cascode_l_um"], finger, even=True),
        "protect_diode": scaled(core_p, 4),
        "startup_pullup": Device(PMOS, 1.0, 10.0, 1),
        "startup_kick": Device(NMOS, 1.0, 1.0, 1),
    }
    # the switch takes the tail at the middle of the tap window
    windows = [tap_voltage(divider, vcm, typical.vdd) for vcm in spec.vcm_range()]
    middle = 0.5 * (windows[0] + windows[1])
    top = REFERENCE_TOP_L_UM
    reference = {"w_um": 0.5, "top_l_um": top, "bottom_l_um": round(top * middle / (typical.vdd - middle), 1)}
    # cascode gates: each diode's length sets how far the folding node sits from its rail
    cascode_n_current = fold_n_ratio * unit - tail / 2
    cascode_p_current = fold_p_ratio * unit - ratio * tail / 2
    devices["cascode_diode_n"] = cascode_diode(
        ntable, typical, NMOS, unit, devices["cascode_n"], cascode_n_current, found["fold_n_vds_v"])
    devices["cascode_diode_p"] = cascode_diode(
        ptable, typical, PMOS, unit, devices["cascode_p"], cascode_p_current, found["fold_p_vds_v"])
    stage = Stage(devices, ratio, unit, {"w_um": 1.0, "l_um": 10.0, "m": 1}, reference, tail_ratio,
                  fold_p_ratio, fold_n_ratio, cascode / unit, gm_id, found["fold_p_vds_v"], found["fold_n_vds_v"],
                  source_gm_id)
    return fit_resistor(stage, typical, unit, folder)


def cascode_diode(table, corner, model, unit, cascode, current, fold_vds):
    """A one-finger diode of 1 um at the bias unit whose VGS exceeds the cascode's by fold_vds, which is then
    the folding device's drain-source voltage; its length found by bisection in log L over the table."""
    target = at_current(table, corner, cascode, current, CASCODE_VDS, fold_vds)["vgs"] + fold_vds
    low, high = math.log(table.axes["lengths"][0]), math.log(table.axes["lengths"][-1])

    def vgs(length):
        dev = Device(model, 1.0, length, 1)
        return at_current(table, corner, dev, unit, 1.5)["vgs"]

    if vgs(math.exp(high)) < target:
        raise SizingError(f"no {model} diode of 1 um up to {math.exp(high):g} um long reaches a cascode gate "
                          f"{target:.3f} V from its rail")
    for _ in range(30):
        middle = 0.5 * (low + high)
        if vgs(math.exp(middle)) < target:
            low = middle
        else:
            high = middle
    return Device(model, 1.0, round(math.exp(high), 2), 1)


def fit_resistor(stage, corner, unit, folder):
    """The bias resistor's length that gives the unit current at the typical corner."""
    low, high = 1.0, 400.0
    for _ in range(40):
        middle = 0.5 * (low + high)
        trial = Stage(**{**stage.__dict__, "resistor": {"w_um": 1.0, "l_um": round(middle, 2), "m": 1}})
        if bias_current(trial, corner, folder) > unit:
            low = middle
        else:
            high = middle
    return Stage(**{**stage.__dict__, "resistor": {"w_um": 1.0, "l_um": round(0.5 * (low + high), 1), "m": 1}})


def check_inputs(spec, design, folder=None, divider=None):
    """Refuse what can be known before the search: a missing or garbled table, a length or finger width that the
    tables do not hold, and a record without a divider unless one is given."""
    folder = folder or design.get("tables", TABLES)
    found = targets(design)
    where = f"{design.get('file', 'design file')}: [input_stage]"
    for model, corner in itertools.product((NMOS, PMOS), sorted(spec.corners, key=lambda c: c.name)):
        table = _table(model, corner, folder)
        lengths = table.axes["lengths"]
        for key in ("pair_l_um", "source_l_um", "cascode_l_um"):
            if not lengths[0] - 1e-9 <= found[key] <= lengths[-1] + 1e-9:
                raise SizingError(f"{where} {key} = {found[key]:g} is outside the tables' lengths for {model} "
                                  f"({lengths[0]:g} to {lengths[-1]:g} um)")
        widths = table.axes["widths"]
        if not np.any(np.abs(widths - found["finger_um"]) < 1e-6):
            raise SizingError(f"{where} finger_um = {found['finger_um']:g} is no tabled finger width "
                              f"({', '.join(f'{width:g}' for width in widths)} um)")
    if divider is None:
        _divider(design, spec)


def size(spec, design, folder=None, divider=None):
    """(stage, divider): see choose."""
    folder = folder or design.get("tables", TABLES)
    check_inputs(spec, design, folder, divider)
    divider = divider or _divider(design, spec)
    return choose(spec, design, divider, folder), divider


def choose(spec, design, divider, folder=TABLES):
    """The pairs' gm/ID and the steering ratio of least input capacitance that hold the gm spread target at
    every corner."""
    found = targets(design)
    choices, errors = [], []
    for gm_id, ratio in itertools.product(found["pair_gm_id"], found["mirror_ratios"]):
        try:
            stage = _stage(spec, design, divider, float(gm_id), float(ratio), folder)
            worst_spread = max(spread(points) for points in sweep(stage, spec, divider, folder).values())
        except SizingError as error:
            errors.append(f"gm/ID {gm_id:g} and ratio {ratio:g}: {error}")
            print(f"input stage: {errors[-1]}", flush=True)
            continue
        capacitance = tap_capacitance(stage, spec, divider, folder)
        print(f"input stage: gm/ID {gm_id:g} and ratio {ratio:g}: gm spread {worst_spread:.1f} %, "
              f"tap capacitance {capacitance * 1e15:.1f} fF", flush=True)
        choices.append((worst_spread <= found["spread_target_pct"], -capacitance, -worst_spread, gm_id, ratio, stage))
    where = f"{design.get('file', 'design file')}: [input_stage]"
    if not choices:
        raise SizingError(f"{where} no pair_gm_id and mirror_ratios give an input stage ({errors[0]})")
    meeting = [choice for choice in choices if choice[0]]
    if not meeting:
        best = min(choices, key=lambda c: -c[2])
        raise SizingError(f"{where} no choice holds the gm spread at spread_target_pct = "
                          f"{found['spread_target_pct']:g}: the best is {-best[2]:.1f} % at gm/ID {best[3]:g} "
                          f"and ratio {best[4]:g}")
    return max(meeting, key=lambda c: (c[1], c[2], -c[3], -c[4]))[-1]


def _divider(design, spec):
    """The divider of the record being written, whose ratio sets the tap window."""
    from ..netlist import read_record
    return divider_sizing.divider_from_record(read_record(design.get("record", "design/canrx.sizing.json")))


def tap_capacitance(stage, spec, divider, folder=TABLES):
    """The largest gate capacitance that one tap sees over the common mode and corners, in F."""
    values = {}
    for corner_name, points in sweep(stage, spec, divider, folder).items():
        for vcm, point in points.items():
            values[f"{corner_name} {vcm}"] = point.cgg_p + point.cgg_n
    return worst(values)[1]


_gates = {}


def protection_gate(stage, corner, vdd, folder=TABLES):
    """The protection cascodes' gate: a PMOS diode's VSG under VDD at the bias unit."""
    key = (id(stage), corner.name, vdd, folder)
    if key not in _gates or _gates[key][0] is not stage:
        unit = bias_current(stage, corner, folder, vdd=vdd)
        found = at_current(_table(PMOS, corner, folder), corner, stage.devices["protect_diode"], unit, 0.8)
        _gates[key] = (stage, vdd - found["vgs"])
    return _gates[key][1]


def protected_drain(stage, corner, vdd, current, folder=TABLES):
    """The NMOS pair's drain under its protection cascode: the gate a diode's VSG under VDD at the bias unit,
    less the cascode's VGS at the pair device's current (its threshold when off)."""
    ptable, ntable = _table(PMOS, corner, folder), _table(NMOS, corner, folder)
    unit = bias_current(stage, corner, folder, vdd=vdd)
    gate = vdd - at_current(ptable, corner, stage.devices["protect_diode"], unit, 0.8)["vgs"]
    cascode = stage.devices["protect_n"]
    drain = gate - 0.8
    for _ in range(4):
        # the table stops at 2 V of source-bulk bias, which reads the threshold a little low past it
        found = at_current(ntable, corner, cascode, max(current, 1e-10 * cascode.w_um), 0.8, min(max(drain, 0.0), 2.0))
        drain = gate - (found["vgs"] if current > 0 else min(found["vgs"], found["vth"]))
    return drain


def switching_tap(stage, corner, vdd, folder=TABLES):
    """The common-mode tap voltage at which the switch takes half the PMOS tail."""
    low, high = 0.3, vdd - 0.5

    def share(tap):
        point = operate(stage, corner, tap, vdd, folder)
        return point.switch_a / (point.switch_a + point.pair_p_a)

    if not share(low) < 0.5 < share(high):
        raise SizingError(f"input stage at {corner.name}: the switch never takes half the tail between "
                          f"{low:g} V and {high:g} V")
    for _ in range(30):
        middle = 0.5 * (low + high)
        if share(middle) < 0.5:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def checks(stage, spec, divider, folder=TABLES):
    """Rows of (name, corner, worst, bound, margin) for the switching point, the headroom at the lowest supply
    and the gates' stress in the split supply states; a margin below 0 breaks the row."""
    rows = []
    low_vcm, high_vcm = spec.vcm_range()
    lowest = min(c.vdd for c in spec.corners)
    limit = float(spec.row("device_stress")["max"]) - STRESS_MARGIN_V
    for corner in sorted(spec.corners, key=lambda c: c.name):
        # switching point inside the tap window, each end served by one pair
        bottom, top = (tap_voltage(divider, vcm, corner.vdd) for vcm in (low_vcm, high_vcm))
        switching = switching_tap(stage, corner, corner.vdd, folder)
        rows.append(("switch_above_window_bottom", corner.name, switching, bottom, switching - bottom))
        rows.append(("switch_below_window_top", corner.name, switching, top, top - switching))
        ends = (operate(stage, corner, bottom, corner.vdd, folder), operate(stage, corner, top, corner.vdd, folder))
        rows.append(("nmos_share_at_window_bottom", corner.name, ends[0].pair_n_a / (stage.mirror_ratio * stage.tail_ratio * stage.unit_a),
                     END_SHARE, END_SHARE - ends[0].pair_n_a / (stage.mirror_ratio * stage.tail_ratio * stage.unit_a)))
        rows.append(("pmos_share_at_window_top", corner.name, ends[1].pair_p_a / (stage.tail_ratio * stage.unit_a),
                     END_SHARE, END_SHARE - ends[1].pair_p_a / (stage.tail_ratio * stage.unit_a)))

        # headroom at the lowest supply, both ends of the window
        for tap in (tap_voltage(divider, low_vcm, lowest), tap_voltage(divider, high_vcm, lowest)):
            point = operate(stage, corner, tap, lowest, folder)
            rows.append(("tail_headroom", corner.name, point.tail_headroom_v, HEADROOM_V, point.tail_headroom_v - HEADROOM_V))
            if point.pair_n_a > 0.01 * stage.mirror_ratio * stage.tail_ratio * stage.unit_a:
                rows.append(("mirror_headroom", corner.name, point.mirror_headroom_v, HEADROOM_V,
                             point.mirror_headroom_v - HEADROOM_V))

        # the NMOS pair's drains under their protection cascodes: headroom at the top of the window at the lowest
        # supply, and a tap at its lowest with VDD at its highest and VREFP at 0 V
        highest = max(c.vdd for c in spec.corners)
        top = operate(stage, corner, tap_voltage(divider, high_vcm, lowest), lowest, folder)
        drain = protected_drain(stage, corner, lowest, top.pair_n_a / 2, folder)
        source = top.tap_v - top.vgs_n
        pair = at_current(_table(NMOS, corner, folder), corner, stage.devices["pair_n"], max(top.pair_n_a / 2, 1e-9),
                          PAIR_VDS, max(source, 0.0))
        rows.append(("nmos_pair_headroom", corner.name, drain - source - pair["vdsat"], HEADROOM_V,
                     drain - source - pair["vdsat"] - HEADROOM_V))
        tap_low = min(divider.taps(PIN_MIN_V, PIN_MIN_V, 0.0))
        drain = protected_drain(stage, corner, highest, 0.0, folder)
        rows.append(("nmos_gate_to_drain_split", corner.name, drain - tap_low, limit, limit - (drain - tap_low)))

        # VDD at 0 V with VREFP up: the highest tap against the NMOS pair's drain and the PMOS pair's well at 0 V
        tap_high = max(divider.taps(PIN_MAX_V, PIN_MAX_V, highest))
        rows.append(("gate_to_unpowered_stage", corner.name, tap_high, limit, limit - tap_high))
    return [dict(zip(("name", "corner", "worst", "bound", "margin"), row)) for row in rows]


def check(rows):
    """Refuse a stage that breaks any row, naming each."""
    short = [row for row in rows if row["margin"] < 0]
    if short:
        raise SizingError("the input stage breaks " + "; ".join(
            f"{row['name']} at {row['corner']}: {row['worst']:.3f} against {row['bound']:.3f}" for row in short))


def source_gms(stage, corner, folder):
    """Each folding device's gm in S at its own current and drain voltage, from the tables."""
    found = {}
    for key, ratio, vds in (("fold_n", stage.fold_n_ratio, stage.fold_n_vds),
                            ("fold_p", stage.fold_p_ratio, stage.fold_p_vds)):
        dev = stage.devices[key]
        found[key] = at_current(_table(dev.model, corner, folder), corner, dev, stage.unit_a * ratio, vds)["gm"]
    return found


def offset_sigma(stage, point, source_gm):
    """Input-referred offset, one sigma, at the tap in V, from both pairs and the folding sources."""
    terms = []
    for key, gm, current in (("pair_p", point.gm_p, point.pair_p_a / 2), ("pair_n", point.gm_n, point.pair_n_a / 2)):
        dev = stage.devices[key]
        if current <= 0 or gm <= 0:
            continue
        vt, beta = MISMATCH[dev.model]
        area = dev.w_um * dev.l_um
        pair = math.sqrt(2) * math.hypot(vt, beta * current / gm) / math.sqrt(area)
        terms.append((gm * pair) ** 2)
    for key in ("fold_n", "fold_p"):
        dev = stage.devices[key]
        vt, beta = MISMATCH[dev.model]
        area = dev.w_um * dev.l_um
        unit = stage.unit_a * (stage.fold_n_ratio if key == "fold_n" else stage.fold_p_ratio)
        if not source_gm.get(key, 0) > 0:
            raise SizingError(f"{key}: no gm at its own current to refer its mismatch to the input")
        terms.append((math.sqrt(2) * math.hypot(source_gm[key] * vt, beta * unit) / math.sqrt(area)) ** 2)
    return math.sqrt(sum(terms)) / point.gm


def record(sized, spec, design, folder=None):
    folder = folder or design.get("tables", TABLES)
    stage, divider = sized
    points = sweep(stage, spec, divider, folder)
    corners = sorted(spec.corners, key=lambda c: c.name)
    spreads = {name: spread(values) for name, values in points.items()}
    bias = {c.name: bias_current(stage, c, folder) * 1e6 for c in corners}
    currents = {}
    for c in corners:
        unit = bias[c.name]
        branches = {"beta_multiplier": 2 * unit, "cascode_bias": 2 * unit, "protection_bias": unit,
                    "startup": startup_current(stage, c, folder) * 1e6,
                    "switch_reference": c.vdd / kit.resistor(spec.kit, "rhigh").ohm(
                        stage.reference["w_um"], stage.reference["top_l_um"] + stage.reference["bottom_l_um"],
                        c.res, c.temp) * 1e6,
                    "tail_p": stage.tail_ratio * unit,
                    "folding_p": 2 * stage.fold_p_ratio * unit, "mirror_in": 0.0}
        branches["total"] = sum(branches.values())
        currents[c.name] = branches
    typical = spec.typical()
    source_gm = source_gms(stage, typical, folder)
    offsets = {str(vcm): offset_sigma(stage, point, source_gm) * 1e3 for vcm, point in points[typical.name].items()}
    offset_pick = worst({key: value for key, value in offsets.items()})
    capacitance = {name: max(p.cgg_p + p.cgg_n for p in values.values()) * 1e15 for name, values in points.items()}
    rows = checks(stage, spec, divider, folder)
    check(rows)
    switching = {c.name: switching_tap(stage, c, c.vdd, folder) for c in corners}
    body = {
        "input_stage": {
            "devices": {name: dev.record() for name, dev in sorted(stage.devices.items())},
            "mirror_ratio": stage.mirror_ratio, "pair_gm_id": stage.pair_gm_id,
            "unit_ua": stage.unit_a * 1e6, "tail_ratio": stage.tail_ratio, "fold_p_ratio": stage.fold_p_ratio,
            "startup_stack": STARTUP_STACK,
            "fold_n_ratio": stage.fold_n_ratio,
            "resistor": stage.resistor, "reference": stage.reference,
            "predictions": {
                "points": {name: {str(vcm): {"tap_v": p.tap_v, "source_p_v": p.source_p_v,
                                             "pair_p_ua": p.pair_p_a * 1e6, "switch_ua": p.switch_a * 1e6,
                                             "pair_n_ua": p.pair_n_a * 1e6, "vgs_p_v": p.vgs_p, "vgs_n_v": p.vgs_n,
                                             "gm_p_us": p.gm_p * 1e6, "gm_n_us": p.gm_n * 1e6, "gm_us": p.gm * 1e6,
                                             "tail_headroom_v": p.tail_headroom_v,
                                             "mirror_headroom_v": p.mirror_headroom_v}
                                  for vcm, p in values.items()} for name, values in points.items()},
                "gm_spread_pct": spreads,
                "gm_spread_worst": dict(zip(("corner", "pct"), worst(spreads))),
                "switch_v": {c.name: switch_voltage(stage, c) for c in corners},
                "switching_tap_v": switching,
                "checks": rows,
                "bias_unit_ua": bias,
                "currents_ua": currents,
                "core_current_worst": dict(zip(("corner", "ua"), worst({n: v["total"] for n, v in currents.items()}))),
                "tap_capacitance_ff": capacitance,
                "offset_sigma_mv": offsets,
                "offset_sigma_worst": {"vcm_v": float(offset_pick[0]), "tap_mv": offset_pick[1],
                                       "bus_mv": offset_pick[1] / divider.k},
            },
        }
    }
    return rounded(body)


def stage_from_record(record, design):
    """The sized stage as the record holds it, with the design targets that the record does not repeat."""
    found = targets(design)
    try:
        section = record["input_stage"]
        devices = {name: Device(dev["model"], float(dev["w_um"]), float(dev["l_um"]), int(dev["fingers"]))
                   for name, dev in section["devices"].items()}
        return Stage(devices, float(section["mirror_ratio"]), float(section["unit_ua"]) * 1e-6,
                     dict(section["resistor"]), dict(section["reference"]), float(section["tail_ratio"]),
                     float(section["fold_p_ratio"]), float(section["fold_n_ratio"]),
                     found["cascode_ua"] / found["unit_ua"], float(section["pair_gm_id"]),
                     found["fold_p_vds_v"], found["fold_n_vds_v"], found["source_gm_id"])
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"sizing record has no usable input stage ({error!r}); run bierail size input-stage") \
            from error


def summary(body):
    found = body["input_stage"]
    worst_spread = found["predictions"]["gm_spread_worst"]
    return (f"input stage: pairs at gm/ID {found['pair_gm_id']}, steering {found['mirror_ratio']}:1, "
            f"gm spread {worst_spread['pct']} % at {worst_spread['corner']}")


def netlist_context(record):
    """What templates/canrx_input_stage.spice.j2 needs from the sizing record, each value checked."""
    return {"devices": devices(record, "input_stage"), "mirror": {"ratio": field(record, "input_stage.mirror_ratio")}}
