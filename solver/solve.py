# ============================================================================
# solve.py  --  CP-SAT runner for plafa's LP models
# ============================================================================

import argparse
import json
import math
import os
import re
import sys
import tempfile
import tomllib
from pathlib import Path

from ortools.linear_solver.python import model_builder as mb

SEED = 0
LIMITS = Path(__file__).resolve().parent / "limits.toml"

# exit codes
INTERNAL = 1
INFEASIBLE = 2
LIMIT = 3
INVALID = 4
ARGUMENT = 5
CAP = 6

ACCEPTED = {"place": {"OPTIMAL"}, "arrange": {"OPTIMAL", "FEASIBLE"}, "route": {"OPTIMAL", "FEASIBLE"}}
FAILURES = {
    "INFEASIBLE":     (INFEASIBLE, "model is infeasible"),
    "FEASIBLE":       (LIMIT, "limit reached before the optimum was proved"),
    "NOT_SOLVED":     (LIMIT, "limit reached or unknown"),
    "UNKNOWN_STATUS": (LIMIT, "limit reached or unknown"),
}


class Failure(Exception):
    def __init__(self, message, code):
        super().__init__(message)
        self.code = code


class Parser(argparse.ArgumentParser):
    # argparse exits 2 on its own, which would read as infeasible
    def error(self, message):
        raise Failure(f"bad argument: {message}", ARGUMENT)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def parse_arguments(argv):
    parser = Parser(description="Solve one LP model with CP-SAT.")
    parser.add_argument("model", type=Path)
    parser.add_argument("--kind", required=True, choices=sorted(ACCEPTED))
    parser.add_argument("--limit", required=True, metavar="KEY")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--hint", type=Path)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--cap", type=float, metavar="UNITS",
                        help="what is left of the cell's effort cap; the solve stops there")
    return parser.parse_args(argv)


def load_limit(path, key):
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Failure(f"{path}: cannot read limits: {error}", ARGUMENT)

    limits = table.get("deterministic_time")
    if not isinstance(limits, dict):
        raise Failure(f"{path}: no [deterministic_time] table", ARGUMENT)
    if key not in limits:
        raise Failure(f"{path}: no limit key {key} in [deterministic_time]", ARGUMENT)

    limit = limits[key]
    if isinstance(limit, bool) or not isinstance(limit, (int, float)) \
            or not math.isfinite(limit) or limit <= 0:
        raise Failure(f"{path}: limit {key} = {limit!r} is not a positive number", ARGUMENT)
    return float(limit)


def captured(fd, action):
    """Runs action with file descriptor fd sent to a temporary file."""
    # CP-SAT and the LP parser write from C++, so sys.stdout cannot be swapped
    sys.stdout.flush()
    sys.stderr.flush()
    saved = os.dup(fd)
    with tempfile.TemporaryFile() as log:
        os.dup2(log.fileno(), fd)
        try:
            result = action()
        finally:
            os.dup2(saved, fd)
            os.close(saved)
        log.seek(0)
        return result, log.read().decode(errors="replace")


def load_model(path):
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise Failure(f"{path}: no such model file", ARGUMENT)
    except (OSError, ValueError) as error:
        raise Failure(f"{path}: MODEL_INVALID, cannot read: {error}", INVALID)

    model = mb.Model()
    parsed, log = captured(2, lambda: model.import_from_lp_string(text))
    if not parsed:
        line = re.search(r"Error in line: (.*)", log, re.S)
        where = f" at '{' '.join(line[1].split())[:60]}'" if line else ""
        raise Failure(f"{path}: MODEL_INVALID, LP file does not parse{where}", INVALID)
    if model.num_variables == 0:
        raise Failure(f"{path}: MODEL_INVALID, model holds no variables", INVALID)

    # CP-SAT needs a finite integer domain for every variable
    variables = {}
    for index in range(model.num_variables):
        variable = model.var_from_index(index)
        low, high = variable.lower_bound, variable.upper_bound
        if not variable.is_integral:
            raise Failure(f"{path}: MODEL_INVALID, variable {variable.name} is not integer",
                          INVALID)
        if not (math.isfinite(low) and math.isfinite(high)):
            raise Failure(f"{path}: MODEL_INVALID, variable {variable.name} is unbounded "
                          f"({low:g} .. {high:g})", INVALID)
        variables[variable.name] = variable
    return model, variables


def load_hint(path, model, variables):
    try:
        hint = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise Failure(f"{path}: cannot read hint: {error}", ARGUMENT)
    if not isinstance(hint, dict):
        raise Failure(f"{path}: hint is not a JSON object", ARGUMENT)

    for name in sorted(hint):
        value = hint[name]
        variable = variables.get(name)
        if variable is None:
            raise Failure(f"{path}: hint names unknown variable {name}", ARGUMENT)
        if type(value) is not int:
            raise Failure(f"{path}: hint value {value!r} of {name} is not an integer", ARGUMENT)
        if not variable.lower_bound <= value <= variable.upper_bound:
            raise Failure(f"{path}: hint value {value} of {name} is outside its bounds", ARGUMENT)
        model.add_hint(variable, value)


# ----------------------------------------------------------------------------
# Solve
# ----------------------------------------------------------------------------

def solve(model, limit):
    solver = mb.Solver("sat")
    if not solver.solver_is_supported():
        raise Failure("CP-SAT is not available in this ortools", INTERNAL)
    # The model builder's own presolve is switched off: it runs before CP-SAT,
    # outside the limit and the effort count, so every step of work is counted.
    solver.set_solver_specific_parameters(
        f"num_workers:1 interleave_search:true random_seed:{SEED} "
        f"mip_presolve_level:0 max_deterministic_time:{limit!r}")
    solver.enable_output(True)

    # effort from the response summary, the only place the model builder shows it
    status, log = captured(1, lambda: solver.solve(model))
    effort = None
    if "CpSolverResponse summary:" in log:
        summary = log.rpartition("CpSolverResponse summary:")[2]
        match = re.search(r"^deterministic_time: (\S+)$", summary, re.M)
        if match:
            effort = float(match[1])
    return solver, status.name, effort


def write_values(path, result):
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=path.name + ".", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(result, stream, sort_keys=True, indent=1)
            stream.write("\n")
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def run(argv):
    arguments = parse_arguments(argv)
    limit = load_limit(arguments.limits, arguments.limit)
    budget = limit
    if arguments.cap is not None:
        if not math.isfinite(arguments.cap) or arguments.cap <= 0:
            raise Failure(f"cap {arguments.cap!r} is not a positive number", ARGUMENT)
        budget = min(limit, arguments.cap)
    if not arguments.out.parent.is_dir():
        raise Failure(f"{arguments.out}: output folder does not exist", ARGUMENT)

    # a stale answer must not outlive a failed run
    arguments.out.unlink(missing_ok=True)

    model, variables = load_model(arguments.model)
    if arguments.hint is not None:
        load_hint(arguments.hint, model, variables)

    solver, status, effort = solve(model, budget)
    shown = "unread" if effort is None else repr(effort)
    report = f"{arguments.model} kind={arguments.kind} status={status} effort={shown} limit={limit:g}"
    if budget < limit:
        report += f" cap-left={budget:g}"
    print(f"solve: {report} (deterministic time)", flush=True)

    if status not in ACCEPTED[arguments.kind]:
        code, reason = FAILURES.get(status, (INVALID, "solver rejected the model"))
        # a solve stopped by the cell's cap and not by its own limit is the cap's failure
        if code == LIMIT and budget < limit:
            code, reason = CAP, "the cell's effort cap ran out"
        raise Failure(f"{report}: {reason}", code)
    if effort is None:
        raise Failure(f"{report}: no deterministic_time in the CP-SAT log", INTERNAL)

    values = {key: int(round(float(solver.value(variable)))) for key, variable in variables.items()}
    result = {
        "status":    status,
        "objective": float(solver.objective_value),
        "effort":    effort,
        "limit":     limit,
        "values":    values,
    }
    write_values(arguments.out, result)


def main():
    try:
        run(sys.argv[1:])
    except Failure as failure:
        print(f"solve: {failure}", file=sys.stderr)
        return failure.code
    return 0


if __name__ == "__main__":
    sys.exit(main())
