# Output stage sizing

import math
from dataclasses import dataclass

import numpy as np

from .. import kit
from . import SizingError, rounded, worst
from . import divider as divider_sizing
from . import input_stage as stage_sizing
from . import latch as latch_sizing
from .input_stage import NMOS, PMOS, TABLES, Device, at_current, current_at

CELL = "canrx_output"

# tabled finger widths, the widest that fits a device
FINGERS_UM = (1.0, 2.0, 5.0, 10.0)

STEER_RESISTOR = "rhigh"

# the delay model's time step and how long it waits for a switch
STEP_S = 0.02e-9
REACH_S = 400e-9


def targets(design):
    found = design.get("output")
    if not isinstance(found, dict):
        raise SizingError("design file has no [output] table")
    return found


@dataclass(frozen=True)
class Output:
    devices: dict
    chain: list          # (NMOS, PMOS) a stage, first to last
    mirror_ratio: int
    steer_resistor: dict  # rhigh w_um and l_um


def finger_for(width_um):
    """The widest tabled finger that a device of this width holds at least once."""
    return max(finger for finger in FINGERS_UM if finger <= max(width_um, FINGERS_UM[0]))


def whole(model, width_um, length_um):
    finger = finger_for(width_um)
    count = max(1, int(round(width_um / finger)))
    return Device(model, round(count * finger, 6), length_um, count)


def on_current(table, corner, dev, vdd):
    """Saturation current of a switching device at full gate drive and half the supply across it."""
    return current_at(table, corner, dev, vdd, vdd / 2)


def _tables(corner, folder):
    return stage_sizing._table(NMOS, corner, folder), stage_sizing._table(PMOS, corner, folder)


def check_inputs(spec, design, folder=None):
    """Refuse what can be known before the sizing: the tables, the chain's lengths, the slow corner's name and a
    record that holds the latch."""
    folder = folder or design.get("tables", TABLES)
    found = targets(design)
    where = f"{design.get('file', 'design file')}: [output]"
    for key, model in (("chain_l_n_um", NMOS), ("chain_l_p_um", PMOS)):
        lengths = stage_sizing._table(model, spec.typical(), folder).axes["lengths"]
        if not lengths[0] - 1e-9 <= found[key] <= lengths[-1] + 1e-9:
            raise SizingError(f"{where} {key} = {found[key]:g} is outside the tables' lengths for {model} "
                              f"({lengths[0]:g} to {lengths[-1]:g} um)")
    if found["edge_corner"] not in {corner.name for corner in spec.corners}:
        raise SizingError(f"{where} edge_corner = {found['edge_corner']!r} is no corner of the specification")
    if found["stages"] % 2 == 0:
        raise SizingError(f"{where} stages = {found['stages']}, but the chain needs an odd count so that RXD is low "
                          f"while DOM is high")
    _from_record(spec, design)


def size(spec, design):
    found = targets(design)
    folder = design.get("tables", TABLES)
    latch, stage, divider, record = _from_record(spec, design)
    typical = spec.typical()
    ntable, ptable = _tables(typical, folder)

    # mirrors of the decision stage's diodes, and a PMOS mirror at its gm/ID for their full current
    diode = latch.devices["diode"]
    mirror_n = Device(NMOS, diode.w_um * found["mirror_ratio"], diode.l_um, diode.fingers * found["mirror_ratio"])
    tail = latch.tail_units * stage_sizing.bias_current(stage, typical, folder)
    full = found["mirror_ratio"] * tail
    probe = Device(PMOS, 5.0, 1.0, 1)
    density = stage_sizing._point(ptable, "gm_id", found["mirror_p_gm_id"], typical, probe, 1.0)["id_per_um"]
    mirror_p = whole(PMOS, full / density, 1.0)

    # last inverter: its edge into the load within the target at the slow corner, PMOS matched to NMOS at typical
    slow = spec.corner(found["edge_corner"])
    slow_n, _ = _tables(slow, folder)
    load = found["load_pf"] * 1e-12
    needed = load * 0.8 * slow.vdd / (found["last_edge_ns"] * 1e-9)
    per_um = on_current(slow_n, slow, Device(NMOS, 10.0, found["chain_l_n_um"], 1), slow.vdd) / 10.0
    last_n = whole(NMOS, needed / per_um, found["chain_l_n_um"])
    p_per_n = (on_current(ntable, typical, Device(NMOS, 10.0, found["chain_l_n_um"], 1), typical.vdd) /
               on_current(ptable, typical, Device(PMOS, 10.0, found["chain_l_p_um"], 1), typical.vdd))

    # taper from the first stage to the last
    stages = found["stages"]
    if stages < 3 or stages % 2 == 0:
        raise SizingError(f"output: stages = {stages}, but the chain needs an odd count of at least 3 so that RXD "
                          f"is low while DOM is high")
    taper = (last_n.w_um / found["first_n_um"]) ** (1 / (stages - 1))
    chain = []
    for index in range(stages):
        width = found["first_n_um"] * taper ** index
        n = last_n if index == stages - 1 else whole(NMOS, width, found["chain_l_n_um"])
        p = whole(PMOS, n.w_um * p_per_n, found["chain_l_p_um"])
        chain.append((n, p))
    # steering drivers: the first inverter's NMOS under a stronger PMOS, each into an rhigh resistor and a square
    # gate capacitance
    capacitor = found["steer_capacitor_um"]
    driver_n, driver_p = steer_drivers(chain, found)
    devices = {"mirror_n": mirror_n, "mirror_p": mirror_p, "steer_driver_n": driver_n, "steer_driver_p": driver_p,
               "steer_capacitor": Device(NMOS, capacitor, capacitor, 1)}
    resistor = steer_resistor(spec, found)
    return Output(devices, chain, found["mirror_ratio"], resistor), latch, stage, divider, record


def steer_drivers(chain, found):
    """The DOM and DOMB drivers' NMOS and PMOS. The PMOS is stronger against its NMOS than the second inverter's, so
    that DOM starts to move as n1 falls before n2 switches RXD. Otherwise RXD reads dominant on the DC curve before
    the steering has moved, and the threshold bench's curve check fails."""
    ratio = found["steer_driver_p_ratio"]
    second_n, second_p = chain[1]
    second = second_p.w_um / second_n.w_um
    driver_n = chain[0][0]
    driver_p = whole(PMOS, driver_n.w_um * ratio, found["chain_l_p_um"])
    drawn = driver_p.w_um / driver_n.w_um
    if drawn <= second:
        raise SizingError(f"output: steer_driver_p_ratio = {ratio:g} gives drivers of PMOS to NMOS width ratio "
                          f"{drawn:g} in whole fingers, which must exceed the second inverter's ({second:g}), so that "
                          f"DOM moves before RXD switches")
    return driver_n, driver_p


def steer_resistor(spec, found):
    """The steering resistor's rhigh width and length for its resistance at the typical corner and 27 C."""
    width = found["steer_resistor_w_um"]
    length = latch_sizing.load_length(kit.resistor(spec.kit, STEER_RESISTOR), width,
                                      found["steer_resistor_kohm"] * 1e3, STEER_RESISTOR, "steering resistor",
                                      "output: ")
    return {"w_um": width, "l_um": length}


def _record(design):
    from ..netlist import read_record
    return read_record(design.get("record", "design/canrx.sizing.json"))


def _from_record(spec, design):
    """The latch as the record holds it."""
    record = _record(design)
    stage = stage_sizing.stage_from_record(record, design)
    divider = divider_sizing.divider_from_record(record)
    try:
        section = record["latch"]
        devices = {name: Device(dev["model"], float(dev["w_um"]), float(dev["l_um"]), int(dev["fingers"]))
                   for name, dev in section["devices"].items()}
        latch = latch_sizing.Latch(devices, dict(section["load"]), int(section["reference_units"]),
                                   int(section["tail_units"]), float(section["beta"]))
    except (KeyError, TypeError, ValueError) as error:
        raise SizingError(f"sizing record has no usable latch ({error!r}); run bierail size latch") from error
    return latch, stage, divider, record


def chain_nodes(stages):
    """Each inverter's input and output node, from the mirror's output ob to RXD."""
    outputs = [f"n{index}" for index in range(1, stages)] + ["RXD"]
    return list(zip(["ob"] + outputs[:-1], outputs))


# delay model
def _gate(table, corner, dev, vdd):
    """Gate and gate-drain capacitance in F of a switching device, read fully on at half the supply."""
    found = stage_sizing._point(table, "vgs", min(vdd, table.axes["vgs"][-1]), corner, dev, vdd / 2)
    return found["cgg_per_um"] * dev.w_um, found["cgd_per_um"] * dev.w_um


def chain_delays(output, corner, load, folder=TABLES):
    """Each inverter's delay in s for a rising and a falling output: its load charged at its on current through
    half the supply."""
    ntable, ptable = _tables(corner, folder)
    vdd = corner.vdd
    caps = [tuple(map(sum, zip(_gate(ntable, corner, n, vdd), _gate(ptable, corner, p, vdd))))
            for n, p in output.chain]
    drivers = (_gate(ntable, corner, output.devices["steer_driver_n"], vdd)[0] +
               _gate(ptable, corner, output.devices["steer_driver_p"], vdd)[0])
    found = []
    for index, (n, p) in enumerate(output.chain):
        own = caps[index][1] + (drivers if index < 2 else 0.0)
        following = caps[index + 1][0] if index + 1 < len(output.chain) else load
        capacitance = own + following
        found.append({"rise": capacitance * vdd / 2 / on_current(ptable, corner, p, vdd),
                      "fall": capacitance * vdd / 2 / on_current(ntable, corner, n, vdd)})
    return found


def node_capacitances(output, latch, stage, corner, branches, kit_name, folder=TABLES):
    """Capacitance in F of each summing output, each decision node and the mirror's output, from the tables'
    gate and gate-drain figures and the load resistor's end."""
    ntable, ptable = _tables(corner, folder)
    tail = branches["tail"]

    pair = at_current(ptable, corner, latch.devices["pair"], tail / 2, 1.0)
    outputs = latch_sizing.outputs_capacitance(latch, stage, corner, branches, kit_name, folder)

    diode = at_current(ntable, corner, latch.devices["diode"], tail / 2, 0.8)
    cross = at_current(ntable, corner, latch.devices["cross"], tail / 2, 0.8)
    mirror_n = at_current(ntable, corner, output.devices["mirror_n"], output.mirror_ratio * tail / 2, 1.5)
    decision = diode["cgg"] + cross["cgg"] + cross["cgd"] + pair["cgd"] + mirror_n["cgg"]

    mirror_p = at_current(ptable, corner, output.devices["mirror_p"], output.mirror_ratio * tail / 2, 1.5)
    first_n, first_p = output.chain[0]
    inverter = _gate(ntable, corner, first_n, corner.vdd)[0] + _gate(ptable, corner, first_p, corner.vdd)[0]
    single = mirror_n["cgd"] + mirror_p["cgd"] + inverter
    return {"outputs": outputs, "decision": decision, "mirror": single}


def edge_delays(output, latch, stage, divider, corner, vcm, spec, design, folder=TABLES):
    """Delay in s from the taps' crossing to RXD at half the supply for the dominant and the recessive edge,
    from a model of the bus step through the divider, the summing outputs, the decision stage, the mirror and the
    chain; also each part's share."""
    ntable, ptable = _tables(corner, folder)
    divider_targets = design["divider"]
    resistor = kit.rppd(spec.kit)
    branches = latch_sizing.currents(latch, stage, corner, folder)
    point, _ = latch_sizing.stage_point(stage, divider, corner, vcm, folder)
    ohm = resistor.ohm(latch.load["w_um"], latch.load["l_um"], corner.res, corner.temp)
    caps = node_capacitances(output, latch, stage, corner, branches, spec.kit, folder)
    tail = branches["tail"]
    steered = branches["hysteresis"]
    saturated = point.pair_p_a + point.pair_n_a
    pair = at_current(ptable, corner, latch.devices["pair"], tail / 2, 1.0)
    diode = at_current(ntable, corner, latch.devices["diode"], tail / 2, 0.8)
    load_g = diode["gm"] * (1 - latch.beta)
    swing = at_current(ntable, corner, latch.devices["diode"], tail, 0.8)["vgs"]
    chain = chain_delays(output, corner, targets(design)["load_pf"] * 1e-12, folder)

    # the taps' differential after a bus step, from the divider's own step response
    unit = resistor.ohm(divider.w_um, divider.l_um, corner.res, corner.temp)
    network = (divider_sizing.islands_network(divider, divider_targets, corner, spec.kit)
               if divider_targets["body_scheme"] == "islands" else None)
    response, _ = divider.tap_response(unit, resistor.end_farad(divider.w_um, divider.l_um),
                                       divider_targets["tap_load_pf"] * 1e-12, divider_targets["bus_edge_ns"] * 1e-9,
                                       network)
    step = divider_targets["bus_step_v"]
    centre = latch_sizing.threshold_centre(divider, divider_targets, corner, vcm, spec.kit)

    found = {}
    for edge, rising in (("dominant", True), ("recessive", False)):
        def tap(t):
            fraction = response(t)
            bus = step * fraction if rising else step * (1 - fraction)
            return divider.k * (bus - centre)

        # outputs, decision nodes and mirror output from their settled state before the edge
        held = steered if rising else -steered

        def stage_current(t):
            return -saturated * math.tanh(point.gm * tap(t) / saturated) + held

        outputs = ohm * stage_current(0.0)
        decision = float(np.clip(-tail * math.tanh(pair["gm"] * outputs / tail) / load_g, -swing, swing))
        single = 0.0 if rising else corner.vdd
        crossed = None
        t = 0.0
        marks = {}
        while t < REACH_S:
            if crossed is None and (tap(t) > 0) == rising:
                crossed = t
            outputs += STEP_S * (stage_current(t) - outputs / ohm) / caps["outputs"]
            drive = -tail * math.tanh(pair["gm"] * outputs / tail)
            decision = float(np.clip(decision + STEP_S * (drive - load_g * decision) / caps["decision"],
                                     -swing, swing))
            single = float(np.clip(single + STEP_S * output.mirror_ratio * tail * math.tanh(diode["gm"] * decision / tail)
                                   / caps["mirror"], 0.0, corner.vdd))
            t += STEP_S
            if "outputs" not in marks and crossed is not None and (outputs < 0) == rising:
                marks["outputs"] = t
            if "decision" not in marks and (decision > 0) == rising:
                marks["decision"] = t
            if (single > corner.vdd / 2) == rising:
                marks["mirror"] = t
                break
        else:
            raise SizingError(f"output at {corner.name}, {vcm:g} V: the {edge} edge never reaches the chain "
                              f"within {REACH_S * 1e9:g} ns in the delay model")
        if crossed is None or "outputs" not in marks or "decision" not in marks:
            raise SizingError(f"output at {corner.name}, {vcm:g} V: the {edge} edge never crosses the taps' "
                              f"balance in the delay model")

        # chain: from ob rising (dominant) each stage alternates, RXD falling at the end
        inverters = 0.0
        falling = rising
        for stage_delay in chain:
            inverters += stage_delay["fall"] if falling else stage_delay["rise"]
            falling = not falling
        found[edge] = {"tap_s": crossed, "stage_s": marks["outputs"] - crossed,
                       "decision_s": marks["decision"] - marks["outputs"],
                       "mirror_s": marks["mirror"] - marks["decision"], "chain_s": inverters,
                       "from_taps_s": marks["mirror"] - crossed + inverters}
    return found


def predict(output, latch, stage, divider, spec, design, record, folder=TABLES):
    """Per corner: the output's static current, the core current with every branch, and each edge's delay from
    the taps to RXD at each common-mode point of the delay rows."""
    delay_points = [float(value) for value in spec.row("delay_dominant").get("at", {}).get("vcm", [])]
    if not delay_points:
        raise SizingError("row delay_dominant names no common-mode points")
    try:
        stage_currents = record["input_stage"]["predictions"]["currents_ua"]
        tap_delays = record["divider"]["predictions"]["tap_delay_ns"]
    except (KeyError, TypeError) as error:
        raise SizingError(f"sizing record lacks the stage's currents or the taps' delay ({error!r})") from error
    found = {}
    for corner in sorted(spec.corners, key=lambda c: c.name):
        branches = latch_sizing.currents(latch, stage, corner, folder)
        mirror = output.mirror_ratio * branches["tail"]
        currents = {"stage_and_bias": float(stage_currents[corner.name]["total"]),
                    **{f"latch_{name}": value * 1e6 for name, value in branches.items()},
                    "output_mirror": mirror * 1e6}
        currents["total"] = sum(currents.values())
        delays = {}
        for vcm in delay_points:
            edges = edge_delays(output, latch, stage, divider, corner, vcm, spec, design, folder)
            delays[str(vcm)] = {edge: {key.replace("_s", "_ns"): value * 1e9 for key, value in parts.items()}
                                for edge, parts in edges.items()}
        found[corner.name] = {"currents_ua": currents, "delay_ns": delays,
                              "tap_delay_ns": dict(tap_delays[corner.name])}
    return found


def check(predictions, spec, design):
    """Refuse an output whose core current passes its row or whose delay after the taps leaves no margin."""
    current_limit = float(spec.row("core_current")["max"])
    delay_limits = {"dominant": float(spec.row("delay_dominant")["max"]),
                    "recessive": float(spec.row("delay_recessive")["max"])}
    broken = []
    for corner, values in sorted(predictions.items()):
        total = values["currents_ua"]["total"]
        if total > current_limit:
            broken.append(f"core current {total:.1f} uA at {corner}, above {current_limit:g} uA")
        for vcm, edges in values["delay_ns"].items():
            for edge, parts in edges.items():
                whole_delay = parts["from_taps_ns"] + values["tap_delay_ns"][edge]
                if whole_delay >= delay_limits[edge]:
                    broken.append(f"{edge} delay {whole_delay:.1f} ns at {corner}, {vcm} V, with "
                                  f"{values['tap_delay_ns'][edge]:.1f} ns of it in the taps, leaves no margin to "
                                  f"{delay_limits[edge]:g} ns")
    if broken:
        raise SizingError("the output breaks " + "; ".join(broken))


def record(sized, spec, design, folder=None):
    folder = folder or design.get("tables", TABLES)
    output, latch, stage, divider, record_in = sized
    predictions = predict(output, latch, stage, divider, spec, design, record_in, folder)
    check(predictions, spec, design)
    totals = {corner: values["currents_ua"]["total"] for corner, values in predictions.items()}
    delays = {f"{corner} {vcm} {edge}": parts["from_taps_ns"] + values["tap_delay_ns"][edge]
              for corner, values in predictions.items() for vcm, edges in values["delay_ns"].items()
              for edge, parts in edges.items()}
    body = {"output": {
        "devices": {name: dev.record() for name, dev in sorted(output.devices.items())},
        "chain": [{"n": n.record(), "p": p.record()} for n, p in output.chain],
        "mirror_ratio": output.mirror_ratio,
        "steer_resistor": dict(output.steer_resistor),
        "predictions": {
            "corners": predictions,
            "core_current_worst": dict(zip(("corner", "ua"), worst(totals))),
            "delay_worst": dict(zip(("at", "ns"), worst(delays))),
        },
    }}
    return rounded(body)


def summary(body):
    found = body["output"]["predictions"]
    return (f"output: core current {found['core_current_worst']['ua']} uA at {found['core_current_worst']['corner']}, "
            f"delay {found['delay_worst']['ns']} ns at {found['delay_worst']['at']}")


def netlist_context(record):
    """What templates/canrx_output.spice.j2 needs from the sizing record."""

    def spice(dev):
        return {"model": dev["model"], "w": f"{dev['w_um']:g}u", "l": f"{dev['l_um']:g}u", "ng": dev["fingers"]}

    try:
        section = record["output"]
        nodes = chain_nodes(len(section["chain"]))
        chain = [{"input": node_in, "out": node_out, "n": spice(stage["n"]), "p": spice(stage["p"])}
                 for (node_in, node_out), stage in zip(nodes, section["chain"])]
        resistor = section["steer_resistor"]
        return {"devices": {name: spice(dev) for name, dev in section["devices"].items()}, "chain": chain,
                "steer_resistor": {"model": STEER_RESISTOR, "w": f"{resistor['w_um']:g}u",
                                   "l": f"{resistor['l_um']:g}u"}}
    except (KeyError, TypeError) as error:
        raise SizingError(f"sizing record has no usable output ({error!r})") from error
