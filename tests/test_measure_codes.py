import pytest

from prairie.measure import MeasureError, least_step, monotonic


# MONOTONIC AND STEP
def test_rising_values_are_monotonic():
    assert monotonic([25.0, 26.5, 28.0, 29.5], "duty")


def test_a_fall_in_either_order_is_not_monotonic():
    assert not monotonic([25.0, 28.0, 26.5, 29.5], "duty")
    assert not monotonic([29.5, 28.0, 26.5, 25.0], "duty")


def test_a_flat_pair_is_not_monotonic():
    assert not monotonic([25.0, 26.5, 26.5, 28.0], "duty")
    assert least_step([25.0, 26.5, 26.5, 28.0], "duty") == 0.0


def test_least_step_in_both_orders():
    assert least_step([25.0, 27.0, 28.5, 31.0], "duty") == pytest.approx(1.5)
    assert least_step([25.0, 26.5, 29.0, 31.0], "duty") == pytest.approx(1.5)
    assert least_step([31.0, 29.0, 26.5, 25.0], "duty") == pytest.approx(-2.5)


@pytest.mark.parametrize("values", [[], [25.0], [25.0, float("nan")], [25.0, "x"]])
def test_too_few_or_garbled_values_fail(values):
    with pytest.raises(MeasureError):
        monotonic(values, "duty")
    with pytest.raises(MeasureError):
        least_step(values, "duty")
