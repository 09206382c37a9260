# Input stage and bias sizing

import json
import math

import pytest

from bierail import config
from bierail.tables import lookup as gmid
from bierail.sizing import SizingError
from bierail.sizing import divider as divider_sizing
from bierail.sizing import input_stage

TABLES = "build/gmid"


@pytest.fixture(scope="module")
def stage_record(root):
    return json.loads((root / "design/canrx.sizing.json").read_text())["input_stage"]


@pytest.fixture(scope="module")
def stage(stage_record):
    devices = {name: input_stage.Device(dev["model"], dev["w_um"], dev["l_um"], dev["fingers"])
               for name, dev in stage_record["devices"].items()}
    return input_stage.Stage(devices, stage_record["mirror_ratio"], stage_record["unit_ua"] * 1e-6,
                             stage_record["resistor"], stage_record["reference"], stage_record["tail_ratio"],
                             stage_record["fold_p_ratio"], stage_record["fold_n_ratio"], 1.0,
                             stage_record["pair_gm_id"])


def _ekv_overdrive(level, slope, thermal):
    """VGS - VT of the EKV interpolation at inversion level IC, valid from weak to strong inversion."""
    return 2 * slope * thermal * math.log(math.exp(math.sqrt(level)) - 1)


def test_beta_multiplier_against_the_ekv_formula(spec, stage, root):
    # I R = VGS(I) - VGS(I/K) of the wide device, each from the EKV interpolation. The slope factor n comes from the
    # table's gm/ID deep in weak inversion and the inversion level from gm/ID n UT = (1 - exp(-sqrt(IC))) / sqrt(IC)
    # at the sized current; the diode sits in moderate inversion, where neither n UT ln(K) / R nor the square law
    # holds.
    corner = spec.typical()
    current = input_stage.bias_current(stage, corner, str(root / TABLES))
    core = stage.devices["core_n"]
    table = gmid.Table.load(str(root / TABLES), core.model, corner.process)

    def at(density):
        return table.point("id_per_um", density, corner.temp, core.l_um, 0.8, 0.0, core.finger_um)

    thermal = 8.617333e-5 * (corner.temp + 273.15)
    slope = 1 / (thermal * at(1e-9)["gm_id"])
    target = at(current / core.w_um)["gm_id"] * slope * thermal
    low, high = 1e-6, 1e4
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if (1 - math.exp(-math.sqrt(middle))) / math.sqrt(middle) > target else (low, middle)
    specific = current / low

    from bierail import kit
    ohm = kit.rppd(spec.kit).ohm(stage.resistor["w_um"], stage.resistor["l_um"])
    ratio = stage.devices["core_n_wide"].w_um / core.w_um
    low, high = current / 10, current * 10
    for _ in range(200):
        middle = math.sqrt(low * high)
        drop = _ekv_overdrive(middle / specific, slope, thermal) - _ekv_overdrive(middle / specific / ratio, slope,
                                                                                 thermal)
        low, high = (low, middle) if middle * ohm > drop else (middle, high)
    hand = low
    print(f"beta multiplier: sized {current * 1e6:.2f} uA, EKV formula {hand * 1e6:.2f} uA (n {slope:.2f}, "
          f"IC {current / specific:.2f}, R {ohm / 1e3:.1f} kohm, K {ratio:g})")
    assert current == pytest.approx(hand, rel=0.35)


def test_summed_gm_against_gm_over_id(spec, stage, stage_record, root):
    corner = spec.typical()
    point = stage_record["predictions"]["points"][corner.name]["-2.0"]
    pair = stage.devices["pair_p"]
    table = gmid.Table.load(str(root / TABLES), pair.model, corner.process)
    current = point["pair_p_ua"] * 1e-6 / 2
    found = table.point("id_per_um", current / pair.w_um, corner.temp, pair.l_um, input_stage.PAIR_VDS, 0.0,
                        pair.finger_um)
    hand = found["gm_id"] * current * 1e6
    print(f"PMOS pair alone at -2 V: gm {point['gm_us']} uS predicted, gm/ID {found['gm_id']:.2f} times "
          f"{current * 1e6:.3f} uA = {hand:.2f} uS")
    assert point["gm_us"] == pytest.approx(hand, rel=0.05)


def _row(name, worst, bound, below=True):
    return {"name": name, "corner": "tt", "worst": worst, "bound": bound,
            "margin": (bound - worst) if below else (worst - bound)}


@pytest.mark.parametrize("row,refused", [
    (_row("tail_headroom", 0.099, 0.1, below=False), True),
    (_row("tail_headroom", 0.101, 0.1, below=False), False),
    (_row("nmos_gate_to_drain_split", 3.301, 3.3), True),
    (_row("nmos_gate_to_drain_split", 3.299, 3.3), False),
    (_row("switch_below_window_top", 1.95, 1.943), True),
    (_row("switch_above_window_bottom", 0.9291, 0.9292, below=False), True),
    (_row("switch_above_window_bottom", 0.93, 0.9292, below=False), False),
])
def test_rows_just_past_are_refused(row, refused):
    if refused:
        with pytest.raises(SizingError, match=f"^the input stage breaks {row['name']} at tt: "):
            input_stage.check([row])
    else:
        input_stage.check([row])


def test_worst_spread_ignores_corner_order(spec, stage, root):
    divider = divider_sizing.divider_from_record(json.loads((root / "design/canrx.sizing.json").read_text()))
    forward = input_stage.sweep(stage, spec, divider, str(root / TABLES))
    reversed_spec = config.Specification(spec.kit, list(reversed(spec.corners)), spec.rows)
    backward = input_stage.sweep(stage, reversed_spec, divider, str(root / TABLES))
    spreads = {name: input_stage.spread(points) for name, points in forward.items()}
    again = {name: input_stage.spread(points) for name, points in backward.items()}
    assert len(set(round(v, 6) for v in spreads.values())) > 1
    assert max(spreads.items(), key=lambda item: item[1]) == max(again.items(), key=lambda item: item[1])


def test_untabled_finger_width_fails(spec, stage, root):
    odd = dict(stage.devices, pair_p=input_stage.Device(stage.devices["pair_p"].model, 21.0, 1.0, 7))
    broken = input_stage.Stage(**{**stage.__dict__, "devices": odd})
    with pytest.raises(SizingError, match="finger width 3 um is not tabled"):
        input_stage.operate(broken, spec.typical(), 1.4, 3.3, str(root / TABLES))


def test_missing_table_fails_and_writes_nothing(root, tmp_path):
    import subprocess
    import sys
    record = tmp_path / "record.json"
    record.write_text((root / "design/canrx.sizing.json").read_text())
    before = record.read_text()
    design = tmp_path / "design.toml"
    design.write_text((root / "design/canrx.toml").read_text())
    result = subprocess.run([sys.executable, "-m", "bierail.cli", "size", "input-stage", "--record", str(record),
                             "--design", str(design), "--tables", str(tmp_path / "no_tables")],
                            cwd=root, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 1
    assert "no table for sg13_hv_" in result.stderr
    assert record.read_text() == before


def test_folding_source_gm_read_at_its_own_current(spec, stage, root):
    corner = spec.typical()
    found = input_stage.source_gms(stage, corner, str(root / TABLES))
    for key, ratio in (("fold_n", stage.fold_n_ratio), ("fold_p", stage.fold_p_ratio)):
        dev = stage.devices[key]
        current = stage.unit_a * ratio
        table = gmid.Table.load(str(root / TABLES), dev.model, corner.process)
        vds = stage.fold_n_vds if key == "fold_n" else stage.fold_p_vds
        point = table.point("id_per_um", current / dev.w_um, corner.temp, dev.l_um, vds, 0.0, dev.finger_um)
        print(f"{key}: gm {found[key] * 1e6:.2f} uS, gm/ID {point['gm_id']:.2f} times {current * 1e6:.2f} uA")
        assert found[key] == pytest.approx(point["gm_id"] * current, rel=1e-6)
        # the design's source gm/ID is only the target the width was rounded up from
        assert point["gm_id"] > stage.source_gm_id


@pytest.mark.parametrize("source_gm", [{}, {"fold_n": 20e-6, "fold_p": 0.0}, {"fold_n": float("nan"), "fold_p": 1e-5}])
def test_offset_without_a_source_gm_fails(spec, stage, stage_record, root, source_gm):
    corner = spec.typical()
    tap = stage_record["predictions"]["points"]["tt"]["0.7"]["tap_v"]
    point = input_stage.operate(stage, corner, tap, corner.vdd, str(root / TABLES))
    with pytest.raises(SizingError, match="no gm at its own current"):
        input_stage.offset_sigma(stage, point, source_gm)


# start-up stack
def _startup_simulated(corner, root, folder):
    """The start-up stack's current in ngspice: the committed bias cell alone at the corner's supply."""
    from bierail.sim import ngspice
    deck = "\n".join([f"* start-up stack at {corner.name}", ngspice.header(corner),
                      f".include {root / 'cells/canrx_bias.spice'}", ".option rshunt=1e12",
                      f"VDD VDD 0 {corner.vdd:g}", "XB VDD 0 VBN VBP VCN VCP VSW canrx_bias",
                      ".control", "op", "let stack = abs(@n.xb.xms1a.nsg13_hv_pmos[ids])", "print stack",
                      ".endc", ".end", ""])
    return ngspice.run(deck, folder)["stack"][0]


def test_startup_current_against_ngspice(spec, stage, stage_record, root, tmp_path):
    # the upper three devices sit in triode at 0.3 V to 0.4 V, between the tables' VDS points of 0.2 V and 0.5 V
    for corner in sorted(spec.corners, key=lambda c: c.name):
        predicted = input_stage.startup_current(stage, corner, str(root / TABLES))
        simulated = _startup_simulated(corner, root, tmp_path / corner.name)
        print(f"start-up stack at {corner.name}: {predicted * 1e6:.3f} uA predicted, {simulated * 1e6:.3f} uA "
              f"in ngspice, x{simulated / predicted:.3f}")
        assert predicted == pytest.approx(simulated, rel=0.10)
        assert stage_record["predictions"]["currents_ua"][corner.name]["startup"] == pytest.approx(predicted * 1e6,
                                                                                                  rel=1e-3)


def test_record_total_counts_the_startup_stack(stage_record):
    for corner, branches in stage_record["predictions"]["currents_ua"].items():
        parts = sum(value for name, value in branches.items() if name != "total")
        print(f"{corner}: start-up {branches['startup']} uA of {branches['total']} uA")
        assert branches["startup"] > 0
        assert branches["total"] == pytest.approx(parts, rel=1e-3)


@pytest.mark.parametrize("vdd", [0.5, 20.0])
def test_startup_stack_out_of_reach_fails(spec, stage, root, vdd):
    with pytest.raises(SizingError, match="start-up stack at tt"):
        input_stage.startup_current(stage, spec.typical(), str(root / TABLES), vdd=vdd)
