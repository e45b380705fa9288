import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))
from duty_check import duty_from_edges, one_code  # noqa: E402

DECK = ".control\nforeach step 0 1 2 3\nalterparam code=$step\nreset\nrun\nwrdata x.txt v(phi1)\nend\n.endc\n"


def test_one_code_narrows_the_loop_and_measures_every_edge():
    deck = one_code(DECK, 2, 1.2)
    assert "foreach step 2\n" in deck
    assert deck.count("meas tran") == 2 * 2 * 18
    assert "meas tran phi2_fall18 when v(phi2)=0.6 fall=18 td=14.5n" in deck
    assert deck.index("run\n") < deck.index("meas tran") < deck.index("wrdata")


def test_deck_without_the_loop_fails():
    with pytest.raises(ValueError):
        one_code(DECK.replace("0 1 2 3", "0 1"), 2, 1.2)


@pytest.mark.parametrize("rises, falls", [([1.0e-9, 3.0e-9], [1.8e-9, 3.9e-9]), ([3.0e-9, 1.0e-9], [3.9e-9, 1.8e-9])])
def test_duty_from_unequal_pulses_in_both_orders(rises, falls):
    # widths 0.8 and 0.9 ns over 2 ns
    assert duty_from_edges(rises, falls) == pytest.approx(42.5)


def test_rise_without_a_fall_is_dropped_and_none_fails():
    assert duty_from_edges([1.0e-9, 3.0e-9], [0.5e-9, 1.8e-9]) == pytest.approx(40.0)
    with pytest.raises(ValueError):
        duty_from_edges([3.0e-9], [1.8e-9])
