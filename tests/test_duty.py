import pytest

from prairie.duty import predicted


def test_hand_calculation():
    # 25 % + 250 ps / 2 ns = 25 % + 12.5 %
    assert predicted(250e-12) == pytest.approx(37.5, abs=1e-9)


def test_zero_delay_is_a_quarter():
    assert predicted(0.0) == 25.0


def test_other_period():
    assert predicted(250e-12, phase_period=4e-9) == pytest.approx(31.25, abs=1e-9)


@pytest.mark.parametrize("delay", [-1e-12, None, float("nan"), float("inf"), "250p", True])
def test_bad_delay_fails(delay):
    with pytest.raises(ValueError):
        predicted(delay)


@pytest.mark.parametrize("period", [0.0, -2e-9, None, float("nan")])
def test_bad_period_fails(period):
    with pytest.raises(ValueError):
        predicted(100e-12, phase_period=period)
