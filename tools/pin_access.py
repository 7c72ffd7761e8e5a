#!/usr/bin/env python3
# ============================================================================
# pin_access.py  --  OpenROAD pin access of cell LEFs
# ============================================================================
#
# Every macro of the given LEFs is placed in every flip in a small design and
# run through the detailed router's pin_access on one thread. OpenROAD stops
# a unique instance at its first pin without an access point (DRT-0073), so
# the run is repeated with the failed pins left open until it completes or
# the round limit is reached.

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TCL = ROOT / "tools" / "pin_access.tcl"
TRACKS = ROOT / "tech" / "make_tracks.tcl"
TEMPLATE = ROOT / "tech" / "sg13g2_template.toml"
KIT_LEF_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2" / "config.mk"

INSTANCE = re.compile(r"^pin_access: instance (\S+) cell (\S+) orient (\S+)$")
NO_ACCESS = re.compile(r"\[ERROR DRT-0073\] No access point for (\S+)/([^/\s]+?)(?: \((\S+)\))?\.\s*$")
NO_PORT_ACCESS = re.compile(r"\[ERROR DRT-0074\]")
FINISHED = "[INFO DRT-0166] Complete pin access."
NOTHING_LEFT = "pin_access: no signal pins left to check"
ERROR = re.compile(r"\[ERROR (\w+-\d+)\]")
ORIENTS = ("R0", "MY", "MX", "R180")


class SetupError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def macros(path):
    """Macro names of a LEF; OpenROAD itself judges the rest of the file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SetupError(f"cannot read {path}: {error.strerror}")
    text = re.sub(r"PROPERTYDEFINITIONS.*?END\s+PROPERTYDEFINITIONS", "", text, flags=re.S)
    names = re.findall(r"^\s*MACRO\s+(\S+)", text, flags=re.M)
    if not names:
        raise SetupError(f"{path}: no MACRO")
    return names


def routing_layers(config=PLATFORM):
    """Signal layer range of the block flow, from the platform's config.mk."""
    try:
        text = Path(config).read_text()
    except OSError as error:
        raise SetupError(f"cannot read {config}: {error.strerror}")
    found = {}
    for name in ("MIN_ROUTING_LAYER", "MAX_ROUTING_LAYER"):
        match = re.search(rf"^\s*export\s+{name}\s*\??=\s*(\S+)", text, flags=re.M)
        if not match:
            raise SetupError(f"{config}: no {name}")
        found[name] = match.group(1)
    return f"{found['MIN_ROUTING_LAYER']}-{found['MAX_ROUTING_LAYER']}"


def site_lef(folder):
    """A LEF holding only the row site, for runs without the kit's cell LEF."""
    with open(TEMPLATE, "rb") as handle:
        site = tomllib.load(handle)["site"]
    path = Path(folder) / "site.lef"
    path.write_text(f"VERSION 5.8 ;\nSITE {site['name']}\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                    f"  SIZE {site['width'] / 1000} BY {site['height'] / 1000} ;\nEND {site['name']}\n"
                    f"END LIBRARY\n")
    return path


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def parse_log(text):
    """Instances, cell pins without access, other errors, and whether the step finished."""
    instances, failures, errors, ports = {}, [], [], []
    finished = empty = False
    for line in text.splitlines():
        line = line.strip()
        if match := INSTANCE.match(line):
            instances[match.group(1)] = (match.group(2), match.group(3))
        elif match := NO_ACCESS.search(line):
            instance, pin = match.group(1), match.group(2)
            cell, orient = instances.get(instance, (match.group(3) or "?", "?"))
            failures.append((cell, orient, pin, instance))
        elif NO_PORT_ACCESS.search(line):
            # the ports are the harness's own, placed on the die edge, so a
            # port without access is no fault of the cell
            ports.append(line)
        elif line == FINISHED:
            finished = True
        elif line == NOTHING_LEFT:
            empty = True
        elif match := ERROR.search(line):
            errors.append(line)
    return {"instances": instances, "failures": failures, "errors": errors, "finished": finished, "empty": empty,
            "ports": ports}


def verdict(text, returncode, retry=False):
    """Problem with a run as a sentence, or None for a clean, finished run.

    A retry may find every failed pin left open and nothing to run.
    """
    if text is None or not text.strip():
        return "no log"
    log = parse_log(text)
    if log["failures"]:
        return "no access point"
    if log["errors"]:
        return f"error: {log['errors'][0]}"
    if returncode != 0 and log["ports"]:
        return f"openroad stopped on a port of the test design: {log['ports'][0]}"
    if returncode != 0:
        return f"openroad exit status {returncode}"
    if log["empty"]:
        return None if retry else "no signal pins"
    if not log["finished"]:
        return "log ends before pin access completed"
    return None


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_round(cell, lefs, layers, skipped, log_path, timeout, orients):
    env = dict(os.environ)
    env.update({
        "PLAFA_PA_CELL": cell,
        "PLAFA_PA_LEFS": " ".join(str(lef) for lef in lefs),
        "PLAFA_PA_TRACKS": str(TRACKS),
        "PLAFA_PA_LAYERS": layers,
        "PLAFA_PA_SKIP": " ".join(f"{orient}:{pin}" for orient, pin in sorted(skipped)),
        "PLAFA_PA_ORIENTS": " ".join(orients),
        "OMP_NUM_THREADS": "1",
    })
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TCL)]
    try:
        with open(log_path, "w") as log:
            done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env, timeout=timeout)
        returncode = done.returncode
    except subprocess.TimeoutExpired:
        returncode = "timeout"
    try:
        text = Path(log_path).read_text()
    except OSError:
        text = None
    return text, returncode


def check_cell(cell, lefs, layers, folder, rounds, timeout, orients=ORIENTS):
    """Failed (orientation, pin) pairs of one cell, what broke the run if anything, runs and seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    result = {"failed": [], "problem": None, "note": None, "runs": 0}
    skipped = set()
    start = time.monotonic()
    for number in range(rounds):
        log_path = folder / f"round{number}.log"
        text, returncode = run_round(cell, lefs, layers, skipped, log_path, timeout, orients)
        result["runs"] = number + 1
        result["seconds"] = time.monotonic() - start
        problem = verdict(text, returncode, retry=number > 0)
        if problem is None:
            return result
        if problem != "no access point":
            result["problem"] = f"{problem} (log {log_path})"
            return result

        fresh = []
        for found, orient, pin, instance in parse_log(text)["failures"]:
            if found != cell or (orient, pin) in skipped:
                result["problem"] = f"unexpected DRT-0073 on {instance}/{pin} (log {log_path})"
                return result
            if (orient, pin) not in fresh:
                fresh.append((orient, pin))
        result["failed"] += fresh
        skipped |= set(fresh)
    result["note"] = f"stopped after {rounds} runs, later pins not checked"
    return result


def main():
    parser = argparse.ArgumentParser(description="Run OpenROAD pin access on every cell of the given LEFs.")
    parser.add_argument("lef", nargs="+", help="project cell LEF")
    parser.add_argument("--tech-lef", default=str(KIT_LEF_DIR / "sg13g2_tech.lef"))
    parser.add_argument("--kit-lef", default=str(KIT_LEF_DIR / "sg13g2_stdcell.lef"),
                        help="kit cell LEF, read first (its site is used)")
    parser.add_argument("--no-kit-lef", action="store_true", help="read no kit cell LEF, write the site instead")
    parser.add_argument("--rounds", type=int, default=0,
                        help="most openroad runs per cell (default: one more than its signal pins x 4)")
    parser.add_argument("--orient", action="append", choices=ORIENTS,
                        help="check only this flip (repeatable); the others stay as neighbours")
    parser.add_argument("--work", default=str(ROOT / "build" / "access" / "pin_access"))
    parser.add_argument("--timeout", type=float, default=600, help="seconds per openroad run")
    args = parser.parse_args()

    try:
        if shutil.which("openroad") is None:
            raise SetupError("openroad is not on PATH")
        for path in (TCL, TRACKS):
            if not path.is_file():
                raise SetupError(f"missing {path}")
        layers = routing_layers()
        work = Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        libraries = [Path(args.tech_lef)]
        libraries.append(site_lef(work) if args.no_kit_lef else Path(args.kit_lef))
        for path in libraries:
            if not path.is_file():
                raise SetupError(f"missing {path}")
        cells = []
        for path in args.lef:
            cells += [(name, Path(path).resolve()) for name in macros(path)]
    except SetupError as error:
        print(f"pin_access: {error}", file=sys.stderr)
        return 2

    lefs = [path.resolve() for path in libraries] + sorted({path for _, path in cells})
    broken = bad = 0
    print(f"{'cell':<14} {'orient':<6} {'pin':<6} result")
    for cell, path in cells:
        pins = len(re.findall(r"^\s*USE\s+SIGNAL", path.read_text(), flags=re.M))
        rounds = args.rounds or 4 * pins + 1
        result = check_cell(cell, lefs, layers, work / cell, rounds, args.timeout, args.orient or ORIENTS)
        for orient, pin in result["failed"]:
            print(f"{cell:<14} {orient:<6} {pin:<6} DRT-0073 no access point")
        for remark in (result["problem"], result["note"]):
            if remark:
                print(f"{cell:<14} {'-':<6} {'-':<6} {remark}")
        failed = bool(result["failed"] or result["problem"])
        print(f"{cell:<14} {'all':<6} {'-':<6} {'fail' if failed else 'pass'}, "
              f"{result['runs']} runs, {result['seconds']:.1f} s")
        broken += result["problem"] is not None
        bad += bool(result["failed"])
    print(f"pin_access: {len(cells)} cells, {bad} with pins lacking access, {broken} runs broken")
    if broken:
        return 2
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
