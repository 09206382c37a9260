# Input-resistance bench against a hand calculation

import pytest

from bierail import kit, ngspice


def test_rin_bench_against_hand(spec, divider, root, tmp_path):
    print("benches/rin.sp on the divider netlist at tt")
    deck = (root / "benches/rin.sp").read_text().splitlines()
    title, body = deck[0], "\n".join(deck[1:])
    text = "\n".join([title, ngspice.header(spec.corner("tt")), ".param vdd=3.3",
                      f".include {root / 'cells/canrx_divider.spice'}", body])
    found = ngspice.run(text, tmp_path / "rin")

    # R_T plus R_A, R_B and R_X in parallel, from the unit resistance
    unit = kit.rppd(spec.kit).ohm(divider.w_um, divider.l_um)
    arms = [unit * divider.series[arm] / divider.parallel[arm] for arm in ("A", "B", "X")]
    hand = unit * divider.series["T"] + 1 / sum(1 / arm for arm in arms)
    assert found["rin_h_kohm"][0] * 1e3 == pytest.approx(hand, rel=2e-3)
    assert found["rin_l_kohm"][0] * 1e3 == pytest.approx(hand, rel=2e-3)
    assert found["match_pct"][0] < 0.01
