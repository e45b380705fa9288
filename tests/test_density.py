import os
import sys

import klayout.db as db
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "studies"))

from density import DensityError, figures, kit_figures, limit, main, outline_area  # noqa: E402
from prairie.cells import clkgen  # noqa: E402
from prairie.description import Cell, Pin, Res  # noqa: E402
from prairie.gates import inv, nmos  # noqa: E402

BUILD = os.path.join(ROOT, "build")
PDK_ROOT = os.environ.get("PDK_ROOT") or "/opt/pdk"

# misses listed in signoff/pending; each stays in and must still fail
KNOWN_MISSES = {
    "rsync": "open:layout:density_rsync in signoff/pending",
    "decoder2": "open:layout:density_decoder2 in signoff/pending",
    "ramp_stage": "open:layout:density_ramp_stage in signoff/pending",
    "bias": "open:layout:density_bias in signoff/pending",
}

PINS = [Pin("a", "in"), Pin("y", "out"), Pin("vdd", "power"), Pin("vss", "ground")]


# MADE-UP CELLS

def inverter(name, n, p):
    return Cell(name, PINS, inv("1", "a", "y", n, p))


def pull_down(name, size):
    return Cell(name, [Pin("a", "in"), Pin("y", "out"), Pin("vss", "ground")], [nmos("MN", "y", "a", "vss", size)])


def draw(build, name, width_nm, height_nm, boundary=True):
    """A GDS of one cell with an Activ box and, unless told not to, a prBoundary of the given size."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(1, 0)).insert(db.Box(200, 200, width_nm - 200, height_nm - 200))
    if boundary:
        cell.shapes(layout.layer(189, 0)).insert(db.Box(0, 0, width_nm, height_nm))
    folder = os.path.join(str(build), "gds")
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, name + ".gds")
    layout.write(path)
    return path


# ARITHMETIC

def test_two_devices_against_a_hand_calculation(tmp_path):
    cell = inverter("two_sizes", ("2u", 3), "1.5u")
    draw(tmp_path, "two_sizes", 5000, 3000)
    row = figures(cell, str(tmp_path))

    # 6 um at 1.8 and 1.5 um at 2.9: limit (10.8 + 4.35) / 7.5 = 2.02, figure 15 um2 / 7.5 um = 2.0
    assert row["area"] == pytest.approx(15.0)
    assert (row["mos"], row["res"]) == (2, 0)
    assert row["width"] == pytest.approx(7.5)
    assert row["density"] == pytest.approx(2.0)
    assert row["limit"] == pytest.approx(2.02)
    assert row["margin"] == pytest.approx(0.02)
    assert row["inside"]


def test_resistor_is_counted_apart(tmp_path):
    devices = inv("1", "a", "y", ("2u", 3), "1.5u") + [Res("R1", "rppd", "0.5u", "1.205u", 3, "y", "vss", "vss")]
    cell = Cell("with_resistor", PINS, devices)
    draw(tmp_path, "with_resistor", 5000, 3000)
    row = figures(cell, str(tmp_path))
    assert (row["mos"], row["res"]) == (2, 1)
    assert row["width"] == pytest.approx(7.5)
    assert row["limit"] == pytest.approx(2.02)


@pytest.mark.parametrize("height_nm, density, inside", [(3580, 1.79, True), (3620, 1.81, False)])
def test_large_devices_just_inside_and_just_past(tmp_path, height_nm, density, inside):
    # 4 um and 6 um, both held to 1.8; the outline is 5 um wide
    cell = inverter("large", ("2u", 2), ("3u", 2))
    draw(tmp_path, "large", 5000, height_nm)
    row = figures(cell, str(tmp_path))
    assert row["limit"] == pytest.approx(1.8)
    assert row["density"] == pytest.approx(density)
    assert row["margin"] == pytest.approx(1.8 - density)
    assert row["inside"] is inside


@pytest.mark.parametrize("n, p", [(("2u", 4), "1u"), ("1u", ("2u", 4))])
def test_weighted_limit_in_both_orders(n, p):
    # 8 um at 1.8 and 1 um at 2.9: (14.4 + 2.9) / 9
    assert limit(inverter("uneven", n, p)) == pytest.approx(17.3 / 9)


@pytest.mark.parametrize("size, expected", [("4u", 1.8), (("2u", 2), 1.8), ("3.995u", 2.9), (("1.995u", 2), 2.9)])
def test_four_um_of_total_width_is_large(size, expected):
    assert limit(pull_down("single", size)) == pytest.approx(expected)


# BAD INPUT

def test_missing_gds_fails(tmp_path):
    with pytest.raises(DensityError, match="missing"):
        figures(inverter("absent", "1u", "2u"), str(tmp_path))


def test_gds_without_prboundary_fails(tmp_path):
    path = draw(tmp_path, "bare", 5000, 3000, boundary=False)
    with pytest.raises(DensityError, match="prBoundary"):
        outline_area(path, "bare")


def test_gds_of_another_cell_fails(tmp_path):
    path = draw(tmp_path, "other", 5000, 3000)
    with pytest.raises(DensityError, match="no cell"):
        outline_area(path, "wanted")


@pytest.mark.parametrize("garble", ["truncated", "text"])
def test_garbled_gds_fails(tmp_path, garble):
    path = draw(tmp_path, "garbled", 5000, 3000)
    with open(path, "rb") as handle:
        data = handle.read()
    with open(path, "wb") as handle:
        handle.write(data[:len(data) // 2] if garble == "truncated" else b"garbled\n")
    with pytest.raises(DensityError, match="does not parse"):
        outline_area(path, "garbled")


def test_script_fails_without_a_table(tmp_path, capsys):
    assert main([str(tmp_path)]) != 0
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "missing" in printed.err


def test_missing_kit_fails(tmp_path):
    with pytest.raises(DensityError, match="missing"):
        kit_figures(str(tmp_path))


# KIT REFERENCE

def test_kit_figures_match_the_recorded_ones():
    recorded = {"sg13g2_inv_8": 1.22, "sg13g2_inv_16": 1.16, "sg13g2_nand2_1": 1.95, "sg13g2_nor3_1": 1.60,
                "sg13g2_dfrbp_1": 2.48}
    measured = {row["cell"]: row["density"] for row in kit_figures(PDK_ROOT)}
    assert measured == pytest.approx(recorded, abs=0.005)


# CELLS OF THE BLOCK

def clkgen_leaves():
    found = []
    for cell in clkgen().subcells():
        if not cell.devices:
            continue
        # raises=AssertionError keeps a missing build from passing as a known miss
        marks = [pytest.mark.xfail(strict=True, raises=AssertionError, reason=KNOWN_MISSES[cell.name])] \
            if cell.name in KNOWN_MISSES else []
        found.append(pytest.param(cell, id=cell.name, marks=marks))
    return found


@pytest.mark.parametrize("cell", clkgen_leaves())
def test_leaf_cell_within_its_limit(cell):
    row = figures(cell, BUILD)
    assert row["inside"], "%s: %.2f um2/um against %.2f" % (cell.name, row["density"], row["limit"])
