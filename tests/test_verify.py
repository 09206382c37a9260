# Input stage verify: tolerances, record checks and ngspice runs

import copy
import json
import tomllib
from pathlib import Path

import numpy as np
import pytest

from bierail import cli, config, netlist
from bierail.checks import verify
from bierail.sim import ngspice

CORNERS = ["ff_cold", "fs_hot", "sf_cold", "ss_hot", "tt"]
CASES = Path(__file__).resolve().parent / "cases"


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


@pytest.mark.parametrize("slope", [2e-4, -1e-4])
def test_zero_crossings_inside_and_past_the_levels(slope):
    levels = [-0.002, 0.002]
    zeros = [0.001, -0.0015, 0.006, -0.02]
    currents = np.array([[slope * (level - zero) for level in levels] for zero in zeros])
    assert verify.zero_crossings(levels, currents) == pytest.approx(zeros, abs=1e-12)
    # with more levels, the two that hold the zero
    fine = [-0.016, -0.008, 0.0, 0.008, 0.016]
    bent = np.array([[-3e-6, -2e-6, -1e-6, 1e-6, 5e-6]]) * np.sign(slope)
    assert verify.zero_crossings(fine, bent)[0] == pytest.approx(0.004, abs=1e-12)


@pytest.mark.parametrize("zero, passed", [(0.0269, True), (0.0271, False), (-0.0269, True), (-0.0271, False)])
def test_zero_past_its_reach_fails(zero, passed):
    levels = [-0.002, 0.002]
    currents = np.array([[1e-4 * (level - zero) for level in levels]])
    if passed:
        assert verify.zero_crossings(levels, currents)[0] == pytest.approx(zero)
    else:
        with pytest.raises(verify.VerifyError, match="more than 25 mV past the levels"):
            verify.zero_crossings(levels, currents)


@pytest.mark.parametrize("row, message", [([1e-6, 1e-6], "does not rise or fall"),
                                          ([1e-6, float("nan")], "not a number"),
                                          ([-1e-6, 1e-6, -1e-6], "does not rise or fall")])
def test_zero_crossings_refuse_a_broken_copy(row, message):
    levels = [-0.002, 0.002] if len(row) == 2 else [-0.008, 0.0, 0.008]
    with pytest.raises(verify.VerifyError, match=message):
        verify.zero_crossings(levels, np.array([row]))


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
    (lambda r: r["input_stage"]["predictions"].pop("switching_tap_v"), "no predictions.switching_tap_v"),
    (lambda r: r["input_stage"]["predictions"]["switching_tap_v"].pop("sf_cold"), "switching_tap_v.sf_cold is None"),
    (lambda r: r["input_stage"]["predictions"].pop("offset_sigma_mv"), "no predictions.offset_sigma_mv"),
    (lambda r: r["input_stage"]["devices"]["pair_n"].update(w_um=True), "not a number"),
    (lambda r: r["input_stage"].update(predictions=[1, 2]), "no input_stage.predictions"),
    (lambda r: r["input_stage"]["predictions"]["currents_ua"]["fs_hot"].pop("total"), "fs_hot.total is None"),
    (lambda r: r["input_stage"]["predictions"]["currents_ua"]["tt"].update(startup="2"), "tt.startup is '2'"),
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
    # the whole corner deck, whose sweep holds the tap where the pairs carry equal currents
    points = verify.predictions(record, CORNERS)["points"]["tt"]
    levels = sorted(points)
    found = verify.simulate_corner(spec.corner("tt"), root / "cells", [points[vcm]["tap_v"] for vcm in levels],
                                   tmp_path_factory.mktemp("verify_tt"))
    index = levels.index(2.5)
    return points[2.5], {name: values[index:index + 1] for name, values in found.items() if name != "tap_switch"}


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


# operating points: the AC run's against the continuation's
def _operating(current_ua, switch_v, op_current_ua, op_switch_v):
    return {"i_vdd": [current_ua * 1e-6], "v_switch": [switch_v], "op_i_vdd": [op_current_ua * 1e-6],
            "op_v_switch": [op_switch_v]}


@pytest.mark.parametrize("ratio, passed", [(1.0000999, True), (1.0001001, False), (0.9999001, True),
                                           (0.9998999, False)])
def test_operating_current_bound(ratio, passed):
    assert (not verify.disagreements("sf_cold", [0.8242], _operating(58.07, 1.3055, 58.07 * ratio, 1.3055))) is passed


@pytest.mark.parametrize("shift_uv, passed", [(9.9, True), (10.1, False), (-9.9, True), (-10.1, False)])
def test_operating_switch_bound(shift_uv, passed):
    found = _operating(58.07, 1.3055, 58.07, 1.3055 + shift_uv * 1e-6)
    assert (not verify.disagreements("sf_cold", [0.8242], found)) is passed


def test_disagreement_names_the_corner_and_point():
    found = {"i_vdd": [58.07e-6, 58.07e-6], "v_switch": [1.3055] * 2, "op_i_vdd": [66.7e-6, 58.07e-6],
             "op_v_switch": [1.3055] * 2}
    lines = verify.disagreements("sf_cold", [0.8242, 0.9256], found)
    print(lines)
    assert len(lines) == 1 and lines[0].startswith("sf_cold at tap 0.8242 V: the AC run's operating point draws "
                                                   "66.700 uA")


def _fake_run(taps, op_scale=1.0, printed=None, garble=False):
    """An ngspice run of an extracted corner deck that draws 58.07 uA along its continuation, with the AC runs'
    operating points scaled at the lowest tap."""
    descending = sorted(taps, reverse=True)

    def run(deck, folder, **kwargs):
        folder.mkdir(parents=True, exist_ok=True)
        rows = [f"{step:.8e} {tap:.8e} 1.3055 5.807e-05" for step, tap in enumerate(descending)]
        if garble:
            rows[3] = rows[3].replace("1.3055", "nan")
        (folder / verify.CONTINUATION_FILE).write_text("\n".join(["v-sweep tap v_switch i_vdd"] + rows) + "\n")
        count = len(taps)
        found = {"y_real": [0.0] * count, "y_imag": [1e-6] * count, "gm_out": [1e-4] * count,
                 "op_i_vdd": [5.807e-5] * (count - 1) + [5.807e-5 * op_scale], "op_v_switch": [1.3055] * count}
        found.update(printed or {})
        return found
    return run


def test_corner_run_whose_fresh_operating_point_disagrees_fails(spec, record, tmp_path, monkeypatch):
    taps = [point["tap_v"] for point in verify.predictions(record, CORNERS)["points"]["sf_cold"].values()]
    monkeypatch.setattr(verify.ngspice, "run", _fake_run(taps, op_scale=66.7 / 58.07))
    with pytest.raises(verify.VerifyError, match="sf_cold at tap 0.8242 V: the AC run's operating point draws "
                                                 "66.700 uA with VSW 1.3055 V, the continuation 58.070 uA"):
        verify.simulate_corner(spec.corner("sf_cold"), "cells", taps, tmp_path, extracted=True)
    monkeypatch.setattr(verify.ngspice, "run", _fake_run(taps))
    found = verify.simulate_corner(spec.corner("sf_cold"), "cells", taps, tmp_path, extracted=True)
    assert found["tap"] == sorted(taps)


@pytest.mark.parametrize("change, message", [
    (dict(printed={"op_i_vdd": [5.807e-5] * 10}), "printed 10 values of op_i_vdd, 11 expected"),
    (dict(printed={"gm_out": []}), "printed 0 values of gm_out"),
    (dict(garble=True), "not numbers"),
])
def test_corner_run_missing_or_garbled_fails(spec, record, tmp_path, monkeypatch, change, message):
    taps = [point["tap_v"] for point in verify.predictions(record, CORNERS)["points"]["sf_cold"].values()]
    monkeypatch.setattr(verify.ngspice, "run", _fake_run(taps, **change))
    with pytest.raises(verify.VerifyError, match=message):
        verify.simulate_corner(spec.corner("sf_cold"), "cells", taps, tmp_path, extracted=True)


def test_corner_run_without_its_continuation_file_fails(spec, tmp_path, monkeypatch):
    monkeypatch.setattr(verify.ngspice, "run", lambda deck, folder, **kwargs: {})
    with pytest.raises(verify.VerifyError, match="unreadable continuation.txt"):
        verify.simulate_corner(spec.corner("tt"), "cells", [0.8, 1.2], tmp_path, extracted=True)


# sf_cold, where a fresh operating point fails without the shunts
@pytest.fixture(scope="module")
def sf_cold_taps(record):
    return [point["tap_v"] for point in verify.predictions(record, CORNERS)["points"]["sf_cold"].values()]


def _swept_down(spec, root, tap, folder):
    """The VDD current at a tap reached by a plain sweep of the common mode from 1.5 V down, with neither the
    shunts nor KLU: a second simulation, apart from the corner deck."""
    corner = spec.corner("sf_cold")
    deck = "\n".join([
        "* stage and bias swept down to one tap", ngspice.header(corner),
        *(f".include {root / 'cells' / cell}.spice" for cell in verify.CELLS),
        f"VDD VDD 0 {corner.vdd:g}", "XB VDD 0 VBN VBP VCN VCP VSW canrx_bias",
        "XI INH INL OUTH OUTL VDD 0 VBN VBP VCN VCP VSW canrx_input_stage",
        f"VCM INH 0 {tap:g}", "VL INL INH 0", f"VOH OUTH 0 {corner.vdd / 2:g}", f"VOL OUTL 0 {corner.vdd / 2:g}",
        ".control", f"dc VCM 1.5 {tap - 1e-6:.6f} -0.005", "let current = -i(vdd)",
        "let last = current[length(current) - 1]", "print last", ".endc", ".end", ""])
    return ngspice.run(deck, folder)["last"][0]


def test_sf_cold_lowest_tap_reads_the_converged_state(spec, root, sf_cold_taps, tmp_path):
    found = verify.simulate_corner(spec.corner("sf_cold"), root / "cells", sf_cold_taps, tmp_path / "deck")
    lowest = min(sf_cold_taps)
    swept = _swept_down(spec, root, lowest, tmp_path / "swept")
    print(f"sf_cold at {lowest:g} V: corner deck {found['i_vdd'][0] * 1e6:.3f} uA, its AC run "
          f"{found['op_i_vdd'][0] * 1e6:.3f} uA, a sweep from 1.5 V {swept * 1e6:.3f} uA")
    assert found["tap"][0] == pytest.approx(lowest, abs=1e-6)
    assert verify.within_ratio(swept, found["i_vdd"][0], verify.OPERATING_CURRENT_TOLERANCE)
    assert verify.within_ratio(swept, found["op_i_vdd"][0], verify.OPERATING_CURRENT_TOLERANCE)


@pytest.mark.xfail(strict=True, reason="listed miss bierail:miss:verify_fallback_case: on the netlists sized from "
                   "the finer tables this deck reaches its operating points without the shunts")
def test_sf_cold_without_the_shunts_fails(spec, root, sf_cold_taps, tmp_path, monkeypatch):
    # Without rshunt the AC run's operating point at 0.8242 V falls back to a transient. ngspice.run may refuse
    # such a run itself; where it does not, the comparison with the continuation must.
    monkeypatch.setattr(verify, "OPTIONS", ".option klu")
    with pytest.raises((verify.VerifyError, ngspice.SimulationError)) as caught:
        verify.simulate_corner(spec.corner("sf_cold"), root / "cells", sf_cold_taps, tmp_path)
    print(f"refused: {str(caught.value)[:400]}")
    if isinstance(caught.value, verify.VerifyError):
        assert "sf_cold at tap 0.8242 V" in str(caught.value)


# decks
def test_corner_decks_sweep_down_and_keep_the_ac_operating_point(spec):
    extracted = verify.corner_deck(spec.corner("tt"), "cells", [0.8, 1.2], extracted=True)
    schematic = verify.corner_deck(spec.corner("tt"), "cells", [0.8, 1.2])
    for deck in (extracted, schematic):
        assert ".option klu rshunt=1e12 keepopinfo" in deck and "\nop\n" not in deck
        assert "BCM cm 0 V=pwl(v(step), 0, 1.2, 1, 0.8)" in deck and "dc VSTEP 0 1 0.1" in deck
        assert deck.count("ac lin 1 1e+06 1e+06") == 1 and "foreach point 0 1\n" in deck
    assert "@n." not in extracted and "meas" not in extracted
    assert "let gm_out = real(i(vol) - i(voh)) / 1" in extracted
    assert "@n.xi.xmn1.nsg13_hv_nmos[gm]" in schematic and "@n.xb.xms1a.nsg13_hv_pmos[ids]" in schematic


def test_offset_deck_visits_every_tap_at_two_levels():
    deck = verify.offset_deck(config.Corner("tt", "tt", 3.3, 27.0, "typ"), "cells", [0.8, 1.0, 1.2], 2)
    assert "BCM cm 0 V=pwl(v(step), 0, 1.2, 1, 1.2, 2, 1, 3, 1, 4, 0.8, 5, 0.8)" in deck
    assert "BVD vd 0 V=pwl(v(step), 0, -0.002, 1, 0.002, 2, -0.002, 3, 0.002, 4, -0.002, 5, 0.002)" in deck
    assert deck.count("dc VSTEP") == 1 and "dc VSTEP 0 5 1" in deck and "reltol=1e-5" in deck
    assert deck.count("canrx_input_stage\n") == 2


def _fake_offsets(text):
    def run(deck, folder, **kwargs):
        folder.mkdir(parents=True, exist_ok=True)
        if text is not None:
            (folder / verify.OFFSET_FILE).write_text(text)
        return {}
    return run


def _offset_rows(taps, currents, common_shift=0.0):
    rows = ["v-sweep v(cm) v(vd) i(voh0)-i(vol0)"]
    step = 0
    for tap in sorted(taps, reverse=True):
        for level, current in zip(verify.OFFSET_LEVELS_V, currents):
            rows.append(f"{step} {tap + common_shift} {level} {current}")
            step += 1
    return "\n".join(rows) + "\n"


@pytest.mark.parametrize("text, message", [
    (None, "unreadable offsets.txt"),
    ("v-sweep v(cm) v(vd)\n0 1.2 -0.002\n", "has columns"),
    (_offset_rows([0.8, 1.2], [-1e-7, 1e-7], common_shift=0.01), "did not reach tap 1.2 V"),
    (_offset_rows([0.8, 1.2], [-1e-7, -1e-7]), "does not rise or fall"),
])
def test_offset_run_missing_or_garbled_fails(spec, tmp_path, monkeypatch, text, message):
    monkeypatch.setattr(verify.ngspice, "run", _fake_offsets(text))
    with pytest.raises(verify.VerifyError, match=message):
        verify.simulate_offsets(spec.corner("tt"), "cells", [0.8, 1.2], tmp_path / "run", 31, 1)
    monkeypatch.setattr(verify.ngspice, "run", _fake_offsets(_offset_rows([0.8, 1.2], [-1e-7, 3e-7])))
    found = verify.simulate_offsets(spec.corner("tt"), "cells", [0.8, 1.2], tmp_path / "run", 31, 1)
    assert found == pytest.approx(np.array([[-0.001, -0.001]]))


def test_cheap_offsets_against_the_full_sweep(spec, record, root, tmp_path):
    # every 2 mV from -16 to 16 mV against the two levels, on the same three copies of seed 31
    taps = [point["tap_v"] for _, point in sorted(verify.predictions(record, CORNERS)["points"]["tt"].items())]
    full = tuple(level * 1e-3 for level in range(-16, 17, 2))
    cheap = verify.simulate_offsets(spec.corner("tt"), root / "cells", taps, tmp_path / "cheap", 31, 3)
    swept = verify.simulate_offsets(spec.corner("tt"), root / "cells", taps, tmp_path / "full", 31, 3, full)
    difference = np.abs(cheap - swept).max()
    print(f"offsets {np.round(swept * 1e3, 3).tolist()} mV; the two levels agree within {difference * 1e6:.2f} uV")
    assert np.abs(swept).max() > 1e-3
    assert difference < 10e-6


# pair rows alone
def _schematic_run(expected, nmos_vgs_shift=0.0):
    """Every figure of a schematic run at its prediction, the NMOS pair's VGS shifted."""
    simulated = {}
    for corner, points in expected["points"].items():
        levels = sorted(points)
        found = {f"{figure}_{side}": [points[vcm][key] * scale for vcm in levels]
                 for side in ("p", "n") for figure, key, scale in (("gm", f"gm_{side}_us", 1e-6),
                                                                   ("ids", f"pair_{side}_ua", 0.5e-6),
                                                                   ("vgs", f"vgs_{side}_v", 1.0))}
        found["vgs_n"] = [value + nmos_vgs_shift for value in found["vgs_n"]]
        simulated[corner] = found
    return simulated


@pytest.mark.parametrize("shift_mv, passed", [(7.9, True), (8.1, False), (-7.9, True), (-8.1, False)])
def test_pair_rows_alone(record, shift_mv, passed):
    expected = verify.predictions(record, CORNERS)
    rows = verify.compare(expected, _schematic_run(expected, shift_mv * 1e-3), None, pairs=True)
    assert {row.figure for row in rows} == {"PMOS pair current", "PMOS pair gm", "PMOS pair VGS",
                                            "NMOS pair current", "NMOS pair gm", "NMOS pair VGS"}
    _, failures = verify.summary(rows)
    print(failures)
    assert (not failures) == passed
    if not passed:
        assert len(failures) == 1 and failures[0].startswith("failed: NMOS pair VGS")


def test_pair_rows_need_device_names(record, tmp_path):
    expected = verify.predictions(record, CORNERS)
    with pytest.raises(verify.VerifyError, match="extracted netlists have lost"):
        verify.compare(expected, {}, None, extracted=True, pairs=True)
    assert cli.main(["verify", "--pairs", "--extracted", "--out", str(tmp_path / "out")]) == 1


# extracted netlists
def _extracted_run(expected, scale):
    """Port figures as an extracted run gives them, with the output gm scaled."""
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


def test_extracted_monte_carlo_keeps_every_copy():
    assert len(verify.MONTE_CARLO_SEEDS) * verify.MONTE_CARLO_COPIES == 120
    assert verify.OFFSET_LEVELS_V == (-0.002, 0.002)


# hand-made runs from tests/cases
RUN_CASES = tomllib.loads((CASES / "verify_runs.toml").read_text())["case"]


def _changed_run(changes):
    """The hand-made run with each change made."""
    run = json.loads((CASES / "verify_run.json").read_text())
    for change in changes:
        if change["key"] == "offsets_v":
            places = [run]
            key = "offsets_v"
        else:
            places = [run["corners"][change["corner"]]] if "corner" in change else list(run["corners"].values())
            key = change["key"]
        for place in places:
            if change.get("drop"):
                place.pop(key)
                continue
            values = np.array(place[key], dtype=float)
            if "point" in change:
                column = (slice(None), change["point"]) if key == "offsets_v" else change["point"]
                values[column] = values[column] * change.get("times", 1.0) + change.get("plus", 0.0)
            else:
                values = values * change.get("times", 1.0) + change.get("plus", 0.0)
            place[key] = values.tolist()
    return run


@pytest.mark.parametrize("case", RUN_CASES, ids=[case["name"] for case in RUN_CASES])
def test_hand_made_run(case):
    expected = verify.predictions(json.loads((CASES / "verify_record.json").read_text()), ["ss_hot", "tt"])
    run = _changed_run(case.get("changes", []))
    offsets = None if case.get("pairs") else np.array(run["offsets_v"])
    arguments = (expected, run["corners"], offsets, case.get("extracted", False), case.get("pairs", False))
    if "error" in case:
        with pytest.raises(verify.VerifyError, match=case["error"]):
            verify.compare(*arguments)
        return
    rows = verify.compare(*arguments)
    _, failures = verify.summary(rows)
    print(verify.table(rows))
    print("\n".join(failures))
    assert {row.figure for row in rows if not row.passed} == set(case["fails"])
    assert len(failures) == len(case["fails"])
    for text in case.get("says", []):
        assert any(text in line for line in failures), text


def test_hand_made_run_judges_every_row():
    expected = verify.predictions(json.loads((CASES / "verify_record.json").read_text()), ["ss_hot", "tt"])
    run = _changed_run([])
    rows = verify.compare(expected, run["corners"], np.array(run["offsets_v"]))
    assert all(row.judged in ("ratio", "difference") and row.tolerance > 0 for row in rows)
    skipped = sorted((row.corner, row.vcm, row.figure) for row in rows if row.skipped)
    print(skipped)
    # both pairs off at each end, and the PMOS pair's gm and VGS at ss_hot 7 V, where the record has no gm
    assert len(skipped) == 3 * 3 + 2
    assert ("ss_hot", 7.0, "PMOS pair current") not in skipped


def test_farthest_value_in_either_order():
    assert verify.farthest_value([0.95, 1.13], 1.0, relative=True) == 1.13
    assert verify.farthest_value([1.13, 0.95], 1.0, relative=True) == 1.13
    assert verify.farthest_value([1.3, 1.2951], 1.3, relative=False) == 1.2951
    assert verify.farthest_value([1.2951, 1.3], 1.3, relative=False) == 1.2951
    assert np.isnan(verify.farthest_value([1.0, float("nan")], 1.0, relative=True))


def test_missing_corner_run_fails():
    expected = verify.predictions(json.loads((CASES / "verify_record.json").read_text()), ["ss_hot", "tt"])
    run = _changed_run([])
    run["corners"].pop("ss_hot")
    with pytest.raises(verify.VerifyError, match="ss_hot: no run"):
        verify.compare(expected, run["corners"], None)
    with pytest.raises(verify.VerifyError, match=r"the offset runs hold \(4, 2\) offsets"):
        verify.compare(expected, _changed_run([])["corners"], np.array(run["offsets_v"])[:, :2])


# signs and a halved pair in ngspice
def _stage_with_swapped_outputs(root, folder):
    """The committed cells with the input stage inside the wrapper of tests/cases, which swaps OUTH and OUTL."""
    folder.mkdir()
    drawn = (root / "cells/canrx_input_stage.spice").read_text()
    assert drawn.count(".subckt canrx_input_stage ") == 1
    renamed = drawn.replace(".subckt canrx_input_stage ", ".subckt canrx_input_stage_drawn ")
    wrapper = (CASES / "input_stage_swapped_outputs.spice").read_text()
    (folder / "canrx_input_stage.spice").write_text(renamed + wrapper)
    (folder / "canrx_bias.spice").write_text((root / "cells/canrx_bias.spice").read_text())
    return folder


def test_swapped_outputs_fail_at_the_ports(spec, record, root, tmp_path):
    # the port figures alone, as verify --extracted reads them
    expected = verify.predictions(record, ["tt"])
    taps = [point["tap_v"] for _, point in sorted(expected["points"]["tt"].items())]
    results = {}
    for name, cells in (("clean", root / "cells"), ("swapped", _stage_with_swapped_outputs(root, tmp_path / "cells"))):
        found = verify.simulate_corner(spec.corner("tt"), cells, taps, tmp_path / name, extracted=True)
        _, results[name] = verify.summary(verify.compare(expected, {"tt": found}, None, extracted=True))
        print(f"{name}: gm_out {np.round(np.array(found['gm_out']) * 1e6, 2).tolist()} uS; {results[name]}")
    assert results["clean"] == []
    assert len(results["swapped"]) == 1
    assert results["swapped"][0].startswith("failed: summed gm at the outputs, 11 of 11 points past 10 %, 11 of the "
                                            "wrong sign, farthest x-")


def test_pair_rows_catch_a_halved_nmos_pair(spec, record, root, tmp_path):
    # the record's predictions of the full pair against netlists rendered with the NMOS pair at half its width
    halved = copy.deepcopy(record)
    halved["input_stage"]["devices"]["pair_n"]["w_um"] /= 2
    cells = tmp_path / "halved"
    cells.mkdir()
    (cells / "canrx_input_stage.spice").write_text(netlist.render("canrx_input_stage", halved, "a halved record"))
    (cells / "canrx_bias.spice").write_text((root / "cells/canrx_bias.spice").read_text())
    expected = verify.predictions(record, CORNERS)
    results = {}
    for name, folder in (("clean", root / "cells"), ("halved", cells)):
        simulated = {}
        for corner in CORNERS:
            taps = [point["tap_v"] for _, point in sorted(expected["points"][corner].items())]
            simulated[corner] = verify.simulate_corner(spec.corner(corner), folder, taps, tmp_path / name / corner)
        _, results[name] = verify.summary(verify.compare(expected, simulated, None, pairs=True))
        print(f"{name}: {results[name]}")
    assert results["clean"] == []
    assert any(line.startswith("failed: NMOS pair VGS, ") for line in results["halved"])
    assert all(line.startswith("failed: NMOS pair ") for line in results["halved"])


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_a_resized_switch_moves_the_switching_tap(spec, record, root, tmp_path, scale):
    # a second simulation of the switching tap: the record's predictions against XMSW at half or twice its width
    resized = copy.deepcopy(record)
    switch = resized["input_stage"]["devices"]["switch"]
    switch["w_um"] *= scale
    switch["fingers"] = round(switch["fingers"] * scale)
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "canrx_input_stage.spice").write_text(netlist.render("canrx_input_stage", resized, "a resized record"))
    (cells / "canrx_bias.spice").write_text((root / "cells/canrx_bias.spice").read_text())
    expected = verify.predictions(record, ["tt"])
    taps = [point["tap_v"] for _, point in sorted(expected["points"]["tt"].items())]
    found = verify.simulate_corner(spec.corner("tt"), cells, taps, tmp_path / "run")
    shift = found["tap_switch"] - expected["switching_tap_v"]["tt"]
    _, failures = verify.summary(verify.compare(expected, {"tt": found}, None))
    print(f"XMSW at {scale:g} times its width: the switching tap moves {shift * 1e3:+.1f} mV; {failures}")
    assert abs(shift) > 2 * verify.SWITCHING_TAP_TOLERANCE_V and (shift > 0) == (scale < 1)
    assert any(line.startswith("failed: tap where XMSW takes half the tail, 1 of 1 points past 10 mV")
               for line in failures)
