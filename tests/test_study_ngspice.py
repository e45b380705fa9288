import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "studies"))
from ngspice import header  # noqa: E402


def test_corner_without_a_seed_takes_the_plain_libraries():
    text = header("ss")
    assert "mos_ss\n" in text and "res_wcs\n" in text and "cap_wcs\n" in text
    assert "mismatch" not in text and "seed" not in text
    assert ".temp 125\n.param vdd=1.08\n" in text


def test_seed_takes_the_mismatch_libraries_and_that_sample():
    text = header("ff", seed=7)
    assert "mos_ff_mismatch\n" in text and "res_bcs_mismatch\n" in text and "cap_bcs_mismatch\n" in text
    assert ".option seed=7\n" in text
