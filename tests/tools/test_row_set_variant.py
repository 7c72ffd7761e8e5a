# ============================================================================
# test_row_set_variant.py  --  a cell's variant in the other row set
# ============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import row_set_variant  # noqa: E402

FIRST_LINE = ("INV_X1: first row set, Metal1 rows [630, 970, 1310, 1650, 1990, 2330, 2670, 3150] nm, "
              "pads on rows 2 and 4, NMOS up to 610 nm, PMOS up to 1090 nm\n")
LIMITS = {"nmos": 610, "pmos": 1090}
KIT = {"nmos": 740, "pmos": 1120}

CDL = """\
* INV_X1.cdl
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN_A Y A VSS VSS sg13_lv_nmos w=610n l=130n m=1 ng=1
MN_B Y A VSS VSS sg13_lv_nmos w=420n l=130n m=1 ng=1
MP_A Y A VDD VDD sg13_lv_pmos w=1.09u l=130n m=1 ng=1
MP_B Y A VDD VDD sg13_lv_pmos w=840n l=130n m=1 ng=1
.ENDS
"""

DESCRIPTION = """\
name     = "INV_X1"
inputs   = ["A"]
outputs  = ["Y"]
retries  = 2
row_set  = "first"      # rows of the channel

m2_horizontal = 3

# cut because its whole grid ran out
[[unproved]]
order  = "MP_A/MN_A MP_B/MN_B"
sites  = 4
effort = 10.0
reason = "no answer"

[[unproved]]
order  = "MP_B/MN_B MP_A/MN_A"
sites  = 4
effort = 11.0
reason = "no answer"

[notes]
kept = "yes"
"""


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "row_set_variant.py"), *map(str, args)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

def test_device_at_limit_moves_to_kit_width():
    text, moved = row_set_variant.variant_cdl(CDL, LIMITS, KIT)
    assert "MN_A Y A VSS VSS sg13_lv_nmos w=740n l=130n" in text
    assert "MP_A Y A VDD VDD sg13_lv_pmos w=1120n l=130n" in text
    assert moved == [("MN_A", 610, 740), ("MP_A", 1090, 1120)]


def test_device_under_limit_stays():
    text, _ = row_set_variant.variant_cdl(CDL, LIMITS, KIT)
    assert "MN_B Y A VSS VSS sg13_lv_nmos w=420n l=130n" in text
    assert "MP_B Y A VDD VDD sg13_lv_pmos w=840n l=130n" in text
    assert text.count("\n") == CDL.count("\n")


def test_garbled_cdl_line_fails():
    garbled = CDL.replace("MN_B Y A VSS VSS sg13_lv_nmos w=420n", "MN_B Y A VSS sg13_lv_nmos")
    with pytest.raises(row_set_variant.VariantError, match="not a device line"):
        row_set_variant.variant_cdl(garbled, LIMITS, KIT)


def test_width_without_unit_fails():
    with pytest.raises(row_set_variant.VariantError, match="exactly one w="):
        row_set_variant.variant_cdl(CDL.replace("w=420n", "w=420"), LIMITS, KIT)


def test_device_over_limit_fails():
    with pytest.raises(row_set_variant.VariantError, match="over its strip"):
        row_set_variant.variant_cdl(CDL.replace("w=420n", "w=700n"), LIMITS, KIT)


# ----------------------------------------------------------------------------
# Log and description
# ----------------------------------------------------------------------------

def test_strip_limits_from_row_set_line():
    log = "INV_X1: placement model 10 variables, 20 rows (attempt 0)\n" + FIRST_LINE
    assert row_set_variant.strip_limits(log, "INV_X1") == ("first", 610, 1090)


def test_log_without_row_set_line_fails():
    with pytest.raises(row_set_variant.VariantError, match="no row-set line"):
        row_set_variant.strip_limits("INV_X1: placement model 10 variables, 20 rows (attempt 0)\n", "INV_X1")


def test_row_set_line_of_another_cell_fails():
    with pytest.raises(row_set_variant.VariantError, match="no row-set line"):
        row_set_variant.strip_limits(FIRST_LINE.replace("INV_X1", "NAND_X1"), "INV_X1")


def test_description_switches_set_and_drops_cuts():
    text = row_set_variant.variant_description(DESCRIPTION, "second")
    parsed = tomllib.loads(text)
    assert parsed["row_set"] == "second"
    assert "unproved" not in parsed
    assert parsed["notes"] == {"kept": "yes"} and parsed["m2_horizontal"] == 3 and parsed["retries"] == 2
    assert "cut because" not in text
    assert 'row_set  = "second"     # rows of the channel' in text


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def write_cell(folder, log_text):
    cells = folder / "cells"
    cells.mkdir()
    (cells / "INV_X1.cdl").write_text(CDL)
    (cells / "INV_X1.toml").write_text(DESCRIPTION)
    (folder / "INV_X1.log").write_text(log_text)
    (folder / "template.toml").write_text("[devices]\nnmos_width = 740\npmos_width = 1120\n")
    return ["INV_X1", "--cells", cells, "--log", folder / "INV_X1.log", "--template", folder / "template.toml",
            "--out", folder / "out"]


def test_command_writes_both_files(tmp_path):
    result = run(*write_cell(tmp_path, FIRST_LINE))
    assert result.returncode == 0, result.stderr
    cdl = (tmp_path / "out" / "INV_X1.cdl").read_text()
    assert cdl.startswith("* variant in the second row set, written by tools/row_set_variant.py")
    assert "w=740n" in cdl and "w=1120n" in cdl
    assert tomllib.loads((tmp_path / "out" / "INV_X1.toml").read_text())["row_set"] == "second"


def test_command_fails_on_log_without_row_set_line(tmp_path):
    result = run(*write_cell(tmp_path, "INV_X1: placement model 10 variables, 20 rows (attempt 0)\n"))
    assert result.returncode != 0
    assert "no row-set line" in result.stderr
    assert not (tmp_path / "out").exists()


def test_command_fails_on_log_of_other_set(tmp_path):
    result = run(*write_cell(tmp_path, FIRST_LINE.replace("first row set", "second row set")))
    assert result.returncode != 0
    assert "built in the second set" in result.stderr
