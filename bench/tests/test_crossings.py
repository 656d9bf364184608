# ------------------------------------------------------------------------------
# test_crossings.py    crossing header made from a run folder's header
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "tools"))
import crossings  # noqa: E402

KIT = "/opt/pdk/sky130A/libs.tech/combined"
TT = f"""* tt
.include {KIT}/continuous/parameters_fet_tt.spice
.include {KIT}/continuous/parameters_res_nom.spice
.include {KIT}/continuous/parameters_cap_nom.spice
.include {KIT}/continuous/models_fet.spice
.include {KIT}/corners/tt.spice
.include {KIT}/corners/tt/specialized_cells.spice
.include {KIT}/rescap/res_typical__cap_typical.spice
.include {KIT}/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
"""


def test_every_item_changed():
    text = crossings.crossing_header(TT, "ss", -40, 1.71, "high")
    for piece in ("parameters_fet_ss", "parameters_res_high", "parameters_cap_high", "corners/ss.spice",
                  "corners/ss/specialized_cells", "res_high__cap_high.spice", "res_high__cap_high__lin",
                  ".temp -40\n", ".param vdd=1.71\n"):
        assert piece in text
    assert "tt.spice" not in text and "typical" not in text and "nom" not in text


def test_back_and_forth():
    low = crossings.crossing_header(TT, "ff", 125, 1.71, "low")
    assert "res_low__cap_low" in low and ".temp 125\n" in low
    assert crossings.crossing_header(low, "tt", 27, 1.8, "typical") == TT


@pytest.mark.parametrize("cut", [".temp 27\n", ".param vdd=1.8\n", f".include {KIT}/corners/tt.spice\n"])
def test_missing_item_fails(cut):
    with pytest.raises(ValueError):
        crossings.crossing_header(TT.replace(cut, ""), "ss", -40, 1.71, "high")


def test_twice_fails():
    with pytest.raises(ValueError):
        crossings.crossing_header(TT + ".temp 27\n", "ss", -40, 1.71, "high")
