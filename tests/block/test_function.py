# ============================================================================
# test_function.py  --  core block netlists against a + b + ci
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "block" / "adder8_tb.v"
CASES = ROOT / "tests" / "cases" / "block"
KIT_VERILOG = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog")
PROJECT_MODELS = sorted((ROOT / "views" / "verilog").glob("*.v"))
VECTORS = 1 << 17


def simulate(tmp_path, design, netlist):
    """Run every input vector through the netlist; return (checked, errors, output)."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} must be on PATH"

    # zero-delay run: without -gspecify the models' path delays are ignored
    program = tmp_path / f"{design}.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-s", "adder8_tb", f"-DDUT={design}", "-o", str(program),
         str(BENCH), str(netlist), *map(str, PROJECT_MODELS),
         str(KIT_VERILOG / "sg13g2_stdcell.v"), str(KIT_VERILOG / "sg13g2_udp.v")],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr

    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    found = re.search(r"CHECKED (\d+) ERRORS (\d+)", run.stdout)
    assert found, run.stdout
    return int(found.group(1)), int(found.group(2)), run.stdout


# ----------------------------------------------------------------------------
# netlists
# ----------------------------------------------------------------------------

def test_netlists_match_generator():
    check = subprocess.run([sys.executable, str(ROOT / "block" / "netlist.py"), "--check"],
                           capture_output=True, text=True)
    assert check.returncode == 0, check.stderr


def test_cell_counts():
    text = (ROOT / "block" / "core_first.v").read_text()
    counts = {cell: len(re.findall(rf"^  {cell} ", text, re.M))
              for cell in ("XOR2_TG_X1", "CGEN_X1", "MUX2_TG_X1", "sg13g2_and2_1")}
    assert counts == {"XOR2_TG_X1": 20, "CGEN_X1": 12, "MUX2_TG_X1": 5, "sg13g2_and2_1": 8}

    twin = (ROOT / "block" / "core_first_twin.v").read_text()
    assert not re.search(r"^  (?!sg13g2_)\w+ \w+ \(", twin, re.M)


@pytest.mark.parametrize("design", ["core_first", "core_first_twin"])
def test_adds_every_vector(tmp_path, design):
    checked, errors, output = simulate(tmp_path, design, ROOT / "block" / f"{design}.v")
    assert checked == VECTORS
    assert errors == 0, output


def test_wrong_connection_is_caught(tmp_path):
    netlist = CASES / "core_first_wrong.v"
    assert netlist.read_text().startswith("// Deliberate test bug")
    checked, errors, output = simulate(tmp_path, "core_first", netlist)
    assert checked == VECTORS
    assert errors > 0
    assert "MISMATCH" in output
