#!/usr/bin/env python3
# ============================================================================
# summary.py  --  area, wire length and timing of routed blocks
# ============================================================================

import argparse
import json
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
VARIANT = "base"
PIN_ACCESS = "DRT-0073"

AREA_METRICS = {
    "core_area_um2":    "finish__design__core__area",
    "die_area_um2":     "finish__design__die__area",
    "stdcell_area_um2": "finish__design__instance__area__stdcell",
}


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


def cell_counts(text):
    counts = {}
    for found in re.finditer(r"^\s*(\w+)\s+[\\\w][^\s(]*\s*\(", text, re.M):
        master = found.group(1)
        if master in ("module", "input", "output", "wire", "inout"):
            continue
        counts[master] = counts.get(master, 0) + 1
    return dict(sorted(counts.items()))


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
# one design
# ----------------------------------------------------------------------------

def summarise(build, design, platform=PLATFORM, variant=VARIANT):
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
        entry["cells"] = cell_counts(read(results / "6_final.v"))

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
    ("wire um",   lambda name, e: e.get("wire_length_um")),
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
    args = parser.parse_args(argv)

    try:
        designs = {design: summarise(args.build, design) for design in args.designs}
    except SummaryError as error:
        print(f"summary: {error}", file=sys.stderr)
        return 2

    passed = not any(entry["failures"] for entry in designs.values())
    if args.json:
        args.json.parent.mkdir(parents=True, exist_ok=True)
        args.json.write_text(json.dumps({"passed": passed, "designs": designs}, indent=2) + "\n")
    print(table(designs))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
