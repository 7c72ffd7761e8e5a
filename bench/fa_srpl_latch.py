#!/usr/bin/env python3
# ============================================================================
# fa_srpl_latch.py  --  FA_SRPL_X1 latch width sweep with ngspice
# ============================================================================

import argparse
import bisect
import json
import os
import re
import shutil
import string
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "char"))
import spice                                      # noqa: E402

TEMPLATE = ROOT / "bench/fa_srpl_latch.sp"
CELL = ROOT / "cells/FA_SRPL_X1.cdl"
KIT = ROOT / "signoff/kit.toml"
LIMITS = ROOT / "signoff/core.limits.toml"
DRIVER = "sg13g2_inv_1"

# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

# second row set: every NMOS outside the latch at the kit's X1 width
ROW_NMOS_UM = 0.74
LATCH_PMOS_UM = 0.40
NMOS_WIDTHS_UM = [0.15, 0.22, 0.30, 0.40, 0.50, 0.64, 0.74]
CHOSEN_NMOS_UM = 0.30
PMOS_WIDTHS_UM = [0.30, 0.50, 0.74]
SWEEP_CORNERS = ["slow_1p08V_125C", "typ_1p20V_25C"]
PMOS_CORNER = "slow_1p08V_125C"
MAX_JOBS = 3

# ----------------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------------

VECTOR_NS = 5.0
RAMP_NS = 0.1
READ_BEFORE_NS = 0.1
STEP_NS = 0.01
LOAD_FF = 3.0

INPUTS = ["a", "b", "ci"]
OUTPUTS = ["s", "s_n", "co"]
PINS = ["a", "a_n", "b", "b_n", "ci", "ci_n"]
WAVES = ["time"] + [f"v({pin})" for pin in PINS + OUTPUTS] + ["i(vdd_cell)", "i(vdd_drv)"]


class BenchError(Exception):
    pass


@dataclass
class Deck:
    corner: spice.Corner
    nmos_um: float
    pmos_um: float

    @property
    def name(self):
        return f"{self.corner.name}_n{self.nmos_um:.2f}_p{self.pmos_um:.2f}".replace(".", "p")


def bits(vector):
    """(A, B, CI) of a vector number, A the most significant."""
    return {"a": (vector >> 2) & 1, "b": (vector >> 1) & 1, "ci": vector & 1}


def expected(vector):
    a, b, ci = bits(vector).values()
    total = a ^ b ^ ci
    return {"s": total, "s_n": 1 - total, "co": int(a + b + ci >= 2)}


def vector_name(vector):
    return "".join(str(value) for value in bits(vector).values())


def sequence(count=8):
    """An Euler circuit of the complete directed graph: every ordered pair once."""
    unused = {vector: [other for other in range(count) if other != vector] for vector in range(count)}
    stack, circuit = [0], []
    while stack:
        vector = stack[-1]
        if unused[vector]:
            stack.append(unused[vector].pop(0))
        else:
            circuit.append(stack.pop())
    circuit.reverse()
    pairs = set(zip(circuit, circuit[1:]))
    if len(circuit) != count * (count - 1) + 1 or len(pairs) != count * (count - 1):
        raise BenchError(f"transition sequence covers {len(pairs)} pairs")
    return circuit


def sources(vectors, vdd):
    """Driver inputs: each pin's inverter is fed the opposite of the pin."""
    lines = []
    for pin in PINS:
        name = pin.removesuffix("_n")
        true = not pin.endswith("_n")

        def level(vector):
            value = bits(vector)[name]
            return vdd * (1 - value if true else value)

        points = [(0.0, level(vectors[0]))]
        for index in range(1, len(vectors)):
            before, after = level(vectors[index - 1]), level(vectors[index])
            if before != after:
                start = index * VECTOR_NS
                points += [(start, before), (start + RAMP_NS, after)]
        body = " ".join(f"{time:.6g}n {value:.6g}" for time, value in points)
        lines.append(f"vin_{pin} in_{pin} 0 pwl({body})")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

def cell_netlist(text, nmos_um, pmos_um):
    """The CDL as ngspice subcircuit devices, in the second row set."""
    lines, latch = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "Mm":
            if len(words) < 6:
                raise BenchError(f"short device line {line!r}")
            name, model = words[0], words[5]
            if name.startswith(("MN_L", "MP_L")):
                latch.append(name)
            if name.startswith("MN_L"):
                width = nmos_um
            elif name.startswith("MP_L"):
                width = pmos_um
            elif model == "sg13_lv_nmos":
                width = ROW_NMOS_UM
            else:
                width = None
            if width is not None:
                line, count = re.subn(r"\bw=\S+", f"w={width * 1000:.0f}n", line)
                if count != 1:
                    raise BenchError(f"{name}: {count} widths")
            line = "X" + line[1:]
        lines.append(line)
    if sorted(latch) != ["MN_L0", "MN_L1", "MP_L0", "MP_L1"]:
        raise BenchError(f"latch devices found: {sorted(latch)}")
    return "\n".join(lines) + "\n"


def driver_netlist(text, name=DRIVER):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.I | re.M | re.S)
    if not match:
        raise BenchError(f"no subcircuit {name} in the kit netlist")
    return match.group(0) + "\n"


def corners(kit_file=KIT):
    data = tomllib.loads(Path(kit_file).read_text())
    return {item["name"]: spice.Corner(item["name"], item["process"], float(item["vdd"]), float(item["temp"]))
            for item in data.get("corner", [])}


def settle_limits(limits_file=LIMITS):
    """Lowest high and highest low in % of VDD, from srpl_high and srpl_low."""
    specs = {item["name"]: item for item in tomllib.loads(Path(limits_file).read_text()).get("spec", [])}
    try:
        return float(specs["srpl_high"]["min"]), float(specs["srpl_low"]["max"])
    except KeyError as missing:
        raise BenchError(f"{limits_file}: no settle limit {missing}")


def deck_text(deck, vectors):
    if deck.corner.process not in spice.PROCESS_LIBRARY:
        raise BenchError(f"unknown process {deck.corner.process!r}")
    stop = len(vectors) * VECTOR_NS
    fields = {
        "title": f"FA_SRPL_X1 latch NMOS {deck.nmos_um:.2f} um PMOS {deck.pmos_um:.2f} um, {deck.corner.name}",
        "process": spice.PROCESS_LIBRARY[deck.corner.process],
        "cell": "FA_SRPL_X1.spice",
        "driver": f"{DRIVER}.spice",
        "temp": f"{deck.corner.temp:g}",
        "vdd": f"{deck.corner.vdd:g}",
        "options": spice.OPTIONS,
        "sources": sources(vectors, deck.corner.vdd),
        "load": f"{LOAD_FF:g}f",
        "step": f"{STEP_NS:g}n",
        "stop": f"{stop:g}n",
    }
    try:
        return string.Template(TEMPLATE.read_text()).substitute(fields)
    except (KeyError, ValueError) as error:
        raise BenchError(f"deck template: {error}")


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def read_raw(text, names=WAVES):
    """An ASCII raw file: every named vector, every point complete and numeric."""
    lines = text.splitlines()
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        header[key.strip()] = value.strip()
        index += 1
    try:
        variables = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise BenchError("raw file without its variable and point counts")
    if header.get("Flags") != "real":
        raise BenchError(f"raw file flags {header.get('Flags')!r}")

    found = []
    for line in lines[index + 1:index + 1 + variables]:
        words = line.split()
        if len(words) < 2:
            raise BenchError(f"raw variable line {line!r}")
        found.append(words[1].lower())
    body = index + 1 + variables
    if body >= len(lines) or lines[body].strip() != "Values:":
        raise BenchError("raw file without values")

    tokens = " ".join(lines[body + 1:]).split()
    if len(tokens) != points * (variables + 1):
        raise BenchError(f"raw file holds {len(tokens)} numbers for {points} points of {variables}")
    columns = [[] for _ in found]
    try:
        for point in range(points):
            row = tokens[point * (variables + 1):(point + 1) * (variables + 1)]
            if int(row[0]) != point:
                raise BenchError(f"raw point {row[0]} where {point} was due")
            for column, value in zip(columns, row[1:]):
                column.append(float(value))
    except ValueError as error:
        raise BenchError(f"raw file: {error}")

    waves = {}
    for name in names:
        key = name.lower()
        if key not in found and key.startswith("i("):
            key = key[2:-1] + "#branch"
        if key not in found:
            raise BenchError(f"raw file lacks {name}")
        waves[name] = columns[found.index(key)]
    times = waves["time"]
    if not times or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError("raw file times do not advance")
    return waves


def average(times, values, start, stop):
    """Trapezoidal mean of a waveform over [start, stop]."""
    if not times[0] <= start < stop <= times[-1]:
        raise BenchError(f"no waveform over {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    first, last = bisect.bisect_right(times, start), bisect.bisect_left(times, stop)
    points = [(start, value_at(times, values, start))]
    points += [(times[index], values[index]) for index in range(first, last)]
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)


def value_at(times, values, time):
    if not times[0] <= time <= times[-1]:
        raise BenchError(f"no waveform at {time * 1e9:.3f} ns")
    right = bisect.bisect_left(times, time)
    if times[right] == time or right == 0:
        return values[right]
    left = right - 1
    share = (time - times[left]) / (times[right] - times[left])
    return values[left] + share * (values[right] - values[left])


def crossings(times, values, level, start, stop):
    """Every crossing of level inside [start, stop], as (time, rising)."""
    found = []
    first = max(bisect.bisect_left(times, start) - 1, 0)
    last = min(bisect.bisect_right(times, stop), len(times) - 1)
    for index in range(first, last):
        before, after = values[index], values[index + 1]
        if (before < level) == (after < level):
            continue
        time = times[index] + (level - before) / (after - before) * (times[index + 1] - times[index])
        if start <= time <= stop:
            found.append((time, after > before))
    return found


# ----------------------------------------------------------------------------
# Figures of one deck
# ----------------------------------------------------------------------------

def worst(delays):
    """The largest (label, delay); an empty list cannot be judged."""
    if not delays:
        raise BenchError("no delay to pick the worst from")
    pick = delays[0]
    for item in delays[1:]:
        if item[1] > pick[1]:
            pick = item
    return pick


def levels(waves, vectors, vdd):
    """Lowest high and highest low of each output at the end of each vector, % of VDD."""
    times = waves["time"]
    figures = {}
    for output in OUTPUTS:
        highs, lows = [], []
        for index, vector in enumerate(vectors):
            read = (index + 1) * VECTOR_NS - READ_BEFORE_NS
            percent = 100.0 * value_at(times, waves[f"v({output})"], read * 1e-9) / vdd
            (highs if expected(vector)[output] else lows).append(percent)
        if not highs or not lows:
            raise BenchError(f"{output} is never both high and low")
        figures[output] = {"lowest_high_pct": min(highs), "highest_low_pct": max(lows)}
    return figures


def settles(figures, limits):
    high, low = limits
    return all(item["lowest_high_pct"] >= high and item["highest_low_pct"] <= low for item in figures.values())


def excursion(times, values, start, stop, high, vdd):
    """Largest departure from the held rail inside [start, stop], % of VDD."""
    first = bisect.bisect_left(times, start)
    last = bisect.bisect_right(times, stop)
    inside = values[first:last]
    if not inside:
        raise BenchError(f"no waveform points in {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    return 100.0 * (vdd - min(inside) if high else max(inside)) / vdd


def timing(waves, vectors, vdd, limits):
    """50% delays and settling times from the last switching pin to each output."""
    times = waves["time"]
    middle = vdd / 2
    bands = {True: limits[0] * vdd / 100, False: limits[1] * vdd / 100}
    delays = {output: [] for output in OUTPUTS}
    settling = {output: [] for output in OUTPUTS}
    glitches = {output: [] for output in OUTPUTS}
    drivers, failures = [], []
    for index in range(1, len(vectors)):
        before, after = vectors[index - 1], vectors[index]
        label = f"{vector_name(before)}->{vector_name(after)}"
        start, stop = index * VECTOR_NS * 1e-9, (index + 1) * VECTOR_NS * 1e-9

        # the input edge: the last of the switching pins, true or complement
        arrivals = []
        for name in INPUTS:
            if bits(before)[name] == bits(after)[name]:
                continue
            for pin in (name, f"{name}_n"):
                found = crossings(times, waves[f"v({pin})"], middle, start, stop)
                if len(found) != 1:
                    raise BenchError(f"{label}: pin {pin} crosses {len(found)} times")
                arrivals.append(found[0][0])
        edge = max(arrivals)
        drivers.append((label, edge - start - RAMP_NS * 0.5e-9))

        for output in OUTPUTS:
            old, new = expected(before)[output], expected(after)[output]
            wave = waves[f"v({output})"]
            if old == new:
                glitches[output].append((label, excursion(times, wave, start, stop, new, vdd)))
                continue
            found = crossings(times, wave, middle, start, stop)
            if not found or found[-1][1] != bool(new):
                failures.append(f"{label} {output}")
                continue
            delays[output].append((label, found[-1][0] - edge))

            # settled: the last entry into the band of the settle limits
            found = crossings(times, wave, bands[bool(new)], start, stop)
            if not found or found[-1][1] != bool(new):
                failures.append(f"{label} {output} unsettled")
                continue
            settling[output].append((label, found[-1][0] - edge))
    return delays, settling, glitches, drivers, failures


def figures(waves, vectors, corner, limits):
    vdd = corner.vdd
    settled = levels(waves, vectors, vdd)
    delays, settling, glitches, drivers, failures = timing(waves, vectors, vdd, limits)

    # supply currents over the transitions, from the end of the first vector
    start, stop = VECTOR_NS * 1e-9, len(vectors) * VECTOR_NS * 1e-9
    power = {name: -average(waves["time"], waves[f"i(vdd_{name})"], start, stop) * vdd * 1e6
             for name in ("cell", "drv")}
    if power["cell"] <= 0:
        raise BenchError(f"cell supply power {power['cell']:.3g} uW")

    # an output that never switched has no delay, only failures
    def pick(items, output):
        if not items and any(failure.split()[1] == output for failure in failures):
            return None, None
        label, value = worst(items)
        return label, round(value * 1e12, 1)

    return {
        "levels": settled,
        "settled": settles(settled, limits),
        "worst_ps": {output: pick(delays[output], output)[1] for output in OUTPUTS},
        "worst_at": {output: pick(delays[output], output)[0] for output in OUTPUTS},
        "settle_ps": {output: pick(settling[output], output)[1] for output in OUTPUTS},
        "settle_at": {output: pick(settling[output], output)[0] for output in OUTPUTS},
        "glitch_pct": {output: round(worst(glitches[output])[1], 3) for output in OUTPUTS},
        "glitch_at": {output: worst(glitches[output])[0] for output in OUTPUTS},
        "transitions": {output: len(delays[output]) for output in OUTPUTS},
        "driver_worst_ps": round(worst(drivers)[1] * 1e12, 1),
        "failures": failures,
        "cell_power_uw": round(power["cell"], 3),
        "driver_power_uw": round(power["drv"], 3),
    }


# ----------------------------------------------------------------------------
# Running the decks
# ----------------------------------------------------------------------------

def prepare(deck, folder, vectors, cell_text, driver_text):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    spice.spiceinit(folder)
    with open(folder / ".spiceinit", "a") as init:
        init.write("set filetype=ascii\n")
    (folder / "FA_SRPL_X1.spice").write_text(cell_netlist(cell_text, deck.nmos_um, deck.pmos_um))
    (folder / f"{DRIVER}.spice").write_text(driver_text)
    (folder / "deck.sp").write_text(deck_text(deck, vectors))


def simulate(deck, folder, vectors, limits, program="ngspice"):
    # ngspice takes no .meas in batch mode with a raw file, so every figure is
    # measured here from the waveforms
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "output.txt", "w") as output:
        try:
            status = subprocess.run([program, "-b", "-r", "wave.raw", "deck.sp"], cwd=folder,
                                    stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
        except FileNotFoundError:
            raise BenchError(f"{program} is not installed")
    if status != 0:
        raise BenchError(f"{folder}: ngspice exited {status}")
    try:
        spice.parse((folder / "output.txt").read_text(errors="replace"), [])
        if not (folder / "wave.raw").exists():
            raise BenchError("no raw file")
        waves = read_raw((folder / "wave.raw").read_text(errors="replace"))
        return figures(waves, vectors, deck.corner, limits)
    except (BenchError, spice.SpiceError) as error:
        raise BenchError(f"{folder}: {error}")


def decks(kit_corners):
    missing = set(SWEEP_CORNERS + [PMOS_CORNER]) - set(kit_corners)
    if missing:
        raise BenchError(f"corners not in the kit file: {sorted(missing)}")
    listed = [Deck(kit_corners[name], width, LATCH_PMOS_UM)
              for name in SWEEP_CORNERS for width in NMOS_WIDTHS_UM]
    listed += [Deck(kit_corners[PMOS_CORNER], CHOSEN_NMOS_UM, width) for width in PMOS_WIDTHS_UM]
    return listed


def revision():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise BenchError("no git revision to name the run by")
    return commit + ("-dirty" if changed else "")


def shown(value, form):
    return "fail" if value is None else format(value, form)


def table(results):
    header = (f"{'corner':<16} {'MN_L':>5} {'MP_L':>5}  "
              + "  ".join(f"{output + ' hi/lo %':>15}" for output in OUTPUTS)
              + f"  {'S':>6} {'S_N':>6} {'CO':>6} {'settle':>6} {'glitch':>6} {'driver':>6} {'fails':>5}"
              + f" {'cell uW':>8} {'drv uW':>8}")
    rows = [header]
    for item in results:
        result = item["figures"]
        level_text = "  ".join(
            f"{result['levels'][output]['lowest_high_pct']:7.2f}/{result['levels'][output]['highest_low_pct']:<7.3f}"
            for output in OUTPUTS)
        delay_text = " ".join(f"{shown(result['worst_ps'][output], '6.1f'):>6}" for output in OUTPUTS)
        sides = [result["settle_ps"][output] for output in ("s", "s_n")]
        settle = None if None in sides else max(sides)
        glitch = max(result["glitch_pct"][output] for output in ("s", "s_n"))
        rows.append(f"{item['corner']:<16} {item['nmos_um']:5.2f} {item['pmos_um']:5.2f}  {level_text}  "
                    f"{delay_text} {shown(settle, '6.1f'):>6} {glitch:6.2f} {result['driver_worst_ps']:6.1f} "
                    f"{len(result['failures']):5d} {result['cell_power_uw']:8.3f} {result['driver_power_uw']:8.3f}")
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Sweep the latch width of FA_SRPL_X1 with ngspice.")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    parser.add_argument("--run", help="run folder name under build/bench/latch, the commit by default")
    arguments = parser.parse_args(argv)

    try:
        run = ROOT / "build/bench/latch" / (arguments.run or revision())
        vectors = sequence()
        limits = settle_limits()
        listed = decks(corners())
        cell_text = CELL.read_text()
        driver_file = spice.kit_root() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        driver_text = driver_netlist(driver_file.read_text())
        for deck in listed:
            prepare(deck, run / deck.name, vectors, cell_text, driver_text)

        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [(deck, pool.submit(simulate, deck, run / deck.name, vectors, limits)) for deck in listed]
            results = [{"deck": deck.name, "corner": deck.corner.name, "nmos_um": deck.nmos_um,
                        "pmos_um": deck.pmos_um, "figures": future.result()} for deck, future in futures]
    except (BenchError, spice.SpiceError, OSError) as error:
        print(f"fa_srpl_latch: {error}", file=sys.stderr)
        return 1

    summary = {"run": run.name, "vectors": [vector_name(vector) for vector in vectors],
               "settle_limits_pct": limits, "results": results}
    (run / "results.json").write_text(json.dumps(summary, indent=1) + "\n")
    print(table(results))
    failed = [item["deck"] for item in results if item["figures"]["failures"] or not item["figures"]["settled"]]
    print(f"run {run.relative_to(ROOT)}: {len(results)} decks, "
          f"{len(failed)} with a failed transition or settled level" + (f" ({', '.join(failed)})" if failed else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
