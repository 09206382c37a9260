# ngspice runs that fail where they should

import tomllib
from pathlib import Path

import pytest

from bierail.sim import ngspice

CASES = tomllib.loads((Path(__file__).parent / "cases/ngspice_logs.toml").read_text())["log"]
CELLS = ("canrx_bias", "canrx_input_stage")
GARBLED = {"empty": b"", "binary": b"\x89PNG\r\n\x1a\n\xff\xfe", "null_bytes": b"Circuit: * a\0\0\0",
           "no_circuit": b"Note: No compatibility mode\n"}


@pytest.mark.parametrize("case", CASES, ids=[case["name"] for case in CASES])
def test_log_verdict(case):
    print(f"log {case['name']}: expecting {case['says'] or 'a clean run'}")
    found = ngspice.failure(case["log"], case["deck"])
    print(f"  found: {found}")
    if not case["says"]:
        assert found is None
        return
    assert found is not None
    for words in case["says"]:
        assert words in found


def test_a_missing_log_fails(tmp_path):
    print("a run folder without its log")
    with pytest.raises(ngspice.SimulationError, match="no log"):
        ngspice.read_log(tmp_path)


@pytest.mark.parametrize("text", GARBLED.values(), ids=GARBLED.keys())
def test_a_garbled_log_fails(tmp_path, text):
    print(f"a log of {len(text)} bytes that shows no circuit read")
    (tmp_path / "run.out").write_bytes(text)
    with pytest.raises(ngspice.SimulationError, match="log"):
        ngspice.read_log(tmp_path)


def test_a_readable_log_passes(tmp_path):
    print("a clean log in a run folder")
    (tmp_path / "run.out").write_text(CASES[-1]["log"])
    assert "Circuit:" in ngspice.read_log(tmp_path)


def _deck(root, spec, name, extra=""):
    """A case deck at sf_cold with the bias and input stage included after its title."""
    corner = spec.corner("sf_cold")
    title, _, body = (root / "tests/cases" / name).read_text().partition("\n")
    includes = [f".include {root / 'cells' / cell}.spice" for cell in CELLS]
    return "\n".join([title, ngspice.header(corner), f".param vdd={corner.vdd:g}", *includes, extra, body])


def test_operating_point_from_zero_falls_back(root, spec, tmp_path):
    print("bias and input stage at sf_cold, taps at 0.801 V and 0.85 V, op from zero")
    with pytest.raises(ngspice.SimulationError) as raised:
        ngspice.run(_deck(root, spec, "stage_sf_cold_op.sp"), tmp_path / "op")
    print(f"  {raised.value}")
    assert "transient operating point" in str(raised.value)
    assert "point 'INH 0.801 V, INL 0.85 V'" in str(raised.value)
    assert str(tmp_path / "op") in str(raised.value)


def test_the_point_reached_by_continuation(root, spec, tmp_path):
    print("the same point from a sweep of the tap common mode down from 1.5 V")
    swept = ngspice.run(_deck(root, spec, "stage_sf_cold_sweep.sp"), tmp_path / "sweep")
    print(f"  swept to {swept['v_common'][0]:g} V: {swept['i_vdd_ua'][0]:.4f} uA, VSW {swept['v_switch'][0]:.5f} V")
    assert swept["v_common"][0] == pytest.approx(0.8255, abs=1e-9)

    # A shunt of 1 Tohm on every node lets the op converge through gmin stepping alone
    print("the same point as an op with every node shunted by 1 Tohm")
    shunted = ngspice.run(_deck(root, spec, "stage_sf_cold_op.sp", ".option rshunt=1e12"), tmp_path / "rshunt")
    print(f"  {shunted['i_vdd_ua'][0]:.4f} uA, VSW {shunted['v_switch'][0]:.5f} V")

    # both are converged solutions of one circuit, so they agree well inside ngspice's reltol of 1e-3
    assert swept["i_vdd_ua"][0] == pytest.approx(shunted["i_vdd_ua"][0], rel=1e-4)
    assert swept["v_switch"][0] == pytest.approx(shunted["v_switch"][0], rel=1e-4)
