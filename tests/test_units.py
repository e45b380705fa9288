import pytest

from prairie.errors import DescriptionError
from prairie.units import Capacitance, Current, Length, Time, Voltage


# LENGTH

def test_length_microns():
    assert Length.parse("0.13u") == Length(130)


def test_length_nanometres():
    assert Length.parse("130n") == Length(130)


def test_length_off_grid():
    with pytest.raises(DescriptionError) as error:
        Length.parse("0.132u")
    assert error.value.field == "length"
    assert "grid" in error.value.rule


def test_length_garbled_unit():
    with pytest.raises(DescriptionError) as error:
        Length.parse("1x")
    assert error.value.field == "length"


def test_length_float_refused():
    with pytest.raises(DescriptionError) as error:
        Length.parse(0.13e-6)
    assert error.value.field == "length"


def test_length_not_whole_nanometres():
    with pytest.raises(DescriptionError) as error:
        Length.parse("0.1305u")
    assert error.value.field == "length"
    assert "whole" in error.value.rule


def test_length_field_named_by_caller():
    with pytest.raises(DescriptionError) as error:
        Length.parse("0.132u", "w")
    assert error.value.field == "w"


# QUANTITIES

def test_capacitance_prefix_only():
    assert Capacitance.parse("50f").value == 50e-15


def test_capacitance_with_unit():
    assert Capacitance.parse("50fF").value == 50e-15


def test_capacitance_wrong_unit():
    with pytest.raises(DescriptionError) as error:
        Capacitance.parse("50fA")
    assert error.value.field == "capacitance"


def test_time():
    assert Time.parse("200p").value == 200e-12


def test_voltage_bare_number():
    assert Voltage.parse("1.2").value == 1.2


def test_current_with_unit():
    assert Current.parse("30uA").value == 30e-6


def test_quantity_infinite_text():
    with pytest.raises(DescriptionError) as error:
        Capacitance.parse("inf")
    assert error.value.field == "capacitance"


def test_quantity_nan_number():
    with pytest.raises(DescriptionError) as error:
        Time.parse(float("nan"))
    assert error.value.field == "time"
    assert "finite" in error.value.rule


def test_quantity_overflow_to_infinity():
    with pytest.raises(DescriptionError) as error:
        Voltage.parse("1e400")
    assert error.value.field == "voltage"
    assert "finite" in error.value.rule


def test_positive_refuses_zero():
    with pytest.raises(DescriptionError) as error:
        Time.parse("0", "delay", positive=True)
    assert error.value.field == "delay"
    assert "positive" in error.value.rule


def test_positive_refuses_negative():
    with pytest.raises(DescriptionError) as error:
        Time.parse("-1p", "delay", positive=True)
    assert error.value.field == "delay"
    assert "positive" in error.value.rule


def test_positive_takes_smallest_step():
    assert Time.parse("1f", "delay", positive=True).value == 1e-15
