"""Drive tests: each cell's load slope against its kit inverter"""

from pathlib import Path

import pytest

from leakmux import liberty, spice, views
from leakmux.drive import DriveError, compare, fault, slope

CASES = Path(__file__).parent / "cases" / "views"
INVERTER = 2.80


# the comparison, with unequal values in both orders
@pytest.mark.parametrize("cell_slope", [INVERTER * 1.0999, INVERTER * 0.9001, INVERTER * 1.05, INVERTER / 1.05])
def test_within_ten_percent_passes(cell_slope):
    assert fault("lm_mux2_1", cell_slope, "sg13g2_inv_1", INVERTER) is None


@pytest.mark.parametrize("cell_slope, side", [(INVERTER * 1.1001, "weaker"), (INVERTER * 0.8999, "stronger")])
def test_just_past_ten_percent_fails(cell_slope, side):
    found = fault("lm_mux2_1", cell_slope, "sg13g2_inv_1", INVERTER)
    print(found)
    assert found and found.startswith("lm_mux2_1: load slope") and f"10.0 % {side}" in found


def test_order_of_the_two_slopes_matters():
    # the limit is taken from the inverter's slope: 3.25 against 3.0 is 8.3 % slower and 3.0 against 3.25
    # 7.7 % faster, while 3.0 against 2.7 is 11.1 % slower and 2.7 against 3.0 only 10.0 %, so the pair
    # 2.6 and 3.0 is used for a fault in that order
    assert fault("c", 3.25, "inv", 3.0) is None
    assert fault("c", 3.0, "inv", 3.25) is None
    assert "11.1 % weaker" in fault("c", 3.0, "inv", 2.7)
    assert "13.3 % stronger" in fault("c", 2.6, "inv", 3.0)


def test_slope_that_is_not_positive_fails():
    with pytest.raises(DriveError, match="must be positive"):
        fault("c", 0.0, "inv", 2.8)
    with pytest.raises(DriveError, match="must be positive"):
        fault("c", 2.8, "inv", -1.0)


# hand-made Liberty in ps and pF against the kit's sg13g2_inv_1
def test_hand_made_library(capsys):
    rows = compare(["lm_einvn_1", "lm_xor2_1", "lm_mux2_1"], built=CASES / "drive_tt_ps.lib",
                   table={cell: {"drive": "sg13g2_inv_1"} for cell in ("lm_einvn_1", "lm_xor2_1", "lm_mux2_1")})
    slopes = {row[0]: row[1] for row in rows}
    assert slopes == pytest.approx({"lm_einvn_1": 2.95, "lm_xor2_1": 3.40, "lm_mux2_1": 2.30})
    faults = {row[0]: row[4] for row in rows}
    assert faults["lm_einvn_1"] is None
    assert "weaker" in faults["lm_xor2_1"] and "stronger" in faults["lm_mux2_1"]


def test_missing_drive_entry_fails():
    with pytest.raises(DriveError, match="lm_xor2_1 has no drive inverter"):
        compare(["lm_xor2_1"], built=CASES / "drive_tt_ps.lib", table={})


def test_missing_cell_fails():
    with pytest.raises(DriveError, match="no cell lm_saff_1"):
        compare(["lm_saff_1"], built=CASES / "drive_tt_ps.lib", table={"lm_saff_1": {"drive": "sg13g2_inv_1"}})


def test_garbled_liberty_fails():
    with pytest.raises(DriveError, match="garbled.lib"):
        compare(["lm_xor2_1"], built=CASES / "garbled.lib", table={"lm_xor2_1": {"drive": "sg13g2_inv_1"}})


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(DriveError, match="built Liberty .* missing: .*nothing.lib"):
        compare(["lm_xor2_1"], built=tmp_path / "nothing.lib", table={"lm_xor2_1": {"drive": "sg13g2_inv_1"}})


# the kit's own cells: sg13g2_einvn_2 has the drive of sg13g2_inv_1, sg13g2_xor2_1 half of it
def test_kit_cells_against_the_kit_inverter():
    library = liberty.read(spice.kit_liberty("tt"))
    inverter = slope(library, "sg13g2_inv_1", "kit")
    assert 2.6 < inverter < 3.0
    assert fault("sg13g2_einvn_2", slope(library, "sg13g2_einvn_2", "kit"), "sg13g2_inv_1", inverter) is None
    assert "weaker" in fault("sg13g2_xor2_1", slope(library, "sg13g2_xor2_1", "kit"), "sg13g2_inv_1", inverter)


# the built library; it fails while build/lib is missing
MISSES = {}


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=pytest.mark.miss(MISSES[cell])) if cell in MISSES else cell
                                  for cell in views.listed_cells()])
def test_built_cell_matches_its_kit_inverter(cell):
    ((_, cell_slope, inverter, inverter_slope, found),) = compare([cell])
    print(f"{cell}: {cell_slope:.3f} ns/pF, {inverter} {inverter_slope:.3f} ns/pF")
    assert found is None, found
