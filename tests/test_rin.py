# Input-resistance bench against a hand calculation

import pytest

from bierail import kit
from bierail.sim import ngspice


def test_rin_bench_against_hand(spec, divider, record, root, tmp_path):
    print("benches/rin.sp on the divider netlist at tt")
    deck = (root / "benches/rin.sp").read_text().splitlines()
    title, body = deck[0], "\n".join(deck[1:])
    text = "\n".join([title, ngspice.header(spec.corner("tt")), ".param vdd=3.3",
                      f".include {root / 'cells/canrx_divider.spice'}", body])
    found = ngspice.run(text, tmp_path / "rin")

    # R_T plus R_A, R_B and R_X in parallel, from the unit resistance
    unit = kit.rppd(spec.kit).ohm(divider.w_um, divider.l_um)
    arms = [unit * divider.series[arm] / divider.parallel[arm] for arm in ("A", "B", "X")]
    string = unit * divider.series["T"] + 1 / sum(1 / arm for arm in arms)

    # the top island's diode and the ladder under it shunt the pin: its rungs in series, the diode's
    # series resistance (area and perimeter parts in parallel) and its slope resistance at the ladder's current
    body = record["divider"]["body"]
    rungs = divider.series["T"] + 1
    ladder = rungs * kit.resistor(spec.kit, "rhigh").ohm(body["ladder"]["w_um"], body["ladder"]["l_um"])
    w, l = body["diode"]["w_um"], body["diode"]["l_um"]
    series = 1 / (w * l / 1.728e5 + 2 * (w + l) / 1.577e6)
    current = (2.5 - 0.6) / ladder
    path = ladder + series + 0.02585 / current
    hand = 1 / (1 / string + 1 / path)
    print(f"string {string / 1e3:.1f} kohm, diode and ladder {path / 1e3:.1f} kohm, hand {hand / 1e3:.1f} kohm, "
          f"bench {found['rin_h_kohm'][0]:.1f} kohm")
    assert found["rin_h_kohm"][0] * 1e3 == pytest.approx(hand, rel=0.03)
    assert found["rin_l_kohm"][0] * 1e3 == pytest.approx(hand, rel=0.03)
    # the X arms end on VSS on one side and on VREFP on the other, so the islands' diodes run at slightly
    # different currents on the two sides (0.034 % at tt)
    assert found["match_pct"][0] < 0.1
