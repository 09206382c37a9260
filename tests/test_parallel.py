# Work spread over cores

import pytest

from bierail import parallel


def _square(value):
    if value < 0:
        raise ValueError(f"negative {value}")
    return value * value


@pytest.mark.parametrize("cores", [1, 2, 3])
def test_results_keep_their_order_at_any_core_count(monkeypatch, cores):
    print(f"squares of 0..6 on {cores} cores, in order")
    monkeypatch.setattr(parallel, "usable_cores", lambda: cores)
    assert parallel.mapped(_square, range(7)) == [value * value for value in range(7)]


@pytest.mark.parametrize("cores", [1, 2])
def test_a_failing_item_fails_the_map(monkeypatch, cores):
    monkeypatch.setattr(parallel, "usable_cores", lambda: cores)
    with pytest.raises(ValueError, match="negative -2"):
        parallel.mapped(_square, [1, -2, 3])


def test_no_items_give_no_results():
    assert parallel.mapped(_square, []) == []
