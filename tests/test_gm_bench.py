# Transconductance bench against the pairs' own gm and the bench's AC form

import re

import pytest

from bierail.sim import ngspice

CELLS = ("canrx_divider", "canrx_bias", "canrx_input_stage")
POINT = r"bus common mode (\S+) V, differential (\S+) mV: gm (\S+) uS"
COMMON_MODES = [-2 + 0.9 * n for n in range(11)]


def _deck(root, corner, text):
    """A bench's text at a corner on the schematic netlists, as signoff runs it with --schematic."""
    title, _, body = text.partition("\n")
    includes = [f".include {root / 'cells' / cell}.spice" for cell in CELLS]
    return "\n".join([title, ngspice.header(corner), f".param vdd={corner.vdd:g}", *includes, body])


def _points(folder):
    log = (folder / "run.out").read_text()
    return {float(vcm): (float(bus), float(gm)) for vcm, bus, gm in re.findall(POINT, log)}


def _at(points, vcm):
    return next(value for key, value in points.items() if abs(key - vcm) < 1e-6)


def _run(root, corner, text, folder):
    found = ngspice.run(_deck(root, corner, text), folder)
    return found, _points(folder)


@pytest.fixture(scope="module")
def bench(root, spec, tmp_path_factory):
    print("benches/gm.sp on the schematic netlists at tt")
    folder = tmp_path_factory.mktemp("gm")
    return _run(root, spec.corner("tt"), (root / "benches/gm.sp").read_text(), folder)


def test_every_point_and_the_spread(bench):
    found, points = bench
    assert sorted(points) == pytest.approx(COMMON_MODES)
    assert len(found["spread_pct"]) == 1
    gms = [gm for _, gm in points.values()]
    print(f"gm {min(gms):.2f} uS to {max(gms):.2f} uS, spread {found['spread_pct'][0]:.3f} %")
    assert found["spread_pct"][0] == pytest.approx(100 * (max(gms) - min(gms)) / (sum(gms) / len(gms)), rel=1e-3)


def test_balance_against_the_divider_prediction(bench, record):
    print("bus differential of each point's balance against the sizing's threshold with the islands, tt")
    _, points = bench
    for vcm, predicted in record["divider"]["predictions"]["threshold_with_islands_mv"].items():
        bus, _ = _at(points, float(vcm))
        print(f"  {vcm} V: bench {bus:.2f} mV, sizing {predicted:.2f} mV")
        assert bus == pytest.approx(predicted, abs=0.5)


def test_gm_bench_against_pair_gm(root, spec, bench, tmp_path):
    _, points = bench

    # Both pairs conduct at 2.5 V, so the operating point there checks that each counts once. The probe comes
    # down from 7 V as the bench does, with the taps at balance.
    bus, gm = _at(points, 2.5)
    text = (root / "benches/gm.sp").read_text()
    circuit = text.split(".control")[0]
    pmos, nmos = "@n.xstage.xmp1.nsg13_hv_pmos[gm]", "@n.xstage.xmn1.nsg13_hv_nmos[gm]"
    probe = "\n".join([circuit, ".control", f"save v(inh) v(inl) v(d) {pmos} {nmos}",
                       "echo \"point: taps at balance, bus common mode 7 V to 2.5 V\"", "dc VCM 7 2.5 -0.1",
                       "let last = length(v(inh)) - 1",
                       "let taps_uv = 1e6 * (v(inh)[last] - v(inl)[last])", "let bus_mv = 1e3 * v(d)[last]",
                       f"let gm_p = 1e6 * {pmos}[last]", f"let gm_n = 1e6 * {nmos}[last]",
                       "print taps_uv bus_mv gm_p gm_n", ".endc", ".end"])
    pairs = ngspice.run(_deck(root, spec.corner("tt"), probe), tmp_path / "pairs")
    gm_p, gm_n = pairs["gm_p"][0], pairs["gm_n"][0]
    print(f"taps {pairs['taps_uv'][0]:.1f} uV apart at {pairs['bus_mv'][0]:.2f} mV (bench {bus:.2f} mV); "
          f"gm_p {gm_p:.1f} uS + gm_n {gm_n:.1f} uS = {gm_p + gm_n:.1f} uS, bench {gm:.1f} uS")
    assert abs(pairs["taps_uv"][0]) < 100
    assert pairs["bus_mv"][0] == pytest.approx(bus, abs=0.1)
    assert min(gm_p, gm_n) > 0.1 * (gm_p + gm_n)
    # The folding nodes pass most of each pair's current to the outputs; the rest is lost in the folding
    # devices' output conductance, so the bench reads somewhat under the sum.
    assert gm == pytest.approx(gm_p + gm_n, rel=0.2)


def test_gm_bench_against_its_ac_form(root, spec, tmp_path):
    # fs_hot is the corner closest to the row's limit
    corner = spec.corner("fs_hot")
    print(f"benches/gm.sp and its AC form, each point solved from zero, on the schematic netlists at {corner.name}")
    found, points = _run(root, corner, (root / "benches/gm.sp").read_text(), tmp_path / "sweep")
    ac_found, ac_points = _run(root, corner, (root / "tests/cases/gm_ac.sp").read_text(), tmp_path / "ac")
    assert sorted(points) == pytest.approx(sorted(ac_points))
    for vcm in sorted(points):
        (bus, gm), (ac_bus, ac_gm) = points[vcm], ac_points[vcm]
        print(f"  {vcm:5.1f} V: sweep {gm:.3f} uS at {bus:.2f} mV, AC {ac_gm:.3f} uS at {ac_bus:.2f} mV")

        # The sweep takes gm over 1 mV at the taps about balance and the AC form at its secant estimate of
        # balance; the pairs' curvature over that span is far under 0.1 %.
        assert gm == pytest.approx(ac_gm, rel=1e-3)
    print(f"spread: sweep {found['spread_pct'][0]:.4f} %, AC {ac_found['spread_pct'][0]:.4f} %")
    assert found["spread_pct"][0] == pytest.approx(ac_found["spread_pct"][0], abs=0.05)


@pytest.mark.parametrize("edit, says", [
    (("dc VTAP -0.5m 0.5m 1m", "dc VTAP 0.5m -0.5m -1m"), "do not straddle the balance"),
    (("dc VTAP -0.5m 0.5m 1m", "dc VTAP -0.51m -0.01m 0.5m"), "do not straddle the balance"),
    (("VCM 7 -2 -0.1", "VCM 7.00001 -1.99999 -0.1"), "not the specification's point"),
    (("VCM 7 -2 -0.1", "VCM 7 -2.1 -0.1"), "184 points, 182 expected"),
], ids=["taps_reversed", "taps_10_uV_under", "common_mode_10_uV_over", "sweep_past_-2_V"])
def test_a_point_that_misses_prints_no_spread(root, spec, tmp_path, edit, says):
    print(f"benches/gm.sp with '{edit[0]}' as '{edit[1]}'")
    text = (root / "benches/gm.sp").read_text()
    assert edit[0] in text
    found = ngspice.run(_deck(root, spec.corner("tt"), text.replace(edit[0], edit[1])), tmp_path / "gm")
    assert "spread_pct" not in found
    assert says in (tmp_path / "gm/run.out").read_text()


@pytest.mark.parametrize("edit", [
    ("dc VTAP -0.5m 0.5m 1m", "dc VTAP -0.49m 0.01m 0.5m"),
    ("VCM 7 -2 -0.1", "VCM 7.0000005 -1.9999995 -0.1"),
], ids=["taps_10_uV_over", "common_mode_0.5_uV_over"])
def test_a_point_just_inside_prints_the_spread(root, spec, tmp_path, edit):
    print(f"benches/gm.sp with '{edit[0]}' as '{edit[1]}'")
    text = (root / "benches/gm.sp").read_text()
    assert edit[0] in text
    found = ngspice.run(_deck(root, spec.corner("tt"), text.replace(edit[0], edit[1])), tmp_path / "gm")
    assert len(found["spread_pct"]) == 1
