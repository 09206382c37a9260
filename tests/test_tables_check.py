# Table score arithmetic and the project's own draws

import numpy as np
import pytest

from bierail.tables import build as tables, check as tables_check, lookup as gmid
from bierail.tables.build import TableError
from bierail.tables.check import TARGETS, Bias

# Fixed draws scored at the tabled temperatures, with their finger widths, and the points of them that miss a target
DRAWS = {1: (5.0,), 2: (5.0,), 3: tables.WIDTHS}
POINTS = 60
MISSES = {
    (1, 4): "listed miss bierail:miss:table_at_gm_id_peak: id/W 17.0 % low at gm/ID 26.27, 0.3 % under the "
            "device's peak",
    (3, 10): "listed miss bierail:miss:table_at_gm_id_peak: id/W 11.1 % low at gm/ID 24.15, 0.2 % under the "
             "device's peak",
    (3, 25): "listed miss bierail:miss:table_gain_low_vds: gm/gds 10.5 % low at VDS 0.228 V, between the grid's "
             "0.2 V and 0.3 V",
}


def _curve():
    """An exponential device that saturates: gm/ID peaks at 25 /V and falls above 0.6 V."""
    vgs = np.linspace(0, 1.5, 1501)
    current = 1e-6 * np.log1p(np.exp((vgs - 0.6) / 0.04)) ** 2
    return {"vgs": vgs, "id_per_um": current, "gm_per_um": np.gradient(current, vgs), "gds_per_um": current / 20}


def test_operating_point_on_the_strong_inversion_side():
    curve = _curve()
    start, ratio = tables_check.peak(curve)
    found = tables_check.at_gm_id(curve, 10.0)
    place = int(np.argmin(np.abs(ratio[start:] - 10.0))) + start
    assert found["vgs"] == pytest.approx(curve["vgs"][place], abs=0.002)
    assert found["vgs"] > curve["vgs"][start]
    assert found["id_per_um"] == pytest.approx(curve["id_per_um"][place], rel=0.02)

    # gds is a twentieth of the current, so gm/gds is 20 times gm/ID
    assert found["gm_gds"] == pytest.approx(200.0, rel=0.01)


def test_gm_id_just_past_the_peak_is_refused():
    curve = _curve()
    start, ratio = tables_check.peak(curve)
    tables_check.at_gm_id(curve, ratio[start] * 0.999)
    with pytest.raises(TableError, match="does not reach"):
        tables_check.at_gm_id(curve, ratio[start] * 1.001)


def test_a_dead_device_is_refused():
    curve = _curve() | {"id_per_um": np.full(1501, 1e-15)}
    with pytest.raises(TableError, match="no current"):
        tables_check.peak(curve)


def _row(id_error, vgs_error, gain_error, group="tabled", peak_error=0.1):
    return {"id_error_pct": id_error, "vgs_error_mv": vgs_error, "gain_error_pct": gain_error,
            "peak_error_pct": peak_error, "group": group}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    rows = [_row(1.0, -2.0, 0.5), _row(-12.5, 3.0, -4.0, peak_error=-0.3), _row(4.0, 19.0, 1.0),
            {"refused": "outside", "group": "tabled", "peak_error_pct": 0.2},
            _row(30.0, 40.0, 50.0, group="between")][::order]
    found = tables_check.summary(rows)
    tabled, between = found["tabled"], found["between"]
    assert tabled["id_error_pct"]["worst"] == 12.5
    assert tabled["vgs_error_mv"]["worst"] == 19.0
    assert tabled["gain_error_pct"]["worst"] == 4.0
    assert tabled["peak_error_pct"]["worst"] == 0.3
    assert tabled["id_error_pct"]["median"] == 4.0
    assert tabled["vgs_error_mv"]["median"] == 3.0
    assert tabled["gain_error_pct"]["median"] == 1.0
    assert (tabled["scored"], tabled["refused"], tabled["points"]) == (3, 1, 4)
    assert tabled["id_error_pct"]["row"]["id_error_pct"] == -12.5
    assert between["id_error_pct"]["worst"] == 30.0

    # targets are judged at the tabled temperatures only
    assert tabled["id_error_pct"]["past"] == ["worst"]
    assert tabled["vgs_error_mv"]["past"] == ["worst"]
    assert tabled["gain_error_pct"]["past"] == []
    assert between["gain_error_pct"]["past"] == []


@pytest.mark.parametrize("sign", [1, -1])
def test_targets_just_past_each_limit(sign):
    within = _row(sign * 10.0, sign * 15.0, sign * 10.0)
    assert tables_check.past_targets(within) == []
    for name, label in (("id_error_pct", "id/W"), ("vgs_error_mv", "VGS"), ("gain_error_pct", "gm/gds")):
        past = within | {name: sign * (TARGETS[name]["worst"] + 0.01)}
        found = tables_check.past_targets(past)
        assert len(found) == 1 and found[0].startswith(label), found


def test_gain_median_just_past_its_target():
    rows = [_row(0.0, 0.0, gain) for gain in (1.0, 3.0, 5.0)]
    assert tables_check.summary(rows)["tabled"]["gain_error_pct"]["past"] == []
    rows[1]["gain_error_pct"] = -3.01
    assert tables_check.summary(rows)["tabled"]["gain_error_pct"]["past"] == ["median"]


def test_summary_of_nothing_answered_fails():
    with pytest.raises(TableError, match="answered none of the 1 drawn points at the tabled temperatures"):
        tables_check.summary([{"refused": "outside", "group": "tabled", "peak_error_pct": 0.0}])
    with pytest.raises(TableError, match="no drawn points"):
        tables_check.summary([])


def test_draw_is_fixed_by_its_seed():
    assert tables_check.draw(4, 5) == tables_check.draw(4, 5)
    assert tables_check.draw(4, 5) != tables_check.draw(5, 5)
    widths = {bias.width for bias, _ in tables_check.draw(4, 40, (1.0, 10.0))}
    assert widths == {1.0, 10.0}


def test_each_bias_at_a_tabled_temperature_and_its_own():
    drawn = tables_check.draw(4, 20)
    both = tables_check.points(4, 20)
    assert both[20:] == drawn
    assert {bias.temp for bias, _ in both[:20]} <= set(tables.TEMPS)
    assert [bias.length for bias, _ in both[:20]] == [bias.length for bias, _ in drawn]
    assert all(abs(bias.temp - own.temp) <= 49.0 for (bias, _), (own, _) in zip(both, drawn))


def test_a_missing_table_fails_the_score(tmp_path, capsys):
    status = tables_check.main(["--tables", str(tmp_path / "none"), "--seed", "1", "--points", "2", "--jobs", "1",
                                "--out", str(tmp_path / "out")])
    printed = capsys.readouterr()
    print(printed.err)
    assert status == 1
    assert "no table for sg13_hv_" in printed.err


def test_a_sweep_without_gds_fails(tmp_path, monkeypatch):
    # a rawfile that lacks one saved vector, as a garbled or truncated run would leave it
    bias = Bias("sg13_hv_nmos", "tt", 27.0, 1.0, 1.4, 0.5, 5.0)
    inner = f"@n.xm1.{tables.DEVICES[bias.device]['inner']}"
    plot = {"v(g)": np.linspace(0, 3.6, 3601), f"{inner}[ids]": np.ones(3601), f"{inner}[gm]": np.ones(3601)}
    monkeypatch.setattr(tables_check.ngspice, "run", lambda *args, **kwargs: {})
    monkeypatch.setattr(tables_check.rawfile, "read", lambda path: [plot])
    with pytest.raises(tables_check.rawfile.RawError, match=r"saved no @n\.xm1\.nsg13_hv_nmos\[gds\]"):
        tables_check.sweep(bias, tmp_path)


def test_a_bias_outside_the_table_fails(gmid_tables):
    table = gmid.Table.load(gmid_tables, "sg13_hv_pmos", "tt")
    with pytest.raises(TableError, match="vds 3.4 outside the table"):
        tables_check.neighbour_peaks(table, Bias("sg13_hv_pmos", "tt", 27.0, 1.0, 3.4, 0.5, 5.0))


@pytest.mark.parametrize("device", list(tables.DEVICES))
def test_neighbour_peaks_on_the_grid(gmid_tables, device):
    # On every grid axis there is one neighbour, and the lookup's peak is that curve's, found between its points
    # and read back through the density, which leaves a few parts per million.
    table = gmid.Table.load(gmid_tables, device, "tt")
    bias = Bias(device, "tt", 27.0, 1.0, 1.4, 0.5, 5.0)
    lowest, highest = tables_check.neighbour_peaks(table, bias)
    top = table.peak(27.0, 1.0, 1.4, 0.5, 5.0)
    print(f"{bias.shown()}: grid point peak {lowest:.3f}, lookup peak {top['gm_id']:.3f} per volt")
    assert lowest == highest
    assert highest * (1 - 1e-5) <= top["gm_id"] <= highest * 1.005

    # off the grid in VSB and temperature, the peaks of the grid points around differ
    lowest, highest = tables_check.neighbour_peaks(table, Bias(device, "tt", 50.0, 1.0, 1.4, 0.7, 5.0))
    assert lowest < highest


@pytest.fixture(scope="module")
def scored(gmid_tables, tmp_path_factory):
    """Every fixed draw scored at the tabled temperatures, one ngspice run at a time."""
    found = {}
    for seed, widths in DRAWS.items():
        print(f"scoring seed {seed}, {POINTS} points at the tabled temperatures", flush=True)
        drawn = tables_check.points(seed, POINTS, widths)[:POINTS]
        found[seed] = tables_check.score(gmid_tables, drawn, 1, tmp_path_factory.mktemp(f"score_{seed}"))
    return found


DRAWN = [pytest.param(seed, index, id=f"seed_{seed}_point_{index}",
                      marks=[pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[seed, index])]
                      if (seed, index) in MISSES else [])
         for seed in DRAWS for index in range(POINTS)]


@pytest.mark.parametrize("seed,index", DRAWN)
def test_drawn_point_at_a_tabled_temperature(scored, seed, index):
    row = scored[seed][index]
    print(tables_check.shown(row))
    if "refused" in row:
        assert "unreached" in row, f"the table refused a gm/ID that the device reaches: {row['refused']}"
        return
    assert not row.get("past_device_peak"), "the table answered a gm/ID past the device's own peak"
    past = tables_check.past_targets(row)
    assert not past, ", ".join(past)


@pytest.mark.parametrize("seed", list(DRAWS))
def test_gain_median_at_the_tabled_temperatures(scored, seed):
    found = tables_check.summary(scored[seed])["tabled"]
    gain = found["gain_error_pct"]
    print(f"seed {seed}: {found['scored']} of {found['points']} points scored, gm/gds error median "
          f"{gain['median']:.2f} %, worst {gain['worst']:.2f} %")
    assert found["scored"] >= 0.9 * POINTS
    assert gain["median"] <= TARGETS["gain_error_pct"]["median"]
