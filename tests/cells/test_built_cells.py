# ============================================================================
# test_built_cells.py  --  checks of the cells that make built
# ============================================================================

import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = tomllib.loads((ROOT / "signoff/core.toml").read_text())["library"]["cells"]


def test_signal_metal_clear_of_sides():
    # a LEF that make did not build fails here, it is never skipped
    lefs = [str(ROOT / "build/lef" / f"{cell}.lef") for cell in CELLS]
    run = subprocess.run([sys.executable, str(ROOT / "tools/edge_keepout.py"), *lefs],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
