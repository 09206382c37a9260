# gm/ID tables against ngspice and by hand

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import numpy as np
import pytest

from bierail import cli, kit
from bierail.sim import ngspice
from bierail.tables import build as tables
from bierail.tables import check as tables_check
from bierail.tables import lookup as gmid
from bierail.tables.build import TableError
from bierail.tables.check import Bias

BOLTZMANN_OVER_Q = 8.617333e-5

ID_TOLERANCE = 0.10
VGS_TOLERANCE = 0.020
GAIN_TOLERANCE = 0.10

# a drain-source voltage on the table's grid
GRID_VDS = 1.4

# Off the grid: the review's failing cases, one more axis at a time off a grid point than VDS 1.65 V (between the
# grid's 1.4 V and 1.9 V), and the worst point of the seed-1 score run
BASE = dict(corner="tt", temp=27.0, length=1.0, vds=1.65, vsb=0.5, width=5.0)
OFF_GRID = [
    pytest.param(Bias("sg13_hv_pmos", "fs", 27.0, 0.836, 0.968, 0.971, 5.0), 19.47, id="pmos_fs_review"),
    pytest.param(Bias("sg13_hv_nmos", "tt", 27.0, 1.0, 1.65, 0.25, 5.0), 18.0, id="nmos_vsb_0.25_gm_id_18"),
    pytest.param(Bias("sg13_hv_pmos", "tt", 27.0, 1.0, 1.65, 0.25, 5.0), 18.0, id="pmos_vsb_0.25_gm_id_18"),
] + [
    pytest.param(Bias(device, **(BASE | change)), 15.0, id=f"{device[-4:]}_{name}")
    for device in tables.DEVICES
    for name, change in (("length_1.25", {"length": 1.25}), ("temp_75", {"temp": 75.0}),
                         ("vsb_0.25", {"vsb": 0.25}), ("vds_1.3", {"vds": 1.3}))
] + [
    pytest.param(Bias("sg13_hv_pmos", "fs", 75.5, 2.284, 1.058, 0.321, 5.0), 19.66, id="pmos_fs_75.5C_score_seed_1"),
]


@pytest.fixture(scope="session")
def folder(gmid_tables):
    """The tables that make tables builds."""
    return gmid_tables


def _grid(table, width, temp, length, vsb, vds):
    """Index of an exact grid point."""
    where = (width, temp, length, vsb, vds)
    index = [int(np.argmin(np.abs(table.axes[name] - value)))
             for name, value in zip(("widths", "temps", "lengths", "vsb", "vds"), where)]
    for name, place, value in zip(("widths", "temps", "lengths", "vsb", "vds"), index, where):
        assert table.axes[name][place] == pytest.approx(value), f"{name} {value} is not a grid point"
    return tuple(index)


def _operating_point(device, corner, temp, tmp_path, width):
    """One device of one finger in a deck of its own, on its own sources."""
    sign = 1 if device.endswith("nmos") else -1
    inner = tables.DEVICES[device]["inner"]
    deck = f"""* single {device}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
XM1 d g s b {device} w={width}u l=1u ng=1 m=1
VD d 0 {sign * GRID_VDS}
VG g 0 {sign * 0.9}
VS s 0 0
VB b 0 {-sign * 0.5}
.control
op
let id = abs(@n.xm1.{inner}[ids])
let gm = abs(@n.xm1.{inner}[gm])
print id gm
.endc
.end
"""
    found = ngspice.run(deck, tmp_path / f"{device}_{corner}_{temp:g}_{width:g}")
    return found["id"][0], found["gm"][0]


def _on_grid(folder, device, corner, temp, width):
    table = gmid.Table.load(folder, device, corner)
    curve = table.curve(_grid(table, width, temp, 1.0, 0.5, GRID_VDS))
    column = int(np.argmin(np.abs(curve.figures["vgs"] - 0.9)))
    assert curve.figures["vgs"][column] == pytest.approx(0.9)
    return curve.figures["id_per_um"][column] * width, curve.figures["gm_per_um"][column] * width


@pytest.mark.parametrize("device", list(tables.DEVICES))
@pytest.mark.parametrize("width", tables.WIDTHS)
@pytest.mark.parametrize("corner,temp", [("tt", -55.0), ("ss", 125.0)])
def test_each_finger_width_against_a_single_device(folder, tmp_path, device, width, corner, temp):
    print(f"{device} at {corner}, {temp:g} C, one finger of {width:g} um: table against an operating point")
    table_id, table_gm = _on_grid(folder, device, corner, temp, width)
    drain, transconductance = _operating_point(device, corner, temp, tmp_path, width)
    print(f"  id {table_id:.6e} against {drain:.6e} A, gm {table_gm:.6e} against {transconductance:.6e} S")

    # a neighbouring VSB, VDS or length index moves the current by several per cent
    assert table_id == pytest.approx(drain, rel=1e-3)
    assert table_gm == pytest.approx(transconductance, rel=1e-3)


@pytest.mark.parametrize("device", list(tables.DEVICES))
@pytest.mark.parametrize("corner,temp", [("tt", -55.0), ("ss", 125.0)])
def test_table_scales_to_a_narrower_finger(folder, tmp_path, device, corner, temp):
    # a 2 um NMOS near threshold at -55 C draws 29 % more per um than a 5 um one, so it is looked up at its own width
    narrow_id, narrow_gm = _on_grid(folder, device, corner, temp, 2.0)
    wide_id, _ = _on_grid(folder, device, corner, temp, 5.0)
    drain, transconductance = _operating_point(device, corner, temp, tmp_path, 2.0)
    print(f"{device} {corner} {temp:g} C: 2 um table {narrow_id / drain - 1:+.2%}, "
          f"5 um table scaled to 2 um {wide_id * 2 / 5 / drain - 1:+.2%}")
    assert narrow_id == pytest.approx(drain, rel=1e-3)
    assert narrow_gm == pytest.approx(transconductance, rel=1e-3)


def test_a_wider_table_misses_a_narrow_finger(folder, tmp_path):
    # the reason for the width axis: the 5 um table misses a 2 um NMOS at -55 C by far more than 2 %
    wide_id, _ = _on_grid(folder, "sg13_hv_nmos", "tt", -55.0, 5.0)
    drain, _ = _operating_point("sg13_hv_nmos", "tt", -55.0, tmp_path, 2.0)
    print(f"5 um table scaled to 2 um against a 2 um device: {wide_id * 2 / 5 / drain - 1:+.1%}")
    assert wide_id * 2 / 5 < 0.9 * drain


@pytest.mark.parametrize("bias,gm_id", OFF_GRID)
def test_off_grid_lookup_against_a_single_device(folder, tmp_path, bias, gm_id):
    print(f"{bias.shown()}, gm/ID {gm_id:g}")
    found = tables_check.compare(folder, bias, gm_id, tmp_path / "single")
    print(f"  table VGS {found['table_vgs']:.4f} V, {found['table_id_per_um']:.4e} A/um, gm/gds "
          f"{found['table_gm_gds']:.1f}; ngspice VGS {found['spice_vgs']:.4f} V, {found['spice_id_per_um']:.4e} A/um, "
          f"gm/gds {found['spice_gm_gds']:.1f}; errors {found['vgs_error_mv']:+.1f} mV, {found['id_error_pct']:+.1f} %, "
          f"{found['gain_error_pct']:+.1f} %")
    assert abs(found["id_error_pct"]) <= 100 * ID_TOLERANCE
    assert abs(found["vgs_error_mv"]) <= 1000 * VGS_TOLERANCE
    assert abs(found["gain_error_pct"]) <= 100 * GAIN_TOLERANCE


# The review's cases: near the top of the gm/ID curve, where one VSB neighbour peaks at 20.75 and the other at 21.43,
# and intrinsic gain at a VDS between grid points where gm/gds bends
REVIEW = [
    pytest.param(Bias("sg13_hv_pmos", "ss", 125.0, 1.0035, 2.129, 1.348, 5.0), 20.70, id="pmos_ss_125C_near_peak"),
    pytest.param(Bias("sg13_hv_pmos", "ss", 125.0, 1.614, 0.312, 0.312, 5.0), 6.40, id="pmos_ss_125C_gain"),
]


@pytest.mark.parametrize("bias,gm_id", REVIEW)
def test_review_cases_against_a_single_device(folder, tmp_path, bias, gm_id):
    print(f"{bias.shown()}, gm/ID {gm_id:g}")
    found = tables_check.compare(folder, bias, gm_id, tmp_path / "single")
    print(f"  table VGS {found['table_vgs']:.4f} V, {found['table_id_per_um']:.4e} A/um, gm/gds "
          f"{found['table_gm_gds']:.1f}; ngspice VGS {found['spice_vgs']:.4f} V, {found['spice_id_per_um']:.4e} A/um, "
          f"gm/gds {found['spice_gm_gds']:.1f}")
    past = tables_check.past_targets(found)
    assert not past, ", ".join(past)


def test_gm_id_past_the_blended_peak_is_refused_naming_it(folder):
    table = gmid.Table.load(folder, "sg13_hv_pmos", "ss")
    where = dict(temp=125.0, length=1.0035, vds=2.129, vsb=1.348, width=5.0)
    top = table.peak(**where)
    print(f"blended peak {top['gm_id']:.4f} per volt at {top['id_per_um']:.4e} A/um, VGS {top['vgs']:.4f} V")

    # the neighbours in VSB peak at 20.75 and 21.43, and the single device at 21.25
    assert 20.75 < top["gm_id"] < 21.43
    below = table.at_gm_id(gm_id=top["gm_id"] * 0.999, **where)
    assert below["id_per_um"] > top["id_per_um"]
    assert below["vgs"] > top["vgs"]
    with pytest.raises(TableError) as refused:
        table.at_gm_id(gm_id=top["gm_id"] * 1.001, **where)
    print(refused.value)
    assert (f"peaks at {top['gm_id']:.4g} per volt at {top['id_per_um']:.3g} A/um and VGS {top['vgs']:.4f} V"
            in str(refused.value))


@pytest.mark.parametrize("share", [0.9, 0.99, 0.999])
def test_round_trip_near_the_peak(folder, share):
    # a density read back from a lookup at gm/ID gives that gm/ID again, up to the peak
    table = gmid.Table.load(folder, "sg13_hv_pmos", "ss")
    where = dict(temp=100.0, length=1.0035, vds=2.129, vsb=1.348, width=5.0)
    asked = share * table.peak(**where)["gm_id"]
    looked = table.at_gm_id(gm_id=asked, **where)
    back = table.at_density(id_per_um=looked["id_per_um"], **where)
    print(f"gm/ID {asked:.4f}: {looked['id_per_um']:.4e} A/um, back {back['gm_id']:.4f}")
    assert back["gm_id"] == pytest.approx(asked, rel=2e-4)
    assert back["vgs"] == pytest.approx(looked["vgs"], abs=1e-4)


def test_cubic_weights():
    # on the uneven VDS grid the weights add up to one, stand on a grid point and follow any parabola exactly
    axis = list(tables.VDS)
    for value in (0.2, 0.25, 0.312, 0.7, 1.65, 2.129, 3.1, 3.3):
        weights = gmid._cubic(axis, value)
        assert sum(weights.values()) == pytest.approx(1.0, abs=1e-12)
        parabola = sum(weight * (3 * axis[i] ** 2 - 2 * axis[i] + 1) for i, weight in weights.items())
        assert parabola == pytest.approx(3 * value ** 2 - 2 * value + 1, rel=1e-12)
        if value in axis:
            assert {i: w for i, w in weights.items() if w != 0} == {axis.index(value): 1.0}

    # three temperatures: the parabola through all three, so a negative weight on the far one
    weights = gmid._cubic(list(tables.TEMPS), 75.0)
    assert set(weights) == {0, 1, 2} and weights[0] < 0


def test_resampled_sweep_follows_an_exponential():
    # in weak inversion log id is straight in VGS and gm/ID flat, between the points as well as on them
    vgs = np.arange(0, 0.6001, 0.025)
    current = 1e-9 * np.exp(vgs / 0.04)
    fine_vgs, log_current, ratio = gmid._resample(vgs, current, current / 0.04)
    assert len(fine_vgs) == 5 * (len(vgs) - 1) + 1
    assert np.allclose(log_current, np.log(1e-9) + fine_vgs / 0.04, rtol=0, atol=1e-9)
    assert np.allclose(ratio, 25.0, rtol=1e-9)


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_off_grid_lookup_at_a_vgs(folder, tmp_path, device):
    # between VSB grid points at a fixed VGS the threshold shift must not read as a change of current
    bias = Bias(device, **(BASE | {"vsb": 0.25}))
    curve = tables_check.sweep(bias, tmp_path / "single")
    vgs = tables_check.at_gm_id(curve, 15.0)["vgs"]
    simulated = float(np.exp(np.interp(vgs, curve["vgs"], np.log(curve["id_per_um"]))))
    looked = gmid.Table.load(folder, device, "tt").at_vgs(bias.temp, bias.length, bias.vds, bias.vsb, vgs, bias.width)
    print(f"{bias.shown()}, VGS {vgs:.4f} V: table {looked['id_per_um']:.4e}, ngspice {simulated:.4e} A/um")
    assert looked["id_per_um"] == pytest.approx(simulated, rel=ID_TOLERANCE)


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_gate_capacitances_against_ac_gate_current(folder, tmp_path, device):
    shortest = tables.DEVICES[device]["lmin"]
    bias = Bias(device, "tt", 27.0, shortest, 1.65, 0.0, 5.0)
    looked = gmid.Table.load(folder, device, "tt").at_gm_id(27.0, shortest, 1.65, 0.0, 15.0, 5.0)
    cgg, cgd = tables_check.capacitances(bias, looked["vgs"], tmp_path / "ac")
    transit = looked["gm_per_um"] / (2 * np.pi * cgg)
    print(f"{device} L {shortest:g} um at gm/ID 15: Cgg {looked['cgg_per_um']:.4e} against {cgg:.4e} F/um, "
          f"Cgd {looked['cgd_per_um']:.4e} against {cgd:.4e} F/um, fT {looked['ft_hz']:.4e} against {transit:.4e} Hz, "
          f"intrinsic Cgd {looked['cgd_intrinsic_per_um']:.3e} F/um")
    assert looked["cgg_per_um"] == pytest.approx(cgg, rel=0.03)
    assert looked["cgd_per_um"] == pytest.approx(cgd, rel=0.03)
    assert looked["ft_hz"] == pytest.approx(transit, rel=0.03)

    # the model's intrinsic values alone leave out the overlaps
    assert looked["cgg_intrinsic_per_um"] < 0.8 * cgg
    assert abs(looked["cgd_intrinsic_per_um"]) < 0.2 * cgd


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_weak_inversion_limit(folder, device):
    # in weak inversion gmb/gm = n - 1, so the peak of gm/ID should be 1/(n UT)
    table = gmid.Table.load(folder, device, "tt")
    curve = table.curve(_grid(table, 5.0, 27.0, 1.0, 0.0, GRID_VDS))
    peak = curve.branch[0]
    ratio = curve.figures["gm_id"][peak]
    slope = 1 + curve.figures["gmb_gm"][peak]
    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    print(f"{device}: peak gm/ID {ratio:.2f} /V, 1/(n UT) {1 / (slope * thermal):.2f} /V with n = {slope:.3f}")
    assert 1.1 < slope < 1.8
    assert ratio == pytest.approx(1 / (slope * thermal), rel=0.08)


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_thresholds_fall_with_temperature(folder, device):
    for corner in ("tt", "ss"):
        table = gmid.Table.load(folder, device, corner)
        threshold = table.arrays["vth"][:, :, :, 0, 3, 48]
        assert np.all(np.diff(threshold, axis=1) < -0.01), f"{device} {corner}"


def test_lookup_orders_and_round_trip(folder):
    table = gmid.Table.load(folder, "sg13_hv_nmos", "tt")
    where = dict(temp=27.0, length=1.2, vds=1.4, vsb=0.3, width=5.0)
    low, high = (table.at_gm_id(gm_id=value, **where) for value in (8.0, 16.0))
    assert low["id_per_um"] > 3 * high["id_per_um"]
    assert low["vgs"] > high["vgs"] + 0.05
    assert low["ft_hz"] > high["ft_hz"]
    back = table.at_density(id_per_um=low["id_per_um"], **where)
    assert back["gm_id"] == pytest.approx(8.0, rel=0.01)
    assert back["vgs"] == pytest.approx(low["vgs"], abs=0.002)
    again = table.at_vgs(vgs=low["vgs"], **where)
    assert again["id_per_um"] == pytest.approx(low["id_per_um"], rel=0.05)


def test_lookup_takes_vectors(folder):
    table = gmid.Table.load(folder, "sg13_hv_pmos", "ss")
    gm_ids = np.array([6.0, 10.0, 14.0])
    lengths = np.array([[0.7], [2.5]])
    gains = table.lookup("gm_gds", gm_id=gm_ids, temp=125.0, length=lengths, vds=1.0, vsb=0.2, width=2.0)
    assert gains.shape == (2, 3)
    for row, length in enumerate(lengths[:, 0]):
        for column, gm_id in enumerate(gm_ids):
            single = table.at_gm_id(125.0, length, 1.0, 0.2, gm_id, 2.0)["gm_gds"]
            assert gains[row, column] == pytest.approx(single, rel=1e-12)

    # a longer device has more intrinsic gain
    assert np.all(gains[1] > gains[0])
    transit = gmid.lookup(folder, "sg13_hv_pmos", "ss", "ft_hz", id_per_um=1e-7, temp=125.0, length=0.7, vds=1.0,
                          vsb=0.2, width=2.0)
    assert isinstance(transit, float) and transit > 0


def test_lookup_asks_at_one_key(folder):
    table = gmid.Table.load(folder, "sg13_hv_nmos", "tt")
    where = dict(temp=27.0, length=1.0, vds=1.65, vsb=0.0, width=5.0)
    with pytest.raises(TableError, match="exactly one"):
        table.lookup("vgs", gm_id=10.0, vgs=0.8, **where)
    with pytest.raises(TableError, match="no figure 'gain'"):
        table.lookup("gain", gm_id=10.0, **where)


@pytest.mark.parametrize("where", [
    {"temp": 150.0}, {"length": 0.3}, {"vds": 3.6}, {"vsb": -0.2}, {"gm_id": 60.0}, {"gm_id": 0.05}])
def test_lookup_outside_the_table_raises(folder, where):
    point = dict(temp=27.0, length=1.0, vds=1.65, vsb=0.0, gm_id=10.0, width=5.0) | where
    with pytest.raises(TableError, match="outside"):
        gmid.Table.load(folder, "sg13_hv_nmos", "tt").at_gm_id(**point)


@pytest.mark.parametrize("width", [3.0, 0.5, 20.0])
def test_untabled_width_is_refused(folder, width):
    with pytest.raises(TableError, match=f"finger width {width:g} um is not tabled"):
        gmid.Table.load(folder, "sg13_hv_nmos", "tt").at_gm_id(27.0, 1.0, 1.65, 0.0, 10.0, width)


def test_lookup_command(root, folder):
    command = [sys.executable, "-m", "bierail.cli", "lookup", "sg13_hv_nmos", "--corner", "tt", "--temp", "27",
               "--length", "1", "--vsb", "0.25", "--vds", "1.65", "--tables", str(folder)]
    result = subprocess.run(command + ["--width", "5", "--gm-id", "10", "18"], cwd=root, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()
    assert rows[0].startswith("sg13_hv_nmos tt, 27 C, L 1 um, finger width 5 um")
    assert [float(row.split()[0]) for row in rows[2:]] == [10.0, 18.0]
    expected = gmid.Table.load(folder, "sg13_hv_nmos", "tt").at_gm_id(27.0, 1.0, 1.65, 0.25, 18.0, 5.0)
    assert float(rows[3].split()[1]) == pytest.approx(expected["vgs"], rel=1e-4)

    for extra, message in ((["--width", "3", "--gm-id", "10"], "finger width 3 um is not tabled"),
                           (["--width", "5", "--gm-id", "10", "60"], "gm/ID 60 outside the table"),
                           (["--width", "5", "--vgs", "0.8", "--figures", "gain"], "no figure gain")):
        refused = subprocess.run(command + extra, cwd=root, capture_output=True, text=True)
        assert refused.returncode == 1
        assert message in refused.stderr
        assert refused.stdout == ""


def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no table"):
        gmid.Table.load(tmp_path, "sg13_hv_nmos", "ff")


def test_table_of_the_wrong_device(folder, tmp_path):
    shutil.copy(tables.path(folder, "sg13_hv_pmos", "tt"), tables.path(tmp_path, "sg13_hv_nmos", "tt"))
    with pytest.raises(TableError, match="holds sg13_hv_pmos"):
        gmid.Table.load(tmp_path, "sg13_hv_nmos", "tt")


def test_table_without_a_quantity(folder, tmp_path):
    with np.load(tables.path(folder, "sg13_hv_nmos", "tt")) as stored:
        data = {name: stored[name] for name in stored.files if name != "cgd"}
    np.savez(tables.path(tmp_path, "sg13_hv_nmos", "tt"), **data)
    with pytest.raises(TableError, match="missing cgd"):
        gmid.Table.load(tmp_path, "sg13_hv_nmos", "tt")


def test_half_written_table(folder, tmp_path):
    data = tables.path(folder, "sg13_hv_nmos", "tt").read_bytes()
    tables.path(tmp_path, "sg13_hv_nmos", "tt").write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="corrupt"):
        gmid.Table.load(tmp_path, "sg13_hv_nmos", "tt")
    tables.path(tmp_path, "sg13_hv_nmos", "tt").write_bytes(b"not a table")
    with pytest.raises(TableError, match="corrupt"):
        gmid.Table.load(tmp_path, "sg13_hv_nmos", "tt")


WRITER = """
import sys, time
from pathlib import Path
import numpy as np
from bierail.tables import build as tables

class Stalled:
    def __array__(self, dtype=None, copy=None):
        Path(sys.argv[2]).write_text("writing")
        time.sleep(600)

tables.write(sys.argv[1], "sg13_hv_nmos", "tt", "ihp-sg13g2", {"vgs": np.zeros(1000), "vth": Stalled()})
"""


def test_a_write_killed_halfway_leaves_the_old_table(root, folder, tmp_path):
    # the writer stalls inside np.savez after its first arrays, and is killed there
    target = tables.path(tmp_path, "sg13_hv_nmos", "tt")
    shutil.copy(tables.path(folder, "sg13_hv_nmos", "tt"), target)
    before = target.read_bytes()
    marker = tmp_path / "writing"
    writer = subprocess.Popen([sys.executable, "-c", WRITER, str(tmp_path), str(marker)], cwd=root)
    for _ in range(600):
        if marker.exists() or writer.poll() is not None:
            break
        time.sleep(0.05)
    assert marker.exists(), "the writer never reached its stall"
    partial = [path for path in tmp_path.glob(".*.partial")]
    assert partial and partial[0].stat().st_size > 0
    writer.send_signal(signal.SIGKILL)
    writer.wait()

    # the old table is whole and no other table file appeared
    assert target.read_bytes() == before
    assert sorted(path.name for path in tmp_path.glob("*.npz")) == [target.name]
    assert gmid.Table.load(tmp_path, "sg13_hv_nmos", "tt").device == "sg13_hv_nmos"


def test_unknown_device(folder):
    with pytest.raises(TableError, match="nokit_nmos"):
        gmid.Table.load(folder, "nokit_nmos", "tt")


def test_kit_nokit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        tables.build(tmp_path, ("tt",), kit_name="nokit")
    assert not list(tmp_path.iterdir())


def test_jobs_follow_the_usable_cores(root):
    # one usable core gives one worker, whatever the machine has
    first = min(os.sched_getaffinity(0))
    result = subprocess.run([sys.executable, "-c", "from bierail.tables import build; print(build.default_jobs(5))"],
                            cwd=root, capture_output=True, text=True,
                            preexec_fn=lambda: os.sched_setaffinity(0, {first}))
    assert result.stdout.strip() == "1", result.stderr
    assert tables.default_jobs(1) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_ignores_order(folder, order):
    # at one current density the corners give different gm/ID, so the lowest and highest are well defined
    corners = ["tt", "ss", "ff"]
    values = {corner: gmid.Table.load(folder, "sg13_hv_nmos", corner).at_density(27.0, 1.0, 1.65, 0.0, 2e-6, 5.0)["gm_id"]
              for corner in corners}
    assert len(set(values.values())) == 3
    corners = corners[::order]
    lowest = gmid.worst_corner("sg13_hv_nmos", corners, 27.0, 1.0, 1.65, 0.0, 2e-6, 5.0, folder=folder)
    highest = gmid.worst_corner("sg13_hv_nmos", corners, 27.0, 1.0, 1.65, 0.0, 2e-6, 5.0, highest=True, folder=folder)
    assert lowest == min(values.items(), key=lambda item: item[1])
    assert highest == max(values.items(), key=lambda item: item[1])


def _sweeps():
    """Gate sweeps in one corner's deck: every length, temperature, VSB and VDS."""
    _, temperatures, count, bias, drain, _ = tables.shape()
    return count * temperatures * bias * drain


def _run_at_27(deck, folder, **_):
    """The log that ngspice writes for the deck of the planted fault tables_without_temperature."""
    folder = Path(folder)
    folder.mkdir(parents=True)
    (folder / "run.out").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n" * _sweeps())


def test_temperature_check():
    expected = [t for _ in range(2) for t in tables.TEMPS for _ in range(3)]
    log = "".join(f"Doing analysis at TEMP = {t:f} and TNOM = 27.000000\n" for t in expected)
    tables.check_temperatures(log, expected)

    # one sweep at another temperature, one sweep short, and no sweep at all
    moved = log.replace("TEMP = 125.000000", "TEMP = 27.000000", 1)
    for output in (moved, log.split("\n", 1)[1], ""):
        with pytest.raises(TableError, match="the temperature step did not take effect"):
            tables.check_temperatures(output, expected)


def test_tables_without_temperature_step_are_refused(root, folder, tmp_path, monkeypatch, capsys):
    # The tt run is the planted fault's log, and ss passes and is staged under a temporary name meanwhile; signoff's
    # faults check runs the patched deck in ngspice itself.
    print("tables command on a tt run whose sweeps all ran at 27 C, beside an ss corner that passed")
    out = tmp_path / "gmid"
    out.mkdir()
    earlier = tables.path(out, "sg13_hv_nmos", "tt")
    shutil.copy(tables.path(folder, "sg13_hv_nmos", "tt"), earlier)
    before = earlier.read_bytes()
    build_corner = tables.build_corner

    # stage the passing corner, run the failing one through the real checks
    def staged_or_real(corner, where, kit_name):
        if corner == "ss":
            return [tables.stage(where, device, corner, kit_name, {"vgs": tables.vgs_axis()})
                    for device in tables.DEVICES]
        return build_corner(corner, where, kit_name)

    monkeypatch.setattr(tables, "build_corner", staged_or_real)
    monkeypatch.setattr(tables.ngspice, "run", _run_at_27)
    status = cli.main(["tables", "--corners", "tt", "ss", "--jobs", "2", "--out", str(out),
                       "--limits", str(root / "signoff/canrx.limits.toml")])
    printed = capsys.readouterr()
    print(printed.out[-500:], printed.err[-500:])
    assert status == 1
    assert "the temperature step did not take effect" in printed.err

    # the earlier table is whole and nothing else was written, not even a partial file
    assert earlier.read_bytes() == before
    assert sorted(path.name for path in out.iterdir() if path.is_file()) == [earlier.name]
    assert not list(out.rglob("*.partial"))
