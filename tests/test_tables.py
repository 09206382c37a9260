# gm/ID tables against ngspice and by hand

import shutil
import subprocess
import sys

import numpy as np
import pytest

from bierail import gmid, kit, ngspice, tables
from bierail.tables import TableError

CORNERS = ("tt", "ss")
BOLTZMANN_OVER_Q = 8.617333e-5


@pytest.fixture(scope="session")
def folder(tmp_path_factory):
    path = tmp_path_factory.mktemp("gmid")
    print(f"building tables for {', '.join(CORNERS)}")
    tables.build(path, CORNERS, jobs=2)
    return path


def _operating_point(spec, device, corner, temp, tmp_path, width):
    """One device in a deck of its own, on its own sources."""
    sign = 1 if device.endswith("nmos") else -1
    inner = tables.DEVICES[device]["inner"]
    deck = f"""* single {device}
.lib cornerMOShv.lib mos_{corner}
.temp {temp}
XM1 d g s b {device} w={width}u l=1u ng=1 m=1
VD d 0 {sign * 1.65}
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


@pytest.mark.parametrize("device", list(tables.DEVICES))
@pytest.mark.parametrize("corner,temp", [("tt", -55.0), ("ss", 125.0)])
def test_table_point_against_a_single_device(spec, folder, tmp_path, device, corner, temp):
    print(f"{device} at {corner}, {temp:g} C: table against an operating point")
    table = gmid.Table.load(folder, device, corner)
    curves = table.curves(temp, 1.0, 1.65, 0.5)
    column = int(np.argmin(np.abs(curves["vgs"] - 0.9)))
    assert curves["vgs"][column] == pytest.approx(0.9)
    width = tables.WIDTH_UM
    drain, transconductance = _operating_point(spec, device, corner, temp, tmp_path, width)
    assert curves["id"][column] * width == pytest.approx(drain, rel=0.02)
    assert curves["gm"][column] * width == pytest.approx(transconductance, rel=0.02)


# Listed in signoff/pending as bierail:miss:table_width_scaling: a 2 um NMOS near threshold at -55 C draws
# 29 % more than the 5 um table scaled per um, so the per-um tables hold only at their own finger width.
@pytest.mark.xfail(reason="per-um tables do not scale to a 2 um finger near threshold (narrow-width effect)",
                   strict=False)
@pytest.mark.parametrize("device", list(tables.DEVICES))
@pytest.mark.parametrize("corner,temp", [("tt", -55.0), ("ss", 125.0)])
def test_table_scales_to_a_narrower_finger(spec, folder, tmp_path, device, corner, temp):
    table = gmid.Table.load(folder, device, corner)
    curves = table.curves(temp, 1.0, 1.65, 0.5)
    column = int(np.argmin(np.abs(curves["vgs"] - 0.9)))
    drain, transconductance = _operating_point(spec, device, corner, temp, tmp_path, 2.0)
    assert curves["id"][column] * 2 == pytest.approx(drain, rel=0.02)
    assert curves["gm"][column] * 2 == pytest.approx(transconductance, rel=0.02)


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_weak_inversion_limit(folder, device):
    # in weak inversion gmb/gm = n - 1, so the peak of gm/ID should be 1/(n UT)
    table = gmid.Table.load(folder, device, "tt")
    curves = table.curves(27.0, 1.0, 1.65, 0.0)
    ratio = curves["gm"] / curves["id"]
    usable = curves["id"] > gmid.DENSITY_FLOOR
    peak = int(np.argmax(np.where(usable, ratio, 0)))
    slope = 1 + curves["gmb"][peak] / curves["gm"][peak]
    thermal = BOLTZMANN_OVER_Q * (27 + 273.15)
    print(f"{device}: peak gm/ID {ratio[peak]:.2f} /V, 1/(n UT) {1 / (slope * thermal):.2f} /V with n = {slope:.3f}")
    assert 1.1 < slope < 1.8
    assert ratio[peak] == pytest.approx(1 / (slope * thermal), rel=0.08)


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_thresholds_fall_with_temperature(folder, device):
    for corner in CORNERS:
        table = gmid.Table.load(folder, device, corner)
        threshold = table.arrays["vth"][:, :, 0, 3, 48]
        assert np.all(np.diff(threshold, axis=0) < -0.01), f"{device} {corner}"


def test_lookup_returns_the_asked_gm_id(folder):
    table = gmid.Table.load(folder, "sg13_hv_nmos", "tt")
    low, high = (table.at_gm_id(27.0, 1.0, 1.65, 0.0, value) for value in (8.0, 16.0))
    assert low["gm_id"] == 8.0 and high["gm_id"] == 16.0
    assert low["id_per_um"] > high["id_per_um"] and low["vgs"] > high["vgs"]
    assert low["gm_per_um"] / low["id_per_um"] == pytest.approx(8.0)
    back = table.at_density(27.0, 1.0, 1.65, 0.0, low["id_per_um"])
    assert back["gm_id"] == pytest.approx(8.0, rel=0.01)


@pytest.mark.parametrize("where", [
    {"temp": 150.0}, {"length": 0.3}, {"vds": 3.6}, {"vsb": -0.2}, {"gm_id": 60.0}, {"gm_id": 0.05}])
def test_lookup_outside_the_table_raises(folder, where):
    point = dict(temp=27.0, length=1.0, vds=1.65, vsb=0.0, gm_id=10.0) | where
    with pytest.raises(TableError, match="outside"):
        gmid.Table.load(folder, "sg13_hv_nmos", "tt").at_gm_id(**point)


def test_missing_table(folder):
    with pytest.raises(TableError, match="no table"):
        gmid.Table.load(folder, "sg13_hv_nmos", "ff")


def test_table_of_the_wrong_device(folder, tmp_path):
    shutil.copy(tables.path(folder, "sg13_hv_pmos", "tt"), tables.path(tmp_path, "sg13_hv_nmos", "tt"))
    with pytest.raises(TableError, match="holds sg13_hv_pmos"):
        gmid.Table.load(tmp_path, "sg13_hv_nmos", "tt")


def test_corrupt_table(folder, tmp_path):
    data = tables.path(folder, "sg13_hv_nmos", "tt").read_bytes()
    tables.path(tmp_path, "sg13_hv_nmos", "tt").write_bytes(data[: len(data) // 2])
    with pytest.raises(TableError, match="corrupt"):
        gmid.Table.load(tmp_path, "sg13_hv_nmos", "tt")
    tables.path(tmp_path, "sg13_hv_nmos", "tt").write_bytes(b"not a table")
    with pytest.raises(TableError, match="corrupt"):
        gmid.Table.load(tmp_path, "sg13_hv_nmos", "tt")


def test_unknown_device(folder):
    with pytest.raises(TableError, match="nokit_nmos"):
        gmid.Table.load(folder, "nokit_nmos", "tt")


def test_kit_nokit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        tables.build(tmp_path, ("tt",), kit_name="nokit")
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_ignores_order(folder, order):
    # at one current density the slow corner has the higher gm/ID, so the lowest is the typical one
    values = {corner: gmid.Table.load(folder, "sg13_hv_nmos", corner).at_density(27.0, 1.0, 1.65, 0.0, 2e-6)["gm_id"]
              for corner in CORNERS}
    assert values["tt"] != values["ss"]
    corners = list(CORNERS)[::order]
    lowest = gmid.worst_corner("sg13_hv_nmos", corners, 27.0, 1.0, 1.65, 0.0, 2e-6, folder=folder)
    highest = gmid.worst_corner("sg13_hv_nmos", corners, 27.0, 1.0, 1.65, 0.0, 2e-6, highest=True, folder=folder)
    assert lowest == min(values.items(), key=lambda item: item[1])
    assert highest == max(values.items(), key=lambda item: item[1])


def test_tables_without_temperature_step_are_refused(root, tmp_path):
    print("tables from a copy with the temperature step taken out")
    copy = tmp_path / "copy"
    shutil.copytree(root, copy, ignore=shutil.ignore_patterns("build", ".git", "__pycache__", "*.egg-info"))
    patched = subprocess.run(["patch", "-p1", "-i", str(root / "tests/faults/tables_without_temperature.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    result = subprocess.run([sys.executable, "-m", "bierail.cli", "tables", "--corners", "tt", "--out", "gmid"],
                            cwd=copy, capture_output=True, text=True)
    print(result.stdout[-500:], result.stderr[-500:])
    assert result.returncode != 0
    assert "temperature step did not take effect" in result.stderr
    assert not list((copy / "gmid").glob("*.npz"))
