#!/usr/bin/env python3
# ============================================================================
# summary.py  --  area, wire length and timing of routed blocks
# ============================================================================

import argparse
import json
import os
import re
import sys
from decimal import Decimal
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PLATFORM = "ihp-sg13g2"
VARIANT = "base"
PIN_ACCESS = "DRT-0073"
KIT_LEF = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef")
STDCELL_METRIC = "finish__design__instance__area__stdcell"
AREA_TOLERANCE = 0.005
WIRE_TOLERANCE = 0.02

AREA_METRICS = {
    "core_area_um2":    "finish__design__core__area",
    "die_area_um2":     "finish__design__die__area",
    "stdcell_area_um2": STDCELL_METRIC,
}

# ORFS reports fill under its own class and leaves it out of the stdcell figure.
PHYSICAL_ONLY = {"CORE SPACER"}

DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "assign",
                "supply0", "supply1"}
INSTANCE = re.compile(r"([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\((.*)\)", re.S)
CONNECTION = r"\s*\.\s*\w+\s*\([^()]*\)\s*"
CONNECTIONS = re.compile(rf"{CONNECTION}(,{CONNECTION})*|\s*", re.S)

INTEGER = re.compile(r"-?\d+")
NAME = re.compile(r"[A-Za-z_][^\s()*;]*")
ORIENTS = {"N", "S", "E", "W", "FN", "FS", "FE", "FW"}
ROUTING = {"ROUTED", "FIXED", "COVER", "NOSHIELD"}
NET_OPTIONS = {"SHIELDNET", "VPIN", "SUBNET", "XTALK", "NONDEFAULTRULE", "SOURCE",
               "FIXEDBUMP", "FREQUENCY", "ORIGINAL", "USE", "PATTERN", "ESTCAP",
               "WEIGHT", "PROPERTY"}


class SummaryError(Exception):
    """A report or log that the summary needs is missing or unreadable."""


# ----------------------------------------------------------------------------
# file access
# ----------------------------------------------------------------------------

def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise SummaryError(f"missing file {path}") from None


def number(text, what, path):
    try:
        return float(text)
    except ValueError:
        raise SummaryError(f"{path}: {what} is not a number: {text!r}") from None


def strict_lines(text, key, pattern, path):
    """Every line holding key must match pattern; return the matches in order."""
    matches = []
    for line in text.splitlines():
        if key in line:
            found = re.search(pattern, line)
            if not found:
                raise SummaryError(f"{path}: cannot parse line: {line.strip()}")
            matches.append(found)
    return matches


# ----------------------------------------------------------------------------
# parsers
# ----------------------------------------------------------------------------

def parse_paths(text, path="paths report"):
    """Return every path of an OpenSTA report_checks listing, each as a dict."""
    blocks = re.split(r"^(?=Startpoint: )", text, flags=re.M)[1:]
    if not blocks:
        raise SummaryError(f"{path}: no timing path found")

    paths = []
    for block in blocks:
        start = re.match(r"Startpoint: (\S+)", block)
        end = re.search(r"^Endpoint: (\S+)", block, re.M)
        arrival = re.search(r"^\s*(-?[\d.]+)\s+data arrival time\s*$", block, re.M)
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack \((MET|VIOLATED)\)\s*$", block, re.M)
        if not (start and end and arrival and slack):
            first = block.splitlines()[0]
            raise SummaryError(f"{path}: incomplete path after '{first}'")
        paths.append({
            "startpoint": start.group(1),
            "endpoint": end.group(1),
            "arrival_ns": number(arrival.group(1), "data arrival time", path),
            "slack_ns": number(slack.group(1), "slack", path),
            "met": slack.group(2) == "MET",
        })
    return paths


def worst_path(paths):
    return min(paths, key=lambda item: item["slack_ns"])


def parse_route_log(text, path="route log"):
    """Final violation count and wire length of a detailed-routing log."""
    if "DRT-0198" not in text:
        raise SummaryError(f"{path}: detailed routing did not complete (no DRT-0198)")
    counts = strict_lines(text, "Number of violations",
                          r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", path)
    lengths = strict_lines(text, "Total wire length =",
                           r"^Total wire length = ([\d.]+) um\.$", path)
    if not counts:
        raise SummaryError(f"{path}: no violation count (DRT-0199)")
    if not lengths:
        raise SummaryError(f"{path}: no total wire length")
    return {
        "violations": int(counts[-1].group(1)),
        "wire_length_um": number(lengths[-1].group(1), "wire length", path),
    }


def parse_metrics(text, path="metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise SummaryError(f"{path}: not JSON ({error})") from None
    values = {}
    for name, key in AREA_METRICS.items():
        if key not in metrics:
            raise SummaryError(f"{path}: no metric {key}")
        values[name] = number(str(metrics[key]), key, path)
    return values


def parse_time(text, path="time report"):
    """Wall time, CPU time and peak memory from GNU time -v."""
    fields = {
        "wall":  r"Elapsed \(wall clock\) time \(h:mm:ss or m:ss\): ([\d:.]+)",
        "user":  r"User time \(seconds\): ([\d.]+)",
        "sys":   r"System time \(seconds\): ([\d.]+)",
        "rss":   r"Maximum resident set size \(kbytes\): (\d+)",
    }
    found = {}
    for name, pattern in fields.items():
        match = re.search(pattern, text)
        if not match:
            raise SummaryError(f"{path}: no line for {name}")
        found[name] = match.group(1)

    wall = 0.0
    for part in found["wall"].split(":"):
        wall = wall * 60 + number(part, "wall time", path)
    cpu = number(found["user"], "user time", path) + number(found["sys"], "system time", path)
    return {
        "wall_s": round(wall, 2),
        "cpu_s": round(cpu, 2),
        "cores": round(cpu / wall, 2) if wall > 0 else 0.0,
        "peak_mb": round(int(found["rss"]) / 1024, 1),
    }


def pin_access_messages(logs):
    """DRT-0073 messages grouped by cell and pin, with how often each appeared."""
    seen = {}
    for log in logs:
        for line in read(log).splitlines():
            if not re.search(rf"\[(ERROR|WARNING) {PIN_ACCESS}\]", line):
                continue
            found = re.search(r"No access point for \S+/(\S+) \((\w+)\)", line)
            key = f"{found.group(2)}/{found.group(1)}" if found else line.strip()
            seen[key] = seen.get(key, 0) + 1
    return [{"pin": key, "count": count} for key, count in sorted(seen.items())]


def error_messages(logs):
    lines = []
    for log in logs:
        for line in read(log).splitlines():
            if PIN_ACCESS in line:
                continue
            if line.startswith("[ERROR") or line.startswith("Error:"):
                lines.append(f"{log.name}: {line.strip()}")
    return lines


# ----------------------------------------------------------------------------
# LEF sizes
# ----------------------------------------------------------------------------

def parse_lef(text, path="LEF"):
    """CLASS and SIZE of every MACRO, keyed by master name."""
    macros = {}
    macro = None
    depth = 0
    properties = False
    for line_number, line in enumerate(text.splitlines(), 1):
        for statement in line.split("#")[0].split(";"):
            words = statement.split()
            if not words:
                continue
            keyword = words[0]
            where = f"{path}:{line_number}"

            # property definitions use the word MACRO too
            if properties:
                properties = words != ["END", "PROPERTYDEFINITIONS"]
            elif macro is None:
                if keyword == "PROPERTYDEFINITIONS":
                    properties = True
                elif keyword == "MACRO":
                    if len(words) != 2:
                        raise SummaryError(f"{where}: cannot parse line: {line.strip()}")
                    macro = words[1]
                    macros[macro] = {"class": None, "size": None, "lef": str(path)}

            # one macro
            elif keyword in ("PIN", "OBS", "PORT", "DENSITY"):
                depth += 1
            elif keyword == "END":
                if depth:
                    depth -= 1
                elif words[1:] == [macro]:
                    macro = None
                else:
                    raise SummaryError(f"{where}: unexpected '{line.strip()}' in MACRO {macro}")
            elif depth == 0 and keyword == "CLASS":
                macros[macro]["class"] = " ".join(words[1:])
            elif depth == 0 and keyword == "SIZE":
                found = re.fullmatch(r"SIZE\s+(\d+(?:\.\d*)?)\s+BY\s+(\d+(?:\.\d*)?)",
                                     statement.strip())
                if not found:
                    raise SummaryError(f"{where}: cannot parse line: {line.strip()}")
                macros[macro]["size"] = (Decimal(found.group(1)), Decimal(found.group(2)))

    if macro is not None:
        raise SummaryError(f"{path}: MACRO {macro} has no END")
    return macros


def lef_files(cell_lef_dir, kit_lef):
    cell_lefs = sorted(Path(cell_lef_dir).glob("*.lef"))
    if not cell_lefs:
        raise SummaryError(f"no cell LEF in {cell_lef_dir}")
    return cell_lefs + [Path(kit_lef)]


def default_kit_lef():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SummaryError("PDK_ROOT is not set, so the kit LEF must be given with --kit-lef")
    return Path(pdk_root) / KIT_LEF


def read_lefs(paths):
    """Macros of several LEFs; a master given two different sizes is an error."""
    macros = {}
    for path in paths:
        for name, macro in parse_lef(read(path), path).items():
            known = macros.get(name)
            if known and known["size"] != macro["size"]:
                raise SummaryError(f"MACRO {name} has different sizes in "
                                   f"{known['lef']} and {macro['lef']}")
            macros.setdefault(name, macro)
    return macros


# ----------------------------------------------------------------------------
# final netlist
# ----------------------------------------------------------------------------

def parse_netlist(text, path="netlist"):
    """Master and name of every instance in a flat structural netlist."""
    text = re.sub(r"/\*.*?\*/", lambda found: "\n" * found.group(0).count("\n"), text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\bendmodule\b", "endmodule;", text)

    instances = []
    inside = False
    modules = 0
    line = 1
    statements = text.split(";")
    for index, statement in enumerate(statements):
        at = line + statement[:len(statement) - len(statement.lstrip())].count("\n")
        line += statement.count("\n")
        body = statement.strip()
        if not body:
            continue
        first = body.splitlines()[0]
        keyword = body.split()[0]

        if index == len(statements) - 1:
            raise SummaryError(f"{path}:{at}: no ';' after '{first}'")
        if keyword == "module":
            modules += 1
            if modules > 1:
                raise SummaryError(f"{path}:{at}: more than one module, the netlist must be flat")
            inside = True
            continue
        if not inside:
            raise SummaryError(f"{path}:{at}: '{first}' outside a module")
        if keyword == "endmodule":
            inside = False
            continue
        if keyword in DECLARATIONS:
            continue

        found = INSTANCE.fullmatch(body)
        if not found or not CONNECTIONS.fullmatch(found.group(3)):
            raise SummaryError(f"{path}:{at}: cannot parse netlist line: {first}")
        instances.append((found.group(1), found.group(2)))

    if not modules:
        raise SummaryError(f"{path}: no module")
    if inside:
        raise SummaryError(f"{path}: no endmodule")
    return instances


def cell_counts(instances):
    counts = {}
    for master, _ in instances:
        counts[master] = counts.get(master, 0) + 1
    return dict(sorted(counts.items()))


def stdcell_area(instances, macros, path="netlist"):
    """Summed LEF area of the netlist's instances, without fill."""
    total = Decimal(0)
    for master, name in instances:
        macro = macros.get(master)
        if macro is None:
            raise SummaryError(f"{path}: master {master} of instance {name} is in none of the LEFs")
        if macro["size"] is None:
            raise SummaryError(f"{macro['lef']}: MACRO {master} has no SIZE")
        if macro["class"] in PHYSICAL_ONLY:
            continue
        width, height = macro["size"]
        total += width * height

    if not total:
        raise SummaryError(f"{path}: no standard cell to sum")
    return float(total)


def area_mismatch(metric, summed):
    """Failure text when the two area figures are further apart than the tolerance."""
    difference = abs(metric - summed) / summed
    if difference <= AREA_TOLERANCE:
        return None
    return (f"stdcell area {metric} um2 ({STDCELL_METRIC}) differs from {summed} um2 "
            f"summed from the netlist and LEF sizes by {difference:.2%} "
            f"(limit {AREA_TOLERANCE:.1%})")


# ----------------------------------------------------------------------------
# routed DEF
# ----------------------------------------------------------------------------

class DefWords:
    """Words of some DEF lines, each kept with its line number for messages."""

    def __init__(self, lines, first, last, path):
        self.lines = lines
        self.path = path
        self.words = [(word, number + 1) for number in range(first, last)
                      for word in lines[number].split("#")[0].split()]
        self.index = 0

    def peek(self):
        return self.words[self.index][0] if self.index < len(self.words) else None

    def line(self):
        return self.words[min(self.index, len(self.words) - 1)][1]

    def take(self):
        if self.index == len(self.words):
            raise SummaryError(f"{self.path}: NETS section ends inside a net")
        self.index += 1
        return self.words[self.index - 1][0]

    def fail(self, at):
        raise SummaryError(f"{self.path}:{at}: cannot parse routing: "
                           f"{self.lines[at - 1].strip()}")

    def group(self):
        """Words between '(' and ')'; a bracket or ';' inside means a garbled line."""
        at = self.line()
        self.take()
        values = []
        while self.peek() not in (")", "(", ";", None):
            values.append(self.take())
        if self.peek() != ")":
            self.fail(at)
        self.take()
        return values, at


def def_units(lines, path):
    for line in lines:
        if re.match(r"\s*UNITS\b", line):
            found = re.fullmatch(r"\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;\s*", line)
            if not found or not int(found.group(1)):
                raise SummaryError(f"{path}: cannot parse line: {line.strip()}")
            return int(found.group(1))
    raise SummaryError(f"{path}: no UNITS DISTANCE MICRONS")


def nets_section(lines, path):
    """Line indices of the NETS header and of its END NETS."""
    start = next((number for number, line in enumerate(lines)
                  if re.fullmatch(r"\s*NETS\s+\d+\s*;\s*", line)), None)
    if start is None:
        raise SummaryError(f"{path}: no NETS section")
    for number in range(start + 1, len(lines)):
        if re.fullmatch(r"\s*END\s+NETS\s*", lines[number]):
            return start, number
    raise SummaryError(f"{path}: NETS section has no END NETS")


def point(values, position, at, words):
    """( x y [ext] ) as a position; '*' repeats a coordinate of the last point."""
    if len(values) not in (2, 3) or not all(INTEGER.fullmatch(value) for value in values[2:]):
        words.fail(at)
    coordinates = []
    for axis, value in enumerate(values[:2]):
        if value == "*" and position:
            coordinates.append(position[axis])
        elif INTEGER.fullmatch(value):
            coordinates.append(int(value))
        else:
            words.fail(at)
    return tuple(coordinates)


def routing_length(words):
    """DBU length of one + ROUTED statement with its NEW paths."""
    total = 0
    while True:
        start = words.line()
        if not NAME.fullmatch(words.take()):
            words.fail(start)
        while words.peek() in ("TAPER", "TAPERRULE", "STYLE"):
            if words.take() != "TAPER":
                words.take()

        # points, vias and patches of one path
        position = None
        while words.peek() not in ("NEW", "+", ";", None):
            word = words.peek()
            at = words.line()
            if word == "(":
                values, at = words.group()
                following = point(values, position, at, words)
                if position:
                    total += abs(following[0] - position[0]) + abs(following[1] - position[1])
                position = following
            elif word == "MASK":
                words.take()
                if not INTEGER.fullmatch(words.take()):
                    words.fail(at)
            elif word in ("RECT", "VIRTUAL"):
                words.take()
                if not position or words.peek() != "(":
                    words.fail(at)
                values, at = words.group()
                if word == "VIRTUAL":
                    if len(values) != 2:
                        words.fail(at)
                    position = point(values, position, at, words)
                elif len(values) != 4 or not all(INTEGER.fullmatch(value) for value in values):
                    words.fail(at)
            elif NAME.fullmatch(word) and position:
                words.take()
                if words.peek() in ORIENTS:
                    words.take()
            else:
                words.fail(at)
        if position is None:
            words.fail(start)
        if words.peek() != "NEW":
            return total
        words.take()


# The router's own total (DRT, FlexDR::end) adds the Manhattan distance between
# the two centre-line end points of every path segment and divides by the DBU
# per micron in integers, so its figure is rounded down. Vias, RECT patches and
# end extensions are not counted by it, so they are left out here as well.
def routed_wire_length(text, path="DEF"):
    """Centre-line length in um of the routed wires of the NETS section."""
    lines = text.splitlines()
    units = def_units(lines, path)
    start, end = nets_section(lines, path)
    words = DefWords(lines, start + 1, end, path)

    total = 0
    while words.peek() is not None:
        word = words.peek()
        if word == "(":
            words.group()
        elif word == "+":
            words.take()
            option = words.peek()
            if option in ROUTING:
                words.take()
                total += routing_length(words)
            elif option not in NET_OPTIONS:
                words.fail(words.line())
        else:
            words.take()

    if not total:
        raise SummaryError(f"{path}: no routed wire in the NETS section")
    return round(total / units, 4)


def wire_mismatch(flow, summed):
    """Failure text when the two wire lengths are further apart than the tolerance."""
    difference = abs(flow - summed) / summed
    if difference <= WIRE_TOLERANCE:
        return None
    return (f"wire length {flow} um (detailed route log) differs from {summed} um "
            f"summed from the routed DEF by {difference:.2%} "
            f"(limit {WIRE_TOLERANCE:.0%})")


# ----------------------------------------------------------------------------
# one design
# ----------------------------------------------------------------------------

def summarise(build, design, macros, platform=PLATFORM, variant=VARIANT):
    run = Path(build) / design
    if not run.is_dir():
        raise SummaryError(f"design {design}: no run folder {run}")
    logs_dir = run / "logs" / platform / design / variant
    reports = run / "reports" / platform / design / variant
    results = run / "results" / platform / design / variant

    status_text = read(run / "flow.status").strip()
    if not status_text.isdigit():
        raise SummaryError(f"{run / 'flow.status'}: not an exit status: {status_text!r}")
    logs = sorted(logs_dir.glob("*.log"))
    if not logs:
        raise SummaryError(f"design {design}: no flow logs in {logs_dir}")

    entry = {
        "flow_exit": int(status_text),
        "run": parse_time(read(run / "time.txt"), run / "time.txt"),
        "pin_access": pin_access_messages(logs),
        "failures": [],
    }

    if entry["flow_exit"] != 0:
        entry["status"] = "stopped"
        entry["stopped_in"] = logs[-1].stem
        entry["errors"] = error_messages(logs)
        entry["failures"].append(f"flow stopped in {logs[-1].stem} (exit {entry['flow_exit']})")
    else:
        entry["status"] = "routed"
        metrics = logs_dir / "6_report.json"
        entry.update(parse_metrics(read(metrics), metrics))
        route = logs_dir / "5_2_route.log"
        entry.update(parse_route_log(read(route), route))
        paths = reports / "6_block_paths.rpt"
        entry["worst_path"] = worst_path(parse_paths(read(paths), paths))
        netlist = results / "6_final.v"
        instances = parse_netlist(read(netlist), netlist)
        entry["cells"] = cell_counts(instances)
        entry["stdcell_area_hand_um2"] = round(stdcell_area(instances, macros, netlist), 4)
        routed = results / "6_final.def"
        entry["wire_length_hand_um"] = routed_wire_length(read(routed), routed)
        for mismatch in (area_mismatch(entry["stdcell_area_um2"], entry["stdcell_area_hand_um2"]),
                         wire_mismatch(entry["wire_length_um"], entry["wire_length_hand_um"])):
            if mismatch:
                entry["failures"].append(mismatch)

        if entry["violations"]:
            entry["failures"].append(f"{entry['violations']} detailed-routing violations")
        if not entry["worst_path"]["met"]:
            entry["failures"].append(f"setup slack {entry['worst_path']['slack_ns']} ns")

    if entry["pin_access"]:
        entry["failures"].append(f"{PIN_ACCESS} pin access errors")
    return entry


# ----------------------------------------------------------------------------
# table
# ----------------------------------------------------------------------------

COLUMNS = [
    ("design",    lambda name, e: name),
    ("status",    lambda name, e: e["status"]),
    ("core um2",  lambda name, e: e.get("core_area_um2")),
    ("die um2",   lambda name, e: e.get("die_area_um2")),
    ("cells um2", lambda name, e: e.get("stdcell_area_um2")),
    ("hand um2",  lambda name, e: e.get("stdcell_area_hand_um2")),
    ("wire um",   lambda name, e: e.get("wire_length_um")),
    ("hand um",   lambda name, e: e.get("wire_length_hand_um")),
    ("arrival",   lambda name, e: e.get("worst_path", {}).get("arrival_ns")),
    ("slack",     lambda name, e: e.get("worst_path", {}).get("slack_ns")),
    ("drt viol",  lambda name, e: e.get("violations")),
    (PIN_ACCESS,  lambda name, e: sum(item["count"] for item in e["pin_access"])),
    ("wall s",    lambda name, e: e["run"]["wall_s"]),
    ("cores",     lambda name, e: e["run"]["cores"]),
]


def table(designs):
    rows = [[title for title, _ in COLUMNS]]
    for name, entry in designs.items():
        rows.append(["-" if value is None else str(value)
                     for value in (get(name, entry) for _, get in COLUMNS)])
    widths = [max(len(row[i]) for row in rows) for i in range(len(COLUMNS))]
    lines = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
             for row in rows]
    lines.insert(1, "  ".join("-" * width for width in widths))

    for name, entry in designs.items():
        path = entry.get("worst_path")
        if path:
            lines.append(f"{name}: worst path {path['startpoint']} -> {path['endpoint']}")
        for failure in entry["failures"]:
            lines.append(f"{name}: FAIL {failure}")
        for message in entry.get("errors", [])[:5]:
            lines.append(f"{name}:   {message}")
        for item in entry["pin_access"]:
            lines.append(f"{name}:   {PIN_ACCESS} on {item['pin']} (x{item['count']})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise routed core blocks.")
    parser.add_argument("designs", nargs="+")
    parser.add_argument("--build", type=Path, required=True,
                        help="folder holding one run folder per design")
    parser.add_argument("--json", type=Path, help="summary file to write")
    parser.add_argument("--cell-lef-dir", type=Path, default=ROOT / "views" / "lef",
                        help="folder of the project's cell LEFs that the flow read")
    parser.add_argument("--kit-lef", type=Path,
                        help=f"kit cell LEF, by default $PDK_ROOT/{KIT_LEF}")
    args = parser.parse_args(argv)

    try:
        lefs = lef_files(args.cell_lef_dir, args.kit_lef or default_kit_lef())
        macros = read_lefs(lefs)
        designs = {design: summarise(args.build, design, macros) for design in args.designs}
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 2

    passed = not any(entry["failures"] for entry in designs.values())
    if args.json:
        args.json.parent.mkdir(parents=True, exist_ok=True)
        result = {"passed": passed, "lefs": [str(path) for path in lefs], "designs": designs}
        args.json.write_text(json.dumps(result, indent=2) + "\n")
    print(table(designs))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
