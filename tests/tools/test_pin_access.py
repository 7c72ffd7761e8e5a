# ============================================================================
# test_pin_access.py  --  OpenROAD pin access of cell LEFs
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "access"
sys.path.insert(0, str(ROOT / "tools"))
import pin_access  # noqa: E402

def run(tmp_path, *args, env=None):
    command = [sys.executable, str(ROOT / "tools" / "pin_access.py"), *map(str, args), "--work", str(tmp_path)]
    return subprocess.run(command, capture_output=True, text=True, env=env)


# ----------------------------------------------------------------------------
# Log parser
# ----------------------------------------------------------------------------

HEAD = """\
pin_access: instance u0_0 cell XOR2_TG_X1 orient R0
pin_access: instance u0_2 cell XOR2_TG_X1 orient MY
[INFO DRT-0164] Number of unique instances = 4.
[INFO DRT-0165] Start pin access.
"""
DONE = """\
[INFO DRT-0078]   Complete 24 pins.
[INFO DRT-0166] Complete pin access.
pin_access: finished
"""


def test_cell_pin_without_access_fails():
    text = HEAD + "[ERROR DRT-0073] No access point for u0_2/A (XOR2_TG_X1).\nError: pin_access.tcl, 118 DRT-0073\n"
    log = pin_access.parse_log(text)
    assert log["failures"] == [("XOR2_TG_X1", "MY", "A", "u0_2")]
    assert pin_access.verdict(text, 1) == "no access point"


def test_port_without_access_is_not_the_cell():
    text = HEAD + "[ERROR DRT-0074] No access point for PIN/n_u0_0_B.\n" + DONE
    assert pin_access.parse_log(text)["failures"] == []
    assert pin_access.verdict(text, 0) is None
    stopped = HEAD + "[ERROR DRT-0074] No access point for PIN/n_u0_0_B.\n"
    assert pin_access.verdict(stopped, 1).startswith("openroad stopped on a port")


def test_truncated_or_broken_log_fails():
    assert pin_access.verdict(HEAD, 0) == "log ends before pin access completed"
    assert pin_access.verdict(HEAD + DONE, 139) == "openroad exit status 139"
    assert pin_access.verdict("", 0) == "no log"
    assert pin_access.verdict(None, 0) == "no log"
    assert pin_access.verdict(HEAD + "[ERROR ODB-0292] LEF data from x.lef is discarded due to errors\n", 1) \
        .startswith("error: ")


def test_retry_with_every_pin_open_completes():
    text = HEAD + pin_access.NOTHING_LEFT + "\n"
    assert pin_access.verdict(text, 0, retry=True) is None
    assert pin_access.verdict(text, 0) == "no signal pins"


def test_routing_layers_from_platform():
    assert pin_access.routing_layers() == "Metal2-Metal5"


# ----------------------------------------------------------------------------
# OpenROAD runs
# ----------------------------------------------------------------------------

def test_first_form_xor_blocks_pin_a(tmp_path):
    # the cell as built before access points; one flip and one run, because
    # OpenROAD spends about 7 s per flip on the blocked pin
    result = run(tmp_path, CASES / "xor2_tg_x1_first_form.lef", "--orient", "R0", "--rounds", "1")
    assert result.returncode == 1, result.stdout + result.stderr
    assert "XOR2_TG_X1     R0     A      DRT-0073" in result.stdout
    assert "later pins not checked" in result.stdout


@pytest.mark.parametrize("kit", [[], ["--no-kit-lef"]])
def test_accessible_cell_passes(tmp_path, kit):
    result = run(tmp_path, CASES / "clear.lef", *kit)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "PA_CLEAR       all    -      pass" in result.stdout


def test_metal2_obstruction_over_pin_fails(tmp_path):
    result = run(tmp_path, CASES / "blocked.lef")
    assert result.returncode == 1, result.stdout + result.stderr
    lines = [line.split() for line in result.stdout.splitlines() if "DRT-0073" in line]
    assert sorted(line[1] for line in lines) == ["MX", "MY", "R0", "R180"]
    assert {line[2] for line in lines} == {"A"}


def test_garbled_lef_fails(tmp_path):
    result = run(tmp_path, CASES / "garbled.lef")
    assert result.returncode == 2
    assert "ODB-0292" in result.stdout


def test_missing_lef_or_tool_fails(tmp_path):
    result = run(tmp_path, CASES / "missing.lef")
    assert result.returncode == 2 and "missing.lef" in result.stderr
    result = run(tmp_path, CASES / "clear.lef", env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode == 2 and "openroad" in result.stderr
