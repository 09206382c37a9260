# Transconductance bench against the pairs' own gm

import re

import pytest

from bierail import ngspice

CELLS = ("canrx_divider", "canrx_bias", "canrx_input_stage")
POINT = r"bus common mode (\S+) V, differential (\S+) mV: gm (\S+) uS"


def _deck(root, spec, body):
    title = (root / "benches/gm.sp").read_text().splitlines()[0]
    includes = [f".include {root / 'cells' / cell}.spice" for cell in CELLS]
    return "\n".join([title, ngspice.header(spec.corner("tt")), ".param vdd=3.3", *includes, body])


def test_gm_bench_against_pair_gm(spec, root, tmp_path):
    print("benches/gm.sp on the schematic netlists at tt")
    bench = (root / "benches/gm.sp").read_text().splitlines()
    found = ngspice.run(_deck(root, spec, "\n".join(bench[1:])), tmp_path / "gm")
    log = (tmp_path / "gm/run.out").read_text()

    # every point printed, and the spread from them
    points = {float(vcm): (float(bus), float(gm)) for vcm, bus, gm in re.findall(POINT, log)}
    assert sorted(points) == pytest.approx([-2 + 0.9 * n for n in range(11)])
    assert len(found["spread_pct"]) == 1
    gms = [gm for _, gm in points.values()]
    assert found["spread_pct"][0] == pytest.approx(100 * (max(gms) - min(gms)) / (sum(gms) / len(gms)), rel=1e-3)

    # Both pairs conduct at 2.5 V, so the operating point there checks that each counts once.
    bus, gm = points[2.5]
    circuit = "\n".join(bench[1:]).split(".control")[0]
    probe = "\n".join([circuit, ".control", "alter vcm dc = 2.5", f"alter vh dc = {bus / 2e3:.9g}",
                       f"alter vl dc = {-bus / 2e3:.9g}", "op", "let taps_uv = 1e6 * (v(inh) - v(inl))",
                       "let gm_p = 1e6 * @n.xstage.xmp1.nsg13_hv_pmos[gm]",
                       "let gm_n = 1e6 * @n.xstage.xmn1.nsg13_hv_nmos[gm]", "print taps_uv gm_p gm_n", ".endc", ".end"])
    pairs = ngspice.run(_deck(root, spec, probe), tmp_path / "op")
    gm_p, gm_n = pairs["gm_p"][0], pairs["gm_n"][0]
    print(f"taps {pairs['taps_uv'][0]:.1f} uV apart; gm_p {gm_p:.1f} uS + gm_n {gm_n:.1f} uS = {gm_p + gm_n:.1f} uS, "
          f"bench {gm:.1f} uS")
    assert abs(pairs["taps_uv"][0]) < 100
    assert min(gm_p, gm_n) > 0.1 * (gm_p + gm_n)
    # The folding nodes pass most of each pair's current to the outputs; the rest is lost in the folding
    # devices' output conductance, so the bench reads somewhat under the sum.
    assert gm == pytest.approx(gm_p + gm_n, rel=0.2)
