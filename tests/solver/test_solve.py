# ============================================================================
# test_solve.py  --  exit codes, effort and determinism of solve.py
# ============================================================================

import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOLVE = ROOT / "solver" / "solve.py"
CASES = ROOT / "tests" / "cases" / "solver"
LIMITS = CASES / "limits.toml"


def solve(tmp_path, model, kind="place", limit="normal", out="values.json", extra=()):
    out = tmp_path / out
    command = [sys.executable, str(SOLVE), str(CASES / model), "--kind", kind,
               "--limit", limit, "--out", str(out), "--limits", str(LIMITS), *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    values = json.loads(out.read_text()) if out.exists() else None
    return result, values


def failure(result, values, code):
    assert result.returncode == code, result.stderr
    assert values is None
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    return lines[0]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_infeasible_fails(tmp_path):
    (tmp_path / "values.json").write_text("{}\n")
    message = failure(*solve(tmp_path, "infeasible.lp"), 2)
    assert "infeasible.lp" in message
    assert "status=INFEASIBLE" in message


def test_limit_reached_fails(tmp_path):
    # market split: far beyond 0.001 units of work for CP-SAT
    message = failure(*solve(tmp_path, "split.lp", kind="route", limit="tiny"), 3)
    assert "split.lp" in message
    assert "status=NOT_SOLVED" in message


def test_place_needs_optimum(tmp_path):
    # the slack model has an easy first solution and a hard optimum
    message = failure(*solve(tmp_path, "split_slack.lp", limit="tiny"), 3)
    assert "status=FEASIBLE" in message

    result, values = solve(tmp_path, "split_slack.lp", kind="route", limit="tiny")
    assert result.returncode == 0, result.stderr
    assert values["status"] == "FEASIBLE"


def test_arrange_takes_the_best_found(tmp_path):
    # an arrangement keeps the best placement found within its limit, proved or not
    result, values = solve(tmp_path, "split_slack.lp", kind="arrange", limit="tiny")
    assert result.returncode == 0, result.stderr
    assert values["status"] == "FEASIBLE"
    message = failure(*solve(tmp_path, "infeasible.lp", kind="arrange"), 2)
    assert "status=INFEASIBLE" in message


def test_cap_below_the_limit_fails_as_cap(tmp_path):
    # the same hard model stops at the cap, not at its own limit, and says so
    message = failure(*solve(tmp_path, "split.lp", kind="route", limit="normal",
                             extra=("--cap", "0.001")), 6)
    assert "cap-left=0.001" in message
    assert "effort cap ran out" in message


def test_cap_above_the_limit_leaves_the_limit(tmp_path):
    message = failure(*solve(tmp_path, "split.lp", kind="route", limit="tiny",
                             extra=("--cap", "5")), 3)
    assert "cap-left" not in message
    assert "limit reached" in message


def test_cap_not_positive_refused(tmp_path):
    for cap in ("0", "-1", "nan"):
        message = failure(*solve(tmp_path, "ties.lp", extra=("--cap", cap)), 5)
        assert "cap" in message


def test_garbled_fails(tmp_path):
    message = failure(*solve(tmp_path, "garbled.lp"), 4)
    assert "garbled.lp" in message
    assert "does not parse" in message


def test_unbounded_refused(tmp_path):
    message = failure(*solve(tmp_path, "unbounded.lp"), 4)
    assert "variable y is unbounded" in message


def test_continuous_refused(tmp_path):
    message = failure(*solve(tmp_path, "continuous.lp"), 4)
    assert "variable y is not integer" in message


def test_missing_limit_key_fails(tmp_path):
    message = failure(*solve(tmp_path, "ties.lp", limit="absent"), 5)
    assert "absent" in message
    assert "limits.toml" in message


def test_bad_kind_fails(tmp_path):
    failure(*solve(tmp_path, "ties.lp", kind="wire"), 5)


def test_unknown_hint_fails(tmp_path):
    hint = tmp_path / "hint.json"
    hint.write_text(json.dumps({"at_0_0": 1, "at_9_9": 0}))
    message = failure(*solve(tmp_path, "ties.lp", kind="route", extra=("--hint", str(hint))), 5)
    assert "at_9_9" in message


# ----------------------------------------------------------------------------
# Solutions
# ----------------------------------------------------------------------------

def test_hint_accepted(tmp_path):
    hint = tmp_path / "hint.json"
    placed = {f"at_{device}_{column}": int(device == 2 - column)
              for device in range(3) for column in range(4)}
    hint.write_text(json.dumps({**placed, "width": 3}))
    result, values = solve(tmp_path, "ties.lp", kind="route", extra=("--hint", str(hint)))
    assert result.returncode == 0, result.stderr
    assert values["status"] == "OPTIMAL"


def test_ties_repeat(tmp_path):
    # three devices in four columns: six placements share the optimum
    first, one = solve(tmp_path, "ties.lp", out="one.json")
    second, two = solve(tmp_path, "ties.lp", out="two.json")
    assert first.returncode == 0, first.stderr
    assert second.returncode == 0, second.stderr
    assert one["values"] == two["values"]
    assert one["objective"] == 3
    assert one["values"]["width"] == 3


def test_effort_printed(tmp_path):
    result, values = solve(tmp_path, "ties.lp")
    assert result.returncode == 0, result.stderr
    line = result.stdout.strip().splitlines()[-1]
    match = re.fullmatch(r"solve: \S*ties\.lp kind=place status=OPTIMAL "
                         r"effort=(\S+) limit=10 \(deterministic time\)", line)
    assert match, line
    assert float(match[1]) == values["effort"]
    assert values["limit"] == 10.0
    assert values["status"] == "OPTIMAL"
    assert all(type(value) is int for value in values["values"].values())
