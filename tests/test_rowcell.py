import os

import pytest

from prairie.rowcell import N_WIDTH, P_WIDTH, RAIL, TIER, split_width

from test_draw import KIT_KLAYOUT, ROOT, run_klayout


@pytest.mark.parametrize("width, most, widths", [
    (1000, 1140, [1000]),
    (2000, 1140, [1000, 1000]),
    (4000, 1500, [1000] * 4),          # three of 1333.3 nm are off the grid
    (4000, 2000, [2000, 2000]),
    (16000, 2000, [2000] * 8),
    (1750, 1140, [875, 875]),
])
def test_split_width(width, most, widths):
    assert split_width(width, most) == widths


@pytest.mark.parametrize("width", [150, 300, 1135, 1140, 1145, 3995, 40000])
def test_split_width_is_exact_and_within_the_row(width):
    for most in (N_WIDTH, P_WIDTH):
        widths = split_width(width, most)
        assert sum(widths) == width
        assert len(set(widths)) == 1
        assert all(value % 5 == 0 and value <= max(most, width if len(widths) == 1 and width <= most else 0)
                   for value in widths)


@pytest.fixture(scope="module")
def case(tmp_path_factory):
    result = run_klayout("tests/cases/rowcell_case.py", tmp_path_factory.mktemp("rowcell"), KIT_KLAYOUT, root=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout.splitlines()


def test_one_row_height_with_rails_on_its_edges(case):
    assert "outline height %d" % TIER in case
    assert "rails 0-%d %d-%d" % (RAIL, TIER - RAIL, TIER) in case


def test_signal_pins_on_metal2_inside_the_cell(case):
    assert [line for line in case if line.startswith("pin ")] == [
        "pin a Metal2 inside True", "pin b Metal2 inside True", "pin y Metal2 inside True",
        "pin vdd Metal1 inside True", "pin vss Metal1 inside True"]


def test_series_devices_share_diffusion(case):
    assert "nmos diffusions 1" in case


def test_one_input_in_one_column(case):
    assert "columns a True b True" in case


def test_two_tiers_share_the_middle_rail(case):
    assert "stacked height %d" % (2 * TIER) in case
    assert "stacked rails 0-%d %d-%d %d-%d" % (RAIL, TIER - RAIL, TIER + RAIL, 2 * TIER - RAIL, 2 * TIER) in case


def test_two_bulks_in_one_row_are_refused(case):
    assert "two bulks: refused" in case
