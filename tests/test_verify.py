# Input stage verify: tolerances, record checks and one ngspice point

import copy
import json

import numpy as np
import pytest

from bierail import cli, config, verify

CORNERS = ["ff_cold", "fs_hot", "sf_cold", "ss_hot", "tt"]


def _row(predicted, simulated, judged="ratio", tolerance=verify.GM_TOLERANCE, corner="tt", vcm=0.7):
    return verify.Row(corner, vcm, "PMOS pair gm", "uS", predicted, simulated, judged, tolerance)


# tolerances
@pytest.mark.parametrize("simulated, passed", [(109.99, True), (110.01, False), (90.01, True), (89.99, False)])
def test_gm_ratio_bound(simulated, passed):
    assert verify.within_ratio(100.0, simulated, verify.GM_TOLERANCE) is passed
    assert _row(100.0, simulated).passed is passed


@pytest.mark.parametrize("simulated, passed", [(3.599, True), (3.601, False), (2.401, True), (2.399, False)])
def test_offset_ratio_bound(simulated, passed):
    assert verify.within_ratio(3.0, simulated, verify.OFFSET_TOLERANCE) is passed


@pytest.mark.parametrize("shift_mv, passed", [(7.9, True), (8.1, False), (-7.9, True), (-8.1, False)])
def test_vgs_difference_bound(shift_mv, passed):
    assert verify.within_difference(0.8, 0.8 + shift_mv * 1e-3, verify.VGS_TOLERANCE_V) is passed
    assert _row(0.8, 0.8 + shift_mv * 1e-3, "difference", verify.VGS_TOLERANCE_V).passed is passed


def test_zero_or_broken_values_never_pass():
    assert not verify.within_ratio(0.0, 0.0, verify.GM_TOLERANCE)
    assert not verify.within_ratio(100.0, float("nan"), verify.GM_TOLERANCE)
    assert not verify.within_difference(0.8, float("nan"), verify.VGS_TOLERANCE_V)


@pytest.mark.parametrize("current, off", [(0.0999, True), (0.1001, False)])
def test_off_threshold(current, off):
    assert verify.is_off(current, 10.0) is off


def test_farthest_in_either_order():
    near, far = _row(100.0, 103.0, corner="ss_hot"), _row(100.0, 92.0, corner="tt")
    assert verify.farthest([near, far], relative=True) is far
    assert verify.farthest([far, near], relative=True) is far
    low, high = (_row(0.8, 0.8 + shift, "difference", verify.VGS_TOLERANCE_V) for shift in (-0.006, 0.004))
    assert verify.farthest([low, high], relative=False) is low
    assert verify.farthest([high, low], relative=False) is low


def test_summary_names_the_failed_pair():
    rows = [verify.Row("tt", 5.2, "NMOS pair VGS", "V", 0.85, 0.88, "difference", verify.VGS_TOLERANCE_V),
            verify.Row("tt", 6.1, "NMOS pair VGS", "V", 0.87, 0.872, "difference", verify.VGS_TOLERANCE_V)]
    _, failures = verify.summary(rows)
    assert failures == ["failed: NMOS pair VGS, 1 of 2 points past 8 mV, farthest +30.0 mV at tt 5.2 V"]


def test_zero_crossings():
    levels = [-0.016, -0.008, 0.0, 0.008, 0.016]
    currents = np.array([[2e-6 * (level - 0.003) for level in levels], [-1e-6 * (level + 0.005) for level in levels]])
    assert verify.zero_crossings(levels, currents) == pytest.approx([0.003, -0.005])
    with pytest.raises(verify.VerifyError, match="crosses zero 0 times"):
        verify.zero_crossings(levels, np.array([[1e-6] * 5]))


def test_vgs_tolerance_below_half_the_halving_shift(spec, record, root):
    expected = verify.predictions(record, CORNERS)
    shift, where = verify.halving_shifts(expected, spec, root / "build/gmid")
    print(f"least halving shift {shift * 1e3:.1f} mV at {where}")
    assert verify.VGS_TOLERANCE_V < shift / 2


# record checks
def test_the_committed_record_reads(record):
    expected = verify.predictions(record, CORNERS)
    assert len(expected["points"]["tt"]) == 11
    assert set(expected["offsets"]) == set(expected["points"]["tt"])


def _broken(record, change):
    broken = copy.deepcopy(record)
    change(broken)
    return broken


@pytest.mark.parametrize("change, message", [
    (lambda r: r.pop("input_stage"), "no input_stage"),
    (lambda r: r["input_stage"].pop("predictions"), "no input_stage.predictions"),
    (lambda r: r["input_stage"]["predictions"]["points"].pop("ss_hot"), "no predictions.points.ss_hot"),
    (lambda r: r["input_stage"]["predictions"]["points"]["tt"]["2.5"].update(gm_n_us="42"), "not a number"),
    (lambda r: r["input_stage"]["predictions"]["points"]["tt"]["2.5"].pop("vgs_p_v"), "vgs_p_v is None"),
    (lambda r: r["input_stage"]["predictions"]["bias_unit_ua"].update(tt=float("nan")), "not a number"),
    (lambda r: r["input_stage"]["predictions"].pop("offset_sigma_mv"), "no predictions.offset_sigma_mv"),
    (lambda r: r["input_stage"]["devices"]["pair_n"].update(w_um=True), "not a number"),
    (lambda r: r["input_stage"].update(predictions=[1, 2]), "no input_stage.predictions"),
    (lambda r: r["input_stage"]["predictions"]["currents_ua"]["fs_hot"].pop("total"), "fs_hot.total is None"),
])
def test_garbled_record_fails(record, change, message):
    with pytest.raises(verify.VerifyError, match=message):
        verify.predictions(_broken(record, change), CORNERS)


def test_command_fails_on_a_missing_or_garbled_record(tmp_path, capsys):
    assert cli.main(["verify", "--record", str(tmp_path / "none.json"), "--out", str(tmp_path / "out")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"input_stage": {')
    assert cli.main(["verify", "--record", str(garbled), "--out", str(tmp_path / "out")]) == 1
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps({"divider": {}}))
    assert cli.main(["verify", "--record", str(empty), "--out", str(tmp_path / "out")]) == 1
    assert "no input_stage" in capsys.readouterr().err


def test_command_fails_without_netlists(record, root, tmp_path):
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record))
    assert cli.main(["verify", "--record", str(path), "--cells", str(tmp_path), "--out", str(tmp_path / "out"),
                     "--tables", str(root / "build/gmid")]) == 1


# one ngspice point
@pytest.fixture(scope="module")
def tt_point(spec, record, root, tmp_path_factory):
    expected = verify.predictions(record, CORNERS)
    point = expected["points"]["tt"][2.5]
    found = verify.simulate_corner(spec.corner("tt"), root / "cells", [point["tap_v"]],
                                   tmp_path_factory.mktemp("verify_tt"))
    return point, found


def test_pairs_at_tt_against_ngspice(tt_point):
    point, found = tt_point
    for side in ("p", "n"):
        print(f"{side}: gm {point[f'gm_{side}_us']} uS predicted, {abs(found[f'gm_{side}'][0]) * 1e6:.2f} uS "
              f"simulated; VGS {point[f'vgs_{side}_v']} V predicted, {abs(found[f'vgs_{side}'][0]):.4f} V simulated")
        assert verify.within_ratio(point[f"gm_{side}_us"], abs(found[f"gm_{side}"][0]) * 1e6, verify.GM_TOLERANCE)
    assert verify.within_difference(point["vgs_p_v"], abs(found["vgs_p"][0]), verify.VGS_TOLERANCE_V)


def test_nmos_vgs_at_tt_against_ngspice(tt_point):
    point, found = tt_point
    assert verify.within_difference(point["vgs_n_v"], abs(found["vgs_n"][0]), verify.VGS_TOLERANCE_V)


# extracted netlists
def test_extracted_deck_reads_ports_only(spec):
    deck = verify.corner_deck(spec.corner("tt"), "cells", [0.8, 1.2], (0.6, 1.4), extracted=True)
    assert "@n." not in deck and "dc VCM" not in deck
    assert "let gm_out = real(i(vol) - i(voh)) / 1" in deck
    assert "@n.xi.xmn1.nsg13_hv_nmos[gm]" in verify.corner_deck(spec.corner("tt"), "cells", [0.8], (0.6, 1.4))


def _extracted_run(expected, scale):
    """Port figures as an extracted run prints them, with the output gm scaled."""
    simulated = {}
    for corner, points in expected["points"].items():
        levels = sorted(points)
        simulated[corner] = {"gm_out": [points[vcm]["gm_us"] * 1e-6 * scale for vcm in levels],
                             "v_switch": [expected["switch_v"][corner]] * len(levels),
                             "i_vdd": [expected["core_ua"][corner] * 1e-6] * len(levels),
                             "y_real": [0.0] * len(levels),
                             "y_imag": [expected["tap_capacitance_ff"][corner] * 1e-15 * 2 * np.pi * verify.AC_HZ
                                        * verify.AC_V] * len(levels)}
    return simulated


@pytest.mark.parametrize("scale, passed", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_extracted_rows_judge_the_output_gm(record, scale, passed):
    expected = verify.predictions(record, CORNERS)
    rows = verify.compare(expected, _extracted_run(expected, scale), None, extracted=True)
    assert {row.figure for row in rows} == {"summed gm at the outputs", "switch reference VSW",
                                            "core current from VDD, largest", "tap capacitance, largest"}
    _, failures = verify.summary(rows)
    assert (not failures) == passed
    if not passed:
        assert failures[0].startswith("failed: summed gm at the outputs, 55 of 55 points past 10 %")


def test_extracted_run_missing_its_output_gm_fails(spec, tmp_path, monkeypatch):
    monkeypatch.setattr(verify.ngspice, "run", lambda *args, **kwargs: {"v_switch": [1.0], "i_vdd": [6e-5],
                                                                        "y_real": [0.0], "y_imag": [1e-9]})
    with pytest.raises(verify.VerifyError, match="printed 0 values of gm_out"):
        verify.simulate_corner(spec.corner("tt"), "cells", [0.8], tmp_path, extracted=True)


def test_extracted_monte_carlo_runs_fewer_levels_on_the_same_copies():
    seeds, levels = verify.monte_carlo(extracted=True)
    assert len(seeds) * verify.MONTE_CARLO_COPIES == 120 and seeds == verify.MONTE_CARLO_SEEDS
    assert levels == (-0.016, 0.0, 0.016)
    assert verify.monte_carlo() == (verify.MONTE_CARLO_SEEDS, verify.OFFSET_LEVELS_V)
    deck = verify.offset_deck(config.Corner("tt", "tt", 3.3, 27.0, "typ"), "cells", [0.8, 1.0, 1.2], 2, levels)
    assert deck.count("alter VD dc=") == 3 and "dc VCM 0.7900 1.2100 0.025" in deck
