# ============================================================================
# test_build_limits.py  --  effort cap and description cuts of plafa build
# ============================================================================

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
PLAFA = ROOT / "plafa" / "target" / "release" / "plafa"
PYTHON = ROOT / ".venv" / "bin" / "python"
CELL = "CGEN_X1"
EFFORT = re.compile(rf"{CELL}: effort (\S+) units over every try against a cap of (\S+)")


def build(tmp_path, name, cap, extra=""):
    """CGEN_X1 held at its 7-site floor, so that it routes in its windows at once."""
    work = tmp_path / name
    cells = work / "cells"
    cells.mkdir(parents=True)
    shutil.copy(ROOT / "cells" / f"{CELL}.cdl", cells)
    description = (ROOT / "cells" / f"{CELL}.toml").read_text()
    description = re.sub(r"(?m)^min_sites\s*=.*\n", "", description)
    description = description.replace("[notes]", f"min_sites = 7\n{extra}\n[notes]")
    (cells / f"{CELL}.toml").write_text(description)
    limits = (ROOT / "solver" / "limits.toml").read_text()
    limits = re.sub(rf"(?m)^{CELL}\s*=.*$", "" if cap is None else f"{CELL} = {cap}", limits)
    (work / "limits.toml").write_text(limits)
    command = [str(PLAFA), "build", CELL, "--cells", str(cells), "--out", str(work / "build"),
               "--limits", str(work / "limits.toml"), "--python", str(PYTHON)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=os.environ)


def test_cap_just_short_fails_and_just_over_passes(tmp_path):
    first = build(tmp_path, "generous", 1000)
    assert first.returncode == 0, first.stderr
    spent = float(EFFORT.search(first.stdout)[1])
    assert spent > 1, f"{CELL} spends {spent} units, too little for a cap one unit short"

    short = build(tmp_path, "short", round(spent - 1, 4))
    assert short.returncode != 0
    assert "effort cap spent" in short.stderr, short.stderr
    assert not (tmp_path / "short" / "build" / "gds" / f"{CELL}.gds").exists()

    over = build(tmp_path, "over", round(spent + 0.5, 4))
    assert over.returncode == 0, over.stderr
    effort, cap = EFFORT.search(over.stdout).groups()
    assert float(effort) == spent and float(cap) == round(spent + 0.5, 4)


def test_cut_naming_no_placement_fails(tmp_path):
    cut = '[[unproved]]\norder = "MP_P/MN_P MP_X/MN_X"\nsites = 6\neffort = 100\nreason = "test"\n'
    result = build(tmp_path, "no_placement", 1000, cut)
    assert result.returncode != 0
    assert "names no placement of CGEN_X1: no device MP_X" in result.stderr, result.stderr


def test_cut_never_reached_fails(tmp_path):
    # a placement of the cell, but at a width below the floor, so the build never meets it
    cut = ('[[unproved]]\norder = "MP_P\'/MN_P\' MP_CI/MN_CI\' MP_G/MN_G MP_O\'/MN_O\'"\n'
           'sites = 6\neffort = 100\nreason = "test"\n')
    result = build(tmp_path, "stale", 1000, cut)
    assert result.returncode != 0
    assert "a placement this build never reached" in result.stderr, result.stderr


def test_cap_missing_fails(tmp_path):
    result = build(tmp_path, "no_cap", None)
    assert result.returncode != 0 and "no effort cap for CGEN_X1" in result.stderr, result.stderr
