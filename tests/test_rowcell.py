import os

import pytest

from prairie.rowcell import N_WIDTH, P_WIDTH, PAD_RUN, RAIL, TIER, RowError, split_width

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


@pytest.mark.parametrize("most", [N_WIDTH, P_WIDTH])
def test_every_width_folds_exactly_or_is_refused(most):
    for width in range(150, 20005, 5):
        try:
            widths = split_width(width, most)
        except RowError as error:
            nearest = int(str(error).split("such as ")[1].split()[0])
            assert split_width(nearest, most), width
            continue
        assert sum(widths) == width
        assert len(set(widths)) == 1
        assert widths[0] % 5 == 0 and widths[0] <= most
        assert widths[0] >= min(width, 300)
        assert len(widths) <= -(-width // most) + 3


@pytest.mark.parametrize("width", [1145, 1165, 1175, 3995])
def test_widths_that_fold_only_into_narrow_fingers_are_refused(width):
    with pytest.raises(RowError, match="such as"):
        split_width(width, 1140)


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


def test_one_input_at_two_gate_lengths_keeps_gat_b(case):
    assert "poly closer than Gat.b 0" in case


def test_matched_units_keep_diffusion_of_their_own(case):
    assert "pair diffusions 8" in case


def test_long_devices_get_a_contact_every_run(case):
    line = next(line for line in case if line.startswith("farthest finger"))
    assert int(line.split()[-1]) <= PAD_RUN * 3 // 4, line


def test_resistors_that_do_not_fit_are_refused(case):
    assert "tall resistor: refused" in case
    assert "resistor in two tiers: refused" in case


def test_leaf_lef_sizes_are_whole_tiers_with_rails_on_the_edges():
    from prairie.cells import library
    for cell in library():
        if cell.instances:
            continue
        with open(os.path.join(ROOT, "build", "lef", cell.name + ".lef")) as handle:
            text = handle.read()
        height = float(text.split(" SIZE ")[1].split()[2])
        assert round(height * 1000) % TIER == 0, cell.name
        for pin in cell.pins:
            if pin.direction not in ("power", "ground"):
                continue
            block = text.split("PIN %s\n" % pin.name)[1].split("END %s" % pin.name)[0]
            rails = [line.split() for line in block.splitlines() if line.split()[:1] == ["RECT"]]
            # every rail lies on a tier edge, within a rail's width of it on either side
            for rect in rails:
                bottom, top = round(float(rect[2]) * 1000), round(float(rect[4]) * 1000)
                edge = round(bottom / TIER) * TIER if bottom % TIER == 0 else -(-bottom // TIER) * TIER
                assert bottom <= edge <= top and edge - bottom <= RAIL and top - edge <= RAIL, (cell.name, pin.name, rect)
            assert rails, (cell.name, pin.name)
