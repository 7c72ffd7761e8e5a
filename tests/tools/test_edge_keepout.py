# ============================================================================
# test_edge_keepout.py  --  side keep-out of signal metal in a LEF
# ============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import edge_keepout  # noqa: E402


def lef(x0, x1, layer="Metal1", use="SIGNAL", owner="PIN A"):
    body = f"    USE {use} ;\n    PORT\n" if owner.startswith("PIN") else ""
    end = f"    END\n  END {owner.split()[1]}\n" if owner.startswith("PIN") else "  END\n"
    return (f"MACRO X\n  CLASS CORE ;\n  SIZE 1.44 BY 3.78 ;\n  {owner}\n{body}"
            f"      LAYER {layer} ;\n        RECT {x0} 1 {x1} 1.16 ;\n{end}END X\n")


def found(text):
    return edge_keepout.violations(edge_keepout.read_lef(text, "t.lef"))


@pytest.mark.parametrize("layer,keep", [("Metal1", 0.09), ("Metal2", 0.105)])
def test_left_side_at_and_past_limit(layer, keep):
    assert found(lef(keep, 0.6, layer)) == []
    assert len(found(lef(round(keep - 0.005, 3), 0.6, layer))) == 1


@pytest.mark.parametrize("layer,keep", [("Metal1", 0.09), ("Metal2", 0.105)])
def test_right_side_at_and_past_limit(layer, keep):
    assert found(lef(0.6, round(1.44 - keep, 3), layer)) == []
    assert len(found(lef(0.6, round(1.44 - keep + 0.005, 3), layer))) == 1


def test_obstruction_judged_and_supply_not():
    assert len(found(lef(0.0, 0.6, owner="OBS"))) == 1
    assert found(lef(0.0, 1.44, use="POWER", owner="PIN VDD")) == []


def test_garbled_and_missing_fail(tmp_path):
    with pytest.raises(edge_keepout.LefError):
        found(lef(0.1, 0.6).replace("RECT 0.1", "RECT zero"))
    with pytest.raises(edge_keepout.LefError):
        found("MACRO X\n  SIZE 1 BY 3.78 ;\n  WIDGET ;\nEND X\n")
    with pytest.raises(edge_keepout.LefError):
        found("")
    run = subprocess.run([sys.executable, str(ROOT / "tools/edge_keepout.py"), str(tmp_path / "none.lef")],
                         capture_output=True, text=True)
    assert run.returncode == 2 and "none.lef" in run.stderr
