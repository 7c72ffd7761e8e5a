# ============================================================================
# spice.py  --  ngspice batch runs and their measurements
# ============================================================================

import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path


class SpiceError(Exception):
    pass


# Step control. trtol 1 left a 38 ps output slew under a 1.26 ns input ramp
# 2 ps long (XOR2_TG_X1, slow corner), because the output switches fast in the
# middle of a slow ramp; trtol 0.15 brings it within 0.5 ps of a 1 ps step run.
OPTIONS = "reltol=1e-4 trtol=0.15"

# A 1 ns ceiling instead of 0.1 ns saved 29% of a table deck and moved no
# crossing by more than 1.6 ps, at a 2 ns output slew.
STEP_CEILING_NS = 1.0

PROCESS_LIBRARY = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

RESULT = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise SpiceError(f"no kit at {kit}")
    return kit


def header(title, corner, netlist):
    if corner.process not in PROCESS_LIBRARY:
        raise SpiceError(f"corner {corner.name}: unknown process {corner.process!r}")
    netlist = Path(netlist)
    if not netlist.exists():
        raise SpiceError(f"no netlist {netlist}")
    return [
        f"* {title}",
        f".lib cornerMOSlv.lib {PROCESS_LIBRARY[corner.process]}",
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
    ]


def spiceinit(folder):
    """The kit's model search path and OSDI devices, one thread."""
    source = kit_root() / "libs.tech/ngspice/.spiceinit"
    if not source.exists():
        raise SpiceError(f"no {source}")
    (folder / ".spiceinit").write_text("set num_threads=1\n" + source.read_text())


# ----------------------------------------------------------------------------
# Running one deck
# ----------------------------------------------------------------------------

@dataclass
class Run:
    values: dict
    wall: float
    core: float


def parse(text, expected):
    """Every expected measurement, each once and numeric; anything else fails."""
    values = {}
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE):
            raise SpiceError(f"ngspice reports: {line.strip()}")
        match = RESULT.match(line)
        if not match or match.group(1) not in expected:
            continue
        name, value = match.groups()
        if not NUMBER.match(value):
            raise SpiceError(f"measurement {name} is {value!r}")
        if name in values:
            raise SpiceError(f"measurement {name} printed twice")
        values[name] = float(value)
    missing = [name for name in expected if name not in values]
    if missing:
        raise SpiceError(f"{len(missing)} measurements missing, first {missing[0]}")
    return values


def run(lines, folder, expected, program="ngspice"):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spiceinit(folder)
    (folder / "deck.sp").write_text("\n".join(lines) + "\n.end\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    start = time.monotonic()
    with open(folder / "output.txt", "w") as output:
        try:
            process = subprocess.Popen([program, "-b", "deck.sp"], cwd=folder, stdout=output,
                                       stderr=subprocess.STDOUT, env=environment)
        except FileNotFoundError:
            raise SpiceError(f"{program} is not installed")
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.monotonic() - start
    text = (folder / "output.txt").read_text(errors="replace")
    if process.returncode != 0:
        raise SpiceError(f"{folder}: ngspice exited {process.returncode}")
    try:
        values = parse(text, expected)
    except SpiceError as error:
        raise SpiceError(f"{folder}: {error}")
    return Run(values, wall, usage.ru_utime + usage.ru_stime)
