# Threshold bench against a slow ramp

import pytest
import thresholds

# the DC branch ends and the ramp's RXD edges agree within this
AGREEMENT_MV = 2.0
SEEDS = (1, 2, 3, 4, 5)
POINTS = [("tt", 2.5, None), ("ff_cold", -2, None), ("sf_cold", 7, None)] + [("tt", 2.5, seed) for seed in SEEDS]
IDS = [f"{corner}_{vcm:g}V" + (f"_seed_{seed}" if seed else "") for corner, vcm, seed in POINTS]

# Points whose recessive DC branch end lies more than AGREEMENT_MV below the ramp's RXD rise, each a listed miss on
# signoff/pending. A point that agrees again fails, so that it leaves the list.
RECESSIVE_MISSES = set()


@pytest.mark.parametrize("corner, vcm, seed", POINTS, ids=IDS)
def test_dc_thresholds_against_a_slow_ramp(root, spec, tmp_path, corner, vcm, seed):
    point = IDS[POINTS.index((corner, vcm, seed))]
    corner = spec.corner(corner)
    found, _ = thresholds.bench(root, corner, vcm, tmp_path / "bench", seed=seed)
    dom, rec = thresholds.single(found, "dom_mv"), thresholds.single(found, "rec_mv")
    ramped = thresholds.ramp(root, corner, vcm, dom, rec, tmp_path / "ramp", seed)
    ramp_dom, ramp_rec = thresholds.single(ramped, "ramp_dom_mv"), thresholds.single(ramped, "ramp_rec_mv")
    print(f"  dominant: DC {dom:.2f} mV, ramp {ramp_dom:.2f} mV; recessive: DC {rec:.2f} mV, ramp {ramp_rec:.2f} mV")

    # both readings of the hysteresis are positive
    assert dom - rec > 0
    assert ramp_dom - ramp_rec > 0
    assert ramp_dom == pytest.approx(dom, abs=AGREEMENT_MV)
    agrees = abs(ramp_rec - rec) <= AGREEMENT_MV
    if point in RECESSIVE_MISSES:
        assert not agrees, f"{point} agrees within {AGREEMENT_MV} mV: take it out of RECESSIVE_MISSES"
        pytest.xfail(f"listed miss on signoff/pending: the recessive branch end lies "
                     f"{ramp_rec - rec:.2f} mV below the ramp's RXD rise")
    assert agrees
