#!/usr/bin/env python3
# ============================================================================
# generation_report.py  --  cell generation report from the build logs
# ============================================================================
#
# Each log is the stdout of `plafa build CELL` followed by the table of
# tools/access_tracks.py for the cell's LEF. Lines of a form named below must
# parse in full, and a figure that was not found stops the report, so no
# table cell is ever filled in by default.

import argparse
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

SECONDS_PER_UNIT = 1.2
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def error_at(path, line, message):
    return ReportError(f"{path}:{line}: {message}")


# ----------------------------------------------------------------------------
# Line forms
# ----------------------------------------------------------------------------

PLAFA_LINE = re.compile(r"(\S+): (.*)")

# the row set a build prints first: its name, rows, pad rows and strip limits
ROW_SET = re.compile(r"(first|second) row set, Metal1 rows \[([\d, ]+)\] nm, pads on rows (\d+) and (\d+), "
                     r"NMOS up to (\d+) nm, PMOS up to (\d+) nm")

# (form, how the text after "CELL: " starts, full patterns)
PLAFA_FORMS = [
    ("rowset", re.compile(r"\S+ row set, "), [ROW_SET]),
    ("placement", re.compile(r"placement model "), [
        re.compile(r"placement model (\d+) variables, (\d+) rows \(attempt (\d+)\)")]),
    ("width", re.compile(r"width from the placement model "), [
        re.compile(r"width from the placement model (\d+) sites, drawn (\d+) sites")]),
    ("order", re.compile(r"column order "), [
        re.compile(r"column order (\S+(?: \S+)*)")]),
    ("crossings", re.compile(r"crossings:"), [
        re.compile(r"crossings: largest (\d+) nets and supply straps at boundary (\d+) "
                   r"against (\d+) Metal1 rows")]),
    ("routing", re.compile(r"routing model over "), [
        re.compile(r"routing model over windows of (\d+) columns: (\d+) variables, (\d+) rows"),
        re.compile(r"routing model over the whole grid: (\d+) variables, (\d+) rows")]),
    ("relaxation", re.compile(r"routing relaxation "), [
        re.compile(r"routing relaxation over the whole grid, no access points: (\d+) variables, (\d+) rows")]),
    ("router", re.compile(r"negotiated-congestion router:"), [
        re.compile(r"negotiated-congestion router: routed with seed (\d+) in (\d+) iterations, "
                   r"handed to the model as a hint that breaks (\d+) of its rows"),
        re.compile(r"negotiated-congestion router: no legal routing; its least congested one "
                   r"\((\d+) nodes, seed (\d+), iteration (\d+)\) is handed to the model as a hint "
                   r"that breaks (\d+) of its rows"),
        re.compile(r"negotiated-congestion router: no net order routed every net, "
                   r"the model is solved without a hint")]),
    ("retry", re.compile(r"retry "), [
        re.compile(r"retry (\d+): placement above is proved unroutable by "
                   r"(the relaxation without access points|the whole grid with access points), "
                   r"excluded with its flip twins and its mirror image"),
        re.compile(rf"retry (\d+): placement above is cut by the description, unproved: (.+) "
                   rf"\(its whole grid reached ({NUMBER}) units\)")]),
    ("cap", re.compile(r"effort \S+ units over every try"), [
        re.compile(rf"effort ({NUMBER}) units over every try against a cap of ({NUMBER})")]),
    ("horizontal", re.compile(r"horizontal Metal2 "), [
        re.compile(r"horizontal Metal2 (\d+) of (\d+) track pitches")]),
    ("signal", re.compile(r"signal Metal2 "), [
        re.compile(r"signal Metal2 on (\d+) of (\d+) tracks")]),
    ("summary", re.compile(r"\S+ sites, "), [
        re.compile(rf"(\d+) sites, ({NUMBER}) x ({NUMBER}) um = ({NUMBER}) um2; "
                   rf"placement effort (\S+(?: \S+)*) ; arrangement effort (\S+(?: \S+)*) ; "
                   rf"routing effort (\S+(?: \S+)*) ; "
                   rf"retries (\d+) ; ({NUMBER}) s")]),
]

SOLVE_LINE = re.compile(r"  solve: (.*)")
SOLVE = re.compile(r"(\S+) kind=(\S+) status=(\S+) effort=(\S+) limit=(\S+)(?: cap-left=(\S+))? "
                   r"\(deterministic time\)")
SOLVE_END = re.compile(r"(\S+) (is infeasible|reached its limit)")
MODEL_FILE = re.compile(r"(place|arrange|route|relax|whole)_(\d+)(?:_repair_(\d+))?\.lp")
FEWEST = re.compile(r"(\S+)\s+fewest\s+(.*)")
FEWEST_VALUES = re.compile(r"(\d+)\s+(\S.*)")

# limit key prefix of each solve role
KEY_PREFIX = {"place": "place", "arrange": "arrange", "window": "route", "relax": "relax", "whole": "whole",
              "repair": "repair"}


# ----------------------------------------------------------------------------
# Log records
# ----------------------------------------------------------------------------

@dataclass
class Solve:
    line: int
    path: str
    role: str
    scope: str
    attempt: int
    repair: int | None
    status: str
    effort: float
    limit: float
    limit_text: str
    ending: str | None = None

    def status_text(self):
        if self.ending == "reached its limit":
            return f"limit reached ({self.status})"
        return self.status

    def model_text(self):
        scope = {"route": "windows", "relax": "relaxation"}.get(self.scope, "whole grid")
        return f"{scope}, repair {self.repair}" if self.role == "repair" else scope


@dataclass
class RoutingModel:
    line: int
    scope: str
    variables: int
    rows: int
    router: str | None = None
    broken: str = "-"


@dataclass
class Attempt:
    number: int
    line: int
    variables: int
    rows: int
    crossings: tuple | None = None
    width: tuple | None = None
    order: str | None = None
    place_solves: list = field(default_factory=list)
    arrange_solves: list = field(default_factory=list)
    models: list = field(default_factory=list)
    retry: int | None = None
    # what cut the placement: a proof, or the description with the effort its whole grid reached
    cut_by: str | None = None
    unproved: tuple | None = None


@dataclass
class CellLog:
    path: str
    cell: str | None = None
    attempts: list = field(default_factory=list)
    solves: list = field(default_factory=list)
    horizontal: tuple | None = None
    signal: tuple | None = None
    summary: dict | None = None
    fewest: tuple | None = None
    cap: tuple | None = None
    # row set name, NMOS and PMOS limits in nm
    rowset: tuple | None = None

    @property
    def route_solves(self):
        return [solve for solve in self.solves if solve.role not in ("place", "arrange")]

    @property
    def last(self):
        return self.attempts[-1]


# ----------------------------------------------------------------------------
# Log reader
# ----------------------------------------------------------------------------

def number(text, what, path, line):
    if re.fullmatch(NUMBER, text):
        value = float(text)
        if math.isfinite(value):
            return value
    raise error_at(path, line, f"{what} is not a number: {text}")


def efforts(text, what, path, line):
    pairs = []
    for pair in text.split(" "):
        effort, slash, limit = pair.partition("/")
        if not slash:
            raise error_at(path, line, f"{what} is not effort/limit: {pair}")
        pairs.append((number(effort, what, path, line), number(limit, what, path, line)))
    return pairs


def plafa_form(rest):
    for form, start, patterns in PLAFA_FORMS:
        if start.match(rest):
            return form, patterns
    return None, None


class LogReader:
    def __init__(self, path, text):
        self.path = path
        self.lines = text.splitlines()
        self.log = CellLog(path)

    def fail(self, line, message):
        return error_at(self.path, line, message)

    def read(self):
        for line, text in enumerate(self.lines, 1):
            text = text.rstrip()
            solve = SOLVE_LINE.fullmatch(text)
            if solve:
                self.solve_line(line, solve[1])
                continue
            plafa = PLAFA_LINE.fullmatch(text)
            if plafa:
                form, patterns = plafa_form(plafa[2])
                if form:
                    self.plafa_line(line, form, patterns, plafa[1], plafa[2])
                    continue
            fewest = FEWEST.fullmatch(text)
            if fewest:
                self.fewest_line(line, fewest)
        self.finish()
        return self.log

    # plafa lines
    def plafa_line(self, line, form, patterns, cell, rest):
        log = self.log
        if log.cell is None:
            log.cell = cell
        elif cell != log.cell:
            raise self.fail(line, f"line of cell {cell} in the log of {log.cell}")
        if log.summary is not None:
            raise self.fail(line, f"{form} line after the summary line")

        for index, pattern in enumerate(patterns):
            match = pattern.fullmatch(rest)
            if match:
                break
        else:
            raise self.fail(line, f"{form} line does not parse: {rest}")
        values = match.groups()

        if form == "rowset":
            if log.rowset is not None or log.attempts:
                raise self.fail(line, "row set line after the row set or a placement model line")
            log.rowset = (values[0], int(values[4]), int(values[5]))
            return

        if form != "placement" and not log.attempts:
            raise self.fail(line, f"{form} line before any placement model line")
        attempt = log.attempts[-1] if log.attempts else None

        if form == "placement":
            count = int(values[2])
            if count != len(log.attempts):
                raise self.fail(line, f"attempt {count} where attempt {len(log.attempts)} was due")
            if attempt:
                self.close(attempt)
            log.attempts.append(Attempt(count, line, int(values[0]), int(values[1])))

        elif form == "width":
            if attempt.width:
                raise self.fail(line, f"second width line in attempt {attempt.number}")
            attempt.width = (int(values[0]), int(values[1]))

        elif form == "order":
            if attempt.order:
                raise self.fail(line, f"second column order line in attempt {attempt.number}")
            attempt.order = values[0]

        elif form == "crossings":
            if attempt.crossings:
                raise self.fail(line, f"second crossings line in attempt {attempt.number}")
            attempt.crossings = (int(values[0]), int(values[2]))

        elif form == "routing":
            self.close_model(attempt)
            scope = "windows" if index == 0 else "whole grid"
            variables, rows = (values[1], values[2]) if index == 0 else values
            attempt.models.append(RoutingModel(line, scope, int(variables), int(rows)))

        elif form == "relaxation":
            self.close_model(attempt)
            attempt.models.append(RoutingModel(line, "relaxation", int(values[0]), int(values[1]), "not run"))

        elif form == "router":
            model = attempt.models[-1] if attempt.models else None
            if model is None or model.router is not None:
                raise self.fail(line, "router line without a routing model of its own")
            if index == 0:
                model.router, model.broken = "routed", values[2]
            elif index == 1:
                model.router, model.broken = f"{values[0]} congested", values[3]
            else:
                model.router = "no hint"

        elif form == "retry":
            if int(values[0]) != attempt.number + 1:
                raise self.fail(line, f"retry {values[0]} in attempt {attempt.number}")
            attempt.retry = int(values[0])
            if index == 0:
                attempt.cut_by = values[1]
            else:
                attempt.cut_by = "the description, unproved"
                attempt.unproved = (values[1], number(values[2], "effort reached", self.path, line))

        elif form == "cap":
            if log.cap is not None:
                raise self.fail(line, "second effort cap line")
            log.cap = (number(values[0], "effort", self.path, line), number(values[1], "cap", self.path, line))

        elif form in ("horizontal", "signal"):
            if getattr(log, form) is not None:
                raise self.fail(line, f"second {form} Metal2 line")
            setattr(log, form, (int(values[0]), int(values[1])))

        elif form == "summary":
            self.close(attempt)
            log.summary = {
                "line":      line,
                "sites":     int(values[0]),
                "width":     values[1],
                "height":    values[2],
                "area":      values[3],
                "placement": efforts(values[4], "placement effort", self.path, line),
                "arrangement": efforts(values[5], "arrangement effort", self.path, line),
                "routing":   efforts(values[6], "routing effort", self.path, line),
                "retries":   int(values[7]),
                "seconds":   values[8],
            }
            for what, text in (("width", values[1]), ("height", values[2]),
                               ("area", values[3]), ("wall time", values[8])):
                number(text, what, self.path, line)

    # solve lines, which plafa passes on from solver/solve.py
    def solve_line(self, line, rest):
        log = self.log
        if log.summary is not None:
            raise self.fail(line, "solve line after the summary line")
        ending = SOLVE_END.fullmatch(rest)
        if ending:
            previous = log.solves[-1] if log.solves else None
            if previous is None or previous.path != ending[1] or previous.ending:
                raise self.fail(line, f"'{ending[2]}' without a solve line of {ending[1]} before it")
            previous.ending = ending[2]
            return

        match = SOLVE.fullmatch(rest)
        if not match:
            raise self.fail(line, f"solve line does not parse: {rest.strip()}")
        path, kind, status, effort, limit, left = match.groups()
        if left is not None:
            number(left, "cap left", self.path, line)
        if not log.attempts:
            raise self.fail(line, "solve line before any placement model line")
        attempt = log.attempts[-1]

        name = MODEL_FILE.fullmatch(Path(path).name)
        if not name:
            raise self.fail(line, f"model file {path} is neither place_, arrange_, route_ nor whole_")
        scope, count, repair = name[1], int(name[2]), name[3]
        roles = {"place": "place", "arrange": "arrange", "route": "window", "relax": "relax", "whole": "whole"}
        role = "repair" if repair else roles[scope]
        wanted = scope if scope in ("place", "arrange") else "route"
        if kind != wanted or (repair and scope in ("place", "arrange")):
            raise self.fail(line, f"kind={kind} for model file {Path(path).name}")
        if Path(path).parent.name != log.cell:
            raise self.fail(line, f"model file {path} is not under the models of {log.cell}")
        if count != attempt.number:
            raise self.fail(line, f"model file of attempt {count} in attempt {attempt.number}")
        if not re.fullmatch(r"[A-Z_]+", status):
            raise self.fail(line, f"status does not parse: {status}")

        solve = Solve(line, path, role, scope, count, int(repair) if repair else None, status,
                      number(effort, "effort", self.path, line), number(limit, "limit", self.path, line),
                      limit)
        log.solves.append(solve)
        if role == "place":
            attempt.place_solves.append(solve)
        if role == "arrange":
            attempt.arrange_solves.append(solve)

    # access_tracks.py table
    def fewest_line(self, line, match):
        log = self.log
        if log.cell is None:
            raise self.fail(line, "fewest line before any plafa line")
        if match[1] != log.cell:
            raise self.fail(line, f"fewest line of cell {match[1]} in the log of {log.cell}")
        values = FEWEST_VALUES.fullmatch(match[2])
        if not values:
            raise self.fail(line, f"fewest line does not parse: {match[2]}")
        if log.fewest is not None:
            raise self.fail(line, "second fewest line")
        log.fewest = (int(values[1]), values[2].split())

    # checks at the end of an attempt and of the log
    def close_model(self, attempt):
        if attempt.models and attempt.models[-1].router is None:
            model = attempt.models[-1]
            raise self.fail(model.line, "routing model without a router line")

    def close(self, attempt):
        self.close_model(attempt)
        if attempt.width is None:
            raise self.fail(attempt.line, f"attempt {attempt.number} has no width line")
        if attempt.crossings is None and attempt.unproved is None:
            raise self.fail(attempt.line, f"attempt {attempt.number} has no crossings line")
        if len(attempt.place_solves) != 1:
            raise self.fail(attempt.line, f"attempt {attempt.number} has {len(attempt.place_solves)} "
                                          "placement solve lines, not one")
        if attempt.order is None:
            raise self.fail(attempt.line, f"attempt {attempt.number} has no column order line")
        if len(attempt.arrange_solves) != 1:
            raise self.fail(attempt.line, f"attempt {attempt.number} has {len(attempt.arrange_solves)} "
                                          "arrangement solve lines, not one")

    def finish(self):
        log = self.log
        end = len(self.lines)
        if log.cell is None:
            raise self.fail(end, "no plafa line in the log")
        missing = [
            ("summary", "sites, area and effort summary"),
            ("horizontal", "horizontal Metal2"),
            ("signal", "signal Metal2"),
            ("fewest", "fewest access tracks"),
            ("cap", "effort cap"),
            ("rowset", "row set"),
        ]
        for name, what in missing:
            if getattr(log, name) is None:
                raise self.fail(end, f"log ends without the {what} line")
        if not any(model.scope == "windows" for model in log.last.models):
            raise self.fail(log.last.line, f"attempt {log.last.number} has no routing model over windows")


def read_log(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{path}: cannot read: {error.strerror}")
    return LogReader(str(path), text).read()


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def key_line(text, key):
    for index, line in enumerate(text.splitlines(), 1):
        if re.match(rf"\s*{re.escape(key)}\s*=", line):
            return index
    return 0


def read_limits(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read: {error.strerror}")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}")
    tables = []
    for name, what in (("deterministic_time", "limits"), ("cap", "effort caps")):
        values = table.get(name)
        if not isinstance(values, dict) or not values:
            raise ReportError(f"{path}: no [{name}] table of {what}")
        for key, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise error_at(path, key_line(text, key), f"{name} {key} = {value!r} is not a positive number")
        tables.append({key: float(value) for key, value in values.items()})
    return tables


def check_caps(logs, caps, path):
    """Every cell must have run under its cap in this table, and within it."""
    for log in logs:
        effort, cap = log.cap
        if log.cell not in caps:
            raise ReportError(f"{log.path}: no cap for {log.cell} in {path}")
        if float(f"{caps[log.cell]:g}") != cap:
            raise ReportError(f"{log.path}: cap {cap:g}, but {path} gives {log.cell} = {caps[log.cell]:g}")
        if effort > cap:
            raise ReportError(f"{log.path}: effort {effort:g} over the cap of {cap:g}")


def limit_key(log, solve):
    return f"{KEY_PREFIX[solve.role]}_{log.cell}"


def check_limits(logs, limits, path):
    """Every solve must have run under its key's limit in this table."""
    for log in logs:
        for solve in log.solves:
            key = limit_key(log, solve)
            if key not in limits:
                raise error_at(log.path, solve.line, f"no limit {key} in {path}")

            # solve.py prints the limit with six significant figures
            if float(f"{limits[key]:g}") != solve.limit:
                raise error_at(log.path, solve.line, f"limit {solve.limit_text}, "
                                                     f"but {path} gives {key} = {limits[key]:g}")


def largest_efforts(logs):
    largest = {}
    for log in logs:
        for solve in log.solves:
            key = limit_key(log, solve)
            largest[key] = max(largest.get(key, solve.effort), solve.effort)
    return largest


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def figure(value):
    """Three significant figures, and whole units above a thousand."""
    text = f"{value:.3g}"
    return f"{value:.0f}" if "e+" in text else text


def whole(value):
    return str(int(value)) if value == int(value) else f"{value:g}"


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}" for value in row[1:]]
    return lines + [""]


def paragraph(text):
    return textwrap.fill(text, 78, break_on_hyphens=False, break_long_words=False).splitlines() + [""]


def section(index, title):
    heading = f"{index}. {title}"
    return [heading, "-" * len(heading), ""]


def router_text(attempt):
    return ", ".join(f"{model.scope} {model.router}" if len(attempt.models) > 1 else model.router
                     for model in attempt.models)


def model_size(attempt, scope):
    for model in reversed(attempt.models):
        if model.scope == scope:
            return f"{model.variables} / {model.rows}"
    return "not built"


def cell_rows(logs):
    figures = [
        ("Row set (widest NMOS / PMOS, nm)", lambda log: "{} ({} / {})".format(*log.rowset)),
        ("Width (sites)", lambda log: str(log.summary["sites"])),
        ("Width from the placement model, a floor included (sites)", lambda log: str(log.last.width[0])),
        ("Size (um)", lambda log: f"{log.summary['width']} x {log.summary['height']}"),
        ("Area (um2)", lambda log: log.summary["area"]),
        ("Placement model (variables / rows)", lambda log: f"{log.last.variables} / {log.last.rows}"),
        ("Placement effort / limit (units)",
         lambda log: f"{figure(log.last.place_solves[0].effort)} / {whole(log.last.place_solves[0].limit)}"),
        ("Arrangement effort / limit (units)",
         lambda log: f"{figure(log.last.arrange_solves[0].effort)} / {whole(log.last.arrange_solves[0].limit)}"),
        ("Largest crossing / Metal1 rows", lambda log: "{} / {}".format(*log.last.crossings)),
        ("Routing model over windows (variables / rows)", lambda log: model_size(log.last, "windows")),
        ("Routing model over the whole grid (variables / rows)", lambda log: model_size(log.last, "whole grid")),
        ("Router", lambda log: router_text(log.last)),
        ("Routing effort, every solve (units)", lambda log: figure(sum(s.effort for s in log.route_solves))),
        ("Effort over every try / cap (units)", lambda log: f"{figure(log.cap[0])} / {whole(log.cap[1])}"),
        ("Retries", lambda log: str(log.summary["retries"])),
        ("Placements proved unroutable",
         lambda log: str(sum(attempt.retry is not None and attempt.unproved is None for attempt in log.attempts))),
        ("Placements cut unproved", lambda log: str(sum(attempt.unproved is not None for attempt in log.attempts))),
        ("Horizontal Metal2 used / bound (pitches)", lambda log: "{} / {}".format(*log.horizontal)),
        ("Signal Metal2 tracks used / tracks", lambda log: "{} / {}".format(*log.signal)),
        ("Fewest access tracks (pins)", lambda log: f"{log.fewest[0]} ({' '.join(log.fewest[1])})"),
        ("Wall time (s)", lambda log: log.summary["seconds"]),
    ]
    return [[name, *(value(log) for log in logs)] for name, value in figures]


ROW_SETS_HEADER = re.compile(r"\.\. generated by tools/row_set_report\.py \((.+)\), do not edit")


def read_row_sets(path):
    """The runs named by the row-set table's header; the table must hold both tables of that tool."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot read: {error.strerror}")
    lines = text.splitlines()
    header = ROW_SETS_HEADER.fullmatch(lines[0]) if lines else None
    if not header:
        raise ReportError(f"{path}: first line is not the header of tools/row_set_report.py")
    if text.count(".. list-table::") != 2:
        raise ReportError(f"{path}: {text.count('.. list-table::')} tables, two expected")
    return header[1]


def report(logs, limits, caps, limits_path, run, budget=None, row_sets=None):
    logs = sorted(logs, key=lambda log: log.cell)
    lines = [
        ".. generated by tools/generation_report.py, do not edit",
        ".. " + "=" * 76,
        ".. generation.rst  --  cell generation figures from the build logs",
        ".. " + "=" * 76,
        "",
        "Cell generation",
        "===============",
        "",
    ]
    lines += paragraph(
        "Each cell is placed and routed by ``plafa build``, which solves its placement model and "
        "its routing models with CP-SAT under the work limits of ``solver/limits.toml``. A routing "
        "model is first built over windows of a few columns around each net. Where that finds no "
        "routing, the whole grid is solved first without access points, a relaxation whose "
        "infeasibility proves the placement unroutable, and then with them. A placement proved "
        "unroutable, or cut by the cell's description, is excluded and the cell is placed again. The access tracks of every pin are counted from "
        "the cell's LEF by ``tools/access_tracks.py``. Effort is CP-SAT deterministic time, in "
        f"units. The figures below come from the build logs of {run}.")

    lines += section(1, "Cells")
    lines += paragraph(
        "The table below gives each cell's width and the figures of its build. The models, "
        "crossings, router result and Metal2 use are those of the last attempt, whose placement "
        "was routed, and the routing effort is summed over every routing solve of every attempt.")
    lines += list_table(["Figure", *(log.cell for log in logs)], cell_rows(logs))

    lines += section(2, "Placements cut")
    lines += paragraph(
        "Every placement that a build cut is listed below by its column order (PMOS/NMOS a column, "
        "a flipped device marked with a prime), with what cut it. The relaxation is the routing "
        "model over the whole grid without access points, so its infeasibility proves the placement "
        "unroutable. A cut by the description is not a proof, so the width of its cell is not proved "
        "least, and each such cut is a pending row.")
    rows = [[log.cell, attempt.number, attempt.width[0], f"``{attempt.order}``", attempt.cut_by,
             figure(attempt.unproved[1]) if attempt.unproved else "-"]
            for log in logs for attempt in log.attempts if attempt.retry is not None]
    if rows:
        lines += list_table(["Cell", "Attempt", "Sites", "Column order", "Cut by", "Effort reached (units)"], rows)
    else:
        lines += paragraph("No build cut a placement.")

    lines += section(3, "Routing models")
    lines += paragraph(
        "Every routing model built is listed below with the result of the negotiated-congestion "
        "router, whose routing is handed to the model as a hint, and the number of the model's "
        "rows that the hint breaks.")
    rows = [[log.cell, attempt.number, model.scope, model.variables, model.rows, model.router, model.broken]
            for log in logs for attempt in log.attempts for model in attempt.models]
    lines += list_table(["Cell", "Attempt", "Model", "Variables", "Rows", "Router", "Rows broken"], rows)

    lines += section(4, "Routing solves")
    lines += paragraph(
        "Every routing model solved by CP-SAT is listed below in the order of the log. A repair "
        "is the routing model with part of the metal held at the router's hint: first all but "
        "the nets in conflict, then all but those and the nets near a conflict, then all outside "
        "six grid columns of one. A status other than OPTIMAL is given as the solver reported it.")
    rows = [[log.cell, solve.attempt, solve.model_text(), figure(solve.effort), whole(solve.limit),
             solve.status_text()]
            for log in logs for solve in log.route_solves]
    lines += list_table(["Cell", "Attempt", "Model", "Effort (units)", "Limit (units)", "Status"], rows)

    lines += section(5, "Limits")
    lines += paragraph(
        f"The table below gives each limit of ``{limits_path}`` against the largest effort "
        "measured under it in these logs. A key that no solve in these logs used is marked "
        "not run.")
    largest = largest_efforts(logs)
    rows = []
    for key, limit in limits.items():
        effort = largest.get(key)
        if effort is None:
            rows.append([f"``{key}``", whole(limit), "not run", "-"])
        else:
            ratio = figure(limit / effort) if effort > 0 else "-"
            rows.append([f"``{key}``", whole(limit), figure(effort), ratio])
    lines += list_table(["Key", "Limit (units)", "Largest effort (units)", "Limit / effort"], rows)
    lines += paragraph(
        "A cell may try several placements, and each try may spend its limits again, so each cell "
        "also has one cap on the effort of every solve over every try. The table below gives each "
        "cap against the effort the cell spent.")
    rows = [[log.cell, whole(caps[log.cell]), figure(log.cap[0]), figure(caps[log.cell] / log.cap[0])]
            for log in logs]
    lines += list_table(["Cell", "Cap (units)", "Effort (units)", "Cap / effort"], rows)
    total = sum(caps.values())
    minutes = total * SECONDS_PER_UNIT / 60
    text = (f"The caps sum to {whole(total)} units, which is {minutes:.1f} "
            f"minutes at {SECONDS_PER_UNIT} s a unit.")
    if budget is not None:
        verdict = "within" if minutes <= budget else "over"
        text += f" That is {verdict} the generation row of the CI budget, {budget:g} core-minutes."
    lines += paragraph(text)

    if row_sets is not None:
        path, runs = row_sets
        lines += section(6, "Row sets")
        lines += paragraph(
            "Each cell is also built in the row set that its description does not name, so that its "
            f"set can be chosen. The tables below do not come from the logs above but from the runs "
            f"{runs}, and are included from ``{Path(path).name}``.")
        lines += [f".. include:: {Path(path).name}", ""]
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    # every failure of this tool exits 1, argparse's own included
    def error(self, message):
        raise ReportError(f"bad argument: {message}")


def run(argv):
    parser = Parser(description="Write the cell generation report from plafa build logs.")
    parser.add_argument("logs", nargs="*", metavar="LOG")
    parser.add_argument("--run", required=True, help="what the logs come from, for the opening paragraph")
    parser.add_argument("--limits", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--budget", type=float, metavar="MINUTES",
                        help="core-minutes of the generation row of the CI budget")
    parser.add_argument("--row-sets", metavar="TABLE",
                        help="tables of tools/row_set_report.py, included beside the report")
    args = parser.parse_args(argv)
    if args.budget is not None and not args.budget > 0:
        raise ReportError(f"bad argument: --budget {args.budget:g} is not a positive count of minutes")
    if not args.logs:
        raise ReportError("no build logs given")

    limits, caps = read_limits(args.limits)
    logs = []
    for path in args.logs:
        log = read_log(path)
        for other in logs:
            if other.cell == log.cell:
                raise error_at(path, log.attempts[0].line, f"second log of {log.cell}, after {other.path}")
        logs.append(log)
    check_limits(logs, limits, args.limits)
    check_caps(logs, caps, args.limits)

    row_sets = (args.row_sets, read_row_sets(args.row_sets)) if args.row_sets else None
    text = report(logs, limits, caps, args.limits, args.run, args.budget, row_sets)
    out = Path(args.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except OSError as error:
        raise ReportError(f"{out}: cannot write: {error.strerror}")


def main():
    try:
        run(sys.argv[1:])
    except ReportError as error:
        print(f"generation_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
