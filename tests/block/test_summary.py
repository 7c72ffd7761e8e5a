# ============================================================================
# test_summary.py  --  block summary on real and broken flow output
# ============================================================================

import json
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
FIXTURES = ROOT / "tests" / "fixtures" / "block"
CASES = ROOT / "tests" / "cases" / "block"

sys.path.insert(0, str(ROOT / "block"))
import summary  # noqa: E402
from summary import SummaryError  # noqa: E402

TWIN = "core_first_twin"
FIRST = "core_first"

CELL_LEFS = CASES / "lef"
KIT_LEF = CASES / "kit_cells.lef"
LEF_ARGS = ["--cell-lef-dir", str(CELL_LEFS), "--kit-lef", str(KIT_LEF)]
MACROS = summary.read_lefs(summary.lef_files(CELL_LEFS, KIT_LEF))
TWIN_AREA = 620.5248
SMALL_AREA = 41.7312
TWIN_WIRE = 1773.6
PDK_LEF = Path(os.environ["PDK_ROOT"]) / summary.KIT_LEF if os.environ.get("PDK_ROOT") else None


# ----------------------------------------------------------------------------
# run folders built from the fixtures
# ----------------------------------------------------------------------------

def stage_dirs(build, design):
    run = build / design
    tail = Path("ihp-sg13g2") / design / "base"
    return run, run / "logs" / tail, run / "reports" / tail, run / "results" / tail


def routed_run(build, design=TWIN):
    run, logs, reports, results = stage_dirs(build, design)
    for folder in (logs, reports, results):
        folder.mkdir(parents=True)
    (run / "flow.status").write_text("0\n")
    shutil.copy(FIXTURES / "time_twin.txt", run / "time.txt")
    shutil.copy(FIXTURES / "report_twin.json", logs / "6_report.json")
    shutil.copy(FIXTURES / "route_twin.log", logs / "5_2_route.log")
    (logs / "5_1_grt.log").write_text("[INFO GRT-0012] Found 0 antenna violations.\n")
    shutil.copy(FIXTURES / "paths_twin.rpt", reports / "6_block_paths.rpt")
    shutil.copy(FIXTURES / "final_twin.v", results / "6_final.v")
    shutil.copy(CASES / "wires_twin.def.txt", results / "6_final.def")
    return run


def set_netlist(run, case, design=TWIN):
    shutil.copy(CASES / case, run / "results/ihp-sg13g2" / design / "base/6_final.v")


def set_stdcell_metric(run, value, design=TWIN):
    metrics = run / "logs/ihp-sg13g2" / design / "base/6_report.json"
    data = json.loads(metrics.read_text())
    data[summary.STDCELL_METRIC] = value
    metrics.write_text(json.dumps(data))


def set_routed_def(run, case, design=TWIN):
    shutil.copy(CASES / case, run / "results/ihp-sg13g2" / design / "base/6_final.def")


def set_flow_wire(run, value, design=TWIN):
    route = run / "logs/ihp-sg13g2" / design / "base/5_2_route.log"
    text = re.sub(r"^Total wire length = [\d.]+ um\.$", f"Total wire length = {value} um.",
                  route.read_text(), flags=re.M)
    route.write_text(text)


def stopped_run(build, design=FIRST):
    run, logs, _, _ = stage_dirs(build, design)
    logs.mkdir(parents=True)
    (run / "flow.status").write_text("2\n")
    shutil.copy(FIXTURES / "time_core_first.txt", run / "time.txt")
    (logs / "4_1_cts.log").write_text("[INFO CTS-0083] nothing to do\n")
    shutil.copy(FIXTURES / "grt_core_first.log", logs / "5_1_grt.log")
    return run


# ----------------------------------------------------------------------------
# a clean run
# ----------------------------------------------------------------------------

def test_routed_twin(tmp_path, capsys):
    routed_run(tmp_path)
    out = tmp_path / "summary.json"
    assert summary.main(["--build", str(tmp_path), "--json", str(out), *LEF_ARGS, TWIN]) == 0

    entry = json.loads(out.read_text())["designs"][TWIN]
    assert entry["status"] == "routed"
    assert entry["core_area_um2"] == pytest.approx(10238.7, abs=0.1)
    assert entry["die_area_um2"] == pytest.approx(20445.0)
    assert entry["stdcell_area_um2"] == pytest.approx(620.525)
    assert entry["stdcell_area_hand_um2"] == pytest.approx(TWIN_AREA)
    assert entry["wire_length_um"] == 1773
    assert entry["wire_length_hand_um"] == pytest.approx(TWIN_WIRE)
    assert entry["violations"] == 0
    assert entry["pin_access"] == []
    assert entry["worst_path"] == {"startpoint": "b[0]", "endpoint": "s[5]",
                                   "arrival_ns": 1.4956, "slack_ns": 0.5044, "met": True}
    assert entry["cells"] == {"sg13g2_a21o_1": 12, "sg13g2_and2_1": 8, "sg13g2_mux2_1": 5,
                              "sg13g2_tiehi": 1, "sg13g2_tielo": 1, "sg13g2_xor2_1": 20}
    assert entry["run"]["wall_s"] == pytest.approx(62.76)
    assert entry["failures"] == []
    printed = capsys.readouterr().out
    assert re.search(r"^core_first_twin .* 620\.525 +620\.5248 +1773\.0 +1773\.6 ", printed, re.M)


def test_time_report():
    timing = summary.parse_time("Elapsed (wall clock) time (h:mm:ss or m:ss): 1:02:03.5\n"
                                "User time (seconds): 100.0\nSystem time (seconds): 24.1\n"
                                "Maximum resident set size (kbytes): 2048\n")
    assert timing["wall_s"] == pytest.approx(3723.5)
    assert timing["peak_mb"] == 2.0


# ----------------------------------------------------------------------------
# missing input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("relative", [
    "flow.status",
    "time.txt",
    "logs/ihp-sg13g2/core_first_twin/base/6_report.json",
    "logs/ihp-sg13g2/core_first_twin/base/5_2_route.log",
    "reports/ihp-sg13g2/core_first_twin/base/6_block_paths.rpt",
    "results/ihp-sg13g2/core_first_twin/base/6_final.v",
    "results/ihp-sg13g2/core_first_twin/base/6_final.def",
])
def test_missing_file_fails(tmp_path, capsys, relative):
    run = routed_run(tmp_path)
    (run / relative).unlink()
    out = tmp_path / "summary.json"
    assert summary.main(["--build", str(tmp_path), "--json", str(out), *LEF_ARGS, TWIN]) == 2
    assert "missing file" in capsys.readouterr().err
    assert not out.exists()


def test_missing_design_fails(tmp_path, capsys):
    routed_run(tmp_path)
    assert summary.main(["--build", str(tmp_path), *LEF_ARGS, TWIN, FIRST]) == 2
    assert "no run folder" in capsys.readouterr().err


def test_missing_metric_fails(tmp_path):
    run = routed_run(tmp_path)
    metrics = run / "logs/ihp-sg13g2/core_first_twin/base/6_report.json"
    data = json.loads(metrics.read_text())
    del data["finish__design__core__area"]
    metrics.write_text(json.dumps(data))
    with pytest.raises(SummaryError, match="finish__design__core__area"):
        summary.summarise(tmp_path, TWIN, MACROS)


def test_unfinished_routing_fails():
    text = (FIXTURES / "route_twin.log").read_text().replace("DRT-0198", "DRT-0000")
    with pytest.raises(SummaryError, match="did not complete"):
        summary.parse_route_log(text)


# ----------------------------------------------------------------------------
# garbled input
# ----------------------------------------------------------------------------

def test_garbled_route_log_fails():
    with pytest.raises(SummaryError, match="cannot parse line"):
        summary.parse_route_log((CASES / "route_garbled.log").read_text())


def test_garbled_paths_fail():
    with pytest.raises(SummaryError, match="incomplete path after 'Startpoint: b\\[2\\]"):
        summary.parse_paths((CASES / "paths_truncated.rpt").read_text())


def test_empty_paths_fail():
    with pytest.raises(SummaryError, match="no timing path"):
        summary.parse_paths("No paths found.\n")


def test_garbled_time_fails():
    with pytest.raises(SummaryError, match="no line for user"):
        summary.parse_time((FIXTURES / "time_twin.txt").read_text().replace("User time", "User"))


def test_garbled_run_fails(tmp_path, capsys):
    run = routed_run(tmp_path)
    shutil.copy(CASES / "route_garbled.log", run / "logs/ihp-sg13g2/core_first_twin/base/5_2_route.log")
    assert summary.main(["--build", str(tmp_path), *LEF_ARGS, TWIN]) == 2
    assert "Number of violations = two" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# failures that are reported
# ----------------------------------------------------------------------------

def test_pin_access_reported(tmp_path, capsys):
    stopped_run(tmp_path)
    routed_run(tmp_path)
    out = tmp_path / "summary.json"
    assert summary.main(["--build", str(tmp_path), "--json", str(out), *LEF_ARGS, FIRST, TWIN]) == 1

    result = json.loads(out.read_text())
    assert result["passed"] is False
    entry = result["designs"][FIRST]
    assert entry["status"] == "stopped"
    assert entry["stopped_in"] == "5_1_grt"
    assert entry["pin_access"] == [{"pin": "CGEN_X1/CI", "count": 2},
                                   {"pin": "MUX2_TG_X1/A0", "count": 2},
                                   {"pin": "XOR2_TG_X1/A", "count": 2}]
    assert result["designs"][TWIN]["failures"] == []

    printed = capsys.readouterr().out
    assert "DRT-0073 on XOR2_TG_X1/A (x2)" in printed
    assert "FAIL flow stopped in 5_1_grt" in printed


def test_pin_access_in_routed_run_fails(tmp_path):
    run = routed_run(tmp_path)
    log = run / "logs/ihp-sg13g2/core_first_twin/base/5_1_grt.log"
    log.write_text("[WARNING DRT-0073] No access point for sel_4/A1 (MUX2_TG_X1).\n")
    entry = summary.summarise(tmp_path, TWIN, MACROS)
    assert entry["pin_access"] == [{"pin": "MUX2_TG_X1/A1", "count": 1}]
    assert any("DRT-0073" in failure for failure in entry["failures"])


def test_violations_fail(tmp_path, capsys):
    run = routed_run(tmp_path)
    route = run / "logs/ihp-sg13g2/core_first_twin/base/5_2_route.log"
    text = route.read_text()
    final = "Number of violations = 0."
    cut = text.rindex(final)
    route.write_text(text[:cut] + "Number of violations = 4." + text[cut + len(final):])

    assert summary.main(["--build", str(tmp_path), *LEF_ARGS, TWIN]) == 1
    assert "FAIL 4 detailed-routing violations" in capsys.readouterr().out


def test_intermediate_violations_ignored():
    text = (FIXTURES / "route_twin.log").read_text()
    assert "Number of violations = 3." in text
    assert summary.parse_route_log(text)["violations"] == 0


# ----------------------------------------------------------------------------
# worst path
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["paths_worst_first.rpt", "paths_worst_last.rpt"])
def test_worst_path_picked(case):
    paths = summary.parse_paths((CASES / case).read_text())
    assert len(paths) == 3
    worst = summary.worst_path(paths)
    assert (worst["startpoint"], worst["endpoint"]) == ("ci", "co")
    assert worst["slack_ns"] == -0.15
    assert worst["arrival_ns"] == 2.15
    assert worst["met"] is False


# ----------------------------------------------------------------------------
# standard-cell area against the LEF sizes
# ----------------------------------------------------------------------------

def test_lef_macros():
    macros = summary.parse_lef(KIT_LEF.read_text(), KIT_LEF)
    assert "CatenaDesignType" not in macros
    assert len(macros) == 7
    assert macros["sg13g2_and2_1"]["size"] == (summary.Decimal("2.4"), summary.Decimal("3.78"))
    assert macros["sg13g2_fill_1"]["class"] == "CORE SPACER"
    assert set(MACROS) == set(macros) | {"CGEN_X1", "MUX2_TG_X1", "XOR2_TG_X1"}


def test_fill_left_out(tmp_path):
    run = routed_run(tmp_path)
    set_netlist(run, "final_small.v")
    set_stdcell_metric(run, SMALL_AREA)
    out = tmp_path / "summary.json"
    assert summary.main(["--build", str(tmp_path), "--json", str(out), *LEF_ARGS, TWIN]) == 0

    entry = json.loads(out.read_text())["designs"][TWIN]
    assert entry["stdcell_area_hand_um2"] == pytest.approx(SMALL_AREA)
    assert entry["cells"]["sg13g2_fill_1"] == 1


def test_area_twice_fails(tmp_path, capsys):
    run = routed_run(tmp_path)
    set_stdcell_metric(run, 2 * TWIN_AREA)
    out = tmp_path / "summary.json"
    assert summary.main(["--build", str(tmp_path), "--json", str(out), *LEF_ARGS, TWIN]) == 1

    result = json.loads(out.read_text())
    assert result["passed"] is False
    assert result["designs"][TWIN]["stdcell_area_hand_um2"] == pytest.approx(TWIN_AREA)
    printed = capsys.readouterr().out
    assert "FAIL stdcell area 1241.0496 um2" in printed
    assert "from 620.5248 um2" in printed


@pytest.mark.parametrize("scale, passed", [
    (1.0049, True),
    (0.9951, True),
    (1.0051, False),
    (0.9949, False),
])
def test_area_tolerance(tmp_path, scale, passed):
    run = routed_run(tmp_path)
    set_stdcell_metric(run, round(TWIN_AREA * scale, 4))
    entry = summary.summarise(tmp_path, TWIN, MACROS)
    mismatches = [failure for failure in entry["failures"] if "stdcell area" in failure]
    assert (mismatches == []) == passed


def test_missing_master_fails(tmp_path, capsys):
    run = routed_run(tmp_path)
    set_netlist(run, "final_unknown.v")
    out = tmp_path / "summary.json"
    assert summary.main(["--build", str(tmp_path), "--json", str(out), *LEF_ARGS, TWIN]) == 2
    assert "master XNOR2_TG_X1 of instance sum_0 is in none of the LEFs" in capsys.readouterr().err
    assert not out.exists()


def test_master_without_size_fails():
    macros = summary.parse_lef((CASES / "lef_no_size.lef").read_text(), "lef_no_size.lef")
    with pytest.raises(SummaryError, match="lef_no_size.lef: MACRO sg13g2_xor2_1 has no SIZE"):
        summary.stdcell_area([("sg13g2_xor2_1", "prop_0")], macros)


def test_garbled_netlist_fails(tmp_path, capsys):
    run = routed_run(tmp_path)
    set_netlist(run, "final_garbled.v")
    assert summary.main(["--build", str(tmp_path), *LEF_ARGS, TWIN]) == 2
    error = capsys.readouterr().err
    assert "6_final.v:16: cannot parse netlist line: sg13g2_xor2_1 prop_0" in error


def test_empty_cell_lef_dir_fails(tmp_path, capsys):
    routed_run(tmp_path)
    empty = tmp_path / "lef"
    empty.mkdir()
    args = ["--build", str(tmp_path), "--cell-lef-dir", str(empty), "--kit-lef", str(KIT_LEF), TWIN]
    assert summary.main(args) == 2
    assert "no cell LEF" in capsys.readouterr().err


def test_kit_lef_area():
    # the project needs the kit, so a missing one fails here rather than skipping
    assert PDK_LEF and PDK_LEF.exists(), "PDK_ROOT does not hold the kit's cell LEF"
    macros = summary.read_lefs(summary.lef_files(CELL_LEFS, PDK_LEF))
    netlist = FIXTURES / "final_twin.v"
    instances = summary.parse_netlist(netlist.read_text(), netlist)
    assert summary.stdcell_area(instances, macros) == pytest.approx(TWIN_AREA)


# ----------------------------------------------------------------------------
# wire length against the routed DEF
# ----------------------------------------------------------------------------

def test_def_wire_length():
    text = (CASES / "wires_twin.def.txt").read_text()
    assert summary.routed_wire_length(text) == pytest.approx(TWIN_WIRE)
    doubled = text.replace("MICRONS 1000", "MICRONS 2000")
    assert summary.routed_wire_length(doubled) == pytest.approx(TWIN_WIRE / 2)


def test_wire_twice_fails(tmp_path, capsys):
    run = routed_run(tmp_path)
    set_flow_wire(run, 2 * TWIN_WIRE)
    out = tmp_path / "summary.json"
    assert summary.main(["--build", str(tmp_path), "--json", str(out), *LEF_ARGS, TWIN]) == 1

    result = json.loads(out.read_text())
    assert result["passed"] is False
    assert result["designs"][TWIN]["wire_length_hand_um"] == pytest.approx(TWIN_WIRE)
    printed = capsys.readouterr().out
    assert "FAIL wire length 3547.2 um" in printed
    assert "from 1773.6 um summed from the routed DEF" in printed


@pytest.mark.parametrize("flow, passed", [
    (1809, True),
    (1739, True),
    (1810, False),
    (1738, False),
])
def test_wire_tolerance(tmp_path, flow, passed):
    run = routed_run(tmp_path)
    set_flow_wire(run, flow)
    entry = summary.summarise(tmp_path, TWIN, MACROS)
    assert entry["wire_length_um"] == flow
    mismatches = [failure for failure in entry["failures"] if "wire length" in failure]
    assert (mismatches == []) == passed


@pytest.mark.parametrize("case, message", [
    ("wires_no_units.def.txt", "no UNITS DISTANCE MICRONS"),
    ("wires_no_nets.def.txt", "no NETS section"),
    ("wires_garbled.def.txt", "6_final.def:16: cannot parse routing: "
                              "+ ROUTED Metal3 ( 108960 73500 ) ( 140640 * 0"),
])
def test_broken_def_fails(tmp_path, capsys, case, message):
    run = routed_run(tmp_path)
    set_routed_def(run, case)
    out = tmp_path / "summary.json"
    assert summary.main(["--build", str(tmp_path), "--json", str(out), *LEF_ARGS, TWIN]) == 2
    assert message in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("old, new", [
    ("( 60000 420 0 ) ( * 23520 )", "( 60000 42O 0 ) ( * 23520 )"),
    ("( 72960 92820 ) ( * 97440 )", "( * 92820 ) ( * 97440 )"),
    ("RECT ( -100 -570 100 0 )", "RECT ( -100 -570 100 )"),
    ("( 62880 97860 ) Via1_XY", "Via1_XY ( 62880 97860 )"),
    ("+ ROUTED Metal2 ( 62880 97860 )", "+ ROUTD Metal2 ( 62880 97860 )"),
    ("( 62880 97860 ) Via1_XY ;", "( 62880 97860 ) Via1_XY"),
])
def test_garbled_routing_fails(old, new):
    text = (CASES / "wires_twin.def.txt").read_text()
    assert text.count(old) == 1
    with pytest.raises(SummaryError, match="cannot parse routing"):
        summary.routed_wire_length(text.replace(old, new))
