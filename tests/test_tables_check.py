# Table score arithmetic

import numpy as np
import pytest

from bierail.tables import check as tables_check
from bierail.tables.build import TableError


def _curve():
    """An exponential device that saturates: gm/ID peaks at 25 /V and falls above 0.6 V."""
    vgs = np.linspace(0, 1.5, 1501)
    current = 1e-6 * np.log1p(np.exp((vgs - 0.6) / 0.04)) ** 2
    return {"vgs": vgs, "id_per_um": current, "gm_per_um": np.gradient(current, vgs)}


def test_operating_point_on_the_strong_inversion_side():
    curve = _curve()
    start, ratio = tables_check.peak(curve)
    found = tables_check.at_gm_id(curve, 10.0)
    place = int(np.argmin(np.abs(ratio[start:] - 10.0))) + start
    assert found["vgs"] == pytest.approx(curve["vgs"][place], abs=0.002)
    assert found["vgs"] > curve["vgs"][start]
    assert found["id_per_um"] == pytest.approx(curve["id_per_um"][place], rel=0.02)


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


def _row(id_error, vgs_error):
    return {"id_error_pct": id_error, "vgs_error_mv": vgs_error}


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_worst_in_either_order(order):
    rows = [_row(1.0, -2.0), _row(-12.5, 3.0), _row(4.0, 19.0), {"refused": "outside"}][::order]
    found = tables_check.summary(rows)
    assert found["id_worst_pct"] == 12.5
    assert found["vgs_worst_mv"] == 19.0
    assert found["id_median_pct"] == 4.0
    assert found["vgs_median_mv"] == 3.0
    assert (found["answered"], found["refused"]) == (3, 1)


def test_summary_of_nothing_answered_fails():
    with pytest.raises(TableError, match="answered none"):
        tables_check.summary([{"refused": "outside"}])


def test_draw_is_fixed_by_its_seed():
    assert tables_check.draw(4, 5) == tables_check.draw(4, 5)
    assert tables_check.draw(4, 5) != tables_check.draw(5, 5)
    widths = {bias.width for bias, _ in tables_check.draw(4, 40, (1.0, 10.0))}
    assert widths == {1.0, 10.0}


def test_draw_at_the_tabled_temperatures():
    free = tables_check.draw(4, 20)
    tabled = tables_check.draw(4, 20, tabled_temps=True)
    assert {bias.temp for bias, _ in tabled} <= {-55.0, 27.0, 125.0}
    assert [bias.length for bias, _ in free] == [bias.length for bias, _ in tabled]
