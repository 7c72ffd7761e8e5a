# ============================================================================
# test_extract_template.py  --  row template extractor against the kit
# ============================================================================

import os
import subprocess
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = "tech/extract_template.py"
TEMPLATE = ROOT / "tech" / "sg13g2_template.toml"
TRACKS = ROOT / "tech" / "make_tracks.tcl"

# The script needs the klayout module, which only $PYTHON_EXE has, so it always runs as a subprocess.
MOVE_WELL = """
import sys
import klayout.db as db
source, target, cell, layer, datatype = sys.argv[1:]
layout = db.Layout()
layout.read(source)
index = layout.find_layer(int(layer), int(datatype))
bounds = layout.cell(cell).bbox_per_layer(index)
layout.cell(cell).shapes(index).insert(db.Box(bounds.left, bounds.top, bounds.right, bounds.top + 30))
layout.write(target)
"""


def environment(name):
    value = os.environ.get(name)
    assert value, f"{name} is not set"
    return value


def kit(*parts):
    return Path(environment("PDK_ROOT"), "ihp-sg13g2", *parts)


def extract(folder, *options):
    out = folder / "template.toml"
    tracks = folder / "make_tracks.tcl"
    result = subprocess.run(
        [environment("PYTHON_EXE"), SCRIPT, "--out", str(out), "--tracks-out", str(tracks), *options],
        cwd=ROOT, capture_output=True, text=True)
    return result, out, tracks


def expect_failure(folder, *options):
    result, out, tracks = extract(folder, *options)
    assert result.returncode != 0, result.stdout
    assert not out.exists() and not tracks.exists()
    return result.stderr


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    result, out, tracks = extract(tmp_path_factory.mktemp("kit"))
    assert result.returncode == 0, result.stderr
    return out, tracks


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

def test_kit_matches_committed(generated):
    out, tracks = generated
    assert out.read_bytes() == TEMPLATE.read_bytes()
    assert tracks.read_bytes() == TRACKS.read_bytes()


def test_tracks_pitches(generated):
    pitches = {}
    for line in generated[1].read_text().splitlines():
        words = line.split()
        if words and words[0] == "make_tracks":
            pitches[words[1]] = (words[words.index("-x_pitch") + 1], words[words.index("-y_pitch") + 1])
    assert pitches["Metal1"] == ("0.42", "0.42")
    assert pitches["Metal2"] == ("0.48", "0.48")


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    absent = tmp_path / "absent.gds"
    message = expect_failure(tmp_path, "--gds", str(absent))
    assert str(absent) in message


def test_disagreeing_cells(tmp_path):
    well = tomllib.loads(TEMPLATE.read_text())["layers"]["NWell"]
    moved = tmp_path / "moved.gds"
    subprocess.run(
        [environment("PYTHON_EXE"), "-c", MOVE_WELL,
         str(kit("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds")), str(moved),
         "sg13g2_nand2_1", str(well[0]), str(well[1])],
        check=True)

    message = expect_failure(tmp_path, "--gds", str(moved), "--cells", "sg13g2_inv_1", "sg13g2_nand2_1")
    assert "nwell.y" in message
    assert "sg13g2_inv_1" in message and "sg13g2_nand2_1" in message
    assert "4200" in message


def test_missing_layer(tmp_path):
    folder = kit("libs.tech", "klayout", "tech")
    layer_map = tmp_path / "no_metal2.map"
    layer_map.write_text("".join(line for line in (folder / "sg13g2.map").read_text().splitlines(True)
                                 if "Metal2" not in line))

    tree = ElementTree.parse(folder / "sg13g2.lyp")
    root = tree.getroot()
    for properties in root.findall("properties"):
        if (properties.findtext("name") or "").startswith("Metal2."):
            root.remove(properties)
    properties_file = tmp_path / "no_metal2.lyp"
    tree.write(properties_file)

    message = expect_failure(tmp_path, "--layer-map", str(layer_map), "--layer-props", str(properties_file))
    assert "Metal2" in message
