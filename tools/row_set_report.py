#!/usr/bin/env python3
# ============================================================================
# row_set_report.py  --  each cell built in both row sets, compared
# ============================================================================
#
# A built cell's log is read in full by tools/generation_report.py. A cell
# that did not build is read up to where it stopped, and its reason is the
# plafa error line of CELL.make.log beside the log. Delays are Liberty
# cell_rise and cell_fall at the exact table point of char/verilog.py.

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "char"))
import generation_report as gen  # noqa: E402
import libread  # noqa: E402
import verilog  # noqa: E402

TYPICAL = "typ_1p20V_25C"
TOOL = "tools/row_set_report.py"


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

class PartialReader(gen.LogReader):
    """A log that may stop before its summary: only the cell's name is required."""

    def finish(self):
        if self.log.cell is None:
            raise self.fail(len(self.lines), "no plafa line in the log")


def read_text(path, what):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise ReportError(f"{path}: cannot read {what}: {error.strerror or error}") from None


SOLVER_FAILED = re.compile(r"solver failed on (\S+) \(exit .*?\): solve: \S+ kind=\S+ status=(\S+) "
                           r"effort=(\S+) limit=(\S+): limit reached or unknown")
MODEL_TEXT = {"place": "the placement model", "arrange": "the arrangement model",
              "route": "the routing model over windows", "relax": "the whole grid without access points",
              "whole": "the whole grid with access points"}


def failure_reason(make_log):
    """plafa's error line, a solver's limit put in words."""
    text = read_text(make_log, "the make log of a cell that did not build")
    for line in text.splitlines():
        if not line.startswith("plafa: "):
            continue
        message = line[len("plafa: "):].strip()
        limit = SOLVER_FAILED.fullmatch(message)
        model = gen.MODEL_FILE.fullmatch(Path(limit[1]).name) if limit else None
        if not model:
            return message
        repair = f", repair {model[3]}" if model[3] else ""
        return (f"{MODEL_TEXT[model[1]]} of attempt {model[2]}{repair} reached its limit of "
                f"{limit[4]} units ({limit[2]}), which ends the build")
    raise ReportError(f"{make_log}: no plafa error line, so the reason the cell did not build is unknown")


def read_build(cell, set_name, log_path, caps):
    """(built, figures) of one cell in one set; caps from the set's limits file."""
    text = read_text(log_path, "the build log")
    try:
        partial = PartialReader(str(log_path), text).read()
    except gen.ReportError as error:
        raise ReportError(str(error)) from None
    if partial.cell != cell:
        raise ReportError(f"{log_path}: log of {partial.cell}, not {cell}")
    if partial.rowset is None:
        raise ReportError(f"{log_path}: no row-set line")
    if partial.rowset[0] != set_name:
        raise ReportError(f"{log_path}: built in the {partial.rowset[0]} set, not the {set_name}")
    if cell not in caps:
        raise ReportError(f"{log_path}: no effort cap for {cell} in the {set_name} set's limits")

    if partial.summary is not None:
        try:
            log = gen.read_log(log_path)
        except gen.ReportError as error:
            raise ReportError(str(error)) from None
        if log.cap[1] != float(f"{caps[cell]:g}"):
            raise ReportError(f"{log_path}: cap {log.cap[1]:g}, but the {set_name} set's limits give {caps[cell]:g}")
        return True, {
            "sites": log.summary["sites"],
            "area": float(log.summary["area"]),
            "effort": log.cap[0],
            "cap": log.cap[1],
            "attempts": len(log.attempts),
        }

    reason = failure_reason(Path(log_path).with_suffix(".make.log"))
    reached = [f"placement attempts {len(partial.attempts)}"]
    widths = [str(attempt.width[0]) for attempt in partial.attempts if attempt.width]
    if widths:
        reached.append(f"widths from the placement model {', '.join(widths)} sites")
    else:
        reached.append("no placement solved")
    crossings = [attempt.crossings for attempt in partial.attempts if attempt.crossings]
    if crossings:
        reached.append("largest crossing {} of {} Metal1 rows".format(*crossings[-1]))
    return False, {
        "effort": sum(solve.effort for solve in partial.solves),
        "cap": caps[cell],
        "reason": reason,
        "reached": "; ".join(reached),
    }


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def read_liberty(path):
    try:
        library = libread.read(path)
        verilog.check_units(library)
    except (libread.LibertyError, verilog.Failure) as error:
        raise ReportError(str(error)) from None
    templates = {group.args[0]: group for group in library.find("lu_table_template") if group.args}
    return library, templates


def only_cell(library, name, path):
    cells = library.find("cell", name)
    if len(cells) != 1:
        raise ReportError(f"{path}: {len(cells)} cells named {name}, one expected")
    return cells[0]


def axes(table, templates, label):
    template = templates.get(table.args[0]) if table.args else None
    found = []
    for name in ("index_1", "index_2"):
        text = verilog.single(table, name, label)
        if text is None and template is not None:
            text = verilog.single(template, name, label)
        if text is None:
            raise ReportError(f"{label}: no {name} in the table or its template")
        found.append(verilog.numbers(text, f"{label} {name}"))
    return found


def table_value(table, templates, label):
    """(value at SLEW and LOAD, interpolated): the exact entry where both are grid points, else bilinear."""
    slews, loads = axes(table, templates, label)
    if verilog.SLEW in slews and verilog.LOAD in loads:
        return verilog.lookup(table, templates, label), False

    # the kit's own table, checked as verilog.lookup checks an exact one
    if len(slews) < 2 or len(loads) < 2 or slews != sorted(slews) or loads != sorted(loads):
        raise ReportError(f"{label}: indices are not ascending lists of two or more")
    rows = table.complex.get("values", [])
    if len(rows) != 1:
        raise ReportError(f"{label}: needs exactly one values attribute")
    grid = [verilog.numbers(row, f"{label} values") for row in rows[0]]
    if len(grid) != len(slews) or any(len(row) != len(loads) for row in grid):
        raise ReportError(f"{label}: values are not {len(slews)} rows of {len(loads)}")

    def bracket(axis, value):
        if not axis[0] <= value <= axis[-1]:
            raise ReportError(f"{label}: {value} lies outside {axis[0]} to {axis[-1]}")
        upper = next(k for k in range(1, len(axis)) if value <= axis[k])
        return upper - 1, upper, (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])

    i0, i1, s = bracket(slews, verilog.SLEW)
    j0, j1, t = bracket(loads, verilog.LOAD)
    value = ((1 - s) * (1 - t) * grid[i0][j0] + (1 - s) * t * grid[i0][j1]
             + s * (1 - t) * grid[i1][j0] + s * t * grid[i1][j1])
    return value, True


def arc_delays(cell, templates, sources=None, sinks=None):
    """(delay ns, source, sink, rise or fall, interpolated) of every arc, in file order."""
    delays = []
    for pin in cell.find("pin"):
        sink = pin.args[0] if pin.args else "?"
        if sinks is not None and sink not in sinks:
            continue
        for timing in pin.find("timing"):
            source = timing.attributes.get("related_pin")
            if source is None:
                raise ReportError(f"{cell.args[0]} {sink} (line {timing.line}): timing without related_pin")
            if sources is not None and source not in sources:
                continue
            for table_type, edge in (("cell_rise", "rise"), ("cell_fall", "fall")):
                tables = timing.find(table_type)
                if len(tables) != 1:
                    raise ReportError(f"{cell.args[0]} {source} to {sink} (line {timing.line}): "
                                      f"{len(tables)} {table_type} tables, one expected")
                label = f"{cell.args[0]} {source} to {sink} {table_type} (line {tables[0].line})"
                value, guessed = table_value(tables[0], templates, label)
                delays.append((value, source, sink, edge, guessed))
    return delays


def worst(delays, what):
    if not delays:
        raise ReportError(f"no timing arc for {what}")
    best = delays[0]
    for entry in delays[1:]:
        if entry[0] > best[0]:
            best = entry
    return best


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def ps(value):
    return f"{value * 1000:.1f}"


def collect(cells, sets):
    rows = []
    for cell in cells:
        for set_name, log_dir, lib_dir, limits in sets:
            try:
                _, caps = gen.read_limits(limits)
            except gen.ReportError as error:
                raise ReportError(str(error)) from None
            built, figures = read_build(cell, set_name, Path(log_dir) / f"{cell}.log", caps)
            entry = {"cell": cell, "set": set_name, "built": built, **figures}
            if built:
                lib_path = Path(lib_dir) / f"{cell}__{TYPICAL}.lib"
                library, templates = read_liberty(lib_path)
                liberty_cell = only_cell(library, cell, lib_path)
                entry["lib"] = lib_path
                entry["worst"] = worst(arc_delays(liberty_cell, templates), f"{cell} in {lib_path}")
                if cell == "FA_MIR_X1":
                    entry["carry"] = worst(arc_delays(liberty_cell, templates, {"CI"}, {"CO"}),
                                           f"CI to CO of {cell} in {lib_path}")
            rows.append(entry)
    return rows


def cell_table(rows):
    header = ["Cell", "Set", "Width (sites)", "Area (um2)", "Effort over every try / cap (units)",
              "Worst delay (ps)", "Worst arc", "Result"]
    body = []
    for row in rows:
        if row["built"]:
            delay, source, sink, edge, _ = row["worst"]
            body.append([row["cell"], row["set"], str(row["sites"]), f"{row['area']:.3f}",
                         f"{gen.figure(row['effort'])} / {gen.whole(row['cap'])}", ps(delay),
                         f"{source} to {sink}, {edge}", "built"])
        else:
            body.append([row["cell"], row["set"], "-", "-", f"{gen.figure(row['effort'])} / {gen.whole(row['cap'])}",
                         "-", "-",
                         f"not built: {row['reason']} (reached: {row['reached']})"])
    return gen.list_table(header, body)


def carry_table(rows, kit):
    header = ["Path", "Liberty", "Worst delay (ps)", "Edge", "Against the kit"]
    kit_delay, kit_source, _, kit_edge, _ = kit["worst"]
    body = []
    for row in rows:
        if row["cell"] == "FA_MIR_X1" and row["built"]:
            delay, _, _, edge, _ = row["carry"]
            body.append([f"FA_MIR_X1 CI to CO, {row['set']} set", f"``{row['lib_shown']}``", ps(delay), edge,
                         f"{delay / kit_delay:.2f}"])
    body.append([f"{kit['cell']} {kit_source} to X (worse of A0 and A1)", f"``{kit['lib_shown']}``",
                 ps(kit_delay), kit_edge, "1.00"])
    return gen.list_table(header, body)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def report(rows, kit, run):
    for row in rows:
        if row["built"]:
            row["lib_shown"] = shown(row["lib"])
    lines = [f".. generated by {TOOL} ({run}), do not edit", ""]
    lines += gen.paragraph(
        f"The table below gives each cell in each row set. Delays are the typical Liberty's "
        f"cell_rise and cell_fall at {verilog.SLEW} ns input slew and {verilog.LOAD} pF load, the "
        f"point of the Verilog models, and the worst arc is the largest of them over every arc.")
    lines += cell_table(rows)
    note = ("an exact grid point of its table" if not kit["worst"][4]
            else "not a grid point of its table, so its value is interpolated bilinearly")
    lines += gen.paragraph(
        f"The table below gives FA_MIR_X1's worst CI to CO delay against the kit chain's, which is "
        f"{kit['cell']}'s data input to X at the same slew and load, {note}.")
    lines += carry_table(rows, kit)
    return "\n".join(lines).rstrip("\n") + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise ReportError(f"bad argument: {message}")


def run(argv):
    parser = Parser(description="both row sets of each cell, from build logs and typical Liberty")
    parser.add_argument("--cells", nargs="+", required=True)
    parser.add_argument("--set", nargs=4, action="append", required=True, metavar=("NAME", "LOGS", "LIBS", "LIMITS"),
                        help="row set, folder of its build logs, folder of its typical Liberty, its limits file")
    parser.add_argument("--kit-lib", required=True, type=Path)
    parser.add_argument("--kit-cell", default="sg13g2_mux2_1")
    parser.add_argument("--run", required=True, help="the runs the logs come from, for the header")
    parser.add_argument("--out", required=True, type=Path)
    args = parser.parse_args(argv)
    for name, *_ in args.set:
        if name not in ("first", "second"):
            raise ReportError(f"bad argument: set {name} is neither first nor second")

    rows = collect(args.cells, args.set)
    library, templates = read_liberty(args.kit_lib)
    kit_cell = only_cell(library, args.kit_cell, args.kit_lib)
    kit = {"cell": args.kit_cell, "lib_shown": args.kit_lib.name,
           "worst": worst(arc_delays(kit_cell, templates, {"A0", "A1"}, {"X"}), f"A0 and A1 to X of {args.kit_cell}")}
    text = report(rows, kit, args.run)
    try:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
    except OSError as error:
        raise ReportError(f"{args.out}: cannot write: {error.strerror}") from None


def main(argv=None):
    try:
        run(sys.argv[1:] if argv is None else argv)
    except (ReportError, gen.ReportError, libread.LibertyError, verilog.Failure) as error:
        print(f"row_set_report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
