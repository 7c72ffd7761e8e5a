# ============================================================================
# test_access_tracks.py  --  Metal2 access tracks counted from a LEF
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "access"
sys.path.insert(0, str(ROOT / "tools"))
import access_tracks  # noqa: E402


@pytest.fixture(scope="module")
def rules():
    return access_tracks.Rules(access_tracks.default_rule_file())


def tracks(name, rules):
    cells = access_tracks.read_lef((CASES / name).read_text(), name)
    return {cell: access_tracks.cell_tracks(cells[cell], rules) for cell in cells}


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "access_tracks.py"), *map(str, args)],
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Rule values
# ----------------------------------------------------------------------------

def test_via_footprints_follow_plafa(rules):
    assert rules["M1.b"] == 180 and rules["M2.b"] == 210 and rules["grid"] == 5
    assert rules.via_pad_m1 == (145, 105)
    assert rules.via_pad_m2 == (100, 145)
    assert rules.run == 600


def test_spacing_is_euclidean_and_inclusive():
    pad = (0, 0, 100, 100)
    assert access_tracks.clear(pad, (226, 268, 300, 400), 210)
    assert not access_tracks.clear(pad, (225, 268, 300, 400), 210)
    assert access_tracks.clear(pad, (310, 0, 400, 100), 210)
    assert not access_tracks.clear(pad, (305, 0, 400, 100), 210)


# ----------------------------------------------------------------------------
# Access tracks
# ----------------------------------------------------------------------------

def test_two_tracks_pass_and_one_short_fails():
    two = run(CASES / "two_tracks.lef")
    assert two.returncode == 0, two.stdout + two.stderr
    assert "TWO            A           2  0.48 0.96" in two.stdout
    one = run(CASES / "one_track.lef")
    assert one.returncode == 1 and "short" in one.stdout
    assert run(CASES / "one_track.lef", "--need", "1").returncode == 0


def test_foreign_metal2_at_rule_keeps_track(rules):
    found = tracks("metal2_space.lef", rules)
    assert found["M2_AT"]["A"] == [480, 960]
    assert found["M2_NEAR"]["A"] == [480]


def test_foreign_metal1_at_rule_keeps_track(rules):
    found = tracks("metal1_space.lef", rules)
    assert found["M1_AT"]["A"] == [480, 960]
    assert found["M1_NEAR"]["A"] == [480]


def test_own_metal2_is_no_obstacle(rules):
    found = tracks("own_metal2.lef", rules)
    assert found["OWN"]["A"] == [480, 960]
    assert found["OTHER"]["A"] == [480]


def test_run_needs_one_open_direction(rules):
    found = tracks("run.lef", rules)
    assert found["RUN_BOTH"]["A"] == [480]
    assert found["RUN_UP"]["A"] == [480, 960]
    assert found["RUN_DOWN"]["A"] == [480, 960]

    # the pad alone fits between the two blocks, so the run decides
    rules.run = 0
    try:
        assert tracks("run.lef", rules)["RUN_BOTH"]["A"] == [480, 960]
    finally:
        rules.run = 3 * rules["M2.a"]


def test_fewest_pin_first_and_last(rules):
    found = tracks("fewest.lef", rules)
    assert access_tracks.fewest(found["FEWEST_FIRST"]) == (1, ["A"])
    assert access_tracks.fewest(found["FEWEST_LAST"]) == (1, ["C"])
    table = run(CASES / "fewest.lef").stdout
    assert "FEWEST_FIRST   fewest      1  A" in table
    assert "FEWEST_LAST    fewest      1  C" in table


# ----------------------------------------------------------------------------
# Inputs that cannot be checked
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name,message", [
    ("missing.lef", "missing.lef"),
    ("garbled.lef", "not a number: zero"),
    ("no_metal1.lef", "has no Metal1"),
])
def test_unreadable_lef_exits_2(name, message):
    result = run(CASES / name)
    assert result.returncode == 2 and message in result.stderr


@pytest.mark.parametrize("edit,message", [
    (("  SIZE 1.44 BY 3.78 ;\n", ""), "has no SIZE"),
    (("LAYER Metal1 ;\n        RECT 0.3", "LAYER Metal3 ;\n        RECT 0.3"), "unknown layer Metal3"),
    (("USE SIGNAL ;", "USE SIGNAL ;\n    WIDGET ;"), "unexpected line"),
    (("END TWO\n\nEND LIBRARY\n", ""), "has no END"),
])
def test_bad_lines_raise(edit, message):
    text = (CASES / "two_tracks.lef").read_text()
    assert edit[0] in text
    with pytest.raises(access_tracks.LefError, match=message):
        access_tracks.read_lef(text.replace(edit[0], edit[1], 1), "t.lef")


def test_missing_rule_table_exits_2(tmp_path):
    result = run(CASES / "two_tracks.lef", "--rules", tmp_path / "none.json")
    assert result.returncode == 2 and "none.json" in result.stderr
