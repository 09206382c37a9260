# Divider arithmetic against hand calculations

import math

import pytest

from bierail.sizing.divider import Divider

# G_T : G_A : G_B : G_X = 1 : 2 : 4 : 0.25, so G = 7.25
HAND = Divider(1.0, 10.0, {"T": 1, "A": 1, "B": 1, "X": 4}, {"T": 1, "A": 2, "B": 4, "X": 1})


def test_ratio_k():
    print("k of the hand divider")
    assert HAND.k == pytest.approx(1 / 7.25)


def test_taps_with_canl_at_16_volts():
    inh, inl = HAND.taps(16.0, 16.0, 3.6)
    assert inh == pytest.approx((16 + 2 * 3.6) / 7.25)
    assert inl == pytest.approx((16 + 2.25 * 3.6) / 7.25)
    assert inl > inh


def test_threshold_is_resistor_ratio_times_vrefp():
    for vcm in (-2.0, 2.5, 7.0):
        for vrefp in (3.0, 3.3, 3.6):
            assert HAND.threshold(vcm, vrefp) == pytest.approx(0.25 * vrefp, rel=1e-9)


def test_lever_of_rb():
    # lever of R_B on the CANH side: -(G_B / G_T) times the tap voltage at threshold
    vcm, vrefp = 7.0, 3.3
    vid = 0.25 * vrefp
    inh = (vcm + vid / 2 + 2 * vrefp) / 7.25
    levers = HAND.levers(vcm, vrefp)
    assert levers[("B", "H")] == pytest.approx(-4 * inh, rel=1e-4)
    assert levers[("B", "L")] == pytest.approx(4 * inh, rel=1e-4)


def test_input_resistance():
    unit = 1000.0
    assert HAND.input_resistance(unit) == pytest.approx(unit * (1 + 1 / 6.25))


def test_single_pole_delay_per_edge():
    # one unit an arm and no end capacitance: tau = R / 4 * C_load
    plain = Divider(1.0, 10.0, {"T": 1, "A": 1, "B": 1, "X": 1}, {"T": 1, "A": 1, "B": 1, "X": 1})
    unit, load = 10e3, 1e-12
    tau = unit / 4 * load

    # threshold 0.54 V on a 1.8 V step: the dominant edge crosses at 30 %, the recessive at 70 %
    delays = plain.tap_delays(0.54, unit, 1e-21, load, step_v=1.8, ramp_s=1e-12)
    assert delays["dominant"] == pytest.approx(-tau * math.log(0.7), rel=1e-3)
    assert delays["recessive"] == pytest.approx(-tau * math.log(0.3), rel=1e-3)
