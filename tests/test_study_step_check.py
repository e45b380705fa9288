import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))
from step_check import changed, worst_difference  # noqa: E402

DECK = "* bench\n.tran 5p 20.5n 0 5p\n.end\n"


def test_finer_step_keeps_the_stop():
    assert ".tran 1p 20.5n 0 1p" in changed(DECK, step="1p")


def test_longer_stop_keeps_the_step():
    assert ".tran 5p 67.5n 0 5p" in changed(DECK, stop="67.5n")


def test_other_steps_are_taken_too():
    assert ".tran 1p 53n 0 1p" in changed("* bench\n.tran 10p 53n 0 10p\n.end\n", step="1p")


def test_deck_without_a_tran_of_one_step_fails():
    with pytest.raises(ValueError):
        changed("* bench\n.tran 1p 20n\n.end\n", stop="67.5n")
    with pytest.raises(ValueError):
        changed("* bench\n.tran 5p 20n 0 1p\n.end\n", stop="67.5n")


@pytest.mark.parametrize("first, second", [([143.0, 145.0], [143.9, 145.2]), ([143.9, 145.2], [143.0, 145.0])])
def test_worst_difference_in_both_orders(first, second):
    assert worst_difference({"gap12_ps": first, "idd_ua": [900.0]},
                            {"gap12_ps": second, "idd_ua": [950.0]}) == pytest.approx(0.9)


def test_difference_just_past_the_tolerance_is_reported_whole():
    assert worst_difference({"gap12_ps": [143.0]}, {"gap12_ps": [144.01]}) == pytest.approx(1.01)


def test_missing_or_repeated_figure_fails():
    with pytest.raises(ValueError):
        worst_difference({"gap12_ps": [143.0]}, {"gap21_ps": [143.0]})
    with pytest.raises(ValueError):
        worst_difference({"gap12_ps": [143.0]}, {"gap12_ps": [143.0, 144.0]})
