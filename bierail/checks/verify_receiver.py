# Latch and output against ngspice

import csv
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ..sim import ngspice
from .verify import Row, VerifyError, summary, table

# tolerances
# The thresholds are the divider's balance and half the hysteresis either side. Swapping the edges moves each by the
# whole hysteresis, 48 mV at the least, so the bound sits at half that less a margin.
THRESHOLD_TOLERANCE_MV = 15.0
# The hysteresis is twice the steered current over the stage's gm, both from the tables; a factor of 2 or a
# hysteresis of the wrong sign must fail.
HYSTERESIS_TOLERANCE = 0.25
# The core current adds the latch's and the output's branches to the stage and bias, which verify holds within 10 %.
CORE_CURRENT_TOLERANCE = 0.10

CELLS = ("canrx_bias", "canrx_input_stage", "canrx_latch", "canrx_output")
OPTIONS = ".option klu rshunt=1e12"

# the taps this far apart either way, well past the hysteresis, for each state of RXD
STATE_TAP_V = 0.04
STATE_VCM = 2.5

# signoff's rows and the record's keys for the same figure
THRESHOLD_ROWS = {"vth_dominant": "vth_dom_mv", "vth_recessive": "vth_rec_mv", "hysteresis": "hysteresis_mv"}
WHERE = re.compile(r"^(?P<corner>[\w]+)(?: vcm=(?P<vcm>[-+\d.eE]+))?(?: sample (?P<sample>\d+))?$")


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise VerifyError(f"sizing record: {where} is {value!r}, not a number")
    return float(value)


def latch_predictions(record, corners):
    """The latch's thresholds and hysteresis by corner and common mode, and the core current by corner."""
    try:
        points = record["latch"]["predictions"]["corners"]
        currents = record["output"]["predictions"]["corners"]
    except (KeyError, TypeError):
        raise VerifyError("sizing record: no latch or output predictions; run bierail size latch and "
                          "bierail size output") from None
    found, core = {}, {}
    for corner in corners:
        if corner not in points or corner not in currents:
            raise VerifyError(f"sizing record: no latch or output predictions at {corner}")
        found[corner] = {}
        for vcm, values in points[corner].get("points", {}).items():
            found[corner][float(vcm)] = {key: _number(values.get(key), f"latch {corner} {vcm} {key}")
                                         for key in THRESHOLD_ROWS.values()}
        if not found[corner]:
            raise VerifyError(f"sizing record: no latch points at {corner}")
        core[corner] = _number(currents[corner].get("currents_ua", {}).get("total"), f"output {corner} total")
    return found, core


def signoff_values(path):
    """The threshold bench's figures from signoff's values.csv, by row, corner and common mode; samples left out."""
    path = Path(path)
    if not path.is_file():
        raise VerifyError(f"{path}: no signoff values; run signoff run first")
    found = {row: {} for row in THRESHOLD_ROWS}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise VerifyError(f"{path}: not signoff's values table (columns {reader.fieldnames})")
        for line in reader:
            if line["row"] not in THRESHOLD_ROWS:
                continue
            match = WHERE.match(line["where"].strip())
            if not match or match["vcm"] is None:
                raise VerifyError(f"{path}: row {line['row']} at {line['where']!r}, no corner and common mode")
            if match["sample"]:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise VerifyError(f"{path}: row {line['row']} at {line['where']}: {line['value']!r} is no "
                                  f"number") from None
            found[line["row"]][(match["corner"], float(match["vcm"]))] = value
    return found


def threshold_rows(expected, measured):
    """Each threshold and hysteresis against the threshold bench, at every corner and common mode predicted."""
    rows = []
    for corner, points in sorted(expected.items()):
        for vcm, values in sorted(points.items()):
            for row, key in THRESHOLD_ROWS.items():
                if (corner, vcm) not in measured[row]:
                    raise VerifyError(f"the threshold bench has no {row} at {corner}, {vcm:g} V")
                simulated = measured[row][(corner, vcm)]
                if key == "hysteresis_mv":
                    rows.append(Row(corner, vcm, "hysteresis", "mV", values[key], simulated, "ratio",
                                    HYSTERESIS_TOLERANCE))
                else:
                    name = "dominant threshold" if key == "vth_dom_mv" else "recessive threshold"
                    rows.append(Row(corner, vcm, name, "mV", values[key], simulated, "difference",
                                    THRESHOLD_TOLERANCE_MV))
    return rows


def current_deck(corner, cells, tap_v):
    """Bias, stage, latch and output with the taps held apart either way, each state's VDD current printed."""
    includes = [f".include {Path(cells).resolve() / (cell + '.spice')}" for cell in CELLS]
    return "\n".join([
        f"* receiver core current at {corner.name}", ngspice.header(corner), *includes, OPTIONS,
        f"VDD VDD 0 {corner.vdd:g}",
        "XB VDD 0 VBN VBP VCN VCP VSW canrx_bias",
        "XI INH INL OUTH OUTL VDD 0 VBN VBP VCN VCP VSW canrx_input_stage",
        "XL OUTH OUTL LA LB DOM DOMB VDD 0 VBP canrx_latch",
        "XO LA LB DOM DOMB RXD VDD 0 canrx_output",
        f"VCM cm 0 {tap_v:.6g}", "VD d 0 0", "EH INH cm d 0 0.5", "EL INL cm d 0 -0.5",
        ".control",
        f"echo \"point: taps {STATE_TAP_V * 1e3:g} mV apart, INH below INL, RXD high\"",
        f"alter VD dc={-STATE_TAP_V:g}", "op",
        "let i_high = -i(vdd)", "let rxd_high = v(rxd)", "print i_high rxd_high",
        f"echo \"point: taps {STATE_TAP_V * 1e3:g} mV apart, INH above INL, RXD low\"",
        f"alter VD dc={STATE_TAP_V:g}", "op",
        "let i_low = -i(vdd)", "let rxd_low = v(rxd)", "print i_low rxd_low",
        ".endc", ".end", ""])


def simulate_current(corner, cells, tap_v, folder):
    found = ngspice.run(current_deck(corner, cells, tap_v), folder)
    try:
        values = {name: found[name][-1] for name in ("i_high", "i_low", "rxd_high", "rxd_low")}
    except KeyError as error:
        raise VerifyError(f"{corner.name}: the current deck printed no {error}") from None
    if not (values["rxd_high"] > 0.9 * corner.vdd and values["rxd_low"] < 0.1 * corner.vdd):
        raise VerifyError(f"{corner.name}: RXD reads {values['rxd_high']:.3f} V and {values['rxd_low']:.3f} V with "
                          f"the taps {STATE_TAP_V * 1e3:g} mV apart either way, not high and then low")
    return values


def verify(spec, record, cells, folder, values=None, jobs=2):
    """Print the latch and output rows and return the failure lines."""
    corners = sorted(corner.name for corner in spec.corners)
    expected, core = latch_predictions(record, corners)
    for cell in CELLS:
        if not (Path(cells) / f"{cell}.spice").is_file():
            raise VerifyError(f"{Path(cells) / cell}.spice: no netlist; run bierail netlist")
    try:
        taps = {name: float(record["input_stage"]["predictions"]["points"][name][str(STATE_VCM)]["tap_v"])
                for name in corners}
    except (KeyError, TypeError, ValueError):
        raise VerifyError(f"sizing record: no input-stage tap at {STATE_VCM:g} V") from None

    # core current at every corner, both states of RXD
    rows = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {name: pool.submit(simulate_current, spec.corner(name), cells, taps[name], Path(folder) / name)
                for name in corners}
        for name, run in runs.items():
            found = run.result()
            largest = max(found["i_high"], found["i_low"]) * 1e6
            print(f"verify: {name} core current {found['i_high'] * 1e6:.2f} uA with RXD high, "
                  f"{found['i_low'] * 1e6:.2f} uA with RXD low", flush=True)
            rows.append(Row(name, None, "core current, bias to output", "uA", core[name], largest, "ratio",
                            CORE_CURRENT_TOLERANCE))

    # thresholds and hysteresis from the threshold bench
    if values is not None:
        rows += threshold_rows(expected, signoff_values(values))
    else:
        print("verify: no signoff values given, so the thresholds and the hysteresis are not compared")
    print(table(rows))
    lines, failures = summary(rows)
    print("\n".join(lines))
    return failures
