# Threshold bench at the hard points and on latches that pass, fail and reverse its brackets

import pytest
import thresholds

from bierail.checks import threshold

# where the design review's DC sweeps of the differential restarted or fell back: ff_cold and -2 V, sf_cold, tt and -2 V
HARD_POINTS = [("ff_cold", -2), ("sf_cold", 2.5), ("sf_cold", 7), ("tt", -2), ("ff_cold", 7)]
TYPICAL = ("tt", 2.5)


@pytest.mark.parametrize("corner, vcm", HARD_POINTS, ids=[f"{corner}_{vcm:g}V" for corner, vcm in HARD_POINTS])
def test_the_curve_at_a_hard_point(root, spec, tmp_path, corner, vcm):
    found, log = thresholds.bench(root, spec.corner(corner), vcm, tmp_path)
    deck = (tmp_path / "deck.sp").read_text()
    problems, solves = threshold.problems(log, deck)
    print(f"  {solves} solves from zero on the curve; branch ends {found['dom_mv'][0]:.2f} mV and "
          f"{found['rec_mv'][0]:.2f} mV")
    assert problems == []
    assert thresholds.single(found, "curve_ok") == 1
    assert thresholds.single(found, "dom_mv") > thresholds.single(found, "rec_mv") > 0

    # each figure once, the hysteresis their difference where both thresholds stand and 0 where either reads 0
    dom, rec = thresholds.single(found, "vth_dom_mv"), thresholds.single(found, "vth_rec_mv")
    hysteresis = thresholds.single(found, "hyst_mv")
    assert hysteresis == pytest.approx(dom - rec if dom > 0 and rec > 0 else 0, abs=1e-3)


def test_a_recessive_bracket_that_fails(root, spec, tmp_path):
    found, _ = thresholds.bench(root, spec.corner(TYPICAL[0]), TYPICAL[1], tmp_path, latch="latch_oscillating.spice",
                                output="output_fast_steering.spice")
    for name in ("curve_ok", "dom_short_ok", "dom_past_ok", "rec_past_ok", "vth_dom_mv", "vth_rec_mv", "hyst_mv"):
        print(f"  {name} = {thresholds.single(found, name):g}")
    assert thresholds.single(found, "curve_ok") == 1
    assert thresholds.single(found, "rec_past_ok") == 0
    assert thresholds.single(found, "vth_dom_mv") == pytest.approx(thresholds.single(found, "dom_mv"), abs=1e-3)
    assert thresholds.single(found, "vth_rec_mv") == 0
    assert thresholds.single(found, "hyst_mv") == 0


def test_brackets_that_pass_keep_the_dc_figures(root, spec, tmp_path):
    # the provisional latch has no neutralising dummies, so it runs with the output it was sized against
    found, _ = thresholds.bench(root, spec.corner(TYPICAL[0]), TYPICAL[1], tmp_path,
                                latch="latch_small_steering.spice", output="output_long_drivers.spice")
    dom, rec = thresholds.single(found, "dom_mv"), thresholds.single(found, "rec_mv")
    print(f"  branch ends {dom:.3f} mV and {rec:.3f} mV, hysteresis {thresholds.single(found, 'hyst_mv'):.3f} mV")
    for name in ("curve_ok", "dom_short_ok", "dom_past_ok", "rec_past_ok"):
        assert thresholds.single(found, name) == 1
    assert thresholds.single(found, "vth_dom_mv") == pytest.approx(dom, abs=1e-3)
    assert thresholds.single(found, "vth_rec_mv") == pytest.approx(rec, abs=1e-3)
    assert thresholds.single(found, "hyst_mv") == pytest.approx(dom - rec, abs=2e-3)
    assert dom - rec > 25


def test_reversed_feedback_reads_no_hysteresis(root, spec, tmp_path):
    found, log = thresholds.bench(root, spec.corner(TYPICAL[0]), TYPICAL[1], tmp_path,
                                  latch="latch_reversed_feedback.spice")
    print(f"  branch ends at points {found['top'][0]:g} and {found['bottom'][0]:g}, hysteresis "
          f"{thresholds.single(found, 'hyst_mv'):g} mV")
    assert thresholds.single(found, "top") == -1
    assert "point: brackets" not in log
    for name in ("vth_dom_mv", "vth_rec_mv", "hyst_mv"):
        assert thresholds.single(found, name) == 0
